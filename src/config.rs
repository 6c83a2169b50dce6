use anyhow::{bail, Context, Result};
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
        let file: RunFile = toml::from_str(text)?;
        let flavours = file
            .flavours
            .iter()
            .map(|f| Flavour::parse(f))
            .collect::<Result<Vec<_>>>()?;
        let mut corners = Vec::new();
        for corner in &file.corner {
            if corner.temperatures.is_empty() {
                bail!("corner {} lists no temperature", corner.process);
            }
            corners.push(Corner {
                process: Process::parse(&corner.process)?,
                temperatures: corner.temperatures.clone(),
            });
        }
        if flavours.is_empty() || file.cells.is_empty() || corners.is_empty() {
            bail!("a run needs at least one flavour, one cell and one corner");
        }
        Ok(RunConfig {
            flavours,
            cells: file.cells,
            corners,
        })
    }
}

// CELL DESCRIPTIONS (cells.toml)
#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Direction {
    Input,
    Output,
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
        let file: CellsFile = toml::from_str(text)?;
        let mut cells = file.cell;
        for (name, spec) in cells.iter_mut() {
            spec.name = name.clone();
            let kinds = spec.ff.is_some() as usize + spec.latch.is_some() as usize;
            if kinds != 1 {
                bail!("cell {name} needs exactly one of ff or latch");
            }
            for pin in spec.outputs() {
                if pin.function.is_none() {
                    bail!("output {} of cell {name} has no function", pin.name);
                }
            }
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
    fn model_names() {
        assert_eq!(Flavour::R.model(Polarity::N), "nmos_rvt");
        assert_eq!(Flavour::SL.model(Polarity::P), "pmos_slvt");
    }
}
