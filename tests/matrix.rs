//! Matrix libraries in OpenSTA and Yosys

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use vicorner::liberty::write::library_path;
use vicorner::matrix;
use vicorner::plan::Setup;
use vicorner::spec::{self, SpecCorner};

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Whether the last `vicorner run` built `process`: every specification corner of it has its
/// library where Setup::library_file puts it (build/lib, or build/left_out for a corner that
/// spec/left_out.toml leaves out). Some but not all fails.
fn built(s: &Setup, process: &str) -> bool {
    let libs: Vec<bool> = s.limits.corners.iter().filter(|c| c.process == process).map(|c| s.library_file(project(), &c.name).is_file()).collect();
    assert!(libs.iter().all(|b| *b) || libs.iter().all(|b| !*b), "the last run wrote some corners of {process} but not all");
    libs.iter().all(|b| *b)
}

/// Every matrix corner of spec/matrix.toml of each process that the last `vicorner run` built,
/// with its library: in build/lib/matrix, or under build/left_out for a corner that
/// spec/left_out.toml leaves out (and then not in build/lib/matrix). A missing folder, a
/// missing library or one more in build/lib/matrix fails.
fn matrix_libraries() -> Vec<(SpecCorner, PathBuf)> {
    let root = project();
    let s = vicorner::plan::setup(root).unwrap();
    let dir = root.join(matrix::LIB_DIR);
    assert!(dir.is_dir(), "no {}: vicorner run writes it", dir.display());

    let every: Vec<(SpecCorner, PathBuf)> = s
        .matrix
        .iter()
        .filter(|p| s.processes.iter().any(|a| a.process == p.process) && built(&s, &p.process))
        .flat_map(|p| p.corners.iter())
        .map(|c| (c.clone(), s.library_file(root, &c.name)))
        .collect();
    assert!(!every.is_empty(), "{} asks no library of a process of spec/anchors.toml", matrix::MATRIX_FILE);
    let (want, left_out): (Vec<_>, Vec<_>) = every.iter().cloned().partition(|(c, _)| s.left_out_corner(&c.name).is_none());
    for (c, lib) in &left_out {
        assert!(lib.is_file(), "{c:?}: no {} (vicorner run writes it)", lib.display());
        assert!(!library_path(&dir, &c.name).exists(), "{} is left out but lies in {}", c.name, dir.display());
    }
    println!("matrix: {} libraries left out under {}", left_out.len(), vicorner::liberty::write::LEFT_OUT_DIR);

    let mut found: Vec<PathBuf> = std::fs::read_dir(&dir)
        .unwrap_or_else(|e| panic!("cannot read {}: {e}", dir.display()))
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|e| e == "lib"))
        .collect();
    found.sort();
    let missing: Vec<String> = want.iter().filter(|(_, p)| !found.contains(p)).map(|(c, _)| c.name.clone()).collect();
    let extra: Vec<String> = found.iter().filter(|p| !want.iter().any(|(_, w)| w == *p)).map(|p| p.display().to_string()).collect();
    assert!(missing.is_empty(), "{}: no library of {} (vicorner run writes them)", dir.display(), missing.join(", "));
    assert!(extra.is_empty(), "{}: libraries of no matrix corner: {}", dir.display(), extra.join(", "));
    println!("matrix: {} libraries in {}", want.len(), dir.display());
    every
}

/// The lines of a tool's output that hold a warning or an error.
fn complaints(out: &Output) -> Vec<String> {
    let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    text.lines()
        .filter(|l| {
            let l = l.to_lowercase();
            l.contains("warning") || l.contains("error")
        })
        .map(str::to_string)
        .collect()
}

#[test]
fn opensta_reads_every_matrix_library() {
    let d = tempfile::tempdir().unwrap();
    for (corner, lib) in matrix_libraries() {
        println!("sta: read_liberty {}", lib.display());
        let script = d.path().join("read.tcl");
        std::fs::write(&script, format!("# Read one library\nread_liberty {{{}}}\nputs \"read: {}\"\n", lib.display(), corner.name)).unwrap();
        let out = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script).output().expect("sta must be on PATH");
        let log = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
        assert!(out.status.success(), "sta exits with {} on {}:\n{log}", out.status, lib.display());
        assert!(log.contains(&format!("read: {}", corner.name)), "sta did not finish the script on {}:\n{log}", lib.display());
        let bad = complaints(&out);
        assert!(bad.is_empty(), "sta on {}:\n{}", lib.display(), bad.join("\n"));
    }
}

#[test]
fn yosys_reads_every_matrix_library() {
    for (_, lib) in matrix_libraries() {
        println!("yosys: read_liberty -lib {}", lib.display());
        let out = Command::new("yosys")
            .args(["-q", "-p", &format!("read_liberty -lib {}", lib.display())])
            .output()
            .expect("yosys must be on PATH");
        let log = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
        assert!(out.status.success(), "yosys exits with {} on {}:\n{log}", out.status, lib.display());
        let bad = complaints(&out);
        assert!(bad.is_empty(), "yosys on {}:\n{}", lib.display(), bad.join("\n"));
    }
}

#[test]
fn every_matrix_library_holds_its_corner_cells_and_flags() {
    let limits = spec::read_limits(&project().join("signoff/vicorner.limits.toml")).unwrap();
    let cells = spec::read_scope(&project().join("spec/scope.toml"), &limits).unwrap();
    for (corner, lib) in matrix_libraries() {
        let flags = if corner.temp > 125.0 { "extrapolated" } else { "none" };
        println!("library: {} holds {} cells at {} V, {} C, flags {flags}", corner.name, cells.len(), corner.vdd, corner.temp);
        let text = std::fs::read_to_string(&lib).unwrap_or_else(|e| panic!("cannot read {}: {e}", lib.display()));
        assert!(text.starts_with(&format!("library (vicorner_sg13g2_{}) {{", corner.name)), "{}: first line", lib.display());
        let comment = text.lines().nth(1).unwrap_or("");
        assert!(comment.contains(&format!("({}, {} V, {} C)", corner.process, corner.vdd, corner.temp)), "{}: {comment}", lib.display());
        if lib.starts_with(project().join(vicorner::liberty::write::LEFT_OUT_DIR)) {
            assert!(comment.contains(&format!("; flags: {flags}; left out of the delivered libraries: timed path misses ")), "{}: {comment}", lib.display());
        } else {
            assert!(comment.ends_with(&format!("; flags: {flags}\";")), "{}: {comment}", lib.display());
        }
        assert!(text.contains(&format!("nom_voltage : {};", corner.vdd)), "{}: nom_voltage", lib.display());
        assert!(text.contains(&format!("nom_temperature : {};", corner.temp)), "{}: nom_temperature", lib.display());
        for cell in &cells {
            assert!(text.contains(&format!("cell ({cell}) {{")), "{}: no cell {cell}", lib.display());
        }
    }
}
