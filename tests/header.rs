// ---------------------------------------------------------------------------
// header.rs    Liberty header reader against kit and cases
// ---------------------------------------------------------------------------

use btikit::header::{parse_unit, read_header};
use btikit::kit::Kit;
use btikit::model::Unit;
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/header").join(name)
}

fn unit(text: &str, si: f64) -> Unit {
    Unit { text: text.to_string(), si }
}

fn error_text(path: &Path) -> String {
    format!("{:#}", read_header(path).unwrap_err())
}

// Writes the complete case with one line replaced
fn variant(folder: &Path, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(case("complete.lib")).unwrap();
    assert!(text.contains(from), "case has no '{from}'");
    let path = folder.join("variant.lib");
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    path
}

// ---------------------------------------------------------------------------
// Kit header
// ---------------------------------------------------------------------------

#[test]
fn kit_header_is_read() {
    let kit = Kit::from_env().unwrap();
    let header = read_header(&kit.typical_liberty()).unwrap();

    assert_eq!(header.input_threshold_pct_rise, 50.0);
    assert_eq!(header.input_threshold_pct_fall, 50.0);
    assert_eq!(header.output_threshold_pct_rise, 50.0);
    assert_eq!(header.output_threshold_pct_fall, 50.0);
    assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(header.slew_lower_threshold_pct_fall, 20.0);
    assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
    assert_eq!(header.slew_derate_from_library, 1.0);

    assert_eq!(header.time_unit, unit("1ns", 1e-9));
    assert_eq!(header.capacitive_load_unit, unit("1pf", 1e-12));
    assert_eq!(header.voltage_unit, unit("1V", 1.0));
    assert_eq!(header.current_unit, unit("1uA", 1e-6));
    assert_eq!(header.leakage_power_unit, unit("1pW", 1e-12));
    assert_eq!(header.pulling_resistance_unit, unit("1kohm", 1e3));
}

// ---------------------------------------------------------------------------
// Project cases
// ---------------------------------------------------------------------------

#[test]
fn complete_case_is_read() {
    let header = read_header(&case("complete.lib")).unwrap();

    assert_eq!(header.input_threshold_pct_rise, 48.0);
    assert_eq!(header.input_threshold_pct_fall, 52.0);
    assert_eq!(header.output_threshold_pct_rise, 46.0);
    assert_eq!(header.output_threshold_pct_fall, 54.0);
    assert_eq!(header.slew_lower_threshold_pct_rise, 30.0);
    assert_eq!(header.slew_lower_threshold_pct_fall, 28.0);
    assert_eq!(header.slew_upper_threshold_pct_rise, 70.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 72.0);
    assert_eq!(header.slew_derate_from_library, 0.5);

    assert_eq!(header.time_unit, unit("1ps", 1e-12));
    assert_eq!(header.capacitive_load_unit, unit("1ff", 1e-15));
    assert_eq!(header.voltage_unit, unit("1mV", 1e-3));
    assert_eq!(header.current_unit, unit("1mA", 1e-3));
    assert_eq!(header.leakage_power_unit, unit("1nW", 1e-9));
    assert_eq!(header.pulling_resistance_unit, unit("1ohm", 1.0));
}

#[test]
fn missing_threshold_is_named() {
    let error = error_text(&case("missing_threshold.lib"));
    assert!(error.contains("slew_upper_threshold_pct_fall"), "{error}");
    assert!(error.contains("missing_threshold.lib"), "{error}");
}

#[test]
fn garbled_threshold_is_named() {
    let error = error_text(&case("garbled_threshold.lib"));
    assert!(error.contains("slew_lower_threshold_pct_rise"), "{error}");
    assert!(error.contains("garbled_threshold.lib"), "{error}");
}

#[test]
fn missing_file_fails() {
    let error = error_text(&case("absent.lib"));
    assert!(error.contains("absent.lib"), "{error}");
}

#[test]
fn missing_unit_is_named() {
    let folder = tempfile::tempdir().unwrap();
    let path = variant(folder.path(), "  time_unit : \"1ps\" ;\n", "");
    let error = error_text(&path);
    assert!(error.contains("time_unit"), "{error}");
}

