//! CPU benchmark of a point

use crate::model::{TABLE_KINDS, table_value};
use crate::plan;
use crate::pool::Pool;
use crate::progress::Progress;
use crate::spec::SpecCorner;
use crate::worker::{self, ArcValues, Job, Window};
use anyhow::{Context, Result, bail};
use std::fmt::Write;
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;

/// The corner of the benchmark: the kit's typical corner.
pub const CORNER: &str = "typ_1p20V_25C";

/// One standalone run's values, the end of each edge's run (ns) and its CPU seconds.
pub struct Standalone {
    pub values: ArcValues,
    pub end_ns: [f64; 2],
    pub cpu_s: f64,
}

/// Runs `ngspice -b deck.sp` in `dir` (a folder of its own, with the kit's .spiceinit and
/// PDK=ihp-sg13g2) and reads the job's values from its `meas` lines and rawfile. CPU seconds
/// come from wait4 on the child.
pub fn run_standalone(job: &Job, w: &[Window; 2], went_on_to_ns: &[Vec<f64>; 2], dir: &Path, spiceinit: &Path, pdk_root: &Path) -> Result<Standalone> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    std::fs::copy(spiceinit, dir.join(".spiceinit")).with_context(|| format!("cannot copy {} into {}", spiceinit.display(), dir.display()))?;
    std::fs::write(dir.join("deck.sp"), worker::standalone_deck(job, w, went_on_to_ns))?;
    let out = std::fs::File::create(dir.join("ngspice.out"))?;
    let child = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(dir)
        .env("PDK", crate::kit::KIT)
        .env("PDK_ROOT", pdk_root)
        .stdin(Stdio::null())
        .stdout(Stdio::from(out.try_clone()?))
        .stderr(Stdio::from(out))
        .spawn()
        .context("cannot start the ngspice command line (ngspice on PATH)")?;
    let pid = child.id() as libc::pid_t;
    let mut status: libc::c_int = 0;
    // SAFETY: wait4 on our own child, into a zeroed rusage.
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    let r = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
    if r != pid {
        bail!("wait4 on ngspice failed: {}", std::io::Error::last_os_error());
    }
    let cpu_s = worker::timeval_s(&usage.ru_utime) + worker::timeval_s(&usage.ru_stime);
    let text = std::fs::read_to_string(dir.join("ngspice.out"))?;
    let status = std::process::ExitStatus::from_raw(status);
    if !status.success() {
        bail!("ngspice -b in {} ended with {status}", dir.display());
    }
    let raws = worker::STANDALONE_RAW.map(|name| {
        let path = dir.join(name);
        std::fs::read_to_string(&path).with_context(|| format!("ngspice wrote no {}", path.display()))
    });
    let [rise, fall] = raws;
    let raws = [rise?, fall?];
    let (values, end_ns) = worker::read_standalone(&text, &raws, job, w).with_context(|| format!("in {}", dir.display()))?;
    Ok(Standalone { values, end_ns, cpu_s })
}

/// Greatest difference between two sets of values: times in ps, capacitances in percent.
/// A value that is not a number counts as an infinite difference.
pub fn worst_difference(a: &ArcValues, b: &ArcValues) -> (f64, f64) {
    let finite = |x: f64| if x.is_nan() { f64::INFINITY } else { x };
    let ps = (0..TABLE_KINDS.len()).map(|k| finite((table_value(a, k) - table_value(b, k)).abs() * 1000.0)).fold(0.0, f64::max);
    let pct = [
        (a.rise_capacitance, b.rise_capacitance),
        (a.fall_capacitance, b.fall_capacitance),
        (a.rise_capacitance_to_threshold, b.rise_capacitance_to_threshold),
        (a.fall_capacitance_to_threshold, b.fall_capacitance_to_threshold),
    ]
    .iter()
        .map(|(x, y)| finite(100.0 * (x - y).abs() / y.abs()))
        .fold(0.0, f64::max);
    (ps, pct)
}

