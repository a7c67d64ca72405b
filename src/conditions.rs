//! State conditions of a written library

use crate::arcs;
use crate::liberty::{self, Direction, KitCell, KitTiming};
use crate::logic::{Expr, parse_liberty, parse_verilog};
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeSet;
use std::path::Path;

/// What `check_library` found in one file.
#[derive(Debug, Default, PartialEq)]
pub struct ConditionCount {
    pub cells: usize,
    pub plain_arcs: usize,
    pub state_arcs: usize,
    pub default_arcs: usize,
}

/// The side inputs, in pin order, of the arcs from `related` to an output of `cell`.
fn side_inputs(cell: &KitCell, related: &str) -> Vec<String> {
    cell.pins.iter().filter(|p| p.direction == Direction::Input && p.name != related).map(|p| p.name.clone()).collect()
}

/// Every assignment of `names`, first name most significant.
fn vectors(names: &[String]) -> Vec<Vec<(String, bool)>> {
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    (0..1usize << names.len()).map(|k| arcs::assignment(&names, k)).collect()
}

fn eval_at(e: &Expr, vector: &[(String, bool)], related: Option<(&str, bool)>) -> Result<bool> {
    e.eval(&|name: &str| match related {
        Some((r, v)) if r == name => Some(v),
        _ => vector.iter().find(|(n, _)| n == name).map(|(_, v)| *v),
    })
}

/// Checks one conditional timing group: `when` and `sdf_cond` agree over every vector of the
/// side inputs, and are true on exactly one vector, a state where the related pin controls the
/// output. Returns that state.
fn check_state(cell: &KitCell, output: &str, function: &Expr, t: &KitTiming) -> Result<Vec<(String, bool)>> {
    let at = format!("cell {}, pin {output}, related_pin {}", cell.name, t.related_pin);
    let (when, sdf_cond) = match (&t.when, &t.sdf_cond) {
        (Some(w), Some(s)) => (w, s),
        (Some(w), None) => bail!("{at}: when \"{w}\" has no sdf_cond"),
        (None, Some(s)) => bail!("{at}: sdf_cond \"{s}\" has no when"),
        (None, None) => bail!("{at}: no condition"),
    };
    let side = side_inputs(cell, &t.related_pin);
    arcs::check_when_sdf_cond(&cell.name, output, when, sdf_cond, &side).with_context(|| format!("related_pin {}", t.related_pin))?;
    let w = parse_liberty(when)?;
    let s = parse_verilog(sdf_cond)?;
    let mut true_on = Vec::new();
    for v in vectors(&side) {
        if eval_at(&w, &v, None)? && eval_at(&s, &v, None)? {
            true_on.push(v);
        }
    }
    let [state] = true_on.as_slice() else {
        bail!(
            "{at}: when \"{when}\" is true on {} vectors of [{}], not on one state",
            true_on.len(),
            side.join(", ")
        );
    };
    let (f0, f1) = (eval_at(function, state, Some((&t.related_pin, false)))?, eval_at(function, state, Some((&t.related_pin, true)))?);
    if f0 == f1 {
        bail!("{at}: when \"{when}\" holds at {}, where {} does not control {output}", arcs::format_vector(state), t.related_pin);
    }
    Ok(state.clone())
}

