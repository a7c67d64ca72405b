//! Direct build at one corner

#[allow(dead_code)]
mod common;

use std::path::Path;
use vicorner::deck::{self, ArcDeckSpec};
use vicorner::kit::Kit;
use vicorner::measure::Edge;
use vicorner::pool::Pool;
use vicorner::worker::{Job, SimPoint, WINDOW_RULE};

const CORNER: &str = "typ_1p20V_25C";

/// buf_8 A to X at one point, its deck rendered here from the template and the kit.
fn buf_8_job(point: SimPoint) -> Job {
    let kit = Kit::locate().expect("PDK_ROOT must name the kit");
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let ports = vicorner::kit::subckt_ports(&netlist, "sg13g2_buf_8").unwrap();
    let template = deck::load_template(&Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/arc.sp")).unwrap();
    let spec = ArcDeckSpec {
        cell: "sg13g2_buf_8",
        ports: &ports,
        related_pin: "A",
        output_pin: "X",
        side: &[],
        out_edge_on_rise: Edge::Rise,
        section: "mos_tt",
        netlist: &kit.netlist(),
    };
    let (text, bench) = deck::arc_deck(&template, &spec).unwrap();
    let thresholds = vicorner::liberty::read::read_library(&kit.liberty(CORNER), &[]).unwrap().header.thresholds;
    Job { key: "0123456789abcdef0123".into(), label: "direct test".into(), deck: text, bench, point, thresholds, rule: WINDOW_RULE }
}

/// buf_8 at typ_1p20V_25C on the kit's 7 by 7 grid: the written cell_rise at one point against
/// a second simulation of that point in a worker of its own, within 0.1 %.
#[test]
fn direct_build_matches_a_second_simulation() {
    let d = tempfile::tempdir().unwrap();
    let root = d.path();
    common::make_root(root, &["sg13g2_buf_8"]);
    let args = ["run", "--cells", "sg13g2_buf_8", "--direct", CORNER, "--jobs", "3"];
    let done = common::vicorner(root, &args);
    assert!(done.ok, "{}", done.summary());

    println!("written: build/lib holds one library of one cell, and no report");
    let written = common::files(&root.join("build/lib"));
    let path = root.join(format!("build/lib/vicorner_sg13g2_{CORNER}.lib"));
    assert_eq!(written, vec![path.clone()]);
    assert!(!root.join("reports").exists());
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.contains("tables simulated directly by ngspice at typ_1p20V_25C"), "{}", text.lines().nth(1).unwrap_or(""));
    let lib = vicorner::liberty::read::read_every_cell(&path).unwrap();
    assert_eq!(lib.cells.len(), 1);
    let x = lib.cells[0].pins.iter().find(|p| p.name == "X").unwrap();
    let table = x.timings[0].cell_rise.as_ref().unwrap();

    let (i, j) = (4, 3);
    let point = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: table.index_1[i], load_pf: table.index_2[j] };
    println!("second simulation: {} ns, {} pF in a worker of its own", point.slew_ns, point.load_pf);
    let pool = Pool::start_with(Path::new(env!("CARGO_BIN_EXE_vicorner")), 1, &root.join("second")).unwrap();
    let r = pool.run(&[buf_8_job(point)], "second simulation");
    let v = r[0].values.unwrap_or_else(|| panic!("no value: {:?}", r[0].error));
    let written = table.values[i][j];
    println!("cell_rise: written {written} ns, second simulation {} ns", v.cell_rise);
    assert!((written - v.cell_rise).abs() <= 0.001 * v.cell_rise.abs(), "written {written} ns, simulated {} ns", v.cell_rise);
    // the edges differ by far more than the bound, so a swapped table would be caught
    assert!((v.cell_rise - v.cell_fall).abs() > 0.01 * v.cell_rise);
}

#[test]
fn direct_refuses_an_unknown_corner() {
    let d = tempfile::tempdir().unwrap();
    common::make_root(d.path(), &["sg13g2_buf_8"]);
    let done = common::vicorner(d.path(), &["run", "--cells", "sg13g2_buf_8", "--direct", "typ_1p20V_99C", "--jobs", "1"]);
    assert!(!done.ok);
    assert!(done.last_line().contains("corner typ_1p20V_99C is not in the specification"), "{}", done.last_line());
    assert!(common::files(&d.path().join("build/lib")).is_empty());
}

#[test]
fn direct_refuses_a_run_without_cells() {
    let d = tempfile::tempdir().unwrap();
    common::make_root(d.path(), &["sg13g2_buf_8"]);
    let done = common::vicorner(d.path(), &["run", "--direct", CORNER, "--jobs", "1"]);
    assert!(!done.ok);
    assert!(done.last_line().contains("--direct needs --cells"), "{}", done.last_line());
    assert!(common::files(&d.path().join("build/lib")).is_empty());
}

/// decks/arc.sp of the root made to fail for sg13g2_buf_8 only, which names a model section
/// the kit lacks: the direct build exits non-zero naming buf_8, and its library holds nand3b_1
/// alone.
#[test]
fn direct_build_fails_on_a_failed_run() {
    let d = tempfile::tempdir().unwrap();
    let root = d.path();
    common::make_root(root, &["sg13g2_nand3b_1", "sg13g2_buf_8"]);
    common::fail_buf_8(root);

    let done = common::vicorner(root, &["run", "--cells", "sg13g2_nand3b_1,sg13g2_buf_8", "--direct", CORNER, "--jobs", "3"]);
    let failed = done.stderr.lines().filter(|l| l.starts_with("failed run: sg13g2_buf_8: ")).count();
    println!("{failed} failed runs; last line: {}", done.last_line());
    assert!(!done.ok, "the direct build passed with failed runs");
    assert_eq!(failed, 49, "not every point of buf_8 failed");
    assert!(done.last_line().ends_with("not written: sg13g2_buf_8"), "{}", done.last_line());
    let text = std::fs::read_to_string(root.join(format!("build/lib/vicorner_sg13g2_{CORNER}.lib"))).unwrap();
    assert!(text.contains("cell (sg13g2_nand3b_1)") && !text.contains("cell (sg13g2_buf_8)"));
}
