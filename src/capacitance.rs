use crate::checksum::{read_sealed_toml, sha256, sha256_file, through_run_cache, write_sealed_toml, Cached};
use crate::conditions::temperature_tag;
use crate::config::CellSpec;
use crate::deck::{
    check_level, guards, instance, measure, pin_node, port_nodes, pwl, seconds, sequence_levels, EDGE, TIME_STEP,
};
use crate::kit::Kit;
use crate::netlist::{Element, Library, Subckt};
use crate::spice::{fill_template, measures, ngspice_version, run_deck};
use crate::states::{enumerate, expected_levels, write_sequence, State};
use crate::switch_level::{edge_levels, EdgeLevels, NodeLevel};
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const CAPACITANCE_DECK: &str = include_str!("../decks/capacitance.sp");

// MEASURED EDGE
const VECTOR_PERIOD: f64 = 200e-12; // each vector, and the wait after each edge
const RAMP: f64 = 20e-12; // 0 to 100 %
const MAX_STEP: f64 = 10e-12;

// The charge is taken until 100 ps after the ramp ends, because the .sp's input wiring goes on
// charging the gates after the pin has arrived. Over the ramp alone CLK of DFFHQNx2 read 0.38 fF
// where the longer window reads 0.47 fF (a 400 ps window reads the same).
const CHARGE_WINDOW: f64 = 120e-12; // from the start of the ramp

// The edge waits one more period after the write's last vector. Nodes of the input stage of
// SDFHx1 still move 200 ps after a change of D, and a class measured on a state whose write ends
// with that change read its D edge up to 0.8 % below the class's largest member.
const SETTLE: f64 = 200e-12;

// below the kit's shortest wire, 31 mohm
const SHORT_BELOW: f64 = 1e-3; // ohm

/// One input on the kit's extracted .sp, measured as charge over swing. The .cdl gives the
/// switch-level classes of its edges.
pub struct CapacitanceCase<'a> {
    pub kit: &'a Kit,
    pub library: &'a Library,
    pub schematic: &'a Library,
    pub cell: &'a str,
    pub spec: &'a CellSpec,
    pub pin: &'a str,
    pub temperature: f64,
    pub vdd: f64,
}

// a state written before one edge of the measured pin, for every member of its class
#[derive(Clone, Debug)]
pub struct Segment {
    pub state: String,
    pub members: Vec<String>, // the state first
    pub sequence: Vec<BTreeMap<String, bool>>,
    pub outputs: BTreeMap<String, bool>, // level each output needs, true for VDD
    pub back: Option<Back>,
}

// the state the edge leaves, measured by the pin's edge back, for every member of its class
#[derive(Clone, Debug, PartialEq)]
pub struct Back {
    pub state: String,
    pub members: Vec<String>,
    pub outputs: BTreeMap<String, bool>,
}

#[derive(Clone, Debug)]
pub struct CapacitancePlan {
    pub title: String,
    pub card: PathBuf,
    pub osdi: PathBuf,
    pub temperature: f64,
    pub vdd: f64,
    pub netlist: String, // the cell's closure as ngspice reads it
    pub cell: String,
    pub port_nodes: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub pin: String,
    pub segments: Vec<Segment>,
    pub settle: f64, // from the end of the write to the edge
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct EdgeCapacitance {
    pub state: String,
    pub members: Vec<String>,
    pub rising: bool,
    pub farads: f64,
}

struct SegmentTimes {
    start: f64,
    edge: f64,
    back: Option<f64>,
}

impl SegmentTimes {
    fn end(&self) -> f64 {
        self.back.unwrap_or(self.edge) + RAMP + VECTOR_PERIOD
    }
}

impl CapacitancePlan {
    // vectors one period each, the settling time and the pin's edge, the same again before the
    // edge back, then one period
    fn timeline(&self) -> Vec<SegmentTimes> {
        let mut start = 0.0;
        let mut times = Vec::new();
        for segment in &self.segments {
            let edge = start + segment.sequence.len() as f64 * VECTOR_PERIOD + self.settle;
            let back = segment
                .back
                .as_ref()
                .map(|_| edge + RAMP + VECTOR_PERIOD + self.settle);
            let times_of = SegmentTimes { start, edge, back };
            start = times_of.end();
            times.push(times_of);
        }
        times
    }

    fn stop(&self) -> f64 {
        self.timeline().last().map_or(0.0, SegmentTimes::end)
    }

    /// The class members of every measured edge, in the deck's order.
    pub fn members(&self) -> Vec<Vec<String>> {
        let mut members = Vec::new();
        for segment in &self.segments {
            members.push(segment.members.clone());
            if let Some(back) = &segment.back {
                members.push(back.members.clone());
            }
        }
        members
    }

