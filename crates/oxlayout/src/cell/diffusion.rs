use crate::geom::{Kind, Rect};

use super::chain::{Finger, Placement};
use super::rows::RowLimits;
use super::{Builder, GenError, Row};

/// A column of diffusion contacts and the li1 over them.
#[derive(Clone, Debug)]
pub(crate) struct ContactColumn {
    pub net: String,
    pub column: i64,
    pub first_track: i64,
    pub last_track: i64,
    pub li1: Rect,
    /// a supply column's narrow li1 on to its rail, so that a gate contact fits beside it
    pub rail: Option<Rect>,
}

/// One finger's gate: its centre, the column left of it, its channel and its poly with the
/// end caps.
#[derive(Clone, Debug)]
pub(crate) struct Gate {
    pub row: Row,
    pub net: String,
    pub x: i64,
    pub column: i64,
    pub channel: Rect,
    pub poly: Rect,
}

pub(crate) struct Drawn {
    pub contacts: Vec<ContactColumn>,
    pub gates: Vec<Gate>,
    pub diffusion: Vec<(Row, Rect)>,
    pub cuts: Vec<Rect>,
}

/// Where a row's fingers stand: against the middle of the cell, or against their rail, which
/// shortens the supply link and leaves the middle to gate contacts and wires.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) enum Align {
    Middle,
    Rail,
}

/// A finger's diffusion from bottom to top. One too narrow to take a contact on a track where
/// it stands moves towards the other side until a track's contact fits.
fn span(builder: &Builder, limits: &RowLimits, row: Row, finger: &Finger, align: Align) -> Result<(i64, i64), GenError> {
    let template = &builder.rules.template;
    let margin = limits.half_cut + limits.diff_end_enclosure;
    let fits =
        |low: i64, high: i64| (0..template.tracks).any(|t| template.track_y(t) - margin >= low && template.track_y(t) + margin <= high);
    let (mut low, mut high) = match (row, align) {
        (Row::N, Align::Middle) => (limits.n_top - finger.width, limits.n_top),
        (Row::P, Align::Middle) => (limits.p_bottom, limits.p_bottom + finger.width),
        (Row::N, Align::Rail) => (limits.n_floor, limits.n_floor + finger.width),
        (Row::P, Align::Rail) => (limits.p_ceiling - finger.width, limits.p_ceiling),
    };
    if !fits(low, high) {
        // the first track whose contact fits, looking away from where the finger stands
        let towards_top = (row == Row::N) == (align == Align::Middle);
        let mut tracks: Vec<i64> = (0..template.tracks).collect();
        if towards_top {
            tracks.reverse();
        }
        let track = tracks.into_iter().find(|t| {
            let y = template.track_y(*t);
            match (row, align) {
                (Row::N, Align::Middle) => y + margin <= limits.n_top,
                (Row::P, Align::Middle) => y - margin >= limits.p_bottom,
                (Row::N, Align::Rail) => y - margin >= limits.n_floor,
                (Row::P, Align::Rail) => y + margin <= limits.p_ceiling,
            }
        });
        if let Some(t) = track {
            let y = template.track_y(t);
            if towards_top {
                high = y + margin;
                low = high - finger.width;
            } else {
                low = y - margin;
                high = low + finger.width;
            }
        }
    }
    let outside = match row {
        Row::N => low < limits.n_floor || high > limits.n_top,
        Row::P => high > limits.p_ceiling || low < limits.p_bottom,
    };
    if outside {
        return Err(builder.error(format!(
            "device {}: finger width {} um does not fit the row, which holds {} um",
            finger.device,
            finger.width as f64 / 1000.0,
            limits.room(row) as f64 / 1000.0
        )));
    }
    Ok((low, high))
}

/// Draws every strip's diffusion, gates and contact columns.
pub(crate) fn draw(builder: &mut Builder, limits: &RowLimits, placement: &Placement, align: Align) -> Result<Drawn, GenError> {
    let template = builder.rules.template.clone();
    let pitch = template.column_pitch;
    let (half_cut, half_gate) = (limits.half_cut, limits.half_gate);
    let mut contacts: Vec<ContactColumn> = Vec::new();
    let mut gates: Vec<Gate> = Vec::new();
    let mut diffusion = Vec::new();
    let mut cuts = Vec::new();
    for (row, strips) in placement.rows() {
        for strip in strips.iter() {
            for (index, finger) in strip.fingers.iter().enumerate() {
                let column = strip.first_column + index as i64;
                let (low, high) = span(builder, limits, row, finger, align)?;
                let diff =
                    Rect::new(template.column_x(column) - limits.overhang, low, template.column_x(column + 1) + limits.overhang, high);
                builder.add(if row == Row::N { Kind::Ndiff } else { Kind::Pdiff }, diff, None);
                diffusion.push((row, diff));
                let x = template.column_x(column) + pitch / 2;
                let channel = Rect::new(x - half_gate, low, x + half_gate, high);
                builder.add(if row == Row::N { Kind::Ngate } else { Kind::Pgate }, channel, Some(&finger.gate));
                let poly = Rect::new(x - half_gate, low - limits.endcap, x + half_gate, high + limits.endcap);
                gates.push(Gate { row, net: finger.gate.clone(), x, column, channel, poly });
            }
            for (index, net) in strip.nets.iter().enumerate() {
                if !strip.contacted[index] {
                    continue;
                }
                let column = strip.first_column + index as i64;
                let touching: Vec<&Finger> =
                    [index.checked_sub(1), Some(index)].into_iter().flatten().filter_map(|i| strip.fingers.get(i)).collect();
                let mut low = i64::MIN;
                let mut high = i64::MAX;
                for finger in &touching {
                    let (a, b) = span(builder, limits, row, finger, align)?;
                    low = low.max(a);
                    high = high.min(b);
                }
                let tracks: Vec<i64> = (0..template.tracks)
                    .filter(|t| {
                        let y = template.track_y(*t);
                        y - half_cut - limits.diff_end_enclosure >= low && y + half_cut + limits.diff_end_enclosure <= high
                    })
                    .collect();
                let (Some(first), Some(last)) = (tracks.first(), tracks.last()) else {
                    return Err(builder
                        .error(format!("device {}: the diffusion at column {column} takes no contact on a track", touching[0].device)));
                };
                let x = template.column_x(column);
                let cut_kind = if row == Row::N { Kind::Ndiffc } else { Kind::Pdiffc };
                for track in &tracks {
                    let cut = Rect::centred(x, template.track_y(*track), half_cut, half_cut);
                    builder.add(cut_kind, cut, Some(net));
                    cuts.push(cut);
                }
                let li1 = Rect::new(
                    x - limits.half_strip,
                    template.track_y(*first) - half_cut - limits.li_extension,
                    x + limits.half_strip,
                    template.track_y(*last) + half_cut + limits.li_extension,
                );
                builder.add(Kind::Li1, li1, Some(net));
                let rail = if row == Row::N && *net == template.ground {
                    Some(Rect::new(x - limits.half_li, -limits.half_li, x + limits.half_li, li1.y0))
                } else if row == Row::P && *net == template.power {
                    Some(Rect::new(x - limits.half_li, li1.y1, x + limits.half_li, template.height + limits.half_li))
                } else {
                    None
                };
                if let Some(link) = rail {
                    builder.add(Kind::Li1, link, Some(net));
                }
                contacts.push(ContactColumn { net: net.clone(), column, first_track: *first, last_track: *last, li1, rail });
            }
        }
    }
    Ok(Drawn { contacts, gates, diffusion, cuts })
}
