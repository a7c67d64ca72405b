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
    std::fs::write(cli.join("deck.sp"), standalone_deck(&job, &w, &r[0].went_on_to_ns)).unwrap();
    let out = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&cli)
        .env("PDK", "ihp-sg13g2")
        .output()
        .expect("the ngspice command line must be on PATH");
    let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    let raw = vicorner::worker::STANDALONE_RAW.map(|f| std::fs::read_to_string(cli.join(f)).expect("ngspice wrote the rawfile"));
    let (theirs, end_ns) = read_standalone(&text, &raw, &job, &w).unwrap_or_else(|e| panic!("{e:#}\n{text}"));
    for k in 0..2 {
        assert!((end_ns[k] - r[0].end_ns[k]).abs() < 1e-6, "end of edge {k}: worker {} ns, command line {} ns", r[0].end_ns[k], end_ns[k]);
    }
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
    let mut good = "sa_cell_rise = 1.0e-11\nsa_rise_transition = 2e-11\nsa_cell_fall = 1.5e-11\nsa_fall_transition = 2e-11\n".to_string();
    for edge in ["rise", "fall"] {
        good.push_str(&format!("sa_{edge}_end = 3e-10\n"));
    }

    // -1 uA into the pin over the rising edge's window and +1 uA over the falling one's; the
    // supply draws its 0.1 uA of leakage throughout, and the output swings rail to rail
    let (t0, t1) = (w[0].t0 * 1e-9, w[0].stop() * 1e-9);
    let out = &job.bench.output_node;
    let raw_of = |i: f64, v: [f64; 2]| {
        let mut raw = format!("Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv({out})\tvoltage\n\t2\ti(vin)\tcurrent\n\t3\ti(vdd)\tcurrent\nValues:\n");
        for (k, t) in [0.0, t1].iter().enumerate() {
            raw.push_str(&format!(" {k}\t{t:e}\n\t{:e}\n\t{i:e}\n\t-1e-07\n", v[k]));
        }
        raw
    };
    let raws = [raw_of(-1e-6, [1.2, 0.0]), raw_of(1e-6, [0.0, 1.2])];
    let (v, end_ns) = read_standalone(&good, &raws, &job, &w).unwrap();
    assert!((v.cell_rise - 0.01).abs() < 1e-12);
    assert!((end_ns[0] - 0.3).abs() < 1e-12);
    let expected = 1e-6 * (t1 - t0) / 1.2 * 1e12;
    assert!((v.rise_capacitance - expected).abs() < 1e-6 * expected, "{} against {expected}", v.rise_capacitance);
    assert!((v.fall_capacitance - expected).abs() < 1e-6 * expected, "{} against {expected}", v.fall_capacitance);

    // leakage alone leaves no internal energy; the rising output owes the load's 1 fF x 1.2 V x
    // 1.2 V, its end state being the start of the other edge's rawfile
    assert!(v.fall_energy.abs() < 1e-9, "fall_energy {} fJ", v.fall_energy);
    assert!((v.rise_energy + 1.44).abs() < 1e-9, "rise_energy {} fJ", v.rise_energy);

    let missing = good.replace("sa_cell_fall = 1.5e-11\n", "");
    assert!(format!("{:#}", read_standalone(&missing, &raws, &job, &w).unwrap_err()).contains("sa_cell_fall"));
    let no_end = good.replace("sa_fall_end = 3e-10\n", "");
    assert!(format!("{:#}", read_standalone(&no_end, &raws, &job, &w).unwrap_err()).contains("sa_fall_end"));
    let garbled = good.replace("1.5e-11", "failed");
    assert!(format!("{:#}", read_standalone(&garbled, &raws, &job, &w).unwrap_err()).contains("unparsed"));
    assert!(read_standalone(&good, &[raws[0].clone(), String::new()], &job, &w).is_err());
    let cut = raws[1].rsplit_once("\n\t").unwrap().0.to_string() + "\n";
    assert!(format!("{:#}", read_standalone(&good, &[raws[0].clone(), cut], &job, &w).unwrap_err()).contains("whole number"));
    let no_supply = raws[1].replace("i(vdd)", "i(vss)");
    assert!(format!("{:#}", read_standalone(&good, &[raws[0].clone(), no_supply], &job, &w).unwrap_err()).contains("i(vdd)"));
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

