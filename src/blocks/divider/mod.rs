// =============================================================================
// divider/mod.rs    divide-by-2^n chain: CML first stage, TSPC later stages
// =============================================================================
// The first stage is a CML latch pair clocked by clk_p and clk_n, with its
// own PMOS-fed bias and a converter to CMOS levels. Every later stage is a
// true-single-phase-clock flip-flop whose inverted output feeds its own data
// input. While enable is low the bias is off, the CML outputs sit at vdd on
// their loads, the converter's output is pulled to vss, so every later stage
// sees a low clock, and each one's output node is held high by its hold
// device.

use crate::design::divider::{DividerSpec, Sizes};
use crate::error::{Error, Result};
use crate::layout::mos::{MosSize, Polarity};
use crate::layout::rows::{RowCell, Strip, StripDevice};

pub const CLOCK_P: &str = "clk_p";
pub const CLOCK_N: &str = "clk_n";
pub const ENABLE: &str = "enable";
pub const OUTPUT: &str = "div";
pub const SUPPLY: &str = "vdd";
pub const GROUND: &str = "vss";

pub const FIRST_ROLES: &[&str] = &[
    "load",
    "sense",
    "latch",
    "clock",
    "tail",
    "reference",
    "diode",
    "bias_off",
    "converter_tail",
    "converter_pair",
    "converter_load",
    "converter_output",
    "converter_switch",
    "converter_off",
    "buffer_n",
    "buffer_p",
    "driver_n",
    "driver_p",
];

pub const LATER_ROLES: &[&str] = &[
    "data_p",
    "clock_p",
    "data_n",
    "precharge_p",
    "evaluate_n",
    "evaluate_clock_n",
    "output_p",
    "output_clock_n",
    "output_n",
    "hold_p",
    "inverter_n",
    "inverter_p",
];

pub const CONTROL_ROLES: &[&str] = &["enable_n", "enable_p"];

/// The PMOS roles; every other role is an NMOS.
const PMOS_ROLES: &[&str] = &[
    "load",
    "reference",
    "converter_load",
    "converter_output",
    "converter_switch",
    "buffer_p",
    "driver_p",
    "data_p",
    "clock_p",
    "precharge_p",
    "output_p",
    "hold_p",
    "inverter_p",
    "enable_p",
];

const ENABLE_B: &str = "enb";

// -----------------------------------------------------------------------------
// Strips
// -----------------------------------------------------------------------------

/// One device as drain, gate and source.
struct Part<'a> {
    role: &'a str,
    drain: String,
    gate: String,
    source: String,
}

fn part<'a>(role: &'a str, drain: &str, gate: &str, source: &str) -> Part<'a> {
    Part { role, drain: drain.to_string(), gate: gate.to_string(), source: source.to_string() }
}

/// Devices of one role in one strip, each drawn as its fingers. A device
/// continues the strip from whichever of its terminals the strip ends on.
fn strip(prefix: &str, sizes: &Sizes, parts: &[Part]) -> Result<(Polarity, Strip)> {
    let first = parts.first().ok_or_else(|| Error::new("a strip needs a device"))?;
    let size: MosSize = *sizes.get(first.role).ok_or_else(|| Error::new(format!("no size for {}", first.role)))?;
    let polarity = if PMOS_ROLES.contains(&first.role) { Polarity::P } else { Polarity::N };

    // Start where the first device's last finger ends on a net that the
    // second device shares; an even finger count ends where it starts
    let shared = |net: &String| parts.get(1).is_some_and(|next| *net == next.source || *net == next.drain);
    let ends_on_drain = size.ng % 2 == 1;
    let start = match (shared(&first.source), shared(&first.drain), ends_on_drain) {
        (true, false, true) | (false, true, false) => &first.drain,
        _ => &first.source,
    };
    let mut right = start.clone();
    let mut devices = Vec::new();
    for (index, part) in parts.iter().enumerate() {
        let (mut near, mut far) = (part.source.clone(), part.drain.clone());
        if right != near {
            std::mem::swap(&mut near, &mut far);
        }
        if right != near {
            return Err(Error::new(format!("{prefix}{}: device {index} does not continue its strip", part.role)));
        }
        for finger in 0..size.ng {
            let next = if finger % 2 == 0 { far.clone() } else { near.clone() };
            devices.push(StripDevice {
                name: format!("X{}{}_{index}_{finger}", prefix.to_uppercase(), part.role.to_uppercase()),
                gate: part.gate.clone(),
                right: next.clone(),
            });
            right = next;
        }
    }
    Ok((polarity, Strip { w: size.finger_width(), l: size.l, left: start.clone(), devices, group: 0 }))
}

