use crate::config::{CellSpec, Flavour, Process};
use crate::kit::LibertyHeader;
use crate::solver::StateResult;
use anyhow::Result;
use std::collections::BTreeMap;

pub struct CellModel<'a> {
    pub spec: &'a CellSpec,
    pub full_name: String,
    pub area: f64,                         // um2
    pub capacitance: BTreeMap<String, f64>, // F, by input pin
    pub states: Vec<StateResult>,
}

pub struct LibraryModel<'a> {
    pub flavour: Flavour,
    pub process: Process,
    pub temperature: f64,
    pub vdd: f64,
    pub header: &'a LibertyHeader,
    pub cells: Vec<CellModel<'a>>,
}

/// Library name, as otis_seq_R_tt_0p70v_25c.
pub fn library_name(flavour: Flavour, process: Process, vdd: f64, temperature: f64) -> String {
    unimplemented!("{flavour} {process} {vdd} {temperature}")
}

/// Folder under build/lib, as tt_25; it is the sign-off corner's name.
pub fn corner_name(process: Process, temperature: f64) -> String {
    unimplemented!("{process} {temperature}")
}

/// The whole library as text, sorted so that it is byte-identical between runs.
pub fn write(library: &LibraryModel) -> Result<String> {
    unimplemented!("{}", library.cells.len())
}

/// What the check needs of a written library.
#[derive(Clone, Debug, PartialEq)]
pub struct ReadLibrary {
    pub name: String,
    pub attributes: BTreeMap<String, String>,
    pub cells: Vec<ReadCell>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ReadCell {
    pub name: String,
    pub cell_leakage_power: Option<f64>,
    /// (when, value in the library's leakage_power_unit)
    pub leakage: Vec<(String, f64)>,
}

pub fn read(text: &str) -> Result<ReadLibrary> {
    unimplemented!("{}", text.len())
}
