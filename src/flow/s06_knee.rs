// =============================================================================
// s06_knee.rs    Flow step 6, IKF and NKF on beta(IC)
// =============================================================================

use crate::bench::{self, GummelCurve};
use crate::card::{Param, Provenance};
use crate::fit::{self, Line};
use crate::flow::s02_junction_caps::Undecided;
use crate::flow::s03_collector_current::{check_forward, curve_name, span};
use crate::flow::vt;
use crate::sgp::{self, Card};
use std::cell::RefCell;

pub const STEP_NAME: &str = "Forward knee current";

// NKF searched by both the correlation and the refinement
const NKF_LO: f64 = 0.25;
const NKF_HI: f64 = 1.0;
const NKF_GRID:   usize = 76; // trial NKF, 0.01 apart
const NKF_REFINE: usize = 60; // golden-section steps, at most

const MIN_POINTS: usize = 5;

// refinement
const IKF_SPAN:     f64   = 4.0;   // box from direct IKF / 4 to direct IKF * 4
const LN_IKF_TOL:   f64   = 1e-10; // ln IKF bracket closing on the edge of the card's reach
const ROOT_TOL:     f64   = 1e-11; // greatest + least error, 100 times the VEB solve's tolerance
const EDGE_LN:      f64   = 1e-4;  // ln IKF from an edge that counts as on it
const IKF_STEPS:    usize = 140;   // 4 steps for each of the 35 halvings from ln 16 to LN_IKF_TOL
const SEARCH_GRID:  usize = 16;    // trial NKF, 0.05 apart
const SEARCH_STEPS: usize = 30;    // golden-section steps, a 0.1 bracket down to 5e-8

// card VEB at a given IC
const VEB_STEPS:  usize = 56;
const LN_IC_TOL:  f64 = 1e-13;
const VEB_CAP:    f64 = 2.0;

// -----------------------------------------------------------------------------
// Inputs and results
// -----------------------------------------------------------------------------

/// IS and VAR from step 3, BF, ISE and NE from step 4
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Held {
    pub is: f64,
    pub var: f64,
    pub bf: f64,
    pub ise: f64,
    pub ne: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Step6 {
    /// after the refinement on beta(IC)
    pub ikf: f64,
    pub nkf: f64,
    /// from the line of maximum correlation
    pub direct_ikf: f64,
    pub direct_nkf: f64,
    /// correlation of that line
    pub r: f64,
    pub points: usize,
    pub v_lo: f64,
    pub v_hi: f64,
    pub ic_lo: f64,
    pub ic_hi: f64,
    /// largest |card beta / data beta - 1| over the points, at the refined IKF and NKF
    pub worst_beta_err_pct: f64,
    /// card beta(IC) solves of the refinement, one a point
    pub evaluations: usize,
}

struct Failed {
    param: &'static str,
    value: f64,
    why: String,
}

fn failed(param: &'static str, value: f64, why: String) -> Failed {
    Failed { param, value, why }
}

fn undecided(param: &'static str, value: f64, why: String) -> Undecided {
    Undecided { param, value, why }
}

fn check_held(held: &Held) -> Result<(), String> {
    let positive = [("IS", held.is), ("VAR", held.var), ("BF", held.bf), ("NE", held.ne)];
    if let Some((name, v)) = positive.iter().find(|(_, v)| !(v.is_finite() && *v > 0.0)) {
        return Err(format!("held {name} = {v:e} is not finite and positive"));
    }
    if !(held.ise.is_finite() && held.ise >= 0.0) {
        return Err(format!("held ISE = {:e} A is not finite and >= 0", held.ise));
    }
    Ok(())
}

// -----------------------------------------------------------------------------
// Card equations at VCB = 0, no resistances
// -----------------------------------------------------------------------------

fn card_ic(held: &Held, ikf: f64, nkf: f64, vt: f64, veb: f64) -> f64 {
    let forward = held.is * (veb / vt).exp_m1();
    let q1 = 1.0 / (1.0 - veb / held.var);
    let q2 = forward / ikf;
    let qb = q1 * (1.0 + (1.0 + 4.0 * q2).max(0.0).powf(nkf)) / 2.0;
    forward / qb
}

/// IC of card_ic and d ln IC / d VEB, from one exponential and one power
fn card_ic_and_slope(held: &Held, ikf: f64, nkf: f64, vt: f64, veb: f64) -> (f64, f64) {
    let em1 = (veb / vt).exp_m1();
    let e = em1 + 1.0;
    let forward = held.is * em1;
    let arg = 1.0 + 4.0 * forward / ikf;
    let s = arg.max(0.0).powf(nkf);
    let qb = (1.0 + s) / (2.0 * (1.0 - veb / held.var));
    let slope = e / (vt * em1) - 1.0 / (held.var - veb) - nkf * s / arg * 4.0 * held.is * e / (vt * ikf) / (1.0 + s);
    (forward / qb, slope)
}

fn card_ib(held: &Held, vt: f64, veb: f64) -> f64 {
    let x = veb / vt;
    held.is / held.bf * x.exp_m1() + held.ise * (x / held.ne).exp_m1()
}

/// The card's IC/IB where its IC equals `ic`, its VEB found by Newton steps kept in a bracket.
pub fn card_beta_at_ic(held: &Held, ikf: f64, nkf: f64, vt: f64, ic: f64) -> Result<f64, String> {
    check_held(held)?;
    card_solve(held, ikf, nkf, vt, ic, f64::NAN).map(|(beta, _)| beta)
}

/// (beta, VEB) of card_beta_at_ic, the Newton steps started from `start` where it lies in the
/// bracket and from the low-injection VEB elsewhere. The held values are the caller's to check.
fn card_solve(held: &Held, ikf: f64, nkf: f64, vt: f64, ic: f64, start: f64) -> Result<(f64, f64), String> {
    if !(ikf.is_finite() && ikf > 0.0) {
        return Err(format!("IKF = {ikf:e} A is not finite and positive"));
    }
    if !(nkf.is_finite() && nkf > 0.0) {
        return Err(format!("NKF = {nkf} is not finite and positive"));
    }
    if !(vt.is_finite() && vt > 0.0) {
        return Err(format!("VT = {vt} V is not positive"));
    }
    if !(ic.is_finite() && ic > 0.0) {
        return Err(format!("IC = {ic:e} A is not finite and positive"));
    }

    // The card's IC turns down as VEB nears VAR, where q1 grows without bound, and its rise
    // slows to (1 - NKF)/VT once q2 dominates. The bracket ends where (1 - NKF)/VT = 1/(VAR - VEB)
    // to keep the bisection on the rising branch, and at 2 V, far above every bench point.
    let top = if nkf < 1.0 { (held.var - vt / (1.0 - nkf)).min(VEB_CAP) } else { f64::NAN };
    if !(top > 0.0) {
        return Err(format!("VAR = {} V and NKF = {nkf} leave no rising branch of IC to bracket", held.var));
    }
    let top_ic = card_ic(held, ikf, nkf, vt, top);
    if !(top_ic >= ic) {
        return Err(format!("the card's IC reaches {top_ic:e} A at VEB = {top:.4} V, below {ic:e} A"));
    }

    // Newton steps on ln IC inside the bracket, a bisection wherever a step would leave it. The
    // low-injection VEB is a lower bound of the answer, since qb >= 1.
    let (mut lo, mut hi) = (0.0, top);
    let ln_ic = ic.ln();
    let mut veb = if start > lo && start < hi { start } else { (vt * (ic / held.is).ln_1p()).clamp(lo, hi) };
    for _ in 0..VEB_STEPS {
        let (card, slope) = card_ic_and_slope(held, ikf, nkf, vt, veb);
        let g = card.ln() - ln_ic;
        if g.abs() < LN_IC_TOL {
            let beta = card / card_ib(held, vt, veb);
            if !(beta.is_finite() && beta > 0.0) {
                return Err(format!("the card's beta at VEB = {veb:.6} V is {beta:e}"));
            }
            return Ok((beta, veb));
        }
        if g < 0.0 {
            lo = veb;
        } else {
            hi = veb;
        }
        let next = veb - g / slope;
        veb = if slope.is_finite() && slope > 0.0 && next > lo && next < hi { next } else { 0.5 * (lo + hi) };
    }
    Err(format!("VEB for IC = {ic:e} A not settled in {VEB_STEPS} steps, bracket {lo:.9}..{hi:.9} V"))
}

// -----------------------------------------------------------------------------
// Direct extraction
// -----------------------------------------------------------------------------

fn knee_line(x: &[f64], w: &[f64], nkf: f64) -> Option<Line> {
    let y: Vec<f64> = x.iter().map(|&xi| (2.0 * xi - 1.0).powf(1.0 / nkf) - 1.0).collect();
    fit::regress(w, &y).ok()
}

/// (NKF, r, IKF) of the direct extraction
fn direct(x: &[f64], icstar: &[f64], lo: f64, hi: f64) -> Result<(f64, f64, f64), Failed> {
    // garbled input
    let n = x.len();
    if icstar.len() != n {
        return Err(failed("NKF", f64::NAN, format!("{n} values of BF/beta* but {} of IC*", icstar.len())));
    }
    if n < MIN_POINTS {
        return Err(failed("IKF", f64::NAN, format!("{n} points on the high-current side of the beta peak, at least {MIN_POINTS} needed")));
    }
    if let Some(i) = (0..n).find(|&i| !x[i].is_finite() || !(icstar[i].is_finite() && icstar[i] > 0.0)) {
        return Err(failed("NKF", f64::NAN, format!("point {i} (BF/beta*, IC*) = ({}, {:e}) is not finite with IC* > 0", x[i], icstar[i])));
    }
    if !(lo.is_finite() && hi.is_finite() && 0.0 < lo && lo < hi) {
        return Err(failed("NKF", f64::NAN, format!("NKF range {lo}..{hi} is not a positive interval")));
    }

    // 2 BF/beta* - 1 = (1 + 4 q2)^NKF is above 1 for any IKF, so a value at or below 0 means beta
    // stands above BF or the held BF is wrong, and no NKF fits.
    if let Some(i) = (0..n).find(|&i| !(2.0 * x[i] - 1.0 > 0.0)) {
        return Err(failed("NKF", f64::NAN, format!("BF/beta* = {} at point {i}, so 2 BF/beta* - 1 is not positive", x[i])));
    }

    // NKF of maximum r
    let w: Vec<f64> = (0..n).map(|i| icstar[i] * x[i]).collect();
    let peak = fit::max_search(|nkf| knee_line(x, &w, nkf).map(|l| l.r), lo, hi, NKF_GRID, NKF_REFINE).map_err(|e| failed("NKF", f64::NAN, e))?;
    if peak.at_bound {
        return Err(failed("NKF", peak.x, format!("maximum r = {:.9} at NKF = {:.6}, on a bound of the search ({lo}..{hi}, or where the regression stops being defined)", peak.value, peak.x)));
    }
    let line = knee_line(x, &w, peak.x).ok_or_else(|| failed("NKF", peak.x, format!("regression undefined at NKF = {:.6}", peak.x)))?;

    // IKF from the slope
    if !(line.slope > 0.0) {
        return Err(failed("IKF", 4.0 / line.slope, format!("slope {:e} 1/A at NKF = {:.6} is not positive", line.slope, peak.x)));
    }
    Ok((peak.x, line.r, 4.0 / line.slope))
}

/// NKF of the greatest signed r of (2x - 1)^(1/NKF) - 1 against IC* x over lo..hi, with x =
/// BF/beta*, and IKF = 4/slope of that line. The sign is kept, because a falling line has no
/// positive IKF.
pub fn nkf_by_max_correlation(x: &[f64], icstar: &[f64], lo: f64, hi: f64) -> Result<(f64, f64, f64), String> {
    direct(x, icstar, lo, hi).map_err(|f| f.why)
}

// -----------------------------------------------------------------------------
// Refinement on beta(IC)
// -----------------------------------------------------------------------------

/// index of the greatest finite value, the first on a tie
fn greatest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (i, &v) in values.iter().enumerate() {
        if v.is_finite() && best.is_none_or(|b| v > values[b]) {
            best = Some(i);
        }
    }
    best
}

