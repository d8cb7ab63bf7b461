// ============================================================================
// mirror.rs              Ratioed current mirror in one diffusion row
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{check_grid, Rect};
use crate::mos::{draw_row, MosRow, COLUMN_WIDTH};
use crate::primitives::parts::{
    gate_bar, met1_right, side_tap, tap_above_row, tap_rail_below, tie_regions, well, GateBar, Side,
};
use crate::primitives::pattern::{interdigitate, RegionKind};
use crate::route::{strap, via1, TapRail};
use crate::sky130::rules::*;
use crate::sky130::{Device, Layer, Polarity};

/// Most fingers that one row may hold, dummies included
pub const MAX_FINGERS: usize = 64;

/// Height of the drain straps and of the supply rail
pub const STRAP_HEIGHT: i64 = 400;
/// Gap between the gate bar and the first drain strap, and between straps
pub const STRAP_GAP: i64 = 300;

#[derive(Debug, Clone)]
pub struct Mirror {
    pub name: String,
    pub device: Device,
    pub unit_width: i64,
    pub length: i64,
    pub fingers_per_unit: usize,
    pub ratio: (usize, usize),
    /// Gates on a port G of their own instead of the input drain
    pub gate_port: bool,
}

impl Mirror {
    pub fn new(name: &str, device: Device) -> Self {
        Mirror {
            name: name.to_string(),
            device,
            unit_width: 1000,
            length: 1000,
            fingers_per_unit: 1,
            ratio: (1, 1),
            gate_port: false,
        }
    }

    /// Unit width and gate length in nm
    pub fn unit(mut self, width: i64, length: i64) -> Self {
        self.unit_width = width;
        self.length = length;
        self
    }

    pub fn fingers(mut self, per_unit: usize) -> Self {
        self.fingers_per_unit = per_unit;
        self
    }

    pub fn ratio(mut self, input: usize, output: usize) -> Self {
        self.ratio = (input, output);
        self
    }

    /// Gates on a port G, driven from outside, so that IN is a plain drain
    pub fn gate_port(mut self) -> Self {
        self.gate_port = true;
        self
    }

    /// The net of the active gates
    pub fn gate_net(&self) -> &'static str {
        if self.gate_port {
            "G"
        } else {
            "IN"
        }
    }

    pub fn supply(&self) -> &'static str {
        match self.device.polarity() {
            Polarity::N => "VSS",
            Polarity::P => "VDD",
        }
    }

    /// Width of one finger, checked against the grid and the kit
    pub fn finger_width(&self) -> Result<i64> {
        if self.fingers_per_unit == 0 {
            return Err(Error::parameter(
                "fingers",
                "a unit needs at least one finger",
            ));
        }
        check_grid("unit width", self.unit_width)?;
        check_grid("gate length", self.length)?;
        let fingers = self.fingers_per_unit as i64;
        if self.unit_width % fingers != 0 {
            return Err(Error::parameter(
                "fingers",
                format!(
                    "{} nm does not split into {fingers} fingers",
                    self.unit_width
                ),
            ));
        }
        let width = check_grid("finger width", self.unit_width / fingers)?;
        if width < self.device.min_width() {
            return Err(Error::parameter(
                "w",
                format!(
                    "a finger of {width} nm is under the kit's minimum of {} nm",
                    self.device.min_width()
                ),
            ));
        }
        if self.length < self.device.min_length() {
            return Err(Error::parameter(
                "l",
                format!(
                    "{} nm is under the kit's minimum of {} nm",
                    self.length,
                    self.device.min_length()
                ),
            ));
        }
        Ok(width)
    }

    pub fn build(&self) -> Result<Cell> {
        let supply = self.supply();
        let ports: Vec<&str> = if self.gate_port {
            vec!["IN", "OUT", "G", supply]
        } else {
            vec!["IN", "OUT", supply]
        };
        let mut cell = Cell::new(&self.name, &ports);
        let (row, bar, rail) = self.draw_mirror_base(&mut cell, ["IN", "OUT"])?;
        let gate_pad = if self.gate_port {
            let right = met1_right(&[&row]) + MET1_SPACE + COLUMN_WIDTH / 2;
            Some(side_tap(&mut cell, &bar, right, STRAP_HEIGHT)?)
        } else {
            self.gate_tap(&mut cell, &row, &bar)?;
            None
        };
        let straps = drain_straps(&mut cell, &row, bar.li.y1, &["OUT", "IN"])?;
        let (out_strap, in_strap) = (straps[0], straps[1]);
        let upper = tap_above_row(&mut cell, self.device, &row, &[bar], &rail, supply)?;

        let mut body = vec![row.diff, rail.tap];
        body.extend(upper);
        well(&mut cell, self.device, &body)?;

        cell.label("IN", Layer::Met2, in_strap.centre())?;
        cell.label("OUT", Layer::Met2, out_strap.centre())?;
        if let Some(pad) = gate_pad {
            cell.label("G", Layer::Met1, pad.centre())?;
        }
        cell.label(supply, Layer::Met1, rail.met1.centre())?;
        cell.close_boundary()?;
        Ok(cell)
    }

    /// The finger row in common centroid with a dummy at each end, its drains on
    /// `drains` (input, output), gates on IN and sources on the supply
    pub fn draw_mirror_row(&self, cell: &mut Cell, drains: [&str; 2]) -> Result<MosRow> {
        let (input, output) = self.ratio;
        if input == 0 || output == 0 {
            return Err(Error::parameter(
                "ratio",
                format!("{input}:{output} has a side of zero units"),
            ));
        }
        let width = self.finger_width()?;
        let counts = [
            input * self.fingers_per_unit,
            output * self.fingers_per_unit,
        ];
        if counts[0] + counts[1] + 2 > MAX_FINGERS {
            return Err(Error::parameter(
                "fingers",
                format!(
                    "{} fingers overflow a row of {MAX_FINGERS}",
                    counts[0] + counts[1] + 2
                ),
            ));
        }
        let pattern = interdigitate(&counts)?;
        let supply = self.supply();
        let mut gate_nets = vec![supply];
        gate_nets.extend(pattern.fingers.iter().map(|_| self.gate_net()));
        gate_nets.push(supply);
        let mut region_nets = vec![supply];
        region_nets.extend(pattern.regions.iter().map(|r| match r {
            RegionKind::Source => supply,
            RegionKind::Drain(net) => drains[*net],
        }));
        region_nets.push(supply);
        draw_row(
            cell,
            self.device,
            width,
            self.length,
            0,
            &gate_nets,
            &region_nets,
            supply,
            supply,
            "M",
        )
    }

    /// The mirror row with its gates joined above it and its sources, dummies and
    /// body on a tap rail below it
    pub fn draw_mirror_base(
        &self,
        cell: &mut Cell,
        drains: [&str; 2],
    ) -> Result<(MosRow, GateBar, TapRail)> {
        let row = self.draw_mirror_row(cell, drains)?;
        let active: Vec<usize> = (1..row.gates.len() - 1).collect();
        let bar = gate_bar(cell, &row, &active, Side::Above)?;
        let rail = tap_rail_below(
            cell,
            self.device,
            &row,
            &[0, row.gates.len() - 1],
            &[],
            STRAP_HEIGHT,
        )?;
        tie_regions(cell, &row, self.supply(), &rail)?;
        Ok((row, bar, rail))
    }

    /// Taps the gate bar from the input drain column nearest the centre
    fn gate_tap(&self, cell: &mut Cell, row: &MosRow, bar: &GateBar) -> Result<()> {
        let centre = (row.diff.x0 + row.diff.x1) / 2;
        let tap = row
            .regions
            .iter()
            .filter(|r| r.net == "IN")
            .min_by_key(|r| (r.centre_x - centre).abs())
            .ok_or_else(|| Error::parameter("ratio", "the row has no input drain"))?;
        let mcon = Rect::centred(tap.centre_x, bar.cuts.centre().y, MCON_SIZE, MCON_SIZE);
        cell.rect(Layer::Mcon, mcon)?;

        // A lone input finger leaves its drain at a row end, beyond the bar, so the
        // bar's li is carried out under the mcon.
        let reach = mcon.expand_xy(LI_ENCLOSE_LICON_END, 0);
        if reach.x0 < bar.li.x0 || reach.x1 > bar.li.x1 {
            cell.rect(
                Layer::Li,
                Rect::new(
                    reach.x0.min(bar.li.x0),
                    bar.li.y0,
                    reach.x1.max(bar.li.x1),
                    bar.li.y1,
                ),
            )?;
        }
        Ok(())
    }
}

