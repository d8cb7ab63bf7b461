// ============================================================================
// block.rs               The whole preamplifier as one strip
// ============================================================================

use crate::cell::{Cell, Shape};
use crate::error::{Error, Result};
use crate::geometry::{Point, Rect};
use crate::preamp::bias::Bias;
use crate::preamp::dac::Dac;
use crate::preamp::floor::{Columns, Floor, Placed, HALF_LANDING, SUPPLY_VIA_STEP};
use crate::preamp::stage::Stage;
use crate::primitives::ring::{GuardRing, RingKind, CLEARANCE};
use crate::route::{strap, via1, via2, via3};
use crate::sky130::rules::*;
use crate::sky130::Layer;

/// Ports of the block, in order
pub const PORTS: [&str; 16] = [
    "IN", "OUT", "IREF", "OFS0", "OFS1", "OFS2", "OFS3", "OFS4", "GAIN0", "GAIN1", "GAIN2",
    "GAIN3", "VDDA", "VDDO", "VSSA", "VSSO",
];

/// Pins that leave along the bottom edge
const BOTTOM_PINS: [&str; 10] = [
    "IREF", "OFS0", "OFS1", "OFS2", "OFS3", "OFS4", "GAIN0", "GAIN1", "GAIN2", "GAIN3",
];

// ----------------------------------------------------------------------------
// Dimensions, nm
// ----------------------------------------------------------------------------

/// Width of the guard ring's tap
pub const RING_WIDTH: i64 = 600;
/// Room between the substrate cut and the cells on either side of its edge
pub const CUT_MARGIN: i64 = 700;
/// Width of each metal 4 supply rail
pub const RAIL_WIDTH: i64 = 4_000;
/// Pitch of the metal 4 signal tracks
pub const TRACK_PITCH: i64 = 800;
/// Height of a metal 4 signal track
pub const TRACK_WIDTH: i64 = 400;
/// Spacing of the risers that join one cell's supply track to its rail
pub const SUPPLY_RISER_STEP: i64 = 6_000;

// A riser is as wide as a via2 landing, so that one that continues a column leaves no notch.
const _: () = assert!(2 * HALF_LANDING >= MET3_WIDTH);
const _: () = assert!(HALF_LANDING - VIA3_SIZE / 2 >= MET3_ENCLOSE_VIA3_SIDE);
/// Least length of a riser, for the area of metal 3
const RISER_LENGTH: i64 = MET3_AREA / (2 * HALF_LANDING) + GRID_STEP;

// ----------------------------------------------------------------------------
// Floorplan
// ----------------------------------------------------------------------------

/// Which supplies a cell uses
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Half {
    Input,
    Output,
}

/// One placed cell: its instance name, nets on its ports, and its half
struct Slot {
    name: &'static str,
    cell: Cell,
    nets: Vec<String>,
    half: Half,
}

/// A drawn cell placed by name, with its position, for the report
#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub instance: String,
    pub cell: String,
    pub at: Rect,
}

fn nets(list: &[&str]) -> Vec<String> {
    list.iter().map(|n| n.to_string()).collect()
}

/// The cells left to right, with their nets
fn slots() -> Result<Vec<Slot>> {
    let stage = Stage::chosen().build()?;
    let stage5 = Stage::trimmed().build()?;
    let stage_nets = |x: &str, y: &str, g: &str, half: Half| match half {
        Half::Input => nets(&[x, y, g, "PBA", "NBIAS", "VCAS", "VDDA", "VSSA"]),
        Half::Output => nets(&[x, y, g, "PBO", "NBIAS", "VCAS", "VDDO", "VSSO"]),
    };
    Ok(vec![
        Slot {
            name: "dac",
            cell: Dac::chosen().build()?,
            nets: nets(&[
                "IN", "OFS0", "OFS1", "OFS2", "OFS3", "OFS4", "PBA", "NDAC", "VDDA", "VSSA",
            ]),
            half: Half::Input,
        },
        Slot {
            name: "stage1",
            cell: stage.clone(),
            nets: stage_nets("IN", "Y1", "G1", Half::Input),
            half: Half::Input,
        },
        Slot {
            name: "stage2",
            cell: stage.clone(),
            nets: stage_nets("Y1", "Y2", "G2", Half::Input),
            half: Half::Input,
        },
        Slot {
            name: "stage3",
            cell: stage.clone(),
            nets: stage_nets("Y2", "Y3", "G3", Half::Input),
            half: Half::Input,
        },
        Slot {
            name: "bias",
            cell: Bias::chosen().build()?,
            nets: nets(&[
                "IREF", "PBA", "PBO", "NBIAS", "VCAS", "NDAC", "VDDA", "VDDO", "VSSA",
            ]),
            half: Half::Input,
        },
        Slot {
            name: "stage4",
            cell: stage,
            nets: stage_nets("Y3", "Y4", "G4", Half::Output),
            half: Half::Output,
        },
        Slot {
            name: "stage5",
            cell: stage5,
            nets: {
                let mut list = nets(&["Y4", "OUT", "G5", "PBO", "NBIAS", "VCAS"]);
                list.extend(nets(&["GAIN0", "GAIN1", "GAIN2", "GAIN3", "VDDO", "VSSO"]));
                list
            },
            half: Half::Output,
        },
    ])
}

