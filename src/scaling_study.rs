//! Prediction against scaling

use crate::bracket::{self, AnchorValue};
use crate::cache::{Cache, Lookup};
use crate::fit::Scale;
use crate::heldout_study;
use crate::k_factor::{self, KFactors, Ratio};
use crate::model::{self, NAN_VALUES, TABLE_KINDS, Values, table_value};
use crate::ngspice::NgSpice;
use crate::plan::{self, Planned, Setup};
use crate::progress::Progress;
use crate::report::{self, HeldOutEntry};
use crate::spec::{Coverage, ProcessAnchors, SpecCorner};
use crate::worker::ArcValues;
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

pub const REPORT_FILE: &str = "reports/scaling-study.md";

/// The three predictions compared.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Method {
    Fit,
    KFactors,
    Bracketing,
}

impl Method {
    pub const ALL: [Method; 3] = [Method::Fit, Method::KFactors, Method::Bracketing];

    pub fn name(self) -> &'static str {
        match self {
            Method::Fit => "fit",
            Method::KFactors => "k-factors",
            Method::Bracketing => "bracketing",
        }
    }
}

/// One table entry at a held-out corner under one method. An entry the method does not cover
/// has a NaN prediction.
#[derive(Debug, Clone)]
pub struct Row {
    pub process: String,
    pub method: Method,
    pub covered: bool,
    pub entry: HeldOutEntry,
}

/// The errors of one process, corner, table kind and method.
#[derive(Debug, Clone)]
pub struct Summary {
    pub process: String,
    pub corner: String,
    pub kind: String,
    pub method: Method,
    pub entries: usize,
    pub covered: usize,
    /// Median |error| over the covered entries, %.
    pub median_pct: f64,
    /// The covered entry of greatest |error| %; the first of equals.
    pub worst: Option<HeldOutEntry>,
    /// Covered entries past both 5 % and 2 ps.
    pub past: usize,
}

/// A point to read from the cache: its key, its corner and the command that simulates it.
pub struct Wanted<'a> {
    pub key: &'a str,
    pub corner: &'a str,
    pub made_by: &'a str,
}

/// The values of every wanted point of `process`, in order. Fails if any is missing, naming
/// each corner with its count missing and the command that makes them; a garbled entry counts
/// as missing.
pub fn look_up(cache: &Cache, process: &str, wanted: &[Wanted], progress: &Progress) -> Result<Vec<ArcValues>> {
    let mut got = Vec::with_capacity(wanted.len());
    // corner -> (planned, missing, garbled, made by)
    let mut count: BTreeMap<&str, (usize, usize, usize, &str)> = BTreeMap::new();
    for w in wanted {
        let c = count.entry(w.corner).or_insert((0, 0, 0, w.made_by));
        c.0 += 1;
        match cache.get(w.key) {
            Lookup::Hit(v, _) => got.push(v),
            Lookup::Miss => c.1 += 1,
            Lookup::Garbled(why) => {
                progress.println(&format!("cache: garbled entry, counted as missing: {why}"));
                c.1 += 1;
                c.2 += 1;
            }
        }
        progress.inc(1);
    }
    let lines: Vec<String> = count
        .iter()
        .filter(|(_, c)| c.1 > 0)
        .map(|(corner, &(planned, missing, garbled, made_by))| {
            let of_them = if garbled > 0 { format!(" ({garbled} of them garbled)") } else { String::new() };
            format!("{missing} of {planned} points of {process} at {corner} are missing{of_them}; `{made_by}` makes them")
        })
        .collect();
    if !lines.is_empty() {
        bail!("{} lacks points, and this study simulates none: {}", cache.dir().display(), lines.join("; "));
    }
    Ok(got)
}

/// The ngspice version of the cache keys, read as a worker reads it for its hello, from
/// libngspice loaded in this process without a worker.
pub fn ngspice_version() -> Result<String> {
    // ngspice reads .spiceinit from the current folder as it loads; the version does not
    // depend on it
    let lib = std::env::var("VICORNER_LIBNGSPICE").ok();
    NgSpice::load(lib.as_deref())?.version()
}

/// The full-grid anchor of a process: the one anchor simulated at every grid point.
pub fn full_grid_anchor(p: &ProcessAnchors) -> Result<&SpecCorner> {
    let full: Vec<&SpecCorner> = p.anchors.iter().zip(&p.coverage).filter(|(_, c)| **c == Coverage::Grid).map(|(a, _)| a).collect();
    match full.as_slice() {
        [a] => Ok(a),
        _ => bail!("{} has {} anchors simulated at every grid point; the k-factors need exactly one as nominal", p.process, full.len()),
    }
}

