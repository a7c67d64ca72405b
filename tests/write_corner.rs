//! vicorner write

#[allow(dead_code)]
mod common;

use common::{Done, comment, copy_tree, library, project_cache, vicorner};
use std::path::Path;
use vicorner::cache::{Cache, Lookup};
use vicorner::liberty::{ArcModel, LibraryModel};
use vicorner::model::{self, TABLE_KINDS};
use vicorner::plan;
use vicorner::write_corner::{self, Target};

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// A project root in `root` with copies of the project's decks/, the load cases, spec/,
/// signoff's configuration and the Makefile, and spec/scope.toml holding `cells` where given. Its
/// build/cache is the project's own when `link_cache` is set, and absent otherwise.
fn project_root(root: &Path, cells: Option<&[&str]>, link_cache: bool) {
    copy_tree(&project().join("decks"), &root.join("decks"), &[]);
    copy_tree(&project().join("tests/cases/load"), &root.join("tests/cases/load"), &[]);
    copy_tree(&project().join("spec"), &root.join("spec"), &[]);
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    std::fs::copy(project().join("signoff/vicorner.limits.toml"), root.join("signoff/vicorner.limits.toml")).unwrap();
    std::fs::copy(project().join("signoff/vicorner.toml"), root.join("signoff/vicorner.toml")).unwrap();
    std::fs::copy(project().join("Makefile"), root.join("Makefile")).unwrap();
    if let Some(cells) = cells {
        let list: Vec<String> = cells.iter().map(|c| format!("\"{c}\"")).collect();
        std::fs::write(root.join("spec/scope.toml"), format!("# Written by the vicorner write tests.\ncells = [{}]\n", list.join(", "))).unwrap();
    }
    std::fs::create_dir_all(root.join("build")).unwrap();
    if link_cache {
        std::os::unix::fs::symlink(project_cache(), root.join("build/cache")).unwrap();
    }
    eprintln!("root: {} (cache linked: {link_cache})", root.display());
}

fn write(root: &Path, args: &[&str]) -> Done {
    let mut all = vec!["write"];
    all.extend_from_slice(args);
    vicorner(root, &all)
}

