// =============================================================================
// pending.rs    The list of unmet figures against the run
// =============================================================================

use crate::error::CantRun;
use crate::kit;
use std::collections::BTreeSet;

/// The project's own rows stand under this name, which signoff ignores.
pub const PROJECT: &str = "gauge-sgp";

/// A reason with this start marks a fault of the signoff command itself.
pub const TOOL: &str = "tool:";

// -----------------------------------------------------------------------------
// Rows of signoff/pending
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
    pub line: usize,
}

impl Row {
    pub fn name(&self) -> &str {
        self.key.split(':').next().unwrap_or("")
    }

    pub fn is_tool(&self) -> bool {
        self.reason.starts_with(TOOL)
    }
}

fn key_ok(key: &str) -> bool {
    let parts: Vec<&str> = key.splitn(3, ':').collect();
    parts.len() >= 2 && parts.iter().all(|p| !p.is_empty() && !p.chars().any(char::is_whitespace))
}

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

// -----------------------------------------------------------------------------
// Miss files
// -----------------------------------------------------------------------------

/// Column heads of build/misses.tsv and of each build/misses/DEVICE/SECTION.tsv.
pub const MISS_HEAD: &str = "# device\tsection\ttemp\tfigure\tvalue\tbound\tat";

/// One row of a miss file, as written.
#[derive(Debug, Clone, PartialEq)]
pub struct MissRow {
    pub device: String,
    pub section: String,
    pub temp: String,
    pub figure: String,
    pub value: String,
    pub bound: String,
    pub at: String,
}

impl MissRow {
    /// The (device, section) key, short device name.
    pub fn key(&self) -> String {
        format!("{}/{}", kit::short_name(&self.device), self.section)
    }

    /// `MISS DEVICE SECTION[/TEMP] FIGURE VALUE (bound B) at WHERE`
    pub fn line(&self) -> String {
        let corner = if self.temp.is_empty() { self.section.clone() } else { format!("{}/{}", self.section, self.temp) };
        format!("MISS {} {} {} {} (bound {}) at {}", self.device, corner, self.figure, self.value, self.bound, self.at)
    }
}

pub fn miss_rows(tsv: &str, what: &str) -> Result<Vec<MissRow>, CantRun> {
    let mut rows = Vec::new();
    for (i, line) in tsv.lines().enumerate() {
        if line.starts_with('#') || line.trim().is_empty() {
            continue;
        }
        let f: Vec<&str> = line.split('\t').collect();
        let garbled = f.len() != 7
            || f[..2].iter().chain(&f[3..6]).any(|x| x.trim().is_empty())
            || (!f[2].is_empty() && f[2].parse::<f64>().is_err());
        if garbled {
            return crate::cant!("{what} line {}: not a miss row: {line}", i + 1);
        }
        rows.push(MissRow {
            device: f[0].into(),
            section: f[1].into(),
            temp: f[2].into(),
            figure: f[3].into(),
            value: f[4].into(),
            bound: f[5].into(),
            at: f[6].into(),
        });
    }
    Ok(rows)
}

/// `DEVICE/SECTION` of each miss: a miss at any temperature is a miss of the (device, section).
pub fn miss_keys(tsv: &str) -> Result<BTreeSet<String>, CantRun> {
    Ok(miss_rows(tsv, "misses.tsv")?.iter().map(MissRow::key).collect())
}

// -----------------------------------------------------------------------------
// The list against the run
// -----------------------------------------------------------------------------

/// What the run left under build/ for one (device, section).
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Outputs {
    pub card: bool,
    pub rejected: bool,
}

