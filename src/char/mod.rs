// ---------------------------------------------------------------------------
// mod.rs    delay, slew and capacitance characterisation
// ---------------------------------------------------------------------------

pub mod aged;
pub mod constraint;
pub mod constraint_grid;
pub mod deck;
pub mod grid;
pub mod library;
pub mod sequential;
pub mod stages;
pub mod sweep;
pub mod table;

use crate::cells::{CELL_DIR, CellDescription, described_cells};
use crate::header::read_header;
use crate::kit::{CORNERS, Corner, Kit};
use crate::lef::cell_area;
use crate::liberty::write_library;
use crate::model::Header;
use crate::runner::Runner;
use anyhow::{Context, Result, bail};
use grid::{CornerSweep, GRID_REPORT, GROUPS, GridIndex, IndexGroup, MAX_ROUNDS, Refinement, group_of, refine, report, with_earlier_constraints, worst_checks};
use library::{cell_models, measure_capacitances, prepare};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;
use sweep::Sweep;
use constraint::ConstraintSweep;
use constraint_grid::{
    CONSTRAINT_INDEX, ConstraintIndex, MAX_CONSTRAINT_ROUNDS, PULSE_TYPE, check_section, constraint_bounds, constraint_checks, constraint_files, constraint_start, pulse_files,
    refine_constraints, refine_pulse,
};

pub const RUN_FOLDER: &str = "build/runs";
pub const LIBERTY_DIR: &str = "liberty";

// ---------------------------------------------------------------------------
// Edges and thresholds
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

// Header thresholds as fractions of the swing
#[derive(Clone, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub lower_rise: f64,
    pub upper_rise: f64,
    pub lower_fall: f64,
    pub upper_fall: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    pub fn from_header(header: &Header) -> Result<Thresholds> {
        let thresholds = Thresholds {
            input_rise: header.input_threshold_pct_rise / 100.0,
            input_fall: header.input_threshold_pct_fall / 100.0,
            output_rise: header.output_threshold_pct_rise / 100.0,
            output_fall: header.output_threshold_pct_fall / 100.0,
            lower_rise: header.slew_lower_threshold_pct_rise / 100.0,
            upper_rise: header.slew_upper_threshold_pct_rise / 100.0,
            lower_fall: header.slew_lower_threshold_pct_fall / 100.0,
            upper_fall: header.slew_upper_threshold_pct_fall / 100.0,
            slew_derate: header.slew_derate_from_library,
        };
        let shares = [
            thresholds.input_rise,
            thresholds.input_fall,
            thresholds.output_rise,
            thresholds.output_fall,
            thresholds.lower_rise,
            thresholds.upper_rise,
            thresholds.lower_fall,
            thresholds.upper_fall,
        ];
        if shares.iter().any(|share| !(share.is_finite() && *share > 0.0 && *share < 1.0)) {
            bail!("header thresholds must lie strictly between 0 and 100 %: {header:?}");
        }
        if thresholds.lower_rise >= thresholds.upper_rise || thresholds.lower_fall >= thresholds.upper_fall {
            bail!("header slew thresholds: the lower one is not below the upper one");
        }
        if !(thresholds.slew_derate.is_finite() && thresholds.slew_derate > 0.0) {
            bail!("header slew_derate_from_library is {}", thresholds.slew_derate);
        }
        Ok(thresholds)
    }

    pub fn slew_band(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.lower_rise, self.upper_rise),
            Edge::Fall => (self.lower_fall, self.upper_fall),
        }
    }

    // Output levels between which a slew is timed, in time order: a falling
    // output goes from its upper threshold down to the lower one.
    pub fn slew_levels(&self, edge: Edge, vdd: f64) -> (f64, f64) {
        let (lower, upper) = self.slew_band(edge);
        match edge {
            Edge::Rise => (lower * vdd, upper * vdd),
            Edge::Fall => (upper * vdd, lower * vdd),
        }
    }

    pub fn input_level(&self, edge: Edge, vdd: f64) -> f64 {
        match edge {
            Edge::Rise => self.input_rise * vdd,
            Edge::Fall => self.input_fall * vdd,
        }
    }

    pub fn output_level(&self, edge: Edge, vdd: f64) -> f64 {
        match edge {
            Edge::Rise => self.output_rise * vdd,
            Edge::Fall => self.output_fall * vdd,
        }
    }

    // Full 0 to 100 % time of a straight input ramp whose table transition is the index
    pub fn ramp_time(&self, transition: f64, edge: Edge) -> f64 {
        let (lower, upper) = self.slew_band(edge);
        transition * self.slew_derate / (upper - lower)
    }

    // Table transition from the measured time between the slew thresholds
    pub fn table_slew(&self, measured: f64) -> f64 {
        measured / self.slew_derate
    }
}

