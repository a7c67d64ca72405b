//! SDF reader

use std::path::Path;

use anyhow::{Result, anyhow};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::take_while1,
    character::complete::{char, digit0, digit1, one_of},
    combinator::{opt, recognize},
    error::{ErrorKind, ParseError},
};

use super::{Delay, DelayFile, Edge, Port, SdfCell, Triple};
use crate::logic;

/// Reads an SDF file; every error names the file and the line.
pub fn read_file(path: &Path) -> Result<DelayFile> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| anyhow!("{}: cannot read: {e}", path.display()))?;
    read(&text).map_err(|e| anyhow!("{}: {e:#}", path.display()))
}

/// Reads SDF text; every error names the 1-based line of the fault.
pub fn read(text: &str) -> Result<DelayFile> {
    let mut reader = Reader { text, shift: None };
    match reader.delay_file(text) {
        Ok((_, file)) => Ok(file),
        Err(nom::Err::Error(e)) | Err(nom::Err::Failure(e)) => {
            let message = e
                .message
                .unwrap_or_else(|| format!("syntax error, found {}", found(e.input)));
            Err(anyhow!("line {}: {message}", reader.line(e.input)))
        }
        Err(nom::Err::Incomplete(_)) => Err(anyhow!("line 1: incomplete input")),
    }
}

/// Entries the reader knows the place of; any other keyword is refused as not read.
const KNOWN: [&str; 20] = [
    "DELAYFILE",
    "SDFVERSION",
    "DESIGN",
    "DATE",
    "VENDOR",
    "PROGRAM",
    "VERSION",
    "DIVIDER",
    "VOLTAGE",
    "PROCESS",
    "TEMPERATURE",
    "TIMESCALE",
    "CELL",
    "CELLTYPE",
    "INSTANCE",
    "DELAY",
    "ABSOLUTE",
    "IOPATH",
    "COND",
    "INTERCONNECT",
];

/// Constructs that can follow a COND expression; a parenthesis opening one of them ends it.
const CONSTRUCTS: [&str; 13] = [
    "IOPATH",
    "INTERCONNECT",
    "PORT",
    "DEVICE",
    "NETDELAY",
    "COND",
    "CONDELSE",
    "RETAIN",
    "PATHPULSE",
    "PATHPULSEPERCENT",
    "SETUP",
    "HOLD",
    "WIDTH",
];

/// nom error: where it happened and, once the reader knows, what went wrong.
#[derive(Debug)]
struct PErr<'a> {
    input: &'a str,
    message: Option<String>,
}

impl<'a> ParseError<&'a str> for PErr<'a> {
    fn from_error_kind(input: &'a str, _kind: ErrorKind) -> Self {
        PErr {
            input,
            message: None,
        }
    }
    fn append(_input: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

type Res<'a, T> = IResult<&'a str, T, PErr<'a>>;

fn fail<'a, T>(at: &'a str, message: String) -> Res<'a, T> {
    Err(nom::Err::Failure(PErr {
        input: at,
        message: Some(message),
    }))
}

fn expected<'a, T>(at: &'a str, what: &str) -> Res<'a, T> {
    fail(at, format!("expected {what}, found {}", found(at)))
}

fn found(at: &str) -> String {
    if at.is_empty() {
        return "end of file".to_string();
    }
    let token: String = at.chars().take(24).take_while(|c| *c != '\n').collect();
    format!("'{}'", token.trim_end())
}

/// Skips white space and comments, `// ...` to the end of the line and `/* ... */`. An
/// unclosed `/*` is left in place, so the next token names it.
fn ws(mut i: &str) -> &str {
    loop {
        i = i.trim_start_matches([' ', '\t', '\r', '\n']);
        if let Some(r) = i.strip_prefix("//") {
            i = r.find('\n').map_or("", |k| &r[k..]);
        } else if let Some(r) = i.strip_prefix("/*")
            && let Some(k) = r.find("*/")
        {
            i = &r[k + 2..];
        } else {
            return i;
        }
    }
}

/// The text with each comment replaced by a space.
fn without_comments(text: &str) -> String {
    let mut out = String::new();
    let mut rest = text;
    while let Some(k) = rest.find('/') {
        out.push_str(&rest[..k]);
        let tail = &rest[k..];
        if let Some(t) = tail.strip_prefix("//") {
            out.push(' ');
            rest = t.find('\n').map_or("", |n| &t[n..]);
        } else if let Some(t) = tail.strip_prefix("/*") {
            out.push(' ');
            rest = t.find("*/").map_or("", |n| &t[n + 2..]);
        } else {
            out.push('/');
            rest = &tail[1..];
        }
    }
    out.push_str(rest);
    out
}

/// The `//` comment lines before `(DELAYFILE`, each without its slashes and one space after
/// them; blank lines between them are passed over.
fn leading_comments(text: &str) -> Vec<String> {
    let mut out = Vec::new();
    for line in text.lines() {
        let t = line.trim();
        if t.is_empty() {
            continue;
        }
        let Some(c) = t.strip_prefix("//") else { break };
        out.push(c.strip_prefix(' ').unwrap_or(c).trim_end().to_string());
    }
    out
}

fn keyword(i: &str) -> Res<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphabetic()).parse(i)
}

/// `"..."`: the text between the quotes as written, escapes kept.
fn qstring(i: &str) -> Res<'_, String> {
    let Some(body) = i.strip_prefix('"') else {
        return expected(i, "a quoted string");
    };
    let mut chars = body.char_indices();
    while let Some((k, c)) = chars.next() {
        match c {
            '"' => return Ok((&body[k + 1..], body[..k].to_string())),
            '\\' => {
                chars.next();
            }
            _ => {}
        }
    }
    fail(i, "quoted string without its closing '\"'".to_string())
}

/// An identifier or hierarchical path: `u1/A0`, `d[0]`, `a\.b`.
fn name(i: &str) -> Res<'_, &str> {
    let mut end = 0;
    let mut chars = i.char_indices();
    while let Some((k, c)) = chars.next() {
        if c.is_ascii_alphanumeric() || matches!(c, '_' | '$' | '/' | '.' | '[' | ']') {
            end = k + c.len_utf8();
        } else if c == '\\' {
            match chars.next() {
                Some((j, e)) if !e.is_whitespace() => end = j + e.len_utf8(),
                _ => break,
            }
        } else {
            break;
        }
    }
    if end == 0 {
        return Err(nom::Err::Error(PErr {
            input: i,
            message: None,
        }));
    }
    Ok((&i[end..], &i[..end]))
}

