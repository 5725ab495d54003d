// =============================================================================
// figures_by_hand.rs    Playback figures against hand values on known cards
// =============================================================================

use gauge_sgp::bench::{self, Cv, Early, Gummel, Output};
use gauge_sgp::run::{card_points, kit_points, Points};
use gauge_sgp::flow::vt;
use gauge_sgp::ngspice::{Plot, Runner, Session};
use gauge_sgp::playback::{self, Figure};
use std::path::PathBuf;
use std::sync::Mutex;

// -----------------------------------------------------------------------------
// Kit stand-in
// -----------------------------------------------------------------------------

// tests/cases/by_hand/kit.spice, as the hand values read it
const IS:  f64 = 1.5e-18;
const BF:  f64 = 21.0;
const BR:  f64 = 0.05;
const VAF: f64 = 100.0;
const VAR: f64 = 3.2;
const IKF: f64 = 1.0e-3;

// br_x0p95.spice and vaf_80.spice
const BR_CARD:  f64 = 0.0475;
const VAF_CARD: f64 = 80.0;

/// in percentage points. ngspice runs every bench at reltol = 1e-6, and each hand value drops
/// only terms below 1e-6 of the figure.
const TOLERANCE_PCT: f64 = 1e-3;

// -----------------------------------------------------------------------------
// Sessions
// -----------------------------------------------------------------------------

struct Card {
    models: String,
    subckt: String,
}

/// tests/cases/by_hand/<stem>.spice, whose subcircuit is by_hand_<stem>
fn card(stem: &str) -> Card {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/by_hand").join(format!("{stem}.spice"));
    assert!(path.is_file(), "{} is missing", path.display());
    Card { models: format!(".include \"{}\"", path.display()), subckt: format!("by_hand_{stem}") }
}

fn runner(tag: &str) -> Runner {
    let dir = std::env::temp_dir().join(format!("gauge-sgp-test-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    Runner::new(None, &dir).expect("ngspice must be on PATH for this test")
}

// The tests of this file run in parallel, so they take turns at ngspice to keep to one run at a
// time.
static NGSPICE: Mutex<()> = Mutex::new(());

fn run(r: &Runner, session: &Session) -> Vec<Plot> {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    r.run(session).unwrap()
}

fn cv(r: &Runner, c: &Card, at: &Points) -> Cv {
    let session = bench::cv_session(&c.models, &c.subckt, &at.cv, format!("test by hand cv {}", c.subckt)).unwrap();
    bench::cv_read(&run(r, &session), &at.cv).unwrap()
}

fn gummel(r: &Runner, c: &Card, at: &Points) -> Gummel {
    let session = bench::gummel_session(&c.models, &c.subckt, &at.forward, &at.saturation, &bench::NOMINAL_TEMPS, format!("test by hand gummel {}", c.subckt)).unwrap();
    bench::gummel_read(&run(r, &session), &at.forward, &at.saturation, &bench::NOMINAL_TEMPS).unwrap()
}

fn early(r: &Runner, c: &Card, at: &Points) -> Early {
    let session = bench::early_session(&c.models, &c.subckt, &at.veb, format!("test by hand early {}", c.subckt)).unwrap();
    bench::early_read(&run(r, &session), &at.veb).unwrap()
}

fn output(r: &Runner, c: &Card, at: &Points) -> Output {
    let session = bench::output_session(&c.models, &c.subckt, &at.ib, format!("test by hand output {}", c.subckt)).unwrap();
    bench::output_read(&run(r, &session), &at.ib).unwrap()
}

// -----------------------------------------------------------------------------
// Figures
// -----------------------------------------------------------------------------

/// the one figure of that name whose place holds `at`
fn one<'a>(figures: &'a [Figure], name: &str, at: &str) -> &'a Figure {
    let found: Vec<&Figure> = figures.iter().filter(|f| f.name == name && f.at.contains(at)).collect();
    assert_eq!(found.len(), 1, "{name} at `{at}` among {figures:#?}");
    found[0]
}

fn by_hand(f: &Figure, hand: f64) {
    eprintln!("{} = {:.5} % at {} ({} points), by hand {hand:.5} %, {:+.1e} points apart", f.name, f.value, f.at, f.points, f.value - hand);
    assert!((f.value - hand).abs() < TOLERANCE_PCT, "{} = {} % at {}, by hand {hand} %", f.name, f.value, f.at);
}

