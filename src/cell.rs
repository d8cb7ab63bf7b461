// ============================================================================
// cell.rs                One cell: shapes, labels, devices and nets
// ============================================================================

use crate::error::{Error, Result};
use crate::geometry::{Point, Rect, Transform};
use crate::sky130::{Device, Layer};

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port's label, placed on a drawn shape of its layer in the top cell
#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub net: String,
    pub layer: Layer,
    pub at: Point,
}

/// One finger of a kit transistor, written as one X line
#[derive(Debug, Clone, PartialEq)]
pub struct Mos {
    pub name: String,
    pub device: Device,
    pub width: i64,
    pub length: i64,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
}

/// A placed child cell with the nets on its ports, in port order
#[derive(Debug, Clone)]
pub struct Instance {
    pub name: String,
    pub cell: Box<Cell>,
    pub transform: Transform,
    pub nets: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub devices: Vec<Mos>,
    pub instances: Vec<Instance>,
    pub boundary: Option<Rect>,
}

impl Cell {
    pub fn new(name: &str, ports: &[&str]) -> Self {
        Cell {
            name: name.to_string(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            shapes: Vec::new(),
            labels: Vec::new(),
            devices: Vec::new(),
            instances: Vec::new(),
            boundary: None,
        }
    }

    /// Adds a rectangle, refusing one off the grid or of no area
    pub fn rect(&mut self, layer: Layer, rect: Rect) -> Result<()> {
        if !rect.is_on_grid() {
            let value_nm = [rect.x0, rect.y0, rect.x1, rect.y1]
                .into_iter()
                .find(|v| v % 5 != 0)
                .unwrap_or(0);
            return Err(Error::OffGrid {
                what: format!("{layer:?} edge in {}", self.name),
                value_nm,
            });
        }
        if rect.width() <= 0 || rect.height() <= 0 {
            return Err(Error::parameter(
                "shape",
                format!("{layer:?} rectangle of no area in {}", self.name),
            ));
        }
        self.shapes.push(Shape { layer, rect });
        Ok(())
    }

    /// Labels a port on a shape that must already be drawn on the layer
    pub fn label(&mut self, net: &str, layer: Layer, at: Point) -> Result<()> {
        if !self.ports.iter().any(|p| p == net) {
            return Err(Error::parameter(
                "label",
                format!("{net} is not a port of {}", self.name),
            ));
        }
        if layer.label_gds().is_none() {
            return Err(Error::parameter(
                "label",
                format!("{layer:?} carries no labels"),
            ));
        }
        if !self
            .shapes
            .iter()
            .any(|s| s.layer == layer && s.rect.contains_point(at))
        {
            return Err(Error::parameter(
                "label",
                format!("{net} is not on a drawn {layer:?} shape"),
            ));
        }
        self.labels.push(Label {
            net: net.to_string(),
            layer,
            at,
        });
        Ok(())
    }

    pub fn device(&mut self, mos: Mos) {
        self.devices.push(mos);
    }

    /// Shapes of this cell and its children, in this cell's coordinates
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut shapes = self.shapes.clone();
        for instance in &self.instances {
            for shape in instance.cell.flat_shapes() {
                shapes.push(Shape {
                    layer: shape.layer,
                    rect: instance.transform.apply_rect(&shape.rect),
                });
            }
        }
        shapes
    }

    /// Bounding box of every drawn shape
    pub fn bbox(&self) -> Option<Rect> {
        let shapes = self.flat_shapes();
        Rect::bounding(
            shapes
                .iter()
                .filter(|s| s.layer != Layer::Boundary)
                .map(|s| &s.rect),
        )
    }

    /// Bounding box of this cell's own shapes on one layer, such as a part's well
    pub fn layer_bbox(&self, layer: Layer) -> Option<Rect> {
        Rect::bounding(
            self.shapes
                .iter()
                .filter(|s| s.layer == layer)
                .map(|s| &s.rect),
        )
    }

    /// Where the first label of a net stands
    pub fn label_at(&self, net: &str) -> Option<Point> {
        self.labels.iter().find(|l| l.net == net).map(|l| l.at)
    }

