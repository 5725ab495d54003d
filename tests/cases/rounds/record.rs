// =============================================================================
// record.rs    Kit curves and held parameters of the large device at fs
// =============================================================================

use gauge_sgp::bench::{self, GummelCurve};
use gauge_sgp::flow::{s03_collector_current as s03, s04_base_current as s04, s05_early as s05, s06_knee as s06, s07_reverse_base as s07};
use gauge_sgp::flow::s08_10_resistances::HIGH_IB;
use gauge_sgp::kit::{self, Kit};
use gauge_sgp::ngspice::Runner;
use gauge_sgp::run;
use std::fmt::Write as _;
use std::path::PathBuf;

const DEVICE:  &str = "sky130_fd_pr__pnp_05v5_W3p40L3p40";
const SECTION: &str = "fs";

/// Step 9 reads each curve up to VEC = 1 V, so the recording stops there.
const OUTPUT_VEC_TOP: f64 = 1.0;

fn main() {
    if let Err(e) = record() {
        eprintln!("record: {e}");
        std::process::exit(2);
    }
}

fn record() -> Result<(), String> {
    let args: Vec<String> = std::env::args().collect();
    let [_, out, work, note] = args.as_slice() else {
        return Err("usage: record OUT_DIR WORK_DIR NOTE".into());
    };
    let (out, work) = (PathBuf::from(out), PathBuf::from(work));

    // kit session, as the fit runs it
    let kit = Kit::load(&kit::default_kit_path().map_err(|e| e.0)?).map_err(|e| e.0)?;
    let section = kit.section(SECTION).map_err(|e| e.0)?;
    let runner = Runner::new(None, &work).map_err(|e| e.0)?;
    let runs = run::kit_runs(&runner, &section.lines.join("\n"), DEVICE, SECTION, &run::kit_points()).map_err(|e| e.0)?;
    let t = bench::CV_TEMP;
    let forward = runs.gummel.forward(t).map_err(|e| e.0)?.select(&bench::gummel_fit_grid());
    let saturation = runs.gummel.saturation(t).map_err(|e| e.0)?.select(&bench::saturation_fit_veb());
    let open_collector = runs.open_collector.as_ref().ok_or("the kit's session has no open-collector bench")?;

    // steps 3 to 7
    let why = |step: u8, u: gauge_sgp::flow::s02_junction_caps::Undecided| format!("step {step}: {} {}", u.param, u.why);
    let st3 = s03::step3(&forward).map_err(|u| why(3, u))?;
    let st5 = s05::step5(runs.early.at(s05::VEB).map_err(|e| e.0)?, st3.var).map_err(|u| why(5, u))?;
    let st4 = s04::step4(&forward, st3.is).map_err(|u| why(4, u))?;
    let st6 = s06::step6(&forward, &s06::Held { is: st3.is, var: st3.var, bf: st4.bf, ise: st4.ise, ne: st4.ne }).map_err(|u| why(6, u))?;
    let st7 = s07::step7(&saturation, &s07::Held { is: st3.is, bf: st4.bf, ise: st4.ise, ne: st4.ne }).map_err(|u| why(7, u))?;

    let head = |what: &str| format!("# {DEVICE} at the kit section {SECTION}, 25 C: {what}.\n# Generated file: {note}; do not edit.\n");
    let write = |name: &str, text: String| std::fs::write(out.join(name), text).map_err(|e| format!("{name}: {e}"));

    // held parameters
    let mut s = head("DC parameters of flow steps 3 to 7 and step 6's VEB window");
    for (name, v) in [("IS", st3.is), ("VAR", st3.var), ("BF", st4.bf), ("ISE", st4.ise), ("NE", st4.ne), ("VAF", st5.vaf), ("IKF", st6.ikf), ("NKF", st6.nkf), ("BR", st7.br), ("V_LO", st6.v_lo), ("V_HI", st6.v_hi)] {
        let _ = writeln!(s, "{name}\t{v:e}");
    }
    write("held.tsv", s)?;

    // forward Gummel
    let GummelCurve { veb, ie, ib, ic, .. } = &forward;
    let mut s = head("Forward Gummel (VCB = 0) on the fit grid");
    s.push_str("veb\tie\tib\tic\n");
    for i in 0..veb.len() {
        let _ = writeln!(s, "{:e}\t{:e}\t{:e}\t{:e}", veb[i], ie[i], ib[i], ic[i]);
    }
    write("forward.tsv", s)?;

    // output curves at step 9's base currents
    let mut s = head(&format!("Output curves at IB = 1 and 10 uA, VEC 0..{OUTPUT_VEC_TOP} V"));
    s.push_str("ib_forced\tvec\tveb\tie\tib\tic\n");
    for forced in HIGH_IB {
        let c = runs.output.at(forced).map_err(|e| e.0)?;
        for i in (0..c.vec.len()).filter(|&i| c.vec[i] <= OUTPUT_VEC_TOP + 1e-9) {
            let _ = writeln!(s, "{:e}\t{:e}\t{:e}\t{:e}\t{:e}\t{:e}", c.ib_forced, c.vec[i], c.veb[i], c.ie[i], c.ib[i], c.ic[i]);
        }
    }
    write("output.tsv", s)?;

    // open collector
    let mut s = head("Open-collector points (IC = 0, IE = IB forced)");
    s.push_str("ib\tvec\tveb\n");
    for p in &open_collector.points {
        let _ = writeln!(s, "{:e}\t{:e}\t{:e}", p.ib, p.vec, p.veb);
    }
    write("open_collector.tsv", s)?;
    Ok(())
}
