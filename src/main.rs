// ---------------------------------------------------------------------------
// main.rs    btikit command line
// ---------------------------------------------------------------------------

use anyhow::{Context, Result};
use btikit::audit::audit_corner;
use btikit::cells::{CELL_DIR, described_cells, write_netlists};
use btikit::char::{char_command, grid_check_command, grid_command, grid_constraints_check_command, grid_constraints_command};
use btikit::fit::age::{AGE_LOGS, age_command, shift_path};
use btikit::fit::command::{Generator, REPORT_FOLDER, fit_command, fit_command_text, synth_command};
use btikit::flow::{Stage, flow_command};
use btikit::fit::law::LIFETIME_S;
use btikit::fit::synth::CASE_FOLDER;
use btikit::kit::{Kit, corner};
use btikit::mapping::{MAP_FOLDER, Mapper};
use btikit::netlist::ShiftFile;
use btikit::ring::command::{playback_command, resolution_command, table_command};
use btikit::ring::table::table_path;
use btikit::ring::{MEASUREMENT, Measurement, RING_CORNER, RINGS, ring};
use btikit::root::{BUILD_ROOT, find_root, given, working_folder};
use btikit::runner::default_workers;
use btikit::vth::{MODEL_DIR, REPORT_PATH, write_references};
use clap::{Parser, Subcommand, ValueEnum};
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "btikit", about = "BTI ageing derates and aged Liberty corners for IHP SG13G2")]
struct Cli {
    /// Repository whose models/, decks/ and cells/ are used; the one that holds
    /// the working folder, else the one btikit was built in, when none is given
    #[arg(long, global = true)]
    root: Option<PathBuf>,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the cell netlists of a corner into build/<corner>/
    Netlist {
        #[arg(long)]
        corner: String,
        /// Shift file; the corner's own is used when none is given
        #[arg(long)]
        shift: Option<PathBuf>,
        /// Cells; every description in cells/ when none is given
        #[arg(long, num_args = 1..)]
        cells: Vec<String>,
    },
    /// Extract the threshold reference of both devices at every fresh corner
    Vth {
        /// Parallel ngspice runs; one a core when none is given
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
    },
    /// Audit the shift sources of every netlist in build/<corner>/
    Audit {
        #[arg(long)]
        corner: String,
    },
    /// Refine the delay and slew index of each cell group and write models/index*.toml
    Grid {
        /// One corner; the delay indices take both fresh corners and the
        /// constraint index tt_1p20V_125C when none is given
        #[arg(long)]
        corner: Option<String>,
        /// Start the delay indices from the committed index files instead of
        /// five points a side
        #[arg(long, conflicts_with_all = ["check", "constraints"])]
        from_committed: bool,
        /// Check the written indices at the corners and change nothing
        #[arg(long)]
        check: bool,
        /// The constraint index of the flip-flops and latches in place of the delay indices
        #[arg(long)]
        constraints: bool,
        /// Cells whose constraint tables refine the index; every cell with a
        /// constraint when none is given
        #[arg(long, num_args = 1.., requires = "constraints")]
        cells: Vec<String>,
        /// Rounds of the constraint refinement; when the last still misses,
        /// its split is written unchecked
        #[arg(long, requires = "constraints")]
        rounds: Option<usize>,
        /// Refine the pulse-width axis alone, over both fresh corners
        #[arg(long, requires = "constraints", conflicts_with_all = ["check", "corner"])]
        pulse: bool,
        /// Parallel ngspice runs; one a core when none is given
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
    },
    /// Compare an aged corner with its fresh one: delay and slew ratios, constraint changes and the OpenSTA derate Tcl
    Derate {
        #[arg(long, default_value = "tt_1p20V_125C_bti10y")]
        corner: String,
        /// Parallel ngspice runs; one a core when none is given
        #[arg(short, long)]
        jobs: Option<usize>,
    },
    /// Characterise cells on their group's index and write a Liberty corner
    Char {
        #[arg(long)]
        corner: String,
        /// Cells; every description in cells/ when none is given. CELL:PIN
        /// keeps the arcs from PIN only, CELL:TYPE.PIN.EDGE one constrained
        /// edge (setup_rising.D.rise); selectors are joined by colons
        #[arg(long, num_args = 1..)]
        cells: Vec<String>,
        /// Library path; liberty/<corner>.lib when none is given
        #[arg(long)]
        out: Option<PathBuf>,
        /// Write the constraint tables of the whole cells named, or of every
        /// whole cell when none is named
        #[arg(long, num_args = 0.., value_name = "CELL")]
        constraints: Option<Vec<String>>,
        /// Leave out the tables of one constraint kind of a whole cell
        /// (CELL:TIMING_TYPE), whose model misses
        #[arg(long, num_args = 1.., value_name = "CELL:TIMING_TYPE")]
        leave_out: Vec<String>,
        /// Constraint tables on the CI sample's index (the first, every fourth
        /// and the last transition of each axis)
        #[arg(long)]
        sample_index: bool,
        /// Take the two-axis constraint tables of this earlier library of
        /// the corner where its index equals the run's; pulse widths are
        /// always searched
        #[arg(long, value_name = "LIBRARY")]
        reuse: Option<PathBuf>,
        /// Parallel ngspice runs; one a core when none is given
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
    },
    /// Simulate the rings over the shift grid and write the degradation table
    Ring {
        /// Measure the resolution of both axes of each ring instead
        #[arg(long, conflicts_with = "playback")]
        resolution: bool,
        /// Play the committed table back against direct runs instead
        #[arg(long)]
        playback: bool,
        /// Rings of --resolution and --playback; all three when none is given
        #[arg(long, num_args = 1..)]
        rings: Vec<String>,
        /// Crossings skipped, for --resolution
        #[arg(long, requires = "resolution")]
        skip: Option<usize>,
        /// Periods measured, for --resolution
        #[arg(long, requires = "resolution")]
        periods: Option<usize>,
        /// Maximum step in picoseconds, for --resolution
        #[arg(long, requires = "resolution")]
        step_ps: Option<f64>,
        /// Table path; models/ring_<corner>.csv when none is given
        #[arg(long, conflicts_with = "resolution")]
        out: Option<PathBuf>,
        /// Parallel ngspice runs; one a core when none is given
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
    },
    /// Invert a ring log to threshold shift and fit the ageing laws
    Fit {
        /// Frequency log of a stressed or no-stress ring
        log: PathBuf,
        /// No-stress log whose drift is subtracted
        #[arg(long)]
        reference: Option<PathBuf>,
        /// Ring table; models/ring_<corner>.csv when none is given
        #[arg(long)]
        table: Option<PathBuf>,
        /// Report folder; reports/fit under the root when none is given
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Fit stressed ring logs and write the end-of-life shift file of the aged corner
    Age {
        /// Stressed logs, one for each stress kind; the committed NBTI and
        /// PBTI logs at 1.2 V when none is given
        logs: Vec<PathBuf>,
        /// Ring table; models/ring_<corner>.csv when none is given
        #[arg(long)]
        table: Option<PathBuf>,
        /// Shift file; the aged corner's own when none is given
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Write synthetic ring logs of the committed cases from their given laws
    Synth {
        /// Direct ngspice runs, or delta f from the ring table
        #[arg(long, value_enum, default_value = "direct")]
        generator: Generator,
        /// Cases; all six when none is given
        #[arg(long, num_args = 1..)]
        cases: Vec<String>,
        /// Log folder; the committed cases' folder under the root when none is given
        #[arg(long)]
        out: Option<PathBuf>,
        /// Parallel ngspice runs; one a core when none is given
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
    },
    /// Run every stage on the committed example logs: threshold references,
    /// ring table, fits, shift file, netlists, the three corners and the derates
    Flow {
        /// Stages to run, in the flow's order; all when none is given
        #[arg(long, value_enum, num_args = 1..)]
        stages: Vec<Stage>,
        /// Parallel ngspice runs; one a core when none is given
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
    },
    /// Time the register-to-register paths of a mapped design with OpenSTA and
    /// in ngspice, and fail when an arrival misses by more than 10 %
    Paths {
        /// Liberty files; the written library of every corner when none is given
        libraries: Vec<PathBuf>,
        /// Verilog design; the committed path design when none is given
        #[arg(long)]
        design: Option<PathBuf>,
        /// Top module of the design
        #[arg(long, requires = "design")]
        top: Option<String>,
        /// Folder of the cells' netlists; build/<corner>/ of each library's corner when none is given
        #[arg(long)]
        netlists: Option<PathBuf>,
        /// Report path; reports/paths.md when none is given
        #[arg(long)]
        out: Option<PathBuf>,
        /// Parallel ngspice runs; one a core when none is given
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
    },
    /// Map a design with Yosys onto every library given; any failure fails all
    Map {
        /// Verilog design
        #[arg(long)]
        design: PathBuf,
        /// Top module of the design
        #[arg(long)]
        top: String,
        /// Liberty files, each mapped on its own
        #[arg(required = true)]
        libraries: Vec<PathBuf>,
    },
}

fn main() -> Result<()> {
    let cli = Cli::parse();

    // Paths given are read from the working folder, and everything else from
    // the root, which becomes the working folder
    let working = working_folder()?;
    let root = find_root(cli.root.as_deref(), &working, Path::new(BUILD_ROOT))?;
    let command = cli.command.given(&working, &root);

    // A relative kit root names a folder below the working folder, not the root
    if let Some(pdk_root) = std::env::var_os("PDK_ROOT").map(PathBuf::from).filter(|path| path.is_relative()) {
        // SAFETY: no other thread has started yet
        unsafe { std::env::set_var("PDK_ROOT", working.join(pdk_root)) };
    }
    std::env::set_current_dir(&root).with_context(|| format!("cannot enter the root {}", root.display()))?;
    run(command).with_context(|| format!("btikit root {}", root.display()))
}

fn run(command: Command) -> Result<()> {
    match command {
        Command::Netlist { corner: name, shift, cells } => {
            let kit = Kit::from_env()?;
            let corner = corner(&name)?;
            let shift_path = shift.or_else(|| corner.shift_file.map(PathBuf::from));
            let shifts = shift_path.as_deref().map(ShiftFile::read).transpose()?;
            let cells = if cells.is_empty() { described_cells(Path::new(CELL_DIR))? } else { cells };
            for path in write_netlists(&kit, &corner, &cells, shifts.as_ref(), &corner.netlist_dir())? {
                println!("{}", path.display());
            }
        }
        Command::Vth { jobs } => {
            let kit = Kit::from_env()?;
            let workers = jobs.unwrap_or_else(default_workers);
            for path in write_references(&kit, workers, Path::new(MODEL_DIR), Path::new(REPORT_PATH))? {
                println!("{}", path.display());
            }
        }
        Command::Audit { corner: name } => {
            let audited = audit_corner(&Kit::from_env()?, &corner(&name)?)?;
            println!("audited {} netlists of {name}, no finding", audited.len());
        }
        Command::Grid { corner: name, from_committed, check, constraints, cells, rounds, pulse, jobs } => {
            let workers = jobs.unwrap_or_else(default_workers);
            let given = name.as_deref().map(corner).transpose()?;
            let constraint_corner = || given.clone().map_or_else(|| corner("tt_1p20V_125C"), Ok);
            if pulse {
                let rounds = rounds.unwrap_or(btikit::char::constraint_grid::MAX_CONSTRAINT_ROUNDS);
                btikit::char::grid_pulse_command(&Kit::from_env()?, &cells, rounds, workers)?;
            } else if constraints && check {
                grid_constraints_check_command(&Kit::from_env()?, &constraint_corner()?, &cells, workers)?;
            } else if constraints {
                let rounds = rounds.unwrap_or(btikit::char::constraint_grid::MAX_CONSTRAINT_ROUNDS);
                grid_constraints_command(&Kit::from_env()?, &constraint_corner()?, &cells, rounds, workers)?;
            } else if check {
                grid_check_command(&Kit::from_env()?, given.as_ref(), workers)?;
            } else {
                grid_command(&Kit::from_env()?, given.as_ref(), from_committed, workers)?;
            }
        }
        Command::Derate { corner: name, jobs } => {
            let workers = jobs.unwrap_or_else(default_workers);
            for path in btikit::char::aged::derate_corner_command(&Kit::from_env()?, &corner(&name)?, workers)? {
                println!("{}", path.display());
            }
        }
        Command::Char { corner: name, cells, out, constraints, leave_out, sample_index, reuse, jobs } => {
            let workers = jobs.unwrap_or_else(default_workers);
            char_command(&Kit::from_env()?, &corner(&name)?, &cells, out.as_deref(), constraints.as_deref(), &leave_out, sample_index, reuse.as_deref(), workers)?;
        }
        Command::Ring { resolution, playback, rings, skip, periods, step_ps, out, jobs } => {
            if !resolution && !playback && !rings.is_empty() {
                anyhow::bail!("--rings applies to --resolution and --playback; the table always holds every ring");
            }
            let kit = Kit::from_env()?;
            let workers = jobs.unwrap_or_else(default_workers);
            let rings = if rings.is_empty() { RINGS.to_vec() } else { rings.iter().map(|name| ring(name)).collect::<Result<_>>()? };
            let path = out.clone().unwrap_or_else(|| PathBuf::from(table_path(RING_CORNER)));
            if resolution {
                let measurement = Measurement {
                    skip: skip.unwrap_or(MEASUREMENT.skip),
                    periods: periods.unwrap_or(MEASUREMENT.periods),
                    step: step_ps.map_or(MEASUREMENT.step, |ps| ps * 1e-12),
                };
                resolution_command(&kit, &rings, &measurement, workers)?;
            } else if playback {
                playback_command(&kit, &path, &rings, workers)?;
            } else {
                let command = match &out {
                    Some(out) => format!("btikit ring --out {}", out.display()),
                    None => "btikit ring".to_string(),
                };
                table_command(&kit, workers, &path, &command)?;
            }
        }
        Command::Fit { log, reference, table, out } => {
            let command = fit_command_text(&log, reference.as_deref(), table.as_deref());
            let table = table.unwrap_or_else(|| PathBuf::from(table_path(RING_CORNER)));
            let out = out.unwrap_or_else(|| PathBuf::from(REPORT_FOLDER));
            for path in fit_command(&log, reference.as_deref(), &table, &out, &command)? {
                println!("{}", path.display());
            }
        }
        Command::Age { logs, table, out } => {
            let mut command = "btikit age".to_string();
            for log in &logs {
                command += &format!(" {}", log.display());
            }
            if let Some(table) = &table {
                command += &format!(" --table {}", table.display());
            }
            if let Some(out) = &out {
                command += &format!(" --out {}", out.display());
            }
            let logs = if logs.is_empty() { AGE_LOGS.iter().map(PathBuf::from).collect() } else { logs };
            let table = table.unwrap_or_else(|| PathBuf::from(table_path(RING_CORNER)));
            let out = match out {
                Some(out) => out,
                None => shift_path()?,
            };
            let file = age_command(&logs, &table, &out, &command)?;
            for entry in &file.stress {
                let (Some(log), Some(law)) = (&entry.log, &entry.law) else {
                    unreachable!("btikit age names the log and law of every shift");
                };
                println!("{log}: {:.4} mV at {LIFETIME_S:e} s, {law}", entry.shift_mv);
            }
            println!("{}", out.display());
        }
        Command::Synth { generator, cases, out, jobs } => {
            let mut command = format!("btikit synth --generator {}", generator.to_possible_value().unwrap().get_name());
            if !cases.is_empty() {
                command += &format!(" --cases {}", cases.join(" "));
            }
            if let Some(out) = &out {
                command += &format!(" --out {}", out.display());
            }
            let out = out.unwrap_or_else(|| PathBuf::from(CASE_FOLDER));
            synth_command(generator, &cases, &out, jobs.unwrap_or_else(default_workers), &command)?;
        }
        Command::Flow { stages, jobs } => {
            let workers = jobs.unwrap_or_else(default_workers);
            let started = std::time::Instant::now();
            let times = flow_command(&Kit::from_env()?, &stages, workers)?;
            for time in &times {
                println!("{:<8} {:>9.1} s", time.stage.name(), time.seconds);
            }
            println!("{:<8} {:>9.1} s with {workers} workers", "flow", started.elapsed().as_secs_f64());
        }
        Command::Paths { libraries, design, top, netlists, out, jobs } => {
            let mut command = "btikit paths".to_string();
            for library in &libraries {
                command += &format!(" {}", library.display());
            }
            if let Some(design) = &design {
                command += &format!(" --design {}", design.display());
            }
            if let Some(top) = &top {
                command += &format!(" --top {top}");
            }
            if let Some(netlists) = &netlists {
                command += &format!(" --netlists {}", netlists.display());
            }
            if let Some(out) = &out {
                command += &format!(" --out {}", out.display());
            }
            let libraries = if libraries.is_empty() { btikit::paths::default_libraries() } else { libraries };
            let design = design.unwrap_or_else(|| PathBuf::from(btikit::paths::DESIGN));
            let top = top.unwrap_or_else(|| btikit::paths::TOP.to_string());
            let out = out.unwrap_or_else(|| PathBuf::from(btikit::paths::REPORT_PATH));
            let workers = jobs.unwrap_or_else(default_workers);
            btikit::paths::paths_command(&Kit::from_env()?, &libraries, &design, &top, netlists.as_deref(), &out, &command, workers)?;
        }
        Command::Map { design, top, libraries } => {
            let mapper = Mapper::new(Path::new(MAP_FOLDER));
            for mapping in mapper.check_all(&design, &top, &libraries)? {
                let cells: Vec<String> =
                    mapping.cells.iter().map(|(kind, count)| format!("{count} x {kind}")).collect();
                println!("{}: {} cells ({})", mapping.library.display(), mapping.total(), cells.join(", "));
            }
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Paths given on the command line
// ---------------------------------------------------------------------------

impl Command {
    fn given(self, working: &Path, root: &Path) -> Command {
        let path = |path: PathBuf| given(&path, working, root);
        let option = |path: Option<PathBuf>| path.map(|path| given(&path, working, root));
        let paths = |paths: Vec<PathBuf>| paths.into_iter().map(|path| given(&path, working, root)).collect();
        match self {
            Command::Netlist { corner, shift, cells } => Command::Netlist { corner, shift: option(shift), cells },
            Command::Char { corner, cells, out, constraints, leave_out, sample_index, reuse, jobs } => {
                Command::Char { corner, cells, out: option(out), constraints, leave_out, sample_index, reuse: option(reuse), jobs }
            }
            Command::Ring { resolution, playback, rings, skip, periods, step_ps, out, jobs } => {
                Command::Ring { resolution, playback, rings, skip, periods, step_ps, out: option(out), jobs }
            }
            Command::Fit { log, reference, table, out } => {
                Command::Fit { log: path(log), reference: option(reference), table: option(table), out: option(out) }
            }
            Command::Age { logs, table, out } => Command::Age { logs: paths(logs), table: option(table), out: option(out) },
            Command::Synth { generator, cases, out, jobs } => Command::Synth { generator, cases, out: option(out), jobs },
            Command::Map { design, top, libraries } => Command::Map { design: path(design), top, libraries: paths(libraries) },
            Command::Paths { libraries, design, top, netlists, out, jobs } => {
                Command::Paths { libraries: paths(libraries), design: option(design), top, netlists: option(netlists), out: option(out), jobs }
            }
            other => other,
        }
    }
}
