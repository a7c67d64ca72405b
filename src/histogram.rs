//! Error histograms

use anyhow::{Result, anyhow, bail};
use plotters::prelude::*;
use std::path::Path;

/// Counts of values in bins of one width whose edges are multiples of the width. A bin is
/// [low, low + width): a value on an edge counts in the bin that starts there.
#[derive(Debug, Clone, PartialEq)]
pub struct Bins {
    pub width: f64,
    /// Index of the first bin: its low edge is first * width.
    pub first: i64,
    pub counts: Vec<usize>,
}

impl Bins {
    pub fn low(&self, k: usize) -> f64 {
        (self.first + k as i64) as f64 * self.width
    }

    /// The count of the bin whose low edge is `low`, 0 outside the bins.
    pub fn count_from(&self, low: f64) -> usize {
        let k = bin_index(low, self.width) - self.first;
        usize::try_from(k).ok().and_then(|k| self.counts.get(k)).copied().unwrap_or(0)
    }

    pub fn total(&self) -> usize {
        self.counts.iter().sum()
    }
}

/// The index of the bin holding `value`: floor(value / width). The width is a power of two, so
/// the quotient is exact and a value on an edge never falls into the bin below.
pub fn bin_index(value: f64, width: f64) -> i64 {
    (value / width).floor() as i64
}

/// Bins of `width` over every value; a width that is not a power of two (0.5, 0.25) or a value
/// that is not finite is an error.
pub fn bins(values: &[f64], width: f64) -> Result<Bins> {
    if !(width > 0.0 && width.is_finite()) || width.log2().fract() != 0.0 {
        bail!("bin width {width} is not a power of two");
    }
    if let Some(v) = values.iter().find(|v| !v.is_finite()) {
        bail!("cannot bin {v}");
    }
    let Some((low, high)) = values.iter().map(|v| bin_index(*v, width)).fold(None, |r: Option<(i64, i64)>, k| Some(r.map_or((k, k), |(a, b)| (a.min(k), b.max(k))))) else {
        bail!("no value to bin");
    };
    let mut counts = vec![0; (high - low + 1) as usize];
    for v in values {
        counts[(bin_index(*v, width) - low) as usize] += 1;
    }
    Ok(Bins { width, first: low, counts })
}

/// The median: the middle value, or the mean of the two middle values for an even count.
pub fn median(values: &[f64]) -> Option<f64> {
    let mut v = values.to_vec();
    v.sort_by(|a, b| a.total_cmp(b));
    let n = v.len();
    match n {
        0 => None,
        _ if n % 2 == 1 => Some(v[n / 2]),
        _ => Some(0.5 * (v[n / 2 - 1] + v[n / 2])),
    }
}

const WIDTH: u32 = 640;
const HEIGHT: u32 = 360;

fn drawing<E: std::fmt::Debug>(e: E) -> anyhow::Error {
    anyhow!("plot: {e:?}")
}

/// The outline of the bins as one polygon along the zero line, so that hundreds of bins stay a
/// few kB of SVG. Runs of equal counts share one step.
fn outline(b: &Bins) -> Vec<(f64, f64)> {
    let mut points = vec![(b.low(0), 0.0)];
    for (k, &c) in b.counts.iter().enumerate() {
        if k > 0 && c == b.counts[k - 1] {
            continue;
        }
        points.push((b.low(k), c as f64));
        let end = b.counts[k..].iter().take_while(|&&n| n == c).count();
        points.push((b.low(k + end), c as f64));
    }
    points.push((b.low(b.counts.len()), 0.0));
    points
}

/// A tick label with no trailing zeros (12.5, -40, 0.25).
fn tick(x: f64) -> String {
    let s = format!("{x:.3}");
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s == "-0" { "0".to_string() } else { s.to_string() }
}

