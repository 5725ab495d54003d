// =============================================================================
// run.rs    One (device, section) fit and the bench commands
// =============================================================================

use crate::bench::{self, Cv, Early, Gummel, OpenCollector, Output};
use crate::card::{self, Header, Miss, Param};
use crate::error::CantRun;
use crate::flow::s02_junction_caps::{self as s02, CvCurve};
use crate::flow::{self, s05_early as s05};
use crate::kit::{self, Kit};
use crate::limits;
use crate::pending;
use crate::deck;
use crate::ngspice::Runner;
use crate::playback::{self, Figure};
use crate::report::{self, Judged, TempReport};
use crate::records;
use crate::temperature::{self, VbePoint};
use sha2::{Digest, Sha256};
use std::fs;
use std::path::{Path, PathBuf};

// commit of the sources (build.rs)
pub const COMMIT: &str = env!("GAUGE_SGP_COMMIT");
pub const VERSION: &str = env!("CARGO_PKG_VERSION");

pub struct Ctx {
    pub kit: Kit,
    pub runner: Runner,
    pub out: PathBuf,
    /// spec rows' bounds
    pub signoff: PathBuf,
    pub run_id: String,
}

/// SHA-256 of the kit's files, the deck templates and the commit.
pub fn run_id(kit: &Kit) -> Result<String, CantRun> {
    let mut h = Sha256::new();
    h.update(fs::read(&kit.path)?);
    let mut files: Vec<&str> = kit.sections.iter().flat_map(|s| s.lines.iter()).filter_map(|l| l.strip_prefix(".include ")).collect();
    files.sort();
    files.dedup();
    for f in files {
        let path = f.trim().trim_matches('"');
        h.update(fs::read(path).map_err(|e| CantRun(format!("{path}: {e}")))?);
    }
    for (name, text) in crate::deck::ALL {
        h.update(name.as_bytes());
        h.update(text.as_bytes());
    }
    h.update(COMMIT.as_bytes());
    Ok(h.finalize().iter().map(|b| format!("{b:02x}")).collect())
}

#[derive(Debug, Clone)]
pub struct Outcome {
    pub device: String,
    pub section: String,
    pub params: Vec<Param>,
    pub judged: Vec<Judged>,
    pub misses: Vec<Miss>,
    /// written card
    pub card: Option<PathBuf>,
}

fn label(device: &str, section: &str, what: &str) -> String {
    format!("{} {} {}", kit::short_name(device), section, what)
}

// -----------------------------------------------------------------------------
// Sessions
// -----------------------------------------------------------------------------

/// the curves of one session, the kit's or a card's
pub struct Runs {
    pub cv: Cv,
    pub gummel: Gummel,
    pub early: Early,
    pub output: Output,
    /// the kit's only, for flow step 8
    pub open_collector: Option<OpenCollector>,
    /// VEB at IE = 10 uA, one a temperature
    pub vbe: Vec<VbePoint>,
}

/// bias points of one session's benches
pub struct Points {
    pub cv: Vec<f64>,
    pub forward: Vec<f64>,
    pub saturation: Vec<f64>,
    pub gummel_temps: Vec<f64>,
    pub veb: Vec<f64>,
    pub ib: Vec<f64>,
    pub open_collector: Vec<f64>,
    pub vbe_temps: Vec<f64>,
}

/// Fit and unseen points of every bench, the Gummel and VBE(T) benches at the flow's temperatures.
pub fn kit_points() -> Points {
    Points {
        cv: bench::cv_all_grid(),
        forward: bench::gummel_all_grid(),
        saturation: bench::saturation_all_ve(),
        gummel_temps: bench::FLOW_TEMPS.to_vec(),
        veb: [bench::EARLY_VEB_FIT.as_slice(), bench::EARLY_VEB_UNSEEN.as_slice()].concat(),
        ib: [bench::OUTPUT_IB_FIT.as_slice(), bench::OUTPUT_IB_UNSEEN.as_slice()].concat(),
        open_collector: bench::OPEN_COLLECTOR_IB.to_vec(),
        vbe_temps: bench::FLOW_TEMPS.to_vec(),
    }
}

