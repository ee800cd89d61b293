// ---------------------------------------------------------------------------
// common/mod.rs    kit cells, benches and runners for the tests
// ---------------------------------------------------------------------------

#![allow(dead_code)]

use btikit::cells::CellDescription;
use btikit::char::Thresholds;
use btikit::char::deck::Bench;
use btikit::kit::{Kit, corner};
use btikit::liberty_reader::{ArcTable, LibertyFile};
use btikit::model::{Header, Table, Unit};
use btikit::runner::Runner;
use std::path::{Path, PathBuf};

pub fn unit(text: &str, si: f64) -> Unit {
    Unit { text: text.to_string(), si }
}

// Thresholds in percent: input rise, input fall, output rise, output fall,
// slew lower and upper on rise, slew lower and upper on fall, and the derate
pub fn header(levels: [f64; 8], derate: f64) -> Header {
    Header {
        input_threshold_pct_rise: levels[0],
        input_threshold_pct_fall: levels[1],
        output_threshold_pct_rise: levels[2],
        output_threshold_pct_fall: levels[3],
        slew_lower_threshold_pct_rise: levels[4],
        slew_upper_threshold_pct_rise: levels[5],
        slew_lower_threshold_pct_fall: levels[6],
        slew_upper_threshold_pct_fall: levels[7],
        slew_derate_from_library: derate,
        time_unit: unit("1ns", 1e-9),
        capacitive_load_unit: unit("1pf", 1e-12),
        voltage_unit: unit("1V", 1.0),
        current_unit: unit("1uA", 1e-6),
        leakage_power_unit: unit("1pW", 1e-12),
        pulling_resistance_unit: unit("1kohm", 1e3),
    }
}

pub fn kit_header() -> Header {
    header([50.0, 50.0, 50.0, 50.0, 20.0, 80.0, 20.0, 80.0], 1.0)
}

pub fn kit_cell(cell: &str) -> CellDescription {
    CellDescription::load(Path::new("cells"), cell).unwrap()
}

pub fn kit_netlist(folder: &Path, cell: &str) -> PathBuf {
    let kit = Kit::from_env().unwrap();
    let corner = corner("typ_1p20V_25C").unwrap();
    let text = btikit::cells::netlist_text(&kit, &corner, cell, None).unwrap();
    let path = folder.join(format!("{cell}.sp"));
    std::fs::write(&path, text).unwrap();
    path
}

pub fn bench_of(netlist: &Path, description: &CellDescription) -> Bench {
    let kit = Kit::from_env().unwrap();
    Bench::new(&kit, &corner("typ_1p20V_25C").unwrap(), netlist, description).unwrap()
}

// One kit cell at typ_1p20V_25C with its netlist, bench and a runner, in a
// folder of its own, which a test must keep bound while it runs
pub struct Rig {
    pub _folder: tempfile::TempDir,
    pub description: CellDescription,
    pub netlist: PathBuf,
    pub bench: Bench,
    pub thresholds: Thresholds,
    pub runner: Runner,
}

pub fn rig(cell: &str, workers: usize) -> Rig {
    rig_at(cell, "typ_1p20V_25C", workers)
}

// The same at another fresh corner
pub fn rig_at(cell: &str, corner_name: &str, workers: usize) -> Rig {
    let kit = Kit::from_env().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let description = kit_cell(cell);
    let at = corner(corner_name).unwrap();
    let netlist = folder.path().join(format!("{cell}.sp"));
    std::fs::write(&netlist, btikit::cells::netlist_text(&kit, &at, cell, None).unwrap()).unwrap();
    let bench = Bench::new(&kit, &at, &netlist, &description).unwrap();
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let runner = Runner::new(&kit, folder.path().join("runs"), workers);
    Rig { _folder: folder, description, netlist, bench, thresholds, runner }
}

// ---------------------------------------------------------------------------
// Liberty tables
// ---------------------------------------------------------------------------

// Text of the group that opens at the start, to its matching brace
pub fn group_at<'a>(text: &'a str, start: usize) -> &'a str {
    let mut depth = 0usize;
    for (offset, character) in text[start..].char_indices() {
        match character {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    return &text[start..start + offset + 1];
                }
            }
            _ => {}
        }
    }
    panic!("group at {start} is not closed");
}

pub fn numbers(text: &str) -> Vec<f64> {
    text.split(|c: char| c == ',' || c == '"' || c == '\\' || c.is_whitespace())
        .filter(|word| !word.is_empty())
        .map(|word| word.parse::<f64>().unwrap_or_else(|_| panic!("'{word}' is not a number")))
        .collect()
}

pub fn list_after(block: &str, name: &str) -> Vec<f64> {
    let start = block.find(&format!("{name} (")).unwrap_or_else(|| panic!("no {name} in {block}"));
    let open = start + name.len() + 2;
    let close = open + block[open..].find(')').unwrap();
    numbers(&block[open..close])
}

// One table of a written library, in seconds (the header's time unit is
// 1 ns), or None where the library lacks it; a pulse-width table has no
// second index
pub fn liberty_table(library: &str, cell: &str, pin: &str, related: &str, timing_type: &str, table: &str) -> Option<Table> {
    let file = LibertyFile::parse(library, "library text").unwrap();
    file.seconds_table(&ArcTable::new(cell, pin, related, timing_type, table)).unwrap()
}
