use crate::conditions::{self, corner_name, format_number, library_name, KIT_NAME};
use crate::config::{CellSpec, Cells, Flavour, Polarity, Process, RunConfig};
use crate::kit::{self, Kit};
use crate::liberty::{self, CellModel, LibraryModel};
use crate::netlist::{Library, Subckt};
use crate::check::error::StateError;
use crate::check::held_out;
use crate::check::kit_median;
use crate::check::limits::{load_limits, HeldOutLimits, Limits};
use crate::check::pending::read_pending;
use crate::check::report_power::{self, PowerTotals};
use crate::check::section_status;
use crate::check::written::{compare_written, decode_library, DecodedLibrary, RunConditions, WrittenTotals};
use crate::capacitance::{self, CapacitanceCase};
use crate::files::write_atomically;
use crate::kit_compare::{self, compare_flavour, KitComparison, Source, WrittenCell};
use crate::kit_offset::{self, Bounds, ClassBound, OffsetStudy, SHIPPED_TT_TEMPERATURE};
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

pub fn run(config: &RunConfig, cells: &Cells, build: &Path, limits: &Limits) -> Result<Vec<PathBuf>> {
    let mut written = Vec::new();
    let temperatures: usize = config.corners.iter().map(|c| c.temperatures.len()).sum();
    let sweeps = Bar::new("sweep", 2 * temperatures * config.flavours.len());
    let specs: Vec<&CellSpec> = config.cells.iter().map(|c| cells.get(c)).collect::<Result<_>>()?;

    // KIT SWITCHES OF EVERY CARD
    for &flavour in &config.flavours {
        for process in Process::ALL {
            let kit = Kit::locate(KIT_NAME, flavour, process)?;
            for polarity in [Polarity::N, Polarity::P] {
                progress::line(kit.switch_line(polarity)?);
            }
        }
    }

    let bound = class_bound(limits, build)?;
    for &flavour in &config.flavours {
        // MODELS OF EVERY CORNER
        let kits: Vec<Kit> = config
            .corners
            .iter()
            .map(|corner| Kit::locate(KIT_NAME, flavour, corner.process))
            .collect::<Result<_>>()?;
        let mut libraries = Vec::new();
        for (corner, kit) in config.corners.iter().zip(&kits) {
            let vdd = kit.header.nom_voltage;
            let schematic = Library::parse_file(&kit.cdl)?;
            let extracted = Library::parse_file(&kit.sp)?;
            for &temperature in &corner.temperatures {
                let started = Instant::now();
                let table = |polarity| -> Result<_> {
                    let name = sweep::table_path(build, kit, polarity, temperature);
                    let name = name.file_stem().unwrap_or_default().to_string_lossy();
                    sweeps.start(&name);
                    let table = sweep::table_at(kit, polarity, temperature, vdd, build)?;
                    sweeps.finish(format_args!("{name} ready"));
                    Ok(table)
                };
                let nmos = table(Polarity::N)?;
                let pmos = table(Polarity::P)?;
                let devices = Devices::of(flavour, &nmos, &pmos);
                let mut models = Vec::new();
                for spec in &specs {
                    models.push(characterise(
                        kit, spec, &schematic, &extracted, &devices, temperature, vdd, build,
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
                libraries.push((library, started.elapsed().as_secs_f64()));
            }
        }

        // KIT COMPARISON
        let shipped = libraries.iter().map(|(library, _)| library).find(|library| is_shipped_corner(library));
        let left_out = match shipped {
            Some(library) => {
                let comparison = compare_library(library)?;
                if !comparison.problems.is_empty() {
                    bail!("the kit comparison of {flavour} could not be made: {}", comparison.problems.join("; "));
                }
                leave_out(flavour, &comparison, &bound, limits.kit_median.specification_pct, &corner_names(config))
            }
            None => {
                progress::line(format!(
                    "kit comparison {flavour}: the run has no TT {} degC library, so nothing is compared or left out",
                    SHIPPED_TT_TEMPERATURE
                ));
                Vec::new()
            }
        };

        // LIBRARIES
        for (mut library, seconds) in libraries {
            let started = Instant::now();
            library.cells.retain(|model| !left_out.contains(&model.full_name));
            let path = library_path(build, flavour, library.process, library.vdd, library.temperature);
            write_atomically(&path, liberty::write(&library)?)?;
            write_results(build, &library)?;
            progress::line(format!(
                "liberty {} written in {:.1} s",
                path.display(),
                seconds + started.elapsed().as_secs_f64()
            ));
            written.push(path);
        }
    }
    Ok(written)
}

// KIT COMPARISON

/// The kit offset study and the class bound of the kit median that it sets.
pub fn class_bound(limits: &Limits, build: &Path) -> Result<ClassBound> {
    Ok(offset_study(limits, build)?.1)
}

/// The kit offset study and the class bound it sets.
pub fn offset_study(limits: &Limits, build: &Path) -> Result<(OffsetStudy, ClassBound)> {
    let started = Instant::now();
    let study = kit_offset::run_study(&limits.kit_median.offset_study_cells, build)?;
    let bound = kit_offset::class_bound(
        &study,
        Bounds {
            specification_pct: limits.kit_median.specification_pct,
            cap_pct: limits.kit_median.class_bound_cap_pct,
            reference_pct: limits.written_liberty.worst_error_pct,
        },
    )?;
    progress::line(format!(
        "kit offset: {} points in {:.1} s, class bound {}% where {:.1}% is needed",
        study.points.len(),
        started.elapsed().as_secs_f64(),
        format_number(bound.bound_pct),
        bound.needed_pct
    ));
    Ok((study, bound))
}

/// reports/kit_offset.md and reports/kit_comparison.md under `reports`, and the error
/// histogram under build/report/. The comparison reads the libraries of the run at `run_commit`.
pub fn kit_reports(config: &RunConfig, specs: &[&CellSpec], limits: &Limits, build: &Path, reports: &Path, run_commit: &str) -> Result<()> {
    let (study, bound) = offset_study(limits, build)?;
    let offset = reports.join("kit_offset.md");
    let first_line = format!(
        "Generated by `otis report` at commit {}. Rewrite it with `make report`, never by hand.",
        crate::report::results::COMMIT
    );
    write_atomically(&offset, kit_offset::report(&study, &bound, &first_line)?)?;
    progress::line(format!("report: {} written", offset.display()));

    let comparison = kit_comparison(config, specs, build)?;
    if !comparison.problems.is_empty() {
        bail!("the kit comparison could not be made: {}", comparison.problems.join("; "));
    }
    let first_line = format!(
        "Generated by `otis report` from the libraries of `otis run` at commit {run_commit}. Rewrite it with `make report`, never by hand."
    );
    let report = reports.join("kit_comparison.md");
    let picture = build.join("report").join("kit_errors.png");
    kit_compare::write_report(&comparison, limits.kit_median.specification_pct, &bound, &first_line, &report, &picture)?;
    progress::line(format!("report: {} and {} written", report.display(), picture.display()));
    Ok(())
}

/// The kit ships TT libraries at 25 degC alone.
fn is_shipped_corner(library: &LibraryModel) -> bool {
    library.process == Process::TT && library.temperature == SHIPPED_TT_TEMPERATURE
}

/// Corner names of the run as the sign-off keys them, as tt_25.
pub fn corner_names(config: &RunConfig) -> Vec<String> {
    config
        .corners
        .iter()
        .flat_map(|corner| corner.temperatures.iter().map(|t| corner_name(corner.process.lower(), *t)))
        .collect()
}

/// The written values of the decoded cells of `specs`, grouped by cell.
pub fn written_cells<'a>(decoded: &DecodedLibrary, specs: &[&'a CellSpec], flavour: Flavour, source: Source) -> Vec<WrittenCell<'a>> {
    specs
        .iter()
        .map(|spec| {
            let name = spec.full_name(flavour);
            WrittenCell {
                spec,
                source,
                values: decoded
                    .states
                    .iter()
                    .filter(|entry| entry.cell == name)
                    .map(|entry| (entry.state.clone(), entry.written))
                    .collect(),
            }
        })
        .collect()
}

