// =============================================================================
// s05_early.rs    Flow step 5, forward Early voltage
// =============================================================================

use crate::bench::{self, EarlyCurve};
use crate::card::{Param, Provenance};
use crate::fit::{self, Line};
use crate::flow::s02_junction_caps::Undecided;
use crate::flow::s03_collector_current::worst_rel_residual;

pub const STEP_NAME: &str = "Forward Early voltage";

/// VEB of the curve the step takes, the lowest of the fit list, in deep low injection
pub const VEB: f64 = bench::EARLY_VEB_FIT[0];

// -----------------------------------------------------------------------------
// Results
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Step5 {
    pub vaf: f64,
    /// of IC/IC0 against VCB, per V
    pub slope: f64,
    pub veb: f64,
    /// step 3's, in the factor 1 - VEB/VAR
    pub var: f64,
    /// IC at VCB = 0
    pub ic0: f64,
    pub line: Line,
    pub points: usize,
    /// VCB span, 0 and the most reverse
    pub vcb_hi: f64,
    pub vcb_lo: f64,
    /// largest |residual| over IC/IC0, as a fraction of it
    pub worst_rel_residual: f64,
}

// -----------------------------------------------------------------------------
// Curve checks
// -----------------------------------------------------------------------------

fn curve_name(curve: &EarlyCurve) -> String {
    format!("Early VEB = {} V", curve.veb)
}

/// Equal lengths, finite values and a reverse VCB sweep, or the reason the curve is not one.
fn check(curve: &EarlyCurve) -> Result<(), String> {
    let n = curve.vcb.len();
    if curve.ie.len() != n || curve.ib.len() != n || curve.ic.len() != n {
        return Err(format!("{}: {} VCB values against {} IE, {} IB and {} IC", curve_name(curve), n, curve.ie.len(), curve.ib.len(), curve.ic.len()));
    }
    if !curve.veb.is_finite() {
        return Err(format!("{}: VEB is not finite", curve_name(curve)));
    }
    for i in 0..n {
        let values = [curve.vcb[i], curve.ie[i], curve.ib[i], curve.ic[i]];
        if values.iter().any(|x| !x.is_finite()) {
            return Err(format!("{}: point {i} (VCB, IE, IB, IC) = {values:?} is not finite", curve_name(curve)));
        }
    }

    // A forward-biased collector junction puts the device in saturation, where IC/IC0 does not
    // follow the Early factor, so a positive VCB is refused rather than fitted.
    if let Some(i) = (0..n).find(|&i| curve.vcb[i] > 1e-9) {
        return Err(format!("{}: VCB = {} V at point {i} forward-biases the collector junction", curve_name(curve), curve.vcb[i]));
    }
    Ok(())
}

// -----------------------------------------------------------------------------
// Step 5
// -----------------------------------------------------------------------------

fn undecided(value: f64, why: String) -> Undecided {
    Undecided { param: "VAF", value, why }
}

/// ngspice's q1 = 1/(1 - VCB/VAF - VEB/VAR) with PNP signs gives IC/IC0 = 1 - VCB/(VAF (1 -
/// VEB/VAR)) at low injection, so VAF = -1/(slope (1 - VEB/VAR)) with step 3's VAR.
pub fn step5(curve: &EarlyCurve, var: f64) -> Result<Step5, Undecided> {
    check(curve).map_err(|why| undecided(f64::NAN, why))?;

    // Early factor of VAR
    if !(var.is_finite() && var > 0.0) {
        return Err(undecided(f64::NAN, format!("{}: VAR = {var} V is not finite and positive", curve_name(curve))));
    }
    let factor = 1.0 - curve.veb / var;
    if !(factor > 0.0) {
        let why = format!("{}: VEB is not below VAR = {var} V, so 1 - VEB/VAR = {factor} is not positive", curve_name(curve));
        return Err(undecided(f64::NAN, why));
    }

    // IC0
    let Some(zero) = curve.vcb.iter().position(|v| v.abs() < 1e-9) else {
        return Err(undecided(f64::NAN, format!("{}: no point at VCB = 0", curve_name(curve))));
    };
    let ic0 = curve.ic[zero];
    if !(ic0 > 0.0) {
        return Err(undecided(f64::NAN, format!("{}: IC0 = {ic0:e} A at VCB = 0 is not a positive current", curve_name(curve))));
    }

    // line of IC/IC0 against VCB
    let y: Vec<f64> = curve.ic.iter().map(|c| c / ic0).collect();
    let line = fit::regress(&curve.vcb, &y).map_err(|e| undecided(f64::NAN, format!("{}: {e}", curve_name(curve))))?;

    // A flat or falling IC with reverse VCB leaves no finite positive VAF. The step stops there
    // and does not clamp VAF.
    let vaf = -1.0 / (line.slope * factor);
    if !(line.slope < 0.0) {
        let why = format!("{}: IC/IC0 slope {:e} /V is not negative, so VAF is not finite and positive", curve_name(curve), line.slope);
        return Err(undecided(vaf, why));
    }

    let (vcb_lo, vcb_hi) = curve.vcb.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), &v| (lo.min(v), hi.max(v)));
    Ok(Step5 {
        vaf,
        slope: line.slope,
        veb: curve.veb,
        var,
        ic0,
        line,
        points: curve.vcb.len(),
        vcb_hi,
        vcb_lo,
        worst_rel_residual: worst_rel_residual(&line, &curve.vcb, &y),
    })
}

