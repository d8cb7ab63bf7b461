// ============================================================================
// fingers.rs             Width, length and count of a row's fingers
// ============================================================================

use crate::cell::Cell;
use crate::error::Result;
use crate::primitives::transistor::Transistor;
use crate::sky130::Device;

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
