//! Load by cell inputs

use anyhow::{Context, Result, bail};
use std::path::PathBuf;
use vicorner::load::{self, Load};
use vicorner::measure::Edge;
use vicorner::sta_compare::{self, BOUND, Compared};

/// The case of the sensitivity checks and the second simulation: the weaker driver into four
/// sg13g2_buf_8 A inputs at the faster transition.
const PROBE: &str = "nand3b_1.B-buf_8.A-x4-0.0966ns";

/// An ideal capacitor of the written value must give the real inputs' delay within this.
const SECOND_SIMULATION: f64 = 0.02;

/// Tolerance of the hand check of OpenSTA's load: fan-out times the written pin capacitance.
const LOAD_TOL_PF: f64 = 1e-6;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2)
}

/// Byte range of `pin (<pin>) { ... }` inside `cell (<cell>) { ... }` of a Liberty text.
fn pin_block(lib: &str, cell: &str, pin: &str) -> Result<(usize, usize)> {
    let block_end = |start: usize| -> Result<usize> {
        let mut depth = 0usize;
        for (i, ch) in lib[start..].char_indices() {
            match ch {
                '{' => depth += 1,
                '}' => {
                    depth = depth.checked_sub(1).with_context(|| format!("unbalanced braces in cell {cell}"))?;
                    if depth == 0 {
                        return Ok(start + i + 1);
                    }
                }
                _ => {}
            }
        }
        bail!("cell {cell} pin {pin}: block is not closed")
    };
    let cell_start = lib.find(&format!("cell ({cell})")).with_context(|| format!("no cell {cell}"))?;
    let cell_end = block_end(cell_start)?;
    let pin_start = lib[cell_start..cell_end].find(&format!("pin ({pin})")).map(|i| cell_start + i).with_context(|| format!("cell {cell} has no pin {pin}"))?;
    Ok((pin_start, block_end(pin_start)?))
}

/// A pin attribute's value (pF) of one pin; missing or not a positive number fails.
fn pin_attr(lib: &str, cell: &str, pin: &str, attr: &str) -> Result<f64> {
    let (start, end) = pin_block(lib, cell, pin)?;
    let line = lib[start..end]
        .lines()
        .map(str::trim)
        .find(|l| l.split(':').next().map(str::trim) == Some(attr))
        .with_context(|| format!("cell {cell} pin {pin}: no {attr}"))?;
    let value = line.split(':').nth(1).unwrap_or("").trim().trim_end_matches(';').trim();
    value.parse::<f64>().ok().filter(|v| v.is_finite() && *v > 0.0).with_context(|| format!("cell {cell} pin {pin}: {attr} '{value}' is not a positive number"))
}

/// Copy of a Liberty text with capacitance, rise_capacitance and fall_capacitance of one pin
/// times `factor`; all other text unchanged.
fn scale_pin_caps(lib: &str, cell: &str, pin: &str, factor: f64) -> Result<String> {
    let (start, end) = pin_block(lib, cell, pin)?;
    let mut block = String::new();
    for line in lib[start..end].split_inclusive('\n') {
        let attr = line.split(':').next().map(str::trim).unwrap_or("");
        if ["capacitance", "rise_capacitance", "fall_capacitance"].contains(&attr) {
            let indent = &line[..line.len() - line.trim_start().len()];
            block.push_str(&format!("{indent}{attr} : {};\n", pin_attr(lib, cell, pin, attr)? * factor));
        } else {
            block.push_str(line);
        }
    }
    Ok(format!("{}{}{}", &lib[..start], block, &lib[end..]))
}

/// The corner's library as `vicorner run` wrote it: under build/lib, or under build/left_out
/// when spec/left_out.toml leaves the corner out, as the gate judges the method's model there too.
fn library(s: &vicorner::plan::Setup, corner: &str) -> PathBuf {
    let lib = s.library_file(&root(), corner);
    assert!(lib.is_file(), "run `make run` (vicorner run) first: {} is missing", lib.display());
    lib
}

