// =============================================================================
// floor.rs    Floor of an NF = 1 card on the DC fit grid
// =============================================================================

use crate::bench::{self, Early, Gummel, Output};
use crate::card::{self, Param};
use crate::error::CantRun;
use crate::fit::{self, Bound};
use crate::flow::vt;
use crate::playback;
use crate::kit;
use crate::limits;
use crate::report::Judged;
use crate::run;
use crate::sgp::{self, Card};
use std::cell::RefCell;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// the free parameters, in the card's order
pub const FREE: [&str; 14] = ["IS", "VAR", "BF", "ISE", "NE", "VAF", "IKF", "NKF", "BR", "RE", "RC", "RB", "RBM", "IRB"];

/// Count limit of the whole search, in card evaluations on the fit grid. A search that reaches it
/// is undecided.
pub const EVALUATIONS: usize = 12_000;

/// Convergence of a stage: the relative change of its sum of squares and of its step. A change of
/// 1e-6 in the sum moves the worst error by far less than the figures' two decimals.
pub const TOL: f64 = 1e-6;

/// A stage has settled, and stops, when its least worst error has not fallen by SETTLE_REL below
/// its value at the last such fall in SETTLE_WINDOW evaluations (twenty Jacobians of the 14 parameters). On the kit the
/// last stages creep: the small ss card's p = 64 went from 0.2806 to 0.2776 of the bound in 4499
/// evaluations, 0.015 percentage point of the figure.
pub const SETTLE_WINDOW: usize = 600;
pub const SETTLE_REL: f64 = 2e-3;

/// Count of a stage before the last. Such a stage only leads the next one in, so one that reaches
/// its cap hands its best card on; the last stage has what is left of EVALUATIONS, and the floor
/// is decided only when the last stage converges within it. On the kit the first stage creeps
/// along a flat valley of its sum of squares for thousands of evaluations while its worst error
/// grows.
pub const STAGE_CAP: usize = 1500;

/// exponents of the stages
pub const STAGES: [f64; 6] = [2.0, 4.0, 8.0, 16.0, 32.0, 64.0];

/// Least scale of a stage's errors, over the bound. Below it a floor is zero to the figures' digits.
pub const SCALE_MIN: f64 = 1e-3;

/// A trial residual is held below this, so that the sum of squares stays a number; such a trial
/// is far worse than the stage's start and the least squares turns it down.
pub const RESIDUAL_MAX: f64 = 1e150;

/// sgp.rs against ngspice on the floor card's fit points, relative, at most
pub const AGREEMENT: f64 = 1e-3;

/// IRB where the flow's card has none (step 10's nested form): a base current of the forward
/// Gummel's top on both devices
pub const IRB_START: f64 = 1e-6;

// -----------------------------------------------------------------------------
// Fit points and their figure rules
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bench {
    Forward,
    /// beta at the kit's IC on the forward curve
    Beta,
    Saturation,
    Early,
    Output,
}

/// what a bench forces
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bias {
    Veb { veb: f64, vcb: f64 },
    Ic { ic: f64, vcb: f64 },
    Ib { ib: f64, vec: f64 },
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Current {
    Ic,
    Ib,
    Ie,
    Beta,
}

impl Current {
    pub fn name(self) -> &'static str {
        match self {
            Current::Ic => "IC",
            Current::Ib => "IB",
            Current::Ie => "IE",
            Current::Beta => "beta",
        }
    }
    fn of(self, p: &sgp::Point) -> f64 {
        match self {
            Current::Ic => p.ic,
            Current::Ib => p.ib,
            Current::Ie => p.ie,
            Current::Beta => p.ic / p.ib,
        }
    }
}

/// one judged value of the kit at a point
#[derive(Debug, Clone, PartialEq)]
pub struct Target {
    pub current: Current,
    pub kit: f64,
    /// playback figure, e.g. "ib_err_pct"
    pub figure: &'static str,
    /// its bound, in percent
    pub bound: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub bench: Bench,
    pub bias: Bias,
    pub targets: Vec<Target>,
}

/// points solved in order, each started from the one before
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub name: String,
    pub points: Vec<Point>,
}

/// bounds of the DC figures, in percent
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bounds {
    pub ic: f64,
    pub ib: f64,
    pub beta: f64,
}

fn target(current: Current, kit: f64, b: &Bounds) -> Target {
    let (figure, bound) = match current {
        Current::Ic | Current::Ie => ("ic_err_pct", b.ic),
        Current::Ib => ("ib_err_pct", b.ib),
        Current::Beta => ("beta_err_pct", b.beta),
    };
    Target { current, kit, figure, bound }
}

fn finite_or(what: &str, values: &[&[f64]]) -> Result<(), CantRun> {
    for v in values {
        if let Some(i) = v.iter().position(|x| !x.is_finite()) {
            return crate::cant!("{what}: the kit's value {i} is {}", v[i]);
        }
    }
    Ok(())
}

/// The kit's fit points at 25 C under the playback's rules: forward IC and IB at equal VEB where
/// IC >= IC_FLOOR, beta at equal IC; saturation IB everywhere, IC where abs(IC) >= abs(IB) and IE
/// where abs(IE) >= abs(IB); Early IC at every point; output IC where abs(IC) >= abs(IB), IE
/// elsewhere, at VEC >= OUTPUT_VEC_MIN. A point lacking from a grid, or a current that is not a
/// number, is an error.
pub fn fit_points(gummel: &Gummel, early: &Early, output: &Output, b: &Bounds) -> Result<Vec<Curve>, CantRun> {
    let t = bench::CV_TEMP;
    let mut curves = Vec::new();

    // forward
    let grid = bench::gummel_fit_grid();
    let fw = gummel.forward(t)?.select(&grid);
    if fw.veb.len() != grid.len() {
        return crate::cant!("the kit's forward Gummel holds {} of the {} fit points", fw.veb.len(), grid.len());
    }
    finite_or("forward Gummel", &[&fw.ic, &fw.ib])?;
    let keep: Vec<usize> = (0..fw.veb.len()).filter(|&i| fw.ic[i] >= bench::IC_FLOOR).collect();
    if keep.is_empty() {
        return crate::cant!("the kit's forward Gummel has no fit point with IC >= {:e} A", bench::IC_FLOOR);
    }
    curves.push(Curve {
        name: "forward Gummel (VCB = 0)".into(),
        points: keep.iter().map(|&i| Point { bench: Bench::Forward, bias: Bias::Veb { veb: fw.veb[i], vcb: 0.0 }, targets: vec![target(Current::Ic, fw.ic[i], b), target(Current::Ib, fw.ib[i], b)] }).collect(),
    });
    curves.push(Curve {
        name: "forward Gummel (VCB = 0)".into(),
        points: keep.iter().map(|&i| Point { bench: Bench::Beta, bias: Bias::Ic { ic: fw.ic[i], vcb: 0.0 }, targets: vec![target(Current::Beta, fw.ic[i] / fw.ib[i], b)] }).collect(),
    });

    // saturation
    let grid = bench::saturation_fit_veb();
    let sat = gummel.saturation(t)?.select(&grid);
    if sat.veb.len() != grid.len() {
        return crate::cant!("the kit's saturation Gummel holds {} of the {} fit points", sat.veb.len(), grid.len());
    }
    finite_or("saturation Gummel", &[&sat.ie, &sat.ib, &sat.ic])?;
    if let Some(i) = (0..sat.veb.len()).find(|&i| sat.veb[i] > playback::SATURATION_WINDOW_VEB && !(sat.ic[i] > 0.0)) {
        return crate::cant!("the kit's saturation IC = {:e} A at VEB = {:.3} V is not positive (review H8)", sat.ic[i], sat.veb[i]);
    }
    curves.push(Curve {
        name: "saturation Gummel (VCB = +0.5 V)".into(),
        points: (0..sat.veb.len())
            .map(|i| {
                let mut targets = vec![target(Current::Ib, sat.ib[i], b)];
                if sat.ic[i].abs() >= sat.ib[i].abs() {
                    targets.push(target(Current::Ic, sat.ic[i], b));
                }
                if sat.ie[i].abs() >= sat.ib[i].abs() {
                    targets.push(target(Current::Ie, sat.ie[i], b));
                }
                Point { bench: Bench::Saturation, bias: Bias::Veb { veb: sat.veb[i], vcb: bench::SATURATION_VCB }, targets }
            })
            .collect(),
    });

    // Early
    for veb in bench::EARLY_VEB_FIT {
        let c = early.at(veb)?;
        finite_or("Early", &[&c.ic])?;
        curves.push(Curve {
            name: format!("Early (VEB = {veb:.2} V)"),
            points: (0..c.vcb.len()).map(|i| Point { bench: Bench::Early, bias: Bias::Veb { veb, vcb: c.vcb[i] }, targets: vec![target(Current::Ic, c.ic[i], b)] }).collect(),
        });
    }

    // output
    for ib in bench::OUTPUT_IB_FIT {
        let c = output.at(ib)?;
        finite_or("output", &[&c.ic, &c.ib, &c.ie])?;
        let points: Vec<Point> = (0..c.vec.len())
            .filter(|&i| c.vec[i] >= playback::OUTPUT_VEC_MIN - 1e-9)
            .map(|i| {
                let t = if c.ic[i].abs() >= c.ib[i].abs() { target(Current::Ic, c.ic[i], b) } else { target(Current::Ie, c.ie[i], b) };
                Point { bench: Bench::Output, bias: Bias::Ib { ib: c.ib_forced, vec: c.vec[i] }, targets: vec![t] }
            })
            .collect();
        if points.is_empty() {
            return crate::cant!("the kit's output curve at IB = {ib:e} A has no point at VEC >= {} V", playback::OUTPUT_VEC_MIN);
        }
        curves.push(Curve { name: format!("output (IB = {:.0} nA)", ib * 1e9), points });
    }

    for c in &curves {
        for p in &c.points {
            if let Some(t) = p.targets.iter().find(|t| !(t.kit.is_finite() && t.kit != 0.0)) {
                return crate::cant!("{}: the kit's {} is {:e}, which can't be a relative error's base", c.name, t.current.name(), t.kit);
            }
        }
    }
    Ok(curves)
}

