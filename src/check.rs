// ============================================================================
// check.rs               Rails and guard ring of a GDS file
// ============================================================================

use crate::error::{Error, Result};
use crate::geometry::{Point, Rect};
use crate::sky130::Layer;
use chrono::NaiveDate;
use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans};
use std::collections::{HashMap, HashSet};
use std::fmt;
use std::path::Path;

/// Supplies that must stay apart, in the order that a short names them
pub const RAILS: [&str; 4] = ["VDDA", "VDDO", "VSSA", "VSSO"];
/// Net whose instances the guard ring must hold
pub const INPUT: &str = "IN";
/// Rail that the guard ring must sit on
pub const RING_RAIL: &str = "VSSA";

/// Most rectangles that a flattened layout may hold
const MAX_SHAPES: usize = 20_000_000;
/// Largest grid of one tap region that the enclosure flood will take, in cells
const MAX_ENCLOSURE_CELLS: usize = 40_000_000;

// ----------------------------------------------------------------------------
// Flat layout
// ----------------------------------------------------------------------------

/// One rectangle of the flattened top cell, with the top-level instance it came from
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct FlatShape {
    pub layer: Layer,
    pub rect: Rect,
    pub instance: Option<usize>,
}

/// A text label of the top cell, on the layer that it names
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct FlatLabel {
    pub net: String,
    pub layer: Layer,
    pub at: Point,
}

#[derive(Debug, Clone)]
pub struct Layout {
    pub top: String,
    pub shapes: Vec<FlatShape>,
    pub labels: Vec<FlatLabel>,
    /// Cell of every top-level instance in file order, numbered from 0 in reports. An
    /// array gives one instance per element.
    pub instances: Vec<String>,
}

/// Rotation, reflection and offset of a placed cell, as an integer matrix
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Placement {
    xx: i64,
    xy: i64,
    yx: i64,
    yy: i64,
    dx: i64,
    dy: i64,
}

impl Placement {
    /// GDS strans: reflection about x first, then rotation counter-clockwise
    fn new(strans: Option<&GdsStrans>, at: &GdsPoint) -> std::result::Result<Placement, String> {
        let (mut cos, mut sin, mut flip) = (1, 0, 1);
        if let Some(strans) = strans {
            if strans.abs_mag || strans.abs_angle {
                return Err("absolute magnification or angle is not supported".into());
            }
            if let Some(mag) = strans.mag {
                if !mag.is_finite() || (mag - 1.0).abs() > 1e-12 {
                    return Err(format!("magnification {mag} is not supported"));
                }
            }
            let angle = strans.angle.unwrap_or(0.0).rem_euclid(360.0);
            let quarter = (angle / 90.0).round();
            if !angle.is_finite() || (angle - quarter * 90.0).abs() > 1e-9 {
                return Err(format!("rotation by {angle} degrees is not supported"));
            }
            (cos, sin) = match quarter as i64 % 4 {
                0 => (1, 0),
                1 => (0, 1),
                2 => (-1, 0),
                _ => (0, -1),
            };
            if strans.reflected {
                flip = -1;
            }
        }
        Ok(Placement {
            xx: cos,
            xy: -sin * flip,
            yx: sin,
            yy: cos * flip,
            dx: at.x.into(),
            dy: at.y.into(),
        })
    }

    fn shifted(self, dx: i64, dy: i64) -> Placement {
        Placement {
            dx: self.dx + dx,
            dy: self.dy + dy,
            ..self
        }
    }

    /// This placement seen from the parent placed by `parent`
    fn within(&self, parent: &Placement) -> Placement {
        let (dx, dy) = parent.point(self.dx, self.dy);
        Placement {
            xx: parent.xx * self.xx + parent.xy * self.yx,
            xy: parent.xx * self.xy + parent.xy * self.yy,
            yx: parent.yx * self.xx + parent.yy * self.yx,
            yy: parent.yx * self.xy + parent.yy * self.yy,
            dx,
            dy,
        }
    }

    fn point(&self, x: i64, y: i64) -> (i64, i64) {
        (
            self.xx * x + self.xy * y + self.dx,
            self.yx * x + self.yy * y + self.dy,
        )
    }

    fn rect(&self, rect: &Rect) -> Rect {
        let (xa, ya) = self.point(rect.x0, rect.y0);
        let (xb, yb) = self.point(rect.x1, rect.y1);
        Rect::new(xa, ya, xb, yb)
    }
}

/// Contents of one GDS structure, validated
struct Structure {
    name: String,
    rects: Vec<(Layer, Rect)>,
    references: Vec<(usize, Placement)>,
    labels: Vec<FlatLabel>,
}

fn label_layer(layer: i16, texttype: i16) -> Option<Layer> {
    Layer::ALL
        .into_iter()
        .find(|l| l.label_gds() == Some((layer, texttype)))
}

