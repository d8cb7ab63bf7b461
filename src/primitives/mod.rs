// ============================================================================
// primitives/mod.rs      Matched-device primitives
// ============================================================================

pub mod cascode;
pub mod mirror;
pub mod pair;
pub mod parts;
pub mod pattern;

pub use mirror::Mirror;

use crate::cell::Cell;
use crate::error::Result;

/// Every cell of the project, built, or the first error
pub fn project_cells() -> Result<Vec<Cell>> {
    let mut cells: Vec<Cell> = mirror::cells()
        .iter()
        .map(|m| m.build())
        .collect::<Result<_>>()?;
    for cascode in cascode::cells() {
        cells.push(cascode.build()?);
    }
    for pair in pair::cells() {
        cells.push(pair.build()?);
    }
    Ok(cells)
}
