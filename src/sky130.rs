// ============================================================================
// sky130.rs              Layers, design rules and devices of SKY130
// ============================================================================

use crate::error::{Error, Result};

/// Manufacturing grid (x.1b), nm
pub const GRID: i64 = 5;

// ----------------------------------------------------------------------------
// Layers
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Npc,
    Nsdm,
    Psdm,
    Lvtn,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    SubstrateCut,
    Boundary,
}

impl Layer {
    /// GDS layer and datatype of the drawing
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::SubstrateCut => (81, 53),
            Layer::Boundary => (235, 4),
        }
    }

    /// GDS layer and texttype of port labels, for the layers that carry them
    pub fn label_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            Layer::Met3 => Some((70, 5)),
            Layer::Met4 => Some((71, 5)),
            _ => None,
        }
    }

    pub fn is_metal(self) -> bool {
        matches!(
            self,
            Layer::Li | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4
        )
    }

    pub const ALL: [Layer; 20] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Npc,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Lvtn,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::SubstrateCut,
        Layer::Boundary,
    ];

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL
            .into_iter()
            .find(|l| l.gds() == (layer, datatype))
    }
}

// ----------------------------------------------------------------------------
// Design rules, nm
// ----------------------------------------------------------------------------

pub mod rules {
    /// difftap.3: diff or tap spacing
    pub const DIFFTAP_SPACE: i64 = 270;
    /// difftap.8: nwell enclosure of p diffusion
    pub const NWELL_ENCLOSE_PDIFF: i64 = 180;
    /// difftap.9: n diffusion spacing to nwell
    pub const DIFF_NWELL_SPACE: i64 = 340;
    /// difftap.10: nwell enclosure of n tap
    pub const NWELL_ENCLOSE_NTAP: i64 = 180;
    /// difftap.11: p tap spacing to nwell
    pub const TAP_NWELL_SPACE: i64 = 130;
    /// nwell.1: nwell width
    pub const NWELL_WIDTH: i64 = 840;
    /// nwell.2a: nwell spacing, wells nearer than this are merged
    pub const NWELL_SPACE: i64 = 1_270;

    /// poly.1a: poly width
    pub const POLY_WIDTH: i64 = 150;
    /// poly.2: poly spacing
    pub const POLY_SPACE: i64 = 210;
    /// poly.4: poly spacing to diffusion
    pub const POLY_DIFF_SPACE: i64 = 75;
    /// poly.5: poly spacing to tap
    pub const POLY_TAP_SPACE: i64 = 55;
    /// poly.7: diffusion extension beyond a gate
    pub const DIFF_GATE_EXTENSION: i64 = 250;
    /// poly.8: poly extension beyond diffusion (endcap)
    pub const POLY_ENDCAP: i64 = 130;

    /// licon.1: contact size
    pub const LICON_SIZE: i64 = 170;
    /// licon.2: contact spacing
    pub const LICON_SPACE: i64 = 170;
    /// licon.5a: diffusion enclosure of a contact
    pub const DIFF_ENCLOSE_LICON: i64 = 40;
    /// licon.5c: diffusion enclosure of a contact on one pair of sides
    pub const DIFF_ENCLOSE_LICON_END: i64 = 60;
    /// licon.7: tap enclosure of a contact in one direction
    pub const TAP_ENCLOSE_LICON_END: i64 = 120;
    /// licon.8: poly enclosure of a contact
    pub const POLY_ENCLOSE_LICON: i64 = 50;
    /// licon.8a: poly enclosure of a contact on one pair of sides
    pub const POLY_ENCLOSE_LICON_END: i64 = 80;
    /// licon.11: diffusion contact spacing to gate
    pub const LICON_GATE_SPACE: i64 = 55;
    /// licon.14: poly contact spacing to diffusion or tap
    pub const POLY_LICON_DIFF_SPACE: i64 = 190;
    /// licon.9: poly contact spacing to psdm, which Magic checks as 0.235 um to p diffusion
    pub const POLY_LICON_PSDM_SPACE: i64 = 110;
    /// licon.15: npc enclosure of a poly contact
    pub const NPC_ENCLOSE_LICON: i64 = 100;
    /// npc.2: npc spacing
    pub const NPC_SPACE: i64 = 270;
    /// nsd.2 and psd.2: spacing of one implant to itself
    pub const IMPLANT_SPACE: i64 = 380;

    /// li.1: local interconnect width
    pub const LI_WIDTH: i64 = 170;
    /// li.3: local interconnect spacing
    pub const LI_SPACE: i64 = 170;
    /// li.5: local interconnect enclosure of a contact on one pair of sides
    pub const LI_ENCLOSE_LICON_END: i64 = 80;
    /// li.6: local interconnect area, nm2
    pub const LI_AREA: i64 = 56_100;

    /// ct.1: mcon size
    pub const MCON_SIZE: i64 = 170;
    /// ct.2: mcon spacing
    pub const MCON_SPACE: i64 = 190;

    /// m1.1: metal 1 width
    pub const MET1_WIDTH: i64 = 140;
    /// m1.2: metal 1 spacing
    pub const MET1_SPACE: i64 = 140;
    /// m1.4: metal 1 enclosure of mcon
    pub const MET1_ENCLOSE_MCON: i64 = 30;
    /// m1.5: metal 1 enclosure of mcon on one pair of sides
    pub const MET1_ENCLOSE_MCON_END: i64 = 60;
    /// m1.6: metal 1 area, nm2
    pub const MET1_AREA: i64 = 83_000;