/// Rectangles of a polygon. Manhattan polygons are cut into horizontal slabs by the
/// even-odd rule, and slabs of equal span are merged again, so a rectangle stays one.
fn rectangles(points: &[GdsPoint]) -> std::result::Result<Vec<Rect>, String> {
    let mut corners: Vec<(i64, i64)> = points
        .iter()
        .map(|p| (i64::from(p.x), i64::from(p.y)))
        .collect();
    corners.dedup();
    if corners.len() > 1 && corners.first() == corners.last() {
        corners.pop();
    }
    if corners.len() < 4 {
        return Err(format!("a polygon of {} corners", corners.len()));
    }

    let mut verticals = Vec::new();
    for (index, a) in corners.iter().enumerate() {
        let b = corners[(index + 1) % corners.len()];
        if a.0 == b.0 {
            verticals.push((a.0, a.1.min(b.1), a.1.max(b.1)));
        } else if a.1 != b.1 {
            return Err(format!(
                "a polygon that is not Manhattan, with an edge from ({}, {}) to ({}, {})",
                a.0, a.1, b.0, b.1
            ));
        }
    }

    let mut levels: Vec<i64> = corners.iter().map(|c| c.1).collect();
    levels.sort_unstable();
    levels.dedup();
    let mut done = Vec::new();
    let mut open: Vec<Rect> = Vec::new();
    for slab in levels.windows(2) {
        let (low, high) = (slab[0], slab[1]);
        let mut crossings: Vec<i64> = verticals
            .iter()
            .filter(|v| v.1 <= low && v.2 >= high)
            .map(|v| v.0)
            .collect();
        crossings.sort_unstable();
        if !crossings.len().is_multiple_of(2) {
            return Err("a polygon that does not close".into());
        }
        let mut next = Vec::new();
        for span in crossings.chunks(2).filter(|s| s[0] < s[1]) {
            match open.iter().position(|r| r.x0 == span[0] && r.x1 == span[1]) {
                Some(index) => {
                    let mut rect = open.swap_remove(index);
                    rect.y1 = high;
                    next.push(rect);
                }
                None => next.push(Rect::new(span[0], low, span[1], high)),
            }
        }
        done.append(&mut open);
        open = next;
    }
    done.append(&mut open);
    if done.is_empty() {
        return Err("a polygon of no area".into());
    }
    Ok(done)
}

fn structure(
    cell: &str,
    elements: &[GdsElement],
    names: &HashMap<&str, usize>,
) -> std::result::Result<Structure, String> {
    let mut structure = Structure {
        name: cell.to_string(),
        rects: Vec::new(),
        references: Vec::new(),
        labels: Vec::new(),
    };
    let target = |child: &str| {
        names.get(child).copied().ok_or(format!(
            "cell {cell} places {child}, which the file does not hold"
        ))
    };
    for element in elements {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let (number, datatype) = (boundary.layer, boundary.datatype);
                let layer = Layer::from_gds(number, datatype).ok_or(format!(
                    "cell {cell} has a polygon on {number}/{datatype}, which is not a layer of the library"
                ))?;
                let rects = rectangles(&boundary.xy)
                    .map_err(|e| format!("cell {cell} has {e} on {number}/{datatype}"))?;
                structure
                    .rects
                    .extend(rects.into_iter().map(|rect| (layer, rect)));
            }
            GdsElement::GdsTextElem(text) => {
                let layer = label_layer(text.layer, text.texttype).ok_or(format!(
                    "cell {cell} has text {} on {}/{}, which is not a label layer",
                    text.string.escape_debug(),
                    text.layer,
                    text.texttype
                ))?;
                structure.labels.push(FlatLabel {
                    net: text.string.clone(),
                    layer,
                    at: Point::new(text.xy.x.into(), text.xy.y.into()),
                });
            }
            GdsElement::GdsStructRef(reference) => {
                let placement = Placement::new(reference.strans.as_ref(), &reference.xy)
                    .map_err(|e| format!("cell {cell} places {}: {e}", reference.name))?;
                structure
                    .references
                    .push((target(&reference.name)?, placement));
            }
            GdsElement::GdsArrayRef(array) => {
                let child = target(&array.name)?;
                let placement = Placement::new(array.strans.as_ref(), &array.xy[0])
                    .map_err(|e| format!("cell {cell} places an array of {}: {e}", array.name))?;
                let (columns, rows) = (i64::from(array.cols), i64::from(array.rows));
                if columns <= 0 || rows <= 0 || columns * rows > MAX_SHAPES as i64 {
                    return Err(format!(
                        "cell {cell} places an array of {} with {columns} x {rows} elements",
                        array.name
                    ));
                }
                let step = |corner: &GdsPoint, count: i64| {
                    let dx = i64::from(corner.x) - i64::from(array.xy[0].x);
                    let dy = i64::from(corner.y) - i64::from(array.xy[0].y);
                    if dx % count != 0 || dy % count != 0 {
                        return Err(format!(
                            "cell {cell} places an array of {} whose pitch is not a whole number of database units",
                            array.name
                        ));
                    }
                    Ok((dx / count, dy / count))
                };
                let column_step = step(&array.xy[1], columns)?;
                let row_step = step(&array.xy[2], rows)?;
                for row in 0..rows {
                    for column in 0..columns {
                        structure.references.push((
                            child,
                            placement.shifted(
                                column * column_step.0 + row * row_step.0,
                                column * column_step.1 + row * row_step.1,
                            ),
                        ));
                    }
                }
            }
            GdsElement::GdsPath(path) => {
                return Err(format!(
                    "cell {cell} has a path on {}/{}, which is not read",
                    path.layer, path.datatype
                ))
            }
            GdsElement::GdsBox(gds_box) => {
                return Err(format!(
                    "cell {cell} has a box element on {}/{}, which is not read",
                    gds_box.layer, gds_box.boxtype
                ))
            }
            GdsElement::GdsNode(node) => {
                return Err(format!(
                    "cell {cell} has a node element on {}/{}, which is not read",
                    node.layer, node.nodetype
                ))
            }
        }
    }
    Ok(structure)
}

