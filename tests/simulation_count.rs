//! Count of the cold run

use std::path::Path;
use vicorner::{count, plan};

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The count adds up the job lists that `vicorner run` plans for each configured process: every
/// anchor on its coverage, every held-out corner on the whole grid or at its sample points.
#[test]
fn the_count_is_the_planned_job_list() {
    let s = plan::setup(project()).unwrap();
    let counts = count::cold_run(&s).unwrap();
    for p in &s.processes {
        let grid = plan::plan_jobs(&s, "count", &p.process, &plan::run_corners(&s, p)).unwrap().jobs.len();
        let samples = plan::plan_samples(&s, "count", &p.process, &plan::sampled_corners(&s, p)).unwrap().jobs.len();
        let c = counts.iter().find(|c| c.process == p.process).unwrap();
        eprintln!("{}: {grid} grid points and {samples} sample points planned, {} counted", p.process, c.total());
        assert_eq!(c.projected_from, None);
        assert_eq!(grid + samples, c.total(), "{}", p.process);
    }
    let projected: Vec<&count::ProcessCount> = counts.iter().filter(|c| c.projected_from.is_some()).collect();
    for c in &projected {
        eprintln!("{}: {} simulations, projected from the layout of {}", c.process, c.total(), c.projected_from.as_deref().unwrap());
    }
    assert_eq!(counts.len(), 3, "every process of the specification is counted");
}

/// The count of the whole specification's cold run against the plan's: every process (those not
/// built yet projected) and every planted fault built by direct simulation.
#[test]
#[ignore = "known miss: the cold run of the whole specification plans more than the plan's 26,400 \
            simulations (signoff/pending plan:budget:anchors gives the count)"]
fn the_cold_run_stays_within_the_plans_count() {
    let s = plan::setup(project()).unwrap();
    let counts = count::cold_run(&s).unwrap();
    let faults = count::fault_builds(&s, &project().join("signoff/vicorner.toml")).unwrap();
    let total = count::total(&counts, &faults);
    eprintln!("cold run: {total} simulations planned, plan's count {}", count::PLAN_COUNT);
    assert!(count::within_plan(total), "{total} simulations planned, more than {}", count::PLAN_COUNT);
}

#[test]
fn the_plans_count_just_past_its_limit() {
    assert!(count::within_plan(count::PLAN_COUNT));
    assert!(!count::within_plan(count::PLAN_COUNT + 1));
}

/// Every fault of the sign-off configuration built with --direct is counted, and a build that
/// names no cell fails the count.
#[test]
fn direct_fault_builds_are_counted() {
    let s = plan::setup(project()).unwrap();
    let faults = count::fault_builds(&s, &project().join("signoff/vicorner.toml")).unwrap();
    let names: Vec<&str> = faults.iter().map(|f| f.name.as_str()).collect();
    eprintln!("direct fault builds: {names:?}, {} simulations", faults.iter().map(|f| f.points).sum::<usize>());
    assert!(names.contains(&"temperature_kelvin") && names.contains(&"load_milli") && names.contains(&"a22oi_long_channel"), "{names:?}");
    for f in &faults {
        let want: usize = f.cells.iter().map(|c| s.cells.iter().find(|p| &p.kit.name == c).map(|p| p.arcs.len() * p.index_1.len() * p.index_2.len()).unwrap()).sum();
        eprintln!("fault {}: {} simulations, every grid point of every arc of {}", f.name, f.points, f.cells.join(", "));
        assert_eq!(f.points, want, "{}", f.name);
    }
    let buf = s.cells.iter().find(|c| c.kit.name == "sg13g2_buf_8").unwrap();
    assert_eq!(faults.iter().find(|f| f.name == "load_milli").unwrap().points, buf.index_1.len() * buf.index_2.len());

    let d = tempfile::tempdir().unwrap();
    let bad = d.path().join("vicorner.toml");
    std::fs::write(&bad, "[[fault]]\nname = \"x\"\nbuild = \"vicorner run --direct typ_1p20V_25C\"\n").unwrap();
    assert!(count::fault_builds(&s, &bad).is_err());
    std::fs::write(&bad, "[[fault]]\nname = \"x\"\nbuild = \"vicorner run --cells nokit_inv_1 --direct typ_1p20V_25C\"\n").unwrap();
    assert!(count::fault_builds(&s, &bad).is_err());
    std::fs::write(&bad, "[[fault\n").unwrap();
    assert!(count::fault_builds(&s, &bad).is_err());
    assert!(count::fault_builds(&s, &d.path().join("none.toml")).is_err());
}

/// The budget of CI's time points: the time points of every simulation of the processes that CI
/// builds (the Makefile's CI_PROCESSES), as the last `vicorner run` counted them, at the
/// greatest CPU-s a time point that spec/cost.toml gives, within 66 CPU-minutes. The run's figures must be those of the whole planned job list.
#[test]
#[ignore = "known miss: the time points of the simulations in CI cost more than 66 CPU-minutes at the \
            greatest cost a time point of spec/cost.toml (signoff/pending plan:budget:time_points gives the figures)"]
fn the_time_points_of_ci_stay_within_the_budget() {
    let s = plan::setup(project()).unwrap();
    let mut cold = count::read_cold_run(&project().join(count::COLD_RUN_FILE)).unwrap_or_else(|e| panic!("{e:#}"));
    let ci = count::ci_processes(&project().join("Makefile")).unwrap();
    cold.retain(|p, _| ci.contains(p));
    let counts = count::cold_run(&s).unwrap();
    for p in &ci {
        let planned = counts.iter().find(|c| &c.process == p).unwrap().total();
        let run = cold.get(p).unwrap_or_else(|| panic!("{} has no process {p}", count::COLD_RUN_FILE));
        assert_eq!(run.simulations, planned, "{p}: the last run's simulations are not the planned job list");
    }
    let faults = count::fault_builds(&s, &project().join("signoff/vicorner.toml")).unwrap();
    let costs = count::read_costs(&project().join("spec/cost.toml")).unwrap();
    let (per_tp, of) = count::greatest_time_point_cost(&costs).unwrap();
    let all = count::ci_time_points(&cold, &faults);
    let minutes = count::time_point_minutes(all, per_tp);
    eprintln!("time points in CI: {all} at {per_tp:.3e} CPU-s each (process {of}): {minutes:.1} CPU-minutes, budget {}", count::TIME_POINT_BUDGET_CPU_MIN);
    assert!(count::within_time_point_budget(all, per_tp), "{minutes:.1} CPU-minutes, more than {}", count::TIME_POINT_BUDGET_CPU_MIN);
}
