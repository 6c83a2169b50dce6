mod figures;
pub mod results;
mod solve;

pub use figures::{average, gate_share, largest, max_over_min, saving, smallest, sorted_by, standard_deviation};

use crate::conditions::{format_number, library_name, KIT_NAME};
use crate::config::{CellSpec, Cells, Flavour, Polarity, Process, RunConfig};
use crate::files::write_atomically;
use crate::kit::{Kit, ModelSwitches};
use crate::liberty::header::unit_scale;
use crate::progress;
use crate::states::{self, State};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

const COMMAND: &str = "otis report";

/// The states from the lowest leakage to the highest.
pub fn sorted(states: &[StateValue]) -> Vec<&StateValue> {
    sorted_by(states, |value| value.power)
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub average: f64,
    pub max_over_min: f64,
    pub standard_deviation: f64,
}

impl Figures {
    /// The figures of one cell's states. Every value must be a positive number.
    pub fn of(values: &[f64]) -> Result<Figures> {
        if values.is_empty() {
            bail!("no states to take figures of");
        }
        if let Some(value) = values.iter().find(|value| !(value.is_finite() && **value > 0.0)) {
            bail!("state value {value} is not a positive number");
        }
        Ok(Figures {
            average: average(values),
            max_over_min: max_over_min(values),
            standard_deviation: standard_deviation(values),
        })
    }
}

// RESULTS OF THE RUN

#[derive(Clone, Debug, PartialEq)]
pub struct StateValue {
    pub state: State,
    pub when: String,
    pub power: f64, // W
}

/// One cell at one flavour, corner and temperature, its states in enumeration order.
#[derive(Clone, Debug, PartialEq)]
pub struct CellResults {
    pub cell: String, // as in cells.toml, DFFHQNx2
    pub flavour: Flavour,
    pub process: Process,
    pub temperature: f64,
    pub states: Vec<StateValue>,
}

impl CellResults {
    pub fn powers(&self) -> Vec<f64> {
        self.states.iter().map(|value| value.power).collect()
    }

    pub fn average(&self) -> f64 {
        average(&self.powers())
    }

    fn at(&self, cell: &str, flavour: Flavour, process: Process, temperature: f64) -> bool {
        self.cell == cell && self.flavour == flavour && self.process == process && self.temperature == temperature
    }
}

fn point(flavour: Flavour, process: Process, temperature: f64) -> String {
    format!("{flavour} at {process} {} degC", format_number(temperature))
}

/// Percent saving of the cell's average against its SL average at the same corner and
/// temperature. A cell that the SL results lack fails.
pub fn saving_against_sl(all: &[CellResults], of: &CellResults) -> Result<f64> {
    let base = all
        .iter()
        .find(|other| other.at(&of.cell, Flavour::SL, of.process, of.temperature))
        .with_context(|| {
            format!(
                "the saving of {} {} is taken against SL, and the results hold no {} at {}",
                of.cell,
                point(of.flavour, of.process, of.temperature),
                of.cell,
                point(Flavour::SL, of.process, of.temperature)
            )
        })?;
    Ok(saving(of.average(), base.average()))
}

/// The cell's states from one results file, matched to the states of cells.toml. A state the
/// file lacks or gives under another `when`, and a row of the cell that is no state, fail.
pub fn cell_results(
    spec: &CellSpec,
    flavour: Flavour,
    process: Process,
    temperature: f64,
    rows: &[results::Row],
    path: &Path,
) -> Result<CellResults> {
    let full_name = spec.full_name(flavour);
    let own: Vec<&results::Row> = rows.iter().filter(|row| row.cell == full_name).collect();
    if own.is_empty() {
        bail!("{} has no row of cell {full_name}; run `otis run` again", path.display());
    }
    let enumerated = states::enumerate(spec)?;
    for row in &own {
        if !enumerated.iter().any(|state| state.label() == row.state) {
            bail!(
                "{} line {}: {} is not a state of {full_name}",
                path.display(),
                row.line,
                row.state
            );
        }
    }
    let mut values = Vec::with_capacity(enumerated.len());
    for state in enumerated {
        let label = state.label();
        let row = own
            .iter()
            .find(|row| row.state == label)
            .with_context(|| format!("{} has no row for state {label} of {full_name}", path.display()))?;
        if row.when != state.when() {
            bail!(
                "{} line {}: state {label} of {full_name} has when '{}', where the run writes '{}'",
                path.display(),
                row.line,
                row.when,
                state.when()
            );
        }
        values.push(StateValue {
            when: row.when.clone(),
            power: row.power,
            state,
        });
    }
    Ok(CellResults {
        cell: spec.name.clone(),
        flavour,
        process,
        temperature,
        states: values,
    })
}

