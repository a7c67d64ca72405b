//! Specification and method settings

use crate::fit::{self, Form};
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct SpecCorner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl SpecCorner {
    /// Held-out corners are named heldout_* in the specification.
    pub fn is_held_out(&self) -> bool {
        self.name.starts_with("heldout_")
    }
    pub fn point(&self) -> fit::Point {
        fit::Point { temp_c: self.temp, vdd: self.vdd }
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct LimitsFile {
    kind: String,
    kit: String,
    library: LimitsLibrary,
    corner: Vec<SpecCorner>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct LimitsLibrary {
    cells: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Limits {
    pub cells: Vec<String>,
    pub corners: Vec<SpecCorner>,
}

fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}

pub fn read_limits(path: &Path) -> Result<Limits> {
    let f: LimitsFile = toml::from_str(&read_text(path)?).with_context(|| format!("garbled {}", path.display()))?;
    if f.kind != "models" || f.kit != crate::kit::KIT {
        bail!("{}: kind {} kit {} (expected models, {})", path.display(), f.kind, f.kit, crate::kit::KIT);
    }
    for c in &f.corner {
        if !["tt", "ss", "ff"].contains(&c.process.as_str()) {
            bail!("{}: corner {} has unknown process {}", path.display(), c.name, c.process);
        }
    }
    Ok(Limits { cells: f.library.cells, corners: f.corner })
}

/// The kit section of cornerMOSlv.lib for a process.
pub fn section(process: &str) -> String {
    format!("mos_{process}")
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AnchorPoint {
    pub vdd: f64,
    pub temp: f64,
    /// The parent anchor whose grid this one's subgrid scales (process: this one's if absent).
    #[serde(default)]
    pub from: Option<ParentPoint>,
    /// Points of the subgrid on index_1 and on index_2.
    #[serde(default)]
    pub subgrid: Option<[usize; 2]>,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ParentPoint {
    #[serde(default)]
    pub process: Option<String>,
    pub vdd: f64,
    pub temp: f64,
}

/// How an anchor is simulated: at every grid point, or on a subgrid scaled from its parent.
#[derive(Debug, Clone, PartialEq)]
pub enum Coverage {
    Grid,
    /// Parent anchor's corner name, and the subgrid's points on index_1 and index_2.
    Subgrid { parent: String, points: [usize; 2] },
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ProcessFile {
    delay_form: String,
    transition_form: String,
    anchors: Vec<AnchorPoint>,
}

/// A process's anchors and fit forms.
#[derive(Debug, Clone)]
pub struct ProcessAnchors {
    pub process: String,
    /// Fitted on a linear scale (delays may be negative, DR-L1).
    pub delay_form: Form,
    /// Transitions and pin capacitances, fitted on a log scale (always positive).
    pub transition_form: Form,
    pub anchors: Vec<SpecCorner>,
    /// Coverage of each anchor, in the order of `anchors`.
    pub coverage: Vec<Coverage>,
}

/// The anchor of `p` at the supply and temperature of `corner` (within 1e-9 V and C), and its
/// coverage.
pub fn coinciding_anchor<'a>(p: &'a ProcessAnchors, corner: &SpecCorner) -> Option<(&'a SpecCorner, &'a Coverage)> {
    p.anchors.iter().zip(&p.coverage).find(|(a, _)| a.process == corner.process && (a.vdd - corner.vdd).abs() < 1e-9 && (a.temp - corner.temp).abs() < 1e-9)
}

impl ProcessAnchors {
    pub fn points(&self) -> Vec<fit::Point> {
        self.anchors.iter().map(SpecCorner::point).collect()
    }
}

/// Name of an anchor corner, e.g. anchor_tt_1p20V_m40C (three decimals where two lose the supply).
pub fn anchor_name(process: &str, vdd: f64, temp: f64) -> String {
    let two = format!("{vdd:.2}");
    let v = if (two.parse::<f64>().unwrap_or(f64::NAN) - vdd).abs() < 1e-9 { two } else { format!("{vdd:.3}") }.replace('.', "p");
    let t = if temp < 0.0 { format!("m{}", -temp) } else { format!("{temp}") };
    format!("anchor_{process}_{v}V_{t}C")
}

/// Process of an anchor's name (anchor_tt_1p20V_m40C is of tt).
pub fn anchor_process(name: &str) -> Option<&str> {
    name.strip_prefix("anchor_")?.split('_').next().filter(|p| ["tt", "ss", "ff"].contains(p))
}

/// Reads spec/anchors.toml and refuses a held-out corner among the anchors.
pub fn read_anchors(path: &Path, limits: &Limits) -> Result<Vec<ProcessAnchors>> {
    let f: BTreeMap<String, ProcessFile> =
        toml::from_str(&read_text(path)?).with_context(|| format!("garbled {}", path.display()))?;
    let mut out = Vec::new();
    for (process, pf) in f {
        if !["tt", "ss", "ff"].contains(&process.as_str()) {
            bail!("{}: unknown process {process}", path.display());
        }
        let delay_form: Form = pf.delay_form.parse().with_context(|| format!("{}: [{process}] delay_form", path.display()))?;
        let transition_form: Form =
            pf.transition_form.parse().with_context(|| format!("{}: [{process}] transition_form", path.display()))?;
        let anchors: Vec<SpecCorner> = pf
            .anchors
            .iter()
            .map(|a| SpecCorner { name: anchor_name(&process, a.vdd, a.temp), process: process.clone(), vdd: a.vdd, temp: a.temp })
            .collect();
        let held: Vec<fit::Corner> = limits
            .corners
            .iter()
            .filter(|c| c.is_held_out())
            .map(|c| fit::Corner { name: c.name.clone(), process: c.process.clone(), vdd: c.vdd, temp_c: c.temp })
            .collect();
        let anc: Vec<fit::Corner> = anchors
            .iter()
            .map(|c| fit::Corner { name: c.name.clone(), process: c.process.clone(), vdd: c.vdd, temp_c: c.temp })
            .collect();
        fit::check_anchors(&anc, &held).with_context(|| format!("{}: [{process}]", path.display()))?;
        let mut coverage = Vec::new();
        for a in &pf.anchors {
            coverage.push(match (&a.from, a.subgrid) {
                (None, None) => Coverage::Grid,
                (Some(f), Some(points)) => Coverage::Subgrid {
                    parent: anchor_name(f.process.as_deref().unwrap_or(&process), f.vdd, f.temp),
                    points,
                },
                _ => bail!(
                    "{}: [{process}] anchor {} V {} C needs both `from` and `subgrid`, or neither",
                    path.display(),
                    a.vdd,
                    a.temp
                ),
            });
        }
        for form in [delay_form, transition_form] {
            if anchors.len() < form.n_params() {
                bail!(
                    "{}: [{process}] has {} anchors for the form {} of {} parameters",
                    path.display(),
                    anchors.len(),
                    form.name(),
                    form.n_params()
                );
            }
        }
        out.push(ProcessAnchors { process, delay_form, transition_form, anchors, coverage });
    }
    check_parents(&out).with_context(|| format!("{}", path.display()))?;
    Ok(out)
}

/// Every parent is an anchor of some process, and every chain of parents ends in an anchor
/// simulated at every grid point.
pub fn check_parents(processes: &[ProcessAnchors]) -> Result<()> {
    let parent_of = |name: &str| -> Option<Option<String>> {
        processes.iter().find_map(|p| {
            p.anchors.iter().position(|a| a.name == name).map(|k| match &p.coverage[k] {
                Coverage::Grid => None,
                Coverage::Subgrid { parent, .. } => Some(parent.clone()),
            })
        })
    };
    let total: usize = processes.iter().map(|p| p.anchors.len()).sum();
    for p in processes {
        for a in &p.anchors {
            let mut name = a.name.clone();
            let mut steps = 0;
            loop {
                match parent_of(&name) {
                    None => bail!("{}: parent {name} is not an anchor", a.name),
                    Some(None) => break,
                    Some(Some(up)) => name = up,
                }
                steps += 1;
                if steps > total {
                    bail!("{}: its parents form a loop", a.name);
                }
            }
        }
    }
    Ok(())
}

/// Held-out corners simulated at every grid point (spec/heldout.toml); every other held-out
/// corner is sampled.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct HeldOutFile {
    full: Vec<String>,
}

pub fn read_heldout(path: &Path, limits: &Limits) -> Result<Vec<String>> {
    let f: HeldOutFile = toml::from_str(&read_text(path)?).with_context(|| format!("garbled {}", path.display()))?;
    for n in &f.full {
        if !limits.corners.iter().any(|c| &c.name == n && c.is_held_out()) {
            bail!("{}: {n} is not a held-out corner of the specification", path.display());
        }
    }
    Ok(f.full)
}

/// A cell left out of the library of one corner because its model missed a check: the
/// measured error and the check that found it are recorded with it (spec/left_out.toml).
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LeftOut {
    pub cell: String,
    pub corner: String,
    /// The measured error and where it was measured.
    pub error: String,
}

/// A corner whose whole library is left out because its model missed a check (spec/
/// left_out.toml `[[corner]]`): a corner of the specification or of the matrix. Its library
/// is written to build/left_out for the project's own checks, never to build/lib.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LeftOutCorner {
    pub name: String,
    /// The measured error and the run that measured it.
    pub error: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct LeftOutFile {
    #[serde(default)]
    left_out: Vec<LeftOut>,
    #[serde(default)]
    corner: Vec<LeftOutCorner>,
}

/// Reads spec/left_out.toml; every cell and corner must be the specification's, and every
/// entry must give its measured error.
pub fn read_left_out(path: &Path, limits: &Limits) -> Result<Vec<LeftOut>> {
    let f: LeftOutFile = toml::from_str(&read_text(path)?).with_context(|| format!("garbled {}", path.display()))?;
    for l in &f.left_out {
        if !limits.cells.contains(&l.cell) {
            bail!("{}: cell {} is not in the specification", path.display(), l.cell);
        }
        if !limits.corners.iter().any(|c| c.name == l.corner) {
            bail!("{}: corner {} is not in the specification", path.display(), l.corner);
        }
        if l.error.trim().is_empty() {
            bail!("{}: {} at {} is left out without its measured error", path.display(), l.cell, l.corner);
        }
    }
    Ok(f.left_out)
}

/// Reads the corners of spec/left_out.toml: each must be a corner of the specification or one
/// of `matrix` (the matrix corners' names), named once, with its measured error.
pub fn read_left_out_corners(path: &Path, limits: &Limits, matrix: &[String]) -> Result<Vec<LeftOutCorner>> {
    let f: LeftOutFile = toml::from_str(&read_text(path)?).with_context(|| format!("garbled {}", path.display()))?;
    for (i, c) in f.corner.iter().enumerate() {
        if !limits.corners.iter().any(|k| k.name == c.name) && !matrix.contains(&c.name) {
            bail!("{}: left-out corner {} is a corner of neither the specification nor the matrix", path.display(), c.name);
        }
        if f.corner[..i].iter().any(|k| k.name == c.name) {
            bail!("{}: corner {} is left out twice", path.display(), c.name);
        }
        if c.error.trim().is_empty() {
            bail!("{}: corner {} is left out without its measured error", path.display(), c.name);
        }
    }
    Ok(f.corner)
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ScopeFile {
    cells: Vec<String>,
}

/// Cells characterised so far: each must be one of the specification's.
pub fn read_scope(path: &Path, limits: &Limits) -> Result<Vec<String>> {
    let f: ScopeFile = toml::from_str(&read_text(path)?).with_context(|| format!("garbled {}", path.display()))?;
    for c in &f.cells {
        if !limits.cells.contains(c) {
            bail!("{}: cell {c} is not in the specification", path.display());
        }
    }
    Ok(f.cells)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn limits() -> Limits {
        read_limits(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/vicorner.limits.toml"))).unwrap()
    }

    #[test]
    fn the_locked_specification_reads() {
        let l = limits();
        assert_eq!(l.cells.len(), 8);
        assert!(l.cells.iter().any(|c| c == "sg13g2_dfrbpq_1") && l.cells.iter().any(|c| c == "sg13g2_dlhq_1"));
        assert_eq!(l.corners.len(), 14);
        assert_eq!(l.corners.iter().filter(|c| c.is_held_out()).count(), 5);
    }

    #[test]
    fn left_out_entries_need_their_error() {
        let d = tempfile::tempdir().unwrap();
        let p = d.path().join("left_out.toml");
        std::fs::write(&p, "[[left_out]]\ncell = \"sg13g2_buf_8\"\ncorner = \"typ_1p50V_25C\"\nerror = \"-8.2 %\"\n").unwrap();
        assert_eq!(read_left_out(&p, &limits()).unwrap().len(), 1);
        std::fs::write(&p, "[[left_out]]\ncell = \"sg13g2_buf_8\"\ncorner = \"typ_1p50V_25C\"\nerror = \" \"\n").unwrap();
        assert!(read_left_out(&p, &limits()).is_err());
        std::fs::write(&p, "[[left_out]]\ncell = \"nokit_buf_8\"\ncorner = \"typ_1p50V_25C\"\nerror = \"x\"\n").unwrap();
        assert!(read_left_out(&p, &limits()).is_err());
        assert!(read_left_out(&d.path().join("none.toml"), &limits()).is_err());
    }

    #[test]
    fn left_out_corners_are_known_once_with_their_error() {
        let d = tempfile::tempdir().unwrap();
        let p = d.path().join("left_out.toml");
        let matrix = vec!["matrix_ss_1p08V_0C".to_string()];
        let corner = |name: &str, error: &str| format!("[[corner]]\nname = \"{name}\"\nerror = \"{error}\"\n");
        std::fs::write(&p, corner("cold_lowsupply", "-11.49 %") + &corner("matrix_ss_1p08V_0C", "-11.0 %")).unwrap();
        let got = read_left_out_corners(&p, &limits(), &matrix).unwrap();
        assert_eq!(got.iter().map(|c| c.name.as_str()).collect::<Vec<_>>(), ["cold_lowsupply", "matrix_ss_1p08V_0C"]);
        assert!(read_left_out(&p, &limits()).unwrap().is_empty());
        for (text, says) in [
            (corner("cold_lowsupply", " "), "cold_lowsupply is left out without its measured error"),
            (corner("nokit_corner", "-11 %"), "nokit_corner is a corner of neither"),
            (corner("matrix_ss_1p08V_25C", "-11 %"), "matrix_ss_1p08V_25C is a corner of neither"),
            (corner("cold_lowsupply", "-11 %") + &corner("cold_lowsupply", "-11 %"), "cold_lowsupply is left out twice"),
            ("[[corner]]\nname = \"cold_lowsupply\"\n".to_string(), "garbled"),
        ] {
            std::fs::write(&p, &text).unwrap();
            let e = format!("{:#}", read_left_out_corners(&p, &limits(), &matrix).unwrap_err());
            assert!(e.contains(says), "{e}");
        }
        assert!(read_left_out_corners(&d.path().join("none.toml"), &limits(), &matrix).is_err());
    }

    #[test]
    fn anchor_names() {
        assert_eq!(anchor_name("tt", 1.2, -40.0), "anchor_tt_1p20V_m40C");
        assert_eq!(anchor_name("ss", 1.35, 150.0), "anchor_ss_1p35V_150C");
        assert_eq!(anchor_name("ss", 1.215, 55.0), "anchor_ss_1p215V_55C");
        assert_eq!(anchor_process("anchor_ss_1p215V_55C"), Some("ss"));
        assert_eq!(anchor_process("anchor_nokit_1p2V_55C"), None);
        assert_eq!(anchor_process("study_tt_1p2V_55C"), None);
    }

    fn write(dir: &Path, text: &str) -> std::path::PathBuf {
        let p = dir.join("anchors.toml");
        std::fs::write(&p, text).unwrap();
        p
    }

    #[test]
    fn anchors_refuse_held_out_and_too_few() {
        let d = tempfile::tempdir().unwrap();
        let ok = "[tt]\ndelay_form = \"bilinear_logv\"\ntransition_form = \"bilinear_logv\"\nanchors = [{vdd = 1.2, temp = -40}, {vdd = 1.2, temp = 150}, {vdd = 1.5, temp = -40}, {vdd = 1.5, temp = 150}]\n";
        assert_eq!(read_anchors(&write(d.path(), ok), &limits()).unwrap()[0].anchors.len(), 4);
        let held = ok.replace("{vdd = 1.5, temp = 150}", "{vdd = 1.35, temp = 60}");
        let e = read_anchors(&write(d.path(), &held), &limits()).unwrap_err();
        assert!(format!("{e:#}").contains("heldout_tt_1p35V_60C"), "{e:#}");
        let few = ok.replace(", {vdd = 1.5, temp = 150}]", "]");
        assert!(read_anchors(&write(d.path(), &few), &limits()).is_err());
        assert!(read_anchors(&write(d.path(), "[tt\n"), &limits()).is_err());
        assert!(read_anchors(&d.path().join("none.toml"), &limits()).is_err());
        let nokit = ok.replace("[tt]", "[nokit]");
        assert!(read_anchors(&write(d.path(), &nokit), &limits()).is_err());
    }

    #[test]
    fn subgrid_anchors_need_a_parent_that_ends_in_a_full_grid() {
        eprintln!("anchors: parents across processes, a missing parent, a loop, half a subgrid entry");
        let d = tempfile::tempdir().unwrap();
        let base = "[tt]\ndelay_form = \"bilinear_logv\"\ntransition_form = \"bilinear_logv\"\nanchors = [{vdd = 1.2, temp = -40}, {vdd = 1.2, temp = 150, from = {vdd = 1.2, temp = -40}, subgrid = [4, 4]}, {vdd = 1.5, temp = -40, from = {vdd = 1.2, temp = 150}, subgrid = [5, 4]}, {vdd = 1.5, temp = 150}]\n";
        let ss = "[ss]\ndelay_form = \"bilinear_logv\"\ntransition_form = \"bilinear_logv\"\nanchors = [{vdd = 1.08, temp = -40, from = {process = \"tt\", vdd = 1.2, temp = -40}, subgrid = [4, 4]}, {vdd = 1.08, temp = 150, from = {vdd = 1.08, temp = -40}, subgrid = [4, 4]}, {vdd = 1.35, temp = -40, from = {process = \"tt\", vdd = 1.5, temp = 150}, subgrid = [4, 4]}, {vdd = 1.35, temp = 150, from = {process = \"tt\", vdd = 1.5, temp = 150}, subgrid = [4, 4]}]\n";
        let ps = read_anchors(&write(d.path(), &format!("{base}{ss}")), &limits()).unwrap();
        let tt = ps.iter().find(|p| p.process == "tt").unwrap();
        assert_eq!(tt.coverage[0], Coverage::Grid);
        assert_eq!(tt.coverage[2], Coverage::Subgrid { parent: "anchor_tt_1p20V_150C".into(), points: [5, 4] });
        let ssp = ps.iter().find(|p| p.process == "ss").unwrap();
        assert_eq!(ssp.coverage[0], Coverage::Subgrid { parent: "anchor_tt_1p20V_m40C".into(), points: [4, 4] });

        let missing = base.replace("from = {vdd = 1.2, temp = -40}", "from = {vdd = 1.3, temp = -40}");
        let e = read_anchors(&write(d.path(), &missing), &limits()).unwrap_err();
        assert!(format!("{e:#}").contains("anchor_tt_1p30V_m40C is not an anchor"), "{e:#}");
        let looped = base.replace("{vdd = 1.2, temp = -40}, {vdd = 1.2, temp = 150,", "{vdd = 1.2, temp = -40, from = {vdd = 1.5, temp = -40}, subgrid = [4, 4]}, {vdd = 1.2, temp = 150,");
        let e = read_anchors(&write(d.path(), &looped), &limits()).unwrap_err();
        assert!(format!("{e:#}").contains("loop"), "{e:#}");
        let half = base.replace(", subgrid = [5, 4]", "");
        let e = read_anchors(&write(d.path(), &half), &limits()).unwrap_err();
        assert!(format!("{e:#}").contains("both `from` and `subgrid`"), "{e:#}");
    }

    #[test]
    fn heldout_full_names_held_out_corners() {
        eprintln!("held-out file: a held-out corner, a written corner, a garbled file");
        let d = tempfile::tempdir().unwrap();
        let p = d.path().join("heldout.toml");
        std::fs::write(&p, "full = [\"heldout_ss_1p20V_150C\"]\n").unwrap();
        assert_eq!(read_heldout(&p, &limits()).unwrap(), vec!["heldout_ss_1p20V_150C".to_string()]);
        std::fs::write(&p, "full = [\"typ_1p20V_25C\"]\n").unwrap();
        assert!(read_heldout(&p, &limits()).is_err());
        std::fs::write(&p, "full = \n").unwrap();
        assert!(read_heldout(&p, &limits()).is_err());
        assert!(read_heldout(&d.path().join("none.toml"), &limits()).is_err());
    }
}
