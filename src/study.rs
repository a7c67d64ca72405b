//! Fit study

use crate::cache::Cache;
use crate::fit::{self, Form, Point, Scale};
use crate::flow::{self, SimStats};
use crate::model::{self, TABLE_KINDS, Values, table_value};
use crate::plan::{self, CellPlan};
use crate::pool::Pool;
use crate::report::HeldOutEntry;
use crate::spec::{AnchorPoint, Coverage, ProcessAnchors, SpecCorner, anchor_name};
use anyhow::{Context, Result, bail};
use nalgebra::{DMatrix, DVector};
use rayon::prelude::*;
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Trial {
    name: String,
    anchors: Vec<AnchorPoint>,
    forms: Vec<String>,
    /// "per_entry" (default), "shared_shape" or "alpha_power".
    #[serde(default)]
    method: Option<String>,
    /// Basis functions of a shared shape.
    #[serde(default)]
    rank: Option<usize>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ProcessStudy {
    candidates: Vec<AnchorPoint>,
    study_corners: Vec<AnchorPoint>,
    trial: Vec<Trial>,
}

/// How a trial predicts each table entry from its anchors.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Method {
    /// Each entry fitted over (T, V) with the form on its own.
    PerEntry,
    /// Each entry a sum of `rank` shared functions of (T, V) with coefficients of its own: the
    /// functions from an SVD of the entries by the full-grid anchors, their values at every
    /// anchor from its simulated entries, fitted over (T, V) with the form.
    SharedShape(usize),
    /// Each entry a + b phi(T, V), phi the alpha-power law's delay with a mobility and a
    /// threshold voltage that depend on temperature, shared by the entries of a table.
    AlphaPower,
}

impl Method {
    fn name(&self) -> String {
        match self {
            Method::PerEntry => "per entry".into(),
            Method::SharedShape(k) => format!("shared shape, {k} functions"),
            Method::AlphaPower => "alpha-power law".into(),
        }
    }
}

fn study_name(process: &str, a: &AnchorPoint) -> String {
    anchor_name(process, a.vdd, a.temp).replacen("anchor_", "study_", 1)
}

fn same(a: &AnchorPoint, vdd: f64, temp: f64) -> bool {
    (a.vdd - vdd).abs() < 1e-9 && (a.temp - temp).abs() < 1e-9
}

/// Fit bounds of the plan's error budget: 2.5 % or 1 ps.
pub const FIT_PCT: f64 = 2.5;
pub const FIT_PS: f64 = 1.0;

fn trial_anchors(process: &str, t: &Trial) -> Result<ProcessAnchors> {
    let mut anchors = Vec::new();
    let mut coverage = Vec::new();
    for a in &t.anchors {
        anchors.push(SpecCorner { name: anchor_name(process, a.vdd, a.temp), process: process.to_string(), vdd: a.vdd, temp: a.temp });
        coverage.push(match (&a.from, a.subgrid) {
            (None, None) => Coverage::Grid,
            (Some(f), Some(points)) => {
                Coverage::Subgrid { parent: anchor_name(f.process.as_deref().unwrap_or(process), f.vdd, f.temp), points }
            }
            _ => bail!("trial {}: anchor {} V {} C needs both `from` and `subgrid`, or neither", t.name, a.vdd, a.temp),
        });
    }
    Ok(ProcessAnchors { process: process.to_string(), delay_form: Form::BiquadLogV, transition_form: Form::BiquadLogV, anchors, coverage })
}

