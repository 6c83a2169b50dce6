use crate::config::{CellSpec, Flavour};
use crate::expr::Expr;
use crate::files::write_atomically;
use crate::histogram::{self, Marker, Panel};
use crate::kit_offset::ClassBound;
use crate::liberty::{read_shipped, ShippedLibrary, ShippedState};
use crate::states::{self, State};
use anyhow::{anyhow, bail, ensure, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;

// COMPARISON

/// Where the compared values come from.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Source {
    Written, // the written library
    LeftOut, // the solver, for a cell that the run left out of its libraries
}

#[derive(Clone, Debug, PartialEq)]
pub struct StateComparison {
    pub state: State,
    pub when: String, // the shipped group's
    pub line: usize,  // of the shipped group
    pub written: f64, // W
    pub shipped: f64, // W
}

impl StateComparison {
    pub fn error(&self) -> f64 {
        (self.written - self.shipped) / self.shipped
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellComparison {
    pub cell: String,
    pub flavour: Flavour,
    pub source: Source,
    pub states: Vec<StateComparison>, // in enumeration order, never empty
}

impl CellComparison {
    /// Median of the absolute errors, the mean of the middle two for an even count.
    pub fn median(&self) -> f64 {
        let mut errors: Vec<f64> = self.states.iter().map(|s| s.error().abs()).collect();
        errors.sort_by(f64::total_cmp);
        let middle = errors.len() / 2;
        if errors.len().is_multiple_of(2) {
            0.5 * (errors[middle - 1] + errors[middle])
        } else {
            errors[middle]
        }
    }

    /// The state of the largest absolute error, the first in enumeration order on a tie.
    pub fn worst(&self) -> &StateComparison {
        let mut worst = &self.states[0];
        for state in &self.states[1..] {
            if state.error().abs() > worst.error().abs() {
                worst = state;
            }
        }
        worst
    }

    /// Whether the median lies past a bound in percent; a median on the bound meets it.
    pub fn misses(&self, bound_pct: f64) -> bool {
        100.0 * self.median() > bound_pct
    }

    // least and greatest written over shipped
    fn ratio_range(&self) -> (f64, f64) {
        let ratios = self.states.iter().map(|s| s.written / s.shipped);
        let least = ratios.clone().fold(f64::INFINITY, f64::min);
        (least, ratios.fold(f64::NEG_INFINITY, f64::max))
    }
}

/// The values of one cell to compare, W. A forced state may come once for each of its groups,
/// and a state of two solver results twice; either counts once, at the mean.
pub struct WrittenCell<'a> {
    pub spec: &'a CellSpec,
    pub source: Source,
    pub values: Vec<(State, f64)>,
}

/// Cells compared, and every comparison that could not be made, each a failure.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct KitComparison {
    pub cells: Vec<CellComparison>,
    pub problems: Vec<String>,
}

impl KitComparison {
    pub fn extend(&mut self, other: KitComparison) {
        self.cells.extend(other.cells);
        self.problems.extend(other.problems);
    }
}

/// One flavour's cells against the shipped library at the path, which must be characterised at
/// the run's supply (V) and temperature (degC). A missing or unreadable library, or one of other
/// conditions, is a problem of every cell.
pub fn compare_flavour(flavour: Flavour, cells: &[WrittenCell], shipped: &Path, vdd: f64, temperature: f64) -> KitComparison {
    let mut comparison = KitComparison::default();
    let conditions = |library: ShippedLibrary| {
        if library.nom_voltage != vdd || library.nom_temperature != temperature {
            bail!(
                "{} is characterised at {} V and {} degC, and the compared values at {vdd} V and {temperature} degC",
                library.file.display(),
                library.nom_voltage,
                library.nom_temperature
            );
        }
        Ok(library)
    };
    let library = match read_shipped(shipped).and_then(conditions) {
        Ok(library) => library,
        Err(error) => {
            let names: Vec<String> = cells.iter().map(|c| c.spec.full_name(flavour)).collect();
            comparison.problems.push(format!(
                "{} not compared: shipped library: {error:#}",
                if names.is_empty() { format!("flavour {flavour}") } else { names.join(", ") }
            ));
            return comparison;
        }
    };
    for cell in cells {
        match compare_cell(cell, flavour, &library) {
            Ok(compared) => comparison.cells.push(compared),
            Err(error) => comparison.problems.push(format!("{error:#}")),
        }
    }
    comparison
}

