// ============================================================================
// floor/mod.rs           Parts placed and joined to metal 3 columns
// ============================================================================

mod free;
mod row;
mod stack;

use crate::cell::{check_net_map, rename, Cell, Instance, Shape};
use crate::error::{Error, Result};
use crate::geometry::{Orientation, Point, Rect, Transform};
use crate::route::{strap, via1, via2};
use crate::sky130::rules::*;
use crate::sky130::Layer;

// ----------------------------------------------------------------------------
// Dimensions, nm
// ----------------------------------------------------------------------------

// channel
/// Heights of a track and of a supply track, which carries every current of the cell
pub const TRACK_HEIGHT: i64 = 400;
pub const SUPPLY_TRACK_HEIGHT: i64 = 1_200;
pub const TRACK_GAP: i64 = 400;
/// Room between the parts and the first track above them
pub const CHANNEL_MARGIN: i64 = 600;

// landings
/// Half the side of a via2 landing, on metal 2 and on metal 3
pub const HALF_LANDING: i64 = VIA2_SIZE / 2 + MET3_ENCLOSE_VIA2;
/// Half the width of metal 1 under a via1
pub const HALF_VIA1_LANDING: i64 = VIA_SIZE / 2 + MET1_ENCLOSE_VIA;
/// Distance between the two cuts of a supply joint
pub const SUPPLY_VIA_STEP: i64 = 400;
/// Distance from a via1 on a metal 1 pin to the via2 of its column
const VIA_OFFSET: i64 = 400;
/// Offset of each of the two via1 cuts on a rail from its column
const RAIL_VIA_OFFSET: i64 = 200;
/// Half the height of a metal 2 run out of a strap to its column
const RUN_HALF: i64 = 200;

// parts placed freely
/// A pin longer than this is a rail or strap, a shorter one a pad
const PAD_LENGTH: i64 = 1_000;
/// Least distance between landings along a standing rail or strap
const LANDING_STEP: i64 = 5_000;
/// Room between the tracks over the parts and the nearest landing
const BAND_CLEARANCE: i64 = 600;

// row and stacks
/// Room between a part and the first or last column of its gutter
pub const GUTTER_MARGIN: i64 = 600;
/// Step between the columns of a gutter or of a stack
pub const SLOT_PITCH: i64 = 700;
/// Room between parts stacked in a row, more than the spacing of two n-wells (nwell.2a)
pub const STACK_GAP: i64 = 1_500;
/// Room between stacked parts that have no n-well, whose boxes end at their implants
pub const STACK_GAP_SUBSTRATE: i64 = 400;
/// Least distance between landings of two nets in one gutter, so that a landing clears
/// the metal 2 that passes it to a column further out
const MIN_LANDING_STEP: i64 = HALF_LANDING + MET2_SPACE + TRACK_HEIGHT / 2;
/// First column of a stack from its left edge
const FIRST_SLOT: i64 = 400;
/// Least height between the ends of two nets that share a column of a stack
const SLOT_CLEAR: i64 = 700;
/// Most columns over one stack
const MAX_SLOTS: usize = 32;

const _: () = assert!(SLOT_PITCH >= 2 * HALF_LANDING + MET3_SPACE);
const _: () = assert!(2 * HALF_LANDING >= 2 * RAIL_VIA_OFFSET - VIA_SIZE);
const _: () = assert!(HALF_LANDING <= RUN_HALF);

/// Width, spacing and least length of the metal 3 columns. The bias has narrow columns
/// and the other cells columns as wide as a via2 landing.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Columns {
    /// Half the width of a column
    pub half: i64,
    /// Least distance between the columns of two nets
    pub pitch: i64,
    /// Least length between the lowest and the highest landing, for the area of metal 3
    pub rise: i64,
    /// Length of column beyond the lowest and the highest landing
    pub overhang: i64,
}

impl Columns {
    /// As wide as a via2 landing, so that a landing leaves no notch
    pub const LANDING: Columns = Columns {
        half: HALF_LANDING,
        pitch: 2 * HALF_LANDING + MET3_SPACE,
        rise: 400,
        overhang: HALF_LANDING,
    };

