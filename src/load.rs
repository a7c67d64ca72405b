//! Load by cell inputs

use crate::deck;
use crate::plan::{CellPlan, Setup};
use crate::kit::Kit;
use crate::liberty::Thresholds;
use crate::measure::Edge;
use crate::spec::{self, SpecCorner};
use crate::sta_compare::{self, BOUND, Compared, word};
use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Settle time after the input ramp (ns) and the limits of the largest time step (ps).
const SETTLE_NS: f64 = 2.5;
const STEP_LEAST_PS: f64 = 1.0;
const STEP_GREATEST_PS: f64 = 5.0;

/// The corners of the gate in CI: the kit's typical corner and a held-out corner of each
/// process built.
pub const GATE_CORNERS: [&str; 3] = ["typ_1p20V_25C", "heldout_tt_1p35V_60C", "heldout_ss_1p14V_0C"];

/// Decks of the gate's second simulation: the real inputs, and an ideal capacitor for each edge.
pub const SECOND_SIMULATION_DECKS: usize = 3;

/// The fixed cases, relative to the project's root.
pub const CASES_FILE: &str = "tests/cases/load/cases.toml";

/// One cell of a case: its subcircuit ports in order, the input that takes the signal, its
/// output, the other inputs' levels, and the output edge that follows the input's rise.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub cell: String,
    pub ports: Vec<String>,
    pub pin: String,
    pub output: String,
    pub side: Vec<(String, bool)>,
    pub out_on_rise: Edge,
}

impl Stage {
    /// Short name, as in case names: nand3b_1.B
    pub fn label(&self) -> String {
        format!("{}.{}", self.cell.trim_start_matches("sg13g2_"), self.pin)
    }
}

/// A driver arc into `fanout` inputs of one receiver pin, at one input transition (ns).
#[derive(Debug, Clone, PartialEq)]
pub struct Case {
    pub name: String,
    pub driver: Stage,
    pub receiver: Stage,
    pub fanout: usize,
    pub slew_ns: f64,
}

