use std::collections::BTreeMap;
use std::fmt::Write;

use oxrules::{Rules, RulesError};

use crate::geom::{Direction, Kind, Layout, PinLayer, Rect, Use};

/// Magic's tile planes for the types we draw. A contact lives on two planes.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Plane {
    Well,
    Active,
    Local,
    Metal1,
}

/// Magic unit: 5 nm with magscale 1 2.
const UNIT: i64 = 5;

fn placement(kind: Kind) -> Option<(&'static str, &'static [Plane], u8)> {
    use Plane::*;
    Some(match kind {
        Kind::Nwell => ("nwell", &[Well], 2),
        Kind::Pwell => ("pwell", &[Well], 1),
        Kind::Poly => ("poly", &[Active], 1),
        Kind::Ndiff => ("ndiff", &[Active], 2),
        Kind::Pdiff => ("pdiff", &[Active], 2),
        Kind::Ntap => ("ntap", &[Active], 2),
        Kind::Ptap => ("ptap", &[Active], 2),
        Kind::Ngate => ("ngate", &[Active], 3),
        Kind::Pgate => ("pgate", &[Active], 3),
        Kind::Ndiffc => ("ndiffc", &[Active, Local], 4),
        Kind::Pdiffc => ("pdiffc", &[Active, Local], 4),
        Kind::Ntapc => ("ntapc", &[Active, Local], 4),
        Kind::Ptapc => ("ptapc", &[Active, Local], 4),
        Kind::Polyc => ("polyc", &[Active, Local], 4),
        Kind::Li1 => ("li1", &[Local], 1),
        Kind::Mcon => ("mcon", &[Local, Metal1], 4),
        Kind::Met1 => ("met1", &[Metal1], 1),
        // implants, threshold and markers grow back from the devices in Magic
        Kind::Nsdm | Kind::Psdm | Kind::Lvtn | Kind::Npc | Kind::AreaSc | Kind::Boundary => return None,
    })
}

