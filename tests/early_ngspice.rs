// =============================================================================
// early_ngspice.rs    Early and output benches and flow step 5 on ngspice
// =============================================================================

use gauge_sgp::bench::{self, Early, Output};
use gauge_sgp::flow::s03_collector_current::step3;
use gauge_sgp::flow::s05_early::{self, step5};
use gauge_sgp::flow::vt;
use gauge_sgp::kit::{self, default_kit_path, Kit};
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
    vaf: f64,
    bf: f64,
    ise: f64,
    ne: f64,
}

const CARDS: [Known; 2] = [
    Known { file: "known_var4p3.spice",  subckt: "known_early_var4p3",  is: 1.0e-18, var: 4.3,  vaf: 110.0, bf: 20.0, ise: 1.0e-16, ne: 1.55 },
    Known { file: "known_var1p35.spice", subckt: "known_early_var1p35", is: 5.0e-19, var: 1.35, vaf: 240.0, bf: 32.0, ise: 2.5e-17, ne: 1.62 },
];

impl Known {
    fn models(&self) -> String {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/early").join(self.file);
        format!(".include \"{}\"", path.display())
    }

    /// ngspice's level 1 collector and base currents with PNP signs, no IKF, BR = 1, ISC = 0
    fn currents(&self, veb: f64, vcb: f64) -> (f64, f64) {
        let vt = vt(25.0);
        let cbe = self.is * (veb / vt).exp_m1();
        let cbc = self.is * (vcb / vt).exp_m1();
        let ic = (cbe - cbc) * (1.0 - vcb / self.vaf - veb / self.var) - cbc;
        let ib = cbe / self.bf + self.ise * (veb / (self.ne * vt)).exp_m1() + cbc;
        (ic, ib)
    }
}

