//! Structural Verilog netlists

use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::path::Path;

/// What drives or reads a cell pin.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Signal {
    Net(String),
    Const(bool),
}

impl Signal {
    pub fn verilog(&self) -> String {
        match self {
            Signal::Net(n) => n.clone(),
            Signal::Const(b) => format!("1'b{}", *b as u8),
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    /// (cell pin, signal), in the netlist's order
    pub pins: Vec<(String, Signal)>,
    pub line: usize,
}

impl Instance {
    pub fn pin(&self, pin: &str) -> Option<&Signal> {
        self.pins.iter().find(|(p, _)| p == pin).map(|(_, s)| s)
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Netlist {
    pub module: String,
    /// Port names in the module header's order.
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Nets declared with `wire` that are no port.
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
    /// (left, right) of each `assign left = right;`
    pub assigns: Vec<(String, Signal)>,
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Ident(String),
    /// An escaped identifier, without its backslash (read by `parse_design` only).
    Escaped(String),
    Const(bool),
    /// A sized constant such as 4'b0101 or 1'hx (read by `parse_design` only).
    Number(String),
    /// An unsized decimal, as a range or a select gives it (read by `parse_design` only).
    Int(i64),
    Punct(char),
}

/// The tokens of `text`. With `wide`, as `parse_design` reads them: escaped identifiers
/// without their backslash, any constant, the punctuation of ranges, selects and
/// concatenations, and attributes skipped.
fn tokens(text: &str, wide: bool) -> Result<Vec<(Tok, usize)>> {
    let mut out = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let (mut i, mut line) = (0, 1);
    while i < chars.len() {
        let c = chars[i];
        if c == '\n' {
            line += 1;
            i += 1;
        } else if c.is_whitespace() {
            i += 1;
        } else if c == '/' && chars.get(i + 1) == Some(&'/') {
            while i < chars.len() && chars[i] != '\n' {
                i += 1;
            }
        } else if c == '/' && chars.get(i + 1) == Some(&'*') {
            let start = line;
            i += 2;
            loop {
                ensure!(i + 1 < chars.len(), "line {start}: comment never closed");
                if chars[i] == '*' && chars[i + 1] == '/' {
                    i += 2;
                    break;
                }
                if chars[i] == '\n' {
                    line += 1;
                }
                i += 1;
            }
        } else if c == '(' && chars.get(i + 1) == Some(&'*') && wide {
            let start = line;
            i += 2;
            loop {
                ensure!(i + 1 < chars.len(), "line {start}: attribute never closed");
                if chars[i] == '*' && chars[i + 1] == ')' {
                    i += 2;
                    break;
                }
                if chars[i] == '\n' {
                    line += 1;
                }
                i += 1;
            }
        } else if c == '(' && chars.get(i + 1) == Some(&'*') {
            bail!("line {line}: attributes are not read (write the netlist with -noattr)");
        } else if c == '\\' && wide {
            let start = i + 1;
            i += 1;
            while i < chars.len() && !chars[i].is_whitespace() {
                i += 1;
            }
            ensure!(i > start, "line {line}: a backslash with no escaped name");
            out.push((Tok::Escaped(chars[start..i].iter().collect()), line));
        } else if c.is_ascii_digit() && wide {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_digit() || chars[i] == '_') {
                i += 1;
            }
            if chars.get(i) == Some(&'\'') {
                i += 1;
                while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_' || chars[i] == '?') {
                    i += 1;
                }
                let word: String = chars[start..i].iter().collect();
                ensure!(sized_width(&word).is_some(), "line {line}: `{word}` is no sized constant");
                out.push((Tok::Number(word), line));
            } else {
                let word: String = chars[start..i].iter().filter(|c| **c != '_').collect();
                out.push((Tok::Int(word.parse().with_context(|| format!("line {line}: `{word}`"))?), line));
            }
        } else if c.is_ascii_alphabetic() || c == '_' || c == '\\' {
            let start = i;
            if c == '\\' {
                while i < chars.len() && !chars[i].is_whitespace() {
                    i += 1;
                }
            } else {
                while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_' || chars[i] == '$') {
                    i += 1;
                }
            }
            out.push((Tok::Ident(chars[start..i].iter().collect()), line));
        } else if c.is_ascii_digit() {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '\'') {
                i += 1;
            }
            let word: String = chars[start..i].iter().collect();
            match word.to_ascii_lowercase().as_str() {
                "1'b0" => out.push((Tok::Const(false), line)),
                "1'b1" => out.push((Tok::Const(true), line)),
                _ => bail!("line {line}: `{word}` is no one-bit constant"),
            }
        } else if "();,.=".contains(c) || (wide && "[]:{}#".contains(c)) {
            out.push((Tok::Punct(c), line));
            i += 1;
        } else {
            bail!("line {line}: `{c}` is not read in a structural netlist");
        }
    }
    Ok(out)
}

