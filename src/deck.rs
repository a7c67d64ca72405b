//! Deck templates -> text. A template is plain SPICE with `{name}` placeholders (lower-case
//! letters, digits and `_`). Every placeholder must be given a value and every value must be
//! used; the rendered text is what is hashed for the cache and left in a failed run's folder.

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::Path;

/// Renders `template` with `values`. `{` followed by anything that is not a placeholder name
/// and `}` is an error, so SPICE's own brace expressions cannot slip through unrendered.
pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len() + 256);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(open) = rest.find('{') {
        out.push_str(&rest[..open]);
        let after = &rest[open + 1..];
        let close = after.find('}').with_context(|| format!("unclosed '{{' in deck template near: {}", snippet(after)))?;
        let name = &after[..close];
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
            bail!("bad placeholder {{{name}}} in deck template");
        }
        let v = values.get(name).with_context(|| format!("deck template placeholder {{{name}}} has no value"))?;
        out.push_str(v);
        used.insert(name);
        rest = &after[close + 1..];
    }
    out.push_str(rest);
    for k in values.keys() {
        if !used.contains(k) {
            bail!("value for {{{k}}} given but the deck template has no such placeholder");
        }
    }
    Ok(out)
}

fn snippet(s: &str) -> String {
    s.chars().take(30).collect()
}

/// Reads a template file, naming it on error.
pub fn load_template(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read deck template {}", path.display()))
}


/// An arc bench to render: the cell, its subcircuit ports in order, the related and output
/// pins, the side state (other inputs and their levels) and the kit section of the process.
pub struct ArcDeckSpec<'a> {
    pub cell: &'a str,
    pub ports: &'a [String],
    pub related_pin: &'a str,
    pub output_pin: &'a str,
    pub side: &'a [(String, bool)],
    /// Output edge on the related pin's rise.
    pub out_edge_on_rise: crate::measure::Edge,
    /// Section of cornerMOSlv.lib, e.g. mos_tt.
    pub section: &'a str,
    pub netlist: &'a Path,
}

/// Supply written into a rendered deck; every point sets its own with `alter`.
pub const INITIAL_VDD: &str = "1.2";

/// Node name of a pin in the benches: the pin name in lower case.
pub fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

/// Renders decks/arc.sp for one arc and side state, and says how the worker drives it.
pub fn arc_deck(template: &str, a: &ArcDeckSpec) -> Result<(String, crate::worker::ArcBench)> {
    let mut side_lines = Vec::new();
    let mut side = Vec::new();
    for (pin, high) in a.side {
        if !a.ports.iter().any(|p| p == pin) {
            bail!("{}: side pin {pin} is not a port of the subcircuit", a.cell);
        }
        let src = format!("vs_{}", node(pin));
        side_lines.push(format!("{} {} 0 {}", src.to_ascii_uppercase(), node(pin), if *high { INITIAL_VDD } else { "0" }));
        side.push((src, *high));
    }
    for pin in [a.related_pin, a.output_pin] {
        if !a.ports.iter().any(|p| p == pin) {
            bail!("{}: pin {pin} is not a port of the subcircuit", a.cell);
        }
    }
    let state = if a.side.is_empty() {
        "(none)".to_string()
    } else {
        a.side.iter().map(|(p, h)| format!("{p}={}", *h as u8)).collect::<Vec<_>>().join(" ")
    };
    let ports: Vec<String> = a.ports.iter().map(|p| node(p)).collect();
    let mut v: BTreeMap<&str, String> = BTreeMap::new();
    v.insert("cell", a.cell.to_string());
    v.insert("related_pin", a.related_pin.to_string());
    v.insert("output_pin", a.output_pin.to_string());
    v.insert("state", state);
    v.insert("section", a.section.to_string());
    v.insert("netlist", a.netlist.to_string_lossy().into_owned());
    v.insert("vdd", INITIAL_VDD.to_string());
    v.insert("related_node", node(a.related_pin));
    v.insert("side_sources", side_lines.join("\n"));
    v.insert("ports", ports.join(" "));
    v.insert("output_node", node(a.output_pin));
    v.insert("load_f", "1e-15".to_string());
    let text = render(template, &v)?;
    let bench = crate::worker::ArcBench {
        input_node: node(a.related_pin),
        output_node: node(a.output_pin),
        side,
        out_edge_on_rise: a.out_edge_on_rise,
    };
    Ok((text, bench))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn vals(kv: &[(&'static str, &str)]) -> BTreeMap<&'static str, String> {
        kv.iter().map(|(k, v)| (*k, v.to_string())).collect()
    }

    #[test]
    fn renders_every_placeholder() {
        let t = "VDD vdd 0 {vdd}\nX1 {ports} {cell}\n";
        let r = render(t, &vals(&[("vdd", "1.2"), ("ports", "y a vdd vss"), ("cell", "sg13g2_buf_8")])).unwrap();
        assert_eq!(r, "VDD vdd 0 1.2\nX1 y a vdd vss sg13g2_buf_8\n");
    }

    #[test]
    fn missing_unused_and_bad_placeholders_fail() {
        assert!(render("{vdd} {cell}", &vals(&[("vdd", "1")])).is_err());
        assert!(render("{vdd}", &vals(&[("vdd", "1"), ("cell", "x")])).is_err());
        assert!(render("{0.05n+1n}", &vals(&[])).is_err());
        assert!(render("{vdd", &vals(&[("vdd", "1")])).is_err());
    }

    #[test]
    fn the_arc_template_renders() {
        let t = load_template(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/decks/arc.sp"))).unwrap();
        let v = vals(&[
            ("cell", "sg13g2_buf_8"),
            ("related_pin", "A"),
            ("output_pin", "X"),
            ("state", "(none)"),
            ("section", "mos_tt"),
            ("netlist", "cells.spice"),
            ("vdd", "1.2"),
            ("related_node", "a"),
            ("side_sources", ""),
            ("ports", "x a vdd vss"),
            ("output_node", "x"),
            ("load_f", "1e-15"),
        ]);
        let r = render(&t, &v).unwrap();
        assert!(r.contains("XDUT x a vdd vss sg13g2_buf_8"));
        assert!(r.trim_end().ends_with(".end"));
        assert!(load_template(Path::new("decks/none.sp")).is_err());
    }
}
