//! The worker process (`vicorner worker --dir build/runs/wN`): one libngspice, one run folder.
//!
//! It copies the kit's `.spiceinit` into its folder, sets PDK=ihp-sg13g2 and changes into the
//! folder before loading libngspice (which reads `.spiceinit` from there), then sets
//! `num_threads=1`. The parent writes one job a line (JSON) on stdin; the worker answers one
//! result a line on stdout. It keeps the circuit loaded while consecutive jobs bring the same
//! deck, and sets each point with `option temp` and `alter` (supply, side levels, ramp, load).

use crate::kit::Kit;
use crate::liberty::Thresholds;
use crate::measure::{self, Edge, EdgeError};
use crate::ngspice::NgSpice;
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use std::io::{BufRead, Write};
use std::os::fd::FromRawFd;
use std::path::{Path, PathBuf};

/// One grid point at one corner: temperature (degrees Celsius), supply (V), input transition
/// (ns, 20-80 %) and load (pF).
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct SimPoint {
    pub temp_c: f64,
    pub vdd: f64,
    pub slew_ns: f64,
    pub load_pf: f64,
}

/// How an arc bench is driven and read: source and node names of the rendered deck.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ArcBench {
    /// Node of the related pin (driven by VIN).
    pub input_node: String,
    /// Node of the output pin (loaded by CLOAD).
    pub output_node: String,
    /// Side sources: name and whether the pin sits at the supply (true) or at 0 V.
    pub side: Vec<(String, bool)>,
    /// Output edge that follows the input's rise (the input rises first, then falls).
    pub out_edge_on_rise: Edge,
}

/// A job: one point of one arc bench.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Job {
    pub key: String,
    /// Short label for progress and failure folders, e.g. "sg13g2_buf_8 A->X tt 25C 1.2V".
    pub label: String,
    pub deck: String,
    pub bench: ArcBench,
    pub point: SimPoint,
    pub thresholds: Thresholds,
}

/// Values measured at one point, ns and pF. Edges are named by the output's edge.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct ArcValues {
    pub cell_rise: f64,
    pub rise_transition: f64,
    pub cell_fall: f64,
    pub fall_transition: f64,
    /// Charge into the related pin over its rising edge's window, over the supply (pF).
    pub rise_capacitance: f64,
    /// The same over its falling edge (pF).
    pub fall_capacitance: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct JobResult {
    pub key: String,
    pub values: Option<ArcValues>,
    pub error: Option<String>,
    /// Folder holding the deck, commands and log of a failed run.
    pub kept: Option<String>,
}

/// The first line a worker prints: who it is.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Hello {
    pub ngspice_version: String,
}

/// Transient window and step of a point (times in ns).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    /// Start of the rising input ramp.
    pub t0: f64,
    /// Full ramp time, rail to rail: transition / (slew_upper - slew_lower).
    pub ramp: f64,
    /// Time allowed after each ramp for the output to settle.
    pub settle: f64,
    /// Largest time step.
    pub tmax: f64,
}

/// Settle time per pF of load (ns/pF) of the first attempt; doubled on each retry.
pub const SETTLE_NS_PER_PF: f64 = 40.0;
/// Retries with a doubled settle time before a point fails as not settled.
pub const SETTLE_RETRIES: u32 = 3;

impl Window {
    /// The window rule: ramp = transition / 0.6 for 20-80 % thresholds; settle = 0.1 ns + 2 ramps
    /// + 40 ns/pF of load, doubled `attempt` times; tmax = (transition + 4 ns/pF x load) / 50,
    /// within 0.5 ps and 10 ps.
    pub fn of(p: &SimPoint, th: &Thresholds, attempt: u32) -> Window {
        let span = (th.slew_upper_threshold_pct_rise - th.slew_lower_threshold_pct_rise) / 100.0;
        let ramp = p.slew_ns / span;
        let settle = (0.1 + 2.0 * ramp + SETTLE_NS_PER_PF * p.load_pf) * f64::powi(2.0, attempt as i32);
        let tmax = ((p.slew_ns + 4.0 * p.load_pf) / 50.0).clamp(0.0005, 0.010);
        Window { t0: 0.05, ramp, settle, tmax }
    }
    /// End of the rising edge's window and start of the falling ramp.
    pub fn t1(&self) -> f64 {
        self.t0 + self.ramp + self.settle
    }
    pub fn stop(&self) -> f64 {
        self.t1() + self.ramp + self.settle
    }
}

