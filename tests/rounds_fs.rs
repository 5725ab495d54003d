// =============================================================================
// rounds_fs.rs    Step 6 finalized on the large device's recorded fs curves
// =============================================================================

use gauge_sgp::bench::{GummelCurve, OpenCollector, OpenCollectorPoint, Output, OutputCurve};
use gauge_sgp::flow::s06_10_rounds::{rounds, Rounds, GAP_TOL, RC_SEARCH, ROOT_STEPS};
use gauge_sgp::flow::s06_knee::finalize;
use gauge_sgp::flow::s08_10_resistances::{BaseForm, Held, HIGH_IB};
use std::path::PathBuf;
use std::sync::OnceLock;

// -----------------------------------------------------------------------------
// Recorded curves
// -----------------------------------------------------------------------------

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/rounds").join(name)
}

/// The rows of a recorded table below its comments and column heads, every field a number.
fn table(name: &str, heads: &str) -> Vec<Vec<f64>> {
    let path = case(name);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    assert!(text.lines().any(|l| l.starts_with("# Generated file: made by tests/cases/rounds/make.sh")), "{name}: no generator line");
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.starts_with('#'));
    if !heads.is_empty() {
        assert_eq!(lines.next().map(|(_, l)| l), Some(heads), "{name}: column heads");
    }
    let width = heads.split('\t').count();
    lines
        .map(|(i, l)| {
            let row: Vec<f64> = l.split('\t').map(|f| f.parse().unwrap_or_else(|e| panic!("{name}:{}: {f:?}: {e}", i + 1))).collect();
            assert!(heads.is_empty() || row.len() == width, "{name}:{}: {} fields, {width} expected", i + 1, row.len());
            row
        })
        .collect()
}

struct Recorded {
    held: Held,
    v_lo: f64,
    v_hi: f64,
    forward: GummelCurve,
    output: Output,
    open_collector: OpenCollector,
}

fn recorded() -> Recorded {
    // held parameters, one name and value a line
    let path = case("held.tsv");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let value = |name: &str| -> f64 {
        let line = text.lines().find(|l| l.split('\t').next() == Some(name)).unwrap_or_else(|| panic!("held.tsv has no {name}"));
        line.split('\t').nth(1).and_then(|v| v.parse().ok()).unwrap_or_else(|| panic!("held.tsv: {line:?}"))
    };
    let held = Held { is: value("IS"), var: value("VAR"), bf: value("BF"), ise: value("ISE"), ne: value("NE"), vaf: value("VAF"), ikf: value("IKF"), nkf: value("NKF"), br: value("BR") };

    // forward Gummel, 25 C
    let f = table("forward.tsv", "veb\tie\tib\tic");
    let column = |rows: &[Vec<f64>], k: usize| rows.iter().map(|r| r[k]).collect::<Vec<f64>>();
    let forward = GummelCurve { temp: 25.0, vcb: 0.0, veb: column(&f, 0), ie: column(&f, 1), ib: column(&f, 2), ic: column(&f, 3) };

    // output curves at step 9's base currents
    let o = table("output.tsv", "ib_forced\tvec\tveb\tie\tib\tic");
    let curves = HIGH_IB
        .iter()
        .map(|&ib| {
            let rows: Vec<Vec<f64>> = o.iter().filter(|r| r[0] == ib).cloned().collect();
            assert!(!rows.is_empty(), "output.tsv has no curve at IB = {ib:e} A");
            OutputCurve { ib_forced: ib, vec: column(&rows, 1), veb: column(&rows, 2), ie: column(&rows, 3), ib: column(&rows, 4), ic: column(&rows, 5) }
        })
        .collect();
    assert_eq!(o.len(), 42, "output.tsv: two curves of VEC 0..1 V in 50 mV steps");

    // open collector
    let points = table("open_collector.tsv", "ib\tvec\tveb").iter().map(|r| OpenCollectorPoint { ib: r[0], vec: r[1], veb: r[2] }).collect();
    Recorded { held, v_lo: value("V_LO"), v_hi: value("V_HI"), forward, output: Output { curves }, open_collector: OpenCollector { points } }
}

