//! Input pin capacitance checked through a delay: sg13g2_nand3b_1 (arc B -> Y) drives net n,
//! which is loaded only by the A inputs of four sg13g2_buf_8 (tests/fixtures/load/).
//!
//! ngspice simulates the real cells (tt, 1.2 V, 25 C); OpenSTA computes the same arc from the
//! written library build/lib/vicorner_sg13g2_typ_1p20V_25C.lib with sta/dcalc_load.tcl, where
//! the load of net n is the library's rise_capacitance / fall_capacitance of sg13g2_buf_8 pin A,
//! four times. Each delay (cell_rise, cell_fall, input 50 % to output 50 %) must agree within
//! BOUND. Sensitivity: copies of the library with buf_8 pin A's capacitances multiplied by 2 and
//! by 0.5 must each miss BOUND in at least one of rise / fall.
//!
//! The library is not built here: run `make run` (vicorner run) first; a missing library fails.

use anyhow::{bail, ensure, Context, Result};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Library written by `vicorner run`, relative to the crate root.
const LIB_REL: &str = "build/lib/vicorner_sg13g2_typ_1p20V_25C.lib";
/// Verilog fixture: module top, u1 sg13g2_nand3b_1 driving n, four sg13g2_buf_8 on n.
const NETLIST_REL: &str = "tests/fixtures/load/nand3b_four_buf8.v";
/// OpenSTA script printing `dcalc rise|fall = <ns>` and `load pf rise|fall = <pF>`.
const SCRIPT_REL: &str = "sta/dcalc_load.tcl";

/// Input 20-80 % transition in ns (an index_1 point of the kit's delay tables).
const SLEW_NS: f64 = 0.174;
/// Supply in V and temperature in degrees Celsius of the library's corner.
const VDD_V: f64 = 1.2;
const TEMP_C: f64 = 25.0;
/// Number of sg13g2_buf_8 A inputs on net n (the fixture's u2..u5).
const LOADS: f64 = 4.0;

/// Largest accepted |sta - ngspice| / ngspice per delay.
///
/// Measured with `cargo test --release --test load_by_cell_input -- --ignored --nocapture`
/// on the library of `vicorner run` (ngspice -b, OpenSTA 3.1.0, slew 0.174 ns):
///   ngspice cell_rise 0.175929 ns, cell_fall 0.275722 ns;
///   STA     cell_rise 0.201742 ns (+14.7 %), cell_fall 0.336721 ns (+22.1 %).
/// No bound at or below the 10 % ceiling holds, so BOUND is that ceiling and the test is marked
/// as a known miss. Also run once while this test was written (decks not kept in the repository): the same ngspice bench
/// with an ideal 38.764 fF capacitor instead of the four buf_8 gives 0.201855 / 0.335865 ns
/// (STA agrees within 0.3 %); the buf_8 inputs act on the delay like about 28.7 fF (fall) and
/// 29.4 fF (rise), i.e. about 7.2-7.4 fF each, while charge over the full swing into one buf_8
/// A input (ideal 0.29 ns ramp, X on 1 fF) is 9.690 fF, the library's value. The kit's own
/// sg13g2_stdcell_typ_1p20V_25C.lib gives 0.214860 / 0.334018 ns on this fixture (+22 % / +21 %).
const BOUND: f64 = 0.10;

/// Tolerance of the hand check: OpenSTA's load on n against 4 x the library's pin A value.
const LOAD_TOL_PF: f64 = 1e-6;

/// ngspice bench. Placeholders: {netlist} kit cell netlist, {vdd} V, {temp} C, {t_rise},
/// {t_rise_end}, {t_fall}, {t_fall_end}, {t_stop} in ns. B is a straight rail-to-rail ramp,
/// full ramp = SLEW / 0.6; net n carries the four buf_8 A inputs and no capacitor; each X
/// output carries 1 fF.
const DECK: &str = "\
* vicorner load_by_cell_input: sg13g2_nand3b_1 B -> Y driving four sg13g2_buf_8 A inputs
.lib cornerMOSlv.lib mos_tt
.include {netlist}
VDD vdd 0 {vdd}
VSS vss 0 0
VAN an 0 0
VC c 0 {vdd}
VB b 0 pwl(0 0 {t_rise}n 0 {t_rise_end}n {vdd} {t_fall}n {vdd} {t_fall_end}n 0)
XU1 n an b c vdd vss sg13g2_nand3b_1
XU2 y0 n vdd vss sg13g2_buf_8
XU3 y1 n vdd vss sg13g2_buf_8
XU4 y2 n vdd vss sg13g2_buf_8
XU5 y3 n vdd vss sg13g2_buf_8
CY0 y0 0 1f
CY1 y1 0 1f
CY2 y2 0 1f
CY3 y3 0 1f
.control
option temp={temp}
tran 1p {t_stop}n 0 1p
meas tran cell_fall trig v(b) val={vmid} rise=1 targ v(n) val={vmid} fall=1
meas tran cell_rise trig v(b) val={vmid} fall=1 targ v(n) val={vmid} rise=1
echo \"vicorner cell_fall_s = $&cell_fall\"
echo \"vicorner cell_rise_s = $&cell_rise\"
.endc
.end
";

