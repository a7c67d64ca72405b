//! The automotive corners' written tables against direct runs at every grid point

#[allow(dead_code)]
mod common;

use std::path::Path;
use vicorner::count::{DIRECT_CELLS, DIRECT_CORNERS};
use vicorner::direct_error::direct_error;
use vicorner::liberty::read::{read_every_cell, read_library};
use vicorner::report::{GATE_PCT, GATE_PS, HeldOutEntry};

/// The written library of each corner of DIRECT_CORNERS (made by `vicorner run --processes
/// tt,ss`, which `make test` runs before `cargo test`) against `vicorner run --direct` of
/// DIRECT_CELLS at that corner, which simulates every grid point of every arc: every entry of
/// every state and plain arc within 5 % or 2 ps. Both corners coincide with an ss anchor on a
/// subgrid, so most of their entries are the parent grid times the ratio measured on the
/// subgrid, which the fit then passes through; those entries are compared here.
#[test]
fn automotive_tables_lie_within_5_percent_or_2_ps_of_direct_runs() {
    let project = Path::new(env!("CARGO_MANIFEST_DIR"));
    let cells = DIRECT_CELLS.join(",");
    let mut rows: Vec<HeldOutEntry> = Vec::new();
    for corner in DIRECT_CORNERS {
        let written = common::library(project, corner);
        assert!(written.is_file(), "no {}: `vicorner run --processes tt,ss` writes it", written.display());
        let d = tempfile::tempdir().unwrap();
        common::cached_root(d.path());
        let done = common::vicorner(d.path(), &["run", "--jobs", "2", "--cells", &cells, "--direct", corner]);
        assert!(done.ok, "vicorner run --direct {corner}:\n{}", done.summary());
        let direct = read_every_cell(&common::library(d.path(), corner)).unwrap();
        let written = read_library(&written, &DIRECT_CELLS).unwrap();
        let got = direct_error(corner, &written, &direct).unwrap();
        eprintln!("{corner}: {} entries of {} compared", got.len(), DIRECT_CELLS.join(", "));
        assert!(!got.is_empty(), "{corner}: no entry compared");
        rows.extend(got);
    }
    let misses: Vec<&HeldOutEntry> = rows.iter().filter(|r| !r.pass()).collect();
    for m in &misses {
        eprintln!("miss: {}", m.describe());
    }
    assert!(misses.is_empty(), "{} of {} entries miss {GATE_PCT} % or {GATE_PS} ps (listed above)", misses.len(), rows.len());
}

/// The count that the report "Simulations used" gives for the test above (count::direct_test), on the project's
/// grids and anchors, against a hand count.
#[test]
fn the_direct_runs_counted_by_hand() {
    let s = vicorner::plan::setup(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
    // sg13g2_mux2_1: 6 arcs on 12 by 11 points, 792; sg13g2_o21ai_1: 5 arcs on 18 by 14, 1,260;
    // 2,052 at each corner. The anchor's 8 by 8 subgrid: mux2_1 rows 0, 2, 3, 5, 6, 8, 9, 11
    // hold its capacitance point (row 5, column 0), so 6 x 64 = 384; o21ai_1 rows 0, 2, 5, 7,
    // 10, 12, 15, 17 miss its capacitance row 9, which its 3 arcs that give a pin capacitance
    // add: 5 x 64 + 3 = 323; 707 in all.
    let got = vicorner::count::direct_test(&s).unwrap();
    eprintln!("direct runs of the test: {got:?}");
    assert_eq!(got, vec![("cold_lowsupply".into(), "ss".into(), 2052, 707), ("hot_lowsupply".into(), "ss".into(), 2052, 707)]);
}
