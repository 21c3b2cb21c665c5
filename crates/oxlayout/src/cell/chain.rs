use crate::source::Source;

use super::devices::Transistor;
use super::{Builder, GenError, Row};

#[derive(Clone, Debug)]
pub(crate) struct Finger {
    pub device: String,
    pub gate: String,
    pub width: i64,
}

/// Devices chained on one piece of diffusion, a net on every contact column.
#[derive(Clone, Debug)]
pub(crate) struct Strip {
    pub first_column: i64,
    pub nets: Vec<String>,
    pub fingers: Vec<Finger>,
}

/// Both rows chained and the cell's width in columns.
#[derive(Clone, Debug)]
pub(crate) struct Placement {
    pub n_strips: Vec<Strip>,
    pub p_strips: Vec<Strip>,
    pub columns: i64,
}

impl Placement {
    pub fn rows(&self) -> [(Row, &Vec<Strip>); 2] {
        [(Row::N, &self.n_strips), (Row::P, &self.p_strips)]
    }
}

/// Nets of a device from one end: a, b, a, b ... for nf fingers.
fn oriented(device: &Transistor, start: &str) -> Vec<String> {
    let other = if start == device.source { &device.drain } else { &device.source };
    (0..=device.fingers).map(|i| if i % 2 == 0 { start.to_string() } else { other.clone() }).collect()
}

fn chain_in_order(order: &[&Transistor], first_start_source: bool) -> Vec<Strip> {
    let mut strips: Vec<Strip> = Vec::new();
    let mut next_column = 1;
    for (index, device) in order.iter().enumerate() {
        let fingers: Vec<Finger> = (0..device.fingers)
            .map(|_| Finger { device: device.name.clone(), gate: device.gate.clone(), width: device.finger_width })
            .collect();
        let last = strips.last().and_then(|strip| strip.nets.last()).cloned();
        let same_width = strips.last().and_then(|strip| strip.fingers.last()).map(|f| f.width) == Some(device.finger_width);
        match last {
            // fingers of unequal width are not chained: the narrower gate's poly would pass
            // within poly.4 of the wider diffusion on its way to the poly bar
            Some(net) if same_width && (net == device.source || net == device.drain) => {
                let nets = oriented(device, &net);
                let strip = strips.last_mut().unwrap();
                strip.nets.extend(nets.into_iter().skip(1));
                strip.fingers.extend(fingers);
                next_column += device.fingers;
            }
            _ => {
                if !strips.is_empty() {
                    next_column += 2;
                }
                let start = if index == 0 && !first_start_source { &device.drain } else { &device.source };
                let nets = oriented(device, start);
                strips.push(Strip { first_column: next_column, nets, fingers });
                next_column += device.fingers;
            }
        }
    }
    strips
}

pub(crate) fn strip_columns(strips: &[Strip]) -> i64 {
    strips.last().map(|strip| strip.first_column + strip.fingers.len() as i64 + 1).unwrap_or(1)
}

fn permutations(count: usize) -> Vec<Vec<usize>> {
    if count == 0 {
        return vec![vec![]];
    }
    let mut out = Vec::new();
    for rest in permutations(count - 1) {
        for position in 0..=rest.len() {
            let mut order = rest.clone();
            order.insert(position, count - 1);
            out.push(order);
        }
    }
    out.sort();
    out
}

/// Chains a row's devices so that neighbours share diffusion where they can. Up to six
/// devices every order is tried; the fewest breaks win, then the given order.
pub(crate) fn chain(devices: &[&Transistor]) -> Vec<Strip> {
    let orders = if devices.len() <= 6 { permutations(devices.len()) } else { vec![(0..devices.len()).collect()] };
    let mut best: Option<(usize, i64, Vec<Strip>)> = None;
    for order in orders {
        let ordered: Vec<&Transistor> = order.iter().map(|i| devices[*i]).collect();
        for start_source in [true, false] {
            let strips = chain_in_order(&ordered, start_source);
            let score = (strips.len(), strip_columns(&strips));
            if best.as_ref().map(|(count, columns, _)| score < (*count, *columns)).unwrap_or(true) {
                best = Some((score.0, score.1, strips));
            }
        }
    }
    best.map(|(_, _, strips)| strips).unwrap_or_default()
}

