use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

use oxroute::{Grid, Layer, NetRequest, Node, RoutedNet};
use oxrules::Rules;

use crate::cdl::Subckt;
use crate::geom::{CellClass, Direction, Kind, Layout, Pin, PinLayer, Rect, Shape, Use};
use crate::source::{CellKind, Source};

#[derive(Clone, Debug, PartialEq)]
pub struct GenError {
    pub cell: String,
    pub net: Option<String>,
    pub message: String,
}

impl fmt::Display for GenError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match &self.net {
            Some(net) => write!(f, "cell {}: net {}: {}", self.cell, net, self.message),
            None => write!(f, "cell {}: {}", self.cell, self.message),
        }
    }
}

impl std::error::Error for GenError {}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Row {
    N,
    P,
}

/// One transistor of the CDL in the template's units.
#[derive(Clone, Debug)]
struct Transistor {
    name: String,
    row: Row,
    drain: String,
    gate: String,
    source: String,
    fingers: i64,
    finger_width: i64,
}

#[derive(Clone, Debug)]
struct Finger {
    device: String,
    gate: String,
    width: i64,
}

/// Devices chained on one piece of diffusion, a net on every contact column.
#[derive(Clone, Debug)]
struct Strip {
    first_column: i64,
    nets: Vec<String>,
    fingers: Vec<Finger>,
}

/// A column of diffusion contacts and the li1 over them.
#[derive(Clone, Debug)]
struct ContactColumn {
    net: String,
    column: i64,
    first_track: i64,
    last_track: i64,
    li1: Rect,
}

struct Builder<'a> {
    rules: &'a Rules,
    cell: String,
    shapes: Vec<Shape>,
}

impl<'a> Builder<'a> {
    fn error(&self, message: impl Into<String>) -> GenError {
        GenError { cell: self.cell.clone(), net: None, message: message.into() }
    }

    fn net_error(&self, net: &str, message: impl Into<String>) -> GenError {
        GenError { cell: self.cell.clone(), net: Some(net.to_string()), message: message.into() }
    }

    fn rule(&self, name: &str) -> Result<i64, GenError> {
        self.rules.rule(name).map_err(|e| self.error(e.to_string()))
    }

    fn add(&mut self, kind: Kind, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { kind, rect, net: net.map(str::to_string) });
    }
}

/// Device widths in the CDL are in um, as in the kit's netlists; a value under 1e-3 is taken as metres.
fn length_nm(value: f64) -> Option<i64> {
    let um = if value.abs() < 1e-3 { value * 1e6 } else { value };
    oxrules::to_nm(um)
}

