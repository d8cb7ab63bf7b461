// ============================================================================
// place.rs               Parts at chosen places, columns over them
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{Orientation, Point, Rect, Transform};
use crate::route::{strap, via1, via2};
use crate::sky130::rules::*;
use crate::sky130::Layer;

/// Half the width of a metal 3 column, as wide as a via2 landing
pub const HALF_COLUMN: i64 = VIA2_SIZE / 2 + MET3_ENCLOSE_VIA2;
/// Least distance between two columns of different nets
pub const COLUMN_PITCH: i64 = 2 * HALF_COLUMN + MET3_SPACE;
/// Distance from a via1 on a metal 1 pin to the via2 of its column
const VIA_OFFSET: i64 = 400;
/// Distance between the two vias of a supply joint
const SUPPLY_VIA_STEP: i64 = 400;
/// Least height of a column, for the metal 3 area rule (m3.6)
const COLUMN_MIN_RISE: i64 = 400;

/// A labelled shape of a placed part, with the net it has here
#[derive(Debug, Clone)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A placed part: its outline and its pins
#[derive(Debug, Clone)]
pub struct Placed {
    pub bbox: Rect,
    pub pins: Vec<Pin>,
}

impl Placed {
    /// The pin of `net` on `layer`
    pub fn pin(&self, net: &str, layer: Layer) -> Result<Pin> {
        self.pins
            .iter()
            .find(|p| p.net == net && p.layer == layer)
            .cloned()
            .ok_or_else(|| Error::parameter("floor", format!("no {net} pin on {layer:?}")))
    }
}

/// A metal 3 column of one net
#[derive(Debug, Clone)]
struct Column {
    net: String,
    x: i64,
    bottom: i64,
    top: i64,
}

/// Parts placed where the caller puts them, turned if asked. Pins join metal 3 columns that
/// run over the parts, and the columns meet metal 2 tracks that carry the port labels.
/// Every routed metal 2 shape is checked against the parts' metal 2 of other nets.
pub struct Floor {
    cell: Cell,
    supplies: Vec<String>,
    pins: Vec<Pin>,
    blocked: Vec<Rect>,
    routes: Vec<(String, Rect)>,
    columns: Vec<Column>,
}

/// The shape under a label: the widest of its layer that holds the point
fn pin_shape(part: &Cell, layer: Layer, at: Point) -> Option<Rect> {
    part.shapes
        .iter()
        .filter(|s| s.layer == layer && s.rect.contains_point(at))
        .map(|s| s.rect)
        .max_by_key(|r| r.area())
}

/// The part turned a quarter anticlockwise, its box at the origin
pub fn turn(part: Cell) -> Result<Cell> {
    let quarter = Transform {
        orientation: Orientation::R90,
        offset: Point::new(0, 0),
    };
    let ports: Vec<&str> = part.ports.iter().map(|p| p.as_str()).collect();
    let mut turned = Cell::new(&part.name, &ports);
    for shape in part.shapes.iter().filter(|s| s.layer != Layer::Boundary) {
        turned.rect(shape.layer, quarter.apply_rect(&shape.rect))?;
    }
    for label in &part.labels {
        let at = quarter.apply(label.at);
        turned.labels.push(crate::cell::Label {
            at,
            ..label.clone()
        });
    }
    turned.devices = part.devices;
    turned.close_boundary()?;
    Ok(turned)
}

/// Where a via1 on a metal 1 pad or short rail stands for a column at `x`: as near the
/// column as the landing allows, but clear of the column's via2
fn pad_via(r: &Rect, x: i64) -> Option<i64> {
    let half = if r.width() > r.height() {
        VIA_SIZE / 2 + MET1_ENCLOSE_VIA_END
    } else {
        VIA_SIZE / 2 + MET1_ENCLOSE_VIA
    };
    let (low, high) = (r.x0 + half, r.x1 - half);
    let grid = |v: i64| v.div_euclid(5) * 5;
    [
        grid(r.centre().x),
        low,
        high,
        x - VIA_OFFSET,
        x + VIA_OFFSET,
    ]
    .into_iter()
    .filter(|v| *v >= low && *v <= high && (v - x).abs() >= VIA_OFFSET)
    .min_by_key(|v| (v - x).abs())
}

