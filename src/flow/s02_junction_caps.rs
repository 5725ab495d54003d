//! Flow step 2, "Junction capacitances", of *Extraction flow of a natural vertical substrate PNP
//! with the SGP model*: CJE VJE MJE from C(V) of CBE and CJC VJC MJC from C(V) of CBC, by the
//! step's direct method.
//!
//! The slides' expression did not survive; it is derived here from the Gummel-Poon depletion
//! capacitance C = CJ (1 - V/VJ)^(-MJ), valid for V < FC*VJ, whose logarithm is the line
//! ln C = ln CJ - MJ ln(1 - V/VJ). For each trial VJ the points are regressed as y = ln C against
//! x = ln(1 - V/VJ) (items 1, 3 and 4 of the step: slope -MJ, intercept ln CJ), and VJ is the trial
//! of maximum |r| (item 2, "iterations on VJi to find the maximum correlation coefficient").
//! Item 5, "finalize by a global optimization on Ci=f(Vi) if needed", is not done: the direct
//! method is the result. CJS VJS MJS are not extracted (the card writes CJS = 0).

use crate::card::{self, Param, Provenance};
use crate::fit;

/// Forward-bias coefficient, as the card writes it.
pub const FC: f64 = 0.5;

/// Trial VJ values on the search grid over the card's VJ range (5 mV apart on 0.2..1.2 V).
const GRID: usize = 201;
/// Golden-section steps after the grid, at most (the search stops earlier at its resolution).
const REFINE: usize = 60;
/// Rounds of (search, re-select the points below FC*VJ) before the point set must have settled.
const MAX_ROUNDS: usize = 20;

/// One junction's C(V): forward voltage across that junction (VEB for CBE, VCB for CBC, PNP
/// signs: > 0 forward) and capacitance in F; fit points only; `label` names the curve for
/// provenance, e.g. "C(V) CBE, 25 C, 1 MHz".
#[derive(Debug, Clone, PartialEq)]
pub struct CvCurve {
    pub v: Vec<f64>,
    pub c: Vec<f64>,
    pub label: String,
}

/// The fit of one junction.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct JunctionFit {
    pub cj: f64,
    pub vj: f64,
    pub mj: f64,
    /// r of the regression at the found VJ (negative: slope -MJ).
    pub r: f64,
    /// Points used: those with V < FC*VJ.
    pub points: usize,
    pub v_lo: f64,
    pub v_hi: f64,
    /// Trial VJ values evaluated, over all rounds.
    pub iterations: usize,
}

/// Why a step could not decide a parameter (the card is then not written; the caller lists it as a miss).
#[derive(Debug, Clone, PartialEq)]
pub struct Undecided {
    pub param: &'static str,
    /// The value where the search stopped (the bound for a maximum on a bound); NaN for garbled input.
    pub value: f64,
    pub why: String,
}

/// A failed fit: the value where it stopped (NaN when it never started) and why.
struct Failed {
    value: f64,
    why: String,
}

fn garbled(why: String) -> Failed {
    Failed { value: f64::NAN, why }
}

/// Whether a point at forward voltage `v` is in the depletion-capacitance region of the card.
fn usable(v: f64, fc: f64, vj: f64) -> bool {
    v < fc * vj
}

/// The regression of ln C against ln(1 - V/VJ) on the points `idx`; None when a point is at or
/// past VJ or the regression is undefined.
fn line_at(curve: &CvCurve, idx: &[usize], vj: f64) -> Option<fit::Line> {
    let mut x = Vec::with_capacity(idx.len());
    for &i in idx {
        let u = 1.0 - curve.v[i] / vj;
        if u <= 0.0 {
            return None;
        }
        x.push(u.ln());
    }
    let y: Vec<f64> = idx.iter().map(|&i| curve.c[i].ln()).collect();
    fit::regress(&x, &y).ok()
}

