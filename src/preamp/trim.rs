// ============================================================================
// trim.rs                Four-bit gain trim of stage 5
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::Rect;
use crate::preamp::floor::{
    Columns, Floor, CHANNEL_MARGIN, HALF_LANDING, SUPPLY_TRACK_HEIGHT, TRACK_GAP, TRACK_HEIGHT,
};
use crate::primitives::fingers::Fingers;
use crate::sky130::rules::{NWELL_SPACE, NWELL_WIDTH};
use crate::sky130::{Device, Layer};

/// Code inputs, GAIN3 the MSB
pub const CODE: [&str; 4] = ["GAIN0", "GAIN1", "GAIN2", "GAIN3"];

/// Ports of the trim drawn alone, in order
pub const PORTS: [&str; 10] = [
    "G", "Y", "VCAS", "PB", "GAIN0", "GAIN1", "GAIN2", "GAIN3", "VDD", "VSS",
];

/// The gain trim: a base finger and binary groups of segments beside N4A on G, each under
/// its own cascode, whose gate is switched between VCAS and VSS, and a pfet partner on PB
/// for the base and for each group, switched by the same bit, that supplies its DC current
#[derive(Debug, Clone)]
pub struct Trim {
    /// Code width in bits
    pub bits: usize,
    /// Base finger beside N4A, nfet_01v8_lvt
    pub base: Fingers,
    /// One segment, nfet_01v8_lvt; no wider than N4A's finger
    pub segment: Fingers,
    /// Cascode of the base and of each segment, nfet_01v8_lvt
    pub cascode: Fingers,
    /// Cascode gate switches and the bit's inverter, nfet_01v8 and pfet_01v8
    pub switch_n: Fingers,
    pub switch_p: Fingers,
    /// Partner of the base and of one segment, pfet_01v8 on PB
    pub partner_base: Fingers,
    pub partner_segment: Fingers,
    /// Series switch of each group's partner, pfet_01v8
    pub partner_switch: Fingers,
}

impl Trim {
    /// The segment of 2/1.5 um carries 1.2 % more than its drawn share of N1 at ss and
    /// 3.4 % less at ff, against N1's 10 um fingers. A partner of 8.3/1 um drifted the
    /// other way from P_IN's 25/1 um fingers, by -1.2 % and +1.7 %, and the DC current at
    /// OUT moved by 3.03 uA over the codes at ss. A partner of 14/1.4 um drifts by +2.2 %
    /// and -2.2 %, which follows the segment within 1.2 % at both corners for the same
    /// current at tt. Its series switch is 2.5 um wide, so that the taller partner keeps
    /// the stage's height.
    pub fn chosen() -> Self {
        Trim {
            bits: 4,
            base: Fingers::new(3_300, 1_500, 1),
            segment: Fingers::new(2_000, 1_500, 1),
            cascode: Fingers::new(2_000, 150, 1),
            switch_n: Fingers::new(420, 150, 1),
            switch_p: Fingers::new(840, 150, 1),
            partner_base: Fingers::new(16_600, 1_000, 1),
            partner_segment: Fingers::new(14_000, 1_400, 1),
            partner_switch: Fingers::new(2_500, 150, 1),
        }
    }

    /// Refuses a code of other than four bits and a segment wider than N4A's finger
    pub fn check(&self, n4a_finger: i64) -> Result<()> {
        if self.bits != 4 {
            return Err(Error::parameter(
                "bits",
                format!("the trim decodes a code of 4 bits, not {}", self.bits),
            ));
        }
        for (name, fingers) in [("segment", self.segment), ("base", self.base)] {
            if fingers.width > n4a_finger {
                return Err(Error::parameter(
                    name,
                    format!(
                        "a {name} of {} nm is wider than N4A's finger of {n4a_finger} nm",
                        fingers.width
                    ),
                ));
            }
        }
        Ok(())
    }

    fn device(
        name: &str,
        device: Device,
        fingers: Fingers,
        count: usize,
        nets: (&str, &str, &str),
    ) -> Result<Cell> {
        let supply = match device {
            Device::Pfet01v8 => "VDD",
            _ => "VSS",
        };
        fingers.times(count).part(name, device, nets, supply)
    }

    /// The trim alone, as preamp_trim, for its own DRC, LVS and LEF; stage 5 draws the
    /// same stacks beside the stage
    pub fn build(&self, n4a_finger: i64) -> Result<Cell> {
        self.check(n4a_finger)?;
        let mut floor = Floor::new(Cell::new("preamp_trim", &PORTS), Columns::LANDING)
            .supplies(&["VDD", "VSS"]);
        let outline = self.lay(&mut floor, 0, 0)?;

        // VSS bus along the rails of the lowest parts
        let bus = Rect::new(outline.x0, BUS_Y0, outline.x1, BUS_Y1);
        floor.metal1("VSS", bus)?;
        floor.label("VSS", Layer::Met1, bus.centre())?;

        let mut y0 = outline.y1 + CHANNEL_MARGIN;
        let mut tracks = vec!["VSS", "VDD"];
        tracks.extend(CODE);
        tracks.extend(["PB", "VCAS", "Y", "G"]);
        for net in tracks {
            let height = if net == "VDD" || net == "VSS" {
                SUPPLY_TRACK_HEIGHT
            } else {
                TRACK_HEIGHT
            };
            let x0 = floor
                .column_x0(net)
                .ok_or_else(|| Error::parameter("trim", format!("no column reaches {net}")))?;
            floor.track(net, y0, height, x0 - HALF_LANDING, outline.x1)?;
            y0 += height + TRACK_GAP;
        }
        floor.finish(&[])
    }

