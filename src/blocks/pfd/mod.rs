// =============================================================================
// pfd/mod.rs    enable gates and phase-frequency detector
// =============================================================================
// Each flip-flop is static: a latch of two NAND gates arms while its clock is
// low, and a rising clock edge then sets the output latch through a third
// NAND. reset_b clears both latches. It falls a NAND, the delay inverters and
// a NOR after UP and DN are both high, or while enable is low, so every node
// is driven by a gate in every state.

use crate::blocks::strips::{part, Part, Rows, Sizes};
use crate::design::pfd::PfdSpec;
use crate::error::Result;
use crate::layout::mos::Polarity;
use crate::layout::rows::RowCell;

pub const REFERENCE: &str = "ref";
pub const DIVIDED: &str = "div";
pub const ENABLE: &str = "enable";
pub const REFERENCE_GATED: &str = "ref_pfd";
pub const DIVIDED_GATED: &str = "div_pfd";
pub const UP: &str = "up";
pub const UP_B: &str = "upb";
pub const DOWN: &str = "dn";
pub const DOWN_B: &str = "dnb";
pub const SUPPLY: &str = "vdd";
pub const GROUND: &str = "vss";

pub const GATE_ROLES: &[&str] = &["nand_n", "nand_p", "inverter_n", "inverter_p"];
pub const FLOP_ROLES: &[&str] = &["nand_n", "nand_p", "latch_n", "latch_p"];
pub const OUTPUT_ROLES: &[&str] = &["inverter_n", "inverter_p", "driver_n", "driver_p"];
pub const RESET_ROLES: &[&str] = &["nand_n", "nand_p", "delay_n", "delay_p", "nor_n", "nor_p", "enable_n", "enable_p"];

const RESET_B: &str = "reset_b";

/// The AND's output for 0, then each delay inverter's
fn delay(index: u32) -> String {
    if index == 0 {
        "both_b".to_string()
    } else {
        format!("delay{index}")
    }
}
const ENABLE_B: &str = "enb";

/// Roles ending in _p are PMOS.
fn polarity(role: &str) -> Polarity {
    if role.ends_with("_p") {
        Polarity::P
    } else {
        Polarity::N
    }
}

// -----------------------------------------------------------------------------
// Gates
// -----------------------------------------------------------------------------
// Each gate is one group, so that its NMOS and PMOS halves lie above each
// other. Roles name the gate's devices as ROLE_n and ROLE_p.

/// Device names start with the gate's output net. A mirrored gate draws
/// each strip from right to left.
struct Gates {
    rows: Rows,
    mirrored: bool,
}

/// One gate, drawn when called
type Gate<'a> = Box<dyn Fn(&mut Gates) -> Result<()> + 'a>;

impl Gates {
    fn add(&mut self, prefix: &str, sizes: &Sizes, mut parts: Vec<Part>) -> Result<()> {
        // A strip starts at its first device's source, so a lone device
        // turns round by trading drain and source
        if self.mirrored {
            parts.reverse();
            if let [single] = parts.as_mut_slice() {
                std::mem::swap(&mut single.drain, &mut single.source);
            }
        }
        self.rows.add(prefix, sizes, &parts)
    }

    /// Gates left to right, or right to left where mirrored
    fn draw(&mut self, mut sequence: Vec<Gate>) -> Result<()> {
        if self.mirrored {
            sequence.reverse();
        }
        sequence.iter().try_for_each(|gate| gate(self))
    }

    fn inverter(&mut self, sizes: &Sizes, role: &str, output: &str, input: &str) -> Result<()> {
        let prefix = format!("{output}_");
        let (n, p) = (format!("{role}_n"), format!("{role}_p"));
        self.rows.next_group();
        self.add(&prefix, sizes, vec![part(&n, output, input, GROUND)])?;
        self.add(&prefix, sizes, vec![part(&p, output, input, SUPPLY)])
    }

    /// `first` drives the NMOS next to the output
    fn nand(&mut self, sizes: &Sizes, role: &str, output: &str, first: &str, second: &str) -> Result<()> {
        let prefix = format!("{output}_");
        let (n, p) = (format!("{role}_n"), format!("{role}_p"));
        let middle = format!("{output}_s");
        self.rows.next_group();
        self.add(&prefix, sizes, vec![part(&n, output, first, &middle), part(&n, &middle, second, GROUND)])?;
        self.add(&prefix, sizes, vec![part(&p, output, first, SUPPLY), part(&p, output, second, SUPPLY)])
    }

    /// A NAND whose two inputs see the same load and delay: two stacks in
    /// parallel, with the inputs in opposite order
    fn balanced_nand(&mut self, sizes: &Sizes, role: &str, output: &str, first: &str, second: &str) -> Result<()> {
        let prefix = format!("{output}_");
        let (n, p) = (format!("{role}_n"), format!("{role}_p"));
        let (upper, lower) = (format!("{output}_s"), format!("{output}_t"));
        self.rows.next_group();
        self.add(
            &prefix,
            sizes,
            vec![
                part(&n, output, first, &upper),
                part(&n, &upper, second, GROUND),
                part(&n, &lower, first, GROUND),
                part(&n, output, second, &lower),
            ],
        )?;
        self.add(&prefix, sizes, vec![part(&p, output, first, SUPPLY), part(&p, output, second, SUPPLY)])
    }