    /// Moves every shape, label and child of this cell by (dx, dy)
    pub fn translate(&mut self, dx: i64, dy: i64) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for label in &mut self.labels {
            label.at = Point::new(label.at.x + dx, label.at.y + dy);
        }
        for instance in &mut self.instances {
            let offset = instance.transform.offset;
            instance.transform.offset = Point::new(offset.x + dx, offset.y + dy);
        }
        if let Some(boundary) = self.boundary {
            self.boundary = Some(boundary.translate(dx, dy));
        }
    }

    /// Takes the shapes and devices of a part drawn apart, moved by (dx, dy); its labels are dropped
    pub fn absorb(&mut self, part: Cell, dx: i64, dy: i64) {
        for shape in part.shapes {
            self.shapes.push(Shape {
                layer: shape.layer,
                rect: shape.rect.translate(dx, dy),
            });
        }
        self.devices.extend(part.devices);
    }

    /// Takes a part drawn apart, moved by (dx, dy): its devices are renamed with `prefix` and
    /// their nets renamed by `nets` (part net, net here), others kept. A map that names a net
    /// other than a port of the part is refused. Returns the part's labels, moved, with the
    /// part's own net names, for the routes that reach them.
    pub fn place(
        &mut self,
        part: Cell,
        dx: i64,
        dy: i64,
        prefix: &str,
        nets: &[(&str, &str)],
    ) -> Result<Vec<Label>> {
        check_net_map(&part, nets)?;
        let rename = |net: &str| rename(nets, net);
        let labels = part
            .labels
            .iter()
            .map(|l| Label {
                net: l.net.clone(),
                layer: l.layer,
                at: Point::new(l.at.x + dx, l.at.y + dy),
            })
            .collect();
        for shape in part.shapes.iter().filter(|s| s.layer != Layer::Boundary) {
            self.shapes.push(Shape {
                layer: shape.layer,
                rect: shape.rect.translate(dx, dy),
            });
        }
        for mos in part.devices {
            self.devices.push(Mos {
                name: format!("{prefix}{}", mos.name),
                drain: rename(&mos.drain),
                gate: rename(&mos.gate),
                source: rename(&mos.source),
                body: rename(&mos.body),
                ..mos
            });
        }
        Ok(labels)
    }

    /// Moves the cell so that its bounding box starts at the origin, then draws
    /// that box on prBoundary as the cell's boundary
    pub fn close_boundary(&mut self) -> Result<Rect> {
        let bbox = self
            .bbox()
            .ok_or_else(|| Error::parameter("cell", format!("{} has no shapes", self.name)))?;
        self.translate(-bbox.x0, -bbox.y0);
        let bbox = bbox.translate(-bbox.x0, -bbox.y0);
        self.boundary = Some(bbox);
        self.shapes.retain(|s| s.layer != Layer::Boundary);
        self.rect(Layer::Boundary, bbox)?;
        Ok(bbox)
    }

    pub fn area_nm2(&self) -> i64 {
        self.boundary.map(|b| b.area()).unwrap_or(0)
    }

    /// Every child cell once, deepest first, then this cell
    pub fn hierarchy(&self) -> Vec<&Cell> {
        let mut cells: Vec<&Cell> = Vec::new();
        for instance in &self.instances {
            for child in instance.cell.hierarchy() {
                if !cells.iter().any(|c| c.name == child.name) {
                    cells.push(child);
                }
            }
        }
        cells.push(self);
        cells
    }
}

/// The name that `net` of a part takes where it is placed: its entry in the net map, or
/// its own name
pub fn rename(nets: &[(&str, &str)], net: &str) -> String {
    nets.iter()
        .find(|(from, _)| *from == net)
        .map_or(net.to_string(), |(_, to)| to.to_string())
}

/// Refuses a net map that renames a net other than a port of the part. Inner nets keep
/// the names that the part gives them, so an entry for one is a mistake.
pub fn check_net_map(part: &Cell, nets: &[(&str, &str)]) -> Result<()> {
    for (from, _) in nets {
        if !part.ports.iter().any(|p| p == from) {
            return Err(Error::parameter(
                "nets",
                format!("{from} is not a port of {}", part.name),
            ));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn refuses_off_grid_rectangle() {
        let mut cell = Cell::new("t", &["A"]);
        assert!(matches!(
            cell.rect(Layer::Met1, Rect::new(0, 0, 143, 200)),
            Err(Error::OffGrid { value_nm: 143, .. })
        ));
        assert!(cell.rect(Layer::Met1, Rect::new(0, 0, 140, 200)).is_ok());
    }

    #[test]
    fn net_map_renames_only_ports() {
        let mut part = Cell::new("part", &["A"]);
        part.rect(Layer::Met1, Rect::new(0, 0, 200, 200)).unwrap();
        let mut cell = Cell::new("top", &[]);
        assert!(cell.place(part.clone(), 0, 0, "P_", &[("A", "B")]).is_ok());
        let refused = cell.place(part, 0, 0, "Q_", &[("INNER", "B")]);
        assert_eq!(
            refused.unwrap_err().to_string(),
            "parameter nets: INNER is not a port of part"
        );
    }

    #[test]
    fn label_needs_port_and_shape() {
        let mut cell = Cell::new("t", &["A"]);
        cell.rect(Layer::Met1, Rect::new(0, 0, 200, 200)).unwrap();
        assert!(cell.label("A", Layer::Met1, Point::new(100, 100)).is_ok());
        assert!(cell.label("B", Layer::Met1, Point::new(100, 100)).is_err());
        assert!(cell.label("A", Layer::Met2, Point::new(100, 100)).is_err());
        assert!(cell.label("A", Layer::Met1, Point::new(300, 100)).is_err());
    }
}