    fn pin_before_edge(&self, segment: &Segment) -> Result<bool> {
        let last = segment
            .sequence
            .last()
            .with_context(|| format!("the write sequence of state {} is empty", segment.state))?;
        last.get(&self.pin).copied().with_context(|| {
            format!(
                "the write sequence of state {} gives no value for pin {}",
                segment.state, self.pin
            )
        })
    }
}

pub fn capacitance_deck(plan: &CapacitancePlan) -> Result<String> {
    ensure!(
        !plan.segments.is_empty(),
        "no state to measure pin {} in",
        plan.pin
    );
    ensure!(
        plan.inputs.contains(&plan.pin),
        "pin {} is not an input of {}",
        plan.pin,
        plan.cell
    );
    let timeline = plan.timeline();

    let mut sources = Vec::new();
    for pin in &plan.inputs {
        let mut points: Vec<(f64, f64)> = Vec::new();
        for (segment, times) in plan.segments.iter().zip(&timeline) {
            let levels = sequence_levels(&segment.sequence, pin)?;
            for (i, &high) in levels.iter().enumerate() {
                let time = times.start + i as f64 * VECTOR_PERIOD;
                let level = if high { plan.vdd } else { 0.0 };
                if points.is_empty() {
                    points.push((time, level));
                } else {
                    let before = points.last().expect("a point").1;
                    points.push((time, before));
                    points.push((time + EDGE, level));
                }
            }
            if pin == &plan.pin {
                let high = plan.pin_before_edge(segment)?;
                let (from, to) = if high {
                    (plan.vdd, 0.0)
                } else {
                    (0.0, plan.vdd)
                };
                points.push((times.edge, from));
                points.push((times.edge + RAMP, to));
                if let Some(back) = times.back {
                    points.push((back, to));
                    points.push((back + RAMP, from));
                }
            }
        }
        sources.push(format!(
            "V{} {} 0 pwl({})",
            pin_node(pin),
            pin_node(pin),
            pwl(&points)
        ));
    }

    let mut vectors = Vec::new();
    for (n, pin) in plan.outputs.iter().enumerate() {
        vectors.push(format!("let probe{n} = v({}) - v(vss)", pin_node(pin)));
    }

    let mut lines = Vec::new();
    for (s, (segment, times)) in plan.segments.iter().zip(&timeline).enumerate() {
        let mut edges = vec![(format!("{s}"), &segment.state, &segment.outputs, times.edge)];
        if let (Some(back), Some(time)) = (&segment.back, times.back) {
            edges.push((format!("{s}b"), &back.state, &back.outputs, time));
        }
        for (name, state, outputs, time) in edges {
            lines.push(format!(
                "meas tran charge{name} integ pin from={} to={}",
                seconds(time),
                seconds(time + CHARGE_WINDOW)
            ));
            for (n, pin) in plan.outputs.iter().enumerate() {
                ensure!(
                    outputs.contains_key(pin),
                    "state {state} gives no level for output {pin}"
                );
                lines.push(format!(
                    "meas tran level{name}_{n} find probe{n} at={}",
                    seconds(time)
                ));
            }
        }
    }

    let values = BTreeMap::from([
        ("TITLE", plan.title.clone()),
        ("CARD", plan.card.display().to_string()),
        ("OSDI", plan.osdi.display().to_string()),
        ("TEMPERATURE", format!("{}", plan.temperature)),
        ("NETLIST", plan.netlist.trim_end().to_string()),
        ("VDD", format!("{}", plan.vdd)),
        ("SOURCES", sources.join("\n")),
        ("INSTANCE", instance(&plan.port_nodes, &plan.cell)),
        ("STEP", seconds(TIME_STEP)),
        ("STOP", seconds(plan.stop())),
        ("MAXSTEP", seconds(MAX_STEP)),
        ("PIN_SOURCE", format!("v{}", pin_node(&plan.pin))),
        ("VECTORS", vectors.join("\n")),
        ("GUARDS", guards(&lines)),
        ("MEASURES", lines.join("\n")),
    ]);
    fill_template(CAPACITANCE_DECK, &values)
}

// outputs read back before each edge
pub fn read_capacitance(plan: &CapacitancePlan, output: &str) -> Result<Vec<EdgeCapacitance>> {
    let values = measures(output);
    let mut edges = Vec::new();
    for (s, segment) in plan.segments.iter().enumerate() {
        let rising = !plan.pin_before_edge(segment)?;
        let mut measured = vec![(format!("{s}"), &segment.state, &segment.members, &segment.outputs, rising)];
        if let Some(back) = &segment.back {
            measured.push((format!("{s}b"), &back.state, &back.members, &back.outputs, !rising));
        }
        for (name, state, members, outputs, rising) in measured {
            for (n, pin) in plan.outputs.iter().enumerate() {
                let level = measure(&values, &format!("level{name}_{n}"))?;
                let high = *outputs
                    .get(pin)
                    .with_context(|| format!("state {state} gives no level for output {pin}"))?;
                check_level(pin, high, level, plan.vdd)
                    .with_context(|| format!("before the edge in state {state}"))?;
            }
            let charge = measure(&values, &format!("charge{name}"))?;
            let swing = if rising { plan.vdd } else { -plan.vdd };
            let farads = charge / swing;
            ensure!(
                farads > 0.0,
                "the {} edge in state {state} moved a charge of {charge:e} C against its swing",
                if rising { "rising" } else { "falling" }
            );
            edges.push(EdgeCapacitance {
                state: state.clone(),
                members: members.clone(),
                rising,
                farads,
            });
        }
    }
    Ok(edges)
}

pub fn largest(edges: &[EdgeCapacitance]) -> Result<&EdgeCapacitance> {
    let mut best: Option<&EdgeCapacitance> = None;
    for edge in edges {
        ensure!(
            edge.farads.is_finite(),
            "the capacitance of state {} is {}",
            edge.state,
            edge.farads
        );
        if best.is_none_or(|best| edge.farads > best.farads) {
            best = Some(edge);
        }
    }
    best.context("no edge was measured")
}

pub fn simulate_capacitance(plan: &CapacitancePlan, folder: &Path) -> Result<Vec<EdgeCapacitance>> {
    let deck = capacitance_deck(plan)?;
    let run = run_deck(folder, "capacitance.sp", &deck)?;
    read_capacitance(plan, &run.output)
        .with_context(|| format!("in the output of {}", folder.display()))
}

pub fn pin_capacitance(case: &CapacitanceCase, build: &Path) -> Result<f64> {
    let context = format!(
        "pin capacitance of {} on {} ({}, {}, {} C)",
        case.pin, case.cell, case.kit.flavour, case.kit.process, case.temperature
    );
    measure_pin(case, build).context(context)
}

fn measure_pin(case: &CapacitanceCase, build: &Path) -> Result<f64> {
    let plan = capacitance_plan(case, case_segments(case)?)?;
    let deck = capacitance_deck(&plan)?;
    let key = cache_key(case, &plan, &deck)?;
    let members = plan.members();
    let edges = through_run_cache(
        &build.join("capacitance"),
        &key.stem(),
        |path| read_cache(path, &key, &members),
        |run_folder| simulate_capacitance(&plan, run_folder),
        |path, edges| write_cache(path, &key, edges),
    )?;

    // Every member of a class is written with the capacitance measured on its first state. For
    // the 13 inputs of the five cells at R, TT and 25 degC the largest edge stays within 0.30 %
    // of that over every state (the report Pin capacitance classes).
    Ok(largest(&edges)?.farads)
}

// EDGE CLASSES

type Levels = BTreeMap<String, Option<NodeLevel>>;

// the pin's level before the edge, then each channel node's level before and after it
type EdgeKey = (bool, Vec<NodeLevel>);

struct Class {
    members: Vec<State>,
    key: Option<EdgeKey>, // None for a class of one state with a channel node at X
    levels: EdgeLevels,   // of the first state
}

/// The states of the cell in classes whose edges of the pin the switch level cannot tell
/// apart, each class and the classes in enumeration order. Two states share a class when the
/// pin moves the same way and every drain and source of a transistor it gates has the same
/// level before the edge and after it, and floats in both or in neither. A state with such a
/// node at X is a class of its own.
pub fn edge_classes(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    pin: &str,
) -> Result<Vec<Vec<State>>> {
    let classes = classify(subckt, ports, spec, pin, &gated_channel(subckt, ports, spec, pin)?)?;
    Ok(classes.into_iter().map(|class| class.members).collect())
}

fn classify(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    pin: &str,
    channel: &[String],
) -> Result<Vec<Class>> {
    let mut classes: Vec<Class> = Vec::new();
    for state in enumerate(spec)? {
        let levels = edge_levels(subckt, ports, spec, &state, pin)?;
        let key = edge_key(pin_level(&state, pin)?, channel, &levels.before, &levels.after);
        match classes.iter_mut().find(|class| key.is_some() && class.key == key) {
            Some(class) => class.members.push(state),
            None => classes.push(Class {
                members: vec![state],
                key,
                levels,
            }),
        }
    }
    Ok(classes)
}

fn edge_key(high: bool, channel: &[String], before: &Levels, after: &Levels) -> Option<EdgeKey> {
    let mut around = Vec::new();
    for node in channel {
        around.push(before.get(node).copied().flatten()?);
        around.push(after.get(node).copied().flatten()?);
    }
    Some((high, around))
}

fn pin_level(state: &State, pin: &str) -> Result<bool> {
    state
        .inputs
        .iter()
        .find(|(name, _)| name == pin)
        .map(|(_, high)| *high)
        .with_context(|| format!("state {} gives no level for pin {pin}", state.label()))
}

// drains and sources of the transistors the pin gates
fn gated_channel(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    pin: &str,
) -> Result<Vec<String>> {
    if !spec.inputs().any(|input| input.name == pin) {
        bail!("pin {pin} is not an input of cell {}", spec.name);
    }
    let gate = subckt.bound_port(ports, pin)?;
    let mut channel = std::collections::BTreeSet::new();
    for element in &subckt.elements {
        if let Element::Mosfet(mosfet) = element {
            if &mosfet.gate == gate {
                channel.insert(mosfet.drain.clone());
                channel.insert(mosfet.source.clone());
            }
        }
    }
    ensure!(
        !channel.is_empty(),
        "no transistor of {} in {} has pin {pin} at its gate",
        subckt.name,
        subckt.file.display()
    );
    Ok(channel.into_iter().collect())
}

// PAIRED EDGES

/// The deck's segments on the classes of `edge_classes`. Each segment writes the first state of
/// a class and measures the pin's edge there. When the state that edge leaves keeps the stored
/// bit, is the first of a class not yet measured, and the switch level gives the edge back that
/// class's levels, the segment measures the edge back too, and that class needs no write of its
/// own.
pub fn paired_segments(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    pin: &str,
) -> Result<Vec<Segment>> {
    let channel = gated_channel(subckt, ports, spec, pin)?;
    let classes = classify(subckt, ports, spec, pin, &channel)?;
    let mut measured = vec![false; classes.len()];
    let mut order = Vec::new();
    for (first, class) in classes.iter().enumerate() {
        if measured[first] {
            continue;
        }
        measured[first] = true;
        // The edge back waits as long as an edge after a write, and a stored bit that the edge
        // turned over would still be settling, as the last change of a write does (see SETTLE).
        // ICGx1 read SE 0.55 % low where its rising edge had turned the latch over.
        let mut back = None;
        let left = state_left(spec, ports, &class.members[0], pin, &class.levels.after)?;
        if let Some(left) = left.filter(|left| left.iq == class.members[0].iq) {
            let high = !pin_level(&class.members[0], pin)?;
            let key = edge_key(high, &channel, &class.levels.after, &class.levels.back);
            let found = classes
                .iter()
                .position(|other| other.members[0] == left && other.key.is_some() && other.key == key);
            if let Some(second) = found.filter(|&second| !measured[second]) {
                measured[second] = true;
                back = Some(second);
            }
        }
        order.push((first, back));
    }

    let members: Vec<Vec<State>> = classes.into_iter().map(|class| class.members).collect();
    build_segments(spec, &members, &order)
}

/// The enumerated state the pin's edge leaves the cell in, its inputs those of `state` with
/// the pin toggled and IQ the one whose outputs and storage nodes the switch level gives after
/// the edge. None when no state or more than one fits.
fn state_left(
    spec: &CellSpec,
    ports: &BTreeMap<String, String>,
    state: &State,
    pin: &str,
    after: &Levels,
) -> Result<Option<State>> {
    let mut inputs = state.inputs.clone();
    for (name, high) in &mut inputs {
        if name == pin {
            *high = !*high;
        }
    }
    let mut fits = Vec::new();
    for candidate in enumerate(spec)?.into_iter().filter(|other| other.inputs == inputs) {
        let mut fit = true;
        for (name, high) in expected_levels(spec, &candidate)? {
            let node = if spec.outputs().any(|output| output.name == name) {
                ports.get(&name).unwrap_or(&name)
            } else {
                &name
            };
            fit &= after.get(node).copied().flatten().is_some_and(|level| level.high == high);
        }
        if fit {
            fits.push(candidate);
        }
    }
    Ok(if fits.len() == 1 { fits.pop() } else { None })
}

/// The classes and segments of the case's pin on the .cdl.
pub fn case_classes(case: &CapacitanceCase) -> Result<Vec<Vec<State>>> {
    let subckt = case.schematic.get(case.cell)?;
    let ports = subckt.bind_pins(&pins(case))?;
    edge_classes(subckt, &ports, case.spec, case.pin)
}

pub fn case_segments(case: &CapacitanceCase) -> Result<Vec<Segment>> {
    let subckt = case.schematic.get(case.cell)?;
    let ports = subckt.bind_pins(&pins(case))?;
    paired_segments(subckt, &ports, case.spec, case.pin)
}

/// Every state a class of its own, the deck before the classes.
pub fn single_states(case: &CapacitanceCase) -> Result<Vec<Vec<State>>> {
    Ok(enumerate(case.spec)?.into_iter().map(|state| vec![state]).collect())
}

fn pins<'a>(case: &'a CapacitanceCase) -> Vec<&'a str> {
    let mut pins: Vec<&str> = case.spec.pins.iter().map(|pin| pin.name.as_str()).collect();
    pins.extend(["VDD", "VSS"]);
    pins
}

