// =============================================================================
// samples.rs    Committed samples against the product's rules
// =============================================================================

use gauge_sgp::card;
use std::path::PathBuf;

const DEVICES: [&str; 2] = ["sky130_fd_pr__pnp_05v5_W0p68L0p68", "sky130_fd_pr__pnp_05v5_W3p40L3p40"];

fn samples() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("doc/samples")
}

fn run_id(text: &str, prefix: &str) -> String {
    let ids: Vec<&str> = text.lines().filter_map(|l| l.strip_prefix(prefix)).collect();
    assert_eq!(ids.len(), 1, "{prefix}: {ids:?}");
    ids[0].trim().to_string()
}

/// A committed card is one that its report calls written, with every parameter of steps 2 to 10
/// and 12 to 14, from the same run. A device whose tt card was not written has its report only,
/// marked not written and listing its misses (review C5).
#[test]
fn each_sample_is_a_written_card_with_its_report_or_a_report_marked_not_written() {
    for d in DEVICES {
        let dir = samples().join(d);
        let report = std::fs::read_to_string(dir.join("tt.md")).unwrap_or_else(|e| panic!("{d}: no tt.md: {e}"));
        let card_path = dir.join("tt.spice");
        if card_path.exists() {
            assert!(report.contains("\nCard: written"), "{d}: a committed card whose report does not say written");
            let text = std::fs::read_to_string(&card_path).unwrap();
            for name in card::NAMES.iter().chain(card::TEMP_NAMES.iter()) {
                let key = format!("+ {}=", name.to_ascii_lowercase());
                assert_eq!(text.lines().filter(|l| l.starts_with(&key)).count(), 1, "{d}: {name} on the card");
            }
            assert_eq!(run_id(&text, "* run id: "), run_id(&report, "- run id: "), "{d}: card and report of different runs");
        } else {
            assert!(report.contains("\nCard: NOT written"), "{d}: no card and a report that does not say NOT written");
            assert!(report.contains("\n## Misses\n"), "{d}: a report marked not written with no misses");
        }
        let stray: Vec<String> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).filter(|n| n != "tt.md" && n != "tt.spice").collect();
        assert!(stray.is_empty(), "{d}: {stray:?}");
    }
}
