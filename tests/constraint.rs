// ---------------------------------------------------------------------------
// constraint.rs    constraint testbench, pass rules and bisection
// ---------------------------------------------------------------------------

mod common;

use btikit::cells::{CellDescription, ConstraintDescription, SideState};
use btikit::char::constraint::{
    CONSTRAINT_STEP, ConstraintPoint, DELAY_FACTOR, KEPT_SHARE, Mode, PointResult, RESOLUTION, TRIAL_LIMIT, WIDER_COUNT, constraint_values, event_start,
    offset_values, search_values, wider_widths,
};
use btikit::char::deck::number;
use btikit::runner::parse_log;
use btikit::storage::{CheckKind, ConstraintStimulus, Launch, constraint_stimulus};
use common::{Rig, kit_cell, rig};

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

fn state(pairs: &[(&str, u8)]) -> SideState {
    pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
}

fn find<'a>(description: &'a CellDescription, timing_type: &str, pin: &str) -> &'a ConstraintDescription {
    description.constraints.iter().find(|c| c.timing_type == timing_type && c.pin == pin).unwrap()
}

fn point(constrained_ps: f64, related_ps: f64) -> ConstraintPoint {
    ConstraintPoint { constrained: constrained_ps * 1e-12, related: related_ps * 1e-12, seed: None }
}

fn bisect(rig: &Rig, stimulus: &ConstraintStimulus, points: &[ConstraintPoint]) -> Vec<PointResult> {
    let job = rig.bench.constraint_job("bisection", stimulus, &rig.thresholds, points, &Mode::Bisection).unwrap();
    values_of(&rig.runner.run(&job).unwrap(), points.len(), stimulus)
}

// Search results, a pulse width's with its wider pulses
fn values_of(results: &btikit::runner::Results, count: usize, stimulus: &ConstraintStimulus) -> Vec<PointResult> {
    search_values(results, count, RESOLUTION, stimulus.kind == CheckKind::PulseWidth).unwrap()
}

// One transient dumped by wrdata: time, judged level y, constrained and
// related input
struct Wave {
    time: Vec<f64>,
    y: Vec<f64>,
    constrained: Vec<f64>,
    related: Vec<f64>,
}

fn wave(text: &str) -> Wave {
    let mut out = Wave { time: Vec::new(), y: Vec::new(), constrained: Vec::new(), related: Vec::new() };
    for line in text.lines().filter(|line| !line.trim().is_empty()) {
        let columns: Vec<f64> = line.split_whitespace().map(|word| word.parse().unwrap()).collect();
        assert_eq!(columns.len(), 6, "wrdata line '{line}'");
        out.time.push(columns[0]);
        out.y.push(columns[1]);
        out.constrained.push(columns[3]);
        out.related.push(columns[5]);
    }
    out
}

// Times at which a trace crosses a level in the given direction, by linear
// interpolation between samples
fn crossings(time: &[f64], trace: &[f64], level: f64, rising: bool) -> Vec<f64> {
    let mut out = Vec::new();
    for k in 1..time.len() {
        let (a, b) = (trace[k - 1] - level, trace[k] - level);
        let crossed = if rising { a < 0.0 && b >= 0.0 } else { a > 0.0 && b <= 0.0 };
        if crossed {
            out.push(time[k - 1] + (time[k] - time[k - 1]) * a / (a - b));
        }
    }
    out
}

// The pass rule, judged here from the waveform apart from the control loop.
// A switching rule needs y past 50 % from 1.10 reference delays after the
// launching input's 50 % crossing to the end, and within 10 % of its rail
// from two reference 50-to-90 % times after that; a keeping rule needs y
// within 10 % of its rail from the start of the events to the end.
struct Verdict {
    pass: bool,
    delay: Option<f64>,
    ended_high: bool,
}

// Reference delay and its 50-to-90 % time
#[derive(Clone, Copy, Debug)]
struct Reference {
    delay: f64,
    rise: f64,
}

fn launch_time(wave: &Wave, stimulus: &ConstraintStimulus, vdd: f64, start: f64) -> f64 {
    let after = |times: Vec<f64>| times.into_iter().filter(|&t| t >= start).collect::<Vec<f64>>();
    match stimulus.launch.unwrap() {
        Launch::Related => after(crossings(&wave.time, &wave.related, 0.5 * vdd, stimulus.related_rises))[0],
        Launch::Constrained => after(crossings(&wave.time, &wave.constrained, 0.5 * vdd, stimulus.constrained_rises))[0],
        Launch::PulseEnd => after(crossings(&wave.time, &wave.constrained, 0.5 * vdd, !stimulus.constrained_rises))[0],
    }
}

fn level_at(wave: &Wave, time: f64) -> f64 {
    let k = wave.time.iter().position(|&t| t >= time).unwrap();
    if k == 0 {
        return wave.y[0];
    }
    let share = (time - wave.time[k - 1]) / (wave.time[k] - wave.time[k - 1]);
    wave.y[k - 1] + share * (wave.y[k] - wave.y[k - 1])
}

fn all_from(wave: &Wave, time: f64, level: f64) -> bool {
    level_at(wave, time) >= level && wave.time.iter().zip(&wave.y).filter(|(t, _)| **t >= time).all(|(_, y)| *y >= level)
}

