// ============================================================================
// floor/stack.rs         Parts one above another, columns over them
// ============================================================================

use super::{
    Floor, Pin, FIRST_SLOT, HALF_LANDING, MAX_SLOTS, RUN_HALF, SLOT_CLEAR, SLOT_PITCH,
    SUPPLY_VIA_STEP, VIA_OFFSET,
};
use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{Orientation, Rect};
use crate::sky130::rules::*;
use crate::sky130::Layer;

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

impl Floor {
    /// Joins `pin` to the column of its net at `x`, at height `y` or, if none is given, at
    /// the pin's middle. A metal 2 pin is carried out to the column on metal 2 when the
    /// column misses it. A metal 1 pin takes a via1 beside the column's via2, or two on a
    /// supply rail.
    pub fn drop(&mut self, pin: &Pin, x: i64, y: Option<i64>) -> Result<()> {
        let net = pin.net.clone();
        let r = pin.rect;
        let y = y.unwrap_or(r.centre().y);
        let half = HALF_LANDING;
        match pin.layer {
            Layer::Met2 => {
                if y - half < r.y0 && r.height() >= 2 * half
                    || y + half > r.y1 && r.height() >= 2 * half
                {
                    return Err(pin.refusal("is joined off its pin"));
                }
                let inside = x - half >= r.x0 && x + half <= r.x1;
                if !inside {
                    let run = (r.height() / 2).clamp(half, RUN_HALF);
                    let (x0, x1) = if x < r.x0 {
                        (x - half, r.x0 + MET2_WIDTH)
                    } else {
                        (r.x1 - MET2_WIDTH, x + half)
                    };
                    self.route(&net, Layer::Met2, Rect::new(x0, y - run, x1, y + run))?;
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
                    let via =
                        pad_via(&r, x).ok_or_else(|| pin.refusal("has its column on its pad"))?;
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
                    Rect::new(low - half, y - half, high + half, y + half),
                )?;
            }
            layer => return Err(pin.refusal(&format!("is labelled on {layer:?}"))),
        }
        self.via2(&net, x, y)?;
        self.reach(&net, x, y);
        Ok(())
    }

    /// A via1 in the middle of a metal 1 pad, for a track drawn over it
    pub fn tie(&mut self, pin: &Pin) -> Result<()> {
        let centre = pin.rect.centre();
        let across = pin.rect.width() > pin.rect.height();
        self.via1(&pin.net.clone(), centre.x, centre.y, across)
    }

    /// Places parts one above another from (x, y), `gap` apart, and joins every pin to a
    /// column of its net over the stack. Nets with no track end at their highest pin, so
    /// that nets one above the other share a column, and nets in `tracked` climb on. A
    /// metal 1 pin of `bus` on the lowest part is left to the caller. Returns the stack's
    /// outline.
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
            let well = part.layer_bbox(Layer::Nwell);
            let origin = part
                .bbox()
                .ok_or_else(|| Error::parameter("floor", format!("{} has no shapes", part.name)))?;
            let placed = self.place(part, Orientation::R0, (x, floor), &prefix, &[])?;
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
        let slot_x = |slot: usize| x + FIRST_SLOT + slot as i64 * SLOT_PITCH;
        let mut slots: Vec<i64> = Vec::new();
        for (net, bottom, top) in &nets {
            let fits = |slot: usize| -> bool {
                pins.iter()
                    .filter(|p| {
                        p.net == *net && p.layer == Layer::Met1 && p.rect.width() <= 4 * VIA_OFFSET
                    })
                    .all(|p| pad_via(&p.rect, slot_x(slot)).is_some())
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
            for pin in pins.iter().filter(|p| p.net == *net) {
                self.drop(pin, slot_x(slot), None)?;
            }
        }
        Ok(Rect::new(
            outline.x0,
            outline.y0,
            outline.x1.max(slot_x(slots.len())),
            outline.y1,
        ))
    }
}
