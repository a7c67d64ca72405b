//! SDF triples from the command line

use std::path::{Path, PathBuf};
use std::process::Command;

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn vicorner(args: &[&str]) -> (bool, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_vicorner")).args(args).current_dir(project()).output().expect("vicorner");
    (out.status.success(), format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr)))
}

const CORNERS: [&str; 3] = ["slow_1p35V_125C", "typ_1p20V_25C", "typ_1p50V_25C"];

/// The single-corner files of the mapped design, made by the short form into a temporary out.
fn corner_files(dir: &Path) -> Vec<PathBuf> {
    let out = dir.join("made.sdf");
    let (ok, text) = vicorner(&["sdf", "--netlist", "synth/corner_block_mapped.v", "--corners", &CORNERS.join(","), "--typ", CORNERS[1], "-o", out.to_str().unwrap()]);
    assert!(ok, "{text}");
    assert!(text.contains("sdf: max from slow_1p35V_125C: "), "{text}");
    CORNERS
        .iter()
        .map(|c| {
            let to = dir.join(format!("{c}.sdf"));
            std::fs::copy(project().join(format!("build/sdf/corner_block/{c}.sdf")), &to).unwrap();
            to
        })
        .collect()
}

/// The merge form on `files`; a refusal is one line naming `says`, and no file is written.
fn refused(dir: &Path, files: &[PathBuf], typ: &str, says: &[&str]) {
    let out = dir.join("merged.sdf");
    let mut args = vec!["sdf", "merge", "--typ", typ, "-o", out.to_str().unwrap()];
    args.extend(files.iter().map(|f| f.to_str().unwrap()));
    let (ok, text) = vicorner(&args);
    println!("  {}", text.trim());
    assert!(!ok, "accepted:\n{text}");
    assert_eq!(text.trim().lines().count(), 1, "{text}");
    for s in says {
        assert!(text.contains(s), "{text}");
    }
    assert!(!out.exists() && !dir.join("merged.sdf.part").exists(), "a refused merge left a file");
}

#[test]
fn the_merge_form_writes_the_triples_and_refuses_what_differs() {
    let t = tempfile::tempdir().unwrap();
    let dir = t.path();
    let files = corner_files(dir);

    println!("merge: the three files in two orders give the same file");
    let mut texts = Vec::new();
    for order in [[0, 1, 2], [2, 0, 1]] {
        let out = dir.join(format!("merged_{}.sdf", order[0]));
        let mut args = vec!["sdf", "merge", "--typ", CORNERS[1], "-o", out.to_str().unwrap()];
        args.extend(order.iter().map(|&k| files[k].to_str().unwrap()));
        let (ok, text) = vicorner(&args);
        assert!(ok, "{text}");
        texts.push(std::fs::read_to_string(&out).unwrap());
    }
    assert_eq!(texts[0], texts[1]);

    let edit = |k: usize, from: &str, to: &str| -> Vec<PathBuf> {
        let text = std::fs::read_to_string(&files[k]).unwrap();
        assert!(text.contains(from), "{from}");
        let changed = dir.join(format!("changed_{k}.sdf"));
        std::fs::write(&changed, text.replacen(from, to, 1)).unwrap();
        let mut f = files.clone();
        f[k] = changed;
        f
    };
    println!("merge: a COND IOPATH in one file only");
    refused(dir, &edit(2, "(COND A2==1'b1 && B1==1'b0 && B2==1'b0", "(COND A2==1'b1 && B1==1'b1 && B2==1'b1"), CORNERS[1], &["changed_2.sdf: line ", "COND A2==1'b1 && B1==1'b1 && B2==1'b1 IOPATH A1 Y of instance"]);
    println!("merge: an instance renamed");
    refused(dir, &edit(1, "(INSTANCE u0)", "(INSTANCE u9)"), CORNERS[1], &["changed_1.sdf: line ", "instance u9"]);
    println!("merge: another design");
    refused(dir, &edit(1, "(DESIGN \"corner_block\")", "(DESIGN \"other\")"), CORNERS[1], &["changed_1.sdf: DESIGN other differs"]);
    println!("merge: another time scale");
    refused(dir, &edit(2, "(TIMESCALE 1ns)", "(TIMESCALE 1ps)"), CORNERS[1], &["changed_2.sdf: TIMESCALE 1ps differs from 1ns"]);
    println!("merge: a file cut short");
    let text = std::fs::read_to_string(&files[2]).unwrap();
    let cut = dir.join("cut.sdf");
    std::fs::write(&cut, text.lines().take(30).collect::<Vec<_>>().join("\n")).unwrap();
    refused(dir, &[files[0].clone(), files[1].clone(), cut], CORNERS[1], &["cut.sdf: line 30: "]);
    println!("merge: two files of one corner");
    refused(dir, &[files[0].clone(), files[1].clone(), files[0].clone()], CORNERS[1], &["are both of corner slow_1p35V_125C"]);
    println!("merge: a corner with no written library");
    refused(dir, &edit(2, "library: build/lib/vicorner_sg13g2_typ_1p50V_25C.lib", "library: build/lib/vicorner_sg13g2_nokit_corner.lib"), CORNERS[1], &["changed_2.sdf: corner typ_1p50V_25C has no written library build/lib/vicorner_sg13g2_nokit_corner.lib"]);
    println!("merge: a typical corner that is none of the three");
    refused(dir, &files, "heldout_tt_1p35V_60C", &["the typical corner heldout_tt_1p35V_60C is none"]);
}

#[test]
fn the_short_form_refuses_bad_corners_before_it_writes() {
    let t = tempfile::tempdir().unwrap();
    let out = t.path().join("never.sdf");
    for (corners, typ, says) in [
        ("slow_1p35V_125C,typ_1p20V_25C,slow_1p35V_125C", "typ_1p20V_25C", "--corners names slow_1p35V_125C twice"),
        ("slow_1p35V_125C,typ_1p20V_25C", "typ_1p20V_25C", "--corners takes three corners, not 2"),
        ("slow_1p35V_125C,typ_1p20V_25C,typ_1p50V_25C", "heldout_tt_1p35V_60C", "--typ heldout_tt_1p35V_60C is none of --corners"),
        ("slow_1p35V_125C,typ_1p20V_25C,nokit_corner", "typ_1p20V_25C", "corner nokit_corner has no library in build/lib or build/lib/matrix; the corners with one are "),
        ("cold_lowsupply,typ_1p20V_25C,typ_1p50V_25C", "typ_1p20V_25C", "corner cold_lowsupply is left out of the delivered libraries (spec/left_out.toml: timed path misses with the input rising: receivers-3-light -11.49 %"),
        ("slow_1p35V_125C,typ_1p20V_25C,matrix_ss_1p08V_0C", "typ_1p20V_25C", "corner matrix_ss_1p08V_0C is left out of the delivered libraries (spec/left_out.toml: "),
    ] {
        println!("short form: {corners} with --typ {typ}");
        let (ok, text) = vicorner(&["sdf", "--netlist", "synth/corner_block_mapped.v", "--corners", corners, "--typ", typ, "-o", out.to_str().unwrap()]);
        println!("  {}", text.trim());
        assert!(!ok && text.trim().lines().count() == 1 && text.contains(says), "{text}");
        assert!(!out.exists());
    }
}
