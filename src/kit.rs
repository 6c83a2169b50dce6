use crate::config::{Flavour, Process};
use anyhow::Result;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Units and nominal conditions of a shipped Liberty header, as written there.
#[derive(Clone, Debug, PartialEq)]
pub struct LibertyHeader {
    pub file: PathBuf,
    /// leakage_power_unit, time_unit, voltage_unit, current_unit, pulling_resistance_unit and
    /// capacitive_load_unit, each as its text in the file (capacitive_load_unit as "1,ff").
    pub units: BTreeMap<String, String>,
    pub nom_voltage: f64,
    pub nom_process: f64,
}

/// Switches of one model of the card that decide which leakage paths it carries.
#[derive(Clone, Debug, PartialEq)]
pub struct ModelSwitches {
    pub igcmod: i64,
    pub igbmod: i64,
    pub gidlmod: i64,
}

#[derive(Clone, Debug)]
pub struct Kit {
    pub flavour: Flavour,
    pub process: Process,
    pub card: PathBuf,
    pub card_sha256: String,
    pub osdi: PathBuf,
    pub cdl: PathBuf,
    pub sp: PathBuf,
    pub lef: PathBuf,
    pub header: LibertyHeader,
    /// By model name, as nmos_rvt.
    pub switches: BTreeMap<String, ModelSwitches>,
}

impl Kit {
    /// Finds the kit's files for one flavour and corner from $PDK_ROOT and $FLOW_HOME.
    /// Any missing file or header entry is an error that names it.
    pub fn locate(kit: &str, flavour: Flavour, process: Process) -> Result<Kit> {
        unimplemented!("{kit} {flavour} {process}")
    }
}

pub fn read_header(path: &Path) -> Result<LibertyHeader> {
    unimplemented!("{}", path.display())
}

pub fn read_switches(card: &Path) -> Result<BTreeMap<String, ModelSwitches>> {
    unimplemented!("{}", card.display())
}

/// Width times height of a LEF macro, in um2.
pub fn lef_area(lef: &Path, macro_name: &str) -> Result<f64> {
    unimplemented!("{} {macro_name}", lef.display())
}

pub fn sha256_file(path: &Path) -> Result<String> {
    unimplemented!("{}", path.display())
}
