// ============================================================================
// gds.rs                 GDS through gds21
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};

/// Fixed dates, so that the same description always gives the same bytes
fn dates() -> GdsDateTimes {
    let stamp = NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .unwrap_or_default();
    GdsDateTimes {
        modified: stamp,
        accessed: stamp,
    }
}

fn point(x: i64, y: i64) -> Result<GdsPoint> {
    let x = i32::try_from(x).map_err(|_| Error::Io(format!("coordinate {x} nm overflows GDS")))?;
    let y = i32::try_from(y).map_err(|_| Error::Io(format!("coordinate {y} nm overflows GDS")))?;
    Ok(GdsPoint::new(x, y))
}

/// One structure per cell, the top last, labels on the metal of each port, database unit 1 nm
pub fn library(top: &Cell) -> Result<GdsLibrary> {
    let mut library = GdsLibrary::new(top.name.clone());
    library.dates = dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    for cell in top.hierarchy() {
        let mut structure = GdsStruct::new(cell.name.clone());
        structure.dates = dates();
        for shape in &cell.shapes {
            let (layer, datatype) = shape.layer.gds();
            let r = shape.rect;
            let xy = vec![
                point(r.x0, r.y0)?,
                point(r.x1, r.y0)?,
                point(r.x1, r.y1)?,
                point(r.x0, r.y1)?,
                point(r.x0, r.y0)?,
            ];
            structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer,
                datatype,
                xy,
                ..Default::default()
            }));
        }
        for label in &cell.labels {
            let (layer, texttype) = label
                .layer
                .label_gds()
                .ok_or_else(|| Error::Io(format!("{:?} carries no labels", label.layer)))?;
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.net.clone(),
                layer,
                texttype,
                xy: point(label.at.x, label.at.y)?,
                ..Default::default()
            }));
        }
        for instance in &cell.instances {
            let (reflected, angle) = instance.transform.strans();
            let strans = if reflected || angle != 0.0 {
                Some(GdsStrans {
                    reflected,
                    abs_mag: false,
                    abs_angle: false,
                    mag: None,
                    angle: Some(angle),
                })
            } else {
                None
            };
            structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.name.clone(),
                xy: point(instance.transform.offset.x, instance.transform.offset.y)?,
                strans,
                ..Default::default()
            }));
        }
        library.structs.push(structure);
    }
    Ok(library)
}

pub fn bytes(top: &Cell) -> Result<Vec<u8>> {
    let mut bytes = Vec::new();
    library(top)?
        .write(&mut bytes)
        .map_err(|e| Error::Io(format!("GDS of {}: {e:?}", top.name)))?;
    Ok(bytes)
}
