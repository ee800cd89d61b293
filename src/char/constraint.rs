// ---------------------------------------------------------------------------
// constraint.rs    constraint testbench and bisection results
// ---------------------------------------------------------------------------

use super::deck::{Bench, FIRST_EDGE, SETTLE_FIXED, STOP_OFFSET, number};
use super::sequential::{SEQUENTIAL_RESISTANCE, level_text, pin_levels, pwl_text, vector_points, vector_time};
use super::{Edge, Thresholds};
use crate::model::Table;
use crate::runner::{Job, Results, Runner};
use crate::storage::{CheckKind, ConstraintStimulus, Launch, constraint_edges, constraint_stimulus};
use std::collections::HashMap;
use anyhow::{Context, Result, bail};
use minijinja::{Environment, context};

const CONSTRAINT_TEMPLATE: &str = include_str!("../../decks/constraint.sp.j2");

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

// Halving stops at the resolution, and by count at the latest: 15 halvings take
// a 6.2 ns bracket below 0.25 ps, with room for the 6-digit offsets of the loop.
pub const RESOLUTION: f64 = 0.25e-12;
pub const HALVINGS: usize = 15;

// Half width of a bracket around the neighbour's prediction, plus half the
// predicted change. With one neighbour the prediction is its value, and half
// the transition step is added instead: setup of sg13g2_dfrbp_1 grows about
// 0.4 ps for every picosecond of data transition.
pub const NEIGHBOUR_WINDOW: f64 = 8e-12;

// Pass rule: delay from the launching edge at most 1.10 times the reference,
// and the output within 10 % of VDD of its rail once settled
pub const DELAY_FACTOR: f64 = 1.10;
pub const KEPT_SHARE: f64 = 0.10;

pub const CONSTRAINT_RESULTS: [&str; 5] = ["c_point", "c_status", "c_low", "c_high", "c_reference"];
pub const OFFSET_RESULTS: [&str; 4] = ["c_point", "c_status", "c_unknown", "c_reference"];
pub const TRIAL_RESULTS: [&str; 3] = ["c_trial", "c_offset", "c_pass"];

// One table point: the constrained and the related pin's transition (the
// related one is unused by a pulse), and a value to start the bracket from
// in place of a neighbour's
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
    FIRST_EDGE + stimulus.vectors.len().saturating_sub(1) as f64 * vector_time(CONSTRAINT_LOAD)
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
// Deck
// ---------------------------------------------------------------------------

// How a session is run: bisection of every point, or the given offsets with
// an optional waveform dump of each transient
#[derive(Clone, Debug, PartialEq)]
pub enum Mode {
    Bisection,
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

        // Per point ramps, and the slope that carries the neighbours' values on
        let t0 = event_start(stimulus);
        let mut rendered = Vec::new();
        for (k, point) in points.iter().enumerate() {
            let (lead, tail) = lead_and_tail(thresholds, point.constrained, constrained, vdd);
            if pulse {
                let (back_lead, back_tail) = lead_and_tail(thresholds, point.constrained, edge_of(!stimulus.constrained_rises), vdd);
                if (back_lead - lead).abs() > 1e-18 || (back_tail - tail).abs() > 1e-18 {
                    bail!("{name}: the two edges of a pulse need equal ramps, which these thresholds do not give");
                }
            }
            let (related_lead, related_tail) = lead_and_tail(thresholds, point.related, edge_of(stimulus.related_rises), vdd);
            let slope = if k >= 2 {
                let (x0, x1, x2) = (points[k - 2].constrained, points[k - 1].constrained, point.constrained);
                if x1 == x0 { 0.0 } else { (x2 - x1) / (x1 - x0) }
            } else {
                0.0
            };
            rendered.push(context! {
                number => k + 1,
                constrained => number(point.constrained),
                related => number(point.related),
                lead => number(lead),
                tail => number(tail),
                related_lead => number(related_lead),
                related_tail => number(related_tail),
                slope => number(slope),
                step => number(if k >= 1 && point.seed.is_none() { (point.constrained - points[k - 1].constrained).abs() } else { 0.0 }),
                seeded => point.seed.is_some(),
                bracket_low => number(bracket(stimulus.kind, lead + tail).0),
                bracket_high => number(bracket(stimulus.kind, lead + tail).1),
                seed => number(point.seed.unwrap_or(0.0)),
            });
        }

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
            Mode::Bisection => (Vec::new(), None),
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

        let environment = Environment::new();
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
                window => number(NEIGHBOUR_WINDOW),
                resolution => number(RESOLUTION),
                resolution_guard => number(RESOLUTION * 1.0004),
                halvings => HALVINGS,
                points => rendered,
                offsets => offsets,
                dump => dump.is_some(),
                dump_prefix => dump.unwrap_or_default(),
                constrained_node => Bench::node(&stimulus.pin),
                related_node => Bench::node(&stimulus.related),
            },
        )?;
        let results: Vec<&str> = match mode {
            Mode::Bisection => CONSTRAINT_RESULTS.iter().chain(&TRIAL_RESULTS).copied().collect(),
            Mode::Offsets { .. } => OFFSET_RESULTS.iter().chain(&TRIAL_RESULTS).copied().collect(),
        };
        let mut job = Job::new(name, deck, &results);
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

pub fn status_reason(status: f64) -> Result<&'static str> {
    Ok(match status {
        1.0 => "both ends of the bracket pass",
        2.0 => "both ends of the bracket fail",
        3.0 => "the failing end of the bracket passes and the passing end fails",
        4.0 => "the output did not start from its known level",
        5.0 => "the reference transient does not switch and keep its level",
        other => bail!("status {other} is none that the deck prints"),
    })
}