/// The deck of one pin on the given segments.
pub fn capacitance_plan(case: &CapacitanceCase, segments: Vec<Segment>) -> Result<CapacitancePlan> {
    let subckt = case.library.get(case.cell)?;
    let ports = subckt.bind_pins(&pins(case))?;
    let netlist: Vec<String> = case
        .library
        .closure(case.cell)?
        .iter()
        .map(|part| part.to_ngspice_shorted(SHORT_BELOW))
        .collect();
    let outputs: Vec<String> = case.spec.outputs().map(|pin| pin.name.clone()).collect();
    Ok(CapacitancePlan {
        title: format!(
            "{} pin {} {} {} C",
            case.cell, case.pin, case.kit.process, case.temperature
        ),
        card: case.kit.card.clone(),
        osdi: case.kit.osdi.clone(),
        temperature: case.temperature,
        vdd: case.vdd,
        netlist: netlist.join("\n"),
        cell: subckt.name.clone(),
        port_nodes: port_nodes(&subckt.ports, &ports)?,
        inputs: case.spec.inputs().map(|pin| pin.name.clone()).collect(),
        outputs,
        pin: case.pin.to_string(),
        segments,
        settle: SETTLE,
    })
}

/// One segment for each class, written to its first state, none paired.
pub fn segments(spec: &CellSpec, classes: &[Vec<State>]) -> Result<Vec<Segment>> {
    let order: Vec<(usize, Option<usize>)> = (0..classes.len()).map(|class| (class, None)).collect();
    build_segments(spec, classes, &order)
}