fn fit_inner(curve: &CvCurve, fc: f64) -> Result<JunctionFit, Failed> {
    let (v, c) = (&curve.v, &curve.c);
    if v.len() != c.len() {
        return Err(garbled(format!("{}: {} voltages but {} capacitances", curve.label, v.len(), c.len())));
    }
    if let Some(i) = (0..v.len()).find(|&i| !v[i].is_finite() || !c[i].is_finite() || c[i] <= 0.0) {
        return Err(garbled(format!("{}: point {i} (V = {}, C = {}) is not a finite voltage and a positive capacitance", curve.label, v[i], c[i])));
    }
    if !(fc > 0.0 && fc < 1.0) {
        return Err(garbled(format!("FC = {fc} is outside 0 < FC < 1")));
    }
    let vj_range = card::range("VJE").expect("card.rs writes the VJ range");
    let mut idx: Vec<usize> = (0..v.len()).filter(|&i| v[i] <= 0.0).collect();
    let mut iterations = 0;
    let mut vj = f64::NAN;
    for _ in 0..MAX_ROUNDS {
        if idx.len() < 3 {
            return Err(Failed { value: vj, why: format!("{}: {} usable points (V < FC*VJ), at least 3 needed", curve.label, idx.len()) });
        }
        let pk = fit::max_search(|t| line_at(curve, &idx, t).map(|l| l.r.abs()), vj_range.lo, vj_range.hi, GRID, REFINE)
            .map_err(|e| Failed { value: vj, why: format!("{}: {e}", curve.label) })?;
        iterations += pk.evaluations;
        vj = pk.x;
        if pk.at_bound {
            return Err(Failed {
                value: vj,
                why: format!(
                    "{}: maximum |r| = {:.9} at VJ = {vj:.6} V, on a bound of the search ({}..{} V, or where VJ reaches the highest point's V): undecided",
                    curve.label, pk.value, vj_range.lo, vj_range.hi
                ),
            });
        }
        let next: Vec<usize> = (0..v.len()).filter(|&i| usable(v[i], fc, vj)).collect();
        if next == idx {
            let l = line_at(curve, &idx, vj).ok_or_else(|| Failed { value: vj, why: format!("{}: regression undefined at the found VJ", curve.label) })?;
            let (v_lo, v_hi) = idx.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), &i| (a.min(v[i]), b.max(v[i])));
            return Ok(JunctionFit { cj: l.intercept.exp(), vj, mj: -l.slope, r: l.r, points: idx.len(), v_lo, v_hi, iterations });
        }
        idx = next;
    }
    Err(Failed { value: vj, why: format!("{}: the points below FC*VJ did not settle in {MAX_ROUNDS} rounds", curve.label) })
}

/// CJ, VJ, MJ of one junction. The point set starts at V <= 0; each round searches VJ over the
/// card's VJ range for the maximum |r| and then takes the points with V < FC*VJ, until the set
/// repeats. A maximum on the search bound, a set that does not settle, or garbled input (empty,
/// unequal lengths, a non-finite value, a non-positive capacitance, fewer than 3 usable points)
/// is an Err.
pub fn fit_junction(curve: &CvCurve, fc: f64) -> Result<JunctionFit, String> {
    fit_inner(curve, fc).map_err(|f| f.why)
}

