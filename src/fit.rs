//! fit: per-entry least-squares fits of a table value y(T, V), T in degrees Celsius, V in volts.
//!
//! Each table entry (cell, arc, table, slew index, load index) of one process is fitted to its
//! anchor values with one of the named [`Form`]s. Delays are fitted on a linear scale, because
//! they can be negative (DR-L1); transitions and capacitances may be fitted on a log scale,
//! which refuses non-positive data.
//!
//! Internal scaling. The basis is evaluated on scaled variables, not on T and V themselves:
//! `t = (T - 55) / 95` (maps -40..150 C onto -1..1); for the linear-supply form
//! `v = (V - 1.365) / 0.285` (maps 1.08..1.65 V onto -1..1); for the log-supply forms
//! `x = (ln(V - 0.45) + 0.14) / 0.322` (about -1..1 over the same supplies). Every form is a
//! tensor product or a full polynomial of its degree in its two variables, so an affine change of
//! each variable spans the same functions: the fitted function is the named form in (T, V);
//! only the conditioning changes. The solve is an SVD of the design matrix itself (the normal
//! equations are never formed); a singular value below 1e-10 of the largest is a rank
//! deficiency and an error.

use std::fmt;
use std::str::FromStr;

use anyhow::{Context, Result, anyhow, bail};
use nalgebra::{DMatrix, DVector};
use rayon::prelude::*;

/// Offset (V) in the log-supply variable ln(V - 0.45).
pub const LOG_V_OFFSET: f64 = 0.45;
/// Temperature range (C) inside which a prediction is not `extrapolated` (DR-L4).
pub const T_MIN_C: f64 = -40.0;
pub const T_MAX_C: f64 = 125.0;

/// Two points, or two corners, closer than this on every axis are the same.
const SAME_TOL: f64 = 1e-9;
/// Relative singular-value threshold below which the design is rank-deficient.
const RANK_TOL: f64 = 1e-10;

const T_CENTER: f64 = 55.0;
const T_HALF: f64 = 95.0;
const V_CENTER: f64 = 1.365;
const V_HALF: f64 = 0.285;
const X_CENTER: f64 = -0.14;
const X_HALF: f64 = 0.322;

/// An operating point: temperature in degrees Celsius, supply in volts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub temp_c: f64,
    pub vdd: f64,
}

impl fmt::Display for Point {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "({} C, {} V)", self.temp_c, self.vdd)
    }
}

/// Scale on which y is fitted: `Linear` fits y, `Log` fits ln y (y must be positive).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Scale {
    Linear,
    Log,
}

/// A named set of basis functions of (T, x); x is V for `Bilinear`, ln(V - 0.45) otherwise.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Form {
    /// 1, T, V, T*V
    Bilinear,
    /// 1, T, x, T*x
    BilinearLogV,
    /// 1, T, T^2, x, T*x, T^2*x
    QuadTLogV,
    /// 1, T, T^2, x, x^2, T*x
    QuadTQuadLogV,
    /// 1, T, T^2, x, T*x, T^2*x, x^2, T*x^2, T^2*x^2
    BiquadLogV,
    /// 1, T, x, x^2, T*x, T*x^2
    LinTQuadLogV,
}

impl Form {
    pub const ALL: [Form; 6] = [
        Form::Bilinear,
        Form::BilinearLogV,
        Form::QuadTLogV,
        Form::QuadTQuadLogV,
        Form::BiquadLogV,
        Form::LinTQuadLogV,
    ];

    /// Number of coefficients of the form.
    pub fn n_params(self) -> usize {
        match self {
            Form::Bilinear | Form::BilinearLogV => 4,
            Form::QuadTLogV | Form::QuadTQuadLogV | Form::LinTQuadLogV => 6,
            Form::BiquadLogV => 9,
        }
    }

