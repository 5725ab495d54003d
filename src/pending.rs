//! signoff/pending against the run: the one list of what is unmet or not built. Its rows stand under
//! the name `gauge-sgp` (`gauge-sgp:cards:DEVICE/SECTION[/TEMP]/present`, `gauge-sgp:todo:ITEM`).
//! CI fails when an accuracy gate (a `:spec:` row) stands on it, when the `gauge-sgp:cards:` keys are
//! not exactly the run's missed (device, section[, temperature]) keys, or when a (device, section) of
//! the scope is neither written nor listed. Reasons are text for people and are never compared.

use crate::error::CantRun;
use crate::kit;
use std::collections::BTreeSet;

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
    pub line: usize,
}

fn key_ok(key: &str) -> bool {
    let parts: Vec<&str> = key.splitn(3, ':').collect();
    parts.len() >= 2 && parts.iter().all(|p| !p.is_empty() && !p.chars().any(char::is_whitespace))
}

/// The rows of the file: `KEY reason...`, blank lines and `#` comments aside. A key that is not
/// NAME:CHECK[:ITEM], or a reason of fewer than three words, is an error.
pub fn parse(text: &str) -> Result<Vec<Row>, CantRun> {
    let mut rows = Vec::new();
    for (i, line) in text.lines().enumerate() {
        let t = line.trim();
        if t.is_empty() || t.starts_with('#') {
            continue;
        }
        let (key, reason) = t.split_once(char::is_whitespace).unwrap_or((t, ""));
        let reason = reason.trim();
        if !key_ok(key) {
            return crate::cant!("pending line {}: '{key}' is not NAME:CHECK or NAME:CHECK:ITEM", i + 1);
        }
        if reason.split_whitespace().count() < 3 {
            return crate::cant!("pending line {}: the row {key} needs a reason of three words or more", i + 1);
        }
        rows.push(Row { key: key.to_string(), reason: reason.to_string(), line: i + 1 });
    }
    Ok(rows)
}

/// `DEVICE/SECTION` or `DEVICE/SECTION/TEMP` (DEVICE short) of each miss in build/misses.tsv.
pub fn miss_keys(tsv: &str) -> Result<BTreeSet<String>, CantRun> {
    let mut keys = BTreeSet::new();
    for (i, line) in tsv.lines().enumerate() {
        if line.starts_with('#') || line.trim().is_empty() {
            continue;
        }
        let f: Vec<&str> = line.split('\t').collect();
        if f.len() != 7 || f[0].is_empty() || f[1].is_empty() || (!f[2].is_empty() && f[2].parse::<f64>().is_err()) {
            return crate::cant!("misses.tsv line {}: not a miss row: {line}", i + 1);
        }
        let device = kit::short_name(f[0]);
        keys.insert(if f[2].is_empty() { format!("{device}/{}", f[1]) } else { format!("{device}/{}/{}", f[1], f[2]) });
    }
    Ok(keys)
}

/// Every fault of the list against the run; empty when the list is consistent. `written(device,
/// section)` tells whether the run's card of a (device, full name) and section exists.
pub fn check(rows: &[Row], misses: &BTreeSet<String>, written: &dyn Fn(&str, &str) -> bool) -> Vec<String> {
    let mut faults = Vec::new();
    let mut seen = BTreeSet::new();
    let mut cards = BTreeSet::new();
    for r in rows {
        if !seen.insert(r.key.as_str()) {
            faults.push(format!("line {}: {} is listed twice", r.line, r.key));
        }
        let parts: Vec<&str> = r.key.splitn(3, ':').collect();
        if parts[1] == "spec" {
            faults.push(format!("line {}: {} is an accuracy gate (a spec row); it fails CI when missed and never stands on this list", r.line, r.key));
        }
        if parts[0] == "gauge-sgp" && parts[1] == "cards" {
            match parts.get(2).and_then(|item| item.strip_suffix("/present")) {
                Some(k) => {
                    cards.insert(k.to_string());
                }
                None => faults.push(format!("line {}: {} is not gauge-sgp:cards:DEVICE/SECTION[/TEMP]/present", r.line, r.key)),
            }
        }
    }
    for k in misses.difference(&cards) {
        faults.push(format!("the run missed {k}, and no gauge-sgp:cards:{k}/present row lists it"));
    }
    for k in cards.difference(misses) {
        faults.push(format!("gauge-sgp:cards:{k}/present is listed, and the run did not miss {k}"));
    }
    for d in kit::DEVICES {
        for s in kit::DETERMINISTIC {
            let short = kit::short_name(d);
            let listed = cards.contains(&format!("{short}/{s}")) || seen.contains(format!("gauge-sgp:todo:section/{s}").as_str());
            if !written(d, s) && !listed {
                faults.push(format!("{short} at {s} is neither written nor listed (gauge-sgp:cards:{short}/{s}/present or gauge-sgp:todo:section/{s})"));
            }
        }
    }
    faults
}