/// Unseen points only, and the forward curve's beta table above the sweep (never judged). The
/// card's Gummel runs at 25 C, where it is played back, and its VBE(T) at the flow's temperatures.
pub fn card_points() -> Points {
    Points {
        cv: bench::cv_unseen_grid(),
        forward: bench::gummel_card_grid(),
        saturation: bench::saturation_card_ve(),
        gummel_temps: bench::NOMINAL_TEMPS.to_vec(),
        veb: bench::EARLY_VEB_UNSEEN.to_vec(),
        ib: bench::OUTPUT_IB_UNSEEN.to_vec(),
        open_collector: Vec::new(),
        vbe_temps: bench::FLOW_TEMPS.to_vec(),
    }
}

/// The kit's points of the 25 C playback alone (signoff's corner header at 25 C).
pub fn kit_points_nominal() -> Points {
    Points { gummel_temps: bench::NOMINAL_TEMPS.to_vec(), open_collector: Vec::new(), vbe_temps: Vec::new(), ..kit_points() }
}

pub fn card_models(card_path: &Path) -> Result<String, CantRun> {
    let path = fs::canonicalize(card_path).map_err(|e| CantRun(format!("{}: {e}", card_path.display())))?;
    Ok(format!(".include \"{}\"", path.display()))
}

/// Every bench in one ngspice session. The open-collector and VBE(T) benches run only where they
/// have points.
fn runs(runner: &Runner, models: &str, subckt: &str, at: &Points, label: String) -> Result<Runs, CantRun> {
    let mut parts = vec![
        bench::cv_part(subckt, &at.cv)?,
        bench::gummel_part(subckt, &at.forward, &at.saturation, &at.gummel_temps)?,
        bench::early_part(subckt, &at.veb)?,
        bench::output_part(subckt, &at.ib)?,
    ];
    if !at.open_collector.is_empty() {
        parts.push(bench::open_collector_part(subckt, &at.open_collector)?);
    }
    if !at.vbe_temps.is_empty() {
        parts.push(temperature::vbe_t_part(subckt, &at.vbe_temps)?);
    }
    let session = deck::benches(models, parts, bench::SEED, label)?;
    let started = std::time::Instant::now();
    let plots = runner.run(&session)?;
    eprintln!("session {}: {} plots ({}), {:.2} s", session.label, plots.len(), session.summary(), started.elapsed().as_secs_f64());
    let split = session.split(&plots)?;
    let of = |name: &str| session.parts.iter().position(|p| p.0 == name).map(|i| split[i]);
    let need = |name: &str| of(name).ok_or_else(|| CantRun(format!("{}: no {name} bench in the session", session.label)));
    Ok(Runs {
        cv: bench::cv_read(need("cv")?, &at.cv)?,
        gummel: bench::gummel_read(need("gummel")?, &at.forward, &at.saturation, &at.gummel_temps)?,
        early: bench::early_read(need("early")?, &at.veb)?,
        output: bench::output_read(need("output")?, &at.ib)?,
        open_collector: of("open_collector").map(|p| bench::open_collector_read(p, &at.open_collector)).transpose()?,
        vbe: of("vbe_t").map(|p| temperature::vbe_t_read(p, &at.vbe_temps)).transpose()?.unwrap_or_default(),
    })
}

pub fn kit_runs(runner: &Runner, models: &str, device: &str, section: &str, at: &Points) -> Result<Runs, CantRun> {
    runs(runner, models, device, at, label(device, section, "kit"))
}

pub fn card_runs(runner: &Runner, card_path: &Path, device: &str, section: &str, at: &Points) -> Result<Runs, CantRun> {
    runs(runner, &card_models(card_path)?, &card::subckt_name(device), at, label(device, section, "card"))
}

/// playback figures of a card against the kit's runs
pub struct CardFigures {
    /// at 25 C, one a curve
    pub nominal: Vec<Figure>,
    /// VEB at IE = 10 uA, one a temperature, where the kit's runs carry them
    pub temps: Vec<(f64, Figure)>,
}

