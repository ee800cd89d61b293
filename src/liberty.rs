// ---------------------------------------------------------------------------
// liberty.rs    Liberty library writer
// ---------------------------------------------------------------------------

use crate::header::parse_unit;
use crate::kit::Corner;
use crate::model::{CellModel, ConstraintArc, Header, PinModel, StorageModel, Table, TimingArc, Unit};
use anyhow::{Context, Result, bail};
use std::fmt::Write;
use std::path::Path;

const DIRECTIONS: [&str; 3] = ["input", "output", "inout"];
const SENSES: [&str; 3] = ["positive_unate", "negative_unate", "non_unate"];
const CONSTRAINT_TYPES: [&str; 11] = [
    "setup_rising",
    "hold_rising",
    "recovery_rising",
    "removal_rising",
    "non_seq_setup_rising",
    "non_seq_hold_rising",
    "setup_falling",
    "hold_falling",
    "recovery_falling",
    "removal_falling",
    "min_pulse_width",
];

// ---------------------------------------------------------------------------
// Library file
// ---------------------------------------------------------------------------

// The whole text is built before anything is written, so a refused model
// leaves no partial library behind.
pub fn write_library(
    path: &Path,
    library_name: &str,
    generator: &str,
    corner: &Corner,
    header: &Header,
    cells: &[CellModel],
) -> Result<()> {
    let text = library_text(library_name, generator, corner, header, cells)
        .with_context(|| format!("library {library_name} not written to {}", path.display()))?;

    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder)
            .with_context(|| format!("cannot create {}", folder.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

pub fn library_text(
    library_name: &str,
    generator: &str,
    corner: &Corner,
    header: &Header,
    cells: &[CellModel],
) -> Result<String> {
    check_name("library", library_name)?;
    check_name("corner", corner.name)?;
    if cells.is_empty() {
        bail!("library {library_name} has no cell");
    }
    let scale = Scale::from_header(header)?;
    let templates = Templates { delay: delay_templates(cells), constraint: constraint_templates(cells) };

    let mut text = String::new();
    let out = &mut text;

    // Banner and library attributes
    line(out, 0, &format!("/* Generated file, written by {generator} */"));
    line(out, 0, &format!("library ({library_name}) {{"));
    line(out, 1, "delay_model : table_lookup ;");
    quoted(out, 1, "time_unit", &header.time_unit.text);
    quoted(out, 1, "voltage_unit", &header.voltage_unit.text);
    quoted(out, 1, "current_unit", &header.current_unit.text);
    quoted(out, 1, "pulling_resistance_unit", &header.pulling_resistance_unit.text);
    quoted(out, 1, "leakage_power_unit", &header.leakage_power_unit.text);
    let (load_scale, load_symbol) = split_unit(&header.capacitive_load_unit)?;
    line(out, 1, &format!("capacitive_load_unit ({load_scale},{load_symbol}) ;"));

    // Thresholds
    for (name, value) in [
        ("input_threshold_pct_rise",      header.input_threshold_pct_rise),
        ("input_threshold_pct_fall",      header.input_threshold_pct_fall),
        ("output_threshold_pct_rise",     header.output_threshold_pct_rise),
        ("output_threshold_pct_fall",     header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library",      header.slew_derate_from_library),
    ] {
        simple(out, 1, name, value, name)?;
    }

    // Operating conditions
    simple(out, 1, "nom_process", 1.0, "nom_process")?;
    simple(out, 1, "nom_temperature", corner.temp_c, "nom_temperature")?;
    simple(out, 1, "nom_voltage", corner.vdd, "nom_voltage")?;
    line(out, 1, &format!("operating_conditions ({}) {{", corner.name));
    simple(out, 2, "process", 1.0, "process")?;
    simple(out, 2, "temperature", corner.temp_c, "temperature")?;
    simple(out, 2, "voltage", corner.vdd, "voltage")?;
    line(out, 1, "}");
    line(out, 1, &format!("default_operating_conditions : {} ;", corner.name));

    // Delay templates
    for template in &templates.delay {
        line(out, 1, &format!("lu_table_template ({}) {{", template.name));
        line(out, 2, "variable_1 : input_net_transition ;");
        line(out, 2, "variable_2 : total_output_net_capacitance ;");
        index(out, 2, "index_1", &template.index_1, scale.time, "template index_1")?;
        index(out, 2, "index_2", &template.index_2, scale.load, "template index_2")?;
        line(out, 1, "}");
    }

    // Constraint templates
    for template in &templates.constraint {
        line(out, 1, &format!("lu_table_template ({}) {{", template.name));
        line(out, 2, "variable_1 : constrained_pin_transition ;");
        if !template.index_2.is_empty() {
            line(out, 2, "variable_2 : related_pin_transition ;");
        }
        index(out, 2, "index_1", &template.index_1, scale.time, "template index_1")?;
        if !template.index_2.is_empty() {
            index(out, 2, "index_2", &template.index_2, scale.time, "template index_2")?;
        }
        line(out, 1, "}");
    }

    // Cells
    for cell in cells {
        write_cell(out, cell, &scale, &templates)
            .with_context(|| format!("cell {}", cell.name))?;
    }

    line(out, 0, "}");
    Ok(text)
}

// ---------------------------------------------------------------------------
// Cells and pins
// ---------------------------------------------------------------------------

fn write_cell(out: &mut String, cell: &CellModel, scale: &Scale, templates: &Templates) -> Result<()> {
    check_name("cell", &cell.name)?;
    if !(cell.area.is_finite() && cell.area > 0.0) {
        bail!("area {} is not a positive number", cell.area);
    }
    if cell.pins.is_empty() {
        bail!("cell has no pin");
    }
    for (position, pin) in cell.pins.iter().enumerate() {
        if cell.pins[..position].iter().any(|earlier| earlier.name == pin.name) {
            bail!("pin {} is given twice", pin.name);
        }
    }

    line(out, 1, &format!("cell ({}) {{", cell.name));
    simple(out, 2, "area", cell.area, "area")?;
    for pin in &cell.pins {
        write_pin(out, cell, pin, scale, templates).with_context(|| format!("pin {}", pin.name))?;
    }
    if let Some(storage) = &cell.storage {
        write_storage(out, cell, storage)?;
    }
    line(out, 1, "}");
    Ok(())
}

fn write_storage(out: &mut String, cell: &CellModel, storage: &StorageModel) -> Result<()> {
    const ATTRIBUTES: [&str; 8] =
        ["clocked_on", "next_state", "enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2"];
    if !["ff", "latch"].contains(&storage.group.as_str()) {
        bail!("storage group '{}' is neither ff nor latch", storage.group);
    }
    for variable in &storage.variables {
        check_name("state variable", variable)?;
        if cell.pins.iter().any(|pin| pin.name == *variable) {
            bail!("state variable {variable} is also a pin");
        }
    }
    if storage.attributes.is_empty() {
        bail!("{} group has no attribute", storage.group);
    }
    line(out, 2, &format!("{} ({},{}) {{", storage.group, storage.variables[0], storage.variables[1]));
    for (name, value) in &storage.attributes {
        if !ATTRIBUTES.contains(&name.as_str()) {
            bail!("{} group attribute '{name}' is not written", storage.group);
        }
        quoted(out, 3, name, value);
    }
    line(out, 2, "}");
    Ok(())
}

fn write_pin(
    out: &mut String,
    cell: &CellModel,
    pin: &PinModel,
    scale: &Scale,
    templates: &Templates,
) -> Result<()> {
    check_name("pin", &pin.name)?;
    if !DIRECTIONS.contains(&pin.direction.as_str()) {
        bail!("direction '{}' is none of {}", pin.direction, DIRECTIONS.join(", "));
    }

    line(out, 2, &format!("pin ({}) {{", pin.name));
    line(out, 3, &format!("direction : {} ;", pin.direction));

    // Capacitance
    match (pin.rise_capacitance, pin.fall_capacitance) {
        (Some(rise), Some(fall)) => {
            for (name, value) in [("rise_capacitance", rise), ("fall_capacitance", fall)] {
                if !(value.is_finite() && value > 0.0) {
                    bail!("{name} {value} is not a positive number");
                }
            }
            simple(out, 3, "capacitance", rise.max(fall) / scale.load, "capacitance")?;
            simple(out, 3, "rise_capacitance", rise / scale.load, "rise_capacitance")?;
            simple(out, 3, "fall_capacitance", fall / scale.load, "fall_capacitance")?;
        }
        (None, None) if pin.direction == "output" => {}
        _ => bail!("an {} pin needs both rise_capacitance and fall_capacitance", pin.direction),
    }

    // Function and limits
    if let Some(function) = &pin.function {
        quoted(out, 3, "function", function);
    }
    if pin.direction == "output"
        && let Some(load) = max_capacitance(pin)?
    {
        simple(out, 3, "max_capacitance", load / scale.load, "max_capacitance")?;
    }
    if let Some(transition) = pin.max_transition {
        if !(transition.is_finite() && transition > 0.0) {
            bail!("max_transition {transition} is not a positive number");
        }
        simple(out, 3, "max_transition", transition / scale.time, "max_transition")?;
    }

    // Timing groups
    for arc in &pin.timing {
        write_timing(out, cell, pin, arc, scale, &templates.delay)
            .with_context(|| format!("timing from {}", arc.related_pin))?;
    }
    for arc in &pin.constraints {
        write_constraint(out, cell, pin, arc, scale, &templates.constraint)
            .with_context(|| format!("{} constraint from {}", arc.timing_type, arc.related_pin))?;
    }

    line(out, 2, "}");
    Ok(())
}

// A load past the last index of any table would be extrapolated, so the
// least of the last loads bounds the pin. A given limit may only be tighter.
fn max_capacitance(pin: &PinModel) -> Result<Option<f64>> {
    let least_last_load = pin
        .timing
        .iter()
        .flat_map(arc_tables)
        .filter_map(|(_, table)| table.index_2.last().copied())
        .reduce(f64::min);

    match (pin.max_capacitance, least_last_load) {
        (Some(given), Some(last)) if given > last => {
            bail!("max_capacitance {given} is past the last table load {last}")
        }
        (Some(given), _) if !(given.is_finite() && given > 0.0) => {
            bail!("max_capacitance {given} is not a positive number")
        }
        (Some(given), _) => Ok(Some(given)),
        (None, last) => Ok(last),
    }
}

// ---------------------------------------------------------------------------
// Timing groups and tables
// ---------------------------------------------------------------------------

fn write_timing(
    out: &mut String,
    cell: &CellModel,
    pin: &PinModel,
    arc: &TimingArc,
    scale: &Scale,
    templates: &[Template],
) -> Result<()> {
    if arc.related_pin == pin.name || !cell.pins.iter().any(|other| other.name == arc.related_pin) {
        bail!("related_pin '{}' is no other pin of the cell", arc.related_pin);
    }
    check_name("timing_type", &arc.timing_type)?;
    if !SENSES.contains(&arc.timing_sense.as_str()) {
        bail!("timing_sense '{}' is none of {}", arc.timing_sense, SENSES.join(", "));
    }
    let tables = arc_tables(arc);
    if tables.is_empty() {
        bail!("timing group has no table");
    }

    line(out, 3, "timing () {");
    quoted(out, 4, "related_pin", &arc.related_pin);
    line(out, 4, &format!("timing_sense : {} ;", arc.timing_sense));
    line(out, 4, &format!("timing_type : {} ;", arc.timing_type));
    if let Some(when) = &arc.when {
        check_when(cell, when)?;
        quoted(out, 4, "when", when);
    }
    for (name, table) in tables {
        write_table(out, name, table, templates, scale.time, Some(scale.load))
            .with_context(|| format!("table {name}"))?;
    }
    line(out, 3, "}");
    Ok(())
}

// Setup, hold and their kin relate the pin to another pin, while a pulse
// width group relates the pin to itself.
fn write_constraint(
    out: &mut String,
    cell: &CellModel,
    pin: &PinModel,
    arc: &ConstraintArc,
    scale: &Scale,
    templates: &[Template],
) -> Result<()> {
    if pin.direction != "input" {
        bail!("an {} pin takes no constraint group", pin.direction);
    }
    if !CONSTRAINT_TYPES.contains(&arc.timing_type.as_str()) {
        bail!("constraint timing_type '{}' is none of {}", arc.timing_type, CONSTRAINT_TYPES.join(", "));
    }
    let pulse_width = arc.timing_type == "min_pulse_width";
    if !cell.pins.iter().any(|other| other.name == arc.related_pin) {
        bail!("related_pin '{}' is no pin of the cell", arc.related_pin);
    }
    if pulse_width && arc.related_pin != pin.name {
        bail!("related_pin '{}' of a min_pulse_width group is not the pin itself", arc.related_pin);
    }
    if !pulse_width && arc.related_pin == pin.name {
        bail!("related_pin '{}' of a {} group is the pin itself", arc.related_pin, arc.timing_type);
    }
    let tables = constraint_tables(arc);
    if tables.is_empty() {
        bail!("constraint group has no table");
    }

    line(out, 3, "timing () {");
    quoted(out, 4, "related_pin", &arc.related_pin);
    line(out, 4, &format!("timing_type : {} ;", arc.timing_type));
    let index_2_unit = if pulse_width { None } else { Some(scale.time) };
    for (name, table) in tables {
        write_table(out, name, table, templates, scale.time, index_2_unit)
            .with_context(|| format!("table {name}"))?;
    }
    line(out, 3, "}");
    Ok(())
}

// Every name in a when condition must be a pin of the cell
fn check_when(cell: &CellModel, when: &str) -> Result<()> {
    let names = when
        .split(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
        .filter(|word| !word.is_empty() && !word.chars().all(|c| c.is_ascii_digit()));
    for name in names {
        if !cell.pins.iter().any(|pin| pin.name == name) {
            bail!("when '{when}' names '{name}', which is no pin of the cell");
        }
    }
    if when.trim().is_empty() {
        bail!("when condition is empty");
    }
    Ok(())
}

fn arc_tables(arc: &TimingArc) -> Vec<(&'static str, &Table)> {
    [
        ("cell_rise",       &arc.cell_rise),
        ("rise_transition", &arc.rise_transition),
        ("cell_fall",       &arc.cell_fall),
        ("fall_transition", &arc.fall_transition),
    ]
    .into_iter()
    .filter_map(|(name, table)| table.as_ref().map(|table| (name, table)))
    .collect()
}

// Index_1 and the values are times. A table without an index_2 unit is
// one-dimensional and writes its values as one row.
fn write_table(
    out: &mut String,
    name: &str,
    table: &Table,
    templates: &[Template],
    time: f64,
    index_2_unit: Option<f64>,
) -> Result<()> {
    check_table(table, index_2_unit.is_none())?;
    let template = templates
        .iter()
        .find(|template| {
            template.index_1.len() == table.index_1.len() && template.index_2.len() == table.index_2.len()
        })
        .context("no template for the table size")?;

    line(out, 4, &format!("{name} ({}) {{", template.name));
    index(out, 5, "index_1", &table.index_1, time, "index_1")?;
    let Some(index_2_unit) = index_2_unit else {
        let values: Vec<f64> = table.values.iter().map(|row| row[0]).collect();
        index(out, 5, "values", &values, time, "values")?;
        line(out, 4, "}");
        return Ok(());
    };
    index(out, 5, "index_2", &table.index_2, index_2_unit, "index_2")?;

    let mut rows = Vec::new();
    for row in &table.values {
        rows.push(format!("\"{}\"", number_list(row, time, "values")?));
    }
    let lead = format!("{}values (", indent(5));
    let separator = format!(", \\\n{}", " ".repeat(lead.len()));
    let _ = writeln!(out, "{lead}{}) ;", rows.join(&separator));

    line(out, 4, "}");
    Ok(())
}

fn check_table(table: &Table, one_dimensional: bool) -> Result<()> {
    if one_dimensional && !table.index_2.is_empty() {
        bail!("index_2 is given for a one-dimensional table");
    }
    let indices: &[(&str, &Vec<f64>)] = if one_dimensional {
        &[("index_1", &table.index_1)]
    } else {
        &[("index_1", &table.index_1), ("index_2", &table.index_2)]
    };
    for (name, index) in indices {
        if index.is_empty() {
            bail!("{name} is empty");
        }
        if index.iter().any(|value| !value.is_finite() || *value < 0.0) {
            bail!("{name} holds a value that is negative or not a number");
        }
        if index.windows(2).any(|pair| pair[0] >= pair[1]) {
            bail!("{name} is not strictly increasing");
        }
    }
    if table.values.len() != table.index_1.len() {
        bail!("{} rows of values for {} points of index_1", table.values.len(), table.index_1.len());
    }
    for (row_number, row) in table.values.iter().enumerate() {
        if one_dimensional && row.len() != 1 {
            bail!("row {row_number} holds {} values, not one", row.len());
        }
        if !one_dimensional && row.len() != table.index_2.len() {
            bail!(
                "row {row_number} holds {} values for {} points of index_2",
                row.len(),
                table.index_2.len()
            );
        }
    }
    Ok(())
}

fn constraint_tables(arc: &ConstraintArc) -> Vec<(&'static str, &Table)> {
    [("rise_constraint", &arc.rise_constraint), ("fall_constraint", &arc.fall_constraint)]
        .into_iter()
        .filter_map(|(name, table)| table.as_ref().map(|table| (name, table)))
        .collect()
}

// ---------------------------------------------------------------------------
// Templates
// ---------------------------------------------------------------------------

struct Template {
    name: String,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
}

struct Templates {
    delay: Vec<Template>,
    constraint: Vec<Template>,
}

fn delay_templates(cells: &[CellModel]) -> Vec<Template> {
    let tables = cells
        .iter()
        .flat_map(|cell| &cell.pins)
        .flat_map(|pin| &pin.timing)
        .flat_map(arc_tables)
        .map(|(_, table)| table);
    sized_templates(tables, |rows, columns| format!("delay_template_{rows}x{columns}"))
}

// The two-dimensional templates come first, then the pulse width ones
fn constraint_templates(cells: &[CellModel]) -> Vec<Template> {
    let tables = cells
        .iter()
        .flat_map(|cell| &cell.pins)
        .flat_map(|pin| &pin.constraints)
        .flat_map(constraint_tables)
        .map(|(_, table)| table);
    let mut templates = sized_templates(tables, |rows, columns| match columns {
        0 => format!("mpw_template_{rows}"),
        _ => format!("constraint_template_{rows}x{columns}"),
    });
    templates.sort_by_key(|template| template.index_2.is_empty());
    templates
}

// One template for each table size, with the index of the first such table.
// Every table still writes its own index.
fn sized_templates<'a>(
    tables: impl Iterator<Item = &'a Table>,
    name: impl Fn(usize, usize) -> String,
) -> Vec<Template> {
    let mut templates: Vec<Template> = Vec::new();
    for table in tables {
        let size = (table.index_1.len(), table.index_2.len());
        if templates.iter().any(|template| (template.index_1.len(), template.index_2.len()) == size) {
            continue;
        }
        templates.push(Template {
            name: name(size.0, size.1),
            index_1: table.index_1.clone(),
            index_2: table.index_2.clone(),
        });
    }
    templates
}

// ---------------------------------------------------------------------------
// Units
// ---------------------------------------------------------------------------

struct Scale {
    time: f64,
    load: f64,
}

impl Scale {
    // A unit whose text and SI size disagree is refused, because the file
    // states the text while the numbers are scaled by the size.
    fn from_header(header: &Header) -> Result<Scale> {
        for (name, unit, base) in [
            ("time_unit",               &header.time_unit,               "s"),
            ("capacitive_load_unit",    &header.capacitive_load_unit,    "f"),
            ("voltage_unit",            &header.voltage_unit,            "V"),
            ("current_unit",            &header.current_unit,            "A"),
            ("leakage_power_unit",      &header.leakage_power_unit,      "W"),
            ("pulling_resistance_unit", &header.pulling_resistance_unit, "ohm"),
        ] {
            let stated = parse_unit(&unit.text, base).with_context(|| format!("header {name}"))?;
            let agrees = unit.si.is_finite() && unit.si > 0.0 && ((stated - unit.si) / unit.si).abs() <= 1e-9;
            if !agrees {
                bail!("header {name} '{}' is {stated}, not the given {}", unit.text, unit.si);
            }
        }
        Ok(Scale { time: header.time_unit.si, load: header.capacitive_load_unit.si })
    }
}

// "1pf" becomes ("1", "pf")
fn split_unit(unit: &Unit) -> Result<(&str, &str)> {
    let split = unit
        .text
        .find(|c: char| c.is_ascii_alphabetic())
        .with_context(|| format!("capacitive_load_unit '{}' has no symbol", unit.text))?;
    Ok((unit.text[..split].trim(), &unit.text[split..]))
}

// ---------------------------------------------------------------------------
// Text helpers
// ---------------------------------------------------------------------------

fn check_name(what: &str, name: &str) -> Result<()> {
    let good = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !good {
        bail!("{what} name '{name}' is not a plain identifier");
    }
    Ok(())
}

fn indent(level: usize) -> String {
    "  ".repeat(level)
}

fn line(out: &mut String, level: usize, text: &str) {
    let _ = writeln!(out, "{}{text}", indent(level));
}

fn quoted(out: &mut String, level: usize, name: &str, value: &str) {
    line(out, level, &format!("{name} : \"{value}\" ;"));
}

fn simple(out: &mut String, level: usize, name: &str, value: f64, what: &str) -> Result<()> {
    line(out, level, &format!("{name} : {} ;", number(value).with_context(|| what.to_string())?));
    Ok(())
}

fn index(out: &mut String, level: usize, name: &str, values: &[f64], unit: f64, what: &str) -> Result<()> {
    line(out, level, &format!("{name} (\"{}\") ;", number_list(values, unit, what)?));
    Ok(())
}

fn number_list(values: &[f64], unit: f64, what: &str) -> Result<String> {
    let mut texts = Vec::new();
    for value in values {
        texts.push(number(value / unit).with_context(|| what.to_string())?);
    }
    Ok(texts.join(", "))
}

// Seven significant digits in plain decimal notation, trailing zeros dropped
pub fn number(value: f64) -> Result<String> {
    if !value.is_finite() {
        bail!("value {value} is not a finite number");
    }
    if value == 0.0 {
        return Ok("0".to_string());
    }

    let scientific = format!("{:.6e}", value.abs());
    let (mantissa, exponent) = scientific.split_once('e').context("float format")?;
    let exponent: i32 = exponent.parse().context("float exponent")?;
    let digits: String = mantissa.chars().filter(|c| c.is_ascii_digit()).collect();

    // Place the point after (exponent + 1) digits
    let point = exponent + 1;
    let mut text = if point <= 0 {
        format!("0.{}{digits}", "0".repeat((-point) as usize))
    } else if point as usize >= digits.len() {
        format!("{digits}{}", "0".repeat(point as usize - digits.len()))
    } else {
        format!("{}.{}", &digits[..point as usize], &digits[point as usize..])
    };
    if text.contains('.') {
        text = text.trim_end_matches('0').trim_end_matches('.').to_string();
    }

    if value < 0.0 {
        text.insert(0, '-');
    }
    Ok(text)
}