/// Every case, and the capacitor on each receiver's output (pF).
#[derive(Debug, Clone)]
pub struct Cases {
    pub cases: Vec<Case>,
    pub receiver_load_pf: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CasesFile {
    drivers: Vec<DriverEntry>,
    fanouts: Vec<usize>,
    slews_ns: Vec<f64>,
    receiver_load_pf: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct DriverEntry {
    cell: String,
    pin: String,
}

/// The stage of arc `ai` of a cell: its related pin, output and side state.
fn stage(cp: &CellPlan, ai: usize) -> Result<Stage> {
    let a = &cp.arcs[ai];
    Ok(Stage {
        cell: cp.kit.name.clone(),
        ports: cp.ports.clone(),
        pin: a.related_pin.clone(),
        output: a.output.clone(),
        side: a.state.values.clone(),
        out_on_rise: a.out_edge_on_rise()?,
    })
}

/// Reads the case file: every driver in it, into every input pin of `cells` (each under the
/// side state of the arc that gives its capacitance), at every fan-out and input transition.
pub fn read_cases(path: &Path, cells: &[CellPlan]) -> Result<Cases> {
    cases_from(read_file(path)?, cells).with_context(|| format!("case file {}", path.display()))
}

/// The number of cases of the case file into the input pins of `cells`, with no driver looked
/// up (for the count of a run whose cells may not hold the drivers).
pub fn count_cases(path: &Path, cells: &[CellPlan]) -> Result<usize> {
    let f = read_file(path)?;
    let pins: usize = cells.iter().map(|c| c.inputs.len()).sum();
    Ok(f.drivers.len() * pins * f.fanouts.len() * f.slews_ns.len())
}

fn read_file(path: &Path) -> Result<CasesFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let f: CasesFile = toml::from_str(&text).with_context(|| format!("garbled case file {}", path.display()))?;
    check_file(&f).with_context(|| format!("case file {}", path.display()))?;
    Ok(f)
}

fn check_file(f: &CasesFile) -> Result<()> {
    ensure!(!f.drivers.is_empty(), "no driver");
    ensure!(!f.fanouts.is_empty() && f.fanouts.iter().all(|&n| n > 0), "fanouts must be positive counts: {:?}", f.fanouts);
    ensure!(!f.slews_ns.is_empty() && f.slews_ns.iter().all(|s| s.is_finite() && *s > 0.0), "slews_ns must be positive: {:?}", f.slews_ns);
    ensure!(f.receiver_load_pf.is_finite() && f.receiver_load_pf > 0.0, "receiver_load_pf {} is not a positive capacitance", f.receiver_load_pf);
    Ok(())
}

fn cases_from(f: CasesFile, cells: &[CellPlan]) -> Result<Cases> {
    let mut drivers = Vec::new();
    for d in &f.drivers {
        let cp = cells.iter().find(|c| c.kit.name == d.cell).with_context(|| format!("driver cell {} is not among the cells built", d.cell))?;
        let arcs: Vec<usize> = (0..cp.arcs.len()).filter(|&k| cp.arcs[k].related_pin == d.pin).collect();
        match arcs.as_slice() {
            [] => bail!("driver {} has no arc from pin {}", d.cell, d.pin),
            [ai] => drivers.push(stage(cp, *ai)?),
            _ => bail!("driver {} pin {} has {} side states; a driver needs a plain arc", d.cell, d.pin, arcs.len()),
        }
    }
    let mut receivers = Vec::new();
    for cp in cells {
        for pin in &cp.inputs {
            let (_, ai) = cp.cap_source.iter().find(|(p, _)| p == pin).with_context(|| format!("{} pin {pin} has no capacitance arc", cp.kit.name))?;
            receivers.push(stage(cp, *ai)?);
        }
    }
    let mut cases = Vec::new();
    for d in &drivers {
        for r in &receivers {
            for &fanout in &f.fanouts {
                for &slew_ns in &f.slews_ns {
                    let name = format!("{}-{}-x{fanout}-{slew_ns}ns", d.label(), r.label());
                    cases.push(Case { name, driver: d.clone(), receiver: r.clone(), fanout, slew_ns });
                }
            }
        }
    }
    unique_names(&cases)?;
    Ok(Cases { cases, receiver_load_pf: f.receiver_load_pf })
}

/// Each case name once: two runs of one name would share a folder.
fn unique_names(cases: &[Case]) -> Result<()> {
    let mut names: Vec<&str> = cases.iter().map(|c| c.name.as_str()).collect();
    names.sort_unstable();
    if let Some(w) = names.windows(2).find(|w| w[0] == w[1]) {
        bail!("case {} stands twice: a driver, fan-out or transition is listed twice", w[0]);
    }
    Ok(())
}

/// What loads the driver: the receivers of the case, or an ideal capacitor (pF) in their place.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Load {
    Cells,
    Capacitor(f64),
}

/// Nodes of a stage's ports: the signal pin on `input`, the output on `output`, each side pin
/// on hi or lo, the supplies on vdd and vss.
fn connect(st: &Stage, input: &str, output: &str) -> Result<Vec<String>> {
    st.ports
        .iter()
        .map(|p| {
            if *p == st.pin {
                Ok(input.to_string())
            } else if *p == st.output {
                Ok(output.to_string())
            } else if p == "VDD" {
                Ok("vdd".into())
            } else if p == "VSS" {
                Ok("vss".into())
            } else {
                match st.side.iter().find(|(n, _)| n == p) {
                    Some((_, true)) => Ok("hi".into()),
                    Some((_, false)) => Ok("lo".into()),
                    None => bail!("{} port {p} has no level in the side state", st.cell),
                }
            }
        })
        .collect()
}

fn g(x: f64) -> String {
    format!("{x:.9e}")
}