// ---------------------------------------------------------------------------
// Commands
// ---------------------------------------------------------------------------

// Splits "cell" or "cell:PIN" (arcs from PIN only) and sorts the cells into
// their index groups, in the order given.
fn grouped(cells: &[String]) -> Result<Vec<(IndexGroup, Vec<String>)>> {
    let mut groups: Vec<(IndexGroup, Vec<String>)> = GROUPS.iter().map(|group| (*group, Vec::new())).collect();
    for cell in cells {
        let name = cell.split(':').next().unwrap_or_default();
        let description = CellDescription::load(Path::new(CELL_DIR), name)?;
        let group = group_of(description.is_sequential());
        groups.iter_mut().find(|(kept, _)| *kept == group).unwrap().1.push(cell.clone());
    }
    Ok(groups.into_iter().filter(|(_, cells)| !cells.is_empty()).collect())
}

// Fresh corners of the refinement, or the one given
pub fn grid_corners(given: Option<&Corner>) -> Vec<Corner> {
    match given {
        Some(corner) => vec![corner.clone()],
        None => CORNERS.iter().filter(|corner| corner.shift_file.is_none()).cloned().collect(),
    }
}

// Generator line of btikit grid, which reproduces the written files
pub fn grid_generator(given: Option<&Corner>, from_committed: bool) -> String {
    let mut command = "btikit grid".to_string();
    if let Some(corner) = given {
        command.push_str(&format!(" --corner {}", corner.name));
    }
    if from_committed {
        command.push_str(" --from-committed");
    }
    command
}

// Index that a group's refinement starts from
pub fn grid_start(group: &IndexGroup, from_committed: bool) -> Result<GridIndex> {
    if !from_committed {
        return Ok(GridIndex::initial());
    }
    let index = GridIndex::read(Path::new(group.file))?;
    index.check_ends().with_context(|| format!("in {}", group.file))?;
    Ok(index)
}

fn corner_sweeps(kit: &Kit, corners: &[Corner], cells: &[String], thresholds: &Thresholds, folder: &str, workers: usize) -> Result<Vec<CornerSweep>> {
    let mut sweeps = Vec::new();
    for corner in corners {
        let benches = prepare(kit, corner, Path::new(CELL_DIR), cells)?;
        sweeps.push(CornerSweep {
            corner: corner.name,
            sweep: Sweep::new(benches, thresholds.clone())?,
            runner: Runner::new(kit, Path::new(RUN_FOLDER).join(folder).join(corner.name), workers),
        });
    }
    Ok(sweeps)
}

