//! Measurement study

use crate::cache::Cache;
use crate::flow::{self, SimStats};
use crate::model::{TABLE_KINDS, table_value};
use crate::plan;
use crate::pool::Pool;
use crate::report::HeldOutEntry;
use crate::spec::{Limits, anchor_name};
use crate::worker::{self, ArcValues, Job, JobResult, SimPoint, WindowRule};
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::fmt::Write;
use std::path::Path;

/// Measurement budget: 0.5 % or 0.2 ps for times, 0.5 % for capacitance, 0.5 % or 0.05 fJ
/// for internal energy.
pub const MEASURE_PCT: f64 = 0.5;
pub const MEASURE_PS: f64 = 0.2;
pub const MEASURE_FJ: f64 = 0.05;

/// Transitions of the later output edge after its 50 % crossing that the reference runs: an
/// RC tail is then within 5e-7 of its rail, so the load's owed C V^2 is under 0.01 fJ at 2.4 pF.
pub const REFERENCE_TRANSITIONS: f64 = 10.0;

/// Processes the study runs at, each at the fastest and slowest corner of its box.
pub const PROCESSES: [&str; 3] = ["tt", "ss", "ff"];

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NamedRule {
    pub name: String,
    pub rule: WindowRule,
}

/// A point kept in the study because a rule is weakest there: an arc by its label (as the
/// report names it), a process and an operating point.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FixedCase {
    pub cell: String,
    pub arc: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub slew_ns: f64,
    pub load_pf: f64,
    /// Why the case is kept.
    pub reason: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StudySpec {
    pub reference: NamedRule,
    /// The rule whose delays and transitions set the settle time of the reference at each
    /// point (reference_settle_ns).
    pub scout: NamedRule,
    pub candidate: Vec<NamedRule>,
    #[serde(default)]
    pub fixed: Vec<FixedCase>,
}

/// Reads and checks spec/measurement-study.toml; a missing or garbled file fails naming it.
pub fn read_spec(path: &Path) -> Result<StudySpec> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let spec: StudySpec = toml::from_str(&text).with_context(|| format!("garbled {}", path.display()))?;
    if spec.candidate.is_empty() {
        bail!("{}: no candidate rule", path.display());
    }
    for r in [&spec.reference, &spec.scout].into_iter().chain(&spec.candidate) {
        r.rule.check().with_context(|| format!("{}: rule {}", path.display(), r.name))?;
    }
    for (k, r) in spec.candidate.iter().enumerate() {
        if spec.candidate[..k].iter().any(|q| q.name == r.name) || r.name == spec.reference.name || r.name == spec.scout.name {
            bail!("{}: rule name {} is given twice", path.display(), r.name);
        }
    }
    for f in &spec.fixed {
        let finite = [f.vdd, f.temp, f.slew_ns, f.load_pf].iter().all(|x| x.is_finite());
        if !finite || f.vdd <= 0.0 || f.slew_ns <= 0.0 || f.load_pf <= 0.0 {
            bail!("{}: fixed case {} {} has a bad operating point", path.display(), f.cell, f.arc);
        }
    }
    Ok(spec)
}

/// The fastest and the slowest corner of a process's box (V, degrees Celsius): the greatest
/// supply of its specification corners at -40 C, and the least at 150 C. A process's anchors
/// span its box, so these are its fastest and slowest anchors; a process with no anchors yet
/// has them too, so its measurement can be judged before any anchor is simulated.
pub fn fastest_and_slowest(limits: &Limits, process: &str) -> Result<[(f64, f64); 2]> {
    let corners = crate::grid_sweep::box_corners(limits, process)?;
    let pick = |fast: bool| -> Option<(f64, f64)> {
        corners.iter().map(|c| (c.vdd, c.temp)).reduce(|best, x| {
            let better = if fast { (x.0, -x.1) > (best.0, -best.1) } else { (-x.0, x.1) > (-best.0, best.1) };
            if better { x } else { best }
        })
    };
    match (pick(true), pick(false)) {
        (Some(f), Some(s)) => Ok([f, s]),
        _ => bail!("process {process} has no box"),
    }
}

/// Settle time (ns) that the reference gives a point after its input ramp of `ramp_ns`, from
/// the scout's values there: the later output edge's 50 % crossing after the ramp's end, then
/// REFERENCE_TRANSITIONS of its 20-80 % transitions, and never less than 0.05 ns. No scout
/// value gives `fallback_ns`.
pub fn reference_settle_ns(scout: Option<&ArcValues>, ramp_ns: f64, fallback_ns: f64) -> f64 {
    let Some(v) = scout else { return fallback_ns };
    let after = |delay: f64, transition: f64| delay - ramp_ns / 2.0 + REFERENCE_TRANSITIONS * transition;
    let (rise, fall) = (after(v.cell_rise, v.rise_transition), after(v.cell_fall, v.fall_transition));
    if rise.is_finite() && fall.is_finite() { rise.max(fall).max(0.05) } else { fallback_ns }
}

/// One studied point and where it sits.
#[derive(Debug, Clone)]
pub struct StudyPoint {
    pub corner: String,
    pub cell: String,
    pub arc: String,
    pub point: SimPoint,
}

/// Grid indices the study takes of an axis of `n` points: first, middle and last.
pub fn corner_and_centre(n1: usize, n2: usize) -> Vec<(usize, usize)> {
    let (l1, l2) = (n1 - 1, n2 - 1);
    vec![(0, 0), (0, l2), (l1, 0), (l1, l2), (n1 / 2, n2 / 2)]
}

