// =============================================================================
// caught.rs    tests/faults/caught.sh against a stub fit
// =============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const SMALL: &str = "sky130_fd_pr__pnp_05v5_W0p68L0p68";
const LARGE: &str = "sky130_fd_pr__pnp_05v5_W3p40L3p40";
const HEAD: &str = "# device\tsection\ttemp\tfigure\tvalue\tbound\tat\n";

const RECORD_HEAD: &str = "# device\tsection\ttemp\tfigure\tvalue\tbound\tholds\tat\n";

// The stub's fit takes its status, its printed lines and its misses.tsv from stub/, and records its
// arguments there, one a line. Its first-held runs the real binary on the copy's records, unless
// stub/held-rc gives a status and stub/held-printed what it prints.
const STUB: &str = r#"#!/bin/sh
# gauge-sgp    Stand-in for the fit, written by tests/caught.rs
here=$(dirname "$0")/../../stub
if [ "$1" = first-held ]; then
  printf '%s\n' "$@" > "$here/held-args"
  if [ -f "$here/held-rc" ]; then
    cat "$here/held-printed"
    exit "$(cat "$here/held-rc")"
  fi
  exec "$(cat "$here/real")" "$@"
fi
printf '%s\n' "$@" > "$here/args"
out=
while [ $# -gt 0 ]; do
  [ "$1" = --out ] && out=$2
  shift
done
if [ -f "$here/misses.tsv" ]; then cp "$here/misses.tsv" "$out/misses.tsv" || exit 3; fi
cat "$here/printed"
exit "$(cat "$here/rc")"
"#;

struct Copy {
    dir: PathBuf,
}

impl Copy {
    // project copy with the script, the stub and the clean run's record of the large device at tt,
    // where the figure held
    fn new(tag: &str) -> Copy {
        let dir = std::env::temp_dir().join(format!("gauge-sgp-caught-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        for sub in ["tests/faults", "target/release", "stub"] {
            std::fs::create_dir_all(dir.join(sub)).unwrap();
        }
        std::fs::copy(root().join("tests/faults/caught.sh"), dir.join("tests/faults/caught.sh")).unwrap();
        let stub = dir.join("target/release/gauge-sgp");
        std::fs::write(&stub, STUB).unwrap();
        make_executable(&stub);
        std::fs::write(dir.join("stub/real"), env!("CARGO_BIN_EXE_gauge-sgp")).unwrap();
        let c = Copy { dir };
        c.record(LARGE, "tt", &[("", FIGURE, "yes")]);
        c.fit(0, Some(HEAD), "");
        c
    }

    fn corners(&self, device: &str, text: &str) -> &Copy {
        let path = self.dir.join(format!("build/cards/{device}/corners.toml"));
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, text).unwrap();
        self
    }

    // the clean run's figure record of one section: (temp, figure, holds) a row
    fn record(&self, device: &str, section: &str, rows: &[(&str, &str, &str)]) -> &Copy {
        let mut text = RECORD_HEAD.to_string();
        for (temp, figure, holds) in rows {
            let value = if *holds == "yes" { "0.250000" } else { "9.750000" };
            text.push_str(&format!("{device}\t{section}\t{temp}\t{figure}\t{value}\tmax 5\t{holds}\tforward Gummel (VCB = 0) at VEB = 0.865 V, 25 C\n"));
        }
        self.record_text(device, section, &text)
    }

    fn record_text(&self, device: &str, section: &str, text: &str) -> &Copy {
        let path = self.dir.join(format!("build/figures/{device}/{section}.tsv"));
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, text).unwrap();
        self
    }

    // what the stub's first-held does in place of the real one: exit status and printed lines
    fn held(&self, rc: i32, printed: &str) -> &Copy {
        std::fs::write(self.dir.join("stub/held-rc"), rc.to_string()).unwrap();
        std::fs::write(self.dir.join("stub/held-printed"), printed).unwrap();
        self
    }

    // what the stub fit does: exit status, misses.tsv (None: not written), printed lines
    fn fit(&self, rc: i32, tsv: Option<&str>, printed: &str) -> &Copy {
        let stub = self.dir.join("stub");
        std::fs::write(stub.join("rc"), rc.to_string()).unwrap();
        std::fs::write(stub.join("printed"), printed).unwrap();
        match tsv {
            Some(t) => std::fs::write(stub.join("misses.tsv"), t).unwrap(),
            None => {
                let _ = std::fs::remove_file(stub.join("misses.tsv"));
            }
        }
        self
    }

    fn run(&self, args: &[&str]) -> (i32, String, String) {
        let o = Command::new("bash").arg(self.dir.join("tests/faults/caught.sh")).args(args).current_dir(std::env::temp_dir()).output().unwrap();
        (o.status.code().unwrap_or(-1), String::from_utf8_lossy(&o.stdout).into_owned(), String::from_utf8_lossy(&o.stderr).into_owned())
    }

    // the stub fit's arguments, None when it was not called
    fn args(&self) -> Option<Vec<String>> {
        std::fs::read_to_string(self.dir.join("stub/args")).ok().map(|t| t.lines().map(String::from).collect())
    }

    // first-held's arguments, None when it was not called
    fn held_args(&self) -> Option<Vec<String>> {
        std::fs::read_to_string(self.dir.join("stub/held-args")).ok().map(|t| t.lines().map(String::from).collect())
    }

    // every file outside build/caught and stub/, with its text
    fn snapshot(&self) -> BTreeMap<PathBuf, Vec<u8>> {
        fn walk(dir: &Path, base: &Path, into: &mut BTreeMap<PathBuf, Vec<u8>>) {
            for e in std::fs::read_dir(dir).unwrap() {
                let p = e.unwrap().path();
                let rel = p.strip_prefix(base).unwrap().to_path_buf();
                if rel == Path::new("build/caught") || rel == Path::new("stub") {
                    continue;
                }
                if p.is_dir() {
                    walk(&p, base, into);
                } else {
                    into.insert(rel, std::fs::read(&p).unwrap());
                }
            }
        }
        let mut files = BTreeMap::new();
        walk(&self.dir, &self.dir, &mut files);
        files
    }
}

