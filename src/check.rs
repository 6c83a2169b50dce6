use crate::config::{CellSpec, Flavour};
use crate::liberty::{self, ReadLibrary};
use crate::states::{self, State};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

// LIMITS

/// Bounds of the written-Liberty check, from [written_liberty] of checks/limits.toml.
#[derive(Clone, Debug, PartialEq)]
pub struct WrittenLimits {
    pub worst_error_pct: f64,
    pub floor_pa: f64,
}

pub fn load_written_limits(path: &Path) -> Result<WrittenLimits> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read limits {}", path.display()))?;
    parse_written_limits(&text).with_context(|| format!("in {}", path.display()))
}

pub fn parse_written_limits(text: &str) -> Result<WrittenLimits> {
    let table: toml::Table = toml::from_str(text)?;
    let section = table
        .get("written_liberty")
        .and_then(|v| v.as_table())
        .ok_or_else(|| anyhow!("no [written_liberty] section"))?;
    let number = |key: &str| -> Result<f64> {
        let value = section
            .get(key)
            .ok_or_else(|| anyhow!("[written_liberty] has no {key}"))?;
        let number = value
            .as_float()
            .or_else(|| value.as_integer().map(|i| i as f64))
            .ok_or_else(|| anyhow!("[written_liberty] {key} is not a number"))?;
        if !(number.is_finite() && number > 0.0) {
            bail!("[written_liberty] {key} must be a positive number");
        }
        Ok(number)
    };
    Ok(WrittenLimits {
        worst_error_pct: number("worst_error_pct")?,
        floor_pa: number("floor_pa")?,
    })
}

// DECODING

/// One leakage_power group of a written library, decoded to its state.
#[derive(Clone, Debug, PartialEq)]
pub struct WrittenState {
    pub cell: String,
    pub state: State,
    pub when: String,
    /// W
    pub written: f64,
}

/// Every leakage_power group of one library, each state of each cell exactly once.
#[derive(Clone, Debug, PartialEq)]
pub struct DecodedLibrary {
    pub library: String,
    /// nom_voltage in V, for the floor of the bound
    pub vdd: f64,
    pub states: Vec<WrittenState>,
}

fn scaled_attribute(library: &ReadLibrary, key: &str, symbol: &str) -> Result<f64> {
    let text = library
        .attributes
        .get(key)
        .ok_or_else(|| anyhow!("library {} has no {key}", library.name))?;
    liberty::unit_scale(text, symbol).with_context(|| format!("{key} of library {}", library.name))
}

/// Decodes every `when` of the library. Each given cell must be in the library and no other, and
/// each must carry every one of its states exactly once.
pub fn decode_library(library: &ReadLibrary, specs: &[&CellSpec], flavour: Flavour) -> Result<DecodedLibrary> {
    let power_scale = scaled_attribute(library, "leakage_power_unit", "W")?;
    let voltage_scale = scaled_attribute(library, "voltage_unit", "V")?;
    let nominal = library
        .attributes
        .get("nom_voltage")
        .ok_or_else(|| anyhow!("library {} has no nom_voltage", library.name))?;
    let vdd = nominal
        .parse::<f64>()
        .map_err(|_| anyhow!("nom_voltage '{nominal}' of library {} is not a number", library.name))?
        * voltage_scale;
    if !(vdd.is_finite() && vdd > 0.0) {
        bail!("nom_voltage of library {} is not a positive voltage", library.name);
    }

    let by_name: BTreeMap<String, &CellSpec> = specs.iter().map(|s| (s.full_name(flavour), *s)).collect();
    for name in by_name.keys() {
        if !library.cells.iter().any(|c| &c.name == name) {
            bail!("library {} has no cell {name}", library.name);
        }
    }

    let mut decoded = Vec::new();
    for cell in &library.cells {
        let spec = by_name.get(&cell.name).ok_or_else(|| {
            anyhow!(
                "cell {} of library {} is not one of the checked cells",
                cell.name,
                library.name
            )
        })?;
        let context = || format!("cell {} of library {}", cell.name, library.name);

        let all = states::enumerate(spec).with_context(context)?;
        let mut seen: BTreeMap<State, &str> = BTreeMap::new();
        for (when, value) in &cell.leakage {
            let state = states::decode_when(spec, when)
                .with_context(|| format!("when \"{when}\""))
                .with_context(context)?;
            if !all.contains(&state) {
                bail!(
                    "{}: \"{when}\" selects {}, which is not a state of the cell",
                    context(),
                    state.label()
                );
            }
            if let Some(first) = seen.insert(state.clone(), when) {
                bail!(
                    "{}: \"{first}\" and \"{when}\" both select state {}",
                    context(),
                    state.label()
                );
            }
            decoded.push(WrittenState {
                cell: cell.name.clone(),
                state,
                when: when.clone(),
                written: value * power_scale,
            });
        }
        for state in &all {
            if !seen.contains_key(state) {
                bail!("{}: no leakage_power group for state {}", context(), state.label());
            }
        }
    }
    Ok(DecodedLibrary {
        library: library.name.clone(),
        vdd,
        states: decoded,
    })
}

