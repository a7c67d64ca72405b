//! The run: simulate, fit, write

use crate::cache::{Cache, Lookup};
use crate::fit::{self, Scale};
use crate::grid;
use crate::liberty::write::{library_dir, library_path};
use crate::liberty::{self, ArcModel, CellModel, LibraryModel};
use crate::model::{FittedCell, NAN_VALUES, TABLE_KINDS, Values, complete_anchors, corner_library, fit_cell, flags_text, table_value};
use crate::pin_capacitance;
use crate::plan::{self, ArcPlan, CellPlan, SamplePlanned, Setup};
use crate::pool::Pool;
use crate::report;
use crate::shard::Shard;
use crate::sample;
use crate::spec::{Coverage, ProcessAnchors, SpecCorner};
use crate::worker::{ArcValues, Job};
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::time::Instant;

pub struct RunOptions {
    pub jobs: usize,
    pub root: PathBuf,
    /// Only these cells; the reports are then not written.
    pub cells: Option<Vec<String>>,
    /// Only these processes of spec/anchors.toml (default: every one).
    pub processes: Option<Vec<String>>,
}

/// The processes of `all` that `only` names, in the order of `all`; every name must be one.
pub fn select_processes(all: &[ProcessAnchors], only: Option<&[String]>) -> Result<Vec<ProcessAnchors>> {
    let Some(only) = only else { return Ok(all.to_vec()) };
    for name in only {
        if !all.iter().any(|p| &p.process == name) {
            let have: Vec<&str> = all.iter().map(|p| p.process.as_str()).collect();
            bail!("--processes {name}: spec/anchors.toml has no process {name} (it has {})", have.join(", "));
        }
    }
    Ok(all.iter().filter(|p| only.contains(&p.process)).cloned().collect())
}

fn tstamp(t: Instant) -> String {
    format!("{:.1} s", t.elapsed().as_secs_f64())
}

#[derive(Default)]
pub struct SimStats {
    pub run: usize,
    pub cached: usize,
    pub garbled: Vec<String>,
    /// (cell, message) of each failed simulation.
    pub failures: Vec<(String, String)>,
    /// (process, corner) -> simulations (points) planned.
    pub points: BTreeMap<(String, String), usize>,
    /// CPU seconds of the workers over the points run, retries included.
    pub cpu_s: f64,
    /// Time points of every point's transients, retries included: those run, and those the
    /// cache held as their run stored them.
    pub time_points: u64,
    /// Time points of the points run only.
    pub time_points_run: u64,
    /// process -> cost of the points run.
    pub cost: BTreeMap<String, ProcessCost>,
    /// process -> simulations and time points of the cold run, cached points included.
    pub cold: BTreeMap<String, crate::count::ColdRun>,
}

/// What the points run of one process cost.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct ProcessCost {
    pub points: usize,
    pub cpu_s: f64,
    pub time_points: u64,
}

impl SimStats {
    /// Lists every failed simulation on stderr and fails naming their count and `what` ran.
    pub fn fail_on_failures(&self, what: &str) -> Result<()> {
        for f in &self.failures {
            eprintln!("failed run: {}: {}", f.0, f.1);
        }
        if !self.failures.is_empty() {
            bail!("{} simulations of {what} failed", self.failures.len());
        }
        Ok(())
    }
}

/// Takes each job from the cache or runs it; one result each, in the jobs' order: the values,
/// or the failure's message (naming the folder where its files are kept).
pub fn run_jobs(pool: &Pool, cache: &Cache, jobs: &[Job], what: &str, stats: &mut SimStats) -> Result<Vec<std::result::Result<ArcValues, String>>> {
    let mut got: Vec<Option<std::result::Result<ArcValues, String>>> = vec![None; jobs.len()];
    let mut todo_idx = Vec::new();
    for (k, j) in jobs.iter().enumerate() {
        match cache.get(&j.key) {
            Lookup::Hit(v, points) => {
                got[k] = Some(Ok(v));
                stats.cached += 1;
                stats.time_points += points;
            }
            Lookup::Miss => todo_idx.push(k),
            Lookup::Garbled(why) => {
                eprintln!("cache: garbled entry, counted as a miss: {why}");
                stats.garbled.push(why);
                todo_idx.push(k);
            }
        }
    }
    let todo: Vec<Job> = todo_idx.iter().map(|&k| jobs[k].clone()).collect();
    eprintln!("{what}: {} points, {} from the cache, {} to run", jobs.len(), jobs.len() - todo.len(), todo.len());
    // keep each result as it comes, so a stopped run loses none
    let put_error: std::sync::Mutex<Option<anyhow::Error>> = std::sync::Mutex::new(None);
    let results = pool.run_each(&todo, what, &|_, r| {
        if let Some(v) = &r.values
            && let Err(e) = cache.put(&r.key, v, r.time_points)
        {
            put_error.lock().unwrap().get_or_insert(e);
        }
    });
    if let Some(e) = put_error.into_inner().unwrap() {
        return Err(e.context("cannot keep a result in build/cache"));
    }
    stats.run += todo.len();
    stats.cpu_s += results.iter().map(|r| r.cpu_s).sum::<f64>();
    let run_points: u64 = results.iter().map(|r| r.time_points).sum();
    stats.time_points += run_points;
    stats.time_points_run += run_points;
    for (r, &k) in results.iter().zip(&todo_idx) {
        got[k] = Some(match &r.values {
            Some(v) => Ok(*v),
            None => Err(format!(
                "{}{}",
                r.error.clone().unwrap_or_default(),
                r.kept.as_ref().map(|d| format!(" (kept in {d})")).unwrap_or_default()
            )),
        });
    }
    Ok(got.into_iter().map(|g| g.expect("every job has a result")).collect())
}