/// e.g. "Early, VEB = 0.60 V, 25 C"
pub fn curve_label(veb: f64) -> String {
    format!("Early, VEB = {veb:.2} V, {} C", bench::EARLY_TEMP)
}

pub fn params(s: &Step5, label: &str) -> Vec<Param> {
    let prov = Provenance {
        step: 5,
        step_name: STEP_NAME,
        curve: label.to_string(),
        range: format!("VCB {:.3}..{:.3} V", s.vcb_hi + 0.0, s.vcb_lo),
        points: s.points,
        figure: format!(
            "r = {:.9}, worst residual {:.4} %; IC/IC0 slope {:.4e} /V by least squares, times 1 - VEB/VAR = {:.4} with step 3's VAR {:.4} V",
            s.line.r,
            100.0 * s.worst_rel_residual,
            s.slope,
            1.0 - s.veb / s.var,
            s.var
        ),
    };
    vec![Param { name: "VAF", value: s.vaf, unit: "V", prov }]
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    /// IC = IC0 (1 + slope VCB) over the bench's VCB sweep, IB a tenth of IC
    fn curve(veb: f64, ic0: f64, slope: f64) -> EarlyCurve {
        let vcb: Vec<f64> = bench::early_vb_grid().iter().map(|v| 0.0 - v).collect();
        let ic: Vec<f64> = vcb.iter().map(|v| ic0 * (1.0 + slope * v)).collect();
        let ib: Vec<f64> = ic.iter().map(|c| c / 10.0).collect();
        let ie = ic.iter().zip(&ib).map(|(c, b)| c + b).collect();
        EarlyCurve { veb, vcb, ie, ib, ic }
    }

    fn close(a: f64, b: f64, tol: f64) -> bool {
        ((a - b) / b).abs() < tol
    }

    #[test]
    fn vaf_takes_the_early_factor_of_var() {
        // Hand calculation: slope -7.64e-3 /V at VEB = 0.60 V with VAR = 1.35 V gives
        // -1/(slope (1 - 0.6/1.35)) = 1/(7.64e-3 * 0.5556) = 235.6 V, against the bare -1/slope of
        // 130.9 V. With VAR = 4.3 V the factor is 0.8605 and VAF 152.1 V.
        for (var, want) in [(1.35, 235.602), (4.3, 152.116)] {
            let s = step5(&curve(0.6, 4e-9, -7.64e-3), var).unwrap();
            assert!(close(s.vaf, -1.0 / (-7.64e-3 * (1.0 - 0.6 / var)), 1e-9), "{s:?}");
            assert!(close(s.vaf, want, 1e-5), "{var}: {s:?}");
            assert!(!close(s.vaf, 1.0 / 7.64e-3, 0.1), "{s:?}");
            assert!(close(s.slope, -7.64e-3, 1e-9) && s.line.r < -0.999999999 && s.worst_rel_residual < 1e-12, "{s:?}");
            assert_eq!((s.points, s.vcb_hi, s.vcb_lo, s.veb, s.ic0), (81, 0.0, -4.0, 0.6, 4e-9));
        }
    }

    #[test]
    fn ic0_is_taken_at_vcb_zero_in_either_order() {
        // the sweep reversed: IC0 is the last point, and the first would give IC0 = 4e-9 * 1.03056
        let mut c = curve(0.6, 4e-9, -7.64e-3);
        for v in [&mut c.vcb, &mut c.ie, &mut c.ib, &mut c.ic] {
            v.reverse();
        }
        let s = step5(&c, 1.35).unwrap();
        assert_eq!(s.ic0, 4e-9);
        assert!(close(s.vaf, 235.602, 1e-5), "{s:?}");

        // no point at VCB = 0
        let mut c = curve(0.6, 4e-9, -7.64e-3);
        c.vcb[0] = -0.01;
        assert!(step5(&c, 1.35).unwrap_err().why.contains("VCB = 0"));
    }

    #[test]
    fn slope_at_zero_is_undecided_just_below_it_is_not() {
        // flat IC has no spread to regress
        let u = step5(&curve(0.6, 4e-9, 0.0), 1.35).unwrap_err();
        assert_eq!(u.param, "VAF");

        // rising and falling by 1e-6 a volt
        let u = step5(&curve(0.6, 4e-9, 1e-6), 1.35).unwrap_err();
        assert!(u.value < 0.0 && u.why.contains("not negative"), "{u:?}");
        let s = step5(&curve(0.6, 4e-9, -1e-6), 1.35).unwrap();
        assert!(close(s.vaf, 1e6 / (1.0 - 0.6 / 1.35), 1e-6), "{s:?}");
    }

    #[test]
    fn veb_at_var_is_undecided_just_below_it_is_not() {
        let c = curve(0.6, 4e-9, -7.64e-3);
        for var in [0.6, 0.5, 0.0, -1.35, f64::NAN, f64::INFINITY] {
            let u = step5(&c, var).unwrap_err();
            assert!(u.param == "VAF" && u.value.is_nan(), "{var}: {u:?}");
        }
        let s = step5(&c, 0.6 * (1.0 + 1e-9)).unwrap();
        assert!(s.vaf > 1e8 && s.vaf.is_finite(), "{s:?}");
    }

    #[test]
    fn garbled_or_wrong_curves_are_undecided() {
        let good = curve(0.6, 4e-9, -7.64e-3);
        let with = |f: &dyn Fn(&mut EarlyCurve)| {
            let mut c = good.clone();
            f(&mut c);
            c
        };
        let bad = [
            ("empty", with(&|c| { c.vcb.clear(); c.ie.clear(); c.ib.clear(); c.ic.clear(); })),
            ("two points", with(&|c| { c.vcb.truncate(2); c.ie.truncate(2); c.ib.truncate(2); c.ic.truncate(2); })),
            ("unequal lengths", with(&|c| { c.ic.pop(); })),
            ("NaN IC", with(&|c| c.ic[40] = f64::NAN)),
            ("NaN IB", with(&|c| c.ib[0] = f64::NAN)),
            ("infinite VCB", with(&|c| c.vcb[10] = f64::NEG_INFINITY)),
            ("NaN VEB", with(&|c| c.veb = f64::NAN)),
            ("IC0 zero", with(&|c| c.ic[0] = 0.0)),
            ("IC0 negative", with(&|c| c.ic.iter_mut().for_each(|x| *x = -*x))),
            ("forward collector junction", with(&|c| c.vcb.iter_mut().for_each(|v| *v = -*v))),
        ];
        for (what, c) in &bad {
            let u = step5(c, 1.35).unwrap_err();
            assert!(u.param == "VAF" && u.value.is_nan(), "{what}: {u:?}");
        }

        // VCB just past 0 by 2 nV is refused, 0.5 nV is taken as 0
        assert!(step5(&with(&|c| c.vcb[0] = 2e-9), 1.35).is_err());
        assert!(step5(&with(&|c| c.vcb[0] = 0.5e-9), 1.35).is_ok());
    }

    #[test]
    fn params_name_unit_and_provenance() {
        let s = step5(&curve(0.6, 4e-9, -7.64e-3), 1.35).unwrap();
        let p = params(&s, &curve_label(VEB));
        assert_eq!(p.len(), 1);
        let q = &p[0];
        assert_eq!((q.name, q.unit, q.value), ("VAF", "V", s.vaf));
        assert_eq!((q.prov.step, q.prov.step_name, q.prov.curve.as_str(), q.prov.points), (5, STEP_NAME, "Early, VEB = 0.60 V, 25 C", 81));
        assert_eq!(q.prov.range, "VCB 0.000..-4.000 V");
        assert!(q.prov.figure.starts_with("r = -1.000000000, worst residual 0.0000 %; IC/IC0 slope -7.6400e-3 /V"), "{}", q.prov.figure);
        assert!(q.prov.figure.ends_with("1 - VEB/VAR = 0.5556 with step 3's VAR 1.3500 V"), "{}", q.prov.figure);
    }
}
