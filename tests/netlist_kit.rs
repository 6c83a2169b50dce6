use otis::config::{Flavour, Polarity};
use otis::netlist::Library;
use std::path::PathBuf;
use std::time::Instant;

const CELLS: [&str; 6] = [
    "DFFHQNx2",
    "DFFLQNx1",
    "DHLx1",
    "ICGx1",
    "SDFHx1",
    "DFFASRHQNx1",
];

fn netlist(flavour: Flavour, extension: &str) -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set to read the kit netlists");
    PathBuf::from(root).join(format!(
        "asap7/netlist/asap7sc7p5t_28_{flavour}.{extension}"
    ))
}

fn read(flavour: Flavour, extension: &str) -> Library {
    let path = netlist(flavour, extension);
    let start = Instant::now();
    let library = Library::parse_file(&path).unwrap();
    eprintln!(
        "{}: {} subcircuits in {:.3} s",
        path.display(),
        library.subckts.len(),
        start.elapsed().as_secs_f64()
    );
    library
}

#[test]
fn schematic_netlists_hold_the_cells() {
    for flavour in [Flavour::R, Flavour::L, Flavour::SL] {
        let library = read(flavour, "cdl");
        assert_eq!(library.subckts.len(), 209, "{flavour}");
        let models = [flavour.model(Polarity::N), flavour.model(Polarity::P)];
        for cell in CELLS {
            let subckt = library.get(&format!("{cell}_ASAP7_75t_{flavour}")).unwrap();
            assert!(subckt.mosfets().count() > 0, "{cell} {flavour}");
            assert!(
                subckt.mosfets().all(|m| models.contains(&m.model)),
                "{cell} {flavour}"
            );
        }
    }
}

#[test]
fn extracted_netlists_hold_the_cells() {
    for flavour in [Flavour::R, Flavour::L, Flavour::SL] {
        let library = read(flavour, "sp");
        for cell in CELLS {
            let name = format!("{cell}_ASAP7_75t_{flavour}");
            let closure = library.closure(&name).unwrap();
            assert_eq!(closure.last().unwrap().name, name);
            assert!(closure.len() > 1, "{name} {flavour}");
        }
    }
}

#[test]
fn kit_pin_spellings_bind() {
    let schematic = read(Flavour::R, "cdl");
    let extracted = read(Flavour::R, "sp");
    for library in [&schematic, &extracted] {
        let reset = library.get("DFFASRHQNx1_ASAP7_75t_R").unwrap();
        let binding = reset
            .bind_pins(&["CLK", "D", "RESETN", "SETN", "QN"])
            .unwrap();
        assert!(binding["RESETN"].eq_ignore_ascii_case("RESETN"));
        assert!(binding["SETN"].eq_ignore_ascii_case("SETN"));

        let gate = library.get("ICGx1_ASAP7_75t_R").unwrap();
        let binding = gate.bind_pins(&["CLK", "ENA", "SE", "GCLK"]).unwrap();
        for (pin, port) in &binding {
            assert_eq!(pin, port);
        }
    }

    // The kit spells the asynchronous pins differently in the two netlists.
    let cdl = schematic.get("DFFASRHQNx1_ASAP7_75t_R").unwrap();
    let sp = extracted.get("DFFASRHQNx1_ASAP7_75t_R").unwrap();
    assert!(cdl.ports.contains(&"RESETn".to_string()));
    assert!(sp.ports.contains(&"RESETN".to_string()));
    assert_eq!(
        schematic.get("ICGx1_ASAP7_75t_R").unwrap().ports,
        ["CLK", "ENA", "GCLK", "SE", "VDD", "VSS"]
    );
    assert_eq!(
        extracted.get("ICGx1_ASAP7_75t_R").unwrap().ports,
        ["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"]
    );
}