/// Every playback figure of a card against the kit's runs. The card runs the VBE(T) bench only
/// where `with_temps` asks for it and the kit's runs carry it.
pub fn card_figures(runner: &Runner, kit: &Runs, card_path: &Path, device: &str, section: &str, with_temps: bool) -> Result<CardFigures, CantRun> {
    let t = bench::CV_TEMP;
    let mut at = card_points();
    at.vbe_temps = if with_temps { kit.vbe.iter().map(|p| p.temp).collect() } else { Vec::new() };
    let card = card_runs(runner, card_path, device, section, &at)?;
    let mut nominal = playback::cv_figures(&kit.cv, &card.cv)?;
    nominal.extend(playback::gummel_figures(&kit.gummel, &card.gummel, t)?);
    nominal.extend(playback::saturation_figures(&kit.gummel, &card.gummel, t)?);
    nominal.extend(playback::early_figures(&kit.early, &card.early)?);
    nominal.extend(playback::output_figures(&kit.output, &card.output, playback::OUTPUT_VEC_MIN)?);
    let temps = if at.vbe_temps.is_empty() { Vec::new() } else { temperature::vbe_figures(&kit.vbe, &card.vbe)? };
    Ok(CardFigures { nominal, temps })
}

fn curve(s: &bench::CvSweep, name: &str) -> CvCurve {
    let fit = bench::select(s, &bench::cv_fit_grid());
    CvCurve { v: fit.v, c: fit.c, label: format!("C(V) {name}, {} C, {} MHz", bench::CV_TEMP, bench::CV_FREQ / 1e6) }
}

fn played_back() -> Vec<String> {
    let u = bench::cv_unseen_grid();
    let (lo, hi) = (u[0], u[u.len() - 1]);
    let sat = bench::saturation_card_ve();
    let early: Vec<String> = bench::EARLY_VEB_UNSEEN.iter().map(|v| format!("{v:.2}")).collect();
    let output: Vec<String> = bench::OUTPUT_IB_UNSEEN.iter().map(|i| format!("{:.0}", i * 1e9)).collect();
    vec![
        format!("C(V) CBE at VEB {lo:.3}..{hi:.3} V, VCB = 0 ({} points, the 25 mV offsets of the fit grid), 1 MHz, 25 C", u.len()),
        format!("C(V) CBC at VCB {lo:.3}..{hi:.3} V, VEB = 0 ({} points, the 25 mV offsets of the fit grid), 1 MHz, 25 C", u.len()),
        format!(
            "forward Gummel (VCB = 0) on the 5 mV offsets of the fit grid, VEB 0.205..1.195 V, where the kit's IC >= {:.0} pA: IC and IB at equal VEB, beta(IC) at equal IC, 25 C",
            bench::IC_FLOOR * 1e12
        ),
        format!(
            "saturation Gummel (VCB = +0.5 V) at VEB {:.3}..{:.3} V (the 5 mV offsets): IB at every point, IC = IE - IB where abs(IC) >= abs(IB), IE where abs(IE) >= abs(IB), 25 C",
            sat[0] + bench::SATURATION_VCB,
            sat[sat.len() - 1] + bench::SATURATION_VCB
        ),
        format!("Early IC at VEB = {} V, VCB 0..-4 V, 25 C", early.join(", ")),
        format!(
            "output at IB = {} nA, VEC {:.1}..5 V: IC where abs(IC) >= abs(IB), IE where abs(IC) < abs(IB), 25 C",
            output.join(", "),
            playback::OUTPUT_VEC_MIN
        ),
    ]
}

pub fn header(ctx: &Ctx, device: &str, section: &str) -> Header {
    Header {
        device: device.to_string(),
        section: section.to_string(),
        kit_path: ctx.kit.path.display().to_string(),
        kit_sha256: ctx.kit.sha256.clone(),
        ngspice: ctx.runner.version.clone(),
        version: VERSION.to_string(),
        commit: COMMIT.to_string(),
        run_id: ctx.run_id.clone(),
        temp_range: format!(
            "VEB at IE = 10 uA at {} C, every other figure at 25 C. {}",
            bench::FLOW_TEMPS.iter().map(|t| format!("{t}")).collect::<Vec<_>>().join(" "),
            temperature::EXTRAPOLATION
        ),
        played_back: played_back(),
        notes: vec![
            "Flow steps 2 to 10 and 12 to 14 are built (junction capacitances, IS and VAR with NF = 1, BF, ISE and NE, VAF, IKF and NKF, BR, RE, RC, RB, RBM and IRB; EG and XTI, XTB, TIKF1 and TIKF2 with TLEV = 0). Step 11, the temperature correction of the benches, is not built.".to_string(),
        ],
        study: None,
    }
}

