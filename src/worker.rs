//! The worker process (`vicorner worker --dir build/runs/wN`): one libngspice, one run folder.
//!
//! It copies the kit's `.spiceinit` into its folder, sets PDK=ihp-sg13g2 and changes into the
//! folder before loading libngspice (which reads `.spiceinit` from there), then sets
//! `num_threads=1`. The parent writes one job a line (JSON) on stdin; the worker answers one
//! result a line on stdout. It keeps the circuit loaded while consecutive jobs bring the same
//! deck, and sets each point with `option` and `alter` (temperature, error control, supply,
//! side levels, ramp, load). Each input edge is a transient of its own, which starts from the
//! DC operating point of its initial input state.

use crate::kit::Kit;
use crate::liberty::Thresholds;
use crate::measure::{self, Edge, EdgeError};
use crate::ngspice::NgSpice;
use anyhow::{Context, Result, bail};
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
    /// Output edge that follows the input's rise.
    pub out_edge_on_rise: Edge,
}

impl ArcBench {
    /// Output edge that follows input edge `in_edge`.
    pub fn out_edge(&self, in_edge: Edge) -> Edge {
        if in_edge == Edge::Rise { self.out_edge_on_rise } else { self.out_edge_on_rise.other() }
    }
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
    /// Window rule of the transient (plan::point_job gives WINDOW_RULE).
    pub rule: WindowRule,
}

/// Values measured at one point, ns and pF. Edges are named by the output's edge.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct ArcValues {
    pub cell_rise: f64,
    pub rise_transition: f64,
    pub cell_fall: f64,
    pub fall_transition: f64,
    /// Charge into the related pin over its rising edge's whole window, over the supply (pF):
    /// the charge of the full swing.
    pub rise_capacitance: f64,
    /// The same over its falling edge (pF).
    pub fall_capacitance: f64,
    /// Charge into the related pin from the start of its rising ramp until the ramp reaches
    /// the input delay threshold, over the voltage it has swung by then (pF).
    pub rise_capacitance_to_threshold: f64,
    /// The same over its falling edge (pF).
    pub fall_capacitance_to_threshold: f64,
    /// Internal energy of the output's rising edge (fJ): the supply's energy over the edge
    /// less the leakage of the start and end states and less the charge the supply puts on
    /// the load times the supply.
    pub rise_energy: f64,
    /// The same of the output's falling edge (fJ), where the supply charges no load.
    pub fall_energy: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct JobResult {
    pub key: String,
    pub values: Option<ArcValues>,
    pub error: Option<String>,
    /// Folder holding the deck, commands and log of a failed run.
    pub kept: Option<String>,
    /// CPU seconds (user and system) the worker spent on the job, retries included.
    #[serde(default)]
    pub cpu_s: f64,
    /// Time points of the job's transients, retries included.
    #[serde(default)]
    pub time_points: u64,
    /// Settle doublings of the try that gave each edge's result, input rising then falling.
    #[serde(default)]
    pub settle_doublings: [u32; 2],
    /// Whether the try that gave each edge's result took a quarter of the step.
    #[serde(default)]
    pub finer_step: [bool; 2],
    /// End of each edge's transient (ns), input rising then falling.
    #[serde(default)]
    pub end_ns: [f64; 2],
    /// Times (ns) to which each edge's run went on after its first stop because a current had
    /// not settled; the window's end where no stop was set.
    #[serde(default)]
    pub went_on_to_ns: [Vec<f64>; 2],
}

impl JobResult {
    /// Transients run again with a doubled window because the output had not settled.
    pub fn reruns_to_settle(&self) -> u32 {
        self.settle_doublings.iter().sum()
    }
    /// Whether any edge was run again, to settle or with a finer step.
    pub fn retried(&self) -> bool {
        self.reruns_to_settle() > 0 || self.finer_step.iter().any(|&f| f)
    }
    /// The windows of the tries that gave each edge's result.
    pub fn windows(&self, job: &Job) -> [Window; 2] {
        [0, 1].map(|k| Window::of_try(job, self.settle_doublings[k], self.finer_step[k]))
    }
}

/// The first line a worker prints: who it is.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Hello {
    pub ngspice_version: String,
}

/// Transient window and step of one edge of a point (times in ns).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    /// Start of the input ramp.
    pub t0: f64,
    /// Full ramp time, rail to rail: transition / (slew_upper - slew_lower).
    pub ramp: f64,
    /// Time allowed after the ramp for the output to settle.
    pub settle: f64,
    /// Largest time step.
    pub tmax: f64,
}

/// Integration method of the transient (ngspice option `method`).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Method {
    Trap,
    Gear,
}

impl std::fmt::Display for Method {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(match self {
            Method::Trap => "trap",
            Method::Gear => "gear",
        })
    }
}

/// How an edge's window, largest step, error control and crossings follow from its input
/// transition and load.
///
/// settle = settle_base_ns + settle_ramps x ramp + settle_ns_per_pf x load, doubled on each
/// retry; the expected output edge is edge_transitions x transition + edge_ns_per_pf x load,
/// and the largest step is that edge over step_divisor, held within step_least_ps and
/// step_greatest_ps. reltol, trtol and method are ngspice's options of those names, and
/// crossing_order is the order of the polynomial that finds an output crossing.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct WindowRule {
    pub settle_base_ns: f64,
    pub settle_ramps: f64,
    pub settle_ns_per_pf: f64,
    pub edge_transitions: f64,
    pub edge_ns_per_pf: f64,
    pub step_divisor: f64,
    pub step_least_ps: f64,
    pub step_greatest_ps: f64,
    pub reltol: f64,
    pub trtol: f64,
    pub method: Method,
    pub crossing_order: usize,
    /// Share of the supply within which the output must be of its final DC level, after the
    /// input ramp, for the transient to stop; 0 runs every transient to the window's end.
    #[serde(default)]
    pub stop_fraction: f64,
    /// Energy (fJ) the supply may still owe at the stop: the output's share shrinks to half of
    /// it over the load's C V^2 where that is smaller; 0 leaves it as stop_fraction.
    #[serde(default)]
    pub stop_energy_fj: f64,
    /// Share of the related pin's charge that may still be owed at the stop; past it, or past
    /// stop_energy_fj of the supply's energy, the run goes on. 0 checks neither.
    #[serde(default)]
    pub stop_charge_share: f64,
}

impl std::fmt::Display for WindowRule {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let t = self.terms();
        write!(
            f,
            "settle {} ns + {} ramps + {} ns/pF, step ({} x transition + {} ns/pF x load) / {} within {}..{} ps, reltol {} trtol {} {}, crossings of order {}",
            t[0], t[1], t[2], t[3], t[4], t[5], t[6], t[7], t[8], t[9], self.method, self.crossing_order
        )?;
        if self.stop_fraction > 0.0 {
            write!(f, ", stop with the output within {} of the supply", self.stop_fraction)?;
            if self.stop_energy_fj > 0.0 {
                write!(f, " or {} fJ of C V^2", self.stop_energy_fj)?;
            }
            if self.stop_charge_share > 0.0 {
                write!(f, ", going on while the pin owes more than {} of its charge or the supply more than {} fJ", self.stop_charge_share, self.stop_energy_fj)?;
            }
            Ok(())
        } else {
            write!(f, ", to the window's end")
        }
    }
}

/// The rule every run uses, chosen by `vicorner study-measurement` (report "Measurement study").
pub const WINDOW_RULE: WindowRule = WindowRule {
    settle_base_ns: 0.3,
    settle_ramps: 0.0,
    settle_ns_per_pf: 60.0,
    edge_transitions: 0.02,
    edge_ns_per_pf: 4.0,
    step_divisor: 5.0,
    step_least_ps: 1.0,
    step_greatest_ps: 1000.0,
    reltol: 1e-5,
    trtol: 1.0,
    method: Method::Trap,
    crossing_order: 2,
    stop_fraction: 0.0,
    stop_energy_fj: 0.0,
    stop_charge_share: 0.0,
};

