// =============================================================================
// kit.rs    Kit sections and device names
// =============================================================================

use crate::cant;
use crate::error::CantRun;
use nom::branch::alt;
use nom::bytes::complete::{is_not, tag_no_case, take_till1, take_while1};
use nom::character::complete::{char, space0, space1};
use nom::combinator::{eof, map, opt, recognize, rest, value};
use nom::multi::many0;
use nom::sequence::{delimited, preceded, separated_pair, terminated, tuple};
use nom::IResult;
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

// -----------------------------------------------------------------------------
// Devices
// -----------------------------------------------------------------------------

/// substrate PNP geometries, pins `c b e`
pub const DEVICES: [&str; 2] = [
    "sky130_fd_pr__pnp_05v5_W0p68L0p68",
    "sky130_fd_pr__pnp_05v5_W3p40L3p40",
];

/// sections of release 1, in the machine kit's order
pub const DETERMINISTIC: [&str; 9] = ["tt", "sf", "ff", "ss", "fs", "ll", "hh", "hl", "lh"];

/// by full or short name
pub fn device(name: &str) -> Result<&'static str, CantRun> {
    match DEVICES.iter().find(|d| **d == name || short_name(d) == name) {
        Some(d) => Ok(d),
        None => cant!("unknown device {name}; known devices: {}", DEVICES.join(", ")),
    }
}

/// `pnp_05v5_W0p68L0p68` for `sky130_fd_pr__pnp_05v5_W0p68L0p68`
pub fn short_name(device: &str) -> &str {
    device.strip_prefix("sky130_fd_pr__").unwrap_or(device)
}

// -----------------------------------------------------------------------------
// Kit and its sections
// -----------------------------------------------------------------------------

/// `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
pub fn default_kit_path() -> Result<PathBuf, CantRun> {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => {
            Ok(PathBuf::from(root).join("sky130A/libs.tech/combined/sky130.lib.spice"))
        }
        _ => cant!("PDK_ROOT is not set; it names the folder holding sky130A"),
    }
}

#[derive(Debug, Clone)]
pub struct Section {
    pub name: String,
    /// from `parameters_fet_*`, tt sf ff ss fs
    pub process: String,
    /// from `parameters_res_*`, typ low high
    pub res: String,
    /// from `parameters_cap_*`, typ low high
    pub cap: String,
    /// NaN when not set to a number
    pub mc_mm_switch: f64,
    /// NaN when not set to a number
    pub mc_pr_switch: f64,
    /// plain `.param` and `.include` lines, whole paths
    pub lines: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub path: PathBuf,
    /// SHA-256 (hex) of the .lib file
    pub sha256: String,
    pub sections: Vec<Section>,
}

impl Kit {
    pub fn load(path: &Path) -> Result<Kit, CantRun> {
        let path = std::path::absolute(path)
            .map_err(|e| CantRun(format!("kit {}: {e}", path.display())))?;
        let (bytes, raws) = parse_file(&path)?;
        let sha256 = Sha256::digest(&bytes).iter().map(|b| format!("{b:02x}")).collect();

        // every section resolved
        let mut sections = Vec::new();
        for raw in &raws {
            let lines = resolve(&path, raw, &mut Vec::new())?;
            sections.push(summarise(&raw.name, lines));
        }

        Ok(Kit { path, sha256, sections })
    }

    /// Sections with both Monte Carlo switches at 0, in the kit's order: the fit's default.
    pub fn deterministic(&self) -> Vec<&str> {
        self.sections.iter().filter(|s| s.mc_mm_switch == 0.0 && s.mc_pr_switch == 0.0).map(|s| s.name.as_str()).collect()
    }

