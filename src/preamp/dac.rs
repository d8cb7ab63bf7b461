// ============================================================================
// dac.rs                 Five-bit offset DAC on X of stage 1
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::preamp::stage::Fingers;
use crate::preamp::strip::Strip;
use crate::primitives::array::UnitArray;
use crate::sky130::Device;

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
        let sink = self.sink()?.build()?;
        let mut strip =
            Strip::new(Cell::new(&self.name, &PORTS), "VSSA").supplies(&["VDDA", "VSSA"]);

        // sink units
        strip.add(sink, "U_", &[("G", "NDAC"), ("VSS", "VSSA")])?;

        // switches onto X
        let mut switches = Vec::new();
        for (group, line) in LINES {
            switches.push(self.nfet(&format!("s_{group}"), self.switch, ("X", line, group))?);
        }
        let prefixes: Vec<String> = LINES.iter().map(|(g, _)| format!("S{g}_")).collect();
        strip.add_stack(
            switches
                .into_iter()
                .zip(&prefixes)
                .map(|(cell, prefix)| (cell, prefix.as_str(), &[][..]))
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
        strip.add_stack(or_gate.into_iter().map(|(c, p)| (c, p, &[][..])).collect())?;
        let and_gate = vec![
            (self.nfet("nand_a", n, ("N3", "OFS3", "M3"))?, "NANDNA_"),
            (self.nfet("nand_b", n, ("M3", "OFS4", "VSSA"))?, "NANDNB_"),
            (self.nfet("inv_t3", n, ("T3", "N3", "VSSA"))?, "INV3N_"),
            (self.pfet("nand_pa", p, ("N3", "OFS3", "VDDA"))?, "NANDPA_"),
            (self.pfet("nand_pb", p, ("N3", "OFS4", "VDDA"))?, "NANDPB_"),
            (self.pfet("inv_pt3", p, ("T3", "N3", "VDDA"))?, "INV3P_"),
        ];
        strip.add_stack(and_gate.into_iter().map(|(c, p)| (c, p, &[][..])).collect())?;

        // half-range source on PBA
        strip.add(
            self.pfet("source", self.source, ("X", "PBA", "VDDA"))?,
            "P_",
            &[],
        )?;

        let mut tracks = vec!["X", "OFS0", "OFS1", "OFS2", "OFS3", "OFS4", "PBA", "NDAC"];
        tracks.extend(["T1", "T3"]);
        tracks.extend(GROUPS.iter().map(|(g, _)| *g));
        tracks.extend(["VDDA", "VSSA"]);
        strip.finish(&tracks)
    }
}
