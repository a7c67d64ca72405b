//! Error of a written library against a direct build at the same corner

use crate::liberty::{KitLibrary, KitTiming, Table};
use crate::report::HeldOutEntry;
use anyhow::{Context, Result, bail};

/// The arc label of a timing group: "B1->Y when A1&!A2", or "A->X" for a plain arc.
fn label(related: &str, output: &str, when: Option<&str>) -> String {
    match when {
        Some(w) => format!("{related}->{output} when {w}"),
        None => format!("{related}->{output}"),
    }
}

/// A default arc is the timing group without `when` of a related pin that also has groups with
/// `when` on the same output pin.
fn is_default(t: &KitTiming, all: &[KitTiming]) -> bool {
    t.when.is_none() && all.iter().any(|o| o.related_pin == t.related_pin && o.when.is_some())
}

/// Every entry of every state and plain arc of `direct`, a library that `vicorner run
/// --direct` wrote at `corner`, against the same entry of `written` at that corner: each row's
/// predicted value is the written one and its simulated value the direct one, in ns. Default
/// arcs are left out, as each point takes its transition from its slowest state, which can be
/// another state in the two libraries. Refused: a cell, pin, arc or table of `direct` that
/// `written` lacks, or a table on other indices.
pub fn direct_error(corner: &str, written: &KitLibrary, direct: &KitLibrary) -> Result<Vec<HeldOutEntry>> {
    let mut rows = Vec::new();
    for dc in &direct.cells {
        let wc = written.cells.iter().find(|c| c.name == dc.name).with_context(|| format!("{corner}: {} is not in the written library", dc.name))?;
        for dp in dc.pins.iter().filter(|p| !p.timings.is_empty()) {
            let wp = wc.pins.iter().find(|p| p.name == dp.name).with_context(|| format!("{corner}: {} pin {} is not in the written library", dc.name, dp.name))?;
            for dt in dp.timings.iter().filter(|t| !is_default(t, &dp.timings)) {
                let arc = label(&dt.related_pin, &dp.name, dt.when.as_deref());
                let wt = wp
                    .timings
                    .iter()
                    .find(|t| t.related_pin == dt.related_pin && t.when == dt.when && t.timing_type == dt.timing_type)
                    .with_context(|| format!("{corner}: {} {arc} is not in the written library", dc.name))?;
                let pairs = [
                    ("cell_rise", &dt.cell_rise, &wt.cell_rise),
                    ("rise_transition", &dt.rise_transition, &wt.rise_transition),
                    ("cell_fall", &dt.cell_fall, &wt.cell_fall),
                    ("fall_transition", &dt.fall_transition, &wt.fall_transition),
                ];
                for (kind, d, w) in pairs {
                    let Some(d) = d else { continue };
                    let what = format!("{corner}: {} {arc} {kind}", dc.name);
                    let w = w.as_ref().with_context(|| format!("{what} is not in the written library"))?;
                    rows.extend(table_rows(&what, corner, &dc.name, &arc, kind, w, d)?);
                }
            }
        }
    }
    Ok(rows)
}

