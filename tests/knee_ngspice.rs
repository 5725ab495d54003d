// =============================================================================
// knee_ngspice.rs    Flow step 6 on ngspice Gummel of known cards
// =============================================================================

use gauge_sgp::bench::{self, GummelCurve};
use gauge_sgp::flow::s03_collector_current::step3;
use gauge_sgp::flow::s04_base_current::step4;
use gauge_sgp::flow::s06_knee::{card_beta_at_ic, step6, Held};
use gauge_sgp::flow::vt;
use gauge_sgp::kit::{self, Kit};
use gauge_sgp::ngspice::Runner;
use std::path::PathBuf;
use std::sync::Mutex;

// -----------------------------------------------------------------------------
// Helpers
// -----------------------------------------------------------------------------

struct Known {
    file: &'static str,
    subckt: &'static str,
    held: Held,
    ikf: f64,
    nkf: f64,
}

const CARDS: [Known; 2] = [
    Known { file: "known_nkf0p426.spice", subckt: "known_nkf0p426", held: Held { is: 3.0e-18, var: 3.8,  bf: 19.0, ise: 5.0e-16, ne: 1.64 }, ikf: 4.0e-4, nkf: 0.426 },
    Known { file: "known_nkf0p5.spice",   subckt: "known_nkf0p5",   held: Held { is: 5.0e-19, var: 1.35, bf: 32.0, ise: 2.5e-17, ne: 1.5 },  ikf: 1.0e-4, nkf: 0.5 },
];

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/knee").join(name)
}

