// =============================================================================
// deck.rs    Deck templates and their filling-in
// =============================================================================

use crate::error::CantRun;
use crate::ngspice::{PlotExpect, Session};

pub const SESSION: (&str, &str) = ("decks/session.sp", include_str!("../decks/session.sp"));
pub const CV: (&str, &str) = ("decks/cv.sp", include_str!("../decks/cv.sp"));
pub const GUMMEL: (&str, &str) = ("decks/gummel.sp", include_str!("../decks/gummel.sp"));
pub const EARLY: (&str, &str) = ("decks/early.sp", include_str!("../decks/early.sp"));
pub const OUTPUT: (&str, &str) = ("decks/output.sp", include_str!("../decks/output.sp"));
pub const OPEN_COLLECTOR: (&str, &str) = ("decks/open_collector.sp", include_str!("../decks/open_collector.sp"));
pub const VBE_T: (&str, &str) = ("decks/vbe_t.sp", include_str!("../decks/vbe_t.sp"));

/// every template, for the run id
pub const ALL: [(&str, &str); 7] = [SESSION, CV, GUMMEL, EARLY, OUTPUT, OPEN_COLLECTOR, VBE_T];

/// the bench templates, which go into SESSION
pub const BENCHES: [(&str, &str); 6] = [CV, GUMMEL, EARLY, OUTPUT, OPEN_COLLECTOR, VBE_T];

/// Each `{{NAME}}` replaced by its value. A placeholder with no value, or a value with no
/// placeholder, is an error.
pub fn fill(template: (&str, &str), vars: &[(&str, String)]) -> Result<String, CantRun> {
    let (file, text) = template;
    let mut out = String::with_capacity(text.len() + 4096);
    let mut used = vec![false; vars.len()];
    let mut rest = text;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else {
            return crate::cant!("{file}: a placeholder opened with {{{{ is never closed");
        };
        let name = &after[..end];
        let Some(i) = vars.iter().position(|(n, _)| *n == name) else {
            return crate::cant!("{file}: the placeholder {{{{{name}}}}} has no value");
        };
        used[i] = true;
        out.push_str(&vars[i].1);
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    if let Some(i) = used.iter().position(|u| !u) {
        return crate::cant!("{file}: the value {} is given but the template has no {{{{{}}}}}", vars[i].0, vars[i].0);
    }
    Ok(out)
}

/// A session whose deck runs with the session's own seed. The seed goes into the cache key too,
/// so it must reach ngspice through `{{SEED}}` and nowhere else.
pub fn session(template: (&str, &str), vars: &[(&str, String)], seed: u64, expect: Vec<PlotExpect>, label: String) -> Result<Session, CantRun> {
    if !template.1.contains(".option seed={{SEED}}") {
        return crate::cant!("{}: the template sets no `.option seed={{{{SEED}}}}`", template.0);
    }
    let mut all = vars.to_vec();
    all.push(("SEED", seed.to_string()));
    let parts = vec![(template.0.to_string(), expect.len())];
    Ok(Session { deck: fill(template, &all)?, expect, seed, label, parts })
}

// -----------------------------------------------------------------------------
// Benches of one session
// -----------------------------------------------------------------------------

/// One bench filled in, with the plots that it writes, in order.
#[derive(Debug, Clone)]
pub struct Part {
    pub name: String,
    pub text: String,
    pub expect: Vec<PlotExpect>,
}

/// A dot card in a bench would hold for every bench of the session, so a bench template may hold
/// element lines, comments and its `.control` block only.
pub fn part(template: (&str, &str), vars: &[(&str, String)], expect: Vec<PlotExpect>) -> Result<Part, CantRun> {
    let (file, text) = template;
    for (n, line) in text.lines().enumerate() {
        let word = line.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        if word.starts_with('.') && word != ".control" && word != ".endc" {
            return crate::cant!("{file}, line {}: the dot card `{word}` would hold for the whole session; set it inside the bench's .control block", n + 1);
        }
    }
    let name = file.rsplit('/').next().unwrap_or(file).trim_end_matches(".sp").to_string();
    Ok(Part { name, text: fill(template, vars)?, expect })
}

