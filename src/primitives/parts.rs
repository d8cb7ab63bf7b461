// ============================================================================
// parts.rs               Gate bars, tap rails and side taps
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::Rect;
use crate::mos::{cut_positions, MosRow, COLUMN_WIDTH};
use crate::route::{tap_rail, tap_strip, TapRail};
use crate::sky130::rules::*;
use crate::sky130::{Device, Layer, Polarity};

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

/// A tap rail under the row as close as the row and `bars` allow, with no dummy gate pads
pub fn tap_rail_close(
    cell: &mut Cell,
    device: Device,
    row: &MosRow,
    bars: &[GateBar],
    rail_height: i64,
) -> Result<TapRail> {
    let li_bottom = row.regions[0].li.y0;
    let mut tap_y1 = (row.diff.y0 - DIFFTAP_SPACE)
        .min(row.diff.y0 - 2 * IMPLANT_ENCLOSE_DIFF)
        .min(li_bottom - LI_SPACE - TAP_ENCLOSE_LICON_END + LI_ENCLOSE_LICON_END);
    for bar in bars {
        tap_y1 = tap_y1
            .min(bar.poly.y0 - POLY_TAP_SPACE)
            .min(bar.cuts.y0 - POLY_LICON_DIFF_SPACE)
            .min(bar.li.y0 - LI_SPACE - TAP_ENCLOSE_LICON_END + LI_ENCLOSE_LICON_END);
    }
    let tap_height = LICON_SIZE + 2 * TAP_ENCLOSE_LICON_END;
    let tap = Rect::new(row.diff.x0, tap_y1 - tap_height, row.diff.x1, tap_y1);
    tap_rail(cell, device.polarity(), tap, rail_height)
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
    if device.polarity() != Polarity::P {
        return Ok(());
    }
    let body = Rect::bounding(parts.iter())
        .ok_or_else(|| Error::parameter("well", "nothing to put in the well"))?;
    cell.rect(
        Layer::Nwell,
        body.expand(NWELL_ENCLOSE_PDIFF.max(NWELL_ENCLOSE_NTAP)),
    )
}

// ----------------------------------------------------------------------------
// Latch-up
// ----------------------------------------------------------------------------

/// The rule that keeps diffusion of this device near a tap of its own kind
pub fn latchup_rule(device: Device) -> &'static str {
    match device.polarity() {
        Polarity::N => "LU.2",
        Polarity::P => "LU.3",
    }
}

/// Farthest distance from any point of `diffs` to the middle line of its nearest tap,
/// counting for each diffusion only the taps that span it from side to side; None where
/// one has no such tap. Magic's LU.2 and LU.3 measure to the tap's middle: a 0.41 um
/// strip passed with 14.995 um from the diffusion's edge to its middle and failed at 15 um.
pub fn farthest_from_taps(diffs: &[Rect], taps: &[Rect]) -> Option<i64> {
    let mut farthest = 0;
    for diff in diffs {
        let mut middles: Vec<i64> = taps
            .iter()
            .filter(|t| t.x0 <= diff.x0 && t.x1 >= diff.x1)
            .map(|t| (t.y0 + t.y1) / 2)
            .collect();
        middles.sort();
        let nearest = |y: i64| middles.iter().map(|m| (y - m).abs()).min();
        let mut worst = nearest(diff.y0)?.max(nearest(diff.y1)?);

        // between two taps the worst point is halfway, rounded up
        for pair in middles.windows(2) {
            let gap = pair[1] - pair[0];
            let middle = pair[0] + gap / 2;
            if middle > diff.y0 && middle < diff.y1 {
                worst = worst.max((gap + 1) / 2);
            }
        }
        farthest = farthest.max(worst);
    }
    Some(farthest)
}

/// Refuses diffusion that lies at or beyond the latch-up distance from every tap
pub fn check_latchup(device: Device, diffs: &[Rect], taps: &[Rect]) -> Result<()> {
    let rule = latchup_rule(device);
    match farthest_from_taps(diffs, taps) {
        Some(distance) if distance < LATCHUP_DISTANCE => Ok(()),
        Some(distance) => Err(Error::rule(
            rule,
            format!(
                "diffusion lies {} um from its nearest tap, which must be under {} um",
                crate::geometry::format_um(distance),
                crate::geometry::format_um(LATCHUP_DISTANCE)
            ),
        )),
        None => Err(Error::rule(rule, "a diffusion has no tap across it")),
    }
}

/// Whether `diffs` need a tap more than `taps`
pub fn beyond_latchup(diffs: &[Rect], taps: &[Rect]) -> bool {
    farthest_from_taps(diffs, taps).map_or(true, |d| d >= LATCHUP_DISTANCE)
}