fn runner(tag: &str) -> Runner {
    let dir = std::env::temp_dir().join(format!("gauge-sgp-test-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    Runner::new(None, &dir).expect("ngspice must be on PATH for this test")
}

// The tests of this file run in parallel, so they take turns at ngspice to keep to one run at a
// time.
static NGSPICE: Mutex<()> = Mutex::new(());

/// the forward curve at 25 C on the fit grid, as run.rs's kit_gummel reads the kit
fn forward(r: &Runner, models: &str, subckt: &str) -> GummelCurve {
    let ve = bench::gummel_all_grid();
    let session = bench::gummel_session(models, subckt, &ve, &bench::saturation_all_ve(), &bench::NOMINAL_TEMPS, format!("test {subckt}")).unwrap();
    let plots = {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        r.run(&session).unwrap()
    };
    let gummel = bench::gummel_read(&plots, &ve, &bench::saturation_all_ve(), &bench::NOMINAL_TEMPS).unwrap();
    gummel.forward(25.0).unwrap().select(&bench::gummel_fit_grid())
}

fn card_models(k: &Known) -> String {
    format!(".include \"{}\"", case(k.file).display())
}

fn within(name: &str, got: f64, want: f64, tol: f64) {
    assert!(((got - want) / want).abs() < tol, "{name}: {got:e} against {want:e}");
}

/// Held values from steps 3 and 4 on the same curve
fn held_from_steps(c: &GummelCurve) -> Result<Held, String> {
    let s3 = step3(c).map_err(|u| format!("step 3: {u:?}"))?;
    let s4 = step4(c, s3.is).map_err(|u| format!("step 4: {u:?}"))?;
    Ok(Held { is: s3.is, var: s3.var, bf: s4.bf, ise: s4.ise, ne: s4.ne })
}

// -----------------------------------------------------------------------------
// Reference, the nested grids step 6 ran before
// -----------------------------------------------------------------------------

// A copy of the search that step 6 replaced, built on the public card_beta_at_ic.
const IKF_SPAN:   f64 = 4.0;
const BOX_POINTS: usize = 41;
const ROUNDS:     usize = 6;
const SHRINK:     f64 = 4.0;
const NKF_LO:     f64 = 0.25;
const NKF_HI:     f64 = 1.0;

/// (IKF, NKF, worst error, card evaluations), or the parameter undecided and its value
fn nested_grids(held: &Held, vt: f64, ic: &[f64], beta: &[f64], ikf_start: f64) -> Result<(f64, f64, f64, usize), (&'static str, f64)> {
    let mut evaluations = 0usize;
    let mut worst_of = |ikf: f64, nkf: f64| -> f64 {
        let mut worst: f64 = 0.0;
        for (&c, &b) in ic.iter().zip(beta) {
            evaluations += 1;
            let error = match card_beta_at_ic(held, ikf, nkf, vt, c) {
                Ok(card) => (card / b - 1.0).abs(),
                Err(_) => return f64::INFINITY,
            };
            if error.is_nan() {
                return f64::INFINITY;
            }
            worst = worst.max(error);
        }
        worst
    };

    let outer = [(ikf_start / IKF_SPAN).ln(), (ikf_start * IKF_SPAN).ln(), NKF_LO, NKF_HI];
    let mut bounds = outer;
    let last = BOX_POINTS - 1;
    let at = |lo: f64, hi: f64, i: usize| if i == last { hi } else { lo + (hi - lo) * i as f64 / last as f64 };
    let mut best = (f64::NAN, f64::NAN, f64::INFINITY);
    for round in 1..=ROUNDS {
        let [a0, a1, n0, n1] = bounds;

        // grid, ln IKF outer, the first least value kept
        let mut k_best: Option<(usize, f64)> = None;
        for i in 0..BOX_POINTS {
            let ikf = at(a0, a1, i).exp();
            for j in 0..BOX_POINTS {
                let v = worst_of(ikf, at(n0, n1, j));
                if v.is_finite() && k_best.is_none_or(|(_, b)| v < b) {
                    k_best = Some((i * BOX_POINTS + j, v));
                }
            }
        }
        let Some((k, value)) = k_best else {
            return Err(("IKF", f64::NAN));
        };
        let (i, j) = (k / BOX_POINTS, k % BOX_POINTS);
        let (log_ikf, nkf) = (at(a0, a1, i), at(n0, n1, j));
        best = (log_ikf.exp(), nkf, value);

        // edge of the outer box or of the last one
        let ikf_edge = (i == 0 && (a0 == outer[0] || round == ROUNDS)) || (i == last && (a1 == outer[1] || round == ROUNDS));
        let nkf_edge = (j == 0 && (n0 == outer[2] || round == ROUNDS)) || (j == last && (n1 == outer[3] || round == ROUNDS));
        if ikf_edge {
            return Err(("IKF", best.0));
        }
        if nkf_edge {
            return Err(("NKF", nkf));
        }

        // next box, inside the outer one
        let half_a = (a1 - a0) / (2.0 * SHRINK);
        let half_n = (n1 - n0) / (2.0 * SHRINK);
        bounds = [(log_ikf - half_a).max(outer[0]), (log_ikf + half_a).min(outer[1]), (nkf - half_n).max(outer[2]), (nkf + half_n).min(outer[3])];
    }
    Ok((best.0, best.1, best.2, evaluations))
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[test]
fn step_6_recovers_known_cards_from_their_ngspice_gummel() {
    let r = runner("knee-known");
    for k in &CARDS {
        let c = forward(&r, &card_models(k), k.subckt);

        // the card's own IS to NE held
        let s = step6(&c, &k.held).unwrap();
        eprintln!("{}: {s:?}", k.subckt);
        within("direct IKF", s.direct_ikf, k.ikf, 0.02);
        within("direct NKF", s.direct_nkf, k.nkf, 0.02);
        within("IKF", s.ikf, k.ikf, 0.02);
        within("NKF", s.nkf, k.nkf, 0.02);

        // steps 3 and 4 held, reported only
        match held_from_steps(&c).and_then(|h| step6(&c, &h).map(|s| (h, s)).map_err(|u| format!("step 6: {u:?}"))) {
            Ok((h, s)) => eprintln!("{}: held from steps 3 and 4 {h:?}\n  {s:?}", k.subckt),
            Err(e) => eprintln!("{}: held from steps 3 and 4: {e}", k.subckt),
        }
    }
}

#[test]
fn card_beta_matches_ngspice_at_one_point() {
    // At VEB = 0.900 V the known cards run at q2 = 12 (NKF 0.426) and 8 (NKF 0.5), so IKF and
    // NKF both move beta there. gmin (1e-18 S) adds 9e-19 A to IB, far below 1e-4 of it.
    let r = runner("knee-beta");
    let vt = vt(25.0);
    for k in &CARDS {
        let c = forward(&r, &card_models(k), k.subckt);
        let i = c.veb.iter().position(|&v| v == 0.9).unwrap();
        let beta = c.ic[i] / c.ib[i];
        let card = card_beta_at_ic(&k.held, k.ikf, k.nkf, vt, c.ic[i]).unwrap();
        eprintln!("{}: beta at 0.9 V, card {card} against ngspice {beta}", k.subckt);
        within("beta at 0.9 V", card, beta, 1e-4);

        // A factor of 2 in IKF or NKF. At NKF = 1 the card's IC has no rising branch to bracket, so
        // an error is the figure there.
        for (ikf, nkf) in [(2.0 * k.ikf, k.nkf), (0.5 * k.ikf, k.nkf), (k.ikf, 2.0 * k.nkf), (k.ikf, 0.5 * k.nkf)] {
            match card_beta_at_ic(&k.held, ikf, nkf, vt, c.ic[i]) {
                Ok(off) => assert!(((off - beta) / beta).abs() > 0.05, "{} IKF {ikf:e} NKF {nkf}: {off} against {beta}", k.subckt),
                Err(e) => assert!(nkf >= 1.0, "{} IKF {ikf:e} NKF {nkf}: {e}", k.subckt),
            }
        }
    }
}

#[test]
fn step_6_on_the_kit_at_tt() {
    // Steps 3 and 4 give the held values, as fit_one runs them. The figures are printed for the
    // report, and a step that can't decide fails the test.
    let r = runner("knee-kit");
    let k = Kit::load(&kit::default_kit_path().unwrap()).unwrap();
    let models = k.section("tt").unwrap().lines.join("\n");
    for device in kit::DEVICES {
        let c = forward(&r, &models, device);
        let held = held_from_steps(&c).unwrap();
        let s = step6(&c, &held).unwrap_or_else(|u| panic!("{device}: {u:?}"));
        eprintln!("{device} tt: held {held:?}\n  {s:?}");
        assert!(s.worst_beta_err_pct.is_finite(), "{s:?}");
    }
}

#[test]
fn step_6_matches_the_nested_grids_on_the_kit_at_tt() {
    // The same points, held values and start as step 6 gives both searches. The grids' last box
    // is 1.8e-5 in NKF and 6.8e-5 in ln IKF a step, well inside 0.1 %.
    let r = runner("knee-grids");
    let k = Kit::load(&kit::default_kit_path().unwrap()).unwrap();
    let models = k.section("tt").unwrap().lines.join("\n");
    let vt = vt(25.0);
    for device in kit::DEVICES {
        let c = forward(&r, &models, device);
        let held = held_from_steps(&c).unwrap();
        let s = step6(&c, &held).unwrap_or_else(|u| panic!("{device}: {u:?}"));

        // region step 6 read
        let region: Vec<usize> = (0..c.veb.len()).filter(|&i| c.veb[i] >= s.v_lo && c.ic[i] >= bench::IC_FLOOR).collect();
        assert_eq!(region.len(), s.points, "{device}");
        let ic: Vec<f64> = region.iter().map(|&i| c.ic[i]).collect();
        let beta: Vec<f64> = region.iter().map(|&i| c.ic[i] / c.ib[i]).collect();

        let (ikf, nkf, worst, evaluations) = nested_grids(&held, vt, &ic, &beta, s.direct_ikf).unwrap_or_else(|u| panic!("{device}: grids undecided {u:?}"));
        eprintln!(
            "{device} tt: grids IKF {ikf:.6e} A, NKF {nkf:.6}, worst {:.4} %, {evaluations} evaluations; step 6 IKF {:.6e} A, NKF {:.6}, worst {:.4} %, {} evaluations",
            100.0 * worst, s.ikf, s.nkf, s.worst_beta_err_pct, s.evaluations
        );
        within("IKF against the grids", s.ikf, ikf, 1e-3);
        within("NKF against the grids", s.nkf, nkf, 1e-3);
    }
}
