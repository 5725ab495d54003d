// =============================================================================
// temperature_ngspice.rs    Use case 2 and flow steps 12 to 14 on ngspice
// =============================================================================

use gauge_sgp::bench::{self, Gummel, GummelCurve};
use gauge_sgp::flow::vt;
use gauge_sgp::kit::{self, Kit};
use gauge_sgp::ngspice::{self, Runner};
use gauge_sgp::sgp::{self, Card, TempCoeffs};
use gauge_sgp::temperature;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::{Mutex, OnceLock};

// -----------------------------------------------------------------------------
// Known card and helpers
// -----------------------------------------------------------------------------

/// DC values of tests/cases/temperature/known_t.spice
const KNOWN: Card = Card { is: 3.0e-18, bf: 19.0, ise: 5.0e-16, ne: 1.64, br: 3.0e-3, vaf: 120.0, var: 3.8, ikf: 4.0e-4, nkf: 0.45, re: 6.0, rc: 120.0, rb: 80.0, rbm: 20.0, irb: 1.5e-4 };

/// temperature coefficients of known_t.spice
const KNOWN_TC: TempCoeffs = TempCoeffs { eg: 1.17, xti: 2.4, xtb: 0.8, tikf1: -3.0e-3, tikf2: 8.0e-6 };

const LARGE: &str = "sky130_fd_pr__pnp_05v5_W3p40L3p40";

// ngspice runs at reltol = 1e-6 on every current
const CURRENT_TOL: f64 = 1e-5;

// knee window of step 14, IC in A
const KNEE_IC: (f64, f64) = (1e-4, 1e-2);

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/temperature").join(name)
}

fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("gauge-sgp-test-temperature-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn runner(tag: &str) -> Runner {
    Runner::new(None, &scratch(tag)).expect("ngspice must be on PATH for this test")
}

// The tests of this file run in parallel, so they take turns at ngspice to keep to one run at a
// time.
static NGSPICE: Mutex<()> = Mutex::new(());

fn one_at_a_time() -> std::sync::MutexGuard<'static, ()> {
    NGSPICE.lock().unwrap_or_else(|e| e.into_inner())
}

/// the Gummel bench on the kit's points at the given temperatures, as run.rs runs the kit
fn gummel(r: &Runner, models: &str, subckt: &str, temps: &[f64]) -> Gummel {
    let (fwd, sat) = (bench::gummel_all_grid(), bench::saturation_all_ve());
    let session = bench::gummel_session(models, subckt, &fwd, &sat, temps, format!("test {subckt}")).unwrap();
    let plots = {
        let _one = one_at_a_time();
        r.run(&session).unwrap()
    };
    bench::gummel_read(&plots, &fwd, &sat, temps).unwrap()
}

fn include(path: &Path) -> String {
    format!(".include \"{}\"", path.display())
}

/// the known card with resistances at the flow's nine temperatures, run once for the file
fn known_gummel() -> &'static Gummel {
    static RUN: OnceLock<Gummel> = OnceLock::new();
    RUN.get_or_init(|| gummel(&runner("known-t"), &include(&case("known_t.spice")), "known_t", &bench::FLOW_TEMPS))
}

fn kit_tt() -> String {
    let k = Kit::load(&kit::default_kit_path().unwrap()).unwrap();
    k.section("tt").unwrap().lines.join("\n")
}

/// Both devices of the kit at tt, -40 and 150 C, run once for the file. The bench runs 25 C as
/// well, where its saturation curve runs.
fn kit_ends() -> &'static [(String, Gummel)] {
    static RUN: OnceLock<Vec<(String, Gummel)>> = OnceLock::new();
    RUN.get_or_init(|| {
        let r = runner("kit-ends");
        let models = kit_tt();
        kit::DEVICES.iter().map(|d| (d.to_string(), gummel(&r, &models, d, &[-40.0, 25.0, 150.0]))).collect()
    })
}

