// ============================================================================
// geometry.rs            Points, rectangles and transforms in nm
// ============================================================================

use crate::error::{Error, Result};
use crate::sky130::GRID;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

/// An axis-aligned rectangle with x0 <= x1 and y0 <= y1
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Self {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// A rectangle of the given size centred on (cx, cy)
    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Self {
        Rect::new(
            cx - width / 2,
            cy - height / 2,
            cx - width / 2 + width,
            cy - height / 2 + height,
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn expand(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn expand_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn contains_point(&self, point: Point) -> bool {
        self.x0 <= point.x && point.x <= self.x1 && self.y0 <= point.y && point.y <= self.y1
    }

    /// True when the two share area or touch along an edge
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    /// True when the two share area
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn is_on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v % GRID == 0)
    }

    /// Bounding box of a set of rectangles, or None when the set is empty
    pub fn bounding<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
        rects
            .into_iter()
            .fold(None, |acc, r| Some(acc.map_or(*r, |a: Rect| a.union(r))))
    }
}

/// The eight orientations of a placed cell, as in GDS: rotation after reflection about x
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Orientation {
    R0,
    R90,
    R180,
    R270,
    MX,
    MY,
    MXR90,
    MYR90,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Transform {
    pub orientation: Orientation,
    pub offset: Point,
}

impl Transform {
    pub fn translate(dx: i64, dy: i64) -> Self {
        Transform {
            orientation: Orientation::R0,
            offset: Point::new(dx, dy),
        }
    }

    pub fn apply(&self, point: Point) -> Point {
        let (x, y) = (point.x, point.y);
        let (rx, ry) = match self.orientation {
            Orientation::R0 => (x, y),
            Orientation::R90 => (-y, x),
            Orientation::R180 => (-x, -y),
            Orientation::R270 => (y, -x),
            Orientation::MX => (x, -y),
            Orientation::MY => (-x, y),
            Orientation::MXR90 => (y, x),
            Orientation::MYR90 => (-y, -x),
        };
        Point::new(rx + self.offset.x, ry + self.offset.y)
    }

    pub fn apply_rect(&self, rect: &Rect) -> Rect {
        let a = self.apply(Point::new(rect.x0, rect.y0));
        let b = self.apply(Point::new(rect.x1, rect.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// GDS strans of this orientation: (reflected about x, angle in degrees)
    pub fn strans(&self) -> (bool, f64) {
        match self.orientation {
            Orientation::R0 => (false, 0.0),
            Orientation::R90 => (false, 90.0),
            Orientation::R180 => (false, 180.0),
            Orientation::R270 => (false, 270.0),
            Orientation::MX => (true, 0.0),
            Orientation::MY => (true, 180.0),
            Orientation::MXR90 => (true, 90.0),
            Orientation::MYR90 => (true, 270.0),
        }
    }
}

/// Fails when a length in nm is off the manufacturing grid
pub fn check_grid(what: &str, value_nm: i64) -> Result<i64> {
    if value_nm % GRID != 0 {
        return Err(Error::OffGrid {
            what: what.to_string(),
            value_nm,
        });
    }
    Ok(value_nm)
}

/// Converts micrometres to nm, failing off the grid
pub fn um(what: &str, value_um: f64) -> Result<i64> {
    let nm = (value_um * 1000.0).round();
    if (value_um * 1000.0 - nm).abs() > 1e-6 {
        return Err(Error::OffGrid {
            what: what.to_string(),
            value_nm: nm as i64,
        });
    }
    check_grid(what, nm as i64)
}

/// Formats nm as um for netlists and reports, without trailing zeros
pub fn format_um(value_nm: i64) -> String {
    let sign = if value_nm < 0 { "-" } else { "" };
    let magnitude = value_nm.abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_orders_corners() {
        let r = Rect::new(10, 20, -5, 0);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (-5, 0, 10, 20));
        assert_eq!(r.area(), 300);
    }

    #[test]
    fn transform_mirror_and_rotate() {
        let t = Transform {
            orientation: Orientation::MX,
            offset: Point::new(100, 0),
        };
        assert_eq!(t.apply(Point::new(5, 7)), Point::new(105, -7));
        let t = Transform {
            orientation: Orientation::R90,
            offset: Point::new(0, 0),
        };
        assert_eq!(t.apply(Point::new(5, 7)), Point::new(-7, 5));
    }

    #[test]
    fn micrometres_on_and_off_grid() {
        assert_eq!(um("w", 0.42), Ok(420));
        assert_eq!(um("w", 1.0), Ok(1000));
        assert!(matches!(um("w", 0.423), Err(Error::OffGrid { .. })));
        assert!(matches!(um("w", 0.4201), Err(Error::OffGrid { .. })));
    }

    #[test]
    fn format_um_trims_zeros() {
        assert_eq!(format_um(1000), "1");
        assert_eq!(format_um(420), "0.42");
        assert_eq!(format_um(-150), "-0.15");
        assert_eq!(format_um(2005), "2.005");
    }
}
