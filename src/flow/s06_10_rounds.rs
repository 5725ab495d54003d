// =============================================================================
// s06_10_rounds.rs    Step 6 finalized against steps 8 to 10
// =============================================================================

use crate::bench::{GummelCurve, OpenCollector, Output};
use crate::flow::s02_junction_caps::Undecided;
use crate::flow::s06_knee::{self as s06, Final};
use crate::flow::s08_10_resistances::{self as s08, Held, Step};

// fixed point of RC
pub const RC_TOL:     f64   = 1e-7;  // bracket width, relative to RC
pub const GAP_STOP:   f64   = 1e-6;  // a trial this close to the root ends the search
pub const RC_STEP:    f64   = 1.05;  // upward search, a factor a step
pub const RC_SEARCH:  usize = 40;    // upward steps, at most
pub const ROOT_STEPS: usize = 60;    // Illinois and bisection steps, at most
pub const GAP_TOL:    f64   = 1e-5;  // settled: step 9's RC within this share of the held RC
const     RC_FLOOR:   f64   = 1e-3;  // Ohm, the least start of the upward search

// fixed point of RE at one trial RC
pub const RE_TOL:     f64   = 1e-6;  // step 8's RE within this share of the held RE
pub const RE_PASSES:  usize = 30;    // finalizations at one trial RC, at most
const     RE_FLOOR:   f64   = 1e-3;  // Ohm, the least RE that a share is taken of

/// one trial RC taken through step 6's finalization and steps 8 to 10
#[derive(Debug, Clone, PartialEq)]
pub struct Trial {
    pub rc_held: f64,
    /// RE that the finalization held
    pub re_held: f64,
    /// RB, RBM and IRB that the finalization held, step 10's at re_held (IRB = 0 in the nested
    /// form)
    pub rb_held: [f64; 3],
    pub knee: Final,
    pub st8: Step,
    pub st9: Step,
    pub st10: Step,
    /// finalizations run at this RC
    pub passes: usize,
    /// latest falling secant of step 8's RE less the held RE against the held RE, over the passes
    /// at this RC (the start's slope where they gave none)
    pub re_slope: f64,
}

impl Trial {
    /// step 9's RC less the RC that the finalization held
    pub fn gap(&self) -> f64 {
        self.st9.value("RC") - self.rc_held
    }

    /// relative gap of step 8's RE and the RE that the finalization held
    pub fn re_gap(&self) -> f64 {
        let (h, f) = (self.re_held, self.st8.value("RE"));
        if h == f { 0.0 } else { (f - h).abs() / h.abs().max(f.abs()) }
    }

