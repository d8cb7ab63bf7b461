// ============================================================================
// strip.rs               Parts in a row, a channel of tracks above
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::Rect;
use crate::route::{strap, via1, via2};
use crate::sky130::rules::*;
use crate::sky130::Layer;

/// Height of a channel track and of the supply bus
pub const TRACK_HEIGHT: i64 = 400;
/// Height of a supply track, which carries every current of the cell
pub const SUPPLY_TRACK_HEIGHT: i64 = 1_200;
/// Gap between channel tracks
pub const TRACK_GAP: i64 = 400;
/// Least distance between landings of two nets in one gutter, so that a landing clears
/// the metal 2 that passes it to a column further out
const MIN_LANDING_STEP: i64 = HALF_COLUMN + MET2_SPACE + TRACK_HEIGHT / 2;
/// Distance between the two vias that join a supply column to its track, or a rail to its column
const SUPPLY_VIA_STEP: i64 = 400;
/// Distance between metal 3 columns in a gutter
pub const SLOT_PITCH: i64 = 700;
/// Room between a part and the first or last column of its gutter
pub const GUTTER_MARGIN: i64 = 600;
/// Room between parts stacked in one place, more than the spacing of two n-wells (nwell.2a)
pub const STACK_GAP: i64 = 1_500;
/// Room between stacked parts that have no n-well, whose bounding boxes end at their implants
pub const STACK_GAP_SUBSTRATE: i64 = 400;

/// Half the width of a metal 3 column, which is as wide as a via2 landing
const HALF_COLUMN: i64 = VIA2_SIZE / 2 + MET3_ENCLOSE_VIA2;
const _: () = assert!(2 * HALF_COLUMN >= MET3_WIDTH);
const _: () = assert!(SLOT_PITCH >= 2 * HALF_COLUMN + MET3_SPACE);

/// A metal 3 column from a pin up to the track of its net
struct Column {
    net: String,
    x: i64,
    bottom: i64,
    /// Highest landing, where a column that needs no track ends
    top: i64,
}

/// Parts placed left to right with their bottoms on one line. The pins of each part leave
/// on metal 3 columns in a gutter at its right and climb to metal 2 tracks above every
/// part; the rails on the bus net drop onto a metal 1 bus below the parts.
pub struct Strip {
    cell: Cell,
    bus: String,
    supplies: Vec<String>,
    next_x: i64,
    columns: Vec<Column>,
    rails: Vec<Rect>,
    top: i64,
    /// Prefix of every placed part and the offset of its own coordinates
    placed: Vec<(String, i64, i64)>,
}

/// The shape under a label: the widest of its layer that holds the point
fn pin_shape(part: &Cell, layer: Layer, at: crate::geometry::Point) -> Option<Rect> {
    part.shapes
        .iter()
        .filter(|s| s.layer == layer && s.rect.contains_point(at))
        .map(|s| s.rect)
        .max_by_key(|r| (r.width(), r.area()))
}

impl Strip {
    pub fn new(cell: Cell, bus: &str) -> Self {
        Strip {
            cell,
            bus: bus.to_string(),
            supplies: Vec::new(),
            next_x: 0,
            columns: Vec::new(),
            rails: Vec::new(),
            top: 0,
            placed: Vec::new(),
        }
    }

    /// The offset at which the part of `prefix` was placed
    pub fn offset_of(&self, prefix: &str) -> Option<(i64, i64)> {
        self.placed
            .iter()
            .find(|(p, _, _)| p == prefix)
            .map(|(_, dx, dy)| (*dx, *dy))
    }

    /// The cell as drawn so far, for routes that the strip does not draw
    pub fn cell_mut(&mut self) -> &mut Cell {
        &mut self.cell
    }

    /// Nets whose tracks are wide and whose rails and tracks take two vias a joint
    pub fn supplies(mut self, nets: &[&str]) -> Self {
        self.supplies = nets.iter().map(|n| n.to_string()).collect();
        self
    }

