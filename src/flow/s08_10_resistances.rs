// =============================================================================
// s08_10_resistances.rs    Flow steps 8 to 10, RE, RC, RB, RBM and IRB
// =============================================================================

use crate::bench::{self, GummelCurve, OpenCollector, Output, OutputCurve};
use crate::card::{Param, Provenance};
use crate::fit::{self, Bound, LeastSquares};
use crate::flow::s02_junction_caps::Undecided;
use crate::flow::vt;
use crate::sgp::{self, Card};

pub const STEP8_NAME:  &str = "Emitter resistance";
pub const STEP9_NAME:  &str = "Collector resistance";
pub const STEP10_NAME: &str = "Base resistance";

/// "high constant IB" of step 9, the top two base currents of the output bench's fit set
pub const HIGH_IB: [f64; 2] = [1e-6, 10e-6];

/// The tangent of step 9 ends where IC reaches this share of its value at VEC = KNEE_REF_VEC.
pub const TANGENT_TOP:  f64 = 0.9;
pub const KNEE_REF_VEC: f64 = 1.0;

/// VEB window of step 10 on the forward Gummel
pub const RBB_VEB_LO: f64 = 0.85;
pub const RBB_VEB_HI: f64 = 1.20;

const MIN_POINTS:      usize = 3;
const MAX_EVALUATIONS: usize = 400;
const RBB_EVALUATIONS: usize = 20000; // closed form, under a microsecond a call

// Bounds, in the scaled units that the fits work in. Every resistance is >= 0. 10 kOhm of RE or
// RC would drop 1 V at 100 uA, more than the whole VEB span of the Gummel's top, and 100 kOhm of
// RB drops 1 V at 10 uA of IB, so a value on either upper bound is a failed fit and not a device.
// RBM is fitted as its share of RB, which keeps RBM <= RB. IRB spans 1 nA, below every base
// current of the window, to 1 A, above every one, in ln IRB.
const OHM_SCALE: f64   = 100.0;
const RE_BOUND:  Bound = Bound { lo: 0.0, hi: 100.0 };
const RC_BOUND:  Bound = Bound { lo: 0.0, hi: 100.0 };
const RB_BOUND:  Bound = Bound { lo: 0.0, hi: 1000.0 };
const RBM_SHARE: Bound = Bound { lo: 0.0, hi: 1.0 };
const IRB_LO:    f64   = 1e-9;
const IRB_HI:    f64   = 1.0;

// starts
const RE_START:        f64 = 100.0;
const RC_START:        f64 = 100.0;
const RBM_SHARE_START: f64 = 0.5;

// -----------------------------------------------------------------------------
// Inputs and results
// -----------------------------------------------------------------------------

/// every DC parameter of steps 3 to 7
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Held {
    pub is:  f64,
    pub var: f64,
    pub bf:  f64,
    pub ise: f64,
    pub ne:  f64,
    pub vaf: f64,
    pub ikf: f64,
    pub nkf: f64,
    pub br:  f64,
}

impl Held {
    pub fn card(&self, re: f64, rc: f64, rb: f64, rbm: f64, irb: f64) -> Card {
        Card { is: self.is, bf: self.bf, ise: self.ise, ne: self.ne, br: self.br, vaf: self.vaf, var: self.var, ikf: self.ikf, nkf: self.nkf, re, rc, rb, rbm, irb }
    }

    fn check(&self) -> Result<(), String> {
        let all = [("IS", self.is), ("VAR", self.var), ("BF", self.bf), ("ISE", self.ise), ("NE", self.ne), ("VAF", self.vaf), ("IKF", self.ikf), ("NKF", self.nkf), ("BR", self.br)];
        match all.iter().find(|(_, v)| !(v.is_finite() && *v > 0.0)) {
            Some((name, v)) => Err(format!("held {name} = {v:e} is not finite and positive")),
            None => Ok(()),
        }
    }
}

/// one fitted parameter's result
#[derive(Debug, Clone, PartialEq)]
pub struct Fitted {
    pub name: &'static str,
    pub value: f64,
    pub unit: &'static str,
    /// why the data did not decide it ("on its bound 0e0 Ohm"), or None
    pub on_bound: Option<String>,
}

/// ngspice's base resistance as step 10 gives it to the card
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum BaseForm {
    /// RB, RBM and IRB, rbb falling from RB towards RBM as IB rises
    Irb,
    /// a constant rbb: RB alone, RBM = RB and no IRB
    Nested,
}

/// the form of step 10's result, why the card carries it, and the residuals of both fits
#[derive(Debug, Clone, PartialEq)]
pub struct BaseFit {
    pub form: BaseForm,
    pub why: String,
    /// rms of the IRB form's fit
    pub irb_rms: f64,
    /// rms of the nested form's fit, where it was fitted
    pub nested_rms: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Step {
    pub step: u8,
    pub params: Vec<Fitted>,
    pub curve: String,
    pub range: String,
    pub points: usize,
    /// root mean square of the residuals, in their unit
    pub rms: f64,
    pub residual: &'static str,
    pub evaluations: usize,
    /// step 10 only
    pub base: Option<BaseFit>,
}

impl Step {
    pub fn value(&self, name: &str) -> f64 {
        self.params.iter().find(|p| p.name == name).map_or(f64::NAN, |p| p.value)
    }

    pub fn nested(&self) -> bool {
        self.base.as_ref().is_some_and(|b| b.form == BaseForm::Nested)
    }

