use crate::conditions::{self, corner_name, library_name, KIT_NAME};
use crate::config::{CellSpec, Cells, Flavour, Polarity, Process, RunConfig};
use crate::kit::{self, Kit};
use crate::liberty::{self, CellModel, LibraryModel};
use crate::netlist::{Library, Subckt};
use crate::check::error::StateError;
use crate::check::held_out;
use crate::check::limits::{load_limits, HeldOutLimits};
use crate::check::pending::read_pending;
use crate::check::section_status;
use crate::check::written::{compare_written, RunConditions, WrittenTotals};
use crate::capacitance::{self, CapacitanceCase};
use crate::files::write_atomically;
use crate::progress::{self, Bar};
use crate::reference::{self, ReferenceCase};
use crate::solver::{self, Devices, SolveCase, StateResult};
use crate::states::{self, State};
use crate::sweep;
use crate::switch_level;
use anyhow::{bail, Context, Result};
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
        .join(corner_name(process.lower(), temperature))
        .join(format!("{}.lib", library_name(flavour.name(), process.lower(), vdd, temperature)))
}

pub fn run(config: &RunConfig, cells: &Cells, build: &Path) -> Result<Vec<PathBuf>> {
    let mut written = Vec::new();
    let temperatures: usize = config.corners.iter().map(|c| c.temperatures.len()).sum();
    let sweeps = Bar::new("sweep", 2 * temperatures * config.flavours.len());

    // KIT SWITCHES OF EVERY CARD
    for &flavour in &config.flavours {
        for process in Process::ALL {
            let kit = Kit::locate(KIT_NAME, flavour, process)?;
            for polarity in [Polarity::N, Polarity::P] {
                progress::line(kit.switch_line(polarity)?);
            }
        }
    }

    for &flavour in &config.flavours {
        for corner in &config.corners {
            let kit = Kit::locate(KIT_NAME, flavour, corner.process)?;
            let vdd = kit.header.nom_voltage;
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
                let devices = Devices::of(flavour, &nmos, &pmos);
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

/// Every device table of the run's flavours on the three cards at every table temperature, each
/// card at the nominal supply of its own kit header. The sweeps share the worker pool, one
/// ngspice process per worker.
pub fn tables(config: &RunConfig, build: &Path) -> Result<Vec<PathBuf>> {
    let started = Instant::now();
    let mut wanted = Vec::new();
    for &flavour in &config.flavours {
        for process in [Process::TT, Process::FF, Process::SS] {
            let kit = Kit::locate(KIT_NAME, flavour, process)?;
            for temperature in conditions::TABLE_TEMPERATURES {
                for polarity in [Polarity::N, Polarity::P] {
                    wanted.push((kit.clone(), polarity, temperature));
                }
            }
        }
    }

    let bar = Bar::new("tables", wanted.len());
    let paths = wanted
        .par_iter()
        .map(|(kit, polarity, temperature)| {
            let path = sweep::table_path(build, kit, *polarity, *temperature);
            let name = path.file_stem().unwrap_or_default().to_string_lossy().into_owned();
            bar.start(&name);
            let vdd = kit.header.nom_voltage;
            sweep::ensure_table(kit, *polarity, *temperature, vdd, build)?;
            bar.finish(format_args!("{name} ready at {vdd} V"));
            Ok(path)
        })
        .collect::<Result<Vec<PathBuf>>>()?;
    drop(bar);
    progress::line(format!(
        "tables: {} under {} in {:.1} s",
        paths.len(),
        build.join("tables").display(),
        started.elapsed().as_secs_f64()
    ));
    Ok(paths)
}

/// Every state of one cell on the given device models, in enumeration order.
pub fn solve_cell(
    kit: &Kit,
    spec: &CellSpec,
    schematic: &Library,
    devices: &Devices,
    temperature: f64,
    vdd: f64,
) -> Result<Vec<StateResult>> {
    let full_name = spec.full_name(kit.flavour);
    let context = context(&full_name, kit.flavour, kit.process, temperature);
    let subckt = schematic.get(&full_name)?;
    let ports = bind(spec, subckt)?;

    solve_states(subckt, &ports, spec, devices, vdd, &context)
}

/// The capacitance of every input of one cell on the kit's .sp, pins in parallel, cached under
/// build/capacitance. `otis run` and the bench both measure it here.
#[allow(clippy::too_many_arguments)]
pub fn pin_capacitances(
    kit: &Kit,
    spec: &CellSpec,
    schematic: &Library,
    extracted: &Library,
    temperature: f64,
    vdd: f64,
    build: &Path,
) -> Result<BTreeMap<String, f64>> {
    let full_name = spec.full_name(kit.flavour);
    let started = Instant::now();
    let inputs: Vec<&str> = spec.inputs().map(|p| p.name.as_str()).collect();
    let bar = Bar::new("capacitance", inputs.len());
    let capacitance = inputs
        .par_iter()
        .map(|pin| {
            let case = CapacitanceCase {
                kit,
                library: extracted,
                schematic,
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
        "capacitance of {} inputs of {} in {:.1} s",
        capacitance.len(),
        context(&full_name, kit.flavour, kit.process, temperature),
        started.elapsed().as_secs_f64()
    ));
    Ok(capacitance)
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
    let results = solve_cell(kit, spec, schematic, devices, temperature, vdd)?;
    let capacitance = pin_capacitances(kit, spec, schematic, extracted, temperature, vdd, build)?;

    Ok(CellModel {
        spec,
        area: kit::lef_area(&kit.lef, &full_name)?,
        full_name,
        capacitance,
        states: results,
    })
}

/// Solves every state of a cell on the device tables in the worker pool, in the order of
/// `states::enumerate`.
pub fn solve_states(
    subckt: &Subckt,
    ports: &BTreeMap<String, String>,
    spec: &CellSpec,
    devices: &Devices,
    vdd: f64,
    context: &str,
) -> Result<Vec<StateResult>> {
    let state_list = states::enumerate(spec)?;
    let started = Instant::now();
    switch_level::check_no_hidden_state(subckt, ports, spec).with_context(|| context.to_string())?;
    let timed = state_list
        .par_iter()
        .map(|state| {
            let begun = Instant::now();
            solver::solve(&SolveCase {
                subckt,
                ports,
                spec,
                state,
                devices,
                vdd,
                context: context.to_string(),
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
    Ok(results)
}

// per-state results beside the library, with the record of the run
fn write_results(build: &Path, library: &LibraryModel) -> Result<()> {
    let name = library_name(library.flavour.name(), library.process.lower(), library.vdd, library.temperature);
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
    crate::report::results::write_results(&path, &text)
}

/// False when a check fails, and an error when a check could not run.
pub fn check(config: &RunConfig, cells: &Cells, build: &Path, limits: &Path, pending: &Path) -> Result<bool> {
    // LIBRARIES OF THE RUN
    // A missing library stops the check here, because the held-out sweeps would otherwise take
    // minutes before it failed.
    let libraries = library_paths(config, build)?;
    let missing: Vec<&Path> = libraries
        .iter()
        .map(PathBuf::as_path)
        .filter(|path| !path.is_file())
        .collect();
    if !missing.is_empty() {
        bail!(missing_libraries(build, libraries.len(), &missing));
    }

    let mut passed = true;
    let limits = load_limits(limits)?;

    // PENDING LIST
    let pending_name = pending.display().to_string();
    let pending = read_pending(pending)?;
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
    let mut totals = WrittenTotals::default();
    let mut report = String::new();
    for &flavour in &config.flavours {
        for corner in &config.corners {
            let kit = Kit::locate(KIT_NAME, flavour, corner.process)?;
            let schematic = Library::parse_file(&kit.cdl)?;
            for &temperature in &corner.temperatures {
                let run = RunConditions::new(&kit.header, flavour, corner.process, temperature)?;
                let vdd = run.vdd;
                let path = library_path(build, flavour, corner.process, vdd, temperature);
                let decoded = match totals.read_library(&path, &specs, &run) {
                    Ok(decoded) => decoded,
                    Err(line) => {
                        println!("{line}");
                        writeln!(report, "{line}")?;
                        continue;
                    }
                };

                // REFERENCE RUNS
                // a forced state's two groups share one reference run
                let wanted: Vec<(String, State)> = decoded
                    .states
                    .iter()
                    .map(|entry| (entry.cell.clone(), entry.state.clone()))
                    .collect::<std::collections::BTreeSet<_>>()
                    .into_iter()
                    .collect();
                let what = path.display().to_string();
                let references = reference_powers(&kit, &schematic, &specs, &wanted, temperature, vdd, build, &what)?;

                let outcome = compare_written(&decoded, &references, &limits.written_liberty)?;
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

    // HELD-OUT POINTS
    let mut held = Vec::new();
    let mut report = String::new();
    for point in held_out::points(&limits.held_out) {
        let outcome = held_out_point(config, &specs, &point, &limits.held_out, build);
        for line in outcome.lines(&limits.held_out) {
            writeln!(report, "{line}")?;
        }
        println!("{}", outcome.summary(&limits.held_out));
        held.push(outcome);
    }
    write_atomically(&build.join("check").join("held_out.txt"), report)?;

    // SECTIONS OF THE LIMITS
    for (line, pass) in section_status(&pending, &pending_name, &totals, &held, &limits) {
        println!("{line}");
        passed &= pass;
    }
    Ok(passed)
}

/// The last line of `otis check`.
pub fn verdict(passed: bool) -> &'static str {
    if passed {
        "otis check: PASS"
    } else {
        "otis check: FAIL"
    }
}

/// Every library that `otis run` writes for the run.
pub fn library_paths(config: &RunConfig, build: &Path) -> Result<Vec<PathBuf>> {
    let mut paths = Vec::new();
    for &flavour in &config.flavours {
        for corner in &config.corners {
            let kit = Kit::locate(KIT_NAME, flavour, corner.process)?;
            let vdd = kit.header.nom_voltage;
            for &temperature in &corner.temperatures {
                paths.push(library_path(build, flavour, corner.process, vdd, temperature));
            }
        }
    }
    Ok(paths)
}

fn missing_libraries(build: &Path, total: usize, missing: &[&Path]) -> String {
    let folder = build.join("lib").join("");
    if missing.len() == total {
        return format!(
            "{} holds none of the {total} libraries of the run; run `otis run` first",
            folder.display()
        );
    }
    let names: Vec<String> = missing.iter().map(|path| path.display().to_string()).collect();
    format!(
        "{} of the {total} libraries of the run {} missing ({}); run `otis run` first",
        missing.len(),
        if missing.len() == 1 { "is" } else { "are" },
        names.join(", ")
    )
}

/// Direct ngspice runs of the given states, cached and in parallel, as power from all sources in
/// W by cell and state.
#[allow(clippy::too_many_arguments)]
fn reference_powers(
    kit: &Kit,
    schematic: &Library,
    specs: &[&CellSpec],
    wanted: &[(String, State)],
    temperature: f64,
    vdd: f64,
    build: &Path,
    what: &str,
) -> Result<BTreeMap<(String, State), f64>> {
    let started = Instant::now();
    let bar = Bar::new("reference", wanted.len());
    let references = wanted
        .par_iter()
        .map(|(cell, state)| {
            let spec = specs
                .iter()
                .find(|s| s.full_name(kit.flavour) == *cell)
                .with_context(|| format!("cell {cell} is not in the run"))?;
            let subckt = schematic.get(cell)?;
            let ports = bind(spec, subckt)?;
            let result = reference::run_reference(
                &ReferenceCase {
                    kit,
                    subckt,
                    ports: &ports,
                    spec,
                    state,
                    temperature,
                    vdd,
                },
                build,
            )?;
            bar.finish(format_args!("{cell} {}", state.label()));
            Ok(((cell.clone(), state.clone()), result.power))
        })
        .collect::<Result<BTreeMap<_, _>>>()?;
    drop(bar);
    progress::line(format!(
        "reference {} states for {what} in {:.1} s",
        wanted.len(),
        started.elapsed().as_secs_f64()
    ));
    Ok(references)
}

// HELD-OUT CHECK

/// One held-out point over every flavour and cell of the run. Whatever stops it (a kit file, a
/// supply that differs from the limits, a sweep, a solve or a reference run) fails the point.
fn held_out_point(
    config: &RunConfig,
    specs: &[&CellSpec],
    point: &held_out::Point,
    limits: &HeldOutLimits,
    build: &Path,
) -> held_out::PointReport {
    let started = Instant::now();
    let table_temperature = conditions::is_table_temperature(point.temperature);
    let mut report = held_out::PointReport {
        point: point.name(),
        errors: Vec::new(),
        problems: Vec::new(),
    };

    // SOLVE AND REFERENCE
    if !table_temperature {
        match held_out_errors(config, specs, point, limits, build) {
            Ok(errors) => report.errors = errors,
            Err(error) => report.problems.push(format!("{error:#}")),
        }
    }

    // NO TABLE AT THE POINT
    match tables_at(point, build) {
        Ok(found) => report
            .problems
            .extend(held_out::table_problems(point, table_temperature, &found)),
        Err(error) => report.problems.push(format!("{error:#}")),
    }
    progress::line(format!(
        "held-out {} checked in {:.1} s",
        point.name(),
        started.elapsed().as_secs_f64()
    ));
    report
}

fn held_out_errors(
    config: &RunConfig,
    specs: &[&CellSpec],
    point: &held_out::Point,
    limits: &HeldOutLimits,
    build: &Path,
) -> Result<Vec<StateError>> {
    let temperature = point.temperature;
    let mut solved = Vec::new();
    let mut references = BTreeMap::new();
    for &flavour in &config.flavours {
        let kit = Kit::locate(KIT_NAME, flavour, point.process)?;
        let vdd = held_out::supply(point, kit.header.nom_voltage, &kit.header.file.display().to_string())?;
        let schematic = Library::parse_file(&kit.cdl)?;

        // BLENDED TABLES
        let (nmos, pmos) = rayon::join(
            || sweep::table_at(&kit, Polarity::N, temperature, vdd, build),
            || sweep::table_at(&kit, Polarity::P, temperature, vdd, build),
        );
        let tables = || format!("device tables of {flavour} at {}", point.name());
        let (nmos, pmos) = (nmos.with_context(tables)?, pmos.with_context(tables)?);
        let devices = Devices::of(flavour, &nmos, &pmos);

        let mut wanted = Vec::new();
        for spec in specs {
            let cell = spec.full_name(flavour);
            for result in solve_cell(&kit, spec, &schematic, &devices, temperature, vdd)? {
                wanted.push((cell.clone(), result.state.clone()));
                solved.push(held_out::Solved {
                    cell: cell.clone(),
                    state: result.state,
                    power: result.power,
                    vdd,
                });
            }
        }
        let what = format!("{flavour} at held-out {}", point.name());
        references.extend(reference_powers(&kit, &schematic, specs, &wanted, temperature, vdd, build, &what)?);
    }
    held_out::compare(&solved, &references, limits)
}

/// Device table files at the point, of every flavour and polarity, those outside the run too.
fn tables_at(point: &held_out::Point, build: &Path) -> Result<Vec<PathBuf>> {
    let mut found = Vec::new();
    for flavour in [Flavour::R, Flavour::L, Flavour::SL] {
        let kit = Kit::locate(KIT_NAME, flavour, point.process)?;
        for polarity in [Polarity::N, Polarity::P] {
            let path = sweep::table_path(build, &kit, polarity, point.temperature);
            if path.exists() {
                found.push(path);
            }
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn verdict_lines() {
        assert_eq!(verdict(true), "otis check: PASS");
        assert_eq!(verdict(false), "otis check: FAIL");
    }

    #[test]
    fn missing_libraries_named() {
        let build = Path::new("build");
        let first = Path::new("build/lib/tt_25/otis_seq_R_tt_0p70v_25c.lib");
        let second = Path::new("build/lib/tt_90/otis_seq_R_tt_0p70v_90c.lib");
        assert_eq!(
            missing_libraries(build, 2, &[first, second]),
            "build/lib/ holds none of the 2 libraries of the run; run `otis run` first"
        );
        assert_eq!(
            missing_libraries(build, 3, &[second]),
            "1 of the 3 libraries of the run is missing (build/lib/tt_90/otis_seq_R_tt_0p70v_90c.lib); run `otis run` first"
        );
        assert_eq!(
            missing_libraries(build, 3, &[first, second]),
            "2 of the 3 libraries of the run are missing (build/lib/tt_25/otis_seq_R_tt_0p70v_25c.lib, build/lib/tt_90/otis_seq_R_tt_0p70v_90c.lib); run `otis run` first"
        );
    }
}