/// Distance between two rectangles, zero when they touch or overlap
fn gap(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    dx.max(dy)
}

impl Floor {
    pub fn new(cell: Cell, supplies: &[&str]) -> Self {
        Floor {
            cell,
            supplies: supplies.iter().map(|s| s.to_string()).collect(),
            pins: Vec::new(),
            blocked: Vec::new(),
            routes: Vec::new(),
            columns: Vec::new(),
        }
    }

    /// Places `part` with the lower left corner of its box at (x, y), its devices renamed
    /// by `prefix` and its nets by `nets`
    pub fn place(
        &mut self,
        part: Cell,
        x: i64,
        y: i64,
        prefix: &str,
        nets: &[(&str, &str)],
    ) -> Result<Placed> {
        let bbox = part
            .bbox()
            .ok_or_else(|| Error::parameter("floor", format!("{} has no shapes", part.name)))?;
        let (dx, dy) = (x - bbox.x0, y - bbox.y0);
        let rename = |net: &str| -> String {
            nets.iter()
                .find(|(from, _)| *from == net)
                .map_or(net.to_string(), |(_, to)| to.to_string())
        };
        let mut pins = Vec::new();
        for label in &part.labels {
            let rect = pin_shape(&part, label.layer, label.at).ok_or_else(|| {
                Error::parameter(
                    "floor",
                    format!(
                        "{} of {} has no shape under its label",
                        label.net, part.name
                    ),
                )
            })?;
            pins.push(Pin {
                net: rename(&label.net),
                layer: label.layer,
                rect: rect.translate(dx, dy),
            });
        }
        self.blocked.extend(
            part.shapes
                .iter()
                .filter(|s| s.layer == Layer::Met2)
                .map(|s| s.rect.translate(dx, dy)),
        );
        self.cell.place(part, dx, dy, prefix, nets)?;
        self.pins.extend(pins.iter().cloned());
        Ok(Placed {
            bbox: bbox.translate(dx, dy),
            pins,
        })
    }

    fn route(&mut self, net: &str, layer: Layer, rect: Rect) -> Result<()> {
        match layer {
            Layer::Met2 => strap(&mut self.cell, layer, rect)?,
            _ => {
                self.cell.rect(layer, rect)?;
                rect
            }
        };
        if layer == Layer::Met2 {
            self.routes.push((net.to_string(), rect));
        }
        Ok(())
    }

    /// A via1 whose metal 1 landing lies along a pad wider than tall when `across`
    fn via1(&mut self, net: &str, x: i64, y: i64, across: bool) -> Result<()> {
        let cut = if across {
            let cut = Rect::centred(x, y, VIA_SIZE, VIA_SIZE);
            self.cell.rect(Layer::Via, cut)?;
            self.cell.rect(
                Layer::Met1,
                cut.expand_xy(MET1_ENCLOSE_VIA_END, MET1_ENCLOSE_VIA),
            )?;
            self.cell.rect(
                Layer::Met2,
                cut.expand_xy(MET2_ENCLOSE_VIA_END, MET2_ENCLOSE_VIA),
            )?;
            cut
        } else {
            via1(&mut self.cell, x, y)?
        };
        self.routes.push((
            net.to_string(),
            cut.expand_xy(MET2_ENCLOSE_VIA_END, MET2_ENCLOSE_VIA),
        ));
        Ok(())
    }

    fn via2(&mut self, net: &str, x: i64, y: i64) -> Result<()> {
        let cut = via2(&mut self.cell, x, y)?;
        self.routes
            .push((net.to_string(), cut.expand(MET2_ENCLOSE_VIA2)));
        Ok(())
    }

    fn reach(&mut self, net: &str, x: i64, y: i64) {
        match self.columns.iter_mut().find(|c| c.net == net && c.x == x) {
            Some(column) => {
                column.bottom = column.bottom.min(y);
                column.top = column.top.max(y);
            }
            None => self.columns.push(Column {
                net: net.to_string(),
                x,
                bottom: y,
                top: y,
            }),
        }
    }

