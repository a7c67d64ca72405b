//! logic: Boolean expressions of cell functions and timing conditions, in the two syntaxes
//! the models use.
//!
//! Liberty (`function`, `when`), `parse_liberty`:
//! - negation: `!` prefix and `'` postfix; AND: `&` or `*`; OR: `|` or `+`; XOR: `^`;
//!   parentheses; constants `0` and `1`; identifiers `[A-Za-z_][A-Za-z0-9_]*` (A_N, A1, S).
//! - Precedence, highest first: negation, XOR, AND, OR; operators of one level group from
//!   the left. Source: the Liberty Reference Manual's `function` attribute text ("The order
//!   of precedence of the operators is left to right, with inversion performed first, then
//!   XOR, then AND, then OR."), as quoted in the docs.rs source page of the liberty-db crate,
//!   src/expression/boolean_expression/function.rs; the manual itself was not read.
//! - Liberty also allows AND by a space between two operands ("A B"); that form is NOT
//!   supported here and is refused with an error (the kit's functions and `when` strings
//!   write every AND as `*` or `&`).
//!
//! Verilog (`sdf_cond`, SDF COND, the `if` of a specify path), `parse_verilog`:
//! - `!` and `~` prefix; `==` and `!=`; `&`; `^`; `|`; `&&`; `||`; parentheses; constants
//!   `1'b0`, `1'b1` (also `1'B0`, `1'B1`) and bare `0`, `1`.
//! - Precedence, highest first, as Verilog's operator table: unary `!` `~`; `==` `!=`; `&`;
//!   `^`; `|`; `&&`; `||`. All operands are one bit wide, so `&&` is `&`, `||` is `|`,
//!   `a == b` is `!(a ^ b)` and `a != b` is `a ^ b`.
//!
//! Garbled input (empty, unbalanced parentheses, dangling operator, unknown character) fails
//! with an error quoting the input and the 1-based column of the fault.

use anyhow::{Result, anyhow, bail};
use std::collections::BTreeSet;

/// Largest number of inputs `arcs::pin_arcs` and the truth-table checks enumerate (2^n
/// vectors). The kit's combinational cells have at most 6 inputs (mux4_1).
pub const MAX_INPUTS: usize = 10;

/// A Boolean expression over named one-bit signals.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    /// Value of the expression; `v` gives each variable's value, `None` for an unknown name,
    /// which is an error naming that variable.
    pub fn eval(&self, v: &dyn Fn(&str) -> Option<bool>) -> Result<bool> {
        Ok(match self {
            Expr::Const(b) => *b,
            Expr::Var(name) => {
                v(name).ok_or_else(|| anyhow!("unknown variable `{name}` in expression"))?
            }
            Expr::Not(a) => !a.eval(v)?,
            Expr::And(a, b) => a.eval(v)? & b.eval(v)?,
            Expr::Or(a, b) => a.eval(v)? | b.eval(v)?,
            Expr::Xor(a, b) => a.eval(v)? ^ b.eval(v)?,
        })
    }

    /// Whether `self` and `other` have the same value at every assignment of the variables
    /// either reads (at most `MAX_INPUTS` of them).
    pub fn same_function(&self, other: &Expr) -> Result<bool> {
        let names: Vec<String> = self.vars().union(&other.vars()).cloned().collect();
        if names.len() > MAX_INPUTS {
            bail!("{} variables, more than the {MAX_INPUTS} a truth table enumerates", names.len());
        }
        for k in 0..1usize << names.len() {
            let value = |name: &str| names.iter().position(|n| n == name).map(|i| k >> i & 1 == 1);
            if self.eval(&value)? != other.eval(&value)? {
                return Ok(false);
            }
        }
        Ok(true)
    }

    /// Names of the variables the expression reads, sorted.
    pub fn vars(&self) -> BTreeSet<String> {
        let mut set = BTreeSet::new();
        self.collect_vars(&mut set);
        set
    }

    /// The expression in Verilog syntax (`~`, `&`, `^`, `|`, `1'b0`, `1'b1`), as the `assign`
    /// of a cell model writes it. An operand of another operator is put in parentheses, so the
    /// text reads the same under Verilog's precedence and under Liberty's.
    pub fn verilog(&self) -> String {
        match self {
            Expr::Const(b) => format!("1'b{}", *b as u8),
            Expr::Var(name) => name.clone(),
            Expr::Not(a) => match **a {
                Expr::Const(_) | Expr::Var(_) | Expr::Not(_) => format!("~{}", a.verilog()),
                _ => format!("~({})", a.verilog()),
            },
            Expr::And(a, b) => self.verilog_operands("&", a, b),
            Expr::Or(a, b) => self.verilog_operands("|", a, b),
            Expr::Xor(a, b) => self.verilog_operands("^", a, b),
        }
    }

    fn verilog_operands(&self, op: &str, a: &Expr, b: &Expr) -> String {
        // keep a left operand of the same operator bare, as the parsers group from the left
        let left = if std::mem::discriminant(a) == std::mem::discriminant(self) || !a.is_binary() {
            a.verilog()
        } else {
            format!("({})", a.verilog())
        };
        let right = if b.is_binary() { format!("({})", b.verilog()) } else { b.verilog() };
        format!("{left} {op} {right}")
    }

    fn is_binary(&self) -> bool {
        matches!(self, Expr::And(..) | Expr::Or(..) | Expr::Xor(..))
    }

    fn collect_vars(&self, set: &mut BTreeSet<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => {
                set.insert(name.clone());
            }
            Expr::Not(a) => a.collect_vars(set),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect_vars(set);
                b.collect_vars(set);
            }
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Syntax {
    Liberty,
    Verilog,
}