/// A real number as SDF writes it: `0.064`, `-1.5e-3`, `.6`, `25`.
fn number_text(i: &str) -> Res<'_, &str> {
    recognize((
        opt(one_of("+-")),
        alt((
            recognize((digit1, opt((char('.'), digit0)))),
            recognize((char('.'), digit1)),
        )),
        opt((one_of("eE"), opt(one_of("+-")), digit1)),
    ))
    .parse(i)
}

/// The number times ten to the power `shift`, scaled in its text so that `64.1` at 1ps
/// becomes exactly the double nearest 0.0641.
fn scaled(text: &str, shift: i32) -> Option<f64> {
    let (mantissa, exponent) = match text.find(['e', 'E']) {
        Some(k) => (&text[..k], text[k + 1..].parse::<i32>().ok()?),
        None => (text, 0),
    };
    let value: f64 = format!("{mantissa}e{}", exponent.checked_add(shift)?)
        .parse()
        .ok()?;
    value.is_finite().then_some(value)
}

struct Reader<'t> {
    text: &'t str,
    /// Power of ten from the file's TIMESCALE unit to ns, once read.
    shift: Option<i32>,
}

enum Item<'a> {
    Close,
    Entry { keyword: &'a str, at: &'a str },
}

impl<'t> Reader<'t> {
    fn line(&self, at: &str) -> usize {
        let pos = self.text.len() - at.len();
        let pos = if at.trim().is_empty() {
            self.text.trim_end().len()
        } else {
            pos
        };
        self.text[..pos].matches('\n').count() + 1
    }

