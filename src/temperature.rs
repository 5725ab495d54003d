// =============================================================================
// temperature.rs    VBE(T) bench, flow steps 12 to 14, use case 2
// =============================================================================

use crate::bench::{self, Gummel, GummelCurve};
use crate::card::{self, Miss, Param};
use crate::deck::{self, Part};
use crate::error::CantRun;
use crate::flow::s02_junction_caps::Undecided;
use crate::flow::{s12_collector_current_vs_t as s12, s13_base_current_vs_t as s13, s14_knee_vs_t as s14, vt};
use crate::kit::Kit;
use crate::limits;
use crate::ngspice::{Plot, PlotExpect, PlotKind, RAW_NAME};
use crate::playback::Figure;
use crate::report::Judged;
use crate::run::{self, Ctx};
use crate::sgp::{self, Card, TempCoeffs};
use std::path::Path;

/// the use point of use case 2
pub const VBE_IE: f64 = 10e-6;

/// bench name of the spec row's figure (vbe_t.vbe_err_mv)
pub const BENCH: &str = "vbe_t";

/// said on every card and report
pub const EXTRAPOLATION: &str = "Points above 125 C (the flow's 150 C) extrapolate the kit's models.";

// -----------------------------------------------------------------------------
// VBE(T) bench
// -----------------------------------------------------------------------------

/// One operating point a temperature, in the order given.
pub fn vbe_t_part(subckt: &str, temps: &[f64]) -> Result<Part, CantRun> {
    if temps.is_empty() || temps.iter().any(|t| !t.is_finite()) {
        return crate::cant!("the VBE(T) bench needs finite temperatures, got {temps:?}");
    }
    let vars = [
        ("SUBCKT", subckt.to_string()),
        ("RAW", RAW_NAME.to_string()),
        ("IE", format!("{VBE_IE:e}")),
        ("TEMPS", temps.iter().map(|t| format!("{t}")).collect::<Vec<_>>().join(" ")),
    ];
    let expect = temps
        .iter()
        .map(|t| PlotExpect { kind: PlotKind::Op, points: 1, checks: vec![("v(ntemp)".into(), vec![*t]), ("v(b_vbt)".into(), vec![0.0])] })
        .collect();
    deck::part(deck::VBE_T, &vars, expect)
}

/// VEB and the currents at the forced IE, one temperature
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct VbePoint {
    pub temp: f64,
    pub veb: f64,
    pub ie: f64,
    pub ib: f64,
}

fn single(plot: &Plot, name: &str) -> Result<f64, CantRun> {
    match plot.vector(name) {
        Some(v) if v.len() == 1 && v[0].0.is_finite() => Ok(v[0].0),
        _ => crate::cant!("the VBE(T) plot has no single finite value of {name}"),
    }
}

/// IE = i(ve_vbt), the forced current flowing from es_vbt into the emitter, and IB = i(vb_vbt).
/// A plot at another temperature, or a current that is not the forced one, is an error.
pub fn vbe_t_read(plots: &[Plot], temps: &[f64]) -> Result<Vec<VbePoint>, CantRun> {
    if plots.len() != temps.len() {
        return crate::cant!("the VBE(T) session gave {} plots for {} temperatures (1 each expected)", plots.len(), temps.len());
    }
    let mut out = Vec::with_capacity(temps.len());
    for (p, &t) in plots.iter().zip(temps) {
        let read_t = single(p, "v(ntemp)")?;
        if (read_t - t).abs() > 1e-9 {
            return crate::cant!("the VBE(T) plot for {t} C ran at {read_t} C");
        }
        let (ve, vb, ie, ib) = (single(p, "v(e_vbt)")?, single(p, "v(b_vbt)")?, single(p, "i(ve_vbt)")?, single(p, "i(vb_vbt)")?);
        if !((ie / VBE_IE - 1.0).abs() < 1e-6) {
            return crate::cant!("the VBE(T) plot at {t} C carries IE = {ie:e} A, not the forced {VBE_IE:e} A");
        }
        if !(ib > 0.0 && ib < ie) {
            return crate::cant!("the VBE(T) plot at {t} C carries IB = {ib:e} A, not between 0 and IE");
        }
        out.push(VbePoint { temp: t, veb: ve - vb, ie, ib });
    }
    Ok(out)
}

