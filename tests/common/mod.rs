use otis::config::{CellSpec, Cells, Flavour, Process};
use otis::flow;
use otis::kit::Kit;
use otis::netlist::{Library, Subckt};
use otis::reference::ReferenceCase;
use otis::states::{self, State};
use std::collections::BTreeMap;
use std::path::Path;

// ONE DFFHQNX2 R STATE
pub struct DffState {
    pub kit: Kit,
    pub vdd: f64,
    pub spec: CellSpec,
    pub subckt: Subckt,
    pub ports: BTreeMap<String, String>,
    pub state: State,
}

pub fn dff_state(label: &str) -> DffState {
    dff_state_at(Process::TT, label)
}

pub fn dff_state_at(process: Process, label: &str) -> DffState {
    cell_state("DFFHQNx2", process, label)
}

// any cell of cells.toml, R flavour
pub fn cell_state(cell: &str, process: Process, label: &str) -> DffState {
    let kit = Kit::locate("asap7", Flavour::R, process).unwrap();
    let vdd = kit.header.nom_voltage;
    let spec = Cells::load(Path::new("cells.toml")).unwrap().get(cell).unwrap().clone();
    let subckt = Library::parse_file(&kit.cdl).unwrap().get(&spec.full_name(Flavour::R)).unwrap().clone();
    let ports = flow::bind(&spec, &subckt).unwrap();
    let state = states::enumerate(&spec)
        .unwrap()
        .into_iter()
        .find(|s| s.label() == label)
        .unwrap();
    DffState { kit, vdd, spec, subckt, ports, state }
}

impl DffState {
    pub fn reference_case(&self, temperature: f64) -> ReferenceCase<'_> {
        ReferenceCase {
            kit: &self.kit,
            subckt: &self.subckt,
            ports: &self.ports,
            spec: &self.spec,
            state: &self.state,
            temperature,
            vdd: self.vdd,
        }
    }
}
