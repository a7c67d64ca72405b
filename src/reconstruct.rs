//! Anchor grids from a subgrid and a parent grid

use anyhow::{Result, bail};

/// Grid indices of a subgrid of `k` points on an axis of `n`: round(i (n - 1) / (k - 1)), or
/// every point of an axis of `k` points or fewer.
pub fn subgrid_indices(n: usize, k: usize) -> Result<Vec<usize>> {
    if n < 2 {
        bail!("an axis of {n} points has no subgrid");
    }
    if k < 2 {
        bail!("a subgrid of {k} points on an axis (it needs at least 2)");
    }
    let k = k.min(n);
    let idx: Vec<usize> = (0..k).map(|i| ((i * (n - 1)) as f64 / (k - 1) as f64).round() as usize).collect();
    Ok(idx)
}

/// A natural cubic spline through (x, y), x strictly increasing; linear outside the knots.
pub struct Spline {
    x: Vec<f64>,
    y: Vec<f64>,
    b: Vec<f64>,
    c: Vec<f64>,
    d: Vec<f64>,
}

impl Spline {
    pub fn new(x: &[f64], y: &[f64]) -> Result<Spline> {
        let n = x.len();
        if n < 2 || y.len() != n {
            bail!("a spline needs at least two knots and one value a knot ({} knots, {} values)", n, y.len());
        }
        if x.windows(2).any(|w| !(w[1] > w[0])) || x.iter().chain(y).any(|v| !v.is_finite()) {
            bail!("spline knots must be finite and strictly increasing, with finite values");
        }
        let h: Vec<f64> = x.windows(2).map(|w| w[1] - w[0]).collect();
        // second-derivative halves c, natural ends, by the tridiagonal (Thomas) solve
        let mut c = vec![0.0; n];
        if n > 2 {
            let m = n - 2;
            let mut diag = vec![0.0; m];
            let mut rhs = vec![0.0; m];
            for i in 0..m {
                diag[i] = 2.0 * (h[i] + h[i + 1]);
                rhs[i] = 3.0 * ((y[i + 2] - y[i + 1]) / h[i + 1] - (y[i + 1] - y[i]) / h[i]);
            }
            for i in 1..m {
                let w = h[i] / diag[i - 1];
                diag[i] -= w * h[i];
                rhs[i] -= w * rhs[i - 1];
            }
            c[m] = rhs[m - 1] / diag[m - 1];
            for i in (0..m - 1).rev() {
                c[i + 1] = (rhs[i] - h[i + 1] * c[i + 2]) / diag[i];
            }
        }
        let mut b = vec![0.0; n - 1];
        let mut d = vec![0.0; n - 1];
        for i in 0..n - 1 {
            b[i] = (y[i + 1] - y[i]) / h[i] - h[i] * (2.0 * c[i] + c[i + 1]) / 3.0;
            d[i] = (c[i + 1] - c[i]) / (3.0 * h[i]);
        }
        Ok(Spline { x: x.to_vec(), y: y.to_vec(), b, c, d })
    }

    pub fn at(&self, xq: f64) -> f64 {
        let n = self.x.len();
        if xq <= self.x[0] {
            return self.y[0] + self.b[0] * (xq - self.x[0]);
        }
        if xq >= self.x[n - 1] {
            let k = n - 2;
            let t = self.x[n - 1] - self.x[k];
            let slope = self.b[k] + 2.0 * self.c[k] * t + 3.0 * self.d[k] * t * t;
            return self.y[n - 1] + slope * (xq - self.x[n - 1]);
        }
        let k = self.x.partition_point(|v| *v <= xq) - 1;
        let t = xq - self.x[k];
        self.y[k] + t * (self.b[k] + t * (self.c[k] + t * self.d[k]))
    }
}

