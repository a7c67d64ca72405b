//! Command lines of a user's run

#[allow(dead_code)]
mod common;

use common::{Done, comment, library, vicorner};
use std::path::Path;
use std::process::Command;

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

#[test]
fn a_supply_past_the_rated_range_is_refused_even_with_extrapolate() {
    let t = tempfile::tempdir().unwrap();
    let root = t.path().join("root");
    common::cached_root(&root);
    let rated = "1.08..1.65 V (the kit states no rated operating supply for its core devices, so this is the span of nom_voltage over its shipped standard-cell libraries, ";

    eprintln!("step 1: the trial's 1100 V, 0.9 V and a case just past each end, each refused with the range and its files");
    for vdd in ["1100", "0.9", "1.0799", "1.6501"] {
        let d = vicorner(&root, &["write", "--process", "tt", "--vdd", vdd, "--temp", "25", "--extrapolate", "--name", "past"]);
        eprintln!("{vdd} V: {}", d.last_line());
        assert!(!d.ok, "{}", d.summary());
        let last = d.last_line();
        let says = format!("vicorner: supply {vdd} V of corner past is not written, not even with --extrapolate, because it lies outside the supplies that the kit's core devices are rated for, {rated}");
        assert!(last.starts_with(&says), "{last}");
        assert!(last.contains("/sg13g2_stdcell_slow_1p08V_125C.lib and ") && last.ends_with("/sg13g2_stdcell_fast_1p65V_m40C.lib)"), "{last}");
        assert!(!library(&root, "past").exists(), "a library was written at {vdd} V");
    }

    eprintln!("step 2: the ends themselves pass the rating and are written flagged outside_anchors");
    for (vdd, name) in [("1.08", "edge_low"), ("1.65", "edge_high")] {
        let d = vicorner(&root, &["write", "--process", "tt", "--vdd", vdd, "--temp", "25", "--extrapolate", "--name", name]);
        eprintln!("{vdd} V: {}", d.last_line());
        assert!(!d.stderr.contains("rated for"), "{}", d.summary());
        assert!(d.stderr.contains(&format!("flag: {name} lies outside the anchors of tt: supply {vdd} V")), "{}", d.summary());
        assert!(library(&root, name).is_file(), "{}", d.summary());
    }
}

#[test]
fn a_cell_left_out_is_named_in_the_header_and_on_stderr() {
    let t = tempfile::tempdir().unwrap();
    let root = t.path().join("root");
    common::cached_root(&root);

    // 0.9 V at tt, where the trial lost sg13g2_o21ai_1, is now refused, so the point is ss at
    // 1.65 V 25 C, inside the rated supplies and outside ss's anchors, where the cache of the
    // anchors leaves out sg13g2_mux2_1 and sg13g2_o21ai_1 (a transition not monotonic in load).
    eprintln!("step 1: vicorner write --process ss --vdd 1.65 --temp 25 --extrapolate");
    let d = vicorner(&root, &["write", "--process", "ss", "--vdd", "1.65", "--temp", "25", "--extrapolate"]);
    eprintln!("{}", d.summary());
    assert!(!d.ok, "a library that lacks cells passed");
    let left: Vec<&str> = d.stderr.lines().filter(|l| l.starts_with("left out: ")).collect();
    assert!(left.iter().any(|l| l.starts_with("left out: sg13g2_o21ai_1: sg13g2_o21ai_1 ")), "stderr does not name sg13g2_o21ai_1:\n{}", d.summary());
    let last = d.last_line();
    assert!(last.contains(&format!("{} of 6 cells left out of ", left.len())) && last.contains("sg13g2_o21ai_1") && last.ends_with("(its comment names them)"), "{last}");

    eprintln!("step 2: the library holds the other cells, and its comment names each one left out");
    let path = library(&root, "ss_1p65V_25C");
    let text = std::fs::read_to_string(&path).unwrap();
    let header = comment(&path);
    eprintln!("comment: {header}");
    assert!(header.contains("flags: outside_anchors (supply 1.65 V outside the anchors' 1.08..1.35 V); left out: "), "{header}");
    for l in &left {
        let cell = l.trim_start_matches("left out: ").split(':').next().unwrap();
        assert!(header.contains(&format!("{cell} ({cell} ")), "the comment does not name {cell}: {header}");
        assert!(!text.contains(&format!("cell ({cell})")), "{cell} is in the library");
    }
    let written = text.lines().filter(|l| l.trim_start().starts_with("cell (")).count();
    assert_eq!(written + left.len(), 6, "cells written and left out do not make the scope");
}