    /// The next `(KEYWORD` or the `)` that closes `whose`.
    fn item<'a>(&self, i: &'a str, whose: &str) -> Res<'a, Item<'a>> {
        let i = ws(i);
        if let Some(r) = i.strip_prefix(')') {
            return Ok((r, Item::Close));
        }
        let Some(r) = i.strip_prefix('(') else {
            return expected(i, &format!("'(' or ')' closing {whose}"));
        };
        match keyword(ws(r)) {
            Ok((r, keyword)) => Ok((r, Item::Entry { keyword, at: i })),
            Err(_) => expected(ws(r), &format!("an entry keyword in {whose}")),
        }
    }

    fn close<'a>(&self, i: &'a str, whose: &str) -> Res<'a, ()> {
        let i = ws(i);
        match i.strip_prefix(')') {
            Some(r) => Ok((r, ())),
            None => expected(i, &format!("')' closing {whose}")),
        }
    }

    fn refuse<'a, T>(&self, at: &'a str, keyword: &str, whose: &str) -> Res<'a, T> {
        if KNOWN.contains(&keyword) {
            fail(
                at,
                format!(
                    "{keyword} does not belong in {whose}; a parenthesis before it may be unbalanced"
                ),
            )
        } else {
            fail(at, format!("{keyword} in {whose} is not read"))
        }
    }

    fn delay_file<'a>(&mut self, text: &'a str) -> Res<'a, DelayFile> {
        let start = ws(text);
        let opened = start
            .strip_prefix('(')
            .map(ws)
            .and_then(|r| r.strip_prefix("DELAYFILE"))
            .filter(|r| !r.starts_with(|c: char| c.is_ascii_alphanumeric()));
        let Some(mut i) = opened else {
            return expected(start, "'(DELAYFILE'");
        };
        let whose = format!("DELAYFILE of line {}", self.line(start));

        // header entries, then cells
        let mut sdfversion = None;
        let mut design = None;
        let mut date = None;
        let mut vendor = None;
        let mut program = None;
        let mut version = None;
        let mut divider = None;
        let mut voltage = None;
        let mut process = None;
        let mut temperature = None;
        let mut timescale_text = None;
        let mut cells: Vec<SdfCell> = Vec::new();
        loop {
            let (r, item) = self.item(i, &whose)?;
            i = r;
            let Item::Entry { keyword, at } = item else {
                break;
            };
            if keyword == "CELL" {
                if self.shift.is_none() {
                    return fail(
                        at,
                        "CELL before TIMESCALE; the reader takes no default time unit".to_string(),
                    );
                }
                let (r, cell) = self.cell(i, at)?;
                cells.push(cell);
                i = r;
                continue;
            }
            let quoted_slot = match keyword {
                "SDFVERSION" => Some(&mut sdfversion),
                "DESIGN" => Some(&mut design),
                "DATE" => Some(&mut date),
                "VENDOR" => Some(&mut vendor),
                "PROGRAM" => Some(&mut program),
                "VERSION" => Some(&mut version),
                "PROCESS" => Some(&mut process),
                _ => None,
            };
            let header = quoted_slot.is_some()
                || matches!(keyword, "DIVIDER" | "VOLTAGE" | "TEMPERATURE" | "TIMESCALE");
            if !header {
                return self.refuse(at, keyword, "DELAYFILE");
            }
            if !cells.is_empty() {
                return fail(
                    at,
                    format!("{keyword} after a CELL; the header must stand before the first CELL"),
                );
            }
            let twice = || fail(at, format!("{keyword} given twice"));
            let r = ws(i);
            let r = if let Some(slot) = quoted_slot {
                let (r, value) = qstring(r)?;
                if slot.replace(value).is_some() {
                    return twice();
                }
                r
            } else {
                match keyword {
                    "DIVIDER" => {
                        let Some(c) = r.chars().next().filter(|c| matches!(c, '/' | '.')) else {
                            return expected(r, "'/' or '.' after DIVIDER");
                        };
                        if divider.replace(c).is_some() {
                            return twice();
                        }
                        &r[1..]
                    }
                    "VOLTAGE" | "TEMPERATURE" => {
                        let (r, value) = if r.starts_with(')') {
                            (r, None)
                        } else {
                            let (r, t) = triple_body(r, 0)?;
                            (r, Some(t))
                        };
                        let slot = if keyword == "VOLTAGE" {
                            &mut voltage
                        } else {
                            &mut temperature
                        };
                        if slot.is_some() {
                            return twice();
                        }
                        *slot = Some(value);
                        r
                    }
                    _ => {
                        if self.shift.is_some() {
                            return twice();
                        }
                        let (r, (shift, text)) = timescale(r)?;
                        self.shift = Some(shift);
                        timescale_text = Some(text);
                        r
                    }
                }
            };
            let (r, _) = self.close(r, keyword)?;
            i = r;
        }

        // required entries and the end of the file
        let Some(sdfversion) = sdfversion else {
            return fail(start, "SDFVERSION missing".to_string());
        };
        if cells.is_empty() {
            return fail(i, format!("{whose} holds no CELL"));
        }
        let rest = ws(i);
        if !rest.is_empty() {
            let closed = self.text[..self.text.len() - i.len()].matches('\n').count() + 1;
            return expected(
                rest,
                &format!("end of file after {whose} (closed on line {closed})"),
            );
        }
        Ok((
            rest,
            DelayFile {
                comments: leading_comments(self.text),
                sdfversion,
                design,
                date,
                vendor,
                program,
                version,
                divider,
                voltage: voltage.flatten(),
                process,
                temperature: temperature.flatten(),
                timescale: timescale_text.unwrap_or_default(),
                cells,
            },
        ))
    }

    fn cell<'a>(&self, i: &'a str, at: &'a str) -> Res<'a, SdfCell> {
        let line = self.line(at);
        let whose = format!("CELL of line {line}");

        // cell type and instance
        let before = ws(i);
        let (i, item) = self.item(i, &whose)?;
        let Item::Entry {
            keyword: "CELLTYPE",
            ..
        } = item
        else {
            return expected(before, &format!("(CELLTYPE \"...\") first in {whose}"));
        };
        let (i, celltype) = qstring(ws(i))?;
        let (i, _) = self.close(i, "CELLTYPE")?;
        let before = ws(i);
        let (i, item) = self.item(i, &whose)?;
        let Item::Entry {
            keyword: "INSTANCE",
            ..
        } = item
        else {
            return expected(before, &format!("(INSTANCE ...) after CELLTYPE in {whose}"));
        };
        let i = ws(i);
        if i.starts_with('*') {
            return fail(
                i,
                "INSTANCE * (every instance of a cell type) is not read".to_string(),
            );
        }
        let (i, instance) = opt(name).parse(i)?;
        let (mut i, _) = self.close(i, "INSTANCE")?;

        // timing specifications
        let mut delays = Vec::new();
        loop {
            let (r, item) = self.item(i, &whose)?;
            i = r;
            match item {
                Item::Close => break,
                Item::Entry {
                    keyword: "DELAY",
                    at,
                } => {
                    let (r, mut found) = self.delay(i, at)?;
                    delays.append(&mut found);
                    i = r;
                }
                Item::Entry { keyword, at } => return self.refuse(at, keyword, "CELL"),
            }
        }
        Ok((
            i,
            SdfCell {
                celltype,
                instance: instance.unwrap_or("").to_string(),
                delays,
                line,
            },
        ))
    }

    fn delay<'a>(&self, mut i: &'a str, at: &'a str) -> Res<'a, Vec<Delay>> {
        let whose = format!("DELAY of line {}", self.line(at));
        let mut delays = Vec::new();
        loop {
            let (r, item) = self.item(i, &whose)?;
            let Item::Entry { keyword, at } = item else {
                return Ok((r, delays));
            };
            match keyword {
                "ABSOLUTE" => {
                    let (r, mut found) = self.absolute(r, at)?;
                    delays.append(&mut found);
                    i = r;
                }
                "INCREMENT" => {
                    return fail(
                        at,
                        "INCREMENT delays are not read; only ABSOLUTE".to_string(),
                    );
                }
                _ => return self.refuse(at, keyword, "DELAY"),
            }
        }
    }

    fn absolute<'a>(&self, mut i: &'a str, at: &'a str) -> Res<'a, Vec<Delay>> {
        let whose = format!("ABSOLUTE of line {}", self.line(at));
        let mut delays = Vec::new();
        loop {
            let (r, item) = self.item(i, &whose)?;
            let Item::Entry { keyword, at } = item else {
                return Ok((r, delays));
            };
            let (r, delay) = match keyword {
                "IOPATH" => self.iopath(r, at, None)?,
                "COND" => self.cond(r, at)?,
                "INTERCONNECT" => self.interconnect(r, at)?,
                _ => return self.refuse(at, keyword, "ABSOLUTE"),
            };
            delays.push(delay);
            i = r;
        }
    }

    fn iopath<'a>(&self, i: &'a str, at: &'a str, cond: Option<String>) -> Res<'a, Delay> {
        let line = self.line(at);
        let i = ws(i);
        let (i, from) = port_spec(i)?;
        let i = ws(i);
        let Ok((i, to)) = name(i) else {
            return expected(i, "the output port of IOPATH");
        };
        let what = format!("IOPATH {} {to}", from.name);
        let (i, values) = self.values(i, at, &what)?;
        Ok((
            i,
            Delay::IoPath {
                cond,
                from,
                to: to.to_string(),
                values,
                line,
            },
        ))
    }

    fn interconnect<'a>(&self, i: &'a str, at: &'a str) -> Res<'a, Delay> {
        let line = self.line(at);
        let i = ws(i);
        let Ok((i, from)) = name(i) else {
            return expected(i, "the driving port of INTERCONNECT");
        };
        let i = ws(i);
        let Ok((i, to)) = name(i) else {
            return expected(i, "the load port of INTERCONNECT");
        };
        let what = format!("INTERCONNECT {from} {to}");
        let (i, values) = self.values(i, at, &what)?;
        Ok((
            i,
            Delay::Interconnect {
                from: from.to_string(),
                to: to.to_string(),
                values,
                line,
            },
        ))
    }

    /// `(COND expression (IOPATH ...))`
    fn cond<'a>(&self, i: &'a str, at: &'a str) -> Res<'a, Delay> {
        let i = ws(i);
        if i.starts_with('"') {
            return fail(i, "a COND name is not read".to_string());
        }
        let (rest, text) = condition_text(i)?;
        let expression = without_comments(text).split_whitespace().collect::<Vec<_>>().join(" ");
        if expression.is_empty() {
            return fail(at, "COND without an expression".to_string());
        }
        if let Err(e) = logic::parse_verilog(&expression) {
            return fail(i, format!("COND: {e:#}"));
        }
        let (r, item) = self.item(rest, "COND")?;
        let (r, delay) = match item {
            Item::Entry {
                keyword: "IOPATH",
                at: iopath_at,
            } => self.iopath(r, iopath_at, Some(expression))?,
            Item::Entry { keyword, .. } => {
                return fail(
                    rest,
                    format!(
                        "COND {expression} holds {keyword}: missing IOPATH, the one entry read in a COND"
                    ),
                );
            }
            Item::Close => return fail(at, format!("COND {expression}: missing IOPATH")),
        };
        let (r, _) = self.close(r, &format!("COND of line {}", self.line(at)))?;
        Ok((r, delay))
    }

    /// Values up to the closing parenthesis: one or two, each with a typ.
    fn values<'a>(&self, mut i: &'a str, at: &'a str, what: &str) -> Res<'a, Vec<Triple>> {
        let mut values = Vec::new();
        loop {
            i = ws(i);
            if let Some(r) = i.strip_prefix(')') {
                i = r;
                break;
            }
            if !i.starts_with('(') {
                let whose = format!("{what} of line {}", self.line(at));
                return expected(i, &format!("a value (min:typ:max) or ')' closing {whose}"));
            }
            let (r, value) = self.rvalue(i, at, what)?;
            values.push(value);
            i = r;
        }
        match values.len() {
            0 => fail(at, format!("{what} has no values")),
            1 | 2 => Ok((i, values)),
            n => fail(
                at,
                format!(
                    "{what} has {n} values; 1 (rise and fall alike) or 2 (rise, fall) are read"
                ),
            ),
        }
    }

    /// `(min:typ:max)` or `(value)` of a delay, scaled to ns; the typ must be there.
    fn rvalue<'a>(&self, i: &'a str, at: &'a str, what: &str) -> Res<'a, Triple> {
        let inner = ws(&i[1..]);
        if inner.starts_with(')') {
            return fail(i, format!("{what}: empty value () has no typ"));
        }
        if inner.starts_with('(') {
            return fail(i, format!("{what}: pulse rejection limits are not read"));
        }
        if let Ok((_, word)) = keyword(inner) {
            if word == "RETAIN" {
                return fail(i, format!("{what}: RETAIN is not read"));
            }
            let whose = format!("{what} of line {}", self.line(at));
            return expected(i, &format!("a value or ')' closing {whose}"));
        }
        let (r, value) = triple_body(inner, self.shift.unwrap_or(0))?;
        let r = ws(r);
        let Some(r) = r.strip_prefix(')') else {
            return expected(r, "')' closing the value");
        };
        if value.typ.is_none() {
            let text = &i[..i.len() - r.len()];
            return fail(
                i,
                format!("{what}: value {text} has no typ; Icarus reads only the typ field"),
            );
        }
        Ok((r, value))
    }
}

