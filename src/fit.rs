// =============================================================================
// fit.rs    Regression, maximum search and bounded least squares
// =============================================================================

use levenberg_marquardt::{LeastSquaresProblem, LevenbergMarquardt};
use nalgebra::{storage::Owned, DMatrix, DVector, Dyn};
use std::cell::{Cell, RefCell};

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
// Bounded least squares
// -----------------------------------------------------------------------------

// Every box maps onto u from -pi/2 to pi/2, so one absolute step of the central differences
// serves every parameter. A parameter pushed against lo or hi comes to rest a little short of it,
// because the sine map is flat at its ends.
const DIFFERENCE_STEP: f64 = 6e-6; // in u, about the cube root of machine epsilon
const ON_BOUND:        f64 = 1e-6; // share of hi - lo that counts as on the bound

/// closed interval of one parameter, lo < hi, both finite
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bound {
    pub lo: f64,
    pub hi: f64,
}

impl Bound {
    // x = lo + (hi - lo)(1 + sin u)/2
    fn x(&self, u: f64) -> f64 {
        (self.lo + (self.hi - self.lo) * (1.0 + u.sin()) / 2.0).clamp(self.lo, self.hi)
    }

    fn u(&self, x: f64) -> f64 {
        (2.0 * (x - self.lo) / (self.hi - self.lo) - 1.0).clamp(-1.0, 1.0).asin()
    }

    fn is_near_end(&self, x: f64) -> bool {
        let tolerance = ON_BOUND * (self.hi - self.lo);
        x - self.lo <= tolerance || self.hi - x <= tolerance
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct LeastSquares {
    /// best parameters, each inside its bound
    pub x: Vec<f64>,
    /// ended within ON_BOUND of lo or hi
    pub on_bound: Vec<bool>,
    /// of the residuals at x
    pub rms: f64,
    /// calls of the residual function
    pub evaluations: usize,
}

// the problem in u, as the solver sees it
struct Problem<'a, F> {
    residuals: &'a F,
    bounds: &'a [Bound],
    u: DVector<f64>,
    max_evaluations: usize,
    evaluations: Cell<usize>,
    points: Cell<Option<usize>>,
    first_jacobian: Cell<bool>,
    failure: RefCell<Option<String>>,
}

impl<F: Fn(&[f64]) -> Option<Vec<f64>>> Problem<'_, F> {
    fn x(&self, u: &[f64]) -> Vec<f64> {
        u.iter().zip(self.bounds).map(|(&u, b)| b.x(u)).collect()
    }

    fn fail(&self, reason: String) -> Option<DVector<f64>> {
        self.failure.borrow_mut().get_or_insert(reason);
        None
    }

    // one counted call of the residual function
    fn call(&self, u: &DVector<f64>) -> Option<DVector<f64>> {
        if self.failure.borrow().is_some() {
            return None;
        }
        if self.evaluations.get() >= self.max_evaluations {
            return self.fail(format!("not converged within {} evaluations", self.max_evaluations));
        }
        self.evaluations.set(self.evaluations.get() + 1);

        let x = self.x(u.as_slice());
        let Some(r) = (self.residuals)(&x) else {
            return self.fail(format!("residuals undefined at x = {x:?}"));
        };
        if r.is_empty() {
            return self.fail(format!("no residuals at x = {x:?}"));
        }
        let points = self.points.get().unwrap_or(r.len());
        self.points.set(Some(points));
        if r.len() != points {
            return self.fail(format!("{} residuals at x = {x:?}, {points} before", r.len()));
        }
        if let Some(i) = r.iter().position(|v| !v.is_finite()) {
            return self.fail(format!("residual {i} is {} at x = {x:?}", r[i]));
        }
        Some(DVector::from_vec(r))
    }
}

