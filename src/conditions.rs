//! State conditions of a written library

use crate::arcs;
use crate::liberty::{self, Direction, KitCell, KitTiming};
use crate::logic::{Expr, parse_liberty, parse_verilog};
use crate::verilog;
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

/// What `check_models` found in the models of one library.
#[derive(Debug, Default, PartialEq)]
pub struct ModelCount {
    pub models: usize,
    pub if_paths: usize,
    pub ifnone_paths: usize,
    pub plain_paths: usize,
}

/// An arc of the library, as a specify path must stand for it.
enum ArcKind {
    /// A state arc: its `when` and `sdf_cond`.
    State(Expr, Expr),
    Default,
    Plain,
}

struct ModelArc {
    output: String,
    related_pin: String,
    kind: ArcKind,
    what: String,
    /// Line of the path that stands for the arc.
    path: Option<usize>,
}

/// The arcs of every output of `cell`, each a state, default or plain arc.
fn model_arcs(cell: &KitCell) -> Result<Vec<ModelArc>> {
    let mut arcs = Vec::new();
    for out in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
        let f = out.function.as_deref().ok_or_else(|| anyhow!("cell {}, pin {}: no function", cell.name, out.name))?;
        let function = parse_liberty(f).with_context(|| format!("cell {}, pin {}: function", cell.name, out.name))?;
        for t in &out.timings {
            let conditional = |t: &KitTiming| t.when.is_some() || t.sdf_cond.is_some();
            let (kind, what) = if conditional(t) {
                let state = check_state(cell, &out.name, &function, t)?;
                let (when, sdf_cond) = (t.when.as_deref().unwrap_or(""), t.sdf_cond.as_deref().unwrap_or(""));
                let kind = ArcKind::State(parse_liberty(when)?, parse_verilog(sdf_cond)?);
                (kind, format!("state {} (when \"{when}\", sdf_cond \"{sdf_cond}\")", arcs::format_vector(&state)))
            } else if out.timings.iter().any(|u| u.related_pin == t.related_pin && conditional(u)) {
                (ArcKind::Default, "default arc".to_string())
            } else {
                (ArcKind::Plain, "plain arc".to_string())
            };
            arcs.push(ModelArc { output: out.name.clone(), related_pin: t.related_pin.clone(), kind, what, path: None });
        }
    }
    Ok(arcs)
}

