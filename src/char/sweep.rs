// ---------------------------------------------------------------------------
// sweep.rs    delay and slew points of every arc and state
// ---------------------------------------------------------------------------

use super::deck::{Bench, PointValues, delay_values};
use super::table::slowest;
use super::{Edge, Thresholds};
use crate::model::Table;
use crate::runner::Runner;
use anyhow::{Context, Result, anyhow};
use std::collections::HashMap;

// cell, arc, side state, transition bits, load bits
type Key = (usize, usize, usize, u64, u64);

pub struct Sweep {
    pub benches: Vec<Bench>,
    pub thresholds: Thresholds,
    values: HashMap<Key, PointValues>,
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

impl Sweep {
    pub fn new(benches: Vec<Bench>, thresholds: Thresholds) -> Sweep {
        Sweep { benches, thresholds, values: HashMap::new(), runs: 0 }
    }

    // Simulates every point of transitions by loads that is not known yet, one
    // ngspice session for each arc, side state and transition.
    pub fn measure(&mut self, runner: &Runner, transitions: &[f64], loads: &[f64]) -> Result<()> {
        let mut jobs = Vec::new();
        let mut plans = Vec::new();
        for (cell, bench) in self.benches.iter().enumerate() {
            for (arc_number, arc) in bench.cell.arcs.iter().enumerate() {
                for (state_number, state) in arc.side_states.iter().enumerate() {
                    for &transition in transitions {
                        let missing: Vec<f64> = loads
                            .iter()
                            .copied()
                            .filter(|load| {
                                !self.values.contains_key(&(cell, arc_number, state_number, transition.to_bits(), load.to_bits()))
                            })
                            .collect();
                        if missing.is_empty() {
                            continue;
                        }
                        let name = format!(
                            "{}_{}_{}_s{state_number}_n{}",
                            bench.cell.name,
                            arc.related_pin,
                            arc.pin,
                            jobs.len()
                        );
                        jobs.push(bench.delay_job(&name, arc, state, &self.thresholds, transition, &missing)?);
                        plans.push((cell, arc_number, state_number, transition, missing));
                    }
                }
            }
        }
        if jobs.is_empty() {
            return Ok(());
        }

        let results = runner.run_all(&jobs)?;
        self.runs += jobs.len();
        for ((job, results), (cell, arc_number, state_number, transition, missing)) in
            jobs.iter().zip(&results).zip(plans)
        {
            let bench = &self.benches[cell];
            let arc = &bench.cell.arcs[arc_number];
            let points = delay_values(results, arc, &self.thresholds, bench.vdd, &missing)
                .with_context(|| format!("run {}", job.name))?;
            for (load, point) in missing.iter().zip(points) {
                self.values.insert((cell, arc_number, state_number, transition.to_bits(), load.to_bits()), point);
            }
        }
        Ok(())
    }

    pub fn point(&self, cell: usize, arc: usize, state: usize, transition: f64, load: f64) -> Result<PointValues> {
        self.values
            .get(&(cell, arc, state, transition.to_bits(), load.to_bits()))
            .copied()
            .ok_or_else(|| anyhow!("no simulated point at transition {transition:e}, load {load:e}"))
    }

    // Delay or slew of the side state with the greatest delay on that edge
    pub fn slowest_value(&self, cell: usize, arc: usize, edge: Edge, kind: Kind, transition: f64, load: f64) -> Result<f64> {
        let states = self.benches[cell].cell.arcs[arc].side_states.len();
        let mut points = Vec::new();
        for state in 0..states {
            points.push(self.point(cell, arc, state, transition, load)?.edge(edge));
        }
        let delays: Vec<f64> = points.iter().map(|values| values.delay).collect();
        let chosen = points[slowest(&delays)?];
        Ok(match kind {
            Kind::Delay => chosen.delay,
            Kind::Slew => chosen.slew,
        })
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
