use std::path::Path;

use anyhow::{anyhow, bail, Result};
use plotters::prelude::*;

use crate::output::write_file;

const COLOURS: [RGBColor; 3] = [RGBColor(0, 90, 170), RGBColor(200, 60, 30), RGBColor(40, 140, 60)];

/// Draws curves against one x axis as an SVG file: x in the given unit, y in fF.
pub fn curves_svg(path: &Path, title: &str, x_label: &str, x: &[f64], curves: &[(&str, Vec<f64>)]) -> Result<()> {
    if x.len() < 2 || curves.is_empty() || curves.iter().any(|(_, values)| values.len() != x.len()) {
        bail!("{}: a plot needs two or more points and one value each", path.display());
    }
    let values: Vec<f64> = curves.iter().flat_map(|(_, values)| values.iter().map(|value| value * 1e15)).collect();
    if values.iter().chain(x).any(|value| !value.is_finite()) {
        bail!("{}: a curve holds a value that is not a number", path.display());
    }
    let (least, greatest) = values.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(*value), high.max(*value)));
    let margin = 0.05 * (greatest - least).max(0.1);
    let failed = |error: &dyn std::fmt::Display| anyhow!("cannot draw {}: {error}", path.display());

    let mut svg = String::new();
    {
    let root = SVGBackend::with_string(&mut svg, (720, 440)).into_drawing_area();
        root.fill(&WHITE).map_err(|error| failed(&error))?;
        let mut chart = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 16))
            .margin(12)
            .x_label_area_size(40)
            .y_label_area_size(56)
            .build_cartesian_2d(x[0]..x[x.len() - 1], least - margin..greatest + margin)
            .map_err(|error| failed(&error))?;
        chart.configure_mesh().x_desc(x_label).y_desc("C (fF)").draw().map_err(|error| failed(&error))?;
        for ((name, values), colour) in curves.iter().zip(COLOURS.iter().cycle()) {
            let points: Vec<(f64, f64)> = x.iter().zip(values).map(|(x, y)| (*x, y * 1e15)).collect();
            chart
                .draw_series(LineSeries::new(points, colour.stroke_width(2)))
                .map_err(|error| failed(&error))?
                .label(*name)
                .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], colour.stroke_width(2)));
        }
        chart.configure_series_labels().background_style(WHITE.mix(0.8)).border_style(BLACK).draw().map_err(|error| failed(&error))?;
        root.present().map_err(|error| failed(&error))?;
    }
    write_file(path, svg)
}

/// Draws counts per labelled bin as a bar chart in an SVG file.
pub fn histogram_svg(path: &Path, title: &str, x_label: &str, labels: &[String], counts: &[usize]) -> Result<()> {
    if labels.is_empty() || labels.len() != counts.len() {
        bail!("{}: a histogram needs one count a bin", path.display());
    }
    let failed = |error: &dyn std::fmt::Display| anyhow!("cannot draw {}: {error}", path.display());
    let greatest = counts.iter().copied().max().unwrap_or(0).max(1) as u32;
    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, (720, 440)).into_drawing_area();
        root.fill(&WHITE).map_err(|error| failed(&error))?;
        let mut chart = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 16))
            .margin(12)
            .x_label_area_size(60)
            .y_label_area_size(48)
            .build_cartesian_2d((0..labels.len()).into_segmented(), 0u32..greatest + 1)
            .map_err(|error| failed(&error))?;
        chart
            .configure_mesh()
            .disable_x_mesh()
            .x_labels(labels.len())
            .x_label_formatter(&|value| match value {
                SegmentValue::CenterOf(index) => labels.get(*index).cloned().unwrap_or_default(),
                _ => String::new(),
            })
            .x_desc(x_label)
            .y_desc("count")
            .draw()
            .map_err(|error| failed(&error))?;
        // one bar a bin, in bin order: plotters' Histogram sums its data in a hash map and
        // writes the bars in a different order on each run
        let bars = counts.iter().enumerate().map(|(index, count)| {
            let mut bar = Rectangle::new([(SegmentValue::Exact(index), 0), (SegmentValue::Exact(index + 1), *count as u32)], COLOURS[0].filled());
            bar.set_margin(0, 0, 4, 4);
            bar
        });
        chart.draw_series(bars).map_err(|error| failed(&error))?;
        root.present().map_err(|error| failed(&error))?;
    }
    write_file(path, svg)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_histogram_is_written_and_a_count_short_fails() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("error.svg");
        let labels = vec!["< -5".to_string(), "[-5, 0)".to_string(), ">= 0".to_string()];
        histogram_svg(&path, "shipped error", "percent", &labels, &[1, 4, 2]).unwrap();
        // drawn twice, the same bytes, with the bars in bin order
        let first = std::fs::read(&path).unwrap();
        histogram_svg(&path, "shipped error", "percent", &labels, &[1, 4, 2]).unwrap();
        assert_eq!(std::fs::read(&path).unwrap(), first);
        let text = std::fs::read_to_string(&path).unwrap();
        let heights: Vec<u32> = text
            .lines()
            .filter(|line| line.starts_with("<rect") && line.contains("fill=\"#005AAA\""))
            .map(|line| line.split("height=\"").nth(1).and_then(|rest| rest.split('"').next()).unwrap().parse().unwrap())
            .collect();
        assert_eq!(heights.len(), 3);
        assert!(heights[1] > heights[2] && heights[2] > heights[0], "{heights:?}");
        assert!(text.starts_with("<svg") && text.contains("shipped error") && text.contains("[-5, 0)"));
        assert!(histogram_svg(&path, "t", "x", &labels, &[1, 2]).is_err());
    }

    #[test]
    fn a_plot_is_written_with_its_legend() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("cv.svg");
        let x = [0.0, 0.6, 1.2];
        curves_svg(&path, "inv A", "bias (V)", &x, &[("free", vec![3e-15, 9e-15, 3e-15]), ("clamped_rise", vec![3e-15, 3.2e-15, 2.9e-15])]).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("<svg") && text.contains("clamped_rise") && text.contains("inv A"));
    }

    #[test]
    fn bad_curves_are_refused() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("bad.svg");
        assert!(curves_svg(&path, "t", "x", &[0.0, 1.0], &[("a", vec![1e-15])]).is_err());
        assert!(curves_svg(&path, "t", "x", &[0.0, 1.0], &[("a", vec![1e-15, f64::NAN])]).is_err());
        assert!(curves_svg(&path, "t", "x", &[0.0], &[("a", vec![1e-15])]).is_err());
    }
}
