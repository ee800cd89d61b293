// ---------------------------------------------------------------------------
// liberty.rs    Liberty writer and LEF area
// ---------------------------------------------------------------------------

use btikit::header::read_header;
use btikit::kit::{Kit, corner};
use btikit::lef::cell_area;
use btikit::liberty::{number, write_library};
use btikit::liberty_reader::{ArcTable, LibertyFile};
use btikit::model::{CellModel, ConstraintArc, Header, PinModel, StorageModel, Table, TimingArc, Unit};
use std::path::{Path, PathBuf};
use std::process::Command;

// ---------------------------------------------------------------------------
// Models and headers
// ---------------------------------------------------------------------------

fn kit_header() -> Header {
    read_header(&Kit::from_env().unwrap().typical_liberty()).unwrap()
}

// Time in 1ps and capacitance in 1ff
fn case_header() -> Header {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/header/complete.lib");
    read_header(&path).unwrap()
}

// Entry [i][j] is base + 10 i + j picoseconds, so every entry differs.
fn table(base: f64) -> Table {
    Table {
        index_1: vec![0.1e-9, 0.4e-9],
        index_2: vec![1e-15, 5e-15, 20e-15],
        values: (0..2)
            .map(|i| (0..3).map(|j| (base + 10.0 * i as f64 + j as f64) * 1e-12).collect())
            .collect(),
    }
}

fn arc(related_pin: &str) -> TimingArc {
    TimingArc {
        related_pin:     related_pin.to_string(),
        timing_type:     "combinational".to_string(),
        timing_sense:    "negative_unate".to_string(),
        when:            None,
        cell_rise:       Some(table(100.0)),
        rise_transition: Some(table(200.0)),
        cell_fall:       Some(table(300.0)),
        fall_transition: Some(table(400.0)),
    }
}

fn input(name: &str, rise: f64, fall: f64) -> PinModel {
    PinModel {
        name:             name.to_string(),
        direction:        "input".to_string(),
        function:         None,
        rise_capacitance: Some(rise),
        fall_capacitance: Some(fall),
        max_capacitance:  None,
        max_transition:   None,
        timing:           Vec::new(),
        constraints:      Vec::new(),
    }
}

fn output(name: &str, function: &str, timing: Vec<TimingArc>) -> PinModel {
    PinModel {
        name:             name.to_string(),
        direction:        "output".to_string(),
        function:         Some(function.to_string()),
        rise_capacitance: None,
        fall_capacitance: None,
        max_capacitance:  None,
        max_transition:   None,
        timing,
        constraints:      Vec::new(),
    }
}

fn small_cell() -> CellModel {
    CellModel {
        name: "case_inv".to_string(),
        area: 5.4432,
        pins: vec![input("A", 2.5e-15, 2.0e-15), output("Y", "!A", vec![arc("A")])],
        storage: None,
    }
}

fn write(folder: &Path, header: &Header, cells: &[CellModel]) -> anyhow::Result<String> {
    let path = folder.join("case.lib");
    let corner = corner("typ_1p20V_25C").unwrap();
    write_library(&path, "btikit_sg13g2_typ_1p20V_25C", "btikit char --corner typ_1p20V_25C", &corner, header, cells)?;
    Ok(std::fs::read_to_string(path).unwrap())
}

fn written(header: &Header, cells: &[CellModel]) -> String {
    let folder = tempfile::tempdir().unwrap();
    write(folder.path(), header, cells).unwrap()
}

fn refused(cells: &[CellModel]) -> String {
    let folder = tempfile::tempdir().unwrap();
    let error = write(folder.path(), &kit_header(), cells).unwrap_err();
    assert!(!folder.path().join("case.lib").exists(), "a refused library left a file");
    format!("{error:#}")
}

// ---------------------------------------------------------------------------
// Reading back the text
// ---------------------------------------------------------------------------

// Text of the first group that opens with `name (` or with `opening` as given
// when it holds its own argument, up to the closing brace
fn group<'a>(text: &'a str, opening: &str) -> &'a str {
    let opening = if opening.contains('(') { opening.to_string() } else { format!("{opening} (") };
    let start = text.find(&opening).unwrap_or_else(|| panic!("no {opening} group"));
    let mut depth = 0;
    for (offset, character) in text[start..].char_indices() {
        match character {
            '{' => depth += 1,
            '}' if depth == 1 => return &text[start..start + offset + 1],
            '}' => depth -= 1,
            _ => {}
        }
    }
    panic!("{opening} group is not closed");
}

// Every quoted list of a complex attribute, as rows of text numbers
fn lists(block: &str, name: &str) -> Vec<Vec<String>> {
    let start = block.find(&format!("{name} (")).unwrap_or_else(|| panic!("no {name}"));
    let end = start + block[start..].find(';').unwrap();
    block[start..end]
        .split('"')
        .skip(1)
        .step_by(2)
        .map(|row| row.split(',').map(|value| value.trim().to_string()).collect())
        .collect()
}

fn attribute(block: &str, name: &str) -> String {
    let prefix = format!("{name} : ");
    block
        .lines()
        .find_map(|line| line.trim().strip_prefix(&prefix))
        .unwrap_or_else(|| panic!("no {name}"))
        .trim_end_matches(';')
        .trim()
        .to_string()
}

