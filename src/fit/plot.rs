// ---------------------------------------------------------------------------
// plot.rs    SVG plot of threshold shift against log time
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};
use std::fmt::Write as _;

// ---------------------------------------------------------------------------
// Page, frame and legend
// ---------------------------------------------------------------------------

const WIDTH: f64 = 720.0;
const HEIGHT: f64 = 440.0;
const FRAME_LEFT: f64 = 70.0;
const FRAME_RIGHT: f64 = 540.0;
const FRAME_TOP: f64 = 40.0;
const FRAME_BOTTOM: f64 = 380.0;
const LEGEND_LEFT: f64 = 556.0;
const LEGEND_PITCH: f64 = 18.0;

const TIME_TITLE: &str = "stress time (s)";
const VALUE_MARGIN: f64 = 0.05;
const VALUE_TICKS: f64 = 5.0;
const MARKER_RADIUS: f64 = 3.0;

// A flat or nearly flat trace is widened to this span, so that neighbouring
// tick labels still differ when printed to two decimals.
const MIN_SPAN: f64 = 0.1;

// Okabe-Ito colours without the yellow, which is faint on white
const PALETTE: [&str; 7] = ["#0072b2", "#d55e00", "#009e73", "#cc79a7", "#e69f00", "#56b4e9", "#000000"];

// ---------------------------------------------------------------------------
// Plot contents
// ---------------------------------------------------------------------------

// Markers at (time_s, shift_mv)
#[derive(Clone, Debug, PartialEq)]
pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
}

