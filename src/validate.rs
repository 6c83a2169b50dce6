use crate::config::{CellSpec, Cells, Flavour, RunConfig};
use crate::conditions::KIT_NAME;
use crate::flow;
use crate::kit::Kit;
use crate::netlist::{Library, Subckt};
use crate::states;
use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

/// The run's cells against cells.toml and the kit's netlists of every flavour, before any sweep.
/// Storage keys are looked up in the .cdl alone, which is the netlist the solver reads.
pub fn check_run(
    config: &RunConfig,
    config_file: &Path,
    cells: &Cells,
    cells_file: &Path,
) -> Result<()> {
    // DESCRIPTIONS
    let described: Vec<&str> = cells.cells.keys().map(String::as_str).collect();
    let mut specs = Vec::new();
    for name in &config.cells {
        let spec = cells.cells.get(name).ok_or_else(|| {
            anyhow!(
                "{}: cells holds {name}, which is not described in {}; described are {}",
                config_file.display(),
                cells_file.display(),
                described.join(", ")
            )
        })?;
        states::enumerate(spec).with_context(|| format!("in {}", cells_file.display()))?;
        specs.push(spec);
    }

    // NETLISTS
    for &flavour in &config.flavours {
        let kits = config
            .corners
            .iter()
            .map(|corner| Kit::locate(KIT_NAME, flavour, corner.process))
            .collect::<Result<Vec<_>>>()?;
        let schematic = Library::parse_file(&kits[0].cdl)?;
        for spec in &specs {
            let subckt = bound(&schematic, spec, flavour, config_file, cells_file)?;
            for node in spec.storage.keys() {
                if !has_node(subckt, node) {
                    bail!(
                        "{}: cell.{}.storage.{node} is no node of {} in {}; a storage key must be a node of the netlist, spelt as there",
                        cells_file.display(),
                        spec.name,
                        subckt.name,
                        schematic.file.display()
                    );
                }
            }
        }
        let extracted = Library::parse_file(&kits[0].sp)?;
        for spec in &specs {
            bound(&extracted, spec, flavour, config_file, cells_file)?;
        }
    }
    Ok(())
}

/// The cell's subcircuit in one netlist, with every pin bound to a port.
fn bound<'a>(
    library: &'a Library,
    spec: &CellSpec,
    flavour: Flavour,
    config_file: &Path,
    cells_file: &Path,
) -> Result<&'a Subckt> {
    let full_name = spec.full_name(flavour);
    let subckt = library.get(&full_name).map_err(|_| {
        anyhow!(
            "{}: cells holds {}, but {} has no .SUBCKT {full_name}; every cell of the run must be in the kit's netlists of every flavour of the run",
            config_file.display(),
            spec.name,
            library.file.display()
        )
    })?;
    flow::bind(spec, subckt)
        .with_context(|| format!("{}: pins of cell.{}", cells_file.display(), spec.name))?;
    Ok(subckt)
}

fn has_node(subckt: &Subckt, node: &str) -> bool {
    subckt.ports.iter().any(|port| port == node)
        || subckt
            .elements
            .iter()
            .any(|element| element.nodes().contains(&node))
}