/// Retries with a doubled settle time before a point fails as not settled.
pub const SETTLE_RETRIES: u32 = 3;

impl WindowRule {
    /// Every number, in the order the struct declares them.
    fn terms(&self) -> [f64; 13] {
        [
            self.settle_base_ns,
            self.settle_ramps,
            self.settle_ns_per_pf,
            self.edge_transitions,
            self.edge_ns_per_pf,
            self.step_divisor,
            self.step_least_ps,
            self.step_greatest_ps,
            self.reltol,
            self.trtol,
            self.stop_fraction,
            self.stop_energy_fj,
            self.stop_charge_share,
        ]
    }

    /// A rule must have positive steps in order, a positive divisor and no negative settle term.
    pub fn check(&self) -> Result<()> {
        let finite = self.terms().iter().all(|x| x.is_finite());
        if !finite {
            bail!("window rule has a non-finite term: {self:?}");
        }
        if self.settle_base_ns < 0.0 || self.settle_ramps < 0.0 || self.settle_ns_per_pf < 0.0 || self.edge_transitions < 0.0 || self.edge_ns_per_pf < 0.0 {
            bail!("window rule has a negative settle or edge term: {self:?}");
        }
        if self.settle_base_ns + self.settle_ramps == 0.0 {
            bail!("window rule gives no settle time at zero load: {self:?}");
        }
        if !(self.step_divisor > 0.0 && self.step_least_ps > 0.0 && self.step_least_ps <= self.step_greatest_ps) {
            bail!("window rule needs a positive divisor and 0 < least step <= greatest step: {self:?}");
        }
        if !(self.reltol > 0.0 && self.reltol <= 0.01 && self.trtol >= 1.0) {
            bail!("window rule needs 0 < reltol <= 0.01 and trtol >= 1: {self:?}");
        }
        if !(1..=3).contains(&self.crossing_order) {
            bail!("window rule's crossing order must be 1, 2 or 3: {self:?}");
        }
        if !(0.0..=0.1).contains(&self.stop_fraction) || !(0.0..=0.1).contains(&self.stop_charge_share) || self.stop_energy_fj < 0.0 {
            bail!("window rule needs stop shares within 0..0.1 and no negative stop energy: {self:?}");
        }
        if self.stop_fraction == 0.0 && (self.stop_energy_fj > 0.0 || self.stop_charge_share > 0.0) {
            bail!("window rule sets stop bounds but no stop share: {self:?}");
        }
        if self.stop_charge_share > 0.0 && self.stop_energy_fj == 0.0 {
            bail!("window rule checks the currents at the stop but gives no stop energy: {self:?}");
        }
        Ok(())
    }
}

impl Window {
    /// The window of a point under `rule`, its settle time doubled `attempt` times. The ramp is
    /// transition / 0.6 for 20-80 % thresholds.
    pub fn of(p: &SimPoint, th: &Thresholds, rule: &WindowRule, attempt: u32) -> Window {
        let span = (th.slew_upper_threshold_pct_rise - th.slew_lower_threshold_pct_rise) / 100.0;
        let ramp = p.slew_ns / span;
        let settle = (rule.settle_base_ns + rule.settle_ramps * ramp + rule.settle_ns_per_pf * p.load_pf) * f64::powi(2.0, attempt as i32);
        let edge = rule.edge_transitions * p.slew_ns + rule.edge_ns_per_pf * p.load_pf;
        let tmax = (edge / rule.step_divisor).clamp(rule.step_least_ps * 1e-3, rule.step_greatest_ps * 1e-3);
        Window { t0: 0.05, ramp, settle, tmax }
    }
    /// The window of one edge's try: `attempt` doublings of the settle time, and a quarter of
    /// the step when `finer`.
    pub fn of_try(job: &Job, attempt: u32, finer: bool) -> Window {
        let mut w = Window::of(&job.point, &job.thresholds, &job.rule, attempt);
        if finer {
            w.tmax /= 4.0;
        }
        w
    }
    /// End of the transient.
    pub fn stop(&self) -> f64 {
        self.t0 + self.ramp + self.settle
    }
}

fn g(x: f64) -> String {
    // enough digits that a point's commands name it exactly
    format!("{x:.9e}")
}

/// The commands that set a point: temperature, error control, supply, side levels and load.
pub fn point_commands(b: &ArcBench, p: &SimPoint, rule: &WindowRule) -> Vec<String> {
    let mut c = vec![
        format!("option temp={}", g(p.temp_c)),
        format!("option reltol={} trtol={} method={}", g(rule.reltol), g(rule.trtol), rule.method),
        format!("alter vdd dc={}", g(p.vdd)),
    ];
    for (name, high) in &b.side {
        c.push(format!("alter {} dc={}", name, if *high { g(p.vdd) } else { "0".into() }));
    }
    c.push(format!("alter cload c={}", g(p.load_pf * 1e-12)));
    c
}

/// Levels of the input edge `in_edge`: where the related pin starts and ends (V).
fn input_levels(p: &SimPoint, in_edge: Edge) -> (String, String) {
    match in_edge {
        Edge::Rise => ("0".to_string(), g(p.vdd)),
        Edge::Fall => (g(p.vdd), "0".to_string()),
    }
}

/// The commands that find the DC state an edge settles to: the related pin held at its final
/// level, then an operating point.
pub fn end_state_commands(p: &SimPoint, in_edge: Edge) -> Vec<String> {
    let (_, to) = input_levels(p, in_edge);
    vec![format!("alter @vin[pwl] = [ 0 {to} 1e-9 {to} ]"), "op".to_string()]
}

/// The input ramp of edge `in_edge` from the DC operating point of its starting level, and the
/// transient over window `w`.
pub fn edge_commands(p: &SimPoint, w: &Window, in_edge: Edge) -> Vec<String> {
    // Numbers in SI units with no scale suffix: ngspice reads "1.0e-3p" as 1e-3.
    let ns = 1e-9;
    let (from, to) = input_levels(p, in_edge);
    vec![
        format!("alter @vin[pwl] = [ 0 {from} {} {from} {} {to} ]", g(w.t0 * ns), g((w.t0 + w.ramp) * ns)),
        format!("tran {} {} 0 {}", g(w.tmax * ns), g(w.stop() * ns), g(w.tmax * ns)),
    ]
}

/// Every command of one edge in order, but the stop line. The cache key is made of these,
/// and a rule that does not stop runs them without the end state's operating point.
pub fn sweep_commands(b: &ArcBench, p: &SimPoint, w: &Window, rule: &WindowRule, in_edge: Edge) -> Vec<String> {
    let mut c = point_commands(b, p, rule);
    c.extend(end_state_commands(p, in_edge));
    c.extend(edge_commands(p, w, in_edge));
    c
}

/// The DC state an edge settles to: output (V), supply and related-pin currents (A, into
/// each source's + terminal).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EndState {
    pub vout: f64,
    pub i_vdd: f64,
    pub i_in: f64,
}

/// Share of the supply within which the output must be of its end state for the run to stop:
/// the rule's share, or less where the load's C V^2 times it would pass half the rule's
/// energy (the other half is left to what the rest of the cell still owes).
pub fn stop_share(rule: &WindowRule, p: &SimPoint) -> f64 {
    let cv2_fj = p.load_pf * p.vdd * p.vdd * 1e3;
    if rule.stop_energy_fj > 0.0 && cv2_fj > 0.0 { rule.stop_fraction.min(0.5 * rule.stop_energy_fj / cv2_fj) } else { rule.stop_fraction }
}

/// Output level (V) past which edge `in_edge` may stop: `share` of the supply short of the end
/// state's output, on the side it comes from.
pub fn stop_level(b: &ArcBench, p: &SimPoint, in_edge: Edge, end_vout: f64, share: f64) -> f64 {
    match b.out_edge(in_edge) {
        Edge::Rise => end_vout - share * p.vdd,
        Edge::Fall => end_vout + share * p.vdd,
    }
}

