//! Gate-level timing in Icarus Verilog

use crate::liberty::write::{library_dir, library_path};
use crate::liberty::{Direction, KitCell};
use crate::logic::{Expr, parse_liberty, parse_verilog};
use crate::netlist::{Netlist, Signal};
use crate::sdf::{self, DelayFile};
use crate::sdf_view::{self, ArcDelay, CornerSdf, IoPath};
use crate::verilog;
use anyhow::{Context, Result, anyhow, bail, ensure};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

/// Corners of the gate: the typical one, the kit's slow corner at 1.35 V 125 C and its typical
/// corner at 1.50 V, all three delivered in CI (spec/left_out.toml leaves out the low-supply
/// ss corners).
pub const CORNERS: [&str; 3] = ["typ_1p20V_25C", "slow_1p35V_125C", "typ_1p50V_25C"];
/// The mapped design and the one-instance bench, with their top modules.
pub const NETLISTS: [(&str, &str); 2] = [("synth/corner_block_mapped.v", "corner_block"), ("synth/one_instance.v", "one_instance")];
/// Time between input steps (ps); every path of the design settles well within it.
pub const STEP_PS: u64 = 5000;
/// Largest difference between an output edge and OpenSTA's arc delay (ps), the timescale.
pub const EDGE_TOLERANCE_PS: f64 = 1.0;
/// Largest number of inputs walked through a Gray code.
pub const MAX_GRAY_INPUTS: usize = 12;

/// The field of an SDF triple that Icarus annotates (`iverilog -T`).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Field {
    Min,
    Typ,
    Max,
}

impl Field {
    pub fn index(self) -> usize {
        match self {
            Field::Min => 0,
            Field::Typ => 1,
            Field::Max => 2,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Field::Min => "min",
            Field::Typ => "typ",
            Field::Max => "max",
        }
    }
}

/// The value Icarus annotates from an SDF value (ns): a negative path delay becomes zero,
/// because Verilog path delays cannot be negative.
pub fn annotated_ns(value: f64) -> f64 {
    value.max(0.0)
}

/// OpenSTA's arcs with the delay that Icarus takes from `field` of the file's matching IOPATH
/// (its COND the same function as the arc's `when`), in ps, least and greatest alike. Returns
/// the arcs and how many values are negative in the file and so expected at zero.
pub fn field_arcs(arcs: &[ArcDelay], paths: &[IoPath], field: Field) -> Result<(Vec<ArcDelay>, usize)> {
    let mut value: Vec<Option<f64>> = vec![None; arcs.len()];
    for p in paths {
        for (output_rises, v) in [(true, p.rise_ns), (false, p.fall_ns)] {
            for k in sdf_view::matching_arcs(p, output_rises, arcs)? {
                let a = &arcs[k];
                ensure!(value[k].is_none(), "{} {}: two IOPATHs {} {} match one arc", a.cell, a.instance, a.from, a.to);
                value[k] = Some(v[field.index()]);
            }
        }
    }
    let mut out = Vec::new();
    let mut negative = 0;
    for (a, v) in arcs.iter().zip(value) {
        let v = v.ok_or_else(|| anyhow!("{} has no IOPATH", sdf_view::arc_name(a)))?;
        if v < 0.0 {
            negative += 1;
        }
        let ps = annotated_ns(v) * 1000.0;
        out.push(ArcDelay { min_ps: ps, max_ps: ps, ..a.clone() });
    }
    Ok((out, negative))
}

// stimulus

/// Vectors of `n` inputs from all-low, each one flip from the last, in which every input
/// rises and falls at every state of the others.
pub fn exhaustive_walk(n: usize) -> Vec<Vec<bool>> {
    let mut v = vec![false; n];
    let mut out = vec![v.clone()];
    for p in 0..n {
        let side: Vec<usize> = (0..n).filter(|&i| i != p).collect();
        for k in 0..1usize << side.len() {
            let gray = k ^ (k >> 1);
            for (b, &i) in side.iter().enumerate() {
                let want = gray >> b & 1 == 1;
                if v[i] != want {
                    v[i] = want;
                    out.push(v.clone());
                }
            }
            for _ in 0..2 {
                v[p] = !v[p];
                out.push(v.clone());
            }
        }
    }
    out
}

/// Every vector of `n` inputs in reflected Gray code order, back to all-low at the end.
pub fn gray_walk(n: usize) -> Vec<Vec<bool>> {
    let mut out: Vec<Vec<bool>> = (0..1usize << n).map(|k| (0..n).map(|b| (k ^ (k >> 1)) >> b & 1 == 1).collect()).collect();
    out.push(vec![false; n]);
    out
}

/// Input vectors of a netlist, one a step, as (input name, value) lists. When every input pin
/// of every instance is a primary input of its own, each instance's inputs are walked
/// exhaustively in parallel; otherwise all inputs follow a Gray code.
pub fn stimulus(n: &Netlist, cells: &BTreeMap<String, KitCell>) -> Result<Vec<Vec<(String, bool)>>> {
    let mut groups: Vec<Vec<String>> = Vec::new();
    let mut seen = BTreeSet::new();
    let mut independent = true;
    for i in &n.instances {
        let cell = cells.get(&i.cell).ok_or_else(|| anyhow!("{}: cell {} is not in the library", i.name, i.cell))?;
        let mut g = Vec::new();
        for p in cell.pins.iter().filter(|p| p.direction == Direction::Input) {
            match i.pin(&p.name) {
                Some(Signal::Net(net)) if n.inputs.contains(net) && seen.insert(net.clone()) => g.push(net.clone()),
                _ => independent = false,
            }
        }
        groups.push(g);
    }
    independent &= seen.len() == n.inputs.len();
    let walks: Vec<(Vec<String>, Vec<Vec<bool>>)> = if independent {
        groups.into_iter().map(|g| {
            let w = exhaustive_walk(g.len());
            (g, w)
        }).collect()
    } else {
        ensure!(n.inputs.len() <= MAX_GRAY_INPUTS, "{} inputs, more than the {MAX_GRAY_INPUTS} a Gray code walks", n.inputs.len());
        vec![(n.inputs.clone(), gray_walk(n.inputs.len()))]
    };
    let steps = walks.iter().map(|(_, w)| w.len()).max().unwrap_or(0);
    Ok((0..steps)
        .map(|k| {
            walks
                .iter()
                .flat_map(|(names, w)| names.iter().cloned().zip(w[k.min(w.len() - 1)].iter().copied()))
                .collect()
        })
        .collect())
}

