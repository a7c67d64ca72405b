//! Histograms of the error against the shipped library

use std::path::{Path, PathBuf};
use std::process::Command;
use vicorner::kit_error::{self, KitCorner, KitEntry, Options};
use vicorner::report::{self, HeldOutEntry};

/// Ten entries of signoff's format at typ_1p20V_25C, with these signed errors (own - kit) / kit:
/// cell_rise +1.0 (0 0), -1.0 (0 1), 0.0 (1 0); cell_fall +0.25 (0 0), +1.5 (0 1), +0.5 (1 0);
/// rise_transition +25 (0 0), -20 (0 1); fall_transition -2.0 (0 0), -24 (0 1), all in %.
const CASE: &str = "tests/cases/histograms/reference.typ_1p20V_25C.csv";

/// The median error of the ten entries: errors 0, 0.25, 0.5, 1, 1, 1.5, 2, 20, 24, 25, so the
/// mean of 1 and 1.5.
const CASE_MEDIAN_PCT: f64 = 1.25;

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn table<'a>(entries: &'a [KitEntry], t: &str) -> Vec<&'a KitEntry> {
    entries.iter().filter(|e| e.table == t).collect()
}

#[test]
fn bins_medians_and_worst_of_the_case() {
    println!("histograms: reading {CASE}");
    let entries = kit_error::read_reference(&project().join(CASE)).unwrap();
    assert_eq!(entries.len(), 10);

    // bins of 0.5 %: -24 in [-24, -23.5), -20 in [-20, -19.5), -2 in [-2, -1.5), -1 in [-1, -0.5),
    // 0 and 0.25 in [0, 0.5), 0.5 in [0.5, 1), 1 in [1, 1.5), 1.5 in [1.5, 2), 25 in [25, 25.5)
    println!("histograms: counts of every bin, values on edges in the bin above");
    let all: Vec<&KitEntry> = entries.iter().collect();
    let b = kit_error::kit_bins(&all).unwrap();
    assert_eq!((b.first, b.counts.len(), b.total()), (-48, 99, 10));
    let expected = [(-24.0, 1), (-20.0, 1), (-2.0, 1), (-1.0, 1), (0.0, 2), (0.5, 1), (1.0, 1), (1.5, 1), (25.0, 1)];
    for (low, n) in expected {
        assert_eq!(b.count_from(low), n, "bin from {low} %");
    }
    assert_eq!([b.count_from(-1.5), b.count_from(-0.5), b.count_from(2.0), b.count_from(24.5)], [0, 0, 0, 0]);
    assert_eq!(expected.iter().map(|e| e.1).sum::<usize>(), 10);

    println!("histograms: median of an even count, pooled and of rise_transition");
    let m = kit_error::kit_summary(&all).unwrap();
    assert_eq!((m.count, m.median_pct), (10, CASE_MEDIAN_PCT));
    // signed errors -24, -20, -2, -1, 0, 0.25, 0.5, 1, 1.5, 25: the mean of 0 and 0.25
    assert_eq!(m.bias_pct, 0.125);
    let rise = kit_error::kit_summary(&table(&entries, "rise_transition")).unwrap();
    assert_eq!((rise.median_pct, rise.bias_pct), (22.5, 2.5));

    println!("histograms: median of an odd count, cell_fall");
    let fall = kit_error::kit_summary(&table(&entries, "cell_fall")).unwrap();
    assert_eq!((fall.count, fall.median_pct, fall.bias_pct, fall.worst_pct), (3, 0.5, 0.5, 1.5));
    assert_eq!(fall.worst.index, "0 1");

    println!("histograms: the worst of unequal errors, the file's rows in both orders");
    let mut reversed = entries.clone();
    reversed.reverse();
    for rows in [&entries, &reversed] {
        let all: Vec<&KitEntry> = rows.iter().collect();
        let m = kit_error::kit_summary(&all).unwrap();
        assert_eq!((m.worst.table.as_str(), m.worst.index.as_str(), m.worst_pct), ("rise_transition", "0 0", 25.0));
        let r = kit_error::kit_summary(&table(rows, "rise_transition")).unwrap();
        assert_eq!((r.worst.index.as_str(), r.worst.own_ps, r.worst.kit_ps), ("0 0", 50.0, 40.0));
        let f = kit_error::kit_summary(&table(rows, "fall_transition")).unwrap();
        assert_eq!((f.worst.index.as_str(), f.worst_pct, f.median_pct), ("0 1", 24.0, 13.0));
        let c = kit_error::kit_summary(&table(rows, "cell_rise")).unwrap();
        assert_eq!((c.worst.index.as_str(), c.median_pct, c.bias_pct), ("0 0", 1.0, 0.0));
    }
}

