// =============================================================================
// s13_base_current_vs_t.rs    Flow step 13, XTB on VBE(T) at fixed IB
// =============================================================================

use crate::bench::GummelCurve;
use crate::card::{Param, Provenance};
use crate::flow::s02_junction_caps::Undecided;
use crate::flow::s12_collector_current_vs_t::check_curves;
use crate::flow::{kelvin, vt};
use crate::sgp::{self, Card, TempCoeffs, TNOM};

pub const STEP_NAME: &str = "Base current against temperature";

/// The fixed IB, inside the flow's range 10 nA..1 uA and inside the span of the base current at
/// the use point IE = 10 uA, where XTB moves VBE through the split of IE. That current runs from
/// 0.2 to 2.3 uA over both devices, the nine sections and the nine temperatures.
pub const IB_FIXED: f64 = 300e-9;

// -----------------------------------------------------------------------------
// Results
// -----------------------------------------------------------------------------

// regression rounds
const ROUNDS:  usize = 20;
const XTB_TOL: f64   = 1e-9;

#[derive(Debug, Clone, PartialEq)]
pub struct Step13 {
    pub ib: f64,
    pub xtb: f64,
    /// the slope of the first round, XTB = 0 on the card, as the flow takes it
    pub direct_xtb: f64,
    pub rounds: usize,
    /// (temperature, kit VEB at IB) of each curve
    pub kit_veb: Vec<(f64, f64)>,
    /// largest |Y| of the last round, in V
    pub worst: f64,
}

fn undecided(value: f64, why: String) -> Undecided {
    Undecided { param: "XTB", value, why }
}

// -----------------------------------------------------------------------------
// Step 13
// -----------------------------------------------------------------------------

/// Y = VT ln(IB(T)/IB) of the card at the kit's VEB(T) for IB, at a trial XTB, each temperature
fn y_values(kit_veb: &[(f64, f64)], card: &Card, tc: &TempCoeffs) -> Result<Vec<f64>, String> {
    kit_veb
        .iter()
        .map(|&(t, v)| {
            let p = sgp::at_veb_vcb(&sgp::at_temp(card, tc, t), vt(t), v, 0.0, None).map_err(|why| format!("{t} C: {why}"))?;
            if !(p.ib > 0.0) {
                return Err(format!("the card's IB at VEB = {v:.4} V, {t} C, is {:e} A", p.ib));
            }
            Ok(vt(t) * (p.ib / IB_FIXED).ln())
        })
        .collect()
}

/// With TLEV = 0 every term of the card's IB is divided by (T/T0)^XTB, so at the kit's VEB(T) for
/// IB the card with XTB = 0 gives about IB (T/T0)^XTB. The flow's Y is taken on the card's own
/// equations, ISE term and series resistances included: Y = VT ln(IB0(T)/IB), with IB0 the card's
/// base current at the kit's VEB, and XTB is the slope of Y on VT ln(T/T0), a line through the
/// origin since both are 0 at T0. The base resistance's drop makes the line only nearly exact, so
/// the regression is made again with the XTB found on the card until the slope it adds is below
/// XTB_TOL.
pub fn step13(curves: &[&GummelCurve], card: &Card, eg: f64, xti: f64) -> Result<Step13, Undecided> {
    check_curves(curves).map_err(|why| undecided(f64::NAN, why))?;
    let kit_veb = curves.iter().map(|c| c.veb_at_ib(IB_FIXED).map(|v| (c.temp, v))).collect::<Result<Vec<_>, _>>().map_err(|why| undecided(f64::NAN, why))?;
    let t0 = kelvin(TNOM);
    let x: Vec<f64> = kit_veb.iter().map(|&(t, _)| vt(t) * (kelvin(t) / t0).ln()).collect();
    let sxx: f64 = x.iter().map(|v| v * v).sum();
    if !(sxx > 0.0) {
        return Err(undecided(f64::NAN, "no temperature but TNOM, so VT ln(T/T0) has no spread".into()));
    }

    // rounds of the regression through the origin
    let mut xtb = 0.0;
    let mut direct_xtb = f64::NAN;
    for round in 1..=ROUNDS {
        let tc = TempCoeffs { xtb, ..TempCoeffs::is_only(eg, xti) };
        let y = y_values(&kit_veb, card, &tc).map_err(|why| undecided(xtb, why))?;
        let slope = x.iter().zip(&y).map(|(a, b)| a * b).sum::<f64>() / sxx;
        if !slope.is_finite() {
            return Err(undecided(xtb, format!("round {round}: the regression gives no finite slope")));
        }
        if round == 1 {
            direct_xtb = slope;
        }
        xtb += slope;
        if slope.abs() < XTB_TOL {
            let worst = y.iter().fold(0.0f64, |w, v| w.max(v.abs()));
            return Ok(Step13 { ib: IB_FIXED, xtb, direct_xtb, rounds: round, kit_veb, worst });
        }
    }
    Err(undecided(xtb, format!("the regression did not settle within {ROUNDS} rounds (from {direct_xtb:.5})")))
}

pub fn params(s: &Step13, label: &str) -> Vec<Param> {
    let temps: Vec<String> = s.kit_veb.iter().map(|p| format!("{}", p.0)).collect();
    let prov = Provenance {
        step: 13,
        step_name: STEP_NAME,
        curve: label.to_string(),
        range: format!("VEB(T) at IB = {:.0} nA, {} C (TNOM = {TNOM} C)", s.ib * 1e9, temps.join(" ")),
        points: s.kit_veb.len(),
        figure: format!(
            "slope of Y = VT ln(IB0/IB) on VT ln(T/T0) through the origin, EG and XTI of step 12 held: {:.5} with XTB = 0 on the card, {:.5} after {} rounds on the card's own equations; worst |Y| {:.4} mV",
            s.direct_xtb,
            s.xtb,
            s.rounds,
            1e3 * s.worst
        ),
    };
    vec![Param { name: "XTB", value: s.xtb, unit: "", prov }]
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::flow::s12_collector_current_vs_t::tests::{card, curves_of};

    #[test]
    fn xtb_of_a_known_card_comes_back_in_either_sign() {
        for xtb in [0.8, -1.3] {
            let tc = TempCoeffs { xtb, ..TempCoeffs::is_only(1.17, 2.4) };
            let curves = curves_of(&card(), &tc);
            let refs: Vec<&GummelCurve> = curves.iter().collect();
            let s = step13(&refs, &card(), 1.17, 2.4).unwrap();
            assert!((s.xtb / xtb - 1.0).abs() < 1e-6, "{xtb}: {s:?}");
            assert!(s.worst < 1e-6, "{s:?}");
        }
    }

    #[test]
    fn a_base_current_outside_the_sweep_or_too_few_curves_fail() {
        let curves = curves_of(&card(), &TempCoeffs::is_only(1.17, 2.4));
        let refs: Vec<&GummelCurve> = curves.iter().collect();
        assert!(step13(&refs[..2], &card(), 1.17, 2.4).is_err());
        let mut short = curves[0].clone();
        short.ib.iter_mut().for_each(|i| *i *= 1e-9);
        let with_short: Vec<&GummelCurve> = std::iter::once(&short).chain(refs[1..].iter().copied()).collect();
        assert!(step13(&with_short, &card(), 1.17, 2.4).is_err());
    }
}
