#[path = "common/inverter.rs"]
mod inverter;
use inverter::inverter_deck;
use otis::config::{Flavour, Process};
use otis::kit::Kit;
use otis::kit_offset::{class_bound, run_study, Bounds};
use otis::netlist::Library;
use otis::spice;
use std::path::PathBuf;

fn cells(names: &[&str]) -> Vec<String> {
    names.iter().map(|c| c.to_string()).collect()
}

fn build(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("kit-offset").join(name)
}

// The operating point of each state against a second simulation of the same inverter, a
// transient hold from every node at 0 V; a swapped input level would read the other state,
// about 6% away at R
#[test]
fn study_agrees_with_a_transient_hold() {
    let study = run_study(&cells(&["INVx1"]), &build("study")).unwrap();
    assert_eq!(study.points.len(), 6);
    for point in &study.points {
        let ratio = point.ratio();
        println!("{} {}: {:.4e} W against {:.4e} W shipped, {ratio:.3}", point.label(), point.when, point.ngspice, point.shipped);
        assert!(ratio > 0.4 && ratio < 1.2, "{} at {ratio}", point.label());
    }

    let kit = Kit::locate("asap7", Flavour::R, Process::TT).unwrap();
    let vdd = kit.header.nom_voltage;
    let inverter = Library::parse_file(&kit.cdl).unwrap();
    let inverter = inverter.get("INVx1_ASAP7_75t_R").unwrap();
    let deck = inverter_deck(&kit, inverter, "tests/cases/inverter_hold.sp");
    let run = spice::run_deck(&build("hold"), "inverter_hold.sp", &deck).unwrap();
    let held = vdd * spice::measures(&run.output)["held"];

    let low = study
        .points
        .iter()
        .find(|p| p.flavour == Flavour::R && !p.input_high)
        .unwrap();
    assert_eq!(low.when, "(!A * Y)");
    assert!((low.ngspice / held - 1.0).abs() < 1e-3, "op {} W against hold {held} W", low.ngspice);

    let bound = class_bound(
        &study,
        Bounds {
            specification_pct: 25.0,
            cap_pct: 50.0,
            reference_pct: 5.0,
        },
    ).unwrap();
    println!("class bound {}%: {}", bound.bound_pct, bound.reason);
}

#[test]
fn unknown_study_cell_fails() {
    let error = format!("{:#}", run_study(&cells(&["NOCELLx1"]), &build("unknown")).unwrap_err());
    assert!(error.contains("has no cell NOCELLx1_ASAP7_75t_R"), "{error}");
    let error = format!("{:#}", run_study(&cells(&[]), &build("empty")).unwrap_err());
    assert!(error.contains("names no cell"), "{error}");
}