    /// The form's name in spec files.
    pub fn name(self) -> &'static str {
        match self {
            Form::Bilinear => "bilinear",
            Form::BilinearLogV => "bilinear_logv",
            Form::QuadTLogV => "quad_t_logv",
            Form::QuadTQuadLogV => "quad_t_quad_logv",
            Form::BiquadLogV => "biquad_logv",
            Form::LinTQuadLogV => "lin_t_quad_logv",
        }
    }

    /// Highest power of T and of the supply variable in the form.
    fn degrees(self) -> (usize, usize) {
        match self {
            Form::Bilinear | Form::BilinearLogV => (1, 1),
            Form::QuadTLogV => (2, 1),
            Form::QuadTQuadLogV | Form::BiquadLogV => (2, 2),
            Form::LinTQuadLogV => (1, 2),
        }
    }

    fn log_v(self) -> bool {
        !matches!(self, Form::Bilinear)
    }

    /// Scaled (t, x) of a point; refuses a supply at or below 0.45 V for the log-supply forms.
    fn scaled(self, p: Point) -> Result<(f64, f64)> {
        if !p.temp_c.is_finite() || !p.vdd.is_finite() {
            bail!("point {p} is not finite");
        }
        let t = (p.temp_c - T_CENTER) / T_HALF;
        let x = if self.log_v() {
            if p.vdd <= LOG_V_OFFSET {
                bail!(
                    "supply {} V is not above {LOG_V_OFFSET} V, so ln(V - {LOG_V_OFFSET}) of form {} is undefined",
                    p.vdd,
                    self.name()
                );
            }
            ((p.vdd - LOG_V_OFFSET).ln() - X_CENTER) / X_HALF
        } else {
            (p.vdd - V_CENTER) / V_HALF
        };
        Ok((t, x))
    }

    /// Basis values at scaled (t, x), in the order documented on each variant.
    fn basis(self, t: f64, x: f64) -> Vec<f64> {
        match self {
            Form::Bilinear | Form::BilinearLogV => vec![1.0, t, x, t * x],
            Form::QuadTLogV => vec![1.0, t, t * t, x, t * x, t * t * x],
            Form::QuadTQuadLogV => vec![1.0, t, t * t, x, x * x, t * x],
            Form::LinTQuadLogV => vec![1.0, t, x, x * x, t * x, t * x * x],
            Form::BiquadLogV => vec![
                1.0,
                t,
                t * t,
                x,
                t * x,
                t * t * x,
                x * x,
                t * x * x,
                t * t * x * x,
            ],
        }
    }
}

impl fmt::Display for Form {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

impl FromStr for Form {
    type Err = anyhow::Error;
    fn from_str(s: &str) -> Result<Form> {
        Form::ALL
            .iter()
            .copied()
            .find(|f| f.name() == s.trim())
            .ok_or_else(|| {
                let names: Vec<&str> = Form::ALL.iter().map(|f| f.name()).collect();
                anyhow!("unknown fit form {s:?}; known forms: {}", names.join(", "))
            })
    }
}

/// A fitted entry: coefficients of the form on the scaled variables.
#[derive(Debug, Clone, PartialEq)]
pub struct Fitted {
    form: Form,
    scale: Scale,
    coef: Vec<f64>,
    residual_max: f64,
}

impl Fitted {
    pub fn form(&self) -> Form {
        self.form
    }

    pub fn scale(&self) -> Scale {
        self.scale
    }

    /// Coefficients in the basis order of the form, on the scaled variables (see module doc).
    pub fn coefficients(&self) -> &[f64] {
        &self.coef
    }

    /// Predicted y at p, in y's units. NaN where the form is undefined (a non-finite point, or
    /// a supply at or below 0.45 V for a log-supply form); [`Fitted::try_predict`] says why.
    pub fn predict(&self, p: Point) -> f64 {
        self.try_predict(p).unwrap_or(f64::NAN)
    }

    /// Predicted y at p, or an error naming why the form is undefined there.
    pub fn try_predict(&self, p: Point) -> Result<f64> {
        let (t, x) = self.form.scaled(p)?;
        let s: f64 = self
            .form
            .basis(t, x)
            .iter()
            .zip(&self.coef)
            .map(|(b, c)| b * c)
            .sum();
        Ok(match self.scale {
            Scale::Linear => s,
            Scale::Log => s.exp(),
        })
    }