/// Candidate against reference, one entry a table value and capacitance of each point. A
/// point the candidate could not measure gives NaN entries (outside the budget); a point
/// without a reference result fails the comparison.
pub fn compare(points: &[StudyPoint], reference: &[Option<ArcValues>], candidate: &[Option<ArcValues>]) -> Result<Vec<HeldOutEntry>> {
    if reference.len() != points.len() || candidate.len() != points.len() {
        bail!("{} points, {} reference and {} candidate results", points.len(), reference.len(), candidate.len());
    }
    let mut rows = Vec::new();
    for (k, p) in points.iter().enumerate() {
        let r = reference[k].with_context(|| format!("no reference result at {} {} {} {} ns {} pF", p.corner, p.cell, p.arc, p.point.slew_ns, p.point.load_pf))?;
        let entry = |kind: &str, predicted: f64, simulated: f64| HeldOutEntry {
            corner: p.corner.clone(),
            cell: p.cell.clone(),
            arc: p.arc.clone(),
            kind: kind.to_string(),
            slew_ns: p.point.slew_ns,
            load_pf: p.point.load_pf,
            predicted,
            simulated,
        };
        let c = candidate[k];
        for (t, kind) in TABLE_KINDS.iter().enumerate() {
            rows.push(entry(kind, c.map_or(f64::NAN, |c| table_value(&c, t)), table_value(&r, t)));
        }
        rows.push(entry("rise_capacitance", c.map_or(f64::NAN, |c| c.rise_capacitance), r.rise_capacitance));
        rows.push(entry("fall_capacitance", c.map_or(f64::NAN, |c| c.fall_capacitance), r.fall_capacitance));
        rows.push(entry("rise_capacitance_to_threshold", c.map_or(f64::NAN, |c| c.rise_capacitance_to_threshold), r.rise_capacitance_to_threshold));
        rows.push(entry("fall_capacitance_to_threshold", c.map_or(f64::NAN, |c| c.fall_capacitance_to_threshold), r.fall_capacitance_to_threshold));
        rows.push(entry("rise_energy", c.map_or(f64::NAN, |c| c.rise_energy), r.rise_energy));
        rows.push(entry("fall_energy", c.map_or(f64::NAN, |c| c.fall_energy), r.fall_energy));
    }
    Ok(rows)
}

/// Entries outside the budget among delays, transitions, charges and energies.
pub fn misses_by_kind(rows: &[HeldOutEntry]) -> [usize; 4] {
    let mut n = [0; 4];
    for e in rows.iter().filter(|e| !within_budget(e)) {
        let k = if e.kind.starts_with("cell_") {
            0
        } else if e.kind.ends_with("transition") {
            1
        } else if e.is_capacitance() {
            2
        } else {
            3
        };
        n[k] += 1;
    }
    n
}

/// Whether an entry is an internal energy (fJ).
pub fn is_energy(e: &HeldOutEntry) -> bool {
    e.kind.ends_with("_energy")
}

/// Error of an energy entry in fJ.
pub fn error_fj(e: &HeldOutEntry) -> f64 {
    (e.predicted - e.simulated).abs()
}

/// Index of the greatest `f` over `rows`; a non-finite value counts as the greatest, and ties
/// keep the first.
pub fn worst_by(rows: &[&HeldOutEntry], f: impl Fn(&HeldOutEntry) -> f64) -> Option<usize> {
    let key = |r: &HeldOutEntry| {
        let x = f(r);
        if x.is_finite() { x } else { f64::INFINITY }
    };
    let mut best: Option<usize> = None;
    for (k, r) in rows.iter().enumerate() {
        match best {
            None => best = Some(k),
            Some(b) if key(r) > key(rows[b]) => best = Some(k),
            _ => {}
        }
    }
    best
}

/// Whether an entry is within the measurement budget.
pub fn within_budget(e: &HeldOutEntry) -> bool {
    if is_energy(e) {
        let finite = e.predicted.is_finite() && e.simulated.is_finite();
        return finite && (e.error_pct() <= MEASURE_PCT || error_fj(e) <= MEASURE_FJ);
    }
    e.within(MEASURE_PCT, MEASURE_PS)
}

/// What the report gives of one candidate.
#[derive(Debug, Clone)]
pub struct Summary {
    pub name: String,
    pub misses: usize,
    pub entries: usize,
    pub cpu_mean: f64,
    pub cpu_max: f64,
    /// Time points of the transients a point, retries included (mean).
    pub steps_mean: f64,
    /// Points with an edge run again, to settle or with a finer step.
    pub retries: usize,
    /// Transients run again with a doubled window because the output had not settled.
    pub reruns_to_settle: u32,
    /// Points with an edge whose run went on after its stop because a current still flowed.
    pub went_on: usize,
    /// Entries outside the budget by kind of value: delays, transitions, charges, energies.
    pub misses_by_kind: [usize; 4],
    pub failed: usize,
}

/// How a rule was chosen.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Choice {
    /// The cheapest candidate with every entry within the budget.
    WithinBudget(usize),
    /// No candidate is within the budget: the cheapest that misses no more entries of any kind
    /// than the rule in use.
    NoWorseThanInUse(usize),
    /// Neither exists.
    None,
}