#[test]
fn flags_at_the_temperature_limits_and_outside_the_anchors() {
    let t = tempfile::tempdir().unwrap();
    let root = t.path().join("root");
    project_root(&root, None, true);

    eprintln!("step 1: -40 C and 125 C are not extrapolated");
    for (temp, name) in [("-40", "tt_1p35V_m40C"), ("125", "tt_1p35V_125C")] {
        let d = write(&root, &["--process", "tt", "--vdd", "1.35", "--temp", temp]);
        assert!(d.ok, "{}", d.summary());
        assert!(d.last_line().starts_with(&format!("write: {name} (tt, 1.35 V, {temp} C): 6 cells, flags: none -> ")), "{}", d.last_line());
        assert!(!d.stderr.contains("flag: "), "{}", d.summary());
        assert!(comment(&library(&root, name)).ends_with("; flags: none\";"));
    }

    eprintln!("step 2: 125.1 C and 150 C are extrapolated, inside the anchors");
    let d = write(&root, &["--process", "tt", "--vdd", "1.35", "--temp", "125.1"]);
    assert!(d.ok, "{}", d.summary());
    assert!(d.stderr.contains("flag: tt_1p35V_125p1C is extrapolated (temperature 125.1 C outside -40..125 C)"), "{}", d.summary());
    assert!(d.last_line().contains(", flags: extrapolated -> "), "{}", d.last_line());
    assert!(comment(&library(&root, "tt_1p35V_125p1C")).ends_with("; flags: extrapolated\";"));
    let d = write(&root, &["--process", "tt", "--vdd", "1.35", "--temp", "150"]);
    assert!(d.ok && d.last_line().contains(", flags: extrapolated -> "), "{}", d.summary());

    eprintln!("step 3: -40.1 C lies below the anchors too: refused, then written with --extrapolate");
    let d = write(&root, &["--process", "tt", "--vdd", "1.35", "--temp", "-40.1"]);
    assert!(!d.ok, "{}", d.summary());
    assert!(d.last_line().contains("temperature -40.1 C outside the anchors' -40..150 C"), "{}", d.last_line());
    assert!(d.last_line().contains("--extrapolate"), "{}", d.last_line());
    assert!(!library(&root, "tt_1p35V_m40p1C").exists());
    let d = write(&root, &["--process", "tt", "--vdd", "1.35", "--temp", "-40.1", "--extrapolate"]);
    assert!(d.ok, "{}", d.summary());
    assert!(d.stderr.contains("flag: tt_1p35V_m40p1C is extrapolated"), "{}", d.summary());
    assert!(d.stderr.contains("flag: tt_1p35V_m40p1C lies outside the anchors of tt: temperature -40.1 C"), "{}", d.summary());
    let flags = "flags: extrapolated, outside_anchors (temperature -40.1 C outside the anchors' -40..150 C)";
    assert!(d.last_line().contains(flags), "{}", d.last_line());
    assert!(comment(&library(&root, "tt_1p35V_m40p1C")).ends_with(&format!("; {flags}\";")));

    eprintln!("step 4: 150.1 C lies above the anchors: refused");
    let d = write(&root, &["--process", "tt", "--vdd", "1.35", "--temp", "150.1"]);
    assert!(!d.ok && d.last_line().contains("temperature 150.1 C outside the anchors' -40..150 C"), "{}", d.last_line());

    eprintln!("step 5: 1.199 V and 1.501 V lie outside the anchors' supplies: refused; 1.199 V written with --extrapolate");
    for (vdd, name) in [("1.199", "tt_1p199V_25C"), ("1.501", "tt_1p501V_25C")] {
        let d = write(&root, &["--process", "tt", "--vdd", vdd, "--temp", "25"]);
        assert!(!d.ok, "{}", d.summary());
        assert!(d.last_line().contains(&format!("supply {vdd} V outside the anchors' 1.2..1.5 V")), "{}", d.last_line());
        assert!(!library(&root, name).exists());
    }
    let d = write(&root, &["--process", "tt", "--vdd", "1.199", "--temp", "25", "--extrapolate"]);
    assert!(d.ok, "{}", d.summary());
    assert!(d.stderr.contains("flag: tt_1p199V_25C lies outside the anchors of tt: supply 1.199 V"), "{}", d.summary());
    let flags = "flags: outside_anchors (supply 1.199 V outside the anchors' 1.2..1.5 V)";
    assert!(d.last_line().contains(flags), "{}", d.last_line());
    assert!(comment(&library(&root, "tt_1p199V_25C")).ends_with(&format!("; {flags}\";")));

    eprintln!("step 6: the edges of the anchors' supplies are inside");
    for vdd in ["1.2", "1.5"] {
        let d = write(&root, &["--process", "tt", "--vdd", vdd, "--temp", "25", "--name", &format!("edge_{}", vdd.replace('.', "p"))]);
        assert!(d.ok && d.last_line().contains("flags: none"), "{}", d.summary());
    }

    eprintln!("step 7: 500 C leaves out every cell: exit 1, and no library of no cell is left, nor an earlier one of that name");
    std::fs::write(library(&root, "far"), "library (stale) { }\n").unwrap();
    let d = write(&root, &["--process", "tt", "--vdd", "1.2", "--temp", "500", "--extrapolate", "--name", "far"]);
    assert!(!d.ok, "{}", d.summary());
    assert!(d.stderr.contains("left out: sg13g2_"), "{}", d.summary());
    assert!(d.last_line().contains("no library of far written: every cell is left out"), "{}", d.last_line());
    assert!(!library(&root, "far").exists(), "a library of no cell was left");
}

/// The arc of `timings` with `when`.
fn arc<'a>(timings: &'a [ArcModel], related_pin: &str, when: Option<&str>) -> &'a ArcModel {
    timings
        .iter()
        .find(|t| t.related_pin == related_pin && t.when.as_deref() == when)
        .unwrap_or_else(|| panic!("no arc from {related_pin} when {when:?}"))
}

