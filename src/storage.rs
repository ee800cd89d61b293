// ---------------------------------------------------------------------------
// storage.rs    flip-flop and latch state, and stimulus search
// ---------------------------------------------------------------------------

use crate::cells::{ArcDescription, CellDescription, ConstraintDescription, SideState, StorageDescription, evaluate};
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
    if state.contains_key(&arc.related_pin) {
        bail!("{label}: a side state sets the related pin");
    }
    let mut goal: Levels = BTreeMap::new();
    for input in cell.inputs() {
        if input.name == arc.related_pin {
            goal.insert(input.name.clone(), !related_rises);
            continue;
        }
        let level = state.get(&input.name).with_context(|| format!("{label}: side state {state:?} leaves an input open"))?;
        goal.insert(input.name.clone(), *level == 1);
    }
    if state.len() + 1 != goal.len() {
        bail!("{label}: side state {state:?} names a pin that is not an input");
    }
    let mut after = goal.clone();
    after.insert(arc.related_pin.clone(), related_rises);

    let mut edge = None;
    let found = search(cell, &goal, |current| {
        let next = storage.step(kind, &goal, &after, current)?;
        let output_before = cell.output_with_state(&arc.pin, &goal, Some(current))?;
        let output_after = cell.output_with_state(&arc.pin, &after, Some(next))?;
        edge = Some((output_before, output_after));
        Ok(output_before != output_after)
    })?;
    match (found, edge) {
        (Some((vectors, _)), Some((output_before, output_after))) => Ok(Stimulus {
            vectors,
            related: arc.related_pin.clone(),
            related_rises,
            output_before,
            output_after,
        }),
        _ => bail!(
            "{label}: with side state {state:?} no sequence makes a {} edge of {} switch {}",
            if related_rises { "rising" } else { "falling" },
            arc.related_pin,
            arc.pin
        ),
    }
}