fn reference_of(wave: &Wave, stimulus: &ConstraintStimulus, vdd: f64) -> Reference {
    let start = event_start(stimulus);
    let cross = *crossings(&wave.time, &wave.y, 0.5, true).last().unwrap();
    let settled = crossings(&wave.time, &wave.y, 1.0 - KEPT_SHARE, true).into_iter().find(|&t| t > cross).unwrap();
    Reference { delay: cross - launch_time(wave, stimulus, vdd, start), rise: settled - cross }
}

fn judge(wave: &Wave, stimulus: &ConstraintStimulus, vdd: f64, reference: Option<Reference>) -> Verdict {
    let start = event_start(stimulus);
    let high = 1.0 - KEPT_SHARE;
    let Some(reference) = reference else {
        return Verdict { pass: all_from(wave, start, high), delay: None, ended_high: *wave.y.last().unwrap() >= high };
    };
    let launch = launch_time(wave, stimulus, vdd, start);
    let deadline = launch + DELAY_FACTOR * reference.delay;
    let delay = crossings(&wave.time, &wave.y, 0.5, true).last().map(|cross| cross - launch);
    let pass = all_from(wave, deadline, 0.5) && all_from(wave, deadline + 2.0 * reference.rise, high);
    if std::env::var("DEBUG_WAVE").is_ok() {
        let keep = deadline + 2.0 * reference.rise;
        let low = wave.time.iter().zip(&wave.y).filter(|(t, _)| **t >= keep).map(|(t, y)| (*y, *t)).fold((f64::MAX, 0.0), |a, b| if b.0 < a.0 { b } else { a });
        println!("launch {launch:e} deadline {deadline:e} at {} keep {keep:e} at {} lowest {low:?} end {:e}", level_at(wave, deadline), level_at(wave, keep), wave.time.last().unwrap());
    }
    Verdict { pass, delay, ended_high: *wave.y.last().unwrap() >= high }
}

// ---------------------------------------------------------------------------
// Pass rules, one case per flip-flop row
// ---------------------------------------------------------------------------

// Each row of the pass-rule table on sg13g2_dfrbp_1 at 63.4 ps on both pins:
// transients 1 ps past the failing end of the last bracket and 1 ps inside
// the written value are run again with their waveforms, and the rule judged
// from them must fail and pass as the control loop says.
const MARGIN: f64 = 1e-12;

// Offset between the two edges' 50 % crossings in a dumped transient, signed
// as the check sweeps it
fn placed_offset(wave: &Wave, stimulus: &ConstraintStimulus, vdd: f64) -> f64 {
    let start = event_start(stimulus);
    let first = |trace: &[f64], rising: bool| crossings(&wave.time, trace, 0.5 * vdd, rising).into_iter().find(|&t| t >= start).unwrap();
    let constrained = first(&wave.constrained, stimulus.constrained_rises);
    if stimulus.kind == CheckKind::PulseWidth {
        let end = crossings(&wave.time, &wave.constrained, 0.5 * vdd, !stimulus.constrained_rises).into_iter().find(|&t| t > constrained).unwrap();
        return end - constrained;
    }
    let related = first(&wave.related, stimulus.related_rises);
    if stimulus.kind.constrained_first() { related - constrained } else { constrained - related }
}

fn row_case(cell: &str, timing_type: &str, pin: &str, side: &[(&str, u8)], rises: bool) -> (Vec<Verdict>, f64) {
    let rig = rig(cell, 1);
    let constraint = find(&rig.description, timing_type, pin);
    let stimulus = constraint_stimulus(&rig.description, constraint, &state(side), rises).unwrap().unwrap();
    let at = point(63.4, 63.4);
    let result = &bisect(&rig, &stimulus, &[at])[0];
    let value = result.value.clone().unwrap();
    let low = result.trials.iter().filter(|(offset, pass)| !pass && *offset < value).map(|(offset, _)| *offset).fold(f64::MIN, f64::max);
    assert!(value - low <= RESOLUTION * 1.001);

    let offsets = [low - MARGIN, value + MARGIN];
    let mode = Mode::Offsets { offsets: offsets.to_vec(), dump: Some("wave".to_string()) };
    let job = rig.bench.constraint_job("offsets", &stimulus, &rig.thresholds, &[at], &mode).unwrap();
    let results = rig.runner.run(&job).unwrap();
    let vdd = rig.bench.vdd;
    let reference = stimulus.launch.map(|_| reference_of(&wave(results.file("wave_1_0.txt").unwrap()), &stimulus, vdd));
    let flags = offset_values(&results).unwrap();
    assert_eq!(flags.value, Ok(0.0), "the output did not start from its known level");
    assert_eq!(flags.trials.iter().map(|(_, pass)| *pass).collect::<Vec<_>>(), vec![false, true], "the control loop disagrees with its own bisection");
    let mut verdicts = Vec::new();
    for (tag, (offset, expected)) in offsets.iter().zip([false, true]).enumerate() {
        let wave = wave(results.file(&format!("wave_1_{}.txt", tag + 1)).unwrap());
        let placed = placed_offset(&wave, &stimulus, vdd);
        assert!((placed - offset).abs() <= 0.02e-12, "{timing_type} {pin}: edges placed {placed:e} apart for an offset of {offset:e}");
        let verdict = judge(&wave, &stimulus, vdd, reference);
        assert_eq!(verdict.pass, expected, "{timing_type} {pin}: the waveform rule gives {} (delay {:?}, reference {reference:?})", verdict.pass, verdict.delay);
        verdicts.push(verdict);
    }
    println!("{cell} {timing_type} {pin}: {:.3} ps, delays {:?}, reference {reference:?}", value * 1e12, verdicts.iter().map(|v| v.delay).collect::<Vec<_>>());
    (verdicts, value)
}