/// the number after `key` in a figure's place, e.g. VEB in "... at VEB = 0.455 V, 25 C"
fn place(f: &Figure, key: &str) -> f64 {
    let rest = f.at.split_once(key).unwrap_or_else(|| panic!("no `{key}` in `{}`", f.at)).1;
    rest.split_whitespace().next().and_then(|v| v.parse().ok()).unwrap_or_else(|| panic!("no number after `{key}` in `{}`", f.at))
}

/// IC and IB of the kit stand-in's equations at one VEB and VCB, as ngspice's level 1 gives them
/// with PNP signs, ISE = ISC = 0 and NF = NR = 1. gmin is left out, under 1e-10 of either current
/// where this is used.
fn sgp_currents(br: f64, veb: f64, vcb: f64) -> (f64, f64) {
    let t = vt(25.0);
    let cbe = IS * (veb / t).exp_m1();
    let cbc = IS * (vcb / t).exp_m1();
    let q1 = 1.0 / (1.0 - vcb / VAF - veb / VAR);
    let qb = q1 * (1.0 + (1.0 + 4.0 * cbe / IKF).sqrt()) / 2.0;
    ((cbe - cbc) / qb - cbc / br, cbe / BF + cbc / br)
}

/// IC of vaf_80.spice over the kit stand-in's at one VEB and VCB. IB does not depend on VAF, and
/// the IKF factor of qB depends on IS exp(VEB/VT) alone, so IC goes as 1/q1 = 1 - VCB/VAF - VEB/VAR.
fn vaf_ratio(veb: f64, vcb: f64) -> f64 {
    (1.0 - vcb / VAF_CARD - veb / VAR) / (1.0 - vcb / VAF - veb / VAR)
}

// -----------------------------------------------------------------------------
// C(V)
// -----------------------------------------------------------------------------

#[test]
fn cbe_err_pct_is_3_percent_for_cje_3_percent_high() {
    let r = runner("by-hand-cbe");
    let kit = cv(&r, &card("kit"), &kit_points());
    let played = cv(&r, &card("cje_x1p03"), &card_points());
    let figures = playback::cv_figures(&kit, &played).unwrap();

    // CBE = CJE f(VEB) with f the same on both cards, so |1.03 - 1| at every VEB
    by_hand(one(&figures, "cbe_err_pct", "CBE"), 3.0);
    by_hand(one(&figures, "cbc_err_pct", "CBC"), 0.0);
}

#[test]
fn cbc_err_pct_is_3_percent_for_cjc_3_percent_low() {
    let r = runner("by-hand-cbc");
    let kit = cv(&r, &card("kit"), &kit_points());
    let played = cv(&r, &card("cjc_x0p97"), &card_points());
    let figures = playback::cv_figures(&kit, &played).unwrap();

    // |0.97 - 1| relative to the kit. Relative to the card it would be 3.093 %.
    by_hand(one(&figures, "cbc_err_pct", "CBC"), 3.0);
    by_hand(one(&figures, "cbe_err_pct", "CBE"), 0.0);
}

#[test]
fn cbc_err_pct_with_kit_and_card_swapped_is_relative_to_the_other_card() {
    // Each card takes the other's grid, so that cv_figures reads the CJC x 0.97 card as the kit.
    let r = runner("by-hand-swap");
    let as_kit = cv(&r, &card("cjc_x0p97"), &kit_points());
    let as_card = cv(&r, &card("kit"), &card_points());
    let figures = playback::cv_figures(&as_kit, &as_card).unwrap();

    // |1/0.97 - 1| = 3.0928 %, more than 3.000 % by 0.093 points
    by_hand(one(&figures, "cbc_err_pct", "CBC"), 100.0 * (1.0 / 0.97 - 1.0));
}

// -----------------------------------------------------------------------------
// Forward Gummel
// -----------------------------------------------------------------------------

#[test]
fn forward_ic_err_pct_is_4_percent_at_low_injection_for_is_and_bf_4_percent_high() {
    let r = runner("by-hand-forward-ic");
    let kit = gummel(&r, &card("kit"), &kit_points());
    let played = gummel(&r, &card("is_bf_x1p04"), &card_points());
    let figures = playback::gummel_figures(&kit, &played, 25.0).unwrap();

    // IC = IS (exp(VEB/VT) - 1) / qB with qB = q1 (1 + sqrt(1 + 4 q2)) / 2 and q2 = IS exp(VEB/VT)
    // / IKF. At the window's floor (IC = 100 pA, VEB near 0.47 V) q2 is 1e-7, so IC is 1.04 times
    // the kit's less 4e-9. The error falls toward sqrt(1.04) - 1 = 2 % at the top, where q2 is
    // above 1e4, so the worst is 4.000 % at a low-injection point.
    let ic = one(&figures, "ic_err_pct", "forward");
    by_hand(ic, 4.0);
    assert!(place(ic, "VEB = ") < bench::LOW_INJECTION_VEB_MAX, "{}", ic.at);

    // IS/BF is the same on both cards, so IB is too.
    by_hand(one(&figures, "ib_err_pct", "forward"), 0.0);
}

