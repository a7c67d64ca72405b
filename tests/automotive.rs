//! Automotive corners at their anchors

#[allow(dead_code)]
mod common;

use vicorner::fit::Form;
use vicorner::liberty::write::{library_dir, library_path};
use vicorner::plan;
use vicorner::reconstruct::subgrid_indices;
use vicorner::report::{self, AnchorShare, Basis, HeldOutEntry, entry_share, share_note, share_table};
use vicorner::spec::{Coverage, ProcessAnchors, SpecCorner, coinciding_anchor};

fn corner(name: &str, process: &str, vdd: f64, temp: f64) -> SpecCorner {
    SpecCorner { name: name.into(), process: process.into(), vdd, temp }
}

fn subgrid(points: [usize; 2]) -> Coverage {
    Coverage::Subgrid { parent: "anchor_ss_1p08V_55C".into(), points }
}

#[test]
fn share_of_a_grid_and_a_subgrid_worked_by_hand() {
    eprintln!("share: a 5 by 4 grid of 3 arcs, four tables an arc, 240 entries");
    // rows round(i 4 / 2) = 0, 2, 4 and columns round(j 3 / 2) = 0, 2, 3 (1.5 rounds up): 9 of
    // the 20 points, so 3 arcs x 4 tables x 9 = 108 simulated and 240 - 108 = 132 predicted
    assert_eq!(entry_share(5, 4, 3, Some(&subgrid([3, 3]))).unwrap(), (108, 132));

    eprintln!("share: a whole grid, no anchor, a subgrid wider than its axis, a one-point subgrid");
    assert_eq!(entry_share(5, 4, 3, Some(&Coverage::Grid)).unwrap(), (240, 0));
    assert_eq!(entry_share(5, 4, 3, None).unwrap(), (0, 240));
    // six rows on a five-point axis keep all five; two columns are 0 and 3: 3 x 4 x 10 = 120
    assert_eq!(entry_share(5, 4, 3, Some(&subgrid([6, 2]))).unwrap(), (120, 120));
    assert!(entry_share(5, 4, 3, Some(&subgrid([1, 3]))).is_err());
}

#[test]
fn a_corner_coincides_with_an_anchor_only_within_a_nanovolt_and_a_nanodegree() {
    eprintln!("coincidence: at the anchor, within 1e-9, just past it in each axis, another process");
    let p = ProcessAnchors {
        process: "ss".into(),
        delay_form: Form::Bilinear,
        transition_form: Form::Bilinear,
        anchors: vec![corner("anchor_ss_1p08V_55C", "ss", 1.08, 55.0), corner("anchor_ss_1p08V_150C", "ss", 1.08, 150.0)],
        coverage: vec![Coverage::Grid, subgrid([4, 4])],
    };
    let at = |vdd: f64, temp: f64, process: &str| coinciding_anchor(&p, &corner("hot_lowsupply", process, vdd, temp)).map(|(a, _)| a.name.clone());
    assert_eq!(at(1.08, 150.0, "ss").as_deref(), Some("anchor_ss_1p08V_150C"));
    assert_eq!(at(1.08 + 5e-10, 150.0 - 5e-10, "ss").as_deref(), Some("anchor_ss_1p08V_150C"));
    assert_eq!(at(1.08 + 2e-9, 150.0, "ss"), None);
    assert_eq!(at(1.08, 150.0 + 2e-9, "ss"), None);
    assert_eq!(at(1.08, 150.0, "tt"), None);
    assert_eq!(coinciding_anchor(&p, &corner("x", "ss", 1.08, 55.0)).map(|(_, c)| c.clone()), Some(Coverage::Grid));
}

fn share(corner: &str, process: &str, simulated: usize, predicted: usize, built: bool) -> AnchorShare {
    AnchorShare { process: process.into(), corner: corner.into(), anchor: Some("1.08 V 150 C on a 4 by 4 subgrid".into()), simulated, predicted, built, exact_fit: false }
}

