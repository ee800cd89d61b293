// ---------------------------------------------------------------------------
// sweep.rs    delay and slew points of every arc and state
// ---------------------------------------------------------------------------

use super::deck::{Bench, EdgeValues, delay_values};
use super::sequential::sequential_values;
use super::table::slowest;
use super::{Edge, Thresholds};
use crate::model::Table;
use crate::runner::Runner;
use crate::storage::{Stimulus, related_edges, stimulus};
use anyhow::{Context, Result, anyhow, bail};
use std::collections::HashMap;

// cell, arc, side state, output edge is a rise, transition bits, load bits
type Key = (usize, usize, usize, bool, u64, u64);

// One timed edge of one side state. A combinational arc has no stimulus and
// gives both output edges from one session.
#[derive(Clone, Debug)]
pub struct Session {
    pub state: usize,
    pub stimulus: Option<Stimulus>,
}

impl Session {
    pub fn output_edges(&self) -> Vec<Edge> {
        match &self.stimulus {
            Some(stimulus) => vec![if stimulus.output_after { Edge::Rise } else { Edge::Fall }],
            None => vec![Edge::Rise, Edge::Fall],
        }
    }
}

pub struct Sweep {
    pub benches: Vec<Bench>,
    pub thresholds: Thresholds,
    // sessions of every arc, by cell and arc
    pub sessions: Vec<Vec<Vec<Session>>>,
    values: HashMap<Key, EdgeValues>,
    pub runs: usize,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Delay,
    Slew,
}

// The four tables of an arc
pub const TABLES: [(Edge, Kind, &str); 4] = [
    (Edge::Rise, Kind::Delay, "cell_rise"),
    (Edge::Rise, Kind::Slew, "rise_transition"),
    (Edge::Fall, Kind::Delay, "cell_fall"),
    (Edge::Fall, Kind::Slew, "fall_transition"),
];

fn is_rise(edge: Edge) -> bool {
    edge == Edge::Rise
}

impl Sweep {
    pub fn new(benches: Vec<Bench>, thresholds: Thresholds) -> Result<Sweep> {
        let mut sessions = Vec::new();
        for bench in &benches {
            let cell = &bench.cell;
            let mut arcs = Vec::new();
            for arc in &cell.arcs {
                let mut list = Vec::new();
                for (number, state) in arc.side_states.iter().enumerate() {
                    if cell.is_sequential() {
                        for rises in related_edges(cell, arc, state)? {
                            list.push(Session { state: number, stimulus: Some(stimulus(cell, arc, state, rises)?) });
                        }
                    } else {
                        list.push(Session { state: number, stimulus: None });
                    }
                }
                arcs.push(list);
            }
            sessions.push(arcs);
        }
        Ok(Sweep { benches, thresholds, sessions, values: HashMap::new(), runs: 0 })
    }

    // Output edges that an arc is timed on, rise first
    pub fn arc_edges(&self, cell: usize, arc: usize) -> Vec<Edge> {
        let edges: Vec<Edge> = self.sessions[cell][arc].iter().flat_map(Session::output_edges).collect();
        [Edge::Rise, Edge::Fall].into_iter().filter(|edge| edges.contains(edge)).collect()
    }

    // Tables of an arc, in the order of TABLES
    pub fn arc_tables(&self, cell: usize, arc: usize) -> Vec<(Edge, Kind, &'static str)> {
        let edges = self.arc_edges(cell, arc);
        TABLES.into_iter().filter(|(edge, _, _)| edges.contains(edge)).collect()
    }

