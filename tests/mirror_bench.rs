// =============================================================================
// mirror_bench.rs    hand calculations against the mirror bench at tt
// =============================================================================
// The arrays are drawn into build/ and simulated by `signoff sim`, so this test
// needs the signoff command, ngspice and the kit, and fails without them.

mod common;

use std::collections::BTreeMap;
use std::process::Command;

use common::{bench_figures, design_table, pllgen_ok, root, sized_table, table_members};

// -----------------------------------------------------------------------------
// Inputs
// -----------------------------------------------------------------------------

/// A kit mismatch constant, such as sg13g2_lv_nmos_delvto_mm.
fn kit_constant(name: &str) -> f64 {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let path = format!("{pdk}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}"));
    let line = text
        .lines()
        .find(|line| line.split_whitespace().nth(1) == Some(name))
        .unwrap_or_else(|| panic!("{name} is not in {path}"));
    line.split('=').nth(1).unwrap().trim().parse().unwrap()
}

struct Mirror {
    input_units: f64,
    members: Vec<(String, f64)>,
    gate_area_um2: f64,
}

fn design_mirror(table: &str) -> Mirror {
    let spec = &design_table(table);
    let um = |key: &str| spec[key].as_str().unwrap().trim_end_matches("um").trim().parse::<f64>().unwrap();
    let members: Vec<(String, f64)> =
        table_members(spec).into_iter().map(|(name, units)| (name, units as f64)).collect();
    Mirror { input_units: members[0].1, members: members[1..].to_vec(), gate_area_um2: um("w") * um("l") }
}

fn simulate(bench: &str) -> BTreeMap<String, f64> {
    pllgen_ok(&["layout", "designs/lo_pll.toml"], &root());
    let result = Command::new("signoff")
        .args(["sim", "signoff/lo_pll.toml", bench, "--corner", "tt"])
        .current_dir(root())
        .output()
        .expect("the signoff command runs");
    let output = String::from_utf8_lossy(&result.stdout).to_string() + &String::from_utf8_lossy(&result.stderr);
    assert!(result.status.success(), "{output}");
    bench_figures(&output, bench, "tt")
}

// -----------------------------------------------------------------------------
// Hand calculations
// -----------------------------------------------------------------------------
// Each output member carries the input's current (the sized unit current a
// unit) times its unit count over the input's. Pelgrom's law with the kit's constants gives
// the ratio's sigma: sqrt((gm/Id * A_vt)^2 + A_beta^2) * sqrt(1/A_out + 1/A_in),
// with A_vt in V um, A_beta relative, and each member's gate area in um2.

fn check(table: &str, bench: &str, device: &str) {
    let unit_current = sized_table("charge_pump")["unit_current"].as_str().unwrap().trim_end_matches("uA").trim().parse::<f64>().unwrap();
    let mirror = design_mirror(table);
    let figures = simulate(bench);
    let input_area = mirror.input_units * mirror.gate_area_um2;
    let iref = unit_current * mirror.input_units;
    assert!((figures["iref_ua"] - iref).abs() < 1e-3, "the bench fed {} uA", figures["iref_ua"]);

    let vt = kit_constant(&format!("sg13g2_lv_{device}_delvto_mm"));
    let beta = kit_constant(&format!("sg13g2_lv_{device}_factuo_mm"));
    let gm_over_id = figures["gm_over_id"];
    for (name, units) in &mirror.members {
        let hand = iref * units / mirror.input_units;
        let simulated = figures[&format!("{name}_ua")];
        let error = (simulated - hand).abs() / hand;
        println!("{bench} {name}: hand {hand:.3} uA, bench {simulated:.3} uA");
        assert!(error <= 0.02, "{bench} {name}: {simulated:.3} uA against {hand:.3} uA from the unit counts");

        let area = units * mirror.gate_area_um2;
        let pelgrom = 100.0 * ((gm_over_id * vt).powi(2) + beta.powi(2)).sqrt() * (1.0 / area + 1.0 / input_area).sqrt();
        let sampled = figures[&format!("{name}_sigma_pct")];
        println!("{bench} {name}: Pelgrom {pelgrom:.3}%, 30 samples {sampled:.3}%");
        assert!(sampled / pelgrom <= 1.5 && pelgrom / sampled <= 1.5, "{bench} {name}: {sampled:.3}% against {pelgrom:.3}%");
    }
}

#[test]
fn nmos_mirror_matches_hand_calculation() {
    check("nmos_mirror", "mirror_nmos", "nmos");
}

#[test]
fn pmos_mirror_matches_hand_calculation() {
    check("pmos_mirror", "mirror_pmos", "pmos");
}

#[test]
fn garbled_bench_lines_fail() {
    let good = "mirror_nmos tt: a=1, b=2.5";
    assert_eq!(bench_figures(good, "mirror_nmos", "tt")["b"], 2.5);
    for garbled in ["mirror_nmos tt: a=1, b", "mirror_nmos tt: a=x", "mirror_pmos tt: a=1"] {
        let text = garbled.to_string();
        assert!(std::panic::catch_unwind(|| bench_figures(&text, "mirror_nmos", "tt")).is_err(), "{garbled}");
    }
}