/// Row contents in order of placement, left to right. Each group of strips
/// lies right of the group before it in both rows.
#[derive(Default)]
struct Rows {
    nmos: Vec<Strip>,
    pmos: Vec<Strip>,
    group: usize,
}

impl Rows {
    fn next_group(&mut self) {
        self.group += 1;
    }

    fn add(&mut self, prefix: &str, sizes: &Sizes, parts: &[Part]) -> Result<()> {
        let (polarity, mut strip) = strip(prefix, sizes, parts)?;
        strip.group = self.group;
        match polarity {
            Polarity::N => self.nmos.push(strip),
            Polarity::P => self.pmos.push(strip),
        }
        Ok(())
    }
}

// -----------------------------------------------------------------------------
// Stages
// -----------------------------------------------------------------------------

/// One CML latch: outputs op and on, data dp and dn, sensing while c is high.
/// The sense pair and the loads come first, or last where `facing_left` is
/// false, so that the latch's outputs and inputs meet its neighbours.
fn cml_latch(rows: &mut Rows, sizes: &Sizes, name: &str, clock: (&str, &str), data: (&str, &str), facing_left: bool) -> Result<()> {
    rows.next_group();
    let net = |suffix: &str| format!("{name}_{suffix}");
    let (op, on, a, b, t) = (net("p"), net("n"), net("a"), net("b"), net("t"));
    let prefix = format!("{name}_");
    let mut nmos: Vec<Vec<Part>> = vec![
        vec![part("sense", &on, data.0, &a), part("sense", &op, data.1, &a)],
        vec![part("latch", &on, &op, &b), part("latch", &op, &on, &b)],
        vec![part("clock", &a, clock.0, &t), part("clock", &b, clock.1, &t)],
        vec![part("tail", &t, "bias", GROUND)],
    ];
    if !facing_left {
        nmos.reverse();
    }
    rows.add(&prefix, sizes, &[part("load", &op, GROUND, SUPPLY), part("load", &on, GROUND, SUPPLY)])?;
    for parts in &nmos {
        rows.add(&prefix, sizes, parts)?;
    }
    Ok(())
}

/// The first stage, with its CMOS output on `output`.
fn first_stage(rows: &mut Rows, sizes: &Sizes, output: &str) -> Result<()> {
    let prefix = "s1_";
    rows.add(prefix, sizes, &[part("reference", "bias", ENABLE_B, SUPPLY)])?;
    rows.add(prefix, sizes, &[part("diode", "bias", "bias", GROUND)])?;
    rows.add(prefix, sizes, &[part("bias_off", "bias", ENABLE_B, GROUND)])?;

    // Master senses while clk_p is high, slave while clk_n is high
    cml_latch(rows, sizes, "s1m", (CLOCK_P, CLOCK_N), ("s1s_n", "s1s_p"), false)?;
    cml_latch(rows, sizes, "s1s", (CLOCK_N, CLOCK_P), ("s1m_p", "s1m_n"), true)?;

    rows.next_group();

    // Converter to CMOS levels. Its output is pulled low while disabled, and
    // the switch then keeps the output PMOS from feeding the pull-down.
    rows.add(prefix, sizes, &[part("converter_tail", "s1_ct", "bias", GROUND)])?;
    rows.add(prefix, sizes, &[part("converter_pair", "s1_cm", "s1s_n", "s1_ct"), part("converter_pair", "s1_co", "s1s_p", "s1_ct")])?;
    rows.add(prefix, sizes, &[part("converter_load", "s1_cm", ENABLE_B, SUPPLY)])?;
    rows.add(prefix, sizes, &[part("converter_switch", "s1_ps", ENABLE_B, SUPPLY)])?;
    rows.add(prefix, sizes, &[part("converter_output", "s1_co", "s1_cm", "s1_ps")])?;
    rows.add(prefix, sizes, &[part("converter_off", "s1_co", ENABLE_B, GROUND)])?;
    rows.add(prefix, sizes, &[part("buffer_n", "s1_cb", "s1_co", GROUND)])?;
    rows.add(prefix, sizes, &[part("buffer_p", "s1_cb", "s1_co", SUPPLY)])?;
    rows.add(prefix, sizes, &[part("driver_n", output, "s1_cb", GROUND)])?;
    rows.add(prefix, sizes, &[part("driver_p", output, "s1_cb", SUPPLY)])?;
    Ok(())
}

