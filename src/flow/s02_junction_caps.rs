// =============================================================================
// s02_junction_caps.rs    Flow step 2, CJ VJ MJ of both junctions
// =============================================================================

use crate::card::{self, Param, Provenance};
use crate::fit::{self, Bound};

pub const FC: f64 = 0.5; // as written on the card

const GRID:       usize = 201; // trial VJ, 5 mV apart on 0.2..1.2 V
const REFINE:     usize = 60;  // golden-section steps, at most
const MAX_ROUNDS: usize = 20;  // rounds until the point set settles
const MIN_POINTS: usize = 3;

// finalization
const MAX_EVALUATIONS: usize = 600;   // least-squares residual calls, each round
const CJ_SPAN:         f64   = 100.0; // CJ box, either way of the direct CJ
const FLAG_FACTOR:     f64   = 2.0;   // finalized against direct, either way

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

/// Why a curve can't be read as C(V) points, or None. The caller refuses such a curve before the
/// step runs, so that garbled input is told apart from an undecided fit.
pub fn garbled(curve: &CvCurve) -> Option<String> {
    let (v, c) = (&curve.v, &curve.c);
    if v.len() != c.len() {
        return Some(format!("{}: {} voltages but {} capacitances", curve.label, v.len(), c.len()));
    }
    if v.is_empty() {
        return Some(format!("{}: no points", curve.label));
    }
    (0..v.len())
        .find(|&i| !v[i].is_finite() || !c[i].is_finite() || c[i] <= 0.0)
        .map(|i| format!("{}: point {i} (V = {}, C = {}) is not a finite voltage and a positive capacitance", curve.label, v[i], c[i]))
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
    if let Some(why) = garbled(curve) {
        return Err(Failed { value: f64::NAN, why });
    }
    if !(fc > 0.0 && fc < 1.0) {
        return Err(Failed { value: f64::NAN, why: format!("FC = {fc} is outside 0 < FC < 1") });
    }
    let v = &curve.v;

    // The first round takes the points at V <= 0. Every later round takes the points below FC*VJ
    // of the round before, and the fit ends when that set repeats.
    let vj_range = card::range("VJE").expect("card.rs writes the VJ range");
    let mut selected: Vec<usize> = (0..v.len()).filter(|&i| v[i] <= 0.0).collect();
    let mut iterations = 0;
    let mut vj = f64::NAN;
    for _ in 0..MAX_ROUNDS {
        if selected.len() < MIN_POINTS {
            return Err(Failed { value: vj, why: format!("{}: {} usable points (V < FC*VJ), at least {MIN_POINTS} needed", curve.label, selected.len()) });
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
// Finalization on the whole curve
// -----------------------------------------------------------------------------

/// CJ, VJ and MJ with their worst relative C error on the judged points
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Candidate {
    pub cj: f64,
    pub vj: f64,
    pub mj: f64,
    /// worst |C_card/C - 1|
    pub worst: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kept {
    Direct,
    Finalized,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Finalized {
    pub direct: Candidate,
    /// the least-squares values, or why the fit gave none
    pub fitted: Result<Candidate, String>,
    pub kept: Kept,
    /// judged points: below FC*VJ of the direct or the fitted values
    pub points: usize,
    pub v_lo: f64,
    pub v_hi: f64,
    pub rounds: usize,
    /// residual calls, all rounds
    pub evaluations: usize,
}

impl Finalized {
    pub fn result(&self) -> Candidate {
        match (&self.fitted, self.kept) {
            (Ok(f), Kept::Finalized) => *f,
            _ => self.direct,
        }
    }
}

/// The card's junction capacitance at zero transit time: the depletion formula below FC*VJ and
/// SPICE's linear extension above it, as ngspice's BJT evaluates it.
pub fn card_c(v: f64, fc: f64, cj: f64, vj: f64, mj: f64) -> f64 {
    if usable(v, fc, vj) {
        cj * (1.0 - v / vj).powf(-mj)
    } else {
        cj / (1.0 - fc).powf(1.0 + mj) * (1.0 - fc * (1.0 + mj) + mj * v / vj)
    }
}

fn worst(curve: &CvCurve, set: &[usize], fc: f64, cj: f64, vj: f64, mj: f64) -> f64 {
    set.iter().fold(0.0f64, |w, &i| w.max((card_c(curve.v[i], fc, cj, vj, mj) / curve.c[i] - 1.0).abs()))
}

fn below(curve: &CvCurve, fc: f64, vj: f64) -> Vec<usize> {
    (0..curve.v.len()).filter(|&i| usable(curve.v[i], fc, vj)).collect()
}

/// The finalized values replace the direct ones only where their worst error is lower. Equal
/// worst errors, or one that is not a number, keep the direct values.
pub fn choose(direct: &Candidate, finalized: &Candidate) -> Kept {
    if finalized.worst < direct.worst {
        Kept::Finalized
    } else {
        Kept::Direct
    }
}

/// a finalized value more than FLAG_FACTOR from its direct value, either way
pub fn far_from_direct(direct: f64, finalized: f64) -> bool {
    !(1.0 / FLAG_FACTOR..=FLAG_FACTOR).contains(&(finalized / direct))
}

/// Least squares of the relative C error on one point set, from `from` = [CJ, VJ, MJ].
fn fit_round(curve: &CvCurve, fc: f64, set: &[usize], from: [f64; 3], bounds: &[Bound; 3]) -> Result<fit::LeastSquares, String> {
    if set.len() < MIN_POINTS {
        return Err(format!("{} points below FC*VJ, at least {MIN_POINTS} needed", set.len()));
    }
    let residuals = |x: &[f64]| -> Option<Vec<f64>> {
        let cj = x[0].exp();
        Some(set.iter().map(|&i| card_c(curve.v[i], fc, cj, x[1], x[2]) / curve.c[i] - 1.0).collect())
    };
    let ls = fit::least_squares(residuals, &[from[0].ln(), from[1], from[2]], bounds, MAX_EVALUATIONS)?;
    if let Some(k) = ls.on_bound.iter().position(|b| *b) {
        let value = if k == 0 { ls.x[0].exp() } else { ls.x[k] };
        return Err(format!("{} ends on its bound ({value:.6e}), undecided", ["CJ", "VJ", "MJ"][k]));
    }
    Ok(ls)
}

/// Item 5 of the step from a direct result: CJ, VJ and MJ by least squares of the relative C error
/// on the curve's points below FC*VJ, ln CJ fitted, VJ and MJ inside their card ranges. Garbled
/// input is an Err. A fit that fails or ends undecided keeps the direct values and gives the reason.
pub fn finalize(curve: &CvCurve, fc: f64, start: &JunctionFit) -> Result<Finalized, String> {
    if let Some(why) = garbled(curve) {
        return Err(why);
    }
    if !(fc > 0.0 && fc < 1.0) {
        return Err(format!("FC = {fc} is outside 0 < FC < 1"));
    }
    if ![start.cj, start.vj, start.mj].iter().all(|x| x.is_finite() && *x > 0.0) {
        return Err(format!("start CJ = {:e}, VJ = {}, MJ = {} is not finite and positive", start.cj, start.vj, start.mj));
    }
    let (vj_range, mj_range) = (card::range("VJE").expect("card.rs writes the VJ range"), card::range("MJE").expect("card.rs writes the MJ range"));
    let cj_hi = card::range("CJE").expect("card.rs writes the CJ range").hi;
    let bounds = [
        Bound { lo: (start.cj / CJ_SPAN).ln(), hi: (start.cj * CJ_SPAN).min(cj_hi).ln() },
        Bound { lo: vj_range.lo, hi: vj_range.hi },
        Bound { lo: mj_range.lo, hi: mj_range.hi },
    ];

    // The first round fits the points below FC*VJ of the direct VJ, every later round those below
    // FC*VJ of the round before, and the rounds end when that set repeats. Every fit point below
    // FC*VJ of the finalized card has then been fitted. The residual is the card's own C, with the
    // linear extension, so a point that a trial VJ puts above FC*VJ keeps a defined residual.
    let mut set = below(curve, fc, start.vj);
    let mut from = [start.cj, start.vj, start.mj];
    let (mut rounds, mut evaluations) = (0, 0);
    let fitted = loop {
        if rounds == MAX_ROUNDS {
            break Err(format!("the points below FC*VJ did not settle in {MAX_ROUNDS} rounds"));
        }
        rounds += 1;
        match fit_round(curve, fc, &set, from, &bounds) {
            Ok(ls) => {
                evaluations += ls.evaluations;
                from = [ls.x[0].exp(), ls.x[1], ls.x[2]];
                let next = below(curve, fc, from[1]);
                if next == set {
                    break Ok(from);
                }
                set = next;
            }
            Err(why) => break Err(why),
        }
    };

    // Both candidates are judged on every point below FC*VJ of either, so that a finalized VJ
    // which drops a point from its own set can't win by that alone.
    let mut judged = below(curve, fc, start.vj);
    if fitted.is_ok() {
        judged.extend(set);
        judged.sort_unstable();
        judged.dedup();
    }
    let direct = Candidate { cj: start.cj, vj: start.vj, mj: start.mj, worst: worst(curve, &judged, fc, start.cj, start.vj, start.mj) };
    let fitted = fitted.map(|[cj, vj, mj]| Candidate { cj, vj, mj, worst: worst(curve, &judged, fc, cj, vj, mj) });
    let kept = fitted.as_ref().map_or(Kept::Direct, |f| choose(&direct, f));
    let (v_lo, v_hi) = judged.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), &i| (a.min(curve.v[i]), b.max(curve.v[i])));
    Ok(Finalized { direct, fitted, kept, points: judged.len(), v_lo, v_hi, rounds, evaluations })
}

// -----------------------------------------------------------------------------
// Step 2
// -----------------------------------------------------------------------------

// An error below 0.001 % is given in exponent form, so that two such errors still read apart.
fn percent(error: f64) -> String {
    let p = 100.0 * error;
    if p >= 1e-3 {
        format!("{p:.4} %")
    } else {
        format!("{p:.2e} %")
    }
}

/// One parameter's figure: the direct method's r, both values, both worst errors and the choice.
fn figure(direct: &JunctionFit, fin: &Finalized, k: usize, names: [&'static str; 3], volt: &str) -> String {
    let show = |c: &Candidate| match k {
        0 => format!("{:.5e} F", c.cj),
        1 => format!("{:.5} V", c.vj),
        _ => format!("{:.5}", c.mj),
    };
    let pick = |c: &Candidate| [c.cj, c.vj, c.mj][k];
    let name = names[k];
    let head = format!("r = {:.9} at the maximum |r| over {}; direct {name} {}", direct.r, names[1], show(&fin.direct));
    let judged = format!("worst relative C error on the {} points {volt} {:.3}..{:.3} V", fin.points, fin.v_lo, fin.v_hi);
    match &fin.fitted {
        Ok(f) => {
            let why = match fin.kept {
                Kept::Finalized => "finalized kept, its worst error is lower",
                Kept::Direct => "direct kept, the finalized worst error is not lower",
            };
            let flag = if far_from_direct(pick(&fin.direct), pick(f)) { "; FINALIZED VALUE MORE THAN A FACTOR 2 FROM THE DIRECT ONE" } else { "" };
            let rounds = if fin.rounds == 1 { "1 round".to_string() } else { format!("{} rounds", fin.rounds) };
            format!(
                "{head}, finalized {} by least squares of the relative C error ({rounds}, {} evaluations); {judged}: {} direct, {} finalized; {why}{flag}",
                show(f),
                fin.evaluations,
                percent(fin.direct.worst),
                percent(f.worst)
            )
        }
        Err(e) => format!("{head}; least squares of the relative C error gave no finalized value ({e}), so the direct values are kept; {judged}: {} direct", percent(fin.direct.worst)),
    }
}

fn params(direct: &JunctionFit, fin: &Finalized, curve: &CvCurve, names: [&'static str; 3], volt: &str) -> Vec<Param> {
    let result = fin.result();
    let (points, v_lo, v_hi) = match fin.kept {
        Kept::Finalized => (fin.points, fin.v_lo, fin.v_hi),
        Kept::Direct => (direct.points, direct.v_lo, direct.v_hi),
    };
    [(result.cj, "F"), (result.vj, "V"), (result.mj, "")]
        .into_iter()
        .enumerate()
        .map(|(k, (value, unit))| Param {
            name: names[k],
            value,
            unit,
            prov: Provenance {
                step: 2,
                step_name: "Junction capacitances",
                curve: curve.label.clone(),
                range: format!("{volt} {v_lo:.3}..{v_hi:.3} V"),
                points,
                figure: figure(direct, fin, k, names, volt),
            },
        })
        .collect()
}

/// The direct method of each junction, then item 5 of the step, the least-squares finalization on
/// the same curve, kept where it lowers the worst error. Garbled input is Undecided with value NaN.
/// CJS, VJS and MJS are not extracted, and the card writes CJS = 0.
pub fn step2(cbe: &CvCurve, cbc: &CvCurve) -> Result<Vec<Param>, Undecided> {
    let mut out = Vec::with_capacity(6);
    for (curve, names, volt) in [(cbe, ["CJE", "VJE", "MJE"], "VEB"), (cbc, ["CJC", "VJC", "MJC"], "VCB")] {
        let direct = fit_inner(curve, FC).map_err(|f| Undecided { param: names[1], value: f.value, why: f.why })?;
        let fin = finalize(curve, FC, &direct).map_err(|why| Undecided { param: names[1], value: f64::NAN, why })?;
        out.extend(params(&direct, &fin, curve, names, volt));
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
        assert!(p[0].prov.figure.starts_with("r = -") && p[0].prov.figure.contains("at the maximum |r| over VJE; direct CJE 6.00000e-16 F, finalized 6.00000e-16 F"), "{}", p[0].prov.figure);
        assert!(p[4].prov.figure.contains("over VJC; direct VJC 0.54000 V, finalized 0.54000 V") && p[4].prov.figure.contains("on the 26 points VCB -1.000..0.250 V"), "{}", p[4].prov.figure);
        assert!(p[5].prov.figure.contains("direct MJC 0.24000, finalized 0.24000"), "{}", p[5].prov.figure);
        assert!(p.iter().all(|q| !q.prov.figure.contains("FACTOR 2")));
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

        // told apart from an undecided fit
        assert_eq!(garbled(&good), None);
        for (what, c) in &bad[..6] {
            assert!(garbled(c).is_some(), "{what}");
            let start = JunctionFit { cj: 6e-16, vj: 0.74, mj: 0.30, r: -1.0, points: 28, v_lo: -1.0, v_hi: 0.35, iterations: 0 };
            assert!(finalize(c, FC, &start).is_err(), "{what}");
        }
        assert_eq!(garbled(&bad[6].1), None);
        assert!(fit_junction(&bad[6].1, FC).unwrap_err().contains("at least 3"));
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

    // -------------------------------------------------------------------------
    // Finalization
    // -------------------------------------------------------------------------

    fn start(cj: f64, vj: f64, mj: f64) -> JunctionFit {
        JunctionFit { cj, vj, mj, r: -1.0, points: 0, v_lo: f64::NAN, v_hi: f64::NAN, iterations: 0 }
    }

    fn candidate(cj: f64, vj: f64, mj: f64, worst: f64) -> Candidate {
        Candidate { cj, vj, mj, worst }
    }

    #[test]
    fn an_optimal_direct_result_is_kept() {
        // On a formula curve without noise, the formula's own values have a worst error of exactly
        // 0, which the least squares can't lower.
        for (cj, vj, mj) in [(6e-16, 0.74, 0.30), (1.4e-14, 0.54, 0.24)] {
            let f = finalize(&curve(cj, vj, mj, "test"), FC, &start(cj, vj, mj)).unwrap();
            assert_eq!((f.kept, f.direct.worst), (Kept::Direct, 0.0), "{f:?}");
            assert_eq!(f.result(), f.direct);
            let fitted = f.fitted.unwrap();
            assert!(close(fitted.cj, cj) && close(fitted.vj, vj) && close(fitted.mj, mj), "{fitted:?}");
        }
    }

    #[test]
    fn a_start_3_percent_off_in_vj_comes_back_and_is_kept() {
        for (cj, vj, mj) in [(6e-16, 0.74, 0.30), (1.4e-14, 0.54, 0.24)] {
            let cv = curve(cj, vj, mj, "test");
            let direct = fit_junction(&cv, FC).unwrap();
            let f = finalize(&cv, FC, &JunctionFit { vj: direct.vj * 1.03, ..direct }).unwrap();
            let got = f.result();
            assert_eq!(f.kept, Kept::Finalized, "{f:?}");
            assert!((got.cj / cj - 1.0).abs() < 1e-9 && (got.vj / vj - 1.0).abs() < 1e-9 && (got.mj / mj - 1.0).abs() < 1e-9, "{got:?}");
            assert!(got.worst < 1e-12 && f.direct.worst > 5e-3, "{f:?}");
        }
    }

    #[test]
    fn the_point_set_follows_vj_until_it_repeats() {
        // Points 10 mV apart and the card's own C above FC*VJ = 0.37 V. The start, VJ 3% high,
        // takes the points at 0.37 and 0.38 V, and the second round drops them. Both candidates
        // are still judged on them, the union of the two sets.
        let (cj, vj, mj) = (6e-16, 0.74, 0.30);
        let v: Vec<f64> = (-100..=40).map(|k| 0.01 * k as f64).collect();
        let c = v.iter().map(|&x| card_c(x, FC, cj, vj, mj)).collect();
        let cv = CvCurve { v, c, label: "test".into() };
        let f = finalize(&cv, FC, &start(cj, vj * 1.03, mj)).unwrap();
        let got = f.result();
        assert_eq!((f.kept, f.rounds, f.points, f.v_hi), (Kept::Finalized, 2, 139, 0.38), "{f:?}");
        assert!((got.vj / vj - 1.0).abs() < 1e-9, "{got:?}");
    }

    #[test]
    fn card_c_meets_the_extension_at_fc_vj() {
        let (cj, vj, mj) = (1e-15, 0.6, 0.4);
        let at = FC * vj;
        let (under, over) = (card_c(at - 1e-9, FC, cj, vj, mj), card_c(at, FC, cj, vj, mj));
        assert!((over / under - 1.0).abs() < 1e-8, "{under:e} {over:e}");
        assert_eq!(card_c(at, FC, cj, vj, mj), cj / (1.0 - FC).powf(1.0 + mj) * (1.0 - FC * (1.0 + mj) + mj * FC));

        // slope of the extension: CJ MJ / (VJ (1 - FC)^(1 + MJ))
        let slope = (card_c(at + 0.1, FC, cj, vj, mj) - over) / 0.1;
        assert!((slope / (cj * mj / (vj * (1.0 - FC).powf(1.0 + mj))) - 1.0).abs() < 1e-9, "{slope:e}");
    }

    #[test]
    fn the_lower_worst_error_is_kept_in_either_order() {
        let (a, b) = (candidate(1e-15, 0.60, 0.30, 0.0020), candidate(1.1e-15, 0.55, 0.28, 0.0012));
        assert_eq!(choose(&a, &b), Kept::Finalized);
        assert_eq!(choose(&b, &a), Kept::Direct);

        // equal or not a number
        assert_eq!(choose(&a, &Candidate { worst: 0.0020, ..b }), Kept::Direct);
        assert_eq!(choose(&a, &Candidate { worst: f64::NAN, ..b }), Kept::Direct);
    }

    #[test]
    fn factor_2_flag_just_past_and_just_inside() {
        for direct in [1.0, 0.37, 2.5e-15] {
            assert!(far_from_direct(direct, 2.001 * direct) && !far_from_direct(direct, 1.999 * direct));
            assert!(far_from_direct(direct, direct / 2.001) && !far_from_direct(direct, direct / 1.999));
        }

        // in the figure of the parameter that moved, only
        let direct = start(1e-15, 0.60, 0.30);
        let fitted = candidate(1e-15 / 2.001, 0.60 * 1.999, 0.30 * 2.001, 0.001);
        let fin = Finalized { direct: candidate(1e-15, 0.60, 0.30, 0.002), fitted: Ok(fitted), kept: Kept::Finalized, points: 20, v_lo: -1.0, v_hi: 0.25, rounds: 1, evaluations: 30 };
        let names = ["CJE", "VJE", "MJE"];
        let flagged: Vec<bool> = (0..3).map(|k| figure(&direct, &fin, k, names, "VEB").contains("FINALIZED VALUE MORE THAN A FACTOR 2 FROM THE DIRECT ONE")).collect();
        assert_eq!(flagged, [true, false, true]);
        let text = figure(&direct, &fin, 1, names, "VEB");
        assert!(text.contains("direct VJE 0.60000 V, finalized 1.19940 V") && text.contains("0.2000 % direct, 0.1000 % finalized; finalized kept"), "{text}");

        // errors below 0.001 % in exponent form
        assert_eq!((percent(1e-5), percent(0.99e-5)), ("0.0010 %".to_string(), "9.90e-4 %".to_string()));
    }

    #[test]
    fn a_fit_that_gives_no_value_keeps_the_direct_one_and_says_why() {
        // MJ = 0.97, past the card's range, so the least squares can't start there
        let cv = curve(1e-15, 0.7, 0.97, "test");
        let f = finalize(&cv, FC, &start(1e-15, 0.7, 0.97)).unwrap();
        assert!(f.fitted.as_ref().unwrap_err().contains("not strictly inside"), "{f:?}");
        assert_eq!((f.kept, f.result()), (Kept::Direct, f.direct));

        // 2 points below FC*VJ
        let mut few = curve(1e-15, 0.7, 0.3, "test");
        few.v = vec![-0.1, 0.0, 0.4];
        few.c = few.v.iter().map(|&x| card_c(x, FC, 1e-15, 0.7, 0.3)).collect();
        let f = finalize(&few, FC, &start(1e-15, 0.7, 0.3)).unwrap();
        assert!(f.fitted.as_ref().unwrap_err().contains("2 points below FC*VJ"), "{f:?}");
        let text = figure(&start(1e-15, 0.7, 0.3), &f, 1, ["CJC", "VJC", "MJC"], "VCB");
        assert!(text.contains("direct VJC 0.70000 V; least squares of the relative C error gave no finalized value (2 points below FC*VJ, at least 3 needed), so the direct values are kept"), "{text}");
    }
}
