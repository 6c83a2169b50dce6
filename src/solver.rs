use crate::config::{CellSpec, Flavour, Polarity};
use crate::netlist::Subckt;
use crate::states::State;
use crate::switch_level::{self, Guess};
use crate::table::{DeviceTable, TerminalCurrents};
use anyhow::{bail, Context, Result};
use nalgebra::{DMatrix, DVector};
use std::collections::{BTreeMap, BTreeSet};

// LIMITS
const RESIDUAL_LIMIT: f64 = 1e-16; // A, every node
const STEP_LIMIT: f64 = 1e-6; // V, every node
const READBACK_SHARE: f64 = 0.1; // of VDD
const NODE_CAPACITANCE: f64 = 1e-15; // F, on floating nodes in the pseudo-transient only
const MAX_DELTA: f64 = 0.1; // V, largest move of a node in one Newton iteration
const STEP_GROWTH: f64 = 100.0; // after a transient step that needed no damping
const STEP_CUT: f64 = 4.0; // after a transient step that gave no finite move

/// Iteration and step limits of the settling.
#[derive(Clone, Copy, Debug)]
struct Limits {
    newton_iterations: usize, // at DC
    transient_steps: usize,
    first_step: f64,    // s
    last_step: f64,     // s, the transient ends on reaching it
    smallest_step: f64, // s
}

const LIMITS: Limits = Limits {
    newton_iterations: 200,
    transient_steps: 400,
    first_step: 1e-12,
    last_step: 1e-1,
    smallest_step: 1e-15,
};

/// Terminal currents of one device type, into drain, gate, source and bulk, with their
/// derivatives with respect to the drain, gate, source and bulk voltages.
pub trait DeviceModel: Sync {
    fn terminal_currents(&self, nfin: f64, vd: f64, vg: f64, vs: f64, vb: f64) -> TerminalCurrents;

    /// Why a bias lies beyond what the model holds, or None when it is inside.
    fn outside(&self, vd: f64, vg: f64, vs: f64, vb: f64) -> Option<String>;
}

impl DeviceModel for DeviceTable {
    fn terminal_currents(&self, nfin: f64, vd: f64, vg: f64, vs: f64, vb: f64) -> TerminalCurrents {
        DeviceTable::terminal_currents(self, nfin, vd, vg, vs, vb)
    }

    fn outside(&self, vd: f64, vg: f64, vs: f64, vb: f64) -> Option<String> {
        let sign = self.header.request.polarity.sign();
        self.outside_grid(sign * (vg - vs), sign * (vd - vs), sign * (vb - vs))
    }
}

/// The two device models of one flavour, corner and temperature, with the model names they serve.
pub struct Devices<'a> {
    pub nmos_model: String,
    pub nmos: &'a dyn DeviceModel,
    pub pmos_model: String,
    pub pmos: &'a dyn DeviceModel,
}

impl<'a> Devices<'a> {
    /// The nmos and pmos tables of one flavour, bound to its model names.
    pub fn of(flavour: Flavour, nmos: &'a DeviceTable, pmos: &'a DeviceTable) -> Devices<'a> {
        Devices {
            nmos_model: flavour.model(Polarity::N),
            nmos,
            pmos_model: flavour.model(Polarity::P),
            pmos,
        }
    }
}

pub struct SolveCase<'a> {
    pub subckt: &'a Subckt,
    pub ports: &'a BTreeMap<String, String>,
    pub spec: &'a CellSpec,
    pub state: &'a State,
    pub devices: &'a Devices<'a>,
    pub vdd: f64,
    /// Cell, flavour, corner and temperature, for messages.
    pub context: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct StateResult {
    pub state: State,
    /// Current delivered by the VDD source, A.
    pub supply_current: f64,
    /// Current delivered into each input pin by its source, A.
    pub input_currents: BTreeMap<String, f64>,
    /// Leakage power from all sources, W.
    pub power: f64,
    pub voltages: BTreeMap<String, f64>,
    pub newton_iterations: usize,
    pub transient_steps: usize,
}

// CIRCUIT
#[derive(Clone, Copy)]
enum Node {
    Fixed(usize),
    Free(usize),
}

struct Device<'a> {
    name: String,
    model: &'a dyn DeviceModel,
    n_type: bool,
    nfin: f64,
    terminals: [Node; 4], // drain, gate, source, bulk
}

struct Circuit<'a> {
    names: Vec<String>,      // free nodes
    fixed_names: Vec<String>,
    fixed: Vec<f64>,
    devices: Vec<Device<'a>>,
}

