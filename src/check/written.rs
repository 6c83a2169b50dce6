use crate::check::error::{allowed_error, print_precision, worst_error, StateError};
use crate::check::identity::{self, closest_text, Closest, Mistaken};
use crate::check::limits::WrittenLimits;
use crate::conditions::{format_number, library_name, operating_conditions_name};
use crate::config::{CellSpec, Flavour, Process};
use crate::liberty::{self, LibertyHeader, ReadGroup, ReadLibrary};
use crate::states::{self, State};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

// CONDITIONS OF THE RUN

/// What a library of the run must carry: units and supply of the kit's shipped header, temperature
/// of the corner in otis.toml. Nothing here is taken from the library under test.
#[derive(Clone, Debug, PartialEq)]
pub struct RunConditions {
    pub flavour: Flavour,
    pub library: String,
    pub operating_conditions: String,
    pub units: BTreeMap<String, String>,
    pub nom_voltage: f64, // voltage_unit
    pub nom_process: f64,
    pub temperature: f64, // degC
    pub vdd: f64,         // V
    pub power_scale: f64, // W per leakage_power_unit
}

impl RunConditions {
    pub fn new(header: &LibertyHeader, flavour: Flavour, process: Process, temperature: f64) -> Result<Self> {
        for key in liberty::UNIT_ATTRIBUTES {
            header.unit(key)?;
        }
        let voltage_scale = liberty::unit_scale(header.unit("voltage_unit")?, "V")?;
        let power_scale = liberty::unit_scale(header.unit("leakage_power_unit")?, "W")?;
        let vdd = header.nom_voltage * voltage_scale;
        if !(vdd.is_finite() && vdd > 0.0) {
            bail!("nom_voltage {} of {} is not a positive voltage", header.nom_voltage, header.file.display());
        }
        if !temperature.is_finite() {
            bail!("temperature {temperature} of the run is not a number");
        }
        Ok(RunConditions {
            flavour,
            library: library_name(flavour.name(), process.lower(), vdd, temperature),
            operating_conditions: operating_conditions_name(vdd, temperature),
            units: header.units.clone(),
            nom_voltage: header.nom_voltage,
            nom_process: header.nom_process,
            temperature,
            vdd,
            power_scale,
        })
    }
}

fn same_number(text: &str, expected: f64) -> bool {
    match text.trim().parse::<f64>() {
        Ok(value) => (value - expected).abs() <= print_precision(expected),
        Err(_) => false,
    }
}

fn differs(problems: &mut Vec<String>, what: &str, library: Option<&String>, run: &str) {
    match library {
        Some(value) => problems.push(format!("{what} is {value} in the library and {run} in the run")),
        None => problems.push(format!("{what} is missing from the library; the run's is {run}")),
    }
}

fn number_attribute(problems: &mut Vec<String>, what: &str, value: Option<&String>, expected: f64) {
    if !value.is_some_and(|v| same_number(v, expected)) {
        differs(problems, what, value, &format_number(expected));
    }
}

fn text_attribute(problems: &mut Vec<String>, what: &str, value: Option<&String>, expected: &str) {
    if value.map(|v| v.trim()) != Some(expected) {
        differs(problems, what, value, expected);
    }
}

const DELAY_MODEL: &str = "table_lookup"; // the writer's

/// Every attribute of the writer's header must be present and equal to the run's, and a missing
/// one is a fault by its name.
pub fn header_problems(library: &ReadLibrary, run: &RunConditions) -> Vec<String> {
    let mut problems = Vec::new();
    if library.name != run.library {
        problems.push(format!("library name is {} and the run's is {}", library.name, run.library));
    }

    let attributes = &library.attributes;
    text_attribute(&mut problems, "delay_model", attributes.get("delay_model"), DELAY_MODEL);

    // UNITS
    for (key, expected) in &run.units {
        text_attribute(&mut problems, key, attributes.get(key), expected.trim());
    }
    for (key, value) in attributes {
        if key.ends_with("_unit") && !run.units.contains_key(key) {
            problems.push(format!("{key} is {value} in the library and the run sets no such unit"));
        }
    }

    // NOMINAL CONDITIONS
    number_attribute(&mut problems, "nom_voltage", attributes.get("nom_voltage"), run.nom_voltage);
    number_attribute(&mut problems, "nom_temperature", attributes.get("nom_temperature"), run.temperature);
    number_attribute(&mut problems, "nom_process", attributes.get("nom_process"), run.nom_process);
    number_attribute(&mut problems, "voltage_map of VDD", library.voltage_map.get("VDD"), run.nom_voltage);
    number_attribute(&mut problems, "voltage_map of VSS", library.voltage_map.get("VSS"), 0.0);

    // OPERATING CONDITIONS
    match library.operating_conditions.as_slice() {
        [group] => {
            if group.name != run.operating_conditions {
                problems.push(format!(
                    "operating_conditions is named {} in the library and {} in the run",
                    group.name, run.operating_conditions
                ));
            }
            for (key, expected) in [
                ("process", run.nom_process),
                ("temperature", run.temperature),
                ("voltage", run.nom_voltage),
            ] {
                let what = format!("{key} of operating_conditions ({})", group.name);
                number_attribute(&mut problems, &what, group.attributes.get(key), expected);
            }
        }
        groups => problems.push(format!(
            "the library has {} operating_conditions groups; the run's is one, {}",
            groups.len(),
            run.operating_conditions
        )),
    }
    text_attribute(
        &mut problems,
        "default_operating_conditions",
        attributes.get("default_operating_conditions"),
        &run.operating_conditions,
    );
    problems
}

// DECODING

#[derive(Clone, Debug, PartialEq)]
pub struct WrittenState {
    pub cell: String,
    pub state: State,
    pub when: String,
    pub written: f64, // W
}

// each state of each cell once, and every departure from the run or the writer's form
#[derive(Clone, Debug, PartialEq)]
pub struct DecodedLibrary {
    pub library: String,
    pub vdd: f64, // V, the run's
    pub states: Vec<WrittenState>,
    pub problems: Vec<String>,
}

fn pg_pin_problems(cell: &liberty::ReadCell) -> Vec<String> {
    let mut problems = Vec::new();
    for (name, kind) in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        let pin: Option<&ReadGroup> = cell.pg_pins.iter().find(|p| p.name == name);
        let Some(pin) = pin else {
            problems.push(format!("cell {} has no pg_pin ({name})", cell.name));
            continue;
        };
        for (key, expected) in [("pg_type", kind), ("voltage_name", name)] {
            let value = pin.attributes.get(key);
            if value.map(String::as_str) != Some(expected) {
                differs(&mut problems, &format!("{key} of pg_pin ({name}) of cell {}", cell.name), value, expected);
            }
        }
    }
    problems
}

