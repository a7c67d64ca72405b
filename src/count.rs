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
    coverage_count_of(s, |_| true, coverage)
}

/// The points that `coverage` simulates, over every arc of the cells of `s` that `cells` keeps.
fn coverage_count_of(s: &Setup, cells: impl Fn(&plan::CellPlan) -> bool, coverage: &Coverage) -> Result<usize> {
    let mut n = 0;
    for cp in s.cells.iter().filter(|c| cells(c)) {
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

/// The cells and corners that tests/automotive_direct.rs builds directly in `cargo test`, at
/// every grid point of every arc: both corners coincide with an ss anchor on a subgrid.
pub const DIRECT_CELLS: [&str; 2] = ["sg13g2_o21ai_1", "sg13g2_mux2_1"];
pub const DIRECT_CORNERS: [&str; 2] = ["cold_lowsupply", "hot_lowsupply"];

/// The simulations of tests/automotive_direct.rs in `cargo test` at each corner of
/// DIRECT_CORNERS, as (corner, process, simulations, of them simulated by the anchor coinciding
/// with the corner, which the cache holds after `vicorner run`): every grid point of every arc
/// of each cell of DIRECT_CELLS that `s` holds.
pub fn direct_test(s: &Setup) -> Result<Vec<(String, String, usize, usize)>> {
    let direct = |c: &plan::CellPlan| DIRECT_CELLS.contains(&c.kit.name.as_str());
    let all = coverage_count_of(s, direct, &Coverage::Grid)?;
    let mut out = Vec::new();
    for name in DIRECT_CORNERS {
        let corner = s.limits.corners.iter().find(|c| c.name == name).with_context(|| format!("{name} is not a corner of the specification"))?;
        let cached = match s.processes.iter().find(|p| p.process == corner.process).and_then(|p| crate::spec::coinciding_anchor(p, corner)) {
            Some((_, coverage)) => coverage_count_of(s, direct, coverage)?,
            None => 0,
        };
        out.push((corner.name.clone(), corner.process.clone(), all, cached));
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

/// CPU cost of one process's simulations, as measured by a named run.
#[derive(Debug, Clone, PartialEq, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cost {
    /// CPU seconds a simulation point.
    pub cpu_s: f64,
    /// CPU seconds a time point of a transient.
    pub cpu_s_per_time_point: f64,
    pub run: String,
}

/// The cost of each process, as measured by a named run (spec/cost.toml).
pub fn read_costs(path: &Path) -> Result<BTreeMap<String, Cost>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let m: BTreeMap<String, Cost> = toml::from_str(&text).with_context(|| format!("garbled {}", path.display()))?;
    if m.is_empty() {
        bail!("{}: no process has a cost", path.display());
    }
    for (p, c) in &m {
        if !(c.cpu_s > 0.0 && c.cpu_s_per_time_point > 0.0) || c.run.trim().is_empty() {
            bail!("{}: [{p}] needs a positive cpu_s and cpu_s_per_time_point and the run that measured them", path.display());
        }
    }
    Ok(m)
}

/// The stage times of one `.ci/run` pinned to 2 cores (spec/ci-stages.toml).
#[derive(Debug, Clone, PartialEq, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CiStages {
    /// The run: commit, machine, cores.
    pub run: String,
    pub stage: Vec<CiStage>,
}

#[derive(Debug, Clone, PartialEq, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CiStage {
    pub name: String,
    pub seconds: u64,
}

/// The file of the 2-core stage times.
pub const CI_STAGES_FILE: &str = "spec/ci-stages.toml";

/// Minutes of CI on 2 cores that the specification allows.
pub const CI_MINUTES: f64 = 60.0;

/// Minutes of simulation on 2 cores within which every process in CI must stay for another
/// process to join (the plan's Budgets).
pub const CI_SIMULATION_MINUTES: f64 = 33.0;

/// Reads spec/ci-stages.toml: a missing or garbled file, no stage, or an empty run fails.
pub fn read_ci_stages(path: &Path) -> Result<CiStages> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let s: CiStages = toml::from_str(&text).with_context(|| format!("garbled {}", path.display()))?;
    if s.stage.is_empty() || s.run.trim().is_empty() {
        bail!("{}: needs the run that measured it and at least one stage", path.display());
    }
    Ok(s)
}

/// Most CPU-minutes the time points of the simulations that CI runs may cost (the plan's
/// Budgets: 33 minutes on 2 cores).
pub const TIME_POINT_BUDGET_CPU_MIN: f64 = 66.0;

/// The greatest CPU seconds a time point of any process in `costs`, and that process.
pub fn greatest_time_point_cost(costs: &BTreeMap<String, Cost>) -> Result<(f64, String)> {
    costs
        .iter()
        .map(|(p, c)| (c.cpu_s_per_time_point, p.clone()))
        .reduce(|a, b| if b.0 > a.0 { b } else { a })
        .context("no process has a cost a time point")
}

/// CPU-minutes of `time_points` at `cpu_s_per_time_point`.
pub fn time_point_minutes(time_points: u64, cpu_s_per_time_point: f64) -> f64 {
    time_points as f64 * cpu_s_per_time_point / 60.0
}