    /// `first` drives the PMOS next to the output
    fn nor(&mut self, sizes: &Sizes, role: &str, output: &str, first: &str, second: &str) -> Result<()> {
        let prefix = format!("{output}_");
        let (n, p) = (format!("{role}_n"), format!("{role}_p"));
        let middle = format!("{output}_s");
        self.rows.next_group();
        self.add(&prefix, sizes, vec![part(&n, output, first, GROUND), part(&n, output, second, GROUND)])?;
        self.add(&prefix, sizes, vec![part(&p, &middle, second, SUPPLY), part(&p, output, first, &middle)])
    }
}

/// Nets of one side: its input, the gated clock and the two outputs.
struct Side<'a> {
    name: &'a str,
    input: &'a str,
    clock: &'a str,
    output: &'a str,
    output_b: &'a str,
}

impl Side<'_> {
    fn net(&self, suffix: &str) -> String {
        format!("{}_{suffix}", self.name)
    }

    fn enable_gate<'a>(&'a self, spec: &'a PfdSpec) -> Vec<Gate<'a>> {
        let gated = self.net("g");
        let inverted = gated.clone();
        vec![
            Box::new(move |gates: &mut Gates| gates.nand(&spec.gate, "nand", &gated, self.input, ENABLE)),
            Box::new(move |gates: &mut Gates| gates.inverter(&spec.gate, "inverter", self.clock, &inverted)),
        ]
    }

    fn flop<'a>(&'a self, spec: &'a PfdSpec) -> Vec<Gate<'a>> {
        let (armed, armed_b, set_b, state, state_b) = (self.net("m"), self.net("mb"), self.net("sb"), self.net("q"), self.net("qb"));
        let gate = move |role: &'static str, output: String, first: String, second: String| -> Gate<'a> {
            Box::new(move |gates: &mut Gates| gates.nand(&spec.flop, role, &output, &first, &second))
        };
        vec![
            gate("nand", armed.clone(), self.clock.to_string(), armed_b.clone()),
            gate("nand", armed_b, RESET_B.to_string(), armed.clone()),
            gate("nand", set_b.clone(), self.clock.to_string(), armed),
            gate("latch", state.clone(), set_b, state_b.clone()),
            gate("latch", state_b, RESET_B.to_string(), state),
        ]
    }

    /// The output follows qb, which rises one gate after reset_b falls
    fn drivers<'a>(&'a self, spec: &'a PfdSpec) -> Vec<Gate<'a>> {
        let state_b = self.net("qb");
        vec![
            Box::new(move |gates: &mut Gates| gates.inverter(&spec.output, "driver", self.output, &state_b)),
            Box::new(move |gates: &mut Gates| gates.inverter(&spec.output, "inverter", self.output_b, self.output)),
        ]
    }

    /// Enable gate, flip-flop and drivers, outward to inward
    fn draw(&self, gates: &mut Gates, spec: &PfdSpec, mirrored: bool) -> Result<()> {
        gates.mirrored = mirrored;
        let mut sequence = self.enable_gate(spec);
        sequence.extend(self.flop(spec));
        sequence.extend(self.drivers(spec));
        gates.draw(sequence)?;
        gates.mirrored = false;
        Ok(())
    }
}

// -----------------------------------------------------------------------------
// Phase detector
// -----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Pfd {
    pub spec: PfdSpec,
    pub cell: RowCell,
}

impl Pfd {
    pub fn plan(spec: &PfdSpec) -> Result<Pfd> {
        let reference = Side { name: "r", input: REFERENCE, clock: REFERENCE_GATED, output: UP, output_b: UP_B };
        let divided = Side { name: "d", input: DIVIDED, clock: DIVIDED_GATED, output: DOWN, output_b: DOWN_B };
        let mut gates = Gates { rows: Rows::new(polarity), mirrored: false };

        // The divider's side mirrors the reference's about the AND, so that
        // each pair of matching nets has the same length. The delay
        // inverters and the enable inverter sit on the left of the AND, the
        // last inverter and the NOR on its right.
        reference.draw(&mut gates, spec, false)?;
        let count = spec.delay_inverters;
        let left = count.div_ceil(2);
        gates.inverter(&spec.reset, "enable", ENABLE_B, ENABLE)?;
        for index in (1..=left).rev() {
            gates.inverter(&spec.reset, "delay", &delay(index), &delay(index - 1))?;
        }
        gates.balanced_nand(&spec.reset, "nand", &delay(0), UP, DOWN)?;
        for index in left + 1..=count {
            gates.inverter(&spec.reset, "delay", &delay(index), &delay(index - 1))?;
        }
        gates.nor(&spec.reset, "nor", RESET_B, &delay(count), ENABLE_B)?;
        divided.draw(&mut gates, spec, true)?;

        let ports = [REFERENCE, DIVIDED, ENABLE, REFERENCE_GATED, DIVIDED_GATED, UP, UP_B, DOWN, DOWN_B, SUPPLY, GROUND];
        // Matching nets of the two sides, the reference's first
        let suffixes = ["g", "g_s", "m", "m_s", "mb", "mb_s", "sb", "sb_s", "q", "q_s", "qb", "qb_s"];
        let flop_nets: Vec<(String, String)> = suffixes.iter().map(|suffix| (reference.net(suffix), divided.net(suffix))).collect();
        let mut pairs = vec![(REFERENCE, DIVIDED), (REFERENCE_GATED, DIVIDED_GATED), (UP, DOWN), (UP_B, DOWN_B)];
        pairs.extend(flop_nets.iter().map(|(first, second)| (first.as_str(), second.as_str())));

        let cell = gates.rows.into_cell(&spec.cell, &ports, SUPPLY, GROUND, &pairs);
        Ok(Pfd { spec: spec.clone(), cell })
    }
}