/// The solver's values of the models of one library, before any is written, against the kit's
/// shipped SEQ values of their flavour. The run leaves out a cell whose model misses. The
/// written text is not compared here, because a fault of the writer must reach the checks of
/// the written library and the sign-off rather than empty the library.
pub fn compare_library(library: &LibraryModel) -> Result<KitComparison> {
    let shipped = kit::shipped_liberty("SEQ", library.flavour, library.process)?;
    let cells: Vec<WrittenCell> = library
        .cells
        .iter()
        .map(|model| WrittenCell {
            spec: model.spec,
            source: Source::Written, // unless it misses
            values: model.states.iter().map(|result| (result.state.clone(), result.power)).collect(),
        })
        .collect();
    Ok(compare_flavour(library.flavour, &cells, &shipped, library.vdd, library.temperature))
}

/// Full names of the cells whose median misses the bound in force, each printed with the rows
/// that the pending list then needs.
fn leave_out(flavour: Flavour, comparison: &KitComparison, bound: &ClassBound, specification_pct: f64, corners: &[String]) -> Vec<String> {
    let medians: Vec<f64> = comparison.cells.iter().map(|cell| 100.0 * cell.median()).collect();
    progress::line(format!(
        "kit comparison {flavour}: {} cells at TT {} degC, medians {:.1}% to {:.1}% against the specification's {}% and the bound in force, {}%",
        comparison.cells.len(),
        SHIPPED_TT_TEMPERATURE,
        medians.iter().copied().fold(f64::INFINITY, f64::min),
        medians.iter().copied().fold(f64::NEG_INFINITY, f64::max),
        format_number(specification_pct),
        format_number(bound.bound_pct)
    ));
    let mut left_out = Vec::new();
    for cell in comparison.cells.iter().filter(|cell| cell.misses(bound.bound_pct)) {
        let keys: Vec<String> = corners.iter().map(|corner| kit_median::pending_key(&cell.cell, corner)).collect();
        progress::line(format!(
            "left out {} of every {flavour} library: {} misses the bound in force, {}%; signoff/pending needs {} with a reason that gives the {}",
            cell.cell,
            kit_median::median_words(cell.median()),
            format_number(bound.bound_pct),
            keys.join(" and "),
            kit_median::median_words(cell.median())
        ));
        left_out.push(cell.cell.clone());
    }
    left_out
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
pub fn check(config: &RunConfig, cells: &Cells, build: &Path, sta: &Path, limits: &Path, pending: &Path) -> Result<bool> {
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
        let written_specs = written_specs(config, &specs, flavour, build)?;
        for corner in &config.corners {
            let kit = Kit::locate(KIT_NAME, flavour, corner.process)?;
            let schematic = Library::parse_file(&kit.cdl)?;
            for &temperature in &corner.temperatures {
                let run = RunConditions::new(&kit.header, flavour, corner.process, temperature)?;
                let vdd = run.vdd;
                let path = library_path(build, flavour, corner.process, vdd, temperature);
                let decoded = match totals.read_library(&path, &written_specs, &run) {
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

                // A library whose every cell the run left out holds no group to compare
                let outcome = match compare_written(&decoded, &references, &limits.written_liberty) {
                    Ok(outcome) => outcome,
                    Err(error) => {
                        totals.add_unread(&run.library);
                        let line = format!("written-liberty {} FAIL: {error:#}", run.library);
                        println!("{line}");
                        writeln!(report, "{line}")?;
                        continue;
                    }
                };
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

    // REPORT_POWER ON THE MAPPED DESIGN
    let mut power = PowerTotals::default();
    let mut report = String::new();
    for &flavour in &config.flavours {
        let written_specs = written_specs(config, &specs, flavour, build)?;
        for corner in &config.corners {
            let kit = Kit::locate(KIT_NAME, flavour, corner.process)?;
            for &temperature in &corner.temperatures {
                let run = RunConditions::new(&kit.header, flavour, corner.process, temperature)?;
                let path = library_path(build, flavour, corner.process, run.vdd, temperature);
                let results = build.join("results").join(format!("{}.csv", run.library));
                let folder = report_power::work_folder(build, &run.library);
                let bound = limits.report_power.relative_error;
                match report_power::check_library(sta, &path, &run.library, flavour, &written_specs, &results, &folder, bound) {
                    Ok((outcome, design)) => {
                        let mapped = format!("yosys {}: mapped with no unmapped cell, {}", run.library, report_power::choices(&design));
                        println!("{mapped}");
                        writeln!(report, "{mapped}")?;
                        for line in outcome.lines() {
                            println!("{line}");
                            writeln!(report, "{line}")?;
                        }
                        for entry in &outcome.compared {
                            writeln!(report, "  {}", entry.text())?;
                        }
                        power.add(&outcome);
                    }
                    Err(error) => {
                        let line = format!("report-power {} FAIL: {error:#}", run.library);
                        println!("{line}");
                        writeln!(report, "{line}")?;
                        power.add_failed(&run.library);
                    }
                }
            }
        }
    }
    write_atomically(&build.join("check").join("report_power.txt"), report)?;

    // KIT MEDIAN
    let comparison = kit_comparison(config, &specs, build)?;
    let bound = class_bound(&limits, build).map_err(|error| format!("{error:#}"));
    let kit = kit_median::judge(
        comparison,
        bound,
        limits.kit_median.specification_pct,
        &pending,
        &pending_name,
        &corner_names(config),
    );
    for line in &kit.lines {
        println!("{line}");
    }
    write_atomically(&build.join("check").join("kit_median.txt"), kit.table())?;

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
    for (line, pass) in section_status(&pending, &pending_name, &totals, &power, &held, &kit, &limits) {
        println!("{line}");
        passed &= pass;
    }
    Ok(passed)
}

/// The written TT 25 degC library of each flavour, and the solver's values of the cells that the
/// run left out of it, against the kit's shipped SEQ values. Whatever stops a flavour's comparison
/// is a problem of the comparison.
pub fn kit_comparison(config: &RunConfig, specs: &[&CellSpec], build: &Path) -> Result<KitComparison> {
    let mut comparison = KitComparison::default();
    if !config.corners.iter().any(|c| c.process == Process::TT && c.temperatures.contains(&SHIPPED_TT_TEMPERATURE)) {
        comparison.problems.push(format!(
            "the run has no TT {SHIPPED_TT_TEMPERATURE} degC library, the one corner the kit ships, so nothing was compared with the kit"
        ));
        return Ok(comparison);
    }
    for &flavour in &config.flavours {
        let kit = Kit::locate(KIT_NAME, flavour, Process::TT)?;
        let run = RunConditions::new(&kit.header, flavour, Process::TT, SHIPPED_TT_TEMPERATURE)?;
        let path = library_path(build, flavour, Process::TT, run.vdd, SHIPPED_TT_TEMPERATURE);
        let left_out = left_out_cells(config, specs, flavour, build)?;
        let written: Vec<&CellSpec> = specs.iter().copied().filter(|spec| !left_out.iter().any(|left| left.name == spec.name)).collect();
        let compared = std::fs::read_to_string(&path)
            .with_context(|| format!("cannot read written library {}", path.display()))
            .and_then(|text| liberty::read(&text).with_context(|| format!("in {}", path.display())))
            .and_then(|library| decode_library(&library, &written, &run).with_context(|| format!("in {}", path.display())))
            .and_then(|decoded| {
                let mut cells = written_cells(&decoded, &written, flavour, Source::Written);
                let schematic = Library::parse_file(&kit.cdl)?;
                cells.extend(solve_left_out(&kit, &schematic, &left_out, build).context("the cells left out")?);
                let shipped = kit::shipped_liberty("SEQ", flavour, Process::TT)?;
                Ok(compare_flavour(flavour, &cells, &shipped, run.vdd, SHIPPED_TT_TEMPERATURE))
            });
        match compared {
            Ok(flavour_comparison) => comparison.extend(flavour_comparison),
            Err(error) => comparison.problems.push(format!("{flavour} not compared with the kit: {error:#}")),
        }
    }
    Ok(comparison)
}

/// The cells of the run that its libraries of the flavour hold. A cell missing from the TT 25
/// degC library was left out by the run, and every other library of the flavour must lack it too.
fn written_specs<'a>(config: &RunConfig, specs: &[&'a CellSpec], flavour: Flavour, build: &Path) -> Result<Vec<&'a CellSpec>> {
    let left_out = left_out_cells(config, specs, flavour, build)?;
    Ok(specs
        .iter()
        .copied()
        .filter(|spec| !left_out.iter().any(|left| left.name == spec.name))
        .collect())
}

/// The cells of the run that the TT 25 degC library of the flavour lacks, which the run left out
/// of every library of the flavour. None where the run has no such library or it cannot be read,
/// because the check of that library then fails.
fn left_out_cells<'a>(config: &RunConfig, specs: &[&'a CellSpec], flavour: Flavour, build: &Path) -> Result<Vec<&'a CellSpec>> {
    let Some(corner) = config
        .corners
        .iter()
        .find(|corner| corner.process == Process::TT && corner.temperatures.contains(&SHIPPED_TT_TEMPERATURE))
    else {
        return Ok(Vec::new());
    };
    let kit = Kit::locate(KIT_NAME, flavour, corner.process)?;
    let path = library_path(build, flavour, corner.process, kit.header.nom_voltage, SHIPPED_TT_TEMPERATURE);
    let Ok(library) = std::fs::read_to_string(&path).map_err(anyhow::Error::from).and_then(|text| liberty::read(&text)) else {
        return Ok(Vec::new());
    };
    Ok(specs
        .iter()
        .copied()
        .filter(|spec| !library.cells.iter().any(|cell| cell.name == spec.full_name(flavour)))
        .collect())
}