/// The benches run in the order given, each once, in one ngspice session on `models`.
pub fn benches(models: &str, parts: Vec<Part>, seed: u64, label: String) -> Result<Session, CantRun> {
    if parts.is_empty() {
        return crate::cant!("{label}: a session needs one bench or more");
    }
    let text: Vec<&str> = parts.iter().map(|p| p.text.as_str()).collect();
    let vars = [("MODELS", models.to_string()), ("BENCHES", text.join("\n"))];
    let mut s = session(SESSION, &vars, seed, Vec::new(), label)?;
    s.parts = parts.iter().map(|p| (p.name.clone(), p.expect.len())).collect();
    s.expect = parts.into_iter().flat_map(|p| p.expect).collect();
    Ok(s)
}

/// Volts for a `foreach`, to the millivolt: "-1.000 -0.950 ...".
pub fn volts(list: &[f64]) -> String {
    list.iter().map(|v| format!("{:.3}", v)).collect::<Vec<_>>().join(" ")
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_every_placeholder() {
        let t = ("t.sp", "x {{A}} y {{B}} {{A}}");
        assert_eq!(fill(t, &[("A", "1".into()), ("B", "2".into())]).unwrap(), "x 1 y 2 1");
    }

    #[test]
    fn a_missing_an_unused_or_an_unclosed_placeholder_fails() {
        assert!(fill(("t.sp", "x {{A}} {{B}}"), &[("A", "1".into())]).is_err());
        assert!(fill(("t.sp", "x {{A}}"), &[("A", "1".into()), ("B", "2".into())]).is_err());
        assert!(fill(("t.sp", "x {{A"), &[("A", "1".into())]).is_err());
    }

    #[test]
    fn volts_are_written_to_the_millivolt() {
        assert_eq!(volts(&[-1.0, 0.025, 0.4]), "-1.000 0.025 0.400");
    }

    #[test]
    fn every_session_runs_with_its_seed() {
        assert!(SESSION.1.contains(".option seed={{SEED}}"));
        let s = session(("t.sp", "* t\n.option seed={{SEED}}\nr1 a 0 {{R}}\n"), &[("R", "1k".into())], 42, Vec::new(), "t".into()).unwrap();
        assert_eq!((s.seed, s.deck.as_str()), (42, "* t\n.option seed=42\nr1 a 0 1k\n"));
        assert!(session(("t.sp", "* t\nr1 a 0 {{R}}\n"), &[("R", "1k".into())], 42, Vec::new(), "t".into()).is_err());
    }

    fn expect(n: usize) -> Vec<PlotExpect> {
        vec![PlotExpect { kind: crate::ngspice::PlotKind::Op, points: 1, checks: Vec::new() }; n]
    }

    #[test]
    fn a_bench_template_with_a_dot_card_is_refused() {
        // every bench of the project, then one dot card each that would reach every bench
        for t in BENCHES {
            assert!(!t.1.lines().any(|l| l.trim_start().starts_with(".option")), "{}", t.0);
        }
        let body = "r1 a 0 1k\n.control\nop\n.endc\n";
        assert!(part(("b.sp", body), &[], expect(1)).is_ok());
        for card in [".options gmin=1e-12", ".temp 100", ".param r=2k", ".include x.sp", ".end", "  .OPTION reltol=1e-3"] {
            let text = format!("{card}\n{body}");
            let e = part(("b.sp", &text), &[], expect(1)).unwrap_err().0;
            assert!(e.contains("line 1") && e.contains("whole session"), "{card}: {e}");
        }
    }

    #[test]
    fn benches_go_into_one_deck_in_order_with_their_plot_counts() {
        let a = part(("decks/first.sp", "* first\nra a 0 1k\n"), &[], expect(2)).unwrap();
        let b = part(("decks/second.sp", "* second\nrb b 0 1k\n"), &[], expect(3)).unwrap();
        let s = benches(".include m.sp", vec![a, b], 7, "t".into()).unwrap();
        assert_eq!(s.parts, [("first".to_string(), 2), ("second".to_string(), 3)]);
        assert_eq!((s.expect.len(), s.seed), (5, 7));
        let (i, j) = (s.deck.find("ra a 0 1k").unwrap(), s.deck.find("rb b 0 1k").unwrap());
        assert!(s.deck.starts_with("* session.sp") && s.deck.contains(".include m.sp\n") && i < j, "{}", s.deck);
        assert!(s.deck.contains(".option seed=7\n") && s.deck.trim_end().ends_with(".end"));
        assert!(benches(".include m.sp", Vec::new(), 7, "t".into()).is_err());
    }
}