#[test]
fn write_at_an_anchor_gives_its_simulated_tables_within_the_residual() {
    let t = tempfile::tempdir().unwrap();
    let root = t.path().join("root");
    project_root(&root, None, true);
    let cell = "sg13g2_o21ai_1";

    eprintln!("step 1: vicorner write at the anchor 1.35 V 55 C");
    let d = write(&root, &["--process", "tt", "--vdd", "1.35", "--temp", "55"]);
    assert!(d.ok, "{}", d.summary());
    let written = std::fs::read_to_string(library(&root, "tt_1p35V_55C")).unwrap();

    eprintln!("step 2: the same library built here, and the anchors from the cache");
    let s = plan::setup(&root).unwrap();
    let target = Target::from_args(None, Some("tt".into()), Some(1.35), Some(55.0), None).unwrap();
    let r = write_corner::resolve(&s, &target, false).unwrap();
    let anchor = r.process.anchors.iter().find(|a| a.vdd == 1.35 && a.temp == 55.0).expect("1.35 V 55 C is an anchor of tt").clone();
    let version = write_corner::ngspice_version(Path::new(env!("CARGO_BIN_EXE_vicorner")), &root.join("build/runs/test")).unwrap();
    let cache = Cache::open(&root.join("build/cache")).unwrap();
    let values = write_corner::anchor_values(&s, &cache, &version, &r.process).unwrap();
    let (lib, excluded): (LibraryModel, _) = write_corner::corner_model(&s, &r, &values).unwrap();
    assert!(excluded.is_empty(), "{excluded:?}");
    assert_eq!(vicorner::liberty::write::write_library(&lib).unwrap(), written, "the file is not the library built here");

    eprintln!("step 3: every entry of {cell} against the simulated anchor");
    let ci = s.cells.iter().position(|c| c.kit.name == cell).unwrap();
    let cp = &s.cells[ci];
    let fc = model::fit_cell(&r.process, vicorner::fit::Scale::Linear, ci, cp, &values).unwrap();
    let cm = lib.cells.iter().find(|c| c.name == cell).unwrap();
    let (mut entries, mut worst) = (0usize, 0.0f64);
    for (ai, a) in cp.arcs.iter().enumerate() {
        let sim = &values[&("tt".to_string(), ci, ai, anchor.name.clone())];
        let out = cm.pins.iter().find(|p| p.name == a.output).unwrap();
        let when = if a.plain { None } else { Some(a.state.when()) };
        let am = arc(&out.timings, &a.related_pin, when.as_deref());
        let tables = [&am.cell_rise, &am.rise_transition, &am.cell_fall, &am.fall_transition];
        for k in 0..4 {
            for i in 0..cp.index_1.len() {
                for j in 0..cp.index_2.len() {
                    let (w, v) = (tables[k].values[i][j], model::table_value(&sim[i][j], k));
                    let bound = fc.arcs[ai][k][i][j].residual_max() + 1e-9;
                    assert!((w - v).abs() <= bound, "{} {} [{i}][{j}]: written {w}, simulated {v}, bound {bound}", a.label(), TABLE_KINDS[k]);
                    worst = worst.max((w - v).abs());
                    entries += 1;
                }
            }
        }
    }
    let (ci1, ci2) = cp.cap_point();
    for ((pin, ai), (_, rise, fall)) in cp.cap_source.iter().zip(&fc.caps) {
        let sim = &values[&("tt".to_string(), ci, *ai, anchor.name.clone())][ci1][ci2];
        let pm = cm.pins.iter().find(|p| &p.name == pin).unwrap();
        let (sim_rise, sim_fall) = vicorner::pin_capacitance::written(sim);
        for (w, v, f) in [(pm.rise_capacitance.unwrap(), sim_rise, rise), (pm.fall_capacitance.unwrap(), sim_fall, fall)] {
            assert!((w - v).abs() <= f.residual_max() + 1e-9, "{pin} capacitance: written {w}, simulated {v}");
            entries += 1;
        }
    }
    eprintln!("{entries} entries of {cell} within the residual plus 1e-9; largest difference {worst:.3e} ns");

    eprintln!("step 4: each default arc of {cell} holds the slowest state's entries");
    let out = cm.pins.iter().find(|p| p.name == "Y").unwrap();
    let mut defaults = 0;
    for rp in ["B1"] {
        let states: Vec<&ArcModel> = out.timings.iter().filter(|t| t.related_pin == rp && t.when.is_some()).collect();
        assert!(states.len() > 1, "{rp} has {} states", states.len());
        let default = arc(&out.timings, rp, None);
        for i in 0..cp.index_1.len() {
            for j in 0..cp.index_2.len() {
                let rise = states.iter().map(|m| m.cell_rise.values[i][j]).fold(f64::NEG_INFINITY, f64::max);
                let fall = states.iter().map(|m| m.cell_fall.values[i][j]).fold(f64::NEG_INFINITY, f64::max);
                assert_eq!((default.cell_rise.values[i][j], default.cell_fall.values[i][j]), (rise, fall), "{rp} default [{i}][{j}]");
                defaults += 1;
            }
        }
    }
    assert!(defaults > 0);
}

