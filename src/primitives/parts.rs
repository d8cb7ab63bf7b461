// ============================================================================
// parts.rs               Gate bars, tap rails and side taps
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::Rect;
use crate::mos::{cut_positions, MosRow, COLUMN_WIDTH};
use crate::route::{tap_rail, TapRail};
use crate::sky130::rules::*;
use crate::sky130::{Device, Layer};

/// Which edge of a row a bar or rail is drawn on
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Above,
    Below,
}

/// A contacted poly bar that joins some gates of a row
#[derive(Debug, Clone, Copy)]
pub struct GateBar {
    pub poly: Rect,
    pub cuts: Rect,
    pub li: Rect,
}

impl GateBar {
    pub fn translate(&self, dx: i64, dy: i64) -> GateBar {
        GateBar {
            poly: self.poly.translate(dx, dy),
            cuts: self.cuts.translate(dx, dy),
            li: self.li.translate(dx, dy),
        }
    }

    /// Lowest and highest y of the bar's poly and li
    pub fn span(&self) -> (i64, i64) {
        (self.poly.y0.min(self.li.y0), self.poly.y1.max(self.li.y1))
    }
}

/// Joins the gates `joined` (left to right) with a bar on one side of the row
pub fn gate_bar(cell: &mut Cell, row: &MosRow, joined: &[usize], side: Side) -> Result<GateBar> {
    let gates: Vec<Rect> = joined
        .iter()
        .map(|k| {
            row.gates
                .get(*k)
                .copied()
                .ok_or_else(|| Error::parameter("gate", format!("the row has no gate {k}")))
        })
        .collect::<Result<_>>()?;
    let (first, last) = match (gates.first(), gates.last()) {
        (Some(first), Some(last)) => (*first, *last),
        _ => return Err(Error::parameter("gate", "a bar needs at least one gate")),
    };
    let min_width = LICON_SIZE + 2 * POLY_ENCLOSE_LICON;
    let (mut x0, mut x1) = (first.x0, last.x1);
    if x1 - x0 < min_width {
        let centre = (x0 + x1) / 10 * 5;
        x0 = centre - min_width / 2 / 5 * 5;
        x1 = x0 + min_width;
    }

    // clearance from the row to the cuts
    let li_beyond = match side {
        Side::Above => row.regions[0].li.y1 - row.diff.y1,
        Side::Below => row.diff.y0 - row.regions[0].li.y0,
    };
    let mut gap = POLY_LICON_DIFF_SPACE
        .max(IMPLANT_ENCLOSE_DIFF + POLY_LICON_PSDM_SPACE)
        .max(li_beyond + LI_SPACE + LI_ENCLOSE_LICON_END);
    let crossed = row
        .gates
        .iter()
        .enumerate()
        .any(|(k, g)| !joined.contains(&k) && g.x1 > x0 && g.x0 < x1);
    if crossed {
        gap = gap.max(POLY_ENDCAP + POLY_SPACE + POLY_ENCLOSE_LICON_END);
    }
    let (licon_y0, licon_y1) = match side {
        Side::Above => (row.diff.y1 + gap, row.diff.y1 + gap + LICON_SIZE),
        Side::Below => (row.diff.y0 - gap - LICON_SIZE, row.diff.y0 - gap),
    };

    let poly = Rect::new(
        x0,
        licon_y0 - POLY_ENCLOSE_LICON_END,
        x1,
        licon_y1 + POLY_ENCLOSE_LICON_END,
    );
    cell.rect(Layer::Poly, poly)?;
    for gate in &gates {
        let neck = match side {
            Side::Above => Rect::new(gate.x0, gate.y1 - POLY_ENDCAP, gate.x1, poly.y0),
            Side::Below => Rect::new(gate.x0, poly.y1, gate.x1, gate.y0 + POLY_ENDCAP),
        };
        cell.rect(Layer::Poly, neck)?;
    }

    let licon_x = cut_positions(
        poly.x0 + POLY_ENCLOSE_LICON,
        poly.x1 - POLY_ENCLOSE_LICON,
        LICON_SIZE,
        LICON_SPACE,
    );
    let (Some(first_cut), Some(last_cut)) = (licon_x.first(), licon_x.last()) else {
        return Err(Error::rule("licon.8", "the gate bar holds no contact"));
    };
    for x in &licon_x {
        cell.rect(
            Layer::Licon,
            Rect::new(*x, licon_y0, x + LICON_SIZE, licon_y1),
        )?;
    }
    let cuts = Rect::new(*first_cut, licon_y0, last_cut + LICON_SIZE, licon_y1);
    cell.rect(Layer::Npc, cuts.expand(NPC_ENCLOSE_LICON))?;
    let li = cuts.expand(LI_ENCLOSE_LICON_END);
    cell.rect(Layer::Li, li)?;
    Ok(GateBar { poly, cuts, li })
}

/// Carries a bar's li sideways to an mcon at `x`, under a metal 1 pad, and returns the pad
pub fn side_tap(cell: &mut Cell, bar: &GateBar, x: i64, pad_height: i64) -> Result<Rect> {
    let cy = bar.cuts.centre().y;
    let mcon = Rect::centred(x, cy, MCON_SIZE, MCON_SIZE);
    let reach = mcon.expand_xy(LI_ENCLOSE_LICON_END, 0);
    let li = Rect::new(
        reach.x0.min(bar.li.x0),
        bar.cuts.y0,
        reach.x1.max(bar.li.x1),
        bar.cuts.y1,
    );
    cell.rect(Layer::Li, li)?;
    cell.rect(Layer::Mcon, mcon)?;
    let pad_height = pad_height.max(MCON_SIZE + 2 * MET1_ENCLOSE_MCON_END);
    let pad = Rect::centred(x, cy, COLUMN_WIDTH, pad_height / 10 * 10);
    cell.rect(Layer::Met1, pad)?;
    Ok(pad)
}

