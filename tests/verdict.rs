// =============================================================================
// verdict.rs    The Makefile's sign-off target against a stub signoff
// =============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

const SMALL: &str = "pnp_05v5_W0p68L0p68";
const LARGE: &str = "pnp_05v5_W3p40L3p40";
const SMALL_TEMP: &str = "pnp_05v5_W0p68L0p68-temp";
const LARGE_TEMP: &str = "pnp_05v5_W3p40L3p40-temp";
const CONFIGS: [&str; 4] = [SMALL, LARGE, SMALL_TEMP, LARGE_TEMP];

struct Case {
    dir: PathBuf,
}

impl Case {
    // project folder with every corners file, the committed pending list and fault-free configurations
    fn new(tag: &str) -> Case {
        let dir = std::env::temp_dir().join(format!("gauge-sgp-verdict-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(dir.join("signoff")).unwrap();
        std::fs::create_dir_all(dir.join("stub")).unwrap();
        std::fs::copy(root().join("signoff/pending"), dir.join("signoff/pending")).unwrap();
        let c = Case { dir };
        for config in CONFIGS {
            c.corners(config, "[[corner]]\nname = \"tt\"\n");
            std::fs::write(c.dir.join(format!("signoff/{config}.toml")), "include = []\n").unwrap();
            std::fs::write(c.dir.join(format!("stub/{config}.out")), format!("PASS  spec\nSIGNOFF PASS {config}: 2 passed\n")).unwrap();
        }
        c
    }

    // the corners file that the configuration reads: corners.toml at 25 C, corners-temp.toml over temperature
    fn corners(&self, config: &str, text: &str) -> &Case {
        let (device, file) = match config.strip_suffix("-temp") {
            Some(d) => (d, "corners-temp.toml"),
            None => (config, "corners.toml"),
        };
        let dir = self.dir.join(format!("build/cards/sky130_fd_pr__{device}"));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join(file), text).unwrap();
        self
    }

    fn prints(&self, config: &str, text: &str, status: i32) -> &Case {
        std::fs::write(self.dir.join(format!("stub/{config}.out")), text).unwrap();
        std::fs::write(self.dir.join(format!("stub/{config}.rc")), status.to_string()).unwrap();
        self
    }

    fn append(&self, file: &str, text: &str) -> &Case {
        let path = self.dir.join(file);
        let old = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, format!("{old}{text}")).unwrap();
        self
    }

    // `make signoff` of the project's own Makefile, run in this folder
    fn make(&self) -> (i32, String) {
        let path = format!("{}:{}", root().join("tests/cases/verdict").display(), std::env::var("PATH").unwrap());
        let o = Command::new("make")
            .arg("-s")
            .arg("-f")
            .arg(root().join("Makefile"))
            .arg("signoff")
            .arg(format!("BIN={}", env!("CARGO_BIN_EXE_gauge-sgp")))
            .current_dir(&self.dir)
            .env("PATH", path)
            .env("STUB_DIR", self.dir.join("stub"))
            .output()
            .unwrap();
        let text = String::from_utf8_lossy(&o.stdout).into_owned() + &String::from_utf8_lossy(&o.stderr);
        (o.status.code().unwrap_or(-1), text)
    }
}

impl Drop for Case {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.dir);
    }
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

const OPEN: &str = "OPEN  faults       0 of 1 items passed\nSIGNOFF OPEN pnp_05v5_W0p68L0p68 (not signed off): 2 passed; open: faults\n";

#[test]
fn pass_on_all_four_configurations_is_signed_off() {
    let (code, text) = Case::new("pass").make();
    assert_eq!(code, 0, "{text}");
    for config in CONFIGS {
        assert!(text.contains(&format!("verdict: {config}: SIGNOFF PASS")), "{config}: {text}");
    }
}

#[test]
fn each_configuration_reads_its_own_corners_file() {
    // no small card written: a 25 C corner list with no corner beside a temperature list with one, and the other way round
    for (tag, empty, runs) in [("temp-empty", SMALL_TEMP, SMALL), ("nominal-empty", SMALL, SMALL_TEMP)] {
        let c = Case::new(tag);
        c.corners(empty, "# no card written\n");
        let (code, text) = c.make();
        assert_eq!(code, 0, "{tag}: {text}");
        let file = if empty.ends_with("-temp") { "corners-temp.toml" } else { "corners.toml" };
        let said = format!("signoff/{empty}.toml: no card written, so no corner in build/cards/sky130_fd_pr__{SMALL}/{file}; its gauge-sgp:cards rows stand");
        assert!(text.contains(&said), "{tag}: {text}");
        assert!(!text.contains(&format!("SIGNOFF PASS {empty}:")) && !text.contains(&format!("verdict: {empty}:")), "{tag}: {text}");
        assert!(text.contains(&format!("verdict: {runs}: SIGNOFF PASS")), "{tag}: {text}");
    }

    // a missing corners-temp.toml is no corner either
    let c = Case::new("temp-missing");
    std::fs::remove_file(c.dir.join(format!("build/cards/sky130_fd_pr__{LARGE}/corners-temp.toml"))).unwrap();
    let (code, text) = c.make();
    assert_eq!(code, 0, "{text}");
    assert!(text.contains(&format!("signoff/{LARGE_TEMP}.toml: no card written")) && !text.contains(&format!("verdict: {LARGE_TEMP}:")), "{text}");
}