/// Each shipped `when` must match exactly one written state, by its pins and the levels of its
/// outputs, and each written state exactly one shipped `when`.
pub fn compare_cell(cell: &WrittenCell, flavour: Flavour, shipped: &ShippedLibrary) -> Result<CellComparison> {
    let spec = cell.spec;
    let name = spec.full_name(flavour);
    let groups = shipped.cell(&name)?;
    let file = shipped.file.display();
    ensure!(!groups.is_empty(), "{name} in {file} has no leakage_power with a when");

    // WRITTEN STATES, EACH ONCE
    let order = states::enumerate(spec)?;
    let mut sums: BTreeMap<&State, (f64, usize)> = BTreeMap::new();
    for (state, power) in &cell.values {
        ensure!(
            order.contains(state),
            "{name}: written state {} is not a state of the cell",
            state.label()
        );
        ensure!(power.is_finite(), "{name}: written state {} is {power} W", state.label());
        let sum = sums.entry(state).or_default();
        sum.0 += power;
        sum.1 += 1;
    }
    let outputs: Vec<&str> = spec.outputs().map(|pin| pin.name.as_str()).collect();
    let mut written = Vec::new();
    for state in order.iter().filter(|state| sums.contains_key(state)) {
        let levels = states::expected_levels(spec, state)?;
        let mut values: BTreeMap<&str, bool> = state.inputs.iter().map(|(pin, value)| (pin.as_str(), *value)).collect();
        for output in &outputs {
            values.insert(output, levels[*output]);
        }
        let (sum, count) = sums[state];
        written.push((state, values, sum / count as f64));
    }

    // MATCHING
    let mut problems = Vec::new();
    let mut matched: BTreeMap<&State, Vec<&ShippedState>> = BTreeMap::new();
    for group in groups {
        let place = format!("shipped when \"{}\" on line {}", group.when, group.line);
        let literals = match literals(spec, &group.when) {
            Ok(literals) => literals,
            Err(error) => {
                problems.push(format!("{place} {error}"));
                continue;
            }
        };
        if !(group.power.is_finite() && group.power > 0.0) {
            problems.push(format!("{place} gives {:.4e} W, not a positive power", group.power));
            continue;
        }
        let found: Vec<&State> = written
            .iter()
            .filter(|(_, values, _)| literals.iter().all(|(name, level)| values[name.as_str()] == *level))
            .map(|(state, _, _)| *state)
            .collect();
        match found.as_slice() {
            [state] => matched.entry(state).or_default().push(group),
            [] => problems.push(format!("{place} matches no written state")),
            _ => problems.push(format!(
                "{place} matches {} written states ({})",
                found.len(),
                labels(found.iter().copied())
            )),
        }
    }
    let unmatched: Vec<&State> = written.iter().map(|(state, _, _)| *state).filter(|s| !matched.contains_key(s)).collect();
    if !unmatched.is_empty() {
        problems.push(format!(
            "written states {} match no shipped when and were not compared",
            labels(unmatched.iter().copied())
        ));
    }
    for (state, found) in &matched {
        if found.len() > 1 {
            let places: Vec<String> = found.iter().map(|g| format!("\"{}\" on line {}", g.when, g.line)).collect();
            problems.push(format!("shipped whens {} all match written state {}", places.join(", "), state.label()));
        }
    }
    if !problems.is_empty() {
        bail!("{name} against {file}: {}", problems.join("; "));
    }

    let states = written
        .iter()
        .map(|(state, _, power)| {
            let group = matched[state][0];
            StateComparison {
                state: (*state).clone(),
                when: group.when.clone(),
                line: group.line,
                written: *power,
                shipped: group.power,
            }
        })
        .collect();
    Ok(CellComparison {
        cell: name,
        flavour,
        source: cell.source,
        states,
    })
}

