use crate::conditions::{format_number, KIT_NAME};
use crate::config::{Flavour, Process};
use crate::deck::{check_level, instance, measure, pin_node, port_nodes};
use crate::expr::Expr;
use crate::kit::{self, Kit};
use crate::liberty::{read_shipped, ShippedState};
use crate::netlist::Library;
use crate::progress::Bar;
use crate::spice::{fill_template, measures, run_deck};
use anyhow::{anyhow, bail, ensure, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

const DECK: &str = include_str!("../decks/inverter_leakage.sp");

/// The kit ships its TT libraries at this temperature alone, degC.
pub const SHIPPED_TT_TEMPERATURE: f64 = 25.0;

// the study's cells are inverters of the kit's INVBUF family
const FAMILY: &str = "INVBUF";
const INPUT: &str = "A";
const OUTPUT: &str = "Y";
const FLAVOURS: [Flavour; 3] = [Flavour::R, Flavour::L, Flavour::SL];

// STUDY

/// One state of a kit inverter, run in ngspice on the kit's model and netlist.
#[derive(Clone, Debug, PartialEq)]
pub struct OffsetPoint {
    pub flavour: Flavour,
    pub cell: String,         // full name, as INVx1_ASAP7_75t_R
    pub input_high: bool,
    pub when: String,         // the shipped group's, as "(A * !Y)"
    pub ngspice: f64,         // W, from all sources
    pub ngspice_supply: f64,  // W, from VDD alone
    pub shipped: f64,         // W
}

impl OffsetPoint {
    pub fn ratio(&self) -> f64 {
        self.ngspice / self.shipped
    }

    pub fn label(&self) -> String {
        format!("{} {}={}", self.cell, INPUT, u8::from(self.input_high))
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct OffsetStudy {
    pub process: Process,
    pub temperature: f64,
    pub vdd: f64,
    pub points: Vec<OffsetPoint>,
}

/// Both input levels of each study cell in the three flavours at TT and the kit's temperature,
/// direct ngspice on the kit's .cdl and model, each run in its own folder under build/offset/.
pub fn run_study(cells: &[String], build: &Path) -> Result<OffsetStudy> {
    ensure!(!cells.is_empty(), "the kit offset study names no cell");
    let process = Process::TT;
    let temperature = SHIPPED_TT_TEMPERATURE;

    // KIT FILES AND SHIPPED VALUES
    let mut planned = Vec::new();
    let mut vdd = None;
    for flavour in FLAVOURS {
        let kit = Kit::locate(KIT_NAME, flavour, process)?;
        let supply = kit.header.nom_voltage;
        if vdd.is_some_and(|v: f64| v != supply) {
            bail!("the {flavour} SEQ library of the kit gives nom_voltage {supply} V, unlike the other flavours");
        }
        vdd = Some(supply);
        let path = kit::shipped_liberty(FAMILY, flavour, process)?;
        let shipped = read_shipped(&path)?;
        if shipped.nom_voltage != supply || shipped.nom_temperature != temperature {
            bail!(
                "{} is characterised at {} V and {} degC, but the study runs at {supply} V and {temperature} degC",
                path.display(),
                shipped.nom_voltage,
                shipped.nom_temperature
            );
        }
        let schematic = Library::parse_file(&kit.cdl)?;
        for cell in cells {
            let full_name = format!("{cell}_ASAP7_75t_{}", flavour.name());
            let states = shipped.cell(&full_name)?;
            let subckt = schematic.get(&full_name)?;
            let ports = subckt.bind_pins(&[INPUT, OUTPUT])?;
            let nodes = port_nodes(&subckt.ports, &ports)?;
            for input_high in [false, true] {
                let state = shipped_state(states, input_high).with_context(|| format!("{full_name} in {}", path.display()))?;
                planned.push(Planned {
                    flavour,
                    cell: full_name.clone(),
                    input_high,
                    shipped: state.clone(),
                    deck: deck(&kit, &full_name, &subckt.to_ngspice(None), &nodes, input_high, supply, temperature)?,
                });
            }
        }
    }
    let vdd = vdd.expect("three flavours");

    // RUNS
    let bar = Bar::new("kit offset", planned.len());
    let points = planned
        .par_iter()
        .map(|plan| {
            let name = format!("{}_{}{}", plan.cell, INPUT, u8::from(plan.input_high));
            bar.start(&name);
            let folder = build.join("offset").join(&name);
            let run = run_deck(&folder, "inverter.sp", &plan.deck).with_context(|| format!("kit offset run {name}"))?;
            let point = read_run(&run.output, plan, vdd).with_context(|| format!("kit offset run {name} in {}", folder.display()))?;
            bar.finish(format_args!("{name} at {:.3} of the shipped value", point.ratio()));
            Ok(point)
        })
        .collect::<Result<Vec<OffsetPoint>>>()?;
    Ok(OffsetStudy {
        process,
        temperature,
        vdd,
        points,
    })
}

struct Planned {
    flavour: Flavour,
    cell: String,
    input_high: bool,
    shipped: ShippedState,
    deck: String,
}

/// The one shipped state whose `when` holds with the input at the level and the output at the
/// other.
fn shipped_state(states: &[ShippedState], input_high: bool) -> Result<&ShippedState> {
    let values = BTreeMap::from([(INPUT.to_string(), input_high), (OUTPUT.to_string(), !input_high)]);
    let mut found = Vec::new();
    for state in states {
        let expression = Expr::parse(&state.when).with_context(|| format!("when \"{}\" on line {}", state.when, state.line))?;
        if expression.eval(&values).with_context(|| format!("when \"{}\" on line {}", state.when, state.line))? {
            found.push(state);
        }
    }
    let level = u8::from(input_high);
    match found.as_slice() {
        [state] => Ok(state),
        [] => bail!("no shipped leakage state has {INPUT} = {level} and {OUTPUT} = {}", 1 - level),
        _ => bail!(
            "{} shipped leakage states have {INPUT} = {level} and {OUTPUT} = {} (lines {})",
            found.len(),
            1 - level,
            found.iter().map(|s| s.line.to_string()).collect::<Vec<_>>().join(", ")
        ),
    }
}

fn deck(
    kit: &Kit,
    cell: &str,
    netlist: &str,
    nodes: &[String],
    input_high: bool,
    vdd: f64,
    temperature: f64,
) -> Result<String> {
    let values = BTreeMap::from([
        ("TITLE", format!("{cell} {INPUT}={}", u8::from(input_high))),
        ("CARD", kit.card.display().to_string()),
        ("OSDI", kit.osdi.display().to_string()),
        ("TEMPERATURE", format_number(temperature)),
        ("NETLIST", netlist.trim_end().to_string()),
        ("VSS", format_number(-vdd)),
        ("INPUT_NODE", pin_node(INPUT)),
        ("INPUT_LEVEL", if input_high { "0".to_string() } else { format_number(-vdd) }),
        ("OUTPUT_NODE", pin_node(OUTPUT)),
        ("INSTANCE", instance(nodes, cell)),
    ]);
    fill_template(DECK, &values)
}

// The output must sit at the other rail, or the run is no leakage state
fn read_run(output: &str, plan: &Planned, vdd: f64) -> Result<OffsetPoint> {
    let values = measures(output);
    let supply = measure(&values, "supply")?;
    let input = measure(&values, "input")?;
    let level = measure(&values, "output")?;
    check_level(OUTPUT, !plan.input_high, level, vdd)?;
    let ngspice_supply = vdd * supply;
    let ngspice = ngspice_supply + if plan.input_high { vdd * input } else { 0.0 };
    ensure!(
        ngspice > 0.0 && plan.shipped.power > 0.0,
        "leakage {ngspice:e} W in ngspice and {:e} W shipped must both be positive",
        plan.shipped.power
    );
    Ok(OffsetPoint {
        flavour: plan.flavour,
        cell: plan.cell.clone(),
        input_high: plan.input_high,
        when: plan.shipped.when.clone(),
        ngspice,
        ngspice_supply,
        shipped: plan.shipped.power,
    })
}

// CLASS BOUND

/// The bound of the kit median for the class "leakage against the kit's tables".
#[derive(Clone, Debug, PartialEq)]
pub struct ClassBound {
    pub bound_pct: f64,
    /// How far from the kit's tables a library that lies within the reference bound of ngspice
    /// can sit, at the study's worst point.
    pub needed_pct: f64,
    pub widened: bool, // past the specification's own bound
    pub reason: String,
}

/// The bounds of a kit median, in percent: the specification's own, the most that a measured
/// reason may widen it to, and how far a written value may lie from ngspice.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bounds {
    pub specification_pct: f64,
    pub cap_pct: f64,
    pub reference_pct: f64,
}

/// The specification's bound where the study needs no more, else the class bound at its cap. A
/// library may lie `reference_pct` from ngspice on either side, so at a ratio r of ngspice to
/// the kit it can sit up to |r (1 +- reference) - 1| from the kit's value.
pub fn class_bound(study: &OffsetStudy, bounds: Bounds) -> Result<ClassBound> {
    let specification = bounds.specification_pct;
    let cap = bounds.cap_pct;
    let reference_pct = bounds.reference_pct;
    ensure!(
        specification > 0.0 && cap >= specification && cap <= 2.0 * specification,
        "the class bound {cap}% must lie between the specification's {specification}% and twice it"
    );
    ensure!(reference_pct > 0.0 && reference_pct < 100.0, "the reference bound {reference_pct}% is not a share");
    let share = reference_pct / 100.0;
    let mut worst: Option<(&OffsetPoint, f64)> = None;
    for point in &study.points {
        let ratio = point.ratio();
        ensure!(ratio.is_finite() && ratio > 0.0, "{}: ratio {ratio} to the shipped value", point.label());
        let needed = 100.0 * ((ratio * (1.0 - share) - 1.0).abs()).max((ratio * (1.0 + share) - 1.0).abs());
        if worst.is_none_or(|(_, most)| needed > most) {
            worst = Some((point, needed));
        }
    }
    let (point, needed) = worst.ok_or_else(|| anyhow!("the kit offset study holds no point"))?;

    let measured = format!(
        "ngspice on the kit's own model reads {:.3} of the shipped value at {} (when {}, TT {} degC), and a library may lie {}% from ngspice, so a library true to ngspice can sit {:.1}% from the kit's tables",
        point.ratio(),
        point.label(),
        point.when,
        format_number(study.temperature),
        format_number(reference_pct),
        needed
    );
    if needed <= specification {
        return Ok(ClassBound {
            bound_pct: specification,
            needed_pct: needed,
            widened: false,
            reason: format!("{measured}, within the specification's {}%", format_number(specification)),
        });
    }
    let mut reason = format!(
        "{measured}, past the specification's {}%; the class bound for leakage against the kit's tables is {}%, the most the specification allows",
        format_number(specification),
        format_number(cap)
    );
    if needed > cap {
        write!(reason, ", which does not cover the study, so a cell that misses it is left out and listed")?;
    }
    Ok(ClassBound {
        bound_pct: cap,
        needed_pct: needed,
        widened: true,
        reason,
    })
}

// REPORT

/// reports/kit_offset.md, after the first line that the caller gives.
pub fn report(study: &OffsetStudy, bound: &ClassBound, first_line: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "{first_line}")?;
    writeln!(text)?;
    writeln!(text, "# Kit offset study")?;
    writeln!(text)?;
    writeln!(
        text,
        "The kit's shipped leakage came from another simulator on the same model cards. We run the kit's own inverters in ngspice, with the kit's .cdl netlist, model card and BSIM-CMG model and no OTIS code, at TT, {} V and {} degC, and compare the leakage with the shipped value of the same `when`. Each state is one `op` run (decks/inverter_leakage.sp) with the input at a rail and the output read back at the other. Leakage is the power from all sources, as in the written libraries; the column from VDD alone leaves out the input's gate current.",
        format_number(study.vdd),
        format_number(study.temperature)
    )?;
    writeln!(text)?;
    writeln!(text, "| Cell | Shipped `when` | ngspice (pW) | from VDD alone (pW) | shipped (pW) | ngspice / shipped |")?;
    writeln!(text, "| --- | --- | --- | --- | --- | --- |")?;
    for point in &study.points {
        writeln!(
            text,
            "| {} | {} | {:.3} | {:.3} | {:.3} | {:.3} |",
            point.cell,
            point.when,
            point.ngspice * 1e12,
            point.ngspice_supply * 1e12,
            point.shipped * 1e12,
            point.ratio()
        )?;
    }
    writeln!(text)?;
    writeln!(text, "## Class bound")?;
    writeln!(text)?;
    writeln!(
        text,
        "The kit median bound for the class \"leakage against the kit's tables\" is {}%, because {}.",
        format_number(bound.bound_pct),
        bound.reason
    )?;
    writeln!(text)?;
    writeln!(
        text,
        "The specification's 25% stays the goal, and every kit comparison prints its median beside it."
    )?;
    Ok(text)
}

#[cfg(test)]
pub mod tests {
    use super::*;

    pub const BOUNDS: Bounds = Bounds {
        specification_pct: 25.0,
        cap_pct: 50.0,
        reference_pct: 5.0,
    };

    pub fn point(flavour: Flavour, input_high: bool, ngspice: f64, shipped: f64) -> OffsetPoint {
        OffsetPoint {
            flavour,
            cell: format!("INVx1_ASAP7_75t_{}", flavour.name()),
            input_high,
            when: if input_high { "(A * !Y)".into() } else { "(!A * Y)".into() },
            ngspice,
            ngspice_supply: ngspice,
            shipped,
        }
    }

    pub fn study(points: Vec<OffsetPoint>) -> OffsetStudy {
        OffsetStudy {
            process: Process::TT,
            temperature: 25.0,
            vdd: 0.7,
            points,
        }
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn bound_by_hand() {
        // 0.56 of the kit and 5% below it: 1 - 0.56 x 0.95 = 46.8%
        let bound = class_bound(&study(vec![point(Flavour::L, false, 56.0, 100.0)]), BOUNDS).unwrap();
        assert!((bound.needed_pct - 46.8).abs() < 1e-9, "{}", bound.needed_pct);
        assert_eq!((bound.bound_pct, bound.widened), (50.0, true));
        assert!(bound.reason.contains("0.560 of the shipped value at INVx1_ASAP7_75t_L A=0"), "{}", bound.reason);
        assert!(!bound.reason.contains("left out"), "{}", bound.reason);

        // Above the kit the upper side counts: 1.2 x 1.05 - 1 = 26%
        let bound = class_bound(&study(vec![point(Flavour::R, true, 120.0, 100.0)]), BOUNDS).unwrap();
        assert!((bound.needed_pct - 26.0).abs() < 1e-9, "{}", bound.needed_pct);
    }

    #[test]
    fn specification_bound_just_inside_and_past() {
        // 1 - r x 0.95 = 25% at r = 0.75 / 0.95
        let edge = 75.0 / 0.95;
        let inside = class_bound(&study(vec![point(Flavour::R, false, edge + 1e-6, 100.0)]), BOUNDS).unwrap();
        assert_eq!((inside.bound_pct, inside.widened), (25.0, false));
        assert!(inside.reason.contains("within the specification's 25%"), "{}", inside.reason);
        let past = class_bound(&study(vec![point(Flavour::R, false, edge - 1e-6, 100.0)]), BOUNDS).unwrap();
        assert_eq!((past.bound_pct, past.widened), (50.0, true));
    }

    #[test]
    fn study_past_the_cap_is_said() {
        // 1 - 0.52 x 0.95 = 50.6%, over the class bound
        let bound = class_bound(&study(vec![point(Flavour::SL, false, 52.0, 100.0)]), BOUNDS).unwrap();
        assert_eq!(bound.bound_pct, 50.0);
        assert!(bound.needed_pct > 50.0);
        assert!(bound.reason.contains("left out and listed"), "{}", bound.reason);
    }

    #[test]
    fn worst_point_in_either_order() {
        let far = point(Flavour::L, false, 56.0, 100.0);
        let near = point(Flavour::R, true, 77.0, 100.0);
        for points in [vec![far.clone(), near.clone()], vec![near, far]] {
            let bound = class_bound(&study(points), BOUNDS).unwrap();
            assert!((bound.needed_pct - 46.8).abs() < 1e-9);
            assert!(bound.reason.contains("INVx1_ASAP7_75t_L"), "{}", bound.reason);
        }
    }

    #[test]
    fn bad_studies_and_limits_fail() {
        assert!(message(class_bound(&study(Vec::new()), BOUNDS)).contains("holds no point"));
        let zero = study(vec![point(Flavour::R, false, 0.0, 100.0)]);
        assert!(message(class_bound(&zero, BOUNDS)).contains("ratio 0"));
        let wide = Bounds { cap_pct: 50.1, ..BOUNDS };
        let one = study(vec![point(Flavour::R, false, 70.0, 100.0)]);
        assert!(message(class_bound(&one, wide)).contains("twice it"));
        assert!(message(class_bound(&one, Bounds { reference_pct: 0.0, ..BOUNDS })).contains("not a share"));
    }

    #[test]
    fn shipped_state_by_levels() {
        let state = |when: &str, line| ShippedState {
            when: when.into(),
            power: 1e-11,
            line,
        };
        let states = [state("(A * !Y)", 10), state("(!A * Y)", 20)];
        assert_eq!(shipped_state(&states, true).unwrap().line, 10);
        assert_eq!(shipped_state(&states, false).unwrap().line, 20);

        let text = message(shipped_state(&states[..1], false));
        assert!(text.contains("no shipped leakage state has A = 0 and Y = 1"), "{text}");
        let twice = [state("(A * !Y)", 10), state("A", 30)];
        assert!(message(shipped_state(&twice, true)).contains("lines 10, 30"));
        let garbled = [state("(A * * !Y)", 40)];
        assert!(message(shipped_state(&garbled, true)).contains("line 40"));
    }

    #[test]
    fn report_names_its_figures() {
        let points = vec![point(Flavour::L, false, 56e-12, 100e-12), point(Flavour::L, true, 79e-12, 100e-12)];
        let study = study(points);
        let bound = class_bound(&study, BOUNDS).unwrap();
        let text = report(&study, &bound, "Generated by `otis report`.").unwrap();
        assert!(text.starts_with("Generated by `otis report`.\n"));
        assert!(text.contains("| INVx1_ASAP7_75t_L | (!A * Y) | 56.000 | 56.000 | 100.000 | 0.560 |"), "{text}");
        assert!(text.contains("is 50%, because ngspice on the kit's own model reads 0.560"), "{text}");
    }
}
