//! arcs: timing arcs and side states from a cell's output `function`.
//!
//! For an output and one related input, a side state is an assignment of the OTHER inputs
//! (in the cell's pin order) under which the output changes when the related pin changes,
//! i.e. f(rel=1) != f(rel=0). Under a state the sense is positive_unate if the output
//! follows the related pin, negative_unate if it follows its inverse. A pin with exactly one
//! state gets one plain arc; a pin with several gets one arc per state (`when`, `sdf_cond`,
//! Verilog `if`) plus a default arc whose sense is the states' common sense, or non_unate if
//! they differ.
//!
//! State order: binary count over the other inputs in pin order, the first pin most
//! significant, 0 before 1; only the states where the related pin controls the output are
//! kept. Example, a22oi_1 (pins A1 A2 B1 B2), related pin A1: A2&!B1&!B2, A2&!B1&B2,
//! A2&B1&!B2.
//!
//! `when`, `sdf_cond` and the Verilog `if` condition are all written from one `SideState`;
//! `truth_table_agree` and `check_when_sdf_cond` evaluate the written strings again, so a
//! writer that breaks what construction promised is caught.

use crate::liberty::TimingSense;
use crate::logic::{Expr, MAX_INPUTS, parse_liberty, parse_verilog};
use anyhow::{Context, Result, bail};
use std::collections::BTreeSet;

/// Values of the side inputs (all inputs but the related one), in the cell's pin order.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct SideState {
    pub values: Vec<(String, bool)>,
}

impl SideState {
    /// Liberty `when`: literals joined by `&`, e.g. "A2&!B1&!B2", "!B". A state with no side
    /// inputs (a one-input cell) is "1".
    pub fn when(&self) -> String {
        if self.values.is_empty() {
            return "1".into();
        }
        self.values
            .iter()
            .map(|(n, v)| if *v { n.clone() } else { format!("!{n}") })
            .collect::<Vec<_>>()
            .join("&")
    }

    /// Verilog `sdf_cond`: e.g. "A2==1'b1 && B1==1'b0 && B2==1'b0". A state with no side
    /// inputs is "1'b1".
    pub fn sdf_cond(&self) -> String {
        if self.values.is_empty() {
            return "1'b1".into();
        }
        self.values
            .iter()
            .map(|(n, v)| format!("{n}==1'b{}", *v as u8))
            .collect::<Vec<_>>()
            .join(" && ")
    }

    /// The condition of the specify path's `if (...)`: the same text as `sdf_cond`.
    pub fn verilog_if(&self) -> String {
        self.sdf_cond()
    }

    /// Value of one side input, `None` if the state does not name it.
    pub fn value(&self, pin: &str) -> Option<bool> {
        self.values.iter().find(|(n, _)| n == pin).map(|(_, v)| *v)
    }
}

/// The arcs from one related input to one output.
#[derive(Debug, Clone, PartialEq)]
pub struct PinArcs {
    pub output: String,
    pub related_pin: String,
    /// Side states in the order of the module docs, each with the sense under it.
    pub states: Vec<(SideState, TimingSense)>,
    /// Sense of the default (or only) arc.
    pub default_sense: TimingSense,
}

impl PinArcs {
    /// Exactly one state: one plain arc without `when` or `sdf_cond`.
    pub fn is_plain(&self) -> bool {
        self.states.len() == 1
    }
}

/// Assignment number `k` of `names`, first name most significant.
pub(crate) fn assignment(names: &[&str], k: usize) -> Vec<(String, bool)> {
    let n = names.len();
    names
        .iter()
        .enumerate()
        .map(|(j, name)| (name.to_string(), (k >> (n - 1 - j)) & 1 == 1))
        .collect()
}

fn check_pin_list(what: &str, pins: &[String]) -> Result<()> {
    if pins.len() > MAX_INPUTS {
        bail!(
            "{what}: {} inputs, more than the {MAX_INPUTS} this module enumerates",
            pins.len()
        );
    }
    let mut seen = BTreeSet::new();
    for p in pins {
        if p.is_empty() {
            bail!("{what}: empty pin name in the input list");
        }
        if !seen.insert(p.as_str()) {
            bail!("{what}: input `{p}` listed twice");
        }
    }
    Ok(())
}