// -----------------------------------------------------------------------------
// Judging
// -----------------------------------------------------------------------------

/// A figure with no spec row is an error, never judged against a made-up bound.
pub fn judge(rows: &[limits::SpecRow], device: &str, section: &str, figures: Vec<Figure>) -> Result<(Vec<Judged>, Vec<Miss>), CantRun> {
    let mut judged = Vec::new();
    let mut misses = Vec::new();
    for f in figures {
        let max = limits::max_of(rows, &format!("playback.{}", f.name))?;
        if !(f.value <= max) {
            misses.push(Miss { device: device.into(), section: section.into(), temp: None, figure: f.name.clone(), value: f.value, bound: format!("max {max}"), at: f.at.clone() });
        }
        judged.push(Judged { figure: f, max });
    }
    Ok((judged, misses))
}

pub fn put(path: &Path, text: &str) -> Result<(), CantRun> {
    if let Some(dir) = path.parent() {
        fs::create_dir_all(dir)?;
    }
    let tmp = path.with_extension(format!("tmp{}", std::process::id()));
    fs::write(&tmp, text)?;
    fs::rename(&tmp, path)?;
    Ok(())
}

pub fn remove(path: &Path) {
    let _ = fs::remove_file(path);
}

// -----------------------------------------------------------------------------
// Outputs under build/
// -----------------------------------------------------------------------------

pub fn card_path(out: &Path, device: &str, section: &str) -> PathBuf {
    out.join("cards").join(device).join(format!("{section}.spice"))
}
pub fn report_path(out: &Path, device: &str, section: &str) -> PathBuf {
    out.join("reports").join(device).join(format!("{section}.md"))
}
pub fn rejected_path(out: &Path, device: &str, section: &str, ext: &str) -> PathBuf {
    out.join("rejected").join(device).join(format!("{section}.{ext}"))
}
fn candidate_path(out: &Path, device: &str, section: &str) -> PathBuf {
    out.join("candidates").join(device).join(format!("{section}.spice"))
}

// -----------------------------------------------------------------------------
// Fit of one (device, section)
// -----------------------------------------------------------------------------

/// the kit's fit points that the flow's steps read
fn curves(kit: &Runs) -> Result<flow::Curves<'_>, CantRun> {
    let t = bench::CV_TEMP;
    Ok(flow::Curves {
        cbe: curve(&kit.cv.cbe, "CBE"),
        cbc: curve(&kit.cv.cbc, "CBC"),
        forward: kit.gummel.forward(t)?.select(&bench::gummel_fit_grid()),
        saturation: kit.gummel.saturation(t)?.select(&bench::saturation_fit_veb()),
        early: kit.early.at(s05::VEB)?,
        output: &kit.output,
        open_collector: kit.open_collector.as_ref().ok_or_else(|| CantRun("the kit's session has no open-collector bench".into()))?,
        temps: temperature::fit_curves(&kit.gummel)?,
    })
}

/// make bench reads these lines
fn log_counts(device: &str, section: &str, ex: &flow::Extraction) {
    let (d, c) = (kit::short_name(device), &ex.counts);
    if c.step6_evaluations > 0 {
        eprintln!("step 6 {d} {section}: {} card evaluations, {:.1} ms", c.step6_evaluations, c.step6_ms);
    }
    if c.trial_rc > 0 {
        eprintln!("steps 8 to 10 {d} {section}: {} trial RC, {} finalizations of step 6, {} card evaluations, {:.1} ms", c.trial_rc, c.finalizations, c.finalization_evaluations, c.rounds_ms);
    }
    if let Some((st, _)) = &ex.temps {
        eprintln!(
            "steps 12 to 14 {d} {section}: EG {:.5} eV, XTI {:.4}, XTB {:.4}, TIKF1 {:.4e}, TIKF2 {:.4e}; step 6 at {} temperatures, {} card evaluations, {:.1} ms ({:.1} ms a call)",
            st.s12.used.eg,
            st.s12.used.xti,
            st.s13.xtb,
            st.s14.tikf1,
            st.s14.tikf2,
            c.step14_calls,
            c.step14_evaluations,
            c.step14_ms,
            c.step14_ms / c.step14_calls.max(1) as f64
        );
    }
    eprintln!("extraction {d} {section}: {:.1} ms, steps 2 to 14", c.extract_ms);
}

