// ---------------------------------------------------------------------------
// aged.rs    constraint change from fresh to aged corner
// ---------------------------------------------------------------------------

use super::Thresholds;
use super::constraint::{ConstraintPoint, ConstraintSweep, Mode, RESOLUTION, search_values};
use super::library::prepare;
use crate::cells::{CELL_DIR, CellDescription, described_cells};
use crate::kit::{Corner, Kit};
use crate::liberty_reader::{ArcTable, LibertyFile};
use crate::runner::Runner;
use anyhow::{Context, Result, bail};
use std::path::Path;

// The ten-year change is of the order of the tables' own 0.25 ps, so each
// corner's reported points are searched again within this of its own
// written value, finer.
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

// Greatest value over the side states; every state must give one
pub fn greatest_of(values: &[std::result::Result<f64, String>], label: &str) -> Result<f64> {
    let mut greatest: Option<f64> = None;
    for value in values {
        match value {
            Ok(value) => greatest = Some(greatest.map_or(*value, |kept: f64| kept.max(*value))),
            Err(reason) => bail!("{label}: {reason}"),
        }
    }
    greatest.with_context(|| format!("{label}: no side state"))
}

// Whether the pending list names a table kind of a cell as left out at a
// corner, as the history check's rows do
pub fn listed_as_left_out(pending: &str, cell: &str, timing_type: &str, corner: &str) -> bool {
    pending.lines().any(|line| line.starts_with(&format!("btikit:constraints:left_out/{cell} ")) && line.contains(&format!("{cell} {timing_type} at {corner}")))
}