impl<F: Fn(&[f64]) -> Option<Vec<f64>>> LeastSquaresProblem<f64, Dyn, Dyn> for Problem<'_, F> {
    type ResidualStorage = Owned<f64, Dyn>;
    type JacobianStorage = Owned<f64, Dyn, Dyn>;
    type ParameterStorage = Owned<f64, Dyn>;

    fn set_params(&mut self, u: &DVector<f64>) {
        self.u.copy_from(u);
    }

    fn params(&self) -> DVector<f64> {
        self.u.clone()
    }

    fn residuals(&self) -> Option<DVector<f64>> {
        self.call(&self.u)
    }

    fn jacobian(&self) -> Option<DMatrix<f64>> {
        let mut columns = Vec::with_capacity(self.u.len());
        for j in 0..self.u.len() {
            let (mut up, mut down) = (self.u.clone(), self.u.clone());
            up[j] += DIFFERENCE_STEP;
            down[j] -= DIFFERENCE_STEP;
            let step = up[j] - down[j];
            let r_up = self.call(&up)?;
            let r_down = self.call(&down)?;
            columns.push((r_up - r_down) / step);
        }

        // A parameter that leaves every residual unchanged at the start is refused. The solver
        // would report such a fit converged with that parameter still at its start.
        if self.first_jacobian.replace(false) {
            if let Some(j) = columns.iter().position(|c| c.iter().all(|&v| v == 0.0)) {
                self.fail(format!("no residual moves with parameter {j} at the start"));
                return None;
            }
        }
        Some(DMatrix::from_columns(&columns))
    }
}

/// Residuals r(x), one per data point, minimised in the least-squares sense with x inside bounds.
/// A fit not converged within max_evaluations calls of r is an Err, and so is a start outside its
/// bounds, mismatched lengths, no residuals, or an r that returns None or a non-finite value.
pub fn least_squares<F: Fn(&[f64]) -> Option<Vec<f64>>>(residuals: F, start: &[f64], bounds: &[Bound], max_evaluations: usize) -> Result<LeastSquares, String> {
    least_squares_with(residuals, start, bounds, max_evaluations, Options::default())
}

#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Options {
    /// converged when the relative change of the sum of squares and of the step both fall below
    /// it (None: the solver's own, 30 machine epsilons)
    pub tol: Option<f64>,
    /// A parameter that moves no residual at the start is let stand instead of refused. A stage of
    /// the floor's minimax may start where one parameter has no effect (IRB with RBM = RB).
    pub idle_ok: bool,
}