#[test]
fn the_share_table_sums_each_process_and_the_corners_built() {
    eprintln!("share table: two ss corners summed, ff not built and not summed");
    let shares = [share("cold_lowsupply", "ss", 100, 300, true), share("hot_lowsupply", "ss", 50, 450, true), share("hot_highsupply", "ff", 70, 130, false)];
    let t = share_table(&shares);
    println!("{t}");
    assert!(t.contains("| ss | cold_lowsupply | 1.08 V 150 C on a 4 by 4 subgrid | 400 | 100 | 300 | 25.0 |"), "{t}");
    assert!(t.contains("| ss | its 2 corners |  | 900 | 150 | 750 | 16.7 |"), "{t}");
    assert!(t.contains("| ff | hot_highsupply (not built in this run) |"), "{t}");
    assert!(!t.contains("| ff | its"), "{t}");
    assert!(t.contains("| in all | 2 corners built |  | 900 | 150 | 750 | 16.7 |"), "{t}");
    assert!(share_table(&[]).contains("No automotive corner"));

    eprintln!("share note: a subgrid with a fit of fewer parameters than anchors, then of as many");
    let note = share_note(&shares[1]).join("\n");
    println!("{note}");
    assert!(note.contains("hot_lowsupply coincides with the ss anchor at 1.08 V 150 C on a 4 by 4 subgrid: 50 of its 500 table entries (10.0 %) were simulated there and 450 (90.0 %) are predicted"), "{note}");
    assert!(note.contains("ratio measured on the subgrid") && note.contains("within the fit's residual"), "{note}");
    let mut exact = shares[1].clone();
    exact.exact_fit = true;
    let note = share_note(&exact).join("\n");
    assert!(note.contains("a simulated entry is written as it was simulated") && !note.contains("residual"), "{note}");
    assert!(report::share_meaning(&[exact.clone()]).contains("passes through every anchor value"));
    assert!(report::share_meaning(&[exact, shares[1].clone()]).contains("within the fit's residual"));

    eprintln!("share note: a whole grid, no anchor");
    let whole = share_note(&share("c", "ss", 500, 0, true)).join("\n");
    assert!(whole.contains("500 of its 500 table entries (100.0 %)") && !whole.contains("ratio"), "{whole}");
    let mut none = share("c", "ss", 0, 500, true);
    none.anchor = None;
    assert!(share_note(&none).is_empty());
}

fn entry(corner: &str, predicted: f64, simulated: f64) -> HeldOutEntry {
    HeldOutEntry {
        corner: corner.into(),
        cell: "sg13g2_buf_8".into(),
        arc: "A->X".into(),
        kind: "cell_rise".into(),
        slew_ns: 0.21284999999999998,
        load_pf: 0.01,
        predicted,
        simulated,
    }
}