// COMPARISON

#[derive(Clone, Debug, PartialEq)]
pub struct StateError {
    pub cell: String,
    pub state: State,
    pub when: String,
    /// W
    pub written: f64,
    /// W
    pub reference: f64,
    /// |written - reference|, W
    pub error: f64,
    /// max(worst_error_pct of the reference, floor_pa at vdd), W
    pub allowed: f64,
}

impl StateError {
    /// Error as a share of the reference.
    pub fn share(&self) -> f64 {
        self.error / self.reference.abs()
    }

    pub fn passes(&self) -> bool {
        self.error <= self.allowed
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct WrittenReport {
    pub library: String,
    pub compared: usize,
    /// The state with the largest error against its allowance.
    pub worst: StateError,
    /// Every state over its allowance, in library order.
    pub failures: Vec<StateError>,
}

impl WrittenReport {
    pub fn pass(&self) -> bool {
        self.failures.is_empty()
    }

    pub fn summary(&self) -> String {
        let worst = &self.worst;
        format!(
            "written-liberty {} {}: {} states, worst {} {} ({}) written {:.4e} W against {:.4e} W, error {:.3}% of the reference, {:.3e} W of {:.3e} W allowed; {} over the bound",
            self.library,
            if self.pass() { "PASS" } else { "FAIL" },
            self.compared,
            worst.cell,
            worst.state.label(),
            worst.when,
            worst.written,
            worst.reference,
            100.0 * worst.share(),
            worst.error,
            worst.allowed,
            self.failures.len()
        )
    }
}

/// Compares every decoded state with its reference power (W), keyed by cell and state.
/// A state without a usable reference is an error, never a pass.
pub fn compare_written(
    decoded: &DecodedLibrary,
    reference: &BTreeMap<(String, State), f64>,
    limits: &WrittenLimits,
) -> Result<WrittenReport> {
    let floor = limits.floor_pa * 1e-12 * decoded.vdd;
    let mut errors = Vec::with_capacity(decoded.states.len());
    for entry in &decoded.states {
        let value = *reference
            .get(&(entry.cell.clone(), entry.state.clone()))
            .ok_or_else(|| {
                anyhow!(
                    "no reference for state {} of cell {} in library {}",
                    entry.state.label(),
                    entry.cell,
                    decoded.library
                )
            })?;
        if !value.is_finite() || !entry.written.is_finite() {
            bail!(
                "state {} of cell {} in library {}: written {} W, reference {} W",
                entry.state.label(),
                entry.cell,
                decoded.library,
                entry.written,
                value
            );
        }
        errors.push(StateError {
            cell: entry.cell.clone(),
            state: entry.state.clone(),
            when: entry.when.clone(),
            written: entry.written,
            reference: value,
            error: (entry.written - value).abs(),
            allowed: (limits.worst_error_pct / 100.0 * value.abs()).max(floor),
        });
    }

    let worst = errors
        .iter()
        .max_by(|a, b| {
            (a.error / a.allowed)
                .total_cmp(&(b.error / b.allowed))
                .then_with(|| (&b.cell, &b.state).cmp(&(&a.cell, &a.state)))
        })
        .cloned()
        .ok_or_else(|| anyhow!("library {} has no leakage_power group", decoded.library))?;
    let failures = errors.into_iter().filter(|e| !e.passes()).collect::<Vec<_>>();
    Ok(WrittenReport {
        library: decoded.library.clone(),
        compared: decoded.states.len(),
        worst,
        failures,
    })
}

// PENDING LIST

const ACCURACY_CHECKS: [&str; 3] = ["held_out", "written_liberty", "kit_median"];

/// Reads signoff/pending and fails when a row names one of the accuracy checks, which may never
/// stand open, or has no reason.
pub fn check_pending(path: &Path) -> Result<usize> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read pending list {}", path.display()))?;
    check_pending_text(&text).with_context(|| format!("in {}", path.display()))
}

/// As check_pending, on the text; gives the number of rows.
pub fn check_pending_text(text: &str) -> Result<usize> {
    let mut rows = 0;
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let (key, reason) = trimmed
            .split_once(char::is_whitespace)
            .map(|(k, r)| (k, r.trim()))
            .unwrap_or((trimmed, ""));
        if reason.is_empty() {
            bail!("line {}: row {key} gives no reason", index + 1);
        }
        let normal = key.to_ascii_lowercase().replace('-', "_");
        if let Some(check) = ACCURACY_CHECKS.iter().find(|c| normal.contains(*c)) {
            bail!(
                "line {}: row {key} puts the accuracy check {check} on the pending list",
                index + 1
            );
        }
        rows += 1;
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Cells;
    use crate::liberty::ReadCell;

    fn project(path: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
    }

    fn dff() -> CellSpec {
        Cells::load(&project("cells.toml"))
            .unwrap()
            .get("DFFHQNx2")
            .unwrap()
            .clone()
    }

    fn limits() -> WrittenLimits {
        WrittenLimits {
            worst_error_pct: 5.0,
            floor_pa: 1.0,
        }
    }

    /// A read library of DFFHQNx2 (R) with the given values in pW, in enumeration order.
    fn library(spec: &CellSpec, written: &[f64]) -> ReadLibrary {
        let order = states::enumerate(spec).unwrap();
        assert_eq!(order.len(), written.len());
        let attributes = [
            ("leakage_power_unit", "1pW"),
            ("voltage_unit", "1V"),
            ("nom_voltage", "0.7"),
        ];
        ReadLibrary {
            name: "otis_seq_R_tt_0p70v_25c".into(),
            attributes: attributes.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect(),
            voltage_map: BTreeMap::new(),
            cells: vec![ReadCell {
                name: spec.full_name(Flavour::R),
                cell_leakage_power: None,
                leakage: order.iter().zip(written).map(|(s, v)| (s.when(), *v)).collect(),
            }],
        }
    }

    fn references(spec: &CellSpec, picowatts: &[f64]) -> BTreeMap<(String, State), f64> {
        states::enumerate(spec)
            .unwrap()
            .into_iter()
            .zip(picowatts)
            .map(|(s, p)| ((spec.full_name(Flavour::R), s), p * 1e-12))
            .collect()
    }

    fn compare(spec: &CellSpec, written: &[f64], reference: &[f64]) -> WrittenReport {
        let decoded = decode_library(&library(spec, written), &[spec], Flavour::R).unwrap();
        compare_written(&decoded, &references(spec, reference), &limits()).unwrap()
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    const FLAT: [f64; 8] = [1000.0; 8];

    #[test]
    fn project_limits() {
        let limits = load_written_limits(&project("checks/limits.toml")).unwrap();
        assert_eq!(
            limits,
            WrittenLimits {
                worst_error_pct: 5.0,
                floor_pa: 1.0
            }
        );
        assert!(message(parse_written_limits("[written_liberty]\nworst_error_pct = 5.0\n")).contains("floor_pa"));
        assert!(message(parse_written_limits(
            "[held_out]\nworst_error_pct = 5.0\nfloor_pa = 1.0\n"
        ))
        .contains("written_liberty"));
        assert!(load_written_limits(&project("checks/absent.toml")).is_err());
    }

    #[test]
    fn percentage_bound() {
        let spec = dff();
        let order = states::enumerate(&spec).unwrap();

        let mut written = FLAT;
        written[2] = 1049.999;
        let report = compare(&spec, &written, &FLAT);
        assert!(report.pass(), "{}", report.summary());
        assert_eq!(report.worst.state, order[2]);
        assert_eq!(report.compared, 8);

        written[2] = 1050.001;
        let report = compare(&spec, &written, &FLAT);
        assert!(!report.pass());
        assert_eq!(report.failures.len(), 1);
        assert_eq!(report.worst.state, order[2]);
        assert_eq!(report.worst.cell, "DFFHQNx2_ASAP7_75t_R");
        assert!((report.worst.share() - 0.050001).abs() < 1e-9);
        assert!(report.summary().contains("FAIL"));

        // Below the reference as well
        written[2] = 949.999;
        assert!(!compare(&spec, &written, &FLAT).pass());
    }

    #[test]
    fn floor_bound() {
        // 5% of 10 pW is 0.5 pW; the floor of 1 pA at 0.7 V is 0.7 pW
        let spec = dff();
        let mut reference = FLAT;
        reference[5] = 10.0;
        let mut written = FLAT;
        written[5] = 10.69;
        let report = compare(&spec, &written, &reference);
        assert!(report.pass(), "{}", report.summary());
        assert!((report.worst.allowed - 0.7e-12).abs() < 1e-24);

        written[5] = 10.71;
        assert!(!compare(&spec, &written, &reference).pass());
    }

    #[test]
    fn worst_in_either_order() {
        let spec = dff();
        let order = states::enumerate(&spec).unwrap();
        let mut written = FLAT;
        written[1] = 1030.0;
        written[6] = 1020.0;
        let references = references(&spec, &FLAT);

        let mut read = library(&spec, &written);
        let forward = compare_written(
            &decode_library(&read, &[&spec], Flavour::R).unwrap(),
            &references,
            &limits(),
        )
        .unwrap();
        read.cells[0].leakage.reverse();
        let backward = compare_written(
            &decode_library(&read, &[&spec], Flavour::R).unwrap(),
            &references,
            &limits(),
        )
        .unwrap();
        assert_eq!(forward.worst.state, order[1]);
        assert_eq!(backward.worst.state, order[1]);

        // The same two errors on the other states
        written[1] = 1020.0;
        written[6] = 1030.0;
        let mut read = library(&spec, &written);
        let forward = compare_written(
            &decode_library(&read, &[&spec], Flavour::R).unwrap(),
            &references,
            &limits(),
        )
        .unwrap();
        read.cells[0].leakage.reverse();
        let backward = compare_written(
            &decode_library(&read, &[&spec], Flavour::R).unwrap(),
            &references,
            &limits(),
        )
        .unwrap();
        assert_eq!(forward.worst.state, order[6]);
        assert_eq!(backward.worst.state, order[6]);
    }

    #[test]
    fn garbled_when_fails() {
        let spec = dff();
        let mut read = library(&spec, &FLAT);
        read.cells[0].leakage[4].0 = "CLK & & D".into();
        let text = message(decode_library(&read, &[&spec], Flavour::R));
        assert!(
            text.contains("CLK & & D") && text.contains("DFFHQNx2_ASAP7_75t_R"),
            "{text}"
        );
    }

    #[test]
    fn missing_reference_fails() {
        let spec = dff();
        let decoded = decode_library(&library(&spec, &FLAT), &[&spec], Flavour::R).unwrap();
        let mut references = references(&spec, &FLAT);
        let lost = states::enumerate(&spec).unwrap()[3].clone();
        references.remove(&(spec.full_name(Flavour::R), lost.clone()));
        let text = message(compare_written(&decoded, &references, &limits()));
        assert!(text.contains(&lost.label()), "{text}");

        let mut references = self::references(&spec, &FLAT);
        references.insert((spec.full_name(Flavour::R), lost), f64::NAN);
        assert!(compare_written(&decoded, &references, &limits()).is_err());
    }

    #[test]
    fn duplicate_or_missing_state_fails() {
        let spec = dff();
        let order = states::enumerate(&spec).unwrap();

        let mut read = library(&spec, &FLAT);
        read.cells[0].leakage[1].0 = read.cells[0].leakage[0].0.clone();
        let text = message(decode_library(&read, &[&spec], Flavour::R));
        assert!(text.contains("both select"), "{text}");

        let mut read = library(&spec, &FLAT);
        read.cells[0].leakage.remove(3);
        let text = message(decode_library(&read, &[&spec], Flavour::R));
        assert!(
            text.contains("no leakage_power group") && text.contains(&order[3].label()),
            "{text}"
        );
    }

    #[test]
    fn library_mismatch_fails() {
        let spec = dff();
        let mut read = library(&spec, &FLAT);
        read.attributes.remove("leakage_power_unit");
        assert!(message(decode_library(&read, &[&spec], Flavour::R)).contains("leakage_power_unit"));

        let read = library(&spec, &FLAT);
        assert!(message(decode_library(&read, &[&spec], Flavour::L)).contains("DFFHQNx2_ASAP7_75t_L"));
        assert!(message(decode_library(&read, &[], Flavour::R)).contains("not one of the checked cells"));

        let mut empty = library(&spec, &FLAT);
        empty.cells.clear();
        let decoded = decode_library(&empty, &[], Flavour::R).unwrap();
        assert!(compare_written(&decoded, &BTreeMap::new(), &limits()).is_err());
    }

    #[test]
    fn pending_rows() {
        let ordinary = "# open items\n\notis:DFFLQNx1_ASAP7_75t_R/tt_25/present  not built yet\notis:kit:offset    tool: the class bound is the project's own\n";
        assert_eq!(check_pending_text(ordinary).unwrap(), 2);

        for key in [
            "otis:held_out",
            "otis:Held-Out:DFFHQNx2",
            "written_liberty",
            "otis:WRITTEN-LIBERTY:tt_90",
            "otis:kit_median",
            "Kit-Median",
        ] {
            let text = message(check_pending_text(&format!(
                "{ordinary}{key}   waiting for the reference runs\n"
            )));
            assert!(text.contains("line 5") && text.contains(key), "{text}");
        }

        let text = message(check_pending_text("otis:DFFHQNx2_ASAP7_75t_R/tt_25/present\n"));
        assert!(text.contains("line 1") && text.contains("no reason"), "{text}");
        assert!(check_pending(&project("signoff/absent_pending")).is_err());
    }

    #[test]
    fn written_library_end_to_end() {
        use crate::liberty::{CellModel, LibraryModel};
        use crate::solver::StateResult;

        let spec = dff();
        let order = states::enumerate(&spec).unwrap();
        let powers = [250.0, 261.0, 285.0, 273.0, 230.0, 244.0, 298.0, 219.0];
        let header = crate::liberty::header::tests::header();
        let results = order
            .iter()
            .zip(powers)
            .map(|(state, power)| StateResult {
                state: state.clone(),
                supply_current: 0.0,
                input_currents: BTreeMap::new(),
                power: power * 1e-12,
                voltages: BTreeMap::new(),
                newton_iterations: 0,
                transient_steps: 0,
            })
            .collect();
        let model = LibraryModel {
            flavour: Flavour::R,
            process: crate::config::Process::TT,
            temperature: 25.0,
            vdd: 0.7,
            header: &header,
            cells: vec![CellModel {
                spec: &spec,
                full_name: spec.full_name(Flavour::R),
                area: 0.30618,
                capacitance: [("CLK".to_string(), 0.5e-15), ("D".to_string(), 0.6e-15)].into(),
                states: results,
            }],
        };
        let text = liberty::write(&model).unwrap();
        let references = references(&spec, &powers);

        let decoded = decode_library(&liberty::read(&text).unwrap(), &[&spec], Flavour::R).unwrap();
        assert_eq!(decoded.vdd, 0.7);
        let report = compare_written(&decoded, &references, &limits()).unwrap();
        assert!(report.pass(), "{}", report.summary());
        assert!(report.worst.share() < 1e-9);

        // IQ written as IQN in one when leaves two groups on one state
        let when = order[0].when();
        let swapped_when = if when.contains("!IQN") {
            when.replace("!IQN", "!IQ")
        } else {
            when.replace("!IQ", "!IQN")
        };
        let swapped = text.replace(&format!("\"{when}\""), &format!("\"{swapped_when}\""));
        assert_ne!(swapped, text);
        let text = message(decode_library(&liberty::read(&swapped).unwrap(), &[&spec], Flavour::R));
        assert!(text.contains("both select"), "{text}");
    }
}
