//! SPICE deck templates (decks/*.sp, built into the binary) and their filling-in. A template's
//! placeholders are written `{{NAME}}`; every one must be given and every given one must be used.

use crate::error::CantRun;

/// The C(V) bench: CBE and CBC at 1 MHz, 25 C.
pub const CV: (&str, &str) = ("decks/cv.sp", include_str!("../decks/cv.sp"));

/// Every template, for the run id.
pub const ALL: [(&str, &str); 1] = [CV];

/// The template with each `{{NAME}}` replaced by its value.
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

/// A list of voltages for a `foreach`, in volts with 1 mV resolution: "-1.000 -0.950 ...".
pub fn volts(list: &[f64]) -> String {
    list.iter().map(|v| format!("{:.3}", v)).collect::<Vec<_>>().join(" ")
}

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
}
