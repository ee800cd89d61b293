// ---------------------------------------------------------------------------
// char.rs    delay, slew and capacitance characterisation
// ---------------------------------------------------------------------------

use btikit::cells::{CellDescription, evaluate};
use btikit::char::deck::{capacitance_values, delay_values, session_order};
use btikit::char::grid::{Check, GridIndex, Place, choose_splits};
use btikit::char::table::{bilinear, error_limit, error_ratio, slowest};
use btikit::char::{Edge, Thresholds};
use btikit::kit::Kit;
use btikit::model::{Header, Table};
use btikit::runner::{Runner, parse_log};
mod common;

use common::{bench_of, header, kit_cell, kit_header, kit_netlist};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

// Unequal on every edge, so that a swapped edge or threshold shows
fn uneven_header() -> Header {
    header([40.0, 60.0, 45.0, 55.0, 10.0, 90.0, 20.0, 80.0], 0.5)
}

fn case(name: &str) -> PathBuf {
    Path::new("tests/cases/char").join(name)
}

fn close(value: f64, expected: f64, share: f64) -> bool {
    (value - expected).abs() <= share * expected.abs()
}

// ---------------------------------------------------------------------------
// Cell descriptions
// ---------------------------------------------------------------------------

const NAND: &str = r#"
name = "nand"
[[pin]]
name = "A"
direction = "input"
[[pin]]
name = "B"
direction = "input"
[[pin]]
name = "Y"
direction = "output"
function = "!(A&B)"
[[arc]]
pin = "Y"
related_pin = "A"
timing_type = "combinational"
timing_sense = "negative_unate"
side_states = [{ B = 1 }]
"#;

#[test]
fn kit_cells_are_described() {
    for cell in ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"] {
        let description = kit_cell(cell);
        assert_eq!(description.outputs().len(), 1, "{cell}");
    }
    assert_eq!(kit_cell("sg13g2_nand2_1").arcs.len(), 2);
    assert!(CellDescription::parse(NAND).is_ok());
}

#[test]
fn description_faults_fail() {
    let faults = [
        ("missing key", NAND.replace("timing_sense = \"negative_unate\"\n", "")),
        ("unknown key", NAND.replace("name = \"nand\"", "name = \"nand\"\ndrive = 1")),
        ("open side input", NAND.replace("[{ B = 1 }]", "[{}]")),
        ("controlling side input", NAND.replace("[{ B = 1 }]", "[{ B = 0 }]")),
        ("wrong sense", NAND.replace("negative_unate", "positive_unate")),
        ("garbled function", NAND.replace("!(A&B)", "!(A&B")),
        ("unknown pin in function", NAND.replace("!(A&B)", "!(A&C)")),
        ("level of 2", NAND.replace("[{ B = 1 }]", "[{ B = 2 }]")),
        ("no side state", NAND.replace("[{ B = 1 }]", "[]")),
        ("when refusing the state", NAND.replace("side_states", "when = \"!B\"\nside_states")),
        ("sequential arc", NAND.replace("\"combinational\"", "\"rising_edge\"")),
    ];
    for (what, text) in faults {
        assert!(CellDescription::parse(&text).is_err(), "{what} was taken");
    }
    assert!(CellDescription::parse(&NAND.replace("side_states", "when = \"B\"\nside_states")).is_ok());
}

#[test]
fn functions_evaluate() {
    let levels = |a: bool, b: bool| BTreeMap::from([("A".to_string(), a), ("B".to_string(), b)]);
    let table: Vec<(bool, bool)> = [(false, false), (false, true), (true, false), (true, true)]
        .iter()
        .map(|&(a, b)| (evaluate("!(A&B)", &levels(a, b)).unwrap(), evaluate("!(A|B)", &levels(a, b)).unwrap()))
        .collect();
    assert_eq!(table, vec![(true, true), (true, false), (true, false), (false, false)]);
    assert!(evaluate("!(A&B)", &BTreeMap::from([("A".to_string(), true)])).is_err());
    assert!(evaluate("A B", &levels(true, true)).is_err());
}

// ---------------------------------------------------------------------------
// Thresholds
// ---------------------------------------------------------------------------