    /// At the least width of metal 3, a landing beside a column at the least pitch
    pub const NARROW: Columns = Columns {
        half: MET3_WIDTH / 2,
        pitch: HALF_LANDING + MET3_SPACE + MET3_WIDTH / 2,
        rise: 800,
        overhang: 0,
    };
}

const _: () = assert!(2 * Columns::NARROW.half >= MET3_WIDTH);

/// Least distance between the columns of two nets over parts placed freely
pub const COLUMN_PITCH: i64 = Columns::NARROW.pitch;

// ----------------------------------------------------------------------------
// Parts, pins and columns
// ----------------------------------------------------------------------------

/// A labelled shape of a placed part, with the net it has here
#[derive(Debug, Clone)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
    /// Name of the part that holds it
    pub part: String,
}

impl Pin {
    fn refusal(&self, what: &str) -> Error {
        Error::parameter("floor", format!("{} of {} {what}", self.net, self.part))
    }
}

/// A placed part: its box and its pins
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

/// A part on the floor, by its prefix, with the transform from its own coordinates
struct Part {
    name: String,
    prefix: String,
    bbox: Rect,
    transform: Transform,
}

/// A metal 3 column of one net
#[derive(Debug, Clone)]
struct Column {
    net: String,
    x: i64,
    bottom: i64,
    top: i64,
    /// Heights of its via2 cuts
    cuts: Vec<i64>,
    /// Whether it serves the parts that keep columns of their own
    apart: bool,
}

/// The shape under a label: the largest of its layer that holds the point, and of equal
/// ones the longest in either direction, since parts may be turned
pub fn pin_shape(shapes: &[Shape], layer: Layer, at: Point) -> Option<Rect> {
    shapes
        .iter()
        .filter(|s| s.layer == layer && s.rect.contains_point(at))
        .map(|s| s.rect)
        .max_by_key(|r| (r.area(), r.width().max(r.height())))
}

/// The part turned or mirrored, with its box at the origin. A part with children is
/// refused, because only its own shapes would follow.
pub fn oriented(part: &Cell, orientation: Orientation) -> Result<Cell> {
    if !part.instances.is_empty() {
        return Err(Error::parameter(
            "floor",
            format!("{} has children and cannot be turned", part.name),
        ));
    }
    let turn = Transform {
        orientation,
        offset: Point::new(0, 0),
    };
    let mut turned = part.clone();
    for shape in &mut turned.shapes {
        shape.rect = turn.apply_rect(&shape.rect);
    }
    for label in &mut turned.labels {
        label.at = turn.apply(label.at);
    }
    turned.boundary = None;
    turned.shapes.retain(|s| s.layer != Layer::Boundary);
    let bbox = turned
        .bbox()
        .ok_or_else(|| Error::parameter("floor", format!("{} has no shapes", part.name)))?;
    turned.translate(-bbox.x0, -bbox.y0);
    Ok(turned)
}

/// Distance between two rectangles, zero when they touch or overlap
fn gap(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    dx.max(dy)
}

/// Height of the track of `net`
fn track_height(supplies: &[String], net: &str) -> i64 {
    if supplies.iter().any(|n| n == net) {
        SUPPLY_TRACK_HEIGHT
    } else {
        TRACK_HEIGHT
    }
}

// ----------------------------------------------------------------------------
// Floor
// ----------------------------------------------------------------------------

/// Parts placed at chosen places and orientations, freely, in a row with gutters or in
/// stacks, or whole cells placed as instances. The pins of the parts are joined to metal 3
/// columns, which climb to metal 2 tracks that carry the port labels. Routed metal 2 is
/// checked against the parts' metal 2 of other nets, and the columns against each other.
pub struct Floor {
    cell: Cell,
    dimensions: Columns,
    supplies: Vec<String>,
    parts: Vec<Part>,
    pins: Vec<Pin>,
    /// Metal 2 and metal 3 of the parts
    blocked: Vec<Shape>,
    /// Metal 2 drawn by the floor, with its net
    routes: Vec<(String, Rect)>,
    columns: Vec<Column>,
    tracked: Vec<String>,
    /// Whether every pin is reached at the finish by a column over the parts
    over_parts: bool,
    /// Bottom of the first track, when the tracks run over the parts
    channel: Option<i64>,
    /// Heights that the tracks take over the parts, where no pin may land
    band: Option<(i64, i64)>,
    /// Parts whose pins share columns only among themselves
    apart: Vec<String>,
    /// Ports labelled at the column nearest an x, where their current enters
    feeds: Vec<(String, i64)>,
    row: Option<row::Row>,
}