/// Checks every timing group of one cell: a related pin with one controlling state has one
/// plain arc; one with several has a conditional arc for each state, each once, and one
/// default arc without a condition.
pub fn check_cell(cell: &KitCell, count: &mut ConditionCount) -> Result<()> {
    let inputs: Vec<String> = cell.pins.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.clone()).collect();
    for out in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
        let at = format!("cell {}, pin {}", cell.name, out.name);
        let f = out.function.as_deref().ok_or_else(|| anyhow!("{at}: no function"))?;
        let function = parse_liberty(f).with_context(|| format!("{at}: function"))?;
        let expected = arcs::pin_arcs(&out.name, &function, &inputs).with_context(|| at.clone())?;
        let related: BTreeSet<&str> = out.timings.iter().map(|t| t.related_pin.as_str()).collect();
        for r in &related {
            if !expected.iter().any(|p| p.related_pin == *r) {
                bail!("{at}: timing from {r}, which never controls {}", out.name);
            }
        }
        for pa in &expected {
            let at = format!("{at}, related_pin {}", pa.related_pin);
            let timings: Vec<&KitTiming> = out.timings.iter().filter(|t| t.related_pin == pa.related_pin).collect();
            let plain: Vec<&&KitTiming> = timings.iter().filter(|t| t.when.is_none() && t.sdf_cond.is_none()).collect();
            if plain.len() != 1 {
                bail!("{at}: {} arcs without a condition, expected one", plain.len());
            }
            let mut seen = Vec::new();
            for t in timings.iter().filter(|t| t.when.is_some() || t.sdf_cond.is_some()) {
                let state = check_state(cell, &out.name, &function, t)?;
                if seen.contains(&state) {
                    bail!("{at}: two arcs for the state {}", arcs::format_vector(&state));
                }
                seen.push(state);
            }
            if pa.is_plain() {
                if !seen.is_empty() {
                    bail!("{at}: the pin has one state, so its arc is plain, but {} conditional arcs are written", seen.len());
                }
                count.plain_arcs += 1;
                continue;
            }
            for (st, _) in &pa.states {
                if !seen.contains(&st.values) {
                    bail!("{at}: no arc for the state {}", arcs::format_vector(&st.values));
                }
            }
            count.state_arcs += seen.len();
            count.default_arcs += 1;
        }
    }
    count.cells += 1;
    Ok(())
}

