// ---------------------------------------------------------------------------
// stages.rs    inner stages of an arc and each shift's sense
// ---------------------------------------------------------------------------

use super::aged::sense_is_right;
use crate::netlist::Subckt;
use anyhow::{Context, Result, bail};

// A node sits at a rail when it is within this share of VDD of it
pub const RAIL_SHARE: f64 = 0.10;

// ---------------------------------------------------------------------------
// Inner nets
// ---------------------------------------------------------------------------

// Nets of the cell's devices that are not ports, in order of first use
pub fn inner_nets(subckt: &Subckt) -> Vec<String> {
    let mut nets: Vec<String> = Vec::new();
    for transistor in &subckt.transistors {
        for net in [&transistor.drain, &transistor.gate, &transistor.source, &transistor.bulk] {
            let port = subckt.ports.iter().any(|port| port.eq_ignore_ascii_case(net));
            if !port && !nets.iter().any(|known| known.eq_ignore_ascii_case(net)) {
                nets.push(net.clone());
            }
        }
    }
    nets
}

// Whether a port is a supply, as the benches connect it
fn is_supply(net: &str) -> bool {
    net.eq_ignore_ascii_case("VDD") || net.eq_ignore_ascii_case("VSS")
}

// Channel-connected groups of the cell: nets joined through a device's
// channel, the supplies left out, each with the gates of its devices
#[derive(Clone, Debug, PartialEq)]
pub struct Channels {
    groups: Vec<(Vec<String>, Vec<String>)>,
}

impl Channels {
    pub fn of(subckt: &Subckt) -> Channels {
        let mut groups: Vec<(Vec<String>, Vec<String>)> = Vec::new();
        let find = |groups: &[(Vec<String>, Vec<String>)], net: &str| groups.iter().position(|(nets, _)| nets.iter().any(|known| known.eq_ignore_ascii_case(net)));
        for transistor in &subckt.transistors {
            let ends: Vec<String> = [&transistor.drain, &transistor.source].into_iter().filter(|net| !is_supply(net)).map(|net| net.to_ascii_lowercase()).collect();
            if ends.is_empty() {
                continue;
            }

            // Join the groups of both channel ends
            let mut joined = (Vec::new(), Vec::new());
            for net in &ends {
                if let Some(position) = find(&groups, net) {
                    let (nets, gates) = groups.swap_remove(position);
                    joined.0.extend(nets);
                    joined.1.extend(gates);
                }
                if !joined.0.contains(net) {
                    joined.0.push(net.clone());
                }
            }
            let gate = transistor.gate.to_ascii_lowercase();
            if !joined.1.contains(&gate) {
                joined.1.push(gate);
            }
            groups.push(joined);
        }
        Channels { groups }
    }

    // A switching net drives another when it gates a device of the other's
    // group, or shares that group through a channel, as a pass gate does
    pub fn drives(&self, from: &str, to: &str) -> bool {
        let (from, to) = (from.to_ascii_lowercase(), to.to_ascii_lowercase());
        self.groups.iter().any(|(nets, gates)| nets.contains(&to) && (gates.contains(&from) || nets.contains(&from)))
    }
}

// ---------------------------------------------------------------------------
// Waveforms
// ---------------------------------------------------------------------------

// One probed net and the vector that ngspice writes for it
#[derive(Clone, Debug, PartialEq)]
pub struct Probe {
    pub net: String,
    pub vector: String,
}

// One transient as wrdata writes it with a single time column and a title
// line of the vectors; each column is named by its net
#[derive(Clone, Debug, PartialEq)]
pub struct Waveforms {
    pub names: Vec<String>,
    pub times: Vec<f64>,
    pub columns: Vec<Vec<f64>>,
}