impl Drop for Copy {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.dir);
    }
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn make_executable(path: &Path) {
    use std::os::unix::fs::PermissionsExt;
    std::fs::set_permissions(path, std::fs::Permissions::from_mode(0o755)).unwrap();
}

fn corner_list(sections: &[&str]) -> String {
    let mut s = String::from("# Generated by tests/caught.rs in the form gauge-sgp fit writes.\n");
    for name in sections {
        s.push_str(&format!("\n[[corner]]\nname = \"{name}\"\nprocess = \"{name}\"\nres = \"typ\"\ncap = \"typ\"\ntemp = 25\nvdd = 5\n"));
    }
    s
}

// no MISS line of the device anywhere in what the script printed
fn silent(text: &str) -> bool {
    !text.contains(&format!("MISS {LARGE}"))
}

// a row of misses.tsv and the fit's MISS line for it
fn miss(device: &str, section: &str, temp: &str, figure: &str, value: &str) -> (String, String) {
    let at = "IB = 3 uA, VEC = 5 V";
    let corner = if temp.is_empty() { section.to_string() } else { format!("{section}/{temp}") };
    (format!("{device}\t{section}\t{temp}\t{figure}\t{value}\tmax 5\t{at}\n"), format!("MISS {device} {corner} {figure} {value} (bound max 5) at {at}\n"))
}

const FIGURE: &str = "ic_err_pct";

// -----------------------------------------------------------------------------
// Judged fits
// -----------------------------------------------------------------------------

#[test]
fn a_clean_fit_holds_the_figure() {
    let c = Copy::new("clean");
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 0, "{out}{err}");
    assert_eq!(out.lines().count(), 1, "{out}");
    assert!(out.contains("held") && out.contains(" tt") && out.contains(FIGURE), "{out}");
    assert!(silent(&out) && silent(&err), "{out}{err}");
}

