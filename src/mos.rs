// ============================================================================
// mos.rs                 A multi-finger transistor row
// ============================================================================

use crate::cell::{Cell, Mos};
use crate::error::{Error, Result};
use crate::geometry::Rect;
use crate::sky130::rules::*;
use crate::sky130::{Device, Layer, Polarity};

/// One diffusion region between gates, with its contact column
#[derive(Debug, Clone)]
pub struct Region {
    pub net: String,
    pub centre_x: i64,
    pub li: Rect,
    pub met1: Rect,
}

/// The drawn row: diffusion at y = 0 to width, gates left to right
#[derive(Debug, Clone)]
pub struct MosRow {
    pub diff: Rect,
    pub gates: Vec<Rect>,
    pub regions: Vec<Region>,
    pub pitch: i64,
}

impl MosRow {
    /// The same row moved by (dx, dy)
    pub fn translate(&self, dx: i64, dy: i64) -> MosRow {
        MosRow {
            diff: self.diff.translate(dx, dy),
            gates: self.gates.iter().map(|g| g.translate(dx, dy)).collect(),
            regions: self
                .regions
                .iter()
                .map(|r| Region {
                    net: r.net.clone(),
                    centre_x: r.centre_x + dx,
                    li: r.li.translate(dx, dy),
                    met1: r.met1.translate(dx, dy),
                })
                .collect(),
            pitch: self.pitch,
        }
    }
}

/// Width of every metal 1 column over a region, wide enough to land a via
pub const COLUMN_WIDTH: i64 = VIA_SIZE + 2 * MET1_ENCLOSE_VIA;
const _: () = assert!(COLUMN_WIDTH >= MCON_SIZE + 2 * MET1_ENCLOSE_MCON);

/// Gate pitch of a row of gate length `length`
pub fn gate_pitch(length: i64) -> i64 {
    let contacted = length + 2 * LICON_GATE_SPACE + LICON_SIZE;
    let columns = COLUMN_WIDTH + MET1_SPACE;
    let pitch = contacted.max(columns).max(length + POLY_SPACE);
    (pitch + 4) / 5 * 5
}

/// Evenly spaced cuts of `size` and `space` centred in [low, high]
pub fn cut_positions(low: i64, high: i64, size: i64, space: i64) -> Vec<i64> {
    let room = high - low;
    if room < size {
        return Vec::new();
    }
    let count = (room - size) / (size + space) + 1;
    let span = count * size + (count - 1) * space;
    let start = low + (room - span) / 2 / 5 * 5;
    (0..count).map(|k| start + k * (size + space)).collect()
}

