// ============================================================================
// mirror.rs              Ratioed current mirror in one diffusion row
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{check_grid, Rect};
use crate::mos::{draw_row, MosRow};
use crate::primitives::pattern::{interdigitate, RegionKind};
use crate::route::{strap, tap_rail, via1};
use crate::sky130::rules::*;
use crate::sky130::{Device, Layer, Polarity};

/// Most fingers that one row may hold, dummies included
pub const MAX_FINGERS: usize = 64;

/// Height of the drain straps and of the supply rail
const STRAP_HEIGHT: i64 = 400;
/// Gap between the gate bar and the first drain strap, and between straps
const STRAP_GAP: i64 = 300;

#[derive(Debug, Clone)]
pub struct Mirror {
    pub name: String,
    pub device: Device,
    pub unit_width: i64,
    pub length: i64,
    pub fingers_per_unit: usize,
    pub ratio: (usize, usize),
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
        let nets = ["IN", "OUT"];
        let mut cell = Cell::new(&self.name, &["IN", "OUT", supply]);

        // finger row with a dummy at each end
        let mut gate_nets = vec![supply];
        gate_nets.extend(pattern.fingers.iter().map(|_| "IN"));
        gate_nets.push(supply);
        let mut region_nets = vec![supply];
        region_nets.extend(pattern.regions.iter().map(|r| match r {
            RegionKind::Source => supply,
            RegionKind::Drain(net) => nets[*net],
        }));
        region_nets.push(supply);
        let row = draw_row(
            &mut cell,
            self.device,
            width,
            self.length,
            0,
            &gate_nets,
            &region_nets,
            supply,
            supply,
            "M",
        )?;

        let bar = self.gate_bar(&mut cell, &row)?;
        let (out_strap, in_strap) = self.drain_straps(&mut cell, &row, bar)?;
        let rail = self.supply_rail(&mut cell, &row)?;

        // wells
        if self.device.polarity() == Polarity::P {
            let body = row.diff.union(&rail.tap);
            cell.rect(
                Layer::Nwell,
                body.expand(NWELL_ENCLOSE_PDIFF.max(NWELL_ENCLOSE_NTAP)),
            )?;
        }