// The title line must name exactly the probes' vectors, in their order
pub fn read_waveforms(text: &str, probes: &[Probe]) -> Result<Waveforms> {
    let vectors: Vec<&str> = probes.iter().map(|probe| probe.vector.as_str()).collect();
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
    let (_, title) = lines.next().context("waveform file is empty")?;
    let names: Vec<&str> = title.split_whitespace().collect();
    let named = names.len() == vectors.len() + 1 && names[0] == "time" && names[1..].iter().zip(&vectors).all(|(name, vector)| name.eq_ignore_ascii_case(vector));
    if !named {
        bail!("waveform title '{}' does not name time and {}", title.trim(), vectors.join(" "));
    }

    let mut times: Vec<f64> = Vec::new();
    let mut columns = vec![Vec::new(); vectors.len()];
    for (number, line) in lines {
        let fields: Vec<f64> = line
            .split_whitespace()
            .map(|field| field.parse::<f64>())
            .collect::<std::result::Result<_, _>>()
            .map_err(|_| anyhow::anyhow!("waveform line {}: '{}' is not all numbers", number + 1, line.trim()))?;
        if fields.len() != vectors.len() + 1 || fields.iter().any(|value| !value.is_finite()) {
            bail!("waveform line {}: expected {} finite numbers, found '{}'", number + 1, vectors.len() + 1, line.trim());
        }
        if times.last().is_some_and(|&previous| fields[0] <= previous) {
            bail!("waveform line {}: time {:e} does not increase", number + 1, fields[0]);
        }
        times.push(fields[0]);
        for (column, value) in columns.iter_mut().zip(&fields[1..]) {
            column.push(*value);
        }
    }
    if times.len() < 2 {
        bail!("waveform has {} samples", times.len());
    }
    Ok(Waveforms { names: probes.iter().map(|probe| probe.net.clone()).collect(), times, columns })
}

impl Waveforms {
    fn column(&self, name: &str) -> Result<&[f64]> {
        let position = self.names.iter().position(|known| known.eq_ignore_ascii_case(name)).with_context(|| format!("no waveform of {name}"))?;
        Ok(&self.columns[position])
    }

    // Level at a time, read on the straight line between samples
    fn level_at(&self, values: &[f64], time: f64) -> Result<f64> {
        let after = self.times.iter().position(|&sample| sample >= time).with_context(|| format!("the waveform ends before {time:e} s"))?;
        if after == 0 {
            return Ok(values[0]);
        }
        let (t0, t1) = (self.times[after - 1], self.times[after]);
        Ok(values[after - 1] + (values[after] - values[after - 1]) * (time - t0) / (t1 - t0))
    }

    // Passes of a level from the start time on, each with its time and
    // whether the node rises through it
    fn crossings(&self, values: &[f64], level: f64, start: f64) -> Vec<(f64, bool)> {
        let mut found = Vec::new();
        for i in 1..self.times.len() {
            let (v0, v1) = (values[i - 1], values[i]);
            if (v0 < level) == (v1 < level) || self.times[i] < start {
                continue;
            }
            let time = self.times[i - 1] + (level - v0) / (v1 - v0) * (self.times[i] - self.times[i - 1]);
            if time >= start {
                found.push((time, v1 > v0));
            }
        }
        found
    }

    // Whether a node starts at one rail and ends at the other
    fn full_swing(&self, values: &[f64], start: f64, vdd: f64) -> Result<bool> {
        let band = RAIL_SHARE * vdd;
        let (first, last) = (self.level_at(values, start)?, *values.last().unwrap());
        Ok((first <= band && last >= vdd - band) || (first >= vdd - band && last <= band))
    }
}

// ---------------------------------------------------------------------------
// Chain of stages
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Crossing {
    pub node: String,
    pub time: f64,
    pub rises: bool,
}

// The input's crossing, then the crossing of every stage node up to and
// including the output's, in time order
#[derive(Clone, Debug, PartialEq)]
pub struct Chain {
    pub input: Crossing,
    pub stages: Vec<Crossing>,
}

// Delay levels of the arc's input and output in volts
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ChainLevels {
    pub vdd: f64,
    pub input: f64,
    pub output: f64,
}