/// The ngspice deck of a case at a corner from the template decks/load.sp. Each input edge
/// is a transient of its own from the DC operating point of its starting level.
pub fn render_deck(template: &str, netlist: &Path, case: &Case, load: Load, corner: &SpecCorner, th: &Thresholds, receiver_load_pf: f64) -> Result<String> {
    let d = &case.driver;
    ensure!(th.slew_derate_from_library == 1.0, "the load bench takes slew_derate_from_library 1, not {}", th.slew_derate_from_library);
    ensure!(
        th.slew_upper_threshold_pct_rise == th.slew_upper_threshold_pct_fall && th.slew_lower_threshold_pct_rise == th.slew_lower_threshold_pct_fall,
        "the load bench takes the same slew thresholds on both edges"
    );
    let span = (th.slew_upper_threshold_pct_rise - th.slew_lower_threshold_pct_rise) / 100.0;
    let ramp = case.slew_ns / span * 1e-9;
    let t0 = 0.05e-9;
    let stop = t0 + ramp + SETTLE_NS * 1e-9;
    let step = (ramp / 25.0).clamp(STEP_LEAST_PS * 1e-12, STEP_GREATEST_PS * 1e-12);
    let v = corner.vdd;
    let (load_text, load_lines) = match load {
        Load::Cells => {
            let r = &case.receiver;
            let mut lines = Vec::new();
            for k in 0..case.fanout {
                let node = format!("r{k}");
                lines.push(format!("XR{k} {} {}", connect(r, "out", &node)?.join(" "), r.cell));
                lines.push(format!("CR{k} {node} 0 {}", g(receiver_load_pf * 1e-12)));
            }
            (format!("{} x {}", case.fanout, r.label()), lines.join("\n"))
        }
        Load::Capacitor(pf) => {
            ensure!(pf.is_finite() && pf > 0.0, "ideal load {pf} pF is not a positive capacitance");
            (format!("an ideal {pf} pF"), format!("CLOAD out 0 {}", g(pf * 1e-12)))
        }
    };
    let on_rise = d.out_on_rise;
    let out_pct = |e: Edge| match e {
        Edge::Rise => th.output_threshold_pct_rise,
        Edge::Fall => th.output_threshold_pct_fall,
    };
    let values: BTreeMap<&str, String> = [
        ("driver", d.cell.clone()),
        ("driver_pin", d.pin.clone()),
        ("driver_output", d.output.clone()),
        ("load", load_text),
        ("section", spec::section(&corner.process)),
        ("netlist", netlist.display().to_string()),
        ("vdd", g(v)),
        ("driver_ports", connect(d, "in", "out")?.join(" ")),
        ("load_lines", load_lines),
        ("temp", g(corner.temp)),
        ("pwl_rise", format!("0 0 {} 0 {} {}", g(t0), g(t0 + ramp), g(v))),
        ("pwl_fall", format!("0 {} {} {} {} 0", g(v), g(t0), g(v), g(t0 + ramp))),
        ("step", g(step)),
        ("stop", g(stop)),
        ("vin_rise", g(v * th.input_threshold_pct_rise / 100.0)),
        ("vin_fall", g(v * th.input_threshold_pct_fall / 100.0)),
        ("vout_on_rise", g(v * out_pct(on_rise) / 100.0)),
        ("vout_on_fall", g(v * out_pct(on_rise.other()) / 100.0)),
        ("edge_on_rise", word(on_rise).into()),
        ("edge_on_fall", word(on_rise.other()).into()),
    ]
    .into_iter()
    .collect();
    deck::render(template, &values)
}

/// A driver's delays (ns) by its output edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Delays {
    pub rise_ns: f64,
    pub fall_ns: f64,
}

impl Delays {
    pub fn of(&self, e: Edge) -> f64 {
        match e {
            Edge::Rise => self.rise_ns,
            Edge::Fall => self.fall_ns,
        }
    }
}

/// The delays a load deck printed (seconds) in ns.
pub fn parse_ngspice(text: &str) -> Result<Delays> {
    let src = "ngspice load deck";
    Ok(Delays { rise_ns: sta_compare::printed_number(text, "rise", src)? * 1e9, fall_ns: sta_compare::printed_number(text, "fall", src)? * 1e9 })
}

/// Runs one deck with `ngspice -b` in `dir`; its delays.
pub fn run_ngspice(kit: &Kit, dir: &Path, deck: &str) -> Result<Delays> {
    let text = sta_compare::run_ngspice(kit, dir, "load.sp", deck)?;
    parse_ngspice(&text).with_context(|| format!("in {}", dir.display()))
}

/// Runs decks (folder name, deck) under `work`, `jobs` at a time, one ngspice process each.
pub fn run_decks(kit: &Kit, work: &Path, decks: &[(String, String)], jobs: usize, what: &str) -> Result<Vec<Result<Delays>>> {
    sta_compare::run_each(decks, jobs, what, |(name, deck)| run_ngspice(kit, &work.join(name), deck))
}

