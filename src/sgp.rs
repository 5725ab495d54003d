// =============================================================================
// sgp.rs    SGP DC equations of a card at TNOM
// =============================================================================

// ngspice's BJT level 1 (bjtload.c) at the card's TNOM, NF = NR = 1, ISC = 0, IKR = 0, written
// with PNP signs: VEBi and VCBi forward-bias the internal junctions, IE flows into the emitter,
// IB and IC flow out of the base and the collector. The junctions' gmin current is left out,
// because the benches set gmin = 1e-18 S, under 1e-17 of every current judged.

/// DC parameters of a card. VAF, VAR and IKF may be infinite (not written).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Card {
    pub is:  f64,
    pub bf:  f64,
    pub ise: f64,
    pub ne:  f64,
    pub br:  f64,
    pub vaf: f64,
    pub var: f64,
    pub ikf: f64,
    pub nkf: f64,
    pub re:  f64,
    pub rc:  f64,
    pub rb:  f64,
    pub rbm: f64,
    /// 0 selects ngspice's other form, RBM + (RB - RBM)/qb
    pub irb: f64,
}

/// one solved bias point
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub veb:   f64,
    pub vcb:   f64,
    pub veb_i: f64,
    pub vcb_i: f64,
    pub ie:    f64,
    pub ib:    f64,
    pub ic:    f64,
    /// rbb at the point
    pub rbb:   f64,
}

// Newton steps
const STEPS:      usize = 200;
const MAX_STEP_V: f64   = 0.05;  // junction voltage change a step, at most
const TOL_V:      f64   = 1e-12;
const TOL_REL:    f64   = 1e-11;
const DELTA_V:    f64   = 1e-7;  // finite-difference step of the Jacobian

// ngspice's constants of the IRB form, 144/pi^2 and 24/pi^2 to its digits
const IRB_A: f64 = 14.59025;
const IRB_B: f64 = 2.4317;

// below it h'(z) of rbb is taken from its series, -8 z/45 - 16 z^3/315
const Z_SERIES: f64 = 0.1;

/// (tan z - z)/(z tan^2 z) = g cos z/(z sin^2 z), with g = sin z - z cos z summed from its series
/// below z = 1, sum of (-1)^(k+1) 2k z^(2k+1)/(2k+1)! from k = 1, where it does not cancel.
fn irb_h(z: f64) -> f64 {
    let (sin, cos) = z.sin_cos();
    if z >= 1.0 {
        let t = sin / cos;
        return (t - z) / z / t / t;
    }
    let y = z * z;
    let mut term = z * y / 3.0;
    let mut g = term;
    for k in 2..30 {
        let k = k as f64;
        term *= -(k / (k - 1.0)) * y / ((2.0 * k) * (2.0 * k + 1.0));
        g += term;
        if term.abs() < 1e-18 * g.abs() {
            break;
        }
    }
    g * cos / (z * sin * sin)
}

fn inverse(v: f64) -> f64 {
    if v.is_finite() { 1.0 / v } else { 0.0 }
}

// -----------------------------------------------------------------------------
// Temperature, TLEV = 0
// -----------------------------------------------------------------------------

/// Temperature coefficients of a card, TNOM = 25 C. TIKF1 and TIKF2 are per K about TNOM.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TempCoeffs {
    pub eg:    f64,
    pub xti:   f64,
    pub xtb:   f64,
    pub tikf1: f64,
    pub tikf2: f64,
}

impl TempCoeffs {
    /// every coefficient of steps 12 to 14 at 0 but EG and XTI
    pub fn is_only(eg: f64, xti: f64) -> TempCoeffs {
        TempCoeffs { eg, xti, xtb: 0.0, tikf1: 0.0, tikf2: 0.0 }
    }
}

/// TNOM of every card, in C
pub const TNOM: f64 = 25.0;

