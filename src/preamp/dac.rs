// ============================================================================
// dac.rs                 Five-bit offset DAC on X of stage 1
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{Orientation, Rect};
use crate::preamp::floor::{
    oriented, pin_shape, Columns, Floor, GUTTER_MARGIN, HALF_VIA1_LANDING, TRACK_HEIGHT,
};
use crate::primitives::array::UnitArray;
use crate::primitives::fingers::Fingers;
use crate::route::{strap, via1};
use crate::sky130::rules::*;
use crate::sky130::{Device, Layer};

/// Ports of the DAC, in order
pub const PORTS: [&str; 10] = [
    "X", "OFS0", "OFS1", "OFS2", "OFS3", "OFS4", "PBA", "NDAC", "VDDA", "VSSA",
];

/// Sink groups: three unary groups of the two MSBs, then the binary groups of the LSBs
pub const GROUPS: [(&str, usize); 6] = [
    ("DT1", 8),
    ("DT2", 8),
    ("DT3", 8),
    ("DB2", 4),
    ("DB1", 2),
    ("DB0", 1),
];

/// The line that switches each group onto X
pub const LINES: [(&str, &str); 6] = [
    ("DT1", "T1"),
    ("DT2", "OFS4"),
    ("DT3", "T3"),
    ("DB2", "OFS2"),
    ("DB1", "OFS1"),
    ("DB0", "OFS0"),
];

/// An offset DAC: a pfet source of half the range on PBA into X, and a sink of unit
/// devices on NDAC in groups that series switches put on X
#[derive(Debug, Clone)]
pub struct Dac {
    pub name: String,
    /// Code width in bits
    pub bits: usize,
    /// Rows and columns of the sink array
    pub array: (usize, usize),
    /// Sink unit, nfet_01v8, two fingers
    pub unit: Fingers,
    /// Pfet source on PBA, pfet_01v8
    pub source: Fingers,
    /// Series switch of each group, nfet_01v8
    pub switch: Fingers,
    /// Decoder devices, nfet_01v8 and pfet_01v8 of one finger each
    pub logic_n: Fingers,
    pub logic_p: Fingers,
}

impl Dac {
    pub fn chosen() -> Self {
        Dac {
            name: "preamp_dac".to_string(),
            bits: 5,
            array: (4, 8),
            unit: Fingers::new(840, 4_000, 2),
            source: Fingers::new(10_000, 1_000, 1),
            switch: Fingers::new(1_000, 150, 1),
            logic_n: Fingers::new(420, 150, 1),
            logic_p: Fingers::new(840, 150, 1),
        }
    }