/// The testbench: inputs set at 1 ns, then one step every `STEP_PS`, every net of the design
/// printed when it changes (ps).
pub fn testbench(n: &Netlist, steps: &[Vec<(String, bool)>], sdf: Option<&str>, title: &str) -> String {
    let mut s = format!("// {title}\n`timescale 1ps/1ps\nmodule tb;\n");
    for i in &n.inputs {
        s += &format!("  reg {i};\n");
    }
    for o in &n.outputs {
        s += &format!("  wire {o};\n");
    }
    let ports: Vec<String> = n.ports.iter().map(|p| format!(".{p}({p})")).collect();
    s += &format!("  {} dut ({});\n\n", n.module, ports.join(", "));
    s += "  initial begin\n";
    if let Some(f) = sdf {
        s += &format!("    $sdf_annotate(\"{f}\", dut);\n");
    }
    s += "    #1000;\n";
    let mut last: BTreeMap<&str, bool> = BTreeMap::new();
    for (k, step) in steps.iter().enumerate() {
        if k > 0 {
            s += &format!("    #{STEP_PS};\n");
        }
        for (name, v) in step {
            if last.get(name.as_str()) != Some(v) {
                s += &format!("    {name} = 1'b{};\n", *v as u8);
                last.insert(name, *v);
            }
        }
    }
    s += &format!("    #{STEP_PS} $finish;\n  end\n\n");
    for net in n.nets() {
        s += &format!("  always @(dut.{net}) $display(\"%0t {net} %b\", $time, dut.{net});\n");
    }
    s + "endmodule\n"
}

// trace

/// Value changes of the nets: net -> [(time ps, value)], value None for x or z.
pub type Trace = BTreeMap<String, Vec<(u64, Option<bool>)>>;

/// Reads the testbench's printed changes and Icarus' SDF messages. An SDF warning or error, a
/// line it does not know, or no SDF load line when `sdf` is set, fails.
pub fn parse_trace(text: &str, nets: &[String], sdf: bool) -> Result<Trace> {
    let mut t: Trace = nets.iter().map(|n| (n.clone(), Vec::new())).collect();
    let mut loaded = false;
    for (k, line) in text.lines().enumerate() {
        let n = k + 1;
        if line.starts_with("SDF INFO") {
            loaded |= line.contains("Loading");
            continue;
        }
        ensure!(!line.starts_with("SDF"), "Icarus, line {n}: {line}");
        if line.contains("$finish called") || line.starts_with("VCD") || line.trim().is_empty() {
            continue;
        }
        let w: Vec<&str> = line.split_whitespace().collect();
        let [time, net, value] = w[..] else { bail!("Icarus, line {n}: `{line}` is not read") };
        let time: u64 = time.parse().with_context(|| format!("Icarus, line {n}: time `{time}`"))?;
        let v = match value {
            "0" => Some(false),
            "1" => Some(true),
            "x" | "z" | "X" | "Z" => None,
            _ => bail!("Icarus, line {n}: value `{value}`"),
        };
        t.get_mut(net).ok_or_else(|| anyhow!("Icarus, line {n}: net {net} is not in the design"))?.push((time, v));
    }
    ensure!(!sdf || loaded, "Icarus printed no SDF load line");
    Ok(t)
}

fn value_at(changes: &[(u64, Option<bool>)], t: u64) -> Option<bool> {
    changes.iter().take_while(|(u, _)| *u <= t).last().and_then(|(_, v)| *v)
}

// judging

/// One checked output edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Edge {
    pub instance: String,
    pub pin: String,
    pub condition: Option<String>,
    pub output_rises: bool,
    pub input_ps: u64,
    pub output_ps: u64,
    pub expected_ps: f64,
}

impl Edge {
    pub fn error_ps(&self) -> f64 {
        (self.output_ps - self.input_ps) as f64 - self.expected_ps
    }
}

/// What one run showed.
#[derive(Debug, Default)]
pub struct Judgement {
    pub edges: Vec<Edge>,
    /// Output changes whose input changed again before the output moved: not judged.
    pub superseded: usize,
    pub faults: Vec<String>,
    /// (instance, pin, condition, output rises) of every arc set an edge went through.
    pub covered: BTreeSet<(String, String, Option<String>, bool)>,
}

/// The arc of `arcs` that fires when `pin` of `instance` moves to `input_rises` at `state`
/// (the values of every input after the change), taking the output to `output_rises`: the
/// arc set whose condition holds, or the one without a condition.
pub fn arc_for<'a>(arcs: &'a [ArcDelay], instance: &str, pin: &str, output: &str, state: &dyn Fn(&str) -> Option<bool>, input_rises: bool, output_rises: bool) -> Result<&'a ArcDelay> {
    let of: Vec<&ArcDelay> = arcs.iter().filter(|a| a.instance == instance && a.from == pin && a.to == output && a.input_rises == input_rises && a.output_rises == output_rises).collect();
    let mut holding = Vec::new();
    for a in &of {
        if let Some(c) = &a.condition
            && parse_liberty(c)?.eval(state)?
        {
            holding.push(*a);
        }
    }
    match (holding.as_slice(), of.iter().find(|a| a.condition.is_none())) {
        ([one], _) => Ok(one),
        ([], Some(plain)) => Ok(plain),
        ([], None) => bail!("{instance}: no arc {pin} -> {output} for this edge and state"),
        (more, _) => bail!("{instance}: {} arcs {pin} -> {output} hold at once", more.len()),
    }
}

