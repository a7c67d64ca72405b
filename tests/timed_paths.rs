//! Whole timed paths

use std::path::PathBuf;
use vicorner::liberty::{Direction, KitLibrary, Table};
use vicorner::measure::Edge;
use vicorner::netlist::Signal;
use vicorner::sta_compare::word;
use vicorner::timed_paths::{self, CellView, Paths, StaEdge, TimedPath};

/// OpenSTA's path delay against the hand sum of the written tables.
const HAND_SUM_NS: f64 = 0.001;

/// The two-stage path of the hand sum: xor2 B under A twice, a state whose arc is not the
/// default's, so a default arc taken in its place would miss.
const TWO_STAGES: &str = "c-y0";

/// The path that a wrong side value blocks: mux2 S under A0&!A1, then o21ai A2.
const BLOCKED: &str = "s-y1";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The committed sample of the typical library, so the test needs no build.
fn sample() -> PathBuf {
    root().join("lib/vicorner_sg13g2_typ_1p20V_25C.lib")
}

fn setup() -> (vicorner::plan::Setup, Vec<CellView>, Paths) {
    let s = vicorner::plan::setup(&root()).unwrap();
    let cells: Vec<CellView> = s.cells.iter().map(|c| CellView::of(c).unwrap()).collect();
    let paths = timed_paths::read_paths(&root(), &root().join(timed_paths::PATHS_FILE), &cells).unwrap();
    (s, cells, paths)
}

/// A table's value at (slew ns, load pF): bilinear between grid points, as OpenSTA reads it.
fn table_at(t: &Table, slew_ns: f64, load_pf: f64) -> f64 {
    vicorner::grid::interpolate(&t.index_1, &t.index_2, &t.values, slew_ns, load_pf)
}

/// The written delay table of each stage under its state: the timing group of the stage's pin
/// whose `when` holds at the levels of the instance's other pins, or its plain one.
fn stage_tables<'a>(lib: &'a KitLibrary, p: &TimedPath, cells: &[CellView], e: Edge, sta: &StaEdge) -> Vec<Looked<'a>> {
    let levels = timed_paths::levels(&p.netlist, cells, &p.inputs(e == Edge::Fall)).unwrap();
    let mut out = Vec::new();
    for (st, got) in p.stages.iter().zip(&sta.stages) {
        let inst = p.netlist.instances.iter().find(|i| i.name == st.instance).unwrap();
        let level = |pin: &str| match inst.pin(pin) {
            Some(Signal::Const(b)) => Some(*b),
            Some(Signal::Net(n)) => levels.get(n).copied(),
            None => None,
        };
        let cell = lib.cells.iter().find(|c| c.name == st.cell).unwrap();
        let pin = cell.pins.iter().find(|x| x.name == st.output && x.direction == Direction::Output).unwrap();
        let timings: Vec<_> = pin.timings.iter().filter(|t| t.related_pin == st.pin).collect();
        let conditional = timings.iter().any(|t| t.when.is_some());
        let chosen: Vec<_> = timings
            .iter()
            .filter(|t| match &t.when {
                Some(w) => vicorner::logic::parse_liberty(w).unwrap().eval(&level).unwrap(),
                None => !conditional,
            })
            .collect();
        assert_eq!(chosen.len(), 1, "{}: {} timing groups of {} hold", p.name, chosen.len(), st.label());
        let t = chosen[0];
        let table = match got.out_edge {
            Edge::Rise => t.cell_rise.as_ref().unwrap(),
            Edge::Fall => t.cell_fall.as_ref().unwrap(),
        };
        let what = format!("{} {}->{}{}", st.instance, st.pin, st.output, t.when.as_ref().map_or(String::new(), |w| format!(" when {w}")));
        let default = timings.iter().find(|t| t.when.is_none() && conditional).map(|d| {
            let dt = if got.out_edge == Edge::Rise { d.cell_rise.as_ref().unwrap() } else { d.cell_fall.as_ref().unwrap() };
            table_at(dt, got.slew_ns, got.load_pf)
        });
        out.push(Looked { what, table, slew_ns: got.slew_ns, load_pf: got.load_pf, default_ns: default });
    }
    out
}

/// A stage's table under its state, OpenSTA's slew and load for it, and what the default arc
/// (the worst state) would give there.
struct Looked<'a> {
    what: String,
    table: &'a Table,
    slew_ns: f64,
    load_pf: f64,
    default_ns: Option<f64>,
}

/// The hand sum of a path's stages against OpenSTA's path delay, printed; whether any stage's
/// state differs from its default arc by more than the tolerance.
fn hand_sum(lib: &KitLibrary, p: &TimedPath, cells: &[CellView], e: Edge, got: &StaEdge) -> (f64, bool) {
    println!("hand sum: {} on the input's {}", p.name, word(e));
    let mut sum = 0.0;
    let mut apart = false;
    for (l, stage) in stage_tables(lib, p, cells, e, got).into_iter().zip(&got.stages) {
        let d = table_at(l.table, l.slew_ns, l.load_pf);
        let default = l.default_ns.map_or(String::new(), |x| format!(", default arc {x:.6} ns"));
        println!("  {}: table at {} ns, {} pF = {d:.6} ns (OpenSTA {:.6} ns{default})", l.what, l.slew_ns, l.load_pf, stage.delay_ns);
        apart |= l.default_ns.is_some_and(|x| (x - d).abs() > HAND_SUM_NS);
        sum += d;
    }
    println!("  sum {sum:.6} ns, OpenSTA's path {:.6} ns", got.delay_ns);
    (sum, apart)
}