    /// The 31 sink units in a rows x columns array of an even number of places. Each place
    /// is paired with its mirror image through the array's centre, the pairs nearest the
    /// centre go to DB0 (with a spare as its partner), DB1 and DB2, the next ones in turn
    /// to DT1, DT2 and DT3, and any left over are spares, so that every group but DB0 has
    /// its centroid at the centre.
    pub fn sink(&self) -> Result<UnitArray> {
        if self.bits != 5 {
            return Err(Error::parameter(
                "bits",
                format!("the DAC decodes a code of 5 bits, not {}", self.bits),
            ));
        }
        if self.unit.count != 2 {
            return Err(Error::parameter(
                "unit",
                format!("a sink unit is two fingers, not {}", self.unit.count),
            ));
        }
        let (rows, columns) = self.array;
        let places = rows * columns;
        if places < 32 || places % 2 != 0 {
            return Err(Error::parameter(
                "array",
                format!(
                    "{rows} x {columns} places hold no common centroid for 31 units and a spare"
                ),
            ));
        }

        // pairs through the centre, nearest first
        let mut pairs: Vec<((usize, usize), (usize, usize))> = Vec::new();
        for r in 0..rows {
            for c in 0..columns {
                let mirror = (rows - 1 - r, columns - 1 - c);
                if (r, c) < mirror {
                    pairs.push(((r, c), mirror));
                }
            }
        }
        let distance = |(r, c): (usize, usize)| {
            let dr = 2 * r as i64 - (rows as i64 - 1);
            let dc = 2 * c as i64 - (columns as i64 - 1);
            (dr * dr + dc * dc, r, c)
        };
        pairs.sort_by_key(|(a, _)| distance(*a));

        let mut units: Vec<(&str, Vec<(usize, usize)>)> =
            GROUPS.iter().map(|(g, _)| (*g, Vec::new())).collect();
        let mut spare = Vec::new();
        let mut rest = pairs.into_iter();
        let mut take = |group: &str, units: &mut Vec<(&str, Vec<(usize, usize)>)>| {
            let (a, b) = rest.next().expect("32 places hold 16 pairs");
            let slot = units.iter_mut().find(|(g, _)| *g == group).expect("group");
            slot.1.extend([a, b]);
        };
        take("DB0", &mut units);
        take("DB1", &mut units);
        take("DB2", &mut units);
        take("DB2", &mut units);
        for _ in 0..4 {
            for group in ["DT1", "DT2", "DT3"] {
                take(group, &mut units);
            }
        }
        let db0 = units.iter_mut().find(|(g, _)| *g == "DB0").expect("DB0");
        spare.push(db0.1.pop().expect("DB0 holds a pair"));
        for (a, b) in rest {
            spare.extend([a, b]);
        }

        let mut array = UnitArray::new("dac_sink", Device::Nfet01v8)
            .unit(self.unit.width * 2, self.unit.length)
            .size(rows, columns);
        for (group, places) in &units {
            array = array.assign(group, places);
        }
        Ok(array.spare(&spare))
    }

    fn nfet(&self, name: &str, fingers: Fingers, nets: (&str, &str, &str)) -> Result<Cell> {
        fingers.part(name, Device::Nfet01v8, nets, "VSSA")
    }

    fn pfet(&self, name: &str, fingers: Fingers, nets: (&str, &str, &str)) -> Result<Cell> {
        fingers.part(name, Device::Pfet01v8, nets, "VDDA")
    }