impl Circuit<'_> {
    fn voltage(&self, node: Node, free: &DVector<f64>) -> f64 {
        match node {
            Node::Fixed(i) => self.fixed[i],
            Node::Free(i) => free[i],
        }
    }

    /// Sum of the currents flowing from each free node into the devices, and its Jacobian.
    fn evaluate(&self, free: &DVector<f64>) -> (DVector<f64>, DMatrix<f64>) {
        let n = self.names.len();
        let mut residual = DVector::zeros(n);
        let mut jacobian = DMatrix::zeros(n, n);
        for device in &self.devices {
            let v = device.terminals.map(|t| self.voltage(t, free));
            let terminal = device.model.terminal_currents(device.nfin, v[0], v[1], v[2], v[3]);
            for (row, node) in device.terminals.iter().enumerate() {
                let Node::Free(i) = node else { continue };
                residual[*i] += terminal.currents[row];
                for (column, other) in device.terminals.iter().enumerate() {
                    if let Node::Free(k) = other {
                        jacobian[(*i, *k)] += terminal.conductances[row][column];
                    }
                }
            }
        }
        (residual, jacobian)
    }

    /// Current that flows from each fixed node into the devices, which its source delivers.
    fn fixed_currents(&self, free: &DVector<f64>) -> Vec<f64> {
        let mut totals = vec![0.0; self.fixed.len()];
        for device in &self.devices {
            let v = device.terminals.map(|t| self.voltage(t, free));
            let currents = device.model.terminal_currents(device.nfin, v[0], v[1], v[2], v[3]).currents;
            for (terminal, current) in device.terminals.iter().zip(currents) {
                if let Node::Fixed(i) = terminal {
                    totals[*i] += current;
                }
            }
        }
        totals
    }

    #[cfg(test)]
    fn fixed_current(&self, fixed: usize, free: &DVector<f64>) -> f64 {
        self.fixed_currents(free)[fixed]
    }
}

/// Builds the circuit with VDD, VSS and the given inputs held; they are fixed nodes 0, 1, 2 and on.
fn build<'a>(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    inputs: &[(String, f64)],
    devices: &Devices<'a>,
    vdd: f64,
    context: &str,
) -> Result<(Circuit<'a>, BTreeMap<String, usize>)> {
    let port = |pin: &str| subckt.bound_port(ports, pin);
    let mut fixed_names = vec![port("VDD")?.clone(), port("VSS")?.clone()];
    let mut fixed = vec![vdd, 0.0];
    for (pin, voltage) in inputs {
        fixed_names.push(port(pin)?.clone());
        fixed.push(*voltage);
    }

    let mut free_index = BTreeMap::new();
    let mut names = Vec::new();
    // Node names are compared ignoring case, as ngspice does
    let mut node = |name: &str| -> Node {
        if let Some(i) = fixed_names.iter().position(|f| f.eq_ignore_ascii_case(name)) {
            return Node::Fixed(i);
        }
        let next = names.len();
        let i = *free_index.entry(name.to_ascii_lowercase()).or_insert_with(|| {
            names.push(name.to_string());
            next
        });
        Node::Free(i)
    };

    let mut placed = Vec::new();
    for mosfet in subckt.mosfets() {
        let (model, n_type): (&dyn DeviceModel, bool) = if mosfet.model.eq_ignore_ascii_case(&devices.nmos_model) {
            (devices.nmos, true)
        } else if mosfet.model.eq_ignore_ascii_case(&devices.pmos_model) {
            (devices.pmos, false)
        } else {
            bail!(
                "{context}: device {} uses model {}, and the tables serve {} and {}",
                mosfet.name,
                mosfet.model,
                devices.nmos_model,
                devices.pmos_model
            );
        };
        if (mosfet.length - 20e-9).abs() > 1e-12 {
            bail!(
                "{context}: device {} has l = {} m, and the tables hold l = 20n only",
                mosfet.name,
                mosfet.length
            );
        }
        let terminals = [
            node(&mosfet.drain),
            node(&mosfet.gate),
            node(&mosfet.source),
            node(&mosfet.bulk),
        ];
        placed.push(Device {
            name: mosfet.name.clone(),
            model,
            n_type,
            nfin: mosfet.nfin as f64,
            terminals,
        });
    }
    Ok((
        Circuit {
            names,
            fixed_names,
            fixed,
            devices: placed,
        },
        free_index,
    ))
}

// NEWTON
/// Largest magnitude, or NaN when any entry is NaN (f64::max would drop it).
fn max_abs(v: &DVector<f64>) -> f64 {
    v.iter().fold(0.0, |m: f64, x| if x.is_nan() || m.is_nan() { f64::NAN } else { m.max(x.abs()) })
}

