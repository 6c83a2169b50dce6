use super::{CellResults, StateValue};
use crate::conditions::KIT_NAME;
use crate::config::{CellSpec, Flavour, Polarity, Process, RunConfig};
use crate::flow;
use crate::kit::Kit;
use crate::netlist::Library;
use crate::progress::{self, Bar};
use crate::solver::{self, Devices, SolveCase};
use crate::states::{self, State};
use crate::sweep;
use crate::switch_level;
use crate::table::DeviceTable;
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::path::Path;
use std::time::Instant;

/// Largest difference between a forced state solved again after the other stored value and the
/// run's own result, relative. The run's results are printed to seven significant digits.
const RUN_AGREEMENT: f64 = 1e-6;

/// A forced state solved after each of the two stored values.
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub cell: String,
    pub flavour: Flavour,
    pub process: Process,
    pub temperature: f64,
    pub state: State,
    pub other_history: f64, // W, the other value written first, as in the run
    pub same_history: f64,  // W, the same value written first
    pub start_differs: Vec<StartDifference>, // nodes where the two switch-level starts differ
}

/// A node that the two histories leave at different switch-level levels.
#[derive(Clone, Debug, PartialEq)]
pub struct StartDifference {
    pub node: String,
    pub floating: bool, // driven by no conducting path in both starts
}

fn start_differences(other: &switch_level::Guess, same: &switch_level::Guess) -> Vec<StartDifference> {
    let mut nodes: Vec<&String> = other.voltages.keys().chain(same.voltages.keys()).collect();
    nodes.sort();
    nodes.dedup();
    nodes
        .into_iter()
        .filter(|node| {
            other.voltages.get(*node) != same.voltages.get(*node)
                || other.floating.contains(*node) != same.floating.contains(*node)
        })
        .map(|node| StartDifference {
            node: node.clone(),
            floating: other.floating.contains(node) && same.floating.contains(node),
        })
        .collect()
}

fn tables_at(kit: &Kit, temperature: f64, build: &Path, bar: &Bar) -> Result<(DeviceTable, DeviceTable)> {
    let vdd = kit.header.nom_voltage;
    let table = |polarity| -> Result<DeviceTable> {
        let path = sweep::table_path(build, kit, polarity, temperature);
        let name = path.file_stem().unwrap_or_default().to_string_lossy().into_owned();
        bar.start(&name);
        let table = sweep::table_at(kit, polarity, temperature, vdd, build)?;
        bar.finish(format_args!("{name} ready"));
        Ok(table)
    };
    let (nmos, pmos) = rayon::join(|| table(Polarity::N), || table(Polarity::P));
    Ok((nmos?, pmos?))
}

fn table_count(config: &RunConfig) -> usize {
    let temperatures: usize = config.corners.iter().map(|corner| corner.temperatures.len()).sum();
    2 * config.flavours.len() * temperatures
}

// GATE TUNNELLING OFF

/// Every state of every cell solved on tables swept from the card with igcmod and igbmod off.
pub fn gate_off(config: &RunConfig, specs: &[&CellSpec], build: &Path) -> Result<Vec<CellResults>> {
    let started = Instant::now();
    let bar = Bar::new("report", table_count(config));
    let mut solved = Vec::new();
    for &flavour in &config.flavours {
        for corner in &config.corners {
            let kit = Kit::locate(KIT_NAME, flavour, corner.process)?.without_gate_tunnelling(build)?;
            let vdd = kit.header.nom_voltage;
            let schematic = Library::parse_file(&kit.cdl)?;
            for &temperature in &corner.temperatures {
                let what = || format!("gate tunnelling off, card {}", kit.card.display());
                let (nmos, pmos) = tables_at(&kit, temperature, build, &bar).with_context(what)?;
                let devices = Devices::of(flavour, &nmos, &pmos);
                progress::line(format!(
                    "report: {flavour} at {} {temperature} degC with gate tunnelling off",
                    corner.process
                ));
                for spec in specs {
                    let results =
                        flow::solve_cell(&kit, spec, &schematic, &devices, temperature, vdd).with_context(what)?;
                    solved.push(CellResults {
                        cell: spec.name.clone(),
                        flavour,
                        process: corner.process,
                        temperature,
                        states: results
                            .into_iter()
                            .map(|result| StateValue {
                                when: result.state.when(),
                                power: result.power,
                                state: result.state,
                            })
                            .collect(),
                    });
                }
            }
        }
    }
    drop(bar);
    progress::line(format!(
        "report: {} cells solved with gate tunnelling off in {:.1} s",
        solved.len(),
        started.elapsed().as_secs_f64()
    ));
    Ok(solved)
}