struct Parser {
    toks: Vec<(Tok, usize)>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.toks.get(self.at).or(self.toks.last()).map_or(0, |t| t.1)
    }

    fn next(&mut self) -> Result<Tok> {
        let t = self.toks.get(self.at).map(|t| t.0.clone());
        self.at += 1;
        t.ok_or_else(|| anyhow::anyhow!("line {}: the netlist ends before `endmodule`", self.line()))
    }

    fn ident(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Tok::Ident(s) => Ok(s),
            t => bail!("line {line}: a name expected, found {t:?}"),
        }
    }

    fn punct(&mut self, c: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Tok::Punct(p) if p == c => Ok(()),
            t => bail!("line {line}: `{c}` expected, found {t:?}"),
        }
    }

    fn peek_punct(&self, c: char) -> bool {
        matches!(self.toks.get(self.at), Some((Tok::Punct(p), _)) if *p == c)
    }

    fn signal(&mut self) -> Result<Signal> {
        let line = self.line();
        match self.next()? {
            Tok::Ident(s) => Ok(Signal::Net(s)),
            Tok::Const(b) => Ok(Signal::Const(b)),
            t => bail!("line {line}: a net or constant expected, found {t:?}"),
        }
    }

    /// `a, b, c;`
    fn names(&mut self) -> Result<Vec<String>> {
        let mut v = vec![self.ident()?];
        while self.peek_punct(',') {
            self.punct(',')?;
            v.push(self.ident()?);
        }
        self.punct(';')?;
        Ok(v)
    }
}

/// Parses the one module of `text`: scalar ports and wires, cell instances with named
/// connections, and `assign` of one net or constant to another, as Yosys `write_verilog
/// -noattr -noexpr` writes them. Buses, bit selects, expressions and parameters fail naming
/// their line.
pub fn parse(text: &str) -> Result<Netlist> {
    let mut p = Parser { toks: tokens(text, false)?, at: 0 };
    let kw = p.ident()?;
    ensure!(kw == "module", "line {}: `module` expected, found `{kw}`", p.line());
    let module = p.ident()?;
    let mut ports = Vec::new();
    if p.peek_punct('(') {
        p.punct('(')?;
        if !p.peek_punct(')') {
            ports.push(p.ident()?);
            while p.peek_punct(',') {
                p.punct(',')?;
                ports.push(p.ident()?);
            }
        }
        p.punct(')')?;
    }
    p.punct(';')?;
    let mut n = Netlist { module, ports, inputs: vec![], outputs: vec![], wires: vec![], instances: vec![], assigns: vec![] };
    let mut assign_lines = Vec::new();
    loop {
        let line = p.line();
        let word = p.ident()?;
        match word.as_str() {
            "endmodule" => break,
            "input" => n.inputs.extend(p.names()?),
            "output" => n.outputs.extend(p.names()?),
            "wire" => n.wires.extend(p.names()?),
            "assign" => {
                let left = p.ident()?;
                p.punct('=')?;
                let right = p.signal()?;
                p.punct(';')?;
                n.assigns.push((left, right));
                assign_lines.push(line);
            }
            "inout" | "reg" | "parameter" | "localparam" | "always" | "initial" | "module" => {
                bail!("line {line}: `{word}` is not read in a structural netlist")
            }
            cell => {
                let name = p.ident()?;
                p.punct('(')?;
                let mut pins = Vec::new();
                while !p.peek_punct(')') {
                    if !pins.is_empty() {
                        p.punct(',')?;
                    }
                    p.punct('.')?;
                    let pin = p.ident()?;
                    p.punct('(')?;
                    let s = p.signal()?;
                    p.punct(')')?;
                    ensure!(!pins.iter().any(|(q, _)| *q == pin), "line {line}: instance {name} connects pin {pin} twice");
                    pins.push((pin, s));
                }
                p.punct(')')?;
                p.punct(';')?;
                ensure!(!n.instances.iter().any(|i| i.name == name), "line {line}: a second instance named {name}");
                n.instances.push(Instance { cell: cell.to_string(), name, pins, line });
            }
        }
    }
    ensure!(p.at == p.toks.len(), "line {}: text after `endmodule`", p.line());
    n.wires.retain(|w| !n.inputs.contains(w) && !n.outputs.contains(w));
    for port in &n.ports {
        ensure!(n.inputs.contains(port) || n.outputs.contains(port), "port {port} of module {} has no direction", n.module);
    }
    for d in n.inputs.iter().chain(&n.outputs) {
        ensure!(n.ports.contains(d), "{d} has a direction but is no port of module {}", n.module);
    }
    for ((left, right), line) in n.assigns.iter().zip(&assign_lines) {
        for net in std::iter::once(left).chain(match right {
            Signal::Net(r) => Some(r),
            Signal::Const(_) => None,
        }) {
            ensure!(n.is_net(net), "line {line}: assign: net {net} is not declared");
        }
    }
    for i in &n.instances {
        for (pin, s) in &i.pins {
            if let Signal::Net(net) = s {
                ensure!(n.is_net(net), "line {}: instance {} pin {pin}: net {net} is not declared", i.line, i.name);
            }
        }
    }
    Ok(n)
}

