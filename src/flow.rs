use crate::conditions::{corner_name, library_name, KIT_NAME};
use crate::config::{CellSpec, Cells, Flavour, Polarity, Process, RunConfig};
use crate::kit::{self, Kit};
use crate::liberty::{self, CellModel, LibraryModel};
use crate::netlist::Library;
use crate::check;
use crate::capacitance::{self, CapacitanceCase};
use crate::files::write_atomically;
use crate::progress::{self, Bar};
use crate::reference::{self, ReferenceCase};
use crate::solver::{self, Devices, SolveCase, StateResult};
use crate::states;
use crate::sweep;
use anyhow::{Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

// pins and rails to netlist ports, by name
pub fn bind(spec: &CellSpec, subckt: &crate::netlist::Subckt) -> Result<BTreeMap<String, String>> {
    let pins: Vec<&str> = spec.pins.iter().map(|p| p.name.as_str()).collect();
    subckt.bind_pins(&pins)
}

pub fn context(cell: &str, flavour: Flavour, process: Process, temperature: f64) -> String {
    format!("{cell} ({flavour}, {process}, {temperature} degC)")
}

pub fn library_path(build: &Path, flavour: Flavour, process: Process, vdd: f64, temperature: f64) -> PathBuf {
    build
        .join("lib")
        .join(corner_name(process, temperature))
        .join(format!("{}.lib", library_name(flavour, process, vdd, temperature)))
}

pub fn run(config: &RunConfig, cells: &Cells, build: &Path) -> Result<Vec<PathBuf>> {
    let mut written = Vec::new();
    let temperatures: usize = config.corners.iter().map(|c| c.temperatures.len()).sum();
    let sweeps = Bar::new("sweep", 2 * temperatures * config.flavours.len());
    for &flavour in &config.flavours {
        for corner in &config.corners {
            let kit = Kit::locate(KIT_NAME, flavour, corner.process)?;
            let vdd = kit.header.nom_voltage;
            for polarity in [Polarity::N, Polarity::P] {
                let model = flavour.model(polarity);
                let switches = kit
                    .switches
                    .get(&model)
                    .with_context(|| format!("{} has no model {model}", kit.card.display()))?;
                progress::line(format!(
                    "kit {model} in {}: igcmod = {}, igbmod = {}, gidlmod = {}",
                    kit.card.display(),
                    switches.igcmod,
                    switches.igbmod,
                    switches.gidlmod
                ));
            }
            let schematic = Library::parse_file(&kit.cdl)?;
            let extracted = Library::parse_file(&kit.sp)?;
            for &temperature in &corner.temperatures {
                let started = Instant::now();
                let table = |polarity| -> Result<_> {
                    let name = sweep::table_path(build, &kit, polarity, temperature);
                    let name = name.file_stem().unwrap_or_default().to_string_lossy();
                    sweeps.start(&name);
                    let table = sweep::table_at(&kit, polarity, temperature, vdd, build)?;
                    sweeps.finish(format_args!("{name} ready"));
                    Ok(table)
                };
                let nmos = table(Polarity::N)?;
                let pmos = table(Polarity::P)?;
                let devices = Devices {
                    nmos_model: flavour.model(Polarity::N),
                    nmos: &nmos,
                    pmos_model: flavour.model(Polarity::P),
                    pmos: &pmos,
                };
                let mut models = Vec::new();
                for cell in &config.cells {
                    let spec = cells.get(cell)?;
                    models.push(characterise(
                        &kit, spec, &schematic, &extracted, &devices, temperature, vdd, build,
                    )?);
                }
                let library = LibraryModel {
                    flavour,
                    process: corner.process,
                    temperature,
                    vdd,
                    header: &kit.header,
                    cells: models,
                };
                let path = library_path(build, flavour, corner.process, vdd, temperature);
                write_atomically(&path, liberty::write(&library)?)?;
                write_results(build, &library)?;
                progress::line(format!(
                    "liberty {} written in {:.1} s",
                    path.display(),
                    started.elapsed().as_secs_f64()
                ));
                written.push(path);
            }
        }
    }
    Ok(written)
}

#[allow(clippy::too_many_arguments)]
fn characterise<'a>(
    kit: &Kit,
    spec: &'a CellSpec,
    schematic: &Library,
    extracted: &Library,
    devices: &Devices,
    temperature: f64,
    vdd: f64,
    build: &Path,
) -> Result<CellModel<'a>> {
    let full_name = spec.full_name(kit.flavour);
    let context = context(&full_name, kit.flavour, kit.process, temperature);
    let subckt = schematic.get(&full_name)?;
    let ports = bind(spec, subckt)?;
    let state_list = states::enumerate(spec)?;

    // SOLVE
    let started = Instant::now();
    let timed = state_list
        .par_iter()
        .map(|state| {
            let begun = Instant::now();
            solver::solve(&SolveCase {
                subckt,
                ports: &ports,
                spec,
                state,
                devices,
                vdd,
                context: context.clone(),
            })
            .map(|result| (result, begun.elapsed().as_secs_f64()))
        })
        .collect::<Result<Vec<(StateResult, f64)>>>()?;
    let count = timed.len().max(1) as f64;
    let iterations = timed.iter().map(|(result, _)| result.newton_iterations).sum::<usize>() as f64;
    let seconds = timed.iter().map(|(_, seconds)| seconds).sum::<f64>();
    let results: Vec<StateResult> = timed.into_iter().map(|(result, _)| result).collect();
    progress::line(format!(
        "solve {} states of {context} in {:.3} s, {:.1} Newton iterations and {:.3} ms a state",
        results.len(),
        started.elapsed().as_secs_f64(),
        iterations / count,
        1e3 * seconds / count
    ));

    // PIN CAPACITANCE
    let started = Instant::now();
    let inputs: Vec<&str> = spec.inputs().map(|p| p.name.as_str()).collect();
    let bar = Bar::new("capacitance", inputs.len());
    let capacitance = inputs
        .par_iter()
        .map(|pin| {
            let case = CapacitanceCase {
                kit,
                library: extracted,
                cell: &full_name,
                spec,
                pin,
                temperature,
                vdd,
            };
            let farads = capacitance::pin_capacitance(&case, build)?;
            bar.finish(format_args!("{pin} of {full_name}"));
            Ok((pin.to_string(), farads))
        })
        .collect::<Result<BTreeMap<String, f64>>>()?;
    drop(bar);
    progress::line(format!(
        "capacitance of {} inputs of {context} in {:.1} s",
        capacitance.len(),
        started.elapsed().as_secs_f64()
    ));

    Ok(CellModel {
        spec,
        area: kit::lef_area(&kit.lef, &full_name)?,
        full_name,
        capacitance,
        states: results,
    })
}

