// =============================================================================
// layout/rows.rs    row cells of MOS strips around one channel
// =============================================================================
// From the bottom up: the ground rail over a ptap strip, the NMOS row, the
// routing channel, the PMOS row in its NWell, and the supply rail over an
// ntap strip. Both rows share one column grid. The NMOS row is drawn in
// local coordinates with its Activ tops at y = 0 and the channel above, and
// the PMOS row is the same drawing mirrored about the channel. Resistors
// stand in the NMOS row as upright rppd bars whose tops meet y = 0.

use std::collections::{BTreeMap, BTreeSet};

use super::mos::{spread, MosSize, Polarity};
use super::route::{self, Channel, Constraint, Demand, Side, Spacing};
use super::rppd::ResistorSize;
use super::{Cell, Obstruction, PinShape, PinUse, Rect};
use crate::circuit::{microns, Instance, Subckt};
use crate::design::valid_name;
use crate::error::{Error, Result};
use crate::tech::Tech;

/// Columns that a group's PMOS half may move right to avoid a cycle.
const GROUP_SHIFTS: usize = 6;

// -----------------------------------------------------------------------------
// Cell description
// -----------------------------------------------------------------------------

/// One finger: its gate net and the diffusion net to its right.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct StripDevice {
    pub name: String,
    pub gate: String,
    pub right: String,
}

/// One Activ with its gates in series from left to right. Every finger has
/// the strip's width and length, in nm. Strips of a higher group start right
/// of every strip of a lower group in both rows, so that the two halves of a
/// circuit can be kept above each other.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Strip {
    pub w: i64,
    pub l: i64,
    pub left: String,
    pub devices: Vec<StripDevice>,
    pub group: usize,
}

/// An rppd resistor of upright bars in series in the NMOS row, joined
/// alternately at the bottom and the top, so that with an even count both
/// ends come out at the channel side. Lengths in nm; the group is a strip's.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Resistor {
    pub name: String,
    pub a: String,
    pub b: String,
    pub w: i64,
    pub l: i64,
    pub bars: u32,
    pub group: usize,
}

impl Resistor {
    pub fn size(&self) -> ResistorSize {
        ResistorSize { w: self.w, l: self.l, bars: self.bars }
    }

    /// Instance names of the bars, from a to b.
    pub fn bar_names(&self) -> Vec<String> {
        (0..self.bars).map(|bar| format!("{}{bar}", self.name)).collect()
    }

    /// Nets from a through the inner nodes to b.
    pub fn nodes(&self) -> Vec<String> {
        let mut nodes = vec![self.a.clone()];
        nodes.extend((1..self.bars).map(|bar| format!("{}_{bar}", self.name.to_lowercase())));
        nodes.push(self.b.clone());
        nodes
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RowCell {
    pub name: String,
    pub nmos: Vec<Strip>,
    pub pmos: Vec<Strip>,
    pub resistors: Vec<Resistor>,
    /// Netlist order, rails included
    pub ports: Vec<String>,
    pub supply: String,
    pub ground: String,
    /// Nets drawn in mirror of each other, the second taking the first's
    /// channel track where it fits
    pub pairs: Vec<(String, String)>,
}

fn keyed(key: impl Into<String>, reason: impl Into<String>) -> Error {
    Error { file: None, key: Some(key.into()), reason: reason.into() }
}

fn table(polarity: Polarity) -> &'static str {
    match polarity {
        Polarity::N => "nmos",
        Polarity::P => "pmos",
    }
}

/// The kit's MOS devices are subcircuits, so every instance name begins with X.
fn valid_instance(name: &str) -> bool {
    let mut chars = name.chars();
    matches!(chars.next(), Some('X' | 'x'))
        && name.len() > 1
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Diffusion,
    Gate,
    /// The top head of a resistor's end bar
    Head,
}

/// A diffusion or gate of a strip in column order, or a resistor's end.
#[derive(Clone, Debug)]
struct Terminal {
    net: String,
    kind: Kind,
    device: String,
    key: String,
}

/// A terminal placed on the grid, whether a diffusion gets contacts, and
/// the finger width of its strip.
#[derive(Clone, Debug)]
struct Slot {
    terminal: Terminal,
    contacted: bool,
    w: i64,
}

#[derive(Clone, Debug)]
struct PlacedStrip {
    polarity: Polarity,
    index: usize,
    first: usize,
    step: usize,
}

/// A resistor's first bar column and the columns from bar to bar.
#[derive(Clone, Debug)]
struct PlacedResistor {
    index: usize,
    first: usize,
    step: usize,
}

/// What lies past the outer column of a strip or resistor: its Activ or bar.
#[derive(Clone, Copy, Debug)]
struct Edge {
    past: i64,
    resistor: bool,
}

#[derive(Clone, Debug)]
struct Plan {
    columns: usize,
    nmos: BTreeMap<usize, Slot>,
    pmos: BTreeMap<usize, Slot>,
    strips: Vec<PlacedStrip>,
    resistors: Vec<PlacedResistor>,
    ground_feed: Option<usize>,
    supply_feed: Option<usize>,
    channel: Channel,
}

impl Plan {
    fn slots(&self, polarity: Polarity) -> &BTreeMap<usize, Slot> {
        match polarity {
            Polarity::N => &self.nmos,
            Polarity::P => &self.pmos,
        }
    }
}

impl RowCell {
    fn strips(&self, polarity: Polarity) -> &[Strip] {
        match polarity {
            Polarity::N => &self.nmos,
            Polarity::P => &self.pmos,
        }
    }

    /// The rail of a row: ground under the NMOS, supply over the PMOS.
    fn rail(&self, polarity: Polarity) -> &str {
        match polarity {
            Polarity::N => &self.ground,
            Polarity::P => &self.supply,
        }
    }

    fn is_rail(&self, net: &str) -> bool {
        net == self.supply || net == self.ground
    }

    /// MOS fingers and resistor bars.
    pub fn device_count(&self) -> usize {
        let bars: usize = self.resistors.iter().map(|resistor| resistor.bars as usize).sum();
        self.nmos.iter().chain(&self.pmos).map(|strip| strip.devices.len()).sum::<usize>() + bars
    }

    /// Diffusions and gates of one strip, left to right.
    fn terminals(&self, polarity: Polarity, index: usize) -> Vec<Terminal> {
        let strip = &self.strips(polarity)[index];
        let key = format!("{}[{index}]", table(polarity));
        let first = strip.devices.first().map(|device| device.name.clone()).unwrap_or_default();
        let mut terminals =
            vec![Terminal { net: strip.left.clone(), kind: Kind::Diffusion, device: first, key: format!("{key}.left") }];
        for (at, device) in strip.devices.iter().enumerate() {
            let device_key = format!("{key}.devices[{at}]");
            terminals.push(Terminal {
                net: device.gate.clone(),
                kind: Kind::Gate,
                device: device.name.clone(),
                key: format!("{device_key}.gate"),
            });
            terminals.push(Terminal {
                net: device.right.clone(),
                kind: Kind::Diffusion,
                device: device.name.clone(),
                key: format!("{device_key}.right"),
            });
        }
        terminals
    }

    /// Both ends of a resistor, a on its first bar and b on its last.
    fn ends(&self, index: usize) -> [Terminal; 2] {
        let resistor = &self.resistors[index];
        let end = |net: &String, field: &str| Terminal {
            net: net.clone(),
            kind: Kind::Head,
            device: resistor.name.clone(),
            key: format!("resistors[{index}].{field}"),
        };
        [end(&resistor.a, "a"), end(&resistor.b, "b")]
    }

