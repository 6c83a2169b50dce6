use otis::kit::Kit;
use otis::netlist::Subckt;
use otis::spice;
use std::collections::BTreeMap;

/// A test deck of the kit's inverter at 25 degC, VDD at 0 V and VSS at -VDD, from a template with
/// the fields CARD, OSDI, TEMPERATURE, NETLIST, VSS and INSTANCE.
pub fn inverter_deck(kit: &Kit, inverter: &Subckt, template: &str) -> String {
    let nodes: BTreeMap<&str, &str> = [("A", "a"), ("VDD", "vdd"), ("VSS", "vss"), ("Y", "y")].into();
    let instance = format!(
        "x1 {} {}",
        inverter.ports.iter().map(|p| nodes[p.as_str()]).collect::<Vec<_>>().join(" "),
        inverter.name
    );
    let template = std::fs::read_to_string(template).unwrap();
    let values = BTreeMap::from([
        ("CARD", kit.card.display().to_string()),
        ("OSDI", kit.osdi.display().to_string()),
        ("TEMPERATURE", "25".to_string()),
        ("NETLIST", inverter.to_ngspice(None)),
        ("VSS", format!("{}", -kit.header.nom_voltage)),
        ("INSTANCE", instance),
    ]);
    spice::fill_template(&template, &values).unwrap()
}