/// `A` or `(posedge A)`.
fn port_spec(i: &str) -> Res<'_, Port> {
    if let Some(r) = i.strip_prefix('(') {
        let r = ws(r);
        let word_end = r
            .find(|c: char| !c.is_ascii_alphanumeric())
            .unwrap_or(r.len());
        let edge = match &r[..word_end] {
            "posedge" => Edge::Posedge,
            "negedge" => Edge::Negedge,
            other => {
                return fail(
                    i,
                    format!("edge '{other}' is not read; only posedge and negedge"),
                );
            }
        };
        let r = ws(&r[word_end..]);
        let Ok((r, port)) = name(r) else {
            return expected(r, "a port name after the edge");
        };
        let r = ws(r);
        let Some(r) = r.strip_prefix(')') else {
            return expected(r, "')' closing the edge");
        };
        return Ok((
            r,
            Port {
                name: port.to_string(),
                edge: Some(edge),
            },
        ));
    }
    match name(i) {
        Ok((r, port)) => Ok((r, Port::plain(port))),
        Err(_) => expected(i, "the input port of IOPATH"),
    }
}

/// `min:typ:max` with any field empty, or one number standing for all three.
fn triple_body(i: &str, shift: i32) -> Res<'_, Triple> {
    let (i, min) = optional_number(ws(i), shift)?;
    let i = ws(i);
    let Some(r) = i.strip_prefix(':') else {
        return match min {
            Some(value) => Ok((i, Triple::all(value))),
            None => expected(i, "a number or min:typ:max"),
        };
    };
    let (r, typ) = optional_number(ws(r), shift)?;
    let r = ws(r);
    let Some(r) = r.strip_prefix(':') else {
        return expected(r, "':' before the max field");
    };
    let (r, max) = optional_number(ws(r), shift)?;
    Ok((r, Triple { min, typ, max }))
}

fn optional_number(i: &str, shift: i32) -> Res<'_, Option<f64>> {
    let Ok((r, text)) = number_text(i) else {
        return Ok((i, None));
    };
    if r.starts_with(|c: char| c.is_ascii_alphanumeric() || c == '.' || c == '_') {
        return expected(i, "a number");
    }
    match scaled(text, shift) {
        Some(value) => Ok((r, Some(value))),
        None => fail(i, format!("number {text} is out of range")),
    }
}

/// `1ns`, `100 ps`: the power of ten that takes the unit to ns, and the scale as `100ps`.
fn timescale(i: &str) -> Res<'_, (i32, String)> {
    let Ok((r, text)) = number_text(i) else {
        return expected(i, "a TIMESCALE such as 1ns");
    };
    let factor = match text.parse::<f64>() {
        Ok(1.0) => 0,
        Ok(10.0) => 1,
        Ok(100.0) => 2,
        _ => return fail(i, format!("TIMESCALE number {text} is not 1, 10 or 100")),
    };
    let r = ws(r);
    let unit_end = r
        .find(|c: char| !c.is_ascii_alphanumeric())
        .unwrap_or(r.len());
    let unit = &r[..unit_end];
    let power = match unit {
        "s" => 9,
        "ms" => 6,
        "us" => 3,
        "ns" => 0,
        "ps" => -3,
        "fs" => -6,
        _ => {
            return fail(
                r,
                format!(
                    "unknown TIMESCALE unit '{unit}'; the reader knows s, ms, us, ns, ps and fs"
                ),
            );
        }
    };
    Ok((&r[unit_end..], (factor + power, format!("{}{unit}", 10i32.pow(factor as u32)))))
}