    pub fn build(&self) -> Result<Cell> {
        let mut sink = self.sink()?.drain_lines();
        if sink.columns == 2 * sink.rows {
            sink = sink.folded();
        }
        let array = oriented(&sink.build()?, Orientation::MXR90)?;
        let mut floor = Floor::new(Cell::new(&self.name, &PORTS), Columns::LANDING)
            .supplies(&["VDDA", "VSSA"])
            .row("VSSA");

        // switches onto X; each source is joined to its units by hand below
        let mut switches = Vec::new();
        let mut sources = Vec::new();
        for (group, line) in LINES {
            let mut part = self.nfet(&format!("s_{group}"), self.switch, ("X", line, group))?;
            let label = part
                .labels
                .iter()
                .position(|l| l.net == group)
                .ok_or_else(|| Error::parameter("switch", format!("{group} has no pin")))?;
            let at = part.labels.remove(label).at;
            let pin = pin_shape(&part.shapes, Layer::Met2, at)
                .ok_or_else(|| Error::parameter("switch", format!("{group} has no strap")))?;
            sources.push((group, format!("S{group}_"), pin));
            switches.push(part);
        }
        floor.add_stack(
            switches
                .into_iter()
                .zip(&sources)
                .map(|(cell, (_, prefix, _))| (cell, prefix.as_str(), &[][..]))
                .collect(),
        )?;

        // decoder: T1 = OFS3 or OFS4 and T3 = OFS3 and OFS4, each gate in a stack of its
        // own so that its inner nets stay in one gutter
        let (n, p) = (self.logic_n, self.logic_p);
        let or_gate = vec![
            (self.nfet("nor_a", n, ("N1", "OFS3", "VSSA"))?, "NORNA_"),
            (self.nfet("nor_b", n, ("N1", "OFS4", "VSSA"))?, "NORNB_"),
            (self.nfet("inv_t1", n, ("T1", "N1", "VSSA"))?, "INV1N_"),
            (self.pfet("nor_pa", p, ("M1", "OFS3", "VDDA"))?, "NORPA_"),
            (self.pfet("nor_pb", p, ("N1", "OFS4", "M1"))?, "NORPB_"),
            (self.pfet("inv_pt1", p, ("T1", "N1", "VDDA"))?, "INV1P_"),
        ];
        floor.add_stack(or_gate.into_iter().map(|(c, p)| (c, p, &[][..])).collect())?;

        // and gate with the half-range source on PBA above it
        let and_gate = vec![
            (self.nfet("nand_a", n, ("N3", "OFS3", "M3"))?, "NANDNA_"),
            (self.nfet("nand_b", n, ("M3", "OFS4", "VSSA"))?, "NANDNB_"),
            (self.nfet("inv_t3", n, ("T3", "N3", "VSSA"))?, "INV3N_"),
            (self.pfet("nand_pa", p, ("N3", "OFS3", "VDDA"))?, "NANDPA_"),
            (self.pfet("nand_pb", p, ("N3", "OFS4", "VDDA"))?, "NANDPB_"),
            (self.pfet("inv_pt3", p, ("T3", "N3", "VDDA"))?, "INV3P_"),
            (
                self.pfet("source", self.source, ("X", "PBA", "VDDA"))?,
                "P_",
            ),
        ];
        floor.add_stack(and_gate.into_iter().map(|(c, p)| (c, p, &[][..])).collect())?;

        let sources: Vec<(&str, Rect)> = sources
            .iter()
            .map(|(group, prefix, pin)| {
                let pin = floor.locate(prefix, pin).expect("switch placed");
                (*group, pin)
            })
            .collect();
        self.join_sink(&mut floor, array, &sources)?;

        let mut tracks = vec!["X", "OFS0", "OFS1", "OFS2", "OFS3", "OFS4", "PBA"];
        tracks.extend(["T1", "T3", "VDDA", "VSSA"]);
        let mut cell = floor.finish(&tracks)?;

        // the units lead the netlist, as they are the first part
        let (mut units, rest): (Vec<_>, Vec<_>) = std::mem::take(&mut cell.devices)
            .into_iter()
            .partition(|d| d.name.starts_with("U_"));
        units.extend(rest);
        cell.devices = units;
        Ok(cell)
    }

    /// Places the turned sink array left of the row, at a height where the metal 2 from
    /// each switch's source to its drain strap crosses no drain line of another group, and
    /// joins its gate, supply and drains
    fn join_sink(&self, floor: &mut Floor, array: Cell, sources: &[(&str, Rect)]) -> Result<()> {
        let pin = |net: &str, layer: Layer| -> Result<Rect> {
            let label = array
                .labels
                .iter()
                .find(|l| l.net == net && l.layer == layer)
                .ok_or_else(|| Error::parameter("sink", format!("{net} has no pin")))?;
            pin_shape(&array.shapes, layer, label.at)
                .ok_or_else(|| Error::parameter("sink", format!("{net} has no shape")))
        };
        let gate = pin("G", Layer::Met1)?;
        let supply = pin("VSS", Layer::Met2)?;
        let bbox = array
            .bbox()
            .ok_or_else(|| Error::parameter("sink", "the array has no shapes"))?;

        // NDAC pad under the gate bar
        let pad_y = gate.y0 - MET2_SPACE - TRACK_HEIGHT / 2 - 100;
        let pad = Rect::new(
            gate.x0,
            pad_y - TRACK_HEIGHT / 2,
            gate.x1,
            pad_y + TRACK_HEIGHT / 2,
        );
        let bottom = pad.y0.min(bbox.y0);

        // drop from beyond the supply bar's last rail down to the bus
        let drop_x = supply.x1 + MET1_SPACE + HALF_VIA1_LANDING;
        let drop = Rect::new(
            drop_x - HALF_VIA1_LANDING,
            0,
            drop_x + HALF_VIA1_LANDING,
            supply.y1,
        );

        // height: the lowest at which every source reaches its drains in the clear
        let dx = -GUTTER_MARGIN - bbox.x1;
        let lowest = -GUTTER_MARGIN - TRACK_HEIGHT - bottom;
        let met2: Vec<Rect> = array
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Met2)
            .map(|s| s.rect)
            .collect();
        let columns: Vec<(&str, Rect)> = sources
            .iter()
            .map(|(group, _)| pin(group, Layer::Met1).map(|r| (*group, r)))
            .collect::<Result<_>>()?;
        let clear = |dy: i64| {
            sources
                .iter()
                .zip(&columns)
                .all(|((_, strap), (_, column))| {
                    let x = column.centre().x + dx;
                    let window = Rect::new(
                        x - VIA_SIZE / 2 - MET2_ENCLOSE_VIA_END - MET2_SPACE,
                        strap.y0 - MET2_SPACE,
                        strap.x0,
                        strap.y1 + MET2_SPACE,
                    )
                    .translate(-dx, -dy);
                    !met2.iter().any(|r| r.overlaps(&window))
                })
        };
        let dy = (0..2_000)
            .map(|k| lowest + k * 10)
            .find(|dy| clear(*dy))
            .ok_or_else(|| {
                Error::parameter("sink", "no height lets every source reach its drains")
            })?;
        floor.place(
            array,
            Orientation::R0,
            (bbox.x0 + dx, bbox.y0 + dy),
            "U_",
            &[("G", "NDAC"), ("VSS", "VSSA")],
        )?;
        let cell = floor.cell_mut();

