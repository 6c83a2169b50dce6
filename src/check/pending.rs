use anyhow::{bail, Context, Result};
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct PendingRow {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pending {
    pub rows: Vec<PendingRow>,
}

pub fn read_pending(path: &Path) -> Result<Pending> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read pending list {}", path.display()))?;
    parse_pending(&text).with_context(|| format!("in {}", path.display()))
}

pub fn parse_pending(text: &str) -> Result<Pending> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let (key, reason) = trimmed
            .split_once(char::is_whitespace)
            .map(|(k, r)| (k, r.trim()))
            .unwrap_or((trimmed, ""));
        if reason.is_empty() {
            bail!("line {}: row {key} gives no reason", index + 1);
        }
        rows.push(PendingRow {
            line: index + 1,
            key: key.to_string(),
            reason: reason.to_string(),
        });
    }
    Ok(Pending { rows })
}

impl Pending {
    // rows that name an accuracy check, which may never stand open
    pub fn accuracy_rows(&self) -> Vec<String> {
        self.rows
            .iter()
            .filter_map(|row| {
                accuracy_id(&row.key).map(|id| format!("line {}: row {} names {id}", row.line, row.key))
            })
            .collect()
    }

    pub fn find(&self, key: &str) -> Option<&PendingRow> {
        self.rows.iter().find(|row| row.key == key)
    }
}

/// The accuracy check that a pending key (NAME:CHECK or NAME:CHECK:ITEM) names, if any: one of
/// the project's own, the sign-off's `reference`, or the delay and slew items of its `arcs`.
pub fn accuracy_id(key: &str) -> Option<String> {
    for part in key.split(':') {
        let normal: String = part
            .to_ascii_lowercase()
            .chars()
            .filter(|c| *c != '-' && *c != '_')
            .collect();
        let own = match normal.as_str() {
            "heldout" => "held_out",
            "writtenliberty" => "written_liberty",
            "kitmedian" => "kit_median",
            "timingheldout" => "timing_held_out",
            "timedpaths" => "timed_paths",
            _ => continue,
        };
        return Some(format!("the project's accuracy check {own}"));
    }

    let mut parts = key.splitn(3, ':');
    let _name = parts.next();
    let check = parts.next()?.to_ascii_lowercase();
    let item = parts.next().map(str::to_ascii_lowercase);
    if check.contains('*') {
        return Some(format!("every sign-off check ({check}), reference and arcs among them"));
    }
    if check == "reference" {
        return Some("the sign-off accuracy check reference".to_string());
    }
    if check == "arcs" {
        match item {
            None => return Some("the sign-off check arcs with its delay and slew items".to_string()),
            Some(item) if item.contains('*') || item.contains("/delay") || item.contains("/slew") => {
                return Some(format!("sign-off arcs item {item}, which can be a delay or slew item"))
            }
            Some(_) => {}
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::limits::NOT_BUILT;

    fn project(path: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    const ORDINARY: &str = "# open items\n\notis:liberty:DFFLQNx1_ASAP7_75t_R/*/present  not built yet\notis:kit:offset    tool: the class bound is the project's own\n";

    #[test]
    fn pending_rows() {
        let pending = parse_pending(ORDINARY).unwrap();
        assert_eq!(pending.rows.len(), 2);
        assert_eq!(pending.rows[1].line, 4);
        assert!(pending.accuracy_rows().is_empty());

        for key in [
            "otis:heldout:tt_40",
            "otis:arcs:*",
            "otis:arcs",
            "otis:reference",
            "otis:arcs:DFFHQNx2_ASAP7_75t_R/tt_25/delay/*",
            "otis:arcs:DFFHQNx2_ASAP7_75t_R/tt_25/slew/rise",
            "otis:arcs:*/tt_90/*",
            "otis:*:DFFHQNx2_ASAP7_75t_R/tt_25/present",
            "plan:Held-Out",
            "x:kit_median",
            "otis:held_out",
            "written_liberty",
            "otis:WRITTEN-LIBERTY:tt_90",
            "Kit-Median",
        ] {
            let pending = parse_pending(&format!("{ORDINARY}{key}   waiting for the reference runs\n")).unwrap();
            let rows = pending.accuracy_rows();
            assert_eq!(rows.len(), 1, "{key}");
            assert!(rows[0].contains("line 5") && rows[0].contains(key), "{}", rows[0]);
        }
        assert!(accuracy_id("otis:heldout:tt_40").unwrap().contains("held_out"));
        assert!(accuracy_id("otis:reference").unwrap().contains("reference"));

        for key in [
            "otis:arcs:DFFHQNx2_ASAP7_75t_R/tt_25/leakage/mean",
            "otis:arcs:DFFHQNx2_ASAP7_75t_R/tt_25/capacitance/CLK",
            "plan:temperature-grid",
            "plan:kit-comparison",
            "otis:held_out_extra",
            "otis:references",
        ] {
            assert_eq!(accuracy_id(key), None, "{key}");
        }

        let text = message(parse_pending("otis:liberty:DFFHQNx2_ASAP7_75t_R/tt_25/present\n"));
        assert!(text.contains("line 1") && text.contains("no reason"), "{text}");
        assert!(read_pending(&project("signoff/absent_pending")).is_err());
    }

    #[test]
    fn timing_gates_never_stand_open() {
        for key in [
            "otis:timing_held_out",
            "plan:Timing-Held-Out",
            "TIMINGHELDOUT",
            "x:timing-held_out:DFFHQNx2_ASAP7_75t_R/tt_25",
            "otis:timed_paths",
            "plan:next-release:Timed-Paths",
            "timedpaths",
            "x:TIMED_PATHS:tt_90",
        ] {
            let pending = parse_pending(&format!("{ORDINARY}{key}   waiting for the path runs\n")).unwrap();
            let rows = pending.accuracy_rows();
            assert_eq!(rows.len(), 1, "{key}");
            assert!(rows[0].contains("line 5") && rows[0].contains(key), "{}", rows[0]);
        }
        assert!(accuracy_id("plan:Timing-Held-Out").unwrap().ends_with("timing_held_out"));
        assert!(accuracy_id("x:TIMED_PATHS:tt_90").unwrap().ends_with("timed_paths"));

        // A row that names the part that builds a gate is not the gate
        for key in [
            "plan:next-release:arcs",
            "plan:next-release:path-decks",
            "otis:timing",
            "otis:timing_held",
            "otis:timed_path",
            "otis:timed_paths_extra",
            "otis:held_out_timing",
            "plan:timed-paths-design",
        ] {
            assert_eq!(accuracy_id(key), None, "{key}");
        }
    }

    #[test]
    fn project_pending_list() {
        let pending = read_pending(&project("signoff/pending")).unwrap();
        assert_eq!(pending.accuracy_rows(), Vec::<String>::new());
        for (_, row) in NOT_BUILT {
            assert!(pending.find(row).is_some(), "{row}");
            assert_eq!(accuracy_id(row), None, "{row}");
        }
    }
}
