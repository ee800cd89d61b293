// ---------------------------------------------------------------------------
// search.rs    constraint search driven by a model trial
// ---------------------------------------------------------------------------

use btikit::char::constraint::{
    ConstraintPoint, OFFSET_LOW, PREDICTION_WINDOW, PointResult, REFERENCE_GAP, RESOLUTION, TRIAL_LIMIT, WIDER_COUNT, predictions, search_environment,
    search_points, search_settings_with, search_values, wider_widths,
};
use btikit::kit::Kit;
use btikit::runner::{Job, Runner, parse_log_with};
use btikit::char::constraint::{CONSTRAINT_RESULTS, TRIAL_RESULTS, WIDER_RESULTS};
use minijinja::context;

// ---------------------------------------------------------------------------
// Model trial
// ---------------------------------------------------------------------------

// A point passes at and above its boundary. Its margin is the distance from
// the boundary times the slope of that side; below the boundary less the
// blind width it has none. The sign flips the passing side's margin. Failing
// bands (from, to in ps) above the boundary split the pass region.
#[derive(Clone, Copy)]
struct Model {
    boundary: f64,
    fail_slope: f64,
    pass_slope: f64,
    pass_sign: f64,
    measured: bool,
    blind: f64,
    bands: [(f64, f64); 3],
    bracket: (f64, f64),
}

fn model(boundary_ps: f64) -> Model {
    Model {
        boundary: boundary_ps * 1e-12,
        fail_slope: 1.0,
        pass_slope: 1.0,
        pass_sign: 1.0,
        measured: true,
        blind: 1e6,
        bands: [(0.0, 0.0); 3],
        bracket: (OFFSET_LOW, REFERENCE_GAP),
    }
}

fn banded(boundary_ps: f64, bands: &[(f64, f64)]) -> Model {
    let mut kept = model(boundary_ps);
    for (slot, band) in kept.bands.iter_mut().zip(bands) {
        *slot = *band;
    }
    kept
}

fn seeded(seed_ps: f64) -> ConstraintPoint {
    ConstraintPoint { constrained: 1e-10, related: 1e-10, seed: Some(seed_ps * 1e-12) }
}

fn unseeded() -> ConstraintPoint {
    ConstraintPoint { constrained: 1e-10, related: 1e-10, seed: None }
}

// Runs the search over the points, each in its own session, with the whole
// bracket of a setup or hold check
fn search(cases: &[(ConstraintPoint, Model)], switch: bool) -> Vec<PointResult> {
    run_search(cases, switch, false)
}

// The same with the check of wider pulses of a pulse width
fn search_pulse(cases: &[(ConstraintPoint, Model)]) -> Vec<PointResult> {
    run_search(cases, true, true)
}

fn run_search(cases: &[(ConstraintPoint, Model)], switch: bool, pulse: bool) -> Vec<PointResult> {
    let kit = Kit::from_env().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let runner = Runner::new(&kit, folder.path(), 2);
    let template = std::fs::read_to_string("tests/cases/search/probe.sp.j2").unwrap();
    let environment = search_environment().unwrap();
    let optional: Vec<&str> = TRIAL_RESULTS.iter().chain(&WIDER_RESULTS).copied().collect();
    let mut jobs = Vec::new();
    for (k, (point, model)) in cases.iter().enumerate() {
        let points = [*point];
        let searched = search_points(&points, &predictions(&points, &[]), &[model.bracket], &[(OFFSET_LOW, REFERENCE_GAP)]);
        let deck = environment
            .render_str(
                &template,
                context! {
                    points => vec![context! {
                        boundary => format!("{:e}", model.boundary),
                        fail_slope => format!("{:e}", model.fail_slope),
                        pass_slope => format!("{:e}", model.pass_slope),
                        pass_sign => format!("{:e}", model.pass_sign),
                        measured => u8::from(model.measured),
                        blind => format!("{:e}", model.blind * 1e-12),
                        bands => model.bands.iter().filter(|band| band.1 > band.0).map(|band| [format!("{:e}", band.0 * 1e-12), format!("{:e}", band.1 * 1e-12)]).collect::<Vec<_>>(),
                    }],
                    searched => searched,
                    settings => search_settings_with(switch, pulse, PREDICTION_WINDOW, RESOLUTION),
                },
            )
            .unwrap();
        jobs.push(Job::new(format!("probe_{k}"), deck, &CONSTRAINT_RESULTS).with_optional(&optional));
    }
    runner.run_all(&jobs).unwrap().iter().map(|results| search_values(results, 1, RESOLUTION, pulse).unwrap().remove(0)).collect()
}