/// Values are decoded in the run's units. A library that lacks a cell or a state, or selects one
/// state twice, cannot be compared and is an error.
pub fn decode_library(library: &ReadLibrary, specs: &[&CellSpec], run: &RunConditions) -> Result<DecodedLibrary> {
    let mut problems = header_problems(library, run);

    let by_name: BTreeMap<String, &CellSpec> = specs.iter().map(|s| (s.full_name(run.flavour), *s)).collect();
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
        problems.extend(pg_pin_problems(cell));

        if let Some(group) = cell.unconditional.first() {
            bail!("{}: leakage_power on line {} has no when", context(), group.line);
        }
        let all = states::enumerate(spec).with_context(context)?;
        let mut seen: BTreeMap<State, Vec<(&str, f64)>> = BTreeMap::new();
        for group in &cell.leakage {
            let when = &group.when;
            let state = states::decode_when(spec, when)
                .with_context(|| format!("when \"{when}\" on line {}", group.line))
                .with_context(context)?;
            if !all.contains(&state) {
                bail!(
                    "{}: \"{when}\" selects {}, which is not a state of the cell",
                    context(),
                    state.label()
                );
            }

            // OpenSTA 3.1.0 takes a positive IQ as 1 and IQN as 0 (design review P4)
            let forms = states::forms(spec, &state).with_context(context)?;
            let earlier = seen.entry(state.clone()).or_default();
            if let Some((first, _)) = earlier.iter().find(|(first, _)| *first == when || forms.len() == 1) {
                bail!(
                    "{}: \"{first}\" and \"{when}\" both select state {}",
                    context(),
                    state.label()
                );
            }
            earlier.push((when, group.value));
            if !forms.contains(when) {
                problems.push(format!(
                    "cell {} line {}: when \"{when}\" selects {} but is not the writer's form \"{}\"; only that form, pins in cells.toml order and the stored state last as !IQ or !IQN, is read right by OpenSTA 3.1.0",
                    cell.name,
                    group.line,
                    state.label(),
                    forms.join("\" or \"")
                ));
            }
            if group.related_pg_pin.as_deref() != Some("VDD") {
                differs(
                    &mut problems,
                    &format!("related_pg_pin of \"{when}\" in cell {} (line {})", cell.name, group.line),
                    group.related_pg_pin.as_ref(),
                    "VDD",
                );
            }
            decoded.push(WrittenState {
                cell: cell.name.clone(),
                state,
                when: when.clone(),
                written: group.value * run.power_scale,
            });
        }

        // FORCED STATES UNDER BOTH LITERALS
        let mut per_state = Vec::with_capacity(all.len());
        for state in &all {
            let Some(groups) = seen.get(state) else {
                bail!("{}: no leakage_power group for state {}", context(), state.label());
            };
            let forms = states::forms(spec, state).with_context(context)?;
            for form in forms.iter().filter(|_| forms.len() > 1) {
                if !groups.iter().any(|(when, _)| when == form) {
                    problems.push(format!(
                        "cell {} has no group \"{form}\" for state {}, which clear or preset force; report_power needs it under !IQ and !IQN",
                        cell.name,
                        state.label()
                    ));
                }
            }
            if groups.iter().any(|(_, value)| *value != groups[0].1) {
                problems.push(format!(
                    "cell {} gives state {} the values {}; one state has one value",
                    cell.name,
                    state.label(),
                    groups.iter().map(|(_, value)| format_number(*value)).collect::<Vec<_>>().join(" and ")
                ));
            }
            per_state.push(groups.iter().map(|(_, value)| value).sum::<f64>() / groups.len() as f64);
        }

        // MEAN OVER THE STATES
        let values = per_state;
        let mean = values.iter().sum::<f64>() / values.len() as f64;
        match cell.cell_leakage_power {
            None => problems.push(format!(
                "cell {} has no cell_leakage_power; the mean of its states is {}",
                cell.name,
                format_number(mean)
            )),
            Some(total) => {
                // The printed groups move the mean by at most their mean print precision, and the
                // writer rounded its own mean at that mean's sixth digit
                let groups = values.iter().map(|v| print_precision(*v)).sum::<f64>() / values.len() as f64;
                let allowed = groups + print_precision(mean.abs() + groups);
                if (total - mean).abs() > allowed {
                    problems.push(format!(
                        "cell_leakage_power of cell {} is {} and the mean of its {} states is {}, {:.3e} apart where printing allows {:.3e}",
                        cell.name,
                        format_number(total),
                        values.len(),
                        format_number(mean),
                        (total - mean).abs(),
                        allowed
                    ));
                }
            }
        }
    }
    Ok(DecodedLibrary {
        library: library.name.clone(),
        vdd: run.vdd,
        states: decoded,
        problems,
    })
}

// COMPARISON

#[derive(Clone, Debug, PartialEq)]
pub struct WrittenReport {
    pub library: String,
    pub compared: usize, // groups, a forced state's two among them
    pub states: usize,
    /// The state with the largest error against its allowance.
    pub worst: StateError,
    /// Every state over its allowance, in library order.
    pub failures: Vec<StateError>,
    pub judged: usize,     // partner pairs
    pub not_judged: usize, // partner pairs within the resolution
    /// The judged value nearest its partner's reference, as its distance to its own reference
    /// over that to its partner's (1 or more fails).
    pub closest: Option<Closest>,
    pub mistaken: Vec<Mistaken>,
    pub problems: Vec<String>,
}

impl WrittenReport {
    pub fn pass(&self) -> bool {
        self.failures.is_empty() && self.mistaken.is_empty() && self.problems.is_empty()
    }

    pub fn summary(&self) -> String {
        let worst = &self.worst;
        format!(
            "written-liberty {} {}: {} groups of {} states, worst {} {} ({}) written {:.4e} W against {:.4e} W, error {:.3}% of the reference, {:.3e} W of {:.3e} W allowed; {} over the bound; identity {} partner pairs judged, {} not judged, {} nearer the partner{}; {} library faults",
            self.library,
            if self.pass() { "PASS" } else { "FAIL" },
            self.compared,
            self.states,
            worst.cell,
            worst.state.label(),
            worst.when,
            worst.written,
            worst.reference,
            100.0 * worst.share(),
            worst.error,
            worst.allowed,
            self.failures.len(),
            self.judged,
            self.not_judged,
            self.mistaken.len(),
            closest_text(&self.closest),
            self.problems.len()
        )
    }

    pub fn lines(&self) -> Vec<String> {
        let mut lines = vec![self.summary()];
        for failure in &self.failures {
            lines.push(format!(
                "  over the bound: {} {} written {:.4e} W, reference {:.4e} W ({:.2}%)",
                failure.cell,
                failure.state.label(),
                failure.written,
                failure.reference,
                100.0 * failure.share()
            ));
        }
        for entry in &self.mistaken {
            lines.push(format!(
                "  nearer the partner: {} {} written {:.4e} W, own reference {:.4e} W, {} reference {:.4e} W",
                entry.cell,
                entry.state.label(),
                entry.written,
                entry.reference,
                entry.partner.label(),
                entry.partner_reference
            ));
        }
        for problem in &self.problems {
            lines.push(format!("  library fault: {problem}"));
        }
        lines
    }
}