/// run_jobs for the jobs of one process, adding the points run and their CPU time to its cost.
fn run_process_jobs(
    pool: &Pool,
    cache: &Cache,
    process: &str,
    jobs: &[Job],
    what: &str,
    stats: &mut SimStats,
) -> Result<Vec<std::result::Result<ArcValues, String>>> {
    let (run0, cpu0, tp0, tpr0) = (stats.run, stats.cpu_s, stats.time_points, stats.time_points_run);
    let got = run_jobs(pool, cache, jobs, what, stats)?;
    let e = stats.cost.entry(process.to_string()).or_default();
    e.points += stats.run - run0;
    e.cpu_s += stats.cpu_s - cpu0;
    e.time_points += stats.time_points_run - tpr0;
    let cold = stats.cold.entry(process.to_string()).or_default();
    cold.simulations += jobs.len();
    cold.time_points += stats.time_points - tp0;
    Ok(got)
}

/// Simulates every arc of every cell at `corners` of `process` at the points of each corner's
/// coverage, from the cache where it holds the point; points not simulated stay NaN.
pub fn simulate(
    s: &Setup,
    pool: &Pool,
    cache: &Cache,
    process: &str,
    corners: &[(SpecCorner, Coverage)],
    values: &mut Values,
    stats: &mut SimStats,
) -> Result<()> {
    let planned = plan::plan_jobs(s, &pool.ngspice_version, process, corners)?;
    for (_, _, corner, _, _) in &planned.place {
        *stats.points.entry((process.to_string(), corner.clone())).or_default() += 1;
    }
    let got = run_process_jobs(pool, cache, process, &planned.jobs, &format!("simulate {process}"), stats)?;
    let nan = NAN_VALUES;
    for (k, v) in got.into_iter().enumerate() {
        let (ci, ai, corner, i, j) = planned.place[k].clone();
        let g = values
            .entry((process.to_string(), ci, ai, corner))
            .or_insert_with(|| vec![vec![nan; s.cells[ci].index_2.len()]; s.cells[ci].index_1.len()]);
        match v {
            Ok(v) => g[i][j] = v,
            Err(msg) => stats.failures.push((s.cells[ci].kit.name.clone(), msg)),
        }
    }
    Ok(())
}

/// Values at the sample points of held-out corners: (process, cell, arc, corner) -> each
/// point with its values.
pub type SampleValues = BTreeMap<(String, usize, usize, String), Vec<(sample::SamplePoint, ArcValues)>>;

/// Simulates the sample points of `corners` of `process` (plan::plan_samples).
pub fn simulate_samples(
    s: &Setup,
    pool: &Pool,
    cache: &Cache,
    process: &str,
    corners: &[SpecCorner],
    values: &mut SampleValues,
    stats: &mut SimStats,
) -> Result<()> {
    let planned = plan::plan_samples(s, &pool.ngspice_version, process, corners)?;
    simulate_planned(s, pool, cache, process, planned, "sample", values, stats)
}

