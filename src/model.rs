//! The fitted cell model

use crate::fit::{self, Fitted, Point, Scale};
use crate::liberty::{self, ArcModel, CellModel, CornerInfo, Direction, LibraryModel, PinModel, Table, TimingSense};
use crate::pin_capacitance;
use crate::plan::{ArcPlan, CellPlan, Setup};
use crate::reconstruct;
use crate::spec::{self, Coverage, ProcessAnchors, SpecCorner};
use crate::worker::ArcValues;
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};

/// Everything simulated for one process: values[cell][arc][corner] = grid of ArcValues.
type Grid = Vec<Vec<ArcValues>>;

/// Simulated grids: (process, cell index, arc index, corner name) -> grid of values.
pub type Values = BTreeMap<(String, usize, usize, String), Grid>;

pub const NAN_VALUES: ArcValues = ArcValues {
    cell_rise: f64::NAN,
    rise_transition: f64::NAN,
    cell_fall: f64::NAN,
    fall_transition: f64::NAN,
    rise_capacitance: f64::NAN,
    fall_capacitance: f64::NAN,
    rise_capacitance_to_threshold: f64::NAN,
    fall_capacitance_to_threshold: f64::NAN,
    rise_energy: f64::NAN,
    fall_energy: f64::NAN,
};

/// Delay shift of each input slew for a delay table (reconstruct::delay_shift): k 0 is
/// cell_rise, 2 cell_fall; the input edge follows the arc's sense.
fn shift_of(s: &Setup, cp: &CellPlan, a: &ArcPlan, k: usize) -> Result<Vec<f64>> {
    if k % 2 == 1 {
        return Ok(vec![0.0; cp.index_1.len()]);
    }
    let out_rises = k == 0;
    let input_rises = out_rises == (a.sense == TimingSense::PositiveUnate);
    let th = &s.th;
    if input_rises {
        reconstruct::delay_shift(&cp.index_1, th.input_threshold_pct_rise, th.slew_lower_threshold_pct_rise, th.slew_upper_threshold_pct_rise)
    } else {
        reconstruct::delay_shift(&cp.index_1, 100.0 - th.input_threshold_pct_fall, th.slew_lower_threshold_pct_fall, th.slew_upper_threshold_pct_fall)
    }
}

/// Fills the whole grid of every anchor simulated on a subgrid from its parent's grid
/// (reconstruct::child_table), parents first. Cells in `skip` (failed runs) are left alone.
pub fn complete_anchors(s: &Setup, processes: &[ProcessAnchors], values: &mut Values, skip: &BTreeSet<String>) -> Result<()> {
    let mut todo: Vec<(String, SpecCorner, String, [usize; 2])> = Vec::new();
    for p in processes {
        for (a, c) in p.anchors.iter().zip(&p.coverage) {
            if let Coverage::Subgrid { parent, points } = c {
                todo.push((p.process.clone(), a.clone(), parent.clone(), *points));
            }
        }
    }
    let process_of = |name: &str| {
        processes
            .iter()
            .find(|p| p.anchors.iter().any(|a| a.name == name))
            .map(|p| p.process.clone())
            .or_else(|| spec::anchor_process(name).map(str::to_string))
    };
    while !todo.is_empty() {
        let ready = todo
            .iter()
            .position(|(_, _, parent, _)| !todo.iter().any(|(_, c, _, _)| &c.name == parent))
            .context("anchors: the parents form a loop")?;
        let (process, corner, parent, points) = todo.remove(ready);
        let parent_process = process_of(&parent).with_context(|| format!("{}: parent {parent} is not an anchor", corner.name))?;
        for (ci, cp) in s.cells.iter().enumerate() {
            if skip.contains(&cp.kit.name) {
                continue;
            }
            let rows = reconstruct::subgrid_indices(cp.index_1.len(), points[0])?;
            let cols = reconstruct::subgrid_indices(cp.index_2.len(), points[1])?;
            for (ai, a) in cp.arcs.iter().enumerate() {
                let what = || format!("{} {} at {} from {parent}", cp.kit.name, a.label(), corner.name);
                let pg = values.get(&(parent_process.clone(), ci, ai, parent.clone())).with_context(|| format!("{}: no parent grid", what()))?.clone();
                let key = (process.clone(), ci, ai, corner.name.clone());
                let child = values.get(&key).with_context(|| format!("{}: no subgrid", what()))?.clone();
                let mut full = child.clone();
                for k in 0..4 {
                    let pt: Vec<Vec<f64>> = pg.iter().map(|r| r.iter().map(|v| table_value(v, k)).collect()).collect();
                    let ct: Vec<Vec<f64>> = child.iter().map(|r| r.iter().map(|v| table_value(v, k)).collect()).collect();
                    let shift = shift_of(s, cp, a, k)?;
                    let t = reconstruct::child_table(&cp.index_1, &cp.index_2, &rows, &cols, &pt, &ct, &shift)
                        .with_context(|| format!("{} {}", what(), TABLE_KINDS[k]))?;
                    for (i, row) in t.iter().enumerate() {
                        for (j, v) in row.iter().enumerate() {
                            set_table_value(&mut full[i][j], k, *v);
                        }
                    }
                }
                values.insert(key, full);
            }
        }
    }
    Ok(())
}