#[test]
fn ramp_follows_thresholds_and_derate() {
    let kit = Thresholds::from_header(&kit_header()).unwrap();
    assert!(close(kit.ramp_time(0.6e-9, Edge::Rise), 1.0e-9, 1e-12));

    // 10-90 % rise with derate 0.5: 0.6 ns takes 0.3 ns between thresholds, 0.375 ns in all
    let uneven = Thresholds::from_header(&uneven_header()).unwrap();
    assert!(close(uneven.ramp_time(0.6e-9, Edge::Rise), 0.375e-9, 1e-12));
    assert!(close(uneven.ramp_time(0.6e-9, Edge::Fall), 0.5e-9, 1e-12));
    assert!(close(uneven.table_slew(0.3e-9), 0.6e-9, 1e-12));

    let mut crossed = kit_header();
    crossed.slew_lower_threshold_pct_fall = 80.0;
    assert!(Thresholds::from_header(&crossed).is_err());
    let mut full = kit_header();
    full.output_threshold_pct_rise = 100.0;
    assert!(Thresholds::from_header(&full).is_err());
    let mut no_derate = kit_header();
    no_derate.slew_derate_from_library = 0.0;
    assert!(Thresholds::from_header(&no_derate).is_err());
}

// ---------------------------------------------------------------------------
// Interpolation, slowest state and error rule
// ---------------------------------------------------------------------------

fn small_table() -> Table {
    Table {
        index_1: vec![1.0, 2.0, 4.0],
        index_2: vec![10.0, 20.0, 50.0],
        values: vec![vec![1.0, 2.0, 5.0], vec![3.0, 7.0, 11.0], vec![6.0, 13.0, 29.0]],
    }
}

#[test]
fn bilinear_matches_hand_values() {
    let table = small_table();

    // Last interval of both axes: u = 0.25, v = 2/3 between 7, 11, 13 and 29
    // 0.75*(1/3)*7 + 0.25*(1/3)*13 + 0.75*(2/3)*11 + 0.25*(2/3)*29 = 79/6
    assert!(close(bilinear(&table, 2.5, 40.0).unwrap(), 79.0 / 6.0, 1e-12));

    // First interval: u = 0.5, v = 0.3 between 1, 2, 3 and 7
    // 0.5*0.7*1 + 0.5*0.7*3 + 0.5*0.3*2 + 0.5*0.3*7 = 2.75
    assert!(close(bilinear(&table, 1.5, 13.0).unwrap(), 2.75, 1e-12));

    // Off the grid in one axis only, and on the far corner
    assert!(close(bilinear(&table, 3.0, 20.0).unwrap(), 10.0, 1e-12));
    assert!(close(bilinear(&table, 2.0, 35.0).unwrap(), 9.0, 1e-12));
    assert!(close(bilinear(&table, 4.0, 50.0).unwrap(), 29.0, 1e-12));

    for (transition, load) in [(0.99, 20.0), (4.01, 20.0), (2.0, 9.9), (2.0, 50.1), (f64::NAN, 20.0)] {
        assert!(bilinear(&table, transition, load).is_err(), "{transition} {load}");
    }
    let mut ragged = small_table();
    ragged.values[1].pop();
    assert!(bilinear(&ragged, 2.5, 40.0).is_err());
}

#[test]
fn slowest_state_in_either_order() {
    assert_eq!(slowest(&[10e-12, 30e-12, 20e-12]).unwrap(), 1);
    assert_eq!(slowest(&[30e-12, 10e-12, 20e-12]).unwrap(), 0);
    assert_eq!(slowest(&[20e-12, 10e-12, 30e-12]).unwrap(), 2);
    assert_eq!(slowest(&[-5e-12, -2e-12]).unwrap(), 1);
    assert_eq!(slowest(&[-2e-12, -5e-12]).unwrap(), 0);
    assert!(slowest(&[]).is_err());
    assert!(slowest(&[1e-12, f64::NAN]).is_err());
}

#[test]
fn error_rule_limits() {
    assert_eq!(error_limit(39.9e-12), 1e-12);
    assert!(close(error_limit(40.1e-12), 1.0025e-12, 1e-9));
    assert!(close(error_limit(200e-12), 5e-12, 1e-9));
    assert!(close(error_limit(-200e-12), 5e-12, 1e-9));

    // Just past each limit, from both sides
    assert!(error_ratio(200e-12, 205.01e-12) > 1.0);
    assert!(error_ratio(200e-12, 204.99e-12) < 1.0);
    assert!(error_ratio(200e-12, 194.99e-12) > 1.0);
    assert!(error_ratio(20e-12, 21.01e-12) > 1.0);
    assert!(error_ratio(20e-12, 20.99e-12) < 1.0);
    assert!(error_ratio(20e-12, 18.99e-12) > 1.0);
}

