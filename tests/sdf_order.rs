//! IOPATH order in OpenSTA's SDF

use std::path::Path;
use std::process::Command;

/// The IOPATHs of one input pin in file order: its condition (none for the default) and the
/// rest of its line.
fn iopaths(sdf: &str, pin: &str) -> Vec<(Option<String>, String)> {
    let mut out = Vec::new();
    let mut cond: Option<String> = None;
    for line in sdf.lines().map(str::trim) {
        if let Some(c) = line.strip_prefix("(COND ") {
            cond = Some(c.to_string());
        } else if line.starts_with("(IOPATH ") {
            let c = cond.take();
            if let Some(rest) = line.strip_prefix(&format!("(IOPATH {pin} ")) {
                out.push((c, rest.to_string()));
            }
        }
    }
    out
}

/// OpenSTA writes each default IOPATH of the committed sg13g2_mux2_1 before its COND IOPATHs,
/// so a simulator that applies SDF entries in file order keeps the conditional delays.
#[test]
fn default_iopath_comes_before_its_cond_iopaths() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let d = tempfile::tempdir().unwrap();
    let sdf = d.path().join("mux2_1.sdf");
    let defaults = d.path().join("defaults.sdc");
    std::fs::write(&defaults, "# Written by the IOPATH order test: the conditions of vicorner sdf without an SDC.\nset_input_transition 0.1 [all_inputs]\nset_load 0.005 [all_outputs]\n").unwrap();
    println!("sta: write_sdf on lib/vicorner_sg13g2_typ_1p20V_25C.lib and one sg13g2_mux2_1");
    let out = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root.join("sta/write_sdf.tcl"))
        .env("LIB", root.join("lib/vicorner_sg13g2_typ_1p20V_25C.lib"))
        .env("NETLIST", root.join("tests/cases/sdf/mux2_1.v"))
        .env("TOP", "top")
        .env("SDF", &sdf)
        .env("SDC", "")
        .env("DEFAULTS", &defaults)
        .env("CONDITIONS", d.path().join("conditions.sdc"))
        .output()
        .expect("sta must be on PATH");
    let log = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    assert!(out.status.success() && log.contains("sdf written"), "sta failed:\n{log}");
    let text = std::fs::read_to_string(&sdf).expect("sta wrote the SDF");
    for pin in ["A0", "A1", "S"] {
        let paths = iopaths(&text, pin);
        println!("{pin}: {paths:?}");
        assert_eq!(paths.len(), 3, "{pin}: a default and two COND IOPATHs expected:\n{text}");
        assert!(paths[0].0.is_none(), "{pin}: the first IOPATH has a COND:\n{text}");
        assert!(paths[1..].iter().all(|p| p.0.is_some()), "{pin}: a second default IOPATH:\n{text}");
    }
}
