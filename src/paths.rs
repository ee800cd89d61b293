// ---------------------------------------------------------------------------
// paths.rs    mapped design timed by OpenSTA against ngspice
// ---------------------------------------------------------------------------

use crate::cells::{evaluate, expression_names};
use crate::char::{Edge, Thresholds};
use crate::header::library_header;
use crate::kit::{CORNERS, Corner, Kit, corner};
use crate::liberty_reader::LibertyFile;
use crate::mapping::{LibraryCells, Mapper, Mapping};
use crate::runner::{Job, Results, Runner};
use std::time::Instant;
use anyhow::{Context, Result, bail};
use minijinja::{Environment, UndefinedBehavior, context};
use std::collections::{BTreeMap, BTreeSet};
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

const PATH_TEMPLATE: &str = include_str!("../decks/paths.sp.j2");

// Committed design and its ports
pub const DESIGN: &str = "tests/cases/paths/reg_paths.v";
pub const TOP: &str = "reg_paths";
pub const CLOCK: &str = "clk";
pub const RESET: &str = "rst_n";

pub const PATH_FOLDER: &str = "build/paths";
pub const REPORT_PATH: &str = "reports/paths.md";

// Bound of an arrival against ngspice, and the share of the bound that
// floating-point rounding may add
pub const LIMIT_PCT: f64 = 10.0;
const ROUNDING: f64 = 1e-9;

// Transitions at the clock and the other inputs, ns, between index points
pub const CLOCK_TRANSITION_NS: f64 = 0.05;
pub const INPUT_TRANSITION_NS: f64 = 0.05;

// Transient settings: maximum step, the shortest clock period, and the
// share of the supply within which a net must start and end
pub const MAX_STEP: f64 = 5e-12;
const MIN_PERIOD: f64 = 2e-9;
const RAIL_SHARE: f64 = 0.1;

// A net crosses its threshold once in its edge's sense after the launch;
// two crossings of that sense further apart than this are a glitch
const GLITCH_SPAN: f64 = 1e-15;

// Most registers whose states the sensitisation tries
const MAX_FREE_REGISTERS: usize = 16;

// ---------------------------------------------------------------------------
// Library cells
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Register {
    pub state: String,
    pub inverted: String,
    pub clock: String,
    pub data: String,
}

#[derive(Clone, Debug)]
pub struct LibraryCell {
    pub inputs: Vec<String>,
    pub functions: BTreeMap<String, String>,
    pub register: Option<Register>,
    // Why the bench cannot drive the cell, if it cannot; the design may
    // still leave the cell unused
    pub refused: Option<String>,
}

#[derive(Clone, Debug)]
pub struct PathLibrary {
    pub path: PathBuf,
    pub corner: Corner,
    pub thresholds: Thresholds,
    pub cells: BTreeMap<String, LibraryCell>,
}

pub fn read_path_library(path: &Path) -> Result<PathLibrary> {
    if !path.is_file() {
        bail!("library {} is missing", path.display());
    }
    path_library(&LibertyFile::read(path)?, path)
}

// The cells of a library that the caller has read
pub fn path_library(file: &LibertyFile, path: &Path) -> Result<PathLibrary> {
    let library = file.library();
    let conditions = library.text("default_operating_conditions")?;
    let corner = corner(&conditions).with_context(|| format!("{}: default_operating_conditions", library.attribute_at("default_operating_conditions")))?;
    let thresholds = Thresholds::from_header(&library_header(library.group, path)?)?;

    let mut cells = BTreeMap::new();
    for (name, cell_group) in file.cells()? {
        let mut cell = LibraryCell { inputs: Vec::new(), functions: BTreeMap::new(), register: None, refused: None };
        for pin in cell_group.groups("pin") {
            let pin_name = pin.name()?;
            let direction = pin.text("direction").with_context(|| format!("{name} pin {pin_name}"))?;
            match direction.as_str() {
                "input" => cell.inputs.push(pin_name),
                "output" => {
                    let function = pin.text("function").with_context(|| format!("{name} pin {pin_name}"))?;
                    cell.functions.insert(pin_name, function);
                }
                other => cell.refused = Some(format!("{name} pin {pin_name} is {other}, which the path bench does not drive")),
            }
        }
        if let Some(ff) = cell_group.groups("ff").next() {
            let [state, inverted] = ff.group.arguments.as_slice() else {
                bail!("{}: ff group of {name} does not name two variables", ff.at());
            };
            let data = ff.text("next_state").with_context(|| format!("ff group of {name}"))?;
            let names = expression_names(&data)?;
            let stored = match names.as_slice() {
                [pin] => {
                    let stores = |level| evaluate(&data, &BTreeMap::from([(pin.clone(), level)])).ok() == Some(level);
                    stores(true) && stores(false)
                }
                _ => false,
            };
            if !stored {
                cell.refused = Some(format!("{name} stores '{data}', and the path bench loads only registers that store one pin as it is"));
            }
            cell.register = Some(Register {
                state: state.as_str().with_context(|| format!("{}: ff state", ff.at()))?.to_string(),
                inverted: inverted.as_str().with_context(|| format!("{}: ff state", ff.at()))?.to_string(),
                clock: ff.text("clocked_on").with_context(|| format!("ff group of {name}"))?,
                data: names.first().cloned().unwrap_or_default(),
            });
        }
        if cell_group.groups("latch").next().is_some() {
            cell.refused = Some(format!("{name} is a latch, which the path bench does not load"));
        }
        cells.insert(name, cell);
    }
    Ok(PathLibrary { path: path.to_path_buf(), corner, thresholds, cells })
}