#[test]
fn setup_rule_passes_inside_and_fails_past() {
    row_case("sg13g2_dfrbp_1", "setup_rising", "D", &[("RESET_B", 1)], true);
}

// Past hold's failing end the output still reaches the captured value, late:
// only the clock-to-Q limit refuses it.
#[test]
fn hold_rule_passes_inside_and_fails_past() {
    let (verdicts, _) = row_case("sg13g2_dfrbp_1", "hold_rising", "D", &[("RESET_B", 1)], false);
    assert!(verdicts[0].ended_high && verdicts[0].delay.is_some(), "past the hold the output should still take the captured value");
}

#[test]
fn recovery_rule_passes_inside_and_fails_past() {
    row_case("sg13g2_dfrbp_1", "recovery_rising", "RESET_B", &[("D", 1)], true);
}

#[test]
fn removal_rule_passes_inside_and_fails_past() {
    row_case("sg13g2_dfrbp_1", "removal_rising", "RESET_B", &[("D", 1)], true);
}

#[test]
fn clock_pulse_rule_passes_inside_and_fails_past() {
    row_case("sg13g2_dfrbp_1", "min_pulse_width", "CLK", &[("D", 1), ("RESET_B", 1)], true);
    row_case("sg13g2_dfrbp_1", "min_pulse_width", "CLK", &[("D", 1), ("RESET_B", 1)], false);
}

// The scan flip-flop's own rows: SET_B against RESET_B both ways, SET_B
// recovery and the select pin storing a one
#[test]
fn scan_flip_flop_rows_pass_inside_and_fail_past() {
    let side = [("CLK", 0), ("D", 0), ("SCD", 0), ("SCE", 0)];
    row_case("sg13g2_sdfbbp_1", "non_seq_setup_rising", "SET_B", &side, true);
    row_case("sg13g2_sdfbbp_1", "non_seq_hold_rising", "SET_B", &side, true);
    row_case("sg13g2_sdfbbp_1", "recovery_rising", "SET_B", &[("D", 0), ("RESET_B", 1), ("SCD", 0), ("SCE", 0)], true);
    row_case("sg13g2_sdfbbp_1", "setup_rising", "SCE", &[("D", 0), ("RESET_B", 1), ("SCD", 1), ("SET_B", 1)], true);
}

#[test]
fn reset_pulse_rule_passes_inside_and_fails_past() {
    row_case("sg13g2_dfrbp_1", "min_pulse_width", "RESET_B", &[("CLK", 0), ("D", 0)], false);
}

// Removal keeps a level and gives no margin, so its search halves: the second
// point of a row, predicted from the first, ends within 11 trials, and every
// trial inside the bracket is its midpoint.
#[test]
fn removal_is_halved_within_eleven_trials() {
    let rig = rig("sg13g2_dfrbp_1", 1);
    let stimulus =
        constraint_stimulus(&rig.description, find(&rig.description, "removal_rising", "RESET_B"), &state(&[("D", 1)]), true).unwrap().unwrap();
    let results = bisect(&rig, &stimulus, &[point(63.4, 63.4), point(101.6, 63.4)]);
    for result in &results {
        assert!(result.value.is_ok(), "{:?}", result.value);
        assert!(result.margins.iter().all(Option::is_none), "a keep-level rule measured a margin");
    }
    let second = &results[1];
    assert!(second.trials.len() <= 11, "{} trials: {:?}", second.trials.len(), second.trials);
    let (mut low, mut high) = (f64::MIN, f64::MAX);
    for &(offset, pass) in &second.trials {
        if offset > low && offset < high && low > f64::MIN && high < f64::MAX {
            assert!((offset - (low + high) / 2.0).abs() < 0.01e-12, "{offset:e} is not the midpoint of {low:e} and {high:e}");
        }
        if pass {
            high = high.min(offset);
        } else {
            low = low.max(offset);
        }
    }
    println!("removal at 101.6 ps: {:.3} ps in {} trials", second.value.clone().unwrap() * 1e12, second.trials.len());
}

// ---------------------------------------------------------------------------
// Step
// ---------------------------------------------------------------------------

// A step four times finer moves no constraint by more than 0.5 ps. The full
// set is a fast and a slow point of each kind of check on sg13g2_dfrbp_1; CI
// runs three of them, among them the slow hold, which moved most.
type StepCase = (&'static str, &'static str, &'static [(&'static str, u8)], bool, (f64, f64));

