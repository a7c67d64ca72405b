//! The README's SDF command lines as written

use std::path::Path;
use std::process::Command;

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The fenced blocks of the README whose first line is a `vicorner sdf` command.
fn sdf_blocks() -> Vec<Vec<String>> {
    let text = std::fs::read_to_string(project().join("README.md")).unwrap();
    let mut blocks = Vec::new();
    let mut current: Option<Vec<String>> = None;
    for line in text.lines() {
        if line.trim_start().starts_with("```") {
            match current.take() {
                Some(b) => blocks.push(b),
                None => current = Some(Vec::new()),
            }
        } else if let Some(b) = &mut current {
            b.push(line.to_string());
        }
    }
    blocks.into_iter().filter(|b| b.first().is_some_and(|l| l.starts_with("vicorner sdf "))).collect()
}

#[test]
fn the_readme_sdf_lines_annotate_in_icarus_with_no_sdf_error() {
    let blocks = sdf_blocks();
    assert_eq!(blocks.len(), 2, "README.md: expected the single-corner and the triples block, found {}", blocks.len());
    let bin = Path::new(env!("CARGO_BIN_EXE_vicorner")).parent().unwrap();
    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap_or_default());
    for block in blocks {
        println!("readme: running\n{}", block.join("\n"));
        let script = format!("set -e\n{}\n", block.join("\n"));
        let out = Command::new("bash").arg("-c").arg(&script).current_dir(project()).env("PATH", &path).output().expect("bash");
        let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
        assert!(out.status.success(), "the README's lines failed ({}):\n{text}", out.status);
        let sdf_lines: Vec<&str> = text.lines().filter(|l| l.starts_with("SDF ")).collect();
        assert!(sdf_lines.iter().any(|l| l.starts_with("SDF INFO: Loading")), "Icarus loaded no SDF:\n{text}");
        let bad: Vec<&&str> = sdf_lines.iter().filter(|l| !l.starts_with("SDF INFO") && !l.ends_with("COND not supported.")).collect();
        assert!(bad.is_empty(), "Icarus printed SDF errors or warnings other than the known COND gap:\n{bad:#?}");
        assert!(!text.contains("Could not find"), "{text}");
        let changes = text.lines().filter(|l| l.contains(" y0=")).count();
        println!("readme: {} SDF lines, {changes} output changes printed", sdf_lines.len());
        assert!(changes > 100, "the testbench printed {changes} output changes:\n{text}");
    }
}
