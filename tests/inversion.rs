//! Temperature of least delay against a direct sweep

use serde::Deserialize;
use std::path::Path;
use vicorner::cache::Cache;
use vicorner::fit::Scale;
use vicorner::inversion::{self, Least, T_HIGH_C, T_LOW_C};
use vicorner::pool::Pool;
use vicorner::worker::SimPoint;
use vicorner::{model, plan, write_corner};

const CASE: &str = "tests/cases/inversion/case.toml";

/// The delay at the reported temperature must lie within this of the sweep's least.
const BOUND: f64 = 0.005;

/// Step of the direct sweep, C.
const SWEEP_STEP_C: f64 = 5.0;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Case {
    cell: String,
    /// Related pin and output, e.g. A->X.
    arc: String,
    /// The side state as `when` writes it, "default" for the slowest state, or "" for a plain
    /// arc.
    state: String,
    /// cell_rise or cell_fall.
    edge: String,
    process: String,
    vdd: f64,
}

impl Case {
    fn label(&self) -> String {
        match self.state.as_str() {
            "" => self.arc.clone(),
            "default" => format!("{} default", self.arc),
            when => format!("{} when {when}", self.arc),
        }
    }
}

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The fixed case of tests/cases/inversion/case.toml: the report's computation must still find
/// it outside the fit error with its least strictly inside -40..150 C at the middle point. Then
/// ngspice sweeps it through the worker pool (the measurement rule of `vicorner run`) from -40 to
/// 150 C in 5 C steps at the same point, supply and process, and simulates it at the reported
/// temperature itself; that delay must lie within 0.5 % of the sweep's least, and the sweep's
/// least must lie inside the range too.
#[test]
fn the_reported_least_against_a_direct_sweep() {
    let root = project();
    let case: Case = toml::from_str(&std::fs::read_to_string(root.join(CASE)).unwrap()).unwrap();
    let label = case.label();
    println!("case: {} {label} {} at {} {} V", case.cell, case.edge, case.process, case.vdd);
    let s = plan::setup(root).unwrap();
    let cache_dir = root.join("build/cache");
    assert!(cache_dir.is_dir(), "{} is missing: `vicorner run` makes it", cache_dir.display());
    let held = inversion::read_entries(root, &s).unwrap_or_else(|e| panic!("{e:#}"));
    let d = tempfile::tempdir().unwrap();
    let pool = Pool::start_with(Path::new(env!("CARGO_BIN_EXE_vicorner")), 2, &d.path().join("runs")).unwrap();

    // the report's computation
    let p = s.processes.iter().find(|p| p.process == case.process).unwrap_or_else(|| panic!("no process {} in spec/anchors.toml", case.process));
    let ci = s.cells.iter().position(|c| c.kit.name == case.cell).unwrap_or_else(|| panic!("{} is not in scope", case.cell));
    let cp = &s.cells[ci];
    let values = write_corner::anchor_values(&s, &Cache::open(&cache_dir).unwrap(), &pool.ngspice_version, p).unwrap_or_else(|e| panic!("{e:#}"));
    let fitted = model::fit_cell(p, Scale::Linear, ci, cp, &values).unwrap();
    let rows = inversion::cell_rows(&s, &case.process, cp, &fitted, &held.entries).unwrap();
    let row = rows
        .iter()
        .find(|r| r.arc == label && r.kind == case.edge && (r.vdd - case.vdd).abs() < 1e-9)
        .unwrap_or_else(|| panic!("the report has no row {} {label} {} at {} V", case.cell, case.edge, case.vdd));
    let reported = match row.least(&row.middle) {
        Least::At(t) => t,
        Least::FlatWithinFitError => panic!("the case is flat within fit error now: spread {:.3} % against a held-out error of {:.3} %", row.middle.spread_pct(), row.heldout_pct),
    };
    println!(
        "report: least {:.3} ps at {reported:.2} C; spread {:.3} % against a held-out error of {:.3} %",
        1000.0 * row.middle.least_ns,
        row.middle.spread_pct(),
        row.heldout_pct
    );
    assert!(reported > T_LOW_C && reported < T_HIGH_C, "the reported least {reported} C is not inside {T_LOW_C}..{T_HIGH_C} C");

    // the direct sweep, and the reported temperature
    let report_arc = inversion::report_arcs(cp).into_iter().find(|a| a.label == label).unwrap();
    let (i, j) = vicorner::verilog::middle_index(cp.index_1.len(), cp.index_2.len()).unwrap();
    let n = ((T_HIGH_C - T_LOW_C) / SWEEP_STEP_C).round() as usize;
    let mut temperatures: Vec<f64> = (0..=n).map(|k| T_LOW_C + k as f64 * SWEEP_STEP_C).collect();
    temperatures.push(reported);
    let mut jobs = Vec::new();
    for &a in &report_arc.states {
        let (deck, bench) = plan::arc_bench(&s, &case.process, cp, &cp.arcs[a]).unwrap();
        for &t in &temperatures {
            let point = SimPoint { temp_c: t, vdd: case.vdd, slew_ns: cp.index_1[i], load_pf: cp.index_2[j] };
            jobs.push(plan::point_job(&s, &pool.ngspice_version, &deck, &bench, format!("{} {} {} {t} C", case.cell, cp.arcs[a].label(), case.process), point));
        }
    }
    println!("sweep: {} simulations at {} ns, {} pF ({} temperatures by {} state arcs)", jobs.len(), cp.index_1[i], cp.index_2[j], temperatures.len(), report_arc.states.len());
    let results = pool.run(&jobs, "inversion sweep");
    drop(pool);
    let kind = model::TABLE_KINDS.iter().position(|k| *k == case.edge).unwrap_or_else(|| panic!("edge {} is no delay table", case.edge));
    let delay_at = |m: usize| -> f64 {
        (0..report_arc.states.len())
            .map(|state| {
                let r = &results[state * temperatures.len() + m];
                let v = r.values.unwrap_or_else(|| panic!("{}: {:?}", jobs[state * temperatures.len() + m].label, r.error));
                model::table_value(&v, kind)
            })
            .fold(f64::NEG_INFINITY, f64::max)
    };
    let sweep: Vec<(f64, f64)> = (0..=n).map(|m| (temperatures[m], delay_at(m))).collect();
    let mut least = sweep[0];
    for &(t, y) in &sweep {
        println!("  {t:6.1} C: {:.4} ps", 1000.0 * y);
        if y < least.1 {
            least = (t, y);
        }
    }
    let at_reported = delay_at(n + 1);
    let error = (at_reported - least.1) / least.1;
    println!(
        "sweep: least {:.4} ps at {:.1} C; at the reported {reported:.2} C simulated {:.4} ps ({:+.3} %), fitted {:.4} ps",
        1000.0 * least.1,
        least.0,
        1000.0 * at_reported,
        100.0 * error,
        1000.0 * row.middle.least_ns
    );
    assert!(least.0 > T_LOW_C && least.0 < T_HIGH_C, "the sweep's least lies at {} C, an end of the range", least.0);
    assert!(error.abs() <= BOUND, "the delay at the reported {reported:.2} C, {at_reported} ns, is {:+.3} % off the sweep's least {} ns at {} C", 100.0 * error, least.1, least.0);
}
