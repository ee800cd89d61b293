// ---------------------------------------------------------------------------
// audit.rs    shift sources of written netlists against the shift file
// ---------------------------------------------------------------------------

use crate::kit::{Corner, Kit};
use crate::netlist::{ShiftFile, Stress};
use anyhow::{Context, Result, anyhow, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

pub const VALUE_TOLERANCE_V: f64 = 1e-12;

// ---------------------------------------------------------------------------
// Physics of the shift
// ---------------------------------------------------------------------------

// The audit keeps its own statement of which device carries which shift, so
// that a fault in the writer's mapping cannot hide itself here.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Channel {
    N,
    P,
}

fn channel_of_model(model: &str) -> Option<Channel> {
    match model.to_ascii_lowercase().as_str() {
        "sg13_lv_nmos" => Some(Channel::N),
        "sg13_lv_pmos" => Some(Channel::P),
        _ => None,
    }
}

struct Expected {
    kind: &'static str,
    value_v: Option<f64>,
}

// NBTI ages the PMOS and PBTI the NMOS. A positive shift weakens either
// device, so the PMOS source raises its gate and the NMOS source lowers it.
fn expected_source(channel: Channel, shifts: &ShiftFile) -> Result<Expected> {
    let (stress, kind, sign) = match channel {
        Channel::P => (Stress::Nbti, "nbti", 1.0),
        Channel::N => (Stress::Pbti, "pbti", -1.0),
    };
    let entries: Vec<_> = shifts.stress.iter().filter(|entry| entry.kind == stress).collect();
    let value_v = match entries.as_slice() {
        [] => None,
        [entry] if entry.shift_mv.is_finite() => Some(sign * entry.shift_mv * 1e-3),
        [_] => bail!("shift file gives {kind} a shift that is not a number"),
        _ => bail!("shift file gives {kind} {} times", entries.len()),
    };
    Ok(Expected { kind, value_v })
}

// ---------------------------------------------------------------------------
// Netlist reading
// ---------------------------------------------------------------------------

struct Transistor {
    name: String,
    line: usize,
    drain: String,
    gate: String,
    source: String,
    bulk: String,
    model: String,
    params: String,
    channel: Channel,
}

struct Source {
    name: String,
    line: usize,
    instance: String,
    plus: String,
    minus: String,
    value_v: f64,
}

struct Block {
    name: String,
    ports: Vec<String>,
    transistors: Vec<Transistor>,
    sources: Vec<Source>,
}

fn gate_node_of(instance: &str) -> String {
    format!("{instance}_g")
}

fn instance_of_source(name: &str) -> Option<&str> {
    let rest = name.strip_prefix('V').or_else(|| name.strip_prefix('v'))?;
    let instance = rest.strip_suffix("_dvth")?;
    (!instance.is_empty()).then_some(instance)
}

fn parse_transistor(fields: &[&str], line: usize) -> Result<Transistor> {
    if fields.len() < 6 {
        bail!("line {line}: device {} has too few fields", fields[0]);
    }
    let model = fields[5];
    let channel = channel_of_model(model)
        .ok_or_else(|| anyhow!("line {line}: device {} has model '{model}', which is no kit MOS model", fields[0]))?;
    Ok(Transistor {
        name: fields[0].to_string(),
        line,
        drain: fields[1].to_string(),
        gate: fields[2].to_string(),
        source: fields[3].to_string(),
        bulk: fields[4].to_string(),
        model: model.to_string(),
        params: fields[6..].join(" "),
        channel,
    })
}

fn parse_source(fields: &[&str], line: usize) -> Result<Source> {
    let name = fields[0];
    let instance = instance_of_source(name)
        .ok_or_else(|| anyhow!("line {line}: source {name} is no threshold-shift source"))?;
    let [_, plus, minus, keyword, value] = fields else {
        bail!("line {line}: source {name} is not of the form '{name} <node> <node> DC <value>'");
    };
    if !keyword.eq_ignore_ascii_case("dc") {
        bail!("line {line}: source {name} has '{keyword}' where DC is expected");
    }
    let value_v: f64 = value
        .parse()
        .map_err(|_| anyhow!("line {line}: source {name} has value '{value}', which is not a number"))?;
    if !value_v.is_finite() {
        bail!("line {line}: source {name} has value '{value}', which is not finite");
    }
    Ok(Source {
        name: name.to_string(),
        line,
        instance: instance.to_string(),
        plus: plus.to_string(),
        minus: minus.to_string(),
        value_v,
    })
}