/// References in W by cell and state. A state without a usable reference is an error, never a
/// pass.
pub fn compare_written(
    decoded: &DecodedLibrary,
    reference: &BTreeMap<(String, State), f64>,
    limits: &WrittenLimits,
) -> Result<WrittenReport> {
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
            allowed: allowed_error(value, limits.worst_error_pct, limits.floor_pa, decoded.vdd),
        });
    }

    // IDENTITY
    let partners = identity::judge(&errors, decoded.vdd);

    let worst = worst_error(&errors)
        .cloned()
        .ok_or_else(|| anyhow!("library {} has no leakage_power group", decoded.library))?;
    let failures = errors.into_iter().filter(|e| !e.passes()).collect::<Vec<_>>();
    Ok(WrittenReport {
        library: decoded.library.clone(),
        compared: decoded.states.len(),
        states: decoded
            .states
            .iter()
            .map(|entry| (&entry.cell, &entry.state))
            .collect::<std::collections::BTreeSet<_>>()
            .len(),
        worst,
        failures,
        judged: partners.judged,
        not_judged: partners.not_judged,
        closest: partners.closest,
        mistaken: partners.mistaken,
        problems: decoded.problems.clone(),
    })
}

// over every library of the run
#[derive(Clone, Debug, Default, PartialEq)]
pub struct WrittenTotals {
    pub libraries: usize,
    pub failed: Vec<String>, // library names
    pub groups: usize,
    pub states: usize,
    pub worst: Option<(String, StateError)>,
    pub judged: usize,
    pub not_judged: usize,
    pub closest: Option<Closest>,
}

impl WrittenTotals {
    pub fn add(&mut self, report: &WrittenReport) {
        self.libraries += 1;
        if !report.pass() {
            self.failed.push(report.library.clone());
        }
        self.groups += report.compared;
        self.states += report.states;
        self.judged += report.judged;
        self.not_judged += report.not_judged;
        if let Some(closest) = &report.closest {
            if closest.nearer(&self.closest) {
                self.closest = Some(closest.clone());
            }
        }
        let larger = match &self.worst {
            Some((_, worst)) => report.worst.load() > worst.load(),
            None => true,
        };
        if larger {
            self.worst = Some((report.library.clone(), report.worst.clone()));
        }
    }

    // a library that could not be read or decoded
    pub fn add_unread(&mut self, library: &str) {
        self.libraries += 1;
        self.failed.push(library.to_string());
    }

    /// The written library at path decoded for the run. One that cannot be read, parsed or
    /// decoded fails here, and its report line is the error.
    pub fn read_library(&mut self, path: &Path, specs: &[&CellSpec], run: &RunConditions) -> Result<DecodedLibrary, String> {
        let within = || format!("in {}", path.display());
        std::fs::read_to_string(path)
            .with_context(|| format!("cannot read written library {}", path.display()))
            .and_then(|text| liberty::read(&text).with_context(within))
            .and_then(|library| decode_library(&library, specs, run).with_context(within))
            .map_err(|error| {
                self.add_unread(&run.library);
                format!("written-liberty {} FAIL: {error:#}", run.library)
            })
    }