fn date_is_valid(values: &[i16]) -> bool {
    let [year, month, day, hour, minute, second] = values else {
        return false;
    };
    NaiveDate::from_ymd_opt((*year).into(), *month as u32, *day as u32)
        .and_then(|d| d.and_hms_opt(*hour as u32, *minute as u32, *second as u32))
        .is_some()
}

/// Walks the records up to ENDLIB. gds21 0.2 panics on an impossible date and on an
/// empty string record, so both are refused here before it parses the file.
fn scan_records(bytes: &[u8]) -> std::result::Result<(), String> {
    let mut at = 0;
    loop {
        if at + 4 > bytes.len() {
            return Err(format!(
                "the file ends at byte {} before ENDLIB",
                bytes.len()
            ));
        }
        let length = usize::from(u16::from_be_bytes([bytes[at], bytes[at + 1]]));
        if length < 4 || length % 2 != 0 {
            return Err(format!("the record at byte {at} has a length of {length}"));
        }
        if at + length > bytes.len() {
            return Err(format!(
                "the record at byte {at} runs past the end of the file at byte {}",
                bytes.len()
            ));
        }
        let (kind, data_type) = (bytes[at + 2], bytes[at + 3]);
        let body = &bytes[at + 4..at + length];
        match (kind, data_type) {
            (0x04, _) => return Ok(()),
            (0x01 | 0x05, 0x02) if body.len() == 24 => {
                let values: Vec<i16> = body
                    .chunks(2)
                    .map(|b| i16::from_be_bytes([b[0], b[1]]))
                    .collect();
                if !values.chunks(6).all(date_is_valid) {
                    return Err(format!("the record at byte {at} holds an impossible date"));
                }
            }
            (_, 0x06) if body.is_empty() => {
                return Err(format!("the string record at byte {at} is empty"));
            }
            _ => {}
        }
        at += length;
    }
}

impl Layout {
    pub fn read(path: &Path) -> Result<Layout> {
        let bytes = std::fs::read(path)
            .map_err(|e| Error::Io(format!("cannot read {}: {e}", path.display())))?;
        Layout::from_bytes(bytes).map_err(|e| match e {
            Error::Io(reason) => Error::Io(format!("{}: {reason}", path.display())),
            other => other,
        })
    }

    pub fn from_bytes(bytes: Vec<u8>) -> Result<Layout> {
        scan_records(&bytes).map_err(Error::Io)?;
        let library = GdsLibrary::from_bytes(bytes)
            .map_err(|e| Error::Io(format!("the GDS does not parse: {}", one_line(&e))))?;
        Layout::from_library(&library)
    }

    /// Flattens the one cell that no other cell places
    pub fn from_library(library: &GdsLibrary) -> Result<Layout> {
        let fail = |reason: String| Error::Io(reason);
        let unit = library.units.db_unit();
        if !unit.is_finite() || (unit / 1e-9 - 1.0).abs() > 1e-6 {
            return Err(fail(format!(
                "the database unit is {unit:e} m, where 1 nm is expected"
            )));
        }

        // structures and references
        let mut names = HashMap::new();
        for (index, structure) in library.structs.iter().enumerate() {
            if names.insert(structure.name.as_str(), index).is_some() {
                return Err(fail(format!("cell {} is defined twice", structure.name)));
            }
        }
        let structures = library
            .structs
            .iter()
            .map(|s| structure(&s.name, &s.elems, &names))
            .collect::<std::result::Result<Vec<_>, String>>()
            .map_err(fail)?;

        // top cell
        let mut placed = vec![false; structures.len()];
        for structure in &structures {
            for (child, _) in &structure.references {
                placed[*child] = true;
            }
        }
        let tops: Vec<usize> = (0..structures.len()).filter(|i| !placed[*i]).collect();
        let top = match tops[..] {
            [top] => top,
            [] if structures.is_empty() => return Err(fail("the file holds no cell".into())),
            [] => {
                return Err(fail(
                    "every cell is placed by another, so there is no top cell".into(),
                ))
            }
            _ => {
                let names: Vec<&str> = tops.iter().map(|i| structures[*i].name.as_str()).collect();
                return Err(fail(format!(
                    "the file has {} top cells ({})",
                    tops.len(),
                    names.join(", ")
                )));
            }
        };

        // flattening
        let mut layout = Layout {
            top: structures[top].name.clone(),
            shapes: Vec::new(),
            labels: structures[top].labels.clone(),
            instances: Vec::new(),
        };
        let mut on_path = vec![false; structures.len()];
        on_path[top] = true;
        for (layer, rect) in &structures[top].rects {
            layout.shapes.push(FlatShape {
                layer: *layer,
                rect: *rect,
                instance: None,
            });
        }
        for (child, placement) in &structures[top].references {
            let instance = layout.instances.len();
            layout.instances.push(structures[*child].name.clone());
            flatten(
                &structures,
                *child,
                placement,
                instance,
                &mut on_path,
                &mut layout.shapes,
            )
            .map_err(fail)?;
        }
        Ok(layout)
    }
}

