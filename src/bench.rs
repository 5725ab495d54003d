// =============================================================================
// bench.rs    Bias grids, bench sessions and their curves
// =============================================================================

use crate::deck;
use crate::error::CantRun;
use crate::ngspice::{Plot, PlotExpect, PlotKind, Session, RAW_NAME};

pub const CV_FREQ: f64 = 1e6;
pub const CV_TEMP: f64 = 25.0;

/// ngspice's seed in the deterministic sections
pub const SEED: u64 = 1;

// -----------------------------------------------------------------------------
// Grids
// -----------------------------------------------------------------------------

// The fit grids sit on multiples of their step and the unseen grids half a step off, so the two
// are disjoint by construction. Grids are built in integer millivolts to keep that exact.
fn grid_mv(lo: i32, hi: i32, step: usize) -> Vec<f64> {
    (lo..=hi).step_by(step).map(|mv| mv as f64 / 1000.0).collect()
}

/// -1.000..+0.400 V in 50 mV steps
pub fn cv_fit_grid() -> Vec<f64> {
    grid_mv(-1000, 400, 50)
}

/// the 25 mV offsets, -0.975..+0.375 V
pub fn cv_unseen_grid() -> Vec<f64> {
    grid_mv(-975, 375, 50)
}

/// both grids, for the kit's session
pub fn cv_all_grid() -> Vec<f64> {
    let mut all = cv_fit_grid();
    all.extend(cv_unseen_grid());
    all.sort_by(|a, b| a.total_cmp(b));
    all
}

/// to the microvolt
pub fn on_grid(v: f64, grid: &[f64]) -> bool {
    grid.iter().any(|g| (g - v).abs() < 1e-6)
}

// -----------------------------------------------------------------------------
// C(V) bench
// -----------------------------------------------------------------------------

/// `models` loads the kit's section, signoff's header or the card, and `subckt` is instantiated.
pub fn cv_session(models: &str, subckt: &str, v: &[f64], label: String) -> Result<Session, CantRun> {
    let vb: Vec<f64> = v.iter().map(|x| if *x == 0.0 { 0.0 } else { -x }).collect();
    let vars = [
        ("SUBCKT", subckt.to_string()),
        ("MODELS", models.to_string()),
        ("RAW", RAW_NAME.to_string()),
        ("VEB_LIST", deck::volts(v)),
        ("VB_LIST", deck::volts(&vb)),
    ];
    let mut expect = Vec::new();
    for x in v {
        expect.push(PlotExpect { kind: PlotKind::Op, points: 1, checks: vec![("v(ntemp)".into(), vec![CV_TEMP]), ("v(e1)".into(), vec![*x]), ("v(b1)".into(), vec![0.0])] });
        expect.push(PlotExpect { kind: PlotKind::Ac, points: 1, checks: vec![("frequency".into(), vec![CV_FREQ])] });
    }
    for b in &vb {
        expect.push(PlotExpect { kind: PlotKind::Op, points: 1, checks: vec![("v(ntemp)".into(), vec![CV_TEMP]), ("v(b2)".into(), vec![*b]), ("v(e2)".into(), vec![*b])] });
        expect.push(PlotExpect { kind: PlotKind::Ac, points: 1, checks: vec![("frequency".into(), vec![CV_FREQ])] });
    }
    deck::session(deck::CV, &vars, SEED, expect, label)
}

