// ---------------------------------------------------------------------------
// reuse.rs    constraint tables taken from an earlier library
// ---------------------------------------------------------------------------

mod common;

use btikit::char::Thresholds;
use btikit::char::constraint::{ConstraintSweep, Taken};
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
    assert_eq!(taken.reuse_from(&library(), "committed", CORNER, &index).unwrap(), Taken { two_axis: 2, two_axis_of: 2, pulses: 3, pulses_of: 3 });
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
        assert_eq!(taken.reuse_from(&library(), "committed", CORNER, &other).unwrap(), Taken { two_axis: 2, two_axis_of: 2, pulses: 0, pulses_of: 3 });
        let pulse = taken.benches[0].cell.constraints.iter().position(|constraint| constraint.timing_type == "min_pulse_width").unwrap();
        assert!(taken.table(0, pulse, true, &other).is_err(), "a pulse width was taken from another axis");
    }
}

// The generator line names who wrote each kind of table taken, through an
// earlier line that took tables itself, and how many where only some were.
#[test]
fn generator_note_names_the_writer_of_each_kind() {
    use btikit::char::reuse_note;
    let all = Taken { two_axis: 2, two_axis_of: 2, pulses: 2, pulses_of: 2 };
    let first = "btikit char --corner c";
    assert_eq!(reuse_note(first, &Taken { pulses: 0, ..all }), "; its two-axis constraint tables were written by btikit char --corner c");
    assert_eq!(reuse_note(first, &Taken { two_axis: 0, ..all }), "; its pulse-width tables were written by btikit char --corner c");
    assert_eq!(reuse_note(first, &Taken { two_axis: 0, pulses: 0, ..all }), "");
    let second = "btikit char --corner c --reuse l; its two-axis constraint tables were written by btikit char --corner c --cells a";
    assert_eq!(
        reuse_note(second, &all),
        "; its pulse-width tables were written by btikit char --corner c --reuse l, and its two-axis constraint tables by btikit char --corner c --cells a"
    );
    let third = format!("btikit char --corner c --reuse l{}", reuse_note(second, &all));
    assert_eq!(reuse_note(&third, &all), reuse_note(second, &all));

    // Some of a kind taken, and a line read back through that note
    let some = Taken { two_axis: 1, two_axis_of: 2, pulses: 2, pulses_of: 3 };
    assert_eq!(
        reuse_note(second, &some),
        "; 2 of its 3 pulse-width tables were written by btikit char --corner c --reuse l, and 1 of its 2 two-axis constraint tables by btikit char --corner c --cells a"
    );
    let fourth = format!("btikit char --corner c --reuse m{}", reuse_note(second, &some));
    assert_eq!(
        reuse_note(&fourth, &all),
        "; its pulse-width tables were written by btikit char --corner c --reuse l and btikit char --corner c --reuse m, \
         and its two-axis constraint tables by btikit char --corner c --cells a and btikit char --corner c --reuse m"
    );

    // An earlier line with --out keeps it in the command it names
    let out = "btikit char --corner c --out x.lib";
    assert_eq!(reuse_note(out, &Taken { pulses: 0, ..all }), "; its two-axis constraint tables were written by btikit char --corner c --out x.lib");
}
