// ---------------------------------------------------------------------------
// derate.rs    ageing ratios, derate report and OpenSTA Tcl
// ---------------------------------------------------------------------------

mod common;

use common::group_at;
use btikit::derate::{
    ConstraintRow, Derates, RATIO_FLOOR_PS, TablePoint, derate_command, derate_tables, early_derate, library_path, report_text, tcl_path,
    tcl_text, write_derates,
};
use btikit::kit::Kit;
use std::collections::BTreeMap;
use std::io::Read;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

const TOLERANCE: f64 = 1e-12;

// ---------------------------------------------------------------------------
// Small libraries
// ---------------------------------------------------------------------------

const INDEX_1: &str = "0.02, 0.2";
const INDEX_2: &str = "0.001, 0.01";

// One table in nanoseconds, rows on index_1
fn table(name: &str, index_2: &str, rows: [[f64; 2]; 2]) -> String {
    let rows: Vec<String> = rows.iter().map(|row| format!("\"{}, {}\"", row[0], row[1])).collect();
    format!(
        "        {name} (table_2x2) {{\n          index_1 (\"{INDEX_1}\") ;\n          index_2 (\"{index_2}\") ;\n          values ({}) ;\n        }}\n",
        rows.join(", \\\n                  ")
    )
}

// Inverter-like cell with the arc A→Y and the tables given
fn cell(name: &str, tables: &[String]) -> String {
    format!(
        "  cell ({name}) {{\n    pin (A) {{\n      direction : input ;\n    }}\n    pin (Y) {{\n      direction : output ;\n      function : \"!A\" ;\n      timing () {{\n        related_pin : \"A\" ;\n        timing_sense : negative_unate ;\n        timing_type : combinational ;\n{}      }}\n    }}\n  }}\n",
        tables.concat()
    )
}

fn library(cells: &[String]) -> String {
    format!(
        "library (case) {{\n  delay_model : table_lookup ;\n  time_unit : \"1ns\" ;\n  capacitive_load_unit (1,pf) ;\n  lu_table_template (table_2x2) {{\n    variable_1 : input_net_transition ;\n    variable_2 : total_output_net_capacitance ;\n    index_1 (\"{INDEX_1}\") ;\n    index_2 (\"{INDEX_2}\") ;\n  }}\n{}}}\n",
        cells.concat()
    )
}

// Both delay tables of one cell, equal on rise and fall
fn delay_cell(name: &str, rows: [[f64; 2]; 2]) -> String {
    cell(name, &[table("cell_rise", INDEX_2, rows), table("cell_fall", INDEX_2, rows)])
}

struct Pair {
    _folder: tempfile::TempDir,
    fresh: PathBuf,
    aged: PathBuf,
}

fn pair(fresh: &str, aged: &str) -> Pair {
    let folder = tempfile::tempdir().unwrap();
    let fresh_path = folder.path().join("fresh.lib");
    let aged_path = folder.path().join("aged.lib");
    std::fs::write(&fresh_path, fresh).unwrap();
    std::fs::write(&aged_path, aged).unwrap();
    Pair { _folder: folder, fresh: fresh_path, aged: aged_path }
}

fn derates_of(fresh: &str, aged: &str) -> Derates {
    let files = pair(fresh, aged);
    derate_tables(&files.fresh, &files.aged).unwrap()
}

fn error_of(fresh: &str, aged: &str) -> String {
    let files = pair(fresh, aged);
    format!("{:#}", derate_tables(&files.fresh, &files.aged).unwrap_err())
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() <= TOLERANCE * expected.abs().max(1.0)
}

// ---------------------------------------------------------------------------
// Least, greatest and mean
// ---------------------------------------------------------------------------