/// The settled end on a rule that stops: the window's rule of WINDOW_RULE with the output
/// within 0.2 % of the supply (or 0.02 fJ of the load's C V^2) of its end state, and going
/// on while the pin owes 0.2 % of its charge or the supply 0.04 fJ.
const STOPPING: WindowRule = WindowRule { stop_fraction: 0.002, stop_energy_fj: 0.04, stop_charge_share: 0.002, ..WINDOW_RULE };

fn a22oi_a1_job(point: SimPoint) -> Job {
    arc_job("sg13g2_a22oi_1", "A1", "Y", &[("A2", true), ("B1", false), ("B2", false)], Edge::Fall, "tt", point)
}

/// Both edges of a point, stopped and run to the window's end, agree within the measurement
/// budget (0.5 % or 0.2 ps, 0.5 % of a charge, 0.5 % or 0.05 fJ), and the stopped run ends
/// inside its window with fewer time points.
fn agree(label: &str, stopped: &JobResult, full: &JobResult) {
    let (a, b) = (stopped.values.expect("stopped run measured"), full.values.expect("full run measured"));
    println!("{label}: stopped {:?} ns ({} points), full {:?} ns ({} points)", stopped.end_ns, stopped.time_points, full.end_ns, full.time_points);
    println!("{label}: energies stopped {} / {} fJ, full {} / {} fJ", a.rise_energy, a.fall_energy, b.rise_energy, b.fall_energy);
    let times = [(a.cell_rise, b.cell_rise), (a.cell_fall, b.cell_fall), (a.rise_transition, b.rise_transition), (a.fall_transition, b.fall_transition)];
    for (x, y) in times {
        assert!((x - y).abs() <= (0.005 * y.abs()).max(0.0002), "{label}: {x} ns against {y} ns");
    }
    for (x, y) in [(a.rise_capacitance, b.rise_capacitance), (a.fall_capacitance, b.fall_capacitance)] {
        assert!((x - y).abs() <= 0.005 * y.abs(), "{label}: {x} pF against {y} pF");
    }
    for (x, y) in [(a.rise_energy, b.rise_energy), (a.fall_energy, b.fall_energy)] {
        assert!((x - y).abs() <= (0.005 * y.abs()).max(0.05), "{label}: {x} fJ against {y} fJ");
    }
}

/// An output that settles inside the window ends the run there (buf_8 A to X, tt 1.2 V 25 C,
/// 0.0966 ns, 0.1 pF), and the values are those of the run to the window's end.
#[test]
fn a_settled_output_ends_the_run() {
    let point = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.0966, load_pf: 0.1 };
    let mut stopped = arc_job("sg13g2_buf_8", "A", "X", &[], Edge::Rise, "tt", point);
    stopped.rule = STOPPING;
    let mut full = stopped.clone();
    full.rule = WINDOW_RULE;
    let d = tempfile::tempdir().unwrap();
    println!("worker runs: stopped, then to the window's end");
    let r = run_worker(&d.path().join("w0"), &[stopped.clone(), full]);
    println!("went on to {:?} ns", r[0].went_on_to_ns);
    let window = Window::of(&point, &stopped.thresholds, &STOPPING, 0).stop();
    for k in 0..2 {
        assert!(r[0].end_ns[k] < 0.9 * window, "edge {k} ran to {} ns of a {window} ns window", r[0].end_ns[k]);
        assert!((r[1].end_ns[k] - window).abs() < 1e-6, "edge {k} of the full run ended at {} ns", r[1].end_ns[k]);
    }
    assert!(r[0].time_points < r[1].time_points);
    agree("a22oi_1 A1", &r[0], &r[1]);
}