    /// Largest absolute residual |predict(p) - y| over the fitted points, in y's units.
    pub fn residual_max(&self) -> f64 {
        self.residual_max
    }
}

fn count_distinct(mut v: Vec<f64>) -> usize {
    v.sort_by(f64::total_cmp);
    v.dedup_by(|a, b| (*a - *b).abs() <= SAME_TOL);
    v.len()
}

/// Least-squares fit of `values[i]` at `points[i]` by `form` on `scale`.
///
/// Refuses: a length mismatch, fewer points than parameters, non-finite points or values,
/// two points at the same (T, V), non-positive values on the log scale, supplies at or below
/// 0.45 V for the log-supply forms, and a rank-deficient design.
pub fn fit(form: Form, scale: Scale, points: &[Point], values: &[f64]) -> Result<Fitted> {
    let m = form.n_params();
    let n = points.len();
    if values.len() != n {
        bail!(
            "{} values for {n} points; they must be equal in number",
            values.len()
        );
    }
    if n < m {
        bail!("{n} anchors for a form of {m} parameters ({form}); the fit needs at least {m}");
    }
    for (i, (p, &y)) in points.iter().zip(values).enumerate() {
        if !y.is_finite() {
            bail!("value {y} at point {i} {p} is not finite");
        }
        if scale == Scale::Log && y <= 0.0 {
            bail!(
                "value {y} at point {i} {p} is not positive; the log scale needs positive values"
            );
        }
    }
    let mut rows = Vec::with_capacity(n * m);
    for (i, p) in points.iter().enumerate() {
        let (t, x) = form.scaled(*p).with_context(|| format!("point {i}"))?;
        rows.extend(form.basis(t, x));
    }
    for i in 0..n {
        for j in 0..i {
            let (a, b) = (points[i], points[j]);
            if (a.temp_c - b.temp_c).abs() <= SAME_TOL && (a.vdd - b.vdd).abs() <= SAME_TOL {
                bail!("duplicate points: point {j} and point {i} are both at {a}");
            }
        }
    }
    let design = DMatrix::from_row_slice(n, m, &rows);
    let y = DVector::from_iterator(
        n,
        values.iter().map(|&v| match scale {
            Scale::Linear => v,
            Scale::Log => v.ln(),
        }),
    );
    let svd = design.svd(true, true);
    let smax = svd.singular_values.max();
    let tol = RANK_TOL * smax;
    let rank = svd.singular_values.iter().filter(|&&s| s > tol).count();
    if rank < m {
        let nt = count_distinct(points.iter().map(|p| p.temp_c).collect());
        let nv = count_distinct(points.iter().map(|p| p.vdd).collect());
        let (dt, dv) = form.degrees();
        let why = if nt <= dt || nv <= dv {
            format!(
                "the anchors have {nt} distinct temperature(s) and {nv} distinct supply(ies); \
                 the form needs at least {} temperatures and {} supplies",
                dt + 1,
                dv + 1
            )
        } else {
            format!("the anchors' arrangement does not determine all {m} parameters")
        };
        bail!("rank-deficient design (rank {rank} of {m}) for form {form}: {why}");
    }
    let coef = svd
        .solve(&y, tol)
        .map_err(|e| anyhow!("least-squares solve failed for form {form}: {e}"))?;
    let mut fitted = Fitted {
        form,
        scale,
        coef: coef.iter().copied().collect(),
        residual_max: 0.0,
    };
    let mut rmax: f64 = 0.0;
    for (p, &v) in points.iter().zip(values) {
        let r = (fitted.predict(*p) - v).abs();
        if !r.is_finite() {
            bail!("prediction at fitted point {p} is not finite for form {form}");
        }
        rmax = rmax.max(r);
    }
    fitted.residual_max = rmax;
    Ok(fitted)
}

/// Fits every entry (one value per point each) in parallel; the result is in input order.
/// On failure, the error of the first failing entry in input order, naming its index.
pub fn fit_many(
    form: Form,
    scale: Scale,
    points: &[Point],
    values_per_entry: &[Vec<f64>],
) -> Result<Vec<Fitted>> {
    let results: Vec<Result<Fitted>> = values_per_entry
        .par_iter()
        .map(|values| fit(form, scale, points, values))
        .collect();
    results
        .into_iter()
        .enumerate()
        .map(|(i, r)| r.with_context(|| format!("entry {i}")))
        .collect()
}

/// A spec corner: name, process (tt, ss, ff), supply in volts, temperature in degrees Celsius.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp_c: f64,
}