pub fn where_text(curve: &Curve, p: &Point, t: &Target) -> String {
    let bias = match p.bias {
        Bias::Veb { veb, vcb } if p.bench == Bench::Early => format!("VEB = {veb:.3} V, VCB = {vcb:.3} V"),
        Bias::Veb { veb, .. } => format!("VEB = {veb:.3} V"),
        Bias::Ic { ic, .. } => format!("IC = {ic:.3e} A"),
        Bias::Ib { vec, .. } => format!("VEC = {vec:.3} V"),
    };
    format!("{} {} at {bias}, 25 C", curve.name, t.current.name())
}

// -----------------------------------------------------------------------------
// The card on the fit points
// -----------------------------------------------------------------------------

/// the card solved at every point, curve by curve
pub fn solve(card: &Card, curves: &[Curve]) -> Result<Vec<Vec<sgp::Point>>, String> {
    let t = vt(bench::CV_TEMP);
    let mut out = Vec::with_capacity(curves.len());
    for c in curves {
        let mut start = None;
        let mut solved = Vec::with_capacity(c.points.len());
        for p in &c.points {
            let s = match p.bias {
                Bias::Veb { veb, vcb } => sgp::at_veb_vcb(card, t, veb, vcb, start),
                Bias::Ic { ic, vcb } => sgp::at_ic_vcb(card, t, ic, vcb, start),
                Bias::Ib { ib, vec } => sgp::at_ib_vec(card, t, ib, vec, start),
            };
            // A warm start that fails is tried once from the solver's own start.
            let s = match s {
                Err(_) if start.is_some() => match p.bias {
                    Bias::Veb { veb, vcb } => sgp::at_veb_vcb(card, t, veb, vcb, None),
                    Bias::Ic { ic, vcb } => sgp::at_ic_vcb(card, t, ic, vcb, None),
                    Bias::Ib { ib, vec } => sgp::at_ib_vec(card, t, ib, vec, None),
                },
                s => s,
            }?;
            start = Some([s.veb_i, s.vcb_i]);
            solved.push(s);
        }
        out.push(solved);
    }
    Ok(out)
}

/// (card - kit)/kit over the target's bound, one a target, in the curves' order
pub fn errors(card: &Card, curves: &[Curve]) -> Result<Vec<f64>, String> {
    let solved = solve(card, curves)?;
    let mut e = Vec::new();
    for (c, s) in curves.iter().zip(&solved) {
        for (p, sp) in c.points.iter().zip(s) {
            for t in &p.targets {
                let v = t.current.of(sp);
                if !v.is_finite() {
                    return Err(format!("{}: the card's {} is {v}", where_text(c, p, t), t.current.name()));
                }
                e.push(100.0 * (v - t.kit) / t.kit / t.bound);
            }
        }
    }
    Ok(e)
}

/// the largest abs(e) and its index; the first of equals
pub fn worst(e: &[f64]) -> Option<(f64, usize)> {
    let mut w: Option<(f64, usize)> = None;
    for (i, v) in e.iter().enumerate() {
        if !v.is_finite() {
            return None;
        }
        if w.map_or(true, |(m, _)| v.abs() > m) {
            w = Some((v.abs(), i));
        }
    }
    w
}

/// the target of a flat index
pub fn nth(curves: &[Curve], k: usize) -> Option<(&Curve, &Point, &Target)> {
    let mut n = 0;
    for c in curves {
        for p in &c.points {
            for t in &p.targets {
                if n == k {
                    return Some((c, p, t));
                }
                n += 1;
            }
        }
    }
    None
}

/// worst error of each figure in percent, with where it occurred, in the order ic, ib, beta
pub fn figure_worsts(curves: &[Curve], e: &[f64]) -> Vec<(&'static str, f64, String)> {
    let mut out: Vec<(&'static str, f64, String)> = Vec::new();
    let mut k = 0;
    for c in curves {
        for p in &c.points {
            for t in &p.targets {
                let pct = e[k].abs() * t.bound;
                match out.iter_mut().find(|o| o.0 == t.figure) {
                    Some(o) if pct > o.1 => *o = (t.figure, pct, where_text(c, p, t)),
                    Some(_) => {}
                    None => out.push((t.figure, pct, where_text(c, p, t))),
                }
                k += 1;
            }
        }
    }
    out.sort_by_key(|o| ["ic_err_pct", "ib_err_pct", "beta_err_pct"].iter().position(|n| *n == o.0));
    out
}

// -----------------------------------------------------------------------------
// Search space
// -----------------------------------------------------------------------------

/// One free parameter as the search sees it: ln of the value, or the value itself for NE, between
/// lo and hi. RBM is searched as ln(RBM/RB), so that RBM <= RB holds at every trial.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Axis {
    pub name: &'static str,
    pub log: bool,
    pub lo: f64,
    pub hi: f64,
}

/// Search range of a parameter inside its range of card.rs: its closed ends where the range has
/// them above 0; below an open end or an end at 0, 1e-12 of the top, which leaves a resistance of
/// 1e-8 Ohm and an RBM of 1e-12 RB. BR's range has no top, and the search stops at BF's, 1e4.
pub const SPAN: f64 = 1e-12;
pub const BR_TOP: f64 = 1e4;

pub fn axes() -> Vec<Axis> {
    FREE.iter()
        .map(|&name| {
            if name == "RBM" {
                return Axis { name, log: true, lo: SPAN.ln(), hi: 0.0 };
            }
            let r = card::range(name).expect("every free parameter has a range");
            let hi = if r.hi.is_finite() { r.hi } else { BR_TOP };
            let lo = if !r.lo_open && r.lo > 0.0 { r.lo } else { hi * SPAN };
            if name == "NE" {
                Axis { name, log: false, lo, hi }
            } else {
                Axis { name, log: true, lo: lo.ln(), hi: hi.ln() }
            }
        })
        .collect()
}

/// The card at a point of the search space. exp(ln hi) may lie an ulp above hi, so each value is
/// held to its range's top (BR_TOP for BR), and RBM to RB.
pub fn card_at(x: &[f64]) -> Card {
    let top = |i: usize| if FREE[i] == "RBM" { 1.0 } else { card::range(FREE[i]).map_or(BR_TOP, |r| if r.hi.is_finite() { r.hi } else { BR_TOP }) };
    let v = |i: usize| (if i == 4 { x[i] } else { x[i].exp() }).min(top(i));
    let rb = v(11);
    Card { is: v(0), var: v(1), bf: v(2), ise: v(3), ne: v(4), vaf: v(5), ikf: v(6), nkf: v(7), br: v(8), re: v(9), rc: v(10), rb, rbm: rb * v(12), irb: v(13) }
}

/// The start in the search space, and the parameters moved to reach it. A start within 1e-3 of
/// its search width from an end, or past it (a flow card rejected for a value out of its range),
/// is moved that far inside, because the bounded least squares never moves a parameter off its
/// end. RBM = RB (step 10's nested form) is on the end of its axis, and starts at 0.973 RB. A
/// value that is not a positive number (NE: not a number) can't start the search.
pub fn start_at(card: &Card) -> Result<(Vec<f64>, Vec<String>), CantRun> {
    let values = [card.is, card.var, card.bf, card.ise, card.ne, card.vaf, card.ikf, card.nkf, card.br, card.re, card.rc, card.rb, card.rbm / card.rb, if card.irb > 0.0 { card.irb } else { IRB_START }];
    let mut x = Vec::new();
    let mut moved = Vec::new();
    for (a, v) in axes().iter().zip(values) {
        let u = if a.log { v.ln() } else { v };
        if !u.is_finite() {
            return crate::cant!("the flow's card has {} = {v:e}, which can't start the floor's search", a.name);
        }
        let m = 1e-3 * (a.hi - a.lo);
        let inside = u.clamp(a.lo + m, a.hi - m);
        if inside != u {
            let shown = |u: f64| if a.log { u.exp() } else { u };
            let what = if a.name == "RBM" { "RBM/RB" } else { a.name };
            moved.push(format!("{what} from {:.5e} to {:.5e}", shown(u), shown(inside)));
        }
        x.push(inside);
    }
    Ok((x, moved))
}