/// Judges every output edge of every instance after `start_ps` against OpenSTA's arcs.
pub fn judge(n: &Netlist, cells: &BTreeMap<String, KitCell>, arcs: &[ArcDelay], trace: &Trace, start_ps: u64) -> Result<Judgement> {
    let mut j = Judgement::default();
    for inst in &n.instances {
        let cell = cells.get(&inst.cell).ok_or_else(|| anyhow!("{}: cell {} is not in the library", inst.name, inst.cell))?;
        let out_pin = cell.pins.iter().find(|p| p.direction == Direction::Output).ok_or_else(|| anyhow!("{}: no output", cell.name))?;
        let function: Expr = parse_liberty(out_pin.function.as_deref().ok_or_else(|| anyhow!("{}: no function", cell.name))?)?;
        let Some(Signal::Net(out_net)) = inst.pin(&out_pin.name) else { bail!("{}: output {} is not on a net", inst.name, out_pin.name) };
        let inputs: Vec<(&str, &Signal)> =
            cell.pins.iter().filter(|p| p.direction == Direction::Input).map(|p| inst.pin(&p.name).map(|s| (p.name.as_str(), s)).ok_or_else(|| anyhow!("{}: pin {} is open", inst.name, p.name))).collect::<Result<_>>()?;
        let empty = Vec::new();
        let changes = |s: &Signal| -> &Vec<(u64, Option<bool>)> {
            match s {
                Signal::Net(net) => trace.get(net).unwrap_or(&empty),
                Signal::Const(_) => &empty,
            }
        };
        let value = |s: &Signal, t: u64| match s {
            Signal::Const(b) => Some(*b),
            Signal::Net(_) => value_at(changes(s), t),
        };

        // functional changes of the output, each with the pins that moved
        let mut times: BTreeSet<u64> = BTreeSet::new();
        for (_, s) in &inputs {
            times.extend(changes(s).iter().map(|(t, _)| *t).filter(|t| *t >= start_ps));
        }
        struct Change {
            at: u64,
            pins: Vec<String>,
            rises: bool,
            expected: Vec<(f64, Option<String>, String)>,
        }
        let mut events: Vec<Change> = Vec::new();
        for &t in &times {
            let before: Option<Vec<bool>> = inputs.iter().map(|(_, s)| value(s, t - 1)).collect();
            let after: Option<Vec<bool>> = inputs.iter().map(|(_, s)| value(s, t)).collect();
            let (Some(before), Some(after)) = (before, after) else { continue };
            let f = |v: &[bool]| function.eval(&|name: &str| inputs.iter().position(|(p, _)| *p == name).map(|k| v[k]));
            let (f0, f1) = (f(&before)?, f(&after)?);
            if f0 == f1 {
                continue;
            }
            let moved: Vec<usize> = (0..inputs.len()).filter(|&k| before[k] != after[k]).collect();
            let state = |name: &str| inputs.iter().position(|(p, _)| *p == name).map(|k| after[k]);
            let mut expected = Vec::new();
            for &k in &moved {
                let a = arc_for(arcs, &inst.name, inputs[k].0, &out_pin.name, &state, after[k], f1)?;
                expected.push((a.typ_ps(), a.condition.clone(), inputs[k].0.to_string()));
            }
            events.push(Change { at: t, pins: moved.iter().map(|&k| inputs[k].0.to_string()).collect(), rises: f1, expected });
        }

        // output edges, each from a known level
        let out_changes = trace.get(out_net).ok_or_else(|| anyhow!("{}: net {out_net} is not traced", inst.name))?;
        let mut edges: Vec<(u64, bool)> = Vec::new();
        let mut level: Option<bool> = None;
        for &(t, v) in out_changes {
            if let (Some(from), Some(to)) = (level, v)
                && from != to
                && t >= start_ps
            {
                edges.push((t, to));
            }
            level = v;
        }

        // each change whose inputs stay still until its output lands must have that edge
        let mut used = vec![false; edges.len()];
        for (k, e) in events.iter().enumerate() {
            let longest = e.expected.iter().map(|x| x.0).fold(f64::MIN, f64::max);
            let due = e.at as f64 + longest + EDGE_TOLERANCE_PS;
            if events.get(k + 1).is_some_and(|next| (next.at as f64) <= due) {
                j.superseded += 1;
                continue;
            }
            let hit = edges.iter().enumerate().find(|(m, (t, v))| {
                !used[*m] && *v == e.rises && *t >= e.at && e.expected.iter().any(|x| ((*t - e.at) as f64 - x.0).abs() <= EDGE_TOLERANCE_PS)
            });
            let (d, cond, _) = e.expected.iter().min_by(|a, b| a.0.total_cmp(&b.0)).cloned().unwrap();
            match hit {
                Some((m, (t, _))) => {
                    used[m] = true;
                    let x = e.expected.iter().find(|x| (((*t - e.at) as f64) - x.0).abs() <= EDGE_TOLERANCE_PS).unwrap();
                    j.covered.insert((inst.name.clone(), x.2.clone(), x.1.clone(), e.rises));
                    j.edges.push(Edge { instance: inst.name.clone(), pin: x.2.clone(), condition: x.1.clone(), output_rises: e.rises, input_ps: e.at, output_ps: *t, expected_ps: x.0 });
                }
                None => {
                    let seen = edges.iter().filter(|(t, v)| *v == e.rises && *t >= e.at).map(|(t, _)| t - e.at).min();
                    j.faults.push(format!(
                        "{} {}: {} {} at {} ps{}: output {} expected after {d:.2} ps, {}",
                        inst.cell,
                        inst.name,
                        e.pins.join("+"),
                        if e.rises { "moves the output up" } else { "moves the output down" },
                        e.at,
                        cond.map_or(String::new(), |c| format!(" when {c}")),
                        if e.rises { "rise" } else { "fall" },
                        seen.map_or("no such edge followed".to_string(), |s| format!("the next came after {s} ps")),
                    ));
                }
            }
        }

        // every edge must come from a change
        for (m, (t, v)) in edges.iter().enumerate() {
            if used[m] {
                continue;
            }
            let explained = events.iter().any(|e| e.rises == *v && e.at <= *t && e.expected.iter().any(|x| ((*t - e.at) as f64 - x.0).abs() <= EDGE_TOLERANCE_PS));
            if !explained {
                j.faults.push(format!("{} {}: output {} at {t} ps follows no input change by an arc's delay", inst.cell, inst.name, if *v { "rise" } else { "fall" }));
            }
        }
    }
    Ok(j)
}

