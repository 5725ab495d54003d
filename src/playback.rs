// =============================================================================
// playback.rs    Card against kit on unseen bias points
// =============================================================================

use crate::bench::{self, Cv, CvSweep, Early, Gummel, GummelCurve, Output};
use crate::error::CantRun;

/// one "name = value" line of a bench
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    /// e.g. "cbe_err_pct"
    pub name: String,
    pub value: f64,
    /// e.g. "CBE at VEB = 0.375 V"
    pub at: String,
    pub points: usize,
}

// -----------------------------------------------------------------------------
// Worst relative error
// -----------------------------------------------------------------------------

/// worst |card - kit| / |kit| in percent, and its index
pub fn worst_rel_err_pct(kit: &[f64], card: &[f64]) -> Result<(f64, usize), CantRun> {
    if kit.len() != card.len() || kit.is_empty() {
        return crate::cant!("playback compares {} kit points with {} card points", kit.len(), card.len());
    }

    let mut worst: Option<(f64, usize)> = None;
    for (i, (k, c)) in kit.iter().zip(card).enumerate() {
        if !(k.is_finite() && c.is_finite()) || *k == 0.0 {
            return crate::cant!("playback point {i}: kit {k:e}, card {c:e} can't be compared");
        }
        let e = 100.0 * ((c - k) / k).abs();
        if worst.map_or(true, |(w, _)| e > w) {
            worst = Some((e, i));
        }
    }
    Ok(worst.expect("non-empty"))
}

// -----------------------------------------------------------------------------
// C(V) figures
// -----------------------------------------------------------------------------

/// A card voltage that the kit did not run is an error. The kit's curve is not interpolated.
fn at_points(kit: &CvSweep, v: &[f64]) -> Result<Vec<f64>, CantRun> {
    v.iter()
        .map(|x| {
            kit.v.iter().position(|k| (k - x).abs() < 1e-6).map(|i| kit.c[i]).ok_or_else(|| CantRun(format!("the kit's C(V) has no point at {x:.3} V")))
        })
        .collect()
}

/// cbe_err_pct and cbc_err_pct
pub fn cv_figures(kit: &Cv, card: &Cv) -> Result<Vec<Figure>, CantRun> {
    let unseen = bench::cv_unseen_grid();
    let mut out = Vec::new();
    for (name, curve, vname, k, c) in [("cbe_err_pct", "CBE", "VEB", &kit.cbe, &card.cbe), ("cbc_err_pct", "CBC", "VCB", &kit.cbc, &card.cbc)] {
        // card run on the unseen grid
        if c.v.len() != unseen.len() || c.v.iter().zip(&unseen).any(|(v, u)| (v - u).abs() >= 1e-6) {
            return crate::cant!("the card's {curve} was not run on the unseen grid");
        }

        // worst point
        let (value, i) = worst_rel_err_pct(&at_points(k, &c.v)?, &c.c)?;
        out.push(Figure { name: name.to_string(), value, at: format!("{curve} at {vname} = {:.3} V", c.v[i]), points: c.v.len() });
    }
    Ok(out)
}

// -----------------------------------------------------------------------------
// Interpolation in ln x
// -----------------------------------------------------------------------------

/// y at `at`, linear in ln x between the two table points around it. A query outside the table
/// fails rather than extrapolate.
pub fn interp_log_x(x: &[f64], y: &[f64], at: f64) -> Result<f64, CantRun> {
    // table
    if x.len() != y.len() || x.len() < 2 {
        return crate::cant!("an interpolation table needs two points or more, got {} x and {} y", x.len(), y.len());
    }
    if let Some(i) = (0..x.len()).find(|&i| !(x[i].is_finite() && x[i] > 0.0 && y[i].is_finite())) {
        return crate::cant!("interpolation table point {i}: x {:e}, y {:e} is not a finite y at a positive x", x[i], y[i]);
    }
    if let Some(i) = (1..x.len()).find(|&i| !(x[i] > x[i - 1])) {
        return crate::cant!("interpolation table x does not rise at point {i}: {:e} after {:e}", x[i], x[i - 1]);
    }

    // query
    let (first, last) = (x[0], x[x.len() - 1]);
    if !(at >= first && at <= last) {
        return crate::cant!("{at:e} lies outside the table's range {first:e}..{last:e}");
    }

    // interval
    let i = (1..x.len()).find(|&i| at <= x[i]).expect("inside the range");
    let t = (at.ln() - x[i - 1].ln()) / (x[i].ln() - x[i - 1].ln());
    Ok(y[i - 1] + t * (y[i] - y[i - 1]))
}

// -----------------------------------------------------------------------------
// Gummel figures
// -----------------------------------------------------------------------------

/// the card's value at each VEB, from a curve on the card's grid
fn at_veb(curve: &GummelCurve, values: &[f64], veb: &[f64]) -> Vec<f64> {
    veb.iter().map(|v| values[curve.veb.iter().position(|c| (c - v).abs() < 1e-6).expect("on the unseen grid")]).collect()
}

/// Half-width beyond the window of the card's beta(IC) table. At 25 C it spans a factor of 49 in
/// IC at low injection, far beyond a card that holds its IC figure. Above the sweep the card runs
/// to bench::CARD_FORWARD_TOP_MV for the same margin.
pub const BETA_TABLE_MARGIN_V: f64 = 0.10;