// -----------------------------------------------------------------------------
// Search
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub p: f64,
    pub evaluations: usize,
    /// least worst error after the stage, over the bound
    pub worst: f64,
    /// "converged" (the least squares' own test), "settled" (SETTLE_WINDOW) or "at its count"
    pub end: &'static str,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Floor {
    pub card: Card,
    /// least worst error of every card evaluated, over its bound
    pub worst: f64,
    /// flat index of its target
    pub at: usize,
    pub errors: Vec<f64>,
    pub evaluations: usize,
    pub stages: Vec<Stage>,
    /// None when every stage converged within the count limit
    pub undecided: Option<String>,
    /// trial cards that sgp.rs could not solve at some point, turned down
    pub rejected: usize,
    pub first_rejected: Option<String>,
    /// start values moved inside their search axes
    pub moved: Vec<String>,
}

impl Floor {
    /// n^(1/p) of the last stage: the least worst error of the last stage's card can exceed the
    /// minimax of the n values by this factor, because the stage minimises the sum of abs(e)^p
    pub fn gap(&self) -> f64 {
        let p = self.stages.last().map_or(STAGES[0], |s| s.p);
        (self.errors.len() as f64).powf(1.0 / p)
    }
}

/// The settle rule: the evaluation count and the least worst error at the last fall of more than
/// SETTLE_REL below the value at the fall before.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Settle {
    gained_at: usize,
    gain_ref: f64,
}

impl Settle {
    fn start(at: usize, worst: f64) -> Settle {
        Settle { gained_at: at, gain_ref: worst }
    }
    fn see(&mut self, at: usize, worst: f64) {
        if worst < self.gain_ref * (1.0 - SETTLE_REL) {
            *self = Settle { gained_at: at, gain_ref: worst };
        }
    }
    fn settled(&self, at: usize) -> bool {
        at - self.gained_at >= SETTLE_WINDOW
    }
}

struct Best {
    worst: f64,
    x: Vec<f64>,
    evaluations: usize,
    /// trial cards that sgp.rs could not solve, and the first one's reason
    rejected: usize,
    first_rejected: Option<String>,
    settle: Settle,
    /// the stage stopped by the settle rule
    settled: bool,
}

/// The least worst error of a card with NF = 1 on `curves`, from `start`, within `limit` card
/// evaluations. A stage that reaches the limit leaves the floor undecided, with the best card
/// found so far. A start card that sgp.rs can't solve is Err.
pub fn search(curves: &[Curve], start: &Card, limit: usize) -> Result<Floor, CantRun> {
    let axes = axes();
    let bounds: Vec<Bound> = axes.iter().map(|a| Bound { lo: a.lo, hi: a.hi }).collect();
    let (mut x, moved) = start_at(start)?;
    let e0 = errors(&card_at(&x), curves).map_err(|e| CantRun(format!("floor: the start card can't be solved: {e}")))?;
    let (w0, _) = worst(&e0).ok_or_else(|| CantRun("floor: the start card's errors are not numbers".into()))?;
    let best = RefCell::new(Best { worst: w0, x: x.clone(), evaluations: 1, rejected: 0, first_rejected: None, settle: Settle::start(1, w0), settled: false });
    let n = e0.len();
    let mut stages = Vec::new();
    let mut undecided = None;

    for p in STAGES {
        // The errors are scaled by the least worst error so far, so that |e|^(p/2) stays near 1.
        let scale = best.borrow().worst.max(SCALE_MIN);
        let residuals = |x: &[f64]| -> Option<Vec<f64>> {
            let mut b = best.borrow_mut();
            if b.settle.settled(b.evaluations) {
                b.settled = true;
                return None;
            }
            b.evaluations += 1;
            let e = match errors(&card_at(x), curves) {
                Ok(e) => e,
                // A trial card with no DC solution at some point is turned down by the least
                // squares as a step that made every residual its largest; it is never the floor.
                Err(why) => {
                    b.rejected += 1;
                    b.first_rejected.get_or_insert(format!("{why}, card {:?}", card_at(x)));
                    return Some(vec![RESIDUAL_MAX; n]);
                }
            };
            let (w, _) = worst(&e)?;
            let at = b.evaluations;
            b.settle.see(at, w);
            if w < b.worst {
                b.worst = w;
                b.x = x.to_vec();
            }
            Some(e.iter().map(|v| v.signum() * (v.abs() / scale).powf(p / 2.0).min(RESIDUAL_MAX)).collect())
        };
        let left = limit.saturating_sub(best.borrow().evaluations);
        if left == 0 {
            undecided = Some(format!("the count limit of {limit} card evaluations was reached before the stage p = {p}"));
            break;
        }
        let before = best.borrow().evaluations;
        {
            let mut b = best.borrow_mut();
            b.settle = Settle::start(before, b.worst);
            b.settled = false;
        }
        let last = p == STAGES[STAGES.len() - 1];
        let r = fit::least_squares_with(residuals, &x, &bounds, if last { left } else { left.min(STAGE_CAP) }, fit::Options { tol: Some(TOL), idle_ok: true });
        let b = best.borrow();
        let end = if r.is_ok() { "converged" } else if b.settled { "settled" } else { "at its count" };
        stages.push(Stage { p, evaluations: b.evaluations - before, worst: b.worst, end });
        match r {
            Ok(ls) => x = ls.x,
            Err(_) if b.settled => x = b.x.clone(),
            // A stage before the last that reaches its cap hands its best card on.
            Err(why) if why.contains("not converged within") && !last && b.evaluations < limit => x = b.x.clone(),
            Err(why) if why.contains("not converged within") => {
                undecided = Some(format!("the stage p = {p} reached the count limit of {limit} card evaluations ({why})"));
                break;
            }
            Err(why) => return crate::cant!("floor: the stage p = {p} failed: {why}"),
        }
    }

    let b = best.into_inner();
    let card = card_at(&b.x);
    let e = errors(&card, curves).map_err(|e| CantRun(format!("floor: the floor card can't be solved: {e}")))?;
    let (w, at) = worst(&e).ok_or_else(|| CantRun("floor: the floor card's errors are not numbers".into()))?;
    Ok(Floor { card, worst: w, at, errors: e, evaluations: b.evaluations, stages, undecided, rejected: b.rejected, first_rejected: b.first_rejected, moved })
}

// -----------------------------------------------------------------------------
// sgp.rs against ngspice
// -----------------------------------------------------------------------------