// stand-in copies

/// The copy of a cell model for one instance (`<cell>__<instance>`): each `if` and `ifnone`
/// path takes `field` of the instance's COND or default IOPATH (a negative value as zero, as
/// Icarus annotates it), each plain path keeps the model's own value. Icarus 13 does not apply
/// COND IOPATHs, and it applies a plain IOPATH to every path of
/// its pins, the `if` paths included, so the copy carries the instance's values instead and the
/// SDF given to Icarus leaves those pins out (`icarus_sdf`).
pub fn stand_in(cell: &KitCell, instance: &str, paths: &[IoPath], field: Field, source: &str) -> Result<Option<(String, String, BTreeSet<String>)>> {
    let mine: Vec<&IoPath> = paths.iter().filter(|p| p.instance == instance).collect();
    let cond_pins: BTreeSet<String> = mine.iter().filter(|p| p.cond.is_some()).map(|p| p.from.clone()).collect();
    if cond_pins.is_empty() {
        return Ok(None);
    }
    let mut model = verilog::specify_paths(cell)?;
    for m in &mut model {
        if !cond_pins.contains(&m.related_pin) {
            continue;
        }
        let found = mine.iter().find(|p| {
            p.from == m.related_pin
                && p.to == m.output
                && match (&p.cond, &m.condition) {
                    (None, None) => true,
                    (Some(a), Some(b)) => same_verilog(a, b).unwrap_or(false),
                    _ => false,
                }
        });
        let p = found.ok_or_else(|| anyhow!("{instance}: no IOPATH for the model's path {} -> {} {:?}", m.related_pin, m.output, m.condition))?;
        m.rise_ns = annotated_ns(p.rise_ns[field.index()]);
        m.fall_ns = annotated_ns(p.fall_ns[field.index()]);
    }
    let module = format!("{}__{instance}", cell.name);
    Ok(Some((module.clone(), verilog::module_text(cell, &module, &model, source)?, cond_pins)))
}

fn same_verilog(a: &str, b: &str) -> Result<bool> {
    parse_verilog(a)?.same_function(&parse_verilog(b)?)
}

/// Icarus runs on a file whose values differ from the model's own by more than the tolerance;
/// a path whose SDF value equals its specparam would pass unannotated.
pub fn check_specparams_differ(cell: &KitCell, instance: &str, paths: &[IoPath], field: Field, skip: &BTreeSet<String>) -> Result<()> {
    let model = verilog::specify_paths(cell)?;
    for p in paths.iter().filter(|p| p.instance == instance && !skip.contains(&p.from) && p.cond.is_none()) {
        for m in model.iter().filter(|m| m.related_pin == p.from && m.output == p.to && m.condition.is_none()) {
            let (rise, fall) = (annotated_ns(p.rise_ns[field.index()]), annotated_ns(p.fall_ns[field.index()]));
            for (sdf, own, what) in [(rise, m.rise_ns, "rise"), (fall, m.fall_ns, "fall")] {
                ensure!(
                    ((sdf - own) * 1000.0).abs() > EDGE_TOLERANCE_PS,
                    "{} {instance} IOPATH {} {} {what}: SDF {sdf:.4} ns is within {EDGE_TOLERANCE_PS} ps of the model's own {own:.4} ns, so an unannotated path would pass",
                    cell.name,
                    p.from,
                    p.to
                );
            }
        }
    }
    Ok(())
}

// a run

/// One netlist at one corner, its files in `dir`.
pub struct Run {
    pub corner: String,
    pub field: Field,
    pub top: String,
    pub judgement: Judgement,
    pub stand_ins: usize,
    pub annotated_iopaths: usize,
    pub arc_sets: BTreeSet<(String, String, Option<String>, bool)>,
}

/// Everything a run needs, written to its folder: the SDF, the stand-in copies, the SDF that
/// Icarus reads (icarus.sdf), the netlist and the testbench.
pub struct Prepared {
    pub dir: PathBuf,
    pub corner: String,
    pub field: Field,
    /// Values of the annotated field that are negative and expected at zero.
    pub negative: usize,
    pub top: String,
    pub netlist: Netlist,
    pub cells: BTreeMap<String, KitCell>,
    pub arcs: Vec<ArcDelay>,
    pub files: Vec<PathBuf>,
    pub stand_ins: usize,
    pub annotated_iopaths: usize,
}

fn run_icarus(dir: &Path, files: &[PathBuf], field: Field) -> Result<String> {
    let vvp = dir.join("sim.vvp");
    let out = Command::new("iverilog")
        .arg("-gspecify")
        .args(["-T", field.name()])
        .arg("-s")
        .arg("tb")
        .arg("-o")
        .arg(&vvp)
        .args(files)
        .output()
        .context("cannot run iverilog (is Icarus Verilog on PATH?)")?;
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::write(dir.join("iverilog.log"), &log)?;
    ensure!(out.status.success() && log.trim().is_empty(), "iverilog failed or warned (log {}):\n{log}", dir.join("iverilog.log").display());
    let out = Command::new("vvp").arg("-n").arg(&vvp).arg("-sdf-verbose").current_dir(dir).output().context("cannot run vvp")?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::write(dir.join("vvp.log"), &text)?;
    ensure!(out.status.success(), "vvp exited with {} (log {})", out.status, dir.join("vvp.log").display());
    Ok(text)
}

