// the only kit whose files are laid out here
pub const KIT_NAME: &str = "asap7";

// TABLE TEMPERATURES

/// Table temperatures of every card, degC, rising. A library is written only at these, and a
/// table is swept only at these. The vds axis holds a point at or just below four thermal
/// voltages of each, where the conductance region of that table ends.
pub const TABLE_TEMPERATURES: [f64; 6] = [-40.0, -10.0, 25.0, 55.0, 90.0, 125.0];

pub fn is_table_temperature(temperature: f64) -> bool {
    TABLE_TEMPERATURES.contains(&temperature)
}

/// The table temperatures for a message, as "-40, -10, 25, 55, 90 and 125 degC".
pub fn table_temperature_list() -> String {
    let names: Vec<String> = TABLE_TEMPERATURES.iter().map(f64::to_string).collect();
    let (last, rest) = names.split_last().expect("table temperatures");
    format!("{} and {last} degC", rest.join(", "))
}

// NAMES

/// As otis_seq_R_tt_0p70v_25c, from the flavour's name (R) and the process's lower-case name
/// (tt).
pub fn library_name(flavour: &str, process: &str, vdd: f64, temperature: f64) -> String {
    format!(
        "otis_seq_{flavour}_{process}_{}v_{}c",
        format!("{vdd:.2}").replace('.', "p"),
        temperature_tag(temperature)
    )
}

/// As tt_25, from the process's lower-case name. Sign-off names its corners by it, so it must
/// not change.
pub fn corner_name(process: &str, temperature: f64) -> String {
    format!("{process}_{}", temperature_tag(temperature))
}

// as PVT_0P7V_25C
pub fn operating_conditions_name(vdd: f64, temperature: f64) -> String {
    format!(
        "PVT_{}V_{}C",
        format_number(vdd).replace('.', "P"),
        temperature_tag(temperature).to_uppercase()
    )
}

/// A minus sign cannot stand in file, folder or library names, so -40 is written m40 (and 27.5
/// as 27p5).
pub fn temperature_tag(temperature: f64) -> String {
    let magnitude = format_number(temperature.abs()).replace('.', "p");
    if temperature < 0.0 {
        format!("m{magnitude}")
    } else {
        magnitude
    }
}

// NUMBERS

/// Six significant digits, trailing zeros dropped, exponent form outside 1e-4 to 1e6.
/// A value that is not finite comes back as Rust prints it, so callers that write files must
/// refuse it first.
pub fn format_number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    if !value.is_finite() {
        return value.to_string();
    }
    let scientific = format!("{value:.5e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("exponent form");
    let exponent: i32 = exponent.parse().expect("integer exponent");
    if (-4..6).contains(&exponent) {
        let decimals = (5 - exponent).max(0) as usize;
        trim_zeros(&format!("{value:.decimals$}"))
    } else {
        format!("{}e{exponent}", trim_zeros(mantissa))
    }
}

fn trim_zeros(text: &str) -> String {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text.to_string()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn table_temperatures() {
        for temperature in [-40.0, -10.0, 25.0, 55.0, 90.0, 125.0] {
            assert!(is_table_temperature(temperature), "{temperature}");
        }
        for temperature in [40.0, 25.000001, 24.999999, -55.0, 150.0, f64::NAN] {
            assert!(!is_table_temperature(temperature), "{temperature}");
        }
        assert_eq!(table_temperature_list(), "-40, -10, 25, 55, 90 and 125 degC");
    }

    #[test]
    fn names() {
        assert_eq!(library_name("R", "tt", 0.7, 25.0), "otis_seq_R_tt_0p70v_25c");
        assert_eq!(library_name("SL", "tt", 0.7, -40.0), "otis_seq_SL_tt_0p70v_m40c");
        assert_eq!(library_name("L", "ff", 0.77, 0.0), "otis_seq_L_ff_0p77v_0c");
        assert_eq!(corner_name("tt", 25.0), "tt_25");
        assert_eq!(corner_name("tt", 90.0), "tt_90");
        assert_eq!(corner_name("tt", -40.0), "tt_m40");
        assert_eq!(temperature_tag(27.5), "27p5");
        assert_eq!(operating_conditions_name(0.7, 25.0), "PVT_0P7V_25C");
        assert_eq!(operating_conditions_name(0.7, -40.0), "PVT_0P7V_M40C");
    }

    #[test]
    fn numbers() {
        assert_eq!(format_number(1.134 * 0.27), "0.30618");
        assert_eq!(format_number(250e-12 / 1e-12), "250");
        assert_eq!(format_number(257.5), "257.5");
        assert_eq!(format_number(2.5e-10), "2.5e-10");
        assert_eq!(format_number(1234567.0), "1.23457e6");
        assert_eq!(format_number(0.000123456789), "0.000123457");
        assert_eq!(format_number(-40.0), "-40");
        assert_eq!(format_number(0.0), "0");
        assert_eq!(format_number(f64::NAN), "NaN");
        assert_eq!(temperature_tag(f64::NEG_INFINITY), "minf");
    }
}