/// The library of one corner: each fitted cell predicted at `target`, except the cells that
/// spec/left_out.toml leaves out there, under a comment naming the anchors, forms and flags.
/// The cells whose prediction fails are returned with the reason.
pub fn corner_library(
    s: &Setup,
    p: &ProcessAnchors,
    fitted_cells: &[Option<FittedCell>],
    target: &SpecCorner,
    fl: &fit::Flags,
) -> Result<(LibraryModel, Vec<(String, String)>)> {
    let mut cms = Vec::new();
    let mut excluded = Vec::new();
    for (ci, cp) in s.cells.iter().enumerate() {
        let Some(fc) = &fitted_cells[ci] else { continue };
        if let Some(l) = s.left_out.iter().find(|l| l.cell == cp.kit.name && l.corner == target.name) {
            eprintln!("left out: {} at {}: {}", l.cell, l.corner, l.error);
            if target.is_held_out() {
                bail!("{} is left out at held-out corner {}: the held-out gate cannot leave a cell out", l.cell, l.corner);
            }
            continue;
        }
        match predict_cell(cp, fc, target.point()) {
            Ok(cm) => cms.push(cm),
            Err(e) => excluded.push((cp.kit.name.clone(), format!("{}: {e:#}", target.name))),
        }
    }

    let anchors_text = p.anchors.iter().map(|a| format!("{} V {} C", a.vdd, a.temp)).collect::<Vec<_>>().join(", ");
    let comment = format!(
        "vicorner {}: predicted for {} ({}, {} V, {} C) from ngspice runs at the {} anchors {}; forms: delays {} (linear), transitions and capacitances {} (log); flags: {}",
        env!("CARGO_PKG_VERSION"),
        target.name,
        p.process,
        target.vdd,
        target.temp,
        p.process,
        anchors_text,
        p.delay_form.name(),
        p.transition_form.name(),
        flags_text(fl)
    );
    Ok((library_model(s, target, comment, cms), excluded))
}

/// The library of one corner: the kit's header with the corner's own process, supply and
/// temperature.
pub fn library_model(s: &Setup, corner: &SpecCorner, comment: String, cells: Vec<CellModel>) -> LibraryModel {
    LibraryModel {
        name: liberty::write::library_name(&corner.name),
        comment,
        header: s.header.clone(),
        corner: CornerInfo { name: corner.name.clone(), nom_process: 1.0, voltage: corner.vdd, temperature: corner.temp },
        cells,
    }
}

/// The flags of a corner as its library's comment gives them: `none`, or `extrapolated` and
/// `outside_anchors` with the axes outside.
pub fn flags_text(fl: &fit::Flags) -> String {
    let mut names = Vec::new();
    if fl.extrapolated {
        names.push("extrapolated".to_string());
    }
    if !fl.outside_anchors.is_empty() {
        names.push(format!("outside_anchors ({})", fl.outside_anchors.join("; ")));
    }
    if names.is_empty() { "none".to_string() } else { names.join(", ") }
}