    /// Largest relative gap of RB, RBM and IRB between step 10 and the finalization. A change of
    /// step 10's form between the two is an infinite gap.
    pub fn base_gap(&self) -> f64 {
        if (self.rb_held[2] == 0.0) != self.st10.nested() {
            return f64::INFINITY;
        }
        self.rb_held.iter().zip(self.st10.base_resistance()).fold(0.0, |w: f64, (h, f)| {
            if *h == f {
                return w;
            }
            let g = (f - h).abs() / h.abs().max(f.abs());
            if w.is_nan() || g.is_nan() { f64::NAN } else { w.max(g) }
        })
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Rounds {
    /// the trial of least relative gap
    pub last: Trial,
    /// trial RC run
    pub trials: usize,
    /// finalizations run over all trials
    pub passes: usize,
    /// card evaluations of all finalizations
    pub evaluations: usize,
}

impl Rounds {
    /// Step 9 gives back the held RC, step 8 the held RE, and step 10 the held RB, RBM and IRB in
    /// the held form, each within GAP_TOL. Where RC's doesn't, the bracket has closed on a jump of
    /// step 9's RC across the held one, and there is no RC at which the two agree.
    pub fn settled(&self) -> bool {
        self.unsettled().is_none()
    }

    /// every gap past GAP_TOL with its values, or None where the rounds settled
    pub fn unsettled(&self) -> Option<String> {
        let t = &self.last;
        let mut gaps = Vec::new();
        let rc = relative_gap(t.rc_held, t.gap());
        if !(rc <= GAP_TOL) {
            gaps.push(format!("step 9 gives RC = {:.6e} Ohm on the knee finalized with RC = {:.6e} Ohm held, a relative gap of {rc:.2e}", t.st9.value("RC"), t.rc_held));
        }
        if !(t.re_gap() <= GAP_TOL) {
            gaps.push(format!("step 8 gives RE = {:.6e} Ohm against {:.6e} Ohm held, a relative gap of {:.2e}", t.st8.value("RE"), t.re_held, t.re_gap()));
        }
        let form = |nested: bool| if nested { "the nested form" } else { "the IRB form" };
        let base = t.base_gap();
        if base == f64::INFINITY {
            gaps.push(format!("step 10 gives {} where {} was held", form(t.st10.nested()), form(t.rb_held[2] == 0.0)));
        } else if !(base <= GAP_TOL) {
            let [rb, rbm, irb] = t.st10.base_resistance();
            let [hb, hm, hi] = t.rb_held;
            gaps.push(format!("step 10 gives RB, RBM and IRB = {rb:.6e} Ohm, {rbm:.6e} Ohm, {irb:.6e} A against {hb:.6e} Ohm, {hm:.6e} Ohm, {hi:.6e} A held, a largest relative gap of {base:.2e}"));
        }
        (!gaps.is_empty()).then(|| format!("{}; the trial of least RC gap of {} trial RC ({} finalizations)", gaps.join("; "), self.trials, self.passes))
    }
}

fn relative_gap(rc: f64, gap: f64) -> f64 {
    gap.abs() / rc.max(RC_FLOOR)
}

// -----------------------------------------------------------------------------
// Root of step 9's RC less the held RC
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum FixedPoint {
    /// the trial RC of least relative gap, and that gap
    Found { rc: f64, gap: f64 },
    FailsAtZero,
    /// no trial RC up to `rc` gave a gap <= 0 or a failure
    NoUpperEnd { rc: f64 },
}

/// `run(rc)` gives g(rc) - rc, or None where the trial fails. A failed trial counts as above the
/// root. The lower end is RC = 0, where g >= 0; the upper end is searched from g(0) upward.
pub fn fixed_point<E>(mut run: impl FnMut(f64) -> Result<Option<f64>, E>) -> Result<FixedPoint, E> {
    let mut best: Option<(f64, f64)> = None;
    let mut trial = |rc: f64, best: &mut Option<(f64, f64)>| -> Result<Option<f64>, E> {
        let gap = run(rc)?;
        if let Some(g) = gap {
            if best.is_none_or(|(r, b)| relative_gap(rc, g) < relative_gap(r, b)) {
                *best = Some((rc, g));
            }
        }
        Ok(gap)
    };
    let found = |best: Option<(f64, f64)>| best.map_or(FixedPoint::FailsAtZero, |(rc, gap)| FixedPoint::Found { rc, gap });

    // lower end
    let Some(at_zero) = trial(0.0, &mut best)? else {
        return Ok(FixedPoint::FailsAtZero);
    };
    if at_zero <= 0.0 {
        return Ok(found(best));
    }
    let mut lo = (0.0, at_zero);

    // upper end
    let mut rc = at_zero.max(RC_FLOOR);
    let mut hi: Option<(f64, Option<f64>)> = None;
    for _ in 0..RC_SEARCH {
        match trial(rc, &mut best)? {
            Some(g) if g > 0.0 => lo = (rc, g),
            g => {
                hi = Some((rc, g));
                break;
            }
        }
        rc *= RC_STEP;
    }
    let Some(mut hi) = hi else {
        return Ok(FixedPoint::NoUpperEnd { rc: rc / RC_STEP });
    };

    // Illinois steps, a bisection while the upper end has no value or the bracket halves too slowly
    let mut widths = [f64::INFINITY; 3];
    let mut kept_lower: Option<bool> = None;
    for _ in 0..ROOT_STEPS {
        let width = hi.0 - lo.0;
        if width <= RC_TOL * hi.0 && hi.1.is_some() || best.is_some_and(|(r, g)| relative_gap(r, g) <= GAP_STOP) {
            break;
        }
        let bisect = width > 0.5 * widths[0];
        widths = [widths[1], widths[2], width];
        let x = match hi.1 {
            Some(fh) if !bisect => lo.0 - lo.1 * (hi.0 - lo.0) / (fh - lo.1),
            _ => 0.5 * (lo.0 + hi.0),
        };
        let x = if x > lo.0 && x < hi.0 { x } else { 0.5 * (lo.0 + hi.0) };
        match trial(x, &mut best)? {
            Some(g) if g > 0.0 => {
                lo = (x, g);
                if kept_lower == Some(true) {
                    hi.1 = hi.1.map(|v| 0.5 * v);
                }
                kept_lower = Some(true);
            }
            g => {
                hi = (x, g);
                if kept_lower == Some(false) {
                    lo.1 *= 0.5;
                }
                kept_lower = g.map(|_| false);
            }
        }
    }
    Ok(found(best))
}

// -----------------------------------------------------------------------------
// Rounds
// -----------------------------------------------------------------------------

/// the curves and the held parameters of steps 3 to 7
struct Benches<'a> {
    forward: &'a GummelCurve,
    v_lo: f64,
    v_hi: f64,
    output: &'a Output,
    open_collector: &'a OpenCollector,
    held: Held,
}

/// Steps 8 to 10 with the knee held, each step's failure given with its number.
fn resistances(b: &Benches, held: &Held) -> Result<(Step, Step, Step), (u8, Undecided)> {
    let st8 = s08::step8(b.open_collector, held).map_err(|u| (8, u))?;
    let re = st8.value("RE");
    let st9 = s08::step9(b.output, held, re).map_err(|u| (9, u))?;
    let st10 = s08::step10(b.forward, held, re).map_err(|u| (10, u))?;
    Ok((st8, st9, st10))
}

fn undecided(why: String) -> (u8, Undecided) {
    (9, Undecided { param: "RC", value: f64::NAN, why })
}

/// Step 6 finalized with `rc`, `re` and step 10's base resistance at `re` held, then steps 8 to
/// 10 on that knee. None where the finalization fails.
fn pass(b: &Benches, rc: f64, re: f64, base: &Step, ikf_start: f64, evaluations: &mut usize) -> Result<Option<Trial>, (u8, Undecided)> {
    let rb_held = base.base_resistance();
    let card = b.held.card(re, rc, rb_held[0], rb_held[1], rb_held[2]);
    let Ok(knee) = s06::finalize(b.forward, b.v_lo, b.v_hi, &card, ikf_start) else {
        return Ok(None);
    };
    *evaluations += knee.evaluations;
    let (st8, st9, st10) = resistances(b, &Held { ikf: knee.ikf, nkf: knee.nkf, ..b.held })?;
    Ok(Some(Trial { rc_held: rc, re_held: re, rb_held, knee, st8, st9, st10, passes: 1, re_slope: f64::NAN }))
}

/// where the RE fixed point at a trial RC starts
#[derive(Debug, Clone, PartialEq)]
struct Start {
    re: f64,
    /// step 10 at that RE
    base: Step,
    /// centre of the IKF box
    ikf: f64,
    /// slope of the excess of step 8's RE over the held RE
    slope: f64,
}

/// The RE that the fixed point at `rc` starts from, and the trial nearest in RC, whose IKF box
/// and slope it takes. Each trial before has its RE at its fixed point. RE is interpolated in RC
/// between the nearest trial below and the nearest above where there are both, and taken from the
/// nearest trial elsewhere (the lower on a tie). The fixed point of RE falls by up to 0.5 Ohm for
/// each Ohm of RC near the root on the large device at fs, so a start from the trial run last,
/// which may lie far off in RC, costs finalizations.
fn start_at<'t>(rc: f64, trials: &'t [Trial], first: &'t Trial) -> (f64, &'t Trial) {
    let fixed = |t: &Trial| t.st8.value("RE");
    let nearest = |above: bool| {
        trials.iter().filter(|t| if above { t.rc_held > rc } else { t.rc_held <= rc }).min_by(|p, q| (p.rc_held - rc).abs().total_cmp(&(q.rc_held - rc).abs()))
    };
    match (nearest(false), nearest(true)) {
        (Some(p), Some(q)) => {
            let re = fixed(p) + (fixed(q) - fixed(p)) * (rc - p.rc_held) / (q.rc_held - p.rc_held);
            (re, if q.rc_held - rc < rc - p.rc_held { q } else { p })
        }
        (Some(t), None) | (None, Some(t)) => (fixed(t), t),
        (None, None) => (fixed(first), first),
    }
}