/// A related pin whose charge still flows when the output has settled (an RC of 1 ns hung on
/// nand3b_1 B) makes the run go on, and its charge is that of the run to the window's end.
#[test]
fn a_flowing_input_charge_makes_the_run_go_on() {
    let point = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.0186, load_pf: 0.01 };
    let mut stopped = nand3b_b_job(point);
    let node = stopped.bench.input_node.clone();
    stopped.deck = stopped.deck.replace("\nCLOAD", &format!("\nRSLOW {node} nslow 100k\nCSLOW nslow 0 10f\nCLOAD"));
    assert!(stopped.deck.contains("RSLOW"));
    stopped.rule = STOPPING;
    let mut full = stopped.clone();
    full.rule = WINDOW_RULE;
    let d = tempfile::tempdir().unwrap();
    println!("worker runs: nand3b_1 B with an RC on the pin, stopped and to the window's end");
    let r = run_worker(&d.path().join("w0"), &[stopped, full]);
    println!("went on to {:?} ns", r[0].went_on_to_ns);
    assert!(r[0].went_on_to_ns.iter().any(|v| !v.is_empty()), "the run stopped with the pin's charge still flowing");
    agree("nand3b_1 B with an RC", &r[0], &r[1]);
}

/// An output that never settles (a window of 1 ps after the ramp, at 0.3 pF) fails after its
/// doubled windows, with its deck kept.
#[test]
fn an_output_that_never_settles_fails() {
    let point = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.0186, load_pf: 0.3 };
    let mut job = a22oi_a1_job(point);
    job.rule = WindowRule { settle_base_ns: 0.001, settle_ns_per_pf: 0.0, ..STOPPING };
    job.label = "never settles".into();
    let d = tempfile::tempdir().unwrap();
    let r = run_worker(&d.path().join("w0"), &[job]);
    println!("error: {:?}", r[0].error);
    assert!(r[0].values.is_none());
    assert!(r[0].error.as_deref().unwrap().contains("not settled"), "{:?}", r[0].error);
    let kept = Path::new(r[0].kept.as_deref().expect("kept folder"));
    let log = std::fs::read_to_string(kept.join("ngspice.log")).unwrap();
    assert_eq!(log.matches("retrying with a doubled settle time").count(), vicorner::worker::SETTLE_RETRIES as usize, "{log}");
    assert!(kept.join("deck.sp").is_file());
}

/// A negative delay under the settled end: o21ai_1 A2 to Y at ff 1.65 V -40 C, 2.507 ns, 1 fF,
/// where the output is done before the ramp; the run stops only after the ramp's end.
#[test]
fn a_negative_delay_stops_after_the_ramp() {
    let point = SimPoint { temp_c: -40.0, vdd: 1.65, slew_ns: 2.507, load_pf: 0.001 };
    let mut job = arc_job("sg13g2_o21ai_1", "A2", "Y", &[("A1", false), ("B1", true)], Edge::Fall, "ff", point);
    job.rule = STOPPING;
    let d = tempfile::tempdir().unwrap();
    let r = run_worker(&d.path().join("w0"), &[job.clone()]);
    let v = r[0].values.unwrap_or_else(|| panic!("no value: {:?}", r[0].error));
    let w = Window::of(&point, &job.thresholds, &STOPPING, 0);
    println!("cell_fall {} ns, ends {:?} ns, ramp ends at {} ns", v.cell_fall, r[0].end_ns, w.t0 + w.ramp);
    assert!(v.cell_fall < -0.082 && v.cell_fall > -0.090, "cell_fall {} ns", v.cell_fall);
    for k in 0..2 {
        assert!(r[0].end_ns[k] > w.t0 + w.ramp && r[0].end_ns[k] < w.stop(), "edge {k} ended at {} ns", r[0].end_ns[k]);
    }
}
