// ============================================================================
// rails.rs               IR drop of the strip's supply rails
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::Rect;
use crate::preamp::block::Placement;
use crate::preamp::floor::pin_shape;
use crate::sky130::Layer;

// ----------------------------------------------------------------------------
// Sheet and cut resistances, from the kit's Magic technology file
// ----------------------------------------------------------------------------

/// Metal 3 and metal 4, ohm a square
pub const MET3_SHEET: f64 = 0.047;
pub const MET4_SHEET: f64 = 0.047;
/// One via2 or via3 cut, ohm
pub const VIA2_CUT: f64 = 3.41;
pub const VIA3_CUT: f64 = 3.41;

/// The supply limit of the block, which the rail table shares out in proportion to the
/// design currents drawn from VDDA and VDDO
pub const FULL_CURRENT_UA: f64 = 2_000.0;

/// Design current of each instance on each rail at the chosen point, uA, with stage 5 at
/// its highest trim code. The table scales them so that they add up to the full current.
pub const CURRENTS: [(&str, &str, f64); 16] = [
    ("dac", "VDDA", 6.5),
    ("dac", "VSSA", 12.6),
    ("stage1", "VDDA", 310.0),
    ("stage1", "VSSA", 310.0),
    ("stage2", "VDDA", 310.0),
    ("stage2", "VSSA", 310.0),
    ("stage3", "VDDA", 310.0),
    ("stage3", "VSSA", 310.0),
    ("bias", "VDDA", 87.5),
    ("bias", "VDDO", 65.0),
    ("bias", "VSSA", 162.5),
    ("stage4", "VDDO", 310.0),
    ("stage4", "VSSO", 310.0),
    ("stage5", "VDDO", 440.0),
    ("stage5", "VSSO", 440.0),
    ("ring", "VSSA", 0.0),
];

/// One rail of the table
#[derive(Debug, Clone, PartialEq)]
pub struct RailRow {
    pub net: String,
    pub length_um: f64,
    pub width_um: f64,
    pub resistance_ohm: f64,
    pub current_ua: f64,
    /// Worst drop from the pin end to a cell's supply track, mV
    pub drop_mv: f64,
    /// The instance that draws most through the riser that sees it
    pub worst: String,
}

/// A riser onto a rail: its x and its resistance from the rail to the cell's track
struct Tap {
    x: i64,
    ohm: f64,
}

fn shapes_of(cell: &Cell, layer: Layer) -> impl Iterator<Item = &Rect> {
    cell.shapes
        .iter()
        .filter(move |s| s.layer == layer)
        .map(|s| &s.rect)
}

/// Risers that land on `rail`: one for each x with via3 cuts inside it
fn taps(cell: &Cell, rail: &Rect) -> Vec<Tap> {
    let mut xs: Vec<i64> = shapes_of(cell, Layer::Via3)
        .filter(|cut| rail.contains(cut))
        .map(|cut| cut.centre().x)
        .collect();
    xs.sort_unstable();
    xs.dedup();
    xs.into_iter()
        .map(|x| {
            let rail_cuts = shapes_of(cell, Layer::Via3)
                .filter(|c| rail.contains(c) && c.centre().x == x)
                .count()
                .max(1);
            let riser = shapes_of(cell, Layer::Met3)
                .filter(|r| r.x0 <= x && r.x1 >= x && r.y0 <= rail.y1 && r.y1 >= rail.y0)
                .max_by_key(|r| r.height());
            let (length, width) = riser.map_or((0, 1), |r| (r.height(), r.width()));
            let track_cuts = shapes_of(cell, Layer::Via2)
                .filter(|c| c.centre().x == x && riser.is_some_and(|r| r.contains(c)))
                .count()
                .max(1);
            let ohm = MET3_SHEET * length as f64 / width as f64
                + VIA3_CUT / rail_cuts as f64
                + VIA2_CUT / track_cuts as f64;
            Tap { x, ohm }
        })
        .collect()
}