    /// RB, RBM and IRB as a card holds them. The nested form holds IRB = 0, which selects
    /// ngspice's form RBM + (RB - RBM)/qb, and that is RB at every current with RBM = RB.
    pub fn base_resistance(&self) -> [f64; 3] {
        let irb = if self.nested() { 0.0 } else { self.value("IRB") };
        [self.value("RB"), self.value("RBM"), irb]
    }
}

fn undecided(param: &'static str, why: String) -> Undecided {
    Undecided { param, value: f64::NAN, why }
}

fn least_squares<F: Fn(&[f64]) -> Option<Vec<f64>>>(param: &'static str, residuals: F, start: &[f64], bounds: &[Bound]) -> Result<LeastSquares, Undecided> {
    fit::least_squares(residuals, start, bounds, MAX_EVALUATIONS).map_err(|e| undecided(param, e))
}

fn bound_text(on: bool, value: f64, lo: f64, hi: f64, unit: &str) -> Option<String> {
    on.then(|| {
        let b = if (value - lo).abs() <= (value - hi).abs() { lo } else { hi };
        format!("on its bound {b:e} {unit}")
    })
}

// -----------------------------------------------------------------------------
// Output points
// -----------------------------------------------------------------------------

/// a point of the output bench: forced IB, VEC and the kit's IC
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct OutputPoint {
    pub ib: f64,
    pub vec: f64,
    pub ic: f64,
}

fn high_curves(output: &Output) -> Result<Vec<&OutputCurve>, String> {
    HIGH_IB.iter().map(|ib| output.at(*ib).map_err(|e| e.0)).collect()
}

fn check_curve(c: &OutputCurve) -> Result<(), String> {
    let n = c.vec.len();
    if n == 0 || c.ic.len() != n || c.ib.len() != n {
        return Err(format!("output curve at IB = {:e} A: {n} VEC values against {} IC", c.ib_forced, c.ic.len()));
    }
    if let Some(i) = (0..n).find(|&i| !(c.vec[i].is_finite() && c.ic[i].is_finite() && c.ib[i].is_finite())) {
        return Err(format!("output curve at IB = {:e} A: point {i} is not finite", c.ib_forced));
    }
    Ok(())
}

/// Step 9's points: the rise from IC = IB to TANGENT_TOP of IC at VEC = KNEE_REF_VEC.
pub fn rc_points(output: &Output) -> Result<Vec<OutputPoint>, String> {
    let mut out = Vec::new();
    for c in high_curves(output)? {
        check_curve(c)?;
        let Some(r) = c.vec.iter().position(|v| (v - KNEE_REF_VEC).abs() < 1e-9) else {
            return Err(format!("output curve at IB = {:e} A has no point at VEC = {KNEE_REF_VEC} V", c.ib_forced));
        };
        let top = TANGENT_TOP * c.ic[r];
        for i in 0..r {
            if c.ic[i] >= c.ib_forced && c.ic[i] <= top {
                out.push(OutputPoint { ib: c.ib_forced, vec: c.vec[i], ic: c.ic[i] });
            }
        }
    }
    Ok(out)
}

/// the card's IC at each point, each curve solved from its lowest VEC up
pub fn card_output_ic(card: &Card, points: &[OutputPoint]) -> Option<Vec<f64>> {
    let t = vt(25.0);
    let mut start: Option<[f64; 2]> = None;
    let mut last_ib = f64::NAN;
    let mut out = Vec::with_capacity(points.len());
    for p in points {
        if p.ib != last_ib {
            start = None;
            last_ib = p.ib;
        }
        let s = sgp::at_ib_vec(card, t, p.ib, p.vec, start).ok()?;
        start = Some([s.veb_i, s.vcb_i]);
        out.push(s.ic);
    }
    Some(out)
}

fn output_range(points: &[OutputPoint], rule: &str) -> String {
    let mut parts = Vec::new();
    for ib in HIGH_IB {
        let v: Vec<f64> = points.iter().filter(|p| p.ib == ib).map(|p| p.vec).collect();
        if let (Some(lo), Some(hi)) = (v.first(), v.last()) {
            parts.push(format!("IB = {:.0} uA: VEC {lo:.3}..{hi:.3} V", ib * 1e6));
        }
    }
    format!("{}, {rule}", parts.join("; "))
}

// -----------------------------------------------------------------------------
// Step 8, RE
// -----------------------------------------------------------------------------

/// the card's VEC where IC = 0 at each forced current
pub fn card_open_collector_vec(card: &Card, ibs: &[f64]) -> Option<Vec<f64>> {
    let t = vt(25.0);
    let mut start = None;
    let mut out = Vec::with_capacity(ibs.len());
    for ib in ibs {
        let p = sgp::open_collector(card, t, *ib, start).ok()?;
        start = Some([p.veb_i, p.vcb_i]);
        out.push(p.veb - p.vcb);
    }
    Some(out)
}

/// RE by least squares on the output characteristic where IC = 0 (the open-collector VEC) at
/// high IB, every earlier parameter held. RC and RB carry no part of VEC there. The residual is
/// the VEC error over VT.
pub fn step8(data: &OpenCollector, held: &Held) -> Result<Step, Undecided> {
    held.check().map_err(|e| undecided("RE", e))?;
    let n = data.points.len();
    if n < 2 {
        return Err(undecided("RE", format!("{n} open-collector points, at least 2 needed")));
    }
    if let Some(p) = data.points.iter().find(|p| !(p.ib.is_finite() && p.ib > 0.0 && p.vec.is_finite())) {
        return Err(undecided("RE", format!("open-collector point IB = {:e} A, VEC = {} V is not a positive current and a finite voltage", p.ib, p.vec)));
    }
    let t = vt(25.0);
    let ibs: Vec<f64> = data.points.iter().map(|p| p.ib).collect();

    let residuals = |x: &[f64]| {
        let vec = card_open_collector_vec(&held.card(x[0] * OHM_SCALE, 0.0, 0.0, 0.0, 0.0), &ibs)?;
        Some(data.points.iter().zip(vec).map(|(p, v)| (v - p.vec) / t).collect())
    };
    let ls = least_squares("RE", residuals, &[RE_START / OHM_SCALE], &[RE_BOUND])?;
    let re = ls.x[0] * OHM_SCALE;
    let currents: Vec<String> = ibs.iter().map(|i| format!("{:.0} uA", i * 1e6)).collect();
    let (lo, hi) = data.points.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), p| (a.min(p.vec), b.max(p.vec)));
    Ok(Step {
        step: 8,
        params: vec![Fitted { name: "RE", value: re, unit: "Ohm", on_bound: bound_text(ls.on_bound[0], re, RE_BOUND.lo * OHM_SCALE, RE_BOUND.hi * OHM_SCALE, "Ohm") }],
        curve: "output characteristic where IC = 0 (open collector, IE = IB forced), 25 C".into(),
        range: format!("IB = {}, VEC {lo:.4}..{hi:.4} V", currents.join(", ")),
        points: n,
        rms: ls.rms,
        residual: "VEC error over VT",
        evaluations: ls.evaluations,
        base: None,
    })
}

