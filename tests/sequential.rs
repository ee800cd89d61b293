// ---------------------------------------------------------------------------
// sequential.rs    flip-flop and latch descriptions and testbenches
// ---------------------------------------------------------------------------

use btikit::cells::{CellDescription, SideState};
use btikit::char::sequential::{SEQUENTIAL_RESULTS, sequential_values, timing};
use btikit::char::sweep::{Kind, Sweep};
use btikit::char::{Edge, Thresholds};
use btikit::kit::{Kit, corner};
use btikit::runner::parse_log;
use btikit::storage::{State, StorageKind, Stimulus, related_edges, stimulus};
mod common;

use common::{Rig, bench_of, kit_cell, kit_header, rig};
use std::collections::BTreeMap;
use std::path::Path;

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
    pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
}

fn state(pairs: &[(&str, u8)]) -> SideState {
    pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
}

fn close(value: f64, expected: f64, share: f64) -> bool {
    (value - expected).abs() <= share * expected.abs()
}

const LATCH: &str = r#"
name = "case_latch"
[latch]
variables = ["IQ", "IQN"]
enable    = "G"
data_in   = "D"
[[pin]]
name = "D"
direction = "input"
[[pin]]
name = "G"
direction = "input"
[[pin]]
name = "Q"
direction = "output"
function = "IQ"
[[arc]]
pin = "Q"
related_pin = "G"
timing_type = "rising_edge"
timing_sense = "non_unate"
side_states = [{ D = 1 }, { D = 0 }]
[[arc]]
pin = "Q"
related_pin = "D"
timing_type = "combinational"
timing_sense = "positive_unate"
side_states = [{ G = 1 }]
"#;

const FLOP: &str = r#"
name = "case_flop"
[ff]
variables  = ["IQ", "IQN"]
clocked_on = "C"
next_state = "D"
clear      = "!R"
[[pin]]
name = "C"
direction = "input"
[[pin]]
name = "D"
direction = "input"
[[pin]]
name = "R"
direction = "input"
[[pin]]
name = "Q"
direction = "output"
function = "IQ"
[[pin]]
name = "QN"
direction = "output"
function = "IQN"
[[arc]]
pin = "Q"
related_pin = "C"
timing_type = "rising_edge"
timing_sense = "non_unate"
side_states = [{ D = 1, R = 1 }, { D = 0, R = 1 }]
[[arc]]
pin = "Q"
related_pin = "R"
timing_type = "clear"
timing_sense = "positive_unate"
side_states = [{ C = 0, D = 1 }]
[[arc]]
pin = "QN"
related_pin = "R"
timing_type = "preset"
timing_sense = "negative_unate"
side_states = [{ C = 1, D = 0 }]
"#;

// ---------------------------------------------------------------------------
// Descriptions and state
// ---------------------------------------------------------------------------

#[test]
fn kit_sequential_cells_are_described() {
    for cell in ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"] {
        let description = kit_cell(cell);
        assert!(description.is_sequential(), "{cell}");
        for pin in description.inputs() {
            assert!(pin.capacitance_state.is_some(), "{cell} pin {} has no capacitance state", pin.name);
        }
    }
    assert_eq!(kit_cell("sg13g2_dfrbp_1").arcs.len(), 4);
    assert_eq!(kit_cell("sg13g2_sdfbbp_1").arcs.len(), 6);
    assert_eq!(kit_cell("sg13g2_dlhq_1").storage().unwrap().1, StorageKind::Latch);
    assert!(CellDescription::parse(LATCH).is_ok());
    assert!(CellDescription::parse(FLOP).is_ok());
}

