// =============================================================================
// records.rs    Judged figures of each fit, and where one held
// =============================================================================

use crate::error::CantRun;
use crate::kit;
use crate::report::Judged;
use std::fs;
use std::path::{Path, PathBuf};

/// column heads of build/figures/DEVICE/SECTION.tsv
pub const HEAD: &str = "# device\tsection\ttemp\tfigure\tvalue\tbound\tholds\tat";

pub fn path(out: &Path, device: &str, section: &str) -> PathBuf {
    out.join("figures").join(device).join(format!("{section}.tsv"))
}

fn row(device: &str, section: &str, temp: Option<f64>, j: &Judged) -> String {
    let holds = j.figure.value <= j.max;
    let temp = temp.map_or(String::new(), |t| t.to_string());
    format!("{device}\t{section}\t{temp}\t{}\t{:.6}\tmax {}\t{}\t{}", j.figure.name, j.figure.value, j.max, if holds { "yes" } else { "no" }, j.figure.at)
}

/// Every judged figure of one fit. A fit whose card was not played back judged nothing and leaves
/// no file.
pub fn write(out: &Path, device: &str, section: &str, nominal: &[Judged], temps: &[(f64, Judged)]) -> Result<(), CantRun> {
    let p = path(out, device, section);
    let _ = fs::remove_file(&p);
    if nominal.is_empty() && temps.is_empty() {
        return Ok(());
    }
    let mut text = format!("{HEAD}\n");
    for j in nominal {
        text.push_str(&row(device, section, None, j));
        text.push('\n');
    }
    for (t, j) in temps {
        text.push_str(&row(device, section, Some(*t), j));
        text.push('\n');
    }
    if let Some(dir) = p.parent() {
        fs::create_dir_all(dir)?;
    }
    let tmp = p.with_extension(format!("tmp{}", std::process::id()));
    fs::write(&tmp, text)?;
    fs::rename(&tmp, &p)?;
    Ok(())
}

/// Whether `figure` was judged in a record and held at every point where it was: Some(true) or
/// Some(false), None where the record does not judge it. A garbled row is an error.
pub fn held(text: &str, device: &str, section: &str, figure: &str, what: &str) -> Result<Option<bool>, CantRun> {
    let mut lines = text.lines();
    if lines.next() != Some(HEAD) {
        return crate::cant!("{what}: line 1 is not the column heads");
    }
    let mut seen = None;
    for (i, line) in lines.enumerate() {
        let f: Vec<&str> = line.split('\t').collect();
        let garbled = f.len() != 8
            || f[0] != device
            || f[1] != section
            || (!f[2].is_empty() && f[2].parse::<f64>().is_err())
            || f[3].is_empty()
            || f[4].parse::<f64>().is_err()
            || !(f[6] == "yes" || f[6] == "no");
        if garbled {
            return crate::cant!("{what} line {}: not a figure row of {device} at {section}: {line}", i + 2);
        }
        if f[3] == figure {
            seen = Some(seen.unwrap_or(true) && f[6] == "yes");
        }
    }
    Ok(seen)
}