/// Instances in the guard ring
const RINGED: [&str; 2] = ["dac", "stage1"];

// ----------------------------------------------------------------------------
// Routing
// ----------------------------------------------------------------------------

/// One joint between a cell's metal 2 port track and the block
#[derive(Clone)]
struct Joint {
    net: String,
    track: Rect,
    /// Metal 3 of the cell on the same net, which a riser may overlap
    own: Vec<Rect>,
    /// Via2 cuts of the cell on this track, which a new cut must match or clear
    cuts: Vec<Rect>,
    supply: bool,
}

/// A vertical metal 3 riser already drawn, with its net
struct Riser {
    net: String,
    rect: Rect,
}

pub struct Block {
    cell: Cell,
    /// Metal 3 of every placed cell, in block coordinates
    obstacles: Vec<Rect>,
    risers: Vec<Riser>,
    placements: Vec<Placement>,
}

impl Block {
    /// Joints of one placed cell: each port track on a block net, moved to (dx, dy)
    fn joints(slot: &Slot, placed: &Placed, dx: i64, dy: i64) -> Result<Vec<Joint>> {
        let shapes = slot.cell.flat_shapes();
        let mut joints = Vec::new();
        for pin in &placed.pins {
            let net = &pin.net;
            if net.starts_with('G') && !net.starts_with("GAIN") {
                continue;
            }
            if pin.layer != Layer::Met2 {
                continue;
            }
            let track = pin.rect.translate(-dx, -dy);

            // metal 3 columns that land on this track through a via2
            let cuts: Vec<Rect> = shapes
                .iter()
                .filter(|s| s.layer == Layer::Via2 && track.contains(&s.rect))
                .map(|s| s.rect)
                .collect();
            let mut own: Vec<Rect> = shapes
                .iter()
                .filter(|s| s.layer == Layer::Met3 && cuts.iter().any(|c| s.rect.contains(c)))
                .map(|s| s.rect)
                .collect();
            let columns = own.clone();
            own.extend(
                shapes
                    .iter()
                    .filter(|s| {
                        s.layer == Layer::Met3 && columns.iter().any(|c| c.touches(&s.rect))
                    })
                    .map(|s| s.rect),
            );
            joints.push(Joint {
                net: net.clone(),
                track: track.translate(dx, dy),
                own: own.iter().map(|r| r.translate(dx, dy)).collect(),
                cuts: cuts.iter().map(|r| r.translate(dx, dy)).collect(),
                supply: net.starts_with("VDD") || net.starts_with("VSS"),
            });
        }
        Ok(joints)
    }

    /// The free x nearest `want` in `span` for a riser from y0 to y1 on `net`. A column of
    /// the cell on the same net is taken first; elsewhere the riser's via2 must clear the
    /// cell's own cuts, because two cuts that overlap in part make one that is too large.
    fn free_x(
        &self,
        net: &str,
        joint: Option<&Joint>,
        span: (i64, i64),
        want: i64,
        y0: i64,
        y1: i64,
    ) -> Option<i64> {
        let (low, high) = span;
        let (own, cuts): (&[Rect], &[Rect]) = match joint {
            Some(joint) => (&joint.own, &joint.cuts),
            None => (&[], &[]),
        };
        let reach = MET3_SPACE + HALF_LANDING;
        let blocked: Vec<(i64, i64)> = self
            .obstacles
            .iter()
            .filter(|r| !own.contains(r))
            .chain(self.risers.iter().filter(|r| r.net != net).map(|r| &r.rect))
            .filter(|r| r.y0 < y1 + reach && r.y1 > y0 - reach)
            .map(|r| (r.x0 - reach, r.x1 + reach))
            .collect();
        let is_free = |x: i64| blocked.iter().all(|(a, b)| x <= *a || x >= *b);
        let columns: Vec<i64> = cuts.iter().map(|c| c.centre().x).collect();
        if let Some(x) = columns
            .iter()
            .copied()
            .filter(|x| is_free(*x))
            .min_by_key(|x| ((x - want).abs(), *x))
        {
            return Some(x);
        }
        let pitch = VIA2_SIZE + VIA2_SPACE;
        let clear_of_cuts = |x: i64| columns.iter().all(|c| (x - c).abs() >= pitch);
        let mut candidates: Vec<i64> = vec![want];
        for (a, b) in &blocked {
            candidates.push(*a);
            candidates.push(*b);
        }
        for c in &columns {
            candidates.push(c - pitch);
            candidates.push(c + pitch);
        }
        candidates
            .into_iter()
            .map(|x| x.div_euclid(GRID_STEP) * GRID_STEP)
            .flat_map(|x| [x, x + GRID_STEP])
            .filter(|x| *x >= low && *x <= high && is_free(*x) && clear_of_cuts(*x))
            .min_by_key(|x| ((x - want).abs(), *x))
    }