fn flatten(
    structures: &[Structure],
    index: usize,
    placement: &Placement,
    instance: usize,
    on_path: &mut [bool],
    shapes: &mut Vec<FlatShape>,
) -> std::result::Result<(), String> {
    if on_path[index] {
        return Err(format!("cell {} places itself", structures[index].name));
    }
    on_path[index] = true;
    let structure = &structures[index];
    if shapes.len() + structure.rects.len() > MAX_SHAPES {
        return Err(format!(
            "the flattened layout holds more than {MAX_SHAPES} rectangles"
        ));
    }
    for (layer, rect) in &structure.rects {
        shapes.push(FlatShape {
            layer: *layer,
            rect: placement.rect(rect),
            instance: Some(instance),
        });
    }
    for (child, local) in &structure.references {
        flatten(
            structures,
            *child,
            &local.within(placement),
            instance,
            on_path,
            shapes,
        )?;
    }
    on_path[index] = false;
    Ok(())
}

fn one_line(error: &impl fmt::Display) -> String {
    error
        .to_string()
        .split_whitespace()
        .collect::<Vec<_>>()
        .join(" ")
}

fn um(nm: i64) -> String {
    crate::geometry::format_um(nm)
}

// ----------------------------------------------------------------------------
// Bucket grid
// ----------------------------------------------------------------------------

/// Rectangles filed by the square buckets that they cover, edges included, so that
/// two rectangles that touch share a bucket
struct Grid {
    x0: i64,
    y0: i64,
    step: i64,
    columns: usize,
    rows: usize,
    buckets: Vec<Vec<u32>>,
}

/// Visit marks, so that a rectangle filed in several buckets is seen once per query
struct Marks {
    seen: Vec<u32>,
    round: u32,
}

impl Marks {
    fn new(count: usize) -> Marks {
        Marks {
            seen: vec![0; count],
            round: 0,
        }
    }
}

impl Grid {
    /// Buckets of about the area that each rectangle has to itself, and never under
    /// 0.5 um, so that the grid holds about one bucket per rectangle
    fn new(bounds: Rect, count: usize) -> Grid {
        let area = (bounds.width() + 1) as f64 * (bounds.height() + 1) as f64;
        let step = ((area / count.max(1) as f64).sqrt().ceil() as i64).max(500);
        let columns = (bounds.width() / step + 1) as usize;
        let rows = (bounds.height() / step + 1) as usize;
        Grid {
            x0: bounds.x0,
            y0: bounds.y0,
            step,
            columns,
            rows,
            buckets: vec![Vec::new(); columns * rows],
        }
    }

    fn span(&self, rect: &Rect) -> (usize, usize, usize, usize) {
        let column = |x: i64| {
            ((x - self.x0).div_euclid(self.step)).clamp(0, self.columns as i64 - 1) as usize
        };
        let row =
            |y: i64| ((y - self.y0).div_euclid(self.step)).clamp(0, self.rows as i64 - 1) as usize;
        (column(rect.x0), column(rect.x1), row(rect.y0), row(rect.y1))
    }

    fn insert(&mut self, id: usize, rect: &Rect) {
        let (c0, c1, r0, r1) = self.span(rect);
        for row in r0..=r1 {
            for column in c0..=c1 {
                self.buckets[row * self.columns + column].push(id as u32);
            }
        }
    }

    /// Calls `visit` once for every rectangle filed in a bucket that `rect` covers
    fn near(&self, rect: &Rect, marks: &mut Marks, mut visit: impl FnMut(usize)) {
        marks.round += 1;
        if marks.round == u32::MAX {
            marks.seen.fill(0);
            marks.round = 1;
        }
        let (c0, c1, r0, r1) = self.span(rect);
        for row in r0..=r1 {
            for column in c0..=c1 {
                for &id in &self.buckets[row * self.columns + column] {
                    if marks.seen[id as usize] != marks.round {
                        marks.seen[id as usize] = marks.round;
                        visit(id as usize);
                    }
                }
            }
        }
    }
}

/// Grids of the given layers over the shapes of a layout
struct Index {
    grids: HashMap<Layer, Grid>,
    ids: HashMap<Layer, Vec<usize>>,
}

impl Index {
    fn new(shapes: &[FlatShape], layers: &[Layer]) -> Index {
        let mut ids: HashMap<Layer, Vec<usize>> = layers.iter().map(|l| (*l, Vec::new())).collect();
        for (id, shape) in shapes.iter().enumerate() {
            if let Some(list) = ids.get_mut(&shape.layer) {
                list.push(id);
            }
        }
        let mut grids = HashMap::new();
        for (layer, list) in &ids {
            let Some(bounds) = Rect::bounding(list.iter().map(|id| &shapes[*id].rect)) else {
                continue;
            };
            let mut grid = Grid::new(bounds, list.len());
            for id in list {
                grid.insert(*id, &shapes[*id].rect);
            }
            grids.insert(*layer, grid);
        }
        Index { grids, ids }
    }

    fn ids(&self, layer: Layer) -> &[usize] {
        self.ids.get(&layer).map_or(&[], Vec::as_slice)
    }

    fn near(&self, layer: Layer, rect: &Rect, marks: &mut Marks, visit: impl FnMut(usize)) {
        if let Some(grid) = self.grids.get(&layer) {
            grid.near(rect, marks, visit);
        }
    }
}

/// Shared area, or a shared edge of positive length; a corner alone does not count
fn abuts(a: &Rect, b: &Rect) -> bool {
    let width = a.x1.min(b.x1) - a.x0.max(b.x0);
    let height = a.y1.min(b.y1) - a.y0.max(b.y0);
    width >= 0 && height >= 0 && width + height > 0
}

