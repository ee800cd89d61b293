// ---------------------------------------------------------------------------
// deck.rs    delay and capacitance testbenches and their results
// ---------------------------------------------------------------------------

use super::stages::Probe;
use super::{Edge, Thresholds};
use crate::cells::{ArcDescription, CellDescription, SideState};
use crate::kit::{Corner, Kit};
use crate::netlist::parse_subckt;
use crate::runner::{Job, Results};
use anyhow::{Context, Result, bail};
use minijinja::{Environment, Value, context};
use std::path::{Path, PathBuf};

const DELAY_TEMPLATE: &str = include_str!("../../decks/delay.sp.j2");
const CAPACITANCE_TEMPLATE: &str = include_str!("../../decks/capacitance.sp.j2");

// ---------------------------------------------------------------------------
// Timing rules
// ---------------------------------------------------------------------------

// Start of the input ramp
pub const FIRST_EDGE: f64 = 100e-12;

// Settling allowance after a ramp. 100 kOhm times the load is more than ten
// time constants of the weakest stack of the single-drive cells.
pub const SETTLE_FIXED: f64 = 1e-9;

// The stop time is moved 0.37 ps off the round times of the bench. In
// btikit grid --corner tt_1p20V_125C a stop of exactly 1.3375 ns (82.5 ps
// transition, 1 fF) made ngspice abort there with "timestep too small", and
// the same deck stopped 0.1 ps to 25 ps later did not.
pub const STOP_OFFSET: f64 = 0.37e-12;
pub const SETTLE_RESISTANCE: f64 = 100e3;

// Maximum step, a fiftieth of a rough output 20-80 % time. 3 kOhm times the
// load is close to the fastest edge of the described cells (sg13g2_inv_1
// falling), and the 8 ps floor is near that edge at 1 fF. The test
// maximum_step_is_converged holds a step four times finer to 0.1 %.
pub const STEP_FLOOR: f64 = 8e-12;
pub const STEP_INPUT_SHARE: f64 = 0.05;
pub const STEP_RESISTANCE: f64 = 3e3;
pub const STEP_DIVISOR: f64 = 50.0;

// An output level more than this share of VDD from its rail fails the point
pub const SETTLED_SHARE: f64 = 0.01;

// The last level is read a little before the stop time, because ngspice refuses
// a find at the very last time point when it falls short of the stop by rounding.
pub const LAST_LEVEL_SHARE: f64 = 0.01;

// Capacitance bench: input transition and the load on every output
pub const CAPACITANCE_TRANSITION: f64 = 100e-12;
pub const CAPACITANCE_LOAD: f64 = 10e-15;

pub fn settle_window(thresholds: &Thresholds, transition: f64, load: f64) -> f64 {
    let ramp = thresholds.ramp_time(transition, Edge::Rise).max(thresholds.ramp_time(transition, Edge::Fall));
    ramp + SETTLE_FIXED + SETTLE_RESISTANCE * load
}

pub fn max_step(transition: f64, load: f64) -> f64 {
    (STEP_FLOOR + STEP_INPUT_SHARE * transition + STEP_RESISTANCE * load) / STEP_DIVISOR
}

pub fn number(value: f64) -> String {
    format!("{value:.6e}")
}

// Waveform file of one probed transient: the position of its load in the
// session, and the edge of the input ramp
pub fn probe_file(job: &str, position: usize, input: Edge) -> String {
    format!("{job}_{position}_{}.txt", input.word())
}

// ---------------------------------------------------------------------------
// Bench of one cell
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Bench {
    pub header: String,
    pub vdd: f64,
    pub netlist: PathBuf,
    pub cell: CellDescription,
    pub ports: Vec<String>,
    // inner nets written out after each transient, from none to all; a
    // library run probes nothing
    pub probes: Option<Vec<String>>,
}

impl Bench {
    // The netlist is the written file of the corner, read back for its port order.
    pub fn new(kit: &Kit, corner: &Corner, netlist: &Path, cell: &CellDescription) -> Result<Bench> {
        let text = std::fs::read_to_string(netlist).with_context(|| format!("reading {}", netlist.display()))?;
        let subckt = parse_subckt(&text, &cell.name).with_context(|| format!("in {}", netlist.display()))?;
        let netlist = std::path::absolute(netlist)?;
        let bench = Bench { header: corner.deck_header(kit), vdd: corner.vdd, netlist, cell: cell.clone(), ports: subckt.ports, probes: None };
        bench.connections()?;
        for pin in &bench.cell.pins {
            if !bench.ports.iter().any(|port| port == &pin.name) {
                bail!("{}: pin {} is not a port of the netlist", cell.name, pin.name);
            }
        }
        Ok(bench)
    }