// ---------------------------------------------------------------------------
// Mapped netlist
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: BTreeMap<String, String>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Netlist {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Netlist {
    pub fn instance(&self, name: &str) -> Result<&Instance> {
        self.instances.iter().find(|instance| instance.name == name).with_context(|| format!("no instance {name}"))
    }
}

// Verilog as `write_verilog -noattr -noexpr` writes it: ports, wires and one
// instance a group of lines, each pin on a line of its own
pub fn read_mapped(text: &str) -> Result<Netlist> {
    let mut netlist = Netlist::default();
    let mut open: Option<Instance> = None;
    for (number, line) in text.lines().enumerate() {
        let at = || format!("mapped netlist line {}", number + 1);
        let trimmed = line.trim();
        if let Some(instance) = open.as_mut() {
            if trimmed == ");" {
                netlist.instances.push(open.take().unwrap());
                continue;
            }
            let connection = trimmed.trim_end_matches(',');
            let (pin, net) = connection
                .strip_prefix('.')
                .and_then(|rest| rest.strip_suffix(')'))
                .and_then(|rest| rest.split_once('('))
                .with_context(|| format!("{}: '{trimmed}' is not a pin connection", at()))?;
            if net.contains(['\\', '{', ' ']) {
                bail!("{}: net '{net}' is not a plain name", at());
            }
            instance.pins.insert(pin.to_string(), net.to_string());
            continue;
        }
        if trimmed.is_empty() || trimmed.starts_with("/*") || trimmed.starts_with("wire ") || trimmed.starts_with("module ") || trimmed == "endmodule" {
            continue;
        }
        if trimmed.starts_with("assign ") {
            bail!("{}: '{trimmed}' joins two nets, which the path bench does not read", at());
        }
        let direction = ["input ", "output "].iter().find(|word| trimmed.starts_with(*word));
        if let Some(direction) = direction {
            let nets = port_nets(&trimmed[direction.len()..]).with_context(at)?;
            if direction.starts_with("input") { netlist.inputs.extend(nets) } else { netlist.outputs.extend(nets) }
            continue;
        }
        match trimmed.strip_suffix('(').map(|head| head.split_whitespace().collect::<Vec<_>>()) {
            Some(words) if words.len() == 2 => {
                open = Some(Instance { name: words[1].to_string(), cell: words[0].to_string(), pins: BTreeMap::new() });
            }
            _ => bail!("{}: '{trimmed}' is not read", at()),
        }
    }
    if open.is_some() {
        bail!("mapped netlist ends inside an instance");
    }
    if netlist.instances.is_empty() {
        bail!("mapped netlist holds no instance");
    }
    Ok(netlist)
}

// "[5:0] d;" gives d[0] to d[5], "clk;" gives clk
fn port_nets(declaration: &str) -> Result<Vec<String>> {
    let declaration = declaration.trim().strip_suffix(';').context("port declaration without ';'")?.trim();
    let Some(range) = declaration.strip_prefix('[') else {
        return Ok(vec![declaration.to_string()]);
    };
    let (bounds, name) = range.split_once(']').context("port range without ']'")?;
    let (high, low) = bounds.split_once(':').context("port range without ':'")?;
    let (high, low): (usize, usize) = (high.trim().parse()?, low.trim().parse()?);
    let (first, last) = (high.min(low), high.max(low));
    Ok((first..=last).map(|bit| format!("{}[{bit}]", name.trim())).collect())
}

// SPICE node of a Verilog net as write_spice names it
pub fn spice_node(net: &str) -> String {
    match net {
        "1'h0" | "1'b0" => "0".to_string(),
        "1'h1" | "1'b1" => "vdd".to_string(),
        _ => net.replace('[', ".").replace(']', ""),
    }
}

// Pin order of each cell module written by `write_verilog -blackboxes`
pub fn read_pin_order(text: &str) -> Result<BTreeMap<String, Vec<String>>> {
    let mut orders = BTreeMap::new();
    let mut lines = text.lines().map(str::trim);
    while let Some(line) = lines.next() {
        let Some(mut header) = line.strip_prefix("module ").map(str::to_string) else { continue };
        while !header.contains(");") {
            header += lines.next().context("cell module port list without ');'")?;
        }
        let (name, rest) = header.split_once('(').context("cell module without a port list")?;
        let (ports, _) = rest.split_once(");").unwrap();
        let ports: Vec<String> = ports.split(',').map(|port| port.trim().to_string()).filter(|port| !port.is_empty()).collect();
        orders.insert(name.trim().to_string(), ports);
    }
    if orders.is_empty() {
        bail!("no cell module in the pin order file");
    }
    Ok(orders)
}

// Port order of the cell's subcircuit in a corner netlist
pub fn subcircuit_ports(netlist: &str, cell: &str) -> Result<Vec<String>> {
    let line = netlist
        .lines()
        .find(|line| {
            let mut words = line.split_whitespace();
            words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell)
        })
        .with_context(|| format!("no .subckt {cell}"))?;
    Ok(line.split_whitespace().skip(2).map(str::to_string).collect())
}

