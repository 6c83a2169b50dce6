use crate::config::Process;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

// in file order
pub const SECTIONS: [&str; 7] = [
    "held_out",
    "written_liberty",
    "kit_median",
    "report_power",
    "capacitance",
    "timing_held_out",
    "timed_paths",
];

/// Checks whose part is not built yet, with the pending row that lists the part.
pub const NOT_BUILT: [(&str, &str); 3] = [
    ("capacitance", "plan:next-release:arcs"), // charge tables
    ("timing_held_out", "plan:next-release:arcs"),
    ("timed_paths", "plan:next-release:path-decks"),
];

#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub held_out: HeldOutLimits,
    pub written_liberty: WrittenLimits,
    pub kit_median: KitMedianLimits,
    pub report_power: ReportPowerLimits,
    pub capacitance: CapacitanceLimits,
    pub timing_held_out: TimingHeldOutLimits,
    pub timed_paths: TimedPathsLimits,
}

#[derive(Clone, Debug, PartialEq)]
pub struct HeldOutLimits {
    pub worst_error_pct: f64,
    pub floor_pa: f64,
    pub temperatures_c: Vec<f64>, // at TT
    pub points: Vec<HeldOutPoint>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct HeldOutPoint {
    pub process: Process,
    pub vdd: f64,
    pub temperature_c: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct WrittenLimits {
    pub worst_error_pct: f64,
    pub floor_pa: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitMedianLimits {
    pub specification_pct: f64,
    pub class_bound_cap_pct: f64,
    pub offset_study_cells: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ReportPowerLimits {
    pub relative_error: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CapacitanceLimits {
    pub worst_error_pct: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct TimingHeldOutLimits {
    pub worst_error_pct: f64,
    pub floor_ps: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct TimedPathsLimits {
    pub worst_error_pct: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct LimitsFile {
    held_out: HeldOutFile,
    written_liberty: WrittenFile,
    kit_median: KitMedianFile,
    report_power: ReportPowerFile,
    capacitance: PercentFile,
    timing_held_out: TimingHeldOutFile,
    timed_paths: PercentFile,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct HeldOutFile {
    worst_error_pct: f64,
    floor_pa: f64,
    temperatures_c: Vec<f64>,
    point: Vec<PointFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PointFile {
    process: String,
    vdd: f64,
    temperature_c: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct WrittenFile {
    worst_error_pct: f64,
    floor_pa: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct KitMedianFile {
    specification_pct: f64,
    class_bound_cap_pct: f64,
    offset_study_cells: Vec<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ReportPowerFile {
    relative_error: f64,
}

// [capacitance] and [timed_paths]
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PercentFile {
    worst_error_pct: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TimingHeldOutFile {
    worst_error_pct: f64,
    floor_ps: f64,
}

fn positive(section: &str, key: &str, value: f64) -> Result<f64> {
    if !(value.is_finite() && value > 0.0) {
        bail!("[{section}] {key} is {value}; it must be a positive number");
    }
    Ok(value)
}

fn finite(section: &str, key: &str, value: f64) -> Result<f64> {
    if !value.is_finite() {
        bail!("[{section}] {key} is {value}; it must be a finite number");
    }
    Ok(value)
}

pub fn load_limits(path: &Path) -> Result<Limits> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read limits {}", path.display()))?;
    parse_limits(&text).with_context(|| format!("in {}", path.display()))
}

pub fn parse_limits(text: &str) -> Result<Limits> {
    let file: LimitsFile = toml::from_str(text)?;

    // [held_out]
    let section = "held_out";
    let held = file.held_out;
    if held.temperatures_c.is_empty() {
        bail!("[held_out] temperatures_c lists no temperature");
    }
    if held.point.is_empty() {
        bail!("[held_out] has no [[held_out.point]]");
    }
    let mut points = Vec::new();
    for point in &held.point {
        points.push(HeldOutPoint {
            process: Process::parse(&point.process.to_ascii_uppercase())
                .with_context(|| format!("[[held_out.point]] process '{}'", point.process))?,
            vdd: positive("held_out.point", "vdd", point.vdd)?,
            temperature_c: finite("held_out.point", "temperature_c", point.temperature_c)?,
        });
    }
    let held_out = HeldOutLimits {
        worst_error_pct: positive(section, "worst_error_pct", held.worst_error_pct)?,
        floor_pa: positive(section, "floor_pa", held.floor_pa)?,
        temperatures_c: held
            .temperatures_c
            .iter()
            .map(|t| finite(section, "temperatures_c", *t))
            .collect::<Result<_>>()?,
        points,
    };

    // WRITTEN LIBERTY
    let section = "written_liberty";
    let written_liberty = WrittenLimits {
        worst_error_pct: positive(section, "worst_error_pct", file.written_liberty.worst_error_pct)?,
        floor_pa: positive(section, "floor_pa", file.written_liberty.floor_pa)?,
    };

    // KIT MEDIAN
    let section = "kit_median";
    let median = file.kit_median;
    let specification_pct = positive(section, "specification_pct", median.specification_pct)?;
    let class_bound_cap_pct = positive(section, "class_bound_cap_pct", median.class_bound_cap_pct)?;
    if class_bound_cap_pct > 2.0 * specification_pct {
        bail!(
            "[kit_median] class_bound_cap_pct {class_bound_cap_pct} is more than twice specification_pct {specification_pct}"
        );
    }
    if median.offset_study_cells.is_empty() || median.offset_study_cells.iter().any(|c| c.trim().is_empty()) {
        bail!("[kit_median] offset_study_cells must name at least one cell, and no empty name");
    }
    let kit_median = KitMedianLimits {
        specification_pct,
        class_bound_cap_pct,
        offset_study_cells: median.offset_study_cells,
    };

    let report_power = ReportPowerLimits {
        relative_error: positive("report_power", "relative_error", file.report_power.relative_error)?,
    };

    // CHECKS OF THE NEXT RELEASE
    let capacitance = CapacitanceLimits {
        worst_error_pct: positive("capacitance", "worst_error_pct", file.capacitance.worst_error_pct)?,
    };
    let section = "timing_held_out";
    let timing_held_out = TimingHeldOutLimits {
        worst_error_pct: positive(section, "worst_error_pct", file.timing_held_out.worst_error_pct)?,
        floor_ps: positive(section, "floor_ps", file.timing_held_out.floor_ps)?,
    };
    let timed_paths = TimedPathsLimits {
        worst_error_pct: positive("timed_paths", "worst_error_pct", file.timed_paths.worst_error_pct)?,
    };
    Ok(Limits {
        held_out,
        written_liberty,
        kit_median,
        report_power,
        capacitance,
        timing_held_out,
        timed_paths,
    })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    fn project(path: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    pub(crate) const LIMITS: &str = include_str!("../../checks/limits.toml");

    #[test]
    fn project_limits() {
        let limits = load_limits(&project("checks/limits.toml")).unwrap();
        assert_eq!(
            limits.written_liberty,
            WrittenLimits {
                worst_error_pct: 5.0,
                floor_pa: 1.0
            }
        );
        assert_eq!(limits.held_out.temperatures_c, vec![40.0, 70.0]);
        assert_eq!(
            limits.held_out.points,
            vec![
                HeldOutPoint {
                    process: Process::FF,
                    vdd: 0.77,
                    temperature_c: 0.0
                },
                HeldOutPoint {
                    process: Process::SS,
                    vdd: 0.63,
                    temperature_c: 100.0
                },
            ]
        );
        assert_eq!(limits.kit_median.class_bound_cap_pct, 50.0);
        assert_eq!(limits.kit_median.offset_study_cells, vec!["INVx1".to_string()]);
        assert_eq!(limits.report_power.relative_error, 1e-3);
        assert_eq!(limits.capacitance, CapacitanceLimits { worst_error_pct: 2.0 });
        assert_eq!(
            limits.timing_held_out,
            TimingHeldOutLimits {
                worst_error_pct: 5.0,
                floor_ps: 2.0
            }
        );
        assert_eq!(limits.timed_paths, TimedPathsLimits { worst_error_pct: 10.0 });
        assert!(load_limits(&project("checks/absent.toml")).is_err());
    }

    fn limits_fail(from: &str, to: &str, expected: &[&str]) {
        assert!(LIMITS.contains(from), "{from}");
        let text = message(parse_limits(&LIMITS.replacen(from, to, 1)));
        for part in expected {
            assert!(text.contains(part), "'{text}' lacks '{part}'");
        }
    }

    #[test]
    fn missing_section_fails() {
        limits_fail("[kit_median]", "[kit_medians]", &["kit_median"]);
        limits_fail("[report_power]\nrelative_error = 1.0e-3\n", "", &["report_power"]);
        limits_fail("[[held_out.point]]\nprocess = \"ff\"", "[[held_out.points]]\nprocess = \"ff\"", &["points"]);
    }

    #[test]
    fn unknown_or_missing_key_fails() {
        limits_fail("floor_pa = 1.0\n\n[kit_median]", "floor_pa = 1.0\nfloor_fa = 1.0\n\n[kit_median]", &["floor_fa"]);
        limits_fail("worst_error_pct = 5.0\nfloor_pa = 1.0\ntemperatures", "worst_error_pct = 5.0\ntemperatures", &["floor_pa"]);
        limits_fail("vdd = 0.63\n", "", &["vdd"]);
        limits_fail("process = \"ss\"", "process = \"nokit\"", &["nokit"]);
    }

    #[test]
    fn garbled_number_fails() {
        limits_fail("relative_error = 1.0e-3", "relative_error = \"1.0e-3\"", &["relative_error"]);
        limits_fail("relative_error = 1.0e-3", "relative_error = 0.0", &["relative_error", "positive"]);
        limits_fail("floor_pa = 1.0\n\n[kit_median]", "floor_pa = -1.0\n\n[kit_median]", &["[written_liberty] floor_pa", "positive"]);
        limits_fail("vdd = 0.77", "vdd = nan", &["vdd"]);
        limits_fail("temperature_c = 100.0", "temperature_c = inf", &["temperature_c", "finite"]);
        limits_fail("temperatures_c = [40.0, 70.0]", "temperatures_c = []", &["temperatures_c"]);
        limits_fail("class_bound_cap_pct = 50.0", "class_bound_cap_pct = 50.1", &["twice"]);
        limits_fail("offset_study_cells = [\"INVx1\"]", "offset_study_cells = []", &["offset_study_cells"]);
        // the FF point's 0 degC passes the checks on numbers
        assert!(parse_limits(LIMITS).unwrap().held_out.points[0].temperature_c == 0.0);
        assert!(parse_limits(&LIMITS.replacen("class_bound_cap_pct = 50.0", "class_bound_cap_pct = 50", 1)).is_ok());
    }

    // CHECKS OF THE NEXT RELEASE

    const NEXT_RELEASE: [(&str, &str); 4] = [
        ("capacitance", "worst_error_pct"),
        ("timing_held_out", "worst_error_pct"),
        ("timing_held_out", "floor_ps"),
        ("timed_paths", "worst_error_pct"),
    ];

    /// The project's limits with one key of one section given another value, or left out.
    fn with_value(section: &str, key: &str, value: Option<&str>) -> String {
        let start = LIMITS.find(&format!("[{section}]\n")).unwrap();
        let at = start + LIMITS[start..].find(&format!("\n{key} = ")).unwrap() + 1;
        let end = at + LIMITS[at..].find('\n').unwrap() + 1;
        let line = value.map(|value| format!("{key} = {value}\n")).unwrap_or_default();
        format!("{}{line}{}", &LIMITS[..at], &LIMITS[end..])
    }

    #[test]
    fn next_release_bounds_just_past_zero_fail() {
        for (section, key) in NEXT_RELEASE {
            let name = format!("[{section}] {key}");
            for value in ["0.0", "-1e-9", "inf", "nan"] {
                let text = message(parse_limits(&with_value(section, key, Some(value))));
                assert!(text.contains(&name) && text.contains("positive"), "{name} = {value}: {text}");
            }
            let within = parse_limits(&with_value(section, key, Some("1e-9"))).unwrap();
            let found = match (section, key) {
                ("capacitance", _) => within.capacitance.worst_error_pct,
                ("timing_held_out", "floor_ps") => within.timing_held_out.floor_ps,
                ("timing_held_out", _) => within.timing_held_out.worst_error_pct,
                _ => within.timed_paths.worst_error_pct,
            };
            assert_eq!(found, 1e-9, "{name}");
        }
    }

    #[test]
    fn next_release_key_missing_or_garbled_fails() {
        for (section, key) in NEXT_RELEASE {
            for value in [None, Some("\"2.0\""), Some("2.0 %"), Some("[2.0]")] {
                let text = message(parse_limits(&with_value(section, key, value)));
                assert!(text.contains(key), "[{section}] {key} = {value:?}: {text}");
            }
        }
        limits_fail("[capacitance]\nworst_error_pct = 2.0\n", "", &["capacitance"]);
        limits_fail("[timing_held_out]", "[timing_heldout]", &["timing_heldout"]);
        limits_fail("[timed_paths]\nworst_error_pct = 10.0\n", "", &["timed_paths"]);
        limits_fail("floor_ps = 2.0\n", "floor_fs = 2.0\n", &["floor_fs"]);
        limits_fail("[timed_paths]\nworst_error_pct = 10.0\n", "[timed_paths]\nworst_error_pct = 10.0\nfloor_ps = 2.0\n", &["floor_ps"]);
    }
}