// Refines the index of each group at the fresh corners, or at the one given,
// and writes the index files and report.
pub fn grid_command(kit: &Kit, given: Option<&Corner>, from_committed: bool, workers: usize) -> Result<()> {
    let started = Instant::now();
    let command = grid_generator(given, from_committed);
    let corners = grid_corners(given);
    let names: Vec<&str> = corners.iter().map(|corner| corner.name).collect();
    let header = read_header(&kit.typical_liberty())?;
    let thresholds = Thresholds::from_header(&header)?;

    // Every start is read before the first run, so a bad file costs no simulation
    let mut groups = Vec::new();
    for (group, cells) in grouped(&described_cells(Path::new(CELL_DIR))?)? {
        let start = grid_start(&group, from_committed)?;
        groups.push((group, cells, start));
    }

    let mut refinements = Vec::new();
    for (group, cells, start) in groups {
        let mut sweeps = corner_sweeps(kit, &corners, &cells, &thresholds, "grid", workers)?;
        let refinement = refine(&mut sweeps, start, MAX_ROUNDS)?;
        let runs: usize = sweeps.iter().map(|corner| corner.sweep.runs).sum();
        println!(
            "{}: {} transitions by {} loads, {runs} ngspice runs",
            group.name,
            refinement.index.transitions.len(),
            refinement.index.loads.len()
        );
        refinements.push((group, refinement));
    }
    let total = started.elapsed().as_secs_f64();
    let listed: Vec<(IndexGroup, &Refinement)> = refinements.iter().map(|(group, refinement)| (*group, refinement)).collect();
    let earlier = std::fs::read_to_string(GRID_REPORT).ok();
    let text = with_earlier_constraints(&report(&listed, &names, from_committed, &command, total), earlier.as_deref());
    write_text(Path::new(GRID_REPORT), &text)?;

    let mut misses = Vec::new();
    for (group, refinement) in &refinements {
        if refinement.converged {
            refinement.index.write(Path::new(group.file), &names, &command)?;
        } else {
            misses.extend(refinement.misses().iter().map(|(corner, check)| format!("{corner}: {}", check.describe())));
        }
    }
    if !misses.is_empty() {
        bail!("an index did not converge in {MAX_ROUNDS} rounds; missing tables:\n{}", misses.join("\n"));
    }
    println!("{GRID_REPORT}: written in {total:.1} s");
    Ok(())
}

// Compares every midpoint of the written indices at the fresh corners, or at
// the one given, changing nothing.
pub fn grid_check_command(kit: &Kit, given: Option<&Corner>, workers: usize) -> Result<()> {
    let started = Instant::now();
    let corners = grid_corners(given);
    let header = read_header(&kit.typical_liberty())?;
    let thresholds = Thresholds::from_header(&header)?;

    let mut groups = Vec::new();
    for (group, cells) in grouped(&described_cells(Path::new(CELL_DIR))?)? {
        let index = GridIndex::read(Path::new(group.file))?;
        groups.push((group, cells, index));
    }

    let mut missed = Vec::new();
    for (group, cells, index) in groups {
        let mut sweeps = corner_sweeps(kit, &corners, &cells, &thresholds, "grid_check", workers)?;
        let refinement = refine(&mut sweeps, index, 1)?;
        for (corner, figure) in refinement.corners.iter().zip(&refinement.rounds[0].corners) {
            for check in worst_checks(&corner.checks) {
                println!("{}: {:.2} of its limit: {}", corner.corner, check.ratio, check.describe());
            }
            println!(
                "{}: {} midpoints at {}, {} misses, {} ngspice runs",
                group.name,
                figure.checks,
                corner.corner,
                figure.misses,
                figure.runs
            );
            if figure.misses > 0 {
                missed.push(format!("{} at {} of {}", figure.misses, corner.corner, group.name));
            }
        }
    }
    println!("checked in {:.1} s", started.elapsed().as_secs_f64());
    if !missed.is_empty() {
        bail!("the indices miss at midpoints: {}", missed.join(", "));
    }
    Ok(())
}