        // gate: a tab down to the NDAC pad
        let gate = gate.translate(dx, dy);
        let pad = pad.translate(dx, dy);
        let tab_x = gate.x0 + HALF_VIA1_LANDING;
        cell.rect(
            Layer::Met1,
            Rect::new(
                gate.x0,
                pad.centre().y - 160,
                gate.x0 + 2 * HALF_VIA1_LANDING,
                gate.y1,
            ),
        )?;
        via1(cell, tab_x, pad.centre().y)?;
        strap(cell, Layer::Met2, pad)?;
        cell.label("NDAC", Layer::Met2, pad.centre())?;

        // supply: down to the level of the row's bus and along it
        let drop = drop.translate(dx, dy);
        let supply = supply.translate(dx, dy);
        let bus = Rect::new(drop.x0, -GUTTER_MARGIN - TRACK_HEIGHT, 400, -GUTTER_MARGIN);
        strap(
            cell,
            Layer::Met2,
            Rect::new(
                supply.x0,
                supply.y0,
                drop_x + dx + VIA_SIZE / 2 + MET2_ENCLOSE_VIA_END,
                supply.y1,
            ),
        )?;
        // the via's metal 1 stays inside the bar's height, clear of the last row's ties
        via1(
            cell,
            drop_x + dx,
            supply.y1 - VIA_SIZE / 2 - MET1_ENCLOSE_VIA_END,
        )?;
        cell.rect(Layer::Met1, Rect::new(drop.x0, bus.y0, drop.x1, drop.y1))?;
        strap(cell, Layer::Met1, bus)?;

        // sources: metal 2 to a via on the drain strap of the group
        for ((_, strap_rect), (_, column)) in sources.iter().zip(&columns) {
            let column = column.translate(dx, dy);
            let x = column.centre().x;
            let y = strap_rect.centre().y;
            strap(
                cell,
                Layer::Met2,
                Rect::new(
                    x - VIA_SIZE / 2 - MET2_ENCLOSE_VIA_END,
                    strap_rect.y0,
                    strap_rect.x0 + 100,
                    strap_rect.y1,
                ),
            )?;
            via1(cell, x, y)?;
            let reach = VIA_SIZE / 2 + MET1_ENCLOSE_VIA_END;
            if y - reach < column.y0 || y + reach > column.y1 {
                cell.rect(
                    Layer::Met1,
                    Rect::new(
                        column.x0,
                        column.y0.min(y - reach),
                        column.x1,
                        column.y1.max(y + reach),
                    ),
                )?;
            }
        }
        Ok(())
    }
}