    /// The base and the four groups in stacks side by side from (x, y), each pin on a
    /// column over its stack; returns the outline of the stacks
    pub fn lay(&self, floor: &mut Floor, x: i64, y: i64) -> Result<Rect> {
        let mut x = x;
        let mut outline: Option<Rect> = None;
        let mut left_well: Option<Rect> = None;
        for parts in self.stacks()? {
            let top = parts
                .last()
                .map(|(part, _)| (part.layer_bbox(Layer::Nwell), part.bbox()))
                .ok_or_else(|| Error::parameter("trim", "a stack with no parts"))?;
            let stack = floor.stack(parts, x, y, PART_GAP, &TRACKED, "")?;

            // The partners' wells, all on VDD, are joined where neighbouring stacks
            // bring them nearer than the well spacing.
            let well = match top {
                (Some(well), Some(bbox)) => {
                    Some(well.translate(stack.x0 - bbox.x0, stack.y1 - bbox.y1))
                }
                _ => None,
            };
            if let (Some(left), Some(right)) = (left_well, well) {
                let (y0, y1) = (left.y0.max(right.y0), left.y1.min(right.y1));
                let gap = right.x0 - left.x1;
                if gap > 0 && gap < NWELL_SPACE && y1 - y0 >= NWELL_WIDTH {
                    floor.rect(Layer::Nwell, Rect::new(left.x1, y0, right.x0, y1))?;
                }
            }
            left_well = well;

            x = stack.x1 + STACK_GAP;
            outline = Some(outline.map_or(stack, |o| o.union(&stack)));
        }
        outline.ok_or_else(|| Error::parameter("trim", "no stacks"))
    }

    /// The base, then each group, as stacks of parts from the bottom up with their prefixes
    fn stacks(&self) -> Result<Vec<Vec<(Cell, String)>>> {
        let lvt = Device::Nfet01v8Lvt;
        let (nfet, pfet) = (Device::Nfet01v8, Device::Pfet01v8);

        // base, always on
        let mut stacks = vec![vec![
            (
                Self::device("base", lvt, self.base, 1, ("DB", "G", "VSS"))?,
                "TB_".to_string(),
            ),
            (
                Self::device("base_c", lvt, self.cascode, 1, ("Y", "VCAS", "DB"))?,
                "TBC_".to_string(),
            ),
            (
                Self::device("base_p", pfet, self.partner_base, 1, ("Y", "PB", "VDD"))?,
                "TBP_".to_string(),
            ),
        ]];

        // groups of 1, 2, 4 and 8 segments
        for (bit, code) in CODE.iter().enumerate() {
            let count = 1 << bit;
            let drain = format!("DG{bit}");
            let gate = format!("CG{bit}");
            let inverse = format!("GB{bit}");
            let partner = format!("PD{bit}");
            let parts = vec![
                Self::device("segments", lvt, self.segment, count, (&drain, "G", "VSS"))?,
                Self::device("cascode", lvt, self.cascode, count, ("Y", &gate, &drain))?,
                Self::device("pass", nfet, self.switch_n, 1, ("VCAS", code, &gate))?,
                Self::device("pull", nfet, self.switch_n, 1, (&gate, &inverse, "VSS"))?,
                Self::device("inv_n", nfet, self.switch_n, 1, (&inverse, code, "VSS"))?,
                Self::device("inv_p", pfet, self.switch_p, 1, (&inverse, code, "VDD"))?,
                Self::device(
                    "partner_s",
                    pfet,
                    self.partner_switch,
                    1,
                    ("Y", &inverse, &partner),
                )?,
                Self::device(
                    "partner",
                    pfet,
                    self.partner_segment,
                    count,
                    (&partner, "PB", "VDD"),
                )?,
            ];
            let prefixes = ["S", "C", "SP", "SN", "IN", "IP", "PS", "P"];
            stacks.push(
                parts
                    .into_iter()
                    .zip(prefixes)
                    .map(|(part, prefix)| (part, format!("T{bit}{prefix}_")))
                    .collect(),
            );
        }
        Ok(stacks)
    }
}

/// Nets that leave the trim on tracks
pub const TRACKED: [&str; 10] = [
    "G", "Y", "VCAS", "PB", "GAIN0", "GAIN1", "GAIN2", "GAIN3", "VDD", "VSS",
];

/// Room between parts in a stack, and between stacks
const PART_GAP: i64 = 150;
const STACK_GAP: i64 = 400;
/// The VSS bus, on the rails of the lowest parts
pub const BUS_Y0: i64 = 130;
pub const BUS_Y1: i64 = 530;
