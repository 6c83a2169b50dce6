use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use std::path::PathBuf;

// units and nominal conditions as the shipped library writes them
#[derive(Clone, Debug, PartialEq)]
pub struct LibertyHeader {
    pub file: PathBuf,
    pub units: BTreeMap<String, String>, // each of UNIT_ATTRIBUTES, capacitive_load_unit as "1,ff"
    pub nom_voltage: f64,
    pub nom_process: f64,
}

pub const UNIT_ATTRIBUTES: [&str; 6] = [
    "leakage_power_unit",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
];

impl LibertyHeader {
    pub fn unit(&self, key: &str) -> Result<&str> {
        self.units
            .get(key)
            .map(String::as_str)
            .ok_or_else(|| anyhow!("kit header {} has no {key}", self.file.display()))
    }
}

// UNITS

fn prefix_scale(prefix: &str) -> Option<f64> {
    Some(match prefix {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "k" => 1e3,
        "M" => 1e6,
        _ => return None,
    })
}

// SI size of a unit such as 1pW with symbol W
pub fn unit_scale(text: &str, symbol: &str) -> Result<f64> {
    let digits = text
        .find(|c: char| !(c.is_ascii_digit() || c == '.'))
        .ok_or_else(|| anyhow!("unit '{text}' has no symbol"))?;
    let (number, rest) = text.split_at(digits);
    let multiplier: f64 = number
        .parse()
        .map_err(|_| anyhow!("unit '{text}' does not start with a number"))?;
    let prefix = rest
        .strip_suffix(symbol)
        .ok_or_else(|| anyhow!("unit '{text}' is not a unit of {symbol}"))?;
    let scale = prefix_scale(prefix).ok_or_else(|| anyhow!("unknown prefix '{prefix}' in unit '{text}'"))?;
    Ok(multiplier * scale)
}

// F per capacitive_load_unit, given as 1,ff
pub fn capacitance_scale(text: &str) -> Result<f64> {
    let (number, unit) = text
        .split_once(',')
        .ok_or_else(|| anyhow!("capacitive_load_unit '{text}' is not of the form 1,ff"))?;
    let multiplier: f64 = number
        .trim()
        .parse()
        .map_err(|_| anyhow!("capacitive_load_unit '{text}' does not start with a number"))?;
    let scale = match unit.trim().to_ascii_lowercase().as_str() {
        "ff" => 1e-15,
        "pf" => 1e-12,
        other => bail!("unknown capacitance unit '{other}' in capacitive_load_unit '{text}'"),
    };
    Ok(multiplier * scale)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    // the kit's units
    pub(crate) fn header() -> LibertyHeader {
        let units = [
            ("leakage_power_unit", "1pW"),
            ("time_unit", "1ps"),
            ("voltage_unit", "1V"),
            ("current_unit", "1mA"),
            ("pulling_resistance_unit", "1kohm"),
            ("capacitive_load_unit", "1,ff"),
        ];
        LibertyHeader {
            file: PathBuf::from("made_up_header.lib"),
            units: units.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect(),
            nom_voltage: 0.7,
            nom_process: 1.0,
        }
    }

    #[test]
    fn units() {
        assert_eq!(unit_scale("1pW", "W").unwrap(), 1e-12);
        assert_eq!(unit_scale("1nW", "W").unwrap(), 1e-9);
        assert_eq!(unit_scale("1V", "V").unwrap(), 1.0);
        assert_eq!(capacitance_scale("1,ff").unwrap(), 1e-15);
        assert!(unit_scale("1pJ", "W").is_err());
        assert!(unit_scale("1qW", "W").is_err());
        assert!(unit_scale("pW", "W").is_err());
        assert!(capacitance_scale("1,fh").is_err());
    }
}
