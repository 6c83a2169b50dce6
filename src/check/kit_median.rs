use crate::check::pending::Pending;
use crate::kit_compare::{CellComparison, KitComparison, Source};
use crate::kit_offset::ClassBound;
use std::fmt::Write as _;

/// The sign-off's key of a cell missing from the library of a corner.
pub fn pending_key(cell: &str, corner: &str) -> String {
    format!("otis:liberty:{cell}/{corner}/present")
}

/// The words a pending row of a left-out cell must hold, as "median 47.3%".
pub fn median_words(median: f64) -> String {
    format!("median {:.1}%", 100.0 * median)
}

pub struct KitMedianReport {
    pub specification_pct: f64,
    pub bound: Result<ClassBound, String>,
    pub cells: Vec<CellComparison>,
    pub lines: Vec<String>, // one a cell and flavour
    pub failures: Vec<String>,
}

impl KitMedianReport {
    pub fn pass(&self) -> bool {
        self.failures.is_empty() && !self.cells.is_empty()
    }

    fn left_out(&self) -> impl Iterator<Item = &CellComparison> {
        self.cells.iter().filter(|c| c.source == Source::LeftOut)
    }

    pub fn section_line(&self) -> String {
        if !self.failures.is_empty() {
            return format!("limits [kit_median] FAIL: {}", self.failures.join("; "));
        }
        let Ok(bound) = &self.bound else {
            return "limits [kit_median] FAIL: the class bound was not set".to_string();
        };
        if self.cells.is_empty() {
            return "limits [kit_median] FAIL: no cell was compared with the kit".to_string();
        }
        let left_out: Vec<String> = self
            .left_out()
            .map(|cell| format!("{} {}", cell.cell, median_words(cell.median())))
            .collect();
        let left_out = if left_out.is_empty() {
            "none left out".to_string()
        } else {
            format!("left out and open on the pending list: {}", left_out.join(", "))
        };
        let written: Vec<&CellComparison> = self.cells.iter().filter(|c| c.source == Source::Written).collect();
        let Some((first, rest)) = written.split_first() else {
            return format!(
                "limits [kit_median] PASS: no cell and flavour written; {left_out}; bound in force {}% because {}",
                fmt_pct(bound.bound_pct),
                bound.reason
            );
        };

        // least and greatest median of the written cells, and their worst state; the first in
        // order on a tie
        let (mut least, mut greatest, mut worst) = (*first, *first, (*first, first.worst()));
        for &cell in rest {
            if cell.median() < least.median() {
                least = cell;
            }
            if cell.median() > greatest.median() {
                greatest = cell;
            }
            if cell.worst().error().abs() > worst.1.error().abs() {
                worst = (cell, cell.worst());
            }
        }
        format!(
            "limits [kit_median] PASS: {} cells and flavours written at TT 25 degC within the bound in force, {}%, against the specification's {}%, medians {} ({}) to {} ({}); worst state {} {} at {:+.1}%; {left_out}; bound in force because {}",
            written.len(),
            fmt_pct(bound.bound_pct),
            fmt_pct(self.specification_pct),
            percent(least.median()),
            least.cell,
            percent(greatest.median()),
            greatest.cell,
            worst.0.cell,
            worst.1.state.label(),
            100.0 * worst.1.error(),
            bound.reason
        )
    }

    /// build/check/kit_median.txt: every state of every cell and flavour.
    pub fn table(&self) -> String {
        let mut text = String::new();
        for line in &self.lines {
            text.push_str(line);
            text.push('\n');
        }
        for cell in &self.cells {
            let _ = writeln!(text, "{} ({} states, {})", cell.cell, cell.states.len(), median_words(cell.median()));
            for state in &cell.states {
                let _ = writeln!(
                    text,
                    "  {} shipped \"{}\" line {} written {:.4e} W shipped {:.4e} W error {:+.3}%",
                    state.state.label(),
                    state.when,
                    state.line,
                    state.written,
                    state.shipped,
                    100.0 * state.error()
                );
            }
        }
        for failure in &self.failures {
            let _ = writeln!(text, "FAIL: {failure}");
        }
        text
    }
}

fn fmt_pct(value: f64) -> String {
    crate::conditions::format_number(value)
}

fn percent(value: f64) -> String {
    format!("{:.1}%", 100.0 * value)
}