/// The solver's values of the left-out cells at TT 25 degC, which no library holds.
fn solve_left_out<'a>(kit: &Kit, schematic: &Library, left_out: &[&'a CellSpec], build: &Path) -> Result<Vec<WrittenCell<'a>>> {
    if left_out.is_empty() {
        return Ok(Vec::new());
    }
    let temperature = SHIPPED_TT_TEMPERATURE;
    let vdd = kit.header.nom_voltage;
    let nmos = sweep::table_at(kit, Polarity::N, temperature, vdd, build)?;
    let pmos = sweep::table_at(kit, Polarity::P, temperature, vdd, build)?;
    let devices = Devices::of(kit.flavour, &nmos, &pmos);
    left_out
        .iter()
        .map(|spec| {
            let results = solve_cell(kit, spec, schematic, &devices, temperature, vdd)?;
            Ok(WrittenCell {
                spec,
                source: Source::LeftOut,
                values: results.into_iter().map(|result| (result.state, result.power)).collect(),
            })
        })
        .collect()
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
    fn cells_past_a_made_up_bound_are_left_out() {
        use crate::kit_compare::tests::cell_at;
        let cell = |name: &str, errors: &[f64]| cell_at(name, Flavour::L, Source::Written, errors);
        let comparison = KitComparison {
            cells: vec![
                cell("DFFHQNx2_ASAP7_75t_L", &[-0.3125, -0.375]),
                cell("DHLx1_ASAP7_75t_L", &[-0.3125, -0.3125]),
                cell("ICGx1_ASAP7_75t_L", &[-0.25]),
            ],
            problems: Vec::new(),
        };
        let bound = |bound_pct| ClassBound {
            bound_pct,
            needed_pct: 31.0,
            widened: true,
            reason: "made up".into(),
        };
        let corners = ["tt_25".to_string(), "tt_90".to_string()];
        assert_eq!(leave_out(Flavour::L, &comparison, &bound(31.0), 25.0, &corners), ["DFFHQNx2_ASAP7_75t_L", "DHLx1_ASAP7_75t_L"]);
        assert_eq!(leave_out(Flavour::L, &comparison, &bound(31.25), 25.0, &corners), ["DFFHQNx2_ASAP7_75t_L"]);
        assert!(leave_out(Flavour::L, &comparison, &bound(50.0), 25.0, &corners).is_empty());
    }

    #[test]
    fn run_without_the_shipped_corner_cannot_be_compared() {
        let config = RunConfig::parse("flavours = [\"R\"]\ncells = [\"DFFHQNx2\"]\n\n[[corner]]\nprocess = \"TT\"\ntemperatures = [90.0]\n").unwrap();
        let comparison = kit_comparison(&config, &[], Path::new("build")).unwrap();
        assert!(comparison.cells.is_empty());
        assert_eq!(
            comparison.problems,
            ["the run has no TT 25 degC library, the one corner the kit ships, so nothing was compared with the kit"]
        );
    }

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