    /// Only sections with both Monte Carlo switches at 0 are accepted in this release.
    pub fn section(&self, name: &str) -> Result<&Section, CantRun> {
        let Some(s) = self.sections.iter().find(|s| s.name.eq_ignore_ascii_case(name)) else {
            let names: Vec<&str> = self.sections.iter().map(|s| s.name.as_str()).collect();
            return cant!("unknown section {name}; the kit's sections are: {}", names.join(", "));
        };

        // Monte Carlo switches
        let release = "mismatch (flow step 17) and process Monte Carlo (flow step 18) sections \
                       come with release 2; this release takes sections with both Monte Carlo \
                       switches at 0";
        for (switch, v, what) in [
            ("MC_MM_SWITCH", s.mc_mm_switch, "mismatch"),
            ("MC_PR_SWITCH", s.mc_pr_switch, "process Monte Carlo"),
        ] {
            if v.is_nan() {
                return cant!("section {} sets no numeric {switch}", s.name);
            }
            if v != 0.0 {
                return cant!("section {} has {switch}={v} ({what}): {release}", s.name);
            }
        }

        // A corner needs all three, so a section without one is refused here rather than written
        // into corners.toml with an empty field.
        for (value, file) in [(&s.process, "parameters_fet"), (&s.res, "parameters_res"), (&s.cap, "parameters_cap")] {
            if value.is_empty() {
                return cant!("section {} includes no {file} file", s.name);
            }
        }
        Ok(s)
    }
}

// -----------------------------------------------------------------------------
// Lines of a .lib file
// -----------------------------------------------------------------------------

