// ---------------------------------------------------------------------------
// aged.rs    constraint change from fresh to aged corner
// ---------------------------------------------------------------------------

use super::Thresholds;
use super::constraint::{ConstraintPoint, ConstraintSweep, Mode, constraint_values_at};
use super::library::prepare;
use crate::cells::{CELL_DIR, CellDescription, described_cells};
use crate::kit::{Corner, Kit};
use crate::liberty::read_table;
use crate::runner::Runner;
use anyhow::{Context, Result, bail};
use std::path::Path;

// The ten-year change (0.1 ps to 1 ps) is below the tables' own 0.25 ps, so
// both corners are searched again within this of the fresh value, finer.
pub const CHANGE_HALF_WIDTH: f64 = 2e-12;
pub const CHANGE_RESOLUTION: f64 = 0.015e-12;

// One reported point of one constraint table: the greatest value over the
// side states at each corner
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintChange {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub table: &'static str,
    pub constrained: f64,
    pub related: Option<f64>,
    pub fresh: f64,
    pub aged: f64,
}

impl ConstraintChange {
    pub fn change(&self) -> f64 {
        self.aged - self.fresh
    }
}

// Reported points of a table: its four corners and its middle, or the ends
// and middle of a pulse-width table
pub fn reported_points(index_1: &[f64], index_2: &[f64]) -> Vec<(f64, Option<f64>)> {
    let ends = |axis: &[f64]| {
        let mut picked = vec![0, axis.len() / 2, axis.len() - 1];
        picked.dedup();
        picked
    };
    if index_2.is_empty() {
        return ends(index_1).into_iter().map(|i| (index_1[i], None)).collect();
    }
    let (first, last) = ((0, index_1.len() - 1), (0, index_2.len() - 1));
    let mut points = vec![(index_1[first.0], index_2[last.0]), (index_1[first.0], index_2[last.1]), (index_1[first.1], index_2[last.0]), (index_1[first.1], index_2[last.1])];
    points.push((index_1[index_1.len() / 2], index_2[index_2.len() / 2]));
    points.dedup();
    points.into_iter().map(|(a, b)| (a, Some(b))).collect()
}

// Greatest value over the side states that gave one. A state whose value
// lies below the searched bracket (both ends pass) is not the greatest; any
// other failure fails the point.
pub fn greatest_of(values: &[std::result::Result<f64, String>], label: &str) -> Result<f64> {
    let mut greatest: Option<f64> = None;
    for value in values {
        match value {
            Ok(value) => greatest = Some(greatest.map_or(*value, |kept: f64| kept.max(*value))),
            Err(reason) if reason == "both ends of the bracket pass" => {}
            Err(reason) => bail!("{label}: {reason}"),
        }
    }
    greatest.with_context(|| format!("{label}: no side state has its value within the bracket"))
}