fn params(fit: &JunctionFit, curve: &CvCurve, names: [&'static str; 3], volt: &str) -> Vec<Param> {
    let prov = Provenance {
        step: 2,
        step_name: "Junction capacitances",
        curve: curve.label.clone(),
        range: format!("{volt} {:.3}..{:.3} V", fit.v_lo, fit.v_hi),
        points: fit.points,
        figure: format!("r = {:.9} at the maximum |r| over {}", fit.r, names[1]),
    };
    [(names[0], fit.cj, "F"), (names[1], fit.vj, "V"), (names[2], fit.mj, "")]
        .into_iter()
        .map(|(name, value, unit)| Param { name, value, unit, prov: prov.clone() })
        .collect()
}

/// CJE VJE MJE from the CBE curve and CJC VJC MJC from the CBC curve, each a card::Param with provenance (step 2, "Junction capacitances", curve label, data range "VEB a..b V" / "VCB a..b V", points, figure "r = ... at the maximum |r| over VJE").
/// A fit that fails is Undecided under its VJ name. Physical ranges are checked by the caller
/// (card::range_misses), not here.
pub fn step2(cbe: &CvCurve, cbc: &CvCurve) -> Result<Vec<Param>, Undecided> {
    let mut out = Vec::with_capacity(6);
    for (curve, names, volt) in [(cbe, ["CJE", "VJE", "MJE"], "VEB"), (cbc, ["CJC", "VJC", "MJC"], "VCB")] {
        let fit = fit_inner(curve, FC).map_err(|f| Undecided { param: names[1], value: f.value, why: f.why })?;
        out.extend(params(&fit, curve, names, volt));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// V = -1.0..+0.4 V step 50 mV; the formula below FC*VJ, the formula times 3 at and above it.
    fn curve(cj: f64, vj: f64, mj: f64, label: &str) -> CvCurve {
        let v: Vec<f64> = (-20..=8).map(|k| 0.05 * k as f64).collect();
        let c = v.iter().map(|&x| cj * (1.0 - x / vj).powf(-mj) * if x < FC * vj { 1.0 } else { 3.0 }).collect();
        CvCurve { v, c, label: label.into() }
    }

    fn close(a: f64, b: f64) -> bool {
        ((a - b) / b).abs() < 1e-4
    }

    #[test]
    fn fit_junction_recovers_two_parameter_sets() {
        for (cj, vj, mj, n_valid) in [(6e-16, 0.74, 0.30, 28), (1.4e-14, 0.54, 0.24, 26)] {
            let f = fit_junction(&curve(cj, vj, mj, "test"), FC).unwrap();
            assert!(close(f.cj, cj) && close(f.vj, vj) && close(f.mj, mj), "{f:?}");
            assert_eq!(f.points, n_valid, "{f:?}");
            assert!(f.r < -0.999999 && f.v_lo == -1.0, "{f:?}");
        }
    }

    #[test]
    fn point_just_past_fc_vj_is_excluded_just_below_included() {
        assert!(usable(0.369, FC, 0.74) && !usable(0.371, FC, 0.74));
        let (cj, vj, mj) = (6e-16, 0.74, 0.30);
        let mut cv = curve(cj, vj, mj, "test");
        cv.v.retain(|&x| x <= 0.0);
        cv.v.extend([0.369, 0.371]);
        cv.c = cv.v.iter().map(|&x| cj * (1.0 - x / vj).powf(-mj) * if x < 0.37 { 1.0 } else { 3.0 }).collect();
        let f = fit_junction(&cv, FC).unwrap();
        assert!(close(f.cj, cj) && close(f.vj, vj) && close(f.mj, mj), "{f:?}");
        assert_eq!((f.points, f.v_hi), (22, 0.369), "{f:?}");
    }

    #[test]
    fn step2_names_units_and_provenance() {
        let p = step2(&curve(6e-16, 0.74, 0.30, "C(V) CBE"), &curve(1.4e-14, 0.54, 0.24, "C(V) CBC")).unwrap();
        let got: Vec<(&str, &str)> = p.iter().map(|p| (p.name, p.unit)).collect();
        assert_eq!(got, [("CJE", "F"), ("VJE", "V"), ("MJE", ""), ("CJC", "F"), ("VJC", "V"), ("MJC", "")]);
        for q in &p {
            assert_eq!((q.prov.step, q.prov.step_name), (2, "Junction capacitances"));
        }
        assert_eq!((p[0].prov.curve.as_str(), p[0].prov.range.as_str(), p[0].prov.points), ("C(V) CBE", "VEB -1.000..0.350 V", 28));
        assert_eq!((p[3].prov.curve.as_str(), p[3].prov.range.as_str(), p[3].prov.points), ("C(V) CBC", "VCB -1.000..0.250 V", 26));
        assert!(p[0].prov.figure.starts_with("r = -") && p[0].prov.figure.ends_with("at the maximum |r| over VJE"));
        assert!(p[3].prov.figure.ends_with("over VJC"));
        assert!(card::range_misses("d", "tt", &p).is_empty());
    }

    #[test]
    fn garbled_curves_fail() {
        let good = curve(6e-16, 0.74, 0.30, "test");
        let with = |f: &dyn Fn(&mut CvCurve)| {
            let mut c = good.clone();
            f(&mut c);
            c
        };
        let bad = [
            ("empty", with(&|c| { c.v.clear(); c.c.clear(); })),
            ("unequal lengths", with(&|c| { c.c.pop(); })),
            ("NaN capacitance", with(&|c| c.c[3] = f64::NAN)),
            ("infinite voltage", with(&|c| c.v[3] = f64::INFINITY)),
            ("zero capacitance", with(&|c| c.c[3] = 0.0)),
            ("negative capacitance", with(&|c| c.c[3] = -1e-15)),
            ("2 points at V <= 0", with(&|c| { c.v = vec![-0.5, 0.0, 0.1]; c.c = vec![5e-16, 6e-16, 6.5e-16]; })),
            ("flat: no spread in C", with(&|c| c.c.iter_mut().for_each(|x| *x = 1e-15))),
        ];
        for (what, c) in &bad {
            assert!(fit_junction(c, FC).is_err(), "{what}");
        }
        let u = step2(&good, &bad[2].1).unwrap_err();
        assert_eq!((u.param, u.value.is_nan()), ("VJC", true), "{u:?}");
    }

    #[test]
    fn maximum_on_the_vj_bound_is_undecided() {
        // VJ = 2 V lies above the card's VJ range: |r| rises to the 1.2 V bound.
        let u = step2(&curve(1e-15, 2.0, 0.5, "test"), &curve(1e-15, 0.7, 0.3, "test")).unwrap_err();
        assert_eq!((u.param, u.value), ("VJE", 1.2), "{u:?}");
        // VJ = 0.15 V lies below it (points at V <= 0 only): |r| falls from the 0.2 V bound.
        let mut low = curve(1e-15, 0.15, 0.4, "test");
        low.v.retain(|&x| x <= 0.0);
        low.c = low.v.iter().map(|&x| 1e-15 * (1.0 - x / 0.15).powf(-0.4)).collect();
        let u = step2(&curve(1e-15, 0.7, 0.3, "test"), &low).unwrap_err();
        assert_eq!((u.param, u.value), ("VJC", 0.2), "{u:?}");
    }
}
