// =============================================================================
// s03_collector_current.rs    Flow step 3, IS and VAR with NF = 1
// =============================================================================

use crate::bench::{self, GummelCurve};
use crate::card::{Param, Provenance};
use crate::fit::{self, Line};
use crate::flow::s02_junction_caps::Undecided;
use crate::flow::vt;

pub const STEP_NAME: &str = "Forward collector current";

// -----------------------------------------------------------------------------
// Results
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Step3 {
    pub is: f64,
    pub var: f64,
    /// IC/(exp(VEB/VT) - 1) against VEB
    pub line: Line,
    pub points: usize,
    pub v_lo: f64,
    pub v_hi: f64,
    /// largest |residual| over the normalised IC, as a fraction of it
    pub worst_rel_residual: f64,
}

// -----------------------------------------------------------------------------
// Ideal region and normalised currents
// -----------------------------------------------------------------------------

/// Points with IC >= IC_FLOOR and VEB <= LOW_INJECTION_VEB_MAX. The curve must be checked first
/// (check_forward), because a NaN current is no point of the region.
pub fn ideal_region(curve: &GummelCurve) -> Vec<usize> {
    let top = bench::LOW_INJECTION_VEB_MAX + 1e-9;
    (0..curve.veb.len().min(curve.ic.len())).filter(|&i| curve.ic[i] >= bench::IC_FLOOR && curve.veb[i] <= top).collect()
}

/// A forward curve (VCB = 0) with equal lengths and finite values, or the reason it is not one.
pub(crate) fn check_forward(curve: &GummelCurve) -> Result<(), String> {
    let n = curve.veb.len();
    if curve.ie.len() != n || curve.ib.len() != n || curve.ic.len() != n {
        return Err(format!("{}: {} VEB values against {} IE, {} IB and {} IC", curve_name(curve), n, curve.ie.len(), curve.ib.len(), curve.ic.len()));
    }
    if !(curve.temp.is_finite() && vt(curve.temp) > 0.0) {
        return Err(format!("{}: temperature {} C gives no positive VT", curve_name(curve), curve.temp));
    }
    if !(curve.vcb.abs() < 1e-9) {
        return Err(format!("{}: VCB = {} V, the step takes the forward curve (VCB = 0)", curve_name(curve), curve.vcb));
    }
    for i in 0..n {
        let values = [curve.veb[i], curve.ie[i], curve.ib[i], curve.ic[i]];
        if values.iter().any(|x| !x.is_finite()) {
            return Err(format!("{}: point {i} (VEB, IE, IB, IC) = {values:?} is not finite", curve_name(curve)));
        }
    }
    Ok(())
}

pub(crate) fn curve_name(curve: &GummelCurve) -> String {
    format!("Gummel VCB = {} V, {} C", curve.vcb, curve.temp)
}

/// current / (exp(VEB/VT) - 1) at the selected points, with the VEB of each
pub(crate) fn normalised(curve: &GummelCurve, current: &[f64], selected: &[usize]) -> (Vec<f64>, Vec<f64>) {
    let vt = vt(curve.temp);
    let veb: Vec<f64> = selected.iter().map(|&i| curve.veb[i]).collect();
    let y = selected.iter().map(|&i| current[i] / (curve.veb[i] / vt).exp_m1()).collect();
    (veb, y)
}

/// largest |y - line(x)| / |y|, NaN if any point gives NaN
pub fn worst_rel_residual(line: &Line, x: &[f64], y: &[f64]) -> f64 {
    x.iter()
        .zip(y)
        .map(|(&xi, &yi)| ((yi - (line.slope * xi + line.intercept)) / yi).abs())
        .fold(0.0, |worst, e| if worst.is_nan() || e.is_nan() { f64::NAN } else { worst.max(e) })
}

/// lowest and highest VEB of a point set
pub(crate) fn span(veb: &[f64]) -> (f64, f64) {
    veb.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), &v| (lo.min(v), hi.max(v)))
}

// -----------------------------------------------------------------------------
// Step 3
// -----------------------------------------------------------------------------

fn undecided(param: &'static str, value: f64, why: String) -> Undecided {
    Undecided { param, value, why }
}

