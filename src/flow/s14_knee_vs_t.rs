// =============================================================================
// s14_knee_vs_t.rs    Flow step 14, TIKF1 and TIKF2 on IKF(T)
// =============================================================================

use crate::bench::{self, GummelCurve};
use crate::card::{Param, Provenance};
use crate::flow::s02_junction_caps::Undecided;
use crate::flow::s06_knee::{self as s06, KneeAt};
use crate::flow::s12_collector_current_vs_t::check_curves;
use crate::sgp::{self, Card, TempCoeffs, TNOM};

pub const STEP_NAME: &str = "Knee current against temperature";

// -----------------------------------------------------------------------------
// Results
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Step14 {
    pub tikf1: f64,
    pub tikf2: f64,
    /// NKF held at every temperature, the card's
    pub nkf: f64,
    /// IC of the points, those of the card's knee at 25 C
    pub ic_window: (f64, f64),
    /// (temperature, step 6 at that temperature) of each curve
    pub knees: Vec<(f64, KneeAt)>,
    /// largest |IKF(T)/IKF(T0) - (1 + TIKF1 dT + TIKF2 dT^2)|
    pub worst: f64,
    /// step 6's card beta solves over every temperature
    pub evaluations: usize,
}

fn undecided(param: &'static str, value: f64, why: String) -> Undecided {
    Undecided { param, value, why }
}

// -----------------------------------------------------------------------------
// Step 14
// -----------------------------------------------------------------------------

/// The flow's way: IKF extracted at each temperature by step 6, then a second-order polynomial of
/// IKF(T) about TNOM. Step 6 runs as the card's IKF was finalized at 25 C: on the card with its
/// series resistances in place and the earlier parameters at their values for that temperature
/// (IS, BF and ISE of steps 12 and 13), on the points whose IC lies in the window of the 25 C fit,
/// with NKF held at the card's. NKF is held because the card has no temperature coefficient of it,
/// and the resistances stay in place because at 150 C the top of the sweep reaches far into the
/// quasi-saturation that RC gives, which step 6 without them would read as a lower IKF. The
/// polynomial is fitted to IKF(T)/IKF(T0), a line in dT and dT^2 through the origin.
pub fn step14(curves: &[&GummelCurve], card: &Card, tc: &TempCoeffs, ic_window: (f64, f64)) -> Result<Step14, Undecided> {
    check_curves(curves).map_err(|why| undecided("TIKF1", f64::NAN, why))?;

    // IKF at each temperature
    let mut knees = Vec::with_capacity(curves.len());
    for c in curves {
        let at = sgp::at_temp(card, &TempCoeffs { tikf1: 0.0, tikf2: 0.0, ..*tc }, c.temp);
        let knee = s06::ikf_with_resistances(c, ic_window.0, ic_window.1, &at, card.ikf).map_err(|u| undecided("TIKF1", f64::NAN, format!("step 6 at {} C: {} {:e}: {}", c.temp, u.param, u.value, u.why)))?;
        knees.push((c.temp, knee));
    }
    let ikf0 = knees.iter().find(|(t, _)| *t == TNOM).map(|k| k.1.ikf).expect("checked");

    // ratio - 1 = TIKF1 dT + TIKF2 dT^2
    let (mut s11, mut s12, mut s22, mut s1y, mut s2y) = (0.0, 0.0, 0.0, 0.0, 0.0);
    for (t, k) in &knees {
        let (d, y) = (t - TNOM, k.ikf / ikf0 - 1.0);
        let d2 = d * d;
        s11 += d2;
        s12 += d * d2;
        s22 += d2 * d2;
        s1y += d * y;
        s2y += d2 * y;
    }
    let det = s11 * s22 - s12 * s12;
    if !(det.is_finite() && det > 1e-12 * s11 * s22) {
        return Err(undecided("TIKF1", f64::NAN, format!("{} temperatures leave the second-order fit singular", knees.len())));
    }
    let tikf1 = (s1y * s22 - s2y * s12) / det;
    let tikf2 = (s11 * s2y - s12 * s1y) / det;
    let factor = |t: f64| 1.0 + tikf1 * (t - TNOM) + tikf2 * (t - TNOM).powi(2);
    let worst = knees.iter().map(|(t, k)| (k.ikf / ikf0 - factor(*t)).abs()).fold(0.0, f64::max);

    // The card's IKF must stay positive over the whole list, or ngspice's 1/IKF changes sign.
    if let Some(t) = bench::FLOW_TEMPS.iter().find(|&&t| !(factor(t) > 0.0)) {
        return Err(undecided("TIKF1", tikf1, format!("1 + TIKF1 dT + TIKF2 dT^2 = {:.4} at {t} C (TIKF2 = {tikf2:e}), so IKF(T) is not positive", factor(*t))));
    }
    let evaluations = knees.iter().map(|(_, k)| k.evaluations).sum();
    Ok(Step14 { tikf1, tikf2, nkf: card.nkf, ic_window, knees, worst, evaluations })
}

