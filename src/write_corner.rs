//! Liberty of any target corner

use crate::cache::{Cache, Lookup};
use crate::fit::{self, Scale};
use crate::model::{self, FittedCell, Values};
use crate::liberty::{self, LibraryModel};
use crate::plan::{self, Setup};
use crate::pool::Pool;
use crate::spec::{Coverage, ProcessAnchors, SpecCorner};
use anyhow::{Context, Result, bail};
use std::io::BufRead;
use std::path::{Path, PathBuf};

/// The corner to write: a corner of the specification by name, or any point of a process.
#[derive(Debug, Clone, PartialEq)]
pub enum Target {
    Named(String),
    Point { process: String, vdd: f64, temp: f64, name: Option<String> },
}

impl Target {
    /// The target from the options of `vicorner write`: `--corner`, or `--process`, `--vdd`
    /// and `--temp` with an optional `--name`, each value checked by its parser below.
    pub fn from_args(
        corner: Option<String>,
        process: Option<String>,
        vdd: Option<f64>,
        temp: Option<f64>,
        name: Option<String>,
    ) -> Result<Target> {
        let point_given = process.is_some() || vdd.is_some() || temp.is_some();
        if let Some(corner) = corner {
            if point_given {
                bail!("--corner and --process/--vdd/--temp are exclusive: give one of the two");
            }
            return Ok(Target::Named(corner));
        }
        if !point_given {
            bail!("give --corner NAME, or --process P --vdd V --temp T");
        }

        // every part of the point
        let (Some(process), Some(vdd), Some(temp)) = (&process, vdd, temp) else {
            let missing: Vec<&str> = [("--process", process.is_none()), ("--vdd", vdd.is_none()), ("--temp", temp.is_none())]
                .iter()
                .filter(|m| m.1)
                .map(|m| m.0)
                .collect();
            bail!("{} missing: a point needs --process, --vdd and --temp", missing.join(" and "));
        };
        Ok(Target::Point { process: process.clone(), vdd, temp, name })
    }
}

/// `--corner`: a name that is not blank.
pub fn corner_arg(text: &str) -> std::result::Result<String, String> {
    if text.trim().is_empty() {
        return Err("--corner needs the name of a corner of the specification".into());
    }
    Ok(text.to_string())
}

/// `--process`: tt, ss or ff.
pub fn process_arg(text: &str) -> std::result::Result<String, String> {
    if !["tt", "ss", "ff"].contains(&text) {
        return Err(format!("--process {text} is not a process (tt, ss or ff)"));
    }
    Ok(text.to_string())
}

/// `--vdd`: a positive number of volts.
pub fn supply_arg(text: &str) -> std::result::Result<f64, String> {
    let vdd: f64 = text.parse().map_err(|e: std::num::ParseFloatError| e.to_string())?;
    if !(vdd.is_finite() && vdd > 0.0) {
        return Err(format!("--vdd {vdd} is not a supply (a positive number of volts)"));
    }
    Ok(vdd)
}

/// `--temp`: degrees Celsius, -273.15 or above.
pub fn temperature_arg(text: &str) -> std::result::Result<f64, String> {
    let temp: f64 = text.parse().map_err(|e: std::num::ParseFloatError| e.to_string())?;
    if !(temp.is_finite() && temp >= -273.15) {
        return Err(format!("--temp {temp} is not a temperature (degrees Celsius, -273.15 or above)"));
    }
    Ok(temp)
}

/// `--name`: letters, digits, _ and - only.
pub fn name_arg(text: &str) -> std::result::Result<String, String> {
    if text.is_empty() || !text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
        return Err(format!("--name '{text}' is not a corner name (letters, digits, _ and - only)"));
    }
    Ok(text.to_string())
}

/// A number as a corner name writes it: `p` for the point, `m` for the minus sign, at least
/// `decimals` digits after the point.
fn name_number(x: f64, decimals: usize) -> String {
    let text = format!("{}", x.abs());
    let (whole, fraction) = text.split_once('.').unwrap_or((&text, ""));
    let mut fraction = fraction.to_string();
    while fraction.len() < decimals {
        fraction.push('0');
    }
    let sign = if x < 0.0 { "m" } else { "" };
    if fraction.is_empty() { format!("{sign}{whole}") } else { format!("{sign}{whole}p{fraction}") }
}

