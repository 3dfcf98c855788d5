// =============================================================================
// common/mod.rs    shared helpers of the integration tests
// =============================================================================

#![allow(dead_code)]

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use gds21::{GdsElement, GdsLibrary};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn case(name: &str) -> PathBuf {
    root().join("tests").join("cases").join(name)
}

/// An empty folder of the test's own under the target directory.
pub fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

pub fn pllgen(arguments: &[&str], directory: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_pllgen"))
        .args(arguments)
        .current_dir(directory)
        .output()
        .expect("pllgen runs")
}

pub fn files_under(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    if let Ok(entries) = std::fs::read_dir(folder) {
        for entry in entries.flatten() {
            let path = entry.path();
            if path.is_dir() {
                found.extend(files_under(&path));
            } else {
                found.push(path);
            }
        }
    }
    found
}

/// Runs a command that must succeed.
pub fn pllgen_ok(arguments: &[&str], directory: &Path) {
    let result = pllgen(arguments, directory);
    assert!(result.status.success(), "{arguments:?}: {}", String::from_utf8_lossy(&result.stderr));
}

/// Bounding boxes of a cell's boundaries on one GDS layer and datatype.
pub fn shapes_on(library: &GdsLibrary, cell: &str, layer: (i16, i16)) -> Vec<[i64; 4]> {
    let structure = library.structs.iter().find(|s| s.name == cell).expect("cell in GDS");
    structure
        .elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == layer => {
                let xs = b.xy.iter().map(|p| i64::from(p.x));
                let ys = b.xy.iter().map(|p| i64::from(p.y));
                Some([xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?])
            }
            _ => None,
        })
        .collect()
}

/// Text labels of the first cell on one GDS layer, as (text, x, y).
pub fn labels_on(library: &GdsLibrary, layer: i16) -> Vec<(String, i64, i64)> {
    library.structs[0]
        .elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsTextElem(t) if t.layer == layer => Some((t.string.clone(), i64::from(t.xy.x), i64::from(t.xy.y))),
            _ => None,
        })
        .collect()
}

/// The bench's figures at one corner, from signoff's "BENCH CORNER: a=1, b=2" line.
pub fn bench_figures(output: &str, bench: &str, corner: &str) -> BTreeMap<String, f64> {
    let prefix = format!("{bench} {corner}: ");
    let line = output
        .lines()
        .find(|line| line.starts_with(&prefix))
        .unwrap_or_else(|| panic!("no figures of {bench} at {corner} in: {output}"));
    line[prefix.len()..]
        .split(", ")
        .map(|pair| {
            let (name, value) = pair.split_once('=').unwrap_or_else(|| panic!("garbled figure {pair}"));
            let value: f64 = value.parse().unwrap_or_else(|_| panic!("{name} is not a number: {value}"));
            (name.to_string(), value)
        })
        .collect()
}

/// One table of designs/lo_pll.toml.
pub fn design_table(table: &str) -> toml::Value {
    let text = std::fs::read_to_string(root().join("designs/lo_pll.toml")).expect("design file");
    let design: toml::Table = text.parse().expect("design file parses");
    design[table].clone()
}

/// The loop of the design review's finding R13: 20 uA, 3 GHz/V, N = 32,
/// 109.375 MHz, 16.3 kohm, 5.92 pF and 0.299 pF.
pub fn review_loop() -> pllgen::loop_model::Loop {
    use pllgen::loop_model::{Filter, Loop};
    Loop { icp: 20e-6, kvco: 3e9, modulus: 32.0, fref: 109.375e6, filter: Filter { r1: 16.3e3, c1: 5.92e-12, c2: 0.299e-12, third: None } }
}

/// One table of designs/lo_pll.sized.toml.
pub fn sized_table(table: &str) -> toml::Value {
    let text = std::fs::read_to_string(root().join("designs/lo_pll.sized.toml")).expect("sized file");
    let sized: toml::Table = text.parse().expect("sized file parses");
    sized[table].clone()
}

/// An array table's members as (name, units), in file order. A member without
/// units takes the sized file's output units, as pllgen does.
pub fn table_members(spec: &toml::Value) -> Vec<(String, usize)> {
    spec["members"]
        .as_array()
        .expect("members")
        .iter()
        .map(|m| {
            let units = match m.get("units") {
                Some(units) => units.as_integer().unwrap(),
                None => sized_table("charge_pump")["output_units"].as_integer().unwrap(),
            };
            (m["name"].as_str().unwrap().to_string(), units as usize)
        })
        .collect()
}

/// Both pllgen netlist and layout must refuse a case file, name it and each
/// of `words`, and write nothing.
pub fn refused(file: &str, words: &[&str]) {
    for verb in ["netlist", "layout"] {
        let out = scratch(&format!("refused_{verb}_{file}"));
        let result = pllgen(&[verb, case(file).to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
        let message = String::from_utf8_lossy(&result.stderr).to_string();
        assert!(!result.status.success(), "{verb} {file} was accepted");
        assert!(files_under(&out).is_empty(), "{verb} {file} left {:?}", files_under(&out));
        for word in [file].iter().chain(words) {
            assert!(message.contains(word), "'{word}' missing from: {message}");
        }
    }
}

/// Draws the design and runs one own bench at tt with `signoff sim`; its
/// figures at tt.
pub fn simulated_at_tt(bench: &str) -> BTreeMap<String, f64> {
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