    pub fn pass(&self) -> bool {
        self.libraries > 0 && self.failed.is_empty() && self.worst.is_some()
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::check::identity::pair_resolution;
    use crate::config::Cells;
    use crate::liberty::header::tests::header;
    use crate::liberty::{CellModel, LibraryModel};
    use crate::solver::StateResult;
    use crate::states::tests::{described, dff};
    use std::path::Path;

    fn project(path: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
    }

    pub(crate) fn limits() -> WrittenLimits {
        WrittenLimits {
            worst_error_pct: 5.0,
            floor_pa: 1.0,
        }
    }

    pub(crate) fn run() -> RunConditions {
        RunConditions::new(&header(), Flavour::R, Process::TT, 25.0).unwrap()
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    /// The writer's text for DFFHQNx2 (R, TT, 0.7 V, 25 degC) with the given values in pW, in
    /// enumeration order.
    pub(crate) fn written_text(spec: &CellSpec, powers: &[f64]) -> String {
        let order = states::enumerate(spec).unwrap();
        assert_eq!(order.len(), powers.len());
        let header = header();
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
            process: Process::TT,
            temperature: 25.0,
            vdd: 0.7,
            header: &header,
            cells: vec![CellModel {
                spec,
                full_name: spec.full_name(Flavour::R),
                area: 0.30618,
                capacitance: spec
                    .inputs()
                    .map(|pin| (pin.name.clone(), if pin.name == "D" { 0.6e-15 } else { 0.5e-15 }))
                    .collect(),
                states: results,
            }],
        };
        liberty::write(&model).unwrap()
    }

    /// A read library of DFFHQNx2 (R) with exactly the given values in pW, in enumeration order,
    /// and cell_leakage_power their mean.
    fn library(spec: &CellSpec, written: &[f64]) -> ReadLibrary {
        let mut read = liberty::read(&written_text(spec, &FLAT)).unwrap();
        let cell = &mut read.cells[0];
        for (group, value) in cell.leakage.iter_mut().zip(written) {
            group.value = *value;
        }
        cell.cell_leakage_power = Some(written.iter().sum::<f64>() / written.len() as f64);
        read
    }

    pub(crate) fn references(spec: &CellSpec, picowatts: &[f64]) -> BTreeMap<(String, State), f64> {
        states::enumerate(spec)
            .unwrap()
            .into_iter()
            .zip(picowatts)
            .map(|(s, p)| ((spec.full_name(Flavour::R), s), p * 1e-12))
            .collect()
    }

    fn decode(read: &ReadLibrary, spec: &CellSpec) -> DecodedLibrary {
        decode_library(read, &[spec], &run()).unwrap()
    }

    fn compare_read(spec: &CellSpec, read: &ReadLibrary, reference: &[f64]) -> WrittenReport {
        compare_written(&decode(read, spec), &references(spec, reference), &limits()).unwrap()
    }

    fn compare(spec: &CellSpec, written: &[f64], reference: &[f64]) -> WrittenReport {
        compare_read(spec, &library(spec, written), reference)
    }

    /// Problems of the writer's text after one edit.
    fn edited(spec: &CellSpec, from: &str, to: &str) -> Vec<String> {
        let text = written_text(spec, &TT_25);
        assert!(text.contains(from), "{from}");
        let read = liberty::read(&text.replacen(from, to, 1)).unwrap();
        decode(&read, spec).problems
    }

    const FLAT: [f64; 8] = [1000.0; 8];

    // DFFHQNx2 R as written at TT 25 degC, pW
    pub(crate) const TT_25: [f64; 8] = [198.555, 228.922, 223.879, 214.814, 182.488, 210.15, 187.0, 190.0];

    // CONDITIONS OF THE RUN

    #[test]
    fn written_library_matches_the_run() {
        let spec = dff();
        let read = liberty::read(&written_text(&spec, &TT_25)).unwrap();
        let decoded = decode(&read, &spec);
        assert_eq!(decoded.problems, Vec::<String>::new());
        assert_eq!(decoded.vdd, 0.7);
        assert_eq!(decoded.states[0].written, 198.555e-12);
    }

    fn one_problem(problems: Vec<String>, expected: &[&str]) {
        assert_eq!(problems.len(), 1, "{problems:?}");
        for part in expected {
            assert!(problems[0].contains(part), "'{}' lacks '{part}'", problems[0]);
        }
    }

    #[test]
    fn supply_of_the_library_is_not_taken() {
        // A raised state with nom_voltage 70 once passed against a floor of 1 pA at 70 V
        let spec = dff();
        let text = written_text(&spec, &TT_25)
            .replace("nom_voltage : 0.7;", "nom_voltage : 70;")
            .replace("value : 198.555;", "value : 250;");
        let read = liberty::read(&text).unwrap();
        let decoded = decode(&read, &spec);
        assert_eq!(decoded.problems.len(), 2, "{:?}", decoded.problems);
        assert_eq!(decoded.problems[0], "nom_voltage is 70 in the library and 0.7 in the run");
        assert!(decoded.problems[1].starts_with("cell_leakage_power of cell DFFHQNx2_ASAP7_75t_R is 204.476"));
        let report = compare_written(&decoded, &references(&spec, &TT_25), &limits()).unwrap();
        assert!(!report.pass());
        assert_eq!(report.failures.len(), 1);
        assert!((report.worst.allowed - 0.05 * 198.555e-12).abs() < 1e-24);
        assert!(report.lines().iter().any(|l| l.contains("library fault: nom_voltage")));
    }

    #[test]
    fn header_departures_fail() {
        let spec = dff();
        one_problem(
            edited(&spec, "nom_temperature : 25;", "nom_temperature : 90;"),
            &["nom_temperature is 90 in the library and 25 in the run"],
        );
        one_problem(edited(&spec, "  nom_temperature : 25;\n", ""), &["nom_temperature is missing"]);
        one_problem(
            edited(&spec, "leakage_power_unit : \"1pW\";", "leakage_power_unit : \"1nW\";"),
            &["leakage_power_unit is 1nW in the library and 1pW in the run"],
        );
        one_problem(
            edited(&spec, "capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);"),
            &["capacitive_load_unit is 1,pf", "1,ff in the run"],
        );
        one_problem(edited(&spec, "  time_unit : \"1ps\";\n", ""), &["time_unit is missing"]);
        one_problem(
            edited(&spec, "  time_unit", "  energy_unit : \"1fJ\";\n  time_unit"),
            &["energy_unit", "sets no such unit"],
        );
        one_problem(
            edited(&spec, "    temperature : 25;", "    temperature : 90;"),
            &["temperature of operating_conditions (PVT_0P7V_25C) is 90 in the library and 25 in the run"],
        );
        one_problem(
            edited(&spec, "    voltage : 0.7;", "    voltage : 0.77;"),
            &["voltage of operating_conditions", "0.77"],
        );
        one_problem(
            edited(&spec, "    process : 1;", "    process : 2;"),
            &["process of operating_conditions"],
        );
        one_problem(edited(&spec, "nom_process : 1;", "nom_process : 3;"), &["nom_process is 3"]);
        one_problem(edited(&spec, "  nom_process : 1;\n", ""), &["nom_process is missing from the library; the run's is 1"]);
        one_problem(
            edited(&spec, "default_operating_conditions : PVT_0P7V_25C;", "default_operating_conditions : PVT_0P7V_90C;"),
            &["default_operating_conditions is PVT_0P7V_90C"],
        );
        one_problem(
            edited(&spec, "  default_operating_conditions : PVT_0P7V_25C;\n", ""),
            &["default_operating_conditions is missing from the library; the run's is PVT_0P7V_25C"],
        );
        one_problem(edited(&spec, "voltage_map (VDD, 0.7);", "voltage_map (VDD, 0.8);"), &["voltage_map of VDD is 0.8"]);

        // Renamed, the group no longer matches the run and neither does the default
        one_problem(
            edited(&spec, "operating_conditions (PVT_0P7V_25C)", "operating_conditions (PVT_0P7V_90C)"),
            &["named PVT_0P7V_90C in the library and PVT_0P7V_25C in the run"],
        );
        let problems = edited(&spec, "  operating_conditions (PVT_0P7V_25C) {\n    process : 1;\n    temperature : 25;\n    voltage : 0.7;\n  }\n", "");
        assert!(problems.iter().any(|p| p.contains("0 operating_conditions groups")), "{problems:?}");
        let problems = edited(&spec, "library (otis_seq_R_tt_0p70v_25c)", "library (otis_seq_R_tt_0p70v_90c)");
        one_problem(problems, &["library name is otis_seq_R_tt_0p70v_90c"]);
    }

    // every line of the writer's header, a change of it and the name its fault gives
    const HEADER: [(&str, &str, &str); 18] = [
        ("library (otis_seq_R_tt_0p70v_25c) {", "library (otis_seq_R_tt_0p70v_90c) {", "library name"),
        ("  delay_model : table_lookup;", "  delay_model : generic_cmos;", "delay_model"),
        ("  capacitive_load_unit (1,ff);", "  capacitive_load_unit (1,pf);", "capacitive_load_unit"),
        ("  current_unit : \"1mA\";", "  current_unit : \"1uA\";", "current_unit"),
        ("  leakage_power_unit : \"1pW\";", "  leakage_power_unit : \"1nW\";", "leakage_power_unit"),
        ("  pulling_resistance_unit : \"1kohm\";", "  pulling_resistance_unit : \"1ohm\";", "pulling_resistance_unit"),
        ("  time_unit : \"1ps\";", "  time_unit : \"1ns\";", "time_unit"),
        ("  voltage_unit : \"1V\";", "  voltage_unit : \"1mV\";", "voltage_unit"),
        ("  voltage_map (VDD, 0.7);", "  voltage_map (VDD, 0.8);", "voltage_map of VDD"),
        ("  voltage_map (VSS, 0);", "  voltage_map (VSS, 0.1);", "voltage_map of VSS"),
        ("  nom_process : 1;", "  nom_process : 3;", "nom_process"),
        ("  nom_temperature : 25;", "  nom_temperature : 90;", "nom_temperature"),
        ("  nom_voltage : 0.7;", "  nom_voltage : 0.77;", "nom_voltage"),
        ("  operating_conditions (PVT_0P7V_25C) {", "  operating_conditions (PVT_0P7V_90C) {", "operating_conditions"),
        ("    process : 1;", "    process : 2;", "process of operating_conditions (PVT_0P7V_25C)"),
        ("    temperature : 25;", "    temperature : 90;", "temperature of operating_conditions (PVT_0P7V_25C)"),
        ("    voltage : 0.7;", "    voltage : 0.77;", "voltage of operating_conditions (PVT_0P7V_25C)"),
        ("  default_operating_conditions : PVT_0P7V_25C;", "  default_operating_conditions : PVT_0P7V_90C;", "default_operating_conditions"),
    ];

    const CONDITIONS: &str = "  operating_conditions (PVT_0P7V_25C) {\n    process : 1;\n    temperature : 25;\n    voltage : 0.7;\n  }\n";

    /// The report of the writer's text with one whole line replaced, every value on its reference.
    fn line_edited(spec: &CellSpec, line: &str, to: &str) -> WrittenReport {
        let text = format!("\n{}", written_text(spec, &TT_25));
        let from = format!("\n{line}\n");
        assert_eq!(text.matches(&from).count(), 1, "{line}");
        let read = liberty::read(&text.replacen(&from, &format!("\n{to}"), 1)).unwrap();
        compare_read(spec, &read, &TT_25)
    }

    /// A library fault with every value right must fail the library, and must name its part.
    fn fails_on_fault_alone(report: &WrittenReport, expected: &[&str]) {
        assert!(report.failures.is_empty() && report.mistaken.is_empty(), "{:?}", report.lines());
        assert_eq!(report.problems.len(), 1, "{:?}", report.problems);
        for part in expected {
            assert!(report.problems[0].contains(part), "'{}' lacks '{part}'", report.problems[0]);
        }
        assert!(!report.pass(), "{:?}", report.lines());
        assert!(report.summary().contains(" FAIL: "), "{}", report.summary());
    }

    #[test]
    fn every_header_attribute_of_the_writer_is_required() {
        let spec = dff();
        let text = written_text(&spec, &TT_25);
        let header: Vec<&str> = text.lines().take_while(|line| !line.starts_with("  cell (")).collect();
        let listed: Vec<&str> = HEADER.iter().map(|(line, _, _)| *line).chain(["  }"]).collect();
        assert_eq!(header.len(), listed.len(), "{header:?}");
        for line in &header {
            assert!(listed.contains(line), "the writer's header line '{line}' has no case");
        }

        for (line, changed, name) in HEADER {
            fails_on_fault_alone(&line_edited(&spec, line, &format!("{changed}\n")), &[name]);
            match line {
                _ if line.starts_with("library (") => {}
                _ if line.starts_with("  operating_conditions (") => {
                    let read = liberty::read(&text.replacen(CONDITIONS, "", 1)).unwrap();
                    fails_on_fault_alone(
                        &compare_read(&spec, &read, &TT_25),
                        &["the library has 0 operating_conditions groups; the run's is one, PVT_0P7V_25C"],
                    );
                }
                _ => fails_on_fault_alone(&line_edited(&spec, line, ""), &[name, "is missing from the library"]),
            }
        }

        // A second group, even one equal to the run's
        let read = liberty::read(&text.replacen(CONDITIONS, &CONDITIONS.repeat(2), 1)).unwrap();
        fails_on_fault_alone(&compare_read(&spec, &read, &TT_25), &["2 operating_conditions groups"]);
        let second = CONDITIONS.replace("PVT_0P7V_25C", "PVT_0P7V_90C").replace("25;", "90;");
        let read = liberty::read(&text.replacen(CONDITIONS, &format!("{CONDITIONS}{second}"), 1)).unwrap();
        fails_on_fault_alone(&compare_read(&spec, &read, &TT_25), &["2 operating_conditions groups"]);
    }

    // LIBRARY FAULTS AT THE VERDICT

    #[test]
    fn voltage_map_of_vss_fails_the_check() {
        let spec = dff();
        for changed in ["  voltage_map (VSS, 0.1);\n", "  voltage_map (VSS, -0.7);\n", ""] {
            fails_on_fault_alone(&line_edited(&spec, "  voltage_map (VSS, 0);", changed), &["voltage_map of VSS"]);
        }
    }

    #[test]
    fn voltage_name_of_pg_pin_fails_the_check() {
        let spec = dff();
        let text = written_text(&spec, &TT_25);
        for (pin, other) in [("VDD", "VSS"), ("VSS", "VDD")] {
            let kind = if pin == "VDD" { "primary_power" } else { "primary_ground" };
            let from = format!("    pg_pin ({pin}) {{\n      pg_type : {kind};\n      voltage_name : \"{pin}\";\n");
            assert!(text.contains(&from), "{from}");
            let named = format!("voltage_name of pg_pin ({pin}) of cell DFFHQNx2_ASAP7_75t_R");
            for to in [
                format!("    pg_pin ({pin}) {{\n      pg_type : {kind};\n      voltage_name : \"{other}\";\n"),
                format!("    pg_pin ({pin}) {{\n      pg_type : {kind};\n"),
            ] {
                let read = liberty::read(&text.replacen(&from, &to, 1)).unwrap();
                fails_on_fault_alone(&compare_read(&spec, &read, &TT_25), &[&named]);
            }
        }
    }

    #[test]
    fn values_are_decoded_in_the_run_units() {
        // A library in nW is read in the kit's pW and fails on its unit and on every value
        let spec = dff();
        let text = written_text(&spec, &TT_25).replace("leakage_power_unit : \"1pW\";", "leakage_power_unit : \"1nW\";");
        let report = compare_read(&spec, &liberty::read(&text).unwrap(), &TT_25.map(|p| p * 1000.0));
        assert_eq!(report.failures.len(), 8);
        assert_eq!(report.problems.len(), 1);
    }

    #[test]
    fn print_precision_of_six_digits() {
        for (value, precision) in [(198.555, 5e-4), (1000.0, 5e-3), (999.999, 5e-4), (0.7, 5e-7), (-40.0, 5e-5), (1e6, 5.0)] {
            assert!((print_precision(value) / precision - 1.0).abs() < 1e-12, "{value}");
        }
        assert_eq!(print_precision(0.0), 0.0);
        assert!(same_number("0.7", 0.7) && !same_number("0.7000006", 0.7) && same_number("0.7000004", 0.7));
        assert!(!same_number("seven", 0.7));
    }

    // CELL AND GROUPS

    #[test]
    fn cell_leakage_power_is_the_mean() {
        let spec = dff();
        one_problem(
            edited(&spec, "cell_leakage_power : 204.476;", "cell_leakage_power : 1000000;"),
            &["cell_leakage_power of cell DFFHQNx2_ASAP7_75t_R is 1e6", "mean of its 8 states is 204.476"],
        );
        one_problem(edited(&spec, "    cell_leakage_power : 204.476;\n", ""), &["no cell_leakage_power"]);

        // Eight groups of 1000 pW allow 0.005 for the mean and 0.005 for the groups
        let mut read = library(&spec, &FLAT);
        read.cells[0].cell_leakage_power = Some(1000.0099);
        assert!(decode(&read, &spec).problems.is_empty());
        read.cells[0].cell_leakage_power = Some(1000.0101);
        one_problem(decode(&read, &spec).problems, &["cell_leakage_power"]);
        read.cells[0].cell_leakage_power = Some(999.9901);
        assert!(decode(&read, &spec).problems.is_empty());
        read.cells[0].cell_leakage_power = Some(999.9899);
        one_problem(decode(&read, &spec).problems, &["cell_leakage_power"]);
    }

    #[test]
    fn printed_mean_of_the_writer_passes() {
        // Means that round across a power of ten, and values over nine decades
        let spec = dff();
        let mut cases = vec![[99.99996; 8], [99.99994, 99.99994, 99.99994, 99.99994, 99.99996, 99.99996, 99.99996, 99.99996]];
        for exponent in -4..6 {
            let scale = 10f64.powi(exponent);
            cases.push(TT_25.map(|v| v * scale * 1.000_003_7));
            cases.push([9.999_996, 9.999_994, 1.0, 3.333_333_3, 7.777_777, 9.999_999, 5.0, 2.5].map(|v| v * scale));
        }
        for powers in cases {
            let read = liberty::read(&written_text(&spec, &powers)).unwrap();
            let problems = decode(&read, &spec).problems;
            assert!(problems.is_empty(), "{powers:?}: {problems:?}");
        }
    }

    #[test]
    fn related_pg_pin_is_vdd() {
        let spec = dff();
        let problems = edited(&spec, "related_pg_pin : VDD;", "related_pg_pin : VSS;");
        one_problem(problems, &["related_pg_pin of \"!CLK & !D & !IQ\"", "is VSS in the library and VDD in the run"]);
        let problems = edited(&spec, "      related_pg_pin : VDD;\n", "");
        one_problem(problems, &["related_pg_pin", "missing"]);
        let problems = edited(&spec, "pg_type : primary_power;", "pg_type : primary_ground;");
        one_problem(problems, &["pg_type of pg_pin (VDD)", "primary_ground"]);
        let problems = edited(&spec, "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }\n", "");
        one_problem(problems, &["no pg_pin (VSS)"]);
    }

    #[test]
    fn only_the_writers_form_is_read() {
        let spec = dff();
        // The positive literal that OpenSTA 3.1.0 reads as always 1
        let problems = edited(&spec, "when : \"CLK & !D & !IQN\";", "when : \"CLK & !D & IQ\";");
        one_problem(
            problems,
            &["\"CLK & !D & IQ\" selects CLK1_D0_IQ1", "writer's form \"CLK & !D & !IQN\"", "OpenSTA 3.1.0"],
        );
        for other in ["CLK & !D & !IQN & CLK", "!D & CLK & !IQN", "CLK & !D & !QN", "CLK&!D&!IQN", "CLK & !D & !(IQN)"] {
            let problems = edited(&spec, "when : \"CLK & !D & !IQN\";", &format!("when : \"{other}\";"));
            one_problem(problems, &["writer's form"]);
        }
        let problems = edited(&spec, "when : \"CLK & !D & !IQ\";", "when : \"CLK & !D & IQN\";");
        one_problem(problems, &["selects CLK1_D0_IQ0", "\"CLK & !D & !IQ\""]);
    }

    // VALUES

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
        // 5% of 10 pW is 0.5 pW; the floor of 1 pA at the run's 0.7 V is 0.7 pW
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
        for (first, second, worst) in [(1, 6, 1), (6, 1, 6)] {
            let mut written = FLAT;
            written[first] = 1030.0;
            written[second] = 1020.0;
            let mut read = library(&spec, &written);
            assert_eq!(compare_read(&spec, &read, &FLAT).worst.state, order[worst]);
            read.cells[0].leakage.reverse();
            assert_eq!(compare_read(&spec, &read, &FLAT).worst.state, order[worst]);
        }
    }