// -----------------------------------------------------------------------------
// Figures of use case 2
// -----------------------------------------------------------------------------

/// |card VEB - kit VEB| at IE = 10 uA in mV, one figure a temperature, the two runs on the same
/// temperatures in the same order.
pub fn vbe_figures(kit: &[VbePoint], card: &[VbePoint]) -> Result<Vec<(f64, Figure)>, CantRun> {
    if kit.len() != card.len() || kit.is_empty() {
        return crate::cant!("VBE(T) compares {} kit points with {} card points", kit.len(), card.len());
    }
    let mut out = Vec::with_capacity(kit.len());
    for (k, c) in kit.iter().zip(card) {
        if k.temp != c.temp {
            return crate::cant!("VBE(T): the kit's point at {} C faces the card's at {} C", k.temp, c.temp);
        }
        let value = 1e3 * (c.veb - k.veb).abs();
        if !value.is_finite() {
            return crate::cant!("VBE(T) at {} C: kit {} V, card {} V can't be compared", k.temp, k.veb, c.veb);
        }
        let at = format!("VEB at IE = 10 uA, VB = VC = 0, {} C (kit {:.5} V, card {:.5} V)", k.temp, k.veb, c.veb);
        out.push((k.temp, Figure { name: "vbe_err_mv".into(), value, at, points: 1 }));
    }
    Ok(out)
}

/// Each figure against the spec row vbe_t.vbe_err_mv. A figure that no row bounds is an error.
pub fn judge(rows: &[limits::SpecRow], device: &str, section: &str, figures: Vec<(f64, Figure)>) -> Result<(Vec<(f64, Judged)>, Vec<Miss>), CantRun> {
    let mut judged = Vec::new();
    let mut misses = Vec::new();
    for (t, f) in figures {
        let max = limits::max_of(rows, &format!("{BENCH}.{}", f.name))?;
        if !(f.value <= max) {
            misses.push(Miss { device: device.into(), section: section.into(), temp: Some(t), figure: f.name.clone(), value: f.value, bound: format!("max {max}"), at: f.at.clone() });
        }
        judged.push((t, Judged { figure: f, max }));
    }
    Ok((judged, misses))
}

/// the worst of the judged figures, the first on a tie
pub fn worst(judged: &[(f64, Judged)]) -> Option<&(f64, Judged)> {
    let mut best: Option<&(f64, Judged)> = None;
    for j in judged {
        if best.is_none_or(|b| j.1.figure.value > b.1.figure.value || j.1.figure.value.is_nan()) {
            best = Some(j);
        }
    }
    best
}

// -----------------------------------------------------------------------------
// Flow steps 12 to 14
// -----------------------------------------------------------------------------

/// The DC card of steps 3 to 10 from its parameters, None where one is missing.
pub fn dc_card(params: &[Param]) -> Option<Card> {
    let v = |name: &str| params.iter().find(|p| p.name == name).map(|p| p.value);
    Some(Card {
        is: v("IS")?,
        bf: v("BF")?,
        ise: v("ISE")?,
        ne: v("NE")?,
        br: v("BR")?,
        vaf: v("VAF")?,
        var: v("VAR")?,
        ikf: v("IKF")?,
        nkf: v("NKF")?,
        re: v("RE")?,
        rc: v("RC")?,
        rb: v("RB")?,
        rbm: v("RBM")?,
        irb: if card::nested_rbb(params) { 0.0 } else { v("IRB")? },
    })
}