// Every constraint table of the fresh library, at its reported points,
// searched again at both corners around its fresh value
pub fn constraint_changes(kit: &Kit, aged: &Corner, fresh_library: &str, thresholds: &Thresholds, runner: &Runner) -> Result<Vec<ConstraintChange>> {
    let fresh = aged.fresh()?;
    let mut cells = Vec::new();
    for cell in described_cells(Path::new(CELL_DIR))? {
        if !CellDescription::load(Path::new(CELL_DIR), &cell)?.constraints.is_empty() {
            cells.push(cell);
        }
    }
    let sweeps = [ConstraintSweep::new(prepare(kit, &fresh, Path::new(CELL_DIR), &cells)?, thresholds.clone())?, ConstraintSweep::new(prepare(kit, aged, Path::new(CELL_DIR), &cells)?, thresholds.clone())?];

    // One job a corner and session, over the reported points of its table
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    let mut tables = Vec::new();
    for (number, session) in sweeps[0].sessions.iter().enumerate() {
        let bench = &sweeps[0].benches[session.cell];
        let constraint = &bench.cell.constraints[session.constraint];
        let table_name = if session.stimulus.constrained_rises { "rise_constraint" } else { "fall_constraint" };
        let Some(table) = read_table(fresh_library, &bench.cell.name, &constraint.pin, &constraint.related_pin, &constraint.timing_type, table_name)? else {
            continue;
        };
        let key = (bench.cell.name.clone(), constraint.pin.clone(), constraint.related_pin.clone(), constraint.timing_type.clone(), table_name);
        let position = match tables.iter().position(|(known, _)| *known == key) {
            Some(position) => position,
            None => {
                tables.push((key, reported_points(&table.index_1, &table.index_2)));
                tables.len() - 1
            }
        };
        let mut points = Vec::new();
        for &(constrained, related) in &tables[position].1 {
            let i = table.index_1.iter().position(|v| *v == constrained).context("reported point off the index")?;
            let j = match related {
                Some(related) => table.index_2.iter().position(|v| *v == related).context("reported point off the index")?,
                None => 0,
            };
            points.push(ConstraintPoint { constrained, related: related.unwrap_or(0.0), seed: Some(table.values[i][j]) });
        }
        let mode = Mode::Around { half_width: CHANGE_HALF_WIDTH, resolution: CHANGE_RESOLUTION };
        for (corner_number, sweep) in sweeps.iter().enumerate() {
            let stimulus = &sweep.sessions[number].stimulus;
            let name = format!("{}_{}_{}_s{}_{}_{}", bench.cell.name, constraint.pin, constraint.timing_type, session.state, table_name, [fresh.name, aged.name][corner_number]);
            jobs.push(sweep.benches[session.cell].constraint_job(&name, stimulus, thresholds, &points, &mode)?);
            keys.push((position, corner_number));
        }
    }
    if jobs.is_empty() {
        bail!("the fresh library holds no constraint table");
    }
    let results = runner.run_all(&jobs)?;

    // Greatest over side states, at each corner and point
    let mut found: Vec<[Vec<Vec<std::result::Result<f64, String>>>; 2]> = tables.iter().map(|(_, points)| [vec![Vec::new(); points.len()], vec![Vec::new(); points.len()]]).collect();
    for ((job, results), &(position, corner_number)) in jobs.iter().zip(&results).zip(&keys) {
        let values = constraint_values_at(results, tables[position].1.len(), CHANGE_RESOLUTION).with_context(|| format!("session {}", job.name))?;
        for (k, value) in values.into_iter().enumerate() {
            found[position][corner_number][k].push(value.value);
        }
    }
    let mut changes = Vec::new();
    for (((cell, pin, related_pin, timing_type, table), points), [at_fresh, at_aged]) in tables.iter().zip(&found) {
        for (k, &(constrained, related)) in points.iter().enumerate() {
            let label = format!("{cell} {timing_type} {pin} {table} at {:.1} ps{}", constrained * 1e12, related.map_or(String::new(), |r| format!(", {:.1} ps", r * 1e12)));
            changes.push(ConstraintChange {
                cell: cell.clone(),
                pin: pin.clone(),
                related_pin: related_pin.clone(),
                timing_type: timing_type.clone(),
                table,
                constrained,
                related,
                fresh: greatest_of(&at_fresh[k], &format!("{label}, {}", fresh.name))?,
                aged: greatest_of(&at_aged[k], &format!("{label}, {}", aged.name))?,
            });
        }
    }
    Ok(changes)
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

// Constraint changes, delay and slew ratios, the report and the OpenSTA Tcl
// of an aged corner
pub fn derate_corner_command(kit: &Kit, aged: &Corner, workers: usize) -> Result<Vec<std::path::PathBuf>> {
    let started = std::time::Instant::now();
    let fresh = aged.fresh()?;
    let header = crate::header::read_header(&kit.typical_liberty())?;
    let thresholds = Thresholds::from_header(&header)?;
    let runner = Runner::new(kit, Path::new(super::RUN_FOLDER).join(format!("derate_{}", aged.name)), workers);
    let fresh_path = crate::derate::library_path(fresh.name);
    let fresh_library = std::fs::read_to_string(&fresh_path).with_context(|| format!("reading {}", fresh_path.display()))?;
    let changes = constraint_changes(kit, aged, &fresh_library, &thresholds, &runner)?;
    let rows: Vec<crate::derate::ConstraintRow> = changes
        .iter()
        .map(|change| crate::derate::ConstraintRow {
            cell: change.cell.clone(),
            timing_type: change.timing_type.clone(),
            pin: change.pin.clone(),
            related_pin: change.related_pin.clone(),
            table: change.table.to_string(),
            point: crate::derate::TablePoint { index_1: change.constrained * 1e9, index_2: change.related.map(|related| related * 1e9) },
            fresh_ps: change.fresh * 1e12,
            aged_ps: change.aged * 1e12,
        })
        .collect();
    let command = format!("btikit derate --corner {}", aged.name);
    let written = crate::derate::derate_command(fresh.name, aged.name, Some(&rows), &command)?;
    println!("derate: {} constraint points searched again at both corners in {:.1} s", rows.len(), started.elapsed().as_secs_f64());
    Ok(written)
}