    pub fn node(pin: &str) -> String {
        format!("n_{}", pin.to_ascii_lowercase())
    }

    pub fn connections(&self) -> Result<String> {
        let mut nodes = Vec::new();
        for port in &self.ports {
            let node = match port.to_ascii_uppercase().as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "0".to_string(),
                _ if self.cell.pin(port).is_some() => Bench::node(port),
                _ => bail!("{}: port {port} is neither a described pin nor a supply", self.cell.name),
            };
            nodes.push(node);
        }
        Ok(nodes.join(" "))
    }

    // Nets that a probed transient writes, with their vectors: the arc's
    // input and output, then each inner net of the cell instance
    pub fn probes_of(&self, arc: &ArcDescription) -> Vec<Probe> {
        let mut probes: Vec<Probe> = [&arc.related_pin, &arc.pin].iter().map(|pin| Probe { net: pin.to_string(), vector: format!("v({})", Bench::node(pin)) }).collect();
        for net in self.probes.iter().flatten() {
            probes.push(Probe { net: net.clone(), vector: format!("v(x{}.{})", self.cell.name, net.to_ascii_lowercase()) });
        }
        probes
    }

    pub(super) fn probe_text(&self, arc: &ArcDescription) -> String {
        if self.probes.is_some() { self.probes_of(arc).iter().map(|probe| probe.vector.as_str()).collect::<Vec<_>>().join(" ") } else { String::new() }
    }

    fn sides(&self, state: &SideState) -> Vec<Value> {
        state
            .iter()
            .map(|(pin, level)| context! { node => Bench::node(pin), level => if *level == 1 { "{vdd}" } else { "0" } })
            .collect()
    }

    // ---------------------------------------------------------------------------
    // Delay and slew
    // ---------------------------------------------------------------------------

    pub fn delay_job(
        &self,
        name: &str,
        arc: &ArcDescription,
        state: &SideState,
        thresholds: &Thresholds,
        transition: f64,
        loads: &[f64],
    ) -> Result<Job> {
        if loads.is_empty() {
            bail!("{name}: no loads");
        }
        let (after_rise, after_fall) = output_edges(arc);
        let vdd = self.vdd;
        let (after_rise_slew_from, after_rise_slew_to) = thresholds.slew_levels(after_rise, vdd);
        let (after_fall_slew_from, after_fall_slew_to) = thresholds.slew_levels(after_fall, vdd);

        let mut files = Vec::new();
        let points: Vec<Value> = session_order(loads)
            .into_iter()
            .enumerate()
            .map(|(position, index)| {
                let load = loads[index];
                let window = settle_window(thresholds, transition, load);
                let (rise_file, fall_file) = (probe_file(name, position, Edge::Rise), probe_file(name, position, Edge::Fall));
                if self.probes.is_some() {
                    files.extend([rise_file.clone(), fall_file.clone()]);
                }
                context! {
                    load => number(load),
                    step => number(max_step(transition, load)),
                    stop => number(FIRST_EDGE + window + STOP_OFFSET),
                    settled => number(FIRST_EDGE + (1.0 - LAST_LEVEL_SHARE) * window),
                    rise_file => rise_file,
                    fall_file => fall_file,
                }
            })
            .collect();

        let environment = Environment::new();
        let deck = environment.render_str(
            DELAY_TEMPLATE,
            context! {
                title => format!("{} delay {} to {}, transition {}", self.cell.name, arc.related_pin, arc.pin, number(transition)),
                header => &self.header,
                netlist => self.netlist.display().to_string(),
                sides => self.sides(state),
                vdd => number(vdd),
                first => number(FIRST_EDGE),
                rise_ramp => number(thresholds.ramp_time(transition, Edge::Rise)),
                fall_ramp => number(thresholds.ramp_time(transition, Edge::Fall)),
                points => points,
                input => Bench::node(&arc.related_pin),
                output => Bench::node(&arc.pin),
                cell => &self.cell.name,
                connections => self.connections()?,
                input_rise => number(thresholds.input_level(Edge::Rise, vdd)),
                input_fall => number(thresholds.input_level(Edge::Fall, vdd)),
                after_rise => after_rise.word(),
                after_fall => after_fall.word(),
                after_rise_delay_level => number(thresholds.output_level(after_rise, vdd)),
                after_fall_delay_level => number(thresholds.output_level(after_fall, vdd)),
                after_rise_slew_from => number(after_rise_slew_from),
                after_rise_slew_to => number(after_rise_slew_to),
                after_fall_slew_from => number(after_fall_slew_from),
                after_fall_slew_to => number(after_fall_slew_to),
                probes => self.probe_text(arc),
            },
        )?;
        Ok(Job::new(name, deck, &DELAY_RESULTS).with_files(files))
    }

    // ---------------------------------------------------------------------------
    // Capacitance
    // ---------------------------------------------------------------------------

    // Every output carries CAPACITANCE_LOAD, and the other inputs take the pin's
    // capacitance state, or else the first side state of the first arc from it.
    pub fn capacitance_job(&self, name: &str, pin: &str, thresholds: &Thresholds) -> Result<Job> {
        let described = self.cell.pin(pin).with_context(|| format!("{}: no pin {pin}", self.cell.name))?;
        let (state, watched) = match (&described.capacitance_state, self.cell.arcs.iter().find(|arc| arc.related_pin == pin)) {
            (Some(state), _) => {
                let first = self.cell.outputs().first().map(|output| output.name.clone());
                (state.clone(), first.with_context(|| format!("{}: no output", self.cell.name))?)
            }
            (None, Some(arc)) => (arc.side_states[0].clone(), arc.pin.clone()),
            (None, None) => bail!("{}: no arc from {pin} and no capacitance state, so its side inputs are unknown", self.cell.name),
        };
        let window = settle_window(thresholds, CAPACITANCE_TRANSITION, CAPACITANCE_LOAD);
        let second = FIRST_EDGE + window;
        let stop = second + window;
        let loads: Vec<Value> = self
            .cell
            .outputs()
            .iter()
            .map(|output| context! { node => Bench::node(&output.name), value => number(CAPACITANCE_LOAD) })
            .collect();

        let environment = Environment::new();
        let deck = environment.render_str(
            CAPACITANCE_TEMPLATE,
            context! {
                title => format!("{} capacitance of {pin}", self.cell.name),
                header => &self.header,
                netlist => self.netlist.display().to_string(),
                sides => self.sides(&state),
                input => Bench::node(pin),
                output => Bench::node(&watched),
                first => number(FIRST_EDGE),
                first_end => number(FIRST_EDGE + thresholds.ramp_time(CAPACITANCE_TRANSITION, Edge::Rise)),
                second => number(second),
                second_end => number(second + thresholds.ramp_time(CAPACITANCE_TRANSITION, Edge::Fall)),
                stop => number(stop),
                settled => number(stop - LAST_LEVEL_SHARE * window),
                step => number(max_step(CAPACITANCE_TRANSITION, CAPACITANCE_LOAD)),
                cell => &self.cell.name,
                connections => self.connections()?,
                loads => loads,
            },
        )?;
        Ok(Job::new(name, deck, &CAPACITANCE_RESULTS))
    }
}

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