fn texts(rows: &[&[&str]]) -> Vec<Vec<String>> {
    rows.iter().map(|row| row.iter().map(|value| value.to_string()).collect()).collect()
}

// ---------------------------------------------------------------------------
// Units, index order and values
// ---------------------------------------------------------------------------

#[test]
fn tables_in_nanoseconds_and_picofarads() {
    let text = written(&kit_header(), &[small_cell()]);

    let cell_rise = group(&text, "cell_rise");
    assert_eq!(lists(cell_rise, "index_1"), texts(&[&["0.1", "0.4"]]));
    assert_eq!(lists(cell_rise, "index_2"), texts(&[&["0.001", "0.005", "0.02"]]));
    assert_eq!(
        lists(cell_rise, "values"),
        texts(&[&["0.1", "0.101", "0.102"], &["0.11", "0.111", "0.112"]])
    );

    let fall_transition = group(&text, "fall_transition");
    assert_eq!(
        lists(fall_transition, "values"),
        texts(&[&["0.4", "0.401", "0.402"], &["0.41", "0.411", "0.412"]])
    );

    let pin = group(&text, "pin (A)");
    assert_eq!(attribute(pin, "rise_capacitance"), "0.0025");
    assert_eq!(attribute(pin, "fall_capacitance"), "0.002");
    assert_eq!(attribute(pin, "capacitance"), "0.0025");
}

#[test]
fn tables_in_picoseconds_and_femtofarads() {
    let mut cell = small_cell();
    cell.pins[0].max_transition = Some(2.5e-9);
    let text = written(&case_header(), &[cell]);

    let cell_rise = group(&text, "cell_rise");
    assert_eq!(lists(cell_rise, "index_1"), texts(&[&["100", "400"]]));
    assert_eq!(lists(cell_rise, "index_2"), texts(&[&["1", "5", "20"]]));
    assert_eq!(
        lists(cell_rise, "values"),
        texts(&[&["100", "101", "102"], &["110", "111", "112"]])
    );

    let cell_fall = group(&text, "cell_fall");
    assert_eq!(
        lists(cell_fall, "values"),
        texts(&[&["300", "301", "302"], &["310", "311", "312"]])
    );

    let pin = group(&text, "pin (A)");
    assert_eq!(attribute(pin, "rise_capacitance"), "2.5");
    assert_eq!(attribute(pin, "capacitance"), "2.5");
    assert_eq!(attribute(pin, "max_transition"), "2500");

    let template = group(&text, "lu_table_template");
    assert_eq!(attribute(template, "variable_1"), "input_net_transition");
    assert_eq!(attribute(template, "variable_2"), "total_output_net_capacitance");
    assert_eq!(lists(template, "index_1"), texts(&[&["100", "400"]]));
    assert_eq!(lists(template, "index_2"), texts(&[&["1", "5", "20"]]));
}

#[test]
fn values_are_continued_with_backslashes() {
    let text = written(&kit_header(), &[small_cell()]);
    let values = group(&text, "cell_rise");
    assert!(values.contains("values (\"0.1, 0.101, 0.102\", \\\n"), "{values}");
}

// ---------------------------------------------------------------------------
// Library attributes
// ---------------------------------------------------------------------------

#[test]
fn header_and_corner_are_written() {
    let text = written(&case_header(), &[small_cell()]);

    let first = text.lines().next().unwrap();
    assert!(first.starts_with("/*") && first.contains("Generated"), "{first}");
    assert!(first.contains("btikit char --corner typ_1p20V_25C"), "{first}");
    assert!(text.contains("library (btikit_sg13g2_typ_1p20V_25C) {"));

    for (name, value) in [
        ("delay_model",                   "table_lookup"),
        ("time_unit",                     "\"1ps\""),
        ("voltage_unit",                  "\"1mV\""),
        ("current_unit",                  "\"1mA\""),
        ("pulling_resistance_unit",       "\"1ohm\""),
        ("leakage_power_unit",            "\"1nW\""),
        ("input_threshold_pct_rise",      "48"),
        ("input_threshold_pct_fall",      "52"),
        ("output_threshold_pct_rise",     "46"),
        ("output_threshold_pct_fall",     "54"),
        ("slew_lower_threshold_pct_rise", "30"),
        ("slew_lower_threshold_pct_fall", "28"),
        ("slew_upper_threshold_pct_rise", "70"),
        ("slew_upper_threshold_pct_fall", "72"),
        ("slew_derate_from_library",      "0.5"),
        ("nom_process",                   "1"),
        ("nom_temperature",               "25"),
        ("nom_voltage",                   "1.2"),
        ("default_operating_conditions",  "typ_1p20V_25C"),
    ] {
        assert_eq!(attribute(&text, name), value, "{name}");
    }
    assert!(text.contains("capacitive_load_unit (1,ff) ;"));

    let conditions = group(&text, "operating_conditions (typ_1p20V_25C)");
    assert_eq!(attribute(conditions, "temperature"), "25");
    assert_eq!(attribute(conditions, "voltage"), "1.2");
}