    // EVERY KIND OF CELL
    const KINDS: [&str; 6] = ["DFFHQNx2", "DFFLQNx1", "DHLx1", "ICGx1", "SDFHx1", "DFFASRHQNx1"];

    // all different, a few hundred pW
    fn distinct(count: usize) -> Vec<f64> {
        (0..count).map(|i| 200.0 + 7.0 * i as f64).collect()
    }

    #[test]
    fn every_kind_decodes_to_its_states() {
        for name in KINDS {
            let spec = described(name);
            let order = states::enumerate(&spec).unwrap();
            let powers = distinct(order.len());
            let read = liberty::read(&written_text(&spec, &powers)).unwrap();
            let decoded = decode(&read, &spec);
            assert!(decoded.problems.is_empty(), "{name}: {:?}", decoded.problems);

            // Each group in writer order, a forced state's two groups together
            let mut expected = Vec::new();
            for (state, power) in order.iter().zip(&powers) {
                for when in states::forms(&spec, state).unwrap() {
                    expected.push((state.clone(), when, *power));
                }
            }
            let found: Vec<(State, String, f64)> = decoded
                .states
                .iter()
                .map(|entry| (entry.state.clone(), entry.when.clone(), (entry.written * 1e12 * 1e6).round() / 1e6))
                .collect();
            assert_eq!(found, expected, "{name}");
            let covered: std::collections::BTreeSet<&State> = decoded.states.iter().map(|e| &e.state).collect();
            assert_eq!(covered.len(), order.len(), "{name}");

            // The check picks the larger of two unequal errors, in either order of the groups
            let last = order.len() - 1;
            for (first, second) in [(0, last), (last, 0)] {
                let mut reference = powers.clone();
                reference[first] *= 0.98;
                reference[second] *= 0.99;
                let mut read = read.clone();
                let report = compare_read(&spec, &read, &reference);
                assert_eq!(report.worst.state, order[first], "{name}");
                read.cells[0].leakage.reverse();
                assert_eq!(compare_read(&spec, &read, &reference).worst.state, order[first], "{name}");
            }
        }
    }