pub fn run(root: &Path, jobs: usize) -> Result<()> {
    let s = plan::setup(root)?;
    let path = root.join("spec/study.toml");
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let studies: BTreeMap<String, ProcessStudy> = toml::from_str(&text).with_context(|| format!("garbled {}", path.display()))?;
    let cache = Cache::open(&root.join("build/cache"))?;
    let pool = Pool::start(jobs, &root.join("build/runs"))?;
    let version = pool.ngspice_version.clone();

    // every candidate and study corner of every process at every grid point
    let mut values = Values::new();
    let mut stats = SimStats::default();
    let mut study_corners: BTreeMap<String, Vec<SpecCorner>> = BTreeMap::new();
    for (process, st) in &studies {
        for c in &st.study_corners {
            if s.limits.corners.iter().any(|k| k.process == *process && same(c, k.vdd, k.temp)) {
                bail!("{}: study corner {} V {} C is a corner of the specification", path.display(), c.vdd, c.temp);
            }
            if st.candidates.iter().any(|a| same(a, c.vdd, c.temp)) {
                bail!("{}: study corner {} V {} C is also a candidate anchor", path.display(), c.vdd, c.temp);
            }
        }
        for t in &st.trial {
            for a in &t.anchors {
                if !st.candidates.iter().any(|c| same(c, a.vdd, a.temp)) {
                    bail!("{}: trial {} anchor {} V {} C is not among the candidates", path.display(), t.name, a.vdd, a.temp);
                }
            }
        }
        let mut all: Vec<(SpecCorner, Coverage)> = st
            .candidates
            .iter()
            .map(|a| (SpecCorner { name: anchor_name(process, a.vdd, a.temp), process: process.clone(), vdd: a.vdd, temp: a.temp }, Coverage::Grid))
            .collect();
        let sc: Vec<SpecCorner> = st
            .study_corners
            .iter()
            .map(|a| SpecCorner { name: study_name(process, a), process: process.clone(), vdd: a.vdd, temp: a.temp })
            .collect();
        all.extend(sc.iter().map(|c| (c.clone(), Coverage::Grid)));
        study_corners.insert(process.clone(), sc);
        flow::simulate(&s, &pool, &cache, process, &all, &mut values, &mut stats)?;
    }
    drop(pool);
    stats.fail_on_failures("the study")?;
    let cost: Vec<String> =
        stats.cost.iter().filter(|(_, c)| c.points > 0).map(|(p, c)| format!("{p} {:.3} CPU-s a point over {} points run", c.cpu_s / c.points as f64, c.points)).collect();
    eprintln!("study: simulated {}, {} from the cache; {}", stats.run, stats.cached, if cost.is_empty() { "no point run".to_string() } else { cost.join(", ") });

    let grid = crate::count::corner_grid(&s);
    let mut md = String::new();
    let _ = writeln!(md, "# Fit study\n");
    let _ = writeln!(
        md,
        "Generated by `vicorner study` (src/study.rs) from spec/study.toml, with ngspice \"{}\" and kit inputs digest {}. Each trial predicts every table entry and pin capacitance of the cells {} from its anchors only, and is judged at the study corners, which are neither anchors nor corners of the specification; the specification's held-out corners take no part. Every candidate and study corner was simulated at every grid point. A trial's anchor with a subgrid uses only its subgrid (and the capacitance point), the rest of its grid coming from its parent (src/reconstruct.rs). Errors are |predicted - simulated| at every grid point of every study corner. Gate: 5 % or 2 ps; fit budget: {FIT_PCT} % or {FIT_PS} ps (capacitance: percent only). One corner-grid of every cell is {grid} simulations; the plan's budget is at most 3 of them a process, with every study-corner entry within the fit budget. The trial marked chosen is the one spec/anchors.toml gives its process.\n",
        version.trim_start_matches("** "),
        &s.digest[..12],
        s.cells.iter().map(|c| c.kit.name.as_str()).collect::<Vec<_>>().join(", ")
    );
    for (process, st) in &studies {
        let sc = &study_corners[process];
        let _ = writeln!(
            md,
            "## Process {process}\n\nCandidates: {} corners; study corners: {} ({}).\n",
            st.candidates.len(),
            sc.len(),
            sc.iter().map(|c| format!("{} V {} C", c.vdd, c.temp)).collect::<Vec<_>>().join(", ")
        );
        let _ = writeln!(md, "| trial | anchors, whole / subgrid | simulations | grids | method and form | cell_rise % / ps | cell_fall % / ps | rise_transition % / ps | fall_transition % / ps | capacitance % | misses of 5 % or 2 ps | misses of 2.5 % or 1 ps | entries |");
        let _ = writeln!(md, "|---|---|---|---|---|---|---|---|---|---|---|---|---|");
        let mut chosen_misses: Vec<HeldOutEntry> = Vec::new();
        let mut any_chosen = false;
        for t in &st.trial {
            let method = match (t.method.as_deref(), t.rank) {
                (None | Some("per_entry"), None) => Method::PerEntry,
                (Some("shared_shape"), Some(k)) if k >= 1 => Method::SharedShape(k),
                (Some("alpha_power"), None) => Method::AlphaPower,
                (m, r) => bail!("{}: trial {}: method {m:?} with rank {r:?}", path.display(), t.name),
            };
            let trial = trial_anchors(process, t)?;
            let sims = trial_simulations(&s, &trial)?;
            let (whole, sub) = (
                trial.coverage.iter().filter(|c| **c == Coverage::Grid).count(),
                trial.coverage.iter().filter(|c| **c != Coverage::Grid).count(),
            );
            for fname in &t.forms {
                let form: Form = fname.parse()?;
                let trial = ProcessAnchors { delay_form: form, transition_form: form, ..trial.clone() };
                let chosen = method == Method::PerEntry && is_configured(&s, &trial);
                let label = format!(
                    "| {}{} | {whole} / {sub} | {sims} | {:.2} | {} ({})",
                    t.name,
                    if chosen { " (chosen: spec/anchors.toml)" } else { "" },
                    sims as f64 / grid as f64,
                    method.name(),
                    form.name()
                );
                let rows = match evaluate(&s, &trial, method, sc, &values) {
                    Ok(r) => r,
                    Err(e) => {
                        let _ = writeln!(md, "{label} | refused: {} ||||||||", format!("{e:#}").replace('|', "/"));
                        eprintln!("study {process} {} {}: refused: {e:#}", t.name, form.name());
                        continue;
                    }
                };
                let worst = |kind: &str| {
                    let v: Vec<&HeldOutEntry> = rows.iter().filter(|r| r.kind == kind).collect();
                    let pct = v.iter().map(|r| r.error_pct()).fold(0.0f64, f64::max);
                    let ps = v.iter().map(|r| r.error_ps()).fold(0.0f64, f64::max);
                    format!("{pct:.2} / {ps:.1}")
                };
                let caps = rows.iter().filter(|r| r.is_capacitance()).map(|r| r.error_pct()).fold(0.0f64, f64::max);
                let gate = rows.iter().filter(|r| !r.pass()).count();
                let budget = rows.iter().filter(|r| !r.within(FIT_PCT, FIT_PS)).count();
                let _ = writeln!(
                    md,
                    "{label} | {} | {} | {} | {} | {caps:.2} | {gate} | {budget} | {} |",
                    worst("cell_rise"),
                    worst("cell_fall"),
                    worst("rise_transition"),
                    worst("fall_transition"),
                    rows.len()
                );
                eprintln!("study {process} {} {} {}: {gate} misses of the gate, {budget} of the fit budget", t.name, method.name(), form.name());
                if chosen {
                    any_chosen = true;
                    chosen_misses.extend(rows.iter().filter(|r| !r.pass()).cloned());
                }
            }
        }
        let _ = writeln!(md, "\nWorst % is over every entry of the table kind, including those within the bound in ps; the miss counts apply the either-or bound. Simulations count the trial's own anchors; a parent of another process is counted with that process.\n");
        if !any_chosen {
            let _ = writeln!(md, "spec/anchors.toml gives process {process} none of these trials.\n");
        } else if chosen_misses.is_empty() {
            let _ = writeln!(md, "The chosen trial keeps every study-corner entry of process {process} within 5 % or 2 ps.\n");
        } else {
            let _ = writeln!(md, "Entries of process {process} where the chosen trial misses 5 % or 2 ps:\n");
            let _ = writeln!(md, "| study corner | cell | arc | table | input transition (ns) | load (pF) | predicted | simulated | error % | error ps |");
            let _ = writeln!(md, "|---|---|---|---|---|---|---|---|---|---|");
            for r in &chosen_misses {
                let _ = writeln!(
                    md,
                    "| {} | {} | {} | {} | {} | {} | {:.5} | {:.5} | {:.2} | {:.2} |",
                    r.corner,
                    r.cell,
                    r.arc,
                    r.kind,
                    r.slew_ns,
                    r.load_pf,
                    r.predicted,
                    r.simulated,
                    r.error_pct(),
                    r.error_ps()
                );
            }
            let _ = writeln!(md);
        }
    }
    let out = root.join("reports/fit-study.md");
    std::fs::create_dir_all(root.join("reports"))?;
    std::fs::write(&out, md).with_context(|| format!("cannot write {}", out.display()))?;
    eprintln!("study: wrote {}", out.display());
    Ok(())
}