#[test]
fn a_miss_of_the_figure_is_caught_with_its_miss_line() {
    let c = Copy::new("miss");
    let (row, line) = miss(LARGE, "tt", "", FIGURE, "812.4");
    c.fit(1, Some(&format!("{HEAD}{row}")), &format!("run x\n{line}"));
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 1, "{out}{err}");
    assert_eq!(out, line);

    // a miss at a temperature is printed with its corner
    let (cold_row, cold_line) = miss(LARGE, "tt", "-40", FIGURE, "9.1");
    c.fit(1, Some(&format!("{HEAD}{row}{cold_row}")), &format!("{line}{cold_line}"));
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 1, "{out}{err}");
    assert_eq!(out, format!("{line}{cold_line}"));
    assert!(out.contains(&format!("MISS {LARGE} tt/-40 {FIGURE} 9.1 ")), "{out}");
}

#[test]
fn a_miss_of_another_figure_holds_the_figure() {
    let c = Copy::new("other-figure");
    let (row, line) = miss(LARGE, "tt", "", "ib_err_pct", "6.3");
    c.fit(1, Some(&format!("{HEAD}{row}")), &line);
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 0, "{out}{err}");
    assert!(out.contains("held") && !out.contains("MISS"), "{out}");
}

#[test]
fn a_miss_of_the_figure_by_another_device_only_holds_it() {
    let c = Copy::new("other-device");
    let (row, line) = miss(SMALL, "tt", "", FIGURE, "7.7");
    c.fit(1, Some(&format!("{HEAD}{row}")), &line);
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 0, "{out}{err}");
    assert!(out.contains("held") && !out.contains("MISS"), "{out}");
}

#[test]
fn names_that_only_hold_the_device_section_or_figure_are_not_matched() {
    let c = Copy::new("near-names");
    let mut tsv = HEAD.to_string();
    let mut printed = String::new();
    for (d, s, f) in [(LARGE, "tt", "ic_err_pct_max"), (LARGE, "tt", "xic_err_pct"), (LARGE, "tt_mm", FIGURE), (&format!("{LARGE}x"), "tt", FIGURE)] {
        let (row, line) = miss(d, s, "", f, "8.0");
        tsv.push_str(&row);
        printed.push_str(&line);
    }
    c.fit(1, Some(&tsv), &printed);
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 0, "{out}{err}");
    assert!(!out.contains("MISS"), "{out}");
}

#[test]
fn a_miss_of_the_voltage_figure_away_from_25_c_is_caught_with_its_corner() {
    let c = Copy::new("vbe");
    c.record(LARGE, "tt", &[("", FIGURE, "yes"), ("-40", "vbe_err_mv", "yes"), ("25", "vbe_err_mv", "yes"), ("150", "vbe_err_mv", "yes")]);
    let (row, line) = miss(LARGE, "tt", "150", "vbe_err_mv", "134.4");
    c.fit(1, Some(&format!("{HEAD}{row}")), &line);
    let (code, out, err) = c.run(&[LARGE, "vbe_err_mv"]);
    assert_eq!(code, 1, "{out}{err}");
    assert_eq!(out, line);
    assert!(out.starts_with(&format!("MISS {LARGE} tt/150 vbe_err_mv 134.4 ")), "{out}");
}

// -----------------------------------------------------------------------------
// Section from the clean run's records
// -----------------------------------------------------------------------------

fn fit_args(section: &str) -> Vec<String> {
    ["fit", "--device", LARGE, "--section", section, "--out", "build/caught", "--jobs", "1"].iter().map(|s| s.to_string()).collect()
}