// Breadth first from every DC start, in ascending order of vectors, to the
// goal levels with a state that the test accepts. The test sees each state at
// the goal once, and the last state it accepted is returned with the path.
pub fn search(
    cell: &CellDescription,
    goal: &Levels,
    mut accept: impl FnMut(State) -> Result<bool>,
) -> Result<Option<(Vec<Levels>, State)>> {
    let label = &cell.name;
    let (storage, kind) = cell.storage().with_context(|| format!("{label}: the cell has no ff or latch group"))?;
    let inputs: Vec<String> = cell.inputs().iter().map(|pin| pin.name.clone()).collect();
    if inputs.len() > 16 {
        bail!("{label}: {} inputs are too many to search", inputs.len());
    }
    let mut goal_mask = 0u32;
    for (bit, name) in inputs.iter().enumerate() {
        let level = goal.get(name).with_context(|| format!("{label}: the goal leaves {name} open"))?;
        if *level {
            goal_mask |= 1 << bit;
        }
    }
    if goal.len() != inputs.len() {
        bail!("{label}: the goal names a pin that is not an input");
    }

    let mut parent: HashMap<(u32, State), Option<(u32, State)>> = HashMap::new();
    let mut queue = VecDeque::new();
    for mask in 0..(1u32 << inputs.len()) {
        if let Some(start) = storage.settled(kind, &mask_levels(&inputs, mask))? {
            parent.insert((mask, start), None);
            queue.push_back((mask, start));
        }
    }
    while let Some((mask, current)) = queue.pop_front() {
        if mask == goal_mask && accept(current)? {
            let mut masks = vec![mask];
            let mut node = (mask, current);
            while let Some(Some(previous)) = parent.get(&node) {
                masks.push(previous.0);
                node = *previous;
            }
            masks.reverse();
            return Ok(Some((masks.into_iter().map(|mask| mask_levels(&inputs, mask)).collect(), current)));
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
    Ok(None)
}

// ---------------------------------------------------------------------------
// Constraint checks
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CheckKind {
    Setup,
    Hold,
    Recovery,
    Removal,
    NonSeqSetup,
    NonSeqHold,
    PulseWidth,
}

impl CheckKind {
    // Kind and the related edge (rising for *_rising); a pulse has none
    pub fn of(timing_type: &str) -> Result<(CheckKind, Option<bool>)> {
        let (kind, edge) = match timing_type {
            "min_pulse_width" => return Ok((CheckKind::PulseWidth, None)),
            other => other.rsplit_once('_').with_context(|| format!("timing_type '{other}' is not characterised"))?,
        };
        let rises = match edge {
            "rising" => true,
            "falling" => false,
            _ => bail!("timing_type '{timing_type}' is not characterised"),
        };
        let kind = match kind {
            "setup" => CheckKind::Setup,
            "hold" => CheckKind::Hold,
            "recovery" => CheckKind::Recovery,
            "removal" => CheckKind::Removal,
            "non_seq_setup" => CheckKind::NonSeqSetup,
            "non_seq_hold" => CheckKind::NonSeqHold,
            _ => bail!("timing_type '{timing_type}' is not characterised"),
        };
        Ok((kind, Some(rises)))
    }

    // The constrained edge comes first when the check passes
    pub fn constrained_first(self) -> bool {
        matches!(self, CheckKind::Setup | CheckKind::Recovery | CheckKind::NonSeqSetup | CheckKind::PulseWidth)
    }

    // Removal and non-sequential hold pass when the output keeps its level,
    // and so does a latch's hold, whose output already follows the captured
    // value before its gate closes; every other check passes when the output
    // takes a new one.
    pub fn switches(self, storage: StorageKind) -> bool {
        !matches!((self, storage), (CheckKind::Removal | CheckKind::NonSeqHold, _) | (CheckKind::Hold, StorageKind::Latch))
    }
}

// Edge whose threshold crossing starts the output edge of a passing check
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Launch {
    Constrained,
    Related,
    PulseEnd,
}

// Vectors up to the constrained and related edges, and the output that a
// passing offset gives. For a pulse the related edge is the pulse's end.
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintStimulus {
    pub kind: CheckKind,
    pub pin: String,
    pub related: String,
    pub constrained_rises: bool,
    pub related_rises: bool,
    pub vectors: Vec<Levels>,
    pub output: String,
    pub output_before: bool,
    pub output_pass: bool,
    pub launch: Option<Launch>,
    pub before: State,
    pub lead_in: f64,
}

fn with_level(levels: &Levels, pin: &str, level: bool) -> Levels {
    let mut out = levels.clone();
    out.insert(pin.to_string(), level);
    out
}

// Output that follows the first state variable (Q)
pub fn stored_output(cell: &CellDescription) -> Result<String> {
    let (storage, _) = cell.storage().with_context(|| format!("{}: no ff or latch group", cell.name))?;
    let outputs: Vec<&str> = cell
        .outputs()
        .into_iter()
        .filter(|pin| pin.function.as_deref().map(str::trim) == Some(storage.variables[0].as_str()))
        .map(|pin| pin.name.as_str())
        .collect();
    match outputs.as_slice() {
        [one] => Ok(one.to_string()),
        _ => bail!("{}: no single output whose function is {}", cell.name, storage.variables[0]),
    }
}

// The constrained edges whose check the ff or latch group decides: a passing
// and a failing offset end in different output levels, and the output starts
// at the level that the check's rule needs.
pub fn constraint_edges(cell: &CellDescription, constraint: &ConstraintDescription, state: &SideState) -> Result<Vec<bool>> {
    let mut edges = Vec::new();
    for rises in [true, false] {
        if constraint_stimulus(cell, constraint, state, rises)?.is_some() {
            edges.push(rises);
        }
    }
    if edges.is_empty() {
        bail!("with side state {state:?} no edge of {} gives a check that passes and fails with different outputs", constraint.pin);
    }
    Ok(edges)
}

pub fn constraint_stimulus(
    cell: &CellDescription,
    constraint: &ConstraintDescription,
    state: &SideState,
    constrained_rises: bool,
) -> Result<Option<ConstraintStimulus>> {
    let (storage, kind) = cell.storage().with_context(|| format!("{}: no ff or latch group", cell.name))?;
    let (check, related_edge) = CheckKind::of(&constraint.timing_type)?;
    let output = stored_output(cell)?;
    let pin = constraint.pin.as_str();
    let related = constraint.related_pin.as_str();

    // Levels before, between and after the two edges, in passing order
    let mut start: Levels = state.iter().map(|(name, level)| (name.clone(), *level == 1)).collect();
    start.insert(pin.to_string(), !constrained_rises);
    let related_rises = related_edge.unwrap_or(!constrained_rises);
    if check != CheckKind::PulseWidth {
        start.insert(related.to_string(), !related_rises);
    }
    let (first, second) = match check {
        CheckKind::PulseWidth => ((pin, constrained_rises), (pin, !constrained_rises)),
        _ if check.constrained_first() => ((pin, constrained_rises), (related, related_rises)),
        _ => ((related, related_rises), (pin, constrained_rises)),
    };
    let middle = with_level(&start, first.0, first.1);
    let end = with_level(&middle, second.0, second.1);

    let candidates = match storage.settled(kind, &start)? {
        Some(forced) => vec![forced],
        None => vec![State::holding(false), State::holding(true)],
    };
    for before in candidates {
        let between = storage.step(kind, &start, &middle, before)?;
        let passed = storage.step(kind, &middle, &end, between)?;
        let failed = match check {
            CheckKind::PulseWidth => before,
            _ => {
                let swapped = with_level(&start, second.0, second.1);
                let state = storage.step(kind, &start, &swapped, before)?;
                storage.step(kind, &swapped, &end, state)?
            }
        };
        let output_before = cell.output_with_state(&output, &start, Some(before))?;
        let output_pass = cell.output_with_state(&output, &end, Some(passed))?;
        let output_fail = cell.output_with_state(&output, &end, Some(failed))?;
        if output_pass == output_fail || (output_before != output_pass) != check.switches(kind) {
            continue;
        }
        let first_launches = cell.output_with_state(&output, &middle, Some(between))? == output_pass;
        let launcher = if first_launches { first.0 } else { second.0 };
        let launch = match check {
            _ if !check.switches(kind) => None,
            CheckKind::PulseWidth if first_launches => Some(Launch::Constrained),
            CheckKind::PulseWidth => Some(Launch::PulseEnd),
            _ if launcher == pin => Some(Launch::Constrained),
            _ => Some(Launch::Related),
        };
        let Some((vectors, _)) = search(cell, &start, |found| Ok(found == before))? else { continue };
        return Ok(Some(ConstraintStimulus {
            kind: check,
            pin: pin.to_string(),
            related: related.to_string(),
            constrained_rises,
            related_rises,
            vectors,
            output,
            output_before,
            output_pass,
            launch,
            before,
            lead_in: 0.0,
        }));
    }
    Ok(None)
}

// ---------------------------------------------------------------------------
// Clocked history
// ---------------------------------------------------------------------------

// Breadth first from every DC start whose levels leave the state open, to the
// goal levels holding the target state, by single-input changes that never
// assert clear or preset. The state is thus set by an edge of the clock, or
// by the gate of a latch, as it is in use.
pub fn clocked_search(cell: &CellDescription, goal: &Levels, target: State) -> Result<Option<Vec<Levels>>> {
    let label = &cell.name;
    let (storage, kind) = cell.storage().with_context(|| format!("{label}: the cell has no ff or latch group"))?;
    let inputs: Vec<String> = cell.inputs().iter().map(|pin| pin.name.clone()).collect();
    if inputs.len() > 16 {
        bail!("{label}: {} inputs are too many to search", inputs.len());
    }
    if goal.len() != inputs.len() || inputs.iter().any(|name| !goal.contains_key(name)) {
        bail!("{label}: the goal does not name every input once");
    }
    let goal_mask = inputs.iter().enumerate().filter(|(_, name)| goal[*name]).fold(0u32, |mask, (bit, _)| mask | 1 << bit);

    let open = vec![State::holding(false), State::holding(true)];
    let mut parent: HashMap<(u32, Vec<State>), Option<(u32, Vec<State>)>> = HashMap::new();
    let mut queue = VecDeque::new();
    for mask in 0..(1u32 << inputs.len()) {
        if storage.settled(kind, &mask_levels(&inputs, mask))?.is_none() {
            parent.insert((mask, open.clone()), None);
            queue.push_back((mask, open.clone()));
        }
    }
    while let Some((mask, states)) = queue.pop_front() {
        if mask == goal_mask && states == [target] {
            let mut masks = vec![mask];
            let mut node = (mask, states);
            while let Some(Some(previous)) = parent.get(&node) {
                masks.push(previous.0);
                node = previous.clone();
            }
            masks.reverse();
            return Ok(Some(masks.into_iter().map(|mask| mask_levels(&inputs, mask)).collect()));
        }
        let levels = mask_levels(&inputs, mask);
        for bit in 0..inputs.len() {
            let next_mask = mask ^ (1 << bit);
            let next_levels = mask_levels(&inputs, next_mask);
            if storage.forced(&next_levels)?.is_some() {
                continue;
            }
            let mut next: Vec<State> = Vec::new();
            for state in &states {
                let stepped = storage.step(kind, &levels, &next_levels, *state)?;
                if !next.contains(&stepped) {
                    next.push(stepped);
                }
            }
            next.sort_by_key(|state| (state.q, state.qn));
            if let std::collections::hash_map::Entry::Vacant(entry) = parent.entry((next_mask, next.clone())) {
                entry.insert(Some((mask, states.clone())));
                queue.push_back((next_mask, next));
            }
        }
    }
    Ok(None)
}

// A transparent latch brought to the goal by its gate: D at the opposite
// level with the gate open, the gate closed holding it, D back to the goal's
// level, and the gate opened, so that the output takes the target state at
// the last gate edge. Refused when the enable or data_in has no single input
// that moves it, or the steps do not hold the opposite state until the gate
// opens.
fn gate_history(cell: &CellDescription, goal: &Levels, target: State) -> Result<Vec<Levels>> {
    let label = &cell.name;
    let (storage, kind) = cell.storage().with_context(|| format!("{label}: the cell has no ff or latch group"))?;
    let moving = |expression: &Option<String>, what: &str| -> Result<String> {
        let mut found = Vec::new();
        for name in goal.keys() {
            if asserted(expression, &with_level(goal, name, !goal[name]))? != asserted(expression, goal)? {
                found.push(name.clone());
            }
        }
        match found.as_slice() {
            [one] => Ok(one.clone()),
            _ => bail!("{label}: the latch's {what} is moved by {} inputs at the goal, not one", found.len()),
        }
    };
    let gate = moving(&storage.enable, "enable")?;
    let data = moving(&storage.data_in, "data_in")?;
    let opposite = with_level(goal, &data, !goal[&data]);
    let closed = with_level(&opposite, &gate, !goal[&gate]);
    let reloaded = with_level(goal, &gate, !goal[&gate]);
    let vectors = vec![opposite, closed, reloaded, goal.clone()];
    let flipped = State { q: target.qn, qn: target.q };
    let mut state = storage.settled(kind, &vectors[0])?.with_context(|| format!("{label}: the latch is not open with D moved"))?;
    let mut states = vec![state];
    for k in 1..vectors.len() {
        state = storage.step(kind, &vectors[k - 1], &vectors[k], state)?;
        states.push(state);
    }
    if states != [flipped, flipped, flipped, target] {
        bail!("{label}: the gate does not load the state {} before the edges by opening", if target.q { "high" } else { "low" });
    }
    Ok(vectors)
}

// The stimulus with its state loaded by a clock cycle in place of a DC start
// with the state forced: the opposite value captured, the clock back at its
// inactive level, and the timed edges the gap after that. A latch open before
// the edges takes its state by the gate opening the gap before them. A
// stimulus whose levels before the edges assert clear or preset is returned
// as it is.
pub fn clocked_history(cell: &CellDescription, stimulus: &ConstraintStimulus, gap: f64, vector_time: f64) -> Result<ConstraintStimulus> {
    let (storage, kind) = cell.storage().with_context(|| format!("{}: no ff or latch group", cell.name))?;
    let goal = stimulus.vectors.last().with_context(|| format!("{}: the stimulus has no vectors", cell.name))?;
    if storage.forced(goal)?.is_some() {
        return Ok(stimulus.clone());
    }
    let level = if stimulus.before.q { "high" } else { "low" };
    let vectors = if storage.settled(kind, goal)?.is_some() {
        // A transparent latch: its state follows D through the open gate
        gate_history(cell, goal, stimulus.before)?
    } else {
        clocked_search(cell, goal, stimulus.before)?.with_context(|| {
            format!("{}: the {kind:?} group gives no clocked way to its state {level} before the edges of {}", cell.name, stimulus.pin)
        })?
    };

    // The last change of the clock (or gate) ends the history
    let clock = match kind {
        StorageKind::Ff => &storage.clocked_on,
        StorageKind::Latch => &storage.enable,
    };
    let mut last_clock = None;
    for k in 1..vectors.len() {
        if asserted(clock, &vectors[k - 1])? != asserted(clock, &vectors[k])? {
            last_clock = Some(k);
        }
    }
    let last_clock = last_clock.with_context(|| format!("{}: the clocked history of {} has no clock edge", cell.name, stimulus.pin))?;
    let lead_in = gap - (vectors.len() - last_clock) as f64 * vector_time;
    if lead_in < 0.0 {
        bail!(
            "{}: a gap of {gap:e} s is shorter than the {} vector times that the last clock edge and the {} changes after it need",
            cell.name,
            vectors.len() - last_clock,
            vectors.len() - 1 - last_clock
        );
    }
    Ok(ConstraintStimulus { vectors, lead_in, ..stimulus.clone() })
}