/// The four tables and the pin capacitances of one cell, fitted per entry.
pub struct FittedCell {
    /// per arc: [cell_rise, rise_transition, cell_fall, fall_transition] each [i][j]
    pub arcs: Vec<[Vec<Vec<Fitted>>; 4]>,
    /// per input pin: (rise, fall) capacitance fits, at CellPlan::cap_point of the pin's
    /// cap_source arc
    pub caps: Vec<(String, Fitted, Fitted)>,
}

pub const TABLE_KINDS: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];

pub fn set_table_value(v: &mut ArcValues, k: usize, x: f64) {
    match k {
        0 => v.cell_rise = x,
        1 => v.rise_transition = x,
        2 => v.cell_fall = x,
        _ => v.fall_transition = x,
    }
}

pub fn table_value(v: &ArcValues, k: usize) -> f64 {
    match k {
        0 => v.cell_rise,
        1 => v.rise_transition,
        2 => v.cell_fall,
        _ => v.fall_transition,
    }
}

fn anchor_grid<'a>(p: &ProcessAnchors, ci: usize, ai: usize, values: &'a Values) -> Result<Vec<&'a Grid>> {
    p.anchors
        .iter()
        .map(|a| values.get(&(p.process.clone(), ci, ai, a.name.clone())).with_context(|| format!("no values at anchor {}", a.name)))
        .collect()
}

/// Fits every table entry of every arc and each input's capacitances from the anchors of `p`:
/// delays on `delay_scale` with p.delay_form, transitions and capacitances on a log scale with
/// p.transition_form.
pub fn fit_cell(p: &ProcessAnchors, delay_scale: Scale, ci: usize, cp: &CellPlan, values: &Values) -> Result<FittedCell> {
    let pts = p.points();
    let mut arcs_f = Vec::new();
    for (ai, a) in cp.arcs.iter().enumerate() {
        let grids = anchor_grid(p, ci, ai, values)?;
        let mut tabs: Vec<Vec<Vec<Fitted>>> = Vec::new();
        for k in 0..4 {
            let (form, scale) = if k % 2 == 0 { (p.delay_form, delay_scale) } else { (p.transition_form, Scale::Log) };
            let mut entries = Vec::new();
            for i in 0..cp.index_1.len() {
                for j in 0..cp.index_2.len() {
                    entries.push(grids.iter().map(|g| table_value(&g[i][j], k)).collect::<Vec<f64>>());
                }
            }
            let fits = fit::fit_many(form, scale, &pts, &entries)
                .with_context(|| format!("{} {} {}", cp.kit.name, a.label(), TABLE_KINDS[k]))?;
            let n2 = cp.index_2.len();
            let mut rows = Vec::new();
            let mut it = fits.into_iter();
            for _ in 0..cp.index_1.len() {
                rows.push((0..n2).map(|_| it.next().unwrap()).collect());
            }
            tabs.push(rows);
        }
        let t: [Vec<Vec<Fitted>>; 4] = tabs.try_into().map_err(|_| anyhow::anyhow!("four tables"))?;
        arcs_f.push(t);
    }
    let (ci1, ci2) = cp.cap_point();
    let mut caps = Vec::new();
    for (pin, ai) in &cp.cap_source {
        let grids = anchor_grid(p, ci, *ai, values)?;
        let r: Vec<f64> = grids.iter().map(|g| pin_capacitance::written(&g[ci1][ci2]).0).collect();
        let f: Vec<f64> = grids.iter().map(|g| pin_capacitance::written(&g[ci1][ci2]).1).collect();
        let fr = fit::fit(p.transition_form, Scale::Log, &pts, &r).with_context(|| format!("{} {pin} rise_capacitance", cp.kit.name))?;
        let ff = fit::fit(p.transition_form, Scale::Log, &pts, &f).with_context(|| format!("{} {pin} fall_capacitance", cp.kit.name))?;
        caps.push((pin.clone(), fr, ff));
    }
    Ok(FittedCell { arcs: arcs_f, caps })
}

fn predict_table(cp: &CellPlan, f: &[Vec<Fitted>], at: Point) -> Result<Table> {
    let mut values = Vec::new();
    for row in f {
        values.push(row.iter().map(|e| e.try_predict(at)).collect::<Result<Vec<f64>>>()?);
    }
    Ok(Table { index_1: cp.index_1.clone(), index_2: cp.index_2.clone(), values })
}