    /// via.1a: via size
    pub const VIA_SIZE: i64 = 150;
    /// via.2: via spacing
    pub const VIA_SPACE: i64 = 170;
    /// via.4a: metal 1 enclosure of via
    pub const MET1_ENCLOSE_VIA: i64 = 55;
    /// via.5a: metal 1 enclosure of via on one pair of sides
    pub const MET1_ENCLOSE_VIA_END: i64 = 85;

    /// m2.1: metal 2 width
    pub const MET2_WIDTH: i64 = 140;
    /// m2.2: metal 2 spacing
    pub const MET2_SPACE: i64 = 140;
    /// m2.4: metal 2 enclosure of via
    pub const MET2_ENCLOSE_VIA: i64 = 55;
    /// m2.5: metal 2 enclosure of via on one pair of sides
    pub const MET2_ENCLOSE_VIA_END: i64 = 85;
    /// m2.6: metal 2 area, nm2
    pub const MET2_AREA: i64 = 67_600;

    /// LU.2 and LU.3: farthest that diffusion may lie from a tap of its own kind
    pub const LATCHUP_DISTANCE: i64 = 15_000;

    /// via2.1a: via2 size
    pub const VIA2_SIZE: i64 = 200;
    /// via2.2: via2 spacing
    pub const VIA2_SPACE: i64 = 200;
    /// via2.4 and via2.4a: metal 2 enclosure of via2, on two adjacent sides
    pub const MET2_ENCLOSE_VIA2: i64 = 85;
    /// m3.4 and via2.5: metal 3 enclosure of via2, on two adjacent sides
    pub const MET3_ENCLOSE_VIA2: i64 = 85;
    /// m3.1: metal 3 width
    pub const MET3_WIDTH: i64 = 300;
    /// m3.2: metal 3 spacing
    pub const MET3_SPACE: i64 = 300;
    /// m3.6: metal 3 area, nm2
    pub const MET3_AREA: i64 = 240_000;

    /// via3.1a: via3 size
    pub const VIA3_SIZE: i64 = 200;
    /// via3.2: via3 spacing
    pub const VIA3_SPACE: i64 = 200;
    /// via3.5: metal 3 enclosure of via3 on two adjacent sides
    pub const MET3_ENCLOSE_VIA3: i64 = 90;
    /// via3.4: metal 3 enclosure of via3 on every side
    pub const MET3_ENCLOSE_VIA3_SIDE: i64 = 60;
    /// m4.3: metal 4 enclosure of via3
    pub const MET4_ENCLOSE_VIA3: i64 = 65;
    /// m4.1: metal 4 width
    pub const MET4_WIDTH: i64 = 300;
    /// m4.2: metal 4 spacing
    pub const MET4_SPACE: i64 = 300;
    /// m4.5ab and m3.3cd: spacing to metal wider than 3 um
    pub const WIDE_METAL_SPACE: i64 = 400;
    /// m1.3ab and m2.3ab: spacing to metal 1 or metal 2 wider than 3 um
    pub const WIDE_MET12_SPACE: i64 = 280;

    /// lvtn.4b: lvtn enclosure of a gate
    pub const LVTN_ENCLOSE_GATE: i64 = 180;
    /// lvtn.2: lvtn spacing
    pub const LVTN_SPACE: i64 = 380;

    /// nsd.5a and psd.5a: implant enclosure of diffusion or tap
    pub const IMPLANT_ENCLOSE_DIFF: i64 = 125;
    /// nsd.1 and psd.1: implant width
    pub const IMPLANT_WIDTH: i64 = 380;
}

// ----------------------------------------------------------------------------
// Devices
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Device {
    Nfet01v8,
    Pfet01v8,
    Nfet01v8Lvt,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Device {
    pub fn from_name(name: &str) -> Result<Device> {
        let short = name.strip_prefix("sky130_fd_pr__").unwrap_or(name);
        match short {
            "nfet_01v8" => Ok(Device::Nfet01v8),
            "pfet_01v8" => Ok(Device::Pfet01v8),
            "nfet_01v8_lvt" => Ok(Device::Nfet01v8Lvt),
            _ => Err(Error::UnknownDevice(name.to_string())),
        }
    }

    pub fn short_name(self) -> &'static str {
        match self {
            Device::Nfet01v8 => "nfet_01v8",
            Device::Pfet01v8 => "pfet_01v8",
            Device::Nfet01v8Lvt => "nfet_01v8_lvt",
        }
    }

    pub fn model(self) -> String {
        format!("sky130_fd_pr__{}", self.short_name())
    }

    pub fn polarity(self) -> Polarity {
        match self {
            Device::Pfet01v8 => Polarity::P,
            Device::Nfet01v8 | Device::Nfet01v8Lvt => Polarity::N,
        }
    }

    /// Smallest finger width that the kit's models bin, nm
    pub fn min_width(self) -> i64 {
        420
    }

    /// Smallest gate length that the kit's models bin, nm
    pub fn min_length(self) -> i64 {
        match self {
            Device::Nfet01v8 | Device::Pfet01v8 => 150,
            Device::Nfet01v8Lvt => 150,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn device_names() {
        assert_eq!(Device::from_name("nfet_01v8"), Ok(Device::Nfet01v8));
        assert_eq!(
            Device::from_name("sky130_fd_pr__pfet_01v8"),
            Ok(Device::Pfet01v8)
        );
        assert_eq!(Device::Nfet01v8Lvt.model(), "sky130_fd_pr__nfet_01v8_lvt");
        assert!(matches!(
            Device::from_name("nokit_nfet"),
            Err(Error::UnknownDevice(_))
        ));
    }

    #[test]
    fn layers_round_trip_through_gds_numbers() {
        for layer in Layer::ALL {
            let (l, d) = layer.gds();
            assert_eq!(Layer::from_gds(l, d), Some(layer));
        }
    }
}
