// ---------------------------------------------------------------------------
// deck.rs    ring oscillator testbench and its frequencies
// ---------------------------------------------------------------------------

use super::{Level, Measurement, Point, Ring, STAGES, axis_parameter, read_waveform, rising_crossings};
use crate::char::deck::number;
use crate::kit::{Corner, Kit};
use crate::netlist::{Device, ShiftMap, ShiftValue, read_kit_subckt, write_shifted};
use crate::runner::{Job, Results};
use anyhow::{Context, Result, bail};
use minijinja::{Environment, Value, context};

const RING_TEMPLATE: &str = include_str!("../../decks/ring.sp.j2");

// Node whose frequency is measured
pub const MEASURED_NODE: &str = "n0";
pub const ENABLE_NODE: &str = "en";

fn stage_node(stage: usize) -> String {
    format!("n{}", stage % STAGES)
}

// ---------------------------------------------------------------------------
// Bench of one ring
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct RingBench {
    pub ring: Ring,
    pub header: String,
    pub vdd: f64,
    pub subckt: String,
    pub ports: Vec<String>,
}

impl RingBench {
    // The shifted devices must be the ones that the previous stage drives.
    pub fn new(kit: &Kit, corner: &Corner, ring: &Ring) -> Result<RingBench> {
        let subckt = read_kit_subckt(&kit.stdcell_spice(), ring.cell)?;
        let mut shifts = ShiftMap::new();
        for device in [Device::Nmos, Device::Pmos] {
            let instance = ring.instance(device);
            let transistor = subckt
                .transistors
                .iter()
                .find(|transistor| transistor.name == instance)
                .with_context(|| format!("{}: {} has no device {instance}", ring.name, ring.cell))?;
            if transistor.device != device {
                bail!("{}: {instance} of {} is not of type {device:?}", ring.name, ring.cell);
            }
            if transistor.gate != ring.input {
                bail!("{}: {instance} of {} is driven by {}, not by the stage input {}", ring.name, ring.cell, transistor.gate, ring.input);
            }
            shifts.insert(instance.to_string(), ShiftValue::Param(axis_parameter(device).to_string()));
        }
        let text = write_shifted(&subckt, &shifts)?;
        let bench = RingBench { ring: *ring, header: corner.deck_header(kit), vdd: corner.vdd, subckt: text, ports: subckt.ports };
        bench.connections(0)?;
        Ok(bench)
    }

    // Stage k takes node k and drives node k + 1, and the last one drives n0.
    fn connections(&self, stage: usize) -> Result<String> {
        let mut nodes = Vec::new();
        for port in &self.ports {
            let node = match port.as_str() {
                "Y" => stage_node(stage + 1),
                "VDD" => "vdd".to_string(),
                "VSS" => "0".to_string(),
                pin if pin == self.ring.input => stage_node(stage),
                pin if self.ring.enable.is_some_and(|enable| enable.pin == pin) => ENABLE_NODE.to_string(),
                _ => bail!("{}: port {port} of {} is neither the input, the enable, the output nor a supply", self.ring.name, self.ring.cell),
            };
            nodes.push(node);
        }
        Ok(nodes.join(" "))
    }

    pub fn wave_file(name: &str, index: usize) -> String {
        format!("{name}_{index}.txt")
    }

    pub fn job(&self, name: &str, measurement: &Measurement, points: &[Point]) -> Result<Job> {
        if points.is_empty() {
            bail!("{name}: no points");
        }
        let stages: Vec<Value> = (0..STAGES)
            .map(|stage| Ok(context! { name => stage, connections => self.connections(stage)? }))
            .collect::<Result<_>>()?;
        let start: Vec<String> = (0..STAGES)
            .map(|stage| format!("v({})={}", stage_node(stage), if stage % 2 == 0 { 0.0 } else { self.vdd }))
            .collect();
        let enable = self.ring.enable.map(|enable| {
            context! { node => ENABLE_NODE, level => match enable.level { Level::High => "{vdd}", Level::Low => "0" } }
        });
        let files: Vec<String> = (0..points.len()).map(|index| RingBench::wave_file(name, index)).collect();
        let rendered: Vec<Value> = points
            .iter()
            .zip(&files)
            .map(|(point, file)| {
                context! {
                    dvn_mv => point.dvn_mv,
                    dvp_mv => point.dvp_mv,
                    dvn => number(point.dvn_mv * 1e-3),
                    dvp => number(point.dvp_mv * 1e-3),
                    file => file,
                }
            })
            .collect();

        let environment = Environment::new();
        let deck = environment.render_str(
            RING_TEMPLATE,
            context! {
                title => format!("{} ring of {}, {} points", self.ring.name, self.ring.cell, points.len()),
                header => &self.header,
                subckt => &self.subckt,
                enable => enable,
                stages => stages,
                cell => self.ring.cell,
                start => start.join(" "),
                points => rendered,
                step => number(measurement.step),
                stop => number(measurement.stop(&self.ring)),
                node => MEASURED_NODE,
            },
        )?;
        Ok(Job::new(name, deck, &["point_done"]).with_files(files))
    }

    // Frequency of every point of a finished job, in its order
    pub fn frequencies(&self, name: &str, measurement: &Measurement, results: &Results, count: usize) -> Result<Vec<f64>> {
        let done = results.all("point_done");
        if done.len() != count || done.iter().enumerate().any(|(index, value)| *value != index as f64) {
            bail!("{name}: ngspice finished {} of {count} points", done.len());
        }
        (0..count)
            .map(|index| {
                let file = RingBench::wave_file(name, index);
                let samples = read_waveform(results.file(&file)?).with_context(|| format!("{name}: {file}"))?;
                let crossings = rising_crossings(&samples, 0.5 * self.vdd);
                measurement.frequency(&crossings).with_context(|| format!("{name}: point {index}"))
            })
            .collect()
    }
}