// Fresh 20, 40, 100 and 200 ps; ratios 1.02, 1.06, 1.04, 1.00 and the
// same ratios placed in the reverse order
#[test]
fn least_greatest_and_mean_in_both_orders() {
    let fresh = [[0.02, 0.04], [0.1, 0.2]];
    for aged in [[[0.0204, 0.0424], [0.104, 0.2]], [[0.02, 0.0416], [0.106, 0.204]]] {
        let derates = derates_of(&library(&[delay_cell("case_inv", fresh)]), &library(&[delay_cell("case_inv", aged)]));
        assert_eq!(derates.arcs.len(), 2);
        for ratios in &derates.arcs {
            let span = ratios.ratios.unwrap();
            assert_eq!(span.count, 4);
            assert_eq!(ratios.entries, 4);
            assert!(ratios.below_floor.is_empty());
            assert!(close(span.least, 1.00), "least {}", span.least);
            assert!(close(span.greatest, 1.06), "greatest {}", span.greatest);
            assert!(close(span.mean, 1.03), "mean {}", span.mean);
        }
        let cell = &derates.cells[0];
        assert_eq!(cell.cell, "case_inv");
        assert!(close(cell.late, 1.06) && close(cell.least, 1.00) && close(cell.early, 1.00));
    }
}

// Slew ratios are reported but never set the late derate
#[test]
fn slew_ratio_leaves_the_cell_derate() {
    let fresh_rows = [[0.02, 0.04], [0.1, 0.2]];
    let aged_rows = [[0.021, 0.042], [0.105, 0.21]];
    let slow_rows = [[0.03, 0.06], [0.15, 0.3]];
    let fresh = cell("case_inv", &[table("cell_rise", INDEX_2, fresh_rows), table("rise_transition", INDEX_2, fresh_rows)]);
    let aged = cell("case_inv", &[table("cell_rise", INDEX_2, aged_rows), table("rise_transition", INDEX_2, slow_rows)]);
    let derates = derates_of(&library(&[fresh]), &library(&[aged]));

    let slew = derates.arcs.iter().find(|ratios| ratios.arc.table == "rise_transition").unwrap();
    assert!(close(slew.ratios.unwrap().greatest, 1.5));
    assert!(close(derates.cells[0].late, 1.05));
}

// ---------------------------------------------------------------------------
// Ratio floor
// ---------------------------------------------------------------------------

// Fresh entries just below, at and just above the floor
#[test]
fn floor_splits_ratios_from_differences() {
    assert_eq!(RATIO_FLOOR_PS, 10.0);
    let fresh = [[0.009999, 0.01], [0.010001, 0.05]];
    let aged = [[0.0105, 0.0105], [0.0106, 0.0525]];
    let derates = derates_of(&library(&[delay_cell("case_inv", fresh)]), &library(&[delay_cell("case_inv", aged)]));

    let ratios = &derates.arcs[0];
    assert_eq!(ratios.entries, 4);
    let span = ratios.ratios.unwrap();
    assert_eq!(span.count, 2);
    assert!(close(span.greatest, 10.6 / 10.001), "greatest {}", span.greatest);
    assert!(close(span.least, 1.05), "least {}", span.least);

    assert_eq!(ratios.below_floor.len(), 2);
    let below = &ratios.below_floor[0];
    assert_eq!(below.point, TablePoint { index_1: 0.02, index_2: Some(0.001) });
    assert!((below.fresh_ps - 9.999).abs() < 1e-9);
    assert!((below.difference_ps() - 0.501).abs() < 1e-9);
    assert!((ratios.below_floor[1].fresh_ps - 10.0).abs() < 1e-9);

    let report = report_text(&derates, None, "btikit derate");
    assert!(report.contains("## 3 Entries at or below the floor"));
    assert!(report.contains("0.501"), "{report}");
}

// ---------------------------------------------------------------------------
// Refused pairs
// ---------------------------------------------------------------------------

#[test]
fn missing_table_fails_in_both_orders() {
    let rows = [[0.02, 0.04], [0.1, 0.2]];
    let whole = library(&[delay_cell("case_inv", rows)]);
    let short = library(&[cell("case_inv", &[table("cell_rise", INDEX_2, rows)])]);
    for (fresh, aged) in [(&whole, &short), (&short, &whole)] {
        let error = error_of(fresh, aged);
        assert!(error.contains("case_inv A→Y combinational cell_fall"), "{error}");
        assert!(error.contains("missing"), "{error}");
    }
}

#[test]
fn missing_cell_fails() {
    let rows = [[0.02, 0.04], [0.1, 0.2]];
    let both = library(&[delay_cell("case_inv", rows), delay_cell("case_buf", rows)]);
    let one = library(&[delay_cell("case_inv", rows)]);
    let error = error_of(&both, &one);
    assert!(error.contains("case_buf") && error.contains("missing"), "{error}");
}

