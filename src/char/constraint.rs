// ---------------------------------------------------------------------------
// constraint.rs    constraint testbench and bisection results
// ---------------------------------------------------------------------------

use super::deck::{Bench, FIRST_EDGE, SETTLE_FIXED, STOP_OFFSET, number};
use super::sequential::{SEQUENTIAL_RESISTANCE, level_text, pin_levels, pwl_text, vector_points, vector_time};
use super::constraint_grid::ConstraintIndex;
use super::{Edge, Thresholds};
use crate::model::Table;
use crate::runner::{Job, Results, Runner};
use crate::storage::{CheckKind, ConstraintStimulus, Launch, constraint_edges, constraint_stimulus};
use std::collections::HashMap;
use anyhow::{Context, Result, bail};
use minijinja::{Environment, context};

const CONSTRAINT_TEMPLATE: &str = include_str!("../../decks/constraint.sp.j2");
pub const SEARCH_TEMPLATE: &str = include_str!("../../decks/search.sp.j2");

// ---------------------------------------------------------------------------
// Rules
// ---------------------------------------------------------------------------

// The judged output carries the first load of the sequential index; other
// outputs are unloaded.
pub const CONSTRAINT_LOAD: f64 = 1e-15;

// Maximum step. A step four times finer moved no constraint of sg13g2_dfrbp_1
// by more than 0.25 ps at twelve points (test
// constraint_step_is_converged_at_every_kind); 10 ps moved a slow hold by 1 ps.
pub const CONSTRAINT_STEP: f64 = 5e-12;

// The reference delay is taken with the edges this far apart, which is also the
// passing end of the whole bracket. A reference pulse is wider by its full
// ramp, so that it holds the other rail for 2 ns at any transition.
pub const REFERENCE_GAP: f64 = 2e-9;
pub const OFFSET_LOW: f64 = -2e-9;
pub const WIDTH_LOW: f64 = 1e-12;

// The search stops when the bracket is at most the resolution wide, and
// fails a point after the trial limit.
pub const RESOLUTION: f64 = 0.25e-12;
pub const TRIAL_LIMIT: usize = 20;

// Half width of the bracket around a predicted value. An end that agrees with
// the other moves outward, doubling its distance from the prediction.
pub const PREDICTION_WINDOW: f64 = 1e-12;

// A pulse width holds only where wider pulses pass too. Where one fails, the
// search restarts above it, at most twice, and each restart's narrowing has
// the trial limit of its own. The steps of 0.5 ps below 2 ps are added to
// the plan's 1, 2, 4 and 8 ps, because the failing band of the RESET_B pulse
// of sg13g2_dllrq_1 at 2507.4 ps (about 432.6 to 433.55 ps at
// tt_1p20V_125C) lay between the pulses 1 and 2 ps wider than a value of
// 431.57 ps.
pub const WIDER_STEPS: [f64; 6] = [0.5e-12, 1e-12, 1.5e-12, 2e-12, 4e-12, 8e-12];
pub const WIDER_COUNT: usize = WIDER_STEPS.len();
pub const RESTART_LIMIT: usize = 2;

// An end within this of the whole bracket's limit counts as at the limit,
// because the loop keeps its offsets to six digits.
const LIMIT_GUARD: f64 = 1e-14;

// Pass rule: delay from the launching edge at most 1.10 times the reference,
// and the output within 10 % of VDD of its rail once settled
pub const DELAY_FACTOR: f64 = 1.10;

// A clocked history puts its last clock edge this long before the timed
// edges; a written table must agree within the limit with a second
// simulation whose last clock edge lies further back.
pub const HISTORY_GAP: f64 = 1e-9;
pub const HISTORY_LIMIT: f64 = 0.5e-12;
pub const KEPT_SHARE: f64 = 0.10;

pub const CONSTRAINT_RESULTS: [&str; 5] = ["c_point", "c_status", "c_low", "c_high", "c_reference"];
pub const OFFSET_RESULTS: [&str; 4] = ["c_point", "c_status", "c_unknown", "c_reference"];
pub const TRIAL_RESULTS: [&str; 5] = ["c_trial", "c_offset", "c_pass", "c_margin", "c_margined"];
pub const WIDER_RESULTS: [&str; 3] = ["c_wider", "c_wider_offset", "c_wider_pass"];

// The control loop prints an offset to six significant digits, so a wider
// width that crosses a decade (93.0334 ps + 8 ps printed as 101.033 ps) may
// lie half a unit of the sixth digit from the sum.
const PRINTED_SHARE: f64 = 6e-6;

// Widths that the check of wider pulses tries above a value
pub fn wider_widths(value: f64) -> Vec<f64> {
    WIDER_STEPS.iter().map(|step| value + step).collect()
}

// One table point: the constrained and the related pin's transition (the
// related one is unused by a pulse), and a value to centre the bracket on in
// place of the prediction from its neighbours
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ConstraintPoint {
    pub constrained: f64,
    pub related: f64,
    pub seed: Option<f64>,
}