/// A tap strip above `floor` from `x0` to `x1`, clear of `bars` and of diffusion that ends at `floor`.
/// It carries li but no metal 1, so columns may cross it.
pub fn tap_strip_above(
    cell: &mut Cell,
    device: Device,
    floor: i64,
    x0: i64,
    x1: i64,
    bars: &[GateBar],
) -> Result<(Rect, Rect)> {
    let mut tap_y0 = (floor + DIFFTAP_SPACE).max(floor + 2 * IMPLANT_ENCLOSE_DIFF);
    for bar in bars {
        tap_y0 = tap_y0
            .max(bar.poly.y1 + POLY_TAP_SPACE)
            .max(bar.cuts.y1 + POLY_LICON_DIFF_SPACE)
            .max(bar.cuts.y1 + POLY_LICON_PSDM_SPACE + IMPLANT_ENCLOSE_DIFF)
            .max(bar.li.y1 + LI_SPACE + TAP_ENCLOSE_LICON_END - LI_ENCLOSE_LICON_END);
    }
    let tap_height = LICON_SIZE + 2 * TAP_ENCLOSE_LICON_END;
    tap_strip(
        cell,
        device.polarity(),
        Rect::new(x0, tap_y0, x1, tap_y0 + tap_height),
    )
}

/// An mcon on the strip's li at `x`, with the li carried out to it where needed
pub fn strip_mcon(cell: &mut Cell, li: &Rect, x: i64) -> Result<Rect> {
    let mcon = Rect::centred(x, li.centre().y, MCON_SIZE, MCON_SIZE);
    if mcon.x0 < li.x0 || mcon.x1 > li.x1 {
        cell.rect(
            Layer::Li,
            Rect::new(li.x0.min(mcon.x0), li.y0, li.x1.max(mcon.x1), li.y1),
        )?;
    }
    cell.rect(Layer::Mcon, mcon)?;
    Ok(mcon)
}

/// A second tap above a row whose far edge lies beyond the latch-up distance from the rail
/// below, tied by the row's end columns on `supply`; None where the rail alone reaches
pub fn tap_above_row(
    cell: &mut Cell,
    device: Device,
    row: &MosRow,
    bars: &[GateBar],
    rail: &TapRail,
    supply: &str,
) -> Result<Option<Rect>> {
    if !beyond_latchup(&[row.diff], &[rail.tap]) {
        return Ok(None);
    }
    let floor = row
        .regions
        .iter()
        .map(|r| r.li.y1)
        .max()
        .unwrap_or(row.diff.y1)
        .max(row.diff.y1);
    let (tap, li) = tap_strip_above(cell, device, floor, row.diff.x0, row.diff.x1, bars)?;
    check_latchup(device, &[row.diff], &[rail.tap, tap])?;

    let ends = [row.regions.first(), row.regions.last()];
    for region in ends.into_iter().flatten() {
        if region.net != supply {
            return Err(Error::parameter(
                "row",
                format!("the row ends on {}, not on {supply}", region.net),
            ));
        }
        let mcon = strip_mcon(cell, &li, region.centre_x)?;
        cell.rect(
            Layer::Met1,
            Rect::new(
                region.met1.x0,
                region.met1.y0,
                region.met1.x1,
                mcon.y1 + MET1_ENCLOSE_MCON_END,
            ),
        )?;
    }
    Ok(Some(tap))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn strip(y0: i64) -> Rect {
        Rect::new(-1000, y0, 11_000, y0 + 410)
    }

    #[test]
    fn farthest_point_is_the_far_edge_with_one_tap() {
        let diff = Rect::new(0, 0, 10_000, 14_000);
        assert_eq!(farthest_from_taps(&[diff], &[strip(-900)]), Some(14_695));
    }

    #[test]
    fn farthest_point_between_two_taps_is_halfway() {
        let diff = Rect::new(0, 0, 10_000, 25_000);
        let (below, above) = (strip(-900), strip(26_000));
        assert_eq!(farthest_from_taps(&[diff], &[below, above]), Some(13_450));
        assert_eq!(farthest_from_taps(&[diff], &[above, below]), Some(13_450));
    }

    #[test]
    fn worst_of_several_diffusions_in_either_order() {
        let near = Rect::new(0, 0, 10_000, 2_000);
        let far = Rect::new(0, 5_000, 10_000, 9_000);
        let taps = [strip(-900)];
        assert_eq!(farthest_from_taps(&[near, far], &taps), Some(9_695));
        assert_eq!(farthest_from_taps(&[far, near], &taps), Some(9_695));
    }

    #[test]
    fn a_tap_that_does_not_span_the_diffusion_does_not_count() {
        let diff = Rect::new(0, 0, 12_000, 1_000);
        assert_eq!(farthest_from_taps(&[diff], &[strip(-900)]), None);
        assert!(check_latchup(Device::Nfet01v8, &[diff], &[strip(-900)]).is_err());
        assert!(farthest_from_taps(&[diff], &[]).is_none());
    }

    #[test]
    fn limit_is_strict_and_names_the_rule_of_the_device() {
        let tap = strip(-1_000);
        assert_eq!((tap.y0 + tap.y1) / 2, -795);
        let within = Rect::new(0, 0, 10_000, LATCHUP_DISTANCE - 795 - 5);
        let at = Rect::new(0, 0, 10_000, LATCHUP_DISTANCE - 795);
        assert!(check_latchup(Device::Nfet01v8, &[within], &[tap]).is_ok());
        match check_latchup(Device::Nfet01v8, &[at], &[tap]) {
            Err(Error::Rule { rule, .. }) => assert_eq!(rule, "LU.2"),
            other => panic!("{other:?}"),
        }
        match check_latchup(Device::Pfet01v8, &[at], &[tap]) {
            Err(Error::Rule { rule, .. }) => assert_eq!(rule, "LU.3"),
            other => panic!("{other:?}"),
        }
    }
}
