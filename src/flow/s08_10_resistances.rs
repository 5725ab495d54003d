// =============================================================================
// s08_10_resistances.rs    Flow steps 8 to 10, RE, RC, RB, RBM and IRB
// =============================================================================

use crate::bench::{GummelCurve, OpenCollector, Output, OutputCurve};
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
    /// "0 Ohm", when the fit ended on a bound
    pub on_bound: Option<String>,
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
}

impl Step {
    pub fn value(&self, name: &str) -> f64 {
        self.params.iter().find(|p| p.name == name).map_or(f64::NAN, |p| p.value)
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
        format!("{b:e} {unit}")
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
/// the fit.
pub fn step10(forward: &GummelCurve, held: &Held, re: f64) -> Result<Step, Undecided> {
    held.check().map_err(|e| undecided("RB", e))?;
    if !(re.is_finite() && re >= 0.0) {
        return Err(undecided("RB", format!("held RE = {re} Ohm is not finite and >= 0")));
    }
    if forward.vcb != 0.0 {
        return Err(undecided("RB", format!("the step takes the forward Gummel (VCB = 0), not VCB = {} V", forward.vcb)));
    }
    let t = vt(forward.temp);

    // window
    let keep: Vec<usize> = (0..forward.veb.len()).filter(|&i| forward.veb[i] >= RBB_VEB_LO - 1e-9 && forward.veb[i] <= RBB_VEB_HI + 1e-9).collect();
    if keep.len() < MIN_POINTS {
        return Err(undecided("RB", format!("{} forward Gummel points at VEB {RBB_VEB_LO}..{RBB_VEB_HI} V, at least {MIN_POINTS} needed", keep.len())));
    }
    let mut data = Vec::new();
    for &i in &keep {
        let (v, e, b) = (forward.veb[i], forward.ie[i], forward.ib[i]);
        match rbb1(held, re, t, v, e, b) {
            Some(r) => data.push((v, b, r)),
            None => return Err(undecided("RB", format!("rBB1 at VEB = {v:.3} V (IB {b:e} A, IE {e:e} A) is not defined"))),
        }
    }

    // fit in RB/100 Ohm, RBM/RB and ln IRB
    let residuals = |x: &[f64]| {
        let card = held.card(re, 0.0, x[0] * OHM_SCALE, x[0] * OHM_SCALE * x[1], x[2].exp());
        Some(data.iter().map(|(_, ib, r)| ib * (sgp::rbb(&card, *ib, 1.0) - r) / t).collect())
    };
    let rb_start = data.iter().map(|d| d.2).fold(0.0, f64::max).clamp(OHM_SCALE, RB_BOUND.hi * OHM_SCALE / 2.0);
    let mid_ib = data[data.len() / 2].1;
    let irb_bound = Bound { lo: IRB_LO.ln(), hi: IRB_HI.ln() };
    let start = [rb_start / OHM_SCALE, RBM_SHARE_START, mid_ib.clamp(IRB_LO * 10.0, IRB_HI / 10.0).ln()];
    let ls = fit::least_squares(residuals, &start, &[RB_BOUND, RBM_SHARE, irb_bound], RBB_EVALUATIONS).map_err(|e| undecided("RB", e))?;

    let (rb, share, irb) = (ls.x[0] * OHM_SCALE, ls.x[1], ls.x[2].exp());
    let rbm = rb * share;
    let ib: Vec<f64> = data.iter().map(|d| d.1).collect();
    Ok(Step {
        step: 10,
        params: vec![
            Fitted { name: "RB", value: rb, unit: "Ohm", on_bound: bound_text(ls.on_bound[0], rb, RB_BOUND.lo * OHM_SCALE, RB_BOUND.hi * OHM_SCALE, "Ohm") },
            Fitted { name: "RBM", value: rbm, unit: "Ohm", on_bound: ls.on_bound[1].then(|| if share < 0.5 { "RBM = 0".to_string() } else { "RBM = RB".to_string() }) },
            Fitted { name: "IRB", value: irb, unit: "A", on_bound: bound_text(ls.on_bound[2], irb, IRB_LO, IRB_HI, "A") },
        ],
        curve: format!("forward Gummel (VCB = 0), {} C, as rBB1 = f(IB)", forward.temp),
        range: format!(
            "VEB {:.3}..{:.3} V, IB {:.3e}..{:.3e} A",
            data[0].0,
            data[data.len() - 1].0,
            ib.iter().copied().fold(f64::INFINITY, f64::min),
            ib.iter().copied().fold(0.0, f64::max)
        ),
        points: data.len(),
        rms: ls.rms,
        residual: "rBB1 error times IB over VT",
        evaluations: ls.evaluations,
    })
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
                Some(b) => format!("; ON ITS BOUND ({b}), so the data did not decide it"),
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
                    figure: format!("bounded least squares (Levenberg-Marquardt), every earlier parameter held: rms {} {:.4e}, {} evaluations{flag}", s.residual, s.rms, s.evaluations),
                },
            }
        })
        .collect()
}