/// Whether spec/anchors.toml gives the trial's process exactly these anchors, coverages and
/// forms.
fn is_configured(s: &plan::Setup, trial: &ProcessAnchors) -> bool {
    let Some(p) = s.processes.iter().find(|p| p.process == trial.process) else { return false };
    let set = |q: &ProcessAnchors| {
        let mut v: Vec<String> = q.anchors.iter().zip(&q.coverage).map(|(a, c)| format!("{} {c:?}", a.name)).collect();
        v.sort();
        v
    };
    p.delay_form == trial.delay_form && p.transition_form == trial.transition_form && set(p) == set(trial)
}

/// Simulations of a trial's own anchors: every point of their coverage.
fn trial_simulations(s: &plan::Setup, trial: &ProcessAnchors) -> Result<usize> {
    let mut n = 0;
    for cov in &trial.coverage {
        for cp in &s.cells {
            for ai in 0..cp.arcs.len() {
                n += plan::coverage_points(cp, ai, cov)?.len();
            }
        }
    }
    Ok(n)
}

/// The trial's anchor grids: each subgrid anchor keeps its coverage's points only and is then
/// completed from its parent (model::complete_anchors); parents of another process keep their
/// whole grid.
fn trial_values(s: &plan::Setup, trial: &ProcessAnchors, values: &Values) -> Result<Values> {
    let mut tv = Values::new();
    for ((process, ci, ai, corner), g) in values {
        let own = trial.anchors.iter().position(|a| &a.name == corner && process == &trial.process);
        match own {
            Some(k) => {
                let cp = &s.cells[*ci];
                let keep: BTreeSet<(usize, usize)> = plan::coverage_points(cp, *ai, &trial.coverage[k])?.into_iter().collect();
                let mut m = g.clone();
                for (i, row) in m.iter_mut().enumerate() {
                    for (j, v) in row.iter_mut().enumerate() {
                        if !keep.contains(&(i, j)) {
                            *v = model::NAN_VALUES;
                        }
                    }
                }
                tv.insert((process.clone(), *ci, *ai, corner.clone()), m);
            }
            None => {
                tv.insert((process.clone(), *ci, *ai, corner.clone()), g.clone());
            }
        }
    }
    model::complete_anchors(s, std::slice::from_ref(trial), &mut tv, &BTreeSet::new())?;
    Ok(tv)
}