fn check(place: Place, i: usize, j: usize, ratio: f64) -> Check {
    Check {
        cell: "cell".into(),
        arc: "A→Y".into(),
        table: "cell_rise",
        place,
        i,
        j,
        transition: 1e-10,
        load: 1e-14,
        simulated: 1e-10,
        interpolated: 1e-10,
        ratio,
    }
}

#[test]
fn splits_follow_the_misses() {
    // A miss along one axis splits that interval only
    let (transition, load) = choose_splits(&[check(Place::AlongTransition, 1, 2, 1.01)], 3, 3);
    assert_eq!((transition, load), (vec![false, true], vec![false, false]));
    let (transition, load) = choose_splits(&[check(Place::AlongLoad, 2, 0, 1.01)], 3, 3);
    assert_eq!((transition, load), (vec![false, false], vec![true, false]));
    let (transition, load) = choose_splits(&[check(Place::AlongLoad, 2, 0, 1.0)], 3, 3);
    assert_eq!((transition, load), (vec![false, false], vec![false, false]));

    // A centre miss splits the axis whose edges are worse, in either order
    let centre = check(Place::Centre, 0, 1, 1.2);
    let along_transition = check(Place::AlongTransition, 0, 2, 0.8);
    let along_load = check(Place::AlongLoad, 1, 1, 0.3);
    let (transition, load) = choose_splits(&[centre.clone(), along_transition.clone(), along_load.clone()], 3, 3);
    assert_eq!((transition, load), (vec![true, false], vec![false, false]));
    let swapped = [centre.clone(), check(Place::AlongTransition, 0, 2, 0.3), check(Place::AlongLoad, 1, 1, 0.8)];
    let (transition, load) = choose_splits(&swapped, 3, 3);
    assert_eq!((transition, load), (vec![false, false], vec![false, true]));

    // Both edges past half their limit split both
    let both = [centre, check(Place::AlongTransition, 0, 1, 0.6), check(Place::AlongLoad, 0, 1, 0.7)];
    let (transition, load) = choose_splits(&both, 3, 3);
    assert_eq!((transition, load), (vec![true, false], vec![false, true]));

    // Just past and just short of half the limit on the weaker edge
    let centre = check(Place::Centre, 0, 1, 1.2);
    let past = [centre.clone(), check(Place::AlongTransition, 0, 1, 0.7), check(Place::AlongLoad, 0, 1, 0.501)];
    assert_eq!(choose_splits(&past, 3, 3), (vec![true, false], vec![false, true]));
    let short = [centre, check(Place::AlongTransition, 0, 1, 0.7), check(Place::AlongLoad, 0, 1, 0.5)];
    assert_eq!(choose_splits(&short, 3, 3), (vec![true, false], vec![false, false]));
}

// ---------------------------------------------------------------------------
// Index file
// ---------------------------------------------------------------------------