pub fn fit_one(ctx: &Ctx, device: &str, section: &str) -> Result<Outcome, CantRun> {
    let sec = ctx.kit.section(section)?;

    // An earlier run's outputs of this pair never stand beside this run's, nor after a failed run.
    for p in [card_path(&ctx.out, device, section), report_path(&ctx.out, device, section), rejected_path(&ctx.out, device, section, "spice"), rejected_path(&ctx.out, device, section, "md"), misses_path(&ctx.out, device, section), records::path(&ctx.out, device, section)] {
        remove(&p);
    }

    let models = sec.lines.join("\n");
    let kit = kit_runs(&ctx.runner, &models, device, section, &kit_points())?;
    let ex = flow::extract(&curves(&kit)?)?;
    log_counts(device, section, &ex);
    let params = ex.params;
    let mut misses: Vec<Miss> = ex.open.into_iter().map(|o| Miss { device: device.into(), section: section.into(), temp: None, figure: o.figure, value: o.value, bound: o.bound, at: o.at }).collect();
    let temp_steps = ex.temps;

    // A card with every parameter inside its range is played back even where a step was left
    // undecided, so that its miss carries a measured error. TNOM = 25 C leaves the temperature
    // parameters without effect at 25 C, so use case 1 is played back whenever steps 2 to 10 are
    // complete, and use case 2 only when steps 12 to 14 are too.
    let range = card::range_misses(device, section, &params);
    let (complete, with_temps) = playback_scope(&params, range.is_empty());
    misses.extend(range);
    let h = header(ctx, device, section);
    let mut judged = Vec::new();
    let mut judged_temps = Vec::new();
    let text = card::write(&h, &params, s02::FC);
    if complete {
        let cand = candidate_path(&ctx.out, device, section);
        put(&cand, &text)?;
        let figures = card_figures(&ctx.runner, &kit, &cand, device, section, with_temps)?;
        let rows = limits::device_rows(&ctx.signoff, device)?;
        let (j, m) = judge(&rows, device, section, figures.nominal)?;
        judged = j;
        misses.extend(m);
        let (j, m) = temperature::judge(&rows, device, section, figures.temps)?;
        judged_temps = j;
        misses.extend(m);
    }
    let written = misses.is_empty();
    let alternatives = temp_steps.as_ref().map(|(st, c)| temperature::alternatives(st, c, &kit.vbe)).unwrap_or_default();
    let temps = TempReport { judged: &judged_temps, steps: temp_steps.as_ref().map(|t| &t.0), alternatives: &alternatives };
    let md = report::markdown(&h, &params, &judged, &temps, &misses, written);
    let mut card_out = None;
    if written {
        let path = card_path(&ctx.out, device, section);
        put(&path, &text)?;
        put(&report_path(&ctx.out, device, section), &md)?;
        card_out = Some(path);
    } else {
        if !params.is_empty() {
            put(&rejected_path(&ctx.out, device, section, "spice"), &text)?;
        }
        put(&rejected_path(&ctx.out, device, section, "md"), &md)?;
    }
    remove(&candidate_path(&ctx.out, device, section));
    write_misses(&ctx.out, device, section, &misses)?;
    records::write(&ctx.out, device, section, &judged, &judged_temps)?;
    Ok(Outcome { device: device.into(), section: section.into(), params, judged, misses, card: card_out })
}

/// (use case 1, use case 2) that a candidate card is played back on: the first when every
/// parameter lies in its range and steps 2 to 10 gave each of theirs, the second when steps 12 to
/// 14 gave theirs as well.
pub fn playback_scope(params: &[Param], in_range: bool) -> (bool, bool) {
    let missing = card::missing(params);
    let nominal = in_range && !missing.iter().any(|n| card::NAMES.contains(n));
    (nominal, nominal && missing.is_empty())
}

