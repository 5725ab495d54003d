// =============================================================================
// ngspice.rs    One ngspice batch session and its rawfile
// =============================================================================

use crate::cache;
use crate::cant;
use crate::error::CantRun;
use nom::branch::alt;
use nom::bytes::complete::{tag, take_till1};
use nom::character::complete::{alphanumeric1, char, digit1, line_ending, not_line_ending, space0, space1};
use nom::combinator::{eof, map, map_res, opt, recognize, verify};
use nom::error::{ErrorKind, FromExternalError, ParseError};
use nom::multi::many0;
use nom::number::complete::double;
use nom::sequence::{pair, preceded, terminated, tuple};
use nom::IResult;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicU64, Ordering};

/// rawfile of a deck, in its run folder
pub const RAW_NAME: &str = "session.raw";

// -----------------------------------------------------------------------------
// Plots
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Plot {
    /// `Plotname:` line
    pub name: String,
    pub complex: bool,
    /// variable names, lower case
    pub vars: Vec<String>,
    /// data[var][point] as (re, im), im 0 when real
    pub data: Vec<Vec<(f64, f64)>>,
}

impl Plot {
    pub fn points(&self) -> usize {
        self.data.first().map_or(0, |v| v.len())
    }

    /// by name, any case
    pub fn vector(&self, name: &str) -> Option<&[(f64, f64)]> {
        let name = name.to_ascii_lowercase();
        self.vars.iter().position(|v| *v == name).map(|i| self.data[i].as_slice())
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PlotKind {
    Op,
    Ac,
    Dc,
}

impl PlotKind {
    pub fn plotname(self) -> &'static str {
        match self {
            PlotKind::Op => "Operating Point",
            PlotKind::Ac => "AC Analysis",
            PlotKind::Dc => "DC transfer characteristic",
        }
    }
}

/// what one plot must hold
#[derive(Debug, Clone, PartialEq)]
pub struct PlotExpect {
    pub kind: PlotKind,
    pub points: usize,
    /// Expected real parts by vector. A single value is checked at all points, otherwise one value
    /// a point is needed.
    pub checks: Vec<(String, Vec<f64>)>,
}

// -----------------------------------------------------------------------------
// Rawfile parser
// -----------------------------------------------------------------------------

// position and expectation
#[derive(Debug)]
struct RawErr<'a> {
    at: &'a str,
    what: String,
}

impl<'a> ParseError<&'a str> for RawErr<'a> {
    fn from_error_kind(at: &'a str, kind: ErrorKind) -> Self {
        RawErr { at, what: format!("{kind:?}") }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

impl<'a, E: std::fmt::Display> FromExternalError<&'a str, E> for RawErr<'a> {
    fn from_external_error(at: &'a str, _: ErrorKind, e: E) -> Self {
        RawErr { at, what: e.to_string() }
    }
}

type Res<'a, T> = IResult<&'a str, T, RawErr<'a>>;

// message replaced, position kept
fn ctx<'a, T>(
    what: impl Fn() -> String,
    mut p: impl FnMut(&'a str) -> Res<'a, T>,
) -> impl FnMut(&'a str) -> Res<'a, T> {
    move |i| p(i).map_err(|e| e.map(|er| RawErr { at: er.at, what: what() }))
}

// trailing blanks, end of line or file
fn eol(i: &str) -> Res<'_, ()> {
    let (i, _) = space0(i)?;
    let (i, _) = alt((line_ending, eof))(i)?;
    Ok((i, ()))
}

// `NAME: text`, trimmed
fn field<'a>(name: &'static str) -> impl FnMut(&'a str) -> Res<'a, &'a str> {
    ctx(
        move || format!("expected `{name}`"),
        map(terminated(preceded(tag(name), not_line_ending), alt((line_ending, eof))), str::trim),
    )
}

// `NAME: n`
fn count<'a>(name: &'static str) -> impl FnMut(&'a str) -> Res<'a, usize> {
    ctx(
        move || format!("expected `{name}` and a count"),
        terminated(preceded(pair(tag(name), space0), map_res(digit1, str::parse::<usize>)), eol),
    )
}

// index that must be `n`
fn index<'a>(n: usize) -> impl FnMut(&'a str) -> Res<'a, usize> {
    verify(map_res(digit1, str::parse::<usize>), move |k| *k == n)
}

fn number(i: &str) -> Res<'_, f64> {
    verify(double, |x: &f64| x.is_finite())(i)
}

// index, name, type, attributes (`grid=3`)
fn variable<'a>(k: usize) -> impl FnMut(&'a str) -> Res<'a, String> {
    let word = || take_till1(|c: char| c.is_whitespace());
    ctx(
        move || format!("expected variable {k} (index, name, type)"),
        map(
            tuple((
                space0,
                index(k),
                space1,
                word(),
                space1,
                word(),
                many0(preceded(space1, recognize(tuple((alphanumeric1, char('='), word()))))),
                eol,
            )),
            |t| t.3.to_ascii_lowercase(),
        ),
    )
}