/// The cheapest candidate with no entry outside the budget; where none has that, the cheapest
/// whose misses of each kind (delays, transitions, charges, energies) are no more than those of
/// the rule in use (`in_use`, its place among the candidates). Ties keep the first. Cost is
/// the mean count of time points a point, which follows CPU time but, unlike it, does not
/// change from run to run with the load of a shared machine.
pub fn choose(summaries: &[Summary], in_use: Option<usize>) -> Choice {
    let cheapest = |fits: &dyn Fn(&Summary) -> bool| -> Option<usize> {
        let mut best: Option<usize> = None;
        for (k, s) in summaries.iter().enumerate() {
            if s.entries == 0 || s.failed > 0 || !fits(s) {
                continue;
            }
            match best {
                Some(b) if s.steps_mean >= summaries[b].steps_mean => {}
                _ => best = Some(k),
            }
        }
        best
    };
    if let Some(k) = cheapest(&|s: &Summary| s.misses == 0) {
        return Choice::WithinBudget(k);
    }
    let Some(u) = in_use.filter(|&u| u < summaries.len()) else { return Choice::None };
    let limit = summaries[u].misses_by_kind;
    match cheapest(&|s: &Summary| s.misses_by_kind.iter().zip(limit).all(|(n, m)| *n <= m)) {
        Some(k) => Choice::NoWorseThanInUse(k),
        None => Choice::None,
    }
}

fn describe(e: &HeldOutEntry) -> String {
    format!(
        "{} {} {} {} at {} ns, {} pF: {:.6} against {:.6}",
        e.corner, e.cell, e.arc, e.kind, e.slew_ns, e.load_pf, e.predicted, e.simulated
    )
}

/// The study's points: the grid corners and centre of every arc of every cell at the fastest
/// and slowest anchor of each of PROCESSES, then the fixed cases; and for each point its bench
/// (index into the list of rendered benches).
fn plan_points(s: &plan::Setup, spec: &StudySpec) -> Result<(Vec<StudyPoint>, Vec<(String, worker::ArcBench)>, Vec<usize>)> {
    let mut points: Vec<StudyPoint> = Vec::new();
    let mut benches: Vec<(String, worker::ArcBench)> = Vec::new();
    let mut bench_of: Vec<usize> = Vec::new();
    for process in PROCESSES {
        let corners = fastest_and_slowest(&s.limits, process)?;
        for cp in &s.cells {
            for a in &cp.arcs {
                benches.push(plan::arc_bench(s, process, cp, a)?);
                for &(vdd, temp) in &corners {
                    for (i, j) in corner_and_centre(cp.index_1.len(), cp.index_2.len()) {
                        points.push(StudyPoint {
                            corner: anchor_name(process, vdd, temp),
                            cell: cp.kit.name.clone(),
                            arc: a.label(),
                            point: SimPoint { temp_c: temp, vdd, slew_ns: cp.index_1[i], load_pf: cp.index_2[j] },
                        });
                        bench_of.push(benches.len() - 1);
                    }
                }
            }
        }
    }
    for f in &spec.fixed {
        let cp = s.cells.iter().find(|c| c.kit.name == f.cell).with_context(|| format!("fixed case: no cell {} in scope", f.cell))?;
        let a = cp.arcs.iter().find(|a| a.label() == f.arc).with_context(|| {
            let labels: Vec<String> = cp.arcs.iter().map(|a| a.label()).collect();
            format!("fixed case: {} has no arc {} (its arcs: {})", f.cell, f.arc, labels.join(", "))
        })?;
        benches.push(plan::arc_bench(s, &f.process, cp, a)?);
        points.push(StudyPoint {
            corner: format!("fixed_{}", anchor_name(&f.process, f.vdd, f.temp).trim_start_matches("anchor_")),
            cell: f.cell.clone(),
            arc: f.arc.clone(),
            point: SimPoint { temp_c: f.temp, vdd: f.vdd, slew_ns: f.slew_ns, load_pf: f.load_pf },
        });
        bench_of.push(benches.len() - 1);
    }
    Ok((points, benches, bench_of))
}