// The part of a library's generator line that names who wrote the tables
// taken from it. The earlier line names its own takings the same way; a
// table that it searched itself was written by its command. Where only some
// tables of a kind were taken, the note gives how many, and the rest were
// searched by the run whose line it ends.
pub fn reuse_note(earlier: &str, taken: &constraint::Taken) -> String {
    let command = earlier.split("; ").next().unwrap_or(earlier).trim();
    // The writer of a kind that the earlier line took only in part is its
    // source and the earlier command, which searched the rest
    let writer = |kind: &str| {
        let clauses: Vec<&str> = earlier.split("; ").skip(1).flat_map(|note| note.split(", and ")).collect();
        let clause = clauses.iter().find(|clause| clause.contains(&format!("{kind} tables ")));
        match clause.and_then(|clause| clause.split_once(" by ").map(|(head, source)| (head, source.trim()))) {
            Some((head, source)) if head.contains(" of its ") => format!("{source} and {command}"),
            Some((_, source)) => source.to_string(),
            None => command.to_string(),
        }
    };
    let pulse_writer = writer("pulse-width");
    let two_axis_writer = writer("two-axis constraint");
    let share = |count: usize, of: usize| if count == of { "its".to_string() } else { format!("{count} of its {of}") };
    let pulses = format!("{} pulse-width tables", share(taken.pulses, taken.pulses_of));
    let two_axis = format!("{} two-axis constraint tables", share(taken.two_axis, taken.two_axis_of));
    match (taken.two_axis > 0, taken.pulses > 0) {
        (true, true) => format!("; {pulses} were written by {pulse_writer}, and {two_axis} by {two_axis_writer}"),
        (true, false) => format!("; {two_axis} were written by {two_axis_writer}"),
        (false, true) => format!("; {pulses} were written by {pulse_writer}"),
        (false, false) => String::new(),
    }
}

