use crate::config::CellSpec;
use crate::expr::Expr;
use crate::netlist::{Element, Subckt};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};

/// Most input pins a cell may have; the states grow as two to this power.
pub const MAX_INPUTS: usize = 12;

/// A static state: a value on every input pin, in cells.toml order, and the stored value IQ.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct State {
    pub inputs: Vec<(String, bool)>,
    pub iq: bool,
}

impl State {
    /// Short label for messages and file names, as CLK1_D0_IQ1.
    pub fn label(&self) -> String {
        let mut parts: Vec<String> = self
            .inputs
            .iter()
            .map(|(name, value)| format!("{name}{}", u8::from(*value)))
            .collect();
        parts.push(format!("IQ{}", u8::from(self.iq)));
        parts.join("_")
    }

    /// Liberty when: inputs in cells.toml order, then the stored state negated (!IQ for 0, !IQN for 1).
    pub fn when(&self) -> String {
        let mut terms: Vec<String> = self
            .inputs
            .iter()
            .map(|(name, value)| {
                if *value {
                    name.clone()
                } else {
                    format!("!{name}")
                }
            })
            .collect();
        terms.push(if self.iq { "!IQN" } else { "!IQ" }.to_string());
        terms.join(" & ")
    }

    /// Pin values with IQ and IQN, for evaluating expressions.
    pub fn values(&self) -> BTreeMap<String, bool> {
        let mut values: BTreeMap<String, bool> = self.inputs.iter().cloned().collect();
        values.insert("IQ".to_string(), self.iq);
        values.insert("IQN".to_string(), !self.iq);
        values
    }
}

// SEQUENTIAL GROUP
enum Storage {
    FlipFlop { clocked_on: Expr, next_state: Expr },
    Latch { enable: Expr, data_in: Expr },
}

fn parse(spec: &CellSpec, what: &str, text: &str) -> Result<Expr> {
    Expr::parse(text).with_context(|| format!("{what} '{text}' of cell {}", spec.name))
}

fn eval(spec: &CellSpec, what: &str, expr: &Expr, values: &BTreeMap<String, bool>) -> Result<bool> {
    expr.eval(values)
        .with_context(|| format!("{what} of cell {}", spec.name))
}

impl Storage {
    fn of(spec: &CellSpec) -> Result<Storage> {
        match (&spec.ff, &spec.latch) {
            (Some(ff), None) => {
                if ff.clear.is_some() || ff.preset.is_some() {
                    bail!(
                        "cell {} has an ff with clear or preset; states of asynchronous controls are not enumerated",
                        spec.name
                    );
                }
                Ok(Storage::FlipFlop {
                    clocked_on: parse(spec, "clocked_on", &ff.clocked_on)?,
                    next_state: parse(spec, "next_state", &ff.next_state)?,
                })
            }
            (None, Some(latch)) => Ok(Storage::Latch {
                enable: parse(spec, "enable", &latch.enable)?,
                data_in: parse(spec, "data_in", &latch.data_in)?,
            }),
            _ => bail!("cell {} needs exactly one of ff or latch", spec.name),
        }
    }
}

// INPUT VECTORS
fn input_names(spec: &CellSpec) -> Result<Vec<String>> {
    let names: Vec<String> = spec.inputs().map(|pin| pin.name.clone()).collect();
    if names.len() > MAX_INPUTS {
        bail!(
            "cell {} has {} input pins, more than the {MAX_INPUTS} that states are enumerated for",
            spec.name,
            names.len()
        );
    }
    for name in &names {
        if name == "IQ" || name == "IQN" {
            bail!(
                "cell {} has an input pin named {name}, which is the stored state",
                spec.name
            );
        }
    }
    Ok(names)
}

/// Every combination of the input pins, the first pin most significant and 0 before 1.
fn input_vectors(names: &[String]) -> Vec<BTreeMap<String, bool>> {
    let count = names.len();
    (0..1usize << count)
        .map(|code| {
            names
                .iter()
                .enumerate()
                .map(|(position, name)| (name.clone(), code >> (count - 1 - position) & 1 == 1))
                .collect()
        })
        .collect()
}

fn state_of(names: &[String], vector: &BTreeMap<String, bool>, iq: bool) -> State {
    State {
        inputs: names
            .iter()
            .map(|name| (name.clone(), vector[name]))
            .collect(),
        iq,
    }
}

fn describe(vector: &BTreeMap<String, bool>) -> String {
    vector
        .iter()
        .map(|(name, value)| format!("{name}={}", u8::from(*value)))
        .collect::<Vec<_>>()
        .join(" ")
}

/// Every state of a cell, in a fixed order.
pub fn enumerate(spec: &CellSpec) -> Result<Vec<State>> {
    let storage = Storage::of(spec)?;
    let names = input_names(spec)?;
    let mut states = Vec::new();
    for vector in input_vectors(&names) {
        match &storage {
            Storage::FlipFlop { .. } => {
                states.push(state_of(&names, &vector, false));
                states.push(state_of(&names, &vector, true));
            }
            Storage::Latch { enable, data_in } => {
                if eval(spec, "enable", enable, &vector)? {
                    states.push(state_of(
                        &names,
                        &vector,
                        eval(spec, "data_in", data_in, &vector)?,
                    ));
                } else {
                    states.push(state_of(&names, &vector, false));
                    states.push(state_of(&names, &vector, true));
                }
            }
        }
    }
    Ok(states)
}

fn check_state(spec: &CellSpec, state: &State) -> Result<()> {
    if !enumerate(spec)?.contains(state) {
        bail!(
            "{} is not a static state of cell {}",
            state.label(),
            spec.name
        );
    }
    Ok(())
}