/// Runs planned points (plan::plan_points) and keeps their values by cell, arc and corner.
#[allow(clippy::too_many_arguments)]
pub fn simulate_planned(
    s: &Setup,
    pool: &Pool,
    cache: &Cache,
    process: &str,
    planned: SamplePlanned,
    what: &str,
    values: &mut SampleValues,
    stats: &mut SimStats,
) -> Result<()> {
    for (_, _, corner, _) in &planned.place {
        *stats.points.entry((process.to_string(), corner.clone())).or_default() += 1;
    }
    let got = run_process_jobs(pool, cache, process, &planned.jobs, &format!("{what} {process}"), stats)?;
    for (k, v) in got.into_iter().enumerate() {
        let (ci, ai, corner, sp) = planned.place[k].clone();
        match v {
            Ok(v) => values.entry((process.to_string(), ci, ai, corner)).or_default().push((sp, v)),
            Err(msg) => stats.failures.push((s.cells[ci].kit.name.clone(), msg)),
        }
    }
    Ok(())
}

pub struct SimulateOptions {
    pub jobs: usize,
    pub root: PathBuf,
    pub shard: Shard,
}

/// `vicorner simulate`: one part of the job list of `vicorner run` into build/cache, nothing
/// fitted or written. Its workers have run folders of their own under build/runs/, so parts can
/// run at the same time in one project.
pub fn simulate_part(opts: &SimulateOptions) -> Result<()> {
    let t_all = Instant::now();
    let s = plan::setup(&opts.root)?;
    let cache = Cache::open(&opts.root.join("build/cache"))?;
    let runs = opts.root.join("build/runs").join(format!("shard{}of{}", opts.shard.k, opts.shard.n));
    let pool = Pool::start(opts.jobs, &runs)?;

    // plan every process, then take the part
    let mut jobs = Vec::new();
    for p in &s.processes {
        let planned = plan::plan_jobs(&s, &pool.ngspice_version, &p.process, &plan::run_corners(&s, p))?;
        let samples = plan::plan_samples(&s, &pool.ngspice_version, &p.process, &plan::sampled_corners(&s, p))?;
        eprintln!("plan: {} {} grid points and {} sample points", p.process, planned.jobs.len(), samples.jobs.len());
        jobs.extend(planned.jobs);
        jobs.extend(samples.jobs);
    }
    let part = opts.shard.range(jobs.len());
    eprintln!(
        "plan: {} points in all; part {} holds {} of them (points {} to {})",
        jobs.len(),
        opts.shard,
        part.len(),
        part.start + 1,
        part.end
    );

    let mut stats = SimStats::default();
    let got = run_jobs(&pool, &cache, &jobs[part.clone()], &format!("simulate part {}", opts.shard), &mut stats)?;
    drop(pool);
    let failures: Vec<&String> = got.iter().filter_map(|g| g.as_ref().err()).collect();
    eprintln!(
        "simulate: part {} of {} points: {} from the cache, {} run, {} failed ({})",
        opts.shard,
        part.len(),
        stats.cached,
        stats.run,
        failures.len(),
        tstamp(t_all)
    );
    for f in &failures {
        eprintln!("failed run: {f}");
    }
    if !failures.is_empty() {
        bail!("{} of {} simulations of part {} failed", failures.len(), part.len(), opts.shard);
    }
    Ok(())
}

