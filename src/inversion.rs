//! Temperature of least delay

use crate::cache::Cache;
use crate::fit::{self, Fitted, Point, Scale};
use crate::model::{self, FittedCell};
use crate::inversion_plot::{self, Panel};
use crate::plan::{self, CellPlan, Setup};
use crate::report::{self, HeldOutEntry};
use crate::spec::ProcessAnchors;
use anyhow::{Context, Result, bail};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// The report and its plot, under report::report_dir.
pub const REPORT_FILE: &str = "inversion.md";
pub const PLOT_FILE: &str = "inversion.svg";

/// Temperatures searched, degrees Celsius: the range the libraries are written for.
pub const T_LOW_C: f64 = -40.0;
pub const T_HIGH_C: f64 = 150.0;
/// Step of the scan, C.
pub const SCAN_STEP_C: f64 = 1.0;
/// Width at which the golden-section search stops, C.
const REFINE_C: f64 = 1e-3;
/// Arcs drawn in the plot.
pub const PLOTTED: usize = 6;

/// Delay (ns) at a temperature (C).
pub type Curve<'a> = dyn Fn(f64) -> Result<f64> + 'a;

fn finite(delay: &Curve, t: f64) -> Result<f64> {
    let y = delay(t)?;
    if !y.is_finite() {
        bail!("delay {y} at {t} C is not finite");
    }
    Ok(y)
}

/// `delay` at every scan temperature from `low` to `high`, both ends included.
pub fn scan(delay: &Curve, low: f64, high: f64) -> Result<Vec<(f64, f64)>> {
    if !(low < high) {
        bail!("temperature range {low}..{high} C is empty");
    }
    let n = ((high - low) / SCAN_STEP_C).ceil() as usize;
    (0..=n)
        .map(|k| {
            let t = if k == n { high } else { low + k as f64 * SCAN_STEP_C };
            Ok((t, finite(delay, t)?))
        })
        .collect()
}

fn golden(delay: &Curve, mut a: f64, mut b: f64) -> Result<(f64, f64)> {
    let r = 0.5 * (5f64.sqrt() - 1.0);
    let (mut c, mut d) = (b - r * (b - a), a + r * (b - a));
    let (mut fc, mut fd) = (finite(delay, c)?, finite(delay, d)?);
    while b - a > REFINE_C {
        if fc <= fd {
            (b, d, fd) = (d, c, fc);
            c = b - r * (b - a);
            fc = finite(delay, c)?;
        } else {
            (a, c, fc) = (c, d, fd);
            d = a + r * (b - a);
            fd = finite(delay, d)?;
        }
    }
    let t = 0.5 * (a + b);
    Ok((t, finite(delay, t)?))
}

/// The least of `delay` and its temperature, from its scan: the least scan point (the first of
/// equals), refined by a golden-section search between its two neighbours and kept only where
/// the search finds less. Both ends are scan points, so a least at either end stays exact.
pub fn least_of_scan(delay: &Curve, scan: &[(f64, f64)]) -> Result<(f64, f64)> {
    let k = (0..scan.len()).reduce(|best, k| if scan[k].1 < scan[best].1 { k } else { best }).context("empty scan")?;
    let (a, b) = (scan[k.saturating_sub(1)].0, scan[(k + 1).min(scan.len() - 1)].0);
    if a == b {
        return Ok(scan[k]);
    }
    let refined = golden(delay, a, b)?;
    Ok(if refined.1 < scan[k].1 { refined } else { scan[k] })
}

/// The least of `delay` over `low`..`high` C: its temperature and value (ns).
pub fn least(delay: &Curve, low: f64, high: f64) -> Result<(f64, f64)> {
    least_of_scan(delay, &scan(delay, low, high)?)
}

/// An arc edge's delay over the written temperatures at one grid point and supply.
#[derive(Debug, Clone)]
pub struct Sweep {
    pub least_c: f64,
    pub least_ns: f64,
    pub greatest_c: f64,
    pub greatest_ns: f64,
    pub cold_ns: f64,
    pub hot_ns: f64,
    /// The delay at every scan temperature (C, ns).
    pub scan: Vec<(f64, f64)>,
}

impl Sweep {
    /// The sweep of `delay` over T_LOW_C..T_HIGH_C; a least that is not positive fails, as its
    /// spread in % has no meaning.
    pub fn of(delay: &Curve) -> Result<Sweep> {
        let scan = scan(delay, T_LOW_C, T_HIGH_C)?;
        let (least_c, least_ns) = least_of_scan(delay, &scan)?;
        let negated = |t: f64| delay(t).map(|y| -y);
        let negated_scan: Vec<(f64, f64)> = scan.iter().map(|&(t, y)| (t, -y)).collect();
        let (greatest_c, greatest) = least_of_scan(&negated, &negated_scan)?;
        if least_ns <= 0.0 {
            bail!("least delay {:.4} ps at {least_c:.1} C is not positive, so its spread in % is not defined", 1000.0 * least_ns);
        }
        let (cold_ns, hot_ns) = (scan[0].1, scan[scan.len() - 1].1);
        Ok(Sweep { least_c, least_ns, greatest_c, greatest_ns: -greatest, cold_ns, hot_ns, scan })
    }

