// ============================================================================
// bias.rs                PBA, PBO, NBIAS and VCAS from IREF
// ============================================================================

use crate::cell::Cell;
use crate::error::Result;
use crate::preamp::stage::Fingers;
use crate::preamp::strip::Strip;
use crate::primitives::mirror::Mirror;
use crate::sky130::Device;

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
        let mut strip = Strip::new(Cell::new(&self.name, &PORTS), "VSSA")
            .supplies(&["VDDA", "VDDO", "VSSA", "PBA", "PBO"]);

        // IREF diode with the PBA sink, under the NBIAS filter
        let reference = Mirror::new("reference", Device::Nfet01v8)
            .unit(self.reference.width, self.reference.length)
            .fingers(1)
            .ratio(self.reference.count, self.pbias_sink)
            .build()?;
        let (n, p, lvt) = (Device::Nfet01v8, Device::Pfet01v8, Device::Nfet01v8Lvt);
        let resistor = self
            .nbias_resistor
            .part("nbias_r", n, ("NBIAS", "VDDA", "IREF"), "VSSA")?;
        let capacitor =
            self.nbias_capacitor
                .part("nbias_c", n, ("VSSA", "NBIAS", "VSSA"), "VSSA")?;
        strip.add_stack(vec![
            (
                reference,
                "NR_",
                &[("IN", "IREF"), ("OUT", "PBA"), ("VSS", "VSSA")],
            ),
            (resistor, "RN_", &[]),
            (capacitor, "CN_", &[]),
        ])?;

        // PBO sink, VCAS diode and its triode device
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
        strip.add_stack(vec![
            (pbo_sink, "NO_", &[]),
            (triode, "CT_", &[]),
            (diode, "CD_", &[]),
        ])?;

        // NDAC diode of DAC units in four rows, fed from PBA
        let quarter = |name: &str| {
            self.ndac_diode.times(self.ndac_diode.count / 4).part(
                name,
                n,
                ("NDAC", "NDAC", "VSSA"),
                "VSSA",
            )
        };
        strip.add_stack(vec![
            (quarter("ndac_a")?, "NDA_", &[]),
            (quarter("ndac_b")?, "NDB_", &[]),
            (quarter("ndac_c")?, "NDC_", &[]),
            (quarter("ndac_d")?, "NDD_", &[]),
        ])?;
        let feed = self
            .ndac_feed
            .part("ndac_feed", p, ("NDAC", "PBA", "VDDA"), "VDDA")?;
        strip.add(feed, "NF_", &[])?;

        // PBA diode with the VCAS feed
        let pba = Mirror::new("pba", Device::Pfet01v8)
            .unit(self.pbias_diode.width, self.pbias_diode.length)
            .fingers(1)
            .ratio(self.pbias_diode.count, self.vcas_feed)
            .build()?;
        strip.add(
            pba,
            "PA_",
            &[("IN", "PBA"), ("OUT", "VCAS"), ("VDD", "VDDA")],
        )?;

        // PBO diode, then both decoupling capacitors, each on its own supply
        let pbo = self
            .pbias_diode
            .part("pbo", p, ("PBO", "PBO", "VDDO"), "VDDO")?;
        strip.add(pbo, "PO_", &[])?;
        let pba_c = self
            .pbias_capacitor
            .part("pba_c", p, ("VDDA", "PBA", "VDDA"), "VDDA")?;
        let pbo_c = self
            .pbias_capacitor
            .part("pbo_c", p, ("VDDO", "PBO", "VDDO"), "VDDO")?;
        strip.add_stack(vec![(pba_c, "CA_", &[]), (pbo_c, "CO_", &[])])?;

        strip.finish(&[
            "IREF", "PBA", "PBO", "NBIAS", "VCAS", "NDAC", "VS", "VDDA", "VDDO", "VSSA",
        ])
    }
}