pub fn run(opts: &RunOptions) -> Result<()> {
    let t_all = Instant::now();
    let root = &opts.root;
    let s = plan::setup_with(root, opts.cells.as_deref(), true)?;
    let selected = select_processes(&s.processes, opts.processes.as_deref())?;
    let (limits, processes, cells) = (&s.limits, &selected, &s.cells);
    // setup read the matrix before any simulation, so a bad file fails at once
    let matrix = &s.matrix;
    let digest = &s.digest;
    eprintln!("plan: {} cells, {} processes, kit inputs digest {} ({})", cells.len(), processes.len(), &digest[..12], tstamp(t_all));

    // share of a corner at an anchor that was simulated there
    for p in processes {
        for c in limits.corners.iter().filter(|c| c.process == p.process && crate::spec::coinciding_anchor(p, c).is_some()) {
            for line in report::share_note(&report::anchor_share(&s, &s.processes, p, c, true)?) {
                eprintln!("{line}");
            }
        }
    }
    let built: Vec<String> = processes.iter().map(|p| p.process.clone()).collect();
    let shares = report::automotive_shares(&s, &built)?;
    let cache = Cache::open(&root.join("build/cache"))?;
    let t_sim = Instant::now();
    let pool = Pool::start(opts.jobs, &root.join("build/runs"))?;
    let version = pool.ngspice_version.clone();
    let mut values = Values::new();
    let mut samples = SampleValues::new();
    let mut stats = SimStats::default();
    for p in processes {
        simulate(&s, &pool, &cache, &p.process, &plan::run_corners(&s, p), &mut values, &mut stats)?;
        simulate_samples(&s, &pool, &cache, &p.process, &plan::sampled_corners(&s, p), &mut samples, &mut stats)?;
    }
    drop(pool);
    eprintln!("simulate: {} run, {} from the cache ({})", stats.run, stats.cached, tstamp(t_sim));
    for (process, c) in stats.cost.iter().filter(|(_, c)| c.points > 0) {
        eprintln!(
            "cost: {process}: {:.4} CPU-s a point and {:.3e} CPU-s a time point over the {} points run ({} time points)",
            c.cpu_s / c.points as f64,
            c.cpu_s / c.time_points.max(1) as f64,
            c.points,
            c.time_points
        );
    }
    for (process, c) in &stats.cold {
        let (n, tp) = (c.simulations, c.time_points);
        eprintln!("time points: {process}: {tp} over the {n} simulations of the cold run (those the cache held as their run stored them)");
    }
    eprintln!("time points: in all {} over {} simulations", stats.time_points, stats.run + stats.cached);
    let failures = stats.failures.clone();
    let failed_cells: BTreeSet<String> = failures.iter().map(|f| f.0.clone()).collect();
    complete_anchors(&s, processes, &mut values, &failed_cells)?;

    // Fit and write.
    let t_fit = Instant::now();
    let lib_dir = library_dir(root);
    std::fs::create_dir_all(&lib_dir)?;
    let matrix_dir = root.join(crate::matrix::LIB_DIR);
    crate::matrix::clear_libraries(&matrix_dir)?;
    std::fs::create_dir_all(&matrix_dir).with_context(|| format!("cannot make {}", matrix_dir.display()))?;
    let mut matrix_written: Vec<crate::matrix::Written> = Vec::new();
    let mut heldout_rows: Vec<report::HeldOutEntry> = Vec::new();
    let mut written: Vec<String> = Vec::new();
    let mut written_corners: Vec<SpecCorner> = Vec::new();
    let mut excluded: Vec<(String, String)> = Vec::new();
    let mut fitted_by_process: Vec<(String, Vec<Option<FittedCell>>)> = Vec::new();
    for p in processes {
        let targets: Vec<&SpecCorner> = limits.corners.iter().filter(|c| c.process == p.process).collect();
        let mut fitted_cells: Vec<Option<FittedCell>> = Vec::new();
        for (ci, cp) in cells.iter().enumerate() {
            if failed_cells.contains(&cp.kit.name) {
                fitted_cells.push(None);
                continue;
            }
            match fit_cell(p, Scale::Linear, ci, cp, &values) {
                Ok(f) => fitted_cells.push(Some(f)),
                Err(e) => {
                    excluded.push((cp.kit.name.clone(), format!("{e:#}")));
                    fitted_cells.push(None);
                }
            }
        }
        for target in &targets {
            let (lib, fl) = write_fitted_corner(&s, root, p, &fitted_cells, target, "corner", &mut excluded)?;
            written.push(report::written_name(&target.name, &flags_text(&fl), s.left_out_at(target).is_some()));
            written_corners.push((*target).clone());
            // held-out gate: predicted against direct ngspice at every grid point, or at the
            // sample points
            if target.is_held_out() {
                let full = s.heldout_full.contains(&target.name);
                for (ci, cp) in cells.iter().enumerate() {
                    // A cell absent here failed a run or was left out by the fit; both end the
                    // run with an error below, so the gate never passes without it.
                    let Some(cm) = lib.cells.iter().find(|c| c.name == cp.kit.name) else { continue };
                    if full {
                        heldout_rows.extend(compare_heldout(p, ci, cp, cm, target, &values)?);
                    } else {
                        heldout_rows.extend(compare_samples(p, ci, cp, cm, target, &samples, true)?);
                    }
                }
            }
        }

        // write the matrix from the same fits, simulating nothing
        if let Some(pm) = matrix.iter().find(|m| m.process == p.process) {
            let mut done = crate::matrix::Written { process: p.process.clone(), ..Default::default() };
            for corner in &pm.corners {
                let (_, fl) = write_fitted_corner(&s, root, p, &fitted_cells, corner, "matrix corner", &mut excluded)?;
                done.corners.push((corner.name.clone(), flags_text(&fl)));
                if s.left_out_at(corner).is_some() {
                    done.left_out.push(corner.name.clone());
                }
            }
            matrix_written.push(done);
        }
        fitted_by_process.push((p.process.clone(), fitted_cells));
    }
    eprintln!("fit and write: {} libraries ({})", written.len(), tstamp(t_fit));
    let anchored: Vec<&str> = processes.iter().map(|p| p.process.as_str()).collect();
    for line in crate::matrix::run_lines(matrix, &anchored, &matrix_written) {
        eprintln!("{line}");
    }

    // write the Verilog models from the typical library
    if written.iter().any(|w| w == crate::verilog::TYPICAL_CORNER) {
        let typical = library_path(&lib_dir, crate::verilog::TYPICAL_CORNER);
        let models = crate::verilog::write_models(&typical, &root.join("build/verilog"))?;
        eprintln!("verilog: {} models under build/verilog from {}", models.len(), typical.display());
    } else {
        eprintln!("verilog: not written, as {} was not written", crate::verilog::TYPICAL_CORNER);
    }

    let whole = processes.len() == s.processes.len();
    let mut wrote: Vec<PathBuf> = Vec::new();
    if opts.cells.is_none() {
        let reports = report::report_dir(root, whole);
        std::fs::create_dir_all(&reports).with_context(|| format!("cannot make {}", reports.display()))?;
        let command = match &opts.processes {
            Some(p) => format!("vicorner run --processes {}", p.join(",")),
            None => "vicorner run".to_string(),
        };
        let run_id = format!("`{command}` with ngspice \"{}\", kit inputs digest {}", version.trim_start_matches("** "), &digest[..12]);
        let held = report::heldout_markdown(&heldout_rows, &s.heldout_full, &shares, &run_id);
        let path = reports.join("heldout.md");
        std::fs::write(&path, held).with_context(|| format!("cannot write {}", path.display()))?;
        wrote.push(path);
        let counts = crate::count::cold_run(&s)?;
        let faults = crate::count::fault_builds(&s, &root.join("signoff/vicorner.toml"))?;
        let costs = crate::count::read_costs(&root.join("spec/cost.toml"))?;
        let cases = crate::load::count_cases(&root.join(crate::load::CASES_FILE), &s.cells)?;
        crate::count::write_cold_run(&root.join(crate::count::COLD_RUN_FILE), &stats.cold)?;
        let stages = crate::count::read_ci_stages(&root.join(crate::count::CI_STAGES_FILE))?;
        let ci_processes = crate::count::ci_processes(&root.join("Makefile"))?;
        let sims = report::simulations_markdown(&s, &counts, &faults, &costs, &stats.cold, crate::load::gate_decks(cases), &written, &written_corners, &matrix_written, &stages, &ci_processes, &run_id)?;
        let path = reports.join("simulations.md");
        std::fs::write(&path, sims).with_context(|| format!("cannot write {}", path.display()))?;
        wrote.push(path);
        report::write_heldout_entries(&root.join(report::HELDOUT_ENTRIES_FILE), &heldout_rows, &run_id)?;
        if !failures.is_empty() || !excluded.is_empty() {
            eprintln!("inversion: not written, as cells failed or were left out (listed below)");
        } else {
            let fitted: Vec<(String, Vec<&FittedCell>)> =
                fitted_by_process.iter().map(|(p, cells)| (p.clone(), cells.iter().flatten().collect())).collect();
            let processes = crate::inversion::from_run(&s, &fitted, &heldout_rows, &command)?;
            let generated_by = format!("{run_id}, from the fits and the held-out entries of that run");
            wrote.extend(crate::inversion::write_report(root, &s, &processes, &generated_by)?);
        }
    }

    // the end: what was left out or missed, the verdict, and where each report went
    let misses: Vec<&report::HeldOutEntry> = heldout_rows.iter().filter(|r| !r.pass()).collect();
    for (c, m) in &excluded {
        eprintln!("left out: {c}: {m}");
    }
    for (c, m) in &failures {
        eprintln!("failed run: {c}: {m}");
    }
    for m in misses.iter().take(20) {
        eprintln!("held-out miss: {}", m.describe());
    }
    eprintln!("run: done in {}", tstamp(t_all));
    eprintln!("{}", heldout_verdict(&heldout_rows));
    for path in &wrote {
        eprintln!("report: {}", report::shown(root, path));
    }
    if opts.cells.is_some() {
        eprintln!("reports: not written, as --cells narrows the run");
    } else {
        eprintln!("held-out entries: {} (read by vicorner inversion and vicorner histograms)", report::HELDOUT_ENTRIES_FILE);
    }
    if !wrote.is_empty() && !whole {
        let left: Vec<&str> = s.processes.iter().filter(|p| !processes.iter().any(|q| q.process == p.process)).map(|p| p.process.as_str()).collect();
        eprintln!("reports: under {}, as the run leaves out {}; only a run of every process writes {}/", report::PART_REPORTS_DIR, left.join(", "), report::REPORTS_DIR);
    }
    if !failures.is_empty() {
        let names: Vec<&str> = failed_cells.iter().map(String::as_str).collect();
        bail!("{} simulations failed (listed above as failed run); not written: {}", failures.len(), names.join(", "));
    }
    if !excluded.is_empty() {
        bail!("{} cells left out of the written libraries", excluded.len());
    }
    if !misses.is_empty() {
        bail!("held-out gate: {} of {} entries miss 5 % or 2 ps", misses.len(), heldout_rows.len());
    }
    if heldout_rows.is_empty() {
        bail!("held-out gate: no held-out entry was compared");
    }
    Ok(())
}

