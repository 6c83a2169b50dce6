use super::header::{capacitance_scale, unit_scale, LibertyHeader, UNIT_ATTRIBUTES};
use crate::conditions::{format_number, library_name, operating_conditions_name};
use crate::config::{CellSpec, Direction, Flavour, Process};
use crate::solver::StateResult;
use crate::states::{self, State};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

pub struct CellModel<'a> {
    pub spec: &'a CellSpec,
    pub full_name: String,
    pub area: f64,                          // um2
    pub capacitance: BTreeMap<String, f64>, // F, by input pin
    /// Two results of one state are its hidden states, and their mean is written.
    pub states: Vec<StateResult>,
}

pub struct LibraryModel<'a> {
    pub flavour: Flavour,
    pub process: Process,
    pub temperature: f64,
    pub vdd: f64,
    pub header: &'a LibertyHeader,
    pub cells: Vec<CellModel<'a>>,
}

/// Cells and states are sorted, so the text is byte-identical between runs.
pub fn write(library: &LibraryModel) -> Result<String> {
    let header = library.header;
    for key in UNIT_ATTRIBUTES {
        header.unit(key)?;
    }
    let power_scale = unit_scale(header.unit("leakage_power_unit")?, "W")?;
    let capacitance_unit = capacitance_scale(header.unit("capacitive_load_unit")?)?;
    let voltage_scale = unit_scale(header.unit("voltage_unit")?, "V")?;

    // supply of the kit's own corner
    let nominal = header.nom_voltage * voltage_scale;
    if (library.vdd - nominal).abs() > 1e-9 * nominal.abs().max(1.0) {
        bail!(
            "supply {} V differs from nom_voltage {} V of {}",
            library.vdd,
            nominal,
            header.file.display()
        );
    }
    if !library.temperature.is_finite() {
        bail!("temperature {} is not a number", library.temperature);
    }

    let name = library_name(library.flavour.name(), library.process.lower(), library.vdd, library.temperature);
    let conditions = operating_conditions_name(library.vdd, library.temperature);
    let voltage = format_number(library.vdd / voltage_scale);
    let nom_voltage = format_number(header.nom_voltage);
    let temperature = format_number(library.temperature);
    let process = format_number(header.nom_process);

    let mut out = String::new();
    writeln!(out, "library ({name}) {{")?;
    writeln!(out, "  delay_model : table_lookup;")?;
    writeln!(
        out,
        "  capacitive_load_unit ({});",
        header.unit("capacitive_load_unit")?
    )?;
    for key in [
        "current_unit",
        "leakage_power_unit",
        "pulling_resistance_unit",
        "time_unit",
        "voltage_unit",
    ] {
        writeln!(out, "  {key} : \"{}\";", header.unit(key)?)?;
    }
    writeln!(out, "  voltage_map (VDD, {voltage});")?;
    writeln!(out, "  voltage_map (VSS, 0);")?;
    writeln!(out, "  nom_process : {process};")?;
    writeln!(out, "  nom_temperature : {temperature};")?;
    writeln!(out, "  nom_voltage : {nom_voltage};")?;
    writeln!(out, "  operating_conditions ({conditions}) {{")?;
    writeln!(out, "    process : {process};")?;
    writeln!(out, "    temperature : {temperature};")?;
    writeln!(out, "    voltage : {voltage};")?;
    writeln!(out, "  }}")?;
    writeln!(out, "  default_operating_conditions : {conditions};")?;

    let mut cells: Vec<&CellModel> = library.cells.iter().collect();
    cells.sort_by(|a, b| a.full_name.cmp(&b.full_name));
    for pair in cells.windows(2) {
        if pair[0].full_name == pair[1].full_name {
            bail!("cell {} is given twice", pair[0].full_name);
        }
    }
    for cell in cells {
        write_cell(&mut out, cell, power_scale, capacitance_unit)
            .with_context(|| format!("cell {} of library {name}", cell.full_name))?;
    }
    writeln!(out, "}}")?;
    Ok(out)
}

