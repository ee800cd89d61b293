// ---------------------------------------------------------------------------
// netlist.rs    kit subcircuits with gate-series threshold shifts
// ---------------------------------------------------------------------------

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

// ---------------------------------------------------------------------------
// Device types and stress modes
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Device {
    Nmos,
    Pmos,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Stress {
    Nbti,
    Pbti,
}

// The one place that says which device a stress mode ages.
pub fn stressed_device(stress: Stress) -> Device {
    match stress {
        Stress::Nbti => Device::Pmos,
        Stress::Pbti => Device::Nmos,
    }
}

pub fn device_of_model(model: &str) -> Option<Device> {
    match model.to_ascii_lowercase().as_str() {
        "sg13_lv_nmos" => Some(Device::Nmos),
        "sg13_lv_pmos" => Some(Device::Pmos),
        _ => None,
    }
}

// ---------------------------------------------------------------------------
// Subcircuits
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub device: Device,
    pub params: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
    pub transistors: Vec<Transistor>,
}

fn parse_transistor(line: &str) -> Option<Transistor> {
    let fields: Vec<&str> = line.split_whitespace().collect();
    if fields.len() < 6 || !fields[0].to_ascii_uppercase().starts_with('X') {
        return None;
    }
    let device = device_of_model(fields[5])?;
    Some(Transistor {
        name: fields[0].to_string(),
        drain: fields[1].to_string(),
        gate: fields[2].to_string(),
        source: fields[3].to_string(),
        bulk: fields[4].to_string(),
        model: fields[5].to_string(),
        device,
        params: fields[6..].join(" "),
    })
}

pub fn parse_subckt(text: &str, cell: &str) -> Result<Subckt> {
    let mut lines = text.lines();
    let mut found = None;
    for line in lines.by_ref() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() >= 2 && fields[0].eq_ignore_ascii_case(".subckt") && fields[1] == cell {
            found = Some((line, fields[2..].iter().map(|port| port.to_string()).collect::<Vec<_>>()));
            break;
        }
    }
    let (head, ports) = found.ok_or_else(|| anyhow!("no subcircuit '{cell}' in the netlist"))?;
    let mut body = vec![head.to_string()];
    let mut transistors = Vec::new();
    let mut closed = false;
    for line in lines {
        body.push(line.to_string());
        let first = line.split_whitespace().next().unwrap_or("");
        if first.eq_ignore_ascii_case(".ends") {
            closed = true;
            break;
        }
        if first.starts_with('+') {
            bail!("subcircuit '{cell}' has continuation lines, which the writer does not take");
        }
        if let Some(transistor) = parse_transistor(line) {
            transistors.push(transistor);
        } else if first.to_ascii_uppercase().starts_with('X') || first.to_ascii_uppercase().starts_with('M') {
            bail!("subcircuit '{cell}': device line not understood: {line}");
        }
    }
    if !closed {
        bail!("subcircuit '{cell}' has no .ends");
    }
    Ok(Subckt { name: cell.to_string(), ports, text: body.join("\n") + "\n", transistors })
}

pub fn read_kit_subckt(kit_netlist: &Path, cell: &str) -> Result<Subckt> {
    let text = std::fs::read_to_string(kit_netlist)
        .with_context(|| format!("reading {}", kit_netlist.display()))?;
    parse_subckt(&text, cell).with_context(|| format!("in {}", kit_netlist.display()))
}

// ---------------------------------------------------------------------------
// Shift maps
// ---------------------------------------------------------------------------

// A shift is a number in volts for written netlists, or a deck parameter for sweeps.
#[derive(Clone, Debug, PartialEq)]
pub enum ShiftValue {
    Volts(f64),
    Param(String),
}

pub type ShiftMap = BTreeMap<String, ShiftValue>;

pub fn source_name(instance: &str) -> String {
    format!("V{instance}_dvth")
}

pub fn gate_node(instance: &str) -> String {
    format!("{instance}_g")
}

fn signed_value(device: Device, value: &ShiftValue) -> String {
    // A positive shift weakens either device: the NMOS sees its gate lower, the PMOS higher.
    match (device, value) {
        (Device::Nmos, ShiftValue::Volts(volts)) => format!("{}", -volts),
        (Device::Pmos, ShiftValue::Volts(volts)) => format!("{}", volts),
        (Device::Nmos, ShiftValue::Param(name)) => format!("{{-{name}}}"),
        (Device::Pmos, ShiftValue::Param(name)) => format!("{{{name}}}"),
    }
}

