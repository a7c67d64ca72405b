//! Liberty reader (nom).
//!
//! Two steps. `parse_liberty` turns Liberty text into a generic tree of [`Group`]s: a group is
//! `kind (args) { ... }`, holding simple attributes `name : value ;`, complex attributes
//! `name (a, b, ...) ;` and child groups. It skips `/* */` comments and backslash-newline
//! continuations, reads quoted strings (a backslash-newline inside one is dropped, `\"` and
//! `\\` stand for `"` and `\`), and keeps every value as text (`1ns`, `0.0186`, `pf`).
//! `read_library` then takes from the tree what vicorner uses of the kit's Liberty: the header
//! (units, thresholds, derate, nominal voltage and temperature, table templates) and, for the
//! requested cells, area, pins and the four delay tables of each `timing ()` group.
//!
//! Every error names the file; parse errors give the line.

use std::path::Path;

use anyhow::{Result, anyhow, bail};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::take_while1,
    character::complete::char,
    combinator::cut,
    error::{ErrorKind, ParseError},
    multi::separated_list0,
    sequence::delimited,
};

use super::{
    Direction, Header, KitCell, KitLibrary, KitPin, KitTiming, Table, Template, Thresholds,
    TimingSense,
};

/// One Liberty group: `kind (args) { simple; complex; groups }`.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    /// `name : value ;` in file order; quoted values without their quotes.
    pub simple: Vec<(String, String)>,
    /// `name (a, b, ...) ;` in file order.
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    /// Value of the first simple attribute `name`.
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.simple
            .iter()
            .find(|(n, _)| n == name)
            .map(|(_, v)| v.as_str())
    }

    /// Arguments of the first complex attribute `name`.
    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex
            .iter()
            .find(|(n, _)| n == name)
            .map(|(_, v)| v.as_slice())
    }

    /// Child groups of one kind, in file order.
    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }
}

/// A parse failure: 1-based line and what was expected there.
#[derive(Debug, Clone, PartialEq)]
pub struct SyntaxError {
    pub line: usize,
    pub message: String,
}

impl std::fmt::Display for SyntaxError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "line {}: {}", self.line, self.message)
    }
}

/// nom error carrying the position and the first description attached to it.
#[derive(Debug)]
struct PErr<'a> {
    input: &'a str,
    expected: Option<&'static str>,
}

impl<'a> ParseError<&'a str> for PErr<'a> {
    fn from_error_kind(input: &'a str, _kind: ErrorKind) -> Self {
        PErr {
            input,
            expected: None,
        }
    }
    fn append(_input: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

type Res<'a, T> = IResult<&'a str, T, PErr<'a>>;

fn fail<'a, T>(input: &'a str, expected: &'static str) -> Res<'a, T> {
    Err(nom::Err::Failure(PErr {
        input,
        expected: Some(expected),
    }))
}

/// Marks a parser's failure with what was expected, and commits to it.
fn expect<'a, T>(
    what: &'static str,
    mut p: impl Parser<&'a str, Output = T, Error = PErr<'a>>,
) -> impl FnMut(&'a str) -> Res<'a, T> {
    move |i: &'a str| match p.parse(i) {
        Ok(r) => Ok(r),
        Err(nom::Err::Error(e)) | Err(nom::Err::Failure(e)) => Err(nom::Err::Failure(PErr {
            input: e.input,
            expected: Some(e.expected.unwrap_or(what)),
        })),
        Err(e) => Err(e),
    }
}

/// Blanks, newlines, `/* */` comments and backslash-newline continuations.
fn sp(mut i: &str) -> Res<'_, ()> {
    loop {
        let t = i.trim_start_matches([' ', '\t', '\r', '\n']);
        if let Some(rest) = t.strip_prefix("/*") {
            match rest.find("*/") {
                Some(end) => i = &rest[end + 2..],
                None => return fail(t, "end of comment '*/'"),
            }
        } else if let Some(rest) = t.strip_prefix('\\') {
            let r = rest.trim_start_matches([' ', '\t', '\r']);
            match r.strip_prefix('\n') {
                Some(r) => i = r,
                None => return fail(t, "newline after '\\'"),
            }
        } else {
            return Ok((t, ()));
        }
    }
}

fn is_word_char(c: char) -> bool {
    c.is_ascii_alphanumeric()
        || matches!(
            c,
            '_' | '.'
                | '-'
                | '+'
                | '['
                | ']'
                | '<'
                | '>'
                | '\''
                | '!'
                | '*'
                | '&'
                | '|'
                | '='
                | '/'
                | '$'
                | '%'
                | '~'
                | '^'
                | '@'
                | '#'
        )
}

/// An attribute or group name.
fn ident(i: &str) -> Res<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.' || c == '-')(i)
}

