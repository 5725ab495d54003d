// =============================================================================
// verdict.rs    The Makefile's sign-off target against a stub signoff
// =============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

const SMALL: &str = "pnp_05v5_W0p68L0p68";
const LARGE: &str = "pnp_05v5_W3p40L3p40";

struct Case {
    dir: PathBuf,
}

impl Case {
    // project folder with both corners files, the committed pending list and fault-free configurations
    fn new(tag: &str) -> Case {
        let dir = std::env::temp_dir().join(format!("gauge-sgp-verdict-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        for c in [SMALL, LARGE] {
            std::fs::create_dir_all(dir.join(format!("build/cards/sky130_fd_pr__{c}"))).unwrap();
            std::fs::write(dir.join(format!("build/cards/sky130_fd_pr__{c}/corners.toml")), "[[corner]]\nname = \"tt\"\n").unwrap();
        }
        std::fs::create_dir_all(dir.join("signoff")).unwrap();
        std::fs::create_dir_all(dir.join("stub")).unwrap();
        std::fs::copy(root().join("signoff/pending"), dir.join("signoff/pending")).unwrap();
        for c in [SMALL, LARGE] {
            std::fs::write(dir.join(format!("signoff/{c}.toml")), "include = []\n").unwrap();
            std::fs::write(dir.join(format!("stub/{c}.out")), format!("PASS  spec\nSIGNOFF PASS {c}: 2 passed\n")).unwrap();
        }
        Case { dir }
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
fn pass_on_both_configurations_is_signed_off() {
    let (code, text) = Case::new("pass").make();
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("verdict: pnp_05v5_W0p68L0p68: SIGNOFF PASS") && text.contains("verdict: pnp_05v5_W3p40L3p40: SIGNOFF PASS"), "{text}");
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
    for (tag, out, status) in [
        ("fail", "SIGNOFF FAIL pnp_05v5_W3p40L3p40 (not signed off): failed: spec\n", 1),
        ("error", "SIGNOFF ERROR: signoff/pending: pnp_05v5_W3p40L3p40:lock: the lock can't be left open\n", 2),
        ("silent", "", 0),
        ("crash", "SIGNOFF PASS pnp_05v5_W3p40L3p40: 2 passed\n", 139),
    ] {
        let c = Case::new(tag);
        c.prints(LARGE, out, status);
        let (code, text) = c.make();
        assert_ne!(code, 0, "{tag}: {text}");
    }
}

#[test]
fn a_configuration_with_faults_and_no_corner_fails_the_target() {
    let c = Case::new("faults");
    c.append("signoff/pnp_05v5_W3p40L3p40.toml", "\n[[fault]]\nname = \"x\"\nbuild = \"true\"\nfails = \"spec:cbe_err\"\n");
    std::fs::write(c.dir.join("build/cards/sky130_fd_pr__pnp_05v5_W3p40L3p40/corners.toml"), "# no card written\n").unwrap();
    let (code, text) = c.make();
    assert_ne!(code, 0, "{text}");
    assert!(text.contains("holds faults and has no corner"), "{text}");
}

#[test]
fn no_corner_in_any_configuration_fails_the_target() {
    let c = Case::new("none");
    for d in [SMALL, LARGE] {
        std::fs::write(c.dir.join(format!("build/cards/sky130_fd_pr__{d}/corners.toml")), "# no card written\n").unwrap();
    }
    let (code, text) = c.make();
    assert_ne!(code, 0, "{text}");
    assert!(text.contains("nothing was signed off"), "{text}");
}
