// ============================================================================
// ring.rs                Guard rings of tap around a box
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{Point, Rect};
use crate::mos::cut_positions;
use crate::sky130::rules::*;
use crate::sky130::{Device, Layer, Polarity};

/// Narrowest ring: one contact with the tap's end enclosure on both sides
pub const MIN_WIDTH: i64 = LICON_SIZE + 2 * TAP_ENCLOSE_LICON_END;
/// Gap between a ring's inner edge and the content it surrounds. The content's own
/// tap implant may face the ring's implant, so the gap is set by the implant spacing.
pub const CLEARANCE: i64 = IMPLANT_ENCLOSE_DIFF + IMPLANT_SPACE;

/// The tap of a ring: p+ in the substrate, or n+ in an n-well
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RingKind {
    PTap,
    NTap,
}

impl RingKind {
    pub fn for_device(device: Device) -> RingKind {
        match device.polarity() {
            Polarity::N => RingKind::PTap,
            Polarity::P => RingKind::NTap,
        }
    }

    pub fn port(self) -> &'static str {
        match self {
            RingKind::PTap => "VSS",
            RingKind::NTap => "VDD",
        }
    }
}

/// The drawn ring: its outer edge, its four li sides and the metal 1 of its top side.
/// Every li side carries metal 1 except over a bare span of the top side.
#[derive(Debug, Clone)]
pub struct RingShapes {
    pub outer: Rect,
    pub inner: Rect,
    pub met1: [Rect; 4],
    pub top_met1: Vec<Rect>,
}

#[derive(Debug, Clone)]
pub struct GuardRing {
    pub name: String,
    pub kind: RingKind,
    pub width: i64,
    pub inner: Option<Rect>,
    /// Span of the top side left without mcon and metal 1
    pub bare: Option<(i64, i64)>,
}

