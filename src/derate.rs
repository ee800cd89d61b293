// ---------------------------------------------------------------------------
// derate.rs    aged over fresh Liberty ratios and OpenSTA derates
// ---------------------------------------------------------------------------

use crate::header::parse_unit;
use crate::kit::corner;
use crate::liberty_reader::{CONSTRAINT_TABLES, LibertyFile, LibertyTable, read_table};
use anyhow::{Context, Result, bail};
use liberty_io::Value;
use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

pub const LIBERTY_FOLDER: &str = "liberty";
pub const REPORT_FOLDER: &str = "reports";
pub const STA_FOLDER: &str = "sta";

// A ratio is taken only from an entry whose fresh value is above this floor.
// Under 10 ps an error of 0.1 ps in either library moves the ratio by more
// than 1 %, so the ratio would show the measurement more than the ageing.
pub const RATIO_FLOOR_PS: f64 = 10.0;

pub use crate::liberty_reader::{ArcTable, DELAY_TABLES, SLEW_TABLES};

// Decimals of a derate in the Tcl
const TCL_DECIMALS: usize = 6;

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

// Index values of one table entry, in the library's own units
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TablePoint {
    pub index_1: f64,
    pub index_2: Option<f64>,
}

impl fmt::Display for TablePoint {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self.index_2 {
            Some(index_2) => write!(formatter, "{}, {}", self.index_1, index_2),
            None => write!(formatter, "{}", self.index_1),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct RatioSpan {
    pub least: f64,
    pub greatest: f64,
    pub mean: f64,
    pub count: usize,
}

// Entry whose fresh value is at or below RATIO_FLOOR_PS
#[derive(Clone, Debug, PartialEq)]
pub struct FloorEntry {
    pub point: TablePoint,
    pub fresh_ps: f64,
    pub aged_ps: f64,
}

impl FloorEntry {
    pub fn difference_ps(&self) -> f64 {
        self.aged_ps - self.fresh_ps
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct ArcRatios {
    pub arc: ArcTable,
    pub entries: usize,
    pub ratios: Option<RatioSpan>,
    pub below_floor: Vec<FloorEntry>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellDerate {
    pub cell: String,
    pub delay_tables: usize,
    pub least: f64,
    pub late: f64,
    pub early: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Derates {
    pub fresh: PathBuf,
    pub aged: PathBuf,
    pub arcs: Vec<ArcRatios>,
    pub cells: Vec<CellDerate>,
}

// One constraint entry of both libraries, reported as aged minus fresh
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintRow {
    pub cell: String,
    pub timing_type: String,
    pub pin: String,
    pub related_pin: String,
    pub table: String,
    pub point: TablePoint,
    pub fresh_ps: f64,
    pub aged_ps: f64,
}

// A lightly stressed instance stays near fresh and a hold path must never
// become easier, so the early derate never exceeds 1.
pub fn early_derate(least: f64) -> f64 {
    least.min(1.0)
}

// ---------------------------------------------------------------------------
// Ratios
// ---------------------------------------------------------------------------

pub fn derate_tables(fresh: &Path, aged: &Path) -> Result<Derates> {
    derate_files(&LibertyFile::read(fresh)?, &LibertyFile::read(aged)?, fresh, aged)
}

// Both libraries read once by the caller
pub fn derate_files(fresh_file: &LibertyFile, aged_file: &LibertyFile, fresh: &Path, aged: &Path) -> Result<Derates> {
    let fresh_library = library_tables(fresh_file)?;
    let aged_library = library_tables(aged_file)?;

    // Units of both libraries
    if fresh_library.time_unit != aged_library.time_unit {
        bail!(
            "time_unit differs: {} in {}, {} in {}",
            fresh_library.time_unit, fresh.display(), aged_library.time_unit, aged.display()
        );
    }
    if fresh_library.load_unit != aged_library.load_unit {
        bail!(
            "capacitive_load_unit differs: {} in {}, {} in {}",
            fresh_library.load_unit, fresh.display(), aged_library.load_unit, aged.display()
        );
    }

    // Rounded, so that 1ns gives exactly 1000 and an entry of 0.01 sits on the floor
    let unit = parse_unit(&fresh_library.time_unit, "s").with_context(|| format!("time_unit of {}", fresh.display()))?;
    let to_ps = (unit * 1e18).round() / 1e6;

    // Cells of both libraries
    for cell in &fresh_library.cells {
        if !aged_library.cells.contains(cell) {
            bail!("cell {cell} of {} is missing in {}", fresh.display(), aged.display());
        }
    }
    for cell in &aged_library.cells {
        if !fresh_library.cells.contains(cell) {
            bail!("cell {cell} of {} is missing in {}", aged.display(), fresh.display());
        }
    }

    // Pair the tables
    let mut aged_tables: BTreeMap<ArcTable, LibertyTable> = aged_library.tables.into_iter().collect();
    let mut arcs = Vec::new();
    for (arc, fresh_table) in &fresh_library.tables {
        let aged_table = aged_tables
            .remove(arc)
            .with_context(|| format!("{arc} is in {} and missing in {}", fresh.display(), aged.display()))?;
        arcs.push(arc_ratios(arc, fresh_table, &aged_table, to_ps)?);
    }
    if let Some(arc) = aged_tables.keys().next() {
        bail!("{arc} is in {} and missing in {}", aged.display(), fresh.display());
    }

    let cells = cell_derates(&fresh_library.cells, &arcs)?;
    Ok(Derates { fresh: fresh.to_path_buf(), aged: aged.to_path_buf(), arcs, cells })
}

fn arc_ratios(arc: &ArcTable, fresh: &LibertyTable, aged: &LibertyTable, to_ps: f64) -> Result<ArcRatios> {
    if fresh.index_1 != aged.index_1 {
        bail!("{arc}: index_1 differs between the fresh and the aged library");
    }
    if fresh.index_2 != aged.index_2 {
        bail!("{arc}: index_2 differs between the fresh and the aged library");
    }

    let mut ratios = Vec::new();
    let mut below_floor = Vec::new();
    for (row, index_1) in fresh.index_1.iter().enumerate() {
        for column in 0..fresh.columns() {
            let point = TablePoint {
                index_1: *index_1,
                index_2: fresh.index_2.as_ref().map(|index| index[column]),
            };
            let fresh_ps = fresh.values[row][column] * to_ps;
            let aged_ps = aged.values[row][column] * to_ps;
            if !fresh_ps.is_finite() || !aged_ps.is_finite() {
                bail!("{arc} at ({point}): fresh {fresh_ps} ps, aged {aged_ps} ps, not both finite");
            }

            if fresh_ps > RATIO_FLOOR_PS {
                if aged_ps <= 0.0 {
                    bail!("{arc} at ({point}): aged value {aged_ps} ps is not positive, against {fresh_ps} ps fresh");
                }
                ratios.push(aged_ps / fresh_ps);
            } else {
                below_floor.push(FloorEntry { point, fresh_ps, aged_ps });
            }
        }
    }

    Ok(ArcRatios {
        arc: arc.clone(),
        entries: ratios.len() + below_floor.len(),
        ratios: ratio_span(&ratios),
        below_floor,
    })
}

pub fn ratio_span(ratios: &[f64]) -> Option<RatioSpan> {
    if ratios.is_empty() {
        return None;
    }
    let least = ratios.iter().copied().fold(f64::INFINITY, f64::min);
    let greatest = ratios.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let mean = ratios.iter().sum::<f64>() / ratios.len() as f64;
    Some(RatioSpan { least, greatest, mean, count: ratios.len() })
}

// Late is the greatest and early comes from the least delay ratio over every
// cell_rise and cell_fall table of the cell.
fn cell_derates(cells: &[String], arcs: &[ArcRatios]) -> Result<Vec<CellDerate>> {
    let mut derates = Vec::new();
    for cell in cells {
        let spans: Vec<RatioSpan> = arcs
            .iter()
            .filter(|ratios| &ratios.arc.cell == cell && ratios.arc.is_delay())
            .filter_map(|ratios| ratios.ratios)
            .collect();
        if spans.is_empty() {
            bail!("cell {cell} has no cell_rise or cell_fall entry above {RATIO_FLOOR_PS} ps, so it has no derate");
        }
        let least = spans.iter().map(|span| span.least).fold(f64::INFINITY, f64::min);
        let late = spans.iter().map(|span| span.greatest).fold(f64::NEG_INFINITY, f64::max);
        derates.push(CellDerate {
            cell: cell.clone(),
            delay_tables: spans.len(),
            least,
            late,
            early: early_derate(least),
        });
    }
    Ok(derates)
}

// ---------------------------------------------------------------------------
// Library tables
// ---------------------------------------------------------------------------

struct LibraryTables {
    time_unit: String,
    load_unit: String,
    cells: Vec<String>,
    tables: Vec<(ArcTable, LibertyTable)>,
}

// Every delay and slew table; a constraint table is left to the constraint
// comparison, and a table of any other kind is refused.
fn library_tables(file: &LibertyFile) -> Result<LibraryTables> {
    let library = file.library();
    let time_unit = library.text("time_unit")?;
    let load_unit = library
        .values("capacitive_load_unit")?
        .iter()
        .map(Value::to_string)
        .collect::<Vec<_>>()
        .join(",");
    let cells = file.cells()?.into_iter().map(|(name, _)| name).collect();

    let mut tables: Vec<(ArcTable, LibertyTable)> = Vec::new();
    for timing in file.timing_groups()? {
        for (name, table_group) in timing.tables() {
            if CONSTRAINT_TABLES.contains(&name) {
                continue;
            }
            let arc = timing.key(name);
            if !DELAY_TABLES.contains(&name) && !SLEW_TABLES.contains(&name) {
                bail!("{}: {arc}: a {name} group is not read", table_group.at());
            }
            if tables.iter().any(|(known, _)| known == &arc) {
                bail!("{}: {arc} is given twice", table_group.at());
            }
            let table = read_table(table_group).with_context(|| arc.to_string())?;
            tables.push((arc, table));
        }
    }
    Ok(LibraryTables { time_unit, load_unit, cells, tables })
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

pub fn report_text(derates: &Derates, constraints: Option<&[ConstraintRow]>, command: &str) -> String {
    let aged_name = corner_name(&derates.aged);
    let mut out = String::new();
    out += &format!("# Ageing derates of {aged_name}\n\n");
    out += &format!(
        "Generated by `{command}`. Every figure below compares the aged library {} with the fresh library {}.\n\n",
        derates.aged.display(),
        derates.fresh.display()
    );

    // Cell derates
    out += "## 1 Cell derates\n\n";
    out += "The OpenSTA derates of each cell are given in the following table. Late is the greatest ratio \
            (aged over fresh) of the cell_rise and cell_fall tables of every arc of the cell, and early is the \
            least such ratio or 1, whichever is smaller, because a lightly stressed instance stays near fresh. \
            No check derate is set, because OpenSTA multiplies checks and a negative hold would become easier.\n\n";
    let mut rows = Vec::new();
    for cell in &derates.cells {
        rows.push(vec![
            cell.cell.clone(),
            cell.delay_tables.to_string(),
            format!("{:.4}", cell.least),
            format!("{:.4}", cell.late),
            format!("{:.4}", cell.early),
        ]);
    }
    out += &markdown_table(&["Cell", "Delay tables", "Least ratio", "Late", "Early"], &[false, true, true, true, true], &rows);

    // Ratios of every table
    out += "\n## 2 Delay and slew ratios\n\n";
    out += &format!(
        "The ratio of each entry is the aged value over the fresh value. A ratio is taken only where the fresh \
         value is above {RATIO_FLOOR_PS} ps, because under that an error of 0.1 ps in either library moves \
         the ratio by more than {:.1} %. The least, greatest and mean ratio of every table are given in the \
         following table.\n\n",
        0.1 / RATIO_FLOOR_PS * 100.0
    );
    let mut rows = Vec::new();
    for ratios in &derates.arcs {
        let arc = &ratios.arc;
        let span = match ratios.ratios {
            Some(span) => [
                span.count.to_string(),
                format!("{:.4}", span.least),
                format!("{:.4}", span.greatest),
                format!("{:.4}", span.mean),
            ],
            None => ["0".to_string(), "none".to_string(), "none".to_string(), "none".to_string()],
        };
        let mut row = vec![arc.cell.clone(), arc.path(), arc.timing_type.clone(), arc.table.clone(), ratios.entries.to_string()];
        row.extend(span);
        rows.push(row);
    }
    out += &markdown_table(
        &["Cell", "Arc", "Timing type", "Table", "Entries", "Ratios", "Least", "Greatest", "Mean"],
        &[false, false, false, false, true, true, true, true, true],
        &rows,
    );

    // Entries under the floor
    out += "\n## 3 Entries at or below the floor\n\n";
    let mut rows = Vec::new();
    for ratios in &derates.arcs {
        for entry in &ratios.below_floor {
            rows.push(vec![
                ratios.arc.cell.clone(),
                ratios.arc.path(),
                ratios.arc.timing_type.clone(),
                ratios.arc.table.clone(),
                entry.point.to_string(),
                format!("{:.3}", entry.fresh_ps),
                format!("{:.3}", entry.aged_ps),
                format!("{:.3}", entry.difference_ps()),
            ]);
        }
    }
    if rows.is_empty() {
        out += &format!("Every fresh entry of every delay and slew table is above {RATIO_FLOOR_PS} ps, so every entry gives a ratio.\n");
    } else {
        out += &format!(
            "The entries whose fresh value is at or below {RATIO_FLOOR_PS} ps give no ratio. They are given in the \
             following table as aged minus fresh, with the point in the index units of the library.\n\n"
        );
        out += &markdown_table(
            &["Cell", "Arc", "Timing type", "Table", "Point", "Fresh (ps)", "Aged (ps)", "Aged − fresh (ps)"],
            &[false, false, false, false, false, true, true, true],
            &rows,
        );
    }

    // Constraint differences
    out += "\n## 4 Constraint differences\n\n";
    match constraints {
        None => out += "No constraint entries were given to this command, so this report holds no constraint difference.\n",
        Some([]) => out += "The list of constraint entries given to this command is empty, so this report holds no constraint difference.\n",
        Some(constraints) => {
            out += "Constraint entries cross zero, so they give no ratio and no derate. They are given in the \
                    following table as aged minus fresh, with the point in the index units of the library.\n\n";
            let mut rows = Vec::new();
            for row in constraints {
                rows.push(vec![
                    row.cell.clone(),
                    format!("{}→{}", row.related_pin, row.pin),
                    row.timing_type.clone(),
                    row.table.clone(),
                    row.point.to_string(),
                    format!("{:.3}", row.fresh_ps),
                    format!("{:.3}", row.aged_ps),
                    format!("{:.3}", row.aged_ps - row.fresh_ps),
                ]);
            }
            out += &markdown_table(
                &["Cell", "Arc", "Timing type", "Table", "Point", "Fresh (ps)", "Aged (ps)", "Aged − fresh (ps)"],
                &[false, false, false, false, false, true, true, true],
                &rows,
            );
        }
    }
    out
}

fn markdown_table(headings: &[&str], right: &[bool], rows: &[Vec<String>]) -> String {
    let mut widths: Vec<usize> = headings.iter().map(|heading| heading.chars().count()).collect();
    for row in rows {
        for (width, cell) in widths.iter_mut().zip(row) {
            *width = (*width).max(cell.chars().count());
        }
    }

    let line = |cells: Vec<String>| format!("| {} |\n", cells.join(" | "));
    let pad = |text: &str, width: usize, right: bool| {
        let fill = " ".repeat(width - text.chars().count());
        if right { format!("{fill}{text}") } else { format!("{text}{fill}") }
    };

    let mut out = line(headings.iter().zip(&widths).map(|(heading, width)| pad(heading, *width, false)).collect());
    out += &format!("|{}|\n", widths.iter().map(|width| "-".repeat(width + 2)).collect::<Vec<_>>().join("|"));
    for row in rows {
        out += &line(row.iter().zip(&widths).zip(right).map(|((cell, width), right)| pad(cell, *width, *right)).collect());
    }
    out
}

fn corner_name(library: &Path) -> String {
    library.file_stem().map_or_else(|| library.display().to_string(), |stem| stem.to_string_lossy().into_owned())
}

// ---------------------------------------------------------------------------
// OpenSTA Tcl
// ---------------------------------------------------------------------------

pub fn tcl_text(derates: &Derates, command: &str) -> String {
    let aged_name = corner_name(&derates.aged);
    let cells: Vec<&str> = derates.cells.iter().map(|cell| cell.cell.as_str()).collect();

    let mut out = String::new();
    out += &format!("# Generated by: {command}\n");
    out += &format!("# From the fresh library {} and the aged library\n", derates.fresh.display());
    out += &format!("# {}. Do not edit by hand; run the command again.\n", derates.aged.display());
    out += "#\n";
    out += "# Source this file after link_design, because linking drops earlier derates\n";
    out += "# without a message. OpenSTA keys a library-cell derate to the linked cell\n";
    out += "# and applies it in every corner of the session, so this file belongs only\n";
    out += "# in a session whose corners are all fresh, and never beside the aged\n";
    out += "# Liberty or in a session with an aged corner.\n";
    out += "#\n";
    out += "# Covered cells, each skipped when no loaded library holds it:\n";
    for cell in &cells {
        out += &format!("#   {cell}\n");
    }
    out += "#\n";
    out += "# -late is the greatest aged over fresh ratio of the cell_rise and cell_fall\n";
    out += &format!("# entries above {RATIO_FLOOR_PS} ps of every arc of the cell, and -early the least\n");
    out += "# such ratio or 1, whichever is smaller. No -cell_check derate is set,\n";
    out += "# because OpenSTA multiplies checks and a negative hold would become easier.\n";
    out += "\n";

    // Linked design
    out += "if {[catch {get_cells -hierarchical *}]} {\n";
    out += &format!("  error \"the derates of {aged_name} must be sourced after link_design\"\n");
    out += "}\n\n";

    // Derates per cell
    out += "set btikit_derated 0\n";
    for derate in &derates.cells {
        let cell = &derate.cell;
        let lib_cells = format!("[get_lib_cells -quiet */{cell}]");
        out += "\n";
        out += &format!("if {{[llength {lib_cells}] > 0}} {{\n");
        out += &format!("  set_timing_derate -cell_delay -late  {:.*} {lib_cells}\n", TCL_DECIMALS, derate.late);
        out += &format!("  set_timing_derate -cell_delay -early {:.*} {lib_cells}\n", TCL_DECIMALS, derate.early);
        out += &format!("  incr btikit_derated [llength [get_cells -quiet -hierarchical -filter \"ref_name == {cell}\" *]]\n");
        out += "}\n";
    }

    out += "\n";
    out += &format!("puts \"btikit derate: $btikit_derated instances derated for {aged_name}\"\n");
    out
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

pub fn library_path(corner_name: &str) -> PathBuf {
    Path::new(LIBERTY_FOLDER).join(format!("{corner_name}.lib"))
}

pub fn report_path(aged_corner: &str) -> PathBuf {
    Path::new(REPORT_FOLDER).join(format!("derate_{aged_corner}.md"))
}

pub fn tcl_path(aged_corner: &str) -> PathBuf {
    Path::new(STA_FOLDER).join(format!("derate_{aged_corner}.tcl"))
}

// liberty/<fresh>.lib against liberty/<aged>.lib, written to
// reports/derate_<aged>.md and sta/derate_<aged>.tcl
pub fn derate_command(
    fresh_corner: &str,
    aged_corner: &str,
    constraints: Option<&[ConstraintRow]>,
    command: &str,
) -> Result<Vec<PathBuf>> {
    check_roles(fresh_corner, aged_corner)?;
    let derates = derate_tables(&library_path(fresh_corner), &library_path(aged_corner))?;
    write_corner_files(&derates, aged_corner, constraints, command)
}

pub fn check_roles(fresh_corner: &str, aged_corner: &str) -> Result<()> {
    let fresh = corner(fresh_corner)?;
    let aged = corner(aged_corner)?;
    if fresh.shift_file.is_some() {
        bail!("corner {fresh_corner} has a shift file, so it is not a fresh corner");
    }
    if aged.shift_file.is_none() {
        bail!("corner {aged_corner} has no shift file, so it is not an aged corner");
    }
    Ok(())
}

// The report and Tcl of derates already paired, at the aged corner's paths
pub fn write_corner_files(
    derates: &Derates,
    aged_corner: &str,
    constraints: Option<&[ConstraintRow]>,
    command: &str,
) -> Result<Vec<PathBuf>> {
    let report = report_path(aged_corner);
    let tcl = tcl_path(aged_corner);
    write_files(derates, &report, &tcl, constraints, command)?;
    Ok(vec![report, tcl])
}

// Both files are written only once every table has paired.
pub fn write_derates(
    fresh: &Path,
    aged: &Path,
    report: &Path,
    tcl: &Path,
    constraints: Option<&[ConstraintRow]>,
    command: &str,
) -> Result<Derates> {
    let derates = derate_tables(fresh, aged)?;
    write_files(&derates, report, tcl, constraints, command)?;
    Ok(derates)
}

fn write_files(derates: &Derates, report: &Path, tcl: &Path, constraints: Option<&[ConstraintRow]>, command: &str) -> Result<()> {
    let report_body = report_text(derates, constraints, command);
    let tcl_body = tcl_text(derates, command);

    for (path, body) in [(report, report_body), (tcl, tcl_body)] {
        if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
            std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        }
        std::fs::write(path, body).with_context(|| format!("cannot write {}", path.display()))?;
    }
    Ok(())
}