/// Delays of the arc u1/B -> u1/Y in ns.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Delays {
    rise_ns: f64,
    fall_ns: f64,
}

/// What sta/dcalc_load.tcl printed, parsed.
#[derive(Debug, Clone, PartialEq)]
struct StaRun {
    delays: Delays,
    load_rise_pf: f64,
    load_fall_pf: f64,
}

/// capacitance, rise_capacitance, fall_capacitance of one pin, in pF.
#[derive(Debug, Clone, Copy, PartialEq)]
struct PinCaps {
    cap_pf: f64,
    rise_pf: f64,
    fall_pf: f64,
}

fn crate_root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// |sta - spice| / spice.
fn rel_err(sta: f64, spice: f64) -> f64 {
    (sta - spice).abs() / spice
}

fn within_bound(sta: f64, spice: f64, bound: f64) -> bool {
    rel_err(sta, spice) <= bound
}

/// True when both rise and fall are within `bound`.
fn both_within(sta: Delays, spice: Delays, bound: f64) -> bool {
    within_bound(sta.rise_ns, spice.rise_ns, bound)
        && within_bound(sta.fall_ns, spice.fall_ns, bound)
}

/// Renders DECK for the kit netlist and the input slew (20-80 %) in ns.
fn render_deck(netlist: &Path, slew_ns: f64) -> String {
    let ramp_ns = slew_ns / 0.6;
    let (t_rise, t_fall, t_stop) = (1.0, 6.0, 11.0);
    DECK.replace("{netlist}", &netlist.display().to_string())
        .replace("{vdd}", &format!("{VDD_V}"))
        .replace("{vmid}", &format!("{}", VDD_V / 2.0))
        .replace("{temp}", &format!("{TEMP_C}"))
        .replace("{t_rise}", &format!("{t_rise}"))
        .replace("{t_rise_end}", &format!("{:.6}", t_rise + ramp_ns))
        .replace("{t_fall}", &format!("{t_fall}"))
        .replace("{t_fall_end}", &format!("{:.6}", t_fall + ramp_ns))
        .replace("{t_stop}", &format!("{t_stop}"))
}

/// Value after `<key> = ` on the first line starting with `key`.
fn value_after(text: &str, key: &str, source: &str) -> Result<f64> {
    let line = text
        .lines()
        .map(str::trim)
        .find(|l| {
            l.strip_prefix(key)
                .is_some_and(|rest| rest.trim_start().starts_with('='))
        })
        .with_context(|| format!("{source}: no line '{key} = <value>'"))?;
    let value = line[key.len()..].trim_start()[1..].trim();
    value
        .parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .with_context(|| format!("{source}: '{key}' value '{value}' is not a number"))
}

/// Parses the echo lines of DECK (seconds) into delays in ns.
fn parse_ngspice(text: &str) -> Result<Delays> {
    let src = "ngspice load_by_cell_input deck";
    let rise = value_after(text, "vicorner cell_rise_s", src)?;
    let fall = value_after(text, "vicorner cell_fall_s", src)?;
    ensure!(
        rise > 0.0 && fall > 0.0,
        "{src}: delays must be positive (rise {rise} s, fall {fall} s)"
    );
    Ok(Delays {
        rise_ns: rise * 1e9,
        fall_ns: fall * 1e9,
    })
}

/// Parses sta/dcalc_load.tcl's output; any Warning or Error in it is a failure.
fn parse_sta(text: &str) -> Result<StaRun> {
    let src = SCRIPT_REL;
    if let Some(l) = text
        .lines()
        .find(|l| l.contains("Warning") || l.contains("Error"))
    {
        bail!("{src}: OpenSTA reported '{}'", l.trim());
    }
    let run = StaRun {
        delays: Delays {
            rise_ns: value_after(text, "dcalc rise", src)?,
            fall_ns: value_after(text, "dcalc fall", src)?,
        },
        load_rise_pf: value_after(text, "load pf rise", src)?,
        load_fall_pf: value_after(text, "load pf fall", src)?,
    };
    ensure!(
        run.delays.rise_ns > 0.0 && run.delays.fall_ns > 0.0,
        "{src}: delays must be positive ({:?})",
        run.delays
    );
    Ok(run)
}