// one value line of point `p`, "re,im" when complex
fn value<'a>(i: &'a str, p: usize, first: bool, complex: bool, var: &str) -> Res<'a, (f64, f64)> {
    let (i, _) = space0(i)?;

    // The point index leads the line of the first variable only.
    let (i, _) =
        if first { ctx(|| format!("expected point index {p}"), terminated(index(p), space1))(i)? } else { (i, p) };

    let what = || format!("point {p}: expected the value of `{var}`");
    let (i, re) = ctx(what, number)(i)?;
    let (i, im) = if complex { ctx(what, preceded(char(','), number))(i)? } else { (i, 0.0) };
    let (i, _) = ctx(|| format!("point {p}: unparsed text after the value of `{var}`"), eol)(i)?;
    Ok((i, (re, im)))
}

fn blank_lines(i: &str) -> Res<'_, ()> {
    map(many0(terminated(space0, line_ending)), |_| ())(i)
}

/// The plot's name is handed to `name` as soon as it is read, because an error further down the
/// plot must name it.
fn plot<'a>(i: &'a str, name: &mut String) -> Res<'a, Plot> {
    // header
    let (i, _) = field("Title:")(i)?;
    let (i, _) = field("Date:")(i)?;
    let (i, _) = opt(field("Command:"))(i)?;
    let (i, plotname) = field("Plotname:")(i)?;
    *name = plotname.to_string();
    let (i, flags) = ctx(
        || "expected `Flags: real` or `Flags: complex`".into(),
        terminated(preceded(pair(tag("Flags:"), space0), alt((tag("real"), tag("complex")))), eol),
    )(i)?;
    let complex = flags == "complex";
    let (i, nvars) = count("No. Variables:")(i)?;
    let (i, npoints) = count("No. Points:")(i)?;

    // variables
    let (mut i, _) = ctx(|| "expected `Variables:`".into(), pair(tag("Variables:"), eol))(i)?;
    let mut vars = Vec::with_capacity(nvars);
    for k in 0..nvars {
        let (rest, var) = variable(k)(i)?;
        vars.push(var);
        i = rest;
    }

    // values, point by point
    let (mut i, _) = ctx(|| format!("expected `Values:` after {nvars} variables"), pair(tag("Values:"), eol))(i)?;
    let mut data = vec![Vec::with_capacity(npoints); nvars];
    for p in 0..npoints {
        i = blank_lines(i)?.0;
        for (k, var) in vars.iter().enumerate() {
            let (rest, point_value) = value(i, p, k == 0, complex, var)?;
            data[k].push(point_value);
            i = rest;
        }
    }

    Ok((i, Plot { name: plotname.to_string(), complex, vars, data }))
}

/// whole ASCII rawfile, one or more plots
pub fn parse_raw(text: &str) -> Result<Vec<Plot>, CantRun> {
    let mut plots = Vec::new();
    let mut i = text;
    loop {
        i = blank_lines(i).map_err(|_| CantRun("rawfile: blank lines".into()))?.0;
        if i.is_empty() {
            break;
        }

        let mut name = String::from("?");
        match plot(i, &mut name) {
            Ok((rest, parsed)) => {
                plots.push(parsed);
                i = rest;
            }
            Err(nom::Err::Error(e) | nom::Err::Failure(e)) => {
                let line = text[..text.len() - e.at.len()].matches('\n').count() + 1;
                let end = if e.at.is_empty() { " (end of file: truncated)" } else { "" };
                return cant!("rawfile: plot {} ({name}), line {line}{end}: {}", plots.len() + 1, e.what);
            }
            Err(nom::Err::Incomplete(_)) => return cant!("rawfile: plot {} ({name}): incomplete", plots.len() + 1),
        }
    }

    if plots.is_empty() {
        return cant!("rawfile: no plot");
    }
    Ok(plots)
}

// -----------------------------------------------------------------------------
// Error lines of the log
// -----------------------------------------------------------------------------

// line starts, after leading blanks
const ERROR_STARTS: [&str; 4] = ["Error", "ERROR", "error:", "Fatal"];

/// These are matched in any case, and the tests below find a line of ngspice-45 output for each.
const ERROR_HOLDS: [&str; 28] = [
    "simulation(s) aborted",
    "simulation interrupted",
    "timestep too small",
    "singular matrix",
    "gmin stepping failed",
    "source stepping failed",
    "no such command",
    "is not a valid",
    "undefined parameter",
    "unable to open",
    "too few parameters for subcircuit",
    "too many parameters for subcircuit",
    "unknown subckt",
    "could not find a valid modelname",
    "can't find model",
    "could not find include file",
    "could not find library file",
    "doanalyses",
    "unrecognized parameter",
    "unknown parameter",
    "no such parameter",
    "cannot compute substitute",
    "expression err",
    "no such file or directory",
    "dc solution failed",
    "could not set temperature",
    "assumes default parameter",
    "syntax error",
];

pub fn error_lines(log: &str) -> Vec<String> {
    log.lines()
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            ERROR_STARTS.iter().any(|s| line.starts_with(s)) || ERROR_HOLDS.iter().any(|s| lower.contains(s))
        })
        .map(String::from)
        .collect()
}

