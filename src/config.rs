use crate::expr::Expr;
use crate::conditions;
use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

// THRESHOLD FLAVOURS
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Deserialize)]
pub enum Flavour {
    R,
    L,
    SL,
}

impl Flavour {
    pub fn parse(text: &str) -> Result<Self> {
        match text {
            "R" => Ok(Flavour::R),
            "L" => Ok(Flavour::L),
            "SL" => Ok(Flavour::SL),
            other => bail!("unknown flavour '{other}' (R, L or SL)"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Flavour::R => "R",
            Flavour::L => "L",
            Flavour::SL => "SL",
        }
    }

    /// Model name of the card for one device type, as nmos_rvt.
    pub fn model(self, polarity: Polarity) -> String {
        let vt = match self {
            Flavour::R => "rvt",
            Flavour::L => "lvt",
            Flavour::SL => "slvt",
        };
        format!("{}_{vt}", polarity.name())
    }

    /// Threshold tag of the shipped Liberty file names, as RVT.
    pub fn liberty_tag(self) -> &'static str {
        match self {
            Flavour::R => "RVT",
            Flavour::L => "LVT",
            Flavour::SL => "SLVT",
        }
    }
}

impl fmt::Display for Flavour {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

// PROCESS CORNERS
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Deserialize)]
pub enum Process {
    TT,
    FF,
    SS,
}

impl Process {
    /// The kit's cards, as it ships them.
    pub const ALL: [Process; 3] = [Process::TT, Process::FF, Process::SS];

    pub fn parse(text: &str) -> Result<Self> {
        match text {
            "TT" => Ok(Process::TT),
            "FF" => Ok(Process::FF),
            "SS" => Ok(Process::SS),
            other => bail!("unknown process corner '{other}' (TT, FF or SS)"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Process::TT => "TT",
            Process::FF => "FF",
            Process::SS => "SS",
        }
    }

    pub fn lower(self) -> &'static str {
        match self {
            Process::TT => "tt",
            Process::FF => "ff",
            Process::SS => "ss",
        }
    }
}

impl fmt::Display for Process {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn name(self) -> &'static str {
        match self {
            Polarity::N => "nmos",
            Polarity::P => "pmos",
        }
    }

    /// +1 for nmos, -1 for pmos: voltages and currents of a pmos are stored negated.
    pub fn sign(self) -> f64 {
        match self {
            Polarity::N => 1.0,
            Polarity::P => -1.0,
        }
    }
}

