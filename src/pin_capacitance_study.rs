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
    fn name(self) -> &'static str {
        match self {
            Candidate::Measure(m) => m.name(),
            Candidate::Equivalent => "equivalent",
        }
    }
}

const CANDIDATES: [Candidate; 4] = [
    Candidate::Measure(Measure::Swing),
    Candidate::Measure(Measure::ToThreshold),
    Candidate::Measure(Measure::ToThresholdFloored),
    Candidate::Equivalent,
];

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
    /// rows of each candidate, then of the kit's library where the kit has the corner
    rows: Vec<(String, Vec<Row>)>,
}

/// `vicorner study-pin-capacitance`: every candidate measure judged by OpenSTA against
/// ngspice on the load cases, at the study corners; writes reports/pin-capacitance.md.
pub fn run(root: &Path, jobs: usize) -> Result<()> {
    let s = plan::setup(root)?;
    let cases = load::read_cases(&root.join(load::CASES_FILE), &s.cells)?;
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
        results.push(study_corner(&s, root, &cases, &r.corner, &lib, points, jobs)?);
    }
    drop(pool);
    let out = root.join("reports/pin-capacitance.md");
    std::fs::write(&out, report(&s, &version, &cases, &results)).with_context(|| format!("cannot write {}", out.display()))?;
    eprintln!("study-pin-capacitance: wrote {}", out.display());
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

