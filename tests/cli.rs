// =============================================================================
// cli.rs    Refusals, misses and the pending check, end to end
// =============================================================================

use std::process::Command;

fn gauge(args: &[&str], out: &std::path::Path) -> (i32, String) {
    let o = Command::new(env!("CARGO_BIN_EXE_gauge-sgp")).args(args).arg("--out").arg(out).output().unwrap();
    (o.status.code().unwrap_or(-1), String::from_utf8_lossy(&o.stderr).to_string())
}

fn scratch(tag: &str) -> std::path::PathBuf {
    let d = std::env::temp_dir().join(format!("gauge-sgp-cli-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    d
}

#[test]
fn mismatch_and_monte_carlo_sections_are_refused_with_the_reason() {
    for (section, switch) in [("tt_mm", "MC_MM_SWITCH"), ("mc", "MC_PR_SWITCH")] {
        let out = scratch(section);
        let (code, err) = gauge(&["fit", "--section", section], &out);
        assert_eq!(code, 2, "{err}");
        assert!(err.contains(switch) && err.contains("release 2"), "{err}");
        assert!(!out.exists(), "{section}: something was written");
    }
}

#[test]
fn an_unknown_section_or_device_is_refused_with_the_known_names() {
    let out = scratch("nokit");
    let (code, err) = gauge(&["fit", "--section", "nokit"], &out);
    assert_eq!(code, 2);
    assert!(err.contains("tt") && err.contains("lh"), "{err}");
    let (code, err) = gauge(&["fit", "--device", "nokit"], &out);
    assert_eq!(code, 2);
    assert!(err.contains("pnp_05v5_W0p68L0p68"), "{err}");
    let (code, _) = gauge(&["fit", "--kit", "nokit/sky130.lib.spice"], &out);
    assert_eq!(code, 2);
    assert!(!out.exists());
}

#[test]
fn the_default_sections_are_read_from_the_kit_and_checked_before_anything_is_written() {
    let out = scratch("default-sections");
    std::fs::create_dir_all(&out).unwrap();
    let switches = |mm: &str, pr: &str| format!(".param MC_MM_SWITCH={mm}\n.param MC_PR_SWITCH={pr}\n");
    let params = ".include parameters_fet_tt.spice\n.include parameters_res_nom.spice\n.include parameters_cap_nom.spice\n";
    for f in ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice"] {
        std::fs::write(out.join(f), "* stands in for a kit file\n").unwrap();
    }

    // A deterministic section without its fet include shows that the default took it.
    let kit = out.join("kit.lib");
    let text = format!(".lib whole_mm\n{}{params}.endl\n.lib no_fet\n{}.include parameters_res_nom.spice\n.include parameters_cap_nom.spice\n.endl\n", switches("1", "0"), switches("0", "0"));
    std::fs::write(&kit, text).unwrap();
    let build = out.join("build");
    let (code, err) = gauge(&["fit", "--kit", kit.to_str().unwrap()], &build);
    assert_eq!(code, 2, "{err}");
    assert!(err.contains("section no_fet includes no parameters_fet file"), "{err}");
    assert!(!build.exists(), "something was written");

    // a kit of Monte Carlo sections alone has no default
    let text = format!(".lib mc\n{}{params}.endl\n.lib tt_mm\n{}{params}.endl\n", switches("0", "1"), switches("1", "0"));
    std::fs::write(&kit, text).unwrap();
    let (code, err) = gauge(&["fit", "--kit", kit.to_str().unwrap()], &build);
    assert_eq!(code, 2, "{err}");
    assert!(err.contains("no section has both Monte Carlo switches at 0"), "{err}");
    assert!(!build.exists(), "something was written");
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn playback_without_a_written_card_is_refused() {
    let out = scratch("nocard");
    let (code, err) = gauge(&["playback", "--device", "pnp_05v5_W0p68L0p68", "--section", "tt"], &out);
    assert_eq!(code, 2);
    assert!(err.contains("no card is written"), "{err}");
}

#[test]
fn playback_refuses_a_header_that_is_not_at_25_c() {
    let out = scratch("hot-header");
    let card = out.join("cards/sky130_fd_pr__pnp_05v5_W0p68L0p68/tt.spice");
    std::fs::create_dir_all(card.parent().unwrap()).unwrap();
    std::fs::write(&card, "* stands in for a card: the header is refused before any simulation\n").unwrap();
    for (tag, text) in [("hot", ".temp 100\n"), ("none", "* no temperature\n"), ("two", ".temp 25\n.temp 25\n")] {
        let header = out.join(format!("{tag}.spice"));
        std::fs::write(&header, text).unwrap();
        let h = header.to_str().unwrap();
        let (code, err) = gauge(&["playback", "--device", "pnp_05v5_W0p68L0p68", "--section", "tt", "--header", h], &out);
        assert_eq!(code, 2, "{tag}: {err}");
        assert!(err.contains("playback runs at 25 C"), "{tag}: {err}");
    }
}

#[test]
fn a_card_that_misses_is_not_written_and_is_listed() {
    let out = scratch("miss");
    let root = env!("CARGO_MANIFEST_DIR");
    let o = Command::new(env!("CARGO_BIN_EXE_gauge-sgp"))
        .args(["fit", "--device", "pnp_05v5_W0p68L0p68", "--section", "tt", "--signoff", &format!("{root}/tests/cases/tight_limits"), "--out"])
        .arg(&out)
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&o.stdout);
    assert_eq!(o.status.code(), Some(1), "{stdout}");
    // The small card's CBC playback (0.0256% in run 7b112745) is past the test bound of 0.001%.
    assert!(stdout.contains("MISS sky130_fd_pr__pnp_05v5_W0p68L0p68 tt cbc_err_pct"), "{stdout}");
    let dev = "sky130_fd_pr__pnp_05v5_W0p68L0p68";
    assert!(!out.join(format!("cards/{dev}/tt.spice")).exists());
    assert!(!out.join(format!("reports/{dev}/tt.md")).exists());
    assert!(out.join(format!("rejected/{dev}/tt.spice")).exists());
    assert!(std::fs::read_to_string(out.join(format!("rejected/{dev}/tt.md"))).unwrap().contains("NOT written"));
    assert!(!std::fs::read_to_string(out.join(format!("cards/{dev}/corners.toml"))).unwrap().contains("[[corner]]"));
    let tsv = std::fs::read_to_string(out.join("misses.tsv")).unwrap();
    assert!(tsv.lines().any(|l| l.starts_with(&format!("{dev}\ttt\t\tcbc_err_pct\t"))), "{tsv}");
    // The project's list does not name this miss, so the pending check fails on it.
    let (code, _) = gauge(&["check-pending", "--pending", &format!("{root}/signoff/pending")], &out);
    assert_eq!(code, 1);
}

#[test]
fn misses_of_an_earlier_section_stay_until_that_section_runs_again() {
    let out = scratch("stale");
    let root = env!("CARGO_MANIFEST_DIR");
    // The large device: its tt and ff cards are written under the project's bounds (every small card
    // misses VEB at 150 C).
    let dev = "sky130_fd_pr__pnp_05v5_W3p40L3p40";
    let fit = |args: &[&str]| {
        let o = Command::new(env!("CARGO_BIN_EXE_gauge-sgp")).args(["fit", "--device", "pnp_05v5_W3p40L3p40"]).args(args).arg("--out").arg(&out).output().unwrap();
        (o.status.code().unwrap_or(-1), String::from_utf8_lossy(&o.stdout).to_string())
    };

    // ff missed under the test bounds
    let (code, stdout) = fit(&["--section", "ff", "--signoff", &format!("{root}/tests/cases/tight_limits")]);
    assert_eq!(code, 1, "{stdout}");
    assert!(out.join(format!("misses/{dev}/ff.tsv")).exists());

    // tt alone, under the project's bounds: the ff miss is still printed and listed
    let (code, stdout) = fit(&["--section", "tt", "--signoff", &format!("{root}/signoff")]);
    assert_eq!(code, 0, "{stdout}");
    assert!(stdout.contains(&format!("MISS {dev} ff cbc_err_pct")), "{stdout}");
    let tsv = std::fs::read_to_string(out.join("misses.tsv")).unwrap();
    assert!(tsv.contains(&format!("{dev}\tff\t")), "{tsv}");

    // the committed list lists no ff card, because the clean run writes it
    let o = Command::new(env!("CARGO_BIN_EXE_gauge-sgp")).args(["check-pending", "--pending", &format!("{root}/signoff/pending"), "--out"]).arg(&out).output().unwrap();
    let text = String::from_utf8_lossy(&o.stdout);
    assert_eq!(o.status.code(), Some(1), "{text}");
    assert!(text.contains("the run missed pnp_05v5_W3p40L3p40/ff, and no gauge-sgp:cards:pnp_05v5_W3p40L3p40/ff/present row lists it"), "{text}");

    // ff again under the project's bounds: its miss file goes
    let (code, stdout) = fit(&["--section", "ff", "--signoff", &format!("{root}/signoff")]);
    assert_eq!(code, 0, "{stdout}");
    assert!(!out.join(format!("misses/{dev}/ff.tsv")).exists());
    assert!(!std::fs::read_to_string(out.join("misses.tsv")).unwrap().contains("\tff\t"));
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn verdict_without_a_log_or_with_a_garbled_list_cant_run() {
    let out = scratch("verdict-input");
    std::fs::create_dir_all(&out).unwrap();
    let root = env!("CARGO_MANIFEST_DIR");
    let log = out.join("signoff.log");
    std::fs::write(&log, "SIGNOFF PASS pnp_05v5_W0p68L0p68: 2 passed\n").unwrap();
    let garbled = out.join("pending");
    std::fs::write(&garbled, "pnp_05v5_W0p68L0p68:faults  two words\n").unwrap();
    let pending = format!("{root}/signoff/pending");
    let verdict = |log: &std::path::Path, pending: &std::path::Path| {
        let o = Command::new(env!("CARGO_BIN_EXE_gauge-sgp")).args(["verdict", "--config", "pnp_05v5_W0p68L0p68", "--log"]).arg(log).arg("--pending").arg(pending).output().unwrap();
        o.status.code().unwrap_or(-1)
    };
    assert_eq!(verdict(&log, std::path::Path::new(&pending)), 0);
    assert_eq!(verdict(&out.join("no.log"), std::path::Path::new(&pending)), 2);
    assert_eq!(verdict(&log, &out.join("no-pending")), 2);
    assert_eq!(verdict(&log, &garbled), 2);
    let _ = std::fs::remove_dir_all(&out);
}

/// A card left in the output folder by a run of another commit, kit or deck set was never judged by
/// this one, so a later fit of other sections leaves it out of both corners files and says so,
/// while a card of this run's id stays listed.
#[test]
fn a_card_of_another_run_is_left_out_of_the_corners() {
    let out = scratch("stale-card");
    let dev = "sky130_fd_pr__pnp_05v5_W3p40L3p40";
    let (code, err) = gauge(&["fit", "--device", "pnp_05v5_W3p40L3p40", "--section", "tt", "--jobs", "1"], &out);
    assert_eq!(code, 0, "{err}");

    // the tt card, copied as an sf card of another run
    let tt = std::fs::read_to_string(out.join(format!("cards/{dev}/tt.spice"))).unwrap();
    let id = tt.lines().find_map(|l| l.strip_prefix("* run id: ")).unwrap().to_string();
    let other = "0".repeat(64);
    std::fs::write(out.join(format!("cards/{dev}/sf.spice")), tt.replace(&id, &other)).unwrap();

    let (code, err) = gauge(&["fit", "--device", "pnp_05v5_W3p40L3p40", "--section", "ff", "--jobs", "1"], &out);
    assert_eq!(code, 0, "{err}");
    assert!(err.contains(&format!("sf.spice: a card of run {other} left out of the corners of run {id}")), "{err}");
    for file in ["corners.toml", "corners-temp.toml"] {
        let text = std::fs::read_to_string(out.join(format!("cards/{dev}/{file}"))).unwrap();
        assert!(text.contains("name = \"tt") && text.contains("name = \"ff"), "{file}:\n{text}");
        assert!(!text.contains("name = \"sf"), "{file}:\n{text}");
    }
    let _ = std::fs::remove_dir_all(&out);
}
