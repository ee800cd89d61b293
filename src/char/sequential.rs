// ---------------------------------------------------------------------------
// sequential.rs    flip-flop and latch delay testbench
// ---------------------------------------------------------------------------

use super::deck::{
    Bench, EdgeValues, FIRST_EDGE, LAST_LEVEL_SHARE, SETTLE_FIXED, SETTLED_SHARE, STEP_FLOOR,
    STEP_RESISTANCE, STOP_OFFSET, number, probe_file, session_order,
};
use super::{Edge, Thresholds};
use crate::cells::ArcDescription;
use crate::runner::{Job, Results};
use crate::storage::{Levels, Stimulus};
use anyhow::{Context, Result, bail};
use minijinja::{Environment, Value, context};

const SEQUENTIAL_TEMPLATE: &str = include_str!("../../decks/sequential.sp.j2");

// ---------------------------------------------------------------------------
// Timing rules
// ---------------------------------------------------------------------------

// Each vector before the timed edge is held 0.4 ns plus 20 kOhm times the
// load, and the transient ends 1 ns plus as much after the timed ramp. The
// output stages of these cells are at least as strong as sg13g2_inv_1, whose
// 300 fF edge settles to 1 % within 5 ns; the level checks fail a run that has
// not settled.
pub const VECTOR_FIXED: f64 = 0.4e-9;
pub const VECTOR_EDGE: f64 = 50e-12;
pub const SEQUENTIAL_RESISTANCE: f64 = 20e3;

// A fifth of a rough output 20-80 % time at a fast input, and never above
// 10 ps. The output edge of a flip-flop does not slow down with its clock, so
// the input term of the combinational rule is left out: with it, sg13g2_dfrbp_1
// CLK to Q_N at 2.5 ns and 1 fF moved 4.4 % in slew at a step four times finer. Each step of
// a flip-flop costs about 0.7 ms, so the combinational fiftieth would cost five
// times as much. The cap is for the internal nodes, which switch as fast at
// any load: without it sg13g2_dfrbp_1 RESET_B to Q at 300 fF came out 2.4 %
// slow. The test sequential_step_is_converged holds a step four times finer.
pub const SEQUENTIAL_STEP_DIVISOR: f64 = 5.0;
pub const SEQUENTIAL_STEP_CAP: f64 = 10e-12;

pub const SEQUENTIAL_RESULTS: [&str; 4] = ["before", "delay", "slew", "after"];

pub fn vector_time(load: f64) -> f64 {
    VECTOR_FIXED + SEQUENTIAL_RESISTANCE * load
}

pub fn sequential_step(load: f64) -> f64 {
    ((STEP_FLOOR + STEP_RESISTANCE * load) / SEQUENTIAL_STEP_DIVISOR).min(SEQUENTIAL_STEP_CAP)
}

fn edge_of(rises: bool) -> Edge {
    if rises { Edge::Rise } else { Edge::Fall }
}

pub fn level_text(level: bool) -> &'static str {
    if level { "{vdd}" } else { "0" }
}

// Levels of one input through the vectors
pub fn pin_levels(vectors: &[Levels], pin: &str) -> Result<Vec<bool>> {
    vectors
        .iter()
        .map(|vector| vector.get(pin).copied())
        .collect::<Option<Vec<bool>>>()
        .with_context(|| format!("a vector leaves {pin} open"))
}

// Pwl text of a source; a pin that never moves holds its level to 1 s
pub fn pwl_text(levels: &[bool], points: &[String]) -> String {
    if points.len() == 1 { format!("0 {} 1 {}", level_text(levels[0]), level_text(levels[0])) } else { points.join(" ") }
}

// Pwl points of one input through the vectors: the DC level, then a 50 ps
// edge at each change, which the deck's first and vector parameters place
pub fn vector_points(levels: &[bool]) -> Vec<String> {
    let mut points = vec![format!("0 {}", level_text(levels[0]))];
    for change in 1..levels.len() {
        if levels[change] != levels[change - 1] {
            let at = format!("first+{}*vector", change - 1);
            points.push(format!("{{{at}}} {}", level_text(levels[change - 1])));
            points.push(format!("{{{at}+{}}} {}", number(VECTOR_EDGE), level_text(levels[change])));
        }
    }
    points
}

// Time of the timed edge and the end of the transient for one load
pub struct Timing {
    pub timed: f64,
    pub settled: f64,
    pub stop: f64,
}