fn g(x: f64) -> String {
    // enough digits that a point's commands name it exactly
    format!("{x:.9e}")
}

/// The commands that set a point and run its transient.
pub fn sweep_commands(b: &ArcBench, p: &SimPoint, w: &Window) -> Vec<String> {
    let mut c = vec![format!("option temp={}", g(p.temp_c)), format!("alter vdd dc={}", g(p.vdd))];
    for (name, high) in &b.side {
        c.push(format!("alter {} dc={}", name, if *high { g(p.vdd) } else { "0".into() }));
    }
    // Numbers in SI units with no scale suffix: ngspice reads "1.0e-3p" as 1e-3.
    let ns = 1e-9;
    let (t0, t1) = (w.t0 * ns, w.t1() * ns);
    let r = w.ramp * ns;
    c.push(format!(
        "alter @vin[pwl] = [ 0 0 {} 0 {} {} {} {} {} 0 ]",
        g(t0),
        g(t0 + r),
        g(p.vdd),
        g(t1),
        g(p.vdd),
        g(t1 + r)
    ));
    c.push(format!("alter cload c={}", g(p.load_pf * 1e-12)));
    c.push(format!("tran {} {} 0 {}", g(w.tmax * ns), g(w.stop() * ns), g(w.tmax * ns)));
    c
}

/// Reads both edges of a finished transient.
pub fn measure_point(
    t: &[f64],
    vin: &[f64],
    vout: &[f64],
    iin: &[f64],
    b: &ArcBench,
    p: &SimPoint,
    w: &Window,
    th: &Thresholds,
) -> std::result::Result<ArcValues, EdgeError> {
    let ns = 1e-9;
    let (t0, t1, stop) = (w.t0 * ns, w.t1() * ns, w.stop() * ns);
    let first = measure::measure_edge(t, vin, vout, p.vdd, th, Edge::Rise, b.out_edge_on_rise, t0, t1)?;
    let second = measure::measure_edge(t, vin, vout, p.vdd, th, Edge::Fall, b.out_edge_on_rise.other(), t1, stop)?;
    let (rise, fall) = match b.out_edge_on_rise {
        Edge::Rise => (first, second),
        Edge::Fall => (second, first),
    };
    let f = |e: anyhow::Error| EdgeError::Failed(e.to_string());
    // The source's branch current flows into its + terminal: charging the pin draws it
    // negative on the rising ramp.
    let q_rise = -measure::charge(t, iin, t0, t1).map_err(f)?;
    let q_fall = measure::charge(t, iin, t1, stop).map_err(f)?;
    Ok(ArcValues {
        cell_rise: rise.delay / ns,
        rise_transition: rise.transition / ns,
        cell_fall: fall.delay / ns,
        fall_transition: fall.transition / ns,
        rise_capacitance: q_rise / p.vdd * 1e12,
        fall_capacitance: q_fall / p.vdd * 1e12,
    })
}

/// The worker's state across jobs.
pub struct Worker {
    ng: NgSpice,
    dir: PathBuf,
    loaded_deck: Option<String>,
}

