// =============================================================================
// divider_bench.rs    hand calculations against the divider bench at tt
// =============================================================================
// The divider is drawn into build/ and simulated by `signoff sim`, so this
// test needs the signoff command, ngspice and the kit, and fails without them.

mod common;

use std::collections::BTreeMap;

use common::{card, design_table, net_capacitance, root, simulated_at_tt, spice_value};

const OUT: &str = "build/signoff/lo_pll.sim.divider";
const VDD: f64 = 1.2;

// -----------------------------------------------------------------------------
// Hand calculation of the switched capacitance
// -----------------------------------------------------------------------------

/// C V f of every CMOS net: each of a later stage's nets makes one full swing
/// an output period of that stage, and so do the first stage's converter
/// output and its driver's output. The CML nets and the converter's resistive
/// node swing part of the supply on currents from the bias, which the hand
/// check takes out by comparing two input frequencies.
fn dynamic_current(capacitance: &BTreeMap<String, f64>, modulus: u32, input_hz: f64) -> f64 {
    let stages = modulus.trailing_zeros();
    let mut switched: Vec<(String, f64)> = vec![("s1_co".to_string(), input_hz / 2.0)];
    for stage in 1..=stages {
        let rate = input_hz / f64::from(1u32 << stage);
        let output = if stage == stages { "div".to_string() } else { format!("s{stage}_q") };
        switched.push((output, rate));
        if stage > 1 {
            switched.extend(["x", "y", "qb"].iter().map(|net| (format!("s{stage}_{net}"), rate)));
        }
    }
    switched
        .iter()
        .map(|(net, rate)| capacitance.get(net).unwrap_or_else(|| panic!("the extracted divider has no net {net}")) * VDD * rate)
        .sum()
}

fn simulate() -> (BTreeMap<String, f64>, String) {
    let figures = simulated_at_tt("divider");
    let netlist = std::fs::read_to_string(root().join(OUT).join("netlists/divider.spice")).expect("extracted divider");
    (figures, netlist)
}

// -----------------------------------------------------------------------------
// Checks
// -----------------------------------------------------------------------------

#[test]
fn divider_bench_matches_hand_calculations() {
    let modulus = design_table("loop")["modulus"].as_integer().unwrap() as u32;
    let (figures, netlist) = simulate();

    // Output frequency from the edges against the input over the modulus
    let hand_mhz = figures["input_ghz"] * 1e3 / f64::from(modulus);
    let error = (figures["output_mhz"] - hand_mhz).abs() / hand_mhz;
    println!("output: bench {:.4} MHz, hand {hand_mhz:.4} MHz", figures["output_mhz"]);
    assert!(error <= 1e-3, "output {} MHz against {hand_mhz} MHz", figures["output_mhz"]);

    // The supply's rise from half the input frequency to the input frequency
    // against C V f of the switched nets over that change. The bias current
    // of the CML stage does not scale with frequency and drops out.
    let capacitance = net_capacitance(&netlist);
    let input_hz = figures["input_ghz"] * 1e9;
    let hand_ua = (dynamic_current(&capacitance, modulus, input_hz) - dynamic_current(&capacitance, modulus, input_hz / 2.0)) * 1e6;
    let bench_ua = (figures["supply_ma"] - figures["half_supply_ma"]) * 1e3;
    println!(
        "supply: {:.1} uA at {} GHz, {:.1} uA at half; rise: bench {bench_ua:.1} uA, hand {hand_ua:.1} uA",
        figures["supply_ma"] * 1e3,
        figures["input_ghz"],
        figures["half_supply_ma"] * 1e3
    );
    assert!(bench_ua > 0.0 && bench_ua / hand_ua <= 1.5 && hand_ua / bench_ua <= 1.5, "{bench_ua:.1} uA against {hand_ua:.1} uA");
}

#[test]
fn hand_calculation_counts_one_gate_and_one_junction() {
    // One NMOS of 1 um by 0.13 um, its gate alone on net g and its drain alone on d
    let netlist = "X0 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=1u l=0.13u pre_layout=0\nC1 d vss 1f\n";
    let card = card("sg13g2_lv_nmos");
    let capacitance = net_capacitance(netlist);
    let gate = card.cox * 1e-6 * (0.13e-6 + 2.0 * card.overlap);
    assert!((capacitance["g"] - gate).abs() < 1e-20);
    let drain = 1e-15 + card.bottom * 0.5e-12 + card.sidewall * 3e-6;
    assert!((capacitance["d"] - drain).abs() < 1e-20);

    // About 15 fF/um2 for 2.24 nm of oxide
    assert!(card.cox > 0.014 && card.cox < 0.017, "{}", card.cox);
}

#[test]
fn values_with_units_and_exponents() {
    assert!((spice_value("5.986e-17") - 5.986e-17).abs() < 1e-30);
    assert!((spice_value("1.36p") - 1.36e-12).abs() < 1e-25);
    assert!((spice_value("2E+3") - 2e3).abs() < 1e-9);
    assert!((spice_value("0.5u") - 0.5e-6).abs() < 1e-18);
    assert!(std::panic::catch_unwind(|| spice_value("1.2q")).is_err());
    assert!(std::panic::catch_unwind(|| spice_value("e-3")).is_err());
    assert!(std::panic::catch_unwind(|| spice_value("")).is_err());
}

#[test]
fn missing_nets_fail() {
    let capacitance: BTreeMap<String, f64> = [("s1_co".to_string(), 1e-15)].into_iter().collect();
    assert!(std::panic::catch_unwind(|| dynamic_current(&capacitance, 32, 3.5e9)).is_err());
}
