// ---------------------------------------------------------------------------
// table.rs    interpolation, slowest state and midpoint error rule
// ---------------------------------------------------------------------------

use crate::model::Table;
use anyhow::{Result, bail};

// ---------------------------------------------------------------------------
// Bilinear interpolation
// ---------------------------------------------------------------------------

// Lower index of the interval that holds the value; a value off the axis fails.
fn interval(axis: &[f64], value: f64, name: &str) -> Result<usize> {
    if axis.len() < 2 {
        bail!("{name} has {} points, at least 2 are needed", axis.len());
    }
    if axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("{name} does not ascend: {axis:?}");
    }
    let last = axis.len() - 1;
    if !(value >= axis[0] && value <= axis[last]) {
        bail!("{name} {value:e} lies outside {:e} to {:e}", axis[0], axis[last]);
    }
    Ok(axis.windows(2).position(|pair| value <= pair[1]).unwrap_or(last - 1))
}

// Two named axes and values[i][j] over them
pub fn bilinear_on(axes: [(&[f64], &str); 2], values: &[Vec<f64>], x: f64, y: f64) -> Result<f64> {
    let [(first, first_name), (second, second_name)] = axes;
    if values.len() != first.len() || values.iter().any(|row| row.len() != second.len()) {
        bail!("table values do not match its indices");
    }
    let i = interval(first, x, first_name)?;
    let j = interval(second, y, second_name)?;
    let u = (x - first[i]) / (first[i + 1] - first[i]);
    let v = (y - second[j]) / (second[j + 1] - second[j]);
    Ok((1.0 - u) * (1.0 - v) * values[i][j]
        + u * (1.0 - v) * values[i + 1][j]
        + (1.0 - u) * v * values[i][j + 1]
        + u * v * values[i + 1][j + 1])
}

// One named axis and values over it
pub fn linear_on(axis: &[f64], name: &str, values: &[f64], x: f64) -> Result<f64> {
    if values.len() != axis.len() {
        bail!("table values do not match its index");
    }
    let i = interval(axis, x, name)?;
    let u = (x - axis[i]) / (axis[i + 1] - axis[i]);
    Ok((1.0 - u) * values[i] + u * values[i + 1])
}

// A constraint table at the constrained and related transitions; a table with
// no index_2 (min_pulse_width) holds one value a row and ignores the related one.
pub fn constraint_at(table: &Table, constrained: f64, related: f64) -> Result<f64> {
    if table.index_2.is_empty() {
        let column: Vec<f64> = table.values.iter().map(|row| row.first().copied().unwrap_or(f64::NAN)).collect();
        if table.values.iter().any(|row| row.len() != 1) {
            bail!("a one-dimensional table needs one value a row");
        }
        return linear_on(&table.index_1, "constrained transition", &column, constrained);
    }
    bilinear_on([(&table.index_1, "constrained transition"), (&table.index_2, "related transition")], &table.values, constrained, related)
}

pub fn bilinear(table: &Table, transition: f64, load: f64) -> Result<f64> {
    bilinear_on([(&table.index_1, "input transition"), (&table.index_2, "load")], &table.values, transition, load)
}

// ---------------------------------------------------------------------------
// Slowest side state
// ---------------------------------------------------------------------------

// Position of the greatest delay or slew; the first one wins a tie.
pub fn slowest(delays: &[f64]) -> Result<usize> {
    if delays.is_empty() {
        bail!("no side state to choose from");
    }
    if let Some(bad) = delays.iter().find(|delay| !delay.is_finite()) {
        bail!("side-state value {bad} is not finite");
    }
    let mut best = 0;
    for (position, delay) in delays.iter().enumerate() {
        if *delay > delays[best] {
            best = position;
        }
    }
    Ok(best)
}

// ---------------------------------------------------------------------------
// Midpoint error rule
// ---------------------------------------------------------------------------

pub const RELATIVE_LIMIT: f64 = 0.025;
pub const SMALL_VALUE: f64 = 40e-12;
pub const ABSOLUTE_LIMIT: f64 = 1e-12;

// Allowed interpolation error at a point whose simulated value is given
pub fn error_limit(simulated: f64) -> f64 {
    if simulated.abs() < SMALL_VALUE { ABSOLUTE_LIMIT } else { RELATIVE_LIMIT * simulated.abs() }
}

// Error as a share of its limit; above 1 fails.
pub fn error_ratio(simulated: f64, interpolated: f64) -> f64 {
    (interpolated - simulated).abs() / error_limit(simulated)
}

// Constraint tables miss when interpolation is more than 1.5 ps off
pub const CONSTRAINT_LIMIT: f64 = 1.5e-12;

pub fn constraint_ratio(simulated: f64, interpolated: f64) -> f64 {
    (interpolated - simulated).abs() / CONSTRAINT_LIMIT
}
