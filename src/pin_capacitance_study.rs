//! Pin capacitance study

use crate::cache::Cache;
use crate::flow::{self, SampleValues, SimStats};
use crate::liberty::{self, LibraryModel};
use crate::load::{self, Cases, Load, Row};
use crate::measure::Edge;
use crate::pin_capacitance::{self, Measure};
use crate::plan::{self, Setup};
use crate::pool::Pool;
use crate::sample::{self, SamplePoint};
use crate::spec::SpecCorner;
use crate::sta_compare::{self, BOUND, Compared};
use crate::timed_paths::{self, CellView};
use crate::worker::ArcValues;
use crate::write_corner::{self, Target};
use anyhow::{Context, Result, bail, ensure};
use std::fmt::Write;
use std::path::Path;

/// The corners of the choice: the kit's typical corner, and an ss corner at 1.08 V that is no
/// corner of the specification, no anchor and no study corner of the fit study.
fn targets() -> Vec<Target> {
    vec![
        Target::Named("typ_1p20V_25C".into()),
        Target::Point { process: "ss".into(), vdd: 1.08, temp: 10.0, name: Some("study_ss_1p08V_10C".into()) },
    ]
}

/// The equivalent-capacitor candidate's ideal loads, as shares of the fan-out times the least
/// to-threshold value and the greatest full-swing value of the pin.
const EQUIVALENT_LOW: f64 = 0.9;
const EQUIVALENT_HIGH: f64 = 1.1;

/// A candidate: a measure of the capacitance point, or the capacitor whose delay from the
/// reference driver equals the real input's.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Candidate {
    Measure(Measure),
    Equivalent,
}

impl Candidate {
    fn name(self) -> String {
        match self {
            Candidate::Measure(m) => m.name(),
            Candidate::Equivalent => "equivalent".into(),
        }
    }
}

/// The shares of the `between` candidates, each rise share with each fall share.
const RISE_SHARES: [f64; 6] = [0.40, 0.42, 0.44, 0.46, 0.48, 0.50];
const FALL_SHARES: [f64; 6] = [0.26, 0.28, 0.30, 0.32, 0.34, 0.36];

/// Every candidate, in the order of the report; the first of equals is chosen.
fn candidates() -> Vec<Candidate> {
    let mut out = vec![
        Candidate::Measure(Measure::Swing),
        Candidate::Measure(Measure::ToThreshold),
        Candidate::Measure(Measure::ToThresholdFloored),
        Candidate::Equivalent,
    ];
    for rise in RISE_SHARES {
        for fall in FALL_SHARES {
            out.push(Candidate::Measure(Measure::Between { rise, fall }));
        }
    }
    out
}

/// One input pin at one corner: its capacitance point's values, the equivalent capacitor
/// (rise, fall, pF) and the kit's own rise and fall capacitance where the kit has the corner.
struct PinResult {
    cell: String,
    pin: String,
    values: ArcValues,
    equivalent: (f64, f64),
    kit: Option<(f64, f64)>,
}

impl PinResult {
    fn of(&self, c: Candidate) -> (f64, f64) {
        match c {
            Candidate::Measure(m) => m.of(&self.values),
            Candidate::Equivalent => self.equivalent,
        }
    }
}

struct CornerResult {
    corner: SpecCorner,
    pins: Vec<PinResult>,
    /// load-case rows of each candidate, then of the kit's library where the kit has the corner
    rows: Vec<(String, Vec<Row>)>,
    /// timed-path rows of each candidate, then of the kit's library, in the same order
    paths: Vec<(String, Vec<timed_paths::Row>)>,
}

