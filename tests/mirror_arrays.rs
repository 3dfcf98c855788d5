// =============================================================================
// mirror_arrays.rs    MOS units and mirror members read back from GDS
// =============================================================================

mod common;

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use common::{case, design_table, files_under, labels_on, pllgen, pllgen_ok, root, scratch, shapes_on, table_members};
use gds21::{GdsElement, GdsLibrary};

type Box4 = [i64; 4];

const ACTIV: (i16, i16) = (1, 0);
const GATPOLY: (i16, i16) = (5, 0);
const VIA1: (i16, i16) = (19, 0);
const METAL1: (i16, i16) = (8, 0);
const METAL2: (i16, i16) = (10, 0);
const METAL1_PIN: (i16, i16) = (8, 2);
const METAL1_TEXT: i16 = 8;

// -----------------------------------------------------------------------------
// Reading the layout
// -----------------------------------------------------------------------------

fn overlaps(a: &Box4, b: &Box4) -> bool {
    a[0] <= b[2] && b[0] <= a[2] && a[1] <= b[3] && b[1] <= a[3]
}

fn holds(outer: &Box4, x: i64, y: i64) -> bool {
    outer[0] <= x && x <= outer[2] && outer[1] <= y && y <= outer[3]
}

fn centre(b: &Box4) -> (i64, i64) {
    ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
}

/// One drawn device: its Activ, its gates, and the nets its vias reach.
#[derive(Debug)]
struct Device {
    activ: Box4,
    lengths: BTreeSet<i64>,
    fingers: usize,
    nets: BTreeSet<String>,
    gate_via: bool,
    gate_tied: bool,
}

struct Drawn {
    devices: Vec<Device>,
    labels: BTreeSet<String>,
}

/// Labelled pin shapes joined where they touch; each via then takes its net.
fn pin_nets(pins: &[Box4], labels: &[(String, i64, i64)]) -> Vec<Option<String>> {
    let mut group: Vec<usize> = (0..pins.len()).collect();
    fn find(group: &mut Vec<usize>, index: usize) -> usize {
        let mut at = index;
        while group[at] != at {
            at = group[at];
        }
        group[index] = at;
        at
    }
    for a in 0..pins.len() {
        for b in a + 1..pins.len() {
            if overlaps(&pins[a], &pins[b]) {
                let (ra, rb) = (find(&mut group, a), find(&mut group, b));
                group[ra] = rb;
            }
        }
    }
    let mut named: BTreeMap<usize, String> = BTreeMap::new();
    for (text, x, y) in labels {
        for (index, pin) in pins.iter().enumerate() {
            if holds(pin, *x, *y) {
                let root = find(&mut group, index);
                let previous = named.insert(root, text.clone());
                assert!(previous.is_none() || previous.as_deref() == Some(text), "two labels on one net");
            }
        }
    }
    (0..pins.len()).map(|index| named.get(&find(&mut group, index)).cloned()).collect()
}