// ---------------------------------------------------------------------------
// OpenSTA paths
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct PathPoint {
    pub pin: String,
    pub edge: Edge,
    pub time_ns: f64,
    pub slew_ns: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct TimedPath {
    pub endpoint: String,
    pub edge: Edge,
    pub arrival_ns: f64,
    pub points: Vec<PathPoint>,
}

impl TimedPath {
    pub fn launch(&self) -> Result<&str> {
        let first = self.points.first().context("path without points")?;
        Ok(first.pin.split_once('/').context("launch pin without an instance")?.0)
    }

    pub fn label(&self) -> String {
        let launch = self.points.first().map_or("?", |point| point.pin.as_str());
        format!("{launch} to {} {}", self.endpoint, self.edge.word())
    }
}

// Register data pins driven through logic: the endpoints of the
// register-to-register paths, sorted
pub fn register_endpoints(netlist: &Netlist, library: &PathLibrary) -> Result<Vec<String>> {
    let drivers = net_drivers(netlist, library)?;
    let mut endpoints = Vec::new();
    for instance in &netlist.instances {
        let cell = library_cell(library, &instance.cell)?;
        if let Some(register) = &cell.register {
            let net = pin_net(instance, &register.data)?;
            if drivers.contains_key(net) {
                endpoints.push(format!("{}/{}", instance.name, register.data));
            }
        }
    }
    endpoints.sort();
    if endpoints.is_empty() {
        bail!("the design holds no register loaded through logic");
    }
    Ok(endpoints)
}

pub fn sta_script(library: &Path, verilog: &Path, top: &str, endpoints: &[String], period_ns: f64) -> String {
    let mut script = format!(
        "read_liberty {}\nread_verilog {}\nlink_design {top}\n\
         create_clock -name {CLOCK} -period {period_ns} [get_ports {CLOCK}]\n\
         set_clock_transition {CLOCK_TRANSITION_NS} [get_clocks {CLOCK}]\n\
         set inputs [all_inputs -no_clocks]\n\
         set_input_transition {INPUT_TRANSITION_NS} $inputs\n\
         set_input_delay 0 -clock {CLOCK} $inputs\n\
         set_load 0 [all_outputs]\n",
        library.display(),
        verilog.display()
    );
    for endpoint in endpoints {
        for edge in [Edge::Rise, Edge::Fall] {
            script += &format!(
                "puts \"path {endpoint} {word}\"\nreport_checks -path_delay max -unconstrained -{word}_to [get_pins {{{endpoint}}}] -format full -fields {{input_pins slew}} -digits 6\n",
                word = edge.word()
            );
        }
    }
    script
}

// Reads the paths that sta_script asked for, in its order, and refuses a
// missing, empty or garbled one and any warning
pub fn parse_sta(output: &str, endpoints: &[String]) -> Result<Vec<TimedPath>> {
    for line in output.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with("warning") || lower.starts_with("error") || lower.contains("no paths found") {
            bail!("OpenSTA: {}", line.trim());
        }
    }

    let mut paths = Vec::new();
    let blocks: Vec<&str> = output.split("path ").collect();
    for endpoint in endpoints {
        for edge in [Edge::Rise, Edge::Fall] {
            let heading = format!("{endpoint} {}\n", edge.word());
            let block = blocks
                .iter()
                .find(|block| block.starts_with(&heading))
                .with_context(|| format!("OpenSTA printed no path to {endpoint} {}", edge.word()))?;
            let path = parse_path(&block[heading.len()..], endpoint, edge)
                .with_context(|| format!("path to {endpoint} {}", edge.word()))?;
            paths.push(path);
        }
    }
    Ok(paths)
}

// Pin lines run from the table's first rule to the data arrival line, each
// with its slew, delay, time, edge, pin and cell; what follows the arrival
// (required time and slack of a constrained path) is not read
fn parse_path(block: &str, endpoint: &str, edge: Edge) -> Result<TimedPath> {
    let mut lines = block.lines().skip_while(|line| !line.trim_start().starts_with("---"));
    lines.next().context("no path table")?;

    let mut points: Vec<PathPoint> = Vec::new();
    let mut arrival = None;
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [value, "data", "arrival", "time"] = words.as_slice() {
            arrival = Some(value.parse::<f64>().with_context(|| format!("data arrival '{value}' is not a number"))?);
            break;
        }
        let [slew, _, time, sense, pin, cell] = words.as_slice() else {
            bail!("'{}' is not a pin line", line.trim());
        };
        let edge = match *sense {
            "^" => Edge::Rise,
            "v" => Edge::Fall,
            _ => bail!("'{}' has no edge", line.trim()),
        };
        if !(cell.starts_with('(') && cell.ends_with(')')) {
            bail!("'{}' names no cell", line.trim());
        }
        let number = |text: &str| text.parse::<f64>().with_context(|| format!("'{}': '{text}' is not a number", line.trim()));
        let (time_ns, slew_ns) = (number(time)?, number(slew)?);
        if points.last().is_some_and(|last| time_ns < last.time_ns) {
            bail!("'{}' is earlier than the pin before it", line.trim());
        }
        points.push(PathPoint { pin: pin.to_string(), edge, time_ns, slew_ns });
    }

    let arrival_ns = arrival.context("no data arrival time")?;
    let last = points.last().context("no pin line")?;
    if last.pin != endpoint || last.edge != edge {
        bail!("the path ends at {} {}, not at {endpoint} {}", last.pin, last.edge.word(), edge.word());
    }
    if (last.time_ns - arrival_ns).abs() > 1e-6 {
        bail!("the endpoint's time {} differs from the data arrival time {arrival_ns}", last.time_ns);
    }
    if points.len() < 3 || points[0].time_ns != 0.0 || points[0].edge != Edge::Rise {
        bail!("the path does not start at a rising clock pin at time zero");
    }
    Ok(TimedPath { endpoint: endpoint.to_string(), edge, arrival_ns, points })
}

fn run_sta(work: &Path, script: &str) -> Result<String> {
    let script_path = work.join("paths.tcl");
    std::fs::write(&script_path, script).with_context(|| format!("cannot write {}", script_path.display()))?;
    let log = work.join("sta.log");
    let output = File::create(&log).with_context(|| format!("cannot write {}", log.display()))?;
    let status = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script_path)
        .current_dir(work)
        .stdin(Stdio::null())
        .stdout(output.try_clone()?)
        .stderr(output)
        .status()
        .context("cannot start sta (OpenSTA); is it on PATH?")?;
    let text = std::fs::read_to_string(&log)?;
    if !status.success() {
        bail!("sta exited with {status}, see {}", log.display());
    }
    Ok(text)
}

// ---------------------------------------------------------------------------
// Sensitisation
// ---------------------------------------------------------------------------

// Register states before and after the launching edge: only the launching
// register changes
#[derive(Clone, Debug, PartialEq)]
pub struct Stimulus {
    pub launch: String,
    pub before: BTreeMap<String, bool>,
    pub after: BTreeMap<String, bool>,
}

fn library_cell<'a>(library: &'a PathLibrary, cell: &str) -> Result<&'a LibraryCell> {
    let found = library.cells.get(cell).with_context(|| format!("cell {cell} is not in {}", library.path.display()))?;
    if let Some(reason) = &found.refused {
        bail!("{reason}");
    }
    Ok(found)
}

fn pin_net<'a>(instance: &'a Instance, pin: &str) -> Result<&'a str> {
    instance.pins.get(pin).map(String::as_str).with_context(|| format!("{} has no pin {pin} connected", instance.name))
}

// Net to its driving instance and output pin
fn net_drivers(netlist: &Netlist, library: &PathLibrary) -> Result<BTreeMap<String, (usize, String)>> {
    let mut drivers = BTreeMap::new();
    for (index, instance) in netlist.instances.iter().enumerate() {
        let cell = library_cell(library, &instance.cell)?;
        for output in cell.functions.keys() {
            if let Some(net) = instance.pins.get(output) {
                if drivers.insert(net.clone(), (index, output.clone())).is_some() {
                    bail!("net {net} has two drivers");
                }
            }
        }
    }
    Ok(drivers)
}

