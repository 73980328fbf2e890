//! Integer geometry in nanometres.

use std::fmt;

pub type Coord = i64;

/// Axis-aligned rectangle, lower-left inclusive.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Coord,
    pub y0: Coord,
    pub x1: Coord,
    pub y1: Coord,
}

impl Rect {
    pub fn new(xa: Coord, ya: Coord, xb: Coord, yb: Coord) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn centred(cx: Coord, cy: Coord, width: Coord, height: Coord) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Coord {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Coord {
        self.y1 - self.y0
    }

    pub fn cx(&self) -> Coord {
        (self.x0 + self.x1) / 2
    }

    pub fn cy(&self) -> Coord {
        (self.y0 + self.y1) / 2
    }

    pub fn grow(&self, by: Coord) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn intersects(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn translate(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn is_empty(&self) -> bool {
        self.x0 >= self.x1 || self.y0 >= self.y1
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "({:.3}, {:.3}) to ({:.3}, {:.3}) um", um(self.x0), um(self.y0), um(self.x1), um(self.y1))
    }
}

/// Placement of a child cell: optional mirror about the x axis, then a shift.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Transform {
    pub dx: Coord,
    pub dy: Coord,
    pub mirror_x: bool,
}

impl Transform {
    pub fn shift(dx: Coord, dy: Coord) -> Transform {
        Transform { dx, dy, mirror_x: false }
    }

    pub fn mirrored(dx: Coord, dy: Coord) -> Transform {
        Transform { dx, dy, mirror_x: true }
    }

    pub fn apply(&self, r: &Rect) -> Rect {
        let r = if self.mirror_x { Rect::new(r.x0, -r.y1, r.x1, -r.y0) } else { *r };
        r.translate(self.dx, self.dy)
    }

    pub fn then(&self, outer: &Transform) -> Transform {
        let (dx, dy) = (self.dx, if outer.mirror_x { -self.dy } else { self.dy });
        Transform { dx: dx + outer.dx, dy: dy + outer.dy, mirror_x: self.mirror_x ^ outer.mirror_x }
    }
}

pub fn um(nm: Coord) -> f64 {
    nm as f64 / 1000.0
}

/// Micrometres to nanometres, on the 5 nm grid.
pub fn nm(um: f64) -> Coord {
    ((um * 1000.0 / 5.0).round() as Coord) * 5
}

/// Round up to the manufacturing grid.
pub fn snap_up(value: Coord, grid: Coord) -> Coord {
    (value + grid - 1).div_euclid(grid) * grid
}
