// ---------------------------------------------------------------------------
// flow.rs    every stage from ring logs to timed paths
// ---------------------------------------------------------------------------

use crate::cells::{CELL_DIR, described_cells, write_netlists};
use crate::char::aged::derate_corner_command;
use crate::char::char_command;
use crate::fit::age::{AGE_LOGS, AGED_CORNER, age_command, shift_path};
use crate::fit::command::{REPORT_FOLDER, fit_command, fit_command_text};
use crate::kit::{CORNERS, Kit, corner};
use crate::netlist::ShiftFile;
use crate::paths;
use crate::ring::RING_CORNER;
use crate::ring::command::table_command;
use crate::ring::table::table_path;
use crate::runner::bars;
use crate::vth::{MODEL_DIR, REPORT_PATH, write_references};
use anyhow::{Context, Result};
use indicatif::{ProgressBar, ProgressStyle};
use std::path::{Path, PathBuf};
use std::time::Instant;

// ---------------------------------------------------------------------------
// Libraries of the release
// ---------------------------------------------------------------------------

// Cells whose constraint tables the libraries hold
pub const CONSTRAINED: [&str; 5] = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"];

// Constraint kinds left out because they miss the history check; the
// pending list gives each reason
pub const LEFT_OUT: [&str; 10] = [
    "sg13g2_dfrbp_1:setup_rising",
    "sg13g2_dfrbp_1:hold_rising",
    "sg13g2_dfrbp_2:setup_rising",
    "sg13g2_dfrbp_2:hold_rising",
    "sg13g2_sdfbbp_1:setup_rising",
    "sg13g2_sdfbbp_1:hold_rising",
    "sg13g2_dlhq_1:setup_falling",
    "sg13g2_dlhq_1:hold_falling",
    "sg13g2_dllrq_1:setup_rising",
    "sg13g2_dllrq_1:hold_rising",
];

// Committed example logs, and the stressed log fitted less its no-stress drift
pub const LOG_FOLDER: &str = "tests/cases/logs";
pub const DRIFT_PAIR: (&str, &str) = ("tests/cases/logs/nor_nbti_m1x_1p2v.csv", "tests/cases/logs/nor_nostr_m1x_1p2v.csv");

// ---------------------------------------------------------------------------
// Stages
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, clap::ValueEnum)]
pub enum Stage {
    Vth,
    Ring,
    Fit,
    Age,
    Netlist,
    Char,
    Derate,
    Paths,
}

pub const STAGES: [Stage; 8] = [Stage::Vth, Stage::Ring, Stage::Fit, Stage::Age, Stage::Netlist, Stage::Char, Stage::Derate, Stage::Paths];

impl Stage {
    pub fn name(self) -> &'static str {
        match self {
            Stage::Vth => "vth",
            Stage::Ring => "ring",
            Stage::Fit => "fit",
            Stage::Age => "age",
            Stage::Netlist => "netlist",
            Stage::Char => "char",
            Stage::Derate => "derate",
            Stage::Paths => "paths",
        }
    }
}

// Wall time of each stage run
#[derive(Clone, Debug)]
pub struct StageTime {
    pub stage: Stage,
    pub seconds: f64,
}

// Runs the stages in the flow's order, whatever order they are given in
pub fn flow_command(kit: &Kit, stages: &[Stage], workers: usize) -> Result<Vec<StageTime>> {
    let chosen: Vec<Stage> = if stages.is_empty() {
        STAGES.to_vec()
    } else {
        STAGES.iter().copied().filter(|stage| stages.contains(stage)).collect()
    };

    let bar = bars().add(ProgressBar::new(chosen.len() as u64));
    bar.set_style(ProgressStyle::with_template("flow {msg} [{bar:20}] stage {pos}/{len} {elapsed}").unwrap());

    let mut times = Vec::new();
    for stage in &chosen {
        bar.set_message(stage.name());
        say(&bar, format!("flow: {}", stage.name()));
        let started = Instant::now();
        run_stage(kit, *stage, workers).with_context(|| format!("flow stage {} failed", stage.name()))?;
        let seconds = started.elapsed().as_secs_f64();
        say(&bar, format!("flow: {} took {seconds:.1} s", stage.name()));
        times.push(StageTime { stage: *stage, seconds });
        bar.inc(1);
    }
    bar.finish_and_clear();
    Ok(times)
}

// A line above the bar on a terminal, else on standard error
fn say(bar: &ProgressBar, line: String) {
    if bar.is_hidden() { eprintln!("{line}") } else { bar.println(line) }
}

fn run_stage(kit: &Kit, stage: Stage, workers: usize) -> Result<()> {
    let table = PathBuf::from(table_path(RING_CORNER));
    match stage {
        Stage::Vth => {
            write_references(kit, workers, Path::new(MODEL_DIR), Path::new(REPORT_PATH))?;
        }
        Stage::Ring => table_command(kit, workers, &table, "btikit ring")?,
        Stage::Fit => {
            for log in example_logs()? {
                fit_command(&log, None, &table, Path::new(REPORT_FOLDER), &fit_command_text(&log, None, None))?;
            }
            let (log, reference) = (Path::new(DRIFT_PAIR.0), Path::new(DRIFT_PAIR.1));
            fit_command(log, Some(reference), &table, Path::new(REPORT_FOLDER), &fit_command_text(log, Some(reference), None))?;
        }
        Stage::Age => {
            let logs: Vec<PathBuf> = AGE_LOGS.iter().map(PathBuf::from).collect();
            age_command(&logs, &table, &shift_path()?, "btikit age")?;
        }
        Stage::Netlist => {
            let cells = described_cells(Path::new(CELL_DIR))?;
            for corner in &CORNERS {
                let shifts = corner.shift_file.map(|path| ShiftFile::read(Path::new(path))).transpose()?;
                write_netlists(kit, corner, &cells, shifts.as_ref(), &corner.netlist_dir())?;
            }
        }
        Stage::Char => {
            let constrained: Vec<String> = CONSTRAINED.iter().map(|cell| cell.to_string()).collect();
            let left_out: Vec<String> = LEFT_OUT.iter().map(|kind| kind.to_string()).collect();
            for corner in &CORNERS {
                char_command(kit, corner, &[], None, Some(&constrained), &left_out, false, None, workers)?;
            }
        }
        Stage::Derate => {
            derate_corner_command(kit, &corner(AGED_CORNER)?, workers)?;
        }
        Stage::Paths => {
            let out = Path::new(paths::REPORT_PATH);
            paths::paths_command(kit, &paths::default_libraries(), Path::new(paths::DESIGN), paths::TOP, None, out, "btikit paths", workers)?;
        }
    }
    Ok(())
}

// Every committed log, sorted by name
pub fn example_logs() -> Result<Vec<PathBuf>> {
    let mut logs = Vec::new();
    for entry in std::fs::read_dir(LOG_FOLDER).with_context(|| format!("reading {LOG_FOLDER}"))? {
        let path = entry?.path();
        if path.extension().is_some_and(|extension| extension == "csv") {
            logs.push(Path::new(LOG_FOLDER).join(path.file_name().unwrap()));
        }
    }
    if logs.is_empty() {
        anyhow::bail!("no *.csv log in {LOG_FOLDER}");
    }
    logs.sort();
    Ok(logs)
}
