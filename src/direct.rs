//! Direct build at one corner

use crate::cache::Cache;
use crate::flow::{self, SimStats};
use crate::liberty::{self, Table};
use crate::model::{self, Values};
use crate::plan::{self, CellPlan};
use crate::pool::Pool;
use crate::spec::{self, SpecCorner};
use crate::worker::ArcValues;
use anyhow::{Context, Result, bail};
use std::path::PathBuf;
use std::time::Instant;

pub struct DirectOptions {
    pub jobs: usize,
    pub root: PathBuf,
    /// The cells to simulate; a direct build without them is refused.
    pub cells: Option<Vec<String>>,
    /// Name of a corner of signoff/vicorner.limits.toml.
    pub corner: String,
}

/// The corner of the specification named `name`.
pub fn spec_corner(limits: &spec::Limits, name: &str) -> Result<SpecCorner> {
    match limits.corners.iter().find(|c| c.name == name) {
        Some(c) => Ok(c.clone()),
        None => {
            let known: Vec<&str> = limits.corners.iter().map(|c| c.name.as_str()).collect();
            bail!("--direct: corner {name} is not in the specification (its corners: {})", known.join(", "))
        }
    }
}

/// The four tables of one arc from its simulated grid, in the order of model::TABLE_KINDS. A
/// point without a finite value is an error.
pub fn arc_tables(cp: &CellPlan, grid: &[Vec<ArcValues>], what: &str) -> Result<[Table; 4]> {
    if grid.len() != cp.index_1.len() || grid.iter().any(|row| row.len() != cp.index_2.len()) {
        bail!("{what}: the simulated grid is not {} by {}", cp.index_1.len(), cp.index_2.len());
    }
    let table = |k: usize| -> Result<Table> {
        let mut values = Vec::new();
        for (i, row) in grid.iter().enumerate() {
            let mut out = Vec::new();
            for (j, v) in row.iter().enumerate() {
                let x = model::table_value(v, k);
                if !x.is_finite() {
                    bail!("{what} {}: no value at {} ns, {} pF", model::TABLE_KINDS[k], cp.index_1[i], cp.index_2[j]);
                }
                out.push(x);
            }
            values.push(out);
        }
        Ok(Table { index_1: cp.index_1.clone(), index_2: cp.index_2.clone(), values })
    };
    Ok([table(0)?, table(1)?, table(2)?, table(3)?])
}

/// The model of one cell from its simulated grids at `corner`: every arc's tables as
/// simulated, each input's capacitance at the cell's capacitance point.
pub fn cell_from_values(process: &str, ci: usize, cp: &CellPlan, corner: &str, values: &Values) -> Result<liberty::CellModel> {
    let grid = |ai: usize| {
        values
            .get(&(process.to_string(), ci, ai, corner.to_string()))
            .with_context(|| format!("{} {}: not simulated at {corner}", cp.kit.name, cp.arcs[ai].label()))
    };
    let mut tables = Vec::new();
    for (ai, a) in cp.arcs.iter().enumerate() {
        tables.push(arc_tables(cp, grid(ai)?, &format!("{} {}", cp.kit.name, a.label()))?);
    }
    let (ci1, ci2) = cp.cap_point();
    let mut caps = Vec::new();
    for (pin, ai) in &cp.cap_source {
        let v = &grid(*ai)?[ci1][ci2];
        let (rise, fall) = crate::pin_capacitance::written(v);
        if !(rise.is_finite() && fall.is_finite()) {
            bail!("{} {pin}: no capacitance at {corner}", cp.kit.name);
        }
        caps.push((pin.clone(), rise, fall));
    }
    model::cell_model(cp, &tables, &caps)
}