impl Floor {
    pub fn new(cell: Cell, columns: Columns) -> Self {
        Floor {
            cell,
            dimensions: columns,
            supplies: Vec::new(),
            parts: Vec::new(),
            pins: Vec::new(),
            blocked: Vec::new(),
            routes: Vec::new(),
            columns: Vec::new(),
            tracked: Vec::new(),
            over_parts: false,
            channel: None,
            band: None,
            apart: Vec::new(),
            feeds: Vec::new(),
            row: None,
        }
    }

    /// Nets whose tracks are wide and joined by two vias a column
    pub fn supplies(mut self, nets: &[&str]) -> Self {
        self.supplies = nets.iter().map(|n| n.to_string()).collect();
        self
    }

    /// Every pin of a placed part is reached at the finish by a column that runs over the
    /// parts, so the parts need no gutters
    pub fn columns_over_parts(mut self) -> Self {
        self.over_parts = true;
        self
    }

    /// Tracks from height `y` up, over the parts instead of above them. The caller keeps
    /// that band clear of the parts' metal 2 and pins, and columns reach it from either side.
    pub fn channel(mut self, y: i64) -> Self {
        self.channel = Some(y);
        self
    }

    /// Parts whose pins take columns of their own, shared only among them, so that no
    /// current of another part flows up those columns
    pub fn own_columns(mut self, parts: &[&str]) -> Self {
        self.apart = parts.iter().map(|p| p.to_string()).collect();
        self
    }

    /// Labels the track of `net` at its column nearest `x` rather than in its middle, so
    /// that the supply enters beside the part that draws most of its current
    pub fn feed(mut self, net: &str, x: i64) -> Self {
        self.feeds.push((net.to_string(), x));
        self
    }

    // ------------------------------------------------------------------------
    // Placing
    // ------------------------------------------------------------------------

    /// Places `part`, turned by `orientation`, with the lower left corner of its box at
    /// `at`, its devices renamed by `prefix` and its nets by `nets`
    pub fn place(
        &mut self,
        part: Cell,
        orientation: Orientation,
        at: (i64, i64),
        prefix: &str,
        nets: &[(&str, &str)],
    ) -> Result<Placed> {
        check_net_map(&part, nets)?;
        let origin = part
            .bbox()
            .ok_or_else(|| Error::parameter("floor", format!("{} has no shapes", part.name)))?;
        let turned = Transform {
            orientation,
            offset: Point::new(0, 0),
        }
        .apply_rect(&origin);
        let part = oriented(&part, orientation)?;
        let bbox = part
            .bbox()
            .ok_or_else(|| Error::parameter("floor", format!("{} has no shapes", part.name)))?
            .translate(at.0, at.1);
        if let Some(other) = self.parts.iter().find(|p| p.bbox.overlaps(&bbox)) {
            return Err(Error::parameter(
                "floor",
                format!("{} overlaps {}", part.name, other.name),
            ));
        }

        let mut pins = Vec::new();
        for label in &part.labels {
            let rect = pin_shape(&part.shapes, label.layer, label.at).ok_or_else(|| {
                Error::parameter(
                    "floor",
                    format!(
                        "{} of {} has no shape under its label",
                        label.net, part.name
                    ),
                )
            })?;
            pins.push(Pin {
                net: rename(nets, &label.net),
                layer: label.layer,
                rect: rect.translate(at.0, at.1),
                part: part.name.clone(),
            });
        }
        self.block(&part.shapes, at);
        self.parts.push(Part {
            name: part.name.clone(),
            prefix: prefix.to_string(),
            bbox,
            transform: Transform {
                orientation,
                offset: Point::new(at.0 - turned.x0, at.1 - turned.y0),
            },
        });
        self.cell.place(part, at.0, at.1, prefix, nets)?;
        self.pins.extend(pins.iter().cloned());
        Ok(Placed { bbox, pins })
    }

