// =============================================================================
// corners.rs    Section to corner map against the kit's file
// =============================================================================

use gauge_sgp::kit::{Kit, DEVICES};
use gauge_sgp::run::corners_toml;
use std::path::PathBuf;
use std::process::{Command, Stdio};

const NINE: [&str; 9] = ["tt", "sf", "ff", "ss", "fs", "ll", "hh", "hl", "lh"];

/// the flow's temperatures, in C
const FLOW_TEMPS: [i64; 9] = [-40, -20, 0, 25, 50, 75, 100, 125, 150];

#[derive(Debug, PartialEq)]
struct Corner {
    name: String,
    process: String,
    res: String,
    cap: String,
}

fn kit_path() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT names the machine's kit");
    PathBuf::from(root).join("sky130A/libs.tech/combined/sky130.lib.spice")
}

// -----------------------------------------------------------------------------
// The kit's file read here, apart from kit.rs
// -----------------------------------------------------------------------------

/// The corner of `.lib SECTION`, from its fet, res and cap parameter includes.
fn corner_of(text: &str, section: &str) -> Result<Corner, String> {
    let mut lines = text.lines().map(str::trim);
    let opened = lines.by_ref().any(|l| {
        let w: Vec<&str> = l.split_whitespace().collect();
        w.len() == 2 && w[0].eq_ignore_ascii_case(".lib") && w[1] == section
    });
    if !opened {
        return Err(format!("no .lib {section} block"));
    }

    // include stems of the block
    let mut stems = Vec::new();
    let mut closed = false;
    for l in lines {
        let w: Vec<&str> = l.split_whitespace().collect();
        match w.first().map(|x| x.to_ascii_lowercase()).as_deref() {
            Some(".endl") => {
                closed = true;
                break;
            }
            Some(".lib") => return Err(format!("{section}: a block opens inside it: {l}")),
            Some(".include") | Some(".inc") => {
                let path = w.get(1).ok_or(format!("{section}: include without a file: {l}"))?.trim_matches(|c| c == '"' || c == '\'');
                let stem = path.rsplit('/').next().unwrap().trim_end_matches(".spice");
                stems.push(stem.to_string());
            }
            _ => {}
        }
    }
    if !closed {
        return Err(format!("{section}: no .endl"));
    }

    // one include of each kind
    let one = |prefix: &str| -> Result<String, String> {
        let found: Vec<&str> = stems.iter().filter_map(|s| s.strip_prefix(prefix)).collect();
        match found.as_slice() {
            [x] if !x.is_empty() => Ok(x.to_string()),
            _ => Err(format!("{section}: {} {prefix} includes, one wanted", found.len())),
        }
    };
    let level = |x: String| match x.as_str() {
        "nom" => Ok("typ".to_string()),
        "low" | "high" => Ok(x),
        _ => Err(format!("{section}: res or cap level {x} is none of nom, low, high")),
    };
    Ok(Corner { name: section.into(), process: one("parameters_fet_")?, res: level(one("parameters_res_")?)?, cap: level(one("parameters_cap_")?)? })
}

/// The corners of a corners.toml text, in order.
fn corners_in(toml_text: &str) -> Vec<Corner> {
    let table: toml::Table = toml::from_str(toml_text).expect("corners.toml parses");
    let field = |c: &toml::Value, k: &str| c.get(k).and_then(|v| v.as_str()).unwrap_or_else(|| panic!("corner without {k}: {c}")).to_string();
    let corners = table.get("corner").and_then(|v| v.as_array()).expect("[[corner]] entries");
    for c in corners {
        assert_eq!(c.get("temp").and_then(|v| v.as_integer()), Some(25), "{c}");
    }
    corners.iter().map(|c| Corner { name: field(c, "name"), process: field(c, "process"), res: field(c, "res"), cap: field(c, "cap") }).collect()
}

// -----------------------------------------------------------------------------
// corners_toml against the kit
// -----------------------------------------------------------------------------

#[test]
fn each_section_is_written_as_its_own_fet_res_and_cap_includes() {
    let path = kit_path();
    let text = std::fs::read_to_string(&path).expect("the kit's file reads");
    let kit = Kit::load(&path).expect("the kit loads");
    for device in DEVICES {
        for s in NINE {
            let want = corner_of(&text, s).unwrap();
            let written = corners_in(&corners_toml(&kit, device, &[s.to_string()]).unwrap());
            assert_eq!(written, [want], "{device} {s}");
        }

        // all nine at once, in order
        let all: Vec<String> = NINE.iter().map(|s| s.to_string()).collect();
        let written = corners_in(&corners_toml(&kit, device, &all).unwrap());
        let want: Vec<Corner> = NINE.iter().map(|s| corner_of(&text, s).unwrap()).collect();
        assert_eq!(written, want, "{device}");
    }
}

#[test]
fn the_issue_facts_of_ll_hh_hl_and_lh_hold() {
    let kit = Kit::load(&kit_path()).unwrap();
    let corner = |s: &str| corners_in(&corners_toml(&kit, DEVICES[0], &[s.to_string()]).unwrap()).remove(0);
    let tt = corner("tt");
    let ll = corner("ll");
    assert_eq!((ll.process.as_str(), ll.res.as_str(), ll.cap.as_str()), (tt.process.as_str(), "low", "low"));
    for (s, res, cap) in [("hl", "high", "low"), ("lh", "low", "high"), ("hh", "high", "high")] {
        let c = corner(s);
        assert_eq!((c.res.as_str(), c.cap.as_str()), (res, cap), "{s}");
    }
}