/// `vicorner study-measurement`: every candidate rule of spec/measurement-study.toml against
/// the reference rule at the study's points; writes reports/measurement-study.md.
pub fn run(root: &Path, jobs: usize) -> Result<()> {
    let spec_path = root.join("spec/measurement-study.toml");
    let spec = read_spec(&spec_path)?;
    let s = plan::setup(root)?;
    let cache = Cache::open(&root.join("build/cache"))?;
    let pool = Pool::start(jobs, &root.join("build/runs"))?;
    let version = pool.ngspice_version.clone();
    let (points, benches, bench_of) = plan_points(&s, &spec)?;
    let job_at = |k: usize, rule: &WindowRule, name: &str| -> Job {
        let (p, b) = (&points[k], bench_of[k]);
        let label = format!("{} {} {} {} {} ns {} pF", name, p.cell, p.arc, p.corner, p.point.slew_ns, p.point.load_pf);
        plan::rule_job(&s, &version, &benches[b].0, &benches[b].1, label, p.point, rule)
    };
    let jobs_of = |rule: &WindowRule, name: &str| -> Vec<Job> { (0..points.len()).map(|k| job_at(k, rule, name)).collect() };
    let job_at_rule = |rule: &WindowRule, name: &str| -> Vec<Job> { jobs_of(rule, name) };

    // scout, then the reference with the settle time the scout's values give each point
    let mut stats = SimStats::default();
    let scout = flow::run_jobs(&pool, &cache, &jobs_of(&spec.scout.rule, &spec.scout.name), "scout", &mut stats)?;
    let reference_jobs: Vec<Job> = (0..points.len())
        .map(|k| {
            let w = worker::Window::of(&points[k].point, &s.th, &spec.reference.rule, 0);
            let settle = reference_settle_ns(scout[k].as_ref().ok(), w.ramp, w.settle);
            let rule = WindowRule { settle_base_ns: settle, settle_ramps: 0.0, settle_ns_per_pf: 0.0, ..spec.reference.rule };
            job_at(k, &rule, &spec.reference.name)
        })
        .collect();
    let got = flow::run_jobs(&pool, &cache, &reference_jobs, "reference", &mut stats)?;
    let mut reference = Vec::new();
    for g in got {
        match g {
            Ok(v) => reference.push(Some(v)),
            Err(msg) => {
                eprintln!("reference failed: {msg}");
                reference.push(None);
            }
        }
    }

    // candidates, run afresh so their CPU is measured
    let mut summaries = Vec::new();
    let mut sections = String::new();
    let mut command_line = String::new();
    let mut misses_of: Vec<Vec<HeldOutEntry>> = Vec::new();
    for c in &spec.candidate {
        let results: Vec<JobResult> = pool.run(&jobs_of(&c.rule, &c.name), &c.name);
        let values: Vec<Option<ArcValues>> = results.iter().map(|r| r.values).collect();
        for r in results.iter().filter(|r| r.values.is_none()) {
            eprintln!("{} failed: {}", c.name, r.error.as_deref().unwrap_or("no message"));
        }
        let rows = compare(&points, &reference, &values)?;
        for e in rows.iter().filter(|e| !within_budget(e)).take(20) {
            eprintln!("{}: outside the budget: {} ({:.3} %, {:.3} ps)", c.name, describe(e), e.error_pct(), e.error_ps());
        }
        let cpu: Vec<f64> = results.iter().map(|r| r.cpu_s).collect();
        let summary = Summary {
            name: c.name.clone(),
            misses: rows.iter().filter(|e| !within_budget(e)).count(),
            entries: rows.len(),
            cpu_mean: cpu.iter().sum::<f64>() / cpu.len() as f64,
            cpu_max: cpu.iter().cloned().fold(0.0, f64::max),
            steps_mean: results.iter().map(|r| r.time_points as f64).sum::<f64>() / results.len() as f64,
            retries: results.iter().filter(|r| r.retried()).count(),
            reruns_to_settle: results.iter().map(|r| r.reruns_to_settle()).sum(),
            went_on: results.iter().filter(|r| r.went_on_to_ns.iter().any(|v| !v.is_empty())).count(),
            misses_by_kind: misses_by_kind(&rows),
            failed: results.iter().filter(|r| r.values.is_none()).count(),
        };
        if c.rule.stop_fraction > 0.0 {
            let _ = write!(command_line, "{}", command_line_row(&s, root, &c.name, &points, &job_at_rule(&c.rule, &c.name), &results, spec.fixed.len())?);
        }
        eprintln!(
            "{}: {} of {} entries outside the budget, {:.0} time points and {:.4} CPU-s a point, {} reruns to settle",
            c.name, summary.misses, summary.entries, summary.steps_mean, summary.cpu_mean, summary.reruns_to_settle
        );
        let _ = write!(sections, "{}", candidate_row(&summary, &rows));
        summaries.push(summary);
        misses_of.push(rows.into_iter().filter(|e| !within_budget(e)).collect::<Vec<HeldOutEntry>>());
    }
    drop(pool);

    let in_use = spec.candidate.iter().position(|c| c.rule == worker::WINDOW_RULE);
    let chosen = choose(&summaries, in_use);
    let mut md = String::new();
    let _ = writeln!(md, "# Measurement study\n");
    let _ = writeln!(
        md,
        "Generated by `vicorner study-measurement --jobs {jobs}` (src/measurement_study.rs) from spec/measurement-study.toml, with ngspice \"{}\" and kit inputs digest {}.\n",
        version.trim_start_matches("** "),
        &s.digest[..12]
    );
    let corners: Vec<String> = PROCESSES
        .iter()
        .map(|p| {
            let [f, w] = fastest_and_slowest(&s.limits, p).expect("planned above");
            format!("{p} at {:.3} V {} C (fastest) and {:.3} V {} C (slowest)", f.0, f.1, w.0, w.1)
        })
        .collect();
    let _ = writeln!(
        md,
        "Every point runs each input edge as a transient of its own from the DC operating point of its starting input level. Each candidate rule was run at {} points: the four grid corners and the centre of every arc of {} at {}, and {} fixed cases (listed below). Each point is compared with the reference rule `{}` ({}) at the same point, whose settle time at each point comes from the scout rule `{}` ({}): the later output edge's 50 % crossing after the end of the input ramp, plus {REFERENCE_TRANSITIONS} of its 20-80 % transitions, at least 0.05 ns, doubled on a rerun if the output has not settled; a point the scout could not measure keeps the reference rule's own settle time. The reference runs every transient to the end of that fixed window at its 0.1 ps step, so it is the energy reference too. The budget is {MEASURE_PCT} % or {MEASURE_PS} ps for delays and transitions, {MEASURE_PCT} % for each charge of pin capacitance (the full swing and to the delay threshold), and {MEASURE_PCT} % or {MEASURE_FJ} fJ for the internal energy of each output edge (the supply's energy from the start of the input ramp to the end of the run, less the leakage of the start state until the input's 50 % point and of the end state after it, less the supply's charge on the load times the supply where the output rises; each state's leakage is the supply's power at its DC operating point). CPU seconds are the worker's own (user and system) for the point, retries included. The candidates ran on {jobs} workers with no cache, and the reference came from the cache where it held the point. A point that failed under a candidate counts its ten entries outside the budget. A rerun to settle runs one edge again with its settle time doubled.\n",
        points.len(),
        s.cells.iter().map(|c| c.kit.name.as_str()).collect::<Vec<_>>().join(", "),
        corners.join(", and "),
        spec.fixed.len(),
        spec.reference.name,
        spec.reference.rule,
        spec.scout.name,
        spec.scout.rule
    );
    let _ = writeln!(md, "| candidate | rule | entries outside the budget | of them delays, transitions, charges, energies | time points a point, mean | CPU-s a point, mean | CPU-s a point, greatest | points retried | reruns to settle | points whose run went on | points failed | meets the budget |");
    let _ = writeln!(md, "|---|---|---|---|---|---|---|---|---|---|---|---|");
    for (c, sm) in spec.candidate.iter().zip(&summaries) {
        let _ = writeln!(
            md,
            "| {} | {} | {} of {} | {} | {:.0} | {:.4} | {:.4} | {} | {} | {} | {} | {} |",
            c.name,
            c.rule,
            sm.misses,
            sm.entries,
            sm.misses_by_kind.map(|n| n.to_string()).join(", "),
            sm.steps_mean,
            sm.cpu_mean,
            sm.cpu_max,
            sm.retries,
            sm.reruns_to_settle,
            sm.went_on,
            sm.failed,
            if sm.misses == 0 { "yes" } else { "no" }
        );
    }
    let _ = writeln!(md, "\n## Worst entries\n");
    let _ = writeln!(md, "| candidate | delay worst % | delay worst ps | worst delay entry | transition worst % | transition worst ps | worst transition entry | capacitance worst % | worst capacitance entry | energy worst fJ | worst energy entry |");
    let _ = writeln!(md, "|---|---|---|---|---|---|---|---|---|---|---|");
    md.push_str(&sections);
    let _ = writeln!(md, "\nThe worst delay and transition entries are those of the greatest error in ps, and each gives the candidate's value against the reference's (ns, pF or fJ). The worst % is over every entry of the kind, including those within {MEASURE_PS} ps. The worst energy entry is that of the greatest error in fJ.\n");
    if !command_line.is_empty() {
        let _ = writeln!(md, "## Stop through the command line\n");
        let _ = writeln!(md, "Each candidate that stops its transients ran its fixed cases a second time as one `ngspice -b` deck a point (worker::standalone_deck): the deck finds its own end state with `op`, sets its own `stop when` line from it through `$&` vectors, and replays with `resume` the later stops at which the worker went on. The table gives the greatest difference between the worker (libngspice, through the shared API) and the command line in the end of a run and in each value. Delays and transitions on the command line come from `meas`, which finds a crossing on a line between time points.\n");
        let _ = writeln!(md, "| candidate | points | end of a run, worst ps | delay or transition, worst ps | pin capacitance, worst % | internal energy, worst fJ |");
        let _ = writeln!(md, "|---|---|---|---|---|---|");
        md.push_str(&command_line);
        let _ = writeln!(md);
    }
    if !spec.fixed.is_empty() {
        let _ = writeln!(md, "## Fixed cases\n");
        let _ = writeln!(md, "| cell | arc | process | supply (V) | temperature (C) | input transition (ns) | load (pF) | why it is kept |");
        let _ = writeln!(md, "|---|---|---|---|---|---|---|---|");
        for f in &spec.fixed {
            let _ = writeln!(md, "| {} | {} | {} | {} | {} | {} | {} | {} |", f.cell, f.arc, f.process, f.vdd, f.temp, f.slew_ns, f.load_pf, f.reason);
        }
        let _ = writeln!(md);
    }
    let _ = writeln!(md, "## Choice\n");
    let kinds = |n: [usize; 4]| format!("{} delays, {} transitions, {} charges and {} energies", n[0], n[1], n[2], n[3]);
    match chosen {
        Choice::WithinBudget(k) | Choice::NoWorseThanInUse(k) => {
            let c = &spec.candidate[k];
            if matches!(chosen, Choice::WithinBudget(_)) {
                let _ = write!(md, "The chosen rule is `{}`, the cheapest candidate with every entry within the budget. ", c.name);
            } else {
                let u = in_use.expect("chosen against the rule in use");
                let _ = write!(
                    md,
                    "No candidate has every entry within the budget. The chosen rule is `{}`, the cheapest that misses no more entries of any kind than the rule in use (`{}`, which misses {}). ",
                    c.name,
                    spec.candidate[u].name,
                    kinds(summaries[u].misses_by_kind)
                );
            }
            let _ = writeln!(
                md,
                "It takes {:.0} time points and {:.4} CPU-s a point on average, with {} reruns to settle. Candidates are ranked by time points, which follow CPU time but do not vary with the load of the machine from run to run, and a candidate with a failed point is never chosen. worker::WINDOW_RULE of the build that wrote this report {} this rule.\n",
                summaries[k].steps_mean,
                summaries[k].cpu_mean,
                summaries[k].reruns_to_settle,
                if c.rule == worker::WINDOW_RULE { "is" } else { "is not" }
            );
            let mut misses: Vec<&HeldOutEntry> = misses_of[k].iter().collect();
            if !misses.is_empty() {
                misses.sort_by(|a, b| b.error_pct().total_cmp(&a.error_pct()));
                let _ = writeln!(md, "The chosen rule misses {} ({} entries). The twenty with the greatest error in percent:\n", kinds(summaries[k].misses_by_kind), misses.len());
                let _ = writeln!(md, "| entry | chosen rule | reference | error % |");
                let _ = writeln!(md, "|---|---|---|---|");
                for e in misses.iter().take(20) {
                    let _ = writeln!(md, "| {} {} {} {} at {} ns, {} pF | {:.6} | {:.6} | {:.3} |", e.corner, e.cell, e.arc, e.kind, e.slew_ns, e.load_pf, e.predicted, e.simulated, e.error_pct());
                }
                let _ = writeln!(md, "\nDelays and transitions are in ns, charges in pF and energies in fJ.");
            }
        }
        Choice::None => {
            let _ = writeln!(md, "No candidate has every entry within the budget, and none misses no more of each kind than the rule in use, so none is chosen.");
        }
    }
    let out = root.join("reports/measurement-study.md");
    std::fs::create_dir_all(root.join("reports"))?;
    std::fs::write(&out, md).with_context(|| format!("cannot write {}", out.display()))?;
    eprintln!("study-measurement: wrote {}", out.display());
    match chosen {
        Choice::WithinBudget(k) => {
            eprintln!("study-measurement: chosen {}", spec.candidate[k].name);
            Ok(())
        }
        Choice::NoWorseThanInUse(k) => {
            eprintln!("study-measurement: no candidate meets the whole budget; chosen {}, which misses no more of any kind than the rule in use", spec.candidate[k].name);
            Ok(())
        }
        Choice::None => bail!("no candidate rule meets the measurement budget"),
    }
}

