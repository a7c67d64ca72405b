//! Gate-level timing in Icarus on the committed library

use std::path::{Path, PathBuf};
use vicorner::gate_level::{self, Prepared};

const CORNER: &str = "typ_1p20V_25C";

/// A project root holding the committed typ_1p20V_25C sample as the written library, the
/// models written from it, and the project's sta/ and synth/.
fn root_with_sample(repo: &Path) -> tempfile::TempDir {
    let d = tempfile::tempdir().unwrap();
    std::fs::create_dir_all(d.path().join("build/lib")).unwrap();
    std::fs::copy(repo.join("lib/vicorner_sg13g2_typ_1p20V_25C.lib"), d.path().join("build/lib/vicorner_sg13g2_typ_1p20V_25C.lib")).unwrap();
    vicorner::verilog::write_models(&d.path().join("build/lib/vicorner_sg13g2_typ_1p20V_25C.lib"), &d.path().join("build/verilog")).unwrap();
    for dir in ["sta", "synth"] {
        std::os::unix::fs::symlink(repo.join(dir), d.path().join(dir)).unwrap();
    }
    d
}

fn prepare(root: &Path, repo: &Path, netlist: &str, top: &str) -> Prepared {
    gate_level::prepare(root, CORNER, &repo.join(netlist), top, &root.join(format!("build/gate-level/{top}"))).unwrap()
}

#[test]
fn every_edge_lands_at_opensta_and_a_wrong_or_missing_annotation_fails() {
    let repo = Path::new(env!("CARGO_MANIFEST_DIR"));
    let root = root_with_sample(repo);
    let root = root.path();

    println!("gate-level: the one-instance bench at {CORNER} on the committed library");
    let p = prepare(root, repo, "synth/one_instance.v", "one_instance");
    let run = gate_level::simulate(&p).unwrap();
    println!("gate-level: {} edges, {} faults, {} stand-in copies", run.judgement.edges.len(), run.judgement.faults.len(), run.stand_ins);
    assert!(run.judgement.faults.is_empty(), "{:#?}", run.judgement.faults);
    assert!(run.judgement.edges.len() >= 62, "{} edges", run.judgement.edges.len());
    let missing = gate_level::unreached(&run, &run.arc_sets);
    assert!(missing.is_empty(), "{missing:#?}");

    println!("gate-level: the mapped design at {CORNER}");
    let d = prepare(root, repo, "synth/corner_block_mapped.v", "corner_block");
    let run = gate_level::simulate(&d).unwrap();
    assert!(run.judgement.faults.is_empty() && !run.judgement.edges.is_empty(), "{:#?}", run.judgement.faults);

    println!("gate-level: a run with no $sdf_annotate fails");
    let tb = p.dir.join("tb.v");
    let bench = std::fs::read_to_string(&tb).unwrap();
    std::fs::write(&tb, bench.lines().filter(|l| !l.contains("$sdf_annotate")).collect::<Vec<_>>().join("\n")).unwrap();
    let e = format!("{:#}", gate_level::simulate(&p).err().expect("a run without SDF must fail"));
    assert!(e.contains("no SDF load line"), "{e}");
    std::fs::write(&tb, bench).unwrap();

    println!("gate-level: instances that Icarus does not annotate keep the models' own delays and fail");
    let sdf: PathBuf = p.dir.join("icarus.sdf");
    let kept = std::fs::read_to_string(&sdf).unwrap();
    let mut file = vicorner::sdf::read::read(&kept).unwrap();
    file.cells.retain(|c| !["nand3b", "buffer"].contains(&c.instance.as_str()));
    std::fs::write(&sdf, vicorner::sdf::write::write(&file)).unwrap();
    let run = gate_level::simulate(&p).unwrap();
    println!("gate-level: {} faults", run.judgement.faults.len());
    for cell in ["sg13g2_nand3b_1", "sg13g2_buf_8"] {
        assert!(run.judgement.faults.iter().any(|f| f.starts_with(cell)), "{cell}: {:#?}", run.judgement.faults);
    }
    assert!(!run.judgement.faults.iter().any(|f| f.starts_with("sg13g2_o21ai_1")), "{:#?}", run.judgement.faults);
    std::fs::write(&sdf, kept).unwrap();

    println!("gate-level: a stand-in copy with rise and fall swapped on xor2 A under B=1 fails");
    let copy = p.dir.join("sg13g2_xor2_1__xor2.v");
    let text = std::fs::read_to_string(&copy).unwrap();
    let line = text.lines().find(|l| l.trim_start().starts_with("if (B==1'b1) (A => X)")).unwrap().to_string();
    let swapped = line.replace("(tplh_A_X_B_1, tphl_A_X_B_1)", "(tphl_A_X_B_1, tplh_A_X_B_1)");
    assert_ne!(line, swapped, "{line}");
    std::fs::write(&copy, text.replace(&line, &swapped)).unwrap();
    let run = gate_level::simulate(&p).unwrap();
    assert!(run.judgement.faults.iter().any(|f| f.starts_with("sg13g2_xor2_1 xor2: A")), "{:#?}", run.judgement.faults);
}