#[test]
fn different_index_fails() {
    let rows = [[0.02, 0.04], [0.1, 0.2]];
    let fresh = library(&[delay_cell("case_inv", rows)]);
    let aged = library(&[cell("case_inv", &[table("cell_rise", "0.001, 0.02", rows), table("cell_fall", INDEX_2, rows)])]);
    let error = error_of(&fresh, &aged);
    assert!(error.contains("case_inv A→Y combinational cell_rise") && error.contains("index_2"), "{error}");
}

#[test]
fn garbled_library_fails() {
    let rows = [[0.02, 0.04], [0.1, 0.2]];
    let fresh = library(&[delay_cell("case_inv", rows)]);

    // Cut short
    let error = error_of(&fresh, &fresh[..fresh.len() / 2]);
    assert!(error.contains("cannot parse library"), "{error}");

    // A word for a value
    let error = error_of(&fresh, &fresh.replacen("0.04", "0.0x4", 1));
    assert!(error.contains("case_inv A→Y combinational cell_rise") && error.contains("0.0x4"), "{error}");

    // A row short of a value
    let error = error_of(&fresh, &fresh.replacen("\"0.02, 0.04\"", "\"0.02\"", 1));
    assert!(error.contains("values are not 2 rows of 2 numbers"), "{error}");

    // Not a number where a ratio is needed
    let error = error_of(&fresh.replacen("0.04", "NaN", 1), &fresh);
    assert!(error.contains("not both finite"), "{error}");

    // No timing type
    let error = error_of(&fresh, &fresh.replacen("timing_type : combinational ;", "", 1));
    assert!(error.contains("timing_type"), "{error}");
}

// Aged entry at zero and just above it, where the fresh entry gives a ratio
#[test]
fn aged_value_must_be_positive_where_a_ratio_is_taken() {
    let fresh = library(&[delay_cell("case_inv", [[0.02, 0.04], [0.1, 0.2]])]);
    let error = error_of(&fresh, &library(&[delay_cell("case_inv", [[0.0, 0.04], [0.1, 0.2]])]));
    assert!(error.contains("case_inv A→Y combinational cell_rise") && error.contains("not positive"), "{error}");

    let derates = derates_of(&fresh, &library(&[delay_cell("case_inv", [[0.000001, 0.04], [0.1, 0.2]])]));
    assert!(close(derates.arcs[0].ratios.unwrap().least, 0.000001 / 0.02));
}

#[test]
fn missing_library_fails() {
    let folder = tempfile::tempdir().unwrap();
    let fresh = folder.path().join("fresh.lib");
    std::fs::write(&fresh, library(&[delay_cell("case_inv", [[0.02, 0.04], [0.1, 0.2]])])).unwrap();
    let error = format!("{:#}", derate_tables(&fresh, &folder.path().join("aged.lib")).unwrap_err());
    assert!(error.contains("cannot read library"), "{error}");
}

// Nothing is written when a table does not pair
#[test]
fn refused_pair_writes_nothing() {
    let rows = [[0.02, 0.04], [0.1, 0.2]];
    let files = pair(&library(&[delay_cell("case_inv", rows)]), &library(&[cell("case_inv", &[table("cell_rise", INDEX_2, rows)])]));
    let report = files._folder.path().join("reports/derate_aged.md");
    let tcl = files._folder.path().join("sta/derate_aged.tcl");
    assert!(write_derates(&files.fresh, &files.aged, &report, &tcl, None, "btikit derate").is_err());
    assert!(!report.exists() && !tcl.exists());
}

#[test]
fn command_refuses_corners_in_the_wrong_roles() {
    for (fresh, aged) in [("tt_1p20V_125C_bti10y", "tt_1p20V_125C_bti10y"), ("tt_1p20V_125C", "typ_1p20V_25C")] {
        assert!(derate_command(fresh, aged, None, "btikit derate").is_err());
    }
    let error = format!("{:#}", derate_command("nocorner", "tt_1p20V_125C_bti10y", None, "btikit derate").unwrap_err());
    assert!(error.contains("unknown corner 'nocorner'"), "{error}");
}

// ---------------------------------------------------------------------------
// Early derate
// ---------------------------------------------------------------------------