/// `"..."`: drops backslash-newline, unescapes `\"` and `\\`, keeps other text as written.
fn quoted(i: &str) -> Res<'_, String> {
    let Some(body) = i.strip_prefix('"') else {
        return Err(nom::Err::Error(PErr {
            input: i,
            expected: None,
        }));
    };
    let mut out = String::new();
    let mut chars = body.char_indices();
    while let Some((k, c)) = chars.next() {
        match c {
            '"' => return Ok((&body[k + 1..], out)),
            '\\' => {
                let rest = &body[k + 1..];
                let r = rest.trim_start_matches([' ', '\t', '\r']);
                if let Some(after) = r.strip_prefix('\n') {
                    // continuation: resume after the newline
                    let skip = rest.len() - after.len();
                    for _ in 0..rest[..skip].chars().count() {
                        chars.next();
                    }
                } else {
                    match chars.next() {
                        Some((_, '"')) => out.push('"'),
                        Some((_, '\\')) => out.push('\\'),
                        Some((_, other)) => {
                            out.push('\\');
                            out.push(other);
                        }
                        None => return fail(&body[k..], "closing '\"'"),
                    }
                }
            }
            '\n' => return fail(&body[k..], "closing '\"' before the end of the line"),
            _ => out.push(c),
        }
    }
    fail(i, "closing '\"'")
}

/// An unquoted value or argument: `1ns`, `0.0186`, `table_lookup`, `1.27008e+06`.
fn word(i: &str) -> Res<'_, String> {
    let (r, w) = take_while1(is_word_char)(i)?;
    Ok((r, w.to_string()))
}

fn arg(i: &str) -> Res<'_, String> {
    alt((quoted, word)).parse(i)
}

/// The value of a simple attribute: a quoted string, or words up to ';' on one line
/// (`A & B` unquoted stays one value).
fn simple_value(i: &str) -> Res<'_, String> {
    if i.starts_with('"') {
        return quoted(i);
    }
    let (r, v) = take_while1(|c: char| !matches!(c, ';' | '\n' | '{' | '}' | '"' | '(' | ')'))(i)?;
    let v = v.trim_end();
    if v.is_empty() {
        return Err(nom::Err::Error(PErr {
            input: i,
            expected: None,
        }));
    }
    Ok((r, v.to_string()))
}

enum Stmt {
    Simple(String, String),
    Complex(String, Vec<String>),
    Group(Group),
}

fn statement(i: &str) -> Res<'_, Stmt> {
    let (i, name) = ident(i)?;
    let (i, _) = sp(i)?;
    if let Some(i) = i.strip_prefix(':') {
        let (i, _) = sp(i)?;
        let (i, v) = expect("a value", simple_value)(i)?;
        let (i, _) = sp(i)?;
        let (i, _) = expect("';'", char(';'))(i)?;
        return Ok((i, Stmt::Simple(name.to_string(), v)));
    }
    if let Some(i) = i.strip_prefix('(') {
        let (i, _) = sp(i)?;
        let (i, args) = separated_list0(delimited(sp, char(','), sp), arg).parse(i)?;
        let (i, _) = sp(i)?;
        let (i, _) = expect("',' or ')'", char(')'))(i)?;
        let (i, _) = sp(i)?;
        if let Some(i) = i.strip_prefix(';') {
            return Ok((i, Stmt::Complex(name.to_string(), args)));
        }
        if let Some(i) = i.strip_prefix('{') {
            let (i, mut g) = body(i)?;
            let (i, _) = sp(i)?;
            let (i, _) = expect("'}'", cut(char('}')))(i)?;
            g.kind = name.to_string();
            g.args = args;
            return Ok((i, Stmt::Group(g)));
        }
        return fail(i, "';' or '{'");
    }
    fail(i, "':' or '('")
}

/// Statements up to (not including) the closing brace.
fn body(mut i: &str) -> Res<'_, Group> {
    let mut g = Group::default();
    loop {
        let (r, _) = sp(i)?;
        i = r;
        if i.is_empty() || i.starts_with('}') {
            return Ok((i, g));
        }
        let (r, s) = match statement(i) {
            Ok(x) => x,
            Err(nom::Err::Error(e)) => {
                return Err(nom::Err::Failure(PErr {
                    input: e.input,
                    expected: Some("an attribute or group name"),
                }));
            }
            Err(e) => return Err(e),
        };
        i = r;
        match s {
            Stmt::Simple(n, v) => g.simple.push((n, v)),
            Stmt::Complex(n, a) => g.complex.push((n, a)),
            Stmt::Group(c) => g.groups.push(c),
        }
    }
}

fn top(i: &str) -> Res<'_, Group> {
    let (i, _) = sp(i)?;
    let (i, s) = match statement(i) {
        Ok(x) => x,
        Err(nom::Err::Error(e)) => {
            return Err(nom::Err::Failure(PErr {
                input: e.input,
                expected: Some("a group"),
            }));
        }
        Err(e) => return Err(e),
    };
    let Stmt::Group(g) = s else {
        return fail(i, "a group");
    };
    let (i, _) = sp(i)?;
    if !i.is_empty() {
        return fail(i, "end of file after the top group");
    }
    Ok((i, g))
}