/// `vicorner run --cells a,b --direct CORNER`: simulates the cells at every grid point of
/// every arc at one corner of the specification and writes its library from those tables,
/// with no anchor and no fit. No report and no other library is written.
pub fn run(opts: &DirectOptions) -> Result<()> {
    let t_all = Instant::now();
    let Some(cells) = opts.cells.as_deref() else {
        bail!("--direct needs --cells: a direct build simulates the cells named there and no others");
    };
    let root = &opts.root;
    let limits = spec::read_limits(&root.join("signoff/vicorner.limits.toml"))?;
    let corner = spec_corner(&limits, &opts.corner)?;
    let s = plan::setup_with(root, Some(cells), true)?;
    eprintln!(
        "plan: {} cells simulated directly at {} ({}, {} V, {} C), kit inputs digest {}",
        s.cells.len(),
        corner.name,
        corner.process,
        corner.vdd,
        corner.temp,
        &s.digest[..12]
    );

    // simulate every grid point
    let cache = Cache::open(&root.join("build/cache"))?;
    let pool = Pool::start(opts.jobs, &root.join("build/runs"))?;
    let mut values = Values::new();
    let mut stats = SimStats::default();
    flow::simulate(&s, &pool, &cache, &corner.process, &[(corner.clone(), crate::spec::Coverage::Grid)], &mut values, &mut stats)?;
    drop(pool);
    eprintln!("simulate: {} run, {} from the cache ({:.1} s)", stats.run, stats.cached, t_all.elapsed().as_secs_f64());

    // write the cells whose runs all gave values
    let failed: std::collections::BTreeSet<&str> = stats.failures.iter().map(|f| f.0.as_str()).collect();
    let mut models = Vec::new();
    for (ci, cp) in s.cells.iter().enumerate() {
        if failed.contains(cp.kit.name.as_str()) {
            continue;
        }
        models.push(cell_from_values(&corner.process, ci, cp, &corner.name, &values)?);
    }
    let comment = format!(
        "vicorner {}: tables simulated directly by ngspice at {} ({}, {} V, {} C) at every grid point, with no fit",
        env!("CARGO_PKG_VERSION"),
        corner.name,
        corner.process,
        corner.vdd,
        corner.temp
    );
    let mut lib = model::library_model(&s, &corner, comment, models);
    let path = crate::write_corner::place_library(&s, root, &corner, &mut lib)?;
    if liberty::write::write_library_or_none(&lib, &path)? {
        eprintln!("write: {} with {} of {} cells", path.display(), lib.cells.len(), s.cells.len());
    }
    eprintln!("reports: not written, as --direct builds one corner");

    for (cell, message) in &stats.failures {
        eprintln!("failed run: {cell}: {message}");
    }
    eprintln!("run: done in {:.1} s", t_all.elapsed().as_secs_f64());
    if !stats.failures.is_empty() {
        let names: Vec<&str> = failed.into_iter().collect();
        bail!("{} simulations failed (listed above as failed run); not written: {}", stats.failures.len(), names.join(", "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn limits() -> spec::Limits {
        spec::read_limits(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/vicorner.limits.toml")).unwrap()
    }

    fn point(x: f64) -> ArcValues {
        ArcValues {
            cell_rise: x,
            rise_transition: x + 8.0,
            cell_fall: x + 16.0,
            fall_transition: x + 32.0,
            rise_capacitance: 0.001,
            fall_capacitance: 0.002,
            rise_capacitance_to_threshold: 0.00075,
            fall_capacitance_to_threshold: 0.0015,
            rise_energy: 2.0,
            fall_energy: 1.0,
        }
    }

    /// A plan of buf_8's one arc on a 2 by 3 grid, read from the kit.
    fn buf_8_plan() -> CellPlan {
        let kit = crate::kit::Kit::locate().expect("PDK_ROOT must name the kit");
        let lib = liberty::read::read_library(&kit.liberty(plan::KIT_HEADER_CORNER), &["sg13g2_buf_8"]).unwrap();
        let netlist = std::fs::read_to_string(kit.netlist()).unwrap();
        let mut cp = plan::plan_cell(&lib.cells[0], &netlist, None).unwrap();
        cp.index_1 = vec![0.1, 0.5];
        cp.index_2 = vec![0.001, 0.01, 0.1];
        cp
    }

    #[test]
    fn corner_found_or_refused_by_name() {
        eprintln!("spec_corner: a corner of each process, an unknown name");
        let l = limits();
        assert_eq!(spec_corner(&l, "typ_1p20V_25C").unwrap().process, "tt");
        assert_eq!(spec_corner(&l, "slow_1p08V_125C").unwrap().temp, 125.0);
        let e = format!("{:#}", spec_corner(&l, "typ_1p20V_26C").unwrap_err());
        assert!(e.contains("corner typ_1p20V_26C is not in the specification"), "{e}");
    }

    #[test]
    fn no_cells_refused_before_anything_is_read() {
        eprintln!("run: --direct without --cells in a folder holding no project");
        let d = tempfile::tempdir().unwrap();
        let opts = DirectOptions { jobs: 1, root: d.path().to_path_buf(), cells: None, corner: "typ_1p20V_25C".into() };
        let e = format!("{:#}", run(&opts).unwrap_err());
        assert!(e.contains("--direct needs --cells"), "{e}");
    }

    #[test]
    fn tables_keep_every_point_in_place() {
        eprintln!("arc_tables: unequal values on a 2 by 3 grid, each kind, a missing point, a short row");
        let cp = buf_8_plan();
        let grid: Vec<Vec<ArcValues>> = (0..2).map(|i| (0..3).map(|j| point(1.0 + i as f64 + 0.25 * j as f64)).collect()).collect();
        let t = arc_tables(&cp, &grid, "test").unwrap();
        assert_eq!(t[0].values, vec![vec![1.0, 1.25, 1.5], vec![2.0, 2.25, 2.5]]);
        assert_eq!(t[1].values[1][2], 10.5);
        assert_eq!(t[2].values[0][1], 17.25);
        assert_eq!(t[3].values[1][0], 34.0);
        assert_eq!((t[3].index_1.clone(), t[3].index_2.clone()), (cp.index_1.clone(), cp.index_2.clone()));

        let mut missing = grid.clone();
        missing[1][2].cell_fall = f64::NAN;
        let e = format!("{:#}", arc_tables(&cp, &missing, "test").unwrap_err());
        assert!(e.contains("cell_fall: no value at 0.5 ns, 0.1 pF"), "{e}");

        let mut short = grid.clone();
        short[0].pop();
        assert!(arc_tables(&cp, &short, "test").is_err());
    }

    #[test]
    fn cell_from_values_takes_the_capacitance_point() {
        eprintln!("cell_from_values: buf_8 on the kit's grid, capacitance at its point, a corner not simulated");
        let mut cp = buf_8_plan();
        cp.index_1 = cp.kit_index_1.clone();
        cp.index_2 = cp.kit_index_2.clone();
        let (ci1, ci2) = cp.cap_point();
        let mut grid: Vec<Vec<ArcValues>> =
            (0..cp.index_1.len()).map(|i| (0..cp.index_2.len()).map(|j| point(1.0 + i as f64 + 0.25 * j as f64)).collect()).collect();
        grid[ci1][ci2].rise_capacitance = 0.0071;
        grid[ci1][ci2].fall_capacitance = 0.0069;
        grid[ci1][ci2].rise_capacitance_to_threshold = 0.0060;
        grid[ci1][ci2].fall_capacitance_to_threshold = 0.0050;
        let mut values = Values::new();
        values.insert(("tt".into(), 0, 0, "typ_1p20V_25C".into()), grid);
        let cm = cell_from_values("tt", 0, &cp, "typ_1p20V_25C", &values).unwrap();
        let a = cm.pins.iter().find(|p| p.name == "A").unwrap();
        // the written measure: rise 0.44 of the way from its threshold value to its swing, fall
        // 0.32 of the way; both lie above 0.78 of the swing
        assert_eq!(crate::pin_capacitance::WRITTEN, crate::pin_capacitance::Measure::Between { rise: 0.44, fall: 0.32 });
        assert!((a.rise_capacitance.unwrap() - 0.006484).abs() < 1e-15, "{:?}", a.rise_capacitance);
        assert!((a.fall_capacitance.unwrap() - 0.005608).abs() < 1e-15, "{:?}", a.fall_capacitance);
        let x = cm.pins.iter().find(|p| p.name == "X").unwrap();
        assert_eq!(x.timings.len(), 1);
        assert_eq!(x.timings[0].cell_rise.values[2][1], 3.25);
        assert_eq!(x.timings[0].fall_transition.values[0][3], 33.75);
        let e = format!("{:#}", cell_from_values("tt", 0, &cp, "typ_1p50V_25C", &values).unwrap_err());
        assert!(e.contains("not simulated at typ_1p50V_25C"), "{e}");
    }
}
