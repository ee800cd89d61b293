// ---------------------------------------------------------------------------
// mapping.rs    Yosys mapping of a design onto a library
// ---------------------------------------------------------------------------

use crate::liberty_reader::LibertyFile;
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

// Yosys's default ABC flow for Liberty ends in the &nf mapper, which stops
// without output when the library has no buffer cell, as with the three ring
// cells. The same flow is run with the classic map command in its place.
const ABC_SCRIPT: &str =
    "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;&get,-n;&dch,-f;&put;map";

// Run folder of `btikit map`, one subfolder a library
pub const MAP_FOLDER: &str = "build/map";

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Mapping {
    pub library: PathBuf,
    pub cells: BTreeMap<String, usize>,
    // Mapped netlist in Verilog and in SPICE, and the library cells' pin
    // order as Yosys wrote the SPICE instances
    pub verilog: PathBuf,
    pub spice: PathBuf,
    pub pin_order: PathBuf,
}

impl Mapping {
    pub fn total(&self) -> usize {
        self.cells.values().sum()
    }
}

// ---------------------------------------------------------------------------
// Mapper
// ---------------------------------------------------------------------------

pub struct Mapper {
    pub program: PathBuf,
    pub work: PathBuf,
}

impl Mapper {
    pub fn new(work: &Path) -> Mapper {
        Mapper { program: PathBuf::from("yosys"), work: work.to_path_buf() }
    }

    // Maps the design onto every library. Any library that leaves a cell of
    // its own kind or cannot map at all fails the whole check.
    pub fn check_all(&self, design: &Path, top: &str, libraries: &[PathBuf]) -> Result<Vec<Mapping>> {
        if libraries.is_empty() {
            bail!("no library to map {} onto", design.display());
        }

        let mut mappings = Vec::new();
        let mut failures = Vec::new();
        for (number, library) in libraries.iter().enumerate() {
            let folder = self.work.join(format!("map{number}"));
            let mapper = Mapper { program: self.program.clone(), work: folder };
            match mapper.map(design, top, library) {
                Ok(mapping) => mappings.push(mapping),
                Err(error) => failures.push(format!("{error:#}")),
            }
        }

        if !failures.is_empty() {
            bail!("{} of {} libraries failed: {}", failures.len(), libraries.len(), failures.join(" ; "));
        }
        Ok(mappings)
    }

    pub fn map(&self, design: &Path, top: &str, library: &Path) -> Result<Mapping> {
        self.map_onto(design, top, library, &LibraryCells::of(&LibertyFile::read(library)?)?)
    }

    // Maps onto a library whose cells the caller has read
    pub fn map_onto(&self, design: &Path, top: &str, library: &Path, library_cells: &LibraryCells) -> Result<Mapping> {
        if !design.is_file() {
            bail!("design {} is missing", design.display());
        }
        std::fs::create_dir_all(&self.work)
            .with_context(|| format!("cannot create {}", self.work.display()))?;

        // Yosys runs inside the work folder, so every path it is given is absolute
        let work = std::path::absolute(&self.work)?;
        let design = std::path::absolute(design)?;
        let library_text = quoted_path(&std::path::absolute(library)?)?;

        // Yosys script
        let mapped = work.join("mapped.v");
        let spice = work.join("mapped.sp");
        let pin_order = work.join("cells.v");
        for output in [&mapped, &spice, &pin_order] {
            // A netlist of an earlier run is never read as this run's
            if output.exists() {
                std::fs::remove_file(output).with_context(|| format!("cannot remove {}", output.display()))?;
            }
        }
        let mut steps = vec![
            format!("read_verilog {}", quoted_path(&design)?),
            format!("synth -flatten -top {top}"),
        ];
        if library_cells.sequential {
            steps.push(format!("dfflibmap -liberty {library_text}"));
        }
        steps.push(format!("abc -script {ABC_SCRIPT} -liberty {library_text}"));
        steps.push("opt_clean".to_string());

        // Cells and nets take public names, so that the SPICE netlist names
        // every net as the Verilog one does
        steps.push("rename -enumerate".to_string());
        steps.push(format!("stat -liberty {library_text}"));
        steps.push(format!("write_verilog -noattr -noexpr {}", quoted_path(&mapped)?));
        steps.push(format!("read_liberty -lib {library_text}"));
        steps.push(format!("write_verilog -noattr -blackboxes {}", quoted_path(&pin_order)?));
        steps.push(format!("write_spice -neg 0 -pos vdd -top {top} {}", quoted_path(&spice)?));
        let script = work.join("map.ys");
        std::fs::write(&script, steps.join("\n") + "\n")
            .with_context(|| format!("cannot write {}", script.display()))?;

        // Run
        let log = work.join("yosys.log");
        self.run_yosys(&work, &script, &log)
            .with_context(|| format!("mapping onto {} failed, see {}", library.display(), log.display()))?;

        // Mapped cells
        let text = std::fs::read_to_string(&mapped)
            .with_context(|| format!("yosys wrote no netlist {}", mapped.display()))?;
        let cells = instance_types(&text)?;
        check_cells(&cells, &library_cells.names)
            .with_context(|| format!("mapping onto {}", library.display()))?;

        Ok(Mapping { library: library.to_path_buf(), cells, verilog: mapped, spice, pin_order })
    }

