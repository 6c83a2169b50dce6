use crate::config::{CellSpec, Flavour};
use crate::expr::Expr;
use crate::files::write_atomically;
use crate::report::results::{read_results, run_commit};
use crate::states::{self, State};
use anyhow::{anyhow, bail, Context, Result};
use serde_json::Value;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Top module of the design under sta/, and the cells of its constructs.
pub const TOP: &str = "otis_power";
pub const DESIGN_CELLS: [&str; 6] = ["DFFHQNx2", "DFFLQNx1", "DHLx1", "ICGx1", "SDFHx1", "DFFASRHQNx1"];

// MAPPED DESIGN

/// One cell of the mapped design and the top-level input port, if any, on each input pin.
#[derive(Clone, Debug, PartialEq)]
pub struct MappedCell {
    pub name: String,
    pub cell: String,
    pub inputs: BTreeMap<String, Option<String>>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct MappedDesign {
    pub inputs: Vec<String>, // top-level input ports
    pub cells: Vec<MappedCell>,
}

/// The top module of a netlist that Yosys wrote with write_json.
pub fn read_mapped(text: &str) -> Result<MappedDesign> {
    let json: Value = serde_json::from_str(text).context("the netlist is not JSON")?;
    let module = json
        .get("modules")
        .and_then(|modules| modules.get(TOP))
        .ok_or_else(|| anyhow!("the netlist has no module {TOP}"))?;

    // INPUT PORTS BY NET
    let mut ports = BTreeMap::new();
    let mut inputs = Vec::new();
    let port_table = module.get("ports").and_then(Value::as_object).ok_or_else(|| anyhow!("module {TOP} has no ports"))?;
    for (name, port) in port_table {
        let direction = port.get("direction").and_then(Value::as_str).ok_or_else(|| anyhow!("port {name} has no direction"))?;
        if direction != "input" {
            continue;
        }
        match port.get("bits").and_then(Value::as_array).map(Vec::as_slice) {
            Some([Value::Number(net)]) => {
                ports.insert(net.to_string(), name.clone());
                inputs.push(name.clone());
            }
            _ => bail!("input port {name} is not one bit on a net"),
        }
    }

    // CELLS
    let mut cells = Vec::new();
    let cell_table = module.get("cells").and_then(Value::as_object).ok_or_else(|| anyhow!("module {TOP} has no cells"))?;
    for (name, cell) in cell_table {
        let kind = cell.get("type").and_then(Value::as_str).ok_or_else(|| anyhow!("cell {name} has no type"))?;
        let directions = cell
            .get("port_directions")
            .and_then(Value::as_object)
            .ok_or_else(|| anyhow!("cell {name} ({kind}) has no port directions"))?;
        let connections = cell
            .get("connections")
            .and_then(Value::as_object)
            .ok_or_else(|| anyhow!("cell {name} ({kind}) has no connections"))?;
        let mut pins = BTreeMap::new();
        for (pin, direction) in directions {
            if direction.as_str() != Some("input") {
                continue;
            }
            let port = match connections.get(pin).and_then(Value::as_array).map(Vec::as_slice) {
                Some([Value::Number(net)]) => ports.get(&net.to_string()).cloned(),
                Some([Value::String(_)]) => None, // tied to a constant
                _ => bail!("pin {pin} of cell {name} ({kind}) is not one bit"),
            };
            pins.insert(pin.clone(), port);
        }
        cells.push(MappedCell {
            name: name.clone(),
            cell: kind.to_string(),
            inputs: pins,
        });
    }
    Ok(MappedDesign { inputs, cells })
}

// STATES THAT OPENSTA SELECTS

/// For each pin vector of the cell, the state whose group report_power selects when the pins are
/// held, and the states that no pin vector selects. OpenSTA takes the duty of IQ from next_state
/// (data_in for a latch) and ignores clear and preset, so where a vector leaves IQ free it selects
/// the state whose IQ equals next_state. A forced state is written under !IQ and !IQN, and either
/// literal selects it.
pub fn selected_states(spec: &CellSpec) -> Result<(Vec<State>, Vec<State>)> {
    let next = match (&spec.ff, &spec.latch) {
        (Some(ff), None) => Expr::parse(&ff.next_state),
        (None, Some(latch)) => Expr::parse(&latch.data_in),
        _ => bail!("cell {} has neither a flip-flop nor a latch", spec.name),
    }
    .with_context(|| format!("next state of cell {}", spec.name))?;

    let mut selected = Vec::new();
    let mut unselectable = Vec::new();
    let all = states::enumerate(spec)?;
    let mut index = 0;
    while index < all.len() {
        let inputs = &all[index].inputs;
        let alike = all[index..].iter().take_while(|state| &state.inputs == inputs).count();
        if alike == 1 {
            selected.push(all[index].clone());
        } else {
            let values: BTreeMap<String, bool> = inputs.iter().cloned().collect();
            let iq = next.eval(&values).with_context(|| format!("next state of cell {}", spec.name))?;
            for state in &all[index..index + alike] {
                if state.iq == iq {
                    selected.push(state.clone());
                } else {
                    unselectable.push(state.clone());
                }
            }
        }
        index += alike;
    }
    Ok((selected, unselectable))
}

// PLAN OF THE HOLDS

/// The instance of one cell kind whose pins are held, and the state selected at each step.
#[derive(Clone, Debug)]
pub struct Probe<'a> {
    pub spec: &'a CellSpec,
    pub cell: String,
    pub instance: String,
    pub ports: BTreeMap<String, String>, // pin to port
    pub states: Vec<State>,
}

#[derive(Clone, Debug)]
pub struct Plan<'a> {
    pub probes: Vec<Probe<'a>>,
    pub unselectable: Vec<(String, usize)>, // cell, states
    pub inputs: Vec<String>,
}