fn intersection(a: &Rect, b: &Rect) -> Rect {
    Rect::new(
        a.x0.max(b.x0),
        a.y0.max(b.y0),
        a.x1.min(b.x1),
        a.y1.min(b.y1),
    )
}

struct Union {
    parent: Vec<u32>,
    size: Vec<u32>,
}

impl Union {
    fn new(count: usize) -> Union {
        Union {
            parent: (0..count as u32).collect(),
            size: vec![1; count],
        }
    }

    fn find(&mut self, mut node: usize) -> usize {
        while self.parent[node] as usize != node {
            let grand = self.parent[self.parent[node] as usize];
            self.parent[node] = grand;
            node = grand as usize;
        }
        node
    }

    fn join(&mut self, a: usize, b: usize) {
        let (mut a, mut b) = (self.find(a), self.find(b));
        if a == b {
            return;
        }
        if self.size[a] < self.size[b] {
            std::mem::swap(&mut a, &mut b);
        }
        self.parent[b] = a as u32;
        self.size[a] += self.size[b];
    }
}

/// Joins every pair of one layer's shapes that abut
fn join_layer(
    shapes: &[FlatShape],
    index: &Index,
    layer: Layer,
    union: &mut Union,
    marks: &mut Marks,
) {
    for &id in index.ids(layer) {
        let rect = shapes[id].rect;
        index.near(layer, &rect, marks, |other| {
            if other > id && abuts(&rect, &shapes[other].rect) {
                union.join(id, other);
            }
        });
    }
}

// ----------------------------------------------------------------------------
// Connectivity
// ----------------------------------------------------------------------------

/// Conductors that join their own kind by contact
const CONDUCTORS: [Layer; 7] = [
    Layer::Tap,
    Layer::Nwell,
    Layer::Li,
    Layer::Met1,
    Layer::Met2,
    Layer::Met3,
    Layer::Met4,
];

/// Cuts and the two layers that each joins where it overlaps them
const CUTS: [(Layer, Layer, Layer); 5] = [
    (Layer::Licon, Layer::Tap, Layer::Li),
    (Layer::Mcon, Layer::Li, Layer::Met1),
    (Layer::Via, Layer::Met1, Layer::Met2),
    (Layer::Via2, Layer::Met2, Layer::Met3),
    (Layer::Via3, Layer::Met3, Layer::Met4),
];

fn in_graph(layer: Layer) -> bool {
    CONDUCTORS.contains(&layer)
        || CUTS.iter().any(|(cut, _, _)| *cut == layer)
        || layer == Layer::SubstrateCut
}

/// Connected nodes of a layout, with the nets that its labels name
#[derive(Debug, Clone)]
pub struct Nets {
    /// Node of every shape in the graph, indexed like the layout's shapes
    node: Vec<Option<usize>>,
    labels: Vec<(String, usize)>,
    p_taps: Vec<usize>,
    count: usize,
}

impl Nets {
    /// Nodes that carry a label of `name`, once each
    pub fn nodes(&self, name: &str) -> Vec<usize> {
        let mut nodes: Vec<usize> = self
            .labels
            .iter()
            .filter(|(net, _)| net == name)
            .map(|(_, node)| *node)
            .collect();
        nodes.sort_unstable();
        nodes.dedup();
        nodes
    }

    /// True when a node carries labels of both names
    pub fn joined(&self, a: &str, b: &str) -> bool {
        let b = self.nodes(b);
        self.nodes(a).iter().any(|n| b.contains(n))
    }

    /// Node of a shape, None for a layer outside the graph
    pub fn node(&self, shape: usize) -> Option<usize> {
        self.node[shape]
    }

    /// Number of nodes, the substrate and every region of SUBCUT included
    pub fn count(&self) -> usize {
        self.count
    }
}