/// `vicorner study-pin-capacitance`: every candidate measure judged by OpenSTA against
/// ngspice on the load cases and the timed paths, at the study corners; writes
/// reports/pin-capacitance.md, and fails if the rule chooses no candidate, or one that is not
/// `pin_capacitance::WRITTEN`.
pub fn run(root: &Path, jobs: usize) -> Result<()> {
    let s = plan::setup(root)?;
    let cases = load::read_cases(&root.join(load::CASES_FILE), &s.cells)?;
    let cells: Vec<CellView> = s.cells.iter().map(CellView::of).collect::<Result<_>>()?;
    let paths = timed_paths::read_paths(root, &root.join(timed_paths::PATHS_FILE), &cells)?;
    let cache = Cache::open(&root.join("build/cache"))?;
    let pool = Pool::start(jobs, &root.join("build/runs"))?;
    let version = pool.ngspice_version.clone();
    let mut stats = SimStats::default();
    let mut results = Vec::new();
    for target in targets() {
        let r = write_corner::resolve(&s, &target, false)?;
        ensure!(!r.corner.is_held_out(), "study corner {} is held out", r.corner.name);
        let values = write_corner::anchor_values(&s, &cache, &version, &r.process)?;
        let (lib, excluded) = write_corner::corner_model(&s, &r, &values)?;
        if let Some((cell, why)) = excluded.first() {
            bail!("{cell} is left out of {}: {why}", r.corner.name);
        }
        let points = capacitance_points(&s, &pool, &cache, &version, &r.corner, &mut stats)?;
        results.push(study_corner(&s, root, &cases, &paths, &cells, &r.corner, &lib, points, jobs)?);
    }
    drop(pool);
    let out = root.join("reports/pin-capacitance.md");
    let least = least_worst(&results);
    std::fs::write(&out, report(&s, &version, &cases, &paths, &results, least)).with_context(|| format!("cannot write {}", out.display()))?;
    eprintln!("study-pin-capacitance: wrote {}", out.display());
    let (least, worst) = least.context("no candidate stays inside signoff's factor")?;
    let Some(chosen) = within_bound(least, worst) else {
        bail!(
            "no candidate keeps the load cases' driver delays and the timed paths within {} % at every study corner: the least worst inside signoff's factor is {} ({:.2} %); pin_capacitance::WRITTEN stays {}",
            100.0 * BOUND,
            least.name(),
            100.0 * worst,
            pin_capacitance::WRITTEN.name()
        );
    };
    ensure!(
        chosen == Candidate::Measure(pin_capacitance::WRITTEN),
        "the rule chooses {}, but pin_capacitance::WRITTEN is {}: set it to the choice, or say why not",
        chosen.name(),
        pin_capacitance::WRITTEN.name()
    );
    Ok(())
}

/// The capacitance point of every input pin at `corner`, simulated (or taken from the cache).
fn capacitance_points(s: &Setup, pool: &Pool, cache: &Cache, version: &str, corner: &SpecCorner, stats: &mut SimStats) -> Result<Vec<(String, String, ArcValues)>> {
    let planned = plan::plan_points(s, version, &corner.process, std::slice::from_ref(corner), |cp| {
        let (i, j) = cp.cap_point();
        Ok(vec![SamplePoint { slew_ns: cp.index_1[i], load_pf: cp.index_2[j], why: sample::CAPACITANCE }])
    })?;
    let mut got = SampleValues::new();
    flow::simulate_planned(s, pool, cache, &corner.process, planned, "capacitance points", &mut got, stats)?;
    stats.fail_on_failures("the capacitance points")?;
    let mut out = Vec::new();
    for (ci, cp) in s.cells.iter().enumerate() {
        for (pin, ai) in &cp.cap_source {
            let v = got.get(&(corner.process.clone(), ci, *ai, corner.name.clone())).and_then(|v| v.first()).with_context(|| format!("no capacitance point of {} {pin}", cp.kit.name))?;
            out.push((cp.kit.name.clone(), pin.clone(), v.1));
        }
    }
    Ok(out)
}