/// Writes the library of `target`, a corner of the specification or the matrix, from the fitted
/// cells of `p`, with its flags, where place_library puts it; a target outside the anchors'
/// span fails, naming it as `what`. Cells the prediction drops go to `excluded`.
fn write_fitted_corner(
    s: &Setup,
    root: &Path,
    p: &ProcessAnchors,
    fitted_cells: &[Option<FittedCell>],
    target: &SpecCorner,
    what: &str,
    excluded: &mut Vec<(String, String)>,
) -> Result<(LibraryModel, fit::Flags)> {
    let fl = fit::flags(&p.points(), target.point());
    if !fl.outside_anchors.is_empty() {
        bail!("{what} {} lies outside the anchors of {}: {}", target.name, p.process, fl.outside_anchors.join("; "));
    }
    if fl.extrapolated {
        eprintln!("flag: {} is extrapolated (temperature {} C outside -40..125 C)", target.name, target.temp);
    }
    let (mut lib, dropped) = corner_library(s, p, fitted_cells, target, &fl)?;
    let reasons: Vec<(String, String)> = excluded.iter().chain(&dropped).cloned().collect();
    let left_out = crate::write_corner::left_out_cells(s, &lib, &reasons, "not fitted, as a simulation of it failed");
    lib.comment = liberty::write::comment_with_left_out(&lib.comment, &left_out);
    excluded.extend(dropped);
    let path = crate::write_corner::place_library(s, root, target, &mut lib)?;
    liberty::write::write_library_or_none(&lib, &path)?;
    Ok((lib, fl))
}