/// Checks the specify block of one model file against the cell's arcs: each state arc has
/// one `if` path whose condition agrees with its `when` and `sdf_cond` over the whole truth
/// table of the side inputs, each default arc one `ifnone` path, each plain arc one plain
/// path; no path stands for no arc, and every specparam a path names is declared.
pub fn check_model(cell: &KitCell, model: &Path, count: &mut ModelCount) -> Result<()> {
    let spec = verilog::read_specify(model)?;
    let file = &spec.file;
    let (module, line) = &spec.module;
    if *module != cell.name {
        bail!("{file}:{line}: module {module}, expected {}", cell.name);
    }

    // declared specparams
    let mut declared: BTreeSet<&str> = BTreeSet::new();
    for (name, _, line) in &spec.specparams {
        if !declared.insert(name) {
            bail!("{file}:{line}: specparam {name} declared twice");
        }
    }
    for p in &spec.paths {
        for name in [&p.rise, &p.fall] {
            if !declared.contains(name.as_str()) {
                bail!("{file}:{}: specparam {name} is not declared", p.line);
            }
        }
    }

    // each path against the arcs
    let mut arcs = model_arcs(cell).with_context(|| file.clone())?;
    for p in &spec.paths {
        let at = format!("{file}:{}: ({} => {})", p.line, p.related_pin, p.output);
        let side = side_inputs(cell, &p.related_pin);
        let found = match &p.kind {
            verilog::PathKind::If(c) => {
                let e = parse_verilog(c).with_context(|| format!("{at}: if"))?;
                if let Some(v) = e.vars().into_iter().find(|v| !side.contains(v)) {
                    bail!("{at}: if ({c}) names {v}, which is not a side input of [{}]", side.join(", "));
                }
                let mut found = None;
                for (k, a) in arcs.iter().enumerate() {
                    let ArcKind::State(when, sdf_cond) = &a.kind else { continue };
                    if a.related_pin != p.related_pin || a.output != p.output {
                        continue;
                    }
                    let mut agree = true;
                    for v in vectors(&side) {
                        let value = eval_at(&e, &v, None)?;
                        agree &= value == eval_at(when, &v, None)? && value == eval_at(sdf_cond, &v, None)?;
                    }
                    if agree {
                        found = Some(k);
                    }
                }
                let Some(k) = found else {
                    let true_on: Vec<String> = vectors(&side)
                        .into_iter()
                        .filter(|v| eval_at(&e, v, None).unwrap_or(false))
                        .map(|v| arcs::format_vector(&v))
                        .collect();
                    bail!(
                        "{at}: if ({c}) is true at [{}], which agrees with the when and sdf_cond of no arc of cell {}, pin {}",
                        true_on.join("; "),
                        cell.name,
                        p.output
                    );
                };
                count.if_paths += 1;
                k
            }
            verilog::PathKind::IfNone => {
                let k = arcs
                    .iter()
                    .position(|a| matches!(a.kind, ArcKind::Default) && a.related_pin == p.related_pin && a.output == p.output)
                    .ok_or_else(|| anyhow!("{at}: ifnone path, but cell {} has no default arc from {} to {}", cell.name, p.related_pin, p.output))?;
                count.ifnone_paths += 1;
                k
            }
            verilog::PathKind::Plain => {
                let k = arcs
                    .iter()
                    .position(|a| matches!(a.kind, ArcKind::Plain) && a.related_pin == p.related_pin && a.output == p.output)
                    .ok_or_else(|| anyhow!("{at}: plain path, but cell {} has no plain arc from {} to {}", cell.name, p.related_pin, p.output))?;
                count.plain_paths += 1;
                k
            }
        };
        if let Some(first) = arcs[found].path {
            bail!("{at}: a second path for the {} (the first at line {first})", arcs[found].what);
        }
        arcs[found].path = Some(p.line);
    }

    // each arc has its path
    if let Some(a) = arcs.iter().find(|a| a.path.is_none()) {
        let path = match a.kind {
            ArcKind::State(..) => "if",
            ArcKind::Default => "ifnone",
            ArcKind::Plain => "plain",
        };
        bail!("{file}: cell {}, pin {}, related_pin {}: no {path} path for the {}", cell.name, a.output, a.related_pin, a.what);
    }
    count.models += 1;
    Ok(())
}

