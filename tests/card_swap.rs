// =============================================================================
// card_swap.rs    Including the card leaves kit instances on the kit
// =============================================================================

use gauge_sgp::card::{self, Header, Param, Provenance};
use gauge_sgp::kit::{self, Kit};
use std::process::Command;

/// i(ve) at VEB = 0.7 V, one ngspice run in dir
fn ie(models: &str, subckt: &str, dir: &std::path::Path) -> f64 {
    // deck and its .spiceinit
    std::fs::create_dir_all(dir).unwrap();
    std::fs::write(dir.join(".spiceinit"), gauge_sgp::ngspice::SPICEINIT).unwrap();
    let deck = format!("* case 2\n{models}\nxq 0 b e {subckt}\nve e 0 dc 0.7\nvb b 0 dc 0\n.temp 25\n.control\nop\nprint i(ve)\n.endc\n.end\n");
    std::fs::write(dir.join("deck.sp"), deck).unwrap();

    // run and read
    let out = Command::new("ngspice").arg("-b").arg("deck.sp").current_dir(dir).env("SPICE_USERINIT_DIR", dir).output().unwrap();
    let text = String::from_utf8_lossy(&out.stdout);
    let line = text.lines().find(|l| l.starts_with("i(ve) =")).unwrap_or_else(|| panic!("no i(ve) in:\n{text}"));
    line.split('=').nth(1).unwrap().trim().parse().unwrap()
}

#[test]
fn including_the_card_leaves_the_kits_instances_on_the_kits_model() {
    // tt section and a one-parameter card
    let dir = std::env::temp_dir().join(format!("gauge-sgp-swap-{}", std::process::id()));
    let device = kit::DEVICES[0];
    let k = Kit::load(&kit::default_kit_path().unwrap()).unwrap();
    let lines = k.section("tt").unwrap().lines.join("\n");
    let prov = Provenance { step: 2, step_name: "Junction capacitances", curve: "test".into(), range: "test".into(), points: 0, figure: "test".into() };
    let params = vec![Param { name: "CJE", value: 6e-16, unit: "F", prov }];
    let card_file = dir.join("card.spice");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(&card_file, card::write(&Header { device: device.into(), section: "tt".into(), ..Default::default() }, &params, 0.5)).unwrap();

    // kit alone, kit name beside the card, card name
    let both = format!("{lines}\n.include \"{}\"", card_file.display());
    let kit_alone = ie(&lines, device, &dir.join("a"));
    let kit_name_with_card = ie(&both, device, &dir.join("b"));
    let card_name = ie(&both, &card::subckt_name(device), &dir.join("c"));
    assert_eq!(kit_alone, kit_name_with_card, "the kit's instance changed when the card was included");

    // This card holds only a junction capacitance, so its DC current (ngspice's default IS) is far
    // from the kit's, and the card's instance must differ by more than half.
    assert!((card_name / kit_alone - 1.0).abs() > 0.5, "kit {kit_alone}, card {card_name}");
}
