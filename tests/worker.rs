//! The worker against a second simulation

use std::io::Write;
use std::path::Path;
use std::process::{Command, Stdio};
use vicorner::deck::{self, ArcDeckSpec};
use vicorner::kit::Kit;
use vicorner::measure::Edge;
use vicorner::worker::{Job, JobResult, SimPoint, WINDOW_RULE, Window, WindowRule, read_standalone, standalone_deck};

fn thresholds() -> vicorner::liberty::Thresholds {
    let kit = Kit::locate().expect("PDK_ROOT must name the kit");
    vicorner::liberty::read::read_library(&kit.liberty("typ_1p20V_25C"), &[]).unwrap().header.thresholds
}

/// The bench of one arc of `cell` from `related` to `output` under the side state `side`.
fn arc_job(cell: &str, related: &str, output: &str, side: &[(&str, bool)], out_edge_on_rise: Edge, process: &str, point: SimPoint) -> Job {
    let kit = Kit::locate().unwrap();
    let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
    let ports = vicorner::kit::subckt_ports(&netlist, cell).unwrap();
    let template = deck::load_template(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/decks/arc.sp"))).unwrap();
    let side: Vec<(String, bool)> = side.iter().map(|(n, v)| (n.to_string(), *v)).collect();
    let section = format!("mos_{process}");
    let spec = ArcDeckSpec {
        cell,
        ports: &ports,
        related_pin: related,
        output_pin: output,
        side: &side,
        out_edge_on_rise,
        section: &section,
        netlist: &kit.netlist(),
    };
    let (text, bench) = deck::arc_deck(&template, &spec).unwrap();
    let th = thresholds();
    Job { key: "0123456789abcdef0123".into(), label: "test".into(), deck: text, bench, point, thresholds: th, rule: WINDOW_RULE }
}

fn nand3b_b_job(point: SimPoint) -> Job {
    arc_job("sg13g2_nand3b_1", "B", "Y", &[("A_N", false), ("C", true)], Edge::Fall, "tt", point)
}

fn run_worker(dir: &Path, jobs: &[Job]) -> Vec<JobResult> {
    let mut child = Command::new(env!("CARGO_BIN_EXE_vicorner"))
        .args(["worker", "--dir"])
        .arg(dir)
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .stderr(Stdio::inherit())
        .spawn()
        .unwrap();
    {
        let mut stdin = child.stdin.take().unwrap();
        for j in jobs {
            writeln!(stdin, "{}", serde_json::to_string(j).unwrap()).unwrap();
        }
    }
    let out = child.wait_with_output().unwrap();
    assert!(out.status.success(), "worker failed");
    let text = String::from_utf8(out.stdout).unwrap();
    let mut lines = text.lines();
    let hello = lines.next().expect("hello line");
    assert!(hello.contains("ngspice"), "{hello}");
    lines.map(|l| serde_json::from_str(l).unwrap()).collect()
}

/// One table entry (nand3b_1 B to Y, 0.174 ns, 0.039 pF, tt 1.35 V 60 C) against the ngspice
/// command line on the same deck and commands (worker::standalone_deck), measured there by
/// `meas` at 50 % and 20/80 %: within 0.2 ps, which a swapped edge (cell_rise for cell_fall)
/// would miss by far. `meas` finds a crossing on a line, so the worker's crossings are linear
/// here too.
#[test]
fn one_entry_against_the_ngspice_command_line() {
    let point = SimPoint { temp_c: 60.0, vdd: 1.35, slew_ns: 0.174, load_pf: 0.039 };
    let mut job = nand3b_b_job(point);
    job.rule = WindowRule { crossing_order: 1, ..WINDOW_RULE };
    let d = tempfile::tempdir().unwrap();
    println!("worker run");
    let r = run_worker(&d.path().join("w0"), &[job.clone()]);
    let v = r[0].values.expect("the worker measured the point");
    assert!(r[0].cpu_s > 0.0, "the worker reports its CPU seconds");

    println!("second simulation: ngspice -b in a folder with the kit's .spiceinit");
    let kit = Kit::locate().unwrap();
    let cli = d.path().join("cli");
    std::fs::create_dir_all(&cli).unwrap();
    std::fs::copy(kit.spiceinit(), cli.join(".spiceinit")).unwrap();
    let w = r[0].windows(&job);
    std::fs::write(cli.join("deck.sp"), standalone_deck(&job, &w)).unwrap();
    let out = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&cli)
        .env("PDK", "ihp-sg13g2")
        .output()
        .expect("the ngspice command line must be on PATH");
    let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    let raw = vicorner::worker::STANDALONE_RAW.map(|f| std::fs::read_to_string(cli.join(f)).expect("ngspice wrote the rawfile"));
    let theirs = read_standalone(&text, &raw, &job, &w).unwrap_or_else(|e| panic!("{e:#}\n{text}"));
    let pairs = [
        ("cell_fall", v.cell_fall, theirs.cell_fall),
        ("cell_rise", v.cell_rise, theirs.cell_rise),
        ("fall_transition", v.fall_transition, theirs.fall_transition),
        ("rise_transition", v.rise_transition, theirs.rise_transition),
    ];
    for (name, ours, theirs) in pairs {
        assert!((ours - theirs).abs() < 0.0002, "{name}: worker {ours} ns, ngspice command line {theirs} ns");
    }
    // the edges differ by far more than the bound, so a swap would be caught
    assert!((v.cell_rise - v.cell_fall).abs() > 0.002);
    // Pin capacitance from the command line's current over each edge's window, within 1 %:
    // counting both edges (twice the value) or the wrong sign would miss.
    let (cr, cf) = (theirs.rise_capacitance, theirs.fall_capacitance);
    assert!((v.rise_capacitance - cr).abs() < 0.01 * cr, "rise_capacitance: worker {} pF, command line {cr} pF", v.rise_capacitance);
    assert!((v.fall_capacitance - cf).abs() < 0.01 * cf, "fall_capacitance: worker {} pF, command line {cf} pF", v.fall_capacitance);
    assert!(cr > 0.001 && cr < 0.01, "B's capacitance {cr} pF is not of a 1x input");
    // the same for the charge up to the delay threshold, which is the written measure's own
    let (tr, tf) = (theirs.rise_capacitance_to_threshold, theirs.fall_capacitance_to_threshold);
    assert!((v.rise_capacitance_to_threshold - tr).abs() < 0.01 * tr, "to threshold, rising: worker {} pF, command line {tr} pF", v.rise_capacitance_to_threshold);
    assert!((v.fall_capacitance_to_threshold - tf).abs() < 0.01 * tf, "to threshold, falling: worker {} pF, command line {tf} pF", v.fall_capacitance_to_threshold);
    assert!(tr < 0.95 * cr && tf < 0.95 * cf, "the charge to the threshold is not below the full swing's: {tr} / {cr}, {tf} / {cf} pF");
}