fn relative(got: f64, want: f64) -> f64 {
    ((got - want) / want).abs()
}

// -----------------------------------------------------------------------------
// A deck of the test's own
// -----------------------------------------------------------------------------

/// One operating point of `subckt` (pins c b e) at `temp`, with the collector and base at 0 and
/// the emitter driven by `emitter`, a source line to node e. The values of `print` come back by
/// name.
fn operating_point(tag: &str, models: &str, subckt: &str, temp: f64, emitter: &str, print: &[&str]) -> Vec<f64> {
    let dir = scratch(tag);
    std::fs::create_dir_all(&dir).unwrap();
    let deck = format!(
        "* operating point of {subckt} at {temp} C, a test deck\n\
         {models}\n\
         xq 0 b e {subckt}\n\
         vb b 0 dc 0\n\
         {emitter}\n\
         .options gmin=1e-18 abstol=1e-18 reltol=1e-6\n\
         .temp {temp}\n\
         .control\n\
         set numdgt=15\n\
         op\n\
         print {}\n\
         .endc\n\
         .end\n",
        print.join(" ")
    );
    std::fs::write(dir.join("deck.sp"), &deck).unwrap();
    std::fs::write(dir.join(".spiceinit"), "set num_threads=1\nset ngbehavior=hsa\n").unwrap();
    let out = {
        let _one = one_at_a_time();
        Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&dir).env("SPICE_USERINIT_DIR", &dir).stdin(Stdio::null()).output().expect("ngspice must be on PATH for this test")
    };
    let log = String::from_utf8_lossy(&out.stdout).into_owned() + &String::from_utf8_lossy(&out.stderr);
    assert!(out.status.success(), "{tag}: ngspice exited with {}\n{log}", out.status);
    assert!(ngspice::error_lines(&log).is_empty(), "{tag}: {:?}\n{log}", ngspice::error_lines(&log));
    assert!(log.contains(&format!("Doing analysis at TEMP = {temp:.6}")), "{tag}: not run at {temp} C\n{log}");
    let values = print
        .iter()
        .map(|name| {
            let found: Vec<f64> = log.lines().filter_map(|l| l.trim().strip_prefix(&format!("{name} = "))).map(|v| v.trim().parse::<f64>().unwrap_or(f64::NAN)).collect();
            match found.as_slice() {
                [v] if v.is_finite() => *v,
                _ => panic!("{tag}: {name} printed {found:?}\n{log}"),
            }
        })
        .collect();
    let _ = std::fs::remove_dir_all(&dir);
    values
}

// -----------------------------------------------------------------------------
// sgp::at_temp against ngspice
// -----------------------------------------------------------------------------

#[test]
fn the_card_at_temperature_agrees_with_ngspice_at_every_temperature_of_the_flow() {
    let g = known_gummel();
    let mut failures = Vec::new();
    for &t in &bench::FLOW_TEMPS {
        let at = sgp::at_temp(&KNOWN, &KNOWN_TC, t);

        // IC and IB of the forward curve where IC >= 100 pA
        let c = g.forward(t).unwrap();
        let (mut worst_ic, mut worst_ib, mut points) = (0.0f64, 0.0f64, 0);
        let mut start = None;
        for i in 0..c.veb.len() {
            let p = sgp::at_veb_vcb(&at, vt(t), c.veb[i], 0.0, start).unwrap_or_else(|e| panic!("{t} C: {e}"));
            start = Some([p.veb_i, p.vcb_i]);
            if c.ic[i] < bench::IC_FLOOR {
                continue;
            }
            let (e_ic, e_ib) = (relative(p.ic, c.ic[i]), relative(p.ib, c.ib[i]));
            for (what, e, card, spice) in [("IC", e_ic, p.ic, c.ic[i]), ("IB", e_ib, p.ib, c.ib[i])] {
                if !(e < CURRENT_TOL) {
                    failures.push(format!("{t} C, VEB = {:.3} V: {what} sgp.rs {card:e}, ngspice {spice:e}", c.veb[i]));
                }
            }
            worst_ic = worst_ic.max(e_ic);
            worst_ib = worst_ib.max(e_ib);
            points += 1;
        }
        eprintln!("{t} C forward: {points} points, worst IC {worst_ic:.2e}, worst IB {worst_ib:.2e} relative");
        assert!(points > 40, "{t} C: {points} points with IC >= 100 pA");
    }
    assert!(failures.is_empty(), "{} points past {CURRENT_TOL:e}:\n{}", failures.len(), failures.join("\n"));
}