#[test]
fn sequential_description_faults_fail() {
    let faults = [
        ("ff without clocked_on", FLOP.replace("clocked_on = \"C\"\n", "")),
        ("ff with enable", FLOP.replace("clear      = \"!R\"", "clear = \"!R\"\nenable = \"C\"")),
        ("both groups", FLOP.replace("clear      = \"!R\"\n", "clear      = \"!R\"\n[latch]\nvariables = [\"L\", \"LN\"]\nenable = \"C\"\ndata_in = \"D\"\n")),
        ("state variable named as a pin", FLOP.replace("[\"IQ\", \"IQN\"]", "[\"Q\", \"IQN\"]")),
        ("clear_preset_var without both", FLOP.replace("clear      = \"!R\"", "clear = \"!R\"\nclear_preset_var1 = \"L\"")),
        ("clear arc that rises", FLOP.replace("timing_type = \"preset\"", "timing_type = \"clear\"")),
        ("clear arc with the wrong sense", FLOP.replacen("timing_sense = \"positive_unate\"", "timing_sense = \"negative_unate\"", 1)),
        ("edge arc with one output edge", FLOP.replace("side_states = [{ D = 1, R = 1 }, { D = 0, R = 1 }]", "side_states = [{ D = 1, R = 1 }]")),
        ("clock arc held in reset", FLOP.replace("{ D = 0, R = 1 }]", "{ D = 0, R = 0 }]")),
        ("edge arc called unate", FLOP.replacen("timing_sense = \"non_unate\"", "timing_sense = \"positive_unate\"", 1)),
        ("falling clock arc", FLOP.replace("\"rising_edge\"", "\"falling_edge\"")),
        ("open side input", FLOP.replace("side_states = [{ C = 0, D = 1 }]", "side_states = [{ C = 0 }]")),
        ("unknown timing type", FLOP.replace("\"rising_edge\"", "\"setup_rising\"")),
        ("latch D arc while opaque", LATCH.replace("side_states = [{ G = 1 }]", "side_states = [{ G = 0 }]")),
        ("latch without data_in", LATCH.replace("data_in   = \"D\"\n", "")),
        ("function of an unknown variable", LATCH.replace("function = \"IQ\"", "function = \"IQX\"")),
        ("capacitance state leaving an input open", LATCH.replace("name = \"D\"\ndirection = \"input\"", "name = \"D\"\ndirection = \"input\"\ncapacitance_state = {}")),
        ("capacitance state naming its own pin", LATCH.replace("name = \"D\"\ndirection = \"input\"", "name = \"D\"\ndirection = \"input\"\ncapacitance_state = { D = 1, G = 0 }")),
    ];
    let both = FLOP.replace("clear      = \"!R\"", "clear = \"!R\"\npreset = \"!C\"");
    let sdf = std::fs::read_to_string("cells/sg13g2_sdfbbp_1.toml").unwrap();
    let more = [
        ("clear and preset without clear_preset_var", both.clone()),
        ("clear_preset_var other than L or H", both.replace("preset = \"!C\"", "preset = \"!C\"\nclear_preset_var1 = \"X\"\nclear_preset_var2 = \"L\"")),
        ("garbled next_state", FLOP.replace("next_state = \"D\"", "next_state = \"(D\"")),
        ("next_state of an unknown pin", FLOP.replace("next_state = \"D\"", "next_state = \"E\"")),
        ("reset arc with set asserted", sdf.replacen("{ CLK = 0, D = 1, SCD = 0, SCE = 0, SET_B = 1 }", "{ CLK = 0, D = 1, SCD = 0, SCE = 0, SET_B = 0 }", 1)),
    ];
    for (what, text) in faults.into_iter().chain(more) {
        assert!(CellDescription::parse(&text).is_err(), "{what} was taken");
    }
    assert!(CellDescription::parse(&sdf).is_ok());
    assert!(CellDescription::parse(&LATCH.replace("name = \"D\"\ndirection = \"input\"", "name = \"D\"\ndirection = \"input\"\ncapacitance_state = { G = 0 }"))
        .is_ok());
}