fn candidate_row(sm: &Summary, rows: &[HeldOutEntry]) -> String {
    let kind = |f: fn(&HeldOutEntry) -> bool| -> Vec<&HeldOutEntry> { rows.iter().filter(|r| f(r)).collect() };
    let delays = kind(|r| r.kind.starts_with("cell_"));
    let trans = kind(|r| r.kind.ends_with("transition"));
    let caps = kind(|r| r.is_capacitance());
    let pct = |v: &[&HeldOutEntry]| worst_by(v, |r| r.error_pct()).map_or(f64::NAN, |k| v[k].error_pct());
    let ps = |v: &[&HeldOutEntry]| worst_by(v, |r| r.error_ps()).map(|k| (v[k].error_ps(), describe(v[k])));
    let (dps, dentry) = ps(&delays).unwrap_or((f64::NAN, String::new()));
    let (tps, tentry) = ps(&trans).unwrap_or((f64::NAN, String::new()));
    let centry = worst_by(&caps, |r| r.error_pct()).map(|k| describe(caps[k])).unwrap_or_default();
    let energies = kind(is_energy);
    let (efj, eentry) = worst_by(&energies, error_fj).map(|k| (error_fj(energies[k]), describe(energies[k]))).unwrap_or((f64::NAN, String::new()));
    format!(
        "| {} | {:.3} | {:.3} | {} | {:.3} | {:.3} | {} | {:.3} | {} | {:.3} | {} |\n",
        sm.name,
        pct(&delays),
        dps,
        dentry,
        pct(&trans),
        tps,
        tentry,
        pct(&caps),
        centry,
        efj,
        eentry
    )
}