const STEP_CASES: [StepCase; 12] = [
    ("setup_rising", "D", &[("RESET_B", 1)], true, (18.6, 18.6)),
    ("setup_rising", "D", &[("RESET_B", 1)], true, (1621.6, 735.9)),
    ("hold_rising", "D", &[("RESET_B", 1)], false, (18.6, 18.6)),
    ("hold_rising", "D", &[("RESET_B", 1)], false, (1621.6, 735.9)),
    ("recovery_rising", "RESET_B", &[("D", 1)], true, (18.6, 18.6)),
    ("recovery_rising", "RESET_B", &[("D", 1)], true, (1621.6, 735.9)),
    ("removal_rising", "RESET_B", &[("D", 1)], true, (18.6, 18.6)),
    ("removal_rising", "RESET_B", &[("D", 1)], true, (1621.6, 735.9)),
    ("min_pulse_width", "CLK", &[("D", 1), ("RESET_B", 1)], true, (18.6, 18.6)),
    ("min_pulse_width", "CLK", &[("D", 1), ("RESET_B", 1)], true, (1621.6, 735.9)),
    ("min_pulse_width", "RESET_B", &[("CLK", 0), ("D", 0)], false, (18.6, 18.6)),
    ("min_pulse_width", "RESET_B", &[("CLK", 0), ("D", 0)], false, (1621.6, 735.9)),
];

fn step_cases(chosen: &[usize]) {
    let rig = rig("sg13g2_dfrbp_1", btikit::runner::default_workers());
    let mut jobs = Vec::new();
    let mut labels = Vec::new();
    let mut stimuli = Vec::new();
    for &k in chosen {
        let (timing_type, pin, side, rises, (constrained, related)) = STEP_CASES[k];
        let stimulus = constraint_stimulus(&rig.description, find(&rig.description, timing_type, pin), &state(side), rises).unwrap().unwrap();
        stimuli.push(stimulus.clone());
        let at = point(constrained, related);
        let job = rig.bench.constraint_job(&format!("step_{k}"), &stimulus, &rig.thresholds, &[at], &Mode::Bisection).unwrap();
        let mut finer = job.clone();
        finer.name.push_str("_finer");
        finer.deck = job.deck.replace(&format!("tran {} ", number(CONSTRAINT_STEP)), &format!("tran {} ", number(CONSTRAINT_STEP / 4.0)));
        assert_ne!(finer.deck, job.deck);
        jobs.push(job);
        jobs.push(finer);
        labels.push(format!("{timing_type} {pin} at {constrained:.1} ps, {related:.1} ps"));
    }
    let results = rig.runner.run_all(&jobs).unwrap();
    let mut worst: f64 = 0.0;
    for (k, label) in labels.iter().enumerate() {
        let coarse = values_of(&results[2 * k], 1, &stimuli[k])[0].value.clone().unwrap();
        let fine = values_of(&results[2 * k + 1], 1, &stimuli[k])[0].value.clone().unwrap();
        println!("{label}: {:.3} ps, {:.3} ps with the finer step", coarse * 1e12, fine * 1e12);
        worst = worst.max((coarse - fine).abs());
    }
    assert!(worst <= 0.5e-12, "a step four times finer moved a constraint by {:.3} ps", worst * 1e12);
}

#[test]
fn constraint_step_is_converged() {
    step_cases(&[0, 3, 10]);
}

#[test]
#[ignore]
fn constraint_step_is_converged_at_every_kind() {
    step_cases(&(0..STEP_CASES.len()).collect::<Vec<usize>>());
}

// ---------------------------------------------------------------------------
// Bracket
// ---------------------------------------------------------------------------

// The whole bracket of sg13g2_dfrbp_1 setup with one end moved, so that both
// ends pass or both fail: the point fails with its reason and gives no value.
fn moved_bracket(from: &str, to: &str) -> PointResult {
    let rig = rig("sg13g2_dfrbp_1", 1);
    let stimulus = constraint_stimulus(&rig.description, find(&rig.description, "setup_rising", "D"), &state(&[("RESET_B", 1)]), true).unwrap().unwrap();
    let mut job = rig.bench.constraint_job("moved", &stimulus, &rig.thresholds, &[point(63.4, 63.4)], &Mode::Bisection).unwrap();
    assert!(job.deck.contains(from));
    job.deck = job.deck.replace(from, to);
    constraint_values(&rig.runner.run(&job).unwrap(), 1).unwrap().remove(0)
}

#[test]
fn bracket_whose_ends_both_pass_fails_the_point() {
    let result = moved_bracket("set lo = -2.000000e-9", "set lo = 1.500000e-10");
    assert_eq!(result.value, Err("both ends of the bracket pass".to_string()));
    assert_eq!(result.trials.len(), 2);
}

#[test]
fn bracket_whose_ends_both_fail_fails_the_point() {
    let result = moved_bracket("set hi = 2.000000e-9", "set hi = 1.000000e-10");
    assert_eq!(result.value, Err("both ends of the bracket fail".to_string()));
}

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

fn expected() -> Vec<String> {
    ["c_point", "c_status", "c_low", "c_high", "c_reference", "c_trial", "c_offset", "c_pass", "c_margin", "c_margined"]
        .iter()
        .map(|s| s.to_string())
        .collect()
}

fn log(status: &str, low: &str, high: &str, trials: &[(&str, &str)]) -> String {
    let mut text = String::from("c_reference = 2.0E-10\n");
    for (offset, pass) in trials {
        let margin = if *pass == "1" { "1.5E-12" } else { "-2.5E-12" };
        text.push_str(&format!("c_trial = 1\nc_offset = {offset}\nc_pass = {pass}\nc_margin = {margin}\nc_margined = 1\n"));
    }
    text.push_str(&format!("c_point = 1\nc_status = {status}\nc_low = {low}\nc_high = {high}\n"));
    text
}