// A rising clock loads next_state; clear wins over the clock; with both clear
// and preset asserted the group's clear_preset_var values hold.
#[test]
fn storage_steps_follow_the_group() {
    let flop = CellDescription::parse(FLOP).unwrap();
    let (ff, kind) = flop.storage().unwrap();
    let low = State { q: false, qn: true };
    let high = State { q: true, qn: false };
    let before = levels(&[("C", false), ("D", true), ("R", true)]);
    let after = levels(&[("C", true), ("D", true), ("R", true)]);
    assert_eq!(ff.step(kind, &before, &after, low).unwrap(), high);
    assert_eq!(ff.step(kind, &after, &before, high).unwrap(), high);
    let reset = levels(&[("C", true), ("D", true), ("R", false)]);
    assert_eq!(ff.step(kind, &before, &reset, high).unwrap(), low);
    assert_eq!(ff.settled(kind, &reset).unwrap(), Some(low));
    assert_eq!(ff.settled(kind, &before).unwrap(), None);

    let sdf = kit_cell("sg13g2_sdfbbp_1");
    let (group, kind) = sdf.storage().unwrap();
    let both = levels(&[("CLK", false), ("D", false), ("RESET_B", false), ("SCD", false), ("SCE", false), ("SET_B", false)]);
    assert_eq!(group.settled(kind, &both).unwrap(), Some(State { q: true, qn: false }));
    let scan = |d: bool, scd: bool, sce: bool| {
        let before = levels(&[("CLK", false), ("D", d), ("RESET_B", true), ("SCD", scd), ("SCE", sce), ("SET_B", true)]);
        let mut after = before.clone();
        after.insert("CLK".to_string(), true);
        group.step(kind, &before, &after, State { q: !d, qn: d }).unwrap().q
    };
    assert!(scan(true, false, false) && !scan(false, true, false));
    assert!(scan(false, true, true) && !scan(true, false, true));

    let latch = CellDescription::parse(LATCH).unwrap();
    let (group, kind) = latch.storage().unwrap();
    assert_eq!(group.settled(kind, &levels(&[("D", true), ("G", true)])).unwrap(), Some(high));
    assert_eq!(group.settled(kind, &levels(&[("D", true), ("G", false)])).unwrap(), None);
}

// The stimulus starts where DC fixes the state, changes one input a vector,
// and leaves the output at the opposite rail of the timed edge.
#[test]
fn stimulus_reaches_the_state_before_the_edge() {
    let flop = CellDescription::parse(FLOP).unwrap();
    let arc = &flop.arcs[0];
    let falling = stimulus(&flop, arc, &state(&[("D", 0), ("R", 1)]), true).unwrap();
    assert!(falling.output_before && !falling.output_after);
    let first = &falling.vectors[0];
    assert!(!first["R"], "the DC start must hold the flop in reset: {first:?}");
    for pair in falling.vectors.windows(2) {
        let changed = pair[0].iter().filter(|(name, level)| pair[1][*name] != **level).count();
        assert_eq!(changed, 1, "{:?}", falling.vectors);
    }
    assert_eq!(falling.vectors.last().unwrap(), &levels(&[("C", false), ("D", false), ("R", true)]));

    let rising = stimulus(&flop, arc, &state(&[("D", 1), ("R", 1)]), true).unwrap();
    assert_eq!(rising.vectors.len(), 2, "{:?}", rising.vectors);
    assert!(!rising.output_before && rising.output_after);

    // Clear is timed on the falling edge of R, preset on Q_N from the same edge
    assert_eq!(related_edges(&flop, &flop.arcs[1], &flop.arcs[1].side_states[0]).unwrap(), vec![false]);
    assert_eq!(related_edges(&flop, &flop.arcs[0], &flop.arcs[0].side_states[0]).unwrap(), vec![true]);
    let latch = CellDescription::parse(LATCH).unwrap();
    assert_eq!(related_edges(&latch, &latch.arcs[1], &latch.arcs[1].side_states[0]).unwrap(), vec![true, false]);

    // Releasing the reset of a transparent sg13g2_dllrq_1 with D high is its preset arc
    let dllrq = kit_cell("sg13g2_dllrq_1");
    let release = dllrq.arcs.iter().find(|arc| arc.timing_type == "preset").unwrap();
    assert_eq!(related_edges(&dllrq, release, &release.side_states[0]).unwrap(), vec![true]);
    let closed = state(&[("D", 1), ("GATE_N", 1)]);
    assert!(related_edges(&dllrq, release, &closed).is_err());

    // A clock held in reset never switches the output
    assert!(stimulus(&flop, arc, &state(&[("D", 1), ("R", 0)]), true).is_err());
    assert!(stimulus(&flop, arc, &state(&[("D", 1)]), true).is_err());
}