fn offsets_ps(result: &PointResult) -> Vec<f64> {
    result.trials.iter().map(|(offset, _)| offset * 1e12).collect()
}

fn near(a: f64, b: f64, tolerance: f64) -> bool {
    (a - b).abs() <= tolerance
}

// The point ends on a passing end within the resolution above the boundary
fn converged(result: &PointResult, model: &Model) {
    let value = result.value.clone().unwrap_or_else(|reason| panic!("{reason}: {:?}", offsets_ps(result)));
    assert!(value >= model.boundary && value - model.boundary <= RESOLUTION * 1.001, "{value:e} against {:e}", model.boundary);
}

// ---------------------------------------------------------------------------
// Regula falsi step
// ---------------------------------------------------------------------------

// Ends at -1 ps and +1 ps around a seed of 0, boundary at 0.3 ps: with slopes
// 1 and 3 the margins are -1.3 ps and +2.1 ps, so the step lands at
// 1 - 2.1 x 2 / 3.4 = -0.235294 ps; with slopes 3 and 1 they are -3.9 ps and
// +0.7 ps, and it lands at 1 - 0.7 x 2 / 4.6 = 0.695652 ps. In the first case
// the next step, from -0.235294 ps (margin -0.535294 ps) and 1 ps, lands at
// 1 - 2.1 x 1.235294 / 2.635294 = 0.015625 ps and moves on by half the
// resolution towards the end left in place, to 0.140625 ps.
#[test]
fn regula_falsi_step_lands_where_the_margins_put_it() {
    let steep_pass = Model { fail_slope: 1.0, pass_slope: 3.0, ..model(0.3) };
    let steep_fail = Model { fail_slope: 3.0, pass_slope: 1.0, ..model(0.3) };
    let results = search(&[(seeded(0.0), steep_pass), (seeded(0.0), steep_fail)], true);
    for ((result, expected), model) in results.iter().zip([-0.235294, 0.695652]).zip([steep_pass, steep_fail]) {
        let offsets = offsets_ps(result);
        assert_eq!(&offsets[..2], &[-1.0, 1.0]);
        assert!(near(offsets[2], expected, 1e-5), "step at {} ps, {expected} ps expected", offsets[2]);
        converged(result, &model);
    }
    let second = offsets_ps(&results[0])[3];
    assert!(near(second, 0.140625, 1e-5), "second step at {second} ps");
}

// Ends found in the other order: the seed lies 1.5 ps above the boundary, so
// both first ends pass, the lower becomes the passing end and the new lower
// end at -0.5 ps fails. Margins -0.5 ps and +0.5 ps put the step at 0 ps.
#[test]
fn regula_falsi_step_with_the_passing_end_found_first() {
    let shifted = model(0.0);
    let result = &search(&[(seeded(1.5), shifted)], true)[0];
    let offsets = offsets_ps(result);
    assert_eq!(&offsets[..3], &[0.5, 2.5, -0.5]);
    assert!(near(offsets[3], 0.0, 1e-5), "step at {} ps", offsets[3]);
    converged(result, &shifted);
}

// A passing end with a margin of zero puts the step on that end, an end with
// no margin and a margin against its verdict give no step: each halves.
#[test]
fn step_without_a_usable_margin_halves() {
    let on_end = Model { pass_slope: 0.0, ..model(0.3) };
    let blind = Model { blind: 0.5, ..model(0.3) };
    let against = Model { pass_sign: -1.0, ..model(0.3) };
    let results = search(&[(seeded(0.0), on_end), (seeded(0.0), blind), (seeded(0.0), against)], true);
    for (result, model) in results.iter().zip([on_end, blind, against]) {
        let offsets = offsets_ps(result);
        assert_eq!(&offsets[..3], &[-1.0, 1.0, 0.0], "the third trial is not the midpoint");
        converged(result, &model);
    }
}

