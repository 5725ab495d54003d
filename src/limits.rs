// =============================================================================
// limits.rs    Bounds of the spec rows, read from signoff
// =============================================================================

use crate::error::CantRun;
use crate::kit::short_name;
use serde::Deserialize;
use std::path::Path;

// -----------------------------------------------------------------------------
// Spec rows
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, Deserialize, PartialEq)]
pub struct SpecRow {
    pub name: String,
    #[serde(default)]
    pub figure: String,
    pub max: Option<f64>,
    pub min: Option<f64>,
    #[serde(default)]
    pub unit: String,
}

#[derive(Deserialize)]
struct File {
    #[serde(default)]
    spec: Vec<SpecRow>,
}

/// [[spec]] rows of one file
pub fn rows(text: &str, what: &str) -> Result<Vec<SpecRow>, CantRun> {
    toml::from_str::<File>(text).map(|f| f.spec).map_err(|e| CantRun(format!("{what}: {e}")))
}

/// The bounds are read from signoff's files, the locked SHORT.limits.toml, the project's SHORT.toml
/// and the temperature configuration SHORT-temp.toml in `dir`, so that each bound is written once.
pub fn device_rows(dir: &Path, device: &str) -> Result<Vec<SpecRow>, CantRun> {
    let mut all = Vec::new();
    let short = short_name(device);
    for file in [format!("{short}.limits.toml"), format!("{short}.toml"), format!("{short}-temp.toml")] {
        let path = dir.join(&file);
        let text = std::fs::read_to_string(&path).map_err(|e| CantRun(format!("{}: {e}", path.display())))?;
        all.extend(rows(&text, &path.display().to_string())?);
    }
    Ok(all)
}

// -----------------------------------------------------------------------------
// Bound of a figure
// -----------------------------------------------------------------------------

/// No row, two rows or a row without max is an error, to avoid judging a figure against a
/// made-up bound.
pub fn max_of(rows: &[SpecRow], figure: &str) -> Result<f64, CantRun> {
    let found: Vec<&SpecRow> = rows.iter().filter(|r| r.figure == figure).collect();
    match found.as_slice() {
        [one] => one.max.ok_or_else(|| CantRun(format!("the spec row {} has no max", one.name))),
        [] => crate::cant!("no spec row has the figure {figure}"),
        _ => crate::cant!("{} spec rows have the figure {figure}", found.len()),
    }
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = r#"
kind = "models"
[[spec]]
name = "cbe_err"
figure = "playback.cbe_err_pct"
max = 5
unit = "%"
[[spec]]
name = "floor"
figure = "playback.other"
min = 1
"#;

    #[test]
    fn reads_the_max_of_a_figure() {
        let r = rows(TEXT, "t").unwrap();
        assert_eq!(max_of(&r, "playback.cbe_err_pct").unwrap(), 5.0);
    }

    #[test]
    fn a_missing_row_a_row_with_no_max_a_double_row_or_garbled_text_fails() {
        let r = rows(TEXT, "t").unwrap();
        assert!(max_of(&r, "playback.cbc_err_pct").is_err());
        assert!(max_of(&r, "playback.other").is_err());

        // double row
        let mut two = r.clone();
        two.push(r[0].clone());
        assert!(max_of(&two, "playback.cbe_err_pct").is_err());

        // garbled text
        assert!(rows("[[spec]\nname=", "t").is_err());
    }

    #[test]
    fn the_project_files_hold_every_playback_row() {
        for d in crate::kit::DEVICES {
            let r = device_rows(Path::new("signoff"), d).unwrap();
            for figure in ["cbe_err_pct", "cbc_err_pct", "ic_err_pct", "ib_err_pct", "beta_err_pct"] {
                assert_eq!(max_of(&r, &format!("playback.{figure}")).unwrap(), 5.0, "{d} {figure}");
            }
        }
    }
}
