//! SDF writer

use std::collections::{HashMap, HashSet};
use std::fmt::Write;

use super::{Delay, DelayFile, Port, Triple};

/// SDF text in OpenSTA's layout, delays in ns under `(TIMESCALE 1ns)`.
pub fn write(f: &DelayFile) -> String {
    let mut out = String::new();

    // header
    for line in &f.comments {
        let _ = writeln!(out, "// {line}");
    }
    out.push_str("(DELAYFILE\n");
    let _ = writeln!(out, " (SDFVERSION \"{}\")", f.sdfversion);
    let quoted = [
        ("DESIGN", &f.design),
        ("DATE", &f.date),
        ("VENDOR", &f.vendor),
        ("PROGRAM", &f.program),
        ("VERSION", &f.version),
    ];
    for (keyword, value) in quoted {
        if let Some(value) = value {
            let _ = writeln!(out, " ({keyword} \"{value}\")");
        }
    }
    if let Some(divider) = f.divider {
        let _ = writeln!(out, " (DIVIDER {divider})");
    }
    if let Some(voltage) = &f.voltage {
        let _ = writeln!(out, " (VOLTAGE {})", triple(voltage));
    }
    if let Some(process) = &f.process {
        let _ = writeln!(out, " (PROCESS \"{process}\")");
    }
    if let Some(temperature) = &f.temperature {
        let _ = writeln!(out, " (TEMPERATURE {})", triple(temperature));
    }
    out.push_str(" (TIMESCALE 1ns)\n");

    // cells
    for (cell, delays) in f.cells.iter().zip(placed(f)) {
        out.push_str(" (CELL\n");
        let _ = writeln!(out, "  (CELLTYPE \"{}\")", cell.celltype);
        if cell.instance.is_empty() {
            out.push_str("  (INSTANCE)\n");
        } else {
            let _ = writeln!(out, "  (INSTANCE {})", cell.instance);
        }
        if !delays.is_empty() {
            out.push_str("  (DELAY\n   (ABSOLUTE\n");
            for delay in delays {
                write_delay(&mut out, delay);
            }
            out.push_str("   )\n  )\n");
        }
        out.push_str(" )\n");
    }
    out.push_str(")\n");
    out
}

/// The delays of each cell in the order written. A plain IOPATH that the model holds after
/// a COND IOPATH of the same instance, input pin and output pin is moved up to stand just
/// before the first of them, because a simulator that applies entries in file order would
/// otherwise overwrite the conditional delays with the default. Every other entry keeps its
/// place.
fn placed(f: &DelayFile) -> Vec<Vec<&Delay>> {
    type Key<'a> = (&'a str, &'a str, &'a str, &'a str);

    // plain IOPATHs of each instance and pin pair, in model order
    let mut plain: HashMap<Key, Vec<(usize, usize)>> = HashMap::new();
    for (c, cell) in f.cells.iter().enumerate() {
        for (d, delay) in cell.delays.iter().enumerate() {
            if let Delay::IoPath {
                cond: None,
                from,
                to,
                ..
            } = delay
            {
                let key = (&*cell.celltype, &*cell.instance, &*from.name, &**to);
                plain.entry(key).or_default().push((c, d));
            }
        }
    }

    // place them
    let mut written: HashSet<(usize, usize)> = HashSet::new();
    let mut cond_seen: HashSet<Key> = HashSet::new();
    let mut order = Vec::new();
    for (c, cell) in f.cells.iter().enumerate() {
        let mut list = Vec::new();
        for (d, delay) in cell.delays.iter().enumerate() {
            match delay {
                Delay::IoPath {
                    cond: Some(_),
                    from,
                    to,
                    ..
                } => {
                    let key = (&*cell.celltype, &*cell.instance, &*from.name, &**to);
                    if cond_seen.insert(key) {
                        for &(pc, pd) in plain.get(&key).into_iter().flatten() {
                            if written.insert((pc, pd)) {
                                list.push(&f.cells[pc].delays[pd]);
                            }
                        }
                    }
                    list.push(delay);
                }
                Delay::IoPath { cond: None, .. } => {
                    if written.insert((c, d)) {
                        list.push(delay);
                    }
                }
                Delay::Interconnect { .. } => list.push(delay),
            }
        }
        order.push(list);
    }
    order
}