fn read(text: &str) -> anyhow::Result<Vec<PointResult>> {
    constraint_values(&parse_log(text, &expected())?, 1)
}

#[test]
fn last_bracket_gives_the_passing_end() {
    let text = log("0", "1.2E-10", "1.2024E-10", &[("-2E-9", "0"), ("2E-9", "1"), ("1.2E-10", "0"), ("1.2024E-10", "1")]);
    assert_eq!(read(&text).unwrap()[0].value, Ok(1.2024e-10));
}

#[test]
fn bracket_wider_than_the_resolution_fails() {
    let text = log("0", "1.2E-10", "1.2026E-10", &[("1.2E-10", "0"), ("1.2026E-10", "1")]);
    assert!(read(&text).unwrap_err().to_string().contains("is not within"));
}

#[test]
fn bracket_end_that_was_not_tried_fails() {
    let text = log("0", "1.2E-10", "1.2024E-10", &[("1.2E-10", "0"), ("1.2024E-10", "0")]);
    assert!(read(&text).unwrap_err().to_string().contains("was not tried"));
}

#[test]
fn pass_flag_other_than_one_or_zero_fails() {
    let text = log("0", "1.2E-10", "1.2024E-10", &[("1.2E-10", "0"), ("1.2024E-10", "0.5")]);
    assert!(read(&text).unwrap_err().to_string().contains("neither 1 nor 0"));
}

#[test]
fn margins_are_read_with_their_trials() {
    let text = log("0", "1.2E-10", "1.2024E-10", &[("1.2E-10", "0"), ("1.2024E-10", "1")]).replacen("c_margined = 1", "c_margined = 0", 1);
    assert_eq!(read(&text).unwrap()[0].margins, vec![None, Some(1.5e-12)]);
}

#[test]
fn missing_margin_line_fails() {
    let text = log("0", "1.2E-10", "1.2024E-10", &[("1.2E-10", "0"), ("1.2024E-10", "1")]).replacen("c_margin = -2.5E-12\n", "", 1);
    assert!(read(&text).unwrap_err().to_string().contains("c_margin"));
}

#[test]
fn garbled_margin_line_fails() {
    let garbled = log("0", "1.2E-10", "1.2024E-10", &[("1.2E-10", "0"), ("1.2024E-10", "1")]).replacen("c_margin = -2.5E-12", "c_margin = -2.5E-1x", 1);
    assert!(read(&garbled).unwrap_err().to_string().contains("not a number"));
    let flag = log("0", "1.2E-10", "1.2024E-10", &[("1.2E-10", "0"), ("1.2024E-10", "1")]).replacen("c_margined = 1", "c_margined = 2", 1);
    assert!(read(&flag).unwrap_err().to_string().contains("margin flag"));
}

// Twenty trials are the limit; a log that shows more is refused.
#[test]
fn more_trials_than_the_limit_fail() {
    let offsets: Vec<String> = (0..=TRIAL_LIMIT).map(|k| format!("{:e}", 1.2e-10 + k as f64 * 1e-15)).collect();
    let mut trials: Vec<(&str, &str)> = offsets.iter().map(|offset| (offset.as_str(), "0")).collect();
    let last = trials.len() - 1;
    trials[last].1 = "1";
    let text = log("0", &offsets[last - 1], &offsets[last], &trials);
    assert!(read(&text).unwrap_err().to_string().contains("more than the limit"));
    trials.remove(0);
    assert!(read(&log("0", &offsets[last - 1], &offsets[last], &trials)).is_ok());
}

#[test]
fn missing_result_line_fails() {
    let text = log("0", "1.2E-10", "1.2024E-10", &[("1.2E-10", "0"), ("1.2024E-10", "1")]).replace("c_high = 1.2024E-10\n", "");
    assert!(read(&text).is_err());
}

#[test]
fn unknown_status_fails() {
    let text = log("8", "0", "0", &[("1.2E-10", "0")]);
    assert!(read(&text).unwrap_err().to_string().contains("point 1"));
    let restarts = log("7", "0", "0", &[("1.2E-10", "0")]);
    assert_eq!(read(&restarts).unwrap()[0].value, Err("a wider pulse still fails after two restarts, so the pass region is not one interval".to_string()));
}

#[test]
fn status_gives_its_reason() {
    let text = log("4", "0", "0", &[("1.2E-10", "0")]);
    assert_eq!(read(&text).unwrap()[0].value, Err("the output did not start from its known level".to_string()));
}

// ---------------------------------------------------------------------------
// Descriptions
// ---------------------------------------------------------------------------

fn with_constraint(extra: &str) -> anyhow::Result<CellDescription> {
    let text = std::fs::read_to_string("cells/sg13g2_dfrbp_1.toml").unwrap();
    let start = text.find("[[constraint]]").unwrap();
    CellDescription::parse(&format!("{}{extra}", &text[..start]))
}

#[test]
fn committed_flip_flop_constraints_are_accepted() {
    for cell in ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1"] {
        assert!(!kit_cell(cell).constraints.is_empty());
    }
}

