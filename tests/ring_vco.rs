// =============================================================================
// ring_vco.rs    the ring VCO generator's cells, refusals and ports
// =============================================================================

mod common;

use std::path::Path;

use common::{case, pllgen_ok, refused, root, row_cell_ports_on_pins, scratch};

const PORTS: &str = ".subckt ring_vco vctrl enable clk_p clk_n out_p out_n vdd vdd_buffer vss";

// -----------------------------------------------------------------------------
// Netlist
// -----------------------------------------------------------------------------

fn netlist(design: &Path, test: &str) -> String {
    let out = scratch(test);
    pllgen_ok(&["netlist", design.to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
    std::fs::read_to_string(out.join("netlist/ring_vco.spice")).expect("ring_vco netlist")
}

/// MOS instances as drain, gate, source and model
fn devices(spice: &str) -> Vec<[String; 4]> {
    spice
        .lines()
        .filter(|line| line.starts_with('X') && line.contains("sg13_lv_"))
        .map(|line| {
            let fields: Vec<&str> = line.split_whitespace().collect();
            [fields[1], fields[2], fields[3], fields[5]].map(str::to_string)
        })
        .collect()
}

/// The nets that each ring cell's pair drives from the gate of `input`
fn driven_by(spice: &str, input: &str) -> Vec<String> {
    let mut nets: Vec<String> = devices(spice)
        .into_iter()
        .filter(|[_, gate, _, model]| gate == input && model == "sg13_lv_nmos")
        .filter_map(|[drain, _, source, _]| match (drain.starts_with("tail"), source.starts_with("tail")) {
            (false, true) if drain.starts_with("ring") => Some(drain),
            (true, false) if source.starts_with("ring") => Some(source),
            _ => None,
        })
        .collect();
    nets.sort();
    nets.dedup();
    nets
}

fn ring_of(spice: &str, stages: u32) {
    // Each cell inverts into the next, and the last one is crossed
    for index in 1..=stages {
        let next = if index == stages { 1 } else { index + 1 };
        let (from_p, from_n) = (driven_by(spice, &format!("ring{index}_p")), driven_by(spice, &format!("ring{index}_n")));
        let (same, other) = (format!("ring{next}_p"), format!("ring{next}_n"));
        if index == stages {
            assert_eq!((from_p, from_n), (vec![same], vec![other]), "cell {index} is not crossed into cell 1");
        } else {
            assert_eq!((from_p, from_n), (vec![other], vec![same]), "cell {index} does not invert into cell {next}");
        }
    }
    assert!(!spice.contains(&format!("ring{}_p", stages + 1)), "a cell beyond {stages}");
}

#[test]
fn four_cells_with_the_last_one_crossed() {
    let spice = netlist(&root().join("designs/lo_pll.toml"), "ring_vco_main");
    assert!(spice.contains(PORTS), "{spice}");
    ring_of(&spice, 4);

    // Every buffer stage runs from vdd_buffer and nothing else does
    let buffered = devices(&spice).into_iter().filter(|[drain, _, source, _]| drain == "vdd_buffer" || source == "vdd_buffer").count();
    assert!(buffered > 0);
    for [drain, gate, source, _] in devices(&spice) {
        let other = match (drain.as_str(), source.as_str()) {
            ("vdd_buffer", other) | (other, "vdd_buffer") => other,
            _ => continue,
        };
        assert!(
            other.starts_with("buffer") || ["clk_p", "clk_n", "out_p", "out_n"].contains(&other),
            "{drain} {gate} {source} runs from vdd_buffer"
        );
    }

    // rppd bars, each with its bulk at vss
    let bars: Vec<&str> = spice.lines().filter(|line| line.contains(" rppd ")).collect();
    assert!(!bars.is_empty());
    assert!(bars.iter().all(|line| line.split_whitespace().nth(3) == Some("vss")), "{bars:?}");
}

#[test]
fn threshold_reference_closes_its_loop_and_parks() {
    let spice = netlist(&root().join("designs/lo_pll.toml"), "ring_vco_threshold");
    let has = |drain: &str, gate: &str, source: &str, model: &str| {
        devices(&spice).iter().any(|[d, g, s, m]| {
            g == gate && m == model && ((d == drain && s == source) || (d == source && s == drain))
        })
    };

    // Vgs of threshold_sense across the resistor, carried by the follower
    assert!(has("threshold_gate", "threshold_source", "vss", "sg13_lv_nmos"), "threshold_sense");
    assert!(has("threshold_bias", "threshold_gate", "threshold_source", "sg13_lv_nmos"), "threshold_follower");
    let resistor: Vec<&str> = spice.lines().filter(|line| line.starts_with("XR_THRESHOLD")).collect();
    assert_eq!(resistor.len(), 20, "{resistor:?}");
    assert!(resistor.iter().any(|line| line.split_whitespace().nth(1) == Some("threshold_source")));
    assert!(resistor.iter().any(|line| line.split_whitespace().nth(2) == Some("vss")));

    // PMOS mirror: diode, copy into the sense device, output into the tails' gate
    assert!(has("threshold_bias", "threshold_bias", "vdd", "sg13_lv_pmos"), "threshold_diode");
    assert!(has("threshold_gate", "threshold_bias", "vdd", "sg13_lv_pmos"), "threshold_mirror");
    assert!(has("tail_gate", "threshold_bias", "vdd", "sg13_lv_pmos"), "threshold_output");

    // Start-up from the beta multiplier, and both loop nodes parked
    assert!(has("threshold_gate", "beta_p", "vdd", "sg13_lv_pmos"), "threshold_start");
    assert!(has("threshold_bias", "enable", "vdd", "sg13_lv_pmos"), "threshold_bias parked at vdd");
    assert!(has("threshold_gate", "enable_b", "vss", "sg13_lv_nmos"), "threshold_gate parked at vss");
}

#[test]
fn the_ring_takes_its_count_from_the_design() {
    let spice = netlist(&case("ring_vco_stages_3.toml"), "ring_vco_stages_3");
    ring_of(&spice, 3);
}

// -----------------------------------------------------------------------------
// Refusals
// -----------------------------------------------------------------------------

#[test]
fn stage_counts_out_of_range_are_refused() {
    refused("ring_vco_stages_1.toml", &["ring_vco.stages", "1 cells"]);
    refused("ring_vco_stages_9.toml", &["ring_vco.stages", "9 cells"]);
}

#[test]
fn bad_devices_resistors_and_loads_are_refused() {
    refused("ring_vco_unknown_device.toml", &["ring_vco.ring.keeper", "unknown device"]);
    refused("ring_vco_missing_device.toml", &["ring_vco.ring.tail", "missing device"]);
    refused("ring_vco_unknown_resistor.toml", &["ring_vco.resistors.bleed", "unknown resistor"]);
    refused("ring_vco_missing_resistor.toml", &["ring_vco.resistors.beta", "missing resistor"]);
    refused("ring_vco_odd_bars.toml", &["ring_vco.resistors.beta.bars", "odd"]);
    refused("ring_vco_load_garbled.toml", &["ring_vco.output_load"]);
    refused("ring_vco_load_zero.toml", &["ring_vco.output_load", "above zero"]);
}

// -----------------------------------------------------------------------------
// Layout
// -----------------------------------------------------------------------------

#[test]
fn every_port_is_labelled_on_its_pin() {
    row_cell_ports_on_pins("ring_vco", &["vctrl", "enable", "clk_p", "clk_n", "out_p", "out_n", "vdd_buffer"], "ring_vco_layout");
}