fn study_corner(s: &Setup, root: &Path, cases: &Cases, corner: &SpecCorner, lib: &LibraryModel, points: Vec<(String, String, ArcValues)>, jobs: usize) -> Result<CornerResult> {
    let work = load::work_dir(root, "study", &corner.name);
    let spice = load::simulate_cases(s, root, cases, corner, &work.join("ngspice"), jobs)?;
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
    let mut rows = Vec::new();
    for cand in CANDIDATES {
        let mut l = lib.clone();
        set_pin_capacitances(&mut l, &pins, cand)?;
        let path = work.join(format!("{}.lib", cand.name()));
        liberty::write::write_library_file(&l, &path)?;
        let sta = load::run_sta(root, &path, &work.join(format!("sta-{}", cand.name())), &cases.cases)?;
        rows.push((cand.name().to_string(), load::rows(&cases.cases, &spice, &sta)?));
    }
    if kit_lib.is_file() {
        let sta = load::run_sta(root, &kit_lib, &work.join("sta-kit"), &cases.cases)?;
        rows.push(("kit library".to_string(), load::rows(&cases.cases, &spice, &sta)?));
        // the kit's capacitance as OpenSTA takes it (the upper end of a *_capacitance_range)
        for (p, (k, _, _)) in pins.iter_mut().zip(&refs) {
            p.kit = Some((sta[*k].load_rise_pf / fanout as f64, sta[*k].load_fall_pf / fanout as f64));
        }
    }
    Ok(CornerResult { corner: corner.clone(), pins, rows })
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

fn report(s: &Setup, version: &str, cases: &Cases, results: &[CornerResult]) -> String {
    let mut md = String::new();
    let _ = writeln!(md, "# Pin capacitance study\n");
    let _ = writeln!(
        md,
        "Generated by `vicorner study-pin-capacitance` (src/pin_capacitance_study.rs) with ngspice \"{}\", kit inputs digest {}. Each candidate's capacitances were written into a copy of the library that `vicorner write` predicts at the corner from the anchors of spec/anchors.toml, and OpenSTA 3.1.0 (sta/load_by_cell_input.tcl) computed the driver delays of the {} fixed cases of {} from it. ngspice ran the same cases on the kit's transistor netlists with the real receivers (decks/load.sp, each edge from its DC operating point). Candidates:\n",
        version.trim_start_matches("** "),
        &s.digest[..12],
        cases.cases.len(),
        load::CASES_FILE
    );
    let _ = writeln!(md, "| candidate | what it writes |\n|---|---|");
    let _ = writeln!(md, "| swing | charge into the pin over the whole input edge, over the supply (the measure written before this study) |");
    let _ = writeln!(md, "| to_threshold | charge from the start of the input ramp until it reaches the delay threshold, over the voltage swung by then |");
    let _ = writeln!(md, "| to_threshold_floored | to_threshold, but at least {} of the full-swing charge, so that it stays inside signoff's factor of {} |", pin_capacitance::FLOOR_SHARE, pin_capacitance::SIGNOFF_FACTOR);
    let _ = writeln!(md, "| equivalent | the ideal capacitor whose delay from {} into {} inputs at {} ns equals the real inputs' delay (linear between two ideal-capacitor runs) |", cases.cases[0].driver.label(), cases.cases.iter().map(|c| c.fanout).max().unwrap_or(0), cases.cases[0].slew_ns);
    let _ = writeln!(md, "| kit library | the kit's own library, its tables and capacitances (read, never written; only where the kit has the corner). Its capacitance column is the load OpenSTA put on the reference driver over the fan-out: OpenSTA takes the upper end of the kit's rise_capacitance_range and fall_capacitance_range |\n");
    let _ = writeln!(md, "The capacitance point of each pin is its first arc at the kit's middle input transition and the smallest load, driven by an ideal ramp. Every case's driver delay must lie within {} % of ngspice.\n", 100.0 * BOUND);

    let _ = writeln!(md, "## Delay error by candidate\n");
    let _ = writeln!(md, "| corner | candidate | delays | worst error | median of abs. error | past {} % |\n|---|---|---|---|---|---|", 100.0 * BOUND);
    for cr in results {
        for (name, rows) in &cr.rows {
            let w = sta_compare::worst(rows);
            let past = rows.iter().filter(|r| !r.within(BOUND)).count();
            let _ = writeln!(
                md,
                "| {} | {name} | {} | {} | {:.2} % | {past} |",
                cr.corner.name,
                rows.len(),
                w.map_or("-".into(), |w| format!("{:+.2} % ({} {})", 100.0 * w.error(), w.case, if w.edge == Edge::Rise { "rise" } else { "fall" })),
                100.0 * median_abs(rows)
            );
        }
    }

    let _ = writeln!(md, "\n## Choice\n");
    let _ = writeln!(md, "A candidate may be written only if it stays inside signoff's factor at every pin, edge and study corner; of those, the one of least worst delay error over both corners is chosen.\n");
    let _ = writeln!(md, "| candidate | pin, edge and corner outside the factor | worst abs. delay error over both corners |\n|---|---|---|");
    for cand in CANDIDATES {
        let outside = results
            .iter()
            .flat_map(|cr| cr.pins.iter())
            .map(|p| {
                let (r, f) = p.of(cand);
                let (sr, sf) = Measure::Swing.of(&p.values);
                usize::from(pin_capacitance::margin_to_signoff(r, sr) < 0.0) + usize::from(pin_capacitance::margin_to_signoff(f, sf) < 0.0)
            })
            .sum::<usize>();
        let worst = results
            .iter()
            .flat_map(|cr| cr.rows.iter().filter(|(n, _)| n == cand.name()).flat_map(|(_, rows)| rows.iter()))
            .map(|r| r.error().abs())
            .fold(0.0, f64::max);
        let total: usize = results.iter().map(|cr| 2 * cr.pins.len()).sum();
        let _ = writeln!(md, "| {} | {outside} of {total} | {:.2} % |", cand.name(), 100.0 * worst);
    }
    let _ = writeln!(md, "\nWritten: {} (`pin_capacitance::WRITTEN`).", pin_capacitance::WRITTEN.name());
    let _ = writeln!(md, "\n## Capacitance of each pin\n");
    let _ = writeln!(md, "Values in fF. The margin is each measure's share of the full-swing charge times {}, less one: signoff fails a pin below zero.\n", pin_capacitance::SIGNOFF_FACTOR);
    let _ = writeln!(md, "| corner | pin | edge | swing | to_threshold | floored | equivalent | kit | margin to_threshold | margin floored | margin equivalent |\n|---|---|---|---|---|---|---|---|---|---|---|");
    for cr in results {
        for p in &cr.pins {
            for (k, edge) in [(0, "rise"), (1, "fall")] {
                let pick = |c: Candidate| if k == 0 { p.of(c).0 } else { p.of(c).1 };
                let swing = pick(Candidate::Measure(Measure::Swing));
                let m = |c: Candidate| format!("{:+.1} %", 100.0 * pin_capacitance::margin_to_signoff(pick(c), swing));
                let kit = p.kit.map_or("-".into(), |(r, f)| format!("{:.3}", 1e3 * if k == 0 { r } else { f }));
                let _ = writeln!(
                    md,
                    "| {} | {} {} | {edge} | {:.3} | {:.3} | {:.3} | {:.3} | {kit} | {} | {} | {} |",
                    cr.corner.name,
                    p.cell,
                    p.pin,
                    1e3 * swing,
                    1e3 * pick(Candidate::Measure(Measure::ToThreshold)),
                    1e3 * pick(Candidate::Measure(Measure::ToThresholdFloored)),
                    1e3 * pick(Candidate::Equivalent),
                    m(Candidate::Measure(Measure::ToThreshold)),
                    m(Candidate::Measure(Measure::ToThresholdFloored)),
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
    fn median_of_odd_and_even_counts_by_magnitude() {
        let r = |sta: f64| Row { case: "c".into(), edge: Edge::Rise, spice_ns: 1.0, sta_ns: sta };
        assert!((median_abs(&[r(1.01), r(0.9), r(1.05)]) - 0.05).abs() < 1e-12);
        assert!((median_abs(&[r(1.01), r(0.97), r(1.05), r(0.9)]) - 0.04).abs() < 1e-12);
        assert!(median_abs(&[]).is_nan());
    }
}
