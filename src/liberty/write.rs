//! Liberty writer.
//!
//! Writes one [`LibraryModel`] as a Liberty library: header (units, thresholds and derate
//! copied from the kit's header; nom_process, nom_voltage, nom_temperature and
//! operating_conditions of the written corner), voltage_map, the kit's table templates, then
//! each cell with pg_pins, input pins, output pins and their `timing ()` groups. The header's
//! `comment` names each cell that the library leaves out, with the reason
//! ([`comment_with_left_out`]), so that a library read on its own says which cells it lacks.
//!
//! Numbers: every number is written with 6 significant digits, rounded to nearest
//! (Rust's `{:.5e}`), then spelled out in plain decimal notation without an exponent, with
//! trailing zeros and a trailing point removed: 0.0549079, 1.22114, -0.086, 0.000001,
//! 123457000. Zero (and negative zero) is written 0. The text of a number depends only on its
//! value, so output is deterministic.
//!
//! Refused (error naming library, cell, pin, arc and table): a table whose values do not
//! match its index sizes or with an empty index, a non-finite number anywhere, a transition
//! (rise_transition, fall_transition) entry that is not positive, a table template that the
//! header does not hold or whose index_1 and index_2 are not the table's (as written), and a
//! string holding a newline. Negative delays are written: they are
//! measurements.

use std::fmt::Write as _;
use std::io::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Result, anyhow, bail};

use super::{ArcModel, CellModel, Direction, LibraryModel, PinModel, Table};

/// A number as written in Liberty: 6 significant digits, plain decimal, no exponent.
pub fn fmt_num(x: f64) -> String {
    if x == 0.0 {
        return "0".to_string();
    }
    let e = format!("{:.5e}", x);
    let (mant, exp) = e.split_once('e').expect("{:e} has an exponent");
    let exp: i32 = exp.parse().expect("{:e} exponent is an integer");
    let (neg, mant) = match mant.strip_prefix('-') {
        Some(m) => (true, m),
        None => (false, mant),
    };
    let digits: String = mant.chars().filter(|c| c.is_ascii_digit()).collect();
    // value = 0.d1d2...d6 * 10^(exp+1); point position after `point` digits
    let point = exp + 1;
    let mut s = String::new();
    if point <= 0 {
        s.push_str("0.");
        for _ in 0..(-point) {
            s.push('0');
        }
        s.push_str(&digits);
    } else if point as usize >= digits.len() {
        s.push_str(&digits);
        for _ in 0..(point as usize - digits.len()) {
            s.push('0');
        }
    } else {
        s.push_str(&digits[..point as usize]);
        s.push('.');
        s.push_str(&digits[point as usize..]);
    }
    if s.contains('.') {
        let t = s.trim_end_matches('0').trim_end_matches('.');
        s = t.to_string();
    }
    if neg { format!("-{s}") } else { s }
}

/// A Liberty quoted string: `"` and `\` escaped with `\`; a newline is refused.
fn quote(s: &str, whose: &str) -> Result<String> {
    if s.contains('\n') || s.contains('\r') {
        bail!("{whose}: string holds a newline: {s:?}");
    }
    Ok(format!(
        "\"{}\"",
        s.replace('\\', "\\\\").replace('"', "\\\"")
    ))
}

fn num(x: f64, whose: &str) -> Result<String> {
    if !x.is_finite() {
        bail!("{whose}: number {x} is not finite");
    }
    Ok(fmt_num(x))
}

fn list(v: &[f64], whose: &str) -> Result<String> {
    let mut parts = Vec::with_capacity(v.len());
    for &x in v {
        parts.push(num(x, whose)?);
    }
    Ok(parts.join(", "))
}

fn table(
    out: &mut String,
    kind: &str,
    template: &str,
    t: &Table,
    transition: bool,
    whose: &str,
) -> Result<()> {
    let w = format!("{whose}: {kind}");
    if t.index_1.is_empty() || t.index_2.is_empty() {
        bail!(
            "{w}: empty index ({} x {} points)",
            t.index_1.len(),
            t.index_2.len()
        );
    }
    if t.values.len() != t.index_1.len() {
        bail!(
            "{w}: {} rows of values for {} index_1 points",
            t.values.len(),
            t.index_1.len()
        );
    }
    for (k, row) in t.values.iter().enumerate() {
        if row.len() != t.index_2.len() {
            bail!(
                "{w}: values row {} has {} entries for {} index_2 points",
                k + 1,
                row.len(),
                t.index_2.len()
            );
        }
        // non-finite entries are refused when written, below
        if transition && let Some(x) = row.iter().find(|x| x.is_finite() && **x <= 0.0) {
            bail!("{w}: transition {x} ns in row {} is not positive", k + 1);
        }
    }
    let ind = "        ";
    writeln!(out, "{ind}{kind} ({template}) {{").unwrap();
    writeln!(
        out,
        "{ind}  index_1 (\"{}\");",
        list(&t.index_1, &format!("{w}: index_1"))?
    )
    .unwrap();
    writeln!(
        out,
        "{ind}  index_2 (\"{}\");",
        list(&t.index_2, &format!("{w}: index_2"))?
    )
    .unwrap();
    writeln!(out, "{ind}  values ( \\").unwrap();
    for (k, row) in t.values.iter().enumerate() {
        let sep = if k + 1 < t.values.len() {
            ", \\"
        } else {
            " \\"
        };
        let r = list(row, &format!("{w}: values row {}", k + 1))?;
        writeln!(out, "{ind}    \"{r}\"{sep}").unwrap();
    }
    writeln!(out, "{ind}  );").unwrap();
    writeln!(out, "{ind}}}").unwrap();
    Ok(())
}