/// The fixed cases of a stopping candidate run again as `ngspice -b` decks: the greatest
/// difference from the worker in the end of a run (ps), a delay or transition (ps), a pin
/// capacitance (%) and an internal energy (fJ), as a row of the report.
fn command_line_row(s: &plan::Setup, root: &Path, name: &str, points: &[StudyPoint], jobs: &[Job], results: &[JobResult], fixed: usize) -> Result<String> {
    let (mut end, mut times, mut caps, mut energy) = (0.0f64, 0.0f64, 0.0f64, 0.0f64);
    let mut count = 0;
    for k in points.len() - fixed..points.len() {
        let (job, r) = (&jobs[k], &results[k]);
        let Some(values) = r.values else { continue };
        let dir = root.join("build/runs/study-cli").join(name).join(format!("p{k:04}"));
        let got = crate::bench::run_standalone(job, &r.windows(job), &r.went_on_to_ns, &dir, &s.kit.spiceinit(), &s.kit.pdk_root())
            .with_context(|| format!("{name}: the command line at {} {} {}", points[k].corner, points[k].cell, points[k].arc))?;
        for e in 0..2 {
            end = end.max((r.end_ns[e] - got.end_ns[e]).abs() * 1000.0);
        }
        let (ps, pct) = crate::bench::worst_difference(&values, &got.values);
        times = times.max(ps);
        caps = caps.max(pct);
        energy = energy.max((values.rise_energy - got.values.rise_energy).abs()).max((values.fall_energy - got.values.fall_energy).abs());
        count += 1;
    }
    Ok(format!("| {name} | {count} | {end:.4} | {times:.4} | {caps:.4} | {energy:.4} |\n"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn entry(kind: &str, predicted: f64, simulated: f64) -> HeldOutEntry {
        HeldOutEntry {
            corner: "anchor_tt_1p20V_150C".into(),
            cell: "sg13g2_buf_8".into(),
            arc: "A->X".into(),
            kind: kind.into(),
            slew_ns: 0.0186,
            load_pf: 0.001,
            predicted,
            simulated,
        }
    }

    #[test]
    fn budget_just_inside_and_just_past() {
        println!("measurement budget: 0.5 % or 0.2 ps");
        // 0.5 % of a large delay, where 0.2 ps is the smaller bound
        assert!(within_budget(&entry("cell_rise", 1.004_99, 1.0)));
        assert!(!within_budget(&entry("cell_rise", 1.005_01, 1.0)));
        // 0.2 ps on a small delay, where 0.5 % is the smaller bound
        assert!(within_budget(&entry("cell_fall", 0.010_199_9, 0.010)));
        assert!(!within_budget(&entry("cell_fall", 0.010_200_1, 0.010)));
        // capacitance: percent only, 0.2 fF of a 2 fF pin is past however small in ps
        assert!(within_budget(&entry("rise_capacitance", 0.002_009_9, 0.002)));
        assert!(!within_budget(&entry("rise_capacitance", 0.002_010_1, 0.002)));
        assert!(!within_budget(&entry("fall_capacitance", 0.0021, 0.002)));
        // a failed candidate point is outside
        assert!(!within_budget(&entry("cell_rise", f64::NAN, 1.0)));
    }

    #[test]
    fn worst_entry_in_both_orders() {
        println!("worst entry by ps and by percent, both orders");
        let a = entry("cell_rise", 1.003, 1.0); // 3 ps, 0.3 %
        let b = entry("cell_rise", 0.0105, 0.01); // 0.5 ps, 5 %
        for (rows, by_ps, by_pct) in [(vec![&a, &b], 0, 1), (vec![&b, &a], 1, 0)] {
            assert_eq!(worst_by(&rows, |r| r.error_ps()), Some(by_ps));
            assert_eq!(worst_by(&rows, |r| r.error_pct()), Some(by_pct));
        }
        let failed = entry("cell_rise", f64::NAN, 1.0);
        assert_eq!(worst_by(&[&a, &failed], |r| r.error_ps()), Some(1));
        assert_eq!(worst_by(&[&failed, &a], |r| r.error_ps()), Some(0));
        assert_eq!(worst_by(&[], |r| r.error_ps()), None);
    }

    fn summary(name: &str, misses: usize, steps: f64) -> Summary {
        Summary { name: name.into(), misses, entries: 10, cpu_mean: 0.1, cpu_max: 0.1, steps_mean: steps, retries: 0, reruns_to_settle: 0, went_on: 0, misses_by_kind: [0, 0, misses, 0], failed: 0 }
    }

    #[test]
    fn cheapest_within_budget_in_both_orders() {
        println!("choice: cheapest with no miss");
        let cheap = summary("cheap", 0, 3000.0);
        let dear = summary("dear", 0, 9000.0);
        let missing = summary("missing", 1, 1000.0);
        assert_eq!(choose(&[cheap.clone(), dear.clone(), missing.clone()], None), Choice::WithinBudget(0));
        assert_eq!(choose(&[missing.clone(), dear.clone(), cheap.clone()], None), Choice::WithinBudget(2));
        assert_eq!(choose(&[missing], None), Choice::None);
    }

    #[test]
    fn no_worse_than_the_rule_in_use_in_both_orders() {
        println!("choice: with none within the budget, the cheapest no worse of any kind than the rule in use");
        let in_use = Summary { misses_by_kind: [0, 0, 8, 156], misses: 164, ..summary("in_use", 0, 569.0) };
        let cheaper_worse = Summary { misses_by_kind: [0, 0, 64, 242], misses: 306, ..summary("cheaper_worse", 0, 485.0) };
        let cheaper_one_more = Summary { misses_by_kind: [0, 0, 9, 100], misses: 109, ..summary("one_more_charge", 0, 400.0) };
        let cheaper_no_worse = Summary { misses_by_kind: [0, 0, 8, 150], misses: 158, ..summary("no_worse", 0, 500.0) };
        let rows = [in_use.clone(), cheaper_worse.clone(), cheaper_one_more.clone(), cheaper_no_worse.clone()];
        assert_eq!(choose(&rows, Some(0)), Choice::NoWorseThanInUse(3));
        let reversed = [cheaper_no_worse.clone(), cheaper_one_more, cheaper_worse.clone(), in_use.clone()];
        assert_eq!(choose(&reversed, Some(3)), Choice::NoWorseThanInUse(0));
        assert_eq!(choose(&[cheaper_worse.clone(), in_use.clone()], Some(1)), Choice::NoWorseThanInUse(1));
        assert_eq!(choose(&[cheaper_worse.clone(), in_use.clone()], None), Choice::None);
        // a candidate with a failed point is never chosen
        let failed = Summary { failed: 1, misses_by_kind: [0, 0, 0, 0], misses: 0, ..summary("failed", 0, 100.0) };
        assert_eq!(choose(&[failed, in_use], Some(1)), Choice::NoWorseThanInUse(1));
    }

    fn values(x: f64) -> ArcValues {
        ArcValues { cell_rise: x, rise_transition: x, cell_fall: x, fall_transition: x, rise_capacitance: 0.002, fall_capacitance: 0.002, rise_capacitance_to_threshold: 0.0015, fall_capacitance_to_threshold: 0.0015, rise_energy: 2.0, fall_energy: 1.0 }
    }

    fn point() -> StudyPoint {
        StudyPoint {
            corner: "anchor_tt_1p50V_m40C".into(),
            cell: "sg13g2_nand3b_1".into(),
            arc: "B->Y".into(),
            point: SimPoint { temp_c: -40.0, vdd: 1.5, slew_ns: 0.0186, load_pf: 0.001 },
        }
    }

    #[test]
    fn candidate_without_reference_fails() {
        println!("a candidate point with no reference result");
        let e = compare(&[point()], &[None], &[Some(values(0.1))]).unwrap_err();
        assert!(format!("{e:#}").contains("no reference result"), "{e:#}");
        let rows = compare(&[point()], &[Some(values(0.1))], &[None]).unwrap();
        assert_eq!(rows.len(), 10);
        assert!(rows.iter().all(|r| !within_budget(r)));
        let rows = compare(&[point()], &[Some(values(0.1))], &[Some(values(0.1001))]).unwrap();
        assert!(rows.iter().all(within_budget));
    }

    #[test]
    fn missing_or_garbled_candidate_file_fails_naming_it() {
        println!("candidate file: missing, garbled, bad rule, and the project's own");
        let d = tempfile::tempdir().unwrap();
        let missing = d.path().join("measurement-study.toml");
        assert!(format!("{:#}", read_spec(&missing).unwrap_err()).contains("measurement-study.toml"));
        std::fs::write(&missing, "[reference]\nname = \"r\"\nrule = { settle_base_ns = 0.1 }\n").unwrap();
        let e = format!("{:#}", read_spec(&missing).unwrap_err());
        assert!(e.contains("garbled") && e.contains("measurement-study.toml"), "{e}");
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let own = read_spec(&root.join("spec/measurement-study.toml")).unwrap();
        let mut text = std::fs::read_to_string(root.join("spec/measurement-study.toml")).unwrap();
        text = text.replacen("step_divisor = ", "step_divisor = -", 1);
        std::fs::write(&missing, text).unwrap();
        assert!(format!("{:#}", read_spec(&missing).unwrap_err()).contains("divisor"));
        assert!(!own.candidate.is_empty());
    }

    #[test]
    fn reference_rule_steps_at_most_a_tenth_of_a_ps() {
        println!("the reference rule's step is 0.1 ps at every studied point");
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = read_spec(&root.join("spec/measurement-study.toml")).unwrap();
        let th = crate::measure::tests_thresholds();
        for (slew_ns, load_pf) in [(0.0186, 0.001), (2.5074, 2.4), (0.3294, 0.0648)] {
            let p = SimPoint { temp_c: 150.0, vdd: 1.2, slew_ns, load_pf };
            let w = crate::worker::Window::of(&p, &th, &spec.reference.rule, 0);
            assert!((w.tmax - 0.0001).abs() < 1e-15, "reference step {} ns", w.tmax);
        }
    }

    #[test]
    fn reference_settle_from_the_later_edge() {
        println!("reference settle: the later edge in both orders, the floor and the fallback");
        let mut v = values(0.01);
        // rise: 0.10 ns delay, 0.05 ns transition; fall: 0.02 ns, 0.01 ns; ramp 0.1 ns
        (v.cell_rise, v.rise_transition, v.cell_fall, v.fall_transition) = (0.10, 0.05, 0.02, 0.01);
        let expected = 0.10 - 0.05 + REFERENCE_TRANSITIONS * 0.05;
        assert!((reference_settle_ns(Some(&v), 0.1, 9.0) - expected).abs() < 1e-12);
        (v.cell_rise, v.rise_transition, v.cell_fall, v.fall_transition) = (0.02, 0.01, 0.10, 0.05);
        assert!((reference_settle_ns(Some(&v), 0.1, 9.0) - expected).abs() < 1e-12);
        // an edge done long before a slow ramp ends gets the floor
        assert_eq!(reference_settle_ns(Some(&v), 4.0, 9.0), 0.05);
        assert_eq!(reference_settle_ns(None, 0.1, 9.0), 9.0);
        v.cell_fall = f64::NAN;
        assert_eq!(reference_settle_ns(Some(&v), 0.1, 9.0), 9.0);
    }

    #[test]
    fn fastest_and_slowest_box_corner_in_any_order() {
        let corner = |vdd: f64, temp: f64| crate::spec::SpecCorner { name: String::new(), process: "tt".into(), vdd, temp };
        let mut corners = vec![corner(1.35, 60.0), corner(1.2, 25.0), corner(1.5, 25.0)];
        for _ in 0..2 {
            println!("box: corners in order {:?}", corners.iter().map(|c| c.vdd).collect::<Vec<_>>());
            let limits = Limits { cells: vec![], corners: corners.clone() };
            assert_eq!(fastest_and_slowest(&limits, "tt").unwrap(), [(1.5, -40.0), (1.2, 150.0)]);
            corners.reverse();
        }
        let limits = Limits { cells: vec![], corners };
        assert!(fastest_and_slowest(&limits, "nokit").is_err());
    }

    #[test]
    fn five_points_of_each_grid() {
        assert_eq!(corner_and_centre(7, 7), vec![(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]);
    }
}