/// ngspice's value of a target's current at its point, from a run of the card on the fit grid
fn ngspice_value(p: &Point, current: Current, gummel: &Gummel, early: &Early, output: &Output) -> Result<f64, CantRun> {
    let t = bench::CV_TEMP;
    let find = |xs: &[f64], x: f64, what: &str| xs.iter().position(|v| (v - x).abs() < 1e-6).ok_or_else(|| CantRun(format!("the card's ngspice run has no {what} point at {x:.3} V")));
    let pick = |ie: &[f64], ib: &[f64], ic: &[f64], i: usize| match current {
        Current::Ic => Ok(ic[i]),
        Current::Ib => Ok(ib[i]),
        Current::Ie => Ok(ie[i]),
        Current::Beta => crate::cant!("beta is compared through IC and IB"),
    };
    match (p.bench, p.bias) {
        (Bench::Forward, Bias::Veb { veb, .. }) => {
            let c = gummel.forward(t)?;
            pick(&c.ie, &c.ib, &c.ic, find(&c.veb, veb, "forward Gummel")?)
        }
        (Bench::Saturation, Bias::Veb { veb, .. }) => {
            let c = gummel.saturation(t)?;
            pick(&c.ie, &c.ib, &c.ic, find(&c.veb, veb, "saturation Gummel")?)
        }
        (Bench::Early, Bias::Veb { veb, vcb }) => {
            let c = early.at(veb)?;
            pick(&c.ie, &c.ib, &c.ic, find(&c.vcb, vcb, "Early")?)
        }
        (Bench::Output, Bias::Ib { ib, vec }) => {
            let c = output.at(ib)?;
            pick(&c.ie, &c.ib, &c.ic, find(&c.vec, vec, "output")?)
        }
        (b, bias) => crate::cant!("a {b:?} point with the bias {bias:?} has no ngspice value"),
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Agreement {
    /// worst relative difference of sgp.rs from ngspice
    pub worst: f64,
    pub at: String,
    pub compared: usize,
}

/// Every judged current of every fit point but beta, from sgp.rs on `card` and from ngspice's run
/// of the card file (`gummel`, `early`, `output`). Beta at equal IC comes from the same IC and IB,
/// so it is not compared apart. More than AGREEMENT anywhere is Err.
pub fn agreement(card: &Card, curves: &[Curve], gummel: &Gummel, early: &Early, output: &Output) -> Result<Agreement, CantRun> {
    let solved = solve(card, curves).map_err(|e| CantRun(format!("floor: sgp.rs can't solve the floor card: {e}")))?;
    let mut w = Agreement { worst: -1.0, at: String::new(), compared: 0 };
    for (c, s) in curves.iter().zip(&solved) {
        if c.points.iter().all(|p| p.bench == Bench::Beta) {
            continue;
        }
        for (p, sp) in c.points.iter().zip(s) {
            for t in &p.targets {
                let ng = ngspice_value(p, t.current, gummel, early, output)?;
                let mine = t.current.of(sp);
                if !(ng.is_finite() && ng != 0.0 && mine.is_finite()) {
                    return crate::cant!("floor: {}: sgp.rs {mine:e}, ngspice {ng:e} can't be compared", where_text(c, p, t));
                }
                let d = ((mine - ng) / ng).abs();
                w.compared += 1;
                if d > w.worst {
                    w.worst = d;
                    w.at = where_text(c, p, t);
                }
            }
        }
    }
    if w.compared == 0 {
        return crate::cant!("floor: no point was compared with ngspice");
    }
    if !(w.worst <= AGREEMENT) {
        return crate::cant!(
            "floor: sgp.rs and ngspice disagree on the floor card by {:.4} % at {} (at most {} % allowed), so the floor's figures can't stand",
            100.0 * w.worst,
            w.at,
            100.0 * AGREEMENT
        );
    }
    Ok(w)
}

// -----------------------------------------------------------------------------
// Card values
// -----------------------------------------------------------------------------

/// the flow's parameters with the floor's DC values in place, IRB written
pub fn floor_params(flow: &[Param], card: &Card) -> Vec<Param> {
    let value = |name: &str| match name {
        "IS" => Some(card.is),
        "VAR" => Some(card.var),
        "BF" => Some(card.bf),
        "ISE" => Some(card.ise),
        "NE" => Some(card.ne),
        "VAF" => Some(card.vaf),
        "IKF" => Some(card.ikf),
        "NKF" => Some(card.nkf),
        "BR" => Some(card.br),
        "RE" => Some(card.re),
        "RC" => Some(card.rc),
        "RB" => Some(card.rb),
        "RBM" => Some(card.rbm),
        "IRB" => Some(card.irb),
        _ => None,
    };
    let prov = |name: &'static str, unit: &'static str| Param {
        name,
        value: value(name).unwrap_or(f64::NAN),
        unit,
        prov: card::Provenance { step: 0, step_name: "floor", curve: "DC fit points at 25 C".into(), range: "minimax".into(), points: 0, figure: String::new() },
    };
    let mut out: Vec<Param> = Vec::new();
    for &n in card::NAMES.iter().chain(card::TEMP_NAMES.iter()) {
        match (value(n), flow.iter().find(|p| p.name == n)) {
            (Some(_), _) => out.push(prov(n, unit(n))),
            (None, Some(p)) => out.push(p.clone()),
            (None, None) => {}
        }
    }
    out
}

// -----------------------------------------------------------------------------
// gauge-sgp floor
// -----------------------------------------------------------------------------

pub fn unit(name: &str) -> &'static str {
    match name {
        "IS" | "ISE" | "IKF" | "IRB" => "A",
        "VAR" | "VAF" | "VJE" | "VJC" => "V",
        "RE" | "RC" | "RB" | "RBM" => "Ohm",
        "CJE" | "CJC" => "F",
        "EG" => "eV",
        "TIKF1" => "1/K",
        "TIKF2" => "1/K^2",
        _ => "",
    }
}

pub fn floor_path(out: &Path, device: &str, section: &str, ext: &str) -> PathBuf {
    out.join("floor").join(device).join(format!("{section}.{ext}"))
}

/// the flow's card of the last fit: the written one, else the rejected one
pub fn flow_card_path(out: &Path, device: &str, section: &str) -> Result<PathBuf, CantRun> {
    for p in [run::card_path(out, device, section), run::rejected_path(out, device, section, "spice")] {
        if p.exists() {
            return Ok(p);
        }
    }
    crate::cant!("no card of the flow, written or rejected, for {device} at {section} under {}; run gauge-sgp fit first", out.display())
}

/// the flow's card file as parameters
pub fn read_flow_card(path: &Path, device: &str) -> Result<Vec<Param>, CantRun> {
    let text = fs::read_to_string(path).map_err(|e| CantRun(format!("{}: {e}", path.display())))?;
    let values = card::read(&text, device).map_err(|e| CantRun(format!("{}: {e}", path.display())))?;
    Ok(values
        .into_iter()
        .map(|(name, value)| Param { name, value, unit: unit(name), prov: card::Provenance { step: 0, step_name: "flow", curve: path.display().to_string(), range: String::new(), points: 0, figure: String::new() } })
        .collect())
}

/// The kit's fit points of the card session: the fit grids of the DC benches at 25 C.
pub fn fit_points_of_card() -> run::Points {
    let sat: Vec<f64> = bench::saturation_fit_veb().iter().map(|v| ((v - bench::SATURATION_VCB) * 1000.0).round() / 1000.0).collect();
    run::Points {
        cv: bench::cv_fit_grid(),
        forward: bench::gummel_fit_grid(),
        saturation: sat,
        gummel_temps: bench::NOMINAL_TEMPS.to_vec(),
        veb: bench::EARLY_VEB_FIT.to_vec(),
        ib: bench::OUTPUT_IB_FIT.to_vec(),
        open_collector: Vec::new(),
        vbe_temps: Vec::new(),
    }
}

pub enum Verdict {
    /// the flow's card holds every DC bound of use case 1: nothing to place
    FlowHolds,
    /// the floor card holds every DC bound and the flow's card does not: the flow's steps fall
    /// short of an NF = 1 card
    FlowShort,
    /// the floor card misses, on a search that can tell: none found from the flow's card
    FormShort { figure: String, value: f64, bound: f64, at: String },
    /// the floor card misses on a search that can't tell
    Undecided(String),
}

impl Verdict {
    pub fn word(&self) -> &'static str {
        match self {
            Verdict::FlowHolds => "flow holds",
            Verdict::FlowShort => "flow short",
            Verdict::FormShort { .. } => "model form short",
            Verdict::Undecided(_) => "undecided",
        }
    }
}

/// What the verdict needs of the search.
#[derive(Debug, Clone, PartialEq)]
pub struct Searched {
    /// the count limit was reached
    pub undecided: Option<String>,
    /// how the last stage ended
    pub last_end: &'static str,
    pub rejected: usize,
    /// least worst error on the fit points, over the bound, and the last stage's gap n^(1/p)
    pub fit_worst: f64,
    pub gap: f64,
}

impl Searched {
    pub fn of(f: &Floor) -> Searched {
        Searched { undecided: f.undecided.clone(), last_end: f.stages.last().map_or("not run", |s| s.end), rejected: f.rejected, fit_worst: f.worst, gap: f.gap() }
    }
}

/// the DC figures of use case 1; the C(V) figures are the flow card's own on both cards
fn dc(j: &[Judged]) -> Vec<Judged> {
    j.iter().filter(|x| !matches!(x.figure.name.as_str(), "cbe_err_pct" | "cbc_err_pct")).cloned().collect()
}

/// The verdict from both cards' judged figures on the unseen points, DC figures only, and the
/// search. A floor card that holds is a card found, so the flow is short whatever the search's
/// end. A floor card that misses says "model form short" only when the last stage converged by the
/// least squares' own test, no trial card was turned down, and the fit points' least worst error
/// is past the bound by more than the last stage's gap; otherwise the floor is undecided.
pub fn verdict(s: &Searched, floor: &[Judged], flow: &[Judged]) -> Verdict {
    let (floor, flow) = (dc(floor), dc(flow));
    let holds = |j: &[Judged]| !j.is_empty() && j.iter().all(|x| x.figure.value <= x.max);
    if holds(&flow) {
        return Verdict::FlowHolds;
    }
    if holds(&floor) {
        return Verdict::FlowShort;
    }
    let Some(w) = worst_judged(&floor) else {
        return Verdict::Undecided("the floor card's playback gave no DC figure".into());
    };
    let mut why = Vec::new();
    if let Some(u) = &s.undecided {
        why.push(u.clone());
    }
    if s.last_end != "converged" {
        why.push(format!("the last stage ended {}, not by the least squares' own test", s.last_end));
    }
    if s.rejected > 0 {
        why.push(format!("{} trial cards were turned down, which may wall off a better card", s.rejected));
    }
    if !(s.fit_worst > s.gap) {
        why.push(format!("the least worst error on the fit points, {:.4} of the bound, is within the last stage's gap of {:.4}", s.fit_worst, s.gap));
    }
    if why.is_empty() {
        Verdict::FormShort { figure: w.figure.name.clone(), value: w.figure.value, bound: w.max, at: w.figure.at.clone() }
    } else {
        Verdict::Undecided(format!("the floor card misses ({} {:.2} % at {}), and {}", w.figure.name, w.figure.value, w.figure.at, why.join("; ")))
    }
}