/// The first section, in the kit's order, whose record of the clean run judged `figure` for the
/// device and found it held everywhere, whether the card was then written or withheld for another
/// figure. None where no section qualifies.
pub fn first_held(out: &Path, device: &str, figure: &str) -> Result<Option<String>, CantRun> {
    let dir = out.join("figures").join(device);
    for s in kit::DETERMINISTIC {
        let p = path(out, device, s);
        if !p.exists() {
            continue;
        }
        let text = fs::read_to_string(&p)?;
        if held(&text, device, s, figure, &p.display().to_string())? == Some(true) {
            return Ok(Some(s.to_string()));
        }
    }
    if dir.exists() {
        for f in fs::read_dir(&dir)? {
            let f = f?.path();
            let stem = f.file_stem().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
            if !kit::DETERMINISTIC.contains(&stem.as_str()) || f.extension().is_none_or(|e| e != "tsv") {
                return crate::cant!("{}: not a figure record of a section of this release", f.display());
            }
        }
    }
    Ok(None)
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::playback::Figure;

    const D: &str = "sky130_fd_pr__pnp_05v5_W0p68L0p68";

    fn judged(name: &str, value: f64, max: f64) -> Judged {
        Judged { figure: Figure { name: name.into(), value, at: "x".into(), points: 1 }, max }
    }

    fn folder(tag: &str) -> PathBuf {
        let out = std::env::temp_dir().join(format!("gauge-sgp-records-{tag}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&out);
        out
    }

    #[test]
    fn the_first_section_where_the_figure_held_is_taken_written_or_not() {
        let out = folder("first");
        // tt: ic held, vbe missed at 150 C (card withheld); sf: ic missed; ff: ic held
        write(&out, D, "tt", &[judged("ic_err_pct", 4.9, 5.0)], &[(25.0, judged("vbe_err_mv", 0.2, 1.0)), (150.0, judged("vbe_err_mv", 1.2, 1.0))]).unwrap();
        write(&out, D, "sf", &[judged("ic_err_pct", 5.1, 5.0)], &[]).unwrap();
        write(&out, D, "ff", &[judged("ic_err_pct", 1.0, 5.0)], &[(25.0, judged("vbe_err_mv", 0.2, 1.0))]).unwrap();
        assert_eq!(first_held(&out, D, "ic_err_pct").unwrap().as_deref(), Some("tt"));
        assert_eq!(first_held(&out, D, "vbe_err_mv").unwrap().as_deref(), Some("ff"));
        assert_eq!(first_held(&out, D, "dvbe_err_mv").unwrap(), None);

        // a miss at one curve of several is a miss of the figure, in either order
        write(&out, D, "tt", &[judged("ic_err_pct", 5.1, 5.0), judged("ic_err_pct", 1.0, 5.0)], &[]).unwrap();
        assert_eq!(first_held(&out, D, "ic_err_pct").unwrap().as_deref(), Some("ff"));
        write(&out, D, "tt", &[judged("ic_err_pct", 1.0, 5.0), judged("ic_err_pct", 5.1, 5.0)], &[]).unwrap();
        assert_eq!(first_held(&out, D, "ic_err_pct").unwrap().as_deref(), Some("ff"));

        // just at the bound holds, just past misses, not a number misses
        write(&out, D, "tt", &[judged("ic_err_pct", 5.0, 5.0)], &[]).unwrap();
        assert_eq!(first_held(&out, D, "ic_err_pct").unwrap().as_deref(), Some("tt"));
        write(&out, D, "tt", &[judged("ic_err_pct", 5.000001, 5.0)], &[]).unwrap();
        assert_eq!(first_held(&out, D, "ic_err_pct").unwrap().as_deref(), Some("ff"));
        write(&out, D, "tt", &[judged("ic_err_pct", f64::NAN, 5.0)], &[]).unwrap();
        assert_eq!(first_held(&out, D, "ic_err_pct").unwrap().as_deref(), Some("ff"));

        // a fit that judged nothing leaves no record
        write(&out, D, "ff", &[], &[]).unwrap();
        assert!(!path(&out, D, "ff").exists());
        assert_eq!(first_held(&out, D, "vbe_err_mv").unwrap(), None);
        fs::remove_dir_all(&out).unwrap();
    }

    #[test]
    fn a_garbled_record_or_a_stray_file_fails() {
        let out = folder("garbled");
        write(&out, D, "tt", &[judged("ic_err_pct", 1.0, 5.0)], &[]).unwrap();
        let p = path(&out, D, "tt");
        let good = fs::read_to_string(&p).unwrap();
        for bad in [good.replacen("yes", "maybe", 1), good.replacen(HEAD, "# heads", 1), good.replacen("\ttt\t", "\tff\t", 1), good.replacen("1.000000", "one", 1), format!("{good}short\trow\n")] {
            fs::write(&p, &bad).unwrap();
            assert!(first_held(&out, D, "ic_err_pct").is_err(), "{bad}");
        }
        fs::write(&p, &good).unwrap();
        fs::write(out.join("figures").join(D).join("notes.txt"), "x").unwrap();
        assert!(first_held(&out, D, "vbe_err_mv").is_err());
        fs::remove_dir_all(&out).unwrap();
    }
}
