use otis::conditions::KIT_NAME;
use otis::config::{Flavour, Polarity, Process};
use otis::kit::{Kit, ModelSwitches};
use std::time::Instant;

const FLAVOURS: [Flavour; 3] = [Flavour::R, Flavour::L, Flavour::SL];

fn locate(flavour: Flavour, process: Process) -> Kit {
    let start = Instant::now();
    let kit = Kit::locate(KIT_NAME, flavour, process).unwrap();
    eprintln!(
        "{flavour} {process}: {} and {} in {:.3} s",
        kit.card.display(),
        kit.header.file.display(),
        start.elapsed().as_secs_f64()
    );
    kit
}

#[test]
fn supply_of_each_corner_comes_from_its_shipped_header() {
    for flavour in FLAVOURS {
        for (process, volts) in [(Process::TT, 0.7), (Process::FF, 0.77), (Process::SS, 0.63)] {
            let kit = locate(flavour, process);
            assert_eq!(kit.header.nom_voltage, volts, "{flavour} {process}");
            let shipped = kit.header.file.file_name().unwrap().to_string_lossy().into_owned();
            let prefix = format!("asap7sc7p5t_SEQ_{}_{process}_nldm_", flavour.liberty_tag());
            assert!(shipped.starts_with(&prefix), "{flavour} {process}: {shipped}");
        }
    }
}

#[test]
fn every_card_reports_its_switches() {
    for flavour in FLAVOURS {
        for process in Process::ALL {
            let kit = locate(flavour, process);
            assert!(kit.card.ends_with(format!("7nm_{process}.pm")), "{}", kit.card.display());
            for polarity in [Polarity::N, Polarity::P] {
                let model = flavour.model(polarity);
                assert_eq!(
                    kit.switches[&model],
                    ModelSwitches {
                        igcmod: 1,
                        igbmod: 0,
                        gidlmod: 1
                    },
                    "{model} {process}"
                );
                let line = kit.switch_line(polarity).unwrap();
                assert!(line.starts_with(&format!("kit {model} in ")), "{line}");
                assert!(line.contains(&format!("7nm_{process}.pm: igcmod = 1")), "{line}");
            }
        }
    }
}