// -----------------------------------------------------------------------------
// Plot checks
// -----------------------------------------------------------------------------

// count, kind, points, vectors
pub fn validate(plots: &[Plot], expect: &[PlotExpect]) -> Result<(), String> {
    if plots.len() != expect.len() {
        return Err(format!("{} plots, expected {}", plots.len(), expect.len()));
    }

    for (n, (plot, expected)) in plots.iter().zip(expect).enumerate() {
        let n = n + 1;
        if plot.name != expected.kind.plotname() {
            return Err(format!("plot {n} is `{}`, expected `{}`", plot.name, expected.kind.plotname()));
        }
        if plot.points() != expected.points {
            return Err(format!("plot {n} ({}) has {} points, expected {}", plot.name, plot.points(), expected.points));
        }

        for (var, want) in &expected.checks {
            let Some(values) = plot.vector(var) else {
                return Err(format!("plot {n} ({}) has no vector `{var}`", plot.name));
            };
            if want.len() != 1 && want.len() != values.len() {
                return Err(format!(
                    "plot {n} ({}): {} values to check `{var}`, {} points",
                    plot.name,
                    want.len(),
                    values.len()
                ));
            }

            // A value must lie within 1e-9 absolute plus 1e-9 relative of its expectation, and a
            // non-finite expectation fails.
            for (k, (re, _)) in values.iter().enumerate() {
                let w = if want.len() == 1 { want[0] } else { want[k] };
                if !w.is_finite() || (re - w).abs() > 1e-9 + 1e-9 * w.abs() {
                    return Err(format!("plot {n} ({}): `{var}` at point {k} is {re:e}, expected {w:e}", plot.name));
                }
            }
        }
    }
    Ok(())
}

// -----------------------------------------------------------------------------
// Sessions
// -----------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Session {
    /// whole deck, which must write `RAW_NAME`
    pub deck: String,
    pub expect: Vec<PlotExpect>,
    pub seed: u64,
    /// for messages, e.g. "pnp_05v5_W0p68L0p68 tt kit"
    pub label: String,
    /// benches in deck order, each with its count of plots
    pub parts: Vec<(String, usize)>,
}

impl Session {
    /// The plots of each bench, in the order of `parts`. A count that does not add up is an error.
    pub fn split<'a>(&self, plots: &'a [Plot]) -> Result<Vec<&'a [Plot]>, CantRun> {
        let total: usize = self.parts.iter().map(|p| p.1).sum();
        if plots.len() != total {
            return cant!("{}: {} plots, the benches ({}) ask for {total}", self.label, plots.len(), self.summary());
        }
        let mut rest = plots;
        let mut out = Vec::with_capacity(self.parts.len());
        for (_, n) in &self.parts {
            let (mine, after) = rest.split_at(*n);
            out.push(mine);
            rest = after;
        }
        Ok(out)
    }

    /// "cv 228, gummel 2, ..."
    pub fn summary(&self) -> String {
        self.parts.iter().map(|(name, n)| format!("{name} {n}")).collect::<Vec<_>>().join(", ")
    }
}

#[derive(Debug, Clone)]
pub struct Runner {
    pub ngspice: PathBuf,
    /// `ngspice -v` line, part of the cache key
    pub version: String,
    /// build/cache
    pub cache_dir: PathBuf,
    /// build/runs
    pub runs_dir: PathBuf,
}

/// one thread, the kit's compatibility mode
pub const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\n";

/// The session checks its log for this note because ngspice raises no error when it does not find
/// a .spiceinit.
const HSA_NOTE: &str = "Compatibility modes selected: hs a";

impl Runner {
    /// given ngspice, or the one on PATH
    pub fn new(ngspice: Option<&Path>, build: &Path) -> Result<Runner, CantRun> {
        let ngspice = match ngspice {
            Some(p) => p.to_path_buf(),
            None => std::env::var_os("PATH")
                .iter()
                .flat_map(std::env::split_paths)
                .map(|dir| dir.join("ngspice"))
                .find(|p| p.is_file())
                .ok_or_else(|| CantRun("ngspice: not found on PATH".into()))?,
        };

        // version line
        let out = Command::new(&ngspice)
            .arg("-v")
            .stdin(Stdio::null())
            .output()
            .map_err(|e| CantRun(format!("ngspice: can't run `{} -v`: {e}", ngspice.display())))?;
        let text = String::from_utf8_lossy(&out.stdout).into_owned() + &String::from_utf8_lossy(&out.stderr);
        let Some(version) = text.lines().find(|l| l.contains("ngspice-")).map(|l| l.trim().to_string()) else {
            return cant!("ngspice: `{} -v` names no version (no `ngspice-` line)", ngspice.display());
        };

        Ok(Runner { ngspice, version, cache_dir: build.join("cache"), runs_dir: build.join("runs") })
    }

    /// plots from the cache or a fresh run
    pub fn run(&self, session: &Session) -> Result<Vec<Plot>, CantRun> {
        self.run_noting(session, &mut |m| eprintln!("{m}"))
    }