#[test]
fn a_negative_value_lands_at_zero() {
    let repo = Path::new(env!("CARGO_MANIFEST_DIR"));
    let root = root_with_sample(repo);
    let root = root.path();
    let p = prepare(root, repo, "synth/one_instance.v", "one_instance");

    println!("negative: plant -12.3 ps on the rise of sg13g2_buf_8 buffer IOPATH A X");
    let plant = |file: &mut vicorner::sdf::DelayFile| {
        let cell = file.cells.iter_mut().find(|c| c.instance == "buffer").expect("the buffer's CELL");
        let vicorner::sdf::Delay::IoPath { values, .. } = &mut cell.delays[0] else { panic!("no IOPATH") };
        values[0] = vicorner::sdf::Triple::all(-0.0123);
    };
    let icarus = p.dir.join("icarus.sdf");
    let mut file = vicorner::sdf::read::read_file(&icarus).unwrap();
    plant(&mut file);
    std::fs::write(&icarus, vicorner::sdf::write::write(&file)).unwrap();
    let mut full = vicorner::sdf::read::read_file(&p.dir.join("one_instance.sdf")).unwrap();
    plant(&mut full);
    let paths = vicorner::sdf_view::iopaths(&full).unwrap();

    println!("negative: the arc is expected at zero, and Icarus moves the output with the input");
    let (arcs, negative) = gate_level::field_arcs(&p.arcs, &paths, gate_level::Field::Typ).unwrap();
    assert_eq!(negative, 1);
    let zero = arcs.iter().find(|a| a.instance == "buffer" && a.output_rises).unwrap();
    assert_eq!((zero.min_ps, zero.max_ps), (0.0, 0.0));
    let as_written: Vec<_> = arcs.iter().map(|a| if a.instance == "buffer" && a.output_rises { vicorner::sdf_view::ArcDelay { min_ps: -12.3, max_ps: -12.3, ..a.clone() } } else { a.clone() }).collect();
    let p = Prepared { arcs, ..p };
    let run = gate_level::simulate(&p).unwrap();
    assert!(run.judgement.faults.is_empty(), "{:#?}", run.judgement.faults);
    let rises: Vec<_> = run.judgement.edges.iter().filter(|e| e.instance == "buffer" && e.output_rises).collect();
    assert!(!rises.is_empty() && rises.iter().all(|e| e.output_ps == e.input_ps), "{rises:#?}");

    println!("negative: expecting the written -12.3 ps instead fails, as Icarus clamps it");
    let p = Prepared { arcs: as_written, ..p };
    let run = gate_level::simulate(&p).unwrap();
    assert!(run.judgement.faults.iter().any(|f| f.starts_with("sg13g2_buf_8 buffer")), "{:#?}", run.judgement.faults);
}