// A keep-level rule is halved, even where its trial prints a margin.
#[test]
fn keep_level_rule_halves() {
    let kept = Model { fail_slope: 1.0, pass_slope: 3.0, ..model(0.3) };
    let result = &search(&[(seeded(0.0), kept)], false)[0];
    assert!(result.margins.iter().all(Option::is_some), "the model trial printed no margin");
    assert_eq!(offsets_ps(result), vec![-1.0, 1.0, 0.0, 0.5, 0.25]);
    converged(result, &kept);
}

// A prediction 0.5 ns above the whole bracket is taken at its upper end: the
// first ends are 1999 ps and 2000 ps, and the lower one moves down from there
// to the boundary at 1900 ps.
#[test]
fn prediction_outside_the_whole_bracket_is_taken_at_its_end() {
    let boundary = Model { fail_slope: 1.0, pass_slope: 3.0, ..model(1900.0) };
    let result = &search(&[(seeded(2500.0), boundary)], true)[0];
    let offsets = offsets_ps(result);
    for (offset, expected) in offsets.iter().zip([1999.0, 2000.0, 1998.0, 1996.0]) {
        assert!(near(*offset, expected, 1e-6), "{offsets:?}");
    }
    assert!(offsets.iter().all(|offset| (-2000.0 - 1e-6..=2000.0 + 1e-6).contains(offset)), "{offsets:?}");
    converged(result, &boundary);
}

// ---------------------------------------------------------------------------
// Widening
// ---------------------------------------------------------------------------

// A prediction 5 ps below the boundary: the upper end moves to +2, +4 and
// +8 ps, each failing end becoming the lower one. 5 ps above: the lower end
// moves to -2, -4 and -8 ps.
#[test]
fn missed_prediction_recovers_by_widening() {
    let boundary = model(5.0);
    let results = search(&[(seeded(0.0), boundary), (seeded(10.0), boundary)], true);
    assert_eq!(&offsets_ps(&results[0])[..5], &[-1.0, 1.0, 2.0, 4.0, 8.0]);
    assert_eq!(&offsets_ps(&results[1])[..5], &[9.0, 11.0, 8.0, 6.0, 2.0]);
    for result in &results {
        converged(result, &boundary);
    }
}

// The whole bracket runs from -2 ns to 2 ns: a boundary outside it fails the
// point with its reason, from the whole bracket at once or after widening.
#[test]
fn whole_bracket_that_agrees_fails_the_point() {
    let below = model(-3000.0);
    let above = model(3000.0);
    let results = search(&[(unseeded(), below), (unseeded(), above), (seeded(0.0), below), (seeded(0.0), above)], true);
    assert_eq!(results[0].value, Err("both ends of the bracket pass".to_string()));
    assert_eq!(results[1].value, Err("both ends of the bracket fail".to_string()));
    let whole = offsets_ps(&results[0]);
    assert!(whole.len() == 2 && near(whole[0], -2000.0, 1e-6) && near(whole[1], 2000.0, 1e-6), "{whole:?}");
    assert_eq!(results[2].value, Err("both ends of the bracket pass".to_string()));
    assert_eq!(results[3].value, Err("both ends of the bracket fail".to_string()));
    assert!(near(*offsets_ps(&results[2]).last().unwrap(), -2000.0, 1e-6));
    assert!(near(*offsets_ps(&results[3]).last().unwrap(), 2000.0, 1e-6));
}

// A keep-level rule whose prediction lies 3.8 ns below the boundary widens
// twelve times and then halves a 1.85 ns bracket: the limit stops it.
#[test]
fn search_stops_at_its_trial_limit() {
    let far = model(1900.0);
    let result = &search(&[(seeded(-1900.0), far)], false)[0];
    assert_eq!(result.value, Err("the search reached its limit of trials".to_string()));
    assert_eq!(result.trials.len(), TRIAL_LIMIT);
}

// ---------------------------------------------------------------------------
// Prediction
// ---------------------------------------------------------------------------

fn grid_point(constrained_ps: f64, related_ps: f64) -> ConstraintPoint {
    ConstraintPoint { constrained: constrained_ps * 1e-12, related: related_ps * 1e-12, seed: None }
}

