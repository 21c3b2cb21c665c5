use crate::geom::{Kind, Rect};
use crate::source::Source;

use super::diffusion::Gate;
use super::rows::RowLimits;
use super::{Builder, GenError, Row};

/// A gate net's poly bar between the rows and the contact on it.
#[derive(Clone, Debug)]
pub(crate) struct PolyContact {
    pub net: String,
    pub bar: Rect,
    pub column: i64,
}

/// Joins the gates of each net with one bar on the poly track and puts a contact on it.
pub(crate) fn draw(
    builder: &mut Builder,
    source: &Source,
    limits: &RowLimits,
    gates: &[Gate],
    columns: i64,
) -> Result<Vec<PolyContact>, GenError> {
    let template = builder.rules.template.clone();
    let pitch = template.column_pitch;
    let (half_cut, half_gate, poly_gap, poly_y, pad) = (limits.half_cut, limits.half_gate, limits.poly_gap, limits.poly_y, limits.pad);

    let mut gate_nets: Vec<String> = Vec::new();
    for gate in gates {
        if !gate_nets.contains(&gate.net) {
            gate_nets.push(gate.net.clone());
        }
    }
    let mut bars: Vec<PolyContact> = Vec::new();
    for net in &gate_nets {
        let xs: Vec<i64> = gates.iter().filter(|g| &g.net == net).map(|g| g.x).collect();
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
        for other in gates {
            if &other.net != net && other.x + half_gate + poly_gap > bar.x0 && other.x - half_gate - poly_gap < bar.x1 {
                return Err(builder.net_error(net, format!("its poly bar crosses a gate of net {}", other.net)));
            }
        }
        for other in &bars {
            if other.bar.x0 - poly_gap < bar.x1 && bar.x0 - poly_gap < other.bar.x1 {
                return Err(builder.net_error(net, format!("its poly bar meets the bar of net {}", other.net)));
            }
        }
        bars.push(PolyContact { net: net.clone(), bar, column });
    }
    for gate in gates {
        let bar = bars.iter().find(|b| b.net == gate.net).unwrap().bar;
        let mut poly = gate.poly;
        match gate.row {
            Row::N => poly.y1 = poly.y1.max(bar.y1),
            Row::P => poly.y0 = poly.y0.min(bar.y0),
        }
        builder.add(Kind::Poly, poly, Some(&gate.net));
    }
    let mut npcs: Vec<Rect> = Vec::new();
    for contact in &bars {
        builder.add(Kind::Poly, contact.bar, Some(&contact.net));
        let x = template.column_x(contact.column);
        builder.add(Kind::Polyc, Rect::centred(x, poly_y, half_cut, half_cut), Some(&contact.net));
        builder.add(Kind::Li1, Rect::centred(x, poly_y, half_cut + limits.li_extension, half_cut), Some(&contact.net));
        npcs.push(Rect::centred(x, poly_y, half_cut + limits.npc_enclosure, half_cut + limits.npc_enclosure));
    }
    npcs.sort();
    for pair in npcs.windows(2) {
        if pair[1].x0 - pair[0].x1 < limits.npc_gap {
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
    Ok(bars)
}
