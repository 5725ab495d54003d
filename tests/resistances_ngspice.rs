// =============================================================================
// resistances_ngspice.rs    Flow steps 8 to 10 on known cards
// =============================================================================

use gauge_sgp::bench::{self, GummelCurve, OpenCollector, Output};
use gauge_sgp::deck;
use gauge_sgp::flow::s06_10_rounds::rounds;
use gauge_sgp::flow::s08_10_resistances::{step10, step8, step9, BaseForm, Held, Step};
use gauge_sgp::ngspice::Runner;
use std::path::PathBuf;
use std::sync::Mutex;

// -----------------------------------------------------------------------------
// Helpers
// -----------------------------------------------------------------------------

struct Known {
    file:   &'static str,
    subckt: &'static str,
    re:     f64,
    rc:     f64,
    rb:     f64,
    rbm:    f64,
    irb:    f64,
}

// DC parameters of both cards, as known_r.spice writes them
const HELD: Held = Held { is: 5.0e-19, var: 1.35, bf: 32.0, ise: 2.4e-17, ne: 1.5, vaf: 240.0, ikf: 1.0e-4, nkf: 0.48, br: 1.0e-3 };

const KNOWN_R:      Known = Known { file: "known_r.spice",        subckt: "known_r",        re: 150.0, rc: 400.0, rb: 500.0, rbm: 60.0, irb: 2.0e-5 };
const KNOWN_IRB10M: Known = Known { file: "known_r_irb10m.spice", subckt: "known_r_irb10m", re: 150.0, rc: 400.0, rb: 500.0, rbm: 60.0, irb: 1.0e-2 };
const KNOWN_NESTED: Known = Known { file: "known_r_nested.spice", subckt: "known_r_nested", re: 150.0, rc: 400.0, rb: 500.0, rbm: 500.0, irb: 0.0 };

// relative, every resistance and IRB
const BAR: f64 = 0.05;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/resistances").join(name)
}