/// Parses Liberty text into its top group (normally `library (...)`).
pub fn parse_liberty(text: &str) -> std::result::Result<Group, SyntaxError> {
    match top(text) {
        Ok((_, g)) => Ok(g),
        Err(nom::Err::Error(e)) | Err(nom::Err::Failure(e)) => {
            let pos = text.len() - e.input.len();
            let line = text[..pos].matches('\n').count() + 1;
            let found = if e.input.is_empty() {
                "end of file".to_string()
            } else {
                let tok: String = e
                    .input
                    .chars()
                    .take(20)
                    .take_while(|c| *c != '\n')
                    .collect();
                format!("'{tok}'")
            };
            Err(SyntaxError {
                line,
                message: format!(
                    "expected {}, found {}",
                    e.expected.unwrap_or("a statement"),
                    found
                ),
            })
        }
        Err(nom::Err::Incomplete(_)) => Err(SyntaxError {
            line: 1,
            message: "incomplete input".to_string(),
        }),
    }
}

/// Parses a number as Liberty writes it (`0.0186`, `-2.7158e-05`, `1`).
fn number(file: &str, what: &str, s: &str) -> Result<f64> {
    let v: f64 = s
        .trim()
        .parse()
        .map_err(|_| anyhow!("{file}: {what}: '{s}' is not a number"))?;
    if !v.is_finite() {
        bail!("{file}: {what}: '{s}' is not finite");
    }
    Ok(v)
}

/// A list written as one or more strings of comma-separated numbers: `("0.1, 0.2")`.
fn number_list(file: &str, what: &str, args: &[String]) -> Result<Vec<f64>> {
    let mut out = Vec::new();
    for a in args {
        for s in a.split(',') {
            let s = s.trim();
            if s.is_empty() {
                continue;
            }
            out.push(number(file, what, s)?);
        }
    }
    Ok(out)
}

fn need<'a>(file: &str, g: &'a Group, name: &str, whose: &str) -> Result<&'a str> {
    g.simple(name)
        .ok_or_else(|| anyhow!("{file}: {whose}: attribute {name} missing"))
}

fn need_num(file: &str, g: &Group, name: &str, whose: &str) -> Result<f64> {
    number(
        file,
        &format!("{whose}: {name}"),
        need(file, g, name, whose)?,
    )
}

fn read_header(file: &str, lib: &Group) -> Result<Header> {
    let name = lib
        .args
        .first()
        .cloned()
        .ok_or_else(|| anyhow!("{file}: library group has no name"))?;
    let w = format!("library {name}");
    let time_unit = need(file, lib, "time_unit", &w)?.to_string();
    let voltage_unit = need(file, lib, "voltage_unit", &w)?.to_string();
    let current_unit = need(file, lib, "current_unit", &w)?.to_string();
    let pulling_resistance_unit = need(file, lib, "pulling_resistance_unit", &w)?.to_string();
    let leakage_power_unit = need(file, lib, "leakage_power_unit", &w)?.to_string();
    let clu = lib
        .complex("capacitive_load_unit")
        .ok_or_else(|| anyhow!("{file}: {w}: attribute capacitive_load_unit missing"))?;
    if clu.len() != 2 {
        bail!(
            "{file}: {w}: capacitive_load_unit has {} arguments, expected 2",
            clu.len()
        );
    }
    let capacitive_load_unit = (
        number(file, &format!("{w}: capacitive_load_unit"), &clu[0])?,
        clu[1].trim().to_string(),
    );
    if time_unit != "1ns" {
        bail!("{file}: {w}: time_unit is \"{time_unit}\"; vicorner reads only 1ns");
    }
    if voltage_unit != "1V" {
        bail!("{file}: {w}: voltage_unit is \"{voltage_unit}\"; vicorner reads only 1V");
    }
    if capacitive_load_unit.0 != 1.0 || capacitive_load_unit.1 != "pf" {
        bail!(
            "{file}: {w}: capacitive_load_unit is ({}, {}); vicorner reads only (1,pf)",
            clu[0],
            clu[1]
        );
    }
    let thresholds = Thresholds {
        input_threshold_pct_rise: need_num(file, lib, "input_threshold_pct_rise", &w)?,
        input_threshold_pct_fall: need_num(file, lib, "input_threshold_pct_fall", &w)?,
        output_threshold_pct_rise: need_num(file, lib, "output_threshold_pct_rise", &w)?,
        output_threshold_pct_fall: need_num(file, lib, "output_threshold_pct_fall", &w)?,
        slew_lower_threshold_pct_rise: need_num(file, lib, "slew_lower_threshold_pct_rise", &w)?,
        slew_upper_threshold_pct_rise: need_num(file, lib, "slew_upper_threshold_pct_rise", &w)?,
        slew_lower_threshold_pct_fall: need_num(file, lib, "slew_lower_threshold_pct_fall", &w)?,
        slew_upper_threshold_pct_fall: need_num(file, lib, "slew_upper_threshold_pct_fall", &w)?,
        slew_derate_from_library: need_num(file, lib, "slew_derate_from_library", &w)?,
    };
    let mut templates = Vec::new();
    for g in lib.groups.iter() {
        if g.kind != "lu_table_template" && g.kind != "power_lut_template" {
            continue;
        }
        let tname = g
            .args
            .first()
            .cloned()
            .ok_or_else(|| anyhow!("{file}: {w}: {} without a name", g.kind))?;
        let tw = format!("{} {tname}", g.kind);
        let variable_1 = need(file, g, "variable_1", &tw)?.to_string();
        let variable_2 = g.simple("variable_2").map(str::to_string);
        let index_1 = number_list(
            file,
            &format!("{tw}: index_1"),
            g.complex("index_1")
                .ok_or_else(|| anyhow!("{file}: {tw}: index_1 missing"))?,
        )?;
        let index_2 = match g.complex("index_2") {
            Some(a) => Some(number_list(file, &format!("{tw}: index_2"), a)?),
            None => None,
        };
        if variable_2.is_some() != index_2.is_some() {
            bail!("{file}: {tw}: variable_2 and index_2 must both be present or both absent");
        }
        templates.push(Template {
            name: tname,
            group: g.kind.clone(),
            variable_1,
            variable_2,
            index_1,
            index_2,
        });
    }
    Ok(Header {
        name,
        time_unit,
        voltage_unit,
        current_unit,
        pulling_resistance_unit,
        leakage_power_unit,
        capacitive_load_unit,
        thresholds,
        templates,
        nom_voltage: need_num(file, lib, "nom_voltage", &w)?,
        nom_temperature: need_num(file, lib, "nom_temperature", &w)?,
    })
}

