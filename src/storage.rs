// ---------------------------------------------------------------------------
// storage.rs    flip-flop and latch state, and stimulus search
// ---------------------------------------------------------------------------

use crate::cells::{ArcDescription, CellDescription, SideState, StorageDescription, evaluate};
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, HashMap, VecDeque};

pub type Levels = BTreeMap<String, bool>;

// The two state variables of the ff or latch group (IQ, IQN)
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct State {
    pub q: bool,
    pub qn: bool,
}

impl State {
    fn holding(q: bool) -> State {
        State { q, qn: !q }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum StorageKind {
    Ff,
    Latch,
}

// ---------------------------------------------------------------------------
// State model
// ---------------------------------------------------------------------------

fn asserted(expression: &Option<String>, levels: &Levels) -> Result<bool> {
    match expression {
        Some(text) => evaluate(text, levels),
        None => Ok(false),
    }
}

fn preset_var(value: &Option<String>, name: &str) -> Result<bool> {
    match value.as_deref() {
        Some("H") => Ok(true),
        Some("L") => Ok(false),
        Some(other) => bail!("{name} '{other}' is not characterised (L or H)"),
        None => bail!("clear and preset are both given, so {name} is needed"),
    }
}

impl StorageDescription {
    pub fn check(&self, kind: StorageKind, inputs: &[&str], pins: &[&str]) -> Result<()> {
        let [q, qn] = &self.variables;
        if q == qn || pins.contains(&q.as_str()) || pins.contains(&qn.as_str()) {
            bail!("state variables {q} and {qn} must differ from each other and from every pin");
        }
        let (needed, refused) = match kind {
            StorageKind::Ff => ([("clocked_on", &self.clocked_on), ("next_state", &self.next_state)], [("enable", &self.enable), ("data_in", &self.data_in)]),
            StorageKind::Latch => ([("enable", &self.enable), ("data_in", &self.data_in)], [("clocked_on", &self.clocked_on), ("next_state", &self.next_state)]),
        };
        for (name, value) in needed {
            if value.is_none() {
                bail!("{kind:?} group has no {name}");
            }
        }
        for (name, value) in refused {
            if value.is_some() {
                bail!("{kind:?} group has {name}");
            }
        }
        for (name, value) in [
            ("clocked_on", &self.clocked_on),
            ("next_state", &self.next_state),
            ("enable", &self.enable),
            ("data_in", &self.data_in),
            ("clear", &self.clear),
            ("preset", &self.preset),
        ] {
            if let Some(text) = value {
                let all_low: Levels = inputs.iter().map(|input| (input.to_string(), false)).collect();
                evaluate(text, &all_low).with_context(|| format!("{name} '{text}' must use inputs only"))?;
            }
        }
        match (&self.clear, &self.preset) {
            (Some(_), Some(_)) => {
                preset_var(&self.clear_preset_var1, "clear_preset_var1")?;
                preset_var(&self.clear_preset_var2, "clear_preset_var2")?;
            }
            _ if self.clear_preset_var1.is_some() || self.clear_preset_var2.is_some() => {
                bail!("clear_preset_var1 and clear_preset_var2 need both clear and preset")
            }
            _ => {}
        }
        Ok(())
    }

    // State forced by clear or preset, if either is asserted
    fn forced(&self, levels: &Levels) -> Result<Option<State>> {
        let clear = asserted(&self.clear, levels)?;
        let preset = asserted(&self.preset, levels)?;
        Ok(match (clear, preset) {
            (true, true) => Some(State {
                q: preset_var(&self.clear_preset_var1, "clear_preset_var1")?,
                qn: preset_var(&self.clear_preset_var2, "clear_preset_var2")?,
            }),
            (true, false) => Some(State::holding(false)),
            (false, true) => Some(State::holding(true)),
            (false, false) => None,
        })
    }

    // State set by the levels alone, as a DC operating point finds it
    pub fn settled(&self, kind: StorageKind, levels: &Levels) -> Result<Option<State>> {
        if let Some(state) = self.forced(levels)? {
            return Ok(Some(state));
        }
        if kind == StorageKind::Latch && asserted(&self.enable, levels)? {
            return Ok(Some(State::holding(asserted(&self.data_in, levels)?)));
        }
        Ok(None)
    }

    // State after the inputs move from one set of levels to the next
    pub fn step(&self, kind: StorageKind, before: &Levels, after: &Levels, state: State) -> Result<State> {
        if let Some(state) = self.settled(kind, after)? {
            return Ok(state);
        }
        if kind == StorageKind::Ff && !asserted(&self.clocked_on, before)? && asserted(&self.clocked_on, after)? {
            return Ok(State::holding(asserted(&self.next_state, before)?));
        }
        Ok(state)
    }
}

// ---------------------------------------------------------------------------
// Output levels
// ---------------------------------------------------------------------------

impl CellDescription {
    pub fn storage(&self) -> Option<(&StorageDescription, StorageKind)> {
        match (&self.ff, &self.latch) {
            (Some(ff), None) => Some((ff, StorageKind::Ff)),
            (None, Some(latch)) => Some((latch, StorageKind::Latch)),
            _ => None,
        }
    }

    pub fn is_sequential(&self) -> bool {
        self.ff.is_some() || self.latch.is_some()
    }

    // Output level with the given inputs and state
    pub fn output_with_state(&self, output: &str, levels: &Levels, state: Option<State>) -> Result<bool> {
        let mut all = levels.clone();
        if let (Some((storage, _)), Some(state)) = (self.storage(), state) {
            all.insert(storage.variables[0].clone(), state.q);
            all.insert(storage.variables[1].clone(), state.qn);
        }
        self.output_level(output, &all)
    }
}

// ---------------------------------------------------------------------------
// Stimulus
// ---------------------------------------------------------------------------

// Input vectors that lead a cell into a state where one edge of the related
// pin switches the output. The first vector is the DC start, and each later
// one changes a single pin; the related edge follows the last vector.
#[derive(Clone, Debug, PartialEq)]
pub struct Stimulus {
    pub vectors: Vec<Levels>,
    pub related: String,
    pub related_rises: bool,
    pub output_before: bool,
    pub output_after: bool,
}

impl Stimulus {
    pub fn output_rises(&self) -> bool {
        self.output_after
    }
}

// Edges of the related pin that an arc is timed from, rising first
pub fn related_edges(cell: &CellDescription, arc: &ArcDescription, state: &SideState) -> Result<Vec<bool>> {
    let label = format!("{} arc {} to {}", cell.name, arc.related_pin, arc.pin);
    match arc.timing_type.as_str() {
        "combinational" => Ok(vec![true, false]),
        "rising_edge" => Ok(vec![true]),
        "falling_edge" => Ok(vec![false]),
        "clear" | "preset" => {
            // The edge that asserts clear or preset, or one that releases it
            // into a transparent latch, whichever moves the output the way
            // the timing type names (clear low, preset high)
            let (storage, _) = cell.storage().with_context(|| format!("{label}: {} needs an ff or latch group", arc.timing_type))?;
            let mut edges = Vec::new();
            for rises in [true, false] {
                let mut before: Levels = state.iter().map(|(pin, level)| (pin.clone(), *level == 1)).collect();
                let mut after = before.clone();
                before.insert(arc.related_pin.clone(), !rises);
                after.insert(arc.related_pin.clone(), rises);
                if storage.forced(&after)?.is_some() == storage.forced(&before)?.is_some() {
                    continue;
                }
                let Ok(found) = stimulus(cell, arc, state, rises) else { continue };
                if found.output_after == (arc.timing_type == "preset") {
                    edges.push(rises);
                }
            }
            if edges.len() != 1 {
                bail!(
                    "{label}: no single edge of {} that asserts or releases clear or preset gives a {} output with side state {state:?}",
                    arc.related_pin,
                    if arc.timing_type == "preset" { "rising" } else { "falling" }
                );
            }
            Ok(edges)
        }
        other => bail!("{label}: timing_type '{other}' is not characterised"),
    }
}

fn mask_levels(inputs: &[String], mask: u32) -> Levels {
    inputs.iter().enumerate().map(|(bit, name)| (name.clone(), mask >> bit & 1 == 1)).collect()
}

// Shortest vector sequence from a DC start to the state before the related
// edge, found breadth first over single-pin changes.
pub fn stimulus(cell: &CellDescription, arc: &ArcDescription, state: &SideState, related_rises: bool) -> Result<Stimulus> {
    let label = format!("{} arc {} to {}", cell.name, arc.related_pin, arc.pin);
    let (storage, kind) = cell.storage().with_context(|| format!("{label}: the cell has no ff or latch group"))?;
    let inputs: Vec<String> = cell.inputs().iter().map(|pin| pin.name.clone()).collect();
    if inputs.len() > 16 {
        bail!("{label}: {} inputs are too many to search", inputs.len());
    }
    let related_bit = inputs.iter().position(|name| *name == arc.related_pin).with_context(|| format!("{label}: {} is not an input", arc.related_pin))?;
    let mut goal = if related_rises { 0 } else { 1 << related_bit };
    for (pin, level) in state {
        let bit = inputs.iter().position(|name| name == pin).with_context(|| format!("{label}: side state names '{pin}', which is not an input"))?;
        if bit == related_bit {
            bail!("{label}: a side state sets the related pin");
        }
        if *level == 1 {
            goal |= 1 << bit;
        }
    }
    let named = state.len() + 1;
    if named != inputs.len() {
        bail!("{label}: side state {state:?} leaves an input open");
    }

    // Breadth first from every DC start, in ascending order of vectors
    let mut parent: HashMap<(u32, State), Option<(u32, State)>> = HashMap::new();
    let mut queue = VecDeque::new();
    for mask in 0..(1u32 << inputs.len()) {
        if let Some(start) = storage.settled(kind, &mask_levels(&inputs, mask))? {
            parent.insert((mask, start), None);
            queue.push_back((mask, start));
        }
    }
    while let Some((mask, current)) = queue.pop_front() {
        if mask == goal {
            let before = mask_levels(&inputs, mask);
            let after = mask_levels(&inputs, mask ^ (1 << related_bit));
            let next = storage.step(kind, &before, &after, current)?;
            let output_before = cell.output_with_state(&arc.pin, &before, Some(current))?;
            let output_after = cell.output_with_state(&arc.pin, &after, Some(next))?;
            if output_before != output_after {
                let mut masks = vec![mask];
                let mut node = (mask, current);
                while let Some(Some(previous)) = parent.get(&node) {
                    masks.push(previous.0);
                    node = *previous;
                }
                masks.reverse();
                return Ok(Stimulus {
                    vectors: masks.into_iter().map(|mask| mask_levels(&inputs, mask)).collect(),
                    related: arc.related_pin.clone(),
                    related_rises,
                    output_before,
                    output_after,
                });
            }
        }
        for bit in 0..inputs.len() {
            let next_mask = mask ^ (1 << bit);
            let next = storage.step(kind, &mask_levels(&inputs, mask), &mask_levels(&inputs, next_mask), current)?;
            if let std::collections::hash_map::Entry::Vacant(entry) = parent.entry((next_mask, next)) {
                entry.insert(Some((mask, current)));
                queue.push_back((next_mask, next));
            }
        }
    }
    bail!(
        "{label}: with side state {state:?} no sequence makes a {} edge of {} switch {}",
        if related_rises { "rising" } else { "falling" },
        arc.related_pin,
        arc.pin
    )
}
