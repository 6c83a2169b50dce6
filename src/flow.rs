use crate::config::{CellSpec, Cells, Flavour, Polarity, Process, RunConfig};
use crate::kit::{self, Kit};
use crate::liberty::{self, CellModel, LibraryModel};
use crate::netlist::Library;
use crate::check;
use crate::reference::{self, CapacitanceCase, ReferenceCase};
use crate::solver::{self, Devices, SolveCase, StateResult};
use crate::states;
use crate::sweep;
use anyhow::{Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

pub const KIT: &str = "asap7";

/// Each pin of cells.toml, and VDD and VSS, bound to the netlist's ports by name.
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
        .join(liberty::corner_name(process, temperature))
        .join(format!("{}.lib", liberty::library_name(flavour, process, vdd, temperature)))
}

/// Kit, sweep, solve and liberty for every flavour, corner and temperature of the run.
pub fn run(config: &RunConfig, cells: &Cells, build: &Path) -> Result<Vec<PathBuf>> {
    let mut written = Vec::new();
    for &flavour in &config.flavours {
        for corner in &config.corners {
            let kit = Kit::locate(KIT, flavour, corner.process)?;
            let vdd = kit.header.nom_voltage;
            for polarity in [Polarity::N, Polarity::P] {
                let model = flavour.model(polarity);
                let switches = kit
                    .switches
                    .get(&model)
                    .with_context(|| format!("{} has no model {model}", kit.card.display()))?;
                eprintln!(
                    "otis: {model} in {}: igcmod = {}, igbmod = {}, gidlmod = {}",
                    kit.card.display(),
                    switches.igcmod,
                    switches.igbmod,
                    switches.gidlmod
                );
            }
            let schematic = Library::parse_file(&kit.cdl)?;
            let extracted = Library::parse_file(&kit.sp)?;
            for &temperature in &corner.temperatures {
                let started = Instant::now();
                let nmos = sweep::ensure_table(&kit, Polarity::N, temperature, vdd, build)?;
                let pmos = sweep::ensure_table(&kit, Polarity::P, temperature, vdd, build)?;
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
                std::fs::create_dir_all(path.parent().unwrap())?;
                std::fs::write(&path, liberty::write(&library)?)
                    .with_context(|| format!("cannot write {}", path.display()))?;
                write_results(build, &library)?;
                eprintln!(
                    "otis: wrote {} in {:.1} s",
                    path.display(),
                    started.elapsed().as_secs_f64()
                );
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
    eprintln!(
        "otis: solved {} states of {context} in {:.3} s, {:.1} Newton iterations and {:.3} ms a state",
        results.len(),
        started.elapsed().as_secs_f64(),
        iterations / count,
        1e3 * seconds / count
    );

    // PIN CAPACITANCE
    let started = Instant::now();
    let inputs: Vec<&str> = spec.inputs().map(|p| p.name.as_str()).collect();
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
            reference::pin_capacitance(&case, build).map(|c| (pin.to_string(), c))
        })
        .collect::<Result<BTreeMap<String, f64>>>()?;
    eprintln!(
        "otis: capacitance of {} inputs of {context} in {:.1} s",
        capacitance.len(),
        started.elapsed().as_secs_f64()
    );

    Ok(CellModel {
        spec,
        area: kit::lef_area(&kit.lef, &full_name)?,
        full_name,
        capacitance,
        states: results,
    })
}

/// Per-state results beside the library, for the check and the report; never committed.
fn write_results(build: &Path, library: &LibraryModel) -> Result<()> {
    let name = liberty::library_name(library.flavour, library.process, library.vdd, library.temperature);
    let path = build.join("results").join(format!("{name}.csv"));
    std::fs::create_dir_all(path.parent().unwrap())?;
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
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))
}

/// The written-Liberty check over every library of the run, and the pending list's rows.
/// Returns whether everything passed; an error means a check could not run.
pub fn check(config: &RunConfig, cells: &Cells, build: &Path, limits: &Path, pending: &Path) -> Result<bool> {
    let mut passed = true;
    let rows = check::check_pending(pending)?;
    println!("pending list: {rows} rows, none names an accuracy check");

    let limits = check::load_written_limits(limits)?;
    let specs: Vec<&CellSpec> = config
        .cells
        .iter()
        .map(|c| cells.get(c))
        .collect::<Result<_>>()?;
    let mut report = String::new();
    for &flavour in &config.flavours {
        for corner in &config.corners {
            let kit = Kit::locate(KIT, flavour, corner.process)?;
            let vdd = kit.header.nom_voltage;
            let schematic = Library::parse_file(&kit.cdl)?;
            for &temperature in &corner.temperatures {
                let path = library_path(build, flavour, corner.process, vdd, temperature);
                let text = std::fs::read_to_string(&path)
                    .with_context(|| format!("cannot read written library {}", path.display()))?;
                let library = liberty::read(&text).with_context(|| format!("in {}", path.display()))?;
                let decoded = check::decode_library(&library, &specs, flavour)
                    .with_context(|| format!("in {}", path.display()))?;

                // REFERENCE RUNS
                let started = Instant::now();
                let done = std::sync::atomic::AtomicUsize::new(0);
                let total = decoded.states.len();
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
                        let count = done.fetch_add(1, std::sync::atomic::Ordering::Relaxed) + 1;
                        eprintln!("otis: reference {count}/{total} {} {}", entry.cell, entry.state.label());
                        Ok(((entry.cell.clone(), entry.state.clone()), result.power))
                    })
                    .collect::<Result<BTreeMap<_, _>>>()?;
                eprintln!(
                    "otis: {total} reference states for {} in {:.1} s",
                    path.display(),
                    started.elapsed().as_secs_f64()
                );

                let outcome = check::compare_written(&decoded, &references, &limits)?;
                println!("{}", outcome.summary());
                for failure in &outcome.failures {
                    println!(
                        "  over the bound: {} {} written {:.4e} W, reference {:.4e} W ({:.2}%)",
                        failure.cell,
                        failure.state.label(),
                        failure.written,
                        failure.reference,
                        100.0 * failure.share()
                    );
                }
                writeln!(report, "{}", outcome.summary())?;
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
                passed &= outcome.pass();
            }
        }
    }
    let path = build.join("check").join("written_liberty.txt");
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, report)?;
    Ok(passed)
}
