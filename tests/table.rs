// =============================================================================
// table.rs    README table of cards from a build folder
// =============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

const SMALL: &str = "sky130_fd_pr__pnp_05v5_W0p68L0p68";
const LARGE: &str = "sky130_fd_pr__pnp_05v5_W3p40L3p40";
const FIXTURE: &str = "tests/cases/table/build";

struct Run {
    code: i32,
    stdout: String,
    stderr: String,
}

fn table(build: &Path, sections: Option<&str>) -> Run {
    let mut c = Command::new("bash");
    c.current_dir(env!("CARGO_MANIFEST_DIR")).arg("scripts/table.sh").arg(build);
    match sections {
        Some(s) => c.env("SECTIONS", s),
        None => c.env_remove("SECTIONS"),
    };
    let o = c.output().expect("bash runs scripts/table.sh");
    Run { code: o.status.code().unwrap_or(-1), stdout: String::from_utf8_lossy(&o.stdout).into(), stderr: String::from_utf8_lossy(&o.stderr).into() }
}

fn copy(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for e in std::fs::read_dir(from).unwrap() {
        let p = e.unwrap().path();
        let target = to.join(p.file_name().unwrap());
        if p.is_dir() {
            copy(&p, &target);
        } else {
            std::fs::copy(&p, &target).unwrap();
        }
    }
}

/// a copy of the fixture, changed by `edit`
fn changed(tag: &str, edit: impl FnOnce(&Path)) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("gauge-sgp-table-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    copy(&Path::new(env!("CARGO_MANIFEST_DIR")).join(FIXTURE), &dir);
    edit(&dir);
    dir
}

fn replace(file: &Path, from: &str, to: &str) {
    let text = std::fs::read_to_string(file).unwrap();
    assert!(text.contains(from), "{}: no '{from}'", file.display());
    std::fs::write(file, text.replacen(from, to, 1)).unwrap();
}

fn append(file: &Path, line: &str) {
    let mut text = std::fs::read_to_string(file).unwrap();
    text.push_str(line);
    std::fs::write(file, text).unwrap();
}

/// each line of a file passed through `edit`
fn lines(file: &Path, edit: impl Fn(&str) -> Vec<String>) {
    let text = std::fs::read_to_string(file).unwrap();
    let kept: String = text.lines().flat_map(edit).map(|l| format!("{l}\n")).collect();
    std::fs::write(file, kept).unwrap();
}

/// a copy of the fixture, changed by `edit`, fails saying `said` and prints no table
fn fails(tag: &str, edit: impl FnOnce(&Path), said: &str) {
    let dir = changed(&tag.replace(' ', "-"), edit);
    let r = table(&dir, Some("tt sf"));
    assert_eq!(r.code, 1, "{tag}: exit {}\n{}{}", r.code, r.stdout, r.stderr);
    assert!(r.stdout.is_empty(), "{tag}: printed\n{}", r.stdout);
    assert!(r.stderr.starts_with("table.sh: ") && r.stderr.contains(said), "{tag}: {}", r.stderr);
    let _ = std::fs::remove_dir_all(&dir);
}

/// a report without its table of VEB at IE = 10 uA, head and rows, or without its rows only
fn drop_temperature_table(file: &Path, head_too: bool) {
    lines(file, |l| {
        let row = l.starts_with("| ") && l.contains(" mV | 1 mV |");
        let head = l.starts_with("| temperature | error |") || l == "|---|---|---|---|---|";
        if row || (head_too && head) { vec![] } else { vec![l.into()] }
    });
}

/// the table's row of one (device, section)
fn row<'a>(stdout: &'a str, device: &str, section: &str) -> &'a str {
    let start = format!("| {} | {section} |", device.trim_start_matches("sky130_fd_pr__"));
    stdout.lines().find(|l| l.starts_with(&start)).unwrap_or_else(|| panic!("no row {start} in\n{stdout}"))
}

// -----------------------------------------------------------------------------
// Worst figures
// -----------------------------------------------------------------------------