// -----------------------------------------------------------------------------
// Misses of each pair
// -----------------------------------------------------------------------------

pub fn misses_path(out: &Path, device: &str, section: &str) -> PathBuf {
    out.join("misses").join(device).join(format!("{section}.tsv"))
}

fn write_misses(out: &Path, device: &str, section: &str, misses: &[Miss]) -> Result<(), CantRun> {
    let path = misses_path(out, device, section);
    if misses.is_empty() {
        remove(&path);
        return Ok(());
    }
    let mut tsv = format!("{}\n", pending::MISS_HEAD);
    for m in misses {
        tsv.push_str(&m.tsv());
        tsv.push('\n');
    }
    put(&path, &tsv)
}

/// In the order of the devices and the kit's sections.
pub fn all_misses(out: &Path) -> Result<Vec<pending::MissRow>, CantRun> {
    let dir = out.join("misses");
    let mut rows = Vec::new();
    let Ok(devices) = fs::read_dir(&dir) else {
        return Ok(rows);
    };
    let mut files = Vec::new();
    for d in devices {
        let d = d?.path();
        let device = d.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
        let Some(di) = kit::DEVICES.iter().position(|k| *k == device) else {
            return crate::cant!("{}: not a device of this release", d.display());
        };
        for f in fs::read_dir(&d)? {
            let f = f?.path();
            let section = f.file_stem().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
            let si = kit::DETERMINISTIC.iter().position(|k| *k == section);
            match si {
                Some(si) if f.extension().is_some_and(|e| e == "tsv") => files.push((di, si, f)),
                _ => return crate::cant!("{}: not a miss file of a section of this release", f.display()),
            }
        }
    }
    files.sort();
    for (di, si, f) in files {
        let text = fs::read_to_string(&f)?;
        let found = pending::miss_rows(&text, &f.display().to_string())?;
        if found.is_empty() || found.iter().any(|r| r.device != kit::DEVICES[di] || r.section != kit::DETERMINISTIC[si]) {
            return crate::cant!("{}: holds no miss, or a miss of another pair", f.display());
        }
        rows.extend(found);
    }
    Ok(rows)
}

// -----------------------------------------------------------------------------
// Corners and the run's list of misses
// -----------------------------------------------------------------------------

/// Process, res and cap come from the section's own parameter includes.
pub fn corners_toml(kit: &Kit, device: &str, sections: &[String]) -> Result<String, CantRun> {
    let mut s = format!("# Generated by `gauge-sgp fit` (src/run.rs): the sections of {device} whose card was written, at 25 C.\n");
    for name in sections {
        let sec = kit.section(name)?;
        s.push_str(&format!(
            "\n[[corner]]\nname = \"{}\"\nprocess = \"{}\"\nres = \"{}\"\ncap = \"{}\"\ntemp = 25\nvdd = 5\n",
            sec.name, sec.process, sec.res, sec.cap
        ));
    }
    Ok(s)
}

/// the run id in a card's header
pub fn card_run_id(path: &Path) -> Option<String> {
    let text = fs::read_to_string(path).ok()?;
    text.lines().find_map(|l| l.strip_prefix("* run id: ")).map(|id| id.trim().to_string())
}