// Time from the start of a ramp to its threshold crossing, and from there to its end
fn lead_and_tail(thresholds: &Thresholds, transition: f64, edge: Edge, vdd: f64) -> (f64, f64) {
    let ramp = thresholds.ramp_time(transition, edge);
    let share = match edge {
        Edge::Rise => thresholds.input_level(edge, vdd) / vdd,
        Edge::Fall => 1.0 - thresholds.input_level(edge, vdd) / vdd,
    };
    (ramp * share, ramp * (1.0 - share))
}

fn edge_of(rises: bool) -> Edge {
    if rises { Edge::Rise } else { Edge::Fall }
}

pub fn event_start(stimulus: &ConstraintStimulus) -> f64 {
    FIRST_EDGE + stimulus.vectors.len().saturating_sub(1) as f64 * vector_time(CONSTRAINT_LOAD) + stimulus.lead_in
}

// Offsets of the whole bracket, failing end first, for a pulse whose full ramp
// is given; the passing end is the reference
pub fn bracket(kind: CheckKind, ramp: f64) -> (f64, f64) {
    match kind {
        CheckKind::PulseWidth => (WIDTH_LOW, REFERENCE_GAP + ramp),
        _ => (OFFSET_LOW, REFERENCE_GAP),
    }
}

// ---------------------------------------------------------------------------
// Prediction
// ---------------------------------------------------------------------------

// A term of a prediction: the value of an earlier point of the same session
// (counted from 0), or a value already known
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Term {
    Point(usize),
    Value(f64),
}

pub type Prediction = Vec<(Term, f64)>;

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-16
}

// Predictions of the points of one session, which run in the order given.
// A point is predicted from the plane through the point before it in its row
// (same related transition) and the same two points of the row before; in
// the first row from the two points before it, and in the first column from
// the two rows before. A seeded point takes its seed. Known values (related,
// constrained, value) stand in for points that the session does not run.
pub fn predictions(points: &[ConstraintPoint], known: &[(f64, f64, f64)]) -> Vec<Prediction> {
    let mut out = Vec::new();
    for (k, point) in points.iter().enumerate() {
        if let Some(seed) = point.seed {
            out.push(vec![(Term::Value(seed), 1.0)]);
            continue;
        }
        let mut candidates: Vec<(f64, f64, Term)> = points[..k].iter().enumerate().map(|(j, p)| (p.related, p.constrained, Term::Point(j))).collect();
        candidates.extend(known.iter().map(|&(related, constrained, value)| (related, constrained, Term::Value(value))));
        let at = |related: f64, constrained: f64| candidates.iter().find(|c| same(c.0, related) && same(c.1, constrained)).map(|c| c.2);

        // Nearest two neighbours before the point along each axis
        let before = |along_row: bool| -> Vec<(f64, Term)> {
            let mut found: Vec<(f64, Term)> = candidates
                .iter()
                .filter(|c| if along_row { same(c.0, point.related) && c.1 < point.constrained } else { same(c.1, point.constrained) && c.0 < point.related })
                .map(|c| (if along_row { c.1 } else { c.0 }, c.2))
                .collect();
            found.sort_by(|a, b| b.0.total_cmp(&a.0));
            found.truncate(2);
            found
        };
        let line = |found: &[(f64, Term)], position: f64| -> Prediction {
            match found {
                [] => Vec::new(),
                [(_, one)] => vec![(*one, 1.0)],
                [(x1, near), (x0, far), ..] => {
                    let ratio = (position - x1) / (x1 - x0);
                    vec![(*near, 1.0 + ratio), (*far, -ratio)]
                }
            }
        };
        let row = before(true);
        let column = before(false);
        let plane = match (row.first(), column.first()) {
            (Some(&(left, left_term)), Some(&(up, up_term))) => at(up, left).map(|corner| vec![(left_term, 1.0), (up_term, 1.0), (corner, -1.0)]),
            _ => None,
        };
        out.push(match plane {
            Some(plane) => plane,
            None if !row.is_empty() => line(&row, point.constrained),
            None => line(&column, point.related),
        });
    }
    out
}

// Deck text of a prediction: the condition that every point it needs has a
// value, and the expression
fn prediction_text(prediction: &Prediction) -> (String, String) {
    let mut needs = Vec::new();
    let mut terms = Vec::new();
    for (term, weight) in prediction {
        match term {
            Term::Point(k) => {
                needs.push(format!("($ok_{} = 1)", k + 1));
                terms.push(format!("{}*($v_{})", number(*weight), k + 1));
            }
            Term::Value(value) => terms.push(format!("{}*({})", number(*weight), number(*value))),
        }
    }
    let requirement = if needs.is_empty() { "1 = 1".to_string() } else { needs.join(" and ") };
    (requirement, terms.join(" + "))
}

// Rendering context of the search of each point, and of its settings. The
// whole bracket's passing end is where a pulse width's restart ends when no
// wider pulse passes; a search around a seed has a narrower bracket.
pub fn search_points(points: &[ConstraintPoint], predictions: &[Prediction], brackets: &[(f64, f64)], wholes: &[(f64, f64)]) -> Vec<minijinja::Value> {
    points
        .iter()
        .zip(predictions)
        .zip(brackets.iter().zip(wholes))
        .enumerate()
        .map(|(k, ((point, prediction), (&(low, high), &(_, whole_high))))| {
            let (requirement, expression) = prediction_text(prediction);
            context! {
                number => k + 1,
                constrained => number(point.constrained),
                related => number(point.related),
                terms => !prediction.is_empty(),
                requirement => requirement,
                expression => expression,
                bracket_low => number(low),
                bracket_high => number(high),
                bracket_low_guard => number(low + LIMIT_GUARD),
                bracket_high_guard => number(high - LIMIT_GUARD),
                whole_high => number(whole_high),
                whole_high_guard => number(whole_high - LIMIT_GUARD),
            }
        })
        .collect()
}