    fn all_terminals(&self) -> Vec<Terminal> {
        let mut all = Vec::new();
        for polarity in [Polarity::N, Polarity::P] {
            for index in 0..self.strips(polarity).len() {
                all.extend(self.terminals(polarity, index));
            }
        }
        for index in 0..self.resistors.len() {
            all.extend(self.ends(index));
        }
        all
    }

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    /// Refuses a cell that cannot be drawn, naming the key and the rule.
    pub fn check(&self, tech: &Tech) -> Result<()> {
        self.plan(tech).map(|_| ())
    }

    fn check_description(&self, tech: &Tech) -> Result<()> {
        if !valid_name(&self.name) {
            return Err(keyed("cell", "names are lower case letters, digits and _"));
        }
        for (key, rail) in [("supply", &self.supply), ("ground", &self.ground)] {
            if !valid_name(rail) {
                return Err(keyed(key, format!("'{rail}' is no net name: lower case letters, digits and _")));
            }
        }
        if self.supply == self.ground {
            return Err(keyed("ground", "the supply and the ground must be different nets"));
        }

        // Ports
        for (at, port) in self.ports.iter().enumerate() {
            if !valid_name(port) {
                return Err(keyed(format!("ports[{at}]"), format!("'{port}' is no net name: lower case letters, digits and _")));
            }
            if self.ports[..at].contains(port) {
                return Err(keyed(format!("ports[{at}]"), format!("'{port}' is listed twice")));
            }
        }
        for rail in [&self.supply, &self.ground] {
            if !self.ports.contains(rail) {
                return Err(keyed("ports", format!("the rail '{rail}' must be a port")));
            }
        }
        if self.device_count() == 0 {
            return Err(keyed("nmos", "the cell has no devices"));
        }

        // Strips, sizes and names
        let mut names: BTreeMap<String, String> = BTreeMap::new();
        for polarity in [Polarity::N, Polarity::P] {
            for (index, strip) in self.strips(polarity).iter().enumerate() {
                let key = format!("{}[{index}]", table(polarity));
                if strip.devices.is_empty() {
                    return Err(keyed(format!("{key}.devices"), "a strip needs at least one device"));
                }
                MosSize { w: strip.w, l: strip.l, ng: 1 }.check(tech).map_err(|error| {
                    let field = error.key.unwrap_or_else(|| "w".to_string());
                    keyed(format!("{key}.{field}"), error.reason)
                })?;
                for (at, device) in strip.devices.iter().enumerate() {
                    let name_key = format!("{key}.devices[{at}].name");
                    if !valid_instance(&device.name) {
                        return Err(keyed(
                            name_key,
                            format!("'{}' is no instance name: the kit's MOS devices are subcircuits, so names begin with X", device.name),
                        ));
                    }
                    if let Some(other) = names.insert(device.name.to_lowercase(), name_key.clone()) {
                        return Err(keyed(name_key, format!("'{}' is also the name at {other}", device.name)));
                    }
                }
            }
        }

        // Resistors, their sizes and the names of their bars
        for (index, resistor) in self.resistors.iter().enumerate() {
            let key = format!("resistors[{index}]");
            if !valid_instance(&resistor.name) {
                return Err(keyed(
                    format!("{key}.name"),
                    format!("'{}' is no instance name: the kit's rppd is a subcircuit, so names begin with X", resistor.name),
                ));
            }
            resistor.size().check(tech).map_err(|error| {
                let field = error.key.unwrap_or_else(|| "w".to_string());
                keyed(format!("{key}.{field}"), error.reason)
            })?;
            for bar in resistor.bar_names() {
                if let Some(other) = names.insert(bar.to_lowercase(), format!("{key}.name")) {
                    return Err(keyed(format!("{key}.name"), format!("bar '{bar}' has the name at {other}")));
                }
            }
        }
        for terminal in self.all_terminals() {
            if !valid_name(&terminal.net) {
                return Err(keyed(
                    terminal.key,
                    format!("'{}' is no net name: lower case letters, digits and _", terminal.net),
                ));
            }
        }

        // Nets against ports
        let terminals = self.all_terminals();
        for (at, port) in self.ports.iter().enumerate() {
            if !self.is_rail(port) && !terminals.iter().any(|terminal| &terminal.net == port) {
                return Err(keyed(format!("ports[{at}]"), format!("port '{port}' is used by no device")));
            }
        }
        for terminal in terminals.iter().filter(|terminal| terminal.kind == Kind::Gate) {
            let driven = terminals.iter().any(|other| other.kind != Kind::Gate && other.net == terminal.net);
            if !driven && !self.ports.contains(&terminal.net) {
                return Err(keyed(
                    &terminal.key,
                    format!("net '{}' reaches only gates and is no port, so it would float", terminal.net),
                ));
            }
        }
        for (index, resistor) in self.resistors.iter().enumerate() {
            let inner = resistor.nodes();
            let inner = &inner[1..inner.len() - 1];
            if let Some(taken) = terminals.iter().find(|terminal| inner.contains(&terminal.net)) {
                return Err(keyed(
                    format!("resistors[{index}].name"),
                    format!("net '{}' at {} is also an inner node of {}", taken.net, taken.key, resistor.name),
                ));
            }
        }
        Ok(())
    }

    // -------------------------------------------------------------------------
    // Netlist
    // -------------------------------------------------------------------------

    /// One instance per finger, from the same device list as the layout.
    pub fn circuit(&self, tech: &Tech) -> Result<Subckt> {
        let models = tech
            .mos
            .as_ref()
            .ok_or_else(|| Error::at_key(&tech.path, "mos", "the technology names no MOS models"))?;
        let mut instances = Vec::new();
        for polarity in [Polarity::N, Polarity::P] {
            let model = match polarity {
                Polarity::N => &models.nmos,
                Polarity::P => &models.pmos,
            };
            let body = self.rail(polarity).to_string();
            for strip in self.strips(polarity) {
                let params = vec![("w".to_string(), microns(strip.w)), ("l".to_string(), microns(strip.l))];
                let mut left = strip.left.clone();
                for device in &strip.devices {
                    // The source is the left diffusion, or the right one where that is the rail
                    let (drain, source) = match device.right == body && left != body {
                        true => (left.clone(), device.right.clone()),
                        false => (device.right.clone(), left.clone()),
                    };
                    instances.push(Instance {
                        name: device.name.clone(),
                        nets: vec![drain, device.gate.clone(), source, body.clone()],
                        model: model.clone(),
                        params: params.clone(),
                    });
                    left = device.right.clone();
                }
            }
        }

        // One rppd per bar, its bulk at ground
        if !self.resistors.is_empty() {
            let model = &tech
                .rppd
                .as_ref()
                .ok_or_else(|| Error::at_key(&tech.path, "rppd", "the technology names no poly resistor"))?
                .model;
            for resistor in &self.resistors {
                let params = vec![("w".to_string(), microns(resistor.w)), ("l".to_string(), microns(resistor.l))];
                let nodes = resistor.nodes();
                for (bar, name) in resistor.bar_names().into_iter().enumerate() {
                    instances.push(Instance {
                        name,
                        nets: vec![nodes[bar].clone(), nodes[bar + 1].clone(), self.ground.clone()],
                        model: model.clone(),
                        params: params.clone(),
                    });
                }
            }
        }
        Ok(Subckt { name: self.name.clone(), ports: self.ports.clone(), instances })
    }

