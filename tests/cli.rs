//! The command line's refusals: what is not in this release, or not in the kit, is exit 2 with
//! the reason, and nothing is written.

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
