use crate::config::CellSpec;
use crate::kit::Kit;
use crate::netlist::{Library, Subckt};
use crate::states::State;
use anyhow::Result;
use std::collections::BTreeMap;
use std::path::Path;

/// One state of one cell, simulated directly on the kit's .cdl.
pub struct ReferenceCase<'a> {
    pub kit: &'a Kit,
    pub subckt: &'a Subckt,
    /// Each pin of cells.toml, and VDD and VSS, to the netlist's port.
    pub ports: &'a BTreeMap<String, String>,
    pub spec: &'a CellSpec,
    pub state: &'a State,
    pub temperature: f64,
    pub vdd: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ReferenceResult {
    /// Current delivered by the VDD source, A.
    pub supply_current: f64,
    /// Current delivered into each input pin by its source, A.
    pub input_currents: BTreeMap<String, f64>,
    /// Leakage power from all sources, W.
    pub power: f64,
    /// Hold time at which the run was accepted, s.
    pub hold: f64,
}

/// Runs or reuses from the cache under build/ the direct ngspice run of one state.
pub fn run_reference(case: &ReferenceCase, build: &Path) -> Result<ReferenceResult> {
    unimplemented!("{} {}", case.subckt.name, build.display())
}

/// One input pin's capacitance on the kit's extracted .sp, by charge over swing, F.
pub struct CapacitanceCase<'a> {
    pub kit: &'a Kit,
    pub library: &'a Library,
    pub cell: &'a str,
    pub spec: &'a CellSpec,
    pub pin: &'a str,
    pub temperature: f64,
    pub vdd: f64,
}

pub fn pin_capacitance(case: &CapacitanceCase, build: &Path) -> Result<f64> {
    unimplemented!("{} {} {}", case.cell, case.pin, build.display())
}