// STUDY

/// Gate tunnelling of the card of one flavour and corner.
#[derive(Clone, Debug, PartialEq)]
struct Switches {
    flavour: Flavour,
    process: Process,
    nmos: ModelSwitches,
    pmos: ModelSwitches,
}

struct Study {
    run_commit: String,
    unit: String,      // as pW
    unit_scale: f64,   // W per unit
    results: Vec<CellResults>,
    switches: Vec<Switches>,
    gate_off: Vec<CellResults>,
    spreads: Vec<solve::Spread>,
}

/// Writes the leakage study of the run's results to `output`, and gives the commit of that run.
pub fn write(config: &RunConfig, cells: &Cells, build: &Path, output: &Path) -> Result<String> {
    if !config.flavours.contains(&Flavour::SL) {
        bail!("the study takes its savings against SL, which is not a flavour of the run");
    }
    let specs: Vec<&CellSpec> = config.cells.iter().map(|cell| cells.get(cell)).collect::<Result<_>>()?;

    // RESULTS AND UNITS OF THE RUN
    let mut results = Vec::new();
    let mut commits: BTreeMap<String, String> = BTreeMap::new();
    let mut switches = Vec::new();
    let mut units: BTreeMap<String, String> = BTreeMap::new();
    for &flavour in &config.flavours {
        for corner in &config.corners {
            let kit = Kit::locate(KIT_NAME, flavour, corner.process)?;
            units.insert(kit.header.unit("leakage_power_unit")?.to_string(), kit.header.file.display().to_string());
            switches.push(Switches {
                flavour,
                process: corner.process,
                nmos: model_switches(&kit, Polarity::N)?,
                pmos: model_switches(&kit, Polarity::P)?,
            });
            let vdd = kit.header.nom_voltage;
            for &temperature in &corner.temperatures {
                let name = library_name(flavour.name(), corner.process.lower(), vdd, temperature);
                let path = build.join("results").join(format!("{name}.csv"));
                let (rows, text) = results::read_results(&path)?;
                commits.insert(results::run_commit(&path, &text)?, path.display().to_string());
                for spec in &specs {
                    results.push(cell_results(spec, flavour, corner.process, temperature, &rows, &path)?);
                }
            }
        }
    }
    let run_commit = only_one(commits, |commit, path| format!("{path} at {commit}"), |found| {
        format!("the results come from runs at more than one commit ({found}); run `otis run` again")
    })?;
    let unit = only_one(units, |unit, file| format!("{unit} in {file}"), |found| {
        format!("the kit headers of the run give more than one leakage_power_unit ({found})")
    })?;
    let scale = unit_scale(&unit, "W")?;
    for result in &results {
        saving_against_sl(&results, result)?;
    }

    // SOLVED FOR THE REPORT
    let gate_off = solve::gate_off(config, &specs, build)?;
    let spreads = solve::hidden_spreads(config, &specs, build, &results)?;

    let study = Study {
        run_commit: run_commit.clone(),
        unit: unit
            .strip_prefix('1')
            .filter(|rest| rest.starts_with(char::is_alphabetic))
            .map_or_else(|| format!("units of {unit}"), str::to_string),
        unit_scale: scale,
        results,
        switches,
        gate_off,
        spreads,
    };
    let text = render(config, &specs, &study)?;
    write_atomically(output, &text)?;
    progress::line(format!("report: {} written, {} lines", output.display(), text.lines().count()));
    Ok(run_commit)
}