#[allow(clippy::too_many_arguments)]
fn study_corner(s: &Setup, root: &Path, cases: &Cases, paths: &timed_paths::Paths, cells: &[CellView], corner: &SpecCorner, lib: &LibraryModel, points: Vec<(String, String, ArcValues)>, jobs: usize) -> Result<CornerResult> {
    let work = load::work_dir(root, "study", &corner.name);
    let spice = load::simulate_cases(s, root, cases, corner, &work.join("ngspice"), jobs)?;
    let sims = sta_compare::run_each(&paths.paths, jobs, &format!("paths in ngspice at {}", corner.name), |p| timed_paths::simulate(s, root, p, cells, corner, &work.join("paths").join(&p.name)))?;
    let sims: Vec<timed_paths::SimPath> = sims.into_iter().zip(&paths.paths).map(|(r, p)| r.with_context(|| format!("path {} at {}", p.name, corner.name))).collect::<Result<_>>()?;
    let labels: Vec<String> = paths.paths.iter().map(|p| p.stages_label(cells)).collect::<Result<_>>()?;
    let time_paths = |lib: &Path, tag: &str| -> Result<Vec<timed_paths::Row>> {
        let mut rows = Vec::new();
        for ((p, sim), label) in paths.paths.iter().zip(&sims).zip(&labels) {
            rows.extend(timed_paths::time_path(root, lib, &work.join(format!("paths-{tag}")).join(&p.name), p, label, sim)?);
        }
        Ok(rows)
    };
    let kit_lib = s.kit.liberty(&corner.name);

    // the equivalent capacitor: reference driver, greatest fan-out, first transition
    let first = &cases.cases[0];
    let fanout = cases.cases.iter().map(|c| c.fanout).max().context("no case")?;
    let template = crate::deck::load_template(&root.join("decks/load.sp"))?;
    let mut pins = Vec::new();
    let mut decks = Vec::new();
    let mut refs = Vec::new();
    for (cell, pin, v) in points {
        let k = cases
            .cases
            .iter()
            .position(|c| c.driver == first.driver && c.fanout == fanout && c.slew_ns == first.slew_ns && c.receiver.cell == cell && c.receiver.pin == pin)
            .with_context(|| format!("no reference case into {cell} {pin}"))?;
        let n = fanout as f64;
        let low = n * EQUIVALENT_LOW * v.rise_capacitance_to_threshold.min(v.fall_capacitance_to_threshold);
        let high = n * EQUIVALENT_HIGH * v.rise_capacitance.max(v.fall_capacitance);
        for (tag, c) in [("low", low), ("high", high)] {
            let deck = load::render_deck(&template, &s.kit.netlist(), &cases.cases[k], Load::Capacitor(c), corner, &s.th, cases.receiver_load_pf)?;
            decks.push((format!("{}-ideal-{tag}", cases.cases[k].name), deck));
        }
        refs.push((k, low, high));
        pins.push(PinResult { cell, pin, values: v, equivalent: (f64::NAN, f64::NAN), kit: None });
    }
    let ideal = load::run_decks(&s.kit, &work.join("ideal"), &decks, jobs, &format!("ideal loads at {}", corner.name))?;
    for (p, ((k, low, high), pair)) in pins.iter_mut().zip(refs.iter().zip(ideal.chunks(2))) {
        let (lo, hi) = match (&pair[0], &pair[1]) {
            (Ok(a), Ok(b)) => (a, b),
            (Err(e), _) | (_, Err(e)) => bail!("ideal load run of {} {} failed: {e:#}", p.cell, p.pin),
        };
        let eq = |e: Edge| equivalent(*low, *high, lo.of(e), hi.of(e), spice[*k].of(e)).map(|c| c / fanout as f64);
        p.equivalent = (eq(Edge::Rise)?, eq(Edge::Fall)?);
    }

    // every candidate's library, then the kit's
    let all = candidates();
    let lib_of = |c: &Candidate| work.join(format!("{}.lib", c.name()));
    for cand in &all {
        let mut l = lib.clone();
        set_pin_capacitances(&mut l, &pins, *cand)?;
        liberty::write::write_library_file(&l, &lib_of(cand))?;
    }
    let timed = sta_compare::run_each(&all, jobs, &format!("OpenSTA on each candidate at {}", corner.name), |cand| -> Result<(Vec<Row>, Vec<timed_paths::Row>)> {
        let path = lib_of(cand);
        let sta = load::run_sta(root, &path, &work.join(format!("sta-{}", cand.name())), &cases.cases)?;
        Ok((load::rows(&cases.cases, &spice, &sta)?, time_paths(&path, &cand.name())?))
    })?;
    let mut rows = Vec::new();
    let mut path_rows = Vec::new();
    for (cand, got) in all.iter().zip(timed) {
        let (load_rows, p_rows) = got.with_context(|| format!("candidate {} at {}", cand.name(), corner.name))?;
        rows.push((cand.name(), load_rows));
        path_rows.push((cand.name(), p_rows));
    }
    if kit_lib.is_file() {
        let sta = load::run_sta(root, &kit_lib, &work.join("sta-kit"), &cases.cases)?;
        rows.push(("kit library".to_string(), load::rows(&cases.cases, &spice, &sta)?));
        path_rows.push(("kit library".to_string(), time_paths(&kit_lib, "kit")?));
        // the kit's capacitance as OpenSTA takes it (the upper end of a *_capacitance_range)
        for (p, (k, _, _)) in pins.iter_mut().zip(&refs) {
            p.kit = Some((sta[*k].load_rise_pf / fanout as f64, sta[*k].load_fall_pf / fanout as f64));
        }
    }
    Ok(CornerResult { corner: corner.clone(), pins, rows, paths: path_rows })
}

