// ============================================================================
// cascode.rs             Cascoded current mirror in two rows
// ============================================================================

use crate::cell::Cell;
use crate::error::Result;
use crate::geometry::Rect;
use crate::mos::{draw_row, MosRow, COLUMN_WIDTH};
use crate::primitives::mirror::{Mirror, STRAP_GAP, STRAP_HEIGHT};
use crate::primitives::parts::{
    beyond_latchup, check_latchup, gate_bar, met1_left, met1_right, side_tap, strip_mcon,
    tap_strip_above, well, GateBar, Side,
};
use crate::route::{strap, via1};
use crate::sky130::rules::*;
use crate::sky130::{Device, Layer, Polarity};

/// Inner nets between each mirror device and its cascode, unless named otherwise
pub const MID_NETS: [&str; 2] = ["MID_IN", "MID_OUT"];

/// A Mirror row with a cascode row above it, both cascode gates on CAS
#[derive(Debug, Clone)]
pub struct CascodeMirror {
    pub mirror: Mirror,
    pub cascode_width: i64,
    pub cascode_length: i64,
    /// Inner nets of the input and of the output
    pub inner: [String; 2],
}

impl CascodeMirror {
    pub fn new(name: &str, device: Device) -> Self {
        CascodeMirror {
            mirror: Mirror::new(name, device),
            cascode_width: 1000,
            cascode_length: 1000,
            inner: MID_NETS.map(String::from),
        }
    }

    pub fn name(&self) -> &str {
        &self.mirror.name
    }

    /// Mirror unit width and gate length in nm
    pub fn unit(mut self, width: i64, length: i64) -> Self {
        self.mirror = self.mirror.unit(width, length);
        self
    }

    /// Cascode unit width and gate length in nm
    pub fn cascode_unit(mut self, width: i64, length: i64) -> Self {
        self.cascode_width = width;
        self.cascode_length = length;
        self
    }

    pub fn fingers(mut self, per_unit: usize) -> Self {
        self.mirror = self.mirror.fingers(per_unit);
        self
    }

    pub fn ratio(mut self, input: usize, output: usize) -> Self {
        self.mirror = self.mirror.ratio(input, output);
        self
    }

    /// Names of the inner nets of the input and of the output, in place of MID_IN and MID_OUT
    pub fn inner_nets(mut self, input: &str, output: &str) -> Self {
        self.inner = [input.to_string(), output.to_string()];
        self
    }

    /// Mirror gates on a port G of their own; CAS then leaves at the right too
    pub fn gate_port(mut self) -> Self {
        self.mirror = self.mirror.gate_port();
        self
    }

    /// The cascode unit as a mirror of its own, for the same checks of grid, kit and fingers
    fn cascode_as_mirror(&self) -> Mirror {
        let mut cascode = self.mirror.clone();
        cascode.unit_width = self.cascode_width;
        cascode.length = self.cascode_length;
        cascode
    }

