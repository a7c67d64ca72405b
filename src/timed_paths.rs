//! Whole timed paths

use crate::deck;
use crate::liberty::{Direction, Thresholds};
use crate::logic::{Expr, parse_liberty};
use crate::measure::Edge;
use crate::netlist::{Netlist, Signal};
use crate::plan::{ArcPlan, CellPlan, Setup};
use crate::spec::{self, SpecCorner};
use crate::sta_compare::{self, BOUND, Compared, word};
use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The fixed paths, the deck template and the OpenSTA script, relative to the project's root.
pub const PATHS_FILE: &str = "tests/cases/paths/paths.toml";
pub const TEMPLATE: &str = "decks/path.sp";
pub const STA_SCRIPT: &str = "sta/timed_paths.tcl";
/// The report, under report::report_dir: reports/ only when every gate corner was judged.
pub const REPORT_FILE: &str = "timed-paths.md";

/// Settle time after the input ramp (ns): the first stage's, then each further stage's. A
/// twelve-stage path at cold_lowsupply takes about 4.2 ns.
const SETTLE_NS: f64 = 2.5;
const SETTLE_NS_PER_STAGE: f64 = 0.5;
/// The limits of the largest time step (ps).
const STEP_LEAST_PS: f64 = 1.0;
const STEP_GREATEST_PS: f64 = 5.0;

/// Nodes of the deck itself, which no net of a netlist may take.
const DECK_NODES: [&str; 5] = ["0", "vdd", "vss", "hi", "lo"];

// cells

/// What a path needs of a cell: its subcircuit ports in order, its pins, the function of each
/// output and its arcs under every side state.
#[derive(Debug, Clone)]
pub struct CellView {
    pub name: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, Expr)>,
    pub arcs: Vec<ArcPlan>,
}

impl CellView {
    /// A cell as the plan holds it, with the function of each output.
    pub fn of(cp: &CellPlan) -> Result<CellView> {
        let mut outputs = Vec::new();
        for p in cp.kit.pins.iter().filter(|p| p.direction == Direction::Output) {
            let f = p.function.as_deref().with_context(|| format!("{}: output {} has no function", cp.kit.name, p.name))?;
            outputs.push((p.name.clone(), parse_liberty(f).with_context(|| format!("{}: function of {}", cp.kit.name, p.name))?));
        }
        Ok(CellView { name: cp.kit.name.clone(), ports: cp.ports.clone(), inputs: cp.inputs.clone(), outputs, arcs: cp.arcs.clone() })
    }

    fn is_output(&self, pin: &str) -> bool {
        self.outputs.iter().any(|(p, _)| p == pin)
    }
}

fn cell<'a>(cells: &'a [CellView], name: &str) -> Result<&'a CellView> {
    cells.iter().find(|c| c.name == name).with_context(|| format!("cell {name} is not among the cells built"))
}

/// The level of every net of `n` with its inputs at `inputs`, each instance's outputs from
/// its cell's function.
pub fn levels(n: &Netlist, cells: &[CellView], inputs: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>> {
    let mut known = inputs.clone();
    ensure!(n.assigns.is_empty(), "module {}: assign is not read in a timed path's netlist", n.module);
    let mut left: Vec<&crate::netlist::Instance> = n.instances.iter().collect();
    while !left.is_empty() {
        let before = left.len();
        let mut waiting = Vec::new();
        for i in left {
            let c = cell(cells, &i.cell)?;
            let value = |pin: &str| match i.pin(pin) {
                Some(Signal::Const(b)) => Some(*b),
                Some(Signal::Net(net)) => known.get(net).copied(),
                None => None,
            };
            if !c.inputs.iter().all(|p| value(p).is_some()) {
                waiting.push(i);
                continue;
            }
            let mut out = Vec::new();
            for (pin, f) in &c.outputs {
                let v = f.eval(&value).with_context(|| format!("instance {} ({}) output {pin}", i.name, c.name))?;
                if let Some(Signal::Net(net)) = i.pin(pin) {
                    out.push((net.clone(), v));
                }
            }
            known.extend(out);
        }
        ensure!(waiting.len() < before, "module {}: instance {} never has every input known (a loop or an undriven net)", n.module, waiting[0].name);
        left = waiting;
    }
    Ok(known)
}

// paths

/// One cell of a path: the instance, the input pin the path enters and the output it leaves by.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub output_net: String,
}

impl Stage {
    /// As in messages: u4 (sg13g2_mux2_1 X)
    pub fn label(&self) -> String {
        format!("{} ({} {})", self.instance, self.cell, self.output)
    }
}

/// A fixed path: its netlist, the input that toggles, the output, every other input's level
/// and the stages in order.
#[derive(Debug, Clone)]
pub struct TimedPath {
    pub name: String,
    pub netlist_file: String,
    pub netlist: Netlist,
    pub input: String,
    pub output: String,
    pub side: BTreeMap<String, bool>,
    pub stages: Vec<Stage>,
    /// The transition of the path's input (ns, 20-80 %) and the capacitor on every output port
    /// (pF): the path's own, or the file's.
    pub input_transition_ns: f64,
    pub output_load_pf: f64,
}