impl Worker {
    /// Prepares the run folder and loads libngspice there.
    pub fn start(dir: &Path, kit: &Kit) -> Result<Worker> {
        std::fs::create_dir_all(dir).with_context(|| format!("cannot create run folder {}", dir.display()))?;
        std::fs::copy(kit.spiceinit(), dir.join(".spiceinit"))
            .with_context(|| format!("cannot copy {} into {}", kit.spiceinit().display(), dir.display()))?;
        // SAFETY of set_var: the worker is single-threaded at this point.
        unsafe {
            std::env::set_var("PDK", crate::kit::KIT);
            std::env::set_var("PDK_ROOT", kit.pdk_root());
        }
        std::env::set_current_dir(dir).with_context(|| format!("cannot enter {}", dir.display()))?;
        let lib = std::env::var("VICORNER_LIBNGSPICE").ok();
        let ng = NgSpice::load(lib.as_deref())?;
        ng.command("set num_threads=1")?;
        ng.take_log();
        Ok(Worker { ng, dir: std::env::current_dir()?, loaded_deck: None })
    }

    /// ngspice's version line, e.g. "ngspice-45".
    pub fn version(&self) -> Result<String> {
        self.ng.take_log();
        self.ng.command("version -s")?;
        let log = self.ng.take_log();
        let line = log
            .iter()
            .map(|l| l.trim_start_matches("stdout ").trim().to_string())
            .find(|l| l.contains("ngspice"))
            .context("ngspice printed no version")?;
        Ok(line)
    }

    fn load(&mut self, deck: &str) -> Result<()> {
        if self.loaded_deck.as_deref() == Some(deck) {
            return Ok(());
        }
        self.loaded_deck = None;
        self.ng.command("remcirc").ok();
        self.ng.take_log();
        self.ng.circuit(deck)?;
        self.loaded_deck = Some(deck.to_string());
        Ok(())
    }

    fn run_once(&mut self, job: &Job, w: &Window, cmds: &[String]) -> Result<std::result::Result<ArcValues, EdgeError>> {
        self.load(&job.deck)?;
        for c in cmds {
            self.ng.command(c)?;
        }
        let t = self.ng.vector("time")?;
        let vin = self.ng.vector(&job.bench.input_node)?;
        let vout = self.ng.vector(&job.bench.output_node)?;
        let iin = self.ng.vector("vin#branch")?;
        let r = measure_point(&t, &vin, &vout, &iin, &job.bench, &job.point, w, &job.thresholds);
        self.ng.command("destroy all")?;
        Ok(r)
    }

    /// Runs one job: up to SETTLE_RETRIES longer windows when the output has not settled, then
    /// one retry with a quarter of the step for any other failure. A final failure keeps the
    /// deck, commands and log in the run folder and gives no value.
    pub fn run(&mut self, job: &Job) -> JobResult {
        let mut log_all: Vec<String> = Vec::new();
        let mut attempt = 0;
        let mut finer = false;
        let mut last_cmds;
        let err;
        loop {
            let mut w = Window::of(&job.point, &job.thresholds, attempt);
            if finer {
                w.tmax /= 4.0;
            }
            last_cmds = sweep_commands(&job.bench, &job.point, &w);
            let r = self.run_once(job, &w, &last_cmds);
            log_all.extend(self.ng.take_log());
            match r {
                Ok(Ok(v)) => return JobResult { key: job.key.clone(), values: Some(v), error: None, kept: None },
                Ok(Err(EdgeError::NotSettled(m))) if attempt < SETTLE_RETRIES => {
                    log_all.push(format!("vicorner: {m}; retrying with a doubled settle time"));
                    attempt += 1;
                }
                Ok(Err(e)) if !finer => {
                    log_all.push(format!("vicorner: {e}; retrying with a quarter of the step"));
                    finer = true;
                }
                Err(e) if !finer && !self.ng.exit_requested() => {
                    log_all.push(format!("vicorner: {e:#}; retrying with a quarter of the step"));
                    self.loaded_deck = None;
                    finer = true;
                }
                Ok(Err(e)) => {
                    err = e.to_string();
                    break;
                }
                Err(e) => {
                    err = format!("{e:#}");
                    break;
                }
            }
        }
        self.loaded_deck = None;
        let kept = self.keep_failure(job, &last_cmds, &log_all, &err);
        JobResult { key: job.key.clone(), values: None, error: Some(format!("{}: {err}", job.label)), kept }
    }