/// Predicts every entry of every cell at each study corner with the trial's method and compares
/// it with direct ngspice there.
pub fn evaluate(s: &plan::Setup, trial: &ProcessAnchors, method: Method, studyc: &[SpecCorner], values: &Values) -> Result<Vec<HeldOutEntry>> {
    let tv = trial_values(s, trial, values)?;
    let targets: Vec<Point> = studyc.iter().map(SpecCorner::point).collect();
    let mut rows = Vec::new();
    for (ci, cp) in s.cells.iter().enumerate() {
        let fc = model::fit_cell(trial, Scale::Linear, ci, cp, &tv)?;
        for (ai, a) in cp.arcs.iter().enumerate() {
            for k in 0..4 {
                let pred: Vec<Vec<f64>> = match method {
                    Method::PerEntry => {
                        let mut out = Vec::new();
                        for i in 0..cp.index_1.len() {
                            for j in 0..cp.index_2.len() {
                                out.push(targets.iter().map(|t| fc.arcs[ai][k][i][j].try_predict(*t)).collect::<Result<Vec<f64>>>()?);
                            }
                        }
                        out
                    }
                    Method::SharedShape(rank) => shared_shape_table(trial, ci, cp, ai, k, rank, &tv, &targets)?,
                    Method::AlphaPower => alpha_power_table(trial, ci, cp, ai, k, &tv, &targets)?,
                };
                for (t, sc) in studyc.iter().enumerate() {
                    let sim = values.get(&(trial.process.clone(), ci, ai, sc.name.clone())).context("study values")?;
                    for i in 0..cp.index_1.len() {
                        for j in 0..cp.index_2.len() {
                            rows.push(HeldOutEntry {
                                corner: sc.name.clone(),
                                cell: cp.kit.name.clone(),
                                arc: a.label(),
                                kind: TABLE_KINDS[k].to_string(),
                                slew_ns: cp.index_1[i],
                                load_pf: cp.index_2[j],
                                predicted: pred[i * cp.index_2.len() + j][t],
                                simulated: table_value(&sim[i][j], k),
                            });
                        }
                    }
                }
            }
        }
        let (c1, c2) = cp.cap_point();
        for sc in studyc {
            for ((pin, ai), (_, fr, ff)) in cp.cap_source.iter().zip(&fc.caps) {
                let sim = values.get(&(trial.process.clone(), ci, *ai, sc.name.clone())).context("study values")?;
                let (rise, fall) = crate::pin_capacitance::written(&sim[c1][c2]);
                for (kind, f, v) in [("rise_capacitance", fr, rise), ("fall_capacitance", ff, fall)] {
                    rows.push(HeldOutEntry {
                        corner: sc.name.clone(),
                        cell: cp.kit.name.clone(),
                        arc: pin.clone(),
                        kind: kind.to_string(),
                        slew_ns: cp.index_1[c1],
                        load_pf: cp.index_2[c2],
                        predicted: f.try_predict(sc.point())?,
                        simulated: v,
                    });
                }
            }
        }
    }
    Ok(rows)
}