    /// Places `cell` whole as the instance `name`, moved by `offset`, with `nets` on its
    /// ports in order. Its pins are its labelled ports.
    pub fn place_instance(
        &mut self,
        name: &str,
        cell: &Cell,
        offset: (i64, i64),
        nets: &[String],
    ) -> Result<Placed> {
        let outline = cell
            .boundary
            .or_else(|| cell.bbox())
            .ok_or_else(|| Error::parameter("floor", format!("{name} has no shapes")))?;
        let bbox = outline.translate(offset.0, offset.1);
        if let Some(other) = self.parts.iter().find(|p| p.bbox.overlaps(&bbox)) {
            return Err(Error::parameter(
                "floor",
                format!("{name} overlaps {}", other.name),
            ));
        }
        let shapes = cell.flat_shapes();
        let mut pins = Vec::new();
        for label in &cell.labels {
            let position = cell.ports.iter().position(|p| *p == label.net);
            let (Some(net), Some(rect)) = (
                position.and_then(|k| nets.get(k)),
                pin_shape(&shapes, label.layer, label.at),
            ) else {
                return Err(Error::parameter(
                    "floor",
                    format!("{} of {name} is no port on a drawn shape", label.net),
                ));
            };
            pins.push(Pin {
                net: net.clone(),
                layer: label.layer,
                rect: rect.translate(offset.0, offset.1),
                part: name.to_string(),
            });
        }
        self.block(&shapes, offset);
        self.parts.push(Part {
            name: name.to_string(),
            prefix: name.to_string(),
            bbox,
            transform: Transform::translate(offset.0, offset.1),
        });
        self.cell.instances.push(Instance {
            name: name.to_string(),
            cell: Box::new(cell.clone()),
            transform: Transform::translate(offset.0, offset.1),
            nets: nets.to_vec(),
        });
        self.pins.extend(pins.iter().cloned());
        Ok(Placed { bbox, pins })
    }

    /// Records the metal 2 and metal 3 of a part moved by `offset`
    fn block(&mut self, shapes: &[Shape], offset: (i64, i64)) {
        self.blocked.extend(
            shapes
                .iter()
                .filter(|s| matches!(s.layer, Layer::Met2 | Layer::Met3))
                .map(|s| Shape {
                    layer: s.layer,
                    rect: s.rect.translate(offset.0, offset.1),
                }),
        );
    }

