#[path = "common/inverter.rs"]
mod inverter;
use inverter::inverter_deck;
use otis::config::{Flavour, Polarity, Process};
use otis::kit::Kit;
use otis::netlist::Library;
use otis::solver::{self, Devices};
use otis::spice;
use otis::sweep;
use std::collections::BTreeMap;
use otis::table::DeviceTable;
use std::path::PathBuf;
use std::sync::{Mutex, OnceLock};

/// The R tables at TT and 25 degC, swept once for all tests of this file.
fn tables() -> (Kit, Devices<'static>) {
    static TABLES: OnceLock<(DeviceTable, DeviceTable)> = OnceLock::new();
    static SWEEP: Mutex<()> = Mutex::new(());
    let kit = Kit::locate("asap7", Flavour::R, Process::TT).unwrap();
    let _one_at_a_time = SWEEP.lock().unwrap();
    let (nmos, pmos) = TABLES.get_or_init(|| {
        let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("solver-ngspice");
        let vdd = kit.header.nom_voltage;
        (
            sweep::ensure_table(&kit, Polarity::N, 25.0, vdd, &build).unwrap(),
            sweep::ensure_table(&kit, Polarity::P, 25.0, vdd, &build).unwrap(),
        )
    });
    let devices = Devices {
        nmos_model: Flavour::R.model(Polarity::N),
        nmos,
        pmos_model: Flavour::R.model(Polarity::P),
        pmos,
    };
    (kit, devices)
}

// A rail node held by an on device sits a fraction of a microvolt off its rail. Interpolating the
// drain current between Vds = 0 and the first grid step in the compressed form would put it
// millivolts off, which moves the off current of every gate it drives by several percent.
#[test]
fn inverter_output_offset_matches_ngspice() {
    let (kit, devices) = tables();
    let vdd = kit.header.nom_voltage;

    let library = Library::parse_file(&kit.cdl).unwrap();
    let inverter = library.get("INVx1_ASAP7_75t_R").unwrap();
    let ports = inverter.bind_pins(&["A", "Y"]).unwrap();
    let start = BTreeMap::from([("Y".to_string(), vdd)]);
    let point = solver::solve_dc(
        inverter,
        &ports,
        &[("A".into(), 0.0)],
        &devices,
        vdd,
        &start,
        &Default::default(),
        "INVx1",
    )
    .unwrap();
    let solved = point.voltages[&ports["Y"]] - vdd;

    // DIRECT OPERATING POINT
    let deck = inverter_deck(&kit, inverter, "tests/cases/inverter_rail.sp");
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("solver-ngspice/inverter_rail");
    let run = spice::run_deck(&folder, "inverter_rail.sp", &deck).unwrap();
    let direct = *spice::measures(&run.output)
        .get("v(y)")
        .unwrap_or_else(|| panic!("ngspice printed no v(y):\n{}", run.output));

    // The offset is about -0.13 uV; an asinh line from Vds = 0 would give millivolts
    assert!(direct < 0.0 && direct > -1e-6, "ngspice offset {direct} V");
    println!("output offset from VDD: solver {solved:.4e} V, ngspice {direct:.4e} V");
    assert!(
        (solved / direct - 1.0).abs() < 0.1,
        "solver offset {solved} V against ngspice {direct} V"
    );
}

// A cell description that disagrees with the netlist's settled state is an error naming the
// cell, flavour, corner, temperature, state and node, and no value comes back.
#[test]
fn wrong_storage_level_names_the_state() {
    use otis::config::Cells;
    use otis::solver::SolveCase;
    use otis::states;

    let (kit, devices) = tables();
    let vdd = kit.header.nom_voltage;

    let text = std::fs::read_to_string("cells.toml").unwrap();
    let cells = Cells::parse(&text).unwrap();
    let library = Library::parse_file(&kit.cdl).unwrap();
    let subckt = library.get("DFFHQNx2_ASAP7_75t_R").unwrap();
    let spec = cells.get("DFFHQNx2").unwrap();
    let ports = subckt.bind_pins(&["CLK", "D", "QN"]).unwrap();
    let state = states::enumerate(spec).unwrap()[0].clone();
    let solve = |spec: &otis::config::CellSpec| {
        solver::solve(&SolveCase {
            subckt,
            ports: &ports,
            spec,
            state: &state,
            devices: &devices,
            vdd,
            context: "DFFHQNx2_ASAP7_75t_R (R, TT, 25 degC)".into(),
        })
    };
    assert!(solve(spec).is_ok());

    // The slave's feedback node is claimed to hold IQ instead of !IQ
    let mut wrong = spec.clone();
    wrong.storage.insert("net37".into(), "IQ".into());
    let error = format!("{:#}", solve(&wrong).unwrap_err());
    for part in ["DFFHQNx2_ASAP7_75t_R", "(R, TT, 25 degC)", "CLK0_D0_IQ0", "net37"] {
        assert!(error.contains(part), "'{part}' missing from: {error}");
    }
}