/// One of the four 2-D delay tables: indices from the group, else from its template.
fn read_table(file: &str, g: &Group, templates: &[Template], whose: &str) -> Result<Table> {
    let w = format!("{whose}: {}", g.kind);
    let tname = g.args.first().map(String::as_str).unwrap_or("");
    let tpl = templates.iter().find(|t| t.name == tname);
    let index_1 = match g.complex("index_1") {
        Some(a) => number_list(file, &format!("{w}: index_1"), a)?,
        None => tpl
            .map(|t| t.index_1.clone())
            .ok_or_else(|| anyhow!("{file}: {w}: no index_1 and no template '{tname}'"))?,
    };
    let index_2 = match g.complex("index_2") {
        Some(a) => number_list(file, &format!("{w}: index_2"), a)?,
        None => tpl
            .and_then(|t| t.index_2.clone())
            .ok_or_else(|| anyhow!("{file}: {w}: no index_2 and no 2-D template '{tname}'"))?,
    };
    let vals = g
        .complex("values")
        .ok_or_else(|| anyhow!("{file}: {w}: values missing"))?;
    let mut values = Vec::with_capacity(vals.len());
    for (k, row) in vals.iter().enumerate() {
        values.push(number_list(
            file,
            &format!("{w}: values row {}", k + 1),
            std::slice::from_ref(row),
        )?);
    }
    if values.len() != index_1.len() {
        bail!(
            "{file}: {w}: {} rows of values for {} index_1 points",
            values.len(),
            index_1.len()
        );
    }
    for (k, row) in values.iter().enumerate() {
        if row.len() != index_2.len() {
            bail!(
                "{file}: {w}: values row {} has {} entries for {} index_2 points",
                k + 1,
                row.len(),
                index_2.len()
            );
        }
    }
    Ok(Table {
        index_1,
        index_2,
        values,
    })
}

fn read_timing(file: &str, t: &Group, templates: &[Template], whose: &str) -> Result<KitTiming> {
    let related_pin = need(file, t, "related_pin", &format!("{whose}: timing"))?.to_string();
    let w = format!("{whose}: timing related_pin {related_pin}");
    let timing_sense = match t.simple("timing_sense") {
        None => None,
        Some("positive_unate") => Some(TimingSense::PositiveUnate),
        Some("negative_unate") => Some(TimingSense::NegativeUnate),
        Some("non_unate") => Some(TimingSense::NonUnate),
        Some(other) => bail!("{file}: {w}: unknown timing_sense '{other}'"),
    };
    let table = |kind: &str| -> Result<Option<Table>> {
        match t.children(kind).next() {
            Some(g) => Ok(Some(read_table(file, g, templates, &w)?)),
            None => Ok(None),
        }
    };
    let cell_rise = table("cell_rise")?;
    let rise_transition = table("rise_transition")?;
    let cell_fall = table("cell_fall")?;
    let fall_transition = table("fall_transition")?;
    // Template of the delay tables; for timing groups without them (constraints), the
    // template of the first table group present.
    let template = [
        "cell_rise",
        "rise_transition",
        "cell_fall",
        "fall_transition",
    ]
    .iter()
    .find_map(|k| t.children(k).next())
    .or_else(|| t.groups.first())
    .and_then(|g| g.args.first().cloned())
    .unwrap_or_default();
    Ok(KitTiming {
        related_pin,
        timing_sense,
        timing_type: t.simple("timing_type").map(str::to_string),
        when: t.simple("when").map(str::to_string),
        sdf_cond: t.simple("sdf_cond").map(str::to_string),
        template,
        cell_rise,
        rise_transition,
        cell_fall,
        fall_transition,
    })
}