fn write_delay(out: &mut String, delay: &Delay) {
    match delay {
        Delay::IoPath {
            cond,
            from,
            to,
            values,
            ..
        } => {
            let path = format!("(IOPATH {} {to} {})", port(from), value_list(values));
            match cond {
                Some(cond) => {
                    let _ = writeln!(out, "    (COND {cond}\n     {path})");
                }
                None => {
                    let _ = writeln!(out, "    {path}");
                }
            }
        }
        Delay::Interconnect {
            from, to, values, ..
        } => {
            let _ = writeln!(out, "    (INTERCONNECT {from} {to} {})", value_list(values));
        }
    }
}

fn port(p: &Port) -> String {
    match p.edge {
        Some(edge) => format!("({} {})", edge.keyword(), p.name),
        None => p.name.clone(),
    }
}

fn value_list(values: &[Triple]) -> String {
    values
        .iter()
        .map(|t| format!("({})", triple(t)))
        .collect::<Vec<_>>()
        .join(" ")
}

fn triple(t: &Triple) -> String {
    [t.min, t.typ, t.max]
        .iter()
        .map(|v| v.map(number).unwrap_or_default())
        .collect::<Vec<_>>()
        .join(":")
}

/// At least four decimals, more where the shortest text that reads back exactly needs them.
fn number(v: f64) -> String {
    let shortest = format!("{v}");
    let decimals = shortest.split_once('.').map_or(0, |(_, d)| d.len());
    if decimals < 4 {
        format!("{v:.4}")
    } else {
        shortest
    }
}

#[cfg(test)]
mod tests {
    use super::super::fixtures::{MUX2_FOUR_DIGITS, MUX2_THREE_DIGITS};
    use super::super::read::read;
    use super::super::{Edge, SdfCell};
    use super::*;

    fn iopath(cond: Option<&str>, from: &str, rise: f64, fall: f64) -> Delay {
        Delay::IoPath {
            cond: cond.map(str::to_string),
            from: Port::plain(from),
            to: "X".into(),
            values: vec![Triple::all(rise), Triple::all(fall)],
            line: 0,
        }
    }

    fn interconnect(from: &str, to: &str) -> Delay {
        Delay::Interconnect {
            from: from.into(),
            to: to.into(),
            values: vec![Triple::all(0.0)],
            line: 0,
        }
    }

    fn file(cells: Vec<Vec<Delay>>) -> DelayFile {
        DelayFile {
            comments: vec![],
            sdfversion: "3.0".into(),
            design: Some("top".into()),
            date: None,
            vendor: None,
            program: None,
            version: None,
            divider: Some('/'),
            voltage: None,
            process: None,
            temperature: None,
            timescale: "1ns".into(),
            cells: cells
                .into_iter()
                .map(|delays| SdfCell {
                    celltype: "sg13g2_mux2_1".into(),
                    instance: "u1".into(),
                    delays,
                    line: 0,
                })
                .collect(),
        }
    }

    /// (cond, from, rise) of every IOPATH as written and read back, in file order.
    fn written_order(f: &DelayFile) -> Vec<(Option<String>, String, f64)> {
        let text = write(f);
        read(&text)
            .unwrap_or_else(|e| panic!("{e:#}\n{text}"))
            .iopaths()
            .map(|p| {
                (
                    p.cond.map(str::to_string),
                    p.from.name.clone(),
                    p.rise.typ.unwrap(),
                )
            })
            .collect()
    }

    fn entry(cond: Option<&str>, from: &str, rise: f64) -> (Option<String>, String, f64) {
        (cond.map(str::to_string), from.to_string(), rise)
    }

