use anyhow::Result;
use otis::conditions::KIT_NAME;
use otis::config::{Cells, Flavour, Process};
use otis::flow::bind;
use otis::kit::Kit;
use otis::netlist::Library;
use otis::reference::{self, ReferenceCase};
use otis::states;
use std::path::PathBuf;

// accepted hold and supply current of every DFFHQNx2 R state at TT 25 and 90 C, one after another
fn main() -> Result<()> {
    let build = PathBuf::from(std::env::args().nth(1).unwrap_or_else(|| "build".into()));
    let kit = Kit::locate(KIT_NAME, Flavour::R, Process::TT)?;
    let vdd = kit.header.nom_voltage;
    let cells = Cells::load(std::path::Path::new("cells.toml"))?;
    let spec = cells.get("DFFHQNx2")?;
    let schematic = Library::parse_file(&kit.cdl)?;
    let subckt = schematic.get(&spec.full_name(Flavour::R))?;
    let ports = bind(spec, subckt)?;
    println!("temperature state hold_us supply_pa");
    for temperature in [25.0, 90.0] {
        for state in states::enumerate(spec)? {
            let result = reference::run_reference(
                &ReferenceCase {
                    kit: &kit,
                    subckt,
                    ports: &ports,
                    spec,
                    state: &state,
                    temperature,
                    vdd,
                },
                &build,
            )?;
            println!(
                "{temperature} {} {} {:.4}",
                state.label(),
                result.hold * 1e6,
                result.supply_current * 1e12
            );
        }
    }
    Ok(())
}
