// =============================================================================
// step2_ngspice.rs    Flow step 2 on ngspice C(V) of a known card
// =============================================================================

use gauge_sgp::bench;
use gauge_sgp::flow::s02_junction_caps::{finalize, fit_junction, step2, CvCurve, JunctionFit, Kept, FC};
use gauge_sgp::ngspice::Runner;
use gauge_sgp::playback;
use std::path::PathBuf;

// -----------------------------------------------------------------------------
// Helpers
// -----------------------------------------------------------------------------

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cv").join(name)
}

fn runner(tag: &str) -> Runner {
    let dir = std::env::temp_dir().join(format!("gauge-sgp-test-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    Runner::new(None, &dir).expect("ngspice must be on PATH for this test")
}

fn cv_of(r: &Runner, card: &std::path::Path, subckt: &str, v: &[f64]) -> Result<bench::Cv, gauge_sgp::CantRun> {
    let models = format!(".include \"{}\"", card.display());
    let plots = r.run(&bench::cv_session(&models, subckt, v, format!("test {subckt}"))?)?;
    bench::cv_read(&plots, v)
}

fn fit_points(s: &bench::CvSweep, label: &str) -> CvCurve {
    let f = bench::select(s, &bench::cv_fit_grid());
    CvCurve { v: f.v, c: f.c, label: label.into() }
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[test]
fn step2_recovers_a_known_card_from_its_ngspice_cv() {
    let r = runner("known");
    let cv = cv_of(&r, &case("known_card.spice"), "known_cv", &bench::cv_all_grid()).unwrap();
    let params = step2(&fit_points(&cv.cbe, "CBE"), &fit_points(&cv.cbc, "CBC")).unwrap();

    // parameters of the known card
    let want = [("CJE", 2.5e-15), ("VJE", 0.68), ("MJE", 0.36), ("CJC", 8.0e-15), ("VJC", 0.60), ("MJC", 0.28)];
    for (name, value) in want {
        let got = params.iter().find(|p| p.name == name).unwrap().value;
        assert!(((got - value) / value).abs() < 0.01, "{name}: {got} against {value}");
    }
}

#[test]
fn finalization_recovers_a_known_card_from_a_vj_3_percent_off() {
    let r = runner("finalize");
    let cv = cv_of(&r, &case("known_card.spice"), "known_cv", &bench::cv_all_grid()).unwrap();

    // CJ and MJ of the direct method, its VJ times 1.03
    for (sweep, label, want) in [(&cv.cbe, "CBE", [2.5e-15, 0.68, 0.36]), (&cv.cbc, "CBC", [8.0e-15, 0.60, 0.28])] {
        let curve = fit_points(sweep, label);
        let direct = fit_junction(&curve, FC).unwrap();
        let f = finalize(&curve, FC, &JunctionFit { vj: direct.vj * 1.03, ..direct }).unwrap();
        assert_eq!(f.kept, Kept::Finalized, "{label}: {f:?}");
        let got = f.result();
        for (name, value, known) in [("CJ", got.cj, want[0]), ("VJ", got.vj, want[1]), ("MJ", got.mj, want[2])] {
            assert!((value / known - 1.0).abs() < 1e-3, "{label} {name}: {value} against {known}");
        }
    }

    // the same through step 2, from the direct result
    let params = step2(&fit_points(&cv.cbe, "CBE"), &fit_points(&cv.cbc, "CBC")).unwrap();
    let want = [("CJE", 2.5e-15), ("VJE", 0.68), ("MJE", 0.36), ("CJC", 8.0e-15), ("VJC", 0.60), ("MJC", 0.28)];
    for (name, value) in want {
        let got = params.iter().find(|p| p.name == name).unwrap().value;
        assert!((got / value - 1.0).abs() < 1e-3, "{name}: {got} against {value}");
    }
}

#[test]
fn a_card_with_twice_the_capacitance_plays_back_at_100_percent() {
    // Doubling CJE and CJC doubles C at every bias, so the worst relative error must be exactly
    // 100% on both curves (not 50%, not 0).
    let r = runner("double");
    let text = std::fs::read_to_string(case("known_card.spice")).unwrap().replace("cje=2.5e-15", "cje=5.0e-15").replace("cjc=8.0e-15", "cjc=16.0e-15");
    let doubled = std::env::temp_dir().join(format!("gauge-sgp-test-double-{}.spice", std::process::id()));
    std::fs::write(&doubled, text).unwrap();
    let kit = cv_of(&r, &case("known_card.spice"), "known_cv", &bench::cv_all_grid()).unwrap();
    let card = cv_of(&r, &doubled, "known_cv", &bench::cv_unseen_grid()).unwrap();
    for f in playback::cv_figures(&kit, &card).unwrap() {
        assert!((f.value - 100.0).abs() < 1e-6, "{} = {}", f.name, f.value);
    }

    // card against itself
    let same = cv_of(&r, &case("known_card.spice"), "known_cv", &bench::cv_unseen_grid()).unwrap();
    for f in playback::cv_figures(&kit, &same).unwrap() {
        assert!(f.value < 1e-9, "{} = {}", f.name, f.value);
    }
}

#[test]
fn a_card_that_ngspice_cannot_read_fails() {
    let r = runner("broken");
    let err = cv_of(&r, &case("unreadable_card.spice"), "sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp", &bench::cv_unseen_grid());
    assert!(err.is_err());
}