// -----------------------------------------------------------------------------
// Step 9, RC
// -----------------------------------------------------------------------------

/// RC by least squares on the rise of IC at low VEC and high IB, RE held. The residual is the
/// relative IC error.
pub fn step9(output: &Output, held: &Held, re: f64) -> Result<Step, Undecided> {
    held.check().map_err(|e| undecided("RC", e))?;
    if !(re.is_finite() && re >= 0.0) {
        return Err(undecided("RC", format!("held RE = {re} Ohm is not finite and >= 0")));
    }
    let points = rc_points(output).map_err(|e| undecided("RC", e))?;
    if points.len() < MIN_POINTS {
        return Err(undecided("RC", format!("{} output points on the tangent at IB = 1 and 10 uA, at least {MIN_POINTS} needed", points.len())));
    }

    let residuals = |x: &[f64]| {
        let ic = card_output_ic(&held.card(re, x[0] * OHM_SCALE, 0.0, 0.0, 0.0), &points)?;
        Some(points.iter().zip(ic).map(|(p, c)| c / p.ic - 1.0).collect())
    };
    let ls = least_squares("RC", residuals, &[RC_START / OHM_SCALE], &[RC_BOUND])?;
    let rc = ls.x[0] * OHM_SCALE;
    Ok(Step {
        step: 9,
        params: vec![Fitted { name: "RC", value: rc, unit: "Ohm", on_bound: bound_text(ls.on_bound[0], rc, RC_BOUND.lo * OHM_SCALE, RC_BOUND.hi * OHM_SCALE, "Ohm") }],
        curve: "output, IB forced, 25 C".into(),
        range: output_range(&points, &format!("IC from IB to {:.0}% of IC at VEC = {KNEE_REF_VEC} V (tangent)", TANGENT_TOP * 100.0)),
        points: points.len(),
        rms: ls.rms,
        residual: "relative IC error",
        evaluations: ls.evaluations,
        base: None,
    })
}

// -----------------------------------------------------------------------------
// Step 10, RB, RBM and IRB
// -----------------------------------------------------------------------------

/// VEBi where the held base current of the emitter junction, IS/BF (e^x - 1) + ISE (e^(x/NE) - 1),
/// equals `ib`, by bisection on 0..2 V.
pub fn internal_veb(held: &Held, vt: f64, ib: f64) -> Option<f64> {
    let f = |v: f64| held.is / held.bf * (v / vt).exp_m1() + held.ise * (v / (held.ne * vt)).exp_m1() - ib;
    let (mut lo, mut hi) = (0.0, 2.0);
    if !(ib > 0.0 && f(hi) > 0.0) {
        return None;
    }
    for _ in 0..80 {
        let mid = 0.5 * (lo + hi);
        if f(mid) > 0.0 {
            hi = mid;
        } else {
            lo = mid;
        }
    }
    Some(0.5 * (lo + hi))
}

/// The flow's rBB1 = (VEB - VEBi)/IB - RE IE/IB, with VEBi from IB through the held base-current
/// equation and the measured IE in place of (1 + BF) IB, because beta falls below BF above the
/// knee.
pub fn rbb1(held: &Held, re: f64, vt: f64, veb: f64, ie: f64, ib: f64) -> Option<f64> {
    let v = internal_veb(held, vt, ib)?;
    let r = (veb - v) / ib - re * ie / ib;
    r.is_finite().then_some(r)
}

