// ============================================================================
// bias.rs                PBA, PBO, NBIAS and VCAS from IREF
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{Orientation, Rect};
use crate::preamp::floor::{Columns, Floor};
use crate::primitives::fingers::Fingers;
use crate::primitives::mirror::Mirror;
use crate::sky130::{Device, Layer};

/// Room between n parts side by side, as between stacked ones in a strip
const SUBSTRATE_GAP: i64 = 400;
/// Room between an n-well and another n-well or an n part
const WELL_GAP: i64 = 1_500;
/// Room between the n-wells of VDDA and VDDO, just over nwell.2a
const SUPPLY_WELL_GAP: i64 = 1_300;
/// Room between two n-wells on one supply, which are joined across it
const SHARED_WELL_GAP: i64 = 400;
/// Offset of PO from CO, so that its VDDO column clears the VSSA column of CT under it
const PBO_SHIFT: i64 = 100;
/// Height of the first track over the decoupling capacitors, clear of their rails' landings
const CHANNEL_RISE: i64 = 1_225;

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
    /// Feed of the NDAC diode from PBA, pfet_01v8. At the DAC source's 10 um it carried
    /// 4.7 to 12 % more than its share of PBA's 25 um fingers, so it is drawn 9.15 um wide
    /// to put the LSB on IREF x 13/320. A diode of 35 fingers did the same at the cost of
    /// a fifth row, 3 um more height, which the strip's area row cannot give.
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
            ndac_feed: Fingers::new(9_150, 1_000, 1),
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

        // Left: NDA and NO under PA, CA over PA, CO and PO beside CA. The tracks run
        // over the capacitors and through PO, whose straps and rails lie outside them.
        let (ndac_width, ndac_height) = size(&ndac[0], false)?;
        let (sink_width, sink_height) = size(&pbo_sink, false)?;
        let (pba_width, pba_height) = size(&pba, false)?;
        let (decap_width, decap_height) = size(&pba_c, false)?;
        let (pbo_height, feed_height) = (size(&pbo, false)?.1, size(&feed, false)?.1);
        let sink_at = (0, ndac_height + SUBSTRATE_GAP);
        let pba_at = (0, sink_at.1 + sink_height + WELL_GAP);
        let pba_c_at = (0, pba_at.1 + pba_height + SHARED_WELL_GAP);
        let pbo_c_at = (decap_width + SUPPLY_WELL_GAP, pba_c_at.1);
        let pbo_at = (
            pbo_c_at.0 + decap_width + SHARED_WELL_GAP + PBO_SHIFT,
            pba_c_at.1 + decap_height - pbo_height,
        );

        // Middle: the n rows stacked down from CN under the capacitors, RN beside NO and
        // CD beside NDA
        let rows_x = pba_width + WELL_GAP;
        let below =
            |y: i64, part: &Cell| -> Result<i64> { Ok(y - SUBSTRATE_GAP - size(part, false)?.1) };
        let capacitor_at = (rows_x, pba_c_at.1 - WELL_GAP - size(&capacitor, false)?.1);
        let ndd_y = below(capacitor_at.1, &ndac[3])?;
        let ndb_y = below(ndd_y, &ndac[1])?;
        let reference_at = (rows_x, below(ndb_y, &reference)?);
        let ndc_y = below(reference_at.1, &ndac[2])?;
        let resistor_at = (sink_width + SUBSTRATE_GAP, below(ndc_y, &resistor)?);
        let diode_at = (
            ndac_width + SUBSTRATE_GAP,
            resistor_at.1 - SUBSTRATE_GAP - size(&diode, true)?.1,
        );

        // Right: the NDAC feed under PO, CT under the feed beside RN
        let feed_at = (
            rows_x + ndac_width + WELL_GAP,
            pbo_at.1 - SUPPLY_WELL_GAP - feed_height,
        );
        let triode_at = (
            resistor_at.0 + size(&resistor, false)?.0 + SUBSTRATE_GAP,
            feed_at.1 - WELL_GAP - size(&triode, true)?.1,
        );

        use Orientation::{MY, R0, R270, R90};
        let mut floor = Floor::new(Cell::new(&self.name, &PORTS), Columns::NARROW)
            .supplies(&["VDDA", "VDDO", "VSSA", "PBA", "PBO"])
            .columns_over_parts()
            .own_columns(&["ndac_a", "ndac_b", "ndac_c", "ndac_d"])
            .feed("VDDA", pba_at.0)
            .feed("PBA", pba_at.0)
            .channel(pba_c_at.1 + CHANNEL_RISE);
        floor.place(
            reference,
            R0,
            reference_at,
            "NR_",
            &[("IN", "IREF"), ("OUT", "PBA"), ("VSS", "VSSA")],
        )?;
        floor.place(resistor, MY, resistor_at, "RN_", &[])?;
        floor.place(capacitor, R0, capacitor_at, "CN_", &[])?;
        floor.place(pbo_sink, R0, sink_at, "NO_", &[])?;
        floor.place(triode, R270, triode_at, "CT_", &[])?;
        floor.place(diode, R90, diode_at, "CD_", &[])?;
        let ndac_at = [(0, 0), (rows_x, ndb_y), (rows_x, ndc_y), (rows_x, ndd_y)];
        for ((quarter, prefix), at) in ndac
            .into_iter()
            .zip(["NDA_", "NDB_", "NDC_", "NDD_"])
            .zip(ndac_at)
        {
            floor.place(quarter, R0, at, prefix, &[])?;
        }
        floor.place(feed, MY, feed_at, "NF_", &[])?;
        let pba_box = floor
            .place(
                pba,
                R0,
                pba_at,
                "PA_",
                &[("IN", "PBA"), ("OUT", "VCAS"), ("VDD", "VDDA")],
            )?
            .bbox;
        let pbo_box = floor.place(pbo, R0, pbo_at, "PO_", &[])?.bbox;
        let pba_c_box = floor.place(pba_c, R0, pba_c_at, "CA_", &[])?.bbox;
        let pbo_c_box = floor.place(pbo_c, R0, pbo_c_at, "CO_", &[])?.bbox;

        // one n-well for each supply across the gaps between its parts
        for (low, high) in [(pba_box, pba_c_box), (pbo_c_box, pbo_box)] {
            join_wells(&mut floor, low, high)?;
        }

        floor.finish(&[
            "VSSA", "IREF", "NBIAS", "NDAC", "VS", "VCAS", "VDDA", "PBA", "PBO", "VDDO",
        ])
    }
}

/// Fills the gap between the n-wells of two placed parts on one supply
fn join_wells(floor: &mut Floor, first: Rect, second: Rect) -> Result<()> {
    let wells = floor
        .extent(Layer::Nwell, first)
        .zip(floor.extent(Layer::Nwell, second));
    let Some((a, b)) = wells else {
        return Err(Error::parameter(
            "bias",
            "two parts to join need their n-wells",
        ));
    };
    let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    let gap = if x0 < x1 {
        Rect::new(x0, a.y1.min(b.y1), x1, a.y0.max(b.y0))
    } else {
        Rect::new(a.x1.min(b.x1), y0, a.x0.max(b.x0), y1)
    };
    floor.rect(Layer::Nwell, gap)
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
