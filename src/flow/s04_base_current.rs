// =============================================================================
// s04_base_current.rs    Flow step 4, BF ISE NE
// =============================================================================

use crate::bench::GummelCurve;
use crate::card::{self, Param, Provenance};
use crate::fit::{self, Line, Peak};
use crate::flow::s02_junction_caps::Undecided;
use crate::flow::s03_collector_current::{check_forward, curve_name, ideal_region, normalised, region_text, span, worst_rel_residual};
use crate::flow::vt;

pub const STEP_NAME: &str = "Forward base current";

const GRID:   usize = 301; // trial NE, 0.01 apart on 1..4
const REFINE: usize = 60;  // golden-section steps, at most

// -----------------------------------------------------------------------------
// Results
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Step4 {
    pub bf: f64,
    pub ise: f64,
    pub ne: f64,
    /// IB/(exp(VEB/VT) - 1) against the leakage abscissa at NE, r positive
    pub line: Line,
    pub points: usize,
    pub v_lo: f64,
    pub v_hi: f64,
    /// trial NE values
    pub iterations: usize,
    /// largest |residual| over the normalised IB, as a fraction of it
    pub worst_rel_residual: f64,
}

// -----------------------------------------------------------------------------
// Correlation over NE
// -----------------------------------------------------------------------------

/// The abscissa keeps the -1 of both of ngspice's IB terms, (exp(VEB/(NE VT)) - 1)/(exp(VEB/VT) - 1)
/// in place of the flow's exp((VEB/VT)(1/NE - 1)), so a known card's normalised IB is an exact line
/// in it.
pub fn leakage_x(veb: f64, vt: f64, ne: f64) -> f64 {
    (veb / (ne * vt)).exp_m1() / (veb / vt).exp_m1()
}

fn line_at(veb: &[f64], y: &[f64], vt: f64, ne: f64) -> Option<Line> {
    let x: Vec<f64> = veb.iter().map(|&v| leakage_x(v, vt, ne)).collect();
    fit::regress(&x, y).ok()
}

/// NE of the greatest signed r of y against leakage_x over card::range("NE"). The sign is kept,
/// because a line of negative r has a negative ISE and must not win on |r|. At NE = 1 the abscissa
/// is constant, so the regression is undefined there.
pub fn ne_search(veb: &[f64], y: &[f64], vt: f64) -> Result<Peak, String> {
    // garbled input
    if veb.len() != y.len() {
        return Err(format!("NE search: {} VEB values but {} normalised currents", veb.len(), y.len()));
    }
    if let Some(i) = (0..veb.len()).find(|&i| !veb[i].is_finite() || !y[i].is_finite() || veb[i] == 0.0) {
        return Err(format!("NE search: point {i} ({}, {}) is not a finite nonzero VEB and a finite current", veb[i], y[i]));
    }
    if !(vt.is_finite() && vt > 0.0) {
        return Err(format!("NE search: VT = {vt} V is not positive"));
    }

    // search
    let range = card::range("NE").expect("card.rs writes the NE range");
    fit::max_search(|ne| line_at(veb, y, vt, ne).map(|line| line.r), range.lo, range.hi, GRID, REFINE)
}

// -----------------------------------------------------------------------------
// Step 4
// -----------------------------------------------------------------------------

fn undecided(param: &'static str, value: f64, why: String) -> Undecided {
    Undecided { param, value, why }
}

/// IB/(exp(VEB/VT) - 1) = IS/BF + ISE leakage_x(NE) with VCB = 0, over step 3's ideal region and
/// with step 3's IS. Item 5 of the step, a global optimization, is not run.
pub fn step4(curve: &GummelCurve, is: f64) -> Result<Step4, Undecided> {
    check_forward(curve).map_err(|why| undecided("NE", f64::NAN, why))?;
    if !(is.is_finite() && is > 0.0) {
        return Err(undecided("BF", f64::NAN, format!("IS = {is:e} A from step 3 is not positive")));
    }

    // ideal region
    let region = ideal_region(curve);
    if region.len() < 3 {
        return Err(undecided("NE", f64::NAN, format!("{}: {} points in the ideal region, at least 3 needed", curve_name(curve), region.len())));
    }
    let (veb, y) = normalised(curve, &curve.ib, &region);
    let (v_lo, v_hi) = span(&veb);
    let vt = vt(curve.temp);

    // NE of maximum r
    let peak = ne_search(&veb, &y, vt).map_err(|e| undecided("NE", f64::NAN, format!("{}: {e}", curve_name(curve))))?;
    if peak.at_bound {
        let range = card::range("NE").expect("card.rs writes the NE range");
        let why = format!(
            "{}: maximum r = {:.9} at NE = {:.6}, on a bound of the search ({}..{}, or where the regression stops being defined): undecided",
            curve_name(curve), peak.value, peak.x, range.lo, range.hi
        );
        return Err(undecided("NE", peak.x, why));
    }
    let ne = peak.x;
    let line = line_at(&veb, &y, vt, ne).ok_or_else(|| undecided("NE", ne, format!("{}: regression undefined at the found NE", curve_name(curve))))?;

    // BF from the intercept, ISE from the slope
    if !(line.intercept > 0.0) {
        let why = format!("{}: intercept {:e} A at NE = {ne:.6} is not a positive IS/BF", curve_name(curve), line.intercept);
        return Err(undecided("BF", is / line.intercept, why));
    }
    if !(line.slope > 0.0) {
        let why = format!("{}: slope {:e} A at NE = {ne:.6} is not a positive ISE", curve_name(curve), line.slope);
        return Err(undecided("ISE", line.slope, why));
    }

    let x: Vec<f64> = veb.iter().map(|&v| leakage_x(v, vt, ne)).collect();
    Ok(Step4 {
        bf: is / line.intercept,
        ise: line.slope,
        ne,
        line,
        points: region.len(),
        v_lo,
        v_hi,
        iterations: peak.evaluations,
        worst_rel_residual: worst_rel_residual(&line, &x, &y),
    })
}

