//! Simulations of the cold run

use crate::plan::{self, Setup};
use crate::sample;
use crate::spec::{Coverage, ProcessAnchors};
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::Path;

/// Most simulations a cold run of the whole specification may plan (the plan's Budgets: 3
/// anchor grids a process, the held-out set and the planted faults, 26,400 at 0.15 CPU-s).
pub const PLAN_COUNT: usize = 26_400;

/// Whether a cold run of `total` planned simulations stays within the plan's count.
pub fn within_plan(total: usize) -> bool {
    total <= PLAN_COUNT
}

/// Planned simulations of one process in the cold run.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct ProcessCount {
    pub process: String,
    /// Anchors simulated at every grid point, and their simulations.
    pub full_anchors: usize,
    pub full_points: usize,
    /// Anchors simulated on a subgrid, and their simulations.
    pub subgrid_anchors: usize,
    pub subgrid_points: usize,
    /// Held-out corners at every grid point, and sampled, with their simulations.
    pub heldout_full: usize,
    pub heldout_full_points: usize,
    pub heldout_sampled: usize,
    pub heldout_sample_points: usize,
    /// Taken from the layout of another process, for a process with no anchors yet.
    pub projected_from: Option<String>,
}

impl ProcessCount {
    pub fn total(&self) -> usize {
        self.full_points + self.subgrid_points + self.heldout_full_points + self.heldout_sample_points
    }
}

/// One corner-grid of every cell: every grid point of every arc.
pub fn corner_grid(s: &Setup) -> usize {
    s.cells.iter().map(|c| c.arcs.len() * c.index_1.len() * c.index_2.len()).sum()
}

fn coverage_count(s: &Setup, coverage: &Coverage) -> Result<usize> {
    let mut n = 0;
    for cp in &s.cells {
        for ai in 0..cp.arcs.len() {
            n += plan::coverage_points(cp, ai, coverage)?.len();
        }
    }
    Ok(n)
}

fn sample_count(s: &Setup) -> Result<usize> {
    let mut n = 0;
    for cp in &s.cells {
        let points = plan::sample_points(cp)?;
        for ai in 0..cp.arcs.len() {
            let gives_cap = cp.cap_source.iter().any(|(_, k)| *k == ai);
            n += points.iter().filter(|p| gives_cap || p.why != sample::CAPACITANCE).count();
        }
    }
    Ok(n)
}

fn process_count(s: &Setup, process: &str, p: &ProcessAnchors, projected_from: Option<String>) -> Result<ProcessCount> {
    let mut c = ProcessCount { process: process.to_string(), projected_from, ..Default::default() };
    for cov in &p.coverage {
        let n = coverage_count(s, cov)?;
        match cov {
            Coverage::Grid => {
                c.full_anchors += 1;
                c.full_points += n;
            }
            Coverage::Subgrid { .. } => {
                c.subgrid_anchors += 1;
                c.subgrid_points += n;
            }
        }
    }
    let grid = corner_grid(s);
    let per_sample = sample_count(s)?;
    for corner in s.limits.corners.iter().filter(|k| k.process == process && k.is_held_out()) {
        if s.heldout_full.contains(&corner.name) {
            c.heldout_full += 1;
            c.heldout_full_points += grid;
        } else {
            c.heldout_sampled += 1;
            c.heldout_sample_points += per_sample;
        }
    }
    Ok(c)
}

/// The planned simulations of every process of the specification: those with anchors as
/// planned, each other one with the anchor layout of the configured process whose anchors take
/// the fewest simulations, and its own held-out corners.
pub fn cold_run(s: &Setup) -> Result<Vec<ProcessCount>> {
    let mut out = Vec::new();
    let mut processes: Vec<&str> = s.limits.corners.iter().map(|c| c.process.as_str()).collect();
    processes.sort();
    processes.dedup();
    let mut layout: Option<(&ProcessAnchors, usize)> = None;
    for p in &s.processes {
        let c = process_count(s, &p.process, p, None)?;
        let n = c.full_points + c.subgrid_points;
        if layout.is_none_or(|(_, m)| n < m) {
            layout = Some((p, n));
        }
    }
    let layout = layout.context("spec/anchors.toml has no process")?.0;
    for process in processes {
        match s.processes.iter().find(|p| p.process == process) {
            Some(p) => out.push(process_count(s, process, p, None)?),
            None => out.push(process_count(s, process, layout, Some(layout.process.clone()))?),
        }
    }
    Ok(out)
}

/// A planted fault's narrow build: the cells it simulates directly and at how many corners.
#[derive(Debug, Clone, PartialEq)]
pub struct FaultBuild {
    pub name: String,
    pub cells: Vec<String>,
    pub points: usize,
}