/// Paints rectangles on one plane, the higher priority on top, and gives back
/// non-overlapping tiles of each type.
fn tiles(painted: &[(Rect, u8, &'static str)]) -> BTreeMap<&'static str, Vec<Rect>> {
    let mut xs: Vec<i64> = painted.iter().flat_map(|(r, _, _)| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = painted.iter().flat_map(|(r, _, _)| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let mut out: BTreeMap<&'static str, Vec<Rect>> = BTreeMap::new();
    if xs.len() < 2 || ys.len() < 2 {
        return out;
    }
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);
    let mut cells: Vec<Option<(u8, &'static str)>> = vec![None; columns * rows];
    for (rect, priority, name) in painted {
        let i0 = xs.binary_search(&rect.x0).unwrap();
        let i1 = xs.binary_search(&rect.x1).unwrap();
        let j0 = ys.binary_search(&rect.y0).unwrap();
        let j1 = ys.binary_search(&rect.y1).unwrap();
        for j in j0..j1 {
            for i in i0..i1 {
                let cell = &mut cells[j * columns + i];
                if cell.map(|(p, _)| *priority >= p).unwrap_or(true) {
                    *cell = Some((*priority, name));
                }
            }
        }
    }

    // merge runs along x, then stack equal runs along y
    let mut open: BTreeMap<(usize, usize, &'static str), Rect> = BTreeMap::new();
    for j in 0..rows {
        let mut runs: Vec<(usize, usize, &'static str)> = Vec::new();
        let mut i = 0;
        while i < columns {
            if let Some((_, name)) = cells[j * columns + i] {
                let start = i;
                while i + 1 < columns && cells[j * columns + i + 1].map(|(_, n)| n) == Some(name) {
                    i += 1;
                }
                runs.push((start, i + 1, name));
            }
            i += 1;
        }
        let mut next: BTreeMap<(usize, usize, &'static str), Rect> = BTreeMap::new();
        for run in runs {
            let rect = match open.remove(&run) {
                Some(rect) => Rect { y1: ys[j + 1], ..rect },
                None => Rect::new(xs[run.0], ys[j], xs[run.1], ys[j + 1]),
            };
            next.insert(run, rect);
        }
        for ((_, _, name), rect) in open {
            out.entry(name).or_default().push(rect);
        }
        open = next;
    }
    for ((_, _, name), rect) in open {
        out.entry(name).or_default().push(rect);
    }
    for list in out.values_mut() {
        list.sort();
    }
    out
}

/// The cell in Magic's format, rectangles grouped by Magic type.
pub fn write(rules: &Rules, layout: &Layout) -> Result<String, RulesError> {
    let mut planes: BTreeMap<Plane, Vec<(Rect, u8, &'static str)>> = BTreeMap::new();
    let mut home: BTreeMap<&'static str, Plane> = BTreeMap::new();
    for shape in &layout.shapes {
        let Some((name, on, priority)) = placement(shape.kind) else { continue };
        let scaled = Rect::new(shape.rect.x0 / UNIT, shape.rect.y0 / UNIT, shape.rect.x1 / UNIT, shape.rect.y1 / UNIT);
        for plane in on {
            planes.entry(*plane).or_default().push((scaled, priority, name));
        }
        home.insert(name, on[0]);
    }

    let mut by_type: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for (plane, painted) in &planes {
        for (name, rects) in tiles(painted) {
            if home.get(name) == Some(plane) {
                by_type.entry(rules.magic(name)?.to_string()).or_default().extend(rects);
            }
        }
    }

    let mut text = String::new();
    writeln!(text, "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0").unwrap();
    for (name, rects) in &by_type {
        writeln!(text, "<< {name} >>").unwrap();
        for r in rects {
            writeln!(text, "rect {} {} {} {}", r.x0, r.y0, r.x1, r.y1).unwrap();
        }
    }
    writeln!(text, "<< labels >>").unwrap();
    for (index, pin) in layout.pins.iter().enumerate() {
        let layer = match pin.layer {
            PinLayer::Li1 => rules.magic("li1")?,
            PinLayer::Met1 => rules.magic("met1")?,
            PinLayer::Nwell => rules.magic("nwell")?,
            PinLayer::Pwell => rules.magic("pwell")?,
        };
        let r = &pin.label;
        writeln!(text, "flabel {layer} s {} {} {} {} 0 FreeSans 80 0 0 0 {}", r.x0 / UNIT, r.y0 / UNIT, r.x1 / UNIT, r.y1 / UNIT, pin.name)
            .unwrap();
        let usage = match pin.usage {
            Use::Signal => "signal",
            Use::Power => "power",
            Use::Ground => "ground",
        };
        let direction = match pin.direction {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Inout => "bidirectional",
        };
        let abutment = if pin.abutment { " abutment" } else { "" };
        writeln!(text, "port {} nsew {usage} {direction}{abutment}", index + 1).unwrap();
    }
    writeln!(text, "<< properties >>").unwrap();
    writeln!(text, "string FIXED_BBOX 0 0 {} {}", layout.width / UNIT, layout.height / UNIT).unwrap();
    writeln!(text, "string oxcade_command {}", layout.command).unwrap();
    writeln!(text, "<< end >>").unwrap();
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn higher_priority_cuts_the_lower() {
        let painted = vec![(Rect::new(0, 0, 10, 10), 1, "ndiff"), (Rect::new(4, 4, 6, 6), 4, "ndiffc")];
        let out = tiles(&painted);
        assert_eq!(out["ndiffc"], vec![Rect::new(4, 4, 6, 6)]);
        let area: i64 = out["ndiff"].iter().map(|r| r.width() * r.height()).sum();
        assert_eq!(area, 100 - 4);
        for a in &out["ndiff"] {
            assert!(!a.overlaps(&Rect::new(4, 4, 6, 6)));
        }
    }

    #[test]
    fn order_of_painting_does_not_matter() {
        let a = vec![(Rect::new(4, 4, 6, 6), 4, "ndiffc"), (Rect::new(0, 0, 10, 10), 1, "ndiff")];
        let b = vec![(Rect::new(0, 0, 10, 10), 1, "ndiff"), (Rect::new(4, 4, 6, 6), 4, "ndiffc")];
        assert_eq!(tiles(&a), tiles(&b));
    }

    #[test]
    fn merges_overlaps_of_one_type() {
        let painted = vec![(Rect::new(0, 0, 10, 2), 1, "li1"), (Rect::new(0, 0, 10, 4), 1, "li1")];
        assert_eq!(tiles(&painted)["li1"], vec![Rect::new(0, 0, 10, 4)]);
    }
}