    /// Joins `pin` to the column of its net at `x`, at height `y` or, if none is given, at
    /// the pin's middle. A metal 2 pin is carried out to the column on metal 2 when the
    /// column misses it; a metal 1 pin takes a via1 beside the column's via2, or two on a
    /// supply rail.
    pub fn drop(&mut self, pin: &Pin, x: i64, y: Option<i64>) -> Result<()> {
        let net = pin.net.clone();
        let r = pin.rect;
        let y = y.unwrap_or(r.centre().y);
        match pin.layer {
            Layer::Met2 => {
                if y - HALF_COLUMN < r.y0 && r.height() >= 2 * HALF_COLUMN
                    || y + HALF_COLUMN > r.y1 && r.height() >= 2 * HALF_COLUMN
                {
                    return Err(Error::parameter(
                        "floor",
                        format!("{net} is joined off its pin"),
                    ));
                }
                let inside = x - HALF_COLUMN >= r.x0 && x + HALF_COLUMN <= r.x1;
                if !inside {
                    let half = (r.height() / 2).clamp(HALF_COLUMN, TRACK_HALF);
                    let (x0, x1) = if x < r.x0 {
                        (x - HALF_COLUMN, r.x0 + MET2_WIDTH)
                    } else {
                        (r.x1 - MET2_WIDTH, x + HALF_COLUMN)
                    };
                    self.route(&net, Layer::Met2, Rect::new(x0, y - half, x1, y + half))?;
                }
            }
            Layer::Met1 => {
                let wide = r.width() > 4 * VIA_OFFSET;
                let supply = self.supplies.contains(&net);
                let vias: Vec<i64> = if wide && x > r.x0 + VIA_OFFSET && x < r.x1 - VIA_OFFSET {
                    if supply {
                        vec![x - SUPPLY_VIA_STEP, x + SUPPLY_VIA_STEP]
                    } else {
                        vec![x - VIA_OFFSET]
                    }
                } else if (r.centre().x - x).abs() >= VIA_OFFSET {
                    vec![r.centre().x]
                } else {
                    // a pad or a short rail under its column: one via as near as the landing allows
                    let via = pad_via(&r, x).ok_or_else(|| {
                        Error::parameter("floor", format!("the column of {net} stands on its pad"))
                    })?;
                    vec![via]
                };
                let across = r.width() > r.height();
                for vx in &vias {
                    self.via1(&net, *vx, y, across)?;
                }
                let low = vias.iter().copied().chain([x]).min().unwrap_or(x);
                let high = vias.iter().copied().chain([x]).max().unwrap_or(x);
                self.route(
                    &net,
                    Layer::Met2,
                    Rect::new(
                        low - HALF_COLUMN,
                        y - HALF_COLUMN,
                        high + HALF_COLUMN,
                        y + HALF_COLUMN,
                    ),
                )?;
            }
            layer => {
                return Err(Error::parameter(
                    "floor",
                    format!("{net} is labelled on {layer:?}"),
                ))
            }
        }
        self.via2(&net, x, y)?;
        self.reach(&net, x, y);
        Ok(())
    }