fn transistors(builder: &Builder, subckt: &Subckt) -> Result<Vec<Transistor>, GenError> {
    let rules = builder.rules;
    let template = &rules.template;
    let mut out = Vec::new();
    for device in &subckt.devices {
        let fail = |message: String| builder.error(format!("device {} (line {}): {message}", device.name, device.line));
        let row = if device.model == rules.devices.nmos {
            Row::N
        } else if device.model == rules.devices.pmos {
            Row::P
        } else {
            return Err(fail(format!(
                "model {} cannot be held by the template, which draws {} and {}",
                device.model, rules.devices.nmos, rules.devices.pmos
            )));
        };
        let body = if row == Row::N { &template.substrate_pin } else { &template.nwell_pin };
        if &device.body != body {
            return Err(fail(format!("body is {}, but the template ties it to {body}", device.body)));
        }
        let param = |key: &str| device.params.get(key).copied();
        let length = param("l").and_then(length_nm).ok_or_else(|| fail("has no usable l".into()))?;
        if length != rules.devices.length {
            return Err(fail(format!("l is {} um, the template draws only {} um", length as f64 / 1000.0, rules.devices.length as f64 / 1000.0)));
        }
        if let Some(m) = param("m").or(param("mult")) {
            if m != 1.0 {
                return Err(fail("has a multiplier; give fingers with nf instead".into()));
            }
        }
        let fingers = match param("nf") {
            None => 1,
            Some(nf) if nf >= 1.0 && nf.fract() == 0.0 => nf as i64,
            Some(nf) => return Err(fail(format!("nf = {nf} is not a whole number of fingers"))),
        };
        let width = param("w").and_then(length_nm).ok_or_else(|| fail("has no usable w".into()))?;
        if width % fingers != 0 || (width / fingers) % 5 != 0 {
            return Err(fail(format!("w = {} um does not split into {fingers} fingers on the 5 nm grid", width as f64 / 1000.0)));
        }
        let finger_width = width / fingers;
        if finger_width < rules.devices.min_width {
            return Err(fail(format!(
                "finger width {} um is under the {} um that has a model",
                finger_width as f64 / 1000.0,
                rules.devices.min_width as f64 / 1000.0
            )));
        }
        out.push(Transistor {
            name: device.name.clone(),
            row,
            drain: device.drain.clone(),
            gate: device.gate.clone(),
            source: device.source.clone(),
            fingers,
            finger_width,
        });
    }
    Ok(out)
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

fn strip_columns(strips: &[Strip]) -> i64 {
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
fn chain(devices: &[&Transistor]) -> Vec<Strip> {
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

/// Builds a row cell from its CDL and generator source, routes it, and returns its layout
/// and the routed nets.
pub fn generate(rules: &Rules, source: &Source, subckt: &Subckt, command: &str) -> Result<(Layout, Vec<RoutedNet>), GenError> {
    let mut builder = Builder { rules, cell: source.cell.clone(), shapes: Vec::new() };
    crate::template::check(rules).map_err(|e| builder.error(e.to_string()))?;
    if subckt.name != source.cell {
        return Err(builder.error(format!("the CDL's subcircuit is {}", subckt.name)));
    }
    match source.kind {
        CellKind::Tap => tap(&mut builder, subckt, command).map(|layout| (layout, Vec::new())),
        CellKind::Logic => logic(&mut builder, source, subckt, command),
    }
}

fn rails(builder: &mut Builder, width: i64, columns: i64) -> Result<(), GenError> {
    let template = &builder.rules.template;
    let (height, half_rail) = (template.height, template.rail_width / 2);
    let half_li = builder.rule("li.1")? / 2;
    let half_cut = builder.rule("ct.1")? / 2;
    let (power, ground) = (template.power.clone(), template.ground.clone());
    let columns_x: Vec<i64> = (0..columns).map(|c| template.column_x(c)).collect();

    for (net, y) in [(ground.as_str(), 0), (power.as_str(), height)] {
        builder.add(Kind::Met1, Rect::new(0, y - half_rail, width, y + half_rail), Some(net));
        builder.add(Kind::Li1, Rect::new(0, y - half_li, width, y + half_li), Some(net));
        for x in &columns_x {
            builder.add(Kind::Mcon, Rect::centred(*x, y, half_cut, half_cut), Some(net));
        }
    }
    Ok(())
}

fn wells(builder: &mut Builder, width: i64, lvtn: bool) {
    let template = &builder.rules.template;
    let (height, edge, overhang) = (template.height, template.well_edge, template.nwell_overhang);
    builder.add(Kind::Nwell, Rect::new(-overhang, edge, width + overhang, height + overhang), None);
    builder.add(Kind::Pwell, Rect::new(0, 0, width, edge), None);
    builder.add(Kind::Nsdm, Rect::new(0, 0, width, edge), None);
    builder.add(Kind::Psdm, Rect::new(0, edge, width, height), None);
    if lvtn {
        builder.add(Kind::Lvtn, Rect::new(0, 0, width, edge), None);
    }
    builder.add(Kind::AreaSc, Rect::new(0, 0, width, height), None);
    builder.add(Kind::Boundary, Rect::new(0, 0, width, height), None);
}

fn rail_pins(builder: &Builder, width: i64) -> Vec<Pin> {
    let template = &builder.rules.template;
    let half_rail = template.rail_width / 2;
    let label_x = template.column_x(0);
    [(&template.ground, 0, Use::Ground), (&template.power, template.height, Use::Power)]
        .into_iter()
        .map(|(name, y, usage)| Pin {
            name: name.clone(),
            direction: Direction::Inout,
            usage,
            layer: PinLayer::Met1,
            label: Rect::centred(label_x, y, 85, 85),
            shapes: vec![Rect::new(0, y - half_rail, width, y + half_rail)],
            abutment: true,
        })
        .collect()
}

fn tap(builder: &mut Builder, subckt: &Subckt, command: &str) -> Result<Layout, GenError> {
    let template = builder.rules.template.clone();
    let expected: BTreeSet<&str> = [template.power.as_str(), template.ground.as_str()].into();
    let ports: BTreeSet<&str> = subckt.ports.iter().map(String::as_str).collect();
    if ports != expected || !subckt.devices.is_empty() {
        return Err(builder.error(format!(
            "a tap has exactly the ports {} and {} and no devices",
            template.ground, template.power
        )));
    }

    let width = template.site_width;
    let height = template.height;
    let x = template.column_x(0);
    let half_cut = builder.rule("licon.1")? / 2;
    let enclosure = builder.rule("licon.7")?;
    let li_extension = builder.rule("li.5")?;
    let implant_gap = builder.rule("nsd.1")?.max(builder.rule("psd.1")?);
    let well_enclosure = builder.rule("difftap.10")?;
    let well_gap = builder.rule("difftap.11")?;
    let half_li = builder.rule("li.1")? / 2;

    rails(builder, width, 1)?;
    let overhang = template.nwell_overhang;
    builder.add(Kind::Nwell, Rect::new(-overhang, template.well_edge, width + overhang, height + overhang), None);
    builder.add(Kind::Pwell, Rect::new(0, 0, width, template.well_edge), None);
    builder.add(Kind::AreaSc, Rect::new(0, 0, width, height), None);
    builder.add(Kind::Boundary, Rect::new(0, 0, width, height), None);

    // The taps sit next to their rails. Their implants stop one implant spacing short of
    // the well edge, where the neighbours' implants of the same type begin.
    let last = template.tracks - 1;
    let taps = [
        (Kind::Ptap, Kind::Ptapc, Kind::Psdm, &template.ground, [1, 2]),
        (Kind::Ntap, Kind::Ntapc, Kind::Nsdm, &template.power, [last - 2, last - 1]),
    ];
    for (tap_kind, cut_kind, implant, net, tracks) in taps {
        let low = template.track_y(tracks[0]) - half_cut;
        let high = template.track_y(tracks[1]) + half_cut;
        let tap_rect = Rect::new(x - half_cut, low - enclosure, x + half_cut, high + enclosure);
        builder.add(tap_kind, tap_rect, Some(net));
        for track in tracks {
            builder.add(cut_kind, Rect::centred(x, template.track_y(track), half_cut, half_cut), Some(net));
        }
        if tap_kind == Kind::Ptap {
            let top = template.well_edge - implant_gap;
            if tap_rect.y1 + builder.rule("psd.5a")? > top || tap_rect.y1 + well_gap > template.well_edge {
                return Err(builder.error("the p tap does not fit under the well edge"));
            }
            builder.add(implant, Rect::new(0, 0, width, top), None);
            builder.add(Kind::Li1, Rect::new(x - half_li, -half_li, x + half_li, high + li_extension), Some(net));
        } else {
            let bottom = template.well_edge + implant_gap;
            if tap_rect.y0 - builder.rule("nsd.5a")? < bottom || tap_rect.y1 + well_enclosure > height {
                return Err(builder.error("the n tap does not fit inside the well"));
            }
            builder.add(implant, Rect::new(0, bottom, width, height), None);
            builder.add(Kind::Li1, Rect::new(x - half_li, low - li_extension, x + half_li, height + half_li), Some(net));
        }
    }

    let obstructions = builder
        .shapes
        .iter()
        .filter(|shape| shape.kind == Kind::Li1)
        .map(|shape| (PinLayer::Li1, shape.rect))
        .collect();
    Ok(Layout {
        name: builder.cell.clone(),
        class: CellClass::WellTap,
        width,
        height,
        site: template.site.clone(),
        shapes: std::mem::take(&mut builder.shapes),
        pins: rail_pins(builder, width),
        obstructions,
        command: command.to_string(),
    })
}

/// A straight wire between two node centres, either way round.
fn wire(a: (i64, i64), b: (i64, i64), half: i64) -> Rect {
    Rect::new(a.0.min(b.0) - half, a.1.min(b.1) - half, a.0.max(b.0) + half, a.1.max(b.1) + half)
}

fn li1_node(column: i64, track: i64) -> Node {
    Node { layer: Layer::Li1, col: column as i32, track: track as i32 }
}

fn met1_node(column: i64, track: i64) -> Node {
    Node { layer: Layer::Met1, col: column as i32, track: track as i32 }
}

fn logic(builder: &mut Builder, source: &Source, subckt: &Subckt, command: &str) -> Result<(Layout, Vec<RoutedNet>), GenError> {
    let rules = builder.rules;
    let template = rules.template.clone();
    let devices = transistors(builder, subckt)?;
    if devices.is_empty() {
        return Err(builder.error("a logic cell needs devices"));
    }
    for port in [&template.power, &template.ground, &template.nwell_pin, &template.substrate_pin] {
        if !subckt.ports.contains(port) {
            return Err(builder.error(format!("the CDL has no port {port}")));
        }
    }

    // rule values
    let cut = builder.rule("licon.1")?;
    let half_cut = cut / 2;
    let diff_enclosure = builder.rule("licon.5a")?;
    let diff_end_enclosure = builder.rule("licon.5c")?;
    let endcap = builder.rule("poly.8")?;
    let poly_gap = builder.rule("poly.2")?;
    let poly_to_diff = builder.rule("poly.4")?;
    let contact_to_gate = builder.rule("licon.11")?;
    let poly_enclosure = builder.rule("licon.8")?;
    let poly_end_enclosure = builder.rule("licon.8a")?;
    let li_extension = builder.rule("li.5")?;
    let half_li = builder.rule("li.1")? / 2;
    // li1 over contacts is as wide as li.3 allows between neighbouring columns, to cut its
    // resistance; pins and routed wires stay at the least width
    let half_strip = (template.column_pitch - builder.rule("li.3")?) / 2;
    let npc_enclosure = builder.rule("licon.15")?;
    let npc_gap = builder.rule("npc.2")?;
    let diff_gap = builder.rule("difftap.3")?;
    let length = rules.devices.length;
    let half_gate = length / 2;
    let pitch = template.column_pitch;

    // row limits
    let poly_y = template.track_y(template.poly_track);
    let pad = Rect::centred(0, poly_y, half_cut + poly_enclosure, half_cut + poly_end_enclosure);
    let n_top = (poly_y - half_cut - builder.rule("licon.14")?)
        .min(template.well_edge - builder.rule("difftap.9")?)
        .min(pad.y0 - poly_to_diff);
    let p_bottom = (poly_y + half_cut + builder.rule("licon.9")? + builder.rule("psd.5a")?)
        .max(template.well_edge + builder.rule("difftap.8")?)
        .max(pad.y1 + poly_to_diff);
    let edge_poly = (poly_gap + 9) / 10 * 5;
    let n_floor = edge_poly + endcap;
    let p_ceiling = template.height - edge_poly - endcap;

    // the outer contact columns keep half the diffusion spacing from the cell's sides
    let overhang = half_cut + diff_enclosure;
    if template.column_x(1) - overhang < (diff_gap + 1) / 2 {
        return Err(builder.error("column 1 leaves too little room for diffusion at the cell side"));
    }
    if pitch / 2 - half_gate - half_cut < contact_to_gate {
        return Err(builder.error("the column pitch leaves no room between contact and gate"));
    }

    // placement
    let n_devices = row_devices(builder, &devices, Row::N, &source.n_row)?;
    let p_devices = row_devices(builder, &devices, Row::P, &source.p_row)?;
    let n_strips = chain(&n_devices);
    let p_strips = chain(&p_devices);
    let needed = strip_columns(&n_strips).max(strip_columns(&p_strips)) + 1;
    let columns = source.columns.unwrap_or(needed);
    if columns < needed {
        return Err(builder.error(format!("columns = {columns}, but the devices need {needed}")));
    }
    let width = columns * template.site_width;
    for pin in &source.pins {
        if pin.column >= columns || pin.last_track >= template.tracks {
            return Err(builder.error(format!("pin {} lies outside the cell", pin.name)));
        }
    }

    // diffusion, gates and contacts
    let mut contact_columns: Vec<ContactColumn> = Vec::new();
    let mut gates: Vec<(Row, String, i64, Rect)> = Vec::new();
    for (row, strips) in [(Row::N, &n_strips), (Row::P, &p_strips)] {
        let cell_name = builder.cell.clone();
        for strip in strips.iter() {
            // A finger sits against the middle of the cell. One too narrow to take a contact on a
            // track there moves out until a track's contact fits.
            let margin = half_cut + diff_end_enclosure;
            let fits = |low: i64, high: i64| {
                (0..template.tracks).any(|t| template.track_y(t) - margin >= low && template.track_y(t) + margin <= high)
            };
            let span = |finger: &Finger| -> Result<(i64, i64), GenError> {
                let (mut low, mut high) = match row {
                    Row::N => (n_top - finger.width, n_top),
                    Row::P => (p_bottom, p_bottom + finger.width),
                };
                if !fits(low, high) {
                    match row {
                        Row::N => {
                            if let Some(t) = (0..template.tracks).rev().find(|t| template.track_y(*t) + margin <= n_top) {
                                high = template.track_y(t) + margin;
                                low = high - finger.width;
                            }
                        }
                        Row::P => {
                            if let Some(t) = (0..template.tracks).find(|t| template.track_y(*t) - margin >= p_bottom) {
                                low = template.track_y(t) - margin;
                                high = low + finger.width;
                            }
                        }
                    }
                }
                if low < n_floor && row == Row::N || high > p_ceiling && row == Row::P {
                    let room = if row == Row::N { n_top - n_floor } else { p_ceiling - p_bottom };
                    return Err(GenError {
                        cell: cell_name.clone(),
                        net: None,
                        message: format!(
                            "device {}: finger width {} um does not fit the row, which holds {} um",
                            finger.device,
                            finger.width as f64 / 1000.0,
                            room as f64 / 1000.0
                        ),
                    });
                }
                Ok((low, high))
            };
            for (index, finger) in strip.fingers.iter().enumerate() {
                let column = strip.first_column + index as i64;
                let (low, high) = span(finger)?;
                let diff = Rect::new(template.column_x(column) - overhang, low, template.column_x(column + 1) + overhang, high);
                builder.add(if row == Row::N { Kind::Ndiff } else { Kind::Pdiff }, diff, None);
                let x = template.column_x(column) + pitch / 2;
                let gate = Rect::new(x - half_gate, low, x + half_gate, high);
                builder.add(if row == Row::N { Kind::Ngate } else { Kind::Pgate }, gate, Some(&finger.gate));
                gates.push((row, finger.gate.clone(), x, Rect::new(x - half_gate, low - endcap, x + half_gate, high + endcap)));
            }
            for (index, net) in strip.nets.iter().enumerate() {
                let column = strip.first_column + index as i64;
                let touching: Vec<&Finger> = [index.checked_sub(1), Some(index)]
                    .into_iter()
                    .flatten()
                    .filter_map(|i| strip.fingers.get(i))
                    .collect();
                let mut low = i64::MIN;
                let mut high = i64::MAX;
                for finger in &touching {
                    let (a, b) = span(finger)?;
                    low = low.max(a);
                    high = high.min(b);
                }
                let tracks: Vec<i64> = (0..template.tracks)
                    .filter(|t| {
                        let y = template.track_y(*t);
                        y - half_cut - diff_end_enclosure >= low && y + half_cut + diff_end_enclosure <= high
                    })
                    .collect();
                let (Some(first), Some(last)) = (tracks.first(), tracks.last()) else {
                    return Err(builder.error(format!(
                        "device {}: the diffusion at column {column} takes no contact on a track",
                        touching[0].device
                    )));
                };
                let x = template.column_x(column);
                let cut_kind = if row == Row::N { Kind::Ndiffc } else { Kind::Pdiffc };
                for track in &tracks {
                    builder.add(cut_kind, Rect::centred(x, template.track_y(*track), half_cut, half_cut), Some(net));
                }
                let mut li1 = Rect::new(
                    x - half_strip,
                    template.track_y(*first) - half_cut - li_extension,
                    x + half_strip,
                    template.track_y(*last) + half_cut + li_extension,
                );
                if row == Row::N && *net == template.ground {
                    li1.y0 = -half_li;
                }
                if row == Row::P && *net == template.power {
                    li1.y1 = template.height + half_li;
                }
                builder.add(Kind::Li1, li1, Some(net));
                contact_columns.push(ContactColumn { net: net.clone(), column, first_track: *first, last_track: *last, li1 });
            }
        }
    }

    // poly bars and contacts, one per gate net
    let mut gate_nets: Vec<String> = Vec::new();
    for (_, net, _, _) in &gates {
        if !gate_nets.contains(net) {
            gate_nets.push(net.clone());
        }
    }
    let mut bars: Vec<(String, Rect, i64)> = Vec::new();
    for net in &gate_nets {
        let xs: Vec<i64> = gates.iter().filter(|g| &g.1 == net).map(|g| g.2).collect();
        let first_gate = *xs.iter().min().unwrap();
        let default_column = (first_gate - template.first_column - pitch / 2) / pitch;
        let column = source.poly_contacts.get(net).copied().unwrap_or(default_column);
        if column < 1 || column > columns - 2 {
            return Err(builder.net_error(net, format!("poly contact column {column} is too near the cell side")));
        }
        let x = template.column_x(column);
        let pad_rect = Rect::centred(x, poly_y, pad.width() / 2, pad.height() / 2);
        let low = xs.iter().map(|x| x - half_gate).min().unwrap().min(pad_rect.x0);
        let high = xs.iter().map(|x| x + half_gate).max().unwrap().max(pad_rect.x1);
        let bar = Rect::new(low, pad_rect.y0, high, pad_rect.y1);
        for (_, other, other_x, _) in &gates {
            if other != net && *other_x + half_gate + poly_gap > bar.x0 && *other_x - half_gate - poly_gap < bar.x1 {
                return Err(builder.net_error(net, format!("its poly bar crosses a gate of net {other}")));
            }
        }
        for (other, other_bar, _) in &bars {
            if other_bar.x0 - poly_gap < bar.x1 && bar.x0 - poly_gap < other_bar.x1 {
                return Err(builder.net_error(net, format!("its poly bar meets the bar of net {other}")));
            }
        }
        bars.push((net.clone(), bar, column));
    }
    for (row, net, _, rect) in &gates {
        let bar = bars.iter().find(|b| &b.0 == net).unwrap().1;
        let mut poly = *rect;
        match row {
            Row::N => poly.y1 = poly.y1.max(bar.y1),
            Row::P => poly.y0 = poly.y0.min(bar.y0),
        }
        builder.add(Kind::Poly, poly, Some(net));
    }
    let mut npcs: Vec<Rect> = Vec::new();
    for (net, bar, column) in &bars {
        builder.add(Kind::Poly, *bar, Some(net));
        let x = template.column_x(*column);
        builder.add(Kind::Polyc, Rect::centred(x, poly_y, half_cut, half_cut), Some(net));
        builder.add(Kind::Li1, Rect::centred(x, poly_y, half_cut + li_extension, half_cut), Some(net));
        npcs.push(Rect::centred(x, poly_y, half_cut + npc_enclosure, half_cut + npc_enclosure));
    }
    npcs.sort();
    for pair in npcs.windows(2) {
        if pair[1].x0 - pair[0].x1 < npc_gap {
            builder.add(Kind::Npc, Rect::new(pair[0].x0, pair[0].y0, pair[1].x1, pair[1].y1), None);
        }
    }
    let npc_to_contact = builder.rule("licon.4")?;
    for rect in &npcs {
        builder.add(Kind::Npc, *rect, None);
        for shape in builder.shapes.iter().filter(|s| matches!(s.kind, Kind::Ndiffc | Kind::Pdiffc)) {
            let dx = (shape.rect.x0 - rect.x1).max(rect.x0 - shape.rect.x1).max(0);
            let dy = (shape.rect.y0 - rect.y1).max(rect.y0 - shape.rect.y1).max(0);
            if dx * dx + dy * dy < npc_to_contact * npc_to_contact {
                return Err(builder.error(format!("a poly contact's npc comes within licon.4 of the diffusion contact at {}", shape.rect)));
            }
        }
    }

    rails(builder, width, columns)?;
    wells(builder, width, !n_strips.is_empty());

    // routing grid
    let mut grid = Grid::new(columns as i32, template.tracks as i32, &template.met1_off_tracks.iter().map(|t| *t as i32).collect::<Vec<_>>());
    let last_track = template.tracks - 1;
    for column in 0..columns {
        for track in &template.li1_rail_tracks {
            let net = if *track * 2 < template.tracks { &template.ground } else { &template.power };
            grid.own(li1_node(column, *track), net);
        }
    }
    let mut strip_ends: Vec<(String, Node, Rect)> = Vec::new();
    let mut terminals: BTreeMap<String, Vec<Vec<Node>>> = BTreeMap::new();
    for contact in &contact_columns {
        let low = if contact.li1.y0 < 0 { 0 } else { contact.first_track };
        let high = if contact.li1.y1 > template.height { last_track } else { contact.last_track };
        let nodes: Vec<Node> = (low..=high).map(|t| li1_node(contact.column, t)).collect();
        for node in &nodes {
            grid.own(*node, &contact.net);
        }
        for track in contact.first_track..=contact.last_track {
            grid.block(met1_node(contact.column, track));
        }
        for end in [low - 1, high + 1] {
            if end > 0 && end < last_track {
                let node = li1_node(contact.column, end);
                grid.own(node, &contact.net);
                strip_ends.push((contact.net.clone(), node, contact.li1));
            }
        }
        terminals.entry(contact.net.clone()).or_default().push(nodes);
    }
    for (net, _, column) in &bars {
        let node = li1_node(*column, template.poly_track);
        grid.own(node, net);
        grid.block(met1_node(*column, template.poly_track));
        terminals.entry(net.clone()).or_default().push(vec![node]);
    }
    let mut pin_nodes: BTreeMap<String, Vec<Node>> = BTreeMap::new();
    for pin in &source.pins {
        if !subckt.ports.contains(&pin.name) {
            return Err(builder.net_error(&pin.name, "the generator source names a pin that the CDL lacks"));
        }
        if !terminals.contains_key(&pin.name) {
            return Err(builder.net_error(&pin.name, "the pin reaches no device"));
        }
        let nodes: Vec<Node> = (pin.first_track..=pin.last_track).map(|t| li1_node(pin.column, t)).collect();
        for node in &nodes {
            if let Some(oxroute::Obstacle::TakenBy(other)) = grid.obstacle(*node, &pin.name) {
                return Err(builder.net_error(
                    &pin.name,
                    format!("the pin at column {} track {} overlaps net {other}", node.col, node.track),
                ));
            }
            grid.own(*node, &pin.name);
        }
        pin_nodes.insert(pin.name.clone(), nodes);
    }
    for port in &subckt.ports {
        let supply = [&template.power, &template.ground, &template.nwell_pin, &template.substrate_pin].contains(&port);
        if !supply && !pin_nodes.contains_key(port) {
            return Err(builder.net_error(port, "the generator source gives this port no pin"));
        }
    }

    // nets in order: the source's list, else the CDL's ports, then internal nets
    let mut order: Vec<String> = source.route.clone().unwrap_or_default();
    for net in subckt.ports.iter().chain(terminals.keys()) {
        if !order.contains(net) {
            order.push(net.clone());
        }
    }
    let mut requests = Vec::new();
    for net in &order {
        let mut list: Vec<Vec<Node>> = Vec::new();
        if let Some(nodes) = pin_nodes.get(net) {
            list.push(nodes.clone());
        }
        let supply = net == &template.power || net == &template.ground;
        let mut pieces = terminals.get(net).cloned().unwrap_or_default();
        if supply {
            let rail_track = if net == &template.ground { 0 } else { last_track };
            pieces.retain(|nodes| !nodes.iter().any(|n| n.track as i64 == rail_track));
            if pieces.is_empty() {
                continue;
            }
            list.push((0..columns).map(|c| li1_node(c, rail_track)).collect());
        }
        list.extend(pieces);
        if list.len() >= 2 {
            requests.push(NetRequest { name: net.clone(), terminals: list });
        }
    }
    let routed = oxroute::route(&mut grid, &builder.cell, &requests).map_err(|e| GenError {
        cell: e.cell.clone(),
        net: Some(e.net.clone()),
        message: e.message.clone(),
    })?;

    // routed wires
    let half_m1 = builder.rule("m1.1")? / 2;
    let landing_x = half_cut + builder.rule("m1.5")?;
    let landing_y = half_cut + builder.rule("m1.4")?;
    let centre = |node: &Node| (template.column_x(node.col as i64), template.track_y(node.track as i64));
    for net in &routed {
        for connection in &net.connections {
            for node in &connection.path {
                if node.layer == Layer::Li1 {
                    let (x, y) = centre(node);
                    builder.add(Kind::Li1, Rect::centred(x, y, half_li, half_li), Some(&net.name));
                    for (owner, end, strip) in &strip_ends {
                        if owner == &net.name && end == node {
                            builder.add(Kind::Li1, Rect::new(x - half_li, y.min(strip.y0), x + half_li, y.max(strip.y1)), Some(&net.name));
                        }
                    }
                }
            }
            for pair in connection.path.windows(2) {
                let (a, b) = (&pair[0], &pair[1]);
                let ((ax, ay), (bx, by)) = (centre(a), centre(b));
                if a.layer != b.layer {
                    builder.add(Kind::Mcon, Rect::centred(ax, ay, half_cut, half_cut), Some(&net.name));
                    builder.add(Kind::Met1, Rect::centred(ax, ay, landing_x, landing_y), Some(&net.name));
                    builder.add(Kind::Li1, Rect::centred(ax, ay, half_li, half_li), Some(&net.name));
                } else {
                    let (kind, half) = if a.layer == Layer::Li1 { (Kind::Li1, half_li) } else { (Kind::Met1, half_m1) };
                    builder.add(kind, wire((ax, ay), (bx, by), half), Some(&net.name));
                }
            }
        }
    }

    // pins
    let mut pins = Vec::new();
    for spec in &source.pins {
        let x = template.column_x(spec.column);
        let strip = Rect::new(
            x - half_li,
            template.track_y(spec.first_track) - half_li,
            x + half_li,
            template.track_y(spec.last_track) + half_li,
        );
        builder.add(Kind::Li1, strip, Some(&spec.name));
        let middle = (spec.first_track + spec.last_track) / 2;
        let mut shapes: Vec<Rect> = builder
            .shapes
            .iter()
            .filter(|s| s.kind == Kind::Li1 && s.net.as_deref() == Some(spec.name.as_str()))
            .map(|s| s.rect)
            .collect();
        shapes.sort();
        shapes.dedup();
        pins.push(Pin {
            name: spec.name.clone(),
            direction: spec.direction,
            usage: Use::Signal,
            layer: PinLayer::Li1,
            label: Rect::centred(x, template.track_y(middle), half_li, half_li),
            shapes,
            abutment: false,
        });
    }
    let metal_of_pins: BTreeSet<&str> = source.pins.iter().map(|p| p.name.as_str()).collect();
    let mut obstructions: Vec<(PinLayer, Rect)> = Vec::new();
    for shape in &builder.shapes {
        let in_pin = shape.net.as_deref().map(|n| metal_of_pins.contains(n)).unwrap_or(false);
        match shape.kind {
            Kind::Li1 if !in_pin => obstructions.push((PinLayer::Li1, shape.rect)),
            Kind::Met1 => {
                let rail = shape.net.as_deref() == Some(template.power.as_str()) || shape.net.as_deref() == Some(template.ground.as_str());
                if !rail {
                    obstructions.push((PinLayer::Met1, shape.rect));
                }
            }
            _ => {}
        }
    }
    obstructions.sort_by_key(|(layer, rect)| (*layer as u8, *rect));
    obstructions.dedup();

    let mut all_pins = Vec::new();
    for port in &subckt.ports {
        if let Some(pin) = pins.iter().find(|p| &p.name == port) {
            all_pins.push(pin.clone());
        } else if port == &template.power || port == &template.ground {
            all_pins.extend(rail_pins(builder, width).into_iter().filter(|p| &p.name == port));
        } else if port == &template.nwell_pin {
            let overhang = template.nwell_overhang;
            let well = Rect::new(-overhang, template.well_edge, width + overhang, template.height + overhang);
            all_pins.push(Pin {
                name: port.clone(),
                direction: Direction::Inout,
                usage: Use::Power,
                layer: PinLayer::Nwell,
                label: Rect::centred(template.column_x(0), template.height - template.track_pitch / 2, half_cut, half_cut),
                shapes: vec![well],
                abutment: false,
            });
        } else if port == &template.substrate_pin {
            let substrate = Rect::new(0, 0, width, template.well_edge);
            all_pins.push(Pin {
                name: port.clone(),
                direction: Direction::Inout,
                usage: Use::Ground,
                layer: PinLayer::Pwell,
                label: Rect::centred(template.column_x(0), template.track_pitch / 2, half_cut, half_cut),
                shapes: vec![substrate],
                abutment: false,
            });
        }
    }

    let layout = Layout {
        name: builder.cell.clone(),
        class: CellClass::Core,
        width,
        height: template.height,
        site: template.site.clone(),
        shapes: std::mem::take(&mut builder.shapes),
        pins: all_pins,
        obstructions,
        command: command.to_string(),
    };
    Ok((layout, routed))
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
    fn wires_cover_both_ends_either_way() {
        let expected = Rect::new(1540, 2140, 2140, 2280);
        assert_eq!(wire((1610, 2210), (2070, 2210), 70), expected);
        assert_eq!(wire((2070, 2210), (1610, 2210), 70), expected);
        let upward = Rect::new(145, 425, 315, 935);
        assert_eq!(wire((230, 510), (230, 850), 85), upward);
        assert_eq!(wire((230, 850), (230, 510), 85), upward);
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
