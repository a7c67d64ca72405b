//! Triples against their single-corner files

use std::collections::BTreeMap;

use anyhow::{Result, bail, ensure};

use super::{Delay, DelayFile, Triple};

/// Every value of a file by (instance, entry text, edge): rise and fall of each IOPATH and
/// INTERCONNECT, one value standing for both.
fn values_of(file: &DelayFile) -> Result<BTreeMap<(String, String, &'static str), (Triple, usize)>> {
    let mut out = BTreeMap::new();
    for cell in &file.cells {
        for d in &cell.delays {
            let (entry, values, line) = match d {
                Delay::IoPath { cond, from, to, values, line } => {
                    let port = from.edge.map_or(from.name.clone(), |e| format!("({} {})", e.keyword(), from.name));
                    let text = format!("{}IOPATH {port} {to}", cond.as_ref().map_or(String::new(), |c| format!("COND {c} ")));
                    (text, values, *line)
                }
                Delay::Interconnect { from, to, values, line } => (format!("INTERCONNECT {from} {to}"), values, *line),
            };
            ensure!(!values.is_empty() && values.len() <= 2, "line {line}: {entry} has {} values", values.len());
            let fall = values.get(1).unwrap_or(&values[0]);
            for (edge, v) in [("rise", values[0]), ("fall", *fall)] {
                let key = (format!("{} {}", cell.celltype, cell.instance), entry.clone(), edge);
                ensure!(out.insert(key, (v, line)).is_none(), "line {line}: {entry} of {} {} stands twice", cell.celltype, cell.instance);
            }
        }
    }
    Ok(out)
}

fn fields(t: Triple, line: usize, what: &str) -> Result<[f64; 3]> {
    match (t.min, t.typ, t.max) {
        (Some(a), Some(b), Some(c)) => Ok([a, b, c]),
        _ => bail!("line {line}: {what} has an empty field"),
    }
}