/// Reads and parses a netlist file; errors name the file.
pub fn read(path: &Path) -> Result<Netlist> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse(&text).with_context(|| format!("{}", path.display()))
}

/// Width of a sized constant such as 4'b0101 or 8'hff, when its digits fit its base.
fn sized_width(word: &str) -> Option<u32> {
    let (width, rest) = word.split_once('\'')?;
    let width: u32 = width.replace('_', "").parse().ok().filter(|w| *w > 0)?;
    let rest = rest.strip_prefix(['s', 'S']).unwrap_or(rest);
    let mut chars = rest.chars();
    let digits: &[char] = match chars.next()?.to_ascii_lowercase() {
        'b' => &['0', '1'],
        'o' => &['0', '1', '2', '3', '4', '5', '6', '7'],
        'd' => &['0', '1', '2', '3', '4', '5', '6', '7', '8', '9'],
        'h' => &['0', '1', '2', '3', '4', '5', '6', '7', '8', '9', 'a', 'b', 'c', 'd', 'e', 'f'],
        _ => return None,
    };
    let body: Vec<char> = chars.filter(|c| *c != '_').map(|c| c.to_ascii_lowercase()).collect();
    (!body.is_empty() && body.iter().all(|c| digits.contains(c) || "xz?".contains(*c))).then_some(width)
}

/// A connection as a pin or an `assign` names it.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    /// A whole net, scalar or bus.
    Net(String),
    Bit(String, i64),
    /// `name[msb:lsb]`, as written.
    Part(String, i64, i64),
    /// A sized constant as written, e.g. 2'b01.
    Const(String),
    Concat(Vec<Expr>),
}

/// Direction of a declared net.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Input,
    Output,
    Wire,
}

/// A declared net: its kind, its range (msb, lsb) if it is a bus, and its line.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Decl {
    pub kind: Kind,
    pub name: String,
    pub range: Option<(i64, i64)>,
    pub line: usize,
}

/// An instance of a cell or of another module; an unconnected pin has no expression.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Use {
    pub cell: String,
    pub name: String,
    pub pins: Vec<(String, Option<Expr>)>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Module {
    pub name: String,
    pub line: usize,
    pub ports: Vec<String>,
    /// Every net once: a port's direction wins over its `wire`.
    pub decls: Vec<Decl>,
    pub instances: Vec<Use>,
    /// (left, right, line) of each `assign`.
    pub assigns: Vec<(Expr, Expr, usize)>,
}

/// Every module of a netlist file, in file order.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Design {
    pub modules: Vec<Module>,
}

/// A cell instance reached from the top module, by its hierarchical name (`/` between levels).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Leaf {
    pub path: String,
    pub cell: String,
    pub line: usize,
}

