// =============================================================================
// rows.rs    row cells read back from their GDS and netlists
// =============================================================================

mod common;

use std::collections::BTreeSet;
use std::path::Path;

use common::{case, files_under, labels_on, pllgen, pllgen_ok, root, scratch, shapes_on};
use gds21::{GdsElement, GdsLibrary};
use pllgen::layout::rows::{Resistor, RowCell, Strip, StripDevice};
use pllgen::tech::Tech;

type Box4 = [i64; 4];

const ACTIV: (i16, i16) = (1, 0);
const GATPOLY: (i16, i16) = (5, 0);
const CONT: (i16, i16) = (6, 0);
const NWELL: (i16, i16) = (31, 0);
const METAL1: (i16, i16) = (8, 0);
const VIA1: (i16, i16) = (19, 0);
const METAL1_PIN: (i16, i16) = (8, 2);
const SALBLOCK: (i16, i16) = (28, 0);
const EXTBLOCK: (i16, i16) = (111, 0);
const POLYRES: (i16, i16) = (128, 0);
const METAL2_PIN: (i16, i16) = (10, 2);
const METAL1_TEXT: i16 = 8;
const METAL2_TEXT: i16 = 10;
const RAILS: [&str; 2] = ["vdd", "vss"];

const BUILDABLE: [&str; 4] = ["rows_inverter", "rows_nand2", "rows_tspc_divider", "rows_rail_feed"];

// -----------------------------------------------------------------------------
// Reading back
// -----------------------------------------------------------------------------

fn inside(outer: &Box4, inner: &Box4) -> bool {
    inner[0] >= outer[0] && inner[1] >= outer[1] && inner[2] <= outer[2] && inner[3] <= outer[3]
}

fn holds(outer: &Box4, x: i64, y: i64) -> bool {
    outer[0] <= x && x <= outer[2] && outer[1] <= y && y <= outer[3]
}

