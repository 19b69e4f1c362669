// ======================================================================
// geometry.rs    rectangles in whole nanometres
// ======================================================================

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn around(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    }

    pub fn union(self, other: Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    // Euclidean gap between the nearest edges or corners, zero where the
    // two touch or overlap
    pub fn gap(self, other: Rect) -> f64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0) as f64;
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gap_is_euclidean_and_zero_on_touch() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(a.gap(Rect::new(100, 0, 200, 100)), 0.0);
        assert_eq!(a.gap(Rect::new(50, 50, 60, 60)), 0.0);
        assert_eq!(a.gap(Rect::new(280, 0, 300, 100)), 180.0);
        assert_eq!(Rect::new(280, 0, 300, 100).gap(a), 180.0);
        assert_eq!(a.gap(Rect::new(130, 140, 200, 200)), 50.0);
    }

    #[test]
    fn union_covers_both() {
        let joined = Rect::new(0, 0, 10, 10).union(Rect::around(100, -20, 20, 20));
        assert_eq!(joined, Rect::new(0, -30, 110, 10));
    }
}