/// The SVG text of one histogram: entries against the value in %, a gray line at zero.
pub fn svg(title: &str, x_desc: &str, b: &Bins) -> Result<String> {
    let tallest = b.counts.iter().copied().max().unwrap_or(0).max(1) as f64;

    // keep zero on the axis and a bin of margin each side
    let low = b.low(0).min(0.0) - b.width;
    let high = b.low(b.counts.len()).max(0.0) + b.width;
    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, (WIDTH, HEIGHT)).into_drawing_area();
        root.fill(&WHITE).map_err(drawing)?;
        let mut chart = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 17))
            .margin(10)
            .x_label_area_size(42)
            .y_label_area_size(56)
            .build_cartesian_2d(low..high, 0.0..tallest * 1.05)
            .map_err(drawing)?;
        chart
            .configure_mesh()
            .x_desc(x_desc)
            .y_desc("entries")
            .x_labels(9)
            .y_labels(6)
            .x_label_formatter(&|x| tick(*x))
            .y_label_formatter(&|y| format!("{y:.0}"))
            .max_light_lines(0)
            .bold_line_style(BLACK.mix(0.12))
            .draw()
            .map_err(drawing)?;
        chart.draw_series(std::iter::once(Polygon::new(outline(b), BLUE.mix(0.7).filled()))).map_err(drawing)?;
        chart.draw_series(std::iter::once(PathElement::new(vec![(0.0, 0.0), (0.0, tallest * 1.05)], BLACK.mix(0.5)))).map_err(drawing)?;
        root.present().map_err(drawing)?;
    }
    Ok(text)
}

/// Writes svg() to `path`.
pub fn write_svg(path: &Path, title: &str, x_desc: &str, b: &Bins) -> Result<()> {
    let text = svg(title, x_desc, b)?;
    std::fs::write(path, text).map_err(|e| anyhow!("cannot write {}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn histogram_bins_take_an_edge_into_the_bin_above() {
        println!("histogram: edges at multiples of 0.5, values on them and between");
        // -1.0 and -0.75 in [-1.0, -0.5); 0.0 and 0.49 in [0.0, 0.5); 0.5 in [0.5, 1.0); 2.0 in [2.0, 2.5)
        let b = bins(&[0.5, -1.0, 0.0, 0.49, -0.75, 2.0], 0.5).unwrap();
        assert_eq!((b.first, b.counts.clone()), (-2, vec![2, 0, 2, 1, 0, 0, 1]));
        assert_eq!([b.count_from(-1.0), b.count_from(-0.5), b.count_from(0.0), b.count_from(0.5), b.count_from(2.0), b.count_from(9.0)], [2, 0, 2, 1, 1, 0]);
        assert_eq!(b.total(), 6);

        println!("histogram: a width of 0.25 keeps an edge exact where 0.1 would not");
        assert_eq!(bin_index(0.75, 0.25), 3);
        assert_eq!(bin_index(-0.25, 0.25), -1);
        assert_eq!(bin_index(-0.2500001, 0.25), -2);
        for (width, says) in [(0.1, "not a power of two"), (0.0, "not a power of two"), (f64::NAN, "not a power of two")] {
            let e = bins(&[1.0], width).unwrap_err().to_string();
            assert!(e.contains(says), "{width}: {e}");
        }
        assert!(bins(&[1.0, f64::NAN], 0.5).unwrap_err().to_string().contains("cannot bin NaN"));
        assert!(bins(&[], 0.5).is_err());
    }

    #[test]
    fn histogram_median_of_odd_and_even_counts() {
        println!("histogram: median of 3 and of 4 unequal values, in any order");
        assert_eq!(median(&[3.0, -1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[2.0, -1.0, 3.0]), Some(2.0));
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(&[]), None);
    }

    #[test]
    fn histogram_outline_and_svg() {
        println!("histogram: outline steps, runs of equal counts merged");
        let b = Bins { width: 0.5, first: -1, counts: vec![2, 2, 0, 1] };
        assert_eq!(outline(&b), vec![(-0.5, 0.0), (-0.5, 2.0), (0.5, 2.0), (0.5, 0.0), (1.0, 0.0), (1.0, 1.0), (1.5, 1.0), (1.5, 0.0)]);

        println!("histogram: 400 bins stay a few kB of SVG");
        let values: Vec<f64> = (0..4000).map(|k| ((k * 37) % 400) as f64 * 0.5 - 100.0 + (k % 3) as f64 * 0.1).collect();
        let b = bins(&values, 0.5).unwrap();
        let text = svg("typ_1p20V_25C cell_rise: 4000 entries", "signed error (%)", &b).unwrap();
        assert!(text.starts_with("<svg") && text.trim_end().ends_with("</svg>"));
        assert!(text.contains("typ_1p20V_25C cell_rise: 4000 entries") && text.contains("signed error (%)") && text.contains("entries"));
        assert!(text.len() < 16_000, "{} bytes", text.len());
    }
}
