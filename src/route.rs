// ============================================================================
// route.rs               Straps, via stacks and tap rails
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::Rect;
use crate::mos::cut_positions;
use crate::sky130::rules::*;
use crate::sky130::{Layer, Polarity};

/// A via between metal 1 and metal 2 centred on (cx, cy), with its landing pads
pub fn via1(cell: &mut Cell, cx: i64, cy: i64) -> Result<Rect> {
    let cut = Rect::centred(cx, cy, VIA_SIZE, VIA_SIZE);
    cell.rect(Layer::Via, cut)?;
    cell.rect(
        Layer::Met1,
        cut.expand_xy(MET1_ENCLOSE_VIA, MET1_ENCLOSE_VIA_END),
    )?;
    cell.rect(
        Layer::Met2,
        cut.expand_xy(MET2_ENCLOSE_VIA_END, MET2_ENCLOSE_VIA),
    )?;
    Ok(cut)
}

/// A via between metal 2 and metal 3 centred on (cx, cy), with square landing pads
pub fn via2(cell: &mut Cell, cx: i64, cy: i64) -> Result<Rect> {
    let cut = Rect::centred(cx, cy, VIA2_SIZE, VIA2_SIZE);
    cell.rect(Layer::Via2, cut)?;
    cell.rect(Layer::Met2, cut.expand(MET2_ENCLOSE_VIA2))?;
    cell.rect(Layer::Met3, cut.expand(MET3_ENCLOSE_VIA2))?;
    Ok(cut)
}

/// A via between metal 3 and metal 4 centred on (cx, cy), its metal 3 landing taller than
/// wide so that it fits a column of via2 width
pub fn via3(cell: &mut Cell, cx: i64, cy: i64) -> Result<Rect> {
    let cut = Rect::centred(cx, cy, VIA3_SIZE, VIA3_SIZE);
    cell.rect(Layer::Via3, cut)?;
    cell.rect(
        Layer::Met3,
        cut.expand_xy(MET3_ENCLOSE_VIA3_SIDE, MET3_ENCLOSE_VIA3),
    )?;
    cell.rect(
        Layer::Met4,
        cut.expand(MET4_ENCLOSE_VIA3.max((MET4_WIDTH - VIA3_SIZE) / 2)),
    )?;
    Ok(cut)
}

/// A horizontal strap on `layer`, refusing one under the layer's width
pub fn strap(cell: &mut Cell, layer: Layer, rect: Rect) -> Result<Rect> {
    let (minimum, rule) = match layer {
        Layer::Li => (LI_WIDTH, "li.1"),
        Layer::Met1 => (MET1_WIDTH, "m1.1"),
        Layer::Met2 => (MET2_WIDTH, "m2.1"),
        Layer::Met3 => (MET3_WIDTH, "m3.1"),
        Layer::Met4 => (MET4_WIDTH, "m4.1"),
        _ => {
            return Err(Error::parameter(
                "strap",
                format!("{layer:?} is not a routing layer"),
            ))
        }
    };
    if rect.width().min(rect.height()) < minimum {
        return Err(Error::rule(
            rule,
            format!(
                "a strap of {} nm is too narrow",
                rect.width().min(rect.height())
            ),
        ));
    }
    cell.rect(layer, rect)?;
    Ok(rect)
}

/// The shapes of a tap rail, for those that route to it
#[derive(Debug, Clone)]
pub struct TapRail {
    pub tap: Rect,
    pub li: Rect,
    pub met1: Rect,
}

/// A horizontal tap strip with contacts and local interconnect, and no metal 1.
/// The tap is p+ in the substrate for an n-device row and n+ in the well for a p-device row.
pub fn tap_strip(cell: &mut Cell, polarity: Polarity, tap: Rect) -> Result<(Rect, Rect)> {
    if tap.height() < LICON_SIZE + 2 * DIFF_ENCLOSE_LICON {
        return Err(Error::rule(
            "licon.5a",
            format!("a tap of {} nm cannot hold a contact", tap.height()),
        ));
    }
    cell.rect(Layer::Tap, tap)?;
    let implant = match polarity {
        Polarity::N => Layer::Psdm,
        Polarity::P => Layer::Nsdm,
    };
    let implant_rect = tap.expand(IMPLANT_ENCLOSE_DIFF);
    if implant_rect.height() < IMPLANT_WIDTH {
        return Err(Error::rule("psd.1", "the tap implant is too narrow"));
    }
    cell.rect(implant, implant_rect)?;

    let cy = tap.centre().y;
    let licon_x = cut_positions(
        tap.x0 + TAP_ENCLOSE_LICON_END,
        tap.x1 - TAP_ENCLOSE_LICON_END,
        LICON_SIZE,
        LICON_SPACE,
    );
    let (Some(first), Some(last)) = (licon_x.first(), licon_x.last()) else {
        return Err(Error::rule("licon.7", "the tap is too short for a contact"));
    };
    let licon_y0 = cy - LICON_SIZE / 2;
    for x in &licon_x {
        cell.rect(
            Layer::Licon,
            Rect::new(*x, licon_y0, x + LICON_SIZE, licon_y0 + LICON_SIZE),
        )?;
    }
    let li = Rect::new(
        first - LI_ENCLOSE_LICON_END,
        licon_y0 - LI_ENCLOSE_LICON_END,
        last + LICON_SIZE + LI_ENCLOSE_LICON_END,
        licon_y0 + LICON_SIZE + LI_ENCLOSE_LICON_END,
    );
    cell.rect(Layer::Li, li)?;
    Ok((tap, li))
}

/// A tap strip with a metal 1 rail over it, joined by a row of mcons
pub fn tap_rail(
    cell: &mut Cell,
    polarity: Polarity,
    tap: Rect,
    met1_height: i64,
) -> Result<TapRail> {
    let (tap, li) = tap_strip(cell, polarity, tap)?;
    let cy = tap.centre().y;
    let licon_y0 = cy - LICON_SIZE / 2;
    let mcon_x = cut_positions(li.x0, li.x1, MCON_SIZE, MCON_SPACE);
    for x in &mcon_x {
        cell.rect(
            Layer::Mcon,
            Rect::new(*x, licon_y0, x + MCON_SIZE, licon_y0 + MCON_SIZE),
        )?;
    }
    let met1_height = met1_height.max(MCON_SIZE + 2 * MET1_ENCLOSE_MCON_END);
    let met1_x0 = li.x0.min(mcon_x[0] - MET1_ENCLOSE_MCON_END);
    let met1_x1 = li
        .x1
        .max(mcon_x[mcon_x.len() - 1] + MCON_SIZE + MET1_ENCLOSE_MCON_END);
    let met1 = Rect::new(
        met1_x0,
        cy - met1_height / 2,
        met1_x1,
        cy - met1_height / 2 + met1_height,
    );
    cell.rect(Layer::Met1, met1)?;
    Ok(TapRail { tap, li, met1 })
}