/// Four strips of `width` around `inner`: bottom and top full length, left and right between them
fn sides(inner: Rect, width: i64) -> [Rect; 4] {
    let outer = inner.expand(width);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// A square cut of `size` at every (x, y) lower-left corner of the two lists
fn cut_grid(cell: &mut Cell, layer: Layer, size: i64, xs: &[i64], ys: &[i64]) -> Result<()> {
    for y in ys {
        for x in xs {
            cell.rect(layer, Rect::new(*x, *y, x + size, y + size))?;
        }
    }
    Ok(())
}

/// Cuts along a band of `width` around `inner`: rows along the bottom and along each
/// run of the top, kept `end` from their ends, and columns up the sides between them
fn ring_cuts(
    cell: &mut Cell,
    layer: Layer,
    size: i64,
    space: i64,
    inner: Rect,
    width: i64,
    end: i64,
    top: &[Rect],
) -> Result<()> {
    let outer = inner.expand(width);
    let inset = (width - size) / 2 / 5 * 5;
    let xs = cut_positions(outer.x0 + end, outer.x1 - end, size, space);
    cut_grid(cell, layer, size, &xs, &[outer.y0 + inset])?;
    for run in top {
        let xs = cut_positions(run.x0 + end, run.x1 - end, size, space);
        cut_grid(cell, layer, size, &xs, &[inner.y1 + inset])?;
    }
    let ys = cut_positions(
        outer.y0 + inset + size + space,
        inner.y1 + inset - space,
        size,
        space,
    );
    cut_grid(
        cell,
        layer,
        size,
        &[outer.x0 + inset, inner.x1 + inset],
        &ys,
    )
}

impl GuardRing {
    pub fn new(name: &str, kind: RingKind) -> Self {
        GuardRing {
            name: name.to_string(),
            kind,
            width: MIN_WIDTH,
            inner: None,
            bare: None,
        }
    }

    pub fn width(mut self, width: i64) -> Self {
        self.width = width;
        self
    }

    /// The box that the ring's inner edge follows
    pub fn inner(mut self, inner: Rect) -> Self {
        self.inner = Some(inner);
        self
    }

    /// Leaves mcon and metal 1 off the top side from `x0` to `x1`, where the content's own
    /// metal 1 reaches up under the ring. The tap and li stay whole, so the ring stays closed.
    pub fn bare_top(mut self, x0: i64, x1: i64) -> Self {
        self.bare = Some((x0, x1));
        self
    }

    fn check_width(&self) -> Result<()> {
        crate::geometry::check_grid("ring width", self.width)?;
        if self.width < MIN_WIDTH {
            return Err(Error::rule(
                "licon.7",
                format!(
                    "a ring of {} nm holds no contact; it needs {MIN_WIDTH} nm",
                    self.width
                ),
            ));
        }
        Ok(())
    }

    /// Draws the ring around `inner`: tap, implant, contacts, li, mcon and metal 1 all the way round
    pub fn draw(&self, cell: &mut Cell, inner: Rect) -> Result<RingShapes> {
        self.check_width()?;
        if inner.width() <= 0 || inner.height() <= 0 {
            return Err(Error::parameter("ring", "the inner box has no area"));
        }
        let width = self.width;
        let outer = inner.expand(width);
        let implant = match self.kind {
            RingKind::PTap => Layer::Psdm,
            RingKind::NTap => Layer::Nsdm,
        };

        // tap and implant
        for side in sides(inner, width) {
            cell.rect(Layer::Tap, side)?;
        }
        for side in sides(
            inner.expand(-IMPLANT_ENCLOSE_DIFF),
            width + 2 * IMPLANT_ENCLOSE_DIFF,
        ) {
            cell.rect(implant, side)?;
        }

        // contacts
        let top_tap = sides(inner, width)[1];
        ring_cuts(
            cell,
            Layer::Licon,
            LICON_SIZE,
            LICON_SPACE,
            inner,
            width,
            TAP_ENCLOSE_LICON_END,
            &[top_tap],
        )?;

        // li and metal 1, one strip inside each side of tap, on the grid
        let strip = (width - 2 * DIFF_ENCLOSE_LICON) / 10 * 10;
        let edge = (width - strip) / 10 * 5;
        let met1_inner = inner.expand(edge);
        let li_ring = sides(met1_inner, strip);
        let top_met1 = self.top_runs(li_ring[1], met1_inner)?;
        for (index, side) in li_ring.iter().enumerate() {
            cell.rect(Layer::Li, *side)?;
            if index != 1 {
                cell.rect(Layer::Met1, *side)?;
            }
        }
        for run in &top_met1 {
            cell.rect(Layer::Met1, *run)?;
        }
        ring_cuts(
            cell,
            Layer::Mcon,
            MCON_SIZE,
            MCON_SPACE,
            met1_inner,
            strip,
            MET1_ENCLOSE_MCON_END,
            &top_met1,
        )?;

        // well
        if self.kind == RingKind::NTap {
            cell.rect(Layer::Nwell, outer.expand(NWELL_ENCLOSE_NTAP))?;
        }
        Ok(RingShapes {
            outer,
            inner,
            met1: li_ring,
            top_met1,
        })
    }

    /// The runs of metal 1 along the top side, either side of the bare span. The span must
    /// stay between the metal 1 of the left and right sides, so that each run keeps its
    /// corner and joins a side.
    fn top_runs(&self, top: Rect, met1_inner: Rect) -> Result<Vec<Rect>> {
        let Some((x0, x1)) = self.bare else {
            return Ok(vec![top]);
        };
        if x0 >= x1 || x0 < met1_inner.x0 || x1 > met1_inner.x1 {
            return Err(Error::parameter(
                "ring",
                format!(
                    "the bare span {x0} to {x1} nm must lie between the sides' metal 1, {} to {} nm",
                    met1_inner.x0, met1_inner.x1
                ),
            ));
        }
        let runs = [
            Rect::new(top.x0, top.y0, x0, top.y1),
            Rect::new(x1, top.y0, top.x1, top.y1),
        ];
        Ok(runs.to_vec())
    }

    /// A ring alone around an empty box, with its port on the metal 1
    pub fn build(&self) -> Result<Cell> {
        let inner = self
            .inner
            .ok_or_else(|| Error::parameter("ring", "a ring alone needs an inner box"))?;
        let port = self.kind.port();
        let mut cell = Cell::new(&self.name, &[port]);
        let ring = self.draw(&mut cell, inner)?;
        cell.label(port, Layer::Met1, ring.met1[0].centre())?;
        cell.close_boundary()?;
        Ok(cell)
    }

    /// The content, flattened, inside a ring tied to the content's port `tie` on metal 1
    pub fn around(&self, content: Cell, tie: &str) -> Result<Cell> {
        let bbox = content
            .bbox()
            .ok_or_else(|| Error::parameter("ring", "the content has no shapes"))?;
        let needed = bbox.expand(CLEARANCE);
        let inner = match self.inner {
            Some(inner) if !inner.contains(&needed) => {
                return Err(Error::parameter(
                    "ring",
                    format!(
                        "the inner box {:?} is too small for the content, which needs {:?} with {CLEARANCE} nm of clearance",
                        inner, needed
                    ),
                ))
            }
            Some(inner) => inner,
            None => needed,
        };
        let anchor = content
            .labels
            .iter()
            .find(|l| l.net == tie && l.layer == Layer::Met1)
            .map(|l| l.at)
            .ok_or_else(|| {
                Error::parameter(
                    "ring",
                    format!("{tie} is not a port on metal 1 of the content"),
                )
            })?;
        let rail = content
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Met1 && s.rect.contains_point(anchor))
            .map(|s| s.rect)
            .next()
            .ok_or_else(|| {
                Error::parameter("ring", format!("{tie} has no metal 1 under its label"))
            })?;
        let others: Vec<Rect> = content
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Met1 && !s.rect.touches(&rail))
            .map(|s| s.rect)
            .collect();

        let ports: Vec<&str> = content.ports.iter().map(String::as_str).collect();
        let mut cell = Cell::new(&self.name, &ports);
        let labels = content.labels.clone();
        cell.absorb(content, 0, 0);
        let ring = self.draw(&mut cell, inner)?;

        // tie down to the bottom side, clear of every other metal 1 of the content
        let bridge = Rect::new(rail.x0, ring.met1[0].y0, rail.x1, rail.y1);
        let below = Rect::new(rail.x0, ring.met1[0].y1, rail.x1, rail.y0);
        if others.iter().any(|r| r.expand(MET1_SPACE).overlaps(&below)) {
            return Err(Error::parameter(
                "ring",
                format!("{tie} has no clear metal 1 path down to the ring"),
            ));
        }
        cell.rect(Layer::Met1, bridge)?;

        for label in labels {
            cell.label(&label.net, label.layer, Point::new(label.at.x, label.at.y))?;
        }
        cell.close_boundary()?;
        Ok(cell)
    }
}

/// The project's ringed mirrors. A ring is signed off around the cell that it guards, so
/// no ring is built alone.
pub fn cells() -> Result<Vec<Cell>> {
    let mut cells = Vec::new();
    for mirror in crate::primitives::mirror::cells() {
        let kind = RingKind::for_device(mirror.device);
        let name = format!("{}_ring", mirror.name);
        let content = mirror.build()?;
        cells.push(GuardRing::new(&name, kind).around(content, mirror.supply())?);
    }
    Ok(cells)
}