/// NF = 1. IC/(exp(VEB/VT) - 1) = IS (1 - VEB/VAR) with VCB = 0, so the tangent's intercept is
/// IS and its slope -IS/VAR. Item 3 of the step, a global optimization, is not run.
pub fn step3(curve: &GummelCurve) -> Result<Step3, Undecided> {
    check_forward(curve).map_err(|why| undecided("IS", f64::NAN, why))?;

    // ideal region
    let region = ideal_region(curve);
    if region.len() < 3 {
        let why = format!("{}: {} points with IC >= {:e} A and VEB <= {} V, at least 3 needed", curve_name(curve), region.len(), bench::IC_FLOOR, bench::LOW_INJECTION_VEB_MAX);
        return Err(undecided("IS", f64::NAN, why));
    }

    // tangent
    let (x, y) = normalised(curve, &curve.ic, &region);
    let line = fit::regress(&x, &y).map_err(|e| undecided("IS", f64::NAN, format!("{}: {e}", curve_name(curve))))?;
    let (v_lo, v_hi) = span(&x);

    // IS from the intercept
    if !(line.intercept > 0.0) {
        let why = format!("{}: tangent intercept {:e} A over VEB {v_lo:.3}..{v_hi:.3} V is not a positive IS", curve_name(curve), line.intercept);
        return Err(undecided("IS", line.intercept, why));
    }

    // A rising or flat line leaves no finite VAR. The step stops there and does not clamp VAR,
    // because such a line means the region left low injection or IC is not the transport current.
    let var = -line.intercept / line.slope;
    if !(line.slope < 0.0) {
        let why = format!("{}: tangent slope {:e} A/V over VEB {v_lo:.3}..{v_hi:.3} V is not negative, so VAR is not finite and positive", curve_name(curve), line.slope);
        return Err(undecided("VAR", var, why));
    }

    Ok(Step3 { is: line.intercept, var, line, points: region.len(), v_lo, v_hi, worst_rel_residual: worst_rel_residual(&line, &x, &y) })
}

/// data range of steps 3 and 4
pub(crate) fn region_text(v_lo: f64, v_hi: f64) -> String {
    format!("VEB {v_lo:.3}..{v_hi:.3} V, IC >= {:.0} pA (ideal region)", bench::IC_FLOOR * 1e12)
}