#[test]
fn hot_corner_is_written() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("hot.lib");
    let corner = corner("tt_1p20V_125C").unwrap();
    write_library(&path, "btikit_sg13g2_tt_1p20V_125C", "btikit char --corner tt_1p20V_125C", &corner, &kit_header(), &[small_cell()]).unwrap();
    let text = std::fs::read_to_string(path).unwrap();

    assert!(text.lines().next().unwrap().contains("btikit char --corner tt_1p20V_125C"));
    assert_eq!(attribute(&text, "nom_temperature"), "125");
    let conditions = group(&text, "operating_conditions (tt_1p20V_125C)");
    assert_eq!(attribute(conditions, "temperature"), "125");
}

#[test]
fn cell_pins_and_arcs_are_written() {
    let mut cell = small_cell();
    cell.pins.insert(1, input("B", 2.2e-15, 2.3e-15));
    cell.pins[2].timing[0].when = Some("!B".to_string());
    let text = written(&kit_header(), &[cell]);

    let cell_text = group(&text, "cell (case_inv)");
    assert_eq!(attribute(cell_text, "area"), "5.4432");
    let pin = group(cell_text, "pin (Y)");
    assert_eq!(attribute(pin, "direction"), "output");
    assert_eq!(attribute(pin, "function"), "\"!A\"");
    assert_eq!(attribute(pin, "max_capacitance"), "0.02");
    let timing = group(pin, "timing");
    assert_eq!(attribute(timing, "related_pin"), "\"A\"");
    assert_eq!(attribute(timing, "timing_sense"), "negative_unate");
    assert_eq!(attribute(timing, "timing_type"), "combinational");
    assert_eq!(attribute(timing, "when"), "\"!B\"");
}

#[test]
fn written_library_parses() {
    let text = written(&kit_header(), &[small_cell()]);
    let library = LibertyFile::parse(&text, "case.lib").unwrap();
    assert!(library.cells().unwrap().iter().any(|(name, _)| name == "case_inv"));
}

// ---------------------------------------------------------------------------
// Greatest and least picks
// ---------------------------------------------------------------------------

#[test]
fn capacitance_is_the_larger_in_both_orders() {
    for (rise, fall, larger) in [(2.5e-15, 2.0e-15, "0.0025"), (2.0e-15, 3.5e-15, "0.0035")] {
        let mut cell = small_cell();
        cell.pins[0] = input("A", rise, fall);
        let text = written(&kit_header(), &[cell]);
        assert_eq!(attribute(group(&text, "pin (A)"), "capacitance"), larger);
    }
}

#[test]
fn max_capacitance_is_the_least_last_load_in_both_orders() {
    let mut short = arc("A");
    for table in [&mut short.cell_rise, &mut short.rise_transition, &mut short.cell_fall, &mut short.fall_transition] {
        table.as_mut().unwrap().index_2[2] = 15e-15;
    }

    for order in [[short.clone(), arc("B")], [arc("B"), short.clone()]] {
        let cell = CellModel {
            name: "case_nand".to_string(),
            area: 7.2576,
            pins: vec![
                input("A", 2.0e-15, 2.1e-15),
                input("B", 2.2e-15, 2.3e-15),
                output("Y", "!(A&B)", order.to_vec()),
            ],
            storage: None,
        };
        let text = written(&kit_header(), &[cell]);
        assert_eq!(attribute(group(&text, "pin (Y)"), "max_capacitance"), "0.015");
    }
}

#[test]
fn given_max_capacitance_may_not_pass_the_last_load() {
    let mut cell = small_cell();
    cell.pins[1].max_capacitance = Some(19.99e-15);
    let text = written(&kit_header(), &[cell.clone()]);
    assert_eq!(attribute(group(&text, "pin (Y)"), "max_capacitance"), "0.01999");

    cell.pins[1].max_capacitance = Some(20.01e-15);
    let error = refused(&[cell]);
    assert!(error.contains("max_capacitance"), "{error}");
}

// ---------------------------------------------------------------------------
// Refused models
// ---------------------------------------------------------------------------

#[test]
fn empty_cell_list_fails() {
    let error = refused(&[]);
    assert!(error.contains("no cell"), "{error}");
}

#[test]
fn table_with_a_missing_row_fails() {
    let mut cell = small_cell();
    cell.pins[1].timing[0].cell_rise.as_mut().unwrap().values.pop();
    let error = refused(&[cell]);
    assert!(error.contains("cell_rise") && error.contains("index_1"), "{error}");
}

#[test]
fn table_with_an_extra_row_fails() {
    let mut cell = small_cell();
    let values = &mut cell.pins[1].timing[0].rise_transition.as_mut().unwrap().values;
    values.push(values[0].clone());
    let error = refused(&[cell]);
    assert!(error.contains("rise_transition") && error.contains("index_1"), "{error}");
}

#[test]
fn table_with_a_short_row_fails() {
    let mut cell = small_cell();
    cell.pins[1].timing[0].cell_fall.as_mut().unwrap().values[1].pop();
    let error = refused(&[cell]);
    assert!(error.contains("cell_fall") && error.contains("index_2"), "{error}");
}

#[test]
fn index_out_of_order_fails() {
    let mut cell = small_cell();
    cell.pins[1].timing[0].fall_transition.as_mut().unwrap().index_2 = vec![1e-15, 5e-15, 5e-15];
    let error = refused(&[cell]);
    assert!(error.contains("fall_transition") && error.contains("increasing"), "{error}");
}

#[test]
fn value_that_is_not_a_number_fails() {
    let mut cell = small_cell();
    cell.pins[1].timing[0].cell_rise.as_mut().unwrap().values[0][1] = f64::NAN;
    let error = refused(&[cell]);
    assert!(error.contains("cell_rise"), "{error}");
}