#[test]
fn garbled_units_are_named() {
    let folder = tempfile::tempdir().unwrap();
    for (from, to, name) in [
        ("time_unit : \"1ps\"", "time_unit : \"1pV\"", "time_unit"),
        ("time_unit : \"1ps\"", "time_unit : \"1xs\"", "time_unit"),
        ("time_unit : \"1ps\"", "time_unit : \"ns\"", "time_unit"),
        ("capacitive_load_unit (1,ff)", "capacitive_load_unit (1,fs)", "capacitive_load_unit"),
        ("capacitive_load_unit (1,ff)", "capacitive_load_unit (ff)", "capacitive_load_unit"),
        ("voltage_unit : \"1mV\"", "voltage_unit : 1", "voltage_unit"),
    ] {
        let error = error_text(&variant(folder.path(), from, to));
        assert!(error.contains(name), "{to}: {error}");
    }
}

#[test]
fn repeated_attribute_fails() {
    let folder = tempfile::tempdir().unwrap();
    let path = variant(
        folder.path(),
        "  input_threshold_pct_rise      : 48 ;\n",
        "  input_threshold_pct_rise      : 48 ;\n  input_threshold_pct_rise      : 40 ;\n",
    );
    let error = error_text(&path);
    assert!(error.contains("input_threshold_pct_rise"), "{error}");
}

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------

#[test]
fn percentages_stay_inside_zero_to_hundred() {
    let folder = tempfile::tempdir().unwrap();
    let from = "output_threshold_pct_fall     : 54";

    for (to, reads) in [("99.99", true), ("100", false), ("0.01", true), ("0", false), ("-5", false)] {
        let path = variant(folder.path(), from, &format!("output_threshold_pct_fall : {to}"));
        match read_header(&path) {
            Ok(header) => {
                assert!(reads, "{to} was read");
                assert_eq!(header.output_threshold_pct_fall, to.parse::<f64>().unwrap());
            }
            Err(error) => {
                assert!(!reads, "{to} failed: {error:#}");
                assert!(format!("{error:#}").contains("output_threshold_pct_fall"), "{error:#}");
            }
        }
    }
}

#[test]
fn slew_lower_must_stay_below_upper() {
    let folder = tempfile::tempdir().unwrap();
    let from = "slew_lower_threshold_pct_fall : 28";

    let path = variant(folder.path(), from, "slew_lower_threshold_pct_fall : 71.99");
    assert_eq!(read_header(&path).unwrap().slew_lower_threshold_pct_fall, 71.99);

    let path = variant(folder.path(), from, "slew_lower_threshold_pct_fall : 72");
    let error = error_text(&path);
    assert!(error.contains("slew_lower_threshold_pct_fall"), "{error}");
}

#[test]
fn slew_derate_must_be_positive() {
    let folder = tempfile::tempdir().unwrap();
    let from = "slew_derate_from_library      : 0.5";

    let path = variant(folder.path(), from, "slew_derate_from_library : 0.001");
    assert_eq!(read_header(&path).unwrap().slew_derate_from_library, 0.001);

    let path = variant(folder.path(), from, "slew_derate_from_library : 0");
    let error = error_text(&path);
    assert!(error.contains("slew_derate_from_library"), "{error}");
}

// ---------------------------------------------------------------------------
// Unit text
// ---------------------------------------------------------------------------

#[test]
fn unit_text_gives_its_size() {
    for (text, base, si) in [
        ("1ns",    "s",   1e-9),
        ("10ps",   "s",   1e-11),
        ("100ps",  "s",   1e-10),
        ("1pf",    "f",   1e-12),
        ("1ff",    "f",   1e-15),
        ("1kohm",  "ohm", 1e3),
        ("1V",     "V",   1.0),
        ("1uA",    "A",   1e-6),
    ] {
        let value = parse_unit(text, base).unwrap();
        assert!((value - si).abs() <= si * 1e-12, "{text}: {value}");
    }

    for (text, base) in [("1ns", "V"), ("0ns", "s"), ("1qs", "s"), ("ns", "s"), ("1", "s")] {
        assert!(parse_unit(text, base).is_err(), "{text} as {base} was read");
    }
}