/// A candidate's pins, edges and study corners outside signoff's factor, out of how many.
fn outside_factor(results: &[CornerResult], cand: Candidate) -> (usize, usize) {
    let outside = results
        .iter()
        .flat_map(|cr| cr.pins.iter())
        .map(|p| {
            let (r, f) = p.of(cand);
            let (sr, sf) = Measure::Swing.of(&p.values);
            usize::from(pin_capacitance::margin_to_signoff(r, sr) < 0.0) + usize::from(pin_capacitance::margin_to_signoff(f, sf) < 0.0)
        })
        .sum::<usize>();
    (outside, results.iter().map(|cr| 2 * cr.pins.len()).sum())
}

/// A candidate's worst absolute error over both corners: on the load cases, on the timed paths.
fn worst_errors(results: &[CornerResult], cand: Candidate) -> (f64, f64) {
    let name = cand.name();
    let load = results.iter().flat_map(|cr| cr.rows.iter().filter(|(n, _)| *n == name).flat_map(|(_, rows)| rows.iter())).map(|r| r.error().abs()).fold(0.0, f64::max);
    let paths = results.iter().flat_map(|cr| cr.paths.iter().filter(|(n, _)| *n == name).flat_map(|(_, rows)| rows.iter())).map(|r| r.error().abs()).fold(0.0, f64::max);
    (load, paths)
}

/// Of the candidates inside signoff's factor at every pin, edge and study corner, the one of
/// least worst absolute error over the load cases and the timed paths together, with that
/// error; the first of equals.
fn least_worst(results: &[CornerResult]) -> Option<(Candidate, f64)> {
    pick(candidates().into_iter().map(|c| {
        let (load, paths) = worst_errors(results, c);
        (c, outside_factor(results, c).0 == 0, load.max(paths))
    }))
}

/// The rule's choice: the least worst candidate, if its worst error lies within the bound on
/// both the load cases and the timed paths; none otherwise.
fn within_bound(least: Candidate, worst: f64) -> Option<Candidate> {
    (worst <= BOUND).then_some(least)
}

/// Of (candidate, inside the factor, worst error), the admitted one of least worst error, with
/// that error; the first of equals.
fn pick(scored: impl Iterator<Item = (Candidate, bool, f64)>) -> Option<(Candidate, f64)> {
    let mut best: Option<(Candidate, f64)> = None;
    for (c, inside, worst) in scored {
        if inside && best.is_none_or(|(_, w)| worst < w) {
            best = Some((c, worst));
        }
    }
    best
}

/// The capacitance (pF) at which an ideal load's delay equals `real`, by the straight line
/// through the delays at `low` and `high`.
fn equivalent(low: f64, high: f64, d_low: f64, d_high: f64, real: f64) -> Result<f64> {
    ensure!(d_high > d_low, "delay into {high} pF ({d_high} ns) is not above the delay into {low} pF ({d_low} ns)");
    Ok(low + (real - d_low) / (d_high - d_low) * (high - low))
}