/// The first vector, nearest the target and then in enumeration order, that meets the condition.
fn search(
    spec: &CellSpec,
    state: &State,
    candidates: &[BTreeMap<String, bool>],
    what: &str,
    accept: impl Fn(&BTreeMap<String, bool>) -> Result<bool>,
) -> Result<BTreeMap<String, bool>> {
    for vector in candidates {
        if accept(vector)? {
            return Ok(vector.clone());
        }
    }
    bail!(
        "no input vector of cell {} has {what}, so state {} cannot be written",
        spec.name,
        state.label()
    )
}

/// The input vectors that write a state into the cell, ending on the state's own inputs.
pub fn write_sequence(spec: &CellSpec, state: &State) -> Result<Vec<BTreeMap<String, bool>>> {
    check_state(spec, state)?;
    let storage = Storage::of(spec)?;
    let names = input_names(spec)?;
    let target: BTreeMap<String, bool> = state.inputs.iter().cloned().collect();
    let distance = |vector: &BTreeMap<String, bool>| {
        vector
            .iter()
            .filter(|(name, value)| target[*name] != **value)
            .count()
    };
    let mut candidates = input_vectors(&names);
    candidates.sort_by_key(|vector| distance(vector));
    let iq = state.iq;

    match storage {
        Storage::FlipFlop {
            clocked_on,
            next_state,
        } => {
            let clock_pins = clocked_on.variables();
            let load = search(
                spec,
                state,
                &candidates,
                "clocked_on false and next_state = IQ",
                |v| {
                    Ok(!eval(spec, "clocked_on", &clocked_on, v)?
                        && eval(spec, "next_state", &next_state, v)? == iq)
                },
            )?;
            let edge = search(
                spec,
                state,
                &candidates,
                "clocked_on true and next_state = IQ after a change of the clock pins alone",
                |v| {
                    let same_data = v
                        .iter()
                        .all(|(name, value)| clock_pins.contains(name) || load[name] == *value);
                    Ok(same_data
                        && eval(spec, "clocked_on", &clocked_on, v)?
                        && eval(spec, "next_state", &next_state, v)? == iq)
                },
            )?;
            let mut release = edge.clone();
            for pin in &clock_pins {
                release.insert(pin.clone(), target[pin]);
            }
            Ok(vec![load, edge, release, target])
        }
        Storage::Latch { enable, data_in } => {
            let open = search(
                spec,
                state,
                &candidates,
                "enable true and data_in = IQ",
                |v| {
                    Ok(eval(spec, "enable", &enable, v)?
                        && eval(spec, "data_in", &data_in, v)? == iq)
                },
            )?;
            let mut close = open.clone();
            for pin in enable.variables() {
                close.insert(pin.clone(), target[&pin]);
            }
            Ok(vec![open, close, target])
        }
    }
}

/// Level each output pin and storage node must hold in a state (true for VDD).
pub fn expected_levels(spec: &CellSpec, state: &State) -> Result<BTreeMap<String, bool>> {
    check_state(spec, state)?;
    let values = state.values();
    let mut levels = BTreeMap::new();
    for pin in spec.outputs() {
        let text = pin
            .function
            .as_ref()
            .ok_or_else(|| anyhow!("output {} of cell {} has no function", pin.name, spec.name))?;
        let what = format!("function of output {}", pin.name);
        let level = eval(spec, &what, &parse(spec, &what, text)?, &values)?;
        levels.insert(pin.name.clone(), level);
    }
    for (node, text) in &spec.storage {
        let what = format!("storage node {node}");
        let level = eval(spec, &what, &parse(spec, &what, text)?, &values)?;
        if levels.insert(node.clone(), level).is_some() {
            bail!(
                "storage node {node} of cell {} has the name of an output pin",
                spec.name
            );
        }
    }
    Ok(levels)
}

/// The state that a when string selects; it must select exactly one.
pub fn decode_when(spec: &CellSpec, when: &str) -> Result<State> {
    let expr = Expr::parse(when).with_context(|| format!("when '{when}' of cell {}", spec.name))?;
    let outputs: Vec<(String, Expr)> = spec
        .outputs()
        .map(|pin| {
            let what = format!("function of output {}", pin.name);
            let text = pin.function.as_deref().unwrap_or_default();
            Ok((pin.name.clone(), parse(spec, &what, text)?))
        })
        .collect::<Result<_>>()?;
    let mut known: BTreeSet<String> = spec.inputs().map(|pin| pin.name.clone()).collect();
    known.extend(outputs.iter().map(|(name, _)| name.clone()));
    known.extend(["IQ".to_string(), "IQN".to_string()]);
    for name in expr.variables() {
        if !known.contains(&name) {
            bail!(
                "when '{when}' of cell {} names {name}, which is not a pin, IQ or IQN",
                spec.name
            );
        }
    }

    let mut selected = Vec::new();
    for state in enumerate(spec)? {
        let mut values = state.values();
        for (name, function) in &outputs {
            let what = format!("function of output {name}");
            values.insert(name.clone(), eval(spec, &what, function, &state.values())?);
        }
        if expr.eval(&values)? {
            selected.push(state);
        }
    }
    match selected.len() {
        1 => Ok(selected.remove(0)),
        0 => bail!("when '{when}' of cell {} selects no state", spec.name),
        _ => bail!(
            "when '{when}' of cell {} selects {} states ({})",
            spec.name,
            selected.len(),
            selected
                .iter()
                .map(State::label)
                .collect::<Vec<_>>()
                .join(", ")
        ),
    }
}

/// Switch-level start for the DC solver.
#[derive(Clone, Debug, PartialEq)]
pub struct Guess {
    pub voltages: BTreeMap<String, f64>,
    /// Nodes that no conducting path drives at the final vector.
    pub floating: BTreeSet<String>,
}

