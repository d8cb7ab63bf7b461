// ============================================================================
// floor.rs               Parts placed freely, columns over them on metal 3
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{Orientation, Point, Rect, Transform};
use crate::preamp::strip::{GUTTER_MARGIN, SUPPLY_TRACK_HEIGHT, TRACK_GAP, TRACK_HEIGHT};
use crate::route::{strap, via2};
use crate::sky130::rules::*;
use crate::sky130::Layer;

// ----------------------------------------------------------------------------
// Dimensions
// ----------------------------------------------------------------------------

/// Half the width of a metal 3 column
const HALF_COLUMN: i64 = MET3_WIDTH / 2;
/// Half the side of a via2 landing, on metal 2 and on metal 3
const HALF_LANDING: i64 = VIA2_SIZE / 2 + MET3_ENCLOSE_VIA2;
/// Least distance between columns of two nets: a landing beside a column
pub const COLUMN_PITCH: i64 = HALF_LANDING + MET3_SPACE + HALF_COLUMN;
/// Offset of each of the two via1 cuts on a rail from the column
const RAIL_VIA_OFFSET: i64 = 200;
/// A pin longer than this is a rail or strap; shorter ones are pads
const PAD_LENGTH: i64 = 1_000;
/// Distance between the two via2 cuts that join a column to a supply track
const SUPPLY_VIA_STEP: i64 = 400;
/// Shortest column, for the area of metal 3
const MIN_COLUMN: i64 = 800;
/// Least distance between landings along a standing rail or strap
const LANDING_STEP: i64 = 5_000;
/// Room between the tracks over the parts and the nearest landing
const BAND_CLEARANCE: i64 = 600;

const _: () = assert!(2 * HALF_COLUMN >= MET3_WIDTH);
const _: () = assert!(2 * HALF_LANDING >= 2 * RAIL_VIA_OFFSET - VIA_SIZE);

// ----------------------------------------------------------------------------
// Pins and columns
// ----------------------------------------------------------------------------

#[derive(Debug, Clone)]
struct Pin {
    net: String,
    layer: Layer,
    rect: Rect,
    part: String,
}

/// Where a pin can be reached: at one x or anywhere in a span, at height y
#[derive(Debug, Clone, Copy)]
enum Reach {
    Fixed { x: i64, y: i64 },
    Span { x0: i64, x1: i64, y: i64 },
}

impl Pin {
    fn long(&self) -> bool {
        self.rect.width().max(self.rect.height()) > PAD_LENGTH
    }

    fn horizontal(&self) -> bool {
        self.rect.width() >= self.rect.height()
    }

    /// Room kept between a landing and the ends of its pin
    fn margin(&self) -> i64 {
        match (self.layer, self.long()) {
            (Layer::Met1, true) => RAIL_VIA_OFFSET + VIA_SIZE / 2 + MET1_ENCLOSE_VIA_END,
            _ => HALF_LANDING,
        }
    }

    fn reach(&self) -> Result<Reach> {
        let r = self.rect;
        let margin = self.margin();
        let centre = r.centre();
        if !self.long() {
            return Ok(Reach::Fixed {
                x: centre.x,
                y: centre.y,
            });
        }
        if self.horizontal() {
            if r.width() < 2 * margin {
                return Err(self.refusal("is too short for a landing"));
            }
            Ok(Reach::Span {
                x0: r.x0 + margin,
                x1: r.x1 - margin,
                y: centre.y,
            })
        } else {
            Ok(Reach::Fixed {
                x: centre.x,
                y: (r.y1 - margin) / 5 * 5,
            })
        }
    }

    /// Heights of the landings at the column's x: one, or for a standing rail or strap,
    /// spread over its length so that its current need not run along it
    fn heights(&self, top: i64) -> Vec<i64> {
        if !self.long() || self.horizontal() {
            return vec![top];
        }
        let bottom = self.rect.y0 + self.margin();
        let gaps = (top - bottom) / LANDING_STEP;
        (0..=gaps.max(0))
            .map(|k| {
                if gaps == 0 {
                    top
                } else {
                    (top - (top - bottom) * k / gaps) / 5 * 5
                }
            })
            .collect()
    }

    fn refusal(&self, what: &str) -> Error {
        Error::parameter("floor", format!("{} of {} {what}", self.net, self.part))
    }
}

/// A metal 3 column of one net from its lowest landing up to its track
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