pub fn params(s: &Step3, label: &str) -> Vec<Param> {
    let prov = Provenance {
        step: 3,
        step_name: STEP_NAME,
        curve: label.to_string(),
        range: region_text(s.v_lo, s.v_hi),
        points: s.points,
        figure: format!("r = {:.9}, worst residual {:.4} %; tangent by least squares, no refinement", s.line.r, 100.0 * s.worst_rel_residual),
    };
    vec![
        Param { name: "IS", value: s.is, unit: "A", prov: prov.clone() },
        Param { name: "VAR", value: s.var, unit: "V", prov },
    ]
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::card;

    /// A forward curve of ngspice's level 1 equations with VCB = 0 and no IKF, on the fit grid.
    pub(crate) fn curve(is: f64, var: f64, bf: f64, ise: f64, ne: f64) -> GummelCurve {
        let vt = vt(25.0);
        let veb = bench::gummel_fit_grid();
        let ic: Vec<f64> = veb.iter().map(|&v| is * (v / vt).exp_m1() * (1.0 - v / var)).collect();
        let ib: Vec<f64> = veb.iter().map(|&v| is / bf * (v / vt).exp_m1() + ise * (v / (ne * vt)).exp_m1()).collect();
        let ie = ic.iter().zip(&ib).map(|(c, b)| c + b).collect();
        GummelCurve { temp: 25.0, vcb: 0.0, veb, ie, ib, ic }
    }

    fn close(a: f64, b: f64, tol: f64) -> bool {
        ((a - b) / b).abs() < tol
    }

    #[test]
    fn tangent_recovers_is_and_var_exactly() {
        for (is, var) in [(1.0e-18, 4.3), (5.0e-19, 1.35)] {
            let s = step3(&curve(is, var, 20.0, 1e-16, 1.5)).unwrap();
            assert!(close(s.is, is, 1e-9) && close(s.var, var, 1e-9), "{s:?}");
            assert!(s.line.r < -0.999999999 && s.worst_rel_residual < 1e-9, "{s:?}");
            assert_eq!(s.v_hi, 0.70, "{s:?}");
        }
    }

    #[test]
    fn ideal_region_limits_just_inside_and_just_past() {
        // VEB and IC on each limit, then just past it
        let floor = bench::IC_FLOOR;
        let top = bench::LOW_INJECTION_VEB_MAX;
        let c = GummelCurve {
            temp: 25.0,
            vcb: 0.0,
            veb: vec![0.50, 0.51, 0.60, top, top + 2e-9],
            ie: vec![1e-9; 5],
            ib: vec![1e-11; 5],
            ic: vec![floor, floor * (1.0 - 1e-9), 1e-6, 1e-5, 1e-5],
        };
        assert_eq!(ideal_region(&c), [0, 2, 3]);
    }

    #[test]
    fn three_points_decide_two_do_not() {
        // 0.30 V is below the IC floor and 0.71 V above the low-injection top
        let full = curve(1e-18, 4.3, 20.0, 1e-16, 1.5);
        let keep = |veb: &[f64]| full.select(veb);
        let s = step3(&keep(&[0.30, 0.68, 0.69, 0.70, 0.71])).unwrap();
        assert_eq!(s.points, 3);
        assert!(close(s.is, 1e-18, 1e-6) && close(s.var, 4.3, 1e-6), "{s:?}");
        let u = step3(&keep(&[0.30, 0.69, 0.70, 0.71])).unwrap_err();
        assert_eq!(u.param, "IS", "{u:?}");
        assert!(u.value.is_nan() && u.why.contains("2 points"), "{u:?}");
    }

    #[test]
    fn worst_residual_is_the_largest_in_either_order() {
        // Hand calculation: on the line y = 1 the points 1.001 and 0.997 are off by 0.001/1.001 =
        // 0.0999% and 0.003/0.997 = 0.3009%, so the worst is 0.3009% in either order, and a least
        // pick would give 0.0999%.
        let line = Line { slope: 0.0, intercept: 1.0, r: 0.0, n: 2 };
        let x = [0.0, 1.0];
        for y in [[1.001, 0.997], [0.997, 1.001]] {
            let w = worst_rel_residual(&line, &x, &y);
            assert!((w - 0.003 / 0.997).abs() < 1e-12, "{y:?}: {w}");
        }

        // a NaN point is not skipped
        assert!(worst_rel_residual(&line, &x, &[f64::NAN, 0.997]).is_nan());
        assert!(worst_rel_residual(&line, &x, &[0.997, f64::NAN]).is_nan());
    }

    #[test]
    fn rising_line_leaves_var_undecided_just_past_flat() {
        // VAR = -1e6 V rises by 1e-6 of IS a volt, VAR = +1e6 V falls as much
        let u = step3(&curve(1e-18, -1e6, 20.0, 1e-16, 1.5)).unwrap_err();
        assert_eq!(u.param, "VAR", "{u:?}");
        assert!(close(u.value, -1e6, 1e-3), "{u:?}");
        let s = step3(&curve(1e-18, 1e6, 20.0, 1e-16, 1.5)).unwrap();
        assert!(close(s.var, 1e6, 1e-3), "{s:?}");

        // rising line of a negative VAR
        let u = step3(&curve(1e-18, -4.3, 20.0, 1e-16, 1.5)).unwrap_err();
        assert_eq!(u.param, "VAR", "{u:?}");
        assert!(close(u.value, -4.3, 1e-6), "{u:?}");
    }

    #[test]
    fn negative_intercept_leaves_is_undecided() {
        // IC = (exp(VEB/VT) - 1) (2e-18 VEB - 1e-18) gives intercept -1e-18 A and a rising line
        let mut c = curve(1e-18, 4.3, 20.0, 1e-16, 1.5);
        let vt = vt(25.0);
        c.ic = c.veb.iter().map(|&v| (v / vt).exp_m1() * (2e-18 * v - 1e-18)).collect();
        let u = step3(&c).unwrap_err();
        assert_eq!(u.param, "IS", "{u:?}");
        assert!(close(u.value, -1e-18, 1e-6), "{u:?}");
    }

    #[test]
    fn garbled_or_wrong_curves_fail() {
        let good = curve(1e-18, 4.3, 20.0, 1e-16, 1.5);
        let with = |f: &dyn Fn(&mut GummelCurve)| {
            let mut c = good.clone();
            f(&mut c);
            c
        };
        let bad = [
            ("empty", with(&|c| { c.veb.clear(); c.ie.clear(); c.ib.clear(); c.ic.clear(); })),
            ("unequal lengths", with(&|c| { c.ic.pop(); })),
            ("NaN IC in the region", with(&|c| c.ic[40] = f64::NAN)),
            ("NaN IB outside the region", with(&|c| c.ib[0] = f64::NAN)),
            ("infinite VEB", with(&|c| c.veb[45] = f64::INFINITY)),
            ("saturation curve", with(&|c| c.vcb = 0.5)),
            ("temperature not a number", with(&|c| c.temp = f64::NAN)),
            ("below 0 K", with(&|c| c.temp = -300.0)),
            ("IC below the floor everywhere", with(&|c| c.ic.iter_mut().for_each(|x| *x *= 1e-6))),
        ];
        for (what, c) in &bad {
            let u = step3(c).unwrap_err();
            assert!(u.value.is_nan(), "{what}: {u:?}");
        }
    }

    #[test]
    fn params_names_units_and_provenance() {
        let s = step3(&curve(1e-18, 4.3, 20.0, 1e-16, 1.5)).unwrap();
        let p = params(&s, "Gummel VCB = 0, 25 C");
        let got: Vec<(&str, &str)> = p.iter().map(|p| (p.name, p.unit)).collect();
        assert_eq!(got, [("IS", "A"), ("VAR", "V")]);
        for q in &p {
            assert_eq!((q.prov.step, q.prov.step_name, q.prov.curve.as_str(), q.prov.points), (3, STEP_NAME, "Gummel VCB = 0, 25 C", s.points));
            assert_eq!(q.prov.range, format!("VEB {:.3}..0.700 V, IC >= 100 pA (ideal region)", s.v_lo));
            assert!(q.prov.figure.starts_with("r = -1.000000000, worst residual 0.0000 %") && q.prov.figure.ends_with("no refinement"), "{}", q.prov.figure);
        }
        assert!(card::range_misses("d", "tt", &p).is_empty());
    }
}
