// =============================================================================
// fit.rs    Regression and maximum-correlation search
// =============================================================================

// -----------------------------------------------------------------------------
// Straight-line regression
// -----------------------------------------------------------------------------

/// y = slope x + intercept, correlation r
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Line {
    pub slope: f64,
    pub intercept: f64,
    pub r: f64,
    pub n: usize,
}

/// ordinary least squares
pub fn regress(x: &[f64], y: &[f64]) -> Result<Line, String> {
    // garbled input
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

    // The means are taken first and the centred sums after them, to keep the digits of r
    // near +-1.
    let count = n as f64;
    let mean_x = x.iter().sum::<f64>() / count;
    let mean_y = y.iter().sum::<f64>() / count;
    let (mut sxx, mut syy, mut sxy) = (0.0, 0.0, 0.0);
    for (&xi, &yi) in x.iter().zip(y) {
        let (dx, dy) = (xi - mean_x, yi - mean_y);
        sxx += dx * dx;
        syy += dy * dy;
        sxy += dx * dy;
    }
    if sxx == 0.0 || syy == 0.0 {
        return Err("regression: no spread left after centring".into());
    }

    // line
    let slope = sxy / sxx;
    let r = (sxy / (sxx.sqrt() * syy.sqrt())).clamp(-1.0, 1.0);
    Ok(Line { slope, intercept: mean_y - slope * mean_x, r, n })
}

// -----------------------------------------------------------------------------
// Maximum search
// -----------------------------------------------------------------------------

/// best point of a one-dimensional search
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Peak {
    pub x: f64,
    pub value: f64,
    /// on lo, on hi or where f stops being defined
    pub at_bound: bool,
    /// calls of f
    pub evaluations: usize,
}

/// A maximum with at_bound set lies on no interior point, and the caller must treat its parameter
/// as undecided. A None or non-finite value of f counts as undefined.
pub fn max_search<F: Fn(f64) -> Option<f64>>(f: F, lo: f64, hi: f64, grid: usize, refine: usize) -> Result<Peak, String> {
    // interval and grid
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

    // grid, lo and hi included
    let step = (hi - lo) / (grid - 1) as f64;
    let grid_x: Vec<f64> = (0..grid).map(|i| if i == grid - 1 { hi } else { lo + step * i as f64 }).collect();
    let grid_values: Vec<Option<f64>> = grid_x.iter().map(|&x| eval(x)).collect();

    // best grid point
    let mut best: Option<(usize, f64)> = None;
    for (i, v) in grid_values.iter().enumerate() {
        if let Some(v) = *v {
            if best.is_none_or(|(_, b)| v > b) {
                best = Some((i, v));
            }
        }
    }
    let Some((i, v)) = best else {
        return Err(format!("search: f is undefined on all {grid} grid points of {lo}..{hi}"));
    };

    // bracket around it
    let left_bound = i == 0 || grid_values[i - 1].is_none();
    let right_bound = i == grid - 1 || grid_values[i + 1].is_none();
    let (mut a, mut b) = (grid_x[i.saturating_sub(1)], grid_x[(i + 1).min(grid - 1)]);
    let (mut best_x, mut best_value) = (grid_x[i], v);
    // An end stays open while it is lo, hi or a point where f is undefined.
    let (mut a_open, mut b_open) = (left_bound, right_bound);

    // golden-section refinement
    if refine > 0 {
        let golden = (5f64.sqrt() - 1.0) / 2.0;
        let or_minus_inf = |o: Option<f64>| o.unwrap_or(f64::NEG_INFINITY);
        let mut c = b - golden * (b - a);
        let mut d = a + golden * (b - a);
        let mut fc = or_minus_inf(eval(c));
        let mut fd = or_minus_inf(eval(d));

        // The bracket stops shrinking at sqrt(machine epsilon) of lo..hi, because below that the
        // rounding of f decides a smooth maximum, not f.
        let tol = f64::EPSILON.sqrt() * (hi - lo);
        for _ in 0..refine {
            if b - a < tol {
                break;
            }
            for (x, fx) in [(c, fc), (d, fd)] {
                if fx > best_value {
                    (best_x, best_value) = (x, fx);
                }
            }
            if fc > fd {
                b = d;
                b_open = fd == f64::NEG_INFINITY;
                d = c;
                fd = fc;
                c = b - golden * (b - a);
                fc = or_minus_inf(eval(c));
            } else {
                a = c;
                a_open = fc == f64::NEG_INFINITY;
                c = d;
                fc = fd;
                d = a + golden * (b - a);
                fd = or_minus_inf(eval(d));
            }
        }

        // last pair
        for (x, fx) in [(c, fc), (d, fd)] {
            if fx > best_value {
                (best_x, best_value) = (x, fx);
            }
        }
    }

    // converged onto a bound
    let at_bound = a_open || b_open;
    Ok(Peak { x: best_x, value: best_value, at_bound, evaluations })
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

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

        // noisy line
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

    // cosine bump, peak at fraction p
    fn bump(p: f64, lo: f64, hi: f64) -> impl Fn(f64) -> Option<f64> {
        move |x| Some((2.0 * std::f64::consts::PI * ((x - lo) / (hi - lo) - p)).cos())
    }

    #[test]
    fn max_search_finds_each_peak_not_the_minimum() {
        let (lo, hi) = (2.0, 5.0);

        // The peak is placed at 0.3 and at its mirror 0.7, because an argmin would then return the
        // minima at 0.8 and 0.2 instead.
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
        // peak below the second grid point
        let pk = max_search(|x| Some(-(x - 0.02) * (x - 0.02)), 0.0, 1.0, 11, 60).unwrap();
        assert!(!pk.at_bound && (pk.x - 0.02).abs() < 1e-6, "{pk:?}");
    }

    #[test]
    fn max_search_monotonic_is_at_bound() {
        // rising and falling
        let up = max_search(Some, 0.2, 1.2, 21, 40).unwrap();
        assert!(up.at_bound && up.x == 1.2, "{up:?}");
        let down = max_search(|x| Some(-x), 0.2, 1.2, 21, 40).unwrap();
        assert!(down.at_bound && down.x == 0.2, "{down:?}");

        // maximum on the edge where f is defined
        let edge = max_search(|x| if x > 0.57 { Some(-x) } else { None }, 0.2, 1.2, 21, 40).unwrap();
        assert!(edge.at_bound && edge.x > 0.57 && edge.x < 0.6, "{edge:?}");

        // no refinement, best point on lo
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