    /// `run`, notes sent to `note`
    fn run_noting(&self, session: &Session, note: &mut dyn FnMut(&str)) -> Result<Vec<Plot>, CantRun> {
        let key = cache::key(&session.deck, session.seed, &self.version, SPICEINIT)?;

        // A cached entry is parsed and checked again, its log too, and a corrupt one is removed
        // and simulated afresh.
        if let Some((raw, log)) = cache::lookup(&self.cache_dir, &key) {
            let cached = std::fs::read_to_string(&log)
                .map_err(|e| format!("log: {e}"))
                .and_then(|text| match error_lines(&text).into_iter().next() {
                    Some(first) => Err(format!("log: {first}")),
                    None if !text.contains(HSA_NOTE) => Err(format!("log: no `{HSA_NOTE}` note")),
                    None => Ok(()),
                })
                .and_then(|_| std::fs::read(&raw).map_err(|e| e.to_string()))
                .and_then(|b| parse_raw(&String::from_utf8_lossy(&b)).map_err(|e| e.0))
                .and_then(|plots| validate(&plots, &session.expect).map(|_| plots));
            match cached {
                Ok(plots) => return Ok(plots),
                Err(reason) => {
                    cache::remove(&self.cache_dir, &key);
                    note(&format!("cache: entry {key} was corrupt ({reason}); simulating again"));
                }
            }
        }

        self.simulate(session, &key)
    }

