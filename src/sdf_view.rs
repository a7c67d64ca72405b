//! SDF of a netlist at one corner

use crate::liberty::write::{library_dir, library_name, library_path};
use crate::logic::{parse_liberty, parse_verilog};
use crate::matrix;
use crate::netlist;
use crate::sdf::merge::{self, CORNER_KEY, CornerFile, LIBRARY_KEY, Merged};
use crate::sdf::{self, DelayFile};
use anyhow::{Context, Result, bail, ensure};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

/// Input transition (ns) of an input port that no SDC drives.
pub const INPUT_TRANSITION_NS: f64 = 0.1;
/// Load (pF) on an output port that no SDC loads.
pub const OUTPUT_LOAD_PF: f64 = 0.005;
/// Largest difference between an SDF value and OpenSTA's arc delay (ps).
pub const VALUE_TOLERANCE_PS: f64 = 1.0;

/// One timing arc of one instance as OpenSTA computed it.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcDelay {
    pub instance: String,
    pub cell: String,
    pub from: String,
    pub to: String,
    /// The arc's `when`, in Liberty syntax as OpenSTA prints it; None for a plain or default arc.
    pub condition: Option<String>,
    pub input_rises: bool,
    pub output_rises: bool,
    /// Least and greatest delay (ps): they differ where the input net's slew depends on which
    /// arc of its driver fired.
    pub min_ps: f64,
    pub max_ps: f64,
}

impl ArcDelay {
    /// The delay that the SDF's typ field holds: the mean of least and greatest (ps).
    pub fn typ_ps(&self) -> f64 {
        (self.min_ps + self.max_ps) / 2.0
    }
}

/// One IOPATH of the written SDF, in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct IoPath {
    pub instance: String,
    pub cell: String,
    /// COND in Verilog syntax; None for a default or plain IOPATH.
    pub cond: Option<String>,
    pub from: String,
    pub to: String,
    /// (min, typ, max) of the rise and the fall value (ns).
    pub rise_ns: [f64; 3],
    pub fall_ns: [f64; 3],
    pub line: usize,
}

fn edge(s: &str) -> Option<bool> {
    match s {
        "^" => Some(true),
        "v" => Some(false),
        _ => None,
    }
}

/// Reads the arc listing that sta/write_sdf.tcl prints after the SDF: an `instance INST CELL
/// FROM TO` line, then for each arc set `FROM -> TO combinational`, an optional `Condition:`
/// line and one line an edge pair (`^ -> v 96.61:96.61`, ps). Any other line fails.
pub fn parse_arcs(text: &str) -> Result<Vec<ArcDelay>> {
    parse_listing(text, "sdf written")
}

/// The arc listing that follows the line starting with `start`; nothing but blank lines may
/// come before it.
pub fn parse_listing(text: &str, start: &str) -> Result<Vec<ArcDelay>> {
    let mut out = Vec::new();
    let mut at: Option<(String, String, String, String)> = None;
    let mut condition: Option<String> = None;
    let mut in_listing = false;
    let mut ended = false;
    for (k, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let n = k + 1;
        if !in_listing {
            if line.starts_with(start) {
                in_listing = true;
                continue;
            }
            ensure!(line.is_empty(), "line {n}: `{line}` before `{start}`");
            continue;
        }
        if line.is_empty() {
            continue;
        }
        ensure!(!ended, "line {n}: `{line}` after the arc listing ended");
        if line == "arcs written" {
            ended = true;
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words[0] == "instance" {
            let [_, inst, cell, from, to] = words[..] else { bail!("line {n}: `{line}` is no instance line") };
            at = Some((inst.into(), cell.into(), from.into(), to.into()));
            condition = None;
            continue;
        }
        let Some((inst, cell, from, to)) = &at else { bail!("line {n}: `{line}` before any instance line") };
        if let [i, "->", o, value] = words[..]
            && let (Some(input_rises), Some(output_rises)) = (edge(i), edge(o))
        {
            let (min, max) = value.split_once(':').ok_or_else(|| anyhow::anyhow!("line {n}: `{value}` is no min:max pair"))?;
            let (min, max): (f64, f64) = (
                min.parse().with_context(|| format!("line {n}: `{min}`"))?,
                max.parse().with_context(|| format!("line {n}: `{max}`"))?,
            );
            ensure!(min <= max, "line {n}: min {min} above max {max}");
            out.push(ArcDelay {
                instance: inst.clone(),
                cell: cell.clone(),
                from: from.clone(),
                to: to.clone(),
                condition: condition.clone(),
                input_rises,
                output_rises,
                min_ps: min,
                max_ps: max,
            });
            continue;
        }
        if words.len() == 4 && words[1] == "->" {
            ensure!(words[0] == from && words[2] == to, "line {n}: arc {} -> {} under instance {inst} {from} {to}", words[0], words[2]);
            ensure!(words[3] == "combinational", "line {n}: arc type {} is not read (combinational only)", words[3]);
            condition = None;
            continue;
        }
        if let Some(c) = line.strip_prefix("Condition:") {
            parse_liberty(c.trim()).with_context(|| format!("line {n}: condition"))?;
            condition = Some(c.trim().to_string());
            continue;
        }
        bail!("line {n}: `{line}` is not read");
    }
    ensure!(in_listing, "no line `{start}`: the arc listing did not begin");
    ensure!(ended, "the arc listing has no end line (`arcs written`)");
    Ok(out)
}

/// Whether a COND (Verilog) and a `when` (Liberty) are the same function.
pub fn same_condition(cond: &str, when: &str) -> Result<bool> {
    parse_verilog(cond)?.same_function(&parse_liberty(when)?)
}

/// The IOPATHs of a read SDF file, in file order, with their typ values.
pub fn iopaths(file: &DelayFile) -> Result<Vec<IoPath>> {
    file.iopaths()
        .map(|p| {
            ensure!(p.from.edge.is_none(), "line {}: an IOPATH from an edge of {} is not read", p.line, p.from.name);
            let field = |x: sdf::Triple| match (x.min, x.typ, x.max) {
                (Some(a), Some(b), Some(c)) => Ok([a, b, c]),
                _ => Err(anyhow::anyhow!("line {}: IOPATH {} {} has an empty field", p.line, p.from.name, p.to)),
            };
            let (rise_ns, fall_ns) = (field(p.rise)?, field(p.fall)?);
            if let Some(c) = p.cond {
                parse_verilog(c).with_context(|| format!("line {}: COND", p.line))?;
            }
            Ok(IoPath {
                instance: p.instance.to_string(),
                cell: p.celltype.to_string(),
                cond: p.cond.map(str::to_string),
                from: p.from.name.clone(),
                to: p.to.to_string(),
                rise_ns,
                fall_ns,
                line: p.line,
            })
        })
        .collect()
}

/// A hierarchical name of an SDF file as OpenSTA names the instance: each escaped character
/// without its backslash.
pub fn sdf_name(name: &str) -> String {
    let mut out = String::new();
    let mut chars = name.chars();
    while let Some(c) = chars.next() {
        match c {
            '\\' => out.extend(chars.next()),
            _ => out.push(c),
        }
    }
    out
}

/// The arcs of OpenSTA that the value of `p` for one output edge annotates: the same instance,
/// pins and output edge, and a condition of the same function, or none on both sides.
pub fn matching_arcs(p: &IoPath, output_rises: bool, arcs: &[ArcDelay]) -> Result<Vec<usize>> {
    let mut out = Vec::new();
    let instance = sdf_name(&p.instance);
    for (k, a) in arcs.iter().enumerate() {
        if a.instance != instance || a.from != p.from || a.to != p.to || a.output_rises != output_rises {
            continue;
        }
        let same = match (&p.cond, &a.condition) {
            (None, None) => true,
            (Some(c), Some(w)) => same_condition(c, w)?,
            _ => false,
        };
        if same {
            out.push(k);
        }
    }
    Ok(out)
}

/// An IOPATH as the checks name it, with its line.
fn iopath_name(p: &IoPath) -> String {
    format!("line {}: {} {} IOPATH {} {}{}", p.line, p.cell, p.instance, p.from, p.to, p.cond.as_ref().map_or(String::new(), |c| format!(" COND {c}")))
}

/// An arc as the checks name it: cell, instance, pins and condition.
pub fn arc_name(a: &ArcDelay) -> String {
    format!("{} {} arc {} -> {}{}", a.cell, a.instance, a.from, a.to, a.condition.as_ref().map_or(String::new(), |c| format!(" when {c}")))
}

/// The arcs that no IOPATH matched, each as a fault.
fn unmatched(arcs: &[ArcDelay], matched: &[bool]) -> Vec<String> {
    arcs.iter().zip(matched).filter(|(_, m)| !**m).map(|(a, _)| format!("{} has no IOPATH", arc_name(a))).collect()
}

/// Every IOPATH equals OpenSTA's delay of an arc of the same pins and condition, rise and fall
/// by output edge: min and max the arc's least and greatest delay, typ their mean, each within
/// `VALUE_TOLERANCE_PS`; every arc set of OpenSTA has its IOPATH. Returns the number of values
/// compared.
pub fn check_values(paths: &[IoPath], arcs: &[ArcDelay]) -> Result<usize> {
    let mut compared = 0;
    let mut faults = Vec::new();
    let mut matched = vec![false; arcs.len()];
    for p in paths {
        let what = iopath_name(p);
        for (output_rises, value, name) in [(true, p.rise_ns, "rise"), (false, p.fall_ns, "fall")] {
            let ks = matching_arcs(p, output_rises, arcs)?;
            for &k in &ks {
                matched[k] = true;
            }
            let of: Vec<&ArcDelay> = ks.iter().map(|&k| &arcs[k]).collect();
            if of.is_empty() {
                faults.push(format!("{what} {name} has no arc in OpenSTA"));
                continue;
            }
            compared += 1;
            let near = |a: &ArcDelay| {
                [(value[0], a.min_ps), (value[1], a.typ_ps()), (value[2], a.max_ps)].iter().all(|(v, d)| (v * 1000.0 - d).abs() <= VALUE_TOLERANCE_PS)
            };
            if !of.iter().any(|a| near(a)) {
                let got: Vec<String> = of
                    .iter()
                    .map(|a| format!("{} -> {} {:.2}:{:.2}:{:.2} ps", if a.input_rises { "^" } else { "v" }, if a.output_rises { "^" } else { "v" }, a.min_ps, a.typ_ps(), a.max_ps))
                    .collect();
                faults.push(format!("{what} {name} {:.4}:{:.4}:{:.4} ns, OpenSTA's arcs {}", value[0], value[1], value[2], got.join(", ")));
            }
        }
    }
    faults.extend(unmatched(arcs, &matched));
    if !faults.is_empty() {
        bail!("{} SDF values differ from OpenSTA's arc delays by more than {VALUE_TOLERANCE_PS} ps or have no match:\n{}", faults.len(), faults.join("\n"));
    }
    Ok(compared)
}

/// In file order, no COND IOPATH of an instance's pin pair comes before that pair's default.
pub fn check_default_first(paths: &[IoPath]) -> Result<()> {
    let mut seen_cond: BTreeSet<(String, String, String)> = BTreeSet::new();
    for p in paths {
        let key = (p.instance.clone(), p.from.clone(), p.to.clone());
        match &p.cond {
            Some(_) => {
                seen_cond.insert(key);
            }
            None => ensure!(
                !seen_cond.contains(&key),
                "line {}: the default IOPATH {} {} of {} stands after a COND IOPATH of the same pins",
                p.line,
                p.from,
                p.to,
                p.instance
            ),
        }
    }
    Ok(())
}

/// Fills the typ field of the header's VOLTAGE and TEMPERATURE where min equals max. OpenSTA
/// leaves it empty even with -include_typ, and Icarus, which reads typ, refuses such a header
/// line.
pub fn fill_header_typ(file: &mut DelayFile) {
    for t in [&mut file.voltage, &mut file.temperature].into_iter().flatten() {
        if t.typ.is_none()
            && let (Some(a), Some(b)) = (t.min, t.max)
            && a == b
        {
            t.typ = Some(a);
        }
    }
}

/// Applies the IOPATHs in file order as a simulator that reads COND would: a plain IOPATH sets
/// every path of its pins (the default and each state), a COND IOPATH its own path only. Each
/// conditional path must end at its own COND values.
pub fn check_file_order(paths: &[IoPath]) -> Result<()> {
    let mut states: BTreeSet<(String, String, String, Option<String>)> = BTreeSet::new();
    for p in paths {
        states.insert((p.instance.clone(), p.from.clone(), p.to.clone(), p.cond.clone()));
    }
    let mut value: std::collections::BTreeMap<(String, String, String, Option<String>), ([f64; 3], [f64; 3], usize)> = Default::default();
    for p in paths {
        for s in states.iter().filter(|s| s.0 == p.instance && s.1 == p.from && s.2 == p.to) {
            if p.cond.is_none() || s.3 == p.cond {
                value.insert(s.clone(), (p.rise_ns, p.fall_ns, p.line));
            }
        }
    }
    for p in paths.iter().filter(|p| p.cond.is_some()) {
        let (rise, fall, line) = value[&(p.instance.clone(), p.from.clone(), p.to.clone(), p.cond.clone())];
        ensure!(
            rise == p.rise_ns && fall == p.fall_ns,
            "line {}: COND {} IOPATH {} {} of {} ends at the values of line {line} when the file is applied in order",
            p.line,
            p.cond.as_deref().unwrap_or(""),
            p.from,
            p.to,
            p.instance
        );
    }
    Ok(())
}

/// The four fields of a port condition, in the order the arrays below keep them.
const FIELDS: [&str; 4] = ["rise min", "rise max", "fall min", "fall max"];

/// The fields that `-rise`, `-fall`, `-min` and `-max` of an SDC command select.
fn selected(rise: bool, fall: bool, min: bool, max: bool) -> [bool; 4] {
    let (rise, fall) = if rise || fall { (rise, fall) } else { (true, true) };
    let (min, max) = if min || max { (min, max) } else { (true, true) };
    [rise && min, rise && max, fall && min, fall && max]
}

/// A value as the header gives it: six decimals at most, no trailing zeros.
fn number(x: f64) -> String {
    format!("{}", (x * 1e6).round() / 1e6 + 0.0)
}

/// `set_driving_cell` of one port and field.
#[derive(Debug, Clone, PartialEq)]
pub struct DrivingCell {
    pub cell: String,
    pub from_pin: Option<String>,
    pub pin: String,
    /// Transition at the driving cell's input, rise and fall (ns).
    pub input_ns: [f64; 2],
}

/// What an SDC, as OpenSTA writes it again, sets on the ports: per port and field an input
/// transition (ns), a driving cell, and a pin and a wire load (pF).
#[derive(Debug, Clone, Default, PartialEq)]
pub struct SdcSettings {
    pub transitions: BTreeMap<String, [Option<f64>; 4]>,
    pub cells: BTreeMap<String, [Option<DrivingCell>; 4]>,
    pub loads: BTreeMap<String, [(Option<f64>, Option<f64>); 4]>,
}

/// SDC commands that leave the delays of an SDF alone, passed over.
const TIMING_ONLY: [&str; 25] = [
    "current_design",
    "create_clock",
    "create_generated_clock",
    "set_clock_latency",
    "set_clock_uncertainty",
    "set_clock_transition",
    "set_clock_groups",
    "set_clock_sense",
    "set_propagated_clock",
    "set_input_delay",
    "set_output_delay",
    "set_false_path",
    "set_multicycle_path",
    "set_max_delay",
    "set_min_delay",
    "group_path",
    "set_max_transition",
    "set_max_capacitance",
    "set_min_capacitance",
    "set_max_fanout",
    "set_max_area",
    "set_ideal_network",
    "set_data_check",
    "set_max_time_borrow",
    "set_min_pulse_width",
];

/// The words of one Tcl command line: a braced word without its braces, a bracketed one with
/// its brackets.
fn tcl_words(line: &str) -> Result<Vec<String>> {
    let mut words = Vec::new();
    let chars: Vec<char> = line.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        if chars[i].is_whitespace() {
            i += 1;
            continue;
        }
        let (open, close) = match chars[i] {
            '{' => ('{', '}'),
            '[' => ('[', ']'),
            _ => {
                let start = i;
                while i < chars.len() && !chars[i].is_whitespace() {
                    i += 1;
                }
                words.push(chars[start..i].iter().collect());
                continue;
            }
        };
        let (start, mut depth) = (i, 0);
        loop {
            ensure!(i < chars.len(), "`{open}` never closed");
            if chars[i] == open {
                depth += 1;
            } else if chars[i] == close {
                depth -= 1;
                if depth == 0 {
                    break;
                }
            }
            i += 1;
        }
        let word: String = chars[start..=i].iter().collect();
        words.push(if open == '{' { word[1..word.len() - 1].to_string() } else { word });
        i += 1;
    }
    Ok(words)
}