#[test]
fn write_of_a_specification_corner_is_the_run_library() {
    let t = tempfile::tempdir().unwrap();
    let root = t.path().join("root");
    project_root(&root, None, true);
    let corners = ["typ_1p20V_25C", "typ_1p50V_25C", "heldout_tt_1p35V_60C"];

    eprintln!("step 1: vicorner write --corner for each written tt corner");
    let mut by_write = Vec::new();
    for c in corners {
        let d = write(&root, &["--corner", c]);
        assert!(d.ok, "{}", d.summary());
        by_write.push(std::fs::read(library(&root, c)).unwrap());
        std::fs::remove_file(library(&root, c)).unwrap();
    }

    eprintln!("step 2: vicorner run of tt on the same cache");
    let d = vicorner(&root, &["run", "--jobs", "3", "--processes", "tt"]);
    assert!(d.ok, "{}", d.summary());
    assert!(d.stderr.contains("simulate tt: ") && d.stderr.contains(", 0 to run"), "run simulated:\n{}", d.summary());

    eprintln!("step 3: byte for byte");
    for (c, w) in corners.iter().zip(&by_write) {
        let r = std::fs::read(library(&root, c)).unwrap();
        assert!(r == *w, "{c}: vicorner write and vicorner run differ");
        eprintln!("{c}: {} bytes, equal", r.len());
    }
}

#[test]
fn a_missing_cache_entry_and_refused_targets_fail() {
    let t = tempfile::tempdir().unwrap();
    let root = t.path().join("root");
    project_root(&root, Some(&["sg13g2_buf_8"]), false);

    eprintln!("step 1: a cache of the anchors of sg13g2_buf_8 less two entries, and one garbled");
    let s = plan::setup(&root).unwrap();
    let p = s.processes.iter().find(|p| p.process == "tt").unwrap();
    let version = write_corner::ngspice_version(Path::new(env!("CARGO_BIN_EXE_vicorner")), &root.join("build/runs/test")).unwrap();
    let anchors: Vec<_> = p.anchors.iter().cloned().zip(p.coverage.iter().cloned()).collect();
    let planned = plan::plan_jobs(&s, &version, "tt", &anchors).unwrap();
    let project = Cache::open(&project_cache()).unwrap();
    let cache = root.join("build/cache");
    std::fs::create_dir_all(&cache).unwrap();
    let n = planned.jobs.len();
    for (k, job) in planned.jobs.iter().enumerate() {
        let file = format!("{}.json", job.key);
        assert!(matches!(project.get(&job.key), Lookup::Hit(..)), "the project's cache lacks {}: vicorner run makes it", job.label);
        match k {
            0 | 100 => {}
            200 => std::fs::write(cache.join(&file), "{\"key\": ").unwrap(),
            _ => std::os::unix::fs::symlink(project_cache().join(&file), cache.join(&file)).unwrap(),
        }
    }
    let d = write(&root, &["--corner", "typ_1p20V_25C"]);
    assert!(!d.ok, "{}", d.summary());
    let want = format!("vicorner: 3 of {n} anchor points of tt are missing from build/cache (1 of them garbled); vicorner run makes them");
    assert_eq!(d.last_line(), want);
    assert!(!library(&root, "typ_1p20V_25C").exists());

    eprintln!("step 2: with the three entries the same write passes");
    for k in [0, 100, 200] {
        let file = format!("{}.json", planned.jobs[k].key);
        let _ = std::fs::remove_file(cache.join(&file));
        std::os::unix::fs::symlink(project_cache().join(&file), cache.join(&file)).unwrap();
    }
    let d = write(&root, &["--corner", "typ_1p20V_25C"]);
    assert!(d.ok && d.last_line().contains(": 1 cells, flags: none -> "), "{}", d.summary());
    std::fs::remove_file(library(&root, "typ_1p20V_25C")).unwrap();

    eprintln!("step 3: refused targets write nothing");
    let cases: [(&[&str], &str); 10] = [
        (&["--corner", "typ_1p20V_26C"], "corner typ_1p20V_26C is not in the specification"),
        (&["--corner", "hot_highsupply"], "anchor points of ff are missing from build/cache"),
        (&["--process", "nokit", "--vdd", "1.2", "--temp", "25"], "--process nokit is not a process (tt, ss or ff)"),
        (&["--process", "ff", "--vdd", "1.2", "--temp", "25"], "supply 1.2 V outside the anchors' 1.32..1.65 V"),
        (&["--corner", "typ_1p20V_25C", "--process", "tt", "--vdd", "1.2", "--temp", "25"], "are exclusive"),
        (&["--process", "tt", "--vdd", "1.2"], "--temp missing"),
        (&["--process", "tt", "--vdd", "1.2V", "--temp", "25"], "invalid value '1.2V' for '--vdd <V>'"),
        (&["--process", "tt", "--vdd", "nan", "--temp", "25"], "--vdd NaN is not a supply"),
        (&["--process", "tt", "--vdd", "1.2", "--temp", "25", "--name", "typ_1p50V_25C"], "is a corner of the specification"),
        (&[], "give --corner NAME"),
    ];
    for (args, message) in cases {
        let d = write(&root, args);
        assert!(!d.ok, "write {args:?} passed");
        assert!(d.stderr.contains(message), "write {args:?}: {}", d.summary());
    }
    assert!(common::files(&root.join("build/lib")).is_empty(), "a refused write left a library");
}