impl Parser {
    /// A plain or escaped name.
    fn name(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Tok::Ident(s) | Tok::Escaped(s) => Ok(s),
            t => bail!("line {line}: a name expected, found {t:?}"),
        }
    }

    fn int(&mut self) -> Result<i64> {
        let line = self.line();
        match self.next()? {
            Tok::Int(v) => Ok(v),
            t => bail!("line {line}: a number expected, found {t:?}"),
        }
    }

    /// `[msb:lsb]`, if one follows.
    fn range(&mut self) -> Result<Option<(i64, i64)>> {
        if !self.peek_punct('[') {
            return Ok(None);
        }
        self.punct('[')?;
        let msb = self.int()?;
        self.punct(':')?;
        let lsb = self.int()?;
        self.punct(']')?;
        Ok(Some((msb, lsb)))
    }

    fn expr(&mut self) -> Result<Expr> {
        let line = self.line();
        match self.next()? {
            Tok::Ident(s) | Tok::Escaped(s) => {
                if !self.peek_punct('[') {
                    return Ok(Expr::Net(s));
                }
                self.punct('[')?;
                let msb = self.int()?;
                let e = if self.peek_punct(':') {
                    self.punct(':')?;
                    Expr::Part(s, msb, self.int()?)
                } else {
                    Expr::Bit(s, msb)
                };
                self.punct(']')?;
                Ok(e)
            }
            Tok::Number(n) => Ok(Expr::Const(n)),
            Tok::Punct('{') => {
                ensure!(!matches!(self.toks.get(self.at), Some((Tok::Int(_), _))), "line {line}: a replication `{{n{{...}}}}` is not read");
                let mut parts = vec![self.expr()?];
                while self.peek_punct(',') {
                    self.punct(',')?;
                    parts.push(self.expr()?);
                }
                self.punct('}')?;
                Ok(Expr::Concat(parts))
            }
            t => bail!("line {line}: a net, select, constant or concatenation expected, found {t:?}"),
        }
    }

    /// The word at the cursor if it is a keyword (an escaped name never is).
    fn peek_keyword(&self) -> Option<&str> {
        match self.toks.get(self.at) {
            Some((Tok::Ident(s), _)) => Some(s),
            _ => None,
        }
    }

    fn module(&mut self) -> Result<Module> {
        let line = self.line();
        let name = self.name()?;
        let mut ports = Vec::new();
        if self.peek_punct('(') {
            self.punct('(')?;
            if !self.peek_punct(')') {
                loop {
                    if let Some(k @ ("input" | "output" | "inout" | "wire")) = self.peek_keyword() {
                        bail!("line {}: `{k}` in the port list is not read (declare the ports in the module body)", self.line());
                    }
                    ports.push(self.name()?);
                    if !self.peek_punct(',') {
                        break;
                    }
                    self.punct(',')?;
                }
            }
            self.punct(')')?;
        }
        self.punct(';')?;
        let mut m = Module { name, line, ports, decls: vec![], instances: vec![], assigns: vec![] };
        loop {
            let line = self.line();
            if self.at >= self.toks.len() {
                bail!("line {line}: module {} ends before `endmodule`", m.name);
            }
            let keyword = self.peek_keyword().map(str::to_string);
            match keyword.as_deref() {
                Some("endmodule") => {
                    self.at += 1;
                    break;
                }
                Some(k @ ("input" | "output" | "wire")) => {
                    self.at += 1;
                    let kind = match k {
                        "input" => Kind::Input,
                        "output" => Kind::Output,
                        _ => Kind::Wire,
                    };
                    if kind != Kind::Wire && self.peek_keyword() == Some("wire") {
                        self.at += 1;
                    }
                    let range = self.range()?;
                    loop {
                        let name = self.name()?;
                        m.declare(Decl { kind, name, range, line })?;
                        if !self.peek_punct(',') {
                            break;
                        }
                        self.punct(',')?;
                    }
                    self.punct(';')?;
                }
                Some("assign") => {
                    self.at += 1;
                    let left = self.expr()?;
                    self.punct('=')?;
                    let right = self.expr()?;
                    self.punct(';').with_context(|| format!("line {line}: assign takes a net, select, constant or concatenation, no expression"))?;
                    m.assigns.push((left, right, line));
                }
                Some("module") => bail!("line {line}: module {} has no `endmodule` before this `module`", m.name),
                Some(k @ ("inout" | "reg" | "parameter" | "localparam" | "always" | "initial" | "generate" | "supply0" | "supply1" | "tri")) => {
                    bail!("line {line}: `{k}` is not read in a structural netlist")
                }
                _ => {
                    let cell = self.name()?;
                    ensure!(!self.peek_punct('#'), "line {line}: parameters of instance of {cell} are not read");
                    let name = self.name()?;
                    ensure!(!self.peek_punct('['), "line {line}: an array of instances ({name}) is not read");
                    self.punct('(')?;
                    let mut pins: Vec<(String, Option<Expr>)> = Vec::new();
                    while !self.peek_punct(')') {
                        if !pins.is_empty() {
                            self.punct(',')?;
                        }
                        ensure!(self.peek_punct('.'), "line {}: instance {name}: connections by position are not read (connect pins by name)", self.line());
                        self.punct('.')?;
                        let pin = self.name()?;
                        self.punct('(')?;
                        let e = if self.peek_punct(')') { None } else { Some(self.expr()?) };
                        self.punct(')')?;
                        ensure!(!pins.iter().any(|(q, _)| *q == pin), "line {line}: instance {name} connects pin {pin} twice");
                        pins.push((pin, e));
                    }
                    self.punct(')')?;
                    self.punct(';')?;
                    ensure!(!m.instances.iter().any(|i| i.name == name), "line {line}: a second instance named {name} in module {}", m.name);
                    m.instances.push(Use { cell, name, pins, line });
                }
            }
        }
        m.check()?;
        Ok(m)
    }
}