/// Delays and transitions must grow with load along every row.
fn check_monotonic_in_load(what: &str, t: &Table) -> Result<()> {
    for (i, row) in t.values.iter().enumerate() {
        for j in 1..row.len() {
            if row[j] < row[j - 1] {
                bail!("{what} not monotonic in load at index_1 {} between loads {} and {} pF", t.index_1[i], t.index_2[j - 1], t.index_2[j]);
            }
        }
    }
    Ok(())
}

/// The delay and transition tables of a default arc: at each point and for each output edge,
/// the delay and the transition of the slowest state there (the greatest delay; the first of
/// equals).
pub fn slowest_state(states: &[(&Table, &Table)]) -> Result<(Table, Table)> {
    let Some(&(first_delay, first_transition)) = states.first() else { bail!("a default arc needs at least one state") };
    let (mut delay, mut transition) = (first_delay.clone(), first_transition.clone());
    for &(d, t) in &states[1..] {
        if d.values.len() != delay.values.len() || t.values.len() != delay.values.len() {
            bail!("default arc: the states' tables differ in size");
        }
        for (i, row) in d.values.iter().enumerate() {
            if row.len() != delay.values[i].len() || t.values[i].len() != row.len() {
                bail!("default arc: the states' tables differ in size");
            }
            for (j, v) in row.iter().enumerate() {
                if *v > delay.values[i][j] {
                    delay.values[i][j] = *v;
                    transition.values[i][j] = t.values[i][j];
                }
            }
        }
    }
    Ok((delay, transition))
}

pub fn predict_cell(cp: &CellPlan, fc: &FittedCell, at: Point) -> Result<CellModel> {
    let mut caps = Vec::new();
    for pin in cp.kit.pins.iter().filter(|p| p.direction == Direction::Input) {
        let (_, fr, ff) = fc.caps.iter().find(|c| c.0 == pin.name).with_context(|| format!("no capacitance for {}", pin.name))?;
        caps.push((pin.name.clone(), fr.try_predict(at)?, ff.try_predict(at)?));
    }
    let mut tables = Vec::new();
    for (k, a) in cp.arcs.iter().enumerate() {
        let t: Vec<Table> = (0..4).map(|n| predict_table(cp, &fc.arcs[k][n], at)).collect::<Result<_>>()?;
        for (n, tab) in t.iter().enumerate() {
            check_monotonic_in_load(&format!("{} {} {}", cp.kit.name, a.label(), TABLE_KINDS[n]), tab)?;
        }
        tables.push(t.try_into().map_err(|_| anyhow::anyhow!("four tables"))?);
    }
    cell_model(cp, &tables, &caps)
}