#[test]
fn a_section_past_the_nine_or_of_no_kit_is_refused() {
    let kit = Kit::load(&kit_path()).unwrap();
    let e = corners_toml(&kit, DEVICES[0], &["tt".to_string(), "tt_mm".to_string()]).unwrap_err().0;
    assert!(e.contains("MC_MM_SWITCH"), "{e}");
    let e = corners_toml(&kit, DEVICES[1], &["nokit".to_string()]).unwrap_err().0;
    assert!(e.contains("unknown section nokit"), "{e}");
    assert!(Kit::load(&PathBuf::from("nokit/sky130.lib.spice")).is_err());
}

#[test]
fn the_test_reading_of_a_garbled_block_fails() {
    let fet = ".include c/parameters_fet_tt.spice\n";
    let res = ".include c/parameters_res_nom.spice\n";
    let cap = ".include c/parameters_cap_low.spice\n";
    let good = format!(".lib tt\n{fet}{res}{cap}.endl tt\n");
    assert_eq!(corner_of(&good, "tt").unwrap(), Corner { name: "tt".into(), process: "tt".into(), res: "typ".into(), cap: "low".into() });
    for (what, text) in [
        ("no block", good.clone()),
        ("no cap", format!(".lib ll\n{fet}{res}.endl ll\n")),
        ("two fet", format!(".lib ll\n{fet}{fet}{res}{cap}.endl ll\n")),
        ("unknown level", format!(".lib ll\n{fet}.include c/parameters_res_mid.spice\n{cap}.endl ll\n")),
        ("not closed", format!(".lib ll\n{fet}{res}{cap}")),
        ("block inside", format!(".lib ll\n{fet}.lib hh\n{res}{cap}.endl ll\n")),
    ] {
        assert!(corner_of(&text, "ll").is_err(), "{what}");
    }
}

// -----------------------------------------------------------------------------
// Corners files of a fit
// -----------------------------------------------------------------------------

/// (name, temp) of each corner of a corners file, in order, with process, res and cap checked
/// against the kit's block of the section that the name gives
fn named_temps(toml_text: &str, kit_text: &str) -> Vec<(String, i64)> {
    let table: toml::Table = toml::from_str(toml_text).expect("the corners file parses");
    let Some(corners) = table.get("corner") else {
        return Vec::new();
    };
    let mut out = Vec::new();
    for c in corners.as_array().expect("[[corner]] entries") {
        let field = |k: &str| c.get(k).and_then(|v| v.as_str()).unwrap_or_else(|| panic!("corner without {k}: {c}")).to_string();
        let name = field("name");
        let temp = c.get("temp").and_then(|v| v.as_integer()).unwrap_or_else(|| panic!("corner without an integer temp: {c}"));
        let section = name.rsplit_once('_').map(|(s, _)| s).unwrap_or(&name);
        let want = corner_of(kit_text, section).unwrap();
        assert_eq!((field("process"), field("res"), field("cap")), (want.process, want.res, want.cap), "{name}");
        out.push((name, temp));
    }
    out
}

fn corner_name(section: &str, t: i64) -> String {
    if t < 0 { format!("{section}_m{}", -t) } else { format!("{section}_{t}") }
}

#[test]
fn a_fit_lists_each_written_card_at_the_nine_temperatures_and_nothing_else() {
    let out = std::env::temp_dir().join(format!("gauge-sgp-test-corners-fit-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let o = Command::new(env!("CARGO_BIN_EXE_gauge-sgp"))
        .args(["fit", "--section", "tt", "--section", "sf", "--jobs", "2", "--out"])
        .arg(&out)
        .stdin(Stdio::null())
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&o.stderr);
    let code = o.status.code().unwrap_or(-1);
    assert!(code == 0 || code == 1, "fit exit {code}:\n{err}");
    let kit_text = std::fs::read_to_string(kit_path()).unwrap();

    let mut cards = 0;
    for device in DEVICES {
        let dir = out.join("cards").join(device);
        let written: Vec<&str> = ["tt", "sf"].into_iter().filter(|s| dir.join(format!("{s}.spice")).exists()).collect();
        cards += written.len();
        eprintln!("{device}: cards written at {written:?}");

        // nine temperatures a written section, in the kit's order, and no other corner
        let want: Vec<(String, i64)> = written.iter().flat_map(|s| FLOW_TEMPS.iter().map(move |&t| (corner_name(s, t), t))).collect();
        let text = std::fs::read_to_string(dir.join("corners-temp.toml")).unwrap_or_else(|e| panic!("{device}: corners-temp.toml: {e}"));
        assert_eq!(named_temps(&text, &kit_text), want, "{device}:\n{text}");

        // and the 25 C file lists the same sections
        let text = std::fs::read_to_string(dir.join("corners.toml")).unwrap_or_else(|e| panic!("{device}: corners.toml: {e}"));
        let want: Vec<(String, i64)> = written.iter().map(|s| (s.to_string(), 25)).collect();
        assert_eq!(named_temps(&text, &kit_text), want, "{device}:\n{text}");
    }
    assert!(cards > 0, "no card written at tt or sf, so the files say nothing:\n{err}");
    std::fs::remove_dir_all(&out).unwrap();
}
