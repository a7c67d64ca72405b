//! Verilog specify models

use crate::liberty::{Direction, KitCell, KitPin, KitTiming, Table, read};
use crate::logic::{parse_liberty, parse_verilog};
use anyhow::{Context, Result, anyhow, bail};
use nom::{
    IResult, Parser,
    bytes::complete::{tag, take_while},
    character::complete::{satisfy, space0},
    combinator::recognize,
    number::complete::recognize_float,
    sequence::{pair, preceded},
};
use std::path::{Path, PathBuf};

/// The specification's typical corner, whose library the models are written from.
pub const TYPICAL_CORNER: &str = "typ_1p20V_25C";

/// One module path of a specify block, with its delays in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct PathDelay {
    pub related_pin: String,
    pub output: String,
    /// `sdf_cond` text of a state arc, written as the path's `if`; `None` for plain and
    /// default arcs.
    pub condition: Option<String>,
    /// The default arc of a pin with several states, written as `ifnone`.
    pub default: bool,
    /// Side inputs and their values under `condition`, in pin order; empty without one.
    pub state: Vec<(String, bool)>,
    /// Output rising (tplh), ns.
    pub rise_ns: f64,
    /// Output falling (tphl), ns.
    pub fall_ns: f64,
}

impl PathDelay {
    fn suffix(&self) -> String {
        let mut s = format!("{}_{}", self.related_pin, self.output);
        for (pin, value) in &self.state {
            s.push_str(&format!("_{pin}_{}", *value as u8));
        }
        s
    }

    /// Name of the rise specparam, e.g. tplh_A0_X_A1_0_S_0.
    pub fn rise_name(&self) -> String {
        format!("tplh_{}", self.suffix())
    }

    /// Name of the fall specparam, e.g. tphl_A0_X_A1_0_S_0.
    pub fn fall_name(&self) -> String {
        format!("tphl_{}", self.suffix())
    }

    /// The path statement, e.g. `if (B==1'b0) (A => X) = (tplh_A_X_B_0, tphl_A_X_B_0);`.
    pub fn statement(&self) -> String {
        let body = format!("({} => {}) = ({}, {});", self.related_pin, self.output, self.rise_name(), self.fall_name());
        match (&self.condition, self.default) {
            (Some(c), _) => format!("if ({c}) {body}"),
            (None, true) => format!("ifnone {body}"),
            (None, false) => body,
        }
    }
}

/// The middle point of a table of `n1` input transitions by `n2` loads: index (n - 1) / 2 of
/// each axis.
pub fn middle_index(n1: usize, n2: usize) -> Result<(usize, usize)> {
    if n1 == 0 || n2 == 0 {
        bail!("table with {n1} by {n2} points has no middle point");
    }
    Ok(((n1 - 1) / 2, (n2 - 1) / 2))
}

/// The entry of `table` at its middle point (middle_index).
pub fn middle_entry(table: &Table) -> Result<f64> {
    let (i, j) = middle_index(table.index_1.len(), table.index_2.len())?;
    table
        .values
        .get(i)
        .and_then(|row| row.get(j))
        .copied()
        .ok_or_else(|| anyhow!("table has no entry at row {} column {}", i + 1, j + 1))
}

fn inputs(cell: &KitCell) -> Vec<&KitPin> {
    cell.pins.iter().filter(|p| p.direction == Direction::Input).collect()
}

fn outputs(cell: &KitCell) -> Vec<&KitPin> {
    cell.pins.iter().filter(|p| p.direction == Direction::Output).collect()
}

/// The one assignment of the side inputs of `related` under which `sdf_cond` holds.
fn condition_state(cell: &KitCell, related: &str, sdf_cond: &str) -> Result<Vec<(String, bool)>> {
    let side: Vec<&str> = inputs(cell).iter().map(|p| p.name.as_str()).filter(|n| *n != related).collect();
    let e = parse_verilog(sdf_cond)?;
    let mut true_on = Vec::new();
    for k in 0..1usize << side.len() {
        let vector = crate::arcs::assignment(&side, k);
        if e.eval(&|name: &str| vector.iter().find(|(n, _)| n == name).map(|(_, v)| *v))? {
            true_on.push(vector);
        }
    }
    match <[_; 1]>::try_from(true_on) {
        Ok([state]) => Ok(state),
        Err(v) => bail!("sdf_cond \"{sdf_cond}\" holds on {} vectors of [{}], not on one state", v.len(), side.join(", ")),
    }
}