/// The COND expression up to the parenthesis that opens the construct it wraps, or up to
/// the parenthesis that closes the COND.
fn condition_text(i: &str) -> Res<'_, &str> {
    let mut depth = 0usize;
    for (k, c) in i.char_indices() {
        match c {
            '(' => {
                let after = ws(&i[k + 1..]);
                let word_end = after
                    .find(|c: char| !c.is_ascii_alphabetic())
                    .unwrap_or(after.len());
                if CONSTRUCTS.contains(&&after[..word_end]) {
                    if depth > 0 {
                        return fail(i, "COND expression has an unclosed '('".to_string());
                    }
                    return Ok((&i[k..], &i[..k]));
                }
                depth += 1;
            }
            ')' if depth == 0 => return Ok((&i[k..], &i[..k])),
            ')' => depth -= 1,
            _ => {}
        }
    }
    fail(i, "COND not closed before the end of file".to_string())
}

#[cfg(test)]
mod tests {
    use super::super::fixtures::{MUX2_FOUR_DIGITS, MUX2_THREE_DIGITS};
    use super::*;

    /// The fixture with its 1-based line `n` replaced.
    fn with_line(text: &str, n: usize, new: &str) -> String {
        let mut lines: Vec<&str> = text.lines().collect();
        lines[n - 1] = new;
        lines.join("\n") + "\n"
    }

    fn error(text: &str) -> String {
        format!(
            "{:#}",
            read(text).expect_err("the reader accepted a faulty file")
        )
    }

    fn refused(what: &str, text: &str, line: usize, words: &[&str]) {
        println!("refused, {what}: expect line {line}, {words:?}");
        let e = error(text);
        println!("  {e}");
        assert!(e.starts_with(&format!("line {line}: ")), "{e}");
        for w in words {
            assert!(e.contains(w), "{e}");
        }
    }

    /// One IOPATH in a small file under a given TIMESCALE.
    fn one_iopath(timescale: &str, iopath: &str) -> String {
        format!(
            "(DELAYFILE\n (SDFVERSION \"3.0\")\n (TIMESCALE {timescale})\n (CELL\n  \
             (CELLTYPE \"sg13g2_buf_8\")\n  (INSTANCE u2)\n  (DELAY\n   (ABSOLUTE\n    \
             {iopath}\n   )\n  )\n )\n)\n"
        )
    }

    fn only_iopath(text: &str) -> Delay {
        let file = read(text).unwrap_or_else(|e| panic!("{e:#}"));
        file.cells[0].delays[0].clone()
    }

    #[test]
    fn opensta_three_digits() {
        println!("reading OpenSTA's mux2_1 file with three decimals");
        let f = read(MUX2_THREE_DIGITS).unwrap();
        assert_eq!(f.sdfversion, "3.0");
        assert_eq!(f.design.as_deref(), Some("top"));
        assert_eq!(f.date.as_deref(), Some("Sun Dec 20 12:41:52 2026"));
        assert_eq!(f.vendor.as_deref(), Some("Parallax"));
        assert_eq!(f.program.as_deref(), Some("STA"));
        assert_eq!(f.version.as_deref(), Some("3.1.0"));
        assert_eq!(f.divider, Some('/'));
        println!("header triples keep their empty typ");
        assert_eq!(
            f.voltage,
            Some(Triple {
                min: Some(1.2),
                typ: None,
                max: Some(1.2)
            })
        );
        assert_eq!(f.process.as_deref(), Some("1.000::1.000"));
        assert_eq!(
            f.temperature,
            Some(Triple {
                min: Some(25.0),
                typ: None,
                max: Some(25.0)
            })
        );

        println!("two cells: the top with 4 INTERCONNECT, u1 with 9 IOPATH of which 6 COND");
        assert_eq!(f.cells.len(), 2);
        let top = &f.cells[0];
        assert_eq!((top.celltype.as_str(), top.instance.as_str()), ("top", ""));
        assert_eq!(top.line, 13);
        assert_eq!(top.delays.len(), 4);
        assert_eq!(
            top.delays[3],
            Delay::Interconnect {
                from: "u1/X".into(),
                to: "x".into(),
                values: vec![Triple::all(0.0)],
                line: 21
            }
        );
        let mux = &f.cells[1];
        assert_eq!(
            (mux.celltype.as_str(), mux.instance.as_str(), mux.line),
            ("sg13g2_mux2_1", "u1", 25)
        );
        let paths: Vec<_> = f.iopaths().collect();
        assert_eq!(paths.len(), 9);
        assert_eq!(paths.iter().filter(|p| p.cond.is_some()).count(), 6);

        println!("COND A0==1'b1 && S==1'b1 IOPATH A1 X: rise 0.058 ns, fall 0.091 ns");
        let p = &paths[4];
        assert_eq!(p.cond, Some("A0==1'b1 && S==1'b1"));
        assert_eq!((p.from, p.to), (&Port::plain("A1"), "X"));
        assert_eq!(
            (p.instance, p.celltype, p.line),
            ("u1", "sg13g2_mux2_1", 37)
        );
        assert_eq!(p.rise, Triple::all(0.058));
        assert_eq!(p.fall, Triple::all(0.091));

        println!("default IOPATH S X: rise 0.099 ns, fall 0.121 ns");
        let p = &paths[6];
        assert_eq!((p.cond, p.from.name.as_str(), p.line), (None, "S", 40));
        assert_eq!((p.rise.typ, p.fall.typ), (Some(0.099), Some(0.121)));
    }

    #[test]
    fn opensta_four_digits() {
        println!("reading OpenSTA's mux2_1 file with four decimals and no date");
        let f = read(MUX2_FOUR_DIGITS).unwrap();
        assert_eq!(f.date, None);
        assert_eq!(f.cells.len(), 2);
        let paths: Vec<_> = f.iopaths().collect();
        assert_eq!(paths.len(), 9);
        let p = &paths[8];
        println!("COND A0==1'b0 && A1==1'b1 IOPATH S X: rise 0.0677 ns, fall 0.0964 ns");
        assert_eq!(p.cond, Some("A0==1'b0 && A1==1'b1"));
        assert_eq!((p.rise, p.fall), (Triple::all(0.0677), Triple::all(0.0964)));
    }