/// Draws one row of `gate_nets.len()` fingers with `region_nets` between and beside them
pub fn draw_row(
    cell: &mut Cell,
    device: Device,
    width: i64,
    length: i64,
    x0: i64,
    gate_nets: &[&str],
    region_nets: &[&str],
    source_net: &str,
    body_net: &str,
    prefix: &str,
) -> Result<MosRow> {
    if region_nets.len() != gate_nets.len() + 1 {
        return Err(Error::parameter(
            "fingers",
            "a row needs one more region than gates",
        ));
    }
    if width < device.min_width() {
        return Err(Error::parameter(
            "w",
            format!(
                "{} nm is under the kit's minimum of {} nm",
                width,
                device.min_width()
            ),
        ));
    }
    if length < device.min_length() {
        return Err(Error::parameter(
            "l",
            format!(
                "{} nm is under the kit's minimum of {} nm",
                length,
                device.min_length()
            ),
        ));
    }

    let pitch = gate_pitch(length);
    let end = LICON_GATE_SPACE + LICON_SIZE + DIFF_ENCLOSE_LICON_END;
    let end = end.max(DIFF_GATE_EXTENSION);
    let fingers = gate_nets.len() as i64;
    let first_gate = x0 + end;
    let gates: Vec<Rect> = (0..fingers)
        .map(|k| {
            Rect::new(
                first_gate + k * pitch,
                -POLY_ENDCAP,
                first_gate + k * pitch + length,
                width + POLY_ENDCAP,
            )
        })
        .collect();
    let diff = Rect::new(x0, 0, gates.last().map_or(x0, |g| g.x1) + end, width);

    // diffusion, implant and gates
    cell.rect(Layer::Diff, diff)?;
    let implant = match device.polarity() {
        Polarity::N => Layer::Nsdm,
        Polarity::P => Layer::Psdm,
    };
    cell.rect(implant, diff.expand(IMPLANT_ENCLOSE_DIFF))?;
    if device == Device::Nfet01v8Lvt {
        cell.rect(Layer::Lvtn, diff.expand(LVTN_ENCLOSE_GATE))?;
    }
    for gate in &gates {
        cell.rect(Layer::Poly, *gate)?;
    }

    // contact columns
    let licon_y = cut_positions(
        DIFF_ENCLOSE_LICON_END,
        width - DIFF_ENCLOSE_LICON_END,
        LICON_SIZE,
        LICON_SPACE,
    );
    if licon_y.is_empty() {
        return Err(Error::rule(
            "licon.5c",
            format!("a finger of {width} nm holds no contact"),
        ));
    }
    let li_y0 = licon_y[0] - LI_ENCLOSE_LICON_END;
    let li_y1 = licon_y[licon_y.len() - 1] + LICON_SIZE + LI_ENCLOSE_LICON_END;
    let mut regions = Vec::new();
    for (k, net) in region_nets.iter().enumerate() {
        let centre_x = if k == 0 {
            gates[0].x0 - LICON_GATE_SPACE - LICON_SIZE / 2
        } else if k == gates.len() {
            gates[k - 1].x1 + LICON_GATE_SPACE + LICON_SIZE / 2
        } else {
            (gates[k - 1].x1 + gates[k].x0) / 2
        };
        let cx = centre_x - LICON_SIZE / 2;
        for y in &licon_y {
            cell.rect(
                Layer::Licon,
                Rect::new(cx, *y, cx + LICON_SIZE, y + LICON_SIZE),
            )?;
        }
        let li = Rect::new(cx, li_y0, cx + LICON_SIZE, li_y1);
        cell.rect(Layer::Li, li)?;
        let mcon_y = cut_positions(li_y0, li_y1, MCON_SIZE, MCON_SPACE);
        for y in &mcon_y {
            cell.rect(
                Layer::Mcon,
                Rect::new(cx, *y, cx + MCON_SIZE, y + MCON_SIZE),
            )?;
        }
        let met1_y0 = mcon_y[0] - MET1_ENCLOSE_MCON_END;
        let met1_y1 = mcon_y[mcon_y.len() - 1] + MCON_SIZE + MET1_ENCLOSE_MCON_END;
        let met1 = Rect::new(
            centre_x - COLUMN_WIDTH / 2,
            met1_y0,
            centre_x - COLUMN_WIDTH / 2 + COLUMN_WIDTH,
            met1_y1,
        );
        regions.push(Region {
            net: net.to_string(),
            centre_x,
            li,
            met1,
        });
    }

    // one device per finger
    for (k, gate_net) in gate_nets.iter().enumerate() {
        let (left, right) = (region_nets[k], region_nets[k + 1]);
        let (drain, source) = if left == source_net {
            (right, left)
        } else {
            (left, right)
        };
        cell.device(Mos {
            name: format!("{prefix}{k}"),
            device,
            width,
            length,
            drain: drain.to_string(),
            gate: gate_net.to_string(),
            source: source.to_string(),
            body: body_net.to_string(),
        });
    }

    Ok(MosRow {
        diff,
        gates,
        regions,
        pitch,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pitch_holds_contact_between_gates() {
        assert_eq!(gate_pitch(150), 430);
        assert_eq!(gate_pitch(1000), 1280);
    }

    #[test]
    fn cuts_are_centred_and_spaced() {
        let cuts = cut_positions(60, 940, 170, 170);
        assert_eq!(cuts.len(), 3);
        assert!(cuts[0] >= 60 && cuts[2] + 170 <= 940);
        assert_eq!(cuts[1] - cuts[0], 340);
        assert!(cut_positions(0, 100, 170, 170).is_empty());
    }

    #[test]
    fn row_refuses_short_gate() {
        let mut cell = Cell::new("t", &["D", "G", "S"]);
        let result = draw_row(
            &mut cell,
            Device::Nfet01v8,
            1000,
            100,
            0,
            &["G"],
            &["S", "D"],
            "S",
            "S",
            "M",
        );
        assert!(matches!(result, Err(Error::Parameter { .. })));
    }
}
