// =============================================================================
// report.rs    Markdown report beside each card
// =============================================================================

use crate::card::{Header, Miss, Param};
use crate::playback::Figure;
use crate::temperature::{self, Alternative, Steps};
use std::fmt::Write as _;

/// playback figure and its bound
#[derive(Debug, Clone, PartialEq)]
pub struct Judged {
    pub figure: Figure,
    pub max: f64,
}

fn value(v: f64) -> String {
    if (0.01..1000.0).contains(&v.abs()) {
        format!("{v:.5}")
    } else {
        format!("{v:.5e}")
    }
}

/// flow step of release 1 that no parameter comes from yet
const NOT_BUILT: &str = "step 11 (temperature correction of the benches) is";

/// what the report gives of use case 2 and steps 12 to 14
#[derive(Debug, Clone, Copy)]
pub struct TempReport<'a> {
    /// VEB error at IE = 10 uA, one a temperature
    pub judged: &'a [(f64, Judged)],
    pub steps: Option<&'a Steps>,
    pub alternatives: &'a [Alternative],
}

/// "2 (Junction capacitances), 3 (Forward collector current)", or "none" for a fit that stopped first
fn steps_run(params: &[Param]) -> String {
    let mut steps: Vec<(u8, &str)> = params.iter().map(|p| (p.prov.step, p.prov.step_name)).collect();
    steps.sort();
    steps.dedup();
    if steps.is_empty() {
        return "none".into();
    }
    steps.iter().map(|(n, name)| format!("{n} ({name})")).collect::<Vec<_>>().join(", ")
}

/// Pipes are escaped, because a bare pipe ends the table cell early.
fn cell(text: &str) -> String {
    text.replace('|', "\\|")
}

pub fn markdown(header: &Header, params: &[Param], judged: &[Judged], temps: &TempReport, misses: &[Miss], written: bool) -> String {
    let mut s = String::new();

    // title and run
    let _ = writeln!(s, "# {} at section {}\n", header.device, header.section);
    let _ = writeln!(s, "Generated file: written by `gauge-sgp fit` (src/report.rs) in run {}.\n", header.run_id);
    let _ = writeln!(
        s,
        "Card: {}.\n",
        if written { "written (every parameter in its range, every playback figure within its bound)" } else { "NOT written: see the misses below" }
    );
    let _ = writeln!(s, "- kit: {} (SHA-256 {})", header.kit_path, header.kit_sha256);
    let _ = writeln!(s, "- ngspice: {}", header.ngspice);
    let _ = writeln!(s, "- gauge-sgp {} commit {}", header.version, header.commit);
    let _ = writeln!(s, "- run id: {}", header.run_id);
    let _ = writeln!(s, "- steps run: {} of *Extraction flow of a natural vertical substrate PNP with the SGP model*; {NOT_BUILT} not built yet (signoff/pending)", steps_run(params));
    for n in &header.notes {
        let _ = writeln!(s, "- {n}");
    }
    let _ = writeln!(s);

    // parameters
    let _ = writeln!(s, "## Parameters\n");
    let _ = writeln!(s, "| parameter | value | unit | step | curve | data range | points | fit figure |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|");
    for p in params {
        let _ = writeln!(
            s,
            "| {} | {} | {} | {} ({}) | {} | {} | {} | {} |",
            p.name,
            value(p.value),
            p.unit,
            p.prov.step,
            p.prov.step_name,
            cell(&p.prov.curve),
            cell(&p.prov.range),
            p.prov.points,
            cell(&p.prov.figure)
        );
    }
    let _ = writeln!(s, "\nFixed on the card: level=1, NF=1, TLEV=0, TLEVC=0, TNOM=25, FC={}, CJS=0 (the substrate is the collector).", crate::flow::s02_junction_caps::FC);

    // playback
    let _ = writeln!(s, "\n## Playback against the kit (unseen points)\n");
    let _ = writeln!(s, "| figure | worst error | bound | worst at | points | holds |");
    let _ = writeln!(s, "|---|---|---|---|---|---|");
    for j in judged {
        let _ = writeln!(
            s,
            "| {} | {:.4} % | {} % | {} | {} | {} |",
            j.figure.name,
            j.figure.value,
            j.max,
            j.figure.at,
            j.figure.points,
            if j.figure.value <= j.max { "yes" } else { "no" }
        );
    }
    for line in &header.played_back {
        let _ = writeln!(s, "\nPlayed back: {line}.");
    }

    // temperature
    temperature_section(&mut s, header, temps);

    // misses
    if !misses.is_empty() {
        let _ = writeln!(s, "\n## Misses\n");
        for m in misses {
            let _ = writeln!(s, "- `{}`", m.line());
        }
    }
    s
}

