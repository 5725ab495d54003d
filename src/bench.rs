// =============================================================================
// bench.rs    Bias grids, bench sessions and their curves
// =============================================================================

use crate::deck::{self, Part};
use crate::error::CantRun;
use crate::ngspice::{Plot, PlotExpect, PlotKind, Session, RAW_NAME};

pub const CV_FREQ: f64 = 1e6;
pub const CV_TEMP: f64 = 25.0;

/// ngspice's seed in the deterministic sections
pub const SEED: u64 = 1;

// -----------------------------------------------------------------------------
// Grids
// -----------------------------------------------------------------------------

// The fit grids sit on multiples of their step and the unseen grids half a step off, so the two
// are disjoint by construction. Grids are built in integer millivolts to keep that exact.
fn grid_mv(lo: i32, hi: i32, step: usize) -> Vec<f64> {
    (lo..=hi).step_by(step).map(|mv| mv as f64 / 1000.0).collect()
}

/// -1.000..+0.400 V in 50 mV steps
pub fn cv_fit_grid() -> Vec<f64> {
    grid_mv(-1000, 400, 50)
}

/// the 25 mV offsets, -0.975..+0.375 V
pub fn cv_unseen_grid() -> Vec<f64> {
    grid_mv(-975, 375, 50)
}

/// both grids, for the kit's session
pub fn cv_all_grid() -> Vec<f64> {
    let mut all = cv_fit_grid();
    all.extend(cv_unseen_grid());
    all.sort_by(|a, b| a.total_cmp(b));
    all
}

/// to the microvolt
pub fn on_grid(v: f64, grid: &[f64]) -> bool {
    grid.iter().any(|g| (g - v).abs() < 1e-6)
}

// -----------------------------------------------------------------------------
// C(V) bench
// -----------------------------------------------------------------------------

/// `subckt` is instantiated, from the models that the session loads (the kit's section, signoff's
/// header or the card).
pub fn cv_part(subckt: &str, v: &[f64]) -> Result<Part, CantRun> {
    let vb: Vec<f64> = v.iter().map(|x| if *x == 0.0 { 0.0 } else { -x }).collect();
    let vars = [
        ("SUBCKT", subckt.to_string()),
        ("RAW", RAW_NAME.to_string()),
        ("VEB_LIST", deck::volts(v)),
        ("VB_LIST", deck::volts(&vb)),
    ];
    let mut expect = Vec::new();
    for x in v {
        expect.push(PlotExpect { kind: PlotKind::Op, points: 1, checks: vec![("v(ntemp)".into(), vec![CV_TEMP]), ("v(e_cbe)".into(), vec![*x]), ("v(b_cbe)".into(), vec![0.0])] });
        expect.push(PlotExpect { kind: PlotKind::Ac, points: 1, checks: vec![("frequency".into(), vec![CV_FREQ])] });
    }
    for b in &vb {
        expect.push(PlotExpect { kind: PlotKind::Op, points: 1, checks: vec![("v(ntemp)".into(), vec![CV_TEMP]), ("v(b_cbc)".into(), vec![*b]), ("v(e_cbc)".into(), vec![*b])] });
        expect.push(PlotExpect { kind: PlotKind::Ac, points: 1, checks: vec![("frequency".into(), vec![CV_FREQ])] });
    }
    deck::part(deck::CV, &vars, expect)
}

/// the C(V) bench alone in a session
pub fn cv_session(models: &str, subckt: &str, v: &[f64], label: String) -> Result<Session, CantRun> {
    deck::benches(models, vec![cv_part(subckt, v)?], SEED, label)
}

