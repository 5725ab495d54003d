// =============================================================================
// mod.rs    Steps of the SGP extraction flow
// =============================================================================

// A step is a pure function of curves and earlier parameters. It must not change a parameter
// that an earlier step extracted, but for step 6's knee, which s06_10_rounds fits again once the
// series resistances are known.
use crate::bench::{self, EarlyCurve, GummelCurve, OpenCollector, Output};
use crate::card::Param;
use crate::error::CantRun;
use crate::sgp::Card;
use crate::temperature;
use s02_junction_caps::{CvCurve, Undecided};
use std::time::Instant;
use {s02_junction_caps as s02, s03_collector_current as s03, s04_base_current as s04, s05_early as s05, s06_knee as s06, s06_10_rounds as rounds, s07_reverse_base as s07, s08_10_resistances as s08};

pub mod s02_junction_caps;
pub mod s03_collector_current;
pub mod s04_base_current;
pub mod s05_early;
pub mod s06_knee;
pub mod s07_reverse_base;
pub mod s06_10_rounds;
pub mod s08_10_resistances;
pub mod s12_collector_current_vs_t;
pub mod s13_base_current_vs_t;
pub mod s14_knee_vs_t;

// ngspice 45's CONSTboltz, CHARGE and CONSTCtoK
const BOLTZMANN:    f64 = 1.38064852e-23;
const CHARGE:       f64 = 1.6021766208e-19;
const CELSIUS_TO_K: f64 = 273.15;

/// kT/q in V at a temperature in C. The constants and their order are ngspice's, because the
/// 2019 SI values would move IC by 8 ppm at VEB = 0.6 V against the simulator that plays the card.
pub fn vt(temp_c: f64) -> f64 {
    (temp_c + CELSIUS_TO_K) * (BOLTZMANN / CHARGE)
}

/// A temperature in C, in K
pub fn kelvin(temp_c: f64) -> f64 {
    temp_c + CELSIUS_TO_K
}

// -----------------------------------------------------------------------------
// Extraction of one (device, section)
// -----------------------------------------------------------------------------

/// The kit's curves that the steps read, fit points only.
pub struct Curves<'a> {
    pub cbe: CvCurve,
    pub cbc: CvCurve,
    /// forward Gummel (VCB = 0) at 25 C
    pub forward: GummelCurve,
    /// saturation Gummel (VCB = +0.5 V) at 25 C
    pub saturation: GummelCurve,
    /// Early curve at step 5's VEB
    pub early: &'a EarlyCurve,
    pub output: &'a Output,
    pub open_collector: &'a OpenCollector,
    /// forward Gummel at each of the flow's temperatures
    pub temps: Vec<GummelCurve>,
}

/// A parameter that a step left undecided, or a finalization that did not settle. The caller
/// lists it as a miss of the (device, section), and the card is not written.
#[derive(Debug, Clone, PartialEq)]
pub struct Open {
    pub figure: String,
    pub value: f64,
    pub bound: String,
    pub at: String,
}

impl Open {
    fn undecided(step: u8, u: Undecided) -> Open {
        Open { figure: u.param.into(), value: u.value, bound: format!("decided by step {step}"), at: u.why }
    }
}

/// Counts of every loop, and wall times, for make bench.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Counts {
    pub step6_evaluations: usize,
    pub step6_ms: f64,
    pub trial_rc: usize,
    /// step 6's finalizations over all trial RC
    pub finalizations: usize,
    pub finalization_evaluations: usize,
    pub rounds_ms: f64,
    pub step14_calls: usize,
    pub step14_evaluations: usize,
    pub step14_ms: f64,
    pub extract_ms: f64,
}

pub struct Extraction {
    /// the card's parameters with their provenance, in the flow's order
    pub params: Vec<Param>,
    pub open: Vec<Open>,
    /// steps 12 to 14, and the DC card of steps 3 to 10 that they held
    pub temps: Option<(temperature::Steps, Card)>,
    pub counts: Counts,
}

/// DC results of steps 3 to 7 that steps 8 to 10 hold
#[derive(Default)]
struct DcSteps {
    s3: Option<s03::Step3>,
    s4: Option<s04::Step4>,
    vaf: Option<f64>,
    step6: Option<s06::Step6>,
    br: Option<f64>,
}

impl DcSteps {
    fn held(&self) -> Option<s08::Held> {
        let (s3, s4, s6) = (self.s3?, self.s4?, self.step6.as_ref()?);
        Some(s08::Held { is: s3.is, var: s3.var, bf: s4.bf, ise: s4.ise, ne: s4.ne, vaf: self.vaf?, ikf: s6.ikf, nkf: s6.nkf, br: self.br? })
    }
}

