// ============================================================================
// floor/row.rs           Parts in a row, each with a gutter
// ============================================================================

use super::{
    Floor, Pin, GUTTER_MARGIN, HALF_LANDING, HALF_VIA1_LANDING, MIN_LANDING_STEP, SLOT_PITCH,
    STACK_GAP, STACK_GAP_SUBSTRATE, SUPPLY_VIA_STEP, TRACK_HEIGHT,
};
use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{Orientation, Rect};
use crate::route::{strap, via1, via2};
use crate::sky130::Layer;

/// A part and its net map, as the row takes it
pub type RowPart<'a> = (Cell, &'a str, &'a [(&'a str, &'a str)]);

/// The row's own state: its bus net, where the next part goes and the rails on the bus
pub(super) struct Row {
    bus: String,
    next_x: i64,
    rails: Vec<Rect>,
    /// Top of the parts and of the pins that climb above them
    pub(super) top: i64,
    /// The bus below the parts, once its rails are known
    bar: Option<Rect>,
}

impl Floor {
    /// Parts placed left to right with their bottoms on one line. The pins of each part
    /// leave on metal 3 columns in a gutter at its right and climb to metal 2 tracks above
    /// every part, and the rails on `bus` drop onto a metal 1 bus below the parts.
    pub fn row(mut self, bus: &str) -> Self {
        self.row = Some(Row {
            bus: bus.to_string(),
            next_x: 0,
            rails: Vec::new(),
            top: 0,
            bar: None,
        });
        self
    }

    /// Places `part` at the end of the row. Every labelled pin leaves to the channel,
    /// except a metal 1 rail on the bus net.
    pub fn add(&mut self, part: Cell, prefix: &str, nets: &[(&str, &str)]) -> Result<()> {
        self.add_stack(vec![(part, prefix, nets)])
    }