fn arc(out: &mut String, lib: &LibraryModel, a: &ArcModel, whose: &str) -> Result<()> {
    let w = format!("{whose}: timing related_pin {}", a.related_pin);
    let Some(tp) = lib.header.templates.iter().find(|t| t.name == a.template) else {
        bail!(
            "{w}: template {} is not among the header's templates",
            a.template
        );
    };
    writeln!(out, "      timing () {{").unwrap();
    writeln!(out, "        related_pin : {};", quote(&a.related_pin, &w)?).unwrap();
    writeln!(out, "        timing_sense : {};", a.timing_sense.liberty()).unwrap();
    writeln!(out, "        timing_type : {};", a.timing_type).unwrap();
    if let Some(s) = &a.when {
        writeln!(out, "        when : {};", quote(s, &w)?).unwrap();
    }
    if let Some(s) = &a.sdf_cond {
        writeln!(out, "        sdf_cond : {};", quote(s, &w)?).unwrap();
    }
    table(out, "cell_rise", &a.template, &a.cell_rise, false, &w)?;
    table(
        out,
        "rise_transition",
        &a.template,
        &a.rise_transition,
        true,
        &w,
    )?;
    table(out, "cell_fall", &a.template, &a.cell_fall, false, &w)?;
    table(
        out,
        "fall_transition",
        &a.template,
        &a.fall_transition,
        true,
        &w,
    )?;
    for (kind, t) in [
        ("cell_rise", &a.cell_rise),
        ("rise_transition", &a.rise_transition),
        ("cell_fall", &a.cell_fall),
        ("fall_transition", &a.fall_transition),
    ] {
        let same = |x: &[f64], y: &[f64]| {
            x.len() == y.len() && x.iter().zip(y).all(|(p, q)| fmt_num(*p) == fmt_num(*q))
        };
        if !same(&t.index_1, &tp.index_1)
            || !tp.index_2.as_deref().is_some_and(|i2| same(&t.index_2, i2))
        {
            bail!(
                "{w}: {kind}: grid of {} by {} points is not that of its template {}",
                t.index_1.len(),
                t.index_2.len(),
                a.template
            );
        }
    }
    writeln!(out, "      }}").unwrap();
    Ok(())
}

fn opt_num(out: &mut String, name: &str, v: Option<f64>, whose: &str) -> Result<()> {
    if let Some(x) = v {
        writeln!(
            out,
            "      {name} : {};",
            num(x, &format!("{whose}: {name}"))?
        )
        .unwrap();
    }
    Ok(())
}

fn pin(out: &mut String, lib: &LibraryModel, p: &PinModel, whose: &str) -> Result<()> {
    let w = format!("{whose}: pin {}", p.name);
    writeln!(out, "    pin ({}) {{", p.name).unwrap();
    let dir = match p.direction {
        Direction::Input => "input",
        Direction::Output => "output",
    };
    writeln!(out, "      direction : {dir};").unwrap();
    writeln!(out, "      related_power_pin : VDD;").unwrap();
    writeln!(out, "      related_ground_pin : VSS;").unwrap();
    match p.direction {
        Direction::Input => {
            opt_num(out, "capacitance", p.capacitance, &w)?;
            opt_num(out, "rise_capacitance", p.rise_capacitance, &w)?;
            opt_num(out, "fall_capacitance", p.fall_capacitance, &w)?;
        }
        Direction::Output => {
            if let Some(f) = &p.function {
                writeln!(out, "      function : {};", quote(f, &w)?).unwrap();
            }
            opt_num(out, "max_capacitance", p.max_capacitance, &w)?;
        }
    }
    for a in &p.timings {
        arc(out, lib, a, &w)?;
    }
    writeln!(out, "    }}").unwrap();
    Ok(())
}