/// Moves the floating nodes to the levels they leak to. Floating nodes joined by a channel
/// form a cluster. When every device with a channel terminal in a cluster has n-type, the
/// cluster starts at the lowest voltage beyond its channels, and when every one has p-type,
/// at the highest. A cluster with both types keeps its start.
///
/// An off n-type device whose source rises is cut off harder, so such a node settles within a
/// few thermal voltages of its lowest neighbour. The level last written can be the other rail,
/// and the pseudo-transient would then cross it in damped steps of MAX_DELTA.
fn leak_start(circuit: &Circuit, free: &mut DVector<f64>, floating: &[bool]) {
    let count = free.len();
    let floating_node = |node: Node| match node {
        Node::Free(i) if floating[i] => Some(i),
        _ => None,
    };

    // CLUSTERS
    let mut parent: Vec<usize> = (0..count).collect();
    fn root(parent: &mut [usize], mut node: usize) -> usize {
        while parent[node] != node {
            parent[node] = parent[parent[node]];
            node = parent[node];
        }
        node
    }
    for device in &circuit.devices {
        let [drain, _, source, _] = device.terminals;
        if let (Some(d), Some(s)) = (floating_node(drain), floating_node(source)) {
            let (d, s) = (root(&mut parent, d), root(&mut parent, s));
            parent[d] = s;
        }
    }

    // LEVELS BEYOND THE CHANNELS
    let mut n_type = vec![false; count];
    let mut p_type = vec![false; count];
    let mut lowest = vec![f64::INFINITY; count];
    let mut highest = vec![f64::NEG_INFINITY; count];
    for device in &circuit.devices {
        let [drain, _, source, _] = device.terminals;
        for (inside, beyond) in [(drain, source), (source, drain)] {
            let Some(node) = floating_node(inside) else { continue };
            let cluster = root(&mut parent, node);
            if device.n_type {
                n_type[cluster] = true;
            } else {
                p_type[cluster] = true;
            }
            if floating_node(beyond).is_none() {
                let voltage = circuit.voltage(beyond, free);
                lowest[cluster] = lowest[cluster].min(voltage);
                highest[cluster] = highest[cluster].max(voltage);
            }
        }
    }

    for node in (0..count).filter(|&i| floating[i]) {
        let cluster = root(&mut parent, node);
        match (n_type[cluster], p_type[cluster]) {
            (true, false) if lowest[cluster].is_finite() => free[node] = lowest[cluster],
            (false, true) if highest[cluster].is_finite() => free[node] = highest[cluster],
            _ => {}
        }
    }
}

/// Damped Newton at DC. Returns the iterations used, or None when the limit is reached first
/// or a step is not a number.
fn newton(circuit: &Circuit, free: &mut DVector<f64>, limit: usize) -> Option<usize> {
    for iteration in 1..=limit {
        let (residual, jacobian) = circuit.evaluate(free);
        let delta = jacobian.lu().solve(&(-&residual))?;
        let largest = max_abs(&delta);
        let worst = max_abs(&residual);
        if !(largest.is_finite() && worst.is_finite()) {
            return None;
        }
        *free += delta * damping(largest);
        if worst < RESIDUAL_LIMIT && largest < STEP_LIMIT {
            return Some(iteration);
        }
    }
    None
}

/// Share of a Newton step that is taken, so that no node moves more than MAX_DELTA.
fn damping(largest: f64) -> f64 {
    if largest > MAX_DELTA {
        MAX_DELTA / largest
    } else {
        1.0
    }
}

/// Newton iterations and transient steps used to settle.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Settled {
    newton_iterations: usize, // transient and DC together
    transient_steps: usize,
}

/// Settles the free nodes from a start: a pseudo-transient when any node floats, then Newton at DC.
fn settle(
    circuit: &Circuit,
    free: &mut DVector<f64>,
    floating: &[bool],
    limits: &Limits,
    context: &str,
) -> Result<Settled> {
    // PSEUDO-TRANSIENT
    // Floating stack nodes have time constants of microseconds. Each step is a single Newton
    // iteration of implicit Euler with a capacitor on each of them. The step grows a
    // hundredfold when no node had to be damped and keeps its length otherwise, because a
    // damped move means that the nodes are still far from their DC values.
    let capacitors = DVector::from_fn(free.len(), |i, _| {
        if floating[i] {
            NODE_CAPACITANCE
        } else {
            0.0
        }
    });
    let mut step = if floating.contains(&true) {
        limits.first_step
    } else {
        limits.last_step
    };
    let mut steps = 0;
    while step < limits.last_step {
        steps += 1;
        if steps > limits.transient_steps {
            bail!(
                "{context}: the pseudo-transient took more than {} steps",
                limits.transient_steps
            );
        }
        let (residual, mut jacobian) = circuit.evaluate(free);
        for i in 0..free.len() {
            jacobian[(i, i)] += capacitors[i] / step;
        }
        let delta = jacobian.lu().solve(&(-&residual));
        let largest = delta.as_ref().map_or(f64::NAN, max_abs);
        match delta {
            Some(delta) if largest.is_finite() && max_abs(&residual).is_finite() => {
                *free += delta * damping(largest);
                if largest <= MAX_DELTA {
                    step *= STEP_GROWTH;
                }
            }
            _ => {
                step /= STEP_CUT;
                if step < limits.smallest_step {
                    bail!(
                        "{context}: the pseudo-transient step fell below {:e} s",
                        limits.smallest_step
                    );
                }
            }
        }
    }

    // DC
    let used = newton(circuit, free, limits.newton_iterations).with_context(|| {
        format!(
            "{context}: Newton did not reach a residual below {RESIDUAL_LIMIT:e} A and a step below \
             {STEP_LIMIT:e} V in {} iterations",
            limits.newton_iterations
        )
    })?;
    Ok(Settled {
        newton_iterations: steps + used,
        transient_steps: steps,
    })
}

