// =============================================================================
// jobs.rs    Parallel fit against one section at a time
// =============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const DEVICES: [&str; 2] = ["sky130_fd_pr__pnp_05v5_W0p68L0p68", "sky130_fd_pr__pnp_05v5_W3p40L3p40"];
const SECTIONS: [&str; 2] = ["tt", "sf"];
const FOLDERS: [&str; 4] = ["cards", "reports", "misses", "rejected"];

fn scratch(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("gauge-sgp-jobs-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    d
}

fn fit(sections: &[&str], jobs: &str, out: &Path) -> i32 {
    let root = env!("CARGO_MANIFEST_DIR");
    let mut c = Command::new(env!("CARGO_BIN_EXE_gauge-sgp"));
    c.arg("fit");
    for s in sections {
        c.args(["--section", s]);
    }
    let o = c.args(["--jobs", jobs, "--signoff", &format!("{root}/signoff"), "--out"]).arg(out).output().unwrap();
    let code = o.status.code().unwrap_or(-1);
    assert!(code == 0 || code == 1, "fit {sections:?} --jobs {jobs} exited {code}: {}", String::from_utf8_lossy(&o.stderr));
    code
}

/// every file under the compared folders, by its path below `out`
fn files(out: &Path) -> BTreeMap<String, Vec<u8>> {
    let mut found = BTreeMap::new();
    let mut stack: Vec<PathBuf> = FOLDERS.iter().map(|f| out.join(f)).filter(|p| p.exists()).collect();
    while let Some(p) = stack.pop() {
        if p.is_dir() {
            stack.extend(std::fs::read_dir(&p).unwrap().map(|e| e.unwrap().path()));
        } else {
            let key = p.strip_prefix(out).unwrap().to_string_lossy().into_owned();
            found.insert(key, std::fs::read(&p).unwrap());
        }
    }
    found
}

#[test]
fn two_sections_on_two_jobs_write_what_two_runs_of_one_section_write() {
    let (both, tt, sf) = (scratch("both"), scratch("tt"), scratch("sf"));
    let code_both = fit(&SECTIONS, "2", &both);
    let code_tt = fit(&["tt"], "1", &tt);
    let code_sf = fit(&["sf"], "1", &sf);
    assert_eq!(code_both, code_tt.max(code_sf));

    // every pair written or rejected, in each run
    for d in DEVICES {
        for (s, single) in [("tt", &tt), ("sf", &sf)] {
            for out in [&both, single] {
                let card = out.join(format!("cards/{d}/{s}.spice")).exists();
                let rejected = out.join(format!("rejected/{d}/{s}.md")).exists();
                assert!(card != rejected, "{d} {s} in {}: card {card}, rejected {rejected}", out.display());
            }
        }
    }

    // byte for byte, corners.toml apart
    let together = files(&both);
    let mut apart = files(&tt);
    for (k, v) in files(&sf) {
        assert!(k.ends_with("corners.toml") || k.ends_with("corners-temp.toml") || !apart.contains_key(&k), "{k} written by both single runs");
        apart.entry(k).or_insert(v);
    }
    assert_eq!(together.keys().collect::<Vec<_>>(), apart.keys().collect::<Vec<_>>());
    let mut compared = 0;
    for (k, v) in &together {
        if k.ends_with("corners.toml") || k.ends_with("corners-temp.toml") {
            continue;
        }
        assert!(v == &apart[k], "{k} differs between --jobs 2 and --jobs 1");
        compared += 1;
    }
    assert!(compared >= 8, "only {compared} files compared");

    // The two-section corners files are the tt ones followed by the sf corners.
    for d in DEVICES {
        for file in ["corners.toml", "corners-temp.toml"] {
            let read = |out: &Path| std::fs::read_to_string(out.join(format!("cards/{d}/{file}"))).unwrap();
            let sf_text = read(&sf);
            let (_, sf_corners) = sf_text.split_once('\n').unwrap();
            assert_eq!(read(&both), format!("{}{sf_corners}", read(&tt)), "{d} {file}");
        }
    }

    // the assembled misses, in any order
    let rows = |out: &Path| {
        let text = std::fs::read_to_string(out.join("misses.tsv")).unwrap();
        assert!(text.starts_with("# device\t"), "{}: {text}", out.display());
        let mut r: Vec<String> = text.lines().skip(1).map(String::from).collect();
        r.sort();
        r
    };
    let mut singles: Vec<String> = rows(&tt).into_iter().chain(rows(&sf)).collect();
    singles.sort();
    assert_eq!(rows(&both), singles);

    for out in [both, tt, sf] {
        let _ = std::fs::remove_dir_all(out);
    }
}