fn cell(out: &mut String, lib: &LibraryModel, c: &CellModel, whose: &str) -> Result<()> {
    let w = format!("{whose}: cell {}", c.name);
    writeln!(out, "  cell ({}) {{", c.name).unwrap();
    writeln!(out, "    area : {};", num(c.area, &format!("{w}: area"))?).unwrap();
    writeln!(out, "    pg_pin (VDD) {{").unwrap();
    writeln!(out, "      pg_type : primary_power;").unwrap();
    writeln!(out, "      voltage_name : VDD;").unwrap();
    writeln!(out, "    }}").unwrap();
    writeln!(out, "    pg_pin (VSS) {{").unwrap();
    writeln!(out, "      pg_type : primary_ground;").unwrap();
    writeln!(out, "      voltage_name : VSS;").unwrap();
    writeln!(out, "    }}").unwrap();
    for dir in [Direction::Input, Direction::Output] {
        for p in c.pins.iter().filter(|p| p.direction == dir) {
            pin(out, lib, p, &w)?;
        }
    }
    writeln!(out, "  }}").unwrap();
    Ok(())
}

/// `comment` followed by the cells left out of the library, each with its reason on one line:
/// `...; left out: sg13g2_o21ai_1 (reason), ...`. With no cell left out, `comment` as it is.
pub fn comment_with_left_out(comment: &str, left_out: &[(String, String)]) -> String {
    if left_out.is_empty() {
        return comment.to_string();
    }
    let cells: Vec<String> = left_out
        .iter()
        .map(|(cell, why)| format!("{cell} ({})", why.split_whitespace().collect::<Vec<_>>().join(" ")))
        .collect();
    format!("{comment}; left out: {}", cells.join(", "))
}

/// The Liberty text of `lib`, or the first reason it cannot be written (see module doc).
pub fn write_library(lib: &LibraryModel) -> Result<String> {
    let w = format!("library {}", lib.name);
    if lib.cells.is_empty() {
        bail!("{w}: no cell; a library with no cell is not written");
    }
    let h = &lib.header;
    let th = &h.thresholds;
    let c = &lib.corner;
    let mut o = String::new();
    writeln!(o, "library ({}) {{", lib.name).unwrap();
    writeln!(
        o,
        "  comment : {};",
        quote(&lib.comment, &format!("{w}: comment"))?
    )
    .unwrap();
    writeln!(o, "  delay_model : table_lookup;").unwrap();
    writeln!(o, "  time_unit : {};", quote(&h.time_unit, &w)?).unwrap();
    writeln!(o, "  voltage_unit : {};", quote(&h.voltage_unit, &w)?).unwrap();
    writeln!(o, "  current_unit : {};", quote(&h.current_unit, &w)?).unwrap();
    writeln!(
        o,
        "  pulling_resistance_unit : {};",
        quote(&h.pulling_resistance_unit, &w)?
    )
    .unwrap();
    writeln!(
        o,
        "  leakage_power_unit : {};",
        quote(&h.leakage_power_unit, &w)?
    )
    .unwrap();
    writeln!(
        o,
        "  capacitive_load_unit ({},{});",
        num(
            h.capacitive_load_unit.0,
            &format!("{w}: capacitive_load_unit")
        )?,
        h.capacitive_load_unit.1
    )
    .unwrap();
    let ths = [
        ("input_threshold_pct_rise", th.input_threshold_pct_rise),
        ("input_threshold_pct_fall", th.input_threshold_pct_fall),
        ("output_threshold_pct_rise", th.output_threshold_pct_rise),
        ("output_threshold_pct_fall", th.output_threshold_pct_fall),
        (
            "slew_lower_threshold_pct_rise",
            th.slew_lower_threshold_pct_rise,
        ),
        (
            "slew_upper_threshold_pct_rise",
            th.slew_upper_threshold_pct_rise,
        ),
        (
            "slew_lower_threshold_pct_fall",
            th.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct_fall",
            th.slew_upper_threshold_pct_fall,
        ),
        ("slew_derate_from_library", th.slew_derate_from_library),
    ];
    for (name, v) in ths {
        writeln!(o, "  {name} : {};", num(v, &format!("{w}: {name}"))?).unwrap();
    }
    let p = num(c.nom_process, &format!("{w}: corner process"))?;
    let v = num(c.voltage, &format!("{w}: corner voltage"))?;
    let t = num(c.temperature, &format!("{w}: corner temperature"))?;
    writeln!(o, "  nom_process : {p};").unwrap();
    writeln!(o, "  nom_voltage : {v};").unwrap();
    writeln!(o, "  nom_temperature : {t};").unwrap();
    writeln!(o, "  operating_conditions ({}) {{", c.name).unwrap();
    writeln!(o, "    process : {p};").unwrap();
    writeln!(o, "    temperature : {t};").unwrap();
    writeln!(o, "    voltage : {v};").unwrap();
    writeln!(o, "  }}").unwrap();
    writeln!(o, "  default_operating_conditions : {};", c.name).unwrap();
    writeln!(o, "  voltage_map (VDD, {v});").unwrap();
    writeln!(o, "  voltage_map (VSS, 0);").unwrap();
    for tp in &h.templates {
        let tw = format!("{w}: {} {}", tp.group, tp.name);
        writeln!(o, "  {} ({}) {{", tp.group, tp.name).unwrap();
        writeln!(o, "    variable_1 : {};", tp.variable_1).unwrap();
        if let Some(v2) = &tp.variable_2 {
            writeln!(o, "    variable_2 : {v2};").unwrap();
        }
        writeln!(o, "    index_1 (\"{}\");", list(&tp.index_1, &tw)?).unwrap();
        if let Some(i2) = &tp.index_2 {
            writeln!(o, "    index_2 (\"{}\");", list(i2, &tw)?).unwrap();
        }
        writeln!(o, "  }}").unwrap();
    }
    for cm in &lib.cells {
        cell(&mut o, lib, cm, &w)?;
    }
    writeln!(o, "}}").unwrap();
    Ok(o)
}