pub fn compare_heldout(
    p: &ProcessAnchors,
    ci: usize,
    cp: &CellPlan,
    cm: &CellModel,
    target: &SpecCorner,
    values: &Values,
) -> Result<Vec<report::HeldOutEntry>> {
    let mut rows = Vec::new();
    for (ai, a) in cp.arcs.iter().enumerate() {
        let sim = values
            .get(&(p.process.clone(), ci, ai, target.name.clone()))
            .with_context(|| format!("held-out gate: no direct simulation of {} {} at {}", cp.kit.name, a.label(), target.name))?;
        let am = written_arc(cm, a)?;
        let tabs = [&am.cell_rise, &am.rise_transition, &am.cell_fall, &am.fall_transition];
        for k in 0..4 {
            for i in 0..cp.index_1.len() {
                for j in 0..cp.index_2.len() {
                    rows.push(report::HeldOutEntry {
                        corner: target.name.clone(),
                        cell: cp.kit.name.clone(),
                        arc: a.label(),
                        kind: TABLE_KINDS[k].to_string(),
                        slew_ns: cp.index_1[i],
                        load_pf: cp.index_2[j],
                        predicted: tabs[k].values[i][j],
                        simulated: table_value(&sim[i][j], k),
                    });
                }
            }
        }
    }
    let (ci1, ci2) = cp.cap_point();
    for (pin, ai) in &cp.cap_source {
        let sim = values.get(&(p.process.clone(), ci, *ai, target.name.clone())).context("held-out capacitance")?;
        rows.extend(capacitance_entries(cp, cm, target, pin, &sim[ci1][ci2])?);
    }
    Ok(rows)
}

/// A pin's written rise and fall capacitance against the charge simulated at its capacitance
/// point.
fn capacitance_entries(cp: &CellPlan, cm: &CellModel, target: &SpecCorner, pin: &str, sim: &ArcValues) -> Result<Vec<report::HeldOutEntry>> {
    let pm = cm.pins.iter().find(|pm| pm.name == pin).context("input pin")?;
    let (c1, c2) = cp.cap_point();
    let mut rows = Vec::new();
    let (rise, fall) = pin_capacitance::written(sim);
    for (kind, pred, simulated) in [
        ("rise_capacitance", pm.rise_capacitance.context("rise_capacitance")?, rise),
        ("fall_capacitance", pm.fall_capacitance.context("fall_capacitance")?, fall),
    ] {
        rows.push(report::HeldOutEntry {
            corner: target.name.clone(),
            cell: cp.kit.name.clone(),
            arc: pin.to_string(),
            kind: kind.to_string(),
            slew_ns: cp.index_1[c1],
            load_pf: cp.index_2[c2],
            predicted: pred,
            simulated,
        });
    }
    Ok(rows)
}