pub fn search_settings(switch: bool) -> minijinja::Value {
    search_settings_with(switch, false, PREDICTION_WINDOW, RESOLUTION)
}

// Settings of a search; a pulse width also tries the wider pulses
pub fn search_settings_with(switch: bool, wider: bool, window: f64, resolution: f64) -> minijinja::Value {
    context! {
        window => number(window),
        guard => number(resolution * 1.0004),
        nudge => number(resolution / 2.0),
        limit => TRIAL_LIMIT,
        switch => switch,
        wider => wider,
        wider_steps => WIDER_STEPS.iter().map(|&step| number(step)).collect::<Vec<String>>(),
        restarts => RESTART_LIMIT,
    }
}

// Environment that holds the search macro, for the constraint deck and for
// any deck that drives the search with a trial of its own
pub fn search_environment() -> Result<Environment<'static>> {
    let mut environment = Environment::new();
    environment.add_template("search.sp.j2", SEARCH_TEMPLATE)?;
    Ok(environment)
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

// How a session is run: bisection of every point; bisection within a
// bracket of the given half width around every point's seed, to a finer
// resolution; or the given offsets with an optional waveform dump of each
// transient
#[derive(Clone, Debug, PartialEq)]
pub enum Mode {
    Bisection,
    Around { half_width: f64, resolution: f64 },
    Offsets { offsets: Vec<f64>, dump: Option<String> },
}


impl Bench {
    pub fn constraint_job(
        &self,
        name: &str,
        stimulus: &ConstraintStimulus,
        thresholds: &Thresholds,
        points: &[ConstraintPoint],
        mode: &Mode,
    ) -> Result<Job> {
        self.constraint_job_with(name, stimulus, thresholds, points, &[], mode)
    }