#[test]
fn the_section_comes_from_the_records_and_not_from_the_corners() {
    // tt withheld for a miss of another figure at 150 C, with no corner, while the figure held there
    let c = Copy::new("withheld");
    c.record(LARGE, "tt", &[("", FIGURE, "yes"), ("150", "vbe_err_mv", "no")]);
    c.record(LARGE, "sf", &[("", FIGURE, "yes"), ("150", "vbe_err_mv", "yes")]);
    c.corners(LARGE, &corner_list(&["sf"]));
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 0, "{out}{err}");
    assert!(out.contains(" at tt,"), "{out}");
    assert_eq!(c.args().expect("the stub fit was called"), fit_args("tt"));
    let held: Vec<String> = ["first-held", "--device", LARGE, "--figure", FIGURE, "--out", "build"].iter().map(|s| s.to_string()).collect();
    assert_eq!(c.held_args().expect("first-held was called"), held);

    // with no corners file at all
    std::fs::remove_file(c.dir.join(format!("build/cards/{LARGE}/corners.toml"))).unwrap();
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 0, "{out}{err}");
    assert_eq!(c.args().unwrap(), fit_args("tt"));

    // the withheld section is not taken for the figure that missed there
    let (code, out, err) = c.run(&[LARGE, "vbe_err_mv"]);
    assert_eq!(code, 0, "{out}{err}");
    assert_eq!(c.args().unwrap(), fit_args("sf"));
}

#[test]
fn a_section_where_the_figure_missed_is_passed_over_in_the_kit_order() {
    // tt missed the figure at one curve of two, in either order; sf and ff held it, with ff listed first
    for tt in [[("", FIGURE, "no"), ("", FIGURE, "yes")], [("", FIGURE, "yes"), ("", FIGURE, "no")]] {
        let c = Copy::new("passed-over");
        c.record(LARGE, "tt", &tt);
        c.record(LARGE, "ff", &[("", FIGURE, "yes")]);
        c.record(LARGE, "sf", &[("", FIGURE, "yes")]);
        c.corners(LARGE, &corner_list(&["ff", "sf", "tt"]));
        let (code, out, err) = c.run(&[LARGE, FIGURE]);
        assert_eq!(code, 0, "{tt:?}: {out}{err}");
        assert!(out.contains(" at sf,"), "{tt:?}: {out}");
        assert_eq!(c.args().unwrap(), fit_args("sf"));

        // a miss of the figure in a later section is not this fit's
        let (row, line) = miss(LARGE, "ff", "", FIGURE, "11.0");
        c.fit(1, Some(&format!("{HEAD}{row}")), &line);
        let (code, out, err) = c.run(&[LARGE, FIGURE]);
        assert_eq!(code, 0, "{tt:?}: {out}{err}");
    }
}

#[test]
fn the_small_device_is_fitted_where_its_figure_held_though_no_card_was_written() {
    let c = Copy::new("small");
    c.record(SMALL, "tt", &[("", FIGURE, "yes"), ("150", "vbe_err_mv", "no")]);
    c.corners(SMALL, &corner_list(&[]));
    let (row, line) = miss(SMALL, "tt", "", FIGURE, "2163.6");
    c.fit(1, Some(&format!("{HEAD}{row}")), &line);
    let (code, out, err) = c.run(&[SMALL, FIGURE]);
    assert_eq!(code, 1, "{out}{err}");
    assert_eq!(out, line);
    assert_eq!(c.args().unwrap()[..5], ["fit", "--device", SMALL, "--section", "tt"]);
}

#[test]
fn the_fit_log_holds_what_the_fit_printed_and_nothing_outside_build_caught_changes() {
    let c = Copy::new("untouched");
    c.corners(LARGE, &corner_list(&["tt"]));
    std::fs::write(c.dir.join("build/cards").join(LARGE).join("tt.spice"), "* stands in for the copy's card\n").unwrap();
    std::fs::write(c.dir.join("build/misses.tsv"), HEAD).unwrap();
    let before = c.snapshot();
    let (row, line) = miss(LARGE, "tt", "", FIGURE, "812.4");
    c.fit(1, Some(&format!("{HEAD}{row}")), &format!("run x\n{line}"));
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 1, "{out}{err}");
    assert_eq!(c.snapshot(), before);
    assert_eq!(std::fs::read_to_string(c.dir.join("build/caught/fit.log")).unwrap(), format!("run x\n{line}"));
}