fn read_blocks(text: &str) -> Result<Vec<Block>> {
    let mut blocks = Vec::new();
    let mut open: Option<Block> = None;

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let fields: Vec<&str> = raw.split_whitespace().collect();
        let Some(first) = fields.first() else { continue };
        if first.starts_with('*') {
            continue;
        }
        let lower = first.to_ascii_lowercase();

        if lower == ".subckt" {
            if open.is_some() {
                bail!("line {line}: subcircuit opened inside another");
            }
            let name = fields.get(1).ok_or_else(|| anyhow!("line {line}: .subckt without a name"))?;
            open = Some(Block {
                name: name.to_string(),
                ports: fields[2..].iter().map(|port| port.to_string()).collect(),
                transistors: Vec::new(),
                sources: Vec::new(),
            });
        } else if lower == ".ends" {
            blocks.push(open.take().ok_or_else(|| anyhow!("line {line}: .ends without .subckt"))?);
        } else if lower.starts_with('+') {
            bail!("line {line}: continuation lines are not taken");
        } else if lower.starts_with('x') || lower.starts_with('v') {
            let block = open.as_mut().ok_or_else(|| anyhow!("line {line}: {first} stands outside a subcircuit"))?;
            if lower.starts_with('x') {
                block.transistors.push(parse_transistor(&fields, line)?);
            } else {
                block.sources.push(parse_source(&fields, line)?);
            }
        } else {
            bail!("line {line}: '{}' is not understood", raw.trim());
        }
    }

    if let Some(block) = open {
        bail!("subcircuit {} has no .ends", block.name);
    }
    if blocks.is_empty() {
        bail!("netlist holds no subcircuit");
    }
    Ok(blocks)
}

// ---------------------------------------------------------------------------
// Rules
// ---------------------------------------------------------------------------

fn audit_block(block: &Block, shifts: Option<&ShiftFile>) -> Result<()> {
    let mut transistors = BTreeMap::new();
    for transistor in &block.transistors {
        if transistors.insert(transistor.name.as_str(), transistor).is_some() {
            bail!("line {}: device {} is given twice", transistor.line, transistor.name);
        }
    }

    // Driven nets
    let mut driven: BTreeSet<&str> = block.ports.iter().map(String::as_str).collect();
    for transistor in &block.transistors {
        driven.insert(&transistor.drain);
        driven.insert(&transistor.source);
    }

    // Sources, one at a time
    let mut carried: BTreeMap<&str, &Source> = BTreeMap::new();
    for source in &block.sources {
        let at = format!("line {}: source {}", source.line, source.name);
        let Some(transistor) = transistors.get(source.instance.as_str()) else {
            bail!("{at} names device {}, which is not in {}", source.instance, block.name);
        };
        let device = format!("device {} ({})", transistor.name, transistor.model);

        let Some(shifts) = shifts else {
            bail!("{at} on {device}: a fresh netlist carries no shift source");
        };
        if carried.insert(transistor.name.as_str(), source).is_some() {
            bail!("{at}: {device} carries a second shift source");
        }

        let node = gate_node_of(&transistor.name);
        if source.plus != node {
            bail!("{at} on {device}: its first node is {}, expected {node}", source.plus);
        }
        if transistor.gate != node {
            bail!("{at} on {device}: the device gate is {}, expected {node}", transistor.gate);
        }
        if !driven.contains(source.minus.as_str()) {
            bail!("{at} on {device}: its gate net {} is neither a port nor a drain or source net", source.minus);
        }
        for other in &block.transistors {
            let terminals = [&other.drain, &other.source, &other.bulk];
            if terminals.contains(&&node) || (other.name != transistor.name && other.gate == node) {
                bail!("{at} on {device}: node {node} also reaches device {}", other.name);
            }
        }
        if block.sources.iter().any(|other| other.name != source.name && (other.plus == node || other.minus == node)) {
            bail!("{at} on {device}: node {node} also reaches another source");
        }

        let expected = expected_source(transistor.channel, shifts)?;
        let Some(expected_v) = expected.value_v else {
            bail!("{at} on {device}: the shift file gives no {} shift, so this device type carries none", expected.kind);
        };
        if (source.value_v - expected_v).abs() > VALUE_TOLERANCE_V {
            let sense = if source.value_v * expected_v < 0.0 { ", the wrong sign" } else { "" };
            bail!(
                "{at} on {device}: value {} V, expected {expected_v} V from the {} shift{sense}",
                source.value_v,
                expected.kind
            );
        }
    }

    // Devices without a source
    for transistor in &block.transistors {
        if carried.contains_key(transistor.name.as_str()) {
            continue;
        }
        let device = format!("line {}: device {} ({})", transistor.line, transistor.name, transistor.model);
        if transistor.gate == gate_node_of(&transistor.name) {
            bail!("{device}: gate {} has no shift source", transistor.gate);
        }
        if let Some(shifts) = shifts {
            let expected = expected_source(transistor.channel, shifts)?;
            if let Some(expected_v) = expected.value_v.filter(|value| *value != 0.0) {
                bail!("{device} carries no shift source, expected {expected_v} V from the {} shift", expected.kind);
            }
        }
    }
    Ok(())
}