    // The same, with known values of points that the session does not run
    pub fn constraint_job_with(
        &self,
        name: &str,
        stimulus: &ConstraintStimulus,
        thresholds: &Thresholds,
        points: &[ConstraintPoint],
        known: &[(f64, f64, f64)],
        mode: &Mode,
    ) -> Result<Job> {
        if points.is_empty() {
            bail!("{name}: no points");
        }
        if stimulus.vectors.is_empty() {
            bail!("{name}: the stimulus has no vectors");
        }
        let vdd = self.vdd;
        let pulse = stimulus.kind == CheckKind::PulseWidth;
        let constrained = edge_of(stimulus.constrained_rises);

        // Inputs through the vectors, then the edges placed by the control loop
        let mut sources = Vec::new();
        let last = stimulus.vectors.last().unwrap();
        for pin in self.cell.inputs() {
            let levels = pin_levels(&stimulus.vectors, &pin.name).with_context(|| name.to_string())?;
            let mut points = vector_points(&levels);
            let moving = [(stimulus.pin.as_str(), stimulus.constrained_rises), (stimulus.related.as_str(), stimulus.related_rises)];
            if let Some((_, rises)) = moving.iter().find(|(moved, _)| *moved == pin.name)
                && last[&pin.name] == *rises
            {
                bail!("{name}: {} is already at the level of its edge", pin.name);
            }
            if pin.name == stimulus.pin {
                let (from, to) = (level_text(!stimulus.constrained_rises), level_text(stimulus.constrained_rises));
                if pulse {
                    let peak = if stimulus.constrained_rises { "{pv*vdd}" } else { "{vdd-pv*vdd}" };
                    points.push(format!("{{p1}} {from} {{p2}} {peak} {{p3}} {peak} {{p4}} {from}"));
                } else {
                    points.push(format!("{{p1}} {from} {{p2}} {to}"));
                }
            } else if pin.name == stimulus.related {
                let (from, to) = (level_text(!stimulus.related_rises), level_text(stimulus.related_rises));
                points.push(format!("{{r1}} {from} {{r2}} {to}"));
            }
            sources.push(context! { node => Bench::node(&pin.name), points => pwl_text(&levels, &points) });
        }

        // Per point ramps, brackets and predictions
        let t0 = event_start(stimulus);
        let mut rendered = Vec::new();
        let mut brackets = Vec::new();
        let mut wholes = Vec::new();
        for (k, point) in points.iter().enumerate() {
            let (lead, tail) = lead_and_tail(thresholds, point.constrained, constrained, vdd);
            if pulse {
                let (back_lead, back_tail) = lead_and_tail(thresholds, point.constrained, edge_of(!stimulus.constrained_rises), vdd);
                if (back_lead - lead).abs() > 1e-18 || (back_tail - tail).abs() > 1e-18 {
                    bail!("{name}: the two edges of a pulse need equal ramps, which these thresholds do not give");
                }
            }
            let (related_lead, related_tail) = lead_and_tail(thresholds, point.related, edge_of(stimulus.related_rises), vdd);
            // The reference keeps the whole bracket's passing end, whatever
            // bracket the search takes
            let whole = bracket(stimulus.kind, lead + tail);
            wholes.push(whole);
            brackets.push(match mode {
                Mode::Around { half_width, .. } => {
                    let seed = point.seed.with_context(|| format!("{name}: point {} has no value to search around", k + 1))?;
                    ((seed - half_width).max(whole.0), (seed + half_width).min(whole.1))
                }
                _ => whole,
            });
            rendered.push(context! {
                number => k + 1,
                constrained => number(point.constrained),
                related => number(point.related),
                lead => number(lead),
                tail => number(tail),
                related_lead => number(related_lead),
                related_tail => number(related_tail),
                bracket_high => number(whole.1),
            });
        }
        let searched = search_points(points, &predictions(points, known), &brackets, &wholes);

        // Judged output: y runs from 0 to 1 when the check passes by switching
        let output = Bench::node(&stimulus.output);
        let judged_level = if stimulus.output_pass { format!("v({output})/{}", number(vdd)) } else { format!("1-v({output})/{}", number(vdd)) };
        let output_edge = edge_of(stimulus.output_pass);
        let threshold = match output_edge {
            Edge::Rise => thresholds.output_level(output_edge, vdd) / vdd,
            Edge::Fall => 1.0 - thresholds.output_level(output_edge, vdd) / vdd,
        };
        let launch = match stimulus.launch {
            Some(Launch::Related) => "t_r",
            Some(Launch::PulseEnd) => "t_e",
            Some(Launch::Constrained) | None => "t_c",
        };
        let direction = if pulse || !stimulus.kind.constrained_first() { 1.0 } else { -1.0 };
        let defaults: Vec<String> = ["p1", "p2", "p3", "p4", "r1", "r2"]
            .iter()
            .enumerate()
            .map(|(k, param)| format!("{param}={}", number(t0 + (k + 1) as f64 * 1e-12)))
            .chain(["pv=1".to_string()])
            .collect();
        let (offsets, dump): (Vec<String>, Option<String>) = match mode {
            Mode::Bisection | Mode::Around { .. } => (Vec::new(), None),
            Mode::Offsets { offsets, dump } => {
                if offsets.is_empty() || points.len() != 1 {
                    bail!("{name}: fixed offsets need one point and at least one offset");
                }
                (offsets.iter().map(|&offset| number(offset)).collect(), dump.clone())
            }
        };
        let title = format!(
            "{} {} of {} {} to {} {}",
            self.cell.name,
            match stimulus.kind {
                CheckKind::PulseWidth => "pulse width",
                _ => "constraint",
            },
            stimulus.pin,
            constrained.word(),
            stimulus.related,
            edge_of(stimulus.related_rises).word()
        );

        let environment = search_environment()?;
        let deck = environment.render_str(
            CONSTRAINT_TEMPLATE,
            context! {
                title => title,
                header => &self.header,
                netlist => self.netlist.display().to_string(),
                first => number(FIRST_EDGE),
                vector => number(vector_time(CONSTRAINT_LOAD)),
                defaults => defaults.join(" "),
                sources => sources,
                cell => &self.cell.name,
                connections => self.connections()?,
                output => &output,
                load => number(CONSTRAINT_LOAD),
                pulse => pulse,
                switch => stimulus.launch.is_some(),
                direction => number(direction),
                t0 => number(t0),
                launch => launch,
                delay_factor => number(DELAY_FACTOR),
                settle => number(SETTLE_FIXED + SEQUENTIAL_RESISTANCE * CONSTRAINT_LOAD),
                stop_offset => number(STOP_OFFSET),
                step => number(CONSTRAINT_STEP),
                judged_level => judged_level,
                threshold => number(threshold),
                high => number(1.0 - KEPT_SHARE),
                low => number(KEPT_SHARE),
                settings => match mode {
                    Mode::Around { half_width, resolution } => search_settings_with(stimulus.launch.is_some(), pulse, *half_width, *resolution),
                    _ => search_settings_with(stimulus.launch.is_some(), pulse, PREDICTION_WINDOW, RESOLUTION),
                },
                points => rendered,
                searched => searched,
                offsets => offsets,
                dump => dump.is_some(),
                dump_prefix => dump.unwrap_or_default(),
                constrained_node => Bench::node(&stimulus.pin),
                related_node => Bench::node(&stimulus.related),
            },
        )?;
        // A session whose every point fails before its first trial prints no
        // trial line; a point with a value must show its last bracket tried
        // (constraint_values)
        let results: Vec<&str> = match mode {
            Mode::Bisection | Mode::Around { .. } => CONSTRAINT_RESULTS.to_vec(),
            Mode::Offsets { .. } => OFFSET_RESULTS.iter().chain(&TRIAL_RESULTS).copied().collect(),
        };
        let mut job = Job::new(name, deck, &results);
        if !matches!(mode, Mode::Offsets { .. }) {
            let optional: Vec<&str> = TRIAL_RESULTS.iter().chain(&WIDER_RESULTS).copied().collect();
            job = job.with_optional(&optional);
        }
        if let Mode::Offsets { offsets, dump: Some(prefix) } = mode {
            let first_tag = if stimulus.launch.is_some() { 0 } else { 1 };
            job = job.with_files((first_tag..=offsets.len()).map(|tag| format!("{prefix}_1_{tag}.txt")).collect());
        }
        Ok(job)
    }
}

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