/// Whether `time_points` at `cpu_s_per_time_point` stay within TIME_POINT_BUDGET_CPU_MIN.
pub fn within_time_point_budget(time_points: u64, cpu_s_per_time_point: f64) -> bool {
    time_point_minutes(time_points, cpu_s_per_time_point) <= TIME_POINT_BUDGET_CPU_MIN
}

/// Simulations and time points of one process in a cold run, as `vicorner run` counted them.
#[derive(Debug, Clone, Copy, Default, PartialEq, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ColdRun {
    pub simulations: usize,
    pub time_points: u64,
}

/// File in which `vicorner run` leaves the simulations and time points of its cold run.
pub const COLD_RUN_FILE: &str = "build/cold-run.toml";

/// Writes the cold run's figures by process.
pub fn write_cold_run(path: &Path, cold: &BTreeMap<String, ColdRun>) -> Result<()> {
    let text = format!(
        "# Written by `vicorner run`: simulations and ngspice time points of its cold run, by process\n{}",
        toml::to_string(cold).context("cold run figures")?
    );
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

/// Reads the cold run's figures; a missing, garbled or empty file fails naming it.
pub fn read_cold_run(path: &Path) -> Result<BTreeMap<String, ColdRun>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {} (`vicorner run` writes it)", path.display()))?;
    let m: BTreeMap<String, ColdRun> = toml::from_str(&text).with_context(|| format!("garbled {}", path.display()))?;
    if m.is_empty() || m.values().any(|c| c.simulations == 0 || c.time_points == 0) {
        bail!("{}: no process, or a process with no simulation or time point", path.display());
    }
    Ok(m)
}

/// Time points of the simulations that CI runs: those of the cold run, and each direct fault
/// build's points at the greatest mean time points a point of any process (signoff runs the
/// fault builds, so the run cannot count them).
/// The processes that CI builds: the Makefile's `CI_PROCESSES := a,b` line.
pub fn ci_processes(makefile: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(makefile).with_context(|| format!("cannot read {}", makefile.display()))?;
    let Some((n, line)) = text.lines().enumerate().find(|(_, l)| l.trim_start().starts_with("CI_PROCESSES")) else {
        bail!("{} has no CI_PROCESSES line, so the processes that CI builds are unknown", makefile.display());
    };
    let value = line.split_once(":=").map(|(_, v)| v.trim()).unwrap_or("");
    let processes: Vec<String> = value.split(',').map(|p| p.trim().to_string()).filter(|p| !p.is_empty()).collect();
    if processes.is_empty() || processes.iter().any(|p| !p.chars().all(|c| c.is_ascii_alphanumeric())) {
        bail!("{}:{}: CI_PROCESSES is not a list of processes: {line}", makefile.display(), n + 1);
    }
    Ok(processes)
}