/// Every written cell must meet the bound in force. A cell that the run left out must miss it
/// and stand on the pending list under each corner's key with its median named.
pub fn judge(
    comparison: KitComparison,
    bound: Result<ClassBound, String>,
    specification_pct: f64,
    pending: &Pending,
    pending_name: &str,
    corners: &[String],
) -> KitMedianReport {
    let mut failures = comparison.problems;
    if let Err(reason) = &bound {
        failures.push(format!("the class bound could not be set: {reason}"));
    }
    let mut lines = Vec::new();
    for cell in &comparison.cells {
        let median = cell.median();
        let worst = cell.worst();
        let mut verdict = "PASS";
        let mut rows = String::new();
        match (&bound, cell.source) {
            (Ok(bound), Source::Written) if cell.misses(bound.bound_pct) => {
                verdict = "FAIL";
                failures.push(format!(
                    "{} {} misses the bound in force, {}%",
                    cell.cell,
                    median_words(median),
                    fmt_pct(bound.bound_pct)
                ));
            }
            (_, Source::Written) => {}
            (bound, Source::LeftOut) => {
                verdict = "LEFT OUT";
                if let Ok(bound) = bound {
                    if !cell.misses(bound.bound_pct) {
                        verdict = "FAIL";
                        failures.push(format!(
                            "{} is left out of the libraries, but its {} is within the bound in force, {}%",
                            cell.cell,
                            median_words(median),
                            fmt_pct(bound.bound_pct)
                        ));
                    }
                }
                let words = median_words(median);
                for corner in corners {
                    let key = pending_key(&cell.cell, corner);
                    match pending.find(&key) {
                        Some(row) if row.reason.contains(&words) => {
                            let _ = write!(rows, "; open as {key} (line {} of {pending_name})", row.line);
                        }
                        Some(row) => {
                            verdict = "FAIL";
                            let _ = write!(rows, "; row {key} (line {} of {pending_name}) does not give the {words}", row.line);
                            failures.push(format!(
                                "{} is left out with its {words}, and row {key} (line {} of {pending_name}) does not name it",
                                cell.cell, row.line
                            ));
                        }
                        None => {
                            verdict = "FAIL";
                            let _ = write!(rows, "; {pending_name} has no row {key}");
                            failures.push(format!(
                                "{} is left out with its {words}, and {pending_name} has no row {key}",
                                cell.cell
                            ));
                        }
                    }
                }
            }
        }
        let in_force = match &bound {
            Ok(bound) => format!("{}%", fmt_pct(bound.bound_pct)),
            Err(_) => "not set".to_string(),
        };
        lines.push(format!(
            "kit-median {} {verdict}: {} of {} states (specification {}%, bound in force {in_force}), worst {} {:+.1}% against \"{}\" on line {}{rows}",
            cell.cell,
            median_words(median),
            cell.states.len(),
            fmt_pct(specification_pct),
            worst.state.label(),
            100.0 * worst.error(),
            worst.when,
            worst.line
        ));
    }
    KitMedianReport {
        specification_pct,
        bound,
        cells: comparison.cells,
        lines,
        failures,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::pending::parse_pending;
    use crate::config::Flavour;
    use crate::kit_compare::tests::{cell_at, shipped_file, DFF_SHIPPED};
    use crate::kit_compare::{compare_flavour, WrittenCell};
    use crate::states;
    use crate::states::tests::dff;

    const CORNERS: [&str; 2] = ["tt_25", "tt_90"];

    fn bound(bound_pct: f64) -> Result<ClassBound, String> {
        Ok(ClassBound {
            bound_pct,
            needed_pct: 43.0,
            widened: true,
            reason: "a made-up study needs 43%".into(),
        })
    }

    fn cell(name: &str, source: Source, errors: &[f64]) -> CellComparison {
        cell_at(name, Flavour::L, source, errors)
    }

    fn judged(cells: Vec<CellComparison>, bound_pct: f64, pending: &str) -> KitMedianReport {
        let corners: Vec<String> = CORNERS.iter().map(|c| c.to_string()).collect();
        let comparison = KitComparison {
            cells,
            problems: Vec::new(),
        };
        judge(comparison, bound(bound_pct), 25.0, &parse_pending(pending).unwrap(), "signoff/pending", &corners)
    }

    const WRITTEN: &str = "DFFHQNx2_ASAP7_75t_R";
    const LEFT: &str = "DFFHQNx2_ASAP7_75t_L";

    #[test]
    fn median_just_past_the_bound_fails() {
        let report = judged(vec![cell(WRITTEN, Source::Written, &[-0.5001, -0.5001, 0.1])], 50.0, "");
        assert!(!report.pass());
        assert_eq!(report.failures, ["DFFHQNx2_ASAP7_75t_R median 50.0% misses the bound in force, 50%"]);
        assert!(report.section_line().starts_with("limits [kit_median] FAIL: DFFHQNx2_ASAP7_75t_R median 50.0% misses"));
        assert!(report.lines[0].starts_with("kit-median DFFHQNx2_ASAP7_75t_R FAIL: median 50.0% of 3 states"), "{}", report.lines[0]);

        let report = judged(vec![cell(WRITTEN, Source::Written, &[-0.4999, -0.4999, 0.1])], 50.0, "");
        assert!(report.pass(), "{:?}", report.failures);
        let line = report.section_line();
        assert!(line.starts_with("limits [kit_median] PASS: 1 cells and flavours written at TT 25 degC within the bound in force, 50%, against the specification's 25%, medians 50.0%"), "{line}");
        assert!(line.contains("none left out") && line.ends_with("because a made-up study needs 43%"), "{line}");
        assert_eq!(
            report.lines[0],
            "kit-median DFFHQNx2_ASAP7_75t_R PASS: median 50.0% of 3 states (specification 25%, bound in force 50%), worst CLK0_D0_IQ0 -50.0% against \"(CLK * D * QN)\" on line 7"
        );
    }

    #[test]
    fn worst_state_of_the_run_in_both_orders() {
        let first = cell(WRITTEN, Source::Written, &[-0.25, -0.375, 0.125]);
        let second = cell("DFFLQNx1_ASAP7_75t_R", Source::Written, &[0.125, -0.25, -0.3125]);
        let report = judged(vec![first.clone(), second.clone()], 50.0, "");
        assert!(report.section_line().contains("worst state DFFHQNx2_ASAP7_75t_R CLK0_D0_IQ1 at -37.5%"), "{}", report.section_line());
        let report = judged(vec![second, first.clone()], 50.0, "");
        assert!(report.section_line().contains("worst state DFFHQNx2_ASAP7_75t_R CLK0_D0_IQ1 at -37.5%"), "{}", report.section_line());

        // Equal medians and equal worst errors go to the first cell
        let third = cell("DFFLQNx1_ASAP7_75t_R", Source::Written, &[0.125, -0.25, 0.375]);
        let line = judged(vec![third.clone(), first.clone()], 50.0, "").section_line();
        assert!(line.contains("medians 25.0% (DFFLQNx1_ASAP7_75t_R) to 25.0% (DFFLQNx1_ASAP7_75t_R); worst state DFFLQNx1_ASAP7_75t_R CLK0_D1_IQ0 at +37.5%"), "{line}");
        let line = judged(vec![first, third], 50.0, "").section_line();
        assert!(line.contains("medians 25.0% (DFFHQNx2_ASAP7_75t_R) to 25.0% (DFFHQNx2_ASAP7_75t_R); worst state DFFHQNx2_ASAP7_75t_R CLK0_D0_IQ1 at -37.5%"), "{line}");

        // Unequal medians in both orders
        let low = cell("DHLx1_ASAP7_75t_R", Source::Written, &[0.125]);
        let high = cell("ICGx1_ASAP7_75t_R", Source::Written, &[0.3125]);
        for cells in [vec![low.clone(), high.clone()], vec![high, low]] {
            let line = judged(cells, 50.0, "").section_line();
            assert!(line.contains("medians 12.5% (DHLx1_ASAP7_75t_R) to 31.2% (ICGx1_ASAP7_75t_R); worst state ICGx1_ASAP7_75t_R CLK0_D0_IQ0 at +31.2%"), "{line}");
        }
    }

    #[test]
    fn left_out_cell_needs_its_pending_rows() {
        let left = || vec![cell(WRITTEN, Source::Written, &[-0.3]), cell(LEFT, Source::LeftOut, &[-0.625, -0.5625, 0.1])];
        let rows = "otis:liberty:DFFHQNx2_ASAP7_75t_L/tt_25/present   left out, kit median 56.2% against the class bound 50%\notis:liberty:DFFHQNx2_ASAP7_75t_L/tt_90/present   left out, kit median 56.2% at 25 degC\n";

        // Without a row
        let report = judged(left(), 50.0, "");
        assert_eq!(
            report.failures,
            [
                "DFFHQNx2_ASAP7_75t_L is left out with its median 56.2%, and signoff/pending has no row otis:liberty:DFFHQNx2_ASAP7_75t_L/tt_25/present",
                "DFFHQNx2_ASAP7_75t_L is left out with its median 56.2%, and signoff/pending has no row otis:liberty:DFFHQNx2_ASAP7_75t_L/tt_90/present",
            ]
        );

        // One corner's row only
        let report = judged(left(), 50.0, rows.lines().next().unwrap());
        assert_eq!(report.failures.len(), 1);
        assert!(report.failures[0].contains("has no row otis:liberty:DFFHQNx2_ASAP7_75t_L/tt_90/present"));
        assert!(report.lines[1].starts_with("kit-median DFFHQNx2_ASAP7_75t_L FAIL: median 56.2%"), "{}", report.lines[1]);
        assert!(report.lines[1].ends_with("(line 1 of signoff/pending); signoff/pending has no row otis:liberty:DFFHQNx2_ASAP7_75t_L/tt_90/present"), "{}", report.lines[1]);

        // A row that does not give the measured median
        let report = judged(left(), 50.0, &rows.replacen("56.2%", "52.0%", 1));
        assert_eq!(report.failures.len(), 1);
        assert!(report.failures[0].contains("row otis:liberty:DFFHQNx2_ASAP7_75t_L/tt_25/present (line 1 of signoff/pending) does not name it"), "{:?}", report.failures);

        // With both rows
        let report = judged(left(), 50.0, rows);
        assert!(report.pass(), "{:?}", report.failures);
        assert!(report.lines[1].starts_with("kit-median DFFHQNx2_ASAP7_75t_L LEFT OUT: median 56.2% of 3 states"), "{}", report.lines[1]);
        assert!(report.lines[1].ends_with("; open as otis:liberty:DFFHQNx2_ASAP7_75t_L/tt_25/present (line 1 of signoff/pending); open as otis:liberty:DFFHQNx2_ASAP7_75t_L/tt_90/present (line 2 of signoff/pending)"), "{}", report.lines[1]);
        let line = report.section_line();
        assert!(line.contains("1 cells and flavours written") && line.contains("left out and open on the pending list: DFFHQNx2_ASAP7_75t_L median 56.2%"), "{line}");
        assert!(line.contains("medians 30.0% (DFFHQNx2_ASAP7_75t_R) to 30.0% (DFFHQNx2_ASAP7_75t_R); worst state DFFHQNx2_ASAP7_75t_R CLK0_D0_IQ0 at -30.0%"), "{line}");

        // Every cell left out
        let report = judged(vec![cell(LEFT, Source::LeftOut, &[-0.625, -0.5625, 0.1])], 50.0, rows);
        assert!(report.pass());
        assert!(report.section_line().starts_with("limits [kit_median] PASS: no cell and flavour written; left out and open on the pending list: DFFHQNx2_ASAP7_75t_L median 56.2%"), "{}", report.section_line());

        // A left-out cell whose median meets the bound must be written
        let report = judged(left(), 60.0, rows);
        assert_eq!(report.failures, ["DFFHQNx2_ASAP7_75t_L is left out of the libraries, but its median 56.2% is within the bound in force, 60%"]);
    }

    #[test]
    fn comparison_that_could_not_be_made_fails() {
        // A missing shipped library
        let spec = dff();
        let values = states::enumerate(&spec).unwrap().into_iter().map(|s| (s, 2e-10)).collect();
        let missing = crate::checksum::testing::scratch("kit_median", "missing").join("none.lib");
        let comparison = compare_flavour(Flavour::R, &[WrittenCell { spec: &spec, source: Source::Written, values }], &missing, 0.7, 25.0);
        let corners = vec!["tt_25".to_string()];
        let report = judge(comparison, bound(50.0), 25.0, &parse_pending("").unwrap(), "signoff/pending", &corners);
        assert!(!report.pass());
        assert!(report.section_line().contains("DFFHQNx2_ASAP7_75t_R not compared: shipped library: cannot read"), "{}", report.section_line());

        // A shipped state with no written state
        let values = states::enumerate(&spec).unwrap().into_iter().skip(1).map(|s| (s, 2e-10)).collect();
        let path = shipped_file("kit_median_unmatched", WRITTEN, &DFF_SHIPPED);
        let comparison = compare_flavour(Flavour::R, &[WrittenCell { spec: &spec, source: Source::Written, values }], &path, 0.7, 25.0);
        let report = judge(comparison, bound(50.0), 25.0, &parse_pending("").unwrap(), "signoff/pending", &corners);
        assert!(!report.pass());
        assert!(report.section_line().contains("shipped when \"(!CLK * !D * QN)\" on line 79 matches no written state"), "{}", report.section_line());

        // No TT 25 degC library, and no class bound
        let comparison = KitComparison {
            cells: Vec::new(),
            problems: vec!["the run has no TT 25 degC library".into()],
        };
        let report = judge(comparison, bound(50.0), 25.0, &parse_pending("").unwrap(), "signoff/pending", &corners);
        assert_eq!(report.section_line(), "limits [kit_median] FAIL: the run has no TT 25 degC library");
        let report = judge(KitComparison::default(), bound(50.0), 25.0, &parse_pending("").unwrap(), "signoff/pending", &corners);
        assert_eq!(report.section_line(), "limits [kit_median] FAIL: no cell was compared with the kit");
        let report = judged(vec![cell(WRITTEN, Source::Written, &[-0.3])], 50.0, "");
        assert!(report.pass());
        let comparison = KitComparison {
            cells: report.cells,
            problems: Vec::new(),
        };
        let report = judge(comparison, Err("ngspice failed".into()), 25.0, &parse_pending("").unwrap(), "signoff/pending", &corners);
        assert_eq!(report.section_line(), "limits [kit_median] FAIL: the class bound could not be set: ngspice failed");
    }
}