/// Pads that tie the gates `dummies` down to a tap rail under the row, kept clear of `bars`
pub fn tap_rail_below(
    cell: &mut Cell,
    device: Device,
    row: &MosRow,
    dummies: &[usize],
    bars: &[GateBar],
    rail_height: i64,
) -> Result<TapRail> {
    let length = row.gates[0].width();
    let li_bottom = row.regions[0].li.y0;
    let mut licon_y1 = (row.diff.y0 - POLY_LICON_DIFF_SPACE)
        .min(row.diff.y0 - IMPLANT_ENCLOSE_DIFF - POLY_LICON_PSDM_SPACE)
        .min(li_bottom - LI_SPACE - LI_ENCLOSE_LICON_END);
    for bar in bars {
        licon_y1 = licon_y1
            .min(bar.poly.y0 - POLY_SPACE - POLY_ENCLOSE_LICON_END)
            .min(bar.li.y0 - LI_SPACE - LI_ENCLOSE_LICON_END)
            .min(bar.cuts.y0 - 2 * NPC_ENCLOSE_LICON - NPC_SPACE);
    }
    let licon_y0 = licon_y1 - LICON_SIZE;
    let pad_width = length.max(LICON_SIZE + 2 * POLY_ENCLOSE_LICON);

    // dummy gate pads
    let mut pads = Vec::new();
    for k in dummies {
        let gate = row
            .gates
            .get(*k)
            .copied()
            .ok_or_else(|| Error::parameter("gate", format!("the row has no gate {k}")))?;
        let cx = (gate.x0 + gate.x1) / 10 * 5;
        let pad = Rect::new(
            cx - pad_width / 2 / 5 * 5,
            licon_y0 - POLY_ENCLOSE_LICON_END,
            cx - pad_width / 2 / 5 * 5 + pad_width,
            licon_y1 + POLY_ENCLOSE_LICON_END,
        );
        cell.rect(Layer::Poly, pad)?;
        cell.rect(
            Layer::Poly,
            Rect::new(gate.x0, pad.y0, gate.x1, gate.y0 + POLY_ENDCAP),
        )?;
        let licon = Rect::new(
            cx - LICON_SIZE / 2 / 5 * 5,
            licon_y0,
            cx - LICON_SIZE / 2 / 5 * 5 + LICON_SIZE,
            licon_y1,
        );
        cell.rect(Layer::Licon, licon)?;
        cell.rect(Layer::Npc, licon.expand(NPC_ENCLOSE_LICON))?;
        pads.push((pad, licon));
    }

    // tap rail
    let pad_bottom = licon_y0 - POLY_ENCLOSE_LICON_END;
    let mut tap_y1 = (licon_y0 - POLY_LICON_DIFF_SPACE)
        .min(licon_y0 - POLY_LICON_PSDM_SPACE - IMPLANT_ENCLOSE_DIFF)
        .min(pad_bottom - POLY_TAP_SPACE)
        .min(row.diff.y0 - DIFFTAP_SPACE)
        .min(row.diff.y0 - 2 * IMPLANT_ENCLOSE_DIFF);
    for bar in bars {
        tap_y1 = tap_y1
            .min(bar.poly.y0 - POLY_TAP_SPACE)
            .min(bar.cuts.y0 - POLY_LICON_DIFF_SPACE)
            .min(bar.li.y0 - LI_SPACE - TAP_ENCLOSE_LICON_END + LI_ENCLOSE_LICON_END);
    }
    let tap_height = LICON_SIZE + 2 * TAP_ENCLOSE_LICON_END;
    let tap = Rect::new(row.diff.x0, tap_y1 - tap_height, row.diff.x1, tap_y1);
    let rail = tap_rail(cell, device.polarity(), tap, rail_height)?;

    for (_, licon) in &pads {
        cell.rect(
            Layer::Li,
            Rect::new(
                licon.x0,
                rail.li.y0,
                licon.x1,
                licon.y1 + LI_ENCLOSE_LICON_END,
            ),
        )?;
    }
    Ok(rail)
}

/// Runs the metal 1 columns of every region on `net` down onto the rail
pub fn tie_regions(cell: &mut Cell, row: &MosRow, net: &str, rail: &TapRail) -> Result<()> {
    for region in row.regions.iter().filter(|r| r.net == net) {
        cell.rect(
            Layer::Met1,
            Rect::new(region.met1.x0, rail.met1.y0, region.met1.x1, region.met1.y1),
        )?;
    }
    Ok(())
}

/// Right edge of every metal 1 column of the rows
pub fn met1_right(rows: &[&MosRow]) -> i64 {
    rows.iter()
        .flat_map(|r| r.regions.iter().map(|g| g.met1.x1))
        .max()
        .unwrap_or(0)
}

/// Left edge of every metal 1 column of the rows
pub fn met1_left(rows: &[&MosRow]) -> i64 {
    rows.iter()
        .flat_map(|r| r.regions.iter().map(|g| g.met1.x0))
        .min()
        .unwrap_or(0)
}

/// An n-well over the given diffusion and taps of a pfet cell; nothing for an nfet cell
pub fn well(cell: &mut Cell, device: Device, parts: &[Rect]) -> Result<()> {
    if device.polarity() != crate::sky130::Polarity::P {
        return Ok(());
    }
    let body = Rect::bounding(parts.iter())
        .ok_or_else(|| Error::parameter("well", "nothing to put in the well"))?;
    cell.rect(
        Layer::Nwell,
        body.expand(NWELL_ENCLOSE_PDIFF.max(NWELL_ENCLOSE_NTAP)),
    )
}