// Position and size of the greatest difference between written and
// simulated values; a pair that is not a finite number is refused
pub fn worst_difference(pairs: &[(f64, f64)]) -> Result<Option<(usize, f64)>> {
    let mut worst: Option<(usize, f64)> = None;
    for (k, &(written, simulated)) in pairs.iter().enumerate() {
        if !(written.is_finite() && simulated.is_finite()) {
            bail!("pair {k} holds {written:e} and {simulated:e}, not two finite values");
        }
        let difference = (written - simulated).abs();
        if worst.is_none_or(|(_, kept)| difference > kept) {
            worst = Some((k, difference));
        }
    }
    Ok(worst)
}

pub fn status_reason(status: f64) -> Result<&'static str> {
    Ok(match status {
        1.0 => "both ends of the bracket pass",
        2.0 => "both ends of the bracket fail",
        3.0 => "the failing end of the bracket passes and the passing end fails",
        4.0 => "the output did not start from its known level",
        5.0 => "the reference transient does not switch and keep its level",
        6.0 => "the search reached its limit of trials",
        7.0 => "a wider pulse still fails after two restarts, so the pass region is not one interval",
        other => bail!("status {other} is none that the deck prints"),
    })
}

// One point of a session: the constraint (the passing end of the last
// bracket) or the reason that the point failed, with every trial and the
// margin of each trial that measured one
#[derive(Clone, Debug, PartialEq)]
pub struct PointResult {
    pub reference: f64,
    pub value: std::result::Result<f64, String>,
    pub trials: Vec<(f64, bool)>,
    pub margins: Vec<Option<f64>>,
    pub wider: Vec<(f64, bool)>,
}

impl PointResult {
    // Transients of the search, wider pulses included
    pub fn transients(&self) -> usize {
        self.trials.len() + self.wider.len()
    }

    // Restarts of a pulse width: each round of wider pulses that held a
    // failing one restarts the search, up to the limit
    pub fn restarts(&self) -> usize {
        restarts_of(&self.wider)
    }
}

fn restarts_of(wider: &[(f64, bool)]) -> usize {
    wider.chunks(WIDER_COUNT).filter(|round| round.iter().any(|(_, pass)| !pass)).count().min(RESTART_LIMIT)
}

// Wider-pulse trials of one point, in the order run
fn wider_of(results: &Results, point: usize) -> Result<Vec<(f64, bool)>> {
    let count = results.all("c_wider").len();
    let columns = results.columns(&WIDER_RESULTS, count)?;
    let mut wider = Vec::new();
    for k in 0..count {
        if columns[0][k].fract() != 0.0 {
            bail!("wider pulse of point {} is not a whole point number", columns[0][k]);
        }
        if columns[0][k] as usize != point {
            continue;
        }
        let pass = match columns[2][k] {
            value if value == 1.0 => true,
            value if value == 0.0 => false,
            other => bail!("point {point}: wider pulse pass flag {other} is neither 1 nor 0"),
        };
        wider.push((columns[1][k], pass));
    }
    Ok(wider)
}

fn trials_of(results: &Results, point: usize) -> Result<(Vec<(f64, bool)>, Vec<Option<f64>>)> {
    let count = results.all("c_trial").len();
    let columns = results.columns(&TRIAL_RESULTS, count)?;
    let flag = |value: f64, what: &str| -> Result<bool> {
        match value {
            value if value == 1.0 => Ok(true),
            value if value == 0.0 => Ok(false),
            other => bail!("point {point}: {what} {other} is neither 1 nor 0"),
        }
    };
    let mut trials = Vec::new();
    let mut margins = Vec::new();
    for k in 0..count {
        if columns[0][k].fract() != 0.0 {
            bail!("trial of point {} is not a whole point number", columns[0][k]);
        }
        if columns[0][k] as usize != point {
            continue;
        }
        trials.push((columns[1][k], flag(columns[2][k], "pass flag")?));
        margins.push(if flag(columns[4][k], "margin flag")? { Some(columns[3][k]) } else { None });
    }
    Ok((trials, margins))
}

// Bisection results in the order of the points. A point with status 0 must
// show its last bracket: the low end tried and failed, the high end tried and
// passed, at most the resolution apart.
pub fn constraint_values(results: &Results, count: usize) -> Result<Vec<PointResult>> {
    constraint_values_at(results, count, RESOLUTION)
}

// The same for a search to another resolution
pub fn constraint_values_at(results: &Results, count: usize, resolution: f64) -> Result<Vec<PointResult>> {
    search_values(results, count, resolution, false)
}