// Writes the subcircuit with one gate-series source for each device of the map.
pub fn write_shifted(subckt: &Subckt, shifts: &ShiftMap) -> Result<String> {
    for instance in shifts.keys() {
        if !subckt.transistors.iter().any(|transistor| &transistor.name == instance) {
            bail!("shift map names {instance}, which is not a device of {}", subckt.name);
        }
    }
    if shifts.is_empty() {
        return Ok(subckt.text.clone());
    }
    let mut out = String::new();
    for line in subckt.text.lines() {
        match parse_transistor(line) {
            Some(transistor) if shifts.contains_key(&transistor.name) => {
                let node = gate_node(&transistor.name);
                let value = signed_value(transistor.device, &shifts[&transistor.name]);
                out.push_str(&format!(
                    "{} {} {} {}\n",
                    source_name(&transistor.name),
                    node,
                    transistor.gate,
                    format_args!("DC {value}")
                ));
                out.push_str(&format!(
                    "{} {} {} {} {} {} {}\n",
                    transistor.name,
                    transistor.drain,
                    node,
                    transistor.source,
                    transistor.bulk,
                    transistor.model,
                    transistor.params
                ));
            }
            _ => {
                out.push_str(line);
                out.push('\n');
            }
        }
    }
    Ok(out)
}

// Every device of a type carries that type's stress value.
pub fn uniform_map(subckt: &Subckt, shifts: &ShiftFile) -> ShiftMap {
    let mut map = ShiftMap::new();
    for transistor in &subckt.transistors {
        for entry in &shifts.stress {
            if stressed_device(entry.kind) == transistor.device {
                map.insert(transistor.name.clone(), ShiftValue::Volts(entry.shift_mv * 1e-3));
            }
        }
    }
    map
}

// ---------------------------------------------------------------------------
// Shift files
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StressShift {
    pub kind: Stress,
    pub shift_mv: f64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub law: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub log: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ShiftFile {
    pub corner: String,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub lifetime_s: Option<f64>,
    pub stress: Vec<StressShift>,
}

impl ShiftFile {
    pub fn read(path: &Path) -> Result<ShiftFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let file: ShiftFile = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        for entry in &file.stress {
            if !entry.shift_mv.is_finite() {
                bail!("{}: shift of {:?} is not a number", path.display(), entry.kind);
            }
        }
        let mut kinds: Vec<_> = file.stress.iter().map(|entry| entry.kind).collect();
        kinds.sort();
        kinds.dedup();
        if kinds.len() != file.stress.len() {
            bail!("{}: a stress kind is given twice", path.display());
        }
        Ok(file)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const NAND: &str = "* x\n.subckt sg13g2_nand2_1 Y A B VDD VSS\n\
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1\n\
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\n.ends\n";

    #[test]
    fn stress_goes_to_its_own_device() {
        assert_eq!(stressed_device(Stress::Nbti), Device::Pmos);
        assert_eq!(stressed_device(Stress::Pbti), Device::Nmos);
    }

    #[test]
    fn fresh_netlist_is_unchanged() {
        let subckt = parse_subckt(NAND, "sg13g2_nand2_1").unwrap();
        assert_eq!(write_shifted(&subckt, &ShiftMap::new()).unwrap(), subckt.text);
        assert_eq!(subckt.transistors.len(), 2);
    }

    #[test]
    fn signs_follow_device_type() {
        let subckt = parse_subckt(NAND, "sg13g2_nand2_1").unwrap();
        let mut map = ShiftMap::new();
        map.insert("XP1".into(), ShiftValue::Volts(0.002));
        map.insert("XN1".into(), ShiftValue::Param("dvn".into()));
        let text = write_shifted(&subckt, &map).unwrap();
        assert!(text.contains("VXP1_dvth XP1_g B DC 0.002\n"));
        assert!(text.contains("XP1 Y XP1_g VDD VDD sg13_lv_pmos"));
        assert!(text.contains("VXN1_dvth XN1_g B DC {-dvn}\n"));
    }

    #[test]
    fn unknown_device_in_map_fails() {
        let subckt = parse_subckt(NAND, "sg13g2_nand2_1").unwrap();
        let mut map = ShiftMap::new();
        map.insert("XN7".into(), ShiftValue::Volts(0.002));
        assert!(write_shifted(&subckt, &map).is_err());
    }

    #[test]
    fn missing_cell_fails() {
        assert!(parse_subckt(NAND, "sg13g2_nor2_1").is_err());
        assert!(parse_subckt("  .subckt sg13g2_nand2_1 Y A\nXN1 a b c d sg13_lv_nmos\n", "sg13g2_nand2_1").is_err());
    }
}