/// A settled DC operating point.
#[derive(Clone, Debug, PartialEq)]
pub struct DcPoint {
    /// Every node of the netlist, held ones too.
    pub voltages: BTreeMap<String, f64>,
    /// Current delivered by the VDD source, A.
    pub supply_current: f64,
    /// Current delivered into each held input by its source, A, in the order given.
    pub input_currents: Vec<(String, f64)>,
    pub newton_iterations: usize,
    pub transient_steps: usize,
}

/// Settles a netlist at DC with VDD, VSS and the given inputs held, from start voltages
/// (a node without one starts at vdd/2). The floating nodes start at the level they leak to
/// and get the pseudo-transient. Any bias beyond the device tables fails.
#[allow(clippy::too_many_arguments)]
pub fn solve_dc(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    inputs: &[(String, f64)],
    devices: &Devices,
    vdd: f64,
    start: &BTreeMap<String, f64>,
    floating: &BTreeSet<String>,
    context: &str,
) -> Result<DcPoint> {
    let (circuit, index) = build(subckt, ports, inputs, devices, vdd, context)?;
    // by lower-case name, the first in order where names differ in case only
    let mut starts: BTreeMap<String, f64> = BTreeMap::new();
    for (name, voltage) in start {
        starts.entry(name.to_ascii_lowercase()).or_insert(*voltage);
    }
    let floating: BTreeSet<String> = floating.iter().map(|name| name.to_ascii_lowercase()).collect();
    let mut free = DVector::from_fn(circuit.names.len(), |i, _| {
        starts
            .get(&circuit.names[i].to_ascii_lowercase())
            .copied()
            .unwrap_or(vdd / 2.0)
    });
    let floats: Vec<bool> = circuit
        .names
        .iter()
        .map(|name| floating.contains(&name.to_ascii_lowercase()))
        .collect();
    leak_start(&circuit, &mut free, &floats);
    let settled = settle(&circuit, &mut free, &floats, &LIMITS, context)?;

    // Tables clamp at their edges, so a settled bias beyond them would be a silent extrapolation
    for device in &circuit.devices {
        let v = device.terminals.map(|t| circuit.voltage(t, &free));
        if let Some(reason) = device.model.outside(v[0], v[1], v[2], v[3]) {
            bail!("{context}: device {} settled beyond its table: {reason}", device.name);
        }
    }

    let mut voltages = BTreeMap::new();
    for i in index.values() {
        voltages.insert(circuit.names[*i].clone(), free[*i]);
    }
    for (name, value) in circuit.fixed_names.iter().zip(&circuit.fixed) {
        voltages.insert(name.clone(), *value);
    }
    let currents = circuit.fixed_currents(&free);
    let input_currents = inputs
        .iter()
        .enumerate()
        .map(|(k, (pin, _))| (pin.clone(), currents[k + 2]))
        .collect();
    Ok(DcPoint {
        voltages,
        supply_current: currents[0],
        input_currents,
        newton_iterations: settled.newton_iterations,
        transient_steps: settled.transient_steps,
    })
}

/// Every output pin and storage node must lie within 10% of VDD of the rail its level needs.
fn read_back(
    voltages: &BTreeMap<String, f64>,
    expected: &BTreeMap<String, bool>,
    ports: &BTreeMap<String, String>,
    vdd: f64,
    context: &str,
) -> Result<()> {
    for (name, level) in expected {
        let node = ports.get(name).unwrap_or(name);
        let voltage = voltages
            .iter()
            .find(|(n, _)| n.eq_ignore_ascii_case(node))
            .map(|(_, v)| *v)
            .with_context(|| format!("{context}: node {node} is not in the netlist"))?;
        let target = if *level { vdd } else { 0.0 };
        let near = (voltage - target).abs() <= READBACK_SHARE * vdd;
        if !near {
            bail!("{context}: node {node} settled at {voltage:.4} V, and the state needs {target} V");
        }
    }
    Ok(())
}

