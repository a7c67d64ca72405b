//! vicorner sdf as a new user runs it

use std::path::{Path, PathBuf};
use std::process::Command;

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Runs vicorner in the project folder: success, stdout and stderr.
fn vicorner(args: &[&str]) -> (bool, String, String) {
    println!("  vicorner {}", args.join(" "));
    let out = Command::new(env!("CARGO_BIN_EXE_vicorner")).args(args).current_dir(project()).output().expect("vicorner");
    (out.status.success(), String::from_utf8_lossy(&out.stdout).to_string(), String::from_utf8_lossy(&out.stderr).to_string())
}

/// `vicorner sdf` of a netlist under tests/cases/sdf/ at `corner`, with the SDC given, into `dir`.
fn sdf(dir: &Path, netlist: &str, corner: &str, sdc: Option<&str>, extra: &[&str]) -> (bool, PathBuf, String) {
    let stem = sdc.map_or("none".to_string(), |s| Path::new(s).file_stem().unwrap().to_string_lossy().to_string());
    let out = dir.join(format!("{}_{corner}_{stem}.sdf", netlist.trim_end_matches(".v")));
    let netlist = format!("tests/cases/sdf/{netlist}");
    let sdc = sdc.map(|s| if s.starts_with('/') { s.to_string() } else { format!("tests/cases/sdf/{s}") });
    let mut args = vec!["sdf", "--netlist", &netlist, "--corner", corner, "-o", out.to_str().unwrap()];
    if let Some(s) = &sdc {
        args.extend(["--sdc", s]);
    }
    args.extend(extra);
    let (ok, stdout, stderr) = vicorner(&args);
    (ok, out, format!("{stdout}{stderr}"))
}

/// The (rise, fall) typ values (ns) of an IOPATH of a written file.
fn iopath(file: &Path, instance: &str, from: &str) -> (f64, f64) {
    let f = vicorner::sdf::read::read_file(file).unwrap();
    let p = vicorner::sdf_view::iopaths(&f).unwrap().into_iter().find(|p| p.instance == instance && p.from == from && p.cond.is_none());
    let p = p.unwrap_or_else(|| panic!("{}: no IOPATH {from} of {instance}", file.display()));
    (p.rise_ns[1], p.fall_ns[1])
}

fn header(file: &Path) -> Vec<String> {
    vicorner::sdf::read::read_file(file).unwrap().comments
}

#[test]
fn a_netlist_with_buses_escaped_names_and_two_modules_gets_its_sdf() {
    let t = tempfile::tempdir().unwrap();
    println!("netlist: buses, an escaped name and two modules, the top found by itself");
    let (ok, out, text) = sdf(t.path(), "two_modules.v", "typ_1p20V_25C", None, &[]);
    assert!(ok, "{text}");
    let sdf_text = std::fs::read_to_string(&out).unwrap();
    for instance in ["(INSTANCE u1\\.m)", "(INSTANCE u2/u0)", "(INSTANCE u3)"] {
        assert!(sdf_text.contains(instance), "no {instance} in {}", out.display());
    }
    assert!(text.contains("sdf: wrote") && text.contains("read back by OpenSTA"), "{text}");

    println!("netlist: --top names the other module");
    let (ok, out, text) = sdf(t.path(), "two_modules.v", "typ_1p20V_25C", None, &["--top", "half"]);
    assert!(ok, "{text}");
    assert!(std::fs::read_to_string(&out).unwrap().contains("(DESIGN \"half\")"), "{}", out.display());

    println!("netlist: an unknown --top lists the modules");
    let (ok, _, text) = sdf(t.path(), "two_modules.v", "typ_1p20V_25C", None, &["--top", "nokit"]);
    assert!(!ok && text.contains("no module nokit in the netlist; its modules are top, half"), "{text}");
}

#[test]
fn an_unknown_cell_is_named_with_its_line_and_the_library_cells() {
    let t = tempfile::tempdir().unwrap();
    println!("netlist: sg13g2_xor2_2, which no written library holds");
    let (ok, out, text) = sdf(t.path(), "unknown_cell.v", "typ_1p20V_25C", None, &[]);
    println!("{text}");
    assert!(!ok, "accepted:\n{text}");
    assert!(text.contains("tests/cases/sdf/unknown_cell.v: line 12: instance u3 is of cell sg13g2_xor2_2"), "{text}");
    assert!(text.contains("holds sg13g2_") && text.contains("sg13g2_xor2_1"), "{text}");
    assert!(!text.contains("Warning 198") && !out.exists(), "{text}");
}