/// RB, RBM and IRB by least squares of ngspice's base resistance in its IRB form against the
/// flow's rBB1 = f(IB), VEB 0.85..1.2 V of the forward Gummel, RE held. The residual is the
/// rBB1 error times IB over VT, the relative base-current error that it makes at equal VEB, so
/// that the low-current end, where rBB1 is a small voltage over a small current, does not lead
/// the fit. Where that fit leaves a parameter on its search bound, RB alone is fitted instead as
/// a constant rbb, the nested form (RBM = RB, no IRB), and the card carries that.
pub fn step10(forward: &GummelCurve, held: &Held, re: f64) -> Result<Step, Undecided> {
    held.check().map_err(|e| undecided("RB", e))?;
    if !(re.is_finite() && re >= 0.0) {
        return Err(undecided("RB", format!("held RE = {re} Ohm is not finite and >= 0")));
    }
    if forward.vcb != 0.0 {
        return Err(undecided("RB", format!("the step takes the forward Gummel (VCB = 0), not VCB = {} V", forward.vcb)));
    }
    let n = forward.veb.len();
    if forward.ie.len() != n || forward.ib.len() != n {
        return Err(undecided("RB", format!("forward Gummel: {n} VEB values against {} IE and {} IB", forward.ie.len(), forward.ib.len())));
    }
    if let Some(i) = (0..n).find(|&i| !forward.veb[i].is_finite()) {
        return Err(undecided("RB", format!("forward Gummel: VEB of point {i} is not finite")));
    }
    let t = vt(forward.temp);

    // window
    let keep: Vec<usize> = (0..forward.veb.len()).filter(|&i| forward.veb[i] >= RBB_VEB_LO - 1e-9 && forward.veb[i] <= RBB_VEB_HI + 1e-9).collect();
    if keep.len() < MIN_POINTS {
        return Err(undecided("RB", format!("{} forward Gummel points at VEB {RBB_VEB_LO}..{RBB_VEB_HI} V, at least {MIN_POINTS} needed", keep.len())));
    }
    let fit_grid = bench::gummel_fit_grid();
    if let Some(&i) = keep.iter().find(|&&i| !bench::on_grid(forward.veb[i], &fit_grid)) {
        return Err(undecided("RB", format!("forward Gummel point at VEB = {:.3} V is not a fit point, and the fit never takes an unseen point", forward.veb[i])));
    }
    let mut data = Vec::new();
    for &i in &keep {
        let (v, e, b) = (forward.veb[i], forward.ie[i], forward.ib[i]);
        match rbb1(held, re, t, v, e, b) {
            Some(r) => data.push((v, b, r)),
            None => return Err(undecided("RB", format!("rBB1 at VEB = {v:.3} V (IB {b:e} A, IE {e:e} A) is not defined"))),
        }
    }

    let ib: Vec<f64> = data.iter().map(|d| d.1).collect();
    let range = format!(
        "VEB {:.3}..{:.3} V, IB {:.3e}..{:.3e} A",
        data[0].0,
        data[data.len() - 1].0,
        ib.iter().copied().fold(f64::INFINITY, f64::min),
        ib.iter().copied().fold(0.0, f64::max)
    );
    let result = |params: Vec<Fitted>, rms: f64, evaluations: usize, base: BaseFit| Step {
        step: 10,
        params,
        curve: format!("forward Gummel (VCB = 0), {} C, as rBB1 = f(IB)", forward.temp),
        range: range.clone(),
        points: data.len(),
        rms,
        residual: "rBB1 error times IB over VT",
        evaluations,
        base: Some(base),
    };
    let residual = |card: &Card| -> Option<Vec<f64>> { Some(data.iter().map(|(_, ib, r)| ib * (sgp::rbb(card, *ib, 1.0) - r) / t).collect()) };

    // IRB form, in RB/100 Ohm, RBM/RB and ln IRB
    let rb_start = data.iter().map(|d| d.2).fold(0.0, f64::max).clamp(OHM_SCALE, RB_BOUND.hi * OHM_SCALE / 2.0);
    let mid_ib = data[data.len() / 2].1;
    let irb_bound = Bound { lo: IRB_LO.ln(), hi: IRB_HI.ln() };
    let start = [rb_start / OHM_SCALE, RBM_SHARE_START, mid_ib.clamp(IRB_LO * 10.0, IRB_HI / 10.0).ln()];
    let irb_form = |x: &[f64]| residual(&held.card(re, 0.0, x[0] * OHM_SCALE, x[0] * OHM_SCALE * x[1], x[2].exp()));
    let ls = fit::least_squares(irb_form, &start, &[RB_BOUND, RBM_SHARE, irb_bound], RBB_EVALUATIONS).map_err(|e| undecided("RB", e))?;
    let Some(why) = irb_form_undecided(&ls) else {
        let (rb, share, irb) = (ls.x[0] * OHM_SCALE, ls.x[1], ls.x[2].exp());
        let params = vec![
            Fitted { name: "RB", value: rb, unit: "Ohm", on_bound: None },
            Fitted { name: "RBM", value: rb * share, unit: "Ohm", on_bound: None },
            Fitted { name: "IRB", value: irb, unit: "A", on_bound: None },
        ];
        let base = BaseFit { form: BaseForm::Irb, why: "RB, RBM and IRB all ended inside their search bounds".into(), irb_rms: ls.rms, nested_rms: None };
        return Ok(result(params, ls.rms, ls.evaluations, base));
    };

    // nested form, RB alone, started from the IB^2-weighted mean of rBB1
    let weights: f64 = data.iter().map(|d| d.1 * d.1).sum();
    let mean = data.iter().map(|d| d.1 * d.1 * d.2).sum::<f64>() / weights;
    let start = [mean.clamp(1.0, RB_BOUND.hi * OHM_SCALE / 2.0) / OHM_SCALE];
    let nested_form = |x: &[f64]| residual(&held.card(re, 0.0, x[0] * OHM_SCALE, x[0] * OHM_SCALE, 0.0));
    let nested = fit::least_squares(nested_form, &start, &[RB_BOUND], RBB_EVALUATIONS).map_err(|e| undecided("RB", format!("nested form, because {why}: {e}")))?;
    let rb = nested.x[0] * OHM_SCALE;
    let flag = bound_text(nested.on_bound[0], rb, RB_BOUND.lo * OHM_SCALE, RB_BOUND.hi * OHM_SCALE, "Ohm");
    let params = vec![
        Fitted { name: "RB", value: rb, unit: "Ohm", on_bound: flag.clone() },
        Fitted { name: "RBM", value: rb, unit: "Ohm", on_bound: flag.map(|b| format!("{b}, as RBM = RB")) },
    ];
    let base = BaseFit { form: BaseForm::Nested, why, irb_rms: ls.rms, nested_rms: Some(nested.rms) };
    Ok(result(params, nested.rms, ls.evaluations + nested.evaluations, base))
}

/// Why the IRB form's fit leaves step 10 undecided, or None where the data decide RB, RBM and
/// IRB. A parameter that ends on its search bound is not decided by the data. With RBM on RB the
/// base resistance is RB at every current, so IRB is not decided either.
pub fn irb_form_undecided(ls: &LeastSquares) -> Option<String> {
    if ls.x.len() != 3 || ls.on_bound.len() != 3 {
        return Some(format!("the IRB form's fit gave {} values and {} bound flags, 3 of each expected", ls.x.len(), ls.on_bound.len()));
    }
    let (rb, share, irb) = (ls.x[0] * OHM_SCALE, ls.x[1], ls.x[2].exp());
    let mut on = Vec::new();
    if let Some(b) = bound_text(ls.on_bound[0], rb, RB_BOUND.lo * OHM_SCALE, RB_BOUND.hi * OHM_SCALE, "Ohm") {
        on.push(format!("RB {b}"));
    }
    if ls.on_bound[1] {
        on.push(if share < 0.5 { "RBM on its bound RBM = 0".to_string() } else { "RBM on its bound RBM = RB, which leaves IRB without effect".to_string() });
    }
    if let Some(b) = bound_text(ls.on_bound[2], irb, IRB_LO, IRB_HI, "A") {
        on.push(format!("IRB {b}"));
    }
    (!on.is_empty()).then(|| format!("the IRB form left {}", on.join(" and ")))
}

// -----------------------------------------------------------------------------
// Parameters
// -----------------------------------------------------------------------------