    // -------------------------------------------------------------------------
    // Placement and channel
    // -------------------------------------------------------------------------

    /// The net that a slot takes into the channel, if any. A resistor's end
    /// goes there even on the rail, since a stripe down to the rail would
    /// cross the bar's lower strap.
    fn routed<'a>(&self, polarity: Polarity, slot: &'a Slot) -> Option<&'a str> {
        let net = slot.terminal.net.as_str();
        let own_rail = slot.terminal.kind == Kind::Diffusion && net == self.rail(polarity);
        (slot.terminal.kind != Kind::Diffusion || (slot.contacted && !own_rail)).then_some(net)
    }

    fn plan(&self, tech: &Tech) -> Result<Plan> {
        self.check_description(tech)?;
        let frame = Frame::new(tech, !self.resistors.is_empty())?;
        frame.check_reach(self)?;

        // A diffusion that occurs once and is no port is a series node
        let mut counts: BTreeMap<String, usize> = BTreeMap::new();
        for terminal in self.all_terminals() {
            *counts.entry(terminal.net).or_default() += 1;
        }
        let contacted = |net: &str| self.ports.iter().any(|port| port == net) || counts.get(net).copied().unwrap_or(0) > 1;
        let mut rows: Vec<(Polarity, usize, Vec<Slot>)> = Vec::new();
        for polarity in [Polarity::N, Polarity::P] {
            for index in 0..self.strips(polarity).len() {
                let w = self.strips(polarity)[index].w;
                let slots = self
                    .terminals(polarity, index)
                    .into_iter()
                    .map(|terminal| {
                        let contacted = terminal.kind == Kind::Diffusion && contacted(&terminal.net);
                        Slot { terminal, contacted, w }
                    })
                    .collect();
                rows.push((polarity, index, slots));
            }
        }
        let ends: Vec<[Slot; 2]> = (0..self.resistors.len())
            .map(|index| self.ends(index).map(|terminal| Slot { terminal, contacted: true, w: 0 }))
            .collect();

        // Rails that the channel carries, fed at the cell's ends
        let in_channel = |rail: &str| {
            rows.iter().any(|(polarity, _, slots)| slots.iter().any(|slot| self.routed(*polarity, slot) == Some(rail)))
                || ends.iter().flatten().any(|slot| slot.terminal.net == rail)
        };
        let feed_ground = in_channel(&self.ground);
        let feed_supply = in_channel(&self.supply);

        // Columns, strip by strip in each row
        let start = usize::from(feed_ground);
        let mut plan = Plan {
            columns: 0,
            nmos: BTreeMap::new(),
            pmos: BTreeMap::new(),
            strips: Vec::new(),
            resistors: Vec::new(),
            ground_feed: feed_ground.then_some(0),
            supply_feed: None,
            channel: Channel::default(),
        };
        let mut end = 0;
        let strip_groups = self.nmos.iter().chain(&self.pmos).map(|strip| strip.group);
        let groups = strip_groups.chain(self.resistors.iter().map(|resistor| resistor.group)).max().unwrap_or(0);

        // Where each row goes on, and what lies past the centre of its last column
        let mut cursor: [(usize, Option<Edge>); 2] = [(start, None), (start, None)];
        for group in 0..=groups {
            if group > 0 {
                // A group starts clear of every strip before it, in both rows
                let clear = cursor.iter().filter_map(|(next, previous)| previous.map(|before| next + frame.gap(before, before))).max();
                if let Some(clear) = clear {
                    cursor = [(clear, None), (clear, None)];
                }
            }

            // The PMOS half moves right, a column at a time, until no column
            // asks the channel for two opposite orders of its nets. The last
            // shift is kept either way, and the channel names any cycle left.
            for offset in 0..=GROUP_SHIFTS {
                let mut trial = plan.clone();
                let mut trial_cursor = cursor;
                trial_cursor[1].0 += offset;
                let trial_end = self.place_group(&frame, &rows, &ends, group, &mut trial, &mut trial_cursor);
                if offset == GROUP_SHIFTS || route::cycle(&route::constraints(&self.demands(&trial))).is_none() {
                    plan = trial;
                    cursor = trial_cursor;
                    end = end.max(trial_end);
                    break;
                }
            }
        }
        plan.columns = end + 1;
        if feed_supply {
            plan.supply_feed = Some(plan.columns);
            plan.columns += 1;
        }

        let demands = self.demands(&plan);

        // A net needs a track if it is a port or spans columns
        let mut columns_of: BTreeMap<&str, BTreeSet<usize>> = BTreeMap::new();
        for demand in &demands {
            columns_of.entry(demand.net.as_str()).or_default().insert(demand.column);
        }
        let tracked: BTreeSet<String> = columns_of
            .iter()
            .filter(|(net, columns)| columns.len() > 1 || (self.ports.iter().any(|port| port == *net) && !self.is_rail(net)))
            .map(|(net, _)| net.to_string())
            .collect();
        plan.channel = route::assign(&demands, &tracked, &self.pairs, frame.metal2).map_err(|cycle| self.cycle_error(&plan, &cycle))?;
        Ok(plan)
    }

    /// Places one group's strips from the cursor of each row, the NMOS row's
    /// resistors after its strips, and returns the last column used.
    fn place_group(
        &self,
        frame: &Frame,
        rows: &[(Polarity, usize, Vec<Slot>)],
        ends: &[[Slot; 2]],
        group: usize,
        plan: &mut Plan,
        cursor: &mut [(usize, Option<Edge>); 2],
    ) -> usize {
        let mut end = 0;
        for (row, polarity) in [Polarity::N, Polarity::P].into_iter().enumerate() {
            let (mut next, mut previous) = cursor[row];
            let in_group = |strip: &usize| self.strips(polarity)[*strip].group == group;
            for (_, index, slots) in rows.iter().filter(|(side, index, _)| *side == polarity && in_group(index)) {
                let strip = &self.strips(polarity)[*index];
                let step = frame.step(strip.l);
                let extension = Edge { past: frame.extension(strip.l, step), resistor: false };
                if let Some(before) = previous {
                    next += frame.gap(before, extension);
                }
                for (at, slot) in slots.iter().enumerate() {
                    let column = next + at * step;
                    let placed = match polarity {
                        Polarity::N => &mut plan.nmos,
                        Polarity::P => &mut plan.pmos,
                    };
                    placed.insert(column, slot.clone());
                }
                plan.strips.push(PlacedStrip { polarity, index: *index, first: next, step });
                next += (slots.len() - 1) * step;
                end = end.max(next);
                previous = Some(extension);
            }
            if polarity == Polarity::P {
                cursor[row] = (next, previous);
                continue;
            }

            // Resistors keep their halo inside the cell at both ends
            for (index, resistor) in self.resistors.iter().enumerate().filter(|(_, resistor)| resistor.group == group) {
                let edge = Edge { past: frame.bar_half(resistor.w), resistor: true };
                let inside = frame.columns(frame.halo(resistor.w) - frame.pitch / 2);
                next = match previous {
                    Some(before) => next + frame.gap(before, edge),
                    None => next.max(inside),
                };
                let step = frame.bar_step(resistor.w);
                let [a, b] = ends[index].clone();
                plan.nmos.insert(next, a);
                plan.resistors.push(PlacedResistor { index, first: next, step });
                next += (resistor.bars as usize - 1) * step;
                plan.nmos.insert(next, b);
                end = end.max(next + inside);
                previous = Some(edge);
            }
            cursor[row] = (next, previous);
        }
        end
    }

    /// Every terminal that enters the channel, with the rails' feeds.
    fn demands(&self, plan: &Plan) -> Vec<Demand> {
        let mut demands = Vec::new();
        for (polarity, side) in [(Polarity::N, Side::Below), (Polarity::P, Side::Above)] {
            for (column, slot) in plan.slots(polarity) {
                if let Some(net) = self.routed(polarity, slot) {
                    demands.push(Demand { column: *column, side, net: net.to_string() });
                }
            }
        }
        if let Some(column) = plan.ground_feed {
            demands.push(Demand { column, side: Side::Below, net: self.ground.clone() });
        }
        if let Some(column) = plan.supply_feed {
            demands.push(Demand { column, side: Side::Above, net: self.supply.clone() });
        }
        demands
    }

    fn cycle_error(&self, plan: &Plan, cycle: &[Constraint]) -> Error {
        let describe = |polarity: Polarity, column: usize| match plan.slots(polarity).get(&column) {
            Some(slot) => {
                let kind = match slot.terminal.kind {
                    Kind::Diffusion => "diffusion",
                    Kind::Gate => "gate",
                    Kind::Head => "end",
                };
                format!("{kind} of {}", slot.terminal.device)
            }
            None => "the rail feed".to_string(),
        };
        let steps: Vec<String> = cycle
            .iter()
            .map(|c| {
                format!(
                    "{} below {} at column {} ({} under {})",
                    c.lower,
                    c.upper,
                    c.column,
                    describe(Polarity::N, c.column),
                    describe(Polarity::P, c.column)
                )
            })
            .collect();
        let nets: Vec<&str> = cycle.iter().map(|c| c.lower.as_str()).collect();
        let nets = match nets.split_last() {
            Some((last, [])) => last.to_string(),
            Some((last, rest)) => format!("{} and {last}", rest.join(", ")),
            None => String::new(),
        };
        let key = cycle
            .first()
            .and_then(|c| plan.nmos.get(&c.column))
            .map_or_else(|| "nmos".to_string(), |slot| slot.terminal.key.clone());
        keyed(
            key,
            format!(
                "the channel cannot stack nets {}: {}; reorder the devices so that no two columns ask for opposite orders",
                nets,
                steps.join(", ")
            ),
        )
    }

    // -------------------------------------------------------------------------
    // Drawing
    // -------------------------------------------------------------------------

    pub fn layout(&self, tech: &Tech) -> Result<Cell> {
        let plan = self.plan(tech)?;
        let frame = Frame::new(tech, !self.resistors.is_empty())?;
        let rows = Rows::new(&frame, &plan, [self.depth(&frame, Polarity::N), self.widest(Polarity::P)], &self.facing(tech, &frame, &plan)?);
        let mut cell = Cell::new(&self.name);

        for placed in &plan.strips {
            self.draw_strip(tech, &frame, &rows, placed, &plan, &mut cell)?;
        }
        if let Some(bars) = &frame.bars {
            for placed in &plan.resistors {
                self.draw_resistor(tech, &frame, bars, placed, &mut cell)?;
            }
        }
        self.draw_columns(tech, &frame, &rows, &plan, &mut cell)?;
        self.draw_ties(tech, &frame, &rows, &plan, &mut cell)?;
        self.draw_ports(tech, &rows, &plan, &mut cell)?;
        cell.normalise();
        Ok(cell)
    }

    fn widest(&self, polarity: Polarity) -> i64 {
        self.strips(polarity).iter().map(|strip| strip.w).max().unwrap_or(0)
    }

    /// The NMOS row grows to its longest resistor, up to the latch-up reach
    /// of its Activ, rather than refusing a bar that its strips leave no room for.
    fn depth(&self, frame: &Frame, polarity: Polarity) -> i64 {
        let bars = self.resistors.iter().map(|resistor| frame.resistor_depth(resistor.l));
        match polarity {
            Polarity::N => bars.fold(self.widest(polarity), i64::max),
            Polarity::P => self.widest(polarity),
        }
    }

    /// A strip's Activ in local coordinates.
    fn activ(&self, frame: &Frame, placed: &PlacedStrip) -> Rect {
        let strip = &self.strips(placed.polarity)[placed.index];
        let last = placed.first + 2 * strip.devices.len() * placed.step;
        let extension = frame.extension(strip.l, placed.step);
        Rect::new(placed.first as i64 * frame.pitch - extension, -strip.w, last as i64 * frame.pitch + extension, 0)
    }

    /// Stripes down to a row's own rail that share a column with a stub of
    /// the other row, as (row, local top of the stripe, track of the stub).
    fn facing(&self, tech: &Tech, frame: &Frame, plan: &Plan) -> Result<Vec<(Polarity, i64, usize)>> {
        let mut facing = Vec::new();
        for (own, other) in [(Polarity::N, Polarity::P), (Polarity::P, Polarity::N)] {
            for (column, slot) in plan.slots(own) {
                if !slot.contacted || self.routed(own, slot).is_some() {
                    continue;
                }
                let across = plan.slots(other).get(column).and_then(|across| self.routed(other, across));
                if let Some(segment) = across.and_then(|net| plan.channel.segment(net)) {
                    facing.push((own, frame.diffusion_span(tech, slot.w)?.1, segment.track));
                }
            }
        }

        // PMOS stubs over a resistor's upper pads and straps, bar ends aside
        let Some(bars) = &frame.bars else { return Ok(facing) };
        for placed in &plan.resistors {
            let resistor = &self.resistors[placed.index];
            let last = placed.first + (resistor.bars as usize - 1) * placed.step;
            let (left, _) = bars.pad_span(tech, frame.bar_left(resistor.w, placed.first), resistor.w);
            let (_, right) = bars.pad_span(tech, frame.bar_left(resistor.w, last), resistor.w);
            for (column, slot) in plan.slots(Polarity::P) {
                let x = *column as i64 * frame.pitch;
                let near = x + frame.stripe / 2 + frame.metal1_space > left && x - frame.stripe / 2 - frame.metal1_space < right;
                if !near || *column == placed.first || *column == last {
                    continue;
                }
                if let Some(segment) = self.routed(Polarity::P, slot).and_then(|net| plan.channel.segment(net)) {
                    facing.push((Polarity::N, bars.pad.1, segment.track));
                }
            }
        }
        Ok(facing)
    }

    /// Bars with their heads, pads and straps, and the layers that make them rppd.
    fn draw_resistor(&self, tech: &Tech, frame: &Frame, bars: &Bars, placed: &PlacedResistor, cell: &mut Cell) -> Result<()> {
        let resistor = &self.resistors[placed.index];
        let w = resistor.w;
        let bottom = -(2 * bars.head + resistor.l);
        let lefts: Vec<i64> =
            (0..resistor.bars as usize).map(|bar| frame.bar_left(w, placed.first + bar * placed.step)).collect();
        let (first, last) = (lefts[0], lefts[lefts.len() - 1] + w);

        // Bars, contacts and pads
        let gatpoly = tech.gds("gatpoly")?;
        let polyres = tech.gds("polyres")?;
        let cont = tech.gds("cont")?;
        let metal1 = tech.gds("metal1")?;
        let bottom_pad = (bottom - bars.pad.1, bottom - bars.pad.0);
        let lower_contact = bottom + bars.contact_inset;
        let upper_contact = -bars.contact_inset - frame.contact;
        let mut pads = Vec::new();
        for left in &lefts {
            cell.rect(gatpoly, Rect::new(*left, bottom, left + w, 0));
            cell.rect(polyres, Rect::new(*left, bottom + bars.head, left + w, -bars.head));
            for x in spread(tech, left + bars.contact_inset, w - 2 * bars.contact_inset, frame.contact, frame.contact_space) {
                for y in [lower_contact, upper_contact] {
                    cell.rect(cont, Rect::new(x, y, x + frame.contact, y + frame.contact));
                }
            }
            let (x0, x1) = bars.pad_span(tech, *left, w);
            for (y0, y1) in [bottom_pad, bars.pad] {
                cell.rect(metal1, Rect::new(x0, y0, x1, y1));
            }
            pads.push((x0, x1));
        }

        // Straps, at the bottom after the first bar, then in turn
        for (bar, pair) in pads.windows(2).enumerate() {
            let (y0, y1) = if bar % 2 == 0 { bottom_pad } else { bars.pad };
            cell.rect(metal1, Rect::new(pair[0].0, y0, pair[1].1, y1));
        }

        // SalBlock over the bodies; pSD and EXTBlock over the bars
        let body = Rect::new(first, bottom + bars.head, last, -bars.head);
        cell.rect(tech.gds("salblock")?, Rect::new(body.x0 - bars.salblock, body.y0, body.x1 + bars.salblock, body.y1));
        let implant = Rect::new(first, bottom, last, 0).grow(bars.implant);
        cell.rect(tech.gds("psd")?, implant);
        cell.rect(tech.gds("extblock")?, implant);
        Ok(())
    }

    fn draw_strip(&self, tech: &Tech, frame: &Frame, rows: &Rows, placed: &PlacedStrip, plan: &Plan, cell: &mut Cell) -> Result<()> {
        let strip = &self.strips(placed.polarity)[placed.index];
        let at = |rect: Rect| rows.place(placed.polarity, rect);
        let x = |column: usize| column as i64 * frame.pitch;
        cell.rect(tech.gds("activ")?, at(self.activ(frame, placed)));

        // Gates with their heads in the channel
        let gatpoly = tech.gds("gatpoly")?;
        let cont = tech.gds("cont")?;
        let half_contact = frame.contact / 2;
        for device in 0..strip.devices.len() {
            let centre = x(placed.first + (2 * device + 1) * placed.step);
            let left = centre - frame.gate_half(strip.l);
            cell.rect(gatpoly, at(Rect::new(left, -strip.w - frame.poly_endcap, left + strip.l, frame.head.0)));
            let head = match strip.l >= frame.head_width {
                true => Rect::new(left, frame.head.0, left + strip.l, frame.head.1),
                false => Rect::new(centre - frame.head_width / 2, frame.head.0, centre + frame.head_width / 2, frame.head.1),
            };
            cell.rect(gatpoly, at(head));
            let contact_y = frame.head_contact;
            cell.rect(cont, at(Rect::new(centre - half_contact, contact_y, centre + half_contact, contact_y + frame.contact)));
        }

        // Contacts of the diffusions that have them
        let slots = plan.slots(placed.polarity);
        for diffusion in 0..=strip.devices.len() {
            let column = placed.first + 2 * diffusion * placed.step;
            if slots.get(&column).is_some_and(|slot| slot.contacted) {
                for y in frame.diffusion_contacts(tech, strip.w) {
                    let rect = Rect::new(x(column) - half_contact, y, x(column) + half_contact, y + frame.contact);
                    cell.rect(cont, at(rect));
                }
            }
        }
        Ok(())
    }

    /// Metal1 stubs and stripes, column by column, with their vias.
    fn draw_columns(&self, tech: &Tech, frame: &Frame, rows: &Rows, plan: &Plan, cell: &mut Cell) -> Result<()> {
        let metal1 = tech.gds("metal1")?;
        let via1 = tech.gds("via1")?;
        for column in 0..plan.columns {
            let x = column as i64 * frame.pitch;
            let stripe = |low: i64, high: i64| Rect::new(x - frame.stripe / 2, low, x + frame.stripe / 2, high);

            // What each row brings to this column, as a global y span
            let mut reaches: Vec<(Polarity, String, (i64, i64))> = Vec::new();
            for polarity in [Polarity::N, Polarity::P] {
                let feed = match polarity {
                    Polarity::N => plan.ground_feed,
                    Polarity::P => plan.supply_feed,
                };
                let rail = rows.rail(polarity);
                if feed == Some(column) {
                    reaches.push((polarity, self.rail(polarity).to_string(), (rail.y0, rail.y1)));
                    continue;
                }
                let Some(slot) = plan.slots(polarity).get(&column) else { continue };
                let local = match slot.terminal.kind {
                    Kind::Gate => frame.pad,
                    Kind::Head => frame.bars.as_ref().map_or(frame.pad, |bars| bars.pad),
                    Kind::Diffusion if slot.contacted => frame.diffusion_span(tech, slot.w)?,
                    Kind::Diffusion => continue,
                };
                let span = rows.place_span(polarity, local);
                match self.routed(polarity, slot) {
                    Some(net) => reaches.push((polarity, net.to_string(), span)),
                    None => cell.rect(metal1, stripe(span.0.min(rail.y0), span.1.max(rail.y1))),
                }
            }

            // One stub where both rows bring the same net, else one each
            let mut stubs: Vec<(Polarity, String, (i64, i64))> = Vec::new();
            for (polarity, net, span) in reaches {
                match stubs.iter_mut().find(|(_, other, _)| *other == net) {
                    Some(stub) => stub.2 = (stub.2.0.min(span.0), stub.2.1.max(span.1)),
                    None => stubs.push((polarity, net, span)),
                }
            }
            for (polarity, net, (mut low, mut high)) in stubs {
                if let Some(segment) = plan.channel.segment(&net) {
                    let y = rows.track_y(segment.track);
                    low = low.min(y - frame.landing);
                    high = high.max(y + frame.landing);
                    cell.rect(via1, Rect::centred(x, y, frame.via, frame.via));
                }
                let short = frame.least_stub - (high - low);
                if short > 0 {
                    match polarity {
                        Polarity::N => low -= short,
                        Polarity::P => high += short,
                    }
                }
                cell.rect(metal1, stripe(low, high));
            }
        }
        Ok(())
    }

    /// Tie strips under the rails, the implants and the well.
    fn draw_ties(&self, tech: &Tech, frame: &Frame, rows: &Rows, plan: &Plan, cell: &mut Cell) -> Result<()> {
        for polarity in [Polarity::N, Polarity::P] {
            let rail = rows.rail(polarity);
            cell.rect(tech.gds("activ")?, rail);
            cell.rect(tech.gds("metal1")?, rail);
            let y = (rail.y0 + rail.y1) / 2;
            let enclosure = frame.activ_enclosure;
            for x in spread(tech, rail.x0 + enclosure, rail.width() - 2 * enclosure, frame.contact, frame.contact_space) {
                cell.rect(tech.gds("cont")?, Rect::centred(x + frame.contact / 2, y, frame.contact, frame.contact));
            }
        }
        let ptap = rows.rail(Polarity::N);
        cell.rect(tech.gds("psd")?, ptap.grow(frame.tie_implant));

        // One implant over the whole PMOS row, and the well
        let row = plan
            .strips
            .iter()
            .filter(|placed| placed.polarity == Polarity::P)
            .map(|placed| rows.place(Polarity::P, self.activ(frame, placed)))
            .reduce(|a, b| a.union(&b));
        let ntap = rows.rail(Polarity::P);
        let to_activ = tech.rule("nwell_enclose_pactiv")?;
        let to_tie = tech.rule("nwell_enclose_ntap")?;
        let mut well = Rect::new(ntap.x0 - to_tie, rows.pmos_base - to_activ, ntap.x1 + to_tie, ntap.y1 + to_tie);
        if let Some(row) = row {
            let side = tech.rule("psd_enclose_nwell")?;
            let ends = tech.rule("psd_enclose_pgate")?.max(side);
            cell.rect(tech.gds("psd")?, Rect::new(row.x0 - side, row.y0 - ends, row.x1 + side, row.y1 + ends));
            well = well.union(&row.grow(to_activ));
        }
        cell.rect(tech.gds("nwell")?, well);
        Ok(())
    }

    /// Tracks, port labels and pins, and the obstructions of the LEF.
    fn draw_ports(&self, tech: &Tech, rows: &Rows, plan: &Plan, cell: &mut Cell) -> Result<()> {
        let metal2 = tech.gds("metal2")?;
        let width = rows.track_width;
        let mut tracks = Vec::new();
        for segment in &plan.channel.segments {
            let y = rows.track_y(segment.track);
            let rect = Rect::new(segment.x0, y - width / 2, segment.x1, y + width / 2);
            cell.rect(metal2, rect);
            tracks.push((segment, rect));
        }

        for port in &self.ports {
            if self.is_rail(port) {
                let (polarity, pin_use) = match *port == self.ground {
                    true => (Polarity::N, PinUse::Ground),
                    false => (Polarity::P, PinUse::Power),
                };
                let rail = rows.rail(polarity);
                cell.rect(tech.gds("metal1_pin")?, rail);
                let x = rail.x0 + rows.pitch / 2;
                cell.label(tech.gds("metal1_text")?, port, x, (rail.y0 + rail.y1) / 2);
                cell.pins.push(PinShape { net: port.clone(), lef_layer: tech.lef_name("metal1")?, rect: rail, pin_use });
                continue;
            }
            let (segment, rect) = tracks
                .iter()
                .find(|(segment, _)| &segment.net == port)
                .ok_or_else(|| Error::new(format!("port {port} has no track")))?;
            cell.rect(tech.gds("metal2_pin")?, *rect);
            let x = segment.columns.first().copied().unwrap_or_default() as i64 * rows.pitch;
            cell.label(tech.gds("metal2_text")?, port, x, rows.track_y(segment.track));
            cell.pins.push(PinShape { net: port.clone(), lef_layer: tech.lef_name("metal2")?, rect: *rect, pin_use: PinUse::Signal });
        }

        // Metal1 between the rails, and every track that is no pin
        let ground = rows.rail(Polarity::N);
        let supply = rows.rail(Polarity::P);
        let inner = cell
            .shapes_on(tech.gds("metal1")?)
            .filter(|rect| **rect != ground && **rect != supply)
            .copied()
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| Error::new(format!("cell {} has no Metal1 between its rails", self.name)))?;
        let band = Rect::new(inner.x0, ground.y1, inner.x1, supply.y0);
        cell.obstructions.push(Obstruction { lef_layer: tech.lef_name("metal1")?, rect: band });
        for (segment, rect) in &tracks {
            if self.is_rail(&segment.net) || !self.ports.contains(&segment.net) {
                cell.obstructions.push(Obstruction { lef_layer: tech.lef_name("metal2")?, rect: *rect });
            }
        }
        cell.ports = self.ports.clone();
        Ok(())
    }
}