#[cfg(test)]
mod tests {
    use super::*;

    const TODO: &str = "gauge-sgp:todo:section/sf  not built in this release yet\n";

    fn all_but_tt() -> String {
        kit::DETERMINISTIC.iter().filter(|s| **s != "tt").map(|s| format!("gauge-sgp:todo:section/{s}  not built in this release\n")).collect()
    }

    fn tt_written(_d: &str, s: &str) -> bool {
        s == "tt"
    }

    #[test]
    fn a_consistent_list_passes() {
        let rows = parse(&all_but_tt()).unwrap();
        assert!(check(&rows, &BTreeSet::new(), &tt_written).is_empty());
    }

    #[test]
    fn a_spec_row_fails() {
        let text = format!("{}pnp_05v5_W0p68L0p68:spec:cbe_err  missed by a wide margin\n", all_but_tt());
        let f = check(&parse(&text).unwrap(), &BTreeSet::new(), &tt_written);
        assert_eq!(f.len(), 1, "{f:?}");
        assert!(f[0].contains("accuracy gate"));
    }

    #[test]
    fn cards_rows_must_equal_the_misses_in_both_directions() {
        let miss: BTreeSet<String> = ["pnp_05v5_W0p68L0p68/tt".to_string()].into();
        let listed = format!("{}gauge-sgp:cards:pnp_05v5_W0p68L0p68/tt/present  cbe_err_pct 7.1 over 5\n", all_but_tt());
        // The miss listed: consistent (the card is not written, the row covers it).
        let small_missing = |d: &str, s: &str| s == "tt" && !d.ends_with("W0p68L0p68");
        assert!(check(&parse(&listed).unwrap(), &miss, &small_missing).is_empty());
        // A miss not listed.
        assert_eq!(check(&parse(&all_but_tt()).unwrap(), &miss, &tt_written).len(), 1);
        // A row with no miss behind it.
        assert_eq!(check(&parse(&listed).unwrap(), &BTreeSet::new(), &tt_written).len(), 1);
    }

    #[test]
    fn a_section_neither_written_nor_listed_fails() {
        let rows = parse(TODO).unwrap();
        // sf listed; tt written; the other seven sections of both devices are neither.
        assert_eq!(check(&rows, &BTreeSet::new(), &tt_written).len(), 14);
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse("gauge-sgp  no check named here\n").is_err());
        assert!(parse("gauge-sgp:todo:x  two words\n").is_err());
        assert!(parse("gauge-sgp::x  three words here\n").is_err());
        assert!(miss_keys("dev\ttt\n").is_err());
        assert!(miss_keys("dev\ttt\thot\tf\t1\tb\tat\n").is_err());
    }

    #[test]
    fn miss_keys_are_short_names_with_the_temperature_when_given() {
        let k = miss_keys("# header\nsky130_fd_pr__pnp_05v5_W0p68L0p68\ttt\t\tcbe_err_pct\t7\tmax 5\tx\nsky130_fd_pr__pnp_05v5_W0p68L0p68\ttt\t-40\tvbe_err_mv\t2\tmax 1\ty\n").unwrap();
        assert_eq!(k.into_iter().collect::<Vec<_>>(), vec!["pnp_05v5_W0p68L0p68/tt".to_string(), "pnp_05v5_W0p68L0p68/tt/-40".to_string()]);
    }

    #[test]
    fn a_row_listed_twice_fails() {
        let text = format!("{}{}", all_but_tt(), TODO);
        assert_eq!(check(&parse(&text).unwrap(), &BTreeSet::new(), &tt_written).len(), 1);
    }
}