/// ic_err_pct, ib_err_pct and beta_err_pct of the forward curve (VCB = 0) at `temp`, at every
/// unseen point where the kit's IC >= IC_FLOOR
pub fn gummel_figures(kit: &Gummel, card: &Gummel, temp: f64) -> Result<Vec<Figure>, CantRun> {
    let unseen = bench::gummel_unseen_grid();
    let card_grid = bench::gummel_card_grid();
    let (kit, card) = (kit.forward(temp)?, card.forward(temp)?);
    let curve = "forward Gummel (VCB = 0)";

    // card run on the unseen grid and the table's points above it
    if card.veb.len() != card_grid.len() || card.veb.iter().zip(&card_grid).any(|(v, u)| (v - u).abs() >= 1e-6) {
        return crate::cant!("the card's {curve} at {temp} C was not run on the card's grid (the unseen points and the beta table's points above them)");
    }

    // kit run on every unseen point
    let kit = kit.select(&unseen);
    if kit.veb.len() != unseen.len() {
        return crate::cant!("the kit's {curve} at {temp} C holds {} of the {} unseen points", kit.veb.len(), unseen.len());
    }

    // A NaN IC would fall out of the window unseen, so it fails here.
    if let Some(i) = (0..kit.veb.len()).find(|&i| !(kit.ic[i].is_finite() && kit.ib[i].is_finite())) {
        return crate::cant!("the kit's {curve} at {temp} C: IC {:e}, IB {:e} at VEB = {:.3} V", kit.ic[i], kit.ib[i], kit.veb[i]);
    }

    // window
    let keep: Vec<usize> = (0..kit.veb.len()).filter(|&i| kit.ic[i] >= bench::IC_FLOOR).collect();
    if keep.is_empty() {
        return crate::cant!("the kit's {curve} at {temp} C has no point with IC >= {:e} A", bench::IC_FLOOR);
    }
    let pick = |x: &[f64]| keep.iter().map(|&i| x[i]).collect::<Vec<f64>>();
    let (veb, kit_ic, kit_ib) = (pick(&kit.veb), pick(&kit.ic), pick(&kit.ib));

    // IC and IB at equal VEB
    let mut out = Vec::new();
    for (name, k, c) in [("ic_err_pct", &kit_ic, &card.ic), ("ib_err_pct", &kit_ib, &card.ib)] {
        let (value, i) = worst_rel_err_pct(k, &at_veb(card, c, &veb))?;
        out.push(Figure { name: name.to_string(), value, at: format!("{curve} at VEB = {:.3} V, {temp} C", veb[i]), points: veb.len() });
    }

    // beta at equal IC
    let kit_beta: Vec<f64> = keep.iter().map(|&i| kit.ic[i] / kit.ib[i]).collect();
    if let Some(i) = (0..card.veb.len()).find(|&i| !(card.ic[i].is_finite() && card.ib[i].is_finite() && card.ib[i] != 0.0)) {
        return crate::cant!("the card's {curve} at {temp} C: IC {:e}, IB {:e} at VEB = {:.3} V", card.ic[i], card.ib[i], card.veb[i]);
    }
    // The card's table holds its points within BETA_TABLE_MARGIN_V of the window, so that the
    // card's currents where they sink below abstol do not decide the figure.
    let (lo, hi) = (veb[0] - BETA_TABLE_MARGIN_V - 1e-9, veb[veb.len() - 1] + BETA_TABLE_MARGIN_V + 1e-9);
    let table: Vec<usize> = (0..card.veb.len()).filter(|&i| card.veb[i] >= lo && card.veb[i] <= hi).collect();
    let table_ic: Vec<f64> = table.iter().map(|&i| card.ic[i]).collect();
    let table_beta: Vec<f64> = table.iter().map(|&i| card.ic[i] / card.ib[i]).collect();

    // A card whose IC does not rise, or does not reach the kit's IC, has no beta there. That is
    // the card's failure, so it is a miss (not a number) and not a run that could not be read.
    let card_at_ic: Result<Vec<f64>, CantRun> = kit_ic.iter().map(|ic| interp_log_x(&table_ic, &table_beta, *ic)).collect();
    match card_at_ic {
        Ok(c) => {
            let (value, i) = worst_rel_err_pct(&kit_beta, &c)?;
            out.push(Figure {
                name: "beta_err_pct".to_string(),
                value,
                at: format!("{curve} at IC = {:.3e} A (kit VEB = {:.3} V), {temp} C", kit_ic[i], veb[i]),
                points: veb.len(),
            });
        }
        Err(e) => out.push(Figure {
            name: "beta_err_pct".to_string(),
            value: f64::NAN,
            at: format!("{curve}, {temp} C: the card's beta(IC) can't be read at the kit's IC ({e})"),
            points: veb.len(),
        }),
    }
    Ok(out)
}

// -----------------------------------------------------------------------------
// Saturation figures
// -----------------------------------------------------------------------------

/// IC = IE - IB is judged only where abs(IC) >= abs(IB), because elsewhere it is a small
/// difference of two larger currents (review O5). IE stands in for IC there, and is itself judged
/// only where abs(IE) >= abs(IB): below VEB = VCB the emitter carries the reverse transport
/// current, a thousandth of IB, which changes sign near VEB = VCB. The kit's currents decide.
pub fn saturation_points(kit: &GummelCurve, keep: &[usize]) -> (Vec<usize>, Vec<usize>) {
    let ic = keep.iter().copied().filter(|&i| kit.ic[i].abs() >= kit.ib[i].abs()).collect();
    let ie = keep.iter().copied().filter(|&i| kit.ie[i].abs() >= kit.ib[i].abs()).collect();
    (ic, ie)
}

/// Lowest VEB of the saturation window of the benches' table (VE 0.20..1.20 V). Above it the
/// kit's IC must be positive, so that IE > IB and IE is judged at every point there.
pub const SATURATION_WINDOW_VEB: f64 = 0.70;

/// ib_err_pct at every unseen point of the saturation curve (VCB = +0.5 V), and
/// ic_err_pct from IC and IE where the rule above lets them stand
pub fn saturation_figures(kit: &Gummel, card: &Gummel, temp: f64) -> Result<Vec<Figure>, CantRun> {
    let unseen = bench::saturation_unseen_veb();
    let (kit, card) = (kit.saturation(temp)?, card.saturation(temp)?);
    let curve = "saturation Gummel (VCB = +0.5 V)";

    // card run on every unseen point
    if card.veb.len() != unseen.len() || card.veb.iter().zip(&unseen).any(|(v, u)| (v - u).abs() >= 1e-6) {
        return crate::cant!("the card's {curve} at {temp} C was not run on every unseen point, VEB {:.3}..{:.3} V", unseen[0], unseen[unseen.len() - 1]);
    }
    let card_all = [&card.ie, &card.ib, &card.ic];
    if let Some(i) = (0..card.veb.len()).find(|&i| card_all.iter().any(|x| !x[i].is_finite())) {
        return crate::cant!("the card's {curve} at {temp} C: IE {:e}, IB {:e} at VEB = {:.3} V", card.ie[i], card.ib[i], card.veb[i]);
    }

    // the kit at the card's points
    let kit = kit.select(&card.veb);
    if kit.veb.len() != card.veb.len() || kit.veb.iter().zip(&card.veb).any(|(k, c)| (k - c).abs() >= 1e-6) {
        return crate::cant!("the kit's {curve} at {temp} C lacks some of the card's {} points", card.veb.len());
    }
    if let Some(i) = (0..kit.veb.len()).find(|&i| !(kit.ie[i].is_finite() && kit.ib[i].is_finite() && kit.ic[i].is_finite())) {
        return crate::cant!("the kit's {curve} at {temp} C: IE {:e}, IB {:e} at VEB = {:.3} V", kit.ie[i], kit.ib[i], kit.veb[i]);
    }
    if let Some(i) = (0..kit.veb.len()).find(|&i| kit.veb[i] > SATURATION_WINDOW_VEB && !(kit.ic[i] > 0.0)) {
        return crate::cant!(
            "the kit's {curve} at {temp} C: IC = {:e} A at VEB = {:.3} V is not positive, so IE would not be judged at every point above VEB = {SATURATION_WINDOW_VEB} V (review H8)",
            kit.ic[i],
            kit.veb[i]
        );
    }
    let all: Vec<usize> = (0..kit.veb.len()).collect();
    let (ic_points, ie_points) = saturation_points(&kit, &all);

    // IB, IC and IE at equal VEB
    let mut out = Vec::new();
    for (name, what, points, k, c) in [
        ("ib_err_pct", "IB", &all, &kit.ib, &card.ib),
        ("ic_err_pct", "IC", &ic_points, &kit.ic, &card.ic),
        ("ic_err_pct", "IE", &ie_points, &kit.ie, &card.ie),
    ] {
        if points.is_empty() {
            continue;
        }
        let pick = |x: &[f64]| points.iter().map(|&i| x[i]).collect::<Vec<f64>>();
        let (value, i) = worst_rel_err_pct(&pick(k), &pick(c))?;
        out.push(Figure { name: name.to_string(), value, at: format!("{curve} {what} at VEB = {:.3} V, {temp} C", kit.veb[points[i]]), points: points.len() });
    }
    Ok(out)
}