// -----------------------------------------------------------------------------
// Grid and rules
// -----------------------------------------------------------------------------

/// Sizes that every row cell shares, from the technology's rules.
#[derive(Clone, Debug)]
struct Frame {
    grid: i64,
    pitch: i64,
    track_pitch: i64,
    track_width: i64,
    /// Width of every vertical Metal1
    stripe: i64,
    /// Metal1 beyond a via's centre along a stub
    landing: i64,
    via: i64,
    contact: i64,
    contact_space: i64,
    activ_enclosure: i64,
    contact_endcap: i64,
    contact_to_gate: i64,
    metal1_space: i64,
    activ_extension: i64,
    activ_space: i64,
    poly_endcap: i64,
    head_width: i64,
    /// Local y span of a gate's head, and the lower edge of its contact
    head: (i64, i64),
    head_contact: i64,
    /// Local y span of the Metal1 pad over a head's contact
    pad: (i64, i64),
    least_stub: i64,
    tie_height: i64,
    tie_implant: i64,
    /// Between a row's widest Activ and its tie, NMOS and PMOS
    tie_gap: [i64; 2],
    /// Least distance of the PMOS Activ above the NMOS Activ
    rows_apart: i64,
    metal2: Spacing,
    /// Latch-up reach to the tie, NMOS (LU.b) and PMOS (LU.a), with the rules' names
    tie_reach: [(i64, String); 2],
    gatpoly_space: i64,
    /// Resistor sizes, read only for a cell that has resistors
    bars: Option<Bars>,
}