    /// Two via3 cuts, one above the other, from a riser at `x` onto a rail centred at `y`
    fn rail_joint(&mut self, x: i64, y: i64) -> Result<()> {
        via3(&mut self.cell, x, y - SUPPLY_VIA_STEP / 2)?;
        via3(&mut self.cell, x, y + SUPPLY_VIA_STEP / 2)?;
        Ok(())
    }

    /// A riser at `x` through every via position in `ys`
    fn riser(&mut self, net: &str, x: i64, ys: &[i64]) -> Result<()> {
        let low = ys.iter().min().copied().unwrap_or(0) - HALF_LANDING;
        let high = ys.iter().max().copied().unwrap_or(0) + HALF_LANDING;
        let high = high.max(low + RISER_LENGTH.div_euclid(GRID_STEP) * GRID_STEP + GRID_STEP);
        let rect = Rect::new(x - HALF_LANDING, low, x + HALF_LANDING, high);
        strap(&mut self.cell, Layer::Met3, rect)?;
        self.risers.push(Riser {
            net: net.to_string(),
            rect,
        });
        Ok(())
    }
}

/// Grid of riser positions
const GRID_STEP: i64 = 5;

// ----------------------------------------------------------------------------
// Room between cells
// ----------------------------------------------------------------------------

/// Spacings across the gap between two cells, taken whatever the nets and the types of
/// the shapes that face each other
const FACING: [(Layer, Layer, i64); 25] = [
    (Layer::Nwell, Layer::Nwell, NWELL_SPACE),
    (Layer::Diff, Layer::Nwell, DIFF_NWELL_SPACE),
    (Layer::Tap, Layer::Nwell, TAP_NWELL_SPACE),
    (Layer::Diff, Layer::Diff, DIFFTAP_SPACE),
    (Layer::Diff, Layer::Tap, DIFFTAP_SPACE),
    (Layer::Tap, Layer::Tap, DIFFTAP_SPACE),
    (Layer::Nsdm, Layer::Nsdm, IMPLANT_SPACE),
    (Layer::Psdm, Layer::Psdm, IMPLANT_SPACE),
    (Layer::Nsdm, Layer::Diff, IMPLANT_ENCLOSE_DIFF),
    (Layer::Nsdm, Layer::Tap, IMPLANT_ENCLOSE_DIFF),
    (Layer::Psdm, Layer::Diff, IMPLANT_ENCLOSE_DIFF),
    (Layer::Psdm, Layer::Tap, IMPLANT_ENCLOSE_DIFF),
    (Layer::Lvtn, Layer::Lvtn, LVTN_SPACE),
    (Layer::Npc, Layer::Npc, NPC_SPACE),
    (Layer::Poly, Layer::Poly, POLY_SPACE),
    (Layer::Poly, Layer::Diff, POLY_DIFF_SPACE),
    (Layer::Poly, Layer::Tap, POLY_TAP_SPACE),
    (Layer::Licon, Layer::Licon, LICON_SPACE),
    (Layer::Li, Layer::Li, LI_SPACE),
    (Layer::Mcon, Layer::Mcon, MCON_SPACE),
    (Layer::Met1, Layer::Met1, WIDE_MET12_SPACE),
    (Layer::Via, Layer::Via, VIA_SPACE),
    (Layer::Met2, Layer::Met2, WIDE_MET12_SPACE),
    (Layer::Via2, Layer::Via2, VIA2_SPACE),
    (Layer::Met3, Layer::Met3, WIDE_METAL_SPACE),
];

/// Least room between a cell whose right edge is `left_x1` and one whose left edge is
/// `right_x0`. Each layer's shape nearest the edge counts at any height, so the room
/// holds wherever the two cells sit.
fn room(left: &[Shape], left_x1: i64, right: &[Shape], right_x0: i64) -> i64 {
    let need = need(&FACING, left, left_x1, right, right_x0).max(0);
    (need + GRID_STEP - 1) / GRID_STEP * GRID_STEP
}