// -----------------------------------------------------------------------------
// Early and output figures
// -----------------------------------------------------------------------------

/// ic_err_pct of each Early curve that the card ran (VEB held, VCB 0..-4 V), at every point
pub fn early_figures(kit: &Early, card: &Early) -> Result<Vec<Figure>, CantRun> {
    let mut out = Vec::new();
    for c in &card.curves {
        if !bench::EARLY_VEB_UNSEEN.iter().any(|u| (u - c.veb).abs() < 1e-9) {
            return crate::cant!("the card's Early curve at VEB = {:.3} V is not at an unseen VEB", c.veb);
        }
        let k = kit.at(c.veb)?;
        if k.vcb.len() != c.vcb.len() || k.vcb.iter().zip(&c.vcb).any(|(a, b)| (a - b).abs() >= 1e-6) {
            return crate::cant!("the kit's and the card's Early curves at VEB = {:.3} V have different VCB points", c.veb);
        }
        let (value, i) = worst_rel_err_pct(&k.ic, &c.ic)?;
        out.push(Figure { name: "ic_err_pct".into(), value, at: format!("Early (VEB = {:.3} V) at VCB = {:.3} V, 25 C", c.veb, c.vcb[i]), points: c.vcb.len() });
    }
    Ok(out)
}

/// Lowest VEC of the output window.
pub const OUTPUT_VEC_MIN: f64 = 0.2;