    pub fn spread_ps(&self) -> f64 {
        1000.0 * (self.greatest_ns - self.least_ns)
    }

    /// Greatest less least, in % of the least.
    pub fn spread_pct(&self) -> f64 {
        100.0 * (self.greatest_ns - self.least_ns) / self.least_ns
    }

    /// The least lies above 125 C.
    pub fn extrapolated(&self) -> bool {
        self.least_c > fit::T_MAX_C
    }
}

/// Where a sweep's delay is least: a temperature (C), or nowhere the fit can tell.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Least {
    At(f64),
    FlatWithinFitError,
}

/// The least of `sweep`, or flat where its spread in % is below `heldout_pct`.
pub fn least_or_flat(sweep: &Sweep, heldout_pct: f64) -> Least {
    if sweep.spread_pct() < heldout_pct { Least::FlatWithinFitError } else { Least::At(sweep.least_c) }
}

/// An arc of the report: a state or plain arc of the plan, or the default arc of a pin with
/// states, whose delay at each temperature is its slowest state's.
#[derive(Debug, Clone, PartialEq)]
pub struct ReportArc {
    pub label: String,
    /// Indices into the plan's arcs: one, or every state of the pin.
    pub states: Vec<usize>,
}

/// The arcs of a cell as its library writes them: for each output and related pin, the state
/// arcs and then the default arc, or the plain arc.
pub fn report_arcs(cp: &CellPlan) -> Vec<ReportArc> {
    let mut pins: Vec<(&str, &str)> = Vec::new();
    for a in &cp.arcs {
        if !pins.contains(&(a.output.as_str(), a.related_pin.as_str())) {
            pins.push((&a.output, &a.related_pin));
        }
    }
    let mut arcs = Vec::new();
    for (output, related) in pins {
        let states: Vec<usize> = (0..cp.arcs.len()).filter(|&k| cp.arcs[k].output == output && cp.arcs[k].related_pin == related).collect();
        arcs.extend(states.iter().map(|&k| ReportArc { label: cp.arcs[k].label(), states: vec![k] }));
        if states.len() > 1 {
            arcs.push(ReportArc { label: format!("{related}->{output} default"), states });
        }
    }
    arcs
}

/// The delay of the slowest of `states` at `at`: the greatest.
pub fn slowest(states: &[&Fitted], at: Point) -> Result<f64> {
    let mut worst: Option<f64> = None;
    for f in states {
        let y = f.try_predict(at)?;
        if worst.is_none_or(|w| y > w) {
            worst = Some(y);
        }
    }
    worst.context("no state to take the slowest of")
}

/// An arc's held-out error: the largest error in % of the cell_rise and cell_fall entries of
/// the arcs `labels` of `cell` at `corners`. No entry at all fails.
pub fn heldout_error(entries: &[HeldOutEntry], corners: &[String], cell: &str, labels: &[String]) -> Result<f64> {
    let mut worst: Option<f64> = None;
    for e in entries {
        if e.cell != cell || !labels.contains(&e.arc) || !corners.contains(&e.corner) || !(e.kind == "cell_rise" || e.kind == "cell_fall") {
            continue;
        }
        let pct = e.error_pct();
        if !pct.is_finite() {
            bail!("held-out entry {} has no finite error", e.describe());
        }
        worst = Some(worst.map_or(pct, |w: f64| w.max(pct)));
    }
    worst.with_context(|| format!("no held-out delay entry of {cell} {} at {}", labels.join(", "), corners.join(", ")))
}

/// One row: an arc's output edge at one supply.
#[derive(Debug, Clone)]
pub struct Row {
    pub cell: String,
    pub arc: String,
    /// cell_rise or cell_fall.
    pub kind: &'static str,
    pub vdd: f64,
    pub middle: Sweep,
    pub fastest: Sweep,
    pub slowest: Sweep,
    pub heldout_pct: f64,
}

impl Row {
    pub fn least(&self, sweep: &Sweep) -> Least {
        least_or_flat(sweep, self.heldout_pct)
    }
}

/// The three supplies of a process: the least, middle and greatest of its corners in the
/// specification.
pub fn supplies(s: &Setup, process: &str) -> Result<[f64; 3]> {
    let (low, high) = crate::matrix::supply_range(&s.limits, process).with_context(|| format!("process {process} has no corner in the specification"))?;
    Ok([low, 0.5 * (low + high), high])
}

/// Every row of a process from its fitted cells (in the order of the setup's cells) and the
/// held-out entries.
pub fn process_rows(s: &Setup, process: &str, fitted: &[&FittedCell], entries: &[HeldOutEntry]) -> Result<Vec<Row>> {
    if fitted.len() != s.cells.len() {
        bail!("{process}: {} cells fitted of {}", fitted.len(), s.cells.len());
    }
    let mut rows = Vec::new();
    for (cp, fc) in s.cells.iter().zip(fitted) {
        rows.extend(cell_rows(s, process, cp, fc, entries)?);
    }
    Ok(rows)
}