impl Plan<'_> {
    pub fn steps(&self) -> usize {
        self.probes.iter().map(|probe| probe.states.len()).max().unwrap_or(0)
    }

    /// Every input port's duty at one step. A probe with fewer vectors than steps holds its first
    /// vector again, and is not compared there.
    pub fn holds(&self, step: usize) -> BTreeMap<String, bool> {
        let mut holds: BTreeMap<String, bool> = self.inputs.iter().map(|port| (port.clone(), false)).collect();
        for probe in &self.probes {
            let state = probe.states.get(step).unwrap_or(&probe.states[0]);
            for (pin, value) in &state.inputs {
                holds.insert(probe.ports[pin].clone(), *value);
            }
        }
        holds
    }

    /// The Tcl that sta/report_power.tcl sources: the instances to report and, for each step, the
    /// duty of every input port.
    pub fn holds_tcl(&self, library: &str) -> String {
        let mut text = format!("# Pin holds for {library}, written by otis check\n");
        let instances: Vec<&str> = self.probes.iter().map(|probe| probe.instance.as_str()).collect();
        writeln!(text, "set otis_instances {{{}}}", instances.join(" ")).unwrap();
        text.push_str("set otis_steps {\n");
        for step in 0..self.steps() {
            let holds: Vec<String> = self
                .holds(step)
                .iter()
                .map(|(port, value)| format!("{{{port} {}}}", u8::from(*value)))
                .collect();
            writeln!(text, "  {{{}}}", holds.join(" ")).unwrap();
        }
        text.push_str("}\n");
        text
    }
}

/// One instance of each cell of the run whose every input pin is on a top-level port, first by
/// name, with the states it is held in.
pub fn plan<'a>(specs: &[&'a CellSpec], flavour: Flavour, design: &MappedDesign) -> Result<Plan<'a>> {
    let mut probes = Vec::new();
    let mut unselectable = Vec::new();
    for &spec in specs {
        let cell = spec.full_name(flavour);
        let pins: Vec<&str> = spec.inputs().map(|pin| pin.name.as_str()).collect();
        let mut candidates: Vec<&MappedCell> = design
            .cells
            .iter()
            .filter(|mapped| mapped.cell == cell)
            .filter(|mapped| mapped.inputs.len() == pins.len() && pins.iter().all(|pin| matches!(mapped.inputs.get(*pin), Some(Some(_)))))
            .collect();
        candidates.sort_by(|a, b| a.name.cmp(&b.name));
        let Some(mapped) = candidates.first() else {
            let count = design.cells.iter().filter(|mapped| mapped.cell == cell).count();
            bail!("the mapped design has no {cell} with every input pin on a port ({count} instances of it in all)");
        };
        let (states, missed) = selected_states(spec)?;
        probes.push(Probe {
            spec,
            cell: cell.clone(),
            instance: mapped.name.clone(),
            ports: mapped
                .inputs
                .iter()
                .map(|(pin, port)| (pin.clone(), port.clone().unwrap_or_default()))
                .collect(),
            states,
        });
        unselectable.push((spec.name.clone(), missed.len()));
    }
    Ok(Plan {
        probes,
        unselectable,
        inputs: design.inputs.clone(),
    })
}

// OPENSTA REPORT

/// Leakage of each reported instance at each step, in W, from the output of
/// sta/report_power.tcl. A warning or error of OpenSTA, a line that is not part of a report, a
/// value that does not parse, a step or instance that is missing or given twice all fail.
pub fn parse_report(text: &str, steps: usize, instances: &[String]) -> Result<Vec<BTreeMap<String, f64>>> {
    let mut reported: Vec<BTreeMap<String, f64>> = Vec::new();
    let mut watts = false;
    let mut ended = false;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = line.trim();
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        if trimmed.is_empty() {
            continue;
        }
        if ended {
            bail!("line {number} follows the last step: '{trimmed}'");
        }
        let lower = trimmed.to_lowercase();
        if lower.starts_with("warning") || lower.starts_with("error") {
            bail!("OpenSTA says at line {number}: {trimmed}");
        }
        match words.as_slice() {
            ["otis", "step", step] => {
                if step.parse::<usize>().ok() != Some(reported.len()) {
                    bail!("line {number}: step {step} where step {} was due", reported.len());
                }
                reported.push(BTreeMap::new());
                watts = false;
            }
            ["otis", "steps", count] => {
                if count.parse::<usize>().ok() != Some(reported.len()) {
                    bail!("line {number}: '{trimmed}' after {} steps", reported.len());
                }
                ended = true;
            }
            ["Internal", "Switching", "Leakage", "Total"] => {}
            ["Power", "Power", "Power", "Power", unit] => {
                if *unit != "(Watts)" {
                    bail!("line {number}: the report is in {unit}, not (Watts)");
                }
                watts = true;
            }
            _ if trimmed.chars().all(|c| c == '-') => {}
            [internal, switching, leakage, total, instance] if internal.chars().next().is_some_and(|c| c.is_ascii_digit() || c == '-') => {
                let Some(step) = reported.last_mut() else {
                    bail!("line {number}: a report row before the first step: '{trimmed}'");
                };
                if !watts {
                    bail!("line {number}: a report row with no (Watts) header above it");
                }
                for value in [internal, switching, leakage, total] {
                    match value.parse::<f64>() {
                        Ok(parsed) if parsed.is_finite() => {}
                        _ => bail!("line {number}: unparsed value '{value}' in '{trimmed}'"),
                    }
                }
                let leakage: f64 = leakage.parse().unwrap();
                if step.insert(instance.to_string(), leakage).is_some() {
                    bail!("line {number}: instance {instance} is reported twice in step {}", reported.len() - 1);
                }
            }
            _ => bail!("line {number}: unparsed line '{trimmed}'"),
        }
    }
    if !ended {
        bail!("the report ends after {} of {steps} steps, with no closing line", reported.len());
    }
    if reported.len() != steps {
        bail!("the report holds {} steps where {steps} were run", reported.len());
    }
    for (step, rows) in reported.iter().enumerate() {
        for instance in instances {
            if !rows.contains_key(instance) {
                bail!("step {step} has no row for instance {instance}, which OpenSTA did not find");
            }
        }
    }
    Ok(reported)
}