// Characterises the cells on their group's index and writes the corner's library.
// Constraint tables are written for the constraints that a selector names,
// and for every constraint of a whole cell only when --constraints names that
// cell, or names none.
pub fn char_command(
    kit: &Kit,
    corner: &Corner,
    cells: &[String],
    out: Option<&Path>,
    constraints: Option<&[String]>,
    left_out: &[String],
    sample_index: bool,
    reuse: Option<&Path>,
    workers: usize,
) -> Result<()> {
    let started = Instant::now();
    let header = read_header(&kit.typical_liberty())?;
    let thresholds = Thresholds::from_header(&header)?;
    let mut generator = format!("btikit char --corner {}", corner.name);
    if let Some(named) = constraints {
        generator.push_str(" --constraints");
        for cell in named {
            generator.push_str(&format!(" {cell}"));
        }
    }
    if !cells.is_empty() {
        generator.push_str(&format!(" --cells {}", cells.join(" ")));
    }
    if !left_out.is_empty() {
        generator.push_str(&format!(" --leave-out {}", left_out.join(" ")));
    }
    if sample_index {
        generator.push_str(" --sample-index");
    }
    // An earlier library whose tables are taken, read once
    let earlier = match reuse {
        Some(reuse) => {
            let text = std::fs::read_to_string(reuse).with_context(|| format!("reading {}", reuse.display()))?;
            let line = text
                .lines()
                .next()
                .and_then(|line| line.strip_prefix("/* Generated file, written by "))
                .and_then(|line| line.strip_suffix(" */"))
                .with_context(|| format!("{} does not start with btikit's generator line", reuse.display()))?
                .to_string();
            generator.push_str(&format!(" --reuse {}", reuse.display()));
            Some((reuse.display().to_string(), text, line))
        }
        None => None,
    };
    if let Some(out) = out {
        generator.push_str(&format!(" --out {}", out.display()));
    }
    let mut taken = constraint::Taken::default();
    let cells = if cells.is_empty() { described_cells(Path::new(CELL_DIR))? } else { cells.to_vec() };
    let keeps = constraint_keeper(&cells, constraints)?;
    let leaves = constraint_leaver(&cells, constraints, left_out)?;
    let runner = Runner::new(kit, Path::new(RUN_FOLDER).join(format!("char_{}", corner.name)), workers);

    let mut models = Vec::new();
    let mut runs = 0;
    for (group, members) in grouped(&cells)? {
        let index = GridIndex::read(Path::new(group.file))?;
        let mut benches = prepare(kit, corner, Path::new(CELL_DIR), &members)?;
        for (bench, member) in benches.iter_mut().zip(&members) {
            if !keeps(member) {
                bench.cell.constraints.clear();
            }
            let name = bench.cell.name.clone();
            bench.cell.constraints.retain(|constraint| !leaves(&name, &constraint.timing_type));
        }
        let capacitances = measure_capacitances(&benches, &thresholds, &runner)?;
        runs += capacitances.len();
        let mut sweep = Sweep::new(benches, thresholds.clone())?;
        sweep.measure(&runner, &index.transitions, &index.loads)?;
        runs += sweep.runs;

        // Constraints of the cells that have any, on their own index
        let constrained = sweep.benches.iter().any(|bench| !bench.cell.constraints.is_empty());
        let mut constraint_sweep = None;
        if constrained {
            let mut constraint_index = ConstraintIndex::read(Path::new(CONSTRAINT_INDEX))?;
            if sample_index {
                constraint_index = constraint_index.sample();
            }
            let constraint_started = Instant::now();
            let mut measured = ConstraintSweep::new(sweep.benches.clone(), thresholds.clone())?;

            // An aged corner searches around the fresh corner's written values
            if corner.shift_file.is_some() {
                let fresh = Path::new(LIBERTY_DIR).join(format!("{}.lib", corner.fresh()?.name));
                let text = std::fs::read_to_string(&fresh).with_context(|| format!("reading {}", fresh.display()))?;
                let seeded = measured.seed_from(&text, &fresh.display().to_string())?;
                println!("constraints: {seeded} points seeded from {}", fresh.display());
            }
            // Tables of an earlier library on the same index
            if let Some((name, text, _)) = &earlier {
                let group_taken = measured.reuse_from(text, name, corner.name, &constraint_index)?;
                println!(
                    "constraints: {} of {} two-axis tables and {} of {} pulse widths taken from {name} and not searched again",
                    group_taken.two_axis, group_taken.two_axis_of, group_taken.pulses, group_taken.pulses_of
                );
                taken += group_taken;
            }
            measured.measure(&runner, &constraint_index)?;
            let seconds = constraint_started.elapsed().as_secs_f64();
            for (bench, count) in measured.benches.iter().zip(&measured.counts) {
                if count.points > 0 {
                    println!(
                        "constraints of {}: {} sessions, {} points, {} transients, {:.2} a point, {} pulse-width restarts",
                        bench.cell.name,
                        count.sessions,
                        count.points,
                        count.transients,
                        count.per_point(),
                        count.restarts
                    );
                }
            }
            println!("constraints: {} ngspice sessions in {seconds:.1} s", measured.runs);
            runs += measured.runs;
            constraint_sweep = Some((measured, constraint_index));
        }

        let mut areas = BTreeMap::new();
        for bench in &sweep.benches {
            areas.insert(bench.cell.name.clone(), cell_area(&kit.stdcell_lef(), &bench.cell.name)?);
        }
        let constraints = constraint_sweep.as_ref().map(|(measured, constraint_index)| (measured, constraint_index));
        models.extend(cell_models(&sweep, &index, constraints, &capacitances, &areas)?);
    }

    // Cells in the order given
    let order: Vec<&str> = cells.iter().map(|cell| cell.split(':').next().unwrap_or_default()).collect();
    models.sort_by_key(|model| order.iter().position(|name| *name == model.name));
    let default_path = PathBuf::from(LIBERTY_DIR).join(format!("{}.lib", corner.name));
    let path = out.map(Path::to_path_buf).unwrap_or(default_path);
    // The taken tables keep the generator line of the library they came from
    if let Some((_, _, line)) = &earlier {
        generator.push_str(&reuse_note(line, &taken));
    }
    write_library(&path, &format!("btikit_sg13g2_{}", corner.name), &generator, corner, &header, &models)?;
    println!(
        "{}: {} cells, {runs} ngspice runs in {:.1} s",
        path.display(),
        models.len(),
        started.elapsed().as_secs_f64()
    );
    Ok(())
}

