use anyhow::Result;
use otis::conditions::KIT_NAME;
use otis::config::{Cells, Flavour, Polarity, Process};
use otis::flow::{bind, solve_cell};
use otis::kit::Kit;
use otis::netlist::Library;
use otis::reference::{self, ReferenceCase};
use otis::solver::Devices;
use otis::sweep;
use rayon::prelude::*;
use std::path::PathBuf;

fn main() -> Result<()> {
    let build = PathBuf::from("build");
    let cells = Cells::load(std::path::Path::new("cells.toml"))?;
    let names: Vec<String> = std::env::args().skip(1).collect();
    for flavour in [Flavour::R, Flavour::L, Flavour::SL] {
        let kit = Kit::locate(KIT_NAME, flavour, Process::TT)?;
        let vdd = kit.header.nom_voltage;
        let schematic = Library::parse_file(&kit.cdl)?;
        for temperature in [25.0, 90.0] {
            let nmos = sweep::table_at(&kit, Polarity::N, temperature, vdd, &build)?;
            let pmos = sweep::table_at(&kit, Polarity::P, temperature, vdd, &build)?;
            let devices = Devices::of(flavour, &nmos, &pmos);
            for name in &names {
                let spec = cells.get(name)?;
                let subckt = schematic.get(&spec.full_name(flavour))?;
                let ports = bind(spec, subckt)?;
                let results = solve_cell(&kit, spec, &schematic, &devices, temperature, vdd)?;
                let lines: Vec<String> = results
                    .par_iter()
                    .map(|result| -> Result<String> {
                        let reference = reference::run_reference(
                            &ReferenceCase { kit: &kit, subckt, ports: &ports, spec, state: &result.state, temperature, vdd },
                            &build,
                        )?;
                        Ok(format!(
                            "{flavour} {temperature} {name} {} solver {:.4e} reference {:.4e} error {:+.3}% hold {:.0} us",
                            result.state.label(),
                            result.power,
                            reference.power,
                            100.0 * (result.power - reference.power) / reference.power,
                            reference.hold * 1e6
                        ))
                    })
                    .collect::<Vec<_>>()
                    .into_iter()
                    .map(|r| r.unwrap_or_else(|e| format!("{flavour} {temperature} {name} ERROR {e:#}")))
                    .collect();
                for line in lines {
                    println!("{line}");
                }
            }
        }
    }
    Ok(())
}