/// Entries by anchors of one table: the completed grids' values, and which were simulated.
fn anchor_matrix(trial: &ProcessAnchors, ci: usize, cp: &CellPlan, ai: usize, k: usize, tv: &Values) -> Result<Vec<Vec<f64>>> {
    let mut y = vec![Vec::new(); cp.index_1.len() * cp.index_2.len()];
    for a in &trial.anchors {
        let g = tv.get(&(trial.process.clone(), ci, ai, a.name.clone())).with_context(|| format!("no values at anchor {}", a.name))?;
        for i in 0..cp.index_1.len() {
            for j in 0..cp.index_2.len() {
                y[i * cp.index_2.len() + j].push(table_value(&g[i][j], k));
            }
        }
    }
    Ok(y)
}

#[allow(clippy::too_many_arguments)]
fn shared_shape_table(
    trial: &ProcessAnchors,
    ci: usize,
    cp: &CellPlan,
    ai: usize,
    k: usize,
    rank: usize,
    tv: &Values,
    targets: &[Point],
) -> Result<Vec<Vec<f64>>> {
    let log = k % 2 == 1;
    let y = anchor_matrix(trial, ci, cp, ai, k, tv)?;
    let n2 = cp.index_2.len();
    let known: Vec<Vec<bool>> = trial
        .coverage
        .iter()
        .map(|cov| -> Result<Vec<bool>> {
            let pts = plan::coverage_points(cp, ai, cov)?;
            let mut m = vec![false; y.len()];
            for (i, j) in pts {
                m[i * n2 + j] = true;
            }
            Ok(m)
        })
        .collect::<Result<_>>()?;
    shared_shape(&y, &known, &trial.points(), rank, trial.delay_form, log, targets)
}

/// Shared-shape prediction: `y` entries by anchors, `known[a][e]` whether entry e was simulated
/// at anchor a (every entry at a full-grid anchor). Returns entries by targets.
pub fn shared_shape(y: &[Vec<f64>], known: &[Vec<bool>], anchors: &[Point], rank: usize, form: Form, log: bool, targets: &[Point]) -> Result<Vec<Vec<f64>>> {
    let n_e = y.len();
    let n_a = anchors.len();
    let full: Vec<usize> = (0..n_a).filter(|&a| known[a].iter().all(|x| *x)).collect();
    if full.len() < rank {
        bail!("a shared shape of {rank} functions needs {rank} full-grid anchors, the trial has {}", full.len());
    }
    if n_e < rank {
        bail!("a shared shape of {rank} functions needs at least {rank} entries, the table has {n_e}");
    }
    let f = |v: f64| if log { v.ln() } else { v };
    let mut m = DMatrix::<f64>::zeros(n_e, full.len());
    for e in 0..n_e {
        for (c, &a) in full.iter().enumerate() {
            m[(e, c)] = f(y[e][a]);
        }
    }
    if m.iter().any(|v| !v.is_finite()) {
        bail!("a value at a full-grid anchor is not usable (not positive on a log scale)");
    }
    let svd = m.svd(true, false);
    let u = svd.u.context("svd")?;
    let basis = DMatrix::from_fn(n_e, rank, |e, c| u[(e, c)] * svd.singular_values[c]);
    // the shared functions at every anchor from its simulated entries
    let mut phi = vec![vec![0.0; n_a]; rank];
    for a in 0..n_a {
        let rows: Vec<usize> = (0..n_e).filter(|&e| known[a][e]).collect();
        if rows.len() < rank {
            bail!("anchor {} has {} simulated entries for {rank} functions", anchors[a], rows.len());
        }
        let am = DMatrix::from_fn(rows.len(), rank, |r, c| basis[(rows[r], c)]);
        let b = DVector::from_iterator(rows.len(), rows.iter().map(|&e| f(y[e][a])));
        let sol = am.svd(true, true).solve(&b, 1e-12).map_err(|e| anyhow::anyhow!("{e}"))?;
        for c in 0..rank {
            phi[c][a] = sol[c];
        }
    }
    let fits: Vec<fit::Fitted> = phi.iter().map(|p| fit::fit(form, Scale::Linear, anchors, p)).collect::<Result<_>>()?;
    let at: Vec<Vec<f64>> = targets.iter().map(|t| fits.iter().map(|g| g.try_predict(*t)).collect::<Result<Vec<f64>>>()).collect::<Result<_>>()?;
    Ok((0..n_e)
        .map(|e| {
            at.iter()
                .map(|p| {
                    let v: f64 = (0..rank).map(|c| basis[(e, c)] * p[c]).sum();
                    if log { v.exp() } else { v }
                })
                .collect()
        })
        .collect())
}

