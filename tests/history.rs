// ---------------------------------------------------------------------------
// history.rs    setup and hold against a clocked history
// ---------------------------------------------------------------------------

mod common;

use btikit::cells::CellDescription;
use btikit::char::Thresholds;
use btikit::char::constraint::{
    CONSTRAINT_LOAD, ConstraintPoint, HISTORY_GAP, HISTORY_LIMIT, Mode, constraint_values, worst_difference,
};
use btikit::char::deck::Bench;
use btikit::char::sequential::vector_time;
use btikit::char::table::constraint_at;
use btikit::kit::{Kit, corner};
use btikit::runner::Runner;
use btikit::storage::{ConstraintStimulus, clocked_history, constraint_stimulus};
use common::{kit_cell, kit_header, liberty_table};
use std::path::Path;

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

const CELL: &str = "sg13g2_dfrbp_1";
const CELLS: [&str; 5] = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"];
const CORNER: &str = "tt_1p20V_125C";
const CORNERS: [&str; 2] = ["tt_1p20V_125C", "typ_1p20V_25C"];

// Second simulation: the falling clock this long before the timed edges
const SECOND_GAP: f64 = 10e-9;

// Timing type, D rising, D and CLK transition in ps. The first six are the
// grid points at which the review's clocked bench differed from the written
// tables; the last six lie off the grid in both axes, the first and fourth
// of them in the last interval of both. CI runs the second and the seventh.
const POINTS: [(&str, bool, f64, f64); 12] = [
    ("hold_rising", false, 2064.5, 2064.5),
    ("hold_rising", false, 2507.4, 1621.6),
    ("hold_rising", false, 346.0, 139.7),
    ("hold_rising", true, 2507.4, 1621.6),
    ("setup_rising", false, 2064.5, 735.9),
    ("setup_rising", true, 2507.4, 476.0),
    ("setup_rising", true, 2301.9, 2222.2),
    ("hold_rising", false, 97.3, 333.3),
    ("setup_rising", false, 512.9, 155.5),
    ("hold_rising", true, 2450.2, 2301.9),
    ("hold_rising", true, 1203.7, 877.1),
    ("setup_rising", true, 30.1, 41.7),
];
const CI_POINTS: [usize; 2] = [1, 6];

// ---------------------------------------------------------------------------
// Second simulation
// ---------------------------------------------------------------------------

struct Rig {
    _folder: tempfile::TempDir,
    description: CellDescription,
    bench: Bench,
    thresholds: Thresholds,
    runner: Runner,
}

fn rig_at(corner_name: &str, workers: usize) -> Rig {
    rig_of(CELL, corner_name, workers)
}

fn rig_of(cell: &str, corner_name: &str, workers: usize) -> Rig {
    let kit = Kit::from_env().unwrap();
    let corner = corner(corner_name).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let description = kit_cell(cell);
    let netlist = folder.path().join(format!("{cell}.sp"));
    std::fs::write(&netlist, btikit::cells::netlist_text(&kit, &corner, cell, None).unwrap()).unwrap();
    let bench = Bench::new(&kit, &corner, &netlist, &description).unwrap();
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let runner = Runner::new(&kit, folder.path().join("runs"), workers);
    Rig { _folder: folder, description, bench, thresholds, runner }
}

// The stimulus of D's check with its first side state; sg13g2_sdfbbp_1's
// first holds the scan data and the scan enable low
fn stimulus(rig: &Rig, timing_type: &str, rises: bool) -> ConstraintStimulus {
    let constraint = rig.description.constraints.iter().find(|c| c.timing_type == timing_type && c.pin == "D").unwrap();
    let state = &constraint.side_states[0];
    assert!(constraint.side_states.len() == 1 || (state.get("SCE") == Some(&0) && state.get("SCD") == Some(&0)), "{timing_type}: the first side state is not the functional path");
    constraint_stimulus(&rig.description, constraint, state, rises).unwrap().unwrap()
}

// The bench as written, or with a clocked history whose falling clock lies
// the gap before the timed edges
fn history(rig: &Rig, stimulus: &ConstraintStimulus, gap: Option<f64>) -> ConstraintStimulus {
    match gap {
        None => stimulus.clone(),
        Some(gap) => clocked_history(&rig.description, stimulus, gap, vector_time(CONSTRAINT_LOAD)).unwrap(),
    }
}

