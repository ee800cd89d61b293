// ---------------------------------------------------------------------------
// check.rs    resolution, playback and regeneration of the ring table
// ---------------------------------------------------------------------------

use super::sweep::{Request, simulate};
use super::table::TableFile;
use super::{Measurement, Point, RESOLUTION_LIMIT, RESOLUTION_MV, Ring, delta_f, fit_line};
use crate::kit::{Corner, Kit};
use crate::netlist::Device;
use anyhow::{Result, bail};
use std::path::Path;

// ---------------------------------------------------------------------------
// Resolution
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct ResolutionRow {
    pub ring: Ring,
    pub device: Device,
    pub resolution: f64,
    // Delta f per millivolt over the resolution shifts
    pub slope: f64,
    pub fresh_frequency: f64,
    pub seconds_per_point: f64,
}

// Fails when any ring axis is past RESOLUTION_LIMIT, naming each one
pub fn judge_resolution(rows: &[ResolutionRow]) -> Result<()> {
    if rows.is_empty() {
        bail!("no resolution was measured");
    }
    let missed: Vec<String> = rows
        .iter()
        .filter(|row| !(row.resolution <= RESOLUTION_LIMIT))
        .map(|row| format!("{} {:?} axis {:.3e}", row.ring.name, row.device, row.resolution))
        .collect();
    if !missed.is_empty() {
        bail!("resolution past the limit of {RESOLUTION_LIMIT:e}: {}", missed.join(", "));
    }
    Ok(())
}