/// Every path of the file, and the transition of a path's input (ns, 20-80 %) and the
/// capacitor on every output port (pF) of each path that gives neither of its own.
#[derive(Debug, Clone)]
pub struct Paths {
    pub input_transition_ns: f64,
    pub output_load_pf: f64,
    pub paths: Vec<TimedPath>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PathsFile {
    input_transition_ns: f64,
    output_load_pf: f64,
    path: Vec<toml::Spanned<PathEntry>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PathEntry {
    name: String,
    netlist: String,
    input: String,
    output: String,
    stages: Vec<String>,
    side: BTreeMap<String, u8>,
    input_transition_ns: Option<f64>,
    output_load_pf: Option<f64>,
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

/// Reads the path file; netlists are read relative to `root`. Errors name the file and line.
pub fn read_paths(root: &Path, file: &Path, cells: &[CellView]) -> Result<Paths> {
    let text = std::fs::read_to_string(file).with_context(|| format!("cannot read {}", file.display()))?;
    parse_paths(&text, &file.display().to_string(), root, cells)
}

/// The paths of `text`, named `source` in errors.
pub fn parse_paths(text: &str, source: &str, root: &Path, cells: &[CellView]) -> Result<Paths> {
    let f: PathsFile = toml::from_str(text).with_context(|| format!("garbled path file {source}"))?;
    positive(f.input_transition_ns, f.output_load_pf).with_context(|| source.to_string())?;
    ensure!(!f.path.is_empty(), "{source}: no path");
    let mut netlists: BTreeMap<String, Netlist> = BTreeMap::new();
    let mut paths: Vec<TimedPath> = Vec::new();
    for entry in &f.path {
        let line = line_of(text, entry.span().start);
        let e = entry.get_ref();
        let at = || format!("{source} line {line}: path {}", e.name);
        ensure!(!paths.iter().any(|p| p.name == e.name), "{}: the name stands twice", at());
        if !netlists.contains_key(&e.netlist) {
            let n = crate::netlist::read(&root.join(&e.netlist)).with_context(at)?;
            netlists.insert(e.netlist.clone(), n);
        }
        let p = resolve(e, &netlists[&e.netlist], cells, (f.input_transition_ns, f.output_load_pf)).with_context(at)?;
        paths.push(p);
    }
    Ok(Paths { input_transition_ns: f.input_transition_ns, output_load_pf: f.output_load_pf, paths })
}

/// An input transition and an output capacitor that a deck can take.
fn positive(input_transition_ns: f64, output_load_pf: f64) -> Result<()> {
    ensure!(input_transition_ns.is_finite() && input_transition_ns > 0.0, "input_transition_ns {input_transition_ns} is not a positive time");
    ensure!(output_load_pf.is_finite() && output_load_pf > 0.0, "output_load_pf {output_load_pf} is not a positive capacitance");
    Ok(())
}

/// A path of the file; its input transition (ns) and output capacitor (pF) are its own, or else
/// `file`'s.
fn resolve(e: &PathEntry, n: &Netlist, cells: &[CellView], file: (f64, f64)) -> Result<TimedPath> {
    ensure!(safe_name(&e.name), "the name is not a plain word of letters, digits, '-' and '_'");
    let (input_transition_ns, output_load_pf) = (e.input_transition_ns.unwrap_or(file.0), e.output_load_pf.unwrap_or(file.1));
    positive(input_transition_ns, output_load_pf)?;
    ensure!(n.inputs.contains(&e.input), "{} is not an input of module {}", e.input, n.module);
    ensure!(n.outputs.contains(&e.output), "{} is not an output of module {}", e.output, n.module);
    for net in n.nets() {
        ensure!(spice_node(&net), "net {net} of module {} cannot be a node of the deck", n.module);
    }
    let mut side = BTreeMap::new();
    for (port, v) in &e.side {
        ensure!(n.inputs.contains(port) && *port != e.input, "side value for {port}, which is not another input of module {}", n.module);
        ensure!(*v <= 1, "side value {v} of {port} is neither 0 nor 1");
        side.insert(port.clone(), *v == 1);
    }
    if let Some(missing) = n.inputs.iter().find(|i| **i != e.input && !side.contains_key(*i)) {
        bail!("input {missing} has no side value");
    }
    ensure!(!e.stages.is_empty(), "no stage");
    let mut stages = Vec::new();
    let mut net = e.input.clone();
    for name in &e.stages {
        let i = n.instances.iter().find(|i| i.name == *name).with_context(|| format!("module {} has no instance {name}", n.module))?;
        let c = cell(cells, &i.cell)?;
        let on_net: Vec<&String> = i.pins.iter().filter(|(p, s)| !c.is_output(p) && *s == Signal::Net(net.clone())).map(|(p, _)| p).collect();
        let pin = match on_net.as_slice() {
            [p] => (*p).clone(),
            [] => bail!("stage {name} has no input on net {net}"),
            _ => bail!("stage {name} has {} inputs on net {net}; a path enters by one", on_net.len()),
        };
        let output = match c.outputs.as_slice() {
            [(o, _)] => o.clone(),
            _ => bail!("stage {name}: {} has {} outputs; a stage leaves by one", c.name, c.outputs.len()),
        };
        let Some(Signal::Net(out_net)) = i.pin(&output) else { bail!("stage {name}: output {output} drives no net") };
        stages.push(Stage { instance: name.clone(), cell: c.name.clone(), pin, output: output.clone(), output_net: out_net.clone() });
        net = out_net.clone();
    }
    ensure!(net == e.output, "the last stage drives {net}, not the output {}", e.output);
    Ok(TimedPath {
        name: e.name.clone(),
        netlist_file: e.netlist.clone(),
        netlist: n.clone(),
        input: e.input.clone(),
        output: e.output.clone(),
        side,
        stages,
        input_transition_ns,
        output_load_pf,
    })
}

fn safe_name(s: &str) -> bool {
    !s.is_empty() && s.chars().all(|c| c.is_ascii_alphanumeric() || c == '-' || c == '_')
}

/// A net name that ngspice takes as a node of its own: a plain identifier that no node of
/// the deck has, in any case.
fn spice_node(net: &str) -> bool {
    let mut chars = net.chars();
    let first = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    first && chars.all(|c| c.is_ascii_alphanumeric() || c == '_') && !DECK_NODES.contains(&net.to_ascii_lowercase().as_str())
}

impl TimedPath {
    /// Every input's level with the path's input at `high`.
    pub fn inputs(&self, high: bool) -> BTreeMap<String, bool> {
        let mut v = self.side.clone();
        v.insert(self.input.clone(), high);
        v
    }

    /// The arc of each stage, from the cells' functions: the state of the stage's other
    /// inputs with the path's input low and high. A stage whose state changes with the input,
    /// or under which its pin does not control its output, has no arc (None).
    pub fn arcs<'a>(&self, cells: &'a [CellView]) -> Result<Vec<Option<&'a ArcPlan>>> {
        let low = levels(&self.netlist, cells, &self.inputs(false))?;
        let high = levels(&self.netlist, cells, &self.inputs(true))?;
        let mut out = Vec::new();
        for st in &self.stages {
            let c = cell(cells, &st.cell)?;
            let i = self.netlist.instances.iter().find(|i| i.name == st.instance).context("stage instance")?;
            let level = |lv: &BTreeMap<String, bool>, pin: &str| match i.pin(pin) {
                Some(Signal::Const(b)) => Some(*b),
                Some(Signal::Net(n)) => lv.get(n).copied(),
                None => None,
            };
            let arc = c.arcs.iter().find(|a| {
                a.related_pin == st.pin
                    && a.output == st.output
                    && a.state.values.iter().all(|(p, v)| level(&low, p) == Some(*v) && level(&high, p) == Some(*v))
            });
            out.push(arc);
        }
        Ok(out)
    }

    /// The stages as the report lists them: u2 xor2_1 A->X when !B, ...
    pub fn stages_label(&self, cells: &[CellView]) -> Result<String> {
        let arcs = self.arcs(cells)?;
        let words: Vec<String> = self
            .stages
            .iter()
            .zip(arcs)
            .map(|(st, a)| {
                let arc = a.map_or(format!("{}->{} (no arc under the side values)", st.pin, st.output), ArcPlan::label);
                format!("{} {} {arc}", st.instance, st.cell.trim_start_matches("sg13g2_"))
            })
            .collect();
        Ok(words.join(", "))
    }

    /// Side inputs for OpenSTA's set_case_analysis: "a0 0 a1 1 ..."
    pub fn case_values(&self) -> String {
        self.side.iter().map(|(p, v)| format!("{p} {}", *v as u8)).collect::<Vec<_>>().join(" ")
    }
}

// deck

fn g(x: f64) -> String {
    format!("{x:.9e}")
}

/// The ngspice deck of a path at a corner from the template decks/path.sp: every instance of
/// the path's netlist on the kit's subcircuits, the side inputs on the supply or ground, the
/// input a straight ramp, a capacitor on every output port. Each input edge is a transient of
/// its own from the DC operating point of its starting level, and measures the input's
/// crossing and each stage output's level at the start, first crossing and end.
pub fn render_deck(template: &str, kit_netlist: &Path, p: &TimedPath, cells: &[CellView], corner: &SpecCorner, th: &Thresholds) -> Result<String> {
    ensure!(th.slew_derate_from_library == 1.0, "the path bench takes slew_derate_from_library 1, not {}", th.slew_derate_from_library);
    ensure!(
        th.slew_upper_threshold_pct_rise == th.slew_upper_threshold_pct_fall && th.slew_lower_threshold_pct_rise == th.slew_lower_threshold_pct_fall,
        "the path bench takes the same slew thresholds on both edges"
    );
    ensure!(
        th.output_threshold_pct_rise == th.output_threshold_pct_fall,
        "the path bench takes one output threshold for both edges, not {} % and {} %",
        th.output_threshold_pct_rise,
        th.output_threshold_pct_fall
    );
    let span = (th.slew_upper_threshold_pct_rise - th.slew_lower_threshold_pct_rise) / 100.0;
    let ramp = p.input_transition_ns / span * 1e-9;
    let t0 = 0.05e-9;
    let settle = SETTLE_NS + SETTLE_NS_PER_STAGE * (p.stages.len() as f64 - 1.0);
    let stop = t0 + ramp + settle * 1e-9;
    let step = (ramp / 25.0).clamp(STEP_LEAST_PS * 1e-12, STEP_GREATEST_PS * 1e-12);
    let v = corner.vdd;
    let n = &p.netlist;

    // instances as the netlist wires them
    let mut instances = Vec::new();
    for i in &n.instances {
        let c = cell(cells, &i.cell).with_context(|| format!("instance {}", i.name))?;
        let mut nodes = Vec::new();
        for port in &c.ports {
            let node = match (port.as_str(), i.pin(port)) {
                ("VDD", _) => "vdd".to_string(),
                ("VSS", _) => "vss".to_string(),
                (_, Some(Signal::Net(net))) => net.clone(),
                (_, Some(Signal::Const(true))) => "hi".into(),
                (_, Some(Signal::Const(false))) => "lo".into(),
                (_, None) if c.is_output(port) => format!("open_{}_{}", i.name, port),
                (_, None) => bail!("instance {} leaves input {port} of {} open", i.name, c.name),
            };
            nodes.push(node);
        }
        instances.push(format!("X{} {} {}", i.name, nodes.join(" "), c.name));
    }
    let sides: Vec<String> = p.side.iter().map(|(port, high)| format!("VSIDE_{port} {port} 0 {}", if *high { g(v) } else { "0".into() })).collect();
    let loads: Vec<String> = n.outputs.iter().map(|o| format!("CLOAD_{o} {o} 0 {}", g(p.output_load_pf * 1e-12))).collect();

    // the input's crossing and each stage output's start, first crossing and end
    let measures = |e: Edge| -> String {
        let w = word(e);
        let vin = v * if e == Edge::Rise { th.input_threshold_pct_rise } else { th.input_threshold_pct_fall } / 100.0;
        let mut l = vec![format!("meas tran in_{w} when v({})={} {w}=1", p.input, g(vin)), format!("echo \"vicorner {w} input = $&in_{w}\"")];
        for (k, st) in p.stages.iter().enumerate() {
            let s = k + 1;
            let vout = v * th.output_threshold_pct_rise / 100.0;
            let node = &st.output_net;
            l.push(format!("meas tran s{s}_{w}_start find v({node}) at=0"));
            l.push(format!("meas tran s{s}_{w}_cross when v({node})={} cross=1", g(vout)));
            l.push(format!("meas tran s{s}_{w}_end find v({node}) at={}", g(stop - step)));
            for what in ["start", "cross", "end"] {
                l.push(format!("echo \"vicorner {w} stage {s} {what} = $&s{s}_{w}_{what}\""));
            }
        }
        l.join("\n")
    };
    let values: BTreeMap<&str, String> = [
        ("path", p.name.clone()),
        ("input", p.input.clone()),
        ("output", p.output.clone()),
        ("netlist_file", p.netlist_file.clone()),
        ("section", spec::section(&corner.process)),
        ("netlist", kit_netlist.display().to_string()),
        ("vdd", g(v)),
        ("input_node", p.input.clone()),
        ("side_sources", sides.join("\n")),
        ("instances", instances.join("\n")),
        ("loads", loads.join("\n")),
        ("temp", g(corner.temp)),
        ("pwl_rise", format!("0 0 {} 0 {} {}", g(t0), g(t0 + ramp), g(v))),
        ("pwl_fall", format!("0 {} {} {} {} 0", g(v), g(t0), g(v), g(t0 + ramp))),
        ("step", g(step)),
        ("stop", g(stop)),
        ("measures_rise", measures(Edge::Rise)),
        ("measures_fall", measures(Edge::Fall)),
    ]
    .into_iter()
    .collect();
    deck::render(template, &values)
}

// ngspice

/// One input edge in ngspice: the path's delay (ns) and each stage output's edge.
#[derive(Debug, Clone, PartialEq)]
pub struct SimEdge {
    pub delay_ns: f64,
    pub stage_edges: Vec<Edge>,
}

/// A path in ngspice, by the edge of its input.
#[derive(Debug, Clone, PartialEq)]
pub struct SimPath {
    pub rise: SimEdge,
    pub fall: SimEdge,
}

impl SimPath {
    pub fn of(&self, e: Edge) -> &SimEdge {
        match e {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }
}

/// The values a path deck printed. A stage whose output does not cross 50 % of the supply,
/// or ends on the side it started, did not switch: the error names the path and the stage.
pub fn parse_ngspice(text: &str, p: &TimedPath, vdd: f64, source: &str) -> Result<SimPath> {
    let edge = |e: Edge| -> Result<SimEdge> {
        let w = word(e);
        let need = |name: &str| sta_compare::printed_number(text, name, source);
        let t_in = need(&format!("{w} input"))?;
        let half = vdd / 2.0;
        let mut stage_edges = Vec::new();
        let mut last = t_in;
        for (k, st) in p.stages.iter().enumerate() {
            let name = |what: &str| format!("{w} stage {} {what}", k + 1);
            let (start, end) = (need(&name("start"))?, need(&name("end"))?);
            let cross_name = name("cross");
            let cross = sta_compare::printed(text, &cross_name, source)?.with_context(|| format!("{source}: no line 'vicorner {cross_name} = <value>'"))?;
            let switched = match (start < half, end < half) {
                (true, false) => Some(Edge::Rise),
                (false, true) => Some(Edge::Fall),
                _ => None,
            };
            let (Some(out), Some(t)) = (switched, sta_compare::first_number(cross)) else {
                bail!("path {}: stage {} did not switch on the input's {w} (from {start:.3} V to {end:.3} V)", p.name, st.label());
            };
            stage_edges.push(out);
            last = t;
        }
        Ok(SimEdge { delay_ns: (last - t_in) * 1e9, stage_edges })
    };
    Ok(SimPath { rise: edge(Edge::Rise)?, fall: edge(Edge::Fall)? })
}

/// A path simulated at a corner in `dir`.
pub fn simulate(s: &Setup, root: &Path, p: &TimedPath, cells: &[CellView], corner: &SpecCorner, dir: &Path) -> Result<SimPath> {
    let template = deck::load_template(&root.join(TEMPLATE))?;
    let deck = render_deck(&template, &s.kit.netlist(), p, cells, corner, &s.th)?;
    let text = sta_compare::run_ngspice(&s.kit, dir, "path.sp", &deck)?;
    parse_ngspice(&text, p, corner.vdd, &format!("{}/ngspice.log", dir.display()))
}

// OpenSTA

/// One stage as OpenSTA timed it: its output edge, the slew at its input pin (ns), the load
/// on its output (pF) and its delay (ns).
#[derive(Debug, Clone, PartialEq)]
pub struct StaStage {
    pub out_edge: Edge,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub delay_ns: f64,
}

/// One input edge in OpenSTA: the path's arrival at the output (ns) and its stages.
#[derive(Debug, Clone, PartialEq)]
pub struct StaEdge {
    pub delay_ns: f64,
    pub stages: Vec<StaStage>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StaPath {
    pub rise: StaEdge,
    pub fall: StaEdge,
}

impl StaPath {
    pub fn of(&self, e: Edge) -> &StaEdge {
        match e {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }
}

/// A row of `report_checks -format full -fields {slew cap input_pins}`: its numbers, edge and
/// description, and its line in the output.
struct ReportRow<'a> {
    numbers: Vec<f64>,
    edge: Edge,
    what: &'a str,
    kind: &'a str,
    line: usize,
}

fn report_row<'a>(l: &'a str, line: usize, source: &str) -> Result<ReportRow<'a>> {
    let garbled = || format!("{source} line {line}: garbled path row '{}'", l.trim());
    let words: Vec<&str> = l.split_whitespace().collect();
    let k = words.iter().position(|w| w.parse::<f64>().is_err()).with_context(garbled)?;
    let numbers: Vec<f64> = words[..k].iter().map(|w| w.parse::<f64>().unwrap_or(f64::NAN)).collect();
    ensure!(numbers.iter().all(|x| x.is_finite()), garbled());
    let edge = match words[k] {
        "^" => Edge::Rise,
        "v" => Edge::Fall,
        _ => bail!(garbled()),
    };
    match &words[k + 1..] {
        ["input", "external", "delay"] => Ok(ReportRow { numbers, edge, what: "", kind: "external", line }),
        [what, kind] if kind.starts_with('(') && kind.ends_with(')') => Ok(ReportRow { numbers, edge, what, kind: &kind[1..kind.len() - 1], line }),
        _ => bail!(garbled()),
    }
}

/// One edge's report: the rows between the dashed rule and "data arrival time", checked
/// against the path's stages.
fn parse_report(lines: &[(usize, &str)], p: &TimedPath, input_edge: Edge, source: &str) -> Result<StaEdge> {
    let w = word(input_edge);
    if let Some((n, _)) = lines.iter().find(|(_, l)| l.contains("No paths found")) {
        bail!("path {}: {source} line {n}: OpenSTA finds no path from {} on its {w} to {} (the side values block it)", p.name, p.input, p.output);
    }
    let start = lines.iter().position(|(_, l)| l.trim_start().starts_with("----")).with_context(|| format!("{source}: path {} input {w}: no report", p.name))?;
    let mut rows = Vec::new();
    let mut arrival = None;
    for (n, l) in &lines[start + 1..] {
        if l.trim().is_empty() {
            continue;
        }
        if l.trim_start().starts_with("----") {
            break;
        }
        if l.contains("data arrival time") {
            let t = l.split_whitespace().next().and_then(|x| x.parse::<f64>().ok()).filter(|x| x.is_finite());
            arrival = Some(t.with_context(|| format!("{source} line {n}: garbled arrival '{}'", l.trim()))?);
            break;
        }
        rows.push(report_row(l, *n, source)?);
    }
    let arrival = arrival.with_context(|| format!("{source}: path {} input {w}: no data arrival time", p.name))?;
    let want = 3 + 2 * p.stages.len();
    ensure!(rows.len() == want, "{source}: path {} input {w}: {} rows, {want} expected for {} stages", p.name, rows.len(), p.stages.len());
    let mismatch = |r: &ReportRow, want: &str| format!("{source} line {}: path {} input {w}: OpenSTA's path has {} ({}) where {want} stands", r.line, p.name, r.what, r.kind);
    ensure!(rows[0].kind == "external", "{}", mismatch(&rows[0], "the input external delay"));
    ensure!(rows[1].what == p.input && rows[1].kind == "in" && rows[1].edge == input_edge, "{}", mismatch(&rows[1], &format!("input {} on its {w}", p.input)));
    let last = &rows[want - 1];
    ensure!(last.what == p.output && last.kind == "out", "{}", mismatch(last, &format!("output {}", p.output)));
    let mut stages = Vec::new();
    for (k, st) in p.stages.iter().enumerate() {
        let (a, b) = (&rows[2 + 2 * k], &rows[3 + 2 * k]);
        ensure!(a.what == format!("{}/{}", st.instance, st.pin) && a.kind == st.cell, "{}", mismatch(a, &format!("{}/{} ({})", st.instance, st.pin, st.cell)));
        ensure!(b.what == format!("{}/{}", st.instance, st.output) && b.kind == st.cell, "{}", mismatch(b, &format!("{}/{} ({})", st.instance, st.output, st.cell)));
        ensure!(a.numbers.len() == 3, "{source} line {}: an input pin row holds slew, delay and time, not {} numbers", a.line, a.numbers.len());
        ensure!(b.numbers.len() == 4, "{source} line {}: an output pin row holds cap, slew, delay and time, not {} numbers", b.line, b.numbers.len());
        stages.push(StaStage { out_edge: b.edge, slew_ns: a.numbers[0], load_pf: b.numbers[0], delay_ns: b.numbers[2] });
    }
    let end = last.numbers.last().copied().unwrap_or(f64::NAN);
    ensure!((end - arrival).abs() < 1e-9, "{source}: path {} input {w}: arrival {arrival} differs from the output row's time {end}", p.name);
    Ok(StaEdge { delay_ns: arrival, stages })
}

/// The script's output for one path: a report after "timed path rise" and one after "timed
/// path fall". A warning or error from OpenSTA, a missing or garbled report, or a path other
/// than the file's fails naming the line.
pub fn parse_sta(text: &str, p: &TimedPath, source: &str) -> Result<StaPath> {
    let lines: Vec<(usize, &str)> = text.lines().enumerate().map(|(k, l)| (k + 1, l)).collect();
    if let Some((n, l)) = lines.iter().find(|(_, l)| l.contains("Warning") || l.contains("Error")) {
        bail!("{source} line {n}: OpenSTA reported '{}'", l.trim());
    }
    let marker = |e: Edge| format!("timed path {}", word(e));
    let section = |e: Edge| -> Result<StaEdge> {
        let m = marker(e);
        let found: Vec<usize> = lines.iter().enumerate().filter(|(_, (_, l))| l.trim() == m).map(|(k, _)| k).collect();
        let k = match found.as_slice() {
            [k] => *k,
            [] => bail!("{source}: path {}: no line '{m}'", p.name),
            _ => bail!("{source}: path {}: '{m}' printed {} times", p.name, found.len()),
        };
        let end = lines[k + 1..].iter().position(|(_, l)| l.starts_with("timed path ")).map_or(lines.len(), |j| k + 1 + j);
        parse_report(&lines[k + 1..end], p, e, source)
    };
    Ok(StaPath { rise: section(Edge::Rise)?, fall: section(Edge::Fall)? })
}

/// Runs sta/timed_paths.tcl on `lib` for one path, its log in `dir`.
pub fn run_sta(root: &Path, lib: &Path, dir: &Path, p: &TimedPath) -> Result<StaPath> {
    let env = [
        ("NETLIST", root.join(&p.netlist_file).into()),
        ("TOP", p.netlist.module.clone().into()),
        ("INPUT", p.input.clone().into()),
        ("OUTPUT", p.output.clone().into()),
        ("INPUT_TRANSITION", p.input_transition_ns.to_string().into()),
        ("LOAD", p.output_load_pf.to_string().into()),
        ("CASE", p.case_values().into()),
    ];
    let log = dir.join("sta.log");
    let text = sta_compare::run_sta(root, STA_SCRIPT, lib, &env, &log)?;
    parse_sta(&text, p, &log.display().to_string())
}

// the gate

/// One path and input edge at one corner: OpenSTA against ngspice.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub path: String,
    pub stages: String,
    pub edge: Edge,
    pub sta_ns: f64,
    pub spice_ns: f64,
}