// Search results of a session. A pulse width's value must also show its last
// round of wider pulses, all passing; any other search prints none.
pub fn search_values(results: &Results, count: usize, resolution: f64, pulse: bool) -> Result<Vec<PointResult>> {
    let columns = results.columns(&CONSTRAINT_RESULTS, count)?;
    let mut out = Vec::new();
    for k in 0..count {
        let number = k + 1;
        if columns[0][k] != number as f64 {
            bail!("point {} printed where point {number} was expected", columns[0][k]);
        }
        let status = columns[1][k];
        let (low, high) = (columns[2][k], columns[3][k]);
        let (trials, margins) = trials_of(results, number)?;
        let wider = wider_of(results, number)?;
        if !pulse && !wider.is_empty() {
            bail!("point {number}: wider pulses printed by a search that is no pulse width");
        }
        if wider.len() % WIDER_COUNT != 0 || wider.len() > WIDER_COUNT * (RESTART_LIMIT + 1) {
            bail!("point {number}: {} wider pulses, not whole rounds of {WIDER_COUNT} within {RESTART_LIMIT} restarts", wider.len());
        }
        // The first narrowing and one after each round that restarted
        let narrowings = 1 + restarts_of(&wider);
        if trials.len() > TRIAL_LIMIT * narrowings {
            bail!("point {number}: {} trials, more than the limit of {TRIAL_LIMIT} in each of {narrowings} narrowings", trials.len());
        }
        let value = if status != 0.0 {
            Err(status_reason(status).with_context(|| format!("point {number}"))?.to_string())
        } else {
            let tried = trials.iter().chain(&wider);
            let failed = tried.clone().any(|&(offset, pass)| offset == low && !pass);
            let passed = tried.clone().any(|&(offset, pass)| offset == high && pass);
            if !(failed && passed) {
                bail!("point {number}: the last bracket {low:e} to {high:e} was not tried with a failing low and a passing high end");
            }
            if !(high > low && high - low <= resolution * 1.001) {
                bail!("point {number}: the last bracket {low:e} to {high:e} is not within {resolution:e}");
            }
            if pulse {
                let last = &wider[wider.len().saturating_sub(WIDER_COUNT)..];
                let expected = wider_widths(high);
                let checked = last.len() == WIDER_COUNT
                    && last.iter().zip(&expected).all(|(&(offset, pass), &width)| pass && (offset - width).abs() <= PRINTED_SHARE * width);
                if !checked {
                    bail!("point {number}: the value {high:e} was not followed by {WIDER_COUNT} passing wider pulses ({last:?})");
                }
            }
            Ok(high)
        };
        out.push(PointResult { reference: columns[4][k], value, trials, margins, wider });
    }
    Ok(out)
}

// Fixed-offset results: the pass flag of each offset for one point
pub fn offset_values(results: &Results) -> Result<PointResult> {
    let columns = results.columns(&OFFSET_RESULTS, 1)?;
    let status = columns[1][0];
    let value = if status != 0.0 {
        Err(status_reason(status)?.to_string())
    } else if columns[2][0] != 0.0 {
        Err(status_reason(4.0)?.to_string())
    } else {
        Ok(0.0)
    };
    let (trials, margins) = trials_of(results, 1)?;
    Ok(PointResult { reference: columns[3][0], value, trials, margins, wider: Vec::new() })
}

// ---------------------------------------------------------------------------
// Sweep
// ---------------------------------------------------------------------------

// One constraint of one cell with one side state and constrained edge
#[derive(Clone, Debug)]
pub struct ConstraintSession {
    pub cell: usize,
    pub constraint: usize,
    pub state: usize,
    pub stimulus: ConstraintStimulus,
}

pub struct ConstraintSweep {
    pub benches: Vec<Bench>,
    pub thresholds: Thresholds,
    pub sessions: Vec<ConstraintSession>,
    values: HashMap<(usize, i64, i64), PointResult>,
    seeds: HashMap<(usize, i64, i64), f64>,
    reused: HashMap<(usize, usize, bool), Table>,
    pub runs: usize,
    pub counts: Vec<SearchCount>,
}

// Sessions, points and transients of one cell's constraint searches; a
// switching rule's point counts its reference too
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct SearchCount {
    pub sessions: usize,
    pub points: usize,
    pub transients: usize,
    pub restarts: usize,
}

impl SearchCount {
    pub fn per_point(&self) -> f64 {
        self.transients as f64 / self.points.max(1) as f64
    }
}

// Points are keyed to the femtosecond
fn key(value: f64) -> i64 {
    (value * 1e15).round() as i64
}

impl ConstraintSweep {
    pub fn new(benches: Vec<Bench>, thresholds: Thresholds) -> Result<ConstraintSweep> {
        let mut sessions = Vec::new();
        for (cell, bench) in benches.iter().enumerate() {
            for (number, constraint) in bench.cell.constraints.iter().enumerate() {
                for (state_number, state) in constraint.side_states.iter().enumerate() {
                    let kept = |rises: bool| constraint.edges.is_empty() || constraint.edges.iter().any(|edge| edge == if rises { "rise" } else { "fall" });
                    for rises in constraint_edges(&bench.cell, constraint, state)?.into_iter().filter(|&rises| kept(rises)) {
                        let stimulus = constraint_stimulus(&bench.cell, constraint, state, rises)?
                            .context("an edge that constraint_edges gave has no stimulus")?;
                        sessions.push(ConstraintSession { cell, constraint: number, state: state_number, stimulus });
                    }
                }
            }
        }
        let counts = vec![SearchCount::default(); benches.len()];
        Ok(ConstraintSweep { benches, thresholds, sessions, values: HashMap::new(), seeds: HashMap::new(), reused: HashMap::new(), runs: 0, counts })
    }