/// Builds a case into a folder of the calling test's own and returns the folder.
fn build(test: &str, cell: &str) -> std::path::PathBuf {
    let out = scratch(&format!("rows_{test}_{cell}"));
    let spec = case(&format!("{cell}.toml"));
    pllgen_ok(&["rows", spec.to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
    out
}

/// Every gate over an Activ as (w, l): the Activ's height and the poly's width.
fn drawn_gates(library: &GdsLibrary, cell: &str) -> Vec<(i64, i64)> {
    let activs = shapes_on(library, cell, ACTIV);
    let polys = shapes_on(library, cell, GATPOLY);
    let mut gates = Vec::new();
    for activ in &activs {
        for poly in polys.iter().filter(|p| p[1] < activ[1] && p[3] > activ[3] && p[0] >= activ[0] && p[2] <= activ[2]) {
            gates.push((activ[3] - activ[1], poly[2] - poly[0]));
        }
    }
    gates.sort_unstable();
    gates
}

/// Every device of a netlist as (w, l) in nm.
fn netlisted_gates(spice: &str) -> Vec<(i64, i64)> {
    let nm = |line: &str, key: &str| -> i64 {
        let value = line.split_whitespace().find_map(|word| word.strip_prefix(key)).expect("parameter");
        let microns: f64 = value.trim_end_matches('u').parse().expect("a length");
        (microns * 1000.0).round() as i64
    };
    let mut gates: Vec<(i64, i64)> =
        spice.lines().filter(|line| line.starts_with('X')).map(|line| (nm(line, "w="), nm(line, "l="))).collect();
    gates.sort_unstable();
    gates
}

fn ports_of(spice: &str) -> Vec<String> {
    let line = spice.lines().find(|line| line.starts_with(".subckt")).expect("subckt line");
    line.split_whitespace().skip(2).map(str::to_string).collect()
}

fn off_grid(library: &GdsLibrary) -> usize {
    let mut off = 0;
    for element in &library.structs[0].elems {
        let points = match element {
            GdsElement::GdsBoundary(b) => b.xy.clone(),
            GdsElement::GdsTextElem(t) => vec![t.xy.clone()],
            _ => Vec::new(),
        };
        off += points.iter().filter(|p| p.x % 5 != 0 || p.y % 5 != 0).count();
    }
    off
}

// -----------------------------------------------------------------------------
// Drawn cells
// -----------------------------------------------------------------------------

#[test]
fn cells_match_their_netlists() {
    for cell in BUILDABLE {
        let out = build("netlists", cell);
        let spice = std::fs::read_to_string(out.join("netlist").join(format!("{cell}.spice"))).unwrap();
        let lef = std::fs::read_to_string(out.join("lef").join(format!("{cell}.lef"))).unwrap();
        for text in [&spice, &lef] {
            assert!(text.lines().next().unwrap().contains(&format!("pllgen rows {}", case(&format!("{cell}.toml")).display())));
        }

        let library = GdsLibrary::load(out.join("gds").join(format!("{cell}.gds"))).expect("GDS reads back");
        assert_eq!(off_grid(&library), 0, "{cell}: points off the 5 nm grid");
        let gates = drawn_gates(&library, cell);
        assert!(!gates.is_empty());
        assert_eq!(gates, netlisted_gates(&spice), "{cell}: gates over Activ against the netlist");

        // Rails on Metal1 pins, every other port on a Metal2 pin
        for port in ports_of(&spice) {
            let (pins, labels) = match RAILS.contains(&port.as_str()) {
                true => (shapes_on(&library, cell, METAL1_PIN), labels_on(&library, METAL1_TEXT)),
                false => (shapes_on(&library, cell, METAL2_PIN), labels_on(&library, METAL2_TEXT)),
            };
            let label = labels.iter().find(|(text, _, _)| *text == port);
            let (_, x, y) = label.unwrap_or_else(|| panic!("{cell}: port {port} is not labelled"));
            assert!(pins.iter().any(|pin| holds(pin, *x, *y)), "{cell}: the label of {port} lies on no pin");
            assert!(lef.contains(&format!("PIN {port}")), "{cell}: no LEF pin for {port}");
        }
    }
}

#[test]
fn series_nodes_take_no_contacts() {
    let cell = "rows_nand2";
    let library = GdsLibrary::load(build("series", cell).join("gds").join(format!("{cell}.gds"))).unwrap();
    let wells = shapes_on(&library, cell, NWELL);
    let contacts = shapes_on(&library, cell, CONT);
    let polys = shapes_on(&library, cell, GATPOLY);
    let mut pairs = 0;
    for activ in shapes_on(&library, cell, ACTIV) {
        let gates: Vec<&Box4> = polys.iter().filter(|p| p[1] < activ[1] && p[3] > activ[3]).filter(|p| p[0] >= activ[0] && p[2] <= activ[2]).collect();
        if gates.len() != 2 {
            continue;
        }
        let between = [gates[0][2].min(gates[1][2]), activ[1], gates[0][0].max(gates[1][0]), activ[3]];
        let middle = contacts.iter().filter(|c| inside(&between, c)).count();
        let pmos = wells.iter().any(|well| inside(well, &activ));
        match pmos {
            true => assert!(middle > 0, "the PMOS pair's shared vdd diffusion has no contact"),
            false => assert_eq!(middle, 0, "the NMOS stack's series node is contacted"),
        }
        pairs += 1;
    }
    assert_eq!(pairs, 2, "the NAND's two strips of two gates");
}

/// A Metal1 from each rail past its own row's Activ to a Via1 in the channel.
#[test]
fn rails_reach_the_channel_through_feeds() {
    let cell = "rows_rail_feed";
    let library = GdsLibrary::load(build("feeds", cell).join("gds").join(format!("{cell}.gds"))).unwrap();
    let wells = shapes_on(&library, cell, NWELL);
    let metal1 = shapes_on(&library, cell, METAL1);
    let vias = shapes_on(&library, cell, VIA1);
    let mut rails = shapes_on(&library, cell, METAL1_PIN);
    rails.sort_by_key(|rail| rail[1]);
    let (activs_p, activs_n): (Vec<Box4>, Vec<Box4>) =
        shapes_on(&library, cell, ACTIV).into_iter().partition(|a| wells.iter().any(|well| inside(well, a)));
    let nmos_top = activs_n.iter().filter(|a| a[1] > rails[0][3]).map(|a| a[3]).max().unwrap();
    let pmos_bottom = activs_p.iter().filter(|a| a[3] < rails[1][1]).map(|a| a[1]).min().unwrap();

    let fed = |rail: &Box4, past: &dyn Fn(&Box4) -> bool| {
        metal1.iter().any(|m| m[1] <= rail[3] && m[3] >= rail[1] && m[2] - m[0] < m[3] - m[1] && past(m) && vias.iter().any(|v| inside(m, v) && past(v)))
    };
    assert!(fed(&rails[0], &|m: &Box4| m[3] > nmos_top), "no vss feed");
    assert!(fed(&rails[1], &|m: &Box4| m[1] < pmos_bottom), "no vdd feed");
}

// -----------------------------------------------------------------------------
// Refused cells
// -----------------------------------------------------------------------------

fn refused(file: &str, words: &[&str]) {
    let out = scratch(&format!("rows_refused_{}", file.trim_end_matches(".toml")));
    let result = pllgen(&["rows", case(file).to_str().unwrap(), "--out", out.to_str().unwrap()], &root());
    let message = String::from_utf8_lossy(&result.stderr).to_string();
    assert!(!result.status.success(), "{file} was accepted");
    assert!(files_under(&out).is_empty(), "{file}: files were written");
    for word in words {
        assert!(message.contains(word), "{file}: '{word}' missing from: {message}");
    }
}

/// Opposite orders at two aligned columns are undone by moving the PMOS half
/// right; the gates of XMP1 and XMN2 then share a column and net.
#[test]
fn a_shift_undoes_a_cycle_of_aligned_rows() {
    let out = build("rows_cycle_shift", "rows_cycle");
    let library = GdsLibrary::load(out.join("gds/rows_cycle.gds")).expect("GDS");
    assert_eq!(drawn_gates(&library, "rows_cycle").len(), 4);

    // Gate centres over each row's Activ, left to right, lower row first
    let activs = shapes_on(&library, "rows_cycle", ACTIV);
    let polys = shapes_on(&library, "rows_cycle", GATPOLY);
    let mut rows: Vec<(i64, Vec<i64>)> = activs
        .iter()
        .filter_map(|activ| {
            let mut xs: Vec<i64> = polys.iter().filter(|p| p[1] < activ[1] && p[3] > activ[3]).map(|p| (p[0] + p[2]) / 2).collect();
            xs.sort_unstable();
            (!xs.is_empty()).then_some((activ[1], xs))
        })
        .collect();
    rows.sort();
    assert_eq!(rows.len(), 2, "{rows:?}");
    assert_eq!(rows[0].1[1], rows[1].1[0], "XMN2 and XMP1 do not share a column: {rows:?}");
}

/// A strip of a higher group starts right of every strip of a lower group,
/// in both rows.
#[test]
fn groups_start_right_of_the_groups_before_them() {
    let out = build("rows_groups", "rows_groups");
    let library = GdsLibrary::load(out.join("gds/rows_groups.gds")).expect("GDS");
    let mut activs = shapes_on(&library, "rows_groups", ACTIV);
    activs.retain(|activ| activ[3] - activ[1] == 600);
    assert_eq!(activs.len(), 4, "{activs:?}");
    activs.sort_by_key(|activ| activ[0]);
    let (first, second) = activs.split_at(2);
    let first_end = first.iter().map(|activ| activ[2]).max().unwrap();
    assert!(second.iter().all(|activ| activ[0] > first_end), "{activs:?}");
    let lows: Vec<i64> = second.iter().map(|activ| activ[0]).collect();
    assert_eq!(lows[0], lows[1], "the second group's strips do not start together: {activs:?}");
}

#[test]
fn bad_cells_are_refused_and_write_nothing() {
    refused("rows_cycle_every_shift.toml", &["rows_cycle_every_shift.toml", "cannot stack nets", "XMN4", "XMP1", "XMN6", "XMP3"]);
    refused("rows_unknown_port.toml", &["ports[2]", "'en' is used by no device"]);
    refused("rows_finger_narrow.toml", &["nmos[0].w", "295 nm", "Cnt.a", "Cnt.c"]);
    refused("rows_garbled.toml", &["rows_garbled.toml", "line 9"]);
}

fn inverter() -> RowCell {
    let strip = |left: &str, name: &str| Strip {
        w: 600,
        l: 130,
        left: left.to_string(),
        devices: vec![StripDevice { name: name.to_string(), gate: "a".to_string(), right: "y".to_string() }],
        group: 0,
    };
    RowCell {
        name: "inverter".to_string(),
        nmos: vec![strip("vss", "XMN")],
        pmos: vec![strip("vdd", "XMP")],
        resistors: Vec::new(),
        ports: ["a", "y", "vdd", "vss"].map(str::to_string).to_vec(),
        supply: "vdd".to_string(),
        ground: "vss".to_string(),
        pairs: Vec::new(),
    }
}

#[test]
fn descriptions_are_checked_before_drawing() {
    let tech = Tech::load(Path::new(&root().join("tech/sg13g2_lv.toml"))).unwrap();
    let reason = |cell: RowCell| {
        let error = cell.check(&tech).expect_err("refused");
        format!("{}: {}", error.key.unwrap_or_default(), error.reason)
    };
    assert!(inverter().check(&tech).is_ok());

    let mut twice = inverter();
    twice.pmos[0].devices[0].name = "xmn".to_string();
    assert!(reason(twice).starts_with("pmos[0].devices[0].name: 'xmn' is also the name at nmos[0].devices[0].name"));

    let mut empty = inverter();
    empty.nmos[0].devices.clear();
    assert!(reason(empty).starts_with("nmos[0].devices: a strip needs"));

    let mut short = inverter();
    short.pmos[0].l = 125;
    assert!(reason(short).contains("Gat.a1"));

    let mut wide = inverter();
    wide.nmos[0].w = 19_700;
    let message = reason(wide);
    assert!(message.starts_with("nmos[0].w") && message.contains("20030 nm") && message.contains("LU.b"), "{message}");

    let mut floating = inverter();
    floating.nmos[0].devices[0].gate = "b".to_string();
    floating.pmos[0].devices[0].gate = "b".to_string();
    floating.ports.retain(|port| port != "a");
    assert!(reason(floating).contains("net 'b' reaches only gates"));

    let names: BTreeSet<String> = inverter().circuit(&tech).unwrap().instances.into_iter().map(|i| i.name).collect();
    assert_eq!(names, BTreeSet::from(["XMN".to_string(), "XMP".to_string()]));
}

// -----------------------------------------------------------------------------
// Resistors
// -----------------------------------------------------------------------------

/// The inverter with a resistor from its output to a port of its own.
fn loaded() -> RowCell {
    let mut cell = inverter();
    cell.ports.insert(2, "z".to_string());
    cell.resistors.push(Resistor {
        name: "XR".to_string(),
        a: "y".to_string(),
        b: "z".to_string(),
        w: 500,
        l: 2000,
        bars: 2,
        group: 0,
    });
    cell
}

/// Four bars in series from vdd to y, each netlisted as drawn.
#[test]
fn a_resistor_is_placed_and_netlisted() {
    let cell = "rows_resistor";
    let out = build("resistor", cell);
    let spice = std::fs::read_to_string(out.join("netlist").join(format!("{cell}.spice"))).unwrap();
    let bars: Vec<&str> = spice.lines().filter(|line| line.contains(" rppd ")).collect();
    assert_eq!(
        bars,
        [
            "XR10 vdd xr1_1 vss rppd w=0.5u l=3u",
            "XR11 xr1_1 xr1_2 vss rppd w=0.5u l=3u",
            "XR12 xr1_2 xr1_3 vss rppd w=0.5u l=3u",
            "XR13 xr1_3 y vss rppd w=0.5u l=3u",
        ]
    );

    // Bodies as long as l between the SalBlock's edges, side by side
    let library = GdsLibrary::load(out.join("gds").join(format!("{cell}.gds"))).unwrap();
    let mut bodies = shapes_on(&library, cell, POLYRES);
    bodies.sort_unstable();
    assert_eq!(bodies.len(), 4, "{bodies:?}");
    assert!(bodies.iter().all(|body| body[2] - body[0] == 500 && body[3] - body[1] == 3000), "{bodies:?}");
    assert!(bodies.windows(2).all(|pair| pair[0][2] < pair[1][0] && pair[0][1] == pair[1][1]), "{bodies:?}");
    let salblocks = shapes_on(&library, cell, SALBLOCK);
    assert_eq!(salblocks.len(), 1);
    assert_eq!((salblocks[0][1], salblocks[0][3]), (bodies[0][1], bodies[0][3]));
    let extblocks = shapes_on(&library, cell, EXTBLOCK);
    assert!(bodies.iter().all(|body| extblocks.iter().any(|block| inside(block, body))));

    // The bars' tops at the channel side of the NMOS Activ, and an NMOS pair beside them
    let activs = shapes_on(&library, cell, ACTIV);
    let nmos_top = activs.iter().filter(|activ| activ[3] - activ[1] == 1000).map(|activ| activ[3]).max().unwrap();
    let polys = shapes_on(&library, cell, GATPOLY);
    let bar_tops: BTreeSet<i64> = polys.iter().filter(|poly| poly[2] - poly[0] == 500).map(|poly| poly[3]).collect();
    assert_eq!(bar_tops, BTreeSet::from([nmos_top]));
    assert_eq!(drawn_gates(&library, cell), [(1000, 130), (1000, 130)]);
}

#[test]
fn resistor_sizes_are_checked() {
    let tech = Tech::load(Path::new(&root().join("tech/sg13g2_lv.toml"))).unwrap();
    let reason = |cell: RowCell| {
        let error = cell.check(&tech).expect_err("refused");
        format!("{}: {}", error.key.unwrap_or_default(), error.reason)
    };
    assert!(loaded().check(&tech).is_ok());
    let names: Vec<String> = loaded().circuit(&tech).unwrap().instances.into_iter().map(|i| i.name).collect();
    assert_eq!(names, ["XMN", "XMP", "XR0", "XR1"]);

    let mut odd = loaded();
    odd.resistors[0].bars = 3;
    assert!(reason(odd).starts_with("resistors[0].bars: bars = 3 is odd"));

    let mut none = loaded();
    none.resistors[0].bars = 0;
    assert!(reason(none).starts_with("resistors[0].bars: bars = 0"));

    let mut narrow = loaded();
    narrow.resistors[0].w = 450;
    let message = reason(narrow);
    assert!(message.starts_with("resistors[0].w") && message.contains("Rppd.a"), "{message}");

    let mut short = loaded();
    short.resistors[0].l = 400;
    assert!(reason(short).contains("Rppd.e"));

    let mut long = loaded();
    long.resistors[0].l = 30_000;
    let message = reason(long);
    assert!(message.starts_with("resistors[0].l") && message.contains("LU.b"), "{message}");

    let mut unnamed = loaded();
    unnamed.resistors[0].name = "R1".to_string();
    assert!(reason(unnamed).starts_with("resistors[0].name: 'R1' is no instance name"));

    let mut clash = loaded();
    clash.nmos[0].devices[0].name = "XR1".to_string();
    assert!(reason(clash).starts_with("resistors[0].name: bar 'XR1' has the name at nmos[0].devices[0].name"));
}

#[test]
fn a_bad_resistor_size_is_refused() {
    refused("rows_resistor_odd.toml", &["rows_resistor_odd.toml", "resistors[0].size.bars", "odd"]);
    refused("rows_resistor_bad_width.toml", &["rows_resistor_bad_width.toml", "resistors[0].size.w"]);
}