// Polyline through points already sampled
#[derive(Clone, Debug, PartialEq)]
pub struct Curve {
    pub label: String,
    pub points: Vec<(f64, f64)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Plot {
    pub title: String,
    pub y_label: String,
    pub series: Vec<Series>,
    pub curves: Vec<Curve>,
}

// Times evenly spaced in log time, both ends included
pub fn log_samples(first_s: f64, last_s: f64, count: usize) -> Result<Vec<f64>> {
    if count < 2 {
        bail!("log samples: {count} times asked for, at least 2 are needed");
    }
    if !(first_s.is_finite() && first_s > 0.0) {
        bail!("log samples: first time {first_s} s is not positive and finite");
    }
    if !last_s.is_finite() {
        bail!("log samples: last time {last_s} s is not finite");
    }
    if first_s >= last_s {
        bail!("log samples: first time {first_s} s is not before last time {last_s} s");
    }

    let step = (last_s / first_s).ln() / (count - 1) as f64;
    let mut times: Vec<f64> = (0..count).map(|index| first_s * (step * index as f64).exp()).collect();
    times[count - 1] = last_s;
    Ok(times)
}

fn check_points(kind: &str, label: &str, points: &[(f64, f64)]) -> Result<()> {
    if points.is_empty() {
        bail!("{kind} \"{label}\" has no points");
    }
    for (index, &(time, value)) in points.iter().enumerate() {
        if !(time.is_finite() && time > 0.0) {
            bail!("{kind} \"{label}\", point {index}: time {time} s is not positive and finite");
        }
        if !value.is_finite() {
            bail!("{kind} \"{label}\", point {index}: value {value} is not finite");
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Axes
// ---------------------------------------------------------------------------

fn decade(exponent: i32) -> f64 {
    10f64.powi(exponent)
}

// log10 may land one off an exact power of ten, so both are corrected
fn decade_at_or_below(time: f64) -> i32 {
    let mut exponent = time.log10().floor() as i32;
    if decade(exponent) > time {
        exponent -= 1;
    }
    if decade(exponent + 1) <= time {
        exponent += 1;
    }
    exponent
}

fn decade_at_or_above(time: f64) -> i32 {
    let mut exponent = time.log10().ceil() as i32;
    if decade(exponent) < time {
        exponent += 1;
    }
    if decade(exponent - 1) >= time {
        exponent -= 1;
    }
    exponent
}

struct TimeAxis {
    first: i32,
    last: i32,
}

impl TimeAxis {
    fn new(earliest: f64, latest: f64) -> TimeAxis {
        let first = decade_at_or_below(earliest);
        let last = decade_at_or_above(latest).max(first + 1);
        TimeAxis { first, last }
    }

    fn x(&self, time: f64) -> f64 {
        let fraction = (time.log10() - self.first as f64) / (self.last - self.first) as f64;
        FRAME_LEFT + fraction * (FRAME_RIGHT - FRAME_LEFT)
    }
}

struct ValueAxis {
    low: f64,
    high: f64,
    ticks: Vec<f64>,
    decimals: usize,
}

fn tick_span(low: f64, high: f64, step: f64) -> (i64, i64) {
    ((low / step).ceil() as i64, (high / step).floor() as i64)
}

// Step of 1, 2 or 5 times a power of ten whose tick count is nearest to
// five, the coarser step on a tie
fn round_step(low: f64, high: f64) -> (f64, i32) {
    let exponent = ((high - low) / VALUE_TICKS).log10().floor() as i32;
    let mut best = (f64::INFINITY, 0.0, exponent);
    for (mantissa, power) in [(1.0, exponent), (2.0, exponent), (5.0, exponent), (1.0, exponent + 1)] {
        let step = mantissa * decade(power);
        let (first, last) = tick_span(low, high, step);
        let distance = ((last - first + 1) as f64 - VALUE_TICKS).abs();
        if distance <= best.0 {
            best = (distance, step, power);
        }
    }
    (best.1, best.2)
}

impl ValueAxis {
    fn new(least: f64, greatest: f64) -> Result<ValueAxis> {
        let (mut least, mut greatest) = (least, greatest);
        if greatest - least < MIN_SPAN {
            let centre = 0.5 * (least + greatest);
            least = centre - 0.5 * MIN_SPAN;
            greatest = centre + 0.5 * MIN_SPAN;
        }
        let margin = VALUE_MARGIN * (greatest - least);
        let (low, high) = (least - margin, greatest + margin);
        if !((high - low).is_finite() && high > low) {
            bail!("values from {least} to {greatest} give no range that can be plotted");
        }

        let (step, exponent) = round_step(low, high);
        let (first, last) = tick_span(low, high, step);
        let ticks = (first..=last).map(|index| index as f64 * step).collect();
        let decimals = (-exponent).clamp(0, 2) as usize;
        Ok(ValueAxis { low, high, ticks, decimals })
    }

    fn y(&self, value: f64) -> f64 {
        FRAME_TOP + (self.high - value) / (self.high - self.low) * (FRAME_BOTTOM - FRAME_TOP)
    }

    fn label(&self, value: f64) -> String {
        let text = format!("{value:.*}", self.decimals);
        if text.trim_start_matches('-').chars().all(|digit| digit == '0' || digit == '.') {
            text.trim_start_matches('-').to_string()
        } else {
            text
        }
    }
}

// ---------------------------------------------------------------------------
// SVG text
// ---------------------------------------------------------------------------

// Coordinate with at most two decimals, trailing zeros dropped
fn number(value: f64) -> String {
    let text = format!("{value:.2}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

fn escape(text: &str) -> String {
    let mut escaped = String::with_capacity(text.len());
    for character in text.chars() {
        match character {
            '&' => escaped.push_str("&amp;"),
            '<' => escaped.push_str("&lt;"),
            '>' => escaped.push_str("&gt;"),
            '"' => escaped.push_str("&quot;"),
            '\'' => escaped.push_str("&apos;"),
            _ => escaped.push(character),
        }
    }
    escaped
}

fn line(svg: &mut String, class: &str, from: (f64, f64), to: (f64, f64)) {
    let _ = writeln!(
        svg,
        r#"<line class="{class}" x1="{}" y1="{}" x2="{}" y2="{}"/>"#,
        number(from.0),
        number(from.1),
        number(to.0),
        number(to.1)
    );
}

// ---------------------------------------------------------------------------
// Drawing
// ---------------------------------------------------------------------------

impl Plot {
    pub fn to_svg(&self) -> Result<String> {
        if self.series.is_empty() && self.curves.is_empty() {
            bail!("plot \"{}\" has no series and no curve", self.title);
        }
        for series in &self.series {
            check_points("series", &series.label, &series.points)?;
        }
        for curve in &self.curves {
            check_points("curve", &curve.label, &curve.points)?;
        }

        // Extent of every marker and curve
        let all = self
            .series
            .iter()
            .flat_map(|series| &series.points)
            .chain(self.curves.iter().flat_map(|curve| &curve.points));
        let (mut earliest, mut latest) = (f64::INFINITY, f64::NEG_INFINITY);
        let (mut least, mut greatest) = (f64::INFINITY, f64::NEG_INFINITY);
        for &(time, value) in all {
            earliest = earliest.min(time);
            latest = latest.max(time);
            least = least.min(value);
            greatest = greatest.max(value);
        }
        let time_axis = TimeAxis::new(earliest, latest);
        let value_axis = ValueAxis::new(least, greatest)?;
        let frame_middle = 0.5 * (FRAME_LEFT + FRAME_RIGHT);

        // Page and title
        let mut svg = String::new();
        let _ = writeln!(
            svg,
            r#"<svg xmlns="http://www.w3.org/2000/svg" width="{w}" height="{h}" viewBox="0 0 {w} {h}" font-family="sans-serif" font-size="12">"#,
            w = number(WIDTH),
            h = number(HEIGHT)
        );
        let _ = writeln!(svg, r##"<rect width="{}" height="{}" fill="#ffffff"/>"##, number(WIDTH), number(HEIGHT));
        let _ = writeln!(
            svg,
            r#"<text class="title" x="{}" y="24" text-anchor="middle" font-size="14">{}</text>"#,
            number(frame_middle),
            escape(&self.title)
        );

        // Grid at decades and value ticks
        svg.push_str("<g class=\"grid\" stroke=\"#e0e0e0\" stroke-width=\"1\">\n");
        for exponent in time_axis.first..=time_axis.last {
            let x = time_axis.x(decade(exponent));
            line(&mut svg, "grid", (x, FRAME_TOP), (x, FRAME_BOTTOM));
        }
        for &value in &value_axis.ticks {
            let y = value_axis.y(value);
            line(&mut svg, "grid", (FRAME_LEFT, y), (FRAME_RIGHT, y));
        }
        svg.push_str("</g>\n");

        if value_axis.low < 0.0 && value_axis.high > 0.0 {
            let y = value_axis.y(0.0);
            svg.push_str("<g stroke=\"#808080\" stroke-width=\"1\" stroke-dasharray=\"4 3\">\n");
            line(&mut svg, "zero", (FRAME_LEFT, y), (FRAME_RIGHT, y));
            svg.push_str("</g>\n");
        }

        // Curves under markers; colours run through the series, then the curves
        let colour = |index: usize| PALETTE[index % PALETTE.len()];
        for (index, curve) in self.curves.iter().enumerate() {
            let points: Vec<String> = curve
                .points
                .iter()
                .map(|&(time, value)| format!("{},{}", number(time_axis.x(time)), number(value_axis.y(value))))
                .collect();
            let _ = writeln!(
                svg,
                r#"<polyline class="curve" points="{}" fill="none" stroke="{}" stroke-width="1.5"/>"#,
                points.join(" "),
                colour(self.series.len() + index)
            );
        }
        for (index, series) in self.series.iter().enumerate() {
            let _ = writeln!(svg, r#"<g class="series" fill="{}">"#, colour(index));
            for &(time, value) in &series.points {
                let _ = writeln!(
                    svg,
                    r#"<circle class="marker" cx="{}" cy="{}" r="{}"/>"#,
                    number(time_axis.x(time)),
                    number(value_axis.y(value)),
                    number(MARKER_RADIUS)
                );
            }
            svg.push_str("</g>\n");
        }

        // Frame and time axis
        let _ = writeln!(
            svg,
            r##"<rect class="frame" x="{}" y="{}" width="{}" height="{}" fill="none" stroke="#000000"/>"##,
            number(FRAME_LEFT),
            number(FRAME_TOP),
            number(FRAME_RIGHT - FRAME_LEFT),
            number(FRAME_BOTTOM - FRAME_TOP)
        );
        svg.push_str("<g stroke=\"#000000\" stroke-width=\"1\">\n");
        for exponent in time_axis.first..=time_axis.last {
            let x = time_axis.x(decade(exponent));
            line(&mut svg, "tick", (x, FRAME_BOTTOM), (x, FRAME_BOTTOM + 6.0));
            if exponent < time_axis.last {
                for multiple in 2..10 {
                    let x = time_axis.x(multiple as f64 * decade(exponent));
                    line(&mut svg, "minor", (x, FRAME_BOTTOM), (x, FRAME_BOTTOM + 3.0));
                }
            }
        }
        for &value in &value_axis.ticks {
            let y = value_axis.y(value);
            line(&mut svg, "tick", (FRAME_LEFT - 6.0, y), (FRAME_LEFT, y));
        }
        svg.push_str("</g>\n");
        for exponent in time_axis.first..=time_axis.last {
            let _ = writeln!(
                svg,
                r#"<text class="decade" x="{}" y="{}" text-anchor="middle">10<tspan dy="-5" font-size="9">{exponent}</tspan></text>"#,
                number(time_axis.x(decade(exponent))),
                number(FRAME_BOTTOM + 22.0)
            );
        }

        // Value axis labels
        for &value in &value_axis.ticks {
            let _ = writeln!(
                svg,
                r#"<text class="value" x="{}" y="{}" text-anchor="end">{}</text>"#,
                number(FRAME_LEFT - 9.0),
                number(value_axis.y(value) + 4.0),
                value_axis.label(value)
            );
        }

        // Axis titles
        let _ = writeln!(
            svg,
            r#"<text class="axis" x="{}" y="{}" text-anchor="middle">{}</text>"#,
            number(frame_middle),
            number(FRAME_BOTTOM + 45.0),
            escape(TIME_TITLE)
        );
        let _ = writeln!(
            svg,
            r#"<text class="axis" transform="translate(20 {}) rotate(-90)" text-anchor="middle">{}</text>"#,
            number(0.5 * (FRAME_TOP + FRAME_BOTTOM)),
            escape(&self.y_label)
        );

        // Legend
        svg.push_str("<g class=\"legend\">\n");
        let entries = self
            .series
            .iter()
            .map(|series| (&series.label, true))
            .chain(self.curves.iter().map(|curve| (&curve.label, false)));
        for (index, (label, is_series)) in entries.enumerate() {
            let y = FRAME_TOP + 8.0 + LEGEND_PITCH * index as f64;
            if is_series {
                let _ = writeln!(
                    svg,
                    r#"<circle class="key" cx="{}" cy="{}" r="{}" fill="{}"/>"#,
                    number(LEGEND_LEFT + 10.0),
                    number(y),
                    number(MARKER_RADIUS),
                    colour(index)
                );
            } else {
                let _ = writeln!(
                    svg,
                    r#"<line class="key" x1="{}" y1="{y}" x2="{}" y2="{y}" stroke="{}" stroke-width="1.5"/>"#,
                    number(LEGEND_LEFT),
                    number(LEGEND_LEFT + 20.0),
                    colour(index),
                    y = number(y)
                );
            }
            let _ = writeln!(
                svg,
                r#"<text class="label" x="{}" y="{}">{}</text>"#,
                number(LEGEND_LEFT + 26.0),
                number(y + 4.0),
                escape(label)
            );
        }
        svg.push_str("</g>\n</svg>\n");
        Ok(svg)
    }
}