/// The RE at which step 8, on the knee finalized at `rc` with that RE and step 10's base
/// resistance at that RE held, gives the same RE back. Step 10's rBB1 takes RE IE/IB off VEB, so
/// its RB moves by about beta times any change of RE, and the knee follows RB: plain passes swing
/// about the root on the large device. The excess of step 8's RE over the held RE falls as the
/// held RE rises, so each pass steps along the latest falling secant of the excess, or along the
/// start's slope (-1 is the plain pass) before there is one. Once a bracket is found, a step that
/// leaves it is replaced by an Illinois step. The excess is piecewise linear in the held RE, with a
/// kink wherever the finalization's worst point changes, and a secant on one piece lands on the
/// root where regula falsi creeps up on it. The pass of least excess is kept; None where the first
/// finalization fails.
fn at_rc(b: &Benches, rc: f64, start: Start, evaluations: &mut usize) -> Result<Option<Trial>, (u8, Undecided)> {
    let excess = |t: &Trial| t.st8.value("RE") - t.re_held;
    let step10 = |re: f64| s08::step10(b.forward, &b.held, re).map_err(|u| (10, u));
    let Start { mut re, mut base, mut ikf, mut slope } = start;
    let mut best: Option<Trial> = None;
    let mut last: Option<(f64, f64)> = None;
    let mut rising: Option<(f64, f64)> = None; // held RE where step 8 gives more back, and the excess
    let mut falling: Option<(f64, f64)> = None;
    let mut kept_rising: Option<bool> = None;
    let mut passes = 0;
    while passes < RE_PASSES {
        passes += 1;
        let Some(t) = pass(b, rc, re, &base, ikf, evaluations)? else {
            // back halfway to the best pass, where the finalization held
            let Some(good) = &best else { return Ok(None) };
            re = 0.5 * (re + good.re_held);
            base = step10(re)?;
            continue;
        };
        let f = excess(&t);
        let (plain, plain_base) = (t.st8.value("RE"), t.st10.clone());
        ikf = t.knee.ikf;
        if let Some((x, g)) = last {
            let s = (f - g) / (re - x);
            if s.is_finite() && s < 0.0 {
                slope = s;
            }
        }
        last = Some((re, f));
        if best.as_ref().is_none_or(|k| f.abs() < excess(k).abs()) {
            best = Some(t);
        }
        if f.abs() <= RE_TOL * re.max(RE_FLOOR) {
            break;
        }

        // Illinois: the end kept twice running has its excess halved
        if f > 0.0 {
            rising = Some((re, f));
            if kept_rising == Some(true) {
                falling = falling.map(|(x, g)| (x, 0.5 * g));
            }
            kept_rising = Some(true);
        } else {
            falling = Some((re, f));
            if kept_rising == Some(false) {
                rising = rising.map(|(x, g)| (x, 0.5 * g));
            }
            kept_rising = Some(false);
        }
        let secant = (re - f / slope).max(0.0);
        re = match (rising, falling) {
            (Some((a, fa)), Some((c, fc))) => {
                if (a - c).abs() <= RE_TOL * a.abs().max(RE_FLOOR) {
                    break;
                }
                if secant > a.min(c) && secant < a.max(c) { secant } else { a - fa * (c - a) / (fc - fa) }
            }
            _ => secant,
        };
        base = if re == plain { plain_base } else { step10(re)? };
    }
    Ok(best.map(|t| Trial { passes, re_slope: slope, ..t }))
}

