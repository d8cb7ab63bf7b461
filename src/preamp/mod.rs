// ============================================================================
// preamp/mod.rs          Cells of the current-mode preamplifier
// ============================================================================

pub mod bias;
pub mod block;
pub mod dac;
pub mod floor;
pub mod rails;
pub mod stage;
pub mod trim;

use crate::cell::Cell;
use crate::error::Result;

/// Every cell of the preamplifier that is drawn now
pub fn cells() -> Result<Vec<Cell>> {
    Ok(vec![
        stage::Stage::chosen().build()?,
        stage::Stage::trimmed().build()?,
        trim::Trim::chosen().build(stage::Stage::chosen().n1.width)?,
        bias::Bias::chosen().build()?,
        dac::Dac::chosen().build()?,
        block::build()?.0,
    ])
}