    /// Places `part` with its devices renamed by `prefix` and its nets by `nets`. Every
    /// labelled pin leaves to the channel, except a metal 1 rail on the bus net.
    pub fn add(&mut self, part: Cell, prefix: &str, nets: &[(&str, &str)]) -> Result<()> {
        self.add_stack(vec![(part, prefix, nets)])
    }

    /// Places parts one above the other, the first at the bottom, sharing one gutter. Only
    /// the bottom part's rail on the bus net drops onto the bus; the others leave as pins.
    pub fn add_stack(&mut self, parts: Vec<(Cell, &str, &[(&str, &str)])>) -> Result<()> {
        let mut pins = Vec::new();
        let mut floor = 0;
        let mut right = self.next_x;
        let mut below_has_well = false;
        for (level, (part, prefix, nets)) in parts.into_iter().enumerate() {
            let has_well = part.shapes.iter().any(|s| s.layer == Layer::Nwell);
            if level > 0 && !has_well && !below_has_well {
                floor -= STACK_GAP - STACK_GAP_SUBSTRATE;
            }
            below_has_well = has_well;
            let rename = |net: &str| -> String {
                nets.iter()
                    .find(|(from, _)| *from == net)
                    .map_or(net.to_string(), |(_, to)| to.to_string())
            };
            let bbox = part
                .bbox()
                .ok_or_else(|| Error::parameter("strip", format!("{} has no shapes", part.name)))?;
            let dx = self.next_x - bbox.x0;
            let dy = floor - bbox.y0;
            for label in &part.labels {
                let rect = pin_shape(&part, label.layer, label.at).ok_or_else(|| {
                    Error::parameter(
                        "strip",
                        format!(
                            "{} of {} has no shape under its label",
                            label.net, part.name
                        ),
                    )
                })?;
                let net = rename(&label.net);
                let on_bus = level == 0 && net == self.bus && label.layer == Layer::Met1;
                pins.push((
                    net,
                    label.layer,
                    rect.translate(dx, dy),
                    on_bus,
                    part.name.clone(),
                ));
            }
            self.cell.place(part, dx, dy, prefix, nets)?;
            self.placed.push((prefix.to_string(), dx, dy));
            right = right.max(self.next_x + bbox.width());
            floor += bbox.height() + STACK_GAP;
        }
        let part_top = floor - STACK_GAP;
        self.top = self.top.max(part_top);

        // Tall pins, the columns of an array, climb above the part and leave it there, met2
        // ones first and the rightmost lowest, so that no metal 2 exit crosses a metal 2 column.
        let tall = |rect: &Rect| rect.height() > 4 * rect.width() && rect.height() > 2_000;
        let mut climbing: Vec<usize> = (0..pins.len()).filter(|k| tall(&pins[*k].2)).collect();
        let parts_here: std::collections::BTreeSet<&String> = pins.iter().map(|p| &p.4).collect();
        if !climbing.is_empty() && parts_here.len() > 1 {
            return Err(Error::parameter(
                "strip",
                "a part with column pins must stand alone, not in a stack",
            ));
        }
        climbing.sort_by_key(|k| (pins[*k].1 != Layer::Met2, -pins[*k].2.x0));
        for (order, k) in climbing.into_iter().enumerate() {
            let (layer, rect) = (pins[k].1, pins[k].2);
            let y = part_top + GUTTER_MARGIN + order as i64 * SLOT_PITCH;
            let cx = rect.centre().x;
            match layer {
                Layer::Met2 => {
                    self.cell.rect(
                        Layer::Met2,
                        Rect::new(rect.x0, rect.y0, rect.x1, y + TRACK_HEIGHT / 2),
                    )?;
                }
                _ => {
                    self.cell
                        .rect(layer, Rect::new(rect.x0, rect.y0, rect.x1, y + HALF_COLUMN))?;
                    via1(&mut self.cell, cx, y)?;
                }
            }
            pins[k].1 = Layer::Met2;
            pins[k].2 = Rect::new(
                rect.x0.min(cx - HALF_COLUMN),
                y - TRACK_HEIGHT / 2,
                rect.x1.max(cx + HALF_COLUMN),
                y + TRACK_HEIGHT / 2,
            );
            pins[k].3 = false;
            self.top = self.top.max(y + TRACK_HEIGHT / 2);
        }

        // pins from the bottom up, one column for each net, which its lowest pin starts
        pins.sort_by_key(|(_, _, rect, _, _)| rect.y0);
        let mut nets_in_gutter: Vec<String> = Vec::new();
        let mut landings: Vec<(String, i64)> = Vec::new();
        for (net, layer, rect, on_bus, name) in pins {
            if on_bus {
                self.rails.push(rect);
                continue;
            }
            let slot = match nets_in_gutter.iter().position(|n| *n == net) {
                Some(slot) => slot,
                None => {
                    nets_in_gutter.push(net.clone());
                    nets_in_gutter.len() - 1
                }
            };
            let x = right + GUTTER_MARGIN + HALF_COLUMN + slot as i64 * SLOT_PITCH;
            let y = rect.centre().y;
            if let Some((other, _)) = landings
                .iter()
                .find(|(n, at)| *n != net && (at - y).abs() < MIN_LANDING_STEP)
            {
                return Err(Error::parameter(
                    "strip",
                    format!("{net} of {name} lands too near {other} in one gutter"),
                ));
            }
            landings.push((net.clone(), y));
            let bottom = match layer {
                Layer::Met2 => {
                    strap(
                        &mut self.cell,
                        Layer::Met2,
                        Rect::new(rect.x0, rect.y0, x + HALF_COLUMN, rect.y1),
                    )?;
                    rect.centre().y
                }
                Layer::Met1 if rect.width() > rect.height() => {
                    // a rail: carried out on metal 1, then up to metal 2 beside the via
                    let y = rect.centre().y;
                    self.cell.rect(
                        Layer::Met1,
                        Rect::new(rect.x0, rect.y0, x + COLUMN_HALF_MET1, rect.y1),
                    )?;
                    via1(&mut self.cell, x, y)?;
                    via1(&mut self.cell, x - SUPPLY_VIA_STEP, y)?;
                    let up = y + TRACK_HEIGHT;
                    self.cell.rect(
                        Layer::Met2,
                        Rect::new(
                            x - SUPPLY_VIA_STEP - HALF_COLUMN,
                            y - HALF_COLUMN,
                            x + HALF_COLUMN,
                            up + SUPPLY_VIA_STEP + HALF_COLUMN,
                        ),
                    )?;
                    via2(&mut self.cell, x, up + SUPPLY_VIA_STEP)?;
                    up
                }
                Layer::Met1 => {
                    // a pad: a via in the pad, metal 2 out to the column
                    let centre = rect.centre();
                    via1(&mut self.cell, centre.x, centre.y)?;
                    self.cell.rect(
                        Layer::Met2,
                        Rect::new(
                            centre.x - HALF_COLUMN,
                            centre.y - HALF_COLUMN,
                            x + HALF_COLUMN,
                            centre.y + HALF_COLUMN,
                        ),
                    )?;
                    centre.y
                }
                _ => {
                    return Err(Error::parameter(
                        "strip",
                        format!("{net} of {name} is labelled on {layer:?}"),
                    ))
                }
            };
            via2(&mut self.cell, x, bottom)?;
            match self.columns.iter_mut().find(|c| c.x == x) {
                Some(column) => {
                    column.bottom = column.bottom.min(bottom);
                    column.top = column.top.max(bottom);
                }
                None => self.columns.push(Column {
                    net,
                    x,
                    bottom,
                    top: bottom,
                }),
            }
        }
        self.next_x = right + 2 * GUTTER_MARGIN + nets_in_gutter.len() as i64 * SLOT_PITCH;
        Ok(())
    }