#[test]
fn the_sdc_conditions_reach_the_header_and_the_delays() {
    let t = tempfile::tempdir().unwrap();
    println!("conditions: the defaults without an SDC");
    let (ok, default, text) = sdf(t.path(), "two_modules.v", "typ_1p20V_25C", None, &[]);
    assert!(ok, "{text}");
    let h = header(&default);
    assert!(h.iter().any(|l| l.starts_with("conditions: no SDC given")), "{h:#?}");
    assert!(h.contains(&"conditions: input transition 0.1 ns (default): a[1], a[0], s".to_string()), "{h:#?}");
    assert!(text.contains("sdf: conditions: output load 0.005 pF (default): x.q, y[1], y[0]"), "{text}");

    println!("conditions: set_input_transition, set_driving_cell and set_load, each stated in the header and on stderr");
    let (ok, slow, text) = sdf(t.path(), "two_modules.v", "typ_1p20V_25C", Some("conditions.sdc"), &[]);
    assert!(ok, "{text}");
    let h = header(&slow);
    for line in [
        "conditions: from SDC tests/cases/sdf/conditions.sdc as OpenSTA reads it; a port or field it leaves unset takes the default, a 0.1 ns input transition or a 0.005 pF output load",
        "conditions: input transition 0.1 ns (default): a[1]",
        "conditions: input transition 0.3 ns (SDC): a[0]",
        "conditions: input driving cell sg13g2_buf_8 (X) with 0.05 ns rise and 0.05 ns fall at its input (SDC): s",
        "conditions: output load 0.02 pF (SDC): x.q",
        "conditions: output load 0.005 pF (default): y[1], y[0]",
    ] {
        assert!(h.contains(&line.to_string()), "no `{line}` in the header:\n{h:#?}");
        assert!(text.contains(&format!("sdf: {line}")), "no `{line}` on stderr:\n{text}");
    }
    assert!(h.iter().any(|l| l.starts_with("2 INTERCONNECT entries from ports with a driving cell left out")), "{h:#?}");

    println!("conditions: a[0] at 0.05, 0.1 and 0.3 ns, so A0 to X of u1.m grows in that order, rise and fall");
    let (ok, fast, text) = sdf(t.path(), "two_modules.v", "typ_1p20V_25C", Some("fast_inputs.sdc"), &[]);
    assert!(ok, "{text}");
    let [f, d, s] = [&fast, &default, &slow].map(|p| iopath(p, "u1\\.m", "A0"));
    println!("  A0 to X rise {:.4} < {:.4} < {:.4} ns, fall {:.4} < {:.4} < {:.4} ns", f.0, d.0, s.0, f.1, d.1, s.1);
    assert!(f.0 < d.0 && d.0 < s.0 && f.1 < d.1 && d.1 < s.1);
    println!("conditions: the driving cell's load x.q at 0.02 pF slows u2/u0, the buffer that drives it");
    let (dd, ds) = (iopath(&default, "u2/u0", "A"), iopath(&slow, "u2/u0", "A"));
    assert!(ds.0 > dd.0 && ds.1 > dd.1, "{dd:?} {ds:?}");
}