/// the rounds on the recorded curves, run once for the tests that read them
fn fs() -> &'static Rounds {
    static RESULT: OnceLock<Rounds> = OnceLock::new();
    RESULT.get_or_init(|| {
        let c = recorded();
        let r = rounds(&c.forward, c.v_lo, c.v_hi, &c.output, &c.open_collector, c.held).unwrap_or_else(|(step, u)| panic!("step {step}: {u:?}"));
        let t = &r.last;
        eprintln!(
            "fs: {} trial RC, {} finalizations, {} card evaluations; RC held {:.6e}, step 9 {:.6e} Ohm; RE held {:.6e}, step 8 {:.6e} Ohm; RB {:.6e} Ohm, RBM {:.6e} Ohm, IRB {:.6e} A; IKF {:.6e} A, NKF {:.6}, worst beta {:.4} %",
            r.trials,
            r.passes,
            r.evaluations,
            t.rc_held,
            t.st9.value("RC"),
            t.re_held,
            t.st8.value("RE"),
            t.st10.value("RB"),
            t.st10.value("RBM"),
            t.st10.value("IRB"),
            t.knee.ikf,
            t.knee.nkf,
            t.knee.worst_beta_err_pct
        );
        r
    })
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs()
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[test]
fn the_large_device_at_fs_settles() {
    // Holding RE, RB, RBM and IRB from the trial before, the search closed on a jump of step 9's
    // RC across the held one on these curves (98.01 Ohm held, 101.51 Ohm back, 13 trial RC).
    let r = fs();
    let t = &r.last;
    assert!(r.settled(), "{r:?}");
    assert!(relative(t.st9.value("RC"), t.rc_held) <= GAP_TOL, "RC {} against {}", t.st9.value("RC"), t.rc_held);
    assert!(t.re_gap() <= GAP_TOL && t.base_gap() <= GAP_TOL, "RE gap {:e}, RB gap {:e}", t.re_gap(), t.base_gap());
    assert!(r.trials < RC_SEARCH + ROOT_STEPS, "{} trial RC", r.trials);

    // IRB is decided on the large device, inside the window's base currents
    assert_eq!(t.st10.base.as_ref().map(|b| b.form), Some(BaseForm::Irb), "{:?}", t.st10);
    assert!(t.st10.params.iter().chain(&t.st8.params).chain(&t.st9.params).all(|p| p.on_bound.is_none()), "{t:?}");
}

#[test]
fn the_settle_bound_on_the_fs_result_just_inside_and_just_past() {
    let r = fs();
    let t = &r.last;
    let with = |change: &dyn Fn(&mut Rounds)| {
        let mut c = r.clone();
        change(&mut c);
        c.settled()
    };
    let set = |step: &mut gauge_sgp::flow::s08_10_resistances::Step, name: &str, value: f64| {
        step.params.iter_mut().find(|p| p.name == name).unwrap().value = value;
    };

    // step 9's RC, step 8's RE and step 10's RB, each on either side of the held value
    for share in [0.999f64, -0.999, 1.001, -1.001] {
        let inside = share.abs() < 1.0;
        let rc = t.rc_held * (1.0 + share * GAP_TOL);
        assert_eq!(with(&|c| set(&mut c.last.st9, "RC", rc)), inside, "RC {rc}");
        let re = t.re_held * (1.0 + share * GAP_TOL);
        assert_eq!(with(&|c| set(&mut c.last.st8, "RE", re)), inside, "RE {re}");
        let rb = t.rb_held[0] * (1.0 + share * GAP_TOL);
        assert_eq!(with(&|c| set(&mut c.last.st10, "RB", rb)), inside, "RB {rb}");
    }
}

#[test]
fn the_finalized_knee_does_not_depend_on_its_start() {
    // g(RC) is a function of the trial RC alone only if the finalization lands on one knee from
    // any start inside its box, so it is run from five starts about the settled IKF.
    let (c, r) = (recorded(), fs());
    let t = &r.last;
    let card = Held { ikf: t.knee.ikf, nkf: t.knee.nkf, ..c.held }.card(t.re_held, t.rc_held, t.rb_held[0], t.rb_held[1], t.rb_held[2]);
    for factor in [0.83, 0.9, 1.0, 1.5, 2.0] {
        let k = finalize(&c.forward, c.v_lo, c.v_hi, &card, factor * t.knee.ikf).unwrap_or_else(|u| panic!("start x{factor}: {u:?}"));
        assert!(relative(k.ikf, t.knee.ikf) < 1e-9 && (k.nkf - t.knee.nkf).abs() < 1e-9, "start x{factor}: IKF {:e}, NKF {} against {:e}, {}", k.ikf, k.nkf, t.knee.ikf, t.knee.nkf);
    }
}