/// The levels that a shipped `when` names, which must be a product of input and output pins,
/// each at most once.
fn literals(spec: &CellSpec, when: &str) -> Result<Vec<(String, bool)>> {
    let expression = Expr::parse(when).map_err(|error| anyhow!("cannot be read: {error}"))?;
    let mut found = Vec::new();
    gather(&expression, &mut found).map_err(|error| anyhow!("is not a product of pin levels: {error}"))?;
    let pins: BTreeSet<&str> = spec.inputs().chain(spec.outputs()).map(|pin| pin.name.as_str()).collect();
    let mut seen = BTreeSet::new();
    for (name, _) in &found {
        if !pins.contains(name.as_str()) {
            bail!("names {name}, which is not an input or output pin of {}", spec.name);
        }
        if !seen.insert(name.as_str()) {
            bail!("names {name} twice");
        }
    }
    Ok(found)
}

fn gather(expression: &Expr, found: &mut Vec<(String, bool)>) -> Result<()> {
    match expression {
        Expr::And(left, right) => {
            gather(left, found)?;
            gather(right, found)
        }
        Expr::Variable(name) => {
            found.push((name.clone(), true));
            Ok(())
        }
        Expr::Not(inner) => match inner.as_ref() {
            Expr::Variable(name) => {
                found.push((name.clone(), false));
                Ok(())
            }
            _ => bail!("a negation of more than one pin"),
        },
        Expr::Or(..) => bail!("an OR"),
        Expr::Xor(..) => bail!("an XOR"),
        Expr::Constant(_) => bail!("a constant"),
    }
}

fn labels<'a>(states: impl Iterator<Item = &'a State>) -> String {
    states.map(State::label).collect::<Vec<_>>().join(", ")
}

// REPORT

pub const PICTURE: &str = "build/report/kit_errors.png";
const BIN_PCT: f64 = 1.0;

fn percent(value: f64) -> String {
    format!("{:.1}%", 100.0 * value)
}

fn short_name(cell: &str) -> &str {
    cell.split("_ASAP7_").next().unwrap_or(cell)
}

/// reports/kit_comparison.md, after the first line that the caller gives. A comparison with a
/// problem, or with no cell, gives no report.
pub fn report_text(comparison: &KitComparison, specification_pct: f64, bound: &ClassBound, first_line: &str) -> Result<String> {
    if !comparison.problems.is_empty() {
        bail!("the kit comparison could not be made: {}", comparison.problems.join("; "));
    }
    ensure!(!comparison.cells.is_empty(), "the kit comparison holds no cell");
    let specification = crate::conditions::format_number(specification_pct);
    let in_force = crate::conditions::format_number(bound.bound_pct);

    let mut text = String::new();
    writeln!(text, "{first_line}\n")?;
    writeln!(text, "# Kit comparison\n")?;
    writeln!(
        text,
        "Every state of the written libraries at TT and 25 degC, the corner the kit ships, is compared with the kit's shipped SEQ value of the same state. A shipped `when` names the input pins and the outputs, and a written state matches it when its pins are equal and its outputs, read from IQ by the cell's functions, take the named levels (QN = 1 means IQ = 0). Exactly one written state must match each shipped `when`, and every written state must be matched. The shipped value is the sum of the kit's VDD and VSS groups of that `when`, and a forced state counts once however many groups name it. A cell that the run left out of its libraries is compared on the solver's values, which no library holds.\n"
    )?;
    writeln!(
        text,
        "The error of a state is (written - shipped) / shipped. The median of a cell and flavour is taken over the absolute errors of its states, and the worst state has the largest absolute error. The specification bounds the median at {specification}% on plain netlists, and that stays the goal. The bound in force is {in_force}%, because {}.\n",
        bound.reason
    )?;
    writeln!(
        text,
        "| Cell | Flavour | States | Written / shipped | Median | Worst state | Its error | Within {specification}% | Within {in_force}% | In the libraries |"
    )?;
    writeln!(text, "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")?;
    let yes_no = |met: bool| if met { "yes" } else { "no" };
    for cell in &comparison.cells {
        let worst = cell.worst();
        let (least, greatest) = cell.ratio_range();
        writeln!(
            text,
            "| {} | {} | {} | {least:.3} to {greatest:.3} | {} | {} | {:+.1}% | {} | {} | {} |",
            short_name(&cell.cell),
            cell.flavour,
            cell.states.len(),
            percent(cell.median()),
            worst.state.label(),
            100.0 * worst.error(),
            yes_no(!cell.misses(specification_pct)),
            yes_no(!cell.misses(bound.bound_pct)),
            match cell.source {
                Source::Written => "yes",
                Source::LeftOut => "left out",
            }
        )?;
    }
    writeln!(
        text,
        "\nThe error histogram of every state, one panel per flavour with the lines at {specification}% and {in_force}% on either side, is drawn to {PICTURE} and is not committed."
    )?;
    Ok(text)
}

