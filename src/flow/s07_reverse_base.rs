// =============================================================================
// s07_reverse_base.rs    Flow step 7, BR on the saturation leakage
// =============================================================================

use crate::bench::GummelCurve;
use crate::card::{Param, Provenance};
use crate::flow::s02_junction_caps::Undecided;
use crate::flow::s03_collector_current::span;
use crate::flow::vt;

pub const STEP_NAME: &str = "Reverse base current";

/// Largest share of the measured IB that the emitter junction's base current (steps 3 and 4) may
/// carry at a point of the leakage region.
pub const LEAKAGE_SHARE: f64 = 0.01;

/// fewest points of the leakage region
pub const MIN_POINTS: usize = 5;

// -----------------------------------------------------------------------------
// Results
// -----------------------------------------------------------------------------

/// IS, BF, ISE and NE of steps 3 and 4
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Held {
    pub is: f64,
    pub bf: f64,
    pub ise: f64,
    pub ne: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Step7 {
    pub br: f64,
    pub vcb: f64,
    pub points: usize,
    pub v_lo: f64,
    pub v_hi: f64,
    /// largest |IB model - IB| / IB over the region
    pub worst_rel_residual: f64,
}

fn undecided(value: f64, why: String) -> Undecided {
    Undecided { param: "BR", value, why }
}

// -----------------------------------------------------------------------------
// Base current of the emitter junction
// -----------------------------------------------------------------------------

/// IS/BF (e^x - 1) + ISE (e^(x/NE) - 1), x = VEB/VT
pub fn emitter_base_current(held: &Held, veb: f64, vt: f64) -> f64 {
    let x = veb / vt;
    held.is / held.bf * x.exp_m1() + held.ise * (x / held.ne).exp_m1()
}

// -----------------------------------------------------------------------------
// Step 7
// -----------------------------------------------------------------------------

/// In saturation IB = IBE(VEB) + IS (e^(VCB/VT) - 1)/BR, with ISC = 0 on the card. In the leakage
/// region the second term carries IB, so 1/BR comes from a least-squares fit of the relative
/// error, which is linear in 1/BR. On this kit that term also holds the collector junction's
/// recombination current, so BR comes out far below 1.
pub fn step7(curve: &GummelCurve, held: &Held) -> Result<Step7, Undecided> {
    // curve
    let n = curve.veb.len();
    let name = format!("Gummel VCB = {} V, {} C", curve.vcb, curve.temp);
    if n == 0 || curve.ib.len() != n || curve.ie.len() != n || curve.ic.len() != n {
        return Err(undecided(f64::NAN, format!("{name}: {n} VEB values against {} IB", curve.ib.len())));
    }
    if !(curve.vcb > 0.0) {
        return Err(undecided(f64::NAN, format!("{name}: the step takes a saturation curve (VCB > 0)")));
    }
    let vt = vt(curve.temp);
    if !(vt > 0.0) {
        return Err(undecided(f64::NAN, format!("{name}: no positive VT")));
    }
    if let Some(i) = (0..n).find(|&i| !(curve.veb[i].is_finite() && curve.ib[i].is_finite() && curve.ib[i] > 0.0)) {
        return Err(undecided(f64::NAN, format!("{name}: point {i} has VEB {} V, IB {:e} A, not a finite positive base current", curve.veb[i], curve.ib[i])));
    }
    for (what, v) in [("IS", held.is), ("BF", held.bf), ("ISE", held.ise), ("NE", held.ne)] {
        if !(v.is_finite() && v > 0.0) {
            return Err(undecided(f64::NAN, format!("{what} = {v:e} from steps 3 and 4 is not finite and positive")));
        }
    }

    // leakage region
    let ibe: Vec<f64> = curve.veb.iter().map(|&v| emitter_base_current(held, v, vt)).collect();
    let region: Vec<usize> = (0..n).filter(|&i| ibe[i].abs() <= LEAKAGE_SHARE * curve.ib[i]).collect();
    if region.len() < MIN_POINTS {
        let why = format!("{name}: {} points where the emitter junction carries at most {}% of IB, at least {MIN_POINTS} needed", region.len(), LEAKAGE_SHARE * 100.0);
        return Err(undecided(f64::NAN, why));
    }

    // 1/BR by least squares on IB relative
    let c = held.is * (curve.vcb / vt).exp_m1();
    let (mut num, mut den) = (0.0, 0.0);
    for &i in &region {
        let a = c / curve.ib[i];
        num += a * (1.0 - ibe[i] / curve.ib[i]);
        den += a * a;
    }
    // In the region 1 - IBE/IB >= 0.99, so 1/BR is positive unless the data are garbled.
    let inv = num / den;
    if !(inv.is_finite() && inv > 0.0) {
        return Err(undecided(f64::NAN, format!("{name}: 1/BR = {inv:e} from the leakage region is not finite and positive")));
    }
    let br = 1.0 / inv;

    // residual
    let worst = region.iter().map(|&i| ((ibe[i] + c * inv - curve.ib[i]) / curve.ib[i]).abs()).fold(0.0, f64::max);
    let veb: Vec<f64> = region.iter().map(|&i| curve.veb[i]).collect();
    let (v_lo, v_hi) = span(&veb);
    Ok(Step7 { br, vcb: curve.vcb, points: region.len(), v_lo, v_hi, worst_rel_residual: worst })
}

pub fn params(s: &Step7, label: &str) -> Vec<Param> {
    let prov = Provenance {
        step: 7,
        step_name: STEP_NAME,
        curve: label.to_string(),
        range: format!(
            "VEB {:.3}..{:.3} V at VCB = {} V, where the emitter junction carries at most {}% of IB (leakage region); BR also carries the collector junction's recombination current, so only BR > 0 is asked of it",
            s.v_lo,
            s.v_hi,
            s.vcb,
            LEAKAGE_SHARE * 100.0
        ),
        points: s.points,
        figure: format!("worst relative IB residual {:.3e}, least squares on IB relative, ISC = 0", s.worst_rel_residual),
    };
    vec![Param { name: "BR", value: s.br, unit: "", prov }]
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const HELD: Held = Held { is: 5.0e-19, bf: 32.0, ise: 2.5e-17, ne: 1.6 };

    /// a saturation curve of a plain card with BR, VEB -0.3..1.0 V in 10 mV steps
    fn curve(br: f64) -> GummelCurve {
        let vt = vt(25.0);
        let veb: Vec<f64> = (-30..=100).map(|k| k as f64 / 100.0).collect();
        let ib: Vec<f64> = veb.iter().map(|&v| emitter_base_current(&HELD, v, vt) + HELD.is * (0.5 / vt).exp_m1() / br).collect();
        let ie = ib.clone();
        let ic = vec![0.0; veb.len()];
        GummelCurve { temp: 25.0, vcb: 0.5, veb, ie, ib, ic }
    }

    #[test]
    fn br_is_recovered_from_the_leakage_region() {
        for br in [1e-3, 0.5, 4.0] {
            let s = step7(&curve(br), &HELD).unwrap();
            assert!((s.br / br - 1.0).abs() < 1e-9, "{br}: {s:?}");
            assert!(s.points >= MIN_POINTS && s.v_lo == -0.3 && s.worst_rel_residual < 1e-9);
        }
    }

    #[test]
    fn br_by_hand_at_one_point() {
        // Hand calculation: VEB = 0, VCB = 0.5 V, 25 C: IS (e^(0.5/VT) - 1) = 5e-19 * 2.8296e8
        // = 1.4148e-10 A; with IB = 1.4148e-7 A flat, BR = 1.0e-3.
        let vt = vt(25.0);
        let c = HELD.is * (0.5 / vt).exp_m1();
        assert!((c - 1.4148e-10).abs() < 0.0005e-10, "{c:e}");
        let mut g = curve(1.0);
        g.ib = vec![c / 1e-3; g.veb.len()];
        let s = step7(&g, &Held { ise: 1e-30, bf: 1e30, ..HELD }).unwrap();
        assert!((s.br - 1e-3).abs() < 1e-7, "{s:?}");
    }

    #[test]
    fn the_emitter_junction_is_not_read_as_leakage() {
        // The region ends where the emitter junction passes 1% of IB, so a larger ISE shortens it.
        let a = step7(&curve(1e-3), &HELD).unwrap();
        let more = Held { ise: 1e-13, ..HELD };
        let mut g = curve(1e-3);
        g.ib = g.veb.iter().map(|&v| emitter_base_current(&more, v, vt(25.0)) + HELD.is * (0.5 / vt(25.0)).exp_m1() / 1e-3).collect();
        let b = step7(&g, &more).unwrap();
        assert!(b.v_hi < a.v_hi, "{a:?} {b:?}");
        assert!((b.br / 1e-3 - 1.0).abs() < 1e-9);
    }

    #[test]
    fn a_forward_or_garbled_curve_or_a_short_region_is_undecided() {
        let mut g = curve(1e-3);
        g.vcb = 0.0;
        assert!(step7(&g, &HELD).is_err());
        let mut g = curve(1e-3);
        g.ib[3] = f64::NAN;
        assert!(step7(&g, &HELD).is_err());
        let mut g = curve(1e-3);
        g.ib.pop();
        assert!(step7(&g, &HELD).is_err());
        assert!(step7(&curve(1e-3), &Held { is: 0.0, ..HELD }).is_err());

        // four points in the region
        let mut g = curve(1e-3);
        g.veb.truncate(4);
        g.ib.truncate(4);
        g.ie.truncate(4);
        g.ic.truncate(4);
        assert!(step7(&g, &HELD).is_err());
    }

    #[test]
    fn the_leakage_share_and_the_point_count_hold_just_at_their_limits() {
        // Five points of flat leakage IB, then a sixth whose IB puts the emitter junction's current
        // just inside 1% of it (counted) or just past (not counted).
        let vt = vt(25.0);
        let c = HELD.is * (0.5 / vt).exp_m1() / 1e-3;
        let veb: Vec<f64> = (0..6).map(|k| k as f64 / 100.0).collect();
        let g = GummelCurve { temp: 25.0, vcb: 0.5, veb, ie: vec![0.0; 6], ib: vec![c; 6], ic: vec![0.0; 6] };
        let ibe = emitter_base_current(&HELD, 0.05, vt);
        let points = |by: f64| {
            let mut g = g.clone();
            g.ib[5] = ibe / LEAKAGE_SHARE * by;
            step7(&g, &HELD).map(|s| s.points)
        };
        assert_eq!(points(1.0 + 1e-9).unwrap(), 6);
        assert_eq!(points(1.0 - 1e-9).unwrap(), 5);

        // five points decide, four do not
        let cut = |n: usize| {
            let mut g = g.clone();
            g.veb.truncate(n);
            g.ib.truncate(n);
            g.ie.truncate(n);
            g.ic.truncate(n);
            step7(&g, &HELD)
        };
        assert_eq!(cut(5).unwrap().points, 5);
        assert!(cut(4).is_err());
    }
}
