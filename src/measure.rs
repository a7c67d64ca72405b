//! Measurement from simulated vectors: threshold crossings, delay, output transition, charge.
//!
//! Times here are in seconds and voltages in volts, as ngspice gives them; the worker converts
//! to ns and pF at its boundary. Crossings are interpolated linearly between the two time
//! points that straddle the level.

use crate::liberty::Thresholds;
use anyhow::{Result, bail};

/// Changes whenever a rule of this module changes; part of every cache key (DR-L5).
pub const MEASURE_VERSION: u32 = 2;

#[derive(Debug, Clone, Copy, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn other(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

/// A time vector and a value vector: equal length, at least two points, finite, time
/// strictly increasing. Anything else is a garbled vector.
pub fn check_vectors(name: &str, t: &[f64], v: &[f64]) -> Result<()> {
    if t.len() != v.len() {
        bail!("garbled vector {name}: {} values against {} time points", v.len(), t.len());
    }
    if t.len() < 2 {
        bail!("garbled vector {name}: {} time points", t.len());
    }
    for i in 0..t.len() {
        if !t[i].is_finite() || !v[i].is_finite() {
            bail!("garbled vector {name}: non-finite value at point {i}");
        }
        if i > 0 && t[i] <= t[i - 1] {
            bail!("garbled vector {name}: time not increasing at point {i} ({} after {})", t[i], t[i - 1]);
        }
    }
    Ok(())
}

/// First time in [from, to] at which `v` passes `level` in the direction of `edge`: for a
/// rise, v[i] < level <= v[i+1]; for a fall, v[i] > level >= v[i+1]. No such crossing is an
/// error.
pub fn crossing(t: &[f64], v: &[f64], level: f64, edge: Edge, from: f64, to: f64) -> Result<f64> {
    for i in 0..t.len().saturating_sub(1) {
        if t[i + 1] < from {
            continue;
        }
        if t[i] > to {
            break;
        }
        let (a, b) = (v[i], v[i + 1]);
        let hit = match edge {
            Edge::Rise => a < level && b >= level,
            Edge::Fall => a > level && b <= level,
        };
        if hit {
            let tc = t[i] + (level - a) / (b - a) * (t[i + 1] - t[i]);
            if tc >= from && tc <= to {
                return Ok(tc);
            }
        }
    }
    bail!(
        "no {} crossing of {:.4} V between {:.4e} s and {:.4e} s",
        if edge == Edge::Rise { "rising" } else { "falling" },
        level,
        from,
        to
    )
}

/// Value at time `x` by linear interpolation (clamped to the ends).
pub fn value_at(t: &[f64], v: &[f64], x: f64) -> f64 {
    if x <= t[0] {
        return v[0];
    }
    for i in 0..t.len() - 1 {
        if x <= t[i + 1] {
            return v[i] + (v[i + 1] - v[i]) * (x - t[i]) / (t[i + 1] - t[i]);
        }
    }
    v[v.len() - 1]
}

/// Delay and output transition of one edge, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeTiming {
    pub delay: f64,
    pub transition: f64,
}

/// Why an edge could not be measured.
#[derive(Debug, Clone, PartialEq)]
pub enum EdgeError {
    /// The output had not reached its final rail by the end of the window: a longer window
    /// may help.
    NotSettled(String),
    /// Anything else: no crossing, wrong starting level, garbled vector.
    Failed(String),
}

impl std::fmt::Display for EdgeError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            EdgeError::NotSettled(s) => write!(f, "output not settled: {s}"),
            EdgeError::Failed(s) => write!(f, "{s}"),
        }
    }
}

/// Share of the supply within which the output must start and end at its rails.
pub const START_TOLERANCE: f64 = 0.10;
/// 0.2 %: an output left 1 % short of its rail moved the next edge's delay by 0.26 %
/// (nand3b_1 B, 0.3 pF, tt 1.2 V 25 C, ngspice at a 0.1 ps step).
pub const SETTLE_TOLERANCE: f64 = 0.002;