#[derive(Clone)]
enum Line<'a> {
    Blank,
    Comment,
    Lib(&'a str),
    Call(&'a str, &'a str),
    Endl(Option<&'a str>),
    Param(&'a str),
    Include(&'a str),
}

// word, or quoted string unquoted
fn word(i: &str) -> IResult<&str, &str> {
    alt((
        delimited(char('"'), is_not("\""), char('"')),
        delimited(char('\''), is_not("'"), char('\'')),
        take_till1(|c: char| c.is_whitespace()),
    ))(i)
}

fn line(i: &str) -> IResult<&str, Line<'_>> {
    let end = |i| value((), tuple((space0, eof)))(i);
    preceded(
        space0,
        alt((
            value(Line::Blank, eof),
            value(Line::Comment, preceded(char('*'), rest)),
            map(tuple((tag_no_case(".lib"), space1, word, space1, word, end)), |t| {
                Line::Call(t.2, t.4)
            }),
            map(tuple((tag_no_case(".lib"), space1, word, end)), |t| Line::Lib(t.2)),
            map(tuple((tag_no_case(".endl"), opt(preceded(space1, word)), end)), |t| {
                Line::Endl(t.1)
            }),
            map(recognize(tuple((tag_no_case(".param"), space1, rest))), |p: &str| {
                Line::Param(p.trim_end())
            }),
            map(
                tuple((alt((tag_no_case(".include"), tag_no_case(".inc"))), space1, word, end)),
                |t| Line::Include(t.2),
            ),
        )),
    )(i)
}

// `NAME = VALUE` pairs of a `.param` line
fn assignments(i: &str) -> IResult<&str, Vec<(&str, &str)>> {
    let name = take_while1(|c: char| c.is_alphanumeric() || c == '_');
    let val = alt((
        recognize(delimited(char('{'), is_not("}"), char('}'))),
        recognize(delimited(char('\''), is_not("'"), char('\''))),
        take_till1(|c: char| c.is_whitespace()),
    ));
    let pair = separated_pair(name, delimited(space0, char('='), space0), val);
    preceded(tuple((tag_no_case(".param"), space1)), many0(terminated(pair, space0)))(i)
}

// -----------------------------------------------------------------------------
// Section resolution
// -----------------------------------------------------------------------------

// item and its line number
enum Item {
    Param(String),
    Include(String, usize),
    Call(String, String, usize),
}

struct Raw {
    name: String,
    items: Vec<Item>,
}

// bytes and unresolved sections
fn parse_file(path: &Path) -> Result<(Vec<u8>, Vec<Raw>), CantRun> {
    let f = path.display();
    let bytes = std::fs::read(path).map_err(|e| CantRun(format!("can't read {f}: {e}")))?;
    let text = std::str::from_utf8(&bytes).map_err(|e| CantRun(format!("{f}: not UTF-8: {e}")))?;

    // open section and its first line
    let mut raws: Vec<Raw> = Vec::new();
    let mut open: Option<(Raw, usize)> = None;
    for (k, l) in text.lines().enumerate() {
        let n = k + 1;
        let Ok((_, parsed)) = line(l) else {
            return cant!("{f}:{n}: unparsed line: {l}");
        };
        match (parsed, &mut open) {
            (Line::Blank | Line::Comment, _) => {}
            (Line::Lib(name), None) => {
                if raws.iter().any(|r| r.name.eq_ignore_ascii_case(name)) {
                    return cant!("{f}:{n}: section {name} is defined twice");
                }
                open = Some((Raw { name: name.to_string(), items: Vec::new() }, n));
            }
            (Line::Endl(end), Some((raw, _))) => {
                if let Some(e) = end.filter(|e| !e.eq_ignore_ascii_case(&raw.name)) {
                    return cant!("{f}:{n}: .endl {e} closes section {}", raw.name);
                }
                raws.push(open.take().unwrap().0);
            }
            (Line::Param(p), Some((raw, _))) => raw.items.push(Item::Param(p.to_string())),
            (Line::Include(p), Some((raw, _))) => raw.items.push(Item::Include(p.to_string(), n)),
            (Line::Call(file, s), Some((raw, _))) => {
                raw.items.push(Item::Call(file.to_string(), s.to_string(), n))
            }
            (Line::Lib(_), Some((raw, _))) => {
                return cant!("{f}:{n}: section opened inside section {}: {l}", raw.name)
            }
            (_, None) => return cant!("{f}:{n}: line outside any section: {l}"),
        }
    }

    if let Some((raw, n)) = open {
        return cant!("{f}:{n}: section {} is never closed by .endl", raw.name);
    }
    Ok((bytes, raws))
}

/// The (file, section) pairs being resolved are kept on `stack`, to refuse a cycle of nested
/// `.lib FILE NAME` calls.
fn resolve(
    file: &Path,
    raw: &Raw,
    stack: &mut Vec<(PathBuf, String)>,
) -> Result<Vec<String>, CantRun> {
    let f = file.display();
    let key = (file.canonicalize()?, raw.name.to_ascii_lowercase());
    if stack.contains(&key) {
        return cant!("{f}: section {} calls itself through nested .lib calls (a cycle)", raw.name);
    }
    stack.push(key);

    // whole include paths, calls inlined
    let dir = file.parent().unwrap_or(Path::new("/"));
    let mut out = Vec::new();
    for item in &raw.items {
        match item {
            Item::Param(p) => out.push(p.clone()),
            Item::Include(p, n) => {
                let path = dir.join(p);
                if !path.is_file() {
                    return cant!("{f}:{n}: included model file {} does not exist", path.display());
                }
                out.push(format!(".include {}", path.display()));
            }
            Item::Call(lib, s, n) => {
                let path = dir.join(lib);
                let wrap = |e: CantRun| CantRun(format!("{f}:{n}: .lib {lib} {s}: {e}"));
                let (_, subs) = parse_file(&path).map_err(wrap)?;
                let Some(sub) = subs.iter().find(|r| r.name.eq_ignore_ascii_case(s)) else {
                    return cant!("{f}:{n}: {} has no section {s}", path.display());
                };
                out.extend(resolve(&path, sub, stack).map_err(wrap)?);
            }
        }
    }

    stack.pop();
    Ok(out)
}

/// A later include or `.param` of the same kind replaces an earlier one, as in SPICE.
fn summarise(name: &str, lines: Vec<String>) -> Section {
    let mut section = Section {
        name: name.to_string(),
        process: String::new(),
        res: String::new(),
        cap: String::new(),
        mc_mm_switch: f64::NAN,
        mc_pr_switch: f64::NAN,
        lines,
    };

    for line in &section.lines {
        if let Some(path) = line.strip_prefix(".include ") {
            let stem = Path::new(path).file_stem().and_then(|x| x.to_str()).unwrap_or("");

            // The kit names its typical res and cap files `nom`, and they are reported as typ.
            let typ = |x: &str| (if x == "nom" { "typ" } else { x }).to_string();
            if let Some(x) = stem.strip_prefix("parameters_fet_") {
                section.process = x.to_string();
            } else if let Some(x) = stem.strip_prefix("parameters_res_") {
                section.res = typ(x);
            } else if let Some(x) = stem.strip_prefix("parameters_cap_") {
                section.cap = typ(x);
            }
        } else if let Ok((_, pairs)) = assignments(line) {
            for (param, text) in pairs {
                let number = text
                    .trim_matches(|c| c == '{' || c == '}' || c == '\'')
                    .parse()
                    .unwrap_or(f64::NAN);
                if param.eq_ignore_ascii_case("MC_MM_SWITCH") {
                    section.mc_mm_switch = number;
                } else if param.eq_ignore_ascii_case("MC_PR_SWITCH") {
                    section.mc_pr_switch = number;
                }
            }
        }
    }
    section
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn machine_kit() -> Kit {
        let path = default_kit_path().expect("PDK_ROOT names the machine's kit");
        Kit::load(&path).expect("the machine's kit loads")
    }

    // fresh temp folder holding `files`
    fn scratch(tag: &str, files: &[(&str, &str)]) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("gauge-sgp-kit-{}-{tag}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        for (name, text) in files {
            std::fs::write(dir.join(name), text).unwrap();
        }
        dir
    }

    fn refused(tag: &str, files: &[(&str, &str)], wanted: &str) {
        let dir = scratch(tag, files);
        let err = Kit::load(&dir.join("k.lib")).expect_err("garbled kit must be refused");
        std::fs::remove_dir_all(&dir).unwrap();
        assert!(err.0.contains(wanted), "{err}");
    }

    #[test]
    fn machine_sections_read_process_res_cap() {
        let kit = machine_kit();
        assert_eq!(kit.sha256.len(), 64);

        for (name, process, res, cap) in [
            ("tt", "tt", "typ", "typ"),
            ("ll", "tt", "low", "low"),
            ("hl", "tt", "high", "low"),
            ("lh", "tt", "low", "high"),
        ] {
            let s = kit.section(name).unwrap();
            assert_eq!(
                (s.process.as_str(), s.res.as_str(), s.cap.as_str()),
                (process, res, cap),
                "{name}"
            );
            assert_eq!((s.mc_mm_switch, s.mc_pr_switch), (0.0, 0.0));
            assert!(s.lines.iter().any(|l| l.starts_with(".param MC_MM_SWITCH")));
            let includes: Vec<&str> =
                s.lines.iter().filter_map(|l| l.strip_prefix(".include ")).collect();
            assert!(includes.iter().any(|p| p.ends_with("models_bjt.spice")), "{name}");
            for p in includes {
                assert!(Path::new(p).is_absolute() && Path::new(p).is_file(), "{p}");
            }
        }

        for name in DETERMINISTIC {
            kit.section(name).unwrap();
        }
    }

    #[test]
    fn machine_kit_deterministic_sections_are_the_release_sections_in_order() {
        assert_eq!(machine_kit().deterministic(), DETERMINISTIC);
    }

    #[test]
    fn deterministic_sections_keep_file_order_and_need_both_switches_at_zero() {
        let section = |name: &str, mm: &str, pr: &str| format!(".lib {name}\n.param MC_MM_SWITCH={mm}\n.param MC_PR_SWITCH={pr}\n.endl {name}\n");
        let text: String = [
            section("zz", "0", "0"),
            section("mm", "1", "0"),
            section("pr", "0", "1"),
            section("aa", "{0}", "'0'"),
            section("tiny", "1e-30", "0"),
            section("below", "0", "-1e-30"),
            section("word", "off", "0"),
            section("yy", "0.0", "0"),
        ]
        .concat();
        let dir = scratch("deterministic", &[("k.lib", &text), ("none.lib", &section("mc", "0", "1"))]);
        let kit = Kit::load(&dir.join("k.lib")).unwrap();
        let none = Kit::load(&dir.join("none.lib")).unwrap();
        std::fs::remove_dir_all(&dir).unwrap();
        assert_eq!(kit.deterministic(), ["zz", "aa", "yy"]);
        assert!(none.deterministic().is_empty());
    }

    #[test]
    fn monte_carlo_sections_refused_with_reason() {
        let kit = machine_kit();
        let mm = kit.section("tt_mm").unwrap_err().0;
        assert!(mm.contains("MC_MM_SWITCH=1 (mismatch)") && mm.contains("release 2"), "{mm}");

        let mc = kit.section("mc").unwrap_err().0;
        assert!(
            mc.contains("MC_PR_SWITCH=1 (process Monte Carlo)") && mc.contains("release 2"),
            "{mc}"
        );
    }

    #[test]
    fn unknown_section_and_nokit_refused() {
        let kit = machine_kit();
        for name in ["tx", "nokit"] {
            let e = kit.section(name).unwrap_err().0;
            assert!(
                e.contains(&format!("unknown section {name}")) && e.contains("tt, sf, ff"),
                "{e}"
            );
        }
        assert!(Kit::load(Path::new("nokit/sky130.lib.spice")).is_err());
    }

    #[test]
    fn devices_by_full_or_short_name() {
        assert_eq!(device("pnp_05v5_W0p68L0p68").unwrap(), DEVICES[0]);
        assert_eq!(device(DEVICES[1]).unwrap(), DEVICES[1]);
        let e = device("pnp_05v5_W9p99L9p99").unwrap_err().0;
        assert!(e.contains("unknown device") && e.contains(DEVICES[0]), "{e}");
    }

    #[test]
    fn nested_lib_call_inlined() {
        let top =
            "* top\n.lib a\n.param MC_MM_SWITCH=0\n.lib \"sub/s.lib\" b\n.include m.spice\n.endl a";
        let sub = ".lib b\n.param MC_PR_SWITCH = 0\n.include ../parameters_fet_tt.spice\n\
                   .include ../parameters_res_nom.spice\n.include ../parameters_cap_high.spice\n.endl\n";
        let dir = scratch(
            "nested",
            &[
                ("k.lib", top),
                ("m.spice", "*\n"),
                ("parameters_fet_tt.spice", "*\n"),
                ("parameters_res_nom.spice", "*\n"),
                ("parameters_cap_high.spice", "*\n"),
            ],
        );
        std::fs::create_dir(dir.join("sub")).unwrap();
        std::fs::write(dir.join("sub/s.lib"), sub).unwrap();
        let kit = Kit::load(&dir.join("k.lib"));
        std::fs::remove_dir_all(&dir).unwrap();

        let s = kit.unwrap().section("a").unwrap().clone();
        assert_eq!(s.lines.len(), 6, "{:?}", s.lines);
        assert_eq!(s.lines[1], ".param MC_PR_SWITCH = 0");
        assert!(
            s.lines[2].ends_with("sub/../parameters_fet_tt.spice")
                && s.lines[5].ends_with("/m.spice")
        );
        assert_eq!((s.process.as_str(), s.res.as_str(), s.cap.as_str(), s.mc_pr_switch), ("tt", "typ", "high", 0.0));
    }

    #[test]
    fn a_section_without_fet_res_or_cap_parameters_refused() {
        let files = ["parameters_fet_tt.spice", "parameters_res_low.spice", "parameters_cap_low.spice"];
        for left_out in files {
            let body: String = files.iter().filter(|f| **f != left_out).map(|f| format!(".include {f}\n")).collect();
            let text = format!(".lib a\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n{body}.endl a\n");
            let mut all: Vec<(&str, &str)> = files.iter().map(|f| (*f, "*\n")).collect();
            all.push(("k.lib", &text));
            let dir = scratch("no-params", &all);
            let kit = Kit::load(&dir.join("k.lib")).unwrap();
            std::fs::remove_dir_all(&dir).unwrap();
            let e = kit.section("a").unwrap_err().0;
            let stem = &left_out[..left_out.rfind('_').unwrap()];
            assert!(e.contains(&format!("includes no {stem} file")), "{left_out}: {e}");
        }
    }

    #[test]
    fn unclosed_section_refused() {
        let text = ".lib a\n.param x=1\n";
        refused("unclosed", &[("k.lib", text)], "k.lib:1: section a is never closed");
    }

    #[test]
    fn endl_naming_another_section_refused() {
        let text = ".lib a\n.param x=1\n.endl b\n";
        refused("endl", &[("k.lib", text)], "k.lib:3: .endl b closes section a");
    }

    #[test]
    fn stray_lines_refused() {
        refused("stray", &[("k.lib", ".lib a\nR1 1 0 1k\n.endl a\n")], "k.lib:2: unparsed line");
        refused("outside", &[("k.lib", ".param x=1\n")], "k.lib:1: line outside any section");
    }

    #[test]
    fn missing_files_and_cycles_refused() {
        let text = ".lib a\n.include gone.spice\n.endl\n";
        refused("nofile", &[("k.lib", text)], "k.lib:2: included model file");
        let text = ".lib a\n.lib gone.lib b\n.endl\n";
        refused("nolib", &[("k.lib", text)], "k.lib:2: .lib gone.lib b: can't read");
        let text = ".lib a\n.lib k.lib b\n.endl\n.lib b\n.lib k.lib a\n.endl\n";
        refused("cycle", &[("k.lib", text)], "section a calls itself");
    }
}
