//! SDF of a netlist at one corner

use crate::logic::{parse_liberty, parse_verilog};
use crate::sdf::{self, DelayFile};
use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Input transition (ns) that OpenSTA gives every input port.
pub const INPUT_TRANSITION_NS: f64 = 0.1;
/// Load (pF) on every output port.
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

/// The library that `vicorner run` writes for a corner.
pub fn library_of(root: &Path, corner: &str) -> PathBuf {
    root.join(format!("build/lib/vicorner_sg13g2_{corner}.lib"))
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
    let mut out = Vec::new();
    let mut at: Option<(String, String, String, String)> = None;
    let mut condition: Option<String> = None;
    let mut in_listing = false;
    let mut ended = false;
    for (k, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let n = k + 1;
        if !in_listing {
            if line.starts_with("sdf written") {
                in_listing = true;
                continue;
            }
            ensure!(line.is_empty(), "line {n}: `{line}` before the SDF was written");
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

/// Every IOPATH equals OpenSTA's delay of an arc of the same pins and condition, rise and fall
/// by output edge: min and max the arc's least and greatest delay, typ their mean, each within
/// `VALUE_TOLERANCE_PS`; every arc set of OpenSTA has its IOPATH. Returns the number of values
/// compared.
pub fn check_values(paths: &[IoPath], arcs: &[ArcDelay]) -> Result<usize> {
    let mut compared = 0;
    let mut faults = Vec::new();
    let mut matched = vec![false; arcs.len()];
    for p in paths {
        let what = format!("line {}: {} {} IOPATH {} {}{}", p.line, p.cell, p.instance, p.from, p.to, p.cond.as_ref().map_or(String::new(), |c| format!(" COND {c}")));
        for (output_rises, value, name) in [(true, p.rise_ns, "rise"), (false, p.fall_ns, "fall")] {
            let mut of = Vec::new();
            for (k, a) in arcs.iter().enumerate() {
                if a.instance != p.instance || a.from != p.from || a.to != p.to || a.output_rises != output_rises {
                    continue;
                }
                let same = match (&p.cond, &a.condition) {
                    (None, None) => true,
                    (Some(c), Some(w)) => same_condition(c, w)?,
                    _ => false,
                };
                if same {
                    matched[k] = true;
                    of.push(a);
                }
            }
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
    for (a, m) in arcs.iter().zip(&matched) {
        if !m {
            faults.push(format!("{} {} arc {} -> {}{} has no IOPATH", a.cell, a.instance, a.from, a.to, a.condition.as_ref().map_or(String::new(), |c| format!(" when {c}"))));
        }
    }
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

fn sta(root: &Path, script: &str, envs: &[(&str, &Path)], log: &Path) -> Result<String> {
    let mut c = Command::new("sta");
    c.args(["-no_init", "-no_splash", "-exit"]).arg(root.join(script)).current_dir(root);
    for (k, v) in envs {
        c.env(k, v);
    }
    c.env("INPUT_TRANSITION", INPUT_TRANSITION_NS.to_string()).env("LOAD", OUTPUT_LOAD_PF.to_string());
    let out = c.output().context("cannot run sta (is OpenSTA on PATH?)")?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::write(log, &text).with_context(|| format!("cannot write {}", log.display()))?;
    ensure!(out.status.success(), "sta {script} exited with {} (log {})", out.status, log.display());
    for (k, line) in text.lines().enumerate() {
        ensure!(!line.contains("Warning") && !line.contains("Error"), "sta {script}: line {} of {}: {line}", k + 1, log.display());
    }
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
}

/// `vicorner sdf`: OpenSTA's SDF of `netlist` (module `top`) at `corner`, read and written to
/// `out`, with its checks. OpenSTA's own file and logs go beside `out`.
pub fn write(root: &Path, netlist: &Path, top: &str, corner: &str, out: &Path) -> Result<CornerSdf> {
    let lib = library_of(root, corner);
    ensure!(lib.is_file(), "no library {} (vicorner run writes it)", lib.display());
    ensure!(netlist.is_file(), "no netlist {}", netlist.display());
    if let Some(parent) = out.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    let dir = out.with_extension("sta");
    std::fs::create_dir_all(&dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let raw = dir.join("opensta.sdf");
    let top_path = PathBuf::from(top);
    let text = sta(
        root,
        "sta/write_sdf.tcl",
        &[("LIB", &lib), ("NETLIST", netlist), ("TOP", &top_path), ("SDF", &raw)],
        &dir.join("write_sdf.log"),
    )?;
    let arcs = parse_arcs(&text).with_context(|| format!("the arc listing of {}", dir.join("write_sdf.log").display()))?;
    ensure!(!arcs.is_empty(), "OpenSTA listed no arc of {}", netlist.display());

    // read OpenSTA's file and write ours
    let mut read = sdf::read::read_file(&raw)?;
    fill_header_typ(&mut read);
    std::fs::write(out, sdf::write::write(&read)).with_context(|| format!("cannot write {}", out.display()))?;
    let file = sdf::read::read_file(out)?;
    let paths = iopaths(&file)?;
    let values_compared = check_values(&paths, &arcs).with_context(|| format!("{}", out.display()))?;
    check_default_first(&paths).with_context(|| format!("{}", out.display()))?;
    check_file_order(&paths).with_context(|| format!("{}", out.display()))?;

    // OpenSTA reads the written file back
    let back = sta(
        root,
        "sta/read_sdf.tcl",
        &[("LIB", &lib), ("NETLIST", netlist), ("TOP", &top_path), ("SDF", out)],
        &dir.join("read_sdf.log"),
    )?;
    ensure!(back.contains("sdf read"), "sta/read_sdf.tcl did not finish (log {})", dir.join("read_sdf.log").display());
    Ok(CornerSdf { path: out.to_path_buf(), file, paths, arcs, values_compared })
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
}