/// The one key of a map of values to where each was found, else the message over every pair.
fn only_one(
    found: BTreeMap<String, String>,
    pair: impl Fn(&str, &str) -> String,
    message: impl Fn(String) -> String,
) -> Result<String> {
    if found.len() == 1 {
        return Ok(found.into_keys().next().unwrap_or_default());
    }
    let pairs: Vec<String> = found.iter().map(|(value, place)| pair(value, place)).collect();
    bail!(message(pairs.join(", ")))
}

fn model_switches(kit: &Kit, polarity: Polarity) -> Result<ModelSwitches> {
    let model = kit.flavour.model(polarity);
    kit.switches
        .get(&model)
        .cloned()
        .with_context(|| format!("model card {} has no model {model}", kit.card.display()))
}

// WRITER

/// A value to four significant digits.
fn significant(value: f64) -> String {
    let digits = if value.abs() > 0.0 { value.abs().log10().floor() as i32 } else { 0 };
    let decimals = (3 - digits).max(0) as usize;
    format!("{value:.decimals$}")
}

fn switch_text(nmos: i64, pmos: i64) -> String {
    if nmos == pmos {
        nmos.to_string()
    } else {
        format!("n {nmos}, p {pmos}")
    }
}

fn render(config: &RunConfig, specs: &[&CellSpec], study: &Study) -> Result<String> {
    let unit = &study.unit;
    let processes: Vec<Process> = config.corners.iter().map(|corner| corner.process).collect();
    let label = |flavour: Flavour, process: Process, temperature: f64| {
        if processes.len() == 1 {
            format!("{flavour} {} degC", format_number(temperature))
        } else {
            format!("{flavour} {process} {} degC", format_number(temperature))
        }
    };
    let points: Vec<(Process, f64)> = config
        .corners
        .iter()
        .flat_map(|corner| corner.temperatures.iter().map(|&t| (corner.process, t)))
        .collect();
    let conditions = config
        .corners
        .iter()
        .map(|corner| {
            let temperatures: Vec<String> = corner.temperatures.iter().map(|&t| format_number(t)).collect();
            format!("{} at {} degC", corner.process, temperatures.join(" and "))
        })
        .collect::<Vec<_>>()
        .join(", ");
    let mut out = String::new();

    // HEADER
    writeln!(
        out,
        "Generated by `{COMMAND}` from the results of `otis run` at commit {}. Rewrite it with `make report`, never by hand.\n",
        study.run_commit
    )?;
    writeln!(out, "# Leakage study of the sequential cells\n")?;
    writeln!(
        out,
        "Every state of every cell was solved by `otis run` on the device tables of its flavour ({conditions}, at the nom_voltage of the kit's header for the corner), and its leakage power from all sources is read from the run's per-state results under build/results/. \
         The figures are those of the leakage study we follow (Impact of Technology Scaling on Leakage Reduction Techniques, Section 4.2 and Tables 4.2 and 4.3), with the threshold flavours in the place of its leakage reduction techniques and SL as the base. \
         Values are in {unit}, the leakage_power_unit of the kit's SEQ headers, and every state counts once.\n"
    )?;
    writeln!(out, "| Column | Definition |")?;
    writeln!(out, "| --- | --- |")?;
    writeln!(out, "| Average | equiprobable mean over the states |")?;
    writeln!(out, "| Max/min | largest state over smallest state |")?;
    writeln!(out, "| Std | population standard deviation over the states |")?;
    writeln!(out, "| Saving | 100 x (1 - average of the flavour / average of SL), same cell, corner and temperature |")?;
    writeln!(out, "| igcmod, igbmod | the switches of the flavour's models in the card that ran |")?;
    writeln!(out, "| Gate share | 100 x (1 - average with gate tunnelling off / average as run) |")?;
    writeln!(out)?;

    // GATE TUNNELLING
    let mut flags: Vec<(i64, i64, i64)> = Vec::new();
    for switches in &study.switches {
        for model in [&switches.nmos, &switches.pmos] {
            let flag = (model.igcmod, model.igbmod, model.gidlmod);
            if !flags.contains(&flag) {
                flags.push(flag);
            }
        }
    }
    let card_words = match flags.as_slice() {
        [(igcmod, igbmod, gidlmod)] => {
            let tunnelling = match (*igcmod != 0, *igbmod != 0) {
                (true, false) => "gate-to-channel tunnelling (Igc) was in the model that ran and gate-to-body tunnelling (Igb) was not",
                (false, true) => "gate-to-body tunnelling (Igb) was in the model that ran and gate-to-channel tunnelling (Igc) was not",
                (true, true) => "gate-to-channel and gate-to-body tunnelling (Igc and Igb) were both in the model that ran",
                (false, false) => "no gate tunnelling was in the model that ran",
            };
            format!(
                "Every card that ran sets igcmod = {igcmod}, igbmod = {igbmod} and gidlmod = {gidlmod} in the models of the run's flavours, so {tunnelling}."
            )
        }
        _ => "The cards that ran set igcmod and igbmod as given in the table of each cell.".to_string(),
    };
    writeln!(
        out,
        "{card_words} \
         The gate share is measured the way the study's Table 4.3 compares leakage with Igc and Igb included against leakage ignoring them. \
         `{COMMAND}` at commit {} copied each card to build/cards/ with igcmod = 0 and igbmod = 0 in every model and everything else unchanged, swept the nmos and pmos tables of every flavour and temperature of the run from that copy, and solved every state of every cell on them with the run's solver, switch-level start and read-back. \
         The share therefore also holds the change of the node voltages that the gate current causes. \
         GIDL is not gate tunnelling and stays as the card sets it in both solves.\n",
        results::COMMIT
    )?;
    if specs.iter().any(|spec| spec.name == "DFFASRHQNx1") {
        writeln!(
            out,
            "The specification's ASYNC_DFFHx1 is not in the kit. Its flip-flop with asynchronous set and reset, DFFASRHQNx1, is characterised under its own name.\n"
        )?;
    }

    // SAVINGS
    writeln!(out, "## Savings against SL\n")?;
    let others: Vec<Flavour> = config.flavours.iter().copied().filter(|&f| f != Flavour::SL).collect();
    let mut columns = Vec::new();
    for &(process, temperature) in &points {
        for &flavour in &others {
            columns.push((flavour, process, temperature));
        }
    }
    writeln!(
        out,
        "Percent saving of each cell's average against its SL average.\n"
    )?;
    let header: Vec<String> = columns.iter().map(|&(f, p, t)| label(f, p, t)).collect();
    writeln!(out, "| Cell | {} |", header.join(" | "))?;
    writeln!(out, "| --- |{}", " --- |".repeat(columns.len()))?;
    for spec in specs {
        let mut cells = Vec::new();
        for &(flavour, process, temperature) in &columns {
            let result = find(&study.results, &spec.name, flavour, process, temperature)?;
            cells.push(format!("{:.2}", saving_against_sl(&study.results, result)?));
        }
        writeln!(out, "| {} | {} |", spec.name, cells.join(" | "))?;
    }
    writeln!(out)?;

    // CELLS
    for spec in specs {
        let count = states::enumerate(spec)?.len();
        writeln!(out, "## {}\n", spec.name)?;
        writeln!(
            out,
            "| Flavour | Temperature (degC) | Average ({unit}) | Max/min | Std ({unit}) | Saving (%) | igcmod | igbmod | Gate share (%) |"
        )?;
        writeln!(out, "| --- | --- | --- | --- | --- | --- | --- | --- | --- |")?;
        let mut order = Vec::new();
        for &flavour in &config.flavours {
            for &(process, temperature) in &points {
                order.push((flavour, process, temperature));
            }
        }
        for &(flavour, process, temperature) in &order {
            let result = find(&study.results, &spec.name, flavour, process, temperature)?;
            let figures = Figures::of(&result.powers())
                .with_context(|| format!("{} {}", spec.name, point(flavour, process, temperature)))?;
            let gate_off = find(&study.gate_off, &spec.name, flavour, process, temperature)?;
            let switches = study
                .switches
                .iter()
                .find(|s| s.flavour == flavour && s.process == process)
                .with_context(|| format!("no card switches of {flavour} at {process}"))?;
            let temperature_text = if processes.len() == 1 {
                format_number(temperature)
            } else {
                format!("{process} {}", format_number(temperature))
            };
            writeln!(
                out,
                "| {flavour} | {temperature_text} | {} | {:.2} | {} | {:.2} | {} | {} | {:.2} |",
                significant(figures.average / study.unit_scale),
                figures.max_over_min,
                significant(figures.standard_deviation / study.unit_scale),
                saving_against_sl(&study.results, result)?,
                switch_text(switches.nmos.igcmod, switches.pmos.igcmod),
                switch_text(switches.nmos.igbmod, switches.pmos.igbmod),
                gate_share(result.average(), gate_off.average())
            )?;
        }
        writeln!(out)?;

        // STATES, LOWEST FIRST
        writeln!(out, "The {count} states in {unit}, lowest first in each column.\n")?;
        let columns: Vec<Vec<&StateValue>> = order
            .iter()
            .map(|&(flavour, process, temperature)| {
                find(&study.results, &spec.name, flavour, process, temperature).map(|result| sorted(&result.states))
            })
            .collect::<Result<_>>()?;
        let header: Vec<String> = order.iter().map(|&(f, p, t)| label(f, p, t)).collect();
        writeln!(out, "| | {} |", header.join(" | "))?;
        writeln!(out, "| --- |{}", " --- |".repeat(order.len()))?;
        for rank in 0..count {
            let entries: Vec<String> = columns
                .iter()
                .map(|column| {
                    let value = column[rank];
                    format!("{} `{}`", significant(value.power / study.unit_scale), value.when)
                })
                .collect();
            writeln!(out, "| {} | {} |", rank + 1, entries.join(" | "))?;
        }
        writeln!(out)?;

        // HIDDEN STATES
        let spreads: Vec<&solve::Spread> = study.spreads.iter().filter(|s| s.cell == spec.name).collect();
        if !spreads.is_empty() {
            render_spreads(&mut out, spec, &order, &spreads, &label)?;
        }
    }
    Ok(out)
}