/// The SDF that Icarus reads: `file` without the IOPATHs that stand-in copies carry (their
/// CELLTYPE renamed to the copy) and without INTERCONNECT entries, which must all be zero
/// (OpenSTA read no parasitics). Icarus 13 with `-ginterconnect` turns the inputs behind an
/// annotated INTERCONNECT into x, and without it refuses the entry. A CELL left with no entry
/// goes too.
pub fn icarus_sdf(file: &DelayFile, copies: &BTreeMap<String, (String, BTreeSet<String>)>) -> Result<DelayFile> {
    let mut f = file.clone();
    sdf_view::drop_zero_interconnects(&mut f)?;
    for c in &mut f.cells {
        if let Some((module, pins)) = copies.get(&c.instance) {
            c.celltype = module.clone();
            c.delays.retain(|d| match d {
                sdf::Delay::IoPath { from, .. } => !pins.contains(&from.name),
                _ => true,
            });
        }
    }
    f.cells.retain(|c| !c.delays.is_empty());
    Ok(f)
}

/// Writes the SDF of one netlist at one corner and every file Icarus reads; Icarus takes the
/// typ field, and each edge is expected at OpenSTA's delay of its arc (zero where that is
/// negative).
pub fn prepare(root: &Path, corner: &str, netlist_path: &Path, top: &str, dir: &Path) -> Result<Prepared> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let CornerSdf { file, paths, arcs, .. } = sdf_view::write(root, netlist_path, top, corner, &dir.join(format!("{top}.sdf")))?;
    let mut negative = 0;
    let arcs = arcs
        .into_iter()
        .map(|a| {
            if a.typ_ps() < 0.0 {
                negative += 1;
                ArcDelay { min_ps: 0.0, max_ps: 0.0, ..a }
            } else {
                a
            }
        })
        .collect();
    let lib = library_path(&library_dir(root), corner);
    prepare_with(root, &lib, corner, netlist_path, top, dir, Annotation { file, paths, arcs, field: Field::Typ, negative })
}

/// Writes the SDF triples of one netlist at the three corners of `corners` (typ named by
/// `typ`) and every file Icarus reads to annotate `field`; each edge is expected at that
/// field of the merged file's IOPATH (zero where it is negative).
pub fn prepare_triples(root: &Path, corners: &[String], typ: &str, field: Field, netlist_path: &Path, top: &str, dir: &Path) -> Result<Prepared> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let t = sdf_view::write_triples(root, netlist_path, top, corners, typ, &dir.join(format!("{top}.sdf")))?;
    let file = sdf::read::read_file(&t.path)?;
    let paths = sdf_view::iopaths(&file)?;
    let (arcs, negative) = field_arcs(&t.typ_arcs, &paths, field)?;
    let lib = library_path(&library_dir(root), typ);
    let name = format!("triples {} at {}", corners.join(","), field.name());
    prepare_with(root, &lib, &name, netlist_path, top, dir, Annotation { file, paths, arcs, field, negative })
}

/// The SDF a run annotates, its IOPATHs, the expected delay of every arc (ps) and the field.
pub struct Annotation {
    pub file: DelayFile,
    pub paths: Vec<IoPath>,
    pub arcs: Vec<ArcDelay>,
    pub field: Field,
    pub negative: usize,
}

/// Writes the models, the stand-in copies, the SDF that Icarus reads, the netlist and the
/// testbench of one run into `dir`.
pub fn prepare_with(root: &Path, lib: &Path, corner: &str, netlist_path: &Path, top: &str, dir: &Path, a: Annotation) -> Result<Prepared> {
    let Annotation { file, paths, arcs, field, negative } = a;
    let netlist = crate::netlist::read(netlist_path)?;
    ensure!(netlist.module == top, "{}: module {} is not {top}", netlist_path.display(), netlist.module);
    let library = crate::liberty::read::read_every_cell(lib)?;
    let cells: BTreeMap<String, KitCell> = library.cells.iter().map(|c| (c.name.clone(), c.clone())).collect();

    // models, stand-in copies and the SDF that Icarus reads
    let mut files = Vec::new();
    let mut copies = BTreeMap::new();
    let mut renamed = BTreeMap::new();
    let kinds: BTreeSet<&str> = netlist.instances.iter().map(|i| i.cell.as_str()).collect();
    for kind in &kinds {
        let model = root.join(format!("build/verilog/{kind}.v"));
        ensure!(model.is_file(), "no model {} (vicorner run writes it)", model.display());
        files.push(model);
    }
    let mut annotated = 0;
    for inst in &netlist.instances {
        let cell = cells.get(&inst.cell).ok_or_else(|| anyhow!("{}: cell {} is not in {}", inst.name, inst.cell, lib.display()))?;
        let source = format!("the SDF of {top} at {corner}, instance {}", inst.name);
        let skip = match stand_in(cell, &inst.name, &paths, field, &source)? {
            Some((module, text, pins)) => {
                let f = dir.join(format!("{module}.v"));
                std::fs::write(&f, text)?;
                files.push(f);
                renamed.insert(inst.name.clone(), module.clone());
                copies.insert(inst.name.clone(), (module, pins.clone()));
                pins
            }
            None => BTreeSet::new(),
        };
        check_specparams_differ(cell, &inst.name, &paths, field, &skip)?;
        annotated += paths.iter().filter(|p| p.instance == inst.name && !skip.contains(&p.from)).count();
    }
    let sdf_file = dir.join("icarus.sdf");
    std::fs::write(&sdf_file, sdf::write::write(&icarus_sdf(&file, &copies)?))?;
    let net_file = dir.join("netlist.v");
    std::fs::write(&net_file, netlist.verilog(&format!("{top} with stand-in copies at {corner}"), &renamed))?;
    let steps = stimulus(&netlist, &cells)?;
    let tb_file = dir.join("tb.v");
    std::fs::write(&tb_file, testbench(&netlist, &steps, Some("icarus.sdf"), &format!("Gate-level testbench of {top} at {corner}")))?;
    files.push(net_file);
    files.push(tb_file);
    Ok(Prepared { dir: dir.to_path_buf(), corner: corner.into(), field, negative, top: top.into(), netlist, cells, arcs, files, stand_ins: copies.len(), annotated_iopaths: annotated })
}

