// ---------------------------------------------------------------------------
// search.rs    constraint search driven by a model trial
// ---------------------------------------------------------------------------

use btikit::char::constraint::{
    ConstraintPoint, OFFSET_LOW, PointResult, REFERENCE_GAP, RESOLUTION, TRIAL_LIMIT, constraint_values, predictions, search_environment,
    search_points, search_settings,
};
use btikit::kit::Kit;
use btikit::runner::{Job, Runner};
use btikit::char::constraint::{CONSTRAINT_RESULTS, TRIAL_RESULTS};
use minijinja::context;

// ---------------------------------------------------------------------------
// Model trial
// ---------------------------------------------------------------------------

// A point passes at and above its boundary. Its margin is the distance from
// the boundary times the slope of that side; below the boundary less the
// blind width it has none. The sign flips the passing side's margin.
#[derive(Clone, Copy)]
struct Model {
    boundary: f64,
    fail_slope: f64,
    pass_slope: f64,
    pass_sign: f64,
    measured: bool,
    blind: f64,
}

fn model(boundary_ps: f64) -> Model {
    Model { boundary: boundary_ps * 1e-12, fail_slope: 1.0, pass_slope: 1.0, pass_sign: 1.0, measured: true, blind: 1e6 }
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
    let kit = Kit::from_env().unwrap();
    let folder = tempfile::tempdir().unwrap();
    let runner = Runner::new(&kit, folder.path(), 1);
    let template = std::fs::read_to_string("tests/cases/search/probe.sp.j2").unwrap();
    let environment = search_environment().unwrap();
    let results: Vec<&str> = CONSTRAINT_RESULTS.iter().chain(&TRIAL_RESULTS).copied().collect();
    let mut jobs = Vec::new();
    for (k, (point, model)) in cases.iter().enumerate() {
        let points = [*point];
        let searched = search_points(&points, &predictions(&points, &[]), &[(OFFSET_LOW, REFERENCE_GAP)]);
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
                    }],
                    searched => searched,
                    settings => search_settings(switch),
                },
            )
            .unwrap();
        jobs.push(Job::new(format!("probe_{k}"), deck, &results));
    }
    runner.run_all(&jobs).unwrap().iter().map(|results| constraint_values(results, 1).unwrap().remove(0)).collect()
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