// Levels of every net for the register states given; registers' outputs
// follow their states and the logic is evaluated from them
pub fn net_levels(netlist: &Netlist, library: &PathLibrary, states: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>> {
    let mut levels: BTreeMap<String, bool> = BTreeMap::from([("1'h0".to_string(), false), ("1'h1".to_string(), true)]);
    let mut pending = Vec::new();
    for instance in &netlist.instances {
        let cell = library_cell(library, &instance.cell)?;
        match &cell.register {
            Some(register) => {
                // A register without a state leaves its nets unknown, and
                // logic that reads them unsettled
                let Some(&state) = states.get(&instance.name) else { continue };
                let variables = BTreeMap::from([(register.state.clone(), state), (register.inverted.clone(), !state)]);
                for (pin, function) in &cell.functions {
                    if let Some(net) = instance.pins.get(pin) {
                        levels.insert(net.clone(), evaluate(function, &variables)?);
                    }
                }
            }
            None => pending.push((instance, cell)),
        }
    }

    // Each pass settles at least one gate of acyclic logic
    for _ in 0..=pending.len() {
        let mut waiting = Vec::new();
        for (instance, cell) in pending {
            let inputs: Option<BTreeMap<String, bool>> = cell
                .inputs
                .iter()
                .map(|pin| instance.pins.get(pin).and_then(|net| levels.get(net)).map(|level| (pin.clone(), *level)))
                .collect();
            match inputs {
                Some(inputs) => {
                    for (pin, function) in &cell.functions {
                        if let Some(net) = instance.pins.get(pin) {
                            levels.insert(net.clone(), evaluate(function, &inputs)?);
                        }
                    }
                }
                None => waiting.push((instance, cell)),
            }
        }
        pending = waiting;
        if pending.is_empty() {
            return Ok(levels);
        }
    }
    let names: Vec<&str> = pending.iter().map(|(instance, _)| instance.name.as_str()).collect();
    bail!("the logic of {} is driven by no register or is a loop", names.join(", "))
}

// The first state of the other registers, counted up in name order, in which
// the launching register's change moves every net of the path as OpenSTA
// timed it while every other input of the path's gates holds still
pub fn sensitise(path: &TimedPath, netlist: &Netlist, library: &PathLibrary) -> Result<Stimulus> {
    let registers = loaded_registers(netlist, library)?;
    let launch = path.launch()?.to_string();
    let launch_cell = library_cell(library, &netlist.instance(&launch)?.cell)?;
    let clock_pin = launch_cell.register.as_ref().map(|register| format!("{launch}/{}", register.clock));
    if clock_pin.as_deref() != Some(path.points[0].pin.as_str()) {
        bail!("{} does not start at a register's clock pin", path.label());
    }
    if !registers.contains(&launch) {
        bail!("the launching register {launch} is not loaded from an input, so the bench cannot set it");
    }
    let others: Vec<&String> = registers.iter().filter(|name| **name != launch).collect();
    if others.len() > MAX_FREE_REGISTERS {
        bail!("{} registers are more than the {MAX_FREE_REGISTERS} whose states the sensitisation tries", others.len());
    }

    check_path_nets(path, netlist, library)?;

    // Nets of the path and the gate inputs that must hold
    let mut moving = Vec::new();
    let mut path_pins = BTreeSet::new();
    for point in &path.points[1..] {
        let (instance, pin) = point.pin.split_once('/').with_context(|| format!("pin {} has no instance", point.pin))?;
        let net = pin_net(netlist.instance(instance)?, pin)?;
        moving.push((net.to_string(), point.edge));
        path_pins.insert((instance.to_string(), pin.to_string()));
    }
    let mut holding = Vec::new();
    for point in &path.points[2..path.points.len() - 1] {
        let (name, _) = point.pin.split_once('/').unwrap();
        let instance = netlist.instance(name)?;
        for input in &library_cell(library, &instance.cell)?.inputs {
            if !path_pins.contains(&(name.to_string(), input.clone())) {
                holding.push(pin_net(instance, input)?.to_string());
            }
        }
    }

    for count in 0..(1u64 << others.len()) {
        let mut before: BTreeMap<String, bool> =
            others.iter().enumerate().map(|(bit, name)| ((*name).clone(), count >> bit & 1 == 1)).collect();
        for launch_state in [false, true] {
            before.insert(launch.clone(), launch_state);
            let mut after = before.clone();
            after.insert(launch.clone(), !launch_state);
            let (start, end) = (net_levels(netlist, library, &before)?, net_levels(netlist, library, &after)?);
            let moves = moving.iter().all(|(net, edge)| {
                let rises = *edge == Edge::Rise;
                start.get(net) == Some(&!rises) && end.get(net) == Some(&rises)
            });
            let holds = holding.iter().all(|net| start.get(net).is_some() && start.get(net) == end.get(net));
            if moves && holds {
                return Ok(Stimulus { launch, before, after });
            }
        }
    }
    bail!("no state of the other registers sensitises {} with its side inputs held", path.label())
}

// Each input pin of the path sits on the net of the output pin before it,
// and each output pin on the instance of the input pin before it
fn check_path_nets(path: &TimedPath, netlist: &Netlist, library: &PathLibrary) -> Result<()> {
    let mut previous: Option<(&str, &str, bool)> = None;
    for point in &path.points {
        let (name, pin) = point.pin.split_once('/').with_context(|| format!("pin {} has no instance", point.pin))?;
        let instance = netlist.instance(name)?;
        let output = library_cell(library, &instance.cell)?.functions.contains_key(pin);
        let net = pin_net(instance, pin)?;
        if let Some((previous_name, previous_net, previous_output)) = previous {
            let joined = if output { !previous_output && previous_name == name } else { previous_output && previous_net == net };
            if !joined {
                bail!("{} does not follow the pin before it in the mapped netlist", point.pin);
            }
        }
        previous = Some((name, net, output));
    }
    Ok(())
}

// Registers whose data pin is a primary input, sorted; a register loaded
// through logic may drive no logic, because the bench cannot set its state
fn loaded_registers(netlist: &Netlist, library: &PathLibrary) -> Result<Vec<String>> {
    let mut loaded = Vec::new();
    let mut logic_inputs = BTreeSet::new();
    for instance in &netlist.instances {
        let cell = library_cell(library, &instance.cell)?;
        if cell.register.is_none() {
            for pin in &cell.inputs {
                logic_inputs.insert(pin_net(instance, pin)?.to_string());
            }
        }
    }
    for instance in &netlist.instances {
        let cell = library_cell(library, &instance.cell)?;
        let Some(register) = &cell.register else { continue };
        if pin_net(instance, &register.clock)? != CLOCK {
            bail!("register {} is not clocked by {CLOCK}", instance.name);
        }
        let data = pin_net(instance, &register.data)?;
        if netlist.inputs.iter().any(|input| input == data) {
            loaded.push(instance.name.clone());
        } else {
            let feeds = cell.functions.keys().filter_map(|pin| instance.pins.get(pin)).any(|net| logic_inputs.contains(net));
            if feeds {
                bail!("register {} is loaded through logic and drives logic, so the bench cannot set its state", instance.name);
            }
        }
    }
    for input in &netlist.inputs {
        if input != CLOCK && input != RESET && logic_inputs.contains(input) {
            bail!("input {input} drives logic, which the bench holds only through registers");
        }
    }
    loaded.sort();
    Ok(loaded)
}

// ---------------------------------------------------------------------------
// Error figure
// ---------------------------------------------------------------------------

// OpenSTA's arrival against ngspice's, percent of ngspice's
pub fn error_pct(sta_ns: f64, spice_ns: f64) -> Result<f64> {
    if !(spice_ns.is_finite() && sta_ns.is_finite()) || spice_ns <= 0.0 {
        bail!("arrivals of {sta_ns} ns (OpenSTA) and {spice_ns} ns (ngspice) cannot be compared");
    }
    Ok((sta_ns - spice_ns) / spice_ns * 100.0)
}

pub fn within_limit(error_pct: f64) -> bool {
    error_pct.abs() <= LIMIT_PCT * (1.0 + ROUNDING)
}

// The comparison of greatest error magnitude; the first of equal ones
pub fn worst(comparisons: &[Comparison]) -> Option<&Comparison> {
    comparisons.iter().fold(None, |worst: Option<&Comparison>, comparison| match worst {
        Some(worst) if worst.error_pct.abs() >= comparison.error_pct.abs() => Some(worst),
        _ => Some(comparison),
    })
}

// ---------------------------------------------------------------------------
// Benches
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Comparison {
    pub corner: String,
    // Launching register's output net and capturing register's output net
    pub registers: String,
    // Output pins of the path with OpenSTA's time and ngspice's arrival, ns
    pub stages: Vec<(String, f64, f64)>,
    pub library: PathBuf,
    pub path: TimedPath,
    pub spice_ns: f64,
    pub error_pct: f64,
    pub run: String,
    pub stimulus: Stimulus,
}

// A mapped design at one corner, ready for its benches
pub struct MappedDesign {
    pub library: PathLibrary,
    pub cell_netlists: PathBuf,
    pub mapping: Mapping,
    pub netlist: Netlist,
    // Pins of each cell in the order of Yosys's SPICE instances
    pub pin_order: BTreeMap<String, Vec<String>>,
    pub paths: Vec<TimedPath>,
    pub period: f64,
}

// The cells' netlists are read from the folder given, else from the
// library's corner folder
pub fn map_and_time(design: &Path, top: &str, library_path: &Path, cell_netlists: Option<&Path>, work: &Path) -> Result<MappedDesign> {
    // One parse gives the path cells and the cells that the mapping may use
    if !library_path.is_file() {
        bail!("library {} is missing", library_path.display());
    }
    let file = LibertyFile::read(library_path)?;
    let library = path_library(&file, library_path)?;
    let cell_netlists = cell_netlists.map_or_else(|| library.corner.netlist_dir(), Path::to_path_buf);
    let mapping = Mapper::new(work).map_onto(design, top, library_path, &LibraryCells::of(&file)?)?;
    let text = std::fs::read_to_string(&mapping.verilog)?;
    let netlist = read_mapped(&text).with_context(|| format!("{}", mapping.verilog.display()))?;
    let endpoints = register_endpoints(&netlist, &library)?;

    // Timed once to set the clock period, which changes no unconstrained arrival
    let work = std::path::absolute(work)?;
    let script = sta_script(&std::path::absolute(library_path)?, &std::path::absolute(&mapping.verilog)?, top, &endpoints, MIN_PERIOD * 1e9);
    let paths = parse_sta(&run_sta(&work, &script)?, &endpoints)
        .with_context(|| format!("timing {} with {}", design.display(), library_path.display()))?;
    // An ideal clock's transition reaches the pins only through set_clock_transition
    for path in &paths {
        let slew = path.points[0].slew_ns;
        if (slew - CLOCK_TRANSITION_NS).abs() > 1e-6 {
            bail!("OpenSTA gives the clock pin {} a slew of {slew} ns, not the bench's {CLOCK_TRANSITION_NS} ns", path.points[0].pin);
        }
    }
    let longest = paths.iter().map(|path| path.arrival_ns * 1e-9).fold(0.0, f64::max);
    let period = (MIN_PERIOD.max(4.0 * longest) / 0.5e-9).ceil() * 0.5e-9;
    let pin_order = read_pin_order(&std::fs::read_to_string(&mapping.pin_order)?).with_context(|| format!("{}", mapping.pin_order.display()))?;
    Ok(MappedDesign { library, cell_netlists, mapping, netlist, pin_order, paths, period })
}

// The bench of one path with the launching edge of the stimulus
pub fn path_job(kit: &Kit, design: &MappedDesign, path: &TimedPath, stimulus: &Stimulus, step: f64, name: &str) -> Result<Job> {
    let library = &design.library;
    let corner = &library.corner;
    let vdd = corner.vdd;
    let thresholds = &library.thresholds;
    let period = design.period;
    let number = |value: f64| format!("{value:.6e}");

    // Cells with the pins in Yosys's order around the corner's netlists
    let used: BTreeSet<&str> = design.netlist.instances.iter().map(|instance| instance.cell.as_str()).collect();
    let mut netlists = Vec::new();
    let mut wrappers = Vec::new();
    for cell in &used {
        let netlist_path = std::path::absolute(design.cell_netlists.join(format!("{cell}.sp")))?;
        let text = std::fs::read_to_string(&netlist_path)
            .with_context(|| format!("no netlist {} (run btikit netlist --corner {})", netlist_path.display(), corner.name))?;
        let ports = subcircuit_ports(&text, cell).with_context(|| format!("{}", netlist_path.display()))?;
        let order = design.pin_order.get(*cell).with_context(|| format!("Yosys wrote no pin order of {cell}"))?;
        let mut connections = Vec::new();
        for port in &ports {
            connections.push(match port.as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "0".to_string(),
                pin if order.iter().any(|name| name == pin) => pin.to_string(),
                pin => bail!("{cell} pin {pin} of {} is not in the Yosys netlist", netlist_path.display()),
            });
        }
        if let Some(missing) = order.iter().find(|pin| !ports.contains(pin)) {
            bail!("{cell} pin {missing} of the Yosys netlist is not in {}", netlist_path.display());
        }
        netlists.push(netlist_path.display().to_string());
        wrappers.push(context! { name => format!("{cell}_mapped"), ports => order.join(" "), connections => connections.join(" "), cell => cell.to_string() });
    }

    // Yosys's instances, each naming its wrapper
    let spice = std::fs::read_to_string(&design.mapping.spice)?;
    let mut instances = Vec::new();
    for line in spice.lines().filter(|line| !line.trim().is_empty() && !line.starts_with('*')) {
        let mut words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        let cell = words.last().cloned().unwrap_or_default();
        if !line.starts_with('X') || !used.contains(cell.as_str()) {
            bail!("{}: '{line}' is not an instance of a mapped cell", design.mapping.spice.display());
        }
        *words.last_mut().unwrap() = format!("{cell}_mapped");
        instances.push(words.join(" "));
    }

    // Stimulus: reset, then the states before the launch loaded at the
    // first edge and the launching register's new state at the second
    let clock_rise = thresholds.ramp_time(CLOCK_TRANSITION_NS * 1e-9, Edge::Rise);
    let clock_fall = thresholds.ramp_time(CLOCK_TRANSITION_NS * 1e-9, Edge::Fall);
    let input_rise = thresholds.ramp_time(INPUT_TRANSITION_NS * 1e-9, Edge::Rise);
    let input_fall = thresholds.ramp_time(INPUT_TRANSITION_NS * 1e-9, Edge::Fall);
    let clock_points = [
        (0.0, 0.0),
        (period - clock_rise / 2.0, 0.0),
        (period + clock_rise / 2.0, vdd),
        (1.5 * period - clock_fall / 2.0, vdd),
        (1.5 * period + clock_fall / 2.0, 0.0),
        (2.0 * period - clock_rise / 2.0, 0.0),
        (2.0 * period + clock_rise / 2.0, vdd),
    ];
    let reset_points = [(0.0, 0.0), (0.25 * period, 0.0), (0.25 * period + input_rise, vdd)];
    let pwl = |points: &[(f64, f64)]| points.iter().map(|(time, level)| format!("{} {}", number(*time), number(*level))).collect::<Vec<_>>().join(" ");

    let mut sources = Vec::new();
    for (register, before) in &stimulus.before {
        let instance = design.netlist.instance(register)?;
        let data = &library_cell(library, &instance.cell)?.register.as_ref().unwrap().data;
        let node = spice_node(pin_net(instance, data)?);
        let after = stimulus.after[register];
        let level = |state: bool| if state { vdd } else { 0.0 };
        let ramp = if after { input_rise } else { input_fall };
        let points = [(0.0, level(*before)), (1.5 * period, level(*before)), (1.5 * period + ramp, level(after))];
        sources.push(context! { node => node, points => pwl(&points) });
    }

    let measured = measured_nets(design, path)?;
    let points: Vec<_> = measured
        .iter()
        .map(|(node, edge)| {
            let level = vdd * if *edge == Edge::Rise { thresholds.output_rise } else { thresholds.output_fall };
            context! { node => node, level => number(level), edge => edge.word() }
        })
        .collect();

    let mut environment = Environment::new();
    environment.set_undefined_behavior(UndefinedBehavior::Strict);
    environment.add_template("paths", PATH_TEMPLATE)?;
    let deck = environment.get_template("paths")?.render(context! {
        title => format!("{} at {}: {}", TOP, corner.name, path.label()),
        header => corner.deck_header(kit),
        netlists => netlists,
        wrappers => wrappers,
        design => instances.join("\n"),
        clock => CLOCK,
        reset => RESET,
        clock_points => pwl(&clock_points),
        reset_points => pwl(&reset_points),
        clock_level => number(vdd * thresholds.input_rise),
        sources => sources,
        step => number(step),
        stop => number(2.5 * period),
        settled => number(2.0 * period - period / 8.0),
        points => points,
    })?;

    let mut results = vec!["launch".to_string()];
    for index in 1..=measured.len() {
        results.extend([format!("before{index}"), format!("arrival{index}"), format!("last{index}"), format!("after{index}")]);
    }
    let names: Vec<&str> = results.iter().map(String::as_str).collect();
    Ok(Job::new(name, deck, &names))
}