impl Module {
    /// Adds a declaration; a `wire` of a port, or the port's direction after its `wire`, must
    /// give the same range.
    fn declare(&mut self, d: Decl) -> Result<()> {
        match self.decls.iter_mut().find(|e| e.name == d.name) {
            None => self.decls.push(d),
            Some(e) => {
                ensure!(e.range == d.range, "line {}: {} is declared again with another range (first on line {})", d.line, d.name, e.line);
                match (e.kind, d.kind) {
                    (Kind::Wire, Kind::Input | Kind::Output) => e.kind = d.kind,
                    (Kind::Input | Kind::Output, Kind::Wire) => {}
                    _ => bail!("line {}: {} is declared twice (first on line {})", d.line, d.name, e.line),
                }
            }
        }
        Ok(())
    }

    pub fn decl(&self, name: &str) -> Option<&Decl> {
        self.decls.iter().find(|d| d.name == name)
    }

    /// Whether every net of `e` is declared and every select lies in its bus's range.
    fn check_expr(&self, e: &Expr, line: usize, what: &str) -> Result<()> {
        let within = |(msb, lsb): (i64, i64), i: i64| msb.min(lsb) <= i && i <= msb.max(lsb);
        match e {
            Expr::Const(_) => Ok(()),
            Expr::Concat(parts) => parts.iter().try_for_each(|p| self.check_expr(p, line, what)),
            Expr::Net(n) | Expr::Bit(n, _) | Expr::Part(n, _, _) => {
                let Some(d) = self.decl(n) else { bail!("line {line}: {what}: net {n} is not declared in module {}", self.name) };
                match (e, d.range) {
                    (Expr::Net(_), _) => Ok(()),
                    (_, None) => bail!("line {line}: {what}: {n} is no bus (declared on line {})", d.line),
                    (Expr::Bit(_, i), Some(r)) => {
                        ensure!(within(r, *i), "line {line}: {what}: bit {i} of {n} lies outside [{}:{}]", r.0, r.1);
                        Ok(())
                    }
                    (Expr::Part(_, a, b), Some(r)) => {
                        ensure!(within(r, *a) && within(r, *b), "line {line}: {what}: part [{a}:{b}] of {n} lies outside [{}:{}]", r.0, r.1);
                        Ok(())
                    }
                    _ => unreachable!("a select of a net"),
                }
            }
        }
    }

    fn check(&self) -> Result<()> {
        for port in &self.ports {
            ensure!(self.decl(port).is_some_and(|d| d.kind != Kind::Wire), "line {}: port {port} of module {} has no direction", self.line, self.name);
        }
        for d in self.decls.iter().filter(|d| d.kind != Kind::Wire) {
            ensure!(self.ports.contains(&d.name), "line {}: {} has a direction but is no port of module {}", d.line, d.name, self.name);
        }
        for (left, right, line) in &self.assigns {
            self.check_expr(left, *line, "assign")?;
            self.check_expr(right, *line, "assign")?;
        }
        for i in &self.instances {
            for (pin, e) in &i.pins {
                if let Some(e) = e {
                    self.check_expr(e, i.line, &format!("instance {} pin {pin}", i.name))?;
                }
            }
        }
        Ok(())
    }
}

/// Parses every module of `text`: scalar and bus ports and wires, escaped identifiers, cell
/// and module instances with named connections (bit and part selects, sized constants,
/// concatenations, unconnected pins), and `assign` of one such connection to another, as
/// Yosys and OpenROAD write them. Attributes are skipped. Expressions, parameters and
/// behavioural code fail naming their line.
pub fn parse_design(text: &str) -> Result<Design> {
    let mut p = Parser { toks: tokens(text, true)?, at: 0 };
    let mut modules: Vec<Module> = Vec::new();
    while p.at < p.toks.len() {
        let line = p.line();
        let word = p.ident()?;
        ensure!(word == "module", "line {line}: `module` expected, found `{word}`");
        let m = p.module()?;
        if let Some(first) = modules.iter().find(|o| o.name == m.name) {
            bail!("line {}: a second module named {} (first on line {})", m.line, m.name, first.line);
        }
        modules.push(m);
    }
    ensure!(!modules.is_empty(), "no module in the netlist");
    Ok(Design { modules })
}