/// Grid points of an arc that an anchor simulated, as [i][j].
fn simulated_points(cp: &plan::CellPlan, ai: usize, coverage: &Coverage) -> Result<Vec<Vec<bool>>> {
    let mut m = vec![vec![false; cp.index_2.len()]; cp.index_1.len()];
    for (i, j) in plan::coverage_points(cp, ai, coverage)? {
        m[i][j] = true;
    }
    Ok(m)
}

/// The k-factors of each table kind of `p`, from the simulated points of its subgrid anchors
/// over the full-grid anchor's values, pooled over every cell and arc.
pub fn fit_k_factors(s: &Setup, p: &ProcessAnchors, simulated: &Values) -> Result<[KFactors; 4]> {
    let full = full_grid_anchor(p)?;
    let mut ratios: [Vec<Ratio>; 4] = Default::default();
    for (a, coverage) in p.anchors.iter().zip(&p.coverage).filter(|(_, c)| matches!(c, Coverage::Subgrid { .. })) {
        for (ci, cp) in s.cells.iter().enumerate() {
            for (ai, arc) in cp.arcs.iter().enumerate() {
                let what = || format!("{} {} at {}", cp.kit.name, arc.label(), a.name);
                let sub = simulated.get(&(p.process.clone(), ci, ai, a.name.clone())).with_context(|| format!("{}: not read", what()))?;
                let nom = simulated.get(&(p.process.clone(), ci, ai, full.name.clone())).with_context(|| format!("{}: no nominal grid", what()))?;
                for (i, j) in plan::coverage_points(cp, ai, coverage)? {
                    for (k, r) in ratios.iter_mut().enumerate() {
                        let (v, n) = (table_value(&sub[i][j], k), table_value(&nom[i][j], k));
                        if !(v.is_finite() && n.is_finite() && n != 0.0) {
                            bail!("{} {} at {} ns, {} pF: no ratio of {v} over nominal {n}", what(), TABLE_KINDS[k], cp.index_1[i], cp.index_2[j]);
                        }
                        r.push(Ratio { d_temp_c: a.temp - full.temp, d_vdd: a.vdd - full.vdd, ratio: v / n });
                    }
                }
            }
        }
    }
    let mut out = Vec::new();
    for (k, r) in ratios.iter().enumerate() {
        out.push(k_factor::fit(r).with_context(|| format!("k-factors of {} {}", p.process, TABLE_KINDS[k]))?);
    }
    Ok(out.try_into().expect("four table kinds"))
}

/// The k-factor and bracketing predictions of every timing entry of every arc at `target`
/// against its direct simulation, in the order of flow::compare_heldout.
pub fn scaling_rows(s: &Setup, p: &ProcessAnchors, k: &[KFactors; 4], target: &SpecCorner, simulated: &Values) -> Result<Vec<Row>> {
    let full = full_grid_anchor(p)?;
    let (dt, dv) = (target.temp - full.temp, target.vdd - full.vdd);
    let mut rows = Vec::new();
    for (ci, cp) in s.cells.iter().enumerate() {
        for (ai, arc) in cp.arcs.iter().enumerate() {
            let grid = |corner: &str| {
                simulated
                    .get(&(p.process.clone(), ci, ai, corner.to_string()))
                    .with_context(|| format!("{} {} at {}: not read", cp.kit.name, arc.label(), corner))
            };
            let direct = grid(&target.name)?;
            let nominal = grid(&full.name)?;
            let mut anchors = Vec::new();
            for (a, coverage) in p.anchors.iter().zip(&p.coverage) {
                anchors.push((a, grid(&a.name)?, simulated_points(cp, ai, coverage)?));
            }
            for kind in 0..4 {
                for i in 0..cp.index_1.len() {
                    for j in 0..cp.index_2.len() {
                        let entry = |predicted: f64| HeldOutEntry {
                            corner: target.name.clone(),
                            cell: cp.kit.name.clone(),
                            arc: arc.label(),
                            kind: TABLE_KINDS[kind].to_string(),
                            slew_ns: cp.index_1[i],
                            load_pf: cp.index_2[j],
                            predicted,
                            simulated: table_value(&direct[i][j], kind),
                        };
                        let scaled = k[kind].apply(table_value(&nominal[i][j], kind), dt, dv);
                        rows.push(Row { process: p.process.clone(), method: Method::KFactors, covered: true, entry: entry(scaled) });
                        let values: Vec<AnchorValue> = anchors
                            .iter()
                            .map(|(a, g, sim)| AnchorValue { vdd: a.vdd, temp_c: a.temp, value: sim[i][j].then(|| table_value(&g[i][j], kind)) })
                            .collect();
                        let between = bracket::interpolate(&values, target.vdd, target.temp);
                        rows.push(Row {
                            process: p.process.clone(),
                            method: Method::Bracketing,
                            covered: between.is_some(),
                            entry: entry(between.unwrap_or(f64::NAN)),
                        });
                    }
                }
            }
        }
    }
    Ok(rows)
}