#[test]
fn index_file_round_trip_and_faults() {
    let initial = GridIndex::initial();
    assert_eq!(initial.transitions.len(), 5);
    assert!(close(initial.transitions[0], 18.6e-12, 1e-12));
    assert!(close(*initial.transitions.last().unwrap(), 2507.4e-12, 1e-12));
    assert!(close(initial.loads[0], 1e-15, 1e-12));
    assert!(close(*initial.loads.last().unwrap(), 300e-15, 1e-12));

    let text = initial.text(&["typ_1p20V_25C", "tt_1p20V_125C"], "btikit grid");
    assert!(text.starts_with("# Generated by: btikit grid"));
    let (corners, read) = GridIndex::parse(&text).unwrap();
    assert_eq!(corners, ["typ_1p20V_25C", "tt_1p20V_125C"]);
    assert_eq!(read, initial);

    // One corner, as written before the refinement over both
    let single = "# Generated by: btikit grid --corner tt_1p20V_125C\ncorner = \"tt_1p20V_125C\"\ninput_transition_ps = [18.6, 100.0]\noutput_load_ff = [1.0, 300.0]\n";
    assert_eq!(GridIndex::parse(single).unwrap().0, ["tt_1p20V_125C"]);
    assert!(GridIndex::parse(&single.replace("\"tt_1p20V_125C\"", "\"nokit\"")).is_err());

    let good = "# Generated by: btikit grid\ncorners = [\"typ_1p20V_25C\", \"tt_1p20V_125C\"]\ninput_transition_ps = [18.6, 100.0]\noutput_load_ff = [1.0, 300.0]\n";
    assert!(GridIndex::parse(good).is_ok());
    for bad in [
        good.replace("# Generated by: btikit grid\n", ""),
        good.replace("btikit grid", "a text editor"),
        good.replace("output_load_ff = [1.0, 300.0]\n", ""),
        good.replace("corners", "kind"),
        good.replace("corners = [\"typ_1p20V_25C\", \"tt_1p20V_125C\"]\n", ""),
        good.replace("[\"typ_1p20V_25C\", \"tt_1p20V_125C\"]", "[]"),
        good.replace("typ_1p20V_25C", "nokit"),
        good.replace("typ_1p20V_25C", "tt_1p20V_125C"),
        good.replace("[\"typ_1p20V_25C\", \"tt_1p20V_125C\"]", "\"typ_1p20V_25C\""),
        format!("{good}corner = \"tt_1p20V_125C\"\n"),
        format!("{good}extra = 1\n"),
        good.replace("[18.6, 100.0]", "[100.0, 18.6]"),
        good.replace("[18.6, 100.0]", "[18.6]"),
        good.replace("[1.0, 300.0]", "[0.0, 300.0]"),
        good.replace("[18.6, 100.0]", "[18.6, 18.61]"),
        good.replace("100.0]", "100.0"),
    ] {
        assert!(GridIndex::parse(&bad).is_err(), "{bad}");
    }
}

// ---------------------------------------------------------------------------
// Result checks
// ---------------------------------------------------------------------------

fn delay_log(rise_end: f64) -> String {
    format!(
        "rise_start = 1.2\nrise_delay = 2e-11\nrise_slew = 3e-11\nrise_end = {rise_end}\n\
         fall_start = 0\nfall_delay = 2.5e-11\nfall_slew = 4e-11\nfall_end = 1.2\n"
    )
}

#[test]
fn unsettled_output_fails() {
    let names: Vec<String> = btikit::char::deck::DELAY_RESULTS.iter().map(|name| name.to_string()).collect();
    let arc = &kit_cell("sg13g2_inv_1").arcs[0];
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();

    let settled = parse_log(&delay_log(0.0119), &names).unwrap();
    let points = delay_values(&settled, arc, &thresholds, 1.2, &[1e-15]).unwrap();
    assert_eq!(points[0].fall.delay, 2e-11);
    assert_eq!(points[0].rise.slew, 4e-11);

    let unsettled = parse_log(&delay_log(0.0121), &names).unwrap();
    assert!(delay_values(&unsettled, arc, &thresholds, 1.2, &[1e-15]).is_err());
    assert!(delay_values(&settled, arc, &thresholds, 1.2, &[1e-15, 2e-15]).is_err());
}

// The session runs its loads largest first (3, 2, 1 fF, printing 30, 20 and
// 10 ps), and the values come back in index order.
#[test]
fn loads_run_largest_first_and_return_in_order() {
    assert_eq!(session_order(&[1e-15, 3e-15, 2e-15]), vec![1, 2, 0]);
    assert_eq!(session_order(&[3e-15, 1e-15, 2e-15]), vec![0, 2, 1]);

    let names: Vec<String> = btikit::char::deck::DELAY_RESULTS.iter().map(|name| name.to_string()).collect();
    let arc = &kit_cell("sg13g2_inv_1").arcs[0];
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let mut log = String::new();
    for delay in [30e-12, 20e-12, 10e-12] {
        log.push_str(&format!(
            "rise_start = 1.2\nrise_delay = {delay}\nrise_slew = 3e-11\nrise_end = 0\n\
             fall_start = 0\nfall_delay = {delay}\nfall_slew = 4e-11\nfall_end = 1.2\n"
        ));
    }
    let results = parse_log(&log, &names).unwrap();
    let points = delay_values(&results, arc, &thresholds, 1.2, &[1e-15, 3e-15, 2e-15]).unwrap();
    let delays: Vec<f64> = points.iter().map(|point| point.fall.delay).collect();
    assert_eq!(delays, vec![10e-12, 30e-12, 20e-12]);
}