// One search per point and history, each seeded from the given value
fn searched(rig: &Rig, cases: &[(ConstraintStimulus, f64, f64, f64)]) -> Vec<f64> {
    let mut jobs = Vec::new();
    for (k, (stimulus, constrained, related, seed)) in cases.iter().enumerate() {
        let point = ConstraintPoint { constrained: *constrained, related: *related, seed: Some(*seed) };
        jobs.push(rig.bench.constraint_job(&format!("history_{k}"), stimulus, &rig.thresholds, &[point], &Mode::Bisection).unwrap());
    }
    let results = rig.runner.run_all(&jobs).unwrap();
    results.iter().map(|results| constraint_values(results, 1).unwrap().remove(0).value.unwrap()).collect()
}

fn table_name(rises: bool) -> &'static str {
    if rises { "rise_constraint" } else { "fall_constraint" }
}

// Tables left out of the library because they miss this gate, as the
// pending list names them with their measured error
fn withheld(cell: &str, corner_name: &str, timing_type: &str) -> bool {
    let pending = std::fs::read_to_string("signoff/pending").unwrap();
    pending.lines().any(|line| {
        line.starts_with(&format!("btikit:constraints:left_out/{cell} ")) && line.contains(&format!("{cell} {timing_type} at {corner_name}"))
    })
}

// ---------------------------------------------------------------------------
// Gate
// ---------------------------------------------------------------------------

// Differences at the chosen points of one cell and corner, of the tables
// written there
fn differences(cell: &str, corner_name: &str, chosen: &[usize], workers: usize) -> Vec<(String, f64, f64)> {
    let rig = rig_of(cell, corner_name, workers);
    let library = std::fs::read_to_string(Path::new("liberty").join(format!("{corner_name}.lib"))).unwrap();
    let mut cases = Vec::new();
    let mut labels = Vec::new();
    let mut written = Vec::new();
    for &k in chosen {
        // The cell's own setup or hold of D: a latch's is taken against its
        // closing edge
        let (point_type, rises, constrained_ps, related_ps) = POINTS[k];
        let kind = point_type.split('_').next().unwrap();
        let constraint = rig.description.constraints.iter().find(|c| c.pin == "D" && c.timing_type.starts_with(&format!("{kind}_"))).unwrap();
        let timing_type = constraint.timing_type.as_str();
        let label = format!("{corner_name} {cell} {timing_type} D {} at {constrained_ps:.1} ps, {related_ps:.1} ps", table_name(rises));
        let Some(table) = liberty_table(&library, cell, "D", &constraint.related_pin, timing_type, table_name(rises)) else {
            assert!(withheld(cell, corner_name, timing_type), "{label}: no table is written, and the pending list does not name it");
            println!("{label}: left out of the library and listed");
            continue;
        };
        let corners = [table.values[0][0], table.values[0][table.index_2.len() - 1], table.values[table.index_1.len() - 1][0], table.values[table.index_1.len() - 1][table.index_2.len() - 1]];
        for a in 0..4 {
            for b in a + 1..4 {
                assert_ne!(corners[a], corners[b], "{label}: two corners of the table are equal");
            }
        }
        let (constrained, related) = (constrained_ps * 1e-12, related_ps * 1e-12);
        let value = constraint_at(&table, constrained, related).unwrap();
        cases.push((history(&rig, &stimulus(&rig, timing_type, rises), Some(SECOND_GAP)), constrained, related, value));
        labels.push(label);
        written.push(value);
    }
    if cases.is_empty() {
        return Vec::new();
    }
    let simulated = searched(&rig, &cases);
    labels.into_iter().zip(written).zip(simulated).map(|((label, written), simulated)| (label, written, simulated)).collect()
}

fn judge(chosen: &[usize], workers: usize) {
    let mut all = Vec::new();
    for cell in CELLS {
        for corner_name in CORNERS {
            all.extend(differences(cell, corner_name, chosen, workers));
        }
    }
    if all.is_empty() {
        println!("every chosen table is left out and listed; nothing is written to judge");
        return;
    }
    for (label, written, simulated) in &all {
        println!("{label}: written {:.3} ps, last clock edge 10 ns before {:.3} ps", written * 1e12, simulated * 1e12);
    }
    let labels: Vec<&String> = all.iter().map(|(label, _, _)| label).collect();
    let pairs: Vec<(f64, f64)> = all.iter().map(|(_, written, simulated)| (*written, *simulated)).collect();
    let (worst, difference) = worst_difference(&pairs).unwrap().unwrap();
    println!("worst {:.3} ps at {}", difference * 1e12, labels[worst]);
    assert!(difference <= HISTORY_LIMIT, "the written table moves {:.3} ps with the history at {}", difference * 1e12, labels[worst]);
}

#[test]
fn setup_and_hold_hold_with_a_later_history_at_two_points() {
    judge(&CI_POINTS, 2);
}