    #[test]
    fn comments_are_passed_over_and_the_leading_ones_kept() {
        println!("comments: two leading lines kept, a line comment and a block comment inside passed over");
        let inside = with_line(MUX2_THREE_DIGITS, 40, "    /* default\n first */ (IOPATH S X (0.099:0.099:0.099) (0.121:0.121:0.121))");
        let inside = with_line(&inside, 42, "    (COND A0==1'b1 && /* A1 low */ A1==1'b0 // S high");
        let text = format!("// corner: hot_lowsupply\n\n//library: x.lib  \n{}", inside.replace(" (DESIGN \"top\")", " (DESIGN \"top\") // the top module"));
        let f = read(&text).unwrap();
        assert_eq!(f.comments, ["corner: hot_lowsupply", "library: x.lib"]);
        let plain = read(MUX2_THREE_DIGITS).unwrap();
        assert!(plain.comments.is_empty());
        let values = |x: &DelayFile| x.iopaths().map(|p| (p.cond.map(str::to_string), p.from.clone(), p.rise, p.fall)).collect::<Vec<_>>();
        assert_eq!(values(&f), values(&plain));
        println!("comments: the IOPATH after a block comment keeps its own line");
        assert_eq!(f.iopaths().nth(6).unwrap().line, 44);
        assert_eq!(f.iopaths().nth(7).unwrap().cond, Some("A0==1'b1 && A1==1'b0"));
        println!("comments: an unclosed block comment is refused at its line");
        let open = with_line(MUX2_THREE_DIGITS, 40, "    /* never closed (IOPATH S X (0.099:0.099:0.099) (0.121:0.121:0.121))");
        refused("unclosed comment", &open, 40, &["found '/* never closed"]);
    }

    #[test]
    fn the_timescale_is_kept_as_read() {
        for (timescale, kept) in [("1ns", "1ns"), ("100 ps", "100ps"), ("10ns", "10ns"), ("1.0ns", "1ns")] {
            println!("TIMESCALE {timescale} kept as {kept}");
            assert_eq!(read(&one_iopath(timescale, "(IOPATH A X (1) (2))")).unwrap().timescale, kept);
        }
    }

    #[test]
    fn header_in_any_order() {
        println!("header entries permuted read the same as OpenSTA's order");
        let mut lines: Vec<&str> = MUX2_THREE_DIGITS.lines().collect();
        lines[1..12].reverse();
        let permuted = lines.join("\n");
        assert!(permuted.starts_with("(DELAYFILE\n (TIMESCALE 1ns)"));
        assert_eq!(read(&permuted).unwrap(), read(MUX2_THREE_DIGITS).unwrap());
    }

    #[test]
    fn timescale_converted_to_ns() {
        let path = "(IOPATH A X (64.1:64.1:64.1) (91.3))";
        for (timescale, iopath, rise, fall) in [
            ("1ps", path, 0.0641, 0.0913),
            ("100 ps", "(IOPATH A X (0.641) (0.913))", 0.0641, 0.0913),
            ("10ns", "(IOPATH A X (0.00641) (0.00913))", 0.0641, 0.0913),
            ("1.0ns", "(IOPATH A X (0.0641) (0.0913))", 0.0641, 0.0913),
            ("1fs", "(IOPATH A X (64100) (91300))", 0.0641, 0.0913),
            ("1us", "(IOPATH A X (1e-3) (2E-3))", 1.0, 2.0),
        ] {
            println!("TIMESCALE {timescale}: {iopath} is rise {rise} ns, fall {fall} ns");
            let Delay::IoPath { values, .. } = only_iopath(&one_iopath(timescale, iopath)) else {
                panic!("not an IOPATH")
            };
            assert_eq!(values, vec![Triple::all(rise), Triple::all(fall)]);
        }
    }

    #[test]
    fn timescale_refused() {
        let text = with_line(MUX2_THREE_DIGITS, 12, " (TIMESCALE 1 xs)");
        refused("unknown unit", &text, 12, &["unknown TIMESCALE unit 'xs'"]);
        let text = with_line(MUX2_THREE_DIGITS, 12, " (TIMESCALE 1NS)");
        refused(
            "unit in capitals",
            &text,
            12,
            &["unknown TIMESCALE unit 'NS'"],
        );
        let text = with_line(MUX2_THREE_DIGITS, 12, " (TIMESCALE 1000ps)");
        refused(
            "number just past 100",
            &text,
            12,
            &["1000 is not 1, 10 or 100"],
        );
        let text = with_line(MUX2_THREE_DIGITS, 12, "");
        refused("TIMESCALE missing", &text, 13, &["CELL before TIMESCALE"]);
    }

    #[test]
    fn values_read() {
        for (iopath, rise, fall) in [
            (
                "(IOPATH A X (-1.5e-3) (.6:7E-1:+0.9))",
                Triple::all(-0.0015),
                Triple {
                    min: Some(0.6),
                    typ: Some(0.7),
                    max: Some(0.9),
                },
            ),
            (
                "(IOPATH A X ( :0.1: ))",
                Triple {
                    min: None,
                    typ: Some(0.1),
                    max: None,
                },
                Triple {
                    min: None,
                    typ: Some(0.1),
                    max: None,
                },
            ),
            (
                "(IOPATH A X (1e-1:2e-1:3e-1))",
                Triple {
                    min: Some(0.1),
                    typ: Some(0.2),
                    max: Some(0.3),
                },
                Triple {
                    min: Some(0.1),
                    typ: Some(0.2),
                    max: Some(0.3),
                },
            ),
        ] {
            println!("{iopath}: rise {rise:?}, fall {fall:?}");
            let f = read(&one_iopath("1ns", iopath)).unwrap();
            let p = f.iopaths().next().unwrap();
            assert_eq!((p.rise, p.fall), (rise, fall));
        }
    }