#[test]
fn ff_flags_at_the_temperature_limits_and_a_supply_just_outside_its_anchors() {
    let root = project();
    let s = plan::setup(root).unwrap();
    let resolve = |vdd: f64, temp: f64, extrapolate: bool| write_corner::resolve(&s, &write_corner::Target::Point { process: "ff".into(), vdd, temp, name: None }, extrapolate);

    eprintln!("step 1: ff at -40 C and 125 C is not flagged, at -40.1 C and 125.1 C it is extrapolated");
    for temp in [-40.0, 125.0] {
        let r = resolve(1.485, temp, false).unwrap();
        assert!(!r.flags.extrapolated && r.flags.outside_anchors.is_empty(), "{temp} C: {:?}", r.flags);
    }
    let r = resolve(1.485, 125.1, false).unwrap();
    assert!(r.flags.extrapolated && r.flags.outside_anchors.is_empty(), "{:?}", r.flags);
    let e = format!("{:#}", resolve(1.485, -40.1, false).unwrap_err());
    assert!(e.contains("temperature -40.1 C outside the anchors' -40..150 C"), "{e}");
    let r = resolve(1.485, -40.1, true).unwrap();
    assert!(r.flags.extrapolated, "{:?}", r.flags);

    eprintln!("step 2: a supply just below ff's anchors is refused naming the axis and the span, and written flagged with --extrapolate");
    let e = format!("{:#}", resolve(1.3199, 25.0, false).unwrap_err());
    assert!(e.contains("supply 1.3199 V outside the anchors' 1.32..1.65 V") && e.contains("--extrapolate"), "{e}");
    let r = resolve(1.3199, 25.0, true).unwrap();
    assert_eq!(r.flags.outside_anchors.len(), 1, "{:?}", r.flags);

    eprintln!("step 2b: just above ff's anchors lies past the kit's rated 1.65 V too: refused even with --extrapolate");
    for extrapolate in [false, true] {
        let e = format!("{:#}", resolve(1.6501, 25.0, extrapolate).unwrap_err());
        assert!(e.contains("supply 1.6501 V of corner ff_1p6501V_25C is not written, not even with --extrapolate, because it lies outside the supplies that the kit's core devices are rated for, 1.08..1.65 V"), "{e}");
    }
    for vdd in [1.32, 1.65] {
        assert!(resolve(vdd, 25.0, false).unwrap().flags.outside_anchors.is_empty());
    }
}