/// Name of a point's corner, as `spec::anchor_name` without its prefix (tt_1p27V_m10C); a
/// supply or temperature with more digits keeps them all (tt_1p199V_125p1C).
pub fn corner_name(process: &str, vdd: f64, temp: f64) -> String {
    format!("{process}_{}V_{}C", name_number(vdd, 2), name_number(temp, 0))
}

/// Folder of the kit's shipped standard-cell libraries, under the kit's root.
pub const STDCELL_LIB_DIR: &str = "libs.ref/sg13g2_stdcell/lib";

/// The supplies the kit's core devices are rated for, V, with the shipped libraries of the
/// least and the greatest.
#[derive(Debug, Clone, PartialEq)]
pub struct RatedSupply {
    pub least: f64,
    pub greatest: f64,
    pub least_file: PathBuf,
    pub greatest_file: PathBuf,
}

impl RatedSupply {
    /// Whether `vdd` lies in the range, its ends included to 1 nV.
    pub fn holds(&self, vdd: f64) -> bool {
        vdd >= self.least - 1e-9 && vdd <= self.greatest + 1e-9
    }

    /// The range and where it comes from, for a message.
    pub fn describe(&self) -> String {
        format!(
            "{}..{} V (the kit states no rated operating supply for its core devices, so this is the span of nom_voltage over its shipped standard-cell libraries, {} and {})",
            self.least,
            self.greatest,
            self.least_file.display(),
            self.greatest_file.display()
        )
    }
}

/// The rated supplies of the kit's core devices.
///
/// The kit states no rated operating supply for its core devices. The headers of its ngspice
/// model files (sg13g2_moslv_parm.lib, cornerMOSlv.lib) give a maximum drain-source voltage of
/// 1.5 V, and the SG13G2 Process Specification (Rev. 1.2, sections 2.1 and 2.2) limits the
/// gate-source voltage to 1.65 V at 125 C. Neither is a range of operation, and the kit's own
/// fast library runs at 1.65 V, so the range is the span of nom_voltage over the shipped
/// standard-cell libraries (1.08..1.65 V in the kit on this machine).
pub fn rated_supply(kit: &crate::kit::Kit) -> Result<RatedSupply> {
    rated_supply_in(&kit.root.join(STDCELL_LIB_DIR))
}

/// The span of nom_voltage over the libraries sg13g2_stdcell_*.lib in `dir`.
pub fn rated_supply_in(dir: &Path) -> Result<RatedSupply> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(dir)
        .with_context(|| format!("cannot read the kit's standard-cell libraries in {}", dir.display()))?
        .map(|e| e.map(|e| e.path()))
        .collect::<std::io::Result<_>>()
        .with_context(|| format!("cannot read {}", dir.display()))?;
    files.retain(|f| f.file_name().is_some_and(|n| n.to_string_lossy().starts_with("sg13g2_stdcell_")) && f.extension().is_some_and(|e| e == "lib"));
    files.sort();

    // nom_voltage of each library
    let mut supplies = Vec::new();
    for f in &files {
        supplies.push((nom_voltage(f)?, f.clone()));
    }
    let least = supplies.iter().min_by(|a, b| a.0.total_cmp(&b.0));
    let greatest = supplies.iter().max_by(|a, b| a.0.total_cmp(&b.0));
    let (Some(least), Some(greatest)) = (least, greatest) else {
        bail!("{} holds no shipped library sg13g2_stdcell_*.lib, so the kit's rated supply is unknown", dir.display());
    };
    Ok(RatedSupply { least: least.0, greatest: greatest.0, least_file: least.1.clone(), greatest_file: greatest.1.clone() })
}

/// The nom_voltage of a Liberty file's header, V, read up to its first cell.
fn nom_voltage(path: &Path) -> Result<f64> {
    let file = std::fs::File::open(path).with_context(|| format!("cannot read {}", path.display()))?;
    for (k, line) in std::io::BufReader::new(file).lines().enumerate() {
        let line = line.with_context(|| format!("cannot read {} at line {}", path.display(), k + 1))?;
        let text = line.trim();
        if text.starts_with("cell (") || text.starts_with("cell(") {
            break;
        }
        let Some(rest) = text.strip_prefix("nom_voltage") else { continue };
        let value = rest.trim_start().strip_prefix(':').map(|v| v.trim().trim_end_matches(';').trim());
        match value.and_then(|v| v.parse::<f64>().ok()).filter(|v| v.is_finite() && *v > 0.0) {
            Some(v) => return Ok(v),
            None => bail!("{}:{}: nom_voltage is not a supply in V: {text}", path.display(), k + 1),
        }
    }
    bail!("{}: no nom_voltage in its header", path.display())
}