    // Simulates every point of transitions by loads that is not known yet, one
    // ngspice session for each arc, side state, timed edge and transition.
    pub fn measure(&mut self, runner: &Runner, transitions: &[f64], loads: &[f64]) -> Result<()> {
        let mut jobs = Vec::new();
        let mut plans = Vec::new();
        for (cell, bench) in self.benches.iter().enumerate() {
            for (arc_number, arc) in bench.cell.arcs.iter().enumerate() {
                for (session_number, session) in self.sessions[cell][arc_number].iter().enumerate() {
                    let edges = session.output_edges();
                    for &transition in transitions {
                        let missing: Vec<f64> = loads
                            .iter()
                            .copied()
                            .filter(|load| {
                                edges.iter().any(|&edge| {
                                    !self.values.contains_key(&(cell, arc_number, session.state, is_rise(edge), transition.to_bits(), load.to_bits()))
                                })
                            })
                            .collect();
                        if missing.is_empty() {
                            continue;
                        }
                        let name = format!(
                            "{}_{}_{}_s{}_e{session_number}_n{}",
                            bench.cell.name,
                            arc.related_pin,
                            arc.pin,
                            session.state,
                            jobs.len()
                        );
                        let state = &arc.side_states[session.state];
                        let job = match &session.stimulus {
                            Some(stimulus) => bench.sequential_job(&name, arc, stimulus, &self.thresholds, transition, &missing)?,
                            None => bench.delay_job(&name, arc, state, &self.thresholds, transition, &missing)?,
                        };
                        jobs.push(job);
                        plans.push((cell, arc_number, session_number, transition, missing));
                    }
                }
            }
        }
        if jobs.is_empty() {
            return Ok(());
        }

        let results = runner.run_all(&jobs)?;
        self.runs += jobs.len();
        for ((job, results), (cell, arc_number, session_number, transition, missing)) in
            jobs.iter().zip(&results).zip(plans)
        {
            let bench = &self.benches[cell];
            let arc = &bench.cell.arcs[arc_number];
            let session = &self.sessions[cell][arc_number][session_number];
            let key = |edge: Edge, load: f64| (cell, arc_number, session.state, is_rise(edge), transition.to_bits(), load.to_bits());
            match &session.stimulus {
                Some(stimulus) => {
                    let edge = if stimulus.output_after { Edge::Rise } else { Edge::Fall };
                    let points = sequential_values(results, stimulus, &self.thresholds, bench.vdd, &missing)
                        .with_context(|| format!("run {}", job.name))?;
                    for (load, point) in missing.iter().zip(points) {
                        self.values.insert(key(edge, *load), point);
                    }
                }
                None => {
                    let points = delay_values(results, arc, &self.thresholds, bench.vdd, &missing)
                        .with_context(|| format!("run {}", job.name))?;
                    for (load, point) in missing.iter().zip(points) {
                        self.values.insert(key(Edge::Rise, *load), point.rise);
                        self.values.insert(key(Edge::Fall, *load), point.fall);
                    }
                }
            }
        }
        Ok(())
    }

    pub fn point(&self, cell: usize, arc: usize, state: usize, edge: Edge, transition: f64, load: f64) -> Result<EdgeValues> {
        self.values
            .get(&(cell, arc, state, is_rise(edge), transition.to_bits(), load.to_bits()))
            .copied()
            .ok_or_else(|| anyhow!("no simulated {} point at transition {transition:e}, load {load:e}", edge.word()))
    }

    // Greatest delay or greatest slew on that output edge over the side states
    // that give the edge. The two are picked apart: a slew taken from the state
    // of the greatest delay jumps where that state changes (sg13g2_dfrbp_1
    // RESET_B to Q at 1 fF: 17.4 ps with CLK low, 14.7 ps with CLK high), which
    // no index can interpolate.
    pub fn slowest_value(&self, cell: usize, arc: usize, edge: Edge, kind: Kind, transition: f64, load: f64) -> Result<f64> {
        let mut values = Vec::new();
        for session in &self.sessions[cell][arc] {
            if session.output_edges().contains(&edge) {
                let point = self.point(cell, arc, session.state, edge, transition, load)?;
                values.push(match kind {
                    Kind::Delay => point.delay,
                    Kind::Slew => point.slew,
                });
            }
        }
        if values.is_empty() {
            bail!("no side state gives a {} output edge", edge.word());
        }
        Ok(values[slowest(&values)?])
    }

    pub fn table(&self, cell: usize, arc: usize, edge: Edge, kind: Kind, transitions: &[f64], loads: &[f64]) -> Result<Table> {
        let mut values = Vec::new();
        for &transition in transitions {
            let mut row = Vec::new();
            for &load in loads {
                row.push(self.slowest_value(cell, arc, edge, kind, transition, load)?);
            }
            values.push(row);
        }
        Ok(Table { index_1: transitions.to_vec(), index_2: loads.to_vec(), values })
    }
}
