use otis::config::{Cells, Flavour, Process};
use otis::flow;
use otis::kit::Kit;
use otis::netlist::Library;
use otis::reference::{self, ReferenceCase};
use otis::states;
use std::path::PathBuf;

// One DFFHQNx2 state through the product's own path: kit, .cdl, write sequence, deck and cache.
#[test]
fn dffhqnx2_state_on_ngspice() {
    let kit = Kit::locate("asap7", Flavour::R, Process::TT).unwrap();
    let vdd = kit.header.nom_voltage;
    let cells = Cells::load(std::path::Path::new("cells.toml")).unwrap();
    let spec = cells.get("DFFHQNx2").unwrap();
    let library = Library::parse_file(&kit.cdl).unwrap();
    let subckt = library.get("DFFHQNx2_ASAP7_75t_R").unwrap();
    let ports = flow::bind(spec, subckt).unwrap();
    let state = states::enumerate(spec)
        .unwrap()
        .into_iter()
        .find(|s| s.label() == "CLK1_D1_IQ1")
        .unwrap();
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("reference-ngspice");
    let _ = std::fs::remove_dir_all(&build);
    let case = ReferenceCase {
        kit: &kit,
        subckt,
        ports: &ports,
        spec,
        state: &state,
        temperature: 25.0,
        vdd,
    };

    let result = reference::run_reference(&case, &build).unwrap();
    let pa = 1e-12;
    assert!(
        result.supply_current > 30.0 * pa && result.supply_current < 1000.0 * pa,
        "{result:?}"
    );
    let inputs: f64 = result.input_currents.values().sum();
    assert!((result.power - vdd * (result.supply_current + inputs)).abs() < 1e-6 * result.power);

    // A second call reads the cache and gives the same result
    let again = reference::run_reference(&case, &build).unwrap();
    assert_eq!(again, result);
}