    /// one ngspice run in a fresh folder
    fn simulate(&self, session: &Session, key: &str) -> Result<Vec<Plot>, CantRun> {
        // run folder
        static COUNT: AtomicU64 = AtomicU64::new(0);
        let n = COUNT.fetch_add(1, Ordering::Relaxed);
        let dir = self.runs_dir.join(format!("{key}-{}-{n}", std::process::id()));
        let io =
            |what: &str, e: std::io::Error| CantRun(format!("{}: {what} in {}: {e}", session.label, dir.display()));
        if dir.exists() {
            std::fs::remove_dir_all(&dir).map_err(|e| io("can't clear the run folder", e))?;
        }
        std::fs::create_dir_all(&dir).map_err(|e| io("can't create the run folder", e))?;
        std::fs::write(dir.join("deck.sp"), &session.deck).map_err(|e| io("can't write deck.sp", e))?;
        std::fs::write(dir.join(".spiceinit"), SPICEINIT).map_err(|e| io("can't write .spiceinit", e))?;

        // ngspice, both streams into one log
        let log_path = dir.join("session.log");
        let log = std::fs::File::create(&log_path).map_err(|e| io("can't create session.log", e))?;
        let log_stderr = log.try_clone().map_err(|e| io("can't share session.log", e))?;
        let status = Command::new(&self.ngspice)
            .args(["-b", "deck.sp"])
            .current_dir(&dir)
            .env("SPICE_USERINIT_DIR", &dir)
            .stdin(Stdio::null())
            .stdout(log)
            .stderr(log_stderr)
            .status()
            .map_err(|e| CantRun(format!("{}: can't run {}: {e}", session.label, self.ngspice.display())))?;

        // log
        let text = std::fs::read(&log_path).map_err(|e| io("can't read session.log", e))?;
        let text = String::from_utf8_lossy(&text);
        let fail =
            |why: String| CantRun(format!("{}: ngspice run failed, see {}: {why}", session.label, log_path.display()));
        if let Some(first) = error_lines(&text).into_iter().next() {
            return Err(fail(first));
        }
        if !status.success() {
            return Err(fail(format!("ngspice exited with {status}")));
        }
        if !text.contains(HSA_NOTE) {
            return Err(fail(format!("no `{HSA_NOTE}` note: ngspice did not read the session's .spiceinit")));
        }

        // rawfile
        let raw_path = dir.join(RAW_NAME);
        let raw = std::fs::read(&raw_path).map_err(|e| fail(format!("no rawfile {RAW_NAME}: {e}")))?;
        let plots = parse_raw(&String::from_utf8_lossy(&raw)).map_err(|e| fail(e.0))?;
        validate(&plots, &session.expect).map_err(fail)?;

        // cache
        cache::store(&self.cache_dir, key, &raw_path, &log_path)?;

        // Remove the run folder of a clean session, which now lives in the cache. A failed session
        // keeps its folder for inspection.
        let _ = std::fs::remove_dir_all(&dir);
        Ok(plots)
    }
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const MULTI: &str = include_str!(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/rawfile/multi.raw"));

    fn tmp(name: &str) -> PathBuf {
        let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).unwrap().as_nanos();
        let d = std::env::temp_dir().join(format!("gauge-sgp-{name}-{}-{nanos}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    // 1-based line of the first `needle`
    fn line_of(text: &str, needle: &str) -> usize {
        text[..text.find(needle).unwrap()].matches('\n').count() + 1
    }

    #[test]
    fn rawfile_multi_parses() {
        let p = parse_raw(MULTI).unwrap();
        let names: Vec<_> = p.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["Operating Point", "AC Analysis", "DC transfer characteristic"]);
        assert_eq!(
            p.iter().map(|p| (p.complex, p.vars.len(), p.points())).collect::<Vec<_>>(),
            [(false, 6, 1), (true, 7, 5), (false, 7, 4)]
        );
        assert_eq!(p[0].vector("V(E)").unwrap(), [(7.000000000000001e-01, 0.0)]);
        assert_eq!(p[0].vector("i(ve)").unwrap(), [(-5.819336935330988e-06, 0.0)]);
        assert_eq!(p[1].vector("frequency").unwrap()[1], (3.162277660168379e+03, 0.0));
        assert_eq!(p[1].vector("i(vc)").unwrap()[2], (2.1920418093513e-4, -5.45306871413903e-11));
        assert_eq!(p[2].vars[0], "v(v-sweep)");
        assert_eq!(p[2].vector("i(vb)").unwrap()[2], (1.140838692335812e-07, 0.0));

        // without `Command:` lines
        let bare: String = MULTI.lines().filter(|l| !l.starts_with("Command:")).map(|l| format!("{l}\n")).collect();
        assert_eq!(parse_raw(&bare).unwrap(), p);
    }

    #[test]
    fn rawfile_garbled_or_truncated_fails() {
        let fails = |text: &str, wants: &[&str]| {
            let e = parse_raw(text).unwrap_err().0;
            for w in wants {
                assert!(e.contains(w), "`{e}` lacks `{w}`");
            }
        };

        // garbled
        let line = format!("line {}", line_of(MULTI, "5.705253045856784e-06"));
        fails(&MULTI.replacen("5.705253045856784e-06", "five", 1), &["plot 1 (Operating Point)", &line, "i(vc)"]);
        fails(&MULTI.replacen("5.705253045856784e-06", "nan", 1), &["Operating Point", &line]);
        fails(&MULTI.replacen("7.674060962492156e-10", "7.67e-10 x", 1), &["AC Analysis", "unparsed text"]);
        fails(&MULTI.replacen("No. Variables: 6", "No. Variables: 7", 1), &["Operating Point", "variable 6"]);
        fails(&MULTI.replacen("No. Variables: 6", "No. Variables: 5", 1), &["Operating Point", "Values:"]);
        fails(&MULTI.replacen("\t4.393304377670625e-06,7.674060962492156e-10\n", "", 1), &["AC Analysis", "point 1"]);
        fails(&MULTI.replacen("No. Points: 5", "No. Points: 6", 1), &["AC Analysis"]);
        fails(&format!("{MULTI}junk\n"), &["plot 4", "Title:"]);

        // truncated
        let dc = MULTI.find(" 2\t7.000000000000000e-01").unwrap();
        fails(&MULTI[..dc + 10], &["plot 3 (DC transfer characteristic)"]);
        fails(&MULTI[..dc], &["plot 3 (DC transfer characteristic)", "truncated"]);
        fails(&MULTI[..MULTI.find("Variables:\n\t0\tfrequency").unwrap()], &["plot 2 (AC Analysis)", "truncated"]);
        fails("", &["no plot"]);
    }

    fn multi() -> Vec<PlotExpect> {
        let f = [1e3, 3162.277660168379, 1e4, 31622.7766016838, 1e5];
        vec![
            PlotExpect {
                kind: PlotKind::Op,
                points: 1,
                checks: vec![("v(e)".into(), vec![0.7]), ("v(c)".into(), vec![-1.0])],
            },
            PlotExpect { kind: PlotKind::Ac, points: 5, checks: vec![("frequency".into(), f.to_vec())] },
            PlotExpect { kind: PlotKind::Dc, points: 4, checks: vec![("v(v-sweep)".into(), vec![0.5, 0.6, 0.7, 0.8])] },
        ]
    }

    #[test]
    fn split_gives_each_bench_its_plots_and_a_wrong_count_fails() {
        let p = parse_raw(MULTI).unwrap();
        let mut s = session(1);
        s.parts = vec![("first".into(), 1), ("second".into(), 2)];
        let parts = s.split(&p).unwrap();
        assert_eq!((parts[0].len(), parts[1].len()), (1, 2));
        assert_eq!((parts[0][0].name.as_str(), parts[1][1].name.as_str()), ("Operating Point", "DC transfer characteristic"));
        assert_eq!(s.summary(), "first 1, second 2");

        // one plot short or one over
        assert!(s.split(&p[..2]).unwrap_err().0.contains("2 plots, the benches (first 1, second 2) ask for 3"));
        let mut more = p.clone();
        more.push(p[0].clone());
        assert!(s.split(&more).is_err());
    }

    #[test]
    fn validate_checks_count_kind_points_vectors() {
        let p = parse_raw(MULTI).unwrap();
        assert_eq!(validate(&p, &multi()), Ok(()));

        let bad = |f: &dyn Fn(&mut Vec<PlotExpect>), want: &str| {
            let mut e = multi();
            f(&mut e);
            let err = validate(&p, &e).unwrap_err();
            assert!(err.contains(want), "`{err}` lacks `{want}`");
        };
        bad(&|e| drop(e.pop()), "3 plots, expected 2");
        bad(&|e| e[0].kind = PlotKind::Ac, "plot 1 is `Operating Point`, expected `AC Analysis`");
        bad(&|e| e[1].points = 4, "5 points, expected 4");
        bad(&|e| e[2].checks[0].0 = "v(nope)".into(), "no vector `v(nope)`");
        bad(&|e| e[2].checks[0].1 = vec![0.5, 0.6], "2 values to check");

        // The rawfile writes 0.7 as 7.000000000000001e-01, and the bound at 0.7 is 1e-9 + 0.7e-9.
        bad(&|e| e[0].checks[0].1 = vec![0.7 + 1.8e-9], "`v(e)` at point 0");
        bad(&|e| e[2].checks[0].1[2] = 0.7 - 1.8e-9, "`v(v-sweep)` at point 2");
        bad(&|e| e[0].checks[1].1 = vec![-1.0 - 2.1e-9], "`v(c)`");

        // inside the bound
        let mut e = multi();
        e[0].checks[0].1 = vec![0.7 + 1.6e-9];
        assert_eq!(validate(&p, &e), Ok(()));
    }

    // log of `deck`, run as a session
    fn log_of(ngspice: &Path, dir: &Path, deck: &str) -> String {
        std::fs::write(dir.join("deck.sp"), deck).unwrap();
        std::fs::write(dir.join(".spiceinit"), SPICEINIT).unwrap();
        let out = Command::new(ngspice)
            .args(["-b", "deck.sp"])
            .current_dir(dir)
            .env("SPICE_USERINIT_DIR", dir)
            .stdin(Stdio::null())
            .output()
            .unwrap();
        String::from_utf8_lossy(&out.stdout).into_owned() + &String::from_utf8_lossy(&out.stderr)
    }

    const OP: &str = ".control\nset filetype=ascii\nop\nwrite session.raw\n.endc\n.end\n";
    const SUB: &str = ".subckt sub a b c\nr1 a b 1k\nr2 b c 1k\n.ends\nv1 n1 0 1\nv2 n2 0 1\n";

    #[test]
    fn error_lines_catch_real_ngspice_messages() {
        let d = tmp("error-lines");
        let ng = Runner::new(None, &d).expect("ngspice on PATH").ngspice;
        let cider = ".model dnum numd level=1\n+ x.mesh loc=0 n=1\n+ x.mesh loc=1 n=50\n+ domain num=1 material=1\n\
                     + material num=1 silicon\n+ doping ascii suprem3 infile=/nonexistent/gauge-sgp/dop.dat\n\
                     + doping unif n.type conc=1e16\n+ electrode num=1 x.l=0 x.h=0\n+ electrode num=2 x.l=1 x.h=1\n";
        let tail = OP.strip_prefix(".control\n").unwrap();

        // deck, expected error line
        let broken: Vec<(String, &str)> = vec![
            (format!("* t\n{SUB}x1 n1 0 n2 nosuch\n{OP}"), "Error: unknown subckt: x1 n1 0 n2 nosuch"),
            (format!("* t\n{SUB}x1 n1 0 sub\n{OP}"), "Too few parameters for subcircuit type \"sub\""),
            (format!("* t\n{SUB}x1 n1 0 n2 n1 sub\n{OP}"), "Too many parameters for subcircuit type \"sub\""),
            (
                format!("* t\n.include /nonexistent/gauge-sgp/m.spice\nv1 a 0 1\n{OP}"),
                "Error: Could not find include file",
            ),
            (
                format!("* t\n.lib /nonexistent/gauge-sgp/m.lib tt\nv1 a 0 1\n{OP}"),
                "Error: Could not find library file",
            ),
            (
                format!("* t\n.model qp pnp is=1e-16 foo=3\nq1 0 b 0 qp\nvb b 0 0.7\n{OP}"),
                "unrecognized parameter (foo) - ignored",
            ),
            (format!("* t\nq1 0 b 0 qnope\nvb b 0 0.7\n{OP}"), "could not find a valid modelname"),
            (format!("* t\nq1 0 b 0 qnope\nvb b 0 0.7\n{OP}"), "warning, can't find model 'qnope'"),
            (
                format!("* t\nr1 a 0 1k\nv1 a 0 1\n.control\nfrobnicate 3\n{}", tail),
                "frobnicate: no such command available",
            ),
            (format!("* t\nr1 a 0 {{rval}}\nv1 a 0 1\n{OP}"), "Undefined parameter [rval]"),
            (format!("* t\nr1 a 0 {{rval}}\nv1 a 0 1\n{OP}"), "Cannot compute substitute"),
            (format!("* t\n.param b={{c+1}}\nr1 a 0 {{b}}\nv1 a 0 1\n{OP}"), "Expression err: c+1"),
            (format!("* t\nv1 a 0 1\nv2 a 0 2\n{OP}"), "Warning: singular matrix:  check node v1#branch"),
            (format!("* t\nv1 a 0 1\nv2 a 0 2\n{OP}"), "Warning: Dynamic gmin stepping failed"),
            (format!("* t\nv1 a 0 1\nv2 a 0 2\n{OP}"), "Warning: source stepping failed"),
            (format!("* t\nv1 a 0 1\nv2 a 0 2\n{OP}"), "doAnalyses: OP:  Timestep too small"),
            (format!("* t\nv1 a 0 1\nv2 a 0 2\n{OP}"), "op simulation(s) aborted"),
            (format!("* t\nv1 a 0 1\nv2 a 0 2\n{OP}"), "DC solution failed"),
            (format!("* t\nr1 a 0 1k\nv1 a 0 1\nc1 a\n{OP}"), "'c1 a' is not a valid capacitor instance line"),
            (
                format!("* t\nr1 a 0 1k\nv1 a 0 1\n.control\ndc vnope 0 1 0.5\n{}", tail),
                "Fatal error: DC Transfer Function",
            ),
            (
                "* t\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nwrite /nonexistent/gauge-sgp/x.raw\n.endc\n.end\n".to_string(),
                "No such file or directory",
            ),
            (format!("* t\nr1 a 0 1k\nv1 a 0 abc\n{OP}"), "unknown parameter (abc)"),
            (
                format!("* t\n.model qp pnp is=1e-16\nq1 0 b 0 qp\nvb b 0 0.7\n.control\naltermod qp foo=1\n{}", tail),
                "Error: no such parameter foo.",
            ),
            (format!("* t\n.temp abc\nr1 a 0 1k\nv1 a 0 1\n{OP}"), "Warning: Could not set temperature to abc"),
            (
                "* t\nr1 a 0 1k\nv1 a 0 1 ac 1\n.control\nac lin 0 1 1\n.endc\n.end\n".to_string(),
                "ngspice assumes default parameter(s) for ac",
            ),
            (
                "* t\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint 3 ^^ 2\n.endc\n.end\n".to_string(),
                "PPerror: syntax error in line segment",
            ),
            (format!("* t\nv1 a 0 0.5\nd1 a 0 dnum area=1\n{cider}{OP}"), "Unable to open file"),
            (format!("* t\n{SUB}x1 n1 0 n2 nosuch\n{OP}"), "Simulation interrupted due to error!"),
            (format!("* t\n.include /nonexistent/gauge-sgp/m.spice\nv1 a 0 1\n{OP}"), "ERROR: fatal error in ngspice"),
        ];

        let mut caught = Vec::new();
        for (deck, msg) in &broken {
            let log = log_of(&ng, &d, deck);
            let errs = error_lines(&log);
            assert!(errs.iter().any(|l| l.contains(msg)), "`{msg}` not among error lines {errs:?} of log:\n{log}");
            caught.extend(errs);
        }

        // No ngspice-45 message was found that starts with `error:`, so that pattern is left out.
        for s in ERROR_STARTS.iter().filter(|s| **s != "error:") {
            assert!(caught.iter().any(|l| l.starts_with(s)), "no real line starts with `{s}`");
        }
        for s in ERROR_HOLDS {
            assert!(caught.iter().any(|l| l.to_ascii_lowercase().contains(s)), "no real line holds `{s}`");
        }

        // clean runs, plain deck and kit tt
        let plain =
            std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/rawfile/multi.sp")).unwrap();
        let log = log_of(&ng, &d, &plain.replace("multi.raw", RAW_NAME));
        assert!(log.contains(HSA_NOTE) && error_lines(&log).is_empty(), "{log}");
        for t in [-40, 25, 175] {
            let log = log_of(&ng, &d, &kit_deck("tt", t));
            assert!(log.contains(HSA_NOTE) && log.contains("No. of Data Rows : 3"), "{log}");
            assert_eq!(error_lines(&log), Vec::<String>::new(), "{log}");
        }
        std::fs::remove_dir_all(&d).unwrap();
    }

    // kit substrate PNP, op, ac, dc
    fn kit_deck(section: &str, temp: i32) -> String {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit");
        let dir = format!("{root}/sky130A/libs.tech/combined");
        let lib = std::fs::read_to_string(format!("{dir}/sky130.lib.spice")).expect("the kit's sky130.lib.spice");
        let body: String = lib
            .lines()
            .skip_while(|l| *l != format!(".lib {section}"))
            .skip(1)
            .take_while(|l| !l.starts_with(".endl"))
            .map(|l| format!("{}\n", l.replace(".include ", &format!(".include {dir}/"))))
            .collect();
        assert!(body.contains(".include"), "no section {section} in the kit");
        format!(
            "* kit pnp\n{body}.options gmin=1e-15 abstol=1e-15\n.temp {temp}\n\
             xe1 0 be1 ee1 sky130_fd_pr__pnp_05v5_W3p40L3p40\nvbe1 be1 0 dc 0 ac 1\nvee1 ee1 0 dc -1.0\n\
             .control\nset filetype=ascii\nset appendwrite\nop\nwrite {RAW_NAME}\nac lin 1 1e6 1e6\n\
             write {RAW_NAME}\ndc vee1 -1 0 0.5\nwrite {RAW_NAME}\n.endc\n.end\n"
        )
    }

    fn session(seed: u64) -> Session {
        let deck =
            std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/rawfile/multi.sp")).unwrap();
        Session { deck: deck.replace("multi.raw", RAW_NAME), expect: multi(), seed, label: "multi".into(), parts: vec![("multi".into(), 3)] }
    }

    fn entries(dir: &Path) -> Vec<String> {
        let mut v: Vec<_> = match std::fs::read_dir(dir) {
            Ok(r) => r.map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect(),
            Err(_) => Vec::new(),
        };
        v.sort();
        v
    }

    #[test]
    fn runner_caches_a_clean_session() {
        let b = tmp("runner-hit");
        let r1 = Runner::new(None, &b).expect("ngspice on PATH");
        assert!(r1.version.contains("ngspice-"), "{}", r1.version);
        assert!(Runner::new(Some(&b.join("no-ngspice")), &b).is_err());

        // cold run
        let s = session(7);
        let p1 = r1.run(&s).unwrap();
        let shape = |p: &[Plot]| p.iter().map(|p| (p.name.clone(), p.vars.clone(), p.points())).collect::<Vec<_>>();
        assert_eq!(shape(&p1), shape(&parse_raw(MULTI).unwrap()));
        let key = cache::key(&s.deck, 7, &r1.version, SPICEINIT).unwrap();
        assert_eq!(entries(&r1.cache_dir), [format!("{key}.log"), format!("{key}.raw")]);

        // run folder removed
        assert!(entries(&r1.runs_dir).is_empty());

        // hit without ngspice
        let r2 = Runner { ngspice: b.join("no-ngspice"), ..r1.clone() };
        assert_eq!(r2.run(&s).unwrap(), p1);
        assert!(entries(&r2.runs_dir).is_empty());

        // miss without ngspice
        let e = r2.run(&session(8)).unwrap_err();
        assert!(e.0.contains("no-ngspice"), "{e}");
        std::fs::remove_dir_all(&b).unwrap();
    }

    #[test]
    fn runner_resimulates_a_corrupt_entry() {
        let b = tmp("runner-corrupt");
        let r = Runner::new(None, &b).expect("ngspice on PATH");
        let s = session(1);
        let p1 = r.run(&s).unwrap();
        let key = cache::key(&s.deck, 1, &r.version, SPICEINIT).unwrap();
        let raw = r.cache_dir.join(format!("{key}.raw"));

        // corrupt entry
        std::fs::write(&raw, "garbage\n").unwrap();
        let mut notes = Vec::new();
        assert_eq!(r.run_noting(&s, &mut |m| notes.push(m.to_string())).unwrap(), p1);
        assert_eq!(notes.len(), 1);
        let head = format!("cache: entry {key} was corrupt (");
        assert!(notes[0].starts_with(&head) && notes[0].ends_with("); simulating again"), "{}", notes[0]);

        // entry written again
        let again = parse_raw(&std::fs::read_to_string(&raw).unwrap()).unwrap();
        assert_eq!(validate(&again, &s.expect), Ok(()));
        assert_eq!(again, p1);

        // a log with an error line, or without the .spiceinit note, beside a good rawfile
        let log = r.cache_dir.join(format!("{key}.log"));
        for (text, want) in [(format!("{HSA_NOTE}\nError: unknown subckt: x1\n"), "log: Error: unknown subckt"), ("No compatibility mode selected\n".to_string(), "log: no `")] {
            std::fs::write(&log, text).unwrap();
            let mut notes = Vec::new();
            assert_eq!(r.run_noting(&s, &mut |m| notes.push(m.to_string())).unwrap(), p1);
            assert!(notes.len() == 1 && notes[0].contains(want), "{notes:?}");
            assert!(std::fs::read_to_string(&log).unwrap().contains(HSA_NOTE));
        }
        std::fs::remove_dir_all(&b).unwrap();
    }

    #[test]
    fn runner_refuses_a_broken_session() {
        let b = tmp("runner-broken");
        let r = Runner::new(None, &b).expect("ngspice on PATH");
        let mut s = session(1);
        s.deck = s.deck.replace("q1 c b e qp", "x1 c b e nosuch_pnp");
        let e = r.run(&s).unwrap_err().0;
        assert!(e.contains("session.log") && e.contains("unknown subckt"), "{e}");

        // failed run folder kept
        let runs = entries(&r.runs_dir);
        assert_eq!(runs.len(), 1);
        let run = r.runs_dir.join(&runs[0]);
        assert_eq!(std::fs::read_to_string(run.join(".spiceinit")).unwrap(), "set num_threads=1\nset ngbehavior=hsa\n");
        assert_eq!(std::fs::read_to_string(run.join("deck.sp")).unwrap(), s.deck);

        // clean run, unexpected plots
        let mut s = session(2);
        s.expect[2].points = 5;
        let e = r.run(&s).unwrap_err().0;
        assert!(e.contains("session.log") && e.contains("4 points, expected 5"), "{e}");
        assert_eq!(entries(&r.cache_dir), Vec::<String>::new());
        std::fs::remove_dir_all(&b).unwrap();
    }
}
