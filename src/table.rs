use crate::config::{Flavour, Polarity, Process};
use anyhow::Result;
use std::path::{Path, PathBuf};

/// What a table must have been made from. A table whose header differs is refused.
#[derive(Clone, Debug, PartialEq)]
pub struct TableRequest {
    pub polarity: Polarity,
    pub flavour: Flavour,
    pub process: Process,
    pub temperature: f64, // degC
    pub card: PathBuf,
    pub card_sha256: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct TableHeader {
    pub request: TableRequest,
    pub model: String,
    pub ngspice: String,
}

/// Bias grid in the device's own sense: for a pmos every voltage is negated (vgs = -(Vg - Vs)).
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub vgs: Vec<f64>,
    pub vds: Vec<f64>, // starts at 0, fine near 0
    pub vbs: Vec<f64>,
}

/// Drain, gate and bulk currents of one fin, flowing into the device, in the device's own sense.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Currents {
    pub drain: f64,
    pub gate: f64,
    pub bulk: f64,
}

#[derive(Clone, Debug)]
pub struct DeviceTable {
    pub header: TableHeader,
    pub grid: Grid,
}

impl DeviceTable {
    /// Reads a table file, refusing one whose header does not match the request.
    pub fn load(path: &Path, request: &TableRequest) -> Result<DeviceTable> {
        unimplemented!("{} {:?}", path.display(), request)
    }

    pub fn save(&self, path: &Path) -> Result<()> {
        unimplemented!("{}", path.display())
    }

    /// One fin at a bias in the device's own sense; a negative vds exchanges source and drain.
    pub fn lookup(&self, vgs: f64, vds: f64, vbs: f64) -> Currents {
        unimplemented!("{vgs} {vds} {vbs}")
    }

    /// Currents flowing into drain, gate, source and bulk of a device of nfin fins at node voltages.
    pub fn terminal_currents(&self, nfin: f64, vd: f64, vg: f64, vs: f64, vb: f64) -> [f64; 4] {
        unimplemented!("{nfin} {vd} {vg} {vs} {vb}")
    }
}
