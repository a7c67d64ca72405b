//! Planted faults against the tree

use std::path::Path;
use std::process::Command;

/// Every patch of tests/faults applies to the tree as it stands, so that signoff's fault items
/// plant their bug rather than stop at a hunk that no longer matches; and each says first that
/// it is a deliberate test bug. No fuzz is allowed, so a hunk whose context has moved on fails
/// here before a tool with stricter matching refuses it.
#[test]
fn every_planted_fault_applies_to_the_tree() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let mut patches: Vec<_> = std::fs::read_dir(root.join("tests/faults")).unwrap().map(|e| e.unwrap().path()).filter(|p| p.extension().is_some_and(|x| x == "patch")).collect();
    patches.sort();
    assert!(!patches.is_empty(), "no patch under tests/faults");
    for p in &patches {
        println!("dry run of {}", p.display());
        let text = std::fs::read_to_string(p).unwrap();
        assert!(text.starts_with("Deliberate test bug"), "{} does not open by saying it is a deliberate test bug", p.display());
        let out = Command::new("patch").args(["-p1", "--dry-run", "-s", "--fuzz=0", "-i"]).arg(p).current_dir(root).output().expect("patch must be on PATH");
        assert!(out.status.success(), "{} does not apply: {}{}", p.display(), String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    }
}
