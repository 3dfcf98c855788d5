// =============================================================================
// layout/mod.rs    shapes, cells, and GDS and LEF writers
// =============================================================================

use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::error::{Error, Result};

pub mod mos;
pub mod route;
pub mod rows;
pub mod rppd;

// -----------------------------------------------------------------------------
// Geometry
// -----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }
}

pub type GdsLayer = (i16, i16);

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: GdsLayer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: GdsLayer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinShape {
    pub net: String,
    pub lef_layer: String,
    pub rect: Rect,
    pub pin_use: PinUse,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Obstruction {
    pub lef_layer: String,
    pub rect: Rect,
}

// -----------------------------------------------------------------------------
// Cells
// -----------------------------------------------------------------------------

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<PinShape>,
    pub obstructions: Vec<Obstruction>,
    pub ports: Vec<String>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn rect(&mut self, layer: GdsLayer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn label(&mut self, layer: GdsLayer, text: &str, x: i64, y: i64) {
        self.labels.push(Label { layer, text: text.to_string(), x, y });
    }

    pub fn bounding_box(&self) -> Option<Rect> {
        self.shapes.iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }

    /// Moves everything so that the bounding box starts at the origin.
    pub fn normalise(&mut self) {
        let Some(bounds) = self.bounding_box() else { return };
        let (dx, dy) = (-bounds.x0, -bounds.y0);
        for shape in &mut self.shapes {
            shape.rect = shape.rect.shifted(dx, dy);
        }
        for label in &mut self.labels {
            label.x += dx;
            label.y += dy;
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.shifted(dx, dy);
        }
        for obstruction in &mut self.obstructions {
            obstruction.rect = obstruction.rect.shifted(dx, dy);
        }
    }

    pub fn shapes_on(&self, layer: GdsLayer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| &shape.rect)
    }
}

// -----------------------------------------------------------------------------
// GDS
// -----------------------------------------------------------------------------

fn coordinate(value: i64) -> Result<i32> {
    i32::try_from(value).map_err(|_| Error::new(format!("coordinate {value} nm does not fit GDS")))
}

/// A fixed date keeps every GDS of the same design byte for byte the same.
fn fixed_dates() -> GdsDateTimes {
    let epoch = NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|date| date.and_hms_opt(0, 0, 0));
    let epoch = epoch.expect("a valid fixed date");
    GdsDateTimes { modified: epoch, accessed: epoch }
}

pub fn to_gds(cell: &Cell, library: &str) -> Result<Vec<u8>> {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();

    for shape in &cell.shapes {
        let r = shape.rect;
        let corners = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
        let mut xy = Vec::with_capacity(5);
        for (x, y) in corners {
            xy.push(GdsPoint::new(coordinate(x)?, coordinate(y)?));
        }
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: shape.layer.0,
            datatype: shape.layer.1,
            xy,
            ..Default::default()
        }));
    }
    for label in &cell.labels {
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.0,
            texttype: label.layer.1,
            xy: GdsPoint::new(coordinate(label.x)?, coordinate(label.y)?),
            ..Default::default()
        }));
    }

    let mut gds = GdsLibrary::new(library);
    gds.dates = fixed_dates();
    gds.structs.push(structure);
    let mut bytes = Vec::new();
    gds.write(&mut bytes).map_err(|error| Error::new(format!("GDS writer failed: {error}")))?;
    Ok(bytes)
}

// -----------------------------------------------------------------------------
// LEF
// -----------------------------------------------------------------------------

fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(microns(rect.x0), microns(rect.y0)),
        LefPoint::new(microns(rect.x1), microns(rect.y1)),
    ))
}

fn layer_geometries(pairs: &[(&String, &Rect)]) -> Vec<LefLayerGeometries> {
    let mut layers: Vec<LefLayerGeometries> = Vec::new();
    for (layer, rect) in pairs {
        match layers.iter_mut().find(|entry| &entry.layer_name == *layer) {
            Some(entry) => entry.geometries.push(lef_rect(rect)),
            None => layers.push(LefLayerGeometries {
                layer_name: (*layer).clone(),
                geometries: vec![lef_rect(rect)],
                ..Default::default()
            }),
        }
    }
    layers
}

/// LEF text of one block; the first line names the command that wrote it.
pub fn to_lef(cell: &Cell, command: &str) -> Result<String> {
    let bounds = cell.bounding_box().ok_or_else(|| Error::new(format!("cell {} is empty", cell.name)))?;
    let mut block = LefMacro::new(cell.name.clone());
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(microns(-bounds.x0), microns(-bounds.y0)));
    block.size = Some((microns(bounds.width()), microns(bounds.height())));

    for port in &cell.ports {
        let shapes: Vec<&PinShape> = cell.pins.iter().filter(|pin| &pin.net == port).collect();
        if shapes.is_empty() {
            return Err(Error::new(format!("port {port} of cell {} has no pin shape", cell.name)));
        }
        let pairs: Vec<(&String, &Rect)> = shapes.iter().map(|pin| (&pin.lef_layer, &pin.rect)).collect();
        let pin_use = if shapes.iter().any(|pin| pin.pin_use == PinUse::Ground) {
            LefPinUse::Ground
        } else if shapes.iter().any(|pin| pin.pin_use == PinUse::Power) {
            LefPinUse::Power
        } else {
            LefPinUse::Signal
        };
        block.pins.push(LefPin {
            name: port.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(pin_use),
            ports: vec![LefPort { class: None, layers: layer_geometries(&pairs) }],
            ..Default::default()
        });
    }

    let pairs: Vec<(&String, &Rect)> =
        cell.obstructions.iter().map(|obstruction| (&obstruction.lef_layer, &obstruction.rect)).collect();
    block.obs = layer_geometries(&pairs);

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block);
    let body = library.to_string().map_err(|error| Error::new(format!("LEF writer failed: {error:?}")))?;
    Ok(format!("# written by {command}\n{body}"))
}