fn read(gds: &Path) -> Drawn {
    let library = GdsLibrary::load(gds).expect("GDS reads back");
    let cell = library.structs[0].name.clone();
    let activs = shapes_on(&library, &cell, ACTIV);
    let polys = shapes_on(&library, &cell, GATPOLY);
    let vias = shapes_on(&library, &cell, VIA1);
    let metal1 = shapes_on(&library, &cell, METAL1);
    let tracks = shapes_on(&library, &cell, METAL2);
    let pins = shapes_on(&library, &cell, METAL1_PIN);
    let labels = labels_on(&library, METAL1_TEXT);
    let nets_of_pins = pin_nets(&pins, &labels);

    // A via's net: along its track to a via on a labelled pin
    let net_of = |via: &Box4| -> String {
        let (x, y) = centre(via);
        let track = tracks.iter().find(|t| holds(t, x, y)).unwrap_or_else(|| panic!("the via at ({x}, {y}) meets no track"));
        let mut found = BTreeSet::new();
        for other in vias.iter().filter(|v| overlaps(v, track)) {
            let (vx, vy) = centre(other);
            for (pin, net) in pins.iter().zip(&nets_of_pins) {
                if let (true, Some(net)) = (holds(pin, vx, vy), net) {
                    found.insert(net.clone());
                }
            }
        }
        assert_eq!(found.len(), 1, "a track meets {found:?}");
        found.into_iter().next().unwrap()
    };

    // Units are the Activ crossed by gates; the ring's Activ is not
    let mut devices = Vec::new();
    for activ in &activs {
        let gates: Vec<&Box4> =
            polys.iter().filter(|p| p[1] < activ[1] && p[3] > activ[3] && p[0] >= activ[0] && p[2] <= activ[2]).collect();
        if gates.is_empty() {
            continue;
        }
        let inside = |outer: &Box4, inner: &Box4| {
            inner[0] >= outer[0] && inner[1] >= outer[1] && inner[2] <= outer[2] && inner[3] <= outer[3]
        };

        // Source and drain vias on the stripes that cross the Activ
        let stripes: Vec<&Box4> =
            metal1.iter().filter(|m| overlaps(m, activ) && m[3] - m[1] > m[2] - m[0] && m[1] < activ[1] + 500).collect();
        let mut nets = BTreeSet::new();
        for via in vias.iter().filter(|v| stripes.iter().any(|s| inside(s, v))) {
            nets.insert(net_of(via));
        }

        // Gate via on the pad over the gate strap
        let straps: Vec<&Box4> =
            polys.iter().filter(|p| p[1] >= activ[3] && p[1] < activ[3] + 1_000 && p[0] >= activ[0] && p[2] <= activ[2]).collect();
        let pads: Vec<&Box4> = metal1.iter().filter(|m| straps.iter().any(|s| overlaps(m, s)) && m[1] > activ[3]).collect();
        let mut gate_via = false;
        for via in vias.iter().filter(|v| pads.iter().any(|pad| inside(pad, v))) {
            gate_via = true;
            assert_eq!(net_of(via), "gate");
        }

        // A tied-off gate: Metal1 from the pad down onto a source stripe
        let gate_tied = metal1
            .iter()
            .any(|m| pads.iter().any(|pad| overlaps(m, pad)) && stripes.iter().any(|stripe| overlaps(m, stripe)));
        devices.push(Device {
            activ: *activ,
            lengths: gates.iter().map(|g| g[2] - g[0]).collect(),
            fingers: gates.len(),
            nets,
            gate_via,
            gate_tied,
        });
    }
    Drawn { devices, labels: labels.into_iter().map(|(text, _, _)| text).collect() }
}

