// ============================================================================
// lef.rs                 LEF abstract through lef21
// ============================================================================

use crate::cell::{Cell, Shape};
use crate::error::{Error, Result};
use crate::geometry::Rect;
use crate::sky130::{Layer, GRID};
use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro,
    LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
    Unsupported,
};

// ----------------------------------------------------------------------------
// Layers and numbers
// ----------------------------------------------------------------------------

/// Metal layers in the order they are written
const METALS: [(Layer, &str); 5] = [
    (Layer::Li, "li1"),
    (Layer::Met1, "met1"),
    (Layer::Met2, "met2"),
    (Layer::Met3, "met3"),
    (Layer::Met4, "met4"),
];

/// Database units per micron, so that one unit is one nm as in the GDS
const DATABASE_MICRONS: i64 = 1000;

fn layer_name(layer: Layer) -> Option<&'static str> {
    METALS
        .iter()
        .find(|(metal, _)| *metal == layer)
        .map(|(_, name)| *name)
}

/// Microns with exactly three decimals, built from integer nm to keep binary fractions out
fn microns(cell: &Cell, value_nm: i64) -> Result<LefDecimal> {
    if value_nm % GRID != 0 {
        return Err(Error::OffGrid {
            what: format!("LEF coordinate in {}", cell.name),
            value_nm,
        });
    }
    Ok(LefDecimal::new(value_nm, 3))
}

fn point(cell: &Cell, x: i64, y: i64) -> Result<LefPoint> {
    Ok(LefPoint::new(microns(cell, x)?, microns(cell, y)?))
}

fn rect(cell: &Cell, rect: &Rect) -> Result<LefGeometry> {
    Ok(LefGeometry::Shape(LefShape::Rect(
        point(cell, rect.x0, rect.y0)?,
        point(cell, rect.x1, rect.y1)?,
    )))
}

/// One LAYER block per metal that has shapes, rectangles sorted and without repeats
fn layer_geometries(cell: &Cell, shapes: &[&Shape]) -> Result<Vec<LefLayerGeometries>> {
    let mut layers = Vec::new();
    for (layer, name) in METALS {
        let mut rects: Vec<(i64, i64, i64, i64)> = shapes
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| (s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1))
            .collect();
        if rects.is_empty() {
            continue;
        }
        rects.sort_unstable();
        rects.dedup();
        let geometries = rects
            .into_iter()
            .map(|(x0, y0, x1, y1)| rect(cell, &Rect::new(x0, y0, x1, y1)))
            .collect::<Result<Vec<_>>>()?;
        layers.push(LefLayerGeometries {
            layer_name: name.to_string(),
            geometries,
            ..Default::default()
        });
    }
    Ok(layers)
}

// ----------------------------------------------------------------------------
// Pin metal
// ----------------------------------------------------------------------------

/// Indices of the shapes under the port's labels, grown by every shape of the
/// same layer that overlaps or abuts one already taken
fn port_metal(cell: &Cell, port: &str, metal: &[Shape]) -> Result<Vec<usize>> {
    let labels: Vec<_> = cell.labels.iter().filter(|l| l.net == port).collect();
    if labels.is_empty() {
        return Err(Error::parameter(
            "port",
            format!("{port} of {} has no label", cell.name),
        ));
    }

    let mut taken = vec![false; metal.len()];
    let mut pending = Vec::new();
    for label in labels {
        let seeds: Vec<usize> = (0..metal.len())
            .filter(|&i| metal[i].layer == label.layer && metal[i].rect.contains_point(label.at))
            .collect();
        if seeds.is_empty() {
            return Err(Error::parameter(
                "port",
                format!(
                    "label of {port} in {} touches no {:?} shape",
                    cell.name, label.layer
                ),
            ));
        }
        for i in seeds {
            if !taken[i] {
                taken[i] = true;
                pending.push(i);
            }
        }
    }

    while let Some(i) = pending.pop() {
        for j in 0..metal.len() {
            if !taken[j]
                && metal[j].layer == metal[i].layer
                && metal[j].rect.touches(&metal[i].rect)
            {
                taken[j] = true;
                pending.push(j);
            }
        }
    }
    Ok((0..metal.len()).filter(|&i| taken[i]).collect())
}