fn runner(tag: &str) -> Runner {
    let dir = std::env::temp_dir().join(format!("gauge-sgp-test-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    Runner::new(None, &dir).expect("ngspice must be on PATH for this test")
}

fn kit_tt() -> String {
    let kit = Kit::load(&default_kit_path().unwrap()).unwrap();
    kit.section("tt").unwrap().lines.join("\n")
}

fn early(r: &Runner, models: &str, subckt: &str, vebs: &[f64]) -> Early {
    let plots = r.run(&bench::early_session(models, subckt, vebs, format!("test early {subckt}")).unwrap()).unwrap();
    bench::early_read(&plots, vebs).unwrap()
}

fn output(r: &Runner, models: &str, subckt: &str, ibs: &[f64]) -> Output {
    let plots = r.run(&bench::output_session(models, subckt, ibs, format!("test output {subckt}")).unwrap()).unwrap();
    bench::output_read(&plots, ibs).unwrap()
}

/// step 3's VAR from the forward Gummel curve at 25 C on the fit grid
fn var_of(r: &Runner, models: &str, subckt: &str) -> f64 {
    let ve = bench::gummel_all_grid();
    let sat = bench::saturation_card_ve();
    let session = bench::gummel_session(models, subckt, &ve, &sat, &bench::NOMINAL_TEMPS, format!("test gummel {subckt}")).unwrap();
    let gummel = bench::gummel_read(&r.run(&session).unwrap(), &ve, &sat, &bench::NOMINAL_TEMPS).unwrap();
    step3(&gummel.forward(25.0).unwrap().select(&bench::gummel_fit_grid())).unwrap().var
}

fn within(name: &str, got: f64, want: f64, tol: f64) {
    assert!(((got - want) / want).abs() < tol, "{name}: {got:e} against {want:e}");
}

fn all_vebs() -> Vec<f64> {
    bench::EARLY_VEB_FIT.iter().chain(&bench::EARLY_VEB_UNSEEN).copied().collect()
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[test]
fn the_kits_ic_is_positive_and_rises_with_reverse_vcb_at_every_veb() {
    let r = runner("early-kit");
    let models = kit_tt();
    let vebs = all_vebs();
    for device in kit::DEVICES {
        let e = early(&r, &models, device, &vebs);
        for c in &e.curves {
            assert_eq!(c.vcb.len(), 81);
            assert!(c.ic.iter().all(|x| *x > 0.0), "{device} VEB = {}: IC {:?}", c.veb, c.ic);
            for i in 1..c.ic.len() {
                assert!(c.vcb[i] < c.vcb[i - 1] && c.ic[i] > c.ic[i - 1], "{device} VEB = {}: IC {:e} at VCB {} after {:e} at {}", c.veb, c.ic[i], c.vcb[i], c.ic[i - 1], c.vcb[i - 1]);
            }
        }
    }
}

#[test]
fn step5_recovers_vaf_of_known_cards_from_their_ngspice_early() {
    let r = runner("early-known");
    for k in &CARDS {
        let models = k.models();
        let curve = early(&r, &models, k.subckt, &bench::EARLY_VEB_FIT).at(s05_early::VEB).unwrap().clone();

        // step 3's VAR, as the flow runs, and the card's own
        let var = var_of(&r, &models, k.subckt);
        within("VAR of step 3", var, k.var, 0.01);
        for (whose, v) in [("step 3's", var), ("the card's", k.var)] {
            let s = step5(&curve, v).unwrap();
            eprintln!("{}: {whose} VAR {v:.6} V, VAF {:.6} V against {} V, bare -1/slope {:.3} V, r {:.9}", k.subckt, s.vaf, k.vaf, -1.0 / s.slope, s.line.r);
            within("VAF", s.vaf, k.vaf, 0.01);
        }
    }
}

#[test]
fn the_early_reader_matches_the_hand_equations_at_one_point() {
    // Hand calculation at VEB = 0.60 V, VCB = -2 V, 25 C: IC = IS (e^(VEB/VT) - e^(VCB/VT))
    // (1 - VCB/VAF - VEB/VAR) + IS/BR. gmin (1e-18 S) moves IC by under 1e-9 of itself. A swapped
    // sign of VCB in the Early factor moves IC by 4/VAF, 1.7% or more.
    let r = runner("early-hand");
    for k in &CARDS {
        let c = early(&r, &k.models(), k.subckt, &[0.6]).at(0.6).unwrap().clone();
        let i = c.vcb.iter().position(|&v| (v + 2.0).abs() < 1e-9).unwrap();
        let (ic, ib) = k.currents(0.6, c.vcb[i]);
        eprintln!("{}: IC {:e} A against {ic:e} A, IB {:e} A against {ib:e} A", k.subckt, c.ic[i], c.ib[i]);
        within("IC at VCB = -2 V", c.ic[i], ic, 1e-6);
        within("IB at VCB = -2 V", c.ib[i], ib, 1e-6);

        // the swapped sign misses
        let factor = |sign: f64| 1.0 - sign * c.vcb[i] / k.vaf - 0.6 / k.var;
        let swapped = ic * factor(-1.0) / factor(1.0);
        assert!(((c.ic[i] - swapped) / swapped).abs() > 1e-2, "{swapped:e} {ic:e}");
    }
}

#[test]
fn the_kits_output_bench_reads_the_forced_base_current() {
    let r = runner("output-kit");
    let device = kit::DEVICES[1];
    let ibs: Vec<f64> = bench::OUTPUT_IB_FIT.iter().chain(&bench::OUTPUT_IB_UNSEEN).copied().collect();
    let o = output(&r, &kit_tt(), device, &ibs);
    for &ib in &ibs {
        let c = o.at(ib).unwrap();
        assert!(c.ib.iter().all(|x| ((x - ib) / ib).abs() < 1e-6), "{ib:e}: {:?}", c.ib);
        let top = c.vec.len() - 1;
        assert!((c.vec[top] - 5.0).abs() < 1e-9);
        assert!(c.ic[top] > 0.0 && c.ic[top] < c.ie[top], "{ib:e} at 5 V: IC {:e}, IE {:e}", c.ic[top], c.ie[top]);
        eprintln!("{device} IB {ib:e} A at VEC = 5 V: VEB {:.4} V, IC {:e} A, IC/IB {:.3}", c.veb[top], c.ic[top], c.ic[top] / c.ib[top]);
    }
}

#[test]
fn an_output_point_matches_the_hand_equations_on_a_known_card() {
    // Hand calculation at VEC = 5 V from the read VEB, with VCB = VEB - VEC reverse: IC and IB of
    // ngspice's level 1 equations, so IB must be the forced current and IC/IB the card's ratio.
    let r = runner("output-hand");
    for k in &CARDS {
        let o = output(&r, &k.models(), k.subckt, &bench::OUTPUT_IB_FIT);
        for &ib in &bench::OUTPUT_IB_FIT {
            let c = o.at(ib).unwrap();
            let top = c.vec.len() - 1;
            let veb = c.veb[top];
            let (ic_hand, ib_hand) = k.currents(veb, veb - c.vec[top]);
            within("IB", ib_hand, c.ib[top], 1e-4);
            within("IC/IB", c.ic[top] / c.ib[top], ic_hand / ib_hand, 1e-4);
        }
    }
}

#[test]
fn the_kits_step5_vaf_at_tt() {
    let r = runner("early-kit-vaf");
    let models = kit_tt();
    for device in kit::DEVICES {
        let var = var_of(&r, &models, device);
        let curve = early(&r, &models, device, &bench::EARLY_VEB_FIT).at(s05_early::VEB).unwrap().clone();
        let s = step5(&curve, var).unwrap();
        eprintln!(
            "{device} tt: IC0 {:e} A, slope {:.4e} /V, bare -1/slope {:.2} V, VAR {:.4} V, VAF {:.2} V, r {:.9}, worst residual {:.4} %",
            s.ic0, s.slope, -1.0 / s.slope, var, s.vaf, s.line.r, 100.0 * s.worst_rel_residual
        );
        within("VAF against the bare slope and the factor", s.vaf, -1.0 / (s.slope * (1.0 - 0.6 / var)), 1e-12);
    }
}
