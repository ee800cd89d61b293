// ---------------------------------------------------------------------------
// reuse.rs    constraint tables taken from an earlier library
// ---------------------------------------------------------------------------

mod common;

use btikit::char::Thresholds;
use btikit::char::constraint::ConstraintSweep;
use btikit::char::constraint_grid::ConstraintIndex;
use btikit::char::deck::Bench;
use btikit::kit::{Kit, corner};
use common::kit_header;
use std::path::Path;

const CORNER: &str = "tt_1p20V_125C";

// The recovery and removal tables of sg13g2_dfrbp_1 with its pulse widths,
// swept at tt_1p20V_125C
fn sweep() -> ConstraintSweep {
    let rig = common::rig_at("sg13g2_dfrbp_1", CORNER, 1);
    let mut description = rig.description.clone();
    description.constraints.retain(|constraint| !constraint.timing_type.starts_with("setup") && !constraint.timing_type.starts_with("hold"));
    let bench = Bench::new(&Kit::from_env().unwrap(), &corner(CORNER).unwrap(), &rig.netlist, &description).unwrap();
    ConstraintSweep::new(vec![bench], Thresholds::from_header(&kit_header()).unwrap()).unwrap()
}

fn library() -> String {
    std::fs::read_to_string(format!("liberty/{CORNER}.lib")).unwrap()
}

fn index() -> ConstraintIndex {
    ConstraintIndex::read(Path::new("models/index_constraint.toml")).unwrap()
}

// Both two-axis tables on the run's index and the three pulse widths on the pulse
// axis are taken and come back value for value.
#[test]
fn tables_on_the_same_index_are_taken() {
    let mut taken = sweep();
    let index = index();
    assert_eq!(taken.reuse_from(&library(), "committed", CORNER, &index).unwrap(), (2, 3));
    let recovery = taken.benches[0].cell.constraints.iter().position(|constraint| constraint.timing_type == "recovery_rising").unwrap();
    let table = taken.table(0, recovery, true, &index).unwrap();
    let written = common::liberty_table(&library(), "sg13g2_dfrbp_1", "RESET_B", "CLK", "recovery_rising", "rise_constraint").unwrap();
    assert_eq!(table.values, written.values);
    let pulse = taken.benches[0].cell.constraints.iter().position(|constraint| constraint.timing_type == "min_pulse_width").unwrap();
    let table = taken.table(0, pulse, true, &index).unwrap();
    assert_eq!(table.index_1.len(), index.pulse.len());
    assert!(table.index_1.iter().zip(&index.pulse).all(|(a, b)| (a - b).abs() < 1e-16), "{:?}", table.index_1);
    let written = common::liberty_table(&library(), "sg13g2_dfrbp_1", "CLK", "CLK", "min_pulse_width", "rise_constraint").unwrap();
    assert_eq!(table.values, written.values);
}

// A pulse width on another pulse axis, as every library before the check of
// wider pulses holds, is searched again, while the two-axis tables are taken.
#[test]
fn pulse_widths_on_another_axis_are_not_taken() {
    let index = index();
    let mut moved = index.clone();
    moved.pulse[5] += 0.1e-12;
    let mut shorter = index.clone();
    shorter.pulse.pop();
    for other in [moved, shorter] {
        let mut taken = sweep();
        assert_eq!(taken.reuse_from(&library(), "committed", CORNER, &other).unwrap(), (2, 0));
        let pulse = taken.benches[0].cell.constraints.iter().position(|constraint| constraint.timing_type == "min_pulse_width").unwrap();
        assert!(taken.table(0, pulse, true, &other).is_err(), "a pulse width was taken from another axis");
    }
}

// The generator line names who wrote each kind of table taken, through an
// earlier line that took tables itself.
#[test]
fn generator_note_names_the_writer_of_each_kind() {
    use btikit::char::reuse_note;
    let first = "btikit char --corner c";
    assert_eq!(reuse_note(first, 2, 0), "; its two-axis constraint tables were written by btikit char --corner c");
    assert_eq!(reuse_note(first, 0, 2), "; its pulse-width tables were written by btikit char --corner c");
    assert_eq!(reuse_note(first, 0, 0), "");
    let second = "btikit char --corner c --reuse l; its two-axis constraint tables were written by btikit char --corner c --cells a";
    assert_eq!(
        reuse_note(second, 2, 2),
        "; its pulse-width tables were written by btikit char --corner c --reuse l, and its two-axis constraint tables by btikit char --corner c --cells a"
    );
    let third = format!("btikit char --corner c --reuse l{}", reuse_note(second, 2, 2));
    assert_eq!(reuse_note(&third, 2, 2), reuse_note(second, 2, 2));
}

// A table whose index differs from the run's in either axis, or by one
// value, is searched again; a garbled library fails.
#[test]
fn tables_on_another_index_are_not_taken() {
    let index = index();
    let mut shorter = index.clone();
    shorter.related.pop();
    let mut moved = index.clone();
    moved.constrained[3] += 0.1e-12;
    for other in [shorter, moved] {
        assert_eq!(sweep().reuse_from(&library(), "committed", CORNER, &other).unwrap(), (0, 3));
    }
    let text = library();
    let cell = text.find("cell (sg13g2_dfrbp_1)").unwrap();
    let recovery = cell + text[cell..].find("timing_type : recovery_rising").unwrap();
    let values = recovery + text[recovery..].find("values (").unwrap();
    let garbled = format!("{}values (\"x\", {}", &text[..values], &text[values + "values (".len()..]);
    let error = format!("{:#}", sweep().reuse_from(&garbled, "garbled", CORNER, &index).unwrap_err());
    assert!(error.contains("garbled"), "{error}");
}

// A library of another corner is refused, whatever its index.
#[test]
fn library_of_another_corner_is_refused() {
    let other = std::fs::read_to_string("liberty/typ_1p20V_25C.lib").unwrap();
    let error = sweep().reuse_from(&other, "typ", CORNER, &index()).unwrap_err().to_string();
    assert!(error.contains("btikit_sg13g2_typ_1p20V_25C"), "{error}");
}