    #[test]
    fn round_trip() {
        for (name, text) in [
            ("three decimals", MUX2_THREE_DIGITS),
            ("four decimals", MUX2_FOUR_DIGITS),
        ] {
            println!("OpenSTA's mux2_1 file, {name}: read, written, read back equal");
            let model = read(text).unwrap();
            let written = write(&model);
            assert_eq!(read(&written).unwrap(), model);
            println!("written again: the same text");
            assert_eq!(write(&read(&written).unwrap()), written);
        }
    }

    #[test]
    fn opensta_layout() {
        println!("the written four-decimal file matches OpenSTA's line for line");
        let written = write(&read(MUX2_FOUR_DIGITS).unwrap());
        let ours: Vec<&str> = written.lines().collect();
        let theirs: Vec<&str> = MUX2_FOUR_DIGITS.lines().collect();
        assert_eq!(ours.len(), theirs.len());
        for (a, b) in ours.iter().zip(&theirs) {
            match *b {
                " (VOLTAGE 1.200::1.200)" => assert_eq!(*a, " (VOLTAGE 1.2000::1.2000)"),
                " (TEMPERATURE 25.000::25.000)" => {
                    assert_eq!(*a, " (TEMPERATURE 25.0000::25.0000)")
                }
                _ => assert_eq!(a, b),
            }
        }
    }

    #[test]
    fn numbers() {
        for (value, text) in [
            (0.064, "0.0640"),
            (0.0641, "0.0641"),
            (0.06412345, "0.06412345"),
            (0.0, "0.0000"),
            (25.0, "25.0000"),
            (-0.0015, "-0.0015"),
            (1e-7, "0.0000001"),
            (0.1 + 0.2, "0.30000000000000004"),
        ] {
            println!("{value:e} ns written as {text}");
            assert_eq!(number(value), text);
            assert_eq!(text.parse::<f64>().unwrap(), value);
        }
        println!("edges and empty fields");
        let mut f = file(vec![vec![Delay::IoPath {
            cond: None,
            from: Port {
                name: "S".into(),
                edge: Some(Edge::Negedge),
            },
            to: "X".into(),
            values: vec![Triple {
                min: None,
                typ: Some(0.1),
                max: None,
            }],
            line: 0,
        }]]);
        f.cells[0].instance = String::new();
        let text = write(&f);
        assert!(text.contains("  (INSTANCE)\n"), "{text}");
        assert!(
            text.contains("    (IOPATH (negedge S) X (:0.1000:))\n"),
            "{text}"
        );
        let mut back = read(&text).unwrap();
        if let Delay::IoPath { line, .. } = &mut back.cells[0].delays[0] {
            assert_eq!(*line, 11);
            *line = 0;
        }
        assert_eq!(back.cells[0].line, 6);
        back.cells[0].line = 0;
        assert_eq!(back, f);
    }

