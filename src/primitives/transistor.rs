// ============================================================================
// transistor.rs          One multi-finger device, diode or capacitor
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::Rect;
use crate::mos::{draw_row, COLUMN_WIDTH};
use crate::primitives::mirror::{drain_straps, Mirror, MAX_FINGERS, STRAP_HEIGHT};
use crate::primitives::parts::{
    gate_bar, met1_right, side_tap, tap_above_row, tap_rail_below, tie_regions, well, Side,
};
use crate::route::{strap, via1};
use crate::sky130::rules::*;
use crate::sky130::{Device, Layer, Polarity};

/// Fingers on one gate in one row, sources and drains alternating from the left, with a
/// dummy at each end. The drain may be the gate (a diode) or, with the source, the supply
/// (a MOS capacitor).
#[derive(Debug, Clone)]
pub struct Transistor {
    pub name: String,
    pub device: Device,
    pub finger_width: i64,
    pub length: i64,
    pub fingers: usize,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub supply: String,
}

impl Transistor {
    pub fn new(name: &str, device: Device) -> Self {
        let supply = match device.polarity() {
            Polarity::N => "VSS",
            Polarity::P => "VDD",
        };
        Transistor {
            name: name.to_string(),
            device,
            finger_width: 1000,
            length: 1000,
            fingers: 1,
            drain: "D".to_string(),
            gate: "G".to_string(),
            source: supply.to_string(),
            supply: supply.to_string(),
        }
    }

    /// A MOS capacitor from `gate` to `supply`, which takes source, drain and body
    pub fn capacitor(name: &str, device: Device, gate: &str, supply: &str) -> Self {
        Transistor::new(name, device)
            .nets(supply, gate, supply)
            .supply(supply)
    }

    /// Width of one finger and gate length in nm
    pub fn finger(mut self, width: i64, length: i64) -> Self {
        self.finger_width = width;
        self.length = length;
        self
    }

    pub fn fingers(mut self, count: usize) -> Self {
        self.fingers = count;
        self
    }

    pub fn nets(mut self, drain: &str, gate: &str, source: &str) -> Self {
        self.drain = drain.to_string();
        self.gate = gate.to_string();
        self.source = source.to_string();
        self
    }

    /// The net of the body, the dummies and the tap rail
    pub fn supply(mut self, supply: &str) -> Self {
        self.supply = supply.to_string();
        self
    }

    pub fn is_diode(&self) -> bool {
        self.drain == self.gate
    }

    pub fn is_capacitor(&self) -> bool {
        self.drain == self.supply && self.source == self.supply
    }

    /// The ports in order: drain, gate, source and supply, each once
    pub fn ports(&self) -> Vec<&str> {
        let mut ports: Vec<&str> = Vec::new();
        for net in [&self.drain, &self.gate, &self.source, &self.supply] {
            if !ports.contains(&net.as_str()) {
                ports.push(net);
            }
        }
        ports
    }

    fn check(&self) -> Result<i64> {
        for (what, net) in [
            ("drain", &self.drain),
            ("gate", &self.gate),
            ("source", &self.source),
            ("supply", &self.supply),
        ] {
            if net.is_empty() || net.contains(char::is_whitespace) {
                return Err(Error::parameter(what, format!("'{net}' is not a net name")));
            }
        }
        if self.gate == self.supply {
            return Err(Error::parameter(
                "gate",
                "a gate on the supply is a dummy, not a device",
            ));
        }
        if self.source == self.gate {
            return Err(Error::parameter("source", "the source cannot be the gate"));
        }
        if self.drain == self.source && !self.is_capacitor() {
            return Err(Error::parameter(
                "drain",
                "drain and source are one net; only a capacitor to the supply is drawn",
            ));
        }
        if self.fingers == 0 {
            return Err(Error::parameter(
                "fingers",
                "a device needs at least one finger",
            ));
        }
        if self.fingers + 2 > MAX_FINGERS {
            return Err(Error::parameter(
                "fingers",
                format!(
                    "{} fingers overflow a row of {MAX_FINGERS}",
                    self.fingers + 2
                ),
            ));
        }
        Mirror::new(&self.name, self.device)
            .unit(self.finger_width, self.length)
            .fingers(1)
            .finger_width()
    }