/// The stop line of an edge: after the input ramp, with the output past `level` (a number or
/// a `$&` vector of a control script).
pub fn stop_line(b: &ArcBench, w: &Window, in_edge: Edge, level: &str) -> String {
    let sense = if b.out_edge(in_edge) == Edge::Rise { ">" } else { "<" };
    format!("stop when time > {} when v({}) {sense} {level}", g((w.t0 + w.ramp) * 1e-9), b.output_node)
}

/// What a run still owes at its last time point: the share of the related pin's charge and
/// the supply's energy (fJ) that the currents would carry on the way to the end state.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Owed {
    pub charge_share: f64,
    pub energy_fj: f64,
}

/// Time points of each of the two last stretches of a run whose mean currents tell what it
/// still owes.
pub const TAIL_POINTS: usize = 4;

/// What a current owes at the run's last time point, about its end state's value `dc`: its
/// mean over the last stretch (its trapezoid there, which the trapezoidal rule's alternation
/// from point to point leaves exact) times its time constant from the means of the last two
/// stretches; a current that does not decay towards `dc` over them takes the time since the
/// ramp's end instead.
pub fn owed_charge(t: &[f64], i: &[f64], dc: f64, ramp_end_s: f64) -> Result<f64> {
    let n = t.len();
    let k = TAIL_POINTS;
    if n < 2 * k + 1 || i.len() != n {
        bail!("a run of {n} time points is too short, or its current has {} values, to tell what it owes", i.len());
    }
    let (a, b, c) = (n - 1 - 2 * k, n - 1 - k, n - 1);
    let mean = |from: usize, to: usize| -> Result<f64> { Ok(measure::charge(t, i, t[from], t[to])? / (t[to] - t[from]) - dc) };
    let (first, last) = (mean(a, b)?, mean(b, c)?);
    let since_ramp = (t[c] - ramp_end_s).max(0.0);
    let ratio = first / last;
    let tau = if ratio.is_finite() && ratio > 1.0 { 0.5 * (t[c] - t[a]) / ratio.ln() } else { since_ramp };
    Ok(last.abs() * tau)
}

/// What a run owes at its last time point: the share of the related pin's charge so far, and
/// the supply's energy (fJ), that its currents would still carry to the end state.
pub fn owed(t: &[f64], i_in: &[f64], i_vdd: &[f64], end: &EndState, vdd: f64, w: &Window) -> Result<Owed> {
    let ramp_end = (w.t0 + w.ramp) * 1e-9;
    let charge = measure::charge(t, i_in, w.t0 * 1e-9, t[t.len() - 1])?;
    let pin = owed_charge(t, i_in, end.i_in, ramp_end)?;
    let charge_share = if charge != 0.0 { pin / charge.abs() } else { f64::INFINITY };
    let energy_fj = vdd * owed_charge(t, i_vdd, end.i_vdd, ramp_end)? * 1e15;
    Ok(Owed { charge_share, energy_fj })
}

/// Whether a run may end with what it owes under `rule`.
pub fn settled(o: &Owed, rule: &WindowRule) -> bool {
    rule.stop_charge_share == 0.0 || (o.charge_share <= rule.stop_charge_share && o.energy_fj <= rule.stop_energy_fj)
}

/// Time (s) to which a stopped run goes on: twice as long after the ramp's start as it has
/// run, within the window's end.
pub fn go_on_to(last_s: f64, w: &Window) -> f64 {
    let t0 = w.t0 * 1e-9;
    (last_s + (last_s - t0)).min(w.stop() * 1e-9)
}

/// What an edge's run gives of its supply: the supply's energy (J) from the ramp's start to
/// the run's end, the run's end (s), and the state it started from (its DC operating point).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Supply {
    pub energy_j: f64,
    pub end_s: f64,
    pub start: EndState,
}

/// The supply's part of an edge's run from its vectors (A into each source's + terminal).
pub fn supply(t: &[f64], i_vdd: &[f64], i_in: &[f64], vout: &[f64], p: &SimPoint, w: &Window) -> Result<Supply> {
    let end_s = t[t.len() - 1];
    let energy_j = -p.vdd * measure::charge(t, i_vdd, w.t0 * 1e-9, end_s)?;
    Ok(Supply { energy_j, end_s, start: EndState { vout: vout[0], i_vdd: i_vdd[0], i_in: i_in[0] } })
}

/// Internal energy (fJ) of an edge: the supply's energy, less the start state's leakage until
/// the input's 50 % point and the end state's after it (each the supply's power at its DC
/// operating point), less the supply's charge on the load (C x output swing) times the supply
/// where the output rises. The end state of one edge of a point is the start of the other.
pub fn internal_energy(s: &Supply, end: &EndState, b: &ArcBench, p: &SimPoint, w: &Window, in_edge: Edge) -> f64 {
    let ns = 1e-9;
    let (t0, t_mid) = (w.t0 * ns, (w.t0 + 0.5 * w.ramp) * ns);
    let (p_start, p_end) = (-p.vdd * s.start.i_vdd, -p.vdd * end.i_vdd);
    let leakage = p_start * (t_mid - t0) + p_end * (s.end_s - t_mid);
    let load = if b.out_edge(in_edge) == Edge::Rise { p.load_pf * 1e-12 * (end.vout - s.start.vout) * p.vdd } else { 0.0 };
    (s.energy_j - leakage - load) * 1e15
}

/// The internal energies of a point's two edges, input rising then falling, each ending in the
/// state the other starts from.
pub fn internal_energies(supplies: &[Supply; 2], b: &ArcBench, p: &SimPoint, windows: &[Window; 2]) -> [f64; 2] {
    [0, 1].map(|k| internal_energy(&supplies[k], &supplies[1 - k].start, b, p, &windows[k], INPUT_EDGES[k]))
}

/// Files the standalone deck writes the related pin's and the supply's currents into (ASCII
/// rawfiles), input rising then falling.
pub const STANDALONE_RAW: [&str; 2] = ["current_rise.raw", "current_fall.raw"];

/// Input edges in the order a point runs them.
pub const INPUT_EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

fn word(e: Edge) -> &'static str {
    if e == Edge::Rise { "rise" } else { "fall" }
}

