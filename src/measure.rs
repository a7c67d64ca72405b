//! Measurement from simulated vectors: threshold crossings, delay, output transition, charge.
//!
//! Times here are in seconds and voltages in volts, as ngspice gives them; the worker converts
//! to ns and pF at its boundary. A crossing is found between the two time points that
//! straddle the level, on the polynomial of the rule's order through them and their nearest
//! neighbours.

use crate::liberty::Thresholds;
use anyhow::{Result, bail};

/// Changes whenever a rule of this module changes; part of every cache key (DR-L5).
pub const MEASURE_VERSION: u32 = 3;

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
/// rise, v[i] < level <= v[i+1]; for a fall, v[i] > level >= v[i+1]. The time is that of the
/// polynomial of `order` (1 linear, 2 quadratic, 3 cubic) through the straddling pair and its
/// nearest neighbours. No such crossing is an error.
pub fn crossing(t: &[f64], v: &[f64], level: f64, edge: Edge, from: f64, to: f64, order: usize) -> Result<f64> {
    if !(1..=3).contains(&order) {
        bail!("crossing order {order} is not 1, 2 or 3");
    }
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
            let tc = if order == 1 || t.len() <= 2 {
                t[i] + (level - a) / (b - a) * (t[i + 1] - t[i])
            } else {
                polynomial_crossing(t, v, i, level, order)
            };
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

/// Points of the polynomial through interval i..i+1: the pair, then the nearer neighbour in
/// time on either side until there are order + 1, held inside the vector.
fn stencil(t: &[f64], i: usize, order: usize) -> Vec<usize> {
    let (mut lo, mut hi) = (i, i + 1);
    while hi - lo < order.min(t.len() - 1) {
        let left = (lo > 0).then(|| t[lo] - t[lo - 1]);
        let right = (hi + 1 < t.len()).then(|| t[hi + 1] - t[hi]);
        match (left, right) {
            (Some(l), Some(r)) if l <= r => lo -= 1,
            (Some(_), Some(_)) | (None, Some(_)) => hi += 1,
            (Some(_), None) => lo -= 1,
            (None, None) => break,
        }
    }
    (lo..=hi).collect()
}

/// Crossing of `level` inside [t[i], t[i+1]] on the interpolating polynomial, by bisection in
/// the interval's own unit time, where the pair's values bracket the level.
fn polynomial_crossing(t: &[f64], v: &[f64], i: usize, level: f64, order: usize) -> f64 {
    let idx = stencil(t, i, order);
    let h = t[i + 1] - t[i];
    let xs: Vec<f64> = idx.iter().map(|&k| (t[k] - t[i]) / h).collect();
    let ys: Vec<f64> = idx.iter().map(|&k| v[k] - level).collect();
    let p = |x: f64| -> f64 {
        let mut sum = 0.0;
        for (j, &xj) in xs.iter().enumerate() {
            let mut l = 1.0;
            for (m, &xm) in xs.iter().enumerate() {
                if m != j {
                    l *= (x - xm) / (xj - xm);
                }
            }
            sum += ys[j] * l;
        }
        sum
    };
    let (mut lo, mut hi) = (0.0, 1.0);
    let rising = v[i + 1] > v[i];
    for _ in 0..60 {
        let mid = 0.5 * (lo + hi);
        let below = p(mid) < 0.0;
        if below == rising {
            lo = mid;
        } else {
            hi = mid;
        }
    }
    t[i] + 0.5 * (lo + hi) * h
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
/// starting rail at `from`, and end within `settle_share` of the supply of the other rail at
/// `to`. Output crossings are of polynomial `order`.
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
    settle_share: f64,
    order: usize,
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
    if (v1 - end_rail).abs() > settle_share * vdd {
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
    // The input is the source's straight ramp with its corners on time points, so a line
    // through the straddling pair is exact there and a wider stencil would bend round a corner.
    let t_in = crossing(t, vin, vdd * in_pct / 100.0, in_edge, from, to, 1).map_err(|e| f(e.context("input")))?;
    let t_out = crossing(t, vout, vdd * out_pct / 100.0, out_edge, from, to, order).map_err(|e| f(e.context("output")))?;
    let t_lo = crossing(t, vout, vdd * lo / 100.0, out_edge, from, to, order).map_err(|e| f(e.context("output slew")))?;
    let t_hi = crossing(t, vout, vdd * hi / 100.0, out_edge, from, to, order).map_err(|e| f(e.context("output slew")))?;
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
        let c = crossing(&t, &past, 0.6, Edge::Rise, 0.0, 2.0, 1).unwrap();
        assert!((c - 0.6 / 0.600001).abs() < 1e-9);
        assert!(crossing(&t, &short, 0.6, Edge::Rise, 0.0, 2.0, 1).is_err());
        // falling through it
        let c = crossing(&t, &past, 0.6, Edge::Fall, 0.0, 2.0, 1).unwrap();
        assert!(c > 1.0 && c < 1.0 + 1e-5);
    }

    #[test]
    fn crossing_interpolates_and_respects_window() {
        let t = [0.0, 1.0, 2.0, 3.0, 4.0];
        let v = [0.0, 1.0, 0.0, 1.0, 0.0];
        assert!((crossing(&t, &v, 0.25, Edge::Rise, 0.0, 4.0, 1).unwrap() - 0.25).abs() < 1e-12);
        // the second rising crossing when the window starts after the first
        assert!((crossing(&t, &v, 0.25, Edge::Rise, 1.0, 4.0, 1).unwrap() - 2.25).abs() < 1e-12);
        assert!(crossing(&t, &v, 0.25, Edge::Rise, 2.3, 2.9, 1).is_err());
    }

    /// Samples of `f` 10 ps apart on 0..100 ps, in seconds and volts.
    fn sampled(f: impl Fn(f64) -> f64) -> (Vec<f64>, Vec<f64>) {
        let t: Vec<f64> = (0..=10).map(|k| k as f64 * 10e-12).collect();
        let v = t.iter().map(|&x| f(x)).collect();
        (t, v)
    }

    #[test]
    fn crossing_on_a_quadratic_and_a_cubic() {
        println!("crossing orders on known curves sampled 10 ps apart");
        let ps = 1e-12;
        // quadratic v = (t / 100 ps)^2 x 1.2 V crosses 0.6 V at 70.7107 ps
        let quad = |x: f64| (x / 100e-12).powi(2) * 1.2;
        let exact = 100e-12 * 0.5f64.sqrt();
        let (t, v) = sampled(quad);
        // the line through the samples at 70 and 80 ps: 70 + 10 x (0.6 - 0.588) / (0.768 - 0.588) ps
        let chord = 70e-12 + 10e-12 * (0.6 - 0.588) / (0.768 - 0.588);
        let linear = crossing(&t, &v, 0.6, Edge::Rise, 0.0, 1e-10, 1).unwrap();
        assert!((linear - chord).abs() < 1e-6 * ps, "linear {linear:e} against {chord:e}");
        assert!((linear - exact).abs() > 0.04 * ps);
        for order in [2, 3] {
            let c = crossing(&t, &v, 0.6, Edge::Rise, 0.0, 1e-10, order).unwrap();
            assert!((c - exact).abs() < 1e-4 * ps, "order {order}: {c:e} against {exact:e}");
        }
        // cubic v = 1.2 - (1 - t / 100 ps)^3 x 1.2 V rises through 0.6 V at 20.63 ps
        let cubic = |x: f64| 1.2 - (1.0 - x / 100e-12).powi(3) * 1.2;
        let exact = 100e-12 * (1.0 - 0.5f64.cbrt());
        let (t, v) = sampled(cubic);
        let c3 = crossing(&t, &v, 0.6, Edge::Rise, 0.0, 1e-10, 3).unwrap();
        assert!((c3 - exact).abs() < 1e-4 * ps, "cubic by order 3: {c3:e} against {exact:e}");
        let c2 = crossing(&t, &v, 0.6, Edge::Rise, 0.0, 1e-10, 2).unwrap();
        let c1 = crossing(&t, &v, 0.6, Edge::Rise, 0.0, 1e-10, 1).unwrap();
        assert!((c2 - exact).abs() < (c1 - exact).abs(), "order 2 {c2:e} is no nearer than order 1 {c1:e}");
        // a falling edge through the mirror image gives the same times
        let (t, v) = sampled(|x| 1.2 - quad(x));
        let c = crossing(&t, &v, 0.6, Edge::Fall, 0.0, 1e-10, 3).unwrap();
        assert!((c - 100e-12 * 0.5f64.sqrt()).abs() < 1e-4 * ps);
        // a vector that never reaches the level fails at every order
        let (t, v) = sampled(|x| quad(x) * 0.49);
        for order in 1..=3 {
            assert!(crossing(&t, &v, 0.6, Edge::Rise, 0.0, 1e-10, order).is_err());
        }
        assert!(crossing(&t, &v, 0.3, Edge::Rise, 0.0, 1e-10, 4).is_err());
    }

    #[test]
    fn linear_crossing_error_just_inside_and_just_past_the_budget() {
        println!("a line through samples of a parabola: 0.2 ps of error at the spacing of the closed form");
        // On v = a t^2 the chord between samples at tc - h/2 and tc + h/2 lies above the curve
        // and crosses v(tc) earlier, at (tc^2 + t1 t2) / (t1 + t2) = tc - h^2 / (8 tc). For
        // tc = 70.71 ps, 0.2 ps needs h = 10.636 ps.
        let tc = 100e-12 * 0.5f64.sqrt();
        let error_at = |h: f64| {
            let t = vec![0.0, tc - h / 2.0, tc + h / 2.0, 100e-12];
            let v: Vec<f64> = t.iter().map(|&x| (x / 100e-12).powi(2) * 1.2).collect();
            tc - crossing(&t, &v, 0.6, Edge::Rise, 0.0, 1e-10, 1).unwrap()
        };
        let h = (0.2e-12 * 8.0 * tc).sqrt();
        let inside = error_at(h * 0.995);
        let past = error_at(h * 1.005);
        assert!(inside > 0.0 && inside < 0.2e-12, "{inside:e}");
        assert!(past > 0.2e-12, "{past:e}");
    }

    #[test]
    fn garbled_vectors_fail() {
        assert!(check_vectors("y", &[0.0, 1.0], &[0.0]).is_err());
        assert!(check_vectors("y", &[0.0, 1.0], &[0.0, f64::NAN]).is_err());
        assert!(check_vectors("y", &[0.0, 0.0], &[0.0, 1.0]).is_err());
        assert!(check_vectors("y", &[0.0], &[0.0]).is_err());
        let r = measure_edge(&[0.0, 1.0], &[0.0, 1.2], &[0.0], 1.2, &th(), Edge::Rise, Edge::Rise, 0.0, 1.0, SETTLE_TOLERANCE, 1);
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
        let e = measure_edge(&t, &vin, &vout, 1.2, &th(), Edge::Rise, Edge::Rise, 0.0, 100e-12, SETTLE_TOLERANCE, 1).unwrap();
        assert!((e.delay - 30e-12).abs() < 1e-16, "{:?}", e);
        assert!((e.transition - 18e-12).abs() < 1e-16, "{:?}", e);
        // the same output read as a falling edge is refused (it starts at the wrong rail)
        assert!(measure_edge(&t, &vin, &vout, 1.2, &th(), Edge::Rise, Edge::Fall, 0.0, 100e-12, SETTLE_TOLERANCE, 1).is_err());
        // a negative delay is a measurement, not an error (DR-L1)
        let vout2: Vec<f64> = t.iter().map(|&x| ((x - 1e-12) / 3e-12).clamp(0.0, 1.0) * 1.2).collect();
        let e2 = measure_edge(&t, &vin, &vout2, 1.2, &th(), Edge::Rise, Edge::Rise, 0.0, 100e-12, SETTLE_TOLERANCE, 1).unwrap();
        assert!(e2.delay < 0.0 && (e2.delay - (-2.5e-12)).abs() < 1e-16, "{:?}", e2);
    }

    #[test]
    fn not_settled_is_told_apart() {
        let t: Vec<f64> = (0..=100).map(|k| k as f64 * 1e-12).collect();
        let vin: Vec<f64> = t.iter().map(|&x| (x / 10e-12).clamp(0.0, 1.0) * 1.2).collect();
        // reaches 99.7 % of 1.2 V by the end: short of the 0.2 % settle tolerance
        let vout: Vec<f64> = t.iter().map(|&x| ((x - 20e-12) / 30e-12).clamp(0.0, 0.997) * 1.2).collect();
        let r = measure_edge(&t, &vin, &vout, 1.2, &th(), Edge::Rise, Edge::Rise, 0.0, 100e-12, SETTLE_TOLERANCE, 1);
        assert!(matches!(r, Err(EdgeError::NotSettled(_))), "{r:?}");
        // 99.9 % is settled
        let vout: Vec<f64> = t.iter().map(|&x| ((x - 20e-12) / 30e-12).clamp(0.0, 0.999) * 1.2).collect();
        assert!(measure_edge(&t, &vin, &vout, 1.2, &th(), Edge::Rise, Edge::Rise, 0.0, 100e-12, SETTLE_TOLERANCE, 1).is_ok());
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