/// Runs Icarus on a prepared folder and judges every output edge.
pub fn simulate(p: &Prepared) -> Result<Run> {
    let text = run_icarus(&p.dir, &p.files, p.field)?;
    let trace = parse_trace(&text, &p.netlist.nets(), true)?;
    let judgement = judge(&p.netlist, &p.cells, &p.arcs, &trace, 1000 + STEP_PS)?;
    let arc_sets = p.arcs.iter().map(|a| (a.instance.clone(), a.from.clone(), a.condition.clone(), a.output_rises)).collect();
    Ok(Run { corner: p.corner.clone(), field: p.field, top: p.top.clone(), judgement, stand_ins: p.stand_ins, annotated_iopaths: p.annotated_iopaths, arc_sets })
}

/// Arc sets the bench must reach: every conditional and every plain one, both output edges.
/// A default arc set of a pin with states is never taken, because some state always holds.
pub fn unreached(run: &Run, arcs: &BTreeSet<(String, String, Option<String>, bool)>) -> Vec<String> {
    let with_states: BTreeSet<(String, String)> = arcs.iter().filter(|a| a.2.is_some()).map(|a| (a.0.clone(), a.1.clone())).collect();
    arcs.iter()
        .filter(|a| a.2.is_some() || !with_states.contains(&(a.0.clone(), a.1.clone())))
        .filter(|a| !run.judgement.covered.contains(*a))
        .map(|a| format!("{} {}{} output {}", a.0, a.1, a.2.as_ref().map_or(String::new(), |c| format!(" when {c}")), if a.3 { "rise" } else { "fall" }))
        .collect()
}

/// Yosys maps the design onto `lib` with no error, using only the library's cells.
pub fn check_mapping(root: &Path, lib: &Path, out: &Path) -> Result<Netlist> {
    let o = Command::new("yosys")
        .args(["-q", "-c", "synth/map.tcl"])
        .env("LIB", lib)
        .env("OUT", out)
        .current_dir(root)
        .output()
        .context("cannot run yosys")?;
    let log = format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
    std::fs::write(out.with_extension("log"), &log)?;
    ensure!(o.status.success(), "yosys on {} exited with {}:\n{log}", lib.display(), o.status);
    ensure!(!log.contains("ERROR") && !log.contains("Warning"), "yosys on {}:\n{log}", lib.display());
    let n = crate::netlist::read(out)?;
    let library = crate::liberty::read::read_every_cell(lib)?;
    for i in &n.instances {
        ensure!(library.cells.iter().any(|c| c.name == i.cell), "{}: instance {} is a {}, which {} does not hold", out.display(), i.name, i.cell, lib.display());
    }
    Ok(n)
}