fn read_cell(file: &str, c: &Group, templates: &[Template]) -> Result<KitCell> {
    let name = c.args[0].clone();
    let w = format!("cell {name}");
    let area = need_num(file, c, "area", &w)?;
    let mut pins = Vec::new();
    for p in c.children("pin") {
        if p.args.is_empty() {
            bail!("{file}: {w}: pin group without a name");
        }
        for pname in &p.args {
            let pw = format!("{w}: pin {pname}");
            let direction = match need(file, p, "direction", &pw)? {
                "input" => Direction::Input,
                "output" => Direction::Output,
                // an internal node of a state table, not a port of the cell
                "internal" => continue,
                other => bail!("{file}: {pw}: direction '{other}' is not read by vicorner"),
            };
            let capacitance = match p.simple("capacitance") {
                Some(s) => Some(number(file, &format!("{pw}: capacitance"), s)?),
                None => None,
            };
            let timings = p
                .children("timing")
                .map(|t| read_timing(file, t, templates, &pw))
                .collect::<Result<Vec<_>>>()?;
            pins.push(KitPin {
                name: pname.clone(),
                direction,
                function: p.simple("function").map(str::to_string),
                capacitance,
                timings,
            });
        }
    }
    Ok(KitCell { name, area, pins })
}

/// Reads the header of a Liberty file and the named cells, in the order asked.
///
/// Refuses (the error names the file): a missing or unreadable file, a syntax error (with its
/// line), a missing header attribute, units other than time 1ns, capacitance (1,pf) and
/// voltage 1V, an absent cell, a table whose values do not match its indices. Pins with
/// direction `internal` (state-table nodes) are left out; other directions than input,
/// output and internal are refused.
pub fn read_library(path: &Path, cells: &[&str]) -> Result<KitLibrary> {
    read_cells(path, Some(cells))
}

/// Reads the header of a Liberty file and every cell, in file order, with the checks of
/// `read_library`.
pub fn read_every_cell(path: &Path) -> Result<KitLibrary> {
    read_cells(path, None)
}