// One timed edge from its start time. The input and output must each make a
// full swing and cross their delay level. An inner net is a candidate when it
// makes a full swing and crosses mid-rail between the two, and a candidate
// that crosses mid-rail more than once fails the chain, because its stage
// delay would be ambiguous. The chain is the longest run of candidates, in
// time order, in which each net drives the next, so that a side branch (a
// feedback gate on the same net as the next stage) is no stage; a tie goes to
// the later driver.
pub fn stage_chain(waves: &Waveforms, input: &str, output: &str, start: f64, levels: &ChainLevels, channels: &Channels) -> Result<Chain> {
    let first_crossing = |name: &str, level: f64| -> Result<Crossing> {
        let values = waves.column(name)?;
        if !waves.full_swing(values, start, levels.vdd)? {
            bail!("{name} makes no full swing after {start:e} s");
        }
        let (time, rises) = *waves.crossings(values, level, start).first().with_context(|| format!("{name} does not cross {level:.4} V after {start:e} s"))?;
        Ok(Crossing { node: name.to_string(), time, rises })
    };
    let input_crossing = first_crossing(input, levels.input)?;
    let output_crossing = first_crossing(output, levels.output)?;

    let mut nodes = vec![input_crossing.clone()];
    for (name, values) in waves.names.iter().zip(&waves.columns) {
        if name.eq_ignore_ascii_case(input) || name.eq_ignore_ascii_case(output) || !waves.full_swing(values, start, levels.vdd)? {
            continue;
        }
        let crossings = waves.crossings(values, 0.5 * levels.vdd, start);
        if crossings.len() != 1 {
            bail!("{name} crosses mid-rail {} times after {start:e} s", crossings.len());
        }
        let (time, rises) = crossings[0];
        if time > input_crossing.time && time < output_crossing.time {
            nodes.push(Crossing { node: name.clone(), time, rises });
        }
    }
    nodes[1..].sort_by(|a, b| a.time.total_cmp(&b.time));
    nodes.push(output_crossing);

    // Longest driven run from the input, by length and predecessor
    let mut best: Vec<Option<(usize, usize)>> = vec![None; nodes.len()];
    best[0] = Some((1, 0));
    for j in 1..nodes.len() {
        for i in 0..j {
            if let Some((length, _)) = best[i]
                && channels.drives(&nodes[i].node, &nodes[j].node)
                && best[j].is_none_or(|(kept, _)| length + 1 >= kept)
            {
                best[j] = Some((length + 1, i));
            }
        }
    }
    if best[nodes.len() - 1].is_none() {
        let names: Vec<&str> = nodes.iter().map(|node| node.node.as_str()).collect();
        bail!("no run of driven stages leads from {input} to {output} through {}", names.join(", "));
    }
    let mut stages = Vec::new();
    let mut at = nodes.len() - 1;
    while at != 0 {
        stages.push(nodes[at].clone());
        at = best[at].unwrap().1;
    }
    stages.reverse();
    Ok(Chain { input: input_crossing, stages })
}

// One stage of one timed edge: its node's edge, the fresh delay from the
// previous crossing and the change that each shift gives alone
#[derive(Clone, Debug, PartialEq)]
pub struct StageChange {
    pub node: String,
    pub rises: bool,
    pub fresh: f64,
    pub pmos: f64,
    pub nmos: f64,
}

fn stage_delays(chain: &Chain) -> Vec<f64> {
    let mut previous = chain.input.time;
    chain
        .stages
        .iter()
        .map(|stage| {
            let delay = stage.time - previous;
            previous = stage.time;
            delay
        })
        .collect()
}

fn same_nodes(a: &Chain, b: &Chain) -> bool {
    a.stages.len() == b.stages.len() && a.stages.iter().zip(&b.stages).all(|(x, y)| x.node.eq_ignore_ascii_case(&y.node) && x.rises == y.rises)
}

fn node_list(chain: &Chain) -> String {
    chain.stages.iter().map(|stage| format!("{} {}", stage.node, if stage.rises { "rising" } else { "falling" })).collect::<Vec<_>>().join(", ")
}

// The chains of the fresh netlist and of each shift alone must pass the same
// nodes with the same edges
pub fn stage_changes(fresh: &Chain, pmos: &Chain, nmos: &Chain) -> Result<Vec<StageChange>> {
    for (shift, chain) in [("PMOS", pmos), ("NMOS", nmos)] {
        if !same_nodes(fresh, chain) {
            bail!("the {shift} shift alone passes {} where the fresh netlist passes {}", node_list(chain), node_list(fresh));
        }
    }
    let delays = [stage_delays(fresh), stage_delays(pmos), stage_delays(nmos)];
    Ok(fresh
        .stages
        .iter()
        .enumerate()
        .map(|(i, stage)| StageChange { node: stage.node.clone(), rises: stage.rises, fresh: delays[0][i], pmos: delays[1][i] - delays[0][i], nmos: delays[2][i] - delays[0][i] })
        .collect())
}