    #[test]
    fn ports_read() {
        println!("edges on the IOPATH input");
        for (text, edge) in [
            ("(IOPATH (posedge A) X (0.1) (0.2))", Edge::Posedge),
            ("(IOPATH ( negedge A ) X (0.1) (0.2))", Edge::Negedge),
        ] {
            let Delay::IoPath { from, .. } = only_iopath(&one_iopath("1ns", text)) else {
                panic!("not an IOPATH")
            };
            assert_eq!(from.edge, Some(edge));
            assert_eq!(from.name, "A");
        }
        refused(
            "an edge other than posedge and negedge",
            &one_iopath("1ns", "(IOPATH (01 A) X (0.1) (0.2))"),
            9,
            &["edge '01' is not read"],
        );

        println!("hierarchical instance and escaped names");
        let text = one_iopath("1ns", "(INTERCONNECT a\\.b core/u1/d[0] (0.1))")
            .replace("(INSTANCE u2)", "(INSTANCE core/u2)");
        let f = read(&text).unwrap();
        assert_eq!(f.cells[0].instance, "core/u2");
        assert_eq!(
            f.cells[0].delays[0],
            Delay::Interconnect {
                from: "a\\.b".into(),
                to: "core/u1/d[0]".into(),
                values: vec![Triple::all(0.1)],
                line: 9
            }
        );
    }

    #[test]
    fn garbled_refused() {
        let text = with_line(
            MUX2_THREE_DIGITS,
            30,
            "    (IOPATH A0 X (0.064:0.064:0.064) (0.091:0.091:0.091)",
        );
        refused(
            "IOPATH not closed",
            &text,
            31,
            &["closing IOPATH A0 X of line 30", "found '(COND"],
        );
        let text = format!("{MUX2_THREE_DIGITS})\n");
        refused(
            "one ')' too many at the end",
            &text,
            49,
            &["end of file after DELAYFILE of line 1", "found ')'"],
        );
        let text = with_line(
            MUX2_THREE_DIGITS,
            44,
            "     (IOPATH S X (0.068:0.068:0.068) (0.096:0.096:0.096))))",
        );
        refused(
            "one ')' too many inside, seen where the file should end",
            &text,
            48,
            &["DELAYFILE of line 1 (closed on line 47)", "found ')'"],
        );
        let text = with_line(
            MUX2_THREE_DIGITS,
            35,
            "    (IOPATH A1 X junk (0.064:0.064:0.064) (0.091:0.091:0.091))",
        );
        refused("stray token", &text, 35, &["found 'junk"]);
        let text = with_line(MUX2_THREE_DIGITS, 16, "  (DELAY extra");
        refused("stray token after DELAY", &text, 16, &["found 'extra'"]);
        let cut: String = MUX2_THREE_DIGITS
            .lines()
            .take(32)
            .collect::<Vec<_>>()
            .join("\n");
        refused(
            "file cut short",
            &cut,
            32,
            &["closing ABSOLUTE of line 29", "end of file"],
        );
        refused("not SDF", "library (x) {\n}\n", 1, &["'(DELAYFILE'"]);
        refused("empty", "\n", 1, &["'(DELAYFILE'"]);
    }

    #[test]
    #[ignore = "listed miss: an extra ')' inside the file is seen where the file should end, \
                not on its own line"]
    fn extra_parenthesis_named_at_its_line() {
        let text = with_line(
            MUX2_THREE_DIGITS,
            44,
            "     (IOPATH S X (0.068:0.068:0.068) (0.096:0.096:0.096))))",
        );
        refused("one ')' too many on line 44", &text, 44, &["found ')'"]);
    }

    #[test]
    fn cond_refused() {
        let text = with_line(MUX2_THREE_DIGITS, 32, "     )");
        refused("COND holding no IOPATH", &text, 31, &["missing IOPATH"]);
        let text = with_line(MUX2_THREE_DIGITS, 32, "     (INTERCONNECT a b (0.1)))");
        refused(
            "COND holding INTERCONNECT",
            &text,
            32,
            &["holds INTERCONNECT", "missing IOPATH"],
        );
        let text = with_line(MUX2_THREE_DIGITS, 36, "    (COND A1=1'b1 &&");
        refused(
            "COND that parse_verilog cannot parse",
            &text,
            36,
            &["COND", "A1=1'b1 &&"],
        );
        let text = with_line(MUX2_THREE_DIGITS, 36, "    (COND (A0==1'b1 && S==1'b1");
        refused("COND with an unclosed '('", &text, 36, &["unclosed '('"]);
        let text = with_line(MUX2_THREE_DIGITS, 36, "    (COND \"name\" A0==1'b1");
        refused("COND with a name", &text, 36, &["COND name is not read"]);

        println!("a parenthesised COND expression reads, its blanks made single");
        let text = with_line(MUX2_THREE_DIGITS, 36, "    (COND (A0==1'b1)  &&\t(S==1'b1)");
        let f = read(&text).unwrap();
        let p = f.iopaths().nth(4).unwrap();
        assert_eq!(p.cond, Some("(A0==1'b1) && (S==1'b1)"));
        assert_eq!(p.line, 37);
    }

