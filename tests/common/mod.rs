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

// -----------------------------------------------------------------------------
// Row cell ports
// -----------------------------------------------------------------------------

pub const METAL1_PIN: (i16, i16) = (8, 2);
pub const METAL2_PIN: (i16, i16) = (10, 2);
pub const METAL1_TEXT: i16 = 8;
pub const METAL2_TEXT: i16 = 10;

/// Draws the design and checks that each signal port of a row cell is
/// labelled on a Metal2 pin and each rail on a Metal1 pin, and that the LEF
/// has every one of them. The cell's GDS library, for further checks.
pub fn row_cell_ports_on_pins(cell: &str, signals: &[&str], test: &str) -> GdsLibrary {
    let out = scratch(test);
    let design = root().join("designs/lo_pll.toml");
    pllgen_ok(&["layout", design.to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
    let library = GdsLibrary::load(out.join(format!("gds/{cell}.gds"))).unwrap_or_else(|_| panic!("{cell} GDS"));

    let mut ports: Vec<(&str, i16, (i16, i16))> = signals.iter().map(|port| (*port, METAL2_TEXT, METAL2_PIN)).collect();
    ports.extend([("vdd", METAL1_TEXT, METAL1_PIN), ("vss", METAL1_TEXT, METAL1_PIN)]);
    for (port, text, pin) in &ports {
        let labels: Vec<_> = labels_on(&library, *text).into_iter().filter(|(name, _, _)| name == port).collect();
        assert!(!labels.is_empty(), "{port} has no label");
        let pins = shapes_on(&library, cell, *pin);
        for (_, x, y) in labels {
            assert!(pins.iter().any(|b| b[0] <= x && x <= b[2] && b[1] <= y && y <= b[3]), "{port}'s label lies on no pin");
        }
    }

    let lef = std::fs::read_to_string(out.join(format!("lef/{cell}.lef"))).unwrap_or_else(|_| panic!("{cell} LEF"));
    for (port, _, _) in &ports {
        assert!(lef.lines().any(|line| line.trim() == format!("PIN {port}")), "LEF has no pin {port}");
    }
    library
}

// -----------------------------------------------------------------------------
// Extracted capacitance
// -----------------------------------------------------------------------------

const EPSILON_OX: f64 = 3.9 * 8.854e-12;

/// A SPICE value such as 1.36p, 0.5u or 5.986e-17.
pub fn spice_value(text: &str) -> f64 {
    // An e followed by a digit or a sign is an exponent, not a unit
    let bytes = text.as_bytes();
    let split = (0..bytes.len())
        .find(|&at| {
            let exponent = matches!(bytes[at], b'e' | b'E') && at > 0 && bytes.get(at + 1).is_some_and(|next| next.is_ascii_digit() || matches!(next, b'+' | b'-'));
            bytes[at].is_ascii_alphabetic() && !exponent
        })
        .unwrap_or(text.len());
    let (number, unit) = text.split_at(split);
    let scale = match unit.chars().next().map(|c| c.to_ascii_lowercase()) {
        None => 1.0,
        Some('m') => 1e-3,
        Some('u') => 1e-6,
        Some('n') => 1e-9,
        Some('p') => 1e-12,
        Some('f') => 1e-15,
        Some(other) => panic!("unknown unit {other} in {text}"),
    };
    number.parse::<f64>().unwrap_or_else(|_| panic!("{text} is no number")) * scale
}

/// The kit's oxide thickness, overlap length after extraction, and bottom and
/// sidewall junction capacitance of one device, from its model card.
pub struct Card {
    pub cox: f64,
    pub overlap: f64,
    pub bottom: f64,
    pub sidewall: f64,
}

pub fn card(device: &str) -> Card {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let path = format!("{pdk}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}"));
    let start = text.find(&format!(".model {device}_psp ")).unwrap_or_else(|| panic!("{device} has no card"));
    let card = &text[start..];
    let card = &card[..card[1..].find(".model").map_or(card.len(), |end| end + 1)];
    let field = |name: &str| -> String {
        let at = card.find(&format!(" {name} ")).unwrap_or_else(|| panic!("{device}: no {name}"));
        let value = card[at..].split('=').nth(1).unwrap().trim_start();
        let value = value.strip_prefix('\'').map_or_else(|| value.split_whitespace().next().unwrap(), |quoted| quoted.split('\'').next().unwrap());
        value.to_string()
    };
    let leading = |name: &str| field(name).split('*').next().unwrap().trim().parse::<f64>().unwrap();

    // lov = 'A -((1-pre_layout)*B )', with pre_layout = 0 after extraction
    let lov = field("lov");
    let drawn: f64 = lov.split(" -(").next().unwrap().trim().parse().unwrap_or_else(|_| panic!("{device}: garbled lov {lov}"));
    let less: f64 = lov.split('*').nth(1).unwrap().trim().trim_end_matches(')').trim().parse().unwrap();
    Card { cox: EPSILON_OX / leading("toxo"), overlap: drawn - less, bottom: leading("cjorbot"), sidewall: leading("cjorsti") }
}

/// Capacitance of each net of an extracted netlist: its wiring, the gates on
/// it (Cox W L and two overlaps) and the junctions of the diffusions on it at
/// zero bias (area and perimeter).
pub fn net_capacitance(netlist: &str) -> BTreeMap<String, f64> {
    let cards = [("nmos", card("sg13g2_lv_nmos")), ("pmos", card("sg13g2_lv_pmos"))];
    let mut capacitance: BTreeMap<String, f64> = BTreeMap::new();
    for line in netlist.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() >= 4 && fields[0].starts_with(['C', 'c']) {
            let value = spice_value(fields[3]);
            *capacitance.entry(fields[1].to_string()).or_default() += value;
            *capacitance.entry(fields[2].to_string()).or_default() += value;
        }
        if fields.len() > 5 && fields[0].starts_with('X') && fields[5].starts_with("sg13_lv_") {
            let (_, card) = cards.iter().find(|(kind, _)| fields[5].ends_with(kind)).expect("a known device");
            let parameters: BTreeMap<&str, f64> =
                fields[6..].iter().filter_map(|pair| pair.split_once('=')).filter(|(key, _)| *key != "pre_layout").map(|(key, value)| (key, spice_value(value))).collect();
            let (w, l) = (parameters["w"], parameters["l"]);
            *capacitance.entry(fields[2].to_string()).or_default() += card.cox * w * (l + 2.0 * card.overlap);
            for (net, area, perimeter) in [(fields[1], "ad", "pd"), (fields[3], "as", "ps")] {
                *capacitance.entry(net.to_string()).or_default() += card.bottom * parameters[area] + card.sidewall * parameters[perimeter];
            }
        }
    }
    capacitance
}