/// The rows of one fitted cell: for each arc, output edge and supply, in that order.
pub fn cell_rows(s: &Setup, process: &str, cp: &CellPlan, fc: &FittedCell, entries: &[HeldOutEntry]) -> Result<Vec<Row>> {
    let supplies = supplies(s, process)?;
    let corners = heldout_corners(s, process);
    let (n1, n2) = (cp.index_1.len(), cp.index_2.len());
    let points = [crate::verilog::middle_index(n1, n2)?, (0, 0), (n1 - 1, n2 - 1)];
    let mut rows = Vec::new();
    for arc in report_arcs(cp) {
        let labels: Vec<String> = arc.states.iter().map(|&k| cp.arcs[k].label()).collect();
        let heldout_pct = heldout_error(entries, &corners, &cp.kit.name, &labels)?;
        for (k, kind) in [(0, "cell_rise"), (2, "cell_fall")] {
            for &vdd in &supplies {
                let sweep_at = |(i, j): (usize, usize)| {
                    let fits: Vec<&Fitted> = arc.states.iter().map(|&a| &fc.arcs[a][k][i][j]).collect();
                    Sweep::of(&|t| slowest(&fits, Point { temp_c: t, vdd }))
                        .with_context(|| format!("{process} {} {} {kind} at {vdd} V, {} ns, {} pF", cp.kit.name, arc.label, cp.index_1[i], cp.index_2[j]))
                };
                rows.push(Row {
                    cell: cp.kit.name.clone(),
                    arc: arc.label.clone(),
                    kind,
                    vdd,
                    middle: sweep_at(points[0])?,
                    fastest: sweep_at(points[1])?,
                    slowest: sweep_at(points[2])?,
                    heldout_pct,
                });
            }
        }
    }
    Ok(rows)
}

/// One process of the report: its rows, or why it was not built.
#[derive(Debug, Clone)]
pub struct ProcessReport {
    pub process: String,
    pub rows: std::result::Result<Vec<Row>, String>,
}

/// How far the delay at T_LOW_C lies above the least, in % of the least.
pub fn inversion_pct(sweep: &Sweep) -> f64 {
    100.0 * (sweep.cold_ns - sweep.least_ns) / sweep.least_ns
}

/// The rows of the plot: of every arc whose least at the middle point is not flat, its row of
/// largest inversion_pct; the PLOTTED largest of those that exceed zero. Equal figures keep the
/// earlier row.
pub fn inverted(processes: &[ProcessReport]) -> Vec<(&str, &Row)> {
    let mut best: Vec<(&str, &Row)> = Vec::new();
    for p in processes {
        let Ok(rows) = &p.rows else { continue };
        for r in rows {
            if r.least(&r.middle) == Least::FlatWithinFitError || inversion_pct(&r.middle) <= 0.0 {
                continue;
            }
            let same = best.iter().position(|(q, b)| *q == p.process && b.cell == r.cell && b.arc == r.arc);
            match same {
                Some(k) if inversion_pct(&r.middle) > inversion_pct(&best[k].1.middle) => best[k] = (&p.process, r),
                Some(_) => {}
                None => best.push((&p.process, r)),
            }
        }
    }
    best.sort_by(|a, b| inversion_pct(&b.1.middle).total_cmp(&inversion_pct(&a.1.middle)));
    best.truncate(PLOTTED);
    best
}

fn temperature(sweep: &Sweep, least: Least) -> String {
    match least {
        Least::FlatWithinFitError => "flat within fit error".to_string(),
        Least::At(t) if sweep.extrapolated() => format!("{t:.1} (extrapolated)"),
        Least::At(t) => format!("{t:.1}"),
    }
}

/// Counts of a process's rows at the middle point: least at -40 C, inside, at 150 C, flat.
fn counts(rows: &[Row]) -> [usize; 4] {
    let mut n = [0; 4];
    for r in rows {
        let k = match r.least(&r.middle) {
            Least::FlatWithinFitError => 3,
            Least::At(t) if t <= T_LOW_C => 0,
            Least::At(t) if t >= T_HIGH_C => 2,
            Least::At(_) => 1,
        };
        n[k] += 1;
    }
    n
}