/// ngspice delays of every case at `corner` with its real receivers; a failed run fails.
pub fn simulate_cases(s: &Setup, root: &Path, cases: &Cases, corner: &SpecCorner, work: &Path, jobs: usize) -> Result<Vec<Delays>> {
    let template = deck::load_template(&root.join("decks/load.sp"))?;
    let netlist = s.kit.netlist();
    let decks: Vec<(String, String)> = cases
        .cases
        .iter()
        .map(|c| Ok((c.name.clone(), render_deck(&template, &netlist, c, Load::Cells, corner, &s.th, cases.receiver_load_pf)?)))
        .collect::<Result<_>>()?;
    let got = run_decks(&s.kit, work, &decks, jobs, &format!("load cases at {}", corner.name))?;
    let mut out = Vec::new();
    let mut failed = Vec::new();
    for (c, r) in cases.cases.iter().zip(got) {
        match r {
            Ok(d) => out.push(d),
            Err(e) => failed.push(format!("{}: {e:#}", c.name)),
        }
    }
    ensure!(failed.is_empty(), "{} load cases failed in ngspice at {}:\n{}", failed.len(), corner.name, failed.join("\n"));
    Ok(out)
}

/// Verilog of every case for OpenSTA: module top, one input port, driver and net a case, the
/// receivers on that net, every other input on the port `side`.
pub fn sta_netlist(cases: &[Case]) -> String {
    let mut ports = vec!["side".to_string()];
    let mut body = Vec::new();
    for (k, c) in cases.iter().enumerate() {
        ports.push(format!("in{k}"));
        body.push(format!("  wire n{k};"));
        let pins = |st: &Stage, input: &str, output: &str| -> String {
            st.ports
                .iter()
                .filter(|p| *p != "VDD" && *p != "VSS")
                .map(|p| {
                    let net = if *p == st.pin {
                        input.to_string()
                    } else if *p == st.output {
                        output.to_string()
                    } else {
                        "side".to_string()
                    };
                    format!(".{p}({net})")
                })
                .collect::<Vec<_>>()
                .join(", ")
        };
        body.push(format!("  {} d{k} ({});", c.driver.cell, pins(&c.driver, &format!("in{k}"), &format!("n{k}"))));
        for j in 0..c.fanout {
            body.push(format!("  {} r{k}_{j} ({});", c.receiver.cell, pins(&c.receiver, &format!("n{k}"), "")));
        }
    }
    let inputs: Vec<String> = ports.iter().map(|p| format!("  input {p};")).collect();
    format!("// Load cases, written by vicorner (src/load.rs)\nmodule top ({});\n{}\n{}\nendmodule\n", ports.join(", "), inputs.join("\n"), body.join("\n"))
}

/// The case list sta/load_by_cell_input.tcl reads: name, port, transition, instance, pins.
pub fn sta_case_lines(cases: &[Case]) -> String {
    cases
        .iter()
        .enumerate()
        .map(|(k, c)| format!("{} in{k} {} d{k} {} {}\n", c.name, c.slew_ns, c.driver.pin, c.driver.output))
        .collect()
}

/// One case's OpenSTA delays (ns) and the load it put on the driver by edge (pF).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StaCase {
    pub delays: Delays,
    pub load_rise_pf: f64,
    pub load_fall_pf: f64,
}

/// Parses the script's output for `cases`, in their order. A warning or error from OpenSTA, a
/// case missing or printed twice, an unknown case or a garbled line fails.
pub fn parse_sta(text: &str, cases: &[Case]) -> Result<Vec<StaCase>> {
    let src = "sta/load_by_cell_input.tcl";
    if let Some(l) = text.lines().find(|l| l.contains("Warning") || l.contains("Error")) {
        bail!("{src}: OpenSTA reported '{}'", l.trim());
    }
    let mut got: BTreeMap<(String, String), (f64, f64)> = BTreeMap::new();
    for l in text.lines().map(str::trim).filter(|l| l.starts_with("case ")) {
        let w: Vec<&str> = l.split_whitespace().collect();
        let ok = w.len() == 9 && w[3] == "delay" && w[4] == "=" && w[6] == "load" && w[7] == "=" && (w[2] == "rise" || w[2] == "fall");
        ensure!(ok, "{src}: garbled line '{l}'");
        let num = |s: &str| s.parse::<f64>().ok().filter(|x| x.is_finite()).with_context(|| format!("{src}: '{s}' in '{l}' is not a number"));
        let (d, c) = (num(w[5])?, num(w[8])?);
        ensure!(got.insert((w[1].to_string(), w[2].to_string()), (d, c)).is_none(), "{src}: case {} {} printed twice", w[1], w[2]);
    }
    let mut out = Vec::new();
    for c in cases {
        let mut take = |e: &str| got.remove(&(c.name.clone(), e.to_string())).with_context(|| format!("{src}: no {e} delay for case {}", c.name));
        let (r, f) = (take("rise")?, take("fall")?);
        out.push(StaCase { delays: Delays { rise_ns: r.0, fall_ns: f.0 }, load_rise_pf: r.1, load_fall_pf: f.1 });
    }
    if let Some(((name, e), _)) = got.into_iter().next() {
        bail!("{src}: printed case {name} {e}, which is not a case");
    }
    Ok(out)
}