/// The card's DC parameters at `temp_c`, as ngspice's bjttemp.c gives them with TLEV = 0:
/// IS (T/TNOM)^XTI exp((T/TNOM - 1) EG/VT(T)), BF and BR times (T/TNOM)^XTB, ISE times the IS
/// factor to the power 1/NE over the BF factor, IKF (1 + TIKF1 dT + TIKF2 dT^2). The series
/// resistances, VAF and VAR carry no coefficient on these cards.
pub fn at_temp(card: &Card, tc: &TempCoeffs, temp_c: f64) -> Card {
    let vt = crate::flow::vt(temp_c);
    let ratio = crate::flow::kelvin(temp_c) / crate::flow::kelvin(TNOM);
    let dt = temp_c - TNOM;
    let factlog = (ratio - 1.0) * tc.eg / vt + tc.xti * ratio.ln();
    let bfactor = (tc.xtb * ratio.ln()).exp();
    Card {
        is: card.is * factlog.exp(),
        bf: card.bf * bfactor,
        br: card.br * bfactor,
        ise: card.ise * (factlog / card.ne).exp() / bfactor,
        ikf: card.ikf * (1.0 + tc.tikf1 * dt + tc.tikf2 * dt * dt),
        ..*card
    }
}

// -----------------------------------------------------------------------------
// Intrinsic device
// -----------------------------------------------------------------------------

/// currents and base charge of the intrinsic transistor, each with its partial derivatives in
/// VEBi and VCBi
struct Junctions {
    ie:   f64,
    ib:   f64,
    ic:   f64,
    qb:   f64,
    d_ib: [f64; 2],
    d_ic: [f64; 2],
    d_qb: [f64; 2],
}

fn junctions(card: &Card, vt: f64, veb_i: f64, vcb_i: f64) -> Junctions {
    let e = (veb_i / vt).exp_m1();
    let n = (veb_i / (card.ne * vt)).exp_m1();
    let c = (vcb_i / vt).exp_m1();
    let (cbe, cben, cbc) = (card.is * e, card.ise * n, card.is * c);
    let (gbe, gben, gbc) = (card.is * (e + 1.0) / vt, card.ise * (n + 1.0) / (card.ne * vt), card.is * (c + 1.0) / vt);

    // base charge
    let q1 = 1.0 / (1.0 - inverse(card.vaf) * vcb_i - inverse(card.var) * veb_i);
    let q2 = inverse(card.ikf) * cbe;
    let arg = (1.0 + 4.0 * q2).max(0.0);
    let s = arg.powf(card.nkf);
    let qb = q1 * (1.0 + s) / 2.0;
    let ds = if arg > 0.0 { card.nkf * s / arg * 4.0 * inverse(card.ikf) * gbe } else { 0.0 };
    let d_qb = [q1 * q1 * inverse(card.var) * (1.0 + s) / 2.0 + q1 * ds / 2.0, q1 * q1 * inverse(card.vaf) * (1.0 + s) / 2.0];

    let ic = (cbe - cbc) / qb - cbc / card.br;
    let ib = cbe / card.bf + cben + cbc / card.br;
    let over = (cbe - cbc) / (qb * qb);
    Junctions {
        ie: ic + ib,
        ib,
        ic,
        qb,
        d_ib: [gbe / card.bf + gben, gbc / card.br],
        d_ic: [gbe / qb - over * d_qb[0], -gbc / qb - over * d_qb[1] - gbc / card.br],
        d_qb,
    }
}

/// (IE, IB, IC, qb) of the intrinsic transistor
pub fn intrinsic(card: &Card, vt: f64, veb_i: f64, vcb_i: f64) -> (f64, f64, f64, f64) {
    let j = junctions(card, vt, veb_i, vcb_i);
    (j.ie, j.ib, j.ic, j.qb)
}