fn summary(process: &str, corner: &str, kind: &str, method: Method, g: &[&Row]) -> Summary {
    let covered: Vec<&HeldOutEntry> = g.iter().filter(|r| r.covered).map(|r| &r.entry).collect();
    Summary {
        process: process.to_string(),
        corner: corner.to_string(),
        kind: kind.to_string(),
        method,
        entries: g.len(),
        covered: covered.len(),
        median_pct: report::median(covered.iter().map(|e| e.error_pct()).collect()),
        worst: report::worst(&covered).map(|w| covered[w].clone()),
        past: covered.iter().filter(|e| !e.pass()).count(),
    }
}

/// Position of `x` in `order`, added at the end if new.
fn position(order: &mut Vec<String>, x: &str) -> usize {
    order.iter().position(|o| o == x).unwrap_or_else(|| {
        order.push(x.to_string());
        order.len() - 1
    })
}

/// One summary for each process, corner, table kind and method: processes and corners in the
/// order the rows first give them, then table kinds and methods in their own order.
pub fn summarise(rows: &[Row]) -> Vec<Summary> {
    let (mut processes, mut corners) = (Vec::new(), Vec::new());
    let mut groups: BTreeMap<(usize, usize, usize, Method), Vec<&Row>> = BTreeMap::new();
    for r in rows {
        let key = (
            position(&mut processes, &r.process),
            position(&mut corners, &r.entry.corner),
            TABLE_KINDS.iter().position(|k| *k == r.entry.kind).unwrap_or(TABLE_KINDS.len()),
            r.method,
        );
        groups.entry(key).or_default().push(r);
    }
    groups.into_iter().map(|((p, c, _, method), g)| summary(&processes[p], &corners[c], &g[0].entry.kind.clone(), method, &g)).collect()
}

/// One summary for each process and method over every corner and table kind.
pub fn totals(rows: &[Row]) -> Vec<Summary> {
    let mut processes = Vec::new();
    let mut groups: BTreeMap<(usize, Method), Vec<&Row>> = BTreeMap::new();
    for r in rows {
        groups.entry((position(&mut processes, &r.process), r.method)).or_default().push(r);
    }
    groups.into_iter().map(|((p, method), g)| summary(&processes[p], "", "", method, &g)).collect()
}

fn pct(x: f64) -> String {
    if x.is_nan() { "-".to_string() } else { format!("{x:.2}") }
}

fn worst_text(w: &Option<HeldOutEntry>, whole: bool) -> (String, String) {
    match w {
        Some(e) => {
            let place = if whole { format!("{} {} ", e.corner, e.kind) } else { String::new() };
            (pct(e.error_pct()), format!("{place}{} {} at {} ns, {} pF ({:.2} ps)", e.cell, e.arc, e.slew_ns, e.load_pf, e.error_ps()))
        }
        None => ("-".to_string(), "-".to_string()),
    }
}

fn totals_table(out: &mut String, rows: &[Summary]) {
    let _ = writeln!(out, "| process | method | entries covered (of all) | median \\|error\\| % | worst \\|error\\| % | worst entry | past 5 % and 2 ps |");
    let _ = writeln!(out, "|---|---|---|---|---|---|---|");
    for r in rows {
        let (worst, at) = worst_text(&r.worst, true);
        let _ = writeln!(out, "| {} | {} | {} of {} | {} | {worst} | {at} | {} |", r.process, r.method.name(), r.covered, r.entries, pct(r.median_pct), r.past);
    }
}

fn corners_table(out: &mut String, rows: &[Summary]) {
    let _ = writeln!(out, "| process | corner | table | method | entries covered (of all) | median \\|error\\| % | worst \\|error\\| % | worst entry | past 5 % and 2 ps |");
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|");
    for r in rows {
        let (worst, at) = worst_text(&r.worst, false);
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {} of {} | {} | {worst} | {at} | {} |",
            r.process,
            r.corner,
            r.kind,
            r.method.name(),
            r.covered,
            r.entries,
            pct(r.median_pct),
            r.past
        );
    }
}