#[test]
fn bad_sdc_files_fail_naming_the_file_and_line() {
    let t = tempfile::tempdir().unwrap();
    let write = |name: &str, text: &str| {
        let p = t.path().join(name);
        std::fs::write(&p, text).unwrap();
        p.to_str().unwrap().to_string()
    };
    let cases = [
        (t.path().join("none.sdc").to_str().unwrap().to_string(), vec!["no SDC", "none.sdc"], "a missing SDC"),
        (write("garbled.sdc", "set_input_transition 0.2 [get_ports s]\nset_load 0.01 [get_ports {x.q}\n"), vec!["garbled.sdc line 4, incomplete command at end of file"], "an unclosed bracket"),
        (write("nokit.sdc", "set_driving_cell -lib_cell nokit_buf_1 [get_ports s]\n"), vec!["nokit.sdc line 1, 'nokit_buf_1' not found", "holds sg13g2_"], "a driving cell of no library"),
        (write("net.sdc", "set_load 0.003 [get_nets {w[0]}]\n"), vec!["set_load on `[get_nets {w[0]}]` is not read"], "a load on a net"),
        (write("derate.sdc", "set_timing_derate -late 1.1\n"), vec!["`set_timing_derate` is not read"], "a derate"),
        (write("min.sdc", "set_load -min 0.0051 [get_ports {x.q}]\n"), vec!["output x.q rise: min load 0.0051 pF above max load 0.005 pF"], "a min load just above the default max"),
    ];
    for (sdc, says, what) in cases {
        println!("sdc: {what} fails naming {says:?}");
        let (ok, out, text) = sdf(t.path(), "two_modules.v", "typ_1p20V_25C", Some(&sdc), &[]);
        println!("  {}", text.trim());
        assert!(!ok && !out.exists(), "{what} accepted:\n{text}");
        for s in says {
            assert!(text.contains(s), "{what}: no `{s}` in\n{text}");
        }
    }
    println!("sdc: a min load equal to the default max passes");
    let (ok, _, text) = sdf(t.path(), "two_modules.v", "typ_1p20V_25C", Some(&write("equal.sdc", "set_load -min 0.005 [get_ports {x.q}]\n")), &[]);
    assert!(ok, "{text}");
}

#[test]
fn corners_are_found_in_both_folders_and_listed_when_missing() {
    let t = tempfile::tempdir().unwrap();
    println!("corners: a matrix corner, whose library is under build/lib/matrix");
    let (ok, out, text) = sdf(t.path(), "two_modules.v", "matrix_ss_1p35V_0C", None, &[]);
    assert!(ok, "{text}");
    assert!(header(&out).contains(&"library: build/lib/matrix/vicorner_sg13g2_matrix_ss_1p35V_0C.lib".to_string()), "{:#?}", header(&out));

    println!("corners: a misspelt name lists the corners with a library, from both folders");
    let (ok, _, text) = sdf(t.path(), "two_modules.v", "hot_lowsuply", None, &[]);
    println!("  {}", text.trim());
    assert!(!ok, "{text}");
    assert!(text.contains("corner hot_lowsuply has no library in build/lib or build/lib/matrix; the corners with one are "), "{text}");
    assert!(text.contains("typ_1p20V_25C") && text.contains("matrix_ss_1p35V_0C") && !text.contains("vicorner run writes it"), "{text}");
    assert!(!text.contains("hot_lowsupply,") && !text.contains("matrix_ss_1p08V_0C"), "a corner left out is listed as one with a library: {text}");
}

#[test]
fn a_merge_refuses_files_written_under_other_conditions() {
    let t = tempfile::tempdir().unwrap();
    println!("merge: two corners without an SDC and one with conditions.sdc");
    let mut files = Vec::new();
    for (corner, sdc) in [("slow_1p35V_125C", None), ("typ_1p20V_25C", None), ("typ_1p50V_25C", Some("conditions.sdc"))] {
        let (ok, out, text) = sdf(t.path(), "two_modules.v", corner, sdc, &[]);
        assert!(ok, "{text}");
        files.push(out.to_str().unwrap().to_string());
    }
    let merged = t.path().join("merged.sdf");
    let mut args = vec!["sdf", "merge", "--typ", "typ_1p20V_25C", "-o", merged.to_str().unwrap()];
    args.extend(files.iter().map(String::as_str));
    let (ok, stdout, stderr) = vicorner(&args);
    println!("  {}", stderr.trim());
    assert!(!ok && !merged.exists(), "{stdout}{stderr}");
    assert!(stderr.contains("its header states other timing conditions than") && stderr.contains("typ_1p50V_25C_conditions.sdf"), "{stderr}");

    println!("merge: the same three corners without an SDC merge");
    let (ok, _, text) = sdf(t.path(), "two_modules.v", "typ_1p50V_25C", None, &[]);
    assert!(ok, "{text}");
    files[2] = t.path().join("two_modules_typ_1p50V_25C_none.sdf").to_str().unwrap().to_string();
    let mut args = vec!["sdf", "merge", "--typ", "typ_1p20V_25C", "-o", merged.to_str().unwrap()];
    args.extend(files.iter().map(String::as_str));
    let (ok, stdout, stderr) = vicorner(&args);
    assert!(ok && merged.exists(), "{stdout}{stderr}");
}