// Least ratio 1.02 on one cell and 0.97 on the other
#[test]
fn early_is_the_least_ratio_or_one() {
    assert_eq!(early_derate(1.02), 1.0);
    assert_eq!(early_derate(0.97), 0.97);

    let fresh = library(&[delay_cell("case_slow", [[0.02, 0.04], [0.1, 0.2]]), delay_cell("case_fast", [[0.02, 0.04], [0.1, 0.2]])]);
    let aged = library(&[delay_cell("case_slow", [[0.0204, 0.0424], [0.103, 0.21]]), delay_cell("case_fast", [[0.0194, 0.0416], [0.1, 0.2]])]);
    let derates = derates_of(&fresh, &aged);

    let slow = derates.cells.iter().find(|cell| cell.cell == "case_slow").unwrap();
    assert!(close(slow.least, 1.02) && close(slow.early, 1.0) && close(slow.late, 1.06));
    let fast = derates.cells.iter().find(|cell| cell.cell == "case_fast").unwrap();
    assert!(close(fast.least, 0.97) && close(fast.early, 0.97) && close(fast.late, 1.04));

    let tcl = tcl_text(&derates, "btikit derate");
    assert!(tcl.contains("set_timing_derate -cell_delay -early 1.000000 [get_lib_cells -quiet */case_slow]"), "{tcl}");
    assert!(tcl.contains("set_timing_derate -cell_delay -early 0.970000 [get_lib_cells -quiet */case_fast]"), "{tcl}");
    assert!(tcl.contains("set_timing_derate -cell_delay -late  1.060000 [get_lib_cells -quiet */case_slow]"), "{tcl}");
    assert!(tcl.lines().filter(|line| line.contains("set_timing_derate")).all(|line| !line.contains("-cell_check")));
}

// ---------------------------------------------------------------------------
// Report and Tcl text
// ---------------------------------------------------------------------------

#[test]
fn report_names_the_constraint_rows_or_their_absence() {
    let rows = [[0.02, 0.04], [0.1, 0.2]];
    let derates = derates_of(&library(&[delay_cell("case_inv", rows)]), &library(&[delay_cell("case_inv", rows)]));

    let report = report_text(&derates, None, "btikit derate");
    assert!(report.starts_with("# Ageing derates of aged\n\nGenerated by `btikit derate`."));
    assert!(report.contains("No constraint entries were given to this command"));

    let constraint = ConstraintRow {
        cell: "case_flop".to_string(),
        timing_type: "hold_rising".to_string(),
        pin: "D".to_string(),
        related_pin: "CLK".to_string(),
        table: "rise_constraint".to_string(),
        point: TablePoint { index_1: 0.0186, index_2: Some(0.0634) },
        fresh_ps: -3.5,
        aged_ps: -1.25,
    };
    let report = report_text(&derates, Some(&[constraint]), "btikit derate");
    let line = report.lines().find(|line| line.contains("case_flop")).unwrap();
    for field in ["CLK→D", "hold_rising", "rise_constraint", "0.0186, 0.0634", "-3.500", "-1.250", "2.250"] {
        assert!(line.contains(field), "{line}");
    }
    assert!(report_text(&derates, Some(&[]), "btikit derate").contains("is empty"));
}

#[test]
fn tcl_starts_with_its_generator_and_rules() {
    let rows = [[0.02, 0.04], [0.1, 0.2]];
    let derates = derates_of(&library(&[delay_cell("case_inv", rows)]), &library(&[delay_cell("case_inv", rows)]));
    let tcl = tcl_text(&derates, "btikit derate --aged tt_1p20V_125C_bti10y");

    let lines: Vec<&str> = tcl.lines().collect();
    assert_eq!(lines[0], "# Generated by: btikit derate --aged tt_1p20V_125C_bti10y");
    let comments: String = lines.iter().take_while(|line| line.starts_with('#')).map(|line| format!("{line}\n")).collect();
    for phrase in ["fresh.lib", "aged.lib", "Do not edit by hand", "after link_design", "never beside the aged", "#   case_inv"] {
        assert!(comments.contains(phrase), "{phrase} missing in\n{comments}");
    }
}

// ---------------------------------------------------------------------------
// OpenSTA
// ---------------------------------------------------------------------------

