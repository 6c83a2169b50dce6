use crate::config::CellSpec;
use crate::netlist::Subckt;
use crate::states::State;
use crate::table::DeviceTable;
use anyhow::Result;
use std::collections::BTreeMap;

/// The two device tables of one flavour, corner and temperature, with the model names they serve.
pub struct Devices<'a> {
    pub nmos_model: String,
    pub nmos: &'a DeviceTable,
    pub pmos_model: String,
    pub pmos: &'a DeviceTable,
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

pub fn solve(case: &SolveCase) -> Result<StateResult> {
    unimplemented!("{}", case.context)
}