impl Compared for Row {
    fn name(&self) -> &str {
        &self.path
    }
    fn edge(&self) -> Edge {
        self.edge
    }
    fn spice_ns(&self) -> f64 {
        self.spice_ns
    }
    fn sta_ns(&self) -> f64 {
        self.sta_ns
    }
}

/// OpenSTA on `lib` for one path, its log in `dir`, against the path's ngspice run.
pub fn time_path(root: &Path, lib: &Path, dir: &Path, p: &TimedPath, stages: &str, sim: &SimPath) -> Result<Vec<Row>> {
    let sta = run_sta(root, lib, dir, p)?;
    compare(p, stages, sim, &sta)
}

/// Both input edges of a path; each stage's output edge must agree between the two tools.
pub fn compare(p: &TimedPath, stages: &str, sim: &SimPath, sta: &StaPath) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for e in [Edge::Rise, Edge::Fall] {
        let (si, st) = (sim.of(e), sta.of(e));
        ensure!(si.stage_edges.len() == p.stages.len() && st.stages.len() == p.stages.len(), "path {}: stage counts differ", p.name);
        for ((stage, a), b) in p.stages.iter().zip(&si.stage_edges).zip(&st.stages) {
            ensure!(*a == b.out_edge, "path {}: on the input's {}, stage {} output goes {} in ngspice and {} in OpenSTA", p.name, word(e), stage.label(), word(*a), word(b.out_edge));
        }
        rows.push(Row { path: p.name.clone(), stages: stages.to_string(), edge: e, sta_ns: st.delay_ns, spice_ns: si.delay_ns });
    }
    Ok(rows)
}