pub struct Outcome {
    pub verdict: Verdict,
    /// the search reached its count limit
    pub undecided: bool,
    pub line: String,
}

/// worst of judged figures, by value over bound; a figure that is not a number (a card whose
/// beta can't be read at the kit's IC) is the worst
fn worst_judged(j: &[Judged]) -> Option<&Judged> {
    let over = |x: &Judged| if x.figure.value.is_nan() { f64::INFINITY } else { x.figure.value / x.max };
    j.iter().fold(None, |w: Option<&Judged>, x| match w {
        Some(w) if !(over(x) > over(w)) => Some(w),
        _ => Some(x),
    })
}

pub fn floor(ctx: &run::Ctx, device: &str, section: &str) -> Result<Outcome, CantRun> {
    let started = Instant::now();
    let sec = ctx.kit.section(section)?;
    let (card_out, md_out) = (floor_path(&ctx.out, device, section, "spice"), floor_path(&ctx.out, device, section, "md"));
    run::remove(&card_out);
    run::remove(&md_out);

    // the flow's card
    let flow_path = flow_card_path(&ctx.out, device, section)?;
    let flow_params = read_flow_card(&flow_path, device)?;
    let missing: Vec<&str> = card::missing(&flow_params).into_iter().filter(|n| card::NAMES.contains(n)).collect();
    if !missing.is_empty() {
        return crate::cant!("{}: the flow's card lacks {}, so the floor has no start", flow_path.display(), missing.join(", "));
    }
    let flow_card = crate::temperature::dc_card(&flow_params).ok_or_else(|| CantRun(format!("{}: the flow's card lacks a DC parameter", flow_path.display())))?;
    let flow_run = run::card_run_id(&flow_path).ok_or_else(|| CantRun(format!("{}: no run id in the card's header", flow_path.display())))?;

    // the kit's curves and the bounds
    // VEB at IE = 10 uA at 25 C is read beside use case 1: not in the floor's data, not in its verdict
    let at = run::Points { vbe_temps: bench::NOMINAL_TEMPS.to_vec(), ..run::kit_points_nominal() };
    let kit = run::kit_runs(&ctx.runner, &sec.lines.join("\n"), device, section, &at)?;
    let rows = limits::device_rows(&ctx.signoff, device)?;
    let bounds = Bounds { ic: limits::max_of(&rows, "playback.ic_err_pct")?, ib: limits::max_of(&rows, "playback.ib_err_pct")?, beta: limits::max_of(&rows, "playback.beta_err_pct")? };
    let curves = fit_points(&kit.gummel, &kit.early, &kit.output, &bounds)?;
    let targets: usize = curves.iter().flat_map(|c| c.points.iter()).map(|p| p.targets.len()).sum();
    let flow_errors = errors(&flow_card, &curves).map_err(|e| CantRun(format!("the flow's card can't be solved on the fit points: {e}")))?;

    // search
    let searched = Instant::now();
    let f = search(&curves, &flow_card, EVALUATIONS)?;
    let search_s = searched.elapsed().as_secs_f64();
    eprintln!("floor {} {section}: {} card evaluations, {search_s:.1} s, worst {:.4} of the bound", kit::short_name(device), f.evaluations, f.worst);

    // the floor card, checked against ngspice on the fit points
    let params = floor_params(&flow_params, &f.card);
    let range = card::range_misses(device, section, &params);
    if !range.is_empty() {
        return crate::cant!("the floor card leaves its ranges: {}", range.iter().map(|m| m.line()).collect::<Vec<_>>().join("; "));
    }
    let mut h = run::header(ctx, device, section);
    h.study = Some(vec![
        format!("Floor card (architecture section 5b) of {device} at the kit section {section}, written by gauge-sgp."),
        "Generated file: made by `gauge-sgp floor`; do not edit. It is not a card of the flow: its DC".into(),
        "parameters come from a minimax over the fit points, with IKF fitted together with the resistances,".into(),
        format!("started from the flow's card {} (run {}). The C(V) and temperature parameters are the flow card's.", flow_path.display(), short(&flow_run)),
    ]);
    h.notes = Vec::new();
    run::put(&card_out, &card::write(&h, &params, crate::flow::s02_junction_caps::FC))?;
    let ng = run::card_runs(&ctx.runner, &card_out, device, section, &fit_points_of_card())?;
    let agree = match agreement(&f.card, &curves, &ng.gummel, &ng.early, &ng.output) {
        Ok(a) => a,
        Err(e) => {
            run::remove(&card_out);
            return Err(e);
        }
    };

    // both cards played back on the unseen points
    let (floor_figs, flow_figs) = (run::card_figures(&ctx.runner, &kit, &card_out, device, section, true)?, run::card_figures(&ctx.runner, &kit, &flow_path, device, section, true)?);
    let floor_vbe = crate::temperature::judge(&rows, device, section, floor_figs.temps)?.0;
    let flow_vbe = crate::temperature::judge(&rows, device, section, flow_figs.temps)?.0;
    if floor_vbe.len() != 1 || flow_vbe.len() != 1 {
        return crate::cant!("VEB at IE = 10 uA at 25 C: {} figures of the floor card and {} of the flow's, one each expected", floor_vbe.len(), flow_vbe.len());
    }
    let floor_play = run::judge(&rows, device, section, floor_figs.nominal)?;
    let flow_play = run::judge(&rows, device, section, flow_figs.nominal)?;

    let verdict = verdict(&Searched::of(&f), &floor_play.0, &flow_play.0);
    let (floor_dc, flow_dc) = (dc(&floor_play.0), dc(&flow_play.0));
    let fw = worst_judged(&floor_dc).ok_or_else(|| CantRun("the floor card's playback gave no DC figure".into()))?;
    let kw = worst_judged(&flow_dc).ok_or_else(|| CantRun("the flow card's playback gave no DC figure".into()))?;
    let status = match &f.undecided {
        Some(_) => format!(", the floor undecided at its count limit, last value {:.4} of the bound", f.worst),
        None => String::new(),
    };
    let line = format!(
        "FLOOR {} {section} {} (use case 1, DC at 25 C{status}): floor card {} {:.2} % at {} (bound {}); flow card {} {:.2} % at {}; {} card evaluations, {:.1} s; run {}",
        kit::short_name(device),
        verdict.word(),
        fw.figure.name,
        fw.figure.value,
        fw.figure.at,
        fw.max,
        kw.figure.name,
        kw.figure.value,
        kw.figure.at,
        f.evaluations,
        search_s,
        short(&ctx.run_id)
    );

    let md = markdown(&Report {
        device,
        section,
        ctx,
        flow_path: &flow_path,
        flow_run: &flow_run,
        flow_params: &flow_params,
        floor_params: &params,
        curves: &curves,
        targets,
        flow_errors: &flow_errors,
        floor: &f,
        agreement: &agree,
        floor_play: &floor_play.0,
        flow_play: &flow_play.0,
        floor_vbe: &floor_vbe,
        flow_vbe: &flow_vbe,
        verdict: &verdict,
        search_s,
        total_s: started.elapsed().as_secs_f64(),
    });
    run::put(&md_out, &md)?;
    Ok(Outcome { verdict, undecided: f.undecided.is_some(), line })
}

fn short(id: &str) -> &str {
    &id[..id.len().min(8)]
}

// -----------------------------------------------------------------------------
// Report
// -----------------------------------------------------------------------------

struct Report<'a> {
    device: &'a str,
    section: &'a str,
    ctx: &'a run::Ctx,
    flow_path: &'a Path,
    flow_run: &'a str,
    flow_params: &'a [Param],
    floor_params: &'a [Param],
    curves: &'a [Curve],
    targets: usize,
    flow_errors: &'a [f64],
    floor: &'a Floor,
    agreement: &'a Agreement,
    floor_play: &'a [Judged],
    flow_play: &'a [Judged],
    /// VEB at IE = 10 uA at 25 C, outside the verdict
    floor_vbe: &'a [(f64, Judged)],
    flow_vbe: &'a [(f64, Judged)],
    verdict: &'a Verdict,
    search_s: f64,
    total_s: f64,
}