/// Measures one switching event inside [from, to]: the input makes `in_edge`, the output
/// `out_edge`. Delay: input at input_threshold_pct to output at output_threshold_pct (it may
/// be negative, DR-L1). Transition: between the slew thresholds of the output edge, times
/// slew_derate_from_library. The output must start within 10 % of the supply from its
/// starting rail at `from`, and end within 0.2 % of the other rail at `to`.
pub fn measure_edge(
    t: &[f64],
    vin: &[f64],
    vout: &[f64],
    vdd: f64,
    th: &Thresholds,
    in_edge: Edge,
    out_edge: Edge,
    from: f64,
    to: f64,
) -> std::result::Result<EdgeTiming, EdgeError> {
    check_vectors("input", t, vin).map_err(|e| EdgeError::Failed(e.to_string()))?;
    check_vectors("output", t, vout).map_err(|e| EdgeError::Failed(e.to_string()))?;
    let (start_rail, end_rail) = match out_edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    let v0 = value_at(t, vout, from);
    if (v0 - start_rail).abs() > START_TOLERANCE * vdd {
        return Err(EdgeError::Failed(format!(
            "output starts at {v0:.4} V, not within {:.0} % of {start_rail} V",
            START_TOLERANCE * 100.0
        )));
    }
    let v1 = value_at(t, vout, to);
    if (v1 - end_rail).abs() > SETTLE_TOLERANCE * vdd {
        return Err(EdgeError::NotSettled(format!("output at {v1:.4} V at {to:.4e} s, target {end_rail} V")));
    }
    let in_pct = match in_edge {
        Edge::Rise => th.input_threshold_pct_rise,
        Edge::Fall => th.input_threshold_pct_fall,
    };
    let (out_pct, lo, hi) = match out_edge {
        Edge::Rise => (th.output_threshold_pct_rise, th.slew_lower_threshold_pct_rise, th.slew_upper_threshold_pct_rise),
        Edge::Fall => (th.output_threshold_pct_fall, th.slew_lower_threshold_pct_fall, th.slew_upper_threshold_pct_fall),
    };
    let f = |e: anyhow::Error| EdgeError::Failed(e.to_string());
    let t_in = crossing(t, vin, vdd * in_pct / 100.0, in_edge, from, to).map_err(|e| f(e.context("input")))?;
    let t_out = crossing(t, vout, vdd * out_pct / 100.0, out_edge, from, to).map_err(|e| f(e.context("output")))?;
    let t_lo = crossing(t, vout, vdd * lo / 100.0, out_edge, from, to).map_err(|e| f(e.context("output slew")))?;
    let t_hi = crossing(t, vout, vdd * hi / 100.0, out_edge, from, to).map_err(|e| f(e.context("output slew")))?;
    let transition = match out_edge {
        Edge::Rise => t_hi - t_lo,
        Edge::Fall => t_lo - t_hi,
    } * th.slew_derate_from_library;
    if transition <= 0.0 {
        return Err(EdgeError::Failed(format!("output transition {transition:e} s is not positive")));
    }
    Ok(EdgeTiming { delay: t_out - t_in, transition })
}

/// Integral of `i` over [from, to] by the trapezoid rule on the simulator's time points,
/// with the ends interpolated.
pub fn charge(t: &[f64], i: &[f64], from: f64, to: f64) -> Result<f64> {
    check_vectors("current", t, i)?;
    // The simulator's last time point may differ from the requested stop in the last bits.
    let span = t[t.len() - 1] - t[0];
    let to = if to > t[t.len() - 1] && to - t[t.len() - 1] < 1e-9 * span { t[t.len() - 1] } else { to };
    if !(from < to) || from < t[0] || to > t[t.len() - 1] {
        bail!("charge window {from:e}..{to:e} s outside the simulated {:e}..{:e} s", t[0], t[t.len() - 1]);
    }
    let mut q = 0.0;
    let mut prev_t = from;
    let mut prev_i = value_at(t, i, from);
    for k in 0..t.len() {
        if t[k] <= from {
            continue;
        }
        if t[k] >= to {
            break;
        }
        q += 0.5 * (prev_i + i[k]) * (t[k] - prev_t);
        prev_t = t[k];
        prev_i = i[k];
    }
    let end_i = value_at(t, i, to);
    q += 0.5 * (prev_i + end_i) * (to - prev_t);
    Ok(q)
}