/// A target found in the specification and the anchors.
#[derive(Debug, Clone)]
pub struct Resolved {
    pub process: ProcessAnchors,
    pub corner: SpecCorner,
    pub flags: fit::Flags,
}

/// Finds the target's corner and its process's anchors, and its flags. A supply outside the
/// kit's rated supplies is refused; a point outside the anchors' span of temperature or supply
/// is refused unless `extrapolate` is set.
pub fn resolve(s: &Setup, target: &Target, extrapolate: bool) -> Result<Resolved> {
    let corner = match target {
        Target::Named(n) => match s.limits.corners.iter().find(|c| &c.name == n) {
            Some(c) => c.clone(),
            None => {
                let names: Vec<&str> = s.limits.corners.iter().map(|c| c.name.as_str()).collect();
                bail!("corner {n} is not in the specification; its corners are {}", names.join(", "));
            }
        },
        Target::Point { process, vdd, temp, name } => {
            if let Some(n) = name.as_ref().filter(|n| s.limits.corners.iter().any(|c| &c.name == *n)) {
                bail!("--name {n} is a corner of the specification: write that corner with --corner {n}");
            }
            let name = name.clone().unwrap_or_else(|| corner_name(process, *vdd, *temp));
            SpecCorner { name, process: process.clone(), vdd: *vdd, temp: *temp }
        }
    };
    let rated = rated_supply(&s.kit)?;
    if !rated.holds(corner.vdd) {
        bail!(
            "supply {} V of corner {} is not written, not even with --extrapolate, because it lies outside the supplies that the kit's core devices are rated for, {}",
            corner.vdd,
            corner.name,
            rated.describe()
        );
    }
    let Some(process) = s.processes.iter().find(|p| p.process == corner.process) else {
        bail!("process {} has no anchors in spec/anchors.toml, so corner {} cannot be written", corner.process, corner.name);
    };
    let flags = fit::flags(&process.points(), corner.point());
    if !flags.outside_anchors.is_empty() && !extrapolate {
        bail!(
            "corner {} lies outside the anchors of {}: {}; --extrapolate writes it flagged outside_anchors",
            corner.name,
            process.process,
            flags.outside_anchors.join("; ")
        );
    }
    Ok(Resolved { process: process.clone(), corner, flags })
}

/// The ngspice version of the cache keys, from the hello of one worker of `exe` started in
/// `runs`/w0 and ended at once.
pub fn ngspice_version(exe: &Path, runs: &Path) -> Result<String> {
    let pool = Pool::start_with(exe, 1, runs)?;
    Ok(pool.ngspice_version.clone())
}

/// Every anchor point of `p` and of each process holding one of its anchors' parents, from the
/// cache, planned as `vicorner run` plans them, with each subgrid anchor completed from its
/// parent. Fails naming how many points of a process the cache lacks; a garbled entry counts as
/// missing.
pub fn anchor_values(s: &Setup, cache: &Cache, ngspice_version: &str, p: &ProcessAnchors) -> Result<Values> {
    let mut needed = vec![p.process.clone()];
    let mut k = 0;
    while k < needed.len() {
        let q = s.processes.iter().find(|q| q.process == needed[k]).with_context(|| format!("process {} has no anchors", needed[k]))?;
        for c in &q.coverage {
            if let Coverage::Subgrid { parent, .. } = c {
                let owner = crate::spec::anchor_process(parent).with_context(|| format!("parent {parent} names no process"))?;
                if !needed.iter().any(|n| n == owner) {
                    needed.push(owner.to_string());
                }
            }
        }
        k += 1;
    }
    let used: Vec<ProcessAnchors> = s.processes.iter().filter(|q| needed.contains(&q.process)).cloned().collect();
    let mut values = Values::new();
    let mut total = 0;
    for q in &used {
        let anchors: Vec<(SpecCorner, Coverage)> = q.anchors.iter().cloned().zip(q.coverage.iter().cloned()).collect();
        let planned = plan::plan_jobs(s, ngspice_version, &q.process, &anchors)?;
        total += planned.jobs.len();
        process_values(s, cache, &q.process, &planned, &mut values)?;
    }
    model::complete_anchors(s, &used, &mut values, &Default::default())?;
    eprintln!("cache: {total} anchor points of {}; {} at {} anchors", needed.join(", "), p.process, p.anchors.len());
    Ok(values)
}

