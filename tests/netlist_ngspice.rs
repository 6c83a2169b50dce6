use otis::netlist::Library;
use otis::spice::{measures, run_deck};
use std::path::{Path, PathBuf};

const CELL: &str = "DFFHQNx2_ASAP7_75t_R";
const VDD: f64 = 0.7;

fn pdk_root() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set to run the ngspice tests");
    PathBuf::from(root)
}

fn fixture(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/fixtures")
        .join(name)
}

/// A short transient of DFFHQNx2 at VDD = 0.7 that writes D into the cell with one clock pulse
/// and ends in state CLK0 with that D, with the cell's subcircuits as written by to_ngspice.
fn deck(library: &Library, node_cap: Option<(f64, &str)>, d: bool) -> String {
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
    // Without gear and a tight chgtol the extracted block with D = 0 crawled at steps of
    // femtoseconds for over 15 minutes (ngspice-45), as in the reference deck.
    text.push_str(&format!(
        "vvdd vdd 0 {VDD}\nvclk clk 0 pulse(0 {VDD} 20p 5p 5p 100p 1n)\nvd d 0 {}\n\
         .option method=gear chgtol=1e-19\n.tran 1p 300p 0 1p\n\
         .meas tran vqn find v(qn) at=300p\n.meas tran idd find i(vvdd) at=300p\n\
         .control\npre_osdi {}\n.endc\n.end\n",
        if d { VDD } else { 0.0 },
        osdi.display()
    ));
    text
}

/// Runs the deck and reads QN, which must lie within a tenth of VDD of the rail that the
/// written state gives it (QN = !D), as the solver's read-back asks.
fn run(name: &str, library: &Library, node_cap: Option<(f64, &str)>) {
    for d in [false, true] {
        let label = format!("{name}, D = {}", u8::from(d));
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
            .join("netlist_ngspice")
            .join(format!("{name}_d{}", u8::from(d)));
        let run = run_deck(&folder, "cell.sp", &deck(library, node_cap, d)).unwrap();
        let values = measures(&run.output);
        for key in ["vqn", "idd"] {
            let value = values
                .get(key)
                .unwrap_or_else(|| panic!("no {key} in the output of {label}"));
            assert!(value.is_finite(), "{key} = {value} in {label}");
        }
        let vqn = values["vqn"];
        let rail = if d { 0.0 } else { VDD };
        assert!(
            (vqn - rail).abs() <= 0.1 * VDD,
            "QN at {vqn} V in {label}, the written state needs {rail} V"
        );
    }
}

#[test]
fn cdl_block_runs_in_ngspice() {
    let library = Library::parse_file(&fixture("DFFHQNx2_ASAP7_75t_R.cdl")).unwrap();
    run("cdl", &library, Some((1e-16, "VSS")));
}

#[test]
fn sp_block_runs_in_ngspice() {
    let library = Library::parse_file(&fixture("DFFHQNx2_ASAP7_75t_R.sp")).unwrap();
    run("sp", &library, None);
}