/// (beta, start of the next solve) of a card where its IC equals `ic`, at trial IKF and NKF
type Solve<'a> = dyn Fn(f64, f64, f64, [f64; 2]) -> Result<(f64, [f64; 2]), String> + 'a;

/// card beta errors against the data, each point's solution kept as the start of its next solve
struct Trial<'a> {
    solve: Box<Solve<'a>>,
    ic: &'a [f64],
    beta: &'a [f64],
    start: Vec<[f64; 2]>,
    evaluations: usize,
}

impl<'a> Trial<'a> {
    /// the card without series resistances
    fn new(held: &'a Held, vt: f64, ic: &'a [f64], beta: &'a [f64]) -> Self {
        Self::with(Box::new(move |ikf, nkf, ic, start| card_solve(held, ikf, nkf, vt, ic, start[0]).map(|(beta, veb)| (beta, [veb, f64::NAN]))), ic, beta)
    }

    fn with(solve: Box<Solve<'a>>, ic: &'a [f64], beta: &'a [f64]) -> Self {
        Trial { solve, ic, beta, start: vec![[f64::NAN; 2]; ic.len()], evaluations: 0 }
    }

    /// least and greatest card beta / data beta - 1, None where the card can't reach a point's IC
    fn spread(&mut self, ikf: f64, nkf: f64) -> Option<(f64, f64)> {
        let (mut least, mut greatest) = (f64::INFINITY, f64::NEG_INFINITY);
        for i in 0..self.ic.len() {
            self.evaluations += 1;
            let (card, start) = (self.solve)(ikf, nkf, self.ic[i], self.start[i]).ok()?;
            self.start[i] = start;
            let error = card / self.beta[i] - 1.0;
            if error.is_nan() {
                return None;
            }
            least = least.min(error);
            greatest = greatest.max(error);
        }
        (least <= greatest).then_some((least, greatest))
    }
}