// ---------------------------------------------------------------------------
// Result checks
// ---------------------------------------------------------------------------

fn sequential_log(before: f64, after: f64) -> String {
    format!("before = {before}\ndelay = 1.5e-10\nslew = 3e-11\nafter = {after}\n")
}

// Output falling from 1.2 V: it must start within 12 mV of 1.2 V and end
// within 12 mV of 0 V, and is refused just past either limit.
#[test]
fn known_state_and_settling_are_checked() {
    let flop = CellDescription::parse(FLOP).unwrap();
    let stimulus = stimulus(&flop, &flop.arcs[0], &state(&[("D", 0), ("R", 1)]), true).unwrap();
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let names: Vec<String> = SEQUENTIAL_RESULTS.iter().map(|name| name.to_string()).collect();
    let values = |before: f64, after: f64| {
        let results = parse_log(&sequential_log(before, after), &names).unwrap();
        sequential_values(&results, &stimulus, &thresholds, 1.2, &[1e-15])
    };
    let good = values(1.1881, 0.0119).unwrap();
    assert_eq!(good[0].delay, 1.5e-10);
    assert_eq!(good[0].slew, 3e-11);
    let message = format!("{:#}", values(1.1879, 0.0).unwrap_err());
    assert!(message.contains("known state"), "{message}");
    assert!(values(1.2, 0.0121).is_err());
    assert!(values(0.0, 1.2).is_err());

    // A missing result line, a slew that is not positive and a delay that is
    // not a number fail
    let short = parse_log("before = 1.2\ndelay = 1e-10\nslew = 3e-11\n", &names[..3]).unwrap();
    assert!(sequential_values(&short, &stimulus, &thresholds, 1.2, &[1e-15]).is_err());
    for log in ["before = 1.2\ndelay = 1e-10\nslew = 0\nafter = 0\n", "before = 1.2\ndelay = nan\nslew = 3e-11\nafter = 0\n"] {
        let results = parse_log(log, &names);
        assert!(results.is_err() || sequential_values(&results.unwrap(), &stimulus, &thresholds, 1.2, &[1e-15]).is_err(), "{log}");
    }
}

// Loads run largest first (3, 2, 1 fF, printing 30, 20 and 10 ps) and come
// back in the order given.
#[test]
fn sequential_loads_return_in_order() {
    let flop = CellDescription::parse(FLOP).unwrap();
    let stimulus = stimulus(&flop, &flop.arcs[0], &state(&[("D", 0), ("R", 1)]), true).unwrap();
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let names: Vec<String> = SEQUENTIAL_RESULTS.iter().map(|name| name.to_string()).collect();
    let mut log = String::new();
    for delay in [30e-12, 20e-12, 10e-12] {
        log.push_str(&format!("before = 1.2\ndelay = {delay}\nslew = 3e-11\nafter = 0\n"));
    }
    let results = parse_log(&log, &names).unwrap();
    let values = sequential_values(&results, &stimulus, &thresholds, 1.2, &[1e-15, 3e-15, 2e-15]).unwrap();
    let delays: Vec<f64> = values.iter().map(|value| value.delay).collect();
    assert_eq!(delays, vec![10e-12, 30e-12, 20e-12]);
    assert!(sequential_values(&results, &stimulus, &thresholds, 1.2, &[1e-15, 2e-15]).is_err());
}