/// A negative delay is a measurement (o21ai_1 A2 to Y falling, ff 1.65 V -40 C, 2.507 ns,
/// 1 fF): the output crosses 50 % before the slow input does.
#[test]
fn o21ai_a2_falls_before_its_input() {
    let point = SimPoint { temp_c: -40.0, vdd: 1.65, slew_ns: 2.507, load_pf: 0.001 };
    let job = arc_job("sg13g2_o21ai_1", "A2", "Y", &[("A1", false), ("B1", true)], Edge::Fall, "ff", point);
    let d = tempfile::tempdir().unwrap();
    println!("worker run: o21ai_1 A2 to Y, ff 1.65 V -40 C, 2.507 ns, 0.001 pF");
    let r = run_worker(&d.path().join("w0"), &[job]);
    let v = r[0].values.unwrap_or_else(|| panic!("no value: {:?}", r[0].error));
    println!("cell_fall {} ns, fall_transition {} ns, cell_rise {} ns", v.cell_fall, v.fall_transition, v.cell_rise);
    // the design review's own ngspice run gave -86 ps here
    assert!(v.cell_fall < -0.082 && v.cell_fall > -0.090, "cell_fall {} ns", v.cell_fall);
    assert!(v.fall_transition > 0.0 && v.cell_rise > 0.0);
}

/// A standalone run's output with a `meas` line or rawfile missing or garbled gives no value.
#[test]
fn standalone_output_missing_or_garbled_fails() {
    println!("standalone output: good, missing and garbled meas lines and rawfiles");
    let job = nand3b_b_job(SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.0186, load_pf: 0.001 });
    let w = [Window::of(&job.point, &job.thresholds, &job.rule, 0); 2];
    let good = "sa_cell_rise = 1.0e-11\nsa_rise_transition = 2e-11\nsa_cell_fall = 1.5e-11\nsa_fall_transition = 2e-11\n";
    // a current of -1 uA over the rising edge's window and +1 uA over the falling one's
    let (t0, t1) = (w[0].t0 * 1e-9, w[0].stop() * 1e-9);
    let raw_of = |i: f64| {
        let mut raw = String::from("Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\ti(vin)\tcurrent\nValues:\n");
        for (k, t) in [0.0, t1].iter().enumerate() {
            raw.push_str(&format!(" {k}\t{t:e}\n\t{i:e}\n"));
        }
        raw
    };
    let raws = [raw_of(-1e-6), raw_of(1e-6)];
    let v = read_standalone(good, &raws, &job, &w).unwrap();
    assert!((v.cell_rise - 0.01).abs() < 1e-12);
    let expected = 1e-6 * (t1 - t0) / 1.2 * 1e12;
    assert!((v.rise_capacitance - expected).abs() < 1e-6 * expected, "{} against {expected}", v.rise_capacitance);
    assert!((v.fall_capacitance - expected).abs() < 1e-6 * expected, "{} against {expected}", v.fall_capacitance);
    let missing = good.replace("sa_cell_fall = 1.5e-11\n", "");
    assert!(format!("{:#}", read_standalone(&missing, &raws, &job, &w).unwrap_err()).contains("sa_cell_fall"));
    let garbled = good.replace("1.5e-11", "failed");
    assert!(format!("{:#}", read_standalone(&garbled, &raws, &job, &w).unwrap_err()).contains("unparsed"));
    assert!(read_standalone(good, &[raws[0].clone(), String::new()], &job, &w).is_err());
    let cut = raws[1].rsplit_once("\n\t").unwrap().0.to_string() + "\n";
    assert!(format!("{:#}", read_standalone(good, &[raws[0].clone(), cut], &job, &w).unwrap_err()).contains("whole number"));
}

