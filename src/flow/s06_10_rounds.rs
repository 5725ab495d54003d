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

/// one trial RC taken through step 6's finalization and steps 8 to 10
#[derive(Debug, Clone, PartialEq)]
pub struct Trial {
    pub rc_held: f64,
    /// RB, RBM and IRB that the finalization held, from the trial before
    pub rb_held: [f64; 3],
    pub knee: Final,
    pub st8: Step,
    pub st9: Step,
    pub st10: Step,
}

impl Trial {
    /// step 9's RC less the RC that the finalization held
    pub fn gap(&self) -> f64 {
        self.st9.value("RC") - self.rc_held
    }

    /// largest relative gap of RB, RBM and IRB between step 10 and the finalization
    pub fn base_gap(&self) -> f64 {
        let fitted = [self.st10.value("RB"), self.st10.value("RBM"), self.st10.value("IRB")];
        self.rb_held.iter().zip(fitted).fold(0.0, |w: f64, (h, f)| {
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
    /// card evaluations of all finalizations
    pub evaluations: usize,
}

impl Rounds {
    /// Step 9 gives back the held RC, and step 10 the held RB, RBM and IRB, within GAP_TOL. Where
    /// RC's doesn't, the bracket has closed on a jump of step 9's RC across the held one, and
    /// there is no RC at which the two agree.
    pub fn settled(&self) -> bool {
        relative_gap(self.last.rc_held, self.last.gap()) <= GAP_TOL && self.last.base_gap() <= GAP_TOL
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

/// Steps 8 to 10 with the knee held, each step's failure given with its number.
fn resistances(forward: &GummelCurve, output: &Output, open_collector: &OpenCollector, held: &Held) -> Result<(Step, Step, Step), (u8, Undecided)> {
    let st8 = s08::step8(open_collector, held).map_err(|u| (8, u))?;
    let re = st8.value("RE");
    let st9 = s08::step9(output, held, re).map_err(|u| (9, u))?;
    let st10 = s08::step10(forward, held, re).map_err(|u| (10, u))?;
    Ok((st8, st9, st10))
}

fn undecided(why: String) -> (u8, Undecided) {
    (9, Undecided { param: "RC", value: f64::NAN, why })
}

/// Step 6 was fitted on beta(IC) at VCB = 0 before any resistance, as the flow asks, so the fall
/// of beta that the kit's collector resistance adds at the top of the sweep went into IKF and NKF,
/// and the card's own RC would count it a second time. The knee is therefore finalized on the
/// same points with the resistances of steps 8 to 10 in place, and steps 8 to 10 are fitted again
/// on that knee. RC is the coupling term: the result is the RC at which step 9, on the knee
/// finalized at that RC, gives the same RC back. That fixed point is found as a root in RC,
/// because the plain alternation of the two fits swings about it wherever step 9's RC falls
/// steeply with the knee (the large device at ss and fs). Each parameter keeps its own curve, so
/// no two are fitted together on the Gummel plot.
pub fn rounds(forward: &GummelCurve, v_lo: f64, v_hi: f64, output: &Output, open_collector: &OpenCollector, held: Held) -> Result<Rounds, (u8, Undecided)> {
    let (st8, st9, st10) = resistances(forward, output, open_collector, &held)?;
    let first = Trial { rc_held: f64::NAN, rb_held: [f64::NAN; 3], knee: Final { ikf: held.ikf, nkf: held.nkf, worst_beta_err_pct: f64::NAN, points: 0, evaluations: 0 }, st8, st9, st10 };
    let mut trials: Vec<Trial> = Vec::new();
    let mut runs = 0;
    let mut evaluations = 0;

    // one trial RC, the other resistances and the knee's start taken from the latest trial
    let point = fixed_point(|rc: f64| -> Result<Option<f64>, (u8, Undecided)> {
        runs += 1;
        let latest = trials.last().unwrap_or(&first);
        let rb_held = [latest.st10.value("RB"), latest.st10.value("RBM"), latest.st10.value("IRB")];
        let card = held.card(latest.st8.value("RE"), rc, rb_held[0], rb_held[1], rb_held[2]);
        let Ok(knee) = s06::finalize(forward, v_lo, v_hi, &card, latest.knee.ikf) else {
            return Ok(None);
        };
        evaluations += knee.evaluations;
        let (st8, st9, st10) = resistances(forward, output, open_collector, &Held { ikf: knee.ikf, nkf: knee.nkf, ..held })?;
        let t = Trial { rc_held: rc, rb_held, knee, st8, st9, st10 };
        let gap = t.gap();
        trials.push(t);
        Ok(Some(gap))
    })?;

    match point {
        FixedPoint::Found { rc, .. } => {
            let last = trials.iter().rev().find(|t| t.rc_held == rc).cloned().expect("the trial of the found RC");
            Ok(Rounds { last, trials: runs, evaluations })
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

    #[test]
    fn settled_just_inside_and_just_past_the_gap_tolerance() {
        let f = Final { ikf: 1e-4, nkf: 0.5, worst_beta_err_pct: 1.0, points: 5, evaluations: 1 };
        let step = |rc: f64| Step { step: 9, params: vec![s08::Fitted { name: "RC", value: rc, unit: "Ohm", on_bound: None }], curve: String::new(), range: String::new(), points: 0, rms: 0.0, residual: "", evaluations: 0 };
        let empty = Step { params: vec![], ..step(0.0) };
        let base = |rb: f64| Step { step: 10, params: vec![s08::Fitted { name: "RB", value: rb, unit: "Ohm", on_bound: None }, s08::Fitted { name: "RBM", value: 25.0, unit: "Ohm", on_bound: None }, s08::Fitted { name: "IRB", value: 1e-4, unit: "A", on_bound: None }], ..step(0.0) };
        let with = |rc_step9: f64, rb_step10: f64| Rounds { last: Trial { rc_held: 100.0, rb_held: [75.0, 25.0, 1e-4], knee: f, st8: empty.clone(), st9: step(rc_step9), st10: base(rb_step10) }, trials: 1, evaluations: 1 };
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