// RUN CONFIGURATION (otis.toml)
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RunFile {
    flavours: Vec<String>,
    cells: Vec<String>,
    corner: Vec<CornerFile>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerFile {
    process: String,
    temperatures: Vec<f64>,
}

#[derive(Clone, Debug)]
pub struct Corner {
    pub process: Process,
    pub temperatures: Vec<f64>,
}

#[derive(Clone, Debug)]
pub struct RunConfig {
    pub flavours: Vec<Flavour>,
    pub cells: Vec<String>,
    pub corners: Vec<Corner>,
}

impl RunConfig {
    pub fn load(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read run configuration {}", path.display()))?;
        Self::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Self> {
        let file: RunFile = from_toml(text)?;
        let flavours = file
            .flavours
            .iter()
            .map(|f| Flavour::parse(f).map_err(|error| anyhow!("flavours: {error}")))
            .collect::<Result<Vec<_>>>()?;
        let mut corners = Vec::new();
        for corner in &file.corner {
            corners.push(Corner {
                process: Process::parse(&corner.process)
                    .map_err(|error| anyhow!("[[corner]] process: {error}"))?,
                temperatures: corner.temperatures.clone(),
            });
        }
        let config = RunConfig {
            flavours,
            cells: file.cells,
            corners,
        };
        config.validate()?;
        Ok(config)
    }

    /// Every list filled and free of repeats, and every temperature a table temperature.
    pub fn validate(&self) -> Result<()> {
        if self.flavours.is_empty() {
            bail!("flavours = [] names no flavour; a run needs at least one of R, L and SL");
        }
        if let Some(flavour) = repeated(&self.flavours) {
            bail!("flavours lists {flavour} twice; each flavour must appear once");
        }
        if self.cells.is_empty() {
            bail!("cells = [] names no cell; a run needs at least one cell of cells.toml");
        }
        if let Some(cell) = repeated(&self.cells) {
            bail!("cells lists {cell} twice; each cell must appear once");
        }
        if self.corners.is_empty() {
            bail!("no [[corner]] given; a run needs at least one, with a process of TT, FF or SS");
        }
        let processes: Vec<Process> = self.corners.iter().map(|c| c.process).collect();
        if let Some(process) = repeated(&processes) {
            bail!(
                "[[corner]] process = \"{process}\" is given twice; each process must have one corner, which lists all its temperatures"
            );
        }
        for corner in &self.corners {
            let key = format!("[[corner]] process = \"{}\": temperatures", corner.process);
            if corner.temperatures.is_empty() {
                bail!("{key} = [] lists no temperature; a corner needs at least one");
            }
            for &temperature in &corner.temperatures {
                if !conditions::is_table_temperature(temperature) {
                    bail!(
                        "{key} holds {temperature} degC, which is no table temperature; each temperature must be one of {}",
                        conditions::table_temperature_list()
                    );
                }
            }
            if let Some(temperature) = repeated(&corner.temperatures) {
                bail!("{key} holds {temperature} degC twice; each temperature must appear once");
            }
        }
        Ok(())
    }
}

/// A TOML file read into its schema. A fault is one line that gives the line of the file and
/// its text, which names the key, ahead of the reason.
pub fn from_toml<T: serde::de::DeserializeOwned>(text: &str) -> Result<T> {
    toml::from_str(text).map_err(|error| anyhow!(toml_fault(text, &error)))
}

fn toml_fault(text: &str, error: &toml::de::Error) -> String {
    let reason = error.message().trim().replace('\n', " ");
    let Some(span) = error.span() else {
        return reason;
    };
    let before = text.get(..span.start).unwrap_or(text);
    let line = before.matches('\n').count() + 1;
    match text.lines().nth(line - 1).map(str::trim) {
        Some(content) if !content.is_empty() => format!("line {line} ({content}): {reason}"),
        _ => format!("line {line}: {reason}"),
    }
}

/// The first item that appears more than once.
fn repeated<T: PartialEq>(items: &[T]) -> Option<&T> {
    items
        .iter()
        .enumerate()
        .find(|(position, item)| items[..*position].contains(item))
        .map(|(_, item)| item)
}

// CELL DESCRIPTIONS (cells.toml)

/// Values of Liberty's clock_gating_integrated_cell for a latch-based or latch-free gate.
pub const CLOCK_GATE_KINDS: [&str; 8] = [
    "latch_posedge",
    "latch_posedge_precontrol",
    "latch_posedge_postcontrol",
    "latch_negedge",
    "latch_negedge_precontrol",
    "latch_negedge_postcontrol",
    "none_posedge",
    "none_negedge",
];
#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Direction {
    Input,
    Output,
}

/// A pin's part in an integrated clock gate, as clock_gate_clock_pin and its kin.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum ClockGate {
    Clock,
    Enable,
    Test,
    Out,
}