pub const DELAY_RESULTS: [&str; 8] =
    ["rise_start", "rise_delay", "rise_slew", "rise_end", "fall_start", "fall_delay", "fall_slew", "fall_end"];
pub const CAPACITANCE_RESULTS: [&str; 4] = ["level_first", "level_second", "charge_rise", "charge_fall"];

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgeValues {
    pub delay: f64,
    pub slew: f64,
}

// Delay and table slew of one point, by output edge
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PointValues {
    pub rise: EdgeValues,
    pub fall: EdgeValues,
}

impl PointValues {
    pub fn edge(&self, edge: Edge) -> EdgeValues {
        match edge {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }
}

// Output edges that follow a rising and a falling input
pub fn output_edges(arc: &ArcDescription) -> (Edge, Edge) {
    if arc.timing_sense == "positive_unate" { (Edge::Rise, Edge::Fall) } else { (Edge::Fall, Edge::Rise) }
}

fn rail(edge: Edge, vdd: f64) -> f64 {
    match edge {
        Edge::Rise => vdd,
        Edge::Fall => 0.0,
    }
}

fn check_level(what: &str, level: f64, expected: f64, vdd: f64) -> Result<()> {
    if (level - expected).abs() > SETTLED_SHARE * vdd {
        bail!("{what}: output at {level:.4} V, not settled at {expected:.4} V");
    }
    Ok(())
}

// Loads run largest first. ngspice keeps the stop time of an earlier tran in
// the session as a breakpoint, and in btikit grid --corner tt_1p20V_125C a
// later, longer tran stopped there with "timestep too small" (sg13g2_inv_1 and
// sg13g2_nor2_1 at 300 fF), so every stale breakpoint must lie beyond the stop
// of the run in progress.
pub fn session_order(loads: &[f64]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..loads.len()).collect();
    order.sort_by(|&a, &b| loads[b].total_cmp(&loads[a]));
    order
}