    /// Places parts one above the other at the end of the row, the first at the bottom,
    /// sharing one gutter. Only the bottom part's rail on the bus net drops onto the bus,
    /// and the others leave as pins.
    pub fn add_stack(&mut self, parts: Vec<RowPart>) -> Result<()> {
        let (bus, next_x) = match &self.row {
            Some(row) => (row.bus.clone(), row.next_x),
            None => return Err(Error::parameter("floor", "parts are added only to a row")),
        };
        let mut pins: Vec<(Pin, bool)> = Vec::new();
        let mut floor = 0;
        let mut right = next_x;
        let mut below_has_well = false;
        for (level, (part, prefix, nets)) in parts.into_iter().enumerate() {
            let has_well = part.shapes.iter().any(|s| s.layer == Layer::Nwell);
            if level > 0 && !has_well && !below_has_well {
                floor -= STACK_GAP - STACK_GAP_SUBSTRATE;
            }
            below_has_well = has_well;
            let placed = self.place(part, Orientation::R0, (next_x, floor), prefix, nets)?;
            for pin in placed.pins {
                let on_bus = level == 0 && pin.net == bus && pin.layer == Layer::Met1;
                pins.push((pin, on_bus));
            }
            right = right.max(placed.bbox.x1);
            floor += placed.bbox.height() + STACK_GAP;
        }
        let part_top = floor - STACK_GAP;
        let mut top = part_top;

        // Tall pins, the columns of an array, climb above the part and leave it there, met2
        // ones first and the rightmost lowest, so that no metal 2 exit crosses a metal 2 column.
        let tall = |rect: &Rect| rect.height() > 4 * rect.width() && rect.height() > 2_000;
        let mut climbing: Vec<usize> = (0..pins.len()).filter(|k| tall(&pins[*k].0.rect)).collect();
        let parts_here: std::collections::BTreeSet<&String> =
            pins.iter().map(|(pin, _)| &pin.part).collect();
        if !climbing.is_empty() && parts_here.len() > 1 {
            return Err(Error::parameter(
                "floor",
                "a part with column pins must stand alone, not in a stack",
            ));
        }
        climbing.sort_by_key(|k| (pins[*k].0.layer != Layer::Met2, -pins[*k].0.rect.x0));
        for (order, k) in climbing.into_iter().enumerate() {
            let (layer, rect) = (pins[k].0.layer, pins[k].0.rect);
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
                    self.cell.rect(
                        layer,
                        Rect::new(rect.x0, rect.y0, rect.x1, y + HALF_LANDING),
                    )?;
                    via1(&mut self.cell, cx, y)?;
                }
            }
            pins[k].0.layer = Layer::Met2;
            pins[k].0.rect = Rect::new(
                rect.x0.min(cx - HALF_LANDING),
                y - TRACK_HEIGHT / 2,
                rect.x1.max(cx + HALF_LANDING),
                y + TRACK_HEIGHT / 2,
            );
            pins[k].1 = false;
            top = top.max(y + TRACK_HEIGHT / 2);
        }

        // pins from the bottom up, one column for each net, which its lowest pin starts
        pins.sort_by_key(|(pin, _)| pin.rect.y0);
        let mut nets_in_gutter: Vec<String> = Vec::new();
        let mut landings: Vec<(String, i64)> = Vec::new();
        let mut rails = Vec::new();
        for (pin, on_bus) in pins {
            if on_bus {
                rails.push(pin.rect);
                continue;
            }
            let (net, layer, rect) = (pin.net.clone(), pin.layer, pin.rect);
            let slot = match nets_in_gutter.iter().position(|n| *n == net) {
                Some(slot) => slot,
                None => {
                    nets_in_gutter.push(net.clone());
                    nets_in_gutter.len() - 1
                }
            };
            let x = right + GUTTER_MARGIN + HALF_LANDING + slot as i64 * SLOT_PITCH;
            let y = rect.centre().y;
            if let Some((other, _)) = landings
                .iter()
                .find(|(n, at)| *n != net && (at - y).abs() < MIN_LANDING_STEP)
            {
                return Err(pin.refusal(&format!("lands too near {other} in one gutter")));
            }
            landings.push((net.clone(), y));
            let bottom = match layer {
                Layer::Met2 => {
                    strap(
                        &mut self.cell,
                        Layer::Met2,
                        Rect::new(rect.x0, rect.y0, x + HALF_LANDING, rect.y1),
                    )?;
                    rect.centre().y
                }
                Layer::Met1 if rect.width() > rect.height() => {
                    // a rail: carried out on metal 1, then up to metal 2 beside the via
                    let y = rect.centre().y;
                    self.cell.rect(
                        Layer::Met1,
                        Rect::new(rect.x0, rect.y0, x + HALF_VIA1_LANDING, rect.y1),
                    )?;
                    via1(&mut self.cell, x, y)?;
                    via1(&mut self.cell, x - SUPPLY_VIA_STEP, y)?;
                    let up = y + TRACK_HEIGHT;
                    self.cell.rect(
                        Layer::Met2,
                        Rect::new(
                            x - SUPPLY_VIA_STEP - HALF_LANDING,
                            y - HALF_LANDING,
                            x + HALF_LANDING,
                            up + SUPPLY_VIA_STEP + HALF_LANDING,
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
                            centre.x - HALF_LANDING,
                            centre.y - HALF_LANDING,
                            x + HALF_LANDING,
                            centre.y + HALF_LANDING,
                        ),
                    )?;
                    centre.y
                }
                _ => return Err(pin.refusal(&format!("is labelled on {layer:?}"))),
            };
            via2(&mut self.cell, x, bottom)?;
            self.reach(&net, x, bottom);
        }
        if let Some(row) = &mut self.row {
            row.top = row.top.max(top);
            row.rails.extend(rails);
            row.next_x = right + 2 * GUTTER_MARGIN + nets_in_gutter.len() as i64 * SLOT_PITCH;
        }
        Ok(())
    }

    /// The bus under the row's rails. A bus that has a track too climbs to it past the
    /// last gutter.
    pub(super) fn climb_bus(&mut self, tracks: &[&str]) -> Result<()> {
        let Some(row) = &self.row else {
            return Ok(());
        };
        let Some(x0) = row.rails.iter().map(|r| r.x0).min() else {
            return Ok(());
        };
        let x1 = row.rails.iter().map(|r| r.x1).max().unwrap_or(x0);
        let mut bar = Rect::new(x0, -GUTTER_MARGIN - TRACK_HEIGHT, x1, -GUTTER_MARGIN);
        let (bus, next_x) = (row.bus.clone(), row.next_x);
        if tracks.contains(&bus.as_str()) {
            let x = next_x + HALF_LANDING;
            let y = bar.centre().y;
            let up = y + TRACK_HEIGHT;
            bar = Rect::new(bar.x0, bar.y0, x + HALF_VIA1_LANDING, bar.y1);
            via1(&mut self.cell, x, y)?;
            self.cell.rect(
                Layer::Met2,
                Rect::new(
                    x - HALF_LANDING,
                    y - HALF_LANDING,
                    x + HALF_LANDING,
                    up + HALF_LANDING,
                ),
            )?;
            via2(&mut self.cell, x, up)?;
            self.reach(&bus, x, up);
        }
        if let Some(row) = &mut self.row {
            row.bar = Some(bar);
        }
        Ok(())
    }

    /// The supply bus under the parts, one drop from each rail
    pub(super) fn draw_bus(&mut self) -> Result<()> {
        let Some(row) = &self.row else {
            return Ok(());
        };
        let Some(bar) = row.bar else {
            return Ok(());
        };
        let (bus, rails) = (row.bus.clone(), row.rails.clone());
        strap(&mut self.cell, Layer::Met1, bar)?;
        for rail in &rails {
            self.cell.rect(
                Layer::Met1,
                Rect::new(rail.x0, bar.y1 - 5, rail.x1, rail.y1),
            )?;
        }
        self.cell.label(&bus, Layer::Met1, bar.centre())?;
        Ok(())
    }
}