fn same_corner(a: &Corner, b: &Corner) -> bool {
    a.name == b.name
        || (a.process == b.process
            && (a.vdd - b.vdd).abs() <= SAME_TOL
            && (a.temp_c - b.temp_c).abs() <= SAME_TOL)
}

fn describe(c: &Corner) -> String {
    format!("{} ({} {} V {} C)", c.name, c.process, c.vdd, c.temp_c)
}

/// Refuses a held-out corner among the anchors (same name, or same process, supply and
/// temperature within 1e-9) and two anchors that are the same corner in either sense.
pub fn check_anchors(anchors: &[Corner], held_out: &[Corner]) -> Result<()> {
    for h in held_out {
        if let Some(a) = anchors.iter().find(|a| same_corner(a, h)) {
            bail!(
                "held-out corner {} is among the anchors as {}; a held-out corner is never an anchor",
                describe(h),
                describe(a)
            );
        }
    }
    for i in 0..anchors.len() {
        for j in 0..i {
            if same_corner(&anchors[i], &anchors[j]) {
                bail!(
                    "duplicate anchors: {} and {}",
                    describe(&anchors[j]),
                    describe(&anchors[i])
                );
            }
        }
    }
    Ok(())
}

/// Flags of a written point (DR-L4).
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Flags {
    /// Temperature outside [-40, 125] C (both ends inside).
    pub extrapolated: bool,
    /// One message per axis on which the point lies outside the range of the process's anchors.
    pub outside_anchors: Vec<String>,
}

fn range(v: impl Iterator<Item = f64>) -> Option<(f64, f64)> {
    v.fold(None, |acc, x| match acc {
        None => Some((x, x)),
        Some((lo, hi)) => Some((lo.min(x), hi.max(x))),
    })
}