#[test]
fn every_driver_delay_into_cell_inputs_within_the_bound() {
    let root = root();
    let s = vicorner::plan::setup(&root).unwrap();
    let cases = load::read_cases(&root.join(load::CASES_FILE), &s.cells).unwrap();
    let mut failures = Vec::new();
    for name in load::GATE_CORNERS {
        let corner = vicorner::direct::spec_corner(&s.limits, name).unwrap();
        let lib = library(&s, name);
        let text = std::fs::read_to_string(&lib).unwrap();
        let work = load::work_dir(&root, "gate", name);
        let spice = load::simulate_cases(&s, &root, &cases, &corner, &work.join("ngspice"), jobs()).unwrap();
        let sta = load::run_sta(&root, &lib, &work.join("sta"), &cases.cases).unwrap();
        let rows = load::rows(&cases.cases, &spice, &sta).unwrap();
        println!("load by cell inputs at {name} ({}):\n{}", lib.display(), sta_compare::table("case", &rows));

        // hand check: OpenSTA's load is the fan-out times the written pin capacitance
        for (c, st) in cases.cases.iter().zip(&sta) {
            let n = c.fanout as f64;
            let want_rise = n * pin_attr(&text, &c.receiver.cell, &c.receiver.pin, "rise_capacitance").unwrap();
            let want_fall = n * pin_attr(&text, &c.receiver.cell, &c.receiver.pin, "fall_capacitance").unwrap();
            if (st.load_rise_pf - want_rise).abs() > LOAD_TOL_PF || (st.load_fall_pf - want_fall).abs() > LOAD_TOL_PF {
                failures.push(format!("{name} {}: OpenSTA load {} / {} pF, written {want_rise} / {want_fall} pF", c.name, st.load_rise_pf, st.load_fall_pf));
            }
        }
        let misses: Vec<&load::Row> = rows.iter().filter(|r| !r.within(BOUND)).collect();
        let worst = sta_compare::worst(&rows).unwrap();
        println!("{name}: {} delays, worst {:+.2} % ({} {:?}), {} past {} %", rows.len(), 100.0 * worst.error(), worst.case, worst.edge, misses.len(), 100.0 * BOUND);
        for r in misses {
            failures.push(format!("{name} {} {:?}: OpenSTA {:.6} ns, ngspice {:.6} ns ({:+.2} %)", r.case, r.edge, r.sta_ns, r.spice_ns, 100.0 * r.error()));
        }

        // a receiver's capacitance twice or half as large must fail
        if name == load::GATE_CORNERS[0] {
            let k = cases.cases.iter().position(|c| c.name == PROBE).expect("probe case");
            let probe = &cases.cases[k];
            for factor in [2.0, 0.5] {
                let scaled = scale_pin_caps(&text, &probe.receiver.cell, &probe.receiver.pin, factor).unwrap();
                let path = work.join(format!("scaled_{factor}.lib"));
                std::fs::write(&path, scaled).unwrap();
                let sta = load::run_sta(&root, &path, &work.join(format!("sta_{factor}")), std::slice::from_ref(probe)).unwrap();
                let rows = load::rows(std::slice::from_ref(probe), &spice[k..=k], &sta).unwrap();
                println!("{PROBE} with {} {} capacitance x{factor}:\n{}", probe.receiver.cell, probe.receiver.pin, sta_compare::table("case", &rows));
                if rows.iter().all(|r| r.within(BOUND)) {
                    failures.push(format!("{name}: {PROBE} stays within {} % with the receiver's capacitance x{factor}", 100.0 * BOUND));
                }
            }
        }
    }
    assert!(failures.is_empty(), "load by cell inputs:\n{}", failures.join("\n"));
}

/// Edges of the probe whose second simulation is a listed miss (signoff/pending
/// plan:check:pin_capacitance_second_simulation): the written measure puts sg13g2_buf_8 A's
/// capacitance on both edges part of the way from the charge up to the delay threshold to the
/// full-swing charge, above the value that acts on the driver's delay, so that the transition
/// the driver hands on is closer to the real one (`pin_capacitance::WRITTEN`).
const LISTED_MISSES: [Edge; 2] = [Edge::Rise, Edge::Fall];