#[test]
fn constraint_description_faults_are_refused() {
    for (extra, message) in [
        ("[[constraint]]\npin = \"D\"\nrelated_pin = \"D\"\ntiming_type = \"setup_rising\"\nside_states = [{ CLK = 0, RESET_B = 1 }]\n", "only min_pulse_width"),
        ("[[constraint]]\npin = \"CLK\"\nrelated_pin = \"D\"\ntiming_type = \"min_pulse_width\"\nside_states = [{ RESET_B = 1 }]\n", "only min_pulse_width"),
        ("[[constraint]]\npin = \"D\"\nrelated_pin = \"CLK\"\ntiming_type = \"setup_rising\"\nside_states = [{}]\n", "tie every other input"),
        ("[[constraint]]\npin = \"D\"\nrelated_pin = \"CLK\"\ntiming_type = \"setup_rising\"\nside_states = [{ RESET_B = 0 }]\n", "no edge of D"),
        ("[[constraint]]\npin = \"D\"\nrelated_pin = \"CLK\"\ntiming_type = \"setup_rising\"\nside_states = [{ RESET_B = 2 }]\n", "other than 0 or 1"),
        ("[[constraint]]\npin = \"D\"\nrelated_pin = \"CLK\"\ntiming_type = \"setup\"\nside_states = [{ RESET_B = 1 }]\n", "not characterised"),
        ("[[constraint]]\npin = \"D\"\nrelated_pin = \"CLK\"\ntiming_type = \"setup_rising\"\nside_states = [{ RESET_B = 1 }]\nedges = [\"both\"]\n", "only rise and fall"),
        ("[[constraint]]\npin = \"Q\"\nrelated_pin = \"CLK\"\ntiming_type = \"setup_rising\"\nside_states = [{ RESET_B = 1, D = 0 }]\n", "not an input"),
    ] {
        let error = format!("{:#}", with_constraint(extra).unwrap_err());
        assert!(error.contains(message), "'{error}' does not say '{message}'");
    }
}

// A removal with a data level that the clock does not change has no edge to
// judge: both orders leave Q at the reset level.
#[test]
fn removal_without_a_data_change_is_refused() {
    let extra = "[[constraint]]\npin = \"RESET_B\"\nrelated_pin = \"CLK\"\ntiming_type = \"removal_rising\"\nside_states = [{ D = 0 }]\n";
    assert!(format!("{:#}", with_constraint(extra).unwrap_err()).contains("no edge of RESET_B"));
}

// Check kinds, passing order, launch and the stimulus of each flip-flop row
#[test]
fn flip_flop_rows_have_their_order_and_launch() {
    let description = kit_cell("sg13g2_dfrbp_1");
    for (timing_type, pin, side, rises, before, pass, launch) in [
        ("setup_rising", "D", vec![("RESET_B", 1)], true, false, true, Some(Launch::Related)),
        ("hold_rising", "D", vec![("RESET_B", 1)], false, false, true, Some(Launch::Related)),
        ("recovery_rising", "RESET_B", vec![("D", 1)], true, false, true, Some(Launch::Related)),
        ("removal_rising", "RESET_B", vec![("D", 1)], true, false, false, None),
        ("min_pulse_width", "CLK", vec![("D", 1), ("RESET_B", 1)], true, false, true, Some(Launch::Constrained)),
        ("min_pulse_width", "CLK", vec![("D", 1), ("RESET_B", 1)], false, false, true, Some(Launch::PulseEnd)),
        ("min_pulse_width", "RESET_B", vec![("CLK", 0), ("D", 0)], false, true, false, Some(Launch::Constrained)),
    ] {
        let stimulus = constraint_stimulus(&description, find(&description, timing_type, pin), &state(&side), rises).unwrap().unwrap();
        assert_eq!((stimulus.output_before, stimulus.output_pass, stimulus.launch), (before, pass, launch), "{timing_type} {pin} {rises}");
        assert_eq!(stimulus.output, "Q");
    }
    let rising_reset_pulse = constraint_stimulus(&description, find(&description, "min_pulse_width", "RESET_B"), &state(&[("CLK", 0), ("D", 0)]), true).unwrap();
    assert!(rising_reset_pulse.is_none(), "a high pulse on RESET_B changes nothing");
}

// Check kinds, passing order, launch and the stimulus of each latch row: a
// latch's setup launches Q from D through the open gate, its hold and its
// removal keep a level, and its recovery launches Q from RESET_B.
#[test]
fn latch_rows_have_their_order_and_launch() {
    let dlhq = kit_cell("sg13g2_dlhq_1");
    let dllrq = kit_cell("sg13g2_dllrq_1");
    for (description, timing_type, pin, side, rises, before, pass, launch) in [
        (&dlhq, "setup_falling", "D", vec![], true, false, true, Some(Launch::Constrained)),
        (&dlhq, "setup_falling", "D", vec![], false, true, false, Some(Launch::Constrained)),
        (&dlhq, "hold_falling", "D", vec![], true, false, false, None),
        (&dlhq, "hold_falling", "D", vec![], false, true, true, None),
        (&dlhq, "min_pulse_width", "GATE", vec![("D", 1)], true, false, true, Some(Launch::Constrained)),
        (&dllrq, "setup_rising", "D", vec![("RESET_B", 1)], true, false, true, Some(Launch::Constrained)),
        (&dllrq, "hold_rising", "D", vec![("RESET_B", 1)], false, true, true, None),
        (&dllrq, "recovery_rising", "RESET_B", vec![("D", 1)], true, false, true, Some(Launch::Constrained)),
        (&dllrq, "removal_rising", "RESET_B", vec![("D", 1)], true, false, false, None),
        (&dllrq, "min_pulse_width", "GATE_N", vec![("D", 1), ("RESET_B", 1)], false, false, true, Some(Launch::Constrained)),
        (&dllrq, "min_pulse_width", "RESET_B", vec![("D", 0), ("GATE_N", 1)], false, true, false, Some(Launch::Constrained)),
    ] {
        let stimulus = constraint_stimulus(description, find(description, timing_type, pin), &state(&side), rises).unwrap().unwrap();
        assert_eq!((stimulus.output_before, stimulus.output_pass, stimulus.launch), (before, pass, launch), "{} {timing_type} {pin} {rises}", description.name);
        assert_eq!(stimulus.output, "Q");
    }
    // A low pulse on an open latch's gate and a high pulse on GATE_N change nothing
    assert!(constraint_stimulus(&dlhq, find(&dlhq, "min_pulse_width", "GATE"), &state(&[("D", 1)]), false).unwrap().is_none());
    assert!(constraint_stimulus(&dllrq, find(&dllrq, "min_pulse_width", "GATE_N"), &state(&[("D", 1), ("RESET_B", 1)]), true).unwrap().is_none());
}