/// Folder, under the project's root, of the libraries that spec/left_out.toml leaves out: they
/// serve the project's own checks and are never delivered.
pub const LEFT_OUT_DIR: &str = "build/left_out";

/// Folder of the corner libraries under the project's root.
pub fn library_dir(root: &Path) -> PathBuf {
    root.join("build/lib")
}

/// Name of a corner's library, e.g. vicorner_sg13g2_hot_lowsupply.
pub fn library_name(corner: &str) -> String {
    format!("vicorner_sg13g2_{corner}")
}

/// File of a corner's library in `dir` (library_dir, or the folder of the matrix libraries).
pub fn library_path(dir: &Path, corner: &str) -> PathBuf {
    dir.join(format!("{}.lib", library_name(corner)))
}

/// Writes `lib` to `path` through a temporary file in the same folder, renamed into place.
pub fn write_library_file(lib: &LibraryModel, path: &Path) -> Result<()> {
    let text = write_library(lib).map_err(|e| anyhow!("{}: not written: {e:#}", path.display()))?;
    let dir = match path.parent() {
        Some(d) if !d.as_os_str().is_empty() => d.to_path_buf(),
        _ => std::path::PathBuf::from("."),
    };
    let fname = path
        .file_name()
        .ok_or_else(|| anyhow!("{}: not a file path", path.display()))?
        .to_string_lossy()
        .to_string();
    let tmp = dir.join(format!(".{fname}.tmp{}", std::process::id()));
    let res = (|| -> Result<()> {
        let mut f = std::fs::File::create(&tmp)
            .map_err(|e| anyhow!("{}: cannot create: {e}", tmp.display()))?;
        f.write_all(text.as_bytes())
            .map_err(|e| anyhow!("{}: cannot write: {e}", tmp.display()))?;
        f.sync_all()
            .map_err(|e| anyhow!("{}: cannot sync: {e}", tmp.display()))?;
        std::fs::rename(&tmp, path).map_err(|e| {
            anyhow!(
                "{}: cannot rename to {}: {e}",
                tmp.display(),
                path.display()
            )
        })?;
        Ok(())
    })();
    if res.is_err() {
        let _ = std::fs::remove_file(&tmp);
    }
    res
}

