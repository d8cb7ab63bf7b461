// ============================================================================
// write/mod.rs           Views written from one cell
// ============================================================================

pub mod gds;
pub mod lef;
pub mod spice;

use crate::cell::Cell;
use crate::error::Result;
use std::path::Path;

/// Writes build/gds, build/lef, build/spice under `out` for every cell, or nothing when one fails
pub fn write_all(cells: &[Cell], out: &Path) -> Result<Vec<std::path::PathBuf>> {
    let mut views = Vec::new();
    for cell in cells {
        views.push((
            out.join("spice").join(format!("{}.spice", cell.name)),
            spice::netlist(cell)?.into_bytes(),
        ));
        views.push((
            out.join("gds").join(format!("{}.gds", cell.name)),
            gds::bytes(cell)?,
        ));
        views.push((
            out.join("lef").join(format!("{}.lef", cell.name)),
            lef::text(cell)?.into_bytes(),
        ));
    }
    let mut written = Vec::new();
    for (path, bytes) in views {
        if let Some(parent) = path.parent() {
            std::fs::create_dir_all(parent)?;
        }
        std::fs::write(&path, bytes)?;
        written.push(path);
    }
    Ok(written)
}