#[test]
fn forward_ib_err_pct_is_5_percent_for_bf_20_against_21() {
    let r = runner("by-hand-forward-ib");
    let kit = gummel(&r, &card("kit"), &kit_points());
    let played = gummel(&r, &card("bf_20"), &card_points());
    let figures = playback::gummel_figures(&kit, &played, 25.0).unwrap();

    // IB = IS (exp(VEB/VT) - 1) / BF with ISE = 0, so 21/20 - 1 at every VEB (4.762 % relative
    // to the card). IC does not depend on BF.
    by_hand(one(&figures, "ib_err_pct", "forward"), 5.0);
    by_hand(one(&figures, "ic_err_pct", "forward"), 0.0);

    // beta = BF/qB at equal IC, so |20/21 - 1|
    by_hand(one(&figures, "beta_err_pct", "forward"), 100.0 * (1.0 - 20.0 / 21.0));
}

#[test]
fn beta_err_pct_is_3_percent_for_bf_3_percent_low() {
    let r = runner("by-hand-beta");
    let kit = gummel(&r, &card("kit"), &kit_points());
    let played = gummel(&r, &card("bf_x0p97"), &card_points());
    let figures = playback::gummel_figures(&kit, &played, 25.0).unwrap();

    // IC is the same on both cards at every VEB, so the card's beta table meets the kit's IC at
    // its own points, where beta = BF/qB is 0.97 times the kit's.
    by_hand(one(&figures, "beta_err_pct", "forward"), 3.0);
    by_hand(one(&figures, "ic_err_pct", "forward"), 0.0);

    // IB at equal VEB goes as 1/BF, so |1/0.97 - 1| = 3.093 %.
    by_hand(one(&figures, "ib_err_pct", "forward"), 100.0 * (1.0 / 0.97 - 1.0));
}

// -----------------------------------------------------------------------------
// Saturation Gummel
// -----------------------------------------------------------------------------

#[test]
fn saturation_ib_and_ic_err_pct_for_br_5_percent_low() {
    let r = runner("by-hand-saturation-ib");
    let kit = gummel(&r, &card("kit"), &kit_points());
    let played = gummel(&r, &card("br_x0p95"), &card_points());
    let figures = playback::saturation_figures(&kit, &played, 25.0).unwrap();

    // IB = IS (exp(VEB/VT) - 1) / BF + IS (exp(VCB/VT) - 1) / BR. At VCB = +0.5 V and VEB below
    // 0.3 V the first term is under 1e-6 of the second, so IB there is 1/0.95 times the kit's,
    // 5.263 %. Above, the emitter's term takes a growing share and the error falls.
    let ib = one(&figures, "ib_err_pct", "IB at");
    by_hand(ib, 100.0 * (1.0 / 0.95 - 1.0));
    assert!(place(ib, "VEB = ") < 0.3, "{}", ib.at);

    // IE = IS (exp(VEB/VT) - exp(VCB/VT)) / qB + IS (exp(VEB/VT) - 1) / BF holds no BR.
    by_hand(one(&figures, "ic_err_pct", "IE at"), 0.0);

    // Below VEB = VCB, IC = -IS (exp(VCB/VT) - exp(VEB/VT)) / qB - IS (exp(VCB/VT) - 1) / BR is
    // negative, and it changes sign between 0.495 and 0.505 V. It is judged while abs(IC) >=
    // abs(IB), up to 0.495 V, where the fixed change in the BR term is largest against IC,
    // 5.2243 % (above the crossing IC is judged again from 0.605 V, at 3.87 %).
    let (kit_ic, kit_ib) = sgp_currents(BR, 0.495, 0.5);
    let (next_ic, next_ib) = sgp_currents(BR, 0.505, 0.5);
    assert!(kit_ic.abs() >= kit_ib.abs() && next_ic.abs() < next_ib.abs(), "the IC rule's edge by hand");
    let (card_ic, _) = sgp_currents(BR_CARD, 0.495, 0.5);
    let ic = one(&figures, "ic_err_pct", "IC at");
    by_hand(ic, 100.0 * (card_ic / kit_ic - 1.0).abs());
    assert!(ic.at.contains("IC at VEB = 0.495 V"), "{}", ic.at);
}