#[test]
fn a_missing_empty_or_garbled_csv_fails_with_its_file_and_line() {
    let d = tempfile::tempdir().unwrap();
    let path = d.path().join("reference.typ_1p20V_25C.csv");
    println!("histograms: a missing CSV");
    let e = format!("{:#}", kit_error::read_reference(&path).unwrap_err());
    assert!(e.contains("cannot read") && e.contains("reference.typ_1p20V_25C.csv"), "{e}");

    let good = std::fs::read_to_string(project().join(CASE)).unwrap();
    let cases = [
        (String::new(), "line 1"),
        ("cell,arc,timing_type,table,index,own_ps\n".to_string(), "line 1"),
        (good.lines().next().unwrap().to_string() + "\n", "no entry after the header"),
        (good.replace("cell_rise,0 1,99,100", "cell_rise,0 1,99"), "line 3: 6 fields, not 7"),
        (good.replace("cell_fall,0 1,203,200", "cell_fall,0 1,203 ps,200"), "line 5: '203 ps' is not a finite number"),
        (good.replace("fall_transition,0 1,38,50", "fall_transition,0 1,38,"), "line 10: '' is not a finite number"),
        (good.replace("cell_rise,1 0,100,100", "cell_rise,1 0,100,0"), "line 11: the kit's value is 0 ps"),
    ];
    for (text, says) in cases {
        std::fs::write(&path, &text).unwrap();
        let e = format!("{:#}", kit_error::read_reference(&path).unwrap_err());
        println!("refused: {e}");
        assert!(e.contains(&path.display().to_string()) && e.contains(says), "{says}: {e}");
    }
}

/// A signoff run folder with the case at typ_1p20V_25C, its median figure, and notes that name
/// the other five shipped corners unless `silent` is one of them.
fn signoff_folder(dir: &Path, median_pct: f64, silent: Option<&str>) {
    std::fs::create_dir_all(dir.join("models")).unwrap();
    std::fs::copy(project().join(CASE), dir.join("models/reference.typ_1p20V_25C.csv")).unwrap();
    let reference: Vec<String> = ["typ_1p50V_25C", "slow_1p08V_125C", "slow_1p35V_125C"]
        .iter()
        .filter(|c| Some(**c) != silent)
        .map(|c| format!("corner {c} was not compared: written by the histograms test"))
        .collect();
    let json = serde_json::json!({
        "version": "1.6c",
        "name": "vicorner",
        "verdict": "OPEN",
        "figures": { "kit_median_error_typ_1p20V_25C_plain_pct": median_pct },
        "checks": {
            "liberty": { "status": "open", "notes": ["corners with no lib: fast_1p32V_m40C, fast_1p65V_m40C, hot_highsupply"], "items": [] },
            "reference": { "status": "pass", "notes": reference, "items": [] },
            "arcs": { "status": "pass", "notes": [], "items": [
                { "name": "sg13g2_buf_8/typ_1p20V_25C/capacitance/A", "status": "pass", "text": "" },
                { "name": "sg13g2_buf_8/typ_1p20V_25C/delay/A-X/rise", "status": "pass", "text": "", "table_ps": 105.0, "ngspice_ps": [100.0, 100.0] },
                { "name": "sg13g2_buf_8/typ_1p20V_25C/delay/A-X/fall", "status": "pass", "text": "", "table_ps": 104.0, "ngspice_ps": [100.0, 110.0] },
                { "name": "sg13g2_buf_8/typ_1p20V_25C/delay/A-X/rise/between", "status": "pass", "text": "", "table_ps": 94.0, "ngspice_ps": [100.0, 110.0] },
                { "name": "sg13g2_buf_8/typ_1p20V_25C/slew/A-X/rise", "status": "pass", "text": "", "table_ps": 50.0, "ngspice_ps": [50.0, 50.0] }
            ] }
        }
    });
    std::fs::write(dir.join("report.json"), serde_json::to_string_pretty(&json).unwrap()).unwrap();
}