#[test]
fn the_worst_of_each_corner_in_percent_and_in_time_in_both_orders() {
    eprintln!("worst by corner: the worst in percent and the worst in ps are different entries, in both orders");
    // 5.00 % and 0.50 ps against 1.00 % and 10.00 ps; cold_lowsupply past both bounds with 10 % and 10 ps
    let a = (entry("hot_lowsupply", 0.0105, 0.01), Basis::Simulated);
    let b = (entry("hot_lowsupply", 1.01, 1.0), Basis::Predicted);
    let c = (entry("cold_lowsupply", 0.11, 0.1), Basis::Predicted);
    for rows in [vec![a.clone(), b.clone(), c.clone()], vec![c.clone(), b.clone(), a.clone()]] {
        let w = report::worst_by_corner(&rows);
        assert_eq!(w.len(), 2);
        assert_eq!((w[0].corner.as_str(), w[0].compared, w[0].past), ("cold_lowsupply", 1, 1));
        assert_eq!((w[1].corner.as_str(), w[1].compared, w[1].past), ("hot_lowsupply", 2, 0));
        assert_eq!((w[1].by_pct.0.simulated, w[1].by_pct.1), (0.01, Basis::Simulated));
        let (t, basis) = w[1].by_ps.unwrap();
        assert_eq!((t.simulated, basis), (1.0, Basis::Predicted));
        let table = report::sampled_table(&rows);
        println!("{table}");
        assert!(table.contains("| hot_lowsupply | cell_rise | simulated | 1 | 5.00 | 5.00 | 0.50 | sg13g2_buf_8 A->X at 0.21285 ns, 0.01 pF | 0 |"), "{table}");
        assert!(table.contains("- hot_lowsupply: the worst error in percent is 5.00 % (0.50 ps), sg13g2_buf_8 A->X cell_rise at 0.21285 ns and 0.01 pF, which reads simulated values. The worst in time is 10.00 ps (1.00 %)"), "{table}");
        assert!(table.contains("None of its 2 compared entries is past both 5 % and 2 ps."), "{table}");
        assert!(table.contains("One of its 1 compared entries is past both 5 % and 2 ps."), "{table}");
        assert!(table.contains("3 entries compared, 1 past 5 % and 2 ps."), "{table}");
    }
}

#[test]
fn write_at_hot_lowsupply_says_what_was_simulated_there() {
    let t = tempfile::tempdir().unwrap();
    let root = t.path().join("root");
    eprintln!("step 1: a copy of the project's inputs in {}, its build/cache linked", root.display());
    common::cached_root(&root);

    eprintln!("step 2: the share counted from the cells' grids and ss's 8 by 8 subgrid at 1.08 V 150 C");
    let s = plan::setup(&root).unwrap();
    let (mut simulated, mut all) = (0, 0);
    for cp in &s.cells {
        let (n1, n2) = (cp.index_1.len(), cp.index_2.len());
        simulated += 4 * cp.arcs.len() * subgrid_indices(n1, 8).unwrap().len() * subgrid_indices(n2, 8).unwrap().len();
        all += 4 * cp.arcs.len() * n1 * n2;
    }
    let predicted = all - simulated;
    eprintln!("share: {simulated} of {all} simulated, {predicted} predicted");

    eprintln!("step 3: vicorner write --corner hot_lowsupply");
    let d = common::vicorner(&root, &["write", "--corner", "hot_lowsupply"]);
    assert!(d.ok, "{}", d.summary());
    let pct = 100.0 * simulated as f64 / all as f64;
    let want = format!(
        "note: written corner hot_lowsupply coincides with the ss anchor at 1.08 V 150 C on an 8 by 8 subgrid of the 1.08 V 55 C grid, itself on an 8 by 8 subgrid of the 1.215 V 55 C grid: {simulated} of its {all} table entries ({pct:.1} %) were simulated there and {predicted} ({:.1} %) are predicted",
        100.0 - pct
    );
    assert!(d.stderr.contains(&want), "want: {want}\n{}", d.summary());
    assert!(d.stderr.contains("note: hot_lowsupply: a predicted entry is the parent anchor's value times the ratio measured on the subgrid"), "{}", d.summary());
    assert!(d.stderr.contains("The fit then sets every entry of the library from the ss anchors with as many parameters as there are anchors, so a simulated entry is written as it was simulated"), "{}", d.summary());
    assert!(d.last_line().starts_with("write: hot_lowsupply (ss, 1.08 V, 150 C): "), "{}", d.summary());
    eprintln!("step 4: spec/left_out.toml leaves hot_lowsupply out, so its library goes to build/left_out");
    assert!(d.stderr.contains("left out: the library of hot_lowsupply goes to build/left_out, as spec/left_out.toml leaves out hot_lowsupply: "), "{}", d.summary());
    assert!(common::library(&root, "hot_lowsupply").starts_with(root.join("build/left_out")) && common::library(&root, "hot_lowsupply").is_file());
    assert!(!library_path(&library_dir(&root), "hot_lowsupply").exists());
}