// Rise and fall factors of the test's aged library; sg13g2_nand2_1 falls
// faster, so its early derate is below 1
const FACTORS: [(&str, f64, f64); 8] = [
    ("sg13g2_dfrbp_1",  1.05, 1.01),
    ("sg13g2_dfrbp_2",  1.03, 1.03),
    ("sg13g2_dlhq_1",   1.02, 1.02),
    ("sg13g2_dllrq_1",  1.02, 1.02),
    ("sg13g2_inv_1",    1.06, 1.03),
    ("sg13g2_nand2_1",  1.04, 0.97),
    ("sg13g2_nor2_1",   1.08, 1.02),
    ("sg13g2_sdfbbp_1", 1.04, 1.04),
];

// Cell that the project library of the sessions lacks, and no design uses
const LACKING: &str = "sg13g2_dlhq_1";

const STA_LIMIT: Duration = Duration::from_secs(120);

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

// Design of the sessions, with one instance of each module
fn design_file() -> PathBuf {
    root().join("tests/cases/derate/derate_case.v")
}

// Instances of covered cells, each module being instantiated once
fn covered_instances(cells: &[String]) -> usize {
    std::fs::read_to_string(design_file())
        .unwrap()
        .lines()
        .filter(|line| line.split_whitespace().next().is_some_and(|word| cells.iter().any(|cell| cell == word)))
        .count()
}

// Every delay and slew value scaled by the rise or fall factor of its cell
fn scaled_library(text: &str) -> String {
    let mut out = String::new();
    let mut factors: Option<(f64, f64)> = None;
    let mut factor: Option<f64> = None;
    let mut in_values = false;
    for line in text.split_inclusive('\n') {
        let trimmed = line.trim_start();
        if let Some(rest) = trimmed.strip_prefix("cell (") {
            let name = &rest[..rest.find(')').unwrap()];
            let (_, rise, fall) = FACTORS.iter().find(|(cell, _, _)| *cell == name).unwrap_or_else(|| panic!("no factor for {name}"));
            factors = Some((*rise, *fall));
        }
        let (rise, fall) = factors.unwrap_or((f64::NAN, f64::NAN));
        if trimmed.starts_with("cell_rise (") || trimmed.starts_with("rise_transition (") {
            factor = Some(rise);
        } else if trimmed.starts_with("cell_fall (") || trimmed.starts_with("fall_transition (") {
            factor = Some(fall);
        } else if trimmed.starts_with("rise_constraint (") || trimmed.starts_with("fall_constraint (") {
            factor = None;
        }

        if trimmed.starts_with("values (") {
            in_values = true;
        }
        match (in_values, factor) {
            (true, Some(factor)) => out += &scaled_line(line, factor),
            _ => out += line,
        }
        if in_values && trimmed.trim_end().ends_with(") ;") {
            in_values = false;
        }
    }
    out
}

// Numbers inside quotes multiplied by the factor
fn scaled_line(line: &str, factor: f64) -> String {
    let mut out = String::new();
    for (place, part) in line.split('"').enumerate() {
        if place > 0 {
            out.push('"');
        }
        if place % 2 == 1 {
            let numbers: Vec<String> = part
                .split(',')
                .map(|word| format!("{:.9e}", word.trim().parse::<f64>().unwrap_or_else(|_| panic!("'{word}' is not a number")) * factor))
                .collect();
            out += &numbers.join(", ");
        } else {
            out += part;
        }
    }
    out
}

fn without_cell(text: &str, cell: &str) -> String {
    let start = text.find(&format!("  cell ({cell}) {{")).unwrap_or_else(|| panic!("no {cell}"));
    let group = group_at(text, start);
    format!("{}{}", &text[..start], &text[start + group.len()..])
}

// Committed fresh library, its scaled copy, a copy lacking one cell, the
// derates of the full pair and their Tcl
struct Session {
    folder: tempfile::TempDir,
    lacking: PathBuf,
    tcl: PathBuf,
    derates: Derates,
}