/// A job as a deck for the ngspice command line (`ngspice -b`): the rendered bench, then a
/// `.control` block with one thread and, for each input edge, the commands of its window with
/// the stop line on the deck's own operating point of the end state, the worker's later stops
/// (`went_on_to_ns`) replayed with `resume`, `meas` lines for the output edge's delay and
/// transition, the run's end printed, and the output and the currents of VIN and VDD written
/// to its STANDALONE_RAW.
pub fn standalone_deck(job: &Job, windows: &[Window; 2], went_on_to_ns: &[Vec<f64>; 2]) -> String {
    let b = &job.bench;
    let (p, th, rule) = (&job.point, &job.thresholds, &job.rule);
    let mut d: Vec<String> = job.deck.lines().filter(|l| !l.trim().eq_ignore_ascii_case(".end")).map(String::from).collect();
    d.push(".control".into());
    d.push("set num_threads=1".into());
    d.push("set filetype=ascii".into());
    let (vin, vout) = (format!("v({})", b.input_node), format!("v({})", b.output_node));
    for (k, inp) in INPUT_EDGES.into_iter().enumerate() {
        let (e, w) = (word(inp), &windows[k]);
        d.extend(point_commands(b, p, rule));
        d.push("delete all".into());
        if rule.stop_fraction > 0.0 {
            d.extend(end_state_commands(p, inp));
            let offset = stop_level(b, p, inp, 0.0, stop_share(rule, p));
            d.push(format!("let sa_{e}_level = {vout} + {}", g(offset)));
            d.push(stop_line(b, w, inp, &format!("$&sa_{e}_level")));
        }
        d.extend(edge_commands(p, w, inp));
        for &t in &went_on_to_ns[k] {
            d.push("delete all".into());
            if t < w.stop() * (1.0 - 1e-9) {
                d.push(format!("stop when time > {}", g(t * 1e-9)));
            }
            d.push("resume".into());
        }
        let out = b.out_edge(inp);
        let in_pct = if inp == Edge::Rise { th.input_threshold_pct_rise } else { th.input_threshold_pct_fall };
        let (out_pct, lo, hi) = match out {
            Edge::Rise => (th.output_threshold_pct_rise, th.slew_lower_threshold_pct_rise, th.slew_upper_threshold_pct_rise),
            Edge::Fall => (th.output_threshold_pct_fall, th.slew_lower_threshold_pct_fall, th.slew_upper_threshold_pct_fall),
        };
        let v = |pct: f64| g(p.vdd * pct / 100.0);
        d.push(format!("meas tran sa_cell_{o} trig {vin} val={} {i}=1 targ {vout} val={} {o}=1", v(in_pct), v(out_pct), i = word(inp), o = word(out)));
        let (first, last) = if out == Edge::Rise { (lo, hi) } else { (hi, lo) };
        d.push(format!("meas tran sa_{o}_transition trig {vout} val={} {o}=1 targ {vout} val={} {o}=1", v(first), v(last), o = word(out)));
        d.push(format!("let sa_{e}_end = time[length(time) - 1]"));
        d.push(format!("print sa_{e}_end"));
        // Take the charge from the rawfile: meas integ missed 1.1 % of a 31 ps ramp's charge
        // that the trapezoid over the same time points keeps.
        d.push(format!("write {} {vout} i(vin) i(vdd)", STANDALONE_RAW[k]));
        d.push("delete all".into());
    }
    d.push(".endc".into());
    d.push(".end".into());
    d.join("\n") + "\n"
}

/// Columns of an ASCII rawfile of one real plot: names and values, the scale (time) first.
pub fn read_ascii_raw(text: &str) -> Result<(Vec<String>, Vec<Vec<f64>>)> {
    let mut lines = text.lines();
    let mut count: Option<usize> = None;
    for l in lines.by_ref() {
        if let Some(n) = l.strip_prefix("No. Variables:") {
            count = Some(n.trim().parse().with_context(|| format!("garbled rawfile line: {l}"))?);
        }
        if l.trim() == "Variables:" {
            break;
        }
    }
    let n = count.context("rawfile gives no variable count")?;
    let mut names = Vec::new();
    for _ in 0..n {
        let l = lines.next().context("rawfile ends inside its variables")?;
        names.push(l.split_whitespace().nth(1).context("garbled rawfile variable line")?.to_string());
    }
    if lines.next().map(str::trim) != Some("Values:") {
        bail!("rawfile has no Values: after its variables (binary or complex file?)");
    }
    let tokens: Vec<&str> = lines.flat_map(str::split_whitespace).collect();
    if tokens.is_empty() || tokens.len() % (n + 1) != 0 {
        bail!("rawfile holds {} values, not a whole number of points of {} variables", tokens.len(), n);
    }
    let mut cols = vec![Vec::with_capacity(tokens.len() / (n + 1)); n];
    for point in tokens.chunks(n + 1) {
        for (c, x) in cols.iter_mut().zip(&point[1..]) {
            c.push(x.parse::<f64>().with_context(|| format!("unparsed rawfile value {x}"))?);
        }
    }
    Ok((names, cols))
}

/// Values of a standalone run (standalone_deck) and the end of each edge's run (ns):
/// delays and transitions from the `meas` lines ngspice printed, the end states from its
/// printed vectors, charges and energies from the currents in its two rawfiles. A missing or
/// unparsed line is an error.
pub fn read_standalone(text: &str, raws: &[String; 2], job: &Job, windows: &[Window; 2]) -> Result<(ArcValues, [f64; 2])> {
    let get = |name: &str| meas_value(text, name).with_context(|| format!("for {}", job.label));
    let (b, p) = (&job.bench, &job.point);
    let mut caps = [[0.0; 2]; 2];
    let mut supplies = Vec::new();
    let mut end_ns = [0.0; 2];
    for (k, inp) in INPUT_EDGES.into_iter().enumerate() {
        let (names, cols) = read_ascii_raw(&raws[k]).with_context(|| format!("standalone rawfile {}", STANDALONE_RAW[k]))?;
        let want = [format!("v({})", b.output_node), "i(vin)".to_string(), "i(vdd)".to_string()];
        let named = names.len() == 4 && names[0] == "time" && names[1..].iter().zip(&want).all(|(n, w)| n.eq_ignore_ascii_case(w) || n.eq_ignore_ascii_case(&w.replace("v(", "").replace(')', "")));
        if !named {
            bail!("standalone rawfile {} holds {names:?}, not time, {}", STANDALONE_RAW[k], want.join(", "));
        }
        caps[k] = input_charges(&cols[0], &cols[2], p.vdd, &windows[k], &job.thresholds, inp)?;
        supplies.push(supply(&cols[0], &cols[3], &cols[2], &cols[1], p, &windows[k])?);
        end_ns[k] = get(&format!("sa_{}_end", word(inp)))? / 1e-9;
    }
    let energy = internal_energies(&[supplies[0], supplies[1]], b, p, windows);
    let (ns, derate) = (1e-9, job.thresholds.slew_derate_from_library);
    let (rise_energy, fall_energy) = if b.out_edge_on_rise == Edge::Rise { (energy[0], energy[1]) } else { (energy[1], energy[0]) };
    let values = ArcValues {
        cell_rise: get("sa_cell_rise")? / ns,
        rise_transition: get("sa_rise_transition")? * derate / ns,
        cell_fall: get("sa_cell_fall")? / ns,
        fall_transition: get("sa_fall_transition")? * derate / ns,
        rise_capacitance: caps[0][0],
        fall_capacitance: caps[1][0],
        rise_capacitance_to_threshold: caps[0][1],
        fall_capacitance_to_threshold: caps[1][1],
        rise_energy,
        fall_energy,
    };
    Ok((values, end_ns))
}

/// The value of `meas` result `name` in ngspice's output (the number after `name =`); a missing
/// or unparsed line is an error.
pub fn meas_value(text: &str, name: &str) -> Result<f64> {
    let line = text
        .lines()
        .find(|l| l.split_whitespace().next() == Some(name) && l.contains('='))
        .with_context(|| format!("ngspice printed no {name}"))?;
    let value = line.split('=').nth(1).and_then(|x| x.split_whitespace().next()).unwrap_or("");
    value.parse::<f64>().with_context(|| format!("unparsed {name} line from ngspice: {line}"))
}

/// Reads the output edge that follows input edge `in_edge` in its own transient, which ran
/// to its last time point: delay and transition (s), with output crossings of polynomial
/// `order`. The output must end within `settle_share` of the supply of its rail.
pub fn measure_single_edge(
    t: &[f64],
    vin: &[f64],
    vout: &[f64],
    b: &ArcBench,
    vdd: f64,
    th: &Thresholds,
    in_edge: Edge,
    settle_share: f64,
    order: usize,
) -> std::result::Result<measure::EdgeTiming, EdgeError> {
    let end = t.last().copied().unwrap_or(0.0);
    measure::measure_edge(t, vin, vout, vdd, th, in_edge, b.out_edge(in_edge), 0.0, end, settle_share, order)
}

/// What one edge gives: its timing, its charges (full swing, then to the threshold) and its
/// supply's part.
#[derive(Debug, Clone, Copy)]
pub struct EdgeValues {
    pub timing: measure::EdgeTiming,
    pub charges: [f64; 2],
    pub supply: Supply,
}