// -----------------------------------------------------------------------------
// Steps 12 to 14 on known cards
// -----------------------------------------------------------------------------

/// |got - want| against the bound, printed
fn recovered(failures: &mut Vec<String>, name: &str, got: f64, want: f64, bound: f64) {
    let error = (got - want).abs();
    eprintln!("{name}: {got:.6e} against {want:.6e}, off by {error:.2e} (bound {bound:.2e})");
    if !(error <= bound) {
        failures.push(format!("{name}: {got:e} against {want:e}, off by {error:e}, bound {bound:e}"));
    }
}

/// EG, XTI, XTB and TIKF1 within 1%, TIKF2 within 5% of itself or 1e-7 /K2
fn steps_recover(card: &Card, g: &Gummel) -> Vec<String> {
    let curves: Vec<GummelCurve> = temperature::fit_curves(g).unwrap();
    let st = temperature::steps(&curves, card, KNEE_IC).unwrap_or_else(|(step, u)| panic!("step {step}: {u:?}"));
    eprintln!("step 12 at {:e} A: direct EG {:.5}, XTI {:.4}; worst residual {:.4} mV", st.s12.used.ic, st.s12.used.direct_eg, st.s12.used.direct_xti, st.s12.used.worst_mv());
    eprintln!("step 13: direct XTB {:.5}, {} rounds", st.s13.direct_xtb, st.s13.rounds);
    eprintln!("step 14: worst residual {:.3e}; IKF(T) {:?}", st.s14.worst, st.s14.knees.iter().map(|(t, k)| (*t, k.ikf, k.worst_beta_err_pct)).collect::<Vec<_>>());
    let mut failures = Vec::new();
    recovered(&mut failures, "EG", st.s12.used.eg, KNOWN_TC.eg, 0.01 * KNOWN_TC.eg.abs());
    recovered(&mut failures, "XTI", st.s12.used.xti, KNOWN_TC.xti, 0.01 * KNOWN_TC.xti.abs());
    recovered(&mut failures, "XTB", st.s13.xtb, KNOWN_TC.xtb, 0.01 * KNOWN_TC.xtb.abs());
    recovered(&mut failures, "TIKF1", st.s14.tikf1, KNOWN_TC.tikf1, 0.01 * KNOWN_TC.tikf1.abs());
    recovered(&mut failures, "TIKF2", st.s14.tikf2, KNOWN_TC.tikf2, (0.05 * KNOWN_TC.tikf2.abs()).max(1e-7));
    failures
}

