// =============================================================================
// step34_ngspice.rs    Flow steps 3 and 4 on ngspice Gummel of known cards
// =============================================================================

use gauge_sgp::bench::{self, GummelCurve};
use gauge_sgp::flow::s03_collector_current::step3;
use gauge_sgp::flow::s04_base_current::step4;
use gauge_sgp::flow::vt;
use gauge_sgp::ngspice::Runner;
use std::path::PathBuf;

// -----------------------------------------------------------------------------
// Helpers
// -----------------------------------------------------------------------------

struct Known {
    file: &'static str,
    subckt: &'static str,
    is: f64,
    var: f64,
    bf: f64,
    ise: f64,
    ne: f64,
}

const CARDS: [Known; 2] = [
    Known { file: "known_var4p3.spice",  subckt: "known_var4p3",  is: 1.0e-18, var: 4.3,  bf: 20.0, ise: 1.0e-16, ne: 1.55 },
    Known { file: "known_var1p35.spice", subckt: "known_var1p35", is: 5.0e-19, var: 1.35, bf: 32.0, ise: 2.5e-17, ne: 1.62 },
];

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gummel").join(name)
}

fn runner(tag: &str) -> Runner {
    let dir = std::env::temp_dir().join(format!("gauge-sgp-test-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    Runner::new(None, &dir).expect("ngspice must be on PATH for this test")
}

/// the forward curve at 25 C on the fit grid, as run.rs's kit_gummel reads the kit
fn forward(r: &Runner, k: &Known) -> GummelCurve {
    let ve = bench::gummel_all_grid();
    let models = format!(".include \"{}\"", case(k.file).display());
    let sat = bench::saturation_all_ve();
    let session = bench::gummel_session(&models, k.subckt, &ve, &sat, &bench::NOMINAL_TEMPS, format!("test {}", k.subckt)).unwrap();
    let plots = r.run(&session).unwrap();
    let gummel = bench::gummel_read(&plots, &ve, &sat, &bench::NOMINAL_TEMPS).unwrap();
    gummel.forward(25.0).unwrap().select(&bench::gummel_fit_grid())
}

fn within(name: &str, got: f64, want: f64, tol: f64) {
    assert!(((got - want) / want).abs() < tol, "{name}: {got:e} against {want:e}");
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[test]
fn steps_3_and_4_recover_known_cards_from_their_ngspice_gummel() {
    let r = runner("gummel-known");
    for k in &CARDS {
        let c = forward(&r, k);
        let s3 = step3(&c).unwrap();
        within("IS", s3.is, k.is, 0.01);
        within("VAR", s3.var, k.var, 0.01);
        let s4 = step4(&c, s3.is).unwrap();
        within("BF", s4.bf, k.bf, 0.01);
        within("ISE", s4.ise, k.ise, 0.01);
        within("NE", s4.ne, k.ne, 0.01);
        eprintln!("{}: {s3:?}\n{}: {s4:?}", k.subckt, k.subckt);
    }
}

#[test]
fn ngspice_currents_match_the_hand_equations_at_one_point() {
    // Hand calculation at VEB = 0.600 V, 25 C, VCB = 0 with vt() (ngspice's constants):
    // IC = IS (e^x - 1)(1 - VEB/VAR) and IB = IS/BF (e^x - 1) + ISE (e^(x/NE) - 1). gmin (1e-18 S)
    // adds 6e-19 A to IB, 5e-10 of it. The 2019 SI constants would put IC 8 ppm off, past 1e-7.
    let r = runner("gummel-hand");
    for k in &CARDS {
        let c = forward(&r, k);
        let i = c.veb.iter().position(|&v| v == 0.6).unwrap();
        let x = 0.6 / vt(25.0);
        let ic = k.is * x.exp_m1() * (1.0 - 0.6 / k.var);
        let ib = k.is / k.bf * x.exp_m1() + k.ise * (x / k.ne).exp_m1();
        within("IC at 0.6 V", c.ic[i], ic, 1e-7);
        within("IB at 0.6 V", c.ib[i], ib, 1e-7);
    }
}
