// =============================================================================
// commands.rs    netlist, layout and array commands
// =============================================================================

use std::path::{Path, PathBuf};

use crate::array::{Member, Pattern};
use crate::blocks::cap_array::CapArray;
use crate::blocks::divider::Divider;
use crate::blocks::mirror_array::MirrorArray;
use crate::blocks::pfd::Pfd;
use crate::blocks::ring_vco::RingVco;
use crate::design::row_file::RowSpec;
use crate::design::sized::sized_path;
use crate::design::{loop_file, ArrayKind, Design, DesignSource, StandaloneArray};
use crate::loop_model::Model;
use crate::error::{Error, Result};
use crate::layout::rows::RowCell;
use crate::layout::{to_gds, to_lef, Cell};
use crate::output::{write_all, Output};
use crate::tech::Tech;

/// Files written and lines for the user, such as each member's centroid.
pub struct Report {
    pub written: Vec<PathBuf>,
    pub notes: Vec<String>,
}

/// One array as the commands see it: its pattern, SPICE and drawing.
enum Built {
    Caps(CapArray),
    Mirror(MirrorArray),
}

impl Built {
    fn cell(&self) -> &str {
        match self {
            Built::Caps(array) => &array.spec.cell,
            Built::Mirror(array) => &array.spec.cell,
        }
    }

    fn pattern(&self) -> &Pattern {
        match self {
            Built::Caps(array) => &array.pattern,
            Built::Mirror(array) => &array.pattern,
        }
    }

    fn members(&self) -> &[Member] {
        match self {
            Built::Caps(array) => &array.spec.members,
            Built::Mirror(array) => &array.spec.members,
        }
    }

    fn spice(&self, command: &str) -> String {
        match self {
            Built::Caps(array) => array.circuit().to_spice(command),
            Built::Mirror(array) => array.circuit().to_spice(command),
        }
    }

    fn drawing(&self, tech: &Tech) -> Result<Cell> {
        match self {
            Built::Caps(array) => array.layout(tech),
            Built::Mirror(array) => array.layout(tech),
        }
    }
}

impl Report {
    fn new(outputs: Vec<Output>, arrays: &[Built]) -> Report {
        Report {
            written: outputs.into_iter().map(|output| output.path).collect(),
            notes: arrays.iter().flat_map(centroid_notes).collect(),
        }
    }
}

fn centroid_notes(array: &Built) -> Vec<String> {
    array
        .members()
        .iter()
        .enumerate()
        .map(|(index, member)| {
            let (x, y) = array.pattern().centroid(index);
            let place = if x.abs() < 1e-9 && y.abs() < 1e-9 {
                "at the centre".to_string()
            } else {
                format!("({x:.3}, {y:.3}) unit pitches from the centre")
            };
            let plural = if member.units == 1 { "" } else { "s" };
            format!("{}: {} has {} unit{plural}, centroid {place}", array.cell(), member.name, member.units)
        })
        .collect()
}

fn command_line(verb: &str, file: &Path) -> String {
    format!("pllgen {verb} {}", file.display())
}

fn netlist_of(array: &Built, out: &Path, command: &str) -> Output {
    Output {
        path: out.join("netlist").join(format!("{}.spice", array.cell())),
        bytes: array.spice(command).into_bytes(),
    }
}

fn layout_of(array: &Built, tech: &Tech, out: &Path, command: &str) -> Result<Vec<Output>> {
    drawing_outputs(&array.drawing(tech)?, out, command)
}

fn drawing_outputs(cell: &Cell, out: &Path, command: &str) -> Result<Vec<Output>> {
    Ok(vec![
        Output {
            path: out.join("gds").join(format!("{}.gds", cell.name)),
            bytes: to_gds(cell, "pllgen")?,
        },
        Output {
            path: out.join("lef").join(format!("{}.lef", cell.name)),
            bytes: to_lef(cell, command)?.into_bytes(),
        },
    ])
}

fn plan(spec: &ArrayKind, tech: &Tech, source: &Path, table: &str) -> Result<Built> {
    match spec {
        ArrayKind::Caps(spec) => Ok(Built::Caps(CapArray::plan(spec, tech, source, table)?)),
        ArrayKind::Mirror(spec) => Ok(Built::Mirror(MirrorArray::plan(spec, tech, source, table)?)),
    }
}

/// Every array of the design, in the order of its file.
fn arrays_of(design: &Design) -> Result<Vec<Built>> {
    let mut arrays = vec![Built::Caps(CapArray::plan(&design.cap_array, &design.tech, &design.path, "cap_array")?)];
    for (table, spec) in [("nmos_mirror", &design.nmos_mirror), ("pmos_mirror", &design.pmos_mirror)] {
        if let Some(spec) = spec {
            arrays.push(Built::Mirror(MirrorArray::plan(spec, &design.tech, &design.path, table)?));
        }
    }
    Ok(arrays)
}

/// The design's row cells: the divider, phase detector and VCO that it has.
fn row_cells(design: &Design) -> Result<Vec<RowCell>> {
    let mut cells = Vec::new();
    if let Some(spec) = &design.divider {
        cells.push(Divider::plan(spec)?.cell);
    }
    if let Some(spec) = &design.pfd {
        cells.push(Pfd::plan(spec)?.cell);
    }
    if let Some(spec) = &design.ring_vco {
        cells.push(RingVco::plan(spec)?.cell);
    }
    Ok(cells)
}