/// The ports of `[get_ports {a b}]`; any other object fails.
fn port_names(word: &str, command: &str) -> Result<Vec<String>> {
    let inner = word.strip_prefix('[').and_then(|w| w.strip_suffix(']')).ok_or_else(|| anyhow::anyhow!("{command} on `{word}`, which is no port list"))?;
    let words = tcl_words(inner)?;
    match &words[..] {
        [get, names] if get == "get_ports" => Ok(names.split_whitespace().map(str::to_string).collect()),
        _ => bail!("{command} on `{word}` is not read (only ports: an SDF header states no condition of a net, pin or cell)"),
    }
}

/// Reads the three conditions of the ports from an SDC that OpenSTA wrote (write_sdc): the
/// commands of `TIMING_ONLY` are passed over, and any other command fails naming its line.
pub fn parse_written_sdc(text: &str) -> Result<SdcSettings> {
    let mut s = SdcSettings::default();
    let mut joined: Vec<(usize, String)> = Vec::new();
    let mut open: Option<(usize, String)> = None;
    for (k, raw) in text.lines().enumerate() {
        let (start, mut line) = open.take().unwrap_or((k + 1, String::new()));
        line += raw;
        match line.strip_suffix('\\') {
            Some(l) => open = Some((start, l.to_string())),
            None => joined.push((start, line)),
        }
    }
    ensure!(open.is_none(), "the last command never ends (a backslash ends the file)");
    for (n, line) in joined {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words = tcl_words(line).with_context(|| format!("line {n}"))?;
        let command = words[0].as_str();
        if TIMING_ONLY.contains(&command) {
            continue;
        }
        ensure!(
            ["set_input_transition", "set_driving_cell", "set_load"].contains(&command),
            "line {n}: `{command}` is not read: it can change delays that the SDF header would not state (vicorner sdf reads set_input_transition, set_driving_cell and set_load on ports)"
        );
        let Some((object, options)) = words[1..].split_last() else { bail!("line {n}: {command} without ports") };
        let ports = port_names(object, command).with_context(|| format!("line {n}"))?;
        let (mut edges, mut value, mut kind) = ([false; 4], None, None);
        let mut cell = DrivingCell { cell: String::new(), from_pin: None, pin: String::new(), input_ns: [0.0; 2] };
        let mut k = 0;
        let argument = |k: &mut usize| -> Result<String> {
            *k += 1;
            options.get(*k).cloned().ok_or_else(|| anyhow::anyhow!("line {n}: {} has no value", options[*k - 1]))
        };
        while k < options.len() {
            let o = options[k].as_str();
            let float = |t: String| t.parse::<f64>().with_context(|| format!("line {n}: `{t}` is no number"));
            match (command, o) {
                (_, "-rise") => edges[0] = true,
                (_, "-fall") => edges[1] = true,
                (_, "-min") => edges[2] = true,
                (_, "-max") => edges[3] = true,
                ("set_load", "-pin_load" | "-wire_load") => kind = Some(o == "-pin_load"),
                ("set_driving_cell", "-lib_cell") => cell.cell = argument(&mut k)?,
                ("set_driving_cell", "-library") => {
                    argument(&mut k)?;
                }
                ("set_driving_cell", "-pin") => cell.pin = argument(&mut k)?,
                ("set_driving_cell", "-from_pin") => cell.from_pin = Some(argument(&mut k)?),
                ("set_driving_cell", "-input_transition_rise") => cell.input_ns[0] = float(argument(&mut k)?)?,
                ("set_driving_cell", "-input_transition_fall") => cell.input_ns[1] = float(argument(&mut k)?)?,
                ("set_driving_cell", "-dont_scale" | "-no_design_rule") => {}
                ("set_input_transition" | "set_load", _) if value.is_none() && !o.starts_with('-') => value = Some(float(o.to_string())?),
                _ => bail!("line {n}: {command} option `{o}` is not read"),
            }
            k += 1;
        }
        let fields = selected(edges[0], edges[1], edges[2], edges[3]);
        for port in ports {
            match command {
                "set_input_transition" => {
                    let v = value.ok_or_else(|| anyhow::anyhow!("line {n}: set_input_transition without a value"))?;
                    let e = s.transitions.entry(port).or_default();
                    (0..4).filter(|f| fields[*f]).for_each(|f| e[f] = Some(v));
                }
                "set_driving_cell" => {
                    ensure!(!cell.cell.is_empty() && !cell.pin.is_empty(), "line {n}: set_driving_cell without -lib_cell or -pin");
                    let e = s.cells.entry(port).or_default();
                    (0..4).filter(|f| fields[*f]).for_each(|f| e[f] = Some(cell.clone()));
                }
                _ => {
                    let v = value.ok_or_else(|| anyhow::anyhow!("line {n}: set_load without a value"))?;
                    let pin = kind.ok_or_else(|| anyhow::anyhow!("line {n}: set_load on port {port} without -pin_load or -wire_load"))?;
                    let e = s.loads.entry(port).or_default();
                    for f in (0..4).filter(|f| fields[*f]) {
                        if pin { e[f].0 = Some(v) } else { e[f].1 = Some(v) }
                    }
                }
            }
        }
    }
    Ok(s)
}