// Whether a member of --cells keeps its constraints: a selector keeps the
// constraints that it names, a whole cell all of its own only when
// --constraints names it or names no cell. A named cell that is not among the
// whole cells, that describes no constraint or that is named twice is refused.
pub fn constraint_keeper<'a>(cells: &'a [String], constraints: Option<&'a [String]>) -> Result<impl Fn(&str) -> bool + 'a> {
    let named = constraints.unwrap_or_default();
    for (position, name) in named.iter().enumerate() {
        if named[..position].contains(name) {
            bail!("--constraints names {name} twice");
        }
        if !cells.iter().any(|cell| cell == name) {
            bail!("--constraints names {name}, which is not a whole cell of this run");
        }
        if CellDescription::load(Path::new(CELL_DIR), name)?.constraints.is_empty() {
            bail!("--constraints names {name}, which describes no constraint");
        }
    }
    Ok(move |member: &str| member.contains(':') || constraints.is_some_and(|named| named.is_empty() || named.iter().any(|name| name == member)))
}

// Whether --leave-out names a constraint kind of a cell (CELL:TIMING_TYPE),
// whose tables are then not written. An entry must name a whole cell of the
// run whose constraints are kept and that describes the timing type, once.
pub fn constraint_leaver<'a>(cells: &'a [String], constraints: Option<&'a [String]>, left_out: &'a [String]) -> Result<impl Fn(&str, &str) -> bool + 'a> {
    let keeps = constraint_keeper(cells, constraints)?;
    let mut named: Vec<(&str, &str)> = Vec::new();
    for entry in left_out {
        let Some((cell, timing_type)) = entry.split_once(':') else {
            bail!("--leave-out takes CELL:TIMING_TYPE, not {entry}");
        };
        if named.contains(&(cell, timing_type)) {
            bail!("--leave-out names {entry} twice");
        }
        if !cells.iter().any(|member| member == cell) {
            bail!("--leave-out names {cell}, which is not a whole cell of this run");
        }
        if !keeps(cell) {
            bail!("--leave-out names {cell}, whose constraints this run does not write");
        }
        if !CellDescription::load(Path::new(CELL_DIR), cell)?.constraints.iter().any(|constraint| constraint.timing_type == timing_type) {
            bail!("--leave-out names {entry}, which {cell} does not describe");
        }
        named.push((cell, timing_type));
    }
    Ok(move |cell: &str, timing_type: &str| named.contains(&(cell, timing_type)))
}

// Cells of the sequential group that carry constraints, or the given ones
fn constrained_cells(given: &[String]) -> Result<Vec<String>> {
    if !given.is_empty() {
        return Ok(given.to_vec());
    }
    let mut cells = Vec::new();
    for cell in described_cells(Path::new(CELL_DIR))? {
        if !CellDescription::load(Path::new(CELL_DIR), &cell)?.constraints.is_empty() {
            cells.push(cell);
        }
    }
    if cells.is_empty() {
        bail!("no cell in {CELL_DIR} describes a constraint");
    }
    Ok(cells)
}

// Command line of a constraint refinement, as its files name it
fn constraint_command_text(base: &str, rounds: usize, cells: &[String]) -> String {
    let mut command = base.to_string();
    if rounds != MAX_CONSTRAINT_ROUNDS {
        command.push_str(&format!(" --rounds {rounds}"));
    }
    if !cells.is_empty() {
        command.push_str(&format!(" --cells {}", cells.join(" ")));
    }
    command
}