// ---------------------------------------------------------------------------
// Pass rules, one case per latch row
// ---------------------------------------------------------------------------

// The latch rows on sg13g2_dlhq_1 and the reset rows on sg13g2_dllrq_1, as
// the flip-flop rows above
#[test]
fn latch_setup_rule_passes_inside_and_fails_past() {
    row_case("sg13g2_dlhq_1", "setup_falling", "D", &[], true);
    row_case("sg13g2_dlhq_1", "setup_falling", "D", &[], false);
}

#[test]
fn latch_hold_rule_passes_inside_and_fails_past() {
    row_case("sg13g2_dlhq_1", "hold_falling", "D", &[], true);
    row_case("sg13g2_dlhq_1", "hold_falling", "D", &[], false);
}

#[test]
fn latch_gate_pulse_rule_passes_inside_and_fails_past() {
    row_case("sg13g2_dlhq_1", "min_pulse_width", "GATE", &[("D", 1)], true);
}

// Recovery against GATE_N rising: the release passes only before the gate
// closes by enough for Q to rise within 1.10 reference delays.
#[test]
fn latch_recovery_rule_passes_inside_and_fails_past() {
    let (_, value) = row_case("sg13g2_dllrq_1", "recovery_rising", "RESET_B", &[("D", 1)], true);
    println!("sg13g2_dllrq_1 recovery_rising RESET_B at 63.4 ps, 63.4 ps: {:.3} ps", value * 1e12);
}

#[test]
fn latch_removal_rule_passes_inside_and_fails_past() {
    row_case("sg13g2_dllrq_1", "removal_rising", "RESET_B", &[("D", 1)], true);
}

// A setup deck whose gate never opens: GATE held low throughout, so Q never
// follows D and the reference transient fails the point with its reason.
#[test]
fn latch_setup_whose_gate_never_opens_fails_the_point() {
    let rig = rig("sg13g2_dlhq_1", 1);
    let stimulus = constraint_stimulus(&rig.description, find(&rig.description, "setup_falling", "D"), &state(&[]), true).unwrap().unwrap();
    let mut job = rig.bench.constraint_job("closed", &stimulus, &rig.thresholds, &[point(63.4, 63.4)], &Mode::Bisection).unwrap();
    let source = job.deck.lines().find(|line| line.starts_with("vn_gate ")).expect("the deck drives GATE from one source").to_string();
    job.deck = job.deck.replace(&source, "vn_gate n_gate 0 0");
    let result = constraint_values(&rig.runner.run(&job).unwrap(), 1).unwrap().remove(0);
    assert_eq!(result.value, Err("the reference transient does not switch and keep its level".to_string()));
}

// A session whose only point fails its reference prints no trial, and the
// point fails with its reason.
#[test]
fn point_without_trials_fails_with_its_reason() {
    let text = "c_reference = 0\nc_point = 1\nc_status = 5\nc_low = 0\nc_high = 0\n";
    let names: Vec<String> = ["c_point", "c_status", "c_low", "c_high", "c_reference"].iter().map(|s| s.to_string()).collect();
    let results = constraint_values(&parse_log(text, &names).unwrap(), 1).unwrap();
    assert_eq!(results[0].value, Err("the reference transient does not switch and keep its level".to_string()));
    assert!(results[0].trials.is_empty());
    let valued = text.replace("c_status = 5", "c_status = 0").replace("c_low = 0", "c_low = 1.2E-10").replace("c_high = 0", "c_high = 1.2024E-10");
    assert!(constraint_values(&parse_log(&valued, &names).unwrap(), 1).unwrap_err().to_string().contains("was not tried"));
}

// ---------------------------------------------------------------------------
// Wider pulses
// ---------------------------------------------------------------------------