// The path's output pins after the clock pin, with their instances
fn output_points<'a>(design: &'a MappedDesign, path: &'a TimedPath) -> Result<Vec<(&'a PathPoint, &'a Instance, &'a str)>> {
    let mut outputs = Vec::new();
    for point in path.points.iter().skip(1) {
        let (name, pin) = point.pin.split_once('/').with_context(|| format!("pin {} has no instance", point.pin))?;
        let instance = design.netlist.instance(name)?;
        if library_cell(&design.library, &instance.cell)?.functions.contains_key(pin) {
            outputs.push((point, instance, pin));
        }
    }
    Ok(outputs)
}

// SPICE nodes driven by the path's output pins, with their edges; the last
// is the endpoint's net
pub fn measured_nets(design: &MappedDesign, path: &TimedPath) -> Result<Vec<(String, Edge)>> {
    let mut nets = Vec::new();
    for (point, instance, pin) in output_points(design, path)? {
        nets.push((spice_node(pin_net(instance, pin)?), point.edge));
    }
    let (name, pin) = path.endpoint.split_once('/').context("endpoint without an instance")?;
    let endpoint = spice_node(pin_net(design.netlist.instance(name)?, pin)?);
    if nets.last().map(|(node, _)| node) != Some(&endpoint) {
        bail!("{} does not end on the net of its last output pin", path.label());
    }
    Ok(nets)
}