/// Joins the conductors, cuts and substrate regions of a layout and names the nodes
/// from the top cell's labels
pub fn connect(layout: &Layout) -> Result<Nets> {
    let shapes = &layout.shapes;
    let mut layers: Vec<Layer> = CONDUCTORS.to_vec();
    layers.extend(CUTS.iter().map(|(cut, _, _)| *cut));
    layers.push(Layer::SubstrateCut);
    let index = Index::new(shapes, &layers);
    let substrate = shapes.len();
    let mut union = Union::new(shapes.len() + 1);
    let mut marks = Marks::new(shapes.len());

    // contact within a layer
    for layer in &layers {
        join_layer(shapes, &index, *layer, &mut union, &mut marks);
    }

    // cuts
    for (cut, lower, upper) in CUTS {
        for &id in index.ids(cut) {
            let rect = shapes[id].rect;
            for layer in [lower, upper] {
                index.near(layer, &rect, &mut marks, |other| {
                    if rect.overlaps(&shapes[other].rect) {
                        union.join(id, other);
                    }
                });
            }
        }
    }

    // Taps: a tap that overlaps an n-well is an n tap of that well. A p tap joins the
    // SUBCUT regions over it, and the open substrate unless SUBCUT covers it whole.
    let mut p_taps = Vec::new();
    for &id in index.ids(Layer::Tap) {
        let rect = shapes[id].rect;
        let mut wells = Vec::new();
        index.near(Layer::Nwell, &rect, &mut marks, |other| {
            if rect.overlaps(&shapes[other].rect) {
                wells.push(other);
            }
        });
        if !wells.is_empty() {
            for well in wells {
                union.join(id, well);
            }
            continue;
        }
        p_taps.push(id);
        let mut cuts = Vec::new();
        index.near(Layer::SubstrateCut, &rect, &mut marks, |other| {
            if rect.overlaps(&shapes[other].rect) {
                cuts.push(other);
            }
        });
        let covers: Vec<Rect> = cuts
            .iter()
            .map(|c| intersection(&rect, &shapes[*c].rect))
            .collect();
        if covered_area(&covers) < rect.area() {
            union.join(id, substrate);
        }
        for cut in cuts {
            union.join(id, cut);
        }
    }

    // nodes
    let mut node = vec![None; shapes.len()];
    let mut roots = HashSet::new();
    roots.insert(union.find(substrate));
    for (id, shape) in shapes.iter().enumerate() {
        if in_graph(shape.layer) {
            let root = union.find(id);
            node[id] = Some(root);
            roots.insert(root);
        }
    }

    // labels
    let mut labels = Vec::new();
    for label in &layout.labels {
        let point = Rect::new(label.at.x, label.at.y, label.at.x, label.at.y);
        let mut under = None;
        index.near(label.layer, &point, &mut marks, |other| {
            if shapes[other].layer == label.layer && shapes[other].rect.contains_point(label.at) {
                under = Some(under.map_or(other, |u: usize| u.min(other)));
            }
        });
        let Some(shape) = under else {
            let (text_layer, text_type) = label.layer.label_gds().unwrap_or_default();
            let (layer, datatype) = label.layer.gds();
            return Err(Error::Io(format!(
                "label {} at ({}, {}) um on {text_layer}/{text_type} sits on no {layer}/{datatype} shape",
                label.net.escape_debug(),
                um(label.at.x),
                um(label.at.y)
            )));
        };
        labels.push((label.net.clone(), union.find(shape)));
    }

    Ok(Nets {
        node,
        labels,
        p_taps,
        count: roots.len(),
    })
}

/// Area of the union of a few rectangles
fn covered_area(rects: &[Rect]) -> i64 {
    if rects.is_empty() {
        return 0;
    }
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let mut area = 0;
    for x in xs.windows(2) {
        for y in ys.windows(2) {
            let cell = Rect::new(x[0], y[0], x[1], y[1]);
            if rects.iter().any(|r| r.contains(&cell)) {
                area += cell.area();
            }
        }
    }
    area
}

// ----------------------------------------------------------------------------
// Devices
// ----------------------------------------------------------------------------

/// A gate, where poly crosses diffusion, and the top-level instance of its diffusion
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Gate {
    pub rect: Rect,
    pub instance: Option<usize>,
}

impl Gate {
    /// Centre of the gate, in um, for reports
    pub fn position(&self) -> String {
        let half = |twice: i64| format!("{}", twice as f64 / 2000.0);
        format!(
            "({}, {})",
            half(self.rect.x0 + self.rect.x1),
            half(self.rect.y0 + self.rect.y1)
        )
    }
}

/// One gate for every overlap of a poly and a diffusion rectangle
pub fn gates(layout: &Layout) -> Vec<Gate> {
    let shapes = &layout.shapes;
    let index = Index::new(shapes, &[Layer::Poly]);
    let mut marks = Marks::new(shapes.len());
    let mut gates = Vec::new();
    for (id, diff) in shapes.iter().enumerate() {
        if diff.layer != Layer::Diff {
            continue;
        }
        let mut crossing = Vec::new();
        index.near(Layer::Poly, &diff.rect, &mut marks, |poly| {
            if diff.rect.overlaps(&shapes[poly].rect) {
                crossing.push(poly);
            }
        });
        crossing.sort_unstable();
        for poly in crossing {
            gates.push(Gate {
                rect: intersection(&diff.rect, &shapes[poly].rect),
                instance: shapes[id].instance,
            });
        }
    }
    gates
}

// ----------------------------------------------------------------------------
// Enclosure
// ----------------------------------------------------------------------------

const FREE: u8 = 0;
const TAP: u8 = 1;
const OUTSIDE: u8 = 2;

/// The rectangles of one tap region on a compressed grid of their own edges, flooded
/// from a margin one unit outside their bounding box
struct Enclosure {
    xs: Vec<i64>,
    ys: Vec<i64>,
    state: Vec<u8>,
}