/// The alpha-power law's delay shape at (T C, V): V / (mu(T) (V - Vth(T))^alpha) with
/// mu(T) = (T_K / 298.15)^-m and Vth(T) = vth0 - kappa (T - 25); None where V <= Vth.
pub fn alpha_power_phi(p: Point, alpha: f64, m: f64, vth0: f64, kappa: f64) -> Option<f64> {
    let vth = vth0 - kappa * (p.temp_c - 25.0);
    let over = p.vdd - vth;
    if over <= 0.0 {
        return None;
    }
    let mu = ((p.temp_c + 273.15) / 298.15).powf(-m);
    Some(p.vdd / (mu * over.powf(alpha)))
}

/// Parameters (alpha, m, vth0 V, kappa V/C) searched by the alpha-power candidate.
fn alpha_power_grid() -> Vec<(f64, f64, f64, f64)> {
    let mut g = Vec::new();
    for a in 0..=10 {
        for m in [0.5, 1.0, 1.5, 2.0] {
            for v in 0..=8 {
                for kappa in [0.0, 0.0005, 0.001, 0.0015] {
                    g.push((1.0 + 0.1 * a as f64, m, 0.2 + 0.05 * v as f64, kappa));
                }
            }
        }
    }
    g
}

/// Fits y = a + b phi to every entry with the shared parameters that give the least worst
/// residual (relative to the fit budget) over all entries and anchors; entries by targets.
pub fn alpha_power(y: &[Vec<f64>], anchors: &[Point], targets: &[Point]) -> Result<Vec<Vec<f64>>> {
    let scale = |v: f64| (FIT_PCT / 100.0 * v.abs()).max(FIT_PS / 1000.0);
    let best = alpha_power_grid()
        .par_iter()
        .filter_map(|&(al, m, v0, ka)| {
            let phi: Option<Vec<f64>> = anchors.iter().map(|p| alpha_power_phi(*p, al, m, v0, ka)).collect();
            let phi = phi?;
            let mut worst = 0.0f64;
            for e in y {
                let (a, b) = line_fit(&phi, e)?;
                for (x, v) in phi.iter().zip(e) {
                    worst = worst.max((a + b * x - v).abs() / scale(*v));
                }
            }
            Some((worst, (al, m, v0, ka)))
        })
        .min_by(|a, b| a.0.total_cmp(&b.0))
        .context("no parameters of the alpha-power law give a delay at every anchor")?;
    let (al, m, v0, ka) = best.1;
    let phi: Vec<f64> = anchors.iter().map(|p| alpha_power_phi(*p, al, m, v0, ka).unwrap()).collect();
    let at: Vec<f64> = targets.iter().map(|p| alpha_power_phi(*p, al, m, v0, ka).context("target below the threshold voltage")).collect::<Result<_>>()?;
    y.iter()
        .map(|e| {
            let (a, b) = line_fit(&phi, e).context("degenerate alpha-power fit")?;
            Ok(at.iter().map(|x| a + b * x).collect())
        })
        .collect()
}