fn write_cell(out: &mut String, cell: &CellModel, power_scale: f64, capacitance_unit: f64) -> Result<()> {
    let spec = cell.spec;
    if !(cell.area.is_finite() && cell.area > 0.0) {
        bail!("area {} is not a positive number", cell.area);
    }

    // states in enumeration order, hidden states averaged
    let order = states::enumerate(spec)?;
    if order.is_empty() {
        bail!("the cell has no states");
    }
    let known: BTreeSet<&State> = order.iter().collect();
    let mut powers: BTreeMap<&State, Vec<f64>> = BTreeMap::new();
    for result in &cell.states {
        if !known.contains(&result.state) {
            bail!("result for {} is not a state of the cell", result.state.label());
        }
        if !result.power.is_finite() {
            bail!("power of state {} is not a number", result.state.label());
        }
        powers.entry(&result.state).or_default().push(result.power);
    }
    let mut values = Vec::with_capacity(order.len());
    for state in &order {
        let list = powers
            .get(state)
            .ok_or_else(|| anyhow!("no result for state {}", state.label()))?;
        let watts = list.iter().sum::<f64>() / list.len() as f64;
        values.push((states::forms(spec, state)?, watts / power_scale));
    }
    let mean = values.iter().map(|(_, v)| v).sum::<f64>() / values.len() as f64;

    // capacitance on every input and nowhere else
    let inputs: Vec<&str> = spec.inputs().map(|p| p.name.as_str()).collect();
    for pin in cell.capacitance.keys() {
        if !inputs.contains(&pin.as_str()) {
            bail!("capacitance given for {pin}, which is not an input");
        }
    }

    if !(cell.area.is_finite() && cell.area > 0.0) {
        bail!("area of cell {} is {} um2", cell.full_name, cell.area);
    }

    writeln!(out, "  cell ({}) {{", cell.full_name)?;
    writeln!(out, "    area : {};", format_number(cell.area))?;
    writeln!(out, "    cell_leakage_power : {};", format_number(mean))?;
    if let Some(kind) = &spec.clock_gating_integrated_cell {
        writeln!(out, "    clock_gating_integrated_cell : \"{kind}\";")?;
    }
    writeln!(out, "    pg_pin (VDD) {{")?;
    writeln!(out, "      pg_type : primary_power;")?;
    writeln!(out, "      voltage_name : \"VDD\";")?;
    writeln!(out, "    }}")?;
    writeln!(out, "    pg_pin (VSS) {{")?;
    writeln!(out, "      pg_type : primary_ground;")?;
    writeln!(out, "      voltage_name : \"VSS\";")?;
    writeln!(out, "    }}")?;
    for (whens, value) in &values {
        for when in whens {
            writeln!(out, "    leakage_power () {{")?;
            writeln!(out, "      when : \"{when}\";")?;
            writeln!(out, "      value : {};", format_number(*value))?;
            writeln!(out, "      related_pg_pin : VDD;")?;
            writeln!(out, "    }}")?;
        }
    }

    if let Some(ff) = &spec.ff {
        writeln!(out, "    ff (IQ, IQN) {{")?;
        writeln!(out, "      clocked_on : \"{}\";", ff.clocked_on)?;
        writeln!(out, "      next_state : \"{}\";", ff.next_state)?;
        if let Some(clear) = &ff.clear {
            writeln!(out, "      clear : \"{clear}\";")?;
        }
        if let Some(preset) = &ff.preset {
            writeln!(out, "      preset : \"{preset}\";")?;
        }
        for (key, value) in [
            ("clear_preset_var1", &ff.clear_preset_var1),
            ("clear_preset_var2", &ff.clear_preset_var2),
        ] {
            if let Some(value) = value {
                if !["L", "H", "N", "T", "X"].contains(&value.as_str()) {
                    bail!("{key} is '{value}'; it must be one of L, H, N, T or X");
                }
                writeln!(out, "      {key} : {value};")?;
            }
        }
        writeln!(out, "    }}")?;
    }
    if let Some(latch) = &spec.latch {
        writeln!(out, "    latch (IQ, IQN) {{")?;
        writeln!(out, "      enable : \"{}\";", latch.enable)?;
        writeln!(out, "      data_in : \"{}\";", latch.data_in)?;
        writeln!(out, "    }}")?;
    }

    for pin in &spec.pins {
        writeln!(out, "    pin ({}) {{", pin.name)?;
        if let Some(part) = pin.clock_gate {
            writeln!(out, "      {} : true;", part.attribute())?;
        }
        match pin.direction {
            Direction::Input => {
                writeln!(out, "      direction : input;")?;
                if pin.clock {
                    writeln!(out, "      clock : true;")?;
                }
                let farads = cell
                    .capacitance
                    .get(&pin.name)
                    .ok_or_else(|| anyhow!("no capacitance measured for input {}", pin.name))?;
                if !farads.is_finite() {
                    bail!("capacitance of input {} is not a number", pin.name);
                }
                writeln!(out, "      capacitance : {};", format_number(farads / capacitance_unit))?;
            }
            Direction::Output => {
                writeln!(out, "      direction : output;")?;
                let function = pin
                    .function
                    .as_ref()
                    .ok_or_else(|| anyhow!("output {} has no function", pin.name))?;
                writeln!(out, "      function : \"{function}\";")?;
            }
        }
        writeln!(out, "      related_power_pin : VDD;")?;
        writeln!(out, "      related_ground_pin : VSS;")?;
        writeln!(out, "    }}")?;
    }
    writeln!(out, "  }}")?;
    Ok(())
}