/// The written capacitance against a second simulation: an ideal capacitor of fan-out times
/// the written value in place of the real inputs gives their delay within 2 %. A listed miss
/// is printed, and fails once it comes within the bound, until its row goes.
#[test]
fn an_ideal_capacitor_of_the_written_value_gives_the_real_delay() {
    let root = root();
    let s = vicorner::plan::setup(&root).unwrap();
    let cases = load::read_cases(&root.join(load::CASES_FILE), &s.cells).unwrap();
    let name = load::GATE_CORNERS[0];
    let corner = vicorner::direct::spec_corner(&s.limits, name).unwrap();
    let text = std::fs::read_to_string(library(&s, name)).unwrap();
    let probe = cases.cases.iter().find(|c| c.name == PROBE).expect("probe case");
    let template = std::fs::read_to_string(root.join("decks/load.sp")).unwrap();
    let n = probe.fanout as f64;
    let rise = n * pin_attr(&text, &probe.receiver.cell, &probe.receiver.pin, "rise_capacitance").unwrap();
    let fall = n * pin_attr(&text, &probe.receiver.cell, &probe.receiver.pin, "fall_capacitance").unwrap();
    let deck = |load: Load| load::render_deck(&template, &s.kit.netlist(), probe, load, &corner, &s.th, cases.receiver_load_pf).unwrap();
    let decks = vec![("real".to_string(), deck(Load::Cells)), ("ideal-rise".to_string(), deck(Load::Capacitor(rise))), ("ideal-fall".to_string(), deck(Load::Capacitor(fall)))];
    assert_eq!(decks.len(), load::SECOND_SIMULATION_DECKS);
    let got: Vec<load::Delays> = load::run_decks(&s.kit, &load::work_dir(&root, "second", name), &decks, 3, "second simulation").unwrap().into_iter().map(Result::unwrap).collect();
    for (e, ideal) in [(Edge::Rise, got[1].rise_ns), (Edge::Fall, got[2].fall_ns)] {
        let real = got[0].of(e);
        let err = (ideal - real) / real;
        println!("{PROBE} {e:?}: real inputs {real:.6} ns, ideal capacitor {ideal:.6} ns ({:+.2} %)", 100.0 * err);
        if LISTED_MISSES.contains(&e) {
            assert!(err.abs() > SECOND_SIMULATION, "{PROBE} {e:?} is listed as a miss but is within {} % now ({:+.2} %): remove its row", 100.0 * SECOND_SIMULATION, 100.0 * err);
            println!("listed miss: {PROBE} {e:?} {:+.2} % against {} %", 100.0 * err, 100.0 * SECOND_SIMULATION);
        } else {
            assert!(err.abs() <= SECOND_SIMULATION, "{PROBE} {e:?}: ideal capacitor of the written value {ideal} ns against real inputs {real} ns ({:+.2} %)", 100.0 * err);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIB: &str = "\
library (x) {
  cell (sg13g2_nand3b_1) {
    pin (B) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
    }
  }
  cell (sg13g2_buf_8) {
    pin (A) {
      direction : input;
      capacitance : 0.0097;
      rise_capacitance : 0.0096;
      fall_capacitance : 0.0098;
    }
  }
}
";

    #[test]
    fn reads_the_named_pin_and_fails_on_gaps() {
        assert_eq!(pin_attr(LIB, "sg13g2_buf_8", "A", "rise_capacitance").unwrap(), 0.0096);
        assert_eq!(pin_attr(LIB, "sg13g2_nand3b_1", "B", "fall_capacitance").unwrap(), 0.0029);
        assert!(pin_attr(LIB, "sg13g2_inv_1", "A", "capacitance").is_err());
        assert!(pin_attr(LIB, "sg13g2_buf_8", "B", "capacitance").is_err());
        assert!(pin_attr(&LIB.replace("0.0096", "abc"), "sg13g2_buf_8", "A", "rise_capacitance").is_err());
        assert!(pin_attr(&LIB[..LIB.len() - 40], "sg13g2_buf_8", "A", "capacitance").is_err());
    }

    #[test]
    fn scaling_touches_only_the_named_pin() {
        let scaled = scale_pin_caps(LIB, "sg13g2_buf_8", "A", 2.0).unwrap();
        assert_eq!(pin_attr(&scaled, "sg13g2_buf_8", "A", "rise_capacitance").unwrap(), 0.0192);
        assert_eq!(pin_attr(&scaled, "sg13g2_buf_8", "A", "fall_capacitance").unwrap(), 0.0196);
        assert_eq!(pin_attr(&scaled, "sg13g2_buf_8", "A", "capacitance").unwrap(), 0.0194);
        assert_eq!(pin_attr(&scaled, "sg13g2_nand3b_1", "B", "rise_capacitance").unwrap(), 0.0031);
        assert_eq!(scaled.lines().count(), LIB.lines().count());
    }
}