impl Syntax {
    fn name(self) -> &'static str {
        match self {
            Syntax::Liberty => "Liberty",
            Syntax::Verilog => "Verilog",
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
enum Tok {
    Ident(String),
    Const(bool),
    LParen,
    RParen,
    /// Operator text as written: ! ' ~ & * | + ^ && || == !=
    Op(&'static str),
    End,
}

impl Tok {
    fn describe(&self) -> String {
        match self {
            Tok::Ident(s) => format!("identifier `{s}`"),
            Tok::Const(b) => format!("constant `{}`", *b as u8),
            Tok::LParen => "`(`".into(),
            Tok::RParen => "`)`".into(),
            Tok::Op(o) => format!("operator `{o}`"),
            Tok::End => "end of input".into(),
        }
    }
}

#[derive(Clone, Copy)]
enum BinOp {
    And,
    Or,
    Xor,
    Eq,
    Ne,
}

/// Binary operator levels, lowest precedence first.
fn levels(syntax: Syntax) -> &'static [&'static [(&'static str, BinOp)]] {
    match syntax {
        Syntax::Liberty => &[
            &[("|", BinOp::Or), ("+", BinOp::Or)],
            &[("&", BinOp::And), ("*", BinOp::And)],
            &[("^", BinOp::Xor)],
        ],
        Syntax::Verilog => &[
            &[("||", BinOp::Or)],
            &[("&&", BinOp::And)],
            &[("|", BinOp::Or)],
            &[("^", BinOp::Xor)],
            &[("&", BinOp::And)],
            &[("==", BinOp::Eq), ("!=", BinOp::Ne)],
        ],
    }
}

fn is_ident_start(c: char) -> bool {
    c.is_ascii_alphabetic() || c == '_'
}

fn is_ident_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_'
}

struct Parser<'a> {
    syntax: Syntax,
    input: &'a str,
    /// (token, 1-based column of its first character)
    toks: Vec<(Tok, usize)>,
    pos: usize,
}

impl<'a> Parser<'a> {
    fn fail(syntax: Syntax, input: &str, col: usize, what: String) -> anyhow::Error {
        anyhow!(
            "cannot parse {} expression \"{}\" at column {}: {}",
            syntax.name(),
            input,
            col,
            what
        )
    }

    fn lex(syntax: Syntax, input: &'a str) -> Result<Self> {
        let chars: Vec<char> = input.chars().collect();
        let mut toks = Vec::new();
        let mut i = 0;
        while i < chars.len() {
            let c = chars[i];
            let col = i + 1;
            let next = chars.get(i + 1).copied();
            if c.is_whitespace() {
                i += 1;
                continue;
            }
            if is_ident_start(c) {
                let start = i;
                while i < chars.len() && is_ident_char(chars[i]) {
                    i += 1;
                }
                toks.push((Tok::Ident(chars[start..i].iter().collect()), col));
                continue;
            }
            if c.is_ascii_digit() {
                let start = i;
                // Verilog sized constants (1'b0) carry a quote; in Liberty a quote after a
                // constant is the postfix negation.
                while i < chars.len()
                    && (is_ident_char(chars[i]) || (syntax == Syntax::Verilog && chars[i] == '\''))
                {
                    i += 1;
                }
                let text: String = chars[start..i].iter().collect();
                let value = match (syntax, text.as_str()) {
                    (_, "0") => false,
                    (_, "1") => true,
                    (Syntax::Verilog, "1'b0" | "1'B0") => false,
                    (Syntax::Verilog, "1'b1" | "1'B1") => true,
                    _ => {
                        return Err(Self::fail(
                            syntax,
                            input,
                            col,
                            format!("`{text}` is not a one-bit constant"),
                        ));
                    }
                };
                toks.push((Tok::Const(value), col));
                continue;
            }
            if c == '(' {
                toks.push((Tok::LParen, col));
                i += 1;
                continue;
            }
            if c == ')' {
                toks.push((Tok::RParen, col));
                i += 1;
                continue;
            }
            let two: Option<&'static str> = match (syntax, c, next) {
                (Syntax::Verilog, '&', Some('&')) => Some("&&"),
                (Syntax::Verilog, '|', Some('|')) => Some("||"),
                (Syntax::Verilog, '=', Some('=')) => Some("=="),
                (Syntax::Verilog, '!', Some('=')) => Some("!="),
                _ => None,
            };
            if let Some(op) = two {
                // `===`, `!==`, `&&&`, `|||` are not one-bit logic of this module.
                if chars
                    .get(i + 2)
                    .is_some_and(|&c3| c3 == '=' && op.ends_with('='))
                {
                    return Err(Self::fail(
                        syntax,
                        input,
                        col,
                        format!("operator `{op}=` is not supported"),
                    ));
                }
                toks.push((Tok::Op(op), col));
                i += 2;
                continue;
            }
            let one: Option<&'static str> = match (syntax, c) {
                (_, '!') => Some("!"),
                (_, '&') => Some("&"),
                (_, '|') => Some("|"),
                (_, '^') => Some("^"),
                (Syntax::Liberty, '\'') => Some("'"),
                (Syntax::Liberty, '*') => Some("*"),
                (Syntax::Liberty, '+') => Some("+"),
                (Syntax::Verilog, '~') => Some("~"),
                _ => None,
            };
            match one {
                Some(op) => {
                    toks.push((Tok::Op(op), col));
                    i += 1;
                }
                None => {
                    return Err(Self::fail(
                        syntax,
                        input,
                        col,
                        format!("unexpected character `{c}`"),
                    ));
                }
            }
        }
        toks.push((Tok::End, chars.len() + 1));
        Ok(Parser {
            syntax,
            input,
            toks,
            pos: 0,
        })
    }

