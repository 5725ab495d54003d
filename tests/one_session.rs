// =============================================================================
// one_session.rs    Two sessions a pair, same cards as before
// =============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const DEVICES: [&str; 2] = ["sky130_fd_pr__pnp_05v5_W0p68L0p68", "sky130_fd_pr__pnp_05v5_W3p40L3p40"];

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/one_session").join(name)
}

fn scratch(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("gauge-sgp-one-session-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    d
}

/// exit code, stdout, stderr
fn gauge(args: &[&str], out: &Path, env: &[(&str, &str)]) -> (i32, String, String) {
    let o = Command::new(env!("CARGO_BIN_EXE_gauge-sgp")).args(args).arg("--out").arg(out).envs(env.iter().copied()).output().unwrap();
    (o.status.code().unwrap_or(-1), String::from_utf8_lossy(&o.stdout).into(), String::from_utf8_lossy(&o.stderr).into())
}

/// `+ name=value` lines of a card's .model
fn params(card: &str) -> BTreeMap<String, f64> {
    card.lines()
        .filter_map(|l| l.strip_prefix("+ "))
        .filter_map(|l| l.split_once('='))
        .filter_map(|(n, v)| v.trim().parse::<f64>().ok().map(|v| (n.trim().to_string(), v)))
        .collect()
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

/// The playback figures of commit d13ce34 were taken on the narrowed windows of a card without
/// series resistances, so since flow steps 8 to 10 they no longer describe the card and only the
/// parameters of steps 2 to 7 are compared. IKF and NKF are left out as well, because step 6 is
/// now finalized with the resistances of steps 8 to 10 in place.
#[test]
fn the_tt_parameters_of_steps_2_to_7_hold_across_the_change_to_one_session() {
    let out = scratch("tt");
    // Exit 1: the small card misses VEB at 150 C and is kept under rejected/.
    let (code, _, err) = gauge(&["fit", "--section", "tt", "--jobs", "2"], &out, &[]);
    assert!(code == 0 || code == 1, "{err}");

    // two sessions a pair: the kit's and the card's
    let sessions: Vec<&str> = err.lines().filter(|l| l.starts_with("session ")).collect();
    assert_eq!(sessions.len(), 4, "{err}");
    for d in DEVICES {
        let short = d.trim_start_matches("sky130_fd_pr__");
        for arm in ["kit", "card"] {
            let n = sessions.iter().filter(|l| l.starts_with(&format!("session {short} tt {arm}: "))).count();
            assert_eq!(n, 1, "{short} {arm}:\n{err}");
        }
    }

    // Every parameter of commit d13ce34 (eight ngspice sessions a pair) within 0.1%, but the knee,
    // and the resistances of steps 8 to 10 beside them
    for d in DEVICES {
        let short = d.trim_start_matches("sky130_fd_pr__");
        let before = params(&std::fs::read_to_string(case(&format!("before/{short}.spice"))).unwrap());
        let card = [out.join(format!("cards/{d}/tt.spice")), out.join(format!("rejected/{d}/tt.spice"))].into_iter().find(|p| p.exists()).unwrap();
        let mut after = params(&std::fs::read_to_string(card).unwrap());
        // step 10's nested form carries RBM = RB and no IRB
        if after.get("rbm") != after.get("rb") || after.contains_key("irb") {
            assert!(after.remove("irb").is_some(), "{short}: no irb on a card with RBM != RB");
        }
        for name in ["re", "rc", "rb", "rbm", "ikf", "nkf", "eg", "xti", "xtb", "tikf1", "tikf2"] {
            assert!(after.remove(name).is_some(), "{short}: no {name} on the card");
        }
        let mut before = before;
        for name in ["ikf", "nkf"] {
            assert!(before.remove(name).is_some(), "{short}: no {name} before");
        }
        assert_eq!(before.keys().collect::<Vec<_>>(), after.keys().collect::<Vec<_>>(), "{short}");
        assert!(before.len() >= 13, "{short}: {before:?}");
        for (name, b) in &before {
            let a = after[name];
            eprintln!("{short} {name}: {b:e} before, {a:e} after");
            assert!(((a - b) / b).abs() <= 1e-3, "{short} {name}: {a:e} against {b:e}");
        }
    }
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn a_session_that_loses_or_reorders_a_bench_stops_the_fit() {
    let stub = case("ngspice_edit.sh");
    for (edit, says) in [("drop_early", "plots, expected"), ("early_last", "(DC transfer characteristic) has 101 points, expected 81")] {
        let out = scratch(edit);
        let (code, stdout, err) = gauge(
            &["fit", "--device", "pnp_05v5_W3p40L3p40", "--section", "tt", "--jobs", "1", "--ngspice", stub.to_str().unwrap()],
            &out,
            &[("RAW_EDIT", edit)],
        );
        assert_eq!(code, 2, "{edit}: {err}");
        assert!(err.contains("tt kit: ngspice run failed") && err.contains(says), "{edit}: {err}");
        assert!(!stdout.contains("MISS") && !out.join("cards/sky130_fd_pr__pnp_05v5_W3p40L3p40/tt.spice").exists(), "{edit}");
        let _ = std::fs::remove_dir_all(&out);
    }
}

#[test]
fn a_session_that_loses_mislabels_or_garbles_a_temperature_or_cv_plot_stops_the_fit() {
    let stub = case("ngspice_edit.sh");
    let device = "sky130_fd_pr__pnp_05v5_W3p40L3p40";
    for (edit, says) in [
        ("drop_gummel_150", &[" plots, expected "][..]),
        ("wrong_temp", &["(DC transfer characteristic): `v(ntemp)` at point 0 is 1.49e2, expected 1.5e2"]),
        ("garble", &["rawfile: plot ", " (Operating Point), line ", "point 0: expected the value of `v(e_vbt)`"]),
        ("cv_nan", &["rawfile: plot ", " (AC Analysis), line ", "expected the value of `i(ve_cbe)`"]),
    ] {
        let out = scratch(edit);
        let (code, stdout, err) = gauge(&["fit", "--device", "pnp_05v5_W3p40L3p40", "--section", "tt", "--jobs", "1", "--ngspice", stub.to_str().unwrap()], &out, &[("RAW_EDIT", edit)]);
        assert_eq!(code, 2, "{edit}: {err}");
        assert!(err.contains("tt kit: ngspice run failed") && says.iter().all(|s| err.contains(s)), "{edit}: {err}");
        assert!(!stdout.contains("MISS"), "{edit}: {stdout}");
        for kept in ["cards", "rejected"] {
            assert!(!out.join(format!("{kept}/{device}/tt.spice")).exists(), "{edit}: a {kept} card");
        }
        let _ = std::fs::remove_dir_all(&out);
    }
}

/// A card is written only when VEB at IE = 10 uA holds at all nine temperatures (review R1): the
/// card's VBE(T) plot raised by 2 mV at one temperature alone, the coldest, the nominal or the
/// hottest, withholds the card, lists one miss at that temperature under the (device, section) and
/// leaves the section out of both corners files.
#[test]
fn a_veb_miss_at_one_temperature_alone_withholds_the_card() {
    let stub = case("ngspice_edit.sh");
    let device = "sky130_fd_pr__pnp_05v5_W3p40L3p40";
    for temp in ["-40", "25", "150"] {
        let edit = format!("card_vbe_up:{temp}");
        let out = scratch(&format!("vbe-up-{temp}"));
        let (code, stdout, err) = gauge(&["fit", "--device", "pnp_05v5_W3p40L3p40", "--section", "tt", "--jobs", "1", "--ngspice", stub.to_str().unwrap()], &out, &[("RAW_EDIT", &edit)]);
        assert_eq!(code, 1, "{edit}: {err}");
        let misses: Vec<&str> = stdout.lines().filter(|l| l.starts_with("MISS ")).collect();
        assert_eq!(misses.len(), 1, "{edit}: {stdout}");
        assert!(misses[0].starts_with(&format!("MISS {device} tt/{temp} vbe_err_mv ")), "{edit}: {}", misses[0]);
        // 2 mV on the card's clean error, which is under 0.1 mV at tt
        let value: f64 = misses[0].split_whitespace().nth(4).unwrap().parse().unwrap();
        assert!((value - 2.0).abs() < 0.1, "{edit}: {}", misses[0]);
        assert!(!out.join(format!("cards/{device}/tt.spice")).exists() && out.join(format!("rejected/{device}/tt.spice")).exists(), "{edit}");
        for file in ["corners.toml", "corners-temp.toml"] {
            let text = std::fs::read_to_string(out.join(format!("cards/{device}/{file}"))).unwrap();
            assert!(!text.contains("[[corner]]"), "{edit}: {file}\n{text}");
        }
        let tsv = std::fs::read_to_string(out.join("misses.tsv")).unwrap();
        assert!(tsv.lines().any(|l| l.starts_with(&format!("{device}\ttt\t{temp}\tvbe_err_mv\t"))), "{edit}: {tsv}");
        let _ = std::fs::remove_dir_all(&out);
    }
}