/// The values of a point from its two edges, input rising then falling, and their windows.
pub fn arc_values(b: &ArcBench, p: &SimPoint, windows: &[Window; 2], edges: [EdgeValues; 2]) -> ArcValues {
    let ns = 1e-9;
    let energy = internal_energies(&[edges[0].supply, edges[1].supply], b, p, windows);
    let [on_rise, on_fall] = edges;
    let (rise_energy, fall_energy) = if b.out_edge_on_rise == Edge::Rise { (energy[0], energy[1]) } else { (energy[1], energy[0]) };
    let (rise, fall) = match b.out_edge_on_rise {
        Edge::Rise => (on_rise, on_fall),
        Edge::Fall => (on_fall, on_rise),
    };
    ArcValues {
        cell_rise: rise.timing.delay / ns,
        rise_transition: rise.timing.transition / ns,
        cell_fall: fall.timing.delay / ns,
        fall_transition: fall.timing.transition / ns,
        rise_capacitance: on_rise.charges[0],
        fall_capacitance: on_fall.charges[0],
        rise_capacitance_to_threshold: on_rise.charges[1],
        fall_capacitance_to_threshold: on_fall.charges[1],
        rise_energy,
        fall_energy,
    }
}

/// Charge into the related pin over the input edge `in_edge` of window `w`, each over the
/// voltage swung (pF): the full swing from the start of the ramp to the run's last time point,
/// then from the start of the ramp to the input delay threshold.
pub fn input_charges(t: &[f64], iin: &[f64], vdd: f64, w: &Window, th: &Thresholds, in_edge: Edge) -> Result<[f64; 2]> {
    let ns = 1e-9;
    let (t0, stop) = (w.t0 * ns, t.last().copied().unwrap_or(0.0));
    let share = match in_edge {
        Edge::Rise => th.input_threshold_pct_rise / 100.0,
        Edge::Fall => 1.0 - th.input_threshold_pct_fall / 100.0,
    };
    // The source's branch current flows into its + terminal: charging the pin draws it
    // negative on the rising ramp.
    let sign = if in_edge == Edge::Rise { -1.0 } else { 1.0 };
    let q = sign * measure::charge(t, iin, t0, stop)?;
    let q_thr = sign * measure::charge(t, iin, t0, t0 + share * w.ramp * ns)?;
    let pf = |q: f64, v: f64| q / v * 1e12;
    Ok([pf(q, vdd), pf(q_thr, share * vdd)])
}