pub fn timing(stimulus: &Stimulus, thresholds: &Thresholds, transition: f64, load: f64) -> Timing {
    let changes = stimulus.vectors.len().saturating_sub(1) as f64;
    let timed = FIRST_EDGE + changes * vector_time(load);
    let window = thresholds.ramp_time(transition, edge_of(stimulus.related_rises)) + SETTLE_FIXED + SEQUENTIAL_RESISTANCE * load;
    Timing { timed, settled: timed + (1.0 - LAST_LEVEL_SHARE) * window, stop: timed + window + STOP_OFFSET }
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

impl Bench {
    pub fn sequential_job(
        &self,
        name: &str,
        arc: &ArcDescription,
        stimulus: &Stimulus,
        thresholds: &Thresholds,
        transition: f64,
        loads: &[f64],
    ) -> Result<Job> {
        if loads.is_empty() {
            bail!("{name}: no loads");
        }
        if stimulus.vectors.is_empty() || stimulus.related != arc.related_pin {
            bail!("{name}: the stimulus is not for {}", arc.related_pin);
        }
        let vdd = self.vdd;
        let related = edge_of(stimulus.related_rises);
        let output = edge_of(stimulus.output_after);
        let last = stimulus.vectors.last().unwrap();
        let changes = stimulus.vectors.len() - 1;

        // One source a pin; a pin that never moves holds its level to 1 s
        let mut sources = Vec::new();
        for pin in self.cell.inputs() {
            let levels = pin_levels(&stimulus.vectors, &pin.name).with_context(|| name.to_string())?;
            let mut points = vector_points(&levels);
            if pin.name == stimulus.related {
                if last[&pin.name] == stimulus.related_rises {
                    bail!("{name}: {} is already at the level of its timed edge", pin.name);
                }
                let at = format!("first+{changes}*vector");
                points.push(format!("{{{at}}} {}", level_text(!stimulus.related_rises)));
                points.push(format!("{{{at}+ramp}} {}", level_text(stimulus.related_rises)));
            }
            sources.push(context! { node => Bench::node(&pin.name), points => pwl_text(&levels, &points) });
        }

        let (slew_from, slew_to) = thresholds.slew_levels(output, vdd);

        let mut files = Vec::new();
        let points: Vec<Value> = session_order(loads)
            .into_iter()
            .enumerate()
            .map(|(position, index)| {
                let load = loads[index];
                let timing = timing(stimulus, thresholds, transition, load);
                let file = probe_file(name, position, related);
                if self.probes.is_some() {
                    files.push(file.clone());
                }
                context! {
                    load => number(load),
                    vector => number(vector_time(load)),
                    step => number(sequential_step(load)),
                    stop => number(timing.stop),
                    timed => number(timing.timed),
                    settled => number(timing.settled),
                    file => file,
                }
            })
            .collect();

        let environment = Environment::new();
        let deck = environment.render_str(
            SEQUENTIAL_TEMPLATE,
            context! {
                title => format!(
                    "{} delay {} to {}, {} {}, transition {}",
                    self.cell.name, arc.related_pin, arc.pin, arc.related_pin, related.word(), number(transition)
                ),
                header => &self.header,
                netlist => self.netlist.display().to_string(),
                related => &arc.related_pin,
                first => number(FIRST_EDGE),
                ramp => number(thresholds.ramp_time(transition, related)),
                sources => sources,
                points => points,
                input => Bench::node(&arc.related_pin),
                output => Bench::node(&arc.pin),
                cell => &self.cell.name,
                connections => self.connections()?,
                input_level => number(thresholds.input_level(related, vdd)),
                delay_level => number(thresholds.output_level(output, vdd)),
                slew_from => number(slew_from),
                slew_to => number(slew_to),
                related_word => related.word(),
                output_word => output.word(),
                probes => self.probe_text(arc),
            },
        )?;
        Ok(Job::new(name, deck, &SEQUENTIAL_RESULTS).with_files(files))
    }
}

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

// Delay and table slew for each load, in the order given. The output must sit
// at the rail of the known state when the timed edge starts, and at the other
// rail before the stop.
pub fn sequential_values(
    results: &Results,
    stimulus: &Stimulus,
    thresholds: &Thresholds,
    vdd: f64,
    loads: &[f64],
) -> Result<Vec<EdgeValues>> {
    let count = loads.len();
    let columns = results.columns(&SEQUENTIAL_RESULTS, count)?;
    let rail = |level: bool| if level { vdd } else { 0.0 };
    let mut out = vec![None; count];
    for (i, &index) in session_order(loads).iter().enumerate() {
        let what = format!("load {:e}", loads[index]);
        let (before, delay, slew, after) = (columns[0][i], columns[1][i], columns[2][i], columns[3][i]);
        if (before - rail(stimulus.output_before)).abs() > SETTLED_SHARE * vdd {
            bail!("{what}: output at {before:.4} V when the timed edge starts, so the known state {} was not reached", u8::from(stimulus.output_before));
        }
        if (after - rail(stimulus.output_after)).abs() > SETTLED_SHARE * vdd {
            bail!("{what}: output at {after:.4} V before the stop, not settled at {:.4} V", rail(stimulus.output_after));
        }
        if !(slew > 0.0 && delay.is_finite()) {
            bail!("{what}: delay {delay:e} or slew {slew:e} is not usable");
        }
        out[index] = Some(EdgeValues { delay, slew: thresholds.table_slew(slew) });
    }
    Ok(out.into_iter().flatten().collect())
}