/// Every command whose help lists --jobs, from `vicorner --help`.
fn commands_with_jobs(root: &Path) -> Vec<String> {
    let help = |args: &[&str]| {
        let out = Command::new(env!("CARGO_BIN_EXE_vicorner")).args(args).current_dir(root).output().unwrap();
        assert!(out.status.success(), "vicorner {args:?} failed");
        String::from_utf8_lossy(&out.stdout).into_owned()
    };
    let top = help(&["--help"]);
    let commands: Vec<String> = top
        .lines()
        .skip_while(|l| !l.starts_with("Commands:"))
        .skip(1)
        .take_while(|l| l.starts_with("  "))
        .filter_map(|l| l.split_whitespace().next())
        .filter(|c| *c != "help")
        .map(str::to_string)
        .collect();
    assert!(commands.len() > 10, "vicorner --help lists {commands:?}");
    commands.into_iter().filter(|c| help(&[c, "--help"]).contains("--jobs <")).collect()
}

#[test]
fn jobs_0_is_refused_by_every_command_that_takes_jobs() {
    let t = tempfile::tempdir().unwrap();
    let with_jobs = commands_with_jobs(t.path());
    eprintln!("commands with --jobs: {}", with_jobs.join(", "));
    for c in ["run", "simulate", "grid", "study", "study-heldout", "study-measurement", "study-pin-capacitance", "bench", "check-load", "check-paths"] {
        assert!(with_jobs.iter().any(|w| w == c), "{c} lists no --jobs");
    }
    for c in &with_jobs {
        let mut args = vec![c.as_str(), "--jobs", "0"];
        if c == "check-load" {
            args.extend(["--corner", "typ_1p20V_25C"]);
        }
        let out = Command::new(env!("CARGO_BIN_EXE_vicorner")).args(&args).current_dir(t.path()).output().unwrap();
        let stderr = String::from_utf8_lossy(&out.stderr);
        eprintln!("vicorner {}: exit {:?}, {}", args.join(" "), out.status.code(), stderr.lines().next().unwrap_or(""));
        assert_eq!(out.status.code(), Some(2), "{c}: {stderr}");
        assert!(stderr.contains("invalid value '0' for '--jobs <JOBS>': --jobs 0 runs nothing: give 1 or more processes at a time"), "{c}: {stderr}");
    }
    assert!(!t.path().join("build").exists(), "a refused --jobs 0 made build/");
}

#[test]
fn make_run_passes_jobs() {
    let run = |args: &[&str]| {
        // an outer make's flags and variables (make test JOBS=2) must not reach this one
        let mut make = Command::new("make");
        make.args(args).current_dir(project());
        for v in ["JOBS", "MAKEFLAGS", "MFLAGS", "MAKELEVEL"] {
            make.env_remove(v);
        }
        let out = make.output().expect("cannot run make");
        assert!(out.status.success(), "make {args:?}: {}", String::from_utf8_lossy(&out.stderr));
        String::from_utf8_lossy(&out.stdout).into_owned()
    };
    eprintln!("make -n run JOBS=3");
    let lines = run(&["-n", "run", "JOBS=3"]);
    eprintln!("{lines}");
    assert!(lines.lines().any(|l| l.ends_with("/vicorner run --jobs 3")), "{lines}");
    eprintln!("make -n run");
    let lines = run(&["-n", "run"]);
    eprintln!("{lines}");
    assert!(lines.lines().any(|l| l.ends_with("/vicorner run")), "{lines}");
    assert!(!lines.contains("--jobs"), "{lines}");
}

fn check_paths(root: &Path, args: &[&str]) -> Done {
    let mut all = vec!["check-paths"];
    all.extend_from_slice(args);
    vicorner(root, &all)
}

