// =============================================================================
// s12_collector_current_vs_t.rs    Flow step 12, EG and XTI on VBE(T)
// =============================================================================

use crate::bench::{self, GummelCurve};
use crate::card::{Param, Provenance};
use crate::fit::{self, Bound};
use crate::flow::s02_junction_caps::Undecided;
use crate::flow::{kelvin, vt};
use crate::sgp::{self, Card, TempCoeffs, TNOM};

pub const STEP_NAME: &str = "Collector current against temperature";

/// The fixed IC of the card's fit. It is the top of the flow's range, 10 nA..1 uA, and the
/// nearest to the use point IE = 10 uA.
pub const IC_USED: f64 = 1e-6;

/// the other fixed currents of the flow's range, fitted and reported beside IC_USED
pub const IC_OTHERS: [f64; 2] = [1e-8, 1e-7];

// least squares on the card's equations
const EG_BOUND:        Bound = Bound { lo: 0.1, hi: 3.0 };
const XTI_BOUND:       Bound = Bound { lo: -50.0, hi: 50.0 };
const MAX_EVALUATIONS: usize = 400;

const MIN_TEMPS: usize = 3;

// -----------------------------------------------------------------------------
// Results
// -----------------------------------------------------------------------------

/// EG and XTI at one fixed IC
#[derive(Debug, Clone, PartialEq)]
pub struct Fit {
    pub ic: f64,
    pub eg: f64,
    pub xti: f64,
    /// the flow's expression, linear in EG and XTI, which starts the least squares
    pub direct_eg: f64,
    pub direct_xti: f64,
    /// (temperature, kit VEB at IC) of each curve
    pub kit_veb: Vec<(f64, f64)>,
    /// card VEB - kit VEB at TNOM, in V, which steps 3 to 10 left and EG and XTI do not move
    pub offset: f64,
    /// card VEB - kit VEB - offset at each temperature, in V, at the fitted EG and XTI
    pub residual: Vec<f64>,
    pub evaluations: usize,
}

