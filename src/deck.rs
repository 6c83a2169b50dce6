use anyhow::{ensure, Context, Result};
use std::collections::BTreeMap;

pub const EDGE: f64 = 5e-12; // between vectors
pub const TIME_STEP: f64 = 1e-12;
const WRONG_LEVEL: f64 = 0.1; // of VDD

pub fn pin_node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

// in the netlist's own port order
pub fn port_nodes(
    netlist_ports: &[String],
    ports: &BTreeMap<String, String>,
) -> Result<Vec<String>> {
    netlist_ports
        .iter()
        .map(|netlist_port| {
            ports
                .iter()
                .find(|(_, bound)| bound.eq_ignore_ascii_case(netlist_port))
                .map(|(pin, _)| pin_node(pin))
                .with_context(|| format!("port {netlist_port} of the netlist is bound to no pin"))
        })
        .collect()
}

pub fn instance(port_nodes: &[String], cell: &str) -> String {
    format!("XDUT {} {cell}", port_nodes.join(" "))
}

pub fn sequence_levels(sequence: &[BTreeMap<String, bool>], pin: &str) -> Result<Vec<bool>> {
    sequence
        .iter()
        .enumerate()
        .map(|(i, vector)| {
            vector.get(pin).copied().with_context(|| {
                format!("vector {i} of the write sequence gives no value for pin {pin}")
            })
        })
        .collect()
}

pub fn pwl(points: &[(f64, f64)]) -> String {
    points
        .iter()
        .map(|(time, voltage)| format!("{} {voltage}", seconds(*time)))
        .collect::<Vec<_>>()
        .join(" ")
}

/// A time to twelve significant digits, which drops the rounding left by sums of steps.
pub fn seconds(time: f64) -> String {
    let text = format!("{time:.11e}");
    let (mantissa, exponent) = text.split_once('e').expect("exponent form");
    let mantissa = mantissa.trim_end_matches('0').trim_end_matches('.');
    format!("{mantissa}e{exponent}")
}

/// `quit 1` for every measure that ngspice left undefined or not a number.
pub fn guards(lines: &[String]) -> String {
    lines
        .iter()
        .filter_map(|line| line.split_whitespace().nth(2))
        .map(|name| format!("if {name} > -1e99\nelse\necho measure {name} failed\nquit 1\nend"))
        .collect::<Vec<_>>()
        .join("\n")
}

pub fn measure(values: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    let value = *values
        .get(name)
        .with_context(|| format!("ngspice printed no value for measure {name}"))?;
    ensure!(value.is_finite(), "measure {name} is {value}");
    Ok(value)
}

pub fn check_level(name: &str, high: bool, level: f64, vdd: f64) -> Result<()> {
    let target = if high { vdd } else { 0.0 };
    ensure!(
        (level - target).abs() <= WRONG_LEVEL * vdd,
        "{name} ends at {level:.4} V where the state needs {target} V"
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_bind_by_name() {
        let ports = BTreeMap::from([
            ("CLK".to_string(), "CLK".to_string()),
            ("D".to_string(), "D".to_string()),
            ("QN".to_string(), "QN".to_string()),
            ("VDD".to_string(), "VDD".to_string()),
            ("VSS".to_string(), "VSS".to_string()),
        ]);
        let order = ["VSS", "VDD", "CLK", "D", "QN"].map(String::from);
        assert_eq!(
            port_nodes(&order, &ports).unwrap(),
            vec!["vss", "vdd", "clk", "d", "qn"]
        );
        let extra = ["VSS", "VDD", "CLK", "D", "QN", "SE"].map(String::from);
        assert!(format!("{}", port_nodes(&extra, &ports).unwrap_err()).contains("SE"));
    }

    #[test]
    fn level_bounds_on_both_sides() {
        // 10 % of a 0.7 V supply either side of each rail
        let vdd = 0.7;
        for (high, inside, past) in [
            (false, 0.0699, 0.0701),
            (false, -0.0699, -0.0701),
            (true, 0.6301, 0.6299),
            (true, 0.7699, 0.7701),
        ] {
            assert!(check_level("QN", high, inside, vdd).is_ok(), "{high} {inside}");
            let error = check_level("QN", high, past, vdd).unwrap_err();
            assert!(format!("{error}").contains("QN ends at"), "{error}");
        }
        assert!(check_level("QN", false, f64::NAN, vdd).is_err());
        assert!(check_level("QN", true, f64::NAN, vdd).is_err());
    }
}