/// (rbb, d rbb / d IB, d rbb / d qb)
fn rbb_partials(card: &Card, ib: f64, qb: f64) -> (f64, f64, f64) {
    let rbpi = card.rb - card.rbm;
    if card.irb == 0.0 {
        return (card.rbm + rbpi / qb, 0.0, -rbpi / (qb * qb));
    }
    let x = (ib / card.irb).max(1e-9);
    let root = (1.0 + IRB_A * x).sqrt();
    // -1 + root without the cancellation at small x
    let z = IRB_A * x / (1.0 + root) / IRB_B / x.sqrt();
    let t = z.tan();

    // h(z) = (tan z - z)/(z tan^2 z), as the closed form's tan z - z cancels to 3 eps/z^2 of its
    // value: at IB/IRB = 5e-7 and RB = 95 kOhm that moves IB rbb by 5e-12 V, and Newton's steps
    // do not settle. h' only steers Newton's steps of the IC-forced solve.
    let h = irb_h(z);
    let dh = if z < Z_SERIES {
        -8.0 * z / 45.0 - 16.0 * z * z * z / 315.0
    } else {
        (z * t * t * t - (t - z) * (t + 2.0 * z * (1.0 + t * t))) / (z * z * t * t * t)
    };
    let r = card.rbm + 3.0 * rbpi * h;

    // through z(x) and tan z, with d tan z / dz = 1 + tan^2 z
    let dz = IRB_A / (2.0 * root * IRB_B * x.sqrt()) - z / (2.0 * x);
    let dx = if ib / card.irb > 1e-9 { 1.0 / card.irb } else { 0.0 };
    (r, 3.0 * rbpi * dh * dz * dx, 0.0)
}

/// rbb at base current `ib` and base charge `qb`, as ngspice evaluates it
pub fn rbb(card: &Card, ib: f64, qb: f64) -> f64 {
    rbb_partials(card, ib, qb).0
}

// -----------------------------------------------------------------------------
// Bias solves
// -----------------------------------------------------------------------------

fn point(card: &Card, vt: f64, veb_i: f64, vcb_i: f64) -> Point {
    let (ie, ib, ic, qb) = intrinsic(card, vt, veb_i, vcb_i);
    let r = rbb(card, ib, qb);
    Point {
        veb: veb_i + ie * card.re + ib * r,
        vcb: vcb_i - ic * card.rc + ib * r,
        veb_i,
        vcb_i,
        ie,
        ib,
        ic,
        rbb: r,
    }
}

/// The Newton step of residual `f` and Jacobian `j` from `x`, capped at MAX_STEP_V on either
/// junction, because a full step on an exponential overshoots by volts. None where `j` is singular.
fn capped_step(x: [f64; 2], f: [f64; 2], j: [[f64; 2]; 2]) -> Option<[f64; 2]> {
    let det = j[0][0] * j[1][1] - j[0][1] * j[1][0];
    if !(det.is_finite() && det != 0.0) {
        return None;
    }
    let mut dx = [-(j[1][1] * f[0] - j[0][1] * f[1]) / det, -(-j[1][0] * f[0] + j[0][0] * f[1]) / det];
    let big = dx[0].abs().max(dx[1].abs());
    if big > MAX_STEP_V {
        dx = [dx[0] * MAX_STEP_V / big, dx[1] * MAX_STEP_V / big];
    }
    Some([x[0] + dx[0], x[1] + dx[1]])
}

/// Damped Newton steps on the two internal junction voltages, the Jacobian by forward differences.
fn newton<F: Fn(f64, f64) -> Option<[f64; 2]>>(residual: F, start: [f64; 2], scale: [f64; 2], what: &str) -> Result<[f64; 2], String> {
    let mut x = start;
    for _ in 0..STEPS {
        let f = residual(x[0], x[1]).ok_or_else(|| format!("{what}: the card's currents are not finite at VEBi = {:.6} V, VCBi = {:.6} V", x[0], x[1]))?;
        if f[0].abs() <= scale[0] && f[1].abs() <= scale[1] {
            return Ok(x);
        }
        let f_e = residual(x[0] + DELTA_V, x[1]).ok_or_else(|| format!("{what}: not finite at VEBi + {DELTA_V} V"))?;
        let f_c = residual(x[0], x[1] + DELTA_V).ok_or_else(|| format!("{what}: not finite at VCBi + {DELTA_V} V"))?;
        let j = [[(f_e[0] - f[0]) / DELTA_V, (f_c[0] - f[0]) / DELTA_V], [(f_e[1] - f[1]) / DELTA_V, (f_c[1] - f[1]) / DELTA_V]];
        x = capped_step(x, f, j).ok_or_else(|| format!("{what}: singular Jacobian at VEBi = {:.6} V, VCBi = {:.6} V", x[0], x[1]))?;
    }
    Err(format!("{what}: not settled in {STEPS} Newton steps"))
}