// COMPARISON WITH THE SOLVER

#[derive(Clone, Debug, PartialEq)]
pub struct Compared {
    pub cell: String,
    pub state: State,
    pub instance: String,
    pub reported: f64, // W
    pub solver: f64,   // W
}

impl Compared {
    pub fn error(&self) -> f64 {
        (self.reported - self.solver) / self.solver
    }

    // as CELL STATE (instance NAME) reported ... W where the solver gives ... W, error ...%
    pub fn text(&self) -> String {
        format!(
            "{} {} (instance {}) reported {:.6e} W where the solver gives {:.6e} W, error {:+.3}%",
            self.cell,
            self.state.label(),
            self.instance,
            self.reported,
            self.solver,
            100.0 * self.error()
        )
    }
}

/// The comparison with the largest error, the earlier on a tie.
pub fn worst(compared: &[Compared]) -> Option<&Compared> {
    compared
        .iter()
        .reduce(|worst, next| if next.error().abs() > worst.error().abs() { next } else { worst })
}

#[derive(Clone, Debug, Default)]
pub struct PowerReport {
    pub library: String,
    pub compared: Vec<Compared>,
    pub unselectable: Vec<(String, usize)>,
    pub failures: Vec<String>,
    pub bound: f64, // relative
}

impl PowerReport {
    pub fn pass(&self) -> bool {
        self.failures.is_empty() && !self.compared.is_empty()
    }

    pub fn over_bound(&self) -> impl Iterator<Item = &Compared> {
        self.compared.iter().filter(|entry| entry.error().abs() > self.bound)
    }

    pub fn lines(&self) -> Vec<String> {
        let library = &self.library;
        let mut lines: Vec<String> = self.failures.iter().map(|failure| format!("report-power {library} FAIL: {failure}")).collect();
        let unselectable: usize = self.unselectable.iter().map(|(_, count)| count).sum();
        let per_cell: Vec<String> = self.unselectable.iter().map(|(cell, count)| format!("{cell} {count}")).collect();
        let verdict = if self.pass() { "PASS" } else { "FAIL" };
        let worst = match worst(&self.compared) {
            Some(worst) => format!(
                "worst error {:+.4}% ({} {})",
                100.0 * worst.error(),
                worst.cell,
                worst.state.label()
            ),
            None => "no state compared".to_string(),
        };
        lines.push(format!(
            "report-power {library} {verdict}: {} states compared, {worst}, bound {}%; {unselectable} states that OpenSTA cannot select ({})",
            self.compared.len(),
            100.0 * self.bound,
            per_cell.join(", ")
        ));
        lines
    }
}

/// Each reported leakage against the solver's own value of the state it selects.
pub fn compare(
    library: &str,
    plan: &Plan,
    reported: &[BTreeMap<String, f64>],
    solver: &BTreeMap<(String, String), f64>,
    bound: f64,
) -> PowerReport {
    let mut report = PowerReport {
        library: library.to_string(),
        unselectable: plan.unselectable.clone(),
        bound,
        ..PowerReport::default()
    };
    for probe in &plan.probes {
        for (step, state) in probe.states.iter().enumerate() {
            let Some(value) = reported.get(step).and_then(|rows| rows.get(&probe.instance)) else {
                report.failures.push(format!("no report of {} ({}) at step {step}", probe.instance, probe.cell));
                continue;
            };
            let Some(&own) = solver.get(&(probe.cell.clone(), state.label())) else {
                report.failures.push(format!("the run's results have no {} {}", probe.cell, state.label()));
                continue;
            };
            report.compared.push(Compared {
                cell: probe.cell.clone(),
                state: state.clone(),
                instance: probe.instance.clone(),
                reported: *value,
                solver: own,
            });
        }
    }
    let over: Vec<String> = report.over_bound().map(|entry| format!("{}, over the bound", entry.text())).collect();
    report.failures.extend(over);
    if report.compared.is_empty() && report.failures.is_empty() {
        report.failures.push("no state was compared".to_string());
    }
    report
}

// TOTALS OF THE RUN

#[derive(Clone, Debug, Default)]
pub struct PowerTotals {
    pub libraries: usize,
    pub compared: usize,
    pub unselectable: usize,
    pub failed: Vec<String>,
    pub worst: Option<(String, Compared)>,
}

impl PowerTotals {
    pub fn add(&mut self, report: &PowerReport) {
        self.libraries += 1;
        self.compared += report.compared.len();
        self.unselectable += report.unselectable.iter().map(|(_, count)| count).sum::<usize>();
        if !report.pass() {
            self.failed.push(report.library.clone());
        }
        if let Some(worst) = worst(&report.compared) {
            if self.worst.as_ref().is_none_or(|(_, held)| worst.error().abs() > held.error().abs()) {
                self.worst = Some((report.library.clone(), worst.clone()));
            }
        }
    }

    /// A library whose design could not be mapped or reported.
    pub fn add_failed(&mut self, library: &str) {
        self.libraries += 1;
        self.failed.push(library.to_string());
    }

    pub fn pass(&self) -> bool {
        self.libraries > 0 && self.failed.is_empty()
    }

