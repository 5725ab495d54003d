//! Regression and maximum-correlation search: the straight-line fit of the flow's direct methods
//! and the search of the one parameter (VJ in step 2, NE in step 4, NKF in step 6) that makes
//! the line straightest.

/// A least-squares straight line y = slope x + intercept, with its correlation coefficient r.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Line {
    pub slope: f64,
    pub intercept: f64,
    pub r: f64,
    pub n: usize,
}

/// Ordinary least squares. Fewer than 3 points, unequal lengths, a non-finite value or no spread
/// in x or y is an Err.
pub fn regress(x: &[f64], y: &[f64]) -> Result<Line, String> {
    if x.len() != y.len() {
        return Err(format!("regression: {} x values but {} y values", x.len(), y.len()));
    }
    let n = x.len();
    if n < 3 {
        return Err(format!("regression: {n} points, at least 3 needed"));
    }
    if let Some(i) = (0..n).find(|&i| !x[i].is_finite() || !y[i].is_finite()) {
        return Err(format!("regression: non-finite point {i} ({}, {})", x[i], y[i]));
    }
    if x.iter().all(|&v| v == x[0]) {
        return Err(format!("regression: no spread in x (all {})", x[0]));
    }
    if y.iter().all(|&v| v == y[0]) {
        return Err(format!("regression: no spread in y (all {})", y[0]));
    }
    // Two passes: means first, then centred sums, so that r near +-1 keeps its digits.
    let nf = n as f64;
    let mx = x.iter().sum::<f64>() / nf;
    let my = y.iter().sum::<f64>() / nf;
    let (mut sxx, mut syy, mut sxy) = (0.0, 0.0, 0.0);
    for (&xi, &yi) in x.iter().zip(y) {
        let (dx, dy) = (xi - mx, yi - my);
        sxx += dx * dx;
        syy += dy * dy;
        sxy += dx * dy;
    }
    if sxx == 0.0 || syy == 0.0 {
        return Err("regression: no spread left after centring".into());
    }
    let slope = sxy / sxx;
    let r = (sxy / (sxx.sqrt() * syy.sqrt())).clamp(-1.0, 1.0);
    Ok(Line { slope, intercept: my - slope * mx, r, n })
}

/// The best point of a one-dimensional search.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Peak {
    pub x: f64,
    pub value: f64,
    /// The maximum lies on lo, on hi or on the edge of the region where f is defined: the search
    /// found no interior maximum, so the parameter is undecided.
    pub at_bound: bool,
    /// Calls of f.
    pub evaluations: usize,
}