/// Step 6 was fitted on beta(IC) at VCB = 0 before any resistance, as the flow asks, so the fall
/// of beta that the kit's collector resistance adds at the top of the sweep went into IKF and NKF,
/// and the card's own RC would count it a second time. The knee is therefore finalized on the
/// same points with the resistances of steps 8 to 10 in place, and steps 8 to 10 are fitted again
/// on that knee. RC is the coupling term: the result is the RC at which step 9, on the knee
/// finalized at that RC, gives the same RC back. That fixed point is found as a root in RC,
/// because the plain alternation of the two fits swings about it wherever step 9's RC falls
/// steeply with the knee (the large device at ss and fs). At each trial RC the RE, RB, RBM and
/// IRB that the finalization holds are brought to their own fixed point first (at_rc), so that
/// step 9's RC is a function of the trial RC alone and not of the trial before. Each parameter
/// keeps its own curve, so no two are fitted together on the Gummel plot.
pub fn rounds(forward: &GummelCurve, v_lo: f64, v_hi: f64, output: &Output, open_collector: &OpenCollector, held: Held) -> Result<Rounds, (u8, Undecided)> {
    let b = Benches { forward, v_lo, v_hi, output, open_collector, held };
    let (st8, st9, st10) = resistances(&b, &held)?;
    let unset = Final { ikf: held.ikf, nkf: held.nkf, worst_beta_err_pct: f64::NAN, points: 0, evaluations: 0 };
    let first = Trial { rc_held: f64::NAN, re_held: f64::NAN, rb_held: [f64::NAN; 3], knee: unset, st8, st9, st10, passes: 0, re_slope: -1.0 };
    let mut trials: Vec<Trial> = Vec::new();
    let mut runs = 0;
    let mut passes = 0;
    let mut evaluations = 0;

    // one trial RC, started from the trials nearest to it
    let point = fixed_point(|rc: f64| -> Result<Option<f64>, (u8, Undecided)> {
        runs += 1;
        let (re, near) = start_at(rc, &trials, &first);
        let base = if re == near.st8.value("RE") { near.st10.clone() } else { s08::step10(forward, &held, re).map_err(|u| (10, u))? };
        let start = Start { re, base, ikf: near.knee.ikf, slope: near.re_slope };
        let Some(t) = at_rc(&b, rc, start, &mut evaluations)? else {
            passes += 1;
            return Ok(None);
        };
        passes += t.passes;
        let gap = t.gap();
        trials.push(t);
        Ok(Some(gap))
    })?;

    match point {
        FixedPoint::Found { rc, .. } => {
            let last = trials.iter().rev().find(|t| t.rc_held == rc).cloned().expect("the trial of the found RC");
            Ok(Rounds { last, trials: runs, passes, evaluations })
        }
        FixedPoint::FailsAtZero => Err(undecided("step 6's finalization fails with RC = 0".into())),
        FixedPoint::NoUpperEnd { rc } => Err(undecided(format!("step 9 gives back a larger RC than the finalization held at every trial RC up to {rc:.4e} Ohm"))),
    }
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::{self, OpenCollectorPoint, OutputCurve, OPEN_COLLECTOR_IB};
    use crate::flow::vt;
    use crate::sgp::{self, Card};

    /// the fixed point of g, with the trial count
    fn solve(g: impl Fn(f64) -> Option<f64>) -> (FixedPoint, usize) {
        let mut n = 0;
        let p = fixed_point(|rc| -> Result<Option<f64>, ()> {
            n += 1;
            Ok(g(rc).map(|v| v - rc))
        })
        .unwrap();
        (p, n)
    }

    fn found(p: FixedPoint) -> (f64, f64) {
        match p {
            FixedPoint::Found { rc, gap } => (rc, gap),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn a_smooth_or_steep_crossing_is_found() {
        for slope in [-0.5, -10.0, 0.3] {
            let (p, n) = solve(|rc| Some((100.0 + slope * (rc - 100.0)).max(0.0)));
            let (rc, gap) = found(p);
            assert!((rc - 100.0).abs() < 1e-4 && relative_gap(rc, gap) <= GAP_TOL, "slope {slope}: {rc} {gap} in {n}");
            assert!(n < RC_SEARCH + ROOT_STEPS, "{n}");
        }
    }

    #[test]
    fn a_failed_region_above_the_root_counts_as_above() {
        // step 9 gives 131 Ohm at RC = 0, the finalization fails above 105 Ohm, the root is 97 Ohm
        let (p, _) = solve(|rc| (rc <= 105.0).then(|| 131.0 - 0.35 * rc));
        let (rc, gap) = found(p);
        assert!((rc - 131.0 / 1.35).abs() < 1e-4 && relative_gap(rc, gap) <= GAP_TOL, "{rc} {gap}");
    }

    #[test]
    fn a_jump_across_the_held_rc_is_not_settled() {
        let (p, _) = solve(|rc| Some(if rc < 98.0 { 110.0 } else { 90.0 }));
        let (rc, gap) = found(p);
        assert!((rc - 98.0).abs() < 1e-3 && relative_gap(rc, gap) > 0.08, "{rc} {gap}");
    }

    #[test]
    fn the_least_gap_is_kept_in_either_order() {
        // two trials near the root, the closer one run first or last
        for flip in [false, true] {
            let (p, _) = solve(|rc| Some(if flip { 50.0 - 0.5 * (rc - 50.0) } else { 50.0 - 2.0 * (rc - 50.0) }));
            let (rc, gap) = found(p);
            assert!((rc - 50.0).abs() < 1e-4 && relative_gap(rc, gap) <= GAP_TOL, "{flip}: {rc} {gap}");
        }
    }

    #[test]
    fn no_collector_resistance_or_none_reachable() {
        let (p, n) = solve(|_| Some(0.0));
        assert_eq!((found(p), n), ((0.0, 0.0), 1));
        let (p, _) = solve(|rc| Some(1.0 + 1.1 * rc));
        assert!(matches!(p, FixedPoint::NoUpperEnd { .. }), "{p:?}");
        let (p, _) = solve(|rc| (rc > 0.0).then_some(10.0));
        assert_eq!(p, FixedPoint::FailsAtZero);
    }

    fn fitted(name: &'static str, value: f64) -> s08::Fitted {
        s08::Fitted { name, value, unit: "", on_bound: None }
    }

    fn step(n: u8, params: Vec<s08::Fitted>) -> Step {
        Step { step: n, params, curve: String::new(), range: String::new(), points: 0, rms: 0.0, residual: "", evaluations: 0, base: None }
    }

    /// step 10 in either form
    fn base(rb: f64, rbm: f64, irb: Option<f64>) -> Step {
        let form = if irb.is_some() { s08::BaseForm::Irb } else { s08::BaseForm::Nested };
        let mut params = vec![fitted("RB", rb), fitted("RBM", rbm)];
        params.extend(irb.map(|v| fitted("IRB", v)));
        Step { base: Some(s08::BaseFit { form, why: String::new(), irb_rms: 0.0, nested_rms: None }), ..step(10, params) }
    }

    /// RC 100 Ohm, RE 5 Ohm and RB 75, RBM 25 Ohm, IRB 0.1 mA held
    fn rounds_of(rc_step9: f64, re_step8: f64, rb_held: [f64; 3], st10: Step) -> Rounds {
        let knee = Final { ikf: 1e-4, nkf: 0.5, worst_beta_err_pct: 1.0, points: 5, evaluations: 1 };
        let last = Trial { rc_held: 100.0, re_held: 5.0, rb_held, knee, st8: step(8, vec![fitted("RE", re_step8)]), st9: step(9, vec![fitted("RC", rc_step9)]), st10, passes: 1, re_slope: -1.0 };
        Rounds { last, trials: 1, passes: 1, evaluations: 1 }
    }

    const HELD_IRB: [f64; 3] = [75.0, 25.0, 1e-4];

    #[test]
    fn settled_just_inside_and_just_past_the_gap_tolerance() {
        let with = |rc_step9: f64, rb_step10: f64| rounds_of(rc_step9, 5.0, HELD_IRB, base(rb_step10, 25.0, Some(1e-4)));
        let at = |rc_step9: f64| with(rc_step9, 75.0);
        assert!(at(100.0 * (1.0 + 0.999 * GAP_TOL)).settled());
        assert!(at(100.0 * (1.0 - 0.999 * GAP_TOL)).settled());
        assert!(!at(100.0 * (1.0 + 1.001 * GAP_TOL)).settled());
        assert!(!at(100.0 * (1.0 - 1.001 * GAP_TOL)).settled());
        assert!(!at(f64::NAN).settled());

        // RB of step 10 against the RB that the finalization held
        assert!(with(100.0, 75.0 * (1.0 + 0.999 * GAP_TOL)).settled());
        assert!(!with(100.0, 75.0 * (1.0 + 1.001 * GAP_TOL)).settled());
        assert!(!with(100.0, 75.0 * (1.0 - 1.001 * GAP_TOL)).settled());
        assert!(!with(100.0, f64::NAN).settled());

        // RE of step 8 against the RE that the finalization held
        let re = |re_step8: f64| rounds_of(100.0, re_step8, HELD_IRB, base(75.0, 25.0, Some(1e-4)));
        assert!(re(5.0 * (1.0 + 0.999 * GAP_TOL)).settled());
        assert!(re(5.0 * (1.0 - 0.999 * GAP_TOL)).settled());
        assert!(!re(5.0 * (1.0 + 1.001 * GAP_TOL)).settled());
        assert!(!re(5.0 * (1.0 - 1.001 * GAP_TOL)).settled());
        assert!(!re(f64::NAN).settled());
    }

    #[test]
    fn the_reason_names_each_gap_past_the_tolerance() {
        let settled = rounds_of(100.0, 5.0, HELD_IRB, base(75.0, 25.0, Some(1e-4)));
        assert_eq!(settled.unsettled(), None);

        let rc = rounds_of(101.51, 5.0, HELD_IRB, base(75.0, 25.0, Some(1e-4)));
        assert_eq!(rc.unsettled().as_deref(), Some("step 9 gives RC = 1.015100e2 Ohm on the knee finalized with RC = 1.000000e2 Ohm held, a relative gap of 1.51e-2; the trial of least RC gap of 1 trial RC (1 finalizations)"));

        let all = rounds_of(f64::NAN, 4.0, HELD_IRB, base(60.0, 25.0, Some(1e-4)));
        let why = all.unsettled().unwrap();
        assert!(why.starts_with("step 9 gives RC = NaN Ohm"), "{why}");
        assert!(why.contains("; step 8 gives RE = 4.000000e0 Ohm against 5.000000e0 Ohm held, a relative gap of 2.00e-1; "), "{why}");
        assert!(why.contains("; step 10 gives RB, RBM and IRB = 6.000000e1 Ohm, 2.500000e1 Ohm, 1.000000e-4 A against 7.500000e1 Ohm, 2.500000e1 Ohm, 1.000000e-4 A held, a largest relative gap of 2.00e-1; "), "{why}");

        let form = rounds_of(100.0, 5.0, HELD_IRB, base(75.0, 75.0, None));
        assert!(form.unsettled().unwrap().starts_with("step 10 gives the nested form where the IRB form was held; "), "{:?}", form.unsettled());
    }

    #[test]
    fn the_nested_form_is_held_with_irb_0_and_a_change_of_form_is_not_settled() {
        // both trials nested: RB and RBM = RB compared, IRB = 0 on both sides
        let nested = |rb: f64| base(rb, rb, None);
        assert_eq!(nested(332.0).base_resistance(), [332.0, 332.0, 0.0]);
        let held = [332.0, 332.0, 0.0];
        assert!(rounds_of(100.0, 5.0, held, nested(332.0 * (1.0 + 0.999 * GAP_TOL))).settled());
        assert!(!rounds_of(100.0, 5.0, held, nested(332.0 * (1.0 + 1.001 * GAP_TOL))).settled());
        assert_eq!(rounds_of(100.0, 5.0, held, nested(332.0)).last.base_gap(), 0.0);

        // The form changes between the held and the fitted step 10, in either direction, with
        // every value the same.
        let irb_form = base(332.0, 332.0, Some(1e-4));
        let changed = [rounds_of(100.0, 5.0, held, irb_form.clone()), rounds_of(100.0, 5.0, [332.0, 332.0, 1e-4], nested(332.0))];
        for r in changed {
            assert_eq!(r.last.base_gap(), f64::INFINITY, "{r:?}");
            assert!(!r.settled());
        }
        assert!(rounds_of(100.0, 5.0, [332.0, 332.0, 1e-4], irb_form).settled());
    }

    // -------------------------------------------------------------------------
    // Start of a trial RC
    // -------------------------------------------------------------------------

    /// a trial at `rc` whose RE is at its fixed point `re`
    fn trial_at(rc: f64, re: f64, ikf: f64) -> Trial {
        let knee = Final { ikf, nkf: 0.43, worst_beta_err_pct: 0.3, points: 48, evaluations: 1 };
        let base = base(72.0, 24.0, Some(1.8e-4));
        Trial { rc_held: rc, re_held: re, rb_held: base.base_resistance(), knee, st8: step(8, vec![fitted("RE", re)]), st9: step(9, vec![fitted("RC", rc)]), st10: base, passes: 2, re_slope: -rc / 100.0 }
    }

    #[test]
    fn a_trial_starts_from_the_nearest_trials_in_either_order() {
        let first = trial_at(f64::NAN, 7.5, 6.6e-4);
        let trials = vec![trial_at(0.0, 7.52, 6.6e-4), trial_at(98.0, 5.84, 4.4e-4), trial_at(102.0, 4.77, 3.3e-4), trial_at(65.0, 7.58, 6.5e-4)];
        for order in [trials.clone(), trials.iter().rev().cloned().collect()] {
            // between two trials, RE on their line and the rest from the nearer
            let (re, near) = start_at(99.0, &order, &first);
            assert!((re - (5.84 + (4.77 - 5.84) * 0.25)).abs() < 1e-12 && near.rc_held == 98.0, "{re} {}", near.rc_held);
            let (re, near) = start_at(101.5, &order, &first);
            assert!((re - (5.84 + (4.77 - 5.84) * 0.875)).abs() < 1e-12 && near.rc_held == 102.0, "{re} {}", near.rc_held);

            // the lower on a tie, and a trial at the same RC taken as it is
            assert_eq!(start_at(100.0, &order, &first).1.rc_held, 98.0);
            assert_eq!(start_at(98.0, &order, &first), (5.84, &trials[1]));

            // past every trial, the nearest
            assert_eq!(start_at(131.0, &order, &first), (4.77, &trials[2]));
        }
        let (re, none) = start_at(0.0, &[], &first);
        assert!(re == 7.5 && std::ptr::eq(none, &first));
    }

    // -------------------------------------------------------------------------
    // Fixed point of RE on a known card
    // -------------------------------------------------------------------------

    const KNOWN: Held = Held { is: 5.0e-19, var: 1.35, bf: 32.0, ise: 2.4e-17, ne: 1.5, vaf: 240.0, ikf: 1.0e-4, nkf: 0.48, br: 1.0e-3 };
    const RE: f64 = 150.0;
    const RC: f64 = 400.0;

    fn known() -> Card {
        KNOWN.card(RE, RC, 500.0, 60.0, 2.0e-5)
    }

    /// the card's forward Gummel on the fit grid, its output at step 9's base currents and its
    /// open-collector points
    fn benches(card: &Card) -> (GummelCurve, Output, OpenCollector) {
        let t = vt(25.0);
        let veb = bench::gummel_fit_grid();
        let mut start = None;
        let (mut ie, mut ib, mut ic) = (Vec::new(), Vec::new(), Vec::new());
        for &v in &veb {
            let p = sgp::at_veb_vcb(card, t, v, 0.0, start).unwrap();
            start = Some([p.veb_i, p.vcb_i]);
            (ie.push(p.ie), ib.push(p.ib), ic.push(p.ic));
        }
        let forward = GummelCurve { temp: 25.0, vcb: 0.0, veb, ie, ib, ic };
        let vec: Vec<f64> = (0..=20).map(|k| k as f64 * 0.05).collect();
        let curves = s08::HIGH_IB
            .iter()
            .map(|&forced| {
                let mut c = OutputCurve { ib_forced: forced, vec: vec.clone(), veb: Vec::new(), ie: Vec::new(), ib: Vec::new(), ic: Vec::new() };
                let mut start = None;
                for &v in &vec {
                    let p = sgp::at_ib_vec(card, t, forced, v, start).unwrap();
                    start = Some([p.veb_i, p.vcb_i]);
                    (c.veb.push(p.veb), c.ie.push(p.ie), c.ib.push(p.ib), c.ic.push(p.ic));
                }
                c
            })
            .collect();
        let points = OPEN_COLLECTOR_IB
            .iter()
            .map(|&ib| {
                let p = sgp::open_collector(card, t, ib, None).unwrap();
                OpenCollectorPoint { ib, vec: p.veb - p.vcb, veb: p.veb }
            })
            .collect();
        (forward, Output { curves }, OpenCollector { points })
    }

    #[test]
    fn the_fixed_point_of_re_is_the_same_from_a_far_and_a_near_start() {
        let (forward, output, open_collector) = benches(&known());
        let st6 = s06::step6(&forward, &s06::Held { is: KNOWN.is, var: KNOWN.var, bf: KNOWN.bf, ise: KNOWN.ise, ne: KNOWN.ne }).map_err(|u| u.why).unwrap();
        let b = Benches { forward: &forward, v_lo: st6.v_lo, v_hi: st6.v_hi, output: &output, open_collector: &open_collector, held: Held { ikf: st6.ikf, nkf: st6.nkf, ..KNOWN } };
        let start = |re: f64, ikf: f64, slope: f64| Start { re, base: s08::step10(&forward, &b.held, re).map_err(|u| u.why).unwrap(), ikf, slope };
        let mut evaluations = 0;
        let at = |s: Start, evaluations: &mut usize| at_rc(&b, RC, s, evaluations).map_err(|(_, u)| u.why).unwrap().unwrap();

        // from half the card's RE and step 6's knee, then from next to that fixed point
        let far = at(start(0.5 * RE, st6.ikf, -1.0), &mut evaluations);
        let near = at(start(far.re_held * (1.0 + 1e-4), far.knee.ikf, far.re_slope), &mut evaluations);
        for t in [&far, &near] {
            assert!(t.re_gap() <= RE_TOL && (t.re_held / RE - 1.0).abs() < 1e-6, "{t:?}");
            assert!((t.knee.ikf / KNOWN.ikf - 1.0).abs() < 1e-6 && (t.knee.nkf - KNOWN.nkf).abs() < 1e-6, "{:?}", t.knee);
        }
        assert!((near.re_held / far.re_held - 1.0).abs() <= 2.0 * RE_TOL && near.passes < far.passes, "{} {} in {} and {} passes", far.re_held, near.re_held, far.passes, near.passes);
    }

    #[test]
    fn a_failed_step_stops_the_search() {
        let mut n = 0;
        let r = fixed_point(|rc| {
            n += 1;
            if rc > 50.0 { Err("step 10") } else { Ok(Some(120.0 - rc)) }
        });
        assert_eq!(r, Err("step 10"));
        assert!(n >= 2);
    }
}