/// The histogram panels, one per flavour in the order of the comparison, in percent.
pub fn panels(comparison: &KitComparison) -> Vec<Panel> {
    let mut panels: Vec<(Flavour, usize, Vec<f64>)> = Vec::new();
    for cell in &comparison.cells {
        let errors = cell.states.iter().map(|s| 100.0 * s.error());
        match panels.iter_mut().find(|(flavour, _, _)| *flavour == cell.flavour) {
            Some((_, cells, values)) => {
                *cells += 1;
                values.extend(errors);
            }
            None => panels.push((cell.flavour, 1, errors.collect())),
        }
    }
    panels
        .into_iter()
        .map(|(flavour, cells, values)| Panel {
            title: format!("{flavour}: {} states of {cells} cells at TT 25 degC", values.len()),
            values,
        })
        .collect()
}

/// Writes the report text and the error histogram.
pub fn write_report(
    comparison: &KitComparison,
    specification_pct: f64,
    bound: &ClassBound,
    first_line: &str,
    report: &Path,
    picture: &Path,
) -> Result<()> {
    let text = report_text(comparison, specification_pct, bound, first_line)?;
    let markers = [
        Marker::both_signs(specification_pct, "specification", false),
        Marker::both_signs(bound.bound_pct, "bound in force", true),
    ]
    .concat();
    histogram::draw(
        picture,
        &panels(comparison),
        "error of the written value against the shipped value (%)",
        BIN_PCT,
        &markers,
    )?;
    write_atomically(report, text)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::check::written::tests::{run, written_text, TT_25};
    use crate::check::written::decode_library;
    use crate::checksum::testing::scratch;
    use crate::liberty;
    use crate::states::tests::{described, dff, state};

    // DFFHQNx2 R in the kit's form, pW at VDD and at VSS
    pub(crate) const DFF_SHIPPED: [(&str, f64, f64); 8] = [
        ("(CLK * D * !QN)", 241.224, 0.0),
        ("(CLK * D * QN)", 286.148, 0.0),
        ("(CLK * !D * !QN)", 273.464, 0.0),
        ("(CLK * !D * QN)", 258.634, 1.5),
        ("(!CLK * D * !QN)", 279.666, 0.0),
        ("(!CLK * D * QN)", 313.859, 0.0),
        ("(!CLK * !D * !QN)", 309.141, 0.0),
        ("(!CLK * !D * QN)", 285.037, 0.0),
    ];

    /// A shipped library of one cell, each `when` once at VDD and once at VSS.
    pub(crate) fn shipped_text(cell: &str, groups: &[(&str, f64, f64)]) -> String {
        let mut text = String::from("library (kit) {\n  leakage_power_unit : \"1pW\";\n  nom_voltage : 0.7;\n  nom_temperature : 25;\n");
        writeln!(text, "  cell ({cell}) {{\n    leakage_power () {{\n      value : 250;\n    }}").unwrap();
        for (when, vdd, vss) in groups {
            for (value, pin) in [(vdd, "VDD"), (vss, "VSS")] {
                writeln!(
                    text,
                    "    leakage_power () {{\n      value : {value};\n      when : \"{when}\";\n      related_pg_pin : {pin};\n    }}"
                )
                .unwrap();
            }
        }
        text.push_str("  }\n}\n");
        text
    }

    pub(crate) fn shipped_file(name: &str, cell: &str, groups: &[(&str, f64, f64)]) -> std::path::PathBuf {
        let folder = scratch("kit_compare", name);
        let path = folder.join("shipped.lib");
        std::fs::write(&path, shipped_text(cell, groups)).unwrap();
        path
    }

    fn dff_values(picowatts: &[f64]) -> Vec<(State, f64)> {
        states::enumerate(&dff()).unwrap().into_iter().zip(picowatts).map(|(s, p)| (s, p * 1e-12)).collect()
    }

    fn compare_dff(name: &str, values: Vec<(State, f64)>, groups: &[(&str, f64, f64)]) -> KitComparison {
        let spec = dff();
        let path = shipped_file(name, "DFFHQNx2_ASAP7_75t_R", groups);
        let cell = WrittenCell {
            spec: &spec,
            source: Source::Written,
            values,
        };
        compare_flavour(Flavour::R, &[cell], &path, 0.7, 25.0)
    }

    fn only_problem(comparison: &KitComparison, expected: &[&str]) {
        assert!(comparison.cells.is_empty(), "{comparison:?}");
        assert_eq!(comparison.problems.len(), 1, "{:?}", comparison.problems);
        for part in expected {
            assert!(comparison.problems[0].contains(part), "'{}' lacks '{part}'", comparison.problems[0]);
        }
    }

    #[test]
    fn one_state_by_hand_from_both_texts() {
        // The writer's text read back as the check reads it, against the shipped text
        let spec = dff();
        let decoded = decode_library(&liberty::read(&written_text(&spec, &TT_25)).unwrap(), &[&spec], &run()).unwrap();
        let values = decoded.states.iter().map(|entry| (entry.state.clone(), entry.written)).collect();
        let comparison = compare_dff("by_hand", values, &DFF_SHIPPED);
        assert!(comparison.problems.is_empty(), "{:?}", comparison.problems);
        let cell = &comparison.cells[0];
        assert_eq!(cell.states.len(), 8);

        // "(CLK * !D * QN)" is CLK1 D0 with QN high, so IQ0: written 182.488 pW against 258.634 +
        // 1.5 pW. IQ1 would give -19.2%, twice the written value +40.3%.
        let compared = cell.states.iter().find(|s| s.state == state(&[("CLK", true), ("D", false)], false)).unwrap();
        assert_eq!(compared.when, "(CLK * !D * QN)");
        let expected = (182.488 - 260.134) / 260.134;
        assert!((compared.error() - expected).abs() < 1e-9, "{} against {expected}", compared.error());
        assert!((expected + 0.298484).abs() < 1e-6);
    }

    /// A DFFHQNx2 comparison whose states, in enumeration order, lie at the given errors.
    pub fn cell_at(name: &str, flavour: Flavour, source: Source, errors: &[f64]) -> CellComparison {
        CellComparison {
            cell: name.into(),
            flavour,
            source,
            states: errors
                .iter()
                .zip(states::enumerate(&dff()).unwrap())
                .map(|(error, state)| StateComparison {
                    state,
                    when: "(CLK * D * QN)".into(),
                    line: 7,
                    written: 1.0 + error,
                    shipped: 1.0,
                })
                .collect(),
        }
    }

    fn cell_with(errors: &[f64]) -> CellComparison {
        cell_at("DFFHQNx2_ASAP7_75t_R", Flavour::R, Source::Written, errors)
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        let close = |a: f64, b: f64| (a - b).abs() < 1e-12;
        assert!(close(cell_with(&[-0.3, 0.1, -0.2]).median(), 0.2));
        assert!(close(cell_with(&[-0.3, 0.1, -0.2, 0.5]).median(), 0.25));
        assert!(close(cell_with(&[0.4]).median(), 0.4));
    }

    #[test]
    fn median_just_past_the_bound_misses() {
        assert!(cell_with(&[-0.5001, -0.5001, 0.1]).misses(50.0));
        assert!(!cell_with(&[-0.4999, -0.4999, 0.1]).misses(50.0));
        assert!(!cell_with(&[-0.25, 0.25]).misses(25.0));
    }

    #[test]
    fn worst_pick_in_both_orders() {
        let cell = cell_with(&[-0.1, -0.3, 0.2]);
        assert_eq!(cell.worst().state, cell.states[1].state);
        let cell = cell_with(&[-0.3, -0.1, 0.2]);
        assert_eq!(cell.worst().state, cell.states[0].state);
        let cell = cell_with(&[0.1, 0.2, -0.35]);
        assert_eq!(cell.worst().state, cell.states[2].state);

        // A tie goes to the first in enumeration order
        let cell = cell_with(&[0.125, 0.375, -0.375]);
        assert_eq!(cell.worst().state, cell.states[1].state);
        let cell = cell_with(&[0.125, -0.375, 0.375]);
        assert_eq!(cell.worst().state, cell.states[1].state);
    }

    #[test]
    fn shipped_state_without_a_written_state_fails() {
        // DFFHQNx2 has no written value for CLK1 D0 IQ0, which "(CLK * !D * QN)" names
        let mut values = dff_values(&TT_25);
        values.remove(4);
        let comparison = compare_dff("unmatched_shipped", values, &DFF_SHIPPED);
        only_problem(&comparison, &["DFFHQNx2_ASAP7_75t_R", "shipped when \"(CLK * !D * QN)\" on line 39 matches no written state"]);
    }

    #[test]
    fn written_state_without_a_shipped_when_fails() {
        let comparison = compare_dff("unmatched_written", dff_values(&TT_25), &DFF_SHIPPED[1..]);
        only_problem(&comparison, &["written states CLK1_D1_IQ1 match no shipped when and were not compared"]);
    }

    #[test]
    fn shipped_when_of_two_states_fails() {
        let mut groups = DFF_SHIPPED;
        groups[0].0 = "(CLK * D)";
        let comparison = compare_dff("two_states", dff_values(&TT_25), &groups);
        only_problem(&comparison, &["\"(CLK * D)\" on line 9 matches 2 written states (CLK1_D1_IQ0, CLK1_D1_IQ1)"]);

        // Two shipped whens of one state
        let mut groups = DFF_SHIPPED;
        groups[0].0 = "(D * CLK * QN)";
        let comparison = compare_dff("one_state_twice", dff_values(&TT_25), &groups);
        let problem = &comparison.problems[0];
        assert!(problem.contains("\"(D * CLK * QN)\" on line 9, \"(CLK * D * QN)\" on line 19 all match written state CLK1_D1_IQ0"), "{problem}");
        assert!(problem.contains("written states CLK1_D1_IQ1 match no shipped when"), "{problem}");
    }

    #[test]
    fn garbled_shipped_when_fails() {
        for (when, expected) in [
            ("(CLK * !D * QN", "cannot be read"),
            ("(CLK * !D) + QN", "not a product of pin levels: an OR"),
            ("(CLK * !D * IQ)", "names IQ, which is not an input or output pin"),
            ("(CLK * !D * QN * !D)", "names D twice"),
            ("!(CLK * D) * QN", "a negation of more than one pin"),
        ] {
            let mut groups = DFF_SHIPPED;
            groups[3].0 = when;
            let comparison = compare_dff("garbled", dff_values(&TT_25), &groups);
            let problem = comparison.problems.join("; ");
            assert!(comparison.cells.is_empty());
            assert!(problem.contains(&format!("shipped when \"{when}\" on line 39 {expected}")) || problem.contains(expected), "{when}: {problem}");
            assert!(problem.contains("written states CLK1_D0_IQ0 match no shipped when"), "{problem}");
        }

        let mut groups = DFF_SHIPPED;
        groups[3].1 = -3.0;
        let comparison = compare_dff("negative", dff_values(&TT_25), &groups);
        assert!(comparison.problems[0].contains("gives -1.5000e-12 W, not a positive power"), "{:?}", comparison.problems);
    }

    #[test]
    fn missing_shipped_library_or_cell_fails() {
        let spec = dff();
        let cell = WrittenCell {
            spec: &spec,
            source: Source::Written,
            values: dff_values(&TT_25),
        };
        let missing = scratch("kit_compare", "missing").join("none.lib");
        let comparison = compare_flavour(Flavour::R, &[cell], &missing, 0.7, 25.0);
        only_problem(&comparison, &["DFFHQNx2_ASAP7_75t_R not compared: shipped library: cannot read", "none.lib"]);

        let path = shipped_file("other_cell", "DFFHQNx1_ASAP7_75t_R", &DFF_SHIPPED);
        let cell = WrittenCell {
            spec: &spec,
            source: Source::Written,
            values: dff_values(&TT_25),
        };
        only_problem(&compare_flavour(Flavour::R, &[cell], &path, 0.7, 25.0), &["has no cell DFFHQNx2_ASAP7_75t_R"]);

        // A library of other conditions than the compared values
        let path = shipped_file("conditions", "DFFHQNx2_ASAP7_75t_R", &DFF_SHIPPED);
        for (vdd, temperature) in [(0.7, 90.0), (0.77, 25.0)] {
            let cell = WrittenCell {
                spec: &spec,
                source: Source::Written,
                values: dff_values(&TT_25),
            };
            let comparison = compare_flavour(Flavour::R, &[cell], &path, vdd, temperature);
            only_problem(&comparison, &["is characterised at 0.7 V and 25 degC, and the compared values at"]);
        }
    }

    #[test]
    fn forced_state_counts_once() {
        // DFFASRHQNx1 with RESETN and SETN low: both groups of one forced state match "!QN"
        let spec = described("DFFASRHQNx1");
        let order = states::enumerate(&spec).unwrap();
        let forced: Vec<&State> = order.iter().filter(|s| states::is_forced(&spec, s).unwrap()).collect();
        assert_eq!((order.len(), forced.len()), (20, 12));
        let mut values: Vec<(State, f64)> = order.iter().map(|s| (s.clone(), 2e-10)).collect();
        values.extend(forced.iter().map(|s| ((*s).clone(), 4e-10)));
        let groups: Vec<(String, f64, f64)> = order
            .iter()
            .map(|s| {
                let mut terms: Vec<String> = s.inputs.iter().map(|(p, v)| format!("{}{p}", if *v { "" } else { "!" })).collect();
                let qn = states::expected_levels(&spec, s).unwrap()["QN"];
                terms.push(format!("{}QN", if qn { "" } else { "!" }));
                (format!("({})", terms.join(" * ")), 300.0, 0.0)
            })
            .collect();
        let borrowed: Vec<(&str, f64, f64)> = groups.iter().map(|(w, a, b)| (w.as_str(), *a, *b)).collect();
        let path = shipped_file("forced", "DFFASRHQNx1_ASAP7_75t_R", &borrowed);
        let comparison = compare_flavour(Flavour::R, &[WrittenCell { spec: &spec, source: Source::Written, values }], &path, 0.7, 25.0);
        assert!(comparison.problems.is_empty(), "{:?}", comparison.problems);
        let cell = &comparison.cells[0];
        assert_eq!(cell.states.len(), 20);
        let both = cell.states.iter().find(|s| s.when == "(CLK * D * !RESETN * !SETN * !QN)").unwrap();
        assert!((both.written - 3e-10).abs() < 1e-22);
        assert!((cell.median() - 0.0).abs() < 1e-12);
    }

    #[test]
    fn report_table() {
        let bound = ClassBound {
            bound_pct: 50.0,
            needed_pct: 43.2,
            widened: true,
            reason: "a made-up study needs 43.2%".into(),
        };
        let mut left_out = cell_with(&[-0.6, -0.55, 0.2]);
        left_out.flavour = Flavour::L;
        left_out.cell = "DFFHQNx2_ASAP7_75t_L".into();
        left_out.source = Source::LeftOut;
        let comparison = KitComparison {
            cells: vec![cell_with(&[-0.3, -0.1, 0.2, -0.26]), left_out],
            problems: Vec::new(),
        };
        let text = report_text(&comparison, 25.0, &bound, "Generated by a test.").unwrap();
        assert!(text.starts_with("Generated by a test.\n\n# Kit comparison\n"));
        assert!(text.contains("because a made-up study needs 43.2%."), "{text}");
        assert!(text.contains("| DFFHQNx2 | R | 4 | 0.700 to 1.200 | 23.0% | CLK0_D0_IQ0 | -30.0% | yes | yes | yes |"), "{text}");
        assert!(text.contains("| DFFHQNx2 | L | 3 | 0.400 to 1.200 | 55.0% | CLK0_D0_IQ0 | -60.0% | no | no | left out |"), "{text}");

        let panels = panels(&comparison);
        assert_eq!(panels.len(), 2);
        assert_eq!(panels[1].title, "L: 3 states of 1 cells at TT 25 degC");
        assert!((panels[0].values[0] + 30.0).abs() < 1e-9);

        let mut failed = comparison.clone();
        failed.problems.push("the run has no TT 25 degC library".into());
        assert!(report_text(&failed, 25.0, &bound, "x").unwrap_err().to_string().contains("no TT 25 degC library"));
        assert!(report_text(&KitComparison::default(), 25.0, &bound, "x").is_err());
    }
}