fn finite2(a: f64, b: f64) -> Option<[f64; 2]> {
    (a.is_finite() && b.is_finite()).then_some([a, b])
}

/// External VEB and VCB forced (Gummel, Early), collector at 0. `start` is the internal
/// (VEBi, VCBi) of a nearby point, or None.
pub fn at_veb_vcb(card: &Card, vt: f64, veb: f64, vcb: f64, start: Option<[f64; 2]>) -> Result<Point, String> {
    let what = format!("card at VEB = {veb:.4} V, VCB = {vcb:.4} V");
    let residual = |e: f64, c: f64| {
        let p = point(card, vt, e, c);
        finite2(p.veb - veb, p.vcb - vcb)
    };
    let x = newton(residual, start.unwrap_or([veb.min(0.8), vcb.min(0.5)]), [TOL_V, TOL_V], &what)?;
    Ok(point(card, vt, x[0], x[1]))
}

/// IC forced out of the collector and VCB forced. RE takes no part, because the emitter's drop
/// moves VEB only. Step 6's finalization runs this solve at every point of every trial knee, so
/// its Newton steps take the Jacobian from the partial derivatives, at the cost of one evaluation
/// of the card where forward differences take three.
pub fn at_ic_vcb(card: &Card, vt: f64, ic: f64, vcb: f64, start: Option<[f64; 2]>) -> Result<Point, String> {
    if !(ic.is_finite() && ic > 0.0) {
        return Err(format!("forced IC = {ic:e} A is not a positive current"));
    }
    let what = || format!("card at IC = {ic:e} A, VCB = {vcb:.4} V");
    let ln_ic = ic.ln();
    let mut x = start.unwrap_or_else(|| [vt * (ic / card.is).ln_1p(), vcb.min(0.0)]);
    for _ in 0..STEPS {
        let [e, c] = x;
        let j = junctions(card, vt, e, c);
        let (r, r_ib, r_qb) = rbb_partials(card, j.ib, j.qb);
        let vcb_e = c - j.ic * card.rc + j.ib * r;

        // IC's residual in volts of VT ln, so that both rows are voltages
        let (f0, per) = if j.ic > 0.0 { (vt * (j.ic.ln() - ln_ic), vt / j.ic) } else { ((j.ic - ic) / ic * vt, vt / ic) };
        let f = finite2(f0, vcb_e - vcb).ok_or_else(|| format!("{}: the card's currents are not finite at VEBi = {e:.6} V, VCBi = {c:.6} V", what()))?;
        if f[0].abs() <= vt * TOL_REL && f[1].abs() <= TOL_V {
            return Ok(Point { veb: e + j.ie * card.re + j.ib * r, vcb: vcb_e, veb_i: e, vcb_i: c, ie: j.ie, ib: j.ib, ic: j.ic, rbb: r });
        }
        let column = |k: usize| [per * j.d_ic[k], if k == 1 { 1.0 } else { 0.0 } - card.rc * j.d_ic[k] + j.d_ib[k] * r + j.ib * (r_ib * j.d_ib[k] + r_qb * j.d_qb[k])];
        let (de, dc) = (column(0), column(1));
        x = capped_step(x, f, [[de[0], dc[0]], [de[1], dc[1]]]).ok_or_else(|| format!("{}: singular Jacobian at VEBi = {e:.6} V, VCBi = {c:.6} V", what()))?;
    }
    Err(format!("{}: not settled in {STEPS} Newton steps", what()))
}

/// IE forced into the emitter and VCB forced, collector at 0 (VBE(T) bench).
pub fn at_ie_vcb(card: &Card, vt: f64, ie: f64, vcb: f64, start: Option<[f64; 2]>) -> Result<Point, String> {
    if !(ie.is_finite() && ie > 0.0) {
        return Err(format!("forced IE = {ie:e} A is not a positive current"));
    }
    let what = format!("card at IE = {ie:e} A, VCB = {vcb:.4} V");
    let residual = |e: f64, c: f64| {
        let p = point(card, vt, e, c);
        if !(p.ie > 0.0) {
            return finite2((p.ie - ie) / ie * vt, p.vcb - vcb);
        }
        finite2(vt * (p.ie / ie).ln(), p.vcb - vcb)
    };
    let low_injection = vt * (ie / card.is).ln_1p();
    let x = newton(residual, start.unwrap_or([low_injection, vcb.min(0.0)]), [vt * TOL_REL, TOL_V], &what)?;
    Ok(point(card, vt, x[0], x[1]))
}