pub fn ci_time_points(cold: &BTreeMap<String, ColdRun>, faults: &[FaultBuild]) -> u64 {
    let run: u64 = cold.values().map(|c| c.time_points).sum();
    let per_point = cold.values().map(|c| c.time_points as f64 / c.simulations as f64).fold(0.0, f64::max);
    let fault_points: usize = faults.iter().map(|f| f.points).sum();
    run + (fault_points as f64 * per_point).ceil() as u64
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ci_processes_come_from_the_makefile_and_a_missing_or_garbled_line_fails() {
        let d = tempfile::tempdir().unwrap();
        let makefile = d.path().join("Makefile");
        println!("ci processes: a Makefile's line, a missing file, no line, an empty and a garbled list");
        std::fs::write(&makefile, "# Run and test targets\nCI_PROCESSES := tt,ss\n").unwrap();
        assert_eq!(ci_processes(&makefile).unwrap(), ["tt", "ss"]);
        let e = format!("{:#}", ci_processes(&d.path().join("none")).unwrap_err());
        assert!(e.contains("cannot read") && e.contains("none"), "{e}");
        std::fs::write(&makefile, "run:\n\tcargo build\n").unwrap();
        assert!(format!("{:#}", ci_processes(&makefile).unwrap_err()).contains("has no CI_PROCESSES line"));
        for garbled in ["CI_PROCESSES :=\n", "CI_PROCESSES := tt, s s\n", "CI_PROCESSES = tt\n"] {
            std::fs::write(&makefile, garbled).unwrap();
            let e = format!("{:#}", ci_processes(&makefile).unwrap_err());
            assert!(e.contains("Makefile:1: CI_PROCESSES is not a list of processes"), "{garbled}: {e}");
        }
    }

    #[test]
    fn the_ci_stage_file_reads_and_a_missing_garbled_or_empty_one_fails() {
        let d = tempfile::tempdir().unwrap();
        let f = d.path().join("ci-stages.toml");
        println!("ci stages: a file of two stages reads");
        std::fs::write(&f, "run = \"a run\"\n[[stage]]\nname = \"build\"\nseconds = 60\n[[stage]]\nname = \"run\"\nseconds = 600\n").unwrap();
        let s = read_ci_stages(&f).unwrap();
        assert_eq!(s.stage.iter().map(|x| x.seconds).collect::<Vec<_>>(), [60, 600]);
        for (text, says) in [
            ("run = \"a run\"\n", "missing field `stage`"),
            ("run = \" \"\n[[stage]]\nname = \"build\"\nseconds = 60\n", "at least one stage"),
            ("run = \"a run\"\n[[stage]]\nname = \"build\"\nseconds = -1\n", "garbled"),
            ("run = \"a run\"\n[[stage]]\nname = \"build\"\nminutes = 1\n", "garbled"),
        ] {
            println!("ci stages: fails with {says}");
            std::fs::write(&f, text).unwrap();
            let e = format!("{:#}", read_ci_stages(&f).unwrap_err());
            assert!(e.contains(says) && e.contains("ci-stages.toml"), "{e}");
        }
        let e = format!("{:#}", read_ci_stages(&d.path().join("none.toml")).unwrap_err());
        assert!(e.contains("cannot read") && e.contains("none.toml"), "{e}");
    }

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
        eprintln!("count: cost file with values and a run, a zero, a missing run, garbled, missing");
        let d = tempfile::tempdir().unwrap();
        let p = d.path().join("cost.toml");
        std::fs::write(&p, "[tt]\ncpu_s = 0.118\ncpu_s_per_time_point = 2e-4\nrun = \"x\"\n").unwrap();
        assert_eq!(read_costs(&p).unwrap()["tt"].cpu_s, 0.118);
        std::fs::write(&p, "[tt]\ncpu_s = 0.118\ncpu_s_per_time_point = 0.0\nrun = \"x\"\n").unwrap();
        assert!(read_costs(&p).is_err());
        std::fs::write(&p, "[tt]\ncpu_s = 0.118\nrun = \"x\"\n").unwrap();
        assert!(read_costs(&p).is_err());
        std::fs::write(&p, "[tt]\ncpu_s = 0.118\ncpu_s_per_time_point = 2e-4\nrun = \" \"\n").unwrap();
        assert!(read_costs(&p).is_err());
        std::fs::write(&p, "[tt\n").unwrap();
        assert!(format!("{:#}", read_costs(&p).unwrap_err()).contains("cost.toml"));
        std::fs::write(&p, "").unwrap();
        assert!(read_costs(&p).is_err());
        assert!(format!("{:#}", read_costs(&d.path().join("none.toml")).unwrap_err()).contains("none.toml"));
    }

    #[test]
    fn time_point_budget_just_inside_and_just_past() {
        eprintln!("time-point gate: 66 CPU-minutes at 2e-4 CPU-s a time point is 19,800,000 time points");
        let c = 2e-4;
        assert!(within_time_point_budget(19_800_000, c));
        assert!(within_time_point_budget(19_799_000, c));
        assert!(!within_time_point_budget(19_801_000, c));
        assert!((time_point_minutes(19_800_000, c) - 66.0).abs() < 1e-9);
    }

    #[test]
    fn greatest_cost_a_time_point_in_both_orders() {
        let cost = |x: f64| Cost { cpu_s: 0.05, cpu_s_per_time_point: x, run: "r".into() };
        let a: BTreeMap<String, Cost> = [("ss".to_string(), cost(3e-4)), ("tt".to_string(), cost(2e-4))].into();
        assert_eq!(greatest_time_point_cost(&a).unwrap(), (3e-4, "ss".to_string()));
        let b: BTreeMap<String, Cost> = [("ss".to_string(), cost(2e-4)), ("tt".to_string(), cost(3e-4))].into();
        assert_eq!(greatest_time_point_cost(&b).unwrap(), (3e-4, "tt".to_string()));
        assert!(greatest_time_point_cost(&BTreeMap::new()).is_err());
    }

    #[test]
    fn cold_run_file_round_trip_and_garbled() {
        eprintln!("cold-run file: written and read back, missing, garbled, empty");
        let d = tempfile::tempdir().unwrap();
        let p = d.path().join("cold-run.toml");
        let m: BTreeMap<String, ColdRun> = [("tt".to_string(), ColdRun { simulations: 10, time_points: 2000 })].into();
        write_cold_run(&p, &m).unwrap();
        assert_eq!(read_cold_run(&p).unwrap(), m);
        std::fs::write(&p, "[tt]\nsimulations = 10\n").unwrap();
        assert!(format!("{:#}", read_cold_run(&p).unwrap_err()).contains("cold-run.toml"));
        std::fs::write(&p, "# nothing\n").unwrap();
        assert!(read_cold_run(&p).is_err());
        assert!(format!("{:#}", read_cold_run(&d.path().join("none.toml")).unwrap_err()).contains("vicorner run"));
        // faults at the greatest mean a point: ss's 300 against tt's 200
        let two: BTreeMap<String, ColdRun> =
            [("ss".to_string(), ColdRun { simulations: 10, time_points: 3000 }), ("tt".to_string(), ColdRun { simulations: 10, time_points: 2000 })].into();
        let f = FaultBuild { name: "f".into(), cells: vec!["c".into()], points: 4 };
        assert_eq!(ci_time_points(&two, &[f]), 5000 + 1200);
    }
}