/// The report's Markdown.
pub fn markdown(s: &Setup, version: &str, cache_text: &str, points: usize, rows: &[Row], k: &[(String, SpecCorner, [KFactors; 4])]) -> String {
    let mut md = String::new();
    let _ = writeln!(md, "# Prediction against scaling\n");
    let _ = writeln!(
        md,
        "Generated by `vicorner study-scaling` (src/scaling_study.rs) with ngspice \"{}\", kit inputs digest {}. It read {points} points from the result cache {cache_text} and simulated none.\n",
        version.trim_start_matches("** "),
        &s.digest[..12]
    );
    let _ = writeln!(
        md,
        "At every held-out corner of the processes of spec/anchors.toml ({}), each entry of the four timing tables (cell_rise, rise_transition, cell_fall, fall_transition) of every arc, state arcs included, is predicted in three ways and compared with the direct simulation there. The fit is the value `vicorner run` writes, fitted from the anchors as `vicorner study-heldout` fits it. The k-factors are Liberty's linear scaling, value = nominal x (1 + k_temp dT) x (1 + k_volt dV), with the full-grid anchor of the process as nominal and dT and dV taken from it. One k_temp and one k_volt are fitted for each process and table kind, by least squares on the ratio of every simulated point of each subgrid anchor to the full-grid anchor's value at the same entry, pooled over every cell and arc. Bracketing interpolates linearly in supply and temperature between the four anchors that bracket the corner (the narrowest bracket in supply first) and that each hold a simulated value at the entry. On an axis where the corner equals an anchor's value, the bracket is that one anchor. Reconstructed anchor values enter neither the k-factors nor the bracketing, so bracketing covers only the entries where the bracketing anchors were simulated.\n",
        s.processes.iter().map(|p| p.process.as_str()).collect::<Vec<_>>().join(", ")
    );
    let _ = writeln!(
        md,
        "Errors are |predicted - simulated|, in percent of the simulated value. An entry is past when its error exceeds both {} % and {} ps, as the held-out gate counts a miss. The medians and worst entries are taken over the covered entries only. The pin capacitances are not compared, and no table of a written or shipped library enters the study.\n",
        report::GATE_PCT,
        report::GATE_PS
    );

    let _ = writeln!(md, "## Totals\n");
    totals_table(&mut md, &totals(rows));

    let _ = writeln!(md, "\n## By corner and table\n");
    corners_table(&mut md, &summarise(rows));

    let _ = writeln!(md, "\n## Fitted k-factors\n");
    let _ = writeln!(
        md,
        "Each pair holds for one process and table kind, as a library's k_temp_<kind> and k_volt_<kind> would, with the full-grid anchor as nominal. The fit is Gauss-Newton from zero, at most {} steps, and has converged when its last step moves the factor by no more than {:e} over the span of the ratios. The residual is the root mean square of ratio less factor.\n",
        k_factor::ITERATIONS,
        k_factor::CONVERGED
    );
    let _ = writeln!(md, "| process | nominal | table | k_temp (1/C) | k_volt (1/V) | ratios | steps | rms residual |");
    let _ = writeln!(md, "|---|---|---|---|---|---|---|---|");
    for (process, nominal, ks) in k {
        for (kind, f) in TABLE_KINDS.iter().zip(ks) {
            let _ = writeln!(
                md,
                "| {process} | {} V {} C | {kind} | {:.4e} | {:.4e} | {} | {} | {:.4} |",
                nominal.vdd, nominal.temp, f.k_temp, f.k_volt, f.ratios, f.iterations, f.rms
            );
        }
    }
    md
}

/// Reads every planned point of `process` from the cache into `values` (unsimulated points
/// stay NaN).
fn read_planned(s: &Setup, cache: &Cache, process: &str, planned: &[(Planned, &str)], values: &mut Values) -> Result<usize> {
    let wanted: Vec<Wanted> = planned
        .iter()
        .flat_map(|(pl, made_by)| pl.jobs.iter().zip(&pl.place).map(move |(j, place)| Wanted { key: &j.key, corner: &place.2, made_by }))
        .collect();
    let progress = Progress::start(&format!("cache {process}"), wanted.len() as u64, "points");
    let got = look_up(cache, process, &wanted, &progress);
    progress.finish();
    let got = got?;
    let places = planned.iter().flat_map(|(pl, _)| pl.place.iter());
    for (v, (ci, ai, corner, i, j)) in got.into_iter().zip(places) {
        let cp = &s.cells[*ci];
        let g = values
            .entry((process.to_string(), *ci, *ai, corner.clone()))
            .or_insert_with(|| vec![vec![NAN_VALUES; cp.index_2.len()]; cp.index_1.len()]);
        g[*i][*j] = v;
    }
    Ok(wanted.len())
}

