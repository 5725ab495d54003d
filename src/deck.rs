// =============================================================================
// deck.rs    Deck templates and their filling-in
// =============================================================================

use crate::error::CantRun;
use crate::ngspice::{PlotExpect, Session};

pub const CV: (&str, &str) = ("decks/cv.sp", include_str!("../decks/cv.sp"));
pub const GUMMEL: (&str, &str) = ("decks/gummel.sp", include_str!("../decks/gummel.sp"));
pub const EARLY: (&str, &str) = ("decks/early.sp", include_str!("../decks/early.sp"));
pub const OUTPUT: (&str, &str) = ("decks/output.sp", include_str!("../decks/output.sp"));

/// Every template, for the run id.
pub const ALL: [(&str, &str); 4] = [CV, GUMMEL, EARLY, OUTPUT];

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
    Ok(Session { deck: fill(template, &all)?, expect, seed, label })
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
    fn every_template_runs_with_the_session_seed() {
        for t in ALL {
            assert!(t.1.contains(".option seed={{SEED}}"), "{}", t.0);
        }
        let s = session(("t.sp", "* t\n.option seed={{SEED}}\nr1 a 0 {{R}}\n"), &[("R", "1k".into())], 42, Vec::new(), "t".into()).unwrap();
        assert_eq!((s.seed, s.deck.as_str()), (42, "* t\n.option seed=42\nr1 a 0 1k\n"));
        assert!(session(("t.sp", "* t\nr1 a 0 {{R}}\n"), &[("R", "1k".into())], 42, Vec::new(), "t".into()).is_err());
    }
}