fn session() -> Session {
    let folder = tempfile::tempdir().unwrap();
    let fresh_text = std::fs::read_to_string(root().join("liberty/tt_1p20V_125C.lib")).unwrap();
    let fresh = folder.path().join("tt_1p20V_125C.lib");
    let aged = folder.path().join("tt_1p20V_125C_bti10y.lib");
    let lacking = folder.path().join("lacking.lib");
    std::fs::write(&fresh, &fresh_text).unwrap();
    std::fs::write(&aged, scaled_library(&fresh_text)).unwrap();
    std::fs::write(&lacking, without_cell(&fresh_text, LACKING)).unwrap();

    let report = folder.path().join("reports/derate_tt_1p20V_125C_bti10y.md");
    let tcl = folder.path().join("sta/derate_tt_1p20V_125C_bti10y.tcl");
    let derates = write_derates(&fresh, &aged, &report, &tcl, None, "btikit derate").unwrap();
    Session { folder, lacking, tcl, derates }
}

fn derate_of(derates: &Derates, cell: &str) -> (f64, f64) {
    let derate = derates.cells.iter().find(|derate| derate.cell == cell).unwrap_or_else(|| panic!("no derate of {cell}"));
    (derate.late, derate.early)
}

// Output of a session and whether sta exited cleanly. Both pipes are read on
// threads of their own so that a long output cannot stall the session.
fn run_sta(folder: &Path, script: &str) -> (bool, String) {
    let path = folder.join("session.tcl");
    std::fs::write(&path, script).unwrap();
    let mut child = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&path)
        .current_dir(folder)
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .expect("sta (OpenSTA) must be on PATH");
    let readers: Vec<_> = [
        Box::new(child.stdout.take().unwrap()) as Box<dyn Read + Send>,
        Box::new(child.stderr.take().unwrap()) as Box<dyn Read + Send>,
    ]
    .into_iter()
    .map(|mut pipe| {
        std::thread::spawn(move || {
            let mut text = String::new();
            pipe.read_to_string(&mut text).unwrap();
            text
        })
    })
    .collect();

    let start = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if start.elapsed() > STA_LIMIT {
            child.kill().unwrap();
            panic!("sta ran past {} s on {}", STA_LIMIT.as_secs(), path.display());
        }
        std::thread::sleep(Duration::from_millis(50));
    };
    let output: String = readers.into_iter().map(|reader| reader.join().unwrap()).collect();
    (status.success(), output)
}

fn run_clean_sta(folder: &Path, script: &str) -> String {
    let (success, output) = run_sta(folder, script);
    assert!(success, "sta failed:\n{output}");
    check_clean(&output);
    output
}

// Reports of the paths through every covered instance, each after a marker
// line "=== stage corner delay path"
fn path_reports(stage: &str, corners: &[&str], prefix: &str, flop_end: &str) -> String {
    let mut out = String::new();
    for corner in corners {
        let corner_option = if corners.len() > 1 { format!(" -corner {corner}") } else { String::new() };
        for delay in ["max", "min"] {
            for (name, path) in [
                ("chain", format!("-from [get_ports a] -through [get_pins {prefix}u_nand/Y] -to [get_ports y]")),
                ("flop", format!("-to [get_ports {flop_end}]")),
            ] {
                out += &format!("puts \"=== {stage} {corner} {delay} {name}\"\n");
                out += &format!("report_checks -path_delay {delay} {path}{corner_option} -digits 9\n");
            }
        }
    }
    out
}

fn session_script(libraries: &str, top: &str, corners: &[&str], tcl: &Path) -> String {
    let (prefix, flop_end) = if top == "derate_case" { ("core/", "z") } else { ("", "q") };
    format!(
        "{libraries}read_verilog {}\nlink_design {top}\ncreate_clock -name clk -period 10 [get_ports clk]\n\
         set_input_delay 0 -clock clk [get_ports {{a b rst_n}}]\nset_output_delay 0 -clock clk [all_outputs]\n\
         {}source {}\n{}",
        design_file().display(),
        path_reports("fresh", corners, prefix, flop_end),
        tcl.display(),
        path_reports("derated", corners, prefix, flop_end),
    )
}

// Increment of each instance pin of a report: "delay time edge pin (cell)"
type Increments = BTreeMap<(String, String, String, String), (String, f64)>;