    #[test]
    fn default_before_cond() {
        let a = |late: bool| {
            let mut group = vec![
                iopath(Some("A1==1'b1 && S==1'b0"), "A0", 0.058, 0.091),
                iopath(Some("A1==1'b0 && S==1'b0"), "A0", 0.064, 0.083),
            ];
            let default = iopath(None, "A0", 0.064, 0.091);
            if late {
                group.push(default);
            } else {
                group.insert(0, default);
            }
            group
        };
        let b = || {
            vec![
                iopath(Some("A0==1'b1 && A1==1'b0"), "S", 0.099, 0.121),
                iopath(Some("A0==1'b0 && A1==1'b1"), "S", 0.068, 0.096),
                iopath(None, "S", 0.1, 0.121),
            ]
        };
        let a_written = vec![
            entry(None, "A0", 0.064),
            entry(Some("A1==1'b1 && S==1'b0"), "A0", 0.058),
            entry(Some("A1==1'b0 && S==1'b0"), "A0", 0.064),
        ];
        let b_written = vec![
            entry(None, "S", 0.1),
            entry(Some("A0==1'b1 && A1==1'b0"), "S", 0.099),
            entry(Some("A0==1'b0 && A1==1'b1"), "S", 0.068),
        ];

        println!("A0 group then S group, each default after its COND entries");
        let f = file(vec![[a(true), b()].concat()]);
        assert_eq!(
            written_order(&f),
            [a_written.clone(), b_written.clone()].concat()
        );

        println!("S group then A0 group, each default after its COND entries");
        let f = file(vec![[b(), a(true)].concat()]);
        assert_eq!(
            written_order(&f),
            [b_written.clone(), a_written.clone()].concat()
        );

        println!("a default already first stays where it is");
        let f = file(vec![[a(false), b()].concat()]);
        assert_eq!(
            written_order(&f),
            [a_written.clone(), b_written.clone()].concat()
        );

        println!("groups interleaved: only the defaults move, the rest keep their order");
        let f = file(vec![vec![
            interconnect("a0", "u1/A0"),
            iopath(Some("A0==1'b1 && A1==1'b0"), "S", 0.099, 0.121),
            iopath(Some("A1==1'b1 && S==1'b0"), "A0", 0.058, 0.091),
            interconnect("s", "u1/S"),
            iopath(None, "S", 0.1, 0.121),
            iopath(Some("A1==1'b0 && S==1'b0"), "A0", 0.064, 0.083),
            iopath(None, "A0", 0.064, 0.091),
        ]]);
        assert_eq!(
            written_order(&f),
            vec![
                entry(None, "S", 0.1),
                entry(Some("A0==1'b1 && A1==1'b0"), "S", 0.099),
                entry(None, "A0", 0.064),
                entry(Some("A1==1'b1 && S==1'b0"), "A0", 0.058),
                entry(Some("A1==1'b0 && S==1'b0"), "A0", 0.064),
            ]
        );
        let back = read(&write(&f)).unwrap();
        let kinds: Vec<&str> = back.cells[0]
            .delays
            .iter()
            .map(|d| match d {
                Delay::Interconnect { .. } => "INTERCONNECT",
                Delay::IoPath { cond: None, .. } => "IOPATH",
                Delay::IoPath { .. } => "COND",
            })
            .collect();
        assert_eq!(
            kinds,
            [
                "INTERCONNECT",
                "IOPATH",
                "COND",
                "IOPATH",
                "COND",
                "INTERCONNECT",
                "COND"
            ]
        );

        println!("two defaults around a COND both stand before it");
        let f = file(vec![vec![
            iopath(None, "A0", 0.07, 0.09),
            iopath(Some("A1==1'b1 && S==1'b0"), "A0", 0.058, 0.091),
            iopath(None, "A0", 0.064, 0.091),
        ]]);
        assert_eq!(
            written_order(&f),
            vec![
                entry(None, "A0", 0.07),
                entry(None, "A0", 0.064),
                entry(Some("A1==1'b1 && S==1'b0"), "A0", 0.058),
            ]
        );

        println!("an edge on the default input is the same pin");
        let mut late = a(true);
        if let Delay::IoPath { from, .. } = &mut late[2] {
            from.edge = Some(Edge::Posedge);
        }
        let f = file(vec![late]);
        assert_eq!(written_order(&f), a_written);

        println!("a default in a later CELL of the same instance moves up to the COND");
        let f = file(vec![a(true)[..2].to_vec(), a(true)[2..].to_vec()]);
        assert_eq!(written_order(&f), a_written);
        let back = read(&write(&f)).unwrap();
        assert_eq!(back.cells[1].delays, vec![]);

        println!("the same pins of another instance are left alone");
        let mut f = file(vec![a(true)[..2].to_vec(), a(true)[2..].to_vec()]);
        f.cells[1].instance = "u2".into();
        let back = read(&write(&f)).unwrap();
        assert_eq!(back.cells[0].delays.len(), 2);
        assert_eq!(back.cells[1].delays.len(), 1);
    }
}
