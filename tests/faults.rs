// =============================================================================
// faults.rs    every planted fault applies and changes a netlist
// =============================================================================

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::{root, scratch};

/// The patch of every [[fault]] in the sign-off configuration.
fn configured_patches() -> Vec<String> {
    let text = std::fs::read_to_string(root().join("signoff/lo_pll.toml")).expect("sign-off configuration");
    let table: toml::Table = toml::from_str(&text).expect("sign-off configuration parses");
    let faults = table.get("fault").and_then(|value| value.as_array()).expect("[[fault]] entries");
    faults
        .iter()
        .map(|fault| fault.get("patch").and_then(|value| value.as_str()).expect("each fault names its patch").to_string())
        .collect()
}

/// The project's tracked files, copied to a folder of their own.
fn copy_of_project(name: &str) -> PathBuf {
    let folder = scratch(name);
    let listing = Command::new("git").args(["ls-files", "-z"]).current_dir(root()).output().expect("git runs");
    assert!(listing.status.success(), "git ls-files failed");
    for file in listing.stdout.split(|byte| *byte == 0).filter(|name| !name.is_empty()) {
        let relative = Path::new(std::str::from_utf8(file).expect("file names are UTF-8"));
        let target = folder.join(relative);
        std::fs::create_dir_all(target.parent().unwrap()).unwrap();
        std::fs::copy(root().join(relative), &target).expect("tracked file copies");
    }
    folder
}

/// Every netlist that pllgen writes for the copy's design, by file name.
fn netlists(project: &Path, pllgen: &Path, test: &str) -> BTreeMap<String, String> {
    let out = scratch(test);
    let result = Command::new(pllgen)
        .args(["netlist", "designs/lo_pll.toml", "--out", out.to_str().unwrap()])
        .current_dir(project)
        .output()
        .expect("pllgen runs");
    assert!(result.status.success(), "{test}: {}", String::from_utf8_lossy(&result.stderr));
    std::fs::read_dir(out.join("netlist"))
        .expect("netlist folder")
        .flatten()
        .map(|entry| (entry.file_name().to_string_lossy().to_string(), std::fs::read_to_string(entry.path()).unwrap()))
        .collect()
}

/// pllgen as the copy builds it, where the patch touches the generator.
fn built_pllgen(project: &Path, patch: &str) -> PathBuf {
    let text = std::fs::read_to_string(root().join(patch)).unwrap();
    if !text.lines().any(|line| line.starts_with("+++ b/src/")) {
        return PathBuf::from(env!("CARGO_BIN_EXE_pllgen"));
    }
    let target = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("faults_target");
    let result = Command::new(env!("CARGO"))
        .args(["build", "--locked", "--bin", "pllgen"])
        .env("CARGO_TARGET_DIR", &target)
        .current_dir(project)
        .output()
        .expect("cargo runs");
    assert!(result.status.success(), "{patch}: the patched generator does not build: {}", String::from_utf8_lossy(&result.stderr));
    target.join("debug").join("pllgen")
}

/// Every patch under tests/faults, as a path from the project's root.
fn planted_patches() -> Vec<String> {
    let mut patches: Vec<String> = std::fs::read_dir(root().join("tests/faults"))
        .expect("tests/faults")
        .flatten()
        .map(|entry| entry.file_name().to_string_lossy().to_string())
        .filter(|name| name.ends_with(".patch"))
        .map(|name| format!("tests/faults/{name}"))
        .collect();
    patches.sort();
    patches
}

#[test]
fn every_configured_fault_is_a_planted_patch() {
    let planted = planted_patches();
    for patch in configured_patches() {
        assert!(planted.contains(&patch), "{patch} is not under tests/faults");
    }
}

/// Each patch under tests/faults, whether sign-off runs it yet or not.
#[test]
fn every_fault_applies_and_changes_a_netlist() {
    let patches = planted_patches();
    assert!(patches.iter().any(|patch| patch.ends_with("removed_vco_stage.patch")), "{patches:?}");
    let clean = netlists(&root(), Path::new(env!("CARGO_BIN_EXE_pllgen")), "faults_clean");

    for patch in &patches {
        let name = Path::new(patch).file_stem().unwrap().to_string_lossy().to_string();
        let project = copy_of_project(&format!("faults_{name}"));
        let applied = Command::new("patch")
            .args(["-p1", "--batch", "--forward", "-i"])
            .arg(root().join(patch))
            .current_dir(&project)
            .output()
            .expect("GNU patch runs");
        assert!(applied.status.success(), "{patch} does not apply: {}", String::from_utf8_lossy(&applied.stdout));

        let pllgen = built_pllgen(&project, patch);
        let faulty = netlists(&project, &pllgen, &format!("faults_{name}_out"));
        assert_eq!(faulty.keys().collect::<Vec<_>>(), clean.keys().collect::<Vec<_>>(), "{patch} changes the set of cells");
        assert!(faulty.iter().any(|(file, text)| clean[file] != *text), "{patch} changes no netlist");
    }
}