/// The metal 4 rail of `net` and the x of its label, where the table feeds it
pub fn rail(block: &Cell, net: &str) -> Result<(Rect, i64)> {
    let label = block
        .labels
        .iter()
        .find(|l| l.net == net && l.layer == Layer::Met4)
        .ok_or_else(|| Error::parameter("rails", format!("{net} has no metal 4 label")))?;
    let rail = pin_shape(&block.shapes, Layer::Met4, label.at)
        .ok_or_else(|| Error::parameter("rails", format!("{net} has no rail")))?;
    Ok((rail, label.at.x))
}

/// The rail table of a drawn strip. Each rail is fed at its labelled end. An instance
/// shares its current among its own risers, or draws it through the riser nearest to it
/// where it has none on that rail (the bias's VDDO, which arrives by a track). The drop
/// of a riser is the rail's drop at its foot plus its whole current through it.
pub fn table(block: &Cell, placements: &[Placement]) -> Result<Vec<RailRow>> {
    let total: f64 = CURRENTS
        .iter()
        .filter(|(_, net, _)| net.starts_with("VDD"))
        .map(|(_, _, i)| i)
        .sum();
    let scale = FULL_CURRENT_UA / total;
    let mut rows = Vec::new();
    for net in ["VDDA", "VSSA", "VDDO", "VSSO"] {
        let (rail, feed) = rail(block, net)?;
        let taps = taps(block, &rail);
        if taps.is_empty() {
            return Err(Error::parameter("rails", format!("nothing lands on {net}")));
        }

        // each instance's current shared among its own risers, or put on the nearest
        let mut load = vec![0.0; taps.len()];
        let mut owners: Vec<Vec<(f64, String)>> = vec![Vec::new(); taps.len()];
        for (instance, rail_net, current) in CURRENTS {
            if rail_net != net || current == 0.0 {
                continue;
            }
            let placement = placements
                .iter()
                .find(|p| p.instance == instance)
                .ok_or_else(|| Error::parameter("rails", format!("no instance {instance}")))?;
            let mut own: Vec<usize> = (0..taps.len())
                .filter(|&k| taps[k].x >= placement.at.x0 && taps[k].x <= placement.at.x1)
                .collect();
            if own.is_empty() {
                let centre = placement.at.centre().x;
                own = (0..taps.len())
                    .min_by_key(|&k| (taps[k].x - centre).abs())
                    .into_iter()
                    .collect();
            }
            let share = current * scale / own.len() as f64;
            for k in own {
                load[k] += share;
                owners[k].push((share, instance.to_string()));
            }
        }

        // drop along the rail from the feed, then up the riser
        let width_um = rail.height() as f64 / 1e3;
        let ohm_per_um = MET4_SHEET / width_um;
        let current_ua: f64 = load.iter().sum();
        let mut worst = (0.0, String::new());
        for (k, tap) in taps.iter().enumerate() {
            if load[k] == 0.0 {
                continue;
            }
            let mut rail_mv = 0.0;
            for (other, current) in taps.iter().zip(&load) {
                let shared = if (tap.x - feed).signum() == (other.x - feed).signum() {
                    (tap.x - feed).abs().min((other.x - feed).abs())
                } else {
                    0
                };
                rail_mv += current * 1e-3 * ohm_per_um * shared as f64 / 1e3;
            }
            let drop = rail_mv + load[k] * 1e-3 * tap.ohm;
            if drop > worst.0 {
                // the first of equal shares, in the order of CURRENTS
                let owner = owners[k]
                    .iter()
                    .fold(None::<&(f64, String)>, |best, o| match best {
                        Some(b) if b.0 >= o.0 => Some(b),
                        _ => Some(o),
                    })
                    .map(|o| o.1.clone())
                    .unwrap_or_default();
                worst = (drop, owner);
            }
        }
        let length_um = rail.width() as f64 / 1e3;
        rows.push(RailRow {
            net: net.to_string(),
            length_um,
            width_um,
            resistance_ohm: ohm_per_um * length_um,
            current_ua,
            drop_mv: worst.0,
            worst: worst.1,
        });
    }
    Ok(rows)
}