fn delays(t: &KitTiming) -> Result<(f64, f64)> {
    let rise = t.cell_rise.as_ref().ok_or_else(|| anyhow!("no cell_rise"))?;
    let fall = t.cell_fall.as_ref().ok_or_else(|| anyhow!("no cell_fall"))?;
    Ok((middle_entry(rise).context("cell_rise")?, middle_entry(fall).context("cell_fall")?))
}

/// The paths of a cell's specify block from its timing groups: for each output and related
/// pin in library order, the state arcs (`when` and `sdf_cond`) and then the default arc, or
/// the plain arc of a pin with one state. Delays are cell_rise and cell_fall at the middle
/// point of each table.
pub fn specify_paths(cell: &KitCell) -> Result<Vec<PathDelay>> {
    let mut paths = Vec::new();
    for out in outputs(cell) {
        let mut related: Vec<&str> = Vec::new();
        for t in &out.timings {
            if !related.contains(&t.related_pin.as_str()) {
                related.push(&t.related_pin);
            }
        }
        for rel in related {
            let at = format!("cell {}, pin {}, related_pin {rel}", cell.name, out.name);
            if !inputs(cell).iter().any(|p| p.name == rel) {
                bail!("{at}: not an input of the cell");
            }
            let timings: Vec<&KitTiming> = out.timings.iter().filter(|t| t.related_pin == rel).collect();
            let unconditional: Vec<&&KitTiming> = timings.iter().filter(|t| t.when.is_none() && t.sdf_cond.is_none()).collect();
            let [plain] = unconditional.as_slice() else {
                bail!("{at}: {} timing groups without a condition, expected one", unconditional.len());
            };
            let states: Vec<&&KitTiming> = timings.iter().filter(|t| t.when.is_some() || t.sdf_cond.is_some()).collect();
            for t in &states {
                let sdf_cond = t.sdf_cond.as_deref().ok_or_else(|| anyhow!("{at}: when \"{}\" has no sdf_cond", t.when.as_deref().unwrap_or("")))?;
                let state = condition_state(cell, rel, sdf_cond).with_context(|| at.clone())?;
                let (rise_ns, fall_ns) = delays(t).with_context(|| format!("{at}, sdf_cond \"{sdf_cond}\""))?;
                paths.push(PathDelay {
                    related_pin: rel.into(),
                    output: out.name.clone(),
                    condition: Some(sdf_cond.into()),
                    default: false,
                    state,
                    rise_ns,
                    fall_ns,
                });
            }
            let (rise_ns, fall_ns) = delays(plain).with_context(|| at.clone())?;
            paths.push(PathDelay {
                related_pin: rel.into(),
                output: out.name.clone(),
                condition: None,
                default: !states.is_empty(),
                state: Vec::new(),
                rise_ns,
                fall_ns,
            });
        }
    }
    Ok(paths)
}