fn process_values(s: &Setup, cache: &Cache, process: &str, planned: &plan::Planned, values: &mut Values) -> Result<()> {
    let nan = model::NAN_VALUES;
    let (mut missing, mut garbled) = (0usize, 0usize);
    for (job, (ci, ai, corner, i, j)) in planned.jobs.iter().zip(&planned.place) {
        let v = match cache.get(&job.key) {
            Lookup::Hit(v, _) => v,
            Lookup::Miss => {
                missing += 1;
                continue;
            }
            Lookup::Garbled(why) => {
                eprintln!("cache: garbled entry, counted as missing: {why}");
                missing += 1;
                garbled += 1;
                continue;
            }
        };
        let cp = &s.cells[*ci];
        let grid = values
            .entry((process.to_string(), *ci, *ai, corner.clone()))
            .or_insert_with(|| vec![vec![nan; cp.index_2.len()]; cp.index_1.len()]);
        grid[*i][*j] = v;
    }
    if missing > 0 {
        let of_them = if garbled > 0 { format!(" ({garbled} of them garbled)") } else { String::new() };
        bail!(
            "{missing} of {} anchor points of {process} are missing from build/cache{of_them}; vicorner run makes them",
            planned.jobs.len()
        );
    }
    Ok(())
}

/// Fits every cell from the anchor values as `vicorner run` does, and predicts the corner's
/// library. Returns the cells left out by the fit or the prediction, with the reason.
pub fn corner_model(s: &Setup, r: &Resolved, values: &Values) -> Result<(LibraryModel, Vec<(String, String)>)> {
    let mut fitted: Vec<Option<FittedCell>> = Vec::new();
    let mut excluded = Vec::new();
    for (ci, cp) in s.cells.iter().enumerate() {
        match model::fit_cell(&r.process, Scale::Linear, ci, cp, values) {
            Ok(f) => fitted.push(Some(f)),
            Err(e) => {
                excluded.push((cp.kit.name.clone(), format!("{e:#}")));
                fitted.push(None);
            }
        }
    }
    let (lib, dropped) = model::corner_library(s, &r.process, &fitted, &r.corner, &r.flags)?;
    excluded.extend(dropped);
    Ok((lib, excluded))
}

/// Each cell of the scope that `lib` lacks, with its reason: the last one `reasons` gives for
/// the cell (cell, reason), less a leading corner name, else its entry in spec/left_out.toml,
/// else `otherwise`.
pub fn left_out_cells(s: &Setup, lib: &LibraryModel, reasons: &[(String, String)], otherwise: &str) -> Vec<(String, String)> {
    let corner = &lib.corner.name;
    let prefix = format!("{corner}: ");
    let mut out = Vec::new();
    for cp in &s.cells {
        let name = &cp.kit.name;
        if lib.cells.iter().any(|c| &c.name == name) {
            continue;
        }
        let why = match reasons.iter().rev().find(|(c, _)| c == name) {
            Some((_, why)) => why.strip_prefix(&prefix).unwrap_or(why).to_string(),
            None => match s.left_out.iter().find(|l| &l.cell == name && &l.corner == corner) {
                Some(l) => format!("listed in spec/left_out.toml: {}", l.error),
                None => otherwise.to_string(),
            },
        };
        out.push((name.clone(), why));
    }
    out
}

/// The file that the library `lib` of `corner` goes to. A library at a point that spec/left_out.toml
/// leaves out (Setup::left_out_at) goes to build/left_out, its comment gains the measured error,
/// and its delivered file from an earlier run is removed; any other library goes where it is
/// delivered, and its copy under build/left_out from an earlier run is removed. The folder is
/// made.
pub fn place_library(s: &Setup, root: &Path, corner: &SpecCorner, lib: &mut LibraryModel) -> Result<PathBuf> {
    let name = corner.name.clone();
    let delivered = plan::delivered_file(root, &name);
    let left_out = plan::left_out_file(root, &name);
    let (path, other) = match s.left_out_at(corner) {
        Some(l) => {
            let error = l.error.split_whitespace().collect::<Vec<_>>().join(" ");
            let whose = if l.name == name { String::new() } else { format!(" (as {}, at the same point)", l.name) };
            lib.comment = format!("{}; left out of the delivered libraries{whose}: {error}", lib.comment);
            (left_out, delivered)
        }
        None => (delivered, left_out),
    };
    match std::fs::remove_file(&other) {
        Err(e) if e.kind() != std::io::ErrorKind::NotFound => return Err(e).with_context(|| format!("cannot remove {}", other.display())),
        _ => {}
    }
    let dir = path.parent().context("a library file has no folder")?;
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make {}", dir.display()))?;
    Ok(path)
}