#[test]
fn a_partial_check_paths_reports_under_build() {
    let t = tempfile::tempdir().unwrap();
    let root = t.path().join("root");
    common::cached_root(&root);
    std::fs::create_dir_all(root.join("reports")).unwrap();
    let committed = root.join("reports/timed-paths.md");
    std::fs::write(&committed, "# Timed paths\n\nThe committed report, which a partial run must keep.\n").unwrap();

    eprintln!("step 1: the library of slow_1p35V_125C from the cache");
    let d = vicorner(&root, &["write", "--corner", "slow_1p35V_125C"]);
    assert!(d.ok, "{}", d.summary());

    eprintln!("step 2: vicorner check-paths --corners slow_1p35V_125C --jobs 2");
    let d = check_paths(&root, &["--corners", "slow_1p35V_125C", "--jobs", "2"]);
    eprintln!("{}", d.summary());
    let said = d.stderr.lines().find(|l| l.starts_with("paths: wrote ")).unwrap_or_else(|| panic!("no line says where the report went:\n{}", d.summary()));
    // every other gate corner, in the specification's order; none that spec/left_out.toml leaves out
    assert!(said.starts_with("paths: wrote build/reports/timed-paths.md, as the run leaves out typ_1p20V_25C, fast_1p32V_m40C, typ_1p50V_25C, fast_1p65V_m40C, hot_highsupply, "), "{said}");
    assert!(said.contains(", heldout_ff_1p44V_100C;") && !said.contains("slow_1p35V_125C") && !said.contains("lowsupply") && !said.contains("1p14V"), "{said}");
    assert!(said.ends_with("only a run at every gate corner writes reports/timed-paths.md"), "{said}");
    let report = std::fs::read_to_string(root.join("build/reports/timed-paths.md")).unwrap();
    assert!(report.contains("`vicorner check-paths --corners slow_1p35V_125C`") && report.contains("\n## slow_1p35V_125C ("), "{report}");
    assert_eq!(report.matches("\n## ").count(), 1, "{report}");
    let kept = std::fs::read_to_string(&committed).unwrap();
    assert!(kept.contains("The committed report, which a partial run must keep."), "reports/timed-paths.md was replaced:\n{kept}");
}

#[test]
fn a_partial_run_ends_with_its_verdict_and_reports_under_build() {
    let t = tempfile::tempdir().unwrap();
    let root = t.path().join("root");
    common::cached_root(&root);

    eprintln!("step 1: vicorner run --processes tt --jobs 2 on the project's cache");
    let d = vicorner(&root, &["run", "--processes", "tt", "--jobs", "2"]);
    assert!(d.stderr.contains("simulate tt: ") && d.stderr.contains(", 0 to run"), "the run simulated:\n{}", d.summary());
    let end: Vec<&str> = d.stderr.lines().skip_while(|l| !l.starts_with("run: done in ")).collect();
    eprintln!("end of the run:\n{}", end.join("\n"));
    let verdict = end.get(1).copied().unwrap_or("");
    assert!(verdict.starts_with("held-out gate: ") && verdict.contains(" entries compared, ") && verdict.contains(" miss 5 % or 2 ps; worst "), "{verdict}");
    let compared: usize = verdict.trim_start_matches("held-out gate: ").split(' ').next().unwrap().parse().unwrap();
    assert!(compared > 0, "{verdict}");
    for f in ["heldout.md", "simulations.md", "inversion.md", "inversion.svg"] {
        assert!(end.contains(&format!("report: build/reports/{f}").as_str()), "the end does not name build/reports/{f}");
        assert!(root.join("build/reports").join(f).is_file(), "build/reports/{f} not written");
    }
    assert!(end.contains(&"reports: under build/reports, as the run leaves out ff, ss; only a run of every process writes reports/"), "{}", end.join("\n"));
    assert!(!root.join("reports").exists(), "a partial run wrote reports/");
    let heldout = std::fs::read_to_string(root.join("build/reports/heldout.md")).unwrap();
    assert!(heldout.contains("`vicorner run --processes tt`"), "{}", heldout.lines().take(3).collect::<Vec<_>>().join("\n"));

    eprintln!("step 2: vicorner inversion finds the held-out entries of that run");
    let d = vicorner(&root, &["inversion"]);
    assert!(d.ok, "{}", d.summary());
    assert!(d.stderr.contains("inversion: tt: ") && d.stderr.contains("inversion: wrote build/reports/inversion.md and build/reports/inversion.svg (not every process built)"), "{}", d.summary());
    assert!(!root.join("reports").exists(), "vicorner inversion of part of the processes wrote reports/");
}
