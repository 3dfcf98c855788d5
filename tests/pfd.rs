// =============================================================================
// pfd.rs    the phase detector generator's gates, refusals and ports
// =============================================================================

mod common;

use std::path::Path;

use common::{case, labels_on, pllgen_ok, refused, root, row_cell_ports_on_pins, scratch, shapes_on, METAL2_PIN, METAL2_TEXT};

const PORTS: &str = ".subckt pfd ref div enable ref_pfd div_pfd up upb dn dnb vdd vss";

// -----------------------------------------------------------------------------
// Netlist
// -----------------------------------------------------------------------------

fn netlist(design: &Path, test: &str) -> String {
    let out = scratch(test);
    pllgen_ok(&["netlist", design.to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
    std::fs::read_to_string(out.join("netlist/pfd.spice")).expect("pfd netlist")
}

/// Instances as drain, gate, source and model, by instance name
fn devices(spice: &str) -> Vec<(String, [String; 4])> {
    spice
        .lines()
        .filter(|line| line.starts_with('X'))
        .map(|line| {
            let fields: Vec<&str> = line.split_whitespace().collect();
            (fields[0].to_string(), [fields[1], fields[2], fields[3], fields[5]].map(str::to_string))
        })
        .collect()
}

fn gate_count(spice: &str, gate: &str, model: &str) -> usize {
    devices(spice).iter().filter(|(_, [_, g, _, m])| g == gate && m == model).count()
}

#[test]
fn both_flops_share_one_delayed_reset() {
    let spice = netlist(&root().join("designs/lo_pll.toml"), "pfd_main");
    assert!(spice.contains(PORTS), "{spice}");

    // Five NAND gates a side, each of two NMOS and two PMOS; the reset clears
    // the arming and output latches of both sides
    for side in ["R", "D"] {
        let count = devices(&spice).iter().filter(|(name, _)| name.starts_with(&format!("X{side}_")) && name.contains("_NAND_") || name.starts_with(&format!("X{side}_")) && name.contains("_LATCH_")).count();
        assert_eq!(count, 5 * 4 + 4, "side {side}: enable NAND and five flip-flop NANDs");
    }
    assert_eq!(gate_count(&spice, "reset_b", "sg13_lv_nmos"), 4);
    assert_eq!(gate_count(&spice, "reset_b", "sg13_lv_pmos"), 4);

    // The AND reads up and dn in both orders beside the complement's inverter,
    // and three inverters lead to the NOR
    assert_eq!(gate_count(&spice, "up", "sg13_lv_nmos"), 3);
    assert_eq!(gate_count(&spice, "dn", "sg13_lv_nmos"), 3);
    for index in 1..=3 {
        assert_eq!(gate_count(&spice, &format!("delay{index}"), "sg13_lv_nmos"), 1, "delay{index} drives one gate");
    }
    assert!(!spice.contains("delay4"));
    let nor: Vec<_> = devices(&spice).into_iter().filter(|(_, [d, _, _, _])| d == "reset_b").collect();
    assert!(nor.iter().any(|(_, [_, g, _, _])| g == "delay3") && nor.iter().any(|(_, [_, g, _, _])| g == "enb"), "{nor:?}");

    // Each side's enable gate reads its input and enable, and drives its clock
    for (input, clock) in [("ref", "ref_pfd"), ("div", "div_pfd")] {
        assert_eq!(gate_count(&spice, input, "sg13_lv_nmos"), 1);
        assert_eq!(gate_count(&spice, clock, "sg13_lv_nmos"), 2, "{clock} clocks the arming and set NANDs");
    }
}

#[test]
fn the_delay_takes_the_count_of_the_design() {
    let spice = netlist(&case("pfd_delay_15.toml"), "pfd_delay_15");
    assert!(spice.contains(" delay15 ") && !spice.contains(" delay16 "));
    let nor: Vec<_> = devices(&spice).into_iter().filter(|(_, [d, g, _, _])| d == "reset_b" && g == "delay15").collect();
    assert_eq!(nor.len(), 2, "the NOR reads the last inverter");
}

// -----------------------------------------------------------------------------
// Refusals
// -----------------------------------------------------------------------------

#[test]
fn delay_counts_that_break_the_reset_are_refused() {
    refused("pfd_delay_even.toml", &["pfd.delay_inverters", "2"]);
    refused("pfd_delay_17.toml", &["pfd.delay_inverters", "17"]);
}

#[test]
fn bad_devices_and_loads_are_refused() {
    refused("pfd_unknown_device.toml", &["pfd.flop.keeper_n", "unknown device"]);
    refused("pfd_missing_device.toml", &["pfd.flop.latch_p", "missing device"]);
    refused("pfd_load_garbled.toml", &["pfd.switch_load"]);
    refused("pfd_load_zero.toml", &["pfd.switch_load", "above zero"]);
}

// -----------------------------------------------------------------------------
// Layout
// -----------------------------------------------------------------------------

#[test]
fn every_port_is_labelled_on_its_pin() {
    let ports = ["ref", "div", "enable", "ref_pfd", "div_pfd", "up", "upb", "dn", "dnb"];
    let library = row_cell_ports_on_pins("pfd", &ports, "pfd_layout");

    // The two sides mirror each other, so each matching port lies on the
    // same track with the same length
    let pin = |port: &str| -> [i64; 4] {
        let (_, x, y) = labels_on(&library, METAL2_TEXT).into_iter().find(|(name, _, _)| name == port).expect("label");
        shapes_on(&library, "pfd", METAL2_PIN).into_iter().find(|b| b[0] <= x && x <= b[2] && b[1] <= y && y <= b[3]).expect("pin")
    };
    for (first, second) in [("ref_pfd", "div_pfd"), ("upb", "dnb"), ("ref", "div")] {
        let (a, b) = (pin(first), pin(second));
        assert_eq!((a[1], a[3]), (b[1], b[3]), "{first} and {second} lie on different tracks");
        assert_eq!(a[2] - a[0], b[2] - b[0], "{first} and {second} differ in length");
    }
}