/// results of steps 12 to 14
#[derive(Debug, Clone, PartialEq)]
pub struct Steps {
    pub s12: s12::Step12,
    pub s13: s13::Step13,
    pub s14: s14::Step14,
    /// wall time of step 14, for make bench
    pub s14_ms: f64,
}

impl Steps {
    pub fn coeffs(&self) -> TempCoeffs {
        TempCoeffs { eg: self.s12.used.eg, xti: self.s12.used.xti, xtb: self.s13.xtb, tikf1: self.s14.tikf1, tikf2: self.s14.tikf2 }
    }

    pub fn params(&self) -> Vec<Param> {
        let label = s12::curve_label();
        let mut p = s12::params(&self.s12, &label);
        p.extend(s13::params(&self.s13, &label));
        p.extend(s14::params(&self.s14, &label));
        p
    }
}

/// The kit's forward curves on the fit grid at the flow's temperatures.
pub fn fit_curves(kit: &Gummel) -> Result<Vec<GummelCurve>, CantRun> {
    bench::FLOW_TEMPS.iter().map(|&t| kit.forward(t).map(|c| c.select(&bench::gummel_fit_grid()))).collect()
}

/// Steps 12, 13 and 14 in the flow's order, each holding what the one before it gave.
pub fn steps(curves: &[GummelCurve], card: &Card, knee_ic: (f64, f64)) -> Result<Steps, (u8, Undecided)> {
    let refs: Vec<&GummelCurve> = curves.iter().collect();
    let s12 = s12::step12(&refs, card).map_err(|u| (12, u))?;
    let s13 = s13::step13(&refs, card, s12.used.eg, s12.used.xti).map_err(|u| (13, u))?;
    let tc = TempCoeffs { xtb: s13.xtb, ..TempCoeffs::is_only(s12.used.eg, s12.used.xti) };
    let started = std::time::Instant::now();
    let s14 = s14::step14(&refs, card, &tc, knee_ic).map_err(|u| (14, u))?;
    let s14_ms = 1e3 * started.elapsed().as_secs_f64();
    Ok(Steps { s12, s13, s14, s14_ms })
}

/// Worst |card - kit| VEB at IE = 10 uA over the kit's points, in mV, of the card solved in
/// sgp.rs with EG and XTI of one fit of step 12, XTB, TIKF1 and TIKF2 at 0. Reported beside each
/// fit of step 12 and never used to choose one.
pub fn sgp_vbe_err_mv(card: &Card, tc: &TempCoeffs, kit: &[VbePoint]) -> Result<(f64, f64), String> {
    let mut worst = (f64::NEG_INFINITY, f64::NAN);
    for k in kit {
        let p = sgp::at_ie_vcb(&sgp::at_temp(card, tc, k.temp), vt(k.temp), VBE_IE, 0.0, None)?;
        let e = 1e3 * (p.veb - k.veb).abs();
        if !e.is_finite() {
            return Err(format!("no VEB error at {} C", k.temp));
        }
        if e > worst.0 {
            worst = (e, k.temp);
        }
    }
    if kit.is_empty() {
        return Err("no kit point".into());
    }
    Ok(worst)
}

/// one fit of step 12 with its VEB error at IE = 10 uA
#[derive(Debug, Clone, PartialEq)]
pub struct Alternative {
    pub ic: f64,
    pub used: bool,
    /// EG, XTI, worst sgp.rs VEB error in mV and its temperature, or the reason there is none
    pub fit: Result<(f64, f64, f64, f64), String>,
}