#[test]
fn input_without_capacitance_fails() {
    let mut cell = small_cell();
    cell.pins[0].fall_capacitance = None;
    let error = refused(&[cell]);
    assert!(error.contains("pin A") && error.contains("capacitance"), "{error}");
}

#[test]
fn unknown_sense_fails() {
    let mut cell = small_cell();
    cell.pins[1].timing[0].timing_sense = "negative".to_string();
    let error = refused(&[cell]);
    assert!(error.contains("timing_sense"), "{error}");
}

#[test]
fn related_pin_outside_the_cell_fails() {
    let mut cell = small_cell();
    cell.pins[1].timing[0].related_pin = "B".to_string();
    let error = refused(&[cell]);
    assert!(error.contains("related_pin"), "{error}");
}

#[test]
fn when_naming_no_pin_fails() {
    let mut cell = small_cell();
    cell.pins[1].timing[0].when = Some("!B".to_string());
    let error = refused(&[cell]);
    assert!(error.contains("when"), "{error}");
}

#[test]
fn unit_text_that_disagrees_with_its_size_fails() {
    let mut header = kit_header();
    header.time_unit = Unit { text: "1ns".to_string(), si: 1e-12 };
    let folder = tempfile::tempdir().unwrap();
    let error = format!("{:#}", write(folder.path(), &header, &[small_cell()]).unwrap_err());
    assert!(error.contains("time_unit"), "{error}");
}

// ---------------------------------------------------------------------------
// Number text
// ---------------------------------------------------------------------------

#[test]
fn numbers_keep_seven_significant_digits() {
    for (value, text) in [
        (0.018600000000000002, "0.0186"),
        (1.234567891,          "1.234568"),
        (1234567.89,           "1234568"),
        (-2.5e-5,              "-0.000025"),
        (9.99999951,           "10"),
        (125.0,                "125"),
        (0.0,                  "0"),
    ] {
        assert_eq!(number(value).unwrap(), text, "{value}");
    }
    assert!(number(f64::NAN).is_err());
    assert!(number(f64::INFINITY).is_err());
}

// ---------------------------------------------------------------------------
// LEF area
// ---------------------------------------------------------------------------

fn kit_lef() -> PathBuf {
    Kit::from_env().unwrap().stdcell_lef()
}

// The kit LEF gives sg13g2_inv_1 a SIZE of 1.44 BY 3.78.
#[test]
fn inverter_area_is_its_size() {
    let area = cell_area(&kit_lef(), "sg13g2_inv_1").unwrap();
    assert!((area - 1.44 * 3.78).abs() < 1e-9, "{area}");
}

#[test]
fn missing_macro_fails() {
    let error = format!("{:#}", cell_area(&kit_lef(), "sg13g2_inv_3x").unwrap_err());
    assert!(error.contains("sg13g2_inv_3x"), "{error}");
}

#[test]
fn macro_without_size_fails() {
    let folder = tempfile::tempdir().unwrap();
    let lef = folder.path().join("case.lef");
    std::fs::write(
        &lef,
        "MACRO case_inv\n  CLASS CORE ;\nEND case_inv\nMACRO case_buf\n  SIZE 2 BY 3 ;\nEND case_buf\n",
    )
    .unwrap();
    let error = format!("{:#}", cell_area(&lef, "case_inv").unwrap_err());
    assert!(error.contains("SIZE"), "{error}");
    assert_eq!(cell_area(&lef, "case_buf").unwrap(), 6.0);

    std::fs::write(&lef, "MACRO case_inv\n  SIZE 2 BY x ;\nEND case_inv\n").unwrap();
    assert!(cell_area(&lef, "case_inv").is_err());
}

#[test]
fn missing_lef_fails() {
    assert!(cell_area(Path::new("/nonexistent/case.lef"), "sg13g2_inv_1").is_err());
}

// ---------------------------------------------------------------------------
// Flip-flops and latches
// ---------------------------------------------------------------------------

fn flop() -> CellModel {
    let mut clocked = arc("C");
    clocked.timing_type = "rising_edge".to_string();
    clocked.timing_sense = "non_unate".to_string();
    let mut cleared = arc("R");
    cleared.timing_type = "clear".to_string();
    cleared.timing_sense = "positive_unate".to_string();
    cleared.cell_rise = None;
    cleared.rise_transition = None;
    CellModel {
        name: "case_flop".to_string(),
        area: 9.0,
        pins: vec![
            input("C", 3.0e-15, 3.1e-15),
            input("D", 2.0e-15, 2.1e-15),
            input("R", 2.2e-15, 2.3e-15),
            output("Q", "IQ", vec![clocked, cleared]),
        ],
        storage: Some(StorageModel {
            group: "ff".to_string(),
            variables: ["IQ".to_string(), "IQN".to_string()],
            attributes: vec![
                ("clocked_on".to_string(), "C".to_string()),
                ("next_state".to_string(), "D".to_string()),
                ("clear".to_string(), "!R".to_string()),
            ],
        }),
    }
}