// HIDDEN STATES

/// Every forced state of the cells solved after each stored value, on the run's tables. The
/// history of the run must give the run's own result again.
pub fn hidden_spreads(
    config: &RunConfig,
    specs: &[&CellSpec],
    build: &Path,
    run: &[CellResults],
) -> Result<Vec<Spread>> {
    let mut wanted: Vec<(&CellSpec, Vec<State>)> = Vec::new();
    for &spec in specs {
        let mut forced = Vec::new();
        for state in states::enumerate(spec)? {
            if states::is_forced(spec, &state)? {
                forced.push(state);
            }
        }
        if !forced.is_empty() {
            wanted.push((spec, forced));
        }
    }
    if wanted.is_empty() {
        return Ok(Vec::new());
    }

    let started = Instant::now();
    let bar = Bar::new("report", table_count(config));
    let mut spreads = Vec::new();
    for &flavour in &config.flavours {
        for corner in &config.corners {
            let kit = Kit::locate(KIT_NAME, flavour, corner.process)?;
            let vdd = kit.header.nom_voltage;
            let schematic = Library::parse_file(&kit.cdl)?;
            for &temperature in &corner.temperatures {
                let (nmos, pmos) = tables_at(&kit, temperature, build, &bar)?;
                let devices = Devices::of(flavour, &nmos, &pmos);
                for (spec, forced) in &wanted {
                    let full_name = spec.full_name(flavour);
                    let subckt = schematic.get(&full_name)?;
                    let ports = flow::bind(spec, subckt)?;
                    let context = flow::context(&full_name, flavour, corner.process, temperature);
                    let results = run
                        .iter()
                        .find(|r| r.at(&spec.name, flavour, corner.process, temperature))
                        .with_context(|| format!("{context}: no results of the run"))?;
                    let solved = forced
                        .par_iter()
                        .map(|state| {
                            let case = SolveCase {
                                subckt,
                                ports: &ports,
                                spec,
                                state,
                                devices: &devices,
                                vdd,
                                context: context.clone(),
                            };
                            let start = |iq| -> Result<switch_level::Guess> {
                                switch_level::initial_guess_after(subckt, &ports, spec, state, &states::forced_prior(spec, state, iq)?, vdd)
                                    .with_context(|| format!("{context}, state {}", state.label()))
                            };
                            let (other_start, same_start) = (start(!state.iq)?, start(state.iq)?);
                            let other = solver::solve_from(&case, &other_start)?;
                            let same = solver::solve_from(&case, &same_start)?;

                            let own = results
                                .states
                                .iter()
                                .find(|value| value.state == *state)
                                .with_context(|| format!("{context}: no result of state {}", state.label()))?;
                            if ((other.power - own.power) / own.power).abs() > RUN_AGREEMENT {
                                bail!(
                                    "{context}, state {}: solved again as the run writes it, it gives {:e} W where the run's results hold {:e} W, so the device tables are not the run's; run `otis run` again",
                                    state.label(),
                                    other.power,
                                    own.power
                                );
                            }
                            Ok(Spread {
                                cell: spec.name.clone(),
                                flavour,
                                process: corner.process,
                                temperature,
                                state: state.clone(),
                                other_history: other.power,
                                same_history: same.power,
                                start_differs: start_differences(&other_start, &same_start),
                            })
                        })
                        .collect::<Result<Vec<Spread>>>()?;
                    spreads.extend(solved);
                }
            }
        }
    }
    drop(bar);
    progress::line(format!(
        "report: {} forced states solved after both stored values in {:.1} s",
        spreads.len(),
        started.elapsed().as_secs_f64()
    ));
    Ok(spreads)
}