fn heldout_file(path: &Path) {
    let e = |cell: &str, kind: &str, predicted: f64, simulated: f64| HeldOutEntry {
        corner: "heldout_tt_1p35V_60C".into(),
        cell: cell.into(),
        arc: "A->X".into(),
        kind: kind.into(),
        slew_ns: 0.0186,
        load_pf: 0.001,
        predicted,
        simulated,
    };
    let rows = [
        e("sg13g2_buf_8", "cell_rise", 0.0203, 0.0200),
        e("sg13g2_inv_1", "cell_rise", 0.0099, 0.0100),
        e("sg13g2_nand3b_1", "cell_rise", 0.0300, 0.0300),
        e("sg13g2_buf_8", "rise_capacitance", 0.00204, 0.00200),
    ];
    report::write_heldout_entries(path, &rows, "the histograms test").unwrap();
}

#[test]
fn the_median_guard_just_past_its_limit() {
    let d = tempfile::tempdir().unwrap();
    for (off, passes) in [(0.009, true), (-0.009, true), (0.011, false), (-0.011, false)] {
        println!("histograms: signoff's median {off:+} percentage points from the CSV's");
        signoff_folder(d.path(), CASE_MEDIAN_PCT + off, None);
        let run = kit_error::read_signoff(d.path()).unwrap();
        let r = kit_error::read_corner(&run, "typ_1p20V_25C");
        match (r, passes) {
            (Ok(KitCorner::Judged { median_pct, signoff_median_pct, .. }), true) => assert_eq!((median_pct, signoff_median_pct), (CASE_MEDIAN_PCT, CASE_MEDIAN_PCT + off)),
            (Err(e), false) => {
                let e = format!("{e:#}");
                println!("refused: {e}");
                assert!(e.contains("is 1.25 %") && e.contains(&format!("is {} %", CASE_MEDIAN_PCT + off)) && e.contains("kit_median_error_typ_1p20V_25C_plain_pct"), "{e}");
            }
            (r, _) => panic!("{off}: {r:?}"),
        }
    }
}

fn run_in(dir: &Path) -> anyhow::Result<()> {
    let o = Options { signoff: dir.join("signoff"), heldout: dir.join("heldout.csv"), out: dir.join("kit-error.md") };
    kit_error::run(&project(), &o)
}

#[test]
fn missing_report_notes_and_files_fail() {
    let d = tempfile::tempdir().unwrap();
    heldout_file(&d.path().join("heldout.csv"));
    println!("histograms: no report.json");
    std::fs::create_dir_all(d.path().join("signoff")).unwrap();
    let e = format!("{:#}", run_in(d.path()).unwrap_err());
    assert!(e.contains("cannot read") && e.contains("signoff/report.json"), "{e}");

    println!("histograms: a shipped corner with neither CSV nor note");
    signoff_folder(&d.path().join("signoff"), CASE_MEDIAN_PCT, Some("slow_1p35V_125C"));
    let e = format!("{:#}", run_in(d.path()).unwrap_err());
    println!("refused: {e}");
    assert!(e.contains("slow_1p35V_125C: no ") && e.contains("reference.slow_1p35V_125C.csv and no note"), "{e}");

    println!("histograms: signoff's figure without its CSV");
    signoff_folder(&d.path().join("signoff"), CASE_MEDIAN_PCT, None);
    std::fs::remove_file(d.path().join("signoff/models/reference.typ_1p20V_25C.csv")).unwrap();
    let e = format!("{:#}", run_in(d.path()).unwrap_err());
    println!("refused: {e}");
    assert!(e.contains("cannot read") && e.contains("reference.typ_1p20V_25C.csv") && e.contains("says it judged typ_1p20V_25C"), "{e}");

    println!("histograms: no held-out entries");
    signoff_folder(&d.path().join("signoff"), CASE_MEDIAN_PCT, None);
    std::fs::remove_file(d.path().join("heldout.csv")).unwrap();
    let e = format!("{:#}", run_in(d.path()).unwrap_err());
    assert!(e.contains("cannot read") && e.contains("heldout.csv"), "{e}");
}

