//! Sample points of held-out corners

use anyhow::{Result, bail};

pub const GRID_CORNER: &str = "grid corner";
pub const CENTRE: &str = "centre";
pub const LAST_SLEW_INTERVAL: &str = "last slew interval";
pub const LAST_LOAD_INTERVAL: &str = "last load interval";
pub const LARGEST: &str = "largest interpolation error";
pub const CAPACITANCE: &str = "capacitance point";
pub const CELL_CENTRE: &str = "cell centre";

/// A point (slew ns, load pF) at which a held-out corner is simulated, and why it was chosen.
#[derive(Debug, Clone, PartialEq)]
pub struct SamplePoint {
    pub slew_ns: f64,
    pub load_pf: f64,
    pub why: &'static str,
}

fn middle_interval(axis: &[f64]) -> f64 {
    let m = (axis.len() - 1) / 2;
    0.5 * (axis[m] + axis[m + 1])
}

fn last_interval(axis: &[f64]) -> f64 {
    let n = axis.len();
    0.5 * (axis[n - 2] + axis[n - 1])
}

/// The ten sample points of every arc of a cell, then its capacitance point: the four grid
/// corners; the centre of the middle cell; the middle of the last slew interval and of the last
/// load interval, each at the middle interval of the other axis; and the three midpoints of
/// largest interpolation error from spec/grids.toml, or on the kit's grid the centres of its
/// first, middle and last diagonal cells.
pub fn points(
    index_1: &[f64],
    index_2: &[f64],
    largest: &[(f64, f64)],
    kit_1: &[f64],
    kit_2: &[f64],
    capacitance: (f64, f64),
) -> Result<Vec<SamplePoint>> {
    if index_1.len() < 2 || index_2.len() < 2 {
        bail!("a grid of {} by {} points has no interval to sample", index_1.len(), index_2.len());
    }
    let (n1, n2) = (index_1.len(), index_2.len());
    let mut v = Vec::new();
    for (a, b) in [(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1)] {
        v.push(SamplePoint { slew_ns: index_1[a], load_pf: index_2[b], why: GRID_CORNER });
    }
    v.push(SamplePoint { slew_ns: middle_interval(index_1), load_pf: middle_interval(index_2), why: CENTRE });
    v.push(SamplePoint { slew_ns: last_interval(index_1), load_pf: middle_interval(index_2), why: LAST_SLEW_INTERVAL });
    v.push(SamplePoint { slew_ns: middle_interval(index_1), load_pf: last_interval(index_2), why: LAST_LOAD_INTERVAL });
    let chosen: Vec<(f64, f64)> = if largest.is_empty() {
        if kit_1.len() < 2 || kit_2.len() < 2 {
            bail!("the kit's grid of {} by {} points has no cell centre", kit_1.len(), kit_2.len());
        }
        let centre = |i: usize, j: usize| (0.5 * (kit_1[i] + kit_1[i + 1]), 0.5 * (kit_2[j] + kit_2[j + 1]));
        let (m1, m2) = (kit_1.len() - 2, kit_2.len() - 2);
        vec![centre(0, 0), centre(m1 / 2, m2 / 2), centre(m1, m2)]
    } else {
        largest.to_vec()
    };
    if chosen.len() != 3 {
        bail!("{} points of largest interpolation error, where three are sampled (run vicorner grid)", chosen.len());
    }
    for (slew, load) in chosen {
        let inside = slew >= index_1[0] && slew <= index_1[n1 - 1] && load >= index_2[0] && load <= index_2[n2 - 1];
        if !inside || !slew.is_finite() || !load.is_finite() {
            bail!("point of largest interpolation error ({slew} ns, {load} pF) lies outside the grid");
        }
        v.push(SamplePoint { slew_ns: slew, load_pf: load, why: LARGEST });
    }
    v.push(SamplePoint { slew_ns: capacitance.0, load_pf: capacitance.1, why: CAPACITANCE });
    Ok(v)
}

