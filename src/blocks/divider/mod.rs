// =============================================================================
// divider/mod.rs    divide-by-2^n chain: CML first stage, TSPC later stages
// =============================================================================
// The first stage is a CML latch pair clocked by clk_p and clk_n, with its
// own PMOS-fed bias and a converter to CMOS levels. Every later stage is a
// true-single-phase-clock flip-flop whose inverted output feeds its own data
// input. While enable is low the bias is off, the CML outputs sit at vdd on
// their loads, the converter's output is held at vdd and its driver pulls
// the first stage's output to vss, so every later stage sees a low clock,
// and each one's output node is held high by its hold device.

use crate::blocks::strips::{part, Rows, Sizes};
use crate::design::divider::DividerSpec;
use crate::error::Result;
use crate::layout::mos::Polarity;
use crate::layout::rows::RowCell;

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
    "converter_hold",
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
    "converter_hold",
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

/// PMOS for the roles of PMOS_ROLES, NMOS for every other.
fn polarity(role: &str) -> Polarity {
    if PMOS_ROLES.contains(&role) {
        Polarity::P
    } else {
        Polarity::N
    }
}

// -----------------------------------------------------------------------------
// Stages
// -----------------------------------------------------------------------------

/// Nets of one CML latch: outputs, the sources of its two pairs and its tail.
struct Latch {
    name: String,
    op: String,
    on: String,
    a: String,
    b: String,
    t: String,
}

impl Latch {
    fn new(name: &str) -> Latch {
        let net = |suffix: &str| format!("{name}_{suffix}");
        Latch { name: name.to_string(), op: net("p"), on: net("n"), a: net("a"), b: net("b"), t: net("t") }
    }

    fn prefix(&self) -> String {
        format!("{}_", self.name)
    }

    /// Clock pair and tail, which may lie away from the other pairs since
    /// loading their nets costs little speed
    fn switch(&self, rows: &mut Rows, sizes: &Sizes, clock: (&str, &str)) -> Result<()> {
        let prefix = self.prefix();
        rows.add(&prefix, sizes, &[part("clock", &self.a, clock.0, &self.t), part("clock", &self.b, clock.1, &self.t)])?;
        rows.add(&prefix, sizes, &[part("tail", &self.t, "bias", GROUND)])
    }

    /// Latch pair under its loads, which share its drain columns
    fn latch(&self, rows: &mut Rows, sizes: &Sizes, facing_left: bool) -> Result<()> {
        let prefix = self.prefix();
        let (op, on, b) = (&self.op, &self.on, &self.b);
        let mut latch = vec![part("latch", on, op, b), part("latch", op, on, b)];
        let mut loads = vec![part("load", on, GROUND, SUPPLY), part("load", op, GROUND, SUPPLY)];
        if !facing_left {
            latch.reverse();
            loads.reverse();
        }
        rows.add(&prefix, sizes, &latch)?;
        rows.add(&prefix, sizes, &loads)
    }

    /// Sense pair, with the gate of `data.0` outermost where `facing_left`
    fn sense(&self, rows: &mut Rows, sizes: &Sizes, data: (&str, &str), facing_left: bool) -> Result<()> {
        let prefix = self.prefix();
        let mut sense = vec![part("sense", &self.on, data.0, &self.a), part("sense", &self.op, data.1, &self.a)];
        if facing_left {
            sense.reverse();
        }
        rows.add(&prefix, sizes, &sense)
    }
}

/// The first stage, with its CMOS output on `output`.
fn first_stage(rows: &mut Rows, sizes: &Sizes, output: &str) -> Result<()> {
    let prefix = "s1_";

    // Master senses while clk_p is high, slave while clk_n is high. The
    // sense pairs meet in the middle with each latch pair outside them, so
    // that the four outputs stay short.
    let (master, slave) = (Latch::new("s1m"), Latch::new("s1s"));
    master.switch(rows, sizes, (CLOCK_P, CLOCK_N))?;
    rows.next_group();
    master.latch(rows, sizes, false)?;
    master.sense(rows, sizes, (&slave.on, &slave.op), false)?;
    rows.next_group();
    slave.sense(rows, sizes, (&master.op, &master.on), true)?;
    rows.next_group();
    slave.latch(rows, sizes, true)?;

    // Converter to CMOS levels beside the slave, a pair into a resistive
    // load whose drop turns on the output PMOS. While disabled the hold
    // device keeps the converter's output high, so the driver holds the
    // first later stage's clock low.
    rows.next_group();
    rows.add(prefix, sizes, &[part("converter_pair", "s1_cm", &slave.on, "s1_ct"), part("converter_pair", "s1_co", &slave.op, "s1_ct")])?;
    rows.add(prefix, sizes, &[part("converter_tail", "s1_ct", "bias", GROUND)])?;
    rows.add(prefix, sizes, &[part("driver_n", output, "s1_co", GROUND)])?;
    rows.add(prefix, sizes, &[part("converter_load", "s1_cm", ENABLE_B, SUPPLY)])?;
    rows.add(prefix, sizes, &[part("converter_output", "s1_co", "s1_cm", SUPPLY)])?;
    rows.add(prefix, sizes, &[part("converter_hold", "s1_co", ENABLE, SUPPLY)])?;
    rows.add(prefix, sizes, &[part("driver_p", output, "s1_co", SUPPLY)])?;

    // Slave's clock pair and tail, and the bias
    rows.next_group();
    slave.switch(rows, sizes, (CLOCK_N, CLOCK_P))?;
    rows.add(prefix, sizes, &[part("diode", "bias", "bias", GROUND)])?;
    rows.add(prefix, sizes, &[part("bias_off", "bias", ENABLE_B, GROUND)])?;
    rows.add(prefix, sizes, &[part("reference", "bias", ENABLE_B, SUPPLY)])?;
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
        let mut rows = Rows::new(polarity);
        let stages = spec.stages();
        let output = |index: u32| if index == stages { OUTPUT.to_string() } else { format!("s{index}_q") };
        first_stage(&mut rows, &spec.first, &output(1))?;

        // The enable inverter sits between the first stage and the rest, so
        // that neither enable nor its complement runs past the CML latches
        rows.next_group();
        rows.add("", &spec.control, &[part("enable_n", ENABLE_B, ENABLE, GROUND)])?;
        rows.add("", &spec.control, &[part("enable_p", ENABLE_B, ENABLE, SUPPLY)])?;
        for index in 2..=stages {
            later_stage(&mut rows, &spec.later, index, &output(index - 1), &output(index))?;
        }

        let ports = [CLOCK_P, CLOCK_N, ENABLE, OUTPUT, SUPPLY, GROUND];
        let cell = rows.into_cell(&spec.cell, &ports, SUPPLY, GROUND, &[]);
        Ok(Divider { spec: spec.clone(), cell })
    }
}