/// Whether the last `vicorner run` wrote the library of every specification corner of
/// `process`, each where Setup::library_file puts it.
pub fn built(s: &Setup, root: &Path, process: &str) -> bool {
    s.limits.corners.iter().filter(|c| c.process == process).all(|c| s.library_file(root, &c.name).is_file())
}

/// The corners to judge: those named, or each gate corner of a process with anchors whose
/// libraries the last `vicorner run` wrote. A named corner is one of the specification or the
/// matrix (spec/matrix.toml), judged on its library where Setup::library_file puts it, under
/// build/left_out when spec/left_out.toml leaves it out; the library must exist.
pub fn corners(s: &Setup, root: &Path, named: Option<&[String]>) -> Result<Vec<(SpecCorner, PathBuf)>> {
    let names: Vec<String> = match named {
        Some(n) => n.to_vec(),
        None => {
            let out: Vec<String> = gate_corners(s).filter(|c| built(s, root, &c.process)).map(|c| c.name.clone()).collect();
            ensure!(!out.is_empty(), "build/lib holds the libraries of no process with anchors (vicorner run writes them)");
            for p in s.processes.iter().filter(|p| built(s, root, &p.process)) {
                let gated = out.iter().any(|n| s.limits.corners.iter().any(|c| c.name == *n && c.process == p.process && c.is_held_out()));
                ensure!(gated, "process {} is built but no held-out corner of it is gated", p.process);
            }
            out
        }
    };
    let mut out = Vec::new();
    for name in names {
        let c = s
            .limits
            .corners
            .iter()
            .chain(s.matrix.iter().flat_map(|m| m.corners.iter()))
            .find(|c| c.name == name)
            .cloned()
            .with_context(|| format!("corner {name} is in neither the specification nor the matrix"))?;
        let lib = s.library_file(root, &name);
        ensure!(lib.is_file(), "corner {name} has no library: {} does not exist (vicorner run writes it)", lib.display());
        out.push((c, lib));
    }
    Ok(out)
}

/// The corners of the gate: every corner of the specification whose process has anchors and
/// whose library spec/left_out.toml does not leave out, in the specification's order. A
/// check-paths run must judge these and no other corner for its report to replace the
/// committed one; without a corner named, it judges those of the processes that the last
/// `vicorner run` built.
pub fn every_gate_corner(s: &Setup) -> Vec<String> {
    gate_corners(s).map(|c| c.name.clone()).collect()
}

fn gate_corners(s: &Setup) -> impl Iterator<Item = &SpecCorner> {
    anchored_corners(s).filter(|c| s.left_out_corner(&c.name).is_none())
}

/// The corners of the specification whose process has anchors.
fn anchored_corners(s: &Setup) -> impl Iterator<Item = &SpecCorner> {
    s.limits.corners.iter().filter(|c| s.processes.iter().any(|p| p.process == c.process))
}

/// The corners of the specification, of processes with anchors, that spec/left_out.toml leaves
/// out, each with its measured error: the gate does not judge them, and says so.
pub fn left_out_corners(s: &Setup) -> Vec<(&SpecCorner, &str)> {
    anchored_corners(s).filter_map(|c| s.left_out_corner(&c.name).map(|l| (c, l.error.as_str()))).collect()
}

/// Where the report of a run at `judged` goes, and the gate corners it leaves out: reports/
/// when it judges exactly every gate corner, build/reports/ otherwise.
pub fn report_path(s: &Setup, root: &Path, judged: &[&str]) -> Result<(PathBuf, Vec<String>)> {
    let every = every_gate_corner(s);
    let missing: Vec<String> = every.iter().filter(|c| !judged.contains(&c.as_str())).cloned().collect();
    let whole = missing.is_empty() && judged.iter().all(|c| every.iter().any(|e| e == c));
    Ok((crate::report::report_dir(root, whole).join(REPORT_FILE), missing))
}

/// Work folder of a path at a corner.
pub fn work_dir(root: &Path, corner: &str, path: &str) -> PathBuf {
    root.join("build/paths").join(corner).join(path)
}

/// A corner's rows, or the failures of its paths.
pub struct CornerResult {
    pub corner: SpecCorner,
    pub rows: Vec<Row>,
    pub failures: Vec<String>,
}