/// Sets every input pin's rise, fall and plain capacitance to the candidate's values.
fn set_pin_capacitances(lib: &mut LibraryModel, pins: &[PinResult], cand: Candidate) -> Result<()> {
    for p in pins {
        let cell = lib.cells.iter_mut().find(|c| c.name == p.cell).with_context(|| format!("library has no {}", p.cell))?;
        let pm = cell.pins.iter_mut().find(|x| x.name == p.pin).with_context(|| format!("library has no {} {}", p.cell, p.pin))?;
        let (r, f) = p.of(cand);
        ensure!(r.is_finite() && r > 0.0 && f.is_finite() && f > 0.0, "{} {} {}: capacitance {r} / {f} pF", cand.name(), p.cell, p.pin);
        pm.rise_capacitance = Some(r);
        pm.fall_capacitance = Some(f);
        pm.capacitance = Some(0.5 * (r + f));
    }
    Ok(())
}

fn median_abs(rows: &[Row]) -> f64 {
    let mut v: Vec<f64> = rows.iter().map(|r| r.error().abs()).collect();
    v.sort_by(f64::total_cmp);
    if v.is_empty() {
        return f64::NAN;
    }
    let m = v.len() / 2;
    if v.len() % 2 == 1 { v[m] } else { 0.5 * (v[m - 1] + v[m]) }
}