#[test]
fn flip_flop_group_and_one_edge_arc_are_written() {
    let text = written(&kit_header(), &[flop()]);
    let ff = group(&text, "ff (IQ,IQN)");
    assert_eq!(attribute(ff, "clocked_on"), "\"C\"");
    assert_eq!(attribute(ff, "next_state"), "\"D\"");
    assert_eq!(attribute(ff, "clear"), "\"!R\"");

    // The clear arc carries its falling tables only
    let start = text.find("related_pin : \"R\"").unwrap();
    let clear = &text[start..start + text[start..].find("timing ()").unwrap_or(text.len() - start)];
    assert!(clear.contains("cell_fall") && clear.contains("fall_transition"));
    assert!(!clear.contains("cell_rise") && !clear.contains("rise_transition"));
    assert_eq!(attribute(group(&text, "timing ("), "timing_sense"), "non_unate");

    let library = LibertyFile::parse(&text, "case.lib").unwrap();
    assert!(library.cells().unwrap().iter().any(|(name, _)| name == "case_flop"));
}

#[test]
fn storage_faults_are_refused() {
    let mut latch = flop();
    latch.storage.as_mut().unwrap().group = "register".to_string();
    assert!(refused(&[latch]).contains("neither ff nor latch"));

    let mut named = flop();
    named.storage.as_mut().unwrap().variables[0] = "Q".to_string();
    assert!(refused(&[named]).contains("also a pin"));

    let mut unknown = flop();
    unknown.storage.as_mut().unwrap().attributes.push(("clocked_on_also".to_string(), "C".to_string()));
    assert!(refused(&[unknown]).contains("clocked_on_also"));

    let mut empty = flop();
    empty.storage.as_mut().unwrap().attributes.clear();
    assert!(refused(&[empty]).contains("no attribute"));
}

// ---------------------------------------------------------------------------
// Constraint groups
// ---------------------------------------------------------------------------

// Index_1 is the data transition and index_2 the clock transition. Entry
// [i][j] is base + 10 i + j picoseconds, so a low base gives negative values.
fn constraint_table(base: f64) -> Table {
    Table {
        index_1: vec![0.1e-9, 0.4e-9],
        index_2: vec![0.05e-9, 0.2e-9, 0.8e-9],
        values: (0..2)
            .map(|i| (0..3).map(|j| (base + 10.0 * i as f64 + j as f64) * 1e-12).collect())
            .collect(),
    }
}

fn pulse_table(base: f64) -> Table {
    Table {
        index_1: vec![0.1e-9, 0.4e-9, 1.2e-9],
        index_2: Vec::new(),
        values: vec![vec![base * 1e-12], vec![(base + 15.0) * 1e-12], vec![(base + 50.0) * 1e-12]],
    }
}

fn constraint(related_pin: &str, timing_type: &str, rise: Option<Table>, fall: Option<Table>) -> ConstraintArc {
    ConstraintArc {
        related_pin:     related_pin.to_string(),
        timing_type:     timing_type.to_string(),
        rise_constraint: rise,
        fall_constraint: fall,
    }
}

// Setup on D and the clock pulse width on C
fn checked_flop() -> CellModel {
    let mut cell = flop();
    cell.pins[0].constraints.push(constraint("C", "min_pulse_width", Some(pulse_table(80.0)), Some(pulse_table(70.0))));
    cell.pins[1].constraints.push(constraint("C", "setup_rising", Some(constraint_table(-12.0)), Some(constraint_table(30.0))));
    cell
}

#[test]
fn constraint_groups_in_nanoseconds() {
    let text = written(&kit_header(), &[checked_flop()]);

    let template = group(&text, "lu_table_template (constraint_template_2x3)");
    assert_eq!(attribute(template, "variable_1"), "constrained_pin_transition");
    assert_eq!(attribute(template, "variable_2"), "related_pin_transition");
    assert_eq!(lists(template, "index_1"), texts(&[&["0.1", "0.4"]]));
    assert_eq!(lists(template, "index_2"), texts(&[&["0.05", "0.2", "0.8"]]));
    let pulse_template = group(&text, "lu_table_template (mpw_template_3)");
    assert_eq!(attribute(pulse_template, "variable_1"), "constrained_pin_transition");
    assert!(!pulse_template.contains("variable_2") && !pulse_template.contains("index_2"), "{pulse_template}");
    assert_eq!(lists(pulse_template, "index_1"), texts(&[&["0.1", "0.4", "1.2"]]));
    let delay_template = text.find("lu_table_template (delay_template_2x3)").unwrap();
    assert!(delay_template < text.find("constraint_template_2x3").unwrap());
    assert!(text.find("constraint_template_2x3").unwrap() < text.find("mpw_template_3").unwrap());

    let setup = group(group(&text, "pin (D)"), "timing");
    assert_eq!(attribute(setup, "related_pin"), "\"C\"");
    assert_eq!(attribute(setup, "timing_type"), "setup_rising");
    assert!(!setup.contains("timing_sense"), "{setup}");
    let rise = group(setup, "rise_constraint (constraint_template_2x3)");
    assert_eq!(lists(rise, "index_1"), texts(&[&["0.1", "0.4"]]));
    assert_eq!(lists(rise, "index_2"), texts(&[&["0.05", "0.2", "0.8"]]));
    assert_eq!(lists(rise, "values"), texts(&[&["-0.012", "-0.011", "-0.01"], &["-0.002", "-0.001", "0"]]));
    assert!(rise.contains("values (\"-0.012, -0.011, -0.01\", \\\n"), "{rise}");
    let fall = group(setup, "fall_constraint (constraint_template_2x3)");
    assert_eq!(lists(fall, "values"), texts(&[&["0.03", "0.031", "0.032"], &["0.04", "0.041", "0.042"]]));

    let pulse = group(group(&text, "pin (C)"), "timing");
    assert_eq!(attribute(pulse, "related_pin"), "\"C\"");
    assert_eq!(attribute(pulse, "timing_type"), "min_pulse_width");
    assert!(!pulse.contains("timing_sense") && !pulse.contains("index_2"), "{pulse}");
    let rise = group(pulse, "rise_constraint (mpw_template_3)");
    assert_eq!(lists(rise, "index_1"), texts(&[&["0.1", "0.4", "1.2"]]));
    assert_eq!(lists(rise, "values"), texts(&[&["0.08", "0.095", "0.13"]]));
    assert_eq!(lists(group(pulse, "fall_constraint"), "values"), texts(&[&["0.07", "0.085", "0.12"]]));
}