pub fn params(s: &Step) -> Vec<Param> {
    let step_name = match s.step {
        8 => STEP8_NAME,
        9 => STEP9_NAME,
        _ => STEP10_NAME,
    };
    s.params
        .iter()
        .map(|p| {
            let flag = match &p.on_bound {
                Some(b) => format!("; NOT DECIDED BY THE DATA, {b}"),
                None => String::new(),
            };
            let form = match &s.base {
                Some(BaseFit { form: BaseForm::Irb, why, .. }) => format!("; IRB form (RB, RBM and IRB), because {why}"),
                Some(BaseFit { form: BaseForm::Nested, why, irb_rms, nested_rms }) => format!(
                    "; nested form, a constant rbb (RB alone, RBM = RB, no IRB), because {why}: rms nested form {}, IRB form {irb_rms:.4e}",
                    nested_rms.map_or("not fitted".to_string(), |r| format!("{r:.4e}"))
                ),
                None => String::new(),
            };
            Param {
                name: p.name,
                value: p.value,
                unit: p.unit,
                prov: Provenance {
                    step: s.step,
                    step_name,
                    curve: s.curve.clone(),
                    range: s.range.clone(),
                    points: s.points,
                    figure: format!("bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms {} {:.4e}, {} evaluations{form}{flag}", s.residual, s.rms, s.evaluations),
                },
            }
        })
        .collect()
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::{OpenCollectorPoint, OPEN_COLLECTOR_IB};

    const HELD: Held = Held { is: 5.0e-19, var: 1.35, bf: 32.0, ise: 2.4e-17, ne: 1.5, vaf: 240.0, ikf: 1.0e-4, nkf: 0.48, br: 1.0e-3 };

    const RE:  f64 = 150.0;
    const RC:  f64 = 400.0;
    const RB:  f64 = 500.0;
    const RBM: f64 = 60.0;
    const IRB: f64 = 2.0e-5;

    fn known() -> Card {
        HELD.card(RE, RC, RB, RBM, IRB)
    }

    fn close(got: f64, want: f64, relative: f64) -> bool {
        (got - want).abs() <= relative * want.abs()
    }

    fn undecided_by<T: std::fmt::Debug>(result: Result<T, Undecided>, reason: &str) {
        match result {
            Err(u) => assert!(u.why.contains(reason), "wanted {reason:?}, got {u:?}"),
            Ok(s) => panic!("wanted {reason:?}, got {s:?}"),
        }
    }

    // every held parameter at 0, then negative
    fn spoiled_helds() -> Vec<Held> {
        let mut out = Vec::new();
        for scale in [0.0, -1.0] {
            let mut each = [HELD; 9];
            each[0].is *= scale;
            each[1].var *= scale;
            each[2].bf *= scale;
            each[3].ise *= scale;
            each[4].ne *= scale;
            each[5].vaf *= scale;
            each[6].ikf *= scale;
            each[7].nkf *= scale;
            each[8].br *= scale;
            out.extend(each);
        }
        out
    }

    // -------------------------------------------------------------------------
    // Synthetic benches
    // -------------------------------------------------------------------------

    /// The card's open-collector VEC, less `offset_ohm` times IE. RC and RB are in the card too.
    fn open_collector(re: f64, offset_ohm: f64) -> OpenCollector {
        let card = HELD.card(re, RC, RB, RBM, IRB);
        let points = OPEN_COLLECTOR_IB
            .iter()
            .map(|&ib| {
                let p = sgp::open_collector(&card, vt(25.0), ib, None).unwrap();
                OpenCollectorPoint { ib, vec: p.veb - p.vcb - offset_ohm * p.ie, veb: p.veb }
            })
            .collect();
        OpenCollector { points }
    }

    /// the card's output curves at HIGH_IB, VEC 0..5 V in 50 mV steps
    fn output(card: &Card) -> Output {
        let vec: Vec<f64> = (0..=100).map(|k| k as f64 * 0.05).collect();
        let curves = HIGH_IB
            .iter()
            .map(|&ib| {
                let mut start = None;
                let mut c = OutputCurve { ib_forced: ib, vec: vec.clone(), veb: Vec::new(), ie: Vec::new(), ib: Vec::new(), ic: Vec::new() };
                for &v in &vec {
                    let p = sgp::at_ib_vec(card, vt(25.0), ib, v, start).unwrap();
                    start = Some([p.veb_i, p.vcb_i]);
                    c.veb.push(p.veb);
                    c.ie.push(p.ie);
                    c.ib.push(p.ib);
                    c.ic.push(p.ic);
                }
                c
            })
            .collect();
        Output { curves }
    }

    fn remove_point(c: &mut OutputCurve, vec: f64) {
        let i = c.vec.iter().position(|v| (v - vec).abs() < 1e-9).unwrap();
        for x in [&mut c.vec, &mut c.veb, &mut c.ie, &mut c.ib, &mut c.ic] {
            x.remove(i);
        }
    }

    /// the card's forward Gummel, VEB 0.2..1.2 V in 5 mV steps
    fn forward(card: &Card) -> GummelCurve {
        let veb = bench::gummel_fit_grid();
        let (mut ie, mut ib, mut ic) = (Vec::new(), Vec::new(), Vec::new());
        let mut start = None;
        for &v in &veb {
            let p = sgp::at_veb_vcb(card, vt(25.0), v, 0.0, start).unwrap();
            start = Some([p.veb_i, p.vcb_i]);
            ie.push(p.ie);
            ib.push(p.ib);
            ic.push(p.ic);
        }
        GummelCurve { temp: 25.0, vcb: 0.0, veb, ie, ib, ic }
    }

    /// A forward Gummel whose rBB1 is `r(IB)`, IB 3 to 300 uA and IE = 30 IB. The window keeps
    /// the points that land on VEB 0.85..1.2 V.
    /// A forward Gummel on the fit grid whose rBB1 is r(IB), with IE = 30 IB: at each VEB the IB
    /// that meets VEB = VEBi(IB) + RE IE + r(IB) IB, by bisection in ln IB.
    fn forward_from_rbb1(r: impl Fn(f64) -> f64) -> GummelCurve {
        let t = vt(25.0);
        let veb_at = |b: f64| internal_veb(&HELD, t, b).unwrap() + RE * 30.0 * b + b * r(b);
        let veb: Vec<f64> = bench::gummel_fit_grid().into_iter().filter(|v| *v >= 0.7 - 1e-9).collect();
        let ib: Vec<f64> = veb
            .iter()
            .map(|&v| {
                let (mut lo, mut hi) = (1e-15f64.ln(), 1e-2f64.ln());
                for _ in 0..200 {
                    let mid = 0.5 * (lo + hi);
                    if veb_at(mid.exp()) > v { hi = mid } else { lo = mid }
                }
                (0.5 * (lo + hi)).exp()
            })
            .collect();
        let ie: Vec<f64> = ib.iter().map(|b| 30.0 * b).collect();
        let ic = ie.iter().zip(&ib).map(|(e, b)| e - b).collect();
        GummelCurve { temp: 25.0, vcb: 0.0, veb, ie, ib, ic }
    }

    // -------------------------------------------------------------------------
    // Step 8
    // -------------------------------------------------------------------------

    #[test]
    fn step8_recovers_re_from_the_cards_open_collector_vec() {
        // RC, RB, RBM and IRB of the data card drop out of VEC at IC = 0
        for re in [RE, 4000.0, 1.0] {
            let s = step8(&open_collector(re, 0.0), &HELD).unwrap();
            assert!(close(s.value("RE"), re, 1e-6), "RE {re}: {s:?}");
            assert_eq!(s.params[0].on_bound, None, "RE {re}: {s:?}");
            assert_eq!(s.points, 2);
        }
    }

    #[test]
    fn step8_re_past_the_upper_bound_ends_flagged_on_it() {
        // 20 kOhm, then just past the 10 kOhm bound
        for re in [20e3, 10.5e3] {
            let s = step8(&open_collector(re, 0.0), &HELD).unwrap();
            assert_eq!(s.params[0].on_bound.as_deref(), Some("on its bound 1e4 Ohm"), "RE {re}: {s:?}");
            assert!((s.value("RE") - 1e4).abs() <= 1e-2, "RE {re}: {s:?}");
        }
    }

    #[test]
    fn step8_negative_re_offset_ends_flagged_on_0() {
        // VEC of a card with RE = 0, lowered by 50 Ohm and by 1 Ohm times IE
        for offset in [50.0, 1.0] {
            let s = step8(&open_collector(0.0, offset), &HELD).unwrap();
            assert_eq!(s.params[0].on_bound.as_deref(), Some("on its bound 0e0 Ohm"), "offset {offset}: {s:?}");
            assert!(s.value("RE") <= 1e-2, "offset {offset}: {s:?}");
        }
    }

    #[test]
    fn step8_garbled_input_is_undecided() {
        let good = open_collector(RE, 0.0);
        assert!(step8(&good, &HELD).is_ok());

        // one point
        let one = OpenCollector { points: good.points[..1].to_vec() };
        undecided_by(step8(&one, &HELD), "1 open-collector points, at least 2 needed");
        undecided_by(step8(&OpenCollector { points: Vec::new() }, &HELD), "0 open-collector points");

        // NaN, infinite or no current
        for (k, field, value) in [(0, "vec", f64::NAN), (1, "vec", f64::INFINITY), (1, "ib", f64::NAN), (0, "ib", 0.0), (0, "ib", -1e-4)] {
            let mut bad = good.clone();
            match field {
                "vec" => bad.points[k].vec = value,
                _ => bad.points[k].ib = value,
            }
            undecided_by(step8(&bad, &HELD), "is not a positive current and a finite voltage");
        }

        for held in spoiled_helds() {
            undecided_by(step8(&good, &held), "is not finite and positive");
        }
    }

    // -------------------------------------------------------------------------
    // Step 9
    // -------------------------------------------------------------------------

    /// IC rising through IB and through 90% of IC(1 V), a point on each side of either edge
    fn tangent_curve(ib: f64) -> OutputCurve {
        let vec = vec![0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.5, 1.0, 1.5];
        let at_1v = 30.0 * ib;
        let top = TANGENT_TOP * at_1v;
        let ic = vec![0.5 * ib, ib * (1.0 - 1e-9), ib, 5.0 * ib, 20.0 * ib, top, top * (1.0 + 1e-9), 29.0 * ib, at_1v, 30.1 * ib];
        let n = vec.len();
        OutputCurve { ib_forced: ib, vec, veb: vec![0.8; n], ie: ic.iter().map(|c| c + ib).collect(), ib: vec![ib; n], ic }
    }

    #[test]
    fn rc_points_take_exactly_ib_to_90_percent_of_ic_at_1_v() {
        let output = Output { curves: HIGH_IB.iter().map(|&ib| tangent_curve(ib)).collect() };
        let got = rc_points(&output).unwrap();

        // points 2 to 5 of each curve, IC = IB to IC = 0.9 IC(1 V) both included
        let mut want = Vec::new();
        for c in &output.curves {
            for i in 2..=5 {
                want.push(OutputPoint { ib: c.ib_forced, vec: c.vec[i], ic: c.ic[i] });
            }
        }
        assert_eq!(got, want);
    }

    #[test]
    fn step9_recovers_rc_from_the_cards_output_curves() {
        let s = step9(&output(&known()), &HELD, RE).unwrap();
        assert!(close(s.value("RC"), RC, 1e-6), "{s:?}");
        assert_eq!(s.params[0].on_bound, None, "{s:?}");
        assert_eq!(s.points, 4, "{s:?}");
    }

    #[test]
    fn step9_garbled_input_is_undecided() {
        let good = output(&known());

        // The card's tangent holds VEC 0.25 and 0.30 V on both curves. Three points still fit,
        // two are too few.
        let mut three = good.clone();
        remove_point(&mut three.curves[1], 0.3);
        assert_eq!(step9(&three, &HELD, RE).unwrap().points, 3);
        let mut two = three.clone();
        remove_point(&mut two.curves[0], 0.3);
        undecided_by(step9(&two, &HELD, RE), "2 output points on the tangent at IB = 1 and 10 uA, at least 3 needed");

        // NaN and missing data
        for (k, i) in [(0, 0), (1, 60)] {
            let mut bad = good.clone();
            bad.curves[k].ic[i] = f64::NAN;
            undecided_by(step9(&bad, &HELD, RE), &format!("point {i} is not finite"));
        }
        let mut short = good.clone();
        short.curves[1].ic.pop();
        undecided_by(step9(&short, &HELD, RE), "101 VEC values against 100 IC");
        let mut no_1v = good.clone();
        remove_point(&mut no_1v.curves[0], 1.0);
        undecided_by(step9(&no_1v, &HELD, RE), "has no point at VEC = 1 V");
        let one_curve = Output { curves: good.curves[..1].to_vec() };
        undecided_by(step9(&one_curve, &HELD, RE), "no curve at IB = 1e-5 A");

        // held values
        for held in spoiled_helds() {
            undecided_by(step9(&good, &held, RE), "is not finite and positive");
        }
        for re in [-1e-9, f64::NAN] {
            undecided_by(step9(&good, &HELD, re), "is not finite and >= 0");
        }
    }

    // -------------------------------------------------------------------------
    // Step 10
    // -------------------------------------------------------------------------

    #[test]
    fn internal_veb_and_rbb1_by_hand() {
        // VEBi = 0.9 V at 25 C, VT = 25.692570 mV
        //   IS/BF (e^(0.9/VT) - 1)       = 1.5625e-20 * 1.633632e15 = 2.552549e-5 A
        //   ISE (e^(0.9/(1.5 VT)) - 1)   = 2.4e-17 * 1.387084e10    = 3.329002e-7 A
        //   IB                                                       = 2.5858395e-5 A
        let t = vt(25.0);
        let ib = 2.5858395e-5;
        let v = internal_veb(&HELD, t, ib).unwrap();
        assert!((v - 0.9).abs() < 1e-9, "{v}");

        // rBB = 300 Ohm and IE = 0.8 mA through RE = 150 Ohm
        //   VEB   = 0.9 + 150 * 8e-4 + 300 * 2.5858395e-5 = 1.0277575185 V
        //   rBB1  = (1.0277575185 - 0.9)/2.5858395e-5 - 150 * 8e-4/2.5858395e-5
        //         = 0.0077575185/2.5858395e-5            = 300.0 Ohm
        let r = rbb1(&HELD, RE, t, 1.0277575185, 8e-4, ib).unwrap();
        assert!((r - 300.0).abs() < 1e-3, "{r}");

        // The held equation gives 1.0019e14 A at 2 V, the top of the bisection.
        assert_eq!(internal_veb(&HELD, t, 0.0), None);
        assert_eq!(internal_veb(&HELD, t, 1.01e14), None);
        assert!(internal_veb(&HELD, t, 0.99e14).is_some_and(|v| v > 1.99 && v < 2.0));
    }

    #[test]
    fn step10_recovers_rb_rbm_and_irb_from_the_cards_forward_gummel() {
        let s = step10(&forward(&known()), &HELD, RE).unwrap();
        for (name, want) in [("RB", RB), ("RBM", RBM), ("IRB", IRB)] {
            assert!(close(s.value(name), want, 1e-6), "{name}: {s:?}");
        }
        assert!(s.params.iter().all(|p| p.on_bound.is_none()), "{s:?}");
        assert_eq!(s.points, 36, "{s:?}");

        // IRB = 20 uA lies inside the window's base currents, so the card keeps the IRB form
        let base = s.base.as_ref().unwrap();
        assert_eq!((base.form, base.nested_rms), (BaseForm::Irb, None), "{s:?}");
        assert_eq!(s.base_resistance(), [s.value("RB"), s.value("RBM"), s.value("IRB")]);
        let figure = &params(&s)[2].prov.figure;
        assert!(figure.contains("; IRB form (RB, RBM and IRB), because RB, RBM and IRB all ended inside their search bounds"), "{figure}");
    }

    #[test]
    fn step10_takes_the_nested_form_for_a_constant_rbb() {
        // RBM = RB and no IRB: rbb is RB at every current, and the IRB form can't place IRB
        let card = HELD.card(RE, RC, RB, RB, 0.0);
        let s = step10(&forward(&card), &HELD, RE).unwrap();
        let base = s.base.as_ref().unwrap();
        assert_eq!(base.form, BaseForm::Nested, "{s:?}");
        assert!(base.why.starts_with("the IRB form left ") && base.why.contains("on its bound"), "{}", base.why);
        assert!(close(s.value("RB"), RB, 1e-2), "{s:?}");
        assert_eq!(s.value("RBM"), s.value("RB"));
        assert!(s.value("IRB").is_nan(), "the nested form carries no IRB: {s:?}");
        assert_eq!(s.params.iter().map(|p| p.name).collect::<Vec<_>>(), ["RB", "RBM"]);
        assert!(s.params.iter().all(|p| p.on_bound.is_none()), "{s:?}");
        assert_eq!(s.base_resistance(), [s.value("RB"), s.value("RB"), 0.0]);
        assert_eq!(Some(s.rms), base.nested_rms);

        // both residuals in the provenance
        let figure = &params(&s)[0].prov.figure;
        let want = format!("; nested form, a constant rbb (RB alone, RBM = RB, no IRB), because {}: rms nested form {:.4e}, IRB form {:.4e}", base.why, s.rms, base.irb_rms);
        assert!(figure.contains(&want), "{figure}");
    }

    #[test]
    fn step10_nested_rb_on_its_bound_is_flagged() {
        // rBB1 = -50 Ohm sends RB to 0 in both forms
        let s = step10(&forward_from_rbb1(|_| -50.0), &HELD, RE).unwrap();
        assert!(s.nested(), "{s:?}");
        assert!(s.value("RB") <= 1e-2, "{s:?}");
        let flags: Vec<Option<&str>> = s.params.iter().map(|p| p.on_bound.as_deref()).collect();
        assert_eq!(flags, [Some("on its bound 0e0 Ohm"), Some("on its bound 0e0 Ohm, as RBM = RB")], "{s:?}");
        assert!(params(&s)[0].prov.figure.ends_with("; NOT DECIDED BY THE DATA, on its bound 0e0 Ohm"), "{}", params(&s)[0].prov.figure);
    }

    // -------------------------------------------------------------------------
    // The rule of the nested form
    // -------------------------------------------------------------------------

    /// an IRB form's result in the fit's units: RB/100 Ohm, RBM/RB and ln IRB
    fn irb_fit(x: [f64; 3], on_bound: [bool; 3]) -> LeastSquares {
        LeastSquares { x: x.to_vec(), on_bound: on_bound.to_vec(), rms: 1e-3, evaluations: 50 }
    }

    #[test]
    fn irb_on_its_bound_takes_the_nested_form_and_just_inside_it_does_not() {
        // fit.rs counts a value within 1e-6 of the span from an end as on it, 2.07e-5 in ln IRB
        let (lo, hi) = (IRB_LO.ln(), IRB_HI.ln());
        let tolerance = 1e-6 * (hi - lo);
        for (at, flagged, want) in [
            (lo, true, Some("the IRB form left IRB on its bound 1e-9 A")),
            (lo + 2.0 * tolerance, false, None),
            (hi, true, Some("the IRB form left IRB on its bound 1e0 A")),
            (hi - 2.0 * tolerance, false, None),
        ] {
            let got = irb_form_undecided(&irb_fit([5.0, 0.12, at], [false, false, flagged]));
            assert_eq!(got.as_deref(), want, "ln IRB {at}");
        }
    }

    #[test]
    fn rb_or_rbm_on_a_bound_takes_the_nested_form() {
        let irb = IRB.ln();
        for (x, on, want) in [
            ([0.0, 0.12, irb], [true, false, false], "the IRB form left RB on its bound 0e0 Ohm"),
            ([1000.0, 0.12, irb], [true, false, false], "the IRB form left RB on its bound 1e5 Ohm"),
            ([5.0, 0.0, irb], [false, true, false], "the IRB form left RBM on its bound RBM = 0"),
            ([5.0, 1.0, irb], [false, true, false], "the IRB form left RBM on its bound RBM = RB, which leaves IRB without effect"),
            ([5.0, 1.0, IRB_LO.ln()], [false, true, true], "the IRB form left RBM on its bound RBM = RB, which leaves IRB without effect and IRB on its bound 1e-9 A"),
        ] {
            assert_eq!(irb_form_undecided(&irb_fit(x, on)).as_deref(), Some(want), "{x:?}");
        }
        assert_eq!(irb_form_undecided(&irb_fit([5.0, 0.12, irb], [false; 3])), None);
    }

    #[test]
    fn a_garbled_irb_form_result_takes_the_nested_form() {
        let short = LeastSquares { x: vec![5.0, 0.12], on_bound: vec![false, false], rms: 1e-3, evaluations: 50 };
        assert_eq!(irb_form_undecided(&short).as_deref(), Some("the IRB form's fit gave 2 values and 2 bound flags, 3 of each expected"));
        let flags = LeastSquares { on_bound: vec![false; 2], ..irb_fit([5.0, 0.12, IRB.ln()], [false; 3]) };
        assert!(irb_form_undecided(&flags).is_some());
    }

    #[test]
    fn step10_garbled_input_is_undecided() {
        let good = forward(&known());
        let in_window = |c: &GummelCurve, k: usize| c.veb.iter().position(|&v| v >= RBB_VEB_LO - 1e-9).unwrap() + k;

        // Three points in the window still fit, two are too few.
        let keep = |n: usize| {
            let first = in_window(&good, 0);
            let pick = |x: &[f64]| x[first - 5..first + n].to_vec();
            GummelCurve { temp: 25.0, vcb: 0.0, veb: pick(&good.veb), ie: pick(&good.ie), ib: pick(&good.ib), ic: pick(&good.ic) }
        };
        assert_eq!(step10(&keep(3), &HELD, RE).unwrap().points, 3);
        undecided_by(step10(&keep(2), &HELD, RE), "2 forward Gummel points at VEB 0.85..1.2 V, at least 3 needed");

        // NaN or no current in the window
        for (field, k, value) in [("ie", 0, f64::NAN), ("ib", 10, f64::NAN), ("ib", 35, 0.0), ("ib", 30, -1e-6)] {
            let mut bad = good.clone();
            let i = in_window(&bad, k);
            match field {
                "ie" => bad.ie[i] = value,
                _ => bad.ib[i] = value,
            }
            undecided_by(step10(&bad, &HELD, RE), "is not defined");
        }

        // the saturation curve, and a VCB just off 0
        for vcb in [0.5, 1e-12] {
            let other = GummelCurve { vcb, ..good.clone() };
            undecided_by(step10(&other, &HELD, RE), "the step takes the forward Gummel (VCB = 0)");
        }

        // held values
        for held in spoiled_helds() {
            undecided_by(step10(&good, &held, RE), "is not finite and positive");
        }
        for re in [-1e-9, f64::INFINITY] {
            undecided_by(step10(&good, &HELD, re), "is not finite and >= 0");
        }
    }

    #[test]
    fn step10_that_runs_out_of_evaluations_is_undecided() {
        // A constant 1 mV across rbb, rBB1 = 1 mV/IB, which the IRB form can't follow
        let c = forward_from_rbb1(|ib| 1e-3 / ib);
        undecided_by(step10(&c, &HELD, RE), &format!("not converged within {RBB_EVALUATIONS} evaluations"));
    }

    // -------------------------------------------------------------------------
    // Garbled Gummel and an IRB left without effect
    // -------------------------------------------------------------------------

    #[test]
    fn step10_refuses_an_unseen_point() {
        let card = known();
        let mut c = forward(&card);
        let i = c.veb.iter().position(|v| (v - 1.0).abs() < 1e-9).unwrap();
        let p = sgp::at_veb_vcb(&card, vt(25.0), 1.005, 0.0, None).unwrap();
        (c.veb[i], c.ie[i], c.ib[i], c.ic[i]) = (1.005, p.ie, p.ib, p.ic);
        undecided_by(step10(&c, &HELD, RE), "VEB = 1.005 V is not a fit point");
    }

    #[test]
    fn step10_nan_veb_is_undecided() {
        let mut bad = forward(&known());
        let i = bad.veb.iter().position(|&v| (v - 1.0).abs() < 1e-9).unwrap();
        bad.veb[i] = f64::NAN;
        assert!(step10(&bad, &HELD, RE).is_err(), "a NaN VEB inside the window gave a result");
    }

    #[test]
    fn step10_ie_shorter_than_veb_is_undecided() {
        let mut bad = forward(&known());
        bad.ie.pop();
        assert!(step10(&bad, &HELD, RE).is_err());
    }

    #[test]
    fn step10_rbm_on_rb_takes_the_nested_form() {
        // A rising rBB1 sends RBM onto RB, and rbb is then RB at every current whatever IRB is.
        let s = step10(&forward_from_rbb1(|ib| 300.0 + 1e5 * ib), &HELD, RE).unwrap();
        let base = s.base.as_ref().unwrap();
        assert_eq!(base.form, BaseForm::Nested, "{s:?}");
        assert!(base.why.contains("RBM on its bound RBM = RB, which leaves IRB without effect"), "{}", base.why);
        assert!(base.nested_rms.is_some_and(f64::is_finite) && base.irb_rms.is_finite(), "{s:?}");
        assert_eq!(s.params.iter().map(|p| (p.name, p.on_bound.is_none())).collect::<Vec<_>>(), [("RB", true), ("RBM", true)]);
    }
}