/// Carries every drain column of `nets` up to its own metal 2 strap above `floor`, the first net lowest
pub fn drain_straps(cell: &mut Cell, row: &MosRow, floor: i64, nets: &[&str]) -> Result<Vec<Rect>> {
    let mut straps = Vec::new();
    let mut y0 = floor + STRAP_GAP;
    for _ in nets {
        let rect = Rect::new(row.diff.x0, y0, row.diff.x1, y0 + STRAP_HEIGHT);
        strap(cell, Layer::Met2, rect)?;
        straps.push(rect);
        y0 += STRAP_HEIGHT + STRAP_GAP;
    }
    for region in &row.regions {
        let Some(k) = nets.iter().position(|n| *n == region.net) else {
            continue;
        };
        let target = straps[k];
        let column = Rect::new(region.met1.x0, region.met1.y0, region.met1.x1, target.y1);
        cell.rect(Layer::Met1, column)?;
        via1(cell, region.centre_x, target.centre().y)?;
    }
    Ok(straps)
}

/// The project's cells of this primitive
pub fn cells() -> Vec<Mirror> {
    vec![
        Mirror::new("mirror_n_1to3", Device::Nfet01v8)
            .unit(2000, 1000)
            .fingers(2)
            .ratio(1, 3),
        Mirror::new("mirror_p_1to3", Device::Pfet01v8)
            .unit(8000, 1000)
            .fingers(2)
            .ratio(1, 3),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    fn on_li(cell: &Cell, cut: &Rect) -> bool {
        cell.shapes.iter().any(|s| {
            s.layer == Layer::Li
                && s.rect.x0 <= cut.x0
                && s.rect.y0 <= cut.y0
                && s.rect.x1 >= cut.x1
                && s.rect.y1 >= cut.y1
        })
    }

    #[test]
    fn lone_input_finger_gate_tap_lands_on_li() {
        for (device, ratio) in [
            (Device::Nfet01v8, (1, 1)),
            (Device::Pfet01v8, (1, 2)),
            (Device::Pfet01v8, (1, 8)),
        ] {
            let cell = Mirror::new("t", device)
                .unit(1000, 500)
                .fingers(1)
                .ratio(ratio.0, ratio.1)
                .build()
                .unwrap();
            for cut in cell.shapes.iter().filter(|s| s.layer == Layer::Mcon) {
                assert!(
                    on_li(&cell, &cut.rect),
                    "{ratio:?}: mcon at {:?} has no li",
                    cut.rect
                );
            }
        }
    }
}