/// The kit's thresholds (50 % delay, 20-80 % slew, derate 1), for tests.
#[cfg(test)]
pub fn tests_thresholds() -> Thresholds {
    Thresholds {
        input_threshold_pct_rise: 50.0,
        input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0,
        output_threshold_pct_fall: 50.0,
        slew_lower_threshold_pct_rise: 20.0,
        slew_upper_threshold_pct_rise: 80.0,
        slew_lower_threshold_pct_fall: 20.0,
        slew_upper_threshold_pct_fall: 80.0,
        slew_derate_from_library: 1.0,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn th() -> Thresholds {
        tests_thresholds()
    }

    #[test]
    fn crossing_just_past_and_just_short() {
        let t = [0.0, 1.0, 2.0];
        // peak just past 0.6: crosses; just short: does not.
        let past = [0.0, 0.600001, 0.0];
        let short = [0.0, 0.599999, 0.0];
        let c = crossing(&t, &past, 0.6, Edge::Rise, 0.0, 2.0).unwrap();
        assert!((c - 0.6 / 0.600001).abs() < 1e-9);
        assert!(crossing(&t, &short, 0.6, Edge::Rise, 0.0, 2.0).is_err());
        // falling through it
        let c = crossing(&t, &past, 0.6, Edge::Fall, 0.0, 2.0).unwrap();
        assert!(c > 1.0 && c < 1.0 + 1e-5);
    }

    #[test]
    fn crossing_interpolates_and_respects_window() {
        let t = [0.0, 1.0, 2.0, 3.0, 4.0];
        let v = [0.0, 1.0, 0.0, 1.0, 0.0];
        assert!((crossing(&t, &v, 0.25, Edge::Rise, 0.0, 4.0).unwrap() - 0.25).abs() < 1e-12);
        // the second rising crossing when the window starts after the first
        assert!((crossing(&t, &v, 0.25, Edge::Rise, 1.0, 4.0).unwrap() - 2.25).abs() < 1e-12);
        assert!(crossing(&t, &v, 0.25, Edge::Rise, 2.3, 2.9).is_err());
    }

    #[test]
    fn garbled_vectors_fail() {
        assert!(check_vectors("y", &[0.0, 1.0], &[0.0]).is_err());
        assert!(check_vectors("y", &[0.0, 1.0], &[0.0, f64::NAN]).is_err());
        assert!(check_vectors("y", &[0.0, 0.0], &[0.0, 1.0]).is_err());
        assert!(check_vectors("y", &[0.0], &[0.0]).is_err());
        let r = measure_edge(&[0.0, 1.0], &[0.0, 1.2], &[0.0], 1.2, &th(), Edge::Rise, Edge::Rise, 0.0, 1.0);
        assert!(matches!(r, Err(EdgeError::Failed(_))));
    }

    /// Hand calculation: input ramps 0 -> 1.2 V over 0..10 ps, output ramps 0 -> 1.2 V over
    /// 20..50 ps. 50 % input at 5 ps, 50 % output at 35 ps: delay 30 ps. 20 % and 80 % of the
    /// output at 26 and 44 ps: transition 18 ps. A falling output read as rising would fail.
    #[test]
    fn delay_and_transition_by_hand() {
        let t: Vec<f64> = (0..=100).map(|k| k as f64 * 1e-12).collect();
        let vin: Vec<f64> = t.iter().map(|&x| (x / 10e-12).clamp(0.0, 1.0) * 1.2).collect();
        let vout: Vec<f64> = t.iter().map(|&x| ((x - 20e-12) / 30e-12).clamp(0.0, 1.0) * 1.2).collect();
        let e = measure_edge(&t, &vin, &vout, 1.2, &th(), Edge::Rise, Edge::Rise, 0.0, 100e-12).unwrap();
        assert!((e.delay - 30e-12).abs() < 1e-16, "{:?}", e);
        assert!((e.transition - 18e-12).abs() < 1e-16, "{:?}", e);
        // the same output read as a falling edge is refused (it starts at the wrong rail)
        assert!(measure_edge(&t, &vin, &vout, 1.2, &th(), Edge::Rise, Edge::Fall, 0.0, 100e-12).is_err());
        // a negative delay is a measurement, not an error (DR-L1)
        let vout2: Vec<f64> = t.iter().map(|&x| ((x - 1e-12) / 3e-12).clamp(0.0, 1.0) * 1.2).collect();
        let e2 = measure_edge(&t, &vin, &vout2, 1.2, &th(), Edge::Rise, Edge::Rise, 0.0, 100e-12).unwrap();
        assert!(e2.delay < 0.0 && (e2.delay - (-2.5e-12)).abs() < 1e-16, "{:?}", e2);
    }

    #[test]
    fn not_settled_is_told_apart() {
        let t: Vec<f64> = (0..=100).map(|k| k as f64 * 1e-12).collect();
        let vin: Vec<f64> = t.iter().map(|&x| (x / 10e-12).clamp(0.0, 1.0) * 1.2).collect();
        // reaches 99.7 % of 1.2 V by the end: short of the 0.2 % settle tolerance
        let vout: Vec<f64> = t.iter().map(|&x| ((x - 20e-12) / 30e-12).clamp(0.0, 0.997) * 1.2).collect();
        let r = measure_edge(&t, &vin, &vout, 1.2, &th(), Edge::Rise, Edge::Rise, 0.0, 100e-12);
        assert!(matches!(r, Err(EdgeError::NotSettled(_))), "{r:?}");
        // 99.9 % is settled
        let vout: Vec<f64> = t.iter().map(|&x| ((x - 20e-12) / 30e-12).clamp(0.0, 0.999) * 1.2).collect();
        assert!(measure_edge(&t, &vin, &vout, 1.2, &th(), Edge::Rise, Edge::Rise, 0.0, 100e-12).is_ok());
    }

    #[test]
    fn charge_of_a_constant_and_a_ramp() {
        let t = [0.0, 1.0, 2.0, 3.0];
        let i = [1.0, 1.0, 3.0, 3.0];
        assert!((charge(&t, &i, 0.0, 3.0).unwrap() - 6.0).abs() < 1e-12);
        assert!((charge(&t, &i, 0.5, 1.5).unwrap() - (0.5 + 0.5 * (1.0 + 2.0) * 0.5)).abs() < 1e-12);
        assert!(charge(&t, &i, 0.0, 4.0).is_err());
        assert!(charge(&t, &i[..3], 0.0, 1.0).is_err());
    }
}