/// Sizes of rppd bars, in local y of the NMOS row where a bar's top is at 0.
#[derive(Clone, Debug)]
struct Bars {
    /// From a bar's end to its body: the contact's poly enclosure, the
    /// contact and its space to the SalBlock
    head: i64,
    /// From a bar's edge to its contacts
    contact_inset: i64,
    /// Local y span of the Metal1 pad over the upper contacts
    pad: (i64, i64),
    contact: i64,
    contact_space: i64,
    contact_endcap: i64,
    /// pSD and EXTBlock past the bar
    implant: i64,
    /// SalBlock past the bar's sides
    salblock: i64,
    /// Least space from a bar to unrelated Activ, and to another resistor's bar
    to_activ: i64,
    to_bar: i64,
    /// From a bar's lower end down to the ptap's top edge
    below: i64,
    /// Least distance of the PMOS Activ above the NMOS Activ
    rows_apart: i64,
}

impl Bars {
    fn new(tech: &Tech, frame: &Frame) -> Result<Bars> {
        let contact_inset = tech.rule("gatpoly_enclose_cont")?;
        let head = contact_inset + frame.contact + tech.rule("rppd_salblock_cont")?;
        let implant = tech.rule("rppd_psd_enclose")?.max(tech.rule("rppd_extb_enclose")?);
        let salblock = tech.rule("salblock_extension")?;
        let contact_endcap = frame.contact_endcap;
        let pad = (-contact_inset - frame.contact - contact_endcap, -contact_inset + contact_endcap);

        // Implants apart, and the SalBlock clear of Activ and of another SalBlock
        let implant_space = tech.rule("psd_space")?.max(tech.rule("extblock_space_psd")?);
        let to_activ = [implant + tech.rule("psd_space_nactiv")?, salblock + tech.rule("salblock_space_other")?, tech.rule("gatpoly_space_activ")?]
            .into_iter()
            .max()
            .unwrap_or_default();
        let to_bar = (2 * implant + implant_space).max(2 * salblock + tech.rule("salblock_space")?);

        // Down to the ptap's implant and Metal1, and up to the PMOS implant
        let below = [
            implant + implant_space + frame.tie_implant,
            frame.metal1_space - pad.1,
            tech.rule("gatpoly_space_activ")?,
        ]
        .into_iter()
        .max()
        .unwrap_or_default();
        let psd_ends = tech.rule("psd_enclose_pgate")?.max(tech.rule("psd_enclose_nwell")?);
        let rows_apart = (implant + implant_space + psd_ends).max(implant + tech.rule("nwell_enclose_pactiv")?);

        Ok(Bars {
            head,
            contact_inset,
            pad,
            contact: frame.contact,
            contact_space: frame.contact_space,
            contact_endcap,
            implant,
            salblock,
            to_activ,
            to_bar,
            below,
            rows_apart,
        })
    }