/// What drives an input port in one field.
#[derive(Debug, Clone, PartialEq)]
pub enum Drive {
    /// A transition (ns), from the SDC or the default.
    Transition { ns: f64, sdc: bool },
    Cell(DrivingCell),
}

impl Drive {
    fn text(&self) -> String {
        match self {
            Drive::Transition { ns, sdc } => format!("transition {} ns ({})", number(*ns), if *sdc { "SDC" } else { "default" }),
            Drive::Cell(c) => format!(
                "driving cell {} ({}{}) with {} ns rise and {} ns fall at its input (SDC)",
                c.cell,
                c.from_pin.as_ref().map_or(String::new(), |f| format!("{f} to ")),
                c.pin,
                number(c.input_ns[0]),
                number(c.input_ns[1])
            ),
        }
    }
}

/// The load (pF) on an output port in one field, from the SDC or the default.
#[derive(Debug, Clone, PartialEq)]
pub struct Load {
    pub pf: f64,
    pub sdc: bool,
}

/// The conditions an SDF was written under, per port and field.
#[derive(Debug, Clone, PartialEq)]
pub struct Conditions {
    /// The SDC read, as the project shows its path.
    pub sdc: Option<String>,
    pub inputs: Vec<(String, [Drive; 4])>,
    pub outputs: Vec<(String, [Load; 4])>,
}

/// The ports that sta/read_sdc.tcl lists, inputs and outputs.
pub fn parse_ports(text: &str) -> Result<(Vec<String>, Vec<String>)> {
    let (mut inputs, mut outputs, mut ended) = (Vec::new(), Vec::new(), false);
    for (k, line) in text.lines().enumerate().map(|(k, l)| (k + 1, l.trim())) {
        if line.is_empty() {
            continue;
        }
        ensure!(!ended, "line {k}: `{line}` after the port listing ended");
        match line.split_once(' ') {
            Some(("input", name)) => inputs.push(name.to_string()),
            Some(("output", name)) => outputs.push(name.to_string()),
            _ if line == "ports written" => ended = true,
            _ => bail!("line {k}: `{line}` is not read"),
        }
    }
    ensure!(ended, "the port listing has no end line (`ports written`)");
    Ok((inputs, outputs))
}

/// Each port's condition in each field: a driving cell before a transition, as OpenSTA takes
/// them, then the default; a load sums its pin and wire parts. A setting on a port of the wrong
/// direction, or on none, fails.
pub fn resolve_conditions(inputs: &[String], outputs: &[String], s: &SdcSettings, sdc: Option<String>) -> Result<Conditions> {
    for (port, what) in s.transitions.keys().map(|p| (p, "an input transition")).chain(s.cells.keys().map(|p| (p, "a driving cell"))) {
        ensure!(inputs.contains(port), "the SDC sets {what} on {port}, which is no input port");
    }
    for port in s.loads.keys() {
        ensure!(outputs.contains(port), "the SDC sets a load on {port}, which is no output port (vicorner sdf states loads on outputs only)");
    }
    let none_cell: [Option<DrivingCell>; 4] = Default::default();
    let inputs = inputs
        .iter()
        .map(|p| {
            let (t, c) = (s.transitions.get(p).copied().unwrap_or_default(), s.cells.get(p).unwrap_or(&none_cell));
            let drive = |f: usize| match (&c[f], t[f]) {
                (Some(c), _) => Drive::Cell(c.clone()),
                (None, Some(ns)) => Drive::Transition { ns, sdc: true },
                (None, None) => Drive::Transition { ns: INPUT_TRANSITION_NS, sdc: false },
            };
            (p.clone(), [drive(0), drive(1), drive(2), drive(3)])
        })
        .collect();
    let outputs = outputs
        .iter()
        .map(|p| {
            let l = s.loads.get(p).copied().unwrap_or_default();
            let load = |f: usize| match l[f] {
                (None, None) => Load { pf: OUTPUT_LOAD_PF, sdc: false },
                (pin, wire) => Load { pf: pin.unwrap_or(0.0) + wire.unwrap_or(0.0), sdc: true },
            };
            (p.clone(), [load(0), load(1), load(2), load(3)])
        })
        .collect();
    let c = Conditions { sdc, inputs, outputs };
    let mut faults = Vec::new();
    for (p, f) in &c.inputs {
        for e in [0, 2] {
            if let (Drive::Transition { ns: min, .. }, Drive::Transition { ns: max, .. }) = (&f[e], &f[e + 1])
                && min > max
            {
                faults.push(format!("input {p} {}: min {} above max {}", if e == 0 { "rise" } else { "fall" }, f[e].text(), f[e + 1].text()));
            }
        }
    }
    for (p, f) in &c.outputs {
        for e in [0, 2] {
            if f[e].pf > f[e + 1].pf {
                faults.push(format!("output {p} {}: min load {} pF above max load {} pF", if e == 0 { "rise" } else { "fall" }, number(f[e].pf), number(f[e + 1].pf)));
            }
        }
    }
    ensure!(faults.is_empty(), "{}; an SDF's min value would exceed its max", faults.join(", "));
    Ok(c)
}

/// The fields of one port in words: once if all agree, else by edge, by analysis or each.
fn fields_text<T: PartialEq>(f: &[T; 4], text: impl Fn(&T) -> String) -> String {
    if f.iter().all(|x| *x == f[0]) {
        text(&f[0])
    } else if f[0] == f[1] && f[2] == f[3] {
        format!("rise {}, fall {}", text(&f[0]), text(&f[2]))
    } else if f[0] == f[2] && f[1] == f[3] {
        format!("min {}, max {}", text(&f[0]), text(&f[1]))
    } else {
        FIELDS.iter().zip(f).map(|(name, x)| format!("{name} {}", text(x))).collect::<Vec<_>>().join(", ")
    }
}

/// Ports grouped by the words of their condition, in port order.
fn grouped(ports: impl Iterator<Item = (String, String)>) -> Vec<(String, Vec<String>)> {
    let mut out: Vec<(String, Vec<String>)> = Vec::new();
    for (port, text) in ports {
        match out.iter_mut().find(|(t, _)| *t == text) {
            Some((_, v)) => v.push(port),
            None => out.push((text, vec![port])),
        }
    }
    out
}

impl Conditions {
    /// The lines that the SDF header and stderr give: where the conditions come from, then
    /// the ports of each condition.
    pub fn lines(&self) -> Vec<String> {
        let mut out = vec![match &self.sdc {
            Some(f) => format!(
                "conditions: from SDC {f} as OpenSTA reads it; a port or field it leaves unset takes the default, a {} ns input transition or a {} pF output load",
                number(INPUT_TRANSITION_NS),
                number(OUTPUT_LOAD_PF)
            ),
            None => format!(
                "conditions: no SDC given (--sdc), so every input port takes the default {} ns transition and every output port the default {} pF load",
                number(INPUT_TRANSITION_NS),
                number(OUTPUT_LOAD_PF)
            ),
        }];
        for (text, ports) in grouped(self.inputs.iter().map(|(p, f)| (p.clone(), fields_text(f, Drive::text)))) {
            out.push(format!("conditions: input {text}: {}", ports.join(", ")));
        }
        let load = |l: &Load| format!("load {} pF ({})", number(l.pf), if l.sdc { "SDC" } else { "default" });
        for (text, ports) in grouped(self.outputs.iter().map(|(p, f)| (p.clone(), fields_text(f, load)))) {
            out.push(format!("conditions: output {text}: {}", ports.join(", ")));
        }
        out
    }

    /// The SDC that sets every default field, for OpenSTA to read after the design's SDC.
    pub fn defaults_sdc(&self, title: &str) -> Result<String> {
        let mut s = format!("# {title}\n");
        let target = |p: &str| -> Result<String> {
            ensure!(!p.contains(['{', '}', '\\']), "port {p}: a name with a brace or backslash cannot be given to OpenSTA's get_ports");
            Ok(format!("[get_ports {{{p}}}]"))
        };
        let flags = |f: usize| format!("-{} -{}", if f < 2 { "rise" } else { "fall" }, if f % 2 == 0 { "min" } else { "max" });
        for (p, fields) in &self.inputs {
            let unset: Vec<usize> = (0..4).filter(|&f| matches!(fields[f], Drive::Transition { sdc: false, .. })).collect();
            match unset.len() {
                0 => {}
                4 => s += &format!("set_input_transition {} {}\n", INPUT_TRANSITION_NS, target(p)?),
                _ => {
                    for f in unset {
                        s += &format!("set_input_transition {} {} {}\n", flags(f), INPUT_TRANSITION_NS, target(p)?);
                    }
                }
            }
        }
        for (p, fields) in &self.outputs {
            let unset: Vec<usize> = (0..4).filter(|&f| !fields[f].sdc).collect();
            match unset.len() {
                0 => {}
                4 => s += &format!("set_load -pin_load {} {}\n", OUTPUT_LOAD_PF, target(p)?),
                _ => {
                    for f in unset {
                        s += &format!("set_load -pin_load {} {} {}\n", flags(f), OUTPUT_LOAD_PF, target(p)?);
                    }
                }
            }
        }
        Ok(s)
    }