#[test]
fn the_command_line_writes_the_report_and_its_images() {
    let d = tempfile::tempdir().unwrap();
    let (signoff, heldout, out) = (d.path().join("signoff"), d.path().join("heldout.csv"), d.path().join("kit-error.md"));
    signoff_folder(&signoff, CASE_MEDIAN_PCT + 0.004, None);
    heldout_file(&heldout);
    std::fs::create_dir_all(d.path().join("kit-error")).unwrap();
    std::fs::write(d.path().join("kit-error/fast_1p32V_m40C.cell_rise.svg"), "<svg/>").unwrap();
    println!("histograms: vicorner histograms on files under {}", d.path().display());
    let o = Command::new(env!("CARGO_BIN_EXE_vicorner"))
        .args(["histograms", "--signoff", signoff.to_str().unwrap(), "--heldout", heldout.to_str().unwrap(), "--out", out.to_str().unwrap()])
        .current_dir(project())
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&o.stderr);
    print!("{stderr}");
    assert!(o.status.success(), "{stderr}");
    assert!(stderr.contains("histograms: typ_1p20V_25C: 10 entries of ") && stderr.contains("histograms: fast_1p65V_m40C: not judged by signoff"), "{stderr}");
    assert!(stderr.contains("histograms: heldout_tt_1p35V_60C: 4 held-out entries") && stderr.contains("and 5 images under"), "{stderr}");

    let md = std::fs::read_to_string(&out).unwrap();
    println!("histograms: the report's lines");
    let lines = [
        "# Error against the shipped library\n\nGenerated by `vicorner histograms` (src/kit_error.rs) at checkout ",
        "(report.json of signoff 1.6c, verdict OPEN, modified ",
        "| typ_1p20V_25C | judged | 10 | 1.254 | +0.125 |",
        "| fast_1p32V_m40C | not judged | - | - | - |",
        "| slow_1p08V_125C | not judged | - | - | - |",
        "## fast_1p65V_m40C\n\nThis corner was not judged by signoff, so it has no histogram. The check liberty of the run notes: \"corners with no lib: fast_1p32V_m40C, fast_1p65V_m40C, hot_highsupply\".",
        "The check reference of the run notes: \"corner typ_1p50V_25C was not compared: written by the histograms test\".",
        "The median of the 10 entries of models/reference.typ_1p20V_25C.csv is 1.2500 %",
        "| cell_fall | 3 | 0.500 | 1.50 | sg13g2_buf_8 A-X cell_fall index 0 1 | 203 | 200 | +0.500 |",
        "| rise_transition | 2 | 22.500 | 25.00 | sg13g2_nand3b_1 A_N-Y rise_transition index 0 0 | 50 | 40 | +2.500 |",
        "| sg13g2_nand3b_1 | 4 | 22.000 | 25.00 | sg13g2_nand3b_1 A_N-Y rise_transition index 0 0 | 50 | 40 | -11.000 |",
        "![typ_1p20V_25C cell_rise: 3 entries](kit-error/typ_1p20V_25C.cell_rise.svg)",
        "held-out gate of the histograms test",
        "| cell_rise | 3 | 1.000 | 1.50 | sg13g2_buf_8 A->X at 0.0186 ns, 0.001 pF | 20.300 ps | 20.000 ps | +0.000 |",
        "| rise_capacitance | 1 | 2.000 | 2.00 | sg13g2_buf_8 A->X at 0.0186 ns, 0.001 pF | 0.002040 pF | 0.002000 pF | +2.000 |",
        "![heldout_tt_1p35V_60C cell_rise: 3 entries](kit-error/heldout_tt_1p35V_60C.cell_rise.svg)",
        "| typ_1p20V_25C | delay | 3 | 1 | 1 | 5.000 | 6.000 | sg13g2_buf_8/typ_1p20V_25C/delay/A-X/rise/between | 94.0 | 100.0 to 110.0 |",
        "| typ_1p20V_25C | slew | 1 | 0 | 1 | 0.000 | 0.000 | sg13g2_buf_8/typ_1p20V_25C/slew/A-X/rise | 50.0 | 50.0 |",
    ];
    for line in lines {
        assert!(md.contains(line), "missing: {line}\n{md}");
    }
    assert!(!md.contains("rise_capacitance.svg"), "a capacitance is drawn");
    assert!(!d.path().join("kit-error/fast_1p32V_m40C.cell_rise.svg").exists(), "an image of an earlier run is kept");
    for name in ["typ_1p20V_25C.cell_rise", "typ_1p20V_25C.cell_fall", "typ_1p20V_25C.rise_transition", "typ_1p20V_25C.fall_transition", "heldout_tt_1p35V_60C.cell_rise"] {
        let svg = std::fs::read_to_string(d.path().join(format!("kit-error/{name}.svg"))).unwrap();
        assert!(svg.starts_with("<svg") && svg.contains("entries"), "{name}");
    }
}