/// Reads and parses a netlist of several modules; errors name the file.
pub fn read_design(path: &Path) -> Result<Design> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_design(&text).with_context(|| format!("{}", path.display()))
}

impl Design {
    pub fn module(&self, name: &str) -> Option<&Module> {
        self.modules.iter().find(|m| m.name == name)
    }

    fn names(&self) -> String {
        self.modules.iter().map(|m| m.name.as_str()).collect::<Vec<_>>().join(", ")
    }

    /// The module named `name`, or without a name the one module that no other instantiates.
    pub fn top(&self, name: Option<&str>) -> Result<&Module> {
        if let Some(n) = name {
            return self.module(n).ok_or_else(|| anyhow::anyhow!("no module {n} in the netlist; its modules are {}", self.names()));
        }
        let used: Vec<&str> = self.modules.iter().flat_map(|m| m.instances.iter().map(|i| i.cell.as_str())).collect();
        let tops: Vec<&Module> = self.modules.iter().filter(|m| !used.contains(&m.name.as_str())).collect();
        match tops[..] {
            [one] => Ok(one),
            [] => bail!("every module of the netlist is instantiated by another ({}), so none is the top; give --top", self.names()),
            _ => bail!(
                "{} modules are instantiated by no other ({}); give the top with --top",
                tops.len(),
                tops.iter().map(|m| m.name.as_str()).collect::<Vec<_>>().join(", ")
            ),
        }
    }

    /// The cell instances under `top`, depth first in file order; a module that instantiates
    /// itself, directly or further down, fails.
    pub fn leaves(&self, top: &Module) -> Result<Vec<Leaf>> {
        fn walk(d: &Design, m: &Module, prefix: &str, stack: &mut Vec<String>, out: &mut Vec<Leaf>) -> Result<()> {
            ensure!(!stack.contains(&m.name), "line {}: module {} instantiates itself (through {})", m.line, m.name, stack.join(", "));
            stack.push(m.name.clone());
            for i in &m.instances {
                let path = format!("{prefix}{}", i.name);
                match d.module(&i.cell) {
                    Some(sub) => walk(d, sub, &format!("{path}/"), stack, out)?,
                    None => out.push(Leaf { path, cell: i.cell.clone(), line: i.line }),
                }
            }
            stack.pop();
            Ok(())
        }
        let mut out = Vec::new();
        walk(self, top, "", &mut Vec::new(), &mut out)?;
        Ok(out)
    }
}

impl Netlist {
    pub fn is_net(&self, name: &str) -> bool {
        self.inputs.iter().chain(&self.outputs).chain(&self.wires).any(|n| n == name)
    }

    /// Every net: inputs, outputs, then wires.
    pub fn nets(&self) -> Vec<String> {
        self.inputs.iter().chain(&self.outputs).chain(&self.wires).cloned().collect()
    }

