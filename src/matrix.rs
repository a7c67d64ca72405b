//! Automotive corner matrix

use crate::spec::{self, Limits, SpecCorner};
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::Path;
use toml::Spanned;

pub const MATRIX_FILE: &str = "spec/matrix.toml";

/// Folder of the matrix libraries, under the project's root.
pub const LIB_DIR: &str = "build/lib/matrix";

const SAME_TOL: f64 = 1e-9;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MatrixFile {
    temperatures: Spanned<Vec<f64>>,
    ff: Option<Section>,
    ss: Option<Section>,
    tt: Option<Section>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Section {
    supplies: Spanned<Vec<f64>>,
}

/// The matrix corners of one process: every supply by every temperature, supply first.
#[derive(Debug, Clone, PartialEq)]
pub struct ProcessMatrix {
    pub process: String,
    pub corners: Vec<SpecCorner>,
}

/// The matrix libraries written for one process: each corner's name and its flags as the
/// library's comment gives them, and those of them whose library spec/left_out.toml leaves out
/// (written under build/left_out, the others under LIB_DIR).
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Written {
    pub process: String,
    pub corners: Vec<(String, String)>,
    pub left_out: Vec<String>,
}

impl Written {
    pub fn flagged(&self) -> usize {
        self.corners.iter().filter(|(_, flags)| flags != "none").count()
    }
}

/// Name of a matrix corner, e.g. matrix_ss_1p215V_m40C (anchor_name with its own prefix).
pub fn matrix_name(process: &str, vdd: f64, temp: f64) -> String {
    let anchor = spec::anchor_name(process, vdd, temp);
    format!("matrix_{}", &anchor["anchor_".len()..])
}

/// Least and greatest supply (V) of the specification's corners of `process`.
pub fn supply_range(limits: &Limits, process: &str) -> Option<(f64, f64)> {
    limits.corners.iter().filter(|c| c.process == process).fold(None, |acc, c| match acc {
        None => Some((c.vdd, c.vdd)),
        Some((lo, hi)) => Some((c.vdd.min(lo), c.vdd.max(hi))),
    })
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

/// A supply as it is written, without the noise of binary fractions.
fn volts(v: f64) -> String {
    format!("{}", (v * 1e6).round() / 1e6)
}

/// Reads the matrix file: temperatures in degrees Celsius and, per process, its least, middle
/// and greatest supply (V) of the specification. A matrix corner equal to a held-out corner is
/// refused.
pub fn read_matrix(path: &Path, limits: &Limits) -> Result<Vec<ProcessMatrix>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_matrix(&text, limits).with_context(|| format!("{}", path.display()))
}

fn parse_matrix(text: &str, limits: &Limits) -> Result<Vec<ProcessMatrix>> {
    let f: MatrixFile = toml::from_str(text).context("garbled")?;

    // temperatures
    let line = line_of(text, f.temperatures.span().start);
    let temps = f.temperatures.into_inner();
    if temps.is_empty() {
        bail!("line {line}: no temperature");
    }
    for (k, t) in temps.iter().enumerate() {
        if !t.is_finite() {
            bail!("line {line}: temperature {t} C is not a number");
        }
        if temps[..k].iter().any(|u| (u - t).abs() <= SAME_TOL) {
            bail!("line {line}: temperature {t} C is given twice");
        }
    }

    let sections = [("ff", f.ff), ("ss", f.ss), ("tt", f.tt)];
    if sections.iter().all(|(_, s)| s.is_none()) {
        bail!("no process section ([ss], [ff] or [tt])");
    }
    let mut out = Vec::new();
    for (process, section) in sections {
        let Some(section) = section else { continue };
        let line = line_of(text, section.supplies.span().start);
        let supplies = section.supplies.into_inner();
        let Some((lo, hi)) = supply_range(limits, process) else {
            bail!("line {line}: [{process}] has no corner in the specification");
        };

        // every supply inside the specification's range
        for v in &supplies {
            if !(*v >= lo - SAME_TOL && *v <= hi + SAME_TOL) {
                bail!(
                    "line {line}: [{process}] supply {v} V lies outside {}..{} V, the supplies of the specification's {process} corners",
                    volts(lo),
                    volts(hi)
                );
            }
        }

        let mut corners = Vec::new();
        for &vdd in &supplies {
            for &temp in &temps {
                let name = matrix_name(process, vdd, temp);
                let held = limits
                    .corners
                    .iter()
                    .find(|c| c.is_held_out() && c.process == process && (c.vdd - vdd).abs() <= SAME_TOL && (c.temp - temp).abs() <= SAME_TOL);
                if let Some(h) = held {
                    bail!("line {line}: matrix corner {name} ({process}, {} V, {temp} C) equals held-out corner {} of the specification", volts(vdd), h.name);
                }
                corners.push(SpecCorner { name, process: process.to_string(), vdd, temp });
            }
        }

        // least, middle and greatest, so the file follows the specification
        let want = [lo, 0.5 * (lo + hi), hi];
        let matches = supplies.len() == 3 && supplies.iter().zip(&want).all(|(v, w)| (v - w).abs() <= SAME_TOL);
        if !matches {
            bail!(
                "line {line}: [{process}] supplies must be the least, middle and greatest of {}..{} V, that is [{}] V, not [{}] V",
                volts(lo),
                volts(hi),
                want.iter().map(|v| volts(*v)).collect::<Vec<_>>().join(", "),
                supplies.iter().map(|v| volts(*v)).collect::<Vec<_>>().join(", ")
            );
        }
        out.push(ProcessMatrix { process: process.to_string(), corners });
    }
    Ok(out)
}

/// Removes the matrix libraries of an earlier run from `dir`, so that it holds this run's only.
pub fn clear_libraries(dir: &Path) -> Result<usize> {
    if !dir.is_dir() {
        return Ok(0);
    }
    let mut removed = 0;
    for e in std::fs::read_dir(dir).with_context(|| format!("cannot read {}", dir.display()))? {
        let path = e?.path();
        let name = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
        if name.starts_with("vicorner_sg13g2_matrix_") && name.ends_with(".lib") {
            std::fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
            removed += 1;
        }
    }
    Ok(removed)
}

/// One line a process for `vicorner run`: the matrix libraries written and flagged, or why
/// none was written.
pub fn run_lines(matrix: &[ProcessMatrix], anchored: &[&str], written: &[Written]) -> Vec<String> {
    let mut processes: Vec<&str> = matrix.iter().map(|m| m.process.as_str()).chain(anchored.iter().copied()).collect();
    processes.sort();
    processes.dedup();
    let mut lines = Vec::new();
    for process in processes {
        let line = match written.iter().find(|w| w.process == process) {
            Some(w) if w.left_out.is_empty() => format!("matrix: {process}: {} libraries written under {LIB_DIR}, {} of them flagged", w.corners.len(), w.flagged()),
            Some(w) => format!(
                "matrix: {process}: {} libraries written, {} of them flagged: {} under {LIB_DIR}, and {} under {} as spec/left_out.toml leaves them out ({})",
                w.corners.len(),
                w.flagged(),
                w.corners.len() - w.left_out.len(),
                w.left_out.len(),
                crate::liberty::write::LEFT_OUT_DIR,
                w.left_out.join(", ")
            ),
            None if !anchored.contains(&process) => {
                format!("matrix: {process}: no library written, as this run fits no anchors of {process} (spec/anchors.toml, --processes)")
            }
            None => format!("matrix: {process}: no library written, as {MATRIX_FILE} has no [{process}] section"),
        };
        lines.push(line);
    }
    lines
}

#[cfg(test)]
mod tests {
    use super::*;

    fn limits() -> Limits {
        spec::read_limits(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/vicorner.limits.toml"))).unwrap()
    }

    const GOOD: &str = "# Test matrix\ntemperatures = [-40, 0, 25, 85, 125, 150]\n\n[ss]\nsupplies = [1.08, 1.215, 1.35]\n\n[ff]\nsupplies = [1.32, 1.485, 1.65]\n";

    fn read(text: &str) -> Result<Vec<ProcessMatrix>> {
        read_with(text, &limits())
    }

    fn read_with(text: &str, limits: &Limits) -> Result<Vec<ProcessMatrix>> {
        let d = tempfile::tempdir().unwrap();
        let p = d.path().join("matrix.toml");
        std::fs::write(&p, text).unwrap();
        read_matrix(&p, limits)
    }

    fn error(text: &str) -> String {
        let e = format!("{:#}", read(text).unwrap_err());
        println!("refused: {e}");
        assert!(e.contains("matrix.toml"), "the error names no file: {e}");
        e
    }

    #[test]
    fn the_project_matrix_reads() {
        println!("matrix: the committed spec/matrix.toml against the specification");
        let m = read_matrix(&Path::new(env!("CARGO_MANIFEST_DIR")).join(MATRIX_FILE), &limits()).unwrap();
        let processes: Vec<&str> = m.iter().map(|p| p.process.as_str()).collect();
        assert_eq!(processes, ["ff", "ss"]);
        for p in &m {
            assert_eq!(p.corners.len(), 18, "{}", p.process);
        }
        assert_eq!(m, read(GOOD).unwrap());
    }

    #[test]
    fn names_at_the_ends_of_the_temperatures() {
        println!("matrix: names of -40 C and 150 C corners");
        assert_eq!(matrix_name("ss", 1.08, -40.0), "matrix_ss_1p08V_m40C");
        assert_eq!(matrix_name("ss", 1.215, 150.0), "matrix_ss_1p215V_150C");
        assert_eq!(matrix_name("ff", 1.485, -40.0), "matrix_ff_1p485V_m40C");
        assert_eq!(matrix_name("ff", 1.65, 150.0), "matrix_ff_1p65V_150C");
        let m = read(GOOD).unwrap();
        let ss = &m.iter().find(|p| p.process == "ss").unwrap().corners;
        assert_eq!(ss[0], SpecCorner { name: "matrix_ss_1p08V_m40C".into(), process: "ss".into(), vdd: 1.08, temp: -40.0 });
        assert_eq!(ss[5].name, "matrix_ss_1p08V_150C");
        assert_eq!(ss[17].name, "matrix_ss_1p35V_150C");
        assert_eq!(crate::liberty::write::library_path(Path::new("build/lib/matrix"), &ss[5].name), Path::new("build/lib/matrix/vicorner_sg13g2_matrix_ss_1p08V_150C.lib"));
    }

    #[test]
    fn a_missing_or_garbled_file_fails_naming_it() {
        println!("matrix: a missing file, a garbled file, an unknown process, an unknown key");
        let d = tempfile::tempdir().unwrap();
        let missing = d.path().join("none.toml");
        let e = format!("{:#}", read_matrix(&missing, &limits()).unwrap_err());
        println!("refused: {e}");
        assert!(e.contains("cannot read") && e.contains("none.toml"), "{e}");
        let e = error("# Test matrix\ntemperatures = [-40, 0, 25, 85, 125, 150]\n\n[ss\nsupplies = [1.08, 1.215, 1.35]\n");
        assert!(e.contains("garbled") && e.contains("line 4"), "{e}");
        let e = error("# Test matrix\ntemperatures = [-40, 0, 25, 85, 125, 150]\n\n[nokit]\nsupplies = [1.08, 1.215, 1.35]\n");
        assert!(e.contains("garbled") && e.contains("nokit"), "{e}");
        let e = error(&GOOD.replace("supplies = [1.08", "supply = [1.08"));
        assert!(e.contains("garbled") && e.contains("line 5"), "{e}");
        let e = error("# Test matrix\ntemperatures = [-40, 0, 25, 85, 125, 150]\n");
        assert!(e.contains("no process section"), "{e}");
    }

    #[test]
    fn temperatures_are_given_once_each() {
        println!("matrix: no temperature, a temperature twice");
        let e = error(&GOOD.replace("[-40, 0, 25, 85, 125, 150]", "[]"));
        assert!(e.contains("line 2: no temperature"), "{e}");
        let e = error(&GOOD.replace("[-40, 0, 25, 85, 125, 150]", "[-40, 0, 25, 85, 125, -40]"));
        assert!(e.contains("line 2: temperature -40 C is given twice"), "{e}");
    }

    #[test]
    fn supplies_just_past_the_range_fail() {
        println!("matrix: ss at 1.0799 V and 1.3501 V, ff at 1.3199 V and 1.6501 V");
        let e = error(&GOOD.replace("[1.08, 1.215, 1.35]", "[1.0799, 1.215, 1.35]"));
        assert!(e.contains("line 5: [ss] supply 1.0799 V lies outside 1.08..1.35 V"), "{e}");
        let e = error(&GOOD.replace("[1.08, 1.215, 1.35]", "[1.08, 1.215, 1.3501]"));
        assert!(e.contains("[ss] supply 1.3501 V lies outside 1.08..1.35 V"), "{e}");
        let e = error(&GOOD.replace("[1.32, 1.485, 1.65]", "[1.3199, 1.485, 1.65]"));
        assert!(e.contains("line 8: [ff] supply 1.3199 V lies outside 1.32..1.65 V"), "{e}");
        let e = error(&GOOD.replace("[1.32, 1.485, 1.65]", "[1.32, 1.485, 1.6501]"));
        assert!(e.contains("[ff] supply 1.6501 V lies outside 1.32..1.65 V"), "{e}");
    }

    #[test]
    fn a_middle_supply_that_is_not_the_middle_fails() {
        println!("matrix: 1.21 V, 1.2151 V and 1.2 V as the middle of ss, two supplies, four, reversed");
        let e = error(&GOOD.replace("[1.08, 1.215, 1.35]", "[1.08, 1.21, 1.35]"));
        assert!(e.contains("line 5: [ss] supplies must be the least, middle and greatest of 1.08..1.35 V, that is [1.08, 1.215, 1.35] V, not [1.08, 1.21, 1.35] V"), "{e}");
        // 1.2 V at 150 C is a held-out corner, which is refused first
        let e = error(&GOOD.replace("[1.08, 1.215, 1.35]", "[1.08, 1.2, 1.35]"));
        assert!(e.contains("line 5: matrix corner matrix_ss_1p20V_150C (ss, 1.2 V, 150 C) equals held-out corner heldout_ss_1p20V_150C"), "{e}");
        let e = error(&GOOD.replace("[1.08, 1.215, 1.35]", "[1.08, 1.2151, 1.35]"));
        assert!(e.contains("[ss] supplies must be"), "{e}");
        for wrong in ["[1.08, 1.35]", "[1.08, 1.215, 1.3, 1.35]", "[1.35, 1.215, 1.08]", "[1.215, 1.215, 1.35]"] {
            let e = error(&GOOD.replace("[1.08, 1.215, 1.35]", wrong));
            assert!(e.contains("[ss] supplies must be the least, middle and greatest"), "{wrong}: {e}");
        }
    }

    #[test]
    fn a_corner_equal_to_a_held_out_corner_is_refused() {
        println!("matrix: ss 1.14 V 0 C is heldout_ss_1p14V_0C");
        let text = "# Test matrix\ntemperatures = [-40, 0, 150]\n\n[ss]\nsupplies = [1.08, 1.14, 1.35]\n";
        let e = error(text);
        assert!(e.contains("line 5: matrix corner matrix_ss_1p14V_0C (ss, 1.14 V, 0 C) equals held-out corner heldout_ss_1p14V_0C"), "{e}");
        // the same point at another process is no held-out corner
        let tt = "# Test matrix\ntemperatures = [0]\n\n[tt]\nsupplies = [1.2, 1.35, 1.5]\n";
        assert_eq!(read(tt).unwrap()[0].corners.len(), 3);
        let e = error(&tt.replace("[0]", "[60]"));
        assert!(e.contains("matrix corner matrix_tt_1p35V_60C (tt, 1.35 V, 60 C) equals held-out corner heldout_tt_1p35V_60C"), "{e}");
    }

    #[test]
    fn a_process_without_corners_is_refused() {
        println!("matrix: [ff] against a specification without ff corners");
        let mut l = limits();
        l.corners.retain(|c| c.process != "ff");
        let e = format!("{:#}", read_with(GOOD, &l).unwrap_err());
        println!("refused: {e}");
        assert!(e.contains("matrix.toml: line 8: [ff] has no corner in the specification"), "{e}");
        assert_eq!(read_with(&GOOD.replace("\n[ff]\nsupplies = [1.32, 1.485, 1.65]\n", ""), &l).unwrap().len(), 1);
    }

    #[test]
    fn supply_range_takes_least_and_greatest_in_both_orders() {
        println!("matrix: the supply range of ss with its corners in both orders");
        let mut l = limits();
        l.corners.retain(|c| c.process == "ss");
        assert_eq!(supply_range(&l, "ss"), Some((1.08, 1.35)));
        l.corners.reverse();
        assert_eq!(supply_range(&l, "ss"), Some((1.08, 1.35)));
        assert_eq!(supply_range(&l, "ff"), None);
        assert_eq!(supply_range(&limits(), "ff"), Some((1.32, 1.65)));
    }

    #[test]
    fn one_run_line_a_process() {
        println!("matrix: the run's lines for a process written, one without anchors and one without a section");
        let m = read(GOOD).unwrap();
        let ss = Written {
            process: "ss".into(),
            corners: vec![("matrix_ss_1p08V_125C".into(), "none".into()), ("matrix_ss_1p08V_150C".into(), "extrapolated".into())],
            left_out: Vec::new(),
        };
        let lines = run_lines(&m, &["ss", "tt"], &[ss.clone()]);
        assert_eq!(
            lines,
            [
                "matrix: ff: no library written, as this run fits no anchors of ff (spec/anchors.toml, --processes)",
                "matrix: ss: 2 libraries written under build/lib/matrix, 1 of them flagged",
                "matrix: tt: no library written, as spec/matrix.toml has no [tt] section",
            ]
        );
        println!("matrix: a process with corners left out names them");
        let ss = Written { left_out: vec!["matrix_ss_1p08V_150C".into()], ..ss };
        assert_eq!(
            run_lines(&m, &["ss"], &[ss])[1],
            "matrix: ss: 2 libraries written, 1 of them flagged: 1 under build/lib/matrix, and 1 under build/left_out as spec/left_out.toml leaves them out (matrix_ss_1p08V_150C)"
        );
    }

    #[test]
    fn earlier_libraries_are_removed() {
        println!("matrix: clearing a folder with two matrix libraries and another file");
        let d = tempfile::tempdir().unwrap();
        assert_eq!(clear_libraries(&d.path().join("none")).unwrap(), 0);
        for f in ["vicorner_sg13g2_matrix_ss_1p08V_m40C.lib", "vicorner_sg13g2_matrix_ff_1p32V_0C.lib", "notes.txt"] {
            std::fs::write(d.path().join(f), "library (x) {}\n").unwrap();
        }
        assert_eq!(clear_libraries(d.path()).unwrap(), 2);
        assert!(d.path().join("notes.txt").is_file());
    }
}