    /// Whether `used` (the conditions OpenSTA wrote after reading the SDC and the defaults)
    /// holds exactly these values in every field, with nothing left unset.
    pub fn check_used(&self, used: &SdcSettings) -> Result<()> {
        let mut faults = Vec::new();
        for (p, fields) in &self.inputs {
            for (f, want) in fields.iter().enumerate() {
                let got = match (used.cells.get(p).and_then(|c| c[f].clone()), used.transitions.get(p).and_then(|t| t[f])) {
                    (Some(c), _) => Some(Drive::Cell(c)),
                    (None, Some(ns)) => Some(Drive::Transition { ns, sdc: true }),
                    (None, None) => None,
                };
                let same = match (want, &got) {
                    (Drive::Transition { ns, .. }, Some(Drive::Transition { ns: g, .. })) => (ns - g).abs() < 1e-9,
                    (Drive::Cell(c), Some(Drive::Cell(g))) => c == g,
                    _ => false,
                };
                if !same {
                    faults.push(format!("input {p} {}: {} stated, OpenSTA holds {}", FIELDS[f], want.text(), got.map_or("none".to_string(), |g| g.text())));
                }
            }
        }
        for (p, fields) in &self.outputs {
            for (f, want) in fields.iter().enumerate() {
                let got = used.loads.get(p).map(|l| l[f]).filter(|l| l.0.is_some() || l.1.is_some()).map(|(a, b)| a.unwrap_or(0.0) + b.unwrap_or(0.0));
                if got.is_none_or(|g| (g - want.pf).abs() > 1e-9) {
                    faults.push(format!("output {p} {}: load {} pF stated, OpenSTA holds {}", FIELDS[f], number(want.pf), got.map_or("none".to_string(), |g| format!("{} pF", number(g)))));
                }
            }
        }
        ensure!(faults.is_empty(), "{} port conditions differ between the SDF header and OpenSTA:\n{}", faults.len(), faults.join("\n"));
        Ok(())
    }
}

fn sta(root: &Path, script: &str, envs: &[(&str, &Path)], log: &Path) -> Result<String> {
    let mut c = Command::new("sta");
    c.args(["-no_init", "-no_splash", "-exit"]).arg(root.join(script)).current_dir(root);
    for (k, v) in envs {
        c.env(k, v);
    }
    let out = c.output().context("cannot run sta (is OpenSTA on PATH?)")?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::write(log, &text).with_context(|| format!("cannot write {}", log.display()))?;
    let fault = text.lines().enumerate().find(|(_, line)| line.contains("Warning") || line.contains("Error"));
    if let Some((k, line)) = fault {
        bail!("sta {script}: line {} of {}: {line}", k + 1, log.display());
    }
    ensure!(out.status.success(), "sta {script} exited with {} (log {})", out.status, log.display());
    Ok(text)
}

/// What `write` made: the SDF as written and read back, its IOPATHs and OpenSTA's arcs.
#[derive(Debug)]
pub struct CornerSdf {
    pub path: PathBuf,
    pub file: DelayFile,
    pub paths: Vec<IoPath>,
    pub arcs: Vec<ArcDelay>,
    pub values_compared: usize,
    pub conditions: Conditions,
}

/// Drops the INTERCONNECT entries, which must all be zero because OpenSTA read no parasitics,
/// and the CELLs left with no entry. Icarus 13 refuses an INTERCONNECT without
/// `-ginterconnect` and turns the inputs behind it into x with it.
pub fn drop_zero_interconnects(file: &mut DelayFile) -> Result<usize> {
    Ok(drop_interconnects(file, &[])?.0)
}

/// Drops the INTERCONNECT entries as `drop_zero_interconnects` does, except that one from a
/// port of `driven` may hold a value. OpenSTA writes the delay of a port's driving cell there.
/// Returns the number of zero entries and the greatest value from a driven port (ns).
pub fn drop_interconnects(file: &mut DelayFile, driven: &[String]) -> Result<(usize, usize, f64)> {
    let (mut zero, mut from_driven, mut greatest) = (0, 0, 0.0_f64);
    for c in &mut file.cells {
        for d in &c.delays {
            if let sdf::Delay::Interconnect { from, to, values, line } = d {
                let fields: Vec<f64> = values.iter().flat_map(|v| [v.min, v.typ, v.max]).flatten().collect();
                if fields.iter().all(|x| *x == 0.0) {
                    zero += 1;
                    continue;
                }
                ensure!(driven.contains(&from.replace('\\', "")), "line {line}: INTERCONNECT {from} {to} is not zero, but no parasitics were read");
                from_driven += 1;
                greatest = fields.iter().fold(greatest, |a, b| a.max(*b));
            }
        }
        c.delays.retain(|d| matches!(d, sdf::Delay::IoPath { .. }));
    }
    file.cells.retain(|c| !c.delays.is_empty());
    Ok((zero, from_driven, greatest))
}

/// Every IOPATH and edge of a file read back by OpenSTA: each of OpenSTA's arcs of the same
/// pins, condition and output edge gives the file's min field in min analysis and its max
/// field in max analysis, within `VALUE_TOLERANCE_PS`, and every arc has its IOPATH. Returns
/// the number of values compared.
pub fn check_read_back(paths: &[IoPath], arcs: &[ArcDelay]) -> Result<usize> {
    let mut faults = Vec::new();
    let mut matched = vec![false; arcs.len()];
    let mut compared = 0;
    for p in paths {
        let what = iopath_name(p);
        for (output_rises, value, name) in [(true, p.rise_ns, "rise"), (false, p.fall_ns, "fall")] {
            let ks = matching_arcs(p, output_rises, arcs)?;
            if ks.is_empty() {
                faults.push(format!("{what} {name} has no arc in OpenSTA"));
            }
            for k in ks {
                matched[k] = true;
                let a = &arcs[k];
                if (value[0] * 1000.0 - a.min_ps).abs() > VALUE_TOLERANCE_PS || (value[2] * 1000.0 - a.max_ps).abs() > VALUE_TOLERANCE_PS {
                    faults.push(format!("{what} {name}: file {:.4}:{:.4} ns (min:max), OpenSTA {:.2}:{:.2} ps after read_sdf", value[0], value[2], a.min_ps, a.max_ps));
                }
            }
            compared += 1;
        }
    }
    faults.extend(unmatched(arcs, &matched));
    if !faults.is_empty() {
        bail!("{} values differ between the file and OpenSTA's delays after read_sdf:\n{}", faults.len(), faults.join("\n"));
    }
    Ok(compared)
}

/// OpenSTA reads `sdf` onto `netlist` linked with `lib`, with no warning, and every annotated
/// delay equals the file's min and max fields. Returns the number of values compared.
pub fn read_back(root: &Path, lib: &Path, netlist: &Path, top: &str, sdf_path: &Path, log: &Path) -> Result<usize> {
    let top_path = PathBuf::from(top);
    let text = sta(root, "sta/read_sdf.tcl", &[("LIB", lib), ("NETLIST", netlist), ("TOP", &top_path), ("SDF", sdf_path)], log)?;
    let arcs = parse_listing(&text, "sdf read").with_context(|| format!("the arc listing of {}", log.display()))?;
    let file = sdf::read::read_file(sdf_path)?;
    check_read_back(&iopaths(&file)?, &arcs).with_context(|| format!("{} read back by OpenSTA (log {})", sdf_path.display(), log.display()))
}

/// Corners whose library is written, those of build/lib before those of build/lib/matrix,
/// each folder in name order.
pub fn written_corners(root: &Path) -> Result<Vec<String>> {
    let prefix = library_name("");
    let mut out = Vec::new();
    for dir in [library_dir(root), root.join(matrix::LIB_DIR)] {
        if !dir.is_dir() {
            continue;
        }
        let mut names = Vec::new();
        for entry in std::fs::read_dir(&dir).with_context(|| format!("cannot list {}", dir.display()))? {
            let name = entry.with_context(|| format!("cannot list {}", dir.display()))?.file_name().to_string_lossy().to_string();
            if let Some(corner) = name.strip_prefix(&prefix).and_then(|n| n.strip_suffix(".lib")) {
                names.push(corner.to_string());
            }
        }
        names.sort();
        out.extend(names);
    }
    Ok(out)
}

/// The library of `corner`, from build/lib or, for a matrix corner, build/lib/matrix. A corner
/// with neither fails: one that spec/left_out.toml leaves out with its measured error, any
/// other naming the corners that have one.
pub fn corner_library(root: &Path, corner: &str) -> Result<PathBuf> {
    if let Some(lib) = [library_dir(root), root.join(matrix::LIB_DIR)].iter().map(|d| library_path(d, corner)).find(|p| p.is_file()) {
        return Ok(lib);
    }
    let written = written_corners(root)?;
    let limits = crate::spec::read_limits(&root.join("signoff/vicorner.limits.toml"))?;
    let left_out = crate::plan::read_left_out_corners(root, &limits, &matrix::read_matrix(&root.join(matrix::MATRIX_FILE), &limits)?)?;
    if let Some(l) = left_out.iter().find(|l| l.name == corner) {
        bail!("corner {corner} is left out of the delivered libraries (spec/left_out.toml: {}), so no SDF is written at it", l.error);
    }
    let hint = match limits.corners.iter().any(|c| c.name == corner) {
        true => format!(" (a corner of the specification: vicorner write --corner {corner} writes its library)"),
        false => String::new(),
    };
    ensure!(!written.is_empty(), "corner {corner} has no library{hint}, and build/lib and {} hold none (vicorner run writes them)", matrix::LIB_DIR);
    bail!("corner {corner} has no library in build/lib or {}{hint}; the corners with one are {}", matrix::LIB_DIR, written.join(", "))
}

/// The cells of a Liberty file, in file order.
pub fn library_cells(lib: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(lib).with_context(|| format!("cannot read {}", lib.display()))?;
    let top = crate::liberty::read::parse_liberty(&text).map_err(|e| anyhow::anyhow!("{}: Liberty syntax error at {e}", lib.display()))?;
    Ok(top.children("cell").filter_map(|c| c.args.first().cloned()).collect())
}

/// Every cell instance under `top` is of a cell of `lib` or of a module of the netlist; the
/// others fail, each with its line, followed by the cells the library holds.
pub fn check_cells(root: &Path, netlist: &Path, top: &str, lib: &Path, corner: &str) -> Result<()> {
    let design = netlist::read_design(netlist)?;
    let module = design.top(Some(top)).with_context(|| format!("{}", netlist.display()))?;
    let leaves = design.leaves(module).with_context(|| format!("{}", netlist.display()))?;
    let cells = library_cells(lib)?;
    let unknown: Vec<String> = leaves
        .iter()
        .filter(|l| !cells.contains(&l.cell))
        .map(|l| format!("{}: line {}: instance {} is of cell {}, which is neither a module of the netlist nor a cell of the library", netlist.display(), l.line, l.path, l.cell))
        .collect();
    ensure!(unknown.is_empty(), "{}\nthe library of corner {corner} ({}) holds {}", unknown.join("\n"), crate::report::shown(root, lib), cells.join(", "));
    Ok(())
}

/// `vicorner sdf` with the default conditions: see `write_under`.
pub fn write(root: &Path, netlist: &Path, top: &str, corner: &str, out: &Path) -> Result<CornerSdf> {
    write_under(root, netlist, top, corner, None, out)
}

