// ============================================================================
// floor/free.rs          Columns over parts placed freely
// ============================================================================

use super::{
    track_height, Column, Floor, Pin, BAND_CLEARANCE, HALF_LANDING, LANDING_STEP, PAD_LENGTH,
    RAIL_VIA_OFFSET, TRACK_GAP,
};
use crate::error::{Error, Result};
use crate::geometry::Rect;
use crate::route::via2;
use crate::sky130::rules::*;
use crate::sky130::Layer;

/// Where a pin can be reached: at one x or anywhere in a span, at height y
#[derive(Debug, Clone, Copy)]
enum Access {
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

    fn access(&self) -> Result<Access> {
        let r = self.rect;
        let margin = self.margin();
        let centre = r.centre();
        if !self.long() {
            return Ok(Access::Fixed {
                x: centre.x,
                y: centre.y,
            });
        }
        if self.horizontal() {
            if r.width() < 2 * margin {
                return Err(self.refusal("is too short for a landing"));
            }
            Ok(Access::Span {
                x0: r.x0 + margin,
                x1: r.x1 - margin,
                y: centre.y,
            })
        } else {
            Ok(Access::Fixed {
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
}

impl Floor {
    /// Gives every pin a column and lands it there, after checking that no part's metal 2
    /// lies under tracks that run over the parts
    pub(super) fn reach_pins(&mut self, tracks: &[&str]) -> Result<()> {
        if let Some(y0) = self.channel {
            let height: i64 = tracks
                .iter()
                .map(|net| track_height(&self.supplies, net) + TRACK_GAP)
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
        self.columns.extend(columns);
        Ok(())
    }

    /// Columns for every pin: first those that must stand at a pin, then one for each
    /// group of spans that a single x reaches
    fn assign(&self) -> Result<Vec<Column>> {
        let pitch = self.dimensions.pitch;
        let mut columns: Vec<Column> = Vec::new();
        let clear = |columns: &[Column], net: &str, apart: bool, x: i64| {
            columns
                .iter()
                .all(|c| (c.net == net && c.apart == apart) || (c.x - x).abs() >= pitch)
        };

        // fixed columns
        for pin in &self.pins {
            let Access::Fixed { x, y } = pin.access()? else {
                continue;
            };
            let apart = self.apart.contains(&pin.part);
            if let Some(other) = columns.iter().find(|c| {
                (c.x - x).abs() < pitch && (c.net != pin.net || c.x != x || c.apart != apart)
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
            if let Access::Span { x0, x1, y } = pin.access()? {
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

    /// Vias from every pin up to its column, on the pin's middle line
    fn land(&mut self, columns: &mut [Column]) -> Result<()> {
        let pins = self.pins.clone();
        for pin in &pins {
            let (x, y) = match pin.access()? {
                Access::Fixed { x, y } => (x, y),
                Access::Span { x0, x1, y } => {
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