// ngspice's arrival at each measured net of the path, ns, after each is
// checked to start and end on the rails of its edge and to cross once
pub fn spice_arrivals(results: &Results, measured: &[(String, Edge)], vdd: f64) -> Result<Vec<f64>> {
    let launch = results.get("launch")?;
    let mut arrivals = Vec::new();
    for (index, (node, edge)) in measured.iter().enumerate() {
        let number = index + 1;
        let (before, after) = (results.get(&format!("before{number}"))?, results.get(&format!("after{number}"))?);
        let (low, high) = if *edge == Edge::Rise { (before, after) } else { (after, before) };
        if low > RAIL_SHARE * vdd || high < (1.0 - RAIL_SHARE) * vdd {
            bail!("net {node} moved from {before:.3} V to {after:.3} V, not as a {} edge from rail to rail", edge.word());
        }
        let (first, last) = (results.get(&format!("arrival{number}"))?, results.get(&format!("last{number}"))?);
        if (last - first).abs() > GLITCH_SPAN {
            bail!("net {node} crosses its threshold as a {} edge at {first:.4e} s and again at {last:.4e} s", edge.word());
        }
        arrivals.push((first - launch) * 1e9);
    }
    if arrivals.is_empty() {
        bail!("no net of the path was measured");
    }
    Ok(arrivals)
}

