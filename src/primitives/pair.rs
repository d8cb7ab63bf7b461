// ============================================================================
// pair.rs                Common-centroid matched pair in one row
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::mos::{draw_row, COLUMN_WIDTH};
use crate::primitives::mirror::{drain_straps, Mirror, MAX_FINGERS, STRAP_HEIGHT};
use crate::primitives::parts::{
    gate_bar, met1_right, side_tap, tap_above_row, tap_rail_below, tie_regions, well, Side,
};
use crate::primitives::pattern::{interdigitate, RegionKind};
use crate::sky130::rules::*;
use crate::sky130::{Device, Layer, Polarity};

/// Two devices A and B on a common source S, in common centroid with a dummy at each end
#[derive(Debug, Clone)]
pub struct MatchedPair {
    pub name: String,
    pub device: Device,
    pub unit_width: i64,
    pub length: i64,
    pub fingers_per_side: usize,
}

impl MatchedPair {
    pub fn new(name: &str, device: Device) -> Self {
        MatchedPair {
            name: name.to_string(),
            device,
            unit_width: 1000,
            length: 1000,
            fingers_per_side: 2,
        }
    }

    /// Width of each side and gate length in nm
    pub fn unit(mut self, width: i64, length: i64) -> Self {
        self.unit_width = width;
        self.length = length;
        self
    }

    pub fn fingers(mut self, per_side: usize) -> Self {
        self.fingers_per_side = per_side;
        self
    }

    pub fn supply(&self) -> &'static str {
        match self.device.polarity() {
            Polarity::N => "VSS",
            Polarity::P => "VDD",
        }
    }

    pub fn build(&self) -> Result<Cell> {
        let width = Mirror::new(&self.name, self.device)
            .unit(self.unit_width, self.length)
            .fingers(self.fingers_per_side)
            .finger_width()?;
        let count = self.fingers_per_side;
        if 2 * count + 2 > MAX_FINGERS {
            return Err(Error::parameter(
                "fingers",
                format!("{} fingers overflow a row of {MAX_FINGERS}", 2 * count + 2),
            ));
        }
        let pattern = interdigitate(&[count, count])?;
        if pattern
            .centroid_offsets(2)
            .iter()
            .any(|offset| offset.abs() > 1e-9)
        {
            return Err(Error::parameter(
                "fingers",
                format!("{count} fingers per side have no common centroid in one row; use an even count"),
            ));
        }

        let supply = self.supply();
        let mut cell = Cell::new(&self.name, &["DA", "DB", "GA", "GB", "S", supply]);
        let mut gate_nets = vec![supply];
        gate_nets.extend(pattern.fingers.iter().map(|net| ["GA", "GB"][*net]));
        gate_nets.push(supply);
        let mut region_nets = vec![supply];
        region_nets.extend(pattern.regions.iter().map(|r| match r {
            RegionKind::Source => "S",
            RegionKind::Drain(net) => ["DA", "DB"][*net],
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
            "S",
            supply,
            "M",
        )?;

        // A gates above the row, B gates below
        let fingers_of = |net: &str| -> Vec<usize> {
            gate_nets
                .iter()
                .enumerate()
                .filter(|(_, n)| **n == net)
                .map(|(k, _)| k)
                .collect()
        };
        let bar_a = gate_bar(&mut cell, &row, &fingers_of("GA"), Side::Above)?;
        let bar_b = gate_bar(&mut cell, &row, &fingers_of("GB"), Side::Below)?;
        let right = met1_right(&[&row]) + MET1_SPACE + COLUMN_WIDTH / 2;
        let pad_a = side_tap(&mut cell, &bar_a, right, STRAP_HEIGHT)?;
        let pad_b = side_tap(&mut cell, &bar_b, right, STRAP_HEIGHT)?;

        let straps = drain_straps(&mut cell, &row, bar_a.li.y1, &["DA", "DB", "S"])?;
        let rail = tap_rail_below(
            &mut cell,
            self.device,
            &row,
            &[0, row.gates.len() - 1],
            &[bar_b],
            STRAP_HEIGHT,
        )?;
        tie_regions(&mut cell, &row, supply, &rail)?;
        let upper = tap_above_row(&mut cell, self.device, &row, &[bar_a], &rail, supply)?;

        let mut body = vec![row.diff, rail.tap];
        body.extend(upper);
        well(&mut cell, self.device, &body)?;

        cell.label("DA", Layer::Met2, straps[0].centre())?;
        cell.label("DB", Layer::Met2, straps[1].centre())?;
        cell.label("S", Layer::Met2, straps[2].centre())?;
        cell.label("GA", Layer::Met1, pad_a.centre())?;
        cell.label("GB", Layer::Met1, pad_b.centre())?;
        cell.label(supply, Layer::Met1, rail.met1.centre())?;
        cell.close_boundary()?;
        Ok(cell)
    }
}

/// The project's cells of this primitive
pub fn cells() -> Vec<MatchedPair> {
    vec![
        MatchedPair::new("pair_n", Device::Nfet01v8)
            .unit(16000, 1000)
            .fingers(4),
        MatchedPair::new("pair_p", Device::Pfet01v8)
            .unit(16000, 1000)
            .fingers(4),
    ]
}
