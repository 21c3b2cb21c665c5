use crate::geom::{apart, Direction, Kind, Pin, PinLayer, Rect, Use};

use super::diffusion::ContactColumn;
use super::{Builder, GenError};

/// Widens each supply column's link to its rail to the full width of its contact li1 on each
/// side that stays li.3 clear of other nets, and adds an mcon where the link meets the met1
/// rail. Links are drawn narrow until the gate contacts and wires are placed, so that those
/// find room beside them.
pub(crate) fn widen_links(builder: &mut Builder, contacts: &[ContactColumn], half_strip: i64) -> Result<(), GenError> {
    let template = builder.rules.template.clone();
    let li_gap = builder.rule("li.3")?;
    let half_cut = builder.rule("ct.1")? / 2;
    let cut_gap = builder.rule("ct.2")?;
    let inside = template.rail_width / 2 - builder.rule("m1.4")? - half_cut;
    for contact in contacts {
        let Some(link) = contact.rail else { continue };
        let x = template.column_x(contact.column);
        let sides = [Rect::new(x - half_strip, link.y0, link.x0, link.y1), Rect::new(link.x1, link.y0, x + half_strip, link.y1)];
        for side in sides {
            let clear = builder
                .shapes
                .iter()
                .filter(|s| s.kind == Kind::Li1 && s.net.as_deref() != Some(contact.net.as_str()))
                .all(|s| apart(&s.rect, &side, li_gap));
            if clear {
                builder.add(Kind::Li1, side, Some(&contact.net));
            }
        }

        // the mcon as far into the rail as m1.4 lets it; the link and its contact column's li1
        // are one piece of li1, which must hold it, and ct.2 keeps it off the rail's own mcons
        let y = if link.y0 < 0 { inside } else { template.height - inside };
        let cut = Rect::centred(x, y, half_cut, half_cut);
        let li1 = Rect::new(link.x0, link.y0.min(contact.li1.y0), link.x1, link.y1.max(contact.li1.y1));
        let clear = builder.shapes.iter().filter(|s| s.kind == Kind::Mcon).all(|s| apart(&s.rect, &cut, cut_gap));
        if li1.contains(&cut) && clear {
            builder.add(Kind::Mcon, cut, Some(&contact.net));
        }
    }
    Ok(())
}

/// The met1 rails on the top and bottom edges, li1 under them, and an mcon on every column.
pub(crate) fn rails(builder: &mut Builder, width: i64, columns: i64) -> Result<(), GenError> {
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

pub(crate) fn wells(builder: &mut Builder, width: i64, lvtn: bool) {
    let template = &builder.rules.template;
    let (height, edge, overhang) = (template.height, template.well_edge, template.nwell_overhang);
    let band = template.implant_band;
    builder.add(Kind::Nwell, Rect::new(-overhang, edge, width + overhang, height + overhang), None);
    builder.add(Kind::Pwell, Rect::new(0, 0, width, edge), None);

    // implants run past the rails into the mirrored rows
    builder.add(Kind::Nsdm, Rect::new(0, -band, width, edge), None);
    builder.add(Kind::Psdm, Rect::new(0, edge, width, height + band), None);
    if lvtn {
        builder.add(Kind::Lvtn, Rect::new(0, -band, width, edge), None);
    }

    builder.add(Kind::AreaSc, Rect::new(0, 0, width, height), None);
    builder.add(Kind::Boundary, Rect::new(0, 0, width, height), None);
}

pub(crate) fn rail_pins(builder: &Builder, width: i64) -> Vec<Pin> {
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

#[cfg(test)]
mod tests {
    use super::*;

    fn rules() -> oxrules::Rules {
        oxrules::Rules::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../rules/sky130_ox16.toml")).unwrap()
    }

    /// A VGND contact column on column 2 with its narrow link to the rail.
    fn ground_column(rules: &oxrules::Rules) -> (i64, ContactColumn) {
        let x = rules.template.column_x(2);
        let li1 = Rect::new(x - 145, 345, x + 145, 1355);
        let link = Rect::new(x - 85, -85, x + 85, li1.y0);
        (x, ContactColumn { net: "VGND".into(), column: 2, first_track: 1, last_track: 3, li1, rail: Some(link) })
    }

    #[test]
    fn a_supply_link_widens_where_it_is_clear_and_meets_the_rail_through_an_mcon() {
        let rules = rules();
        let mut builder = Builder { rules: &rules, cell: "link".into(), shapes: Vec::new() };
        let (x, contact) = ground_column(&rules);
        // a gate contact's li1 pad of another net on column 1, li.3 clear of the narrow link but
        // not of a wide one
        builder.add(Kind::Li1, Rect::centred(x - 460, 170, 165, 85), Some("A"));
        widen_links(&mut builder, &[contact], 145).unwrap();

        let added: Vec<&crate::geom::Shape> = builder.shapes.iter().filter(|s| s.net.as_deref() == Some("VGND")).collect();
        let li: Vec<Rect> = added.iter().filter(|s| s.kind == Kind::Li1).map(|s| s.rect).collect();
        assert_eq!(li, [Rect::new(x + 85, -85, x + 145, 345)], "only the side away from net A widens");
        let cuts: Vec<Rect> = added.iter().filter(|s| s.kind == Kind::Mcon).map(|s| s.rect).collect();
        assert_eq!(cuts, [Rect::centred(x, 365, 85, 85)]);
    }

    #[test]
    fn a_link_with_no_room_keeps_its_width() {
        let rules = rules();
        let mut builder = Builder { rules: &rules, cell: "link".into(), shapes: Vec::new() };
        let (x, contact) = ground_column(&rules);
        for side in [-460, 460] {
            builder.add(Kind::Li1, Rect::centred(x + side, 170, 165, 85), Some("A"));
        }
        widen_links(&mut builder, &[contact], 145).unwrap();
        assert!(!builder.shapes.iter().any(|s| s.kind == Kind::Li1 && s.net.as_deref() == Some("VGND")));
    }
}