/// The distance that `rules` ask between the two edges, negative where the shapes may
/// reach past them
fn need(
    rules: &[(Layer, Layer, i64)],
    left: &[Shape],
    left_x1: i64,
    right: &[Shape],
    right_x0: i64,
) -> i64 {
    let inset = |shapes: &[Shape], layer: Layer, edge: i64, sign: i64| {
        shapes
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| sign * (edge - if sign > 0 { s.rect.x1 } else { s.rect.x0 }))
            .min()
    };
    rules
        .iter()
        .flat_map(|(a, b, space)| [(*a, *b, *space), (*b, *a, *space)])
        .filter_map(|(a, b, space)| {
            Some(space - inset(left, a, left_x1, 1)? - inset(right, b, right_x0, -1)?)
        })
        .max()
        .unwrap_or(i64::MIN / 4)
}

/// Shapes mirrored through the diagonal, so that heights are read as widths
fn transposed(shapes: &[Shape]) -> Vec<Shape> {
    shapes
        .iter()
        .map(|s| Shape {
            layer: s.layer,
            rect: Rect::new(s.rect.y0, s.rect.x0, s.rect.y1, s.rect.x1),
        })
        .collect()
}

/// The shapes of a ring drawn alone, and the right edge of its implant
fn ring_side() -> Result<(Vec<Shape>, i64)> {
    let mut cell = Cell::new("ring_side", &[]);
    GuardRing::new("ring_side", RingKind::PTap)
        .width(RING_WIDTH)
        .draw(&mut cell, Rect::new(0, 0, 10_000, 10_000))?;
    let edge = cell
        .bbox()
        .ok_or_else(|| Error::parameter("block", "the ring has no shapes"))?
        .x1;
    Ok((cell.shapes, edge))
}

/// The top side of a ring drawn alone, bare or with its metal 1, turned so that its inner
/// edge reads as a left edge at 0
fn ring_top(bare: bool) -> Result<Vec<Shape>> {
    let inner = Rect::new(0, 0, 10_000, 10_000);
    let (x0, x1) = (2_000, 8_000);
    let mut guard = GuardRing::new("ring_top", RingKind::PTap).width(RING_WIDTH);
    if bare {
        guard = guard.bare_top(x0, x1);
    }
    let mut cell = Cell::new("ring_top", &[]);
    guard.draw(&mut cell, inner)?;
    let side = cell
        .shapes
        .into_iter()
        .filter(|s| {
            s.rect.y0 >= inner.y1 - IMPLANT_ENCLOSE_DIFF && s.rect.x0 < x1 && s.rect.x1 > x0
        })
        .map(|s| Shape {
            layer: s.layer,
            rect: s.rect.translate(0, -inner.y1),
        })
        .collect::<Vec<_>>();
    Ok(transposed(&side))
}

/// Least distance from a ringed cell's top to the inner edge of the ring's top side, which
/// is negative where the side may reach down over the cell's edge
fn top_room(cell: &Cell, side: &[Shape]) -> Result<i64> {
    let top = cell
        .boundary
        .ok_or_else(|| Error::parameter("block", format!("{} has no boundary", cell.name)))?
        .y1;
    let shapes = transposed(&cell.flat_shapes());
    let distance = need(&FACING, &shapes, top, side, 0);
    Ok(-(-distance).div_euclid(GRID_STEP) * GRID_STEP)
}