/// The planted faults of the sign-off configuration whose build simulates directly
/// (`vicorner run --cells ... --direct CORNER`), with their simulations. A build that names
/// no cells or no corner is refused.
pub fn fault_builds(s: &Setup, config: &Path) -> Result<Vec<FaultBuild>> {
    let text = std::fs::read_to_string(config).with_context(|| format!("cannot read {}", config.display()))?;
    let doc: toml::Value = toml::from_str(&text).with_context(|| format!("garbled {}", config.display()))?;
    let mut out = Vec::new();
    let faults = doc.get("fault").and_then(|f| f.as_array()).cloned().unwrap_or_default();
    for f in faults {
        let name = f.get("name").and_then(|n| n.as_str()).unwrap_or("(unnamed)").to_string();
        let build = f.get("build").and_then(|b| b.as_str()).unwrap_or("");
        if !build.contains("--direct") {
            continue;
        }
        let words: Vec<&str> = build.split_whitespace().collect();
        let after = |flag: &str| words.iter().position(|w| *w == flag).and_then(|k| words.get(k + 1)).copied();
        let cells: Vec<String> =
            after("--cells").with_context(|| format!("fault {name}: --direct without --cells"))?.split(',').map(str::to_string).collect();
        after("--direct").with_context(|| format!("fault {name}: --direct names no corner"))?;
        let mut points = 0;
        for c in &cells {
            let cp = s.cells.iter().find(|p| &p.kit.name == c).with_context(|| format!("fault {name}: cell {c} is not built"))?;
            points += cp.arcs.len() * cp.index_1.len() * cp.index_2.len();
        }
        if cells.is_empty() {
            bail!("fault {name}: no cell");
        }
        out.push(FaultBuild { name, cells, points });
    }
    Ok(out)
}

/// Planned simulations of the whole cold run: every process and every direct fault build.
pub fn total(processes: &[ProcessCount], faults: &[FaultBuild]) -> usize {
    processes.iter().map(ProcessCount::total).sum::<usize>() + faults.iter().map(|f| f.points).sum::<usize>()
}

/// CPU seconds a simulation point, by process, as measured by a named run.
pub fn read_costs(path: &Path) -> Result<BTreeMap<String, (f64, String)>> {
    #[derive(serde::Deserialize)]
    #[serde(deny_unknown_fields)]
    struct Cost {
        cpu_s: f64,
        run: String,
    }
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let m: BTreeMap<String, Cost> = toml::from_str(&text).with_context(|| format!("garbled {}", path.display()))?;
    let mut out = BTreeMap::new();
    for (p, c) in m {
        if !(c.cpu_s > 0.0) || c.run.trim().is_empty() {
            bail!("{}: [{p}] needs a positive cpu_s and the run that measured it", path.display());
        }
        out.insert(p, (c.cpu_s, c.run));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn count(full: usize, sub: usize, hf: usize, hs: usize) -> ProcessCount {
        ProcessCount { full_points: full, subgrid_points: sub, heldout_full_points: hf, heldout_sample_points: hs, ..Default::default() }
    }

    #[test]
    fn totals_add_every_part() {
        eprintln!("count: anchors, held-out and fault builds add up");
        let ps = [count(100, 20, 0, 7), count(0, 30, 200, 0)];
        let fs = [FaultBuild { name: "f".into(), cells: vec!["c".into()], points: 5 }];
        assert_eq!(total(&ps, &fs), 362);
        assert_eq!(total(&ps, &[]), 357);
    }

    #[test]
    fn costs_need_a_value_and_its_run() {
        eprintln!("count: cost file with a value and a run, a zero, a missing run, garbled, missing");
        let d = tempfile::tempdir().unwrap();
        let p = d.path().join("cost.toml");
        std::fs::write(&p, "[tt]\ncpu_s = 0.118\nrun = \".ci/run on 2 cores\"\n").unwrap();
        assert_eq!(read_costs(&p).unwrap()["tt"].0, 0.118);
        std::fs::write(&p, "[tt]\ncpu_s = 0.0\nrun = \"x\"\n").unwrap();
        assert!(read_costs(&p).is_err());
        std::fs::write(&p, "[tt]\ncpu_s = 0.1\nrun = \" \"\n").unwrap();
        assert!(read_costs(&p).is_err());
        std::fs::write(&p, "[tt\n").unwrap();
        assert!(read_costs(&p).is_err());
        assert!(read_costs(&d.path().join("none.toml")).is_err());
    }
}