/// Every fit of step 12 (IC_USED and IC_OTHERS), each on the card with that fit's EG and XTI and
/// the card's XTB, TIKF1 and TIKF2, against the kit's VEB at IE = 10 uA. For the report only.
pub fn alternatives(st: &Steps, card: &Card, kit: &[VbePoint]) -> Vec<Alternative> {
    let tc = st.coeffs();
    let one = |f: &s12::Fit| sgp_vbe_err_mv(card, &TempCoeffs { eg: f.eg, xti: f.xti, ..tc }, kit).map(|(e, t)| (f.eg, f.xti, e, t));
    let mut out = vec![Alternative { ic: st.s12.used.ic, used: true, fit: one(&st.s12.used) }];
    for (ic, f) in &st.s12.others {
        out.push(Alternative { ic: *ic, used: false, fit: f.as_ref().map_err(|e| e.clone()).and_then(one) });
    }
    out.sort_by(|a, b| a.ic.total_cmp(&b.ic));
    out
}

// -----------------------------------------------------------------------------
// Bench command
// -----------------------------------------------------------------------------

/// VEB at IE = 10 uA of a written card against the kit: the kit from the section at every
/// temperature of the flow's list, or from signoff's corner header at its `.temp`, which must
/// then be one of the list and, with a corner, the corner's own.
pub fn vbe_t_command(ctx: &Ctx, device: &str, section: &str, header: Option<&Path>, corner_temp: Option<f64>) -> Result<Vec<(f64, Figure)>, CantRun> {
    let sec = ctx.kit.section(section)?;
    let card = run::written_card(&ctx.out, device, section)?;
    let (models, temps) = match header {
        None => (sec.lines.join("\n"), bench::FLOW_TEMPS.to_vec()),
        Some(h) => {
            let t = run::header_temp(h)?;
            if !bench::FLOW_TEMPS.contains(&t) {
                return crate::cant!("{}: .temp {t} is not one of the flow's temperatures {:?}", h.display(), bench::FLOW_TEMPS);
            }
            if let Some(c) = corner_temp.filter(|c| *c != t) {
                return crate::cant!("{}: .temp {t}, but the corner names {c} C", h.display());
            }
            (run::header_models(h)?, vec![t])
        }
    };
    let kit = vbe_session(ctx, &models, device, &temps, format!("{} {section} kit vbe_t", crate::kit::short_name(device)))?;
    let card = vbe_session(ctx, &run::card_models(&card)?, &crate::card::subckt_name(device), &temps, format!("{} {section} card vbe_t", crate::kit::short_name(device)))?;
    vbe_figures(&kit, &card)
}

fn vbe_session(ctx: &Ctx, models: &str, subckt: &str, temps: &[f64], label: String) -> Result<Vec<VbePoint>, CantRun> {
    let session = deck::benches(models, vec![vbe_t_part(subckt, temps)?], bench::SEED, label)?;
    let plots = ctx.runner.run(&session)?;
    vbe_t_read(&plots, temps)
}

// -----------------------------------------------------------------------------
// Corners of the temperature configurations
// -----------------------------------------------------------------------------

/// SECTION_T with a minus sign written m: tt_m40, tt_0, tt_150
pub fn corner_name(section: &str, temp: f64) -> String {
    let t = if temp < 0.0 { format!("m{}", -temp) } else { format!("{temp}") };
    format!("{section}_{t}")
}

/// (section, temperature) of a corner name; a temperature off the flow's list is an error.
pub fn parse_corner(name: &str) -> Result<(String, f64), CantRun> {
    let Some((section, t)) = name.rsplit_once('_') else {
        return crate::cant!("corner {name:?} is not SECTION_T");
    };
    let temp = match t.strip_prefix('m') {
        Some(rest) => rest.parse::<f64>().map(|v| -v),
        None => t.parse::<f64>(),
    };
    match temp {
        Ok(temp) if !section.is_empty() && bench::FLOW_TEMPS.contains(&temp) && corner_name(section, temp) == name => Ok((section.to_string(), temp)),
        _ => crate::cant!("corner {name:?} is not SECTION_T with T one of the flow's temperatures {:?}", bench::FLOW_TEMPS),
    }
}

