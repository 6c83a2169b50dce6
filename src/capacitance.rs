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
use crate::switch_level::{edge_levels, NodeLevel};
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
}

impl CapacitancePlan {
    // vectors one period each, the settling time, the pin's edge, then one period
    fn timeline(&self) -> Vec<SegmentTimes> {
        let mut start = 0.0;
        let mut times = Vec::new();
        for segment in &self.segments {
            let edge = start + segment.sequence.len() as f64 * VECTOR_PERIOD + self.settle;
            times.push(SegmentTimes { start, edge });
            start = edge + RAMP + VECTOR_PERIOD;
        }
        times
    }

    fn stop(&self) -> f64 {
        self.timeline()
            .last()
            .map_or(0.0, |last| last.edge + RAMP + VECTOR_PERIOD)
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
        lines.push(format!(
            "meas tran charge{s} integ pin from={} to={}",
            seconds(times.edge),
            seconds(times.edge + CHARGE_WINDOW)
        ));
        for (n, pin) in plan.outputs.iter().enumerate() {
            ensure!(
                segment.outputs.contains_key(pin),
                "state {} gives no level for output {pin}",
                segment.state
            );
            lines.push(format!(
                "meas tran level{s}_{n} find probe{n} at={}",
                seconds(times.edge)
            ));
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
        for (n, pin) in plan.outputs.iter().enumerate() {
            let level = measure(&values, &format!("level{s}_{n}"))?;
            let high = *segment.outputs.get(pin).with_context(|| {
                format!("state {} gives no level for output {pin}", segment.state)
            })?;
            check_level(pin, high, level, plan.vdd)
                .with_context(|| format!("before the edge in state {}", segment.state))?;
        }
        let charge = measure(&values, &format!("charge{s}"))?;
        let rising = !plan.pin_before_edge(segment)?;
        let swing = if rising { plan.vdd } else { -plan.vdd };
        let farads = charge / swing;
        ensure!(
            farads > 0.0,
            "the {} edge in state {} moved a charge of {charge:e} C against its swing",
            if rising { "rising" } else { "falling" },
            segment.state
        );
        edges.push(EdgeCapacitance {
            state: segment.state.clone(),
            members: segment.members.clone(),
            rising,
            farads,
        });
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
    let classes = case_classes(case)?;
    let plan = capacitance_plan(case, &classes)?;
    let deck = capacitance_deck(&plan)?;
    let key = cache_key(case, &plan, &deck)?;
    let members: Vec<Vec<String>> = plan.segments.iter().map(|segment| segment.members.clone()).collect();
    let edges = through_run_cache(
        &build.join("capacitance"),
        &key.stem(),
        |path| read_cache(path, &key, &members),
        |run_folder| simulate_capacitance(&plan, run_folder),
        |path, edges| write_cache(path, &key, edges),
    )?;

    // Every member of a class is written with the capacitance measured on its first state.
    Ok(largest(&edges)?.farads)
}

// EDGE CLASSES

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
    let channel = gated_channel(subckt, ports, spec, pin)?;

    type Key = (bool, Vec<Option<NodeLevel>>);
    let mut keyed: Vec<(Key, Vec<State>)> = Vec::new();
    for state in enumerate(spec)? {
        let levels = edge_levels(subckt, ports, spec, &state, pin)?;
        let high = state
            .inputs
            .iter()
            .find(|(name, _)| name == pin)
            .map(|(_, high)| *high)
            .with_context(|| format!("state {} gives no level for pin {pin}", state.label()))?;
        let mut around = Vec::new();
        for node in &channel {
            around.push(levels.before[node]);
            around.push(levels.after[node]);
        }
        let known = around.iter().all(Option::is_some);
        let key = (high, around);
        match keyed.iter_mut().find(|(other, _)| known && other == &key) {
            Some((_, members)) => members.push(state),
            None => keyed.push((key, vec![state])),
        }
    }
    Ok(keyed.into_iter().map(|(_, members)| members).collect())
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

/// The classes of the case's pin on the .cdl.
pub fn case_classes(case: &CapacitanceCase) -> Result<Vec<Vec<State>>> {
    let subckt = case.schematic.get(case.cell)?;
    let ports = subckt.bind_pins(&pins(case))?;
    edge_classes(subckt, &ports, case.spec, case.pin)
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

/// The deck of one pin, one segment for each class.
pub fn capacitance_plan(case: &CapacitanceCase, classes: &[Vec<State>]) -> Result<CapacitancePlan> {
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
        segments: segments(case.spec, classes)?,
        settle: SETTLE,
    })
}

/// One segment for each class, written to its first state.
pub fn segments(spec: &CellSpec, classes: &[Vec<State>]) -> Result<Vec<Segment>> {
    ensure!(!classes.is_empty(), "no class of states to measure in");
    let mut segments = Vec::new();
    for class in classes {
        let state = class.first().context("a class of states is empty")?;
        let levels = expected_levels(spec, state)?;
        let mut needed = BTreeMap::new();
        for pin in spec.outputs() {
            let level = levels
                .get(&pin.name)
                .with_context(|| format!("no level for output {} in state {}", pin.name, state.label()))?;
            needed.insert(pin.name.clone(), *level);
        }
        segments.push(Segment {
            state: state.label(),
            members: class.iter().map(State::label).collect(),
            sequence: write_sequence(spec, state)?,
            outputs: needed,
        });
    }
    Ok(segments)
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
    use crate::states::tests::{dff, dff_netlist, dff_ports, state};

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