#[test]
fn the_fixture_prints_its_run_and_the_worst_figure_of_each_pair() {
    let r = table(Path::new(FIXTURE), Some("tt sf"));
    assert_eq!(r.code, 0, "{}", r.stderr);
    assert!(r.stderr.is_empty(), "{}", r.stderr);
    let want = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/table/expected.md")).unwrap();
    assert_eq!(r.stdout, want);

    // first in its table, or of the temperature table, by value over bound and not by value
    assert!(row(&r.stdout, SMALL, "tt").contains("| written | cbe_err_pct | 0.00096369 % | 0.001 % |"));
    assert!(row(&r.stdout, LARGE, "tt").contains("| written | vbe_err_mv | 0.9381 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 125 C (kit 0.56397 V, card 0.56491 V) |"));
    assert!(row(&r.stdout, SMALL, "sf").contains("| missed | cbc_err_pct | 0.1967 | max 0.001 |"));
    assert!(row(&r.stdout, LARGE, "sf").contains("| missed | ib_err_pct | 36.7862 | max 5 |"));
}

#[test]
fn a_missed_card_without_a_playback_table_is_listed_as_not_played_back() {
    let dir = changed("not-played-back", |d| {
        lines(&d.join(format!("rejected/{LARGE}/sf.md")), |l| if l.starts_with("## Playback against the kit") { vec!["## Steps".to_string()] } else { vec![l.to_string()] })
    });
    let r = table(&dir, Some("tt sf"));
    assert_eq!(r.code, 0, "{}", r.stderr);
    assert!(r.stdout.contains("| pnp_05v5_W3p40L3p40 | sf | missed | not played back | | not played back | |\n"), "{}", r.stdout);
    assert!(r.stdout.contains("| pnp_05v5_W0p68L0p68 | sf | missed | 0.0036 % | CBE at VEB = 0.375 V | 0.1967 % | CBC at VCB = 0.375 V |\n"), "{}", r.stdout);
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn a_miss_without_a_number_or_against_a_range_outranks_every_figure_miss_in_file_order() {
    let tsv = |dir: &Path| dir.join(format!("misses/{LARGE}/sf.tsv"));
    let nan = format!("{LARGE}\tsf\t\tbeta_err_pct\tNaN\tmax 5\tforward Gummel (VCB = 0), 25 C\n");
    let range = format!("{LARGE}\tsf\t\tIRB\t1e-12\t> 0 .. <= 1e-2\tstep 10 (Base resistance)\n");
    let undecided = format!("{LARGE}\tsf\t\tRE\t0.5\tdecided by step 8\tsteps 8 to 10 not run\n");

    for (tag, rows, want) in [
        ("nan-range", [&nan, &range], "| beta_err_pct | NaN | max 5 |"),
        ("range-nan", [&range, &nan], "| IRB | 1e-12 | > 0 .. <= 1e-2 |"),
        ("undecided-nan", [&undecided, &nan], "| RE | 0.5 | decided by step 8 |"),
    ] {
        let dir = changed(tag, |d| {
            for r in rows {
                append(&tsv(d), r);
            }
        });
        let r = table(&dir, Some("tt sf"));
        assert_eq!(r.code, 0, "{tag}: {}", r.stderr);
        assert!(row(&r.stdout, LARGE, "sf").contains(want), "{tag}: {}", r.stdout);
        let _ = std::fs::remove_dir_all(&dir);
    }

    // a figure miss past the first one by a little, then below it by a little
    for (tag, value, want) in [("past", "36.7863", "36.7863"), ("below", "36.7861", "36.7862")] {
        let dir = changed(tag, |d| append(&tsv(d), &format!("{LARGE}\tsf\t-40\tvbe_err_mv\t{value}\tmax 5\tIE = 10 uA\n")));
        let r = table(&dir, Some("tt sf"));
        assert_eq!(r.code, 0, "{tag}: {}", r.stderr);
        assert!(row(&r.stdout, LARGE, "sf").contains(&format!("| {want} | max 5 |")), "{tag}: {}", r.stdout);
        let _ = std::fs::remove_dir_all(&dir);
    }
}

#[test]
fn the_temperature_figure_outranks_the_playback_figure_only_as_the_larger_share_of_its_bound() {
    let small = |d: &Path| d.join(format!("reports/{SMALL}/tt.md"));
    let large = |d: &Path| d.join(format!("reports/{LARGE}/tt.md"));
    let cbe_low = move |d: &Path| replace(&small(d), "| 0.00096369 % |", "| 0.00050000 % |");

    // The small card's playback worst is CBE at 0.96369 of its bound, a smaller value than the
    // temperature's; with CBE lowered it is IB at 0.96368 of its bound, a larger value.
    type Edit = Box<dyn Fn(&Path)>;
    let cases: Vec<(&str, &str, Edit, &str)> = vec![
        ("larger value past", SMALL, Box::new(move |d| replace(&small(d), "| 150 C | 0.7735 mV |", "| 150 C | 0.9637 mV |")), "| vbe_err_mv | 0.9637 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 150 C "),
        ("larger value below", SMALL, Box::new(move |d| replace(&small(d), "| 150 C | 0.7735 mV |", "| 150 C | 0.9636 mV |")), "| cbe_err_pct | 0.00096369 % | 0.001 % |"),
        ("smaller value past", SMALL, Box::new(move |d| {
            cbe_low(d);
            replace(&small(d), "| 150 C | 0.7735 mV |", "| 150 C | 0.9637 mV |");
        }), "| vbe_err_mv | 0.9637 mV | 1 mV |"),
        ("smaller value below", SMALL, Box::new(move |d| {
            cbe_low(d);
            replace(&small(d), "| 150 C | 0.7735 mV |", "| 150 C | 0.9636 mV |");
        }), "| ib_err_pct | 4.8184 % | 5 % |"),
        ("large below", LARGE, Box::new(move |d| replace(&large(d), "| 125 C | 0.9381 mV |", "| 125 C | 0.9124 mV |")), "| cbc_err_pct | 0.0730 % | 0.08 % |"),
        ("large past", LARGE, Box::new(move |d| replace(&large(d), "| 125 C | 0.9381 mV |", "| 125 C | 0.9126 mV |")), "| vbe_err_mv | 0.9126 mV | 1 mV |"),

        // equal shares go to the first in the report, the playback table before the temperature one
        ("equal to playback", SMALL, Box::new(move |d| {
            cbe_low(d);
            replace(&small(d), "| 4.8184 % |", "| 4.75 % |");
            replace(&small(d), "| 150 C | 0.7735 mV |", "| 150 C | 0.95 mV |");
        }), "| ib_err_pct | 4.75 % | 5 % |"),
        ("equal in temperature", SMALL, Box::new(move |d| {
            replace(&small(d), "| 125 C | 0.5421 mV |", "| 125 C | 0.9750 mV |");
            replace(&small(d), "| 150 C | 0.7735 mV |", "| 150 C | 0.9750 mV |");
        }), "| vbe_err_mv | 0.9750 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 125 C "),

        // unequal values at the first and last temperatures, in both orders
        ("last larger", SMALL, Box::new(move |d| {
            replace(&small(d), "| -40 C | 0.1263 mV |", "| -40 C | 0.9700 mV |");
            replace(&small(d), "| 150 C | 0.7735 mV |", "| 150 C | 0.9800 mV |");
        }), "| vbe_err_mv | 0.9800 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 150 C "),
        ("first larger", SMALL, Box::new(move |d| {
            replace(&small(d), "| -40 C | 0.1263 mV |", "| -40 C | 0.9800 mV |");
            replace(&small(d), "| 150 C | 0.7735 mV |", "| 150 C | 0.9700 mV |");
        }), "| vbe_err_mv | 0.9800 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, -40 C "),
    ];
    for (tag, device, edit, want) in cases {
        let dir = changed(&tag.replace(' ', "-"), edit);
        let r = table(&dir, Some("tt sf"));
        assert_eq!(r.code, 0, "{tag}: {}", r.stderr);
        assert!(row(&r.stdout, device, "tt").contains(&format!("| written {want}")), "{tag}: {}", r.stdout);
        let _ = std::fs::remove_dir_all(&dir);
    }
}

#[test]
fn a_miss_at_a_temperature_names_it_once() {
    let tsv = |dir: &Path| dir.join(format!("misses/{LARGE}/sf.tsv"));
    let vbe = "VEB at IE = 10 uA, VB = VC = 0, 150 C (kit 0.51756 V, card 0.51522 V)";
    for (tag, temp, at, want) in [
        ("named", "150", vbe, format!("| {vbe} |")),
        ("not named", "150", "VEB at IE = 10 uA", "| VEB at IE = 10 uA, 150 C |".to_string()),
        ("named by sign", "40", "VEB at IE = 10 uA, -40 C", "| VEB at IE = 10 uA, -40 C, 40 C |".to_string()),
        ("named by digits", "50", "VEB at IE = 10 uA, 150 C", "| VEB at IE = 10 uA, 150 C, 50 C |".to_string()),
        ("named by decimals", "27.5", "VEB at IE = 10 uA, 2705 C", "| VEB at IE = 10 uA, 2705 C, 27.5 C |".to_string()),
    ] {
        let dir = changed(&tag.replace(' ', "-"), |d| append(&tsv(d), &format!("{LARGE}\tsf\t{temp}\tvbe_err_mv\t40.1\tmax 1\t{at}\n")));
        let r = table(&dir, Some("tt sf"));
        assert_eq!(r.code, 0, "{tag}: {}", r.stderr);
        assert!(row(&r.stdout, LARGE, "sf").ends_with(&format!("| vbe_err_mv | 40.1 | max 1 {want}")), "{tag}: {}", r.stdout);
        let _ = std::fs::remove_dir_all(&dir);
    }
}

// -----------------------------------------------------------------------------
// Missing or garbled inputs
// -----------------------------------------------------------------------------

#[test]
fn a_missing_or_garbled_input_fails_with_a_message_and_no_table() {
    let report = |d: &Path| d.join(format!("reports/{SMALL}/tt.md"));
    let rejected = |d: &Path| d.join(format!("rejected/{LARGE}/sf.md"));
    let tsv = |d: &Path| d.join(format!("misses/{SMALL}/sf.tsv"));
    type Edit = Box<dyn Fn(&Path)>;
    let cases: Vec<(&str, Edit, &str)> = vec![
        ("value", Box::new(move |d| replace(&report(d), "| 4.8184 % |", "| n/a % |")), "without a number and a unit"),
        ("unit", Box::new(move |d| replace(&report(d), "| 3.9045 % | 5 % |", "| 3.9045 % | 5 mV |")), "against a bound in mV"),
        ("no unit", Box::new(move |d| replace(&report(d), "| 3.9045 % |", "| 3.9045 |")), "without a number and a unit"),
        ("zero bound", Box::new(move |d| replace(&report(d), "| 3.9045 % | 5 % |", "| 0 % | 0 % |")), "not positive"),
        ("cells", Box::new(move |d| replace(&report(d), "| 70 | yes |\n| ic_err", "| yes |\n| ic_err")), "cells"),
        ("holds no", Box::new(move |d| replace(&report(d), "| 70 | yes |", "| 70 | no |")), "does not hold"),
        ("table head", Box::new(move |d| replace(&report(d), "| worst at |", "| where |")), "playback table head"),
        ("no playback", Box::new(move |d| replace(&report(d), "## Playback against the kit", "## Playback")), "no playback table"),
        ("no rows", Box::new(move |d| {
            let text = std::fs::read_to_string(report(d)).unwrap();
            let kept: String = text.lines().filter(|l| !l.contains("_err_pct")).map(|l| format!("{l}\n")).collect();
            std::fs::write(report(d), kept).unwrap();
        }), "without a row"),
        ("no CBC row", Box::new(move |d| lines(&report(d), |l| if l.starts_with("| cbc_err_pct |") { vec![] } else { vec![l.to_string()] })), "no cbc_err_pct row in the playback table"),
        ("CBE in mV", Box::new(move |d| replace(&report(d), "| cbe_err_pct | 0.00096369 % | 0.001 % |", "| cbe_err_pct | 0.00096369 mV | 0.001 mV |")), "is not a percentage"),
        ("run id", Box::new(move |d| replace(&rejected(d), "- run id: 0123", "- run id: 1123")), "and an earlier pair of run"),
        ("run id hex", Box::new(move |d| replace(&report(d), "- run id: 0123", "- run id: x123")), "is not 64 hex digits"),
        ("run id short", Box::new(move |d| replace(&report(d), "- run id: 0123", "- run id: 123")), "is not 64 hex digits"),
        ("no run id", Box::new(move |d| replace(&report(d), "- run id: ", "- run: ")), "not one run id line"),
        ("heading", Box::new(move |d| replace(&report(d), "at section tt", "at section sf")), "heading"),
        ("card line", Box::new(move |d| replace(&rejected(d), "Card: NOT written", "Card: written")), "no line 'Card: NOT written'"),
        ("no report", Box::new(move |d| std::fs::remove_file(report(d)).unwrap()), "has no report"),
        ("no miss file", Box::new(move |d| std::fs::remove_file(d.join(format!("misses/{LARGE}/sf.tsv"))).unwrap()), "has no miss file"),
        ("neither", Box::new(move |d| std::fs::remove_file(rejected(d)).unwrap()), "is neither written"),
        ("both", Box::new(move |d| std::fs::write(d.join(format!("cards/{LARGE}/sf.spice")), "*\n").unwrap()), "a written card and a rejected one"),
        ("written with a miss", Box::new(move |d| std::fs::copy(tsv(d), d.join(format!("misses/{SMALL}/tt.tsv"))).map(|_| ()).unwrap()), "is written and has misses"),
        ("miss head", Box::new(move |d| replace(&tsv(d), "# device\t", "# dev\t")), "miss head"),
        ("miss fields", Box::new(move |d| replace(&tsv(d), "\tmax 0.001\tCBE", "\tmax 0.001 CBE")), "fields"),
        ("miss value", Box::new(move |d| replace(&tsv(d), "\t0.0036\t", "\t0..0036\t")), "not a number"),
        ("miss temperature", Box::new(move |d| replace(&tsv(d), "\tsf\t\tcbe", "\tsf\thot\tcbe")), "temperature is not a number"),
        ("miss pair", Box::new(move |d| replace(&tsv(d), "\tsf\t\tcbe", "\ttt\t\tcbe")), "in the file of"),
        ("miss empty", Box::new(move |d| std::fs::write(tsv(d), "").unwrap()), "empty"),
        ("miss head only", Box::new(move |d| std::fs::write(tsv(d), "# device\tsection\ttemp\tfigure\tvalue\tbound\tat\n").unwrap()), "no miss"),
    ];
    for (tag, edit, said) in cases {
        fails(tag, edit, said);
    }
}

#[test]
fn a_written_card_without_its_nine_temperatures_each_holding_fails_with_a_message_and_no_table() {
    let small = |d: &Path| d.join(format!("reports/{SMALL}/tt.md"));
    let large = |d: &Path| d.join(format!("reports/{LARGE}/tt.md"));
    let row_25 = "| 25 C | 0.4127 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 25 C (kit 0.81206 V, card 0.81247 V) | yes |";
    let drop = |file: PathBuf, start: &'static str| lines(&file, move |l| if l.starts_with(start) { vec![] } else { vec![l.into()] });
    let twice = |file: PathBuf, start: &'static str| lines(&file, move |l| if l.starts_with(start) { vec![l.into(), l.into()] } else { vec![l.into()] });
    type Edit = Box<dyn Fn(&Path)>;
    let cases: Vec<(&str, Edit, &str)> = vec![
        // garbled rows
        ("temperature value", Box::new(move |d| replace(&small(d), "| 0.4127 mV |", "| n/a mV |")), "temperature row without a number and a unit"),
        ("temperature no unit", Box::new(move |d| replace(&small(d), "| 0.4127 mV |", "| 0.4127 |")), "temperature row without a number and a unit"),
        ("temperature value unit", Box::new(move |d| replace(&small(d), "| 0.4127 mV | 1 mV |", "| 0.4127 V | 1 mV |")), "temperature row in V against a bound in mV, not mV"),
        ("temperature bound unit", Box::new(move |d| replace(&small(d), "| 0.4127 mV | 1 mV |", "| 0.4127 mV | 1 % |")), "temperature row in mV against a bound in %, not mV"),
        ("temperature both units", Box::new(move |d| replace(&small(d), "| 0.4127 mV | 1 mV |", "| 0.4127 uV | 1 uV |")), "temperature row in uV against a bound in uV, not mV"),
        ("temperature zero bound", Box::new(move |d| replace(&small(d), "| 0.4127 mV | 1 mV |", "| 0.4127 mV | 0 mV |")), "temperature bound is not positive"),
        ("temperature negative bound", Box::new(move |d| replace(&small(d), "| 0.4127 mV | 1 mV |", "| 0.4127 mV | -1 mV |")), "temperature bound is not positive"),
        ("temperature fewer cells", Box::new(move |d| replace(&small(d), "| 25 C | 0.4127 mV | 1 mV |", "| 25 C | 0.4127 mV |")), "temperature row of 4 cells"),
        ("temperature more cells", Box::new(move |d| replace(&small(d), "| 25 C | 0.4127 mV |", "| 25 C | 0.4127 mV | 0.4127 mV |")), "temperature row of 6 cells"),
        ("temperature in K", Box::new(move |d| replace(&small(d), "| 25 C |", "| 298.15 K |")), "temperature row without a temperature in C"),
        ("temperature without unit", Box::new(move |d| replace(&small(d), "| 25 C |", "| 25 |")), "temperature row without a temperature in C"),
        ("temperature no place", Box::new(move |d| replace(&small(d), row_25, "| 25 C | 0.4127 mV | 1 mV |  | yes |")), "temperature row without a place"),
        ("temperature holds no", Box::new(move |d| replace(&small(d), "card 0.81247 V) | yes |", "card 0.81247 V) | no |")), "written card with a temperature that does not hold"),

        // missing table
        ("temperature head", Box::new(move |d| replace(&small(d), "| temperature | error | bound | at | holds |", "| temperature | error | bound | where | holds |")), "temperature table head is | temperature | error | bound | where | holds |"),
        ("no temperature section", Box::new(move |d| replace(&small(d), "## Temperature\n", "## Temperatures\n")), "no temperature table"),
        ("no temperature table", Box::new(move |d| drop_temperature_table(&large(d), true)), "no temperature table"),
        ("step 12 table first", Box::new(move |d| drop_temperature_table(&small(d), true)), "temperature table head is | fixed IC |"),
        ("temperature table without a row", Box::new(move |d| drop_temperature_table(&small(d), false)), "temperature table of 0 rows, not the 9 temperatures -40 -20 0 25 50 75 100 125 150 C"),

        // the flow list, each temperature once and in order
        ("first temperature missing", Box::new(move |d| drop(small(d), "| -40 C |")), "temperature row at -20 C where the flow list has -40 C"),
        ("middle temperature missing", Box::new(move |d| drop(small(d), "| 50 C |")), "temperature row at 75 C where the flow list has 50 C"),
        ("last temperature missing", Box::new(move |d| drop(small(d), "| 150 C |")), "temperature table of 8 rows, not the 9 temperatures"),
        ("last temperature twice", Box::new(move |d| twice(small(d), "| 150 C |")), "temperature table of more rows than the 9 temperatures"),
        ("middle temperature twice", Box::new(move |d| twice(small(d), "| 25 C |")), "temperature row at 25 C where the flow list has 50 C"),
        ("temperature off the list", Box::new(move |d| replace(&small(d), "| 25 C |", "| 27 C |")), "temperature row at 27 C where the flow list has 25 C"),
        ("temperatures swapped", Box::new(move |d| {
            let text = std::fs::read_to_string(small(d)).unwrap();
            let minus_20 = text.lines().find(|l| l.starts_with("| -20 C |")).unwrap().to_string();
            let zero = text.lines().find(|l| l.starts_with("| 0 C |")).unwrap().to_string();
            lines(&small(d), |l| vec![if l == minus_20 { zero.clone() } else if l == zero { minus_20.clone() } else { l.into() }]);
        }), "temperature row at 0 C where the flow list has -20 C"),
        ("temperature past 150 C", Box::new(move |d| lines(&small(d), |l| if l.starts_with("| 150 C |") { vec![l.into(), l.replace("150 C", "175 C")] } else { vec![l.into()] })), "temperature table of more rows than the 9 temperatures"),
    ];
    for (tag, edit, said) in cases {
        fails(tag, edit, said);
    }
}

#[test]
fn the_default_sections_or_a_missing_build_fail_on_the_fixture() {
    let r = table(Path::new(FIXTURE), None);
    assert_eq!(r.code, 1, "{}", r.stdout);
    assert!(r.stderr.contains(&format!("{SMALL} at ff is neither written")), "{}", r.stderr);
    assert!(r.stdout.is_empty());
    let r = table(Path::new("tests/cases/table/nobuild"), Some("tt"));
    assert_eq!(r.code, 1);
    assert!(r.stderr.contains("is not a folder"), "{}", r.stderr);
}