// Every constraint table of the fresh library, at its reported points,
// searched again at both corners. A table with one side state is searched
// around each corner's written value; the side states of a table with
// several are first bisected on their own, because the table holds only the
// greatest. A table that the fresh library lacks must stand on the pending
// list as left out; it is returned by name.
pub fn constraint_changes(kit: &Kit, aged: &Corner, libraries: [&LibertyFile; 2], pending: &str, thresholds: &Thresholds, runner: &Runner) -> Result<ConstraintChanges> {
    let fresh = aged.fresh()?;
    let names = [fresh.name, aged.name];
    let mut cells = Vec::new();
    for cell in described_cells(Path::new(CELL_DIR))? {
        if !CellDescription::load(Path::new(CELL_DIR), &cell)?.constraints.is_empty() {
            cells.push(cell);
        }
    }
    let sweeps = [ConstraintSweep::new(prepare(kit, &fresh, Path::new(CELL_DIR), &cells)?, thresholds.clone())?, ConstraintSweep::new(prepare(kit, aged, Path::new(CELL_DIR), &cells)?, thresholds.clone())?];

    // Sessions of each written table, and its reported points
    let mut tables: Vec<((String, String, String, String, &'static str), Vec<(f64, Option<f64>)>, Vec<usize>)> = Vec::new();
    let mut left_out = Vec::new();
    for (number, session) in sweeps[0].sessions.iter().enumerate() {
        let bench = &sweeps[0].benches[session.cell];
        let constraint = &bench.cell.constraints[session.constraint];
        let table_name = if session.stimulus.constrained_rises { "rise_constraint" } else { "fall_constraint" };
        let key = (bench.cell.name.clone(), constraint.pin.clone(), constraint.related_pin.clone(), constraint.timing_type.clone(), table_name);
        let Some(table) = libraries[0].seconds_table(&ArcTable::new(&key.0, &key.1, &key.2, &key.3, table_name))? else {
            if !listed_as_left_out(pending, &key.0, &key.3, fresh.name) {
                bail!("{} {} {} {table_name} is not in the fresh library, and the pending list does not name it as left out", key.0, key.3, key.1);
            }
            let name = format!("{} {} {} {table_name}", key.0, key.3, key.1);
            if !left_out.contains(&name) {
                left_out.push(name);
            }
            continue;
        };
        match tables.iter_mut().find(|(known, _, _)| *known == key) {
            Some((_, _, sessions)) => sessions.push(number),
            None => tables.push((key, reported_points(&table.index_1, &table.index_2), vec![number])),
        }
    }
    if tables.is_empty() {
        bail!("the fresh library holds no constraint table");
    }

    // Seeds: each corner's written value, or each side state's own value.
    // A side state of its own is bisected over the whole table, as the
    // library run does, so that each point is predicted from its neighbours.
    let point_of = |(constrained, related): (f64, Option<f64>), seed: Option<f64>| ConstraintPoint { constrained, related: related.unwrap_or(0.0), seed };
    let mut seeds: Vec<[Vec<Vec<std::result::Result<f64, String>>>; 2]> = Vec::new();
    let mut own_jobs = Vec::new();
    let mut own_keys = Vec::new();
    for (position, ((cell, pin, related_pin, timing_type, table_name), points, sessions)) in tables.iter().enumerate() {
        let mut written = [Vec::new(), Vec::new()];
        let mut grid = Vec::new();
        for corner_number in 0..2 {
            let table = libraries[corner_number]
                .required_seconds_table(&ArcTable::new(cell, pin, related_pin, timing_type, table_name))
                .with_context(|| format!("{} holds no {cell} {timing_type} {pin} {table_name}", names[corner_number]))?;
            for &(constrained, related) in points {
                let i = table.index_1.iter().position(|v| *v == constrained).context("reported point off the index")?;
                let j = match related {
                    Some(related) => table.index_2.iter().position(|v| *v == related).with_context(|| format!("{} {cell} {timing_type}: another index", names[corner_number]))?,
                    None => 0,
                };
                written[corner_number].push(table.values[i][j]);
            }
            let related_axis: Vec<Option<f64>> = if table.index_2.is_empty() { vec![None] } else { table.index_2.iter().map(|&v| Some(v)).collect() };
            grid = related_axis.iter().flat_map(|&related| table.index_1.iter().map(move |&constrained| (constrained, related))).collect();
        }
        let mut by_session = [Vec::new(), Vec::new()];
        for (k, &number) in sessions.iter().enumerate() {
            for corner_number in 0..2 {
                if sessions.len() == 1 {
                    by_session[corner_number].push(written[corner_number].iter().map(|&value| Ok(value)).collect());
                } else {
                    by_session[corner_number].push(Vec::new());
                    let entry = &sweeps[corner_number].sessions[number];
                    let unseeded: Vec<ConstraintPoint> = grid.iter().map(|&point| point_of(point, None)).collect();
                    let name = format!("{cell}_{pin}_{timing_type}_s{}_{table_name}_{}_own", entry.state, names[corner_number]);
                    own_jobs.push(sweeps[corner_number].benches[entry.cell].constraint_job(&name, &entry.stimulus, thresholds, &unseeded, &Mode::Bisection)?);
                    own_keys.push((position, k, corner_number, grid.clone()));
                }
            }
        }
        seeds.push(by_session);
    }
    // A side state whose own run or point fails seeds no fine search there,
    // and the point is listed with the reason
    if !own_jobs.is_empty() {
        for ((job, outcome), (position, k, corner_number, grid)) in own_jobs.iter().zip(runner.run_each(&own_jobs)?).zip(&own_keys) {
            let reported = &tables[*position].1;
            let results = match outcome {
                Ok(results) => results,
                Err(error) => {
                    let reason = format!("{error:#}");
                    seeds[*position][*corner_number][*k].extend(reported.iter().map(|_| Err(reason.clone())));
                    continue;
                }
            };
            let pulse = tables[*position].0.3 == "min_pulse_width";
            let values = search_values(&results, grid.len(), RESOLUTION, pulse).with_context(|| format!("session {}", job.name))?;
            for point in reported {
                let at = grid.iter().position(|known| known == point).context("reported point off the grid")?;
                let value = values[at].value.clone().map_err(|reason| format!("session {}: {reason}", job.name));
                seeds[*position][*corner_number][*k].push(value);
            }
        }
    }

    // Fine search of every session at both corners
    let mode = Mode::Around { half_width: CHANGE_HALF_WIDTH, resolution: CHANGE_RESOLUTION };
    // Greatest over side states, at each corner and point
    let mut found: Vec<[Vec<Vec<std::result::Result<f64, String>>>; 2]> = tables.iter().map(|(_, points, _)| [vec![Vec::new(); points.len()], vec![Vec::new(); points.len()]]).collect();

    // Only the seeded points of a session are searched; each keeps its place
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for (position, ((cell, pin, _, timing_type, table_name), points, sessions)) in tables.iter().enumerate() {
        for (k, &number) in sessions.iter().enumerate() {
            for corner_number in 0..2 {
                let entry = &sweeps[corner_number].sessions[number];
                let mut seeded = Vec::new();
                let mut places = Vec::new();
                for (place, (&point, seed)) in points.iter().zip(&seeds[position][corner_number][k]).enumerate() {
                    match seed {
                        Ok(seed) => {
                            seeded.push(point_of(point, Some(*seed)));
                            places.push(place);
                        }
                        Err(reason) => found[position][corner_number][place].push(Err(reason.clone())),
                    }
                }
                if seeded.is_empty() {
                    continue;
                }
                let name = format!("{cell}_{pin}_{timing_type}_s{}_{table_name}_{}", entry.state, names[corner_number]);
                jobs.push(sweeps[corner_number].benches[entry.cell].constraint_job(&name, &entry.stimulus, thresholds, &seeded, &mode)?);
                keys.push((position, corner_number, places));
            }
        }
    }

    // A session whose run fails gives no value at any of its points, which
    // are then listed with the reason, so that one run does not end the rest
    let outcomes = runner.run_each(&jobs)?;
    for ((job, outcome), (position, corner_number, places)) in jobs.iter().zip(outcomes).zip(&keys) {
        let results = match outcome {
            Ok(results) => results,
            Err(error) => {
                let reason = format!("{error:#}");
                for &place in places {
                    found[*position][*corner_number][place].push(Err(reason.clone()));
                }
                continue;
            }
        };
        let pulse = tables[*position].0.3 == "min_pulse_width";
        let values = search_values(&results, places.len(), CHANGE_RESOLUTION, pulse).with_context(|| format!("session {}", job.name))?;
        for (&place, value) in places.iter().zip(values) {
            found[*position][*corner_number][place].push(value.value);
        }
    }
    // A point that fails at either corner gives no change, and is returned
    // with its reason
    let mut changes = Vec::new();
    let mut failed = Vec::new();
    for (((cell, pin, related_pin, timing_type, table), points, _), [at_fresh, at_aged]) in tables.iter().zip(&found) {
        for (k, &(constrained, related)) in points.iter().enumerate() {
            let label = format!("{cell} {timing_type} {pin} {table} at {:.1} ps{}", constrained * 1e12, related.map_or(String::new(), |r| format!(", {:.1} ps", r * 1e12)));
            match (greatest_of(&at_fresh[k], &format!("{label}, {}", names[0])), greatest_of(&at_aged[k], &format!("{label}, {}", names[1]))) {
                (Ok(fresh), Ok(aged)) => changes.push(ConstraintChange {
                    cell: cell.clone(),
                    pin: pin.clone(),
                    related_pin: related_pin.clone(),
                    timing_type: timing_type.clone(),
                    table,
                    constrained,
                    related,
                    fresh,
                    aged,
                }),
                (Err(error), _) | (_, Err(error)) => failed.push(format!("{error:#}")),
            }
        }
    }
    Ok(ConstraintChanges { changes, left_out, failed })
}

// The changes found, the tables left out of the fresh library, and the
// points that failed with their reasons
#[derive(Clone, Debug, Default)]
pub struct ConstraintChanges {
    pub changes: Vec<ConstraintChange>,
    pub left_out: Vec<String>,
    pub failed: Vec<String>,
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

    // Both libraries are paired before any simulation
    let paths = [crate::derate::library_path(fresh.name), crate::derate::library_path(aged.name)];
    crate::derate::check_roles(fresh.name, aged.name)?;
    let files = [LibertyFile::read(&paths[0])?, LibertyFile::read(&paths[1])?];
    let derates = crate::derate::derate_files(&files[0], &files[1], &paths[0], &paths[1])?;
    let pending = std::fs::read_to_string(crate::pending::PENDING_FILE).with_context(|| format!("reading {}", crate::pending::PENDING_FILE))?;

    let found = constraint_changes(kit, aged, [&files[0], &files[1]], &pending, &thresholds, &runner)?;
    for name in &found.left_out {
        println!("derate: {name} is left out of the libraries and listed, so it is not compared");
    }
    for reason in &found.failed {
        println!("derate: no change at {reason}");
    }
    let rows: Vec<crate::derate::ConstraintRow> = found
        .changes
        .iter()
        .map(|change| crate::derate::ConstraintRow {
            cell: change.cell.clone(),
            timing_type: change.timing_type.clone(),
            pin: change.pin.clone(),
            related_pin: change.related_pin.clone(),
            table: change.table.to_string(),
            point: crate::derate::TablePoint { index_1: in_ns(change.constrained), index_2: change.related.map(in_ns) },
            fresh_ps: change.fresh * 1e12,
            aged_ps: change.aged * 1e12,
        })
        .collect();
    let command = format!("btikit derate --corner {}", aged.name);
    let written = crate::derate::write_corner_files(&derates, aged.name, Some(&rows), &command)?;

    // Tables and points without a change, said plainly in the report
    let report = &written[0];
    let mut text = std::fs::read_to_string(report).with_context(|| format!("reading {}", report.display()))?;
    text.push_str("\n## 5 Constraints not compared\n\n");
    if found.left_out.is_empty() && found.failed.is_empty() {
        text.push_str("Every constraint table of the fresh library was compared at its reported points.\n");
    } else {
        if !found.left_out.is_empty() {
            text.push_str("The tables below are left out of the fresh library and stand on the pending list, so they are not compared:\n\n");
            for name in &found.left_out {
                text.push_str(&format!("- {name}\n"));
            }
        }
        if !found.failed.is_empty() {
            if !found.left_out.is_empty() {
                text.push('\n');
            }
            text.push_str("The points below failed their search at a corner, so they give no change:\n\n");
            for reason in &found.failed {
                text.push_str(&format!("- {reason}\n"));
            }
        }
    }
    std::fs::write(report, text).with_context(|| format!("writing {}", report.display()))?;
    println!("derate: {} constraint points searched again at both corners in {:.1} s", rows.len(), started.elapsed().as_secs_f64());

    // Runs that fail everywhere, a missing ngspice for one, compare nothing
    if rows.is_empty() {
        bail!("no constraint point was compared at both corners; {} failed", found.failed.len());
    }
    Ok(written)
}

// An index value in the library's ns, to the 0.1 fs that its index holds
fn in_ns(seconds: f64) -> f64 {
    (seconds * 1e16).round() / 1e7
}

// ---------------------------------------------------------------------------
// Second simulation
// ---------------------------------------------------------------------------

// Share of the characterised change within which the changes of each shift
// alone must add up to it
pub const SHIFT_AGREEMENT: f64 = 0.10;

// The characterised aged-minus-fresh delay against the sum of the changes
// that each shift gives alone; the characterised change must be a slowing
pub fn shifts_add_up(characterised: f64, pmos_alone: f64, nmos_alone: f64) -> Result<()> {
    if !(characterised.is_finite() && pmos_alone.is_finite() && nmos_alone.is_finite()) {
        bail!("the changes are not all finite");
    }
    if characterised <= 0.0 {
        bail!("the characterised change {:+.4} ps is no slowing", characterised * 1e12);
    }
    let sum = pmos_alone + nmos_alone;
    if (sum - characterised).abs() > SHIFT_AGREEMENT * characterised {
        bail!("the shifts alone add up to {:+.4} ps against {:+.4} ps characterised", sum * 1e12, characterised * 1e12);
    }
    Ok(())
}

// A PMOS shift moves a rising output more than a falling one, and an NMOS
// shift a falling one more; each pair is (PMOS alone, NMOS alone)
pub fn sense_is_right(rising: (f64, f64), falling: (f64, f64)) -> Result<()> {
    if !(rising.0 > falling.0 && falling.1 > rising.1) {
        bail!(
            "PMOS shift {:+.4} ps rising, {:+.4} ps falling; NMOS shift {:+.4} ps rising, {:+.4} ps falling",
            rising.0 * 1e12,
            falling.0 * 1e12,
            rising.1 * 1e12,
            falling.1 * 1e12
        );
    }
    Ok(())
}
