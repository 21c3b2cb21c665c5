use std::collections::BTreeSet;

use crate::cdl::Subckt;
use crate::geom::{CellClass, Kind, Layout, PinLayer, Rect};

use super::frame::{rail_pins, rails};
use super::{Builder, GenError};

pub(crate) fn draw(builder: &mut Builder, subckt: &Subckt, command: &str) -> Result<Layout, GenError> {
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