/// Every fault of the list against the run, empty when consistent. `outputs` takes the full device
/// name and the section.
pub fn check(rows: &[Row], misses: &BTreeSet<String>, outputs: &dyn Fn(&str, &str) -> Outputs) -> Vec<String> {
    let mut faults = Vec::new();
    let mut seen = BTreeSet::new();
    let mut cards = BTreeSet::new();

    // each row alone
    for r in rows {
        if !seen.insert(r.key.as_str()) {
            faults.push(format!("line {}: {} is listed twice", r.line, r.key));
        }
        let parts: Vec<&str> = r.key.splitn(3, ':').collect();
        if parts[1] == "spec" {
            faults.push(format!("line {}: {} is an accuracy gate (a spec row); it fails CI when missed and never stands on this list", r.line, r.key));
        } else if r.name() != PROJECT && !r.is_tool() {
            faults.push(format!("line {}: {} stands under a configuration's name and its reason does not start with '{TOOL}'; only a fault of the signoff command may stand there", r.line, r.key));
        }
        if r.name() != PROJECT {
            continue;
        }
        match (parts[1], parts.get(2)) {
            ("cards", item) => match item.and_then(|i| i.strip_suffix("/present")).filter(|k| k.split('/').count() == 2) {
                Some(k) => {
                    cards.insert(k.to_string());
                }
                None => faults.push(format!("line {}: {} is not gauge-sgp:cards:DEVICE/SECTION/present (a card is listed whole, never by temperature)", r.line, r.key)),
            },
            ("todo", Some(item)) => {
                if let Some(s) = item.strip_prefix("section/") {
                    for d in kit::DEVICES {
                        let o = outputs(d, s);
                        if o.card || o.rejected {
                            faults.push(format!("line {}: {} says section {s} is not run, and {} has a {} card there", r.line, r.key, kit::short_name(d), if o.card { "written" } else { "rejected" }));
                        }
                    }
                }
            }
            _ => {}
        }
    }

    // cards rows against the misses
    for k in misses.difference(&cards) {
        faults.push(format!("the run missed {k}, and no gauge-sgp:cards:{k}/present row lists it"));
    }
    for k in cards.difference(misses) {
        faults.push(format!("gauge-sgp:cards:{k}/present is listed, and the run did not miss {k}"));
    }

    // scope
    for d in kit::DEVICES {
        let short = kit::short_name(d);
        for s in kit::DETERMINISTIC {
            let key = format!("{short}/{s}");
            let o = outputs(d, s);
            let listed = cards.contains(&key) || seen.contains(format!("gauge-sgp:todo:section/{s}").as_str());
            if !o.card && !listed {
                faults.push(format!("{short} at {s} is neither written nor listed (gauge-sgp:cards:{key}/present or gauge-sgp:todo:section/{s})"));
            }
            if o.card && cards.contains(&key) {
                faults.push(format!("gauge-sgp:cards:{key}/present is listed, and its card is written"));
            }
            if o.card && misses.contains(&key) {
                faults.push(format!("{key} has a written card and a miss"));
            }
        }
    }
    faults
}

// -----------------------------------------------------------------------------
// Verdict of one signoff run
// -----------------------------------------------------------------------------

/// Whether a row's NAME takes in the configuration: the same name, a glob with `*`, or the name
/// narrowed to one of its variants.
pub fn applies(name: &str, config: &str) -> bool {
    name == config || name.strip_prefix(config).is_some_and(|v| v.starts_with('-')) || (name.contains('*') && glob(name, config))
}

fn glob(pattern: &str, text: &str) -> bool {
    let parts: Vec<&str> = pattern.split('*').collect();
    let (first, last) = (parts[0], parts[parts.len() - 1]);
    if !text.starts_with(first) || text.len() < first.len() + last.len() || !text.ends_with(last) {
        return false;
    }
    let mut rest = &text[first.len()..text.len() - last.len()];
    for p in &parts[1..parts.len() - 1] {
        match rest.find(p) {
            Some(i) => rest = &rest[i + p.len()..],
            None => return false,
        }
    }
    true
}