/// The inner edge of the ring's bottom side, and for each ringed cell left to right its
/// left edge and bottom, the top of the implant that joins the ring's implant to it. The
/// side comes up to the diff and tap spacing under the ringed cells, whose bottom rails
/// are p taps on VSSA like the ring. The implants are joined because a gap between them
/// under the implant spacing is a notch.
fn ring_bottom(slots: &[Slot], placements: &[Placement]) -> Result<(i64, Vec<(i64, i64)>)> {
    let (shapes, _) = ring_side()?;
    let side_edge = IMPLANT_ENCLOSE_DIFF;
    let side: Vec<Shape> = shapes
        .into_iter()
        .filter(|s| s.rect.y1 <= side_edge)
        .collect();
    let side = transposed(&side);
    let joined: Vec<(Layer, Layer, i64)> = FACING
        .iter()
        .copied()
        .filter(|(a, b, _)| !(*a == Layer::Psdm && *b == Layer::Psdm))
        .collect();

    // ringed cells with their bottoms in the strip
    let ringed: Vec<(&Slot, i64, Vec<Shape>)> = slots
        .iter()
        .zip(placements)
        .filter(|(slot, _)| RINGED.contains(&slot.name))
        .map(|(slot, placement)| {
            let boundary = slot.cell.boundary.map_or(0, |b| b.y0);
            let moved: Vec<Shape> = slot
                .cell
                .flat_shapes()
                .into_iter()
                .map(|s| Shape {
                    layer: s.layer,
                    rect: s.rect.translate(0, placement.at.y0 - boundary),
                })
                .collect();
            (slot, placement.at.y0, transposed(&moved))
        })
        .collect();
    let bridges: Vec<(i64, i64)> = placements
        .iter()
        .filter(|p| RINGED.contains(&p.instance.as_str()))
        .map(|p| (p.at.x0, p.at.y0))
        .collect();
    let implant_top = ringed
        .iter()
        .map(|(_, y0, shapes)| y0 - need(&joined, &side, side_edge, shapes, *y0).max(0))
        .min()
        .ok_or_else(|| Error::parameter("block", "nothing in the ring"))?;
    let implant_top = implant_top.div_euclid(GRID_STEP) * GRID_STEP;

    // every ringed cell's implant meets the joining implant or clears it
    for (slot, bridge_top, shapes) in &ringed {
        let nearest = shapes
            .iter()
            .filter(|s| s.layer == Layer::Psdm)
            .map(|s| s.rect.x0 - bridge_top)
            .min();
        if let Some(distance) = nearest {
            if distance > 0 && distance < IMPLANT_SPACE {
                return Err(Error::rule(
                    "psdm.1",
                    format!(
                        "the implant of {} lies {distance} nm over the ring's",
                        slot.name
                    ),
                ));
            }
        }
    }
    Ok((implant_top - IMPLANT_ENCLOSE_DIFF, bridges))
}