// Refines the constraint index at one corner, writes it and its section of
// the grid report
pub fn grid_constraints_command(kit: &Kit, corner: &Corner, cells: &[String], rounds: usize, workers: usize) -> Result<()> {
    let started = Instant::now();
    let command = constraint_command_text(&format!("btikit grid --constraints --corner {}", corner.name), rounds, cells);
    let thresholds = Thresholds::from_header(&read_header(&kit.typical_liberty())?)?;
    let runner = Runner::new(kit, Path::new(RUN_FOLDER).join("grid_constraints"), workers);
    let mut benches = prepare(kit, corner, Path::new(CELL_DIR), &constrained_cells(cells)?)?;
    for bench in &mut benches {
        bench.cell.constraints.retain(|constraint| constraint.timing_type != PULSE_TYPE);
    }

    // The pulse axis is refined on its own and kept with its generator line
    let (start, pulse_command) = constraint_start(Path::new(CONSTRAINT_INDEX))?;
    let mut sweep = ConstraintSweep::new(benches, thresholds)?;
    let refinement = refine_constraints(&mut sweep, &runner, start, rounds)?;
    let total = started.elapsed().as_secs_f64();
    let earlier = std::fs::read_to_string(GRID_REPORT).with_context(|| format!("reading {GRID_REPORT}; run btikit grid first"))?;
    let (report, index) = constraint_files(&earlier, &refinement, pulse_command.as_deref(), corner.name, &command, total)?;
    write_text(Path::new(GRID_REPORT), &report)?;
    write_text(Path::new(CONSTRAINT_INDEX), &index)?;
    println!(
        "constraints: {} by {} transitions written, {} ngspice sessions in {total:.1} s",
        refinement.written().constrained.len(),
        refinement.written().related.len(),
        sweep.runs
    );
    if !refinement.converged {
        let misses = refinement.checks.iter().filter(|check| check.ratio > 1.0).count();
        println!("the last of {rounds} rounds missed at {misses} midpoints; the index written splits them once more and is not checked");
    }
    Ok(())
}

// Checks every midpoint of the written constraint index at a corner
pub fn grid_constraints_check_command(kit: &Kit, corner: &Corner, cells: &[String], workers: usize) -> Result<()> {
    let started = Instant::now();
    let header = read_header(&kit.typical_liberty())?;
    let thresholds = Thresholds::from_header(&header)?;
    let runner = Runner::new(kit, Path::new(RUN_FOLDER).join(format!("grid_constraints_check_{}", corner.name)), workers);
    let index = ConstraintIndex::read(Path::new(CONSTRAINT_INDEX))?;
    report_with_constraints()?;
    let benches = prepare(kit, corner, Path::new(CELL_DIR), &constrained_cells(cells)?)?;
    let mut sweep = ConstraintSweep::new(benches, thresholds)?;
    let with_middles = |axis: &[f64]| grid::union(axis, &grid::middles(axis, grid::round_transition));
    let measured = ConstraintIndex { constrained: with_middles(&index.constrained), related: with_middles(&index.related), pulse: with_middles(&index.pulse) };
    sweep.measure(&runner, &measured)?;
    let checks = constraint_checks(&sweep, &index)?;
    let mut missed = 0;
    for check in &checks {
        if check.ratio > 1.0 {
            missed += 1;
            println!(
                "miss {} {} {} at {:.1} ps, {:.1} ps: simulated {:.3} ps, interpolated {:.3} ps",
                check.cell, check.arc, check.table, check.transition * 1e12, check.load * 1e12, check.simulated * 1e12, check.interpolated * 1e12
            );
        }
    }
    let mut command = format!("btikit grid --constraints --check --corner {}", corner.name);
    if !cells.is_empty() {
        command.push_str(&format!(" --cells {}", cells.join(" ")));
    }
    let earlier = std::fs::read_to_string(GRID_REPORT).with_context(|| format!("reading {GRID_REPORT}"))?;
    write_text(Path::new(GRID_REPORT), &check_section(&earlier, &checks, corner.name, &command, started.elapsed().as_secs_f64()).with_context(|| format!("in {GRID_REPORT}"))?)?;
    let worst = checks.iter().map(|check| check.ratio).fold(0.0, f64::max);
    println!(
        "constraints: {} midpoints at {}, {missed} misses, worst {:.2} of the limit, {} sessions in {:.1} s",
        checks.len(),
        corner.name,
        worst,
        sweep.runs,
        started.elapsed().as_secs_f64()
    );
    if missed > 0 {
        bail!("the constraint index misses at {missed} midpoints of {}", corner.name);
    }
    Ok(())
}