/// Checks the state conditions of every cell of a Liberty file.
pub fn check_library(path: &Path) -> Result<ConditionCount> {
    let lib = liberty::read::read_every_cell(path)?;
    if lib.cells.is_empty() {
        bail!("{}: no cell", path.display());
    }
    let mut count = ConditionCount::default();
    for cell in &lib.cells {
        check_cell(cell, &mut count).with_context(|| path.display().to_string())?;
    }
    Ok(count)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::KitPin;

    fn timing(related: &str, when: Option<&str>, sdf_cond: Option<&str>) -> KitTiming {
        KitTiming {
            related_pin: related.into(),
            timing_sense: None,
            timing_type: None,
            when: when.map(str::to_string),
            sdf_cond: sdf_cond.map(str::to_string),
            template: "t".into(),
            cell_rise: None,
            rise_transition: None,
            cell_fall: None,
            fall_transition: None,
        }
    }

    fn pin(name: &str, direction: Direction, function: Option<&str>, timings: Vec<KitTiming>) -> KitPin {
        KitPin { name: name.into(), direction, function: function.map(str::to_string), capacitance: None, timings }
    }

    fn mux2(s_arcs: Vec<KitTiming>) -> KitCell {
        let mut timings = vec![
            timing("A0", None, None),
            timing("A0", Some("!A1&!S"), Some("A1==1'b0 && S==1'b0")),
            timing("A0", Some("A1&!S"), Some("A1==1'b1 && S==1'b0")),
            timing("A1", None, None),
            timing("A1", Some("!A0&S"), Some("A0==1'b0 && S==1'b1")),
            timing("A1", Some("A0&S"), Some("A0==1'b1 && S==1'b1")),
        ];
        timings.extend(s_arcs);
        KitCell {
            name: "sg13g2_mux2_1".into(),
            area: 1.0,
            pins: vec![
                pin("A0", Direction::Input, None, vec![]),
                pin("A1", Direction::Input, None, vec![]),
                pin("S", Direction::Input, None, vec![]),
                pin("X", Direction::Output, Some("(!S*A0)+(S*A1)"), timings),
            ],
        }
    }

    fn s_arcs() -> Vec<KitTiming> {
        vec![
            timing("S", None, None),
            timing("S", Some("A0&!A1"), Some("A0==1'b1 && A1==1'b0")),
            timing("S", Some("!A0&A1"), Some("A0==1'b0 && A1==1'b1")),
        ]
    }

    fn error(cell: &KitCell) -> String {
        format!("{:#}", check_cell(cell, &mut ConditionCount::default()).expect_err("cell must be refused"))
    }

    #[test]
    fn mux2_states_pass() {
        eprintln!("conditions: mux2_1 with every state and a default arc per pin");
        let mut count = ConditionCount::default();
        check_cell(&mux2(s_arcs()), &mut count).unwrap();
        assert_eq!(count, ConditionCount { cells: 1, plain_arcs: 0, state_arcs: 6, default_arcs: 3 });
    }

    #[test]
    fn negated_sdf_cond_fails_naming_cell_and_pin() {
        eprintln!("conditions: a negated sdf_cond on one S arc");
        let mut arcs = s_arcs();
        arcs[1].sdf_cond = Some("!(A0==1'b1 && A1==1'b0)".into());
        let e = error(&mux2(arcs));
        assert!(e.contains("sg13g2_mux2_1") && e.contains("pin X") && e.contains("related_pin S") && e.contains("sdf_cond"), "{e}");
    }

    #[test]
    fn garbled_or_missing_conditions_fail() {
        eprintln!("conditions: garbled when, missing sdf_cond, a non-controlling state, a missing state, a missing default");
        let mut arcs = s_arcs();
        arcs[2].when = Some("!A0&&A1".into());
        assert!(error(&mux2(arcs)).contains("related_pin S"));

        let mut arcs = s_arcs();
        arcs[2].sdf_cond = None;
        assert!(error(&mux2(arcs)).contains("has no sdf_cond"));

        // A0 = A1 = 1: S does not control X
        let mut arcs = s_arcs();
        arcs[2].when = Some("A0&A1".into());
        arcs[2].sdf_cond = Some("A0==1'b1 && A1==1'b1".into());
        assert!(error(&mux2(arcs)).contains("does not control X"));

        // true on two vectors
        let mut arcs = s_arcs();
        arcs[2].when = Some("A1".into());
        arcs[2].sdf_cond = Some("A1==1'b1".into());
        assert!(error(&mux2(arcs)).contains("true on 2 vectors"));

        let mut arcs = s_arcs();
        arcs.remove(2);
        assert!(error(&mux2(arcs)).contains("no arc for the state A0=0 A1=1"));

        let mut arcs = s_arcs();
        arcs.remove(0);
        assert!(error(&mux2(arcs)).contains("0 arcs without a condition"));

        let mut arcs = s_arcs();
        arcs.push(arcs[1].clone());
        assert!(error(&mux2(arcs)).contains("two arcs for the state A0=1 A1=0"));
    }

    #[test]
    fn single_state_pin_must_be_plain() {
        eprintln!("conditions: o21ai_1 A1 has one state and must be plain");
        let cell = |a1: Vec<KitTiming>| KitCell {
            name: "sg13g2_o21ai_1".into(),
            area: 1.0,
            pins: vec![
                pin("A1", Direction::Input, None, vec![]),
                pin("A2", Direction::Input, None, vec![]),
                pin("B1", Direction::Input, None, vec![]),
                pin("Y", Direction::Output, Some("!((A1+A2)*B1)"), {
                    let mut t = a1;
                    t.extend([
                        timing("A2", None, None),
                        timing("B1", None, None),
                        timing("B1", Some("A1&!A2"), Some("A1==1'b1 && A2==1'b0")),
                        timing("B1", Some("!A1&A2"), Some("A1==1'b0 && A2==1'b1")),
                        timing("B1", Some("A1&A2"), Some("A1==1'b1 && A2==1'b1")),
                    ]);
                    t
                }),
            ],
        };
        let mut count = ConditionCount::default();
        check_cell(&cell(vec![timing("A1", None, None)]), &mut count).unwrap();
        assert_eq!(count, ConditionCount { cells: 1, plain_arcs: 2, state_arcs: 3, default_arcs: 1 });
        let e = error(&cell(vec![timing("A1", None, None), timing("A1", Some("!A2&B1"), Some("A2==1'b0 && B1==1'b1"))]));
        assert!(e.contains("related_pin A1") && e.contains("plain"), "{e}");
    }

    #[test]
    fn missing_file_fails() {
        eprintln!("conditions: a missing file and a file with no cell");
        let d = tempfile::tempdir().unwrap();
        assert!(check_library(&d.path().join("none.lib")).is_err());
        let p = d.path().join("empty.lib");
        std::fs::write(&p, "library (x) {\n}\n").unwrap();
        assert!(check_library(&p).is_err());
    }
}