/// Signed off only on `SIGNOFF PASS CONFIG`, or `SIGNOFF OPEN CONFIG` while every row under the
/// configuration's name is a fault of the signoff command itself.
pub fn verdict(log: &str, config: &str, rows: &[Row]) -> Result<String, String> {
    let last = log.lines().map(str::trim).filter(|l| !l.is_empty()).last().unwrap_or("");
    let words: Vec<&str> = last.split_whitespace().collect();
    let named = words.get(2).map(|w| w.trim_end_matches(':')) == Some(config);
    match (words.first(), words.get(1)) {
        (Some(&"SIGNOFF"), Some(&"PASS")) if named => Ok(format!("{config}: SIGNOFF PASS")),
        (Some(&"SIGNOFF"), Some(&"OPEN")) if named => {
            let open: Vec<String> = rows.iter().filter(|r| applies(r.name(), config) && !r.is_tool()).map(|r| format!("{} ({})", r.key, r.reason)).collect();
            if open.is_empty() {
                Ok(format!("{config}: SIGNOFF OPEN, every open row is a fault of the signoff command ('{TOOL}')"))
            } else {
                Err(format!("{config}: SIGNOFF OPEN on rows that are not faults of the signoff command: {}", open.join("; ")))
            }
        }
        _ if last.is_empty() => Err(format!("{config}: signoff printed no verdict")),
        _ => Err(format!("{config}: not signed off, the last line is `{last}`")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "sky130_fd_pr__pnp_05v5_W0p68L0p68";

    fn all_but_tt() -> String {
        kit::DETERMINISTIC.iter().filter(|s| **s != "tt").map(|s| format!("gauge-sgp:todo:section/{s}  not built in this release\n")).collect()
    }

    fn tt_written(_d: &str, s: &str) -> Outputs {
        Outputs { card: s == "tt", rejected: false }
    }

    fn with(extra: &str) -> Vec<Row> {
        parse(&format!("{}{extra}", all_but_tt())).unwrap()
    }

    fn keys(k: &[&str]) -> BTreeSet<String> {
        k.iter().map(|s| s.to_string()).collect()
    }

    // list against the run

    #[test]
    fn a_consistent_list_passes() {
        assert!(check(&with(""), &BTreeSet::new(), &tt_written).is_empty());
    }

    #[test]
    fn a_spec_row_fails() {
        let f = check(&with("pnp_05v5_W0p68L0p68:spec:cbe_err  missed by a wide margin\n"), &BTreeSet::new(), &tt_written);
        assert_eq!(f.len(), 1, "{f:?}");
        assert!(f[0].contains("accuracy gate"));
        let f = check(&with("pnp_05v5_W0p68L0p68:spec:cbe_err  tool: even so a gate\n"), &BTreeSet::new(), &tt_written);
        assert_eq!(f.len(), 1, "{f:?}");
    }

    #[test]
    fn rows_under_a_configuration_name_need_a_tool_reason() {
        for row in ["pnp_05v5_W0p68L0p68:lock   limits being reworked", "pnp_05v5_W3p40L3p40:faults   fault being reworked", "pnp_05v5_*:goals  area over its goal"] {
            let f = check(&with(&format!("{row}\n")), &BTreeSet::new(), &tt_written);
            assert_eq!(f.len(), 1, "{row}: {f:?}");
            assert!(f[0].contains("'tool:'"), "{f:?}");
        }
        let tool = "pnp_05v5_W0p68L0p68:faults   tool: signoff can't copy the build folder\n";
        assert!(check(&with(tool), &BTreeSet::new(), &tt_written).is_empty());
    }

    #[test]
    fn cards_rows_must_equal_the_misses_in_both_directions() {
        let miss = keys(&["pnp_05v5_W0p68L0p68/tt"]);
        let listed = with("gauge-sgp:cards:pnp_05v5_W0p68L0p68/tt/present  cbe_err_pct 7.1 over 5\n");
        let small_missing = |d: &str, s: &str| Outputs { card: s == "tt" && d != SMALL, rejected: s == "tt" && d == SMALL };
        assert!(check(&listed, &miss, &small_missing).is_empty());
        let f = check(&with(""), &miss, &small_missing);
        assert_eq!(f.len(), 2, "{f:?}");
        assert!(f[0].contains("no gauge-sgp:cards:pnp_05v5_W0p68L0p68/tt/present row") && f[1].contains("neither written nor listed"), "{f:?}");
        let f = check(&listed, &BTreeSet::new(), &small_missing);
        assert_eq!(f.len(), 1, "{f:?}");
        assert!(f[0].contains("the run did not miss"), "{f:?}");
    }

    #[test]
    fn a_miss_without_its_row_or_a_row_without_its_miss_fails_in_either_device_or_section() {
        let small_tt = "gauge-sgp:cards:pnp_05v5_W0p68L0p68/tt/present  cbe_err_pct 7.1 over 5\n";
        let large_tt = "gauge-sgp:cards:pnp_05v5_W3p40L3p40/tt/present  cbe_err_pct 7.1 over 5\n";
        let neither = |_d: &str, s: &str| Outputs { card: false, rejected: s == "tt" };
        let both_tt = format!("{small_tt}{large_tt}");
        for (rows, missed, what) in [
            (small_tt, vec!["pnp_05v5_W3p40L3p40/tt"], "row small, miss large"),
            (large_tt, vec!["pnp_05v5_W0p68L0p68/tt"], "row large, miss small"),
            (both_tt.as_str(), vec!["pnp_05v5_W0p68L0p68/tt", "pnp_05v5_W3p40L3p40/sf"], "miss one section past"),
        ] {
            let f = check(&with(rows), &keys(&missed), &neither);
            assert!(f.iter().any(|x| x.contains("and no gauge-sgp:cards:") && x.contains("row lists it")), "{what}: {f:?}");
            assert!(f.iter().any(|x| x.contains("is listed, and the run did not miss")), "{what}: {f:?}");
        }
    }

    #[test]
    fn reasons_are_not_compared_with_the_miss() {
        let tsv = format!("{MISS_HEAD}\n{SMALL}\ttt\t\tcbe_err_pct\t7.1000\tmax 5\tCBE at VEB = 0.375 V\n{SMALL}\ttt\t-40\tvbe_err_mv\t2.1\tmax 1\tIE = 10 uA\n");
        let misses = miss_keys(&tsv).unwrap();
        let small_missing = |d: &str, s: &str| Outputs { card: s == "tt" && d != SMALL, rejected: s == "tt" && d == SMALL };
        for reason in [
            "cbe_err_pct 7.1 over 5 at VEB = 0.375 V, run 9b809c82",
            "cbe_err_pct 9.9 over 5 at VEB = 0.125 V, run 91e9e57b",
            "ic_err_pct 0.1 over 5 at no point, run 00000000",
            "worst figure not given here",
        ] {
            let f = check(&with(&format!("gauge-sgp:cards:pnp_05v5_W0p68L0p68/tt/present  {reason}\n")), &misses, &small_missing);
            assert!(f.is_empty(), "{reason}: {f:?}");
        }
    }

    #[test]
    fn a_cards_row_without_its_device_or_section_fails() {
        for key in ["gauge-sgp:cards:tt/present", "gauge-sgp:cards:pnp_05v5_W0p68L0p68/tt", "gauge-sgp:cards:pnp_05v5_W0p68L0p68/tt/here/present"] {
            let f = check(&with(&format!("{key}  cbe_err_pct 7.1 over 5\n")), &BTreeSet::new(), &tt_written);
            assert!(f.iter().any(|x| x.contains("is not gauge-sgp:cards:DEVICE/SECTION/present")), "{key}: {f:?}");
        }
    }

    #[test]
    fn a_listed_card_that_exists_fails() {
        let miss = keys(&["pnp_05v5_W0p68L0p68/tt"]);
        let listed = with("gauge-sgp:cards:pnp_05v5_W0p68L0p68/tt/present  cbe_err_pct 7.1 over 5\n");
        let f = check(&listed, &miss, &tt_written);
        assert!(f.iter().any(|x| x.contains("its card is written")), "{f:?}");
    }

    #[test]
    fn a_written_card_with_a_miss_fails() {
        let f = check(&with(""), &keys(&["pnp_05v5_W3p40L3p40/tt"]), &tt_written);
        assert!(f.iter().any(|x| x.contains("has a written card and a miss")), "{f:?}");
    }

    #[test]
    fn a_temperature_key_is_refused() {
        let miss = keys(&["pnp_05v5_W0p68L0p68/tt"]);
        let rows = with("gauge-sgp:cards:pnp_05v5_W0p68L0p68/tt/150/present  vbe_err_mv 2.1 over 1\n");
        let rejected = |d: &str, s: &str| Outputs { card: s == "tt" && d != SMALL, rejected: s == "tt" && d == SMALL };
        let f = check(&rows, &miss, &rejected);
        assert!(f.iter().any(|x| x.contains("never by temperature")), "{f:?}");
    }

    #[test]
    fn a_section_todo_row_with_a_card_or_rejected_card_fails() {
        let ff_card = |_d: &str, s: &str| Outputs { card: s == "tt" || s == "ff", rejected: false };
        let f = check(&with(""), &BTreeSet::new(), &ff_card);
        assert_eq!(f.len(), 2, "{f:?}");
        assert!(f.iter().all(|x| x.contains("section ff is not run")), "{f:?}");
        let ff_rejected = |d: &str, s: &str| Outputs { card: s == "tt", rejected: s == "ff" && d == SMALL };
        let f = check(&with(""), &BTreeSet::new(), &ff_rejected);
        assert_eq!(f.len(), 1, "{f:?}");
        assert!(f[0].contains("rejected"), "{f:?}");
    }

    #[test]
    fn a_section_neither_written_nor_listed_fails() {
        let rows = parse("gauge-sgp:todo:section/sf  not built in this release yet\n").unwrap();
        assert_eq!(check(&rows, &BTreeSet::new(), &tt_written).len(), 14);
    }

    #[test]
    fn a_row_listed_twice_fails() {
        let rows = with("gauge-sgp:todo:section/sf  not built in this release yet\n");
        assert_eq!(check(&rows, &BTreeSet::new(), &tt_written).len(), 1);
    }

    // parsing

    #[test]
    fn garbled_rows_fail() {
        assert!(parse("gauge-sgp  no check named here\n").is_err());
        assert!(parse("gauge-sgp:todo:x  two words\n").is_err());
        assert!(parse("gauge-sgp::x  three words here\n").is_err());
        assert!(miss_keys("dev\ttt\n").is_err());
        assert!(miss_keys("dev\ttt\thot\tf\t1\tb\tat\n").is_err());
        assert!(miss_keys("dev\ttt\t\t\t1\tb\tat\n").is_err());
    }

    #[test]
    fn miss_keys_are_device_and_section_at_any_temperature() {
        let k = miss_keys(&format!("{MISS_HEAD}\n{SMALL}\ttt\t\tcbe_err_pct\t7\tmax 5\tx\n{SMALL}\tff\t-40\tvbe_err_mv\t2\tmax 1\ty\n")).unwrap();
        assert_eq!(k.into_iter().collect::<Vec<_>>(), ["pnp_05v5_W0p68L0p68/ff", "pnp_05v5_W0p68L0p68/tt"]);
    }

    #[test]
    fn a_miss_row_prints_its_miss_line() {
        let r = &miss_rows(&format!("{SMALL}\ttt\t-40\tvbe_err_mv\t2.1000\tmax 1\tIE = 10 uA\n"), "t").unwrap()[0];
        assert_eq!(r.line(), format!("MISS {SMALL} tt/-40 vbe_err_mv 2.1000 (bound max 1) at IE = 10 uA"));
    }

    // verdict

    const OPEN: &str = "FAIL  x\nSIGNOFF OPEN pnp_05v5_W0p68L0p68 (not signed off): 2 passed; open: faults\n";

    #[test]
    fn pass_of_the_named_configuration_is_signed_off() {
        assert!(verdict("PASS  spec\nSIGNOFF PASS pnp_05v5_W0p68L0p68: 2 passed\n\n", "pnp_05v5_W0p68L0p68", &[]).is_ok());
        assert!(verdict("SIGNOFF PASS pnp_05v5_W3p40L3p40: 2 passed\n", "pnp_05v5_W0p68L0p68", &[]).is_err());
    }

    #[test]
    fn open_is_signed_off_only_on_tool_rows() {
        let plain = parse("pnp_05v5_W0p68L0p68:faults   fault not caught yet here\n").unwrap();
        let e = verdict(OPEN, "pnp_05v5_W0p68L0p68", &plain).unwrap_err();
        assert!(e.contains("pnp_05v5_W0p68L0p68:faults"), "{e}");
        let tool = parse("pnp_05v5_W0p68L0p68:faults   tool: signoff can't copy the build\n").unwrap();
        assert!(verdict(OPEN, "pnp_05v5_W0p68L0p68", &tool).is_ok());
        let glob = parse("pnp_05v5_*:faults   fault not caught yet here\n").unwrap();
        assert!(verdict(OPEN, "pnp_05v5_W0p68L0p68", &glob).is_err());
        let other = parse("pnp_05v5_W3p40L3p40:faults   fault not caught yet here\ngauge-sgp:todo:x  not built yet here\n").unwrap();
        assert!(verdict(OPEN, "pnp_05v5_W0p68L0p68", &other).is_ok());
    }

    #[test]
    fn fail_error_partial_or_no_verdict_is_not_signed_off() {
        for log in ["SIGNOFF FAIL pnp_05v5_W0p68L0p68 (not signed off): failed: spec\n", "SIGNOFF ERROR: signoff/pending: the lock can't be left open\n", "SIGNOFF PARTIAL pnp_05v5_W0p68L0p68: spec\n", "", "\n\n", "SIGNOFF PASS pnp_05v5_W0p68L0p68: 2 passed\nTraceback\n"] {
            assert!(verdict(log, "pnp_05v5_W0p68L0p68", &[]).is_err(), "{log:?}");
        }
    }

    #[test]
    fn row_names_take_in_a_configuration_by_name_variant_or_glob() {
        let c = "pnp_05v5_W0p68L0p68";
        for (name, yes) in [(c, true), ("pnp_05v5_W0p68L0p68-hot", true), ("pnp_05v5_*", true), ("*L0p68", true), ("*", true), ("pnp_*_W0p68*", true), ("pnp_05v5_W3p40L3p40", false), ("pnp_05v5_W0p68L0p68x", false), ("*W3p40*", false), ("gauge-sgp", false), ("pnp_05v5_W0p68L0p68*L0p68", false)] {
            assert_eq!(applies(name, c), yes, "{name}");
        }
    }
}