    fn peek(&self) -> &(Tok, usize) {
        &self.toks[self.pos]
    }

    fn err_here(&self, what: &str) -> anyhow::Error {
        let (tok, col) = self.peek();
        Self::fail(
            self.syntax,
            self.input,
            *col,
            format!("{what}, found {}", tok.describe()),
        )
    }

    fn parse_all(&mut self) -> Result<Expr> {
        if self.toks.len() == 1 {
            bail!(
                "cannot parse {} expression \"{}\": it is empty",
                self.syntax.name(),
                self.input
            );
        }
        let e = self.parse_level(0)?;
        match &self.peek().0 {
            Tok::End => Ok(e),
            Tok::RParen => Err(self.err_here("unbalanced `)`")),
            Tok::Ident(_) | Tok::Const(_) | Tok::LParen if self.syntax == Syntax::Liberty => {
                Err(self.err_here(
                    "expected an operator (AND by a space between operands is not supported)",
                ))
            }
            _ => Err(self.err_here("expected an operator or end of input")),
        }
    }

    fn parse_level(&mut self, level: usize) -> Result<Expr> {
        let table = levels(self.syntax);
        if level == table.len() {
            return self.parse_unary();
        }
        let mut lhs = self.parse_level(level + 1)?;
        loop {
            let op = match &self.peek().0 {
                Tok::Op(o) => table[level].iter().find(|(t, _)| t == o).map(|(_, b)| *b),
                _ => None,
            };
            let Some(op) = op else { break };
            self.pos += 1;
            let rhs = self.parse_level(level + 1)?;
            let (a, b) = (Box::new(lhs), Box::new(rhs));
            lhs = match op {
                BinOp::And => Expr::And(a, b),
                BinOp::Or => Expr::Or(a, b),
                BinOp::Xor => Expr::Xor(a, b),
                BinOp::Ne => Expr::Xor(a, b),
                BinOp::Eq => Expr::Not(Box::new(Expr::Xor(a, b))),
            };
        }
        Ok(lhs)
    }