/// Flags of point p against the anchors of its process. A point within 1e-9 of an anchor range
/// end is inside. With no anchors, both axes are named as outside.
pub fn flags(process_anchors: &[Point], p: Point) -> Flags {
    let extrapolated = !(p.temp_c >= T_MIN_C && p.temp_c <= T_MAX_C);
    let mut outside = Vec::new();
    let axes = [
        (
            "temperature",
            p.temp_c,
            "C",
            range(process_anchors.iter().map(|a| a.temp_c)),
        ),
        (
            "supply",
            p.vdd,
            "V",
            range(process_anchors.iter().map(|a| a.vdd)),
        ),
    ];
    for (axis, value, unit, r) in axes {
        match r {
            None => outside.push(format!(
                "{axis} {value} {unit}: no anchors for this process"
            )),
            Some((lo, hi)) => {
                if !(value >= lo - SAME_TOL && value <= hi + SAME_TOL) {
                    outside.push(format!(
                        "{axis} {value} {unit} outside the anchors' {lo}..{hi} {unit}"
                    ));
                }
            }
        }
    }
    Flags {
        extrapolated,
        outside_anchors: outside,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pt(temp_c: f64, vdd: f64) -> Point {
        Point { temp_c, vdd }
    }

    fn grid(temps: &[f64], vdds: &[f64]) -> Vec<Point> {
        temps
            .iter()
            .flat_map(|&t| vdds.iter().map(move |&v| pt(t, v)))
            .collect()
    }

    fn rel(a: f64, b: f64) -> f64 {
        (a - b).abs() / b.abs().max(1e-300)
    }

    fn corner(name: &str, process: &str, vdd: f64, temp_c: f64) -> Corner {
        Corner {
            name: name.into(),
            process: process.into(),
            vdd,
            temp_c,
        }
    }

    #[test]
    fn bilinear_recovers_bilinear_function() {
        let f = |p: Point| 0.1 + 0.002 * p.temp_c - 0.05 * p.vdd + 0.001 * p.temp_c * p.vdd;
        let pts = grid(&[-40.0, 125.0], &[1.08, 1.32]);
        let ys: Vec<f64> = pts.iter().map(|&p| f(p)).collect();
        let fit = fit(Form::Bilinear, Scale::Linear, &pts, &ys).unwrap();
        for q in [pt(37.0, 1.17), pt(0.0, 1.26), pt(150.0, 1.2)] {
            assert!(
                rel(fit.predict(q), f(q)) < 1e-12,
                "{q}: {} vs {}",
                fit.predict(q),
                f(q)
            );
        }
    }

    #[test]
    fn log_v_forms_recover_linear_function_of_t_and_log_v() {
        let x = |v: f64| (v - 0.45f64).ln();
        let f = |p: Point| 0.1 + 0.002 * p.temp_c - 0.05 * x(p.vdd) + 0.001 * p.temp_c * x(p.vdd);
        let pts = grid(&[-40.0, 55.0, 150.0], &[1.08, 1.2, 1.35]);
        let ys: Vec<f64> = pts.iter().map(|&p| f(p)).collect();
        for form in [
            Form::BilinearLogV,
            Form::QuadTLogV,
            Form::QuadTQuadLogV,
            Form::BiquadLogV,
        ] {
            let fit = fit(form, Scale::Linear, &pts, &ys).unwrap();
            let q = pt(37.0, 1.17);
            assert!(
                rel(fit.predict(q), f(q)) < 1e-12,
                "{form}: {} vs {}",
                fit.predict(q),
                f(q)
            );
        }
    }

    #[test]
    fn log_scale_recovers_exponential() {
        let f = |p: Point| (-2.0 + 0.003 * p.temp_c - 0.8 * (p.vdd - 0.45).ln()).exp();
        let pts = grid(&[-40.0, 55.0, 150.0], &[1.08, 1.2, 1.35]);
        let ys: Vec<f64> = pts.iter().map(|&p| f(p)).collect();
        for form in [
            Form::BilinearLogV,
            Form::QuadTLogV,
            Form::QuadTQuadLogV,
            Form::BiquadLogV,
        ] {
            let fit = fit(form, Scale::Log, &pts, &ys).unwrap();
            let q = pt(37.0, 1.17);
            assert!(
                rel(fit.predict(q), f(q)) < 1e-12,
                "{form}: {} vs {}",
                fit.predict(q),
                f(q)
            );
        }
        // Exactly enough points (the 4 box corners) for the 4-parameter form.
        let box4 = grid(&[-40.0, 125.0], &[1.08, 1.32]);
        let ys: Vec<f64> = box4.iter().map(|&p| f(p)).collect();
        let fit = fit(Form::BilinearLogV, Scale::Log, &box4, &ys).unwrap();
        let q = pt(60.0, 1.2);
        assert!(rel(fit.predict(q), f(q)) < 1e-12);
    }

    #[test]
    fn quad_t_finds_minimum_in_t() {
        let f = |p: Point| 1.0 + 1e-5 * (p.temp_c - 30.0).powi(2) * (1.2 / p.vdd);
        let pts = grid(&[-40.0, 55.0, 150.0], &[1.08, 1.32]);
        let ys: Vec<f64> = pts.iter().map(|&p| f(p)).collect();
        let fit = fit(Form::QuadTLogV, Scale::Linear, &pts, &ys).unwrap();
        for v in [1.08, 1.2, 1.32] {
            let argmin = (-40..=150)
                .map(|t| t as f64)
                .min_by(|&a, &b| fit.predict(pt(a, v)).total_cmp(&fit.predict(pt(b, v))))
                .unwrap();
            assert!((argmin - 30.0).abs() <= 1.0, "argmin {argmin} C at {v} V");
        }
    }

    #[test]
    fn prediction_at_anchor_within_residual_max() {
        // Data not in the form's span, so the fit has residuals.
        let f = |p: Point| 0.2 + 1e-5 * p.temp_c.powi(2) + 0.3 * p.vdd.powi(3) - 0.001 * p.temp_c;
        let pts = grid(&[-40.0, 25.0, 85.0, 125.0], &[1.08, 1.2, 1.32]);
        let ys: Vec<f64> = pts.iter().map(|&p| f(p)).collect();
        let fit = fit(Form::Bilinear, Scale::Linear, &pts, &ys).unwrap();
        assert!(fit.residual_max() > 1e-6);
        let mut worst: f64 = 0.0;
        for (p, y) in pts.iter().zip(&ys) {
            let r = (fit.predict(*p) - y).abs();
            assert!(r <= fit.residual_max() + 1e-15);
            worst = worst.max(r);
        }
        assert_eq!(worst, fit.residual_max());
    }

    #[test]
    fn too_few_and_exactly_enough_anchors() {
        let pts = vec![pt(-40.0, 1.08), pt(125.0, 1.08), pt(-40.0, 1.32)];
        let e = fit(Form::Bilinear, Scale::Linear, &pts, &[1.0, 2.0, 3.0]).unwrap_err();
        assert!(
            e.to_string()
                .contains("3 anchors for a form of 4 parameters"),
            "{e}"
        );
        let mut pts4 = pts.clone();
        pts4.push(pt(125.0, 1.32));
        fit(Form::Bilinear, Scale::Linear, &pts4, &[1.0, 2.0, 3.0, 4.5]).unwrap();
        // 5 points for the 6-parameter form: one short.
        let pts5 = grid(&[-40.0, 125.0], &[1.08, 1.32])
            .into_iter()
            .chain([pt(55.0, 1.2)]);
        let pts5: Vec<Point> = pts5.collect();
        let e = fit(Form::QuadTLogV, Scale::Linear, &pts5, &[1.0; 5]).unwrap_err();
        assert!(
            e.to_string()
                .contains("5 anchors for a form of 6 parameters"),
            "{e}"
        );
    }

    #[test]
    fn bad_inputs_refused() {
        let pts = grid(&[-40.0, 125.0], &[1.08, 1.32]);
        // Length mismatch.
        let e = fit(Form::Bilinear, Scale::Linear, &pts, &[1.0, 2.0, 3.0]).unwrap_err();
        assert!(e.to_string().contains("3 values for 4 points"), "{e}");
        // Non-finite value.
        let e = fit(
            Form::Bilinear,
            Scale::Linear,
            &pts,
            &[1.0, f64::NAN, 3.0, 4.0],
        )
        .unwrap_err();
        assert!(e.to_string().contains("not finite"), "{e}");
        // Duplicate points (one within 1e-9 of another).
        let mut dup = pts.clone();
        dup.push(pt(-40.0 + 1e-12, 1.08));
        let e = fit(
            Form::Bilinear,
            Scale::Linear,
            &dup,
            &[1.0, 2.0, 3.0, 4.0, 5.0],
        )
        .unwrap_err();
        assert!(e.to_string().contains("duplicate points"), "{e}");
        // Just past the duplicate tolerance: a distinct point, fits.
        let mut near = pts.clone();
        near.push(pt(-40.0, 1.0801));
        fit(
            Form::Bilinear,
            Scale::Linear,
            &near,
            &[1.0, 2.0, 3.0, 4.0, 5.0],
        )
        .unwrap();
        // Supply at 0.45 V for a log-supply form.
        let mut low = pts.clone();
        low[0] = pt(-40.0, 0.45);
        let e = fit(Form::BilinearLogV, Scale::Linear, &low, &[1.0; 4]).unwrap_err();
        assert!(format!("{e:#}").contains("0.45"), "{e:#}");
    }

    #[test]
    fn rank_deficient_refused() {
        let one_supply: Vec<Point> = [-40.0, 0.0, 55.0, 125.0]
            .iter()
            .map(|&t| pt(t, 1.2))
            .collect();
        let e = fit(
            Form::Bilinear,
            Scale::Linear,
            &one_supply,
            &[1.0, 2.0, 3.0, 4.0],
        )
        .unwrap_err();
        let s = e.to_string();
        assert!(
            s.contains("rank-deficient") && s.contains("1 distinct supply"),
            "{s}"
        );
        // Two temperatures for a form quadratic in T.
        let two_t = grid(&[-40.0, 125.0], &[1.08, 1.2, 1.32]);
        let e = fit(Form::QuadTLogV, Scale::Linear, &two_t, &[1.0; 6]).unwrap_err();
        assert!(
            e.to_string().contains("needs at least 3 temperatures"),
            "{e}"
        );
        // Three temperatures, two supplies: just enough for QuadTLogV.
        let ok = grid(&[-40.0, 55.0, 125.0], &[1.08, 1.32]);
        fit(
            Form::QuadTLogV,
            Scale::Linear,
            &ok,
            &[1.0, 2.0, 3.0, 4.0, 5.0, 7.0],
        )
        .unwrap();
    }

    #[test]
    fn log_scale_refuses_non_positive_linear_takes_negative() {
        let pts = grid(&[-40.0, 125.0], &[1.08, 1.32]);
        let e = fit(Form::BilinearLogV, Scale::Log, &pts, &[0.1, 0.0, 0.2, 0.3]).unwrap_err();
        assert!(e.to_string().contains("value 0 at point 1"), "{e}");
        let e = fit(Form::BilinearLogV, Scale::Log, &pts, &[0.1, 0.2, -0.3, 0.3]).unwrap_err();
        assert!(e.to_string().contains("value -0.3 at point 2"), "{e}");
        // DR-L1: a negative delay (ns) fits on the linear scale.
        let ys = [-0.086, -0.05, 0.02, 0.04];
        let fit = fit(Form::BilinearLogV, Scale::Linear, &pts, &ys).unwrap();
        assert!(rel(fit.predict(pts[0]), -0.086) < 1e-12);
    }

    #[test]
    fn form_names_round_trip_and_garbled_refused() {
        for f in Form::ALL {
            assert_eq!(f.name().parse::<Form>().unwrap(), f);
            assert_eq!(f.basis(0.3, 0.7).len(), f.n_params());
        }
        let e = "biquad".parse::<Form>().unwrap_err();
        assert!(e.to_string().contains("unknown fit form \"biquad\""), "{e}");
    }

    #[test]
    fn check_anchors_refuses_held_out_and_duplicates() {
        let anchors = vec![
            corner("a_ss_1p08V_m40C", "ss", 1.08, -40.0),
            corner("a_ss_1p14V_0C", "ss", 1.14, 0.0),
            corner("a_ss_1p32V_125C", "ss", 1.32, 125.0),
        ];
        let held = corner("heldout_ss_1p14V_0C", "ss", 1.14, 0.0);
        let e = check_anchors(&anchors, std::slice::from_ref(&held)).unwrap_err();
        assert!(e.to_string().contains("heldout_ss_1p14V_0C"), "{e}");
        // Same name, different operating point.
        let e =
            check_anchors(&anchors, &[corner("a_ss_1p32V_125C", "ss", 1.2, 150.0)]).unwrap_err();
        assert!(e.to_string().contains("a_ss_1p32V_125C"), "{e}");
        // Differs only in vdd by 0.01: not the same corner.
        let near = corner("heldout_ss_1p15V_0C", "ss", 1.15, 0.0);
        check_anchors(&anchors, &[near]).unwrap();
        // Same operating point in another process: not the same corner.
        check_anchors(&anchors, &[corner("heldout_tt_1p14V_0C", "tt", 1.14, 0.0)]).unwrap();
        // Duplicate anchors, by operating point and by name.
        let mut dup = anchors.clone();
        dup.push(corner("again", "ss", 1.08, -40.0));
        let e = check_anchors(&dup, &[]).unwrap_err();
        assert!(e.to_string().contains("duplicate anchors"), "{e}");
        let mut dup = anchors.clone();
        dup.push(corner("a_ss_1p14V_0C", "tt", 1.5, 25.0));
        assert!(check_anchors(&dup, &[]).is_err());
    }

    #[test]
    fn flags_limits_and_anchor_ranges() {
        let anchors = grid(&[-40.0, 125.0], &[1.08, 1.32]);
        let inside = |t: f64| flags(&anchors, pt(t, 1.2));
        assert!(!inside(-40.0).extrapolated);
        assert!(!inside(125.0).extrapolated);
        assert!(inside(-40.1).extrapolated);
        assert!(inside(125.1).extrapolated);
        assert!(inside(125.0).outside_anchors.is_empty());
        let f = flags(&anchors, pt(25.0, 1.07));
        assert_eq!(
            f.outside_anchors,
            vec!["supply 1.07 V outside the anchors' 1.08..1.32 V"]
        );
        let f = flags(&anchors, pt(125.1, 1.2));
        assert_eq!(f.outside_anchors.len(), 1);
        assert!(
            f.outside_anchors[0].starts_with("temperature 125.1 C"),
            "{:?}",
            f
        );
        let f = flags(&anchors, pt(150.0, 1.4));
        assert_eq!(
            f.outside_anchors,
            vec![
                "temperature 150 C outside the anchors' -40..125 C",
                "supply 1.4 V outside the anchors' 1.08..1.32 V"
            ]
        );
        // Anchors in the other order give the same ranges.
        let mut rev = anchors.clone();
        rev.reverse();
        assert_eq!(flags(&rev, pt(150.0, 1.4)), f);
        // Anchors up to 150 C: 150 C is inside the anchors but still extrapolated.
        let hot = grid(&[-40.0, 150.0], &[1.08, 1.32]);
        let f = flags(&hot, pt(150.0, 1.2));
        assert!(f.extrapolated && f.outside_anchors.is_empty());
        // No anchors: both axes named.
        assert_eq!(flags(&[], pt(25.0, 1.2)).outside_anchors.len(), 2);
    }

    #[test]
    fn fit_many_keeps_input_order() {
        let pts = grid(&[-40.0, 125.0], &[1.08, 1.32]);
        let a = vec![1.0, 2.0, 3.0, 4.0];
        let b = vec![10.0, 20.0, 30.0, 45.0];
        let q = pt(25.0, 1.2);
        let ab = fit_many(Form::Bilinear, Scale::Linear, &pts, &[a.clone(), b.clone()]).unwrap();
        let ba = fit_many(Form::Bilinear, Scale::Linear, &pts, &[b.clone(), a.clone()]).unwrap();
        let pa = fit(Form::Bilinear, Scale::Linear, &pts, &a)
            .unwrap()
            .predict(q);
        let pb = fit(Form::Bilinear, Scale::Linear, &pts, &b)
            .unwrap()
            .predict(q);
        assert_ne!(pa, pb);
        assert_eq!((ab[0].predict(q), ab[1].predict(q)), (pa, pb));
        assert_eq!((ba[0].predict(q), ba[1].predict(q)), (pb, pa));
        // A failing entry is named by its index.
        let bad = vec![a.clone(), vec![1.0, f64::INFINITY, 3.0, 4.0]];
        let e = fit_many(Form::Bilinear, Scale::Linear, &pts, &bad).unwrap_err();
        assert!(format!("{e:#}").starts_with("entry 1:"), "{e:#}");
    }

    #[test]
    fn lin_t_quad_logv_recovers_its_function_from_two_temperatures_and_three_supplies() {
        let x = |v: f64| (v - LOG_V_OFFSET).ln();
        let y = |t: f64, v: f64| 0.3 + 0.001 * t - 0.2 * x(v) + 0.05 * x(v) * x(v) + 0.0004 * t * x(v) - 0.0002 * t * x(v) * x(v);
        let mut pts = Vec::new();
        let mut vals = Vec::new();
        for &t in &[-40.0, 150.0] {
            for &v in &[1.2, 1.35, 1.5] {
                pts.push(Point { temp_c: t, vdd: v });
                vals.push(y(t, v));
            }
        }
        let f = fit(Form::LinTQuadLogV, Scale::Linear, &pts, &vals).unwrap();
        let p = Point { temp_c: 60.0, vdd: 1.41 };
        assert!((f.predict(p) - y(60.0, 1.41)).abs() < 1e-12 * y(60.0, 1.41).abs().max(1.0));
        assert_eq!("lin_t_quad_logv".parse::<Form>().unwrap(), Form::LinTQuadLogV);
        // two supplies cannot fix a quadratic in the supply
        let pts2: Vec<Point> = pts.iter().copied().filter(|p| p.vdd != 1.35).chain([Point { temp_c: 55.0, vdd: 1.2 }, Point { temp_c: 55.0, vdd: 1.5 }]).collect();
        let vals2: Vec<f64> = pts2.iter().map(|p| y(p.temp_c, p.vdd)).collect();
        assert!(fit(Form::LinTQuadLogV, Scale::Linear, &pts2, &vals2).is_err());
    }
}