// One point of a session: the constraint (the passing end of the last
// bracket) or the reason that the point failed, with every transient tried
#[derive(Clone, Debug, PartialEq)]
pub struct PointResult {
    pub reference: f64,
    pub value: std::result::Result<f64, String>,
    pub trials: Vec<(f64, bool)>,
}

fn trials_of(results: &Results, point: usize) -> Result<Vec<(f64, bool)>> {
    let count = results.all("c_trial").len();
    let columns = results.columns(&TRIAL_RESULTS, count)?;
    let mut trials = Vec::new();
    for k in 0..count {
        if columns[0][k].fract() != 0.0 {
            bail!("trial of point {} is not a whole point number", columns[0][k]);
        }
        if columns[0][k] as usize != point {
            continue;
        }
        let pass = match columns[2][k] {
            value if value == 1.0 => true,
            value if value == 0.0 => false,
            other => bail!("point {point}: pass flag {other} is neither 1 nor 0"),
        };
        trials.push((columns[1][k], pass));
    }
    Ok(trials)
}

// Bisection results in the order of the points. A point with status 0 must
// show its last bracket: the low end tried and failed, the high end tried and
// passed, at most the resolution apart.
pub fn constraint_values(results: &Results, count: usize) -> Result<Vec<PointResult>> {
    let columns = results.columns(&CONSTRAINT_RESULTS, count)?;
    let mut out = Vec::new();
    for k in 0..count {
        let number = k + 1;
        if columns[0][k] != number as f64 {
            bail!("point {} printed where point {number} was expected", columns[0][k]);
        }
        let status = columns[1][k];
        let (low, high) = (columns[2][k], columns[3][k]);
        let trials = trials_of(results, number)?;
        let value = if status != 0.0 {
            Err(status_reason(status).with_context(|| format!("point {number}"))?.to_string())
        } else {
            let failed = trials.iter().any(|&(offset, pass)| offset == low && !pass);
            let passed = trials.iter().any(|&(offset, pass)| offset == high && pass);
            if !(failed && passed) {
                bail!("point {number}: the last bracket {low:e} to {high:e} was not tried with a failing low and a passing high end");
            }
            if !(high > low && high - low <= RESOLUTION * 1.001) {
                bail!("point {number}: the last bracket {low:e} to {high:e} is not within {RESOLUTION:e}");
            }
            Ok(high)
        };
        out.push(PointResult { reference: columns[4][k], value, trials });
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
    Ok(PointResult { reference: columns[3][0], value, trials: trials_of(results, 1)? })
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
    pub runs: usize,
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
        Ok(ConstraintSweep { benches, thresholds, sessions, values: HashMap::new(), runs: 0 })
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

    // Bisects every point of the grid that no earlier call covered. A session
    // runs one row: the constrained transitions in ascending order at one
    // related transition, each bracket started from its neighbours.
    pub fn measure(&mut self, runner: &Runner, constrained: &[f64], related: &[f64]) -> Result<()> {
        let mut jobs = Vec::new();
        let mut rows = Vec::new();
        for (number, session) in self.sessions.iter().enumerate() {
            let pulse = session.stimulus.kind == CheckKind::PulseWidth;
            let related_axis: &[f64] = if pulse { &[0.0] } else { related };
            for (row, &related) in related_axis.iter().enumerate() {
                let points: Vec<ConstraintPoint> = constrained
                    .iter()
                    .filter(|&&value| !self.values.contains_key(&(number, key(value), key(related))))
                    .map(|&value| ConstraintPoint { constrained: value, related, seed: None })
                    .collect();
                if points.is_empty() {
                    continue;
                }
                let bench = &self.benches[session.cell];
                let constraint = &bench.cell.constraints[session.constraint];
                let name = format!(
                    "{}_{}_{}_s{}_{}_r{row}_n{}",
                    bench.cell.name,
                    constraint.pin,
                    constraint.timing_type,
                    session.state,
                    if session.stimulus.constrained_rises { "rise" } else { "fall" },
                    points.len()
                );
                jobs.push(bench.constraint_job(&name, &session.stimulus, &self.thresholds, &points, &Mode::Bisection)?);
                rows.push((number, points));
            }
        }

        // Slow related edges and long rows first, so that no long session starts last
        let mut order: Vec<usize> = (0..jobs.len()).collect();
        order.sort_by(|&a, &b| {
            let cost = |k: usize| rows[k].1.iter().map(|point| point.constrained + point.related).sum::<f64>();
            cost(b).total_cmp(&cost(a))
        });
        let ordered: Vec<Job> = order.iter().map(|&k| jobs[k].clone()).collect();
        let results = runner.run_all(&ordered)?;
        self.runs += ordered.len();
        for (&k, results) in order.iter().zip(results) {
            let (session, points) = &rows[k];
            let values = constraint_values(&results, points.len()).with_context(|| format!("session {}", jobs[k].name))?;
            for (point, value) in points.iter().zip(values) {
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

    pub fn table(&self, cell: usize, constraint: usize, rises: bool, constrained: &[f64], related: &[f64]) -> Result<Table> {
        if self.is_pulse(cell, constraint) {
            let mut values = Vec::new();
            for &value in constrained {
                values.push(vec![self.greatest(cell, constraint, rises, value, 0.0)?]);
            }
            return Ok(Table { index_1: constrained.to_vec(), index_2: Vec::new(), values });
        }
        let mut values = Vec::new();
        for &first in constrained {
            let mut row = Vec::new();
            for &second in related {
                row.push(self.greatest(cell, constraint, rises, first, second)?);
            }
            values.push(row);
        }
        Ok(Table { index_1: constrained.to_vec(), index_2: related.to_vec(), values })
    }
}