fn row_devices<'t>(
    builder: &Builder,
    all: &'t [Transistor],
    row: Row,
    order: &Option<Vec<String>>,
) -> Result<Vec<&'t Transistor>, GenError> {
    let in_row: Vec<&Transistor> = all.iter().filter(|t| t.row == row).collect();
    let Some(order) = order else { return Ok(in_row) };
    let mut picked = Vec::new();
    for name in order {
        let device = in_row
            .iter()
            .find(|t| &t.name == name)
            .ok_or_else(|| builder.error(format!("rows lists {name}, which is not a device of that row")))?;
        picked.push(*device);
    }
    if picked.len() != in_row.len() {
        return Err(builder.error("rows leaves out devices of the CDL".to_string()));
    }
    Ok(picked)
}

pub(crate) fn place(builder: &Builder, source: &Source, devices: &[Transistor]) -> Result<Placement, GenError> {
    let template = &builder.rules.template;
    let n_devices = row_devices(builder, devices, Row::N, &source.n_row)?;
    let p_devices = row_devices(builder, devices, Row::P, &source.p_row)?;
    let n_strips = chain(&n_devices);
    let p_strips = chain(&p_devices);
    let needed = strip_columns(&n_strips).max(strip_columns(&p_strips)) + 1;
    let columns = source.columns.unwrap_or(needed);
    if columns < needed {
        return Err(builder.error(format!("columns = {columns}, but the devices need {needed}")));
    }
    for pin in &source.pins {
        if pin.column >= columns || pin.last_track >= template.tracks {
            return Err(builder.error(format!("pin {} lies outside the cell", pin.name)));
        }
    }
    Ok(Placement { n_strips, p_strips, columns })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn transistor(name: &str, drain: &str, gate: &str, source: &str, fingers: i64) -> Transistor {
        Transistor {
            name: name.into(),
            row: Row::N,
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
            fingers,
            finger_width: 1000,
        }
    }

    #[test]
    fn chains_shared_diffusion() {
        let a = transistor("MA", "X", "A", "VGND", 1);
        let b = transistor("MB", "Y", "B", "X", 1);
        let strips = chain(&[&a, &b]);
        assert_eq!(strips.len(), 1);
        assert_eq!(strips[0].nets, ["VGND", "X", "Y"]);
    }

    #[test]
    fn chains_in_a_better_order() {
        let a = transistor("MA", "P", "A", "Q", 1);
        let b = transistor("MB", "R", "B", "S", 1);
        let c = transistor("MC", "Q", "C", "R", 1);
        for order in [[&a, &b, &c], [&c, &b, &a]] {
            let strips = chain(&order);
            assert_eq!(strips.len(), 1);
            assert_eq!(strips[0].nets.len(), 4);
        }
    }

    #[test]
    fn breaks_where_nothing_is_shared() {
        let a = transistor("MA", "P", "A", "Q", 1);
        let b = transistor("MB", "R", "B", "S", 1);
        let strips = chain(&[&a, &b]);
        assert_eq!(strips.len(), 2);
        assert_eq!(strips[1].first_column, strips[0].first_column + 3);
    }

    #[test]
    fn unequal_fingers_are_not_chained() {
        let mut wide = transistor("MA", "Y", "A", "VGND", 1);
        let mut narrow = transistor("MB", "Z", "B", "VGND", 1);
        narrow.finger_width = 420;
        assert_eq!(chain(&[&wide, &narrow]).len(), 2);
        assert_eq!(chain(&[&narrow, &wide]).len(), 2);
        wide.finger_width = 420;
        assert_eq!(chain(&[&wide, &narrow]).len(), 1);
    }

    #[test]
    fn fingers_alternate() {
        let a = transistor("MA", "Y", "A", "VGND", 2);
        let strips = chain(&[&a]);
        assert_eq!(strips[0].nets, ["VGND", "Y", "VGND"]);
        assert_eq!(strips[0].fingers.len(), 2);
    }
}
