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

// Both two-axis tables on the run's index are taken and come back value for
// value; the pulse widths are not, so they still need their search.
#[test]
fn two_axis_tables_on_the_same_index_are_taken() {
    let mut taken = sweep();
    let index = index();
    assert_eq!(taken.reuse_from(&library(), "committed", CORNER, &index).unwrap(), 2);
    let recovery = taken.benches[0].cell.constraints.iter().position(|constraint| constraint.timing_type == "recovery_rising").unwrap();
    let table = taken.table(0, recovery, true, &index).unwrap();
    let written = common::liberty_table(&library(), "sg13g2_dfrbp_1", "RESET_B", "CLK", "recovery_rising", "rise_constraint").unwrap();
    assert_eq!(table.values, written.values);
    let pulse = taken.benches[0].cell.constraints.iter().position(|constraint| constraint.timing_type == "min_pulse_width").unwrap();
    assert!(taken.table(0, pulse, true, &index).is_err(), "a pulse width was taken without its search");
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
        assert_eq!(sweep().reuse_from(&library(), "committed", CORNER, &other).unwrap(), 0);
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
