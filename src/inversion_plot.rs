//! Delay against temperature plot

use anyhow::{Context, Result, anyhow};
use plotters::prelude::*;
use std::path::Path;

/// One arc's curve: delay (ps) at each temperature (C), and its least.
#[derive(Debug, Clone)]
pub struct Panel {
    pub title: String,
    pub points_ps: Vec<(f64, f64)>,
    pub least: (f64, f64),
}

const COLUMNS: usize = 3;
const PANEL_WIDTH: u32 = 420;
const PANEL_HEIGHT: u32 = 320;
const CAPTION_HEIGHT: u32 = 50;

fn drawing<E: std::fmt::Debug>(e: E) -> anyhow::Error {
    anyhow!("plot: {e:?}")
}

/// The SVG text of `panels`, three a row, each with its own delay axis, under `caption`.
pub fn svg(caption: &str, panels: &[Panel], low_c: f64, high_c: f64) -> Result<String> {
    let rows = panels.len().div_ceil(COLUMNS).max(1);
    let size = (PANEL_WIDTH * COLUMNS as u32, CAPTION_HEIGHT + PANEL_HEIGHT * rows as u32);
    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, size).into_drawing_area();
        root.fill(&WHITE).map_err(drawing)?;
        let body = root.titled(caption, ("sans-serif", 20)).map_err(drawing)?;
        let areas = body.split_evenly((rows, COLUMNS));
        for (area, panel) in areas.iter().zip(panels) {
            let (low, high) = panel
                .points_ps
                .iter()
                .map(|p| p.1)
                .fold(None, |r: Option<(f64, f64)>, y| Some(r.map_or((y, y), |(a, b)| (a.min(y), b.max(y)))))
                .with_context(|| format!("plot: {} has no point", panel.title))?;
            // pad the axis, and widen a flat curve's
            let pad = ((high - low) * 0.08).max(high.abs() * 0.002).max(1e-3);
            let mut chart = ChartBuilder::on(area)
                .caption(&panel.title, ("sans-serif", 15))
                .margin(8)
                .x_label_area_size(44)
                .y_label_area_size(52)
                .build_cartesian_2d(low_c..high_c, (low - pad)..(high + pad))
                .map_err(drawing)?;
            chart
                .configure_mesh()
                .x_desc("temperature (C)")
                .x_label_formatter(&|t| format!("{t:.0}"))
                .y_label_formatter(&|y| format!("{y:.1}"))
                .y_desc("delay (ps)")
                .max_light_lines(0)
                .bold_line_style(BLACK.mix(0.15))
                .draw()
                .map_err(drawing)?;
            chart.draw_series(LineSeries::new(panel.points_ps.iter().copied(), BLUE.stroke_width(2))).map_err(drawing)?;
            chart.draw_series(std::iter::once(Circle::new(panel.least, 4, RED.filled()))).map_err(drawing)?;
        }
        root.present().map_err(drawing)?;
    }
    Ok(text)
}

/// Writes svg() to `path`.
pub fn write_svg(path: &Path, caption: &str, panels: &[Panel], low_c: f64, high_c: f64) -> Result<()> {
    let text = svg(caption, panels, low_c, high_c)?;
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn panel(title: &str, least_c: f64) -> Panel {
        let points_ps = (-40..=150).map(|t| (t as f64, 50.0 + 1e-3 * (t as f64 - least_c).powi(2))).collect();
        Panel { title: title.into(), points_ps, least: (least_c, 50.0) }
    }

    #[test]
    fn panels_and_titles_are_drawn() {
        println!("plot: four panels on two rows, a flat one, and a panel without points");
        let panels = vec![panel("tt 1.2 V sg13g2_xor2_1 A->X when B cell_rise", 60.0), panel("b", -40.0), panel("c", 150.0), panel("d", 20.0)];
        let text = svg("Delay against temperature", &panels, -40.0, 150.0).unwrap();
        assert!(text.starts_with("<svg") && text.trim_end().ends_with("</svg>"));
        assert!(text.contains("A-&gt;X when B cell_rise"), "the title is missing or not escaped");
        assert!(text.contains("Delay against temperature") && text.contains("temperature (C)"));
        assert!(text.contains(&format!("height=\"{}\"", CAPTION_HEIGHT + 2 * PANEL_HEIGHT)));
        let flat = Panel { title: "flat".into(), points_ps: vec![(-40.0, 30.0), (150.0, 30.0)], least: (-40.0, 30.0) };
        assert!(svg("x", &[flat], -40.0, 150.0).is_ok());
        let empty = Panel { title: "empty".into(), points_ps: vec![], least: (0.0, 0.0) };
        let e = format!("{:#}", svg("x", &[empty], -40.0, 150.0).unwrap_err());
        assert!(e.contains("empty has no point"), "{e}");
    }
}