pub fn solve(case: &SolveCase) -> Result<StateResult> {
    let guess = switch_level::initial_guess(case.subckt, case.ports, case.spec, case.state, case.vdd)
        .with_context(|| format!("{}, state {}", case.context, case.state.label()))?;
    solve_from(case, &guess)
}

/// As `solve`, from a given switch-level start.
pub fn solve_from(case: &SolveCase, guess: &Guess) -> Result<StateResult> {
    let context = format!("{}, state {}", case.context, case.state.label());
    let inputs: Vec<(String, f64)> = case
        .state
        .inputs
        .iter()
        .map(|(pin, value)| (pin.clone(), if *value { case.vdd } else { 0.0 }))
        .collect();
    let point = solve_dc(
        case.subckt,
        case.ports,
        &inputs,
        case.devices,
        case.vdd,
        &guess.voltages,
        &guess.floating,
        &context,
    )?;

    // READ BACK
    read_back(&point.voltages, &guess.expected, case.ports, case.vdd, &context)?;

    // POWER FROM ALL SOURCES
    let mut power = case.vdd * point.supply_current;
    for ((_, voltage), (_, current)) in inputs.iter().zip(&point.input_currents) {
        power += voltage * current;
    }

    Ok(StateResult {
        state: case.state.clone(),
        supply_current: point.supply_current,
        input_currents: point.input_currents.into_iter().collect(),
        power,
        voltages: point.voltages,
        newton_iterations: point.newton_iterations,
        transient_steps: point.transient_steps,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{Element, Mosfet};
    use std::path::PathBuf;

    const VT: f64 = 0.025851; // kT/q at 27 degC
    const SLOPE: f64 = 2.0;
    const I0: f64 = 1e-11;

    /// Subthreshold n-type with no gate or bulk current, for sums that can be done on paper.
    struct Exponential;

    impl DeviceModel for Exponential {
        fn terminal_currents(&self, nfin: f64, vd: f64, vg: f64, vs: f64, _vb: f64) -> TerminalCurrents {
            let channel = nfin * I0 * ((vg - vs) / (SLOPE * VT)).exp();
            let id = channel * (1.0 - (-(vd - vs) / VT).exp());
            let by_drain = channel * (-(vd - vs) / VT).exp() / VT;
            let by_gate = id / (SLOPE * VT);
            let drain_row = [by_drain, by_gate, -(by_drain + by_gate), 0.0];
            TerminalCurrents {
                currents: [id, 0.0, -id, 0.0],
                conductances: [drain_row, [0.0; 4], drain_row.map(|g| -g), [0.0; 4]],
            }
        }

        fn outside(&self, _vd: f64, _vg: f64, _vs: f64, _vb: f64) -> Option<String> {
            None
        }
    }

    fn mosfet(name: &str, d: &str, g: &str, s: &str) -> Element {
        Element::Mosfet(Mosfet {
            name: name.into(),
            drain: d.into(),
            gate: g.into(),
            source: s.into(),
            bulk: "VSS".into(),
            model: "nmos_rvt".into(),
            nfin: 1,
            length: 20e-9,
            line: 0,
        })
    }

    fn subckt_of(elements: Vec<Element>) -> (Subckt, BTreeMap<String, String>) {
        let subckt = Subckt {
            name: "STACK".into(),
            ports: vec!["A".into(), "VDD".into(), "VSS".into()],
            elements,
            file: PathBuf::from("test"),
            line: 1,
        };
        let ports: BTreeMap<String, String> =
            ["A", "VDD", "VSS"].iter().map(|p| (p.to_string(), p.to_string())).collect();
        (subckt, ports)
    }

    fn circuit_of<'a>(elements: Vec<Element>, a: f64, devices: &Devices<'a>) -> (Circuit<'a>, BTreeMap<String, usize>) {
        let (subckt, ports) = subckt_of(elements);
        build(&subckt, &ports, &[("A".into(), a)], devices, 0.7, "test").unwrap()
    }

    fn stack() -> Vec<Element> {
        vec![mosfet("M1", "VDD", "A", "x"), mosfet("M2", "x", "A", "VSS")]
    }

    static MODEL: Exponential = Exponential;

    fn devices() -> Devices<'static> {
        Devices {
            nmos_model: "nmos_rvt".into(),
            nmos: &MODEL,
            pmos_model: "pmos_rvt".into(),
            pmos: &MODEL,
        }
    }

    fn bisect(f: impl Fn(f64) -> f64, mut low: f64, mut high: f64) -> f64 {
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if (f(low) > 0.0) == (f(middle) > 0.0) {
                low = middle;
            } else {
                high = middle;
            }
        }
        0.5 * (low + high)
    }

    #[test]
    fn off_stack_against_scalar_root() {
        let devices = devices();
        let (circuit, index) = circuit_of(
            vec![mosfet("M1", "VDD", "A", "x"), mosfet("M2", "x", "A", "VSS")],
            0.0,
            &devices,
        );
        let mut free = DVector::from_element(1, 0.35);
        settle(&circuit, &mut free, &[true], &LIMITS, "stack").unwrap();
        let top = |x: f64| I0 * (-x / (SLOPE * VT)).exp() * (1.0 - (-(0.7 - x) / VT).exp());
        let bottom = |x: f64| I0 * (1.0 - (-x / VT).exp());
        let x = bisect(|x| top(x) - bottom(x), 0.0, 0.7);
        let solved = free[index["x"]];
        assert!((solved - x).abs() < 1e-9, "x = {solved}, scalar root {x}");
        let supply = circuit.fixed_current(0, &free);
        assert!((supply / bottom(x) - 1.0).abs() < 1e-6, "I(VDD) = {supply}, expected {}", bottom(x));
        assert!(supply > 0.2 * I0 && supply < I0);
    }

    #[test]
    fn rail_node_held_by_on_device() {
        let devices = devices();
        let (circuit, index) = circuit_of(
            vec![mosfet("M1", "VDD", "VSS", "out"), mosfet("M2", "out", "A", "VSS")],
            0.7,
            &devices,
        );
        let mut free = DVector::from_element(1, 0.0);
        settle(&circuit, &mut free, &[false], &LIMITS, "inverter").unwrap();
        let off = |x: f64| I0 * (-x / (SLOPE * VT)).exp() * (1.0 - (-(0.7 - x) / VT).exp());
        let on = |x: f64| I0 * (0.7 / (SLOPE * VT)).exp() * (1.0 - (-x / VT).exp());
        let x = bisect(|x| off(x) - on(x), 0.0, 0.1);
        let solved = free[index["out"]];
        assert!(solved > 0.0 && (solved - x).abs() < 1e-12, "out = {solved}, scalar root {x}");
    }

    /// A model whose currents are not numbers, so no Newton step can be taken.
    struct Broken;

    impl DeviceModel for Broken {
        fn terminal_currents(&self, _nfin: f64, _vd: f64, _vg: f64, _vs: f64, _vb: f64) -> TerminalCurrents {
            TerminalCurrents {
                currents: [f64::NAN; 4],
                conductances: [[f64::NAN; 4]; 4],
            }
        }

        fn outside(&self, _vd: f64, _vg: f64, _vs: f64, _vb: f64) -> Option<String> {
            None
        }
    }

    static BROKEN: Broken = Broken;

    #[test]
    fn no_convergence_names_the_case() {
        let devices = Devices {
            nmos_model: "nmos_rvt".into(),
            nmos: &BROKEN,
            pmos_model: "pmos_rvt".into(),
            pmos: &BROKEN,
        };
        let (circuit, _) = circuit_of(vec![mosfet("M1", "VDD", "A", "x"), mosfet("M2", "x", "A", "VSS")], 0.0, &devices);
        let mut free = DVector::from_element(1, 0.35);
        let error = settle(&circuit, &mut free, &[true], &LIMITS, "STACK (R, TT, 25 degC), state A0").unwrap_err();
        assert!(error.to_string().contains("STACK (R, TT, 25 degC), state A0"), "{error}");
        assert!(error.to_string().contains("step fell below 1e-15 s"), "{error}");
    }

    #[test]
    fn read_back_limit() {
        let ports: BTreeMap<String, String> = [("QN".to_string(), "QN".to_string())].into();
        let expected: BTreeMap<String, bool> = [("QN".to_string(), true), ("net32".to_string(), false)].into();
        let voltages = |qn: f64, net32: f64| -> BTreeMap<String, f64> {
            [("QN".to_string(), qn), ("net32".to_string(), net32)].into()
        };
        let check = |qn, net32| read_back(&voltages(qn, net32), &expected, &ports, 0.7, "DFF state 1");
        assert!(check(0.6301, 0.0699).is_ok());
        let error = check(0.6299, 0.0).unwrap_err().to_string();
        assert!(error.contains("DFF state 1") && error.contains("QN"), "{error}");
        let error = check(0.7, 0.0701).unwrap_err().to_string();
        assert!(error.contains("net32"), "{error}");
        assert!(check(0.7, f64::NAN).is_err());
        let missing: BTreeMap<String, f64> = [("QN".to_string(), 0.7)].into();
        assert!(read_back(&missing, &expected, &ports, 0.7, "DFF").is_err());
    }

    #[test]
    fn unknown_model_fails() {
        let devices = devices();
        let mut element = mosfet("M1", "VDD", "A", "VSS");
        if let Element::Mosfet(m) = &mut element {
            m.model = "nmos_hvt".into();
        }
        let subckt = Subckt {
            name: "ONE".into(),
            ports: vec!["A".into(), "VDD".into(), "VSS".into()],
            elements: vec![element],
            file: PathBuf::from("test"),
            line: 1,
        };
        let ports: BTreeMap<String, String> =
            ["A", "VDD", "VSS"].iter().map(|p| (p.to_string(), p.to_string())).collect();
        let error = build(&subckt, &ports, &[("A".into(), 0.0)], &devices, 0.7, "ONE at TT")
            .err()
            .unwrap();
        assert!(error.to_string().contains("nmos_hvt"));
    }

    // FLOATING START
    fn of_model(mut element: Element, model: &str) -> Element {
        if let Element::Mosfet(m) = &mut element {
            m.model = model.into();
        }
        element
    }

    /// Start voltages of the free nodes after leak_start, by name.
    fn leak_started(elements: Vec<Element>, a: f64, start: &[(&str, f64, bool)]) -> BTreeMap<String, f64> {
        let devices = devices();
        let (circuit, index) = circuit_of(elements, a, &devices);
        let mut free = DVector::zeros(circuit.names.len());
        let mut floating = vec![false; circuit.names.len()];
        for (name, voltage, floats) in start {
            free[index[*name]] = *voltage;
            floating[index[*name]] = *floats;
        }
        leak_start(&circuit, &mut free, &floating);
        index.iter().map(|(name, i)| (name.clone(), free[*i])).collect()
    }

    #[test]
    fn floating_n_stack_starts_at_lowest_neighbour() {
        // x between VDD and A = 0.2 V, in both device orders and both channel orientations
        let orders = [
            vec![mosfet("M1", "VDD", "VSS", "x"), mosfet("M2", "x", "VSS", "A")],
            vec![mosfet("M2", "A", "VSS", "x"), mosfet("M1", "x", "VSS", "VDD")],
        ];
        for elements in orders {
            let started = leak_started(elements, 0.2, &[("x", 0.7, true)]);
            assert_eq!(started["x"], 0.2);
        }
    }

    #[test]
    fn floating_p_stack_starts_at_highest_neighbour() {
        let pmos = |name, d, s| of_model(mosfet(name, d, "VDD", s), "pmos_rvt");
        let orders = [
            vec![pmos("M1", "VSS", "x"), pmos("M2", "x", "A")],
            vec![pmos("M2", "A", "x"), pmos("M1", "x", "VSS")],
        ];
        for elements in orders {
            let started = leak_started(elements, 0.5, &[("x", 0.0, true)]);
            assert_eq!(started["x"], 0.5);
        }
    }

    #[test]
    fn mixed_or_driven_node_keeps_its_start() {
        let mixed = vec![
            mosfet("M1", "VDD", "VSS", "x"),
            of_model(mosfet("M2", "x", "VDD", "VSS"), "pmos_rvt"),
        ];
        assert_eq!(leak_started(mixed, 0.0, &[("x", 0.35, true)])["x"], 0.35);
        let driven = leak_started(stack(), 0.0, &[("x", 0.7, false)]);
        assert_eq!(driven["x"], 0.7);
    }

    #[test]
    fn floating_cluster_starts_together() {
        // x and y joined by an on device, cut off from VDD and VSS
        let elements = vec![
            mosfet("M1", "VDD", "VSS", "x"),
            mosfet("M2", "x", "VDD", "y"),
            mosfet("M3", "y", "VSS", "VSS"),
        ];
        let started = leak_started(elements, 0.0, &[("x", 0.7, true), ("y", 0.0, true)]);
        assert_eq!((started["x"], started["y"]), (0.0, 0.0));
    }

    #[test]
    fn floating_node_written_high_settles_without_damping() {
        // The stack node was last written high, and its DC level is near VSS. From there the
        // pseudo-transient needs damped steps; from the leak level it needs none.
        let (subckt, ports) = subckt_of(stack());
        let devices = devices();
        let start: BTreeMap<String, f64> = [("x".to_string(), 0.7)].into();
        let floating: BTreeSet<String> = ["x".to_string()].into();
        let point = solve_dc(&subckt, &ports, &[("A".into(), 0.0)], &devices, 0.7, &start, &floating, "STACK")
            .unwrap();
        let undamped = (LIMITS.last_step / LIMITS.first_step).log(STEP_GROWTH).ceil() as usize;
        assert_eq!(point.transient_steps, undamped);
    }

    // LIMITS
    /// Settles the off stack from the middle with the given limits.
    fn settle_stack(limits: &Limits, model: &dyn DeviceModel, floating: bool) -> Result<Settled> {
        let devices = Devices {
            nmos_model: "nmos_rvt".into(),
            nmos: model,
            pmos_model: "pmos_rvt".into(),
            pmos: model,
        };
        let (circuit, _) = circuit_of(stack(), 0.0, &devices);
        let mut free = DVector::from_element(1, 0.35);
        settle(&circuit, &mut free, &[floating], limits, "STACK")
    }

    #[test]
    fn transient_step_limit() {
        let used = settle_stack(&LIMITS, &MODEL, true).unwrap().transient_steps;
        assert!(used > 1);
        let exact = Limits {
            transient_steps: used,
            ..LIMITS
        };
        assert_eq!(settle_stack(&exact, &MODEL, true).unwrap().transient_steps, used);
        let short = Limits {
            transient_steps: used - 1,
            ..LIMITS
        };
        let error = settle_stack(&short, &MODEL, true).unwrap_err().to_string();
        assert!(error.contains(&format!("more than {} steps", used - 1)), "{error}");
    }

    #[test]
    fn dc_newton_iteration_limit() {
        let used = settle_stack(&LIMITS, &MODEL, false).unwrap();
        assert_eq!(used.transient_steps, 0);
        assert!(used.newton_iterations > 1);
        let exact = Limits {
            newton_iterations: used.newton_iterations,
            ..LIMITS
        };
        assert_eq!(settle_stack(&exact, &MODEL, false).unwrap(), used);
        let short = Limits {
            newton_iterations: used.newton_iterations - 1,
            ..LIMITS
        };
        let error = format!("{:#}", settle_stack(&short, &MODEL, false).unwrap_err());
        assert!(error.contains(&format!("in {} iterations", used.newton_iterations - 1)), "{error}");
    }

    /// The exponential device, with currents that are not numbers for its first calls.
    struct Faltering {
        failures: std::sync::atomic::AtomicUsize,
    }

    impl DeviceModel for Faltering {
        fn terminal_currents(&self, nfin: f64, vd: f64, vg: f64, vs: f64, vb: f64) -> TerminalCurrents {
            use std::sync::atomic::Ordering;
            let failing = self
                .failures
                .fetch_update(Ordering::Relaxed, Ordering::Relaxed, |left| left.checked_sub(1))
                .is_ok();
            if failing {
                BROKEN.terminal_currents(nfin, vd, vg, vs, vb)
            } else {
                MODEL.terminal_currents(nfin, vd, vg, vs, vb)
            }
        }

        fn outside(&self, _vd: f64, _vg: f64, _vs: f64, _vb: f64) -> Option<String> {
            None
        }
    }

    #[test]
    fn smallest_transient_step_limit() {
        // Two devices, so each failed step takes two calls; three failed steps cut the first
        // step by 4^3.
        let reached = LIMITS.first_step / STEP_CUT.powi(3);
        let faltering = || Faltering {
            failures: 6.into(),
        };
        let exact = Limits {
            smallest_step: reached,
            ..LIMITS
        };
        let settled = settle_stack(&exact, &faltering(), true).unwrap();
        let clean = settle_stack(&LIMITS, &MODEL, true).unwrap();
        assert!(settled.transient_steps > clean.transient_steps + 3);
        let short = Limits {
            smallest_step: reached * 1.000001,
            ..LIMITS
        };
        let error = settle_stack(&short, &faltering(), true).unwrap_err().to_string();
        assert!(error.contains("step fell below"), "{error}");
    }

    /// The exponential device, holding gate-source voltages up to a bound only.
    struct Bounded {
        vgs_high: f64,
    }

    impl DeviceModel for Bounded {
        fn terminal_currents(&self, nfin: f64, vd: f64, vg: f64, vs: f64, vb: f64) -> TerminalCurrents {
            MODEL.terminal_currents(nfin, vd, vg, vs, vb)
        }

        fn outside(&self, _vd: f64, vg: f64, vs: f64, _vb: f64) -> Option<String> {
            let vgs = vg - vs;
            (vgs > self.vgs_high).then(|| format!("vgs = {vgs} V is above {} V", self.vgs_high))
        }
    }

    #[test]
    fn settled_beyond_the_model_fails() {
        // A high: vgs of M2 is 0.7 V, that of M1 is lower by the voltage of x
        let (subckt, ports) = subckt_of(stack());
        let solve = |vgs_high: f64| {
            let model = Bounded { vgs_high };
            let devices = Devices {
                nmos_model: "nmos_rvt".into(),
                nmos: &model,
                pmos_model: "pmos_rvt".into(),
                pmos: &model,
            };
            solve_dc(
                &subckt,
                &ports,
                &[("A".into(), 0.7)],
                &devices,
                0.7,
                &BTreeMap::new(),
                &BTreeSet::new(),
                "STACK at A1",
            )
        };
        assert!(solve(0.7).is_ok());
        let error = solve(0.7 - 1e-9).unwrap_err().to_string();
        assert!(
            error.contains("STACK at A1") && error.contains("device M2 settled beyond its table: vgs = 0.7 V"),
            "{error}"
        );
    }
}