/// Checks a merged file against the three single-corner files it was made of, as read back
/// from disk: the same entries, and for every entry and edge min equal to the least min field
/// of the corners, max to the greatest max field, typ to the typical corner's typ field, and
/// min <= typ <= max. `singles` holds (corner, file); `typ` names the typical corner. Returns
/// the number of values compared; every miss is listed in the error.
pub fn check(merged: &DelayFile, singles: &[(&str, &DelayFile)], typ: &str) -> Result<usize> {
    ensure!(singles.len() == 3, "the check takes three single-corner files, not {}", singles.len());
    let Some(typ_index) = singles.iter().position(|(c, _)| *c == typ) else {
        bail!("the typical corner {typ} is none of the single-corner files");
    };
    let merged_values = values_of(merged)?;
    let corner_values: Vec<_> = singles.iter().map(|(_, f)| values_of(f)).collect::<Result<_>>()?;
    let mut faults = Vec::new();
    for ((corner, _), values) in singles.iter().zip(&corner_values) {
        for key in values.keys().filter(|k| !merged_values.contains_key(*k)) {
            faults.push(format!("{} {} {}: in {corner}'s file, not in the merged file", key.0, key.1, key.2));
        }
    }
    let mut compared = 0;
    for (key, (value, line)) in &merged_values {
        let what = format!("{} {} {}", key.0, key.1, key.2);
        let mut corner = Vec::new();
        for ((name, _), values) in singles.iter().zip(&corner_values) {
            match values.get(key) {
                Some((v, l)) => corner.push(fields(*v, *l, &format!("{name}'s {what}"))?),
                None => faults.push(format!("line {line}: {what}: not in {name}'s file")),
            }
        }
        if corner.len() != 3 {
            continue;
        }
        let [min, typ_value, max] = fields(*value, *line, &what)?;
        compared += 1;
        let least = corner.iter().map(|c| c[0]).fold(f64::INFINITY, f64::min);
        let greatest = corner.iter().map(|c| c[2]).fold(f64::NEG_INFINITY, f64::max);
        let by = |pick: &dyn Fn(&[f64; 3]) -> f64, target: f64| -> String {
            singles.iter().zip(&corner).filter(|(_, c)| pick(c) == target).map(|((n, _), _)| *n).collect::<Vec<_>>().join(" and ")
        };
        if min > least {
            faults.push(format!("line {line}: {what}: min above the min field of {}: {min} against {least} ns", by(&|c| c[0], least)));
        } else if min < least {
            faults.push(format!("line {line}: {what}: min below every corner's min field: {min} against {least} ns"));
        }
        if max < greatest {
            faults.push(format!("line {line}: {what}: max below the max field of {}: {max} against {greatest} ns", by(&|c| c[2], greatest)));
        } else if max > greatest {
            faults.push(format!("line {line}: {what}: max above every corner's max field: {max} against {greatest} ns"));
        }
        if typ_value != corner[typ_index][1] {
            faults.push(format!("line {line}: {what}: typ {typ_value} ns, but {typ}'s typ field is {} ns", corner[typ_index][1]));
        }
        if !(min <= typ_value && typ_value <= max) {
            faults.push(format!("line {line}: {what}: ({min}:{typ_value}:{max}) is not ordered min <= typ <= max"));
        }
    }
    if !faults.is_empty() {
        let shown = faults.iter().take(40).cloned().collect::<Vec<_>>().join("\n");
        bail!("{} of the merged file's values disagree with the single-corner files:\n{shown}{}", faults.len(), if faults.len() > 40 { "\n..." } else { "" });
    }
    Ok(compared)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sdf::read::read;

    fn file(values: &str) -> String {
        format!(
            "(DELAYFILE\n (SDFVERSION \"3.0\")\n (DESIGN \"top\")\n (TIMESCALE 1ns)\n (CELL\n  (CELLTYPE \"sg13g2_o21ai_1\")\n  (INSTANCE u1)\n  (DELAY\n   (ABSOLUTE\n    (COND A1==1'b1 && A2==1'b0\n     (IOPATH B1 Y {values}))\n   )\n  )\n )\n)\n"
        )
    }

    fn singles() -> Vec<(&'static str, DelayFile)> {
        vec![
            ("cold", read(&file("(0.30:0.30:0.31) (0.10)")).unwrap()),
            ("typ", read(&file("(0.20) (0.15)")).unwrap()),
            ("hot", read(&file("(0.25) (-0.02:-0.01:0.20)")).unwrap()),
        ]
    }

    fn run(merged: &str) -> Result<usize> {
        let s = singles();
        let refs: Vec<(&str, &DelayFile)> = s.iter().map(|(c, f)| (*c, f)).collect();
        check(&read(&file(merged)).unwrap(), &refs, "typ")
    }

    #[test]
    fn the_right_triples_pass() {
        println!("triples: least min field, typ's typ, greatest max field, on both edges");
        assert_eq!(run("(0.20:0.20:0.31) (-0.02:0.15:0.20)").unwrap(), 2);
    }

    #[test]
    fn min_max_or_typ_from_the_wrong_corner_fail() {
        for (merged, says) in [
            ("(0.30:0.20:0.25) (-0.02:0.15:0.20)", "IOPATH B1 Y rise: max below the max field of cold: 0.25 against 0.31 ns"),
            ("(0.30:0.20:0.25) (-0.02:0.15:0.20)", "IOPATH B1 Y rise: min above the min field of typ: 0.3 against 0.2 ns"),
            ("(0.20:0.20:0.31) (0.10:0.15:0.20)", "IOPATH B1 Y fall: min above the min field of hot: 0.1 against -0.02 ns"),
            ("(0.19:0.20:0.31) (-0.02:0.15:0.20)", "IOPATH B1 Y rise: min below every corner's min field: 0.19 against 0.2 ns"),
            ("(0.20:0.30:0.31) (-0.02:0.15:0.20)", "typ 0.3 ns, but typ's typ field is 0.2 ns"),
            ("(0.20:0.20:0.31) (-0.02:0.20:0.15)", "max below the max field of hot: 0.15 against 0.2 ns"),
            ("(0.20:0.20:0.31) (-0.02:0.20:0.15)", "is not ordered"),
            ("(0.20:0.20:0.3100001) (-0.02:0.15:0.20)", "max above every corner's max field: 0.3100001 against 0.31 ns"),
        ] {
            println!("triples: {merged} fails with `{says}`");
            let e = format!("{:#}", run(merged).unwrap_err());
            assert!(e.contains(says), "{e}");
        }
        println!("triples: rise and fall swapped fail");
        assert!(run("(-0.02:0.15:0.20) (0.20:0.20:0.31)").is_err());
    }

    #[test]
    fn an_entry_missing_from_either_side_fails() {
        let s = singles();
        let refs: Vec<(&str, &DelayFile)> = s.iter().map(|(c, f)| (*c, f)).collect();
        let other = read(&file("(0.20:0.20:0.31) (-0.02:0.15:0.20)").replace("A2==1'b0", "A2==1'b1")).unwrap();
        println!("triples: a merged entry of another COND fails both ways");
        let e = format!("{:#}", check(&other, &refs, "typ").unwrap_err());
        assert!(e.contains("not in cold's file") && e.contains("in cold's file, not in the merged file"), "{e}");
        println!("triples: a typical corner that is none of the three fails");
        assert!(check(&other, &refs, "nokit_corner").is_err());
    }
}