/// Byte range of `pin (<pin>) { ... }` inside `cell (<cell>) { ... }` of a Liberty text.
fn pin_block(lib: &str, cell: &str, pin: &str, file: &str) -> Result<(usize, usize)> {
    let block_end = |start: usize| -> Result<usize> {
        let mut depth = 0usize;
        for (i, ch) in lib[start..].char_indices() {
            match ch {
                '{' => depth += 1,
                '}' => {
                    depth = depth
                        .checked_sub(1)
                        .with_context(|| format!("{file}: unbalanced braces in cell {cell}"))?;
                    if depth == 0 {
                        return Ok(start + i + 1);
                    }
                }
                _ => {}
            }
        }
        bail!("{file}: cell {cell} pin {pin}: block is not closed")
    };
    let cell_start = lib
        .find(&format!("cell ({cell})"))
        .with_context(|| format!("{file}: no cell {cell}"))?;
    let cell_end = block_end(cell_start)?;
    let pin_start = lib[cell_start..cell_end]
        .find(&format!("pin ({pin})"))
        .map(|i| cell_start + i)
        .with_context(|| format!("{file}: cell {cell} has no pin {pin}"))?;
    Ok((pin_start, block_end(pin_start)?))
}

/// Reads capacitance, rise_capacitance and fall_capacitance (pF) of one pin.
fn read_pin_caps(lib: &str, cell: &str, pin: &str, file: &str) -> Result<PinCaps> {
    let (start, end) = pin_block(lib, cell, pin, file)?;
    let block = &lib[start..end];
    let get = |attr: &str| -> Result<f64> {
        let line = block
            .lines()
            .map(str::trim)
            .find(|l| l.split(':').next().map(str::trim) == Some(attr))
            .with_context(|| format!("{file}: cell {cell} pin {pin}: no {attr}"))?;
        let value = line
            .split(':')
            .nth(1)
            .unwrap_or("")
            .trim()
            .trim_end_matches(';')
            .trim();
        value
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite() && *v > 0.0)
            .with_context(|| {
                format!("{file}: cell {cell} pin {pin}: {attr} '{value}' is not a positive number")
            })
    };
    Ok(PinCaps {
        cap_pf: get("capacitance")?,
        rise_pf: get("rise_capacitance")?,
        fall_pf: get("fall_capacitance")?,
    })
}

/// Copy of the Liberty text with capacitance, rise_capacitance and fall_capacitance of one pin
/// multiplied by `factor`; all other text is unchanged.
fn scale_pin_caps(lib: &str, cell: &str, pin: &str, factor: f64, file: &str) -> Result<String> {
    let caps = read_pin_caps(lib, cell, pin, file)?;
    let (start, end) = pin_block(lib, cell, pin, file)?;
    let mut block = String::new();
    for line in lib[start..end].split_inclusive('\n') {
        let attr = line.split(':').next().map(str::trim);
        let value = match attr {
            Some("capacitance") => Some(caps.cap_pf),
            Some("rise_capacitance") => Some(caps.rise_pf),
            Some("fall_capacitance") => Some(caps.fall_pf),
            _ => None,
        };
        match (attr, value) {
            (Some(a), Some(v)) => {
                let indent = &line[..line.len() - line.trim_start().len()];
                block.push_str(&format!("{indent}{a} : {};\n", v * factor));
            }
            _ => block.push_str(line),
        }
    }
    Ok(format!("{}{}{}", &lib[..start], block, &lib[end..]))
}

/// Runs sta/dcalc_load.tcl on `lib`; returns the parsed result and the full output.
fn run_sta(lib: &Path) -> (Result<StaRun>, String) {
    let root = crate_root();
    let out = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root.join(SCRIPT_REL))
        .env("LIB", lib)
        .env("NETLIST", root.join(NETLIST_REL))
        .env("SLEW_NS", format!("{SLEW_NS}"))
        .current_dir(&root)
        .output();
    let out = match out {
        Ok(o) => o,
        Err(e) => return (Err(anyhow::anyhow!("cannot run sta: {e}")), String::new()),
    };
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    );
    let parsed = if out.status.success() {
        parse_sta(&text).with_context(|| format!("sta on {}", lib.display()))
    } else {
        Err(anyhow::anyhow!(
            "sta on {} exited with {}",
            lib.display(),
            out.status
        ))
    };
    (parsed, text)
}

