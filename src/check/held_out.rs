use crate::check::error::{allowed_error, print_precision, worst_error, StateError};
use crate::check::limits::HeldOutLimits;
use crate::conditions::format_number;
use crate::config::Process;
use crate::states::State;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use std::path::PathBuf;

// HELD-OUT POINTS

/// A process corner and temperature at which the solver runs on blended tables, with the supply
/// that checks/limits.toml gives for it. The TT temperatures give none and take the kit's.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub process: Process,
    pub temperature: f64, // degC
    pub vdd: Option<f64>, // V
}

impl Point {
    // as tt 40 degC
    pub fn name(&self) -> String {
        format!("{} {} degC", self.process.lower(), format_number(self.temperature))
    }
}

/// The TT temperatures first, then each [[held_out.point]] in file order.
pub fn points(limits: &HeldOutLimits) -> Vec<Point> {
    let typical = limits.temperatures_c.iter().map(|&temperature| Point {
        process: Process::TT,
        temperature,
        vdd: None,
    });
    let corners = limits.points.iter().map(|point| Point {
        process: point.process,
        temperature: point.temperature_c,
        vdd: Some(point.vdd),
    });
    typical.chain(corners).collect()
}

/// The supply of the kit's header, V. A point whose limits give another supply fails, because
/// the check takes its conditions from the kit and never assumes them.
pub fn supply(point: &Point, kit_vdd: f64, header: &str) -> Result<f64> {
    if !(kit_vdd.is_finite() && kit_vdd > 0.0) {
        bail!("nom_voltage {kit_vdd} of {header} is not a positive voltage");
    }
    if let Some(vdd) = point.vdd {
        if (vdd - kit_vdd).abs() > print_precision(kit_vdd) {
            bail!(
                "held-out point {} has vdd = {} V in the limits, and the kit's nom_voltage is {} V ({header})",
                point.name(),
                format_number(vdd),
                format_number(kit_vdd)
            );
        }
    }
    Ok(kit_vdd)
}

// HELD OUT FROM THE TABLES

/// Why a point is not held out: it is a table temperature, or a device table file lies at it.
pub fn table_problems(point: &Point, table_temperature: bool, found: &[PathBuf]) -> Vec<String> {
    let mut problems = Vec::new();
    if table_temperature {
        problems.push(format!("{} is a table temperature, so it is not held out", point.name()));
    }
    for path in found {
        problems.push(format!("a device table exists at {}: {}", point.name(), path.display()));
    }
    problems
}

// COMPARISON

// one state solved on blended tables
#[derive(Clone, Debug, PartialEq)]
pub struct Solved {
    pub cell: String,
    pub state: State,
    pub power: f64, // W, from all sources
    pub vdd: f64,   // V
}

/// Errors of the solved states against their references in W, in the order solved, by the
/// written-Liberty check's definition. A state without a usable reference is an error, never a
/// pass.
pub fn compare(
    solved: &[Solved],
    references: &BTreeMap<(String, State), f64>,
    limits: &HeldOutLimits,
) -> Result<Vec<StateError>> {
    if solved.is_empty() {
        bail!("no state was solved");
    }
    let mut errors = Vec::with_capacity(solved.len());
    for entry in solved {
        let label = entry.state.label();
        let reference = *references
            .get(&(entry.cell.clone(), entry.state.clone()))
            .ok_or_else(|| anyhow!("no reference for state {label} of cell {}", entry.cell))?;
        if !reference.is_finite() || !entry.power.is_finite() {
            bail!(
                "state {label} of cell {}: solved {} W, reference {} W",
                entry.cell,
                entry.power,
                reference
            );
        }
        errors.push(StateError {
            cell: entry.cell.clone(),
            state: entry.state.clone(),
            when: entry.state.when(),
            written: entry.power,
            reference,
            error: (entry.power - reference).abs(),
            allowed: allowed_error(reference, limits.worst_error_pct, limits.floor_pa, entry.vdd),
        });
    }
    Ok(errors)
}