/// `vicorner write`: the library of `target` from the anchors in build/cache, with no
/// simulation.
pub fn write(root: &Path, target: &Target, extrapolate: bool) -> Result<()> {
    let s = plan::setup(root)?;
    let r = resolve(&s, target, extrapolate)?;
    let c = &r.corner;
    if r.flags.extrapolated {
        eprintln!("flag: {} is extrapolated (temperature {} C outside -40..125 C)", c.name, c.temp);
    }
    if !r.flags.outside_anchors.is_empty() {
        eprintln!(
            "flag: {} lies outside the anchors of {}: {} (written flagged outside_anchors, as --extrapolate asks)",
            c.name,
            r.process.process,
            r.flags.outside_anchors.join("; ")
        );
    }
    for line in crate::report::share_note(&crate::report::anchor_share(&s, &s.processes, &r.process, c, true)?) {
        eprintln!("{line}");
    }

    // anchors from the cache
    let exe = std::env::current_exe().context("cannot find vicorner's own executable")?;
    let version = ngspice_version(&exe, &root.join("build/runs/write"))?;
    let cache = Cache::open(&root.join("build/cache"))?;
    let values = anchor_values(&s, &cache, &version, &r.process)?;

    // fit, predict and write
    let (mut lib, excluded) = corner_model(&s, &r, &values)?;
    let left_out = left_out_cells(&s, &lib, &excluded, "not predicted");
    lib.comment = liberty::write::comment_with_left_out(&lib.comment, &left_out);
    let path = place_library(&s, root, c, &mut lib)?;
    if let Some(l) = s.left_out_at(c) {
        eprintln!("left out: the library of {} goes to {}, as spec/left_out.toml leaves out {}: {}", c.name, liberty::write::LEFT_OUT_DIR, l.name, l.error);
    }
    for (cell, why) in &left_out {
        eprintln!("left out: {cell}: {why}");
    }
    if !liberty::write::write_library_or_none(&lib, &path)? {
        bail!("no library of {} written: every cell is left out (listed above)", c.name);
    }
    eprintln!(
        "write: {} ({}, {} V, {} C): {} cells, flags: {} -> {}",
        c.name,
        c.process,
        c.vdd,
        c.temp,
        lib.cells.len(),
        model::flags_text(&r.flags),
        path.display()
    );

    // A library that lacks a cell is kept, as its comment names the cells it lacks, but the
    // command fails so that a script does not take it for a whole library.
    if !left_out.is_empty() {
        let names: Vec<&str> = left_out.iter().map(|(cell, _)| cell.as_str()).collect();
        bail!(
            "{} of {} cells left out of {}: {} (its comment names them)",
            left_out.len(),
            s.cells.len(),
            path.display(),
            names.join(", ")
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spec::anchor_name;

    fn point(process: &str, vdd: f64, temp: f64) -> Result<Target> {
        Target::from_args(None, Some(process.into()), Some(vdd), Some(temp), None)
    }

    fn error(r: Result<Target>) -> String {
        format!("{:#}", r.expect_err("accepted"))
    }

    /// A folder of made-up shipped libraries, each with a header holding `nom_voltage : v;`.
    fn libraries(supplies: &[(&str, &str)]) -> tempfile::TempDir {
        let d = tempfile::tempdir().unwrap();
        for (corner, v) in supplies {
            let text = format!("library (sg13g2_stdcell_{corner}) {{\n  delay_model : table_lookup;\n  nom_voltage : {v};\n  cell (sg13g2_inv_1) {{\n  }}\n}}\n");
            std::fs::write(d.path().join(format!("sg13g2_stdcell_{corner}.lib")), text).unwrap();
        }
        std::fs::write(d.path().join("README.txt"), "not a library\n").unwrap();
        d
    }

    #[test]
    fn the_rated_supply_is_the_span_of_the_shipped_libraries() {
        eprintln!("rated supply: least and greatest in both orders of the files");
        for order in [[("a_1p08V", "1.08"), ("b_1p65V", "1.65"), ("c_1p2V", "1.2")], [("a_1p65V", "1.65"), ("b_1p2V", "1.2"), ("c_1p08V", "1.08")]] {
            let d = libraries(&order);
            let r = rated_supply_in(d.path()).unwrap();
            assert_eq!((r.least, r.greatest), (1.08, 1.65));
            assert!(r.least_file.to_string_lossy().contains("1p08V") && r.greatest_file.to_string_lossy().contains("1p65V"), "{r:?}");
        }

        eprintln!("rated supply: each end inside, a case just past each end outside");
        let d = libraries(&[("slow", "1.08"), ("fast", "1.65")]);
        let r = rated_supply_in(d.path()).unwrap();
        for (vdd, inside) in [(1.08, true), (1.65, true), (1.2, true), (1.0799, false), (1.6501, false), (0.9, false), (1100.0, false)] {
            assert_eq!(r.holds(vdd), inside, "{vdd} V");
        }
        assert!(r.describe().starts_with("1.08..1.65 V (the kit states no rated operating supply for its core devices, so this is the span of nom_voltage over its shipped standard-cell libraries, "), "{}", r.describe());

        eprintln!("rated supply: a garbled nom_voltage fails with its file and line, a missing one with its file");
        let d = libraries(&[("slow", "1.08"), ("fast", "1.6x5")]);
        let e = format!("{:#}", rated_supply_in(d.path()).unwrap_err());
        assert!(e.contains("sg13g2_stdcell_fast.lib:3: nom_voltage is not a supply in V: nom_voltage : 1.6x5;"), "{e}");
        let d = libraries(&[("slow", "-1.08")]);
        assert!(format!("{:#}", rated_supply_in(d.path()).unwrap_err()).contains("sg13g2_stdcell_slow.lib:3:"));
        let d = libraries(&[("slow", "1.08")]);
        std::fs::write(d.path().join("sg13g2_stdcell_odd.lib"), "library (odd) {\n  cell (x) {\n  nom_voltage : 1.2;\n  }\n}\n").unwrap();
        let e = format!("{:#}", rated_supply_in(d.path()).unwrap_err());
        assert!(e.contains("sg13g2_stdcell_odd.lib: no nom_voltage in its header"), "{e}");

        eprintln!("rated supply: a folder with no library, and no folder");
        let d = libraries(&[]);
        assert!(format!("{:#}", rated_supply_in(d.path()).unwrap_err()).contains("holds no shipped library"));
        assert!(format!("{:#}", rated_supply_in(&d.path().join("nokit")).unwrap_err()).contains("cannot read the kit's standard-cell libraries"));
    }

    #[test]
    fn the_kit_of_this_machine_is_rated_for_1p08_to_1p65_volts() {
        let kit = crate::kit::Kit::locate().expect("PDK_ROOT must name the kit");
        let r = rated_supply(&kit).unwrap();
        eprintln!("rated supply of {}: {}", kit.root.display(), r.describe());
        assert_eq!((r.least, r.greatest), (1.08, 1.65));
        assert!(r.least_file.ends_with("sg13g2_stdcell_slow_1p08V_125C.lib") && r.greatest_file.ends_with("sg13g2_stdcell_fast_1p65V_m40C.lib"), "{r:?}");
    }

    #[test]
    fn each_cell_left_out_has_its_reason() {
        eprintln!("left out: a library of no cell at hot_lowsupply, reasons from the prediction, spec/left_out.toml and the fallback");
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut s = plan::setup(root).unwrap();
        let corner = s.limits.corners.iter().find(|c| c.name == "hot_lowsupply").unwrap().clone();
        let lib = model::library_model(&s, &corner, "test".into(), Vec::new());
        s.left_out.push(crate::spec::LeftOut { cell: "sg13g2_xor2_1".into(), corner: "hot_lowsupply".into(), error: "6.1 % at 2.5 ns".into() });
        let reasons = vec![
            ("sg13g2_o21ai_1".to_string(), "hot_lowsupply: first reason".to_string()),
            ("sg13g2_buf_8".to_string(), "fit failed".to_string()),
            ("sg13g2_o21ai_1".to_string(), "hot_lowsupply: sg13g2_o21ai_1 rise_transition not monotonic in load".to_string()),
        ];
        let got = left_out_cells(&s, &lib, &reasons, "not predicted");
        assert_eq!(got.len(), s.cells.len(), "{got:?}");
        let why = |cell: &str| got.iter().find(|(c, _)| c == cell).map(|(_, w)| w.as_str()).unwrap();
        assert_eq!(why("sg13g2_o21ai_1"), "sg13g2_o21ai_1 rise_transition not monotonic in load");
        assert_eq!(why("sg13g2_buf_8"), "fit failed");
        assert_eq!(why("sg13g2_xor2_1"), "listed in spec/left_out.toml: 6.1 % at 2.5 ns");
        assert_eq!(why("sg13g2_mux2_1"), "not predicted");
    }

    #[test]
    fn a_library_left_out_goes_to_build_left_out_and_its_stale_copy_goes() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut s = plan::setup(root).unwrap();
        s.left_out_corners = vec![crate::spec::LeftOutCorner { name: "cold_lowsupply".into(), error: "receivers-3 -11.10 %".into() }];
        let d = tempfile::tempdir().unwrap();
        let r = d.path();
        let corner = |name: &str, process: &str, vdd: f64, temp: f64| SpecCorner { name: name.into(), process: process.into(), vdd, temp };
        let touch = |f: &str| {
            std::fs::create_dir_all(r.join(f).parent().unwrap()).unwrap();
            std::fs::write(r.join(f), "stale\n").unwrap();
        };
        let rel = |p: PathBuf| p.strip_prefix(r).unwrap().to_path_buf();

        eprintln!("place: a left-out corner of the specification, with a stale delivered file from an earlier run");
        touch("build/lib/vicorner_sg13g2_cold_lowsupply.lib");
        let cold = corner("cold_lowsupply", "ss", 1.08, -40.0);
        let mut lib = model::library_model(&s, &cold, "vicorner test".into(), Vec::new());
        assert_eq!(rel(place_library(&s, r, &cold, &mut lib).unwrap()), PathBuf::from("build/left_out/vicorner_sg13g2_cold_lowsupply.lib"));
        assert_eq!(lib.comment, "vicorner test; left out of the delivered libraries: receivers-3 -11.10 %");
        assert!(!r.join("build/lib/vicorner_sg13g2_cold_lowsupply.lib").exists() && r.join("build/left_out").is_dir());

        eprintln!("place: the matrix corner and a point of `vicorner write` at the same supply and temperature");
        for (c, delivered) in [
            (corner("matrix_ss_1p08V_m40C", "ss", 1.08, -40.0), "build/lib/matrix/vicorner_sg13g2_matrix_ss_1p08V_m40C.lib"),
            (corner("ss_1p08V_m40C", "ss", 1.08, -40.0), "build/lib/vicorner_sg13g2_ss_1p08V_m40C.lib"),
        ] {
            touch(delivered);
            let mut lib = model::library_model(&s, &c, "vicorner test".into(), Vec::new());
            let got = rel(place_library(&s, r, &c, &mut lib).unwrap());
            assert_eq!(got, PathBuf::from(format!("build/left_out/vicorner_sg13g2_{}.lib", c.name)));
            assert_eq!(lib.comment, "vicorner test; left out of the delivered libraries (as cold_lowsupply, at the same point): receivers-3 -11.10 %");
            assert!(!r.join(delivered).exists(), "{delivered}");
        }

        eprintln!("place: another process at the same point, and a delivered corner whose copy under build/left_out is stale");
        touch("build/left_out/vicorner_sg13g2_typ_1p20V_25C.lib");
        for (c, want) in [
            (corner("tt_1p08V_m40C", "tt", 1.08, -40.0), "build/lib/vicorner_sg13g2_tt_1p08V_m40C.lib"),
            (corner("typ_1p20V_25C", "tt", 1.2, 25.0), "build/lib/vicorner_sg13g2_typ_1p20V_25C.lib"),
            (corner("matrix_ss_1p08V_0C", "ss", 1.08, 0.0), "build/lib/matrix/vicorner_sg13g2_matrix_ss_1p08V_0C.lib"),
        ] {
            let mut lib = model::library_model(&s, &c, "vicorner test".into(), Vec::new());
            assert_eq!(rel(place_library(&s, r, &c, &mut lib).unwrap()), PathBuf::from(want));
            assert_eq!(lib.comment, "vicorner test");
        }
        assert!(!r.join("build/left_out/vicorner_sg13g2_typ_1p20V_25C.lib").exists());
    }

    #[test]
    fn corner_names_follow_the_anchor_names() {
        eprintln!("corner names: as anchor_name without its prefix, more digits kept");
        for (v, t) in [(1.2, -40.0), (1.35, 55.0), (1.5, 150.0), (1.08, 0.0)] {
            assert_eq!(format!("anchor_{}", corner_name("tt", v, t)), anchor_name("tt", v, t));
        }
        assert_eq!(corner_name("tt", 1.27, -10.0), "tt_1p27V_m10C");
        assert_eq!(corner_name("tt", 1.199, 125.1), "tt_1p199V_125p1C");
        assert_eq!(corner_name("ss", 1.0, -40.1), "ss_1p00V_m40p1C");
        assert_eq!(corner_name("ff", 1.65, -0.0), "ff_1p65V_0C");
    }

    #[test]
    fn a_point_needs_every_part() {
        eprintln!("targets: a corner, a point, and each missing part");
        assert_eq!(Target::from_args(Some("typ_1p20V_25C".into()), None, None, None, None).unwrap(), Target::Named("typ_1p20V_25C".into()));
        assert_eq!(
            point("tt", 1.27, -10.0).unwrap(),
            Target::Point { process: "tt".into(), vdd: 1.27, temp: -10.0, name: None }
        );
        let named = Target::from_args(None, Some("tt".into()), Some(1.27), Some(-10.0), Some("cold-1".into())).unwrap();
        assert_eq!(named, Target::Point { process: "tt".into(), vdd: 1.27, temp: -10.0, name: Some("cold-1".into()) });

        let both = error(Target::from_args(Some("typ_1p20V_25C".into()), Some("tt".into()), None, None, None));
        assert!(both.contains("exclusive"), "{both}");
        let both = error(Target::from_args(Some("typ_1p20V_25C".into()), None, None, Some(25.0), None));
        assert!(both.contains("exclusive"), "{both}");
        assert!(error(Target::from_args(None, None, None, None, None)).contains("--corner NAME"));
        assert!(error(Target::from_args(None, None, None, None, Some("x".into()))).contains("--corner NAME"));

        let e = error(Target::from_args(None, Some("tt".into()), Some(1.2), None, None));
        assert_eq!(e, "--temp missing: a point needs --process, --vdd and --temp");
        let e = error(Target::from_args(None, None, Some(1.2), None, None));
        assert!(e.starts_with("--process and --temp missing"), "{e}");
    }

    #[test]
    fn each_value_is_checked_by_its_parser() {
        eprintln!("option values: corner, process, supply, temperature and name, each just past its limit");
        assert!(corner_arg(" ").unwrap_err().contains("--corner"));
        assert_eq!(corner_arg("typ_1p20V_25C").unwrap(), "typ_1p20V_25C");
        assert!(process_arg("nokit").unwrap_err().contains("--process nokit is not a process"));
        assert!(process_arg("TT").unwrap_err().contains("--process TT"));
        assert_eq!(process_arg("ss").unwrap(), "ss");
        for v in ["nan", "inf", "0", "-1.2"] {
            assert!(supply_arg(v).unwrap_err().contains("is not a supply"), "{v}");
        }
        assert_eq!(supply_arg("nan").unwrap_err(), "--vdd NaN is not a supply (a positive number of volts)");
        assert_eq!(supply_arg("1.2V").unwrap_err(), "invalid float literal");
        assert_eq!(supply_arg("1.08").unwrap(), 1.08);
        for t in ["nan", "-inf", "-273.2"] {
            assert!(temperature_arg(t).unwrap_err().contains("is not a temperature"), "{t}");
        }
        assert_eq!(temperature_arg("-273.15").unwrap(), -273.15);
        for n in ["", "a/b", "a b", "../x", "t.lib"] {
            assert!(name_arg(n).unwrap_err().contains("is not a corner name"), "{n}");
        }
        assert_eq!(name_arg("cold-1").unwrap(), "cold-1");
    }
}