    fn asynchronous_text() -> (CellSpec, String) {
        let spec = described("DFFASRHQNx1");
        let text = written_text(&spec, &distinct(20));
        (spec, text)
    }

    #[test]
    fn forced_states_read_under_both_literals() {
        let (spec, text) = asynchronous_text();
        let decoded = decode(&liberty::read(&text).unwrap(), &spec);
        assert!(decoded.problems.is_empty(), "{:?}", decoded.problems);
        assert_eq!(decoded.states.len(), 8 + 2 * 12);

        // RESETN = 0, SETN = 1, CLK = 0, D = 1: IQ forced to 0
        let cleared: Vec<&WrittenState> = decoded
            .states
            .iter()
            .filter(|e| e.state.label() == "CLK0_D1_RESETN0_SETN1_IQ0")
            .collect();
        assert_eq!(cleared.len(), 2);
        assert_eq!(cleared[0].when, "!CLK & D & !RESETN & SETN & !IQ");
        assert_eq!(cleared[1].when, "!CLK & D & !RESETN & SETN & !IQN");
        assert_eq!(cleared[0].written, cleared[1].written);

        // Only the free states have IQ partners
        let report = compare_read(&spec, &liberty::read(&text).unwrap(), &distinct(20));
        assert!(report.pass(), "{:?}", report.lines());
        assert_eq!(report.judged + report.not_judged, 4);
        assert_eq!((report.compared, report.states), (32, 20));
    }

