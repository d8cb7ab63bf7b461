// ============================================================================
// primitives/mod.rs      Matched-device primitives
// ============================================================================

pub mod array;
pub mod cascode;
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

/// The ratio bench's view of a mirror, cascode mirror or ringed mirror of the project, by name
pub fn ratio_target(name: &str) -> Option<crate::bench::Target> {
    mirror::cells()
        .iter()
        .chain(sizes::mirrors().iter())
        .find(|m| m.name == name)
        .map(Into::into)
        .or_else(|| {
            cascode::cells()
                .iter()
                .chain(sizes::cascodes().iter())
                .find(|c| c.name() == name)
                .map(Into::into)
        })
        .or_else(|| ringed_target(name))
}

/// A ringed mirror has the ports of the mirror inside it, so its bench is the mirror's under the
/// ring's name. The ring is looked up among those built, and its ports must be the mirror's in
/// the same order, because the deck connects them by position.
fn ringed_target(name: &str) -> Option<crate::bench::Target> {
    let inner = name.strip_suffix("_ring")?;
    let mirror = mirror::cells().into_iter().find(|m| m.name == inner)?;
    let ports = mirror.build().ok()?.ports;
    let rings = ring::cells().ok()?;
    let same = rings
        .iter()
        .any(|cell| cell.name == name && cell.ports == ports);
    same.then(|| crate::bench::Target {
        name: name.to_string(),
        ..crate::bench::Target::from(&mirror)
    })
}

/// The weight bench's view of a unit array of the project, by name
pub fn weights_target(name: &str) -> Option<crate::bench::weights::Target> {
    array::cells()
        .iter()
        .find(|a| a.name == name)
        .map(Into::into)
}