/// A cell's model from its tables and pin capacitances: `tables[k]` holds cell_rise,
/// rise_transition, cell_fall and fall_transition of arc k of the plan, `caps` each input's
/// rise and fall capacitance (pF). Pins with several states also get their default arc.
pub fn cell_model(cp: &CellPlan, tables: &[[Table; 4]], caps: &[(String, f64, f64)]) -> Result<CellModel> {
    if tables.len() != cp.arcs.len() {
        bail!("{}: {} arcs planned but {} given tables", cp.kit.name, cp.arcs.len(), tables.len());
    }
    let mut pins = Vec::new();
    for pin in cp.kit.pins.iter().filter(|p| p.direction == Direction::Input) {
        let &(_, r, f) = caps.iter().find(|c| c.0 == pin.name).with_context(|| format!("no capacitance for {}", pin.name))?;
        pins.push(PinModel {
            name: pin.name.clone(),
            direction: Direction::Input,
            function: None,
            capacitance: Some(0.5 * (r + f)),
            rise_capacitance: Some(r),
            fall_capacitance: Some(f),
            max_capacitance: None,
            timings: vec![],
        });
    }
    for out in cp.kit.pins.iter().filter(|p| p.direction == Direction::Output) {
        let mut timings = Vec::new();
        // arcs grouped by related pin, in the plan's order
        let mut related: Vec<&str> = Vec::new();
        for a in cp.arcs.iter().filter(|a| a.output == out.name) {
            if !related.contains(&a.related_pin.as_str()) {
                related.push(&a.related_pin);
            }
        }
        for rp in related {
            let idx: Vec<usize> = (0..cp.arcs.len()).filter(|&k| cp.arcs[k].output == out.name && cp.arcs[k].related_pin == rp).collect();
            let mut models = Vec::new();
            for &k in &idx {
                let a = &cp.arcs[k];
                let [cr, rt, cf, ft] = tables[k].clone();
                models.push(ArcModel {
                    related_pin: rp.to_string(),
                    timing_type: "combinational".into(),
                    timing_sense: a.sense,
                    when: if a.plain { None } else { Some(a.state.when()) },
                    sdf_cond: if a.plain { None } else { Some(a.state.sdf_cond()) },
                    template: cp.template.clone(),
                    cell_rise: cr,
                    rise_transition: rt,
                    cell_fall: cf,
                    fall_transition: ft,
                });
            }
            if idx.len() > 1 {
                let senses: Vec<TimingSense> = idx.iter().map(|&k| cp.arcs[k].sense).collect();
                let sense = if senses.iter().all(|s| *s == senses[0]) { senses[0] } else { TimingSense::NonUnate };
                let (cell_rise, rise_transition) = slowest_state(&models.iter().map(|m| (&m.cell_rise, &m.rise_transition)).collect::<Vec<_>>())?;
                let (cell_fall, fall_transition) = slowest_state(&models.iter().map(|m| (&m.cell_fall, &m.fall_transition)).collect::<Vec<_>>())?;
                // OpenSTA 3.1.0 writes a pin's IOPATHs in the reverse order of its timing
                // groups, so the default arc comes last here to be first in SDF
                models.push(ArcModel {
                    related_pin: rp.to_string(),
                    timing_type: "combinational".into(),
                    timing_sense: sense,
                    when: None,
                    sdf_cond: None,
                    template: cp.template.clone(),
                    cell_rise,
                    rise_transition,
                    cell_fall,
                    fall_transition,
                });
            }
            timings.extend(models);
        }
        pins.push(PinModel {
            name: out.name.clone(),
            direction: Direction::Output,
            function: out.function.clone(),
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: Some(*cp.index_2.last().unwrap()),
            timings,
        });
    }
    Ok(CellModel { name: cp.kit.name.clone(), area: cp.kit.area, pins })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(values: Vec<Vec<f64>>) -> Table {
        Table { index_1: vec![0.1, 0.5], index_2: vec![0.001, 0.01], values }
    }

    #[test]
    fn default_arc_takes_the_slowest_state_at_each_point() {
        eprintln!("default arc: slowest state per point, in both orders, transition from the same state");
        let d1 = table(vec![vec![0.10, 0.30], vec![-0.02, 0.50]]);
        let t1 = table(vec![vec![0.05, 0.07], vec![0.20, 0.40]]);
        let d2 = table(vec![vec![0.12, 0.25], vec![-0.01, 0.50]]);
        let t2 = table(vec![vec![0.04, 0.09], vec![0.10, 0.60]]);
        for states in [vec![(&d1, &t1), (&d2, &t2)], vec![(&d2, &t2), (&d1, &t1)]] {
            let (d, t) = slowest_state(&states).unwrap();
            assert_eq!(d.values[0], vec![0.12, 0.30]);
            // the slower state's transition, not the greater transition
            assert_eq!(t.values[0], vec![0.04, 0.07]);
            // a negative delay: the one nearer zero is the slower
            assert_eq!((d.values[1][0], t.values[1][0]), (-0.01, 0.10));
        }
        // equal delays: the first state's transition
        assert_eq!(slowest_state(&[(&d1, &t1), (&d2, &t2)]).unwrap().1.values[1][1], 0.40);
        assert_eq!(slowest_state(&[(&d2, &t2), (&d1, &t1)]).unwrap().1.values[1][1], 0.60);
        assert!(slowest_state(&[]).is_err());
        let short = table(vec![vec![0.1, 0.2]]);
        assert!(slowest_state(&[(&d1, &t1), (&short, &t2)]).is_err());
    }
}