// -----------------------------------------------------------------------------
// Fits that can't be judged
// -----------------------------------------------------------------------------

#[test]
fn a_fit_that_could_not_run_is_exit_2_with_no_miss_line() {
    // The real fit writes its misses and prints MISS lines before it exits 2.
    let (row, line) = miss(LARGE, "tt", "", FIGURE, "812.4");
    for rc in [2, 3, 139] {
        let c = Copy::new(&format!("cant-{rc}"));
        c.fit(rc, Some(&format!("{HEAD}{row}")), &format!("{line}error: ngspice exited 1 on gummel.sp\n"));
        let (code, out, err) = c.run(&[LARGE, FIGURE]);
        assert_eq!(code, 2, "{rc}: {out}{err}");
        assert!(silent(&out) && silent(&err), "{rc}: {out}{err}");
        assert!(err.contains(&format!("could not run (exit {rc})")) && err.contains("error: ngspice exited 1"), "{rc}: {err}");
    }
}

#[test]
fn no_fit_binary_is_exit_2() {
    let c = Copy::new("no-binary");
    std::fs::remove_file(c.dir.join("target/release/gauge-sgp")).unwrap();
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 2, "{out}{err}");
    assert!(err.contains("could not run"), "{err}");
}

#[test]
fn a_fit_that_wrote_no_misses_file_is_exit_2() {
    let c = Copy::new("no-tsv");
    c.fit(0, None, "");
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 2, "{out}{err}");
    assert!(err.contains("wrote no build/caught/misses.tsv"), "{err}");

    // An earlier run's list in build/caught is emptied away and never read as this fit's.
    let (row, line) = miss(LARGE, "tt", "", FIGURE, "812.4");
    c.fit(1, None, &line);
    std::fs::create_dir_all(c.dir.join("build/caught/cache")).unwrap();
    std::fs::write(c.dir.join("build/caught/misses.tsv"), format!("{HEAD}{row}")).unwrap();
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 2, "{out}{err}");
    assert!(silent(&out), "{out}");
    assert!(!c.dir.join("build/caught/cache").exists(), "build/caught was not emptied");
}

#[test]
fn the_list_and_the_log_disagreeing_is_exit_2() {
    let (row, line) = miss(LARGE, "tt", "", FIGURE, "812.4");
    let (_, other_value) = miss(LARGE, "tt", "", FIGURE, "812.5");
    for (tag, tsv, printed) in [
        ("row-only", format!("{HEAD}{row}"), String::from("run x\n")),
        ("line-only", HEAD.to_string(), line.clone()),
        ("other-value", format!("{HEAD}{row}"), other_value),
    ] {
        let c = Copy::new(&format!("disagree-{tag}"));
        c.fit(1, Some(&tsv), &printed);
        let (code, out, err) = c.run(&[LARGE, FIGURE]);
        assert_eq!(code, 2, "{tag}: {out}{err}");
        assert!(err.contains("disagree"), "{tag}: {err}");
        assert!(silent(&out) && silent(&err), "{tag}: {out}{err}");
    }
}

#[test]
fn a_garbled_misses_file_is_exit_2() {
    let (row, line) = miss(LARGE, "tt", "", FIGURE, "812.4");
    for (tag, tsv) in [
        ("no-head", row.clone()),
        ("empty", String::new()),
        ("short-row", format!("{HEAD}{LARGE}\ttt\t\t{FIGURE}\t812.4\n")),
        ("no-value", format!("{HEAD}{LARGE}\ttt\t\t{FIGURE}\t\tmax 5\tx\n")),
        ("bad-temp", format!("{HEAD}{LARGE}\ttt\thot\t{FIGURE}\t812.4\tmax 5\tx\n")),
    ] {
        let c = Copy::new(&format!("garbled-{tag}"));
        c.fit(1, Some(&tsv), &line);
        let (code, out, err) = c.run(&[LARGE, FIGURE]);
        assert_eq!(code, 2, "{tag}: {out}{err}");
        assert!(!out.contains("MISS"), "{tag}: {out}");
    }
}