fn temperature_section(s: &mut String, header: &Header, temps: &TempReport) {
    let _ = writeln!(s, "\n## Temperature\n");
    let _ = writeln!(s, "Temperatures played back: {}", header.temp_range);

    // use case 2
    if !temps.judged.is_empty() {
        let _ = writeln!(s, "\nVEB at IE = 10 uA (VB = VC = 0) of the card against the kit's, in ngspice, is given in the table below.\n");
        let _ = writeln!(s, "| temperature | error | bound | at | holds |");
        let _ = writeln!(s, "|---|---|---|---|---|");
        for (t, j) in temps.judged {
            let holds = if j.figure.value <= j.max { "yes" } else { "no" };
            let _ = writeln!(s, "| {t} C | {:.4} mV | {} mV | {} | {holds} |", j.figure.value, j.max, cell(&j.figure.at));
        }
        if let Some((t, j)) = temperature::worst(temps.judged) {
            let _ = writeln!(s, "\nWorst: {:.4} mV at {t} C.", j.figure.value);
        }
    }

    // step 12's fits
    if !temps.alternatives.is_empty() {
        let _ = writeln!(
            s,
            "\nStep 12 was fitted at three fixed IC of the flow's range. The card carries the fit at {:.0e} A, fixed before any run as the top of the range and the nearest to the use point IE = 10 uA. The VEB error of each fit at IE = 10 uA below is solved in sgp.rs with that fit's EG and XTI and the card's XTB, TIKF1 and TIKF2, and it chose nothing.\n",
            crate::flow::s12_collector_current_vs_t::IC_USED
        );
        let _ = writeln!(s, "| fixed IC | EG | XTI | worst VEB error at IE = 10 uA | at | carried |");
        let _ = writeln!(s, "|---|---|---|---|---|---|");
        for a in temps.alternatives {
            let carried = if a.used { "yes" } else { "no" };
            match &a.fit {
                Ok((eg, xti, e, t)) => {
                    let _ = writeln!(s, "| {:.0e} A | {eg:.5} eV | {xti:.4} | {e:.4} mV | {t} C | {carried} |", a.ic);
                }
                Err(why) => {
                    let _ = writeln!(s, "| {:.0e} A | not fitted | | {} | | {carried} |", a.ic, cell(why));
                }
            }
        }
    }

    // step 14's knees
    if let Some(st) = temps.steps {
        let _ = writeln!(s, "\nStep 6 at each temperature, NKF = {:.4} held, gave the knee currents in the table below.\n", st.s14.nkf);
        let _ = writeln!(s, "| temperature | IKF | beta(IC) points | worst beta error | fitted IKF(T)/IKF(25 C) |");
        let _ = writeln!(s, "|---|---|---|---|---|");
        let ikf0 = st.s14.knees.iter().find(|(t, _)| *t == crate::sgp::TNOM).map_or(f64::NAN, |k| k.1.ikf);
        for (t, k) in &st.s14.knees {
            let dt = t - crate::sgp::TNOM;
            let fitted = 1.0 + st.s14.tikf1 * dt + st.s14.tikf2 * dt * dt;
            let _ = writeln!(s, "| {t} C | {:.4e} A ({:.4}) | {} | {:.3} % | {fitted:.4} |", k.ikf, k.ikf / ikf0, k.points, k.worst_beta_err_pct);
        }
    }
    let _ = writeln!(s, "\n{}", temperature::EXTRAPOLATION);
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::card::Provenance;

    fn p(name: &'static str, step: u8, step_name: &'static str) -> Param {
        Param { name, value: 1.0, unit: "", prov: Provenance { step, step_name, curve: "c".into(), range: "r".into(), points: 3, figure: "f".into() } }
    }

    #[test]
    fn steps_run_are_listed_once_in_flow_order() {
        let params = [p("IS", 3, "Forward collector current"), p("CJE", 2, "Junction capacitances"), p("VAR", 3, "Forward collector current")];
        assert_eq!(steps_run(&params), "2 (Junction capacitances), 3 (Forward collector current)");
        assert_eq!(steps_run(&[]), "none");
    }
}