// The endpoint's arrival, ns
pub fn spice_arrival(results: &Results, measured: &[(String, Edge)], vdd: f64) -> Result<f64> {
    Ok(*spice_arrivals(results, measured, vdd)?.last().unwrap())
}

// OpenSTA's times at the path's output pins, in the order of measured_nets
pub fn sta_output_times(design: &MappedDesign, path: &TimedPath) -> Result<Vec<(String, f64)>> {
    Ok(output_points(design, path)?
        .into_iter()
        .map(|(point, instance, _)| (format!("{} ({})", point.pin, instance.cell), point.time_ns))
        .collect())
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

// The written library of every corner
pub fn default_libraries() -> Vec<PathBuf> {
    CORNERS.iter().map(|corner| PathBuf::from(format!("liberty/{}.lib", corner.name))).collect()
}

// Maps the design onto each library, times its register-to-register paths
// with OpenSTA and simulates each in ngspice; writes the report, then fails
// if any arrival misses the limit
// The cells' netlists come from the folder given, else from each library's
// corner folder.
pub fn paths_command(
    kit: &Kit,
    libraries: &[PathBuf],
    design: &Path,
    top: &str,
    cell_netlists: Option<&Path>,
    out: &Path,
    command: &str,
    workers: usize,
) -> Result<Vec<Comparison>> {
    let started = Instant::now();
    if libraries.is_empty() {
        bail!("no library to time {} with", design.display());
    }
    if !design.is_file() {
        bail!("design {} is missing", design.display());
    }

    // Mapping and timing, one folder a library
    let mut designs = Vec::new();
    for (number, library) in libraries.iter().enumerate() {
        let stem = library.file_stem().map(|stem| stem.to_string_lossy().to_string()).unwrap_or_default();
        let work = Path::new(PATH_FOLDER).join(format!("{number}_{stem}"));
        let mapped = map_and_time(design, top, library, cell_netlists, &work)
            .with_context(|| format!("paths of {} with {}", design.display(), library.display()))?;
        designs.push(mapped);
    }

    // One bench a path
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for (number, mapped) in designs.iter().enumerate() {
        for (index, path) in mapped.paths.iter().enumerate() {
            let stimulus = sensitise(path, &mapped.netlist, &mapped.library)
                .with_context(|| format!("{} with {}", design.display(), mapped.library.path.display()))?;
            let name = format!("path_{number}_{}_{index}", mapped.library.corner.name);
            jobs.push(path_job(kit, mapped, path, &stimulus, MAX_STEP, &name)?);
            owners.push((number, index, stimulus));
        }
    }
    let runner = Runner::new(kit, Path::new(PATH_FOLDER).join("runs"), workers);
    let results = runner.run_all(&jobs)?;

    let mut comparisons = Vec::new();
    for ((number, index, stimulus), (job, results)) in owners.into_iter().zip(jobs.iter().zip(&results)) {
        let mapped = &designs[number];
        let path = &mapped.paths[index];
        let measured = measured_nets(mapped, path)?;
        let arrivals = spice_arrivals(results, &measured, mapped.library.corner.vdd).with_context(|| format!("run {}", job.name))?;
        let spice_ns = *arrivals.last().unwrap();
        let stages = sta_output_times(mapped, path)?
            .into_iter()
            .zip(&arrivals)
            .map(|((pin, sta), spice)| (pin, sta, *spice))
            .collect();
        comparisons.push(Comparison {
            corner: mapped.library.corner.name.to_string(),
            registers: register_nets(mapped, path)?,
            stages,
            library: mapped.library.path.clone(),
            path: path.clone(),
            spice_ns,
            error_pct: error_pct(path.arrival_ns, spice_ns)?,
            run: job.name.clone(),
            stimulus,
        });
    }

    if let Some(folder) = out.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(out, report_text(&designs, &comparisons, command, design)).with_context(|| format!("cannot write {}", out.display()))?;
    for comparison in &comparisons {
        println!(
            "{} {}: OpenSTA {:.4} ns, ngspice {:.4} ns, {:+.2} %",
            comparison.library.display(),
            comparison.path.label(),
            comparison.path.arrival_ns,
            comparison.spice_ns,
            comparison.error_pct
        );
    }
    println!("{} written in {:.1} s", out.display(), started.elapsed().as_secs_f64());

    let misses: Vec<String> = comparisons
        .iter()
        .filter(|comparison| !within_limit(comparison.error_pct))
        .map(|comparison| format!("{} {} ({:+.2} %)", comparison.corner, comparison.path.label(), comparison.error_pct))
        .collect();
    if !misses.is_empty() {
        bail!("{} of {} paths miss the {LIMIT_PCT} % limit: {}", misses.len(), comparisons.len(), misses.join(", "));
    }
    Ok(comparisons)
}

// The design's names of a path: the launching register's output net and the
// capturing register's first output net
fn register_nets(mapped: &MappedDesign, path: &TimedPath) -> Result<String> {
    let launch = path.points.get(1).context("path without a launching output")?;
    let (name, pin) = launch.pin.split_once('/').context("launch pin without an instance")?;
    let from = pin_net(mapped.netlist.instance(name)?, pin)?;
    let (capture, _) = path.endpoint.split_once('/').context("endpoint without an instance")?;
    let instance = mapped.netlist.instance(capture)?;
    let to = library_cell(&mapped.library, &instance.cell)?.functions.keys().find_map(|pin| instance.pins.get(pin)).context("capturing register drives no net")?;
    Ok(format!("{from} to {to}"))
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

pub fn report_text(designs: &[MappedDesign], comparisons: &[Comparison], command: &str, design: &Path) -> String {
    let threshold = designs.first().map_or(50.0, |mapped| mapped.library.thresholds.input_rise * 100.0);
    let mut text = format!(
        "# Timed paths against ngspice\n\n\
         This report is generated by `{command}`, and every figure in it comes from that run.\n\n\
         The design {} is mapped with each library by Yosys (`dfflibmap`, then ABC), timed by OpenSTA with an ideal clock of {CLOCK_TRANSITION_NS} ns transition \
         and simulated in ngspice from the same mapped netlist, written by Yosys `write_spice`, on the corner's cell netlists. \
         Each register-to-register path is the worst that OpenSTA finds to its endpoint and edge. \
         The bench resets the registers, loads a state at the first clock edge and changes only the launching register at the second, \
         in the first state of the other registers that moves every net of the path while the other inputs of its gates hold. \
         The arrival is taken from the clock's {threshold} % crossing to the endpoint's, at a maximum step of {} ps, \
         and the error is OpenSTA's arrival less ngspice's, in percent of ngspice's; the limit is {LIMIT_PCT} %.\n\n",
        design.display(),
        MAX_STEP * 1e12
    );

    text += "## 1 Mapped cells\n\nThe cells of each mapping are given in the following table.\n\n| Library | Corner | Cells |\n|---------|--------|-------|\n";
    for mapped in designs {
        let cells: Vec<String> = mapped.mapping.cells.iter().map(|(cell, count)| format!("{count} x {cell}")).collect();
        text += &format!("| {} | {} | {} |\n", mapped.library.path.display(), mapped.library.corner.name, cells.join(", "));
    }

    text += "\n## 2 Arrivals\n\nThe arrival of each path is given in the following table. The run is the ngspice bench's name under build/paths/runs.\n\n\
             | Corner | Path | Registers | Gates | OpenSTA (ns) | ngspice (ns) | Error (%) | Run |\n\
             |--------|------|-----------|-------|--------------|--------------|-----------|-----|\n";
    for comparison in comparisons {
        text += &format!(
            "| {} | {} | {} | {} | {:.4} | {:.4} | {:+.2} | {} |\n",
            comparison.corner,
            comparison.path.label(),
            comparison.registers,
            comparison.path.points.len().saturating_sub(3) / 2,
            comparison.path.arrival_ns,
            comparison.spice_ns,
            comparison.error_pct,
            comparison.run
        );
    }

    text += "\n## 3 Worst path of each library\n\nThe path of greatest error and the longest path of each library are given in the following table.\n\n\
             | Library | Worst error | Error (%) | Longest path | OpenSTA (ns) | ngspice (ns) | Verdict |\n\
             |---------|-------------|-----------|--------------|--------------|--------------|---------|\n";
    for mapped in designs {
        let own: Vec<Comparison> = comparisons.iter().filter(|comparison| comparison.library == mapped.library.path).cloned().collect();
        let longest = own.iter().fold(None, |longest: Option<&Comparison>, comparison| match longest {
            Some(longest) if longest.path.arrival_ns >= comparison.path.arrival_ns => Some(longest),
            _ => Some(comparison),
        });
        let (Some(worst), Some(longest)) = (worst(&own), longest) else {
            continue;
        };
        let verdict = if own.iter().all(|comparison| within_limit(comparison.error_pct)) { "pass" } else { "miss" };
        text += &format!(
            "| {} | {} | {:+.2} | {} | {:.4} | {:.4} | {verdict} |\n",
            mapped.library.path.display(),
            worst.path.label(),
            worst.error_pct,
            longest.path.label(),
            longest.path.arrival_ns,
            longest.spice_ns
        );
    }

    text += "\n## 4 Stages of the worst paths\n\nThe worst path of each library is given stage by stage in the following table: the time at each output pin from the clock's crossing, and the stage delay from the pin before.\n\n\
             | Library | Output pin | OpenSTA time (ns) | ngspice time (ns) | OpenSTA stage (ns) | ngspice stage (ns) | Stage difference (ps) |\n\
             |---------|------------|-------------------|-------------------|--------------------|--------------------|-----------------------|\n";
    for mapped in designs {
        let own: Vec<Comparison> = comparisons.iter().filter(|comparison| comparison.library == mapped.library.path).cloned().collect();
        let Some(worst) = worst(&own) else { continue };
        let mut previous = (0.0, 0.0);
        for (pin, sta, spice) in &worst.stages {
            let (sta_stage, spice_stage) = (sta - previous.0, spice - previous.1);
            text += &format!(
                "| {} | {pin} | {sta:.4} | {spice:.4} | {sta_stage:.4} | {spice_stage:.4} | {:+.1} |\n",
                mapped.library.path.display(),
                (sta_stage - spice_stage) * 1e3
            );
            previous = (*sta, *spice);
        }
    }
    text
}