impl Fit {
    pub fn worst_mv(&self) -> f64 {
        1e3 * self.residual.iter().fold(0.0f64, |w, r| w.max(r.abs()))
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Step12 {
    /// at IC_USED, the one the card carries
    pub used: Fit,
    /// at IC_OTHERS, each fitted or the reason it was not
    pub others: Vec<(f64, Result<Fit, String>)>,
}

fn undecided(param: &'static str, value: f64, why: String) -> Undecided {
    Undecided { param, value, why }
}

// -----------------------------------------------------------------------------
// VBE(T) at a fixed IC
// -----------------------------------------------------------------------------

/// The forward curves, one a temperature, in rising order with TNOM among them.
pub(crate) fn check_curves(curves: &[&GummelCurve]) -> Result<(), String> {
    if curves.len() < MIN_TEMPS {
        return Err(format!("{} forward curves, at least {MIN_TEMPS} temperatures needed", curves.len()));
    }
    if let Some(c) = curves.iter().find(|c| c.vcb.abs() > 1e-9) {
        return Err(format!("a curve at {} C has VCB = {} V, the step takes forward curves (VCB = 0)", c.temp, c.vcb));
    }
    if let Some(i) = (1..curves.len()).find(|&i| !(curves[i].temp > curves[i - 1].temp)) {
        return Err(format!("temperature {} C follows {} C, the curves must rise in temperature", curves[i].temp, curves[i - 1].temp));
    }
    if !curves.iter().any(|c| c.temp == TNOM) {
        return Err(format!("no curve at TNOM = {TNOM} C"));
    }
    Ok(())
}

/// The card's VEB at a forced IC, VCB = 0, at a temperature.
pub fn card_veb_at_ic(card: &Card, tc: &TempCoeffs, temp: f64, ic: f64) -> Result<f64, String> {
    sgp::at_ic_vcb(&sgp::at_temp(card, tc, temp), vt(temp), ic, 0.0, None).map(|p| p.veb)
}

/// The flow's expression of step 12, with IC = IS(T) exp(VEB/VT) (1 - VEB/VAR) at a fixed IC:
/// V(T) - (T/T0) V(T0) + VT ln((1 - V(T)/VAR)/(1 - V(T0)/VAR)) = EG (1 - T/T0) - XTI VT ln(T/T0).
/// Linear least squares over every temperature but T0, where both sides are 0.
fn direct(kit_veb: &[(f64, f64)], var: f64) -> Result<(f64, f64), String> {
    let v0 = kit_veb.iter().find(|(t, _)| *t == TNOM).map(|p| p.1).ok_or("no VEB at TNOM")?;
    let t0 = kelvin(TNOM);
    let (mut saa, mut sab, mut sbb, mut say, mut sby) = (0.0, 0.0, 0.0, 0.0, 0.0);
    for &(t, v) in kit_veb.iter().filter(|(t, _)| *t != TNOM) {
        let ratio = kelvin(t) / t0;
        let early = (1.0 - v / var) / (1.0 - v0 / var);
        if !(early > 0.0) {
            return Err(format!("VEB {v:.4} V at {t} C is not below VAR = {var} V"));
        }
        let y = v - ratio * v0 + vt(t) * early.ln();
        let (a, b) = (1.0 - ratio, -vt(t) * ratio.ln());
        saa += a * a;
        sab += a * b;
        sbb += b * b;
        say += a * y;
        sby += b * y;
    }
    let det = saa * sbb - sab * sab;
    if !(det.is_finite() && det.abs() > 1e-30 * saa * sbb) {
        return Err(format!("the normal equations are singular (determinant {det:e})"));
    }
    Ok(((say * sbb - sby * sab) / det, (saa * sby - sab * say) / det))
}

/// EG and XTI at one fixed IC, every other parameter of the card held and the temperature
/// coefficients of steps 13 and 14 at 0.
pub fn fit_at(curves: &[&GummelCurve], card: &Card, ic: f64) -> Result<Fit, Undecided> {
    check_curves(curves).map_err(|why| undecided("EG", f64::NAN, why))?;
    let kit_veb = curves.iter().map(|c| c.veb_at_ic(ic).map(|v| (c.temp, v))).collect::<Result<Vec<_>, _>>().map_err(|why| undecided("EG", f64::NAN, why))?;

    // the flow's expression
    let (direct_eg, direct_xti) = direct(&kit_veb, card.var).map_err(|why| undecided("EG", f64::NAN, format!("VEB(T) at IC = {ic:e} A: {why}")))?;
    for (name, value, bound) in [("EG", direct_eg, EG_BOUND), ("XTI", direct_xti, XTI_BOUND)] {
        if !(bound.lo < value && value < bound.hi) {
            return Err(undecided(name, value, format!("the flow's expression at IC = {ic:e} A gives {name} = {value:.5}, outside the search {}..{}", bound.lo, bound.hi)));
        }
    }

    // The card's VEB at TNOM, which EG and XTI do not move, is off the kit's by what steps 3 to 10
    // left. Each temperature's residual is taken from that offset, as the flow's expression takes
    // V(T) from V(T0), so that a 25 C error does not steer the slope.
    let t0_kit = kit_veb.iter().find(|(t, _)| *t == TNOM).map(|p| p.1).expect("checked");
    let t0_card = card_veb_at_ic(card, &TempCoeffs::is_only(direct_eg, direct_xti), TNOM, ic).map_err(|why| undecided("EG", f64::NAN, format!("the card at {TNOM} C, IC = {ic:e} A: {why}")))?;
    let offset = t0_card - t0_kit;

    // least squares on the card's equations
    let residuals = |x: &[f64]| -> Option<Vec<f64>> {
        let tc = TempCoeffs::is_only(x[0], x[1]);
        kit_veb.iter().map(|&(t, v)| card_veb_at_ic(card, &tc, t, ic).ok().map(|c| c - v - offset)).collect()
    };
    let ls = fit::least_squares(residuals, &[direct_eg, direct_xti], &[EG_BOUND, XTI_BOUND], MAX_EVALUATIONS)
        .map_err(|why| undecided("EG", direct_eg, format!("least squares of VEB(T) at IC = {ic:e} A from the flow's EG {direct_eg:.5}, XTI {direct_xti:.4}: {why}")))?;
    let (eg, xti) = (ls.x[0], ls.x[1]);
    if let Some(k) = ls.on_bound.iter().position(|b| *b) {
        let name = ["EG", "XTI"][k];
        return Err(undecided(name, ls.x[k], format!("least squares of VEB(T) at IC = {ic:e} A ends on the bound of {name}")));
    }
    let residual = residuals(&ls.x).ok_or_else(|| undecided("EG", eg, format!("the card gives no VEB at IC = {ic:e} A at EG {eg:.5}, XTI {xti:.4}")))?;
    Ok(Fit { ic, eg, xti, direct_eg, direct_xti, kit_veb, offset, residual, evaluations: ls.evaluations })
}

// -----------------------------------------------------------------------------
// Step 12
// -----------------------------------------------------------------------------

/// The card carries the fit at IC_USED. The fits at IC_OTHERS are reported only, each with its
/// reason where it could not be made.
pub fn step12(curves: &[&GummelCurve], card: &Card) -> Result<Step12, Undecided> {
    let used = fit_at(curves, card, IC_USED)?;
    let others = IC_OTHERS.iter().map(|&ic| (ic, fit_at(curves, card, ic).map_err(|u| format!("{} {:e}: {}", u.param, u.value, u.why)))).collect();
    Ok(Step12 { used, others })
}

pub fn params(s: &Step12, label: &str) -> Vec<Param> {
    let f = &s.used;
    let temps: Vec<String> = f.kit_veb.iter().map(|(t, _)| format!("{t}")).collect();
    let prov = Provenance {
        step: 12,
        step_name: STEP_NAME,
        curve: label.to_string(),
        range: format!("VEB(T) at IC = {:.0e} A, {} C (TNOM = {TNOM} C)", f.ic, temps.join(" ")),
        points: f.kit_veb.len(),
        figure: format!(
            "flow's expression EG {:.5} eV, XTI {:.4}; least squares of VEB(T) - VEB(T0) on the card's equations (qb and series resistances in place), the card {:.4} mV off the kit at T0: worst residual {:.4} mV, {} evaluations",
            f.direct_eg,
            f.direct_xti,
            1e3 * f.offset,
            f.worst_mv(),
            f.evaluations
        ),
    };
    vec![Param { name: "EG", value: f.eg, unit: "eV", prov: prov.clone() }, Param { name: "XTI", value: f.xti, unit: "", prov }]
}

/// curve label of steps 12 to 14
pub fn curve_label() -> String {
    let temps: Vec<String> = bench::FLOW_TEMPS.iter().map(|t| format!("{t}")).collect();
    format!("forward Gummel (VCB = 0), fit grid, at {} C", temps.join(" "))
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn card() -> Card {
        Card { is: 3.2e-18, bf: 18.7, ise: 4.7e-16, ne: 1.64, br: 3.5e-3, vaf: 114.0, var: 3.76, ikf: 4.2e-4, nkf: 0.43, re: 5.7, rc: 100.0, rb: 75.0, rbm: 25.0, irb: 1.6e-4 }
    }

    /// Forward curves of a card on the fit grid at the flow's temperatures, from sgp.rs.
    pub(crate) fn curves_of(card: &Card, tc: &TempCoeffs) -> Vec<GummelCurve> {
        bench::FLOW_TEMPS
            .iter()
            .map(|&t| {
                let c = sgp::at_temp(card, tc, t);
                let veb = bench::gummel_fit_grid();
                let points: Vec<sgp::Point> = veb.iter().map(|&v| sgp::at_veb_vcb(&c, vt(t), v, 0.0, None).unwrap()).collect();
                GummelCurve { temp: t, vcb: 0.0, veb, ie: points.iter().map(|p| p.ie).collect(), ib: points.iter().map(|p| p.ib).collect(), ic: points.iter().map(|p| p.ic).collect() }
            })
            .collect()
    }

    #[test]
    fn eg_and_xti_of_a_known_card_come_back() {
        let tc = TempCoeffs::is_only(1.17, 2.4);
        let curves = curves_of(&card(), &tc);
        let refs: Vec<&GummelCurve> = curves.iter().collect();
        let s = step12(&refs, &card()).unwrap();
        assert!((s.used.eg / 1.17 - 1.0).abs() < 1e-4 && (s.used.xti / 2.4 - 1.0).abs() < 1e-3, "{:?}", s.used);
        assert!(s.used.worst_mv() < 1e-3, "{}", s.used.worst_mv());
        assert!(s.others.iter().all(|(_, f)| f.is_ok()), "{:?}", s.others);

        // the flow's expression alone is close, because the card's drops move VEB little at 1 uA
        assert!((s.used.direct_eg - 1.17).abs() < 0.02, "{}", s.used.direct_eg);
    }

    #[test]
    fn an_is_off_at_tnom_moves_eg_alone_and_leaves_the_error_flat() {
        // Hand calculation: a card whose IS is 2% low sits VT0 ln(1.02) = 0.5088 mV high at 25 C,
        // and 4 uV more through q1 = 1/(1 - VEB/VAR) and the base current's drop. Its VEB(T)
        // meets the kit's shift from 25 C when EG rises by VT0 ln(1.02), with XTI unchanged, so the
        // error stays at that offset at every temperature.
        let tc = TempCoeffs::is_only(1.17, 2.4);
        let curves = curves_of(&card(), &tc);
        let refs: Vec<&GummelCurve> = curves.iter().collect();
        let low = Card { is: card().is / 1.02, ..card() };
        let f = fit_at(&refs, &low, IC_USED).unwrap();
        let shift = vt(TNOM) * 1.02f64.ln();
        assert!((f.offset - shift).abs() < 1e-5, "{}", f.offset);
        assert!(f.worst_mv() < 1e-3, "{f:?}");
        assert!((f.eg - (1.17 + shift)).abs() < 5e-5 && (f.xti - 2.4).abs() < 2e-2, "{f:?}");
        for &(t, v) in &f.kit_veb {
            let e = card_veb_at_ic(&low, &TempCoeffs::is_only(f.eg, f.xti), t, IC_USED).unwrap() - v;
            assert!((e - f.offset).abs() < 1e-6, "{t} C: {e}");
        }
    }

    #[test]
    fn curves_out_of_order_without_tnom_or_too_few_fail() {
        let curves = curves_of(&card(), &TempCoeffs::is_only(1.17, 2.4));
        let refs: Vec<&GummelCurve> = curves.iter().collect();
        let swapped: Vec<&GummelCurve> = [refs[1], refs[0]].into_iter().chain(refs[2..].iter().copied()).collect();
        assert!(fit_at(&swapped, &card(), IC_USED).is_err());
        let no_tnom: Vec<&GummelCurve> = refs.iter().copied().filter(|c| c.temp != TNOM).collect();
        assert!(fit_at(&no_tnom, &card(), IC_USED).is_err());
        assert!(fit_at(&refs[..2], &card(), IC_USED).is_err());
    }

    #[test]
    fn a_current_outside_the_sweep_is_undecided() {
        let curves = curves_of(&card(), &TempCoeffs::is_only(1.17, 2.4));
        let refs: Vec<&GummelCurve> = curves.iter().collect();
        let u = fit_at(&refs, &card(), 10.0).unwrap_err();
        assert_eq!(u.param, "EG");
        assert!(u.why.contains("never crosses"), "{}", u.why);
    }
}