#[test]
#[ignore]
fn setup_and_hold_hold_with_a_later_history_at_twelve_points() {
    judge(&(0..POINTS.len()).collect::<Vec<usize>>(), btikit::runner::default_workers());
}

// ---------------------------------------------------------------------------
// Cause
// ---------------------------------------------------------------------------

// The six grid points of the review with the bench as written (DC start with
// RESET_B asserted, released 0.42 ns before the edges) and with the clocked
// history of the bench's own gap; then two of them under every history: the
// DC start with the edges 1, 3 and 10 ns later, and the clocked history with
// its falling clock 1, 3, 10 and 40 ns before the edges. Prints the tables of
// the constraint datasheet; run outside CI.
#[test]
#[ignore]
fn history_runs() {
    let rig = rig_at(CORNER, btikit::runner::default_workers());
    let mut cases = Vec::new();
    let mut labels = Vec::new();
    let mut add = |stimulus: ConstraintStimulus, (timing_type, rises, constrained_ps, related_ps): (&str, bool, f64, f64), name: String| {
        let seed = rig_seed(timing_type, rises, constrained_ps, related_ps);
        cases.push((stimulus, constrained_ps * 1e-12, related_ps * 1e-12, seed));
        labels.push(format!("{timing_type} D {} at {constrained_ps:.1} ps, {related_ps:.1} ps, {name}", table_name(rises)));
    };
    for point in &POINTS[..6] {
        let written = stimulus(&rig, point.0, point.1);
        add(written.clone(), *point, "DC start, as written".to_string());
        add(history(&rig, &written, Some(HISTORY_GAP)), *point, "clocked, the bench's own gap".to_string());
    }
    for k in [0, 5] {
        let point = POINTS[k];
        let written = stimulus(&rig, point.0, point.1);
        for later in [1e-9, 3e-9, 10e-9] {
            let mut delayed = written.clone();
            delayed.lead_in = later;
            add(delayed, point, format!("DC start, edges {:.0} ns later", later * 1e9));
        }
        for gap in [3e-9, 10e-9, 40e-9] {
            add(history(&rig, &written, Some(gap)), point, format!("clocked, falling clock {:.0} ns before", gap * 1e9));
        }
    }
    for (label, value) in labels.iter().zip(searched(&rig, &cases)) {
        println!("{label}: {:.3} ps", value * 1e12);
    }
}

// The six grid points on sg13g2_dfrbp_2 at both fresh corners, with the
// bench as written and with the falling clock 10 ns before the edges. A
// written table holds the first within the search's resolution at these
// points. Run outside CI.
#[test]
#[ignore]
fn history_runs_of_dfrbp_2() {
    for corner_name in CORNERS {
        history_grid_runs("sg13g2_dfrbp_2", corner_name);
    }
}

// The same six points on sg13g2_sdfbbp_1, D with the functional path
// selected (SCD and SCE low), at both fresh corners: a probe of whether its
// setup and hold would meet this gate before they are characterised. Run
// outside CI.
#[test]
#[ignore]
fn history_runs_of_sdfbbp_1() {
    for corner_name in CORNERS {
        history_grid_runs("sg13g2_sdfbbp_1", corner_name);
    }
}

fn history_grid_runs(cell: &str, corner_name: &str) {
    let rig = rig_of(cell, corner_name, btikit::runner::default_workers());
    let mut cases = Vec::new();
    let mut labels = Vec::new();
    for point in &POINTS[..6] {
        let (timing_type, rises, constrained_ps, related_ps) = *point;
        let written = stimulus(&rig, timing_type, rises);
        let seed = rig_seed(timing_type, rises, constrained_ps, related_ps);
        for (name, stimulus) in [("DC start, as written", written.clone()), ("clocked, falling clock 10 ns before", history(&rig, &written, Some(SECOND_GAP)))] {
            cases.push((stimulus, constrained_ps * 1e-12, related_ps * 1e-12, seed));
            labels.push(format!("{corner_name} {cell} {timing_type} D {} at {constrained_ps:.1} ps, {related_ps:.1} ps, {name}", table_name(rises)));
        }
    }
    for (label, value) in labels.iter().zip(searched(&rig, &cases)) {
        println!("{label}: {:.3} ps", value * 1e12);
    }
}

