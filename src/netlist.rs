use anyhow::Result;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, PartialEq)]
pub struct Mosfet {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub nfin: u32,
    pub length: f64, // m
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Element {
    Mosfet(Mosfet),
    Resistor { name: String, a: String, b: String, ohms: f64, line: usize },
    Capacitor { name: String, a: String, b: String, farads: f64, line: usize },
    Instance { name: String, nodes: Vec<String>, subckt: String, line: usize },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
    pub file: PathBuf,
    pub line: usize,
}

#[derive(Clone, Debug)]
pub struct Library {
    pub file: PathBuf,
    pub subckts: BTreeMap<String, Subckt>,
}

impl Library {
    pub fn parse_file(path: &Path) -> Result<Library> {
        unimplemented!("{}", path.display())
    }

    pub fn parse_str(text: &str, file: &Path) -> Result<Library> {
        unimplemented!("{} {}", text.len(), file.display())
    }

    pub fn get(&self, name: &str) -> Result<&Subckt> {
        unimplemented!("{name}")
    }

    /// The named subcircuit and every subcircuit it instantiates, deepest first.
    pub fn closure(&self, name: &str) -> Result<Vec<&Subckt>> {
        unimplemented!("{name}")
    }
}

impl Subckt {
    pub fn mosfets(&self) -> impl Iterator<Item = &Mosfet> {
        self.elements.iter().filter_map(|e| match e {
            Element::Mosfet(m) => Some(m),
            _ => None,
        })
    }

    /// Binds each pin name to the port of this netlist, ignoring case. A pin that is not a port fails.
    pub fn bind_pins(&self, pins: &[&str]) -> Result<BTreeMap<String, String>> {
        unimplemented!("{}", pins.len())
    }

    /// Every node of the subcircuit that is not a port, sorted.
    pub fn internal_nodes(&self) -> Vec<String> {
        unimplemented!()
    }

    /// The subcircuit as ngspice reads it with the OSDI model: M devices renamed with an N prefix,
    /// w= dropped, and with node_cap_ff from every internal node to the port named ground.
    pub fn to_ngspice(&self, node_cap: Option<(f64, &str)>) -> String {
        unimplemented!("{:?}", node_cap)
    }
}