/// The report "Pin capacitance study"; `least` is the least worst candidate and its error, as
/// least_worst gives them.
fn report(s: &Setup, version: &str, cases: &Cases, paths: &timed_paths::Paths, results: &[CornerResult], least: Option<(Candidate, f64)>) -> String {
    let mut md = String::new();
    let shares = |v: &[f64]| v.iter().map(|x| format!("{x:.2}")).collect::<Vec<_>>().join(", ");
    let _ = writeln!(md, "# Pin capacitance study\n");
    let _ = writeln!(
        md,
        "Generated by `vicorner study-pin-capacitance` (src/pin_capacitance_study.rs) with ngspice \"{}\", kit inputs digest {}. Each candidate's capacitances were written into a copy of the library that `vicorner write` predicts at the corner from the anchors of spec/anchors.toml. From it OpenSTA 3.1.0 computed the driver delays of the {} fixed cases of {} (sta/load_by_cell_input.tcl) and the delays of the {} timed paths of {} ({}). ngspice ran the same cases and paths on the kit's transistor netlists with the real receivers (decks/load.sp and decks/path.sp, each edge from its DC operating point). Candidates:\n",
        version.trim_start_matches("** "),
        &s.digest[..12],
        cases.cases.len(),
        load::CASES_FILE,
        paths.paths.len(),
        timed_paths::PATHS_FILE,
        timed_paths::STA_SCRIPT
    );
    let _ = writeln!(md, "| candidate | what it writes |\n|---|---|");
    let _ = writeln!(md, "| swing | charge into the pin over the whole input edge, over the supply |");
    let _ = writeln!(md, "| to_threshold | charge from the start of the input ramp until it reaches the delay threshold, over the voltage swung by then |");
    let _ = writeln!(md, "| to_threshold_floored | to_threshold, but at least {} of the full-swing charge, so that it stays inside signoff's factor of {} |", pin_capacitance::FLOOR_SHARE, pin_capacitance::SIGNOFF_FACTOR);
    let _ = writeln!(md, "| equivalent | the ideal capacitor whose delay from {} into {} inputs at {} ns equals the real inputs' delay (linear between two ideal-capacitor runs) |", cases.cases[0].driver.label(), cases.cases.iter().map(|c| c.fanout).max().unwrap_or(0), cases.cases[0].slew_ns);
    let _ = writeln!(md, "| between_rR_fF | to_threshold plus the share R (rise_capacitance) or F (fall_capacitance) of the way to swing, at least {} of the full-swing charge; R is one of {} and F one of {} |", pin_capacitance::FLOOR_SHARE, shares(&RISE_SHARES), shares(&FALL_SHARES));
    let _ = writeln!(md, "| kit library | the kit's own library, its tables and capacitances (read, never written; only where the kit has the corner). Its capacitance column is the load OpenSTA put on the reference driver over the fan-out: OpenSTA takes the upper end of the kit's rise_capacitance_range and fall_capacitance_range |\n");
    let _ = writeln!(md, "The capacitance point of each pin is its first arc at the kit's middle input transition and the smallest load, driven by an ideal ramp. A load case's driver delay, and a timed path's delay, must lie within {} % of ngspice.\n", 100.0 * BOUND);

    let _ = writeln!(md, "## Delay error by candidate\n");
    let _ = writeln!(md, "| corner | candidate | load cases: worst error | median of abs. error | past {b} % | timed paths: worst error | past {b} % |\n|---|---|---|---|---|---|---|", b = 100.0 * BOUND);
    for cr in results {
        for ((name, rows), (_, prows)) in cr.rows.iter().zip(&cr.paths) {
            let w = sta_compare::worst(rows);
            let past = rows.iter().filter(|r| !r.within(BOUND)).count();
            let pw = sta_compare::worst(prows);
            let ppast = prows.iter().filter(|r| !r.within(BOUND)).count();
            let edge = |e: Edge| if e == Edge::Rise { "rise" } else { "fall" };
            let _ = writeln!(
                md,
                "| {} | {name} | {} | {:.2} % | {past} | {} | {ppast} |",
                cr.corner.name,
                w.map_or("-".into(), |w| format!("{:+.2} % ({} {})", 100.0 * w.error(), w.case, edge(w.edge))),
                100.0 * median_abs(rows),
                pw.map_or("-".into(), |w| format!("{:+.2} % ({} input {})", 100.0 * w.error(), w.path, edge(w.edge)))
            );
        }
    }

    let _ = writeln!(md, "\n## Choice\n");
    let _ = writeln!(md, "A candidate may be written only if it stays inside signoff's factor at every pin, edge and study corner; of those, the one of least worst error over both corners, on the load cases and the timed paths together, is chosen (the first of equals, in the order below), if that error is within {} %. Otherwise the rule chooses none, and the written measure stays.\n", 100.0 * BOUND);
    let _ = writeln!(md, "| candidate | pin, edge and corner outside the factor | worst abs. error, load cases | worst abs. error, timed paths |\n|---|---|---|---|");
    for cand in candidates() {
        let (outside, total) = outside_factor(results, cand);
        let (load, paths) = worst_errors(results, cand);
        let _ = writeln!(md, "| {} | {outside} of {total} | {:.2} % | {:.2} % |", cand.name(), 100.0 * load, 100.0 * paths);
    }
    let chosen = match least {
        Some((c, w)) if within_bound(c, w).is_some() => c.name(),
        Some((c, w)) => format!("none: no candidate keeps both within {} %; the least worst, {}, has a worst error of {:.2} %", 100.0 * BOUND, c.name(), 100.0 * w),
        None => "none: no candidate stays inside signoff's factor".to_string(),
    };
    let _ = writeln!(md, "\nChosen by the rule: {chosen}. Written: {} (`pin_capacitance::WRITTEN`).", pin_capacitance::WRITTEN.name());
    let _ = writeln!(md, "\n## Capacitance of each pin\n");
    let _ = writeln!(md, "Values in fF. The margin is each measure's share of the full-swing charge times {}, less one: signoff fails a pin below zero.\n", pin_capacitance::SIGNOFF_FACTOR);
    let written = Candidate::Measure(pin_capacitance::WRITTEN);
    let _ = writeln!(md, "| corner | pin | edge | swing | to_threshold | floored | written | equivalent | kit | margin to_threshold | margin floored | margin written | margin equivalent |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    for cr in results {
        for p in &cr.pins {
            for (k, edge) in [(0, "rise"), (1, "fall")] {
                let pick = |c: Candidate| if k == 0 { p.of(c).0 } else { p.of(c).1 };
                let swing = pick(Candidate::Measure(Measure::Swing));
                let m = |c: Candidate| format!("{:+.1} %", 100.0 * pin_capacitance::margin_to_signoff(pick(c), swing));
                let kit = p.kit.map_or("-".into(), |(r, f)| format!("{:.3}", 1e3 * if k == 0 { r } else { f }));
                let _ = writeln!(
                    md,
                    "| {} | {} {} | {edge} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {kit} | {} | {} | {} | {} |",
                    cr.corner.name,
                    p.cell,
                    p.pin,
                    1e3 * swing,
                    1e3 * pick(Candidate::Measure(Measure::ToThreshold)),
                    1e3 * pick(Candidate::Measure(Measure::ToThresholdFloored)),
                    1e3 * pick(written),
                    1e3 * pick(Candidate::Equivalent),
                    m(Candidate::Measure(Measure::ToThreshold)),
                    m(Candidate::Measure(Measure::ToThresholdFloored)),
                    m(written),
                    m(Candidate::Equivalent)
                );
            }
        }
    }
    md
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn equivalent_capacitor_on_the_line_and_off_its_ends() {
        // delay 0.1 ns at 10 fF, 0.2 ns at 30 fF
        assert!((equivalent(0.010, 0.030, 0.1, 0.2, 0.15).unwrap() - 0.020).abs() < 1e-12);
        assert!((equivalent(0.010, 0.030, 0.1, 0.2, 0.09).unwrap() - 0.008).abs() < 1e-12);
        assert!((equivalent(0.010, 0.030, 0.1, 0.2, 0.25).unwrap() - 0.040).abs() < 1e-12);
        assert!(equivalent(0.010, 0.030, 0.2, 0.1, 0.15).is_err());
        assert!(equivalent(0.010, 0.030, 0.1, 0.1, 0.15).is_err());
    }

    #[test]
    fn the_choice_is_the_least_worst_admitted_candidate_in_either_order() {
        let a = Candidate::Measure(Measure::Between { rise: 0.4, fall: 0.3 });
        let b = Candidate::Measure(Measure::Between { rise: 0.45, fall: 0.3 });
        let out = Candidate::Measure(Measure::ToThreshold);
        // unequal worst errors, both orders
        assert_eq!(pick([(a, true, 0.0951), (b, true, 0.0950)].into_iter()), Some((b, 0.0950)));
        assert_eq!(pick([(b, true, 0.0950), (a, true, 0.0951)].into_iter()), Some((b, 0.0950)));
        // a smaller error outside signoff's factor is not admitted
        assert_eq!(pick([(out, false, 0.04), (a, true, 0.0951)].into_iter()), Some((a, 0.0951)));
        // equals: the first
        assert_eq!(pick([(a, true, 0.09), (b, true, 0.09)].into_iter()), Some((a, 0.09)));
        assert_eq!(pick([(out, false, 0.04)].into_iter()), None);
    }

    #[test]
    fn the_least_worst_is_chosen_only_within_the_bound() {
        let a = Candidate::Measure(Measure::Between { rise: 0.4, fall: 0.3 });
        assert_eq!(BOUND, 0.10);
        assert_eq!(within_bound(a, 0.0999), Some(a));
        assert_eq!(within_bound(a, 0.10), Some(a));
        // just past the bound: no choice
        assert_eq!(within_bound(a, 0.1001), None);
        // the least worst of two past the bound is still no choice, in either order
        let b = Candidate::Measure(Measure::Between { rise: 0.45, fall: 0.3 });
        for scored in [[(a, true, 0.1040), (b, true, 0.1017)], [(b, true, 0.1017), (a, true, 0.1040)]] {
            let (c, w) = pick(scored.into_iter()).unwrap();
            assert_eq!((c, w), (b, 0.1017));
            assert_eq!(within_bound(c, w), None);
        }
    }

    #[test]
    fn every_written_measure_is_a_candidate() {
        assert!(candidates().contains(&Candidate::Measure(pin_capacitance::WRITTEN)));
        assert_eq!(candidates().len(), 4 + RISE_SHARES.len() * FALL_SHARES.len());
    }

    #[test]
    fn median_of_odd_and_even_counts_by_magnitude() {
        let r = |sta: f64| Row { case: "c".into(), edge: Edge::Rise, spice_ns: 1.0, sta_ns: sta };
        assert!((median_abs(&[r(1.01), r(0.9), r(1.05)]) - 0.05).abs() < 1e-12);
        assert!((median_abs(&[r(1.01), r(0.97), r(1.05), r(0.9)]) - 0.04).abs() < 1e-12);
        assert!(median_abs(&[]).is_nan());
    }
}
