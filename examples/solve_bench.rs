use anyhow::Result;
use otis::conditions::KIT_NAME;
use otis::config::{Cells, Polarity, RunConfig};
use otis::flow::{bind, context};
use otis::kit::Kit;
use otis::netlist::Library;
use otis::solver::{self, Devices, SolveCase};
use otis::{states, sweep, switch_level};
use std::path::Path;
use std::time::Instant;

// guess and solve times of every state of otis.toml on one thread, from the tables under build/
fn main() -> Result<()> {
    let repeats: usize = std::env::args().nth(1).map_or(Ok(200), |text| text.parse())?;
    let config = RunConfig::load(Path::new("otis.toml"))?;
    let cells = Cells::load(Path::new("cells.toml"))?;
    let build = Path::new("build");
    for &flavour in &config.flavours {
        for corner in &config.corners {
            let kit = Kit::locate(KIT_NAME, flavour, corner.process)?;
            let vdd = kit.header.nom_voltage;
            let schematic = Library::parse_file(&kit.cdl)?;
            for &temperature in &corner.temperatures {
                let nmos = sweep::ensure_table(&kit, Polarity::N, temperature, vdd, build)?;
                let pmos = sweep::ensure_table(&kit, Polarity::P, temperature, vdd, build)?;
                let devices = Devices::of(flavour, &nmos, &pmos);
                for cell in &config.cells {
                    let spec = cells.get(cell)?;
                    let full_name = spec.full_name(flavour);
                    let subckt = schematic.get(&full_name)?;
                    let ports = bind(spec, subckt)?;
                    let label = context(&full_name, flavour, corner.process, temperature);
                    let state_list = states::enumerate(spec)?;

                    // GUESS
                    let started = Instant::now();
                    for _ in 0..repeats {
                        for state in &state_list {
                            switch_level::initial_guess(subckt, &ports, spec, state, vdd)?;
                        }
                    }
                    let guess = started.elapsed().as_secs_f64() / (repeats * state_list.len()) as f64;

                    // SOLVE
                    let started = Instant::now();
                    let mut iterations = Vec::new();
                    for _ in 0..repeats {
                        iterations.clear();
                        for state in &state_list {
                            let result = solver::solve(&SolveCase {
                                subckt,
                                ports: &ports,
                                spec,
                                state,
                                devices: &devices,
                                vdd,
                                context: label.clone(),
                            })?;
                            iterations.push(result.newton_iterations);
                        }
                    }
                    let solve = started.elapsed().as_secs_f64() / (repeats * state_list.len()) as f64;
                    let mean = iterations.iter().sum::<usize>() as f64 / iterations.len() as f64;
                    println!(
                        "{label}: {} states, guess {:.3} ms, solve {:.3} ms a state, iterations {:.1} mean, {} to {}",
                        state_list.len(),
                        1e3 * guess,
                        1e3 * solve,
                        mean,
                        iterations.iter().min().unwrap_or(&0),
                        iterations.iter().max().unwrap_or(&0)
                    );
                }
            }
        }
    }
    Ok(())
}