/// The shape under a label: the longest of its layer that holds the point, in either
/// direction, since parts may be turned
fn pin_shape(part: &Cell, layer: Layer, at: Point) -> Option<Rect> {
    part.shapes
        .iter()
        .filter(|s| s.layer == layer && s.rect.contains_point(at))
        .map(|s| s.rect)
        .max_by_key(|r| (r.width().max(r.height()), r.area()))
}

/// The part turned or mirrored, with its bounding box at the origin
fn oriented(part: &Cell, orientation: Orientation) -> Result<Cell> {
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

// ----------------------------------------------------------------------------
// Floor
// ----------------------------------------------------------------------------

/// Parts at chosen places and orientations. Each pin is reached from above by a metal 3
/// column that runs over the parts, so the parts need no gutters; the columns climb to
/// metal 2 tracks in a channel above every part, as in a strip.
pub struct Floor {
    cell: Cell,
    supplies: Vec<String>,
    pins: Vec<Pin>,
    parts: Vec<(String, Rect)>,
    /// Bottom of the first track, when the tracks run over the parts
    channel: Option<i64>,
    /// Heights that the tracks take over the parts, where no pin may land
    band: Option<(i64, i64)>,
    /// Parts whose pins share columns only among themselves
    apart: Vec<String>,
    /// Ports labelled at the column nearest an x, where their current enters
    feeds: Vec<(String, i64)>,
}

impl Floor {
    pub fn new(cell: Cell) -> Self {
        Floor {
            cell,
            supplies: Vec::new(),
            pins: Vec::new(),
            parts: Vec::new(),
            channel: None,
            band: None,
            apart: Vec::new(),
            feeds: Vec::new(),
        }
    }

    /// Tracks from height `y` up, over the parts instead of above them. The caller keeps
    /// that band clear of the parts' metal 2 and pins; columns reach it from either side.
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

    /// Nets whose tracks are wide and joined by two vias a column
    pub fn supplies(mut self, nets: &[&str]) -> Self {
        self.supplies = nets.iter().map(|n| n.to_string()).collect();
        self
    }

    /// Places `part`, turned by `orientation`, with the lower left corner of its bounding
    /// box at (x, y), its devices renamed by `prefix` and its nets by `nets`. Returns the
    /// box it takes.
    pub fn place(
        &mut self,
        part: Cell,
        orientation: Orientation,
        at: (i64, i64),
        prefix: &str,
        nets: &[(&str, &str)],
    ) -> Result<Rect> {
        let part = oriented(&part, orientation)?;
        let bbox = part
            .bbox()
            .ok_or_else(|| Error::parameter("floor", format!("{} has no shapes", part.name)))?
            .translate(at.0, at.1);
        if let Some((other, _)) = self.parts.iter().find(|(_, r)| r.overlaps(&bbox)) {
            return Err(Error::parameter(
                "floor",
                format!("{} overlaps {other}", part.name),
            ));
        }
        let rename = |net: &str| -> String {
            nets.iter()
                .find(|(from, _)| *from == net)
                .map_or(net.to_string(), |(_, to)| to.to_string())
        };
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
            self.pins.push(Pin {
                net: rename(&label.net),
                layer: label.layer,
                rect: rect.translate(at.0, at.1),
                part: part.name.clone(),
            });
        }
        self.parts.push((part.name.clone(), bbox));
        self.cell.place(part, at.0, at.1, prefix, nets)?;
        Ok(bbox)
    }

    /// Draws a shape of the cell's own, such as a well that joins two parts
    pub fn rect(&mut self, layer: Layer, rect: Rect) -> Result<()> {
        self.cell.rect(layer, rect)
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

    /// Reaches every pin from a column, draws the tracks in the order of `tracks` with the
    /// columns up to them, labels the tracks of ports and closes the cell
    pub fn finish(mut self, tracks: &[&str]) -> Result<Cell> {
        if let Some(y0) = self.channel {
            let height: i64 = tracks
                .iter()
                .map(|net| {
                    if self.supplies.iter().any(|n| n == net) {
                        SUPPLY_TRACK_HEIGHT + TRACK_GAP
                    } else {
                        TRACK_HEIGHT + TRACK_GAP
                    }
                })
                .sum();
            let band = (
                y0 - BAND_CLEARANCE,
                y0 + height - TRACK_GAP + BAND_CLEARANCE,
            );
            if let Some(shape) = self
                .cell
                .shapes
                .iter()
                .find(|s| s.layer == Layer::Met2 && s.rect.y1 > band.0 && s.rect.y0 < band.1)
            {
                return Err(Error::parameter(
                    "floor",
                    format!(
                        "metal 2 of a part at {:?} lies under the tracks",
                        shape.rect
                    ),
                ));
            }
            self.band = Some(band);
        }
        let mut columns = self.assign()?;
        self.land(&mut columns)?;

        // channel above every part and landing, unless placed over them
        let top = self.cell.bbox().map_or(0, |b| b.y1);
        let mut spans = Vec::new();
        let mut y0 = self.channel.unwrap_or(top + GUTTER_MARGIN);
        for net in tracks {
            let height = if self.supplies.iter().any(|n| n == net) {
                SUPPLY_TRACK_HEIGHT
            } else {
                TRACK_HEIGHT
            };
            spans.push((y0, height));
            y0 += height + TRACK_GAP;
        }

        for (net, (y0, height)) in tracks.iter().zip(&spans) {
            let (y0, height) = (*y0, *height);
            let centre = y0 + height / 2;
            let xs: Vec<i64> = columns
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
            let track = Rect::new(low - HALF_LANDING, y0, high + HALF_LANDING, y0 + height);
            strap(&mut self.cell, Layer::Met2, track)?;
            let cuts: &[i64] = if height > TRACK_HEIGHT {
                &[-SUPPLY_VIA_STEP / 2, SUPPLY_VIA_STEP / 2]
            } else {
                &[0]
            };
            for x in &xs {
                for dy in cuts {
                    via2(&mut self.cell, *x, centre + dy)?;
                }
            }
            for column in columns.iter_mut().filter(|c| c.net == *net) {
                column.top = column.top.max(centre + cuts[cuts.len() - 1]);
                column.bottom = column.bottom.min(centre + cuts[0]);
                column.cuts.extend(cuts.iter().map(|dy| centre + dy));
            }
            if self.cell.ports.iter().any(|p| p == net) {
                let at = match self.feeds.iter().find(|(n, _)| n == net) {
                    Some((_, want)) => {
                        let x = xs.iter().copied().min_by_key(|x| (x - want).abs());
                        Point::new(x.unwrap_or(*low), centre)
                    }
                    None => track.centre(),
                };
                self.cell.label(net, Layer::Met2, at)?;
            }
        }

        for column in &columns {
            let on_track = tracks.contains(&column.net.as_str());
            if !on_track && columns.iter().filter(|c| c.net == column.net).count() > 1 {
                return Err(Error::parameter(
                    "floor",
                    format!("{} needs two columns and has no track", column.net),
                ));
            }
            let top = column.top.max(column.bottom + MIN_COLUMN);

            // landings this near would leave a notch in the column between them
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
            strap(
                &mut self.cell,
                Layer::Met3,
                Rect::new(
                    column.x - HALF_COLUMN,
                    column.bottom,
                    column.x + HALF_COLUMN,
                    top,
                ),
            )?;
        }
        self.cell.close_boundary()?;
        Ok(self.cell)
    }

    /// Columns for every pin: first those that must stand at a pin, then one for each
    /// group of spans that a single x reaches
    fn assign(&self) -> Result<Vec<Column>> {
        let mut columns: Vec<Column> = Vec::new();
        let clear = |columns: &[Column], net: &str, apart: bool, x: i64| {
            columns
                .iter()
                .all(|c| (c.net == net && c.apart == apart) || (c.x - x).abs() >= COLUMN_PITCH)
        };

        // fixed columns
        for pin in &self.pins {
            let Reach::Fixed { x, y } = pin.reach()? else {
                continue;
            };
            let apart = self.apart.contains(&pin.part);
            if let Some(other) = columns.iter().find(|c| {
                (c.x - x).abs() < COLUMN_PITCH && (c.net != pin.net || c.x != x || c.apart != apart)
            }) {
                return Err(pin.refusal(&format!(
                    "needs a column at {} nm, too near one of {} at {} nm",
                    x, other.net, other.x
                )));
            }
            let heights = self.landings(pin, y)?;
            let bottom = heights.iter().copied().min().unwrap_or(y);
            let top = heights.iter().copied().max().unwrap_or(y);
            match columns.iter_mut().find(|c| c.net == pin.net && c.x == x) {
                Some(column) => {
                    column.bottom = column.bottom.min(bottom);
                    column.top = column.top.max(top);
                }
                None => columns.push(Column {
                    net: pin.net.clone(),
                    x,
                    bottom,
                    top,
                    cuts: Vec::new(),
                    apart,
                }),
            }
        }

        // spans, narrowest right end first, each reached by a column of its net or a new one
        let mut spans: Vec<(&Pin, i64, i64, i64)> = Vec::new();
        for pin in &self.pins {
            if let Reach::Span { x0, x1, y } = pin.reach()? {
                self.landings(pin, y)?;
                spans.push((pin, x0, x1, y));
            }
        }
        spans.sort_by_key(|(pin, _, x1, _)| (pin.net.clone(), *x1));
        for (pin, x0, x1, y) in spans {
            let apart = self.apart.contains(&pin.part);
            let existing = columns
                .iter()
                .position(|c| c.net == pin.net && c.apart == apart && c.x >= x0 && c.x <= x1);
            let k = match existing {
                Some(k) => k,
                None => {
                    let x = (x0 / 5..=x1 / 5)
                        .rev()
                        .map(|k| k * 5)
                        .find(|x| *x >= x0 && clear(&columns, &pin.net, apart, *x))
                        .ok_or_else(|| pin.refusal("finds no free column over it"))?;
                    columns.push(Column {
                        net: pin.net.clone(),
                        x,
                        bottom: y,
                        top: y,
                        cuts: Vec::new(),
                        apart,
                    });
                    columns.len() - 1
                }
            };
            let column = &mut columns[k];
            column.bottom = column.bottom.min(y);
            column.top = column.top.max(y);
        }
        Ok(columns)
    }

    /// Heights at which `pin` lands on its column, none of them in the band of tracks
    fn landings(&self, pin: &Pin, top: i64) -> Result<Vec<i64>> {
        let heights = pin.heights(top);
        let Some((y0, y1)) = self.band else {
            return Ok(heights);
        };
        let outside: Vec<i64> = heights.into_iter().filter(|y| *y < y0 || *y > y1).collect();
        if outside.is_empty() {
            return Err(pin.refusal("lands only under the tracks"));
        }
        Ok(outside)
    }

    /// Vias from every pin up to its column
    fn land(&mut self, columns: &mut [Column]) -> Result<()> {
        let pins = self.pins.clone();
        for pin in &pins {
            let (x, y) = match pin.reach()? {
                Reach::Fixed { x, y } => (x, y),
                Reach::Span { x0, x1, y } => {
                    let apart = self.apart.contains(&pin.part);
                    let column = columns
                        .iter()
                        .find(|c| c.net == pin.net && c.apart == apart && c.x >= x0 && c.x <= x1)
                        .ok_or_else(|| pin.refusal("has no column"))?;
                    (column.x, y)
                }
            };
            for y in self.landings(pin, y)? {
                if pin.layer == Layer::Met1 {
                    let along_x = pin.horizontal();
                    let offsets: &[i64] = if pin.long() {
                        &[-RAIL_VIA_OFFSET, RAIL_VIA_OFFSET]
                    } else {
                        &[0]
                    };
                    let mut pad = Rect::centred(x, y, 2 * HALF_LANDING, 2 * HALF_LANDING);
                    for d in offsets {
                        let (cx, cy) = if along_x { (x + d, y) } else { (x, y + d) };
                        let cut = Rect::centred(cx, cy, VIA_SIZE, VIA_SIZE);
                        self.cell.rect(Layer::Via, cut)?;
                        let (ex, ey) = if along_x {
                            (MET1_ENCLOSE_VIA_END, MET1_ENCLOSE_VIA)
                        } else {
                            (MET1_ENCLOSE_VIA, MET1_ENCLOSE_VIA_END)
                        };
                        self.cell.rect(Layer::Met1, cut.expand_xy(ex, ey))?;
                        pad = pad.union(&cut.expand(MET2_ENCLOSE_VIA_END));
                    }
                    self.cell.rect(Layer::Met2, pad)?;
                } else if pin.layer != Layer::Met2 {
                    return Err(pin.refusal(&format!("is labelled on {:?}", pin.layer)));
                }
                via2(&mut self.cell, x, y)?;
                if let Some(column) = columns.iter_mut().find(|c| c.net == pin.net && c.x == x) {
                    column.cuts.push(y);
                }
            }
        }
        Ok(())
    }
}