/// Values at every (index_1, index_2) point from values at rows `rows` and columns `cols`,
/// by splines in ln(index_1) and then ln(index_2).
pub fn spline_grid(index_1: &[f64], index_2: &[f64], rows: &[usize], cols: &[usize], sub: &[Vec<f64>]) -> Result<Vec<Vec<f64>>> {
    if index_1.iter().chain(index_2).any(|v| !(*v > 0.0)) {
        bail!("grid axes must be positive for ln(slew) and ln(load)");
    }
    let lx: Vec<f64> = index_1.iter().map(|v| v.ln()).collect();
    let ly: Vec<f64> = index_2.iter().map(|v| v.ln()).collect();
    let kx: Vec<f64> = rows.iter().map(|&i| lx[i]).collect();
    let ky: Vec<f64> = cols.iter().map(|&j| ly[j]).collect();
    // along index_1 for each subgrid column, then along index_2 for every row
    let mut by_col = vec![vec![0.0; cols.len()]; index_1.len()];
    for (c, _) in cols.iter().enumerate() {
        let s = Spline::new(&kx, &sub.iter().map(|r| r[c]).collect::<Vec<_>>())?;
        for (i, x) in lx.iter().enumerate() {
            by_col[i][c] = s.at(*x);
        }
    }
    let mut out = vec![vec![0.0; index_2.len()]; index_1.len()];
    for i in 0..index_1.len() {
        let s = Spline::new(&ky, &by_col[i])?;
        for (j, y) in ly.iter().enumerate() {
            out[i][j] = s.at(*y);
        }
    }
    Ok(out)
}

/// One table of a child anchor, simulated on a subgrid only: the parent's table times the
/// ratio child / parent, measured on the subgrid and interpolated over the grid by splines in
/// ln(slew) and ln(load). The ratio is far smoother than the table, because both corners share
/// the regions where the load or the input ramp sets the value.
///
/// `parent` on the whole grid, `child` valid at every point of
/// rows x cols (others are ignored), `shift[i]` added to both before the ratio (the delay
/// shift at index_1[i], or 0 for a transition). Simulated points keep their own values.
pub fn child_table(
    index_1: &[f64],
    index_2: &[f64],
    rows: &[usize],
    cols: &[usize],
    parent: &[Vec<f64>],
    child: &[Vec<f64>],
    shift: &[f64],
) -> Result<Vec<Vec<f64>>> {
    let mut ratio = vec![vec![0.0; cols.len()]; rows.len()];
    for (r, &i) in rows.iter().enumerate() {
        for (c, &j) in cols.iter().enumerate() {
            let (p, ch) = (parent[i][j] + shift[i], child[i][j] + shift[i]);
            if !p.is_finite() || !ch.is_finite() {
                bail!("no value at slew {} ns, load {} pF", index_1[i], index_2[j]);
            }
            if !(p > 0.0) || !(ch > 0.0) {
                bail!(
                    "shifted value not positive at slew {} ns, load {} pF (parent {p}, child {ch}), so the ratio is undefined",
                    index_1[i],
                    index_2[j]
                );
            }
            ratio[r][c] = ch / p;
        }
    }
    let q = spline_grid(index_1, index_2, rows, cols, &ratio)?;
    let mut out = vec![vec![0.0; index_2.len()]; index_1.len()];
    for i in 0..index_1.len() {
        for j in 0..index_2.len() {
            let p = parent[i][j];
            if !p.is_finite() {
                bail!("parent has no value at slew {} ns, load {} pF", index_1[i], index_2[j]);
            }
            out[i][j] = (p + shift[i]) * q[i][j] - shift[i];
        }
    }
    for &i in rows {
        for &j in cols {
            out[i][j] = child[i][j];
        }
    }
    Ok(out)
}

