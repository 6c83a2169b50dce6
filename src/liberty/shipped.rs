use super::header::unit_scale;
use super::read::{read, ReadCell};
use anyhow::{anyhow, bail, Context, Result};
use flate2::read::GzDecoder;
use std::collections::BTreeMap;
use std::io::Read;
use std::path::{Path, PathBuf};

/// The leakage of one `when` of a shipped cell, summed over its related_pg_pin groups.
#[derive(Clone, Debug, PartialEq)]
pub struct ShippedState {
    pub when: String,
    pub power: f64, // W
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ShippedLibrary {
    pub file: PathBuf,
    pub nom_voltage: f64,     // V
    pub nom_temperature: f64, // degC
    pub cells: BTreeMap<String, Vec<ShippedState>>, // in file order within a cell
}

impl ShippedLibrary {
    pub fn cell(&self, name: &str) -> Result<&[ShippedState]> {
        self.cells
            .get(name)
            .map(Vec::as_slice)
            .ok_or_else(|| anyhow!("shipped library {} has no cell {name}", self.file.display()))
    }
}

/// Every cell's state leakage of a shipped Liberty file, plain or gzip-compressed.
pub fn read_shipped(path: &Path) -> Result<ShippedLibrary> {
    let text = shipped_text(path)?;
    let library = read(&text).with_context(|| format!("in {}", path.display()))?;
    let unit = library
        .attributes
        .get("leakage_power_unit")
        .ok_or_else(|| anyhow!("{} has no leakage_power_unit", path.display()))?;
    let scale = unit_scale(unit.trim_matches('"'), "W").with_context(|| format!("in {}", path.display()))?;
    let number = |key: &str| -> Result<f64> {
        let text = library
            .attributes
            .get(key)
            .ok_or_else(|| anyhow!("{} has no {key}", path.display()))?;
        text.parse()
            .map_err(|_| anyhow!("{key} '{text}' in {} is not a number", path.display()))
    };
    let nom_voltage = number("nom_voltage")?;
    let nom_temperature = number("nom_temperature")?;
    let mut cells = BTreeMap::new();
    for cell in &library.cells {
        let states = cell_states(cell, scale).with_context(|| format!("in {}", path.display()))?;
        cells.insert(cell.name.clone(), states);
    }
    Ok(ShippedLibrary {
        file: path.to_path_buf(),
        nom_voltage,
        nom_temperature,
        cells,
    })
}

fn shipped_text(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    let compressed = path.extension().is_some_and(|extension| extension == "gz");
    if !compressed {
        return String::from_utf8(bytes).with_context(|| format!("{} is not UTF-8 text", path.display()));
    }
    let mut text = String::new();
    GzDecoder::new(bytes.as_slice())
        .read_to_string(&mut text)
        .with_context(|| format!("cannot decompress {}", path.display()))?;
    Ok(text)
}

// The kit gives each `when` once per supply pin, its value on VSS being 0
fn cell_states(cell: &ReadCell, scale: f64) -> Result<Vec<ShippedState>> {
    let mut states: Vec<ShippedState> = Vec::new();
    let mut pins: BTreeMap<String, Vec<Option<String>>> = BTreeMap::new();
    for group in &cell.leakage {
        let when = group.when.trim_matches('"').to_string();
        let seen = pins.entry(when.clone()).or_default();
        if seen.iter().any(|pin| pin.is_none() || group.related_pg_pin.is_none() || *pin == group.related_pg_pin) {
            bail!(
                "line {}: leakage_power of cell {} gives when \"{when}\" twice for {}",
                group.line,
                cell.name,
                group.related_pg_pin.as_deref().unwrap_or("the cell")
            );
        }
        seen.push(group.related_pg_pin.clone());
        match states.iter_mut().find(|state| state.when == when) {
            Some(state) => state.power += group.value * scale,
            None => states.push(ShippedState {
                when,
                power: group.value * scale,
                line: group.line,
            }),
        }
    }
    Ok(states)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checksum::testing::scratch;
    use flate2::write::GzEncoder;
    use flate2::Compression;
    use std::io::Write;

    const LIBRARY: &str = "library (kit) {\n  leakage_power_unit : \"1pW\";\n  nom_voltage : 0.7;\n  nom_temperature : 25;\n  cell (INVx1) {\n    leakage_power () {\n      value : 2.5;\n      when : \"A\";\n      related_pg_pin : VDD;\n    }\n    leakage_power () {\n      value : 0.5;\n      when : \"A\";\n      related_pg_pin : VSS;\n    }\n    leakage_power () {\n      value : 4;\n      when : \"!A\";\n      related_pg_pin : VDD;\n    }\n  }\n}\n";

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn supplies_are_summed_per_when() {
        let folder = scratch("shipped", "sum");
        let path = folder.join("kit.lib");
        std::fs::write(&path, LIBRARY).unwrap();
        let library = read_shipped(&path).unwrap();
        let states = library.cell("INVx1").unwrap();
        assert_eq!(states.len(), 2);
        assert_eq!((states[0].when.as_str(), states[0].line), ("A", 6));
        assert_eq!((library.nom_voltage, library.nom_temperature), (0.7, 25.0));
        assert!((states[0].power - 3.0e-12).abs() < 1e-24, "{}", states[0].power);
        assert_eq!(states[1].when, "!A");
        assert!((states[1].power - 4.0e-12).abs() < 1e-24);
        assert!(message(library.cell("INVx2")).contains("has no cell INVx2"));
    }

    #[test]
    fn compressed_file_reads_alike() {
        let folder = scratch("shipped", "gz");
        let path = folder.join("kit.lib.gz");
        let mut encoder = GzEncoder::new(Vec::new(), Compression::default());
        encoder.write_all(LIBRARY.as_bytes()).unwrap();
        std::fs::write(&path, encoder.finish().unwrap()).unwrap();
        let plain = folder.join("kit.lib");
        std::fs::write(&plain, LIBRARY).unwrap();
        assert_eq!(read_shipped(&path).unwrap().cells, read_shipped(&plain).unwrap().cells);
    }

    #[test]
    fn bad_files_fail() {
        let folder = scratch("shipped", "bad");
        assert!(message(read_shipped(&folder.join("none.lib"))).contains("cannot read"));

        let garbled = folder.join("garbled.lib.gz");
        std::fs::write(&garbled, LIBRARY).unwrap();
        assert!(message(read_shipped(&garbled)).contains("cannot decompress"));

        let twice = folder.join("twice.lib");
        std::fs::write(&twice, LIBRARY.replace("related_pg_pin : VSS;", "related_pg_pin : VDD;")).unwrap();
        let error = message(read_shipped(&twice));
        assert!(error.contains("line 11") && error.contains("twice for VDD"), "{error}");

        let unitless = folder.join("unitless.lib");
        std::fs::write(&unitless, LIBRARY.replace("  leakage_power_unit : \"1pW\";\n", "")).unwrap();
        assert!(message(read_shipped(&unitless)).contains("no leakage_power_unit"));

        let voltage = folder.join("voltage.lib");
        std::fs::write(&voltage, LIBRARY.replace("nom_voltage : 0.7;", "nom_voltage : 0.7V;")).unwrap();
        assert!(message(read_shipped(&voltage)).contains("nom_voltage '0.7V'"));

        let number = folder.join("number.lib");
        std::fs::write(&number, LIBRARY.replace("value : 4;", "value : 4x;")).unwrap();
        assert!(message(read_shipped(&number)).contains("'4x'"));
    }
}