// REPORT

#[derive(Clone, Debug, PartialEq)]
pub struct PointReport {
    pub point: String,
    pub errors: Vec<StateError>,
    /// What stopped the point or showed it is not held out.
    pub problems: Vec<String>,
}

fn signed(error: &StateError) -> f64 {
    100.0 * (error.written - error.reference) / error.reference.abs()
}

impl PointReport {
    pub fn worst(&self) -> Option<&StateError> {
        worst_error(&self.errors)
    }

    pub fn failures(&self) -> impl Iterator<Item = &StateError> {
        self.errors.iter().filter(|e| !e.passes())
    }

    pub fn pass(&self) -> bool {
        self.problems.is_empty() && !self.errors.is_empty() && self.errors.iter().all(StateError::passes)
    }

    pub fn summary(&self, limits: &HeldOutLimits) -> String {
        let verdict = if self.pass() { "PASS" } else { "FAIL" };
        let mut line = format!("held-out {} {verdict}", self.point);
        if let Some(worst) = self.worst() {
            line += &format!(
                " worst {:+.2}% at {} {} (solved {:.4e} W against {:.4e} W, {:.3e} W of {:.3e} W allowed); {} states, {} over the bound of {}% or {} pA",
                signed(worst),
                worst.cell,
                worst.state.label(),
                worst.written,
                worst.reference,
                worst.error,
                worst.allowed,
                self.errors.len(),
                self.failures().count(),
                limits.worst_error_pct,
                limits.floor_pa
            );
        }
        if !self.problems.is_empty() {
            let separator = if self.errors.is_empty() { ": " } else { "; " };
            line += separator;
            line += &self.problems.join("; ");
        }
        line
    }

    // the summary, then every state
    pub fn lines(&self, limits: &HeldOutLimits) -> Vec<String> {
        let mut lines = vec![self.summary(limits)];
        for error in &self.errors {
            lines.push(format!(
                "  {} {} solved {:.4e} W reference {:.4e} W error {:+.3}% allowed {:.3e} W{}",
                error.cell,
                error.state.label(),
                error.written,
                error.reference,
                signed(error),
                error.allowed,
                if error.passes() { "" } else { " OVER" }
            ));
        }
        lines
    }
}