/// A Verilog model of `cell` named `module`: ports in Liberty pin order, an `assign` of each
/// output's function, and a specify block of `paths`. `source` names what the delays came
/// from, for the generated-file line.
pub fn module_text(cell: &KitCell, module: &str, paths: &[PathDelay], source: &str) -> Result<String> {
    let at = format!("cell {}", cell.name);
    let ins: Vec<&str> = inputs(cell).iter().map(|p| p.name.as_str()).collect();
    let outs: Vec<&KitPin> = outputs(cell);
    if outs.is_empty() {
        bail!("{at}: no output pin");
    }
    let mut ports: Vec<&str> = ins.clone();
    ports.extend(outs.iter().map(|p| p.name.as_str()));

    let mut text = format!("// {module} functional model with path delays\n");
    text.push_str(&format!("// Generated by `vicorner run` (src/verilog.rs) from {source}; do not edit.\n"));
    text.push_str("`timescale 1ns/1ps\n\n");
    text.push_str(&format!("module {module} ({});\n", ports.join(", ")));
    for p in &ins {
        text.push_str(&format!("  input {p};\n"));
    }
    for p in &outs {
        text.push_str(&format!("  output {};\n", p.name));
    }
    text.push('\n');
    for p in &outs {
        let f = p.function.as_deref().ok_or_else(|| anyhow!("{at}, pin {}: no function", p.name))?;
        let e = parse_liberty(f).with_context(|| format!("{at}, pin {}: function", p.name))?;
        text.push_str(&format!("  assign {} = {};\n", p.name, e.verilog()));
    }

    // check the paths before writing them
    let mut names: Vec<String> = Vec::new();
    for d in paths {
        let what = format!("{at}: path {} => {}", d.related_pin, d.output);
        if !ins.contains(&d.related_pin.as_str()) || !outs.iter().any(|p| p.name == d.output) {
            bail!("{what}: not from an input to an output of the cell");
        }
        if d.condition.is_some() && d.default {
            bail!("{what}: a default path has no condition");
        }
        if !(d.rise_ns.is_finite() && d.fall_ns.is_finite()) {
            bail!("{what}: delay {} ns rise, {} ns fall", d.rise_ns, d.fall_ns);
        }
        for name in [d.rise_name(), d.fall_name()] {
            if names.contains(&name) {
                bail!("{what}: specparam {name} named twice");
            }
            names.push(name);
        }
    }

    text.push_str("\n  specify\n");
    for d in paths {
        text.push_str(&format!("    specparam {} = {};\n", d.rise_name(), d.rise_ns));
        text.push_str(&format!("    specparam {} = {};\n", d.fall_name(), d.fall_ns));
    }
    text.push('\n');
    for d in paths {
        text.push_str(&format!("    {}\n", d.statement()));
    }
    text.push_str("  endspecify\nendmodule\n");
    Ok(text)
}

/// Writes `dir/<cell>.v` for every cell of a written Liberty file; returns the files.
pub fn write_models(library_file: &Path, dir: &Path) -> Result<Vec<PathBuf>> {
    let lib = read::read_every_cell(library_file)?;
    if lib.cells.is_empty() {
        bail!("{}: no cell", library_file.display());
    }
    let file_name = library_file.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_else(|| library_file.display().to_string());
    let source = format!("{file_name} (cell_rise and cell_fall at each table's middle point)");
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let mut written = Vec::new();
    for cell in &lib.cells {
        let paths = specify_paths(cell).with_context(|| library_file.display().to_string())?;
        let text = module_text(cell, &cell.name, &paths, &source).with_context(|| library_file.display().to_string())?;
        let path = dir.join(format!("{}.v", cell.name));
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        written.push(path);
    }
    Ok(written)
}

/// The kind of one path statement of a specify block.
#[derive(Debug, Clone, PartialEq)]
pub enum PathKind {
    /// `if (<condition>)`, the condition text as written
    If(String),
    IfNone,
    Plain,
}

/// One path statement as read, with its 1-based line.
#[derive(Debug, Clone, PartialEq)]
pub struct SpecifyPath {
    pub line: usize,
    pub kind: PathKind,
    pub related_pin: String,
    pub output: String,
    /// Specparam named for the rise delay.
    pub rise: String,
    /// Specparam named for the fall delay.
    pub fall: String,
}

/// What a model file holds of its module name and specify block.
#[derive(Debug, Clone, PartialEq)]
pub struct Specify {
    pub file: String,
    /// Module name and its line.
    pub module: (String, usize),
    /// Specparams: name, value (ns), line.
    pub specparams: Vec<(String, f64, usize)>,
    pub paths: Vec<SpecifyPath>,
}

type Res<'a, T> = IResult<&'a str, T>;

fn word(i: &str) -> Res<'_, &str> {
    preceded(
        space0,
        recognize(pair(
            satisfy(|c: char| c.is_ascii_alphabetic() || c == '_'),
            take_while(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '$'),
        )),
    )
    .parse(i)
}

fn token<'a>(t: &'static str) -> impl Parser<&'a str, Output = &'a str, Error = nom::error::Error<&'a str>> {
    preceded(space0, tag(t))
}