impl Enclosure {
    fn new(rects: &[Rect]) -> std::result::Result<Enclosure, String> {
        let bounds = Rect::bounding(rects).ok_or("an empty tap region")?;
        let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
        let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
        xs.extend([bounds.x0 - 1, bounds.x1 + 1]);
        ys.extend([bounds.y0 - 1, bounds.y1 + 1]);
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let (columns, rows) = (xs.len() - 1, ys.len() - 1);
        if columns.saturating_mul(rows) > MAX_ENCLOSURE_CELLS {
            return Err(format!(
                "a tap region of {} rectangles is too large to check for enclosure",
                rects.len()
            ));
        }

        // tap cells, by a difference array
        let mut count = vec![0i32; (columns + 1) * (rows + 1)];
        let at = |values: &[i64], v: i64| values.binary_search(&v).unwrap_or(0);
        for r in rects {
            let (c0, c1, r0, r1) = (at(&xs, r.x0), at(&xs, r.x1), at(&ys, r.y0), at(&ys, r.y1));
            count[r0 * (columns + 1) + c0] += 1;
            count[r0 * (columns + 1) + c1] -= 1;
            count[r1 * (columns + 1) + c0] -= 1;
            count[r1 * (columns + 1) + c1] += 1;
        }
        for row in 0..rows {
            for column in 0..columns {
                let mut value = count[row * (columns + 1) + column];
                if column > 0 {
                    value += count[row * (columns + 1) + column - 1];
                }
                if row > 0 {
                    value += count[(row - 1) * (columns + 1) + column];
                }
                if row > 0 && column > 0 {
                    value -= count[(row - 1) * (columns + 1) + column - 1];
                }
                count[row * (columns + 1) + column] = value;
            }
        }
        let mut state: Vec<u8> = (0..rows * columns)
            .map(|cell| {
                let (row, column) = (cell / columns, cell % columns);
                if count[row * (columns + 1) + column] > 0 {
                    TAP
                } else {
                    FREE
                }
            })
            .collect();

        // flood from the margin
        let mut stack = vec![0usize];
        state[0] = OUTSIDE;
        while let Some(cell) = stack.pop() {
            let (row, column) = (cell / columns, cell % columns);
            let mut reach = |next: usize| {
                if state[next] == FREE {
                    state[next] = OUTSIDE;
                    stack.push(next);
                }
            };
            if column > 0 {
                reach(cell - 1);
            }
            if column + 1 < columns {
                reach(cell + 1);
            }
            if row > 0 {
                reach(cell - columns);
            }
            if row + 1 < rows {
                reach(cell + columns);
            }
        }
        Ok(Enclosure { xs, ys, state })
    }

    /// True when the gate's centre lies in a cell that the flood did not reach. The cell
    /// above and right of the centre is taken, which holds part of the gate.
    fn holds(&self, gate: &Rect) -> bool {
        let cell = |values: &[i64], twice: i64| {
            let index = values.partition_point(|v| 2 * v <= twice);
            (index > 0 && index < values.len()).then(|| index - 1)
        };
        let (Some(column), Some(row)) = (
            cell(&self.xs, gate.x0 + gate.x1),
            cell(&self.ys, gate.y0 + gate.y1),
        ) else {
            return false;
        };
        self.state[row * (self.xs.len() - 1) + column] == FREE
    }
}

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Summary {
    pub top: String,
    pub shapes: usize,
    pub nets: usize,
    pub devices: usize,
}

impl fmt::Display for Summary {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{}: {} shapes, {} nets, {} devices",
            self.top, self.shapes, self.nets, self.devices
        )
    }
}

/// What the check found: an empty list of failures is a pass
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Report {
    pub summary: Summary,
    pub failures: Vec<String>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }
}

/// Reads, flattens and checks one GDS file
pub fn check_layout(path: &Path) -> Result<Report> {
    check(&Layout::read(path)?)
}

pub fn check(layout: &Layout) -> Result<Report> {
    let nets = connect(layout)?;
    let gates = gates(layout);
    let mut failures = rails(&nets);
    failures.extend(guard_ring(layout, &nets, &gates));
    Ok(Report {
        summary: Summary {
            top: layout.top.clone(),
            shapes: layout.shapes.len(),
            nets: nets.count(),
            devices: gates.len(),
        },
        failures,
    })
}

/// Every rail labelled, and no two rails on one node
pub fn rails(nets: &Nets) -> Vec<String> {
    let mut failures = Vec::new();
    for rail in RAILS {
        if nets.nodes(rail).is_empty() {
            failures.push(format!("{rail} is not labelled"));
        }
    }
    for (first, a) in RAILS.iter().enumerate() {
        for b in &RAILS[first + 1..] {
            if nets.joined(a, b) {
                failures.push(format!("{a} and {b} are joined"));
            }
        }
    }
    failures
}

