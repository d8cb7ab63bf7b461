// ============================================================================
// primitives/mod.rs      Matched-device primitives
// ============================================================================

pub mod array;
pub mod cascode;
pub mod fingers;
pub mod mirror;
pub mod pair;
pub mod parts;
pub mod pattern;
pub mod ring;
pub mod sizes;
pub mod transistor;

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
    for array in array::cells() {
        cells.push(array.build()?);
    }
    cells.extend(ring::cells()?);
    for mirror in sizes::mirrors() {
        cells.push(mirror.build()?);
    }
    for cascode in sizes::cascodes() {
        cells.push(cascode.build()?);
    }
    for pair in sizes::pairs() {
        cells.push(pair.build()?);
    }
    Ok(cells)
}