    fn parse_unary(&mut self) -> Result<Expr> {
        if let Tok::Op("!" | "~") = self.peek().0 {
            self.pos += 1;
            let inner = self.parse_unary()?;
            return Ok(Expr::Not(Box::new(inner)));
        }
        let mut e = self.parse_primary()?;
        while self.peek().0 == Tok::Op("'") {
            self.pos += 1;
            e = Expr::Not(Box::new(e));
        }
        Ok(e)
    }

    fn parse_primary(&mut self) -> Result<Expr> {
        let (tok, _) = self.peek().clone();
        match tok {
            Tok::Ident(name) => {
                self.pos += 1;
                Ok(Expr::Var(name))
            }
            Tok::Const(b) => {
                self.pos += 1;
                Ok(Expr::Const(b))
            }
            Tok::LParen => {
                let open_col = self.peek().1;
                self.pos += 1;
                let e = self.parse_level(0)?;
                if self.peek().0 != Tok::RParen {
                    if self.peek().0 == Tok::End {
                        return Err(Self::fail(
                            self.syntax,
                            self.input,
                            open_col,
                            "unbalanced `(`: no matching `)`".into(),
                        ));
                    }
                    return Err(self.err_here("expected `)`"));
                }
                self.pos += 1;
                Ok(e)
            }
            _ => Err(self.err_here("expected an operand")),
        }
    }
}

/// Parses a Liberty `function` or `when` string (syntax and precedence in the module docs).
pub fn parse_liberty(s: &str) -> Result<Expr> {
    Parser::lex(Syntax::Liberty, s)?.parse_all()
}