/// Runs sta/load_by_cell_input.tcl on `lib` for `cases`, its files in `dir`.
pub fn run_sta(root: &Path, lib: &Path, dir: &Path, cases: &[Case]) -> Result<Vec<StaCase>> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let (netlist, list) = (dir.join("cases.v"), dir.join("cases.txt"));
    std::fs::write(&netlist, sta_netlist(cases))?;
    std::fs::write(&list, sta_case_lines(cases))?;
    let text = sta_compare::run_sta(root, "sta/load_by_cell_input.tcl", lib, &[("NETLIST", netlist.into()), ("CASES", list.into())], &dir.join("sta.log"))?;
    parse_sta(&text, cases).with_context(|| format!("sta on {}", lib.display()))
}

/// One delay of one case: ngspice against OpenSTA, by the driver's output edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub case: String,
    pub edge: Edge,
    pub spice_ns: f64,
    pub sta_ns: f64,
}

impl Compared for Row {
    fn name(&self) -> &str {
        &self.case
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

/// Rows of every case and edge, in case order, rise first.
pub fn rows(cases: &[Case], spice: &[Delays], sta: &[StaCase]) -> Result<Vec<Row>> {
    ensure!(cases.len() == spice.len() && cases.len() == sta.len(), "{} cases, {} ngspice and {} OpenSTA results", cases.len(), spice.len(), sta.len());
    let mut out = Vec::new();
    for ((c, sp), st) in cases.iter().zip(spice).zip(sta) {
        for e in [Edge::Rise, Edge::Fall] {
            out.push(Row { case: c.name.clone(), edge: e, spice_ns: sp.of(e), sta_ns: st.delays.of(e) });
        }
    }
    Ok(out)
}

/// Every case at `corner` against `lib`: ngspice with the real receivers, OpenSTA on the
/// library, in folders under `work`.
pub fn judge(s: &Setup, root: &Path, cases: &Cases, corner: &SpecCorner, lib: &Path, work: &Path, jobs: usize) -> Result<Vec<Row>> {
    let spice = simulate_cases(s, root, cases, corner, &work.join("ngspice"), jobs)?;
    let sta = run_sta(root, lib, &work.join("sta"), &cases.cases)?;
    rows(&cases.cases, &spice, &sta)
}

/// `vicorner check-load`: the fixed cases at a corner of the specification against its
/// written library (under build/left_out for a corner left out), or `lib`; every row is
/// printed and a miss fails.
pub fn check(root: &Path, corner: &str, lib: Option<&Path>, jobs: usize) -> Result<()> {
    let s = crate::plan::setup(root)?;
    let corner = s.limits.corners.iter().find(|c| c.name == corner).cloned().with_context(|| format!("corner {corner} is not in the specification"))?;
    let lib = lib.map(Path::to_path_buf).unwrap_or_else(|| s.library_file(root, &corner.name));
    ensure!(lib.is_file(), "library {} does not exist (vicorner run writes it)", lib.display());
    let cases = read_cases(&root.join(CASES_FILE), &s.cells)?;
    let rows = judge(&s, root, &cases, &corner, &lib, &work_dir(root, "check", &corner.name), jobs)?;
    print!("{}", sta_compare::table("case", &rows));
    let misses = rows.iter().filter(|r| !r.within(BOUND)).count();
    if let Some(w) = sta_compare::worst(&rows) {
        println!("load by cell inputs at {}: {} delays, worst {:+.2} % ({} {}), {misses} past {} %", corner.name, rows.len(), 100.0 * w.error(), w.case, word(w.edge), 100.0 * BOUND);
    }
    ensure!(misses == 0, "{misses} of {} delays miss {} % at {}", rows.len(), 100.0 * BOUND, corner.name);
    Ok(())
}

/// ngspice decks the gate runs in CI: every case at every gated corner and the second
/// simulation.
pub fn gate_decks(cases: usize) -> usize {
    GATE_CORNERS.len() * cases + SECOND_SIMULATION_DECKS
}

/// Work folder of a corner's load cases under build/.
pub fn work_dir(root: &Path, what: &str, corner: &str) -> PathBuf {
    root.join("build/load").join(what).join(corner)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn th() -> Thresholds {
        crate::measure::tests_thresholds()
    }

    fn nand() -> Stage {
        Stage {
            cell: "sg13g2_nand3b_1".into(),
            ports: ["Y", "A_N", "B", "C", "VDD", "VSS"].map(String::from).to_vec(),
            pin: "B".into(),
            output: "Y".into(),
            side: vec![("A_N".into(), false), ("C".into(), true)],
            out_on_rise: Edge::Fall,
        }
    }

    fn buf() -> Stage {
        Stage { cell: "sg13g2_buf_8".into(), ports: ["X", "A", "VDD", "VSS"].map(String::from).to_vec(), pin: "A".into(), output: "X".into(), side: vec![], out_on_rise: Edge::Rise }
    }

    fn case(name: &str) -> Case {
        Case { name: name.into(), driver: nand(), receiver: buf(), fanout: 4, slew_ns: 0.174 }
    }

    fn corner() -> SpecCorner {
        SpecCorner { name: "typ_1p20V_25C".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 }
    }

    const TEMPLATE: &str = include_str!("../decks/load.sp");

    #[test]
    fn deck_drives_every_port_and_measures_both_edges_from_dc() {
        let d = render_deck(TEMPLATE, Path::new("cells.spice"), &case("c"), Load::Cells, &corner(), &th(), 0.001).unwrap();
        assert!(d.contains("XDRV out lo in hi vdd vss sg13g2_nand3b_1"), "{d}");
        assert_eq!(d.lines().filter(|l| l.starts_with("XR")).count(), 4);
        assert!(d.contains("XR3 r3 out vdd vss sg13g2_buf_8") && d.contains("CR3 r3 0 1.000000000e-15"), "{d}");
        // ramp 0.174 / 0.6 = 0.29 ns after 0.05 ns
        assert!(d.contains("alter @vin[pwl] = [ 0 0 5.000000000e-11 0 3.400000000e-10 1.200000000e0 ]"), "{d}");
        assert!(d.contains("alter @vin[pwl] = [ 0 1.200000000e0 5.000000000e-11 1.200000000e0 3.400000000e-10 0 ]"), "{d}");
        // B rising makes Y fall: the first transient measures the fall
        assert!(d.contains("trig v(in) val=6.000000000e-1 rise=1 targ v(out) val=6.000000000e-1 fall=1"), "{d}");
        assert!(d.contains("echo \"vicorner fall = $&delay_on_rise\""), "{d}");
        assert!(d.contains("echo \"vicorner rise = $&delay_on_fall\""), "{d}");
        assert_eq!(d.lines().filter(|l| l.starts_with("tran ")).count(), 2);
        assert!(!d.contains("uic"));
    }

    #[test]
    fn ideal_capacitor_replaces_the_receivers() {
        let d = render_deck(TEMPLATE, Path::new("cells.spice"), &case("c"), Load::Capacitor(0.0291), &corner(), &th(), 0.001).unwrap();
        assert!(d.contains("CLOAD out 0 2.910000000e-14"), "{d}");
        assert!(!d.contains("XR0"));
        assert!(render_deck(TEMPLATE, Path::new("x"), &case("c"), Load::Capacitor(0.0), &corner(), &th(), 0.001).is_err());
    }

    #[test]
    fn a_side_pin_without_level_fails() {
        let mut c = case("c");
        c.driver.side.pop();
        let e = render_deck(TEMPLATE, Path::new("x"), &c, Load::Cells, &corner(), &th(), 0.001).unwrap_err();
        assert!(format!("{e:#}").contains("port C"), "{e:#}");
    }

    #[test]
    fn ngspice_lines_in_ns_and_gaps_fail() {
        let d = parse_ngspice("vicorner fall = 2.75722e-10\nvicorner rise = 1.75929E-10\n").unwrap();
        assert!((d.fall_ns - 0.275722).abs() < 1e-9 && (d.rise_ns - 0.175929).abs() < 1e-9);
        // a failed meas leaves the echo unexpanded
        let e = parse_ngspice("vicorner fall = $&delay_on_rise\nvicorner rise = 1e-10\n").unwrap_err();
        assert!(e.to_string().contains("vicorner fall"), "{e}");
        assert!(parse_ngspice("vicorner rise = 1e-10\n").is_err());
        assert!(parse_ngspice("").is_err());
        assert!(parse_ngspice("vicorner rise = 1e-10\nvicorner rise = 2e-10\nvicorner fall = 1e-10\n").is_err());
    }

    #[test]
    fn sta_output_in_case_order_and_every_gap_fails() {
        let cases = [case("a"), case("b")];
        let good = "case b rise delay = 0.2 load = 0.03\ncase a rise delay = 0.1 load = 0.02\ncase a fall delay = 0.15 load = 0.021\ncase b fall delay = 0.25 load = 0.031\n";
        let got = parse_sta(good, &cases).unwrap();
        assert_eq!(got[0].delays, Delays { rise_ns: 0.1, fall_ns: 0.15 });
        assert_eq!((got[1].load_rise_pf, got[1].load_fall_pf), (0.03, 0.031));
        for bad in [
            good.replace("case b fall delay = 0.25 load = 0.031\n", ""),
            format!("Warning: x.lib line 4, unknown attribute\n{good}"),
            format!("Error: cannot read x.lib\n{good}"),
            good.replace("0.15", "nan?"),
            good.replace("load = 0.03\n", "\n"),
            format!("{good}case c rise delay = 0.1 load = 0.02\n"),
            format!("{good}case a rise delay = 0.1 load = 0.02\n"),
            String::new(),
        ] {
            assert!(parse_sta(&bad, &cases).is_err(), "accepted:\n{bad}");
        }
    }

    #[test]
    fn case_file_values_just_past_their_limits_fail() {
        let good = || CasesFile { drivers: vec![DriverEntry { cell: "sg13g2_buf_8".into(), pin: "A".into() }], fanouts: vec![1, 4], slews_ns: vec![0.1], receiver_load_pf: 0.001 };
        assert!(check_file(&good()).is_ok());
        assert!(check_file(&CasesFile { drivers: vec![], ..good() }).is_err());
        assert!(check_file(&CasesFile { fanouts: vec![1, 0], ..good() }).is_err());
        assert!(check_file(&CasesFile { fanouts: vec![], ..good() }).is_err());
        assert!(check_file(&CasesFile { slews_ns: vec![0.0], ..good() }).is_err());
        assert!(check_file(&CasesFile { slews_ns: vec![f64::NAN], ..good() }).is_err());
        assert!(check_file(&CasesFile { receiver_load_pf: -1e-9, ..good() }).is_err());
        let garbled: std::result::Result<CasesFile, _> = toml::from_str("drivers = []\nfanouts = [1]\nslews_ns = [0.1]\nreceiver_load_pf = 0.001\nextra = 1\n");
        assert!(garbled.is_err());
        assert!(read_file(Path::new("no/such/cases.toml")).is_err());
    }

    #[test]
    fn a_case_named_twice_fails() {
        assert!(unique_names(&[case("a"), case("b")]).is_ok());
        let e = unique_names(&[case("a"), case("b"), case("a")]).unwrap_err();
        assert!(e.to_string().contains("case a stands twice"), "{e}");
    }

    #[test]
    fn netlist_wires_each_case_apart() {
        let v = sta_netlist(&[case("a")]);
        assert!(v.contains("sg13g2_nand3b_1 d0 (.Y(n0), .A_N(side), .B(in0), .C(side));"), "{v}");
        assert_eq!(v.matches("sg13g2_buf_8 r0_").count(), 4);
        assert!(v.contains("sg13g2_buf_8 r0_3 (.X(), .A(n0));"), "{v}");
        assert_eq!(sta_case_lines(&[case("a")]), "a in0 0.174 d0 B Y\n");
    }
}