/// The report "Temperature inversion".
pub fn markdown(s: &Setup, processes: &[ProcessReport], generated_by: &str) -> Result<String> {
    let mut m = String::new();
    let _ = writeln!(m, "# Temperature inversion\n");
    let _ = writeln!(m, "Generated by {generated_by}, with no simulation of its own.\n");
    let _ = writeln!(
        m,
        "Each row gives an arc's output edge at one supply: the temperature between {T_LOW_C} and {T_HIGH_C} C at which the fitted delay is least, at the middle point of the cell's grid (index (n - 1) / 2 of input transition and of load, the point of the Verilog models' specparams) and at the fastest and the slowest grid corner (least input transition and load, greatest input transition and load). A default arc's delay at each temperature is that of its slowest state there. The delays at {T_LOW_C} and {T_HIGH_C} C and the spread (greatest less least delay over the range, in ps and in % of the least) are those of the middle point. The held-out error is the largest error in % of the arc's cell_rise and cell_fall entries at the held-out corners of its process in the held-out gate of the run named above (for a default arc, the entries of its states). Where a point's spread is below the held-out error, its least is fit noise and the row reads \"flat within fit error\". A least above {} C is flagged extrapolated. The least is found by a scan at {SCAN_STEP_C} C steps and a golden-section search between the two neighbours of the least scan point.\n",
        fit::T_MAX_C
    );
    let _ = writeln!(m, "| process | supplies (V) | rows | least at {T_LOW_C} C | least inside | least at {T_HIGH_C} C | flat within fit error |");
    let _ = writeln!(m, "|---|---|---|---|---|---|---|");
    for p in processes {
        match &p.rows {
            Ok(rows) => {
                let [cold, inside, hot, flat] = counts(rows);
                let v = supplies(s, &p.process)?.map(|v| format!("{}", (v * 1e6).round() / 1e6)).join(", ");
                let _ = writeln!(m, "| {} | {v} | {} | {cold} | {inside} | {hot} | {flat} |", p.process, rows.len());
            }
            Err(_) => {
                let _ = writeln!(m, "| {} (not built) | | | | | | |", p.process);
            }
        }
    }
    let plotted = inverted(processes);
    if plotted.is_empty() {
        let _ = writeln!(m, "\nNo arc outside the fit error is faster anywhere than at {T_LOW_C} C at the middle point, so the plot holds no curve.\n");
    } else {
        let _ = writeln!(
            m,
            "\nThe plot shows the delay at the middle point against temperature for the {} arcs whose delay at {T_LOW_C} C lies furthest above their least, in % of the least, among the rows outside the fit error (each arc at its edge and supply where it lies furthest); the red dot marks the least.\n",
            plotted.len()
        );
    }
    let _ = writeln!(m, "![Delay against temperature](inversion.svg)\n");
    for p in processes {
        let _ = writeln!(m, "## {}\n", p.process);
        let rows = match &p.rows {
            Ok(rows) => rows,
            Err(why) => {
                let _ = writeln!(m, "Not built: {why}.\n");
                continue;
            }
        };
        let _ = writeln!(m, "| cell | arc | edge | VDD (V) | least delay at (C) | extrapolated | least delay (ps) | fastest corner: least at (C) | slowest corner: least at (C) | delay at {T_LOW_C} C (ps) | delay at {T_HIGH_C} C (ps) | spread (ps) | spread (%) | held-out error (%) |");
        let _ = writeln!(m, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
        for r in rows {
            let least = r.least(&r.middle);
            let flag = if matches!(least, Least::At(_)) && r.middle.extrapolated() { "yes" } else { "" };
            let at_middle = match least {
                Least::At(t) => format!("{t:.1}"),
                Least::FlatWithinFitError => "flat within fit error".to_string(),
            };
            let _ = writeln!(
                m,
                "| {} | {} | {} | {} | {at_middle} | {flag} | {:.2} | {} | {} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} |",
                r.cell,
                r.arc,
                r.kind,
                (r.vdd * 1e6).round() / 1e6,
                1000.0 * r.middle.least_ns,
                temperature(&r.fastest, r.least(&r.fastest)),
                temperature(&r.slowest, r.least(&r.slowest)),
                1000.0 * r.middle.cold_ns,
                1000.0 * r.middle.hot_ns,
                r.middle.spread_ps(),
                r.middle.spread_pct(),
                r.heldout_pct
            );
        }
        let _ = writeln!(m);
    }
    Ok(m)
}

fn panels(plotted: &[(&str, &Row)]) -> Vec<Panel> {
    plotted
        .iter()
        .map(|(process, r)| Panel {
            title: format!("{process} {} V {} {} {}", (r.vdd * 1e6).round() / 1e6, r.cell, r.arc, r.kind),
            points_ps: r.middle.scan.iter().map(|&(t, y)| (t, 1000.0 * y)).collect(),
            least: (r.middle.least_c, 1000.0 * r.middle.least_ns),
        })
        .collect()
}

/// Writes inversion.md and inversion.svg under `root`, and a line a process on stderr: in
/// reports/ when every process was built, else in build/reports/, so that a report of part of
/// the processes never replaces the committed one. Returns the two files; fails when no process
/// was built.
pub fn write_report(root: &Path, s: &Setup, processes: &[ProcessReport], generated_by: &str) -> Result<[PathBuf; 2]> {
    for p in processes {
        match &p.rows {
            Ok(rows) => {
                let [cold, inside, hot, flat] = counts(rows);
                eprintln!("inversion: {}: {} rows, least at {T_LOW_C} C {cold}, inside {inside}, at {T_HIGH_C} C {hot}, flat within fit error {flat}", p.process, rows.len());
            }
            Err(why) => eprintln!("inversion: {}: not built: {why}", p.process),
        }
    }
    if !processes.iter().any(|p| p.rows.is_ok()) {
        bail!("inversion: no process was built, so no report is written");
    }
    let whole = processes.iter().all(|p| p.rows.is_ok());
    let dir = crate::report::report_dir(root, whole);
    std::fs::create_dir_all(&dir).with_context(|| format!("cannot make {}", dir.display()))?;
    let text = markdown(s, processes, generated_by)?;
    let (report, plot) = (dir.join(REPORT_FILE), dir.join(PLOT_FILE));
    std::fs::write(&report, text).with_context(|| format!("cannot write {}", report.display()))?;
    let caption = "Delay at the middle point against temperature (generated by vicorner, see inversion.md)";
    inversion_plot::write_svg(&plot, caption, &panels(&inverted(processes)), T_LOW_C, T_HIGH_C)?;
    eprintln!("inversion: wrote {} and {}{}", crate::report::shown(root, &report), crate::report::shown(root, &plot), if whole { "" } else { " (not every process built)" });
    Ok([report, plot])
}

/// The held-out corners of `process` in the specification.
fn heldout_corners(s: &Setup, process: &str) -> Vec<String> {
    s.limits.corners.iter().filter(|c| c.process == process && c.is_held_out()).map(|c| c.name.clone()).collect()
}

/// A process's rows from the fits of `vicorner run`, or why it has none: `fitted` holds each
/// process the run fitted, every cell fitted.
pub fn from_run(s: &Setup, fitted: &[(String, Vec<&FittedCell>)], entries: &[HeldOutEntry], command: &str) -> Result<Vec<ProcessReport>> {
    let mut out = Vec::new();
    for p in &s.processes {
        let rows = match fitted.iter().find(|(q, _)| *q == p.process) {
            Some((_, cells)) => Ok(process_rows(s, &p.process, cells, entries)?),
            None => Err(format!("`{command}` fits no anchors of {} (--processes)", p.process)),
        };
        out.push(ProcessReport { process: p.process.clone(), rows });
    }
    Ok(out)
}

/// A process's rows from its anchors in build/cache, fitted as `vicorner run` fits them, or
/// why it has none: anchors missing from the cache, or no held-out entry of the process.
pub fn from_cache(s: &Setup, cache: &Cache, ngspice_version: &str, p: &ProcessAnchors, held: &report::HeldOutEntries) -> Result<ProcessReport> {
    let not_built = |why: String| Ok(ProcessReport { process: p.process.clone(), rows: Err(why) });
    let values = match crate::write_corner::anchor_values(s, cache, ngspice_version, p) {
        Ok(v) => v,
        Err(e) => return not_built(format!("{e:#}")),
    };
    let corners = heldout_corners(s, &p.process);
    if !held.entries.iter().any(|e| corners.contains(&e.corner)) {
        return not_built(format!("{} holds no entry of a held-out corner of {}, as {} did not fit {}", report::HELDOUT_ENTRIES_FILE, p.process, held.run_id, p.process));
    }
    let mut fitted = Vec::new();
    for (ci, cp) in s.cells.iter().enumerate() {
        fitted.push(model::fit_cell(p, Scale::Linear, ci, cp, &values).with_context(|| format!("fit of {} at {}", cp.kit.name, p.process))?);
    }
    let cells: Vec<&FittedCell> = fitted.iter().collect();
    Ok(ProcessReport { process: p.process.clone(), rows: Ok(process_rows(s, &p.process, &cells, &held.entries)?) })
}

/// The held-out entries of `root` for the inversion, made on the kit inputs of `s`.
pub fn read_entries(root: &Path, s: &Setup) -> Result<report::HeldOutEntries> {
    let held = report::read_heldout_entries(&root.join(report::HELDOUT_ENTRIES_FILE))?;
    let digest = format!("kit inputs digest {}", &s.digest[..12]);
    if !held.run_id.contains(&digest) {
        bail!("{} was made by {}, not on these kit inputs ({digest}); `vicorner run` makes it again", report::HELDOUT_ENTRIES_FILE, held.run_id);
    }
    Ok(held)
}

/// `vicorner inversion`: the report from the anchors in build/cache and the held-out entries of
/// the last `vicorner run`, with no simulation. `exe` is vicorner's own executable, whose worker
/// gives the ngspice version of the cache keys.
pub fn run(root: &Path, exe: &Path) -> Result<()> {
    let s = plan::setup(root)?;
    let cache_dir = root.join("build/cache");
    if !cache_dir.is_dir() {
        bail!("{} is missing: `vicorner run` makes it", cache_dir.display());
    }
    let held = read_entries(root, &s)?;
    let version = crate::write_corner::ngspice_version(exe, &root.join("build/runs/inversion"))?;
    let cache = Cache::open(&cache_dir)?;
    let mut processes = Vec::new();
    for p in &s.processes {
        processes.push(from_cache(&s, &cache, &version, p, &held)?);
    }
    let generated_by = format!("`vicorner inversion` from the anchors in build/cache and the held-out entries of {}", held.run_id);
    write_report(root, &s, &processes, &generated_by).map(|_| ())
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A curve through `least_c` and its mirror about the middle of the range.
    fn parabola(least_c: f64, curvature: f64) -> impl Fn(f64) -> Result<f64> {
        move |t: f64| Ok(0.05 + curvature * (t - least_c).powi(2))
    }

    fn mirrored(f: impl Fn(f64) -> Result<f64>) -> impl Fn(f64) -> Result<f64> {
        move |t: f64| f(T_LOW_C + T_HIGH_C - t)
    }

    #[test]
    fn the_least_inside_the_range_in_both_orders_of_the_axis() {
        for least_c in [63.37, -12.5, 124.96, -39.6, 149.4] {
            let f = parabola(least_c, 1e-6);
            let (t, y) = least(&f, T_LOW_C, T_HIGH_C).unwrap();
            let (tm, ym) = least(&mirrored(&f), T_LOW_C, T_HIGH_C).unwrap();
            println!("least: at {least_c} C found {t:.4} C, mirrored at {:.4} C found {tm:.4} C", T_LOW_C + T_HIGH_C - least_c);
            assert!((t - least_c).abs() < 0.01, "{t}");
            assert!((tm - (T_LOW_C + T_HIGH_C - least_c)).abs() < 0.01, "{tm}");
            assert!(y <= 0.05 + 1e-9 && ym <= 0.05 + 1e-9);
        }
    }

    #[test]
    fn the_least_at_either_end_in_both_orders_of_the_axis() {
        let rising = |t: f64| Ok(0.05 + 1e-5 * (t - T_LOW_C) + 1e-8 * (t - T_LOW_C).powi(2));
        println!("least: a rising curve at {T_LOW_C} C, the same mirrored at {T_HIGH_C} C, exactly");
        assert_eq!(least(&rising, T_LOW_C, T_HIGH_C).unwrap(), (T_LOW_C, 0.05));
        assert_eq!(least(&mirrored(rising), T_LOW_C, T_HIGH_C).unwrap().0, T_HIGH_C);
        println!("least: a parabola whose vertex lies outside the range, on either side");
        assert_eq!(least(&parabola(-60.0, 1e-6), T_LOW_C, T_HIGH_C).unwrap().0, T_LOW_C);
        assert_eq!(least(&parabola(170.0, 1e-6), T_LOW_C, T_HIGH_C).unwrap().0, T_HIGH_C);
        println!("least: a constant curve takes the first scan point");
        assert_eq!(least(&|_| Ok(0.05), T_LOW_C, T_HIGH_C).unwrap().0, T_LOW_C);
    }

    #[test]
    fn the_search_refuses_a_broken_curve() {
        println!("least: a NaN inside the range, an empty range, an error of the curve");
        let e = format!("{:#}", least(&|t| Ok(if t == 20.0 { f64::NAN } else { t }), T_LOW_C, T_HIGH_C).unwrap_err());
        assert!(e.contains("delay NaN at 20 C is not finite"), "{e}");
        assert!(least(&|t| Ok(t), 10.0, 10.0).is_err());
        assert!(least(&|_| bail!("no fit"), T_LOW_C, T_HIGH_C).is_err());
    }

    fn sweep(f: impl Fn(f64) -> Result<f64>) -> Sweep {
        Sweep::of(&f).unwrap()
    }

    #[test]
    fn the_spread_is_the_greatest_less_the_least() {
        println!("sweep: a parabola with its least at 40 C: spread up to the farther end, in ps and %");
        let s = sweep(parabola(40.0, 1e-6));
        assert!((s.least_c - 40.0).abs() < 0.01);
        assert_eq!(s.greatest_c, T_HIGH_C);
        assert!((s.spread_ps() - 1000.0 * 1e-6 * 110.0f64.powi(2)).abs() < 1e-6, "{}", s.spread_ps());
        assert!((s.spread_pct() - 100.0 * 1e-6 * 110.0f64.powi(2) / 0.05).abs() < 1e-6);
        assert_eq!((s.cold_ns, s.hot_ns), (0.05 + 1e-6 * 6400.0, 0.05 + 1e-6 * 12100.0));
        assert!(!s.extrapolated());
        assert!(sweep(parabola(125.5, 1e-6)).extrapolated() && !sweep(parabola(124.9, 1e-6)).extrapolated());
        println!("sweep: an interior greatest is refined as the least is");
        let hump = sweep(|t: f64| Ok(0.06 - 1e-7 * (t - 77.7).powi(2)));
        assert!((hump.greatest_c - 77.7).abs() < 0.01 && hump.least_c == T_LOW_C);
        println!("sweep: a least that is not positive fails");
        assert!(Sweep::of(&|t: f64| Ok(t * 1e-3)).is_err());
    }

    #[test]
    fn a_flat_arc_and_a_spread_just_past_the_heldout_error() {
        println!("flat: a spread of 0.7 % against a held-out error of 3 %");
        let flat = sweep(|t: f64| Ok(0.1 * (1.0 + 0.007 * (t - T_LOW_C) / (T_HIGH_C - T_LOW_C))));
        assert!((flat.spread_pct() - 0.7).abs() < 1e-9);
        assert_eq!(least_or_flat(&flat, 3.0), Least::FlatWithinFitError);
        let s = sweep(parabola(60.0, 1e-7));
        let pct = s.spread_pct();
        println!("flat: a spread of {pct:.4} % against a held-out error just above and just below it");
        assert_eq!(least_or_flat(&s, pct * (1.0 + 1e-9)), Least::FlatWithinFitError);
        assert_eq!(least_or_flat(&s, pct * (1.0 - 1e-9)), Least::At(s.least_c));
        assert_eq!(least_or_flat(&s, pct), Least::At(s.least_c));
    }

    fn fitted(values: impl Fn(f64, f64) -> f64) -> Fitted {
        let mut points = Vec::new();
        for t in [-40.0, 55.0, 150.0] {
            for v in [1.08, 1.215, 1.35] {
                points.push(Point { temp_c: t, vdd: v });
            }
        }
        let y: Vec<f64> = points.iter().map(|p| values(p.temp_c, p.vdd)).collect();
        fit::fit(fit::Form::BiquadLogV, Scale::Linear, &points, &y).unwrap()
    }

    #[test]
    fn the_default_arc_takes_the_slowest_state_where_two_states_cross() {
        println!("default arc: state 1 slower below 40 C, state 2 above; the least of the slowest lies where they cross");
        let cooler = fitted(|t, _| 0.06 - 2e-5 * (t - T_LOW_C));
        let warmer = fitted(|t, _| 0.0584 + 1e-5 * (t - T_LOW_C));
        for states in [[&cooler, &warmer], [&warmer, &cooler]] {
            let at = |t: f64| Point { temp_c: t, vdd: 1.2 };
            assert!((slowest(&states, at(-40.0)).unwrap() - 0.06).abs() < 1e-12);
            assert!((slowest(&states, at(150.0)).unwrap() - (0.0584 + 1.9e-3)).abs() < 1e-12);
            let s = Sweep::of(&|t| slowest(&states, at(t))).unwrap();
            // 0.06 - 2e-5 x = 0.0584 + 1e-5 x at x = 53.33 C above -40 C
            println!("default arc: least {:.3} ps at {:.3} C", 1000.0 * s.least_ns, s.least_c);
            assert!((s.least_c - (T_LOW_C + 0.0016 / 3e-5)).abs() < 0.01, "{}", s.least_c);
            assert!((s.least_ns - (0.06 - 2e-5 * 0.0016 / 3e-5)).abs() < 1e-9);
        }
        assert!(slowest(&[], Point { temp_c: 25.0, vdd: 1.2 }).is_err());
    }

    fn entry(corner: &str, arc: &str, kind: &str, predicted: f64, simulated: f64) -> HeldOutEntry {
        HeldOutEntry { corner: corner.into(), cell: "sg13g2_xor2_1".into(), arc: arc.into(), kind: kind.into(), slew_ns: 0.1, load_pf: 0.01, predicted, simulated }
    }

    #[test]
    fn the_heldout_error_is_the_arcs_largest_delay_error() {
        println!("held-out error: the largest of cell_rise and cell_fall at the process's corners, in both orders");
        let corners = vec!["heldout_ss_1p14V_0C".to_string(), "heldout_ss_1p20V_150C".to_string()];
        let a = vec!["A->X when !B".to_string()];
        let rows = vec![
            entry("heldout_ss_1p14V_0C", "A->X when !B", "cell_rise", 0.101, 0.1),
            entry("heldout_ss_1p20V_150C", "A->X when !B", "cell_fall", 0.097, 0.1),
            entry("heldout_ss_1p20V_150C", "A->X when !B", "rise_transition", 0.2, 0.1),
            entry("heldout_tt_1p35V_60C", "A->X when !B", "cell_rise", 0.2, 0.1),
            entry("heldout_ss_1p20V_150C", "A->X when B", "cell_rise", 0.11, 0.1),
        ];
        let mut reversed = rows.clone();
        reversed.reverse();
        for r in [&rows, &reversed] {
            assert!((heldout_error(r, &corners, "sg13g2_xor2_1", &a).unwrap() - 3.0).abs() < 1e-9);
        }
        let default = vec!["A->X when !B".to_string(), "A->X when B".to_string()];
        assert!((heldout_error(&rows, &corners, "sg13g2_xor2_1", &default).unwrap() - 10.0).abs() < 1e-9);
        println!("held-out error: an arc without an entry fails");
        let e = format!("{:#}", heldout_error(&rows, &corners, "sg13g2_xor2_1", &["B->X when A".to_string()]).unwrap_err());
        assert!(e.contains("no held-out delay entry of sg13g2_xor2_1 B->X when A"), "{e}");
        assert!(heldout_error(&rows, &corners, "sg13g2_mux2_1", &a).is_err());
        let zero = vec![entry("heldout_ss_1p14V_0C", "A->X when !B", "cell_rise", 0.01, 0.0)];
        assert!(heldout_error(&zero, &corners, "sg13g2_xor2_1", &a).is_err());
    }

    fn row(cell: &str, arc: &str, f: impl Fn(f64) -> Result<f64>, heldout_pct: f64) -> Row {
        let s = sweep(f);
        Row { cell: cell.into(), arc: arc.into(), kind: "cell_rise", vdd: 1.08, middle: s.clone(), fastest: s.clone(), slowest: s, heldout_pct }
    }

    #[test]
    fn the_plot_takes_the_largest_inversions_in_both_orders() {
        println!("plot: rows by the cold end's height above the least, one row an arc, flat and normal rows left out");
        let rows = vec![
            row("c1", "A->Y", parabola(60.0, 1e-6), 1.0),
            row("c2", "A->Y", parabola(60.0, 2e-6), 1.0),
            row("c3", "A->Y", parabola(-60.0, 9e-6), 1.0),
            row("c4", "A->Y", parabola(60.0, 3e-6), 99.0),
            row("c2", "A->Y", parabola(170.0, 3e-6), 1.0),
            row("c5", "A->Y", parabola(-39.0, 1e-6), 1e-6),
        ];
        let mut reversed = rows.clone();
        reversed.reverse();
        for r in [rows, reversed] {
            let p = [ProcessReport { process: "ss".into(), rows: Ok(r) }, ProcessReport { process: "ff".into(), rows: Err("not built".into()) }];
            let chosen: Vec<(String, f64)> = inverted(&p).iter().map(|(_, r)| (r.cell.clone(), r.middle.least_c.round())).collect();
            assert_eq!(chosen, vec![("c2".to_string(), 150.0), ("c1".to_string(), 60.0), ("c5".to_string(), -39.0)]);
        }
    }

    fn root_without_build() -> tempfile::TempDir {
        let d = tempfile::tempdir().unwrap();
        let src = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut files = vec!["signoff/vicorner.limits.toml".to_string(), "decks/arc.sp".to_string()];
        for e in std::fs::read_dir(src.join("spec")).unwrap() {
            files.push(format!("spec/{}", e.unwrap().file_name().to_string_lossy()));
        }
        for f in files {
            std::fs::create_dir_all(d.path().join(&f).parent().unwrap()).unwrap();
            std::fs::copy(src.join(&f), d.path().join(&f)).unwrap();
        }
        d
    }

    #[test]
    fn a_missing_cache_or_heldout_file_fails_naming_it() {
        let d = root_without_build();
        let exe = Path::new("/nonexistent/vicorner");
        println!("inversion: a root without build/cache");
        let e = format!("{:#}", run(d.path(), exe).unwrap_err());
        println!("refused: {e}");
        assert!(e.contains("build/cache is missing: `vicorner run` makes it"), "{e}");

        println!("inversion: build/cache present, no held-out entries file");
        std::fs::create_dir_all(d.path().join("build/cache")).unwrap();
        let e = format!("{:#}", run(d.path(), exe).unwrap_err());
        println!("refused: {e}");
        assert!(e.contains("cannot read") && e.contains("build/heldout-entries.csv") && e.contains("`vicorner run` writes it"), "{e}");

        println!("inversion: a garbled held-out entries file");
        let path = d.path().join(report::HELDOUT_ENTRIES_FILE);
        let s = plan::setup(d.path()).unwrap();
        let run_id = format!("`vicorner run` with ngspice \"test\", kit inputs digest {}", &s.digest[..12]);
        report::write_heldout_entries(&path, &[entry("heldout_ss_1p14V_0C", "A->X when !B", "cell_rise", 0.101, 0.1)], &run_id).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, text.replace("0.101,0.1", "0.101")).unwrap();
        let e = format!("{:#}", run(d.path(), exe).unwrap_err());
        println!("refused: {e}");
        assert!(e.contains("heldout-entries.csv is garbled") && e.contains("line 3: 7 fields"), "{e}");

        println!("inversion: held-out entries of other kit inputs");
        report::write_heldout_entries(&path, &[entry("heldout_ss_1p14V_0C", "A->X when !B", "cell_rise", 0.101, 0.1)], "`vicorner run` with ngspice \"test\", kit inputs digest 000000000000").unwrap();
        let e = format!("{:#}", run(d.path(), exe).unwrap_err());
        println!("refused: {e}");
        assert!(e.contains("not on these kit inputs"), "{e}");
    }
}
