//! Single-edge entries against a second simulation

use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use vicorner::kit::Kit;
use vicorner::measure::Edge;
use vicorner::pool::Pool;
use vicorner::deck;
use vicorner::worker::{SimPoint, meas_value};
use vicorner::{measurement_study, model, plan};

const CELL: &str = "sg13g2_a22oi_1";
const CASES: &str = "tests/cases/measurement";

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Entries {
    entry: Vec<Entry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Entry {
    arc: String,
    kind: String,
    slew_ns: f64,
    load_pf: f64,
}

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The value named `kind` (a table kind of model::TABLE_KINDS) of an ArcValues.
fn value(v: &vicorner::worker::ArcValues, kind: &str) -> f64 {
    let k = model::TABLE_KINDS.iter().position(|t| *t == kind).unwrap_or_else(|| panic!("unknown entry kind {kind}"));
    model::table_value(v, k)
}

/// The same kind on the other output edge.
fn other_edge(kind: &str) -> String {
    if kind.contains("rise") { kind.replace("rise", "fall") } else { kind.replace("fall", "rise") }
}

/// The project's own measurement of each entry of tests/cases/measurement/entries.toml (the
/// worker under worker::WINDOW_RULE, as `vicorner run --cells sg13g2_a22oi_1 --direct
/// typ_1p20V_25C` simulates the point) against a deck of this test's own: one edge from the DC
/// operating point at a 0.1 ps step, measured by ngspice's `meas`. Each must agree within the
/// measurement budget (0.5 % or 0.2 ps), and each must miss the other output edge's value of
/// the project's by more than that, so that a swapped edge would fail.
#[test]
fn single_edge_entries_against_a_second_simulation() {
    let s = plan::setup(project()).unwrap();
    let cp = s.cells.iter().find(|c| c.kit.name == CELL).expect("sg13g2_a22oi_1 is in scope");
    let text = std::fs::read_to_string(project().join(CASES).join("entries.toml")).unwrap();
    let entries: Entries = toml::from_str(&text).unwrap();
    let template = std::fs::read_to_string(project().join(CASES).join("single_edge.sp")).unwrap();
    let d = tempfile::tempdir().unwrap();
    let pool = Pool::start_with(Path::new(env!("CARGO_BIN_EXE_vicorner")), 2, &d.path().join("runs")).unwrap();
    let kit = Kit::locate().unwrap();
    let th = &s.th;
    let (vdd, temp) = (1.2, 25.0);

    // the project's measurement
    let mut jobs = Vec::new();
    let mut arcs = Vec::new();
    for e in &entries.entry {
        let a = cp.arcs.iter().find(|a| a.label() == e.arc).unwrap_or_else(|| panic!("{CELL} has no arc {}", e.arc));
        let (deck, bench) = plan::arc_bench(&s, "tt", cp, a).unwrap();
        let point = SimPoint { temp_c: temp, vdd, slew_ns: e.slew_ns, load_pf: e.load_pf };
        jobs.push(plan::point_job(&s, &pool.ngspice_version, &deck, &bench, format!("{CELL} {} {}", e.arc, e.kind), point));
        arcs.push(a.clone());
    }
    println!("project's measurement: {} points", jobs.len());
    let results = pool.run(&jobs, "single-edge entries");
    drop(pool);

    // the second simulation
    let mut misses = Vec::new();
    for (k, e) in entries.entry.iter().enumerate() {
        let ours = results[k].values.unwrap_or_else(|| panic!("{}: {:?}", jobs[k].label, results[k].error));
        let a = &arcs[k];
        let out_edge = if e.kind.contains("rise") { Edge::Rise } else { Edge::Fall };
        let in_edge = if out_edge == a.out_edge_on_rise().unwrap() { Edge::Rise } else { Edge::Fall };
        let word = |x: Edge| if x == Edge::Rise { "rise" } else { "fall" };
        let (v_start, v_end) = if in_edge == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
        let ramp = e.slew_ns / ((th.slew_upper_threshold_pct_rise - th.slew_lower_threshold_pct_rise) / 100.0);
        let (t0, t1) = (0.05, 0.05 + ramp);
        let in_pct = if in_edge == Edge::Rise { th.input_threshold_pct_rise } else { th.input_threshold_pct_fall };
        let (out_pct, lo, hi) = match out_edge {
            Edge::Rise => (th.output_threshold_pct_rise, th.slew_lower_threshold_pct_rise, th.slew_upper_threshold_pct_rise),
            Edge::Fall => (th.output_threshold_pct_fall, th.slew_lower_threshold_pct_fall, th.slew_upper_threshold_pct_fall),
        };
        let (first, last) = if out_edge == Edge::Rise { (lo, hi) } else { (hi, lo) };
        let ports: Vec<String> = cp.ports.iter().map(|p| p.to_ascii_lowercase()).collect();
        let side: Vec<String> =
            a.state.values.iter().map(|(p, high)| format!("VS_{p} {} 0 {}", p.to_ascii_lowercase(), if *high { vdd } else { 0.0 })).collect();
        let values: BTreeMap<&str, String> = [
                ("cell", CELL.to_string()),
                ("related_pin", a.related_pin.clone()),
                ("output_pin", a.output.clone()),
                ("state", a.state.when()),
                ("section", "mos_tt".to_string()),
                ("netlist", kit.netlist().display().to_string()),
                ("temp", format!("{temp}")),
                ("vdd", format!("{vdd}")),
                ("related_node", a.related_pin.to_ascii_lowercase()),
                ("v_start", format!("{v_start}")),
                ("v_end", format!("{v_end}")),
                ("t0", format!("{t0}n")),
                ("t1", format!("{t1}n")),
                ("side_sources", side.join("\n")),
                ("ports", ports.join(" ")),
                ("output_node", a.output.to_ascii_lowercase()),
                ("load_f", format!("{}f", e.load_pf * 1000.0)),
                ("stop", format!("{}n", t1 + 1.0)),
                ("v_in", format!("{}", vdd * in_pct / 100.0)),
                ("v_out", format!("{}", vdd * out_pct / 100.0)),
                ("in_edge", word(in_edge).to_string()),
                ("out_edge", word(out_edge).to_string()),
                ("v_first", format!("{}", vdd * first / 100.0)),
                ("v_last", format!("{}", vdd * last / 100.0)),
            ]
            .into_iter()
            .collect();
        let deck = deck::render(&template, &values).unwrap();
        let dir: PathBuf = d.path().join(format!("entry{k}"));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::copy(kit.spiceinit(), dir.join(".spiceinit")).unwrap();
        std::fs::write(dir.join("deck.sp"), &deck).unwrap();
        println!("second simulation: {} {} at {} ns, {} pF, 0.1 ps step", e.arc, e.kind, e.slew_ns, e.load_pf);
        let out = Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(&dir)
            .env("PDK", "ihp-sg13g2")
            .env("PDK_ROOT", kit.pdk_root())
            .output()
            .expect("the ngspice command line must be on PATH");
        let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
        let meas = |name: &str| meas_value(&text, name).unwrap_or_else(|e| panic!("{e:#}\n{text}"));
        let theirs = if e.kind.starts_with("cell_") { meas("delay") } else { meas("transition") * th.slew_derate_from_library } / 1e-9;
        let mine = value(&ours, &e.kind);
        let row = vicorner::report::HeldOutEntry {
            corner: "typ_1p20V_25C".into(),
            cell: CELL.into(),
            arc: e.arc.clone(),
            kind: e.kind.clone(),
            slew_ns: e.slew_ns,
            load_pf: e.load_pf,
            predicted: mine,
            simulated: theirs,
        };
        println!("  project {mine:.6} ns, second simulation {theirs:.6} ns: {:.3} %, {:.3} ps", row.error_pct(), row.error_ps());
        if !measurement_study::within_budget(&row) {
            misses.push(format!("{} {}: {mine} ns against {theirs} ns", e.arc, e.kind));
        }
        let swapped = vicorner::report::HeldOutEntry { predicted: value(&ours, &other_edge(&e.kind)), ..row };
        assert!(!measurement_study::within_budget(&swapped), "{} {}: the other edge's value is within the budget too", e.arc, e.kind);
    }
    assert!(misses.is_empty(), "outside the measurement budget:\n{}", misses.join("\n"));
}