/// Parses a Verilog condition: `sdf_cond`, SDF COND, or the `if (...)` of a specify path
/// (syntax and precedence in the module docs).
pub fn parse_verilog(s: &str) -> Result<Expr> {
    Parser::lex(Syntax::Verilog, s)?.parse_all()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn same_function_over_the_union_of_variables_and_past_the_limit() {
        println!("same function: a Verilog and a Liberty text of one function, either order");
        let (v, l) = (parse_verilog("A2==1'b1 && B1==1'b0").unwrap(), parse_liberty("A2*!B1").unwrap());
        assert!(v.same_function(&l).unwrap() && l.same_function(&v).unwrap());
        println!("same function: unequal functions, either order, also over different variables");
        let other = parse_liberty("A2*!B2").unwrap();
        assert!(!v.same_function(&other).unwrap() && !other.same_function(&v).unwrap());
        println!("same function: more variables than a truth table enumerates fails");
        let wide = parse_liberty("A0*A1*A2*A3*A4*A5*A6*A7*A8*A9*A10").unwrap();
        assert!(wide.same_function(&wide).is_err());
        let ten = parse_liberty("A0*A1*A2*A3*A4*A5*A6*A7*A8*A9").unwrap();
        assert!(ten.same_function(&ten).unwrap());
    }

    fn var(s: &str) -> Expr {
        Expr::Var(s.into())
    }
    fn not(e: Expr) -> Expr {
        Expr::Not(Box::new(e))
    }
    fn and(a: Expr, b: Expr) -> Expr {
        Expr::And(Box::new(a), Box::new(b))
    }
    fn or(a: Expr, b: Expr) -> Expr {
        Expr::Or(Box::new(a), Box::new(b))
    }
    fn xor(a: Expr, b: Expr) -> Expr {
        Expr::Xor(Box::new(a), Box::new(b))
    }

    /// Truth table of `e` over `names`, first name most significant.
    fn table(e: &Expr, names: &[&str]) -> Vec<bool> {
        let n = names.len();
        (0..1usize << n)
            .map(|k| {
                let look = |s: &str| {
                    names
                        .iter()
                        .position(|&x| x == s)
                        .map(|j| (k >> (n - 1 - j)) & 1 == 1)
                };
                e.eval(&look).unwrap()
            })
            .collect()
    }

    #[test]
    fn liberty_operators() {
        assert_eq!(parse_liberty("A").unwrap(), var("A"));
        assert_eq!(parse_liberty("!A").unwrap(), not(var("A")));
        assert_eq!(parse_liberty("A'").unwrap(), not(var("A")));
        assert_eq!(
            parse_liberty("(A&B)'").unwrap(),
            not(and(var("A"), var("B")))
        );
        assert_eq!(parse_liberty("A&B").unwrap(), and(var("A"), var("B")));
        assert_eq!(parse_liberty("A * B").unwrap(), and(var("A"), var("B")));
        assert_eq!(parse_liberty("A|B").unwrap(), or(var("A"), var("B")));
        assert_eq!(parse_liberty("A+B").unwrap(), or(var("A"), var("B")));
        assert_eq!(parse_liberty("A^B").unwrap(), xor(var("A"), var("B")));
        assert_eq!(parse_liberty("0").unwrap(), Expr::Const(false));
        assert_eq!(parse_liberty("1").unwrap(), Expr::Const(true));
        assert_eq!(parse_liberty("1'").unwrap(), not(Expr::Const(true)));
        assert_eq!(parse_liberty("!(!A_N*B*C)").unwrap().vars().len(), 3);
        assert_eq!(
            parse_liberty("(!S*A0)+(S*A1)").unwrap(),
            or(and(not(var("S")), var("A0")), and(var("S"), var("A1")))
        );
    }

    #[test]
    fn liberty_precedence() {
        // OR lowest: A|B&C = A|(B&C)
        assert_eq!(
            parse_liberty("A|B&C").unwrap(),
            or(var("A"), and(var("B"), var("C")))
        );
        assert_eq!(
            parse_liberty("A&B|C").unwrap(),
            or(and(var("A"), var("B")), var("C"))
        );
        // negation binds tighter than XOR: !A^B = (!A)^B
        assert_eq!(parse_liberty("!A^B").unwrap(), xor(not(var("A")), var("B")));
        // XOR tighter than AND: A&B^C = A&(B^C), and A^B&C = (A^B)&C
        assert_eq!(
            parse_liberty("A&B^C").unwrap(),
            and(var("A"), xor(var("B"), var("C")))
        );
        assert_eq!(
            parse_liberty("A^B&C").unwrap(),
            and(xor(var("A"), var("B")), var("C"))
        );
        // XOR tighter than OR
        assert_eq!(
            parse_liberty("A+B^C").unwrap(),
            or(var("A"), xor(var("B"), var("C")))
        );
        // postfix ' binds to the operand before it only
        assert_eq!(parse_liberty("A&B'").unwrap(), and(var("A"), not(var("B"))));
        // left grouping
        assert_eq!(
            parse_liberty("A&B&C").unwrap(),
            and(and(var("A"), var("B")), var("C"))
        );
    }

    #[test]
    fn verilog_operators() {
        assert_eq!(parse_verilog("A").unwrap(), var("A"));
        assert_eq!(parse_verilog("!A").unwrap(), not(var("A")));
        assert_eq!(parse_verilog("~A").unwrap(), not(var("A")));
        assert_eq!(parse_verilog("A && B").unwrap(), and(var("A"), var("B")));
        assert_eq!(parse_verilog("A & B").unwrap(), and(var("A"), var("B")));
        assert_eq!(parse_verilog("A || B").unwrap(), or(var("A"), var("B")));
        assert_eq!(parse_verilog("A | B").unwrap(), or(var("A"), var("B")));
        assert_eq!(parse_verilog("A ^ B").unwrap(), xor(var("A"), var("B")));
        assert_eq!(parse_verilog("1'b0").unwrap(), Expr::Const(false));
        assert_eq!(parse_verilog("1'b1").unwrap(), Expr::Const(true));
        assert_eq!(parse_verilog("1'B1").unwrap(), Expr::Const(true));
        // A==1'b0 is true exactly when A is 0; A==1'b1 when A is 1; != the opposite.
        assert_eq!(
            table(&parse_verilog("A==1'b0").unwrap(), &["A"]),
            [true, false]
        );
        assert_eq!(
            table(&parse_verilog("A==1'b1").unwrap(), &["A"]),
            [false, true]
        );
        assert_eq!(
            table(&parse_verilog("A != 1'b1").unwrap(), &["A"]),
            [true, false]
        );
        // the kit's spelling: spaces and outer parentheses
        assert_eq!(
            table(
                &parse_verilog("(A1 == 1'b0 && A2 == 1'b1)").unwrap(),
                &["A1", "A2"]
            ),
            [false, true, false, false]
        );
    }

    #[test]
    fn verilog_precedence() {
        // && above ||
        assert_eq!(
            parse_verilog("A||B&&C").unwrap(),
            or(var("A"), and(var("B"), var("C")))
        );
        // & above ^ above |
        assert_eq!(
            parse_verilog("A|B&C").unwrap(),
            or(var("A"), and(var("B"), var("C")))
        );
        assert_eq!(
            parse_verilog("A^B&C").unwrap(),
            xor(var("A"), and(var("B"), var("C")))
        );
        assert_eq!(
            parse_verilog("A|B^C").unwrap(),
            or(var("A"), xor(var("B"), var("C")))
        );
        // unary above ^: !A^B = (!A)^B
        assert_eq!(parse_verilog("!A^B").unwrap(), xor(not(var("A")), var("B")));
        // == above &&: A==1'b1 && B==1'b0
        assert_eq!(
            table(&parse_verilog("A==1'b1 && B==1'b0").unwrap(), &["A", "B"]),
            [false, false, true, false]
        );
        // == above &: A & B==1'b0 = A & (B==0)
        assert_eq!(
            table(&parse_verilog("A & B==1'b0").unwrap(), &["A", "B"]),
            [false, false, true, false]
        );
        // unary above ==: !A==1'b1 = (!A)==1
        assert_eq!(
            table(&parse_verilog("!A==1'b1").unwrap(), &["A"]),
            [true, false]
        );
    }

    #[test]
    fn eval_and_vars() {
        let e = parse_liberty("!((A1*A2)+(B1*B2))").unwrap();
        let names: Vec<String> = e.vars().into_iter().collect();
        assert_eq!(names, ["A1", "A2", "B1", "B2"]);
        let t = table(&e, &["A1", "A2", "B1", "B2"]);
        assert!(t[0b0000] && !t[0b1100] && !t[0b0011] && t[0b1010]);
        let err = e
            .eval(&|s: &str| (s != "B2").then_some(true))
            .unwrap_err()
            .to_string();
        assert!(err.contains("`B2`"), "{err}");
    }

    /// Every `function` and `when` of the kit's typical Liberty parses as Liberty, every
    /// `sdf_cond` as Verilog. Reads the file under PDK_ROOT (default /opt/pdk); fails if it
    /// is missing.
    #[test]
    fn every_kit_condition_parses() {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        let path = format!(
            "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
        );
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
        let mut counts = [0usize; 2];
        for line in text.lines().map(str::trim) {
            let (key, value) = match line.split_once(':') {
                Some((k, v)) => (
                    k.trim(),
                    v.trim().trim_end_matches(';').trim().trim_matches('"'),
                ),
                None => continue,
            };
            match key {
                "function" | "when" => {
                    parse_liberty(value).unwrap_or_else(|e| panic!("{path}: {e}"));
                    counts[0] += 1;
                }
                "sdf_cond" => {
                    parse_verilog(value).unwrap_or_else(|e| panic!("{path}: {e}"));
                    counts[1] += 1;
                }
                _ => {}
            }
        }
        assert!(counts[0] > 100 && counts[1] > 10, "{counts:?}");
    }

    #[test]
    fn verilog_printer_parses_back_to_the_same_table() {
        let cases = [
            "(A^B)",
            "(!S*A0)+(S*A1)",
            "!((A1*A2)+(B1*B2))",
            "!((A1+A2)*B1)",
            "!(!A_N*B*C)",
            "A",
            "A&B^C",
            "A^B&C",
            "A+B^C",
            "A&(B&C)",
            "A|(B|C)",
            "(A^B)^C",
            "A^(B^C)",
            "!!A",
            "(A&B)'",
            "A&1",
            "!0|A",
        ];
        for f in cases {
            let e = parse_liberty(f).unwrap();
            let text = e.verilog();
            let back = parse_verilog(&text).unwrap_or_else(|err| panic!("{f} printed as {text}: {err}"));
            let names: Vec<String> = e.vars().into_iter().collect();
            let names: Vec<&str> = names.iter().map(String::as_str).collect();
            println!("verilog printer: {f} -> {text}");
            assert_eq!(table(&back, &names), table(&e, &names), "{f} printed as {text}");
        }
        assert_eq!(parse_liberty("(!S*A0)+(S*A1)").unwrap().verilog(), "(~S & A0) | (S & A1)");
        assert_eq!(parse_liberty("A&B^C").unwrap().verilog(), "A & (B ^ C)");
        assert_eq!(parse_liberty("!(!A_N*B*C)").unwrap().verilog(), "~(~A_N & B & C)");
        assert_eq!(parse_liberty("1").unwrap().verilog(), "1'b1");
    }

    #[test]
    fn garbled_inputs_fail_with_input_and_column() {
        let cases: &[(&str, bool, &str)] = &[
            ("", true, "empty"),
            ("   ", true, "empty"),
            ("(A&B", true, "column 1"),
            ("A&B)", true, "column 4"),
            ("A&", true, "column 3"),
            ("&A", true, "column 1"),
            ("A&&B", true, "column 3"),
            ("A B", true, "space"),
            ("A#B", true, "column 2"),
            ("()", true, "column 2"),
            ("2", true, "column 1"),
            ("A==", false, "column 4"),
            ("A==1'b2", false, "column 4"),
            ("A===1'b1", false, "column 2"),
            ("(A && B", false, "column 1"),
            ("A && B)", false, "column 7"),
            ("A+B", false, "column 2"),
            ("A*B", false, "column 2"),
            ("A'", false, "column 2"),
            ("A B", false, "column 3"),
            ("", false, "empty"),
        ];
        for &(s, liberty, hint) in cases {
            let r = if liberty {
                parse_liberty(s)
            } else {
                parse_verilog(s)
            };
            let msg = match r {
                Ok(e) => panic!("{s:?} parsed as {e:?}"),
                Err(e) => e.to_string(),
            };
            assert!(msg.contains(&format!("\"{s}\"")), "{s:?}: {msg}");
            assert!(msg.contains(hint), "{s:?}: expected {hint:?} in {msg}");
            assert!(
                msg.contains(if liberty { "Liberty" } else { "Verilog" }),
                "{msg}"
            );
        }
    }
}