    #[test]
    fn forced_state_with_one_literal_is_a_fault() {
        let (spec, text) = asynchronous_text();
        let group = "    leakage_power () {\n      when : \"!CLK & D & !RESETN & SETN & !IQN\";\n";
        let at = text.find(group).unwrap();
        let end = at + text[at..].find("    }\n").unwrap() + 6;
        let read = liberty::read(&format!("{}{}", &text[..at], &text[end..])).unwrap();
        let problems = decode(&read, &spec).problems;
        assert_eq!(problems.len(), 1, "{problems:?}");
        assert!(problems[0].contains("no group \"!CLK & D & !RESETN & SETN & !IQN\" for state CLK0_D1_RESETN0_SETN1_IQ0"), "{problems:?}");
    }

    #[test]
    fn forced_state_with_two_values_is_a_fault() {
        let (spec, text) = asynchronous_text();
        let mut read = liberty::read(&text).unwrap();
        let group = read.cells[0]
            .leakage
            .iter_mut()
            .find(|g| g.when == "!CLK & D & !RESETN & SETN & !IQN")
            .unwrap();
        group.value += 1.0;
        let problems = decode(&read, &spec).problems;
        assert!(problems.iter().any(|p| p.contains("gives state CLK0_D1_RESETN0_SETN1_IQ0 the values")), "{problems:?}");
    }

    #[test]
    fn forced_state_twice_under_one_literal_fails() {
        let (spec, text) = asynchronous_text();
        let mut read = liberty::read(&text).unwrap();
        let copy = read.cells[0]
            .leakage
            .iter()
            .find(|g| g.when == "!CLK & D & !RESETN & SETN & !IQ")
            .unwrap()
            .clone();
        read.cells[0].leakage.push(copy);
        let text = message(decode_library(&read, &[&spec], &run()));
        assert!(text.contains("both select state CLK0_D1_RESETN0_SETN1_IQ0"), "{text}");
    }

    #[test]
    fn group_without_when_fails() {
        let spec = dff();
        let mut read = library(&spec, &FLAT);
        let group = read.cells[0].leakage.remove(4);
        read.cells[0].unconditional.push(group);
        let text = message(decode_library(&read, &[&spec], &run()));
        assert!(text.contains("has no when") && text.contains("DFFHQNx2_ASAP7_75t_R"), "{text}");
    }

    #[test]
    fn garbled_when_fails() {
        let spec = dff();
        let mut read = library(&spec, &FLAT);
        read.cells[0].leakage[4].when = "CLK & & D".into();
        let text = message(decode_library(&read, &[&spec], &run()));
        assert!(
            text.contains("CLK & & D") && text.contains("DFFHQNx2_ASAP7_75t_R"),
            "{text}"
        );
    }

    #[test]
    fn missing_reference_fails() {
        let spec = dff();
        let decoded = decode(&library(&spec, &FLAT), &spec);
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
        read.cells[0].leakage[1].when = read.cells[0].leakage[0].when.clone();
        let text = message(decode_library(&read, &[&spec], &run()));
        assert!(text.contains("both select"), "{text}");

        let mut read = library(&spec, &FLAT);
        read.cells[0].leakage.remove(3);
        let text = message(decode_library(&read, &[&spec], &run()));
        assert!(
            text.contains("no leakage_power group") && text.contains(&order[3].label()),
            "{text}"
        );
    }

    #[test]
    fn library_mismatch_fails() {
        let spec = dff();
        let read = library(&spec, &FLAT);
        let other = RunConditions::new(&header(), Flavour::L, Process::TT, 25.0).unwrap();
        assert!(message(decode_library(&read, &[&spec], &other)).contains("DFFHQNx2_ASAP7_75t_L"));
        assert!(message(decode_library(&read, &[], &run())).contains("not one of the checked cells"));

        let mut empty = library(&spec, &FLAT);
        empty.cells.clear();
        let decoded = decode_library(&empty, &[], &run()).unwrap();
        assert!(compare_written(&decoded, &BTreeMap::new(), &limits()).is_err());

        let mut kit = header();
        kit.units.remove("voltage_unit");
        assert!(message(RunConditions::new(&kit, Flavour::R, Process::TT, 25.0)).contains("voltage_unit"));
        assert!(RunConditions::new(&header(), Flavour::R, Process::TT, f64::NAN).is_err());
    }

    // IDENTITY

    /// TT_25 with the groups of two states exchanged.
    fn exchanged(first: usize, second: usize) -> [f64; 8] {
        let mut values = TT_25;
        values.swap(first, second);
        values
    }

    #[test]
    fn exchanged_partners_fail_within_the_bound() {
        // !CLK & D & !IQ (223.879 pW) and !CLK & D & !IQN (214.814 pW) lie 4.2% apart
        let spec = dff();
        let order = states::enumerate(&spec).unwrap();
        let report = compare(&spec, &exchanged(2, 3), &TT_25);
        assert!(report.failures.is_empty(), "{}", report.summary());
        assert!((report.worst.share() - 0.0422).abs() < 1e-3);
        assert!(!report.pass());
        assert_eq!((report.judged, report.not_judged), (4, 0));
        assert_eq!(report.mistaken.len(), 2);
        assert_eq!(report.mistaken[0].state, order[2]);
        assert_eq!(report.mistaken[0].partner, order[3]);
        assert_eq!(report.mistaken[1].state, order[3]);
        assert!(report.lines()[1].contains("nearer the partner: DFFHQNx2_ASAP7_75t_R CLK0_D1_IQ0"));

        // The other way round: the IQ = 1 state holds the larger reference
        let mut reference = TT_25;
        reference.swap(2, 3);
        let report = compare(&spec, &TT_25, &reference);
        assert!(report.failures.is_empty() && report.mistaken.len() == 2);
        assert_eq!(report.mistaken[0].state, order[2]);

        // The exchange written back in its own order passes
        let report = compare(&spec, &TT_25, &TT_25);
        assert!(report.pass(), "{}", report.summary());
        assert_eq!((report.judged, report.not_judged), (4, 0));
    }

