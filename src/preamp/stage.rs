// ============================================================================
// stage.rs               One current-mode preamplifier stage
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::preamp::strip::Strip;
use crate::preamp::trim::{Trim, CODE};
use crate::primitives::cascode::CascodeMirror;
use crate::primitives::mirror::Mirror;
use crate::primitives::transistor::Transistor;
use crate::sky130::Device;

/// Ports of the stage, in order
pub const PORTS: [&str; 8] = ["X", "Y", "G", "PB", "NBIAS", "VCAS", "VDD", "VSS"];

/// Ports of stage 5, which holds the gain trim, in order
pub const PORTS_TRIMMED: [&str; 12] = [
    "X", "Y", "G", "PB", "NBIAS", "VCAS", "GAIN0", "GAIN1", "GAIN2", "GAIN3", "VDD", "VSS",
];

/// One finger: width and length in nm, and the count
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Fingers {
    pub width: i64,
    pub length: i64,
    pub count: usize,
}

impl Fingers {
    pub const fn new(width: i64, length: i64, count: usize) -> Self {
        Fingers {
            width,
            length,
            count,
        }
    }

    /// The same fingers, `count` of them
    pub const fn times(self, count: usize) -> Self {
        Fingers { count, ..self }
    }

    /// One row of these fingers on nets (drain, gate, source), its body and dummies on
    /// `supply`; drain and source on the supply make it a MOS capacitor
    pub fn part(
        self,
        name: &str,
        device: Device,
        nets: (&str, &str, &str),
        supply: &str,
    ) -> Result<Cell> {
        Transistor::new(name, device)
            .finger(self.width, self.length)
            .fingers(self.count)
            .nets(nets.0, nets.1, nets.2)
            .supply(supply)
            .build()
    }
}

/// The devices of a stage. N4A, N5 and P_OUT are three times N1, N1C and P_IN.
#[derive(Debug, Clone)]
pub struct Stage {
    pub name: String,
    pub n1: Fingers,
    pub n1c: Fingers,
    pub n2: Fingers,
    pub nb: Fingers,
    pub p_in: Fingers,
    pub cx: Fingers,
    /// The gain trim beside N4A, in stage 5 only
    pub trim: Option<Trim>,
}

impl Stage {
    /// The chosen point of the stage study, with N2 as four fingers of 10 um and NB as ten
    /// of 1.6/2 um, the same W/L as the study's, so that N2's row matches the others in
    /// height and NB is a whole number of the IREF diode's fingers
    pub fn chosen() -> Self {
        Stage {
            name: "preamp_stage".to_string(),
            n1: Fingers::new(10_000, 1_500, 2),
            n1c: Fingers::new(10_000, 150, 2),
            n2: Fingers::new(10_000, 150, 4),
            nb: Fingers::new(1_600, 2_000, 10),
            p_in: Fingers::new(25_000, 1_000, 4),
            cx: Fingers::new(5_000, 935, 8),
            trim: None,
        }
    }

    /// Stage 5: the same stage with the gain trim
    pub fn trimmed() -> Self {
        Stage {
            name: "preamp_stage5".to_string(),
            trim: Some(Trim::chosen()),
            ..Stage::chosen()
        }
    }

    pub fn build(&self) -> Result<Cell> {
        if self.n1c.count != self.n1.count {
            return Err(Error::parameter(
                "n1c",
                format!(
                    "N1C needs the {} fingers of N1, not {}",
                    self.n1.count, self.n1c.count
                ),
            ));
        }
        if let Some(trim) = &self.trim {
            trim.check(self.n1.width)?;
        }
        let ports: &[&str] = match self.trim {
            Some(_) => &PORTS_TRIMMED,
            None => &PORTS,
        };
        let mut strip = Strip::new(Cell::new(&self.name, ports), "VSS").supplies(&["VDD", "VSS"]);

        // NB, the buffer's sink, in two halves under N2, the buffer from X to G, under CX on X
        let nb = |name: &str, count: usize| {
            self.nb
                .times(count)
                .part(name, Device::Nfet01v8, ("G", "NBIAS", "VSS"), "VSS")
        };
        let nb_low = nb("nb_low", self.nb.count / 2)?;
        let nb_high = nb("nb_high", self.nb.count - self.nb.count / 2)?;
        let n2 = self
            .n2
            .part("n2", Device::Nfet01v8Lvt, ("VDD", "X", "G"), "VSS")?;
        let cx = self
            .cx
            .part("cx", Device::Nfet01v8, ("VSS", "X", "VSS"), "VSS")?;
        strip.add_stack(vec![
            (nb_low, "NBL_", &[]),
            (nb_high, "NBH_", &[]),
            (n2, "N2_", &[]),
            (cx, "CX_", &[]),
        ])?;

        // N1 and N4A under N1C and N5
        let mirror = CascodeMirror::new("n1", Device::Nfet01v8Lvt)
            .unit(self.n1.width * self.n1.count as i64, self.n1.length)
            .cascode_unit(self.n1c.width * self.n1c.count as i64, self.n1c.length)
            .fingers(self.n1.count)
            .ratio(1, 3)
            .gate_port()
            .build()?;
        strip.add(
            mirror,
            "N1_",
            &[
                ("IN", "X"),
                ("OUT", "Y"),
                ("CAS", "VCAS"),
                ("MID_IN", "D1"),
                ("MID_OUT", "D4"),
            ],
        )?;

        // P_IN and P_OUT on PB
        let sources = Mirror::new("p_in", Device::Pfet01v8)
            .unit(self.p_in.width * self.p_in.count as i64, self.p_in.length)
            .fingers(self.p_in.count)
            .ratio(1, 3)
            .gate_port()
            .build()?;
        strip.add(sources, "P_", &[("IN", "X"), ("OUT", "Y"), ("G", "PB")])?;

        let mut tracks = vec!["X", "Y", "G", "PB", "NBIAS", "VCAS"];
        if let Some(trim) = &self.trim {
            trim.add_to(&mut strip)?;
            tracks.extend(CODE);
        }
        tracks.extend(["VDD", "VSS"]);
        strip.finish(&tracks)
    }
}