    fn run_yosys(&self, work: &Path, script: &Path, log: &Path) -> Result<()> {
        let output = File::create(log).with_context(|| format!("cannot write {}", log.display()))?;
        let errors = output.try_clone()?;

        // yosys-abc hangs where TERM is unset or dumb and TMPDIR is long
        let mut child = Command::new(&self.program)
            .arg("-q")
            .arg("-l")
            .arg(log.with_extension("full.log"))
            .arg("-s")
            .arg(script)
            .env("TMPDIR", "/tmp")
            .env("TERM", "xterm")
            .current_dir(work)
            .stdin(Stdio::null())
            .stdout(output)
            .stderr(errors)
            .spawn()
            .with_context(|| format!("cannot start {}", self.program.display()))?;

        let status = child.wait()?;
        if !status.success() {
            bail!("{} exited with {status}: {}", self.program.display(), failure_reason(log));
        }
        Ok(())
    }
}

// ---------------------------------------------------------------------------
// Library folder
// ---------------------------------------------------------------------------

// Every *.lib below the folder, sorted, and at least one
pub fn written_libraries(folder: &Path) -> Result<Vec<PathBuf>> {
    let mut libraries = Vec::new();
    collect_libraries(folder, &mut libraries)
        .with_context(|| format!("cannot list libraries under {}", folder.display()))?;
    if libraries.is_empty() {
        bail!("no *.lib under {}", folder.display());
    }
    libraries.sort();
    Ok(libraries)
}

fn collect_libraries(folder: &Path, libraries: &mut Vec<PathBuf>) -> Result<()> {
    for entry in std::fs::read_dir(folder)? {
        let path = entry?.path();
        if path.is_dir() {
            collect_libraries(&path, libraries)?;
        } else if path.extension().is_some_and(|extension| extension == "lib") {
            libraries.push(path);
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Library cells
// ---------------------------------------------------------------------------

pub struct LibraryCells {
    pub names: Vec<String>,
    pub sequential: bool,
}

impl LibraryCells {
    pub fn of(file: &LibertyFile) -> Result<LibraryCells> {
        let cells = file.cells()?;
        let sequential = cells.iter().any(|(_, cell)| cell.groups("ff").chain(cell.groups("latch")).next().is_some());
        Ok(LibraryCells { names: cells.into_iter().map(|(name, _)| name).collect(), sequential })
    }
}

// ---------------------------------------------------------------------------
// Mapped netlist
// ---------------------------------------------------------------------------

// Counts instances by type in Verilog written by `write_verilog -noexpr`,
// where every cell opens on its own line ending in "(".
pub fn instance_types(verilog: &str) -> Result<BTreeMap<String, usize>> {
    let mut cells = BTreeMap::new();
    let mut modules = 0;
    for line in verilog.lines() {
        let trimmed = line.trim();
        if trimmed.starts_with("module ") {
            modules += 1;
            continue;
        }
        if !line.starts_with(' ') || !trimmed.ends_with('(') {
            continue;
        }
        let kind = trimmed
            .split_whitespace()
            .next()
            .context("instance line without a type")?
            .trim_start_matches('\\');
        *cells.entry(kind.to_string()).or_insert(0) += 1;
    }
    if modules != 1 {
        bail!("mapped netlist holds {modules} modules instead of one");
    }
    Ok(cells)
}

pub fn check_cells(cells: &BTreeMap<String, usize>, library: &[String]) -> Result<()> {
    let foreign: Vec<_> = cells
        .iter()
        .filter(|(kind, _)| !library.contains(kind))
        .map(|(kind, count)| format!("{count} x {kind}"))
        .collect();
    if !foreign.is_empty() {
        bail!("cells left unmapped: {}", foreign.join(", "));
    }
    if cells.values().sum::<usize>() == 0 {
        bail!("mapped netlist holds no cell");
    }
    Ok(())
}

fn quoted_path(path: &Path) -> Result<String> {
    let text = path.to_str().with_context(|| format!("path {} is not UTF-8", path.display()))?;
    if text.contains('"') || text.contains(char::is_whitespace) {
        bail!("path '{text}' cannot be given to yosys");
    }
    Ok(format!("\"{text}\""))
}

// The reason of a failed run. Under -q Yosys prints only warnings and errors,
// and ABC prints its own reasons, such as "Library with only 1 cell classes
// cannot be used.", on the same output, so its lines other than warnings are
// the reason; the end of the full log is added for the step that failed.
fn failure_reason(log: &Path) -> String {
    let printed = std::fs::read_to_string(log).unwrap_or_default();
    let mut reason: Vec<&str> = printed
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with("Warning:"))
        .collect();
    let full = std::fs::read_to_string(log.with_extension("full.log")).unwrap_or_default();
    let lines: Vec<&str> = full.lines().map(str::trim).filter(|line| !line.is_empty()).collect();
    for line in &lines[lines.len().saturating_sub(3)..] {
        if !reason.contains(line) {
            reason.push(line);
        }
    }
    if reason.is_empty() {
        return format!("no reason printed, see {}", log.display());
    }
    reason.join(" | ")
}
