// =============================================================================
// divider.rs    the divider generator's stages, refusals and ports
// =============================================================================

mod common;

use std::collections::BTreeMap;
use std::path::Path;

use common::{case, pllgen_ok, refused, root, row_cell_ports_on_pins, scratch};

const LATER_DEVICES: usize = 12;

// -----------------------------------------------------------------------------
// Netlist
// -----------------------------------------------------------------------------

fn netlist(design: &Path, test: &str) -> String {
    let out = scratch(test);
    pllgen_ok(&["netlist", design.to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
    std::fs::read_to_string(out.join("netlist/divider.spice")).expect("divider netlist")
}

/// Devices of each stage, keyed by the stage's prefix of the instance name
/// (S1M, S1S and S1 for the first stage, S2 and on for the later ones).
fn devices_by_stage(spice: &str) -> BTreeMap<String, Vec<String>> {
    let mut stages: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for line in spice.lines().filter(|line| line.starts_with('X')) {
        let name = line.split_whitespace().next().unwrap();
        let stage = name[1..].split('_').next().unwrap().to_string();
        stages.entry(stage).or_default().push(line.to_string());
    }
    stages
}

fn later_stages(stages: &BTreeMap<String, Vec<String>>) -> Vec<u32> {
    stages
        .keys()
        .filter_map(|stage| stage.strip_prefix('S').and_then(|index| index.parse::<u32>().ok()))
        .filter(|index| *index >= 2)
        .collect()
}

#[test]
fn modulus_32_gives_five_stages() {
    let spice = netlist(&root().join("designs/lo_pll.toml"), "divider_32");
    assert!(spice.contains(".subckt divider clk_p clk_n enable div vdd vss"), "{spice}");
    let stages = devices_by_stage(&spice);
    assert_eq!(later_stages(&stages), vec![2, 3, 4, 5]);
    for index in 2..=5 {
        let devices = &stages[&format!("S{index}")];
        assert_eq!(devices.len(), LATER_DEVICES, "stage {index}: {devices:?}");
        assert!(devices.iter().any(|line| line.contains(&format!("S{index}_HOLD_P"))), "stage {index} has no hold device");
    }

    // Stage 1 is the CML pair: its two latches sense on opposite clocks
    for latch in ["S1M", "S1S"] {
        assert!(stages[latch].iter().any(|line| line.contains("clk_p")) && stages[latch].iter().any(|line| line.contains("clk_n")));
    }

    // Each later stage is clocked by the one before it, and the last drives div
    for index in 3..=5 {
        let clock = format!("s{}_q", index - 1);
        assert!(stages[&format!("S{index}")].iter().any(|line| line.contains(&format!(" {clock} "))), "stage {index} misses {clock}");
    }
    assert!(stages["S5"].iter().any(|line| line.starts_with("XS5_INVERTER") && line.contains(" div ")));
    assert!(!spice.contains(" s5_q "));
}

#[test]
fn modulus_4_gives_two_stages() {
    let spice = netlist(&case("divider_modulus_4.toml"), "divider_4");
    let stages = devices_by_stage(&spice);
    assert_eq!(later_stages(&stages), vec![2]);
    assert!(stages["S2"].iter().any(|line| line.starts_with("XS2_INVERTER") && line.contains(" div ")));
}

// -----------------------------------------------------------------------------
// Refusals
// -----------------------------------------------------------------------------

#[test]
fn moduli_that_no_chain_of_halvings_gives_are_refused() {
    refused("divider_modulus_0.toml", &["loop.modulus", "0"]);
    refused("divider_modulus_1.toml", &["loop.modulus", "1"]);
    refused("divider_modulus_48.toml", &["loop.modulus", "48", "power of two"]);
}

#[test]
fn bad_devices_are_refused() {
    refused("divider_unknown_device.toml", &["divider.later.keeper_p", "unknown device"]);
    refused("divider_missing_device.toml", &["divider.later.hold_p", "missing device"]);
    refused("divider_narrow_finger.toml", &["divider.later.hold_p.w", "Cnt.a"]);
}

// -----------------------------------------------------------------------------
// Layout
// -----------------------------------------------------------------------------

#[test]
fn every_port_is_labelled_on_its_pin() {
    row_cell_ports_on_pins("divider", &["clk_p", "clk_n", "enable", "div"], "divider_layout");
}