pub fn write_run_files(ctx: &Ctx, devices: &[&str], outcomes: &[Outcome]) -> Result<Vec<pending::MissRow>, CantRun> {
    for d in devices {
        let mut written: Vec<String> = outcomes.iter().filter(|o| o.device == *d && o.card.is_some()).map(|o| o.section.clone()).collect();
        // Cards written by earlier runs of other sections stay listed while their file stands, if
        // those runs had this run's id. A card of another commit, kit or deck set was never judged
        // by this one, so it is left out and said so.
        for s in kit::DETERMINISTIC {
            let path = card_path(&ctx.out, d, s);
            if written.iter().any(|w| w == s) || outcomes.iter().any(|o| o.device == *d && o.section == s) || !path.exists() {
                continue;
            }
            match card_run_id(&path) {
                Some(id) if id == ctx.run_id => written.push(s.to_string()),
                other => eprintln!("{}: a card of run {} left out of the corners of run {}", path.display(), other.as_deref().unwrap_or("(none read)"), ctx.run_id),
            }
        }
        written.sort_by_key(|s| kit::DETERMINISTIC.iter().position(|k| k == s));
        put(&ctx.out.join("cards").join(d).join("corners.toml"), &corners_toml(&ctx.kit, d, &written)?)?;
        put(&ctx.out.join("cards").join(d).join("corners-temp.toml"), &temperature::corners_temp_toml(&ctx.kit, d, &written)?)?;
    }
    let rows = all_misses(&ctx.out)?;
    let mut tsv = format!("{}\n", pending::MISS_HEAD);
    for r in &rows {
        tsv.push_str(&[r.device.as_str(), &r.section, &r.temp, &r.figure, &r.value, &r.bound, &r.at].join("\t"));
        tsv.push('\n');
    }
    put(&ctx.out.join("misses.tsv"), &tsv)?;
    Ok(rows)
}

// -----------------------------------------------------------------------------
// Playback of a written card
// -----------------------------------------------------------------------------

/// The kit from the section, or from signoff's corner header at 25 C. The VBE(T) bench is not run
/// here: its figure has a command of its own (gauge-sgp vbe-t).
pub fn playback_figures(ctx: &Ctx, device: &str, section: &str, header_file: Option<&Path>) -> Result<Vec<Figure>, CantRun> {
    let sec = ctx.kit.section(section)?;
    let card = written_card(&ctx.out, device, section)?;
    let models = match header_file {
        None => sec.lines.join("\n"),
        Some(h) => {
            let t = header_temp(h).map_err(|e| CantRun(format!("playback runs at 25 C: {e}")))?;
            if t != bench::CV_TEMP {
                return crate::cant!("{}: playback runs at 25 C, and the header sets .temp {t}", h.display());
            }
            header_models(h)?
        }
    };
    let kit = kit_runs(&ctx.runner, &models, device, section, &kit_points_nominal())?;
    Ok(card_figures(&ctx.runner, &kit, &card, device, section, false)?.nominal)
}

/// the written card of a pair, or the reason there is none
pub fn written_card(out: &Path, device: &str, section: &str) -> Result<PathBuf, CantRun> {
    let card = card_path(out, device, section);
    if !card.exists() {
        return crate::cant!("no card is written for {device} at {section} ({}); run gauge-sgp fit first", card.display());
    }
    Ok(card)
}

/// The one `.temp` of signoff's corner header; none, two or an unreadable one is an error.
pub fn header_temp(h: &Path) -> Result<f64, CantRun> {
    let text = fs::read_to_string(h).map_err(|e| CantRun(format!("{}: {e}", h.display())))?;
    let temps: Vec<&str> = text.lines().filter_map(|l| l.trim().strip_prefix(".temp")).map(str::trim).collect();
    match temps.as_slice() {
        [t] => t.parse::<f64>().map_err(|_| CantRun(format!("{}: .temp {t} is not a number", h.display()))),
        _ => crate::cant!("{}: the header sets .temp {:?}, one value needed", h.display(), temps),
    }
}