/// The written arc of `a` in a cell model: its state arc, or its plain arc.
fn written_arc<'a>(cm: &'a CellModel, a: &ArcPlan) -> Result<&'a ArcModel> {
    let out = cm.pins.iter().find(|pm| pm.name == a.output).context("output pin")?;
    let want_when = if a.plain { None } else { Some(a.state.when()) };
    out.timings
        .iter()
        .find(|t| t.related_pin == a.related_pin && t.when == want_when)
        .with_context(|| format!("written arc {} missing", a.label()))
}

/// The sample points of one arc at a held-out corner; none (absent or empty) is an error.
pub fn arc_samples<'a>(samples: &'a SampleValues, process: &str, ci: usize, ai: usize, corner: &str) -> Result<&'a [(sample::SamplePoint, ArcValues)]> {
    match samples.get(&(process.to_string(), ci, ai, corner.to_string())) {
        Some(v) if !v.is_empty() => Ok(v),
        _ => bail!("no sample point of cell {ci} arc {ai} at {corner} was simulated"),
    }
}

/// The written tables at each sample point, interpolated as OpenSTA reads them, against direct
/// ngspice there; each pin capacitance against the charge at its capacitance point.
pub fn compare_samples(
    p: &ProcessAnchors,
    ci: usize,
    cp: &CellPlan,
    cm: &CellModel,
    target: &SpecCorner,
    samples: &SampleValues,
    with_capacitance: bool,
) -> Result<Vec<report::HeldOutEntry>> {
    let mut rows = Vec::new();
    for (ai, a) in cp.arcs.iter().enumerate() {
        let got = arc_samples(samples, &p.process, ci, ai, &target.name)
            .with_context(|| format!("held-out gate: no sample of {} {} at {}", cp.kit.name, a.label(), target.name))?;
        let am = written_arc(cm, a)?;
        let tabs = [&am.cell_rise, &am.rise_transition, &am.cell_fall, &am.fall_transition];
        for (sp, v) in got {
            if sp.why == sample::CAPACITANCE {
                continue;
            }
            for k in 0..4 {
                let t = tabs[k];
                rows.push(report::HeldOutEntry {
                    corner: target.name.clone(),
                    cell: cp.kit.name.clone(),
                    arc: a.label(),
                    kind: TABLE_KINDS[k].to_string(),
                    slew_ns: sp.slew_ns,
                    load_pf: sp.load_pf,
                    predicted: grid::interpolate(&t.index_1, &t.index_2, &t.values, sp.slew_ns, sp.load_pf),
                    simulated: table_value(v, k),
                });
            }
        }
    }
    for (pin, ai) in cp.cap_source.iter().filter(|_| with_capacitance) {
        let got = samples.get(&(p.process.clone(), ci, *ai, target.name.clone())).context("held-out capacitance")?;
        let (_, v) = got
            .iter()
            .find(|(sp, _)| sp.why == sample::CAPACITANCE)
            .with_context(|| format!("held-out gate: no capacitance sample of {} {pin} at {}", cp.kit.name, target.name))?;
        rows.extend(capacitance_entries(cp, cm, target, pin, v)?);
    }
    Ok(rows)
}

/// The held-out gate in one line: the entries compared, the misses of 5 % or 2 ps, and the
/// worst miss, or the worst entry by percent when none misses.
pub fn heldout_verdict(rows: &[report::HeldOutEntry]) -> String {
    let misses: Vec<&report::HeldOutEntry> = rows.iter().filter(|r| !r.pass()).collect();
    let every: Vec<&report::HeldOutEntry> = rows.iter().collect();
    let (pool, label) = if misses.is_empty() { (&every, "worst") } else { (&misses, "worst miss") };
    match report::worst(pool) {
        Some(k) => format!(
            "held-out gate: {} entries compared, {} miss {} % or {} ps; {label} {}",
            rows.len(),
            misses.len(),
            report::GATE_PCT,
            report::GATE_PS,
            pool[k].describe()
        ),
        None => "held-out gate: no entry compared".to_string(),
    }
}

/// Path helper for the project root.
pub fn project_root() -> Result<PathBuf> {
    let cwd = std::env::current_dir()?;
    if !cwd.join("spec/anchors.toml").is_file() {
        bail!("run vicorner from the project's root (no spec/anchors.toml in {})", cwd.display());
    }
    Ok(cwd)
}

