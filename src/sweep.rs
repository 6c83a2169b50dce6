use crate::config::Polarity;
use crate::kit::Kit;
use crate::table::{DeviceTable, Grid};
use anyhow::Result;
use std::path::{Path, PathBuf};

/// The bias grid for a supply, in the device's own sense.
pub fn grid(vdd: f64) -> Grid {
    unimplemented!("{vdd}")
}

pub fn table_path(build: &Path, kit: &Kit, polarity: Polarity, temperature: f64) -> PathBuf {
    unimplemented!("{} {:?} {:?} {temperature}", build.display(), kit.flavour, polarity)
}

/// Loads the table if one with a matching header is under build/, else runs the sweep and writes it.
pub fn ensure_table(kit: &Kit, polarity: Polarity, temperature: f64, vdd: f64, build: &Path) -> Result<DeviceTable> {
    unimplemented!("{} {:?} {temperature} {vdd}", build.display(), polarity)
}
