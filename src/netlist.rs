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
    Const(bool),
    Punct(char),
}

fn tokens(text: &str) -> Result<Vec<(Tok, usize)>> {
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
        } else if c == '(' && chars.get(i + 1) == Some(&'*') {
            bail!("line {line}: attributes are not read (write the netlist with -noattr)");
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
        } else if "();,.=".contains(c) {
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
    let mut p = Parser { toks: tokens(text)?, at: 0 };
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
}
