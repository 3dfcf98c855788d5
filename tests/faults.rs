// =============================================================================
// faults.rs    every planted fault applies and changes a netlist
// =============================================================================
// Each patch of signoff/lo_pll.toml is applied to a copy of the sources and
// built with its own build step, as signoff will. The copy's target folder
// lies under cargo's scratch folder, so that later runs build incrementally.

mod common;

use std::path::Path;
use std::process::Command;

use common::{files_under, pllgen_ok, root, scratch};

const COPIED: [&str; 6] = ["Cargo.toml", "Cargo.lock", "Makefile", "src", "tech", "designs"];

fn copy(from: &Path, to: &Path) {
    if from.is_dir() {
        std::fs::create_dir_all(to).unwrap();
        for entry in std::fs::read_dir(from).unwrap().flatten() {
            copy(&entry.path(), &to.join(entry.file_name()));
        }
    } else {
        std::fs::copy(from, to).unwrap_or_else(|error| panic!("{}: {error}", from.display()));
    }
}

fn faults() -> Vec<(String, String)> {
    let text = std::fs::read_to_string(root().join("signoff/lo_pll.toml")).expect("signoff configuration");
    let config: toml::Table = text.parse().expect("signoff configuration parses");
    let entries = config.get("fault").and_then(|value| value.as_array()).cloned().unwrap_or_default();
    entries
        .iter()
        .filter_map(|entry| {
            let patch = entry.get("patch")?.as_str()?.to_string();
            let build = entry.get("build").and_then(|value| value.as_str()).unwrap_or("").to_string();
            Some((patch, build))
        })
        .collect()
}

fn netlists(folder: &Path) -> Vec<(String, String)> {
    let mut found: Vec<(String, String)> = files_under(folder)
        .into_iter()
        .filter(|path| path.extension().is_some_and(|extension| extension == "spice"))
        .map(|path| {
            let name = path.file_name().unwrap().to_string_lossy().to_string();
            (name, std::fs::read_to_string(&path).unwrap())
        })
        .collect();
    found.sort();
    found
}

#[test]
fn every_patch_applies_and_changes_a_netlist() {
    let listed = faults();
    assert!(!listed.is_empty(), "signoff/lo_pll.toml lists no fault");

    let clean = scratch("fault_clean");
    let design = root().join("designs/lo_pll.toml");
    pllgen_ok(&["netlist", design.to_str().unwrap(), "--out", clean.to_str().unwrap()], &root());
    let clean_netlists = netlists(&clean.join("netlist"));

    let target = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fault-target");
    std::fs::create_dir_all(&target).unwrap();
    for (patch, build) in listed {
        let text = std::fs::read_to_string(root().join(&patch)).unwrap_or_else(|error| panic!("{patch}: {error}"));
        assert!(text.lines().next().unwrap_or("").to_lowercase().contains("deliberate test bug"), "{patch} must say what it is first");
        assert!(!build.is_empty(), "{patch} has no build step");

        let copy_root = scratch(&format!("fault_{}", patch.replace('/', "_")));
        for item in COPIED {
            copy(&root().join(item), &copy_root.join(item));
        }
        std::os::unix::fs::symlink(&target, copy_root.join("target")).unwrap();

        let applied = Command::new("patch").args(["-p1", "--forward", "--batch", "-i"]).arg(root().join(&patch)).current_dir(&copy_root).output().expect("patch runs");
        assert!(applied.status.success(), "{patch} does not apply: {}", String::from_utf8_lossy(&applied.stdout));
        let built = Command::new("sh").args(["-c", &build]).current_dir(&copy_root).output().expect("build runs");
        assert!(built.status.success(), "{patch}: '{build}' failed: {}", String::from_utf8_lossy(&built.stderr));

        let faulty = netlists(&copy_root.join("build/netlist"));
        assert_eq!(faulty.len(), clean_netlists.len(), "{patch}: the build wrote other netlists");
        assert_ne!(faulty, clean_netlists, "{patch} changes no netlist");
    }
}