// Both latches at both fresh corners: setup and hold of D at six grid
// points, with the bench as written (a DC start with the gate open) and with
// the gate opened 10 ns before the timed edges after holding the opposite
// value. Each search starts from the whole bracket. Run outside CI.
#[test]
#[ignore]
fn history_runs_of_latches() {
    const LATCH_POINTS: [(&str, bool, f64, f64); 6] = [
        ("setup", true, 2064.5, 735.9),
        ("setup", false, 2507.4, 476.0),
        ("setup", true, 63.4, 63.4),
        ("hold", false, 2064.5, 2064.5),
        ("hold", true, 2507.4, 1621.6),
        ("hold", false, 346.0, 139.7),
    ];
    for corner_name in CORNERS {
        for cell in ["sg13g2_dlhq_1", "sg13g2_dllrq_1"] {
            let rig = rig_of(cell, corner_name, btikit::runner::default_workers());
            let mut jobs = Vec::new();
            let mut labels = Vec::new();
            for (kind, rises, constrained_ps, related_ps) in LATCH_POINTS {
                let constraint = rig.description.constraints.iter().find(|c| c.timing_type.starts_with(kind) && c.pin == "D").unwrap();
                let written = constraint_stimulus(&rig.description, constraint, &constraint.side_states[0], rises).unwrap().unwrap();
                for (name, stimulus) in [("DC start, as written", written.clone()), ("gate opened 10 ns before", history(&rig, &written, Some(SECOND_GAP)))] {
                    let point = ConstraintPoint { constrained: constrained_ps * 1e-12, related: related_ps * 1e-12, seed: None };
                    jobs.push(rig.bench.constraint_job(&format!("latch_{}", jobs.len()), &stimulus, &rig.thresholds, &[point], &Mode::Bisection).unwrap());
                    labels.push(format!("{corner_name} {cell} {} D {} at {constrained_ps:.1} ps, {related_ps:.1} ps, {name}", constraint.timing_type, table_name(rises)));
                }
            }
            for (label, results) in labels.iter().zip(rig.runner.run_all(&jobs).unwrap()) {
                println!("{label}: {:.3} ps", constraint_values(&results, 1).unwrap().remove(0).value.unwrap() * 1e12);
            }
        }
    }
}

// Seeds of the runs: the values of the review's table, the search widening
// from there where a history moves them further
fn rig_seed(timing_type: &str, rises: bool, constrained_ps: f64, related_ps: f64) -> f64 {
    let seeds = [-190.23, -246.74, -88.99, -260.81, 378.75, 413.82];
    let k = POINTS[..6].iter().position(|p| *p == (timing_type, rises, constrained_ps, related_ps)).unwrap();
    seeds[k] * 1e-12
}

// ---------------------------------------------------------------------------
// Stimulus
// ---------------------------------------------------------------------------

// Setup of rising D captures a zero and lets the clock fall; hold of falling
// D also raises D after the falling clock. The falling clock lies the gap
// before the edges, and RESET_B stays released throughout.
#[test]
fn clocked_history_loads_the_state_by_a_clock_cycle() {
    let rig = rig_at(CORNER, 1);
    let step = vector_time(CONSTRAINT_LOAD);
    let level = |vectors: &[btikit::storage::Levels], pin: &str| vectors.iter().map(|levels| u8::from(levels[pin])).collect::<Vec<u8>>();

    let setup = history(&rig, &stimulus(&rig, "setup_rising", true), Some(HISTORY_GAP));
    assert_eq!(level(&setup.vectors, "CLK"), vec![0, 1, 0]);
    assert_eq!(level(&setup.vectors, "D"), vec![0, 0, 0]);
    assert_eq!(level(&setup.vectors, "RESET_B"), vec![1, 1, 1]);
    assert!((setup.lead_in - (HISTORY_GAP - step)).abs() < 1e-15);

    let hold = history(&rig, &stimulus(&rig, "hold_rising", false), Some(HISTORY_GAP));
    assert_eq!(level(&hold.vectors, "CLK"), vec![0, 1, 0, 0]);
    assert_eq!(level(&hold.vectors, "D"), vec![0, 0, 0, 1]);
    assert_eq!(level(&hold.vectors, "RESET_B"), vec![1, 1, 1, 1]);
    assert!((hold.lead_in - (HISTORY_GAP - 2.0 * step)).abs() < 1e-15);

    // A gap shorter than the changes after the falling clock is refused
    let error = clocked_history(&rig.description, &stimulus(&rig, "hold_rising", false), 1.5 * step, step).unwrap_err();
    assert!(error.to_string().contains("shorter than"), "{error}");
}

// An ff group whose clock always loads a one gives no clocked way to a zero.
#[test]
fn clocked_history_without_a_clocked_way_is_refused() {
    let rig = rig_at(CORNER, 1);
    let mut stuck = rig.description.clone();
    stuck.ff.as_mut().unwrap().next_state = Some("D | !D".to_string());
    let error = clocked_history(&stuck, &stimulus(&rig, "setup_rising", true), HISTORY_GAP, vector_time(CONSTRAINT_LOAD)).unwrap_err();
    assert!(error.to_string().contains(CELL) && error.to_string().contains("no clocked way"), "{error}");
    assert!(clocked_history(&rig.description, &stimulus(&rig, "setup_rising", true), HISTORY_GAP, vector_time(CONSTRAINT_LOAD)).is_ok());
}