    #[test]
    fn exchange_by_when_in_both_orders() {
        // The planted fault's form: IQ and IQN exchanged in the when strings
        let spec = dff();
        let text = written_text(&spec, &TT_25);
        for (first, second) in [("!CLK & D & !IQ", "!CLK & D & !IQN"), ("!CLK & D & !IQN", "!CLK & D & !IQ")] {
            let mut read = liberty::read(&text).unwrap();
            for group in &mut read.cells[0].leakage {
                if group.when == first {
                    group.when = second.to_string();
                } else if group.when == second {
                    group.when = first.to_string();
                }
            }
            let report = compare_read(&spec, &read, &TT_25);
            assert!(report.failures.is_empty());
            assert_eq!(report.mistaken.len(), 2, "{}", report.summary());
        }
    }

    #[test]
    fn identity_limit() {
        // Half way between the two references counts as nearer the partner
        let spec = dff();
        let mut reference = FLAT;
        reference[3] = 1040.0;
        let mut written = reference;
        written[2] = 1019.999;
        let report = compare(&spec, &written, &reference);
        assert!(report.pass(), "{}", report.summary());
        written[2] = 1020.0;
        let report = compare(&spec, &written, &reference);
        assert_eq!(report.mistaken.len(), 1);
        assert!(report.failures.is_empty());
    }

    #[test]
    fn closest_in_either_order() {
        // Own reference 1000 pW, partner 1100 pW: 1020 gives 20 / 80, 1030 gives 30 / 70
        let spec = dff();
        let order = states::enumerate(&spec).unwrap();
        let mut reference = FLAT;
        for index in [1, 3, 5, 7] {
            reference[index] = 1100.0;
        }
        let mut reports = Vec::new();
        for (lower, higher, closest) in [(1020.0, 1070.0, 5), (1030.0, 1080.0, 2)] {
            let mut written = reference;
            written[2] = lower;
            written[5] = higher;
            let mut read = library(&spec, &written);
            let forward = compare_read(&spec, &read, &reference);
            read.cells[0].leakage.reverse();
            let backward = compare_read(&spec, &read, &reference);
            for report in [&forward, &backward] {
                assert!(report.pass(), "{}", report.summary());
                let found = report.closest.as_ref().unwrap();
                assert_eq!(found.state, order[closest]);
                assert!((found.ratio - 30.0 / 70.0).abs() < 1e-9);
            }
            assert!(forward.summary().contains("(own over partner distance at most 42.86% at DFFHQNx2_ASAP7_75t_R"));
            reports.push(forward);
        }

        // Over libraries the nearer of two equal ratios is the first state
        for pair in [[&reports[0], &reports[1]], [&reports[1], &reports[0]]] {
            let mut totals = WrittenTotals::default();
            for report in pair {
                totals.add(report);
            }
            assert_eq!(totals.closest.as_ref().unwrap().state, order[2]);
        }
        let mut nearer = reports[0].clone();
        nearer.closest.as_mut().unwrap().ratio = 0.5;
        for pair in [[&nearer, &reports[1]], [&reports[1], &nearer]] {
            let mut totals = WrittenTotals::default();
            for report in pair {
                totals.add(report);
            }
            assert_eq!(totals.closest.as_ref().unwrap().ratio, 0.5);
        }
    }

    #[test]
    fn pairs_within_the_resolution_are_not_judged() {
        // 1000 and 1002 pW at 0.7 V: 2 x 0.14 + 0.001 x 2002 = 2.282 pW
        let spec = dff();
        assert!((pair_resolution(1000e-12, 1002e-12, 0.7) - 2.282e-12).abs() < 1e-20);
        let mut reference = FLAT;
        reference[1] = 1002.0;
        let mut written = reference;
        written.swap(0, 1);
        let report = compare(&spec, &written, &reference);
        assert!(report.pass(), "{}", report.summary());
        assert_eq!((report.judged, report.not_judged), (0, 4));
        assert!(report.summary().contains("identity 0 partner pairs judged, 4 not judged"));

        // Just past the resolution the pair is judged
        reference[1] = 1002.3;
        let mut written = reference;
        written.swap(0, 1);
        let report = compare(&spec, &written, &reference);
        assert_eq!((report.judged, report.not_judged), (1, 3));
        assert_eq!(report.mistaken.len(), 2);
    }

    #[test]
    fn latch_states_without_partner() {
        let cells = Cells::load(&project("tests/cases/liberty/cells.toml")).unwrap();
        let spec = cells.get("DHLx1").unwrap();
        let order = states::enumerate(spec).unwrap();
        let written: Vec<WrittenState> = order
            .iter()
            .enumerate()
            .map(|(i, state)| WrittenState {
                cell: spec.full_name(Flavour::R),
                state: state.clone(),
                when: state.when(),
                written: (200.0 + 20.0 * i as f64) * 1e-12,
            })
            .collect();
        let references = written
            .iter()
            .map(|w| ((w.cell.clone(), w.state.clone()), w.written))
            .collect();
        let decoded = DecodedLibrary {
            library: "otis_seq_R_tt_0p70v_25c".into(),
            vdd: 0.7,
            states: written,
            problems: Vec::new(),
        };
        let report = compare_written(&decoded, &references, &limits()).unwrap();
        assert_eq!((report.compared, report.judged, report.not_judged), (6, 2, 0));
    }

    #[test]
    fn written_library_end_to_end() {
        let spec = dff();
        let text = written_text(&spec, &TT_25);
        let report = compare_read(&spec, &liberty::read(&text).unwrap(), &TT_25);
        assert!(report.pass(), "{}", report.summary());
        assert!(report.worst.share() < 1e-9);

        // IQ written as IQN in one when leaves two groups on one state
        let swapped = text.replacen("\"!CLK & !D & !IQ\"", "\"!CLK & !D & !IQN\"", 1);
        let text = message(decode_library(&liberty::read(&swapped).unwrap(), &[&spec], &run()));
        assert!(text.contains("both select"), "{text}");
    }

    // TOTALS

    pub(crate) fn report_with(spec: &CellSpec, library: &str, raised: f64) -> WrittenReport {
        let mut written = FLAT;
        written[0] = raised;
        let mut report = compare(spec, &written, &FLAT);
        report.library = library.into();
        report
    }

    #[test]
    fn worst_over_libraries_in_either_order() {
        let spec = dff();
        let first = report_with(&spec, "first", 1030.0);
        let second = report_with(&spec, "second", 1020.0);
        for order in [[&first, &second], [&second, &first]] {
            let mut totals = WrittenTotals::default();
            for report in order {
                totals.add(report);
            }
            assert!(totals.pass());
            assert_eq!(totals.worst.as_ref().unwrap().0, "first");
            assert_eq!((totals.libraries, totals.states, totals.judged, totals.not_judged), (2, 16, 0, 8));
        }
        let mut totals = WrittenTotals::default();
        assert!(!totals.pass());
        totals.add(&first);
        totals.add_unread("third");
        assert!(!totals.pass());
        assert_eq!(totals.failed, vec!["third".to_string()]);
    }
}
