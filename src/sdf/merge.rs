//! SDF triples from three corners

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Result, anyhow, bail, ensure};

use super::{Delay, DelayFile, Port, SdfCell, Triple};

/// Header comment key of the corner a single-corner file was written at.
pub const CORNER_KEY: &str = "corner: ";
/// Header comment key of the library that corner's values came from.
pub const LIBRARY_KEY: &str = "library: ";

/// One single-corner file as read, with the corner and library its header comment names.
#[derive(Debug, Clone)]
pub struct CornerFile {
    pub path: PathBuf,
    pub corner: String,
    pub library: String,
    pub file: DelayFile,
}

impl CornerFile {
    /// Takes the corner and the library from the header comment of a file that `vicorner sdf`
    /// wrote: one `corner: NAME` line and one `library: PATH` line.
    pub fn new(path: &Path, file: DelayFile) -> Result<CornerFile> {
        let take = |key: &str| -> Result<String> {
            let found: Vec<&str> = file.comments.iter().filter_map(|c| c.strip_prefix(key)).collect();
            match found[..] {
                [one] if !one.trim().is_empty() => Ok(one.trim().to_string()),
                [] => bail!("{}: the header comment names no {}(vicorner sdf writes it at one corner)", path.display(), key),
                _ => bail!("{}: the header comment has {} `{}` lines; a single-corner file has one", path.display(), found.len(), key.trim()),
            }
        };
        let corner = take(CORNER_KEY)?;
        let library = take(LIBRARY_KEY)?;
        Ok(CornerFile { path: path.to_path_buf(), corner, library, file })
    }
}

/// What an entry is, apart from its values.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
enum Key {
    IoPath { cond: Option<String>, from: String, edge: Option<&'static str>, to: String },
    Interconnect { from: String, to: String },
}

impl Key {
    fn of(d: &Delay) -> Key {
        match d {
            Delay::IoPath { cond, from, to, .. } => Key::IoPath { cond: cond.clone(), from: from.name.clone(), edge: from.edge.map(|e| e.keyword()), to: to.clone() },
            Delay::Interconnect { from, to, .. } => Key::Interconnect { from: from.clone(), to: to.clone() },
        }
    }

    fn describe(&self) -> String {
        match self {
            Key::IoPath { cond, from, edge, to } => {
                let from = edge.map_or(from.clone(), |e| format!("({e} {from})"));
                match cond {
                    Some(c) => format!("COND {c} IOPATH {from} {to}"),
                    None => format!("IOPATH {from} {to}"),
                }
            }
            Key::Interconnect { from, to } => format!("INTERCONNECT {from} {to}"),
        }
    }
}

fn values(d: &Delay) -> (&[Triple], usize) {
    match d {
        Delay::IoPath { values, line, .. } | Delay::Interconnect { values, line, .. } => (values, *line),
    }
}

/// Rise and fall of an entry: one value stands for both.
fn rise_fall(d: &Delay) -> (Triple, Triple) {
    let (v, _) = values(d);
    let rise = v.first().copied().unwrap_or_default();
    (rise, v.get(1).copied().unwrap_or(rise))
}

/// Every entry of a file by (instance, cell type, entry), each with its delay. A second entry
/// of the same key is refused.
fn entries<'a>(c: &'a CornerFile) -> Result<BTreeMap<(String, String, Key), &'a Delay>> {
    let mut out = BTreeMap::new();
    for cell in &c.file.cells {
        for d in &cell.delays {
            let key = (cell.instance.clone(), cell.celltype.clone(), Key::of(d));
            if out.insert(key.clone(), d).is_some() {
                bail!("{}: line {}: {} of instance {} stands twice", c.path.display(), values(d).1, key.2.describe(), instance_name(&cell.instance));
            }
        }
    }
    Ok(out)
}

fn instance_name(instance: &str) -> &str {
    if instance.is_empty() { "(top)" } else { instance }
}

/// One merged value: an entry's rise or fall.
#[derive(Debug, Clone, PartialEq)]
pub struct MergedValue {
    pub instance: String,
    pub celltype: String,
    /// The entry as SDF names it, e.g. `COND B==1'b1 IOPATH A X`.
    pub entry: String,
    pub rise: bool,
    /// The value of each corner in the order given: (min, typ, max) in ns.
    pub corners: Vec<[f64; 3]>,
    /// (min, typ, max) written, in ns.
    pub merged: [f64; 3],
    /// The corners (indices in the order given) whose max field is the written max.
    pub max_from: Vec<usize>,
}