/// ic_err_pct of each output curve that the card ran (IB forced) at VEC >= `vec_min`: IC where
/// abs(IC) >= abs(IB), and IE where abs(IC) < abs(IB), because IC = IE - IB is a small difference
/// there (as review O5 found on the saturation curve). The kit's currents decide.
pub fn output_figures(kit: &Output, card: &Output, vec_min: f64) -> Result<Vec<Figure>, CantRun> {
    let mut out = Vec::new();
    for c in &card.curves {
        if !bench::OUTPUT_IB_UNSEEN.iter().any(|u| (u / c.ib_forced - 1.0).abs() < 1e-9) {
            return crate::cant!("the card's output curve at IB = {:e} A is not at an unseen IB", c.ib_forced);
        }
        let k = kit.at(c.ib_forced)?;
        if k.vec.len() != c.vec.len() || k.vec.iter().zip(&c.vec).any(|(a, b)| (a - b).abs() >= 1e-6) {
            return crate::cant!("the kit's and the card's output curves at IB = {:e} A have different VEC points", c.ib_forced);
        }
        if let Some(i) = (0..k.vec.len()).find(|&i| ![k.ie[i], k.ic[i], k.ib[i], c.ie[i], c.ic[i]].iter().all(|x| x.is_finite())) {
            return crate::cant!("output curve at IB = {:e} A: a current at VEC = {:.3} V is not a number", c.ib_forced, k.vec[i]);
        }

        // window
        let keep: Vec<usize> = (0..k.vec.len()).filter(|&i| k.vec[i] >= vec_min - 1e-9).collect();
        if keep.is_empty() {
            return crate::cant!("the output curve at IB = {:e} A has no point at VEC >= {vec_min} V", c.ib_forced);
        }
        let (ic_points, ie_points): (Vec<usize>, Vec<usize>) = keep.iter().partition(|&&i| k.ic[i].abs() >= k.ib[i].abs());

        // IC, and IE where IC is a small difference
        for (what, points, kc, cc) in [("IC", &ic_points, &k.ic, &c.ic), ("IE", &ie_points, &k.ie, &c.ie)] {
            if points.is_empty() {
                continue;
            }
            let pick = |x: &[f64]| points.iter().map(|&i| x[i]).collect::<Vec<f64>>();
            let (value, i) = worst_rel_err_pct(&pick(kc), &pick(cc))?;
            out.push(Figure {
                name: "ic_err_pct".into(),
                value,
                at: format!("output (IB = {:.0} nA) {what} at VEC = {:.3} V, 25 C", c.ib_forced * 1e9, k.vec[points[i]]),
                points: points.len(),
            });
        }
    }
    Ok(out)
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_worst_point_is_picked_in_both_orders() {
        // errors of 1, 4 and 2 percent
        let kit = [1.0, 2.0, 4.0];
        let card = [1.01, 2.08, 3.92];
        let (e, i) = worst_rel_err_pct(&kit, &card).unwrap();
        assert!((e - 4.0).abs() < 1e-9 && i == 1);

        // reversed
        let (rk, rc): (Vec<f64>, Vec<f64>) = (kit.iter().rev().copied().collect(), card.iter().rev().copied().collect());
        let (e, i) = worst_rel_err_pct(&rk, &rc).unwrap();
        assert!((e - 4.0).abs() < 1e-9 && i == 1);

        // The worst point is placed first and then last, because a least-error pick would choose
        // the other end.
        assert_eq!(worst_rel_err_pct(&[1.0, 1.0], &[1.1, 1.01]).unwrap().1, 0);
        assert_eq!(worst_rel_err_pct(&[1.0, 1.0], &[1.01, 1.1]).unwrap().1, 1);
    }

    #[test]
    fn an_error_below_the_kit_counts_as_much_as_one_above() {
        assert!((worst_rel_err_pct(&[2.0], &[1.8]).unwrap().0 - 10.0).abs() < 1e-9);
    }

    #[test]
    fn empty_unequal_zero_or_nan_curves_fail() {
        assert!(worst_rel_err_pct(&[], &[]).is_err());
        assert!(worst_rel_err_pct(&[1.0], &[1.0, 2.0]).is_err());
        assert!(worst_rel_err_pct(&[0.0], &[1.0]).is_err());
        assert!(worst_rel_err_pct(&[1.0], &[f64::NAN]).is_err());
    }

    // -------------------------------------------------------------------------
    // interpolation in ln x
    // -------------------------------------------------------------------------

    // uneven in ln x, no two y equal
    const TABLE_X: [f64; 4] = [1e-9, 4e-9, 1e-7, 5e-6];
    const TABLE_Y: [f64; 4] = [10.0, 30.0, 55.0, 42.0];

    #[test]
    fn interpolation_is_linear_in_ln_x_between_uneven_points() {
        // first interval: ln(2/1) / ln(4/1) = 0.5, so 10 + 0.5 * 20 = 20 (linear in x gives 16.667)
        let y = interp_log_x(&TABLE_X, &TABLE_Y, 2e-9).unwrap();
        assert!((y - 20.0).abs() < 1e-9, "{y}");

        // last interval: ln(10) / ln(50) = 0.588592, so 55 - 0.588592 * 13 = 47.3483 (linear in x gives 52.612)
        let y = interp_log_x(&TABLE_X, &TABLE_Y, 1e-6).unwrap();
        assert!((y - 47.3483).abs() < 1e-3, "{y}");
    }

    #[test]
    fn interpolation_holds_at_the_ends_and_fails_just_past_them() {
        assert!((interp_log_x(&TABLE_X, &TABLE_Y, 1e-9).unwrap() - 10.0).abs() < 1e-12);
        assert!((interp_log_x(&TABLE_X, &TABLE_Y, 5e-6).unwrap() - 42.0).abs() < 1e-9);
        assert!((interp_log_x(&TABLE_X, &TABLE_Y, 1e-7).unwrap() - 55.0).abs() < 1e-9);
        assert!(interp_log_x(&TABLE_X, &TABLE_Y, 1e-9 * (1.0 - 1e-9)).is_err());
        assert!(interp_log_x(&TABLE_X, &TABLE_Y, 5e-6 * (1.0 + 1e-9)).is_err());
        assert!(interp_log_x(&TABLE_X, &TABLE_Y, f64::NAN).is_err());
    }

    #[test]
    fn a_table_that_does_not_rise_or_holds_x_at_or_below_zero_fails() {
        let y = [1.0, 2.0, 3.0];
        assert!(interp_log_x(&[1.0, 2.0, 2.0], &y, 1.5).is_err());
        assert!(interp_log_x(&[1.0, 3.0, 2.0], &y, 1.5).is_err());
        assert!(interp_log_x(&[0.0, 1.0, 2.0], &y, 1.5).is_err());
        assert!(interp_log_x(&[-1.0, 1.0, 2.0], &y, 1.5).is_err());
        assert!(interp_log_x(&[1.0, 2.0, 3.0], &[1.0, f64::NAN, 3.0], 1.5).is_err());
        assert!(interp_log_x(&[1.0, 2.0], &y, 1.5).is_err());
        assert!(interp_log_x(&[1.0], &[1.0], 1.0).is_err());
    }

    // -------------------------------------------------------------------------
    // Gummel figures
    // -------------------------------------------------------------------------

    const VT: f64 = 0.025;
    const BETA: f64 = 100.0;

    // The kit's IC reaches the floor exactly at 0.355 V, so the window is 0.355..1.195 V.
    fn kit_ic(v: f64) -> f64 {
        bench::IC_FLOOR * ((v - 0.355) / VT).exp()
    }

    fn forward(grid: &[f64], ic: impl Fn(f64) -> f64, ib: impl Fn(f64) -> f64) -> Gummel {
        let (ic, ib): (Vec<f64>, Vec<f64>) = (grid.iter().map(|v| ic(*v)).collect(), grid.iter().map(|v| ib(*v)).collect());
        let ie = ic.iter().zip(&ib).map(|(c, b)| c + b).collect();
        Gummel { curves: vec![GummelCurve { temp: 25.0, vcb: 0.0, veb: grid.to_vec(), ie, ib, ic }] }
    }

    fn kit() -> Gummel {
        forward(&bench::gummel_all_grid(), kit_ic, |v| kit_ic(v) / BETA)
    }

    fn card() -> Gummel {
        forward(&bench::gummel_card_grid(), kit_ic, |v| kit_ic(v) / BETA)
    }

    fn point(g: &Gummel, v: f64) -> usize {
        g.curves[0].veb.iter().position(|x| (x - v).abs() < 1e-6).unwrap()
    }

    fn scale(g: &mut Gummel, what: &str, v: f64, by: f64) {
        let i = point(g, v);
        let c = &mut g.curves[0];
        match what {
            "ic" => c.ic[i] *= by,
            "ib" => c.ib[i] *= by,
            _ => unreachable!(),
        }
    }

    fn figure(kit: &Gummel, card: &Gummel, name: &str) -> Figure {
        gummel_figures(kit, card, 25.0).unwrap().into_iter().find(|f| f.name == name).unwrap()
    }

    #[test]
    fn the_card_on_the_kit_gives_three_zero_figures_over_the_window() {
        // IC, IB and beta on 0.355..1.195 V
        let f = gummel_figures(&kit(), &card(), 25.0).unwrap();
        assert_eq!(f.iter().map(|f| f.name.as_str()).collect::<Vec<_>>(), ["ic_err_pct", "ib_err_pct", "beta_err_pct"]);
        assert!(f.iter().all(|f| f.value.abs() < 1e-9));
        assert_eq!(f.iter().map(|f| f.points).collect::<Vec<_>>(), [85, 85, 85]);
    }

    #[test]
    fn the_worst_ic_ib_and_beta_points_are_picked_first_and_last() {
        // 5 percent at the worst point, 2 at the other end, and beta rises where the card's IB falls
        let cases = [("ic_err_pct", "ic", 1.05, 1.02), ("ib_err_pct", "ib", 1.05, 1.02), ("beta_err_pct", "ib", 1.0 / 1.05, 1.0 / 1.02)];
        for (name, what, worst_by, other_by) in cases {
            for (worst, other) in [(0.355, 1.195), (1.195, 0.355)] {
                let mut c = card();
                scale(&mut c, what, worst, worst_by);
                scale(&mut c, what, other, other_by);
                let f = figure(&kit(), &c, name);
                assert!((f.value - 5.0).abs() < 1e-9, "{name} {worst}: {}", f.value);
                assert!(f.at.contains(&format!("VEB = {worst:.3} V")), "{name}: {}", f.at);
                assert!(f.at.starts_with("forward Gummel (VCB = 0) at ") && f.at.ends_with(", 25 C"), "{}", f.at);
            }
        }
    }

    #[test]
    fn points_just_past_the_ic_floor_or_the_veb_top_do_not_count() {
        let mut k = kit();
        let i = point(&k, 0.355);
        k.curves[0].ic[i] = bench::IC_FLOOR * (1.0 - 1e-9);

        // 10 percent below the floor and at 1.205 V, the card's first point above the sweep, and
        // 1 and 0.5 percent at the first and last points inside (0.365..1.195 V)
        let mut c = card();
        scale(&mut c, "ib", 0.355, 1.10);
        scale(&mut c, "ib", 1.205, 1.10);
        scale(&mut c, "ib", 0.365, 1.01);
        scale(&mut c, "ib", 1.195, 1.005);
        let f = figure(&k, &c, "ib_err_pct");
        assert!((f.value - 1.0).abs() < 1e-9 && f.points == 84, "{f:?}");
        assert!(f.at.contains("VEB = 0.365 V"));
    }

    #[test]
    fn an_empty_window_fails() {
        // the kit's IC at 1.195 V is 3.9e4 A * 1e-15 = 3.9e-11 A, below the floor
        let k = forward(&bench::gummel_all_grid(), |v| kit_ic(v) * 1e-15, |v| kit_ic(v) * 1e-17);
        let c = forward(&bench::gummel_card_grid(), |v| kit_ic(v) * 1e-15, |v| kit_ic(v) * 1e-17);
        let e = gummel_figures(&k, &c, 25.0).unwrap_err().0;
        assert!(e.contains("no point with IC >="), "{e}");
    }

    #[test]
    fn an_ic_three_percent_high_at_equal_ib_gives_three_percent_in_ic_and_beta() {
        let c = forward(&bench::gummel_card_grid(), |v| 1.03 * kit_ic(v), |v| kit_ic(v) / BETA);
        let f = gummel_figures(&kit(), &c, 25.0).unwrap();
        assert!((f[0].value - 3.0).abs() < 1e-9, "{:?}", f[0]);
        assert!(f[1].value.abs() < 1e-9, "{:?}", f[1]);
        assert!((f[2].value - 3.0).abs() < 1e-6, "{:?}", f[2]);
    }

    #[test]
    fn beta_is_compared_at_equal_ic_not_at_equal_veb() {
        // The card's IC is the kit's 5 mV later, so the kit's IC at VEB is the card's at VEB - 5 mV,
        // halfway in ln IC between two unseen points. The card's beta is 100 + 200 (VEB - 0.2), linear
        // in ln IC, so at the kit's 1.195 V, the top of the sweep, it reads 100 + 200 * 0.99 = 298
        // against the kit's 100 (198 percent). At equal VEB it would read 299.
        let c = forward(&bench::gummel_card_grid(), |v| kit_ic(v + 0.005), |v| kit_ic(v + 0.005) / (100.0 + 200.0 * (v - 0.2)));
        let f = gummel_figures(&kit(), &c, 25.0).unwrap();
        assert!((f[2].value - 198.0).abs() < 1e-6, "{:?}", f[2]);
        assert!(f[2].at.contains("kit VEB = 1.195 V") && f[2].at.contains(&format!("IC = {:.3e} A", kit_ic(1.195))), "{}", f[2].at);

        // IC is exp(0.2) - 1 high everywhere
        assert!((f[0].value - 100.0 * (0.2f64.exp() - 1.0)).abs() < 1e-6, "{:?}", f[0]);
    }

    #[test]
    fn a_card_or_kit_off_the_unseen_grid_fails() {
        let card_on_fit = forward(&bench::gummel_fit_grid(), kit_ic, |v| kit_ic(v) / BETA);
        assert!(gummel_figures(&kit(), &card_on_fit, 25.0).is_err());
        let kit_on_fit = forward(&bench::gummel_fit_grid(), kit_ic, |v| kit_ic(v) / BETA);
        assert!(gummel_figures(&kit_on_fit, &card(), 25.0).is_err());
        assert!(gummel_figures(&kit(), &card(), 50.0).is_err());
    }

    #[test]
    fn a_card_on_the_unseen_grid_alone_or_one_point_short_or_long_of_the_card_grid_fails() {
        // the old card grid 0.205..1.195 V, then 0.205..1.285 V and 0.205..1.305 V
        let on = |grid: &[f64]| forward(grid, kit_ic, |v| kit_ic(v) / BETA);
        let card_grid = bench::gummel_card_grid();
        let longer: Vec<f64> = card_grid.iter().copied().chain([1.305]).collect();
        for grid in [bench::gummel_unseen_grid(), card_grid[..card_grid.len() - 1].to_vec(), longer] {
            let e = gummel_figures(&kit(), &on(&grid), 25.0).unwrap_err().0;
            assert!(e.contains("not run on the card's grid"), "{} points: {e}", grid.len());
        }

        // one point moved 1 mV
        let mut c = card();
        c.curves[0].veb[105] += 0.001;
        assert!(gummel_figures(&kit(), &c, 25.0).is_err());
    }

    #[test]
    fn a_card_ic_that_does_not_rise_or_does_not_reach_the_kit_is_a_miss_and_a_nan_fails() {
        // The window starts at 0.355 V, so the table starts at 0.255 V. IC not rising from the
        // table's first point is a miss, and from the point just outside it is not read.
        let mut c = card();
        scale(&mut c, "ic", 0.255, 20.0);
        let f = gummel_figures(&kit(), &c, 25.0).unwrap();
        assert!(f[2].name == "beta_err_pct" && f[2].value.is_nan() && f[2].at.contains("does not rise"), "{:?}", f[2]);
        let mut c = card();
        scale(&mut c, "ic", 0.245, 20.0);
        let f = gummel_figures(&kit(), &c, 25.0).unwrap();
        assert!(f[2].value.is_finite(), "{:?}", f[2]);

        // the kit's IC at 0.355 V below the card's whole table
        let c = forward(&bench::gummel_card_grid(), |v| kit_ic(v) * 1e4, |v| kit_ic(v) * 1e4 / BETA);
        let f = gummel_figures(&kit(), &c, 25.0).unwrap();
        assert!(f[2].value.is_nan() && f[2].at.contains("can't be read"), "{:?}", f[2]);

        // a card IB of zero leaves beta undefined, which no ngspice run of a card gives
        let mut c = card();
        let i = point(&c, 1.245);
        c.curves[0].ib[i] = 0.0;
        let e = gummel_figures(&kit(), &c, 25.0).unwrap_err().0;
        assert!(e.contains("the card's") && e.contains("VEB = 1.245 V"), "{e}");

        // garbled inside the window, above the sweep where only the beta table reads it, and
        // below the table where nothing reads it
        for v in [0.505, 1.245, 0.205] {
            for what in ["ic", "ib"] {
                let mut c = card();
                let i = point(&c, v);
                match what {
                    "ic" => c.curves[0].ic[i] = f64::NAN,
                    _ => c.curves[0].ib[i] = f64::NAN,
                }
                assert!(gummel_figures(&kit(), &c, 25.0).is_err(), "{what} at {v}");
            }
        }

        // a kit NaN in the window, and below the floor where it would drop out of the window
        for (what, v) in [("ic", 0.355), ("ic", 0.205), ("ib", 1.195)] {
            let mut k = kit();
            let i = point(&k, v);
            match what {
                "ic" => k.curves[0].ic[i] = f64::NAN,
                _ => k.curves[0].ib[i] = f64::NAN,
            }
            let e = gummel_figures(&k, &card(), 25.0).unwrap_err().0;
            assert!(e.contains("the kit's") && e.contains(&format!("VEB = {v:.3} V")), "{what} at {v}: {e}");
        }
    }

    #[test]
    fn card_points_above_the_sweep_are_never_judged_and_feed_beta_only_where_the_kit_needs_them() {
        // The card's IC ten times high at 1.245 V leaves IC and IB at zero on their 85 points. It
        // also makes the card's IC fall from 1.245 to 1.255 V, and the beta table holds every card
        // point from 0.255 to 1.295 V, so beta is a miss although no kit IC is read there.
        let mut c = card();
        scale(&mut c, "ic", 1.245, 10.0);
        let f = gummel_figures(&kit(), &c, 25.0).unwrap();
        assert!(f[..2].iter().all(|f| f.value.abs() < 1e-9 && f.points == 85), "{f:?}");
        assert!(f[2].value.is_nan() && f[2].at.contains("does not rise"), "{:?}", f[2]);

        // beta ten times high at 1.245 V through IB, the card's IC still rising: every figure stays
        // zero, because the kit's IC at 1.195 V equals the card's IC at 1.195 V
        let mut c = card();
        scale(&mut c, "ib", 1.245, 0.1);
        let f = gummel_figures(&kit(), &c, 25.0).unwrap();
        assert!(f.iter().all(|f| f.value.abs() < 1e-9 && f.points == 85), "{f:?}");

        // A card 45 mV late (IC = kit_ic(VEB - 0.045)) meets the kit's IC at 1.195 V at its own
        // 1.240 V, halfway in ln IC between 1.235 and 1.245 V, so beta reads (100 + 1000) / 2 = 550
        // against 100 (450 percent). Without the scale it reads 100. IC is 1 - exp(-1.8) = 83.470
        // percent low either way.
        let late = || forward(&bench::gummel_card_grid(), |v| kit_ic(v - 0.045), |v| kit_ic(v - 0.045) / BETA);
        let f = gummel_figures(&kit(), &late(), 25.0).unwrap();
        assert!(f[2].value.abs() < 1e-6 && (f[0].value - 83.4701).abs() < 1e-3, "{f:?}");
        let mut c = late();
        scale(&mut c, "ib", 1.245, 0.1);
        let f = gummel_figures(&kit(), &c, 25.0).unwrap();
        assert!((f[2].value - 450.0).abs() < 1e-6 && f[2].at.contains("kit VEB = 1.195 V"), "{:?}", f[2]);
        assert!((f[0].value - 83.4701).abs() < 1e-3 && f[0].points == 85, "{:?}", f[0]);
    }

    #[test]
    fn the_beta_table_reaches_the_kit_top_ic_through_the_points_above_the_sweep() {
        // The card's IC and IB are 1 percent low everywhere, and its beta is 110 at 1.205 V. The
        // kit's IC at 1.195 V lies ln(1 / 0.99) / 0.4 = 0.025126 of the way from the card's 1.195 V
        // to its 1.205 V in ln IC, so beta reads 100 + 10 * 0.025126 = 100.2513 (0.2513 percent).
        let mut c = forward(&bench::gummel_card_grid(), |v| 0.99 * kit_ic(v), |v| 0.99 * kit_ic(v) / BETA);
        scale(&mut c, "ib", 1.205, 1.0 / 1.1);
        let f = gummel_figures(&kit(), &c, 25.0).unwrap();
        assert!((f[0].value - 1.0).abs() < 1e-9 && (f[1].value - 1.0).abs() < 1e-9, "{f:?}");
        assert!((f[2].value - 0.251258).abs() < 1e-5 && f[2].at.contains("kit VEB = 1.195 V"), "{:?}", f[2]);

        // the same table cut at 1.195 V does not reach the kit's IC there
        let curve = &c.curves[0];
        let table: Vec<usize> = (0..curve.veb.len()).filter(|&i| curve.veb[i] >= 0.255 - 1e-9).collect();
        let beta = |i: &usize| curve.ic[*i] / curve.ib[*i];
        let (ic, b): (Vec<f64>, Vec<f64>) = table.iter().map(|i| (curve.ic[*i], beta(i))).unzip();
        assert!(interp_log_x(&ic[..95], &b[..95], kit_ic(1.195)).is_err());
        assert!((interp_log_x(&ic[..96], &b[..96], kit_ic(1.195)).unwrap() - 100.2513).abs() < 1e-4);

        // The table's top, 1.295 V, is 4 e-folds of IC above 1.195 V. A card IC low by exp(-3.9)
        // still reaches the kit's, and one low by exp(-4.1) does not, a miss.
        for (by, reaches) in [((-3.9f64).exp(), true), ((-4.1f64).exp(), false)] {
            let c = forward(&bench::gummel_card_grid(), |v| by * kit_ic(v), |v| by * kit_ic(v) / BETA);
            let f = gummel_figures(&kit(), &c, 25.0).unwrap();
            assert_eq!(f[2].value.is_finite(), reaches, "{by}: {:?}", f[2]);
            if reaches {
                assert!(f[2].value.abs() < 1e-6, "{:?}", f[2]);
            } else {
                assert!(f[2].at.contains("can't be read"), "{:?}", f[2]);
            }
        }
    }

    #[test]
    fn a_card_not_run_on_the_unseen_grid_fails() {
        let fit = bench::cv_fit_grid();
        let s = CvSweep { v: fit.clone(), c: vec![1e-15; fit.len()] };
        let cv = Cv { cbe: s.clone(), cbc: s };
        assert!(cv_figures(&cv, &cv).is_err());

        // every point on the grid, but one repeated and another missing
        let mut v = bench::cv_unseen_grid();
        v[1] = v[0];
        let s = CvSweep { v: v.clone(), c: vec![1e-15; v.len()] };
        let kit = CvSweep { v: bench::cv_all_grid(), c: vec![1e-15; bench::cv_all_grid().len()] };
        assert!(cv_figures(&Cv { cbe: kit.clone(), cbc: kit }, &Cv { cbe: s.clone(), cbc: s }).is_err());
    }

    // -------------------------------------------------------------------------
    // Saturation figures
    // -------------------------------------------------------------------------

    const SAT_IB: f64 = 1e-7;

    // IE crosses zero at VEB = 0.5 V and equals IB at 0.4 and 0.6 V
    fn sat_ie(v: f64) -> f64 {
        SAT_IB * ((v - 0.5) / 0.1).powi(3)
    }

    fn saturation(ve: &[f64]) -> Gummel {
        let veb: Vec<f64> = ve.iter().map(|v| v + bench::SATURATION_VCB).collect();
        let ie: Vec<f64> = veb.iter().map(|v| sat_ie(*v)).collect();
        let ib = vec![SAT_IB; veb.len()];
        let ic = ie.iter().map(|e| e - SAT_IB).collect();
        Gummel { curves: vec![GummelCurve { temp: 25.0, vcb: bench::SATURATION_VCB, veb, ie, ib, ic }] }
    }

    fn sat_scale(g: &mut Gummel, what: &str, veb: f64, by: f64) {
        let c = &mut g.curves[0];
        let i = c.veb.iter().position(|x| (x - veb).abs() < 1e-6).unwrap();
        match what {
            "ic" => c.ic[i] *= by,
            "ie" => c.ie[i] *= by,
            "ib" => c.ib[i] *= by,
            _ => unreachable!(),
        }
    }

    fn sat_figures(card: &Gummel) -> Vec<Figure> {
        saturation_figures(&saturation(&bench::saturation_all_ve()), card, 25.0).unwrap()
    }

    #[test]
    fn o5_ic_counts_only_where_it_is_at_least_ib_on_either_side() {
        // VEB 0.455 V: IE = -9.1e-9 A, so abs(IC) = 1.09e-7 >= IB and IC counts. VEB 0.555 V:
        // IE = +1.7e-8 A, abs(IC) = 8.3e-8 < IB, a small difference, so it does not.
        let card = || saturation(&bench::saturation_card_ve());
        let ic = |c: &Gummel| sat_figures(c).into_iter().filter(|f| f.at.contains(" IC ")).collect::<Vec<_>>();
        let mut c = card();
        sat_scale(&mut c, "ic", 0.555, 1.5);
        sat_scale(&mut c, "ic", 0.455, 1.02);
        let f = ic(&c);
        assert!(f.len() == 1 && (f[0].value - 2.0).abs() < 1e-9 && f[0].at.contains("VEB = 0.455 V"), "{f:?}");

        // the other way round: the large error where IC counts
        let mut c = card();
        sat_scale(&mut c, "ic", 0.455, 1.5);
        sat_scale(&mut c, "ic", 0.555, 1.02);
        let f = ic(&c);
        assert!((f[0].value - 50.0).abs() < 1e-9 && f[0].at.contains("VEB = 0.455 V"), "{f:?}");

        // IC's points: VEB -0.295..0.495 V where IE <= 0 (80), none from 0.505 to 0.625 V, and
        // again 0.635..1.695 V where IE >= 2 IB (107)
        assert_eq!(f[0].points, 187);
    }

    #[test]
    fn ie_counts_only_where_it_is_at_least_ib_and_ib_everywhere() {
        // abs(IE) >= IB at VEB <= 0.4 V and >= 0.6 V: 70 + 110 points of the card's 200
        let mut c = saturation(&bench::saturation_card_ve());
        sat_scale(&mut c, "ie", 0.505, 3.0);
        sat_scale(&mut c, "ie", 0.605, 1.03);
        sat_scale(&mut c, "ib", 0.505, 1.04);
        let f = sat_figures(&c);
        let ie = f.iter().find(|f| f.at.contains(" IE ")).unwrap();
        assert!(ie.name == "ic_err_pct" && (ie.value - 3.0).abs() < 1e-9 && ie.at.contains("VEB = 0.605 V") && ie.points == 180, "{ie:?}");
        let ib = f.iter().find(|f| f.name == "ib_err_pct").unwrap();
        assert!((ib.value - 4.0).abs() < 1e-9 && ib.points == 200, "{ib:?}");
    }

    #[test]
    fn the_worst_saturation_point_is_picked_first_and_last_in_each_window() {
        // IB, IC and IE all run from VEB = -0.295 V to 1.695 V, 5 percent at the worst end and 2
        // at the other
        for (what, label) in [("ib", " IB at"), ("ic", " IC at"), ("ie", " IE at")] {
            for (worst, other) in [(-0.295, 1.695), (1.695, -0.295)] {
                let mut c = saturation(&bench::saturation_card_ve());
                sat_scale(&mut c, what, worst, 1.05);
                sat_scale(&mut c, what, other, 1.02);
                let f = sat_figures(&c);
                let f = f.iter().find(|f| f.at.contains(label)).unwrap();
                assert!((f.value - 5.0).abs() < 1e-9 && f.at.contains(&format!("VEB = {worst:.3} V")), "{what} {worst}: {f:?}");
            }
        }
    }

    #[test]
    fn h8_a_kit_ic_not_positive_above_the_window_edge_fails_and_just_below_it_does_not() {
        let card = saturation(&bench::saturation_card_ve());
        let with_ic = |veb: f64, ic: f64| {
            let mut kit = saturation(&bench::saturation_all_ve());
            let i = point_of(&kit, veb);
            kit.curves[0].ic[i] = ic;
            saturation_figures(&kit, &card, 25.0)
        };

        // IC exactly 0 and negative, at 0.705 V and at 0.695 V. At 0.695 V abs(IC) < IB, so IC
        // is not judged there and its points drop from 187 to 186.
        for ic in [0.0, -0.5 * SAT_IB] {
            let e = with_ic(0.705, ic).unwrap_err().0;
            assert!(e.contains("VEB = 0.705 V") && e.contains("H8"), "{ic}: {e}");
            let f = with_ic(0.695, ic).unwrap();
            let n = f.iter().find(|f| f.at.contains(" IC at")).unwrap().points;
            assert_eq!(n, 186, "{ic}");
        }

        // the smallest positive IC at 0.705 V passes
        assert!(with_ic(0.705, f64::MIN_POSITIVE).is_ok());

        // IE is judged at each of the 100 points above 0.70 V
        let kit = saturation(&bench::saturation_all_ve()).curves[0].select(&bench::saturation_unseen_veb());
        let all: Vec<usize> = (0..kit.veb.len()).collect();
        let (_, ie) = saturation_points(&kit, &all);
        let above: Vec<usize> = all.iter().copied().filter(|&i| kit.veb[i] > SATURATION_WINDOW_VEB).collect();
        assert_eq!(above.len(), 100);
        assert!(above.iter().all(|i| ie.contains(i)));
    }

    #[test]
    fn o5_a_point_at_abs_ic_equal_to_abs_ib_counts_and_just_below_does_not() {
        // At VEB = 0.505 V the kit's IC is set to -IB exactly, then to -IB (1 - 1e-9); the card's
        // IC there is 10% off.
        let card = saturation(&bench::saturation_card_ve());
        let j = point_of(&card, 0.505);
        for (by, counts) in [(1.0, true), (1.0 - 1e-9, false)] {
            let mut kit = saturation(&bench::saturation_all_ve());
            let c = &mut kit.curves[0];
            let i = c.veb.iter().position(|x| (x - 0.505).abs() < 1e-6).unwrap();
            c.ic[i] = -SAT_IB * by;
            let mut card = card.clone();
            card.curves[0].ic[j] = c.ic[i] * 1.1;
            let f = saturation_figures(&kit, &card, 25.0).unwrap();
            let ic = f.iter().find(|f| f.at.contains(" IC ")).unwrap();
            assert_eq!((ic.value - 10.0).abs() < 1e-6, counts, "{by}: {ic:?}");
        }
    }

    fn point_of(g: &Gummel, veb: f64) -> usize {
        g.curves[0].veb.iter().position(|x| (x - veb).abs() < 1e-6).unwrap()
    }

    #[test]
    fn a_saturation_card_off_the_unseen_points_or_garbled_fails() {
        let kit = saturation(&bench::saturation_all_ve());
        let off: Vec<f64> = bench::saturation_card_ve().iter().map(|v| v + 0.005).collect();
        assert!(saturation_figures(&kit, &saturation(&off), 25.0).is_err());
        let mut c = saturation(&bench::saturation_card_ve());
        c.curves[0].ie[7] = f64::NAN;
        assert!(saturation_figures(&kit, &c, 25.0).is_err());
        let short = saturation(&bench::saturation_card_ve()[..50]);
        assert!(saturation_figures(&saturation(&bench::saturation_card_ve()[..40]), &short, 25.0).is_err());
        assert!(saturation_figures(&kit, &c, 50.0).is_err());

        // one point past either end, VEB = -0.305 V and 1.705 V
        for extra in [-0.805, 1.205] {
            let mut ve = bench::saturation_card_ve();
            ve.push(extra);
            let e = saturation_figures(&kit, &saturation(&ve), 25.0).unwrap_err().0;
            assert!(e.contains("not run on every unseen point"), "{extra}: {e}");
        }

        // a card IC where it is not judged (0.555 V), and the kit's at the top
        let mut c = saturation(&bench::saturation_card_ve());
        let i = point_of(&c, 0.555);
        c.curves[0].ic[i] = f64::NAN;
        assert!(saturation_figures(&kit, &c, 25.0).is_err());
        for what in ["ie", "ib", "ic"] {
            let mut k = kit.clone();
            let i = point_of(&k, 1.695);
            match what {
                "ie" => k.curves[0].ie[i] = f64::NAN,
                "ib" => k.curves[0].ib[i] = f64::NAN,
                _ => k.curves[0].ic[i] = f64::NAN,
            }
            let e = saturation_figures(&k, &saturation(&bench::saturation_card_ve()), 25.0).unwrap_err().0;
            assert!(e.contains("the kit's") && e.contains("VEB = 1.695 V"), "{what}: {e}");
        }
    }

    #[test]
    fn a_saturation_card_on_the_old_window_fails() {
        let old: Vec<f64> = bench::saturation_card_ve().into_iter().filter(|v| *v <= 0.195 + 1e-9).collect();
        assert_eq!(old.len(), 100);
        let f = saturation_figures(&saturation(&bench::saturation_all_ve()), &saturation(&old), 25.0);
        assert!(f.is_err(), "a saturation card on the old window (VEB up to 0.695 V) was judged: {f:?}");
    }

    // -------------------------------------------------------------------------
    // Early and output figures
    // -------------------------------------------------------------------------

    fn early_curve(veb: f64, by: &[(usize, f64)]) -> bench::EarlyCurve {
        let vcb: Vec<f64> = bench::early_vb_grid().iter().map(|v| -v).collect();
        let mut ic: Vec<f64> = vcb.iter().map(|v| 1e-6 * (1.0 - v / 100.0)).collect();
        for (i, f) in by {
            ic[*i] *= f;
        }
        let ib = vec![1e-7; vcb.len()];
        let ie = ic.iter().map(|c| c + 1e-7).collect();
        bench::EarlyCurve { veb, vcb, ie, ib, ic }
    }

    fn early_kit() -> Early {
        Early { curves: [0.60, 0.65, 0.70].iter().map(|v| early_curve(*v, &[])).collect() }
    }

    #[test]
    fn early_ic_is_judged_at_every_vcb_and_the_worst_is_picked_in_both_orders() {
        for (worst, other) in [(0, 80), (80, 0)] {
            let card = Early { curves: vec![early_curve(0.65, &[(worst, 1.04), (other, 0.99)])] };
            let f = early_figures(&early_kit(), &card).unwrap();
            assert!(f.len() == 1 && f[0].name == "ic_err_pct" && (f[0].value - 4.0).abs() < 1e-9 && f[0].points == 81, "{f:?}");
            let vcb = -(worst as f64) * 0.05;
            assert!(f[0].at.contains(&format!("VCB = {vcb:.3} V")) && f[0].at.contains("VEB = 0.650 V"), "{}", f[0].at);
        }
    }

    #[test]
    fn an_early_card_at_a_fit_veb_or_on_other_vcb_points_or_missing_from_the_kit_fails() {
        assert!(early_figures(&early_kit(), &Early { curves: vec![early_curve(0.60, &[])] }).is_err());
        let mut c = early_curve(0.65, &[]);
        c.vcb[3] -= 0.01;
        assert!(early_figures(&early_kit(), &Early { curves: vec![c] }).is_err());
        assert!(early_figures(&early_kit(), &Early { curves: vec![early_curve(0.75, &[])] }).is_err());
        let mut c = early_curve(0.65, &[]);
        c.ic[5] = f64::NAN;
        assert!(early_figures(&early_kit(), &Early { curves: vec![c] }).is_err());
    }

    /// IC = IB (VEC - 0.21 V) / 0.06 V reaches IB at VEC = 0.27 V
    fn output_curve(ib: f64) -> bench::OutputCurve {
        let vec = bench::output_vec_grid();
        let veb: Vec<f64> = (0..vec.len()).map(|i| 0.60 + 0.002 * i as f64).collect();
        let ic: Vec<f64> = vec.iter().map(|v| ib * (v - 0.21) / 0.06).collect();
        let ie = ic.iter().map(|c| c + ib).collect();
        bench::OutputCurve { ib_forced: ib, vec, veb, ie, ib: vec![ib; 101], ic }
    }

    fn output_kit() -> Output {
        Output { curves: [10e-9, 30e-9, 100e-9].iter().map(|i| output_curve(*i)).collect() }
    }

    fn scaled(what: &str, i: usize, by: f64) -> bench::OutputCurve {
        let mut c = output_curve(30e-9);
        match what {
            "ic" => c.ic[i] *= by,
            "ie" => c.ie[i] *= by,
            _ => unreachable!(),
        }
        c
    }

    fn output(card: bench::OutputCurve, vec_min: f64) -> Vec<Figure> {
        output_figures(&output_kit(), &Output { curves: vec![card] }, vec_min).unwrap()
    }

    #[test]
    fn output_ic_counts_where_it_is_at_least_ib_and_ie_stands_in_below() {
        // From VEC = 0.2 V: IC at 0.20 V (index 4) is -0.17 IB and at 0.25 V 0.67 IB, small
        // differences, so IE is judged there; IC from 0.30 V (index 6) on, 95 points.
        let f = output(scaled("ic", 4, 2.0), OUTPUT_VEC_MIN);
        assert!(f.len() == 2 && f.iter().all(|f| f.value.abs() < 1e-9), "{f:?}");
        assert_eq!((f[0].points, f[1].points), (95, 2));
        let f = output(scaled("ie", 4, 1.06), OUTPUT_VEC_MIN);
        assert!((f[1].value - 6.0).abs() < 1e-9 && f[1].at.contains("IE at VEC = 0.200 V") && f[1].at.contains("IB = 30 nA"), "{f:?}");
        let f = output(scaled("ic", 6, 1.03), OUTPUT_VEC_MIN);
        assert!((f[0].value - 3.0).abs() < 1e-9 && f[0].at.contains("IC at VEC = 0.300 V"), "{f:?}");

        // the worst IC first and last
        for (worst, other) in [(6, 100), (100, 6)] {
            let mut c = scaled("ic", worst, 1.04);
            c.ic[other] *= 1.01;
            let f = output(c, OUTPUT_VEC_MIN);
            assert!((f[0].value - 4.0).abs() < 1e-9 && f[0].at.contains(&format!("VEC = {:.3} V", worst as f64 * 0.05)), "{f:?}");
        }

        // the worst IE first and last, at 0.20 and 0.25 V
        for (worst, other) in [(4, 5), (5, 4)] {
            let mut c = scaled("ie", worst, 1.04);
            c.ie[other] *= 1.01;
            let f = output(c, OUTPUT_VEC_MIN);
            assert!((f[1].value - 4.0).abs() < 1e-9 && f[1].at.contains(&format!("IE at VEC = {:.3} V", worst as f64 * 0.05)), "{f:?}");
        }
    }

    #[test]
    fn output_points_just_below_the_lowest_vec_do_not_count() {
        // From VEC = 0.2 V (index 4): IE at 0.20 and 0.25 V, IC from 0.30 V on
        let f = output(scaled("ie", 3, 1.5), OUTPUT_VEC_MIN);
        assert!(f.len() == 2 && f.iter().all(|f| f.value.abs() < 1e-9), "{f:?}");
        let f = output(scaled("ie", 4, 1.5), OUTPUT_VEC_MIN);
        assert!((f[1].value - 50.0).abs() < 1e-9 && f[1].at.contains("IE at VEC = 0.200 V"), "{f:?}");
    }

    #[test]
    fn a_wrong_or_garbled_output_curve_fails() {
        let kit = output_kit();
        assert!(output_figures(&kit, &Output { curves: vec![output_curve(10e-9)] }, OUTPUT_VEC_MIN).is_err());
        assert!(output_figures(&kit, &Output { curves: vec![output_curve(300e-9)] }, OUTPUT_VEC_MIN).is_err());
        let mut c = output_curve(30e-9);
        c.vec.pop();
        assert!(output_figures(&kit, &Output { curves: vec![c] }, OUTPUT_VEC_MIN).is_err());
        let mut c = output_curve(30e-9);
        c.ie[50] = f64::NAN;
        assert!(output_figures(&kit, &Output { curves: vec![c] }, OUTPUT_VEC_MIN).is_err());
        assert!(output_figures(&kit, &Output { curves: vec![output_curve(30e-9)] }, 5.1).is_err());
    }
}
