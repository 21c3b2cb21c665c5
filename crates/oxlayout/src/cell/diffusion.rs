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

/// A finger sits against the middle of the cell. One too narrow to take a contact on a track
/// there moves out until a track's contact fits.
fn span(builder: &Builder, limits: &RowLimits, row: Row, finger: &Finger) -> Result<(i64, i64), GenError> {
    let template = &builder.rules.template;
    let margin = limits.half_cut + limits.diff_end_enclosure;
    let fits =
        |low: i64, high: i64| (0..template.tracks).any(|t| template.track_y(t) - margin >= low && template.track_y(t) + margin <= high);
    let (n_top, p_bottom) = (limits.n_top, limits.p_bottom);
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
    if low < limits.n_floor && row == Row::N || high > limits.p_ceiling && row == Row::P {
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
pub(crate) fn draw(builder: &mut Builder, limits: &RowLimits, placement: &Placement) -> Result<Drawn, GenError> {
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
                let (low, high) = span(builder, limits, row, finger)?;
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
                    let (a, b) = span(builder, limits, row, finger)?;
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