// SWITCH-LEVEL NETWORK
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Level {
    Low,
    High,
    Unknown,
}

impl Level {
    fn of(value: bool) -> Level {
        if value {
            Level::High
        } else {
            Level::Low
        }
    }

    fn join(self, other: Level) -> Level {
        if self == other {
            self
        } else {
            Level::Unknown
        }
    }
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Conduction {
    On,
    Off,
    Maybe,
}

struct Switch {
    n_type: bool,
    gate: usize,
    drain: usize,
    source: usize,
}

struct Network {
    names: Vec<String>,
    index: BTreeMap<String, usize>,
    driven: Vec<bool>, // rails and input pins
    switches: Vec<Switch>,
    neighbours: Vec<Vec<(usize, usize)>>, // (switch, node at its other end)
    groups: Vec<Vec<usize>>,              // channel-connected nodes, sources excluded
}

impl Network {
    fn build(subckt: &Subckt, sources: &BTreeSet<String>) -> Result<Network> {
        let mut names: Vec<String> = Vec::new();
        let mut index: BTreeMap<String, usize> = BTreeMap::new();
        let mut node = |name: &str| -> usize {
            if let Some(&position) = index.get(name) {
                return position;
            }
            names.push(name.to_string());
            index.insert(name.to_string(), names.len() - 1);
            names.len() - 1
        };
        for port in &subckt.ports {
            node(port);
        }

        let mut switches = Vec::new();
        for element in &subckt.elements {
            let mosfet = match element {
                Element::Mosfet(mosfet) => mosfet,
                Element::Resistor { name, line, .. }
                | Element::Capacitor { name, line, .. }
                | Element::Instance { name, line, .. } => bail!(
                    "{}:{line}: {name} in {} is not a transistor, and the switch-level evaluation takes transistors only",
                    subckt.file.display(),
                    subckt.name
                ),
            };
            let n_type = if mosfet.model.starts_with("nmos_") {
                true
            } else if mosfet.model.starts_with("pmos_") {
                false
            } else {
                bail!(
                    "{}:{}: model {} of {} in {} is neither nmos_ nor pmos_",
                    subckt.file.display(),
                    mosfet.line,
                    mosfet.model,
                    mosfet.name,
                    subckt.name
                );
            };
            let drain = node(&mosfet.drain);
            let gate = node(&mosfet.gate);
            let source = node(&mosfet.source);
            node(&mosfet.bulk);
            switches.push(Switch {
                n_type,
                gate,
                drain,
                source,
            });
        }

        let driven: Vec<bool> = names.iter().map(|name| sources.contains(name)).collect();
        let mut neighbours = vec![Vec::new(); names.len()];
        for (position, switch) in switches.iter().enumerate() {
            if switch.drain != switch.source {
                neighbours[switch.drain].push((position, switch.source));
                neighbours[switch.source].push((position, switch.drain));
            }
        }

        let mut groups: Vec<Vec<usize>> = Vec::new();
        let mut grouped = vec![false; names.len()];
        for start in 0..names.len() {
            if driven[start] || grouped[start] {
                continue;
            }
            grouped[start] = true;
            let mut group = vec![start];
            let mut next = 0;
            while next < group.len() {
                for &(_, other) in &neighbours[group[next]] {
                    if !driven[other] && !grouped[other] {
                        grouped[other] = true;
                        group.push(other);
                    }
                }
                next += 1;
            }
            group.sort_unstable();
            groups.push(group);
        }

        Ok(Network {
            names,
            index,
            driven,
            switches,
            neighbours,
            groups,
        })
    }

    fn conduction(&self, switch: &Switch, levels: &[Level]) -> Conduction {
        match (levels[switch.gate], switch.n_type) {
            (Level::Unknown, _) => Conduction::Maybe,
            (Level::High, true) | (Level::Low, false) => Conduction::On,
            _ => Conduction::Off,
        }
    }

    /// Levels of the sources met from start through conducting switches, without passing a source.
    fn reach(&self, start: usize, levels: &[Level], maybe: bool) -> Vec<Level> {
        let mut region = vec![start];
        let mut seen = BTreeSet::from([start]);
        let mut sources = Vec::new();
        let mut next = 0;
        while next < region.len() {
            for &(switch, other) in &self.neighbours[region[next]] {
                let conduction = self.conduction(&self.switches[switch], levels);
                if conduction == Conduction::Off || (conduction == Conduction::Maybe && !maybe) {
                    continue;
                }
                if self.driven[other] {
                    sources.push(levels[other]);
                } else if seen.insert(other) {
                    region.push(other);
                }
            }
            next += 1;
        }
        sources
    }

    /// A node tied to sources takes their level, or X when they disagree or a gate at X may add
    /// another. A node tied to none keeps its own level.
    fn resolve(&self, node: usize, levels: &[Level]) -> Level {
        let definite = self.reach(node, levels, false);
        let possible = self.reach(node, levels, true);
        // Charge is not shared between floating nodes. A stack node still at X from the start
        // would otherwise turn the latch node it touches during a clock overlap into X, and the
        // latch loop would hold that X.
        let retained = definite.is_empty().then_some(levels[node]);
        possible
            .into_iter()
            .chain(retained)
            .reduce(Level::join)
            .unwrap_or(Level::Unknown)
    }

    /// Evaluates the groups in order, sweep after sweep, until a sweep changes no node.
    fn settle(&self, levels: &mut [Level]) -> Result<(), usize> {
        // An acyclic network settles within one sweep per group, and latch loops need a few
        // more, so the limit scales with the group count.
        let limit = 4 * self.groups.len() + 8;
        for _ in 0..limit {
            let mut changed = false;
            for group in &self.groups {
                let updated: Vec<Level> = group
                    .iter()
                    .map(|&node| self.resolve(node, levels))
                    .collect();
                for (&node, level) in group.iter().zip(updated) {
                    changed |= levels[node] != level;
                    levels[node] = level;
                }
            }
            if !changed {
                return Ok(());
            }
        }
        Err(limit)
    }