    /// The x span of a bar's pads, over its contacts.
    fn pad_span(&self, tech: &Tech, left: i64, w: i64) -> (i64, i64) {
        let contacts = spread(tech, left + self.contact_inset, w - 2 * self.contact_inset, self.contact, self.contact_space);
        match (contacts.first(), contacts.last()) {
            (Some(first), Some(last)) => (first - self.contact_endcap, last + self.contact + self.contact_endcap),
            _ => (left, left + w),
        }
    }
}

fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
}

impl Frame {
    fn new(tech: &Tech, resistors: bool) -> Result<Frame> {
        let grid = tech.grid();
        let contact = tech.rule("cont_size")?;
        let via = tech.rule("via1_size")?;
        let metal1_space = tech.rule("metal1_space")?;
        let stripe = tech.rule("metal1_width")?.max(via + 2 * tech.rule("metal1_enclose_via1")?).max(contact);
        let contact_to_gate = tech.rule("activ_cont_to_gate")?;

        // Vias of one net on neighbouring columns must keep V1.b apart
        let least_gate = round_up(tech.rule("gate_length")?, 2 * grid) / 2 + contact_to_gate + contact / 2;
        let pitch = [stripe + metal1_space, via + tech.rule("via1_space")?, least_gate]
            .into_iter()
            .max()
            .unwrap_or_default();
        let pitch = round_up(pitch, 2 * grid);

        // Heads and pads over the Activ's channel side
        let poly_enclosure = tech.rule("gatpoly_enclose_cont")?;
        let head_contact = tech.rule("poly_cont_to_activ")?.max(tech.rule("gatpoly_space_activ")? + poly_enclosure);
        let head = (head_contact - poly_enclosure, head_contact + contact + poly_enclosure);
        let contact_endcap = tech.rule("metal1_endcap_cont")?;
        let pad = (head_contact - contact_endcap, head_contact + contact + contact_endcap);
        let landing = via / 2 + tech.rule("metal1_endcap_via1")?;
        let least_stub = round_up((tech.area("metal1_area")? + stripe - 1) / stripe, grid);

        // Two stubs of one column on neighbouring tracks keep M1.b apart
        let track_width = tech.rule("metal2_width")?.max(via + 2 * tech.rule("metal2_enclose_via1")?);
        let track_pitch = [track_width + tech.rule("metal2_space")?, 2 * landing + metal1_space, via + tech.rule("via1_space")?]
            .into_iter()
            .max()
            .unwrap_or_default();
        let track_pitch = round_up(track_pitch, 2 * grid);
        let reach = via / 2 + tech.rule("metal2_endcap_via1")?;
        let least_track = round_up((tech.area("metal2_area")? + track_width - 1) / track_width, grid);

        // Ties and implants
        let tie_height = (contact + 2 * tech.rule("activ_enclose_cont")?).max(via + 2 * tech.rule("metal1_endcap_via1")?);
        let least_implant = (tech.rule("psd_width")? - tie_height + 1) / 2;
        let over_contact = tech.rule("psd_overlap_cont")? - tech.rule("activ_enclose_cont")?;
        let tie_implant = tech.snap_up(tech.rule("psd_enclose_pwell")?.max(least_implant).max(over_contact));
        let poly_end = tech.rule("gatpoly_endcap")? + tech.rule("gatpoly_space_activ")?;
        let activ_space = tech.rule("activ_space")?;
        let nmos_gap = [
            poly_end,
            tech.rule("psd_space_ngate")? + tie_implant,
            tech.rule("psd_space_nactiv")? + tie_implant,
            activ_space,
        ];
        let psd_ends = tech.rule("psd_enclose_pgate")?.max(tech.rule("psd_enclose_nwell")?);
        let to_ntap = tech.rule("psd_space_nactiv_nw")?.max(tech.rule("psd_space_ncont")? - tech.rule("activ_enclose_cont")?);
        let pmos_gap = [poly_end, psd_ends + to_ntap, activ_space];
        let tie_gap = [
            tech.snap_up(nmos_gap.into_iter().max().unwrap_or_default()),
            tech.snap_up(pmos_gap.into_iter().max().unwrap_or_default()),
        ];

        // Rows apart: the heads, the well and the PMOS implant
        let rows_apart = [
            2 * head.1 + tech.rule("gatpoly_space")?,
            tech.rule("nwell_enclose_pactiv")? + tech.rule("nwell_space_nactiv")?,
            tech.rule("psd_enclose_pgate")? + tech.rule("psd_space_ngate")?,
        ]
        .into_iter()
        .max()
        .unwrap_or_default();

        let mut frame = Frame {
            grid,
            pitch,
            track_pitch,
            track_width,
            stripe,
            landing,
            via,
            contact,
            contact_space: tech.rule("cont_space")?,
            activ_enclosure: tech.rule("activ_enclose_cont")?,
            contact_endcap,
            contact_to_gate,
            metal1_space,
            activ_extension: tech.rule("activ_extension")?,
            activ_space,
            poly_endcap: tech.rule("gatpoly_endcap")?,
            head_width: contact + 2 * poly_enclosure,
            head,
            head_contact,
            pad,
            least_stub,
            tie_height,
            tie_implant,
            tie_gap,
            rows_apart,
            metal2: Spacing { pitch, reach, least_length: least_track, space: tech.rule("metal2_space")?, grid },
            tie_reach: [
                (tech.rule("tie_reach")?, tech.rule_name("tie_reach")?.to_string()),
                (tech.rule("nwell_tie_reach")?, tech.rule_name("nwell_tie_reach")?.to_string()),
            ],
            gatpoly_space: tech.rule("gatpoly_space")?,
            bars: None,
        };
        if resistors {
            frame.bars = Some(Bars::new(tech, &frame)?);
        }
        Ok(frame)
    }