/// `vicorner sdf`: OpenSTA's SDF of `netlist` (module `top`) at `corner` under the conditions
/// of `sdc` and the defaults, read and written to `out`, with its checks. The header comment
/// names the corner, its library and the conditions of every port. OpenSTA's own files and
/// logs go beside `out`.
pub fn write_under(root: &Path, netlist: &Path, top: &str, corner: &str, sdc: Option<&Path>, out: &Path) -> Result<CornerSdf> {
    let lib = corner_library(root, corner)?;
    ensure!(netlist.is_file(), "no netlist {}", netlist.display());
    if let Some(f) = sdc {
        ensure!(f.is_file(), "no SDC {}", f.display());
    }
    check_cells(root, netlist, top, &lib, corner)?;
    if let Some(parent) = out.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    let dir = out.with_extension("sta");
    std::fs::create_dir_all(&dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let top_path = PathBuf::from(top);
    let none = PathBuf::new();
    let sdc_env = sdc.unwrap_or(&none);

    // the SDC as OpenSTA reads it, and the ports
    let sdc_read = dir.join("sdc_read.sdc");
    let log = dir.join("read_sdc.log");
    let text = sta(root, "sta/read_sdc.tcl", &[("LIB", &lib), ("NETLIST", netlist), ("TOP", &top_path), ("SDC", sdc_env), ("SDC_READ", &sdc_read)], &log).with_context(|| match sdc {
        Some(f) => format!("OpenSTA cannot read SDC {} at corner {corner} (its library {} holds {})", f.display(), crate::report::shown(root, &lib), library_cells(&lib).unwrap_or_default().join(", ")),
        None => format!("OpenSTA cannot read {}", netlist.display()),
    })?;
    let (inputs, outputs) = parse_ports(&text).with_context(|| format!("the port listing of {}", log.display()))?;
    let read_text = std::fs::read_to_string(&sdc_read).with_context(|| format!("cannot read {}", sdc_read.display()))?;
    let of_sdc = || format!("SDC {} (as OpenSTA wrote it again, {})", sdc_env.display(), sdc_read.display());
    let settings = parse_written_sdc(&read_text).with_context(of_sdc)?;
    let conditions = resolve_conditions(&inputs, &outputs, &settings, sdc.map(|f| crate::report::shown(root, f))).with_context(of_sdc)?;
    let defaults = dir.join("defaults.sdc");
    let title = format!("Conditions that {} leaves unset, at the defaults of vicorner sdf (src/sdf_view.rs); generated, do not edit", sdc.map_or("no SDC".to_string(), |f| crate::report::shown(root, f)));
    std::fs::write(&defaults, conditions.defaults_sdc(&title)?).with_context(|| format!("cannot write {}", defaults.display()))?;

    // OpenSTA's SDF and arc delays under those conditions
    let raw = dir.join("opensta.sdf");
    let used = dir.join("conditions.sdc");
    let log = dir.join("write_sdf.log");
    let text = sta(
        root,
        "sta/write_sdf.tcl",
        &[("LIB", &lib), ("NETLIST", netlist), ("TOP", &top_path), ("SDF", &raw), ("SDC", sdc_env), ("DEFAULTS", &defaults), ("CONDITIONS", &used)],
        &log,
    )?;
    let used_text = std::fs::read_to_string(&used).with_context(|| format!("cannot read {}", used.display()))?;
    conditions.check_used(&parse_written_sdc(&used_text).with_context(|| format!("{}", used.display()))?).with_context(|| format!("{}", used.display()))?;
    let arcs = parse_arcs(&text).with_context(|| format!("the arc listing of {}", log.display()))?;
    ensure!(!arcs.is_empty(), "OpenSTA listed no arc of {}", netlist.display());

    // read OpenSTA's file and write ours
    let mut read = sdf::read::read_file(&raw)?;
    fill_header_typ(&mut read);
    let driven: Vec<String> = conditions.inputs.iter().filter(|(_, f)| f.iter().any(|d| matches!(d, Drive::Cell(_)))).map(|(p, _)| p.clone()).collect();
    let (dropped, from_driven, greatest) = drop_interconnects(&mut read, &driven).with_context(|| format!("{}", raw.display()))?;
    read.comments = vec![
        format!("SDF of {top} from {} written by vicorner sdf (OpenSTA write_sdf -include_typ)", crate::report::shown(root, netlist)),
        format!("{CORNER_KEY}{corner}"),
        format!("{LIBRARY_KEY}{}", crate::report::shown(root, &lib)),
    ];
    read.comments.extend(conditions.lines());
    read.comments.push(format!("{dropped} INTERCONNECT entries left out: no parasitics are read, so every wire delay is zero"));
    if from_driven > 0 {
        read.comments.push(format!(
            "{from_driven} INTERCONNECT entries from ports with a driving cell left out: they hold that cell's own delay (up to {} ns), which belongs to the input delay and not to the netlist",
            number(greatest)
        ));
    }
    std::fs::write(out, sdf::write::write(&read)).with_context(|| format!("cannot write {}", out.display()))?;
    let file = sdf::read::read_file(out)?;
    let paths = iopaths(&file)?;
    let values_compared = check_values(&paths, &arcs).with_context(|| format!("{}", out.display()))?;
    check_default_first(&paths).with_context(|| format!("{}", out.display()))?;
    check_file_order(&paths).with_context(|| format!("{}", out.display()))?;

    // OpenSTA reads the written file back
    read_back(root, &lib, netlist, top, out, &dir.join("read_sdf.log"))?;
    Ok(CornerSdf { path: out.to_path_buf(), file, paths, arcs, values_compared, conditions })
}

/// The three corners of a merge, checked before anything is written: three names, each once,
/// the typical one among them, each with its written library.
pub fn check_corners(root: &Path, corners: &[String], typ: &str) -> Result<()> {
    ensure!(corners.len() == 3, "--corners takes three corners, not {} ({})", corners.len(), corners.join(","));
    for (k, c) in corners.iter().enumerate() {
        ensure!(!corners[..k].contains(c), "--corners names {c} twice; a merge needs three corners");
    }
    ensure!(corners.iter().any(|c| c == typ), "--typ {typ} is none of --corners {}", corners.join(","));
    for c in corners {
        corner_library(root, c)?;
    }
    Ok(())
}

/// What a merge wrote and found.
#[derive(Debug)]
pub struct Triples {
    pub path: PathBuf,
    pub merged: Merged,
    /// Values compared by the triple check and by OpenSTA's read-back (0 when not run).
    pub checked: usize,
    pub read_back: usize,
    /// The single-corner files merged, with their libraries.
    pub sources: Vec<(String, String, PathBuf)>,
    /// OpenSTA's arcs at the typical corner (empty when no netlist was linked).
    pub typ_arcs: Vec<ArcDelay>,
}

/// Reads three single-corner files that `vicorner sdf` wrote and checks their libraries.
pub fn read_corner_files(root: &Path, files: &[PathBuf]) -> Result<Vec<CornerFile>> {
    ensure!(files.len() == 3, "a merge takes three single-corner files, not {}", files.len());
    let mut out = Vec::new();
    for f in files {
        let c = CornerFile::new(f, sdf::read::read_file(f)?)?;
        ensure!(root.join(&c.library).is_file(), "{}: corner {} has no written library {} (vicorner run writes it)", f.display(), c.corner, c.library);
        out.push(c);
    }
    let conditions = |c: &CornerFile| c.file.comments.iter().filter(|l| l.starts_with("conditions: ")).cloned().collect::<Vec<_>>();
    for c in &out[1..] {
        ensure!(
            conditions(c) == conditions(&out[0]),
            "{}: its header states other timing conditions than {}; a merge takes files written under one SDC",
            c.path.display(),
            out[0].path.display()
        );
    }
    Ok(out)
}

/// Merges the corner files, checks the result against them as read back from disk, and only
/// then writes `out`. With `read_back` = (netlist, top), OpenSTA reads the merged file onto the
/// netlist linked with the typical corner's library before `out` is written.
pub fn merge_files(root: &Path, corner_files: Vec<CornerFile>, typ: &str, out: &Path, read_back_on: Option<(&Path, &str)>) -> Result<Triples> {
    let merged = merge::merge(&corner_files, typ)?;
    for v in merged.negatives() {
        eprintln!(
            "negative: {} {} {} {}: ({:.4}:{:.4}:{:.4}) ns; a Verilog simulator sets a negative path delay to zero",
            v.celltype,
            v.instance,
            v.entry,
            if v.rise { "rise" } else { "fall" },
            v.merged[0],
            v.merged[1],
            v.merged[2]
        );
    }
    if let Some(parent) = out.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    let part = out.with_extension("sdf.part");
    std::fs::write(&part, sdf::write::write(&merged.file)).with_context(|| format!("cannot write {}", part.display()))?;
    let checked = (|| -> Result<(usize, usize)> {
        let back = sdf::read::read_file(&part)?;
        let singles: Vec<(String, DelayFile)> = corner_files.iter().map(|c| Ok((c.corner.clone(), sdf::read::read_file(&c.path)?))).collect::<Result<_>>()?;
        let refs: Vec<(&str, &DelayFile)> = singles.iter().map(|(c, f)| (c.as_str(), f)).collect();
        let checked = sdf::check_triples::check(&back, &refs, typ).context("the triple check")?;
        let read = match read_back_on {
            Some((netlist, top)) => {
                let dir = out.with_extension("sta");
                std::fs::create_dir_all(&dir).with_context(|| format!("cannot create {}", dir.display()))?;
                read_back(root, &corner_library(root, typ)?, netlist, top, &part, &dir.join("read_sdf.log"))?
            }
            None => 0,
        };
        Ok((checked, read))
    })();
    let (checked, read_back) = match checked {
        Ok(x) => x,
        Err(e) => {
            let _ = std::fs::remove_file(&part);
            return Err(e.context(format!("{} not written", out.display())));
        }
    };
    std::fs::rename(&part, out).with_context(|| format!("cannot move {} to {}", part.display(), out.display()))?;
    let sources = corner_files.into_iter().map(|c| (c.corner, c.library, c.path)).collect();
    Ok(Triples { path: out.to_path_buf(), merged, checked, read_back, sources, typ_arcs: Vec::new() })
}

/// `vicorner sdf --corners` with the default conditions: see `write_triples_under`.
pub fn write_triples(root: &Path, netlist: &Path, top: &str, corners: &[String], typ: &str, out: &Path) -> Result<Triples> {
    write_triples_under(root, netlist, top, corners, typ, None, out)
}

/// `vicorner sdf --corners`: the single-corner SDF of `netlist` under the conditions of `sdc`
/// at each of three corners under build/sdf/<top>/, merged into `out`.
pub fn write_triples_under(root: &Path, netlist: &Path, top: &str, corners: &[String], typ: &str, sdc: Option<&Path>, out: &Path) -> Result<Triples> {
    check_corners(root, corners, typ)?;
    ensure!(netlist.is_file(), "no netlist {}", netlist.display());
    let dir = root.join("build/sdf").join(top);
    let mut files = Vec::new();
    let mut typ_arcs = Vec::new();
    for (k, c) in corners.iter().enumerate() {
        let path = dir.join(format!("{c}.sdf"));
        let s = write_under(root, netlist, top, c, sdc, &path)?;
        if k == 0 {
            for line in s.conditions.lines() {
                eprintln!("sdf: {line}");
            }
        }
        eprintln!("sdf: {c}: {} ({} IOPATHs, equal to OpenSTA's arc delays and read back)", crate::report::shown(root, &s.path), s.paths.len());
        if c == typ {
            typ_arcs = s.arcs;
        }
        files.push(path);
    }
    let corner_files = read_corner_files(root, &files)?;
    let mut t = merge_files(root, corner_files, typ, out, Some((netlist, top)))?;
    t.typ_arcs = typ_arcs;
    Ok(t)
}

/// An arc as the report groups values: cell type, entry and edge.
type ArcKey = (String, String, bool);

/// Per corner, how many values take their max from it; a value equal at two corners counts
/// for each. Then the arcs whose max is the coldest corner's at some instance, with the
/// number of such instances and of all instances of the arc.
pub fn max_counts(t: &Triples) -> (Vec<usize>, Option<usize>, BTreeMap<ArcKey, (usize, usize)>) {
    let m = &t.merged;
    let mut counts = vec![0; m.corners.len()];
    for v in &m.values {
        for &k in &v.max_from {
            counts[k] += 1;
        }
    }
    let temps = &m.temperatures;
    let coldest = temps.iter().enumerate().filter_map(|(k, t)| t.map(|t| (k, t))).min_by(|a, b| a.1.total_cmp(&b.1));
    let coldest = coldest.filter(|(k, t)| temps.iter().enumerate().all(|(j, u)| j == *k || u.is_some_and(|u| u > *t))).map(|(k, _)| k);
    let mut arcs: BTreeMap<ArcKey, (usize, usize)> = BTreeMap::new();
    if let Some(c) = coldest {
        for v in &m.values {
            let e = arcs.entry((v.celltype.clone(), v.entry.clone(), v.rise)).or_default();
            e.1 += 1;
            if v.max_from.contains(&c) {
                e.0 += 1;
            }
        }
        arcs.retain(|_, (cold, _)| *cold > 0);
    }
    (counts, coldest, arcs)
}

/// The lines `vicorner sdf` prints after a merge.
pub fn triples_lines(root: &Path, t: &Triples) -> Vec<String> {
    let m = &t.merged;
    let (counts, coldest, arcs) = max_counts(t);
    let mut out = vec![format!(
        "sdf: wrote {} ({} values of {} entries; min and max by value, typ from {}; {} values equal the single-corner files; {} read back by OpenSTA within {VALUE_TOLERANCE_PS} ps)",
        crate::report::shown(root, &t.path),
        m.values.len(),
        m.values.len() / 2,
        m.corners[m.typ],
        t.checked,
        t.read_back
    )];
    for (k, c) in m.corners.iter().enumerate() {
        out.push(format!("sdf: max from {c}: {} of {} values", counts[k], m.values.len()));
    }
    match coldest {
        Some(c) => {
            out.push(format!("sdf: {} arcs and edges take their max from the coldest corner, {}, at some instance:", arcs.len(), m.corners[c]));
            for ((cell, entry, rise), (cold, all)) in &arcs {
                out.push(format!("sdf:   {cell} {entry} {}: {cold} of {all} instances", if *rise { "rise" } else { "fall" }));
            }
        }
        None => out.push("sdf: no one corner is the coldest, so no arc is named for it".to_string()),
    }
    match m.negatives().len() {
        0 => out.push("sdf: no negative value".to_string()),
        n => out.push(format!("sdf: {n} negative values, each listed above, which a Verilog simulator sets to zero")),
    }
    out
}

/// The report "SDF triples" of a merge made by `command`.
pub fn triples_markdown(root: &Path, t: &Triples, command: &str) -> Result<String> {
    let m = &t.merged;
    let (counts, coldest, arcs) = max_counts(t);
    let mut s = String::from("# SDF triples\n\n");
    s += &format!("Made by `{command}`. ");
    s += &format!(
        "Every value of the merged file is `(min:typ:max)`, where min is the least and max the greatest of the three corners' values of that entry and edge, and typ is the value of {}. No corner name decides min or max.\n\n",
        m.corners[m.typ]
    );
    s += "| corner | single-corner file | library | library comment |\n|---|---|---|---|\n";
    for (corner, library, path) in &t.sources {
        let text = std::fs::read_to_string(root.join(library)).with_context(|| format!("cannot read {library}"))?;
        let comment = text.lines().find_map(|l| l.trim().strip_prefix("comment : \"")).map(|c| c.trim_end_matches("\";").to_string()).unwrap_or_default();
        s += &format!("| {corner} | {} | {library} | {} |\n", crate::report::shown(root, path), comment.split(';').next().unwrap_or(""));
    }
    s += &format!(
        "\nThe merged file holds {} values (rise and fall of {} entries). Each agrees with the three single-corner files as read back from disk ({} values, `sdf::check_triples`), and OpenSTA's `read_sdf` of the merged file gives its min fields in min analysis and its max fields in max analysis within {VALUE_TOLERANCE_PS} ps ({} values).\n\n",
        m.values.len(),
        m.values.len() / 2,
        t.checked,
        t.read_back
    );
    s += "## Where the maxima come from\n\nA value equal at two corners counts for each.\n\n| corner | values whose max is this corner's |\n|---|---|\n";
    for (k, c) in m.corners.iter().enumerate() {
        s += &format!("| {c} | {} of {} |\n", counts[k], m.values.len());
    }
    match coldest {
        Some(c) => {
            s += &format!(
                "\nThese arcs and edges take their max from the coldest corner, {}, at the instances counted. A timing engineer who takes the cold corner as the fast one misses them.\n\n| cell | entry | edge | instances with the max at {} | instances |\n|---|---|---|---|---|\n",
                m.corners[c], m.corners[c]
            );
            for ((cell, entry, rise), (cold, all)) in &arcs {
                s += &format!("| {cell} | `{entry}` | {} | {cold} | {all} |\n", if *rise { "rise" } else { "fall" });
            }
        }
        None => s += "\nNo one corner is the coldest, so no arc is named for it.\n",
    }
    s += "\n## Negative values\n\n";
    let neg = m.negatives();
    if neg.is_empty() {
        s += "No value of the merged file is negative.\n";
    } else {
        s += "Icarus sets a negative path delay to zero, so a gate-level run at min (`iverilog -T min`) takes these edges as zero and is later than OpenSTA's min analysis.\n\n| instance | cell | entry | edge | (min:typ:max) ns |\n|---|---|---|---|---|\n";
        for v in neg {
            s += &format!("| {} | {} | `{}` | {} | ({:.4}:{:.4}:{:.4}) |\n", v.instance, v.celltype, v.entry, if v.rise { "rise" } else { "fall" }, v.merged[0], v.merged[1], v.merged[2]);
        }
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LISTING: &str = "sdf written: x.sdf\ninstance u1 sg13g2_a22oi_1 A1 Y\nA1 -> Y combinational\n  ^ -> v 98.46:98.46\n  v -> ^ 119.46:119.46\nA1 -> Y combinational\n  Condition: (A2*B1)*!B2\n  ^ -> v 93.69:93.69\n  v -> ^ 109.19:109.19\narcs written\n";

    fn path(cond: Option<&str>, rise: f64, fall: f64) -> IoPath {
        IoPath { instance: "u1".into(), cell: "sg13g2_a22oi_1".into(), cond: cond.map(Into::into), from: "A1".into(), to: "Y".into(), rise_ns: [rise; 3], fall_ns: [fall; 3], line: 7 }
    }

    #[test]
    fn the_arc_listing_reads_with_conditions_and_edges() {
        println!("arcs: two arc sets of a22oi_1 A1 -> Y, one with a condition");
        let a = parse_arcs(LISTING).unwrap();
        assert_eq!(a.len(), 4);
        assert_eq!((a[0].condition.as_deref(), a[0].input_rises, a[0].output_rises, a[0].min_ps), (None, true, false, 98.46));
        assert_eq!((a[3].condition.as_deref(), a[3].input_rises, a[3].output_rises, a[3].max_ps), (Some("(A2*B1)*!B2"), false, true, 109.19));
    }

    #[test]
    fn garbled_arc_listings_fail_naming_the_line() {
        for (text, says) in [
            (LISTING.replace("98.46:98.46", "98.46"), "line 4"),
            (LISTING.replace("  v -> ^ 119.46:119.46\n", "  v -> ^ 119.46:118.00\n"), "line 5"),
            (LISTING.replace("Condition: (A2*B1)*!B2", "Condition: (A2*B1*"), "line 7"),
            (LISTING.replace("arcs written\n", ""), "no end line"),
            (LISTING.replace("A1 -> Y combinational\n  ^", "A1 -> Y rising_edge\n  ^"), "line 3"),
            (LISTING.replace("  ^ -> v 93.69", "Warning: something\n  ^ -> v 93.69"), "line 8"),
        ] {
            println!("arcs: garbled listing fails naming {says}");
            let e = format!("{:#}", parse_arcs(&text).unwrap_err());
            assert!(e.contains(says), "{e}");
        }
    }

    #[test]
    fn conditions_match_across_the_two_syntaxes() {
        println!("conditions: Verilog COND against Liberty when");
        assert!(same_condition("A2==1'b1 && B1==1'b1 && B2==1'b0", "(A2*B1)*!B2").unwrap());
        assert!(!same_condition("A2==1'b1 && B1==1'b0 && B2==1'b1", "(A2*B1)*!B2").unwrap());
        assert!(same_condition("A2==1'b1 &&", "A2").is_err());
    }

    #[test]
    fn values_within_1_ps_pass_and_past_it_or_swapped_fail() {
        let arcs = parse_arcs(LISTING).unwrap();
        let good = [path(None, 0.11946, 0.09846), path(Some("A2==1'b1 && B1==1'b1 && B2==1'b0"), 0.10919, 0.09369)];
        println!("values: equal values pass");
        assert_eq!(check_values(&good, &arcs).unwrap(), 4);
        println!("values: 0.99 ps off passes, 1.01 ps off fails");
        for field in 0..3 {
            let mut near = good.clone();
            near[1].rise_ns[field] += 0.00099;
            check_values(&near, &arcs).unwrap();
            near[1].rise_ns[field] += 0.00002;
            let e = format!("{:#}", check_values(&near, &arcs).unwrap_err());
            assert!(e.contains("line 7") && e.contains("rise") && e.contains("0.1102"), "{e}");
        }
        println!("values: typ must be the mean of an arc's min and max");
        let listing = LISTING.replace("  v -> ^ 109.19:109.19", "  v -> ^ 108.19:110.19");
        let spread = parse_arcs(&listing).unwrap();
        let mut mean = good.clone();
        mean[1].rise_ns = [0.10819, 0.10919, 0.11019];
        check_values(&mean, &spread).unwrap();
        mean[1].rise_ns[1] = 0.11030;
        assert!(check_values(&mean, &spread).is_err());
        println!("values: rise and fall swapped fails");
        let swapped = [good[0].clone(), path(Some("A2==1'b1 && B1==1'b1 && B2==1'b0"), 0.09369, 0.10919)];
        assert!(check_values(&swapped, &arcs).is_err());
        println!("values: an arc without IOPATH fails, and an IOPATH without arc");
        let e = format!("{:#}", check_values(&good[..1], &arcs).unwrap_err());
        assert!(e.contains("has no IOPATH"), "{e}");
        let other = [good[0].clone(), good[1].clone(), path(Some("A2==1'b1 && B1==1'b0 && B2==1'b0"), 0.1, 0.1)];
        let e = format!("{:#}", check_values(&other, &arcs).unwrap_err());
        assert!(e.contains("has no arc in OpenSTA"), "{e}");
    }

    #[test]
    fn a_default_after_its_cond_iopaths_fails() {
        let d = path(None, 0.1, 0.1);
        let c = path(Some("A2==1'b1 && B1==1'b1 && B2==1'b0"), 0.1, 0.1);
        println!("order: default first passes, default after its COND fails");
        check_default_first(&[d.clone(), c.clone()]).unwrap();
        assert!(check_default_first(&[c.clone(), d.clone()]).is_err());
        let mut other = c.clone();
        other.from = "A2".into();
        check_default_first(&[other, d]).unwrap();
    }

    #[test]
    fn applied_in_file_order_each_cond_keeps_its_value_only_after_its_default() {
        let d = path(None, 0.3, 0.4);
        let c = path(Some("A2==1'b1 && B1==1'b1 && B2==1'b0"), 0.1, 0.2);
        let e = path(Some("A2==1'b1 && B1==1'b0 && B2==1'b0"), 0.15, 0.25);
        println!("file order: default, then its CONDs keep their values");
        check_file_order(&[d.clone(), c.clone(), e.clone()]).unwrap();
        println!("file order: a default after the CONDs overwrites them, and fails naming the line");
        let mut late = d.clone();
        late.line = 9;
        let err = format!("{:#}", check_file_order(&[c.clone(), e.clone(), late]).unwrap_err());
        assert!(err.contains("values of line 9"), "{err}");
        println!("file order: a default of other pins does not touch them");
        let mut other = d.clone();
        other.from = "B1".into();
        check_file_order(&[c, e, other]).unwrap();
    }

    #[test]
    fn read_back_delays_must_equal_the_min_and_max_fields() {
        let listing = LISTING.replace("sdf written", "sdf read").replace("  ^ -> v 93.69:93.69", "  ^ -> v 90.00:95.00");
        let arcs = parse_listing(&listing, "sdf read").unwrap();
        let mut c = path(Some("A2==1'b1 && B1==1'b1 && B2==1'b0"), 0.10919, 0.0);
        c.fall_ns = [0.0900, 0.0925, 0.0950];
        let good = [path(None, 0.11946, 0.09846), c];
        println!("read back: min and max equal pass, typ is not read back");
        assert_eq!(check_read_back(&good, &arcs).unwrap(), 4);
        println!("read back: a min 1.01 ps off fails, 0.99 ps passes, on either field");
        for field in [0, 2] {
            let mut near = good.clone();
            near[1].fall_ns[field] += 0.00099;
            check_read_back(&near, &arcs).unwrap();
            near[1].fall_ns[field] += 0.00002;
            let e = format!("{:#}", check_read_back(&near, &arcs).unwrap_err());
            assert!(e.contains("line 7") && e.contains("fall: file"), "{e}");
        }
        println!("read back: min and max swapped fails");
        let mut swapped = good.clone();
        swapped[1].fall_ns = [0.0950, 0.0925, 0.0900];
        assert!(check_read_back(&swapped, &arcs).is_err());
        println!("read back: an arc with no IOPATH fails");
        let e = format!("{:#}", check_read_back(&good[..1], &arcs).unwrap_err());
        assert!(e.contains("has no IOPATH"), "{e}");
        println!("read back: a listing without its start line fails");
        assert!(parse_listing(LISTING, "sdf read").is_err());
    }

    #[test]
    fn only_zero_interconnects_are_dropped() {
        let text = "(DELAYFILE\n (SDFVERSION \"3.0\")\n (TIMESCALE 1ns)\n (CELL\n  (CELLTYPE \"t\")\n  (INSTANCE)\n  (DELAY\n   (ABSOLUTE\n    (INTERCONNECT a u0/A (0.0000:0.0000:0.0000))\n   )\n  )\n )\n (CELL\n  (CELLTYPE \"sg13g2_buf_8\")\n  (INSTANCE u0)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A X (0.1) (0.2))\n   )\n  )\n )\n)\n";
        println!("interconnect: a zero entry goes, and the top CELL with it");
        let mut f = sdf::read::read(text).unwrap();
        assert_eq!(drop_zero_interconnects(&mut f).unwrap(), 1);
        assert_eq!(f.cells.len(), 1);
        assert_eq!(f.cells[0].instance, "u0");
        println!("interconnect: a wire delay of 0.1 ps fails naming its line");
        let mut wire = sdf::read::read(&text.replace("(0.0000:0.0000:0.0000)", "(0.0000:0.0001:0.0000)")).unwrap();
        let e = format!("{:#}", drop_zero_interconnects(&mut wire).unwrap_err());
        assert!(e.contains("line 9: INTERCONNECT a u0/A is not zero"), "{e}");
    }

    fn merged_value(max_from: Vec<usize>, rise: bool, entry: &str) -> merge::MergedValue {
        merge::MergedValue { instance: "u1".into(), celltype: "sg13g2_xor2_1".into(), entry: entry.into(), rise, corners: vec![[0.1; 3]; 3], merged: [0.1, 0.1, 0.1], max_from }
    }

    #[test]
    fn max_counts_against_a_count_worked_out_here() {
        let sources: Vec<(String, String, PathBuf)> =
            ["typ", "hot", "cold"].iter().map(|c| (c.to_string(), format!("build/lib/{c}.lib"), PathBuf::from(format!("{c}.sdf")))).collect();
        // five values: cold alone twice, hot alone once, cold and typ equal once, all three once;
        // so typ 2, hot 2, cold 4, and the cold arcs are A X rise (2 of 2 values of its own
        // instance), A X fall (1 of 1) and B X fall (1 of 2)
        let values = vec![
            merged_value(vec![2], true, "IOPATH A X"),
            merged_value(vec![0, 2], true, "IOPATH A X"),
            merged_value(vec![0, 1, 2], false, "IOPATH A X"),
            merged_value(vec![1], false, "IOPATH B X"),
            merged_value(vec![2], false, "IOPATH B X"),
        ];
        let file = sdf::read::read("(DELAYFILE\n (SDFVERSION \"3.0\")\n (TIMESCALE 1ns)\n (CELL\n  (CELLTYPE \"sg13g2_xor2_1\")\n  (INSTANCE u1)\n )\n)\n").unwrap();
        let merged = Merged { file, corners: vec!["typ".into(), "hot".into(), "cold".into()], typ: 0, temperatures: vec![Some(25.0), Some(150.0), Some(-40.0)], values };
        let t = Triples { path: PathBuf::from("m.sdf"), merged, checked: 0, read_back: 0, sources, typ_arcs: vec![] };
        println!("max counts: typ 2, hot 2, cold 4 of 5 values; cold is the third corner given");
        let (counts, coldest, arcs) = max_counts(&t);
        assert_eq!(counts, [2, 2, 4]);
        assert_eq!(coldest, Some(2));
        let got: Vec<(String, bool, usize, usize)> = arcs.iter().map(|((_, e, r), (c, a))| (e.clone(), *r, *c, *a)).collect();
        assert_eq!(got, [("IOPATH A X".to_string(), false, 1, 1), ("IOPATH A X".to_string(), true, 2, 2), ("IOPATH B X".to_string(), false, 1, 2)]);
        println!("max counts: the coldest corner given first is found too, and two equally cold corners name none");
        let mut first = Triples { merged: Merged { temperatures: vec![Some(-40.0), Some(150.0), Some(25.0)], ..t.merged.clone() }, sources: t.sources.clone(), typ_arcs: vec![], ..t };
        assert_eq!(max_counts(&first).1, Some(0));
        first.merged.temperatures = vec![Some(-40.0), Some(150.0), Some(-40.0)];
        let (_, coldest, arcs) = max_counts(&first);
        assert_eq!((coldest, arcs.len()), (None, 0));
    }

    const WRITTEN_SDC: &str = "###\n# Created by write_sdc\ncurrent_design top\ncreate_clock -name v -period 5.000000 \nset_max_delay\\\n    -to [get_ports {x.q}] 1.000000\nset_load -pin_load 0.020000 [get_ports {x.q}]\nset_load -wire_load -rise -max 0.001000 [get_ports {x.q}]\nset_driving_cell -rise  -min -lib_cell sg13g2_buf_8 -pin {X} -input_transition_rise 0.050000 -input_transition_fall 0.000000 [get_ports {s}]\nset_input_transition 0.300000 [get_ports {a[0]}]\nset_input_transition -fall -max 0.200000 [get_ports {s}]\n";

    #[test]
    fn a_written_sdc_reads_by_port_and_field() {
        println!("sdc: loads, a driving cell on one field, transitions, a continued line passed over");
        let s = parse_written_sdc(WRITTEN_SDC).unwrap();
        assert_eq!(s.transitions["a[0]"], [Some(0.3); 4]);
        assert_eq!(s.transitions["s"], [None, None, None, Some(0.2)]);
        assert_eq!(s.loads["x.q"][1], (Some(0.02), Some(0.001)));
        assert_eq!(s.loads["x.q"][3], (Some(0.02), None));
        let cell = s.cells["s"][0].clone().unwrap();
        assert_eq!((cell.cell.as_str(), cell.pin.as_str(), cell.from_pin, cell.input_ns), ("sg13g2_buf_8", "X", None, [0.05, 0.0]));
        assert!(s.cells["s"][1..].iter().all(Option::is_none));
    }

    #[test]
    fn garbled_or_unread_sdc_lines_fail_naming_the_line() {
        for (text, says) in [
            ("current_design top\nset_load  0.003000 [get_nets {w[0]}]\n", "line 2: set_load on `[get_nets {w[0]}]` is not read"),
            ("current_design top\n\nset_timing_derate -late 1.100000\n", "line 3: `set_timing_derate` is not read"),
            ("set_case_analysis 0 [get_ports {s}]\n", "line 1: `set_case_analysis` is not read"),
            ("set_load 0.01 [get_ports {y}]\n", "line 1: set_load on port y without -pin_load or -wire_load"),
            ("set_input_transition -rise [get_ports {s}]\n", "line 1: set_input_transition without a value"),
            ("set_input_transition 0.1 [get_ports {s}\n", "line 1: `[` never closed"),
            ("set_input_transition 0.1x [get_ports {s}]\n", "line 1: `0.1x` is no number"),
            ("set_driving_cell -lib_cell sg13g2_buf_8 -pin [get_ports {s}]\n", "line 1: -pin has no value"),
            ("set_max_delay\\\n", "a backslash ends the file"),
        ] {
            println!("sdc: `{}` fails naming {says}", text.trim());
            let e = format!("{:#}", parse_written_sdc(text).unwrap_err());
            assert!(e.contains(says), "{e}");
        }
    }

    fn names(v: &[&str]) -> Vec<String> {
        v.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn a_driving_cell_wins_over_a_transition_and_unset_fields_take_the_defaults() {
        let s = parse_written_sdc(WRITTEN_SDC).unwrap();
        let c = resolve_conditions(&names(&["a[0]", "a[1]", "s"]), &names(&["x.q", "y"]), &s, Some("c.sdc".into())).unwrap();
        println!("conditions: s has a driving cell on rise min, 0.2 ns on fall max, defaults between");
        let s_fields = &c.inputs[2].1;
        assert!(matches!(s_fields[0], Drive::Cell(_)));
        assert_eq!(s_fields[1], Drive::Transition { ns: INPUT_TRANSITION_NS, sdc: false });
        assert_eq!(s_fields[3], Drive::Transition { ns: 0.2, sdc: true });
        println!("conditions: a driving cell wins over a transition on the same field, in either order of the commands");
        for text in [
            "set_input_transition 0.3 [get_ports {s}]\nset_driving_cell -lib_cell sg13g2_buf_8 -pin {X} [get_ports {s}]\n",
            "set_driving_cell -lib_cell sg13g2_buf_8 -pin {X} [get_ports {s}]\nset_input_transition 0.3 [get_ports {s}]\n",
        ] {
            let c = resolve_conditions(&names(&["s"]), &[], &parse_written_sdc(text).unwrap(), None).unwrap();
            assert!(c.inputs[0].1.iter().all(|d| matches!(d, Drive::Cell(_))));
        }
        println!("conditions: x.q's load sums pin and wire parts, y takes the default");
        assert_eq!(c.outputs[0].1[1], Load { pf: 0.021, sdc: true });
        assert_eq!(c.outputs[1].1, [Load { pf: OUTPUT_LOAD_PF, sdc: false }, Load { pf: OUTPUT_LOAD_PF, sdc: false }, Load { pf: OUTPUT_LOAD_PF, sdc: false }, Load { pf: OUTPUT_LOAD_PF, sdc: false }]);
        let lines = c.lines();
        println!("{}", lines.join("\n"));
        assert_eq!(lines[1], "conditions: input transition 0.3 ns (SDC): a[0]");
        assert_eq!(lines[2], "conditions: input transition 0.1 ns (default): a[1]");
        assert!(lines[3].starts_with("conditions: input rise min driving cell sg13g2_buf_8 (X) with 0.05 ns rise and 0 ns fall at its input (SDC), rise max transition 0.1 ns (default)"), "{}", lines[3]);
        assert_eq!(lines[4], "conditions: output rise min load 0.02 pF (SDC), rise max load 0.021 pF (SDC), fall min load 0.02 pF (SDC), fall max load 0.02 pF (SDC): x.q");
        assert_eq!(lines[5], "conditions: output load 0.005 pF (default): y");
    }

    #[test]
    fn the_defaults_fill_only_unset_fields_and_the_check_finds_a_differing_one() {
        let s = parse_written_sdc(WRITTEN_SDC).unwrap();
        let c = resolve_conditions(&names(&["a[0]", "a[1]", "s"]), &names(&["x.q", "y"]), &s, Some("c.sdc".into())).unwrap();
        let d = c.defaults_sdc("defaults").unwrap();
        println!("defaults:\n{d}");
        assert_eq!(
            d,
            "# defaults\nset_input_transition 0.1 [get_ports {a[1]}]\nset_input_transition -rise -max 0.1 [get_ports {s}]\nset_input_transition -fall -min 0.1 [get_ports {s}]\nset_load -pin_load 0.005 [get_ports {y}]\n"
        );
        println!("check: the SDC and the defaults together are what the header states");
        let used = format!("{WRITTEN_SDC}{}", d.replace("0.1 ", "0.100000 ").replace("0.005 ", "0.005000 "));
        c.check_used(&parse_written_sdc(&used).unwrap()).unwrap();
        println!("check: a default left out, and a load 1 fF off, each fail naming the port and field");
        let e = format!("{:#}", c.check_used(&parse_written_sdc(WRITTEN_SDC).unwrap()).unwrap_err());
        assert!(e.contains("input a[1] rise min: transition 0.1 ns (default) stated, OpenSTA holds none"), "{e}");
        let off = used.replace("set_load -pin_load 0.005000 [get_ports {y}]", "set_load -pin_load 0.006000 [get_ports {y}]");
        let e = format!("{:#}", c.check_used(&parse_written_sdc(&off).unwrap()).unwrap_err());
        assert!(e.contains("output y rise min: load 0.005 pF stated, OpenSTA holds 0.006 pF") && e.contains("4 port conditions differ"), "{e}");
    }

    #[test]
    fn settings_on_the_wrong_ports_or_min_above_max_fail() {
        let s = |t: &str| parse_written_sdc(t).unwrap();
        let r = |t: &str| resolve_conditions(&names(&["a"]), &names(&["y"]), &s(t), None).map(|_| ()).map_err(|e| format!("{e:#}"));
        println!("conditions: a transition on an output and a load on an input fail");
        assert!(r("set_input_transition 0.1 [get_ports {y}]\n").unwrap_err().contains("an input transition on y, which is no input port"));
        assert!(r("set_load -pin_load 0.1 [get_ports {a}]\n").unwrap_err().contains("a load on a, which is no output port"));
        println!("conditions: min equal to max passes, min 0.1 fF or 1 ps above max fails, in either field pair");
        r("set_load -pin_load -min 0.005 [get_ports {y}]\n").unwrap();
        assert!(r("set_load -pin_load -min 0.0051 [get_ports {y}]\n").unwrap_err().contains("output y rise: min load 0.0051 pF above max load 0.005 pF"));
        r("set_input_transition -fall -max 0.1 [get_ports {a}]\nset_input_transition -fall -min 0.1 [get_ports {a}]\n").unwrap();
        assert!(r("set_input_transition -fall -max 0.099 [get_ports {a}]\n").unwrap_err().contains("input a fall: min transition 0.1 ns (default) above max transition 0.099 ns (SDC)"));
        r("set_input_transition -rise -max 0.101 [get_ports {a}]\n").unwrap();
    }

    #[test]
    fn the_port_listing_reads_and_garbled_ones_fail() {
        let text = "input a[0]\ninput s\noutput x.q\nports written\n";
        assert_eq!(parse_ports(text).unwrap(), (names(&["a[0]", "s"]), names(&["x.q"])));
        for (bad, says) in [(text.replace("ports written\n", ""), "no end line"), (text.replace("input s", "inout s"), "line 2"), (format!("{text}input t\n"), "line 5")] {
            println!("ports: garbled listing fails naming {says}");
            assert!(format!("{:#}", parse_ports(&bad).unwrap_err()).contains(says));
        }
    }

    #[test]
    fn escaped_sdf_names_match_opensta_names() {
        println!("names: escapes dropped, the divider kept");
        assert_eq!(sdf_name("u1\\.m"), "u1.m");
        assert_eq!(sdf_name("u2/u0"), "u2/u0");
        assert_eq!(sdf_name("a\\[0\\]/x\\\\y"), "a[0]/x\\y");
    }

    #[test]
    fn a_driving_cell_delay_may_stand_only_on_its_own_port() {
        let text = "(DELAYFILE\n (SDFVERSION \"3.0\")\n (TIMESCALE 1ns)\n (CELL\n  (CELLTYPE \"t\")\n  (INSTANCE)\n  (DELAY\n   (ABSOLUTE\n    (INTERCONNECT s u0/A (0.0063:0.0063:0.0063) (0.0064:0.0064:0.0064))\n    (INTERCONNECT a u0/B (0.0000:0.0000:0.0000))\n   )\n  )\n )\n)\n";
        println!("interconnect: a value from the driven port s is dropped and counted");
        let mut f = sdf::read::read(text).unwrap();
        assert_eq!(drop_interconnects(&mut f, &names(&["s"])).unwrap(), (1, 1, 0.0064));
        assert!(f.cells.is_empty());
        println!("interconnect: the same value with s undriven fails naming its line");
        let mut f = sdf::read::read(text).unwrap();
        assert!(format!("{:#}", drop_interconnects(&mut f, &names(&["a"])).unwrap_err()).contains("line 9: INTERCONNECT s u0/A is not zero"));
    }

    #[test]
    fn written_corners_come_from_both_folders() {
        let t = tempfile::tempdir().unwrap();
        let root = t.path();
        println!("corners: none written yet");
        assert!(written_corners(root).unwrap().is_empty());
        std::fs::create_dir_all(root.join(matrix::LIB_DIR)).unwrap();
        for f in ["build/lib/vicorner_sg13g2_typ_1p20V_25C.lib", "build/lib/vicorner_sg13g2_cold_lowsupply.lib", "build/lib/notes.txt", "build/lib/matrix/vicorner_sg13g2_matrix_ss_1p08V_0C.lib"] {
            std::fs::write(root.join(f), "").unwrap();
        }
        println!("corners: build/lib in name order, then the matrix");
        assert_eq!(written_corners(root).unwrap(), ["cold_lowsupply", "typ_1p20V_25C", "matrix_ss_1p08V_0C"]);
    }
}