// ---------------------------------------------------------------------------
// Worst difference
// ---------------------------------------------------------------------------

#[test]
fn worst_difference_is_found_in_either_order() {
    let pairs = [(1.0e-12, 1.2e-12), (-3.0e-12, -2.1e-12)];
    assert_eq!(worst_difference(&pairs).unwrap().map(|(k, _)| k), Some(1));
    let swapped = [pairs[1], pairs[0]];
    assert_eq!(worst_difference(&swapped).unwrap().map(|(k, _)| k), Some(0));
    assert!((worst_difference(&swapped).unwrap().unwrap().1 - 0.9e-12).abs() < 1e-18);
    assert_eq!(worst_difference(&[]).unwrap(), None);
    assert!(worst_difference(&[(1e-12, f64::NAN)]).is_err());
}

#[test]
fn history_limit_holds_just_inside_and_not_just_past() {
    let inside = worst_difference(&[(100.0e-12, 100.49e-12)]).unwrap().unwrap().1;
    let past = worst_difference(&[(100.0e-12, 99.49e-12)]).unwrap().unwrap().1;
    assert!(inside <= HISTORY_LIMIT);
    assert!(past > HISTORY_LIMIT);
}

// A latch open before its edges takes its state by the gate: D at the
// opposite level with the gate open, the gate closed, D back, and the gate
// opened the gap before the edges.
#[test]
fn gate_history_loads_the_state_by_opening_the_gate() {
    let rig = rig_of("sg13g2_dlhq_1", CORNER, 1);
    let step = vector_time(CONSTRAINT_LOAD);
    let level = |vectors: &[btikit::storage::Levels], pin: &str| vectors.iter().map(|levels| u8::from(levels[pin])).collect::<Vec<u8>>();
    let setup = history(&rig, &stimulus(&rig, "setup_falling", true), Some(HISTORY_GAP));
    assert_eq!(level(&setup.vectors, "GATE"), vec![1, 0, 0, 1]);
    assert_eq!(level(&setup.vectors, "D"), vec![1, 1, 0, 0]);
    assert!((setup.lead_in - (HISTORY_GAP - step)).abs() < 1e-15);

    // GATE_N opens low; a reset asserted before the edges keeps the DC start
    let dllrq = rig_of("sg13g2_dllrq_1", CORNER, 1);
    let hold = history(&dllrq, &stimulus(&dllrq, "hold_rising", false), Some(HISTORY_GAP));
    assert_eq!(level(&hold.vectors, "GATE_N"), vec![0, 1, 1, 0]);
    assert_eq!(level(&hold.vectors, "D"), vec![0, 0, 1, 1]);
    assert_eq!(level(&hold.vectors, "RESET_B"), vec![1, 1, 1, 1]);
    let recovery = dllrq.description.constraints.iter().find(|c| c.timing_type == "recovery_rising").unwrap();
    let reset = constraint_stimulus(&dllrq.description, recovery, &recovery.side_states[0], true).unwrap().unwrap();
    assert_eq!(history(&dllrq, &reset, Some(HISTORY_GAP)), reset);
}

// A latch whose enable or data_in is moved by both its inputs has no single
// gate to open or data input to move.
#[test]
fn gate_history_without_a_single_gate_is_refused() {
    let rig = rig_of("sg13g2_dlhq_1", CORNER, 1);
    let mut doubled = rig.description.clone();
    doubled.latch.as_mut().unwrap().enable = Some("(GATE & !D) | (!GATE & D)".to_string());
    let error = clocked_history(&doubled, &stimulus(&rig, "setup_falling", true), HISTORY_GAP, vector_time(CONSTRAINT_LOAD)).unwrap_err();
    assert!(error.to_string().contains("sg13g2_dlhq_1") && error.to_string().contains("enable is moved by 2 inputs"), "{error}");

    // Nor has one whose data_in both inputs move
    let mut data = rig.description.clone();
    data.latch.as_mut().unwrap().data_in = Some("(D & !GATE) | (!D & GATE)".to_string());
    let error = clocked_history(&data, &stimulus(&rig, "setup_falling", true), HISTORY_GAP, vector_time(CONSTRAINT_LOAD)).unwrap_err();
    assert!(error.to_string().contains("data_in is moved by 2 inputs"), "{error}");
}