#[test]
fn constraint_groups_in_picoseconds() {
    let text = written(&case_header(), &[checked_flop()]);

    let template = group(&text, "lu_table_template (constraint_template_2x3)");
    assert_eq!(lists(template, "index_1"), texts(&[&["100", "400"]]));
    assert_eq!(lists(template, "index_2"), texts(&[&["50", "200", "800"]]));
    assert_eq!(lists(group(&text, "lu_table_template (mpw_template_3)"), "index_1"), texts(&[&["100", "400", "1200"]]));

    let rise = group(group(&text, "pin (D)"), "rise_constraint");
    assert_eq!(lists(rise, "index_2"), texts(&[&["50", "200", "800"]]));
    assert_eq!(lists(rise, "values"), texts(&[&["-12", "-11", "-10"], &["-2", "-1", "0"]]));
    let pulse = group(group(&text, "pin (C)"), "rise_constraint");
    assert_eq!(lists(pulse, "values"), texts(&[&["80", "95", "130"]]));
}

// OpenSTA warns of a template axis it does not know and lists the setup and
// width arcs it made from the groups
#[test]
fn constraint_library_is_read_by_opensta() {
    let folder = tempfile::tempdir().unwrap();
    let text = write(folder.path(), &kit_header(), &[checked_flop()]).unwrap();
    assert!(LibertyFile::parse(&text, "case.lib").unwrap().cells().unwrap().iter().any(|(name, _)| name == "case_flop"));

    let script = folder.path().join("read.tcl");
    std::fs::write(
        &script,
        format!("read_liberty {}\nreport_lib_cell case_flop\n", folder.path().join("case.lib").display()),
    )
    .unwrap();
    let output = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script).output().unwrap();
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{log}");
    assert!(!log.contains("Warning") && !log.contains("Error"), "{log}");
    assert!(log.contains("C -> D\n  setup") && log.contains("C -> C\n  width"), "{log}");
}

#[test]
fn unknown_constraint_type_fails() {
    let mut cell = checked_flop();
    cell.pins[1].constraints[0].timing_type = "setup".to_string();
    let error = refused(&[cell]);
    assert!(error.contains("timing_type 'setup' is none of"), "{error}");
}

#[test]
fn constraint_related_to_no_pin_fails() {
    let mut cell = checked_flop();
    cell.pins[1].constraints[0].related_pin = "CK".to_string();
    let error = refused(&[cell]);
    assert!(error.contains("'CK' is no pin of the cell"), "{error}");
}

#[test]
fn setup_related_to_its_own_pin_fails() {
    let mut cell = checked_flop();
    cell.pins[1].constraints[0].related_pin = "D".to_string();
    let error = refused(&[cell]);
    assert!(error.contains("setup_rising group is the pin itself"), "{error}");
}

#[test]
fn pulse_width_related_to_another_pin_fails() {
    let mut cell = checked_flop();
    cell.pins[0].constraints[0].related_pin = "D".to_string();
    let error = refused(&[cell]);
    assert!(error.contains("min_pulse_width group is not the pin itself"), "{error}");
}

#[test]
fn constraint_group_without_table_fails() {
    let mut cell = checked_flop();
    cell.pins[1].constraints.push(constraint("C", "hold_rising", None, None));
    let error = refused(&[cell]);
    assert!(error.contains("hold_rising constraint from C") && error.contains("no table"), "{error}");
}

#[test]
fn two_dimensional_pulse_width_table_fails() {
    let mut cell = checked_flop();
    cell.pins[0].constraints[0].fall_constraint = Some(constraint_table(70.0));
    let error = refused(&[cell]);
    assert!(error.contains("fall_constraint") && error.contains("one-dimensional"), "{error}");
}

#[test]
fn one_dimensional_setup_table_fails() {
    let mut cell = checked_flop();
    cell.pins[1].constraints[0].rise_constraint = Some(pulse_table(10.0));
    let error = refused(&[cell]);
    assert!(error.contains("rise_constraint") && error.contains("index_2 is empty"), "{error}");
}

