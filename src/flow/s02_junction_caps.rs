// =============================================================================
// s02_junction_caps.rs    Flow step 2, CJ VJ MJ of both junctions
// =============================================================================

use crate::card::{self, Param, Provenance};
use crate::fit;

pub const FC: f64 = 0.5; // as written on the card

const GRID:       usize = 201; // trial VJ, 5 mV apart on 0.2..1.2 V
const REFINE:     usize = 60;  // golden-section steps, at most
const MAX_ROUNDS: usize = 20;  // rounds until the point set settles

// -----------------------------------------------------------------------------
// Curves and results
// -----------------------------------------------------------------------------

/// C(V) of one junction, fit points only. v is the forward voltage across the junction with PNP
/// signs (VEB for CBE, VCB for CBC), positive in forward bias.
#[derive(Debug, Clone, PartialEq)]
pub struct CvCurve {
    pub v: Vec<f64>,
    pub c: Vec<f64>,
    /// e.g. "C(V) CBE, 25 C, 1 MHz"
    pub label: String,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct JunctionFit {
    pub cj: f64,
    pub vj: f64,
    pub mj: f64,
    /// at the found VJ, negative
    pub r: f64,
    /// points with V < FC*VJ
    pub points: usize,
    pub v_lo: f64,
    pub v_hi: f64,
    /// trial VJ values, all rounds
    pub iterations: usize,
}

/// A parameter the step could not decide. The card is then not written, and the caller lists it
/// as a miss.
#[derive(Debug, Clone, PartialEq)]
pub struct Undecided {
    pub param: &'static str,
    /// where the search stopped, NaN for garbled input
    pub value: f64,
    pub why: String,
}

struct Failed {
    value: f64,
    why: String,
}

fn garbled(why: String) -> Failed {
    Failed { value: f64::NAN, why }
}

// -----------------------------------------------------------------------------
// Correlation over VJ
// -----------------------------------------------------------------------------

/// depletion region of the card
fn usable(v: f64, fc: f64, vj: f64) -> bool {
    v < fc * vj
}

/// The flow's own expression for this step did not survive in the reference, so the line is
/// derived from the depletion capacitance C = CJ (1 - V/VJ)^(-MJ), whose logarithm is
/// ln C = ln CJ - MJ ln(1 - V/VJ).
fn line_at(curve: &CvCurve, selected: &[usize], vj: f64) -> Option<fit::Line> {
    let mut x = Vec::with_capacity(selected.len());
    for &i in selected {
        let u = 1.0 - curve.v[i] / vj;
        if u <= 0.0 {
            return None;
        }
        x.push(u.ln());
    }
    let y: Vec<f64> = selected.iter().map(|&i| curve.c[i].ln()).collect();
    fit::regress(&x, &y).ok()
}

fn fit_inner(curve: &CvCurve, fc: f64) -> Result<JunctionFit, Failed> {
    // garbled input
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

    // The first round takes the points at V <= 0. Every later round takes the points below FC*VJ
    // of the round before, and the fit ends when that set repeats.
    let vj_range = card::range("VJE").expect("card.rs writes the VJ range");
    let mut selected: Vec<usize> = (0..v.len()).filter(|&i| v[i] <= 0.0).collect();
    let mut iterations = 0;
    let mut vj = f64::NAN;
    for _ in 0..MAX_ROUNDS {
        if selected.len() < 3 {
            return Err(Failed { value: vj, why: format!("{}: {} usable points (V < FC*VJ), at least 3 needed", curve.label, selected.len()) });
        }

        // VJ of maximum |r|
        let peak = fit::max_search(|t| line_at(curve, &selected, t).map(|line| line.r.abs()), vj_range.lo, vj_range.hi, GRID, REFINE)
            .map_err(|e| Failed { value: vj, why: format!("{}: {e}", curve.label) })?;
        iterations += peak.evaluations;
        vj = peak.x;
        if peak.at_bound {
            return Err(Failed {
                value: vj,
                why: format!(
                    "{}: maximum |r| = {:.9} at VJ = {vj:.6} V, on a bound of the search ({}..{} V, or where VJ reaches the highest point's V): undecided",
                    curve.label, peak.value, vj_range.lo, vj_range.hi
                ),
            });
        }

        // points below FC*VJ
        let next: Vec<usize> = (0..v.len()).filter(|&i| usable(v[i], fc, vj)).collect();
        if next == selected {
            let line = line_at(curve, &selected, vj).ok_or_else(|| Failed { value: vj, why: format!("{}: regression undefined at the found VJ", curve.label) })?;
            let (v_lo, v_hi) = selected.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), &i| (a.min(v[i]), b.max(v[i])));
            return Ok(JunctionFit { cj: line.intercept.exp(), vj, mj: -line.slope, r: line.r, points: selected.len(), v_lo, v_hi, iterations });
        }
        selected = next;
    }
    Err(Failed { value: vj, why: format!("{}: the points below FC*VJ did not settle in {MAX_ROUNDS} rounds", curve.label) })
}

/// CJ, VJ and MJ of one junction
pub fn fit_junction(curve: &CvCurve, fc: f64) -> Result<JunctionFit, String> {
    fit_inner(curve, fc).map_err(|f| f.why)
}

// -----------------------------------------------------------------------------
// Step 2
// -----------------------------------------------------------------------------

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

/// Item 5 of the step, a global optimization on C(V) if needed, is not run, and the direct method
/// is the result. CJS, VJS and MJS are not extracted, and the card writes CJS = 0.
pub fn step2(cbe: &CvCurve, cbc: &CvCurve) -> Result<Vec<Param>, Undecided> {
    let mut out = Vec::with_capacity(6);
    for (curve, names, volt) in [(cbe, ["CJE", "VJE", "MJE"], "VEB"), (cbc, ["CJC", "VJC", "MJC"], "VCB")] {
        let fit = fit_inner(curve, FC).map_err(|f| Undecided { param: names[1], value: f.value, why: f.why })?;
        out.extend(params(&fit, curve, names, volt));
    }
    Ok(out)
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    /// V from -1.0 to +0.4 V in 50 mV steps. The capacitance at and above FC*VJ is multiplied by 3,
    /// so the fit must drop those points to return the formula's parameters.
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

        // points on both sides of FC*VJ = 0.37 V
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

        // provenance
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

        // garbled CBC through step 2
        let u = step2(&good, &bad[2].1).unwrap_err();
        assert_eq!((u.param, u.value.is_nan()), ("VJC", true), "{u:?}");
    }

    #[test]
    fn maximum_on_the_vj_bound_is_undecided() {
        // VJ = 2 V, above the range
        let u = step2(&curve(1e-15, 2.0, 0.5, "test"), &curve(1e-15, 0.7, 0.3, "test")).unwrap_err();
        assert_eq!((u.param, u.value), ("VJE", 1.2), "{u:?}");

        // VJ = 0.15 V, below the range
        let mut low = curve(1e-15, 0.15, 0.4, "test");
        low.v.retain(|&x| x <= 0.0);
        low.c = low.v.iter().map(|&x| 1e-15 * (1.0 - x / 0.15).powf(-0.4)).collect();
        let u = step2(&curve(1e-15, 0.7, 0.3, "test"), &low).unwrap_err();
        assert_eq!((u.param, u.value), ("VJC", 0.2), "{u:?}");
    }
}