// each written class, with the class measured by the edge back
fn build_segments(spec: &CellSpec, classes: &[Vec<State>], order: &[(usize, Option<usize>)]) -> Result<Vec<Segment>> {
    ensure!(!classes.is_empty(), "no class of states to measure in");
    let first = |class: usize| -> Result<&State> { classes[class].first().context("a class of states is empty") };
    let labels = |class: usize| classes[class].iter().map(State::label).collect::<Vec<_>>();
    let mut segments = Vec::new();
    for &(written, back) in order {
        let state = first(written)?;
        let back = match back {
            Some(class) => Some(Back {
                state: first(class)?.label(),
                members: labels(class),
                outputs: output_levels(spec, first(class)?)?,
            }),
            None => None,
        };
        segments.push(Segment {
            state: state.label(),
            members: labels(written),
            sequence: write_sequence(spec, state)?,
            outputs: output_levels(spec, state)?,
            back,
        });
    }
    Ok(segments)
}

// level each output needs, true for VDD
fn output_levels(spec: &CellSpec, state: &State) -> Result<BTreeMap<String, bool>> {
    let levels = expected_levels(spec, state)?;
    let mut needed = BTreeMap::new();
    for pin in spec.outputs() {
        let level = levels
            .get(&pin.name)
            .with_context(|| format!("no level for output {} in state {}", pin.name, state.label()))?;
        needed.insert(pin.name.clone(), *level);
    }
    Ok(needed)
}

pub fn cache_key(case: &CapacitanceCase, plan: &CapacitancePlan, deck: &str) -> Result<CacheKey> {
    Ok(CacheKey {
        cell: plan.cell.clone(),
        pin: case.pin.to_string(),
        flavour: case.kit.flavour.name().to_string(),
        corner: case.kit.process.name().to_string(),
        temperature: case.temperature,
        vdd: case.vdd,
        netlist_sha256: sha256_file(&case.library.file)?,
        card_sha256: case.kit.card_sha256.clone(),
        osdi_sha256: sha256_file(&case.kit.osdi)?,
        deck_sha256: sha256(deck.as_bytes()),
        ngspice: ngspice_version()?,
    })
}

// RESULT CACHE