/// The status line of [held_out] over every point: the worst state against its allowance, the
/// first point's on a tie.
pub fn section_line(reports: &[PointReport], limits: &HeldOutLimits) -> (String, bool) {
    let mut worst: Option<(&str, &StateError)> = None;
    for report in reports {
        if let Some(candidate) = report.worst() {
            if worst.is_none_or(|(_, current)| candidate.load() > current.load()) {
                worst = Some((&report.point, candidate));
            }
        }
    }
    let failed: Vec<&str> = reports.iter().filter(|r| !r.pass()).map(|r| r.point.as_str()).collect();
    let states: usize = reports.iter().map(|r| r.errors.len()).sum();
    let pass = !reports.is_empty() && failed.is_empty();
    let figure = match worst {
        Some((point, error)) => format!(
            "worst error {:.3}% of the reference ({point} {} {}), bound {}% or {} pA",
            100.0 * error.share(),
            error.cell,
            error.state.label(),
            limits.worst_error_pct,
            limits.floor_pa
        ),
        None => "no state was compared".to_string(),
    };
    let line = if pass {
        format!("limits [held_out] PASS: {figure}; {states} states at {} points", reports.len())
    } else if reports.is_empty() {
        "limits [held_out] FAIL: no held-out point was checked".to_string()
    } else {
        format!(
            "limits [held_out] FAIL: {} of {} points failed ({}); {figure}",
            failed.len(),
            reports.len(),
            failed.join(", ")
        )
    };
    (line, pass)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::limits::{parse_limits, HeldOutPoint};
    use crate::states::{self, tests::dff};

    const CELL: &str = "DFFHQNx2_ASAP7_75t_R";

    fn limits() -> HeldOutLimits {
        HeldOutLimits {
            worst_error_pct: 5.0,
            floor_pa: 1.0,
            temperatures_c: vec![40.0, 70.0],
            points: vec![HeldOutPoint {
                process: Process::FF,
                vdd: 0.77,
                temperature_c: 0.0,
            }],
        }
    }

    fn order() -> Vec<State> {
        states::enumerate(&dff()).unwrap()
    }

    /// Solved powers and their references in pW at 0.7 V, in enumeration order.
    fn case(solved: &[f64], reference: &[f64]) -> (Vec<Solved>, BTreeMap<(String, State), f64>) {
        let order = order();
        let entries = solved
            .iter()
            .zip(&order)
            .map(|(power, state)| Solved {
                cell: CELL.into(),
                state: state.clone(),
                power: power * 1e-12,
                vdd: 0.7,
            })
            .collect();
        let references = reference
            .iter()
            .zip(&order)
            .map(|(power, state)| ((CELL.to_string(), state.clone()), power * 1e-12))
            .collect();
        (entries, references)
    }

    fn report(solved: &[f64], reference: &[f64]) -> PointReport {
        let (entries, references) = case(solved, reference);
        PointReport {
            point: "tt 40 degC".into(),
            errors: compare(&entries, &references, &limits()).unwrap(),
            problems: Vec::new(),
        }
    }

    #[test]
    fn points_from_the_limits() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/checks/limits.toml")).unwrap();
        let found = points(&parse_limits(&text).unwrap().held_out);
        let names: Vec<String> = found.iter().map(Point::name).collect();
        assert_eq!(names, ["tt 40 degC", "tt 70 degC", "ff 0 degC", "ss 100 degC"]);
        assert_eq!(found[0].vdd, None);
        assert_eq!(found[2].vdd, Some(0.77));
        assert_eq!(found[3].vdd, Some(0.63));
    }

    #[test]
    fn bound_just_past_and_just_within() {
        // 5% of 1000 pW is 50 pW
        let report_within = report(&[1049.99, 1000.0], &[1000.0, 1000.0]);
        assert!(report_within.pass(), "{}", report_within.summary(&limits()));
        let past = report(&[1050.01, 1000.0], &[1000.0, 1000.0]);
        assert!(!past.pass());
        assert_eq!(past.failures().count(), 1);
        let line = past.summary(&limits());
        assert!(line.starts_with("held-out tt 40 degC FAIL worst +5.00% at DFFHQNx2_ASAP7_75t_R CLK0_D0_IQ0"), "{line}");

        // Low as well as high
        assert!(report(&[950.01], &[1000.0]).pass());
        assert!(!report(&[949.99], &[1000.0]).pass());
    }

    #[test]
    fn floor_of_one_picoampere() {
        // 10 pW at 0.7 V: 5% is 0.5 pW and the floor 0.7 pW of supply current at the supply
        let within = report(&[10.699], &[10.0]);
        assert!(within.pass(), "{}", within.summary(&limits()));
        assert!((within.errors[0].allowed - 0.7e-12).abs() < 1e-24);
        assert!(!report(&[10.701], &[10.0]).pass());
        assert!(report(&[9.301], &[10.0]).pass());
        assert!(!report(&[9.299], &[10.0]).pass());
    }

    #[test]
    fn worst_of_two_unequal_errors_in_either_order() {
        let order = order();
        for (solved, worst) in [([1020.0, 1030.0], 1), ([1030.0, 1020.0], 0)] {
            let found = report(&solved, &[1000.0, 1000.0]);
            assert!(found.pass());
            assert_eq!(found.worst().unwrap().state, order[worst]);
            assert!((found.worst().unwrap().share() - 0.03).abs() < 1e-9);
        }

        // Over points
        let larger = report(&[1030.0], &[1000.0]);
        let mut other = report(&[1040.0], &[1000.0]);
        other.point = "ff 0 degC".into();
        for reports in [[larger.clone(), other.clone()], [other.clone(), larger.clone()]] {
            let (line, pass) = section_line(&reports, &limits());
            assert!(pass);
            assert!(line.starts_with("limits [held_out] PASS: worst error 4.000% of the reference (ff 0 degC DFFHQNx2_ASAP7_75t_R CLK0_D0_IQ0)"), "{line}");
            assert!(line.ends_with("; 2 states at 2 points"), "{line}");
        }
    }

    #[test]
    fn missing_reference_fails() {
        let (entries, mut references) = case(&[1000.0, 1000.0], &[1000.0, 1000.0]);
        references.remove(&(CELL.to_string(), order()[1].clone()));
        let message = format!("{:#}", compare(&entries, &references, &limits()).unwrap_err());
        assert!(message.contains("no reference for state CLK0_D0_IQ1"), "{message}");

        let (entries, mut references) = case(&[1000.0], &[1000.0]);
        references.insert((CELL.to_string(), order()[0].clone()), f64::NAN);
        assert!(compare(&entries, &references, &limits()).is_err());
        assert!(compare(&[], &references, &limits()).is_err());
    }

    #[test]
    fn table_at_a_held_out_point_fails() {
        let point = &points(&limits())[0];
        assert!(table_problems(point, false, &[]).is_empty());
        let found = [PathBuf::from("build/tables/nmos_rvt_tt_40c.table")];
        let problems = table_problems(point, false, &found);
        assert_eq!(problems, ["a device table exists at tt 40 degC: build/tables/nmos_rvt_tt_40c.table"]);

        // It fails the point however well the states agree
        let mut held = report(&[1000.0], &[1000.0]);
        held.problems = problems;
        assert!(!held.pass());
        let (line, pass) = section_line(&[held], &limits());
        assert!(!pass);
        assert!(line.starts_with("limits [held_out] FAIL: 1 of 1 points failed (tt 40 degC); worst error 0.000%"), "{line}");
    }

    #[test]
    fn table_temperature_is_not_held_out() {
        let point = Point {
            process: Process::TT,
            temperature: 25.0,
            vdd: None,
        };
        let problems = table_problems(&point, true, &[]);
        assert_eq!(problems, ["tt 25 degC is a table temperature, so it is not held out"]);
    }

    #[test]
    fn supply_from_the_kit() {
        let found = points(&limits());
        assert_eq!(supply(&found[0], 0.7, "tt header").unwrap(), 0.7);
        assert_eq!(supply(&found[2], 0.77, "ff header").unwrap(), 0.77);
        let message = format!("{:#}", supply(&found[2], 0.7, "ff header").unwrap_err());
        assert!(message.contains("ff 0 degC has vdd = 0.77 V in the limits, and the kit's nom_voltage is 0.7 V"), "{message}");
        assert!(supply(&found[2], 0.7701, "ff header").is_err());
        assert!(supply(&found[0], f64::NAN, "tt header").is_err());
    }

    #[test]
    fn no_point_or_no_state_fails() {
        let (line, pass) = section_line(&[], &limits());
        assert!(!pass);
        assert_eq!(line, "limits [held_out] FAIL: no held-out point was checked");
        let stopped = PointReport {
            point: "ss 100 degC".into(),
            errors: Vec::new(),
            problems: vec!["the reference run failed".into()],
        };
        assert_eq!(stopped.summary(&limits()), "held-out ss 100 degC FAIL: the reference run failed");
        let (line, pass) = section_line(&[report(&[1000.0], &[1000.0]), stopped], &limits());
        assert!(!pass);
        assert!(line.contains("1 of 2 points failed (ss 100 degC)"), "{line}");
        let empty = PointReport {
            point: "tt 70 degC".into(),
            errors: Vec::new(),
            problems: Vec::new(),
        };
        assert!(!empty.pass());
    }
}