    pub fn section_line(&self, bound: f64) -> (String, bool) {
        let worst = match &self.worst {
            Some((library, worst)) => format!(
                "worst error {:+.4}% ({library} {} {})",
                100.0 * worst.error(),
                worst.cell,
                worst.state.label()
            ),
            None => "no state compared".to_string(),
        };
        let line = if self.libraries == 0 {
            "limits [report_power] FAIL: no library was checked".to_string()
        } else if self.pass() {
            format!(
                "limits [report_power] PASS: {worst}, bound {}%; {} states compared in {} libraries, {} that OpenSTA cannot select",
                100.0 * bound,
                self.compared,
                self.libraries,
                self.unselectable
            )
        } else {
            format!(
                "limits [report_power] FAIL: {} of {} libraries failed ({}); {worst}, bound {}%",
                self.failed.len(),
                self.libraries,
                self.failed.join(", "),
                100.0 * bound
            )
        };
        (line, self.pass())
    }
}

// TOOL RUNS

/// Where the mapped design and the tools' output of one library go.
pub fn work_folder(build: &Path, library: &str) -> PathBuf {
    build.join("sta").join(library)
}

/// Maps sta/otis_power.v with a written library by sta/map.tcl, leaving mapped.v, mapped.json
/// and yosys.log in the folder. The constructs of cells the library lacks are left out.
pub fn map_design(sta: &Path, liberty: &Path, flavour: Flavour, without: &[&str], folder: &Path) -> Result<MappedDesign> {
    if !liberty.is_file() {
        bail!("no library {}", liberty.display());
    }
    for script in ["otis_power.v", "map.tcl", "report_power.tcl"] {
        if !sta.join(script).is_file() {
            bail!("the design folder {} has no {script}", sta.display());
        }
    }
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let netlist = folder.join("mapped.v");
    let json = folder.join("mapped.json");
    let log = folder.join("yosys.log");
    for stale in [&netlist, &json, &log] {
        if stale.exists() {
            std::fs::remove_file(stale).with_context(|| format!("cannot remove {}", stale.display()))?;
        }
    }
    let output = Command::new("yosys")
        .arg("-q")
        .arg("-l")
        .arg(&log)
        .arg("-c")
        .arg(sta.join("map.tcl"))
        .env("OTIS_LIBERTY", liberty)
        .env("OTIS_FLAVOUR", flavour.name())
        .env("OTIS_NETLIST", &netlist)
        .env("OTIS_WITHOUT", without.join(" "))
        .output()
        .context("cannot start yosys")?;
    if !output.status.success() {
        let text = std::fs::read_to_string(&log).unwrap_or_default();
        let error = text
            .lines()
            .find(|line| line.contains("ERROR"))
            .unwrap_or("no ERROR line in the log")
            .trim()
            .to_string();
        bail!("yosys could not map the design ({}): {error}", log.display());
    }
    let text = std::fs::read_to_string(&json).with_context(|| format!("yosys wrote no netlist {}", json.display()))?;
    read_mapped(&text).with_context(|| format!("in {}", json.display()))
}

/// Runs sta/report_power.tcl on the mapped design with the plan's holds, and returns its output,
/// which is also kept as report_power.txt in the folder.
pub fn run_report_power(sta: &Path, liberty: &Path, folder: &Path, plan: &Plan, library: &str) -> Result<String> {
    let holds = folder.join("holds.tcl");
    write_atomically(&holds, plan.holds_tcl(library))?;
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(sta.join("report_power.tcl"))
        .env("OTIS_LIBERTY", liberty)
        .env("OTIS_NETLIST", folder.join("mapped.v"))
        .env("OTIS_HOLDS", &holds)
        .output()
        .context("cannot start sta")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    write_atomically(&folder.join("report_power.txt"), &text)?;
    if !output.status.success() {
        bail!("sta exited with {} ({})", output.status, folder.join("report_power.txt").display());
    }
    Ok(text)
}

/// The solver's power of every state in the run's results file, which must carry its run record.
pub fn solver_powers(results: &Path) -> Result<BTreeMap<(String, String), f64>> {
    let (rows, text) = read_results(results)?;
    run_commit(results, &text)?;
    Ok(rows.into_iter().map(|row| ((row.cell, row.state), row.power)).collect())
}

/// The whole check of one written library of the given cells: map, hold, report and compare.
/// What stops it is one failure line of the library.
pub fn check_library(
    sta: &Path,
    liberty: &Path,
    library: &str,
    flavour: Flavour,
    specs: &[&CellSpec],
    results: &Path,
    folder: &Path,
    bound: f64,
) -> Result<(PowerReport, MappedDesign)> {
    let unknown: Vec<&str> = specs.iter().map(|spec| spec.name.as_str()).filter(|name| !DESIGN_CELLS.contains(name)).collect();
    if !unknown.is_empty() {
        bail!("the design under sta/ has no construct of {}", unknown.join(", "));
    }
    let without: Vec<&str> = DESIGN_CELLS.into_iter().filter(|name| !specs.iter().any(|spec| spec.name == *name)).collect();
    let design = map_design(sta, liberty, flavour, &without, folder)?;
    let plan = plan(specs, flavour, &design)?;
    let solver = solver_powers(results)?;
    let text = run_report_power(sta, liberty, folder, &plan, library)?;
    let instances: Vec<String> = plan.probes.iter().map(|probe| probe.instance.clone()).collect();
    let reported = parse_report(&text, plan.steps(), &instances)
        .with_context(|| format!("in {}", folder.join("report_power.txt").display()))?;
    Ok((compare(library, &plan, &reported, &solver, bound), design))
}