/// Everything a cached pin capacitance depends on. The deck's checksum covers the converted
/// netlist, write sequences, edges and measure windows, and the entry's class members are
/// checked on reading.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CacheKey {
    pub cell: String,
    pub pin: String,
    pub flavour: String,
    pub corner: String,
    pub temperature: f64,
    pub vdd: f64,
    pub netlist_sha256: String,
    pub card_sha256: String,
    pub osdi_sha256: String,
    pub deck_sha256: String,
    pub ngspice: String,
}

impl CacheKey {
    // cache entry and run folder
    pub fn stem(&self) -> String {
        format!(
            "{}_{}_{}c_{}",
            self.cell,
            self.corner.to_ascii_lowercase(),
            temperature_tag(self.temperature),
            self.pin
        )
    }
}

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct CacheFile {
    key: CacheKey,
    edge: Vec<EdgeCapacitance>,
}

/// The cached edges when the file is sealed, parses and records exactly `key`. A file made from
/// other inputs is a miss, and one whose content fails its checksum or its checks is rejected.
pub fn read_cache(path: &Path, key: &CacheKey, classes: &[Vec<String>]) -> Result<Cached<Vec<EdgeCapacitance>>> {
    read_sealed_toml(path, |file: CacheFile| {
        if &file.key != key {
            return Ok(None);
        }
        if !file.edge.iter().map(|edge| edge.members.first()).eq(classes.iter().map(|class| class.first()))
            || file.edge.iter().any(|edge| edge.members.first() != Some(&edge.state))
        {
            return Err("holds edges of other states than the deck's".to_string());
        }
        if !file.edge.iter().map(|edge| &edge.members).eq(classes) {
            return Err("holds other class members than the plan's".to_string());
        }
        if !file
            .edge
            .iter()
            .all(|edge| edge.farads.is_finite() && edge.farads > 0.0)
        {
            return Err("holds a capacitance that is not a positive number".to_string());
        }
        Ok(Some(file.edge))
    })
}

