use crate::config::CellSpec;
use crate::netlist::{Element, Subckt};
use crate::states::{describe, State, Writer};
#[cfg(test)]
use crate::states::{enumerate, write_sequence};
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};

// start of the DC solver
#[derive(Clone, Debug, PartialEq)]
pub struct Guess {
    pub voltages: BTreeMap<String, f64>,
    pub floating: BTreeSet<String>, // driven by no conducting path at the final vector
    pub expected: BTreeMap<String, bool>, // outputs and storage nodes, true for VDD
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

    fn bit(self) -> u8 {
        match self {
            Level::Low => 1,
            Level::High => 2,
            Level::Unknown => 4,
        }
    }

    /// The one level of a set, or X when the set is empty or holds more than one.
    fn of_bits(bits: u8) -> Level {
        match bits {
            1 => Level::Low,
            2 => Level::High,
            _ => Level::Unknown,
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

// channel-connected regions of one group, reused so that settling allocates nothing
struct Regions {
    region: Vec<usize>, // by node
    sources: Vec<u8>,   // level bits of the sources each region meets
    queue: Vec<usize>,
    possible: Vec<u8>, // by node, through switches that are on or may be
}

impl Regions {
    fn new(network: &Network) -> Regions {
        let count = network.names.len();
        Regions {
            region: vec![0; count],
            sources: Vec::new(),
            queue: Vec::with_capacity(count),
            possible: vec![0; count],
        }
    }
}

// buffers of a network settled vector after vector, and the groups that may change
struct Settling {
    regions: Regions,
    updated: Vec<Level>,
    stale: Vec<bool>, // by group
}

impl Settling {
    fn new(network: &Network) -> Settling {
        Settling {
            regions: Regions::new(network),
            updated: Vec::new(),
            stale: vec![true; network.groups.len()],
        }
    }
}

struct Network {
    names: Vec<String>,
    index: BTreeMap<String, usize>,
    driven: Vec<bool>, // rails and input pins
    switches: Vec<Switch>,
    neighbours: Vec<Vec<(usize, usize)>>, // (switch, node at its other end)
    groups: Vec<Vec<usize>>,              // channel-connected nodes, sources excluded
    readers: Vec<Vec<usize>>,             // by node, the groups whose levels depend on it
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
        let groups = in_gate_order(groups, &switches, &neighbours, names.len());

        // a group reads its own nodes, the sources beside them and the gates of their switches
        let mut readers: Vec<Vec<usize>> = vec![Vec::new(); names.len()];
        for (position, group) in groups.iter().enumerate() {
            for &node in group {
                readers[node].push(position);
                for &(switch, other) in &neighbours[node] {
                    readers[switches[switch].gate].push(position);
                    readers[other].push(position);
                }
            }
        }
        for list in &mut readers {
            list.sort_unstable();
            list.dedup();
        }

        Ok(Network {
            names,
            index,
            driven,
            switches,
            neighbours,
            groups,
            readers,
        })
    }

    fn conduction(&self, switch: &Switch, levels: &[Level]) -> Conduction {
        match (levels[switch.gate], switch.n_type) {
            (Level::Unknown, _) => Conduction::Maybe,
            (Level::High, true) | (Level::Low, false) => Conduction::On,
            _ => Conduction::Off,
        }
    }

    /// Splits a group into regions joined by conducting switches, and gathers the level bits of
    /// the sources that each region meets, none passed through. Returns whether a switch with
    /// its gate at X was met, without which the regions are the same whether or not such
    /// switches count.
    fn label(&self, group: &[usize], levels: &[Level], maybe: bool, regions: &mut Regions) -> bool {
        let Regions {
            region,
            sources,
            queue,
            ..
        } = regions;
        const NONE: usize = usize::MAX;
        for &node in group {
            region[node] = NONE;
        }
        sources.clear();
        let mut met_maybe = false;
        for &start in group {
            if region[start] != NONE {
                continue;
            }
            let id = sources.len();
            sources.push(0);
            region[start] = id;
            queue.clear();
            queue.push(start);
            let mut next = 0;
            while next < queue.len() {
                for &(switch, other) in &self.neighbours[queue[next]] {
                    match self.conduction(&self.switches[switch], levels) {
                        Conduction::Off => continue,
                        Conduction::Maybe => {
                            met_maybe = true;
                            if !maybe {
                                continue;
                            }
                        }
                        Conduction::On => {}
                    }
                    if self.driven[other] {
                        sources[id] |= levels[other].bit();
                    } else if region[other] == NONE {
                        region[other] = id;
                        queue.push(other);
                    }
                }
                next += 1;
            }
        }
        met_maybe
    }

    /// A node tied to sources takes their level, or X when they disagree or a gate at X may add
    /// another. A node tied to none keeps its own level.
    fn resolve(&self, group: &[usize], levels: &[Level], regions: &mut Regions, updated: &mut Vec<Level>) {
        let met_maybe = self.label(group, levels, true, regions);
        for &node in group {
            regions.possible[node] = regions.sources[regions.region[node]];
        }
        if met_maybe {
            self.label(group, levels, false, regions);
        }
        updated.clear();
        for &node in group {
            let mut bits = regions.possible[node];
            // Charge is not shared between floating nodes. A stack node still at X from the
            // start would otherwise turn the latch node it touches during a clock overlap into
            // X, and the latch loop would hold that X.
            if regions.sources[regions.region[node]] == 0 {
                bits |= levels[node].bit();
            }
            updated.push(Level::of_bits(bits));
        }
    }

    // sweeps over the groups until one changes no node
    #[cfg(test)]
    fn settle(&self, levels: &mut [Level]) -> Result<(), usize> {
        self.settle_stale(levels, &mut Settling::new(self))
    }

    /// Settles as `settle` does, evaluating the stale groups only. A group whose last
    /// evaluation changed nothing, and none of whose inputs has changed since, would change
    /// nothing again. The sweeps are those of evaluating every group, and every group is left
    /// fresh when the levels settle.
    fn settle_stale(&self, levels: &mut [Level], settling: &mut Settling) -> Result<(), usize> {
        // An acyclic network settles within one sweep per group, and latch loops need a few
        // more, so the limit scales with the group count.
        let limit = 4 * self.groups.len() + 8;
        let Settling {
            regions,
            updated,
            stale,
        } = settling;
        for _ in 0..limit {
            let mut changed = false;
            for (position, group) in self.groups.iter().enumerate() {
                if !stale[position] {
                    continue;
                }
                stale[position] = false;
                self.resolve(group, levels, regions, updated);
                for (&node, &level) in group.iter().zip(updated.iter()) {
                    if levels[node] != level {
                        changed = true;
                        levels[node] = level;
                        for &reader in &self.readers[node] {
                            stale[reader] = true;
                        }
                    }
                }
            }
            if !changed {
                return Ok(());
            }
        }
        Err(limit)
    }

    // a source's level, and the groups that read it marked stale
    fn drive(&self, levels: &mut [Level], node: usize, level: Level, settling: &mut Settling) {
        if levels[node] != level {
            levels[node] = level;
            for &reader in &self.readers[node] {
                settling.stale[reader] = true;
            }
        }
    }

    fn floating(&self, levels: &[Level]) -> BTreeSet<String> {
        let mut regions = Regions::new(self);
        let mut floating = BTreeSet::new();
        for group in &self.groups {
            self.label(group, levels, false, &mut regions);
            for &node in group {
                if regions.sources[regions.region[node]] == 0 {
                    floating.insert(self.names[node].clone());
                }
            }
        }
        floating
    }
}

/// Groups ordered so that each comes after the groups that drive its gates, loops broken at the
/// lowest-numbered group. A sweep then settles a clock buffer before the latches it feeds. In
/// node order a latch could see clkn and clkb both high for one sweep after a falling CLK (as in
/// DFFLQNx1), and the fight between the transfer gate and the slave's feedback left the loop at X.
fn in_gate_order(
    groups: Vec<Vec<usize>>,
    switches: &[Switch],
    neighbours: &[Vec<(usize, usize)>],
    count: usize,
) -> Vec<Vec<usize>> {
    let mut owner = vec![usize::MAX; count];
    for (position, group) in groups.iter().enumerate() {
        for &node in group {
            owner[node] = position;
        }
    }
    let mut drivers: Vec<BTreeSet<usize>> = vec![BTreeSet::new(); groups.len()];
    for (position, group) in groups.iter().enumerate() {
        for &node in group {
            for &(switch, _) in &neighbours[node] {
                let driver = owner[switches[switch].gate];
                if driver != usize::MAX && driver != position {
                    drivers[position].insert(driver);
                }
            }
        }
    }

    let mut placed = vec![false; groups.len()];
    let mut order = Vec::with_capacity(groups.len());
    while order.len() < groups.len() {
        let ready = (0..groups.len())
            .find(|&g| !placed[g] && drivers[g].iter().all(|&d| placed[d]))
            .or_else(|| (0..groups.len()).find(|&g| !placed[g]));
        let Some(next) = ready else { break };
        placed[next] = true;
        order.push(next);
    }
    let mut groups: Vec<Option<Vec<usize>>> = groups.into_iter().map(Some).collect();
    order.into_iter().filter_map(|g| groups[g].take()).collect()
}

// every node's voltage after the write sequence, at switch level
pub fn initial_guess(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    state: &State,
    vdd: f64,
) -> Result<Guess> {
    guess(subckt, ports, spec, state, None, vdd)
}

/// As `initial_guess`, with `prior` written just before the state's own input vector in place of
/// the state's write sequence. A forced state is written after the other stored value in the
/// run, and this gives its start after the same value.
pub fn initial_guess_after(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    state: &State,
    prior: &State,
    vdd: f64,
) -> Result<Guess> {
    guess(subckt, ports, spec, state, Some(prior), vdd)
}

// the run's history, ending on the state's own write sequence or on the prior state and then
// the state's input vector
fn guess(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    state: &State,
    prior: Option<&State>,
    vdd: f64,
) -> Result<Guess> {
    let writer = Writer::new(spec)?;
    let expected = writer.expected_levels(state)?;
    let (network, mut levels) = prepare(subckt, ports, spec)?;
    let mut settling = Settling::new(&network);
    write_history(&network, &mut levels, &mut settling, ports, &writer, subckt, prior.unwrap_or(state))?;
    if let Some(prior) = prior {
        let own: BTreeMap<String, bool> = state.inputs.iter().cloned().collect();
        apply(&network, &mut levels, &mut settling, ports, &[own], state).with_context(|| {
            format!(
                "switch-level evaluation of {} for state {} after {}",
                subckt.name,
                state.label(),
                prior.label()
            )
        })?;
    }
    read_guess(&network, &levels, subckt, ports, spec, state, expected, vdd)
}

// every node known and every expected level met
#[allow(clippy::too_many_arguments)]
fn read_guess(
    network: &Network,
    levels: &[Level],
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    state: &State,
    expected: BTreeMap<String, bool>,
    vdd: f64,
) -> Result<Guess> {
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
        .zip(levels)
        .map(|(name, level)| (name.clone(), if *level == Level::High { vdd } else { 0.0 }))
        .collect();
    Ok(Guess {
        voltages,
        floating: network.floating(levels),
        expected,
    })
}

/// Stops on a hidden state: a node that a conducting path drives to a level that depends on which
/// state was written before, with the pins and IQ the same. Such a state would need solving in
/// each of its forms, and a cells.toml storage expression could not describe it.
pub fn check_no_hidden_state(subckt: &Subckt, ports: &BTreeMap<String, String>, spec: &CellSpec) -> Result<()> {
    let writer = Writer::new(spec)?;
    let (network, mut warm) = prepare(subckt, ports, spec)?;
    let mut settling = Settling::new(&network);
    let context = || format!("hidden-state check of {}", subckt.name);
    for written in writer.states() {
        let sequence = writer.sequence(written).with_context(context)?;
        apply(&network, &mut warm, &mut settling, ports, &sequence, written).with_context(context)?;
    }

    for state in writer.states() {
        let own = writer.sequence(state).with_context(context)?;
        let mut first: Option<(&State, Vec<Level>)> = None;
        for prior in writer.states() {
            let mut levels = warm.clone();
            let mut settling = Settling::new(&network);
            let sequence = writer.sequence(prior).with_context(context)?;
            apply(&network, &mut levels, &mut settling, ports, &sequence, prior).with_context(context)?;
            apply(&network, &mut levels, &mut settling, ports, &own, state).with_context(context)?;
            let floating = network.floating(&levels);
            match &first {
                None => first = Some((prior, levels)),
                Some((before, reference)) => {
                    let differs = (0..levels.len()).find(|&node| {
                        levels[node] != reference[node] && !floating.contains(&network.names[node])
                    });
                    if let Some(node) = differs {
                        bail!(
                            "state {} of {} is hidden: node {} is left at {:?} when {} was written before it and at {:?} after {}; hidden states are not solved in each form",
                            state.label(),
                            subckt.name,
                            network.names[node],
                            reference[node],
                            before.label(),
                            levels[node],
                            prior.label()
                        );
                    }
                }
            }
        }
    }
    Ok(())
}

/// Every state written in enumeration order before the state itself. A stack node that the
/// final phase cuts off is set only in a phase that the state's own sequence may lack (pd5 of
/// DFFHQNx2 after the clock edge, pd3 of DHLx1 held transparent), and it keeps the level of the
/// last phase that drove it.
fn write_history(
    network: &Network,
    levels: &mut [Level],
    settling: &mut Settling,
    ports: &BTreeMap<String, String>,
    writer: &Writer,
    subckt: &Subckt,
    state: &State,
) -> Result<()> {
    for written in writer.states().iter().chain([state]) {
        writer
            .sequence(written)
            .and_then(|sequence| apply(network, levels, settling, ports, &sequence, written))
            .with_context(|| {
                format!(
                    "switch-level evaluation of {} for state {}",
                    subckt.name,
                    state.label()
                )
            })?;
    }
    Ok(())
}

// a node's level, and whether no conducting path drives it
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct NodeLevel {
    pub high: bool,
    pub floating: bool,
}

/// Every node's level in a written state, after one input pin has toggled from there and after
/// it has toggled back, None for X.
#[derive(Clone, Debug, PartialEq)]
pub struct EdgeLevels {
    pub before: BTreeMap<String, Option<NodeLevel>>,
    pub after: BTreeMap<String, Option<NodeLevel>>,
    pub back: BTreeMap<String, Option<NodeLevel>>,
}

/// Levels around one edge of `pin` and its edge back, settled at switch level from the levels
/// of `initial_guess`. A node that the state's own write sequence leaves at X, starting from X
/// everywhere, takes its level from the states written before, and those differ from deck to
/// deck. Such a node reads X here, and so does one where the two starts disagree on its level
/// or on whether it floats, at any of the three times.
pub fn edge_levels(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    state: &State,
    pin: &str,
) -> Result<EdgeLevels> {
    if !spec.inputs().any(|input| input.name == pin) {
        bail!("pin {pin} is not an input of cell {}", spec.name);
    }
    let writer = Writer::new(spec)?;
    let (network, start) = prepare(subckt, ports, spec)?;
    let context = || format!("switch-level edge of {pin} of {} in state {}", subckt.name, state.label());
    let node = network.index[subckt.bound_port(ports, pin)?.as_str()];

    // WRITTEN AFTER EVERY STATE
    let mut history = start.clone();
    let mut settling = Settling::new(&network);
    write_history(&network, &mut history, &mut settling, ports, &writer, subckt, state)?;
    let mut history_after = history.clone();
    toggle(&network, &mut history_after, &mut settling, node).with_context(context)?;
    let mut history_back = history_after.clone();
    toggle(&network, &mut history_back, &mut settling, node).with_context(context)?;

    // WRITTEN FROM X
    let mut own = start;
    let mut settling = Settling::new(&network);
    let sequence = writer.sequence(state)?;
    apply(&network, &mut own, &mut settling, ports, &sequence, state).with_context(context)?;
    let mut own_after = own.clone();
    toggle(&network, &mut own_after, &mut settling, node).with_context(context)?;
    let mut own_back = own_after.clone();
    toggle(&network, &mut own_back, &mut settling, node).with_context(context)?;

    let agreed = |history: &[Level], own: &[Level]| -> BTreeMap<String, Option<NodeLevel>> {
        let (history_floating, own_floating) = (network.floating(history), network.floating(own));
        let mut levels = BTreeMap::new();
        for (position, name) in network.names.iter().enumerate() {
            let floating = history_floating.contains(name);
            let level = match (history[position], own[position]) {
                (Level::High, Level::High) => Some(true),
                (Level::Low, Level::Low) => Some(false),
                _ => None,
            };
            let level = level
                .filter(|_| floating == own_floating.contains(name))
                .map(|high| NodeLevel { high, floating });
            levels.insert(name.clone(), level);
        }
        levels
    };
    Ok(EdgeLevels {
        before: agreed(&history, &own),
        after: agreed(&history_after, &own_after),
        back: agreed(&history_back, &own_back),
    })
}

// the pin at the other level, settled
fn toggle(network: &Network, levels: &mut [Level], settling: &mut Settling, node: usize) -> Result<()> {
    let level = match levels[node] {
        Level::High => Level::Low,
        Level::Low => Level::High,
        Level::Unknown => bail!("pin {} is at X before its edge", network.names[node]),
    };
    network.drive(levels, node, level, settling);
    if let Err(limit) = network.settle_stale(levels, settling) {
        bail!("the edge of {} does not settle within {limit} sweeps", network.names[node]);
    }
    Ok(())
}

// rails driven, every other node at X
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
        let name = subckt.bound_port(ports, pin)?;
        if let Some(other) = sources.insert(name.clone(), pin.to_string()) {
            bail!(
                "port {name} of {} is bound to both {other} and {pin}",
                subckt.name
            );
        }
    }
    for pin in spec.outputs() {
        subckt.bound_port(ports, &pin.name)?;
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

#[cfg(test)]
fn write(
    network: &Network,
    levels: &mut [Level],
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    written: &State,
) -> Result<()> {
    let sequence = write_sequence(spec, written)?;
    apply(network, levels, &mut Settling::new(network), ports, &sequence, written)
}

fn apply(
    network: &Network,
    levels: &mut [Level],
    settling: &mut Settling,
    ports: &BTreeMap<String, String>,
    sequence: &[BTreeMap<String, bool>],
    written: &State,
) -> Result<()> {
    for (step, vector) in sequence.iter().enumerate() {
        for (pin, value) in vector {
            network.drive(levels, network.index[&ports[pin]], Level::of(*value), settling);
        }
        if let Err(limit) = network.settle_stale(levels, settling) {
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
    use crate::states::tests::{described, dff, dff_netlist, dff_ports, dhl, error, identity, set, state, subckt, KIT_BLOCKS};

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

    /// Settles as the sweeps did before stale groups were skipped, evaluating every group.
    fn settle_every_group(network: &Network, levels: &mut [Level]) -> Result<(), usize> {
        let limit = 4 * network.groups.len() + 8;
        let mut regions = Regions::new(network);
        let mut updated = Vec::new();
        for _ in 0..limit {
            let mut changed = false;
            for group in &network.groups {
                network.resolve(group, levels, &mut regions, &mut updated);
                for (&node, &level) in group.iter().zip(&updated) {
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

    #[test]
    fn skipping_stale_groups_changes_no_level() {
        let cells = [
            (dff(), dff_netlist(), dff_ports()),
            (dhl(), subckt(KIT_BLOCKS, "DHLx1_ASAP7_75t_R"), identity(&["CLK", "D", "Q", "VDD", "VSS"])),
        ];
        for (spec, netlist, ports) in cells {
            let (network, mut skipped) = prepare(&netlist, &ports, &spec).unwrap();
            let mut every = skipped.clone();
            let mut settling = Settling::new(&network);
            for s in enumerate(&spec).unwrap() {
                for vector in write_sequence(&spec, &s).unwrap() {
                    for (pin, value) in &vector {
                        let node = network.index[&ports[pin]];
                        network.drive(&mut skipped, node, Level::of(*value), &mut settling);
                        every[node] = Level::of(*value);
                    }
                    assert_eq!(
                        network.settle_stale(&mut skipped, &mut settling),
                        settle_every_group(&network, &mut every)
                    );
                    assert_eq!(skipped, every, "{} {}", spec.name, s.label());
                }
            }
        }
    }

    #[test]
    fn guess_carries_expected_levels() {
        let (spec, netlist, ports) = (dff(), dff_netlist(), dff_ports());
        for s in enumerate(&spec).unwrap() {
            let guess = initial_guess(&netlist, &ports, &spec, &s, 0.7).unwrap();
            assert_eq!(guess.expected, crate::states::expected_levels(&spec, &s).unwrap());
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
    fn edge_levels_of_clock_on_dff() {
        let (spec, netlist, ports) = (dff(), dff_netlist(), dff_ports());
        let s = state(&[("CLK", true), ("D", true)], true);
        let levels = edge_levels(&netlist, &ports, &spec, &s, "CLK").unwrap();
        let level = |high, floating| Some(NodeLevel { high, floating });
        assert_eq!(levels.before["CLK"], level(true, false));
        assert_eq!(levels.after["CLK"], level(false, false));
        assert_eq!(levels.before["clkn"], level(false, false));
        assert_eq!(levels.after["clkn"], level(true, false));
        // The master opens on the falling clock and the slave keeps IQ.
        assert_eq!(levels.after["net32"], level(true, false));
        assert_eq!(levels.after["QN"], level(false, false));
        assert_eq!(levels.back["clkn"], level(false, false));
        assert_eq!(levels.back["net32"], level(true, false));

        // pd5 is set only by the states written before (own_sequence_leaves_stack_at_x)
        let guess = initial_guess(&netlist, &ports, &spec, &s, 0.7).unwrap();
        assert!(guess.voltages.contains_key("pd5"));
        assert_eq!(levels.before["pd5"], None);
    }

    #[test]
    fn edge_levels_of_a_pin_not_in_the_cell_fail() {
        let (spec, netlist, ports) = (dff(), dff_netlist(), dff_ports());
        let s = enumerate(&spec).unwrap()[0].clone();
        assert!(error(edge_levels(&netlist, &ports, &spec, &s, "SE")).contains("pin SE is not an input"));
        assert!(error(edge_levels(&netlist, &ports, &spec, &s, "QN")).contains("pin QN is not an input"));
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

    /// Kit name, .cdl port order and pins of every cell of cells.toml.
    fn kit_cells() -> Vec<(CellSpec, Subckt, BTreeMap<String, String>)> {
        ["DFFHQNx2", "DFFLQNx1", "DHLx1", "ICGx1", "SDFHx1", "DFFASRHQNx1"]
            .iter()
            .map(|name| {
                let spec = described(name);
                let netlist = subckt(KIT_BLOCKS, &spec.full_name(crate::config::Flavour::R));
                let ports = netlist.bind_pins(&spec.pins.iter().map(|p| p.name.as_str()).collect::<Vec<_>>()).unwrap();
                (spec, netlist, ports)
            })
            .collect()
    }

    #[test]
    fn every_kit_cell_guessed_in_every_state() {
        for (spec, netlist, ports) in kit_cells() {
            for s in enumerate(&spec).unwrap() {
                let guess = initial_guess(&netlist, &ports, &spec, &s, 0.7)
                    .unwrap_or_else(|e| panic!("{} {}: {e:#}", spec.name, s.label()));
                for (node, high) in &guess.expected {
                    let node = ports.get(node).unwrap_or(node);
                    assert_eq!(guess.voltages[node], if *high { 0.7 } else { 0.0 }, "{} {} {node}", spec.name, s.label());
                }
            }
        }
    }

    #[test]
    fn forced_state_after_either_stored_value() {
        let (spec, netlist, ports) = kit_cells().pop().unwrap();
        assert_eq!(spec.name, "DFFASRHQNx1");
        let mut forced = 0;
        for s in enumerate(&spec).unwrap() {
            let sequence = write_sequence(&spec, &s).unwrap();
            if !crate::states::is_forced(&spec, &s).unwrap() {
                continue;
            }
            forced += 1;
            let released = &sequence[sequence.len() - 2];
            let prior = |iq| State {
                inputs: s.inputs.iter().map(|(name, _)| (name.clone(), released[name])).collect(),
                iq,
            };

            // the run writes the other value first
            let run = initial_guess(&netlist, &ports, &spec, &s, 0.7).unwrap();
            let other = initial_guess_after(&netlist, &ports, &spec, &s, &prior(!s.iq), 0.7).unwrap();
            assert_eq!(other, run, "{}", s.label());

            let same = initial_guess_after(&netlist, &ports, &spec, &s, &prior(s.iq), 0.7)
                .unwrap_or_else(|e| panic!("{}: {e:#}", s.label()));
            assert_eq!(same.expected, run.expected, "{}", s.label());
        }
        assert_eq!(forced, 12);
    }

    #[test]
    fn guess_after_a_state_reads_back() {
        // CLK1_D0 holds the master, so writing IQ = 1 last leaves the cell at IQ = 1
        let (spec, netlist, ports) = (dff(), dff_netlist(), dff_ports());
        let held = state(&[("CLK", true), ("D", false)], false);
        let written = state(&[("CLK", true), ("D", false)], true);
        let message = error(initial_guess_after(&netlist, &ports, &spec, &held, &written, 0.7));
        assert!(message.contains("in state CLK1_D0_IQ0") && message.contains("but the cell description gives"), "{message}");
    }

    #[test]
    fn no_kit_cell_has_a_hidden_state() {
        for (spec, netlist, ports) in kit_cells() {
            check_no_hidden_state(&netlist, &ports, &spec).unwrap_or_else(|e| panic!("{e:#}"));
        }
    }

    #[test]
    fn hidden_state_is_found() {
        // A master latch on MH written only while CLK is low, and read by no storage expression:
        // described as a latch on CLK alone, the flip-flop's master is history in the CLK = 1 states
        let spec = Cells::parse(
            r#"
[cell.DFFHQNx2]
pins = [
  { name = "CLK", direction = "input", clock = true },
  { name = "D", direction = "input" },
  { name = "QN", direction = "output", function = "IQN" },
]
[cell.DFFHQNx2.latch]
enable = "CLK"
data_in = "D"
[cell.DFFHQNx2.storage]
"#,
        )
        .unwrap()
        .get("DFFHQNx2")
        .unwrap()
        .clone();
        let message = error(check_no_hidden_state(&dff_netlist(), &dff_ports(), &spec));
        assert!(message.contains("is hidden") && message.contains("DFFHQNx2_ASAP7_75t_R"), "{message}");
    }

    #[test]
    fn clock_buffers_settle_before_latches() {
        let spec = described("DFFLQNx1");
        let netlist = subckt(KIT_BLOCKS, "DFFLQNx1_ASAP7_75t_R");
        let ports = identity(&["CLK", "D", "QN", "VDD", "VSS"]);
        let (network, _) = prepare(&netlist, &ports, &spec).unwrap();
        let position = |name: &str| {
            let node = network.index[name];
            network.groups.iter().position(|g| g.contains(&node)).unwrap()
        };
        assert!(position("clkn") < position("clkb"));
        for latch in ["MH", "SH", "net029", "SS"] {
            assert!(position("clkb") < position(latch), "{latch}");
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