/// Yosys's choice of cell for each instance, for the check's output.
pub fn choices(design: &MappedDesign) -> String {
    let mut cells: Vec<&MappedCell> = design.cells.iter().collect();
    cells.sort_by(|a, b| a.name.cmp(&b.name));
    cells
        .iter()
        .map(|cell| format!("{} {}", cell.name, cell.cell))
        .collect::<Vec<_>>()
        .join(", ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checksum::testing::scratch;
    use crate::liberty::write::tests::{made_up_library, EVERY_KIND};
    use crate::report::results::write_results;
    use crate::states::tests::described;

    fn project(path: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
    }

    fn labels(states: &[State]) -> Vec<String> {
        states.iter().map(State::label).collect()
    }

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    // SELECTION

    #[test]
    fn states_that_opensta_selects() {
        let counts: Vec<(usize, usize)> = EVERY_KIND
            .iter()
            .map(|name| {
                let (selected, missed) = selected_states(&described(name)).unwrap();
                (selected.len(), missed.len())
            })
            .collect();
        assert_eq!(counts, [(4, 4), (4, 4), (4, 2), (8, 4), (16, 16), (16, 4)]);

        // IQ follows next_state D where the pins leave it free
        let (selected, missed) = selected_states(&described("DFFHQNx2")).unwrap();
        assert_eq!(labels(&selected), ["CLK0_D0_IQ0", "CLK0_D1_IQ1", "CLK1_D0_IQ0", "CLK1_D1_IQ1"]);
        assert_eq!(labels(&missed), ["CLK0_D0_IQ1", "CLK0_D1_IQ0", "CLK1_D0_IQ1", "CLK1_D1_IQ0"]);

        // a latch follows data_in, and its transparent states have one IQ
        let (selected, _) = selected_states(&described("ICGx1")).unwrap();
        assert!(labels(&selected).contains(&"CLK1_ENA0_SE1_IQ1".to_string()));
        assert!(labels(&selected).contains(&"CLK0_ENA0_SE0_IQ0".to_string()));

        // a state forced by reset is selected though next_state is 1
        let (selected, missed) = selected_states(&described("DFFASRHQNx1")).unwrap();
        assert!(labels(&selected).contains(&"CLK0_D1_RESETN0_SETN1_IQ0".to_string()));
        assert_eq!(labels(&missed), ["CLK0_D0_RESETN1_SETN1_IQ1", "CLK0_D1_RESETN1_SETN1_IQ0", "CLK1_D0_RESETN1_SETN1_IQ1", "CLK1_D1_RESETN1_SETN1_IQ0"]);
    }

    // MAPPED DESIGN

    const MAPPED: &str = r#"{
      "modules": {
        "otis_power": {
          "ports": {
            "clk": { "direction": "input", "bits": [ 2 ] },
            "d": { "direction": "input", "bits": [ 3 ] },
            "qn": { "direction": "output", "bits": [ 4 ] },
            "ena": { "direction": "input", "bits": [ 5 ] }
          },
          "cells": {
            "flop": {
              "type": "DFFHQNx2_ASAP7_75t_R",
              "port_directions": { "CLK": "input", "D": "input", "QN": "output" },
              "connections": { "CLK": [ 2 ], "D": [ 3 ], "QN": [ 4 ] }
            },
            "gate": {
              "type": "ICGx1_ASAP7_75t_R",
              "port_directions": { "CLK": "input", "ENA": "input", "SE": "input", "GCLK": "output" },
              "connections": { "CLK": [ 2 ], "ENA": [ 5 ], "SE": [ "0" ], "GCLK": [ 6 ] }
            },
            "gated": {
              "type": "DFFHQNx2_ASAP7_75t_R",
              "port_directions": { "CLK": "input", "D": "input", "QN": "output" },
              "connections": { "CLK": [ 6 ], "D": [ 3 ], "QN": [ 7 ] }
            }
          }
        }
      }
    }"#;

    fn on_ports(name: &str, cell: &str, pins: &[(&str, &str)]) -> MappedCell {
        MappedCell {
            name: name.to_string(),
            cell: cell.to_string(),
            inputs: pins.iter().map(|(pin, port)| (pin.to_string(), Some(port.to_string()))).collect(),
        }
    }

    #[test]
    fn mapped_netlist() {
        let design = read_mapped(MAPPED).unwrap();
        assert_eq!(design.inputs, ["clk", "d", "ena"]);
        assert_eq!(design.cells.len(), 3);
        assert_eq!(design.cells[0], on_ports("flop", "DFFHQNx2_ASAP7_75t_R", &[("CLK", "clk"), ("D", "d")]));
        let gate = &design.cells[1];
        assert_eq!(gate.inputs["SE"], None);
        assert_eq!(gate.inputs["ENA"], Some("ena".to_string()));
        assert_eq!(design.cells[2].inputs["CLK"], None);

        // the flop on ports is the one held, and a gate with SE tied low is none
        let dff = described("DFFHQNx2");
        let plan = plan(&[&dff], Flavour::R, &design).unwrap();
        assert_eq!(plan.probes[0].instance, "flop");
        let icg = described("ICGx1");
        let text = message(super::plan(&[&dff, &icg], Flavour::R, &design));
        assert!(text.contains("no ICGx1_ASAP7_75t_R with every input pin on a port (1 instances"), "{text}");

        // garbled or missing parts
        for (broken, expected) in [
            (MAPPED.replace("\"otis_power\"", "\"other\""), "no module otis_power"),
            (MAPPED.replace("\"bits\": [ 3 ]", "\"bits\": [ 3, 8 ]"), "input port d is not one bit"),
            (MAPPED.replace("\"type\": \"ICGx1_ASAP7_75t_R\",", ""), "cell gate has no type"),
            (MAPPED.replace("\"D\": [ 3 ], \"QN\": [ 4 ]", "\"QN\": [ 4 ]"), "pin D of cell flop"),
            (MAPPED[..MAPPED.len() - 20].to_string(), "not JSON"),
        ] {
            let text = message(read_mapped(&broken));
            assert!(text.contains(expected), "{text}");
        }
    }

    /// The design under sta/ as mapped, one instance of each cell on its own ports.
    fn design() -> MappedDesign {
        let cells = vec![
            on_ports("asr", "DFFASRHQNx1_ASAP7_75t_R", &[("CLK", "clk_asr"), ("D", "d_asr"), ("RESETN", "resetn_asr"), ("SETN", "setn_asr")]),
            on_ports("gate", "ICGx1_ASAP7_75t_R", &[("CLK", "clk_gate"), ("ENA", "ena_gate"), ("SE", "test_se")]),
            on_ports("q_latch_reg", "DHLx1_ASAP7_75t_R", &[("CLK", "clk_latch"), ("D", "d_latch")]),
            on_ports("qn_fall_reg", "DFFLQNx1_ASAP7_75t_R", &[("CLK", "clk_fall"), ("D", "d_fall")]),
            on_ports("qn_rise_reg", "DFFHQNx2_ASAP7_75t_R", &[("CLK", "clk_rise"), ("D", "d_rise")]),
            on_ports("scan", "SDFHx1_ASAP7_75t_R", &[("CLK", "clk_scan"), ("D", "d_scan"), ("SE", "se_scan"), ("SI", "si_scan")]),
        ];
        let mut inputs: Vec<String> = cells.iter().flat_map(|cell| cell.inputs.values().flatten().cloned()).collect();
        inputs.sort();
        MappedDesign { inputs, cells }
    }

    fn specs() -> Vec<CellSpec> {
        EVERY_KIND.iter().map(|name| described(name)).collect()
    }

    #[test]
    fn design_without_a_cell_fails() {
        let specs = specs();
        let all: Vec<&CellSpec> = specs.iter().collect();
        let full = plan(&all, Flavour::R, &design()).unwrap();
        assert_eq!(full.steps(), 16);
        assert_eq!(full.probes.iter().map(|probe| probe.states.len()).sum::<usize>(), 52);
        assert_eq!(full.unselectable.iter().map(|(_, count)| count).sum::<usize>(), 34);

        let mut lacking = design();
        lacking.cells.retain(|cell| cell.cell != "DHLx1_ASAP7_75t_R");
        let text = message(plan(&all, Flavour::R, &lacking));
        assert_eq!(text, "the mapped design has no DHLx1_ASAP7_75t_R with every input pin on a port (0 instances of it in all)");

        // a cell of another flavour is not the cell
        let text = message(plan(&all, Flavour::L, &design()));
        assert!(text.contains("no DFFHQNx2_ASAP7_75t_L"), "{text}");
    }

    #[test]
    fn holds_of_each_step() {
        let dff = described("DFFHQNx2");
        let dhl = described("DHLx1");
        let mut design = design();
        design.cells.retain(|cell| cell.name == "qn_rise_reg" || cell.name == "q_latch_reg");
        design.inputs.push("unused".to_string());
        let plan = plan(&[&dff, &dhl], Flavour::R, &design).unwrap();
        assert_eq!(plan.steps(), 4);
        let holds = plan.holds(2);
        assert_eq!(
            holds.into_iter().collect::<Vec<_>>(),
            [
                ("clk_asr".to_string(), false),
                ("clk_fall".into(), false),
                ("clk_gate".into(), false),
                ("clk_latch".into(), true),
                ("clk_rise".into(), true),
                ("clk_scan".into(), false),
                ("d_asr".into(), false),
                ("d_fall".into(), false),
                ("d_latch".into(), false),
                ("d_rise".into(), false),
                ("d_scan".into(), false),
                ("ena_gate".into(), false),
                ("resetn_asr".into(), false),
                ("se_scan".into(), false),
                ("setn_asr".into(), false),
                ("si_scan".into(), false),
                ("test_se".into(), false),
                ("unused".into(), false),
            ]
        );
        let tcl = plan.holds_tcl("otis_seq_R_tt_0p70v_25c");
        assert!(tcl.starts_with("# Pin holds for otis_seq_R_tt_0p70v_25c, written by otis check\nset otis_instances {qn_rise_reg q_latch_reg}\nset otis_steps {\n"), "{tcl}");
        assert_eq!(tcl.lines().count(), 3 + 4 + 1);
        assert!(tcl.contains("{clk_latch 1} {clk_rise 1}"), "{tcl}");
    }

    // OPENSTA REPORT

    fn report_text(values: &[(&str, &str)]) -> String {
        let mut text = String::from("otis step 0\n     Internal    Switching      Leakage        Total\n        Power        Power        Power        Power (Watts)\n----------------------------------------------------\n");
        for (instance, leakage) in values {
            writeln!(text, " 0.000000e+00 0.000000e+00 {leakage} {leakage} {instance}").unwrap();
        }
        text.push_str("otis steps 1\n");
        text
    }

    #[test]
    fn report_rows() {
        let instances = ["flop".to_string(), "gate".to_string()];
        let good = report_text(&[("gate", "2.197440e-10"), ("flop", "1.850350e-10")]);
        let reported = parse_report(&good, 1, &instances).unwrap();
        assert_eq!(reported[0]["flop"], 1.850350e-10);
        assert_eq!(reported[0]["gate"], 2.197440e-10);

        for (text, expected) in [
            (report_text(&[("gate", "2.197440e-10"), ("flop", "1.85O350e-10")]), "unparsed value '1.85O350e-10'"),
            (report_text(&[("gate", "2.197440e-10")]), "no row for instance flop, which OpenSTA did not find"),
            (report_text(&[("gate", "2.197440e-10"), ("flop", "1.8e-10"), ("flop", "1.8e-10")]), "reported twice"),
            (good.replace("(Watts)", "(mW)"), "the report is in (mW), not (Watts)"),
            (good.replace("otis steps 1\n", ""), "ends after 1 of 1 steps"),
            (good.replace("otis step 0\n", ""), "before the first step"),
            (good.replace("otis step 0\n", "otis step 1\n"), "step 1 where step 0 was due"),
            (format!("Warning: otis_power.v line 3, module X not found.\n{good}"), "OpenSTA says at line 1: Warning"),
            (good.replace(" flop\n", " flop extra\n"), "unparsed line"),
            (format!("{good}Error: unknown command\n"), "follows the last step"),
        ] {
            let text = message(parse_report(&text, 1, &instances));
            assert!(text.contains(expected), "{expected}: {text}");
        }
        assert!(message(parse_report(&good, 2, &instances)).contains("1 steps where 2 were run"));
    }

    // COMPARISON

    /// A DFFHQNx2 plan, the solver's values of its states and OpenSTA's report, each reported
    /// value scaled by its factor.
    fn comparison(factors: [f64; 4]) -> PowerReport {
        let dff = described("DFFHQNx2");
        let mut design = design();
        design.cells.retain(|cell| cell.name == "qn_rise_reg");
        let plan = plan(&[&dff], Flavour::R, &design).unwrap();
        let mut solver = BTreeMap::new();
        let mut reported = Vec::new();
        for (step, state) in plan.probes[0].states.iter().enumerate() {
            let own = (200.0 + 10.0 * step as f64) * 1e-12;
            solver.insert(("DFFHQNx2_ASAP7_75t_R".to_string(), state.label()), own);
            reported.push(BTreeMap::from([("qn_rise_reg".to_string(), own * factors[step])]));
        }
        compare("otis_seq_R_tt_0p70v_25c", &plan, &reported, &solver, 1e-3)
    }

    #[test]
    fn bound_and_worst() {
        // just inside and just past 0.1%
        let inside = comparison([1.0, 1.000999, 1.0, 1.0]);
        assert!(inside.pass(), "{:?}", inside.lines());
        let past = comparison([1.0, 1.001001, 1.0, 1.0]);
        assert!(!past.pass());
        let lines = past.lines();
        assert_eq!(lines.len(), 2);
        assert!(lines[0].starts_with("report-power otis_seq_R_tt_0p70v_25c FAIL: DFFHQNx2_ASAP7_75t_R CLK0_D1_IQ1 (instance qn_rise_reg) reported"), "{}", lines[0]);
        assert!(lines[0].ends_with("error +0.100%, over the bound"), "{}", lines[0]);
        assert!(lines[1].starts_with("report-power otis_seq_R_tt_0p70v_25c FAIL: 4 states compared, worst error +0.1001% (DFFHQNx2_ASAP7_75t_R CLK0_D1_IQ1), bound 0.1%; 4 states that OpenSTA cannot select (DFFHQNx2 4)"), "{}", lines[1]);
        let past_low = comparison([1.0, 1.0, 1.0, 0.998999]);
        assert!(!past_low.pass());

        // the worst, first and last, of unequal errors
        for (factors, label) in [([1.0006, 0.9998, 1.0, 1.0], "CLK0_D0_IQ0"), ([1.0, 1.0, 0.9998, 0.9994], "CLK1_D1_IQ1")] {
            let report = comparison(factors);
            let worst = worst(&report.compared).unwrap();
            assert_eq!(worst.state.label(), label);
            let mut totals = PowerTotals::default();
            totals.add(&report);
            assert!(totals.section_line(1e-3).0.contains(&format!("(otis_seq_R_tt_0p70v_25c DFFHQNx2_ASAP7_75t_R {label})")));
        }

        // a state the results lack, and a report without the instance
        let dff = described("DFFHQNx2");
        let mut design = design();
        design.cells.retain(|cell| cell.name == "qn_rise_reg");
        let plan = plan(&[&dff], Flavour::R, &design).unwrap();
        let reported = vec![BTreeMap::from([("qn_rise_reg".to_string(), 2e-10)]); 4];
        let report = compare("lib", &plan, &reported, &BTreeMap::new(), 1e-3);
        assert!(!report.pass());
        assert_eq!(report.failures[0], "the run's results have no DFFHQNx2_ASAP7_75t_R CLK0_D0_IQ0");
        let report = compare("lib", &plan, &[], &BTreeMap::new(), 1e-3);
        assert_eq!(report.failures[0], "no report of qn_rise_reg (DFFHQNx2_ASAP7_75t_R) at step 0");
    }

    #[test]
    fn totals_of_the_run() {
        let mut totals = PowerTotals::default();
        assert_eq!(totals.section_line(1e-3), ("limits [report_power] FAIL: no library was checked".to_string(), false));
        totals.add(&comparison([1.0, 1.0002, 1.0, 1.0]));
        let (line, pass) = totals.section_line(1e-3);
        assert!(pass);
        assert_eq!(line, "limits [report_power] PASS: worst error +0.0200% (otis_seq_R_tt_0p70v_25c DFFHQNx2_ASAP7_75t_R CLK0_D1_IQ1), bound 0.1%; 4 states compared in 1 libraries, 4 that OpenSTA cannot select");
        totals.add_failed("otis_seq_L_tt_0p70v_25c");
        let (line, pass) = totals.section_line(1e-3);
        assert!(!pass);
        assert!(line.starts_with("limits [report_power] FAIL: 1 of 2 libraries failed (otis_seq_L_tt_0p70v_25c); worst error +0.0200%"), "{line}");
    }

    // YOSYS AND OPENSTA

    /// A made-up library of the given cells with results that hold its own values.
    fn made_up_run(folder: &Path, names: &[&str]) -> (PathBuf, PathBuf) {
        let liberty = folder.join("otis_seq_R_tt_0p70v_25c.lib");
        std::fs::write(&liberty, made_up_library(names)).unwrap();
        let mut text = String::from("cell,state,when,power_w\n");
        for name in names {
            let spec = described(name);
            for (index, state) in states::enumerate(&spec).unwrap().iter().enumerate() {
                let power = (200.0 + 7.0 * index as f64) * 1e-12;
                writeln!(text, "{},{},{},{power:e}", spec.full_name(Flavour::R), state.label(), state.when()).unwrap();
            }
        }
        let results = folder.join("otis_seq_R_tt_0p70v_25c.csv");
        write_results(&results, &text).unwrap();
        (liberty, results)
    }

    #[test]
    fn hand_worked_state() {
        let folder = scratch("report_power", "hand");
        let (liberty, results) = made_up_run(&folder, &EVERY_KIND);

        // DFFHQNx2 held at CLK = 1 and D = 1: next_state D gives IQ = 1, written as !IQN. Its
        // group holds 249 pW (state 7 of the cell), the group under !IQ 242 pW.
        let text = std::fs::read_to_string(&liberty).unwrap();
        let cell = &text[text.find("cell (DFFHQNx2_ASAP7_75t_R)").unwrap()..text.find("cell (DFFLQNx1_ASAP7_75t_R)").unwrap()];
        assert!(text.contains("leakage_power_unit : \"1pW\";"));
        assert!(cell.contains("when : \"CLK & D & !IQN\";\n      value : 249;"), "{cell}");
        assert!(cell.contains("when : \"CLK & D & !IQ\";\n      value : 242;"), "{cell}");
        let hand = 249e-12;

        let specs = specs();
        let all: Vec<&CellSpec> = specs.iter().collect();
        let (report, design) =
            check_library(&project("sta"), &liberty, "otis_seq_R_tt_0p70v_25c", Flavour::R, &all, &results, &folder, 1e-3).unwrap();
        assert!(report.pass(), "{:?}", report.lines());
        assert_eq!(report.compared.len(), 52);
        let held = report
            .compared
            .iter()
            .find(|entry| entry.cell == "DFFHQNx2_ASAP7_75t_R" && entry.state.label() == "CLK1_D1_IQ1")
            .unwrap();
        assert_eq!(held.instance, "qn_rise_reg");
        assert!((held.reported - hand).abs() < 1e-6 * hand, "{}", held.reported);

        // Yosys's choices for the constructs of the RTL
        assert_eq!(
            choices(&design),
            "asr DFFASRHQNx1_ASAP7_75t_R, gate ICGx1_ASAP7_75t_R, q_latch_reg DHLx1_ASAP7_75t_R, qn_fall_reg DFFLQNx1_ASAP7_75t_R, qn_gate_reg DFFHQNx2_ASAP7_75t_R, qn_rise_reg DFFHQNx2_ASAP7_75t_R, scan SDFHx1_ASAP7_75t_R"
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn library_of_some_cells() {
        let folder = scratch("report_power", "some");
        let names = ["DFFHQNx2", "DHLx1"];
        let (liberty, results) = made_up_run(&folder, &names);
        let specs: Vec<CellSpec> = names.iter().map(|name| described(name)).collect();
        let some: Vec<&CellSpec> = specs.iter().collect();
        let (report, design) =
            check_library(&project("sta"), &liberty, "otis_seq_R_tt_0p70v_25c", Flavour::R, &some, &results, &folder, 1e-3).unwrap();
        assert!(report.pass(), "{:?}", report.lines());
        assert_eq!(report.compared.len(), 8);
        assert_eq!(choices(&design), "q_latch_reg DHLx1_ASAP7_75t_R, qn_rise_reg DFFHQNx2_ASAP7_75t_R");

        // a cell with no construct in the design
        let mut other = described("DHLx1");
        other.name = "DHLx2".to_string();
        let text = message(check_library(&project("sta"), &liberty, "otis_seq_R_tt_0p70v_25c", Flavour::R, &[&specs[0], &other], &results, &folder, 1e-3));
        assert_eq!(text, "the design under sta/ has no construct of DHLx2");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn library_that_cannot_map_the_design() {
        let folder = scratch("report_power", "unmapped");
        let specs = specs();
        let all: Vec<&CellSpec> = specs.iter().collect();

        // no latch in the library, so the RTL latch stays a Yosys cell
        let lacking: Vec<&str> = EVERY_KIND.iter().copied().filter(|name| *name != "DHLx1").collect();
        let (liberty, results) = made_up_run(&folder, &lacking);
        let text = message(check_library(&project("sta"), &liberty, "otis_seq_R_tt_0p70v_25c", Flavour::R, &all, &results, &folder, 1e-3));
        assert!(text.starts_with("yosys could not map the design"), "{text}");

        // no library at all, and no design folder
        let text = message(check_library(&project("sta"), &folder.join("absent.lib"), "otis_seq_R_tt_0p70v_25c", Flavour::R, &all, &results, &folder, 1e-3));
        assert!(text.starts_with("no library"), "{text}");
        let text = message(check_library(&folder.join("sta"), &liberty, "otis_seq_R_tt_0p70v_25c", Flavour::R, &all, &results, &folder, 1e-3));
        assert!(text.starts_with("the design folder") && text.ends_with("has no otis_power.v"), "{text}");

        // results without their run record
        let (liberty, results) = made_up_run(&folder, &EVERY_KIND);
        std::fs::remove_file(crate::report::results::record_path(&results)).unwrap();
        let text = message(check_library(&project("sta"), &liberty, "otis_seq_R_tt_0p70v_25c", Flavour::R, &all, &results, &folder, 1e-3));
        assert!(text.contains("has no run record"), "{text}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