/// A deck made to fail (a subcircuit the netlist lacks): one retry with a quarter of the step,
/// then no value, an error naming the job, and the deck, commands and log kept in the run
/// folder.
#[test]
fn a_failing_deck_gives_no_value_and_keeps_its_files() {
    let point = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.0186, load_pf: 0.001 };
    let mut job = nand3b_b_job(point);
    job.deck = job.deck.replace("sg13g2_nand3b_1\nCLOAD", "sg13g2_nokit_1\nCLOAD");
    assert!(job.deck.contains("sg13g2_nokit_1"));
    job.label = "made to fail".into();
    let d = tempfile::tempdir().unwrap();
    let r = run_worker(&d.path().join("w0"), &[job]);
    assert!(r[0].values.is_none());
    assert!(r[0].error.as_deref().unwrap().contains("made to fail"));
    let kept = Path::new(r[0].kept.as_deref().expect("kept folder"));
    for f in ["deck.sp", "commands.txt", "ngspice.log"] {
        assert!(kept.join(f).is_file(), "{f} not kept");
    }

    // one retry with a quarter of the step, then the failure
    let log = std::fs::read_to_string(kept.join("ngspice.log")).unwrap();
    eprintln!("kept log:\n{log}");
    assert_eq!(log.matches("retrying with a quarter of the step").count(), 1, "{log}");
    assert_eq!(log.matches("unknown subckt").count(), 4, "two attempts, each naming the subcircuit twice:\n{log}");
    let commands = std::fs::read_to_string(kept.join("commands.txt")).unwrap();
    let tran = commands.lines().find(|l| l.starts_with("tran ")).expect("a tran command");
    let step: f64 = tran.split_whitespace().nth(1).unwrap().parse().unwrap();
    let first = Window::of(&point, &thresholds(), &vicorner::worker::WINDOW_RULE, 0).tmax * 1e-9;
    eprintln!("kept step {step:e} s, first step {first:e} s");
    assert!((step - first / 4.0).abs() < 1e-6 * first, "kept commands: {tran}");
}

/// A deck that makes ngspice ask to exit (a model section the kit lacks) through the pool with
/// one real worker: that job fails with its files kept, the worker ends and is replaced, and
/// the next job (of a sound deck) gets its value.
#[test]
fn a_worker_that_ngspice_ends_costs_no_other_job() {
    let point = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.0186, load_pf: 0.001 };
    let good = nand3b_b_job(point);
    let mut bad = good.clone();
    bad.deck = bad.deck.replace("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_nokit");
    assert!(bad.deck.contains("mos_nokit"));
    bad.key = "fedcba9876543210fedc".into();
    bad.label = "section made to fail".into();

    eprintln!("run a failing and a sound job on one worker");
    let d = tempfile::tempdir().unwrap();
    let pool = vicorner::pool::Pool::start_with(Path::new(env!("CARGO_BIN_EXE_vicorner")), 1, d.path()).unwrap();
    let r = pool.run(&[bad, good], "pool");
    eprintln!("results: {r:#?}");
    assert!(r[0].values.is_none());
    assert!(r[0].error.as_deref().unwrap().contains("ngspice asked to exit"), "{:?}", r[0].error);
    assert!(Path::new(r[0].kept.as_deref().expect("kept folder")).join("deck.sp").is_file());
    assert!(r[1].values.is_some(), "the sound job after it failed: {:?}", r[1].error);

    let reports = pool.reports();
    eprintln!("reports: {reports:#?}");
    assert_eq!(reports.len(), 1);
    assert!(reports[0].contains("found dead before it took test"), "{}", reports[0]);
    assert!(reports[0].contains("last words: vicorner: ngspice asked to exit; worker ends"), "{}", reports[0]);
}
