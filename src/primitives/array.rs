// ============================================================================
// array.rs               Unit-device array with a dummy ring
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::Rect;
use crate::mos::{draw_row, MosRow, COLUMN_WIDTH};
use crate::primitives::mirror::{drain_straps, Mirror, MAX_FINGERS, STRAP_GAP, STRAP_HEIGHT};
use crate::primitives::parts::{
    check_latchup, gate_bar, met1_left, met1_right, side_tap, tap_rail_below, tap_rail_close,
    tie_regions, well, GateBar, Side,
};
use crate::route::{strap, via1, TapRail};
use crate::sky130::rules::*;
use crate::sky130::{Device, Layer, Polarity};

/// Fingers of one unit, sharing its drain
pub const UNIT_FINGERS: usize = 2;
/// Gate of every active unit
pub const GATE: &str = "G";

/// Rows by columns of identical units on one gate and one source, each unit's drain on its own net,
/// inside a ring of dummy units
#[derive(Debug, Clone)]
pub struct UnitArray {
    pub name: String,
    pub device: Device,
    pub unit_width: i64,
    pub length: i64,
    pub rows: usize,
    pub columns: usize,
    pub nets: Vec<String>,
    pub assignment: Vec<(String, Vec<(usize, usize)>)>,
    /// Units inside the array drawn as dummies, gates and drains on the supply
    pub spare: Vec<(usize, usize)>,
    /// Each row drawn as two rows of half the columns
    pub folded: bool,
    /// Drains on metal 2 lines over the gates, joined by straps above the array
    pub drain_lines: bool,
}

/// The net of every unit by row and column, None for a spare
type UnitMap = Vec<Vec<Option<String>>>;

/// Distance from a drain to the first line over the gate at its right, and between lines
const LINE_OFFSET: i64 = 500;
const LINE_PITCH: i64 = 500;
/// Gap between rows over drain lines, from a row's gate bar contacts to the next row's tap
/// (licon.9 with psdm.5a, 0.235 um, less the npc and the implant margins that bound the rows)
const ROW_GAP: i64 = POLY_LICON_PSDM_SPACE - NPC_ENCLOSE_LICON;
/// Height of a strap that joins the lines of one net, as tall as a via's metal 1
const JOIN_HEIGHT: i64 = VIA_SIZE + 2 * MET1_ENCLOSE_VIA_END;
/// Width of a drain line
const LINE_WIDTH: i64 = 260;
const _: () = assert!(LINE_PITCH >= VIA_SIZE + 2 * MET2_ENCLOSE_VIA_END + MET2_SPACE);

/// One drawn row of the array and the parts that the columns at the sides reach
struct RowBlock {
    row: MosRow,
    rail: TapRail,
    bar: Option<GateBar>,
    straps: Vec<(String, Rect)>,
    /// Drain regions of the units, for drain lines: net, centre and metal 1
    drains: Vec<(String, i64, Rect)>,
}

impl UnitArray {
    pub fn new(name: &str, device: Device) -> Self {
        UnitArray {
            name: name.to_string(),
            device,
            unit_width: 1000,
            length: 1000,
            rows: 1,
            columns: 1,
            nets: Vec::new(),
            assignment: Vec::new(),
            spare: Vec::new(),
            folded: false,
            drain_lines: false,
        }
    }

    /// Width of one unit, both fingers together, and gate length in nm
    pub fn unit(mut self, width: i64, length: i64) -> Self {
        self.unit_width = width;
        self.length = length;
        self
    }

    pub fn size(mut self, rows: usize, columns: usize) -> Self {
        self.rows = rows;
        self.columns = columns;
        self
    }

    /// Gives the units at (row, column) to `net`; rows count up from the bottom
    pub fn assign(mut self, net: &str, units: &[(usize, usize)]) -> Self {
        if !self.nets.iter().any(|n| n == net) {
            self.nets.push(net.to_string());
        }
        self.assignment.push((net.to_string(), units.to_vec()));
        self
    }

    /// Draws the units at (row, column) as dummies, so that a count that fills no
    /// rectangle still sits in one
    pub fn spare(mut self, units: &[(usize, usize)]) -> Self {
        self.spare.extend_from_slice(units);
        self
    }