fn find<'a>(
    all: &'a [CellResults],
    cell: &str,
    flavour: Flavour,
    process: Process,
    temperature: f64,
) -> Result<&'a CellResults> {
    all.iter()
        .find(|result| result.at(cell, flavour, process, temperature))
        .with_context(|| format!("no results of {cell} {}", point(flavour, process, temperature)))
}

/// Relative spread as a percentage, 0 where the two results agree in every digit.
fn spread_text(relative: f64) -> String {
    if relative == 0.0 {
        "0".to_string()
    } else {
        format!("{:+.2e}%", 100.0 * relative)
    }
}

fn render_spreads(
    out: &mut String,
    spec: &CellSpec,
    order: &[(Flavour, Process, f64)],
    spreads: &[&solve::Spread],
    label: &dyn Fn(Flavour, Process, f64) -> String,
) -> Result<()> {
    let mut forced = Vec::new();
    for state in states::enumerate(spec)? {
        if states::is_forced(spec, &state)? {
            forced.push(state);
        }
    }
    let relative = |spread: &solve::Spread| spread.same_history / spread.other_history - 1.0;
    let largest = spreads.iter().map(|spread| relative(spread).abs()).fold(0.0, f64::max);
    let alike = spreads.iter().all(|spread| spread.start_differs.is_empty());
    let driven: Vec<String> = spreads
        .iter()
        .filter(|spread| spread.start_differs.iter().any(|difference| !difference.floating))
        .map(|spread| {
            format!(
                "{} ({})",
                spread.state.label(),
                label(spread.flavour, spread.process, spread.temperature)
            )
        })
        .collect();
    let measured = if largest == 0.0 {
        "The two results agree in every digit on every forced state, flavour and temperature.".to_string()
    } else {
        format!("The largest spread measured is {}.", spread_text(largest))
    };

    writeln!(out, "### Hidden-state spreads of {}\n", spec.name)?;
    writeln!(
        out,
        "The run writes each of the {} forced states (clear or preset asserted) after the other stored value. \
         `{COMMAND}` also wrote each one after the same stored value at switch level and solved both histories with the run's solver and read-back, each from its own switch-level start. \
         The spread is the result after the same value over the result after the other value, less one.\n",
        forced.len()
    )?;
    if alike {
        writeln!(
            out,
            "Both histories gave the same switch-level start (every node level and every floating node alike). {measured}\n"
        )?;
    } else if driven.is_empty() {
        writeln!(
            out,
            "Both histories leave every driven node at the same level at switch level. \
             The starts differ only at the nodes listed below, which no conducting path drives in either start and which the solver marks floating and settles by its pseudo-transient, as in the run. {measured}\n"
        )?;
    } else {
        writeln!(
            out,
            "The two histories leave a driven node at different levels, a hidden state, on {}. {measured}\n",
            driven.join(", ")
        )?;
    }

    let header: Vec<String> = order.iter().map(|&(f, p, t)| label(f, p, t)).collect();
    writeln!(out, "| State | Nodes that start apart | {} |", header.join(" | "))?;
    writeln!(out, "| --- | --- |{}", " --- |".repeat(order.len()))?;
    for state in &forced {
        let mut entries = Vec::new();
        let mut nodes: Vec<String> = Vec::new();
        for &(flavour, process, temperature) in order {
            let spread = spreads
                .iter()
                .find(|s| s.state == *state && s.flavour == flavour && s.process == process && s.temperature == temperature)
                .with_context(|| format!("no spread of {} {}", state.label(), point(flavour, process, temperature)))?;
            entries.push(spread_text(relative(spread)));
            for difference in &spread.start_differs {
                let text = if difference.floating {
                    difference.node.clone()
                } else {
                    format!("{} (driven)", difference.node)
                };
                if !nodes.contains(&text) {
                    nodes.push(text);
                }
            }
        }
        let nodes = if nodes.is_empty() { "none".to_string() } else { nodes.join(", ") };
        writeln!(out, "| `{}` | {nodes} | {} |", state.when(), entries.join(" | "))?;
    }
    writeln!(out)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_commit_of_the_results() {
        let pair = |commit: &str, path: &str| format!("{path} at {commit}");
        let message = |found: String| format!("more than one commit ({found})");
        let one = BTreeMap::from([("6e0d64d".to_string(), "a.csv".to_string())]);
        assert_eq!(only_one(one, pair, message).unwrap(), "6e0d64d");
        let two = BTreeMap::from([
            ("6e0d64d".to_string(), "a.csv".to_string()),
            ("9e2971c".to_string(), "b.csv".to_string()),
        ]);
        let text = format!("{:#}", only_one(two, pair, message).unwrap_err());
        assert_eq!(text, "more than one commit (a.csv at 6e0d64d, b.csv at 9e2971c)");
        assert!(only_one(BTreeMap::new(), pair, message).is_err());
    }

    fn value(label: &str, power: f64) -> StateValue {
        StateValue {
            state: State {
                inputs: vec![("D".to_string(), label.ends_with('1'))],
                iq: false,
            },
            when: label.to_string(),
            power,
        }
    }

    fn close(found: f64, hand: f64) -> bool {
        ((found - hand) / hand).abs() <= 1e-6
    }

    #[test]
    fn figures_are_the_hand_checked_functions() {
        let states = [30e-12, 10e-12, 40e-12, 20e-12];
        let figures = Figures::of(&states).unwrap();
        assert_eq!(figures.average, average(&states));
        assert_eq!(figures.max_over_min, max_over_min(&states));
        assert_eq!(figures.standard_deviation, standard_deviation(&states));
    }

    #[test]
    fn states_sorted_lowest_first() {
        let rising = [value("a0", 1e-12), value("b1", 2e-12), value("c0", 3e-12)];
        let falling = [value("c0", 3e-12), value("b1", 2e-12), value("a0", 1e-12)];
        for states in [&rising[..], &falling[..]] {
            let order: Vec<&str> = sorted(states).iter().map(|v| v.when.as_str()).collect();
            assert_eq!(order, ["a0", "b1", "c0"]);
        }
    }

    #[test]
    fn figures_refuse_what_is_no_leakage() {
        assert!(Figures::of(&[]).is_err());
        for bad in [0.0, -1e-12, f64::NAN, f64::INFINITY] {
            let message = format!("{:#}", Figures::of(&[1e-12, bad]).unwrap_err());
            assert!(message.contains("is not a positive number"), "{message}");
        }
    }

    fn results(cell: &str, flavour: Flavour, temperature: f64, powers: &[f64]) -> CellResults {
        CellResults {
            cell: cell.to_string(),
            flavour,
            process: Process::TT,
            temperature,
            states: powers.iter().map(|&p| value("x0", p)).collect(),
        }
    }

    #[test]
    fn saving_takes_sl_as_the_base() {
        let all = [
            results("DFFHQNx2", Flavour::R, 25.0, &[1e-12, 3e-12]),
            results("DFFHQNx2", Flavour::SL, 25.0, &[7e-12, 9e-12]),
            results("DFFHQNx2", Flavour::SL, 90.0, &[70e-12, 90e-12]),
        ];
        // 2 against 8, never 8 against 2 nor against the SL cell at another temperature
        assert!(close(saving_against_sl(&all, &all[0]).unwrap(), 75.0));
        assert_eq!(saving_against_sl(&all, &all[1]).unwrap(), 0.0);
        assert!(close(saving(8.0, 2.0), -300.0));
    }

    #[test]
    fn saving_without_the_sl_cell_fails() {
        let all = [
            results("DFFHQNx2", Flavour::R, 25.0, &[1e-12]),
            results("DHLx1", Flavour::SL, 25.0, &[2e-12]),
            results("DFFHQNx2", Flavour::SL, 90.0, &[2e-12]),
        ];
        let message = format!("{:#}", saving_against_sl(&all, &all[0]).unwrap_err());
        assert_eq!(
            message,
            "the saving of DFFHQNx2 R at TT 25 degC is taken against SL, and the results hold no DFFHQNx2 at SL at TT 25 degC"
        );
    }

    fn dff_rows() -> Vec<results::Row> {
        states::enumerate(&crate::states::tests::dff())
            .unwrap()
            .iter()
            .enumerate()
            .map(|(index, state)| results::Row {
                cell: "DFFHQNx2_ASAP7_75t_R".to_string(),
                state: state.label(),
                when: state.when(),
                power: (index + 1) as f64 * 1e-12,
                line: index + 2,
            })
            .collect()
    }

    fn dff_results(rows: &[results::Row]) -> Result<CellResults> {
        let path = Path::new("build/results/otis_seq_R_tt_0p70v_25c.csv");
        cell_results(&crate::states::tests::dff(), Flavour::R, Process::TT, 25.0, rows, path)
    }

    #[test]
    fn cell_results_in_enumeration_order() {
        let mut rows = dff_rows();
        rows.reverse();
        let found = dff_results(&rows).unwrap();
        assert_eq!(found.states.len(), 8);
        assert_eq!(found.states[0].when, "!CLK & !D & !IQ");
        assert_eq!(found.states[7].power, 8e-12);
        assert_eq!(found.cell, "DFFHQNx2");
    }

    #[test]
    fn missing_or_wrong_rows_fail() {
        let message = |rows: &[results::Row]| format!("{:#}", dff_results(rows).unwrap_err());

        let mut rows = dff_rows();
        rows.remove(5);
        assert_eq!(
            message(&rows),
            "build/results/otis_seq_R_tt_0p70v_25c.csv has no row for state CLK1_D0_IQ1 of DFFHQNx2_ASAP7_75t_R"
        );

        let mut rows = dff_rows();
        rows[3].when = "!CLK & D & !IQ".to_string();
        assert!(message(&rows).ends_with("line 5: state CLK0_D1_IQ1 of DFFHQNx2_ASAP7_75t_R has when '!CLK & D & !IQ', where the run writes '!CLK & D & !IQN'"));

        let mut rows = dff_rows();
        rows[0].state = "CLK2_D0_IQ0".to_string();
        assert!(message(&rows).ends_with("line 2: CLK2_D0_IQ0 is not a state of DFFHQNx2_ASAP7_75t_R"));

        let mut rows = dff_rows();
        rows.iter_mut().for_each(|row| row.cell = "DHLx1_ASAP7_75t_R".to_string());
        assert!(message(&rows).ends_with("has no row of cell DFFHQNx2_ASAP7_75t_R; run `otis run` again"));
    }

    #[test]
    fn first_line_names_the_command_and_the_run() {
        let config = RunConfig::parse(
            "flavours = [\"R\", \"SL\"]\ncells = [\"DFFHQNx2\"]\n[[corner]]\nprocess = \"TT\"\ntemperatures = [25.0]\n",
        )
        .unwrap();
        let spec = crate::states::tests::dff();
        let own = dff_results(&dff_rows()).unwrap();
        let base = CellResults {
            flavour: Flavour::SL,
            states: own
                .states
                .iter()
                .map(|value| StateValue {
                    power: 10.0 * value.power,
                    ..value.clone()
                })
                .collect(),
            ..own.clone()
        };
        let card = ModelSwitches {
            igcmod: 1,
            igbmod: 0,
            gidlmod: 1,
        };
        let switches = [Flavour::R, Flavour::SL].map(|flavour| Switches {
            flavour,
            process: Process::TT,
            nmos: card.clone(),
            pmos: card.clone(),
        });
        let study = Study {
            run_commit: "abc1234".to_string(),
            unit: "pW".to_string(),
            unit_scale: 1e-12,
            results: vec![own.clone(), base.clone()],
            switches: switches.to_vec(),
            gate_off: vec![own, base],
            spreads: Vec::new(),
        };
        let text = render(&config, &[&spec], &study).unwrap();
        assert!(
            text.starts_with("Generated by `otis report` from the results of `otis run` at commit abc1234. "),
            "{text}"
        );

        // states of 1 to 8 pW against 10 to 80 pW
        assert!(text.contains("| DFFHQNx2 | 90.00 |"), "{text}");
        assert!(text.contains("| R | 25 | 4.500 | 8.00 | 2.291 | 90.00 | 1 | 0 | 0.00 |"), "{text}");
        assert!(text.contains("| 1 | 1.000 `!CLK & !D & !IQ` | 10.00 `!CLK & !D & !IQ` |"), "{text}");
        assert!(text.contains("so gate-to-channel tunnelling (Igc) was in the model that ran and gate-to-body tunnelling (Igb) was not"));
    }

    #[test]
    fn four_significant_digits() {
        assert_eq!(significant(198.5707), "198.6");
        assert_eq!(significant(19.85707), "19.86");
        assert_eq!(significant(0.1985707), "0.1986");
        assert_eq!(significant(135088.7), "135089");
    }
}