#[derive(Debug, Clone, PartialEq)]
pub struct CvSweep {
    pub v: Vec<f64>,
    pub c: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cv {
    pub cbe: CvSweep,
    pub cbc: CvSweep,
}

fn imag(plot: &Plot, name: &str) -> Result<f64, CantRun> {
    match plot.vector(name) {
        Some(v) if v.len() == 1 && v[0].1.is_finite() => Ok(v[0].1),
        _ => crate::cant!("the C(V) plot has no single finite value of {name}"),
    }
}

/// A capacitance that is not positive is an error, never a data point.
pub fn cv_read(plots: &[Plot], v: &[f64]) -> Result<Cv, CantRun> {
    if plots.len() != 4 * v.len() {
        return crate::cant!("the C(V) session gave {} plots for {} bias points (4 each expected)", plots.len(), v.len());
    }
    let w = 2.0 * std::f64::consts::PI * CV_FREQ;
    let (mut cbe, mut cbc) = (Vec::new(), Vec::new());
    for i in 0..v.len() {
        let ac1 = &plots[2 * i + 1];
        cbe.push(imag(ac1, "i(ve_cbe)")? / w);
        let ac2 = &plots[2 * v.len() + 2 * i + 1];
        cbc.push((-imag(ac2, "i(vb_cbc)")? - imag(ac2, "i(ve_cbc)")?) / w);
    }
    for (name, c) in [("CBE", &cbe), ("CBC", &cbc)] {
        if let Some(i) = c.iter().position(|x| !(x.is_finite() && *x > 0.0)) {
            return crate::cant!("{name} at {:.3} V is {:e} F, not a positive capacitance", v[i], c[i]);
        }
    }
    Ok(Cv { cbe: CvSweep { v: v.to_vec(), c: cbe }, cbc: CvSweep { v: v.to_vec(), c: cbc } })
}

pub fn select(s: &CvSweep, grid: &[f64]) -> CvSweep {
    let keep: Vec<usize> = (0..s.v.len()).filter(|&i| on_grid(s.v[i], grid)).collect();
    CvSweep { v: keep.iter().map(|&i| s.v[i]).collect(), c: keep.iter().map(|&i| s.c[i]).collect() }
}

// -----------------------------------------------------------------------------
// Gummel bench
// -----------------------------------------------------------------------------

/// the flow's list, in C
pub const FLOW_TEMPS: [f64; 9] = [-40.0, -20.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0, 150.0];

/// VB of the forward (VCB = 0) and the saturation (VCB = +0.5 V) curves, in the deck's order
pub const GUMMEL_VB: [f64; 2] = [0.0, -0.5];

/// VCB of the saturation curve
pub const SATURATION_VCB: f64 = 0.5;

/// the nominal temperature alone, for the benches that run at 25 C only
pub const NOMINAL_TEMPS: [f64; 1] = [25.0];

/// Floor of the playback window and of step 3's and step 4's ideal region. Below it IC is too small
/// to be a figure that a circuit uses.
pub const IC_FLOOR: f64 = 100e-12;

/// Top of step 3's and step 4's ideal region, below 0.01 IKF on both devices.
pub const LOW_INJECTION_VEB_MAX: f64 = 0.70;

/// VE 0.200..1.200 V in 10 mV steps
pub fn gummel_fit_grid() -> Vec<f64> {
    grid_mv(200, 1200, 10)
}

/// the 5 mV offsets, 0.205..1.195 V
pub fn gummel_unseen_grid() -> Vec<f64> {
    grid_mv(205, 1195, 10)
}

/// Highest VE of a card's forward curve. The card runs 0.1 V past the sweep's top, so that its
/// beta(IC) table reaches the kit's IC at 1.195 V when the card's IC there is a little lower.
/// These points are read for the table only and never judged.
pub const CARD_FORWARD_TOP_MV: i32 = 1295;

/// the card's forward points, the unseen offsets and the table's points above them
pub fn gummel_card_grid() -> Vec<f64> {
    grid_mv(205, CARD_FORWARD_TOP_MV, 10)
}

/// both grids, for the kit's session
pub fn gummel_all_grid() -> Vec<f64> {
    grid_mv(200, 1200, 5)
}

/// Saturation VE -0.800..1.200 V, both grids, for the kit's session. The reference flow starts
/// the sweep at -0.8 V, and step 7's leakage region lies below VE = 0.1 V.
pub fn saturation_all_ve() -> Vec<f64> {
    grid_mv(-800, 1200, 5)
}

/// Saturation fit points as VEB (VE + 0.5 V), -0.300..1.700 V in 10 mV steps
pub fn saturation_fit_veb() -> Vec<f64> {
    grid_mv(-300, 1700, 10)
}

/// the 5 mV offsets as VEB, -0.295..1.695 V
pub fn saturation_unseen_veb() -> Vec<f64> {
    grid_mv(-295, 1695, 10)
}

/// VE of the saturation points that a card runs, every unseen point (VEB -0.295..1.695 V)
pub fn saturation_card_ve() -> Vec<f64> {
    grid_mv(-795, 1195, 10)
}

/// A VE sweep for ngspice's dc: start, stop and step of an evenly spaced grid.
fn dc_sweep(ve: &[f64]) -> Result<String, CantRun> {
    if ve.len() < 2 {
        return crate::cant!("a dc sweep needs two points or more, got {}", ve.len());
    }
    let step = ve[1] - ve[0];
    if !(step > 0.0) || ve.windows(2).any(|w| ((w[1] - w[0]) - step).abs() > 1e-9) {
        return crate::cant!("the VE grid {:.3}..{:.3} V is not evenly spaced", ve[0], ve[ve.len() - 1]);
    }
    Ok(format!("{:.3} {:.3} {:.3}", ve[0], ve[ve.len() - 1], step))
}

/// A forward dc plot at each temperature, in the order given, then the saturation plot at 25 C,
/// which must be one of the temperatures.
pub fn gummel_part(subckt: &str, forward_ve: &[f64], saturation_ve: &[f64], temps: &[f64]) -> Result<Part, CantRun> {
    if !temps.contains(&CV_TEMP) || temps.iter().any(|t| !t.is_finite()) {
        return crate::cant!("the Gummel bench's temperatures {temps:?} must be finite and hold {CV_TEMP} C, where the saturation curve runs");
    }
    let vars = [
        ("SUBCKT", subckt.to_string()),
        ("RAW", RAW_NAME.to_string()),
        ("TEMPS", temps.iter().map(|t| format!("{t}")).collect::<Vec<_>>().join(" ")),
        ("NOMINAL", format!("{CV_TEMP}")),
        ("VE_FORWARD", dc_sweep(forward_ve)?),
        ("VE_SATURATION", dc_sweep(saturation_ve)?),
    ];
    let plot = |ve: &[f64], vb: f64, t: f64| PlotExpect {
        kind: PlotKind::Dc,
        points: ve.len(),
        checks: vec![("v(v-sweep)".into(), ve.to_vec()), ("v(e_gum)".into(), ve.to_vec()), ("v(b_gum)".into(), vec![vb]), ("v(ntemp)".into(), vec![t])],
    };
    let mut expect: Vec<PlotExpect> = temps.iter().map(|&t| plot(forward_ve, GUMMEL_VB[0], t)).collect();
    expect.push(plot(saturation_ve, GUMMEL_VB[1], CV_TEMP));
    deck::part(deck::GUMMEL, &vars, expect)
}

/// the Gummel bench alone in a session
pub fn gummel_session(models: &str, subckt: &str, forward_ve: &[f64], saturation_ve: &[f64], temps: &[f64], label: String) -> Result<Session, CantRun> {
    deck::benches(models, vec![gummel_part(subckt, forward_ve, saturation_ve, temps)?], SEED, label)
}

/// One curve at one temperature. IC is IE - IB, never a collector current.
#[derive(Debug, Clone, PartialEq)]
pub struct GummelCurve {
    pub temp: f64,
    /// VC - VB with PNP signs, 0 forward, +0.5 V saturation
    pub vcb: f64,
    pub veb: Vec<f64>,
    pub ie: Vec<f64>,
    pub ib: Vec<f64>,
    pub ic: Vec<f64>,
}

impl GummelCurve {
    /// the points on a grid, in its order of VEB
    pub fn select(&self, grid: &[f64]) -> GummelCurve {
        let keep: Vec<usize> = (0..self.veb.len()).filter(|&i| on_grid(self.veb[i], grid)).collect();
        let pick = |x: &[f64]| keep.iter().map(|&i| x[i]).collect::<Vec<f64>>();
        GummelCurve { temp: self.temp, vcb: self.vcb, veb: pick(&self.veb), ie: pick(&self.ie), ib: pick(&self.ib), ic: pick(&self.ic) }
    }
}

impl GummelCurve {
    /// VEB where IC = IE - IB equals `ic` (see veb_at_current)
    pub fn veb_at_ic(&self, ic: f64) -> Result<f64, String> {
        veb_at_current(&self.veb, &self.ic, ic).map_err(|e| format!("Gummel VCB = {} V, {} C, IC = {ic:e} A: {e}", self.vcb, self.temp))
    }