/// The p-tap loop that holds the most gates of the instances on IN must hold them all
/// and sit on VSSA
pub fn guard_ring(layout: &Layout, nets: &Nets, gates: &[Gate]) -> Vec<String> {
    let inputs = nets.nodes(INPUT);
    if inputs.is_empty() {
        return vec![format!("{INPUT} is not labelled")];
    }

    // guarded gates
    let mut on_input = vec![false; layout.instances.len()];
    for (id, shape) in layout.shapes.iter().enumerate() {
        if let (Some(instance), Some(node)) = (shape.instance, nets.node(id)) {
            if inputs.contains(&node) {
                on_input[instance] = true;
            }
        }
    }
    let guarded: Vec<&Gate> = gates
        .iter()
        .filter(|g| g.instance.is_some_and(|i| on_input[i]))
        .collect();
    if guarded.is_empty() {
        return vec![format!(
            "no instance with a shape on {INPUT} holds a device"
        )];
    }

    // tap regions
    let shapes = &layout.shapes;
    let taps: Vec<FlatShape> = nets.p_taps.iter().map(|id| shapes[*id]).collect();
    let index = Index::new(&taps, &[Layer::Tap]);
    let mut union = Union::new(taps.len());
    let mut marks = Marks::new(taps.len());
    join_layer(&taps, &index, Layer::Tap, &mut union, &mut marks);
    let mut regions: Vec<Vec<usize>> = Vec::new();
    let mut region_of = HashMap::new();
    for id in 0..taps.len() {
        let root = union.find(id);
        let region = *region_of.entry(root).or_insert_with(|| {
            regions.push(Vec::new());
            regions.len() - 1
        });
        regions[region].push(id);
    }

    // best ring: most gates held, then on VSSA, then first in the file
    let ring_rail = nets.nodes(RING_RAIL);
    let mut failures = Vec::new();
    let mut best: Option<(usize, bool, Vec<bool>)> = None;
    for region in &regions {
        let rects: Vec<Rect> = region.iter().map(|id| taps[*id].rect).collect();
        let Some(bounds) = Rect::bounding(&rects) else {
            continue;
        };
        let inside_bounds = |g: &&Gate| {
            let (x, y) = (g.rect.x0 + g.rect.x1, g.rect.y0 + g.rect.y1);
            2 * bounds.x0 < x && x < 2 * bounds.x1 && 2 * bounds.y0 < y && y < 2 * bounds.y1
        };
        if !guarded.iter().any(inside_bounds) {
            continue;
        }
        let enclosure = match Enclosure::new(&rects) {
            Ok(enclosure) => enclosure,
            Err(reason) => {
                failures.push(reason);
                continue;
            }
        };
        let held: Vec<bool> = guarded
            .iter()
            .map(|g| !rects.iter().any(|r| r.overlaps(&g.rect)) && enclosure.holds(&g.rect))
            .collect();
        let count = held.iter().filter(|h| **h).count();
        let on_rail = nets
            .node(nets.p_taps[region[0]])
            .is_some_and(|n| ring_rail.contains(&n));
        if best
            .as_ref()
            .is_none_or(|(c, r, _)| (count, on_rail) > (*c, *r))
        {
            best = Some((count, on_rail, held));
        }
    }

    match best {
        Some((count, on_rail, held)) if count > 0 => {
            for (gate, held) in guarded.iter().zip(held) {
                if !held {
                    failures.push(format!(
                        "device at {} um of instance {} is outside the guard ring",
                        gate.position(),
                        gate.instance.unwrap_or_default()
                    ));
                }
            }
            if !on_rail {
                failures.push(format!("the guard ring is not on {RING_RAIL}"));
            }
        }
        _ => failures.push("the guard ring around stage 1 and the DAC is not closed".into()),
    }
    failures
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect::new(x0, y0, x1, y1)
    }

    #[test]
    fn edge_contact_joins_and_corner_contact_does_not() {
        let a = rect(0, 0, 100, 100);
        assert!(abuts(&a, &rect(100, 50, 200, 150)));
        assert!(abuts(&a, &rect(50, 100, 150, 200)));
        assert!(!abuts(&a, &rect(100, 100, 200, 200)));
        assert!(!abuts(&a, &rect(105, 0, 200, 100)));
    }

    #[test]
    fn l_shaped_polygon_becomes_two_rectangles() {
        let points = GdsPoint::vec(&[
            (0, 0),
            (300, 0),
            (300, 100),
            (100, 100),
            (100, 300),
            (0, 300),
            (0, 0),
        ]);
        let mut rects = rectangles(&points).unwrap();
        rects.sort_by_key(|r| (r.y0, r.x0));
        assert_eq!(rects, vec![rect(0, 0, 300, 100), rect(0, 100, 100, 300)]);
        let slanted = GdsPoint::vec(&[(0, 0), (300, 0), (200, 100), (0, 100), (0, 0)]);
        assert!(rectangles(&slanted).unwrap_err().contains("not Manhattan"));
    }

    #[test]
    fn placements_match_the_writer() {
        use crate::geometry::{Orientation, Transform};
        let orientations = [
            Orientation::R0,
            Orientation::R90,
            Orientation::R180,
            Orientation::R270,
            Orientation::MX,
            Orientation::MY,
            Orientation::MXR90,
            Orientation::MYR90,
        ];
        for orientation in orientations {
            let transform = Transform {
                orientation,
                offset: Point::new(70, -30),
            };
            let (reflected, angle) = transform.strans();
            let strans = GdsStrans {
                reflected,
                angle: Some(angle),
                ..Default::default()
            };
            let placement = Placement::new(Some(&strans), &GdsPoint::new(70, -30)).unwrap();
            let shape = rect(5, 10, 40, 90);
            assert_eq!(
                placement.rect(&shape),
                transform.apply_rect(&shape),
                "{orientation:?}"
            );
        }
        let magnified = GdsStrans {
            mag: Some(2.0),
            ..Default::default()
        };
        assert!(Placement::new(Some(&magnified), &GdsPoint::new(0, 0)).is_err());
    }

    #[test]
    fn placement_within_a_parent() {
        let turn = GdsStrans {
            angle: Some(90.0),
            ..Default::default()
        };
        let child = Placement::new(Some(&turn), &GdsPoint::new(100, 0)).unwrap();
        let parent = Placement::new(Some(&turn), &GdsPoint::new(0, 1000)).unwrap();
        let both = child.within(&parent);
        assert_eq!(
            both.point(10, 0),
            parent.point(child.point(10, 0).0, child.point(10, 0).1)
        );
        assert_eq!(both.point(10, 0), (-10, 1100));
    }

    #[test]
    fn ring_with_a_gap_holds_nothing() {
        let closed = [
            rect(0, 0, 1000, 100),
            rect(0, 900, 1000, 1000),
            rect(0, 100, 100, 900),
            rect(900, 100, 1000, 900),
        ];
        let gate = rect(400, 400, 600, 600);
        assert!(Enclosure::new(&closed).unwrap().holds(&gate));
        let mut open = closed.to_vec();
        open[3] = rect(900, 100, 1000, 495);
        open.push(rect(900, 500, 1000, 900));
        assert!(!Enclosure::new(&open).unwrap().holds(&gate));
    }
}