impl ClockGate {
    /// The value in cells.toml.
    pub fn key(self) -> &'static str {
        match self {
            ClockGate::Clock => "clock",
            ClockGate::Enable => "enable",
            ClockGate::Test => "test",
            ClockGate::Out => "out",
        }
    }

    pub fn attribute(self) -> &'static str {
        match self {
            ClockGate::Clock => "clock_gate_clock_pin",
            ClockGate::Enable => "clock_gate_enable_pin",
            ClockGate::Test => "clock_gate_test_pin",
            ClockGate::Out => "clock_gate_out_pin",
        }
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinSpec {
    pub name: String,
    pub direction: Direction,
    #[serde(default)]
    pub clock: bool,
    #[serde(default)]
    pub function: Option<String>,
    #[serde(default)]
    pub clock_gate: Option<ClockGate>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FlipFlop {
    pub clocked_on: String,
    pub next_state: String,
    #[serde(default)]
    pub clear: Option<String>,
    #[serde(default)]
    pub preset: Option<String>,
    #[serde(default)]
    pub clear_preset_var1: Option<String>,
    #[serde(default)]
    pub clear_preset_var2: Option<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Latch {
    pub enable: String,
    pub data_in: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSpec {
    pub pins: Vec<PinSpec>,
    #[serde(default)]
    pub ff: Option<FlipFlop>,
    #[serde(default)]
    pub latch: Option<Latch>,
    #[serde(default)]
    pub clock_gating_integrated_cell: Option<String>,
    /// Netlist node to the value it holds in a settled state, over the pins and IQ.
    pub storage: BTreeMap<String, String>,
    #[serde(skip)]
    pub name: String,
}

impl CellSpec {
    /// Kit name of the cell in one flavour, as DFFHQNx2_ASAP7_75t_R.
    pub fn full_name(&self, flavour: Flavour) -> String {
        format!("{}_ASAP7_75t_{}", self.name, flavour.name())
    }

    pub fn inputs(&self) -> impl Iterator<Item = &PinSpec> {
        self.pins.iter().filter(|p| p.direction == Direction::Input)
    }

    pub fn outputs(&self) -> impl Iterator<Item = &PinSpec> {
        self.pins.iter().filter(|p| p.direction == Direction::Output)
    }

    /// Each expression of the cell, keyed as in cells.toml.
    fn expressions(&self) -> Vec<(String, &str)> {
        let name = &self.name;
        let mut found = Vec::new();
        for pin in &self.pins {
            if let Some(function) = &pin.function {
                found.push((format!("cell.{name} pin {} function", pin.name), function.as_str()));
            }
        }
        if let Some(ff) = &self.ff {
            found.push((format!("cell.{name}.ff.clocked_on"), ff.clocked_on.as_str()));
            found.push((format!("cell.{name}.ff.next_state"), ff.next_state.as_str()));
            for (key, value) in [("clear", &ff.clear), ("preset", &ff.preset)] {
                if let Some(value) = value {
                    found.push((format!("cell.{name}.ff.{key}"), value.as_str()));
                }
            }
        }
        if let Some(latch) = &self.latch {
            found.push((format!("cell.{name}.latch.enable"), latch.enable.as_str()));
            found.push((format!("cell.{name}.latch.data_in"), latch.data_in.as_str()));
        }
        for (node, value) in &self.storage {
            found.push((format!("cell.{name}.storage.{node}"), value.as_str()));
        }
        found
    }

    /// A clock gate has its kind, a latch, one clock, enable and out pin and at most one test pin,
    /// each of the right direction. Pins of other cells carry no clock-gate part.
    fn check_clock_gate(&self) -> Result<()> {
        let name = &self.name;
        let parts: Vec<(&PinSpec, ClockGate)> = self
            .pins
            .iter()
            .filter_map(|pin| pin.clock_gate.map(|part| (pin, part)))
            .collect();
        let Some(kind) = &self.clock_gating_integrated_cell else {
            if let Some((pin, part)) = parts.first() {
                bail!(
                    "cell.{name} pin {} is clock_gate = \"{}\" but the cell has no clock_gating_integrated_cell",
                    pin.name,
                    part.key()
                );
            }
            return Ok(());
        };
        if !CLOCK_GATE_KINDS.contains(&kind.as_str()) {
            bail!(
                "cell.{name}.clock_gating_integrated_cell = \"{kind}\" is not one of Liberty's {}",
                CLOCK_GATE_KINDS.join(", ")
            );
        }
        if kind.starts_with("latch_") && self.latch.is_none() {
            bail!("cell.{name} is a {kind} clock gate and needs a latch group");
        }
        for (part, direction, least, most) in [
            (ClockGate::Clock, Direction::Input, 1, 1),
            (ClockGate::Enable, Direction::Input, 1, 1),
            (ClockGate::Test, Direction::Input, 0, 1),
            (ClockGate::Out, Direction::Output, 1, 1),
        ] {
            let pins: Vec<&PinSpec> = parts.iter().filter(|(_, p)| *p == part).map(|(pin, _)| *pin).collect();
            if pins.len() < least || pins.len() > most {
                bail!(
                    "cell.{name} has {} pins with clock_gate = \"{}\"; a clock gate needs {}",
                    pins.len(),
                    part.key(),
                    if least == most { format!("exactly {least}") } else { format!("at most {most}") }
                );
            }
            if let Some(pin) = pins.iter().find(|pin| pin.direction != direction) {
                bail!(
                    "cell.{name} pin {} is the clock gate's {} but not an {}",
                    pin.name,
                    part.key(),
                    if direction == Direction::Input { "input" } else { "output" }
                );
            }
        }
        Ok(())
    }

    /// Every expression parses and reads only the input pins, IQ and IQN, the values a state gives.
    fn check_expressions(&self) -> Result<()> {
        let mut known: Vec<&str> = self.inputs().map(|pin| pin.name.as_str()).collect();
        known.extend(["IQ", "IQN"]);
        let allowed = format!("an expression over {}", known.join(", "));
        for (key, text) in self.expressions() {
            let expr = Expr::parse(text)
                .map_err(|error| anyhow!("{key} = \"{text}\" does not parse ({error}); it must be {allowed}"))?;
            if let Some(unknown) = expr.variables().into_iter().find(|v| !known.contains(&v.as_str())) {
                bail!("{key} = \"{text}\" reads {unknown}, which is no input pin; it must be {allowed}");
            }
        }
        for node in self.storage.keys() {
            if self.pins.iter().any(|pin| pin.name.eq_ignore_ascii_case(node)) {
                bail!(
                    "cell.{}.storage.{node} names a pin; a storage key must be an internal node of the netlist",
                    self.name
                );
            }
        }
        Ok(())
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellsFile {
    cell: BTreeMap<String, CellSpec>,
}

#[derive(Clone, Debug)]
pub struct Cells {
    pub cells: BTreeMap<String, CellSpec>,
}

impl Cells {
    pub fn load(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read cell descriptions {}", path.display()))?;
        Self::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Self> {
        let file: CellsFile = from_toml(text)?;
        let mut cells = file.cell;
        for (name, spec) in cells.iter_mut() {
            spec.name = name.clone();
            let kinds = spec.ff.is_some() as usize + spec.latch.is_some() as usize;
            if kinds != 1 {
                bail!("cell.{name} needs exactly one of ff or latch");
            }
            for pin in spec.outputs() {
                if pin.function.is_none() {
                    bail!("cell.{name} pin {} is an output with no function", pin.name);
                }
            }
            spec.check_expressions()?;
            spec.check_clock_gate()?;
        }
        Ok(Cells { cells })
    }

    pub fn get(&self, name: &str) -> Result<&CellSpec> {
        self.cells
            .get(name)
            .with_context(|| format!("cell {name} is not described in cells.toml"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn run_file_reads() {
        let run = RunConfig::parse(
            "flavours = [\"R\"]\ncells = [\"DFFHQNx2\"]\n[[corner]]\nprocess = \"TT\"\ntemperatures = [25.0, 90.0]\n",
        )
        .unwrap();
        assert_eq!(run.flavours, vec![Flavour::R]);
        assert_eq!(run.corners[0].temperatures, vec![25.0, 90.0]);
    }

    #[test]
    fn unknown_flavour_fails() {
        let error = RunConfig::parse(
            "flavours = [\"XL\"]\ncells = [\"DFFHQNx2\"]\n[[corner]]\nprocess = \"TT\"\ntemperatures = [25.0]\n",
        )
        .unwrap_err();
        assert!(format!("{error:#}").contains("XL"));
    }

    #[test]
    fn unknown_key_fails() {
        assert!(RunConfig::parse(
            "flavours = [\"R\"]\ncells = [\"DFFHQNx2\"]\nvdd = 0.7\n[[corner]]\nprocess = \"TT\"\ntemperatures = [25.0]\n"
        )
        .is_err());
    }

    #[test]
    fn unparsed_run_file_fails_on_one_line() {
        let garbled = format!("flavours = [\"R\", \"L\"\ncells = [\"DFFHQNx2\"]\n{TT_25}");
        let unknown = format!("flavours = [\"R\"]\ncells = [\"DFFHQNx2\"]\nvdd = 0.7\n{TT_25}");
        for (text, parts) in [
            (garbled.as_str(), ["line 2 (cells = [\"DFFHQNx2\"])", "expected `,`"]),
            (unknown.as_str(), ["line 3 (vdd = 0.7)", "unknown field `vdd`"]),
        ] {
            let message = format!("{:#}", RunConfig::parse(text).unwrap_err());
            assert!(!message.contains('\n'), "{message}");
            for part in parts {
                assert!(message.contains(part), "'{part}' missing from: {message}");
            }
        }
        let message = message(temperatures("[25.0, \"hot\"]"));
        assert!(!message.contains('\n'), "{message}");
        assert!(
            message.contains("line 5 (temperatures = [25.0, \"hot\"]): invalid type: string \"hot\", expected f64"),
            "{message}"
        );
    }

    const TT_25: &str = "[[corner]]\nprocess = \"TT\"\ntemperatures = [25.0]\n";

    fn run_with(flavours: &str, cells: &str, corners: &str) -> Result<RunConfig> {
        RunConfig::parse(&format!("flavours = {flavours}\ncells = {cells}\n{corners}"))
    }

    fn temperatures(list: &str) -> Result<RunConfig> {
        let corner = format!("[[corner]]\nprocess = \"TT\"\ntemperatures = {list}\n");
        run_with(r#"["R"]"#, r#"["DFFHQNx2"]"#, &corner)
    }

    fn message(result: Result<RunConfig>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn only_table_temperatures() {
        assert!(temperatures("[-40.0, -10.0, 25.0, 55.0, 90.0, 125.0]").is_ok());
        assert!(temperatures("[125.0, 25.0]").is_ok());
        for (list, shown) in [
            ("[125.001]", "125.001"),
            ("[-40.001]", "-40.001"),
            ("[25.0, 40.0]", "40"),
            ("[24.999]", "24.999"),
            ("[25.0, nan]", "NaN"),
            ("[inf]", "inf"),
            ("[-inf]", "-inf"),
            ("[150.0]", "150"),
            ("[-55.0]", "-55"),
        ] {
            let text = message(temperatures(list));
            for part in [
                "process = \"TT\"",
                "temperatures",
                &format!("holds {shown} degC, which is no table temperature"),
                "one of -40, -10, 25, 55, 90 and 125 degC",
            ] {
                assert!(text.contains(part), "'{part}' missing from: {text}");
            }
        }
    }

    #[test]
    fn repeated_entries_fail() {
        let text = message(temperatures("[25.0, 90.0, 25.0]"));
        assert!(text.contains("25 degC twice"), "{text}");
        let text = message(run_with(r#"["R", "L", "R"]"#, r#"["DFFHQNx2"]"#, TT_25));
        assert!(text.contains("flavours lists R twice"), "{text}");
        let text = message(run_with(r#"["R"]"#, r#"["DFFHQNx2", "DHLx1", "DFFHQNx2"]"#, TT_25));
        assert!(text.contains("cells lists DFFHQNx2 twice"), "{text}");
        let text = message(run_with(r#"["R"]"#, r#"["DFFHQNx2"]"#, &format!("{TT_25}{TT_25}")));
        assert!(text.contains("process = \"TT\" is given twice"), "{text}");
    }

    #[test]
    fn empty_lists_fail() {
        assert!(message(run_with("[]", r#"["DFFHQNx2"]"#, TT_25)).contains("flavours = []"));
        assert!(message(run_with(r#"["R"]"#, "[]", TT_25)).contains("cells = []"));
        assert!(message(run_with(r#"["R"]"#, r#"["DFFHQNx2"]"#, "corner = []\n")).contains("no [[corner]]"));
        assert!(message(temperatures("[]")).contains("temperatures = []"));
    }

    #[test]
    fn unknown_process_fails() {
        let text = message(run_with(r#"["R"]"#, r#"["DFFHQNx2"]"#, &TT_25.replace("TT", "XX")));
        for part in ["[[corner]] process", "'XX'", "TT, FF or SS"] {
            assert!(text.contains(part), "'{part}' missing from: {text}");
        }
    }

    const DFF: &str = r#"
[cell.DFFHQNx2]
pins = [
  { name = "CLK", direction = "input", clock = true },
  { name = "D", direction = "input" },
  { name = "QN", direction = "output", function = "IQN" },
]
[cell.DFFHQNx2.ff]
clocked_on = "CLK"
next_state = "D"
[cell.DFFHQNx2.storage]
net32 = "IQ"
"#;

    fn cells_message(text: &str) -> String {
        format!("{:#}", Cells::parse(text).unwrap_err())
    }

    #[test]
    fn cell_expressions_read() {
        assert!(Cells::parse(DFF).is_ok());
        assert!(Cells::parse(&DFF.replace("\"IQ\"\n", "\"(CLK & IQ) | (!CLK & D)\"\n")).is_ok());
    }

    #[test]
    fn garbled_storage_fails() {
        let text = cells_message(&DFF.replace("net32 = \"IQ\"", "net32 = \"!((CLK & IQ)\""));
        for part in ["cell.DFFHQNx2.storage.net32", "!((CLK & IQ)", "does not parse", "CLK, D, IQ, IQN"] {
            assert!(text.contains(part), "'{part}' missing from: {text}");
        }
    }

    #[test]
    fn expression_over_unknown_name_fails() {
        let text = cells_message(&DFF.replace("net32 = \"IQ\"", "net32 = \"CLKB & IQ\""));
        assert!(text.contains("cell.DFFHQNx2.storage.net32") && text.contains("reads CLKB"), "{text}");
        let text = cells_message(&DFF.replace("function = \"IQN\"", "function = \"QN\""));
        assert!(text.contains("pin QN function") && text.contains("reads QN"), "{text}");
        let text = cells_message(&DFF.replace("next_state = \"D\"", "next_state = \"D &\""));
        assert!(text.contains("cell.DFFHQNx2.ff.next_state"), "{text}");
    }

    #[test]
    fn unparsed_cells_file_fails_on_one_line() {
        let message = cells_message(&DFF.replace("direction = \"input\" }", "direction = \"input\", dir = 1 }"));
        assert!(!message.contains('\n'), "{message}");
        for part in ["line 5 ({ name = \"D\", direction = \"input\", dir = 1 },)", "unknown field `dir`"] {
            assert!(message.contains(part), "'{part}' missing from: {message}");
        }
        let message = cells_message(&DFF.replace("[cell.DFFHQNx2.ff]", "[cell.DFFHQNx2.ff"));
        assert!(!message.contains('\n') && message.contains("line 8 ([cell.DFFHQNx2.ff): unclosed table"), "{message}");
    }

    #[test]
    fn storage_key_naming_a_pin_fails() {
        let text = cells_message(&DFF.replace("net32 = ", "QN = "));
        assert!(text.contains("cell.DFFHQNx2.storage.QN names a pin"), "{text}");
    }

    const GATE: &str = r#"
[cell.ICGx1]
clock_gating_integrated_cell = "latch_posedge_precontrol"
pins = [
  { name = "CLK", direction = "input", clock = true, clock_gate = "clock" },
  { name = "ENA", direction = "input", clock_gate = "enable" },
  { name = "SE", direction = "input", clock_gate = "test" },
  { name = "GCLK", direction = "output", function = "CLK & IQ", clock_gate = "out" },
]
[cell.ICGx1.latch]
enable = "!CLK"
data_in = "ENA | SE"
[cell.ICGx1.storage]
"#;

    #[test]
    fn clock_gate_reads() {
        let cells = Cells::parse(GATE).unwrap();
        let spec = cells.get("ICGx1").unwrap();
        assert_eq!(spec.clock_gating_integrated_cell.as_deref(), Some("latch_posedge_precontrol"));
        assert_eq!(spec.pins[2].clock_gate, Some(ClockGate::Test));
        // The test pin may be left out
        assert!(Cells::parse(&GATE.replace(", clock_gate = \"test\"", "")).is_ok());
    }

    #[test]
    fn broken_clock_gate_fails() {
        for (from, to, part) in [
            (", clock_gate = \"enable\"", "", "0 pins with clock_gate = \"enable\"; a clock gate needs exactly 1"),
            (", clock_gate = \"test\"", ", clock_gate = \"clock\"", "2 pins with clock_gate = \"clock\""),
            (", clock_gate = \"out\"", "", "0 pins with clock_gate = \"out\""),
            ("latch_posedge_precontrol", "latch_sideways", "\"latch_sideways\" is not one of Liberty's"),
            ("clock_gating_integrated_cell = \"latch_posedge_precontrol\"\n", "", "pin CLK is clock_gate = \"clock\" but the cell has no clock_gating_integrated_cell"),
        ] {
            let text = GATE.replacen(from, to, 1);
            assert_ne!(text, GATE, "{from}");
            let message = cells_message(&text);
            assert!(message.contains(part), "'{part}' missing from: {message}");
        }
        let text = GATE.replace("[cell.ICGx1.latch]\nenable = \"!CLK\"\ndata_in = \"ENA | SE\"\n", "[cell.ICGx1.ff]\nclocked_on = \"CLK\"\nnext_state = \"ENA\"\n");
        assert!(cells_message(&text).contains("needs a latch group"));
        assert!(cells_message(&GATE.replace("clock_gate = \"clock\"", "clock_gate = \"gate\"")).contains("gate"));
        let swapped = GATE
            .replace("clock_gate = \"clock\"", "clock_gate = \"swap\"")
            .replace("clock_gate = \"out\"", "clock_gate = \"clock\"")
            .replace("clock_gate = \"swap\"", "clock_gate = \"out\"");
        assert!(cells_message(&swapped).contains("pin GCLK is the clock gate's clock but not an input"));
    }

    #[test]
    fn model_names() {
        assert_eq!(Flavour::R.model(Polarity::N), "nmos_rvt");
        assert_eq!(Flavour::SL.model(Polarity::P), "pmos_slvt");
    }
}