// -----------------------------------------------------------------------------
// Commands
// -----------------------------------------------------------------------------

pub fn netlist(design_path: &Path, out: &Path) -> Result<Report> {
    let design = Design::load(design_path)?;
    let command = command_line("netlist", design_path);
    let arrays = arrays_of(&design)?;
    let mut outputs: Vec<Output> = arrays.iter().map(|array| netlist_of(array, out, &command)).collect();
    for cell in row_cells(&design)? {
        outputs.push(Output {
            path: out.join("netlist").join(format!("{}.spice", cell.name)),
            bytes: cell.circuit(&design.tech)?.to_spice(&command).into_bytes(),
        });
    }
    write_all(&outputs)?;
    Ok(Report::new(outputs, &arrays))
}

pub fn layout(design_path: &Path, out: &Path) -> Result<Report> {
    let design = Design::load(design_path)?;
    let command = command_line("layout", design_path);
    let arrays = arrays_of(&design)?;
    let mut outputs = Vec::new();
    for array in &arrays {
        outputs.extend(layout_of(array, &design.tech, out, &command)?);
    }
    for cell in row_cells(&design)? {
        outputs.extend(drawing_outputs(&cell.layout(&design.tech)?, out, &command)?);
    }
    write_all(&outputs)?;
    Ok(Report::new(outputs, &arrays))
}

pub fn array(spec_path: &Path, out: &Path) -> Result<Report> {
    let standalone = StandaloneArray::load(spec_path)?;
    let command = command_line("array", spec_path);
    let array = plan(&standalone.spec, &standalone.tech, spec_path, "array")?;
    let mut outputs = vec![netlist_of(&array, out, &command)];
    outputs.extend(layout_of(&array, &standalone.tech, out, &command)?);
    write_all(&outputs)?;
    Ok(Report::new(outputs, &[array]))
}

/// A standalone row cell with its SPICE, GDS and LEF.
pub fn rows(spec_path: &Path, out: &Path) -> Result<Report> {
    let spec = RowSpec::load(spec_path)?;
    let command = command_line("rows", spec_path);
    let name = &spec.cell.name;
    let circuit = spec.cell.circuit(&spec.tech)?;
    let cell = spec.cell.layout(&spec.tech)?;
    let bounds = cell.bounding_box().ok_or_else(|| Error::new(format!("cell {name} is empty")))?;
    let outputs = vec![
        Output { path: out.join("netlist").join(format!("{name}.spice")), bytes: circuit.to_spice(&command).into_bytes() },
        Output { path: out.join("gds").join(format!("{name}.gds")), bytes: to_gds(&cell, "pllgen")? },
        Output { path: out.join("lef").join(format!("{name}.lef")), bytes: to_lef(&cell, &command)?.into_bytes() },
    ];
    write_all(&outputs)?;

    let note = format!(
        "{name}: {} devices, {:.3} um x {:.3} um",
        circuit.instances.len(),
        bounds.width() as f64 / 1000.0,
        bounds.height() as f64 / 1000.0
    );
    Ok(Report { written: outputs.into_iter().map(|output| output.path).collect(), notes: vec![note] })
}

/// Sizes the loop, writes the sized file and returns the report's lines.
pub fn size(design_path: &Path, sized: Option<&Path>) -> Result<Report> {
    let source = DesignSource::load(design_path)?;
    let command = command_line("size", design_path);
    let sizing = crate::sizing::size(&source)?;
    let path = sized.map_or_else(|| sized_path(design_path), Path::to_path_buf);
    let file_name = sized_path(design_path).file_name().unwrap_or_default().to_string_lossy().to_string();
    let outputs = vec![Output { path: path.clone(), bytes: crate::sizing::sized_file(&sizing, &command, &file_name).into_bytes() }];
    write_all(&outputs)?;
    Ok(Report { written: vec![path], notes: crate::sizing::report(&sizing, &command).lines().map(str::to_string).collect() })
}

/// The unity-gain frequency and margin of a given loop, three ways.
pub fn evaluate_loop(spec: &Path) -> Result<Report> {
    let given = loop_file::load(spec)?;
    let mut notes = vec![format!("# {}", command_line("loop", spec))];
    for (name, model) in [("continuous", Model::Continuous), ("delayed", Model::Delayed), ("sampled", Model::Sampled)] {
        let crossing = given.lp.crossing(model).map_err(|reason| crate::error::Error::in_file(spec, format!("{name}: {reason}")))?;
        notes.push(format!("{name}_bandwidth_hz = {:.6e}", crossing.frequency));
        notes.push(format!("{name}_phase_margin_deg = {:.3}", crossing.phase_margin_deg));
    }
    if let Some(stated) = given.stated {
        notes.push(format!("stated_bandwidth_hz = {:.6e}", stated.bandwidth_khz * 1e3));
        notes.push(format!("stated_phase_margin_deg = {:.3}", stated.phase_margin_deg));
    }
    Ok(Report { written: Vec::new(), notes })
}

pub fn fit(edges: &Path, ratio: f64) -> Result<Report> {
    Ok(Report { written: Vec::new(), notes: crate::measure::fit_command(edges, ratio)? })
}

pub fn lock(edges: &Path, from: f64) -> Result<Report> {
    Ok(Report { written: Vec::new(), notes: crate::measure::lock_command(edges, from)? })
}