fn read_cells(path: &Path, cells: Option<&[&str]>) -> Result<KitLibrary> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|e| anyhow!("{file}: cannot read Liberty file: {e}"))?;
    let top = parse_liberty(&text).map_err(|e| anyhow!("{file}: Liberty syntax error at {e}"))?;
    if top.kind != "library" {
        bail!("{file}: top group is '{}', expected library", top.kind);
    }
    let header = read_header(&file, &top)?;
    let every: Vec<&str> = top.children("cell").filter_map(|c| c.args.first().map(String::as_str)).collect();
    let cells = cells.unwrap_or(&every);
    let mut out = Vec::with_capacity(cells.len());
    for &name in cells {
        let c = top
            .children("cell")
            .find(|c| c.args.first().map(String::as_str) == Some(name))
            .ok_or_else(|| anyhow!("{file}: cell {name} absent"))?;
        out.push(read_cell(&file, c, &header.templates)?);
    }
    Ok(KitLibrary { header, cells: out })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn kit_lib() -> PathBuf {
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        PathBuf::from(format!(
            "{}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
            pdk_root
        ))
    }

    fn fixture(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/fixtures/liberty")
            .join(name)
    }

    fn small_text() -> String {
        std::fs::read_to_string(fixture("small.lib")).unwrap()
    }

    /// Writes `text` to a temporary file and reads it with `cells`.
    fn read_text(text: &str, cells: &[&str]) -> (tempfile::TempDir, PathBuf, Result<KitLibrary>) {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("variant.lib");
        std::fs::write(&path, text).unwrap();
        let r = read_library(&path, cells);
        (dir, path, r)
    }

    fn err_of(text: &str, cells: &[&str]) -> String {
        let (_d, path, r) = read_text(text, cells);
        let e = format!("{:#}", r.expect_err("variant must be refused"));
        assert!(
            e.contains(&path.display().to_string()),
            "error does not name the file: {e}"
        );
        e
    }

    #[test]
    fn kit_header() {
        let lib = read_library(&kit_lib(), &[]).unwrap();
        let h = &lib.header;
        assert_eq!(h.name, "sg13g2_stdcell_typ_1p20V_25C");
        let t = &h.thresholds;
        assert_eq!(
            (t.input_threshold_pct_rise, t.input_threshold_pct_fall),
            (50.0, 50.0)
        );
        assert_eq!(
            (t.output_threshold_pct_rise, t.output_threshold_pct_fall),
            (50.0, 50.0)
        );
        assert_eq!(
            (
                t.slew_lower_threshold_pct_rise,
                t.slew_upper_threshold_pct_rise
            ),
            (20.0, 80.0)
        );
        assert_eq!(
            (
                t.slew_lower_threshold_pct_fall,
                t.slew_upper_threshold_pct_fall
            ),
            (20.0, 80.0)
        );
        assert_eq!(t.slew_derate_from_library, 1.0);
        assert_eq!(h.time_unit, "1ns");
        assert_eq!(h.voltage_unit, "1V");
        assert_eq!(h.current_unit, "1uA");
        assert_eq!(h.pulling_resistance_unit, "1kohm");
        assert_eq!(h.leakage_power_unit, "1pW");
        assert_eq!(h.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(h.nom_voltage, 1.2);
        assert_eq!(h.nom_temperature, 25.0);
        let d = h
            .templates
            .iter()
            .find(|t| t.name == "TIMING_DELAY_7x7ds1")
            .unwrap();
        assert_eq!(d.group, "lu_table_template");
        assert_eq!(
            d.index_1,
            vec![0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
        );
        assert_eq!(
            d.variable_2.as_deref(),
            Some("total_output_net_capacitance")
        );
        let names: Vec<&str> = h.templates.iter().map(|t| t.name.as_str()).collect();
        assert_eq!(
            names,
            [
                "CONSTRAINT_4x4",
                "POWER_7x7ds1",
                "TIMING_DELAY_7x7ds1",
                "mpw_CONSTRAINT_4x4",
                "passive_POWER_7x1ds1"
            ]
        );
        let p = h
            .templates
            .iter()
            .find(|t| t.name == "passive_POWER_7x1ds1")
            .unwrap();
        assert_eq!(
            (p.group.as_str(), p.index_2.is_none()),
            ("power_lut_template", true)
        );
    }

    #[test]
    fn kit_cells() {
        let lib = read_library(&kit_lib(), &["sg13g2_nand3b_1", "sg13g2_buf_8"]).unwrap();
        assert_eq!(lib.cells.len(), 2);
        let nand = &lib.cells[0];
        assert_eq!(nand.name, "sg13g2_nand3b_1");
        assert_eq!(nand.area, 12.7008);
        let dirs: Vec<(&str, Direction)> = nand
            .pins
            .iter()
            .map(|p| (p.name.as_str(), p.direction))
            .collect();
        for (name, dir) in [
            ("A_N", Direction::Input),
            ("B", Direction::Input),
            ("C", Direction::Input),
            ("Y", Direction::Output),
        ] {
            assert!(
                dirs.contains(&(name, dir)),
                "{name} {dir:?} not in {dirs:?}"
            );
        }
        assert_eq!(dirs.len(), 4);
        let y = nand.pins.iter().find(|p| p.name == "Y").unwrap();
        assert_eq!(y.function.as_deref(), Some("!(!A_N*B*C)"));
        let arcs: Vec<(&str, Option<TimingSense>)> = y
            .timings
            .iter()
            .map(|t| (t.related_pin.as_str(), t.timing_sense))
            .collect();
        assert_eq!(
            arcs,
            [
                ("A_N", Some(TimingSense::PositiveUnate)),
                ("B", Some(TimingSense::NegativeUnate)),
                ("C", Some(TimingSense::NegativeUnate)),
            ]
        );
        for t in &y.timings {
            assert_eq!(t.template, "TIMING_DELAY_7x7ds1");
            assert_eq!(t.timing_type.as_deref(), Some("combinational"));
            for tab in [
                &t.cell_rise,
                &t.rise_transition,
                &t.cell_fall,
                &t.fall_transition,
            ] {
                let tab = tab.as_ref().unwrap();
                assert_eq!((tab.values.len(), tab.values[0].len()), (7, 7));
            }
        }
        let a = nand.pins.iter().find(|p| p.name == "A_N").unwrap();
        assert_eq!(a.capacitance, Some(0.00222256));
        let buf = &lib.cells[1];
        let x = buf
            .pins
            .iter()
            .find(|p| p.direction == Direction::Output)
            .unwrap();
        let cr = x.timings[0].cell_rise.as_ref().unwrap();
        assert_eq!(
            cr.index_2,
            vec![0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4]
        );
        assert_eq!(
            cr.index_1,
            vec![0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
        );
    }

    #[test]
    fn kit_state_dependent_arc() {
        let lib = read_library(&kit_lib(), &["sg13g2_a21o_1"]).unwrap();
        let x = lib.cells[0].pins.iter().find(|p| p.name == "X").unwrap();
        let t = &x.timings[0];
        assert_eq!(t.related_pin, "A1");
        assert_eq!(t.when.as_deref(), Some("!B1"));
        assert_eq!(t.sdf_cond.as_deref(), Some("B1 == 1'b0"));
    }

    #[test]
    fn kit_absent_cell_named() {
        let e = format!(
            "{:#}",
            read_library(&kit_lib(), &["sg13g2_nand3b_1", "sg13g2_nosuch_9"]).unwrap_err()
        );
        assert!(e.contains("sg13g2_nosuch_9"), "{e}");
        assert!(e.contains("sg13g2_stdcell_typ_1p20V_25C.lib"), "{e}");
    }

    #[test]
    fn missing_file_named() {
        let p = fixture("no_such_file.lib");
        let e = format!("{:#}", read_library(&p, &[]).unwrap_err());
        assert!(e.contains("no_such_file.lib"), "{e}");
    }

    #[test]
    fn garbled_file_named_with_line() {
        let p = fixture("garbled.lib");
        let e = format!("{:#}", read_library(&p, &[]).unwrap_err());
        assert!(e.contains("garbled.lib"), "{e}");
        assert!(e.contains("line 10") && e.contains("'}'"), "{e}");
    }

    #[test]
    fn small_fixture() {
        let lib = read_library(&fixture("small.lib"), &["gate_t", "inv_t"]).unwrap();
        assert_eq!(lib.header.name, "small_test");
        let d = &lib.header.templates[0];
        assert_eq!(
            d.index_2,
            Some(vec![0.001, 0.2]),
            "continuation inside a string"
        );
        let inv = &lib.cells[1];
        assert_eq!(inv.area, 3.5);
        let y = &inv.pins[1];
        let t = &y.timings[0];
        assert_eq!(t.template, "DELAY_3x2");
        let cr = t.cell_rise.as_ref().unwrap();
        // indices from the template when the table has none
        assert_eq!(cr.index_1, vec![0.01, 0.1, 1.0]);
        assert_eq!(cr.index_2, vec![0.001, 0.2]);
        assert_eq!(
            cr.values,
            vec![vec![0.011, 0.12], vec![0.021, 0.13], vec![0.031, 0.14]]
        );
        // the table's own indices over the template's
        let rt = t.rise_transition.as_ref().unwrap();
        assert_eq!(rt.index_1, vec![0.02, 0.2, 2.0]);
        assert_eq!(rt.index_2, vec![0.001, 0.3]);
        assert_eq!(t.cell_fall.as_ref().unwrap().values[0][0], -0.005);
        // internal pin left out, `pin (CLK, E)` gives two pins
        let gate = &lib.cells[0];
        let names: Vec<&str> = gate.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["CLK", "E", "Q"]);
        let q = &gate.pins[2].timings[0];
        assert_eq!(q.when.as_deref(), Some("E"));
        assert_eq!(q.sdf_cond.as_deref(), Some("E == 1'b1"));
        assert!(q.rise_transition.is_none());
    }

    #[test]
    fn units_refused_just_past() {
        let t = small_text();
        for (from, to, what) in [
            ("time_unit : \"1ns\"", "time_unit : \"1ps\"", "time_unit"),
            ("time_unit : \"1ns\"", "time_unit : \"10ns\"", "time_unit"),
            (
                "voltage_unit : \"1V\"",
                "voltage_unit : \"1mV\"",
                "voltage_unit",
            ),
            (
                "capacitive_load_unit (1,pf)",
                "capacitive_load_unit (1,ff)",
                "capacitive_load_unit",
            ),
            (
                "capacitive_load_unit (1,pf)",
                "capacitive_load_unit (10,pf)",
                "capacitive_load_unit",
            ),
        ] {
            let e = err_of(&t.replace(from, to), &[]);
            assert!(e.contains(what), "{e}");
        }
    }

    #[test]
    fn missing_header_attributes_refused() {
        let t = small_text();
        for attr in [
            "time_unit",
            "voltage_unit",
            "current_unit",
            "pulling_resistance_unit",
            "leakage_power_unit",
            "capacitive_load_unit",
            "input_threshold_pct_rise",
            "input_threshold_pct_fall",
            "output_threshold_pct_rise",
            "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_fall",
            "slew_derate_from_library",
            "nom_voltage",
            "nom_temperature",
        ] {
            let text: String = t
                .lines()
                .filter(|l| !l.trim_start().starts_with(&format!("{attr} ")))
                .map(|l| format!("{l}\n"))
                .collect();
            assert!(text.len() < t.len(), "{attr} not in fixture");
            let e = err_of(&text, &[]);
            assert!(e.contains(attr), "{attr}: {e}");
        }
    }

    #[test]
    fn absent_cell_in_fixture_named() {
        let e = err_of(&small_text(), &["inv_t", "nand_t"]);
        assert!(e.contains("nand_t"), "{e}");
    }

    #[test]
    fn table_size_mismatch_refused() {
        let t = small_text();
        // one row too few, one row too many, one entry too few, one entry too many
        for (from, to, what) in [
            (
                "\"0.021, 0.13\", \\\n            \"0.031, 0.14\" \\",
                "\"0.021, 0.13\" \\",
                "2 rows",
            ),
            (
                "\"0.031, 0.14\" \\",
                "\"0.031, 0.14\", \"0.04, 0.15\" \\",
                "4 rows",
            ),
            ("values (\"-0.005, 0.1\"", "values (\"-0.005\"", "1 entries"),
            (
                "values (\"-0.005, 0.1\"",
                "values (\"-0.005, 0.1, 0.2\"",
                "3 entries",
            ),
        ] {
            let text = t.replacen(from, to, 1);
            assert_ne!(text, t, "{from} not in fixture");
            let e = err_of(&text, &["inv_t"]);
            assert!(
                e.contains(what) && e.contains("inv_t") && e.contains("pin Y"),
                "{e}"
            );
        }
    }

    #[test]
    fn other_directions() {
        let t = small_text();
        let e = err_of(
            &t.replace("direction : input;", "direction : inout;"),
            &["inv_t"],
        );
        assert!(e.contains("inout") && e.contains("pin A"), "{e}");
        let e = err_of(&t.replace("direction : input;", ""), &["inv_t"]);
        assert!(e.contains("direction") && e.contains("pin A"), "{e}");
    }

    #[test]
    fn bad_number_and_sense_refused() {
        let t = small_text();
        let e = err_of(&t.replace("area : 3.5;", "area : 3.5x;"), &["inv_t"]);
        assert!(e.contains("area") && e.contains("3.5x"), "{e}");
        let e = err_of(&t.replace("negative_unate", "negtive_unate"), &["inv_t"]);
        assert!(e.contains("negtive_unate"), "{e}");
    }

    #[test]
    fn parse_generic_tree() {
        let g = parse_liberty(
            "/* c */ library (x) { /* a\n b */ time_unit : 1ns ; capacitive_load_unit (1,pf);\n\
             s : \"q \\\"x\\\" \\\\ y\"; e : A & B;\n\
             t (T) { values ( \\\n \"1, 2\", \\\n \"3, -4e-05\" \\\n ); }\n\
             u () { } }\n",
        )
        .unwrap();
        assert_eq!(
            (g.kind.as_str(), g.args.as_slice()),
            ("library", &["x".to_string()][..])
        );
        assert_eq!(g.simple("time_unit"), Some("1ns"));
        assert_eq!(g.simple("s"), Some("q \"x\" \\ y"));
        assert_eq!(g.simple("e"), Some("A & B"));
        assert_eq!(g.complex("capacitive_load_unit").unwrap(), ["1", "pf"]);
        let t = g.children("t").next().unwrap();
        assert_eq!(t.complex("values").unwrap(), ["1, 2", "3, -4e-05"]);
        assert!(g.children("u").next().unwrap().args.is_empty());
    }

    #[test]
    fn parse_errors_give_line() {
        for (text, line, what) in [
            ("library (x) {\n a : 1\n}\n", 3, "';'"),
            ("library (x) {\n a : 1;\n}\n}\n", 4, "end of file"),
            ("library (x) {\n a (1, 2 ;\n}\n", 2, "')'"),
            ("library (x) {\n /* open\n}\n", 2, "'*/'"),
            ("library (x) {\n s : \"open\n}\n", 2, "'\"'"),
            ("library (x) {\n a (1) \n b : 2;\n}\n", 3, "';' or '{'"),
            ("library (x) {\n , \n}\n", 2, "name"),
        ] {
            let e = parse_liberty(text).unwrap_err();
            assert_eq!(e.line, line, "{text:?}: {e}");
            assert!(e.message.contains(what), "{text:?}: {e}");
        }
    }

    /// Whole shipped file (33,783 lines): measured 20 ms in release, 230 ms in debug here.
    #[test]
    fn kit_whole_file_parse_time() {
        let text = std::fs::read_to_string(kit_lib()).unwrap();
        let t0 = std::time::Instant::now();
        let g = parse_liberty(&text).unwrap();
        let dt = t0.elapsed().as_secs_f64();
        assert_eq!(g.children("cell").count(), 84);
        let limit = if cfg!(debug_assertions) { 5.0 } else { 0.5 };
        assert!(dt < limit, "parse took {dt} s, limit {limit} s");
    }

    #[test]
    fn kit_inout_cell_refused() {
        let e = format!(
            "{:#}",
            read_library(&kit_lib(), &["sg13g2_sighold"]).unwrap_err()
        );
        assert!(
            e.contains("sg13g2_sighold") && e.contains("pin SH") && e.contains("inout"),
            "{e}"
        );
    }
}