// Row by row over a 3 x 2 grid with unequal steps: the first point has no
// prediction, the first row extrapolates along itself, the first column of
// the second row takes the point above, and the rest take the plane.
#[test]
fn points_are_predicted_from_their_neighbours() {
    use btikit::char::constraint::Term::{Point, Value};
    let points = [grid_point(10.0, 5.0), grid_point(20.0, 5.0), grid_point(50.0, 5.0), grid_point(10.0, 9.0), grid_point(20.0, 9.0), grid_point(50.0, 9.0)];
    let predicted = predictions(&points, &[]);
    assert!(predicted[0].is_empty());
    assert_eq!(predicted[1], vec![(Point(0), 1.0)]);
    assert_eq!(predicted[2], vec![(Point(1), 4.0), (Point(0), -3.0)]);
    assert_eq!(predicted[3], vec![(Point(0), 1.0)]);
    assert_eq!(predicted[4], vec![(Point(3), 1.0), (Point(1), 1.0), (Point(0), -1.0)]);
    assert_eq!(predicted[5], vec![(Point(4), 1.0), (Point(2), 1.0), (Point(1), -1.0)]);

    // Known values stand in for points that the session does not run, and a
    // seed overrides the neighbours
    let known = [(5e-12, 10e-12, 1.5e-10), (5e-12, 20e-12, 1.6e-10)];
    let later = [grid_point(20.0, 9.0), ConstraintPoint { seed: Some(2e-10), ..grid_point(50.0, 9.0) }];
    let predicted = predictions(&later, &known);
    assert_eq!(predicted[0], vec![(Value(1.6e-10), 1.0)]);
    assert_eq!(predicted[1], vec![(Value(2e-10), 1.0)]);
}

// ---------------------------------------------------------------------------
// Wider pulses
// ---------------------------------------------------------------------------

fn ps(values: &[(f64, bool)]) -> Vec<(f64, bool)> {
    values.iter().map(|&(offset, pass)| ((offset * 1e15).round() / 1e3, pass)).collect()
}

// Value of a point whose pulse widths all pass above 100 ps, searched from
// 1 ps below, so that the search itself tries nothing above its value
fn plain_value() -> f64 {
    let result = &search_pulse(&[(seeded(99.0), model(100.0))])[0];
    let value = result.value.clone().unwrap();
    assert!(result.trials.iter().all(|(offset, _)| *offset <= value), "{:?}", ps(&result.trials));
    value
}

// With every wider pulse passing the check changes nothing: the same trials
// and value as the search without it, then four passing pulses 1, 2, 4 and
// 8 ps wider.
#[test]
fn wider_pulses_that_pass_leave_the_value() {
    let plain = model(100.0);
    let without = &search(&[(seeded(100.0), plain)], true)[0];
    let with = &search_pulse(&[(seeded(100.0), plain)])[0];
    assert_eq!(with.value, without.value);
    assert_eq!(with.trials, without.trials);
    let value = with.value.clone().unwrap();
    assert_eq!(with.wider.len(), WIDER_COUNT);
    for ((offset, pass), width) in with.wider.iter().zip(wider_widths(value)) {
        assert!(*pass && (offset - width).abs() < 1e-18, "{:?}", ps(&with.wider));
    }
    assert_eq!(with.restarts(), 0);
}

// Pass regions from 100 ps and from 103.2 ps: the pulses 1.5 and 2 ps wider
// than the first value fail, 4 ps wider passes, and the search goes on
// between the first failing one and it to the lower end of the upper region.
#[test]
fn two_pass_regions_write_the_lower_end_of_the_upper_one() {
    let split = banded(100.0, &[(101.5, 103.2)]);
    let result = &search_pulse(&[(seeded(100.0), split)])[0];
    let value = result.value.clone().unwrap_or_else(|reason| panic!("{reason}: {:?}", ps(&result.wider)));
    assert!(value >= 103.2e-12 && value - 103.2e-12 <= RESOLUTION * 1.001, "{value:e}");
    assert_eq!(result.restarts(), 1);
    let first: Vec<bool> = result.wider[..WIDER_COUNT].iter().map(|(_, pass)| *pass).collect();
    assert_eq!(first, vec![true, true, false, false, true, true], "{:?}", ps(&result.wider));
}