// per-state results beside the library
fn write_results(build: &Path, library: &LibraryModel) -> Result<()> {
    let name = library_name(library.flavour, library.process, library.vdd, library.temperature);
    let path = build.join("results").join(format!("{name}.csv"));
    let mut text = String::from("cell,state,when,supply_current_a,power_w,newton_iterations,transient_steps\n");
    for cell in &library.cells {
        for result in &cell.states {
            writeln!(
                text,
                "{},{},{},{:.6e},{:.6e},{},{}",
                cell.full_name,
                result.state.label(),
                result.state.when(),
                result.supply_current,
                result.power,
                result.newton_iterations,
                result.transient_steps
            )?;
        }
    }
    write_atomically(&path, text)
}

/// False when a check fails, and an error when a check could not run.
pub fn check(config: &RunConfig, cells: &Cells, build: &Path, limits: &Path, pending: &Path) -> Result<bool> {
    let mut passed = true;
    let limits = check::load_limits(limits)?;

    // PENDING LIST
    let pending_name = pending.display().to_string();
    let pending = check::read_pending(pending)?;
    let named = pending.accuracy_rows();
    if named.is_empty() {
        println!("pending list: {} rows, none names an accuracy check", pending.rows.len());
    } else {
        for row in &named {
            println!("pending list FAIL: {row}");
        }
        passed = false;
    }

    // WRITTEN LIBERTY
    let specs: Vec<&CellSpec> = config
        .cells
        .iter()
        .map(|c| cells.get(c))
        .collect::<Result<_>>()?;
    let mut totals = check::WrittenTotals::default();
    let mut report = String::new();
    for &flavour in &config.flavours {
        for corner in &config.corners {
            let kit = Kit::locate(KIT_NAME, flavour, corner.process)?;
            let schematic = Library::parse_file(&kit.cdl)?;
            for &temperature in &corner.temperatures {
                let run = check::RunConditions::new(&kit.header, flavour, corner.process, temperature)?;
                let vdd = run.vdd;
                let path = library_path(build, flavour, corner.process, vdd, temperature);
                let decoded = std::fs::read_to_string(&path)
                    .with_context(|| format!("cannot read written library {}", path.display()))
                    .and_then(|text| liberty::read(&text).with_context(|| format!("in {}", path.display())))
                    .and_then(|library| {
                        check::decode_library(&library, &specs, &run).with_context(|| format!("in {}", path.display()))
                    });
                let decoded = match decoded {
                    Ok(decoded) => decoded,
                    Err(error) => {
                        let line = format!("written-liberty {} FAIL: {error:#}", run.library);
                        println!("{line}");
                        writeln!(report, "{line}")?;
                        totals.add_unread(&run.library);
                        continue;
                    }
                };

                // REFERENCE RUNS
                let started = Instant::now();
                let total = decoded.states.len();
                let bar = Bar::new("reference", total);
                let references = decoded
                    .states
                    .par_iter()
                    .map(|entry| {
                        let spec = specs
                            .iter()
                            .find(|s| s.full_name(flavour) == entry.cell)
                            .with_context(|| format!("cell {} is not in the run", entry.cell))?;
                        let subckt = schematic.get(&entry.cell)?;
                        let ports = bind(spec, subckt)?;
                        let result = reference::run_reference(
                            &ReferenceCase {
                                kit: &kit,
                                subckt,
                                ports: &ports,
                                spec,
                                state: &entry.state,
                                temperature,
                                vdd,
                            },
                            build,
                        )?;
                        bar.finish(format_args!("{} {}", entry.cell, entry.state.label()));
                        Ok(((entry.cell.clone(), entry.state.clone()), result.power))
                    })
                    .collect::<Result<BTreeMap<_, _>>>()?;
                drop(bar);
                progress::line(format!(
                    "reference {total} states for {} in {:.1} s",
                    path.display(),
                    started.elapsed().as_secs_f64()
                ));

                let outcome = check::compare_written(&decoded, &references, &limits.written_liberty)?;
                for line in outcome.lines() {
                    println!("{line}");
                    writeln!(report, "{line}")?;
                }
                for entry in &decoded.states {
                    let reference = references[&(entry.cell.clone(), entry.state.clone())];
                    writeln!(
                        report,
                        "  {} {} written {:.4e} W reference {:.4e} W error {:+.3}%",
                        entry.cell,
                        entry.state.label(),
                        entry.written,
                        reference,
                        100.0 * (entry.written - reference) / reference
                    )?;
                }
                totals.add(&outcome);
            }
        }
    }
    write_atomically(&build.join("check").join("written_liberty.txt"), report)?;

    // SECTIONS OF THE LIMITS
    for (line, pass) in check::section_status(&pending, &pending_name, &totals, &limits) {
        println!("{line}");
        passed &= pass;
    }
    Ok(passed)
}