/// the header included by its absolute path
pub fn header_models(h: &Path) -> Result<String, CantRun> {
    let abs = fs::canonicalize(h)?;
    Ok(format!(".include \"{}\"", abs.display()))
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn figure(name: &str, value: f64) -> Figure {
        Figure { name: name.into(), value, at: "x".into(), points: 1 }
    }

    #[test]
    fn a_figure_just_past_its_bound_or_not_a_number_is_a_miss() {
        let rows = limits::rows("[[spec]]\nname = \"cbe_err\"\nfigure = \"playback.cbe_err_pct\"\nmax = 5\n", "t").unwrap();
        for (value, missed) in [(5.0, false), (4.999, false), (5.0 + 1e-9, true), (f64::NAN, true)] {
            let (judged, misses) = judge(&rows, "d", "tt", vec![figure("cbe_err_pct", value)]).unwrap();
            assert_eq!(judged.len(), 1);
            assert_eq!(misses.len(), missed as usize, "{value}");
        }
        // A figure that no row bounds is never judged against a made-up bound.
        assert!(judge(&rows, "d", "tt", vec![figure("cbc_err_pct", 1.0)]).is_err());
    }

    #[test]
    fn use_case_1_is_played_back_without_the_temperature_steps_and_use_case_2_only_with_them() {
        let param = |name: &'static str, value: f64| Param { name, value, unit: "", prov: card::Provenance { step: 2, step_name: "s", curve: "c".into(), range: "r".into(), points: 1, figure: "f".into() } };
        let all: Vec<Param> = card::NAMES.iter().chain(card::TEMP_NAMES.iter()).map(|n| param(n, 1.0)).collect();
        assert_eq!(playback_scope(&all, true), (true, true));
        assert_eq!(playback_scope(&all, false), (false, false));

        // an undecided step 14, in either way it can be undecided
        let no_tikf2: Vec<Param> = all.iter().filter(|p| p.name != "TIKF2").cloned().collect();
        assert_eq!(playback_scope(&no_tikf2, true), (true, false));
        let mut nan = all.clone();
        nan.iter_mut().filter(|p| p.name == "TIKF1").for_each(|p| p.value = f64::NAN);
        assert_eq!(playback_scope(&nan, true), (true, false));

        // a DC parameter missing stops both
        let no_rb: Vec<Param> = all.iter().filter(|p| p.name != "RB").cloned().collect();
        assert_eq!(playback_scope(&no_rb, true), (false, false));
        assert_eq!(playback_scope(&[], true), (false, false));
    }

    #[test]
    fn miss_files_are_read_in_order_and_a_stray_or_garbled_one_fails() {
        let out = std::env::temp_dir().join(format!("gauge-sgp-miss-files-{}", std::process::id()));
        let _ = fs::remove_dir_all(&out);
        let (small, large) = (kit::DEVICES[0], kit::DEVICES[1]);
        let miss = |d: &str, s: &str| Miss { device: d.into(), section: s.into(), temp: None, figure: "cbe_err_pct".into(), value: 7.0, bound: "max 5".into(), at: "x".into() };
        for (d, s) in [(large, "tt"), (small, "lh"), (small, "tt")] {
            write_misses(&out, d, s, &[miss(d, s)]).unwrap();
        }
        let order: Vec<String> = all_misses(&out).unwrap().iter().map(|r| r.key()).collect();
        assert_eq!(order, ["pnp_05v5_W0p68L0p68/tt", "pnp_05v5_W0p68L0p68/lh", "pnp_05v5_W3p40L3p40/tt"]);

        // a pair with no miss has no file
        write_misses(&out, small, "lh", &[]).unwrap();
        assert_eq!(all_misses(&out).unwrap().len(), 2);

        // a row of another pair, a garbled row, a stray file
        put(&misses_path(&out, small, "ff"), &miss(large, "ff").tsv()).unwrap();
        assert!(all_misses(&out).is_err());
        put(&misses_path(&out, small, "ff"), "garbled\n").unwrap();
        assert!(all_misses(&out).is_err());
        remove(&misses_path(&out, small, "ff"));
        put(&out.join("misses").join(small).join("notes.txt"), "x").unwrap();
        assert!(all_misses(&out).is_err());
        fs::remove_dir_all(&out).unwrap();
    }

    #[test]
    fn corners_take_process_res_and_cap_from_the_section() {
        let k = Kit::load(&kit::default_kit_path().unwrap()).unwrap();
        let text = corners_toml(&k, kit::DEVICES[0], &["tt".into(), "hl".into(), "lh".into()]).unwrap();
        let want = [("tt", "tt", "typ", "typ"), ("hl", "tt", "high", "low"), ("lh", "tt", "low", "high")];
        for (name, process, res, cap) in want {
            let entry = format!("name = \"{name}\"\nprocess = \"{process}\"\nres = \"{res}\"\ncap = \"{cap}\"\ntemp = 25\nvdd = 5\n");
            assert!(text.contains(&entry), "{name}:\n{text}");
        }
        assert!(corners_toml(&k, kit::DEVICES[0], &["tt_mm".into()]).is_err());
    }
}
