//! Grid sweep of each cell

use crate::cache::Cache;
use crate::flow::{self, SimStats};
use crate::grid::{CellGrid, GridFile, INTERP_NS, INTERP_PCT, Judgement, MAX_ROUNDS, SweepCorner, doubled, judge, read_grids, refine, slowest_fastest, summary, write_grids};
use crate::model::{TABLE_KINDS, table_value};
use crate::plan::{self, CellPlan, Setup};
use crate::pool::Pool;
use crate::spec::{self, SpecCorner};
use crate::worker::{Job, SimPoint};
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::path::PathBuf;

/// Temperatures (degrees Celsius) of the sweep box.
pub const BOX_TEMPS: [f64; 2] = [-40.0, 150.0];
pub const PROCESSES: [&str; 3] = ["tt", "ss", "ff"];

pub struct GridOptions {
    pub jobs: usize,
    pub root: PathBuf,
    pub cells: Option<Vec<String>>,
}

/// The four corners of a process's box: least and greatest supply of its specification
/// corners by -40 and 150 degrees Celsius.
pub fn box_corners(limits: &spec::Limits, process: &str) -> Result<Vec<SpecCorner>> {
    let v: Vec<f64> = limits.corners.iter().filter(|c| c.process == process).map(|c| c.vdd).collect();
    if v.is_empty() {
        bail!("the specification has no corner of process {process}");
    }
    let (lo, hi) = (v.iter().cloned().fold(f64::INFINITY, f64::min), v.iter().cloned().fold(f64::NEG_INFINITY, f64::max));
    let mut out = Vec::new();
    for vdd in [lo, hi] {
        for temp in BOX_TEMPS {
            let name = spec::anchor_name(process, vdd, temp).replacen("anchor_", "sweep_", 1);
            out.push(SpecCorner { name, process: process.to_string(), vdd, temp });
        }
    }
    Ok(out)
}

fn failed_list(what: &str, failures: &[(String, String)]) -> anyhow::Error {
    let list: Vec<String> = failures.iter().map(|f| format!("  {}", f.1)).collect();
    anyhow!("{what}: {} simulations failed:\n{}", failures.len(), list.join("\n"))
}

/// Jobs of every arc of `cp` at `corners` and every (slew, load), in the order arc, corner,
/// slew, load.
fn cell_jobs(s: &Setup, version: &str, cp: &CellPlan, corners: &[SpecCorner], slews: &[f64], loads: &[f64]) -> Result<Vec<Job>> {
    let mut jobs = Vec::new();
    for a in &cp.arcs {
        for c in corners {
            let (deck, bench) = plan::arc_bench(s, &c.process, cp, a)?;
            for &sl in slews {
                for &l in loads {
                    let point = SimPoint { temp_c: c.temp, vdd: c.vdd, slew_ns: sl, load_pf: l };
                    jobs.push(plan::point_job(s, version, &deck, &bench, format!("{} {} {}", cp.kit.name, a.label(), c.name), point));
                }
            }
        }
    }
    Ok(jobs)
}

/// The slowest and the fastest box corner of each process, by the mean of cell_rise and
/// cell_fall over the cell's arcs at the kit grid's centre.
fn sweep_corners(s: &Setup, pool: &Pool, cache: &Cache, cp: &CellPlan, stats: &mut SimStats) -> Result<Vec<SpecCorner>> {
    let name = &cp.kit.name;
    let centre = ([cp.kit_index_1[cp.kit_index_1.len() / 2]], [cp.kit_index_2[cp.kit_index_2.len() / 2]]);
    let mut out = Vec::new();
    for process in PROCESSES {
        let corners = box_corners(&s.limits, process)?;
        let jobs = cell_jobs(s, &pool.ngspice_version, cp, &corners, &centre.0, &centre.1)?;
        let got = flow::run_jobs(pool, cache, &jobs, &format!("grid {name} box {process}"), stats)?;
        let failures: Vec<(String, String)> = got.iter().filter_map(|r| r.as_ref().err()).map(|e| (name.clone(), e.clone())).collect();
        if !failures.is_empty() {
            return Err(failed_list(&format!("{name} box {process}"), &failures));
        }
        let mut means = vec![0.0; corners.len()];
        for (k, r) in got.iter().enumerate() {
            let v = r.as_ref().unwrap();
            means[k % corners.len()] += 0.5 * (v.cell_rise + v.cell_fall) / cp.arcs.len() as f64;
        }
        let (slow, fast) = slowest_fastest(&means);
        eprintln!(
            "grid {name}: {process} sweeps at {} (slowest, {:.4} ns) and {} (fastest, {:.4} ns)",
            corners[slow].name, means[slow], corners[fast].name, means[fast]
        );
        out.push(corners[slow].clone());
        if fast != slow {
            out.push(corners[fast].clone());
        }
    }
    Ok(out)
}

