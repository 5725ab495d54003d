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

    // first or last in their table, by value over bound and not by value
    assert!(row(&r.stdout, SMALL, "tt").contains("| written | cbe_err_pct | 0.00096369 % | 0.001 % |"));
    assert!(row(&r.stdout, LARGE, "tt").contains("| written | cbc_err_pct | 0.0730 % | 0.08 % |"));
    assert!(row(&r.stdout, SMALL, "sf").contains("| missed | cbc_err_pct | 0.1967 | max 0.001 |"));
    assert!(row(&r.stdout, LARGE, "sf").contains("| missed | ib_err_pct | 36.7862 | max 5 |"));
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
        let dir = changed(&tag.replace(' ', "-"), edit);
        let r = table(&dir, Some("tt sf"));
        assert_eq!(r.code, 1, "{tag}: exit {}\n{}{}", r.code, r.stdout, r.stderr);
        assert!(r.stdout.is_empty(), "{tag}: printed\n{}", r.stdout);
        assert!(r.stderr.starts_with("table.sh: ") && r.stderr.contains(said), "{tag}: {}", r.stderr);
        let _ = std::fs::remove_dir_all(&dir);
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