/// `vicorner gate-level`: the mapping check on every written library, then both netlists at
/// each corner of `corners`.
pub fn run(root: &Path, corners: &[String]) -> Result<()> {
    let dir = root.join("build/gate-level");
    std::fs::create_dir_all(dir.join("map"))?;
    let mut libs: Vec<PathBuf> = std::fs::read_dir(library_dir(root))
        .context("no build/lib (vicorner run writes it)")?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|e| e == "lib"))
        .collect();
    libs.sort();
    ensure!(!libs.is_empty(), "build/lib holds no library");
    let committed = crate::netlist::read(&root.join(NETLISTS[0].0))?;
    for lib in &libs {
        let name = lib.file_stem().unwrap().to_string_lossy().to_string();
        let n = check_mapping(root, lib, &dir.join(format!("map/{name}.v")))?;
        let cells: Vec<&str> = n.instances.iter().map(|i| i.cell.as_str()).collect();
        println!("gate-level: yosys maps synth/design.v onto {name}: {} instances ({})", cells.len(), cells.join(" "));
        if name.ends_with(&format!("_{}", CORNERS[0])) {
            let shape = |x: &Netlist| x.instances.iter().map(|i| (i.cell.clone(), i.name.clone(), i.pins.clone())).collect::<Vec<_>>();
            ensure!(
                shape(&n) == shape(&committed) && n.ports == committed.ports,
                "{} differs from the mapping onto {name}; make it again with `make mapped`",
                NETLISTS[0].0
            );
        }
    }

    let mut failed = Vec::new();
    let mut judge_run = |run: Run, what: &str, negative: usize| {
        let j = &run.judgement;
        let worst = j.edges.iter().map(|e| e.error_ps().abs()).fold(0.0f64, f64::max);
        println!(
            "gate-level: {what}: {} output edges at the expected delay within {EDGE_TOLERANCE_PS} ps (worst {worst:.2} ps), {} faults, {} changes superseded before the output moved; {} instances on stand-in copies, {} IOPATHs annotated by Icarus, {negative} negative values expected at zero",
            j.edges.len(),
            j.faults.len(),
            j.superseded,
            run.stand_ins,
            run.annotated_iopaths
        );
        for f in &j.faults {
            println!("gate-level: FAIL {what}: {f}");
        }
        if !j.faults.is_empty() || j.edges.is_empty() {
            failed.push(what.to_string());
        }
        if run.top == NETLISTS[1].1 {
            let missing = unreached(&run, &run.arc_sets);
            for m in &missing {
                println!("gate-level: FAIL {what}: arc never driven: {m}");
            }
            if !missing.is_empty() {
                failed.push(format!("{what}: {} arcs never driven", missing.len()));
            }
        }
    };
    for corner in corners {
        for (path, top) in NETLISTS {
            let p = prepare(root, corner, &root.join(path), top, &dir.join(format!("{corner}/{top}"))).with_context(|| format!("{top} at {corner}"))?;
            let negative = p.negative;
            judge_run(simulate(&p).with_context(|| format!("{top} at {corner}"))?, &format!("{corner} {top}"), negative);
        }
    }

    // the triples of the three corners, once at min and once at max
    let triple_corners: Vec<String> = CORNERS.iter().map(|c| c.to_string()).collect();
    for field in [Field::Min, Field::Max] {
        for (path, top) in NETLISTS {
            let what = format!("triples {} at {} {top}", triple_corners.join(","), field.name());
            let p = prepare_triples(root, &triple_corners, CORNERS[0], field, &root.join(path), top, &dir.join(format!("triples_{}/{top}", field.name()))).with_context(|| what.clone())?;
            let negative = p.negative;
            judge_run(simulate(&p).with_context(|| what.clone())?, &what, negative);
        }
    }
    if !failed.is_empty() {
        bail!("the gate-level timing fails: {}", failed.join(", "));
    }
    println!("gate-level: every output edge at every corner, and of the triples at min and at max, lands at its expected delay within {EDGE_TOLERANCE_PS} ps");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::KitPin;

    fn buffer() -> KitCell {
        let pin = |name: &str, direction, function: Option<&str>| KitPin { name: name.into(), direction, function: function.map(Into::into), capacitance: None, timings: vec![] };
        KitCell { name: "sg13g2_buf_8".into(), area: 1.0, pins: vec![pin("A", Direction::Input, None), pin("X", Direction::Output, Some("A"))] }
    }

    fn arc(condition: Option<&str>, input_rises: bool, output_rises: bool, ps: f64) -> ArcDelay {
        ArcDelay { instance: "u0".into(), cell: "sg13g2_buf_8".into(), from: "A".into(), to: "X".into(), condition: condition.map(Into::into), input_rises, output_rises, min_ps: ps, max_ps: ps }
    }

    #[test]
    fn the_exhaustive_walk_flips_each_input_both_ways_at_every_state() {
        for n in 1..=4 {
            println!("walk: {n} inputs, one flip a step, every pin both ways at every side state");
            let w = exhaustive_walk(n);
            assert_eq!(w[0], vec![false; n]);
            let mut seen = BTreeSet::new();
            for pair in w.windows(2) {
                let moved: Vec<usize> = (0..n).filter(|&i| pair[0][i] != pair[1][i]).collect();
                assert_eq!(moved.len(), 1, "{pair:?}");
                let p = moved[0];
                let side: Vec<bool> = (0..n).filter(|&i| i != p).map(|i| pair[1][i]).collect();
                seen.insert((p, side, pair[1][p]));
            }
            assert_eq!(seen.len(), n * (1 << (n - 1)) * 2);
        }
        println!("walk: a Gray code visits every vector once, one flip a step");
        let g = gray_walk(3);
        assert_eq!(g.len(), 9);
        assert_eq!(g.iter().take(8).collect::<BTreeSet<_>>().len(), 8);
        assert!(g.windows(2).all(|p| (0..3).filter(|&i| p[0][i] != p[1][i]).count() == 1));
    }

    #[test]
    fn an_edge_just_within_passes_and_one_just_past_fails() {
        let n = crate::netlist::parse("module t (a, x);\n input a;\n output x;\n sg13g2_buf_8 u0 (.A(a), .X(x));\nendmodule\n").unwrap();
        let cells = BTreeMap::from([("sg13g2_buf_8".to_string(), buffer())]);
        let arcs = [arc(None, true, true, 99.9), arc(None, false, false, 80.2)];
        let trace = |rise_at: u64, fall_at: u64| -> Trace {
            BTreeMap::from([
                ("a".to_string(), vec![(1000, Some(false)), (6000, Some(true)), (11000, Some(false))]),
                ("x".to_string(), vec![(1000, None), (1080, Some(false)), (6000 + rise_at, Some(true)), (11000 + fall_at, Some(false))]),
            ])
        };
        println!("judge: rise 0.9 ps early and fall 0.8 ps late pass");
        let j = judge(&n, &cells, &arcs, &trace(99, 81), 6000).unwrap();
        assert_eq!((j.edges.len(), j.faults.len()), (2, 0), "{:?}", j.faults);
        println!("judge: rise 1.1 ps late fails");
        let j = judge(&n, &cells, &arcs, &trace(101, 81), 6000).unwrap();
        assert!(j.faults.iter().any(|f| f.contains("output rise expected after 99.90 ps")), "{:?}", j.faults);
        println!("judge: fall 1.2 ps early fails");
        let j = judge(&n, &cells, &arcs, &trace(99, 79), 6000).unwrap();
        assert!(j.faults.iter().any(|f| f.contains("output fall expected after 80.20 ps")), "{:?}", j.faults);
        println!("judge: rise and fall delays swapped fails");
        let j = judge(&n, &cells, &arcs, &trace(80, 100), 6000).unwrap();
        assert_eq!(j.faults.len(), 4, "{:?}", j.faults);
        println!("judge: a missing edge fails");
        let mut t = trace(99, 81);
        t.get_mut("x").unwrap().pop();
        let j = judge(&n, &cells, &arcs, &t, 6000).unwrap();
        assert!(j.faults.iter().any(|f| f.contains("no such edge followed")), "{:?}", j.faults);
    }

    #[test]
    fn the_arc_whose_condition_holds_is_taken_in_either_order() {
        let a = arc(Some("B"), true, true, 10.0);
        let b = arc(Some("!B"), true, true, 20.0);
        let d = arc(None, true, true, 30.0);
        for (order, b_high, want) in [(vec![a.clone(), b.clone(), d.clone()], true, 10.0), (vec![d.clone(), b.clone(), a.clone()], true, 10.0), (vec![a.clone(), b.clone(), d.clone()], false, 20.0), (vec![d.clone(), b.clone(), a.clone()], false, 20.0)] {
            println!("arc: B = {b_high}, arcs in order {:?}", order.iter().map(|x| x.typ_ps()).collect::<Vec<_>>());
            let state = move |n: &str| (n == "B").then_some(b_high);
            assert_eq!(arc_for(&order, "u0", "A", "X", &state, true, true).unwrap().typ_ps(), want);
        }
        println!("arc: with no condition holding, the plain arc");
        let state = |n: &str| (n == "B").then_some(true);
        assert_eq!(arc_for(&[b.clone(), d.clone()], "u0", "A", "X", &state, true, true).unwrap().typ_ps(), 30.0);
        println!("arc: two holding at once fails, and none at all");
        assert!(arc_for(&[a.clone(), a.clone()], "u0", "A", "X", &state, true, true).is_err());
        assert!(arc_for(&[b], "u0", "A", "X", &state, true, true).is_err());
    }

    #[test]
    fn a_garbled_trace_or_an_sdf_message_fails() {
        let nets = vec!["a".to_string(), "x".to_string()];
        let good = "SDF INFO: Loading icarus.sdf from tb.v:21\n1000 a 0\n1099 x 1\ntb.v:30: $finish called at 16000 (1ps)\n";
        println!("trace: a good trace reads");
        let t = parse_trace(good, &nets, true).unwrap();
        assert_eq!(t["x"], vec![(1099, Some(true))]);
        for (text, says) in [
            (good.replace("1099 x 1", "1099 x"), "line 3"),
            (good.replace("1099 x 1", "1099 y 1"), "net y"),
            (good.replace("1099 x 1", "10.99 x 1"), "line 3"),
            (good.replace("1000 a 0\n", "SDF WARNING: icarus.sdf:12: COND not supported.\n"), "COND not supported"),
            (good.replace("SDF INFO: Loading icarus.sdf from tb.v:21\n", ""), "no SDF load line"),
        ] {
            println!("trace: fails naming {says}");
            let e = format!("{:#}", parse_trace(&text, &nets, true).unwrap_err());
            assert!(e.contains(says), "{e}");
        }
    }

    #[test]
    fn icarus_gets_no_interconnect_and_no_pins_of_a_copy() {
        let text = "(DELAYFILE\n (SDFVERSION \"3.0\")\n (DESIGN \"t\")\n (DIVIDER /)\n (TIMESCALE 1ns)\n (CELL\n  (CELLTYPE \"t\")\n  (INSTANCE)\n  (DELAY\n   (ABSOLUTE\n    (INTERCONNECT a u0/A (0.0000:0.0000:0.0000))\n   )\n  )\n )\n (CELL\n  (CELLTYPE \"sg13g2_o21ai_1\")\n  (INSTANCE u0)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A1 Y (0.1:0.1:0.1) (0.2:0.2:0.2))\n    (IOPATH B1 Y (0.1:0.1:0.1) (0.2:0.2:0.2))\n    (COND A1==1'b1 && A2==1'b0\n     (IOPATH B1 Y (0.1:0.1:0.1) (0.2:0.2:0.2)))\n   )\n  )\n )\n)\n";
        let f = sdf::read::read(text).unwrap();
        let copies = BTreeMap::from([("u0".to_string(), ("sg13g2_o21ai_1__u0".to_string(), BTreeSet::from(["B1".to_string()])))]);
        println!("icarus sdf: the zero INTERCONNECT and the copy's B1 IOPATHs go, A1 stays");
        let g = icarus_sdf(&f, &copies).unwrap();
        assert_eq!(g.cells.len(), 1);
        assert_eq!(g.cells[0].celltype, "sg13g2_o21ai_1__u0");
        assert_eq!(g.iopaths().map(|p| p.from.name.clone()).collect::<Vec<_>>(), ["A1"]);
        println!("icarus sdf: a wire delay fails");
        let wire = sdf::read::read(&text.replace("(INTERCONNECT a u0/A (0.0000:0.0000:0.0000))", "(INTERCONNECT a u0/A (0.0010:0.0010:0.0010))")).unwrap();
        assert!(icarus_sdf(&wire, &copies).is_err());
    }

    #[test]
    fn field_arcs_take_the_field_and_zero_for_a_negative_value() {
        let arcs = [arc(None, true, true, 50.0), arc(None, false, false, 60.0), arc(Some("B"), true, true, 40.0)];
        let path = |cond: Option<&str>, rise: [f64; 3], fall: [f64; 3]| IoPath { instance: "u0".into(), cell: "sg13g2_buf_8".into(), cond: cond.map(Into::into), from: "A".into(), to: "X".into(), rise_ns: rise, fall_ns: fall, line: 3 };
        let paths = [path(None, [-0.010, 0.020, 0.030], [0.040, 0.050, 0.060]), path(Some("B==1'b1"), [0.011, 0.012, 0.013], [0.1, 0.1, 0.1])];
        for (field, want, negative) in [(Field::Min, [0.0, 40.0, 11.0], 1), (Field::Typ, [20.0, 50.0, 12.0], 0), (Field::Max, [30.0, 60.0, 13.0], 0)] {
            println!("field arcs: {} gives rise {}, fall {}, COND rise {} ps", field.name(), want[0], want[1], want[2]);
            let (got, n) = field_arcs(&arcs, &paths, field).unwrap();
            let ps: Vec<f64> = got.iter().map(|a| (a.min_ps * 1000.0).round() / 1000.0).collect();
            assert_eq!(ps, want);
            assert!(got.iter().all(|a| a.min_ps == a.max_ps));
            assert_eq!(n, negative);
        }
        println!("field arcs: an arc with no IOPATH fails");
        let e = format!("{:#}", field_arcs(&arcs, &paths[..1], Field::Max).unwrap_err());
        assert!(e.contains("when B has no IOPATH"), "{e}");
    }
}