#[test]
fn constraint_row_of_the_wrong_length_fails() {
    let mut cell = checked_flop();
    cell.pins[1].constraints[0].fall_constraint.as_mut().unwrap().values[1].pop();
    let error = refused(&[cell]);
    assert!(error.contains("fall_constraint") && error.contains("points of index_2"), "{error}");

    let mut cell = checked_flop();
    cell.pins[0].constraints[0].rise_constraint.as_mut().unwrap().values[2].push(140e-12);
    let error = refused(&[cell]);
    assert!(error.contains("rise_constraint") && error.contains("values, not one"), "{error}");
}

#[test]
fn constraint_index_out_of_order_fails() {
    let mut cell = checked_flop();
    cell.pins[1].constraints[0].rise_constraint.as_mut().unwrap().index_2 = vec![0.05e-9, 0.8e-9, 0.2e-9];
    let error = refused(&[cell]);
    assert!(error.contains("rise_constraint") && error.contains("index_2 is not strictly increasing"), "{error}");

    let mut cell = checked_flop();
    cell.pins[0].constraints[0].fall_constraint.as_mut().unwrap().index_1[0] = -0.1e-9;
    let error = refused(&[cell]);
    assert!(error.contains("fall_constraint") && error.contains("index_1 holds a value"), "{error}");
}

#[test]
fn constraint_on_an_output_fails() {
    let mut cell = checked_flop();
    cell.pins[3].constraints.push(constraint("C", "hold_rising", Some(constraint_table(5.0)), None));
    let error = refused(&[cell]);
    assert!(error.contains("pin Q") && error.contains("output pin takes no constraint group"), "{error}");
}

// ---------------------------------------------------------------------------
// Table reader
// ---------------------------------------------------------------------------

// A setup table on two indices and a pulse width on one; the tests name
// the lines below by number
const TIMING: &str = r#"library (x) {
  time_unit : "1ns" ;
  cell (c) {
    pin (D) {
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (t) {
          index_1 ("0.1, 0.2") ;
          index_2 ("0.3, 0.4") ;
          values ("0.011, 0.021", \
                  "-0.012, -0.022") ;
        }
      }
    }
    pin (CLK) {
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (w) {
          index_1 ("0.1, 0.2, 0.4") ;
          values ("0.08, 0.095, 0.13") ;
        }
      }
    }
  }
}
"#;

// The text written to timing.lib in a folder of its own, which the caller
// keeps bound
fn timing_file(text: &str) -> (tempfile::TempDir, PathBuf) {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("timing.lib");
    std::fs::write(&path, text).unwrap();
    (folder, path)
}

fn key(pin: &str, timing_type: &str, table: &str) -> ArcTable {
    ArcTable::new("c", pin, "CLK", timing_type, table)
}

// The error of reading the text as timing.lib and looking up the setup
// table, with its file and line
fn setup_error(text: &str) -> String {
    let (_folder, path) = timing_file(text);
    let error = match LibertyFile::read(&path) {
        Ok(file) => file.seconds_table(&key("D", "setup_rising", "rise_constraint")).unwrap_err(),
        Err(error) => error,
    };
    let error = format!("{error:#}");
    assert!(error.contains(&path.display().to_string()), "{error}");
    error
}

fn close_lists(found: &[f64], expected: &[f64]) -> bool {
    found.len() == expected.len() && found.iter().zip(expected).all(|(a, b)| (a - b).abs() < 1e-24)
}

#[test]
fn table_reader_gives_seconds() {
    let (_folder, path) = timing_file(TIMING);
    let file = LibertyFile::read(&path).unwrap();

    let setup = file.seconds_table(&key("D", "setup_rising", "rise_constraint")).unwrap().unwrap();
    assert!(close_lists(&setup.index_1, &[0.1e-9, 0.2e-9]), "{:?}", setup.index_1);
    assert!(close_lists(&setup.index_2, &[0.3e-9, 0.4e-9]), "{:?}", setup.index_2);
    assert_eq!(setup.values.len(), 2);
    assert!(close_lists(&setup.values[0], &[0.011e-9, 0.021e-9]), "{:?}", setup.values);
    assert!(close_lists(&setup.values[1], &[-0.012e-9, -0.022e-9]), "{:?}", setup.values);

    let width = file.seconds_table(&key("CLK", "min_pulse_width", "rise_constraint")).unwrap().unwrap();
    assert!(width.index_2.is_empty());
    assert!(close_lists(&width.values.concat(), &[0.08e-9, 0.095e-9, 0.13e-9]), "{:?}", width.values);

    // Library units, and the same table from text
    let own = file.table(&key("D", "setup_rising", "rise_constraint")).unwrap().unwrap();
    assert_eq!(own.index_2, Some(vec![0.3, 0.4]));
    assert_eq!(own.values, vec![vec![0.011, 0.021], vec![-0.012, -0.022]]);
    let text = LibertyFile::parse(TIMING, "timing text").unwrap();
    assert_eq!(text.seconds_table(&key("D", "setup_rising", "rise_constraint")).unwrap().unwrap(), setup);
}

#[test]
fn absent_table_is_none_or_an_error_naming_the_line() {
    let (_folder, path) = timing_file(TIMING);
    let file = LibertyFile::read(&path).unwrap();
    let shown = path.display().to_string();
    for (absent, line) in [
        (ArcTable::new("other", "D", "CLK", "setup_rising", "rise_constraint"), 1),
        (key("Q", "setup_rising", "rise_constraint"), 3),
        (key("D", "hold_rising", "rise_constraint"), 4),
        (ArcTable { when: Some("!E".to_string()), ..key("D", "setup_rising", "rise_constraint") }, 4),
        (key("D", "setup_rising", "fall_constraint"), 5),
    ] {
        assert!(file.seconds_table(&absent).unwrap().is_none(), "{absent}");
        assert!(file.table(&absent).unwrap().is_none(), "{absent}");
        let error = format!("{:#}", file.required_seconds_table(&absent).unwrap_err());
        assert!(error.contains(&format!("{shown} line {line}:")) && error.contains(&absent.to_string()), "{error}");
    }
}

