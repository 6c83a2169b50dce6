use otis::netlist::Library;
use otis::spice::{measures, run_deck};
use std::path::{Path, PathBuf};

const CELL: &str = "DFFHQNx2_ASAP7_75t_R";

fn pdk_root() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set to run the ngspice tests");
    PathBuf::from(root)
}

fn fixture(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/fixtures")
        .join(name)
}

/// A short transient of DFFHQNx2 held at VDD = 0.7, CLK = 0 and D = 0, with the cell's
/// subcircuits as written by to_ngspice.
fn deck(library: &Library, node_cap: Option<(f64, &str)>) -> String {
    let root = pdk_root();
    let card = root.join("asap7/models/ngspice/7nm_TT.pm");
    let osdi = root.join("asap7/models/osdi/bsimcmg.osdi");
    assert!(card.is_file(), "no model card at {}", card.display());
    assert!(osdi.is_file(), "no OSDI model at {}", osdi.display());

    let mut text = format!(
        "* {CELL} converted for ngspice\n.include {}\n",
        card.display()
    );
    for subckt in library.closure(CELL).unwrap() {
        let top = subckt.name == CELL;
        text.push_str(&subckt.to_ngspice(if top { node_cap } else { None }));
    }

    // Nets follow the port order of this netlist, through the pin binding.
    let cell = library.get(CELL).unwrap();
    let binding = cell.bind_pins(&["CLK", "D", "QN"]).unwrap();
    let nets: Vec<String> = cell
        .ports
        .iter()
        .map(|port| {
            let pin = binding.iter().find(|(_, p)| *p == port).unwrap().0;
            if pin == "VSS" {
                "0".to_string()
            } else {
                pin.to_ascii_lowercase()
            }
        })
        .collect();
    text.push_str(&format!("xdut {} {CELL}\n", nets.join(" ")));

    // Batch mode runs the .tran after the control block, so the block holds no run command,
    // which would simulate it a second time.
    text.push_str(&format!(
        "vvdd vdd 0 0.7\nvclk clk 0 0\nvd d 0 0\n.tran 1p 20p\n\
         .meas tran vqn find v(qn) at=20p\n.meas tran idd find i(vvdd) at=20p\n\
         .control\npre_osdi {}\n.endc\n.end\n",
        osdi.display()
    ));
    text
}

fn run(name: &str, deck: &str) {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("netlist_ngspice")
        .join(name);
    let run = run_deck(&folder, "cell.sp", deck).unwrap();
    let values = measures(&run.output);
    for key in ["vqn", "idd"] {
        let value = values
            .get(key)
            .unwrap_or_else(|| panic!("no {key} in the output of {name}"));
        assert!(value.is_finite(), "{key} = {value} in {name}");
    }
    let vqn = values["vqn"];
    assert!(
        (-0.05..=0.75).contains(&vqn),
        "QN at {vqn} V lies outside the rails in {name}"
    );
}

#[test]
fn cdl_block_runs_in_ngspice() {
    let library = Library::parse_file(&fixture("DFFHQNx2_ASAP7_75t_R.cdl")).unwrap();
    run("cdl", &deck(&library, Some((1e-16, "VSS"))));
}

#[test]
fn sp_block_runs_in_ngspice() {
    let library = Library::parse_file(&fixture("DFFHQNx2_ASAP7_75t_R.sp")).unwrap();
    run("sp", &deck(&library, None));
}