/// Least-squares a + b x through (x, y).
fn line_fit(x: &[f64], y: &[f64]) -> Option<(f64, f64)> {
    let n = x.len() as f64;
    let (sx, sy) = (x.iter().sum::<f64>(), y.iter().sum::<f64>());
    let sxx: f64 = x.iter().map(|v| v * v).sum();
    let sxy: f64 = x.iter().zip(y).map(|(a, b)| a * b).sum();
    let d = n * sxx - sx * sx;
    if d.abs() < 1e-300 || !d.is_finite() {
        return None;
    }
    let b = (n * sxy - sx * sy) / d;
    Some(((sy - b * sx) / n, b))
}

fn alpha_power_table(trial: &ProcessAnchors, ci: usize, cp: &CellPlan, ai: usize, k: usize, tv: &Values, targets: &[Point]) -> Result<Vec<Vec<f64>>> {
    let y = anchor_matrix(trial, ci, cp, ai, k, tv)?;
    alpha_power(&y, &trial.points(), targets).with_context(|| format!("{} {} {}", cp.kit.name, cp.arcs[ai].label(), TABLE_KINDS[k]))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid_points() -> Vec<Point> {
        let mut v = Vec::new();
        for t in [-40.0, 55.0, 150.0] {
            for vdd in [1.08, 1.215, 1.35] {
                v.push(Point { temp_c: t, vdd });
            }
        }
        v
    }

    #[test]
    fn a_shared_shape_recovers_entries_of_unequal_scale_in_both_orders() {
        eprintln!("shared shape: two functions, entries of unequal scale, in both orders, one subgrid anchor");
        let anchors = grid_points();
        let f1 = |p: &Point| 1.0 + 0.002 * p.temp_c;
        let f2 = |p: &Point| 1.0 / (p.vdd - 0.45);
        let entry = |a: f64, b: f64| anchors.iter().map(|p| a * f1(p) + b * f2(p)).collect::<Vec<f64>>();
        let targets = [Point { temp_c: 10.0, vdd: 1.2 }, Point { temp_c: 120.0, vdd: 1.3 }];
        for order in [[(0.02, 0.05), (2.0, 0.3), (0.5, 4.0)], [(0.5, 4.0), (2.0, 0.3), (0.02, 0.05)]] {
            let y: Vec<Vec<f64>> = order.iter().map(|(a, b)| entry(*a, *b)).collect();
            let mut known = vec![vec![true; 3]; anchors.len()];
            known[4] = vec![true, true, false];
            let p = shared_shape(&y, &known, &anchors, 2, Form::BiquadLogV, false, &targets).unwrap();
            for (e, (a, b)) in order.iter().enumerate() {
                for (t, tp) in targets.iter().enumerate() {
                    let want = a * f1(tp) + b * f2(tp);
                    assert!((p[e][t] / want - 1.0).abs() < 2e-3, "entry {e} target {t}: {} against {want}", p[e][t]);
                }
            }
        }
        let y = vec![entry(1.0, 1.0)];
        assert!(shared_shape(&y, &vec![vec![true]; 9], &anchors, 2, Form::BiquadLogV, false, &targets).is_err());
    }

    #[test]
    fn the_alpha_power_form_recovers_its_own_law() {
        eprintln!("alpha power: a law inside the searched grid, two entries of unequal scale");
        let anchors = grid_points();
        let targets = [Point { temp_c: 0.0, vdd: 1.14 }, Point { temp_c: 140.0, vdd: 1.32 }];
        let law = |p: &Point| alpha_power_phi(*p, 1.3, 1.5, 0.4, 0.001).unwrap();
        let y: Vec<Vec<f64>> = vec![anchors.iter().map(|p| 0.01 + 0.02 * law(p)).collect(), anchors.iter().map(|p| 0.3 + 0.5 * law(p)).collect()];
        let p = alpha_power(&y, &anchors, &targets).unwrap();
        for (t, tp) in targets.iter().enumerate() {
            assert!((p[0][t] - (0.01 + 0.02 * law(tp))).abs() < 1e-9);
            assert!((p[1][t] - (0.3 + 0.5 * law(tp))).abs() < 1e-9);
        }
        assert!(alpha_power_phi(Point { temp_c: 25.0, vdd: 0.3 }, 1.3, 1.5, 0.4, 0.0).is_none());
    }
}