    /// Draws the tracks in the order of `tracks`, the columns up to them and the bus, labels
    /// the tracks of ports and the bus, and closes the cell
    pub fn finish(mut self, tracks: &[&str]) -> Result<Cell> {
        let bus = self.rails.iter().map(|r| r.x0).min().map(|x0| {
            let x1 = self.rails.iter().map(|r| r.x1).max().unwrap_or(x0);
            Rect::new(x0, -GUTTER_MARGIN - TRACK_HEIGHT, x1, -GUTTER_MARGIN)
        });

        // a bus that has a track too climbs to it past the last gutter
        let mut bus = bus;
        if let Some(rect) = bus.filter(|_| tracks.contains(&self.bus.as_str())) {
            let x = self.next_x + HALF_COLUMN;
            let y = rect.centre().y;
            let up = y + TRACK_HEIGHT;
            bus = Some(Rect::new(rect.x0, rect.y0, x + COLUMN_HALF_MET1, rect.y1));
            via1(&mut self.cell, x, y)?;
            self.cell.rect(
                Layer::Met2,
                Rect::new(
                    x - HALF_COLUMN,
                    y - HALF_COLUMN,
                    x + HALF_COLUMN,
                    up + HALF_COLUMN,
                ),
            )?;
            via2(&mut self.cell, x, up)?;
            self.columns.push(Column {
                net: self.bus.clone(),
                x,
                bottom: up,
                top: up,
            });
        }

        let mut spans = Vec::new();
        let mut y0 = self.top + GUTTER_MARGIN;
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
            let wide = height > TRACK_HEIGHT;
            let xs: Vec<i64> = self
                .columns
                .iter()
                .filter(|c| c.net == *net)
                .map(|c| c.x)
                .collect();
            let (Some(low), Some(high)) = (xs.iter().min(), xs.iter().max()) else {
                return Err(Error::parameter(
                    "strip",
                    format!("no pin reaches track {net}"),
                ));
            };
            let track = Rect::new(low - HALF_COLUMN, y0, high + HALF_COLUMN, y0 + height);
            strap(&mut self.cell, Layer::Met2, track)?;
            for x in &xs {
                if wide {
                    via2(&mut self.cell, *x, centre - SUPPLY_VIA_STEP / 2)?;
                    via2(&mut self.cell, *x, centre + SUPPLY_VIA_STEP / 2)?;
                } else {
                    via2(&mut self.cell, *x, centre)?;
                }
            }
            if self.cell.ports.iter().any(|p| p == net) {
                self.cell.label(net, Layer::Met2, track.centre())?;
            }
        }
        for column in &self.columns {
            // a net that stays in one gutter needs no track
            let top = match tracks.iter().position(|n| *n == column.net) {
                Some(k) => {
                    let (y0, height) = spans[k];
                    let step = if height > TRACK_HEIGHT {
                        SUPPLY_VIA_STEP / 2
                    } else {
                        0
                    };
                    y0 + height / 2 + step
                }
                None if self.columns.iter().filter(|c| c.net == column.net).count() > 1 => {
                    return Err(Error::parameter(
                        "strip",
                        format!("{} leaves two gutters and has no track", column.net),
                    ));
                }
                None => column.top.max(column.bottom + TRACK_HEIGHT),
            };
            strap(
                &mut self.cell,
                Layer::Met3,
                Rect::new(
                    column.x - HALF_COLUMN,
                    column.bottom - HALF_COLUMN,
                    column.x + HALF_COLUMN,
                    top + HALF_COLUMN,
                ),
            )?;
        }

        // supply bus under the parts, one drop from each rail
        if let Some(bus) = bus {
            strap(&mut self.cell, Layer::Met1, bus)?;
            for rail in &self.rails {
                self.cell.rect(
                    Layer::Met1,
                    Rect::new(rail.x0, bus.y1 - 5, rail.x1, rail.y1),
                )?;
            }
            let bus_net = self.bus.clone();
            self.cell.label(&bus_net, Layer::Met1, bus.centre())?;
        }
        self.cell.close_boundary()?;
        Ok(self.cell)
    }
}

/// Half the width of the metal 1 under a rail's via
const COLUMN_HALF_MET1: i64 = VIA_SIZE / 2 + MET1_ENCLOSE_VIA;