pub fn measure_resolution(
    kit: &Kit,
    corner: &Corner,
    measurement: &Measurement,
    cases: &[(Ring, Device)],
    workers: usize,
    folder: &Path,
) -> Result<Vec<ResolutionRow>> {
    let requests: Vec<Request> = cases
        .iter()
        .map(|(ring, device)| Request {
            ring: *ring,
            points: RESOLUTION_MV.iter().map(|&shift| Point::on_axis(*device, shift)).collect(),
        })
        .collect();
    let simulated = simulate(kit, corner, measurement, &requests, workers, folder)?;
    cases
        .iter()
        .zip(simulated)
        .map(|((ring, device), simulated)| {
            let fresh = simulated.frequencies[0];
            let ratios: Vec<f64> = simulated.frequencies.iter().map(|&frequency| delta_f(fresh, frequency)).collect();
            let line = fit_line(&RESOLUTION_MV, &ratios)?;
            Ok(ResolutionRow {
                ring: *ring,
                device: *device,
                resolution: line.residual,
                slope: line.slope,
                fresh_frequency: fresh,
                seconds_per_point: simulated.seconds_per_point,
            })
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Playback at points that the table never saw
// ---------------------------------------------------------------------------

// Off the grid in both axes, negative shifts, and the last interval of each axis
pub const PLAYBACK_MV: [(f64, f64); 11] = [
    (0.7, 0.0), (0.0, 0.7), (-3.0, 0.0), (0.0, -3.0), (3.3, 7.5), (7.5, 3.3),
    (15.0, 27.0), (27.0, 15.0), (42.0, 0.0), (0.0, 42.0), (42.0, 42.0),
];

// Worst error as a share of the simulated delta f
pub const PLAYBACK_LIMIT: f64 = 0.05;

// Grid points simulated again beside the playback and compared with the
// committed frequencies. The bench and measurement are those of the table, in
// a session of other points. Each point starts from reset, so only the
// rounding of the table to 10 significant digits should separate them.
pub const REGENERATED_MV: [(f64, f64); 3] = [(0.0, 0.0), (-5.0, 50.0), (50.0, -5.0)];
pub const REGENERATION_LIMIT: f64 = 1e-9;

#[derive(Clone, Debug, PartialEq)]
pub struct PlaybackRow {
    pub ring: String,
    pub point: Point,
    pub simulated: f64,
    pub table: f64,
    pub error: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct RegeneratedRow {
    pub ring: String,
    pub point: Point,
    pub committed: f64,
    pub simulated: f64,
    pub difference: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Playback {
    pub rows: Vec<PlaybackRow>,
    pub regenerated: Vec<RegeneratedRow>,
}

// Error of the table against the simulation, as a share of the simulated value
pub fn playback_error(simulated: f64, table: f64) -> Result<f64> {
    if !simulated.is_finite() || !table.is_finite() {
        bail!("delta f is not a number (simulated {simulated}, table {table})");
    }
    if simulated == 0.0 {
        bail!("the simulated delta f is zero, so no share of it can be taken");
    }
    Ok((table - simulated).abs() / simulated.abs())
}

// Relative difference of a frequency simulated again from the committed one
pub fn regeneration_difference(committed: f64, simulated: f64) -> Result<f64> {
    if !(committed.is_finite() && committed > 0.0 && simulated.is_finite() && simulated > 0.0) {
        bail!("frequency is not a positive number (committed {committed}, simulated {simulated})");
    }
    Ok((simulated - committed).abs() / committed)
}

// Row with the greatest error. The first one wins a tie.
pub fn worst(rows: &[PlaybackRow]) -> Result<&PlaybackRow> {
    let mut best: Option<&PlaybackRow> = None;
    for row in rows {
        if !row.error.is_finite() {
            bail!("{} at {} mV, {} mV: error is not a number", row.ring, row.point.dvn_mv, row.point.dvp_mv);
        }
        if best.is_none_or(|best| row.error > best.error) {
            best = Some(row);
        }
    }
    best.ok_or_else(|| anyhow::anyhow!("no playback point to judge"))
}

// Fails on a worst error past PLAYBACK_LIMIT or a regenerated point past
// REGENERATION_LIMIT, naming every one.
pub fn judge(playback: &Playback) -> Result<()> {
    let worst_row = worst(&playback.rows)?;
    let mut failures = Vec::new();
    if worst_row.error > PLAYBACK_LIMIT {
        failures.push(format!(
            "playback error {:.3} % at {} {} mV, {} mV exceeds {} %",
            100.0 * worst_row.error,
            worst_row.ring,
            worst_row.point.dvn_mv,
            worst_row.point.dvp_mv,
            100.0 * PLAYBACK_LIMIT
        ));
    }
    if playback.regenerated.is_empty() {
        failures.push("no table point was simulated again".to_string());
    }
    for row in &playback.regenerated {
        if !(row.difference <= REGENERATION_LIMIT) {
            failures.push(format!(
                "{} at {} mV, {} mV differs from the committed table by {:.2e}, limit {REGENERATION_LIMIT:e}",
                row.ring, row.point.dvn_mv, row.point.dvp_mv, row.difference
            ));
        }
    }
    if !failures.is_empty() {
        bail!("{}", failures.join("; "));
    }
    Ok(())
}

pub fn playback(
    kit: &Kit,
    corner: &Corner,
    measurement: &Measurement,
    table: &TableFile,
    rings: &[Ring],
    workers: usize,
    folder: &Path,
) -> Result<Playback> {
    if table.corner != corner.name {
        bail!("the ring table is for {}, not {}", table.corner, corner.name);
    }
    if table.measurement != measurement.describe() {
        bail!("the ring table was written with another measurement ({})", table.measurement);
    }

    // The fresh point leads each session, and its frequency is f(0) of the playback.
    let mut points: Vec<Point> = REGENERATED_MV.iter().map(|&(n, p)| Point::new(n, p)).collect();
    points.extend(PLAYBACK_MV.iter().map(|&(n, p)| Point::new(n, p)));
    if points[0] != Point::FRESH {
        bail!("the first regenerated point must be the fresh one");
    }
    let requests: Vec<Request> = rings.iter().map(|ring| Request { ring: *ring, points: points.clone() }).collect();
    let simulated = simulate(kit, corner, measurement, &requests, workers, folder)?;

    let mut rows = Vec::new();
    let mut regenerated = Vec::new();
    for (ring, simulated) in rings.iter().zip(simulated) {
        let committed = table.ring(ring.name)?;
        let fresh = simulated.frequencies[0];
        for (point, &frequency) in points.iter().zip(&simulated.frequencies) {
            if let Some(written) = committed.frequency_at(*point) {
                regenerated.push(RegeneratedRow {
                    ring: ring.name.to_string(),
                    point: *point,
                    committed: written,
                    simulated: frequency,
                    difference: regeneration_difference(written, frequency)?,
                });
                continue;
            }
            let simulated_ratio = delta_f(fresh, frequency);
            let table_ratio = committed.interpolate(*point)?;
            rows.push(PlaybackRow {
                ring: ring.name.to_string(),
                point: *point,
                simulated: simulated_ratio,
                table: table_ratio,
                error: playback_error(simulated_ratio, table_ratio)?,
            });
        }
    }
    if rows.len() != rings.len() * PLAYBACK_MV.len() || regenerated.len() != rings.len() * REGENERATED_MV.len() {
        bail!("a playback point fell on the grid or a regenerated point fell off it");
    }
    Ok(Playback { rows, regenerated })
}
