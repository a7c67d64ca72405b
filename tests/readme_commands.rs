//! The README's lists against the command line and the scripts

use std::path::Path;
use std::process::Command;

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The subcommands that `vicorner --help` lists, less `help` and the worker that other commands
/// start.
fn subcommands() -> Vec<String> {
    let out = Command::new(env!("CARGO_BIN_EXE_vicorner")).arg("--help").output().unwrap();
    assert!(out.status.success(), "vicorner --help failed");
    let text = String::from_utf8_lossy(&out.stdout).into_owned();
    let listed: Vec<String> = text
        .lines()
        .skip_while(|l| !l.starts_with("Commands:"))
        .skip(1)
        .take_while(|l| l.starts_with("  "))
        .filter_map(|l| l.split_whitespace().next().map(str::to_string))
        .filter(|c| c != "help" && c != "worker")
        .collect();
    assert!(listed.len() > 10, "vicorner --help lists {} commands:\n{text}", listed.len());
    listed
}

#[test]
fn the_readme_names_every_command_and_script() {
    let readme = std::fs::read_to_string(project().join("README.md")).unwrap();
    let table: Vec<&str> = readme.lines().filter(|l| l.starts_with("| `vicorner ")).collect();
    let layout = readme.lines().skip_while(|l| !l.starts_with("src/main.rs ")).take_while(|l| l.starts_with("src/main.rs ") || l.starts_with("    ")).collect::<Vec<_>>().join(" ");

    println!("readme: every command of vicorner --help in the command table and in the layout's line of src/main.rs");
    let mut missing = Vec::new();
    for c in subcommands() {
        let in_table = table.iter().any(|l| l.starts_with(&format!("| `vicorner {c} ")) || l.starts_with(&format!("| `vicorner {c}`")));
        let in_layout = layout.split(|ch: char| ch == ',' || ch.is_whitespace()).any(|w| w == c);
        println!("readme: {c}: table {in_table}, layout {in_layout}");
        if !in_table || !in_layout {
            missing.push(c);
        }
    }
    assert!(missing.is_empty(), "README.md does not name these commands in both places: {missing:?}");

    println!("readme: every script of sta/ in the layout");
    for e in std::fs::read_dir(project().join("sta")).unwrap() {
        let name = e.unwrap().file_name().to_string_lossy().into_owned();
        if name.ends_with(".tcl") {
            assert!(readme.contains(&name), "README.md does not name sta/{name}");
        }
    }
}

#[test]
fn the_readme_setup_exports_pdk_root() {
    let readme = std::fs::read_to_string(project().join("README.md")).unwrap();
    let setup: String = readme.lines().skip_while(|l| *l != "## Set-up").skip(1).take_while(|l| !l.starts_with("## ")).collect::<Vec<_>>().join("\n");
    println!("readme: the set-up section exports PDK_ROOT and builds");
    assert!(setup.contains("export PDK_ROOT="), "README.md's set-up does not export PDK_ROOT:\n{setup}");
    assert!(setup.contains("cargo build --release") && setup.contains("make run"), "{setup}");

    println!("readme: a command without PDK_ROOT says so");
    let out = Command::new(env!("CARGO_BIN_EXE_vicorner")).args(["write", "--corner", "typ_1p20V_25C"]).current_dir(project()).env_remove("PDK_ROOT").output().unwrap();
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success() && stderr.contains("PDK_ROOT is not set"), "{stderr}");
}