// A failing band found by each round of wider pulses: the third beyond two
// restarts fails the point with its reason.
#[test]
fn third_failing_band_fails_the_point() {
    let split = banded(100.0, &[(101.4, 101.6), (102.9, 103.5), (104.6, 105.6)]);
    let result = &search_pulse(&[(seeded(99.0), split)])[0];
    assert_eq!(result.value, Err("a wider pulse still fails after two restarts, so the pass region is not one interval".to_string()), "{:?}", ps(&result.wider));
    assert_eq!(result.wider.len(), 3 * WIDER_COUNT, "{:?}", ps(&result.wider));
    assert_eq!(result.restarts(), 2);
}

// Two failing bands seen in one round: the restart starts above the widest
// failing pulse, so no failing width seen lies above the value.
#[test]
fn restart_starts_above_the_widest_failing_pulse() {
    let split = banded(100.0, &[(100.45, 100.55), (101.45, 101.55)]);
    let result = &search_pulse(&[(seeded(99.0), split)])[0];
    let value = result.value.clone().unwrap_or_else(|reason| panic!("{reason}: {:?}", ps(&result.wider)));
    assert!(value >= 101.55e-12 && value <= 101.55e-12 + RESOLUTION * 1.001, "{value:e}: {:?}", ps(&result.wider));
    assert!(result.wider.iter().all(|&(offset, pass)| pass || offset < value), "{:?}", ps(&result.wider));
}

// A search around a seed, as the derate's is, within 2 ps: the pulse 8 ps
// wider fails and none above it is tried, so the restart tries the whole
// bracket's passing end first and narrows from there, never upside down.
#[test]
fn restart_beyond_a_narrow_bracket_takes_the_whole_bracket_end() {
    let around = Model { bracket: (98e-12, 102e-12), ..banded(100.0, &[(107.9, 108.3)]) };
    let result = &search_pulse(&[(seeded(100.0), around)])[0];
    let value = result.value.clone().unwrap_or_else(|reason| panic!("{reason}: {:?}", ps(&result.wider)));
    assert!(value >= 108.3e-12 && value <= 108.3e-12 + RESOLUTION * 1.001, "{value:e}");
    assert!(result.trials.iter().any(|&(offset, pass)| pass && (offset - REFERENCE_GAP).abs() < 1e-18), "{:?}", ps(&result.trials));
}

// A value whose wider pulse crosses 100 ps is printed to six digits
// (93.0334 ps + 8 ps as 101.033 ps) and still holds.
#[test]
fn wider_pulse_across_a_decade_holds() {
    let result = &search_pulse(&[(seeded(93.0), model(93.0334)), (seeded(96.5), model(96.5432))]);
    for point in result {
        assert!(point.value.is_ok(), "{:?}", point.value);
    }
}

// A failing band of 0.1 ps on each wider pulse is found and the value moves
// above it; the same band just past the probe is not seen, so the value
// stands. Islands narrower than the probes' spacing are the check's known
// blind spot.
const STEPS_PS: [f64; 6] = [0.5, 1.0, 1.5, 2.0, 4.0, 8.0];

#[test]
fn each_wider_pulse_catches_a_band_on_it_and_not_just_past_it() {
    let value = plain_value() * 1e12;
    let mut cases = Vec::new();
    for step in STEPS_PS {
        let probe = value + step;
        cases.push((seeded(99.0), banded(100.0, &[(probe - 0.05, probe + 0.05)])));
        cases.push((seeded(99.0), banded(100.0, &[(probe + 0.05, probe + 0.15)])));
    }
    let results = search_pulse(&cases);
    for (k, step) in STEPS_PS.iter().enumerate() {
        let probe = value + step;
        let caught = &results[2 * k];
        let written = caught.value.clone().unwrap() * 1e12;
        assert!(caught.restarts() == 1 && written >= probe + 0.05 && written <= probe + 0.05 + 0.2501, "{step} ps: value {value} ps, {written} ps, {:?} {:?}", ps(&caught.wider), ps(&caught.trials));
        let missed = &results[2 * k + 1];
        assert_eq!(missed.restarts(), 0, "{step} ps");
        assert!((missed.value.clone().unwrap() * 1e12 - value).abs() < 1e-9, "{step} ps");
    }
}