    fn floating(&self, levels: &[Level]) -> BTreeSet<String> {
        (0..self.names.len())
            .filter(|&node| !self.driven[node] && self.reach(node, levels, false).is_empty())
            .map(|node| self.names[node].clone())
            .collect()
    }
}

/// Port of the netlist bound to a pin, which must be one of the subcircuit's ports.
fn port<'a>(subckt: &Subckt, ports: &'a BTreeMap<String, String>, pin: &str) -> Result<&'a String> {
    let name = ports
        .get(pin)
        .ok_or_else(|| anyhow!("pin {pin} is not bound to a port of {}", subckt.name))?;
    if !subckt.ports.contains(name) {
        bail!(
            "pin {pin} is bound to {name}, which is not a port of {}",
            subckt.name
        );
    }
    Ok(name)
}

/// Runs the write sequence at switch level over the transistor network and gives every node a voltage.
/// `ports` maps each pin of cells.toml (and VDD, VSS) to the netlist's port name.
pub fn initial_guess(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    state: &State,
    vdd: f64,
) -> Result<Guess> {
    let expected = expected_levels(spec, state)?;
    let (network, mut levels) = prepare(subckt, ports, spec)?;

    // Every state is written in enumeration order before the state itself. A stack node that
    // the final phase cuts off is set only in a phase that the state's own sequence may lack
    // (pd5 of DFFHQNx2 after the clock edge, pd3 of DHLx1 held transparent), and it keeps the
    // level of the last phase that drove it.
    for written in enumerate(spec)?.iter().chain([state]) {
        write(&network, &mut levels, ports, spec, written).with_context(|| {
            format!(
                "switch-level evaluation of {} for state {}",
                subckt.name,
                state.label()
            )
        })?;
    }

    // Read-back
    let unknown: Vec<&str> = (0..network.names.len())
        .filter(|&node| levels[node] == Level::Unknown)
        .map(|node| network.names[node].as_str())
        .collect();
    if !unknown.is_empty() {
        bail!(
            "switch-level evaluation of {} in state {} leaves {} at X",
            subckt.name,
            state.label(),
            unknown.join(", ")
        );
    }
    for (name, level) in &expected {
        let node = if spec.outputs().any(|pin| &pin.name == name) {
            &ports[name]
        } else {
            name
        };
        let position = network.index[node.as_str()];
        if levels[position] != Level::of(*level) {
            bail!(
                "switch-level evaluation of {} in state {} leaves {node} at {}, but the cell description gives {}",
                subckt.name,
                state.label(),
                u8::from(levels[position] == Level::High),
                u8::from(*level)
            );
        }
    }

    let voltages = network
        .names
        .iter()
        .zip(&levels)
        .map(|(name, level)| (name.clone(), if *level == Level::High { vdd } else { 0.0 }))
        .collect();
    Ok(Guess {
        voltages,
        floating: network.floating(&levels),
    })
}

/// The network with its rails driven and every other node at X, after checking the bindings
/// and the storage nodes.
fn prepare(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
) -> Result<(Network, Vec<Level>)> {
    let mut sources: BTreeMap<String, String> = BTreeMap::new();
    let driven_pins = ["VDD", "VSS"]
        .into_iter()
        .chain(spec.inputs().map(|pin| pin.name.as_str()));
    for pin in driven_pins {
        let name = port(subckt, ports, pin)?;
        if let Some(other) = sources.insert(name.clone(), pin.to_string()) {
            bail!(
                "port {name} of {} is bound to both {other} and {pin}",
                subckt.name
            );
        }
    }
    for pin in spec.outputs() {
        port(subckt, ports, &pin.name)?;
    }

    let network = Network::build(subckt, &sources.keys().cloned().collect())?;
    for node in spec.storage.keys() {
        if !network.index.contains_key(node) {
            bail!(
                "storage node {node} of cell {} is not a node of {} ({}:{})",
                spec.name,
                subckt.name,
                subckt.file.display(),
                subckt.line
            );
        }
    }

    let mut levels = vec![Level::Unknown; network.names.len()];
    levels[network.index[&ports["VDD"]]] = Level::High;
    levels[network.index[&ports["VSS"]]] = Level::Low;
    Ok((network, levels))
}