#[cfg(test)]
pub(crate) mod tests {
    use super::super::header::tests::header;
    use super::super::read::read;
    use super::*;
    use crate::config::Cells;
    use crate::states::tests::dff;
    use std::path::{Path, PathBuf};
    use std::process::Command;

    fn project(path: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
    }

    fn result(state: &State, power: f64) -> StateResult {
        StateResult {
            state: state.clone(),
            supply_current: power / 0.7,
            input_currents: BTreeMap::new(),
            power,
            voltages: BTreeMap::new(),
            newton_iterations: 0,
            transient_steps: 0,
        }
    }

    // Made-up powers of DFFHQNx2 in pW, in enumeration order
    const POWERS: [f64; 8] = [250.0, 261.0, 285.0, 273.0, 230.0, 244.0, 298.0, 219.0];

    fn dff_model(spec: &CellSpec) -> CellModel<'_> {
        let order = states::enumerate(spec).unwrap();
        assert_eq!(order.len(), POWERS.len());
        CellModel {
            spec,
            full_name: spec.full_name(Flavour::R),
            area: 1.134 * 0.27,
            capacitance: [("CLK".to_string(), 0.5e-15), ("D".to_string(), 0.6e-15)].into(),
            states: order.iter().zip(POWERS).map(|(s, p)| result(s, p * 1e-12)).collect(),
        }
    }

    // Made-up powers of a few hundred pW, all different
    fn made_up_model(spec: &CellSpec) -> CellModel<'_> {
        let order = states::enumerate(spec).unwrap();
        CellModel {
            spec,
            full_name: spec.full_name(Flavour::R),
            area: 0.5,
            capacitance: spec.inputs().map(|p| (p.name.clone(), 0.4e-15)).collect(),
            states: order
                .iter()
                .enumerate()
                .map(|(i, s)| result(s, (200.0 + 7.0 * i as f64) * 1e-12))
                .collect(),
        }
    }

    fn library<'a>(header: &'a LibertyHeader, cells: Vec<CellModel<'a>>) -> LibraryModel<'a> {
        LibraryModel {
            flavour: Flavour::R,
            process: Process::TT,
            temperature: 25.0,
            vdd: 0.7,
            header,
            cells,
        }
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn written_dff() {
        let spec = dff();
        let header = header();
        let text = write(&library(&header, vec![dff_model(&spec)])).unwrap();

        // Every when exactly once, in enumeration order
        let order = states::enumerate(&spec).unwrap();
        let mut position = 0;
        for state in &order {
            let line = format!("when : \"{}\";", state.when());
            assert_eq!(text.matches(&line).count(), 1, "{line}");
            let at = text.find(&line).unwrap();
            assert!(at > position, "{line} out of order");
            position = at;
        }
        assert_eq!(text.matches("leakage_power ()").count(), 8);
        assert_eq!(text.matches("related_pg_pin : VDD;").count(), 8);

        // (250 + 261 + 285 + 273 + 230 + 244 + 298 + 219) / 8 = 257.5
        assert!(text.contains("cell_leakage_power : 257.5;"), "{text}");
        assert!(text.contains("area : 0.30618;"));
        assert!(text.contains("ff (IQ, IQN) {\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n    }"));
        assert!(text.contains("pin (CLK) {\n      direction : input;\n      clock : true;\n      capacitance : 0.5;"));
        assert!(text.contains("pin (QN) {\n      direction : output;\n      function : \"IQN\";"));
        assert!(!text.contains("timing"));

        // Header
        for line in [
            "library (otis_seq_R_tt_0p70v_25c) {",
            "  leakage_power_unit : \"1pW\";",
            "  capacitive_load_unit (1,ff);",
            "  nom_process : 1;",
            "  nom_temperature : 25;",
            "  nom_voltage : 0.7;",
            "  voltage_map (VDD, 0.7);",
            "  voltage_map (VSS, 0);",
            "  operating_conditions (PVT_0P7V_25C) {",
            "  default_operating_conditions : PVT_0P7V_25C;",
        ] {
            assert!(text.contains(&format!("{line}\n")), "{line}");
        }
    }

    #[test]
    fn power_in_picowatts() {
        // 2.5e-10 W in a 1pW unit is 250
        let spec = dff();
        let header = header();
        let text = write(&library(&header, vec![dff_model(&spec)])).unwrap();
        let first = states::enumerate(&spec).unwrap()[0].when();
        let group = format!("when : \"{first}\";\n      value : 250;\n");
        assert!(text.contains(&group), "{text}");
        let read = read(&text).unwrap();
        assert_eq!((&read.cells[0].leakage[0].when, read.cells[0].leakage[0].value), (&first, 250.0));
    }

    #[test]
    fn byte_identical() {
        let dff_spec = dff();
        let cells = Cells::load(&project("tests/cases/liberty/cells.toml")).unwrap();
        let latch = cells.get("DHLx1").unwrap();
        let header = header();
        let first = write(&library(&header, vec![dff_model(&dff_spec), made_up_model(latch)])).unwrap();

        // Results and cells given in another order, as a parallel run may return them
        let mut reversed = dff_model(&dff_spec);
        reversed.states.reverse();
        let second = write(&library(&header, vec![made_up_model(latch), reversed])).unwrap();
        assert_eq!(first, second);
        assert!(first.find("cell (DFFHQNx2_ASAP7_75t_R)").unwrap() < first.find("cell (DHLx1_ASAP7_75t_R)").unwrap());
    }

    #[test]
    fn hidden_states_are_averaged() {
        let spec = dff();
        let header = header();
        let mut model = dff_model(&spec);
        let first = model.states[0].state.clone();
        model.states.push(result(&first, 270e-12));
        let read = read(&write(&library(&header, vec![model])).unwrap()).unwrap();
        assert_eq!((&read.cells[0].leakage[0].when, read.cells[0].leakage[0].value), (&first.when(), 260.0));
        // (260 + 261 + 285 + 273 + 230 + 244 + 298 + 219) / 8 = 258.75
        assert_eq!(read.cells[0].cell_leakage_power, Some(258.75));
    }

    #[test]
    fn round_trip() {
        let spec = dff();
        let header = header();
        let text = write(&library(&header, vec![dff_model(&spec)])).unwrap();
        let read = read(&text).unwrap();
        assert_eq!(read.name, "otis_seq_R_tt_0p70v_25c");
        assert_eq!(read.attributes["leakage_power_unit"], "1pW");
        assert_eq!(read.attributes["capacitive_load_unit"], "1,ff");
        assert_eq!(read.attributes["nom_voltage"], "0.7");
        assert_eq!(read.attributes["nom_temperature"], "25");
        assert_eq!(read.attributes["default_operating_conditions"], "PVT_0P7V_25C");
        assert_eq!(read.voltage_map["VDD"], "0.7");
        assert_eq!(read.voltage_map["VSS"], "0");
        assert_eq!(read.cells.len(), 1);
        let cell = &read.cells[0];
        assert_eq!(cell.name, "DFFHQNx2_ASAP7_75t_R");
        assert_eq!(cell.cell_leakage_power, Some(257.5));
        let expected: Vec<(String, f64)> = states::enumerate(&spec)
            .unwrap()
            .iter()
            .zip(POWERS)
            .map(|(s, p)| (s.when(), p))
            .collect();
        let leakage: Vec<(String, f64)> = cell.leakage.iter().map(|g| (g.when.clone(), g.value)).collect();
        assert_eq!(leakage, expected);
    }

    #[test]
    fn latch_group() {
        let cells = Cells::load(&project("tests/cases/liberty/cells.toml")).unwrap();
        let header = header();
        let text = write(&library(&header, vec![made_up_model(cells.get("DHLx1").unwrap())])).unwrap();
        assert!(text.contains("latch (IQ, IQN) {\n      enable : \"CLK\";\n      data_in : \"D\";\n    }"));
        assert!(text.contains("pin (Q) {\n      direction : output;\n      function : \"IQ\";"));
    }

    #[test]
    fn clear_and_preset_group() {
        let cells = Cells::load(&project("tests/cases/liberty/cells.toml")).unwrap();
        let header = header();
        let spec = cells.get("DFFASRHQNx1").unwrap();
        let text = write(&library(&header, vec![made_up_model(spec)])).unwrap();
        assert!(text.contains(
            "      clear : \"!RESETN\";\n      preset : \"!SETN\";\n      clear_preset_var1 : H;\n      clear_preset_var2 : L;\n"
        ));

        // 8 free states once, 12 forced states under both literals with one value
        assert_eq!(text.matches("leakage_power ()").count(), 8 + 2 * 12);
        let read = read(&text).unwrap();
        let groups = &read.cells[0].leakage;
        let cleared = groups.iter().filter(|g| g.when.starts_with("!CLK & D & !RESETN & SETN & ")).collect::<Vec<_>>();
        assert_eq!(cleared.len(), 2);
        assert_eq!((cleared[0].when.as_str(), cleared[1].when.as_str()), ("!CLK & D & !RESETN & SETN & !IQ", "!CLK & D & !RESETN & SETN & !IQN"));
        assert_eq!(cleared[0].value, cleared[1].value);
        // The mean is over the 20 states, each forced state counted once: 200 + 7 * 19 / 2 pW
        assert_eq!(read.cells[0].cell_leakage_power, Some(266.5));

        let path = write_scratch(&text, "opensta_clear_preset.lib");
        let report = opensta(&path);
        assert!(opensta_clean(&report), "{report}");
        assert!(report.contains("library otis_seq_R_tt_0p70v_25c cells 1"), "{report}");
        let report = yosys(&path);
        assert!(yosys_clean(&report), "{report}");
        assert!(report.contains("Imported 1 cell types"), "{report}");
    }

    #[test]
    fn bad_models_fail() {
        let spec = dff();

        let mut header_bad = header();
        header_bad.units.insert("leakage_power_unit".into(), "1pJ".into());
        let text = message(write(&library(&header_bad, vec![dff_model(&spec)])));
        assert!(text.contains("1pJ"), "{text}");

        let mut header_short = header();
        header_short.units.remove("time_unit");
        let text = message(write(&library(&header_short, vec![dff_model(&spec)])));
        assert!(text.contains("time_unit"), "{text}");

        let header = header();
        let mut other_supply = library(&header, vec![dff_model(&spec)]);
        other_supply.vdd = 0.75;
        assert!(message(write(&other_supply)).contains("nom_voltage"));

        let mut missing_state = dff_model(&spec);
        let lost = missing_state.states.remove(3).state;
        let text = message(write(&library(&header, vec![missing_state])));
        assert!(
            text.contains(&lost.label()) && text.contains("DFFHQNx2_ASAP7_75t_R"),
            "{text}"
        );

        let mut missing_capacitance = dff_model(&spec);
        missing_capacitance.capacitance.remove("D");
        assert!(message(write(&library(&header, vec![missing_capacitance]))).contains("input D"));

        let mut not_a_number = dff_model(&spec);
        not_a_number.states[0].power = f64::NAN;
        assert!(write(&library(&header, vec![not_a_number])).is_err());

        let mut no_area = dff_model(&spec);
        no_area.area = f64::NAN;
        assert!(message(write(&library(&header, vec![no_area]))).contains("area"));

        let mut cold = library(&header, vec![dff_model(&spec)]);
        cold.temperature = f64::NEG_INFINITY;
        assert!(message(write(&cold)).contains("temperature"));

        let text = message(write(&library(&header, vec![dff_model(&spec), dff_model(&spec)])));
        assert!(text.contains("twice"), "{text}");
    }

    fn write_scratch(text: &str, name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("otis_liberty_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    fn tools_library() -> String {
        let dff_spec = dff();
        let cells = Cells::load(&project("tests/cases/liberty/cells.toml")).unwrap();
        let header = header();
        write(&library(
            &header,
            vec![
                dff_model(&dff_spec),
                made_up_model(cells.get("DHLx1").unwrap()),
            ],
        ))
        .unwrap()
    }

    fn run(command: &mut Command, tool: &str) -> String {
        let output = command
            .output()
            .unwrap_or_else(|e| panic!("{tool} could not be started: {e}"));
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        assert!(output.status.success(), "{tool} failed:\n{text}");
        text
    }

    fn opensta(path: &Path) -> String {
        run(
            Command::new("sta")
                .args(["-no_init", "-no_splash", "-exit"])
                .arg(project("tests/cases/liberty/read_liberty.tcl"))
                .env("OTIS_LIBERTY", path),
            "sta",
        )
    }

    // OpenSTA exits with 0 after an error, so its messages are read
    fn opensta_clean(text: &str) -> bool {
        let lower = text.to_lowercase();
        !lower.contains("warning") && !lower.contains("error")
    }

    #[test]
    fn opensta_reads_the_library() {
        let text = opensta(&write_scratch(&tools_library(), "opensta.lib"));
        assert!(opensta_clean(&text), "{text}");
        assert!(text.contains("library otis_seq_R_tt_0p70v_25c cells 2"), "{text}");
    }

    #[test]
    fn opensta_warning_is_seen() {
        let spec = dff();
        let first = states::enumerate(&spec).unwrap()[0].when();
        let library = tools_library().replace(&format!("when : \"{first}\";"), "when : \"!CLK & !X\";");
        let text = opensta(&write_scratch(&library, "opensta_unknown_port.lib"));
        assert!(!opensta_clean(&text), "{text}");
    }

    fn yosys(path: &Path) -> String {
        run(
            Command::new("yosys")
                .args(["-Q", "-p"])
                .arg(format!("read_liberty -lib {}", path.display())),
            "yosys",
        )
    }

    fn yosys_clean(text: &str) -> bool {
        let lower = text.to_lowercase();
        !lower.contains("warning:") && !lower.contains("error:")
    }

    pub(crate) const EVERY_KIND: [&str; 6] = ["DFFHQNx2", "DFFLQNx1", "DHLx1", "ICGx1", "SDFHx1", "DFFASRHQNx1"];

    /// An R library at TT 25 degC of the named cells, each state i of a cell at 200 + 7 i pW.
    pub(crate) fn made_up_library(names: &[&str]) -> String {
        let specs: Vec<CellSpec> = names.iter().map(|name| crate::states::tests::described(name)).collect();
        let header = header();
        write(&library(&header, specs.iter().map(made_up_model).collect())).unwrap()
    }

    #[test]
    fn every_kind_read_by_opensta_and_yosys() {
        let text = made_up_library(&EVERY_KIND);

        // Clock gate in Liberty's own attributes
        let icg = &text[text.find("cell (ICGx1_ASAP7_75t_R)").unwrap()..text.find("cell (SDFHx1_ASAP7_75t_R)").unwrap()];
        assert!(icg.contains("    clock_gating_integrated_cell : \"latch_posedge_precontrol\";\n"));
        assert!(icg.contains("latch (IQ, IQN) {\n      enable : \"!CLK\";\n      data_in : \"ENA | SE\";\n    }"));
        for (pin, attribute) in [
            ("CLK", "clock_gate_clock_pin"),
            ("ENA", "clock_gate_enable_pin"),
            ("SE", "clock_gate_test_pin"),
            ("GCLK", "clock_gate_out_pin"),
        ] {
            assert!(icg.contains(&format!("pin ({pin}) {{\n      {attribute} : true;\n")), "{pin}");
        }
        assert!(icg.contains("function : \"CLK & IQ\";"));
        assert_eq!(text.matches("clock_gate_").count(), 4);
        assert!(text.contains("cell (DFFLQNx1_ASAP7_75t_R)") && text.contains("clocked_on : \"!CLK\";"));
        assert!(text.contains("next_state : \"(SE & SI) | (!SE & D)\";"));

        let report = opensta(&write_scratch(&text, "opensta_every_kind.lib"));
        assert!(opensta_clean(&report), "{report}");
        assert!(report.contains("library otis_seq_R_tt_0p70v_25c cells 6"), "{report}");
        let report = yosys(&write_scratch(&text, "yosys_every_kind.lib"));
        assert!(yosys_clean(&report), "{report}");
        assert!(report.contains("Imported 6 cell types"), "{report}");
    }

    #[test]
    fn yosys_reads_the_library() {
        let text = yosys(&write_scratch(&tools_library(), "yosys.lib"));
        assert!(yosys_clean(&text), "{text}");
        assert!(text.contains("Imported 2 cell types"), "{text}");
    }
}