fn runner(tag: &str) -> Runner {
    let dir = std::env::temp_dir().join(format!("gauge-sgp-test-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    Runner::new(None, &dir).expect("ngspice must be on PATH for this test")
}

// The tests of this file run in parallel, so they take turns at ngspice to keep to one run at a
// time.
static NGSPICE: Mutex<()> = Mutex::new(());

struct Benches {
    open_collector: OpenCollector,
    output:         Output,
    forward:        GummelCurve,
}

/// open-collector, output at the fit IBs and Gummel in one session, as run.rs runs the kit. Each
/// test names its own run folder, because the tests of this file run at once and a runner empties
/// its folder when it starts.
fn benches(k: &Known, test: &str) -> Benches {
    let r = runner(&format!("{}-{test}", k.subckt));
    let models = format!(".include \"{}\"", case(k.file).display());
    let (ve, sat) = (bench::gummel_all_grid(), bench::saturation_all_ve());
    let ibs = bench::OUTPUT_IB_FIT;
    let oc = bench::OPEN_COLLECTOR_IB;
    let parts = vec![
        bench::open_collector_part(k.subckt, &oc).unwrap(),
        bench::output_part(k.subckt, &ibs).unwrap(),
        bench::gummel_part(k.subckt, &ve, &sat, &bench::NOMINAL_TEMPS).unwrap(),
    ];
    let session = deck::benches(&models, parts, bench::SEED, format!("test {}", k.subckt)).unwrap();
    let plots = {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        r.run(&session).unwrap()
    };
    let split = session.split(&plots).unwrap();
    let gummel = bench::gummel_read(split[2], &ve, &sat, &bench::NOMINAL_TEMPS).unwrap();
    Benches {
        open_collector: bench::open_collector_read(split[0], &oc).unwrap(),
        output:         bench::output_read(split[1], &ibs).unwrap(),
        forward:        gummel.forward(25.0).unwrap().select(&bench::gummel_fit_grid()),
    }
}

/// steps 8, 9 and 10 in order, each on the RE of step 8
fn steps(b: &Benches) -> [Step; 3] {
    let s8 = step8(&b.open_collector, &HELD).unwrap_or_else(|u| panic!("step 8: {u:?}"));
    let re = s8.value("RE");
    let s9 = step9(&b.output, &HELD, re).unwrap_or_else(|u| panic!("step 9: {u:?}"));
    let s10 = step10(&b.forward, &HELD, re).unwrap_or_else(|u| panic!("step 10: {u:?}"));
    for s in [&s8, &s9, &s10] {
        eprintln!("step {}: {:?}, {} points, rms {:.4e}, {} evaluations, {}", s.step, s.params, s.points, s.rms, s.evaluations, s.range);
    }
    [s8, s9, s10]
}

/// (name, extracted, known, relative error) of the five, printed
fn results(k: &Known, [s8, s9, s10]: &[Step; 3]) -> Vec<(&'static str, f64, f64, f64)> {
    let out: Vec<_> = [(s8, "RE", k.re), (s9, "RC", k.rc), (s10, "RB", k.rb), (s10, "RBM", k.rbm), (s10, "IRB", k.irb)]
        .into_iter()
        .map(|(s, name, want)| (name, s.value(name), want, (s.value(name) - want) / want))
        .collect();
    for (name, got, want, error) in &out {
        eprintln!("{}: {name} {got:e} against {want:e}, {error:+.1e} relative", k.subckt);
    }
    out
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[test]
fn steps_8_to_10_recover_the_known_card() {
    let steps = steps(&benches(&KNOWN_R, "steps"));
    for (name, got, want, error) in results(&KNOWN_R, &steps) {
        assert!(error.abs() < BAR, "{name}: {got:e} against {want:e}");
    }

    // IRB = 20 uA lies inside the window's base currents, so step 10 keeps the IRB form
    let base = steps[2].base.as_ref().expect("step 10's form");
    eprintln!("known_r: {:?}", base);
    assert_eq!(base.form, BaseForm::Irb, "{:?}", steps[2]);
    assert_eq!(base.nested_rms, None);
}

#[test]
fn step_10_takes_the_nested_form_on_a_card_of_constant_rbb() {
    let b = benches(&KNOWN_NESTED, "nested");
    let s8 = step8(&b.open_collector, &HELD).unwrap_or_else(|u| panic!("step 8: {u:?}"));
    let s10 = step10(&b.forward, &HELD, s8.value("RE")).unwrap_or_else(|u| panic!("step 10: {u:?}"));
    let base = s10.base.as_ref().expect("step 10's form");
    eprintln!("known_r_nested: RE {:e}, {:?}, {:?}", s8.value("RE"), s10.params, base);
    assert_eq!(base.form, BaseForm::Nested, "{s10:?}");
    assert!(base.why.contains("on its bound"), "{}", base.why);
    assert!(((s10.value("RB") - KNOWN_NESTED.rb) / KNOWN_NESTED.rb).abs() < 0.01, "RB {:e} against {:e}", s10.value("RB"), KNOWN_NESTED.rb);
    assert_eq!(s10.value("RBM"), s10.value("RB"));
    assert_eq!(s10.params.iter().map(|p| p.name).collect::<Vec<_>>(), ["RB", "RBM"]);
    assert!(s10.params.iter().all(|p| p.on_bound.is_none()), "{s10:?}");
    assert!(base.nested_rms.is_some_and(f64::is_finite) && base.irb_rms.is_finite(), "{base:?}");
}

#[test]
fn steps_8_to_10_on_a_card_with_irb_of_10_ma() {
    // IRB = 10 mA lies 33 times above the window's top base current of 0.31 mA, where rbb has
    // fallen only 5% under RB. The run still decides RBM and IRB from these noise-free ngspice
    // points, all three within 1e-6 and none on a bound, in 231 evaluations against 50 on
    // known_r.
    let steps = steps(&benches(&KNOWN_IRB10M, "steps"));
    assert!(steps[2].params.iter().all(|p| p.on_bound.is_none()), "{:?}", steps[2]);
    for (name, got, want, error) in results(&KNOWN_IRB10M, &steps) {
        assert!(error.abs() < BAR, "{name}: {got:e} against {want:e}");
    }
}

#[test]
fn step_6_finalized_with_steps_8_to_10_returns_the_known_knee() {
    // The knee starts off by half in IKF and by 0.04 in NKF, as step 6 leaves it where the card's
    // own RC takes part of the fall of beta, and the rounds must bring both back with RC.
    let b = benches(&KNOWN_R, "rounds");
    let start = Held { ikf: HELD.ikf * 1.5, nkf: HELD.nkf - 0.04, ..HELD };
    let r = rounds(&b.forward, 0.75, 1.2, &b.output, &b.open_collector, start).unwrap_or_else(|(step, u)| panic!("step {step}: {u:?}"));
    let t = &r.last;
    eprintln!("{} trial RC, IKF {:e}, NKF {}, RC held {:e}, worst beta {:.4} %", r.trials, t.knee.ikf, t.knee.nkf, t.rc_held, t.knee.worst_beta_err_pct);
    assert!(r.settled(), "{r:?}");
    // noise-free points of a card of the same form, so every value comes back to 1e-5
    assert!(((t.knee.ikf - HELD.ikf) / HELD.ikf).abs() < 1e-5, "IKF {:e}", t.knee.ikf);
    assert!((t.knee.nkf - HELD.nkf).abs() < 1e-5, "NKF {}", t.knee.nkf);
    for (name, got, want, error) in results(&KNOWN_R, &[t.st8.clone(), t.st9.clone(), t.st10.clone()]) {
        assert!(error.abs() < 1e-5, "{name}: {got:e} against {want:e}");
    }
}
