// ---------------------------------------------------------------------------
// liberty.rs    Liberty writer and LEF area
// ---------------------------------------------------------------------------

use btikit::header::read_header;
use btikit::kit::{Kit, corner};
use btikit::lef::cell_area;
use btikit::liberty::{number, write_library};
use btikit::model::{CellModel, Header, PinModel, StorageModel, Table, TimingArc, Unit};
use std::path::{Path, PathBuf};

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
    let library = liberty_io::read_liberty_chars(text.chars()).unwrap();
    assert!(library.find_cell("case_inv").is_some());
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

    let library = liberty_io::read_liberty_chars(text.chars()).unwrap();
    assert!(library.find_cell("case_flop").is_some());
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
