// =============================================================================
// cli.rs    commands refuse bad inputs and write nothing
// =============================================================================

mod common;

use common::{case, files_under, pllgen, pllgen_ok, root, scratch};

// -----------------------------------------------------------------------------
// Refusals
// -----------------------------------------------------------------------------

/// Runs a command that must fail, and returns its message.
fn refused(verb: &str, file: &str, test: &str) -> String {
    let out = scratch(test);
    let input = case(file);
    let result = pllgen(&[verb, input.to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
    let message = String::from_utf8_lossy(&result.stderr).to_string();
    assert!(!result.status.success(), "{file} was accepted");
    assert!(files_under(&out).is_empty(), "{file} left files: {:?}", files_under(&out));
    message
}

fn assert_names(message: &str, parts: &[&str]) {
    for part in parts {
        assert!(message.contains(part), "'{part}' missing from: {message}");
    }
}

#[test]
fn unknown_key_is_refused() {
    for verb in ["netlist", "layout"] {
        let message = refused(verb, "design_unknown_key.toml", "unknown_key");
        assert_names(&message, &["design_unknown_key.toml", "unit_lenght", "line 15"]);
    }
}

#[test]
fn missing_value_is_refused() {
    let message = refused("layout", "design_missing_value.toml", "missing_value");
    assert_names(&message, &["design_missing_value.toml", "unit_height"]);
}

#[test]
fn bad_unit_is_refused() {
    let message = refused("netlist", "design_bad_unit.toml", "bad_unit");
    assert_names(&message, &["design_bad_unit.toml", "cap_array.unit_width", "furlong"]);
}

#[test]
fn missing_design_file_is_refused() {
    let message = refused("layout", "nokit_design.toml", "missing_design");
    assert_names(&message, &["nokit_design.toml", "cannot read design file"]);
}

#[test]
fn missing_technology_file_is_refused() {
    let message = refused("layout", "design_missing_tech.toml", "missing_tech");
    assert_names(&message, &["design_missing_tech.toml", "design.technology", "nokit.toml"]);
}

#[test]
fn technology_unknown_key_is_refused() {
    let message = refused("netlist", "design_bad_tech.toml", "tech_unknown_key");
    assert_names(&message, &["design_bad_tech.toml", "tech_unknown_key.toml", "sectoin"]);
}

#[test]
fn technology_missing_value_is_refused() {
    let path = case("tech_missing_value.toml");
    let error = pllgen::tech::Tech::load(&path).unwrap_err().to_string();
    assert_names(&error, &["tech_missing_value.toml", "nm"]);
}

#[test]
fn zero_units_are_refused() {
    let message = refused("layout", "design_zero_units.toml", "zero_units");
    assert_names(&message, &["design_zero_units.toml", "cap_array.members", "c2 has zero units"]);
}

#[test]
fn uncentrable_counts_are_refused() {
    let message = refused("netlist", "design_single_units.toml", "single_units");
    assert_names(&message, &["design_single_units.toml", "cap_array.members", "c1, c2, c3, c4 and c5", "centre"]);
}

#[test]
fn two_odd_counts_are_accepted() {
    let out = scratch("two_odd_counts");
    let input = case("design_two_odd_counts.toml");
    pllgen_ok(&["netlist", input.to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
    let spice = std::fs::read_to_string(out.join("netlist/cap_array.spice")).unwrap();
    assert_eq!(spice.matches(" c1 vss cap_cmim").count(), 45);
    assert_eq!(spice.matches(" c2 vss cap_cmim").count(), 3);
}

#[test]
fn unit_too_narrow_for_straps_is_refused() {
    let message = refused("layout", "design_narrow_unit.toml", "narrow_unit");
    assert_names(&message, &["design_narrow_unit.toml", "cap_array.unit_width", "straps"]);
}

#[test]
fn unknown_device_is_refused() {
    let message = refused("array", "array_unknown_device.toml", "unknown_device");
    assert_names(&message, &["array_unknown_device.toml", "array.device", "nokit_cap"]);
}

// -----------------------------------------------------------------------------
// Outputs
// -----------------------------------------------------------------------------

#[test]
fn design_views_name_their_command() {
    let out = scratch("design_views");
    let design = root().join("designs").join("lo_pll.toml");
    for verb in ["netlist", "layout"] {
        pllgen_ok(&[verb, design.to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
    }

    let spice = std::fs::read_to_string(out.join("netlist/cap_array.spice")).unwrap();
    let lef = std::fs::read_to_string(out.join("lef/cap_array.lef")).unwrap();
    assert!(spice.starts_with("* written by pllgen netlist "), "{spice}");
    assert!(lef.starts_with("# written by pllgen layout "), "{lef}");
    assert!(out.join("gds/cap_array.gds").is_file());
}

#[test]
fn committed_views_match_a_fresh_build() {
    let out = scratch("committed_views");
    for verb in ["netlist", "layout"] {
        pllgen_ok(&[verb, "designs/lo_pll.toml", "--out", out.to_str().unwrap()], &root());
    }
    for view in ["netlist/cap_array.spice", "lef/cap_array.lef"] {
        let committed = std::fs::read_to_string(root().join(view)).unwrap();
        let built = std::fs::read_to_string(out.join(view)).unwrap();
        assert!(committed == built, "{view} is stale: run make");
    }
}

#[test]
fn standalone_array_writes_three_views() {
    let out = scratch("standalone");
    let spec = case("array_three_members.toml");
    pllgen_ok(&["array", spec.to_str().unwrap(), "--out", out.to_str().unwrap()], &root());

    let spice = std::fs::read_to_string(out.join("netlist/three_caps.spice")).unwrap();
    assert!(spice.lines().nth(1) == Some(".subckt three_caps a b c vss"), "{spice}");
    assert_eq!(spice.matches(" a vss cap_cmim").count(), 20);
    assert_eq!(spice.matches(" b vss cap_cmim").count(), 6);
    assert_eq!(spice.matches(" c vss cap_cmim").count(), 1);
    assert!(out.join("gds/three_caps.gds").is_file());
    assert!(out.join("lef/three_caps.lef").is_file());
}

// -----------------------------------------------------------------------------
// Limits of the unit size
// -----------------------------------------------------------------------------

fn accepted(file: &str, test: &str) {
    let out = scratch(test);
    let input = case(file);
    pllgen_ok(&["array", input.to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
}

#[test]
fn narrowest_unit_for_the_straps_is_accepted() {
    accepted("array_unit_width_least.toml", "width_least");
}

#[test]
fn unit_one_step_narrower_is_refused() {
    let message = refused("array", "array_unit_width_under.toml", "width_under");
    assert_names(&message, &["array.unit_width", "11395 nm", "11400 nm"]);
}

#[test]
fn shortest_unit_for_a_landing_is_accepted() {
    accepted("array_unit_height_least.toml", "height_least");
}

#[test]
fn unit_one_step_shorter_is_refused() {
    let message = refused("array", "array_unit_height_under.toml", "height_under");
    assert_names(&message, &["array.unit_height", "2935 nm", "2940 nm"]);
}

#[test]
fn mirror_of_the_wrong_polarity_is_refused() {
    let message = refused("netlist", "design_mirror_polarity.toml", "mirror_polarity");
    assert_names(&message, &["design_mirror_polarity.toml", "nmos_mirror.device", "NMOS"]);
}