/// `vicorner bench`: every grid point of every arc at typ_1p20V_25C with the chosen rule,
/// through the workers with no cache, then as one `ngspice -b` a point; writes
/// reports/benchmark.md.
pub fn run(root: &Path, jobs: usize) -> Result<()> {
    let s = plan::setup(root)?;
    let corner = SpecCorner { name: CORNER.into(), process: "tt".into(), vdd: 1.20, temp: 25.0 };
    let runs = root.join("build/bench");
    let pool = Pool::start(jobs, &runs.join("workers"))?;
    let version = pool.ngspice_version.clone();
    let planned = plan::plan_jobs(&s, &version, "tt", &[(corner.clone(), crate::spec::Coverage::Grid)])?;
    let n = planned.jobs.len();

    // through the workers, and again to the window's end
    let results = pool.run(&planned.jobs, "bench workers");
    let to_end = worker::WindowRule { stop_fraction: 0.0, stop_energy_fj: 0.0, stop_charge_share: 0.0, ..worker::WINDOW_RULE };
    let full_jobs: Vec<Job> = planned.jobs.iter().map(|j| Job { rule: to_end, ..j.clone() }).collect();
    let full = if to_end != worker::WINDOW_RULE { Some(pool.run(&full_jobs, "bench workers, to the window's end")) } else { None };
    drop(pool);
    let failed: Vec<&str> = results.iter().chain(full.iter().flatten()).filter_map(|r| r.error.as_deref()).collect();
    if !failed.is_empty() {
        bail!("{} benchmark points failed in the workers, the first: {}", failed.len(), failed[0]);
    }
    let worker_cpu: Vec<f64> = results.iter().map(|r| r.cpu_s).collect();

    // as one ngspice -b a point
    let spiceinit = s.kit.spiceinit();
    let pdk_root = s.kit.pdk_root();
    let queue = Mutex::new(0usize);
    let standalone: Mutex<Vec<Option<Result<Standalone>>>> = Mutex::new((0..n).map(|_| None).collect());
    let progress = Progress::start("bench ngspice -b", n as u64, "points");
    std::thread::scope(|sc| {
        for _ in 0..jobs {
            sc.spawn(|| {
                loop {
                    let k = {
                        let mut q = queue.lock().unwrap();
                        let k = *q;
                        *q += 1;
                        k
                    };
                    if k >= n {
                        break;
                    }
                    let (job, r) = (&planned.jobs[k], &results[k]);
                    let w = r.windows(job);
                    let dir: PathBuf = runs.join("cli").join(format!("p{k:03}"));
                    let got = run_standalone(job, &w, &r.went_on_to_ns, &dir, &spiceinit, &pdk_root);
                    standalone.lock().unwrap()[k] = Some(got);
                    progress.set_message(&job.label);
                    progress.inc(1);
                }
            });
        }
    });
    progress.finish();
    let mut cli_cpu = Vec::new();
    let mut worst_ps: (f64, usize) = (0.0, 0);
    let mut worst_pct: (f64, usize) = (0.0, 0);
    let mut worst_end: (f64, usize) = (0.0, 0);
    let mut worst_energy: (f64, usize) = (0.0, 0);
    for (k, got) in standalone.into_inner().unwrap().into_iter().enumerate() {
        let got = got.expect("every point ran")?;
        let values = results[k].values.expect("no worker failed");
        let (ps, pct) = worst_difference(&values, &got.values);
        if !(ps <= worst_ps.0) {
            worst_ps = (ps, k);
        }
        if !(pct <= worst_pct.0) {
            worst_pct = (pct, k);
        }
        let end = (0..2).map(|e| (results[k].end_ns[e] - got.end_ns[e]).abs() * 1000.0).fold(0.0, f64::max);
        if !(end <= worst_end.0) {
            worst_end = (end, k);
        }
        let energy = (values.rise_energy - got.values.rise_energy).abs().max((values.fall_energy - got.values.fall_energy).abs());
        if !(energy <= worst_energy.0) {
            worst_energy = (energy, k);
        }
        cli_cpu.push(got.cpu_s);
    }

    let sum = |v: &[f64]| v.iter().sum::<f64>();
    let (wc, cc) = (sum(&worker_cpu), sum(&cli_cpu));
    let place = |k: usize| {
        let (j, p) = (&planned.jobs[k], &planned.jobs[k].point);
        format!("{} at {} ns, {} pF", j.label, p.slew_ns, p.load_pf)
    };
    let r = &worker::WINDOW_RULE;
    let mut md = String::new();
    let _ = writeln!(md, "# Benchmark\n");
    let _ = writeln!(
        md,
        "Generated by `vicorner bench --jobs {jobs}` (src/bench.rs), with ngspice \"{}\" and kit inputs digest {}.\n",
        version.trim_start_matches("** "),
        &s.digest[..12]
    );
    let _ = writeln!(
        md,
        "Every grid point of every arc of {} at {CORNER} (process tt, 1.20 V, 25 C) was simulated with worker::WINDOW_RULE ({r}), each input edge a transient of its own from the DC operating point, with no cache, and a second time with every transient run to the end of its window, which is the rule before the settled end. The same decks and commands, both transients of a point in one deck, were then run as one `ngspice -b` process a point, each in a run folder of its own under build/bench/cli with the kit's .spiceinit: each deck finds its own end state with `op`, sets its own `stop when` line from it, replays with `resume` the later stops at which the worker went on, and is measured with `meas` (delays, transitions, found on a line between time points where the worker uses crossings of order {}) and from its rawfile (the charge of the pin capacitance and the supply's energy, by the same trapezoid as the worker's, because `meas integ` lost 1.1 % of a fast ramp's charge). A worker's CPU seconds are its own (getrusage) for each job, deck loads and retries included. A standalone run's are those of the ngspice child (wait4). Workers, and standalone runs at a time: {jobs}.\n",
        s.cells.iter().map(|c| c.kit.name.as_str()).collect::<Vec<_>>().join(" and "),
        r.crossing_order,
    );
    let greatest = |v: &[f64]| v.iter().cloned().fold(0.0, f64::max);
    let _ = writeln!(md, "| way | points | CPU-s in all | CPU-s a point, mean | CPU-s a point, greatest |");
    let _ = writeln!(md, "|---|---|---|---|---|");
    let _ = writeln!(md, "| worker (libngspice, one loaded bench) | {n} | {wc:.2} | {:.4} | {:.4} |", wc / n as f64, greatest(&worker_cpu));
    if let Some(full) = &full {
        let cpu: Vec<f64> = full.iter().map(|r| r.cpu_s).collect();
        let all = sum(&cpu);
        let _ = writeln!(md, "| worker, every transient to its window's end | {n} | {all:.2} | {:.4} | {:.4} |", all / n as f64, greatest(&cpu));
    }
    let _ = writeln!(md, "| ngspice -b, one process a point | {n} | {cc:.2} | {:.4} | {:.4} |", cc / n as f64, greatest(&cli_cpu));
    let _ = writeln!(md);
    let _ = writeln!(md, "| figure | value |");
    let _ = writeln!(md, "|---|---|");
    let _ = writeln!(md, "| ratio, ngspice -b over worker | {:.2} |", cc / wc);
    let points_mean = results.iter().map(|r| r.time_points as f64).sum::<f64>() / n as f64;
    let _ = writeln!(md, "| time points a point (worker), mean | {points_mean:.0} |");
    if let Some(full) = &full {
        let full_mean = full.iter().map(|r| r.time_points as f64).sum::<f64>() / n as f64;
        let _ = writeln!(md, "| time points a point (worker, every transient to its window's end), mean | {full_mean:.0} |");
        let went_on = results.iter().filter(|r| r.went_on_to_ns.iter().any(|v| !v.is_empty())).count();
        let _ = writeln!(md, "| points whose run went on after a stop | {went_on} |");
    }
    let _ = writeln!(md, "| budget a point (worker) | at most 0.15 CPU-s, goal 0.05 CPU-s |");
    let _ = writeln!(md, "| worker within the budget | {} |", if wc / n as f64 <= 0.15 { "yes" } else { "no" });
    let _ = writeln!(md, "| worker within the goal | {} |", if wc / n as f64 <= 0.05 { "yes" } else { "no" });
    let _ = writeln!(md, "| worst difference of a delay or transition | {:.4} ps ({}) |", worst_ps.0, place(worst_ps.1));
    let _ = writeln!(md, "| worst difference of a pin capacitance | {:.4} % ({}) |", worst_pct.0, place(worst_pct.1));
    let _ = writeln!(md, "| worst difference of an internal energy | {:.4} fJ ({}) |", worst_energy.0, place(worst_energy.1));
    let _ = writeln!(md, "| worst difference of the end of a run (where `stop when` ended it) | {:.4} ps ({}) |", worst_end.0, place(worst_end.1));
    let retried = results.iter().filter(|r| r.retried()).count();
    let reruns: u32 = results.iter().map(|r| r.reruns_to_settle()).sum();
    let _ = writeln!(md, "| points the worker retried | {retried} |");
    let _ = writeln!(md, "| transients the worker ran again to settle | {reruns} |");
    let _ = writeln!(md, "\nA retried point's standalone run uses the window of the worker's last try.");
    let out = root.join("reports/benchmark.md");
    std::fs::create_dir_all(root.join("reports"))?;
    std::fs::write(&out, md).with_context(|| format!("cannot write {}", out.display()))?;
    eprintln!("bench: {n} points, worker {:.4} CPU-s a point, ngspice -b {:.4}; wrote {}", wc / n as f64, cc / n as f64, out.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn v(x: f64, c: f64) -> ArcValues {
        ArcValues { cell_rise: x, rise_transition: 0.1, cell_fall: 0.2, fall_transition: 0.1, rise_capacitance: c, fall_capacitance: 0.002, rise_capacitance_to_threshold: 0.75 * c, fall_capacitance_to_threshold: 0.0015, rise_energy: 2.0, fall_energy: 1.0 }
    }

    #[test]
    fn worst_difference_of_times_and_capacitance() {
        println!("worst difference: ps of times, percent of capacitance");
        let (ps, pct) = worst_difference(&v(0.1003, 0.00202), &v(0.1, 0.002));
        assert!((ps - 0.3).abs() < 1e-9 && (pct - 1.0).abs() < 1e-9, "{ps} {pct}");
        let (ps, pct) = worst_difference(&v(0.1, 0.002), &v(0.1, 0.002));
        assert_eq!((ps, pct), (0.0, 0.0));
        let (ps, _) = worst_difference(&v(f64::NAN, 0.002), &v(0.1, 0.002));
        assert_eq!(ps, f64::INFINITY, "a NaN must not read as no difference");
    }
}