/// The x in [lo, hi] that maximises f (None = f undefined there), by a grid of `grid` points and then
/// `refine` golden-section steps in the bracket around the best grid point. Limits are counts, never
/// seconds. A maximum on lo or hi (at_bound) means the search is undecided; no defined point is Err.
///
/// A non-finite value counts as undefined. The grid includes lo and hi; `grid` >= 2. The refinement
/// also stops when the bracket is narrower than sqrt(machine epsilon) * (hi - lo): below that, f's
/// rounding decides a smooth maximum, not f. The result is the best of all evaluated points; it
/// costs at most `grid + refine + 2` evaluations.
pub fn max_search<F: Fn(f64) -> Option<f64>>(f: F, lo: f64, hi: f64, grid: usize, refine: usize) -> Result<Peak, String> {
    if !(lo.is_finite() && hi.is_finite() && lo < hi) {
        return Err(format!("search: interval {lo}..{hi} is not a finite interval with lo < hi"));
    }
    if grid < 2 {
        return Err(format!("search: grid of {grid} points, at least 2 needed"));
    }
    let mut evaluations = 0usize;
    let mut eval = |x: f64| -> Option<f64> {
        evaluations += 1;
        f(x).filter(|v| v.is_finite())
    };
    let step = (hi - lo) / (grid - 1) as f64;
    let xs: Vec<f64> = (0..grid).map(|i| if i == grid - 1 { hi } else { lo + step * i as f64 }).collect();
    let vs: Vec<Option<f64>> = xs.iter().map(|&x| eval(x)).collect();
    let mut best: Option<(usize, f64)> = None;
    for (i, v) in vs.iter().enumerate() {
        if let Some(v) = *v {
            if best.is_none_or(|(_, b)| v > b) {
                best = Some((i, v));
            }
        }
    }
    let Some((i, v)) = best else {
        return Err(format!("search: f is undefined on all {grid} grid points of {lo}..{hi}"));
    };
    // A side of the bracket is a bound when it is lo/hi or when f is undefined beyond the best point.
    let left_bound = i == 0 || vs[i - 1].is_none();
    let right_bound = i == grid - 1 || vs[i + 1].is_none();
    let (mut a, mut b) = (xs[i.saturating_sub(1)], xs[(i + 1).min(grid - 1)]);
    let (mut bx, mut bv) = (xs[i], v);
    // Whether each end of the bracket is still lo/hi or a point where f is undefined.
    let (mut a_open, mut b_open) = (left_bound, right_bound);
    if refine > 0 {
        let g = (5f64.sqrt() - 1.0) / 2.0;
        let val = |o: Option<f64>| o.unwrap_or(f64::NEG_INFINITY);
        let mut c = b - g * (b - a);
        let mut d = a + g * (b - a);
        let mut fc = val(eval(c));
        let mut fd = val(eval(d));
        let tol = f64::EPSILON.sqrt() * (hi - lo);
        for _ in 0..refine {
            if b - a < tol {
                break;
            }
            for (x, fx) in [(c, fc), (d, fd)] {
                if fx > bv {
                    (bx, bv) = (x, fx);
                }
            }
            if fc > fd {
                b = d;
                b_open = fd == f64::NEG_INFINITY;
                d = c;
                fd = fc;
                c = b - g * (b - a);
                fc = val(eval(c));
            } else {
                a = c;
                a_open = fc == f64::NEG_INFINITY;
                c = d;
                fc = fd;
                d = a + g * (b - a);
                fd = val(eval(d));
            }
        }
        for (x, fx) in [(c, fc), (d, fd)] {
            if fx > bv {
                (bx, bv) = (x, fx);
            }
        }
    }
    // The final bracket still ends on lo, hi or an undefined point: the search converged onto a
    // bound, not onto an interior maximum.
    let at_bound = a_open || b_open;
    Ok(Peak { x: bx, value: bv, at_bound, evaluations })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn regress_exact_lines() {
        let x = [-2.0, -0.5, 1.0, 3.0, 7.5];
        for (m, q) in [(2.5, -1.25), (-0.3, 4.0)] {
            let y: Vec<f64> = x.iter().map(|v| m * v + q).collect();
            let l = regress(&x, &y).unwrap();
            assert!((l.slope - m).abs() < 1e-12 && (l.intercept - q).abs() < 1e-12, "{l:?}");
            assert!((l.r - m.signum()).abs() < 1e-12, "{l:?}");
            assert_eq!(l.n, 5);
        }
        // Noisy line: |r| strictly below 1.
        let l = regress(&[0.0, 1.0, 2.0, 3.0], &[0.0, 1.2, 1.8, 3.1]).unwrap();
        assert!(l.r > 0.9 && l.r < 1.0, "{l:?}");
    }

    #[test]
    fn regress_garbled_input_is_err() {
        let ok = [1.0, 2.0, 3.0];
        assert!(regress(&[1.0, 2.0], &[1.0, 2.0]).is_err(), "2 points");
        assert!(regress(&ok, &[1.0, 2.0]).is_err(), "unequal lengths");
        assert!(regress(&[1.0, f64::NAN, 3.0], &ok).is_err(), "NaN x");
        assert!(regress(&ok, &[1.0, f64::INFINITY, 3.0]).is_err(), "infinite y");
        assert!(regress(&[2.0, 2.0, 2.0], &ok).is_err(), "no spread in x");
        assert!(regress(&ok, &[0.1, 0.1, 0.1]).is_err(), "no spread in y");
    }

    // cos(2 pi (u - p)) on u in [0, 1]: maximum at u = p, minimum at p +- 0.5, inside the range.
    fn bump(p: f64, lo: f64, hi: f64) -> impl Fn(f64) -> Option<f64> {
        move |x| Some((2.0 * std::f64::consts::PI * ((x - lo) / (hi - lo) - p)).cos())
    }

    #[test]
    fn max_search_finds_each_peak_not_the_minimum() {
        let (lo, hi) = (2.0, 5.0);
        // Peak at 0.3 (minimum at 0.8) and its mirror, peak at 0.7 (minimum at 0.2); an argmin
        // would return 0.8 and 0.2 instead.
        for p in [0.3, 0.7] {
            let pk = max_search(bump(p, lo, hi), lo, hi, 30, 60).unwrap();
            let want = lo + p * (hi - lo);
            assert!((pk.x - want).abs() < 1e-6 * (hi - lo), "peak {p}: {pk:?}");
            assert!(!pk.at_bound && (pk.value - 1.0).abs() < 1e-12, "{pk:?}");
            assert!(pk.evaluations <= 30 + 60 + 2, "{pk:?}");
        }
    }

    #[test]
    fn max_search_peak_between_first_grid_points_is_interior() {
        // Peak at 0.02 of the range, below the second grid point (0.1).
        let pk = max_search(|x| Some(-(x - 0.02) * (x - 0.02)), 0.0, 1.0, 11, 60).unwrap();
        assert!(!pk.at_bound && (pk.x - 0.02).abs() < 1e-6, "{pk:?}");
    }

    #[test]
    fn max_search_monotonic_is_at_bound() {
        let up = max_search(Some, 0.2, 1.2, 21, 40).unwrap();
        assert!(up.at_bound && up.x == 1.2, "{up:?}");
        let down = max_search(|x| Some(-x), 0.2, 1.2, 21, 40).unwrap();
        assert!(down.at_bound && down.x == 0.2, "{down:?}");
        // Rising towards the edge of the region where f is defined.
        let edge = max_search(|x| if x > 0.57 { Some(-x) } else { None }, 0.2, 1.2, 21, 40).unwrap();
        assert!(edge.at_bound && edge.x > 0.57 && edge.x < 0.6, "{edge:?}");
        // No refinement: a best grid point on lo stays undecided.
        assert!(max_search(|x| Some(-(x - 0.02) * (x - 0.02)), 0.0, 1.0, 11, 0).unwrap().at_bound);
    }

    #[test]
    fn max_search_undefined_everywhere_is_err() {
        assert!(max_search(|_| None, 0.0, 1.0, 11, 10).is_err());
        assert!(max_search(|_| Some(f64::NAN), 0.0, 1.0, 11, 10).is_err());
        assert!(max_search(Some, 1.0, 0.0, 11, 10).is_err(), "lo > hi");
        assert!(max_search(Some, 0.0, 1.0, 1, 10).is_err(), "grid of 1");
    }
}
