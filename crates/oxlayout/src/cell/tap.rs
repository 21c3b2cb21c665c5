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
        return Err(builder.error(format!("a tap has exactly the ports {} and {} and no devices", template.ground, template.power)));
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

    // Rail bands as in the logic cells, so that a tap meets its neighbours and the mirrored
    // row with the same implant. Over another tap a band stands alone, so it is kept one
    // implant width tall, and it reaches at least as far in as the facing row's band.
    let band = template.implant_band;
    let ground_band = band.max(builder.rule("nsd.1")? - band);
    let power_band = band.max(builder.rule("psd.1")? - band);
    builder.add(Kind::Nsdm, Rect::new(0, -band, width, ground_band), None);
    builder.add(Kind::Psdm, Rect::new(0, height - power_band, width, height + band), None);

    // Each tap starts next to its rail and moves in by whole tracks until its implant
    // encloses it clear of the band. The implants stop one implant spacing short of the
    // well edge, where the neighbours' implants of the same type begin.
    let last = template.tracks - 1;
    let cuts = |first: i64| (template.track_y(first) - half_cut, template.track_y(first + 1) + half_cut);
    let p_enclosure = builder.rule("psd.5a")?;
    let n_enclosure = builder.rule("nsd.5a")?;
    let mut p_first = 1;
    while cuts(p_first).0 - enclosure - p_enclosure < ground_band && p_first + 2 < last {
        p_first += 1;
    }
    let mut n_first = last - 2;
    while cuts(n_first).1 + enclosure + n_enclosure > height - power_band && n_first > 1 {
        n_first -= 1;
    }

    let taps =
        [(Kind::Ptap, Kind::Ptapc, Kind::Psdm, &template.ground, p_first), (Kind::Ntap, Kind::Ntapc, Kind::Nsdm, &template.power, n_first)];
    for (tap_kind, cut_kind, implant, net, first) in taps {
        let tracks = [first, first + 1];
        let (low, high) = cuts(first);
        let tap_rect = Rect::new(x - half_cut, low - enclosure, x + half_cut, high + enclosure);
        builder.add(tap_kind, tap_rect, Some(net));
        for track in tracks {
            builder.add(cut_kind, Rect::centred(x, template.track_y(track), half_cut, half_cut), Some(net));
        }
        let place = format!("on tracks {} and {}", tracks[0], tracks[1]);
        if tap_kind == Kind::Ptap {
            let top = template.well_edge - implant_gap;
            if tap_rect.y0 - p_enclosure < ground_band || tap_rect.y1 + p_enclosure > top {
                return Err(builder.error(format!("the p tap {place} breaks psd.5a between the rail band and the well edge")));
            }
            if tap_rect.y1 + well_gap > template.well_edge {
                return Err(builder.error(format!("the p tap {place} breaks difftap.11 at the well edge")));
            }
            builder.add(implant, Rect::new(0, ground_band, width, top), None);
            builder.add(Kind::Li1, Rect::new(x - half_li, -half_li, x + half_li, high + li_extension), Some(net));
        } else {
            let bottom = template.well_edge + implant_gap;
            if tap_rect.y0 - n_enclosure < bottom || tap_rect.y1 + n_enclosure > height - power_band {
                return Err(builder.error(format!("the n tap {place} breaks nsd.5a between the well edge and the rail band")));
            }
            if tap_rect.y1 + well_enclosure > height {
                return Err(builder.error(format!("the n tap {place} breaks difftap.10 inside the well")));
            }
            builder.add(implant, Rect::new(0, bottom, width, height - power_band), None);
            builder.add(Kind::Li1, Rect::new(x - half_li, low - li_extension, x + half_li, height + half_li), Some(net));
        }
    }

    let obstructions = builder.shapes.iter().filter(|shape| shape.kind == Kind::Li1).map(|shape| (PinLayer::Li1, shape.rect)).collect();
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