/// The entries of one table pair, written against direct.
fn table_rows(what: &str, corner: &str, cell: &str, arc: &str, kind: &str, written: &Table, direct: &Table) -> Result<Vec<HeldOutEntry>> {
    if written.index_1 != direct.index_1 || written.index_2 != direct.index_2 {
        bail!(
            "{what}: the written table is on index_1 {:?}, index_2 {:?} (ns, pF) and the direct one on {:?}, {:?}",
            written.index_1,
            written.index_2,
            direct.index_1,
            direct.index_2
        );
    }
    let mut rows = Vec::new();
    for (i, slew_ns) in direct.index_1.iter().enumerate() {
        for (j, load_pf) in direct.index_2.iter().enumerate() {
            rows.push(HeldOutEntry {
                corner: corner.to_string(),
                cell: cell.to_string(),
                arc: arc.to_string(),
                kind: kind.to_string(),
                slew_ns: *slew_ns,
                load_pf: *load_pf,
                predicted: written.values[i][j],
                simulated: direct.values[i][j],
            });
        }
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{Direction, KitCell, KitPin};

    fn table(values: [[f64; 2]; 2]) -> Table {
        Table { index_1: vec![0.02, 0.5], index_2: vec![0.001, 0.1], values: values.iter().map(|r| r.to_vec()).collect() }
    }

    fn timing(related: &str, when: Option<&str>, delay: [[f64; 2]; 2]) -> KitTiming {
        KitTiming {
            related_pin: related.into(),
            timing_sense: None,
            timing_type: None,
            when: when.map(str::to_string),
            sdf_cond: None,
            template: "delay_template_2x2".into(),
            cell_rise: Some(table(delay)),
            rise_transition: Some(table([[0.02, 0.2], [0.03, 0.21]])),
            cell_fall: Some(table(delay)),
            fall_transition: Some(table([[0.02, 0.2], [0.03, 0.21]])),
        }
    }

    /// A library of one cell whose output Y has two states of B and a default arc.
    fn library(state: [[f64; 2]; 2], default: [[f64; 2]; 2]) -> KitLibrary {
        let header = crate::liberty::read::read_library(&crate::kit::Kit::locate().unwrap().liberty("typ_1p20V_25C"), &[]).unwrap().header;
        let y = KitPin {
            name: "Y".into(),
            direction: Direction::Output,
            function: None,
            capacitance: None,
            timings: vec![
                timing("B", Some("A"), state),
                timing("B", Some("!A"), [[0.01, 0.1], [0.02, 0.11]]),
                timing("B", None, default),
                timing("A", None, [[0.01, 0.1], [0.02, 0.11]]),
            ],
        };
        let b = KitPin { name: "B".into(), direction: Direction::Input, function: None, capacitance: Some(0.002), timings: vec![] };
        KitLibrary { header, cells: vec![KitCell { name: "sg13g2_x_1".into(), area: 1.0, pins: vec![b, y] }] }
    }

    #[test]
    fn every_state_and_plain_entry_paired_worked_by_hand() {
        eprintln!("direct error: 3 arcs (two states, one plain) x 4 tables x 4 points; the default arc left out");
        let direct = library([[0.010, 0.100], [0.020, 0.110]], [[0.5, 0.5], [0.5, 0.5]]);
        // written B->Y when A: +5 % at (0.02, 0.001) is 0.5 ps, within; +5.1 % and +2.1 ps at
        // (0.5, 0.1), 0.1156 against 0.110, past both
        let written = library([[0.0105, 0.100], [0.020, 0.1156]], [[9.0, 9.0], [9.0, 9.0]]);
        let rows = direct_error("cold_lowsupply", &written, &direct).unwrap();
        assert_eq!(rows.len(), 3 * 4 * 4);
        assert!(rows.iter().all(|r| r.arc != "B->Y"), "the default arc is left out");
        let misses: Vec<&HeldOutEntry> = rows.iter().filter(|r| !r.pass()).collect();
        assert_eq!(misses.len(), 2, "cell_rise and cell_fall of B->Y when A at 0.5 ns, 0.1 pF");
        let m = misses[0];
        assert_eq!((m.arc.as_str(), m.kind.as_str(), m.slew_ns, m.load_pf), ("B->Y when A", "cell_rise", 0.5, 0.1));
        assert!((m.error_pct() - 5.0909).abs() < 1e-3 && (m.error_ps() - 5.6).abs() < 1e-9, "{}", m.describe());
        let within = rows.iter().find(|r| r.arc == "B->Y when A" && r.kind == "cell_rise" && r.slew_ns == 0.02 && r.load_pf == 0.001).unwrap();
        assert!(within.pass() && (within.error_pct() - 5.0).abs() < 1e-9);
        assert!(rows.iter().any(|r| r.arc == "A->Y" && r.kind == "fall_transition"));
    }

    #[test]
    fn a_lacking_or_other_table_is_refused() {
        eprintln!("direct error: a cell, an arc and a table the written library lacks; a table on other indices");
        let direct = library([[0.01, 0.1], [0.02, 0.11]], [[0.01, 0.1], [0.02, 0.11]]);
        let mut w = direct.clone();
        w.cells[0].name = "sg13g2_y_1".into();
        let e = format!("{:#}", direct_error("c", &w, &direct).unwrap_err());
        assert!(e.contains("sg13g2_x_1 is not in the written library"), "{e}");
        let mut w = direct.clone();
        w.cells[0].pins[1].timings[1].when = Some("A&B".into());
        let e = format!("{:#}", direct_error("c", &w, &direct).unwrap_err());
        assert!(e.contains("B->Y when !A is not in the written library"), "{e}");
        let mut w = direct.clone();
        w.cells[0].pins[1].timings[3].fall_transition = None;
        let e = format!("{:#}", direct_error("c", &w, &direct).unwrap_err());
        assert!(e.contains("A->Y fall_transition is not in the written library"), "{e}");
        let mut w = direct.clone();
        w.cells[0].pins[1].timings[0].cell_fall.as_mut().unwrap().index_2 = vec![0.001, 0.2];
        let e = format!("{:#}", direct_error("c", &w, &direct).unwrap_err());
        assert!(e.contains("B->Y when A cell_fall: the written table is on"), "{e}");
    }
}