fn write(
    network: &Network,
    levels: &mut [Level],
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    written: &State,
) -> Result<()> {
    for (step, vector) in write_sequence(spec, written)?.iter().enumerate() {
        for (pin, value) in vector {
            levels[network.index[&ports[pin]]] = Level::of(*value);
        }
        if let Err(limit) = network.settle(levels) {
            bail!(
                "vector {} ({}) of the write sequence of {} does not settle within {limit} sweeps",
                step + 1,
                describe(vector),
                written.label()
            );
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Cells;
    use crate::netlist::Mosfet;
    use std::path::{Path, PathBuf};

    const KIT_BLOCKS: &str = include_str!("../tests/fixtures/states/asap7sc7p5t_28_R_seq.cdl");

    // Cell descriptions
    fn dff() -> CellSpec {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml");
        Cells::load(&path).unwrap().get("DFFHQNx2").unwrap().clone()
    }

    const DHL: &str = r#"
[cell.DHLx1]
pins = [
  { name = "CLK", direction = "input", clock = true },
  { name = "D", direction = "input" },
  { name = "Q", direction = "output", function = "IQ" },
]
[cell.DHLx1.latch]
enable = "CLK"
data_in = "D"
[cell.DHLx1.storage]
MH = "!IQ"
net088 = "IQ"
"#;

    fn dhl() -> CellSpec {
        Cells::parse(DHL).unwrap().get("DHLx1").unwrap().clone()
    }

    fn spec_with(text: &str, name: &str) -> CellSpec {
        Cells::parse(text).unwrap().get(name).unwrap().clone()
    }

    // Netlists
    fn scale(text: &str) -> f64 {
        let (number, factor) = match text.strip_suffix('n') {
            Some(number) => (number, 1e-9),
            None => (text, 1.0),
        };
        number.parse::<f64>().unwrap() * factor
    }

    /// The named block of a .cdl text, read only as far as these kit blocks need.
    fn subckt(text: &str, name: &str) -> Subckt {
        let lines: Vec<(usize, &str)> = text.lines().enumerate().map(|(i, l)| (i + 1, l)).collect();
        let start = lines
            .iter()
            .position(|(_, l)| {
                l.split_whitespace().nth(1) == Some(name) && l.starts_with(".SUBCKT")
            })
            .unwrap();
        let ports = lines[start]
            .1
            .split_whitespace()
            .skip(2)
            .map(String::from)
            .collect();
        let mut elements = Vec::new();
        for &(line, text) in &lines[start + 1..] {
            if text.starts_with(".ENDS") {
                break;
            }
            let fields: Vec<&str> = text.split_whitespace().collect();
            let parameter = |key: &str| {
                fields[6..]
                    .iter()
                    .find_map(|f| f.strip_prefix(key))
                    .unwrap()
            };
            elements.push(Element::Mosfet(Mosfet {
                name: fields[0].to_string(),
                drain: fields[1].to_string(),
                gate: fields[2].to_string(),
                source: fields[3].to_string(),
                bulk: fields[4].to_string(),
                model: fields[5].to_string(),
                nfin: parameter("nfin=").parse().unwrap(),
                length: scale(parameter("l=")),
                line,
            }));
        }
        Subckt {
            name: name.to_string(),
            ports,
            elements,
            file: PathBuf::from("tests/fixtures/states/asap7sc7p5t_28_R_seq.cdl"),
            line: lines[start].0,
        }
    }

    fn dff_netlist() -> Subckt {
        subckt(KIT_BLOCKS, "DFFHQNx2_ASAP7_75t_R")
    }

    fn identity(names: &[&str]) -> BTreeMap<String, String> {
        names
            .iter()
            .map(|n| (n.to_string(), n.to_string()))
            .collect()
    }

    fn dff_ports() -> BTreeMap<String, String> {
        identity(&["CLK", "D", "QN", "VDD", "VSS"])
    }

    fn state(inputs: &[(&str, bool)], iq: bool) -> State {
        State {
            inputs: inputs.iter().map(|(n, v)| (n.to_string(), *v)).collect(),
            iq,
        }
    }

    fn vector(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(n, v)| (n.to_string(), *v)).collect()
    }

    fn set(names: &[&str]) -> BTreeSet<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    fn error<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    // STATES AND WHEN
    #[test]
    fn label_when_values() {
        let s = state(&[("CLK", true), ("D", false)], true);
        assert_eq!(s.label(), "CLK1_D0_IQ1");
        assert_eq!(s.when(), "CLK & !D & !IQN");
        assert_eq!(
            state(&[("CLK", false), ("D", true)], false).when(),
            "!CLK & D & !IQ"
        );
        let values = s.values();
        assert_eq!(values.len(), 4);
        assert!(values["CLK"] && !values["D"] && values["IQ"] && !values["IQN"]);
    }

    #[test]
    fn dff_has_eight_states_in_order() {
        let labels: Vec<String> = enumerate(&dff())
            .unwrap()
            .iter()
            .map(State::label)
            .collect();
        assert_eq!(
            labels,
            [
                "CLK0_D0_IQ0",
                "CLK0_D0_IQ1",
                "CLK0_D1_IQ0",
                "CLK0_D1_IQ1",
                "CLK1_D0_IQ0",
                "CLK1_D0_IQ1",
                "CLK1_D1_IQ0",
                "CLK1_D1_IQ1",
            ]
        );
        let whens: Vec<String> = enumerate(&dff()).unwrap().iter().map(State::when).collect();
        assert_eq!(whens[0], "!CLK & !D & !IQ");
        assert_eq!(whens[3], "!CLK & D & !IQN");
        assert_eq!(whens[5], "CLK & !D & !IQN");
        assert_eq!(whens[6], "CLK & D & !IQ");
    }

    #[test]
    fn latch_has_six_states() {
        let labels: Vec<String> = enumerate(&dhl())
            .unwrap()
            .iter()
            .map(State::label)
            .collect();
        assert_eq!(
            labels,
            [
                "CLK0_D0_IQ0",
                "CLK0_D0_IQ1",
                "CLK0_D1_IQ0",
                "CLK0_D1_IQ1",
                "CLK1_D0_IQ0",
                "CLK1_D1_IQ1"
            ]
        );
    }

    #[test]
    fn asynchronous_controls_fail() {
        let text = r#"
[cell.DFFASRHQNx1]
pins = [
  { name = "CLK", direction = "input", clock = true },
  { name = "D", direction = "input" },
  { name = "RESETN", direction = "input" },
  { name = "SETN", direction = "input" },
  { name = "QN", direction = "output", function = "IQN" },
]
[cell.DFFASRHQNx1.ff]
clocked_on = "CLK"
next_state = "D"
clear = "!RESETN"
[cell.DFFASRHQNx1.storage]
"#;
        let message = error(enumerate(&spec_with(text, "DFFASRHQNx1")));
        assert!(
            message.contains("DFFASRHQNx1") && message.contains("clear or preset"),
            "{message}"
        );
        let preset = text.replace("clear = \"!RESETN\"", "preset = \"!SETN\"");
        assert!(enumerate(&spec_with(&preset, "DFFASRHQNx1")).is_err());
    }

    #[test]
    fn no_sequential_group_fails() {
        let mut spec = dff();
        spec.ff = None;
        assert!(error(enumerate(&spec)).contains("exactly one of ff or latch"));
    }

    #[test]
    fn input_named_iq_fails() {
        let mut spec = dff();
        spec.pins[1].name = "IQ".to_string();
        spec.ff.as_mut().unwrap().next_state = "IQ".to_string();
        assert!(error(enumerate(&spec)).contains("input pin named IQ"));
    }

    fn wide_latch(inputs: usize) -> CellSpec {
        let pins: Vec<String> = (0..inputs)
            .map(|i| format!("{{ name = \"A{i}\", direction = \"input\" }}"))
            .collect();
        let text = format!(
            "[cell.WIDE]\npins = [{}, {{ name = \"Q\", direction = \"output\", function = \"IQ\" }}]\n\
             [cell.WIDE.latch]\nenable = \"A0\"\ndata_in = \"A1\"\n[cell.WIDE.storage]\n",
            pins.join(", ")
        );
        spec_with(&text, "WIDE")
    }

    #[test]
    fn input_count_limit() {
        // Half the combinations enable the latch and give one state, the other half two
        let states = enumerate(&wide_latch(MAX_INPUTS)).unwrap();
        assert_eq!(states.len(), 3 << (MAX_INPUTS - 1));
        let message = error(enumerate(&wide_latch(MAX_INPUTS + 1)));
        assert!(message.contains("13 input pins"), "{message}");
    }

    #[test]
    fn expression_over_unknown_pin_fails() {
        let mut spec = dff();
        spec.ff.as_mut().unwrap().next_state = "DATA".to_string();
        let message = error(enumerate(&spec).and_then(|s| write_sequence(&spec, &s[0])));
        assert!(
            message.contains("next_state") && message.contains("DATA"),
            "{message}"
        );
    }

    #[test]
    fn decode_own_when() {
        for spec in [dff(), dhl()] {
            for s in enumerate(&spec).unwrap() {
                assert_eq!(decode_when(&spec, &s.when()).unwrap(), s);
            }
        }
        // Positive literals and an output pin select the same states
        let spec = dff();
        assert_eq!(
            decode_when(&spec, "CLK & D & IQ").unwrap().label(),
            "CLK1_D1_IQ1"
        );
        assert_eq!(
            decode_when(&spec, "!CLK & D & QN").unwrap().label(),
            "CLK0_D1_IQ0"
        );
    }

    #[test]
    fn decode_bad_when_fails() {
        let spec = dff();
        assert!(error(decode_when(&spec, "CLK & & D")).contains("CLK & & D"));
        let message = error(decode_when(&spec, "CLK & !D & !IQN & RESET"));
        assert!(
            message.contains("RESET") && message.contains("not a pin"),
            "{message}"
        );
        let message = error(decode_when(&spec, "CLK & !D"));
        assert!(
            message.contains("selects 2 states") && message.contains("CLK1_D0_IQ0, CLK1_D0_IQ1"),
            "{message}"
        );
        assert!(error(decode_when(&spec, "CLK & !CLK & !IQ")).contains("selects no state"));
        // A transparent latch cannot hold the other value
        assert!(error(decode_when(&dhl(), "CLK & D & !IQ")).contains("selects no state"));
    }

    // WRITE SEQUENCES
    #[test]
    fn dff_write_sequences() {
        let spec = dff();
        for s in enumerate(&spec).unwrap() {
            let (clock, data) = (s.inputs[0].1, s.inputs[1].1);
            let expected = vec![
                vector(&[("CLK", false), ("D", s.iq)]),
                vector(&[("CLK", true), ("D", s.iq)]),
                vector(&[("CLK", clock), ("D", s.iq)]),
                vector(&[("CLK", clock), ("D", data)]),
            ];
            assert_eq!(
                write_sequence(&spec, &s).unwrap(),
                expected,
                "{}",
                s.label()
            );
        }
    }

    #[test]
    fn falling_edge_write_sequence() {
        let mut spec = dff();
        spec.ff.as_mut().unwrap().clocked_on = "!CLK".to_string();
        let s = state(&[("CLK", true), ("D", false)], true);
        assert_eq!(
            write_sequence(&spec, &s).unwrap(),
            vec![
                vector(&[("CLK", true), ("D", true)]),
                vector(&[("CLK", false), ("D", true)]),
                vector(&[("CLK", true), ("D", true)]),
                vector(&[("CLK", true), ("D", false)]),
            ]
        );
    }

    #[test]
    fn latch_write_sequences() {
        let spec = dhl();
        for s in enumerate(&spec).unwrap() {
            let (clock, data) = (s.inputs[0].1, s.inputs[1].1);
            let expected = vec![
                vector(&[("CLK", true), ("D", s.iq)]),
                vector(&[("CLK", clock), ("D", s.iq)]),
                vector(&[("CLK", clock), ("D", data)]),
            ];
            assert_eq!(
                write_sequence(&spec, &s).unwrap(),
                expected,
                "{}",
                s.label()
            );
        }
    }

    #[test]
    fn nearest_vector_is_chosen() {
        let text = r#"
[cell.OR2L]
pins = [
  { name = "EN", direction = "input" },
  { name = "A", direction = "input" },
  { name = "B", direction = "input" },
  { name = "Q", direction = "output", function = "IQ" },
]
[cell.OR2L.latch]
enable = "EN"
data_in = "A | B"
[cell.OR2L.storage]
"#;
        let spec = spec_with(text, "OR2L");
        // EN=1 A=0 B=1 comes first in enumeration order and is nearest here
        let near_first = state(&[("EN", false), ("A", false), ("B", true)], true);
        assert_eq!(
            write_sequence(&spec, &near_first).unwrap()[0],
            vector(&[("EN", true), ("A", false), ("B", true)])
        );
        // EN=1 A=1 B=0 comes later in enumeration order but is nearer
        let near_later = state(&[("EN", false), ("A", true), ("B", false)], true);
        assert_eq!(
            write_sequence(&spec, &near_later).unwrap()[0],
            vector(&[("EN", true), ("A", true), ("B", false)])
        );
    }

    #[test]
    fn unwritable_state_fails() {
        let mut spec = dff();
        spec.ff.as_mut().unwrap().next_state = "0".to_string();
        let s = state(&[("CLK", false), ("D", false)], true);
        let message = error(write_sequence(&spec, &s));
        assert!(
            message.contains("CLK0_D0_IQ1") && message.contains("cannot be written"),
            "{message}"
        );
    }

    #[test]
    fn state_of_other_cell_fails() {
        let message = error(write_sequence(
            &dhl(),
            &state(&[("CLK", true), ("D", true)], false),
        ));
        assert!(
            message.contains("CLK1_D1_IQ0 is not a static state of cell DHLx1"),
            "{message}"
        );
        assert!(write_sequence(&dff(), &state(&[("D", true), ("CLK", true)], false)).is_err());
    }

    // EXPECTED LEVELS
    #[test]
    fn dff_expected_levels() {
        let spec = dff();
        for s in enumerate(&spec).unwrap() {
            let (clock, data, iq) = (s.inputs[0].1, s.inputs[1].1, s.iq);
            let master = if clock { iq } else { data };
            let levels = expected_levels(&spec, &s).unwrap();
            let expected = vector(&[
                ("QN", !iq),
                ("net15", !master),
                ("net29", master),
                ("net32", iq),
                ("net37", !iq),
            ]);
            assert_eq!(levels, expected, "{}", s.label());
        }
    }

    #[test]
    fn expected_levels_unknown_pin_fails() {
        let mut spec = dff();
        spec.storage
            .insert("net15".to_string(), "!CLKB".to_string());
        let message = error(expected_levels(&spec, &enumerate(&spec).unwrap()[0]));
        assert!(
            message.contains("net15") && message.contains("CLKB"),
            "{message}"
        );
        let mut spec = dff();
        spec.pins[2].function = Some("IQN &".to_string());
        assert!(error(expected_levels(&spec, &enumerate(&spec).unwrap()[0])).contains("QN"));
    }

    // SWITCH-LEVEL GUESS
    fn dff_floating(s: &State) -> BTreeSet<String> {
        let (clock, data, iq) = (s.inputs[0].1, s.inputs[1].1, s.iq);
        match (clock, data, iq) {
            (false, false, _) => set(&["pd3"]),
            (false, true, _) => set(&["pd2"]),
            (true, false, false) => set(&["pd1", "pd4"]),
            (true, false, true) => set(&["pd1", "pd5"]),
            (true, true, false) => set(&["pd4", "pu1"]),
            (true, true, true) => set(&["pd5", "pu1"]),
        }
    }

    #[test]
    fn dff_guess_every_state() {
        let (spec, netlist, ports) = (dff(), dff_netlist(), dff_ports());
        for s in enumerate(&spec).unwrap() {
            let guess = initial_guess(&netlist, &ports, &spec, &s, 0.7).unwrap();
            let v = |node: &str| guess.voltages[node];
            let (clock, data, iq) = (s.inputs[0].1, s.inputs[1].1, s.iq);
            let level = |value: bool| if value { 0.7 } else { 0.0 };
            let master = if clock { iq } else { data };
            assert_eq!(v("net32"), level(iq), "{}", s.label());
            assert_eq!(v("net37"), level(!iq), "{}", s.label());
            assert_eq!(v("QN"), level(!iq), "{}", s.label());
            assert_eq!(v("net29"), level(master), "{}", s.label());
            assert_eq!(v("net15"), level(!master), "{}", s.label());
            assert_eq!(v("clkn"), level(!clock), "{}", s.label());
            assert_eq!(v("clkb"), level(clock), "{}", s.label());
            assert_eq!(v("CLK"), level(clock));
            assert_eq!(v("D"), level(data));
            assert_eq!(v("VDD"), 0.7);
            assert_eq!(v("VSS"), 0.0);
            assert_eq!(guess.voltages.len(), 17, "{}", s.label());
            assert_eq!(guess.floating, dff_floating(&s), "{}", s.label());
        }
    }

    #[test]
    fn own_sequence_leaves_stack_at_x() {
        let (spec, netlist, ports) = (dff(), dff_netlist(), dff_ports());
        let s = state(&[("CLK", true), ("D", true)], true);
        let (network, mut levels) = prepare(&netlist, &ports, &spec).unwrap();
        write(&network, &mut levels, &ports, &spec, &s).unwrap();
        let unknown: Vec<&str> = (0..levels.len())
            .filter(|&n| levels[n] == Level::Unknown)
            .map(|n| network.names[n].as_str())
            .collect();
        assert_eq!(unknown, ["pd5"]);
    }

    #[test]
    fn latch_guess_every_state() {
        let spec = dhl();
        let netlist = subckt(KIT_BLOCKS, "DHLx1_ASAP7_75t_R");
        let ports = identity(&["CLK", "D", "Q", "VDD", "VSS"]);
        for s in enumerate(&spec).unwrap() {
            let guess = initial_guess(&netlist, &ports, &spec, &s, 0.7).unwrap();
            let (clock, data) = (s.inputs[0].1, s.inputs[1].1);
            let level = |value: bool| if value { 0.7 } else { 0.0 };
            assert_eq!(guess.voltages["Q"], level(s.iq), "{}", s.label());
            assert_eq!(guess.voltages["MH"], level(!s.iq), "{}", s.label());
            assert_eq!(guess.voltages["net088"], level(s.iq), "{}", s.label());
            let floating = match (clock, data) {
                (true, false) => set(&["pd3"]),
                (true, true) => set(&["pd2"]),
                (false, false) => set(&["pd1"]),
                (false, true) => set(&["pu1"]),
            };
            assert_eq!(guess.floating, floating, "{}", s.label());
        }
    }

    #[test]
    fn storage_node_missing_from_netlist_fails() {
        let mut spec = dff();
        spec.storage.insert("net99".to_string(), "IQ".to_string());
        let s = enumerate(&spec).unwrap()[0].clone();
        let message = error(initial_guess(&dff_netlist(), &dff_ports(), &spec, &s, 0.7));
        assert!(
            message.contains("net99") && message.contains("DFFHQNx2_ASAP7_75t_R"),
            "{message}"
        );
    }

    #[test]
    fn wrong_storage_level_fails() {
        let mut spec = dff();
        spec.storage.insert("net37".to_string(), "IQ".to_string());
        let s = state(&[("CLK", true), ("D", false)], true);
        let message = error(initial_guess(&dff_netlist(), &dff_ports(), &spec, &s, 0.7));
        assert!(
            message.contains("net37")
                && message.contains("CLK1_D0_IQ1")
                && message.contains("leaves net37 at 0"),
            "{message}"
        );
    }

    #[test]
    fn unknown_model_fails() {
        let mut netlist = dff_netlist();
        if let Element::Mosfet(m) = &mut netlist.elements[3] {
            m.model = "nfet_rvt".to_string();
        }
        let s = enumerate(&dff()).unwrap()[0].clone();
        let message = error(initial_guess(&netlist, &dff_ports(), &dff(), &s, 0.7));
        assert!(
            message.contains("nfet_rvt") && message.contains("MM14") && message.contains(":36:"),
            "{message}"
        );
    }

    #[test]
    fn other_element_fails() {
        let mut netlist = dff_netlist();
        netlist.elements.push(Element::Capacitor {
            name: "C1".to_string(),
            a: "net32".to_string(),
            b: "VSS".to_string(),
            farads: 1e-16,
            line: 99,
        });
        let s = enumerate(&dff()).unwrap()[0].clone();
        let message = error(initial_guess(&netlist, &dff_ports(), &dff(), &s, 0.7));
        assert!(
            message.contains("C1") && message.contains(":99:"),
            "{message}"
        );
    }

    #[test]
    fn undriven_node_fails() {
        let mut netlist = dff_netlist();
        netlist.elements.push(Element::Mosfet(Mosfet {
            name: "MX".to_string(),
            drain: "dangle".to_string(),
            gate: "dangle".to_string(),
            source: "VSS".to_string(),
            bulk: "VSS".to_string(),
            model: "nmos_rvt".to_string(),
            nfin: 1,
            length: 20e-9,
            line: 99,
        }));
        let s = state(&[("CLK", false), ("D", true)], false);
        let message = error(initial_guess(&netlist, &dff_ports(), &dff(), &s, 0.7));
        assert!(
            message.contains("DFFHQNx2_ASAP7_75t_R")
                && message.contains("CLK0_D1_IQ0")
                && message.contains("dangle at X"),
            "{message}"
        );
    }

    #[test]
    fn port_binding_errors() {
        let s = enumerate(&dff()).unwrap()[0].clone();
        let mut ports = dff_ports();
        ports.remove("QN");
        assert!(
            error(initial_guess(&dff_netlist(), &ports, &dff(), &s, 0.7))
                .contains("pin QN is not bound")
        );
        let mut ports = dff_ports();
        ports.insert("D".to_string(), "DATA".to_string());
        assert!(
            error(initial_guess(&dff_netlist(), &ports, &dff(), &s, 0.7))
                .contains("DATA, which is not a port")
        );
        let mut ports = dff_ports();
        ports.insert("D".to_string(), "VSS".to_string());
        assert!(
            error(initial_guess(&dff_netlist(), &ports, &dff(), &s, 0.7))
                .contains("bound to both VSS and D")
        );
    }

    #[test]
    fn ring_oscillator_does_not_settle() {
        // NAND of EN and n3 into two inverters, fed back to the NAND
        let text = "\
.SUBCKT RING EN VDD VSS
MN1 n1 EN x VSS nmos_rvt l=20n nfin=1
MN2 x n3 VSS VSS nmos_rvt l=20n nfin=1
MP1 n1 EN VDD VDD pmos_rvt l=20n nfin=1
MP2 n1 n3 VDD VDD pmos_rvt l=20n nfin=1
MN3 n2 n1 VSS VSS nmos_rvt l=20n nfin=1
MP3 n2 n1 VDD VDD pmos_rvt l=20n nfin=1
MN4 n3 n2 VSS VSS nmos_rvt l=20n nfin=1
MP4 n3 n2 VDD VDD pmos_rvt l=20n nfin=1
.ENDS
";
        let netlist = subckt(text, "RING");
        let network = Network::build(&netlist, &set(&["EN", "VDD", "VSS"])).unwrap();
        let mut levels = vec![Level::Unknown; network.names.len()];
        levels[network.index["VDD"]] = Level::High;
        levels[network.index["VSS"]] = Level::Low;
        levels[network.index["EN"]] = Level::Low;
        assert_eq!(network.settle(&mut levels), Ok(()));
        assert_eq!(levels[network.index["n3"]], Level::High);
        levels[network.index["EN"]] = Level::High;
        let groups = network.groups.len();
        assert_eq!(network.settle(&mut levels), Err(4 * groups + 8));
    }
}
