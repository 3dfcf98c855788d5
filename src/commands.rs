// =============================================================================
// commands.rs    netlist, layout and array commands
// =============================================================================

use std::path::{Path, PathBuf};

use crate::blocks::cap_array::CapArray;
use crate::design::{ArraySpec, Design, StandaloneArray};
use crate::error::Result;
use crate::layout::{to_gds, to_lef};
use crate::output::{write_all, Output};
use crate::tech::Tech;

/// Files written and lines for the user, such as each member's centroid.
pub struct Report {
    pub written: Vec<PathBuf>,
    pub notes: Vec<String>,
}

impl Report {
    fn new(outputs: Vec<Output>, arrays: &[&CapArray]) -> Report {
        Report {
            written: outputs.into_iter().map(|output| output.path).collect(),
            notes: arrays.iter().flat_map(|array| centroid_notes(array)).collect(),
        }
    }
}

fn centroid_notes(array: &CapArray) -> Vec<String> {
    array
        .spec
        .members
        .iter()
        .enumerate()
        .map(|(index, member)| {
            let (x, y) = array.pattern.centroid(index);
            let place = if x.abs() < 1e-9 && y.abs() < 1e-9 {
                "at the centre".to_string()
            } else {
                format!("({x:.3}, {y:.3}) unit pitches from the centre")
            };
            let plural = if member.units == 1 { "" } else { "s" };
            format!("{}: {} has {} unit{plural}, centroid {place}", array.spec.cell, member.name, member.units)
        })
        .collect()
}

fn command_line(verb: &str, file: &Path) -> String {
    format!("pllgen {verb} {}", file.display())
}

fn netlist_of(array: &CapArray, out: &Path, command: &str) -> Output {
    Output {
        path: out.join("netlist").join(format!("{}.spice", array.spec.cell)),
        bytes: array.circuit().to_spice(command).into_bytes(),
    }
}

fn layout_of(array: &CapArray, tech: &Tech, out: &Path, command: &str) -> Result<Vec<Output>> {
    let cell = array.layout(tech)?;
    Ok(vec![
        Output {
            path: out.join("gds").join(format!("{}.gds", cell.name)),
            bytes: to_gds(&cell, "pllgen")?,
        },
        Output {
            path: out.join("lef").join(format!("{}.lef", cell.name)),
            bytes: to_lef(&cell, command)?.into_bytes(),
        },
    ])
}

fn plan(spec: &ArraySpec, tech: &Tech, source: &Path, table: &str) -> Result<CapArray> {
    CapArray::plan(spec, tech, source, table)
}

// -----------------------------------------------------------------------------
// Commands
// -----------------------------------------------------------------------------

pub fn netlist(design_path: &Path, out: &Path) -> Result<Report> {
    let design = Design::load(design_path)?;
    let command = command_line("netlist", design_path);
    let array = plan(&design.cap_array, &design.tech, design_path, "cap_array")?;
    let outputs = vec![netlist_of(&array, out, &command)];
    write_all(&outputs)?;
    Ok(Report::new(outputs, &[&array]))
}

pub fn layout(design_path: &Path, out: &Path) -> Result<Report> {
    let design = Design::load(design_path)?;
    let command = command_line("layout", design_path);
    let array = plan(&design.cap_array, &design.tech, design_path, "cap_array")?;
    let outputs = layout_of(&array, &design.tech, out, &command)?;
    write_all(&outputs)?;
    Ok(Report::new(outputs, &[&array]))
}

pub fn array(spec_path: &Path, out: &Path) -> Result<Report> {
    let standalone = StandaloneArray::load(spec_path)?;
    let command = command_line("array", spec_path);
    let array = plan(&standalone.spec, &standalone.tech, spec_path, "array")?;
    let mut outputs = vec![netlist_of(&array, out, &command)];
    outputs.extend(layout_of(&array, &standalone.tech, out, &command)?);
    write_all(&outputs)?;
    Ok(Report::new(outputs, &[&array]))
}
