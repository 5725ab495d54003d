// =============================================================================
// playback.rs    Card against kit on unseen bias points
// =============================================================================

use crate::bench::{self, Cv, CvSweep};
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
        if c.v.len() != unseen.len() || !c.v.iter().all(|x| bench::on_grid(*x, &unseen)) {
            return crate::cant!("the card's {curve} was not run on the unseen grid");
        }

        // worst point
        let (value, i) = worst_rel_err_pct(&at_points(k, &c.v)?, &c.c)?;
        out.push(Figure { name: name.to_string(), value, at: format!("{curve} at {vname} = {:.3} V", c.v[i]), points: c.v.len() });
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

    #[test]
    fn a_card_not_run_on_the_unseen_grid_fails() {
        let fit = bench::cv_fit_grid();
        let s = CvSweep { v: fit.clone(), c: vec![1e-15; fit.len()] };
        let cv = Cv { cbe: s.clone(), cbc: s };
        assert!(cv_figures(&cv, &cv).is_err());
    }
}