#[test]
fn capacitance_sign_is_checked() {
    let names: Vec<String> = btikit::char::deck::CAPACITANCE_RESULTS.iter().map(|name| name.to_string()).collect();
    let log = |rise: f64, fall: f64| {
        format!("level_first = 1.2\nlevel_second = 0\ncharge_rise = {rise}\ncharge_fall = {fall}\n")
    };
    let good = parse_log(&log(-6e-15, 6e-15), &names).unwrap();
    let (rise, fall) = capacitance_values(&good, 1.2).unwrap();
    assert!(close(rise, 5e-15, 1e-9) && close(fall, 5e-15, 1e-9));
    let wrong = parse_log(&log(6e-15, 6e-15), &names).unwrap();
    assert!(capacitance_values(&wrong, 1.2).is_err());

    // Output within 12 mV of a rail at both instants, and just past it
    let level = |first: f64, second: f64| {
        format!("level_first = {first}\nlevel_second = {second}\ncharge_rise = -6e-15\ncharge_fall = 6e-15\n")
    };
    for (first, second) in [(0.0119, 1.1881), (1.1881, 0.0119)] {
        assert!(capacitance_values(&parse_log(&level(first, second), &names).unwrap(), 1.2).is_ok());
    }
    for (first, second) in [(0.0121, 1.2), (0.0, 1.1879), (0.6, 0.0)] {
        assert!(capacitance_values(&parse_log(&level(first, second), &names).unwrap(), 1.2).is_err());
    }
}

// ---------------------------------------------------------------------------
// Simulation against hand calculation
// ---------------------------------------------------------------------------

// Response of an RC stage to a 0 to 1 ramp of length ramp, as a share of the swing
fn rc_response(time: f64, ramp: f64, tau: f64) -> f64 {
    if time <= ramp {
        (time - tau * (1.0 - (-time / tau).exp())) / ramp
    } else {
        let at_end = (ramp - tau * (1.0 - (-ramp / tau).exp())) / ramp;
        1.0 + (at_end - 1.0) * (-(time - ramp) / tau).exp()
    }
}

fn rc_crossing(share: f64, ramp: f64, tau: f64) -> f64 {
    let (mut low, mut high) = (0.0, ramp + 50.0 * tau);
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if rc_response(middle, ramp, tau) < share { low = middle } else { high = middle }
    }
    0.5 * (low + high)
}

#[test]
fn rc_inverter_matches_hand_calculation() {
    let header = uneven_header();
    let thresholds = Thresholds::from_header(&header).unwrap();
    let description = CellDescription::read(&case("rc_inverter.toml")).unwrap();
    let bench = bench_of(&case("rc_inverter.sp"), &description);
    let arc = &description.arcs[0];
    let transition = 0.5e-9;
    let loads = [20e-15, 100e-15];

    let folder = tempfile::tempdir().unwrap();
    let runner = Runner::new(&Kit::from_env().unwrap(), folder.path(), 1);
    let job = bench.delay_job("rc", arc, &arc.side_states[0], &thresholds, transition, &loads).unwrap();
    let results = runner.run(&job).unwrap();
    let points = delay_values(&results, arc, &thresholds, 1.2, &loads).unwrap();

    let rise_ramp = thresholds.ramp_time(transition, Edge::Rise);
    let fall_ramp = thresholds.ramp_time(transition, Edge::Fall);
    for (load, point) in loads.iter().zip(points) {
        let tau = 10e3 * load;

        // Input rises, output falls: the output is the swing less the RC response
        let cell_fall = rc_crossing(1.0 - 0.55, rise_ramp, tau) - 0.40 * rise_ramp;
        let fall_transition =
            (rc_crossing(1.0 - 0.20, rise_ramp, tau) - rc_crossing(1.0 - 0.80, rise_ramp, tau)) / 0.5;

        // Input falls, output rises
        let cell_rise = rc_crossing(0.45, fall_ramp, tau) - (1.0 - 0.60) * fall_ramp;
        let rise_transition = (rc_crossing(0.90, fall_ramp, tau) - rc_crossing(0.10, fall_ramp, tau)) / 0.5;

        for (what, value, expected) in [
            ("cell_fall", point.fall.delay, cell_fall),
            ("fall_transition", point.fall.slew, fall_transition),
            ("cell_rise", point.rise.delay, cell_rise),
            ("rise_transition", point.rise.slew, rise_transition),
        ] {
            assert!(close(value, expected, 0.005), "{what} at {load:e}: {value:e} against {expected:e}");
        }
    }
}