/// Writes `lib` to `path`, or, when it holds no cell, writes nothing and removes an earlier
/// file at `path`, so that a flow reading the folder finds no library of that corner. Returns
/// whether the library was written.
pub fn write_library_or_none(lib: &LibraryModel, path: &Path) -> Result<bool> {
    if !lib.cells.is_empty() {
        write_library_file(lib, path)?;
        return Ok(true);
    }
    if path.exists() {
        std::fs::remove_file(path).map_err(|e| anyhow!("{}: cannot remove the earlier library: {e}", path.display()))?;
        eprintln!("not written: {} holds no cell; the earlier file there was removed", path.display());
    } else {
        eprintln!("not written: {} holds no cell", path.display());
    }
    Ok(false)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::read::{parse_liberty, read_library};
    use crate::liberty::{CornerInfo, Header, Template, TimingSense};
    use std::process::Command;

    fn header() -> Header {
        Header {
            name: "small_test".to_string(),
            time_unit: "1ns".to_string(),
            voltage_unit: "1V".to_string(),
            current_unit: "1uA".to_string(),
            pulling_resistance_unit: "1kohm".to_string(),
            leakage_power_unit: "1pW".to_string(),
            capacitive_load_unit: (1.0, "pf".to_string()),
            thresholds: crate::measure::tests_thresholds(),
            templates: vec![
                Template {
                    name: "DELAY_3x2".to_string(),
                    group: "lu_table_template".to_string(),
                    variable_1: "input_net_transition".to_string(),
                    variable_2: Some("total_output_net_capacitance".to_string()),
                    index_1: vec![0.01, 0.1, 1.0],
                    index_2: Some(vec![0.001, 0.2]),
                },
                Template {
                    name: "DELAY_4x2".to_string(),
                    group: "lu_table_template".to_string(),
                    variable_1: "input_net_transition".to_string(),
                    variable_2: Some("total_output_net_capacitance".to_string()),
                    index_1: vec![0.01, 0.05, 0.1, 1.0],
                    index_2: Some(vec![0.001, 0.2]),
                },
                Template {
                    name: "DELAY_3x3".to_string(),
                    group: "lu_table_template".to_string(),
                    variable_1: "input_net_transition".to_string(),
                    variable_2: Some("total_output_net_capacitance".to_string()),
                    index_1: vec![0.01, 0.1, 1.0],
                    index_2: Some(vec![0.001, 0.1, 0.3]),
                },
                Template {
                    name: "POWER_3".to_string(),
                    group: "power_lut_template".to_string(),
                    variable_1: "input_transition_time".to_string(),
                    variable_2: None,
                    index_1: vec![0.01, 0.1, 1.0],
                    index_2: None,
                },
            ],
            nom_voltage: 1.2,
            nom_temperature: 25.0,
        }
    }

    /// A made-up table over `i1` x `i2`: base + 0.1*i + 0.01*j, in ns.
    fn table(i1: &[f64], i2: &[f64], base: f64) -> Table {
        Table {
            index_1: i1.to_vec(),
            index_2: i2.to_vec(),
            values: (0..i1.len())
                .map(|i| {
                    (0..i2.len())
                        .map(|j| base + 0.1 * i as f64 + 0.0123456789 * j as f64)
                        .collect()
                })
                .collect(),
        }
    }

    fn arc(
        related: &str,
        sense: TimingSense,
        when: Option<&str>,
        i1: &[f64],
        i2: &[f64],
    ) -> ArcModel {
        ArcModel {
            related_pin: related.to_string(),
            timing_type: "combinational".to_string(),
            timing_sense: sense,
            when: when.map(str::to_string),
            sdf_cond: when.map(|w| format!("{w} == 1'b1")),
            template: format!("DELAY_{}x{}", i1.len(), i2.len()),
            cell_rise: table(i1, i2, 0.0211111111),
            rise_transition: table(i1, i2, 0.015),
            cell_fall: table(i1, i2, 0.0189999),
            fall_transition: table(i1, i2, 0.0123),
        }
    }

    fn input(name: &str) -> PinModel {
        PinModel {
            name: name.to_string(),
            direction: Direction::Input,
            function: None,
            capacitance: Some(0.00222256),
            rise_capacitance: Some(0.00225252),
            fall_capacitance: Some(0.00219259),
            max_capacitance: None,
            timings: vec![],
        }
    }

    fn model() -> LibraryModel {
        let i1 = [0.01, 0.05, 0.1, 1.0];
        let i2 = [0.001, 0.2];
        let mut inv_arc = arc("A", TimingSense::NegativeUnate, None, &i1, &i2);
        inv_arc.cell_fall.values[0][0] = -0.0860000001;
        let inv = CellModel {
            name: "inv_t".to_string(),
            area: 3.6288,
            pins: vec![
                PinModel {
                    name: "Y".to_string(),
                    direction: Direction::Output,
                    function: Some("!A".to_string()),
                    capacitance: None,
                    rise_capacitance: None,
                    fall_capacitance: None,
                    max_capacitance: Some(0.2),
                    timings: vec![inv_arc],
                },
                input("A"),
            ],
        };
        let and2 = CellModel {
            name: "and2_t".to_string(),
            area: 7.2576,
            pins: vec![
                input("A"),
                input("B"),
                PinModel {
                    name: "X".to_string(),
                    direction: Direction::Output,
                    function: Some("(A*B)".to_string()),
                    capacitance: None,
                    rise_capacitance: None,
                    fall_capacitance: None,
                    max_capacitance: Some(0.3),
                    timings: vec![
                        arc(
                            "A",
                            TimingSense::PositiveUnate,
                            Some("B"),
                            &[0.01, 0.1, 1.0],
                            &[0.001, 0.2],
                        ),
                        arc(
                            "B",
                            TimingSense::PositiveUnate,
                            None,
                            &[0.01, 0.1, 1.0],
                            &[0.001, 0.1, 0.3],
                        ),
                    ],
                },
            ],
        };
        LibraryModel {
            name: "vicorner_test_fast_1p35V_m40C".to_string(),
            comment: "vicorner test \"made-up\" numbers".to_string(),
            header: header(),
            corner: CornerInfo {
                name: "fast_1p35V_m40C".to_string(),
                nom_process: 1.0,
                voltage: 1.35,
                temperature: -40.0,
            },
            cells: vec![inv, and2],
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 5e-6 * a.abs().max(b.abs())
    }

    fn tables_close(a: &Table, b: &Table) {
        assert_eq!(a.index_1.len(), b.index_1.len());
        assert_eq!(a.index_2.len(), b.index_2.len());
        for (x, y) in a
            .index_1
            .iter()
            .zip(&b.index_1)
            .chain(a.index_2.iter().zip(&b.index_2))
        {
            assert!(close(*x, *y), "{x} {y}");
        }
        for (ra, rb) in a.values.iter().zip(&b.values) {
            assert_eq!(ra.len(), rb.len());
            for (x, y) in ra.iter().zip(rb) {
                assert!(close(*x, *y), "{x} {y}");
            }
        }
    }

    #[test]
    fn number_format() {
        for (x, s) in [
            (0.0549079, "0.0549079"),
            (1.22114, "1.22114"),
            (-0.0860000, "-0.086"),
            (-0.0860000001, "-0.086"),
            (0.0, "0"),
            (-0.0, "0"),
            (1.0, "1"),
            (25.0, "25"),
            (-40.0, "-40"),
            (0.1 + 0.2, "0.3"),
            (2.5074, "2.5074"),
            (1.0e-9, "0.000000001"),
            (-2.7158e-05, "-0.000027158"),
            (123456789.0, "123457000"),
            (1.27008e6, "1270080"),
            (9.9999996, "10"),
            (9.9999949, "9.99999"),
            (0.012345651, "0.0123457"),
            (0.012345649, "0.0123456"),
            (1.0 / 3.0, "0.333333"),
        ] {
            assert_eq!(fmt_num(x), s, "{x:e}");
            assert!(!fmt_num(x).contains('e'));
        }
    }

    #[test]
    fn round_trip() {
        let m = model();
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("rt.lib");
        write_library_file(&m, &path).unwrap();
        let names: Vec<&str> = m.cells.iter().map(|c| c.name.as_str()).collect();
        let k = read_library(&path, &names).unwrap();
        let mut h = m.header.clone();
        h.name = m.name.clone();
        h.nom_voltage = 1.35;
        h.nom_temperature = -40.0;
        assert_eq!(k.header, h);
        for (c, kc) in m.cells.iter().zip(&k.cells) {
            assert_eq!(c.name, kc.name);
            assert!(close(c.area, kc.area));
            // inputs first, then outputs
            let want: Vec<&PinModel> = c
                .pins
                .iter()
                .filter(|p| p.direction == Direction::Input)
                .chain(c.pins.iter().filter(|p| p.direction == Direction::Output))
                .collect();
            assert_eq!(want.len(), kc.pins.len());
            for (p, kp) in want.iter().zip(&kc.pins) {
                assert_eq!(
                    (&p.name, p.direction, &p.function),
                    (&kp.name, kp.direction, &kp.function)
                );
                assert_eq!(p.capacitance.is_some(), kp.capacitance.is_some());
                if let (Some(a), Some(b)) = (p.capacitance, kp.capacitance) {
                    assert!(close(a, b));
                }
                assert_eq!(p.timings.len(), kp.timings.len());
                for (a, ka) in p.timings.iter().zip(&kp.timings) {
                    assert_eq!(a.related_pin, ka.related_pin);
                    assert_eq!(Some(a.timing_sense), ka.timing_sense);
                    assert_eq!(Some(&a.timing_type), ka.timing_type.as_ref());
                    assert_eq!(a.when, ka.when);
                    assert_eq!(a.sdf_cond, ka.sdf_cond);
                    assert_eq!(a.template, ka.template);
                    tables_close(&a.cell_rise, ka.cell_rise.as_ref().unwrap());
                    tables_close(&a.rise_transition, ka.rise_transition.as_ref().unwrap());
                    tables_close(&a.cell_fall, ka.cell_fall.as_ref().unwrap());
                    tables_close(&a.fall_transition, ka.fall_transition.as_ref().unwrap());
                }
            }
        }
        let neg = kc_cell_fall(&k.cells[0]);
        assert_eq!(neg, -0.086);
        // comment with quotes comes back as written
        let text = std::fs::read_to_string(&path).unwrap();
        let g = parse_liberty(&text).unwrap();
        assert_eq!(g.simple("comment"), Some(m.comment.as_str()));
        // no temporary left beside the file
        assert_eq!(std::fs::read_dir(dir.path()).unwrap().count(), 1);
    }

    fn kc_cell_fall(c: &crate::liberty::KitCell) -> f64 {
        let y = c.pins.iter().find(|p| p.name == "Y").unwrap();
        y.timings[0].cell_fall.as_ref().unwrap().values[0][0]
    }

    #[test]
    fn order_and_corner_values() {
        let t = write_library(&model()).unwrap();
        assert!(t.contains("  nom_voltage : 1.35;\n"), "{t}");
        assert!(!t.contains("1.2;"), "the header's nom_voltage written");
        assert!(t.contains("  nom_temperature : -40;\n"));
        assert!(t.contains("  nom_process : 1;\n"));
        assert!(t.contains("operating_conditions (fast_1p35V_m40C) {\n    process : 1;\n    temperature : -40;\n    voltage : 1.35;\n  }"));
        assert!(t.contains("default_operating_conditions : fast_1p35V_m40C;"));
        assert!(t.contains("voltage_map (VDD, 1.35);\n  voltage_map (VSS, 0);"));
        assert!(t.contains("power_lut_template (POWER_3) {"));
        let at = |s: &str| t.find(s).unwrap_or_else(|| panic!("{s} missing"));
        let keys = [
            "library (vicorner_test_fast_1p35V_m40C) {",
            "comment : \"vicorner test \\\"made-up\\\" numbers\";",
            "delay_model : table_lookup;",
            "time_unit : \"1ns\";",
            "capacitive_load_unit (1,pf);",
            "input_threshold_pct_rise : 50;",
            "slew_derate_from_library : 1;",
            "nom_process",
            "operating_conditions",
            "voltage_map (VDD",
            "lu_table_template (DELAY_3x2)",
            "cell (inv_t)",
            "pg_pin (VDD)",
            "pg_pin (VSS)",
            "pin (A)",
            "pin (Y)",
            "cell (and2_t)",
        ];
        for w in keys.windows(2) {
            assert!(at(w[0]) < at(w[1]), "{} not before {}", w[0], w[1]);
        }
        let cr = at("cell_rise (DELAY_3x2)");
        let rt = at("rise_transition (DELAY_3x2)");
        let cf = at("cell_fall (DELAY_3x2)");
        let ft = at("fall_transition (DELAY_3x2)");
        assert!(cr < rt && rt < cf && cf < ft);
        assert!(t.contains("when : \"B\";\n        sdf_cond : \"B == 1'b1\";"));
        assert_eq!(
            t.matches("when :").count(),
            1,
            "when written only where Some"
        );
        assert!(t.contains("values ( \\\n            \"-0.086, "));
    }

    fn refused(m: &LibraryModel, what: &str) {
        let e = format!("{:#}", write_library(m).unwrap_err());
        assert!(e.contains(what), "{e}");
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("refused.lib");
        let e = format!("{:#}", write_library_file(m, &path).unwrap_err());
        assert!(e.contains("refused.lib") && e.contains(what), "{e}");
        assert_eq!(
            std::fs::read_dir(dir.path()).unwrap().count(),
            0,
            "a file was left"
        );
    }

    #[test]
    fn a_library_with_no_cell_is_not_written_and_an_earlier_one_goes() {
        let mut m = model();
        m.cells.clear();
        println!("liberty: a library with no cell is refused by the writer");
        refused(&m, "no cell");
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("none.lib");
        println!("liberty: write_library_or_none writes nothing and removes an earlier file");
        write_library_file(&model(), &path).unwrap();
        assert!(!write_library_or_none(&m, &path).unwrap());
        assert!(!path.exists());
        assert!(!write_library_or_none(&m, &path).unwrap());
        println!("liberty: a library with a cell is written");
        assert!(write_library_or_none(&model(), &path).unwrap());
        assert!(path.is_file());
    }

    fn inv_arc(m: &mut LibraryModel) -> &mut ArcModel {
        m.cells[0].pins[0].timings.get_mut(0).unwrap()
    }

    #[test]
    fn non_finite_refused() {
        let mut m = model();
        inv_arc(&mut m).cell_rise.values[1][1] = f64::NAN;
        refused(&m, "not finite");
        let mut m = model();
        inv_arc(&mut m).cell_fall.index_2[0] = f64::INFINITY;
        refused(&m, "not finite");
        let mut m = model();
        m.cells[1].pins[0].capacitance = Some(f64::NAN);
        refused(&m, "capacitance");
        let mut m = model();
        m.corner.voltage = f64::NAN;
        refused(&m, "voltage");
    }

    #[test]
    fn transition_not_positive_refused() {
        for (x, ok) in [(0.0, false), (-1e-9, false), (1e-9, true)] {
            for rise in [true, false] {
                let mut m = model();
                let a = inv_arc(&mut m);
                let t = if rise {
                    &mut a.rise_transition
                } else {
                    &mut a.fall_transition
                };
                t.values[2][1] = x;
                if ok {
                    write_library(&m).unwrap();
                } else {
                    let kind = if rise {
                        "rise_transition"
                    } else {
                        "fall_transition"
                    };
                    refused(&m, kind);
                    refused(&m, "cell inv_t: pin Y: timing related_pin A");
                }
            }
        }
        // negative delays are measurements and are written
        let mut m = model();
        inv_arc(&mut m).cell_rise.values[0][0] = -0.001;
        assert!(write_library(&m).unwrap().contains("\"-0.001, "));
    }

    #[test]
    fn table_size_mismatch_refused() {
        let mut m = model();
        inv_arc(&mut m).cell_rise.values.pop();
        refused(&m, "3 rows of values for 4 index_1 points");
        let mut m = model();
        inv_arc(&mut m).cell_fall.values.push(vec![0.1, 0.2]);
        refused(&m, "5 rows of values for 4 index_1 points");
        let mut m = model();
        inv_arc(&mut m).fall_transition.values[3].pop();
        refused(&m, "values row 4 has 1 entries for 2 index_2 points");
        let mut m = model();
        inv_arc(&mut m).rise_transition.values[0].push(0.5);
        refused(&m, "values row 1 has 3 entries for 2 index_2 points");
        let mut m = model();
        let a = inv_arc(&mut m);
        a.cell_rise.index_2.clear();
        a.cell_rise.values = vec![vec![]; 4];
        refused(&m, "empty index");
    }

    #[test]
    fn grid_other_than_the_template_refused() {
        eprintln!("writer: a table on another grid than its template's");
        let mut m = model();
        inv_arc(&mut m).template = "DELAY_3x2".to_string();
        refused(
            &m,
            "cell_rise: grid of 4 by 2 points is not that of its template DELAY_3x2",
        );
        let mut m = model();
        let a = inv_arc(&mut m);
        a.fall_transition.index_2[1] = 0.3;
        refused(
            &m,
            "fall_transition: grid of 4 by 2 points is not that of its template DELAY_4x2",
        );
        let mut m = model();
        inv_arc(&mut m).rise_transition.index_1[1] = 0.05000001;
        write_library(&m).unwrap();
        inv_arc(&mut m).rise_transition.index_1[1] = 0.0500001;
        refused(&m, "rise_transition: grid of 4 by 2");
    }

    #[test]
    fn unknown_template_and_newline_refused() {
        let mut m = model();
        inv_arc(&mut m).template = "DELAY_9x9".to_string();
        refused(&m, "DELAY_9x9");
        let mut m = model();
        m.comment = "two\nlines".to_string();
        refused(&m, "newline");
    }

    #[test]
    fn comment_names_the_cells_left_out() {
        println!("comment: none left out, then two cells, one reason on two lines");
        assert_eq!(comment_with_left_out("vicorner test; flags: none", &[]), "vicorner test; flags: none");
        let left_out = vec![
            ("sg13g2_mux2_1".to_string(), "fall_transition not monotonic in load".to_string()),
            ("sg13g2_o21ai_1".to_string(), "fit failed:\n  singular \"matrix\"".to_string()),
        ];
        let mut m = model();
        m.comment = comment_with_left_out("vicorner test; flags: none", &left_out);
        let text = write_library(&m).unwrap();
        let line = text.lines().nth(1).unwrap();
        println!("{line}");
        assert_eq!(
            line,
            "  comment : \"vicorner test; flags: none; left out: sg13g2_mux2_1 (fall_transition not monotonic in load), sg13g2_o21ai_1 (fit failed: singular \\\"matrix\\\")\";"
        );
        let g = parse_liberty(&text).unwrap();
        assert_eq!(g.simple("comment"), Some(m.comment.as_str()));
    }

    fn written() -> (tempfile::TempDir, std::path::PathBuf) {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("tool_check.lib");
        write_library_file(&model(), &path).unwrap();
        (dir, path)
    }

    fn on_path(tool: &str) -> bool {
        std::env::var_os("PATH")
            .map(|p| std::env::split_paths(&p).any(|d| d.join(tool).is_file()))
            .unwrap_or(false)
    }

    /// OpenSTA `read_liberty` of the written file: no Warning, no Error.
    #[test]
    fn opensta_reads_output() {
        assert!(
            on_path("sta"),
            "OpenSTA binary `sta` not on PATH: this check cannot run"
        );
        let (dir, path) = written();
        let script = dir.path().join("read.tcl");
        std::fs::write(&script, format!("read_liberty {{{}}}\n", path.display())).unwrap();
        let out = Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&script)
            .output()
            .expect("running sta");
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&out.stdout),
            String::from_utf8_lossy(&out.stderr)
        );
        assert!(out.status.success(), "sta exit {:?}: {text}", out.status);
        assert!(
            !text.contains("Warning") && !text.contains("Error"),
            "sta: {text}"
        );
    }

    /// Yosys `read_liberty -lib` of the written file: exit 0, no Warning.
    #[test]
    fn yosys_reads_output() {
        assert!(
            on_path("yosys"),
            "`yosys` not on PATH: this check cannot run"
        );
        let (_dir, path) = written();
        let out = Command::new("yosys")
            .arg("-q")
            .arg("-p")
            .arg(format!("read_liberty -lib {}", path.display()))
            .output()
            .expect("running yosys");
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&out.stdout),
            String::from_utf8_lossy(&out.stderr)
        );
        assert!(out.status.success(), "yosys exit {:?}: {text}", out.status);
        assert!(!text.contains("Warning"), "yosys: {text}");
    }
}