    // Seeds every point from the table of another corner's library, as the
    // aged corner is searched around the fresh one. The table holds the
    // greatest over the side states, so a constraint with several keeps the
    // predictions from its neighbours. A session whose table that library
    // lacks is refused; a point off its index is not seeded.
    pub fn seed_from(&mut self, library: &str, name: &str) -> Result<usize> {
        let mut seeded = 0;
        for (number, session) in self.sessions.iter().enumerate() {
            let constraint = &self.benches[session.cell].cell.constraints[session.constraint];
            if constraint.side_states.len() > 1 {
                continue;
            }
            let table_name = if session.stimulus.constrained_rises { "rise_constraint" } else { "fall_constraint" };
            let table = crate::liberty_reader::LibertyFile::parse(library, name)?.seconds_table(&crate::liberty_reader::ArcTable::new(&self.benches[session.cell].cell.name, &constraint.pin, &constraint.related_pin, &constraint.timing_type, table_name))?
                .with_context(|| format!("{name} holds no {table_name} for {}", self.describe(number)))?;
            let related: &[f64] = if table.index_2.is_empty() { &[0.0] } else { &table.index_2 };
            for (i, first) in table.index_1.iter().enumerate() {
                for (j, second) in related.iter().enumerate() {
                    self.seeds.insert((number, key(*first), key(*second)), table.values[i][j]);
                    seeded += 1;
                }
            }
        }
        Ok(seeded)
    }