/// The arcs to `output` from each input of `inputs` (the cell's input pins in pin order)
/// that controls it under some side state. An input that never controls the output yields
/// no `PinArcs`. A variable of `function` that is not among `inputs` is an error.
pub fn pin_arcs(output: &str, function: &Expr, inputs: &[String]) -> Result<Vec<PinArcs>> {
    check_pin_list(&format!("output {output}"), inputs)?;
    for v in function.vars() {
        if !inputs.contains(&v) {
            bail!(
                "output {output}: function names `{v}`, which is not among the inputs [{}]",
                inputs.join(", ")
            );
        }
    }
    let mut out = Vec::new();
    for (i, rel) in inputs.iter().enumerate() {
        let others: Vec<&str> = inputs
            .iter()
            .enumerate()
            .filter(|(j, _)| *j != i)
            .map(|(_, s)| s.as_str())
            .collect();
        let mut states = Vec::new();
        for k in 0..1usize << others.len() {
            let values = assignment(&others, k);
            let at = |r: bool| {
                function.eval(&|name: &str| {
                    if name == rel {
                        Some(r)
                    } else {
                        values.iter().find(|(n, _)| n == name).map(|(_, v)| *v)
                    }
                })
            };
            let (f0, f1) = (at(false)?, at(true)?);
            if f0 != f1 {
                let sense = if f1 {
                    TimingSense::PositiveUnate
                } else {
                    TimingSense::NegativeUnate
                };
                states.push((SideState { values }, sense));
            }
        }
        if states.is_empty() {
            continue;
        }
        let first = states[0].1;
        let default_sense = if states.iter().all(|(_, s)| *s == first) {
            first
        } else {
            TimingSense::NonUnate
        };
        out.push(PinArcs {
            output: output.to_string(),
            related_pin: rel.clone(),
            states,
            default_sense,
        });
    }
    Ok(out)
}

pub(crate) fn format_vector(bits: &[(String, bool)]) -> String {
    bits.iter()
        .map(|(n, v)| format!("{n}={}", *v as u8))
        .collect::<Vec<_>>()
        .join(" ")
}

/// Parses the state's `when` (Liberty), `sdf_cond` and `verilog_if` (Verilog) and evaluates
/// the three over every vector of the state's variables: they must agree on each vector, and
/// be true on the state's own vector only. The error names the first vector that fails.
pub fn truth_table_agree(state: &SideState) -> Result<()> {
    let names: Vec<&str> = state.values.iter().map(|(n, _)| n.as_str()).collect();
    let names_owned: Vec<String> = names.iter().map(|s| s.to_string()).collect();
    check_pin_list(&format!("state {}", state.when()), &names_owned)?;
    let when = parse_liberty(&state.when())?;
    let sdf = parse_verilog(&state.sdf_cond())?;
    let vif = parse_verilog(&state.verilog_if())?;
    for k in 0..1usize << names.len() {
        let vec = assignment(&names, k);
        let look = |s: &str| vec.iter().find(|(n, _)| n == s).map(|(_, v)| *v);
        let (a, b, c) = (when.eval(&look)?, sdf.eval(&look)?, vif.eval(&look)?);
        let own = vec == state.values;
        if a != b || a != c || a != own {
            bail!(
                "state {}: at {} when \"{}\" = {}, sdf_cond \"{}\" = {}, if \"{}\" = {}, \
                 expected {} for every one",
                state.when(),
                format_vector(&vec),
                state.when(),
                a as u8,
                state.sdf_cond(),
                b as u8,
                state.verilog_if(),
                c as u8,
                own as u8
            );
        }
    }
    Ok(())
}