    /// Places parts one above another from (x, y), `gap` apart, and joins every pin to a
    /// column of its net over the stack. Nets with no track end at their highest pin, so
    /// that nets one above the other share a column; nets in `tracked` climb on. A metal 1
    /// pin of `bus` on the lowest part is left to the caller. Returns the stack's outline.
    pub fn stack(
        &mut self,
        parts: Vec<(Cell, String)>,
        x: i64,
        y: i64,
        gap: i64,
        tracked: &[&str],
        bus: &str,
    ) -> Result<Rect> {
        let mut floor = y;
        let mut pins: Vec<Pin> = Vec::new();
        let mut outline: Option<Rect> = None;
        let mut below_well: Option<Rect> = None;
        for (level, (part, prefix)) in parts.into_iter().enumerate() {
            let well = Rect::bounding(
                part.shapes
                    .iter()
                    .filter(|s| s.layer == Layer::Nwell)
                    .map(|s| &s.rect),
            );
            let origin = part
                .bbox()
                .ok_or_else(|| Error::parameter("floor", format!("{} has no shapes", part.name)))?;
            let placed = self.place(part, x, floor, &prefix, &[])?;
            let well =
                well.map(|w| w.translate(placed.bbox.x0 - origin.x0, placed.bbox.y0 - origin.y0));

            // wells of stacked pfets closer than the well spacing are joined into one
            if let (Some(low), Some(high)) = (below_well, well) {
                let (x0, x1) = (low.x0.max(high.x0), low.x1.min(high.x1));
                if x1 - x0 >= NWELL_WIDTH && high.y0 > low.y1 {
                    self.cell
                        .rect(Layer::Nwell, Rect::new(x0, low.y1, x1, high.y0))?;
                }
            }
            below_well = well;
            pins.extend(
                placed
                    .pins
                    .into_iter()
                    .filter(|p| !(level == 0 && p.net == bus && p.layer == Layer::Met1)),
            );
            outline = Some(outline.map_or(placed.bbox, |o| o.union(&placed.bbox)));
            floor = placed.bbox.y1 + gap;
        }
        let outline =
            outline.ok_or_else(|| Error::parameter("floor", "a stack needs at least one part"))?;

        // one column a net, shared by nets whose spans do not meet
        let mut nets: Vec<(String, i64, i64)> = Vec::new();
        for pin in &pins {
            let y = pin.rect.centre().y;
            match nets.iter_mut().find(|(n, _, _)| *n == pin.net) {
                Some(span) => {
                    span.1 = span.1.min(y);
                    span.2 = span.2.max(y);
                }
                None => nets.push((pin.net.clone(), y, y)),
            }
        }
        for span in &mut nets {
            if tracked.contains(&span.0.as_str()) {
                span.2 = i64::MAX / 4;
            }
        }
        nets.sort_by_key(|(_, bottom, _)| *bottom);
        let mut slots: Vec<i64> = Vec::new();
        for (net, bottom, top) in &nets {
            let fits = |slot: usize| -> bool {
                let column_x = x + FIRST_SLOT + slot as i64 * COLUMN_PITCH_SLOT;
                pins.iter()
                    .filter(|p| {
                        p.net == *net && p.layer == Layer::Met1 && p.rect.width() <= 4 * VIA_OFFSET
                    })
                    .all(|p| pad_via(&p.rect, column_x).is_some())
            };
            let slot = (0..MAX_SLOTS)
                .find(|k| (*k >= slots.len() || slots[*k] + SLOT_CLEAR < *bottom) && fits(*k))
                .ok_or_else(|| {
                    Error::parameter("floor", format!("no column of the stack can take {net}"))
                })?;
            while slots.len() <= slot {
                slots.push(i64::MIN / 4);
            }
            slots[slot] = *top;
            let column_x = x + FIRST_SLOT + slot as i64 * COLUMN_PITCH_SLOT;
            for pin in pins.iter().filter(|p| p.net == *net) {
                self.drop(pin, column_x, None)?;
            }
        }
        let columns_x1 = x + FIRST_SLOT + slots.len() as i64 * COLUMN_PITCH_SLOT;
        Ok(Rect::new(
            outline.x0,
            outline.y0,
            outline.x1.max(columns_x1),
            outline.y1,
        ))
    }

    /// A via1 in the middle of a metal 1 pad, for a track drawn over it
    pub fn tie(&mut self, pin: &Pin) -> Result<()> {
        let centre = pin.rect.centre();
        let across = pin.rect.width() > pin.rect.height();
        self.via1(&pin.net.clone(), centre.x, centre.y, across)
    }