#[test]
fn saturation_ic_err_pct_is_2_percent_from_ic_and_ie_for_is_2_percent_high() {
    let r = runner("by-hand-saturation-ic");
    let kit = gummel(&r, &card("kit"), &kit_points());
    let played = gummel(&r, &card("is_x1p02"), &card_points());
    let figures = playback::saturation_figures(&kit, &played, 25.0).unwrap();

    // Every term of IC, IE and IB is IS times a function of VEB and VCB, but for q2 = IS
    // exp(VEB/VT) / IKF inside qB. IB holds no qB, so it is 2 % high at every point.
    by_hand(one(&figures, "ib_err_pct", "IB at"), 2.0);

    // IC is judged at VEB -0.295..0.495 V, below its change of sign, and 0.605..1.005 V, above
    // which IB passes it at high injection (121 points). Below 0.5 V q2 is under 4e-7, so IC is
    // 2 % high there less 1e-8, and less high at the top.
    let ic = one(&figures, "ic_err_pct", "IC at");
    by_hand(ic, 2.0);
    assert_eq!(ic.points, 121, "{}", ic.at);

    // IE is judged from 0.585 V up (112 points). It is 2 % high at its low end and again at the
    // top, where IS exp(VEB/VT) / BF carries all but 3e-6 of it.
    let ie = one(&figures, "ic_err_pct", "IE at");
    by_hand(ie, 2.0);
    assert_eq!(ie.points, 112, "{}", ie.at);
}

// -----------------------------------------------------------------------------
// Early and output
// -----------------------------------------------------------------------------

#[test]
fn early_ic_err_pct_is_the_q1_ratio_at_vcb_minus_4_v_for_vaf_80_against_100() {
    let r = runner("by-hand-early");
    let kit = early(&r, &card("kit"), &kit_points());
    let played = early(&r, &card("vaf_80"), &card_points());
    let figures = playback::early_figures(&kit, &played).unwrap();
    assert_eq!(figures.len(), bench::EARLY_VEB_UNSEEN.len());

    // (1 + 4/80 - VEB/3.2) / (1 + 4/100 - VEB/3.2) - 1 at VCB = -4 V, the curve's far end
    //   VEB = 0.65 V    0.846875 / 0.836875    1.1949 %
    //   VEB = 0.75 V    0.815625 / 0.805625    1.2413 %
    //   VEB = 0.85 V    0.784375 / 0.774375    1.2914 %
    for veb in bench::EARLY_VEB_UNSEEN {
        let f = one(&figures, "ic_err_pct", &format!("Early (VEB = {veb:.3} V)"));
        by_hand(f, 100.0 * (vaf_ratio(veb, -4.0) - 1.0));
        assert!(f.at.contains("at VCB = -4.000 V"), "{}", f.at);
    }
}

#[test]
fn output_ic_err_pct_is_the_q1_ratio_at_vec_5_v_for_vaf_80_against_100() {
    let r = runner("by-hand-output");
    let kit = output(&r, &card("kit"), &kit_points());
    let played = output(&r, &card("vaf_80"), &card_points());
    let figures = playback::output_figures(&kit, &played, playback::OUTPUT_VEC_MIN).unwrap();

    // IB does not depend on VAF, so at each forced IB both cards sit at the same VEB, where
    // IS (exp(VEB/VT) - 1) = BF IB with ISE = 0. VCB = VEB - VEC, and the q1 ratio is largest at
    // VEC = 5 V.
    //   IB = 30 nA     VEB = 0.6876 V    1.3017 %
    //   IB = 300 nA    VEB = 0.7468 V    1.3141 %
    //   IB = 3 uA      VEB = 0.8059 V    1.3271 %
    // IC is above 12 IB at VEC = 0.2 V, so no IE figure is judged.
    assert_eq!(figures.len(), bench::OUTPUT_IB_UNSEEN.len(), "{figures:#?}");
    let t = vt(25.0);
    for ib in bench::OUTPUT_IB_UNSEEN {
        let veb = t * (BF * ib / IS).ln_1p();
        let f = one(&figures, "ic_err_pct", &format!("output (IB = {:.0} nA) IC", ib * 1e9));
        by_hand(f, 100.0 * (vaf_ratio(veb, veb - 5.0) - 1.0));
        assert!(f.at.contains("at VEC = 5.000 V"), "{}", f.at);
    }
}