fn increments(output: &str, stage: &str) -> Increments {
    let mut found = Increments::new();
    let mut section: Option<(String, String, String)> = None;
    for line in output.lines() {
        if let Some(marker) = line.strip_prefix("=== ") {
            let words: Vec<&str> = marker.split_whitespace().collect();
            section = (words[0] == stage).then(|| (words[1].to_string(), words[2].to_string(), words[3].to_string()));
            continue;
        }
        let Some((corner, delay, path)) = &section else { continue };
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [increment, _, edge, pin, cell] = words.as_slice()
            && (*edge == "^" || *edge == "v")
            && cell.starts_with('(')
            && !matches!(*cell, "(in)" | "(out)")
        {
            let increment: f64 = increment.parse().unwrap_or_else(|_| panic!("unparsed line '{line}'"));
            let cell = cell.trim_matches(|c| c == '(' || c == ')').to_string();
            found.insert((corner.clone(), delay.clone(), path.clone(), pin.to_string()), (cell, increment));
        }
    }
    found
}

// Every instance line of every path, derated against fresh
fn check_ratios(output: &str, derates: &Derates, corners: &[&str]) {
    let fresh = increments(output, "fresh");
    let derated = increments(output, "derated");
    assert_eq!(fresh.keys().collect::<Vec<_>>(), derated.keys().collect::<Vec<_>>(), "paths differ:\n{output}");

    let mut checked = BTreeMap::new();
    for (key, (cell, before)) in &fresh {
        let (corner, delay, _, pin) = key;
        let after = derated[key].1;
        let factor = match derates.cells.iter().find(|derate| &derate.cell == cell) {
            Some(derate) if delay == "max" => derate.late,
            Some(derate) => derate.early,
            None => 1.0,
        };
        assert!(
            (after - before * factor).abs() <= 1e-4 * after.abs().max(1e-9),
            "{corner} {delay} {pin} ({cell}): {after} derated against {before} x {factor}"
        );
        if *before > 0.0 {
            *checked.entry((corner.clone(), delay.clone(), cell.clone())).or_insert(0) += 1;
        }
    }

    // Each covered cell of the design is seen on a path of each corner and delay
    for corner in corners {
        for delay in ["max", "min"] {
            for cell in ["sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"] {
                let key = (corner.to_string(), delay.to_string(), cell.to_string());
                assert!(checked.contains_key(&key), "no {delay} arc of {cell} in corner {corner}:\n{output}");
            }
        }
    }
}

fn check_clean(output: &str) {
    for line in output.lines() {
        let lower = line.to_lowercase();
        assert!(!lower.contains("warning") && !lower.contains("error"), "sta printed '{line}':\n{output}");
    }
}

fn printed_count(output: &str) -> usize {
    let lines: Vec<&str> = output.lines().filter(|line| line.starts_with("btikit derate: ")).collect();
    let [line] = lines.as_slice() else { panic!("no single count line:\n{output}") };
    line["btikit derate: ".len()..].split_whitespace().next().unwrap().parse().unwrap()
}

#[test]
fn aged_copy_gives_its_factors() {
    let session = session();
    for (cell, rise, fall) in FACTORS {
        let derate = session.derates.cells.iter().find(|derate| derate.cell == cell).unwrap();
        assert!((derate.late - rise.max(fall)).abs() < 1e-6, "{cell} late {}", derate.late);
        assert!((derate.early - rise.min(fall).min(1.0)).abs() < 1e-6, "{cell} early {}", derate.early);
    }
    assert_eq!(session.derates.cells.len(), FACTORS.len());

    let tcl = std::fs::read_to_string(&session.tcl).unwrap();
    let mut early = 0;
    for line in tcl.lines().filter(|line| line.trim_start().starts_with("set_timing_derate -cell_delay -early")) {
        let value: f64 = line.split_whitespace().nth(3).unwrap().parse().unwrap();
        assert!(value <= 1.0, "{line}");
        early += 1;
    }
    assert_eq!(early, FACTORS.len());
    assert!(session.folder.path().join("reports/derate_tt_1p20V_125C_bti10y.md").is_file());
}

