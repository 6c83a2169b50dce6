use crate::config::CellSpec;
use crate::netlist::Subckt;
use anyhow::Result;
use std::collections::{BTreeMap, BTreeSet};

/// A static state: a value on every input pin, in cells.toml order, and the stored value IQ.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct State {
    pub inputs: Vec<(String, bool)>,
    pub iq: bool,
}

impl State {
    /// Short label for messages and file names, as CLK1_D0_IQ1.
    pub fn label(&self) -> String {
        unimplemented!()
    }

    /// Liberty when: inputs in cells.toml order, then the stored state negated (!IQ for 0, !IQN for 1).
    pub fn when(&self) -> String {
        unimplemented!()
    }

    /// Pin values with IQ and IQN, for evaluating expressions.
    pub fn values(&self) -> BTreeMap<String, bool> {
        unimplemented!()
    }
}

/// Every state of a cell, in a fixed order.
pub fn enumerate(spec: &CellSpec) -> Result<Vec<State>> {
    unimplemented!("{}", spec.name)
}

/// The input vectors that write a state into the cell, ending on the state's own inputs.
pub fn write_sequence(spec: &CellSpec, state: &State) -> Result<Vec<BTreeMap<String, bool>>> {
    unimplemented!("{} {:?}", spec.name, state)
}

/// Level each output pin and storage node must hold in a state (true for VDD).
pub fn expected_levels(spec: &CellSpec, state: &State) -> Result<BTreeMap<String, bool>> {
    unimplemented!("{} {:?}", spec.name, state)
}

/// The state that a when string selects; it must select exactly one.
pub fn decode_when(spec: &CellSpec, when: &str) -> Result<State> {
    unimplemented!("{} {when}", spec.name)
}

/// Switch-level start for the DC solver.
#[derive(Clone, Debug, PartialEq)]
pub struct Guess {
    pub voltages: BTreeMap<String, f64>,
    /// Nodes that no conducting path drives at the final vector.
    pub floating: BTreeSet<String>,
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
    unimplemented!("{} {} {} {:?} {vdd}", subckt.name, ports.len(), spec.name, state)
}