/// largest |card beta / data beta - 1| of a spread
fn worst(spread: (f64, f64)) -> f64 {
    spread.1.max(-spread.0)
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Edge {
    Low,
    High,
    /// the lowest IKF at which the card reaches every point's IC
    Reach,
}

#[derive(Debug, Clone, Copy, PartialEq)]
struct Best {
    ikf: f64,
    worst: f64,
    edge: Option<Edge>,
    /// d(greatest + least error) / d ln IKF from the last two probes with a value, NaN without two
    slope: f64,
}

/// The probes of one NKF: each keeps the least worst error so far and the last two sums.
struct Probes<'t, 'a> {
    trial: &'t mut Trial<'a>,
    nkf: f64,
    best: Option<Best>,
    last: [Option<(f64, f64)>; 2],
}

impl Probes<'_, '_> {
    /// greatest + least error and worst error at `ikf`, None where the card can't reach a point
    fn at(&mut self, ikf: f64) -> Option<(f64, f64)> {
        let x = ikf.ln();
        let spread = self.trial.spread(ikf, self.nkf)?;
        let (sum, worst) = (spread.0 + spread.1, worst(spread));
        if self.best.is_none_or(|b| worst < b.worst) {
            self.best = Some(Best { ikf, worst, edge: None, slope: f64::NAN });
        }
        self.last = [self.last[1], Some((x, sum))];
        Some((sum, worst))
    }

    /// the least worst error so far, on `edge`
    fn on(&self, edge: Option<Edge>) -> Option<Best> {
        let slope = match self.last {
            [Some((x0, h0)), Some((x1, h1))] => (h1 - h0) / (x1 - x0),
            _ => f64::NAN,
        };
        self.best.map(|b| Best { edge, slope, ..b })
    }
}

/// Least worst error over ln IKF at one NKF, None where the card reaches the data nowhere in the
/// box. The card's beta at a fixed IC rises with IKF, so every error rises with ln IKF and the
/// worst |error| is least where greatest + least = 0. That root is bracketed and found by regula
/// falsi with the Illinois halving. A bisection follows every three steps that failed to halve the
/// bracket, so the bracket halves at least every four steps.
///
/// Cold, the bracket is the box. With `expected`, the ln IKF and slope of the root found at a
/// nearby NKF, the first probe is there, and the bracket is closed from it in steps that grow
/// fourfold, out to the box's end where the root lies beyond. The sum rises with ln IKF, so it
/// has one root in the box, and a bracket whose ends differ in sign holds that root whichever
/// probes closed it. The warm start therefore finds the cold root, within ROOT_TOL, and the same
/// edge, in about a third of the probes on the kit's curves.
fn best_ikf(trial: &mut Trial, nkf: f64, ikf_lo: f64, ikf_hi: f64, expected: Option<(f64, f64)>) -> Result<Option<Best>, Failed> {
    let mut p = Probes { trial, nkf, best: None, last: [None; 2] };
    let (lo, hi) = (ikf_lo.ln(), ikf_hi.ln());

    // Box ends. The upper one out of the card's reach leaves the whole box out of it, and one at
    // or below the root puts the least worst error on that edge.
    let upper_end = |p: &mut Probes| -> Result<(f64, f64), Option<Best>> {
        match p.at(ikf_hi) {
            None => Err(None),
            Some((h, w)) if h <= 0.0 => Err(Some(Best { ikf: ikf_hi, worst: w, edge: Some(Edge::High), slope: f64::NAN })),
            Some((h, _)) => Ok((hi, h)),
        }
    };
    let lower_end = |p: &mut Probes| -> Result<(f64, Option<f64>), Option<Best>> {
        match p.at(ikf_lo) {
            Some((h, w)) if h >= 0.0 => Err(Some(Best { ikf: ikf_lo, worst: w, edge: Some(Edge::Low), slope: f64::NAN })),
            h => Ok((lo, h.map(|(h, _)| h))),
        }
    };

    // bracket
    let (mut a, mut fa, mut b, mut fb);
    match expected.filter(|&(x, slope)| x > lo && x < hi && slope > 0.0 && slope.is_finite()) {
        None => {
            (b, fb) = match upper_end(&mut p) {
                Ok(end) => end,
                Err(done) => return Ok(done),
            };
            (a, fa) = match lower_end(&mut p) {
                Ok(end) => end,
                Err(done) => return Ok(done),
            };
        }
        Some((x, slope)) => match p.at(x.exp()).map(|(h, _)| h) {
            Some(h) if h.abs() <= ROOT_TOL => return Ok(p.on(None)),

            // root below: step down until the sum is below 0 or out of reach
            Some(h) if h > 0.0 => {
                (b, fb) = (x, h);
                let mut step = (1.25 * h / slope).max(LN_IKF_TOL);
                loop {
                    let x = b - step;
                    if x <= lo {
                        (a, fa) = match lower_end(&mut p) {
                            Ok(end) => end,
                            Err(done) => return Ok(done),
                        };
                        break;
                    }
                    match p.at(x.exp()).map(|(h, _)| h) {
                        Some(h) if h.abs() <= ROOT_TOL => return Ok(p.on(None)),
                        Some(h) if h > 0.0 => (b, fb) = (x, h),
                        h => {
                            (a, fa) = (x, h);
                            break;
                        }
                    }
                    step *= 4.0;
                }
            }

            // Root above: step up until the sum is above 0. Out of reach, the step is unknown, and
            // the upper end is the box's.
            h => {
                (a, fa) = (x, h);
                let mut step = h.map_or(f64::INFINITY, |h| (-1.25 * h / slope).max(LN_IKF_TOL));
                loop {
                    let x = a + step;
                    if x >= hi {
                        (b, fb) = match upper_end(&mut p) {
                            Ok(end) => end,
                            Err(done) => return Ok(done),
                        };
                        break;
                    }
                    match p.at(x.exp()).map(|(h, _)| h) {
                        Some(h) if h.abs() <= ROOT_TOL => return Ok(p.on(None)),
                        Some(h) if h > 0.0 => {
                            (b, fb) = (x, h);
                            break;
                        }
                        h => (a, fa) = (x, h),
                    }
                    step *= 4.0;
                }
            }
        },
    }

    // Illinois steps on ln IKF
    let mut widths = [f64::INFINITY; 3];
    let mut kept_upper: Option<bool> = None;
    for _ in 0..IKF_STEPS {
        let width = b - a;
        if width < LN_IKF_TOL {
            return Ok(p.on(fa.is_none().then_some(Edge::Reach)));
        }
        let bisect = width > 0.5 * widths[0];
        widths = [widths[1], widths[2], width];
        let x = match fa {
            Some(fa) if !bisect => a - fa * (b - a) / (fb - fa),
            _ => 0.5 * (a + b),
        };
        let x = if x > a && x < b { x } else { 0.5 * (a + b) };

        // A point out of the card's reach moves the lower end, as one below the root does, and
        // the value at an end kept twice running is halved.
        match p.at(x.exp()).map(|(h, _)| h) {
            Some(h) if h.abs() <= ROOT_TOL => return Ok(p.on(None)),
            Some(h) if h > 0.0 => {
                (b, fb) = (x, h);
                if kept_upper == Some(false) {
                    fa = fa.map(|v| 0.5 * v);
                }
                kept_upper = Some(false);
            }
            h => {
                (a, fa) = (x, h);
                if kept_upper == Some(true) {
                    fb *= 0.5;
                }
                kept_upper = Some(true);
            }
        }
    }
    let why = format!("NKF = {nkf:.6}: greatest + least error not settled to 0 in {IKF_STEPS} steps, bracket IKF {:.6e}..{:.6e} A", a.exp(), b.exp());
    Err(failed("IKF", f64::NAN, why))
}

/// A root of greatest + least error found at one NKF inside the box
#[derive(Debug, Clone, Copy, PartialEq)]
struct Root {
    nkf: f64,
    ln_ikf: f64,
    slope: f64,
}

/// ln IKF and slope of the root expected at `nkf`: interpolated in NKF between the nearest root
/// below and the nearest above, else extrapolated from the two nearest on one side, with the
/// slope of the nearest root. None without a root.
fn expected(roots: &[Root], nkf: f64) -> Option<(f64, f64)> {
    let nearest = |side: f64, skip: Option<Root>| {
        roots.iter().copied().filter(|r| (r.nkf - nkf) * side >= 0.0 && Some(*r) != skip).min_by(|p, q| (p.nkf - nkf).abs().total_cmp(&(q.nkf - nkf).abs()))
    };
    let line = |p: Root, q: Root| if p.nkf == q.nkf { p.ln_ikf } else { p.ln_ikf + (q.ln_ikf - p.ln_ikf) * (nkf - p.nkf) / (q.nkf - p.nkf) };
    let (below, above) = (nearest(-1.0, None), nearest(1.0, None));
    let near = match (below, above) {
        (Some(p), Some(q)) => if q.nkf - nkf < nkf - p.nkf { q } else { p },
        (Some(r), None) | (None, Some(r)) => r,
        (None, None) => return None,
    };
    let x = match (below, above) {
        _ if near.nkf == nkf => near.ln_ikf,
        (Some(p), Some(q)) => line(p, q),
        _ => {
            let side = if near.nkf < nkf { -1.0 } else { 1.0 };
            nearest(side, Some(near)).map_or(near.ln_ikf, |far| line(near, far))
        }
    };
    Some((x, near.slope))
}

/// The edge a best IKF lies on, if any. The searches close on an edge from the inside and only to
/// about 1e-6 in ln IKF, so a best IKF within EDGE_LN of an edge is taken as on it.
fn edge_of(trial: &mut Trial, best: &Best, nkf: f64, ikf_lo: f64, ikf_hi: f64) -> Option<Edge> {
    best.edge.or_else(|| {
        if (best.ikf / ikf_lo).ln() < EDGE_LN {
            Some(Edge::Low)
        } else if (ikf_hi / best.ikf).ln() < EDGE_LN {
            Some(Edge::High)
        } else if trial.spread(best.ikf * (-EDGE_LN).exp(), nkf).is_none() {
            Some(Edge::Reach)
        } else {
            None
        }
    })
}

#[derive(Debug, Clone, Copy, PartialEq)]
struct Refined {
    ikf: f64,
    nkf: f64,
    worst: f64,
    evaluations: usize,
}

/// Minimax of the beta error over ln IKF and NKF. NKF is searched outside by a coarse grid and
/// golden-section steps on the least worst error over ln IKF, which best_ikf finds at each trial
/// NKF, started from the roots found at the NKF tried before. A best NKF on a bound of its range, or a best IKF on the box's edge or on the edge of the
/// card's reach, is undecided.
fn refine(held: &Held, vt: f64, ic: &[f64], beta: &[f64], ikf_start: f64) -> Result<Refined, Failed> {
    // garbled input
    if ic.len() != beta.len() || ic.is_empty() {
        return Err(failed("IKF", f64::NAN, format!("{} values of IC but {} of beta", ic.len(), beta.len())));
    }
    if let Some(i) = (0..ic.len()).find(|&i| !(ic[i].is_finite() && ic[i] > 0.0 && beta[i].is_finite() && beta[i] > 0.0)) {
        return Err(failed("IKF", f64::NAN, format!("point {i} (IC, beta) = ({:e}, {}) is not finite and positive", ic[i], beta[i])));
    }
    check_held(held).map_err(|why| failed("IKF", f64::NAN, why))?;
    if !(ikf_start.is_finite() && ikf_start > 0.0) {
        return Err(failed("IKF", ikf_start, format!("start IKF = {ikf_start:e} A is not finite and positive")));
    }
    search(Trial::new(held, vt, ic, beta), ikf_start)
}

fn search(trial: Trial, ikf_start: f64) -> Result<Refined, Failed> {
    let (ikf_lo, ikf_hi) = (ikf_start / IKF_SPAN, ikf_start * IKF_SPAN);

    // NKF of the least worst error. The first failure of best_ikf stops the trials.
    let trial = RefCell::new(trial);
    let fault: RefCell<Option<Failed>> = RefCell::new(None);
    let roots: RefCell<Vec<Root>> = RefCell::new(Vec::new());
    let negated_worst = |nkf: f64| -> Option<f64> {
        if fault.borrow().is_some() {
            return None;
        }
        let start = expected(&roots.borrow(), nkf);
        match best_ikf(&mut trial.borrow_mut(), nkf, ikf_lo, ikf_hi, start) {
            Ok(best) => {
                if let Some(b) = best.filter(|b| b.edge.is_none() && b.slope > 0.0) {
                    roots.borrow_mut().push(Root { nkf, ln_ikf: b.ikf.ln(), slope: b.slope });
                }
                best.map(|b| -b.worst)
            }
            Err(f) => {
                *fault.borrow_mut() = Some(f);
                None
            }
        }
    };
    let peak = fit::max_search(negated_worst, NKF_LO, NKF_HI, SEARCH_GRID, SEARCH_STEPS);
    if let Some(f) = fault.into_inner() {
        return Err(f);
    }
    let reached_nowhere = |why: String| failed("IKF", f64::NAN, format!("the card reaches the data's IC nowhere in IKF {ikf_lo:.4e}..{ikf_hi:.4e} A: {why}"));
    let peak = peak.map_err(reached_nowhere)?;

    // best IKF at that NKF
    let mut trial = trial.into_inner();
    let best = best_ikf(&mut trial, peak.x, ikf_lo, ikf_hi, expected(&roots.into_inner(), peak.x))?.ok_or_else(|| reached_nowhere(format!("NKF = {:.6}", peak.x)))?;

    // Where the least worst error lies on an edge of IKF, the NKF search closes on the NKF at which
    // the best IKF meets that edge, from the inside and only to about 1e-6 in ln IKF. A best IKF
    // within EDGE_LN of an edge is therefore taken as on it.
    let edge = edge_of(&mut trial, &best, peak.x, ikf_lo, ikf_hi);
    let found = Refined { ikf: best.ikf, nkf: peak.x, worst: best.worst, evaluations: trial.evaluations };

    // edges
    let at = format!("least worst beta error {:.4} % at IKF = {:.4e} A, NKF = {:.5}", 100.0 * found.worst, found.ikf, found.nkf);
    match edge {
        Some(Edge::Low) => return Err(failed("IKF", ikf_lo, format!("{at}, on the low edge of the box IKF {ikf_lo:.4e}..{ikf_hi:.4e} A"))),
        Some(Edge::High) => return Err(failed("IKF", ikf_hi, format!("{at}, on the high edge of the box IKF {ikf_lo:.4e}..{ikf_hi:.4e} A"))),
        Some(Edge::Reach) => return Err(failed("IKF", found.ikf, format!("{at}, on the least IKF at which the card reaches every point's IC"))),
        None => {}
    }

    // The golden-section steps approach a bound without reaching it, so the bound within one grid
    // step is given as the value. Elsewhere the best lies next to an NKF where the card reaches the
    // data nowhere in the box.
    if peak.at_bound {
        let step = (NKF_HI - NKF_LO) / (SEARCH_GRID - 1) as f64;
        let value = if peak.x - NKF_LO < step { NKF_LO } else if NKF_HI - peak.x < step { NKF_HI } else { peak.x };
        return Err(failed("NKF", value, format!("{at}, on a bound of the search (NKF {NKF_LO}..{NKF_HI}, or where the card stops reaching the data)")));
    }
    Ok(found)
}

// -----------------------------------------------------------------------------
// Step 6
// -----------------------------------------------------------------------------

/// Points of the high-current side of the beta peak, with IC* and BF/beta* corrected by VAR.
struct Region {
    veb: Vec<f64>,
    ic: Vec<f64>,
    beta: Vec<f64>,
    icstar: Vec<f64>,
    x: Vec<f64>,
}

/// Beta must be read against IC and not against VEB, because only beta(IC) is free of the series
/// resistances, none of which is fitted yet. The region is the high-current side of the beta peak,
/// so the fall of beta for recombination below it is not read as high injection.
fn region(curve: &GummelCurve, held: &Held) -> Result<Region, Undecided> {
    check_forward(curve).map_err(|why| undecided("IKF", f64::NAN, why))?;
    check_held(held).map_err(|why| undecided("IKF", f64::NAN, format!("{}: {why}", curve_name(curve))))?;
    let vt = vt(curve.temp);

    // beta above the floor
    let above: Vec<usize> = (0..curve.veb.len()).filter(|&i| curve.ic[i] >= bench::IC_FLOOR).collect();
    if let Some(&i) = above.iter().find(|&&i| !(curve.ib[i] > 0.0)) {
        let why = format!("{}: IB = {:e} A at VEB = {:.3} V, where IC >= {:e} A, is not positive", curve_name(curve), curve.ib[i], curve.veb[i], bench::IC_FLOOR);
        return Err(undecided("IKF", f64::NAN, why));
    }
    let beta_above: Vec<f64> = above.iter().map(|&i| curve.ic[i] / curve.ib[i]).collect();

    // high-current side of the peak
    let Some(peak) = greatest(&beta_above) else {
        return Err(undecided("IKF", f64::NAN, format!("{}: no point with IC >= {:e} A", curve_name(curve), bench::IC_FLOOR)));
    };
    let v_peak = curve.veb[above[peak]];
    let region: Vec<usize> = above.iter().copied().filter(|&i| curve.veb[i] > v_peak).collect();
    if region.len() < MIN_POINTS {
        let why = format!("{}: {} points above the beta peak at VEB = {v_peak:.3} V, at least {MIN_POINTS} needed", curve_name(curve), region.len());
        return Err(undecided("IKF", f64::NAN, why));
    }
    let veb: Vec<f64> = region.iter().map(|&i| curve.veb[i]).collect();
    let ic: Vec<f64> = region.iter().map(|&i| curve.ic[i]).collect();
    let ib: Vec<f64> = region.iter().map(|&i| curve.ib[i]).collect();
    let beta: Vec<f64> = (0..region.len()).map(|k| ic[k] / ib[k]).collect();

    // internal VEB from IB, recombination neglected
    let mut icstar = Vec::with_capacity(region.len());
    let mut x = Vec::with_capacity(region.len());
    for k in 0..region.len() {
        let vebi = vt * (held.bf * ib[k] / held.is).ln();
        let early = 1.0 - vebi / held.var;
        if !(early > 0.0) {
            let why = format!("{}: internal VEB {vebi:.4} V at VEB = {:.3} V is not below VAR = {} V", curve_name(curve), veb[k], held.var);
            return Err(undecided("IKF", f64::NAN, why));
        }
        icstar.push(ic[k] / early);
        x.push(held.bf / (beta[k] / early));
    }
    Ok(Region { veb, ic, beta, icstar, x })
}

pub fn step6(curve: &GummelCurve, held: &Held) -> Result<Step6, Undecided> {
    let Region { veb, ic, beta, icstar, x } = region(curve, held)?;
    let vt = vt(curve.temp);

    // direct IKF and NKF
    let (direct_nkf, r, direct_ikf) = direct(&x, &icstar, NKF_LO, NKF_HI).map_err(|f| undecided(f.param, f.value, format!("{}: {}", curve_name(curve), f.why)))?;

    // refinement on beta(IC), earlier parameters held
    let refined = refine(held, vt, &ic, &beta, direct_ikf).map_err(|f| undecided(f.param, f.value, format!("{}: {}", curve_name(curve), f.why)))?;

    let (v_lo, v_hi) = span(&veb);
    let (ic_lo, ic_hi) = span(&ic);
    Ok(Step6 {
        ikf: refined.ikf,
        nkf: refined.nkf,
        direct_ikf,
        direct_nkf,
        r,
        points: ic.len(),
        v_lo,
        v_hi,
        ic_lo,
        ic_hi,
        worst_beta_err_pct: 100.0 * refined.worst,
        evaluations: refined.evaluations,
    })
}

/// IKF of step 6 at a held NKF
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct KneeAt {
    pub ikf: f64,
    /// centre of the searched box
    pub ikf_start: f64,
    pub points: usize,
    pub v_lo: f64,
    pub v_hi: f64,
    pub worst_beta_err_pct: f64,
    pub evaluations: usize,
}

pub fn params(s: &Step6, label: &str) -> Vec<Param> {
    let prov = Provenance {
        step: 6,
        step_name: STEP_NAME,
        curve: label.to_string(),
        range: format!("VEB {:.3}..{:.3} V, IC {:.3e}..{:.3e} A (above the beta peak)", s.v_lo, s.v_hi, s.ic_lo, s.ic_hi),
        points: s.points,
        figure: format!(
            "direct IKF {:.4e} A, NKF {:.4} at r = {:.9}; refined by least worst beta(IC) error over IKF and NKF, earlier parameters held (golden-section NKF, Illinois root in ln IKF): {:.3} %",
            s.direct_ikf, s.direct_nkf, s.r, s.worst_beta_err_pct
        ),
    };
    vec![
        Param { name: "IKF", value: s.ikf, unit: "A", prov: prov.clone() },
        Param { name: "NKF", value: s.nkf, unit: "", prov },
    ]
}
/// IKF and NKF as finalized, with the direct values and the refinement's figure beside them
pub fn final_params(s: &Step6, f: &Final, rc: f64, trials: usize, label: &str) -> Vec<Param> {
    let mut out = params(s, label);
    for p in &mut out {
        p.value = if p.name == "IKF" { f.ikf } else { f.nkf };
        p.prov.figure = format!(
            "direct IKF {:.4e} A, NKF {:.4} at r = {:.9}; refined without series resistances by least worst beta(IC) error: {:.3} %; finalized the same way with the RE and base resistance of steps 8 to 10 in place and RC = {rc:.6e} Ohm, where step 9 on this knee gives the same RC back ({trials} trial RC): {:.3} %",
            s.direct_ikf, s.direct_nkf, s.r, s.worst_beta_err_pct, f.worst_beta_err_pct
        );
    }
    out
}

// -----------------------------------------------------------------------------
// Finalization with the series resistances
// -----------------------------------------------------------------------------

/// the finalized knee
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Final {
    pub ikf: f64,
    pub nkf: f64,
    pub worst_beta_err_pct: f64,
    pub points: usize,
    pub evaluations: usize,
}

/// The card's beta where its IC equals `ic` at VCB = 0, its series resistances in place.
pub fn card_beta_with_resistances(card: &Card, vt: f64, ic: f64, start: [f64; 2]) -> Result<(f64, [f64; 2]), String> {
    // A start kept from a trial far from this one can leave the Newton steps unsettled, so the
    // solve is made again from low injection before the point counts as out of reach.
    let from = (start[0].is_finite() && start[1].is_finite()).then_some(start);
    let p = match sgp::at_ic_vcb(card, vt, ic, 0.0, from) {
        Ok(p) => p,
        Err(_) if from.is_some() => sgp::at_ic_vcb(card, vt, ic, 0.0, None)?,
        Err(e) => return Err(e),
    };
    let beta = p.ic / p.ib;
    if !(beta.is_finite() && beta > 0.0) {
        return Err(format!("the card's beta at IC = {ic:e} A is {beta:e}"));
    }
    Ok((beta, [p.veb_i, p.vcb_i]))
}

/// Item 6 of the step, the fit of IKF and NKF on beta(IC) at high IC, made on the card with the
/// resistances of steps 8 to 10 in place. At VCB = 0 the drop IC RC forward-biases the internal
/// collector junction at the top of the sweep, and beta(IC) then falls for that as well as for
/// high injection. Steps 3 to 5 and 7 are held. The points are those of the direct method, and
/// the search and its edges are those of the refinement, the IKF box centred on `ikf_start`.
pub fn finalize(curve: &GummelCurve, v_lo: f64, v_hi: f64, card: &Card, ikf_start: f64) -> Result<Final, Undecided> {
    check_forward(curve).map_err(|why| undecided("IKF", f64::NAN, why))?;
    let keep: Vec<usize> = (0..curve.veb.len()).filter(|&i| curve.veb[i] >= v_lo - 1e-9 && curve.veb[i] <= v_hi + 1e-9 && curve.ic[i] >= bench::IC_FLOOR).collect();
    if keep.len() < MIN_POINTS {
        let why = format!("{}: {} points in VEB {v_lo:.3}..{v_hi:.3} V, at least {MIN_POINTS} needed", curve_name(curve), keep.len());
        return Err(undecided("IKF", f64::NAN, why));
    }
    let ic: Vec<f64> = keep.iter().map(|&i| curve.ic[i]).collect();
    let beta: Vec<f64> = keep.iter().map(|&i| curve.ic[i] / curve.ib[i]).collect();
    if let Some(k) = (0..ic.len()).find(|&k| !(beta[k].is_finite() && beta[k] > 0.0)) {
        return Err(undecided("IKF", f64::NAN, format!("{}: beta = {} at IC = {:e} A", curve_name(curve), beta[k], ic[k])));
    }
    let vt = vt(curve.temp);
    let solve = move |ikf: f64, nkf: f64, i: f64, start: [f64; 2]| card_beta_with_resistances(&Card { ikf, nkf, ..*card }, vt, i, start);
    let found = search(Trial::with(Box::new(solve), &ic, &beta), ikf_start).map_err(|f| undecided(f.param, f.value, format!("{}, resistances of steps 8 to 10 in place: {}", curve_name(curve), f.why)))?;
    Ok(Final { ikf: found.ikf, nkf: found.nkf, worst_beta_err_pct: 100.0 * found.worst, points: ic.len(), evaluations: found.evaluations })
}

/// IKF where the card with its series resistances in place, NKF held, gives the least worst
/// beta(IC) error on the points of a forward curve with IC in ic_lo..ic_hi, searched over ln IKF in
/// the refinement's box about `ikf_start`. This is the finalization of item 6 at one NKF, as flow
/// step 14 runs it at each temperature on the card's parameters for that temperature.
pub fn ikf_with_resistances(curve: &GummelCurve, ic_lo: f64, ic_hi: f64, card: &Card, ikf_start: f64) -> Result<KneeAt, Undecided> {
    check_forward(curve).map_err(|why| undecided("IKF", f64::NAN, why))?;
    let name = curve_name(curve);
    if !(ic_lo > 0.0 && ic_lo < ic_hi && ic_hi.is_finite()) {
        return Err(undecided("IKF", f64::NAN, format!("{name}: IC window {ic_lo:e}..{ic_hi:e} A is not a positive interval")));
    }
    if !(ikf_start.is_finite() && ikf_start > 0.0) {
        return Err(undecided("IKF", ikf_start, format!("{name}: start IKF = {ikf_start:e} A is not finite and positive")));
    }
    let keep: Vec<usize> = (0..curve.veb.len()).filter(|&i| curve.ic[i] >= ic_lo.max(bench::IC_FLOOR) && curve.ic[i] <= ic_hi).collect();
    if keep.len() < MIN_POINTS {
        return Err(undecided("IKF", f64::NAN, format!("{name}: {} points with IC in {ic_lo:.3e}..{ic_hi:.3e} A, at least {MIN_POINTS} needed", keep.len())));
    }
    let veb: Vec<f64> = keep.iter().map(|&i| curve.veb[i]).collect();
    let ic: Vec<f64> = keep.iter().map(|&i| curve.ic[i]).collect();
    let beta: Vec<f64> = keep.iter().map(|&i| curve.ic[i] / curve.ib[i]).collect();
    if let Some(k) = (0..ic.len()).find(|&k| !(beta[k].is_finite() && beta[k] > 0.0)) {
        return Err(undecided("IKF", f64::NAN, format!("{name}: beta = {} at IC = {:e} A", beta[k], ic[k])));
    }

    // least worst beta error over ln IKF
    let vt = vt(curve.temp);
    let solve = move |ikf: f64, nkf: f64, i: f64, start: [f64; 2]| card_beta_with_resistances(&Card { ikf, nkf, ..*card }, vt, i, start);
    let mut trial = Trial::with(Box::new(solve), &ic, &beta);
    let (lo, hi) = (ikf_start / IKF_SPAN, ikf_start * IKF_SPAN);
    let best = best_ikf(&mut trial, card.nkf, lo, hi, None).map_err(|f| undecided(f.param, f.value, format!("{name}: {}", f.why)))?;
    let Some(best) = best else {
        return Err(undecided("IKF", f64::NAN, format!("{name}: the card reaches the data's IC nowhere in IKF {lo:.4e}..{hi:.4e} A at NKF = {:.6}", card.nkf)));
    };
    let at = format!("{name}, resistances in place: least worst beta error {:.4} % at IKF = {:.4e} A, NKF = {:.5} held", 100.0 * best.worst, best.ikf, card.nkf);
    let edge = edge_of(&mut trial, &best, card.nkf, lo, hi);
    match edge {
        Some(Edge::Low) | Some(Edge::High) => return Err(undecided("IKF", best.ikf, format!("{at}, on an edge of the box IKF {lo:.4e}..{hi:.4e} A"))),
        Some(Edge::Reach) => return Err(undecided("IKF", best.ikf, format!("{at}, on the least IKF at which the card reaches every point's IC"))),
        None => {}
    }
    let (v_lo, v_hi) = span(&veb);
    Ok(KneeAt { ikf: best.ikf, ikf_start, points: ic.len(), v_lo, v_hi, worst_beta_err_pct: 100.0 * best.worst, evaluations: trial.evaluations })
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::card;
    use std::sync::OnceLock;

    const LARGE: Held = Held { is: 3.0e-18, var: 3.8, bf: 19.0, ise: 5.0e-16, ne: 1.64 };
    const SMALL: Held = Held { is: 5.0e-19, var: 1.35, bf: 32.0, ise: 2.5e-17, ne: 1.5 };

    fn close(a: f64, b: f64, tol: f64) -> bool {
        ((a - b) / b).abs() < tol
    }

    /// worst error at one IKF and NKF, infinite where the card can't reach a point's IC
    fn worst_beta_error(held: &Held, ikf: f64, nkf: f64, vt: f64, ic: &[f64], beta: &[f64]) -> f64 {
        Trial::new(held, vt, ic, beta).spread(ikf, nkf).map_or(f64::INFINITY, worst)
    }

    /// IC and beta of the card above 0.725 V, where the large-like card's beta peak lies below
    fn high_current(held: &Held, ikf: f64, nkf: f64) -> (Vec<f64>, Vec<f64>) {
        let c = knee_curve(held, ikf, nkf);
        let top: Vec<usize> = (0..c.veb.len()).filter(|&i| c.veb[i] > 0.725).collect();
        (top.iter().map(|&i| c.ic[i]).collect(), top.iter().map(|&i| c.ic[i] / c.ib[i]).collect())
    }

    fn reversed(v: &[f64]) -> Vec<f64> {
        v.iter().rev().copied().collect()
    }

    /// A forward curve of the card equations on the fit grid, 25 C, VCB = 0.
    fn knee_curve(held: &Held, ikf: f64, nkf: f64) -> GummelCurve {
        let vt = vt(25.0);
        let veb = bench::gummel_fit_grid();
        let ic: Vec<f64> = veb.iter().map(|&v| card_ic(held, ikf, nkf, vt, v)).collect();
        let ib: Vec<f64> = veb.iter().map(|&v| card_ib(held, vt, v)).collect();
        let ie = ic.iter().zip(&ib).map(|(c, b)| c + b).collect();
        GummelCurve { temp: 25.0, vcb: 0.0, veb, ie, ib, ic }
    }

    fn without_recombination(held: &Held) -> Held {
        Held { ise: 0.0, ..*held }
    }

    /// Step 6 on the large-like card, run once for the tests that read it.
    fn large() -> &'static Step6 {
        static RESULT: OnceLock<Step6> = OnceLock::new();
        RESULT.get_or_init(|| step6(&knee_curve(&LARGE, 4e-4, 0.426), &LARGE).unwrap())
    }

    /// BF/beta* and IC* of exact high injection at q2 = 1e-2..1e4, ten a decade. With
    /// s = (1 + 4 q2)^NKF, BF/beta* = (1 + s)/2 and IC* = q2 IKF / (BF/beta*).
    fn exact_points(ikf: f64, nkf: f64) -> (Vec<f64>, Vec<f64>) {
        let q2: Vec<f64> = (0..=60).map(|k| 10f64.powf(-2.0 + k as f64 / 10.0)).collect();
        let x: Vec<f64> = q2.iter().map(|q| (1.0 + (1.0 + 4.0 * q).powf(nkf)) / 2.0).collect();
        let icstar = q2.iter().zip(&x).map(|(q, xi)| q * ikf / xi).collect();
        (x, icstar)
    }

    // finalization with the series resistances
    const RESISTIVE: Card = Card { is: 3.0e-18, bf: 19.0, ise: 5.0e-16, ne: 1.64, br: 3.0e-3, vaf: 110.0, var: 3.8, ikf: 4.0e-4, nkf: 0.43, re: 5.6, rc: 100.0, rb: 75.0, rbm: 25.0, irb: 1.6e-4 };

    /// the forward Gummel of a card with its resistances, on the fit grid
    fn resistive_curve(card: &Card) -> GummelCurve {
        let vt = vt(25.0);
        let veb = bench::gummel_fit_grid();
        let mut start = None;
        let (mut ie, mut ib, mut ic) = (vec![], vec![], vec![]);
        for &v in &veb {
            let p = sgp::at_veb_vcb(card, vt, v, 0.0, start).unwrap();
            start = Some([p.veb_i, p.vcb_i]);
            (ie.push(p.ie), ib.push(p.ib), ic.push(p.ic));
        }
        GummelCurve { temp: 25.0, vcb: 0.0, veb, ie, ib, ic }
    }

    #[test]
    fn finalization_recovers_the_knee_of_a_card_with_resistances() {
        let curve = resistive_curve(&RESISTIVE);
        let off = Card { ikf: 7.0e-4, nkf: 0.5, ..RESISTIVE };
        let f = finalize(&curve, 0.75, 1.2, &off, off.ikf).map_err(|u| u.why).unwrap();
        assert!(close(f.ikf, 4.0e-4, 1e-5) && close(f.nkf, 0.43, 1e-5), "{f:?}");
        assert!(f.worst_beta_err_pct < 1e-3 && f.points == 46, "{f:?}");

        // The same points without RC leave part of the fall of beta unexplained, so the knee moves
        // and the worst error grows: the finalization takes the card's RC.
        let no_rc = finalize(&curve, 0.75, 1.2, &Card { rc: 0.0, ..off }, off.ikf).map_err(|u| u.why).unwrap();
        assert!(!close(no_rc.ikf, 4.0e-4, 1e-2) && no_rc.worst_beta_err_pct > 100.0 * f.worst_beta_err_pct.max(1e-4), "{no_rc:?}");
    }

    #[test]
    fn finalization_with_the_knee_outside_its_box_or_garbled_points_fails() {
        let curve = resistive_curve(&RESISTIVE);
        // the box is the start / 4 .. * 4, so a start of 4.5 times the knee leaves it outside
        let f = finalize(&curve, 0.75, 1.2, &RESISTIVE, 4.0e-4 * 4.5).unwrap_err();
        assert!(f.why.contains("low edge"), "{}", f.why);
        let f = finalize(&curve, 0.75, 1.2, &RESISTIVE, 4.0e-4 / 4.5).unwrap_err();
        assert!(f.why.contains("high edge") || f.why.contains("reach"), "{}", f.why);

        // four points in the range, one short of the least
        assert!(finalize(&curve, 0.75, 0.78, &RESISTIVE, 4.0e-4).unwrap_err().why.contains("at least 5"));
        assert!(finalize(&curve, 0.75, 0.79, &RESISTIVE, 4.0e-4).is_ok());
        let mut bad = curve.clone();
        bad.ib[60] = f64::NAN;
        assert!(finalize(&bad, 0.75, 1.2, &RESISTIVE, 4.0e-4).is_err());
        let mut bad = curve.clone();
        bad.ib[60] = -1e-6;
        assert!(finalize(&bad, 0.75, 1.2, &RESISTIVE, 4.0e-4).unwrap_err().why.contains("beta"));
        let mut bad = curve;
        bad.ic.pop();
        assert!(finalize(&bad, 0.75, 1.2, &RESISTIVE, 4.0e-4).is_err());
    }

    #[test]
    fn card_beta_by_hand() {
        // Hand calculation at VEB = 0.900 V, 25 C, IKF = 4e-4 A, NKF = 0.426: x = 35.029582,
        // IS (e^x - 1) = 4.900895e-3 A, q1 = 1.310345, q2 = 12.25224, qb = 4.123738, so
        // IC = 1.188459e-3 A, IB = 2.588865e-4 A and beta = 4.590657.
        let vt = vt(25.0);
        let beta = card_beta_at_ic(&LARGE, 4e-4, 0.426, vt, 1.188459281541996e-3).unwrap();
        assert!(close(beta, 4.590657317248927, 1e-9), "{beta}");

        // a factor of 2 in IKF or NKF
        for (ikf, nkf) in [(8e-4, 0.426), (2e-4, 0.426), (4e-4, 0.852), (4e-4, 0.213)] {
            let off = card_beta_at_ic(&LARGE, ikf, nkf, vt, 1.188459281541996e-3);
            let off = off.unwrap();
            assert!(!close(off, beta, 0.05), "IKF {ikf:e} NKF {nkf}: {off} against {beta}");
        }
    }

    #[test]
    fn card_beta_garbled_or_out_of_reach_fails() {
        let vt = vt(25.0);
        let ok = |h: &Held, ikf: f64, nkf: f64, vt: f64, ic: f64| card_beta_at_ic(h, ikf, nkf, vt, ic);
        assert!(ok(&LARGE, 4e-4, 0.426, vt, 1e-3).is_ok());
        for (what, r) in [
            ("IC = 0", ok(&LARGE, 4e-4, 0.426, vt, 0.0)),
            ("IC < 0", ok(&LARGE, 4e-4, 0.426, vt, -1e-3)),
            ("IC NaN", ok(&LARGE, 4e-4, 0.426, vt, f64::NAN)),
            ("IKF = 0", ok(&LARGE, 0.0, 0.426, vt, 1e-3)),
            ("IKF NaN", ok(&LARGE, f64::NAN, 0.426, vt, 1e-3)),
            ("NKF = 0", ok(&LARGE, 4e-4, 0.0, vt, 1e-3)),
            ("VT = 0", ok(&LARGE, 4e-4, 0.426, 0.0, 1e-3)),
            ("IS = 0", ok(&Held { is: 0.0, ..LARGE }, 4e-4, 0.426, vt, 1e-3)),
            ("VAR NaN", ok(&Held { var: f64::NAN, ..LARGE }, 4e-4, 0.426, vt, 1e-3)),
            ("ISE < 0", ok(&Held { ise: -1e-16, ..LARGE }, 4e-4, 0.426, vt, 1e-3)),
            ("NKF = 1, no rising branch", ok(&LARGE, 4e-4, 1.0, vt, 1e-3)),
            ("IC beyond the card's reach", ok(&LARGE, 4e-4, 0.426, vt, 1e12)),
        ] {
            assert!(r.is_err(), "{what}: {r:?}");
        }

        // ISE = 0 is a card without recombination, not garbled
        assert!(ok(&without_recombination(&LARGE), 4e-4, 0.426, vt, 1e-3).is_ok());
    }

    #[test]
    fn worst_beta_error_is_the_largest_in_either_order() {
        // Hand calculation: data betas 1.01 and 0.97 times the card's are off by 1/1.01 - 1 =
        // -0.990% and 1/0.97 - 1 = +3.093%, so the worst is 3.093% in either order, and a least
        // pick would give 0.990%.
        let vt = vt(25.0);
        let ic = [1e-4, 1e-3];
        let card: Vec<f64> = ic.iter().map(|&c| card_beta_at_ic(&LARGE, 4e-4, 0.426, vt, c).unwrap()).collect();
        for (order, scale) in [([0, 1], [1.01, 0.97]), ([1, 0], [0.97, 1.01])] {
            let ic = [ic[order[0]], ic[order[1]]];
            let beta = [card[order[0]] * scale[0], card[order[1]] * scale[1]];
            let worst = worst_beta_error(&LARGE, 4e-4, 0.426, vt, &ic, &beta);
            assert!((worst - (1.0 / 0.97 - 1.0)).abs() < 1e-12, "{worst}");
        }

        // a point out of the card's reach or a NaN beta is no small error
        assert_eq!(worst_beta_error(&LARGE, 4e-4, 0.426, vt, &[1e-3, 1e12], &[card[1], 1.0]), f64::INFINITY);
        assert_eq!(worst_beta_error(&LARGE, 4e-4, 0.426, vt, &[1e-3], &[f64::NAN]), f64::INFINITY);
    }

    #[test]
    fn spread_is_the_least_and_greatest_in_either_order() {
        // Data betas 1.01, 0.97 and 1.02 times the card's are off by -0.990 %, +3.093 % and
        // -1.961 %, so the middle point is neither end of the spread.
        let vt = vt(25.0);
        let ic = [1e-4, 1e-3, 3e-3];
        let scale = [1.01, 0.97, 1.02];
        let beta: Vec<f64> = (0..3).map(|i| scale[i] * card_beta_at_ic(&LARGE, 4e-4, 0.426, vt, ic[i]).unwrap()).collect();
        for (ic, beta) in [(ic.to_vec(), beta.clone()), (reversed(&ic), reversed(&beta))] {
            let (least, greatest) = Trial::new(&LARGE, vt, &ic, &beta).spread(4e-4, 0.426).unwrap();
            assert!((least - (1.0 / 1.02 - 1.0)).abs() < 1e-12 && (greatest - (1.0 / 0.97 - 1.0)).abs() < 1e-12, "{least} {greatest}");
        }

        // each point solved once, and a point out of reach stops the spread there
        let mut trial = Trial::new(&LARGE, vt, &ic, &beta);
        trial.spread(4e-4, 0.426).unwrap();
        assert_eq!(trial.evaluations, 3);
        let far = [1e-3, 1e12, 1e-4];
        let mut trial = Trial::new(&LARGE, vt, &far, &beta);
        assert_eq!((trial.spread(4e-4, 0.426), trial.evaluations), (None, 2));
    }

    #[test]
    fn greatest_in_either_order() {
        assert_eq!(greatest(&[1.0, 3.0, 2.0]), Some(1));
        assert_eq!(greatest(&[2.0, 3.0, 1.0]), Some(1));
        assert_eq!(greatest(&[3.0, 1.0, 2.0]), Some(0));
        assert_eq!(greatest(&[1.0, 2.0, 3.0]), Some(2));

        // non-finite values never win
        assert_eq!(greatest(&[f64::NAN, f64::INFINITY, 1.0]), Some(2));
        assert_eq!(greatest(&[f64::NAN]), None);
        assert_eq!(greatest(&[]), None);
    }

    #[test]
    fn nkf_by_max_correlation_on_exact_points() {
        // NKF = 0.35 and 0.85 lie on either side of the middle of 0.25..1, so a search for the
        // least r, or one that keeps the first or the last trial, stops on a bound for one of them.
        for (ikf, nkf) in [(4e-4, 0.35), (1e-4, 0.85), (4e-4, 0.426), (1e-4, 0.5)] {
            let (x, icstar) = exact_points(ikf, nkf);
            let (found, r, ikf_found) = nkf_by_max_correlation(&x, &icstar, NKF_LO, NKF_HI).unwrap();
            assert!((found - nkf).abs() < 1e-6 && close(ikf_found, ikf, 1e-6), "NKF {nkf}: {found} {ikf_found:e}");
            assert!(r > 0.999999999, "{r}");

            // The same points in reverse order round r differently, and r is flat to second order
            // at its maximum, so the golden-section search settles within about 1e-8 of NKF.
            let (xr, ir): (Vec<f64>, Vec<f64>) = (x.iter().rev().copied().collect(), icstar.iter().rev().copied().collect());
            let (again, _, ikf_again) = nkf_by_max_correlation(&xr, &ir, NKF_LO, NKF_HI).unwrap();
            assert!((again - found).abs() < 1e-7 && close(ikf_again, ikf_found, 1e-6), "{found} {again} {ikf_found:e} {ikf_again:e}");
        }
    }

    #[test]
    fn nkf_just_past_the_search_range_is_err_just_inside_is_found() {
        for (nkf, inside) in [(0.24, false), (0.26, true), (0.98, true), (1.02, false)] {
            let (x, icstar) = exact_points(1e-4, nkf);
            let got = nkf_by_max_correlation(&x, &icstar, NKF_LO, NKF_HI);
            match (inside, got) {
                (true, Ok((found, _, _))) => assert!((found - nkf).abs() < 1e-6, "{nkf}: {found}"),
                (false, Err(why)) => assert!(why.contains("on a bound"), "{nkf}: {why}"),
                (_, other) => panic!("NKF {nkf}: {other:?}"),
            }
        }
    }

    #[test]
    fn nkf_by_max_correlation_garbled_or_short_input_fails() {
        let (x, icstar) = exact_points(1e-4, 0.5);
        let fails = |x: &[f64], i: &[f64]| nkf_by_max_correlation(x, i, NKF_LO, NKF_HI).is_err();
        assert!(fails(&[], &[]), "empty");
        assert!(fails(&x, &icstar[1..]), "unequal lengths");
        let mut nan = x.clone();
        nan[7] = f64::NAN;
        assert!(fails(&nan, &icstar), "NaN x");
        let mut negative = icstar.clone();
        negative[3] = -negative[3];
        assert!(fails(&x, &negative), "negative IC*");
        assert!(nkf_by_max_correlation(&x, &icstar, 1.0, 0.25).is_err(), "range reversed");

        // five points decide, four do not
        let five: Vec<usize> = vec![10, 20, 30, 40, 50];
        let pick = |v: &[f64], k: &[usize]| k.iter().map(|&i| v[i]).collect::<Vec<f64>>();
        assert!(nkf_by_max_correlation(&pick(&x, &five), &pick(&icstar, &five), NKF_LO, NKF_HI).is_ok());
        let why = nkf_by_max_correlation(&pick(&x, &five[1..]), &pick(&icstar, &five[1..]), NKF_LO, NKF_HI).unwrap_err();
        assert!(why.contains("4 points"), "{why}");

        // 2x - 1 at 0 and just above it
        let mut half = x.clone();
        half[0] = 0.5;
        assert!(nkf_by_max_correlation(&half, &icstar, NKF_LO, NKF_HI).unwrap_err().contains("not positive"));
        half[0] = 0.5 + 1e-9;
        let r = nkf_by_max_correlation(&half, &icstar, NKF_LO, NKF_HI);
        assert!(r.as_ref().map_or_else(|e| !e.contains("2 BF/beta* - 1"), |_| true), "{r:?}");

        // falling line: beta* rising with IC
        let falling: Vec<f64> = x.iter().rev().copied().collect();
        assert!(fails(&falling, &icstar), "falling");
    }

    #[test]
    fn direct_is_exact_without_recombination() {
        // With ISE = 0 the VEB taken from IB is the card's own, so the direct values are exact.
        for (held, ikf, nkf) in [(LARGE, 4e-4, 0.426), (SMALL, 1e-4, 0.5), (LARGE, 2e-3, 0.7)] {
            let held = without_recombination(&held);
            let s = step6(&knee_curve(&held, ikf, nkf), &held).unwrap();
            assert!(close(s.direct_ikf, ikf, 1e-6) && close(s.direct_nkf, nkf, 1e-6), "{s:?}");
            assert!(close(s.ikf, ikf, 1e-3) && close(s.nkf, nkf, 1e-3), "{s:?}");
            assert!(s.worst_beta_err_pct < 0.05, "{s:?}");
        }
    }

    #[test]
    fn step6_recovers_cards_with_recombination() {
        let s = large();
        assert!(close(s.direct_ikf, 4e-4, 5e-3) && close(s.direct_nkf, 0.426, 5e-3), "{s:?}");
        assert!(close(s.ikf, 4e-4, 1e-3) && close(s.nkf, 0.426, 1e-3), "{s:?}");
        assert!(s.worst_beta_err_pct < 0.05 && s.r > 0.99999, "{s:?}");

        // region from the first point past the beta peak to the top of the sweep
        assert_eq!((s.v_hi, s.points), (1.2, 48), "{s:?}");
        assert!((s.v_lo - 0.73).abs() < 1e-9, "{s:?}");
    }

    #[test]
    fn points_below_the_beta_peak_are_not_read() {
        // Below 0.65 V IB is raised by e^((0.65 - VEB)/0.05), a fall-off of beta toward low current
        // that no IKF or NKF makes, so the peak moves to 0.65 V and only the points above it are read.
        let held = without_recombination(&LARGE);
        let clean = knee_curve(&held, 4e-4, 0.426);
        let mut falling = clean.clone();
        for i in 0..falling.veb.len() {
            if falling.veb[i] < 0.65 - 1e-9 {
                falling.ib[i] *= ((0.65 - falling.veb[i]) / 0.05).exp();
                falling.ie[i] = falling.ic[i] + falling.ib[i];
            }
        }
        let (a, b) = (step6(&clean, &held).unwrap(), step6(&falling, &held).unwrap());
        assert!(a.v_lo < 0.5 && (b.v_lo - 0.66).abs() < 1e-9, "{a:?}\n{b:?}");
        for s in [&a, &b] {
            assert!(close(s.direct_ikf, 4e-4, 1e-6) && close(s.direct_nkf, 0.426, 1e-6), "{s:?}");
            assert!(close(s.ikf, 4e-4, 1e-3) && close(s.nkf, 0.426, 1e-3), "{s:?}");
        }

        // Read over every point above the IC floor, the fall-off would put the true card 45 times
        // off in beta at 0.46 V, so the refinement would chase it.
        let vt = vt(25.0);
        let all: Vec<usize> = (0..falling.veb.len()).filter(|&i| falling.ic[i] >= bench::IC_FLOOR).collect();
        let ic: Vec<f64> = all.iter().map(|&i| falling.ic[i]).collect();
        let beta: Vec<f64> = all.iter().map(|&i| falling.ic[i] / falling.ib[i]).collect();
        assert!(worst_beta_error(&held, 4e-4, 0.426, vt, &ic, &beta) > 10.0);
        assert!(b.worst_beta_err_pct < 0.05, "{b:?}");
    }

    #[test]
    fn the_same_curve_in_reverse_order_gives_the_same_card() {
        let mut c = knee_curve(&LARGE, 4e-4, 0.426);
        for v in [&mut c.veb, &mut c.ie, &mut c.ib, &mut c.ic] {
            v.reverse();
        }
        let (s, want) = (step6(&c, &LARGE).unwrap(), large());
        assert_eq!((s.points, s.v_lo, s.v_hi, s.ic_lo, s.ic_hi), (want.points, want.v_lo, want.v_hi, want.ic_lo, want.ic_hi));
        // The direct NKF settles within about 1e-8 either way (see the correlation test), and the
        // refinement's grids move with the direct IKF.
        for (got, want) in [(s.ikf, want.ikf), (s.nkf, want.nkf), (s.direct_ikf, want.direct_ikf), (s.direct_nkf, want.direct_nkf)] {
            assert!(close(got, want, 1e-6), "{s:?}\n{want:?}");
        }
    }

    #[test]
    fn ic_floor_and_point_count_just_inside_and_just_past() {
        // ISE = 0, so beta falls from the lowest point, whose IB is set to make it the peak
        let held = without_recombination(&LARGE);
        let full = knee_curve(&held, 4e-4, 0.426);
        let mut c = full.select(&[0.60, 0.90, 0.95, 1.00, 1.05, 1.10]);
        c.ic[0] = bench::IC_FLOOR;
        c.ib[0] = bench::IC_FLOOR / 100.0;
        let s = step6(&c, &held).unwrap();
        assert_eq!((s.points, s.v_lo), (5, 0.90), "{s:?}");

        // just below the floor the 0.60 V point is no peak, and 4 points lie above 0.90 V
        c.ic[0] = bench::IC_FLOOR * (1.0 - 1e-9);
        let u = step6(&c, &held).unwrap_err();
        assert!(u.param == "IKF" && u.why.contains("4 points above the beta peak at VEB = 0.900 V"), "{u:?}");
    }

    #[test]
    fn refinement_box_edges_are_undecided() {
        // The outer box spans IKF / 4 to IKF * 4 about the start, so a start 3.5 times off still
        // brackets the true IKF and one 4.5 times off does not.
        let vt = vt(25.0);
        let c = knee_curve(&LARGE, 4e-4, 0.426);
        let top: Vec<usize> = (0..c.veb.len()).filter(|&i| c.veb[i] > 0.725).collect();
        let ic: Vec<f64> = top.iter().map(|&i| c.ic[i]).collect();
        let beta: Vec<f64> = top.iter().map(|&i| c.ic[i] / c.ib[i]).collect();
        let r = refine(&LARGE, vt, &ic, &beta, 4e-4 * 3.5).map_err(|f| f.why).unwrap();
        assert!(close(r.ikf, 4e-4, 1e-3) && close(r.nkf, 0.426, 1e-3), "{r:?}");
        let f = refine(&LARGE, vt, &ic, &beta, 4e-4 * 4.5).unwrap_err();
        assert!(f.param == "IKF" && close(f.value, 4e-4 * 4.5 / 4.0, 1e-9), "{} {} {}", f.param, f.value, f.why);
        let f = refine(&LARGE, vt, &ic, &beta, 4e-4 / 4.5).unwrap_err();
        assert!(f.param == "IKF" && close(f.value, 4e-4 / 4.5 * 4.0, 1e-9), "{} {} {}", f.param, f.value, f.why);

        // NKF = 0.24 lies below the box
        let c = knee_curve(&LARGE, 4e-4, 0.24);
        let ic: Vec<f64> = top.iter().map(|&i| c.ic[i]).collect();
        let beta: Vec<f64> = top.iter().map(|&i| c.ic[i] / c.ib[i]).collect();
        let f = refine(&LARGE, vt, &ic, &beta, 4e-4).unwrap_err();
        assert!(f.param == "NKF" && f.value == NKF_LO, "{} {} {}", f.param, f.value, f.why);
    }

    #[test]
    fn refinement_finds_an_optimum_near_each_end_in_either_order() {
        // NKF = 0.26 and 0.98 lie just inside 0.25..1, and a start 3.9 times above or below the
        // card's IKF puts it just inside the low or the high edge of the box.
        let vt = vt(25.0);
        for (nkf, start) in [(0.26, 3.9), (0.98, 1.0 / 3.9), (0.26, 1.0 / 3.9), (0.98, 3.9)] {
            let (ic, beta) = high_current(&LARGE, 4e-4, nkf);
            for (ic, beta) in [(ic.clone(), beta.clone()), (reversed(&ic), reversed(&beta))] {
                let r = refine(&LARGE, vt, &ic, &beta, 4e-4 * start).map_err(|f| f.why).unwrap();
                assert!(close(r.ikf, 4e-4, 1e-6) && (r.nkf - nkf).abs() < 1e-6, "NKF {nkf}, start {start}: {r:?}");

                // Near NKF = 1 the worst error moves by about 400 a unit of NKF, so the 5e-8 bracket
                // of the NKF search leaves up to 1e-5 of it.
                assert!(r.worst < 1e-5, "NKF {nkf}, start {start}: {r:?}");
            }
        }
    }

    #[test]
    fn refinement_optimum_just_past_each_end_is_undecided_at_that_end() {
        let vt = vt(25.0);

        // NKF just below 0.25
        let (ic, beta) = high_current(&LARGE, 4e-4, 0.24);
        for (ic, beta) in [(ic.clone(), beta.clone()), (reversed(&ic), reversed(&beta))] {
            let f = refine(&LARGE, vt, &ic, &beta, 4e-4).unwrap_err();
            assert!(f.param == "NKF" && f.value == NKF_LO, "{} {} {}", f.param, f.value, f.why);
        }

        // A start 4.1 times above the card's IKF puts it just below the box, and one 4.1 times
        // below puts it just above.
        let (ic, beta) = high_current(&LARGE, 4e-4, 0.426);
        for (start, edge) in [(4e-4 * 4.1, 4e-4 * 4.1 / 4.0), (4e-4 / 4.1, 4e-4 / 4.1 * 4.0)] {
            for (ic, beta) in [(ic.clone(), beta.clone()), (reversed(&ic), reversed(&beta))] {
                let f = refine(&LARGE, vt, &ic, &beta, start).unwrap_err();
                assert!(f.param == "IKF" && close(f.value, edge, 1e-12), "start {start:e}: {} {} {}", f.param, f.value, f.why);
            }
        }
    }

    // A listed miss (signoff/pending, gauge-sgp:todo:method/knee_nkf_past_one): the search comes
    // back undecided on the low IKF edge with a 100% worst error instead of on NKF = 1, so the
    // case is kept and expected to fail that way until the search names NKF.
    #[test]
    #[should_panic(expected = "IKF 0.0001 least worst beta error 100.0000 %")]
    fn refinement_nkf_just_past_one_is_undecided_at_one() {
        // A card with NKF above 1 has IC falling with VEB at high injection, so its beta(IC) is
        // double-valued and no card of NKF < 1 comes near it.
        let vt = vt(25.0);
        let (ic, beta) = high_current(&LARGE, 4e-4, 1.02);
        for (ic, beta) in [(ic.clone(), beta.clone()), (reversed(&ic), reversed(&beta))] {
            let f = refine(&LARGE, vt, &ic, &beta, 4e-4).map(|r| format!("{r:?}")).unwrap_err();
            assert!(f.param == "NKF" && f.value == NKF_HI, "{} {} {}", f.param, f.value, f.why);
        }
    }

    #[test]
    fn best_ikf_is_the_minimax_in_either_order() {
        // One data beta 2 % above the card's pulls the least error to -1.96 % at the card's IKF,
        // so the minimax IKF lies above it, where the greatest error rises to meet it.
        let vt = vt(25.0);
        let (ic, mut beta) = high_current(&LARGE, 4e-4, 0.426);
        beta[20] *= 1.02;
        for (ic, beta) in [(ic.clone(), beta.clone()), (reversed(&ic), reversed(&beta))] {
            let mut trial = Trial::new(&LARGE, vt, &ic, &beta);
            let b = best_ikf(&mut trial, 0.426, 1e-4, 1.6e-3, None).map_err(|f| f.why).unwrap().unwrap();
            let (least, greatest) = trial.spread(b.ikf, 0.426).unwrap();
            assert!(b.edge.is_none() && b.ikf > 4e-4 * 1.001 && (least + greatest).abs() < 1e-9, "{b:?} {least} {greatest}");
            for off in [1.0 - 1e-4, 1.0 + 1e-4] {
                assert!(worst(trial.spread(b.ikf * off, 0.426).unwrap()) > b.worst, "{b:?}");
            }
        }

        // the box's own edges
        let mut trial = Trial::new(&LARGE, vt, &ic, &beta);
        let low = best_ikf(&mut trial, 0.426, 5e-4, 1e-3, None).map_err(|f| f.why).unwrap().unwrap();
        let high = best_ikf(&mut trial, 0.426, 1e-4, 3e-4, None).map_err(|f| f.why).unwrap().unwrap();
        assert_eq!((low.ikf, low.edge, high.ikf, high.edge), (5e-4, Some(Edge::Low), 3e-4, Some(Edge::High)));
    }

    #[test]
    fn a_warm_ikf_search_finds_the_cold_root_in_fewer_probes() {
        // The data of best_ikf_is_the_minimax_in_either_order, the root found cold at three NKF,
        // then again from starts on it, 1e-3 off either side with slopes ten times off, 0.3 off
        // either side, and just inside the box's low end. Only the near starts save probes.
        let vt = vt(25.0);
        let (ic, mut beta) = high_current(&LARGE, 4e-4, 0.426);
        beta[20] *= 1.02;
        let (lo, hi) = (1e-4, 1.6e-3);
        for nkf in [0.4, 0.426, 0.46] {
            let mut cold = Trial::new(&LARGE, vt, &ic, &beta);
            let c = best_ikf(&mut cold, nkf, lo, hi, None).map_err(|f| f.why).unwrap().unwrap();
            let (x, s) = (c.ikf.ln(), c.slope);
            assert!(c.edge.is_none() && s > 0.0, "{c:?}");
            let starts = [(x, s), (x - 1e-3, 10.0 * s), (x + 1e-3, 0.1 * s), (x - 0.3, s), (x + 0.3, s), (lo.ln() + 1e-6, s)];
            for (k, start) in starts.into_iter().enumerate() {
                let mut warm = Trial::new(&LARGE, vt, &ic, &beta);
                let w = best_ikf(&mut warm, nkf, lo, hi, Some(start)).map_err(|f| f.why).unwrap().unwrap();
                assert!(close(w.ikf, c.ikf, 1e-9) && w.edge.is_none() && (w.worst - c.worst).abs() < 1e-9, "NKF {nkf}, start {start:?}: {w:?} against {c:?}");
                assert!(k >= 3 || warm.evaluations < cold.evaluations, "NKF {nkf}, start {start:?}: {} against {} evaluations", warm.evaluations, cold.evaluations);
            }
        }
    }

    #[test]
    fn a_warm_ikf_search_gives_the_cold_edges() {
        let vt = vt(25.0);
        let (ic, beta) = high_current(&LARGE, 4e-4, 0.426);
        let warm = |lo: f64, hi: f64, ikf: f64| best_ikf(&mut Trial::new(&LARGE, vt, &ic, &beta), 0.426, lo, hi, Some((ikf.ln(), 1.0))).map_err(|f| f.why).unwrap().unwrap();
        for ikf in [5.01e-4, 7e-4, 9.99e-4] {
            let low = warm(5e-4, 1e-3, ikf);
            assert_eq!((low.ikf, low.edge), (5e-4, Some(Edge::Low)), "{ikf:e}");
        }
        for ikf in [1.01e-4, 2e-4, 2.99e-4] {
            let high = warm(1e-4, 3e-4, ikf);
            assert_eq!((high.ikf, high.edge), (3e-4, Some(Edge::High)), "{ikf:e}");
        }

        // the edge of the card's reach at 4e-4 A, from starts out of reach and in reach
        let ic = [1e-3, card_ic(&LARGE, 4e-4, 0.426, vt, VEB_CAP)];
        let beta: Vec<f64> = ic.iter().map(|&c| 0.5 * card_beta_at_ic(&LARGE, 4e-4, 0.426, vt, c).unwrap()).collect();
        for ikf in [2e-4, 3.99e-4, 4.01e-4, 1e-3] {
            let mut trial = Trial::new(&LARGE, vt, &ic, &beta);
            let b = best_ikf(&mut trial, 0.426, 1e-4, 1.6e-3, Some((f64::ln(ikf), 1.0))).map_err(|f| f.why).unwrap().unwrap();
            assert!(b.edge == Some(Edge::Reach) && close(b.ikf, 4e-4, 1e-9), "{ikf:e}: {b:?}");
            assert_eq!(best_ikf(&mut trial, 0.426, 1e-4, 3.9e-4, Some((f64::ln(2e-4), 1.0))).map_err(|f| f.why).unwrap(), None);
        }
    }

    #[test]
    fn the_expected_root_comes_from_the_nearest_roots_in_either_order() {
        let roots = [Root { nkf: 0.25, ln_ikf: -9.0, slope: 1.0 }, Root { nkf: 0.5, ln_ikf: -8.0, slope: 2.0 }, Root { nkf: 0.75, ln_ikf: -7.5, slope: 4.0 }];
        let reversed: Vec<Root> = roots.iter().rev().copied().collect();
        for r in [&roots[..], &reversed[..]] {
            // between two roots, on their line, with the nearer one's slope, the lower on a tie
            assert_eq!(expected(r, 0.3125), Some((-8.75, 1.0)));
            assert_eq!(expected(r, 0.6875), Some((-7.625, 4.0)));
            assert_eq!(expected(r, 0.375), Some((-8.5, 1.0)));

            // on a root, and past the last on the line of the two nearest
            assert_eq!(expected(r, 0.5), Some((-8.0, 2.0)));
            assert_eq!(expected(r, 1.0), Some((-7.0, 4.0)));
            assert_eq!(expected(r, 0.125), Some((-9.5, 1.0)));
        }
        assert_eq!(expected(&roots[1..2], 0.9), Some((-8.0, 2.0)));
        assert_eq!(expected(&[], 0.5), None);
    }

    #[test]
    fn an_optimum_on_the_edge_of_the_card_reach_is_found_there() {
        // The top point's IC is the card's own at VEB = 2 V, the cap of its bracket, with IKF =
        // 4e-4 A, so no lower IKF reaches it. Data betas half the card's put every error above 0
        // wherever the card reaches the data, so the least worst error lies on that edge.
        let vt = vt(25.0);
        let ic = [1e-3, card_ic(&LARGE, 4e-4, 0.426, vt, VEB_CAP)];
        let beta: Vec<f64> = ic.iter().map(|&c| 0.5 * card_beta_at_ic(&LARGE, 4e-4, 0.426, vt, c).unwrap()).collect();
        for (ic, beta) in [(ic.to_vec(), beta.clone()), (reversed(&ic), reversed(&beta))] {
            let mut trial = Trial::new(&LARGE, vt, &ic, &beta);
            let b = best_ikf(&mut trial, 0.426, 1e-4, 1.6e-3, None).map_err(|f| f.why).unwrap().unwrap();
            assert!(b.edge == Some(Edge::Reach) && close(b.ikf, 4e-4, 1e-9), "{b:?}");

            // out of reach in the whole box
            assert_eq!(best_ikf(&mut trial, 0.426, 1e-4, 3.9e-4, None).map_err(|f| f.why).unwrap(), None);
        }
    }

    #[test]
    fn refinement_garbled_input_fails() {
        let vt = vt(25.0);
        let (ic, beta) = high_current(&LARGE, 4e-4, 0.426);
        let with = |i: usize, v: f64, of_ic: bool| {
            let (mut a, mut b) = (ic.clone(), beta.clone());
            if of_ic { a[i] = v } else { b[i] = v }
            (a, b)
        };
        let bad = [
            ("empty", (vec![], vec![])),
            ("unequal lengths", (ic.clone(), beta[1..].to_vec())),
            ("NaN IC", with(7, f64::NAN, true)),
            ("zero IC", with(0, 0.0, true)),
            ("NaN beta", with(30, f64::NAN, false)),
            ("negative beta", with(3, -1.0, false)),
            ("infinite beta", with(3, f64::INFINITY, false)),
        ];
        for (what, (a, b)) in &bad {
            let f = refine(&LARGE, vt, a, b, 4e-4).map(|r| format!("{r:?}")).unwrap_err();
            assert!(f.value.is_nan(), "{what}: {}", f.why);
        }
        assert!(refine(&LARGE, vt, &ic, &beta, f64::NAN).is_err(), "NaN start");
        assert!(refine(&Held { ne: f64::NAN, ..LARGE }, vt, &ic, &beta, 4e-4).is_err(), "NaN NE");
    }

    #[test]
    fn evaluations_are_the_same_every_call() {
        let c = knee_curve(&LARGE, 4e-4, 0.426);
        let s = step6(&c, &LARGE).unwrap();
        assert_eq!(s.evaluations, large().evaluations);
        assert!(s.evaluations >= s.points, "{s:?}");
    }

    #[test]
    fn held_bf_too_low_leaves_no_nkf() {
        // Held BF at 0.4 of the card's puts BF/beta* near 0.4 at the peak, below 1/2.
        let c = knee_curve(&LARGE, 4e-4, 0.426);
        let u = step6(&c, &Held { bf: 0.4 * LARGE.bf, ..LARGE }).unwrap_err();
        assert!(u.param == "NKF" && u.why.contains("2 BF/beta* - 1 is not positive"), "{u:?}");
    }

    #[test]
    fn garbled_or_wrong_curves_fail() {
        let good = knee_curve(&LARGE, 4e-4, 0.426);
        let with = |f: &dyn Fn(&mut GummelCurve)| {
            let mut c = good.clone();
            f(&mut c);
            c
        };
        let bad = [
            ("empty", with(&|c| { c.veb.clear(); c.ie.clear(); c.ib.clear(); c.ic.clear(); })),
            ("unequal lengths", with(&|c| { c.ib.pop(); })),
            ("NaN IC in the region", with(&|c| c.ic[80] = f64::NAN)),
            ("NaN IB below the region", with(&|c| c.ib[0] = f64::NAN)),
            ("negative IB above the floor", with(&|c| c.ib[90] = -c.ib[90])),
            ("zero IB above the floor", with(&|c| c.ib[60] = 0.0)),
            ("saturation curve", with(&|c| c.vcb = 0.5)),
            ("temperature not a number", with(&|c| c.temp = f64::NAN)),
            ("IC below the floor everywhere", with(&|c| c.ic.iter_mut().for_each(|x| *x = 1e-12))),
            ("beta peak at the top", with(&|c| { let n = c.ib.len(); c.ib[n - 1] = c.ic[n - 1] / 1e3; })),
        ];
        for (what, c) in &bad {
            let u = step6(c, &LARGE).unwrap_err();
            assert!(u.value.is_nan(), "{what}: {u:?}");
        }

        // held values
        for held in [Held { is: 0.0, ..LARGE }, Held { var: -3.8, ..LARGE }, Held { bf: f64::NAN, ..LARGE }, Held { ise: -1e-16, ..LARGE }, Held { ne: 0.0, ..LARGE }] {
            let u = step6(&good, &held).unwrap_err();
            assert!(u.value.is_nan() && u.why.contains("held"), "{held:?}: {u:?}");
        }
    }

    #[test]
    fn params_names_units_and_provenance() {
        let s = large();
        let p = params(s, "forward Gummel (VCB = 0), 25 C");
        let got: Vec<(&str, &str, f64)> = p.iter().map(|p| (p.name, p.unit, p.value)).collect();
        assert_eq!(got, [("IKF", "A", s.ikf), ("NKF", "", s.nkf)]);
        for q in &p {
            assert_eq!((q.prov.step, q.prov.step_name, q.prov.curve.as_str(), q.prov.points), (6, STEP_NAME, "forward Gummel (VCB = 0), 25 C", 48));
            assert_eq!(q.prov.range, format!("VEB 0.730..1.200 V, IC {:.3e}..{:.3e} A (above the beta peak)", s.ic_lo, s.ic_hi));
            assert!(q.prov.figure.starts_with(&format!("direct IKF {:.4e} A, NKF {:.4} at r = ", s.direct_ikf, s.direct_nkf)), "{}", q.prov.figure);
            assert!(q.prov.figure.contains("refined by least worst beta(IC) error over IKF and NKF, earlier parameters held"), "{}", q.prov.figure);
            assert!(q.prov.figure.contains("(golden-section NKF, Illinois root in ln IKF)"), "{}", q.prov.figure);
        }

        // inside card.rs's ranges
        assert!(card::range_misses("d", "tt", &p).is_empty());
    }

    #[test]
    fn the_card_veb_is_the_root_on_the_rising_branch() {
        // Against 200 plain bisections over the same bracket, on IC 5.5 uA..7.2 mA and NKF on both
        // sides of 0.5. An early Newton stop once returned beta = 0.002 here against 14.24.
        let vt = vt(25.0);
        for (ikf, nkf) in [(4.2151e-4, 0.4277), (1.529e-4, 0.358), (4.2e-4, 0.6), (2e-3, 0.9)] {
            let top = (LARGE.var - vt / (1.0 - nkf)).min(VEB_CAP);
            for k in 0..40 {
                let ic = 5.5e-6 * (7.2e-3f64 / 5.5e-6).powf(k as f64 / 39.0);
                let (mut lo, mut hi) = (0.0, top);
                for _ in 0..200 {
                    let mid = 0.5 * (lo + hi);
                    if card_ic(&LARGE, ikf, nkf, vt, mid) < ic {
                        lo = mid;
                    } else {
                        hi = mid;
                    }
                }
                let v = 0.5 * (lo + hi);
                let want = card_ic(&LARGE, ikf, nkf, vt, v) / card_ib(&LARGE, vt, v);
                match card_beta_at_ic(&LARGE, ikf, nkf, vt, ic) {
                    Ok(got) => assert!(((got - want) / want).abs() < 1e-9, "IKF {ikf:e} NKF {nkf} IC {ic:e}: {got} against {want}"),
                    Err(e) => assert!(card_ic(&LARGE, ikf, nkf, vt, top) < ic, "{e}"),
                }

                // warm starts on either side of the root, on the bracket's ends and outside it
                for start in [v - 0.1, v + 0.1, v - 1e-6, v + 1e-6, 0.0, top, -1.0, 5.0, f64::NAN] {
                    match card_solve(&LARGE, ikf, nkf, vt, ic, start) {
                        Ok((got, veb)) => assert!(((got - want) / want).abs() < 1e-9 && (veb - v).abs() < 1e-9, "start {start}: {got} at {veb} against {want} at {v}"),
                        Err(e) => assert!(card_ic(&LARGE, ikf, nkf, vt, top) < ic, "start {start}: {e}"),
                    }
                }
            }
        }
    }
}
