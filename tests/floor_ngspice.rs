// =============================================================================
// floor_ngspice.rs    Floor of a known card, and its refusals
// =============================================================================

use gauge_sgp::card::{self, Header, Param, Provenance};
use gauge_sgp::floor::{self, Bounds};
use gauge_sgp::ngspice::Runner;
use gauge_sgp::run;
use gauge_sgp::sgp::Card;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

// -----------------------------------------------------------------------------
// Helpers
// -----------------------------------------------------------------------------

const B: Bounds = Bounds { ic: 5.0, ib: 5.0, beta: 5.0 };

// tests/cases/floor/known.spice, subcircuit known_floor
const KNOWN: Card = Card { is: 5.0e-19, var: 1.35, bf: 32.0, ise: 2.4e-17, ne: 1.5, vaf: 240.0, ikf: 1.0e-4, nkf: 0.48, br: 1.0e-3, re: 150.0, rc: 400.0, rb: 500.0, rbm: 60.0, irb: 2.0e-5 };

static NGSPICE: Mutex<()> = Mutex::new(());

fn case(dir: &str, name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(dir).join(name)
}

fn scratch(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("gauge-sgp-floor-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    d
}

fn runner(tag: &str) -> Runner {
    Runner::new(None, &scratch(tag)).expect("ngspice must be on PATH for this test")
}

/// the known card's benches run by ngspice, as the kit's would be
fn known_kit(r: &Runner) -> run::Runs {
    let models = format!(".include \"{}\"", case("floor", "known.spice").display());
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    run::kit_runs(r, &models, "known_floor", "tt", &run::kit_points_nominal()).unwrap()
}

fn param(name: &'static str, value: f64) -> Param {
    Param { name, value, unit: "", prov: Provenance { step: 0, step_name: "test", curve: String::new(), range: String::new(), points: 0, figure: String::new() } }
}

/// a card file of `c` for the made-up device `known`, subcircuit known_sgp
fn card_file(c: &Card, dir: &Path) -> PathBuf {
    let caps = [("CJE", 6e-16), ("VJE", 0.75), ("MJE", 0.3), ("CJC", 6e-15), ("VJC", 0.55), ("MJC", 0.24)];
    let mut params: Vec<Param> = caps.iter().map(|(n, v)| param(n, *v)).collect();
    params.extend(floor::floor_params(&[], c));
    std::fs::create_dir_all(dir).unwrap();
    let path = dir.join("known.spice");
    std::fs::write(&path, card::write(&Header { device: "known".into(), section: "tt".into(), ..Default::default() }, &params, 0.5)).unwrap();
    path
}

// -----------------------------------------------------------------------------
// The known card
// -----------------------------------------------------------------------------

/// A plain card's own ngspice curves, used as the kit, give a floor of 0.1 % or less from a start
/// 20 % off in IS, BF, IKF and RB: the true card is a zero-error answer (a second simulation). The
/// floor card then agrees with ngspice's run of its file, and a copy with RC doubled does not.
#[test]
fn a_known_card_is_its_own_floor_and_agrees_with_ngspice() {
    let r = runner("known");
    let kit = known_kit(&r);
    let curves = floor::fit_points(&kit.gummel, &kit.early, &kit.output, &B).unwrap();
    let start = Card { is: KNOWN.is * 1.2, bf: KNOWN.bf * 0.8, ikf: KNOWN.ikf * 1.2, rb: KNOWN.rb * 0.8, ..KNOWN };
    let w_start = floor::worst(&floor::errors(&start, &curves).unwrap()).unwrap().0 * 5.0;
    let f = floor::search(&curves, &start, floor::EVALUATIONS).unwrap();
    assert!(f.undecided.is_none(), "{:?}", f.undecided);
    assert!(f.worst * 5.0 <= 0.1, "floor {:.4} % from a start at {w_start:.2} %", f.worst * 5.0);
    assert!(w_start > 10.0, "the start was {w_start:.2} % off");

    // sgp.rs against ngspice's run of the floor card's file
    let path = card_file(&f.card, &scratch("known-card"));
    let ng = {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        run::card_runs(&r, &path, "known", "tt", &floor::fit_points_of_card()).unwrap()
    };
    let a = floor::agreement(&f.card, &curves, &ng.gummel, &ng.early, &ng.output).unwrap();
    assert!(a.worst <= floor::AGREEMENT && a.compared > 1000, "{a:?}");
    // one ngspice current moved just inside and just past the 0.1 % limit
    for (factor, holds) in [(1.0009, true), (1.0011, false)] {
        let mut g = ng.gummel.clone();
        let c = g.curves.iter_mut().find(|c| c.temp == 25.0 && c.vcb == 0.0).unwrap();
        let i = c.veb.iter().position(|v| (v - 0.6).abs() < 1e-9).unwrap();
        c.ib[i] *= factor;
        assert_eq!(floor::agreement(&f.card, &curves, &g, &ng.early, &ng.output).is_ok(), holds, "IB at 0.6 V times {factor}");
    }
    let doubled = Card { rc: 2.0 * f.card.rc, ..f.card };
    let e = floor::agreement(&doubled, &curves, &ng.gummel, &ng.early, &ng.output).unwrap_err();
    assert!(e.0.contains("disagree"), "{e}");
}

// -----------------------------------------------------------------------------
// Refusals, end to end
// -----------------------------------------------------------------------------

const DEVICE: &str = "sky130_fd_pr__pnp_05v5_W3p40L3p40";

fn gauge(args: &[&str], out: &Path, env: &[(&str, &str)]) -> (i32, String) {
    let o = Command::new(env!("CARGO_BIN_EXE_gauge-sgp")).args(args).arg("--out").arg(out).envs(env.iter().copied()).output().unwrap();
    (o.status.code().unwrap_or(-1), String::from_utf8_lossy(&o.stderr).to_string())
}

fn nothing_written(out: &Path) {
    for ext in ["spice", "md"] {
        let p = floor::floor_path(out, DEVICE, "tt", ext);
        assert!(!p.exists(), "{} was written", p.display());
    }
}

#[test]
fn a_missing_card_stops_the_floor() {
    let out = scratch("missing");
    let (code, err) = gauge(&["floor", "--device", DEVICE, "--section", "tt"], &out, &[]);
    assert_eq!(code, 2, "{err}");
    assert!(err.contains("no card of the flow, written or rejected"), "{err}");
    nothing_written(&out);
}

#[test]
fn a_garbled_card_stops_the_floor() {
    let sample = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("doc/samples").join(DEVICE).join("tt.spice");
    let good = std::fs::read_to_string(&sample).unwrap();
    for (what, text, says) in [
        ("value", good.replacen("+ is=", "+ is=x", 1), "is not a number"),
        ("name", good.replacen("+ bf=", "+ bfx=", 1), "not a parameter that the flow writes"),
        ("no IKF", good.lines().filter(|l| !l.starts_with("+ ikf=")).collect::<Vec<_>>().join("\n"), "lacks IKF"),
    ] {
        let out = scratch(&format!("garbled-{}", what.replace(' ', "-")));
        let path = run::rejected_path(&out, DEVICE, "tt", "spice");
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, text).unwrap();
        let (code, err) = gauge(&["floor", "--device", DEVICE, "--section", "tt"], &out, &[]);
        assert_eq!(code, 2, "{what}: {err}");
        assert!(err.contains(says), "{what}: {err}");
        nothing_written(&out);
    }
}

#[test]
fn a_garbled_curve_stops_the_floor() {
    let out = scratch("curve");
    let path = run::card_path(&out, DEVICE, "tt");
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::copy(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("doc/samples").join(DEVICE).join("tt.spice"), &path).unwrap();
    let stub = case("one_session", "ngspice_edit.sh");
    let (code, err) = gauge(&["floor", "--device", DEVICE, "--section", "tt", "--ngspice", stub.to_str().unwrap()], &out, &[("RAW_EDIT", "gummel_garble")]);
    assert_eq!(code, 2, "{err}");
    assert!(err.contains("tt kit: ngspice run failed") && err.contains("expected the value of `i(ve_gum)`"), "{err}");
    nothing_written(&out);
}
