use anyhow::{anyhow, bail, ensure, Context, Result};
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};
use plotters::style::{register_font, FontStyle};
use std::path::Path;
use std::sync::OnceLock;

pub const FONT: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";
const FONT_PACKAGE: &str = "fonts-dejavu-core";
const FAMILY: &str = "sans-serif";
const PANEL_SIZE: (u32, u32) = (1000, 320); // px

pub struct Panel {
    pub title: String,
    pub values: Vec<f64>,
}

/// A vertical line across every panel.
#[derive(Clone, Debug, PartialEq)]
pub struct Marker {
    pub at: f64,
    pub label: String,
    pub emphasised: bool,
}

impl Marker {
    /// Lines at -limit and +limit.
    pub fn both_signs(limit: f64, name: &str, emphasised: bool) -> Vec<Marker> {
        [-limit, limit]
            .into_iter()
            .map(|at| Marker {
                at,
                label: format!("{name} {}%", crate::conditions::format_number(limit)),
                emphasised,
            })
            .collect()
    }
}

// BINS

/// Counts in bins of equal width whose edges are multiples of the width, from the first edge
/// at or below `low` and the lowest value to the first edge above `high` and the highest value.
/// A value on an edge falls in the bin above it.
#[derive(Clone, Debug, PartialEq)]
pub struct Bins {
    pub first_edge: f64,
    pub width: f64,
    pub counts: Vec<usize>,
}

impl Bins {
    pub fn new(values: &[f64], width: f64, low: f64, high: f64) -> Result<Bins> {
        ensure!(width.is_finite() && width > 0.0, "bin width {width} is not a positive number");
        ensure!(low.is_finite() && high.is_finite() && low < high, "bin range {low} to {high} is empty");
        if let Some(value) = values.iter().find(|v| !v.is_finite()) {
            bail!("{value} cannot be counted in a histogram");
        }
        let least = values.iter().copied().fold(low, f64::min);
        let greatest = values.iter().copied().fold(high, f64::max);
        let first = (least / width).floor();
        let last = (greatest / width).floor() + 1.0;
        let mut counts = vec![0; (last - first) as usize];
        for value in values {
            let index = ((value / width).floor() - first) as usize;
            counts[index] += 1;
        }
        Ok(Bins {
            first_edge: first * width,
            width,
            counts,
        })
    }

    pub fn last_edge(&self) -> f64 {
        self.first_edge + self.width * self.counts.len() as f64
    }

    // lower edge, upper edge and count of each bin
    fn bars(&self) -> impl Iterator<Item = (f64, f64, usize)> + '_ {
        self.counts.iter().enumerate().map(|(index, count)| {
            let lower = self.first_edge + self.width * index as f64;
            (lower, lower + self.width, *count)
        })
    }
}

// FONT

/// The font file's bytes, kept for the life of the process as the font table needs them.
pub fn read_font(path: &Path) -> Result<&'static [u8]> {
    let bytes = std::fs::read(path).with_context(|| {
        format!(
            "cannot read the font {} for the histogram; install the Debian package {FONT_PACKAGE}",
            path.display()
        )
    })?;
    Ok(Box::leak(bytes.into_boxed_slice()))
}

fn register() -> Result<()> {
    static REGISTERED: OnceLock<Result<(), String>> = OnceLock::new();
    REGISTERED
        .get_or_init(|| {
            let bytes = read_font(Path::new(FONT)).map_err(|error| format!("{error:#}"))?;
            register_font(FAMILY, FontStyle::Normal, bytes).map_err(|_| format!("{FONT} is not a font that can be drawn"))
        })
        .clone()
        .map_err(|error| anyhow!(error))
}

// DRAWING