/// A parameter on its search bound is not decided by the data, so the card is not written.
fn on_bound(st: &s08::Step) -> Vec<Open> {
    st.params
        .iter()
        .filter_map(|f| {
            f.on_bound.as_ref().map(|why| Open {
                figure: f.name.into(),
                value: f.value,
                bound: format!("decided by step {} inside its search bound", st.step),
                at: format!("{} {why}, not decided by the data", f.name),
            })
        })
        .collect()
}

fn elapsed_ms(t: Instant) -> f64 {
    1e3 * t.elapsed().as_secs_f64()
}

/// Steps 2 to 10 and 12 to 14 in the flow's order, from the kit's curves to the card's
/// parameters. A step that can't decide its parameters leaves them out and is listed, and the
/// steps that hold them are not run. A garbled curve stops the extraction.
pub fn extract(c: &Curves) -> Result<Extraction, CantRun> {
    let started = Instant::now();
    let mut open = Vec::new();
    let mut counts = Counts::default();

    // step 2
    for curve in [&c.cbe, &c.cbc] {
        if let Some(why) = s02::garbled(curve) {
            return Err(CantRun(format!("flow step 2: {why}")));
        }
    }
    let mut params = match s02::step2(&c.cbe, &c.cbc) {
        Ok(p) => p,
        Err(u) => {
            open.push(Open::undecided(2, u));
            Vec::new()
        }
    };

    // steps 3 to 7 at 25 C
    let label = format!("forward Gummel (VCB = 0), {} C", c.forward.temp);
    let mut dc = DcSteps::default();
    match s03::step3(&c.forward) {
        Ok(st3) => {
            params.extend(s03::params(&st3, &label));
            dc.s3 = Some(st3);
        }
        Err(u) => open.push(Open::undecided(3, u)),
    }
    if let Some(st3) = dc.s3 {
        match s04::step4(&c.forward, st3.is) {
            Ok(st4) => {
                params.extend(s04::params(&st4, &label));
                dc.s4 = Some(st4);
            }
            Err(u) => open.push(Open::undecided(4, u)),
        }

        // step 5
        match s05::step5(c.early, st3.var) {
            Ok(st5) => {
                params.extend(s05::params(&st5, &s05::curve_label(s05::VEB)));
                dc.vaf = Some(st5.vaf);
            }
            Err(u) => open.push(Open::undecided(5, u)),
        }
    }
    if let (Some(st3), Some(st4)) = (dc.s3, dc.s4) {
        // step 6
        let held = s06::Held { is: st3.is, var: st3.var, bf: st4.bf, ise: st4.ise, ne: st4.ne };
        let t = Instant::now();
        match s06::step6(&c.forward, &held) {
            Ok(st6) => {
                counts.step6_ms = elapsed_ms(t);
                counts.step6_evaluations = st6.evaluations;
                params.extend(s06::params(&st6, &label));
                dc.step6 = Some(st6);
            }
            Err(u) => open.push(Open::undecided(6, u)),
        }

        // step 7
        let held = s07::Held { is: st3.is, bf: st4.bf, ise: st4.ise, ne: st4.ne };
        match s07::step7(&c.saturation, &held) {
            Ok(st7) => {
                params.extend(s07::params(&st7, &format!("saturation Gummel (VCB = +{} V), {} C", bench::SATURATION_VCB, c.saturation.temp)));
                dc.br = Some(st7.br);
            }
            Err(u) => open.push(Open::undecided(7, u)),
        }
    }

    // steps 8 to 10, every DC parameter above held, and step 6 finalized with their resistances
    match (dc.held(), dc.step6.as_ref()) {
        (Some(held), Some(st6)) => {
            let t = Instant::now();
            match rounds::rounds(&c.forward, st6.v_lo, st6.v_hi, c.output, c.open_collector, held) {
                Ok(r) => {
                    let last = &r.last;
                    for p in params.iter_mut().filter(|p| p.name == "IKF" || p.name == "NKF") {
                        *p = s06::final_params(st6, &last.knee, last.rc_held, r.trials, &label).into_iter().find(|q| q.name == p.name).expect("IKF and NKF");
                    }
                    for st in [&last.st8, &last.st9, &last.st10] {
                        params.extend(s08::params(st));
                        open.extend(on_bound(st));
                    }
                    if let Some(gaps) = r.unsettled() {
                        open.push(Open {
                            figure: "RC".into(),
                            value: last.st9.value("RC"),
                            bound: format!("steps 8, 9 and 10 give back the RE, RC, RB, RBM and IRB held by step 6's finalization within {:e} of each", rounds::GAP_TOL),
                            at: gaps,
                        });
                    }
                    counts.trial_rc = r.trials;
                    counts.finalizations = r.passes;
                    counts.finalization_evaluations = r.evaluations;
                }
                Err((step, u)) => open.push(Open::undecided(step, u)),
            }
            counts.rounds_ms = elapsed_ms(t);
        }
        _ => open.push(Open {
            figure: "RE".into(),
            value: f64::NAN,
            bound: "decided by step 8".into(),
            at: "steps 8 to 10 not run, because steps 3 to 7 did not decide every DC parameter that they hold".into(),
        }),
    }

    // steps 12 to 14 on the card of steps 3 to 10, at the flow's temperatures
    let mut temps = None;
    match (temperature::dc_card(&params), dc.step6.as_ref()) {
        (Some(card), Some(st6)) => match temperature::steps(&c.temps, &card, (st6.ic_lo, st6.ic_hi)) {
            Ok(st) => {
                params.extend(st.params());
                counts.step14_calls = st.s14.knees.len();
                counts.step14_evaluations = st.s14.evaluations;
                counts.step14_ms = st.s14_ms;
                temps = Some((st, card));
            }
            Err((step, u)) => open.push(Open::undecided(step, u)),
        },
        _ => open.push(Open {
            figure: "EG".into(),
            value: f64::NAN,
            bound: "decided by step 12".into(),
            at: "steps 12 to 14 not run, because steps 3 to 10 did not decide every DC parameter that they hold".into(),
        }),
    }

    counts.extract_ms = elapsed_ms(started);
    Ok(Extraction { params, open, temps, counts })
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn empty_gummel(vcb: f64) -> GummelCurve {
        GummelCurve { temp: 25.0, vcb, veb: vec![], ie: vec![], ib: vec![], ic: vec![] }
    }

    #[test]
    fn a_garbled_cv_curve_stops_the_extraction() {
        let early = EarlyCurve { veb: s05::VEB, vcb: vec![], ie: vec![], ib: vec![], ic: vec![] };
        let (output, open_collector) = (Output { curves: vec![] }, OpenCollector { points: vec![] });
        let good = CvCurve { v: vec![-1.0, -0.5, 0.0, 0.1], c: vec![1.0e-15, 1.1e-15, 1.3e-15, 1.35e-15], label: "C(V) CBE".into() };
        let curves = |cbe: CvCurve, cbc: CvCurve| Curves { cbe, cbc, forward: empty_gummel(0.0), saturation: empty_gummel(0.5), early: &early, output: &output, open_collector: &open_collector, temps: vec![] };

        // a NaN, or unequal lengths, on either junction
        let mut nan = good.clone();
        nan.c[2] = f64::NAN;
        let mut short = good.clone();
        short.v.pop();
        for (what, cbe, cbc) in [("NaN CBE", &nan, &good), ("NaN CBC", &good, &nan), ("unequal CBE", &short, &good), ("unequal CBC", &good, &short)] {
            match extract(&curves(cbe.clone(), cbc.clone())) {
                Err(e) => assert!(e.0.starts_with("flow step 2: "), "{what}: {e:?}"),
                Ok(x) => panic!("{what}: extracted {} parameters", x.params.len()),
            }
        }

        // the good curves pass step 2's check and reach the later steps, which list what they lack
        let x = extract(&curves(good.clone(), good.clone())).expect("good curves");
        assert!(x.open.iter().any(|o| o.bound == "decided by step 3"), "{:?}", x.open);
    }

    #[test]
    fn each_parameter_on_its_search_bound_is_listed_and_one_inside_is_not() {
        let fitted = |name: &'static str, value: f64, on: Option<&str>| s08::Fitted { name, value, unit: "Ohm", on_bound: on.map(String::from) };
        let step = |params: Vec<s08::Fitted>| s08::Step { step: 10, params, curve: String::new(), range: String::new(), points: 3, rms: 0.0, residual: "", evaluations: 1, base: None };

        assert!(on_bound(&step(vec![fitted("RB", 332.0, None), fitted("RBM", 332.0, None)])).is_empty());
        let both = on_bound(&step(vec![fitted("RB", 1e5, Some("on its bound 1e5 Ohm")), fitted("RBM", 50.0, None), fitted("IRB", 1e-9, Some("on its bound 1e-9 A"))]));
        let got: Vec<(&str, f64, &str)> = both.iter().map(|o| (o.figure.as_str(), o.value, o.bound.as_str())).collect();
        assert_eq!(got, [("RB", 1e5, "decided by step 10 inside its search bound"), ("IRB", 1e-9, "decided by step 10 inside its search bound")]);
        assert_eq!(both[1].at, "IRB on its bound 1e-9 A, not decided by the data");
    }

    #[test]
    fn vt_by_hand() {
        // Hand calculation: 298.15 K * 1.38064852e-23 / 1.6021766208e-19 = 25.692570 mV; at 27 C
        // the kelvin ratio 300.15/298.15 must follow, so a temperature taken in kelvin or in C
        // without the offset fails.
        assert!((vt(25.0) - 0.025692570400413).abs() < 1e-15, "{}", vt(25.0));
        assert!((vt(27.0) / vt(25.0) - 300.15 / 298.15).abs() < 1e-14);
        assert!((vt(-273.15)).abs() < 1e-18);
    }
}