    /// A metal 2 track of `net` from x0 to x1; every column of the net that it crosses
    /// ends on it with a via2, or two on a supply track, and a port is labelled on it
    pub fn track(&mut self, net: &str, y0: i64, height: i64, x0: i64, x1: i64) -> Result<Rect> {
        let rect = Rect::new(x0, y0, x1, y0 + height);
        self.route(net, Layer::Met2, rect)?;
        let centre = rect.centre().y;
        let xs: Vec<i64> = self
            .columns
            .iter()
            .filter(|c| c.net == net && c.x - HALF_COLUMN >= x0 && c.x + HALF_COLUMN <= x1)
            .map(|c| c.x)
            .collect();
        for x in xs {
            if height >= 2 * SUPPLY_VIA_STEP {
                self.via2(net, x, centre - SUPPLY_VIA_STEP / 2)?;
                self.via2(net, x, centre + SUPPLY_VIA_STEP / 2)?;
                self.reach(net, x, centre + SUPPLY_VIA_STEP / 2);
                self.reach(net, x, centre - SUPPLY_VIA_STEP / 2);
            } else {
                self.via2(net, x, centre)?;
                self.reach(net, x, centre);
            }
        }
        if self.cell.ports.iter().any(|p| p == net) {
            self.cell.label(net, Layer::Met2, rect.centre())?;
        }
        Ok(rect)
    }

    /// Metal 1 of `net`, such as a bus joining rails
    pub fn metal1(&mut self, net: &str, rect: Rect) -> Result<()> {
        self.route(net, Layer::Met1, rect)
    }

    /// Metal 2 of `net`, such as a strap carried on as a track
    pub fn metal2(&mut self, net: &str, rect: Rect) -> Result<()> {
        self.route(net, Layer::Met2, rect)
    }

    /// The leftmost column of `net`
    pub fn column_x0(&self, net: &str) -> Option<i64> {
        self.columns
            .iter()
            .filter(|c| c.net == net)
            .map(|c| c.x)
            .min()
    }

    /// Labels a port on a drawn shape
    pub fn label(&mut self, net: &str, layer: Layer, at: Point) -> Result<()> {
        self.cell.label(net, layer, at)
    }

    /// The net that a part's metal 2 shape is on, if it touches a pin
    fn owner(&self, rect: &Rect) -> Option<&str> {
        self.pins
            .iter()
            .filter(|p| p.layer == Layer::Met2)
            .find(|p| gap(&p.rect, rect) == 0 && p.rect.overlaps(rect) || p.rect.contains(rect))
            .map(|p| p.net.as_str())
    }

    /// Checks the routed metal 2 and the columns, draws the columns and closes the cell
    pub fn finish(mut self) -> Result<Cell> {
        for (net, rect) in &self.routes {
            for part in &self.blocked {
                if gap(rect, part) < MET2_SPACE && self.owner(part) != Some(net.as_str()) {
                    return Err(Error::rule(
                        "m2.2",
                        format!("metal 2 of {net} at {rect:?} meets a part's {part:?}"),
                    ));
                }
            }
            for (other, shape) in &self.routes {
                if other != net && gap(rect, shape) < MET2_SPACE {
                    return Err(Error::rule(
                        "m2.2",
                        format!("metal 2 of {net} at {rect:?} meets {other} at {shape:?}"),
                    ));
                }
            }
        }
        let spans: Vec<(String, Rect)> = self
            .columns
            .iter()
            .map(|c| {
                let top = c.top.max(c.bottom + COLUMN_MIN_RISE);
                (
                    c.net.clone(),
                    Rect::new(
                        c.x - HALF_COLUMN,
                        c.bottom - HALF_COLUMN,
                        c.x + HALF_COLUMN,
                        top + HALF_COLUMN,
                    ),
                )
            })
            .collect();
        for (k, (net, rect)) in spans.iter().enumerate() {
            for (other, shape) in &spans[k + 1..] {
                if other != net && gap(rect, shape) < MET3_SPACE {
                    return Err(Error::rule(
                        "m3.2",
                        format!("column of {net} at {rect:?} meets {other} at {shape:?}"),
                    ));
                }
            }
            strap(&mut self.cell, Layer::Met3, *rect)?;
        }
        self.cell.close_boundary()?;
        Ok(self.cell)
    }
}

/// First column of a stack from its left edge, and the step between its columns
const FIRST_SLOT: i64 = 400;
const COLUMN_PITCH_SLOT: i64 = 700;
/// Least height between the ends of two nets that share a column
const SLOT_CLEAR: i64 = 700;
/// Most columns over one stack
const MAX_SLOTS: usize = 32;

/// Half the height of a metal 2 run out of a strap
const TRACK_HALF: i64 = 200;