    /// From a gate's column centre to its left edge, on the grid.
    fn gate_half(&self, l: i64) -> i64 {
        round_up(l, 2 * self.grid) / 2
    }

    /// Columns from a gate to its diffusions, so that contacts clear the gate.
    fn step(&self, l: i64) -> usize {
        let need = self.gate_half(l) + self.contact_to_gate + self.contact / 2;
        ((need + self.pitch - 1) / self.pitch).max(1) as usize
    }

    /// Activ past the centre of a strip's end columns.
    fn extension(&self, l: i64, step: usize) -> i64 {
        let to_gate = step as i64 * self.pitch - self.gate_half(l);
        (self.contact / 2 + self.activ_enclosure).max(self.activ_extension - to_gate)
    }

    /// Columns between the outer column of one strip or resistor and the
    /// first of the next.
    fn gap(&self, before: Edge, after: Edge) -> usize {
        let space = match (&self.bars, before.resistor, after.resistor) {
            (Some(bars), true, true) => bars.to_bar,
            (Some(bars), true, false) | (Some(bars), false, true) => bars.to_activ,
            _ => self.activ_space,
        };
        self.columns(before.past + after.past + space).max(2)
    }

    /// Whole columns that span a length.
    fn columns(&self, nm: i64) -> usize {
        ((nm.max(0) + self.pitch - 1) / self.pitch) as usize
    }