// A sample entry CELL:PIN keeps the arcs from PIN, and the other inputs keep
// the side levels of their own arcs for capacitance. A cell given twice fails.
#[test]
fn pin_restricted_cells_keep_capacitance_states() {
    let kit = Kit::from_env().unwrap();
    let corner = corner("typ_1p20V_25C").unwrap();
    let benches = btikit::char::library::prepare(&kit, &corner, Path::new("cells"), &["sg13g2_nand2_1:A".to_string()]).unwrap();
    let cell = &benches[0].cell;
    assert!(cell.arcs.iter().all(|arc| arc.related_pin == "A"));
    assert_eq!(cell.pin("B").unwrap().capacitance_state, Some(state(&[("A", 1)])));
    let twice = ["sg13g2_dfrbp_1:CLK".to_string(), "sg13g2_dfrbp_1:RESET_B".to_string()];
    assert!(btikit::char::library::prepare(&kit, &corner, Path::new("cells"), &twice).is_err());
    assert!(btikit::char::library::prepare(&kit, &corner, Path::new("cells"), &["sg13g2_dfrbp_1:SET_B".to_string()]).is_err());
}

// The timed edge comes after every change of the stimulus, and the transient
// ends after the ramp has settled.
#[test]
fn timed_edge_follows_the_stimulus() {
    let flop = CellDescription::parse(FLOP).unwrap();
    let stimulus = stimulus(&flop, &flop.arcs[0], &state(&[("D", 0), ("R", 1)]), true).unwrap();
    let thresholds = Thresholds::from_header(&kit_header()).unwrap();
    let timing = timing(&stimulus, &thresholds, 100e-12, 10e-15);
    let changes = (stimulus.vectors.len() - 1) as f64;
    assert!(close(timing.timed, 100e-12 + changes * (0.4e-9 + 20e3 * 10e-15), 1e-12));
    assert!(timing.settled > timing.timed + 100e-12 / 0.6 && timing.stop > timing.settled);
}

// ---------------------------------------------------------------------------
// Simulation
// ---------------------------------------------------------------------------

fn run_stimulus(cell: &str, arc_number: usize, stimulus: &Stimulus, transition: f64, loads: &[f64]) -> anyhow::Result<Vec<btikit::char::deck::EdgeValues>> {
    let rig = rig(cell, 1);
    let arc = &rig.description.arcs[arc_number];
    let job = rig.bench.sequential_job("case", arc, stimulus, &rig.thresholds, transition, loads).unwrap();
    let results = rig.runner.run(&job)?;
    sequential_values(&results, stimulus, &rig.thresholds, rig.bench.vdd, loads)
}

// sg13g2_dlhq_1 D to Q with GATE low: D moves but Q never follows, so the
// run must fail rather than return a delay.
#[test]
fn latch_data_arc_needs_an_open_gate() {
    let description = kit_cell("sg13g2_dlhq_1");
    let number = description.arcs.iter().position(|arc| arc.related_pin == "D").unwrap();
    let open = stimulus(&description, &description.arcs[number], &state(&[("GATE", 1)]), true).unwrap();
    assert!(run_stimulus("sg13g2_dlhq_1", number, &open, 63.4e-12, &[10e-15]).is_ok());

    let mut closed = open.clone();
    for vector in &mut closed.vectors {
        vector.insert("GATE".to_string(), false);
    }
    assert!(run_stimulus("sg13g2_dlhq_1", number, &closed, 63.4e-12, &[10e-15]).is_err());
    assert!(stimulus(&description, &description.arcs[number], &state(&[("GATE", 0)]), true).is_err());
}