#[test]
fn steps_12_to_14_recover_the_known_card_with_series_resistances() {
    let failures = steps_recover(&KNOWN, known_gummel());
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

// -----------------------------------------------------------------------------
// Use case 2 against direct operating points
// -----------------------------------------------------------------------------

fn gauge(args: &[&str]) -> (i32, String, String) {
    let o = Command::new(env!("CARGO_BIN_EXE_gauge-sgp")).args(args).stdin(Stdio::null()).output().unwrap();
    (o.status.code().unwrap_or(-1), String::from_utf8_lossy(&o.stdout).into(), String::from_utf8_lossy(&o.stderr).into())
}

#[test]
fn vbe_err_at_150_c_is_the_difference_of_two_direct_operating_points() {
    let out = scratch("vbe-t");
    let out_arg = out.to_str().unwrap();

    // fit and the bench command
    let (code, _, err) = {
        let _one = one_at_a_time();
        gauge(&["fit", "--device", "pnp_05v5_W3p40L3p40", "--section", "tt", "--out", out_arg, "--jobs", "1"])
    };
    assert_eq!(code, 0, "the large card at tt must be written:\n{err}");
    let (code, stdout, err) = {
        let _one = one_at_a_time();
        gauge(&["vbe-t", "--device", "pnp_05v5_W3p40L3p40", "--section", "tt", "--out", out_arg])
    };
    assert_eq!(code, 0, "{err}");
    let lines: Vec<&str> = stdout.lines().collect();
    let labels: Vec<&str> = err.lines().filter(|l| l.contains(" C: VEB at IE = 10 uA")).collect();
    assert_eq!(lines.len(), 9, "{stdout}");
    for (k, t) in bench::FLOW_TEMPS.iter().enumerate() {
        assert!(labels[k].starts_with(&format!("{t} C: ")), "line {k} is not {t} C: {}", labels[k]);
    }
    let printed: f64 = lines[8].strip_prefix("vbe_err_mv = ").and_then(|v| v.parse().ok()).unwrap_or_else(|| panic!("150 C line: {}", lines[8]));

    // the same point, kit and card, each in a deck of its own
    let card = out.join(format!("cards/{LARGE}/tt.spice"));
    let card_subckt = format!("{LARGE}_sgp");
    assert!(std::fs::read_to_string(&card).unwrap().contains(&format!(".subckt {card_subckt} ")), "{}", card.display());
    let source = "ie 0 e dc 10e-6";
    let kit_veb = operating_point("op-kit-150", &kit_tt(), LARGE, 150.0, source, &["v(e)"])[0];
    let card_veb = operating_point("op-card-150", &include(&card), &card_subckt, 150.0, source, &["v(e)"])[0];
    let direct = 1e3 * (card_veb - kit_veb).abs();
    eprintln!("150 C: kit VEB {kit_veb:.9} V, card VEB {card_veb:.9} V, direct {direct:.6} mV, vbe-t {printed:.6} mV, apart by {:.1e} mV", (direct - printed).abs());
    assert!((direct - printed).abs() < 0.01, "direct {direct} mV against vbe-t {printed} mV");
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn veb_at_a_fixed_current_gives_that_current_back_at_an_operating_point() {
    let (_, g) = kit_ends().iter().find(|(d, _)| d == LARGE).unwrap();
    let models = kit_tt();
    for t in [150.0, -40.0] {
        let c = g.forward(t).unwrap().select(&bench::gummel_fit_grid());
        for (what, target) in [("IC", 1e-6), ("IB", 300e-9)] {
            let veb = if what == "IC" { c.veb_at_ic(target) } else { c.veb_at_ib(target) }.unwrap();
            let source = format!("ve e 0 dc {veb:.15e}");
            let v = operating_point(&format!("op-{what}-{t}"), &models, LARGE, t, &source, &["i(ve)", "i(vb)"]);
            let (ie, ib) = (-v[0], v[1]);
            let got = if what == "IC" { ie - ib } else { ib };
            eprintln!("{what} = {target:e} A at {t} C: VEB {veb:.6} V by interpolation, {what} = {got:e} A at that VEB, off by {:.2e}", relative(got, target));
            assert!(relative(got, target) < 1e-3, "{t} C {what}: {got:e} A against {target:e} A");
        }
    }
}

// -----------------------------------------------------------------------------
// The kit's window at both ends of the range
// -----------------------------------------------------------------------------

/// (gmin, abstol) of decks/gummel.sp, each set once on its option lines
fn gummel_deck_options() -> (f64, f64) {
    let text = std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("decks/gummel.sp")).unwrap();
    let words: Vec<&str> = text.lines().map(str::trim).filter(|l| l.starts_with("option ") || l.starts_with(".option")).flat_map(str::split_whitespace).collect();
    let value = |name: &str| {
        let found: Vec<&str> = words.iter().filter_map(|w| w.strip_prefix(&format!("{name}="))).collect();
        match found.as_slice() {
            [v] => v.parse::<f64>().unwrap_or_else(|_| panic!("{name}={v} is not a number")),
            _ => panic!("decks/gummel.sp sets {name} {} times: {found:?}", found.len()),
        }
    };
    (value("gmin"), value("abstol"))
}

#[test]
fn the_kit_current_is_rising_and_far_above_the_deck_tolerances_at_minus_40_and_150_c() {
    let (gmin, abstol) = gummel_deck_options();
    for (device, g) in kit_ends() {
        for t in [-40.0, 150.0] {
            let c = g.forward(t).unwrap();
            assert_eq!(c.veb.len(), bench::gummel_all_grid().len());

            // every point the fit and the playback use, a run up to the top of the sweep
            let used: Vec<usize> = (0..c.veb.len()).filter(|&i| c.ic[i] >= bench::IC_FLOOR).collect();
            assert!(used.len() > 40, "{device} {t} C: {} points", used.len());
            assert!(used.windows(2).all(|w| w[1] == w[0] + 1) && *used.last().unwrap() == c.veb.len() - 1, "{device} {t} C: IC leaves the window inside the sweep");
            for w in used.windows(2) {
                assert!(c.ic[w[1]] > c.ic[w[0]], "{device} {t} C: IC {:e} A at {:.3} V after {:e} A", c.ic[w[1]], c.veb[w[1]], c.ic[w[0]]);
            }

            // the smallest current there against gmin across the largest VEB, and abstol
            let smallest = used.iter().map(|&i| c.ic[i].min(c.ib[i])).fold(f64::INFINITY, f64::min);
            let v_top = used.iter().map(|&i| c.veb[i].abs()).fold(0.0, f64::max);
            eprintln!(
                "{device} {t} C: {} points from {:.3} V, smallest current {smallest:e} A, gmin current {:.1e} A, abstol {abstol:e} A",
                used.len(),
                c.veb[used[0]],
                gmin * v_top
            );
            assert!(smallest > 0.0, "{device} {t} C: smallest current {smallest:e} A");
            assert!(gmin * v_top < 1e-3 * smallest, "{device} {t} C: gmin {gmin:e} S across {v_top} V against {smallest:e} A");
            assert!(abstol < 1e-3 * smallest, "{device} {t} C: abstol {abstol:e} A against {smallest:e} A");
        }
    }
}

// -----------------------------------------------------------------------------
// VEB at a forced IE in sgp.rs against ngspice
// -----------------------------------------------------------------------------

/// The VEB errors that the report gives beside each fit of step 12 are solved in sgp.rs at a forced
/// IE, so that solve is held to an ngspice operating point of the known card at the ends of the
/// list and at TNOM, within 1 uV. A VEB taken without RE's drop (60 uV at 10 uA) or at the wrong
/// temperature's IS would be far outside it.
#[test]
fn veb_at_a_forced_emitter_current_agrees_with_ngspice_at_every_end() {
    let ie = temperature::VBE_IE;
    for temp in [-40.0, 25.0, 150.0] {
        let sim = operating_point(&format!("op-known-ie-{temp}"), &include(&case("known_t.spice")), "known_t", temp, "ie 0 e dc 10e-6", &["v(e)"])[0];
        let p = sgp::at_ie_vcb(&sgp::at_temp(&KNOWN, &KNOWN_TC, temp), vt(temp), ie, 0.0, None).unwrap();
        eprintln!("{temp} C: ngspice VEB {sim:.9} V, sgp.rs {:.9} V", p.veb);
        assert!((p.veb - sim).abs() < 1e-6, "{temp} C: sgp.rs {} V against ngspice {sim} V", p.veb);
        assert!((p.ie / ie - 1.0).abs() < 1e-9 && p.vcb.abs() < 1e-9, "{temp} C: {p:?}");
    }
}