    pub fn build(&self) -> Result<Cell> {
        let mirror = &self.mirror;
        let cascode_width = self
            .cascode_as_mirror()
            .finger_width()
            .map_err(|e| e.with_prefix("cascode"))?;
        let supply = mirror.supply();
        let ports: Vec<&str> = if mirror.gate_port {
            vec!["IN", "OUT", "CAS", "G", supply]
        } else {
            vec!["IN", "OUT", "CAS", supply]
        };
        let mut cell = Cell::new(&mirror.name, &ports);
        let [mid_in, mid_out] = [self.inner[0].as_str(), self.inner[1].as_str()];
        let (row, bar, rail) = mirror.draw_mirror_base(&mut cell, [mid_in, mid_out])?;
        let (input, output) = mirror.ratio;
        let fingers = mirror.fingers_per_unit;
        let counts = [input * fingers, output * fingers];

        // inner straps: MID_OUT, MID_IN, MID_OUT
        let strap_y = |k: i64| bar.li.y1 + STRAP_GAP + k * (STRAP_HEIGHT + STRAP_GAP);
        let inner: Vec<(i64, &str)> = vec![
            (strap_y(0), mid_out),
            (strap_y(1), mid_in),
            (strap_y(2), mid_out),
        ];
        let inner_top = strap_y(2) + STRAP_HEIGHT;

        // cascode row, drawn apart and lifted over the straps
        let (cascode, cascode_row, cascode_bar) =
            self.cascode_row(cascode_width, counts, row.diff.centre().x)?;
        let lift = inner_top + STRAP_GAP - cascode_bar.span().0;
        let lift = (lift + 4) / 5 * 5;
        cell.absorb(cascode, 0, lift);
        let cascode_row = cascode_row.translate(0, lift);
        let cascode_bar = cascode_bar.translate(0, lift);

        // side columns beyond every row column
        let left = met1_left(&[&row, &cascode_row]) - MET1_SPACE - COLUMN_WIDTH / 2;
        let left = left / 5 * 5 - if left % 5 != 0 { 5 } else { 0 };
        let right = met1_right(&[&row, &cascode_row]) + MET1_SPACE + COLUMN_WIDTH / 2;
        let right = (right + 4) / 5 * 5;
        let span_x0 = left - COLUMN_WIDTH / 2;
        let span_x1 = right + COLUMN_WIDTH / 2;

        let mut strap_rects = Vec::new();
        for (y0, _) in &inner {
            let rect = Rect::new(span_x0, *y0, span_x1, y0 + STRAP_HEIGHT);
            strap(&mut cell, Layer::Met2, rect)?;
            strap_rects.push(rect);
        }

        // mirror drains up to the lower MID_OUT or the MID_IN strap
        for region in &row.regions {
            let target = match region.net.as_str() {
                net if net == mid_out => strap_rects[0],
                net if net == mid_in => strap_rects[1],
                _ => continue,
            };
            cell.rect(
                Layer::Met1,
                Rect::new(region.met1.x0, region.met1.y0, region.met1.x1, target.y1),
            )?;
            via1(&mut cell, region.centre_x, target.centre().y)?;
        }

        // cascode sources down to the upper MID_OUT or the MID_IN strap
        for region in &cascode_row.regions {
            let target = match region.net.as_str() {
                net if net == mid_out => strap_rects[2],
                net if net == mid_in => strap_rects[1],
                _ => continue,
            };
            cell.rect(
                Layer::Met1,
                Rect::new(region.met1.x0, target.y0, region.met1.x1, region.met1.y1),
            )?;

            // Both views of MID_IN land on one strap. A mirror column there too close for a
            // via of its own is bridged over the strap and shares the mirror column's via.
            let neighbour = row.regions.iter().find(|r| {
                r.net == mid_in
                    && r.net == region.net
                    && (r.centre_x - region.centre_x).abs() < COLUMN_WIDTH + MET1_SPACE
            });
            match neighbour {
                Some(mirror_column) => cell.rect(
                    Layer::Met1,
                    Rect::new(
                        region.met1.x0.min(mirror_column.met1.x0),
                        target.y0,
                        region.met1.x1.max(mirror_column.met1.x1),
                        target.y1,
                    ),
                )?,
                None => {
                    via1(&mut cell, region.centre_x, target.centre().y)?;
                }
            }
        }

        // the two MID_OUT straps joined at the left
        let joint = Rect::new(
            left - COLUMN_WIDTH / 2,
            strap_rects[0].y0,
            left + COLUMN_WIDTH / 2,
            strap_rects[2].y1,
        );
        cell.rect(Layer::Met1, joint)?;
        via1(&mut cell, left, strap_rects[0].centre().y)?;
        via1(&mut cell, left, strap_rects[2].centre().y)?;

        // cascode drains up to OUT and IN
        let top_floor = cascode_row.diff.y1.max(cascode_row.regions[0].met1.y1);
        let mut top = Vec::new();
        for k in 0..2 {
            let y0 = top_floor + STRAP_GAP + k * (STRAP_HEIGHT + STRAP_GAP);
            let rect = Rect::new(span_x0, y0, span_x1, y0 + STRAP_HEIGHT);
            strap(&mut cell, Layer::Met2, rect)?;
            top.push(rect);
        }
        let (out_strap, in_strap) = (top[0], top[1]);
        for region in &cascode_row.regions {
            let target = match region.net.as_str() {
                "OUT" => out_strap,
                "IN" => in_strap,
                _ => continue,
            };
            cell.rect(
                Layer::Met1,
                Rect::new(region.met1.x0, region.met1.y0, region.met1.x1, target.y1),
            )?;
            via1(&mut cell, region.centre_x, target.centre().y)?;
        }

        // mirror gates to IN, or to a G pad, at the right
        let pad = side_tap(&mut cell, &bar, right, STRAP_HEIGHT)?;
        if !mirror.gate_port {
            cell.rect(Layer::Met1, Rect::new(pad.x0, pad.y0, pad.x1, in_strap.y1))?;
            via1(&mut cell, right, in_strap.centre().y)?;
        }

        // cascode gates to a CAS pad, at the left beside the MID_OUT joint, or at the right
        // over the G pad
        let cas_x = if mirror.gate_port { right } else { left };
        let cas = side_tap(&mut cell, &cascode_bar, cas_x, STRAP_HEIGHT)?;

        // A tall stack gets a second tap above the cascode row, tied down a supply column
        // at the far left.
        let diffs = [row.diff, cascode_row.diff];
        let mut taps = vec![rail.tap];
        if beyond_latchup(&diffs, &taps) {
            let floor = cascode_row
                .regions
                .iter()
                .map(|r| r.li.y1)
                .fold(cascode_row.diff.y1, i64::max);
            let x0 = row.diff.x0.min(cascode_row.diff.x0);
            let x1 = row.diff.x1.max(cascode_row.diff.x1);
            let (tap, li) = tap_strip_above(&mut cell, mirror.device, floor, x0, x1, &[])?;
            check_latchup(mirror.device, &diffs, &[rail.tap, tap])?;
            let x = left - COLUMN_WIDTH - MET1_SPACE;
            let mcon = strip_mcon(&mut cell, &li, x)?;
            let column = Rect::new(
                x - COLUMN_WIDTH / 2,
                rail.met1.y0,
                x - COLUMN_WIDTH / 2 + COLUMN_WIDTH,
                mcon.y1 + MET1_ENCLOSE_MCON_END,
            );
            cell.rect(Layer::Met1, column)?;
            cell.rect(
                Layer::Met1,
                Rect::new(column.x0, rail.met1.y0, rail.met1.x1, rail.met1.y1),
            )?;
            taps.push(tap);
        }

        let mut body = vec![row.diff, rail.tap, cascode_row.diff];
        body.extend(taps.iter().skip(1));
        well(&mut cell, mirror.device, &body)?;

        cell.label("IN", Layer::Met2, in_strap.centre())?;
        cell.label("OUT", Layer::Met2, out_strap.centre())?;
        cell.label("CAS", Layer::Met1, cas.centre())?;
        if mirror.gate_port {
            cell.label("G", Layer::Met1, pad.centre())?;
        }
        cell.label(supply, Layer::Met1, rail.met1.centre())?;
        cell.close_boundary()?;
        Ok(cell)
    }