/// least_squares with its options
pub fn least_squares_with<F: Fn(&[f64]) -> Option<Vec<f64>>>(residuals: F, start: &[f64], bounds: &[Bound], max_evaluations: usize, options: Options) -> Result<LeastSquares, String> {
    let tol = options.tol;
    // garbled input
    if start.is_empty() {
        return Err("least squares: no parameters".into());
    }
    if start.len() != bounds.len() {
        return Err(format!("least squares: {} start values but {} bounds", start.len(), bounds.len()));
    }
    for (i, (&s, b)) in start.iter().zip(bounds).enumerate() {
        if !(b.lo.is_finite() && b.hi.is_finite() && b.lo < b.hi) {
            return Err(format!("least squares: bound {i} ({}..{}) is not a finite interval with lo < hi", b.lo, b.hi));
        }
        // A start on lo or hi is refused as well as one outside. The sine map is flat there, so
        // the fit would never move that parameter off its bound.
        if !(b.lo < s && s < b.hi) {
            return Err(format!("least squares: start {s} of parameter {i} is not strictly inside {}..{}", b.lo, b.hi));
        }
    }
    if max_evaluations == 0 {
        return Err("least squares: no evaluations allowed".into());
    }

    // fit in u
    let problem = Problem {
        residuals: &residuals,
        bounds,
        u: DVector::from_iterator(start.len(), start.iter().zip(bounds).map(|(&s, b)| b.u(s))),
        max_evaluations,
        evaluations: Cell::new(0),
        points: Cell::new(None),
        first_jacobian: Cell::new(!options.idle_ok),
        failure: RefCell::new(None),
    };
    // The solver's patience counts only its own residual calls, not the difference quotients.
    // It is set past max_evaluations, and the exact count is kept in Problem::call.
    let patience = max_evaluations.div_ceil(start.len() + 1) + 1;
    let mut solver = LevenbergMarquardt::new().with_patience(patience);
    if let Some(t) = tol {
        solver = solver.with_ftol(t).with_xtol(t);
    }
    let (problem, report) = solver.minimize(problem);
    let evaluations = problem.evaluations.get();
    if let Some(reason) = problem.failure.take() {
        return Err(format!("least squares: {reason} ({evaluations} calls of r)"));
    }
    if !report.termination.was_successful() {
        return Err(format!("least squares: stopped with {:?} ({evaluations} calls of r)", report.termination));
    }

    // back to x
    let x = problem.x(problem.u.as_slice());
    let on_bound = x.iter().zip(bounds).map(|(&v, b)| b.is_near_end(v)).collect();
    let points = problem.points.get().unwrap_or(0);
    let rms = (2.0 * report.objective_function / points as f64).sqrt();
    if !rms.is_finite() {
        return Err(format!("least squares: rms {rms} at x = {x:?} ({evaluations} calls of r)"));
    }
    Ok(LeastSquares { x, on_bound, rms, evaluations })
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

    // y = a exp(-b t)
    fn decay_times() -> Vec<f64> {
        (0..9).map(|i| 0.5 * i as f64).collect()
    }

    fn decay(a: f64, b: f64) -> Vec<f64> {
        decay_times().iter().map(|&t| a * (-b * t).exp()).collect()
    }

    fn decay_residuals(a: f64, b: f64) -> impl Fn(&[f64]) -> Option<Vec<f64>> {
        let data = decay(a, b);
        move |p: &[f64]| Some(decay(p[0], p[1]).iter().zip(&data).map(|(m, d)| m - d).collect())
    }

    const A_BOX: Bound = Bound { lo: 0.5, hi: 2.0 };
    const B_BOX: Bound = Bound { lo: 0.1, hi: 3.0 };
    const LIMIT: usize = 2000;

    fn close(got: f64, want: f64, relative: f64) -> bool {
        (got - want).abs() <= relative * want.abs()
    }

    #[test]
    fn least_squares_recovers_decay_with_offset() {
        let t = decay_times();
        let (a, b, c) = (2.5, 0.8, -0.3);
        let data: Vec<f64> = t.iter().map(|&t| a * (-b * t).exp() + c).collect();
        let residuals = |p: &[f64]| Some(t.iter().zip(&data).map(|(&t, d)| p[0] * (-p[1] * t).exp() + p[2] - d).collect());
        let bounds = [Bound { lo: 0.1, hi: 10.0 }, Bound { lo: 0.01, hi: 5.0 }, Bound { lo: -2.0, hi: 2.0 }];
        let fit = least_squares(residuals, &[1.0, 0.3, 0.5], &bounds, LIMIT).unwrap();
        for (got, want) in fit.x.iter().zip([a, b, c]) {
            assert!(close(*got, want, 1e-6), "{fit:?}");
        }
        assert!(fit.rms < 1e-9 && fit.on_bound == [false; 3], "{fit:?}");
        assert!(fit.evaluations <= LIMIT, "{fit:?}");
    }

    #[test]
    fn least_squares_recovers_diode_in_ln_current() {
        // ln IS and N from ln IC
        let vt = 0.025852;
        let (ln_is, n) = ((1e-15f64).ln(), 1.02);
        let v: Vec<f64> = (0..21).map(|i| 0.3 + 0.02 * i as f64).collect();
        let ln_i = |ln_is: f64, n: f64, v: f64| ln_is + ((v / (n * vt)).exp() - 1.0).ln();
        let data: Vec<f64> = v.iter().map(|&v| ln_i(ln_is, n, v)).collect();
        let residuals = |p: &[f64]| Some(v.iter().zip(&data).map(|(&v, d)| ln_i(p[0], p[1], v) - d).collect());
        let bounds = [Bound { lo: -40.0, hi: -25.0 }, Bound { lo: 0.8, hi: 2.0 }];
        let fit = least_squares(residuals, &[-30.0, 1.5], &bounds, LIMIT).unwrap();
        assert!(close(fit.x[0], ln_is, 1e-6) && close(fit.x[1], n, 1e-6), "{fit:?}");
        assert!(fit.rms < 1e-9 && fit.on_bound == [false, false], "{fit:?}");
    }

    #[test]
    fn least_squares_optimum_near_each_end_is_free() {
        // a near lo and b near hi, then a near hi and b near lo
        for (a, b) in [(0.53, 2.94), (1.97, 0.16)] {
            let fit = least_squares(decay_residuals(a, b), &[1.0, 1.0], &[A_BOX, B_BOX], LIMIT).unwrap();
            assert!(close(fit.x[0], a, 1e-6) && close(fit.x[1], b, 1e-6), "{a} {b}: {fit:?}");
            assert_eq!(fit.on_bound, [false, false], "{a} {b}: {fit:?}");
        }
    }

    // best b for a held at a_held, by the maximum search on minus the sum of squares
    fn best_b(a_held: f64, a: f64, b: f64) -> f64 {
        let residuals = decay_residuals(a, b);
        let minus_sum = |bb: f64| residuals(&[a_held, bb]).map(|r| -r.iter().map(|v| v * v).sum::<f64>());
        let peak = max_search(minus_sum, B_BOX.lo, B_BOX.hi, 60, 80).unwrap();
        assert!(!peak.at_bound, "{peak:?}");
        peak.x
    }

    #[test]
    fn least_squares_out_of_box_ends_flagged_on_that_bound() {
        let tolerance = ON_BOUND * (A_BOX.hi - A_BOX.lo);

        // a above hi, then below lo, with b free
        for (a, end) in [(3.0, A_BOX.hi), (0.2, A_BOX.lo)] {
            let fit = least_squares(decay_residuals(a, 0.8), &[1.0, 1.0], &[A_BOX, B_BOX], LIMIT).unwrap();
            assert!((fit.x[0] - end).abs() <= tolerance, "a {a}: {fit:?}");
            assert_eq!(fit.on_bound, [true, false], "a {a}: {fit:?}");
            let b = best_b(end, a, 0.8);
            assert!(close(fit.x[1], b, 1e-6), "a {a}: best b {b}, {fit:?}");
            assert!(fit.x.iter().zip([A_BOX, B_BOX]).all(|(&x, bound)| bound.lo <= x && x <= bound.hi), "{fit:?}");
        }
    }

    #[test]
    fn least_squares_both_out_of_box_end_on_opposite_bounds() {
        // a on hi and b on lo, then a on lo and b on hi
        for (a, b, a_end, b_end) in [(3.0, 0.05, A_BOX.hi, B_BOX.lo), (0.2, 5.0, A_BOX.lo, B_BOX.hi)] {
            let fit = least_squares(decay_residuals(a, b), &[1.0, 1.0], &[A_BOX, B_BOX], LIMIT).unwrap();
            assert!((fit.x[0] - a_end).abs() <= ON_BOUND * (A_BOX.hi - A_BOX.lo), "{a} {b}: {fit:?}");
            assert!((fit.x[1] - b_end).abs() <= ON_BOUND * (B_BOX.hi - B_BOX.lo), "{a} {b}: {fit:?}");
            assert_eq!(fit.on_bound, [true, true], "{a} {b}: {fit:?}");
        }
    }

    #[test]
    fn least_squares_start_outside_or_on_bound_is_refused() {
        let width = A_BOX.hi - A_BOX.lo;
        for a in [A_BOX.lo - 1e-9 * width, A_BOX.hi + 1e-9 * width, A_BOX.lo, A_BOX.hi] {
            refused(least_squares(decay_residuals(1.2, 0.8), &[a, 1.0], &[A_BOX, B_BOX], LIMIT), "not strictly inside");
        }

        // just inside each end
        for a in [A_BOX.lo + 1e-6 * width, A_BOX.hi - 1e-6 * width] {
            let fit = least_squares(decay_residuals(1.2, 0.8), &[a, 1.0], &[A_BOX, B_BOX], LIMIT).unwrap();
            assert!(close(fit.x[0], 1.2, 1e-6) && close(fit.x[1], 0.8, 1e-6), "start {a}: {fit:?}");
        }
    }

    #[test]
    fn least_squares_count_runs_out_is_err() {
        let calls = Cell::new(0usize);
        let residuals = decay_residuals(1.2, 0.8);
        let counted = |p: &[f64]| {
            calls.set(calls.get() + 1);
            residuals(p)
        };
        let fit = least_squares(counted, &[1.0, 1.0], &[A_BOX, B_BOX], LIMIT).unwrap();
        assert_eq!(fit.evaluations, calls.get());

        // exactly the count the fit took, then one fewer
        let used = fit.evaluations;
        assert_eq!(least_squares(decay_residuals(1.2, 0.8), &[1.0, 1.0], &[A_BOX, B_BOX], used).unwrap(), fit);
        let short = least_squares(decay_residuals(1.2, 0.8), &[1.0, 1.0], &[A_BOX, B_BOX], used - 1);
        refused(short, &format!("not converged within {} evaluations ({} calls of r)", used - 1, used - 1));

        refused(least_squares(decay_residuals(1.2, 0.8), &[1.0, 1.0], &[A_BOX, B_BOX], 3), "not converged within 3 evaluations (3 calls of r)");
    }

    // Err whose text holds the reason
    fn refused(result: Result<LeastSquares, String>, reason: &str) {
        match result {
            Err(e) => assert!(e.contains(reason), "wanted {reason:?}, got {e:?}"),
            Ok(fit) => panic!("wanted {reason:?}, got {fit:?}"),
        }
    }

    #[test]
    fn least_squares_garbled_input_is_err() {
        let ok = decay_residuals(1.2, 0.8);
        let both = [A_BOX, B_BOX];
        let fit = |r: &dyn Fn(&[f64]) -> Option<Vec<f64>>, start: &[f64], bounds: &[Bound]| least_squares(r, start, bounds, LIMIT);

        // shapes and limits
        refused(fit(&ok, &[1.0, 1.0], &[A_BOX]), "2 start values but 1 bounds");
        refused(fit(&ok, &[1.0], &both), "1 start values but 2 bounds");
        refused(fit(&|_| Some(vec![1.0]), &[], &[]), "no parameters");
        refused(fit(&|_| Some(vec![]), &[1.0], &[A_BOX]), "no residuals");
        refused(least_squares(&ok, &[1.0, 1.0], &both, 0), "no evaluations");
        refused(fit(&ok, &[1.0, 1.0], &[A_BOX, Bound { lo: 3.0, hi: 0.1 }]), "bound 1");
        refused(fit(&ok, &[1.0, 1.0], &[A_BOX, Bound { lo: 0.1, hi: f64::INFINITY }]), "bound 1");
        refused(fit(&ok, &[1.0, f64::NAN], &both), "start NaN");

        // residual function
        refused(fit(&|_| None, &[1.0, 1.0], &both), "undefined at x = [1.0, 1.0]");
        refused(fit(&|_| Some(vec![f64::NAN, 1.0]), &[1.0, 1.0], &both), "residual 0 is NaN");
        let none_later = |p: &[f64]| if p[0] > 1.1 { None } else { ok(p) };
        refused(fit(&none_later, &[1.0, 1.0], &both), "undefined");
        let nan_later = |p: &[f64]| ok(p).map(|mut r| {
            if p[0] > 1.1 {
                r[3] = f64::NAN;
            }
            r
        });
        refused(fit(&nan_later, &[1.0, 1.0], &both), "residual 3 is NaN");
        let shrinking = |p: &[f64]| ok(p).map(|mut r| {
            if p[0] > 1.1 {
                r.pop();
            }
            r
        });
        refused(fit(&shrinking, &[1.0, 1.0], &both), "8 residuals");
    }

    #[test]
    fn least_squares_parameter_without_effect_is_err() {
        let residuals = decay_residuals(1.2, 0.8);
        let a_only = |p: &[f64]| residuals(&[p[0], 0.8]);
        refused(least_squares(a_only, &[1.0, 1.0], &[A_BOX, B_BOX], LIMIT), "no residual moves with parameter 1");

        // let stand when asked: the other parameter is still fitted, and the idle one stays
        let fit = least_squares_with(a_only, &[1.0, 1.0], &[A_BOX, B_BOX], LIMIT, Options { tol: None, idle_ok: true }).unwrap();
        assert!((fit.x[0] - 1.2).abs() < 1e-6 && fit.x[1] == 1.0, "{fit:?}");
    }
    #[test]
    fn a_looser_tolerance_stops_sooner_and_near_the_same_fit() {
        let residuals = decay_residuals(1.2, 0.8);
        let tight = least_squares(&residuals, &[1.0, 1.0], &[A_BOX, B_BOX], LIMIT).unwrap();
        let loose = least_squares_with(&residuals, &[1.0, 1.0], &[A_BOX, B_BOX], LIMIT, Options { tol: Some(1e-3), idle_ok: false }).unwrap();
        assert!(loose.evaluations < tight.evaluations, "{} against {}", loose.evaluations, tight.evaluations);
        assert!((loose.x[0] - 1.2).abs() < 1e-2 && (loose.x[1] - 0.8).abs() < 1e-2, "{loose:?}");
    }
}