    // Takes the tables of an earlier library of this corner whose index
    // equals the run's, so that their sessions are not searched again: a
    // two-axis table on the constraint index, a pulse width on the pulse
    // axis. No library written before the check of wider pulses holds a pulse
    // width on that axis, which came with the check, so a pulse width taken
    // has had it. Returns the tables of each kind taken, and of the run.
    pub fn reuse_from(&mut self, library: &str, name: &str, corner: &str, index: &ConstraintIndex) -> Result<Taken> {
        let parsed = crate::liberty_reader::LibertyFile::parse(library, name)?;
        let library_name = parsed.library().name()?;
        if library_name != format!("btikit_sg13g2_{corner}") {
            bail!("{name} is the library {library_name}, not one of {corner}");
        }
        let mut taken = Taken::default();
        for cell in 0..self.benches.len() {
            for constraint in 0..self.benches[cell].cell.constraints.len() {
                let pulse = self.is_pulse(cell, constraint);
                let (first_axis, second_axis): (&[f64], &[f64]) = if pulse { (&index.pulse, &[]) } else { (&index.constrained, &index.related) };
                let described = &self.benches[cell].cell.constraints[constraint];
                for rises in self.edges(cell, constraint) {
                    if pulse {
                        taken.pulses_of += 1;
                    } else {
                        taken.two_axis_of += 1;
                    }
                    let table_name = if rises { "rise_constraint" } else { "fall_constraint" };
                    let found = parsed.seconds_table(&crate::liberty_reader::ArcTable::new(&self.benches[cell].cell.name, &described.pin, &described.related_pin, &described.timing_type, table_name))?;
                    let Some(table) = found else { continue };
                    let equal = |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| key(*x) == key(*y));
                    if equal(&table.index_1, first_axis) && equal(&table.index_2, second_axis) {
                        self.reused.insert((cell, constraint, rises), table);
                        if pulse {
                            taken.pulses += 1;
                        } else {
                            taken.two_axis += 1;
                        }
                    }
                }
            }
        }
        Ok(taken)
    }

    pub fn is_pulse(&self, cell: usize, constraint: usize) -> bool {
        self.benches[cell].cell.constraints[constraint].timing_type == "min_pulse_width"
    }

    // Constrained edges that the sessions of one constraint cover, rising first
    pub fn edges(&self, cell: usize, constraint: usize) -> Vec<bool> {
        [true, false]
            .into_iter()
            .filter(|&rises| self.of(cell, constraint, rises).next().is_some())
            .collect()
    }

    fn of(&self, cell: usize, constraint: usize, rises: bool) -> impl Iterator<Item = (usize, &ConstraintSession)> {
        self.sessions
            .iter()
            .enumerate()
            .filter(move |(_, session)| session.cell == cell && session.constraint == constraint && session.stimulus.constrained_rises == rises)
    }

    // Searches every point of the grid that no earlier call covered. A session
    // runs one whole table: the rows (one related transition each) in
    // ascending order, and in each row the constrained transitions in
    // ascending order, each predicted from its neighbours. Tables and side
    // states run in parallel.
    pub fn measure(&mut self, runner: &Runner, index: &ConstraintIndex) -> Result<()> {
        let mut jobs = Vec::new();
        let mut tables = Vec::new();
        for (number, session) in self.sessions.iter().enumerate() {
            if self.reused.contains_key(&(session.cell, session.constraint, session.stimulus.constrained_rises)) {
                continue;
            }
            let pulse = session.stimulus.kind == CheckKind::PulseWidth;
            let (first_axis, related_axis): (&[f64], &[f64]) = if pulse { (&index.pulse, &[0.0]) } else { (&index.constrained, &index.related) };
            let mut points = Vec::new();
            let mut known = Vec::new();
            for &second in related_axis {
                for &first in first_axis {
                    match self.values.get(&(number, key(first), key(second))) {
                        Some(PointResult { value: Ok(value), .. }) => known.push((second, first, *value)),
                        Some(_) => {}
                        None => points.push(ConstraintPoint {
                            constrained: first,
                            related: second,
                            seed: self.seeds.get(&(number, key(first), key(second))).copied(),
                        }),
                    }
                }
            }
            if points.is_empty() {
                continue;
            }
            let bench = &self.benches[session.cell];
            let constraint = &bench.cell.constraints[session.constraint];
            let name = format!(
                "{}_{}_{}_s{}_{}_n{}",
                bench.cell.name,
                constraint.pin,
                constraint.timing_type,
                session.state,
                if session.stimulus.constrained_rises { "rise" } else { "fall" },
                points.len()
            );
            jobs.push(bench.constraint_job_with(&name, &session.stimulus, &self.thresholds, &points, &known, &Mode::Bisection)?);
            tables.push((number, points));
        }

        // Large tables first, so that no long session starts last
        let mut order: Vec<usize> = (0..jobs.len()).collect();
        order.sort_by(|&a, &b| {
            let cost = |k: usize| tables[k].1.iter().map(|point| 1e-10 + point.constrained + point.related).sum::<f64>();
            cost(b).total_cmp(&cost(a))
        });
        let ordered: Vec<Job> = order.iter().map(|&k| jobs[k].clone()).collect();
        let results = runner.run_all(&ordered)?;
        self.runs += ordered.len();
        for (&k, results) in order.iter().zip(results) {
            let (session, points) = &tables[k];
            let pulse = self.sessions[*session].stimulus.kind == CheckKind::PulseWidth;
            let values = search_values(&results, points.len(), RESOLUTION, pulse).with_context(|| format!("session {}", jobs[k].name))?;
            let count = &mut self.counts[self.sessions[*session].cell];
            count.sessions += 1;
            for (point, value) in points.iter().zip(values) {
                count.transients += value.transients() + usize::from(self.sessions[*session].stimulus.launch.is_some());
                count.restarts += value.restarts();
                count.points += 1;
                self.values.insert((*session, key(point.constrained), key(point.related)), value);
            }
        }
        Ok(())
    }

    pub fn describe(&self, session: usize) -> String {
        let session = &self.sessions[session];
        let bench = &self.benches[session.cell];
        let constraint = &bench.cell.constraints[session.constraint];
        format!(
            "{} {} {} {} to {} with {:?}",
            bench.cell.name,
            constraint.timing_type,
            constraint.pin,
            if session.stimulus.constrained_rises { "rise" } else { "fall" },
            constraint.related_pin,
            constraint.side_states[session.state]
        )
    }

    pub fn point(&self, session: usize, constrained: f64, related: f64) -> Result<&PointResult> {
        let related = if self.sessions[session].stimulus.kind == CheckKind::PulseWidth { 0.0 } else { related };
        self.values
            .get(&(session, key(constrained), key(related)))
            .with_context(|| format!("{}: no point at {constrained:e}, {related:e}", self.describe(session)))
    }

    // Greatest constraint over the side states of one constrained edge
    pub fn greatest(&self, cell: usize, constraint: usize, rises: bool, constrained: f64, related: f64) -> Result<f64> {
        let mut greatest: Option<f64> = None;
        for (number, _) in self.of(cell, constraint, rises) {
            let value = match &self.point(number, constrained, related)?.value {
                Ok(value) => *value,
                Err(reason) => bail!("{} at {constrained:e}, {related:e}: {reason}", self.describe(number)),
            };
            greatest = Some(greatest.map_or(value, |kept: f64| kept.max(value)));
        }
        greatest.with_context(|| format!("cell {cell} constraint {constraint}: no session for that edge"))
    }

    // Table of one constrained edge on the index; a pulse width takes the
    // pulse axis
    pub fn table(&self, cell: usize, constraint: usize, rises: bool, index: &ConstraintIndex) -> Result<Table> {
        if let Some(table) = self.reused.get(&(cell, constraint, rises)) {
            return Ok(table.clone());
        }
        if self.is_pulse(cell, constraint) {
            let mut values = Vec::new();
            for &value in &index.pulse {
                values.push(vec![self.greatest(cell, constraint, rises, value, 0.0)?]);
            }
            return Ok(Table { index_1: index.pulse.clone(), index_2: Vec::new(), values });
        }
        let mut values = Vec::new();
        for &first in &index.constrained {
            let mut row = Vec::new();
            for &second in &index.related {
                row.push(self.greatest(cell, constraint, rises, first, second)?);
            }
            values.push(row);
        }
        Ok(Table { index_1: index.constrained.clone(), index_2: index.related.clone(), values })
    }
}

// Constraint tables taken from an earlier library, of each kind, against the
// tables of that kind in the run
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Taken {
    pub two_axis: usize,
    pub two_axis_of: usize,
    pub pulses: usize,
    pub pulses_of: usize,
}

impl std::ops::AddAssign for Taken {
    fn add_assign(&mut self, other: Taken) {
        self.two_axis += other.two_axis;
        self.two_axis_of += other.two_axis_of;
        self.pulses += other.pulses;
        self.pulses_of += other.pulses_of;
    }
}
