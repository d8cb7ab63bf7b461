// ============================================================================
// bias.rs                PBA, PBO, NBIAS and VCAS from IREF
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{Orientation, Rect};
use crate::preamp::floor::Floor;
use crate::preamp::stage::Fingers;
use crate::primitives::mirror::Mirror;
use crate::sky130::{Device, Layer};

/// Room between n parts side by side, as between stacked ones in a strip
const SUBSTRATE_GAP: i64 = 400;
/// Room between an n-well and another n-well or an n part
const WELL_GAP: i64 = 1_500;
/// Room between the n-wells of VDDA and VDDO, just over nwell.2a
const SUPPLY_WELL_GAP: i64 = 1_300;
/// Room between two n-wells on VDDA, which are joined across it
const SHARED_WELL_GAP: i64 = 400;
/// Room around the NDAC feed's n-well, which sits among n parts
const FEED_GAP: i64 = 600;
/// Offset of the VCAS diode from the triode device under it, so that one column reaches
/// both VS straps
const DIODE_SHIFT: i64 = 300;
/// Offset of the PBO diode from the PBA diode under it, so that their pins reach separate columns
const PBO_SHIFT: i64 = 1_400;

/// Ports of the bias cell, in order
pub const PORTS: [&str; 9] = [
    "IREF", "PBA", "PBO", "NBIAS", "VCAS", "NDAC", "VDDA", "VDDO", "VSSA",
];

/// The devices of the bias cell. IREF enters a diode of NB's fingers, and every other
/// current is a whole number of its fingers or of P_IN's.
#[derive(Debug, Clone)]
pub struct Bias {
    pub name: String,
    /// IREF diode, nfet_01v8, NB's finger
    pub reference: Fingers,
    /// Fingers of the reference that sink the current of each PBIAS diode
    pub pbias_sink: usize,
    /// PBA and PBO diodes, pfet_01v8, P_IN's finger
    pub pbias_diode: Fingers,
    /// Fingers of P_IN on PBA that feed the VCAS diode
    pub vcas_feed: usize,
    /// VCAS diode, nfet_01v8_lvt, part of N1C's finger at its current density
    pub vcas_diode: Fingers,
    /// Device at the edge of triode under the VCAS diode, nfet_01v8, gate on VCAS
    pub vcas_triode: Fingers,
    /// NBIAS filter resistor, nfet_01v8 in triode, gate on VDDA
    pub nbias_resistor: Fingers,
    /// NBIAS filter capacitor, nfet_01v8
    pub nbias_capacitor: Fingers,
    /// PBA and PBO decoupling to their own supply, pfet_01v8
    pub pbias_capacitor: Fingers,
    /// Feed of the NDAC diode from PBA, pfet_01v8, as wide as the DAC's source
    pub ndac_feed: Fingers,
    /// NDAC diode, fingers of the DAC's sink unit, drawn in four rows
    pub ndac_diode: Fingers,
}

impl Bias {
    pub fn chosen() -> Self {
        Bias {
            name: "preamp_bias".to_string(),
            reference: Fingers::new(1_600, 2_000, 2),
            pbias_sink: 13,
            pbias_diode: Fingers::new(25_000, 1_000, 4),
            vcas_feed: 1,
            vcas_diode: Fingers::new(5_000, 150, 1),
            vcas_triode: Fingers::new(2_000, 1_800, 1),
            nbias_resistor: Fingers::new(420, 6_500, 1),
            nbias_capacitor: Fingers::new(10_000, 9_500, 4),
            pbias_capacitor: Fingers::new(14_000, 6_000, 4),
            ndac_feed: Fingers::new(10_000, 1_000, 1),
            ndac_diode: Fingers::new(840, 4_000, 32),
        }
    }

