use crate::geom::{Direction, Kind, Pin, PinLayer, Rect, Use};

use super::{Builder, GenError};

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