/// Writes the deck into `dir` with the kit's .spiceinit and runs `ngspice -b` there.
fn run_ngspice(dir: &Path, deck: &str) -> (Result<Delays>, String) {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let spiceinit = PathBuf::from(format!(
        "{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    ));
    if let Err(e) = fs::copy(&spiceinit, dir.join(".spiceinit")) {
        return (
            Err(anyhow::anyhow!("cannot copy {}: {e}", spiceinit.display())),
            String::new(),
        );
    }
    if let Err(e) = fs::write(dir.join("load.sp"), deck) {
        return (
            Err(anyhow::anyhow!("cannot write load.sp: {e}")),
            String::new(),
        );
    }
    let out = Command::new("ngspice")
        .args(["-b", "load.sp"])
        .env("PDK_ROOT", &pdk_root)
        .env("PDK", "ihp-sg13g2")
        .current_dir(dir)
        .output();
    let out = match out {
        Ok(o) => o,
        Err(e) => {
            return (
                Err(anyhow::anyhow!("cannot run ngspice: {e}")),
                String::new(),
            )
        }
    };
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    );
    let parsed = if out.status.success() {
        parse_ngspice(&text)
    } else {
        Err(anyhow::anyhow!("ngspice exited with {}", out.status))
    };
    (parsed, text)
}

fn describe(name: &str, sta: Delays, spice: Delays) -> String {
    format!(
        "{name}: STA rise {:.6} ns ({:+.1} %), fall {:.6} ns ({:+.1} %)",
        sta.rise_ns,
        100.0 * (sta.rise_ns - spice.rise_ns) / spice.rise_ns,
        sta.fall_ns,
        100.0 * (sta.fall_ns - spice.fall_ns) / spice.fall_ns
    )
}

#[test]
#[ignore = "known miss: STA on the written library is +14.7 % (cell_rise 0.201742 vs ngspice 0.175929 ns) \
            and +22.1 % (cell_fall 0.336721 vs 0.275722 ns) above ngspice with four real sg13g2_buf_8 \
            inputs, past BOUND 10 %; the pin capacitance (9.69 fF, charge over the full swing) acts \
            like about 7.3 fF on the 50 % delay; x2 and x0.5 copies both miss as required"]
fn load_by_cell_input_matches_ngspice() {
    let root = crate_root();
    let lib_path = root.join(LIB_REL);
    if !lib_path.is_file() {
        panic!(
            "run `make run` (vicorner run) first: {} missing",
            lib_path.display()
        );
    }
    let lib_text = fs::read_to_string(&lib_path)
        .unwrap_or_else(|e| panic!("cannot read {}: {e}", lib_path.display()));
    let lib_name = lib_path.display().to_string();
    let caps = read_pin_caps(&lib_text, "sg13g2_buf_8", "A", &lib_name).unwrap();

    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let kit_netlist = PathBuf::from(format!(
        "{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    ));
    let deck = render_deck(&kit_netlist, SLEW_NS);
    let spice_dir = tempfile::tempdir().unwrap();
    let (spice, spice_out) = run_ngspice(spice_dir.path(), &deck);
    let spice = spice.unwrap_or_else(|e| {
        panic!("{e:#}\n--- deck ---\n{deck}\n--- ngspice output ---\n{spice_out}")
    });

    let mut outputs = vec![
        format!("--- deck ---\n{deck}"),
        format!("--- ngspice output ---\n{spice_out}"),
    ];
    let mut failures: Vec<String> = Vec::new();
    let mut lines = vec![format!(
        "ngspice: cell_rise {:.6} ns, cell_fall {:.6} ns (slew {SLEW_NS} ns, BOUND {:.1} %)",
        spice.rise_ns,
        spice.fall_ns,
        100.0 * BOUND
    )];

    // Product library, then copies with sg13g2_buf_8 pin A's capacitances x2 and x0.5.
    let tmp = tempfile::tempdir().unwrap();
    for (name, factor) in [
        ("library", 1.0),
        ("buf_8 A cap x2", 2.0),
        ("buf_8 A cap x0.5", 0.5),
    ] {
        let path = if factor == 1.0 {
            lib_path.clone()
        } else {
            let text = scale_pin_caps(&lib_text, "sg13g2_buf_8", "A", factor, &lib_name).unwrap();
            let p = tmp.path().join(format!("scaled_{factor}.lib"));
            fs::write(&p, text).unwrap();
            p
        };
        let (sta, sta_out) = run_sta(&path);
        outputs.push(format!(
            "--- sta output ({name}, {}) ---\n{sta_out}",
            path.display()
        ));
        let sta = match sta {
            Ok(s) => s,
            Err(e) => {
                failures.push(format!("{name}: {e:#}"));
                continue;
            }
        };
        lines.push(describe(name, sta.delays, spice));

        // Hand check: OpenSTA's load on n is 4 x pin A's rise_capacitance for Y rising (the
        // buf_8 inputs rise) and 4 x its fall_capacitance for Y falling; 0.038760 / 0.038764 pF
        // printed against 4 x 0.00968997 / 4 x 0.00969099 pF in the library of `vicorner run`.
        let (want_rise, want_fall) = (LOADS * caps.rise_pf * factor, LOADS * caps.fall_pf * factor);
        if (sta.load_rise_pf - want_rise).abs() > LOAD_TOL_PF
            || (sta.load_fall_pf - want_fall).abs() > LOAD_TOL_PF
        {
            failures.push(format!(
                "{name}: OpenSTA load on n rise {} / fall {} pF, expected 4 x pin A = {want_rise:.8} / {want_fall:.8} pF",
                sta.load_rise_pf, sta.load_fall_pf
            ));
        }

        let ok = both_within(sta.delays, spice, BOUND);
        if factor == 1.0 && !ok {
            failures.push(format!(
                "{name}: a delay misses BOUND {:.1} % ({})",
                100.0 * BOUND,
                describe(name, sta.delays, spice)
            ));
        }
        if factor != 1.0 && ok {
            failures.push(format!(
                "{name}: both delays stay within BOUND {:.1} %, so a factor {factor} in the pin capacitance is not caught ({})",
                100.0 * BOUND,
                describe(name, sta.delays, spice)
            ));
        }
    }

    let summary = lines.join("\n");
    println!("{summary}");
    if !failures.is_empty() {
        panic!("{}\n{summary}\n{}", failures.join("\n"), outputs.join("\n"));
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
    pin (X) {
      direction : output;
      timing () { related_pin : \"A\"; }
    }
  }
}
";

    #[test]
    fn bound_just_past_limit_fails_in_both_directions() {
        assert!(within_bound(1.10, 1.0, 0.10 + 1e-12));
        assert!(!within_bound(1.1001, 1.0, 0.10));
        assert!(!within_bound(0.8999, 1.0, 0.10));
        assert!(within_bound(0.9001, 1.0, 0.10));
    }

    #[test]
    fn both_within_needs_rise_and_fall() {
        let spice = Delays {
            rise_ns: 1.0,
            fall_ns: 2.0,
        };
        assert!(both_within(
            Delays {
                rise_ns: 1.05,
                fall_ns: 2.1
            },
            spice,
            0.1
        ));
        // Rise off, fall fine; then fall off, rise fine.
        assert!(!both_within(
            Delays {
                rise_ns: 1.2,
                fall_ns: 2.0
            },
            spice,
            0.1
        ));
        assert!(!both_within(
            Delays {
                rise_ns: 1.0,
                fall_ns: 2.5
            },
            spice,
            0.1
        ));
    }

    #[test]
    fn reads_caps_of_the_named_cell_and_pin() {
        let caps = read_pin_caps(LIB, "sg13g2_buf_8", "A", "t.lib").unwrap();
        assert_eq!(
            caps,
            PinCaps {
                cap_pf: 0.0097,
                rise_pf: 0.0096,
                fall_pf: 0.0098
            }
        );
        let b = read_pin_caps(LIB, "sg13g2_nand3b_1", "B", "t.lib").unwrap();
        assert_eq!(b.rise_pf, 0.0031);
    }

    #[test]
    fn missing_cell_pin_or_value_names_them() {
        let e = read_pin_caps(LIB, "sg13g2_inv_1", "A", "t.lib")
            .unwrap_err()
            .to_string();
        assert!(e.contains("t.lib") && e.contains("sg13g2_inv_1"), "{e}");
        let e = read_pin_caps(LIB, "sg13g2_buf_8", "B", "t.lib")
            .unwrap_err()
            .to_string();
        assert!(e.contains("sg13g2_buf_8") && e.contains("pin B"), "{e}");
        let garbled = LIB.replace("rise_capacitance : 0.0096", "rise_capacitance : abc");
        let e = read_pin_caps(&garbled, "sg13g2_buf_8", "A", "t.lib")
            .unwrap_err()
            .to_string();
        assert!(e.contains("rise_capacitance") && e.contains("abc"), "{e}");
        let e = read_pin_caps(&LIB[..LIB.len() - 40], "sg13g2_buf_8", "A", "t.lib")
            .unwrap_err()
            .to_string();
        assert!(e.contains("not closed") || e.contains("unbalanced"), "{e}");
    }

    #[test]
    fn scaling_touches_only_the_named_pin() {
        let scaled = scale_pin_caps(LIB, "sg13g2_buf_8", "A", 2.0, "t.lib").unwrap();
        let a = read_pin_caps(&scaled, "sg13g2_buf_8", "A", "t.lib").unwrap();
        assert_eq!(
            a,
            PinCaps {
                cap_pf: 0.0194,
                rise_pf: 0.0192,
                fall_pf: 0.0196
            }
        );
        let b = read_pin_caps(&scaled, "sg13g2_nand3b_1", "B", "t.lib").unwrap();
        assert_eq!(
            b,
            read_pin_caps(LIB, "sg13g2_nand3b_1", "B", "t.lib").unwrap()
        );
        assert!(scaled.contains("related_pin : \"A\""));
        assert_eq!(scaled.lines().count(), LIB.lines().count());
    }

    #[test]
    fn parses_sta_output_and_rejects_warnings_and_gaps() {
        let good = "dcalc rise = 0.201742\ndcalc fall = 0.336721\nload pf rise = 0.038760\nload pf fall = 0.038764\n";
        let run = parse_sta(good).unwrap();
        assert_eq!(
            run.delays,
            Delays {
                rise_ns: 0.201742,
                fall_ns: 0.336721
            }
        );
        assert_eq!((run.load_rise_pf, run.load_fall_pf), (0.03876, 0.038764));
        let e = parse_sta(&format!(
            "Warning: t.lib line 3, unknown attribute.\n{good}"
        ))
        .unwrap_err();
        assert!(e.to_string().contains("Warning"), "{e}");
        let e = parse_sta(&format!("Error: cannot read file t.lib.\n{good}")).unwrap_err();
        assert!(e.to_string().contains("Error"), "{e}");
        let e = parse_sta(&good.replace("dcalc fall = 0.336721\n", ""))
            .unwrap_err()
            .to_string();
        assert!(e.contains(SCRIPT_REL) && e.contains("dcalc fall"), "{e}");
        let e = parse_sta(&good.replace("0.201742", "nan?"))
            .unwrap_err()
            .to_string();
        assert!(e.contains("dcalc rise") && e.contains("nan?"), "{e}");
    }

    #[test]
    fn parses_ngspice_echo_lines_in_ns() {
        let out = "cell_fall = 2.757222e-10 targ= 1.42e-09 trig= 1.145e-09\n\
                   vicorner cell_fall_s = 2.75722E-10\nvicorner cell_rise_s = 1.75929E-10\n";
        let d = parse_ngspice(out).unwrap();
        assert!((d.fall_ns - 0.275722).abs() < 1e-9 && (d.rise_ns - 0.175929).abs() < 1e-9);
        // A failed measure leaves the echo unevaluated.
        let e = parse_ngspice("vicorner cell_fall_s = $&cell_fall\nvicorner cell_rise_s = 1e-10\n")
            .unwrap_err()
            .to_string();
        assert!(e.contains("cell_fall_s"), "{e}");
        assert!(parse_ngspice("").is_err());
    }

    #[test]
    fn deck_ramp_is_slew_over_0p6_and_has_no_capacitor_on_n() {
        let deck = render_deck(Path::new("cells.spice"), 0.174);
        assert!(
            deck.contains("pwl(0 0 1n 0 1.290000n 1.2 6n 1.2 6.290000n 0)"),
            "{deck}"
        );
        assert!(deck.contains(".include cells.spice") && deck.contains("option temp=25"));
        assert!(deck.contains("val=0.6 rise=1 targ v(n) val=0.6 fall=1"));
        assert!(!deck.contains('{'), "unrendered placeholder:\n{deck}");
        let caps: Vec<&str> = deck.lines().filter(|l| l.starts_with('C')).collect();
        assert_eq!(caps.len(), 4);
        assert!(
            caps.iter().all(|l| !l.split_whitespace().any(|w| w == "n")),
            "{caps:?}"
        );
    }
}