    /// Draws each row of units as two rows of half the columns, the left half below. The
    /// mirror image of a unit through the centre stays its mirror image, so that a common
    /// centroid stays common, and the devices keep the names and order of the rows as given.
    pub fn folded(mut self) -> Self {
        self.folded = true;
        self
    }

    /// Joins the drains on metal 2 lines that run over the gates, one for each net in each
    /// column of units, and on metal 1 straps above the array, instead of on straps in
    /// every row and columns at the right
    pub fn drain_lines(mut self) -> Self {
        self.drain_lines = true;
        self
    }

    /// Rows, columns and the net of every unit as drawn
    fn drawn_map(&self) -> Result<(usize, usize, UnitMap)> {
        let map = self.map()?;
        if !self.folded {
            return Ok((self.rows, self.columns, map));
        }
        if !self.columns.is_multiple_of(2) {
            return Err(Error::parameter(
                "size",
                format!("{} columns cannot be folded in two", self.columns),
            ));
        }
        if self.columns != 2 * self.rows {
            return Err(Error::parameter(
                "size",
                format!(
                    "a folded array of {} x {} units needs twice as many columns as rows to keep its dummies",
                    self.rows, self.columns
                ),
            ));
        }
        let half = self.columns / 2;
        let drawn = (0..2 * self.rows)
            .map(|row| map[row / 2][row % 2 * half..(row % 2 + 1) * half].to_vec())
            .collect();
        Ok((2 * self.rows, half, drawn))
    }

    /// The grid row and unit, counted with the dummy ring, that each drawn unit stands for
    fn given_places(&self, rows: usize, columns: usize) -> Vec<Vec<(usize, usize)>> {
        let units = columns + 2;
        if !self.folded {
            return (0..rows + 2)
                .map(|row| (0..units).map(|unit| (row, unit)).collect())
                .collect();
        }
        let given_units = self.columns + 2;
        let inside = |row: usize, unit: usize, rows: usize, units: usize| {
            (1..=rows).contains(&row) && (1..units - 1).contains(&unit)
        };
        let mut dummies = (0..self.rows + 2)
            .flat_map(|row| (0..given_units).map(move |unit| (row, unit)))
            .filter(|(row, unit)| !inside(*row, *unit, self.rows, given_units));
        (0..rows + 2)
            .map(|row| {
                (0..units)
                    .map(|unit| {
                        if inside(row, unit, rows, units) {
                            let half = (row - 1) % 2;
                            ((row - 1) / 2 + 1, half * columns + unit)
                        } else {
                            dummies.next().expect("as many dummies drawn as given")
                        }
                    })
                    .collect()
            })
            .collect()
    }

