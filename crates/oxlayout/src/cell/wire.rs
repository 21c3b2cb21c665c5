use std::collections::BTreeSet;

use crate::geom::{Kind, Rect, Shape};

/// Field capacitance of the kit's Magic technology file (sky130A.tech, defaultareacap and
/// defaultperimeter), in aF per um^2 and aF per um. They rank layouts and are no figure of
/// their own.
const LAYERS: [(Kind, f64, f64); 3] = [(Kind::Li1, 36.99, 40.70), (Kind::Met1, 25.78, 40.57), (Kind::Poly, 106.13, 55.27)];

/// Area in nm^2 and perimeter in nm of the union of some rectangles.
pub(crate) fn union(rects: &[Rect]) -> (i64, i64) {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    if xs.len() < 2 || ys.len() < 2 {
        return (0, 0);
    }
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);
    let mut filled = vec![false; columns * rows];
    for rect in rects {
        let (x0, x1) = (xs.binary_search(&rect.x0).unwrap(), xs.binary_search(&rect.x1).unwrap());
        let (y0, y1) = (ys.binary_search(&rect.y0).unwrap(), ys.binary_search(&rect.y1).unwrap());
        for column in x0..x1 {
            for row in y0..y1 {
                filled[row * columns + column] = true;
            }
        }
    }
    let inside = |column: isize, row: isize| {
        column >= 0 && row >= 0 && (column as usize) < columns && (row as usize) < rows && filled[row as usize * columns + column as usize]
    };
    let (mut area, mut perimeter) = (0, 0);
    for row in 0..rows {
        for column in 0..columns {
            if !filled[row * columns + column] {
                continue;
            }
            let (width, height) = (xs[column + 1] - xs[column], ys[row + 1] - ys[row]);
            area += width * height;
            let (c, r) = (column as isize, row as isize);
            perimeter += if inside(c - 1, r) { 0 } else { height } + if inside(c + 1, r) { 0 } else { height };
            perimeter += if inside(c, r - 1) { 0 } else { width } + if inside(c, r + 1) { 0 } else { width };
        }
    }
    (area, perimeter)
}

/// Estimated field capacitance of the named nets' li1, met1 and poly, in aF.
pub(crate) fn estimate(shapes: &[Shape], nets: &[&String]) -> i64 {
    let nets: BTreeSet<&str> = nets.iter().map(|n| n.as_str()).collect();
    let mut total = 0.0;
    for net in nets {
        for (kind, per_area, per_edge) in LAYERS {
            let rects: Vec<Rect> = shapes.iter().filter(|s| s.kind == kind && s.net.as_deref() == Some(net)).map(|s| s.rect).collect();
            let (area, perimeter) = union(&rects);
            total += area as f64 * 1e-6 * per_area + perimeter as f64 * 1e-3 * per_edge;
        }
    }
    total.round() as i64
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn overlapping_rectangles_count_once() {
        let a = Rect::new(0, 0, 1000, 100);
        assert_eq!(union(&[a]), (100_000, 2200));
        assert_eq!(union(&[a, a]), (100_000, 2200));
        // an L of two rectangles sharing a 100 by 100 corner
        let b = Rect::new(900, 0, 1000, 500);
        assert_eq!(union(&[a, b]), (100_000 + 40_000, 2 * 1000 + 2 * 500));
        assert_eq!(union(&[b, a]), (140_000, 3000));
        assert_eq!(union(&[]), (0, 0));
    }

    #[test]
    fn the_estimate_is_the_kit_field_capacitance() {
        // 10 um of li1 at 0.17 um: 1.7 um^2 and 20.34 um of edge
        let shape = Shape { kind: Kind::Li1, rect: Rect::new(0, 0, 10_000, 170), net: Some("R1".into()) };
        let net = "R1".to_string();
        let expected: f64 = 1.7 * 36.99 + 20.34 * 40.70;
        assert_eq!(estimate(&[shape.clone()], &[&net]), expected.round() as i64);
        assert_eq!(estimate(&[shape], &[&"R2".to_string()]), 0);
    }
}