fn markdown(r: &Report) -> String {
    let mut s = String::new();
    let f = r.floor;
    let _ = writeln!(s, "# Floor of an NF = 1 card: {} at {}\n", r.device, r.section);
    let _ = writeln!(s, "Generated file: made by `gauge-sgp floor`; do not edit. Run {} (gauge-sgp {} commit {}).\n", r.ctx.run_id, run::VERSION, run::COMMIT);

    // 1
    let _ = writeln!(s, "## 1. Verdict\n");
    let _ = writeln!(s, "The verdict is taken on the DC figures of use case 1 at 25 C on the unseen points; the C(V) figures are the flow card's own on both cards, and the temperature figures are not run (section 5 gives VEB at IE = 10 uA at 25 C beside it).\n");
    match r.verdict {
        Verdict::FlowHolds => {
            let _ = writeln!(s, "**Flow holds.** The flow's card holds every DC bound of use case 1 at 25 C; the floor says how far below the bounds an NF = 1 card can go here.\n");
        }
        Verdict::FlowShort => {
            let _ = writeln!(s, "**Flow short.** The floor card holds every DC bound of use case 1 at 25 C on the unseen points and the flow's card does not, so a plain SGP card with NF = 1 exists that holds them, and the flow's direct methods fall short of it here.\n");
        }
        Verdict::FormShort { figure, value, bound, at } => {
            let _ = writeln!(
                s,
                "**Model form short.** The least worst card that the search found misses: {figure} {value:.2} % (bound {bound} %) at {at}, {:.2} percentage points over. The search is local, started from the flow's card, so none was found near it; that is not a proof that none exists anywhere.\n",
                value - bound
            );
        }
        Verdict::Undecided(why) => {
            let _ = writeln!(s, "**Undecided.** {why}.\n");
        }
    }
    if let Some(u) = &f.undecided {
        let _ = writeln!(s, "The floor itself is undecided: {u}. Its figures below are those of the best card at the limit, its last value, and not a floor.\n");
    }

    // 2
    let _ = writeln!(s, "## 2. What was run\n");
    let _ = writeln!(s, "The search and its inputs are these.\n");
    let _ = writeln!(s, "| item | value |\n|---|---|");
    let _ = writeln!(s, "| kit | {} (SHA-256 {}) |", r.ctx.kit.path.display(), r.ctx.kit.sha256);
    let _ = writeln!(s, "| ngspice | {} |", r.ctx.runner.version);
    let _ = writeln!(s, "| start | the flow's card {}, run {} |", r.flow_path.display(), r.flow_run);
    let _ = writeln!(s, "| data | the kit's fit points at 25 C: forward Gummel (IC, IB at equal VEB where IC >= {:.0} pA; beta at equal IC), saturation Gummel (IB; IC where abs(IC) >= abs(IB); IE where abs(IE) >= abs(IB)), Early at VEB = {} V (IC), output at IB = {} nA, VEC >= {} V (IC where abs(IC) >= abs(IB), IE elsewhere); {} values in {} curves |", bench::IC_FLOOR * 1e12, bench::EARLY_VEB_FIT.map(|v| format!("{v:.2}")).join(", "), bench::OUTPUT_IB_FIT.map(|i| format!("{:.0}", i * 1e9)).join(", "), playback::OUTPUT_VEC_MIN, r.targets, r.curves.len());
    let _ = writeln!(s, "| objective | the worst relative error over its figure's bound, least over the free parameters {} with NF = 1 and TLEV = 0 |", FREE.join(", "));
    let _ = writeln!(s, "| method | bounded least squares on abs(e)^(p/2), p = {}, each stage started where the last ended; a stage ends converged (relative change {TOL:e}), settled (its least worst error fell by less than {SETTLE_REL} of itself in {SETTLE_WINDOW} evaluations) or at its count; the floor is the least worst of every card evaluated |", STAGES.map(|p| format!("{p}")).join(", "));
    let _ = writeln!(s, "| count limit | {EVALUATIONS} card evaluations, {STAGE_CAP} a stage before the last; used {} |", f.evaluations);
    let _ = writeln!(s, "| start values moved inside their search axes | {} |", if f.moved.is_empty() { "none".to_string() } else { f.moved.join("; ") });
    let _ = writeln!(s, "| least worst on the fit points, over the bound | {:.4}; the last stage's gap n^(1/p) is {:.4}, the factor by which that can exceed the minimax |", f.worst, f.gap());
    let _ = writeln!(s, "| trial cards with no DC solution at some fit point, turned down | {}{} |", f.rejected, f.first_rejected.as_ref().map_or(String::new(), |w| format!("; the first: {w}")));
    let _ = writeln!(s, "| time | search {:.1} s, whole command {:.1} s, one thread |", r.search_s, r.total_s);
    let _ = writeln!(s, "\nThe stages ran as follows.\n");
    let _ = writeln!(s, "| p | card evaluations | end | least worst after it (of the bound) |\n|---|---|---|---|");
    for st in &f.stages {
        let _ = writeln!(s, "| {} | {} | {} | {:.4} |", st.p, st.evaluations, st.end, st.worst);
    }

    // 3
    let _ = writeln!(s, "\n## 3. Parameters\n");
    let _ = writeln!(s, "The floor card takes the flow card's C(V) and temperature parameters unchanged; its DC parameters come from the search, each inside its search range (ln of the value, NE linear, RBM as RBM/RB).\n");
    let _ = writeln!(s, "| parameter | unit | flow card | floor card | floor / flow | search range |\n|---|---|---|---|---|---|");
    let axes = axes();
    for p in r.floor_params {
        let flow = r.flow_params.iter().find(|q| q.name == p.name).map(|q| q.value);
        let range = match axes.iter().find(|a| a.name == p.name) {
            Some(a) if a.name == "RBM" => format!("{:.0e} RB .. RB", a.lo.exp()),
            Some(a) if a.log => format!("{:.1e} .. {:.1e}", a.lo.exp(), a.hi.exp()),
            Some(a) => format!("{} .. {}", a.lo, a.hi),
            None => "flow card's".into(),
        };
        let (fl, ratio) = match flow {
            Some(v) => (format!("{v:.5e}"), format!("{:.4}", p.value / v)),
            None => ("none (nested form)".into(), String::new()),
        };
        let _ = writeln!(s, "| {} | {} | {fl} | {:.5e} | {ratio} | {range} |", p.name, unit(p.name), p.value);
    }

    // 4
    let _ = writeln!(s, "\n## 4. Figures on the fit points (sgp.rs)\n");
    let _ = writeln!(s, "The worst error of each figure on the {} values that the search minimised, from sgp.rs for both cards.\n", r.targets);
    let _ = writeln!(s, "| figure | flow card (%) | where | floor card (%) | where |\n|---|---|---|---|---|");
    let (a, b) = (figure_worsts(r.curves, r.flow_errors), figure_worsts(r.curves, &f.errors));
    for (x, y) in a.iter().zip(&b) {
        let _ = writeln!(s, "| {} | {:.3} | {} | {:.3} | {} |", x.0, x.1, x.2, y.1, y.2);
    }

    // 5
    let _ = writeln!(s, "\n## 5. Figures on the unseen points (ngspice playback)\n");
    let _ = writeln!(s, "Both cards were run by ngspice and played back against the kit by the playback of `gauge-sgp fit`, on the same unseen points; a figure over its bound is marked MISS.\n");
    let _ = writeln!(s, "| figure | bound (%) | flow card (%) | floor card (%) | floor card's worst point |\n|---|---|---|---|---|");
    let mark = |j: &Judged| if j.figure.value <= j.max { format!("{:.3}", j.figure.value) } else { format!("{:.3} MISS", j.figure.value) };
    for (x, y) in r.flow_play.iter().zip(r.floor_play) {
        let _ = writeln!(s, "| {} | {} | {} | {} | {} |", y.figure.name, y.max, mark(x), mark(y), y.figure.at);
    }

    let _ = writeln!(s, "\nVEB at IE = 10 uA at 25 C (use case 2's figure at TNOM) is not in the floor's data and takes no part in the verdict. Both cards ran it, as the table below gives.\n");
    let _ = writeln!(s, "| figure | bound | flow card | floor card | where |\n|---|---|---|---|---|");
    for ((_, x), (_, y)) in r.flow_vbe.iter().zip(r.floor_vbe) {
        let mv = |j: &Judged| if j.figure.value <= j.max { format!("{:.3} mV", j.figure.value) } else { format!("{:.3} mV MISS", j.figure.value) };
        let _ = writeln!(s, "| {} | {} mV | {} | {} | {} |", y.figure.name, y.max, mv(x), mv(y), y.figure.at);
    }

    // 6
    let _ = writeln!(s, "\n## 6. sgp.rs against ngspice on the floor card\n");
    let _ = writeln!(
        s,
        "ngspice ran the floor card's file on the fit points. On {} currents (every judged IC, IB and IE at the benches' own bias), sgp.rs differs from ngspice by {:.2e} at most (bound {:.0e}), at {}. The beta values are IC-forced solves of sgp.rs at VEB values that ngspice did not run, and they are not compared.\n",
        r.agreement.compared, r.agreement.worst, AGREEMENT, r.agreement.at
    );

    // 7
    let _ = writeln!(s, "## 7. Scope\n");
    let _ = writeln!(s, "- The floor card is never written under `build/cards/`: no step of the flow made its values, and it fits IKF together with the resistances.");
    let _ = writeln!(s, "- Its data are the DC benches at 25 C. VEB at IE = 10 uA and the other temperature figures (use case 2) are not in them; section 5 gives VEB at 25 C of both cards, outside the verdict. The C(V) figures are the flow card's own.");
    let _ = writeln!(s, "- The search is local. A verdict of flow short is a card found; a verdict of model form short is a search from the flow's card that found none.");
    s
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::{EarlyCurve, GummelCurve, OutputCurve};

    const B: Bounds = Bounds { ic: 5.0, ib: 5.0, beta: 5.0 };

    fn known() -> Card {
        Card { is: 5.0e-19, var: 1.35, bf: 32.0, ise: 2.4e-17, ne: 1.5, vaf: 240.0, ikf: 1.0e-4, nkf: 0.48, br: 1.0e-3, re: 150.0, rc: 400.0, rb: 500.0, rbm: 60.0, irb: 2.0e-5 }
    }

    /// a kit of the card's own sgp.rs curves on the benches' grids
    fn benches(card: &Card) -> (Gummel, Early, Output) {
        let t = vt(25.0);
        let gummel_curve = |veb: Vec<f64>, vcb: f64| {
            let p: Vec<sgp::Point> = veb.iter().map(|&v| sgp::at_veb_vcb(card, t, v, vcb, None).unwrap()).collect();
            GummelCurve { temp: 25.0, vcb, veb, ie: p.iter().map(|p| p.ie).collect(), ib: p.iter().map(|p| p.ib).collect(), ic: p.iter().map(|p| p.ic).collect() }
        };
        let gummel = Gummel { curves: vec![gummel_curve(bench::gummel_fit_grid(), 0.0), gummel_curve(bench::saturation_fit_veb(), bench::SATURATION_VCB)] };
        let vcb: Vec<f64> = bench::early_vb_grid().iter().map(|v| -v).collect();
        let early = Early {
            curves: bench::EARLY_VEB_FIT
                .iter()
                .map(|&veb| {
                    let p: Vec<sgp::Point> = vcb.iter().map(|&c| sgp::at_veb_vcb(card, t, veb, c, None).unwrap()).collect();
                    EarlyCurve { veb, vcb: vcb.clone(), ie: p.iter().map(|p| p.ie).collect(), ib: p.iter().map(|p| p.ib).collect(), ic: p.iter().map(|p| p.ic).collect() }
                })
                .collect(),
        };
        let vec = bench::output_vec_grid();
        let output = Output {
            curves: bench::OUTPUT_IB_FIT
                .iter()
                .map(|&ib| {
                    let p: Vec<sgp::Point> = vec.iter().map(|&v| sgp::at_ib_vec(card, t, ib, v, None).unwrap()).collect();
                    OutputCurve { ib_forced: ib, vec: vec.clone(), veb: p.iter().map(|p| p.veb).collect(), ie: p.iter().map(|p| p.ie).collect(), ib: p.iter().map(|p| p.ib).collect(), ic: p.iter().map(|p| p.ic).collect() }
                })
                .collect(),
        };
        (gummel, early, output)
    }

    fn points_of(card: &Card) -> Vec<Curve> {
        let (g, e, o) = benches(card);
        fit_points(&g, &e, &o, &B).unwrap()
    }

    #[test]
    fn worst_is_the_largest_magnitude_in_either_order() {
        assert_eq!(worst(&[0.2, -0.9, 0.5]), Some((0.9, 1)));
        assert_eq!(worst(&[0.5, -0.9, 0.2]), Some((0.9, 1)));
        assert_eq!(worst(&[0.9, 0.1]), Some((0.9, 0)));
        assert_eq!(worst(&[0.1, 0.9]), Some((0.9, 1)));
        assert_eq!(worst(&[-0.3, 0.30001]), Some((0.30001, 1)));
        assert_eq!(worst(&[0.30001, -0.3]), Some((0.30001, 0)));
        assert_eq!(worst(&[]), None);
        assert_eq!(worst(&[0.1, f64::NAN]), None);
    }

    #[test]
    fn figure_worsts_pick_the_largest_of_each_figure() {
        let curves = points_of(&known());
        let n: usize = curves.iter().flat_map(|c| c.points.iter()).map(|p| p.targets.len()).sum();
        // one IB error of 0.6 of its bound at the first saturation point, 0.4 at the second; then
        // the same two swapped
        let sat_first = curves.iter().take_while(|c| !c.name.starts_with("saturation")).flat_map(|c| c.points.iter()).map(|p| p.targets.len()).sum::<usize>();
        let second = sat_first + curves.iter().find(|c| c.name.starts_with("saturation")).unwrap().points[0].targets.len();
        for (a, b, at) in [(0.6, 0.4, "VEB = -0.300 V"), (0.4, 0.6, "VEB = -0.290 V")] {
            let mut e = vec![0.0; n];
            e[sat_first] = a;
            e[second] = -b;
            let w = figure_worsts(&curves, &e);
            let ib = w.iter().find(|f| f.0 == "ib_err_pct").unwrap();
            assert!((ib.1 - 3.0).abs() < 1e-12 && ib.2.contains(at) && ib.2.contains("saturation"), "{ib:?}");
        }
    }

    #[test]
    fn the_card_itself_is_a_zero_error_answer() {
        let curves = points_of(&known());
        let e = errors(&known(), &curves).unwrap();
        assert!(worst(&e).unwrap().0 < 1e-6, "{:?}", worst(&e));
    }

    /// sgp.rs's own curves as the kit, the search started 20% off in IS, BF, IKF and RB
    #[test]
    fn a_start_20_percent_off_comes_back_to_zero() {
        let k = known();
        let curves = points_of(&k);
        let start = Card { is: k.is * 1.2, bf: k.bf * 0.8, ikf: k.ikf * 1.2, rb: k.rb * 0.8, ..k };
        let f = search(&curves, &start, EVALUATIONS).unwrap();
        assert!(f.undecided.is_none(), "{f:?}");
        assert!(f.worst * 5.0 <= 0.01, "floor {} % of a 5 % bound", f.worst * 5.0);
    }

    #[test]
    fn the_count_limit_leaves_the_floor_undecided_with_its_last_value() {
        let k = known();
        let curves = points_of(&k);
        let start = Card { is: k.is * 1.2, bf: k.bf * 0.8, ..k };
        let w0 = worst(&errors(&card_at(&start_at(&start).unwrap().0), &curves).unwrap()).unwrap().0;
        let f = search(&curves, &start, 40).unwrap();
        assert!(f.undecided.as_deref().is_some_and(|w| w.contains("count limit of 40")), "{:?}", f.undecided);
        assert!(f.evaluations <= 40 + 1, "{}", f.evaluations);
        assert!(f.worst <= w0 && f.worst > 0.0, "{} against {w0}", f.worst);
    }

    #[test]
    fn a_parameter_pushed_past_its_range_stays_inside() {
        // The kit has no Early effect (VAF infinite), so the search pushes VAF towards the top
        // of its range, 1e4 V, and must stop there.
        let k = Card { vaf: f64::INFINITY, ..known() };
        let curves = points_of(&k);
        let start = Card { vaf: 2000.0, ..known() };
        let f = search(&curves, &start, EVALUATIONS).unwrap();
        let r = card::range("VAF").unwrap();
        assert!(f.card.vaf > 2000.0 && r.holds(f.card.vaf), "VAF {}", f.card.vaf);
        // The search meets trial cards with no DC solution on the way (VAF of a few mV at VCB =
        // +0.5 V), and turns them down.
        assert!(f.rejected > 0 && f.first_rejected.is_some(), "{} trials turned down", f.rejected);
        let params = floor_params(&[], &f.card);
        assert!(card::range_misses("d", "tt", &params).is_empty(), "{:?}", card::range_misses("d", "tt", &params));
    }

    #[test]
    fn every_axis_lies_inside_its_range_at_both_ends() {
        let a = axes();
        for end in [0, 1] {
            let x: Vec<f64> = a.iter().map(|a| if end == 0 { a.lo } else { a.hi }).collect();
            let c = card_at(&x);
            let params = floor_params(&[], &c);
            assert!(card::range_misses("d", "tt", &params).is_empty(), "end {end}: {:?}", card::range_misses("d", "tt", &params));
            assert!(c.rbm <= c.rb);
        }
    }

    #[test]
    fn a_start_outside_its_range_is_moved_inside_and_named() {
        // a flow card rejected for NE = 4.3 and RB above its range
        let start = Card { ne: 4.3, rb: 2e5, rbm: 2e5, irb: 0.0, ..known() };
        let (x, moved) = start_at(&start).unwrap();
        let c = card_at(&x);
        assert!(c.ne < 4.0 && c.rb < 1e5, "{c:?}");
        assert!(moved.iter().any(|m| m.starts_with("NE from 4.3")) && moved.iter().any(|m| m.starts_with("RB from")) && moved.iter().any(|m| m.starts_with("RBM/RB from 1")), "{moved:?}");
        assert!(start_at(&Card { ne: f64::NAN, ..known() }).is_err());
        assert!(start_at(&Card { is: 0.0, ..known() }).is_err());
    }

    #[test]
    fn a_kit_point_missing_or_not_a_number_is_an_error() {
        let (mut g, e, o) = benches(&known());
        g.curves[0].ib[50] = f64::NAN;
        assert!(fit_points(&g, &e, &o, &B).is_err());
        let (mut g, e, o) = benches(&known());
        let c = &mut g.curves[1];
        for x in [&mut c.veb, &mut c.ie, &mut c.ib, &mut c.ic] {
            x.pop();
        }
        assert!(fit_points(&g, &e, &o, &B).is_err());
        let (g, mut e, o) = benches(&known());
        e.curves.remove(1);
        assert!(fit_points(&g, &e, &o, &B).is_err());
    }

    #[test]
    fn the_playback_rules_choose_ic_or_ie() {
        let curves = points_of(&known());
        let sat = curves.iter().find(|c| c.name.starts_with("saturation")).unwrap();
        // Far below VEB = VCB the base carries the collector junction's current and IE is a
        // thousandth of IB: IB alone is judged.
        // Far below VEB = VCB the collector junction's transport current leaves IC above IB and IE
        // a small difference; near VEB = VCB IB alone is judged; above it all three are.
        let kinds = |p: &Point| p.targets.iter().map(|t| t.current).collect::<Vec<_>>();
        assert_eq!(kinds(&sat.points[0]), vec![Current::Ib, Current::Ic]);
        assert!(sat.points.iter().any(|p| kinds(p) == vec![Current::Ib]));
        assert!(sat.points.iter().any(|p| kinds(p) == vec![Current::Ib, Current::Ic, Current::Ie]));
        let (g, _, _) = benches(&known());
        let kit = g.saturation(25.0).unwrap();
        for (i, p) in sat.points.iter().enumerate() {
            assert_eq!(kinds(p).contains(&Current::Ic), kit.ic[i].abs() >= kit.ib[i].abs());
            assert_eq!(kinds(p).contains(&Current::Ie), kit.ie[i].abs() >= kit.ib[i].abs());
        }
        let fw = &curves[0];
        assert!(fw.points.iter().all(|p| p.targets.len() == 2));
        assert!(fw.points.iter().all(|p| p.targets[0].kit >= bench::IC_FLOOR));
    }
    #[test]
    fn the_worst_judged_figure_is_the_largest_over_its_bound_in_either_order() {
        let j = |name: &str, value: f64, max: f64| Judged { figure: playback::Figure { name: name.into(), value, at: name.into(), points: 1 }, max };
        // 4 % of 5 against 0.9 mV of 1: the second is worse over its bound though smaller
        for order in [[0, 1], [1, 0]] {
            let all = [j("ib_err_pct", 4.0, 5.0), j("vbe_err_mv", 0.9, 1.0)];
            let v: Vec<Judged> = order.iter().map(|&i| all[i].clone()).collect();
            assert_eq!(worst_judged(&v).unwrap().figure.name, "vbe_err_mv");
        }
        for order in [[0, 1], [1, 0]] {
            let all = [j("ic_err_pct", 2.0, 5.0), j("ic_err_pct", 2.5, 5.0)];
            let v: Vec<Judged> = order.iter().map(|&i| all[i].clone()).collect();
            assert_eq!(worst_judged(&v).unwrap().figure.value, 2.5);
        }
        for order in [[0, 1], [1, 0]] {
            let all = [j("ic_err_pct", 9.0, 5.0), j("beta_err_pct", f64::NAN, 5.0)];
            let v: Vec<Judged> = order.iter().map(|&i| all[i].clone()).collect();
            assert_eq!(worst_judged(&v).unwrap().figure.name, "beta_err_pct");
        }
        assert!(worst_judged(&[]).is_none());
    }
    #[test]
    fn the_verdict_follows_both_cards_on_the_dc_figures_and_the_search() {
        let j = |name: &str, value: f64| Judged { figure: playback::Figure { name: name.into(), value, at: format!("at {value}"), points: 1 }, max: 5.0 };
        let ib = |v: f64| j("ib_err_pct", v);
        let conclusive = Searched { undecided: None, last_end: "converged", rejected: 0, fit_worst: 1.5, gap: 1.12 };
        let (hold, miss, just_past) = (vec![ib(1.0), ib(4.9)], vec![ib(1.0), ib(9.0)], vec![ib(5.0 + 1e-9)]);

        // the flow's card first, then the floor card
        assert_eq!(verdict(&conclusive, &hold, &hold).word(), "flow holds");
        assert_eq!(verdict(&conclusive, &miss, &hold).word(), "flow holds");
        assert_eq!(verdict(&conclusive, &hold, &miss).word(), "flow short");
        assert_eq!(verdict(&conclusive, &hold, &just_past).word(), "flow short");

        // A card found holds whatever the search's end (review X2).
        let limit = Searched { undecided: Some("count".into()), last_end: "at its count", ..conclusive.clone() };
        assert_eq!(verdict(&limit, &hold, &miss).word(), "flow short");

        // C(V) figures take no part: the flow card's own on both cards (review X1)
        let cv_miss = vec![ib(1.0), j("cbc_err_pct", 6.0)];
        assert_eq!(verdict(&conclusive, &cv_miss, &cv_miss).word(), "flow holds");
        assert_eq!(verdict(&conclusive, &cv_miss, &miss).word(), "flow short");

        // a floor card that misses: the worst over its bound, in either order
        for floor in [miss.clone(), vec![ib(9.0), ib(1.0)], just_past.clone()] {
            match verdict(&conclusive, &floor, &miss) {
                Verdict::FormShort { value, .. } => assert_eq!(value, floor.iter().map(|x| x.figure.value).fold(0.0, f64::max)),
                v => panic!("{}", v.word()),
            }
        }
        assert_eq!(verdict(&conclusive, &[j("beta_err_pct", f64::NAN)], &miss).word(), "model form short");

        // ... and undecided on a search that can't tell (review X3, X4)
        for s in [
            limit.clone(),
            Searched { last_end: "settled", ..conclusive.clone() },
            Searched { rejected: 1, ..conclusive.clone() },
            Searched { fit_worst: 1.10, ..conclusive.clone() },
            Searched { fit_worst: 1.12, ..conclusive.clone() },
        ] {
            assert_eq!(verdict(&s, &miss, &miss).word(), "undecided", "{s:?}");
        }
        assert_eq!(verdict(&Searched { fit_worst: 1.1201, ..conclusive.clone() }, &miss, &miss).word(), "model form short");
        assert_eq!(verdict(&conclusive, &[], &miss).word(), "undecided");
    }

    #[test]
    fn a_creeping_search_does_not_settle_and_a_flat_one_does_at_its_window() {
        // falling by 0.1 % of itself every 50 evaluations: 1.2 % in a window, though no single
        // step falls by SETTLE_REL
        let mut s = Settle::start(0, 1.0);
        let mut w = 1.0;
        for at in 1..=3000 {
            if at % 50 == 0 {
                w *= 1.0 - 1e-3;
            }
            s.see(at, w);
            assert!(!s.settled(at), "settled at {at}");
        }
        // flat: settles at the window, not one evaluation before
        let mut s = Settle::start(0, 1.0);
        for at in 1..SETTLE_WINDOW {
            s.see(at, 1.0);
            assert!(!s.settled(at));
        }
        assert!(s.settled(SETTLE_WINDOW));
        // a fall just past SETTLE_REL starts the window again; one just short does not
        let mut s = Settle::start(0, 1.0);
        s.see(500, 1.0 - SETTLE_REL * 1.001);
        assert!(!s.settled(SETTLE_WINDOW) && s.settled(500 + SETTLE_WINDOW));
        let mut s = Settle::start(0, 1.0);
        s.see(500, 1.0 - SETTLE_REL * 0.999);
        assert!(s.settled(SETTLE_WINDOW));
    }
}