    pub fn build(&self) -> Result<Cell> {
        let width = self.check()?;
        let (drain, gate, source, supply) = (
            self.drain.as_str(),
            self.gate.as_str(),
            self.source.as_str(),
            self.supply.as_str(),
        );
        let mut cell = Cell::new(&self.name, &self.ports());

        // one row, dummies at the ends; a capacitor needs none
        let dummy = usize::from(!self.is_capacitor());
        let mut gate_nets = vec![supply; dummy];
        gate_nets.extend(std::iter::repeat(gate).take(self.fingers));
        gate_nets.extend(vec![supply; dummy]);
        let mut region_nets = vec![supply; dummy];
        region_nets.extend((0..=self.fingers).map(|k| if k % 2 == 0 { source } else { drain }));
        region_nets.extend(vec![supply; dummy]);
        let row = draw_row(
            &mut cell,
            self.device,
            width,
            self.length,
            0,
            &gate_nets,
            &region_nets,
            source,
            supply,
            "M",
        )?;

        // gate bar, pad at the right, rail below
        let active: Vec<usize> = (dummy..dummy + self.fingers).collect();
        let bar = gate_bar(&mut cell, &row, &active, Side::Above)?;
        let right = met1_right(&[&row]) + MET1_SPACE + COLUMN_WIDTH / 2;
        let pad = side_tap(&mut cell, &bar, right, STRAP_HEIGHT)?;
        let rail = tap_rail_below(
            &mut cell,
            self.device,
            &row,
            &[0, self.fingers + 1][..2 * dummy],
            &[],
            STRAP_HEIGHT,
        )?;
        tie_regions(&mut cell, &row, supply, &rail)?;

        // drain and source straps
        let nets: Vec<&str> = [drain, source]
            .into_iter()
            .filter(|n| *n != supply)
            .collect();
        let straps = drain_straps(&mut cell, &row, bar.li.y1, &nets)?;
        if self.is_diode() {
            let drain_strap = straps[0];
            strap(
                &mut cell,
                Layer::Met2,
                Rect::new(
                    drain_strap.x0,
                    drain_strap.y0,
                    right + COLUMN_WIDTH / 2,
                    drain_strap.y1,
                ),
            )?;
            cell.rect(
                Layer::Met1,
                Rect::new(pad.x0, pad.y0, pad.x1, drain_strap.y1),
            )?;
            via1(&mut cell, right, drain_strap.centre().y)?;
        }
        let upper = tap_above_row(&mut cell, self.device, &row, &[bar], &rail, supply)?;

        let mut body = vec![row.diff, rail.tap];
        body.extend(upper);
        well(&mut cell, self.device, &body)?;

        for (net, rect) in nets.iter().zip(&straps) {
            cell.label(net, Layer::Met2, rect.centre())?;
        }
        if !self.is_diode() {
            cell.label(gate, Layer::Met1, pad.centre())?;
        }
        cell.label(supply, Layer::Met1, rail.met1.centre())?;
        cell.close_boundary()?;
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parameter(result: Result<Cell>) -> String {
        match result {
            Err(Error::Parameter { name, .. }) => name,
            other => panic!("expected a parameter error, got {other:?}"),
        }
    }

    #[test]
    fn device_ports_and_fingers() {
        let cell = Transistor::new("n2", Device::Nfet01v8Lvt)
            .finger(10_000, 150)
            .fingers(4)
            .nets("VDD", "X", "G")
            .build()
            .unwrap();
        assert_eq!(cell.ports, ["VDD", "X", "G", "VSS"]);
        let active: Vec<_> = cell.devices.iter().filter(|d| d.gate == "X").collect();
        assert_eq!(active.len(), 4);
        assert!(active
            .iter()
            .all(|d| [d.drain.as_str(), d.source.as_str()] == ["VDD", "G"]
                || [d.drain.as_str(), d.source.as_str()] == ["G", "VDD"]));
        assert_eq!(cell.devices.len(), 6);
    }

    #[test]
    fn diode_and_capacitor_ports() {
        let diode = Transistor::new("d", Device::Pfet01v8)
            .finger(5_000, 1000)
            .fingers(2)
            .nets("PBO", "PBO", "VDDO")
            .supply("VDDO")
            .build()
            .unwrap();
        assert_eq!(diode.ports, ["PBO", "VDDO"]);
        let cap = Transistor::capacitor("c", Device::Nfet01v8, "X", "VSS")
            .finger(4_000, 2_000)
            .fingers(3)
            .build()
            .unwrap();
        assert_eq!(cap.ports, ["VSS", "X"]);
        assert!(cap
            .devices
            .iter()
            .filter(|d| d.gate == "X")
            .all(|d| d.drain == "VSS" && d.source == "VSS" && d.body == "VSS"));
    }

    #[test]
    fn refusals() {
        let base = || Transistor::new("t", Device::Nfet01v8).finger(1000, 500);
        assert_eq!(parameter(base().fingers(0).build()), "fingers");
        assert_eq!(parameter(base().fingers(63).build()), "fingers");
        assert!(base().fingers(62).build().is_ok());
        assert_eq!(parameter(base().nets("D", "VSS", "VSS").build()), "gate");
        assert_eq!(parameter(base().nets("D", "G", "G").build()), "source");
        assert_eq!(parameter(base().nets("A", "G", "A").build()), "drain");
        assert_eq!(parameter(base().nets("D", "", "VSS").build()), "gate");
        assert_eq!(parameter(base().finger(415, 500).build()), "w");
        assert_eq!(parameter(base().finger(1000, 145).build()), "l");
        assert!(matches!(
            base().finger(1002, 500).build(),
            Err(Error::OffGrid { .. })
        ));
        assert_eq!(
            parameter(Transistor::capacitor("c", Device::Nfet01v8, "VSS", "VSS").build()),
            "gate"
        );
    }
}