#[test]
fn a_two_stage_path_is_the_hand_sum_of_its_written_tables() {
    let (_, cells, paths) = setup();
    let lib = vicorner::liberty::read::read_every_cell(&sample()).unwrap();
    let p = paths.paths.iter().find(|p| p.name == TWO_STAGES).expect("the two-stage path");
    assert_eq!(p.stages.len(), 2);
    let work = tempfile::tempdir().unwrap();
    let sta = timed_paths::run_sta(&root(), &sample(), work.path(), p).unwrap();
    println!("hand sum on {}", sample().display());
    for e in [Edge::Rise, Edge::Fall] {
        let got = sta.of(e);
        let (sum, apart) = hand_sum(&lib, p, &cells, e, got);
        assert!((sum - got.delay_ns).abs() <= HAND_SUM_NS, "{} input {}: hand sum {sum} ns, OpenSTA {} ns", p.name, word(e), got.delay_ns);
        assert!(apart, "{}: no stage's state differs from its default arc", p.name);
    }
}

/// Every path of the file as well: OpenSTA must take the arc whose `when` holds, and some stage
/// must hold a state whose arc differs from the default, so that taking the default would show.
#[test]
fn every_path_takes_the_arcs_whose_state_holds() {
    let (_, cells, paths) = setup();
    let lib = vicorner::liberty::read::read_every_cell(&sample()).unwrap();
    let work = tempfile::tempdir().unwrap();
    let mut apart = false;
    let mut misses = Vec::new();
    for p in &paths.paths {
        let sta = timed_paths::run_sta(&root(), &sample(), &work.path().join(&p.name), p).unwrap();
        for e in [Edge::Rise, Edge::Fall] {
            let (sum, a) = hand_sum(&lib, p, &cells, e, sta.of(e));
            apart |= a;
            if (sum - sta.of(e).delay_ns).abs() > HAND_SUM_NS {
                misses.push(format!("{} input {}: hand sum {sum} ns, OpenSTA {} ns", p.name, word(e), sta.of(e).delay_ns));
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
    assert!(apart, "no stage of any path holds a state whose arc differs from the default");
}

#[test]
fn interpolation_off_the_grid_and_in_the_last_interval() {
    // every corner of each interval differs, and the value is not a sum of the two axes
    let t = Table { index_1: vec![0.1, 0.2, 0.4], index_2: vec![0.01, 0.02, 0.05], values: vec![vec![1.0, 2.0, 4.0], vec![3.0, 5.0, 9.0], vec![6.0, 10.0, 17.0]] };
    println!("interpolation: on the grid");
    assert_eq!(table_at(&t, 0.2, 0.05), 9.0);
    assert_eq!(table_at(&t, 0.4, 0.01), 6.0);
    println!("interpolation: off the grid in both axes, first interval");
    // slew a quarter and load three quarters into the first cell: (1, 2, 3, 5)
    let want = (1.0 * 0.25 + 2.0 * 0.75) * 0.75 + (3.0 * 0.25 + 5.0 * 0.75) * 0.25;
    assert!((table_at(&t, 0.125, 0.0175) - want).abs() < 1e-12, "{}", table_at(&t, 0.125, 0.0175));
    println!("interpolation: off the grid in both axes, last interval");
    // slew halfway and load two thirds into the last cell: (5, 9, 10, 17)
    let want = 67.0 / 6.0;
    assert!((table_at(&t, 0.3, 0.04) - want).abs() < 1e-12, "{}", table_at(&t, 0.3, 0.04));
    // the axes swapped would read another value
    let swapped = Table { index_1: t.index_2.clone(), index_2: t.index_1.clone(), values: (0..3).map(|j| (0..3).map(|i| t.values[i][j]).collect()).collect() };
    assert!((table_at(&swapped, 0.04, 0.3) - want).abs() < 1e-12);
    assert!((table_at(&t, 0.04, 0.3) - want).abs() > 1.0);
}

#[test]
fn a_path_whose_side_value_blocks_it_fails_naming_the_stage() {
    let (s, cells, paths) = setup();
    let mut p = paths.paths.iter().find(|p| p.name == BLOCKED).unwrap().clone();
    // A1 of the mux high as well as A0: its output stays high whatever S does
    p.name = format!("{BLOCKED}-blocked");
    p.side.insert("a1".into(), true);
    let corner = vicorner::direct::spec_corner(&s.limits, "typ_1p20V_25C").unwrap();
    let work = tempfile::tempdir().unwrap();
    println!("blocked path: {} in ngspice at {}", p.name, corner.name);
    let e = format!("{:#}", timed_paths::simulate(&s, &root(), &p, &cells, &corner, &work.path().join("ngspice")).unwrap_err());
    println!("  {e}");
    assert!(e.contains("path s-y1-blocked: stage u4 (sg13g2_mux2_1 X) did not switch on the input's rise"), "{e}");
    println!("blocked path: {} in OpenSTA", p.name);
    let e = format!("{:#}", timed_paths::run_sta(&root(), &sample(), &work.path().join("sta"), &p).unwrap_err());
    println!("  {e}");
    assert!(e.contains("OpenSTA finds no path from s on its rise to y1"), "{e}");
}