    fn bar_half(&self, w: i64) -> i64 {
        round_up(w, 2 * self.grid) / 2
    }

    fn bar_left(&self, w: i64, column: usize) -> i64 {
        column as i64 * self.pitch - self.bar_half(w)
    }

    /// Columns from bar to bar, with GatPoly space between them.
    fn bar_step(&self, w: i64) -> usize {
        self.columns(w + self.gatpoly_space).max(1)
    }

    /// From a resistor's outer column to where unrelated Activ may begin.
    fn halo(&self, w: i64) -> i64 {
        self.bar_half(w) + self.bars.as_ref().map_or(0, |bars| bars.to_activ)
    }

    /// The NMOS finger width whose row holds a bar of length l.
    fn resistor_depth(&self, l: i64) -> i64 {
        self.bars.as_ref().map_or(0, |bars| 2 * bars.head + l + bars.below - self.tie_gap[0])
    }

    /// Lower edges of the contacts of a diffusion column, in local y.
    fn diffusion_contacts(&self, tech: &Tech, w: i64) -> Vec<i64> {
        let enclosure = self.activ_enclosure;
        spread(tech, -w + enclosure, w - 2 * enclosure, self.contact, self.contact_space)
    }

    fn diffusion_span(&self, tech: &Tech, w: i64) -> Result<(i64, i64)> {
        let contacts = self.diffusion_contacts(tech, w);
        match (contacts.first(), contacts.last()) {
            (Some(first), Some(last)) => Ok((first - self.contact_endcap, last + self.contact + self.contact_endcap)),
            _ => Err(Error::new(format!("a finger {w} nm wide holds no contact"))),
        }
    }

    /// Every Activ within the latch-up reach of its row's tie.
    fn check_reach(&self, cell: &RowCell) -> Result<()> {
        for (row, polarity) in [Polarity::N, Polarity::P].into_iter().enumerate() {
            let (limit, rule) = &self.tie_reach[row];
            let tie = if polarity == Polarity::N { "ptap" } else { "ntap" };
            let strips = cell.strips(polarity);
            let Some((index, strip)) = strips.iter().enumerate().max_by_key(|(_, strip)| strip.w) else { continue };
            let reach = strip.w + self.tie_gap[row];
            let longest = cell.resistors.iter().enumerate().max_by_key(|(_, resistor)| resistor.l);
            if let Some((bar, resistor)) = longest.filter(|_| polarity == Polarity::N) {
                let deep = self.resistor_depth(resistor.l) + self.tie_gap[row];
                if deep > reach && deep > *limit {
                    return Err(keyed(
                        format!("resistors[{bar}].l"),
                        format!(
                            "bars {} nm long deepen the NMOS row until its Activ lies {deep} nm from its {tie} strip, beyond the {limit} nm of {rule}",
                            resistor.l
                        ),
                    ));
                }
            }
            if reach > *limit {
                return Err(keyed(
                    format!("{}[{index}].w", table(polarity)),
                    format!(
                        "fingers {} nm wide put the row's Activ {reach} nm from its {tie} strip, beyond the {limit} nm of {rule}",
                        strip.w
                    ),
                ));
            }
        }
        Ok(())
    }
}

// -----------------------------------------------------------------------------
// Rows in place
// -----------------------------------------------------------------------------

/// Where the rows, the tracks and the rails lie in the cell.
#[derive(Clone, Debug)]
struct Rows {
    pitch: i64,
    track_width: i64,
    first_track: i64,
    track_pitch: i64,
    /// Global y of the PMOS Activ's lower edge, the mirror of local y = 0
    pmos_base: i64,
    ground_tie: Rect,
    supply_tie: Rect,
}

impl Rows {
    fn new(frame: &Frame, plan: &Plan, wide: [i64; 2], facing: &[(Polarity, i64, usize)]) -> Rows {
        // The lowest via clears the heads, and every stub an own rail's stripe below it
        let clear = |top: i64, track: usize| top + frame.metal1_space + frame.landing - track as i64 * frame.track_pitch;
        let first_track = facing
            .iter()
            .filter(|(row, _, _)| *row == Polarity::N)
            .map(|(_, top, track)| clear(*top, *track))
            .fold(frame.pad.1 - frame.landing, i64::max);
        let first_track = round_up(first_track, frame.grid);
        let track_y = |track: usize| first_track + track as i64 * frame.track_pitch;

        let mut pmos_base = frame.rows_apart;
        if let (Some(bars), false) = (&frame.bars, plan.resistors.is_empty()) {
            pmos_base = pmos_base.max(bars.rows_apart);
        }
        if plan.channel.tracks > 0 {
            pmos_base = pmos_base.max(track_y(plan.channel.tracks - 1) + frame.pad.1 - frame.landing);
        }
        for (_, top, track) in facing.iter().filter(|(row, _, _)| *row == Polarity::P) {
            pmos_base = pmos_base.max(track_y(*track) + frame.landing + frame.metal1_space + top);
        }
        let pmos_base = round_up(pmos_base, frame.grid);
        let x0 = -frame.pitch / 2;
        let x1 = (plan.columns as i64 - 1) * frame.pitch + frame.pitch / 2;
        let ground_top = -wide[0] - frame.tie_gap[0];
        let supply_bottom = pmos_base + wide[1] + frame.tie_gap[1];
        Rows {
            pitch: frame.pitch,
            track_width: frame.track_width,
            first_track,
            track_pitch: frame.track_pitch,
            pmos_base,
            ground_tie: Rect::new(x0, ground_top - frame.tie_height, x1, ground_top),
            supply_tie: Rect::new(x0, supply_bottom, x1, supply_bottom + frame.tie_height),
        }
    }

    fn rail(&self, polarity: Polarity) -> Rect {
        match polarity {
            Polarity::N => self.ground_tie,
            Polarity::P => self.supply_tie,
        }
    }

    fn track_y(&self, track: usize) -> i64 {
        self.first_track + track as i64 * self.track_pitch
    }

    /// A rect of a row's local drawing in the cell.
    fn place(&self, polarity: Polarity, rect: Rect) -> Rect {
        match polarity {
            Polarity::N => rect,
            Polarity::P => Rect::new(rect.x0, self.pmos_base - rect.y1, rect.x1, self.pmos_base - rect.y0),
        }
    }

    fn place_span(&self, polarity: Polarity, span: (i64, i64)) -> (i64, i64) {
        let rect = self.place(polarity, Rect::new(0, span.0, 1, span.1));
        (rect.y0, rect.y1)
    }
}