fn tool_version(program: &str, arg: &str, pick: impl Fn(&str) -> Option<String>) -> Result<String> {
    let out = Command::new(program).arg(arg).output().with_context(|| format!("cannot run {program} {arg}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    text.lines().find_map(&pick).with_context(|| format!("{program} {arg} printed no version"))
}

/// The report "Timed paths": each corner judged, then the corners left out with their
/// measured error.
pub fn report(run: &str, paths: &Paths, results: &[CornerResult], left_out: &[(&SpecCorner, &str)]) -> String {
    let mut out = String::from("# Timed paths\n\n");
    let own: Vec<String> = paths
        .paths
        .iter()
        .filter(|p| p.input_transition_ns != paths.input_transition_ns || p.output_load_pf != paths.output_load_pf)
        .map(|p| format!("{} ({} ns, {} pF)", p.name, p.input_transition_ns, p.output_load_pf))
        .collect();
    let own = if own.is_empty() { String::new() } else { format!(", or the path's own: {}", own.join(", ")) };
    out.push_str(&format!(
        "Generated by {run}. The paths are those of {PATHS_FILE}. OpenSTA ({STA_SCRIPT}) timed each path on the corner's written library with every other input held by `set_case_analysis`, so that it takes the arcs whose `when` holds, an input transition of {} ns on the path's input and {} pF on every output port{own}. ngspice ran every instance of the path's netlist on the kit's transistor netlists ({TEMPLATE}) with the other inputs tied to the supply or ground, the same input ramp and the same output capacitors, each input edge a transient from its DC operating point. A delay runs from the input's 50 % crossing to the output's. Gate: |OpenSTA - ngspice| / ngspice within {} %.\n",
        paths.input_transition_ns,
        paths.output_load_pf,
        100.0 * BOUND
    ));
    for r in results {
        let c = &r.corner;
        out.push_str(&format!("\n## {} ({}, {} V, {} C)\n\n", c.name, c.process, c.vdd, c.temp));
        out.push_str("| path | stages | input edge | OpenSTA ns | ngspice ns | error % |\n|---|---|---|---|---|---|\n");
        for row in &r.rows {
            out.push_str(&format!(
                "| {} | {} | {} | {:.4} | {:.4} | {:+.2}{} |\n",
                row.path,
                row.stages.replace('|', "\\|"),
                word(row.edge),
                row.sta_ns,
                row.spice_ns,
                100.0 * row.error(),
                if row.within(BOUND) { "" } else { " (miss)" }
            ));
        }
        let misses = r.rows.iter().filter(|x| !x.within(BOUND)).count();
        if let Some(w) = sta_compare::worst(&r.rows) {
            out.push_str(&format!("\nWorst {:+.2} % ({}, input {}). Misses: {misses} of {} delays.\n", 100.0 * w.error(), w.path, word(w.edge), r.rows.len()));
        }
        for f in &r.failures {
            out.push_str(&format!("\nFailed: {f}\n"));
        }
    }
    if !left_out.is_empty() {
        out.push_str("\n## Corners left out\n\nspec/left_out.toml leaves out the libraries of these corners, so this run did not judge them. Each error is the one recorded there, and that file names the run that measured it.\n\n| corner | measured error |\n|---|---|\n");
        for (c, error) in left_out {
            out.push_str(&format!("| {} ({}, {} V, {} C) | {} |\n", c.name, c.process, c.vdd, c.temp, error.replace('|', "\\|")));
        }
    }
    out
}

/// `vicorner check-paths`: every path of the file at each corner, OpenSTA against ngspice;
/// writes the report and fails on any miss or failed path.
pub fn check(root: &Path, named: Option<&[String]>, jobs: usize) -> Result<()> {
    let s = crate::plan::setup(root)?;
    let cells: Vec<CellView> = s.cells.iter().map(CellView::of).collect::<Result<_>>()?;
    let paths = read_paths(root, &root.join(PATHS_FILE), &cells)?;
    let corners = corners(&s, root, named)?;
    let labels: Vec<String> = paths.paths.iter().map(|p| p.stages_label(&cells)).collect::<Result<_>>()?;
    eprintln!("paths: {} paths at {}", paths.paths.len(), corners.iter().map(|(c, _)| c.name.as_str()).collect::<Vec<_>>().join(", "));
    let left_out = if named.is_none() { left_out_corners(&s) } else { Vec::new() };
    for (c, error) in &left_out {
        eprintln!("paths: {} not judged: spec/left_out.toml leaves its library out ({error})", c.name);
    }

    // ngspice: every path at every corner
    let work: Vec<(usize, usize)> = (0..corners.len()).flat_map(|c| (0..paths.paths.len()).map(move |p| (c, p))).collect();
    let sims = sta_compare::run_each(&work, jobs, "paths in ngspice", |&(c, p)| {
        let (corner, path) = (&corners[c].0, &paths.paths[p]);
        simulate(&s, root, path, &cells, corner, &work_dir(root, &corner.name, &path.name))
    })?;

    // OpenSTA, then the comparison
    let mut results = Vec::new();
    for (ci, (corner, lib)) in corners.iter().enumerate() {
        let mut r = CornerResult { corner: corner.clone(), rows: Vec::new(), failures: Vec::new() };
        for (pi, p) in paths.paths.iter().enumerate() {
            let sim = &sims[ci * paths.paths.len() + pi];
            let got = sim.as_ref().map_err(|e| anyhow::anyhow!("{e:#}")).and_then(|sim| time_path(root, lib, &work_dir(root, &corner.name, &p.name), p, &labels[pi], sim));
            match got {
                Ok(rows) => r.rows.extend(rows),
                Err(e) => r.failures.push(format!("{}: {e:#}", p.name)),
            }
        }
        eprintln!("paths at {}: OpenSTA on {}", corner.name, lib.display());
        print!("timed paths at {}:\n{}", corner.name, sta_compare::table("path", &r.rows));
        results.push(r);
    }

    let ngspice = tool_version("ngspice", "-v", |l| l.split_whitespace().find(|w| w.starts_with("ngspice-")).map(str::to_string))?;
    let sta = tool_version("sta", "-version", |l| Some(l.trim().to_string()).filter(|v| !v.is_empty()))?;
    let command = match named {
        Some(n) => format!("vicorner check-paths --corners {}", n.join(",")),
        None => "vicorner check-paths".to_string(),
    };
    let run = format!("`{command}` (src/timed_paths.rs) with ngspice \"{ngspice}\", OpenSTA {sta} and kit inputs digest {}, on the libraries that `vicorner run` wrote under build/lib{}", &s.digest[..12], if corners.iter().any(|(_, l)| l.starts_with(root.join(crate::liberty::write::LEFT_OUT_DIR))) { " and, for the corners left out, build/left_out" } else { "" });
    let judged: Vec<&str> = corners.iter().map(|(c, _)| c.name.as_str()).collect();
    let (out, missing) = report_path(&s, root, &judged)?;
    std::fs::create_dir_all(out.parent().unwrap_or(root)).with_context(|| format!("cannot make the folder of {}", out.display()))?;
    std::fs::write(&out, report(&run, &paths, &results, &left_out)).with_context(|| format!("cannot write {}", out.display()))?;
    let shown = crate::report::shown(root, &out);
    if out.starts_with(root.join(crate::report::REPORTS_DIR)) {
        eprintln!("paths: wrote {shown}");
    } else if missing.is_empty() {
        eprintln!("paths: wrote {shown}, as the run judges corners other than the gate's; only a run at exactly the gate corners writes {}/{REPORT_FILE}", crate::report::REPORTS_DIR);
    } else {
        eprintln!("paths: wrote {shown}, as the run leaves out {}; only a run at every gate corner writes {}/{REPORT_FILE}", missing.join(", "), crate::report::REPORTS_DIR);
    }

    let mut problems = Vec::new();
    for r in &results {
        let misses: Vec<&Row> = r.rows.iter().filter(|x| !x.within(BOUND)).collect();
        if let Some(w) = sta_compare::worst(&r.rows) {
            println!("timed paths at {}: {} delays, worst {:+.2} % ({} input {}), {} past {} %", r.corner.name, r.rows.len(), 100.0 * w.error(), w.path, word(w.edge), misses.len(), 100.0 * BOUND);
        }
        for m in misses {
            problems.push(format!("{} path {} input {}: OpenSTA {:.4} ns, ngspice {:.4} ns ({:+.2} %)", r.corner.name, m.path, word(m.edge), m.sta_ns, m.spice_ns, 100.0 * m.error()));
        }
        problems.extend(r.failures.iter().map(|f| format!("{} {f}", r.corner.name)));
    }
    ensure!(problems.is_empty(), "{} timed paths miss {} % or failed:\n{}", problems.len(), 100.0 * BOUND, problems.join("\n"));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    /// The six cells of the committed typical library as the plan holds them, on their
    /// written grids, with the kit's port order.
    fn cells() -> Vec<CellView> {
        let lib = crate::liberty::read::read_every_cell(&root().join("lib/vicorner_sg13g2_typ_1p20V_25C.lib")).unwrap();
        let subckts = "\
.subckt sg13g2_nand3b_1 Y A_N B C VDD VSS
.subckt sg13g2_buf_8 X A VDD VSS
.subckt sg13g2_xor2_1 X A B VDD VSS
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
.subckt sg13g2_a22oi_1 Y A1 A2 B1 B2 VDD VSS
.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
";
        lib.cells.iter().map(|c| CellView::of(&crate::plan::plan_cell(c, subckts, None).unwrap()).unwrap()).collect()
    }

    const FILE: &str = "# Timed paths\ninput_transition_ns = 0.1\noutput_load_pf = 0.01\n\n[[path]]\nname = \"s-y1\"\nnetlist = \"synth/corner_block_mapped.v\"\ninput = \"s\"\noutput = \"y1\"\nstages = [\"u4\", \"u5\"]\nside = { a0 = 1, a1 = 0, a2 = 0, a3 = 0, b0 = 0, b1 = 1, b2 = 0, b3 = 0, c = 0 }\n";

    fn paths(text: &str) -> Result<Paths> {
        parse_paths(text, "paths.toml", &root(), &cells())
    }

    fn corner() -> SpecCorner {
        SpecCorner { name: "typ_1p20V_25C".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 }
    }

    fn refs(v: &[String]) -> Vec<&str> {
        v.iter().map(String::as_str).collect()
    }

    #[test]
    fn only_a_run_at_every_gate_corner_writes_the_committed_report() {
        let mut s = crate::plan::setup(&root()).unwrap();
        s.left_out_corners.clear();
        let r = Path::new("/project");
        let (committed, part) = (PathBuf::from("/project/reports/timed-paths.md"), PathBuf::from("/project/build/reports/timed-paths.md"));
        let of = |process: &str| -> Vec<String> { s.limits.corners.iter().filter(|c| c.process == process).map(|c| c.name.clone()).collect() };
        let (tt, ss, ff) = (of("tt"), of("ss"), of("ff"));
        assert!(tt.contains(&"typ_1p20V_25C".to_string()) && ss.contains(&"cold_lowsupply".to_string()) && !ff.is_empty());
        let names = |v: &[&Vec<String>]| -> Vec<String> { v.iter().flat_map(|x| x.iter().cloned()).collect() };
        println!("report path: every corner of the specification, in both orders");
        let mut every = names(&[&tt, &ss, &ff]);
        assert_eq!(every.len(), s.limits.corners.len());
        assert_eq!(report_path(&s, r, &refs(&every)).unwrap(), (committed.clone(), vec![]));
        every.reverse();
        assert_eq!(report_path(&s, r, &refs(&every)).unwrap(), (committed.clone(), vec![]));

        println!("report path: ff's corners left out, one corner alone, one corner that is no gate corner");
        let tt_ss = names(&[&tt, &ss]);
        assert_eq!(report_path(&s, r, &refs(&tt_ss)).unwrap(), (part.clone(), ff.clone()));
        let (path, missing) = report_path(&s, r, &["cold_lowsupply"]).unwrap();
        assert_eq!((path, missing.len()), (part.clone(), s.limits.corners.len() - 1));
        let mut more = refs(&every);
        more.push("study_ss_1p08V_10C");
        assert_eq!(report_path(&s, r, &more).unwrap(), (part.clone(), vec![]));

        println!("report path: with no anchors of ff, the corners of tt and ss are every gate corner");
        s.processes.retain(|p| p.process != "ff");
        assert_eq!(report_path(&s, r, &refs(&tt_ss)).unwrap(), (committed.clone(), vec![]));
        let cold = tt_ss.iter().position(|c| c == "cold_lowsupply").unwrap();
        let mut short = tt_ss.clone();
        short.remove(cold);
        assert_eq!(report_path(&s, r, &refs(&short)).unwrap(), (part.clone(), vec!["cold_lowsupply".to_string()]));

        println!("report path: a corner that spec/left_out.toml leaves out is no gate corner");
        s.left_out_corners.push(crate::spec::LeftOutCorner { name: "cold_lowsupply".into(), error: "-11.49 %".into() });
        assert_eq!(report_path(&s, r, &refs(&short)).unwrap(), (committed, vec![]));
        assert_eq!(report_path(&s, r, &refs(&tt_ss)).unwrap(), (part, vec![]));
        let left: Vec<(&str, &str)> = left_out_corners(&s).iter().map(|(c, e)| (c.name.as_str(), *e)).collect();
        assert_eq!(left, [("cold_lowsupply", "-11.49 %")]);
    }

    #[test]
    fn each_corner_is_judged_on_its_library_where_run_wrote_it() {
        let mut s = crate::plan::setup(&root()).unwrap();
        s.left_out_corners = vec![crate::spec::LeftOutCorner { name: "cold_lowsupply".into(), error: "-11.49 %".into() }];
        let d = tempfile::tempdir().unwrap();
        let r = d.path();
        let names = |v: &[&str]| -> Vec<String> { v.iter().map(|x| x.to_string()).collect() };
        let files = [
            "build/lib/vicorner_sg13g2_typ_1p20V_25C.lib",
            "build/left_out/vicorner_sg13g2_cold_lowsupply.lib",
            "build/lib/vicorner_sg13g2_cold_lowsupply.lib",
            "build/lib/matrix/vicorner_sg13g2_matrix_ss_1p08V_0C.lib",
        ];
        for f in files {
            std::fs::create_dir_all(r.join(f).parent().unwrap()).unwrap();
            std::fs::write(r.join(f), "library (x) { }\n").unwrap();
        }
        println!("corners: a delivered corner, a left-out one, a matrix corner");
        let got = corners(&s, r, Some(&names(&["typ_1p20V_25C", "cold_lowsupply", "matrix_ss_1p08V_0C"]))).unwrap();
        let got: Vec<(&str, PathBuf)> = got.iter().map(|(c, l)| (c.name.as_str(), l.strip_prefix(r).unwrap().to_path_buf())).collect();
        assert_eq!(got, [("typ_1p20V_25C", PathBuf::from(files[0])), ("cold_lowsupply", PathBuf::from(files[1])), ("matrix_ss_1p08V_0C", PathBuf::from(files[3]))]);
        assert_eq!(corners(&s, r, Some(&names(&["matrix_ss_1p08V_0C"]))).unwrap()[0].0.vdd, 1.08);

        println!("corners: a left-out corner with no library under build/left_out, a corner of neither list");
        std::fs::remove_file(r.join(files[1])).unwrap();
        let e = format!("{:#}", corners(&s, r, Some(&names(&["cold_lowsupply"]))).unwrap_err());
        assert!(e.contains("corner cold_lowsupply has no library:") && e.contains("build/left_out/vicorner_sg13g2_cold_lowsupply.lib"), "{e}");
        let e = format!("{:#}", corners(&s, r, Some(&names(&["matrix_ss_1p09V_0C"]))).unwrap_err());
        assert!(e.contains("corner matrix_ss_1p09V_0C is in neither the specification nor the matrix"), "{e}");

        println!("corners: with none named, ss is built only with its left-out corner's library under build/left_out, and cold_lowsupply is not judged");
        let ss: Vec<String> = s.limits.corners.iter().filter(|c| c.process == "ss").map(|c| c.name.clone()).collect();
        for c in &ss {
            std::fs::write(r.join(format!("build/lib/vicorner_sg13g2_{c}.lib")), "library (x) { }\n").unwrap();
        }
        let e = format!("{:#}", corners(&s, r, None).unwrap_err());
        assert!(e.contains("holds the libraries of no process"), "{e}");
        std::fs::write(r.join(files[1]), "library (x) { }\n").unwrap();
        let got: Vec<String> = corners(&s, r, None).unwrap().into_iter().map(|(c, _)| c.name).collect();
        let want: Vec<String> = ss.iter().filter(|c| *c != "cold_lowsupply").cloned().collect();
        assert_eq!(got, want);
    }

    #[test]
    fn the_committed_paths_read_with_their_pins() {
        println!("paths: the committed file, each stage's pins");
        let cells = cells();
        let ps = read_paths(&root(), &root().join(PATHS_FILE), &cells).unwrap();
        assert_eq!(ps.input_transition_ns, 0.1);
        println!("paths: a path's own input transition and output capacitor, else the file's");
        let r2 = ps.paths.iter().find(|p| p.name == "receivers-2").unwrap();
        assert_eq!((r2.input_transition_ns, r2.output_load_pf), (0.05, 0.5));
        let s1 = ps.paths.iter().find(|p| p.name == "s-y1").unwrap();
        assert_eq!((s1.input_transition_ns, s1.output_load_pf), (0.1, 0.01));
        let b0 = ps.paths.iter().find(|p| p.name == "b0-y1").unwrap();
        let pins: Vec<(&str, &str, &str)> = b0.stages.iter().map(|s| (s.instance.as_str(), s.pin.as_str(), s.output_net.as_str())).collect();
        assert_eq!(pins, [("u2", "A", "n1"), ("u3", "B", "y0"), ("u5", "B1", "y1")]);
        assert_eq!(b0.stages_label(&cells).unwrap(), "u2 xor2_1 A->X when !B, u3 xor2_1 B->X when !A, u5 o21ai_1 B1->Y when A1&!A2");
        println!("paths: every cell on a path, every path's stages under an arc");
        for c in &cells {
            assert!(ps.paths.iter().any(|p| p.stages.iter().any(|s| s.cell == c.name)), "{} is on no path", c.name);
        }
        for p in &ps.paths {
            assert!(p.arcs(&cells).unwrap().iter().all(Option::is_some), "{}: {}", p.name, p.stages_label(&cells).unwrap());
        }
    }

    #[test]
    fn garbled_or_wrong_paths_fail_naming_file_and_line() {
        assert!(paths(FILE).is_ok());
        let cases = [
            (FILE.replace("c = 0 }", "}"), "input c has no side value"),
            (FILE.replace("c = 0 }", "c = 0, s = 1 }"), "side value for s"),
            (FILE.replace("c = 0 }", "c = 0, d = 1 }"), "side value for d"),
            (FILE.replace("b3 = 0", "b3 = 2"), "neither 0 nor 1"),
            (FILE.replace("[\"u4\", \"u5\"]", "[\"u4\", \"u9\"]"), "no instance u9"),
            (FILE.replace("[\"u4\", \"u5\"]", "[\"u5\", \"u4\"]"), "stage u5 has no input on net s"),
            (FILE.replace("[\"u4\", \"u5\"]", "[\"u4\"]"), "the last stage drives n0, not the output y1"),
            (FILE.replace("[\"u4\", \"u5\"]", "[]"), "no stage"),
            (FILE.replace("output = \"y1\"", "output = \"n0\""), "n0 is not an output"),
            (FILE.replace("input = \"s\"", "input = \"n1\""), "n1 is not an input"),
            (FILE.replace("synth/corner_block_mapped.v", "synth/none.v"), "synth/none.v"),
            (format!("{FILE}\n{}", &FILE[FILE.find("[[path]]").unwrap()..]), "line 13: path s-y1: the name stands twice"),
            (FILE.replace("stages = [", "stages = [[").replace("\"u5\"]", "\"u5\"]]"), "line 10"),
            (FILE.replace("0.1\n", "0.0\n"), "input_transition_ns 0 is not a positive time"),
            (FILE.replace("0.01\n", "-0.01\n"), "output_load_pf -0.01 is not a positive capacitance"),
            (FILE.replace("name = \"s-y1\"", "name = \"s y1\""), "plain word"),
            (FILE.replace("side =", "sides ="), "line 11"),
            (FILE.replace("side =", "input_transition_ns = -0.05\nside ="), "line 5: path s-y1: input_transition_ns -0.05 is not a positive time"),
            (FILE.replace("side =", "output_load_pf = 0.0\nside ="), "line 5: path s-y1: output_load_pf 0 is not a positive capacitance"),
            (FILE.replace("side =", "output_load_pf = \"0.5\"\nside ="), "line 11"),
        ];
        for (text, says) in cases {
            println!("paths: expect '{says}'");
            let e = format!("{:#}", paths(&text).unwrap_err());
            assert!(e.contains(says) && e.contains("paths.toml"), "{e}");
        }
        let e = format!("{:#}", read_paths(&root(), Path::new("no/such/paths.toml"), &cells()).unwrap_err());
        assert!(e.contains("no/such/paths.toml"), "{e}");
    }

    #[test]
    fn a_net_that_clashes_with_a_deck_node_fails() {
        println!("paths: nets named like the deck's own nodes are refused");
        assert!(spice_node("n0") && spice_node("_y1"));
        for bad in ["vdd", "VSS", "hi", "0", "1n", "a.b", "\\esc"] {
            assert!(!spice_node(bad), "{bad}");
        }
    }

    #[test]
    fn levels_follow_the_cells_functions() {
        println!("levels: the mapped design under one input vector");
        let ps = paths(FILE).unwrap();
        let p = &ps.paths[0];
        let low = levels(&p.netlist, &cells(), &p.inputs(false)).unwrap();
        // s low: n0 = b1 = 1, y0 = a0^b0^c = 1, y1 = !((a2|n0)&y0) = 0, y3 = !(!s&b3&b1) = 1
        assert_eq!((low["n0"], low["y0"], low["y1"], low["y3"], low["y2"]), (true, true, false, true, true));
        let high = levels(&p.netlist, &cells(), &p.inputs(true)).unwrap();
        assert_eq!((high["n0"], high["y1"]), (false, true));
        let mut short = p.inputs(false);
        short.remove("a0");
        let e = levels(&p.netlist, &cells(), &short).unwrap_err();
        assert!(e.to_string().contains("instance u3"), "{e}");
    }

    #[test]
    fn a_blocked_stage_has_no_arc() {
        println!("arcs: A1 of the mux high as well leaves u4 without an arc");
        let cells = cells();
        let mut p = paths(FILE).unwrap().paths.remove(0);
        assert_eq!(p.stages_label(&cells).unwrap(), "u4 mux2_1 S->X when A0&!A1, u5 o21ai_1 A2->Y");
        p.side.insert("a1".into(), true);
        let arcs = p.arcs(&cells).unwrap();
        assert!(arcs[0].is_none() && arcs[1].is_some());
        assert!(p.stages_label(&cells).unwrap().starts_with("u4 mux2_1 S->X (no arc under the side values)"));
    }

    const TEMPLATE_TEXT: &str = include_str!("../decks/path.sp");

    #[test]
    fn deck_holds_every_instance_side_input_and_load() {
        println!("deck: instances in the kit's port order, side inputs, loads, measures of each stage");
        let ps = paths(FILE).unwrap();
        let p = &ps.paths[0];
        let d = render_deck(TEMPLATE_TEXT, Path::new("cells.spice"), p, &cells(), &corner(), &crate::measure::tests_thresholds()).unwrap();
        assert!(d.starts_with("* vicorner path bench: s-y1 from s to y1 of synth/corner_block_mapped.v\n"), "{d}");
        assert!(d.contains("Xu4 n0 b1 a1 s vdd vss sg13g2_mux2_1"), "{d}");
        assert!(d.contains("Xu5 y1 a2 n0 y0 vdd vss sg13g2_o21ai_1"), "{d}");
        assert!(d.contains("Xu1 y2 a2 b2 a3 b3 vdd vss sg13g2_a22oi_1"), "{d}");
        assert_eq!(d.lines().filter(|l| l.starts_with('X')).count(), 6);
        assert!(d.contains("VSIDE_a0 a0 0 1.200000000e0") && d.contains("VSIDE_a1 a1 0 0\n"), "{d}");
        assert_eq!(d.lines().filter(|l| l.starts_with("VSIDE_")).count(), 9);
        assert!(d.contains("VIN s 0 pwl(0 0 1n 0)"), "{d}");
        assert_eq!(d.lines().filter(|l| l.starts_with("CLOAD_")).count(), 4);
        assert!(d.contains("CLOAD_y3 y3 0 1.000000000e-14"), "{d}");
        // 0.1 ns at 20-80 % is a ramp of 0.1667 ns after 0.05 ns
        assert!(d.contains("alter @vin[pwl] = [ 0 0 5.000000000e-11 0 2.166666667e-10 1.200000000e0 ]"), "{d}");
        assert!(d.contains("alter @vin[pwl] = [ 0 1.200000000e0 5.000000000e-11 1.200000000e0 2.166666667e-10 0 ]"), "{d}");
        assert!(d.contains("meas tran in_fall when v(s)=6.000000000e-1 fall=1"), "{d}");
        assert!(d.contains("meas tran s2_rise_cross when v(y1)=6.000000000e-1 cross=1"), "{d}");
        assert!(d.contains("echo \"vicorner fall stage 1 end = $&s1_fall_end\""), "{d}");
        assert_eq!(d.lines().filter(|l| l.starts_with("tran ")).count(), 2);
        assert!(!d.contains("uic"));
    }

    #[test]
    fn a_cell_not_built_fails_the_deck() {
        let ps = paths(FILE).unwrap();
        let few: Vec<CellView> = cells().into_iter().filter(|c| c.name != "sg13g2_a22oi_1").collect();
        let e = render_deck(TEMPLATE_TEXT, Path::new("x"), &ps.paths[0], &few, &corner(), &crate::measure::tests_thresholds()).unwrap_err();
        assert!(format!("{e:#}").contains("instance u1: cell sg13g2_a22oi_1 is not among the cells built"), "{e:#}");
    }

    const SPICE: &str = "vicorner rise input = 1.33333E-10\nvicorner rise stage 1 start = 1.2\nvicorner rise stage 1 cross = 3.08306E-10\nvicorner rise stage 1 end = 5.56179E-06\nvicorner rise stage 2 start = 1.74803E-07\nvicorner rise stage 2 cross = 4.37214E-10\nvicorner rise stage 2 end = 1.19989\nvicorner fall input = 1.33333E-10\nvicorner fall stage 1 start = 7.34E-08\nvicorner fall stage 1 cross = 2.84855E-10\nvicorner fall stage 1 end = 1.2\nvicorner fall stage 2 start = 1.2\nvicorner fall stage 2 cross = 3.72919E-10\nvicorner fall stage 2 end = 1.74874E-07\n";

    #[test]
    fn ngspice_values_give_delays_and_a_stage_that_stays_fails_by_name() {
        println!("ngspice: delays from the input's crossing to the last stage's");
        let ps = paths(FILE).unwrap();
        let p = &ps.paths[0];
        let got = parse_ngspice(SPICE, p, 1.2, "log").unwrap();
        assert!((got.rise.delay_ns - 0.303881).abs() < 1e-6 && (got.fall.delay_ns - 0.239586).abs() < 1e-6, "{got:?}");
        assert_eq!(got.rise.stage_edges, [Edge::Fall, Edge::Rise]);
        assert_eq!(got.fall.stage_edges, [Edge::Rise, Edge::Fall]);
        println!("ngspice: a stage with no crossing, or ending where it started, did not switch");
        let no_cross = SPICE.replace("vicorner rise stage 1 cross = 3.08306E-10", "vicorner rise stage 1 cross = ");
        let e = parse_ngspice(&no_cross, p, 1.2, "log").unwrap_err().to_string();
        assert!(e.contains("path s-y1: stage u4 (sg13g2_mux2_1 X) did not switch on the input's rise"), "{e}");
        let stays = SPICE.replace("vicorner fall stage 2 end = 1.74874E-07", "vicorner fall stage 2 end = 1.1");
        let e = parse_ngspice(&stays, p, 1.2, "log").unwrap_err().to_string();
        assert!(e.contains("stage u5 (sg13g2_o21ai_1 Y) did not switch on the input's fall"), "{e}");
        for (bad, says) in [
            (SPICE.replace("vicorner fall input = 1.33333E-10\n", ""), "no line 'vicorner fall input"),
            (SPICE.replace("stage 2 start = 1.2", "stage 2 start = x"), "'vicorner fall stage 2 start' value 'x'"),
            (format!("{SPICE}vicorner rise input = 1e-10\n"), "printed twice"),
            (String::new(), "no line"),
        ] {
            let e = parse_ngspice(&bad, p, 1.2, "log").unwrap_err().to_string();
            assert!(e.contains(says) && e.starts_with("log"), "{e}");
        }
    }

    const STA: &str = "timed path rise
Startpoint: s (input port)
Endpoint: y1 (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.007084    0.100000    0.000000    0.000000 ^ s (in)
               0.100000    0.000000    0.000000 ^ u4/S (sg13g2_mux2_1)
   0.003084    0.035848    0.176184    0.176184 v u4/X (sg13g2_mux2_1)
               0.035848    0.000000    0.176184 v u5/A2 (sg13g2_o21ai_1)
   0.010000    0.137791    0.130096    0.306280 ^ u5/Y (sg13g2_o21ai_1)
               0.137791    0.000000    0.306280 ^ y1 (out)
                                       0.306280   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)


timed path fall
Startpoint: s (input port)
Endpoint: y1 (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 v input external delay
   0.006982    0.100000    0.000000    0.000000 v s (in)
               0.100000    0.000000    0.000000 v u4/S (sg13g2_mux2_1)
   0.003271    0.031379    0.152987    0.152987 ^ u4/X (sg13g2_mux2_1)
               0.031379    0.000000    0.152987 ^ u5/A2 (sg13g2_o21ai_1)
   0.010000    0.085756    0.082722    0.235709 v u5/Y (sg13g2_o21ai_1)
               0.085756    0.000000    0.235709 v y1 (out)
                                       0.235709   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)
";

    #[test]
    fn sta_reports_give_each_stage_and_every_gap_fails_naming_the_line() {
        println!("OpenSTA: arrival, each stage's slew, load, delay and edge");
        let ps = paths(FILE).unwrap();
        let p = &ps.paths[0];
        let got = parse_sta(STA, p, "sta.log").unwrap();
        assert_eq!(got.rise.delay_ns, 0.30628);
        assert_eq!(got.rise.stages[0], StaStage { out_edge: Edge::Fall, slew_ns: 0.1, load_pf: 0.003084, delay_ns: 0.176184 });
        assert_eq!(got.fall.stages[1], StaStage { out_edge: Edge::Fall, slew_ns: 0.031379, load_pf: 0.01, delay_ns: 0.082722 });
        let cases = [
            (format!("Warning: x.lib line 4, unknown attribute\n{STA}"), "sta.log line 1: OpenSTA reported"),
            (STA.replace("u4/X (sg13g2_mux2_1)\n               0.035848", "u4/X (sg13g2_mux2_1)\n               0.03x848"), "sta.log line 13: garbled path row"),
            (STA.replacen("0.176184 v u5/A2", "0.176184 v u5/A1", 1), "sta.log line 13: path s-y1 input rise: OpenSTA's path has u5/A1"),
            (STA.replacen("u4/S (sg13g2_mux2_1)", "u4/S (sg13g2_mux2_2)", 1), "line 11"),
            (STA.replacen("0.306280   data arrival time", "0.3063   data arrival time", 1), "differs from the output row's time"),
            (STA.replacen("0.306280   data arrival time", "", 1), "no data arrival time"),
            (STA.replacen("   0.003084    0.035848 ", "   0.035848 ", 1), "not 3 numbers"),
            (STA.replace("timed path fall", "timed path rise"), "printed 2 times"),
            (STA.replace("timed path fall", ""), "no line 'timed path fall'"),
            (STA[..STA.find("timed path fall").unwrap()].replace("Startpoint", "No paths found.\nStartpoint"), "line 2: OpenSTA finds no path from s on its rise to y1"),
            (String::new(), "no line 'timed path rise'"),
        ];
        for (text, says) in cases {
            println!("OpenSTA: expect '{says}'");
            let e = parse_sta(&text, p, "sta.log").unwrap_err().to_string();
            assert!(e.contains(says), "{e}");
        }
    }

    fn row(sta: f64) -> Row {
        Row { path: format!("{sta}"), stages: String::new(), edge: Edge::Rise, sta_ns: sta, spice_ns: 1.0 }
    }

    #[test]
    fn an_edge_that_differs_between_the_tools_fails() {
        println!("compare: each stage's edge must agree");
        let ps = paths(FILE).unwrap();
        let p = &ps.paths[0];
        let sta = parse_sta(STA, p, "sta.log").unwrap();
        let mut sim = parse_ngspice(SPICE, p, 1.2, "log").unwrap();
        let rows = compare(p, "s", &sim, &sta).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!((rows[1].edge, rows[1].sta_ns), (Edge::Fall, 0.235709));
        sim.fall.stage_edges[0] = Edge::Fall;
        let e = compare(p, "s", &sim, &sta).unwrap_err().to_string();
        assert!(e.contains("on the input's fall, stage u4 (sg13g2_mux2_1 X) output goes fall in ngspice and rise in OpenSTA"), "{e}");
    }

    #[test]
    fn the_report_lists_each_path_and_the_worst() {
        let ps = paths(FILE).unwrap();
        let r = CornerResult { corner: corner(), rows: vec![Row { stages: "u4 mux2_1 S->X when A0|A1".into(), ..row(1.05) }, row(0.85)], failures: vec!["p: failed".into()] };
        let left = SpecCorner { name: "cold_lowsupply".into(), process: "ss".into(), vdd: 1.08, temp: -40.0 };
        let text = report("`x`", &ps, &[r], &[(&left, "receivers-3 -11.10 % (`vicorner check-paths`)")]);
        assert!(text.starts_with("# Timed paths\n\nGenerated by `x`."), "{text}");
        assert!(text.contains("## typ_1p20V_25C (tt, 1.2 V, 25 C)"), "{text}");
        assert!(text.contains("| 1.05 | u4 mux2_1 S->X when A0\\|A1 | rise | 1.0500 | 1.0000 | +5.00 |"), "{text}");
        assert!(text.contains("| -15.00 (miss) |") && text.contains("Worst -15.00 % (0.85, input rise). Misses: 1 of 2 delays."), "{text}");
        assert!(text.contains("Failed: p: failed"), "{text}");
        assert!(text.ends_with("| corner | measured error |\n|---|---|\n| cold_lowsupply (ss, 1.08 V, -40 C) | receivers-3 -11.10 % (`vicorner check-paths`) |\n"), "{text}");
    }
}