/// Builds a case in a folder of the calling test's own.
fn build_case(test: &str, file: &str, cell: &str) -> Drawn {
    let out = scratch(&format!("{test}_{cell}"));
    pllgen_ok(&["array", case(file).to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
    read(&out.join("gds").join(format!("{cell}.gds")))
}

/// Member units by net, dummies under "dummy", and the array centre.
fn members(drawn: &Drawn, rail: &str) -> (BTreeMap<String, Vec<Box4>>, (f64, f64), (i64, i64)) {
    let mut by_net: BTreeMap<String, Vec<Box4>> = BTreeMap::new();
    for device in &drawn.devices {
        let others: Vec<&String> = device.nets.iter().filter(|net| net.as_str() != rail).collect();
        let key = match others.as_slice() {
            [] => {
                assert!(!device.gate_via, "a dummy's gate meets the gate track: {device:?}");
                assert!(device.gate_tied, "a dummy's gate is not tied to its source: {device:?}");
                "dummy".to_string()
            }
            [net] => {
                assert!(device.gate_via, "a member unit's gate is not on the gate track");
                assert!(!device.gate_tied, "a member unit's gate is tied to its source");
                assert!(device.nets.contains(rail), "{net}: a unit's sources miss the rail");
                (*net).clone()
            }
            more => panic!("one unit drives {more:?}"),
        };
        by_net.entry(key).or_default().push(device.activ);
    }
    let all: Vec<Box4> = drawn.devices.iter().map(|d| d.activ).collect();
    let x0 = all.iter().map(|b| b[0]).min().unwrap();
    let x1 = all.iter().map(|b| b[2]).max().unwrap();
    let y0 = all.iter().map(|b| b[1]).min().unwrap();
    let y1 = all.iter().map(|b| b[3]).max().unwrap();
    let mut xs: Vec<i64> = all.iter().map(|b| b[0]).collect();
    let mut ys: Vec<i64> = all.iter().map(|b| b[1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let pitch = (xs.windows(2).map(|p| p[1] - p[0]).min().unwrap_or(1), ys.windows(2).map(|p| p[1] - p[0]).min().unwrap_or(1));
    (by_net, ((x0 + x1) as f64 / 2.0, (y0 + y1) as f64 / 2.0), pitch)
}

/// Checks counts, the ring of dummies and the centroids of a drawn array.
fn check_members(drawn: &Drawn, rail: &str, expected: &[(&str, usize)], exact: bool) {
    let (by_net, middle, pitch) = members(drawn, rail);
    for &(net, count) in expected {
        let units = by_net.get(net).unwrap_or_else(|| panic!("no units of {net}"));
        assert_eq!(units.len(), count, "units of {net}");
        let n = units.len() as f64;
        let x = units.iter().map(|b| (b[0] + b[2]) as f64 / 2.0).sum::<f64>() / n - middle.0;
        let y = units.iter().map(|b| (b[1] + b[3]) as f64 / 2.0).sum::<f64>() / n - middle.1;
        let (px, py) = (x / pitch.0 as f64, y / pitch.1 as f64);
        let bound = if exact { 1e-6 } else { 0.5 + 1e-6 };
        assert!(px.abs() <= bound && py.abs() <= bound, "{net} at ({px:.4}, {py:.4}) pitches");
    }

    // A dummy at each row end and a dummy row above and below
    let dummies = &by_net["dummy"];
    let all: Vec<Box4> = drawn.devices.iter().map(|d| d.activ).collect();
    let (x0, x1) = (all.iter().map(|b| b[0]).min().unwrap(), all.iter().map(|b| b[2]).max().unwrap());
    let (y0, y1) = (all.iter().map(|b| b[1]).min().unwrap(), all.iter().map(|b| b[3]).max().unwrap());
    for device in &all {
        let edge = device[0] == x0 || device[2] == x1 || device[1] == y0 || device[3] == y1;
        if edge {
            assert!(dummies.contains(device), "a unit on the edge at {device:?} is no dummy");
        }
    }
    for &(net, _) in expected {
        assert!(drawn.labels.contains(net), "{net} is not labelled");
    }
}

// -----------------------------------------------------------------------------
// MOS geometry
// -----------------------------------------------------------------------------

#[test]
fn devices_have_the_requested_size() {
    for (file, cell, w, l, ng) in [
        ("mirror_unequal.toml", "unequal", 2_000, 1_000, 2),
        ("mirror_pmos_odd.toml", "pmos_odd", 3_000, 500, 3),
        ("mirror_finger_least.toml", "finger_least", 600, 130, 2),
        ("mirror_odd_width.toml", "odd_width", 1_500, 135, 1),
    ] {
        let drawn = build_case("size", file, cell);
        assert!(!drawn.devices.is_empty());
        for device in &drawn.devices {
            assert_eq!(device.lengths, BTreeSet::from([l]), "{file}: gate lengths");
            assert_eq!(device.fingers, ng, "{file}: fingers");
            let finger = device.activ[3] - device.activ[1];
            assert_eq!(finger * ng as i64, w, "{file}: total width");
        }
    }
}

#[test]
fn design_arrays_have_the_design_size() {
    let out = scratch("mirror_design_size");
    pllgen_ok(&["layout", "designs/lo_pll.toml", "--out", out.to_str().unwrap()], &root());
    for table in ["nmos_mirror", "pmos_mirror"] {
        let spec = &design_table(table);
        let cell = spec["cell"].as_str().unwrap();
        let nm = |key: &str| -> i64 {
            let text = spec[key].as_str().unwrap();
            let value: f64 = text.trim_end_matches("um").trim().parse().unwrap();
            (value * 1000.0).round() as i64
        };
        let ng = spec["ng"].as_integer().unwrap() as usize;
        let drawn = read(&out.join("gds").join(format!("{cell}.gds")));
        for device in &drawn.devices {
            assert_eq!(device.lengths, BTreeSet::from([nm("l")]), "{cell}");
            assert_eq!(device.fingers, ng, "{cell}");
            assert_eq!((device.activ[3] - device.activ[1]) * ng as i64, nm("w"), "{cell}");
        }
    }
}

/// A case that must be refused with these words, writing nothing.
fn refused(file: &str, words: &[&str]) {
    let out = scratch(&format!("refused_{}", file.trim_end_matches(".toml")));
    let result = pllgen(&["array", case(file).to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
    let message = String::from_utf8_lossy(&result.stderr).to_string();
    assert!(!result.status.success(), "{file} was accepted");
    assert!(files_under(&out).is_empty(), "{file}: files were written");
    for word in words {
        assert!(message.contains(word), "{file}: '{word}' missing from: {message}");
    }
}

#[test]
fn forbidden_sizes_are_refused_with_the_rule() {
    refused("mirror_finger_narrow.toml", &["mirror_finger_narrow.toml", "array.w", "295 nm", "Cnt.c"]);
    refused("mirror_length_short.toml", &["mirror_length_short.toml", "array.l", "125 nm", "Gat.a1"]);
    refused("mirror_no_fingers.toml", &["array.ng", "at least one finger"]);
    refused("mirror_tie_reach.toml", &["array.ng", "20050 nm", "LU.b"]);
}

#[test]
fn sizes_at_the_limits_are_drawn() {
    build_case("limits", "mirror_finger_least.toml", "finger_least");
    let drawn = build_case("limits", "mirror_tie_reach_inside.toml", "tie_reach_inside");
    assert_eq!(drawn.devices.len(), 9);
}

// -----------------------------------------------------------------------------
// Arrays
// -----------------------------------------------------------------------------

#[test]
fn unequal_members_are_centred_in_either_order() {
    for (file, cell) in [("mirror_unequal.toml", "unequal"), ("mirror_unequal_swapped.toml", "unequal_swapped")] {
        let drawn = build_case("order", file, cell);
        check_members(&drawn, "vss", &[("a", 2), ("b", 6)], true);
    }
}

#[test]
fn odd_pmos_members_are_centred() {
    let drawn = build_case("odd", "mirror_pmos_odd.toml", "pmos_odd");
    check_members(&drawn, "vdd", &[("a", 1), ("b", 3), ("c", 4)], true);
    assert!(drawn.labels.contains("vss"), "the substrate ring is not labelled");
}

#[test]
fn design_mirrors_are_centred() {
    let out = scratch("mirror_design_centroids");
    pllgen_ok(&["layout", "designs/lo_pll.toml", "--out", out.to_str().unwrap()], &root());
    for (table, rail) in [("nmos_mirror", "vss"), ("pmos_mirror", "vdd")] {
        let spec = &design_table(table);
        let members = table_members(spec);
        let expected: Vec<(&str, usize)> = members.iter().map(|(n, u)| (n.as_str(), *u)).collect();
        let drawn = read(&out.join("gds").join(format!("{}.gds", spec["cell"].as_str().unwrap())));
        check_members(&drawn, rail, &expected, true);
        assert!(drawn.labels.contains("gate") && drawn.labels.contains(rail));
    }
}

#[test]
fn bad_mirror_requests_are_refused() {
    refused("mirror_zero_units.toml", &["array.members", "a has zero units"]);
    refused("mirror_reserved_name.toml", &["array.members[0].name", "'gate'"]);
    refused("mirror_cap_fields.toml", &["array.unit_width", "sg13_lv_nmos"]);
}

#[test]
fn every_shape_lies_on_the_grid() {
    for (file, cell) in [
        ("mirror_odd_width.toml", "odd_width"),
        ("mirror_pmos_odd.toml", "pmos_odd"),
        ("mirror_finger_least.toml", "finger_least"),
    ] {
        let out = scratch(&format!("grid_{cell}"));
        pllgen_ok(&["array", case(file).to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
        let library = GdsLibrary::load(out.join("gds").join(format!("{cell}.gds"))).expect("GDS reads back");
        let mut off = Vec::new();
        for element in &library.structs[0].elems {
            let points = match element {
                GdsElement::GdsBoundary(b) => b.xy.clone(),
                GdsElement::GdsTextElem(t) => vec![t.xy.clone()],
                _ => Vec::new(),
            };
            off.extend(points.into_iter().filter(|p| p.x % 5 != 0 || p.y % 5 != 0));
        }
        assert!(off.is_empty(), "{file}: {} points off the 5 nm grid, such as {:?}", off.len(), off.first());
    }
}