// The RESET_B pulse of sg13g2_dllrq_1 at 2507.4 ps and tt_1p20V_125C passes
// from about 431.4 ps, fails from about 432.6 ps to 433.6 ps and passes again
// (design review, history amendment). The search must restart above the
// failing band and write its upper end, and fixed widths around the value
// must agree: 0.5 ps below it fails, it and every wider pulse pass.
#[test]
fn pulse_search_restarts_above_a_failing_band() {
    let rig = common::rig_at("sg13g2_dllrq_1", "tt_1p20V_125C", 2);
    let stimulus = constraint_stimulus(&rig.description, find(&rig.description, "min_pulse_width", "RESET_B"), &state(&[("D", 0), ("GATE_N", 1)]), false).unwrap().unwrap();
    let result = bisect(&rig, &stimulus, &[point(2507.4, 0.0)]).remove(0);
    let value = result.value.clone().unwrap_or_else(|reason| panic!("{reason}: {:?}", result.wider));
    println!("RESET_B pulse at 2507.4 ps: {:.3} ps after {} restarts, wider pulses {:?}", value * 1e12, result.restarts(), result.wider);
    assert!(result.restarts() >= 1, "no restart: {:?}", result.wider);
    assert!((433.0e-12..=434.5e-12).contains(&value), "{:.3} ps", value * 1e12);
    assert_eq!(result.wider.len() % WIDER_COUNT, 0);

    let mut offsets = vec![value - 0.5e-12, value];
    offsets.extend(wider_widths(value));
    let job = rig.bench.constraint_job("around", &stimulus, &rig.thresholds, &[point(2507.4, 0.0)], &Mode::Offsets { offsets: offsets.clone(), dump: None }).unwrap();
    let flags = offset_values(&rig.runner.run(&job).unwrap()).unwrap();
    let passes: Vec<bool> = flags.trials.iter().map(|(_, pass)| *pass).collect();
    assert_eq!(passes, vec![false, true, true, true, true, true, true, true], "{:?}", flags.trials);
}

// A second simulation of the written tables: each pulse-width table's value
// at its largest transition at tt_1p20V_125C is run again as fixed widths,
// the value itself and the wider pulses that the search tried; a table where
// one fails must stand on the pending list with its figures.
#[test]
fn written_pulse_widths_hold_for_wider_pulses() {
    use btikit::kit::{Kit, corner};
    let corner_name = "tt_1p20V_125C";
    let library = std::fs::read_to_string(format!("liberty/{corner_name}.lib")).unwrap();
    let pending = std::fs::read_to_string("signoff/pending").unwrap();
    let kit = Kit::from_env().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let runner = btikit::runner::Runner::new(&kit, folder.path().join("runs"), btikit::runner::default_workers().min(4));
    let mut jobs = Vec::new();
    let mut labels = Vec::new();
    for (cell, pin, side, rises) in [
        ("sg13g2_dfrbp_1", "CLK", vec![("D", 1), ("RESET_B", 1)], true),
        ("sg13g2_dfrbp_1", "RESET_B", vec![("CLK", 0), ("D", 0)], false),
        ("sg13g2_dlhq_1", "GATE", vec![("D", 1)], true),
        ("sg13g2_dllrq_1", "GATE_N", vec![("D", 1), ("RESET_B", 1)], false),
        ("sg13g2_dllrq_1", "RESET_B", vec![("D", 0), ("GATE_N", 1)], false),
    ] {
        let description = kit_cell(cell);
        let netlist = folder.path().join(format!("{cell}.sp"));
        std::fs::write(&netlist, btikit::cells::netlist_text(&kit, &corner(corner_name).unwrap(), cell, None).unwrap()).unwrap();
        let bench = btikit::char::deck::Bench::new(&kit, &corner(corner_name).unwrap(), &netlist, &description).unwrap();
        let stimulus = constraint_stimulus(&description, find(&description, "min_pulse_width", pin), &state(&side), rises).unwrap().unwrap();
        let table = common::liberty_table(&library, cell, pin, pin, "min_pulse_width", if rises { "rise_constraint" } else { "fall_constraint" }).unwrap();
        let (transition, written) = (*table.index_1.last().unwrap(), table.values.last().unwrap()[0]);
        let at = ConstraintPoint { constrained: transition, related: 0.0, seed: None };
        let offsets = std::iter::once(written).chain(wider_widths(written)).collect();
        jobs.push(bench.constraint_job(&format!("wider_{}", jobs.len()), &stimulus, &rig(cell, 1).thresholds, &[at], &Mode::Offsets { offsets, dump: None }).unwrap());
        labels.push((cell, format!("{pin} min_pulse_width at {corner_name}"), transition, written, side));
    }
    let mut misses = Vec::new();
    for (results, (cell, name, transition, written, side)) in runner.run_all(&jobs).unwrap().iter().zip(labels) {
        let flags = offset_values(results).unwrap();
        assert_eq!(flags.value, Ok(0.0), "{cell} {name}: the output did not start from its known level");
        let failing: Vec<String> = flags.trials.iter().filter(|(_, pass)| !pass).map(|(offset, _)| format!("{:.3} ps", offset * 1e12)).collect();
        println!("{cell} {name} {side:?} at {:.1} ps: written {:.3} ps, failing widths {failing:?}", transition * 1e12, written * 1e12);
        if !failing.is_empty() && !pending.lines().any(|line| line.starts_with(&format!("btikit:constraints:non_monotonic/{cell} ")) && line.contains(&name)) {
            misses.push(format!("{cell} {name} at {:.1} ps: written {:.3} ps, yet {} fail", transition * 1e12, written * 1e12, failing.join(", ")));
        }
    }
    assert!(misses.is_empty(), "{misses:?}");
}