fn grid_cell(s: &Setup, pool: &Pool, cache: &Cache, cp: &CellPlan) -> Result<CellGrid> {
    let name = &cp.kit.name;
    let mut stats = SimStats::default();
    let corners = sweep_corners(s, pool, cache, cp, &mut stats)?;
    let refined = refine(&cp.kit_index_1, &cp.kit_index_2, MAX_ROUNDS, |round, i1, i2| {
        let (d1, d2) = (doubled(i1)?, doubled(i2)?);
        eprintln!("grid {name} round {round}: {} by {} grid, {} by {} doubled", i1.len(), i2.len(), d1.len(), d2.len());
        let jobs = cell_jobs(s, &pool.ngspice_version, cp, &corners, &d1, &d2)?;
        let got = flow::run_jobs(pool, cache, &jobs, &format!("grid {name} round {round}"), &mut stats)?;
        let failures: Vec<(String, String)> = got.iter().filter_map(|r| r.as_ref().err()).map(|e| (name.clone(), e.clone())).collect();
        if !failures.is_empty() {
            return Err(failed_list(&format!("{name} round {round}"), &failures));
        }
        let mut tables = Vec::new();
        let per = d1.len() * d2.len();
        for (ai, a) in cp.arcs.iter().enumerate() {
            for (ki, c) in corners.iter().enumerate() {
                let base = (ai * corners.len() + ki) * per;
                for (k, kind) in TABLE_KINDS.iter().enumerate() {
                    let fine: Vec<Vec<f64>> = (0..d1.len())
                        .map(|i| (0..d2.len()).map(|j| table_value(got[base + i * d2.len() + j].as_ref().unwrap(), k)).collect())
                        .collect();
                    tables.push((format!("{} {kind} {}", a.label(), c.name), fine));
                }
            }
        }
        let mut j = Judgement::default();
        for (what, fine) in &tables {
            judge(i1, i2, fine, what, &mut j)?;
        }
        let misses = j.probes.iter().filter(|p| p.misses()).count();
        eprintln!(
            "grid {name} round {round}: {misses} of {} probes miss; bisect index_1 intervals {:?}, index_2 intervals {:?}",
            j.probes.len(),
            j.split_1,
            j.split_2
        );
        Ok(tables)
    })
    .with_context(|| name.clone())?;
    let (worst, largest) = summary(&refined.probes)?;
    eprintln!(
        "grid {name}: {} by {} after {} rounds ({} simulations run, {} from the cache); worst {}",
        refined.index_1.len(),
        refined.index_2.len(),
        refined.rounds,
        stats.run,
        stats.cached,
        worst.at
    );
    Ok(CellGrid {
        index_1: refined.index_1,
        index_2: refined.index_2,
        rounds: refined.rounds,
        sweep: corners.iter().map(|c| SweepCorner { process: c.process.clone(), vdd: c.vdd, temp: c.temp }).collect(),
        worst,
        largest,
    })
}

pub fn run(opts: &GridOptions) -> Result<()> {
    let root = &opts.root;
    let s = plan::setup_with(root, opts.cells.as_deref(), false)?;
    let path = root.join("spec/grids.toml");
    let cache = Cache::open(&root.join("build/cache"))?;
    let pool = Pool::start(opts.jobs, &root.join("build/runs"))?;
    let version = pool.ngspice_version.clone();
    let mut file = GridFile {
        ngspice: version.trim_start_matches("** ").to_string(),
        kit_digest: s.digest.clone(),
        bound_pct: INTERP_PCT,
        bound_ps: INTERP_NS * 1000.0,
        max_rounds: MAX_ROUNDS,
        cells: BTreeMap::new(),
    };
    // keep the entries of an earlier file made the same way
    if path.exists() {
        let old = read_grids(&path)?.file;
        if old.ngspice == file.ngspice && old.kit_digest == file.kit_digest && old.bound_pct == file.bound_pct && old.bound_ps == file.bound_ps {
            file.cells = old.cells;
        } else if opts.cells.is_some() {
            bail!(
                "{}: made with ngspice \"{}\", kit digest {}, bound {} % or {} ps; its other cells cannot be kept (run vicorner grid for every cell)",
                path.display(),
                old.ngspice,
                &old.kit_digest[..old.kit_digest.len().min(12)],
                old.bound_pct,
                old.bound_ps
            );
        }
    }
    let mut errors = Vec::new();
    for cp in &s.cells {
        match grid_cell(&s, &pool, &cache, cp) {
            Ok(g) => {
                file.cells.insert(cp.kit.name.clone(), g);
            }
            Err(e) => {
                let kept = if file.cells.contains_key(&cp.kit.name) { "its earlier grid is kept" } else { "it has no grid" };
                eprintln!("grid {}: no new grid, {kept}: {e:#}", cp.kit.name);
                errors.push(format!("{e:#}"));
            }
        }
    }
    drop(pool);
    write_grids(&file, &path)?;
    eprintln!("grid: wrote {}", path.display());
    if !errors.is_empty() {
        bail!("{} cells have no new grid:\n{}", errors.len(), errors.join("\n"));
    }
    Ok(())
}