#[test]
fn an_open_verdict_with_a_row_not_marked_tool_fails_the_target() {
    let c = Case::new("open");
    c.prints(SMALL, OPEN, 0).append("signoff/pending", "pnp_05v5_W0p68L0p68:faults   fault not caught yet here\n");
    let (code, text) = c.make();
    assert_ne!(code, 0, "{text}");
    assert!(text.contains("not faults of the signoff command") && text.contains("pnp_05v5_W0p68L0p68:faults"), "{text}");
}

#[test]
fn an_open_verdict_on_tool_rows_only_passes_the_target() {
    let c = Case::new("tool");
    c.prints(SMALL, OPEN, 0).append("signoff/pending", "pnp_05v5_W0p68L0p68:faults   tool: signoff can't copy the build folder\n");
    let (code, text) = c.make();
    assert_eq!(code, 0, "{text}");
}

#[test]
fn fail_error_or_silence_fails_the_target() {
    for config in [LARGE, LARGE_TEMP, SMALL_TEMP] {
        for (tag, out, status) in [
            ("fail", format!("SIGNOFF FAIL {config} (not signed off): failed: spec\n"), 1),
            ("error", format!("SIGNOFF ERROR: signoff/pending: {config}:lock: the lock can't be left open\n"), 2),
            ("silent", String::new(), 0),
            ("crash", format!("SIGNOFF PASS {config}: 2 passed\n"), 139),
            ("other-name", format!("SIGNOFF PASS {LARGE}x: 2 passed\n"), 0),
        ] {
            let c = Case::new(&format!("{tag}-{config}"));
            c.prints(config, &out, status);
            let (code, text) = c.make();
            assert_ne!(code, 0, "{config} {tag}: {text}");
        }
    }
}

#[test]
fn an_open_temperature_verdict_passes_only_on_its_own_tool_rows() {
    let open = format!("OPEN  faults       0 of 1 items passed\nSIGNOFF OPEN {LARGE_TEMP} (not signed off): 2 passed; open: faults\n");
    let c = Case::new("temp-tool");
    c.prints(LARGE_TEMP, &open, 0).append("signoff/pending", &format!("{LARGE_TEMP}:faults   tool: signoff can't copy the build folder\n"));
    let (code, text) = c.make();
    assert_eq!(code, 0, "{text}");

    let c = Case::new("temp-open");
    c.prints(LARGE_TEMP, &open, 0).append("signoff/pending", &format!("{LARGE_TEMP}:faults   fault not caught yet here\n"));
    let (code, text) = c.make();
    assert_ne!(code, 0, "{text}");
    assert!(text.contains("not faults of the signoff command") && text.contains(&format!("{LARGE_TEMP}:faults")), "{text}");
}

#[test]
fn a_configuration_with_faults_and_no_corner_fails_the_target() {
    for config in [LARGE, LARGE_TEMP] {
        let c = Case::new(&format!("faults-{config}"));
        c.append(&format!("signoff/{config}.toml"), "\n[[fault]]\nname = \"x\"\nbuild = \"true\"\nfails = \"spec:cbe_err\"\n");
        c.corners(config, "# no card written\n");
        let (code, text) = c.make();
        assert_ne!(code, 0, "{config}: {text}");
        assert!(text.contains(&format!("signoff/{config}.toml holds faults and has no corner")), "{config}: {text}");
    }

    // faults in one configuration do not stop another that has no corner
    let c = Case::new("faults-elsewhere");
    c.append(&format!("signoff/{LARGE}.toml"), "\n[[fault]]\nname = \"x\"\nbuild = \"true\"\nfails = \"spec:cbe_err\"\n");
    c.corners(LARGE_TEMP, "# no card written\n");
    let (code, text) = c.make();
    assert_eq!(code, 0, "{text}");
}

#[test]
fn no_corner_in_any_configuration_fails_the_target() {
    let c = Case::new("none");
    for config in CONFIGS {
        c.corners(config, "# no card written\n");
    }
    let (code, text) = c.make();
    assert_ne!(code, 0, "{text}");
    assert!(text.contains("nothing was signed off"), "{text}");

    // one temperature configuration with a corner is enough
    c.corners(SMALL_TEMP, "[[corner]]\nname = \"tt_m40\"\n");
    let (code, text) = c.make();
    assert_eq!(code, 0, "{text}");
    assert!(text.contains(&format!("verdict: {SMALL_TEMP}: SIGNOFF PASS")), "{text}");
}