/// Checks `dir/<cell>.v` of every cell of a Liberty file with `check_model`.
pub fn check_models(library: &Path, dir: &Path) -> Result<ModelCount> {
    let lib = liberty::read::read_every_cell(library)?;
    if lib.cells.is_empty() {
        bail!("{}: no cell", library.display());
    }
    let mut count = ModelCount::default();
    for cell in &lib.cells {
        let model = dir.join(format!("{}.v", cell.name));
        if !model.is_file() {
            bail!("{}: cell {}: no model {}", library.display(), cell.name, model.display());
        }
        check_model(cell, &model, &mut count).with_context(|| format!("{}: cell {}", library.display(), cell.name))?;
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

    fn sample() -> std::path::PathBuf {
        std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("lib/vicorner_sg13g2_typ_1p20V_25C.lib")
    }

    /// Models written from the committed sample into a temporary folder.
    fn models() -> tempfile::TempDir {
        let d = tempfile::tempdir().unwrap();
        verilog::write_models(&sample(), d.path()).unwrap();
        d
    }

    /// Replaces the one line of `cell`'s model that contains `from` by `to`; returns the
    /// model's path and that line's number.
    fn edit(dir: &Path, cell: &str, from: &str, to: &str) -> (String, usize) {
        let path = dir.join(format!("{cell}.v"));
        let text = std::fs::read_to_string(&path).unwrap();
        let hits: Vec<usize> = text.lines().enumerate().filter(|(_, l)| l.contains(from)).map(|(k, _)| k + 1).collect();
        assert_eq!(hits.len(), 1, "{from} in {cell}.v");
        let lines: Vec<String> = text.lines().map(|l| if l.contains(from) { l.replace(from, to) } else { l.to_string() }).collect();
        std::fs::write(&path, lines.join("\n") + "\n").unwrap();
        (path.display().to_string(), hits[0])
    }

    fn model_error(dir: &Path) -> String {
        format!("{:#}", check_models(&sample(), dir).expect_err("models must be refused"))
    }

    #[test]
    fn models_of_the_sample_agree_with_every_arc() {
        println!("conditions: models written from the committed sample against its six cells");
        let d = models();
        let lib = liberty::read::read_every_cell(&sample()).unwrap();
        for cell in &lib.cells {
            let mut c = ModelCount::default();
            check_model(cell, &d.path().join(format!("{}.v", cell.name)), &mut c).unwrap();
            println!(
                "conditions: {}: {} if paths agree with when and sdf_cond over the truth table, {} ifnone, {} plain",
                cell.name, c.if_paths, c.ifnone_paths, c.plain_paths
            );
            let mut arcs = ConditionCount::default();
            check_cell(cell, &mut arcs).unwrap();
            assert_eq!((c.if_paths, c.ifnone_paths, c.plain_paths), (arcs.state_arcs, arcs.default_arcs, arcs.plain_arcs), "{}", cell.name);
            if ["sg13g2_nand3b_1", "sg13g2_buf_8"].contains(&cell.name.as_str()) {
                let text = std::fs::read_to_string(d.path().join(format!("{}.v", cell.name))).unwrap();
                assert!(c.if_paths == 0 && c.ifnone_paths == 0 && !text.contains("if (") && !text.contains("ifnone"), "{text}");
            }
        }
        let c = check_models(&sample(), d.path()).unwrap();
        assert_eq!(c, ModelCount { models: 6, if_paths: 25, ifnone_paths: 10, plain_paths: 6 });
    }

    #[test]
    fn negated_if_fails_naming_file_and_line() {
        println!("conditions: a negated if on mux2_1 A0 under A1=0 S=0");
        let d = models();
        let (file, line) = edit(d.path(), "sg13g2_mux2_1", "if (A1==1'b0 && S==1'b0)", "if (!(A1==1'b0 && S==1'b0))");
        let e = model_error(d.path());
        println!("conditions: {e}");
        assert!(e.contains(&format!("{file}:{line}:")) && e.contains("no arc of cell sg13g2_mux2_1, pin X"), "{e}");
    }

    #[test]
    fn if_with_one_literal_off_fails() {
        println!("conditions: an if true on the state and one more vector, an if naming the related pin");
        let d = models();
        let (file, line) = edit(d.path(), "sg13g2_a22oi_1", "if (A2==1'b1 && B1==1'b0 && B2==1'b0)", "if (A2==1'b1 && B1==1'b0)");
        let e = model_error(d.path());
        assert!(e.contains(&format!("{file}:{line}:")) && e.contains("A2=1 B1=0 B2=0; A2=1 B1=0 B2=1"), "{e}");

        let d = models();
        let (file, line) = edit(d.path(), "sg13g2_xor2_1", "if (B==1'b0) (A => X)", "if (B==1'b0 && A==1'b1) (A => X)");
        let e = model_error(d.path());
        assert!(e.contains(&format!("{file}:{line}:")) && e.contains("names A, which is not a side input"), "{e}");
    }

    #[test]
    fn missing_ifnone_fails_naming_cell_and_pin() {
        println!("conditions: the ifnone of o21ai_1 B1 removed");
        let d = models();
        edit(d.path(), "sg13g2_o21ai_1", "ifnone (B1 => Y)", "// removed");
        let e = model_error(d.path());
        println!("conditions: {e}");
        assert!(e.contains("cell sg13g2_o21ai_1, pin Y, related_pin B1: no ifnone path for the default arc"), "{e}");
    }

    #[test]
    fn missing_if_and_plain_paths_fail() {
        println!("conditions: an if path of xor2_1 and the plain path of buf_8 removed");
        let d = models();
        edit(d.path(), "sg13g2_xor2_1", "if (A==1'b1) (B => X)", "// removed");
        let e = model_error(d.path());
        assert!(e.contains("cell sg13g2_xor2_1, pin X, related_pin B: no if path for the state A=1"), "{e}");
        let d = models();
        edit(d.path(), "sg13g2_buf_8", "(A => X) =", "// removed");
        let e = model_error(d.path());
        assert!(e.contains("cell sg13g2_buf_8, pin X, related_pin A: no plain path for the plain arc"), "{e}");
    }

    #[test]
    fn extra_paths_fail_naming_file_and_line() {
        println!("conditions: a second if for one state, a plain path beside an ifnone, an ifnone beside a plain path, a path of no arc");
        let extra = |cell: &str, after: &str, added: &str| {
            let d = models();
            let (file, line) = edit(d.path(), cell, after, &format!("{after}\n    {added}"));
            let e = model_error(d.path());
            println!("conditions: {e}");
            assert!(e.contains(&format!("{file}:{}:", line + 1)), "{e}");
            e
        };
        let e = extra(
            "sg13g2_mux2_1",
            "ifnone (S => X) = (tplh_S_X, tphl_S_X);",
            "if (A0==1'b1 && A1==1'b0) (S => X) = (tplh_S_X, tphl_S_X);",
        );
        assert!(e.contains("a second path for the state A0=1 A1=0"), "{e}");
        let e = extra("sg13g2_xor2_1", "ifnone (A => X) = (tplh_A_X, tphl_A_X);", "(A => X) = (tplh_A_X, tphl_A_X);");
        assert!(e.contains("no plain arc from A to X"), "{e}");
        let e = extra("sg13g2_nand3b_1", "(C => Y) = (tplh_C_Y, tphl_C_Y);", "ifnone (C => Y) = (tplh_C_Y, tphl_C_Y);");
        assert!(e.contains("no default arc from C to Y"), "{e}");
        let e = extra("sg13g2_buf_8", "(A => X) = (tplh_A_X, tphl_A_X);", "(A => X) = (tplh_A_X, tphl_A_X);");
        assert!(e.contains("a second path for the plain arc"), "{e}");
        let e = extra("sg13g2_buf_8", "(A => X) = (tplh_A_X, tphl_A_X);", "(X => A) = (tplh_A_X, tphl_A_X);");
        assert!(e.contains("no plain arc from X to A"), "{e}");
    }

    #[test]
    fn undeclared_specparam_fails_naming_file_and_line() {
        println!("conditions: a path naming a specparam that is not declared, one declared twice");
        let d = models();
        let (file, line) = edit(d.path(), "sg13g2_a22oi_1", "ifnone (B2 => Y) = (tplh_B2_Y,", "ifnone (B2 => Y) = (tplh_B2_Z,");
        let e = model_error(d.path());
        println!("conditions: {e}");
        assert!(e.contains(&format!("{file}:{line}: specparam tplh_B2_Z is not declared")), "{e}");

        let d = models();
        let (file, line) = edit(d.path(), "sg13g2_a22oi_1", "specparam tphl_B2_Y =", "specparam tplh_B2_Y =");
        let e = model_error(d.path());
        assert!(e.contains(&format!("{file}:{line}: specparam tplh_B2_Y declared twice")), "{e}");
    }

    #[test]
    fn missing_or_garbled_model_fails() {
        println!("conditions: a missing model file, a garbled specify line, a model of another module");
        let d = models();
        std::fs::remove_file(d.path().join("sg13g2_xor2_1.v")).unwrap();
        let e = model_error(d.path());
        println!("conditions: {e}");
        assert!(e.contains("cell sg13g2_xor2_1: no model") && e.contains("sg13g2_xor2_1.v"), "{e}");

        let d = models();
        let (file, line) = edit(d.path(), "sg13g2_o21ai_1", "(A2 => Y) = (tplh_A2_Y, tphl_A2_Y);", "(A2 => Y) = (tplh_A2_Y tphl_A2_Y);");
        let e = model_error(d.path());
        println!("conditions: {e}");
        assert!(e.contains(&format!("{file}:{line}:")), "{e}");

        let d = models();
        let (file, line) = edit(d.path(), "sg13g2_buf_8", "module sg13g2_buf_8 ", "module nokit_buf_8 ");
        let e = model_error(d.path());
        assert!(e.contains(&format!("{file}:{line}: module nokit_buf_8, expected sg13g2_buf_8")), "{e}");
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