pub fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn processes_are_selected_by_name_in_the_order_of_the_anchors() {
        let p = |name: &str| ProcessAnchors { process: name.into(), delay_form: fit::Form::Bilinear, transition_form: fit::Form::Bilinear, anchors: vec![], coverage: vec![] };
        let all = vec![p("tt"), p("ss"), p("ff")];
        let names = |v: Vec<ProcessAnchors>| v.into_iter().map(|p| p.process).collect::<Vec<_>>();
        println!("processes: every one by default, a subset in the anchors' order whatever order it is named in");
        assert_eq!(names(select_processes(&all, None).unwrap()), ["tt", "ss", "ff"]);
        assert_eq!(names(select_processes(&all, Some(&["ss".into(), "tt".into()])).unwrap()), ["tt", "ss"]);
        assert_eq!(names(select_processes(&all, Some(&["tt".into(), "ss".into()])).unwrap()), ["tt", "ss"]);
        println!("processes: a name that is no process fails naming it");
        let e = format!("{:#}", select_processes(&all, Some(&["nokit".into()])).unwrap_err());
        assert!(e.contains("no process nokit") && e.contains("tt, ss, ff"), "{e}");
    }

    fn entry(cell: &str, predicted: f64, simulated: f64) -> report::HeldOutEntry {
        report::HeldOutEntry {
            corner: "heldout_tt_1p35V_60C".into(),
            cell: cell.into(),
            arc: "A->X".into(),
            kind: "cell_rise".into(),
            slew_ns: 0.1,
            load_pf: 0.01,
            predicted,
            simulated,
        }
    }

    #[test]
    fn the_verdict_gives_the_count_the_misses_and_the_worst() {
        println!("verdict: no entry, then two passing entries in both orders");
        assert_eq!(heldout_verdict(&[]), "held-out gate: no entry compared");
        // 4.9 % and 1.0 % of 0.1 ns
        let (a, b) = (entry("sg13g2_buf_8", 0.1049, 0.1), entry("sg13g2_xor2_1", 0.101, 0.1));
        for rows in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let v = heldout_verdict(&rows);
            println!("{v}");
            assert!(v.starts_with("held-out gate: 2 entries compared, 0 miss 5 % or 2 ps; worst heldout_tt_1p35V_60C sg13g2_buf_8 A->X cell_rise"), "{v}");
        }

        println!("verdict: a miss just past both bounds is named before a larger error that passes within 2 ps");
        // 5.1 % and 5.1 ps; 30 % of 0.005 ns is 1.5 ps, within the gate
        let miss = entry("sg13g2_mux2_1", 0.1051, 0.1);
        let small = entry("sg13g2_o21ai_1", 0.0065, 0.005);
        for rows in [vec![small.clone(), miss.clone(), a.clone()], vec![a.clone(), miss.clone(), small.clone()]] {
            let v = heldout_verdict(&rows);
            println!("{v}");
            assert!(v.starts_with("held-out gate: 3 entries compared, 1 miss 5 % or 2 ps; worst miss heldout_tt_1p35V_60C sg13g2_mux2_1"), "{v}");
        }
    }

    #[test]
    fn a_missing_or_empty_sample_fails_the_gate() {
        eprintln!("held-out samples: present, absent, empty");
        let mut samples = SampleValues::new();
        let point = sample::SamplePoint { slew_ns: 0.1, load_pf: 0.01, why: sample::CENTRE };
        let v = ArcValues { cell_rise: 0.1, rise_transition: 0.05, cell_fall: 0.08, fall_transition: 0.04, rise_capacitance: 0.002, fall_capacitance: 0.002, rise_capacitance_to_threshold: 0.0015, fall_capacitance_to_threshold: 0.0015, rise_energy: 2.0, fall_energy: 1.0 };
        samples.insert(("ss".into(), 0, 1, "heldout_ss_1p14V_0C".into()), vec![(point, v)]);
        samples.insert(("ss".into(), 0, 2, "heldout_ss_1p14V_0C".into()), vec![]);
        assert_eq!(arc_samples(&samples, "ss", 0, 1, "heldout_ss_1p14V_0C").unwrap().len(), 1);
        assert!(arc_samples(&samples, "ss", 0, 2, "heldout_ss_1p14V_0C").is_err());
        assert!(arc_samples(&samples, "ss", 0, 3, "heldout_ss_1p14V_0C").is_err());
        assert!(arc_samples(&samples, "tt", 0, 1, "heldout_ss_1p14V_0C").is_err());
    }
}