pub fn write_cache(path: &Path, key: &CacheKey, edges: &[EdgeCapacitance]) -> Result<()> {
    let file = CacheFile {
        key: key.clone(),
        edge: edges.to_vec(),
    };
    write_sealed_toml(path, &file)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checksum::seal;
    use crate::checksum::testing::{assert_every_change_misses, assert_set_aside_and_rerun, scratch};
    use crate::states::tests::{described, dff, dff_netlist, dff_ports, state, subckt, KIT_BLOCKS};

    fn vector(clk: bool, d: bool) -> BTreeMap<String, bool> {
        BTreeMap::from([("CLK".to_string(), clk), ("D".to_string(), d)])
    }

    fn edge(state: &str, farads: f64) -> EdgeCapacitance {
        EdgeCapacitance {
            state: state.into(),
            members: vec![state.into()],
            rising: true,
            farads,
        }
    }

    #[test]
    fn largest_picks_either_order() {
        let small = edge("CLK0_D0_IQ0", 0.46e-15);
        let large = edge("CLK0_D1_IQ1", 0.47e-15);
        assert_eq!(largest(&[small.clone(), large.clone()]).unwrap(), &large);
        assert_eq!(largest(&[large.clone(), small.clone()]).unwrap(), &large);
        assert!(largest(&[]).is_err());
        assert!(largest(&[small, edge("CLK1_D0_IQ0", f64::NAN)]).is_err());
    }

    // EDGE CLASSES

    fn dff_classes(pin: &str) -> Vec<Vec<String>> {
        edge_classes(&dff_netlist(), &dff_ports(), &dff(), pin)
            .unwrap()
            .iter()
            .map(|class| class.iter().map(State::label).collect())
            .collect()
    }

    fn labels(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    // CLK gates only the inverter to clkn, which follows it in every state.
    #[test]
    fn dff_clock_classes_by_edge() {
        assert_eq!(
            dff_classes("CLK"),
            [
                labels(&["CLK0_D0_IQ0", "CLK0_D0_IQ1", "CLK0_D1_IQ0", "CLK0_D1_IQ1"]),
                labels(&["CLK1_D0_IQ0", "CLK1_D0_IQ1", "CLK1_D1_IQ0", "CLK1_D1_IQ1"]),
            ]
        );
    }

    // D gates MM5 (pd1 to VSS) and MM3 (pu1 to VDD). With CLK low both join net15 through MM4
    // and MM1, which follows D whatever IQ is, so IQ0 and IQ1 merge. With CLK high the node the
    // off transistor leaves floating keeps the level of the write's load phase, D = IQ: pd1
    // floats high in CLK1_D0_IQ0 and low in CLK1_D0_IQ1, so they split. After D rises pu1
    // floats high in both.
    #[test]
    fn dff_data_classes_merge_and_split() {
        let classes = dff_classes("D");
        assert!(classes.contains(&labels(&["CLK0_D0_IQ0", "CLK0_D0_IQ1"])), "{classes:?}");
        assert!(classes.contains(&labels(&["CLK0_D1_IQ0", "CLK0_D1_IQ1"])), "{classes:?}");
        for split in ["CLK1_D0_IQ0", "CLK1_D0_IQ1", "CLK1_D1_IQ0", "CLK1_D1_IQ1"] {
            assert!(classes.contains(&labels(&[split])), "{split} {classes:?}");
        }
        assert_eq!(classes.len(), 6);

        let (netlist, ports, spec) = (dff_netlist(), dff_ports(), dff());
        let pd1 = |iq: bool| {
            let s = state(&[("CLK", true), ("D", false)], iq);
            let levels = edge_levels(&netlist, &ports, &spec, &s, "D").unwrap();
            (levels.before["pd1"], levels.after["pd1"], levels.before["pu1"], levels.after["pu1"])
        };
        let level = |high, floating| Some(NodeLevel { high, floating });
        assert_eq!(
            pd1(false),
            (level(true, true), level(false, false), level(true, false), level(true, true))
        );
        assert_eq!(
            pd1(true),
            (level(false, true), level(false, false), level(true, false), level(true, true))
        );
    }

    #[test]
    fn classes_of_a_pin_not_in_the_cell_fail() {
        let message = format!("{:#}", edge_classes(&dff_netlist(), &dff_ports(), &dff(), "SE").unwrap_err());
        assert!(message.contains("pin SE is not an input of cell DFFHQNx2"), "{message}");
        let message = format!("{:#}", edge_classes(&dff_netlist(), &dff_ports(), &dff(), "QN").unwrap_err());
        assert!(message.contains("pin QN is not an input"), "{message}");
    }

    #[test]
    fn reduced_plan_writes_one_segment_per_class() {
        let spec = dff();
        let classes = edge_classes(&dff_netlist(), &dff_ports(), &spec, "D").unwrap();
        let reduced = segments(&spec, &classes).unwrap();
        assert_eq!(reduced.len(), classes.len());
        for (segment, class) in reduced.iter().zip(&classes) {
            assert_eq!(segment.state, class[0].label());
            assert_eq!(segment.members, class.iter().map(State::label).collect::<Vec<_>>());
            assert_eq!(segment.sequence, write_sequence(&spec, &class[0]).unwrap());
        }

        let mut plan = capacitance_plan();
        plan.pin = "D".into();
        plan.segments = reduced;
        let deck = capacitance_deck(&plan).unwrap();
        assert_eq!(deck.matches("meas tran charge").count(), 6);
        assert!(deck.contains("meas tran charge5 ") && !deck.contains("charge6"));
    }

    fn labels_of(segments: &[Segment]) -> Vec<(String, Option<String>)> {
        segments
            .iter()
            .map(|segment| (segment.state.clone(), segment.back.as_ref().map(|back| back.state.clone())))
            .collect()
    }

    fn pair(first: &str, back: Option<&str>) -> (String, Option<String>) {
        (first.to_string(), back.map(String::from))
    }

    // A rising CLK from CLK0_D0_IQ0 loads D = 0 and leaves CLK1_D0_IQ0, the first state of the
    // falling class. A rising D leaves CLK0_D1_IQ0 (master open, IQ kept) and CLK1_D1_IQ0 with
    // pu1 floating high as its own write leaves it. From CLK1_D0_IQ1 it leaves pu1 floating
    // high, where the write of CLK1_D1_IQ1 leaves it low, so that class is written.
    #[test]
    fn paired_plan_measures_every_class_once() {
        let (netlist, ports, spec) = (dff_netlist(), dff_ports(), dff());
        let clock = paired_segments(&netlist, &ports, &spec, "CLK").unwrap();
        assert_eq!(labels_of(&clock), [pair("CLK0_D0_IQ0", Some("CLK1_D0_IQ0"))]);

        let data = paired_segments(&netlist, &ports, &spec, "D").unwrap();
        assert_eq!(
            labels_of(&data),
            [
                pair("CLK0_D0_IQ0", Some("CLK0_D1_IQ0")),
                pair("CLK1_D0_IQ0", Some("CLK1_D1_IQ0")),
                pair("CLK1_D0_IQ1", None),
                pair("CLK1_D1_IQ1", None),
            ]
        );
        let back = data[0].back.as_ref().unwrap();
        assert_eq!(back.members, labels(&["CLK0_D1_IQ0", "CLK0_D1_IQ1"]));
        assert_eq!(back.outputs, BTreeMap::from([("QN".to_string(), true)]));

        let mut plan = capacitance_plan();
        plan.pin = "D".into();
        plan.segments = data;
        let mut measured = plan.members();
        let mut classes = dff_classes("D");
        assert_eq!(measured.len(), classes.len());
        measured.sort();
        classes.sort();
        assert_eq!(measured, classes);
    }

    // A rising SE with CLK low opens ICGx1's latch to 1, so CLK0_ENA0_SE0_IQ0 leaves
    // CLK0_ENA0_SE1_IQ1, the first state of its class, but turns the stored bit over.
    #[test]
    fn edge_that_turns_the_stored_bit_over_is_not_paired() {
        let spec = described("ICGx1");
        let netlist = subckt(KIT_BLOCKS, "ICGx1_ASAP7_75t_R");
        let ports = netlist.bind_pins(&["CLK", "ENA", "SE", "GCLK", "VDD", "VSS"]).unwrap();
        let classes = edge_classes(&netlist, &ports, &spec, "SE").unwrap();
        assert_eq!(classes[1][0].label(), "CLK0_ENA0_SE1_IQ1");
        let written = paired_segments(&netlist, &ports, &spec, "SE").unwrap();
        assert_eq!(labels_of(&written)[0], pair("CLK0_ENA0_SE0_IQ0", None));
        assert_eq!(written.len(), classes.len());
    }

    #[test]
    fn deck_measures_the_edge_back() {
        let mut plan = capacitance_plan();
        plan.segments[0].back = Some(Back {
            state: "CLK1_D1_IQ1".into(),
            members: vec!["CLK1_D1_IQ1".into()],
            outputs: BTreeMap::from([("QN".to_string(), false)]),
        });
        let deck = capacitance_deck(&plan).unwrap();
        // CLK rises at 800 ps, falls back at 1.02 ns, and the second state starts at 1.24 ns.
        assert!(deck.contains("Vclk clk 0 pwl(0e0 0 2e-10 0 2.05e-10 0.7 4e-10 0.7 4.05e-10 0 6e-10 0 6.05e-10 0 8e-10 0 8.2e-10 0.7 1.02e-9 0.7 1.04e-9 0 1.24e-9 0 1.245e-9 0 "), "{deck}");
        assert!(deck.contains("meas tran charge0b integ pin from=1.02e-9 to=1.14e-9"));
        assert!(deck.contains("meas tran level0b_0 find probe0 at=1.02e-9"));
        assert!(deck.contains("meas tran charge1 integ pin from=2.04e-9 to=2.16e-9"));

        let output = "charge0             =  3.28310e-16\n\
                      level0_0            =  1.326508e-07\n\
                      charge0b            =  -3.30000e-16\n\
                      level0b_0           =  2.1e-07\n\
                      charge1             =  -3.27769e-16\n\
                      level1_0            =  6.999999e-01\n";
        let edges = read_capacitance(&plan, output).unwrap();
        let states: Vec<(&str, bool)> = edges.iter().map(|edge| (edge.state.as_str(), edge.rising)).collect();
        assert_eq!(states, [("CLK0_D1_IQ1", true), ("CLK1_D1_IQ1", false), ("CLK1_D1_IQ0", false)]);
        assert!((edges[1].farads - 3.3e-16 / 0.7).abs() < 1e-24);
        let high_before_back = output.replace("2.1e-07", "6.9e-01");
        let message = format!("{:#}", read_capacitance(&plan, &high_before_back).unwrap_err());
        assert!(message.contains("before the edge in state CLK1_D1_IQ1"), "{message}");
        let with_the_swing = output.replace("-3.30000e-16", "3.30000e-16");
        assert!(read_capacitance(&plan, &with_the_swing).is_err());
    }

    #[test]
    fn empty_classes_fail() {
        let spec = dff();
        assert!(format!("{}", segments(&spec, &[]).unwrap_err()).contains("no class of states"));
        let first = enumerate(&spec).unwrap()[0].clone();
        let message = format!("{}", segments(&spec, &[vec![first], Vec::new()]).unwrap_err());
        assert!(message.contains("a class of states is empty"), "{message}");
    }

    fn capacitance_plan() -> CapacitancePlan {
        let segment = |state: &str, clk: bool, iq: bool| Segment {
            state: state.into(),
            members: vec![state.into()],
            sequence: vec![
                vector(false, iq),
                vector(true, iq),
                vector(clk, iq),
                vector(clk, true),
            ],
            outputs: BTreeMap::from([("QN".to_string(), !iq)]),
            back: None,
        };
        CapacitancePlan {
            title: "DFFHQNx2_ASAP7_75t_R pin CLK TT 25 C".into(),
            card: PathBuf::from("/kit/7nm_TT.pm"),
            osdi: PathBuf::from("/kit/bsimcmg.osdi"),
            temperature: 25.0,
            vdd: 0.7,
            netlist: ".subckt DFF VSS VDD CLK D QN\n.ends\n".into(),
            cell: "DFF".into(),
            port_nodes: ["vss", "vdd", "clk", "d", "qn"].map(String::from).to_vec(),
            inputs: vec!["CLK".into(), "D".into()],
            outputs: vec!["QN".into()],
            pin: "CLK".into(),
            segments: vec![
                segment("CLK0_D1_IQ1", false, true),
                segment("CLK1_D1_IQ0", true, false),
            ],
            settle: 0.0,
        }
    }

    #[test]
    fn capacitance_deck_fills() {
        let deck = capacitance_deck(&capacitance_plan()).unwrap();
        assert!(deck.starts_with("OTIS pin capacitance DFFHQNx2_ASAP7_75t_R pin CLK TT 25 C\n"));
        assert!(deck.contains("let pin = -i(vclk)"));
        assert!(deck.contains("XDUT vss vdd clk d qn DFF"));
        // First state: CLK low at 800 ps, rises over 20 ps; the second state starts at 1.02 ns.
        assert!(deck.contains("Vclk clk 0 pwl(0e0 0 2e-10 0 2.05e-10 0.7 4e-10 0.7 4.05e-10 0 6e-10 0 6.05e-10 0 8e-10 0 8.2e-10 0.7 1.02e-9 0.7 1.025e-9 0 "));
        assert!(deck.contains("meas tran charge0 integ pin from=8e-10 to=9.2e-10"));
        assert!(deck.contains("meas tran level1_0 find probe0 at=1.82e-9"));
        assert!(!deck.contains('@'));

        // One period to settle: the first edge at 1 ns, the second state from 1.22 ns
        let mut plan = capacitance_plan();
        plan.settle = 200e-12;
        let deck = capacitance_deck(&plan).unwrap();
        assert!(deck.contains("Vclk clk 0 pwl(0e0 0 2e-10 0 2.05e-10 0.7 4e-10 0.7 4.05e-10 0 6e-10 0 6.05e-10 0 1e-9 0 1.02e-9 0.7 1.22e-9 0.7 1.225e-9 0 "));
        assert!(deck.contains("meas tran charge0 integ pin from=1e-9 to=1.12e-9"));
        assert!(deck.contains("meas tran level1_0 find probe0 at=2.22e-9"));
        assert!(deck.contains(".tran 1e-12 2.44e-9 0 1e-11 uic"));
    }

    #[test]
    fn capacitance_reads() {
        let plan = capacitance_plan();
        let output = "charge0             =  3.28310e-16 from=  8.00000e-10 to=  9.20000e-10\n\
                      level0_0            =  1.326508e-07\n\
                      charge1             =  -3.27769e-16 from=  1.82000e-09 to=  1.94000e-09\n\
                      level1_0            =  6.999999e-01\n";
        let edges = read_capacitance(&plan, output).unwrap();
        assert!(edges[0].rising && !edges[1].rising);
        assert!((edges[0].farads - 3.2831e-16 / 0.7).abs() < 1e-24);
        assert!((edges[1].farads - 3.27769e-16 / 0.7).abs() < 1e-24);

        let wrong_state = output.replace("6.999999e-01", "3.5e-01");
        assert!(read_capacitance(&plan, &wrong_state).is_err());
        let missing = output.replace("charge1 ", "charge9 ");
        assert!(format!("{}", read_capacitance(&plan, &missing).unwrap_err()).contains("charge1"));
        let reversed = output.replace("-3.27769e-16", "3.27769e-16");
        assert!(read_capacitance(&plan, &reversed).is_err());
    }

    // CACHE

    fn key() -> CacheKey {
        CacheKey {
            cell: "DFFHQNx2_ASAP7_75t_R".into(),
            pin: "CLK".into(),
            flavour: "R".into(),
            corner: "TT".into(),
            temperature: 25.0,
            vdd: 0.7,
            netlist_sha256: "a1".into(),
            card_sha256: "b2".into(),
            osdi_sha256: "c3".into(),
            deck_sha256: "d4".into(),
            ngspice: "ngspice-45".into(),
        }
    }

    fn edges() -> Vec<EdgeCapacitance> {
        vec![
            EdgeCapacitance {
                state: "CLK0_D1_IQ1".into(),
                members: vec!["CLK0_D1_IQ1".into(), "CLK0_D1_IQ0".into()],
                rising: true,
                farads: 3.2831e-16 / 0.7,
            },
            EdgeCapacitance {
                state: "CLK1_D1_IQ0".into(),
                members: vec!["CLK1_D1_IQ0".into()],
                rising: false,
                farads: 3.27769e-16 / 0.7,
            },
        ]
    }

    fn classes() -> Vec<Vec<String>> {
        vec![
            vec!["CLK0_D1_IQ1".into(), "CLK0_D1_IQ0".into()],
            vec!["CLK1_D1_IQ0".into()],
        ]
    }

    fn rejection(path: &Path) -> String {
        match read_cache(path, &key(), &classes()).unwrap() {
            Cached::Rejected(reason) => reason,
            other => panic!("{} was not rejected: {other:?}", path.display()),
        }
    }

    #[test]
    fn cache_round_trip() {
        let path = scratch("capacitance", "round").join("entry.toml");
        assert_eq!(read_cache(&path, &key(), &classes()).unwrap(), Cached::Miss);
        write_cache(&path, &key(), &edges()).unwrap();
        let Cached::Hit(read) = read_cache(&path, &key(), &classes()).unwrap() else {
            panic!("no hit");
        };
        assert_eq!(read, edges());
        for (read, stored) in read.iter().zip(edges()) {
            assert_eq!(read.farads.to_bits(), stored.farads.to_bits());
        }
        assert_eq!(key().stem(), "DFFHQNx2_ASAP7_75t_R_tt_25c_CLK");
        std::fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    #[test]
    fn cache_key_changes_with_every_input() {
        let path = scratch("capacitance", "key").join("entry.toml");
        write_cache(&path, &key(), &edges()).unwrap();
        let changes: [fn(&mut CacheKey); 11] = [
            |key| key.cell = "DFFHQNx2_ASAP7_75t_L".into(),
            |key| key.pin = "D".into(),
            |key| key.flavour = "L".into(),
            |key| key.corner = "FF".into(),
            |key| key.temperature = 90.0,
            |key| key.vdd = 0.77,
            |key| key.netlist_sha256 = "a2".into(),
            |key| key.card_sha256 = "b3".into(),
            |key| key.osdi_sha256 = "c4".into(),
            |key| key.deck_sha256 = "d5".into(),
            |key| key.ngspice = "ngspice-44".into(),
        ];
        assert_every_change_misses(&key(), &changes, |other| read_cache(&path, other, &classes()));
        std::fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    #[test]
    fn broken_cache_is_rejected() {
        let path = scratch("capacitance", "broken").join("entry.toml");
        write_cache(&path, &key(), &edges()).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let farads = format!("farads = {}", edges()[0].farads);
        let raised = format!("farads = {}", edges()[0].farads * 1.035);
        assert!(text.contains(&farads), "{text}");
        std::fs::write(&path, text.replace(&farads, &raised)).unwrap();
        assert_eq!(rejection(&path), "checksum does not match");
        std::fs::write(&path, &text[..text.len() / 2]).unwrap();
        assert_eq!(rejection(&path), "checksum does not match");
        std::fs::write(&path, &text[..30]).unwrap();
        assert_eq!(rejection(&path), format!("has no checksum line, line 1 is '{}'", &text[..30]));

        let body = text.split_once('\n').unwrap().1;
        for (broken, reason) in [
            (body.replace("rising", "rise"), "does not parse"),
            (body.replace("CLK1_D1_IQ0", "CLK1_D0_IQ0"), "holds edges of other states"),
            (body.replace("\"CLK0_D1_IQ0\"", "\"CLK0_D0_IQ0\""), "holds other class members"),
            (body.replace(", \"CLK0_D1_IQ0\"", ""), "holds other class members"),
            (body.replace(&farads, "farads = -1e-16"), "holds a capacitance"),
            (body.replace(&farads, "farads = inf"), "holds a capacitance"),
        ] {
            std::fs::write(&path, seal(&broken)).unwrap();
            let why = rejection(&path);
            assert!(why.starts_with(reason), "{why}");
        }
        std::fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    #[test]
    fn rejected_cache_is_set_aside_and_rerun() {
        let folder = scratch("capacitance", "aside");
        let mut other = key();
        other.deck_sha256 = "d5".into();

        // The largest edge raised by 3.5 % under the old checksum
        let farads = largest(&edges()).unwrap().farads;
        let stored = format!("farads = {farads}");
        let raised = format!("farads = {}", farads * 1.035);
        assert_set_aside_and_rerun(
            &folder,
            [&key(), &other],
            &edges(),
            (&stored, &raised),
            |path, key| read_cache(path, key, &classes()),
            |path, key, edges| write_cache(path, key, edges),
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }
}