// sg13g2_dfrbp_1 CLK to Q falling, with the vectors that clock a one in
// removed: Q is still low at the timed edge and never falls, so the run must
// fail on its delay measurement instead of giving a value. The level check of
// known_state_and_settling_are_checked catches an output that does cross but
// started away from its rail.
#[test]
fn unreached_initial_state_fails() {
    let description = kit_cell("sg13g2_dfrbp_1");
    let full = stimulus(&description, &description.arcs[0], &state(&[("D", 0), ("RESET_B", 1)]), true).unwrap();
    assert!(full.output_before && full.vectors.len() > 2);
    assert!(run_stimulus("sg13g2_dfrbp_1", 0, &full, 63.4e-12, &[10e-15]).is_ok());

    let mut short = full.clone();
    short.vectors = vec![full.vectors[0].clone(), full.vectors[1].clone()];
    let mut last = full.vectors[1].clone();
    last.insert("D".to_string(), false);
    short.vectors.push(last);
    let message = format!("{:#}", run_stimulus("sg13g2_dfrbp_1", 0, &short, 63.4e-12, &[10e-15]).unwrap_err());
    assert!(message.contains("meas tran delay") || message.contains("known state"), "{message}");
}

// Two side states of sg13g2_dfrbp_1 RESET_B to Q whose delays and slews
// differ (the clock phases), listed in either order: the tables hold the
// greater delay and the greater slew both times.
#[test]
fn slower_side_state_is_written_in_either_order() {
    let rig = rig("sg13g2_dfrbp_1", 2);
    let (transition, load) = (63.4e-12, 20e-15);

    let mut written = Vec::new();
    let mut alone = Vec::new();
    let mut written_slews = Vec::new();
    let mut alone_slews = Vec::new();
    for states in [
        vec![state(&[("CLK", 0), ("D", 1)]), state(&[("CLK", 1), ("D", 1)])],
        vec![state(&[("CLK", 1), ("D", 1)]), state(&[("CLK", 0), ("D", 1)])],
        vec![state(&[("CLK", 0), ("D", 1)])],
        vec![state(&[("CLK", 1), ("D", 1)])],
    ] {
        let mut description = kit_cell("sg13g2_dfrbp_1");
        description.arcs.retain(|arc| arc.related_pin == "RESET_B" && arc.pin == "Q");
        description.arcs[0].side_states = states.clone();
        let bench = bench_of(&rig.netlist, &description);
        let mut sweep = Sweep::new(vec![bench], rig.thresholds.clone()).unwrap();
        sweep.measure(&rig.runner, &[transition], &[load]).unwrap();
        assert_eq!(sweep.arc_edges(0, 0), vec![Edge::Fall]);
        let delay = sweep.slowest_value(0, 0, Edge::Fall, Kind::Delay, transition, load).unwrap();
        let slew = sweep.slowest_value(0, 0, Edge::Fall, Kind::Slew, transition, load).unwrap();
        if states.len() == 2 {
            written.push(delay);
            written_slews.push(slew);
        } else {
            alone.push(delay);
            alone_slews.push(slew);
        }
    }
    assert!(!close(alone[0], alone[1], 0.002), "the two states should differ: {alone:?}");
    let slower = alone[0].max(alone[1]);
    assert_eq!(written, vec![slower, slower]);

    // The slew is the greater of the two as well, taken apart from the delay
    assert!(!close(alone_slews[0], alone_slews[1], 0.002), "the two slews should differ: {alone_slews:?}");
    let slower_slew = alone_slews[0].max(alone_slews[1]);
    assert_eq!(written_slews, vec![slower_slew, slower_slew]);
}