/// `(A => X) = (rise, fall);`
fn path_body(i: &str) -> Res<'_, (&str, &str, &str, &str)> {
    let (i, (_, related, _, output, _, _, _, rise, _, fall, _, _)) =
        (token("("), word, token("=>"), word, token(")"), token("="), token("("), word, token(","), word, token(")"), token(";")).parse(i)?;
    Ok((i, (related, output, rise, fall)))
}

/// `(<condition>)` with balanced parentheses inside; the condition text without the outer pair.
fn condition(i: &str) -> Res<'_, &str> {
    let (i, _) = token("(").parse(i)?;
    let mut depth = 1usize;
    for (k, c) in i.char_indices() {
        match c {
            '(' => depth += 1,
            ')' => {
                depth -= 1;
                if depth == 0 {
                    return Ok((&i[k + 1..], &i[..k]));
                }
            }
            _ => {}
        }
    }
    Err(nom::Err::Error(nom::error::Error::new(i, nom::error::ErrorKind::Char)))
}

fn specparam(i: &str) -> Res<'_, (&str, &str)> {
    let (i, (name, _, value, _)) = (word, token("="), preceded(space0, recognize_float), token(";")).parse(i)?;
    Ok((i, (name, value)))
}

enum Statement {
    Specparam(String, f64),
    Path(PathKind, String, String, String, String),
}

fn statement(text: &str) -> std::result::Result<Statement, String> {
    let complete = |rest: &str| if rest.trim().is_empty() { Ok(()) } else { Err(format!("unexpected text `{}`", rest.trim())) };
    let path = |kind: PathKind, rest: &str| -> std::result::Result<Statement, String> {
        let (rest, (r, o, rise, fall)) = path_body(rest).map_err(|_| "expected `(A => X) = (rise, fall);`".to_string())?;
        complete(rest)?;
        Ok(Statement::Path(kind, r.into(), o.into(), rise.into(), fall.into()))
    };
    if text.trim_start().starts_with('(') {
        return path(PathKind::Plain, text);
    }
    let (rest, keyword) = word(text).map_err(|_| "expected specparam, if, ifnone or a path".to_string())?;
    match keyword {
        "specparam" => {
            let (rest, (name, value)) = specparam(rest).map_err(|_| "expected `specparam NAME = VALUE;`".to_string())?;
            complete(rest)?;
            let v: f64 = value.parse().map_err(|_| format!("`{value}` is not a number"))?;
            if !v.is_finite() {
                return Err(format!("`{value}` is not a finite number"));
            }
            Ok(Statement::Specparam(name.into(), v))
        }
        "if" => {
            let (rest, c) = condition(rest).map_err(|_| "expected `if (<condition>)` with balanced parentheses".to_string())?;
            path(PathKind::If(c.trim().into()), rest)
        }
        "ifnone" => path(PathKind::IfNone, rest),
        other => Err(format!("`{other}` is not read in a specify block of a cell model")),
    }
}

/// Reads the module name and the specify block of a model file. The block holds one statement
/// a line: `specparam NAME = VALUE;`, `if (<condition>) (A => X) = (rise, fall);`,
/// `ifnone (A => X) = (rise, fall);` and `(A => X) = (rise, fall);`, with blank lines and `//`
/// comments. Anything else in the block, a second block or a missing one fails naming the
/// file and line.
pub fn parse_specify(file: &str, text: &str) -> Result<Specify> {
    let mut module: Option<(String, usize)> = None;
    let mut block: Option<usize> = None;
    let mut closed = false;
    let mut specparams = Vec::new();
    let mut paths = Vec::new();
    for (k, raw) in text.lines().enumerate() {
        let n = k + 1;
        let line = raw.split("//").next().unwrap_or("").trim();
        let fail = |what: &str| anyhow!("{file}:{n}: {what}: `{}`", raw.trim());
        match (block.is_some() && !closed, line) {
            (_, "") => continue,
            (true, "endspecify") => closed = true,
            (true, _) => match statement(line).map_err(|e| fail(&e))? {
                Statement::Specparam(name, v) => specparams.push((name, v, n)),
                Statement::Path(kind, related_pin, output, rise, fall) => paths.push(SpecifyPath { line: n, kind, related_pin, output, rise, fall }),
            },
            (false, "specify") if block.is_some() => return Err(fail("a second specify block")),
            (false, "specify") => block = Some(n),
            (false, "endspecify") => return Err(fail("endspecify without specify")),
            (false, _) => {
                if let Some(rest) = line.strip_prefix("module ") {
                    if let Some((_, first)) = &module {
                        return Err(fail(&format!("a second module (the first at line {first})")));
                    }
                    let (_, name) = word(rest).map_err(|_| fail("module without a name"))?;
                    module = Some((name.into(), n));
                }
            }
        }
    }
    let module = module.ok_or_else(|| anyhow!("{file}: no module"))?;
    match block {
        None => bail!("{file}: no specify block"),
        Some(n) if !closed => bail!("{file}:{n}: specify without endspecify"),
        Some(_) => Ok(Specify { file: file.into(), module, specparams, paths }),
    }
}