    #[test]
    fn value_counts_and_typ() {
        let text = with_line(MUX2_THREE_DIGITS, 35, "    (IOPATH A1 X)");
        refused(
            "IOPATH with no values",
            &text,
            35,
            &["IOPATH A1 X", "no values"],
        );
        let text = with_line(
            MUX2_THREE_DIGITS,
            40,
            "    (IOPATH S X (0.099:0.099:0.099) (0.121:0.121:0.121) (0.1:0.1:0.1))",
        );
        refused("IOPATH with three values", &text, 40, &["has 3 values"]);
        let text = with_line(MUX2_THREE_DIGITS, 18, "    (INTERCONNECT a0 u1/A0)");
        refused("INTERCONNECT with no values", &text, 18, &["no values"]);

        println!("one value stands for rise and fall");
        let text = with_line(
            MUX2_THREE_DIGITS,
            40,
            "    (IOPATH S X (0.099:0.099:0.099))",
        );
        let f = read(&text).unwrap();
        let p = f.iopaths().nth(6).unwrap();
        assert_eq!((p.rise, p.fall), (Triple::all(0.099), Triple::all(0.099)));

        let text = with_line(
            MUX2_THREE_DIGITS,
            40,
            "    (IOPATH S X (0.1::0.1) (0.121:0.121:0.121))",
        );
        refused("empty typ", &text, 40, &["(0.1::0.1) has no typ"]);
        let text = with_line(
            MUX2_THREE_DIGITS,
            44,
            "     (IOPATH S X (0.068:0.068:0.068) (::)))",
        );
        refused("every field empty", &text, 44, &["(::) has no typ"]);
        let text = with_line(MUX2_THREE_DIGITS, 40, "    (IOPATH S X () (0.121))");
        refused("empty value", &text, 40, &["empty value () has no typ"]);
        let text = with_line(MUX2_THREE_DIGITS, 40, "    (IOPATH S X (0.1:0.1) (0.121))");
        refused("two fields", &text, 40, &["':' before the max field"]);
        let text = with_line(MUX2_THREE_DIGITS, 40, "    (IOPATH S X (0.1ns) (0.121))");
        refused("number with a unit", &text, 40, &["expected a number"]);
        let text = with_line(MUX2_THREE_DIGITS, 40, "    (IOPATH S X (1e999) (0.121))");
        refused("number out of range", &text, 40, &["out of range"]);
        let text = with_line(
            MUX2_THREE_DIGITS,
            40,
            "    (IOPATH S X ((0.1) (0.2)) (0.121))",
        );
        refused("pulse rejection limits", &text, 40, &["pulse rejection"]);
    }

    #[test]
    fn constructs_refused() {
        for (what, line, new, words) in [
            (
                "INCREMENT",
                17,
                "   (INCREMENT",
                &["INCREMENT delays are not read"][..],
            ),
            (
                "PORT",
                19,
                "    (PORT u1/A1 (0.1))",
                &["PORT in ABSOLUTE is not read"],
            ),
            (
                "DEVICE",
                19,
                "    (DEVICE (0.1))",
                &["DEVICE in ABSOLUTE is not read"],
            ),
            (
                "TIMINGCHECK",
                28,
                "  (TIMINGCHECK",
                &["TIMINGCHECK in CELL is not read"],
            ),
            (
                "INSTANCE *",
                27,
                "  (INSTANCE *)",
                &["INSTANCE * (every instance of a cell type) is not read"],
            ),
            (
                "CONDELSE",
                33,
                "    (CONDELSE",
                &["CONDELSE in ABSOLUTE is not read"],
            ),
            (
                "RETAIN",
                40,
                "    (IOPATH S X (RETAIN (0.01)) (0.1) (0.121))",
                &["RETAIN is not read"],
            ),
            (
                "IOPATH outside ABSOLUTE",
                17,
                "   (IOPATH A B (0.1))",
                &["IOPATH does not belong in DELAY", "unbalanced"],
            ),
        ] {
            let text = with_line(MUX2_THREE_DIGITS, line, new);
            refused(what, &text, line, words);
        }
    }

    #[test]
    fn header_refused() {
        let text = with_line(MUX2_THREE_DIGITS, 5, " (DESIGN \"top\")");
        refused("DESIGN twice", &text, 5, &["DESIGN given twice"]);
        let text = with_line(MUX2_THREE_DIGITS, 2, " (DESIGN \"again\")");
        refused(
            "DESIGN twice, the first before it",
            &text,
            3,
            &["DESIGN given twice"],
        );
        let text = with_line(MUX2_THREE_DIGITS, 12, " (TIMESCALE 1ns) (TIMESCALE 1ps)");
        refused("TIMESCALE twice", &text, 12, &["TIMESCALE given twice"]);
        let text = with_line(MUX2_THREE_DIGITS, 11, " (VOLTAGE )");
        refused(
            "VOLTAGE twice, once empty",
            &text,
            11,
            &["VOLTAGE given twice"],
        );
        let text = with_line(MUX2_THREE_DIGITS, 2, "");
        refused("SDFVERSION missing", &text, 1, &["SDFVERSION missing"]);
        let text = with_line(MUX2_THREE_DIGITS, 8, " (DIVIDER |)");
        refused("divider not / or .", &text, 8, &["'/' or '.'"]);
        let text = with_line(MUX2_THREE_DIGITS, 24, " )\n (VOLTAGE 1.2)");
        refused("header after a CELL", &text, 25, &["VOLTAGE after a CELL"]);
        let text = with_line(MUX2_THREE_DIGITS, 6, " (INCLUDE \"x\")");
        refused(
            "unknown header entry",
            &text,
            6,
            &["INCLUDE in DELAYFILE is not read"],
        );
        let header: String = MUX2_THREE_DIGITS
            .lines()
            .take(12)
            .collect::<Vec<_>>()
            .join("\n");
        refused("no CELL", &format!("{header}\n)\n"), 13, &["holds no CELL"]);
        println!("VOLTAGE as one value and TEMPERATURE empty");
        let text = with_line(MUX2_THREE_DIGITS, 9, " (VOLTAGE 1.08)");
        let text = with_line(&text, 11, " (TEMPERATURE )");
        let f = read(&text).unwrap();
        assert_eq!(f.voltage, Some(Triple::all(1.08)));
        assert_eq!(f.temperature, None);
    }

    #[test]
    fn file_named() {
        println!("a missing file is named");
        let dir = tempfile::tempdir().unwrap();
        let missing = dir.path().join("nokit_missing.sdf");
        let e = format!("{:#}", read_file(&missing).unwrap_err());
        println!("  {e}");
        assert!(e.contains("nokit_missing.sdf"), "{e}");

        println!("a garbled file is named with the line");
        let garbled = dir.path().join("garbled.sdf");
        std::fs::write(
            &garbled,
            with_line(MUX2_THREE_DIGITS, 35, "    (IOPATH A1 X)"),
        )
        .unwrap();
        let e = format!("{:#}", read_file(&garbled).unwrap_err());
        println!("  {e}");
        assert!(e.contains("garbled.sdf: line 35: "), "{e}");

        println!("a good file reads");
        let good = dir.path().join("mux2_1.sdf");
        std::fs::write(&good, MUX2_FOUR_DIGITS).unwrap();
        assert_eq!(read_file(&good).unwrap().cells.len(), 2);
    }
}