        cell.label("IN", Layer::Met2, in_strap.centre())?;
        cell.label("OUT", Layer::Met2, out_strap.centre())?;
        cell.label(supply, Layer::Met1, rail.met1.centre())?;
        cell.close_boundary()?;
        Ok(cell)
    }

    /// Joins the active gates above the row and taps them from the input drain nearest the centre
    fn gate_bar(&self, cell: &mut Cell, row: &MosRow) -> Result<Rect> {
        let width = row.diff.y1;
        let active = &row.gates[1..row.gates.len() - 1];
        let li_top = row.regions[0].li.y1;
        let licon_y0 = (width + POLY_LICON_DIFF_SPACE)
            .max(width + IMPLANT_ENCLOSE_DIFF + POLY_LICON_PSDM_SPACE)
            .max(li_top + LI_SPACE + LI_ENCLOSE_LICON_END);
        let licon_y1 = licon_y0 + LICON_SIZE;
        let bar = Rect::new(
            active[0].x0,
            licon_y0 - POLY_ENCLOSE_LICON_END,
            active[active.len() - 1].x1,
            licon_y1 + POLY_ENCLOSE_LICON_END,
        );
        cell.rect(Layer::Poly, bar)?;
        for gate in active {
            cell.rect(
                Layer::Poly,
                Rect::new(gate.x0, gate.y1 - POLY_ENDCAP, gate.x1, bar.y0),
            )?;
        }
        let licon_x = crate::mos::cut_positions(
            bar.x0 + POLY_ENCLOSE_LICON,
            bar.x1 - POLY_ENCLOSE_LICON,
            LICON_SIZE,
            LICON_SPACE,
        );
        for x in &licon_x {
            cell.rect(
                Layer::Licon,
                Rect::new(*x, licon_y0, x + LICON_SIZE, licon_y1),
            )?;
        }
        let cuts = Rect::new(
            licon_x[0],
            licon_y0,
            licon_x[licon_x.len() - 1] + LICON_SIZE,
            licon_y1,
        );
        cell.rect(Layer::Npc, cuts.expand(NPC_ENCLOSE_LICON))?;

        let centre = (row.diff.x0 + row.diff.x1) / 2;
        let tap = row
            .regions
            .iter()
            .filter(|r| r.net == "IN")
            .min_by_key(|r| (r.centre_x - centre).abs())
            .ok_or_else(|| Error::parameter("ratio", "the row has no input drain"))?;
        let mcon = Rect::centred(
            tap.centre_x,
            (licon_y0 + licon_y1) / 2,
            MCON_SIZE,
            MCON_SIZE,
        );
        let li = cuts
            .expand(LI_ENCLOSE_LICON_END)
            .union(&mcon.expand_xy(0, LI_ENCLOSE_LICON_END));
        cell.rect(Layer::Li, li)?;
        cell.rect(Layer::Mcon, mcon)?;
        Ok(li)
    }

    /// Carries every drain column up to its own metal 2 strap, output first
    fn drain_straps(&self, cell: &mut Cell, row: &MosRow, bar: Rect) -> Result<(Rect, Rect)> {
        let out_y0 = bar.y1 + STRAP_GAP;
        let out_strap = Rect::new(row.diff.x0, out_y0, row.diff.x1, out_y0 + STRAP_HEIGHT);
        let in_y0 = out_strap.y1 + STRAP_GAP;
        let in_strap = Rect::new(row.diff.x0, in_y0, row.diff.x1, in_y0 + STRAP_HEIGHT);
        strap(cell, Layer::Met2, out_strap)?;
        strap(cell, Layer::Met2, in_strap)?;
        for region in &row.regions {
            let target = match region.net.as_str() {
                "OUT" => out_strap,
                "IN" => in_strap,
                _ => continue,
            };
            let column = Rect::new(region.met1.x0, region.met1.y0, region.met1.x1, target.y1);
            cell.rect(Layer::Met1, column)?;
            via1(cell, region.centre_x, target.centre().y)?;
        }
        Ok((out_strap, in_strap))
    }

    /// Ties the sources, the dummy gates and the body to a tap rail below the row
    fn supply_rail(&self, cell: &mut Cell, row: &MosRow) -> Result<crate::route::TapRail> {
        let li_bottom = row.regions[0].li.y0;
        let pad_licon_y1 = (-POLY_LICON_DIFF_SPACE)
            .min(-IMPLANT_ENCLOSE_DIFF - POLY_LICON_PSDM_SPACE)
            .min(li_bottom - LI_SPACE - LI_ENCLOSE_LICON_END);
        let pad_licon_y0 = pad_licon_y1 - LICON_SIZE;
        let pad_width = self.length.max(LICON_SIZE + 2 * POLY_ENCLOSE_LICON);
        let mut pads = Vec::new();
        for gate in [row.gates[0], row.gates[row.gates.len() - 1]] {
            let cx = (gate.x0 + gate.x1) / 2;
            let pad = Rect::new(
                cx - pad_width / 2,
                pad_licon_y0 - POLY_ENCLOSE_LICON_END,
                cx - pad_width / 2 + pad_width,
                pad_licon_y1 + POLY_ENCLOSE_LICON_END,
            );
            cell.rect(Layer::Poly, pad)?;
            cell.rect(Layer::Poly, Rect::new(gate.x0, pad.y0, gate.x1, 0))?;
            let licon = Rect::new(
                cx - LICON_SIZE / 2,
                pad_licon_y0,
                cx - LICON_SIZE / 2 + LICON_SIZE,
                pad_licon_y1,
            );
            cell.rect(Layer::Licon, licon)?;
            cell.rect(Layer::Npc, licon.expand(NPC_ENCLOSE_LICON))?;
            pads.push((pad, licon));
        }

        let pad_bottom = pads[0].0.y0;
        let tap_y1 = (pad_licon_y0 - POLY_LICON_DIFF_SPACE)
            .min(pad_licon_y0 - POLY_LICON_PSDM_SPACE - IMPLANT_ENCLOSE_DIFF)
            .min(pad_bottom - POLY_TAP_SPACE)
            .min(-DIFFTAP_SPACE)
            .min(-2 * IMPLANT_ENCLOSE_DIFF);
        let tap_height = LICON_SIZE + 2 * TAP_ENCLOSE_LICON_END;
        let tap = Rect::new(row.diff.x0, tap_y1 - tap_height, row.diff.x1, tap_y1);
        let rail = tap_rail(cell, self.device.polarity(), tap, STRAP_HEIGHT)?;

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
        let supply = self.supply();
        for region in row.regions.iter().filter(|r| r.net == supply) {
            cell.rect(
                Layer::Met1,
                Rect::new(region.met1.x0, rail.met1.y0, region.met1.x1, region.met1.y1),
            )?;
        }
        Ok(rail)
    }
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
