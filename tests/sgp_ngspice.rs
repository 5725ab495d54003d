// =============================================================================
// sgp_ngspice.rs    Card equations of sgp.rs against ngspice
// =============================================================================

use gauge_sgp::bench;
use gauge_sgp::flow::vt;
use gauge_sgp::ngspice::Runner;
use gauge_sgp::sgp::{self, Card};
use std::path::PathBuf;

const KNOWN: Card = Card { is: 5.0e-19, bf: 32.0, ise: 2.4e-17, ne: 1.5, br: 1.0e-3, vaf: 240.0, var: 1.35, ikf: 1.0e-4, nkf: 0.48, re: 150.0, rc: 400.0, rb: 500.0, rbm: 60.0, irb: 2.0e-5 };

// ngspice runs at reltol = 1e-6 on every current
const TOL: f64 = 1e-5;

fn models() -> String {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/resistances/known_r.spice");
    format!(".include \"{}\"", path.display())
}

fn runner() -> Runner {
    let dir = std::env::temp_dir().join(format!("gauge-sgp-test-sgp-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    Runner::new(None, &dir).expect("ngspice must be on PATH for this test")
}

fn close(what: &str, card: f64, spice: f64) {
    assert!(((card - spice) / spice).abs() < TOL, "{what}: sgp.rs {card:e}, ngspice {spice:e}");
}

#[test]
fn gummel_and_output_points_agree_with_ngspice() {
    let r = runner();
    let t = vt(25.0);

    // Gummel, forward and saturation
    let (fwd, sat) = (bench::gummel_all_grid(), bench::saturation_all_ve());
    let session = bench::gummel_session(&models(), "known_r", &fwd, &sat, &bench::NOMINAL_TEMPS, "test sgp gummel".into()).unwrap();
    let g = bench::gummel_read(&r.run(&session).unwrap(), &fwd, &sat, &bench::NOMINAL_TEMPS).unwrap();
    let mut checked = 0;
    for c in [g.forward(25.0).unwrap(), g.saturation(25.0).unwrap()] {
        let mut start = None;
        for i in 0..c.veb.len() {
            let p = sgp::at_veb_vcb(&KNOWN, t, c.veb[i], c.vcb, start).unwrap();
            start = Some([p.veb_i, p.vcb_i]);
            if c.ib[i].abs() < 1e-12 {
                continue;
            }
            let at = format!("VEB = {:.3} V, VCB = {} V", c.veb[i], c.vcb);
            close(&format!("IB at {at}"), p.ib, c.ib[i]);
            if c.ie[i].abs() > 1e-12 {
                close(&format!("IE at {at}"), p.ie, c.ie[i]);
            }
            checked += 1;
        }
    }
    assert!(checked > 150, "{checked}");

    // output
    let ibs = bench::OUTPUT_IB_FIT;
    let session = bench::output_session(&models(), "known_r", &ibs, "test sgp output".into()).unwrap();
    let o = bench::output_read(&r.run(&session).unwrap(), &ibs).unwrap();
    for c in &o.curves {
        let mut start = None;
        for i in 0..c.vec.len() {
            let p = sgp::at_ib_vec(&KNOWN, t, c.ib_forced, c.vec[i], start).unwrap();
            start = Some([p.veb_i, p.vcb_i]);
            let at = format!("IB = {:e} A, VEC = {:.3} V", c.ib_forced, c.vec[i]);
            close(&format!("VEB at {at}"), p.veb, c.veb[i]);
            if c.ie[i].abs() > 1e-3 * c.ib_forced {
                close(&format!("IE at {at}"), p.ie, c.ie[i]);
            }
        }
    }
}