// Refines the pulse-width axis of the constraint index over the fresh
// corners together, starting from the committed axis, and writes it beside
// the committed two-axis index
pub fn grid_pulse_command(kit: &Kit, cells: &[String], rounds: usize, workers: usize) -> Result<()> {
    let started = Instant::now();
    let command = constraint_command_text("btikit grid --constraints --pulse", rounds, cells);
    let thresholds = Thresholds::from_header(&read_header(&kit.typical_liberty())?)?;
    let committed = std::fs::read_to_string(CONSTRAINT_INDEX).with_context(|| format!("reading {CONSTRAINT_INDEX}"))?;
    let (_, index) = ConstraintIndex::parse(&committed).with_context(|| format!("in {CONSTRAINT_INDEX}"))?;
    report_with_constraints()?;

    // One sweep a fresh corner, pulse widths alone
    let fresh: Vec<&Corner> = crate::kit::CORNERS.iter().filter(|corner| corner.shift_file.is_none()).collect();
    let mut sweeps = Vec::new();
    for corner in &fresh {
        let mut benches = prepare(kit, corner, Path::new(CELL_DIR), &constrained_cells(cells)?)?;
        for bench in &mut benches {
            bench.cell.constraints.retain(|constraint| constraint.timing_type == PULSE_TYPE);
        }
        benches.retain(|bench| !bench.cell.constraints.is_empty());
        sweeps.push((corner.name.to_string(), ConstraintSweep::new(benches, thresholds.clone())?));
    }
    let share = (workers / sweeps.len()).max(1);
    let runners: Vec<Runner> = sweeps.iter().map(|(corner, _)| Runner::new(kit, Path::new(RUN_FOLDER).join(format!("grid_pulse_{corner}")), share)).collect();
    let refinement = refine_pulse(&mut sweeps, &runners, &index, rounds)?;
    let total = started.elapsed().as_secs_f64();
    let earlier = std::fs::read_to_string(GRID_REPORT).with_context(|| format!("reading {GRID_REPORT}"))?;
    let files = pulse_files(&earlier, &committed, &refinement, &command, total)?;
    write_text(Path::new(GRID_REPORT), &files.report)?;
    for (corner, checks) in &refinement.checks {
        for check in checks.iter().filter(|check| check.ratio > 1.0) {
            println!("miss at {corner}: {} {} {} at {:.1} ps: simulated {:.3} ps, interpolated {:.3} ps", check.cell, check.arc, check.table, check.transition * 1e12, check.simulated * 1e12, check.interpolated * 1e12);
        }
    }
    if let Some(index) = &files.index {
        write_text(Path::new(CONSTRAINT_INDEX), index)?;
        println!("pulse axis: {} points written in {total:.1} s", refinement.axis.len());
    }
    files.outcome
}

// The report that a subsection goes into is read before the first run too,
// so that one without its constraint section costs no simulation
fn report_with_constraints() -> Result<()> {
    let text = std::fs::read_to_string(GRID_REPORT).with_context(|| format!("reading {GRID_REPORT}"))?;
    constraint_bounds(&text).with_context(|| format!("in {GRID_REPORT}"))?;
    Ok(())
}

fn write_text(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}