    /// The cascode row at y = 0, input group in the middle and the output split about it,
    /// each group on its own diffusion, with its gate bar below
    fn cascode_row(
        &self,
        width: i64,
        counts: [usize; 2],
        centre_x: i64,
    ) -> Result<(Cell, MosRow, GateBar)> {
        let device = self.mirror.device;
        let supply = self.mirror.supply();
        let mut part = Cell::new("cascode_row", &[]);
        let left_out = counts[1] / 2;
        let right_out = counts[1] - left_out;
        let groups: Vec<(usize, usize)> = [(1, left_out), (0, counts[0]), (1, right_out)]
            .into_iter()
            .filter(|(_, n)| *n > 0)
            .collect();

        let mut x0 = 0;
        let mut rows = Vec::new();
        for (k, (net, n)) in groups.iter().enumerate() {
            let drain = ["IN", "OUT"][*net];
            let source = self.inner[*net].as_str();
            let gate_nets = vec!["CAS"; *n];
            let region_nets: Vec<&str> = (0..=*n)
                .map(|r| if r % 2 == 0 { source } else { drain })
                .collect();
            let group = draw_row(
                &mut part,
                device,
                width,
                self.cascode_length,
                x0,
                &gate_nets,
                &region_nets,
                source,
                supply,
                &format!("C{k}_"),
            )?;
            x0 = group.diff.x1 + DIFFTAP_SPACE;
            rows.push(group);
        }
        let mut row = rows[0].clone();
        for group in &rows[1..] {
            row.diff = row.diff.union(&group.diff);
            row.gates.extend(group.gates.iter().copied());
            row.regions.extend(group.regions.iter().cloned());
        }

        // one implant over the gaps, which are narrower than the implant spacing
        let implant = match device.polarity() {
            Polarity::N => Layer::Nsdm,
            Polarity::P => Layer::Psdm,
        };
        part.rect(implant, row.diff.expand(IMPLANT_ENCLOSE_DIFF))?;

        // centre the row over the mirror row
        let shift = centre_x - row.diff.centre().x;
        let shift = shift / 5 * 5;
        let mut centred = Cell::new("cascode_row", &[]);
        centred.absorb(part, shift, 0);
        let row = row.translate(shift, 0);
        let all: Vec<usize> = (0..row.gates.len()).collect();
        let bar = gate_bar(&mut centred, &row, &all, Side::Below)?;
        Ok((centred, row, bar))
    }
}

/// The project's cells of this primitive
pub fn cells() -> Vec<CascodeMirror> {
    vec![
        CascodeMirror::new("cascode_n_1to3", Device::Nfet01v8)
            .unit(2000, 1000)
            .cascode_unit(2000, 1000)
            .fingers(2)
            .ratio(1, 3),
        CascodeMirror::new("cascode_p_1to3", Device::Pfet01v8)
            .unit(8000, 1000)
            .cascode_unit(8000, 1000)
            .fingers(2)
            .ratio(1, 3),
    ]
}
