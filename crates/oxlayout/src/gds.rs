use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use oxrules::{Rules, RulesError};

use crate::geom::{Kind, Layout, PinLayer, Rect};

fn gds_layer(rules: &Rules, kind: Kind) -> Result<Option<(i16, i16)>, RulesError> {
    let name = match kind {
        Kind::Nwell => "nwell",
        Kind::Ndiff | Kind::Pdiff => "diff",
        Kind::Ntap | Kind::Ptap => "tap",
        Kind::Poly => "poly",
        Kind::Ndiffc | Kind::Pdiffc | Kind::Ntapc | Kind::Ptapc | Kind::Polyc => "licon",
        Kind::Li1 => "li1",
        Kind::Mcon => "mcon",
        Kind::Met1 => "met1",
        Kind::Nsdm => "nsdm",
        Kind::Psdm => "psdm",
        Kind::Lvtn => "lvtn",
        Kind::Npc => "npc",
        Kind::AreaSc => "areaid_sc",
        Kind::Boundary => "boundary",
        // gates lie inside diffusion and poly; the substrate is not drawn
        Kind::Ngate | Kind::Pgate | Kind::Pwell => return Ok(None),
    };
    rules.layer(name).map(Some)
}

fn pin_layers(rules: &Rules, layer: PinLayer) -> Result<((i16, i16), (i16, i16)), RulesError> {
    let (label, pin) = match layer {
        PinLayer::Li1 => ("li1_label", "li1_pin"),
        PinLayer::Met1 => ("met1_label", "met1_pin"),
        PinLayer::Nwell => ("nwell_label", "nwell_pin"),
        PinLayer::Pwell => ("pwell_label", "pwell_pin"),
    };
    Ok((rules.layer(label)?, rules.layer(pin)?))
}

fn boundary((layer, datatype): (i16, i16), rect: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (rect.x0 as i32, rect.y0 as i32, rect.x1 as i32, rect.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

/// The cell as a GDS library of one structure, 1 nm database unit. Dates are fixed so
/// that the same source gives the same bytes.
pub fn library(rules: &Rules, layout: &Layout) -> Result<GdsLibrary, RulesError> {
    let epoch = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    let dates = GdsDateTimes { modified: epoch, accessed: epoch };
    let mut cell = GdsStruct::new(layout.name.clone());
    cell.dates = dates.clone();
    for shape in &layout.shapes {
        if let Some(layer) = gds_layer(rules, shape.kind)? {
            cell.elems.push(boundary(layer, &shape.rect));
        }
    }
    for pin in &layout.pins {
        let ((label_layer, label_type), pin_layer) = pin_layers(rules, pin.layer)?;
        cell.elems.push(boundary(pin_layer, &pin.label));
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: label_layer,
            texttype: label_type,
            xy: GdsPoint::new(((pin.label.x0 + pin.label.x1) / 2) as i32, ((pin.label.y0 + pin.label.y1) / 2) as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("oxcade");
    library.dates = dates;
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    Ok(library)
}