    /// The parts' shapes on `layer`
    pub fn blocked(&self, layer: Layer) -> Vec<Rect> {
        self.blocked
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| s.rect)
            .collect()
    }

    /// The cell as placed, for a caller that routes it on other layers and closes it
    pub fn into_cell(self) -> Cell {
        self.cell
    }

    /// Where a rectangle of the part placed with `prefix`, in the part's own coordinates,
    /// lies on the floor
    pub fn locate(&self, prefix: &str, rect: &Rect) -> Option<Rect> {
        self.parts
            .iter()
            .find(|p| p.prefix == prefix)
            .map(|p| p.transform.apply_rect(rect))
    }

    /// A pin of a shape that the caller draws, such as a bus
    pub fn drawn_pin(&self, net: &str, layer: Layer, rect: Rect) -> Pin {
        Pin {
            net: net.to_string(),
            layer,
            rect,
            part: self.cell.name.clone(),
        }
    }

    /// Bounding box of the shapes on `layer` that lie inside `within`, such as a placed part's well
    pub fn extent(&self, layer: Layer, within: Rect) -> Option<Rect> {
        Rect::bounding(
            self.cell
                .shapes
                .iter()
                .filter(|s| s.layer == layer && within.contains(&s.rect))
                .map(|s| &s.rect),
        )
    }

    /// The cell as drawn so far, for routes of a part's own that the floor does not draw
    pub fn cell_mut(&mut self) -> &mut Cell {
        &mut self.cell
    }

    // ------------------------------------------------------------------------
    // Drawing
    // ------------------------------------------------------------------------

    /// Draws a shape of the cell's own, such as a well that joins two parts
    pub fn rect(&mut self, layer: Layer, rect: Rect) -> Result<()> {
        self.cell.rect(layer, rect)
    }

    /// Metal 1 of `net`, such as a bus joining rails
    pub fn metal1(&mut self, net: &str, rect: Rect) -> Result<()> {
        self.route(net, Layer::Met1, rect)
    }

    /// Metal 2 of `net`, such as a strap carried on as a track
    pub fn metal2(&mut self, net: &str, rect: Rect) -> Result<()> {
        self.route(net, Layer::Met2, rect)
    }

    /// Labels a port on a drawn shape
    pub fn label(&mut self, net: &str, layer: Layer, at: Point) -> Result<()> {
        self.cell.label(net, layer, at)
    }

    fn route(&mut self, net: &str, layer: Layer, rect: Rect) -> Result<()> {
        match layer {
            Layer::Met2 => {
                strap(&mut self.cell, layer, rect)?;
                self.routes.push((net.to_string(), rect));
            }
            _ => self.cell.rect(layer, rect)?,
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

    /// Carries the column of `net` at `x` to height `y`, or starts one there
    fn reach(&mut self, net: &str, x: i64, y: i64) {
        match self.columns.iter_mut().find(|c| c.net == net && c.x == x) {
            Some(column) => {
                column.bottom = column.bottom.min(y);
                column.top = column.top.max(y);
                column.cuts.push(y);
            }
            None => self.columns.push(Column {
                net: net.to_string(),
                x,
                bottom: y,
                top: y,
                cuts: vec![y],
                apart: false,
            }),
        }
    }

    /// The leftmost column of `net`
    pub fn column_x0(&self, net: &str) -> Option<i64> {
        self.columns
            .iter()
            .filter(|c| c.net == net)
            .map(|c| c.x)
            .min()
    }

    // ------------------------------------------------------------------------
    // Tracks
    // ------------------------------------------------------------------------

    /// A metal 2 track of `net` from x0 to x1; every column of the net that it crosses
    /// ends on it with a via2, or two on a supply track, and a port is labelled on it
    pub fn track(&mut self, net: &str, y0: i64, height: i64, x0: i64, x1: i64) -> Result<Rect> {
        let rect = Rect::new(x0, y0, x1, y0 + height);
        self.draw_track(net, rect, None)?;
        Ok(rect)
    }

    /// The track of `net` over `rect`, with its port label at `label_x` or in its middle
    fn draw_track(&mut self, net: &str, rect: Rect, label_x: Option<i64>) -> Result<()> {
        self.route(net, Layer::Met2, rect)?;
        let centre = rect.centre().y;
        let xs: Vec<i64> = self
            .columns
            .iter()
            .filter(|c| {
                c.net == net && c.x - HALF_LANDING >= rect.x0 && c.x + HALF_LANDING <= rect.x1
            })
            .map(|c| c.x)
            .collect();
        let cuts: &[i64] = if rect.height() >= 2 * SUPPLY_VIA_STEP {
            &[-SUPPLY_VIA_STEP / 2, SUPPLY_VIA_STEP / 2]
        } else {
            &[0]
        };
        for x in xs {
            for dy in cuts {
                self.via2(net, x, centre + dy)?;
                self.reach(net, x, centre + dy);
            }
        }
        self.tracked.push(net.to_string());
        if self.cell.ports.iter().any(|p| p == net) {
            let at = Point::new(label_x.unwrap_or(rect.centre().x), centre);
            self.cell.label(net, Layer::Met2, at)?;
        }
        Ok(())
    }

    /// Tracks in the order of `tracks` from height `y0` up, each as long as its columns
    fn channel_tracks(&mut self, tracks: &[&str], y0: i64) -> Result<()> {
        let mut y0 = y0;
        for net in tracks {
            let height = track_height(&self.supplies, net);
            let xs: Vec<i64> = self
                .columns
                .iter()
                .filter(|c| c.net == *net)
                .map(|c| c.x)
                .collect();
            let (Some(low), Some(high)) = (xs.iter().min(), xs.iter().max()) else {
                return Err(Error::parameter(
                    "floor",
                    format!("no pin reaches track {net}"),
                ));
            };
            let label_x = self
                .feeds
                .iter()
                .find(|(n, _)| n == net)
                .and_then(|(_, want)| xs.iter().copied().min_by_key(|x| (x - want).abs()));
            let rect = Rect::new(low - HALF_LANDING, y0, high + HALF_LANDING, y0 + height);
            self.draw_track(net, rect, label_x)?;
            y0 += height + TRACK_GAP;
        }
        Ok(())
    }

    // ------------------------------------------------------------------------
    // Finish
    // ------------------------------------------------------------------------

    /// Reaches the pins that wait for columns, draws the tracks of `tracks` in a channel
    /// above the parts or over them, checks the metal 2 and draws and checks the columns,
    /// then closes the cell
    pub fn finish(mut self, tracks: &[&str]) -> Result<Cell> {
        if self.over_parts {
            self.reach_pins(tracks)?;
        }
        self.climb_bus(tracks)?;
        if !tracks.is_empty() {
            let top = match &self.row {
                Some(row) => row.top,
                None => self.cell.bbox().map_or(0, |b| b.y1),
            };
            let y0 = self.channel.unwrap_or(top + CHANNEL_MARGIN);
            self.channel_tracks(tracks, y0)?;
        }
        self.check_metal2()?;
        self.draw_columns()?;
        self.draw_bus()?;
        self.cell.close_boundary()?;
        Ok(self.cell)
    }

    /// The net that a part's metal 2 shape is on, if it touches a pin
    fn owner(&self, rect: &Rect) -> Option<&str> {
        self.pins
            .iter()
            .filter(|p| p.layer == Layer::Met2)
            .find(|p| gap(&p.rect, rect) == 0 && p.rect.overlaps(rect) || p.rect.contains(rect))
            .map(|p| p.net.as_str())
    }

    /// Every routed metal 2 shape clear of the parts' metal 2 and the routes of other nets
    fn check_metal2(&self) -> Result<()> {
        let blocked = self.blocked(Layer::Met2);
        for (net, rect) in &self.routes {
            for part in &blocked {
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
        Ok(())
    }

    /// Draws every column from its lowest to its highest landing. A net in two columns
    /// needs a track, and columns of two nets must keep the metal 3 spacing.
    fn draw_columns(&mut self) -> Result<()> {
        let dims = self.dimensions;
        for column in &self.columns {
            let on_track = self.tracked.contains(&column.net);
            if !on_track && self.columns.iter().filter(|c| c.net == column.net).count() > 1 {
                return Err(Error::parameter(
                    "floor",
                    format!("{} stands in two columns and has no track", column.net),
                ));
            }
        }
        let spans: Vec<(String, Rect)> = self
            .columns
            .iter()
            .map(|c| {
                let top = c.top.max(c.bottom + dims.rise);
                (
                    c.net.clone(),
                    Rect::new(
                        c.x - dims.half,
                        c.bottom - dims.overhang,
                        c.x + dims.half,
                        top + dims.overhang,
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
        }
        for (column, (_, rect)) in self.columns.iter().zip(&spans) {
            // landings this near would leave a notch in a narrower column between them
            if dims.half < HALF_LANDING {
                let mut cuts = column.cuts.clone();
                cuts.sort();
                for pair in cuts.windows(2) {
                    if pair[1] - pair[0] < 2 * HALF_LANDING + MET3_SPACE {
                        self.cell.rect(
                            Layer::Met3,
                            Rect::new(
                                column.x - HALF_LANDING,
                                pair[0],
                                column.x + HALF_LANDING,
                                pair[1],
                            ),
                        )?;
                    }
                }
            }
            strap(&mut self.cell, Layer::Met3, *rect)?;
        }
        Ok(())
    }
}