#[test]
fn garbled_table_fails_naming_file_and_line() {
    // A row one entry short
    let error = setup_error(&TIMING.replace("\"-0.012, -0.022\"", "\"-0.012\""));
    assert!(error.contains("timing.lib line 11: values are not 2 rows of 2 numbers"), "{error}");

    // A word in the values and in an index
    let error = setup_error(&TIMING.replace("-0.022", "-0.0x2"));
    assert!(error.contains("timing.lib line 11: values holds '-0.0x2', not a number"), "{error}");
    let error = setup_error(&TIMING.replace("0.3, 0.4", "0.3, O.4"));
    assert!(error.contains("timing.lib line 10: index_2 holds 'O.4', not a number"), "{error}");

    // A pulse width one entry short
    let (_folder, path) = timing_file(&TIMING.replace("0.08, 0.095, 0.13", "0.08, 0.095"));
    let error = format!("{:#}", LibertyFile::read(&path).unwrap().seconds_table(&key("CLK", "min_pulse_width", "rise_constraint")).unwrap_err());
    assert!(error.contains("timing.lib line 22: values are not one row of 3 numbers"), "{error}");

    // Another time unit
    let error = setup_error(&TIMING.replace("1ns", "1ps"));
    assert!(error.contains("timing.lib line 2: time_unit is \"1ps\""), "{error}");
}

#[test]
fn missing_group_fails_naming_file_and_line() {
    // The timing group's closing brace, so the library ends unclosed
    let lines: Vec<&str> = TIMING.lines().collect();
    let unclosed: String = lines.iter().enumerate().filter(|(number, _)| *number != 13).map(|(_, line)| format!("{line}\n")).collect();
    let error = setup_error(&unclosed);
    assert!(error.contains("cannot parse library") && error.contains("timing.lib: the parser stops on line 26"), "{error}");

    // A table group
    let start = TIMING.find("        rise_constraint (t)").unwrap();
    let end = start + TIMING[start..].find("        }\n").unwrap() + "        }\n".len();
    let without = format!("{}{}", &TIMING[..start], &TIMING[end..]);
    let (_folder, path) = timing_file(&without);
    let file = LibertyFile::read(&path).unwrap();
    let error = format!("{:#}", file.required_seconds_table(&key("D", "setup_rising", "rise_constraint")).unwrap_err());
    assert!(error.contains("timing.lib line 5: the timing group holds no rise_constraint group"), "{error}");

    // The timing type of a timing group, and every cell
    let error = setup_error(&TIMING.replace("timing_type : setup_rising ;", ""));
    assert!(error.contains("timing.lib line 5: the timing group has no timing_type"), "{error}");
    let (_folder, path) = timing_file("library (x) {\n  time_unit : \"1ns\" ;\n}\n");
    let error = format!("{:#}", LibertyFile::read(&path).unwrap().cells().unwrap_err());
    assert!(error.contains("timing.lib line 1: library") && error.contains("holds no cell"), "{error}");
}

// Comments and quoted strings may hold braces, which the lines of the groups
// must pass over as the parser does
#[test]
fn group_lines_pass_over_comments_and_strings() {
    let text = TIMING
        .replace("  cell (c) {", "  /* a { in a comment\n     } */\n  # another {\n  cell (c) {")
        .replace("related_pin : \"CLK\" ;\n        timing_type : setup_rising", "related_pin : \"CLK\" ;\n        when : \"{\" ;\n        timing_type : setup_rising");
    let file = LibertyFile::parse(&text, "braces.lib").unwrap();
    let (name, cell) = &file.cells().unwrap()[0];
    assert_eq!((name.as_str(), cell.line()), ("c", 6));
    let key = ArcTable { when: Some("{".to_string()), ..key("D", "setup_rising", "rise_constraint") };
    assert!(file.table(&key).unwrap().is_some());
    let garbled = text.replace("-0.022", "-0.0x2");
    let error = format!("{:#}", LibertyFile::parse(&garbled, "braces.lib").unwrap().table(&key).unwrap_err());
    assert!(error.contains("braces.lib line 15: values holds '-0.0x2'"), "{error}");
}

// Every cell of every committed library sits on the line that names it
#[test]
fn committed_libraries_place_their_cells() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    for library in ["liberty", "liberty/sample"].iter().flat_map(|folder| std::fs::read_dir(root.join(folder)).unwrap()) {
        let path = library.unwrap().path();
        if path.extension().is_none_or(|extension| extension != "lib") {
            continue;
        }
        let text = std::fs::read_to_string(&path).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let file = LibertyFile::read(&path).unwrap();
        for (name, cell) in file.cells().unwrap() {
            assert_eq!(lines[cell.line() - 1].trim(), format!("cell ({name}) {{"), "{}", path.display());
        }
        assert!(!file.timing_groups().unwrap().is_empty());
    }
}