// One netlist, the first finding fails
pub fn audit_netlist(text: &str, shifts: Option<&ShiftFile>) -> Result<()> {
    for block in read_blocks(text)? {
        audit_block(&block, shifts).with_context(|| format!("subcircuit {}", block.name))?;
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Wiring against the kit
// ---------------------------------------------------------------------------

// The kit's subcircuit of that name, read with the audit's own reader
fn kit_block(kit_text: &str, name: &str) -> Result<Block> {
    let mut lines = Vec::new();
    let mut inside = false;
    for raw in kit_text.lines() {
        let mut fields = raw.split_whitespace();
        let first = fields.next().unwrap_or("").to_ascii_lowercase();
        if !inside && first == ".subckt" && fields.next() == Some(name) {
            inside = true;
        }
        if inside {
            lines.push(raw);
            if first == ".ends" {
                break;
            }
        }
    }
    if lines.is_empty() {
        bail!("the kit netlist has no subcircuit {name}");
    }
    let mut blocks = read_blocks(&(lines.join("\n") + "\n")).with_context(|| format!("kit subcircuit {name}"))?;
    blocks.pop().ok_or_else(|| anyhow!("the kit netlist has no subcircuit {name}"))
}

fn audit_wiring(block: &Block, kit: &Block) -> Result<()> {
    if block.ports != kit.ports {
        bail!("ports {:?} differ from the kit's {:?}", block.ports, kit.ports);
    }
    if block.transistors.len() != kit.transistors.len() {
        bail!("{} devices, the kit has {}", block.transistors.len(), kit.transistors.len());
    }
    for original in &kit.transistors {
        let Some(written) = block.transistors.iter().find(|transistor| transistor.name == original.name) else {
            bail!("device {} of the kit is missing", original.name);
        };
        let at = format!("line {}: device {}", written.line, written.name);
        let same = written.drain == original.drain
            && written.source == original.source
            && written.bulk == original.bulk
            && written.model == original.model
            && written.params == original.params;
        if !same {
            bail!("{at}: drain, source, bulk, model or sizes differ from the kit");
        }

        // A shifted gate reaches the kit's gate net through its source
        let gate = match block.sources.iter().find(|source| source.instance == written.name) {
            Some(source) if written.gate == source.plus => &source.minus,
            _ => &written.gate,
        };
        if gate != &original.gate {
            bail!("{at}: gate reaches net {gate}, the kit's gate is {}", original.gate);
        }
    }
    Ok(())
}

// Every subcircuit of a written netlist, wired as the kit's
pub fn audit_against_kit(text: &str, kit_text: &str) -> Result<()> {
    for block in read_blocks(text)? {
        let kit = kit_block(kit_text, &block.name)?;
        audit_wiring(&block, &kit).with_context(|| format!("subcircuit {}", block.name))?;
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Folders and corners
// ---------------------------------------------------------------------------

pub fn audit_folder(folder: &Path, shifts: Option<&ShiftFile>, kit_netlist: &Path) -> Result<Vec<PathBuf>> {
    let kit_text = std::fs::read_to_string(kit_netlist).with_context(|| format!("reading {}", kit_netlist.display()))?;
    let mut paths = Vec::new();
    for entry in std::fs::read_dir(folder).with_context(|| format!("reading {}", folder.display()))? {
        let path = entry?.path();
        if path.extension().is_some_and(|extension| extension == "sp") {
            paths.push(path);
        }
    }
    paths.sort();
    if paths.is_empty() {
        bail!("no netlists (*.sp) in {}", folder.display());
    }

    for path in &paths {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        audit_netlist(&text, shifts).with_context(|| format!("audit of {}", path.display()))?;
        audit_against_kit(&text, &kit_text).with_context(|| format!("audit of {}", path.display()))?;
    }
    Ok(paths)
}

// Every written netlist of a corner against the corner's own shift file
pub fn audit_corner(kit: &Kit, corner: &Corner) -> Result<Vec<PathBuf>> {
    let shifts = match corner.shift_file {
        Some(path) => {
            let shifts = ShiftFile::read(Path::new(path))?;
            if shifts.corner != corner.name {
                bail!("{path} is for corner {}, not {}", shifts.corner, corner.name);
            }
            Some(shifts)
        }
        None => None,
    };
    audit_folder(&corner.netlist_dir(), shifts.as_ref(), &kit.stdcell_spice())
}