    pub fn supply(&self) -> &'static str {
        match self.device.polarity() {
            Polarity::N => "VSS",
            Polarity::P => "VDD",
        }
    }

    /// The net of every unit, None for a spare one, checked: each unit named exactly once
    /// and inside the array
    pub fn map(&self) -> Result<Vec<Vec<Option<String>>>> {
        if self.rows == 0 || self.columns == 0 {
            return Err(Error::parameter(
                "size",
                "an array needs at least one row and one column",
            ));
        }
        let mut map: Vec<Vec<Option<Option<String>>>> = vec![vec![None; self.columns]; self.rows];
        let spare = (String::new(), self.spare.clone());
        for (net, units) in self.assignment.iter().chain(std::iter::once(&spare)) {
            let is_spare = net.is_empty();
            if !is_spare && [GATE, self.supply()].contains(&net.as_str()) {
                return Err(Error::parameter(
                    "map",
                    format!("'{net}' cannot be a drain net"),
                ));
            }
            let name = if is_spare { "a spare" } else { net.as_str() };
            for (row, column) in units {
                let slot = map
                    .get_mut(*row)
                    .and_then(|r| r.get_mut(*column))
                    .ok_or_else(|| {
                        Error::parameter(
                            "map",
                            format!(
                                "unit ({row}, {column}) of {name} is outside the {} x {} array",
                                self.rows, self.columns
                            ),
                        )
                    })?;
                if let Some(first) = slot {
                    let first = first.as_deref().unwrap_or("a spare");
                    return Err(Error::parameter(
                        "map",
                        format!("unit ({row}, {column}) is named twice, for {first} and {name}"),
                    ));
                }
                *slot = Some((!is_spare).then(|| net.clone()));
            }
        }
        map.into_iter()
            .enumerate()
            .map(|(row, units)| {
                units
                    .into_iter()
                    .enumerate()
                    .map(|(column, net)| {
                        net.ok_or_else(|| {
                            Error::parameter("map", format!("unit ({row}, {column}) has no net"))
                        })
                    })
                    .collect()
            })
            .collect()
    }

    pub fn build(&self) -> Result<Cell> {
        let (drawn_rows, drawn_columns, map) = self.drawn_map()?;
        let places = self.given_places(drawn_rows, drawn_columns);
        let width = Mirror::new(&self.name, self.device)
            .unit(self.unit_width, self.length)
            .fingers(UNIT_FINGERS)
            .finger_width()?;
        let units = drawn_columns + 2;
        if units * UNIT_FINGERS > MAX_FINGERS {
            return Err(Error::parameter(
                "size",
                format!(
                    "{} columns and two dummy units overflow a row of {MAX_FINGERS} fingers",
                    drawn_columns
                ),
            ));
        }
        let supply = self.supply();
        let mut ports = vec![GATE];
        ports.extend(self.nets.iter().map(String::as_str));
        ports.push(supply);
        let mut cell = Cell::new(&self.name, &ports);

        // rows from the bottom, dummy rows first and last
        let mut blocks: Vec<RowBlock> = Vec::new();
        let mut floor: Option<i64> = None;
        let mut devices = Vec::new();
        for grid_row in 0..drawn_rows + 2 {
            let nets: Vec<Option<&str>> = (0..units)
                .map(|grid_column| {
                    let inside = (1..=drawn_rows).contains(&grid_row)
                        && (1..=drawn_columns).contains(&grid_column);
                    if inside {
                        map[grid_row - 1][grid_column - 1].as_deref()
                    } else {
                        None
                    }
                })
                .collect();
            let mut part = Cell::new("row", &[]);
            let block = self.draw_row(&mut part, width, grid_row, &nets)?;
            let bottom = part.bbox().map(|b| b.y0).unwrap_or(0);
            let top = part.bbox().map(|b| b.y1).unwrap_or(0);
            let gap = if self.drain_lines { ROW_GAP } else { STRAP_GAP };
            let lift = floor.map_or(0, |f| f + gap - bottom);
            if self.folded {
                // devices take the names of the places they stand for
                for (k, mut mos) in std::mem::take(&mut part.devices).into_iter().enumerate() {
                    let (row, unit) = places[grid_row][k / UNIT_FINGERS];
                    let finger = unit * UNIT_FINGERS + k % UNIT_FINGERS;
                    mos.name = format!("R{row}_{finger}");
                    devices.push(((row, finger), mos));
                }
            }
            cell.absorb(part, 0, lift);
            floor = Some(top + lift);
            blocks.push(RowBlock {
                row: block.row.translate(0, lift),
                rail: TapRail {
                    tap: block.rail.tap.translate(0, lift),
                    li: block.rail.li.translate(0, lift),
                    met1: block.rail.met1.translate(0, lift),
                },
                bar: block.bar.map(|b| b.translate(0, lift)),
                straps: block
                    .straps
                    .into_iter()
                    .map(|(net, rect)| (net, rect.translate(0, lift)))
                    .collect(),
                drains: block
                    .drains
                    .into_iter()
                    .map(|(net, x, rect)| (net, x, rect.translate(0, lift)))
                    .collect(),
            });
        }
        devices.sort_by_key(|(place, _)| *place);
        cell.devices.extend(devices.into_iter().map(|(_, mos)| mos));

        // each row between its own rail and the next row's
        for (k, block) in blocks.iter().enumerate() {
            let mut taps = vec![block.rail.tap];
            taps.extend(blocks.get(k + 1).map(|b| b.rail.tap));
            check_latchup(self.device, &[block.row.diff], &taps)?;
        }

        // side columns: drains at the right, supply then gate at the left
        let rows: Vec<&MosRow> = blocks.iter().map(|b| &b.row).collect();
        let pitch = COLUMN_WIDTH + MET1_SPACE;
        let right0 = met1_right(&rows) + MET1_SPACE + COLUMN_WIDTH / 2;
        let left_edge = rows
            .iter()
            .map(|r| r.diff.x0)
            .min()
            .unwrap_or(0)
            .min(met1_left(&rows));
        let supply_x = left_edge - MET2_SPACE - COLUMN_WIDTH / 2;
        let gate_x = supply_x - pitch;
        let mut net_columns = Vec::new();
        for (k, net) in self.nets.iter().enumerate().filter(|_| !self.drain_lines) {
            let x = right0 + k as i64 * pitch;
            let straps: Vec<Rect> = blocks
                .iter()
                .flat_map(|b| b.straps.iter())
                .filter(|(n, _)| n == net)
                .map(|(_, r)| *r)
                .collect();
            let (Some(low), Some(high)) = (straps.first(), straps.last()) else {
                return Err(Error::parameter("map", format!("{net} has no unit")));
            };
            let column = Rect::new(
                x - COLUMN_WIDTH / 2,
                low.y0,
                x - COLUMN_WIDTH / 2 + COLUMN_WIDTH,
                high.y1,
            );
            cell.rect(Layer::Met1, column)?;
            for rect in &straps {
                strap(
                    &mut cell,
                    Layer::Met2,
                    Rect::new(
                        rect.x1 - STRAP_HEIGHT,
                        rect.y0,
                        x + COLUMN_WIDTH / 2,
                        rect.y1,
                    ),
                )?;
                via1(&mut cell, x, rect.centre().y)?;
            }
            net_columns.push(column);
        }

        // supply column on metal 2 over every rail
        let rails: Vec<&TapRail> = blocks.iter().map(|b| &b.rail).collect();
        let supply_column = Rect::new(
            supply_x - COLUMN_WIDTH / 2,
            rails[0].met1.y0,
            supply_x - COLUMN_WIDTH / 2 + COLUMN_WIDTH,
            rails[rails.len() - 1].met1.y1,
        );
        strap(&mut cell, Layer::Met2, supply_column)?;
        for rail in &rails {
            cell.rect(
                Layer::Met1,
                Rect::new(
                    supply_x - COLUMN_WIDTH / 2,
                    rail.met1.y0,
                    rail.met1.x1,
                    rail.met1.y1,
                ),
            )?;
            via1(&mut cell, supply_x, rail.met1.centre().y)?;
        }

        // gate column joining the gate bars of the active rows
        let mut pads = Vec::new();
        for block in &blocks {
            if let Some(bar) = &block.bar {
                pads.push(side_tap(&mut cell, bar, gate_x, STRAP_HEIGHT)?);
            }
        }
        let (Some(first_pad), Some(last_pad)) = (pads.first(), pads.last()) else {
            return Err(Error::parameter("size", "the array has no active row"));
        };
        let gate_column = Rect::new(first_pad.x0, first_pad.y0, first_pad.x1, last_pad.y1);
        cell.rect(Layer::Met1, gate_column)?;

        let lines = if self.drain_lines {
            self.join_drains(&mut cell, &blocks)?
        } else {
            Vec::new()
        };

        let body: Vec<Rect> = blocks
            .iter()
            .flat_map(|b| [b.row.diff, b.rail.tap])
            .collect();
        well(&mut cell, self.device, &body)?;

        for (net, column) in self.nets.iter().zip(net_columns.iter().chain(&lines)) {
            cell.label(net, Layer::Met1, column.centre())?;
        }
        cell.label(GATE, Layer::Met1, gate_column.centre())?;
        cell.label(supply, Layer::Met2, supply_column.centre())?;
        cell.close_boundary()?;
        Ok(cell)
    }

    /// One row at y = 0: a unit for each entry of `nets`, None for a dummy
    fn draw_row(
        &self,
        cell: &mut Cell,
        width: i64,
        grid_row: usize,
        nets: &[Option<&str>],
    ) -> Result<RowBlock> {
        let supply = self.supply();
        let mut gate_nets = Vec::new();
        let mut region_nets = vec![supply];
        for net in nets {
            let gate = if net.is_some() { GATE } else { supply };
            gate_nets.extend([gate; UNIT_FINGERS]);
            region_nets.push(net.unwrap_or(supply));
            region_nets.push(supply);
        }
        let row = draw_row(
            cell,
            self.device,
            width,
            self.length,
            0,
            &gate_nets,
            &region_nets,
            supply,
            supply,
            &format!("R{grid_row}_"),
        )?;

        let active: Vec<usize> = (0..gate_nets.len())
            .filter(|k| gate_nets[*k] == GATE)
            .collect();
        if active.is_empty() {
            // a dummy row: every gate on a bar tapped from a supply column
            let all: Vec<usize> = (0..gate_nets.len()).collect();
            let bar = gate_bar(cell, &row, &all, Side::Above)?;
            let rail = if self.drain_lines {
                tap_rail_close(cell, self.device, &row, &[], STRAP_HEIGHT)?
            } else {
                tap_rail_below(cell, self.device, &row, &[], &[], STRAP_HEIGHT)?
            };
            tie_regions(cell, &row, supply, &rail)?;
            let middle = &row.regions[row.regions.len() / 2];
            let mcon = Rect::centred(middle.centre_x, bar.cuts.centre().y, MCON_SIZE, MCON_SIZE);
            cell.rect(Layer::Mcon, mcon)?;
            cell.rect(
                Layer::Met1,
                Rect::new(
                    middle.met1.x0,
                    middle.met1.y0,
                    middle.met1.x1,
                    mcon.y1 + MET1_ENCLOSE_MCON_END,
                ),
            )?;
            return Ok(RowBlock {
                row,
                rail,
                bar: None,
                straps: Vec::new(),
                drains: Vec::new(),
            });
        }

        // an active row: dummy units at the ends on bars of their own below the row
        let bar = gate_bar(cell, &row, &active, Side::Above)?;
        let last = gate_nets.len() - 1;
        let mut ends = vec![
            gate_bar(
                cell,
                &row,
                &(0..UNIT_FINGERS).collect::<Vec<_>>(),
                Side::Below,
            )?,
            gate_bar(
                cell,
                &row,
                &(last + 1 - UNIT_FINGERS..=last).collect::<Vec<_>>(),
                Side::Below,
            )?,
        ];

        // spare units inside the row tie their gates down like the ends
        for (unit, net) in nets.iter().enumerate().skip(1).take(nets.len() - 2) {
            if net.is_none() {
                let fingers: Vec<usize> =
                    (unit * UNIT_FINGERS..(unit + 1) * UNIT_FINGERS).collect();
                ends.push(gate_bar(cell, &row, &fingers, Side::Below)?);
            }
        }
        let rail = if self.drain_lines {
            tap_rail_close(cell, self.device, &row, &ends, STRAP_HEIGHT)?
        } else {
            tap_rail_below(cell, self.device, &row, &[], &ends, STRAP_HEIGHT)?
        };
        for end in &ends {
            cell.rect(
                Layer::Li,
                Rect::new(end.cuts.x0, rail.li.y0, end.cuts.x1, end.li.y1),
            )?;
        }
        tie_regions(cell, &row, supply, &rail)?;

        let mut row_nets: Vec<&str> = Vec::new();
        for net in nets.iter().flatten() {
            if !row_nets.contains(net) {
                row_nets.push(net);
            }
        }
        if self.drain_lines {
            let drains = row
                .regions
                .iter()
                .filter(|r| row_nets.contains(&r.net.as_str()))
                .map(|r| (r.net.clone(), r.centre_x, r.met1))
                .collect();
            return Ok(RowBlock {
                row,
                rail,
                bar: Some(bar),
                straps: Vec::new(),
                drains,
            });
        }
        let straps = drain_straps(cell, &row, bar.li.y1, &row_nets)?;
        Ok(RowBlock {
            row,
            rail,
            bar: Some(bar),
            straps: row_nets.iter().map(|n| n.to_string()).zip(straps).collect(),
            drains: Vec::new(),
        })
    }

    /// Drain lines over the gates right of each drain, and one metal 1 strap for each net
    /// above the array; returns the straps in the order of the nets
    fn join_drains(&self, cell: &mut Cell, blocks: &[RowBlock]) -> Result<Vec<Rect>> {
        let pitch = blocks[0].row.pitch;
        let reach = LINE_OFFSET + (self.nets.len() as i64 - 1) * LINE_PITCH;
        let clear = pitch - COLUMN_WIDTH / 2 - MET1_SPACE - (VIA_SIZE / 2 + MET1_ENCLOSE_VIA);
        if self.nets.len() > 1 && reach > clear {
            return Err(Error::rule(
                "m1.2",
                format!(
                    "{} drain lines do not fit over a gate of pitch {pitch} nm",
                    self.nets.len()
                ),
            ));
        }
        let offset = |net: &str| -> i64 {
            let k = self.nets.iter().position(|n| n == net).unwrap_or(0);
            LINE_OFFSET + k as i64 * LINE_PITCH
        };

        // a stub from each drain to a via on its line
        let mut lines: Vec<(String, i64, i64)> = Vec::new();
        for (net, centre_x, met1) in blocks.iter().flat_map(|b| b.drains.iter()) {
            let x = centre_x + offset(net);
            let y = met1.centre().y / 5 * 5;
            cell.rect(Layer::Met1, *met1)?;
            cell.rect(
                Layer::Met1,
                Rect::new(
                    met1.x0,
                    y - COLUMN_WIDTH / 2,
                    x + COLUMN_WIDTH / 2,
                    y + COLUMN_WIDTH / 2,
                ),
            )?;
            via1(cell, x, y)?;
            match lines.iter_mut().find(|(n, at, _)| n == net && *at == x) {
                Some(line) => line.2 = line.2.min(y),
                None => lines.push((net.clone(), x, y)),
            }
        }

        // straps above the array, lines up to them
        let top = cell.bbox().map_or(0, |b| b.y1);
        let mut straps = Vec::new();
        for (k, net) in self.nets.iter().enumerate() {
            let xs: Vec<i64> = lines
                .iter()
                .filter(|(n, _, _)| n == net)
                .map(|(_, x, _)| *x)
                .collect();
            let (Some(low), Some(high)) = (xs.iter().min(), xs.iter().max()) else {
                return Err(Error::parameter("map", format!("{net} has no unit")));
            };
            let y0 = top + STRAP_GAP + k as i64 * (JOIN_HEIGHT + MET1_SPACE);
            let rect = Rect::new(
                low - COLUMN_WIDTH / 2,
                y0,
                high + COLUMN_WIDTH / 2,
                y0 + JOIN_HEIGHT,
            );
            strap(cell, Layer::Met1, rect)?;
            let centre = rect.centre().y;
            for (_, x, bottom) in lines.iter().filter(|(n, _, _)| n == net) {
                strap(
                    cell,
                    Layer::Met2,
                    Rect::new(
                        x - LINE_WIDTH / 2,
                        bottom - LINE_WIDTH / 2,
                        x + LINE_WIDTH / 2,
                        centre + LINE_WIDTH / 2,
                    ),
                )?;
                via1(cell, *x, centre)?;
            }
            straps.push(rect);
        }
        Ok(straps)
    }
}

/// The binary-weighted 4 x 4 assignment of the project's arrays, common centroid for B3, B2 and B1
fn binary_4x4(array: UnitArray) -> UnitArray {
    array
        .size(4, 4)
        .assign("U", &[(1, 2)])
        .assign("B0", &[(2, 1)])
        .assign("B1", &[(1, 1), (2, 2)])
        .assign("B2", &[(0, 0), (0, 3), (3, 0), (3, 3)])
        .assign(
            "B3",
            &[
                (0, 1),
                (0, 2),
                (1, 0),
                (1, 3),
                (2, 0),
                (2, 3),
                (3, 1),
                (3, 2),
            ],
        )
}

/// The project's cells of this primitive
pub fn cells() -> Vec<UnitArray> {
    vec![
        binary_4x4(UnitArray::new("array_n_4x4", Device::Nfet01v8).unit(2000, 1000)),
        binary_4x4(UnitArray::new("array_p_4x4", Device::Pfet01v8).unit(4000, 1000)),
    ]
}
