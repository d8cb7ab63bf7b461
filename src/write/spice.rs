// ============================================================================
// spice.rs               Hierarchical SPICE netlists
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::format_um;

/// One .subckt per cell, children first, kit devices one X line per finger
pub fn netlist(top: &Cell) -> Result<String> {
    let mut text = format!(
        "* {} written by mirrorkit from its layout description\n",
        top.name
    );
    for cell in top.hierarchy() {
        text.push('\n');
        text.push_str(&subckt(cell)?);
    }
    Ok(text)
}

fn subckt(cell: &Cell) -> Result<String> {
    let mut text = format!(".subckt {} {}\n", cell.name, cell.ports.join(" "));
    for mos in &cell.devices {
        text.push_str(&format!(
            "X{} {} {} {} {} {} W={} L={} nf=1\n",
            mos.name,
            mos.drain,
            mos.gate,
            mos.source,
            mos.body,
            mos.device.model(),
            format_um(mos.width),
            format_um(mos.length)
        ));
    }
    for instance in &cell.instances {
        if instance.nets.len() != instance.cell.ports.len() {
            return Err(Error::parameter(
                "instance",
                format!(
                    "{} in {} has {} nets for {} ports",
                    instance.name,
                    cell.name,
                    instance.nets.len(),
                    instance.cell.ports.len()
                ),
            ));
        }
        text.push_str(&format!(
            "X{} {} {}\n",
            instance.name,
            instance.nets.join(" "),
            instance.cell.name
        ));
    }
    text.push_str(".ends\n");
    Ok(text)
}