/// Reads a model file with `parse_specify`.
pub fn read_specify(path: &Path) -> Result<Specify> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| anyhow!("{file}: cannot read Verilog model: {e}"))?;
    parse_specify(&file, &text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("lib/vicorner_sg13g2_typ_1p20V_25C.lib")
    }

    fn table(rows: usize, columns: usize) -> Table {
        Table {
            index_1: (0..rows).map(|i| i as f64).collect(),
            index_2: (0..columns).map(|j| j as f64 / 10.0).collect(),
            values: (0..rows).map(|i| (0..columns).map(|j| (10 * i + j) as f64).collect()).collect(),
        }
    }

    #[test]
    fn middle_entry_of_odd_and_even_grids() {
        println!("verilog: middle entry of 1x1, 2x2, 3x4, 4x3 and 7x7 tables, and of an empty one");
        assert_eq!(middle_entry(&table(1, 1)).unwrap(), 0.0);
        assert_eq!(middle_entry(&table(2, 2)).unwrap(), 0.0);
        assert_eq!(middle_entry(&table(3, 4)).unwrap(), 11.0);
        assert_eq!(middle_entry(&table(4, 3)).unwrap(), 11.0);
        assert_eq!(middle_entry(&table(7, 7)).unwrap(), 33.0);
        assert_eq!(middle_entry(&table(5, 2)).unwrap(), 20.0);
        assert_eq!(middle_entry(&table(2, 5)).unwrap(), 2.0);
        assert!(middle_entry(&table(0, 3)).is_err());
        let mut short = table(3, 3);
        short.values[1].truncate(1);
        assert!(format!("{:#}", middle_entry(&short).unwrap_err()).contains("row 2 column 2"));
    }

    #[test]
    fn specparams_hold_the_middle_entry_rise_and_fall() {
        println!("verilog: sg13g2_xor2_1 A to X under B=0, specparams against cell_rise and cell_fall at the middle point");
        let lib = read::read_every_cell(&sample()).unwrap();
        let cell = lib.cells.iter().find(|c| c.name == "sg13g2_xor2_1").unwrap();
        let t = cell.pins.iter().flat_map(|p| &p.timings).find(|t| t.related_pin == "A" && t.when.as_deref() == Some("!B")).unwrap();
        let (rise, fall) = (t.cell_rise.as_ref().unwrap(), t.cell_fall.as_ref().unwrap());
        let (i, j) = ((rise.index_1.len() - 1) / 2, (rise.index_2.len() - 1) / 2);
        println!("verilog: middle point {} ns, {} pF (row {}, column {})", rise.index_1[i], rise.index_2[j], i + 1, j + 1);
        assert_ne!(i, j, "the two axes must have different middle indices to catch a swap");
        let (r, f) = (rise.values[i][j], fall.values[i][j]);
        for other in [rise.values[j][i], fall.values[j][i], f] {
            assert_ne!(r, other);
        }
        assert_ne!(f, fall.values[j][i]);

        let paths = specify_paths(cell).unwrap();
        let p = paths.iter().find(|p| p.related_pin == "A" && p.condition.as_deref() == Some("B==1'b0")).unwrap();
        println!("verilog: {} = {} ns (cell_rise {r}), {} = {} ns (cell_fall {f})", p.rise_name(), p.rise_ns, p.fall_name(), p.fall_ns);
        assert_eq!((p.rise_ns, p.fall_ns), (r, f));

        let text = module_text(cell, &cell.name, &paths, "sample").unwrap();
        let spec = parse_specify("xor2.v", &text).unwrap();
        let value = |name: &str| spec.specparams.iter().find(|s| s.0 == name).map(|s| s.1).unwrap();
        assert_eq!((value("tplh_A_X_B_0"), value("tphl_A_X_B_0")), (r, f));
    }

    #[test]
    fn paths_of_the_six_cells() {
        println!("verilog: paths of the six cells of the committed sample");
        let lib = read::read_every_cell(&sample()).unwrap();
        let count = |name: &str| {
            let cell = lib.cells.iter().find(|c| c.name == name).unwrap();
            let paths = specify_paths(cell).unwrap();
            let n = |f: &dyn Fn(&PathDelay) -> bool| paths.iter().filter(|p| f(p)).count();
            let c = (n(&|p| p.condition.is_some()), n(&|p| p.default), n(&|p| p.condition.is_none() && !p.default));
            println!("verilog: {name}: {} if, {} ifnone, {} plain", c.0, c.1, c.2);
            c
        };
        assert_eq!(count("sg13g2_nand3b_1"), (0, 0, 3));
        assert_eq!(count("sg13g2_buf_8"), (0, 0, 1));
        assert_eq!(count("sg13g2_xor2_1"), (4, 2, 0));
        assert_eq!(count("sg13g2_mux2_1"), (6, 3, 0));
        assert_eq!(count("sg13g2_a22oi_1"), (12, 4, 0));
        assert_eq!(count("sg13g2_o21ai_1"), (3, 1, 2));
    }

    #[test]
    fn mux2_model_text() {
        println!("verilog: sg13g2_mux2_1 model: ports, assign, an if for each state before its ifnone");
        let lib = read::read_every_cell(&sample()).unwrap();
        let cell = lib.cells.iter().find(|c| c.name == "sg13g2_mux2_1").unwrap();
        let text = module_text(cell, "sg13g2_mux2_1", &specify_paths(cell).unwrap(), "sample").unwrap();
        assert!(text.starts_with("// sg13g2_mux2_1 "), "{text}");
        assert!(text.contains("`vicorner run` (src/verilog.rs) from sample"), "{text}");
        assert!(text.contains("`timescale 1ns/1ps\n"), "{text}");
        assert!(text.contains("module sg13g2_mux2_1 (A0, A1, S, X);"), "{text}");
        assert!(text.contains("assign X = (~S & A0) | (S & A1);"), "{text}");
        let lines: Vec<&str> = text.lines().map(str::trim).collect();
        let at = |s: &str| lines.iter().position(|l| *l == s).unwrap_or_else(|| panic!("no line {s}\n{text}"));
        let first = at("if (A1==1'b0 && S==1'b0) (A0 => X) = (tplh_A0_X_A1_0_S_0, tphl_A0_X_A1_0_S_0);");
        let second = at("if (A1==1'b1 && S==1'b0) (A0 => X) = (tplh_A0_X_A1_1_S_0, tphl_A0_X_A1_1_S_0);");
        let default = at("ifnone (A0 => X) = (tplh_A0_X, tphl_A0_X);");
        assert!(first < second && second < default);
    }

    #[test]
    fn module_text_refuses_bad_paths() {
        println!("verilog: a path from an output, a default path with a condition, a specparam named twice");
        let lib = read::read_every_cell(&sample()).unwrap();
        let cell = lib.cells.iter().find(|c| c.name == "sg13g2_xor2_1").unwrap();
        let paths = specify_paths(cell).unwrap();
        let error = |paths: &[PathDelay]| format!("{:#}", module_text(cell, "m", paths, "x").unwrap_err());

        let mut p = paths.clone();
        p[0].related_pin = "X".into();
        assert!(error(&p).contains("not from an input"));
        let mut p = paths.clone();
        p[0].default = true;
        assert!(error(&p).contains("no condition"));
        let mut p = paths.clone();
        p.push(paths[0].clone());
        assert!(error(&p).contains("named twice"));
    }

    #[test]
    fn iverilog_compiles_every_model() {
        println!("verilog: iverilog -gspecify -Wall on each model written from the committed sample");
        let d = tempfile::tempdir().unwrap();
        let models = write_models(&sample(), d.path()).unwrap();
        assert_eq!(models.len(), 6);
        for m in &models {
            let out = std::process::Command::new("iverilog")
                .args(["-gspecify", "-Wall", "-o"])
                .arg(d.path().join("a.vvp"))
                .arg(m)
                .output()
                .unwrap_or_else(|e| panic!("cannot run iverilog: {e}"));
            let said = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
            println!("verilog: {}: exit {:?}, {} bytes of messages", m.display(), out.status.code(), said.len());
            assert!(out.status.success() && said.trim().is_empty(), "{}: {said}", m.display());
        }
    }

    fn garbled(line: &str) -> String {
        let text = format!("// t\nmodule m (A, X);\n  specify\n    specparam tplh_A_X = 0.1;\n{line}\n  endspecify\nendmodule\n");
        format!("{:#}", parse_specify("m.v", &text).expect_err(line))
    }

    #[test]
    fn garbled_specify_lines_fail_naming_file_and_line() {
        println!("verilog: garbled specify lines fail naming m.v:5");
        for line in [
            "    (A => X) = (tplh_A_X, tphl_A_X)",
            "    (A *> X) = (tplh_A_X, tphl_A_X);",
            "    (A => X) = (tplh_A_X, tphl_A_X, t);",
            "    (A => X) = (0.1, 0.2);",
            "    if (B==1'b0 (A => X) = (tplh_A_X, tphl_A_X);",
            "    if B (A => X) = (tplh_A_X, tphl_A_X);",
            "    ifnone (A => X) = (tplh_A_X, tphl_A_X); x",
            "    $setup(A, X, 1);",
            "    specparam tphl_A_X = ;",
            "    specparam tphl_A_X = 0.1, t = 0.2;",
            "    specparam tphl_A_X = 0.1x;",
            "    (posedge A => X) = (tplh_A_X, tphl_A_X);",
            "    /* c */",
        ] {
            let e = garbled(line);
            println!("verilog: {e}");
            assert!(e.contains("m.v:5:"), "{line}: {e}");
        }
    }

    #[test]
    fn statements_of_the_block_are_read() {
        println!("verilog: each statement form, a condition with inner parentheses, comments and blank lines");
        let text = "module m (A, B, X); // title\n  specify\n\n    // delays\n    specparam t1 = 0.125;\n    specparam t2 = -1.5e-3;\n    if ((B==1'b0)) (A => X) = (t1, t2);\n    ifnone (A=>X)=(t1,t2);\n    (B => X) = (t1, t2); // plain\n  endspecify\nendmodule\n";
        let s = parse_specify("m.v", text).unwrap();
        assert_eq!(s.module, ("m".to_string(), 1));
        assert_eq!(s.specparams, vec![("t1".to_string(), 0.125, 5), ("t2".to_string(), -1.5e-3, 6)]);
        let kinds: Vec<(PathKind, usize, &str)> = s.paths.iter().map(|p| (p.kind.clone(), p.line, p.related_pin.as_str())).collect();
        assert_eq!(kinds, vec![(PathKind::If("(B==1'b0)".into()), 7, "A"), (PathKind::IfNone, 8, "A"), (PathKind::Plain, 9, "B")]);
    }

    #[test]
    fn missing_or_repeated_blocks_fail() {
        println!("verilog: no module, no specify, no endspecify, two blocks, a missing file");
        let e = |text: &str| format!("{:#}", parse_specify("m.v", text).unwrap_err());
        assert!(e("specify\nendspecify\n").contains("m.v: no module"));
        assert!(e("module m;\nendmodule\n").contains("m.v: no specify block"));
        assert!(e("module m;\nspecify\n").contains("m.v:2: specify without endspecify"));
        assert!(e("module m;\nspecify\nendspecify\nspecify\nendspecify\n").contains("m.v:4: a second specify block"));
        assert!(e("module m;\nendspecify\n").contains("m.v:2: endspecify without specify"));
        let d = tempfile::tempdir().unwrap();
        let missing = d.path().join("none.v");
        assert!(format!("{:#}", read_specify(&missing).unwrap_err()).contains("none.v: cannot read"));
    }
}