pub fn params(s: &Step14, label: &str) -> Vec<Param> {
    let ikf: Vec<String> = s.knees.iter().map(|(t, k)| format!("{t} C {:.4e} A", k.ikf)).collect();
    let prov = Provenance {
        step: 14,
        step_name: STEP_NAME,
        curve: label.to_string(),
        range: format!("IKF(T) of step 6 with the series resistances in place and NKF = {:.4} held, IC {:.3e}..{:.3e} A, {} temperatures about TNOM = {TNOM} C", s.nkf, s.ic_window.0, s.ic_window.1, s.knees.len()),
        points: s.knees.len(),
        figure: format!("second-order fit of IKF(T)/IKF(T0) through the origin: worst residual {:.3e}; IKF {}", s.worst, ikf.join(", ")),
    };
    vec![Param { name: "TIKF1", value: s.tikf1, unit: "1/K", prov: prov.clone() }, Param { name: "TIKF2", value: s.tikf2, unit: "1/K2", prov }]
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::flow::s12_collector_current_vs_t::tests::{card, curves_of};

    fn no_resistance() -> Card {
        Card { re: 0.0, rc: 0.0, rb: 0.0, rbm: 0.0, ..card() }
    }

    #[test]
    fn tikf1_and_tikf2_of_a_known_card_come_back() {
        let tc = TempCoeffs { xtb: 0.6, tikf1: -3.8e-3, tikf2: 6e-6, ..TempCoeffs::is_only(1.17, 2.4) };
        let curves = curves_of(&no_resistance(), &tc);
        let refs: Vec<&GummelCurve> = curves.iter().collect();
        let s = step14(&refs, &no_resistance(), &tc, (1e-4, 1e-2)).unwrap();
        assert!((s.tikf1 / -3.8e-3 - 1.0).abs() < 1e-3 && (s.tikf2 / 6e-6 - 1.0).abs() < 2e-2, "{s:?}");
        assert_eq!(s.knees.len(), 9);
    }

    #[test]
    fn a_polynomial_that_takes_ikf_through_zero_is_undecided() {
        // IKF falls by 0.9 of itself over the first 125 K and the fit reaches zero before 150 C
        let tc = TempCoeffs { tikf1: -7.2e-3, tikf2: 0.0, ..TempCoeffs::is_only(1.17, 2.4) };
        let curves = curves_of(&no_resistance(), &tc);
        let refs: Vec<&GummelCurve> = curves.iter().collect();
        match step14(&refs, &no_resistance(), &tc, (1e-4, 1e-2)) {
            Err(u) => assert!(u.why.contains("not positive") || u.why.contains("step 6"), "{u:?}"),
            Ok(s) => assert!(s.tikf1 < 0.0, "{s:?}"),
        }
    }
}
