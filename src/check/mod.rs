pub mod error;
pub mod held_out;
pub mod identity;
pub mod kit_median;
pub mod limits;
pub mod pending;
pub mod report_power;
pub mod written;

use crate::check::held_out::PointReport;
use crate::check::identity::closest_text;
use crate::check::kit_median::KitMedianReport;
use crate::check::limits::{Limits, NOT_BUILT, SECTIONS};
use crate::check::pending::Pending;
use crate::check::report_power::PowerTotals;
use crate::check::written::WrittenTotals;

// STATUS OF EACH SECTION

pub fn section_status(
    pending: &Pending,
    pending_name: &str,
    written: &WrittenTotals,
    power: &PowerTotals,
    held: &[PointReport],
    kit: &KitMedianReport,
    limits: &Limits,
) -> Vec<(String, bool)> {
    let mut lines = Vec::new();
    for section in SECTIONS {
        if section == "held_out" {
            lines.push(held_out::section_line(held, &limits.held_out));
            continue;
        }
        if section == "kit_median" {
            lines.push((kit.section_line(), kit.pass()));
            continue;
        }
        if section == "report_power" {
            lines.push(power.section_line(limits.report_power.relative_error));
            continue;
        }
        if let Some((_, row)) = NOT_BUILT.iter().find(|(name, _)| *name == section) {
            match pending.find(row) {
                Some(found) => lines.push((
                    format!(
                        "limits [{section}] not built yet: open as {row} (line {} of {pending_name})",
                        found.line
                    ),
                    true,
                )),
                None => lines.push((
                    format!("limits [{section}] FAIL: not built yet, and {pending_name} has no row {row}"),
                    false,
                )),
            }
            continue;
        }
        let bound = &limits.written_liberty;
        let line = match &written.worst {
            Some((library, worst)) if written.pass() => format!(
                "limits [{section}] PASS: worst error {:.3}% of the reference ({library} {} {}), bound {}% or {} pA; {} groups of {} states in {} libraries; {} partner pairs judged, {} not judged{}",
                100.0 * worst.share(),
                worst.cell,
                worst.state.label(),
                bound.worst_error_pct,
                bound.floor_pa,
                written.groups,
                written.states,
                written.libraries,
                written.judged,
                written.not_judged,
                closest_text(&written.closest)
            ),
            Some((library, worst)) => format!(
                "limits [{section}] FAIL: {} of {} libraries failed ({}); worst error {:.3}% of the reference ({library} {} {}), bound {}% or {} pA",
                written.failed.len(),
                written.libraries,
                written.failed.join(", "),
                100.0 * worst.share(),
                worst.cell,
                worst.state.label(),
                bound.worst_error_pct,
                bound.floor_pa
            ),
            None if written.libraries > 0 => format!(
                "limits [{section}] FAIL: no library of {} could be compared ({})",
                written.libraries,
                written.failed.join(", ")
            ),
            None => format!("limits [{section}] FAIL: no library was checked"),
        };
        lines.push((line, written.pass()));
    }
    lines
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::limits::{parse_limits, tests::LIMITS};
    use crate::check::pending::parse_pending;
    use crate::check::written::tests::{limits as bound, references, report_with, run, written_text, TT_25};
    use crate::check::written::{compare_written, decode_library};
    use crate::checksum::testing::scratch;
    use crate::liberty;
    use crate::check::kit_median::judge;
    use crate::config::Flavour;
    use crate::kit_compare::tests::cell_at;
    use crate::kit_compare::{KitComparison, Source};
    use crate::kit_offset::ClassBound;
    use crate::states::tests::dff;
    use crate::check::report_power::Compared;

    const PARTS: &str = "plan:next-release:arcs   charge tables and arcs\nplan:next-release:path-decks   ngspice of whole paths\n";

    /// One library whose report_power states all lie within the bound.
    fn power() -> PowerTotals {
        let worst = Compared {
            cell: "DFFHQNx2_ASAP7_75t_R".into(),
            state: dff_states()[4].clone(),
            instance: "qn_rise_reg".into(),
            reported: 2.0002e-10,
            solver: 2e-10,
        };
        PowerTotals {
            libraries: 1,
            compared: 52,
            unselectable: 34,
            failed: Vec::new(),
            worst: Some(("otis_seq_R_tt_0p70v_25c".into(), worst)),
        }
    }

    fn dff_states() -> Vec<crate::states::State> {
        crate::states::enumerate(&dff()).unwrap()
    }

    // one passing library and one passing held-out point
    fn passing() -> (Limits, WrittenTotals, Vec<PointReport>) {
        let spec = dff();
        let limits = parse_limits(LIMITS).unwrap();
        let mut totals = WrittenTotals::default();
        totals.add(&report_with(&spec, "otis_seq_R_tt_0p70v_25c", 1030.0));
        let held = vec![PointReport {
            point: "tt 40 degC".into(),
            errors: vec![report_with(&spec, "", 1010.0).worst],
            problems: Vec::new(),
        }];
        (limits, totals, held)
    }

    /// The kit median of one cell at the given errors, against a made-up class bound of 50%.
    fn kit(errors: &[f64]) -> KitMedianReport {
        let comparison = KitComparison {
            cells: vec![cell_at("DFFHQNx2_ASAP7_75t_L", Flavour::L, Source::Written, errors)],
            problems: Vec::new(),
        };
        let bound = ClassBound {
            bound_pct: 50.0,
            needed_pct: 43.0,
            widened: true,
            reason: "a made-up study needs 43%".into(),
        };
        judge(comparison, Ok(bound), 25.0, &parse_pending("").unwrap(), "signoff/pending", &["tt_25".to_string()])
    }

    #[test]
    fn section_lines() {
        let spec = dff();
        let (limits, mut totals, held) = passing();
        let pending = parse_pending(PARTS).unwrap();
        let passed = kit(&[-0.375]);
        let lines = section_status(&pending, "signoff/pending", &totals, &power(), &held, &passed, &limits);
        assert_eq!(lines.len(), 7);
        assert!(lines.iter().all(|(_, pass)| *pass), "{lines:?}");
        assert_eq!(lines[0].0, "limits [held_out] PASS: worst error 1.000% of the reference (tt 40 degC DFFHQNx2_ASAP7_75t_R CLK0_D0_IQ0), bound 5% or 1 pA; 1 states at 1 points");
        assert!(lines[1].0.starts_with("limits [written_liberty] PASS: worst error 3.000% of the reference (otis_seq_R_tt_0p70v_25c DFFHQNx2_ASAP7_75t_R CLK0_D0_IQ0)"), "{}", lines[1].0);
        assert!(lines[2].0.starts_with("limits [kit_median] PASS: 1 cells and flavours written at TT 25 degC within the bound in force, 50%, against the specification's 25%, medians 37.5%"), "{}", lines[2].0);
        assert_eq!(lines[3].0, "limits [report_power] PASS: worst error +0.0100% (otis_seq_R_tt_0p70v_25c DFFHQNx2_ASAP7_75t_R CLK1_D0_IQ0), bound 0.1%; 52 states compared in 1 libraries, 34 that OpenSTA cannot select");

        // A library that report_power fails fails its section alone
        let mut failed = power();
        failed.add_failed("otis_seq_L_tt_0p70v_25c");
        let lines = section_status(&pending, "signoff/pending", &totals, &failed, &held, &passed, &limits);
        let failing: Vec<&str> = lines.iter().filter(|(_, pass)| !pass).map(|(line, _)| line.as_str()).collect();
        assert_eq!(failing.len(), 1);
        assert!(failing[0].starts_with("limits [report_power] FAIL: 1 of 2 libraries failed (otis_seq_L_tt_0p70v_25c)"), "{}", failing[0]);

        // The kit median stands on no row, and a median past the bound fails it alone
        let missed = kit(&[-0.5001]);
        let lines = section_status(&parse_pending(PARTS).unwrap(), "signoff/pending", &totals, &power(), &held, &missed, &limits);
        let failed: Vec<&str> = lines.iter().filter(|(_, pass)| !pass).map(|(line, _)| line.as_str()).collect();
        assert_eq!(failed, ["limits [kit_median] FAIL: DFFHQNx2_ASAP7_75t_L median 50.0% misses the bound in force, 50%"]);

        // The held-out check never stands on the pending list
        let pending = parse_pending(&format!("plan:temperature-grid   tables\n{PARTS}")).unwrap();
        let lines = section_status(&pending, "signoff/pending", &totals, &power(), &[], &passed, &limits);
        assert_eq!(lines[0], ("limits [held_out] FAIL: no held-out point was checked".to_string(), false));

        // A failed library, and no library at all
        totals.add(&report_with(&spec, "otis_seq_R_tt_0p70v_90c", 1060.0));
        let lines = section_status(&pending, "signoff/pending", &totals, &power(), &held, &passed, &limits);
        assert!(!lines[1].1);
        assert!(lines[1].0.starts_with("limits [written_liberty] FAIL: 1 of 2 libraries failed (otis_seq_R_tt_0p70v_90c); worst error 6.000%"), "{}", lines[1].0);
        let lines = section_status(&pending, "signoff/pending", &WrittenTotals::default(), &power(), &held, &passed, &limits);
        assert_eq!(lines[1], ("limits [written_liberty] FAIL: no library was checked".to_string(), false));
    }
    /// The written_liberty line of the checks and its verdict.
    fn written_status(totals: &WrittenTotals) -> (String, bool) {
        let spec = dff();
        let held = vec![PointReport {
            point: "tt 40 degC".into(),
            errors: vec![report_with(&spec, "", 1010.0).worst],
            problems: Vec::new(),
        }];
        let lines = section_status(&parse_pending(PARTS).unwrap(), "signoff/pending", totals, &power(), &held, &kit(&[-0.3]), &parse_limits(LIMITS).unwrap());
        assert!(lines.iter().filter(|(line, _)| !line.starts_with("limits [written_liberty]")).all(|(_, pass)| *pass));
        lines.into_iter().find(|(line, _)| line.starts_with("limits [written_liberty]")).unwrap()
    }

    #[test]
    fn library_fault_alone_fails_the_check() {
        // Every value on its reference, and nom_temperature 90 where the run's is 25
        let spec = dff();
        let text = written_text(&spec, &TT_25).replacen("nom_temperature : 25;", "nom_temperature : 90;", 1);
        let decoded = decode_library(&liberty::read(&text).unwrap(), &[&spec], &run()).unwrap();
        let report = compare_written(&decoded, &references(&spec, &TT_25), &bound()).unwrap();
        assert!(report.failures.is_empty() && report.mistaken.is_empty());
        assert_eq!(report.problems, ["nom_temperature is 90 in the library and 25 in the run"]);

        let mut totals = WrittenTotals::default();
        totals.add(&report);
        let (line, pass) = written_status(&totals);
        assert!(!pass);
        assert!(line.starts_with("limits [written_liberty] FAIL: 1 of 1 libraries failed (otis_seq_R_tt_0p70v_25c)"), "{line}");
    }

    #[test]
    fn unreadable_library_fails_the_check() {
        let spec = dff();
        let folder = scratch("check", "unreadable");
        let text = written_text(&spec, &TT_25);
        let good = folder.join("good.lib");
        std::fs::write(&good, &text).unwrap();
        let garbled = folder.join("garbled.lib");
        std::fs::write(&garbled, text.strip_suffix("}\n").unwrap()).unwrap();
        let undecoded = folder.join("undecoded.lib");
        std::fs::write(&undecoded, text.replacen("\"!CLK & !D & !IQ\"", "\"!CLK & & !IQ\"", 1)).unwrap();

        for (path, expected) in [
            (garbled, "unbalanced"),
            (undecoded, "!CLK & & !IQ"),
            (folder.join("missing.lib"), "cannot read written library"),
        ] {
            // One library compared and passing, then one that cannot be read
            let mut totals = WrittenTotals::default();
            let decoded = totals.read_library(&good, &[&spec], &run()).unwrap();
            totals.add(&compare_written(&decoded, &references(&spec, &TT_25), &bound()).unwrap());
            assert!(written_status(&totals).1);

            let line = totals.read_library(&path, &[&spec], &run()).unwrap_err();
            assert!(line.starts_with("written-liberty otis_seq_R_tt_0p70v_25c FAIL: "), "{line}");
            assert!(line.contains(expected) && line.contains(&path.display().to_string()), "{line}");
            let (line, pass) = written_status(&totals);
            assert!(!pass);
            assert!(line.starts_with("limits [written_liberty] FAIL: 1 of 2 libraries failed"), "{line}");

            // The only library of the run
            let mut totals = WrittenTotals::default();
            assert!(totals.read_library(&path, &[&spec], &run()).is_err());
            assert_eq!(
                written_status(&totals),
                ("limits [written_liberty] FAIL: no library of 1 could be compared (otis_seq_R_tt_0p70v_25c)".to_string(), false)
            );
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn next_release_sections_stand_on_their_parts() {
        let (limits, totals, held) = passing();
        let kit = kit(&[-0.3]);
        let lines = section_status(&parse_pending(PARTS).unwrap(), "signoff/pending", &totals, &power(), &held, &kit, &limits);
        assert_eq!(
            lines[4..],
            [
                ("limits [capacitance] not built yet: open as plan:next-release:arcs (line 1 of signoff/pending)".to_string(), true),
                ("limits [timing_held_out] not built yet: open as plan:next-release:arcs (line 1 of signoff/pending)".to_string(), true),
                ("limits [timed_paths] not built yet: open as plan:next-release:path-decks (line 2 of signoff/pending)".to_string(), true),
            ]
        );

        // Without the arcs row both of its checks fail, and only they
        let pending = parse_pending(&PARTS.replace("plan:next-release:arcs   charge tables and arcs\n", "")).unwrap();
        let lines = section_status(&pending, "signoff/pending", &totals, &power(), &held, &kit, &limits);
        let failed: Vec<&str> = lines.iter().filter(|(_, pass)| !pass).map(|(line, _)| line.as_str()).collect();
        assert_eq!(
            failed,
            [
                "limits [capacitance] FAIL: not built yet, and signoff/pending has no row plan:next-release:arcs",
                "limits [timing_held_out] FAIL: not built yet, and signoff/pending has no row plan:next-release:arcs",
            ]
        );

        // Without the path decks row
        let pending = parse_pending(&PARTS.replace("plan:next-release:path-decks   ngspice of whole paths\n", "")).unwrap();
        let lines = section_status(&pending, "signoff/pending", &totals, &power(), &held, &kit, &limits);
        let failed: Vec<&str> = lines.iter().filter(|(_, pass)| !pass).map(|(line, _)| line.as_str()).collect();
        assert_eq!(
            failed,
            ["limits [timed_paths] FAIL: not built yet, and signoff/pending has no row plan:next-release:path-decks"]
        );
    }
}
