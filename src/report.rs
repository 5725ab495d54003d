// =============================================================================
// report.rs    Markdown report beside each card
// =============================================================================

use crate::card::{Header, Miss, Param};
use crate::playback::Figure;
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

/// flow steps of release 1 that no parameter comes from yet
const NOT_BUILT: &str = "11 to 14";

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

pub fn markdown(header: &Header, params: &[Param], judged: &[Judged], misses: &[Miss], written: bool) -> String {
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
    let _ = writeln!(s, "- steps run: {} of *Extraction flow of a natural vertical substrate PNP with the SGP model*; steps {NOT_BUILT} are not built yet (signoff/pending)", steps_run(params));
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
    let _ = writeln!(s, "\n## Temperature\n");
    let _ = writeln!(s, "Temperature range played back: {}. Points above 125 C, once run, extrapolate the kit's models.", header.temp_range);

    // misses
    if !misses.is_empty() {
        let _ = writeln!(s, "\n## Misses\n");
        for m in misses {
            let _ = writeln!(s, "- `{}`", m.line());
        }
    }
    s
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