/// Every written card's section at each of the flow's nine temperatures.
pub fn corners_temp_toml(kit: &Kit, device: &str, sections: &[String]) -> Result<String, CantRun> {
    let mut s = format!("# Generated by `gauge-sgp fit` (src/temperature.rs): the sections of {device} whose card was written, at each of the flow's temperatures.\n");
    for name in sections {
        let sec = kit.section(name)?;
        for &t in &bench::FLOW_TEMPS {
            s.push_str(&format!(
                "\n[[corner]]\nname = \"{}\"\nprocess = \"{}\"\nres = \"{}\"\ncap = \"{}\"\ntemp = {t}\nvdd = 5\n",
                corner_name(&sec.name, t),
                sec.process,
                sec.res,
                sec.cap
            ));
        }
    }
    Ok(s)
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn op(t: f64, ve: f64, ie: f64, ib: f64) -> Plot {
        Plot {
            name: "Operating Point".into(),
            complex: false,
            vars: ["v(e_vbt)", "v(b_vbt)", "i(ve_vbt)", "i(vb_vbt)", "v(ntemp)"].iter().map(|v| v.to_string()).collect(),
            data: [ve, 0.0, ie, ib, t].iter().map(|x| vec![(*x, 0.0)]).collect(),
        }
    }

    #[test]
    fn the_bench_asks_for_an_op_plot_a_temperature() {
        let part = vbe_t_part("dev", &bench::FLOW_TEMPS).unwrap();
        assert_eq!(part.expect.len(), 9);
        assert!(part.expect.iter().all(|e| e.kind == PlotKind::Op && e.points == 1));
        assert!(part.text.contains("foreach t -40 -20 0 25 50 75 100 125 150\n"), "{}", part.text);
        assert!(part.text.contains("ie_vbt 0 es_vbt dc 1e-5\n"), "{}", part.text);
        assert_eq!(part.expect[0].checks[0], ("v(ntemp)".to_string(), vec![-40.0]));
        assert!(vbe_t_part("dev", &[]).is_err());
        assert!(vbe_t_part("dev", &[f64::NAN]).is_err());
    }

    #[test]
    fn veb_and_currents_are_read_and_a_wrong_plot_fails() {
        let r = vbe_t_read(&[op(-40.0, 0.85, 10e-6, 3e-7), op(150.0, 0.45, 10e-6, 5e-7)], &[-40.0, 150.0]).unwrap();
        assert_eq!((r[0].veb, r[1].temp, r[1].ib), (0.85, 150.0, 5e-7));

        // a missing plot, a plot at the wrong temperature, the wrong current, IB out of range, garbled
        assert!(vbe_t_read(&[op(-40.0, 0.85, 10e-6, 3e-7)], &[-40.0, 150.0]).is_err());
        assert!(vbe_t_read(&[op(-40.0, 0.85, 10e-6, 3e-7), op(125.0, 0.45, 10e-6, 5e-7)], &[-40.0, 150.0]).is_err());
        assert!(vbe_t_read(&[op(-40.0, 0.85, 10e-6 * (1.0 + 2e-6), 3e-7)], &[-40.0]).is_err());
        assert!(vbe_t_read(&[op(-40.0, 0.85, -10e-6, 3e-7)], &[-40.0]).is_err());
        assert!(vbe_t_read(&[op(-40.0, 0.85, 10e-6, -3e-7)], &[-40.0]).is_err());
        assert!(vbe_t_read(&[op(-40.0, f64::NAN, 10e-6, 3e-7)], &[-40.0]).is_err());
        let mut missing = op(-40.0, 0.85, 10e-6, 3e-7);
        missing.vars[2] = "i(vx_vbt)".into();
        assert!(vbe_t_read(&[missing], &[-40.0]).is_err());
    }

    fn point(temp: f64, veb: f64) -> VbePoint {
        VbePoint { temp, veb, ie: VBE_IE, ib: 3e-7 }
    }

    #[test]
    fn the_figure_is_the_difference_in_millivolts_either_way() {
        // Hand calculation: |0.7512 - 0.7500| V = 1.2 mV, and the other sign gives the same
        let f = vbe_figures(&[point(25.0, 0.75)], &[point(25.0, 0.7512)]).unwrap();
        assert!((f[0].1.value - 1.2).abs() < 1e-9, "{f:?}");
        let f = vbe_figures(&[point(25.0, 0.7512)], &[point(25.0, 0.75)]).unwrap();
        assert!((f[0].1.value - 1.2).abs() < 1e-9, "{f:?}");
        assert_eq!(f[0].0, 25.0);

        // unequal lengths, other temperatures, nothing, not a number
        assert!(vbe_figures(&[point(25.0, 0.75)], &[]).is_err());
        assert!(vbe_figures(&[], &[]).is_err());
        assert!(vbe_figures(&[point(25.0, 0.75)], &[point(50.0, 0.75)]).is_err());
        assert!(vbe_figures(&[point(25.0, 0.75)], &[point(25.0, f64::NAN)]).is_err());
    }

    fn rows() -> Vec<limits::SpecRow> {
        limits::rows("[[spec]]\nname = \"vbe_err\"\nfigure = \"vbe_t.vbe_err_mv\"\nmax = 1\nunit = \"mV\"\n", "t").unwrap()
    }

    fn figure(t: f64, value: f64) -> (f64, Figure) {
        (t, Figure { name: "vbe_err_mv".into(), value, at: format!("{t} C"), points: 1 })
    }

    #[test]
    fn the_judge_holds_0p999_and_misses_1p001_at_its_temperature() {
        let (judged, misses) = judge(&rows(), "d", "tt", vec![figure(-40.0, 0.999), figure(150.0, 1.001)]).unwrap();
        assert_eq!(judged.len(), 2);
        assert_eq!(misses.len(), 1);
        assert_eq!((misses[0].temp, misses[0].figure.as_str()), (Some(150.0), "vbe_err_mv"));
        assert!(misses[0].line().starts_with("MISS d tt/150 vbe_err_mv 1.0010 (bound max 1)"), "{}", misses[0].line());

        // not a number is a miss, and a figure with no row is an error
        let (_, misses) = judge(&rows(), "d", "tt", vec![figure(25.0, f64::NAN)]).unwrap();
        assert_eq!(misses.len(), 1);
        assert!(judge(&[], "d", "tt", vec![figure(25.0, 0.1)]).is_err());
    }

    #[test]
    fn the_worst_is_picked_in_either_order() {
        let (a, _) = judge(&rows(), "d", "tt", vec![figure(-40.0, 0.3), figure(150.0, 0.7)]).unwrap();
        let (b, _) = judge(&rows(), "d", "tt", vec![figure(150.0, 0.7), figure(-40.0, 0.3)]).unwrap();
        assert_eq!(worst(&a).unwrap().0, 150.0);
        assert_eq!(worst(&b).unwrap().0, 150.0);
        let (c, _) = judge(&rows(), "d", "tt", vec![figure(-40.0, 0.7), figure(150.0, 0.3)]).unwrap();
        assert_eq!(worst(&c).unwrap().0, -40.0);
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn corner_names_go_both_ways_and_an_odd_one_fails() {
        assert_eq!(corner_name("tt", -40.0), "tt_m40");
        assert_eq!(corner_name("hl", 0.0), "hl_0");
        assert_eq!(corner_name("tt", 150.0), "tt_150");
        for &t in &bench::FLOW_TEMPS {
            assert_eq!(parse_corner(&corner_name("ss", t)).unwrap(), ("ss".to_string(), t));
        }
        for bad in ["tt", "tt_", "_25", "tt_m0", "tt_30", "tt_-40", "tt_25.0", "tt_1e2", "tt_m40x"] {
            assert!(parse_corner(bad).is_err(), "{bad}");
        }
    }
}