/// The worker's state across jobs.
pub struct Worker {
    ng: NgSpice,
    dir: PathBuf,
    loaded_deck: Option<String>,
    /// Time points of the transients since the last job began.
    time_points: u64,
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
        Ok(Worker { ng, dir: std::env::current_dir()?, loaded_deck: None, time_points: 0 })
    }

    /// ngspice's version line, e.g. "ngspice-45".
    pub fn version(&self) -> Result<String> {
        self.ng.version()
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

    /// One try of one edge: the point, its end state's operating point, the stop line, the
    /// transient, and on a stop whose currents have not settled the run goes on (`resume`) to
    /// twice its length until they have or the window ends. `cmds` collects what was sent.
    fn run_once(&mut self, job: &Job, w: &Window, in_edge: Edge, cmds: &mut Vec<String>) -> Result<std::result::Result<(EdgeValues, f64, Vec<f64>), EdgeError>> {
        let (b, p, rule) = (&job.bench, &job.point, &job.rule);
        self.load(&job.deck)?;
        let mut send = |ng: &NgSpice, c: &str| -> Result<()> {
            cmds.push(c.to_string());
            ng.command(c)
        };
        for c in point_commands(b, p, rule) {
            send(&self.ng, &c)?;
        }

        // the state the edge settles to, which only a stopping rule needs before the run
        let stopping = rule.stop_fraction > 0.0;
        let share = stop_share(rule, p);
        send(&self.ng, "delete all")?;
        let end = if stopping {
            for c in end_state_commands(p, in_edge) {
                send(&self.ng, &c)?;
            }
            let first = |name: &str| -> Result<f64> { Ok(self.ng.vector(name)?[0]) };
            let end = EndState { vout: first(&b.output_node)?, i_vdd: first("vdd#branch")?, i_in: first("vin#branch")? };
            send(&self.ng, &stop_line(b, w, in_edge, &g(stop_level(b, p, in_edge, end.vout, share))))?;
            Some(end)
        } else {
            None
        };
        for c in edge_commands(p, w, in_edge) {
            send(&self.ng, &c)?;
        }

        // go on while a current is still flowing
        let window_end = w.stop() * 1e-9;
        let mut went_on = Vec::new();
        while let Some(end) = &end {
            let t = self.ng.vector("time")?;
            let last = t.last().copied().unwrap_or(0.0);
            if last >= window_end * (1.0 - 1e-9) {
                break;
            }
            let o = owed(&t, &self.ng.vector("vin#branch")?, &self.ng.vector("vdd#branch")?, end, p.vdd, w)?;
            if settled(&o, rule) {
                break;
            }
            let target = go_on_to(last, w);
            send(&self.ng, "delete all")?;
            if target < window_end * (1.0 - 1e-9) {
                send(&self.ng, &format!("stop when time > {}", g(target)))?;
            }
            send(&self.ng, "resume")?;
            went_on.push(target / 1e-9);
        }

        let t = self.ng.vector("time")?;
        self.time_points += t.len() as u64;
        let vin = self.ng.vector(&b.input_node)?;
        let vout = self.ng.vector(&b.output_node)?;
        let iin = self.ng.vector("vin#branch")?;
        let ivdd = self.ng.vector("vdd#branch")?;
        let (vdd, th) = (p.vdd, &job.thresholds);

        // a stopped output is within the share of its end state, which leakage may hold off its rail
        let rail = if b.out_edge(in_edge) == Edge::Rise { vdd } else { 0.0 };
        let settle_share = match &end {
            Some(end) => measure::SETTLE_TOLERANCE.max(1.01 * share + (end.vout - rail).abs() / vdd),
            None => measure::SETTLE_TOLERANCE,
        };
        let r = measure_single_edge(&t, &vin, &vout, b, vdd, th, in_edge, settle_share, rule.crossing_order).and_then(|timing| {
            let failed = |e: anyhow::Error| EdgeError::Failed(e.to_string());
            let charges = input_charges(&t, &iin, vdd, w, th, in_edge).map_err(failed)?;
            let supply = supply(&t, &ivdd, &iin, &vout, p, w).map_err(failed)?;
            Ok((EdgeValues { timing, charges, supply }, t.last().copied().unwrap_or(0.0) / 1e-9, went_on))
        });
        send(&self.ng, "delete all")?;
        send(&self.ng, "destroy all")?;
        Ok(r)
    }

    /// Runs one job, one transient an input edge: up to SETTLE_RETRIES longer windows when the
    /// output has not settled, then one retry with a quarter of the step for any other
    /// failure. A final failure keeps the deck, commands and log in the run folder and gives
    /// no value.
    pub fn run(&mut self, job: &Job) -> JobResult {
        let mut log_all: Vec<String> = Vec::new();
        self.time_points = 0;
        let mut doublings = [0u32; 2];
        let mut finer = [false; 2];
        let mut edges = Vec::new();
        let mut end_ns = [0.0; 2];
        let mut went_on_to_ns: [Vec<f64>; 2] = [Vec::new(), Vec::new()];
        for (k, in_edge) in INPUT_EDGES.into_iter().enumerate() {
            match self.run_edge(job, in_edge, &mut doublings[k], &mut finer[k], &mut log_all) {
                Ok((e, end, went_on)) => {
                    edges.push(e);
                    end_ns[k] = end;
                    went_on_to_ns[k] = went_on;
                }
                Err((err, cmds)) => {
                    self.loaded_deck = None;
                    let kept = self.keep_failure(job, &cmds, &log_all, &err);
                    return JobResult {
                        key: job.key.clone(),
                        values: None,
                        error: Some(format!("{}: {err}", job.label)),
                        kept,
                        cpu_s: 0.0,
                        time_points: self.time_points,
                        settle_doublings: doublings,
                        finer_step: finer,
                        end_ns,
                        went_on_to_ns,
                    };
                }
            }
        }
        JobResult {
            key: job.key.clone(),
            values: Some(arc_values(&job.bench, &job.point, &[0, 1].map(|k| Window::of_try(job, doublings[k], finer[k])), [edges[0], edges[1]])),
            error: None,
            kept: None,
            cpu_s: 0.0,
            time_points: self.time_points,
            settle_doublings: doublings,
            finer_step: finer,
            end_ns,
            went_on_to_ns,
        }
    }

    /// One input edge with its retries; on failure the reason and the last try's commands.
    fn run_edge(
        &mut self,
        job: &Job,
        in_edge: Edge,
        attempt: &mut u32,
        finer: &mut bool,
        log_all: &mut Vec<String>,
    ) -> std::result::Result<(EdgeValues, f64, Vec<f64>), (String, Vec<String>)> {
        loop {
            let w = Window::of_try(job, *attempt, *finer);
            let mut cmds = Vec::new();
            let r = self.run_once(job, &w, in_edge, &mut cmds);
            log_all.extend(self.ng.take_log());
            match r {
                Ok(Ok(v)) => return Ok(v),
                Ok(Err(EdgeError::NotSettled(m))) if *attempt < SETTLE_RETRIES => {
                    log_all.push(format!("vicorner: {m}; retrying with a doubled settle time"));
                    *attempt += 1;
                }
                Ok(Err(e)) if !*finer => {
                    log_all.push(format!("vicorner: {e}; retrying with a quarter of the step"));
                    *finer = true;
                }
                Err(e) if !*finer && !self.ng.exit_requested() => {
                    log_all.push(format!("vicorner: {e:#}; retrying with a quarter of the step"));
                    self.reset();
                    *finer = true;
                }
                Ok(Err(e)) => return Err((e.to_string(), cmds)),
                Err(e) => {
                    if cmds.is_empty() {
                        cmds = sweep_commands(&job.bench, &job.point, &w, &job.rule, in_edge);
                    }
                    return Err((format!("{e:#}"), cmds));
                }
            }
        }
    }

    /// Forgets the loaded circuit and clears any stop and plot a failed try left.
    fn reset(&mut self) {
        self.loaded_deck = None;
        self.ng.command("delete all").ok();
        self.ng.command("destroy all").ok();
        self.ng.take_log();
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

/// User and system CPU seconds of this process (RUSAGE_SELF) or of its waited-for children
/// (RUSAGE_CHILDREN).
pub fn cpu_seconds(who: libc::c_int) -> Result<f64> {
    // SAFETY: getrusage writes one rusage into the zeroed struct it is given.
    let mut u: libc::rusage = unsafe { std::mem::zeroed() };
    if unsafe { libc::getrusage(who, &mut u) } != 0 {
        bail!("getrusage failed: {}", std::io::Error::last_os_error());
    }
    Ok(timeval_s(&u.ru_utime) + timeval_s(&u.ru_stime))
}

pub fn timeval_s(t: &libc::timeval) -> f64 {
    t.tv_sec as f64 + t.tv_usec as f64 * 1e-6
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
        let before = cpu_seconds(libc::RUSAGE_SELF)?;
        let mut r = w.run(&job);
        r.cpu_s = cpu_seconds(libc::RUSAGE_SELF)? - before;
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

    /// Source current, 0.1 ps apart, of an input whose capacitance (pF) is the first of `cap`
    /// on its ramp of window `w` until the ramp passes `split` of its swing and the second from
    /// there, for input edge `in_edge`.
    fn input_current(w: &Window, vdd: f64, cap: (f64, f64), split: f64, in_edge: Edge) -> (Vec<f64>, Vec<f64>) {
        let ns = 1e-9;
        let slope = vdd / (w.ramp * ns);
        let sign = if in_edge == Edge::Rise { -1.0 } else { 1.0 };
        let (mut t, mut i) = (Vec::new(), Vec::new());
        let n = (w.stop() * 10000.0).round() as usize;
        for k in 0..=n {
            let x = k as f64 * 1e-13;
            let on_ramp = (x - w.t0 * ns) / (w.ramp * ns);
            let c = if (0.0..1.0).contains(&on_ramp) { if on_ramp < split { cap.0 } else { cap.1 } } else { 0.0 };
            t.push(x);
            i.push(sign * c * 1e-12 * slope);
        }
        (t, i)
    }

    #[test]
    fn input_charges_of_the_swing_and_to_the_threshold() {
        println!("input charges: rising and falling ramps, swing and threshold windows");
        let w = Window { t0: 0.05, ramp: 0.2, settle: 0.3, tmax: 0.001 };
        let vdd = 1.2;
        // 2 fF rising and 3 fF falling until the threshold, twice that beyond it
        for (edge, cap, want) in [(Edge::Rise, (0.002, 0.004), [0.003, 0.002]), (Edge::Fall, (0.003, 0.006), [0.0045, 0.003])] {
            let (t, i) = input_current(&w, vdd, cap, 0.5, edge);
            let c = input_charges(&t, &i, vdd, &w, &th(), edge).unwrap();
            for (k, (got, want)) in c.iter().zip(want).enumerate() {
                assert!((got - want).abs() < 1e-3 * want, "{edge:?} charge {k}: {got} pF against {want} pF");
            }
        }
        // thresholds at 30 % rising and 70 % falling: each window ends where its ramp does
        let mut th = th();
        th.input_threshold_pct_rise = 30.0;
        th.input_threshold_pct_fall = 70.0;
        for (edge, cap) in [(Edge::Rise, (0.002, 0.004)), (Edge::Fall, (0.003, 0.006))] {
            let (t, i) = input_current(&w, vdd, cap, 0.3, edge);
            let c = input_charges(&t, &i, vdd, &w, &th, edge).unwrap();
            assert!((c[1] - cap.0).abs() < 1e-3 * cap.0, "{edge:?} {c:?}");
        }
        // a current read with the other edge's sign comes out negative
        let (t, i) = input_current(&w, vdd, (0.002, 0.004), 0.5, Edge::Rise);
        assert!(input_charges(&t, &i, vdd, &w, &th, Edge::Fall).unwrap()[0] < 0.0);
        assert!(input_charges(&t[..10], &i[..10], vdd, &w, &th, Edge::Rise).is_err());
    }

    #[test]
    fn window_rule_and_its_bounds() {
        println!("window rule: ramp, settle terms, step clamps");
        let r = WindowRule {
            settle_base_ns: 0.1,
            settle_ramps: 2.0,
            settle_ns_per_pf: 40.0,
            edge_transitions: 1.0,
            edge_ns_per_pf: 4.0,
            step_divisor: 50.0,
            step_least_ps: 0.5,
            step_greatest_ps: 10.0,
            ..WINDOW_RULE
        };
        let p = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.6, load_pf: 0.0 };
        let w = Window::of(&p, &th(), &r, 0);
        assert!((w.ramp - 1.0).abs() < 1e-12);
        assert!((w.settle - 2.1).abs() < 1e-12);
        assert!((Window::of(&SimPoint { load_pf: 0.1, ..p }, &th(), &r, 0).settle - 6.1).abs() < 1e-12);
        assert!((w.tmax - 0.01).abs() < 1e-12);

        // least step: the edge over the divisor just past and just inside 0.5 ps
        let tm = |slew_ns: f64, load_pf: f64| Window::of(&SimPoint { slew_ns, load_pf, ..p }, &th(), &r, 0).tmax;
        assert_eq!(tm(0.0249, 0.0), 0.0005);
        assert!((tm(0.0251, 0.0) - 0.0251 / 50.0).abs() < 1e-15 && tm(0.0251, 0.0) > 0.0005);
        // greatest step: just inside and just past 10 ps
        assert!(tm(0.499, 0.0) < 0.010 && (tm(0.499, 0.0) - 0.499 / 50.0).abs() < 1e-15);
        assert_eq!(tm(0.501, 0.0), 0.010);
        // the load's share of the edge reaches the same clamps
        assert!((tm(0.0, 0.1249) - 0.4996 / 50.0).abs() < 1e-15);
        assert_eq!(tm(0.0, 0.1251), 0.010);
        assert_eq!(tm(0.0, 0.0062), 0.0005);
        assert!(tm(0.0, 0.0063) > 0.0005);
    }

    #[test]
    fn chosen_rule_just_inside_and_past_each_clamp() {
        println!("WINDOW_RULE: each clamp of the step by load and by transition, and the settle");
        let r = WINDOW_RULE;
        let p = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.0, load_pf: 0.0 };
        let (least, greatest) = (r.step_least_ps * 1e-3, r.step_greatest_ps * 1e-3);
        for bound in [least, greatest] {
            let edge = bound * r.step_divisor;
            let by_load = |f: f64| Window::of(&SimPoint { load_pf: edge / r.edge_ns_per_pf * f, ..p }, &th(), &r, 0).tmax;
            let by_slew = |f: f64| Window::of(&SimPoint { slew_ns: edge / r.edge_transitions * f, ..p }, &th(), &r, 0).tmax;
            let ways: [&dyn Fn(f64) -> f64; 2] = [&by_load, &by_slew];
            for tm in ways {
                let (below, above) = (tm(0.999), tm(1.001));
                if bound == least {
                    assert_eq!(below, least);
                    assert!(above > least && (above - 1.001 * least).abs() < 1e-12, "{above}");
                } else {
                    assert!(below < greatest && (below - 0.999 * greatest).abs() < 1e-12, "{below}");
                    assert_eq!(above, greatest);
                }
            }
        }
        let q = SimPoint { slew_ns: 0.6, load_pf: 0.1, ..p };
        let w = Window::of(&q, &th(), &r, 0);
        let expected = r.settle_base_ns + r.settle_ramps * 1.0 + r.settle_ns_per_pf * 0.1;
        assert!((w.settle - expected).abs() < 1e-12 && (w.ramp - 1.0).abs() < 1e-12);
    }

    #[test]
    fn retry_doubles_the_settle_time() {
        println!("retries: settle doubled, then a quarter of the step");
        let r = WINDOW_RULE;
        let p = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.6, load_pf: 0.1 };
        let first = Window::of(&p, &th(), &r, 0);
        for attempt in 1..=SETTLE_RETRIES {
            let w = Window::of(&p, &th(), &r, attempt);
            assert!((w.settle - first.settle * f64::powi(2.0, attempt as i32)).abs() < 1e-12);
            assert_eq!((w.ramp, w.tmax, w.t0), (first.ramp, first.tmax, first.t0));
        }
        let job = Job {
            key: "k".into(),
            label: "l".into(),
            deck: String::new(),
            bench: ArcBench { input_node: "a".into(), output_node: "x".into(), side: vec![], out_edge_on_rise: Edge::Rise },
            point: p,
            thresholds: th(),
            rule: r,
        };
        let w = Window::of_try(&job, 1, true);
        assert!((w.settle - 2.0 * first.settle).abs() < 1e-12 && (w.tmax - first.tmax / 4.0).abs() < 1e-15);
    }

    #[test]
    fn a_reference_rule_steps_a_tenth_of_a_ps() {
        println!("a rule whose clamps are both 0.1 ps");
        let r = WindowRule { step_divisor: 1.0, step_least_ps: 0.1, step_greatest_ps: 0.1, ..WINDOW_RULE };
        for (slew_ns, load_pf) in [(0.0186, 0.001), (2.5074, 2.4)] {
            let p = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns, load_pf };
            assert!((Window::of(&p, &th(), &r, 0).tmax - 0.0001).abs() < 1e-15);
        }
    }

    #[test]
    fn rule_check_refuses_bad_rules() {
        assert!(WINDOW_RULE.check().is_ok());
        assert!(WindowRule { step_least_ps: WINDOW_RULE.step_greatest_ps * 2.0, ..WINDOW_RULE }.check().is_err());
        assert!(WindowRule { step_divisor: 0.0, ..WINDOW_RULE }.check().is_err());
        assert!(WindowRule { settle_ns_per_pf: -1.0, ..WINDOW_RULE }.check().is_err());
        assert!(WindowRule { step_greatest_ps: f64::NAN, ..WINDOW_RULE }.check().is_err());
        assert!(WindowRule { reltol: 0.0, ..WINDOW_RULE }.check().is_err());
        assert!(WindowRule { trtol: 0.5, ..WINDOW_RULE }.check().is_err());
        assert!(WindowRule { crossing_order: 4, ..WINDOW_RULE }.check().is_err());
        assert!(WindowRule { crossing_order: 0, ..WINDOW_RULE }.check().is_err());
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
        let w = Window::of(&p, &th(), &WINDOW_RULE, 0);
        let c = sweep_commands(&b, &p, &w, &WINDOW_RULE, Edge::Rise);
        assert_eq!(c[0], "option temp=-4.000000000e1");
        assert!(c[1].starts_with("option reltol=") && c[1].contains(" trtol=") && c[1].contains(" method="), "{}", c[1]);
        assert!(c[3].starts_with("alter vs_b dc=1.35"));
        assert_eq!(c[4], "alter vs_c dc=0");
        assert!(c.last().unwrap().starts_with("tran "));
        // the rising edge starts at 0 V and the falling edge at the supply
        let pwl = |c: &[String]| c.iter().rfind(|l| l.starts_with("alter @vin[pwl]")).unwrap().clone();
        assert!(pwl(&c).starts_with("alter @vin[pwl] = [ 0 0 5.000000000e-11 0 "), "{}", pwl(&c));
        assert!(pwl(&c).ends_with(" 1.350000000e0 ]"), "{}", pwl(&c));
        let f = sweep_commands(&b, &p, &w, &WINDOW_RULE, Edge::Fall);
        assert!(pwl(&f).starts_with("alter @vin[pwl] = [ 0 1.350000000e0 5.000000000e-11 1.350000000e0 "), "{}", pwl(&f));
        assert!(pwl(&f).ends_with(" 0 ]"), "{}", pwl(&f));
    }

    #[test]
    fn stop_share_shrinks_with_the_load_just_past_the_energy() {
        println!("stop share: the rule's share, then half the energy over C V^2 just past it");
        let r = WindowRule { stop_fraction: 0.002, stop_energy_fj: 0.04, stop_charge_share: 0.002, ..WINDOW_RULE };
        let p = SimPoint { temp_c: 25.0, vdd: 1.0, slew_ns: 0.1, load_pf: 0.0 };
        // 0.02 fJ over C V^2 equals 0.002 at 10 fF and 1 V
        let at = |load_pf: f64| stop_share(&r, &SimPoint { load_pf, ..p });
        assert_eq!(at(0.0099), 0.002);
        assert!(at(0.0101) < 0.002 && (at(0.0101) - 0.02 / 10.1).abs() < 1e-12);
        assert!((at(2.4) - 0.02 / 2400.0).abs() < 1e-15);
        assert_eq!(stop_share(&WindowRule { stop_energy_fj: 0.0, stop_charge_share: 0.0, ..r }, &SimPoint { load_pf: 2.4, ..p }), 0.002);
    }

    #[test]
    fn stop_level_and_line_on_each_output_edge() {
        println!("stop level: below the end state for a rising output, above it for a falling one");
        let b = ArcBench { input_node: "a".into(), output_node: "y".into(), side: vec![], out_edge_on_rise: Edge::Fall };
        let p = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.06, load_pf: 0.001 };
        assert!((stop_level(&b, &p, Edge::Rise, 0.0001, 0.01) - 0.0121).abs() < 1e-12);
        assert!((stop_level(&b, &p, Edge::Fall, 1.1999, 0.01) - 1.1879).abs() < 1e-12);
        let w = Window::of(&p, &th(), &WINDOW_RULE, 0);
        assert_eq!(stop_line(&b, &w, Edge::Rise, "$&level"), "stop when time > 1.500000000e-10 when v(y) < $&level");
        assert!(stop_line(&b, &w, Edge::Fall, "1").ends_with("when v(y) > 1"));
        let c = end_state_commands(&p, Edge::Rise);
        assert_eq!(c, vec!["alter @vin[pwl] = [ 0 1.200000000e0 1e-9 1.200000000e0 ]".to_string(), "op".to_string()]);
    }

    /// A current of `amplitude` (A) decaying with `tau` (s) from 1 ns, sampled every 10 ps to
    /// 2 ns, over `dc`, with the trapezoidal rule's alternation of `ringing` (A) on top.
    fn decaying(amplitude: f64, tau: f64, dc: f64, ringing: f64) -> (Vec<f64>, Vec<f64>) {
        let t: Vec<f64> = (0..=200).map(|k| k as f64 * 1e-11).collect();
        let i = t
            .iter()
            .enumerate()
            .map(|(k, &x)| dc + if x >= 1e-9 { amplitude * (-(x - 1e-9) / tau).exp() } else { amplitude } + if k % 2 == 0 { ringing } else { -ringing })
            .collect();
        (t, i)
    }

    #[test]
    fn owed_charge_of_a_decaying_current_by_hand() {
        println!("owed charge: an exponential's tail, with and without alternation, and a current that does not decay");
        // 1 uA decaying with 100 ps from 1 ns: at 2 ns it owes 1 uA x exp(-10) x 100 ps; the
        // mean over the last stretch is a little larger, so the estimate is within 5 % above
        let exact = 1e-6 * (-10.0f64).exp() * 1e-10;
        let (t, i) = decaying(1e-6, 1e-10, 2e-9, 0.0);
        let got = owed_charge(&t, &i, 2e-9, 0.1e-9).unwrap();
        assert!(got >= exact && got < 1.25 * exact, "{got:e} against {exact:e}");
        // an alternation of 1 uA about it cancels over whole pairs of steps
        let (t, i) = decaying(1e-6, 1e-10, 2e-9, 1e-6);
        let ringing = owed_charge(&t, &i, 2e-9, 0.1e-9).unwrap();
        assert!((ringing - got).abs() < 0.01 * got, "{ringing:e} against {got:e}");
        // a current that does not decay owes itself over the time since the ramp's end
        let (t, i) = decaying(1e-7, f64::INFINITY, 0.0, 0.0);
        let flat = owed_charge(&t, &i, 0.0, 0.5e-9).unwrap();
        assert!((flat - 1e-7 * 1.5e-9).abs() < 1e-6 * flat, "{flat:e}");
        // a current rising away from its end state likewise
        let (t, i) = decaying(1e-7, -1e-9, 0.0, 0.0);
        assert!(owed_charge(&t, &i, 0.0, 0.5e-9).unwrap() > flat);
        // a short or unequal run cannot tell
        assert!(owed_charge(&t[..8], &i[..8], 0.0, 0.0).is_err());
        assert!(owed_charge(&t, &i[..100], 0.0, 0.0).is_err());
    }

    #[test]
    fn settled_just_inside_and_past_each_bound() {
        println!("settled: the pin's share and the supply's energy, each just inside and past");
        let r = WindowRule { stop_fraction: 0.002, stop_energy_fj: 0.04, stop_charge_share: 0.002, ..WINDOW_RULE };
        assert!(settled(&Owed { charge_share: 0.00199, energy_fj: 0.0399 }, &r));
        assert!(!settled(&Owed { charge_share: 0.00201, energy_fj: 0.0 }, &r));
        assert!(!settled(&Owed { charge_share: 0.0, energy_fj: 0.0401 }, &r));
        assert!(settled(&Owed { charge_share: 1.0, energy_fj: 1.0 }, &WindowRule { stop_charge_share: 0.0, ..r }));
        assert!(!settled(&Owed { charge_share: f64::NAN, energy_fj: 0.0 }, &r));
    }

    #[test]
    fn internal_energy_by_hand() {
        println!("internal energy: a square pulse of supply current over leakage, both output edges");
        let b = ArcBench { input_node: "a".into(), output_node: "y".into(), side: vec![], out_edge_on_rise: Edge::Rise };
        let p = SimPoint { temp_c: 25.0, vdd: 1.2, slew_ns: 0.06, load_pf: 0.01 };
        let w = Window { t0: 0.05, ramp: 0.1, settle: 0.85, tmax: 0.001 };
        // 10 nA of leakage before the input's 50 % point (0.1 ns), 20 nA after it, and 100 uA
        // more from 0.2 to 0.3 ns: 1.2 V x 100 uA x 100 ps = 12 fJ of switching
        let t: Vec<f64> = (0..=10000).map(|k| k as f64 * 1e-13).collect();
        let i: Vec<f64> = t
            .iter()
            .map(|&x| -(if x < 0.1e-9 { 1e-8 } else { 2e-8 }) - if (0.2e-9..0.3e-9).contains(&x) { 1e-4 } else { 0.0 })
            .collect();
        let vout = vec![0.0; t.len()];
        let zero = vec![0.0; t.len()];
        let s = supply(&t, &i, &zero, &vout, &p, &w).unwrap();
        assert_eq!(s.start, EndState { vout: 0.0, i_vdd: -1e-8, i_in: 0.0 });
        let end = EndState { vout: 1.2, i_vdd: -2e-8, i_in: 0.0 };
        // the rising output owes 10 fF x 1.2 V x 1.2 V = 14.4 fJ to the load
        let rising = internal_energy(&s, &end, &b, &p, &w, Edge::Rise);
        assert!((rising - (12.0 - 14.4)).abs() < 0.01, "{rising} fJ");
        let falling = internal_energy(&s, &end, &b, &p, &w, Edge::Fall);
        assert!((falling - 12.0).abs() < 0.01, "{falling} fJ");
        // taking the start state's leakage for the whole edge would leave 10 nA x 0.9 ns x 1.2 V
        let wrong = EndState { i_vdd: -1e-8, ..end };
        let leaky = internal_energy(&s, &wrong, &b, &p, &w, Edge::Fall);
        assert!((leaky - 12.0 - 0.0108).abs() < 0.001, "{leaky} fJ");
        // a point's two edges each end where the other starts
        let other = Supply { start: end, ..s };
        let both = internal_energies(&[s, other], &b, &p, &[w, w]);
        assert!((both[0] - rising).abs() < 1e-12, "{both:?}");
    }

    #[test]
    fn stop_rules_are_checked() {
        println!("stop fields: shares within 0..0.1, bounds only with a share, an energy with the charge check");
        let r = WindowRule { stop_fraction: 0.002, stop_energy_fj: 0.04, stop_charge_share: 0.002, ..WINDOW_RULE };
        assert!(r.check().is_ok());
        assert!(WindowRule { stop_fraction: 0.11, ..r }.check().is_err());
        assert!(WindowRule { stop_fraction: 0.0, ..r }.check().is_err());
        assert!(WindowRule { stop_energy_fj: -1.0, ..r }.check().is_err());
        assert!(WindowRule { stop_energy_fj: 0.0, ..r }.check().is_err());
        assert!(WindowRule { stop_charge_share: 0.0, ..r }.check().is_ok());
        assert!(format!("{r}").contains("stop with the output within 0.002"));
        assert!(format!("{}", WindowRule { stop_fraction: 0.0, stop_energy_fj: 0.0, stop_charge_share: 0.0, ..r }).ends_with("to the window's end"));
    }
}