/// A later stage clocked by `clock`, with its output on `output`.
fn later_stage(rows: &mut Rows, sizes: &Sizes, index: u32, clock: &str, output: &str) -> Result<()> {
    rows.next_group();
    let prefix = format!("s{index}_");
    let net = |suffix: &str| format!("s{index}_{suffix}");
    let (x, y, qb, na, nb, nc) = (net("x"), net("y"), net("qb"), net("na"), net("nb"), net("nc"));

    // Data latch, transparent while the clock is low
    rows.add(&prefix, sizes, &[part("data_p", &na, &qb, SUPPLY)])?;
    rows.add(&prefix, sizes, &[part("clock_p", &x, clock, &na)])?;
    rows.add(&prefix, sizes, &[part("data_n", &x, &qb, GROUND)])?;

    // Precharged evaluation
    rows.add(&prefix, sizes, &[part("precharge_p", &y, clock, SUPPLY)])?;
    rows.add(&prefix, sizes, &[part("evaluate_n", &y, &x, &nb)])?;
    rows.add(&prefix, sizes, &[part("evaluate_clock_n", &nb, clock, GROUND)])?;

    // Output latch, with its hold device
    rows.add(&prefix, sizes, &[part("output_p", &qb, &y, SUPPLY)])?;
    rows.add(&prefix, sizes, &[part("hold_p", &qb, ENABLE, SUPPLY)])?;
    rows.add(&prefix, sizes, &[part("output_clock_n", &qb, clock, &nc)])?;
    rows.add(&prefix, sizes, &[part("output_n", &nc, &y, GROUND)])?;

    // Output inverter
    rows.add(&prefix, sizes, &[part("inverter_n", output, &qb, GROUND)])?;
    rows.add(&prefix, sizes, &[part("inverter_p", output, &qb, SUPPLY)])?;
    Ok(())
}

// -----------------------------------------------------------------------------
// Divider
// -----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Divider {
    pub spec: DividerSpec,
    pub cell: RowCell,
}

impl Divider {
    pub fn plan(spec: &DividerSpec) -> Result<Divider> {
        let mut rows = Rows::default();
        rows.add("", &spec.control, &[part("enable_n", ENABLE_B, ENABLE, GROUND)])?;
        rows.add("", &spec.control, &[part("enable_p", ENABLE_B, ENABLE, SUPPLY)])?;

        let stages = spec.stages();
        let output = |index: u32| if index == stages { OUTPUT.to_string() } else { format!("s{index}_q") };
        first_stage(&mut rows, &spec.first, &output(1))?;
        for index in 2..=stages {
            later_stage(&mut rows, &spec.later, index, &output(index - 1), &output(index))?;
        }

        let ports = [CLOCK_P, CLOCK_N, ENABLE, OUTPUT, SUPPLY, GROUND].map(str::to_string).to_vec();
        let cell = RowCell {
            name: spec.cell.clone(),
            nmos: rows.nmos,
            pmos: rows.pmos,
            ports,
            supply: SUPPLY.to_string(),
            ground: GROUND.to_string(),
        };
        Ok(Divider { spec: spec.clone(), cell })
    }
}