    /// The module again, with the cell of each instance named in `cells` replaced.
    pub fn verilog(&self, title: &str, cells: &BTreeMap<String, String>) -> String {
        let mut s = format!("// {title}\nmodule {} ({});\n", self.module, self.ports.join(", "));
        for (kind, names) in [("input", &self.inputs), ("output", &self.outputs), ("wire", &self.wires)] {
            for name in names {
                s += &format!("  {kind} {name};\n");
            }
        }
        for (left, right) in &self.assigns {
            s += &format!("  assign {left} = {};\n", right.verilog());
        }
        for i in &self.instances {
            let cell = cells.get(&i.name).unwrap_or(&i.cell);
            let pins: Vec<String> = i.pins.iter().map(|(p, sig)| format!(".{p}({})", sig.verilog())).collect();
            s += &format!("  {cell} {} ({});\n", i.name, pins.join(", "));
        }
        s + "endmodule\n"
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const MAPPED: &str = "/* Generated by Yosys */\nmodule top(a, b, y);\n  input a;\n  wire a;\n  input b;\n  output y;\n  wire y;\n  wire n0;\n  sg13g2_xor2_1 u0 (\n    .A(a),\n    .B(1'b1),\n    .X(n0)\n  );\n  sg13g2_buf_8 u1 (.A(n0), .X(y));\n  assign n1 = b;\nendmodule\n";

    #[test]
    fn a_yosys_netlist_reads_and_writes_back() {
        println!("netlist: ports, wires, instances with a constant pin, assign");
        let text = MAPPED.replace("  assign n1 = b;\n", "");
        let n = parse(&text).unwrap();
        assert_eq!(n.ports, ["a", "b", "y"]);
        assert_eq!(n.inputs, ["a", "b"]);
        assert_eq!(n.outputs, ["y"]);
        assert_eq!(n.wires, ["n0"]);
        assert_eq!(n.instances.len(), 2);
        assert_eq!(n.instances[0].pin("B"), Some(&Signal::Const(true)));
        assert_eq!(n.instances[1].line, 14);
        let text = n.verilog("again", &BTreeMap::new());
        let again = parse(&text).unwrap();
        assert_eq!((&again.inputs, &again.outputs, &again.wires, &again.assigns), (&n.inputs, &n.outputs, &n.wires, &n.assigns));
        assert_eq!(again.verilog("again", &BTreeMap::new()), text);
        let renamed = n.verilog("renamed", &BTreeMap::from([("u0".to_string(), "sg13g2_xor2_1__u0".to_string())]));
        assert!(renamed.contains("  sg13g2_xor2_1__u0 u0 (.A(a), .B(1'b1), .X(n0));"), "{renamed}");
    }

    #[test]
    fn garbled_netlists_fail_naming_the_line() {
        let cases = [
            (MAPPED.to_string(), "line 15", "undeclared net n1"),
            (MAPPED.replace("    .B(1'b1),", "    .B(a[0]),"), "line 11", "a bit select"),
            (MAPPED.replace("  wire n0;", "  reg n0;"), "line 8", "a reg"),
            (MAPPED.replace("    .X(n0)\n  );", "    .X(n0)\n  ;"), "line 13", "an unclosed instance"),
            (MAPPED.replace("endmodule\n", ""), "ends before", "no endmodule"),
            (MAPPED.replace("(.A(n0), .X(y))", "(.A(n0), .A(y))"), "line 14", "a pin connected twice"),
            (MAPPED.replace("    .B(1'b1),", "    .B(2'b11),"), "line 11", "a wide constant"),
        ];
        for (text, says, what) in cases {
            println!("netlist: {what} fails naming {says}");
            let e = format!("{:#}", parse(&text).unwrap_err());
            assert!(e.contains(says), "{what}: {e}");
        }
        let e = format!("{:#}", read(Path::new("no/such/netlist.v")).unwrap_err());
        assert!(e.contains("no/such/netlist.v"), "{e}");
    }

    const DESIGN: &str = "(* top = 1 *)\nmodule top(a, s, \\x.q , y);\n  input [1:0] a;\n  wire [1:0] a;\n  input s;\n  output \\x.q ;\n  output [1:0] y;\n  wire [3:0] w;\n  sg13g2_mux2_1 \\u1.m  (.A0(a[0]), .A1(a[1]), .S(s), .X(w[0]));\n  half u2 (.a(w[0]), .y(\\x.q ), .n());\n  assign w[3:2] = {a[1], 1'b0};\n  assign y = w[1:0];\n  sg13g2_buf_8 u3 (.A(a[1]), .X(w[1]));\nendmodule\n\nmodule half(a, y, n);\n  input a;\n  output y;\n  output n;\n  (* keep *)\n  sg13g2_buf_8 u0 (.A(a), .X(y));\n  sg13g2_buf_8 u1 (.A(4'b0001), .X(n));\nendmodule\n";

    #[test]
    fn a_design_of_two_modules_with_buses_and_escaped_names_reads() {
        println!("design: two modules, buses, escaped names, attributes, an unconnected pin");
        let d = parse_design(DESIGN).unwrap();
        assert_eq!(d.modules.len(), 2);
        let top = d.top(None).unwrap();
        assert_eq!((top.name.as_str(), top.line), ("top", 2));
        assert_eq!(top.ports, ["a", "s", "x.q", "y"]);
        assert_eq!(top.decl("a").map(|x| (x.kind, x.range)), Some((Kind::Input, Some((1, 0)))));
        assert_eq!(top.decl("w").map(|x| x.range), Some(Some((3, 0))));
        assert_eq!(top.instances[0].name, "u1.m");
        assert_eq!(top.instances[0].pins[1], ("A1".to_string(), Some(Expr::Bit("a".into(), 1))));
        assert_eq!(top.instances[1].pins[2], ("n".to_string(), None));
        assert_eq!(top.assigns[0], (Expr::Part("w".into(), 3, 2), Expr::Concat(vec![Expr::Bit("a".into(), 1), Expr::Const("1'b0".into())]), 11));
        let leaves: Vec<(String, String, usize)> = d.leaves(top).unwrap().into_iter().map(|l| (l.path, l.cell, l.line)).collect();
        assert_eq!(
            leaves,
            [
                ("u1.m".to_string(), "sg13g2_mux2_1".to_string(), 9),
                ("u2/u0".to_string(), "sg13g2_buf_8".to_string(), 21),
                ("u2/u1".to_string(), "sg13g2_buf_8".to_string(), 22),
                ("u3".to_string(), "sg13g2_buf_8".to_string(), 13)
            ]
        );
        println!("design: --top picks either module, and an unknown one lists them");
        assert_eq!(d.top(Some("half")).unwrap().name, "half");
        let e = format!("{:#}", d.top(Some("nokit")).unwrap_err());
        assert!(e.contains("no module nokit") && e.contains("top, half"), "{e}");
        println!("design: two modules that no other instantiates need --top");
        let two = DESIGN.replace("half u2 (", "sg13g2_buf_8 u2 (");
        let e = format!("{:#}", parse_design(&two).unwrap().top(None).unwrap_err());
        assert!(e.contains("(top, half); give the top with --top"), "{e}");
        println!("design: the strict reader still refuses the same text");
        assert!(format!("{:#}", parse(DESIGN).unwrap_err()).contains("line 1: attributes are not read"));
    }

    #[test]
    fn selects_just_inside_their_range_pass_and_just_outside_fail() {
        for (from, to, ok, what) in [
            ("(.A(a[1]), .X(w[1]))", "(.A(a[0]), .X(w[3]))", true, "the ends of both ranges"),
            ("(.A(a[1]), .X(w[1]))", "(.A(a[2]), .X(w[1]))", false, "bit 2 of a [1:0]"),
            ("(.A(a[1]), .X(w[1]))", "(.A(a[1]), .X(w[4:3]))", false, "part [4:3] of w [3:0]"),
            ("(.A(a[1]), .X(w[1]))", "(.A(s[0]), .X(w[1]))", false, "a bit of the scalar s"),
        ] {
            println!("design: {what} {}", if ok { "passes" } else { "fails naming line 13" });
            let r = parse_design(&DESIGN.replace(from, to));
            match ok {
                true => {
                    r.unwrap();
                }
                false => {
                    let e = format!("{:#}", r.unwrap_err());
                    assert!(e.contains("line 13: instance u3 pin"), "{what}: {e}");
                }
            }
        }
    }

    #[test]
    fn garbled_designs_fail_naming_the_line() {
        let cases = [
            (DESIGN.replace("{a[1], 1'b0}", "{a[1], w[9]}"), "line 11: assign: bit 9 of w", "a select out of range in a concatenation"),
            (DESIGN.replace("{a[1], 1'b0}", "{2{a[1]}}"), "line 11: a replication", "a replication"),
            (DESIGN.replace("assign y = w[1:0];", "assign y = w[1:0] & a;"), "line 12: `&` is not read", "an expression"),
            (DESIGN.replace("assign y = w[1:0];", "assign y = v;"), "line 12: assign: net v is not declared", "an undeclared net"),
            (DESIGN.replace("module half(", "module top("), "line 16: a second module named top (first on line 2)", "a module named twice"),
            (DESIGN.replace("sg13g2_buf_8 u0 (.A(a)", "half u0 (.a(a)"), "module half instantiates itself", "a module in its own hierarchy"),
            (DESIGN.replace("(* keep *)", "(* keep"), "line 20: attribute never closed", "an unclosed attribute"),
            (DESIGN.replace("4'b0001", "4'b0012"), "line 22: `4'b0012` is no sized constant", "a constant with a digit past its base"),
            (DESIGN.replace("(.A(a), .X(y))", "(a, y)"), "line 21: instance u0: connections by position", "a connection by position"),
            (DESIGN.replace("module half(a, y, n);", "module half(input a, y, n);"), "line 16: `input` in the port list", "an ANSI port list"),
            (DESIGN.replace("  wire [1:0] a;", "  wire [2:0] a;"), "line 4: a is declared again with another range", "a port's wire of another range"),
            (DESIGN.replace("  output n;\n", ""), "line 16: port n of module half has no direction", "a port without direction"),
            (DESIGN.replace("endmodule\n\nmodule half", "\nmodule half"), "line 15: module top has no `endmodule`", "a missing endmodule"),
            (DESIGN.trim_end().trim_end_matches("endmodule").to_string(), "module half ends before `endmodule`", "a file that ends inside a module"),
        ];
        for (text, says, what) in cases {
            println!("design: {what} fails naming `{says}`");
            let e = format!("{:#}", parse_design(&text).and_then(|d| d.top(None).and_then(|t| d.leaves(t))).unwrap_err());
            assert!(e.contains(says), "{what}: {e}");
        }
        let e = format!("{:#}", read_design(Path::new("no/such/netlist.v")).unwrap_err());
        assert!(e.contains("no/such/netlist.v"), "{e}");
    }
}
