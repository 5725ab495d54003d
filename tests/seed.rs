// =============================================================================
// seed.rs    The session's seed reaches ngspice
// =============================================================================

use gauge_sgp::deck;
use gauge_sgp::ngspice::{Plot, PlotExpect, PlotKind, Runner, RAW_NAME};

const AGAUSS: (&str, &str) = ("tests/cases/seed/agauss.sp", include_str!("cases/seed/agauss.sp"));

// one uncached run: a fresh build folder each time
fn current(seed: u64, tag: &str) -> f64 {
    let dir = std::env::temp_dir().join(format!("gauge-sgp-seed-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    let runner = Runner::new(None, &dir).expect("ngspice on PATH");
    let expect = vec![PlotExpect { kind: PlotKind::Op, points: 1, checks: vec![("v(a)".into(), vec![1.0])] }];
    let session = deck::session(AGAUSS, &[("RAW", RAW_NAME.to_string())], seed, expect, format!("seed {tag}")).unwrap();
    let plots: Vec<Plot> = runner.run(&session).unwrap();
    std::fs::remove_dir_all(&dir).unwrap();
    plots[0].vector("i(v1)").expect("i(v1)")[0].0
}

#[test]
fn the_deck_seed_fixes_the_random_draw() {
    let first = current(11, "a");
    let again = current(11, "b");
    let other = current(12, "c");
    assert_eq!(first, again, "one seed, two runs");
    assert_ne!(first, other, "two seeds gave the same draw");

    // a draw of 1000 +- 100 ohm: -1 mA within five sigma
    for i in [first, other] {
        assert!((-1.0 / 500.0..-1.0 / 1500.0).contains(&i), "{i}");
    }
}