/// One panel a row, all on the same x range, bins of `width` and the markers drawn as vertical
/// lines. The PNG is written straight to `path`, whose folder is made.
pub fn draw(path: &Path, panels: &[Panel], x_label: &str, width: f64, markers: &[Marker]) -> Result<()> {
    ensure!(!panels.is_empty(), "a histogram needs at least one panel");
    register()?;
    let low = markers.iter().map(|m| m.at).fold(f64::INFINITY, f64::min);
    let high = markers.iter().map(|m| m.at).fold(f64::NEG_INFINITY, f64::max);
    let (low, high) = if markers.is_empty() { (-width, width) } else { (low - width, high + width) };
    let mut binned = Vec::new();
    for panel in panels {
        ensure!(!panel.values.is_empty(), "histogram panel {} has no value", panel.title);
        binned.push(Bins::new(&panel.values, width, low, high).with_context(|| format!("panel {}", panel.title))?);
    }
    let first_edge = binned.iter().map(|b| b.first_edge).fold(f64::INFINITY, f64::min);
    let last_edge = binned.iter().map(Bins::last_edge).fold(f64::NEG_INFINITY, f64::max);

    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    }
    let size = (PANEL_SIZE.0, PANEL_SIZE.1 * panels.len() as u32);
    let root = BitMapBackend::new(path, size).into_drawing_area();
    let failed = |error: &dyn std::fmt::Display| anyhow!("cannot draw {}: {error}", path.display());
    root.fill(&WHITE).map_err(|e| failed(&e))?;
    for ((area, panel), bins) in root.split_evenly((panels.len(), 1)).iter().zip(panels).zip(&binned) {
        let tallest = bins.counts.iter().copied().max().unwrap_or(0) as u32;
        let top = (tallest + tallest / 6 + 1).max(2);
        let mut chart = ChartBuilder::on(area)
            .caption(&panel.title, (FAMILY, 20))
            .margin(12)
            .x_label_area_size(40)
            .y_label_area_size(50)
            .build_cartesian_2d(first_edge..last_edge, 0..top)
            .map_err(|e| failed(&e))?;
        chart
            .configure_mesh()
            .disable_x_mesh()
            .x_desc(x_label)
            .y_desc("states")
            .x_label_formatter(&|x| format!("{x:.0}"))
            .y_labels((top as usize + 1).min(10))
            .light_line_style(WHITE)
            .label_style((FAMILY, 14))
            .axis_desc_style((FAMILY, 14))
            .draw()
            .map_err(|e| failed(&e))?;

        // BARS
        let bars = bins
            .bars()
            .filter(|(_, _, count)| *count > 0)
            .map(|(lower, upper, count)| {
                let gap = 0.06 * width; // keeps neighbouring bars apart
                Rectangle::new([(lower + gap, 0), (upper - gap, count as u32)], BLUE.mix(0.55).filled())
            });
        chart.draw_series(bars).map_err(|e| failed(&e))?;

        // MARKERS
        for marker in markers {
            let (colour, stroke) = if marker.emphasised { (RED, 2) } else { (BLACK, 1) };
            let style = ShapeStyle::from(&colour).stroke_width(stroke);
            chart
                .draw_series(std::iter::once(PathElement::new(vec![(marker.at, 0), (marker.at, top)], style)))
                .map_err(|e| failed(&e))?;

            // labels stand inside the lines, so the outermost stay on the picture
            let (side, offset) = if marker.at < 0.0 { (HPos::Left, 0.4 * width) } else { (HPos::Right, -0.4 * width) };
            let font = (FAMILY, 13).into_font().color(&colour).pos(Pos::new(side, VPos::Top));
            let text = Text::new(marker.label.clone(), (marker.at + offset, top), font);
            chart.draw_series(std::iter::once(text)).map_err(|e| failed(&e))?;
        }
    }
    root.present().map_err(|e| failed(&e))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checksum::testing::scratch;

    #[test]
    fn bins_by_hand() {
        // edges -4, -2, 0, 2, 4; -2 falls in the bin above its edge
        let bins = Bins::new(&[-3.0, -2.0, -1.5, 0.5, 3.9], 2.0, -3.0, 1.0).unwrap();
        assert_eq!(bins.first_edge, -4.0);
        assert_eq!(bins.counts, vec![1, 2, 1, 1]);
        assert_eq!(bins.last_edge(), 4.0);

        // the range reaches past both markers whatever the values
        let bins = Bins::new(&[0.2], 1.0, -2.5, 2.5).unwrap();
        assert_eq!((bins.first_edge, bins.last_edge()), (-3.0, 3.0));
        assert_eq!(bins.counts.iter().sum::<usize>(), 1);
        assert_eq!(bins.counts[3], 1);
    }

    #[test]
    fn bad_values_fail() {
        assert!(Bins::new(&[1.0, f64::NAN], 1.0, -1.0, 1.0).unwrap_err().to_string().contains("NaN"));
        assert!(Bins::new(&[1.0], 0.0, -1.0, 1.0).is_err());
        assert!(Bins::new(&[1.0], 1.0, 1.0, 1.0).is_err());
    }

    #[test]
    fn missing_font_names_the_package() {
        let missing = scratch("histogram", "font").join("none.ttf");
        let error = format!("{:#}", read_font(&missing).unwrap_err());
        assert!(error.contains("none.ttf") && error.contains("fonts-dejavu-core"), "{error}");
    }

    #[test]
    fn picture_is_drawn() {
        let path = scratch("histogram", "draw").join("errors.png");
        let panels = vec![
            Panel {
                title: "R".into(),
                values: vec![-27.0, -26.5, -30.1],
            },
            Panel {
                title: "L".into(),
                values: vec![-33.0],
            },
        ];
        let markers = [Marker::both_signs(25.0, "specification", false), Marker::both_signs(50.0, "bound", true)].concat();
        draw(&path, &panels, "error (%)", 1.0, &markers).unwrap();
        let bytes = std::fs::read(&path).unwrap();
        assert_eq!(&bytes[1..4], b"PNG");

        let empty = vec![Panel {
            title: "SL".into(),
            values: Vec::new(),
        }];
        assert!(draw(&path, &empty, "error (%)", 1.0, &markers).unwrap_err().to_string().contains("SL has no value"));
    }
}
