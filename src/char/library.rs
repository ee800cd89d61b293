// ---------------------------------------------------------------------------
// library.rs    cell benches and characterised cell models
// ---------------------------------------------------------------------------

use super::constraint::ConstraintSweep;
use super::constraint_grid::ConstraintIndex;
use super::deck::{Bench, capacitance_values};
use super::grid::GridIndex;
use super::sweep::{Kind, Sweep};
use super::{Edge, Thresholds};
use crate::cells::{CellDescription, ConstraintDescription, write_netlists};
use crate::storage::StorageKind;
use crate::kit::{Corner, Kit};
use crate::model::{CellModel, ConstraintArc, PinModel, StorageModel, TimingArc};
use crate::netlist::ShiftFile;
use crate::runner::Runner;
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::Path;

// ---------------------------------------------------------------------------
// Benches
// ---------------------------------------------------------------------------

// Writes the corner's netlists into build/<corner>/ and builds one bench a cell.
pub fn prepare(kit: &Kit, corner: &Corner, cell_folder: &Path, cells: &[String]) -> Result<Vec<Bench>> {
    let shifts = corner.shift_file.map(|path| ShiftFile::read(Path::new(path))).transpose()?;
    let names: Vec<String> = cells.iter().map(|cell| cell.split(':').next().unwrap_or_default().to_string()).collect();
    for (position, name) in names.iter().enumerate() {
        if names[..position].contains(name) {
            bail!("{name} is given twice");
        }
    }
    let paths = write_netlists(kit, corner, &names, shifts.as_ref(), &corner.netlist_dir())?;
    let mut benches = Vec::new();
    for ((cell, name), path) in cells.iter().zip(&names).zip(paths) {
        let mut description = CellDescription::load(cell_folder, name)?;

        // "cell:PIN" keeps the arcs from PIN only, and "cell:TYPE.PIN.EDGE" one
        // constrained edge of a constraint; selectors are joined by colons. An
        // input whose side levels for capacitance came from a dropped arc keeps them.
        if let Some((_, selection)) = cell.split_once(':') {
            select(&mut description, selection)?;
        }
        benches.push(Bench::new(kit, corner, &path, &description)?);
    }
    Ok(benches)
}

fn select(description: &mut CellDescription, selection: &str) -> Result<()> {
    let name = description.name.clone();
    let arcs = description.arcs.clone();
    for pin in description.pins.iter_mut().filter(|pin| pin.direction == "input" && pin.capacitance_state.is_none()) {
        pin.capacitance_state = arcs.iter().find(|arc| arc.related_pin == pin.name).map(|arc| arc.side_states[0].clone());
    }
    let mut related = Vec::new();
    let mut constraints = Vec::new();
    for selector in selection.split(':') {
        match selector.split('.').collect::<Vec<&str>>().as_slice() {
            [pin] => {
                if !arcs.iter().any(|arc| arc.related_pin == *pin) {
                    bail!("{name} has no arc from '{pin}'");
                }
                related.push(pin.to_string());
            }
            [timing_type, pin, edge @ ("rise" | "fall")] => {
                let same = |constraint: &&mut ConstraintDescription| constraint.timing_type == *timing_type && constraint.pin == *pin;
                if let Some(kept) = constraints.iter_mut().find(same) {
                    kept.edges.push(edge.to_string());
                    continue;
                }
                let mut found = description
                    .constraints
                    .iter()
                    .find(|constraint| constraint.timing_type == *timing_type && constraint.pin == *pin)
                    .with_context(|| format!("{name} has no {timing_type} constraint on '{pin}'"))?
                    .clone();
                found.edges = vec![edge.to_string()];
                constraints.push(found);
            }
            _ => bail!("{name}: selector '{selector}' is neither a pin nor TIMING_TYPE.PIN.rise or .fall"),
        }
    }
    description.arcs.retain(|arc| related.contains(&arc.related_pin));
    description.constraints = constraints;
    Ok(())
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
    constraints: Option<(&ConstraintSweep, &ConstraintIndex)>,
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
                constraints: Vec::new(),
            };
            if let Some((constraint_sweep, constraint_index)) = constraints {
                if constraint_sweep.benches[cell].cell.name != description.name {
                    bail!("{}: the constraint sweep holds its cells in another order", description.name);
                }
                for (number, constraint) in description.constraints.iter().enumerate().filter(|(_, constraint)| constraint.pin == pin.name) {
                    let mut model_arc = ConstraintArc {
                        related_pin: constraint.related_pin.clone(),
                        timing_type: constraint.timing_type.clone(),
                        rise_constraint: None,
                        fall_constraint: None,
                    };
                    for rises in constraint_sweep.edges(cell, number) {
                        let table = constraint_sweep.table(cell, number, rises, constraint_index)?;
                        *(if rises { &mut model_arc.rise_constraint } else { &mut model_arc.fall_constraint }) = Some(table);
                    }
                    model.constraints.push(model_arc);
                }
            }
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
                for (edge, kind, _) in sweep.arc_tables(cell, arc_number) {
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
        models.push(CellModel { name: description.name.clone(), area, pins, storage: storage_model(description) });
    }
    Ok(models)
}

fn storage_model(description: &CellDescription) -> Option<StorageModel> {
    let (storage, kind) = description.storage()?;
    let attributes = [
        ("clocked_on", &storage.clocked_on),
        ("next_state", &storage.next_state),
        ("enable", &storage.enable),
        ("data_in", &storage.data_in),
        ("clear", &storage.clear),
        ("preset", &storage.preset),
        ("clear_preset_var1", &storage.clear_preset_var1),
        ("clear_preset_var2", &storage.clear_preset_var2),
    ]
    .into_iter()
    .filter_map(|(name, value)| value.as_ref().map(|value| (name.to_string(), value.clone())))
    .collect();
    let group = match kind {
        StorageKind::Ff => "ff",
        StorageKind::Latch => "latch",
    };
    Some(StorageModel { group: group.to_string(), variables: storage.variables.clone(), attributes })
}
