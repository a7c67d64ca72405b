//! Icarus on OpenSTA's INTERCONNECT entries

use std::path::Path;
use std::process::Command;

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn run(what: &str, c: &mut Command) -> String {
    let out = c.current_dir(project()).output().unwrap_or_else(|e| panic!("{what}: {e}"));
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(out.status.success(), "{what} failed ({}):\n{text}", out.status);
    text
}

/// Compiles corner_block with the cell models and runs the testbench on one SDF file; returns
/// the output changes it prints and its SDF lines, with Icarus's refusals of a net.
fn simulate(dir: &Path, name: &str, sdf: &Path, interconnect: bool) -> (Vec<String>, Vec<String>) {
    let vvp = dir.join(format!("{name}.vvp"));
    let mut c = Command::new("iverilog");
    c.arg("-gspecify");
    if interconnect {
        c.arg("-ginterconnect");
    }
    let models: Vec<_> = std::fs::read_dir(project().join("build/verilog")).expect("build/verilog (vicorner run writes it)").map(|e| e.unwrap().path()).collect();
    c.arg("-o").arg(&vvp).args(&models).arg("synth/corner_block_mapped.v").arg("synth/corner_block_tb.v");
    run(&format!("iverilog for {name}"), &mut c);
    let text = run(&format!("vvp of {name}"), Command::new("vvp").arg(&vvp).arg(format!("+sdf={}", sdf.display())).arg("-sdf-verbose"));
    let changes = text.lines().filter(|l| l.contains(" y0=")).map(str::to_string).collect();
    let sdf_lines = text.lines().filter(|l| l.starts_with("SDF ") || l.contains("Could not find")).map(str::to_string).collect();
    (changes, sdf_lines)
}

#[test]
fn opensta_interconnects_under_ginterconnect_time_as_the_file_without_them() {
    let d = tempfile::tempdir().unwrap();
    let out = d.path().join("block.sdf");
    println!("interconnect: vicorner sdf of corner_block at typ_1p20V_25C");
    run(
        "vicorner sdf",
        Command::new(env!("CARGO_BIN_EXE_vicorner")).args(["sdf", "--netlist", "synth/corner_block_mapped.v", "--corner", "typ_1p20V_25C", "-o"]).arg(&out),
    );
    let raw = d.path().join("block.sta/opensta.sdf");
    let raw_text = std::fs::read_to_string(&raw).unwrap_or_else(|e| panic!("{}: {e}", raw.display()));
    let interconnects = raw_text.lines().filter(|l| l.trim_start().starts_with("(INTERCONNECT ")).count();
    println!("interconnect: OpenSTA's file holds {interconnects} INTERCONNECT entries");
    assert!(interconnects > 0, "OpenSTA's file holds no INTERCONNECT entry, so nothing is compared");
    assert!(!std::fs::read_to_string(&out).unwrap().lines().any(|l| l.trim_start().starts_with("(INTERCONNECT ")), "the written SDF keeps INTERCONNECT entries");

    println!("interconnect: Icarus without -ginterconnect refuses each entry");
    let (_, refused) = simulate(d.path(), "plain", &raw, false);
    let not_found = refused.iter().filter(|l| l.contains("Could not find net")).count();
    assert!(not_found > 0, "Icarus without -ginterconnect printed no refusal:\n{refused:#?}");

    println!("interconnect: Icarus with -ginterconnect on OpenSTA's file, and on the written file");
    let (with, with_sdf) = simulate(d.path(), "interconnect", &raw, true);
    let (without, _) = simulate(d.path(), "written", &out, false);
    assert!(!with_sdf.iter().any(|l| l.contains("Could not find")), "{with_sdf:#?}");
    println!("interconnect: {} and {} output changes", with.len(), without.len());
    assert!(without.len() > 100, "the testbench printed {} output changes", without.len());
    let x_after_start = with.iter().filter(|l| l.split_whitespace().next().and_then(|t| t.parse::<u64>().ok()).is_some_and(|t| t >= 1000) && l.contains('x')).count();
    assert_eq!(x_after_start, 0, "an output is x after the first vector under -ginterconnect");
    assert_eq!(with, without, "the output changes differ between OpenSTA's file under -ginterconnect and the written file");
}