#[test]
fn sta_beside_the_kit_library() {
    let session = session();
    let kit = Kit::from_env().unwrap();
    let libraries = format!("read_liberty {}\n", kit.typical_liberty().display());
    let output = run_clean_sta(session.folder.path(), &session_script(&libraries, "derate_case", &["default"], &session.tcl));
    let cells: Vec<String> = session.derates.cells.iter().map(|cell| cell.cell.clone()).collect();
    assert_eq!(printed_count(&output), covered_instances(&cells));
    assert_eq!(covered_instances(&cells), 5);
    check_ratios(&output, &session.derates, &["default"]);

    // The kit cell is on the flop path and keeps its delay
    let fresh = increments(&output, "fresh");
    assert!(fresh.values().any(|(cell, increment)| cell == "sg13g2_buf_1" && *increment > 0.0));
}

#[test]
fn sta_beside_a_project_library_lacking_a_cell() {
    let session = session();
    let libraries = format!("read_liberty {}\n", session.lacking.display());
    let output = run_clean_sta(session.folder.path(), &session_script(&libraries, "derate_core", &["default"], &session.tcl));
    let cells: Vec<String> = session.derates.cells.iter().map(|cell| cell.cell.clone()).collect();
    assert!(cells.iter().any(|cell| cell == LACKING));
    assert_eq!(printed_count(&output), covered_instances(&cells));
    check_ratios(&output, &session.derates, &["default"]);
}

#[test]
fn sta_carries_the_ratio_into_both_fresh_corners() {
    let session = session();
    let libraries = format!(
        "define_corners typ hot\nread_liberty -corner typ {}\nread_liberty -corner hot {}\n",
        root().join("liberty/typ_1p20V_25C.lib").display(),
        session.lacking.display()
    );
    let corners = ["typ", "hot"];
    let output = run_clean_sta(session.folder.path(), &session_script(&libraries, "derate_core", &corners, &session.tcl));
    let cells: Vec<String> = session.derates.cells.iter().map(|cell| cell.cell.clone()).collect();
    assert_eq!(printed_count(&output), covered_instances(&cells));
    check_ratios(&output, &session.derates, &corners);

    // The same late ratio on the inverter in both corners
    let fresh = increments(&output, "fresh");
    let derated = increments(&output, "derated");
    let (late, _) = derate_of(&session.derates, "sg13g2_inv_1");
    for corner in corners {
        let key = (corner.to_string(), "max".to_string(), "chain".to_string(), "u_inv0/Y".to_string());
        let ratio = derated[&key].1 / fresh[&key].1;
        assert!((ratio - late).abs() <= 1e-4 * late, "{corner}: {ratio} against {late}");
    }
}

#[test]
fn sta_refuses_the_tcl_before_link_design() {
    let session = session();
    let kit = Kit::from_env().unwrap();
    let script = format!(
        "read_liberty {}\nread_verilog {}\nsource {}\n",
        kit.typical_liberty().display(),
        design_file().display(),
        session.tcl.display()
    );
    let (succeeded, output) = run_sta(session.folder.path(), &script);
    assert!(!succeeded, "sta exited with success after the refusal: {output}");
    assert!(output.contains("must be sourced after link_design"), "{output}");
    assert!(!output.contains("btikit derate: "), "{output}");
}

// ---------------------------------------------------------------------------
// Committed derates
// ---------------------------------------------------------------------------

// The committed Tcl is what the committed libraries give, and OpenSTA
// sources it beside the fresh project library with no warning, derating each
// covered instance by its written ratio.
#[test]
fn committed_tcl_matches_the_libraries_and_runs_in_sta() {
    let aged = "tt_1p20V_125C_bti10y";
    let derates = derate_tables(&library_path("tt_1p20V_125C"), &library_path(aged)).unwrap();
    let committed = std::fs::read_to_string(tcl_path(aged)).unwrap();
    assert_eq!(tcl_text(&derates, &format!("btikit derate --corner {aged}")), committed, "the committed Tcl is not what the libraries give");

    let folder = tempfile::tempdir().unwrap();
    let libraries = format!("read_liberty {}\n", root().join(library_path("tt_1p20V_125C")).display());
    let output = run_clean_sta(folder.path(), &session_script(&libraries, "derate_core", &["default"], &root().join(tcl_path(aged))));
    let cells: Vec<String> = derates.cells.iter().map(|cell| cell.cell.clone()).collect();
    assert_eq!(printed_count(&output), covered_instances(&cells));
    check_ratios(&output, &derates, &["default"]);
}