// ---------------------------------------------------------------------------
// Sense by stage
// ---------------------------------------------------------------------------

// The two timed edges of an arc must pass the same nodes, and the last one,
// the output, rises under one and falls under the other. Each stage whose
// node does the same is judged by its own edge: the PMOS shift moves its
// rising delay more than its falling one, the NMOS shift its falling delay
// more. A stage whose node takes the same edge under both is not judged.
// Returns the number of stages judged.
pub fn stage_senses(first: &[StageChange], second: &[StageChange]) -> Result<usize> {
    let nodes = |stages: &[StageChange]| stages.iter().map(|stage| stage.node.to_ascii_lowercase()).collect::<Vec<_>>();
    if first.is_empty() || nodes(first) != nodes(second) {
        bail!("the two edges pass different stages: {} and {}", nodes(first).join(", "), nodes(second).join(", "));
    }
    if first.last().unwrap().rises == second.last().unwrap().rises {
        bail!("the output {} takes the same edge under both", first.last().unwrap().node);
    }
    let mut judged = 0;
    let mut misses = Vec::new();
    for (a, b) in first.iter().zip(second) {
        if a.rises == b.rises {
            continue;
        }
        judged += 1;
        let (rising, falling) = if a.rises { (a, b) } else { (b, a) };
        if let Err(error) = sense_is_right((rising.pmos, rising.nmos), (falling.pmos, falling.nmos)) {
            misses.push(format!("stage {}: {error}", a.node));
        }
    }
    if !misses.is_empty() {
        bail!("{}", misses.join("; "));
    }
    Ok(judged)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_subckt;

    const LEVELS: ChainLevels = ChainLevels { vdd: 1.2, input: 0.6, output: 0.6 };

    // db and Q invert in turn; side hangs off db beside Q, net4 off db
    const CELL: &str = ".subckt cell Q D VDD VSS\n\
        XP0 db D VDD VDD sg13_lv_pmos w=1u\nXN0 db D VSS VSS sg13_lv_nmos w=1u\n\
        XP1 Q db VDD VDD sg13_lv_pmos w=1u\nXN1 Q db VSS VSS sg13_lv_nmos w=1u\n\
        XP2 side db VDD VDD sg13_lv_pmos w=1u\nXN2 side db VSS VSS sg13_lv_nmos w=1u\n\
        XP3 net4 db VDD VDD sg13_lv_pmos w=1u\n.ends\n";

    fn channels() -> Channels {
        Channels::of(&parse_subckt(CELL, "cell").unwrap())
    }

    fn probes() -> Vec<Probe> {
        [("D", "v(n_d)"), ("Q", "v(n_q)"), ("db", "v(x.db)"), ("net4", "v(x.net4)"), ("side", "v(x.side)")]
            .iter()
            .map(|(net, vector)| Probe { net: net.to_string(), vector: vector.to_string() })
            .collect()
    }

    // D rises at 1 ps, db falls at 2 ps, side rises at 2.5 ps and Q at 3 ps;
    // net4 stops half way
    const WAVES: &str = " time v(n_d) v(n_q) v(x.db) v(x.net4) v(x.side)\n\
        0 0 0 1.2 1.2 0\n1e-12 0.6 0 1.2 1.2 0\n2e-12 1.2 0 0.6 0.9 0\n3e-12 1.2 0.6 0 0.6 1.2\n4e-12 1.2 1.2 0 0.6 1.2\n";

    fn chain_of(text: &str) -> Result<Chain> {
        stage_chain(&read_waveforms(text, &probes())?, "D", "Q", 0.0, &LEVELS, &channels())
    }

    #[test]
    fn inner_nets_leave_out_the_ports() {
        let nets = inner_nets(&parse_subckt(CELL, "cell").unwrap());
        assert_eq!(nets, vec!["db".to_string(), "side".to_string(), "net4".to_string()]);
    }

    #[test]
    fn channels_join_through_channels_only() {
        let text = ".subckt pass Y A G VDD VSS\nXN0 m A VSS VSS sg13_lv_nmos w=1u\nXN1 Y G m VSS sg13_lv_nmos w=1u\nXP0 k Y VDD VDD sg13_lv_pmos w=1u\n.ends\n";
        let channels = Channels::of(&parse_subckt(text, "pass").unwrap());
        assert!(channels.drives("A", "Y") && channels.drives("G", "Y") && channels.drives("m", "Y"));
        assert!(channels.drives("Y", "k") && !channels.drives("k", "Y") && !channels.drives("VSS", "Y"));
    }

    #[test]
    fn chain_is_found_in_time_order_without_side_branches() {
        let chain = chain_of(WAVES).unwrap();
        let nodes: Vec<(&str, bool)> = chain.stages.iter().map(|stage| (stage.node.as_str(), stage.rises)).collect();
        assert_eq!(nodes, vec![("db", false), ("Q", true)]);
        let delays = stage_delays(&chain);
        assert!((delays[0] - 1e-12).abs() < 1e-18 && (delays[1] - 1e-12).abs() < 1e-18, "{delays:?}");
    }

    // A missing net, an output that never switches, a stage that crosses
    // mid-rail three times, and an output that no stage drives
    #[test]
    fn garbled_or_missing_waveforms_fail() {
        let probes = probes();
        assert!(read_waveforms("", &probes).is_err());
        assert!(read_waveforms(" time v(n_d) v(n_q) v(x.db) v(x.net4)\n0 0 0 1.2 1.2\n1e-12 1 1 0 0\n", &probes).is_err());
        assert!(read_waveforms(&WAVES.replace("3e-12 1.2 0.6", "3e-12 1.2 nan"), &probes).is_err());
        assert!(read_waveforms(&WAVES.replace("3e-12 1.2 0.6 0 0.6 1.2", "3e-12 1.2 0.6 0 0.6"), &probes).is_err());
        assert!(read_waveforms(&WAVES.replace("3e-12 1.2 0.6", "3e-12 1.2 x"), &probes).is_err());
        assert!(read_waveforms(&WAVES.replace("4e-12", "2.5e-12"), &probes).is_err());
        assert!(read_waveforms(" time v(n_d) v(n_q) v(x.db) v(x.net4) v(x.side)\n0 0 0 1.2 1.2 0\n", &probes).is_err());

        let waves = read_waveforms(WAVES, &probes).unwrap();
        assert!(stage_chain(&waves, "D", "GATE", 0.0, &LEVELS, &channels()).is_err());
        assert!(chain_of(&WAVES.replace("4e-12 1.2 1.2", "4e-12 1.2 0.5")).is_err());
        let error = chain_of(&WAVES.replace("2e-12 1.2 0 0.6", "1.5e-12 1 0 0 1 0\n1.7e-12 1.1 0 1.2 1 0\n2e-12 1.2 0 0.6")).unwrap_err().to_string();
        assert!(error.contains("3 times"), "{error}");
        let elsewhere = Channels::of(&parse_subckt(&CELL.replace("XP1 Q db", "XP1 Q side").replace("XN1 Q db", "XN1 Q side"), "cell").unwrap());
        let waves = read_waveforms(&WAVES.replace("3e-12 1.2 0.6 0 0.6 1.2", "3e-12 1.2 0.6 0 0.6 0"), &probes).unwrap();
        assert!(stage_chain(&waves, "D", "Q", 0.0, &LEVELS, &elsewhere).unwrap_err().to_string().contains("no run of driven stages"));
    }

    #[test]
    fn shifted_chain_must_pass_the_same_nodes() {
        let chain = chain_of(WAVES).unwrap();
        let mut other = chain.clone();
        other.stages.remove(0);
        assert!(stage_changes(&chain, &chain, &chain).is_ok());
        assert!(stage_changes(&chain, &other, &chain).is_err());
        assert!(stage_changes(&chain, &chain, &other).is_err());
    }
}