/// Checks that the Liberty `when` and the Verilog `sdf_cond` of one arc (any spelling, e.g.
/// as the kit ships them) are the same function over `vars`. A garbled string, a variable
/// not in `vars`, or a vector where the two differ fails with the cell and pin named.
pub fn check_when_sdf_cond(
    cell: &str,
    pin: &str,
    when: &str,
    sdf_cond: &str,
    vars: &[String],
) -> Result<()> {
    let ctx = || format!("cell {cell}, pin {pin}");
    check_pin_list(&ctx(), vars)?;
    let w = parse_liberty(when).with_context(|| format!("{}: when", ctx()))?;
    let s = parse_verilog(sdf_cond).with_context(|| format!("{}: sdf_cond", ctx()))?;
    for (label, text, e) in [("when", when, &w), ("sdf_cond", sdf_cond, &s)] {
        if let Some(v) = e.vars().into_iter().find(|v| !vars.contains(v)) {
            bail!(
                "{}: {label} \"{text}\" names `{v}`, which is not among [{}]",
                ctx(),
                vars.join(", ")
            );
        }
    }
    let names: Vec<&str> = vars.iter().map(|s| s.as_str()).collect();
    for k in 0..1usize << names.len() {
        let vec = assignment(&names, k);
        let look = |s: &str| vec.iter().find(|(n, _)| n == s).map(|(_, v)| *v);
        let (a, b) = (w.eval(&look)?, s.eval(&look)?);
        if a != b {
            bail!(
                "{}: when \"{when}\" = {} but sdf_cond \"{sdf_cond}\" = {} at {}",
                ctx(),
                a as u8,
                b as u8,
                format_vector(&vec)
            );
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use TimingSense::{NegativeUnate as Neg, NonUnate as Non, PositiveUnate as Pos};

    /// The six cells' output pin, function and input pins, copied from the kit's
    /// sg13g2_stdcell_typ_1p20V_25C.lib (`kit_strings_match` re-reads them from the kit).
    const CELLS: &[(&str, &str, &str, &[&str])] = &[
        ("xor2_1", "X", "(A^B)", &["A", "B"]),
        ("mux2_1", "X", "(!S*A0)+(S*A1)", &["A0", "A1", "S"]),
        (
            "a22oi_1",
            "Y",
            "!((A1*A2)+(B1*B2))",
            &["A1", "A2", "B1", "B2"],
        ),
        ("o21ai_1", "Y", "!((A1+A2)*B1)", &["A1", "A2", "B1"]),
        ("nand3b_1", "Y", "!(!A_N*B*C)", &["A_N", "B", "C"]),
        ("buf_8", "X", "A", &["A"]),
    ];

    fn strings(v: &[&str]) -> Vec<String> {
        v.iter().map(|s| s.to_string()).collect()
    }

    fn arcs_of(cell: &str) -> Vec<PinArcs> {
        let (_, out, f, ins) = CELLS.iter().find(|c| c.0 == cell).unwrap();
        pin_arcs(out, &parse_liberty(f).unwrap(), &strings(ins)).unwrap()
    }

    fn pin<'a>(arcs: &'a [PinArcs], rel: &str) -> &'a PinArcs {
        arcs.iter()
            .find(|a| a.related_pin == rel)
            .unwrap_or_else(|| panic!("no arcs for {rel}"))
    }

    /// (when, sense) of each state, in the order produced.
    fn listed(p: &PinArcs) -> Vec<(String, TimingSense)> {
        p.states.iter().map(|(s, t)| (s.when(), *t)).collect()
    }

    /// The plan's row (its spelling, any order) against the states: same count, and each
    /// plan entry matches one state by truth table and sense.
    fn assert_plan_row(p: &PinArcs, plan: &[(&str, TimingSense)]) {
        assert_eq!(
            p.states.len(),
            plan.len(),
            "{}: {:?}",
            p.related_pin,
            listed(p)
        );
        let names: Vec<&str> = p.states[0]
            .0
            .values
            .iter()
            .map(|(n, _)| n.as_str())
            .collect();
        let table = |e: &Expr| -> Vec<bool> {
            (0..1usize << names.len())
                .map(|k| {
                    let vec = assignment(&names, k);
                    e.eval(&|s: &str| vec.iter().find(|(n, _)| n == s).map(|(_, v)| *v))
                        .unwrap()
                })
                .collect()
        };
        for (w, sense) in plan {
            let want = table(&parse_liberty(w).unwrap());
            let hit = p
                .states
                .iter()
                .filter(|(s, t)| t == sense && table(&parse_liberty(&s.when()).unwrap()) == want)
                .count();
            assert_eq!(
                hit,
                1,
                "{}: plan state {w} {sense:?} in {:?}",
                p.related_pin,
                listed(p)
            );
        }
    }

    #[test]
    fn xor2_1_a() {
        let arcs = arcs_of("xor2_1");
        let a = pin(&arcs, "A");
        assert_eq!(listed(a), [("!B".to_string(), Pos), ("B".to_string(), Neg)]);
        assert_eq!(a.default_sense, Non);
        assert!(!a.is_plain());
        assert_eq!(pin(&arcs, "B").default_sense, Non);
    }

    #[test]
    fn mux2_1_a0_and_s() {
        let arcs = arcs_of("mux2_1");
        let a0 = pin(&arcs, "A0");
        // Plan: !S&!A1, !S&A1 (positive). The rule writes literals in pin order (A1, S).
        assert_eq!(
            listed(a0),
            [("!A1&!S".to_string(), Pos), ("A1&!S".to_string(), Pos)]
        );
        assert_plan_row(a0, &[("!S&!A1", Pos), ("!S&A1", Pos)]);
        assert_eq!(a0.default_sense, Pos);
        let a1 = pin(&arcs, "A1");
        assert_eq!(
            listed(a1),
            [("!A0&S".to_string(), Pos), ("A0&S".to_string(), Pos)]
        );
        let s = pin(&arcs, "S");
        // Binary order puts !A0&A1 (01) before A0&!A1 (10); the plan lists them the other way.
        assert_eq!(
            listed(s),
            [("!A0&A1".to_string(), Pos), ("A0&!A1".to_string(), Neg)]
        );
        assert_plan_row(s, &[("A0&!A1", Neg), ("!A0&A1", Pos)]);
        assert_eq!(s.default_sense, Non);
    }

    #[test]
    fn a22oi_1_a1() {
        let arcs = arcs_of("a22oi_1");
        let a1 = pin(&arcs, "A1");
        assert_eq!(
            listed(a1),
            [
                ("A2&!B1&!B2".to_string(), Neg),
                ("A2&!B1&B2".to_string(), Neg),
                ("A2&B1&!B2".to_string(), Neg)
            ]
        );
        assert_plan_row(
            a1,
            &[("A2&!B1&!B2", Neg), ("A2&B1&!B2", Neg), ("A2&!B1&B2", Neg)],
        );
        assert_eq!(a1.default_sense, Neg);
        assert_eq!(arcs.len(), 4);
        // The other spelling of the brief gives the same arcs.
        let alt = pin_arcs(
            "Y",
            &parse_liberty("!(A1&A2|B1&B2)").unwrap(),
            &strings(&["A1", "A2", "B1", "B2"]),
        )
        .unwrap();
        assert_eq!(alt, arcs);
    }

    #[test]
    fn o21ai_1_pins() {
        let arcs = arcs_of("o21ai_1");
        let b1 = pin(&arcs, "B1");
        assert_eq!(
            listed(b1),
            [
                ("!A1&A2".to_string(), Neg),
                ("A1&!A2".to_string(), Neg),
                ("A1&A2".to_string(), Neg)
            ]
        );
        assert_plan_row(b1, &[("A1&!A2", Neg), ("!A1&A2", Neg), ("A1&A2", Neg)]);
        assert_eq!(b1.default_sense, Neg);
        for rel in ["A1", "A2"] {
            let p = pin(&arcs, rel);
            assert!(p.is_plain(), "{rel}: {:?}", listed(p));
            assert_eq!(p.default_sense, Neg);
        }
        assert_eq!(listed(pin(&arcs, "A1")), [("!A2&B1".to_string(), Neg)]);
    }

    #[test]
    fn nand3b_1_pins() {
        let arcs = arcs_of("nand3b_1");
        assert_eq!(arcs.len(), 3);
        for (rel, sense) in [("A_N", Pos), ("B", Neg), ("C", Neg)] {
            let p = pin(&arcs, rel);
            assert!(p.is_plain(), "{rel}: {:?}", listed(p));
            assert_eq!((p.states[0].1, p.default_sense), (sense, sense), "{rel}");
        }
        assert_eq!(listed(pin(&arcs, "A_N")), [("B&C".to_string(), Pos)]);
    }

    #[test]
    fn buf_8_a() {
        let arcs = arcs_of("buf_8");
        assert_eq!(arcs.len(), 1);
        assert!(arcs[0].is_plain());
        assert_eq!(arcs[0].default_sense, Pos);
        let st = &arcs[0].states[0].0;
        assert!(st.values.is_empty());
        assert_eq!(
            (st.when(), st.sdf_cond()),
            ("1".to_string(), "1'b1".to_string())
        );
    }

    #[test]
    fn condition_texts() {
        let st = SideState {
            values: vec![
                ("A2".into(), true),
                ("B1".into(), false),
                ("B2".into(), false),
            ],
        };
        assert_eq!(st.when(), "A2&!B1&!B2");
        assert_eq!(st.sdf_cond(), "A2==1'b1 && B1==1'b0 && B2==1'b0");
        assert_eq!(st.verilog_if(), st.sdf_cond());
        assert_eq!(st.value("B1"), Some(false));
        assert_eq!(st.value("S"), None);
        let b = SideState {
            values: vec![("B".into(), false)],
        };
        assert_eq!(b.when(), "!B");
        assert_eq!(b.sdf_cond(), "B==1'b0");
    }

    #[test]
    fn truth_tables_agree_for_every_state_of_the_six_cells() {
        let mut n = 0;
        for (cell, ..) in CELLS {
            for p in arcs_of(cell) {
                for (st, _) in &p.states {
                    truth_table_agree(st)
                        .unwrap_or_else(|e| panic!("{cell} {}: {e:#}", p.related_pin));
                    n += 1;
                }
            }
        }
        // xor2 4, mux2 6, a22oi 12, o21ai 5, nand3b 3, buf 1
        assert_eq!(n, 31);
    }

    #[test]
    fn function_names_unknown_pin_fails() {
        let f = parse_liberty("!(A*B*C)").unwrap();
        let err = pin_arcs("Y", &f, &strings(&["A", "B"]))
            .unwrap_err()
            .to_string();
        assert!(err.contains("`C`") && err.contains("output Y"), "{err}");
    }

    #[test]
    fn input_that_never_controls_gets_no_arcs() {
        let f = parse_liberty("A*B").unwrap();
        let arcs = pin_arcs("X", &f, &strings(&["A", "B", "C"])).unwrap();
        let rels: Vec<&str> = arcs.iter().map(|a| a.related_pin.as_str()).collect();
        assert_eq!(rels, ["A", "B"]);
        // A constant function: no arcs at all.
        assert!(
            pin_arcs("X", &parse_liberty("1").unwrap(), &strings(&["A"]))
                .unwrap()
                .is_empty()
        );
    }

    #[test]
    fn default_sense_both_orders() {
        // positive state first, then negative; and negative first, then positive.
        let s = |f: &str| {
            pin_arcs("X", &parse_liberty(f).unwrap(), &strings(&["A", "B"])).unwrap()[0].clone()
        };
        let pn = s("A^B");
        assert_eq!(
            (pn.states[0].1, pn.states[1].1, pn.default_sense),
            (Pos, Neg, Non)
        );
        let np = s("!(A^B)");
        assert_eq!(
            (np.states[0].1, np.states[1].1, np.default_sense),
            (Neg, Pos, Non)
        );
    }

    #[test]
    fn input_count_limit_and_duplicates() {
        let names = |n: usize| (0..n).map(|i| format!("I{i}")).collect::<Vec<_>>();
        let and_of = |n: usize| parse_liberty(&names(n).join("*")).unwrap();
        let ok = pin_arcs("X", &and_of(MAX_INPUTS), &names(MAX_INPUTS)).unwrap();
        assert_eq!(ok.len(), MAX_INPUTS);
        assert!(ok.iter().all(|p| p.is_plain()));
        let err = pin_arcs("X", &and_of(MAX_INPUTS + 1), &names(MAX_INPUTS + 1)).unwrap_err();
        assert!(err.to_string().contains("more than"), "{err}");
        let err = pin_arcs("X", &and_of(2), &strings(&["I0", "I1", "I0"])).unwrap_err();
        assert!(err.to_string().contains("`I0` listed twice"), "{err}");
    }

    #[test]
    fn broken_writer_caught_by_truth_table_agree() {
        // A state whose name cannot be written as an identifier makes garbled text.
        let st = SideState {
            values: vec![("A-1".into(), true)],
        };
        assert!(truth_table_agree(&st).is_err());
    }

    #[test]
    fn check_when_sdf_cond_kit_and_plan_spellings() {
        let v = |s: &[&str]| strings(s);
        // The kit's spellings (o21ai_1 B1, mux2_1 S, xor2_1 A).
        check_when_sdf_cond(
            "o21ai_1",
            "B1",
            "(!A1 * A2)",
            "(A1 == 1'b0 && A2 == 1'b1)",
            &v(&["A1", "A2"]),
        )
        .unwrap();
        check_when_sdf_cond(
            "mux2_1",
            "S",
            "(A0 * !A1)",
            "A0 == 1'b1 && A1 == 1'b0",
            &v(&["A0", "A1"]),
        )
        .unwrap();
        check_when_sdf_cond("xor2_1", "A", "!B", "(B == 1'b0)", &v(&["B"])).unwrap();
        check_when_sdf_cond(
            "mux2_1",
            "A0",
            "!S&!A1",
            "S==1'b0 && A1==1'b0",
            &v(&["A1", "S"]),
        )
        .unwrap();
    }

    #[test]
    fn negated_sdf_cond_fails_naming_cell_and_pin() {
        let err = check_when_sdf_cond(
            "mux2_1",
            "A0",
            "!S&!A1",
            "S==1'b1 && A1==1'b0",
            &strings(&["A1", "S"]),
        )
        .unwrap_err()
        .to_string();
        assert!(err.contains("cell mux2_1, pin A0"), "{err}");
        assert!(err.contains("A1=0 S=0"), "{err}");
    }

    #[test]
    fn garbled_or_foreign_condition_fails_naming_cell_and_pin() {
        let vars = strings(&["A1", "S"]);
        for (w, s, hint) in [
            ("!S&(!A1", "S==1'b0 && A1==1'b0", "when"),
            ("!S&!A1", "S==1'b0 &&", "sdf_cond"),
            ("", "S==1'b0", "when"),
            ("!S&!A1&B", "S==1'b0 && A1==1'b0", "`B`"),
            ("!S&!A1", "S==1'b0 && A1==1'b0 && B==1'b1", "`B`"),
        ] {
            let err = check_when_sdf_cond("mux2_1", "A0", w, s, &vars).unwrap_err();
            let msg = format!("{err:#}");
            assert!(
                msg.contains("cell mux2_1, pin A0") && msg.contains(hint),
                "{w:?} {s:?}: {msg}"
            );
        }
    }

    /// The copied function strings and pin orders equal the kit's. Reads the kit's Liberty
    /// under PDK_ROOT (default /opt/pdk); fails if the file is missing.
    #[test]
    fn kit_strings_match() {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        let path = format!(
            "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
        );
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
        let lines: Vec<&str> = text.lines().map(str::trim).collect();
        for (cell, out, function, inputs) in CELLS {
            let head = format!("cell (sg13g2_{cell})");
            let start = lines
                .iter()
                .position(|l| l.starts_with(&head))
                .unwrap_or_else(|| panic!("{path}: no {head}"));
            let mut current = String::new();
            let mut ins = Vec::new();
            let mut func = None;
            for l in &lines[start + 1..] {
                if l.starts_with("cell (") {
                    break;
                }
                if let Some(rest) = l.strip_prefix("pin (") {
                    current = rest.split(')').next().unwrap().to_string();
                } else if l.starts_with("direction") && l.contains("input") {
                    ins.push(current.clone());
                } else if let Some(rest) = l.strip_prefix("function :")
                    && current == *out
                {
                    func = Some(
                        rest.trim()
                            .trim_end_matches(';')
                            .trim()
                            .trim_matches('"')
                            .to_string(),
                    );
                }
            }
            assert_eq!(func.as_deref(), Some(*function), "{cell} {out}");
            assert_eq!(ins, strings(inputs), "{cell}");
        }
    }
}