    /// VEB where IB equals `ib` (see veb_at_current)
    pub fn veb_at_ib(&self, ib: f64) -> Result<f64, String> {
        veb_at_current(&self.veb, &self.ib, ib).map_err(|e| format!("Gummel VCB = {} V, {} C, IB = {ib:e} A: {e}", self.vcb, self.temp))
    }
}

/// VEB at which a current of a sweep equals `target`, by cubic Lagrange interpolation of VEB
/// against ln I on the four points around the crossing (three in the first or last interval).
/// The current must be positive and rising over those points, and the target inside the sweep;
/// anything else is an error, never an extrapolation.
pub fn veb_at_current(veb: &[f64], current: &[f64], target: f64) -> Result<f64, String> {
    // table
    let n = veb.len();
    if current.len() != n || n < 2 {
        return Err(format!("{n} VEB values and {} currents, two or more of each needed", current.len()));
    }
    if !(target.is_finite() && target > 0.0) {
        return Err(format!("target {target:e} A is not a positive current"));
    }
    if let Some(i) = (0..n).find(|&i| !(veb[i].is_finite() && current[i].is_finite())) {
        return Err(format!("point {i} (VEB, I) = ({}, {:e}) is not finite", veb[i], current[i]));
    }
    if let Some(i) = (1..n).find(|&i| !(veb[i] > veb[i - 1])) {
        return Err(format!("VEB does not rise at point {i}: {} after {}", veb[i], veb[i - 1]));
    }

    // first interval that holds the target
    let Some(k) = (1..n).find(|&i| current[i - 1] <= target && target <= current[i]) else {
        return Err(format!("the current never crosses {target:e} A rising over VEB {:.3}..{:.3} V", veb[0], veb[n - 1]));
    };

    // points around it, positive and rising
    let (lo, hi) = (k.saturating_sub(2), (k + 1).min(n - 1));
    if let Some(i) = (lo..=hi).find(|&i| !(current[i] > 0.0) || (i > lo && !(current[i] > current[i - 1]))) {
        return Err(format!("the current is not positive and rising at VEB = {:.3} V, beside the crossing of {target:e} A", veb[i]));
    }

    // Lagrange in ln I
    let x: Vec<f64> = (lo..=hi).map(|i| current[i].ln()).collect();
    let y = &veb[lo..=hi];
    let at = target.ln();
    let mut sum = 0.0;
    for j in 0..x.len() {
        let mut w = 1.0;
        for m in 0..x.len() {
            if m != j {
                w *= (at - x[m]) / (x[j] - x[m]);
            }
        }
        sum += w * y[j];
    }
    Ok(sum)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Gummel {
    pub curves: Vec<GummelCurve>,
}

impl Gummel {
    fn find(&self, temp: f64, vcb: f64, what: &str) -> Result<&GummelCurve, CantRun> {
        self.curves
            .iter()
            .find(|c| c.temp == temp && (c.vcb - vcb).abs() < 1e-9)
            .ok_or_else(|| CantRun(format!("the Gummel session has no {what} curve at {temp} C")))
    }
    /// VCB = 0
    pub fn forward(&self, temp: f64) -> Result<&GummelCurve, CantRun> {
        self.find(temp, 0.0, "forward")
    }
    /// VCB = +0.5 V
    pub fn saturation(&self, temp: f64) -> Result<&GummelCurve, CantRun> {
        self.find(temp, SATURATION_VCB, "saturation")
    }
}

fn real(plot: &Plot, name: &str, n: usize) -> Result<Vec<f64>, CantRun> {
    match plot.vector(name) {
        Some(v) if v.len() == n && v.iter().all(|x| x.0.is_finite()) => Ok(v.iter().map(|x| x.0).collect()),
        _ => crate::cant!("the Gummel plot has no {n} finite values of {name}"),
    }
}

/// IE = -i(ve_gum) and IB = i(vb_gum): ngspice's source current flows from + to - inside the
/// source.
/// VEB is VE - VB, so the saturation curve's VEB is its VE + 0.5 V. The plots are the forward ones
/// in the order of `temps`, then the saturation one at 25 C.
pub fn gummel_read(plots: &[Plot], forward_ve: &[f64], saturation_ve: &[f64], temps: &[f64]) -> Result<Gummel, CantRun> {
    if plots.len() != temps.len() + 1 {
        return crate::cant!("the Gummel session gave {} plots for {} temperatures (one forward each and one saturation plot expected)", plots.len(), temps.len());
    }
    let curve = |p: &Plot, vb: f64, ve: &[f64], t: f64| -> Result<GummelCurve, CantRun> {
        let ie: Vec<f64> = real(p, "i(ve_gum)", ve.len())?.iter().map(|x| -x).collect();
        let ib = real(p, "i(vb_gum)", ve.len())?;
        let ic = ie.iter().zip(&ib).map(|(e, b)| e - b).collect();
        Ok(GummelCurve { temp: t, vcb: -vb, veb: ve.iter().map(|v| v - vb).collect(), ie, ib, ic })
    };
    let mut curves = Vec::with_capacity(plots.len());
    for (p, &t) in plots.iter().zip(temps) {
        curves.push(curve(p, GUMMEL_VB[0], forward_ve, t)?);
    }
    curves.push(curve(&plots[temps.len()], GUMMEL_VB[1], saturation_ve, CV_TEMP)?);
    Ok(Gummel { curves })
}

// -----------------------------------------------------------------------------
// Early bench
// -----------------------------------------------------------------------------

/// VEB held, in V
pub const EARLY_VEB_FIT: [f64; 4] = [0.60, 0.70, 0.80, 0.90];
pub const EARLY_VEB_UNSEEN: [f64; 3] = [0.65, 0.75, 0.85];

/// in C
pub const EARLY_TEMP: f64 = 25.0;

/// VB 0.000..4.000 V in 50 mV steps, VCB 0..-4 V
pub fn early_vb_grid() -> Vec<f64> {
    grid_mv(0, 4000, 50)
}

/// a named vector of n finite real values
fn finite(plot: &Plot, name: &str, n: usize, bench: &str) -> Result<Vec<f64>, CantRun> {
    match plot.vector(name) {
        Some(v) if v.len() == n && v.iter().all(|x| x.0.is_finite()) => Ok(v.iter().map(|x| x.0).collect()),
        _ => crate::cant!("the {bench} plot has no {n} finite values of {name}"),
    }
}

/// One dc plot a VEB, in the order given.
pub fn early_part(subckt: &str, vebs: &[f64]) -> Result<Part, CantRun> {
    if vebs.is_empty() {
        return crate::cant!("the Early bench has no VEB to hold");
    }
    let vb = early_vb_grid();
    let vars = [
        ("SUBCKT", subckt.to_string()),
        ("RAW", RAW_NAME.to_string()),
        ("TEMP", format!("{EARLY_TEMP}")),
        ("VEB_LIST", deck::volts(vebs)),
        ("VB_SWEEP", dc_sweep(&vb)?),
    ];
    let expect = vebs
        .iter()
        .map(|veb| PlotExpect {
            kind: PlotKind::Dc,
            points: vb.len(),
            checks: vec![
                ("v(v-sweep)".into(), vb.clone()),
                ("v(b_ear)".into(), vb.clone()),
                ("v(e_ear)".into(), vb.iter().map(|v| v + veb).collect()),
                ("v(ntemp)".into(), vec![EARLY_TEMP]),
            ],
        })
        .collect();
    deck::part(deck::EARLY, &vars, expect)
}

/// the Early bench alone in a session
pub fn early_session(models: &str, subckt: &str, vebs: &[f64], label: String) -> Result<Session, CantRun> {
    deck::benches(models, vec![early_part(subckt, vebs)?], SEED, label)
}

/// One VEB. IC is IE - IB, never a collector current.
#[derive(Debug, Clone, PartialEq)]
pub struct EarlyCurve {
    pub veb: f64,
    /// VC - VB with PNP signs, 0..-4 V
    pub vcb: Vec<f64>,
    pub ie: Vec<f64>,
    pub ib: Vec<f64>,
    pub ic: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Early {
    pub curves: Vec<EarlyCurve>,
}

impl Early {
    /// to the nanovolt
    pub fn at(&self, veb: f64) -> Result<&EarlyCurve, CantRun> {
        self.curves
            .iter()
            .find(|c| (c.veb - veb).abs() < 1e-9)
            .ok_or_else(|| CantRun(format!("the Early session has no curve at VEB = {veb:.3} V")))
    }
}

/// IE = -i(ve_ear). ve_ear sits between the emitter and the base, so KCL at the base node gives
/// i(vb_ear) = IB - IE and IB = i(vb_ear) - i(ve_ear).
pub fn early_read(plots: &[Plot], vebs: &[f64]) -> Result<Early, CantRun> {
    if plots.len() != vebs.len() {
        return crate::cant!("the Early session gave {} plots for {} VEB values (1 each expected)", plots.len(), vebs.len());
    }
    let n = early_vb_grid().len();
    let mut curves = Vec::new();
    for (p, &veb) in plots.iter().zip(vebs) {
        let vb = finite(p, "v(b_ear)", n, "Early")?;
        let ve = finite(p, "v(e_ear)", n, "Early")?;
        if let Some(i) = (0..n).find(|&i| !((ve[i] - vb[i] - veb).abs() < 1e-9)) {
            return crate::cant!("the Early plot for VEB = {veb:.3} V has VE - VB = {:e} V at point {i}", ve[i] - vb[i]);
        }
        let i_ve = finite(p, "i(ve_ear)", n, "Early")?;
        let i_vb = finite(p, "i(vb_ear)", n, "Early")?;
        let ie: Vec<f64> = i_ve.iter().map(|x| -x).collect();
        let ib: Vec<f64> = i_vb.iter().zip(&i_ve).map(|(b, e)| b - e).collect();
        let ic = ie.iter().zip(&ib).map(|(e, b)| e - b).collect();
        curves.push(EarlyCurve { veb, vcb: vb.iter().map(|v| 0.0 - v).collect(), ie, ib, ic });
    }
    Ok(Early { curves })
}

// -----------------------------------------------------------------------------
// Output bench
// -----------------------------------------------------------------------------

/// IB forced, in A
pub const OUTPUT_IB_FIT: [f64; 4] = [10e-9, 100e-9, 1e-6, 10e-6];
pub const OUTPUT_IB_UNSEEN: [f64; 3] = [30e-9, 300e-9, 3e-6];

/// in C
pub const OUTPUT_TEMP: f64 = 25.0;

/// A read IB further than this from the forced one, relative, fails the plot.
pub const OUTPUT_IB_TOLERANCE: f64 = 1e-6;

/// VE = VEC 0.000..5.000 V in 50 mV steps
pub fn output_vec_grid() -> Vec<f64> {
    grid_mv(0, 5000, 50)
}

/// forced IB in microamps, the unit of vforce
fn microamps(ib: f64) -> f64 {
    ib * 1e6
}

/// One dc plot a forced IB, in the order given.
pub fn output_part(subckt: &str, ibs: &[f64]) -> Result<Part, CantRun> {
    if ibs.is_empty() {
        return crate::cant!("the output bench has no base current to force");
    }
    if let Some(ib) = ibs.iter().find(|ib| !(ib.is_finite() && **ib > 0.0)) {
        return crate::cant!("the output bench's forced base current {ib:e} A is not a positive current");
    }
    let vec = output_vec_grid();
    let vars = [
        ("SUBCKT", subckt.to_string()),
        ("RAW", RAW_NAME.to_string()),
        ("TEMP", format!("{OUTPUT_TEMP}")),
        ("IB_UA_LIST", ibs.iter().map(|ib| format!("{:.12e}", microamps(*ib))).collect::<Vec<_>>().join(" ")),
        ("VE_SWEEP", dc_sweep(&vec)?),
    ];
    let expect = ibs
        .iter()
        .map(|ib| PlotExpect {
            kind: PlotKind::Dc,
            points: vec.len(),
            checks: vec![
                ("v(v-sweep)".into(), vec.clone()),
                ("v(e_out)".into(), vec.clone()),
                ("v(nforce_out)".into(), vec![microamps(*ib)]),
                ("v(ntemp)".into(), vec![OUTPUT_TEMP]),
            ],
        })
        .collect();
    deck::part(deck::OUTPUT, &vars, expect)
}

/// the output bench alone in a session
pub fn output_session(models: &str, subckt: &str, ibs: &[f64], label: String) -> Result<Session, CantRun> {
    deck::benches(models, vec![output_part(subckt, ibs)?], SEED, label)
}

/// One forced IB. IC is IE - IB, never a collector current.
#[derive(Debug, Clone, PartialEq)]
pub struct OutputCurve {
    pub ib_forced: f64,
    /// VE - VC, with VC = 0
    pub vec: Vec<f64>,
    /// VE - VB a point
    pub veb: Vec<f64>,
    pub ie: Vec<f64>,
    /// read through the base ammeter
    pub ib: Vec<f64>,
    pub ic: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Output {
    pub curves: Vec<OutputCurve>,
}

impl Output {
    /// to OUTPUT_IB_TOLERANCE, relative
    pub fn at(&self, ib: f64) -> Result<&OutputCurve, CantRun> {
        self.curves
            .iter()
            .find(|c| ((c.ib_forced - ib) / ib).abs() < OUTPUT_IB_TOLERANCE)
            .ok_or_else(|| CantRun(format!("the output session has no curve at IB = {ib:e} A")))
    }
}

/// IE = -i(ve_out) and IB = i(vb_out), the base current flowing out of the base through the
/// ammeter.
pub fn output_read(plots: &[Plot], ibs: &[f64]) -> Result<Output, CantRun> {
    if plots.len() != ibs.len() {
        return crate::cant!("the output session gave {} plots for {} base currents (1 each expected)", plots.len(), ibs.len());
    }
    let n = output_vec_grid().len();
    let mut curves = Vec::new();
    for (p, &forced) in plots.iter().zip(ibs) {
        let ve = finite(p, "v(e_out)", n, "output")?;
        let vb = finite(p, "v(b_out)", n, "output")?;
        let ib = finite(p, "i(vb_out)", n, "output")?;
        if let Some(i) = (0..n).find(|&i| !(((ib[i] - forced) / forced).abs() <= OUTPUT_IB_TOLERANCE)) {
            return crate::cant!("the output plot forcing IB = {forced:e} A reads IB = {:e} A at VEC = {:.3} V", ib[i], ve[i]);
        }
        let ie: Vec<f64> = finite(p, "i(ve_out)", n, "output")?.iter().map(|x| -x).collect();
        let ic = ie.iter().zip(&ib).map(|(e, b)| e - b).collect();
        let veb = ve.iter().zip(&vb).map(|(e, b)| e - b).collect();
        curves.push(OutputCurve { ib_forced: forced, vec: ve, veb, ie, ib, ic });
    }
    Ok(Output { curves })
}

// -----------------------------------------------------------------------------
// Open-collector bench
// -----------------------------------------------------------------------------

/// IE = IB forced, in A, the high base currents of flow step 8
pub const OPEN_COLLECTOR_IB: [f64; 2] = [100e-6, 1e-3];

/// One operating point a current, in the order given.
pub fn open_collector_part(subckt: &str, ibs: &[f64]) -> Result<Part, CantRun> {
    if ibs.is_empty() {
        return crate::cant!("the open-collector bench has no current to force");
    }
    if let Some(ib) = ibs.iter().find(|ib| !(ib.is_finite() && **ib > 0.0)) {
        return crate::cant!("the open-collector bench's forced current {ib:e} A is not a positive current");
    }
    let vars = [
        ("SUBCKT", subckt.to_string()),
        ("RAW", RAW_NAME.to_string()),
        ("TEMP", format!("{OUTPUT_TEMP}")),
        ("IB_UA_LIST", ibs.iter().map(|ib| format!("{:.12e}", microamps(*ib))).collect::<Vec<_>>().join(" ")),
    ];
    let expect = ibs
        .iter()
        .map(|ib| PlotExpect { kind: PlotKind::Op, points: 1, checks: vec![("v(nforce_oc)".into(), vec![microamps(*ib)]), ("v(ntemp)".into(), vec![OUTPUT_TEMP])] })
        .collect();
    deck::part(deck::OPEN_COLLECTOR, &vars, expect)
}

/// VEC where IC = 0 at one forced current
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct OpenCollectorPoint {
    pub ib: f64,
    pub vec: f64,
    pub veb: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OpenCollector {
    pub points: Vec<OpenCollectorPoint>,
}

/// IE and IB are read through their ammeters, and each must be the forced current, so that
/// IC = IE - IB is 0 to OUTPUT_IB_TOLERANCE.
pub fn open_collector_read(plots: &[Plot], ibs: &[f64]) -> Result<OpenCollector, CantRun> {
    if plots.len() != ibs.len() {
        return crate::cant!("the open-collector session gave {} plots for {} currents (1 each expected)", plots.len(), ibs.len());
    }
    let mut points = Vec::new();
    for (p, &forced) in plots.iter().zip(ibs) {
        let ve = finite(p, "v(e_oc)", 1, "open-collector")?[0];
        let vb = finite(p, "v(b_oc)", 1, "open-collector")?[0];
        let ie = finite(p, "i(ve_oc)", 1, "open-collector")?[0];
        let ib = finite(p, "i(vb_oc)", 1, "open-collector")?[0];
        for (what, i) in [("IE", ie), ("IB", ib)] {
            if !(((i - forced) / forced).abs() <= OUTPUT_IB_TOLERANCE) {
                return crate::cant!("the open-collector plot forcing {forced:e} A reads {what} = {i:e} A");
            }
        }
        points.push(OpenCollectorPoint { ib: forced, vec: ve, veb: ve - vb });
    }
    Ok(OpenCollector { points })
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fit_and_unseen_points_are_disjoint_and_cover_the_range() {
        let (fit, unseen) = (cv_fit_grid(), cv_unseen_grid());
        assert_eq!((fit.len(), unseen.len()), (29, 28));
        assert!(unseen.iter().all(|v| !on_grid(*v, &fit)));
        assert!(fit.iter().all(|v| !on_grid(*v, &unseen)));
        assert_eq!((fit[0], *fit.last().unwrap()), (-1.0, 0.4));
        assert_eq!((unseen[0], *unseen.last().unwrap()), (-0.975, 0.375));
        assert_eq!(cv_all_grid().len(), 57);
    }

    #[test]
    fn gummel_fit_and_unseen_points_are_disjoint_and_cover_the_sweep() {
        let (fit, unseen, all) = (gummel_fit_grid(), gummel_unseen_grid(), gummel_all_grid());
        assert_eq!((fit.len(), unseen.len(), all.len()), (101, 100, 201));
        assert!(unseen.iter().all(|v| !on_grid(*v, &fit)));
        assert!(fit.iter().all(|v| !on_grid(*v, &unseen)));
        assert!(all.iter().all(|v| on_grid(*v, &fit) != on_grid(*v, &unseen)));
        assert_eq!((fit[0], fit[100], unseen[0], unseen[99]), (0.2, 1.2, 0.205, 1.195));
    }

    #[test]
    fn saturation_fit_and_unseen_points_are_disjoint_and_the_card_runs_unseen_points_only() {
        let (fit, unseen, all) = (saturation_fit_veb(), saturation_unseen_veb(), saturation_all_ve());
        assert_eq!((fit.len(), unseen.len(), all.len()), (201, 200, 401));
        assert!(unseen.iter().all(|v| !on_grid(*v, &fit)));
        let all_veb: Vec<f64> = all.iter().map(|v| v + SATURATION_VCB).collect();
        assert!(all_veb.iter().all(|v| on_grid(*v, &fit) != on_grid(*v, &unseen)));
        let card_veb: Vec<f64> = saturation_card_ve().iter().map(|v| v + SATURATION_VCB).collect();
        assert!(card_veb.iter().all(|v| on_grid(*v, &unseen)));
        assert_eq!(card_veb.len(), 200);
        assert!((card_veb[0] + 0.295).abs() < 1e-9 && (card_veb[199] - 1.695).abs() < 1e-9);
    }

    #[test]
    fn the_card_forward_grid_is_the_unseen_grid_and_the_table_margin_above_it() {
        let (card, unseen, fit) = (gummel_card_grid(), gummel_unseen_grid(), gummel_fit_grid());
        assert_eq!(card.len(), 110);
        assert_eq!(card[..100], unseen[..]);
        assert!(card.iter().all(|v| !on_grid(*v, &fit)));
        assert!((card[109] - 1.295).abs() < 1e-12);
    }

    #[test]
    fn the_gummel_session_asks_for_a_forward_plot_a_temperature_and_one_saturation_plot() {
        let s = gummel_session(".include x", "dev", &gummel_unseen_grid(), &saturation_card_ve(), &[-40.0, 25.0, 150.0], "t".into()).unwrap();
        assert_eq!(s.expect.len(), 4);
        let points: Vec<usize> = s.expect.iter().map(|e| e.points).collect();
        assert_eq!(points, [100, 100, 100, 200]);
        assert!(s.deck.contains("dc ve_gum 0.205 1.195 0.010"));
        assert!(s.deck.contains("dc ve_gum -0.795 1.195 0.010"));
        assert!(s.deck.contains("foreach t -40 25 150\n"));
        assert!(s.deck.contains("option temp=25\ndc ve_gum -0.795"));
        assert!(s.deck.contains("alter vb_gum dc = 0\n") && s.deck.contains("alter vb_gum dc = -0.5\n"));
        assert!(!s.deck.contains("{{"));
        assert!(gummel_session(".include x", "dev", &[0.2, 0.21, 0.23], &saturation_card_ve(), &[25.0], "t".into()).is_err());
        assert!(gummel_session(".include x", "dev", &gummel_unseen_grid(), &[0.2], &[25.0], "t".into()).is_err());

        // no 25 C, where the saturation curve runs
        assert!(gummel_session(".include x", "dev", &gummel_unseen_grid(), &saturation_card_ve(), &[-40.0, 150.0], "t".into()).is_err());

        // each forward plot at its temperature, the saturation plot at 25 C and VB = -0.5 V
        let check = |k: usize, name: &str| s.expect[k].checks.iter().find(|c| c.0 == name).unwrap().1.clone();
        assert_eq!((check(0, "v(ntemp)"), check(2, "v(ntemp)"), check(3, "v(ntemp)")), (vec![-40.0], vec![150.0], vec![25.0]));
        assert_eq!((check(1, "v(b_gum)"), check(3, "v(b_gum)")), (vec![0.0], vec![-0.5]));
    }

    #[test]
    fn the_session_asks_for_two_plots_a_point_on_each_sweep() {
        let s = cv_session(".include x", "dev", &[-1.0, 0.0, 0.4], "t".into()).unwrap();
        assert_eq!(s.expect.len(), 12);
        assert!(s.deck.contains("foreach veb -1.000 0.000 0.400"));
        assert!(s.deck.contains("foreach vb 1.000 0.000 -0.400"));
        assert!(!s.deck.contains("{{"));
    }

    #[test]
    fn early_and_output_grids_and_lists() {
        let (vb, vec) = (early_vb_grid(), output_vec_grid());
        assert_eq!((vb.len(), vec.len()), (81, 101));
        assert_eq!((vb[0], vb[1], vb[80], vec[1], vec[100]), (0.0, 0.05, 4.0, 0.05, 5.0));

        // fit and unseen lists are disjoint
        assert!(EARLY_VEB_UNSEEN.iter().all(|v| !on_grid(*v, &EARLY_VEB_FIT)));
        assert!(OUTPUT_IB_UNSEEN.iter().all(|u| OUTPUT_IB_FIT.iter().all(|f| ((u - f) / f).abs() > 0.1)));
    }

    #[test]
    fn the_early_session_asks_for_a_dc_plot_a_veb() {
        let s = early_session(".include x", "dev", &EARLY_VEB_FIT, "t".into()).unwrap();
        assert_eq!(s.expect.len(), 4);
        assert!(s.expect.iter().all(|e| e.kind == PlotKind::Dc && e.points == 81));
        assert!(s.deck.contains("dc vb_ear 0.000 4.000 0.050\n"));
        assert!(s.deck.contains("foreach veb 0.600 0.700 0.800 0.900\n"));
        assert!(s.deck.contains("option temp=25\n") && s.deck.contains("xq_ear 0 b_ear e_ear dev\n"));
        assert!(!s.deck.contains("{{"));

        // VE = VB + VEB at every point, and the temperature
        let e = &s.expect[1].checks;
        let ve = &e.iter().find(|c| c.0 == "v(e_ear)").unwrap().1;
        assert!((ve[0] - 0.7).abs() < 1e-12 && (ve[80] - 4.7).abs() < 1e-12, "{ve:?}");
        assert_eq!(e.iter().find(|c| c.0 == "v(ntemp)").unwrap().1, [EARLY_TEMP]);
        assert!(early_session(".include x", "dev", &[], "t".into()).is_err());
    }

    #[test]
    fn the_output_session_asks_for_a_dc_plot_a_base_current() {
        let s = output_session(".include x", "dev", &OUTPUT_IB_FIT, "t".into()).unwrap();
        assert_eq!(s.expect.len(), 4);
        assert!(s.expect.iter().all(|e| e.kind == PlotKind::Dc && e.points == 101));
        assert!(s.deck.contains("dc ve_out 0.000 5.000 0.050\n"));
        assert!(s.deck.contains("foreach ibua 1.000000000000e-2 1.000000000000e-1 1.000000000000e0 1.000000000000e1\n"), "{}", s.deck);
        assert!(!s.deck.contains("{{"));

        // forced IB in microamps, on vforce_out
        let e = &s.expect[2].checks;
        assert_eq!(e.iter().find(|c| c.0 == "v(nforce_out)").unwrap().1, [1.0]);
        assert_eq!(e.iter().find(|c| c.0 == "v(ntemp)").unwrap().1, [OUTPUT_TEMP]);

        // no current, a zero or a negative one
        for bad in [&[][..], &[0.0], &[-1e-6], &[1e-6, f64::NAN]] {
            assert!(output_session(".include x", "dev", bad, "t".into()).is_err(), "{bad:?}");
        }
    }

    // -------------------------------------------------------------------------
    // VEB at a fixed current
    // -------------------------------------------------------------------------

    // currents of the table, unevenly spaced in ln I, every one different
    const TABLE_I: [f64; 11] = [1e-12, 3e-12, 2e-11, 7e-11, 4e-10, 1e-9, 6e-9, 1.5e-8, 1e-7, 5e-7, 2e-6];

    /// VEB quadratic in ln I, so that the cubic of four points and the quadratic of three points
    /// (first and last interval) both give it exactly
    fn quadratic(current: f64) -> f64 {
        let x = (current / 1e-9).ln();
        0.50 + 0.030 * x + 2e-4 * x * x
    }

    /// VEB cubic in ln I, given exactly by four points only
    fn cubic(current: f64) -> f64 {
        let x = (current / 1e-9).ln();
        quadratic(current) + 1e-5 * x * x * x
    }

    fn table(veb_of: fn(f64) -> f64) -> (Vec<f64>, Vec<f64>) {
        (TABLE_I.iter().map(|&i| veb_of(i)).collect(), TABLE_I.to_vec())
    }

    #[test]
    fn veb_at_a_current_is_exact_off_the_grid_in_every_kind_of_interval() {
        // middle (four points), first and last interval (three points), and on a grid point
        let (veb, current) = table(quadratic);
        for target in [6.5e-10, 1.7e-12, 1.1e-6, 1e-9] {
            let got = veb_at_current(&veb, &current, target).unwrap();
            assert!((got - quadratic(target)).abs() < 1e-12, "{target:e}: {got} against {}", quadratic(target));
        }

        // the middle uses four points
        let (veb, current) = table(cubic);
        let got = veb_at_current(&veb, &current, 6.5e-10).unwrap();
        assert!((got - cubic(6.5e-10)).abs() < 1e-12, "{got} against {}", cubic(6.5e-10));

        // IS exp(VEB/VT) on uneven VEB steps, exact at VT ln(I/IS)
        let (is, vt) = (1e-17, 0.025692570400413);
        let veb: Vec<f64> = [0.40, 0.43, 0.47, 0.50, 0.56, 0.58, 0.65].to_vec();
        let current: Vec<f64> = veb.iter().map(|v| is * (v / vt).exp()).collect();
        for target in [2e-10, is * (0.41 / vt).exp(), is * (0.62 / vt).exp()] {
            let got = veb_at_current(&veb, &current, target).unwrap();
            let want = vt * (target / is).ln();
            assert!((got - want).abs() < 1e-12, "{target:e}: {got} against {want}");
        }
    }

    #[test]
    fn veb_at_a_current_out_of_the_sweep_or_beside_a_bad_point_fails() {
        let (veb, current) = table(quadratic);

        // outside the sweep, on either side
        for target in [5e-13, 3e-6] {
            assert!(veb_at_current(&veb, &current, target).is_err(), "{target:e}");
        }

        // a current that falls beside the crossing of 3e-9 A, after it and before it
        for (k, value) in [(7, 5e-9), (4, 1.2e-9)] {
            let mut c = current.clone();
            c[k] = value;
            assert!(veb_at_current(&veb, &c, 3e-9).is_err(), "point {k} at {value:e}");
        }

        // a current of zero or below beside the crossing of 1e-11 A
        for value in [0.0, -1e-12] {
            let mut c = current.clone();
            c[0] = value;
            assert!(veb_at_current(&veb, &c, 1e-11).is_err(), "{value:e}");
        }

        // not a number, in the current, in VEB or as the target
        let mut c = current.clone();
        c[6] = f64::NAN;
        assert!(veb_at_current(&veb, &c, 3e-9).is_err());
        let mut v = veb.clone();
        v[5] = f64::NAN;
        assert!(veb_at_current(&v, &current, 3e-9).is_err());
        assert!(veb_at_current(&veb, &current, f64::NAN).is_err());

        // unequal lengths, either way, and no table
        assert!(veb_at_current(&veb[..10], &current, 3e-9).is_err());
        assert!(veb_at_current(&veb, &current[..10], 3e-9).is_err());
        assert!(veb_at_current(&[], &[], 3e-9).is_err());

        // a target of no current, and VEB that does not rise
        assert!(veb_at_current(&veb, &current, 0.0).is_err());
        let mut v = veb.clone();
        v.swap(2, 3);
        assert!(veb_at_current(&v, &current, 1e-9).is_err());
    }
}

#[cfg(test)]
mod read_tests {
    use super::*;

    fn ac(ie: f64, ib: f64, ie2: f64) -> Plot {
        Plot {
            name: "AC Analysis".into(),
            complex: true,
            vars: vec!["frequency".into(), "i(ve_cbe)".into(), "i(vb_cbc)".into(), "i(ve_cbc)".into()],
            data: vec![vec![(CV_FREQ, 0.0)], vec![(0.0, ie)], vec![(0.0, ib)], vec![(0.0, ie2)]],
        }
    }

    fn op() -> Plot {
        Plot { name: "Operating Point".into(), complex: false, vars: vec!["v(ntemp)".into()], data: vec![vec![(CV_TEMP, 0.0)]] }
    }

    fn dc(ve: &[f64], i_ve: &[f64], i_vb: &[f64]) -> Plot {
        Plot {
            name: "DC transfer characteristic".into(),
            complex: false,
            vars: vec!["v(v-sweep)".into(), "i(ve_gum)".into(), "i(vb_gum)".into()],
            data: vec![ve.iter().map(|v| (*v, 0.0)).collect(), i_ve.iter().map(|v| (*v, 0.0)).collect(), i_vb.iter().map(|v| (*v, 0.0)).collect()],
        }
    }

    #[test]
    fn gummel_currents_are_read_with_their_signs() {
        // Hand calculation: 10 uA flows out of ve_gum's + node into the emitter, so i(ve_gum) =
        // -10 uA and IE = 10 uA; 1 uA leaves the base into vb_gum, i(vb_gum) = +1 uA; IC = IE - IB
        // = 9 uA.
        let ve = [0.7, 0.8];
        let p = dc(&ve, &[-10e-6, -20e-6], &[1e-6, 3e-6]);
        let g = gummel_read(&[p.clone(), p.clone()], &ve, &ve, &[25.0]).unwrap();
        let f = g.forward(25.0).unwrap();
        assert_eq!((f.ie[0], f.ib[0]), (10e-6, 1e-6));
        assert!((f.ic[0] - 9e-6).abs() < 1e-18 && (f.ic[1] - 17e-6).abs() < 1e-18);
        assert!(g.forward(50.0).is_err());

        // VB = -0.5 V: VCB = VC - VB = +0.5 V and VEB = VE - VB = VE + 0.5 V
        let sat = g.saturation(25.0).unwrap();
        assert_eq!(sat.vcb, 0.5);
        assert!((sat.veb[0] - 1.2).abs() < 1e-12 && (sat.veb[1] - 1.3).abs() < 1e-12, "{:?}", sat.veb);
        assert_eq!(f.veb, ve);

        // a saturation sweep of its own length
        let sat_ve = [-0.8, -0.79, -0.78];
        let q = dc(&sat_ve, &[1e-10, 1e-10, 1e-10], &[1e-7, 1e-7, 1e-7]);
        let g = gummel_read(&[p, q], &ve, &sat_ve, &[25.0]).unwrap();
        let sat = g.saturation(25.0).unwrap();
        assert_eq!(sat.veb.len(), 3);
        assert!((sat.veb[0] + 0.3).abs() < 1e-12 && (sat.ic[0] + (1e-7 + 1e-10)).abs() < 1e-20, "{sat:?}");
    }

    #[test]
    fn a_gummel_plot_count_or_vector_that_is_wrong_fails() {
        let ve = [0.7, 0.8];
        let p = dc(&ve, &[-10e-6, -20e-6], &[1e-6, 3e-6]);
        assert!(gummel_read(&[p.clone()], &ve, &ve, &[25.0]).is_err());
        let short = dc(&ve[..1], &[-10e-6], &[1e-6]);
        assert!(gummel_read(&[short.clone(), short], &ve, &ve, &[25.0]).is_err());
        assert!(gummel_read(&[p.clone(), p.clone()], &ve, &[0.7, 0.8, 0.9], &[25.0]).is_err());
        let nan = dc(&ve, &[-10e-6, f64::NAN], &[1e-6, 3e-6]);
        assert!(gummel_read(&[nan.clone(), nan], &ve, &ve, &[25.0]).is_err());
    }

    #[test]
    fn capacitances_are_read_with_their_signs() {
        // Hand calculation: Im i(ve_cbe) = w * 1 fF gives CBE = 1 fF; -Im i(vb_cbc) - Im i(ve_cbc) = w * 3 fF
        // gives CBC = 3 fF. A swapped sign would give a negative capacitance and fail.
        let w = 2.0 * std::f64::consts::PI * CV_FREQ;
        let plots = vec![op(), ac(w * 1e-15, 0.0, 0.0), op(), ac(0.0, -w * 5e-15, w * 2e-15)];
        let cv = cv_read(&plots, &[0.0]).unwrap();
        assert!((cv.cbe.c[0] - 1e-15).abs() < 1e-24 && (cv.cbc.c[0] - 3e-15).abs() < 1e-24, "{cv:?}");
    }

    #[test]
    fn a_wrong_plot_count_or_a_capacitance_that_is_not_positive_fails() {
        let w = 2.0 * std::f64::consts::PI * CV_FREQ;
        assert!(cv_read(&[op(), ac(w * 1e-15, 0.0, 0.0)], &[0.0]).is_err());
        assert!(cv_read(&[op(), ac(-w * 1e-15, 0.0, 0.0), op(), ac(0.0, -w * 5e-15, w * 2e-15)], &[0.0]).is_err());
        assert!(cv_read(&[op(), ac(w * 1e-15, 0.0, 0.0), op(), ac(0.0, w * 5e-15, w * 2e-15)], &[0.0]).is_err());
    }

    fn early_plot(veb: f64, i_ve: f64, i_vb: f64) -> Plot {
        let vb = early_vb_grid();
        let column = |f: &dyn Fn(f64) -> f64| vb.iter().map(|v| (f(*v), 0.0)).collect::<Vec<_>>();
        Plot {
            name: "DC transfer characteristic".into(),
            complex: false,
            vars: vec!["v(v-sweep)".into(), "v(b_ear)".into(), "v(e_ear)".into(), "i(vb_ear)".into(), "i(ve_ear)".into()],
            data: vec![column(&|v| v), column(&|v| v), column(&|v| v + veb), column(&|_| i_vb), column(&|_| i_ve)],
        }
    }

    #[test]
    fn early_currents_are_read_with_their_signs() {
        // Hand calculation: 10 uA flows out of ve_ear's + node into the emitter, so i(ve_ear) =
        // -10 uA and IE = 10 uA. 1 uA leaves the base into node b_ear, and vb_ear takes IB - IE =
        // -9 uA, so IB = i(vb_ear) - i(ve_ear) = 1 uA and IC = IE - IB = 9 uA. IB = i(vb_ear) alone
        // would give -9 uA.
        let e = early_read(&[early_plot(0.6, -10e-6, -9e-6), early_plot(0.7, -20e-6, -18e-6)], &[0.6, 0.7]).unwrap();
        let c = e.at(0.6).unwrap();
        assert!((c.ie[0] - 10e-6).abs() < 1e-18 && (c.ib[0] - 1e-6).abs() < 1e-18 && (c.ic[0] - 9e-6).abs() < 1e-18, "{c:?}");
        let c = e.at(0.7).unwrap();
        assert!((c.ib[40] - 2e-6).abs() < 1e-18 && (c.ic[40] - 18e-6).abs() < 1e-18, "{c:?}");

        // VCB = VC - VB = -VB, reverse
        assert_eq!((c.vcb[0], c.vcb[1], c.vcb[80]), (0.0, -0.05, -4.0));
        assert!(c.vcb[0].is_sign_positive());
        assert!(e.at(0.65).is_err());
    }

    #[test]
    fn an_early_plot_count_vector_or_veb_that_is_wrong_fails() {
        let p = early_plot(0.6, -10e-6, -9e-6);
        assert!(early_read(&[p.clone()], &[0.6, 0.7]).is_err(), "count");
        assert!(early_read(&[p.clone()], &[0.7]).is_err(), "plot of another VEB");
        let mut short = p.clone();
        short.data.iter_mut().for_each(|v| { v.pop(); });
        assert!(early_read(&[short], &[0.6]).is_err(), "short");
        let mut nan = p.clone();
        nan.data[3][40].0 = f64::NAN;
        assert!(early_read(&[nan], &[0.6]).is_err(), "NaN i(vb_ear)");
        let mut missing = p.clone();
        missing.vars[4] = "i(vx_ear)".into();
        assert!(early_read(&[missing], &[0.6]).is_err(), "no i(ve_ear)");
    }

    fn output_plot(ve_top: f64, vb_top: f64, i_ve: f64, i_vb: f64) -> Plot {
        let vec = output_vec_grid();
        let column = |f: &dyn Fn(f64) -> f64| vec.iter().map(|v| (f(*v), 0.0)).collect::<Vec<_>>();
        Plot {
            name: "DC transfer characteristic".into(),
            complex: false,
            vars: vec!["v(v-sweep)".into(), "v(b_out)".into(), "v(e_out)".into(), "i(vb_out)".into(), "i(ve_out)".into()],
            data: vec![column(&|v| v), column(&|v| v - ve_top + vb_top), column(&|v| v), column(&|_| i_vb), column(&|_| i_ve)],
        }
    }

    #[test]
    fn output_currents_are_read_with_their_signs() {
        // Hand calculation: i(ve_out) = -110 uA gives IE = 110 uA into the emitter; 10 uA leaves
        // the base through vb_out from + to -, so i(vb_out) = IB = 10 uA and IC = IE - IB = 100 uA.
        // VB is 4.2 V at VE = 5 V, so VEB = 0.8 V.
        let o = output_read(&[output_plot(5.0, 4.2, -110e-6, 10e-6)], &[10e-6]).unwrap();
        let c = o.at(10e-6).unwrap();
        assert!((c.ie[100] - 110e-6).abs() < 1e-18 && (c.ib[100] - 10e-6).abs() < 1e-18, "{c:?}");
        assert!((c.ic[100] - 100e-6).abs() < 1e-17, "{c:?}");
        assert!((c.veb[100] - 0.8).abs() < 1e-12 && (c.veb[0] - 0.8).abs() < 1e-12, "{:?}", c.veb);
        assert_eq!((c.vec[0], c.vec[100], c.ib_forced), (0.0, 5.0, 10e-6));
        assert!(o.at(3e-6).is_err());
    }

    #[test]
    fn a_read_base_current_just_past_the_forced_one_fails() {
        // 0.9e-6 relative passes and 1.1e-6 fails, on either side
        for sign in [1.0, -1.0] {
            let near = 10e-6 * (1.0 + sign * 0.9e-6);
            let far = 10e-6 * (1.0 + sign * 1.1e-6);
            assert!(output_read(&[output_plot(5.0, 4.2, -110e-6, near)], &[10e-6]).is_ok(), "{sign}");
            assert!(output_read(&[output_plot(5.0, 4.2, -110e-6, far)], &[10e-6]).is_err(), "{sign}");
        }

        // IB read with the wrong sign
        assert!(output_read(&[output_plot(5.0, 4.2, -110e-6, -10e-6)], &[10e-6]).is_err());
    }

    #[test]
    fn an_output_plot_count_or_vector_that_is_wrong_fails() {
        let p = output_plot(5.0, 4.2, -110e-6, 10e-6);
        assert!(output_read(&[p.clone(), p.clone()], &[10e-6]).is_err(), "count");
        let mut short = p.clone();
        short.data.iter_mut().for_each(|v| { v.pop(); });
        assert!(output_read(&[short], &[10e-6]).is_err(), "short");
        let mut nan = p.clone();
        nan.data[4][7].0 = f64::NAN;
        assert!(output_read(&[nan], &[10e-6]).is_err(), "NaN i(ve_out)");
        let mut nan = p.clone();
        nan.data[1][0].0 = f64::NAN;
        assert!(output_read(&[nan], &[10e-6]).is_err(), "NaN v(b)");
    }

    // -------------------------------------------------------------------------
    // open-collector bench
    // -------------------------------------------------------------------------

    fn oc_plot(ve: f64, vb: f64, i_ve: f64, i_vb: f64) -> Plot {
        Plot {
            name: "Operating Point".into(),
            complex: false,
            vars: ["v(e_oc)", "v(b_oc)", "i(ve_oc)", "i(vb_oc)"].iter().map(|v| v.to_string()).collect(),
            data: [ve, vb, i_ve, i_vb].iter().map(|x| vec![(*x, 0.0)]).collect(),
        }
    }

    #[test]
    fn the_open_collector_session_asks_for_an_op_plot_a_current() {
        let part = open_collector_part("dev", &OPEN_COLLECTOR_IB).unwrap();
        assert_eq!(part.expect.len(), 2);
        assert!(part.expect.iter().all(|e| e.kind == PlotKind::Op && e.points == 1));
        assert_eq!(part.expect[1].checks[0], ("v(nforce_oc)".to_string(), vec![1000.0]));
        assert!(part.text.contains("foreach ibua 1.000000000000e2 1.000000000000e3\n"), "{}", part.text);
        assert!(open_collector_part("dev", &[]).is_err());
        assert!(open_collector_part("dev", &[1e-4, 0.0]).is_err());
        assert!(open_collector_part("dev", &[f64::NAN]).is_err());
    }

    #[test]
    fn open_collector_vec_is_ve_and_each_current_must_be_the_forced_one() {
        // VEC = VE = 0.9 V, VEB = 0.9 - (-0.05) = 0.95 V
        let oc = open_collector_read(&[oc_plot(0.9, -0.05, 1e-4, 1e-4)], &[1e-4]).unwrap();
        let p = oc.points[0];
        assert!(oc.points.len() == 1 && p.ib == 1e-4 && p.vec == 0.9 && (p.veb - 0.95).abs() < 1e-12, "{p:?}");

        // each current just inside and just past the tolerance, IE and then IB
        for (i_ve, i_vb, ok) in [
            (1e-4 * (1.0 + 0.9e-6), 1e-4, true),
            (1e-4 * (1.0 + 1.1e-6), 1e-4, false),
            (1e-4, 1e-4 * (1.0 - 0.9e-6), true),
            (1e-4, 1e-4 * (1.0 - 1.1e-6), false),
            (-1e-4, 1e-4, false),
        ] {
            assert_eq!(open_collector_read(&[oc_plot(0.9, -0.05, i_ve, i_vb)], &[1e-4]).is_ok(), ok, "{i_ve:e} {i_vb:e}");
        }

        // count, garbled, missing vector
        let p = oc_plot(0.9, -0.05, 1e-4, 1e-4);
        assert!(open_collector_read(&[p.clone(), p.clone()], &[1e-4]).is_err());
        assert!(open_collector_read(&[oc_plot(f64::NAN, -0.05, 1e-4, 1e-4)], &[1e-4]).is_err());
        let mut missing = p.clone();
        missing.vars[3] = "i(vb_out)".into();
        assert!(open_collector_read(&[missing], &[1e-4]).is_err());
    }
}