// -----------------------------------------------------------------------------
// Refusals before any fit
// -----------------------------------------------------------------------------

#[test]
fn no_section_where_the_figure_held_is_exit_2_before_any_fit() {
    for (tag, figure) in [("no-records", FIGURE), ("never-held", FIGURE), ("not-judged", "vbe_err_mv")] {
        let c = Copy::new(&format!("none-{tag}"));
        match tag {
            "no-records" => std::fs::remove_dir_all(c.dir.join("build/figures")).unwrap(),
            "never-held" => {
                c.record(LARGE, "tt", &[("", FIGURE, "no")]);
                c.record(LARGE, "lh", &[("", FIGURE, "yes"), ("", FIGURE, "no")]);
            }
            _ => {}
        }
        // a card written at tt does not stand in for a held figure
        c.corners(LARGE, &corner_list(&["tt"]));
        let (code, out, err) = c.run(&[LARGE, figure]);
        assert_eq!(code, 2, "{tag}: {out}{err}");
        assert!(!out.contains("MISS") && !err.contains("MISS"), "{tag}: {out}{err}");
        assert!(!out.contains("held:"), "{tag}: {out}");
        assert!(err.contains("first-held gave no section") && err.contains(LARGE), "{tag}: {err}");
        assert!(c.args().is_none(), "{tag}: the fit was called");
    }
}

#[test]
fn a_garbled_record_is_exit_2_before_any_fit() {
    let good = format!("{RECORD_HEAD}{LARGE}\ttt\t\t{FIGURE}\t0.250000\tmax 5\tyes\tx\n");
    for (tag, text) in [
        ("no-head", good.replacen(RECORD_HEAD, "", 1)),
        ("empty", String::new()),
        ("holds-maybe", good.replacen("\tyes\t", "\tmaybe\t", 1)),
        ("short-row", format!("{RECORD_HEAD}{LARGE}\ttt\t\t{FIGURE}\t0.25\n")),
        ("bad-value", good.replacen("0.250000", "small", 1)),
        ("other-section", good.replacen("\ttt\t", "\tsf\t", 1)),
    ] {
        let c = Copy::new(&format!("garbled-record-{tag}"));
        c.record_text(LARGE, "tt", &text);
        let (code, out, err) = c.run(&[LARGE, FIGURE]);
        assert_eq!(code, 2, "{tag}: {out}{err}");
        assert!(!out.contains("MISS") && !err.contains("MISS"), "{tag}: {out}{err}");
        assert!(err.contains("first-held gave no section") && err.contains("tt.tsv"), "{tag}: {err}");
        assert!(c.args().is_none(), "{tag}: the fit was called");
    }

    // a stray file beside the records, where no section qualifies
    let c = Copy::new("garbled-record-stray");
    c.record(LARGE, "tt", &[("", FIGURE, "no")]);
    std::fs::write(c.dir.join(format!("build/figures/{LARGE}/tt_mm.tsv")), RECORD_HEAD).unwrap();
    let (code, out, err) = c.run(&[LARGE, FIGURE]);
    assert_eq!(code, 2, "{out}{err}");
    assert!(err.contains("tt_mm.tsv"), "{err}");
    assert!(c.args().is_none(), "the fit was called");
}

#[test]
fn a_first_held_that_fails_or_prints_no_single_section_is_exit_2_before_any_fit() {
    for (tag, rc, printed) in [
        ("crash", 139, "tt\n"),
        ("cant", 2, format!("MISS {LARGE} tt {FIGURE} 9.1 (bound max 5) at x\nerror: records unread\n").as_str()),
        ("two", 0, "tt\nsf\n"),
        ("blank", 0, ""),
        ("not-a-name", 0, "tt sf\n"),
        ("miss-line", 0, format!("MISS {LARGE} tt {FIGURE} 9.1 (bound max 5) at x\n").as_str()),
    ] {
        let c = Copy::new(&format!("held-{tag}"));
        c.held(rc, printed);
        let (code, out, err) = c.run(&[LARGE, FIGURE]);
        assert_eq!(code, 2, "{tag}: {out}{err}");
        assert!(!out.contains("MISS") && !err.contains("MISS"), "{tag}: {out}{err}");
        assert!(c.args().is_none(), "{tag}: the fit was called");
        if rc != 0 {
            assert!(err.contains(&format!("(exit {rc})")), "{tag}: {err}");
        } else {
            assert!(err.contains("printed no single section name"), "{tag}: {err}");
        }
    }
}