    fn keep_failure(&self, job: &Job, cmds: &[String], log: &[String], err: &str) -> Option<String> {
        let d = self.dir.join("failed").join(&job.key[..16.min(job.key.len())]);
        let ok = std::fs::create_dir_all(&d).is_ok()
            && std::fs::write(d.join("deck.sp"), &job.deck).is_ok()
            && std::fs::write(d.join("commands.txt"), cmds.join("\n") + "\n").is_ok()
            && std::fs::write(d.join("ngspice.log"), log.join("\n") + "\n" + err + "\n").is_ok();
        ok.then(|| d.to_string_lossy().into_owned())
    }
}

/// The worker's main loop: a hello line, then one result line for each job line.
pub fn serve(dir: &Path) -> Result<()> {
    let kit = Kit::locate()?;
    let mut w = Worker::start(dir, &kit)?;
    let stdout = std::io::stdout();
    let mut out = stdout.lock();
    let hello = Hello { ngspice_version: w.version()? };
    writeln!(out, "{}", serde_json::to_string(&hello)?)?;
    out.flush()?;
    let stdin = std::io::stdin();
    for line in stdin.lock().lines() {
        let line = line?;
        if line.trim().is_empty() {
            continue;
        }
        let job: Job = serde_json::from_str(&line).with_context(|| format!("worker got a garbled job line: {line:.80}"))?;
        let r = w.run(&job);
        let ending = w.ng.exit_requested();
        if ending {
            // Say so and close stdin before the last answer: the parent then finds this worker
            // dead when it sends the next job, reads why, and sends that job to a new worker.
            eprintln!("vicorner: ngspice asked to exit; worker ends");
            // SAFETY: fd 0 is not used again; the process ends after this answer.
            drop(unsafe { std::os::fd::OwnedFd::from_raw_fd(0) });
        }
        writeln!(out, "{}", serde_json::to_string(&r)?)?;
        out.flush()?;
        if ending {
            std::process::exit(1);
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn th() -> Thresholds {
        crate::measure::tests_thresholds()
    }

    #[test]
    fn window_rule_and_its_bounds() {
        let p = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.6, load_pf: 0.0 };
        let w = Window::of(&p, &th(), 0);
        assert!((w.ramp - 1.0).abs() < 1e-12);
        assert!((w.settle - 2.1).abs() < 1e-12);
        assert!((Window::of(&SimPoint { load_pf: 0.1, ..p }, &th(), 0).settle - 6.1).abs() < 1e-12);
        assert!((w.tmax - 0.01).abs() < 1e-12);
        assert!((Window::of(&p, &th(), 2).settle - 8.4).abs() < 1e-12);
        // tmax just inside and just past each bound of its clamp
        let tm = |s: f64| Window::of(&SimPoint { slew_ns: s, ..p }, &th(), 0).tmax;
        assert_eq!(tm(0.0249), 0.0005);
        assert!((tm(0.0251) - 0.0251 / 50.0).abs() < 1e-15 && tm(0.0251) > 0.0005);
        assert!(tm(0.499) < 0.010 && tm(0.501) == 0.010);
    }

    #[test]
    fn sweep_commands_name_the_point() {
        let b = ArcBench {
            input_node: "a".into(),
            output_node: "x".into(),
            side: vec![("vs_b".into(), true), ("vs_c".into(), false)],
            out_edge_on_rise: Edge::Rise,
        };
        let p = SimPoint { temp_c: -40.0, vdd: 1.35, slew_ns: 0.0186, load_pf: 0.001 };
        let c = sweep_commands(&b, &p, &Window::of(&p, &th(), 0));
        assert_eq!(c[0], "option temp=-4.000000000e1");
        assert!(c[2].starts_with("alter vs_b dc=1.35"));
        assert_eq!(c[3], "alter vs_c dc=0");
        assert!(c.last().unwrap().starts_with("tran "));
    }
}