pub fn params(s: &Step4, label: &str) -> Vec<Param> {
    let prov = Provenance {
        step: 4,
        step_name: STEP_NAME,
        curve: label.to_string(),
        range: region_text(s.v_lo, s.v_hi),
        points: s.points,
        figure: format!("r = {:.9} at the maximum r over NE, worst residual {:.4} %; no refinement", s.line.r, 100.0 * s.worst_rel_residual),
    };
    [("BF", s.bf, ""), ("ISE", s.ise, "A"), ("NE", s.ne, "")]
        .into_iter()
        .map(|(name, value, unit)| Param { name, value, unit, prov: prov.clone() })
        .collect()
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::flow::s03_collector_current::tests::curve;
    use crate::flow::s03_collector_current::step3;

    fn close(a: f64, b: f64, tol: f64) -> bool {
        ((a - b) / b).abs() < tol
    }

    /// normalised IB of a curve over its ideal region
    fn data(c: &GummelCurve) -> (Vec<f64>, Vec<f64>) {
        normalised(c, &c.ib, &ideal_region(c))
    }

    #[test]
    fn leakage_x_by_hand() {
        // Hand calculation at VEB = 0.6 V, 25 C, NE = 2: VEB/VT = 23.35305, and
        // (e^11.67653 - 1)/(e^23.35305 - 1) = 1/(e^11.67653 + 1) = 8.49073e-6. The flow's bare
        // exp((VEB/VT)(1/NE - 1)) is 8.49080e-6, 8.5 ppm above it.
        let x = leakage_x(0.6, vt(25.0), 2.0);
        let half = 0.6 / (2.0 * vt(25.0));
        assert!((x - 1.0 / (half.exp() + 1.0)).abs() < 1e-18, "{x}");
        assert!(close(x, 8.49073e-6, 2e-6) && !close(x, 8.49080e-6, 2e-6), "{x}");
        assert_eq!(leakage_x(0.6, vt(25.0), 1.0), 1.0);
    }

    #[test]
    fn step4_recovers_bf_ise_ne_exactly() {
        for (is, var, bf, ise, ne) in [(1.0e-18, 4.3, 20.0, 1.0e-16, 1.55), (5.0e-19, 1.35, 32.0, 2.5e-17, 1.62)] {
            let c = curve(is, var, bf, ise, ne);
            let s3 = step3(&c).unwrap();
            let s = step4(&c, s3.is).unwrap();
            assert!(close(s.bf, bf, 1e-6) && close(s.ise, ise, 1e-6) && close(s.ne, ne, 1e-6), "{s:?}");
            assert!(s.line.r > 0.999999999 && s.worst_rel_residual < 1e-6, "{s:?}");
            assert_eq!((s.points, s.v_hi), (s3.points, 0.70));
        }
    }

    #[test]
    fn ne_search_finds_a_low_and_a_high_ne() {
        // NE = 1.4 and 2.6 lie on either side of the middle of 1..4, and a search for the least r
        // would stop on a bound for both.
        for (ne, ise) in [(1.4, 1e-17), (2.6, 1e-14)] {
            let c = curve(1e-18, 4.3, 20.0, ise, ne);
            let (veb, y) = data(&c);
            let pk = ne_search(&veb, &y, vt(25.0)).unwrap();
            assert!(!pk.at_bound && (pk.x - ne).abs() < 1e-6, "NE {ne}: {pk:?}");
            assert!(pk.value > 0.999999999, "{pk:?}");
        }
    }

    #[test]
    fn negative_slope_does_not_win_on_its_magnitude() {
        // IB/(exp(VEB/VT) - 1) = 1e-19 - 1e-17 leakage_x(2): |r| is 1 at NE = 2, but r is -1 there,
        // so the greatest signed r lies elsewhere, on a bound.
        let mut c = curve(1e-18, 4.3, 20.0, 1e-16, 1.5);
        let vt = vt(25.0);
        c.ib = c.veb.iter().map(|&v| (v / vt).exp_m1() * (1e-19 - 1e-17 * leakage_x(v, vt, 2.0))).collect();
        let (veb, y) = data(&c);
        let signed = ne_search(&veb, &y, vt).unwrap();
        assert!(signed.at_bound && (signed.x - 2.0).abs() > 0.5, "{signed:?}");
        let magnitude = line_at(&veb, &y, vt, 2.0).unwrap();
        assert!(magnitude.r < -0.999999999, "{magnitude:?}");
        let u = step4(&c, 1e-18).unwrap_err();
        assert_eq!(u.param, "NE", "{u:?}");
    }

    #[test]
    fn ne_just_past_the_range_is_undecided_just_inside_is_found() {
        let c = curve(1e-18, 4.3, 20.0, 1e-13, 4.05);
        let u = step4(&c, 1e-18).unwrap_err();
        assert_eq!((u.param, u.value), ("NE", 4.0), "{u:?}");

        let c = curve(1e-18, 4.3, 20.0, 1e-13, 3.95);
        let s = step4(&c, 1e-18).unwrap();
        assert!(close(s.ne, 3.95, 1e-6), "{s:?}");
    }

    #[test]
    fn negative_intercept_or_wrong_is_fails() {
        // IB/(exp(VEB/VT) - 1) = -1e-20 + 1e-16 leakage_x(1.5)
        let mut c = curve(1e-18, 4.3, 20.0, 1e-16, 1.5);
        let vt = vt(25.0);
        c.ib = c.veb.iter().map(|&v| (v / vt).exp_m1() * (-1e-20 + 1e-16 * leakage_x(v, vt, 1.5))).collect();
        let u = step4(&c, 1e-18).unwrap_err();
        assert_eq!(u.param, "BF", "{u:?}");
        assert!(close(u.value, -100.0, 1e-6), "{u:?}");

        // IS from step 3 not positive or not a number
        let good = curve(1e-18, 4.3, 20.0, 1e-16, 1.5);
        for is in [0.0, -1e-18, f64::NAN, f64::INFINITY] {
            assert_eq!(step4(&good, is).unwrap_err().param, "BF", "IS {is}");
        }
    }

    #[test]
    fn garbled_input_fails() {
        let vt = vt(25.0);
        let good = curve(1e-18, 4.3, 20.0, 1e-16, 1.5);
        let (veb, y) = data(&good);

        // search
        assert!(ne_search(&veb, &y[1..], vt).is_err(), "unequal lengths");
        assert!(ne_search(&veb[..2], &y[..2], vt).is_err(), "2 points");
        let mut nan = y.clone();
        nan[3] = f64::NAN;
        assert!(ne_search(&veb, &nan, vt).is_err(), "NaN");
        assert!(ne_search(&veb, &y, 0.0).is_err(), "VT = 0");
        assert!(ne_search(&veb, &vec![1e-19; y.len()], vt).is_err(), "flat");

        // step
        let with = |f: &dyn Fn(&mut GummelCurve)| {
            let mut c = good.clone();
            f(&mut c);
            c
        };
        for (what, c) in [
            ("unequal lengths", with(&|c| { c.ib.pop(); })),
            ("NaN IB", with(&|c| c.ib[40] = f64::NAN)),
            ("saturation curve", with(&|c| c.vcb = 0.5)),
            ("no ideal region", with(&|c| c.ic.iter_mut().for_each(|x| *x = 1e-12))),
        ] {
            let u = step4(&c, 1e-18).unwrap_err();
            assert!(u.value.is_nan(), "{what}: {u:?}");
        }
    }

    #[test]
    fn params_names_units_and_provenance() {
        let c = curve(1e-18, 4.3, 20.0, 1e-16, 1.55);
        let s = step4(&c, step3(&c).unwrap().is).unwrap();
        let p = params(&s, "Gummel VCB = 0, 25 C");
        let got: Vec<(&str, &str)> = p.iter().map(|p| (p.name, p.unit)).collect();
        assert_eq!(got, [("BF", ""), ("ISE", "A"), ("NE", "")]);
        for q in &p {
            assert_eq!((q.prov.step, q.prov.step_name, q.prov.points), (4, STEP_NAME, s.points));
            assert!(q.prov.range.ends_with("..0.700 V, IC >= 100 pA (ideal region)"), "{}", q.prov.range);
            assert!(q.prov.figure.starts_with("r = 1.000000000 at the maximum r over NE") && q.prov.figure.ends_with("no refinement"), "{}", q.prov.figure);
        }
        assert!(card::range_misses("d", "tt", &p).is_empty());
    }
}