/// The strip, drawn: cells placed as instances, the ring, the cut, the rails and the tracks
pub fn build() -> Result<(Cell, Vec<Placement>)> {
    let slots = slots()?;

    // the ringed cells sit under the ring's top side and its implant, which is left bare
    // of metal 1 over a cell whose own metal 1 would otherwise hold the side higher
    let ring_room = CLEARANCE + RING_WIDTH;
    let (over, bare) = (ring_top(false)?, ring_top(true)?);
    let mut drops = Vec::new();
    let mut bared = Vec::new();
    for slot in &slots {
        if !RINGED.contains(&slot.name) {
            drops.push(0);
            bared.push(false);
            continue;
        }
        let (with_metal, without) = (top_room(&slot.cell, &over)?, top_room(&slot.cell, &bare)?);
        drops.push(RING_WIDTH + IMPLANT_ENCLOSE_DIFF + with_metal.min(without));
        bared.push(without < with_metal);
    }
    let top = slots
        .iter()
        .zip(&drops)
        .map(|(s, drop)| s.cell.boundary.map_or(0, |b| b.height()) + drop)
        .max()
        .unwrap_or(0);

    let mut floor = Floor::new(Cell::new("preamp", &PORTS), Columns::LANDING);
    let mut placements = Vec::new();

    // cells left to right, tops on one line, the ringed ones inside the ring's room
    let mut x = ring_room + IMPLANT_ENCLOSE_DIFF;
    let mut joints = Vec::new();
    let mut ring_box: Option<Rect> = None;
    let mut bare_box: Option<Rect> = None;
    let mut cut_x0 = None;
    let mut last_input_x1 = 0;
    let mut cells_x1 = 0;
    let ring = ring_side()?;
    for (index, slot) in slots.iter().enumerate() {
        let boundary = slot
            .cell
            .boundary
            .ok_or_else(|| Error::parameter("block", format!("{} has no boundary", slot.name)))?;
        if slot.half == Half::Output && cut_x0.is_none() {
            x = x.max(last_input_x1 + 2 * CUT_MARGIN);
            cut_x0 = Some(x - CUT_MARGIN);
        }
        let dx = x - boundary.x0;
        let dy = top - drops[index] - boundary.y1;
        let placed = floor.place_instance(slot.name, &slot.cell, (dx, dy), &slot.nets)?;
        let at = placed.bbox;
        joints.extend(
            Block::joints(slot, &placed, dx, dy)?
                .into_iter()
                .map(|j| (index, j)),
        );
        placements.push(Placement {
            instance: slot.name.to_string(),
            cell: slot.cell.name.clone(),
            at,
        });
        if RINGED.contains(&slot.name) {
            ring_box = Some(ring_box.map_or(at, |r| r.union(&at)));
        }
        if bared[index] {
            bare_box = Some(bare_box.map_or(at, |r| r.union(&at)));
        }
        if slot.half == Half::Input {
            last_input_x1 = at.x1;
        }
        cells_x1 = at.x1;

        // the next cell as near as the facing shapes allow, past the ring where it ends
        let Some(next) = slots.get(index + 1) else {
            continue;
        };
        let next_x0 = next.cell.boundary.map_or(0, |b| b.x0);
        let next_shapes = next.cell.flat_shapes();
        x = if RINGED.contains(&slot.name) && !RINGED.contains(&next.name) {
            at.x1 + ring_room + IMPLANT_ENCLOSE_DIFF + room(&ring.0, ring.1, &next_shapes, next_x0)
        } else {
            at.x1 + room(&slot.cell.flat_shapes(), boundary.x1, &next_shapes, next_x0)
        };
    }
    let mut block = Block {
        obstacles: floor.blocked(Layer::Met3),
        cell: floor.into_cell(),
        risers: Vec::new(),
        placements,
    };

    // guard ring on VSSA around the DAC and stage 1
    let ring_box = ring_box.ok_or_else(|| Error::parameter("block", "nothing in the ring"))?;
    let (under, bridges) = ring_bottom(&slots, &block.placements)?;
    let inner = Rect::new(
        ring_box.x0 - CLEARANCE,
        under,
        ring_box.x1 + CLEARANCE,
        top - RING_WIDTH - IMPLANT_ENCLOSE_DIFF,
    );
    let mut guard = GuardRing::new("input_ring", RingKind::PTap).width(RING_WIDTH);
    if let Some(span) = bare_box {
        guard = guard.bare_top(span.x0 - WIDE_MET12_SPACE, span.x1 + WIDE_MET12_SPACE);
    }
    let ring = guard.draw(&mut block.cell, inner)?;

    // joining implant, stepped up to each cell's own bottom from its left edge
    let implant = inner.expand(-IMPLANT_ENCLOSE_DIFF);
    for (index, (x0, bridge_top)) in bridges.iter().enumerate() {
        let x0 = if index == 0 { implant.x0 } else { *x0 };
        let x1 = bridges.get(index + 1).map_or(implant.x1, |(next, _)| *next);
        if *bridge_top > implant.y0 {
            block
                .cell
                .rect(Layer::Psdm, Rect::new(x0, implant.y0, x1, *bridge_top))?;
        }
    }
    let bottom = (ring.outer.y0 - IMPLANT_ENCLOSE_DIFF)
        .min(block.placements.iter().map(|p| p.at.y0).min().unwrap_or(0));

    // rails over the cells' channels, tracks below them, all ending where the ring's
    // implant and stage 5 end, so that IN and OUT lie on the strip's edges
    let rail_y = |k: i64| top - RAIL_WIDTH / 2 - k * (RAIL_WIDTH + WIDE_METAL_SPACE);
    let first_track = top - 2 * (RAIL_WIDTH + WIDE_METAL_SPACE) - TRACK_PITCH / 2;
    let left = ring.outer.x0 - IMPLANT_ENCLOSE_DIFF;
    let right = cells_x1;
    let cut_x0 = cut_x0.ok_or_else(|| Error::parameter("block", "no output half"))?;
    let rail = |net: &str| -> (i64, i64, i64) {
        let (x0, x1) = if net.ends_with('A') {
            (left, cut_x0 - CUT_MARGIN)
        } else {
            (cut_x0 + CUT_MARGIN, right)
        };
        let k = if net.starts_with("VDD") { 0 } else { 1 };
        (x0, x1, rail_y(k))
    };

    // a supply joint outside its own rail's half goes by track, and the track joins the rail
    let mut joints: Vec<Joint> = joints.into_iter().map(|(_, j)| j).collect();
    let mut feeds: Vec<String> = Vec::new();
    for joint in joints.iter_mut().filter(|j| j.supply) {
        let (x0, x1, _) = rail(&joint.net);
        if joint.track.x0 < x0 || joint.track.x1 > x1 {
            joint.supply = false;
            if !feeds.contains(&joint.net) {
                feeds.push(joint.net.clone());
            }
        }
    }
    let feed_x = |net: &str| {
        let (x0, x1, _) = rail(net);
        if x0 > left {
            (x0 + RAIL_WIDTH, x0 + 10 * RAIL_WIDTH)
        } else {
            (x1 - 10 * RAIL_WIDTH, x1 - RAIL_WIDTH)
        }
    };

    // signal nets: extent, then a track each by the left-edge rule
    let mut signal: Vec<(String, i64, i64)> = Vec::new();
    for joint in joints.iter().filter(|j| !j.supply) {
        if BOTTOM_PINS.contains(&joint.net.as_str()) {
            continue;
        }
        let (x0, x1) = (joint.track.x0, joint.track.x1);
        match signal.iter_mut().find(|(n, _, _)| *n == joint.net) {
            Some(entry) => {
                entry.1 = entry.1.min(x0);
                entry.2 = entry.2.max(x1);
            }
            None => signal.push((joint.net.clone(), x0, x1)),
        }
    }
    for entry in signal.iter_mut() {
        if entry.0 == "IN" {
            entry.1 = left;
        }
        if entry.0 == "OUT" {
            entry.2 = right;
        }
        if feeds.contains(&entry.0) {
            let (x0, x1) = feed_x(&entry.0);
            entry.1 = entry.1.min(x0);
            entry.2 = entry.2.max(x1);
        }
    }
    signal.sort_by_key(|(_, x0, _)| *x0);
    let mut level_end: Vec<i64> = Vec::new();
    let mut level_of: Vec<(String, i64)> = Vec::new();
    for (net, x0, x1) in &signal {
        let level = match level_end.iter().position(|end| *end + 2 * MET4_SPACE < *x0) {
            Some(k) => k,
            None => {
                level_end.push(0);
                level_end.len() - 1
            }
        };
        level_end[level] = *x1;
        level_of.push((net.clone(), first_track - level as i64 * TRACK_PITCH));
    }
    let level_y = |net: &str| level_of.iter().find(|(n, _)| n == net).map(|(_, y)| *y);

    // risers from every signal joint to its track, or down to the bottom edge
    let mut spans: Vec<(String, i64, i64)> = Vec::new();
    let widen = |spans: &mut Vec<(String, i64, i64)>, net: &str, x: i64| match spans
        .iter_mut()
        .find(|(n, _, _)| *n == net)
    {
        Some(entry) => {
            entry.1 = entry.1.min(x);
            entry.2 = entry.2.max(x);
        }
        None => spans.push((net.to_string(), x, x)),
    };
    for joint in joints.iter().filter(|j| !j.supply) {
        let track_y = joint.track.centre().y;
        let (target, to_edge) = match level_y(&joint.net) {
            Some(y) => (y, false),
            None if BOTTOM_PINS.contains(&joint.net.as_str()) => (bottom + HALF_LANDING, true),
            None => {
                return Err(Error::parameter(
                    "block",
                    format!("{} has no track", joint.net),
                ))
            }
        };
        let span = (joint.track.x0 + HALF_LANDING, joint.track.x1 - HALF_LANDING);
        let (y0, y1) = (track_y.min(target), track_y.max(target));
        let x = block
            .free_x(
                &joint.net,
                Some(joint),
                span,
                joint.track.centre().x,
                y0 - SUPPLY_VIA_STEP / 2,
                y1 + SUPPLY_VIA_STEP / 2,
            )
            .ok_or_else(|| {
                Error::parameter(
                    "block",
                    format!("no room for a riser of {} on its track", joint.net),
                )
            })?;
        if joint.track.height() >= 2 * SUPPLY_VIA_STEP {
            via2(&mut block.cell, x, track_y - SUPPLY_VIA_STEP / 2)?;
            via2(&mut block.cell, x, track_y + SUPPLY_VIA_STEP / 2)?;
        } else {
            via2(&mut block.cell, x, track_y)?;
        }
        let step = if joint.track.height() >= 2 * SUPPLY_VIA_STEP {
            SUPPLY_VIA_STEP / 2
        } else {
            0
        };
        block.riser(&joint.net, x, &[track_y - step, track_y + step, target])?;
        if to_edge {
            let pin = Rect::new(
                x - HALF_LANDING,
                bottom,
                x + HALF_LANDING,
                bottom + 2 * HALF_LANDING,
            );
            block.cell.label(&joint.net, Layer::Met3, pin.centre())?;
        } else {
            via3(&mut block.cell, x, target)?;
            widen(&mut spans, &joint.net, x);
        }
    }

    // feeds from a track up to its rail
    for net in &feeds {
        let (_, _, rail_centre) = rail(net);
        let y = level_y(net).unwrap_or(0);
        let (x0, x1) = feed_x(net);
        let x = block
            .free_x(
                net,
                None,
                (x0, x1),
                (x0 + x1) / 2,
                y - SUPPLY_VIA_STEP,
                rail_centre + SUPPLY_VIA_STEP,
            )
            .ok_or_else(|| {
                Error::parameter("block", format!("no room to feed {net} to its rail"))
            })?;
        block.riser(
            net,
            x,
            &[
                y,
                rail_centre - SUPPLY_VIA_STEP / 2,
                rail_centre + SUPPLY_VIA_STEP / 2,
            ],
        )?;
        via3(&mut block.cell, x, y)?;
        block.rail_joint(x, rail_centre)?;
        widen(&mut spans, net, x);
    }

    for (net, x0, x1) in &spans {
        let y = level_y(net).unwrap_or(0);
        let (mut x0, mut x1) = (*x0 - HALF_LANDING, *x1 + HALF_LANDING);
        if net == "IN" {
            x0 = left;
        }
        if net == "OUT" {
            x1 = right;
        }
        let track = Rect::new(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2);
        strap(&mut block.cell, Layer::Met4, track)?;
        if net == "IN" || net == "OUT" {
            let end = if net == "IN" {
                x0 + TRACK_WIDTH / 2
            } else {
                x1 - TRACK_WIDTH / 2
            };
            block.cell.label(net, Layer::Met4, Point::new(end, y))?;
        }
    }

    // supply rails, VDD above VSS, each half its own
    for net in ["VDDA", "VSSA", "VDDO", "VSSO"] {
        let (x0, x1, y) = rail(net);
        let rect = Rect::new(x0, y - RAIL_WIDTH / 2, x1, y + RAIL_WIDTH / 2);
        strap(&mut block.cell, Layer::Met4, rect)?;
        block
            .cell
            .label(net, Layer::Met4, Point::new(x0 + RAIL_WIDTH / 2, y))?;
    }
    for joint in joints.iter().filter(|j| j.supply) {
        let (_, _, rail_centre) = rail(&joint.net);
        let track_y = joint.track.centre().y;
        let count = (joint.track.width() / SUPPLY_RISER_STEP).max(1);
        let span = (joint.track.x0 + HALF_LANDING, joint.track.x1 - HALF_LANDING);
        let (y0, y1) = (track_y.min(rail_centre), track_y.max(rail_centre));
        let mut drawn = 0;
        for k in 0..count {
            let want = joint.track.x0 + (2 * k + 1) * joint.track.width() / (2 * count);
            let Some(x) = block.free_x(
                &joint.net,
                Some(joint),
                span,
                want,
                y0 - SUPPLY_VIA_STEP,
                y1 + SUPPLY_VIA_STEP,
            ) else {
                continue;
            };
            if block.risers.iter().any(|r| {
                r.net == joint.net && r.rect.x0 < x + HALF_LANDING && r.rect.x1 > x - HALF_LANDING
            }) {
                continue;
            }
            via2(&mut block.cell, x, track_y - SUPPLY_VIA_STEP / 2)?;
            via2(&mut block.cell, x, track_y + SUPPLY_VIA_STEP / 2)?;
            block.riser(
                &joint.net,
                x,
                &[
                    track_y - SUPPLY_VIA_STEP / 2,
                    track_y + SUPPLY_VIA_STEP / 2,
                    rail_centre - SUPPLY_VIA_STEP / 2,
                    rail_centre + SUPPLY_VIA_STEP / 2,
                ],
            )?;
            block.rail_joint(x, rail_centre)?;
            drawn += 1;
        }
        if drawn == 0 {
            return Err(Error::parameter(
                "block",
                format!("no room for a riser of {} to its rail", joint.net),
            ));
        }
    }

    // ring to VSSA: the longest run of metal 1 on its top side up to the rail
    let (_, _, vssa_y) = rail("VSSA");
    let run = ring
        .top_met1
        .iter()
        .max_by_key(|r| r.width())
        .copied()
        .ok_or_else(|| Error::parameter("block", "the ring has no metal 1 on its top side"))?;
    let tie_y = run.centre().y;
    let mut tied = 0;
    for k in 0..4 {
        let want = run.x0 + (2 * k + 1) * run.width() / 8;
        let span = (run.x0 + 2 * HALF_LANDING, run.x1 - 2 * HALF_LANDING);
        let (y0, y1) = (tie_y.min(vssa_y), tie_y.max(vssa_y));
        let Some(x) = block.free_x(
            "VSSA",
            None,
            span,
            want,
            y0 - SUPPLY_VIA_STEP,
            y1 + SUPPLY_VIA_STEP,
        ) else {
            continue;
        };
        via1(&mut block.cell, x, tie_y)?;
        via2(&mut block.cell, x, tie_y)?;
        block.riser(
            "VSSA",
            x,
            &[
                tie_y,
                vssa_y - SUPPLY_VIA_STEP / 2,
                vssa_y + SUPPLY_VIA_STEP / 2,
            ],
        )?;
        block.rail_joint(x, vssa_y)?;
        tied += 1;
    }
    if tied == 0 {
        return Err(Error::parameter(
            "block",
            "the ring has no room for a tie to VSSA",
        ));
    }

    // substrate cut over the output half
    let block_top = ring.outer.y1.max(top);
    block.cell.rect(
        Layer::SubstrateCut,
        Rect::new(cut_x0, bottom, right, block_top),
    )?;

    let mut cell = block.cell;
    let mut placements = block.placements;
    let bbox = cell
        .bbox()
        .ok_or_else(|| Error::parameter("block", "empty"))?;
    cell.close_boundary()?;
    for placement in &mut placements {
        placement.at = placement.at.translate(-bbox.x0, -bbox.y0);
    }
    Ok((cell, placements))
}
