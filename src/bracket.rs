//! Interpolation between bracketing anchors

/// Supplies and temperatures closer than this are one.
const SAME: f64 = 1e-9;

/// An anchor at one table entry: its value where it was simulated there, None where its value
/// would be reconstructed.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct AnchorValue {
    pub vdd: f64,
    pub temp_c: f64,
    pub value: Option<f64>,
}

/// The pairs (low, high) of `axis` that bracket `x`, narrowest first: the one value equal to
/// `x` alone if there is one, else every value below with every value above.
fn pairs(axis: &[f64], x: f64) -> Vec<(f64, f64)> {
    if let Some(&a) = axis.iter().find(|&&a| (a - x).abs() < SAME) {
        return vec![(a, a)];
    }
    let mut v: Vec<(f64, f64)> = axis.iter().filter(|&&lo| lo < x).flat_map(|&lo| axis.iter().filter(|&&hi| hi > x).map(move |&hi| (lo, hi))).collect();
    v.sort_by(|a, b| (a.1 - a.0).total_cmp(&(b.1 - b.0)));
    v
}

fn distinct(mut v: Vec<f64>) -> Vec<f64> {
    v.sort_by(f64::total_cmp);
    v.dedup_by(|a, b| (*a - *b).abs() < SAME);
    v
}

/// The value at (vdd, temp_c), bilinear in supply and temperature between four anchors
/// (V1 <= vdd <= V2, T1 <= temp_c <= T2) that each hold a simulated value. On an axis where
/// the point equals an anchor's, the bracket is that one value and the interpolation is linear
/// in the other axis. The narrowest bracket in supply is taken first, then in temperature.
/// None where no such bracket exists: the entry is not covered.
pub fn interpolate(anchors: &[AnchorValue], vdd: f64, temp_c: f64) -> Option<f64> {
    let at = |v: f64, t: f64| anchors.iter().find(|a| (a.vdd - v).abs() < SAME && (a.temp_c - t).abs() < SAME).and_then(|a| a.value);
    let supplies = distinct(anchors.iter().map(|a| a.vdd).collect());
    let temperatures = distinct(anchors.iter().map(|a| a.temp_c).collect());
    for &(v1, v2) in &pairs(&supplies, vdd) {
        for &(t1, t2) in &pairs(&temperatures, temp_c) {
            let (Some(f11), Some(f12), Some(f21), Some(f22)) = (at(v1, t1), at(v1, t2), at(v2, t1), at(v2, t2)) else { continue };
            let u = if v2 > v1 { (vdd - v1) / (v2 - v1) } else { 0.0 };
            let w = if t2 > t1 { (temp_c - t1) / (t2 - t1) } else { 0.0 };
            return Some((1.0 - u) * (1.0 - w) * f11 + (1.0 - u) * w * f12 + u * (1.0 - w) * f21 + u * w * f22);
        }
    }
    None
}
