// =============================================================================
// pfd_bench.rs    hand calculation against the phase detector bench at tt
// =============================================================================
// The phase detector is drawn into build/ and simulated by `signoff sim`, so
// this test needs the signoff command, ngspice and the kit, and fails
// without them.

mod common;

use common::{design_table, simulated_at_tt};

/// Phase error of the bench's hand-check point, in s
const ERROR: f64 = 1e-9;

fn reference_period() -> f64 {
    let text = design_table("loop")["reference"].as_str().expect("[loop] reference").to_string();
    let megahertz: f64 = text.strip_suffix(" MHz").unwrap_or_else(|| panic!("reference {text} is not in MHz")).trim().parse().expect("a number");
    1.0 / (megahertz * 1e6)
}

#[test]
fn mean_of_up_minus_dn_is_the_phase_error_over_the_period() {
    let figures = simulated_at_tt("pfd");

    // With ref leading by 1 ns, UP is high 1 ns longer than DN in each period
    let hand = ERROR / reference_period();
    let bench = figures["average_p1ns"];
    println!("mean of UP minus DN at +1 ns: bench {bench:.6}, hand {hand:.6} (1 ns / {:.4} ns)", reference_period() * 1e9);
    assert!((bench - hand).abs() <= 0.02 * hand, "{bench} against {hand}");
}