/// What a merge made and found.
#[derive(Debug, Clone)]
pub struct Merged {
    pub file: DelayFile,
    /// Corner names in the order given.
    pub corners: Vec<String>,
    pub typ: usize,
    /// Each corner's temperature (C) from its file's header, in the order given.
    pub temperatures: Vec<Option<f64>>,
    pub values: Vec<MergedValue>,
}

impl Merged {
    /// The values that hold a negative field, which a Verilog simulator sets to zero.
    pub fn negatives(&self) -> Vec<&MergedValue> {
        self.values.iter().filter(|v| v.merged.iter().any(|x| *x < 0.0)).collect()
    }
}

fn field(t: Triple, name: &str, which: Option<f64>, c: &CornerFile, line: usize, entry: &str) -> Result<f64> {
    which.ok_or_else(|| anyhow!("{}: line {line}: {entry} has an empty {name} field ({t:?}); a merge needs min, typ and max", c.path.display()))
}

/// Merges three single-corner files of one netlist into `(min:typ:max)`: for every entry and
/// each of rise and fall, min is the least min field of the three corners, max the greatest max
/// field, typ the typ field of corner `typ`. The names of the corners decide nothing but typ.
/// Files that differ in design, divider, time scale, instances, cell types or entries (COND
/// included) are refused, naming the file and the entry; so are two files of one corner.
pub fn merge(files: &[CornerFile], typ: &str) -> Result<Merged> {
    ensure!(files.len() == 3, "a merge takes three single-corner files, not {}", files.len());
    for (a, fa) in files.iter().enumerate() {
        for fb in &files[a + 1..] {
            ensure!(fa.corner != fb.corner, "{} and {} are both of corner {}; a merge needs three corners", fa.path.display(), fb.path.display(), fa.corner);
            ensure!(fa.library != fb.library, "{} and {} both come from library {}", fa.path.display(), fb.path.display(), fa.library);
        }
    }
    let typ_index = files
        .iter()
        .position(|f| f.corner == typ)
        .ok_or_else(|| anyhow!("the typical corner {typ} is none of the three files' corners ({})", files.iter().map(|f| f.corner.as_str()).collect::<Vec<_>>().join(", ")))?;

    // the same design, divider and time scale
    let first = &files[0];
    for f in &files[1..] {
        let or_none = |x: Option<String>| x.unwrap_or_else(|| "(none)".to_string());
        for (what, a, b) in [
            ("DESIGN", or_none(first.file.design.clone()), or_none(f.file.design.clone())),
            ("DIVIDER", or_none(first.file.divider.map(String::from)), or_none(f.file.divider.map(String::from))),
            ("TIMESCALE", first.file.timescale.clone(), f.file.timescale.clone()),
            ("SDFVERSION", first.file.sdfversion.clone(), f.file.sdfversion.clone()),
        ] {
            ensure!(a == b, "{}: {what} {b} differs from {} of {}", f.path.display(), a, first.path.display());
        }
    }

    // the same entries in every file
    let maps: Vec<_> = files.iter().map(entries).collect::<Result<_>>()?;
    let describe = |map: &BTreeMap<(String, String, Key), &Delay>, (inst, cell, key): &(String, String, Key)| {
        if map.keys().any(|(i, c, _)| i == inst && c == cell) {
            format!("{} of instance {} ({cell})", key.describe(), instance_name(inst))
        } else if map.keys().any(|(i, _, _)| i == inst) {
            format!("instance {} as a {cell}", instance_name(inst))
        } else {
            format!("instance {} ({cell})", instance_name(inst))
        }
    };
    for k in 1..3 {
        let (f, base) = (&files[k], &files[0]);
        if let Some((key, d)) = maps[k].iter().find(|(key, _)| !maps[0].contains_key(*key)) {
            bail!("{}: line {}: {}, which {} does not hold", f.path.display(), values(d).1, describe(&maps[0], key), base.path.display());
        }
        if let Some((key, d)) = maps[0].iter().find(|(key, _)| !maps[k].contains_key(*key)) {
            bail!("{} lacks {} (line {} of {})", f.path.display(), describe(&maps[k], key), values(d).1, base.path.display());
        }
    }

    // merge in the order of the typical file
    let mut cells = Vec::new();
    let mut merged_values = Vec::new();
    let typical = &files[typ_index];
    for cell in &typical.file.cells {
        let mut delays = Vec::new();
        for d in &cell.delays {
            let key = (cell.instance.clone(), cell.celltype.clone(), Key::of(d));
            let entry = key.2.describe();
            let mut pair = Vec::new();
            for rise in [true, false] {
                let mut corners = Vec::new();
                for (k, f) in files.iter().enumerate() {
                    let dk = maps[k][&key];
                    let (r, fl) = rise_fall(dk);
                    let t = if rise { r } else { fl };
                    let line = values(dk).1;
                    corners.push([field(t, "min", t.min, f, line, &entry)?, field(t, "typ", t.typ, f, line, &entry)?, field(t, "max", t.max, f, line, &entry)?]);
                }
                let min = corners.iter().map(|c| c[0]).fold(f64::INFINITY, f64::min);
                let max = corners.iter().map(|c| c[2]).fold(f64::NEG_INFINITY, f64::max);
                let merged = [min, corners[typ_index][1], max];
                let max_from = (0..3).filter(|&k| corners[k][2] == max).collect();
                pair.push(Triple { min: Some(merged[0]), typ: Some(merged[1]), max: Some(merged[2]) });
                merged_values.push(MergedValue { instance: cell.instance.clone(), celltype: cell.celltype.clone(), entry: entry.clone(), rise, corners, merged, max_from });
            }
            delays.push(match d {
                Delay::IoPath { cond, from, to, line, .. } => Delay::IoPath { cond: cond.clone(), from: Port { name: from.name.clone(), edge: from.edge }, to: to.clone(), values: pair, line: *line },
                Delay::Interconnect { from, to, line, .. } => Delay::Interconnect { from: from.clone(), to: to.clone(), values: pair, line: *line },
            });
        }
        cells.push(SdfCell { celltype: cell.celltype.clone(), instance: cell.instance.clone(), delays, line: cell.line });
    }

    // header: typ in the middle, the other two ordered by temperature, then supply
    let mut others: Vec<usize> = (0..3).filter(|&k| k != typ_index).collect();
    let temperatures: Vec<Option<f64>> = files.iter().map(|f| f.file.temperature.and_then(|t| t.typ.or(t.max))).collect();
    let header_key = |k: usize| {
        let t = temperatures[k].unwrap_or(f64::NAN);
        let v = files[k].file.voltage.and_then(|t| t.typ.or(t.max)).unwrap_or(f64::NAN);
        (t, v, files[k].corner.clone())
    };
    others.sort_by(|&a, &b| {
        let (ta, va, na) = header_key(a);
        let (tb, vb, nb) = header_key(b);
        ta.total_cmp(&tb).then(va.total_cmp(&vb)).then(na.cmp(&nb))
    });
    let order = [others[0], typ_index, others[1]];
    let header_triple = |get: &dyn Fn(&DelayFile) -> Option<Triple>| -> Option<Triple> {
        let v: Vec<Option<f64>> = order.iter().map(|&k| get(&files[k].file).and_then(|t| t.typ.or(t.max).or(t.min))).collect();
        v.iter().all(Option::is_some).then(|| Triple { min: v[0], typ: v[1], max: v[2] })
    };
    let names: Vec<&str> = order.iter().map(|&k| files[k].corner.as_str()).collect();
    let mut comments = vec![
        format!("SDF triples of {} written by vicorner sdf merge", typical.file.design.as_deref().unwrap_or("(no design)")),
        format!("each value's min and max are the least and greatest of the three corners' values, its typ is {typ}'s"),
        format!("VOLTAGE, PROCESS and TEMPERATURE give {} in their min, typ and max fields", names.join(", ")),
    ];
    for &k in &order {
        comments.push(format!("merged: {} from {}", files[k].corner, files[k].library));
    }
    let file = DelayFile {
        comments,
        sdfversion: typical.file.sdfversion.clone(),
        design: typical.file.design.clone(),
        date: None,
        vendor: Some("vicorner".into()),
        program: Some("vicorner sdf merge".into()),
        version: Some(env!("CARGO_PKG_VERSION").into()),
        divider: typical.file.divider,
        voltage: header_triple(&|f| f.voltage),
        process: Some(names.join(":")),
        temperature: header_triple(&|f| f.temperature),
        timescale: "1ns".into(),
        cells,
    };
    Ok(Merged { file, corners: files.iter().map(|f| f.corner.clone()).collect(), typ: typ_index, temperatures, values: merged_values })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sdf::{read, write};

    /// A single-corner file of one sg13g2_a22oi_1 and one sg13g2_buf_8 at a corner, with the
    /// given (rise, fall) of a22oi's default and conditional IOPATH A1 Y and buf_8's A X.
    fn single(corner: &str, temp: f64, values: [(f64, f64); 3]) -> String {
        let t = |x: f64| format!("({x:.4}:{x:.4}:{x:.4})");
        format!(
            "// corner: {corner}\n// library: build/lib/vicorner_sg13g2_{corner}.lib\n(DELAYFILE\n (SDFVERSION \"3.0\")\n (DESIGN \"top\")\n (DIVIDER /)\n (VOLTAGE 1.080::1.080)\n (TEMPERATURE {temp:.3}::{temp:.3})\n (TIMESCALE 1ns)\n (CELL\n  (CELLTYPE \"sg13g2_a22oi_1\")\n  (INSTANCE u1)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A1 Y {} {})\n    (COND A2==1'b1 && B1==1'b0 && B2==1'b0\n     (IOPATH A1 Y {} {}))\n   )\n  )\n )\n (CELL\n  (CELLTYPE \"sg13g2_buf_8\")\n  (INSTANCE u2)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A X {} {})\n   )\n  )\n )\n)\n",
            t(values[0].0),
            t(values[0].1),
            t(values[1].0),
            t(values[1].1),
            t(values[2].0),
            t(values[2].1)
        )
    }

    fn corner(text: &str, name: &str) -> CornerFile {
        CornerFile::new(Path::new(&format!("{name}.sdf")), read::read(text).unwrap()).unwrap()
    }

    /// cold is slowest on a22oi's rise, hot on its fall; typ in between; buf_8 has a
    /// negative value at hot.
    fn three() -> Vec<CornerFile> {
        vec![
            corner(&single("cold", -40.0, [(0.30, 0.10), (0.25, 0.09), (0.05, 0.06)]), "cold"),
            corner(&single("typ", 25.0, [(0.20, 0.15), (0.18, 0.13), (0.04, 0.05)]), "typ"),
            corner(&single("hot", 150.0, [(0.25, 0.20), (0.22, 0.17), (-0.01, 0.07)]), "hot"),
        ]
    }

    fn permutations() -> Vec<[usize; 3]> {
        vec![[0, 1, 2], [0, 2, 1], [1, 0, 2], [1, 2, 0], [2, 0, 1], [2, 1, 0]]
    }

    #[test]
    fn every_order_of_the_files_gives_the_same_triples() {
        let files = three();
        let first = write::write(&merge(&files, "typ").unwrap().file);
        for order in permutations() {
            println!("merge: files in order {:?}", order.map(|k| files[k].corner.clone()));
            let given: Vec<CornerFile> = order.iter().map(|&k| files[k].clone()).collect();
            let m = merge(&given, "typ").unwrap();
            let text = write::write(&m.file);
            assert_eq!(text, first, "the same file in every order");
            let back = read::read(&text).unwrap();
            let p: Vec<_> = back.iopaths().collect();
            let t = |a: f64, b: f64, c: f64| Triple { min: Some(a), typ: Some(b), max: Some(c) };
            assert_eq!((p[0].rise, p[0].fall), (t(0.20, 0.20, 0.30), t(0.10, 0.15, 0.20)), "a22oi default, rise from cold, fall from hot");
            assert_eq!((p[1].rise, p[1].fall), (t(0.18, 0.18, 0.25), t(0.09, 0.13, 0.17)));
            assert_eq!((p[2].rise, p[2].fall), (t(-0.01, 0.04, 0.05), t(0.05, 0.05, 0.07)), "negative min by value");
            assert_eq!(back.process.as_deref(), Some("cold:typ:hot"), "header by temperature, not by order given");
            assert_eq!(back.temperature, Some(t(-40.0, 25.0, 150.0)));
            let rise_max = m.values.iter().find(|v| v.rise && v.entry == "IOPATH A1 Y").unwrap();
            assert_eq!(rise_max.max_from.iter().map(|&k| m.corners[k].as_str()).collect::<Vec<_>>(), ["cold"]);
            assert_eq!(m.negatives().len(), 1);
            assert_eq!(m.negatives()[0].instance, "u2");
        }
    }

    #[test]
    fn typ_follows_the_corner_named_typical() {
        let files = three();
        println!("merge: typ named cold takes cold's typ field");
        let m = merge(&files, "cold").unwrap();
        let first = &m.values[0];
        assert_eq!(first.merged, [0.20, 0.30, 0.30]);
        println!("merge: a typical corner that is none of the three is refused");
        let e = format!("{:#}", merge(&files, "nokit_corner").unwrap_err());
        assert!(e.contains("none of the three"), "{e}");
    }

    #[test]
    fn a_value_equal_in_two_corners_names_both_as_max() {
        let files = vec![
            corner(&single("cold", -40.0, [(0.30, 0.10), (0.25, 0.09), (0.05, 0.06)]), "cold"),
            corner(&single("typ", 25.0, [(0.30, 0.10), (0.18, 0.13), (0.04, 0.05)]), "typ"),
            corner(&single("hot", 150.0, [(0.25, 0.10), (0.22, 0.17), (0.01, 0.07)]), "hot"),
        ];
        println!("merge: a22oi rise 0.30 at cold and typ, fall 0.10 at all three");
        let m = merge(&files, "typ").unwrap();
        assert_eq!(m.values[0].max_from, [0, 1]);
        assert_eq!(m.values[1].max_from, [0, 1, 2]);
        assert_eq!(m.values[1].merged, [0.10, 0.10, 0.10]);
    }

    #[test]
    fn files_that_differ_are_refused_naming_the_file_and_entry() {
        let text = single("hot", 150.0, [(0.25, 0.20), (0.22, 0.17), (0.01, 0.07)]);
        let refused = |changed: String, says: &[&str]| {
            let mut files = three();
            files[2] = corner(&changed, "hot");
            let e = format!("{:#}", merge(&files, "typ").unwrap_err());
            println!("  refused: {e}");
            for s in says {
                assert!(e.contains(s), "{e}");
            }
        };
        println!("merge: a COND IOPATH in one file only");
        refused(text.replace("B1==1'b0 && B2==1'b0", "B1==1'b1 && B2==1'b0"), &["hot.sdf: line 17: COND A2==1'b1 && B1==1'b1 && B2==1'b0 IOPATH A1 Y of instance u1", "which cold.sdf does not hold"]);
        println!("merge: an instance of another name");
        refused(text.replace("(INSTANCE u2)", "(INSTANCE u3)"), &["hot.sdf: line 26: instance u3 (sg13g2_buf_8), which cold.sdf does not hold"]);
        println!("merge: an instance of another cell");
        refused(text.replace("sg13g2_buf_8", "sg13g2_buf_1"), &["instance u2 as a sg13g2_buf_1"]);
        println!("merge: an entry missing from the last file");
        refused(text.replace("    (IOPATH A1 Y (0.2500:0.2500:0.2500) (0.2000:0.2000:0.2000))\n", ""), &["hot.sdf lacks IOPATH A1 Y of instance u1 (sg13g2_a22oi_1) (line 15 of cold.sdf)"]);
        println!("merge: another design and another time scale");
        refused(text.replace("(DESIGN \"top\")", "(DESIGN \"other\")"), &["hot.sdf: DESIGN other differs from top of cold.sdf"]);
        refused(text.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)").replace("(0.2500:", "(250:"), &["hot.sdf: TIMESCALE 1ps differs from 1ns"]);
        println!("merge: an IOPATH twice in one file");
        refused(text.replace("    (IOPATH A X", "    (IOPATH A X (0.1) (0.1))\n    (IOPATH A X"), &["hot.sdf: line 27: IOPATH A X of instance u2 stands twice"]);
        println!("merge: an empty max field");
        refused(text.replace("(0.0100:0.0100:0.0100)", "(0.0100:0.0100:)"), &["hot.sdf: line 26: IOPATH A X has an empty max field"]);
    }

    #[test]
    fn two_files_of_one_corner_are_refused() {
        let mut files = three();
        files[2] = corner(&single("cold", -40.0, [(0.25, 0.20), (0.22, 0.17), (0.01, 0.07)]), "cold_again");
        println!("merge: cold twice");
        let e = format!("{:#}", merge(&files, "typ").unwrap_err());
        assert!(e.contains("cold.sdf and cold_again.sdf are both of corner cold"), "{e}");
        println!("merge: two files only");
        assert!(merge(&files[..2], "typ").is_err());
    }

    #[test]
    fn a_file_without_its_corner_comment_is_refused() {
        let text = single("hot", 150.0, [(0.25, 0.20), (0.22, 0.17), (0.01, 0.07)]);
        for (changed, says) in [
            (text.replace("// corner: hot\n", ""), "names no corner"),
            (text.replace("// library: build/lib/vicorner_sg13g2_hot.lib\n", ""), "names no library"),
            (text.replace("// corner: hot\n", "// corner: hot\n// corner: cold\n"), "2 `corner:` lines"),
        ] {
            println!("corner file: {says}");
            let e = format!("{:#}", CornerFile::new(Path::new("hot.sdf"), read::read(&changed).unwrap()).unwrap_err());
            assert!(e.contains(says), "{e}");
        }
    }
}
