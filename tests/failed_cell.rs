//! A cell whose runs fail

#[allow(dead_code)]
mod common;

use common::{fail_buf_8, files, make_root, vicorner};

/// decks/arc.sp made to fail for sg13g2_buf_8 only: the model section comes from a file named
/// after the cell, and buf_8's names a section the kit lacks. `vicorner run` exits non-zero
/// naming the failed runs and their folders, and no written library holds buf_8, while
/// nand3b_1 is written wherever spec/left_out.toml does not leave it out. `vicorner simulate`
/// then takes nand3b_1 from the cache and fails on buf_8 again, listing its runs.
#[test]
fn a_cell_whose_runs_fail_is_not_written() {
    let t = tempfile::tempdir().unwrap();
    let root = t.path().join("root");
    make_root(&root, &["sg13g2_nand3b_1", "sg13g2_buf_8"]);

    eprintln!("step 1: a deck template whose model section depends on the cell");
    fail_buf_8(&root);

    eprintln!("step 2: run");
    let d = vicorner(&root, &["run", "--jobs", "3"]);
    let failed: Vec<&str> = d.stderr.lines().filter(|l| l.starts_with("failed run: ")).collect();
    eprintln!("{} failed runs; the first: {}", failed.len(), failed.first().unwrap_or(&"none"));
    eprintln!("last line: {}", d.last_line());
    assert!(!d.ok, "run passed with failed simulations:\n{}", d.summary());
    assert_eq!(failed.len(), 245, "not every point of buf_8 (5 grids of 49) failed, or more failed");
    assert!(failed.iter().all(|l| l.starts_with("failed run: sg13g2_buf_8: sg13g2_buf_8 A->X tt ")), "a run of another cell failed");
    assert!(failed.iter().all(|l| l.contains("(kept in ")), "a failed run names no kept folder");
    assert!(d.last_line().starts_with("vicorner: 245 simulations failed"), "{}", d.last_line());
    assert!(d.last_line().ends_with("not written: sg13g2_buf_8"), "{}", d.last_line());

    eprintln!("step 3: the kept files of a failed run");
    let kept = failed[0].rsplit_once("(kept in ").unwrap().1.trim_end_matches(')');
    let kept = std::path::Path::new(kept);
    assert!(kept.starts_with(root.join("build/runs")), "{}", kept.display());
    for f in ["deck.sp", "commands.txt", "ngspice.log"] {
        assert!(kept.join(f).is_file(), "{f} not kept in {}", kept.display());
    }
    let log = std::fs::read_to_string(kept.join("ngspice.log")).unwrap();
    assert!(log.contains("mos_nokit not found"), "{log}");

    eprintln!("step 4: the written libraries");
    let limits = vicorner::spec::read_limits(&root.join("signoff/vicorner.limits.toml")).unwrap();
    let left_out = vicorner::spec::read_left_out(&root.join("spec/left_out.toml"), &limits).unwrap();
    let libs = files(&root.join("build/lib"));
    assert!(!libs.is_empty(), "no library written");
    for lib in &libs {
        let text = std::fs::read_to_string(lib).unwrap();
        let corner = lib.file_stem().unwrap().to_string_lossy().trim_start_matches("vicorner_sg13g2_").to_string();
        let listed = left_out.iter().any(|l| l.cell == "sg13g2_nand3b_1" && l.corner == corner);
        eprintln!("{}: {} bytes; nand3b_1 left out there by spec/left_out.toml: {listed}", lib.display(), text.len());
        assert!(!text.contains("cell (sg13g2_buf_8)"), "{} holds sg13g2_buf_8", lib.display());
        assert_eq!(text.contains("cell (sg13g2_nand3b_1)"), !listed, "{}: sg13g2_nand3b_1 written against spec/left_out.toml", lib.display());
    }
    let with_nand3b = libs.iter().filter(|l| std::fs::read_to_string(l).unwrap().contains("cell (sg13g2_nand3b_1)")).count();
    assert!(with_nand3b > 0, "no library holds sg13g2_nand3b_1");

    eprintln!("step 5: simulate on the same cache");
    let d = vicorner(&root, &["simulate", "--jobs", "3"]);
    let failed = d.stderr.lines().filter(|l| l.starts_with("failed run: sg13g2_buf_8 A->X tt ")).count();
    eprintln!("{failed} failed runs; last line: {}", d.last_line());
    assert!(!d.ok, "simulate passed with failed simulations");
    assert_eq!(failed, 245);
    assert!(d.stderr.contains("part 1/1 of 980 points: 735 from the cache, 245 run, 245 failed"), "{}", d.summary());
    assert_eq!(d.last_line(), "vicorner: 245 of 980 simulations of part 1/1 failed");
}

/// `vicorner grid` on a cell whose runs fail: it exits non-zero listing the failed runs, and
/// spec/grids.toml keeps the cell's earlier grid.
#[test]
fn grid_of_a_cell_whose_runs_fail_keeps_its_earlier_grid() {
    let t = tempfile::tempdir().unwrap();
    let root = t.path().join("root");
    make_root(&root, &["sg13g2_buf_8"]);
    fail_buf_8(&root);
    let path = root.join("spec/grids.toml");
    let before = vicorner::grid::read_grids(&path).unwrap().file;

    eprintln!("step 1: grid");
    let d = vicorner(&root, &["grid", "--cells", "sg13g2_buf_8", "--jobs", "2"]);
    eprintln!("{}", d.summary());
    assert!(!d.ok, "grid passed with failed simulations");
    assert!(d.stderr.contains("grid sg13g2_buf_8: no new grid, its earlier grid is kept"), "{}", d.summary());
    let verdict = d.stderr.split_once("vicorner: 1 cells have no new grid:\n").expect("no closing error naming the cell").1;
    let listed: Vec<&str> = verdict.lines().filter(|l| l.starts_with("  sg13g2_buf_8 A->X sweep_tt_")).collect();
    assert_eq!(listed.len(), 4, "the four runs at tt's box corners are not listed:\n{verdict}");
    assert!(listed.iter().all(|l| l.contains("(kept in ")), "{verdict}");

    eprintln!("step 2: the grid file");
    let after = vicorner::grid::read_grids(&path).unwrap().file;
    assert_eq!(after.cells.get("sg13g2_buf_8"), before.cells.get("sg13g2_buf_8"));
    assert_eq!(after.cells.keys().collect::<Vec<_>>(), before.cells.keys().collect::<Vec<_>>());
}
