// ============================================================================
// rails.rs               IR drop of the strip's supply rails
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::Rect;
use crate::preamp::block::Placement;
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
    ("stage5", "VDDO", 408.0),
    ("stage5", "VSSO", 408.0),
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
    /// The instance that sees it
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
    let rail = shapes_of(block, Layer::Met4)
        .filter(|r| r.contains_point(label.at))
        .max_by_key(|r| r.area())
        .copied()
        .ok_or_else(|| Error::parameter("rails", format!("{net} has no rail")))?;
    Ok((rail, label.at.x))
}

/// The rail table of a drawn strip. Each rail is fed at its labelled end. An instance
/// draws its current through its own risers in parallel, or through the riser nearest to
/// it where it has none on that rail (the bias's VDDO, which arrives by a track).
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

        // loads: (x, current in uA, resistance of its risers, instance)
        let mut loads: Vec<(i64, f64, f64, String)> = Vec::new();
        for (instance, rail_net, current) in CURRENTS {
            if rail_net != net || current == 0.0 {
                continue;
            }
            let placement = placements
                .iter()
                .find(|p| p.instance == instance)
                .ok_or_else(|| Error::parameter("rails", format!("no instance {instance}")))?;
            let own: Vec<&Tap> = taps
                .iter()
                .filter(|t| t.x >= placement.at.x0 && t.x <= placement.at.x1)
                .collect();
            let chosen: Vec<&Tap> = if own.is_empty() {
                let centre = placement.at.centre().x;
                taps.iter()
                    .min_by_key(|t| (t.x - centre).abs())
                    .into_iter()
                    .collect()
            } else {
                own
            };
            let share = current * scale / chosen.len() as f64;
            let conductance: f64 = chosen.iter().map(|t| 1.0 / t.ohm).sum();
            for tap in &chosen {
                loads.push((tap.x, share, 1.0 / conductance, instance.to_string()));
            }
        }

        // drop along the rail from the feed, then up each load's risers
        let width_um = rail.height() as f64 / 1e3;
        let ohm_per_um = MET4_SHEET / width_um;
        let current_ua: f64 = loads.iter().map(|l| l.1).sum();
        let mut worst = (0.0, String::new());
        for (x, _, riser_ohm, instance) in &loads {
            let mut rail_mv = 0.0;
            for (other_x, current, _, _) in &loads {
                let shared = if (*x - feed).signum() == (*other_x - feed).signum() {
                    (x - feed).abs().min((other_x - feed).abs())
                } else {
                    0
                };
                rail_mv += current * 1e-3 * ohm_per_um * shared as f64 / 1e3;
            }
            let own_current: f64 = loads
                .iter()
                .filter(|l| l.3 == *instance)
                .map(|l| l.1)
                .sum();
            let drop = rail_mv + own_current * 1e-3 * riser_ohm;
            if drop > worst.0 {
                worst = (drop, instance.clone());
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
