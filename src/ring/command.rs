// ---------------------------------------------------------------------------
// command.rs    btikit ring: table, resolution and playback
// ---------------------------------------------------------------------------

use super::check::{PLAYBACK_LIMIT, judge, judge_resolution, measure_resolution, playback, worst};
use super::sweep::{RUN_FOLDER, Request, simulate};
use super::table::{RingTable, TableFile};
use super::{GRID_MV, MEASUREMENT, Measurement, RING_CORNER, RINGS, Ring, grid_points};
use crate::kit::{KIT_NAME, Kit, corner};
use crate::netlist::Device;
use anyhow::Result;
use std::path::Path;
use std::time::Instant;

// ---------------------------------------------------------------------------
// Table
// ---------------------------------------------------------------------------

pub fn table_command(kit: &Kit, workers: usize, out: &Path, command: &str) -> Result<()> {
    let corner = corner(RING_CORNER)?;
    let started = Instant::now();
    let points = grid_points();
    let requests: Vec<Request> = RINGS.iter().map(|ring| Request { ring: *ring, points: points.clone() }).collect();
    let simulated = simulate(kit, &corner, &MEASUREMENT, &requests, workers, Path::new(RUN_FOLDER))?;

    let mut rings = Vec::new();
    for (ring, simulated) in RINGS.iter().zip(&simulated) {
        let rows: Vec<Vec<f64>> = simulated.frequencies.chunks(GRID_MV.len()).map(|row| row.to_vec()).collect();
        let table = RingTable::from_frequencies(ring.name, GRID_MV.to_vec(), GRID_MV.to_vec(), rows)?;
        println!(
            "{}: f(0) {:.6} GHz, {} points, {:.1} s of ngspice a point",
            ring.name,
            table.fresh_frequency()? * 1e-9,
            points.len(),
            simulated.seconds_per_point
        );
        rings.push(table);
    }
    let file = TableFile {
        kit: KIT_NAME.to_string(),
        corner: corner.name.to_string(),
        command: command.to_string(),
        measurement: MEASUREMENT.describe(),
        rings,
    };
    file.write(out)?;
    println!("{} written in {:.1} s with {workers} workers", out.display(), started.elapsed().as_secs_f64());
    Ok(())
}

// ---------------------------------------------------------------------------
// Resolution
// ---------------------------------------------------------------------------

pub fn resolution_command(kit: &Kit, rings: &[Ring], measurement: &Measurement, workers: usize) -> Result<()> {
    let corner = corner(RING_CORNER)?;
    let cases: Vec<(Ring, Device)> =
        rings.iter().flat_map(|ring| [(*ring, Device::Nmos), (*ring, Device::Pmos)]).collect();
    let rows = measure_resolution(kit, &corner, measurement, &cases, workers, Path::new(RUN_FOLDER))?;
    println!("{}", measurement.describe());
    println!();
    println!("| Ring   | Axis | Resolution | Delta f per mV | f(0), GHz  | ngspice s a point |");
    println!("|--------|------|------------|----------------|------------|-------------------|");
    for row in &rows {
        println!(
            "| {:<6} | {:<4} | {:>10.2e} | {:>14.5e} | {:>10.7} | {:>17.2} |",
            row.ring.name,
            match row.device {
                Device::Nmos => "dvn",
                Device::Pmos => "dvp",
            },
            row.resolution,
            row.slope,
            row.fresh_frequency * 1e-9,
            row.seconds_per_point
        );
    }
    judge_resolution(&rows)
}

// ---------------------------------------------------------------------------
// Playback
// ---------------------------------------------------------------------------

pub fn playback_command(kit: &Kit, table_path: &Path, rings: &[Ring], workers: usize) -> Result<()> {
    let corner = corner(RING_CORNER)?;
    let table = TableFile::read(table_path)?;
    let result = playback(kit, &corner, &MEASUREMENT, &table, rings, workers, Path::new(RUN_FOLDER))?;
    println!("| Ring   | dvn, mV | dvp, mV | Simulated delta f | Table delta f | Error, % |");
    println!("|--------|---------|---------|-------------------|---------------|----------|");
    for row in &result.rows {
        println!(
            "| {:<6} | {:>7} | {:>7} | {:>17.6e} | {:>13.6e} | {:>8.3} |",
            row.ring, row.point.dvn_mv, row.point.dvp_mv, row.simulated, row.table, 100.0 * row.error
        );
    }
    println!();
    println!("| Ring   | dvn, mV | dvp, mV | Committed f, Hz   | Simulated f, Hz   | Difference |");
    println!("|--------|---------|---------|-------------------|-------------------|------------|");
    for row in &result.regenerated {
        println!(
            "| {:<6} | {:>7} | {:>7} | {:>17.9e} | {:>17.9e} | {:>10.2e} |",
            row.ring, row.point.dvn_mv, row.point.dvp_mv, row.committed, row.simulated, row.difference
        );
    }
    let worst_row = worst(&result.rows)?;
    println!();
    println!(
        "worst playback error {:.3} % ({} at {} mV, {} mV), limit {} %",
        100.0 * worst_row.error,
        worst_row.ring,
        worst_row.point.dvn_mv,
        worst_row.point.dvp_mv,
        100.0 * PLAYBACK_LIMIT
    );
    judge(&result)
}