/// `vicorner study-scaling`: at every held-out corner, the fit, Liberty's k-factors and
/// bracketing interpolation against the direct simulation, every value from build/cache.
/// Writes reports/scaling-study.md.
pub fn run(root: &Path) -> Result<()> {
    let s = plan::setup(root)?;
    let cache_dir = root.join("build/cache");
    if !cache_dir.is_dir() {
        bail!("{} is missing: `vicorner run` and `vicorner study-heldout` fill it", cache_dir.display());
    }
    let cache = Cache::open(&cache_dir)?;
    let version = ngspice_version()?;
    eprintln!("study-scaling: ngspice \"{}\", kit inputs digest {}", version.trim_start_matches("** "), &s.digest[..12]);

    // the anchors and the held-out grids, planned as study-heldout plans them
    let mut simulated = Values::new();
    let mut points = 0;
    let mut held: Vec<(usize, SpecCorner)> = Vec::new();
    for (n, p) in s.processes.iter().enumerate() {
        let anchors: Vec<(SpecCorner, Coverage)> = p.anchors.iter().cloned().zip(p.coverage.iter().cloned()).collect();
        let corners: Vec<SpecCorner> = s.limits.corners.iter().filter(|c| c.process == p.process && c.is_held_out()).cloned().collect();
        let whole: Vec<(SpecCorner, Coverage)> = corners.iter().map(|c| (c.clone(), Coverage::Grid)).collect();
        let planned = [(plan::plan_jobs(&s, &version, &p.process, &anchors)?, "vicorner run"), (plan::plan_jobs(&s, &version, &p.process, &whole)?, "vicorner study-heldout")];
        points += read_planned(&s, &cache, &p.process, &planned, &mut simulated)?;
        held.extend(corners.into_iter().map(|c| (n, c)));
    }
    let mut values = simulated.clone();
    model::complete_anchors(&s, &s.processes, &mut values, &BTreeSet::new())?;

    let mut rows: Vec<Row> = Vec::new();
    let mut k_all = Vec::new();
    for (n, p) in s.processes.iter().enumerate() {
        // the fit, as vicorner run writes it
        let fitted: Vec<Option<model::FittedCell>> =
            s.cells.iter().enumerate().map(|(ci, cp)| model::fit_cell(p, Scale::Linear, ci, cp, &values).map(Some)).collect::<Result<_>>()?;
        let k = fit_k_factors(&s, p, &simulated)?;
        for (kind, f) in TABLE_KINDS.iter().zip(&k) {
            eprintln!("study-scaling: {} {kind}: k_temp {:.4e} 1/C, k_volt {:.4e} 1/V over {} ratios", p.process, f.k_temp, f.k_volt, f.ratios);
        }
        for (_, target) in held.iter().filter(|(m, _)| *m == n) {
            for e in heldout_study::fit_rows(&s, p, &fitted, &values, target, None)?.into_iter().filter(|e| !e.is_capacitance()) {
                rows.push(Row { process: p.process.clone(), method: Method::Fit, covered: true, entry: e });
            }
            rows.extend(scaling_rows(&s, p, &k, target, &simulated)?);
            eprintln!("study-scaling: {} compared", target.name);
        }
        k_all.push((p.process.clone(), full_grid_anchor(p)?.clone(), k));
    }
    if rows.is_empty() {
        bail!("scaling study: no entry was compared");
    }

    let cache_text = match std::fs::canonicalize(&cache_dir) {
        Ok(real) if real != cache_dir => format!("build/cache (a link to {})", real.display()),
        _ => "build/cache".to_string(),
    };
    let md = markdown(&s, &version, &cache_text, points, &rows, &k_all);
    let out = root.join(REPORT_FILE);
    std::fs::write(&out, md).with_context(|| format!("cannot write {}", out.display()))?;
    for t in totals(&rows) {
        eprintln!(
            "study-scaling: {} {}: {} of {} entries covered, median {} %, {} past 5 % and 2 ps",
            t.process,
            t.method.name(),
            t.covered,
            t.entries,
            pct(t.median_pct),
            t.past
        );
    }
    eprintln!("study-scaling: wrote {}", out.display());
    Ok(())
}
