//! Liberty's linear k-factors

use anyhow::{Result, bail};

/// Gauss-Newton steps at most.
pub const ITERATIONS: usize = 50;

/// The fit has converged when its last step moves the factor by no more than this anywhere in
/// the data's span of temperature and supply.
pub const CONVERGED: f64 = 1e-12;

/// One value of an anchor over the nominal corner's value at the same entry, with the anchor's
/// offset from the nominal corner.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ratio {
    /// Anchor temperature less the nominal temperature, degrees C.
    pub d_temp_c: f64,
    /// Anchor supply less the nominal supply, V.
    pub d_vdd: f64,
    pub ratio: f64,
}

/// One table kind's k_temp and k_volt, as a library carries them, with how they were fitted.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct KFactors {
    /// 1/C
    pub k_temp: f64,
    /// 1/V
    pub k_volt: f64,
    pub ratios: usize,
    pub iterations: usize,
    /// Root mean square of the ratios' residuals.
    pub rms: f64,
}

impl KFactors {
    /// Liberty's multiplicative scaling, (1 + k_temp dT)(1 + k_volt dV).
    pub fn factor(&self, d_temp_c: f64, d_vdd: f64) -> f64 {
        (1.0 + self.k_temp * d_temp_c) * (1.0 + self.k_volt * d_vdd)
    }

    /// The nominal value scaled to an offset of temperature and supply.
    pub fn apply(&self, nominal: f64, d_temp_c: f64, d_vdd: f64) -> f64 {
        nominal * self.factor(d_temp_c, d_vdd)
    }
}

/// The span of the offsets with the nominal corner's own zero among them.
fn span(v: impl Iterator<Item = f64> + Clone) -> f64 {
    v.clone().fold(0.0, f64::max) - v.fold(0.0, f64::min)
}

/// k_temp and k_volt by least squares on the ratios. The model is bilinear in the two factors,
/// so it is solved by Gauss-Newton from zero, and its first step is the linear fit without the
/// cross term. Anchors that all sit at the nominal temperature (or supply), a non-finite
/// ratio, a singular step or no convergence within ITERATIONS steps is an error.
pub fn fit(ratios: &[Ratio]) -> Result<KFactors> {
    if let Some((n, r)) = ratios.iter().enumerate().find(|(_, r)| !(r.ratio.is_finite() && r.d_temp_c.is_finite() && r.d_vdd.is_finite())) {
        bail!("k-factors: ratio {n} is not finite ({} at {} C, {} V from nominal)", r.ratio, r.d_temp_c, r.d_vdd);
    }
    let span_t = span(ratios.iter().map(|r| r.d_temp_c));
    let span_v = span(ratios.iter().map(|r| r.d_vdd));
    if ratios.is_empty() || span_t <= 0.0 {
        bail!("k-factors: the {} ratios have no spread in temperature (every anchor at the nominal temperature), so k_temp is not determined", ratios.len());
    }
    if span_v <= 0.0 {
        bail!("k-factors: the {} ratios have no spread in supply (every anchor at the nominal supply), so k_volt is not determined", ratios.len());
    }

    let (mut kt, mut kv) = (0.0f64, 0.0f64);
    for iteration in 1..=ITERATIONS {
        // normal equations of one Gauss-Newton step
        let (mut a11, mut a12, mut a22, mut b1, mut b2) = (0.0, 0.0, 0.0, 0.0, 0.0);
        for r in ratios {
            let (ft, fv) = (1.0 + kt * r.d_temp_c, 1.0 + kv * r.d_vdd);
            let e = r.ratio - ft * fv;
            let (jt, jv) = (r.d_temp_c * fv, r.d_vdd * ft);
            a11 += jt * jt;
            a12 += jt * jv;
            a22 += jv * jv;
            b1 += jt * e;
            b2 += jv * e;
        }
        let det = a11 * a22 - a12 * a12;
        if det.is_nan() || det <= 1e-12 * a11 * a22 {
            bail!("k-factors: the step of iteration {iteration} is singular (temperature and supply offsets collinear)");
        }
        let dt = (a22 * b1 - a12 * b2) / det;
        let dv = (a11 * b2 - a12 * b1) / det;
        kt += dt;
        kv += dv;
        if dt.abs() * span_t + dv.abs() * span_v <= CONVERGED {
            let k = KFactors { k_temp: kt, k_volt: kv, ratios: ratios.len(), iterations: iteration, rms: 0.0 };
            let sq: f64 = ratios.iter().map(|r| (r.ratio - k.factor(r.d_temp_c, r.d_vdd)).powi(2)).sum();
            return Ok(KFactors { rms: (sq / ratios.len() as f64).sqrt(), ..k });
        }
    }
    bail!("k-factors: no convergence in {ITERATIONS} Gauss-Newton steps (k_temp {kt:e} 1/C, k_volt {kv:e} 1/V)")
}
