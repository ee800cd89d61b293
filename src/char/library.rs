// ---------------------------------------------------------------------------
// library.rs    cell benches and characterised cell models
// ---------------------------------------------------------------------------

use super::deck::{Bench, capacitance_values};
use super::grid::GridIndex;
use super::sweep::{Kind, Sweep, TABLES};
use super::{Edge, Thresholds};
use crate::cells::{CellDescription, write_netlists};
use crate::kit::{Corner, Kit};
use crate::model::{CellModel, PinModel, TimingArc};
use crate::netlist::ShiftFile;
use crate::runner::Runner;
use anyhow::{Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

// ---------------------------------------------------------------------------
// Benches
// ---------------------------------------------------------------------------

// Writes the corner's netlists into build/<corner>/ and builds one bench a cell.
pub fn prepare(kit: &Kit, corner: &Corner, cell_folder: &Path, cells: &[String]) -> Result<Vec<Bench>> {
    let shifts = corner.shift_file.map(|path| ShiftFile::read(Path::new(path))).transpose()?;
    let paths = write_netlists(kit, corner, cells, shifts.as_ref(), &corner.netlist_dir())?;
    let mut benches = Vec::new();
    for (cell, path) in cells.iter().zip(paths) {
        let description = CellDescription::load(cell_folder, cell)?;
        benches.push(Bench::new(kit, corner, &path, &description)?);
    }
    Ok(benches)
}

// ---------------------------------------------------------------------------
// Capacitance
// ---------------------------------------------------------------------------

// Rise and fall capacitance of every input, by cell and pin
pub fn measure_capacitances(
    benches: &[Bench],
    thresholds: &Thresholds,
    runner: &Runner,
) -> Result<BTreeMap<(String, String), (f64, f64)>> {
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for bench in benches {
        for pin in bench.cell.inputs() {
            let name = format!("{}_{}_capacitance", bench.cell.name, pin.name);
            jobs.push(bench.capacitance_job(&name, &pin.name, thresholds)?);
            keys.push((bench.cell.name.clone(), pin.name.clone(), bench.vdd));
        }
    }
    let results = runner.run_all(&jobs)?;
    let mut capacitances = BTreeMap::new();
    for ((cell, pin, vdd), results) in keys.into_iter().zip(results) {
        let values = capacitance_values(&results, vdd).with_context(|| format!("{cell} pin {pin}"))?;
        capacitances.insert((cell, pin), values);
    }
    Ok(capacitances)
}

// ---------------------------------------------------------------------------
// Cell models
// ---------------------------------------------------------------------------

// Builds the model of every cell from a sweep that holds the whole index.
pub fn cell_models(
    sweep: &Sweep,
    index: &GridIndex,
    capacitances: &BTreeMap<(String, String), (f64, f64)>,
    areas: &BTreeMap<String, f64>,
) -> Result<Vec<CellModel>> {
    let mut models = Vec::new();
    for (cell, bench) in sweep.benches.iter().enumerate() {
        let description = &bench.cell;
        let mut pins = Vec::new();
        for pin in &description.pins {
            let mut model = PinModel {
                name: pin.name.clone(),
                direction: pin.direction.clone(),
                function: pin.function.clone(),
                rise_capacitance: None,
                fall_capacitance: None,
                max_capacitance: None,
                max_transition: None,
                timing: Vec::new(),
            };
            if pin.direction == "input" {
                let (rise, fall) = capacitances
                    .get(&(description.name.clone(), pin.name.clone()))
                    .with_context(|| format!("{} pin {}: no capacitance", description.name, pin.name))?;
                model.rise_capacitance = Some(*rise);
                model.fall_capacitance = Some(*fall);
            } else {
                model.max_capacitance = index.loads.last().copied();
            }
            for (arc_number, arc) in description.arcs.iter().enumerate().filter(|(_, arc)| arc.pin == pin.name) {
                let mut timing = TimingArc {
                    related_pin: arc.related_pin.clone(),
                    timing_type: arc.timing_type.clone(),
                    timing_sense: arc.timing_sense.clone(),
                    when: arc.when.clone(),
                    cell_rise: None,
                    rise_transition: None,
                    cell_fall: None,
                    fall_transition: None,
                };
                for (edge, kind, _) in TABLES {
                    let table = sweep.table(cell, arc_number, edge, kind, &index.transitions, &index.loads)?;
                    let slot = match (edge, kind) {
                        (Edge::Rise, Kind::Delay) => &mut timing.cell_rise,
                        (Edge::Rise, Kind::Slew) => &mut timing.rise_transition,
                        (Edge::Fall, Kind::Delay) => &mut timing.cell_fall,
                        (Edge::Fall, Kind::Slew) => &mut timing.fall_transition,
                    };
                    *slot = Some(table);
                }
                model.timing.push(timing);
            }
            pins.push(model);
        }
        let area = *areas.get(&description.name).with_context(|| format!("{}: no area", description.name))?;
        models.push(CellModel { name: description.name.clone(), area, pins });
    }
    Ok(models)
}