/// IB forced out of the base and VEC forced, collector at 0 (output bench).
pub fn at_ib_vec(card: &Card, vt: f64, ib: f64, vec: f64, start: Option<[f64; 2]>) -> Result<Point, String> {
    if !(ib.is_finite() && ib > 0.0) {
        return Err(format!("forced IB = {ib:e} A is not a positive current"));
    }
    let what = format!("card at IB = {ib:e} A, VEC = {vec:.4} V");
    // IB's residual in volts of VT ln, so that both rows are voltages
    let residual = |e: f64, c: f64| {
        let p = point(card, vt, e, c);
        if !(p.ib > 0.0) {
            return finite2((p.ib - ib) / ib * vt, p.veb - p.vcb - vec);
        }
        finite2(vt * (p.ib / ib).ln(), p.veb - p.vcb - vec)
    };
    let x = newton(residual, start.unwrap_or([0.6, 0.6 - vec.min(0.6)]), [vt * TOL_REL, TOL_V], &what)?;
    Ok(point(card, vt, x[0], x[1]))
}

/// IE = IB forced, collector at 0, so IC = 0 (open-collector bench).
pub fn open_collector(card: &Card, vt: f64, ib: f64, start: Option<[f64; 2]>) -> Result<Point, String> {
    if !(ib.is_finite() && ib > 0.0) {
        return Err(format!("forced IB = {ib:e} A is not a positive current"));
    }
    let what = format!("card open-collector at IB = {ib:e} A");
    let residual = |e: f64, c: f64| {
        let p = point(card, vt, e, c);
        if !(p.ib > 0.0) {
            return finite2((p.ib - ib) / ib * vt, p.ic / ib * vt);
        }
        finite2(vt * (p.ib / ib).ln(), p.ic / ib * vt)
    };
    let x = newton(residual, start.unwrap_or([0.7, 0.5]), [vt * TOL_REL, vt * TOL_REL], &what)?;
    Ok(point(card, vt, x[0], x[1]))
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::flow::vt;

    fn card() -> Card {
        Card { is: 1e-18, bf: 30.0, ise: 2e-17, ne: 1.5, br: 1e-3, vaf: 200.0, var: 2.0, ikf: 1e-4, nkf: 0.5, re: 200.0, rc: 500.0, rb: 300.0, rbm: 50.0, irb: 1e-5 }
    }

    #[test]
    fn no_resistance_gives_the_intrinsic_currents() {
        let c = Card { re: 0.0, rc: 0.0, rb: 0.0, rbm: 0.0, ..card() };
        let p = at_veb_vcb(&c, vt(25.0), 0.7, 0.0, None).unwrap();
        let (ie, ib, ic, _) = intrinsic(&c, vt(25.0), 0.7, 0.0);
        assert!((p.veb_i - 0.7).abs() < 1e-12 && p.vcb_i.abs() < 1e-12);
        assert_eq!((p.ie, p.ib, p.ic), (ie, ib, ic));
    }

    #[test]
    fn ic_by_hand_at_vcb_zero() {
        // IS e^(VEB/VT) / qb with q1 = 1/(1 - 0.6/2) and q2 = IS e^x / IKF
        let c = Card { re: 0.0, rc: 0.0, rb: 0.0, rbm: 0.0, ..card() };
        let t = vt(25.0);
        let forward = 1e-18 * (0.6 / t).exp_m1();
        let qb = (1.0 / 0.7) * (1.0 + (1.0 + 4.0 * forward / 1e-4).sqrt()) / 2.0;
        let (_, ib, ic, _) = intrinsic(&c, t, 0.6, 0.0);
        assert!((ic / (forward / qb) - 1.0).abs() < 1e-12, "{ic:e}");
        assert!((ib / (forward / 30.0 + 2e-17 * (0.6 / (1.5 * t)).exp_m1()) - 1.0).abs() < 1e-12);
    }

    #[test]
    fn rbb_falls_from_rb_to_rbm() {
        let c = card();
        assert!((rbb(&c, 1e-15, 1.0) - 300.0).abs() < 1e-3);
        assert!((rbb(&c, 1e3, 1.0) - 50.0) < 5.0);
        // at IB = IRB, by hand: x = 1, z = (sqrt(15.59025) - 1)/2.4317 = 1.212436, tan z = 2.6587
        let z: f64 = ((1.0f64 + 14.59025).sqrt() - 1.0) / 2.4317;
        let t = z.tan();
        let want = 50.0 + 3.0 * 250.0 * (t - z) / (z * t * t);
        assert!((rbb(&c, 1e-5, 1.0) - want).abs() < 1e-9 && want > 50.0 && want < 300.0);
        // the qb form when IRB = 0
        assert!((rbb(&Card { irb: 0.0, ..c }, 1e-5, 2.0) - 175.0).abs() < 1e-12);
    }

    #[test]
    fn partial_derivatives_meet_central_differences() {
        let t = vt(25.0);
        let h = 1e-6;
        let near = |a: f64, b: f64, scale: f64| (a - b).abs() <= 1e-6 * scale;
        let cards = [card(), Card { irb: 0.0, ..card() }, Card { vaf: f64::INFINITY, ikf: f64::INFINITY, ..card() }];
        for c in cards {
            for (e, v) in [(0.55, -0.3), (0.8, 0.0), (1.0, 0.45), (1.15, 0.7)] {
                let j = junctions(&c, t, e, v);
                for k in 0..2 {
                    let (dx, dy) = if k == 0 { (h, 0.0) } else { (0.0, h) };
                    let (up, down) = (junctions(&c, t, e + dx, v + dy), junctions(&c, t, e - dx, v - dy));
                    let central = |f: fn(&Junctions) -> f64| (f(&up) - f(&down)) / (2.0 * h);
                    assert!(near(j.d_ib[k], central(|j| j.ib), j.d_ib[0].abs()), "{c:?} {e} {v} IB {k}");
                    assert!(near(j.d_ic[k], central(|j| j.ic), j.d_ic[0].abs()), "{c:?} {e} {v} IC {k}");
                    assert!(near(j.d_qb[k], central(|j| j.qb), j.d_qb[0].abs().max(1e-3)), "{c:?} {e} {v} qb {k}");
                }
            }
            for (ib, qb) in [(1e-9, 1.1), (1e-5, 1.5), (3e-4, 4.0)] {
                let (r, r_ib, r_qb) = rbb_partials(&c, ib, qb);
                let d_ib = (rbb(&c, ib * (1.0 + h), qb) - rbb(&c, ib * (1.0 - h), qb)) / (2.0 * h * ib);
                let d_qb = (rbb(&c, ib, qb + h) - rbb(&c, ib, qb - h)) / (2.0 * h);
                assert!(near(r_ib * ib, d_ib * ib, r) && near(r_qb, d_qb, r), "{c:?} {ib} {qb}: {r_ib} {d_ib} {r_qb} {d_qb}");
            }
        }
    }

    #[test]
    fn solved_points_meet_their_bias() {
        let c = card();
        let t = vt(25.0);
        for (veb, vcb) in [(0.3, 0.0), (0.8, 0.0), (1.2, 0.0), (1.7, 0.5), (0.9, -4.0)] {
            let p = at_veb_vcb(&c, t, veb, vcb, None).unwrap();
            assert!((p.veb - veb).abs() < 1e-10 && (p.vcb - vcb).abs() < 1e-10, "{veb} {vcb}: {p:?}");
            assert!((p.ie - p.ib - p.ic).abs() <= 1e-12 * p.ie.abs().max(p.ib.abs()), "{p:?}");
        }
        for (ib, vec) in [(1e-8, 0.0), (1e-5, 0.2), (1e-5, 5.0), (3e-6, 0.25)] {
            let p = at_ib_vec(&c, t, ib, vec, None).unwrap();
            assert!((p.ib / ib - 1.0).abs() < 1e-9 && (p.veb - p.vcb - vec).abs() < 1e-10, "{ib} {vec}: {p:?}");
        }
    }

    #[test]
    fn the_ic_forced_solve_meets_the_veb_forced_one_both_ways() {
        let c = card();
        let t = vt(25.0);
        for (veb, vcb) in [(0.55, 0.0), (0.9, 0.0), (1.2, 0.0), (0.9, -4.0), (1.1, 0.5)] {
            let p = at_veb_vcb(&c, t, veb, vcb, None).unwrap();
            let q = at_ic_vcb(&c, t, p.ic, vcb, None).unwrap();
            assert!((q.veb - veb).abs() < 1e-9 && (q.vcb - vcb).abs() < 1e-10, "{veb} {vcb}: {q:?}");
            assert!((q.ib / p.ib - 1.0).abs() < 1e-8 && (q.ic / p.ic - 1.0).abs() < 1e-9, "{veb} {vcb}: {p:?} {q:?}");
            let r = at_veb_vcb(&c, t, q.veb, vcb, Some([q.veb_i, q.vcb_i])).unwrap();
            assert!((r.ic / p.ic - 1.0).abs() < 1e-8, "{veb} {vcb}: back {r:?}");
        }
        // RE moves VEB only, so IC-forced currents don't see it
        let a = at_ic_vcb(&c, t, 1e-3, 0.0, None).unwrap();
        let b = at_ic_vcb(&Card { re: 0.0, ..c }, t, 1e-3, 0.0, None).unwrap();
        assert!((a.ib / b.ib - 1.0).abs() < 1e-9 && (a.veb - b.veb - a.ie * c.re).abs() < 1e-9);
    }

    #[test]
    fn the_ie_forced_solve_meets_the_veb_forced_one_both_ways() {
        let c = card();
        for temp in [-40.0, 25.0, 150.0] {
            let t = vt(temp);
            for ie in [1e-8, 10e-6, 1e-3] {
                let p = at_ie_vcb(&c, t, ie, 0.0, None).unwrap();
                assert!((p.ie / ie - 1.0).abs() < 1e-9 && p.vcb.abs() < 1e-10, "{temp} {ie}: {p:?}");
                let q = at_veb_vcb(&c, t, p.veb, 0.0, None).unwrap();
                assert!((q.ie / ie - 1.0).abs() < 1e-8, "{temp} {ie}: back {q:?}");
            }
        }

        // no current, a negative one, not a number, out of reach
        for ie in [0.0, -1e-6, f64::NAN, 1e3] {
            assert!(at_ie_vcb(&c, vt(25.0), ie, 0.0, None).is_err(), "{ie}");
        }
    }

    #[test]
    fn an_ic_forced_solve_of_no_current_or_out_of_reach_fails() {
        let t = vt(25.0);
        assert!(at_ic_vcb(&card(), t, 0.0, 0.0, None).is_err());
        assert!(at_ic_vcb(&card(), t, -1e-6, 0.0, None).is_err());
        assert!(at_ic_vcb(&card(), t, f64::NAN, 0.0, None).is_err());
        assert!(at_ic_vcb(&card(), t, 1e3, 0.0, None).is_err());
    }

    #[test]
    fn series_resistance_raises_the_internal_collector_junction() {
        // VCBi = VCB + IC RC - IB rbb at VCB = 0 and high current
        let c = card();
        let p = at_veb_vcb(&c, vt(25.0), 1.2, 0.0, None).unwrap();
        assert!((p.vcb_i - (p.ic * c.rc - p.ib * p.rbb)).abs() < 1e-10 && p.vcb_i > 0.0, "{p:?}");
    }

    #[test]
    fn the_open_collector_point_has_no_collector_current() {
        let c = card();
        for ib in [1e-7, 1e-4, 1e-3] {
            let p = open_collector(&c, vt(25.0), ib, None).unwrap();
            assert!((p.ib / ib - 1.0).abs() < 1e-9 && p.ic.abs() < 1e-9 * ib, "{ib}: {p:?}");
            // VEC = VEBi - VCBi + IB RE, since IE = IB
            assert!((p.veb - p.vcb - (p.veb_i - p.vcb_i + ib * c.re)).abs() < 1e-9, "{p:?}");
        }
        assert!(open_collector(&c, vt(25.0), 0.0, None).is_err());
        assert!(open_collector(&c, vt(25.0), f64::NAN, None).is_err());
    }

    #[test]
    fn a_bias_the_card_can_not_reach_fails() {
        // 100 V across the junctions overflows the exponentials on the first steps or leaves the
        // solve unsettled within its count, and either way no point comes back
        assert!(at_veb_vcb(&card(), vt(25.0), 100.0, 0.0, None).is_err());
        assert!(at_ib_vec(&card(), vt(25.0), 1e3, 0.5, None).is_err());
    }

    #[test]
    fn a_card_with_no_current_gain_or_a_bad_bias_fails() {
        let c = Card { bf: f64::NAN, ..card() };
        assert!(at_veb_vcb(&c, vt(25.0), 0.7, 0.0, None).is_err());
        assert!(at_ib_vec(&card(), vt(25.0), 0.0, 1.0, None).is_err());
        assert!(at_ib_vec(&card(), vt(25.0), -1e-6, 1.0, None).is_err());
    }
    #[test]
    fn rbb_series_meets_the_closed_form() {
        // h(z) of ngspice's closed form, in extended steps away from the cancellation
        let closed = |z: f64| {
            let t = z.tan();
            (t - z) / z / t / t
        };
        let series = |z: f64| {
            let y = z * z;
            1.0 / 3.0 - 4.0 * y / 45.0 - 4.0 * y * y / 315.0
        };
        // where the closed form does not cancel, and where the series' left-out z^6 term is
        // below 1e-16
        for z in [0.5, 0.9, 0.999, 1.0, 1.3] {
            assert!((irb_h(z) - closed(z)).abs() < 1e-14, "{z}: {} {}", irb_h(z), closed(z));
        }
        for z in [1e-3, 3e-3, 1e-4] {
            assert!((irb_h(z) - series(z)).abs() < 1e-16, "{z}: {} {}", irb_h(z), series(z));
        }
        // rbb on both sides of the switch, RB 95 kOhm, RBM 1.3 kOhm, IRB 1 A
        let c = Card { rb: 94751.9, rbm: 1322.19, irb: 0.976, ..card() };
        // IB where z = 1, by bisection on z(x) = (sqrt(1 + A x) - 1)/(B sqrt x), which rises in x
        let z_of = |x: f64| ((1.0 + IRB_A * x).sqrt() - 1.0) / IRB_B / x.sqrt();
        let (mut lo, mut hi): (f64, f64) = (1e-6, 1e3);
        for _ in 0..200 {
            let mid = (lo * hi).sqrt();
            if z_of(mid) < 1.0 { lo = mid } else { hi = mid }
        }
        let ib_at = |_z: f64| lo * c.irb;
        let (below, above) = (rbb(&c, ib_at(1.0) * (1.0 - 1e-9), 1.0), rbb(&c, ib_at(1.0) * (1.0 + 1e-9), 1.0));
        assert!((below - above).abs() < 1e-9 * below, "{below} {above}");
    }

    #[test]
    fn a_card_with_a_large_irb_settles_at_low_base_current() {
        // a trial card of the floor's search that did not settle before the series
        let c = Card { is: 5.019859367016464e-19, bf: 40.437963134548134, ise: 1.0677512025573038e-17, ne: 1.420604947309483, br: 0.0009217143590764547, vaf: 215.11956977346662, var: 1.4189648012090725, ikf: 6.562697245882561e-5, nkf: 0.4622644160061654, re: 226.0787585924458, rc: 572.405076777759, rb: 94751.90227574842, rbm: 1322.1911781245783, irb: 0.9761851412574707 };
        let mut start = None;
        for mv in (200..=1200).step_by(10) {
            let p = at_veb_vcb(&c, vt(25.0), mv as f64 / 1000.0, 0.0, start).unwrap();
            start = Some([p.veb_i, p.vcb_i]);
        }
    }
}