// A pulse width's value must be followed by its four passing wider pulses;
// a search of another kind must print none, and a round cut short fails.
#[test]
fn wider_pulse_lines_are_checked() {
    let names: Vec<String> = CONSTRAINT_RESULTS.iter().map(|name| name.to_string()).collect();
    let optional: Vec<String> = TRIAL_RESULTS.iter().chain(&WIDER_RESULTS).map(|name| name.to_string()).collect();
    let trials = "c_trial = 1\nc_offset = 1.0E-10\nc_pass = 0\nc_margin = 0\nc_margined = 0\nc_trial = 1\nc_offset = 1.0025E-10\nc_pass = 1\nc_margin = 0\nc_margined = 0\n";
    let wider = |flags: [u8; 6]| -> String {
        [1.0075e-10, 1.0125e-10, 1.0175e-10, 1.0225e-10, 1.0425e-10, 1.0825e-10].iter().zip(flags).map(|(offset, pass)| format!("c_wider = 1\nc_wider_offset = {offset:e}\nc_wider_pass = {pass}\n")).collect()
    };
    let tail = "c_reference = 0\nc_point = 1\nc_status = 0\nc_low = 1.0E-10\nc_high = 1.0025E-10\n";
    let read = |text: String, pulse: bool| search_values(&parse_log_with(&text, &names, &optional).unwrap(), 1, RESOLUTION, pulse);

    assert_eq!(read(format!("{trials}{}{tail}", wider([1, 1, 1, 1, 1, 1])), true).unwrap()[0].value, Ok(1.0025e-10));
    assert!(read(format!("{trials}{}{tail}", wider([1, 1, 1, 1, 0, 1])), true).unwrap_err().to_string().contains("passing wider pulses"));
    assert!(read(format!("{trials}{tail}"), true).unwrap_err().to_string().contains("passing wider pulses"));
    assert!(read(format!("{trials}{}{tail}", wider([1, 1, 1, 1, 1, 1])), false).unwrap_err().to_string().contains("no pulse width"));
    let short: String = wider([1, 1, 1, 1, 1, 1]).lines().take(15).map(|line| format!("{line}\n")).collect();
    assert!(read(format!("{trials}{short}{tail}"), true).unwrap_err().to_string().contains("whole rounds"));
    assert!(read(format!("{trials}{tail}"), false).is_ok());

    // Six printed digits across a decade
    let decade = "c_trial = 1\nc_offset = 9.30309E-11\nc_pass = 0\nc_margin = 0\nc_margined = 0\nc_trial = 1\nc_offset = 9.30334E-11\nc_pass = 1\nc_margin = 0\nc_margined = 0\n";
    let printed: String = ["9.35334E-11", "9.40334E-11", "9.45334E-11", "9.50334E-11", "9.70334E-11", "1.01033E-10"]
        .iter()
        .map(|offset| format!("c_wider = 1\nc_wider_offset = {offset}\nc_wider_pass = 1\n"))
        .collect();
    let decade_tail = "c_reference = 0\nc_point = 1\nc_status = 0\nc_low = 9.30309E-11\nc_high = 9.30334E-11\n";
    assert_eq!(read(format!("{decade}{printed}{decade_tail}"), true).unwrap()[0].value, Ok(9.30334e-11));
    let off = printed.replace("1.01033E-10", "1.01043E-10");
    assert!(read(format!("{decade}{off}{decade_tail}"), true).is_err());

    // The trial limit reached in a restart's narrowing fails the point
    let failing_round = wider([1, 1, 1, 0, 1, 1]);
    let mut limited = trials.to_string();
    for k in 0..20 {
        limited.push_str(&format!("c_trial = 1\nc_offset = {:e}\nc_pass = 0\nc_margin = 0\nc_margined = 0\n", 1.0225e-10 + k as f64 * 1e-14));
    }
    let status_six = tail.replace("c_status = 0", "c_status = 6");
    let result = read(format!("{limited}{failing_round}{status_six}"), true).unwrap().remove(0);
    assert_eq!(result.value, Err("the search reached its limit of trials".to_string()));
    assert_eq!(result.restarts(), 1);
    limited.push_str("c_trial = 1\nc_offset = 1.03E-10\nc_pass = 0\nc_margin = 0\nc_margined = 0\n".repeat(19).as_str());
    assert!(read(format!("{limited}{failing_round}{status_six}"), true).unwrap_err().to_string().contains("more than the limit"));
}