fn pin_use(port: &str) -> LefPinUse {
    if port.starts_with("VDD") {
        LefPinUse::Power
    } else if port.starts_with("VSS") {
        LefPinUse::Ground
    } else {
        LefPinUse::Signal
    }
}

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

/// One MACRO of class BLOCK, sized by the boundary, each pin on the metal of its
/// own net and every other metal shape under OBS
pub fn library(cell: &Cell) -> Result<LefLibrary> {
    if cell.name.is_empty() || cell.name.chars().any(|c| c.is_whitespace() || c == ';') {
        return Err(Error::parameter(
            "cell",
            format!("'{}' is not a LEF macro name", cell.name),
        ));
    }
    let boundary = cell
        .boundary
        .ok_or_else(|| Error::parameter("boundary", format!("{} has no boundary", cell.name)))?;
    if boundary.x0 != 0 || boundary.y0 != 0 {
        return Err(Error::parameter(
            "boundary",
            format!(
                "{} starts at ({}, {}) nm, not at the origin",
                cell.name, boundary.x0, boundary.y0
            ),
        ));
    }

    let metal: Vec<Shape> = cell
        .flat_shapes()
        .into_iter()
        .filter(|s| layer_name(s.layer).is_some())
        .collect();

    // Pins
    let mut owner: Vec<Option<&str>> = vec![None; metal.len()];
    let mut pins = Vec::new();
    for port in &cell.ports {
        let indices = port_metal(cell, port, &metal)?;
        for &i in &indices {
            if let Some(other) = owner[i] {
                return Err(Error::parameter(
                    "port",
                    format!(
                        "{other} and {port} of {} share {:?} metal (shorted)",
                        cell.name, metal[i].layer
                    ),
                ));
            }
            owner[i] = Some(port);
        }
        let shapes: Vec<&Shape> = indices.iter().map(|&i| &metal[i]).collect();
        pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort {
                class: None,
                layers: layer_geometries(cell, &shapes)?,
            }],
            direction: Some(LefPinDirection::Inout),
            use_: Some(pin_use(port)),
            ..Default::default()
        });
    }

    // Obstructions
    let others: Vec<&Shape> = metal
        .iter()
        .zip(&owner)
        .filter(|(_, owner)| owner.is_none())
        .map(|(shape, _)| shape)
        .collect();

    let origin = point(cell, 0, 0)?;
    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(origin.clone()),
        orient: Unsupported,
    });
    lef_macro.origin = Some(origin);
    lef_macro.size = Some((
        microns(cell, boundary.width())?,
        microns(cell, boundary.height())?,
    ));
    lef_macro.pins = pins;
    lef_macro.obs = layer_geometries(cell, &others)?;

    let database_microns = LefDbuPerMicron::try_new(LefDecimal::new(DATABASE_MICRONS, 0))
        .map_err(|e| Error::Io(format!("LEF units: {e:?}")))?;
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.units = Some(LefUnits {
        database_microns: Some(database_microns),
        ..Default::default()
    });
    library.macros.push(lef_macro);
    Ok(library)
}

/// The library as LEF text
pub fn text(cell: &Cell) -> Result<String> {
    let text = library(cell)?
        .to_string()
        .map_err(|e| Error::Io(format!("LEF of {}: {e:?}", cell.name)))?;

    // lef21 0.2 ends the MACRO statement with a semicolon, which LEF readers
    // (lef21's own among them) refuse, so it is taken off here.
    let written = format!("MACRO {} ; \n", cell.name);
    if !text.contains(&written) {
        return Err(Error::Io(format!(
            "LEF of {}: no MACRO statement in the written text",
            cell.name
        )));
    }
    Ok(text.replacen(&written, &format!("MACRO {}\n", cell.name), 1))
}