#[test]
fn known_capacitor_is_measured() {
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let description = CellDescription::read(&case("capacitor.toml")).unwrap();
    let bench = bench_of(&case("capacitor.sp"), &description);
    let folder = tempfile::tempdir().unwrap();
    let runner = Runner::new(&Kit::from_env().unwrap(), folder.path(), 1);
    let results = runner.run(&bench.capacitance_job("capacitor", "A", &thresholds).unwrap()).unwrap();

    // Q = C V = 4.7 fF x 1.2 V = 5.64 fC on each edge
    assert!(close(-results.get("charge_rise").unwrap(), 5.64e-15, 0.01));
    let (rise, fall) = capacitance_values(&results, 1.2).unwrap();
    assert!(close(rise, 4.7e-15, 0.01), "{rise:e}");
    assert!(close(fall, 4.7e-15, 0.01), "{fall:e}");
}

// ---------------------------------------------------------------------------
// Simulation against a second deck
// ---------------------------------------------------------------------------

// Every transient of a delay session starts from its own DC point: the inner
// node of the NOR2 PMOS stack keeps the charge of an earlier edge for
// nanoseconds, which once made A to Y rise 4 % fast at 1 fF.
#[test]
fn every_edge_starts_from_dc() {
    let folder = tempfile::tempdir().unwrap();
    let netlist = kit_netlist(folder.path(), "sg13g2_nor2_1");
    let description = kit_cell("sg13g2_nor2_1");
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let bench = bench_of(&netlist, &description);
    let arc = &description.arcs[0];
    let loads = [1e-15, 10e-15, 100e-15];
    let job = bench.delay_job("nor2", arc, &arc.side_states[0], &thresholds, 139.7e-12, &loads).unwrap();

    let commands: Vec<&str> = job
        .deck
        .lines()
        .filter(|line| line.starts_with("reset") || line.starts_with("tran ") || line.starts_with("alterparam start"))
        .collect();
    let transients = commands.iter().filter(|line| line.starts_with("tran ")).count();
    assert_eq!(transients, 2 * loads.len());
    for (index, line) in commands.iter().enumerate() {
        if line.starts_with("tran ") {
            assert!(index >= 2 && commands[index - 1] == "reset", "tran without a reset before it: {commands:?}");
            assert!(commands[index - 2].starts_with("alterparam start"), "{commands:?}");
        }
    }
}

// The deck's maximum step against one four times finer, sg13g2_inv_1 at
// 63.4 ps and 186 fF, both edges
#[test]
fn maximum_step_is_converged() {
    let kit = Kit::from_env().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let netlist = kit_netlist(folder.path(), "sg13g2_inv_1");
    let description = kit_cell("sg13g2_inv_1");
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let bench = bench_of(&netlist, &description);
    let arc = &description.arcs[0];
    let job = bench.delay_job("step", arc, &arc.side_states[0], &thresholds, 63.4e-12, &[186e-15]).unwrap();

    let mut finer = job.clone();
    finer.name = "finer".to_string();
    finer.deck = job
        .deck
        .lines()
        .map(|line| match line.strip_prefix("tran ") {
            Some(rest) => {
                let (step, stop) = rest.split_once(' ').unwrap();
                format!("tran {:e} {stop}", step.parse::<f64>().unwrap() / 4.0)
            }
            None => line.to_string(),
        })
        .collect::<Vec<_>>()
        .join("\n");
    assert_ne!(finer.deck, job.deck);

    let runner = Runner::new(&kit, folder.path().join("runs"), 2);
    let results = runner.run_all(&[job, finer]).unwrap();
    for name in ["rise_delay", "rise_slew", "fall_delay", "fall_slew"] {
        let (coarse, fine) = (results[0].get(name).unwrap(), results[1].get(name).unwrap());
        assert!(close(coarse, fine, 0.001), "{name}: {coarse:e} against {fine:e}");
    }
}