/// The centre of every cell of a grid (the midpoint of an interval on each axis).
pub fn cell_centres(index_1: &[f64], index_2: &[f64]) -> Vec<SamplePoint> {
    let mut v = Vec::new();
    for a in index_1.windows(2) {
        for b in index_2.windows(2) {
            v.push(SamplePoint { slew_ns: 0.5 * (a[0] + a[1]), load_pf: 0.5 * (b[0] + b[1]), why: CELL_CENTRE });
        }
    }
    v
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ten_points_and_the_capacitance_point() {
        eprintln!("sample: corners, centre, last intervals, largest, capacitance");
        let i1 = [0.02, 0.05, 0.1, 0.3, 1.0];
        let i2 = [0.001, 0.01, 0.1, 0.4];
        let largest = [(0.07, 0.002), (0.5, 0.05), (0.9, 0.3)];
        let v = points(&i1, &i2, &largest, &[], &[], (0.1, 0.001)).unwrap();
        assert_eq!(v.len(), 11);
        assert_eq!(v.iter().filter(|p| p.why == GRID_CORNER).count(), 4);
        assert!(v.contains(&SamplePoint { slew_ns: 1.0, load_pf: 0.4, why: GRID_CORNER }));
        let near = |p: &SamplePoint, s: f64, l: f64, why: &str| (p.slew_ns - s).abs() < 1e-12 && (p.load_pf - l).abs() < 1e-12 && p.why == why;
        assert!(near(&v[4], 0.2, 0.055, CENTRE), "{:?}", v[4]);
        assert!(near(&v[5], 0.65, 0.055, LAST_SLEW_INTERVAL), "{:?}", v[5]);
        assert!(near(&v[6], 0.2, 0.25, LAST_LOAD_INTERVAL), "{:?}", v[6]);
        assert_eq!((v[9].slew_ns, v[9].load_pf, v[9].why), (0.9, 0.3, LARGEST));
        assert_eq!(v[10], SamplePoint { slew_ns: 0.1, load_pf: 0.001, why: CAPACITANCE });
    }

    #[test]
    fn kit_grid_cell_centres_stand_in_for_the_largest() {
        eprintln!("sample: no grid file, the kit grid's first, middle and last cell centres");
        let k1 = [0.02, 0.1, 0.5, 2.5];
        let k2 = [0.001, 0.01, 0.1];
        let v = points(&k1, &k2, &[], &k1, &k2, (0.1, 0.001)).unwrap();
        let l: Vec<(f64, f64)> = v.iter().filter(|p| p.why == LARGEST).map(|p| (p.slew_ns, p.load_pf)).collect();
        for (got, want) in l.iter().zip([(0.06, 0.0055), (0.3, 0.0055), (1.5, 0.055)]) {
            assert!((got.0 - want.0).abs() < 1e-12 && (got.1 - want.1).abs() < 1e-12, "{got:?} {want:?}");
        }
        assert_eq!(l.len(), 3);
    }

    #[test]
    fn every_cell_has_its_centre() {
        eprintln!("sample: cell centres of a 3 by 4 grid");
        let v = cell_centres(&[0.1, 0.3, 1.1], &[0.001, 0.003, 0.011, 0.1]);
        assert_eq!(v.len(), 6);
        assert!((v[0].slew_ns - 0.2).abs() < 1e-12 && (v[0].load_pf - 0.002).abs() < 1e-12);
        assert!((v[5].slew_ns - 0.7).abs() < 1e-12 && (v[5].load_pf - 0.0555).abs() < 1e-12);
        assert!(cell_centres(&[0.1], &[0.001, 0.01]).is_empty());
    }

    #[test]
    fn a_wrong_largest_list_fails() {
        eprintln!("sample: two largest points, a point outside the grid, a one-point axis");
        let i1 = [0.02, 0.05, 0.1];
        let i2 = [0.001, 0.01];
        assert!(points(&i1, &i2, &[(0.03, 0.002), (0.06, 0.005)], &[], &[], (0.05, 0.001)).is_err());
        assert!(points(&i1, &i2, &[(0.03, 0.002), (0.06, 0.005), (0.2, 0.005)], &[], &[], (0.05, 0.001)).is_err());
        assert!(points(&i1, &[0.001], &[(0.03, 0.001); 3], &[], &[], (0.05, 0.001)).is_err());
    }
}