#[test]
fn a_wrong_argument_count_or_a_short_device_name_is_exit_2_with_the_usage() {
    let c = Copy::new("args");
    for args in [&[][..], &[LARGE][..], &[LARGE, FIGURE, "tt"][..], &["pnp_05v5_W3p40L3p40", FIGURE][..]] {
        let (code, out, err) = c.run(args);
        assert_eq!(code, 2, "{args:?}: {out}{err}");
        assert!(err.contains("usage: tests/faults/caught.sh DEVICE FIGURE"), "{args:?}: {err}");
    }
    assert!(c.args().is_none(), "the fit was called");
}

// -----------------------------------------------------------------------------
// The real fit
// -----------------------------------------------------------------------------

#[test]
fn the_real_fit_takes_the_arguments_and_a_missing_kit_is_exit_2() {
    let c = Copy::new("real");
    let bin = c.dir.join("target/release/gauge-sgp");
    std::fs::remove_file(&bin).unwrap();
    std::os::unix::fs::symlink(env!("CARGO_BIN_EXE_gauge-sgp"), &bin).unwrap();
    let o = Command::new("bash")
        .arg(c.dir.join("tests/faults/caught.sh"))
        .args([LARGE, FIGURE])
        .env("PDK_ROOT", c.dir.join("no-kit"))
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&o.stderr);
    assert_eq!(o.status.code(), Some(2), "{err}");
    assert!(err.contains("no-kit/sky130A") && !err.contains("unexpected argument"), "{err}");
}

// -----------------------------------------------------------------------------
// Fault patches
// -----------------------------------------------------------------------------

/// Every patch of the configurations opens by saying that it is a deliberate test bug, and applies
/// to the tree as it stands.
#[test]
fn every_fault_patch_says_it_is_a_deliberate_test_bug_and_applies() {
    let dir = root().join("tests/faults");
    let mut patches: Vec<PathBuf> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().path()).filter(|p| p.extension().is_some_and(|e| e == "patch")).collect();
    patches.sort();
    let names: Vec<String> = patches.iter().map(|p| p.file_name().unwrap().to_string_lossy().into_owned()).collect();
    assert_eq!(names, ["is_off_by_1000.patch", "small_from_large.patch", "vaf_var_exchanged.patch", "xti_sign_flipped.patch"]);
    for p in &patches {
        let text = std::fs::read_to_string(p).unwrap();
        let first = text.lines().next().unwrap_or("");
        assert!(first.starts_with("Deliberate test bug: "), "{}: first line {first:?}", p.display());
        let o = Command::new("patch").args(["-p1", "--dry-run", "--force", "--silent", "-i"]).arg(p).current_dir(root()).output().unwrap();
        assert!(o.status.success(), "{}: {}{}", p.display(), String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
    }

    // each configuration's patch entries name these files, and no other
    for config in ["signoff/pnp_05v5_W3p40L3p40.toml", "signoff/pnp_05v5_W3p40L3p40-temp.toml", "signoff/pnp_05v5_W0p68L0p68.toml", "signoff/pnp_05v5_W0p68L0p68-temp.toml"] {
        let text = std::fs::read_to_string(root().join(config)).unwrap();
        for line in text.lines().filter(|l| l.trim_start().starts_with("patch")) {
            let name = line.split('"').nth(1).unwrap_or("");
            assert!(names.iter().any(|n| name == format!("tests/faults/{n}")), "{config}: {line}");
        }
    }
}