// Capacitance of sg13g2_dfrbp_1 D (CLK low, RESET_B high) from the charge
// bench against a second method: the small-signal capacitance of an AC run
// at 1 MHz, averaged over 121 DC levels of D from 0 V to VDD by the
// trapezoid rule, which is the same charge over the same swing. The input
// inverter's Miller gain peaks within a few tens of mV of its threshold, so
// eleven levels overstated the average by 19 %.
#[test]
fn data_capacitance_matches_small_signal_average() {
    let Rig { _folder, netlist, bench, thresholds, runner, .. } = rig("sg13g2_dfrbp_1", 2);

    let charge_job = bench.capacitance_job("charge", "D", &thresholds).unwrap();
    let charge = runner.run(&charge_job).unwrap();
    let (rise, fall) = btikit::char::deck::capacitance_values(&charge, bench.vdd).unwrap();

    let levels: Vec<f64> = (0..=120).map(|step| 0.01 * step as f64).collect();
    let mut deck = format!(
        "* sg13g2_dfrbp_1 D small-signal capacitance\n{}\n.include '{}'\nvvdd vdd 0 {{vdd}}\nvclk n_clk 0 0\n\
         vreset n_reset_b 0 {{vdd}}\nvd n_d 0 dc 0 ac 1\nx1 n_q n_q_n n_clk n_d n_reset_b vdd 0 sg13g2_dfrbp_1\n\
         cq n_q 0 10f\ncqn n_q_n 0 10f\n.control\nset num_threads=1\n",
        bench.header,
        netlist.display()
    );
    for (number, level) in levels.iter().enumerate() {
        deck.push_str(&format!(
            "alter vd dc = {level}\nac lin 1 1e6 1e6\nlet c{number} = -imag(i(vd)) / (2 * 3.141592653589793 * 1e6)\n\
             print c{number}\n"
        ));
    }
    deck.push_str(".endc\n.end\n");
    let names: Vec<String> = (0..levels.len()).map(|number| format!("c{number}")).collect();
    let name_refs: Vec<&str> = names.iter().map(String::as_str).collect();
    let results = runner.run(&btikit::runner::Job::new("small_signal", deck, &name_refs)).unwrap();
    let values: Vec<f64> = names.iter().map(|name| results.get(name).unwrap()).collect();
    let average = values.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).sum::<f64>() / (values.len() - 1) as f64;

    assert!(values.iter().all(|value| *value > 0.0), "{values:?}");
    println!("sg13g2_dfrbp_1 D: charge {rise:e} F rising, {fall:e} F falling, small signal {average:e} F");
    assert!(close(rise, average, 0.02) && close(fall, average, 0.02), "charge {rise:e} and {fall:e} F, small signal {average:e} F");
}

// The bench's maximum step against one four times finer on sg13g2_dfrbp_1:
// CLK to Q falling at 18.6 ps and 1 fF, CLK to Q_N falling at 2.5 ns and 1 fF
// (a slow clock with a fast output), CLK to Q_N rising at 18.6 ps and 50 fF
// (where the 10 ps cap holds), and RESET_B to Q at 2.5 ns and 300 fF
#[test]
fn sequential_step_is_converged() {
    let Rig { _folder, description, bench, thresholds, runner, .. } = rig("sg13g2_dfrbp_1", 2);
    let reset = description.arcs.iter().position(|arc| arc.related_pin == "RESET_B" && arc.pin == "Q").unwrap();

    let inverted = description.arcs.iter().position(|arc| arc.related_pin == "CLK" && arc.pin == "Q_N").unwrap();
    for (arc, side, transition, load) in [
        (0, state(&[("D", 0), ("RESET_B", 1)]), 18.6e-12, 1e-15),
        (inverted, state(&[("D", 1), ("RESET_B", 1)]), 2507.4e-12, 1e-15),
        (inverted, state(&[("D", 0), ("RESET_B", 1)]), 18.6e-12, 50e-15),
        (reset, state(&[("CLK", 0), ("D", 0)]), 2507.4e-12, 300e-15),
    ] {
        let arc = &description.arcs[arc];
        let rises = related_edges(&description, arc, &side).unwrap()[0];
        let stimulus = stimulus(&description, arc, &side, rises).unwrap();
        let job = bench.sequential_job("step", arc, &stimulus, &thresholds, transition, &[load]).unwrap();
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
        let results = runner.run_all(&[job, finer]).unwrap();
        for name in ["delay", "slew"] {
            let (coarse, fine) = (results[0].get(name).unwrap(), results[1].get(name).unwrap());
            assert!(close(coarse, fine, 0.01), "{} {name}: {coarse:e} against {fine:e}", arc.related_pin);
        }
    }
}