fn values_of<'a>(results: &'a Results, name: &str, count: usize) -> Result<&'a [f64]> {
    let values = results.all(name);
    if values.len() != count {
        bail!("{} values of {name} for {count} loads", values.len());
    }
    Ok(values)
}

pub fn delay_values(
    results: &Results,
    arc: &ArcDescription,
    thresholds: &Thresholds,
    vdd: f64,
    loads: &[f64],
) -> Result<Vec<PointValues>> {
    let (after_rise, after_fall) = output_edges(arc);
    let count = loads.len();
    let rise_start = values_of(results, "rise_start", count)?;
    let rise_delay = values_of(results, "rise_delay", count)?;
    let rise_slew = values_of(results, "rise_slew", count)?;
    let rise_end = values_of(results, "rise_end", count)?;
    let fall_start = values_of(results, "fall_start", count)?;
    let fall_delay = values_of(results, "fall_delay", count)?;
    let fall_slew = values_of(results, "fall_slew", count)?;
    let fall_end = values_of(results, "fall_end", count)?;

    let mut points = vec![None; count];
    for (i, &index) in session_order(loads).iter().enumerate() {
        let load = loads[index];
        let what = format!("load {load:e}");
        check_level(&format!("{what}, before the input rises"), rise_start[i], rail(after_fall, vdd), vdd)?;
        check_level(&format!("{what}, after the input rose"), rise_end[i], rail(after_rise, vdd), vdd)?;
        check_level(&format!("{what}, before the input falls"), fall_start[i], rail(after_rise, vdd), vdd)?;
        check_level(&format!("{what}, after the input fell"), fall_end[i], rail(after_fall, vdd), vdd)?;
        if rise_slew[i] <= 0.0 || fall_slew[i] <= 0.0 {
            bail!("{what}: output slew is not positive");
        }
        let on_rise = EdgeValues { delay: rise_delay[i], slew: thresholds.table_slew(rise_slew[i]) };
        let on_fall = EdgeValues { delay: fall_delay[i], slew: thresholds.table_slew(fall_slew[i]) };
        points[index] = Some(match after_rise {
            Edge::Fall => PointValues { rise: on_fall, fall: on_rise },
            Edge::Rise => PointValues { rise: on_rise, fall: on_fall },
        });
    }
    Ok(points.into_iter().flatten().collect())
}

// Rise and fall capacitance in farads
pub fn capacitance_values(results: &Results, vdd: f64) -> Result<(f64, f64)> {
    // The output of the arc must have settled at a rail before each charge
    // window closes, or part of the charge is still to come.
    for (what, name) in [("after the input rose", "level_first"), ("after the input fell", "level_second")] {
        let level = results.get(name)?;
        let rail = if level > 0.5 * vdd { vdd } else { 0.0 };
        check_level(&format!("output {what}"), level, rail, vdd)?;
    }

    // The source current is positive from its plus node through the source, so the
    // charge it delivers on the rising ramp is negative.
    let rise = -results.get("charge_rise")? / vdd;
    let fall = results.get("charge_fall")? / vdd;
    if rise <= 0.0 || fall <= 0.0 {
        bail!("input charge has the wrong sign: rise {rise:e} F, fall {fall:e} F");
    }
    Ok((rise, fall))
}