#[derive(Debug, Clone, PartialEq)]
pub struct CvSweep {
    pub v: Vec<f64>,
    pub c: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cv {
    pub cbe: CvSweep,
    pub cbc: CvSweep,
}

fn imag(plot: &Plot, name: &str) -> Result<f64, CantRun> {
    match plot.vector(name) {
        Some(v) if v.len() == 1 && v[0].1.is_finite() => Ok(v[0].1),
        _ => crate::cant!("the C(V) plot has no single finite value of {name}"),
    }
}

/// A capacitance that is not positive is an error, never a data point.
pub fn cv_read(plots: &[Plot], v: &[f64]) -> Result<Cv, CantRun> {
    if plots.len() != 4 * v.len() {
        return crate::cant!("the C(V) session gave {} plots for {} bias points (4 each expected)", plots.len(), v.len());
    }
    let w = 2.0 * std::f64::consts::PI * CV_FREQ;
    let (mut cbe, mut cbc) = (Vec::new(), Vec::new());
    for i in 0..v.len() {
        let ac1 = &plots[2 * i + 1];
        cbe.push(imag(ac1, "i(ve1)")? / w);
        let ac2 = &plots[2 * v.len() + 2 * i + 1];
        cbc.push((-imag(ac2, "i(vb2)")? - imag(ac2, "i(ve2)")?) / w);
    }
    for (name, c) in [("CBE", &cbe), ("CBC", &cbc)] {
        if let Some(i) = c.iter().position(|x| !(x.is_finite() && *x > 0.0)) {
            return crate::cant!("{name} at {:.3} V is {:e} F, not a positive capacitance", v[i], c[i]);
        }
    }
    Ok(Cv { cbe: CvSweep { v: v.to_vec(), c: cbe }, cbc: CvSweep { v: v.to_vec(), c: cbc } })
}

pub fn select(s: &CvSweep, grid: &[f64]) -> CvSweep {
    let keep: Vec<usize> = (0..s.v.len()).filter(|&i| on_grid(s.v[i], grid)).collect();
    CvSweep { v: keep.iter().map(|&i| s.v[i]).collect(), c: keep.iter().map(|&i| s.c[i]).collect() }
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fit_and_unseen_points_are_disjoint_and_cover_the_range() {
        let (fit, unseen) = (cv_fit_grid(), cv_unseen_grid());
        assert_eq!((fit.len(), unseen.len()), (29, 28));
        assert!(unseen.iter().all(|v| !on_grid(*v, &fit)));
        assert!(fit.iter().all(|v| !on_grid(*v, &unseen)));
        assert_eq!((fit[0], *fit.last().unwrap()), (-1.0, 0.4));
        assert_eq!((unseen[0], *unseen.last().unwrap()), (-0.975, 0.375));
        assert_eq!(cv_all_grid().len(), 57);
    }

    #[test]
    fn the_session_asks_for_two_plots_a_point_on_each_sweep() {
        let s = cv_session(".include x", "dev", &[-1.0, 0.0, 0.4], "t".into()).unwrap();
        assert_eq!(s.expect.len(), 12);
        assert!(s.deck.contains("foreach veb -1.000 0.000 0.400"));
        assert!(s.deck.contains("foreach vb 1.000 0.000 -0.400"));
        assert!(!s.deck.contains("{{"));
    }
}

#[cfg(test)]
mod read_tests {
    use super::*;

    fn ac(ie: f64, ib: f64, ie2: f64) -> Plot {
        Plot {
            name: "AC Analysis".into(),
            complex: true,
            vars: vec!["frequency".into(), "i(ve1)".into(), "i(vb2)".into(), "i(ve2)".into()],
            data: vec![vec![(CV_FREQ, 0.0)], vec![(0.0, ie)], vec![(0.0, ib)], vec![(0.0, ie2)]],
        }
    }

    fn op() -> Plot {
        Plot { name: "Operating Point".into(), complex: false, vars: vec!["v(ntemp)".into()], data: vec![vec![(CV_TEMP, 0.0)]] }
    }

    #[test]
    fn capacitances_are_read_with_their_signs() {
        // Hand calculation: Im i(ve1) = w * 1 fF gives CBE = 1 fF; -Im i(vb2) - Im i(ve2) = w * 3 fF
        // gives CBC = 3 fF. A swapped sign would give a negative capacitance and fail.
        let w = 2.0 * std::f64::consts::PI * CV_FREQ;
        let plots = vec![op(), ac(w * 1e-15, 0.0, 0.0), op(), ac(0.0, -w * 5e-15, w * 2e-15)];
        let cv = cv_read(&plots, &[0.0]).unwrap();
        assert!((cv.cbe.c[0] - 1e-15).abs() < 1e-24 && (cv.cbc.c[0] - 3e-15).abs() < 1e-24, "{cv:?}");
    }

    #[test]
    fn a_wrong_plot_count_or_a_capacitance_that_is_not_positive_fails() {
        let w = 2.0 * std::f64::consts::PI * CV_FREQ;
        assert!(cv_read(&[op(), ac(w * 1e-15, 0.0, 0.0)], &[0.0]).is_err());
        assert!(cv_read(&[op(), ac(-w * 1e-15, 0.0, 0.0), op(), ac(0.0, -w * 5e-15, w * 2e-15)], &[0.0]).is_err());
        assert!(cv_read(&[op(), ac(w * 1e-15, 0.0, 0.0), op(), ac(0.0, w * 5e-15, w * 2e-15)], &[0.0]).is_err());
    }
}