    pub fn build(&self) -> Result<Cell> {
        let (n, p, lvt) = (Device::Nfet01v8, Device::Pfet01v8, Device::Nfet01v8Lvt);
        let reference = Mirror::new("reference", n)
            .unit(self.reference.width, self.reference.length)
            .fingers(1)
            .ratio(self.reference.count, self.pbias_sink)
            .build()?;
        let resistor = self
            .nbias_resistor
            .part("nbias_r", n, ("NBIAS", "VDDA", "IREF"), "VSSA")?;
        let capacitor =
            self.nbias_capacitor
                .part("nbias_c", n, ("VSSA", "NBIAS", "VSSA"), "VSSA")?;
        let pbo_sink = self.reference.times(self.pbias_sink).part(
            "pbo_sink",
            n,
            ("PBO", "IREF", "VSSA"),
            "VSSA",
        )?;
        let triode = self
            .vcas_triode
            .part("vcas_t", n, ("VS", "VCAS", "VSSA"), "VSSA")?;
        let diode = self
            .vcas_diode
            .part("vcas_d", lvt, ("VCAS", "VCAS", "VS"), "VSSA")?;
        let quarter = |name: &str| {
            self.ndac_diode.times(self.ndac_diode.count / 4).part(
                name,
                n,
                ("NDAC", "NDAC", "VSSA"),
                "VSSA",
            )
        };
        let ndac = [
            quarter("ndac_a")?,
            quarter("ndac_b")?,
            quarter("ndac_c")?,
            quarter("ndac_d")?,
        ];
        let feed = self
            .ndac_feed
            .part("ndac_feed", p, ("NDAC", "PBA", "VDDA"), "VDDA")?;
        let pba = Mirror::new("pba", p)
            .unit(self.pbias_diode.width, self.pbias_diode.length)
            .fingers(1)
            .ratio(self.pbias_diode.count, self.vcas_feed)
            .build()?;
        let pbo = self
            .pbias_diode
            .part("pbo", p, ("PBO", "PBO", "VDDO"), "VDDO")?;
        let pba_c = self
            .pbias_capacitor
            .part("pba_c", p, ("VDDA", "PBA", "VDDA"), "VDDA")?;
        let pbo_c = self
            .pbias_capacitor
            .part("pbo_c", p, ("VDDO", "PBO", "VDDO"), "VDDO")?;

        // Left block: the long n rows stood on end side by side, the NBIAS resistor and the
        // VCAS pair across their tops, the NDAC feed over the PBO sink
        let turned = |part: &Cell| size(part, true);
        let mut x = 0;
        let mut ndac_at = Vec::new();
        for quarter in &ndac {
            ndac_at.push(x);
            x += turned(quarter)?.0 + SUBSTRATE_GAP;
        }
        let ndac_top = turned(&ndac[0])?.1;
        let reference_at = x;
        x += turned(&reference)?.0 + SUBSTRATE_GAP;
        let capacitor_at = x;
        x += turned(&capacitor)?.0 + SUBSTRATE_GAP;
        let capacitor_top = turned(&capacitor)?.1;
        let sink_at = x;
        let sink_top = turned(&pbo_sink)?.1;
        let resistor_at = (0, ndac_top + SUBSTRATE_GAP);
        let triode_at = (
            resistor_at.0 + size(&resistor, false)?.0 + SUBSTRATE_GAP,
            capacitor_top + SUBSTRATE_GAP,
        );
        let diode_at = (
            triode_at.0 + DIODE_SHIFT,
            triode_at.1 + size(&triode, false)?.1 + SUBSTRATE_GAP,
        );
        let feed_at = (
            capacitor_at + turned(&capacitor)?.0 + FEED_GAP,
            sink_top + FEED_GAP,
        );
        let left = feed_at.0 + size(&feed, false)?.0;

        // Right block: the two decoupling capacitors on end, the PBA and PBO diodes on their sides above
        let right = left + SHARED_WELL_GAP;
        let pbo_c_at = right + turned(&pba_c)?.0 + SUPPLY_WELL_GAP;
        let pba_at = (right, turned(&pba_c)?.1 + WELL_GAP);
        let pbo_at = (right + PBO_SHIFT, pba_at.1 + turned(&pba)?.1 + WELL_GAP);

        let mut floor = Floor::new(Cell::new(&self.name, &PORTS))
            .supplies(&["VDDA", "VDDO", "VSSA", "PBA", "PBO"]);
        use Orientation::{MXR90, R0, R270, R90};
        floor.place(
            reference,
            R270,
            (reference_at, 0),
            "NR_",
            &[("IN", "IREF"), ("OUT", "PBA"), ("VSS", "VSSA")],
        )?;
        floor.place(resistor, R0, resistor_at, "RN_", &[])?;
        floor.place(capacitor, MXR90, (capacitor_at, 0), "CN_", &[])?;
        floor.place(pbo_sink, MXR90, (sink_at, 0), "NO_", &[])?;
        floor.place(triode, R0, triode_at, "CT_", &[])?;
        floor.place(diode, R90, diode_at, "CD_", &[])?;
        for ((quarter, prefix), x) in ndac
            .into_iter()
            .zip(["NDA_", "NDB_", "NDC_", "NDD_"])
            .zip(ndac_at)
        {
            floor.place(quarter, R270, (x, 0), prefix, &[])?;
        }
        let feed_box = floor.place(feed, R0, feed_at, "NF_", &[])?;
        let pba_box = floor.place(
            pba,
            R90,
            pba_at,
            "PA_",
            &[("IN", "PBA"), ("OUT", "VCAS"), ("VDD", "VDDA")],
        )?;

        // one n-well across the gap between the feed and the PBA diode
        let wells = floor
            .extent(Layer::Nwell, feed_box)
            .zip(floor.extent(Layer::Nwell, pba_box));
        let Some((feed_well, pba_well)) = wells else {
            return Err(Error::parameter(
                "bias",
                "the feed and PBA need their n-wells",
            ));
        };
        floor.rect(
            Layer::Nwell,
            Rect::new(
                feed_well.x1,
                feed_well.y0.max(pba_well.y0),
                pba_well.x0,
                feed_well.y1.min(pba_well.y1),
            ),
        )?;

        floor.place(pbo, R90, pbo_at, "PO_", &[])?;
        floor.place(pba_c, R90, (right, 0), "CA_", &[])?;
        floor.place(pbo_c, R90, (pbo_c_at, 0), "CO_", &[])?;

        floor.finish(&[
            "IREF", "PBA", "PBO", "NBIAS", "VCAS", "NDAC", "VDDA", "VDDO", "VSSA",
        ])
    }
}

/// Width and height of a part's bounding box, turned a quarter when `turned`
fn size(part: &Cell, turned: bool) -> Result<(i64, i64)> {
    let bbox = part
        .bbox()
        .ok_or_else(|| Error::parameter("bias", format!("{} has no shapes", part.name)))?;
    Ok(if turned {
        (bbox.height(), bbox.width())
    } else {
        (bbox.width(), bbox.height())
    })
}