/// Delay shift (ns) at each input slew: the ramp's time from its start to the delay threshold.
/// A delay can be near zero or negative at slow ramps, where a ratio of delays means nothing;
/// the shifted delay runs from the start of the input edge to the output's crossing and stays
/// positive.
pub fn delay_shift(index_1: &[f64], input_threshold_pct: f64, slew_lower_pct: f64, slew_upper_pct: f64) -> Result<Vec<f64>> {
    let span = slew_upper_pct - slew_lower_pct;
    if !(span > 0.0) || !(0.0..=100.0).contains(&input_threshold_pct) {
        bail!("thresholds: slew {slew_lower_pct} to {slew_upper_pct} %, delay {input_threshold_pct} %");
    }
    Ok(index_1.iter().map(|s| s * input_threshold_pct / span).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn subgrid_keeps_both_ends_and_spreads_evenly() {
        eprintln!("subgrid: ends kept, even spread, sizes refused");
        assert_eq!(subgrid_indices(16, 4).unwrap(), vec![0, 5, 10, 15]);
        assert_eq!(subgrid_indices(11, 4).unwrap(), vec![0, 3, 7, 10]);
        assert_eq!(subgrid_indices(5, 5).unwrap(), vec![0, 1, 2, 3, 4]);
        assert_eq!(subgrid_indices(18, 2).unwrap(), vec![0, 17]);
        assert_eq!(subgrid_indices(5, 6).unwrap(), vec![0, 1, 2, 3, 4]);
        assert!(subgrid_indices(5, 1).is_err());
        assert!(subgrid_indices(1, 1).is_err());
    }

    #[test]
    fn spline_is_exact_on_a_cubic_inside_and_linear_outside() {
        eprintln!("spline: knots, a parabola between knots, linear beyond the last knot");
        let x = [0.0, 1.0, 2.5, 3.0, 4.0];
        let y: Vec<f64> = x.iter().map(|v| 2.0 * v + 1.0).collect();
        let s = Spline::new(&x, &y).unwrap();
        for (xi, yi) in x.iter().zip(&y) {
            assert!((s.at(*xi) - yi).abs() < 1e-12);
        }
        // a straight line is reproduced everywhere, also outside
        for xq in [-1.0, 0.3, 2.7, 3.9, 5.5] {
            assert!((s.at(xq) - (2.0 * xq + 1.0)).abs() < 1e-12, "{xq}");
        }
        // a parabola: close between dense knots, exact at them
        let x: Vec<f64> = (0..21).map(|i| i as f64 * 0.1).collect();
        let y: Vec<f64> = x.iter().map(|v| v * v).collect();
        let s = Spline::new(&x, &y).unwrap();
        assert!((s.at(1.05) - 1.05f64 * 1.05).abs() < 1e-4);
        assert!((s.at(1.95) - 1.95f64 * 1.95).abs() < 2e-3);
        // two knots: a straight line
        let s = Spline::new(&[1.0, 3.0], &[2.0, 6.0]).unwrap();
        assert!((s.at(2.0) - 4.0).abs() < 1e-12 && (s.at(4.0) - 8.0).abs() < 1e-12);
        assert!(Spline::new(&[1.0, 1.0], &[0.0, 1.0]).is_err());
        assert!(Spline::new(&[1.0, 2.0], &[0.0, f64::NAN]).is_err());
        assert!(Spline::new(&[1.0], &[0.0]).is_err());
    }

    fn axes() -> (Vec<f64>, Vec<f64>) {
        (vec![0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5], vec![0.001, 0.003, 0.01, 0.03, 0.1, 0.3])
    }

    #[test]
    fn a_product_ratio_is_recovered_off_the_subgrid_in_both_axes_and_the_last_interval() {
        eprintln!("child table: parent times a ratio smooth in ln(slew) and ln(load)");
        let (i1, i2) = axes();
        // a table whose corners all differ
        let parent: Vec<Vec<f64>> = i1.iter().map(|s| i2.iter().map(|c| 0.01 + 0.3 * s + 4.0 * c + 2.0 * s * c).collect()).collect();
        let q = |s: f64, c: f64| 1.3 + 0.05 * s.ln() - 0.02 * c.ln();
        let child: Vec<Vec<f64>> = (0..i1.len()).map(|i| (0..i2.len()).map(|j| parent[i][j] * q(i1[i], i2[j])).collect()).collect();
        let rows = subgrid_indices(i1.len(), 4).unwrap();
        let cols = subgrid_indices(i2.len(), 3).unwrap();
        let zero = vec![0.0; i1.len()];
        let t = child_table(&i1, &i2, &rows, &cols, &parent, &child, &zero).unwrap();
        // off the subgrid in both axes, and in the last interval of each
        for (i, j) in [(1, 1), (4, 4), (6, 4), (4, 5), (6, 5)] {
            assert!(!rows.contains(&i) || !cols.contains(&j));
            assert!((t[i][j] - child[i][j]).abs() < 1e-9 * child[i][j].abs(), "({i},{j}) {} {}", t[i][j], child[i][j]);
        }
        // a ratio curved in ln(slew) is close, not exact
        let q2 = |s: f64, _c: f64| 1.0 + 0.02 * s.ln() * s.ln();
        let child2: Vec<Vec<f64>> = (0..i1.len()).map(|i| (0..i2.len()).map(|j| parent[i][j] * q2(i1[i], i2[j])).collect()).collect();
        let t2 = child_table(&i1, &i2, &rows, &cols, &parent, &child2, &zero).unwrap();
        for i in 0..i1.len() {
            for j in 0..i2.len() {
                assert!((t2[i][j] / child2[i][j] - 1.0).abs() < 0.05, "({i},{j})");
            }
        }
    }

    #[test]
    fn a_negative_delay_is_reconstructed_through_the_shift() {
        eprintln!("child table: delays below zero at slow ramps, shifted by the ramp's time to threshold");
        let (i1, i2) = axes();
        let shift = delay_shift(&i1, 50.0, 20.0, 80.0).unwrap();
        assert!((shift[7] - 2.5 * 50.0 / 60.0).abs() < 1e-12);
        // delay = shifted time - shift, negative at the slowest ramp and smallest load
        let parent: Vec<Vec<f64>> =
            (0..i1.len()).map(|i| i2.iter().map(|c| 0.75 * shift[i] + 0.02 + 3.0 * c - shift[i]).collect()).collect();
        assert!(parent[7][0] < 0.0);
        let child: Vec<Vec<f64>> =
            (0..i1.len()).map(|i| (0..i2.len()).map(|j| (parent[i][j] + shift[i]) * 1.25 - shift[i]).collect()).collect();
        let rows = subgrid_indices(i1.len(), 3).unwrap();
        let cols = subgrid_indices(i2.len(), 3).unwrap();
        let t = child_table(&i1, &i2, &rows, &cols, &parent, &child, &shift).unwrap();
        for i in 0..i1.len() {
            for j in 0..i2.len() {
                assert!((t[i][j] - child[i][j]).abs() < 1e-9, "({i},{j})");
            }
        }
        // without the shift the ratio is refused where the delay is not positive
        let zero = vec![0.0; i1.len()];
        let e = child_table(&i1, &i2, &rows, &cols, &parent, &child, &zero).unwrap_err();
        assert!(format!("{e}").contains("not positive"), "{e}");
    }

    #[test]
    fn a_missing_value_fails() {
        eprintln!("child table: a missing subgrid value or parent value fails");
        let (i1, i2) = axes();
        let parent: Vec<Vec<f64>> = i1.iter().map(|s| i2.iter().map(|c| 0.1 + s + c).collect()).collect();
        let mut child = parent.clone();
        let rows = subgrid_indices(i1.len(), 3).unwrap();
        let cols = subgrid_indices(i2.len(), 3).unwrap();
        let zero = vec![0.0; i1.len()];
        child[rows[1]][cols[1]] = f64::NAN;
        assert!(child_table(&i1, &i2, &rows, &cols, &parent, &child, &zero).is_err());
        let mut p2 = parent.clone();
        p2[1][1] = f64::NAN;
        assert!(child_table(&i1, &i2, &rows, &cols, &p2, &parent, &zero).is_err());
        assert!(delay_shift(&i1, 50.0, 80.0, 20.0).is_err());
    }
}
