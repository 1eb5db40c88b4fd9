use lef21::{
    LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPoint, LefPort, LefShape,
};
use rust_decimal::Decimal;

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::tech::GdsLayer;

fn decimal(nm: i64) -> Decimal {
    Decimal::new(nm, 3).normalize()
}

fn shape(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(r.x0), decimal(r.y0)),
        LefPoint::new(decimal(r.x1), decimal(r.y1)),
    ))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(shape).collect(),
        ..Default::default()
    }
}

/// Pins on their labelled metal, and every other shape of the given metal layers as obstruction.
pub fn write(cell: &Cell, metal: &[(String, GdsLayer)]) -> Result<String> {
    let flat = cell.flat();
    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(0, 0)), orient: None });
    lef_macro.origin = Some(LefPoint::new(0, 0));
    lef_macro.size = Some((decimal(cell.boundary.width()), decimal(cell.boundary.height())));
    for port in &cell.ports {
        let mut pin = LefPin::default();
        pin.name = port.name.clone();
        pin.direction = Some(LefPinDirection::Inout);
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for (name, _) in metal {
            let rects: Vec<Rect> = port.shapes.iter().filter(|s| &s.layer == name).map(|s| s.rect).collect();
            if !rects.is_empty() {
                layers.push(layer(name, &rects));
            }
        }
        if layers.len() != port.shapes.iter().map(|s| &s.layer).collect::<std::collections::BTreeSet<_>>().len() {
            return Err(Error::Invalid(format!("port {} of {} is on a layer the LEF does not know", port.name, cell.name)));
        }
        pin.ports = vec![LefPort { class: None, layers }];
        lef_macro.pins.push(pin);
    }
    for (name, gds) in metal {
        let pinned: Vec<&Rect> =
            cell.ports.iter().flat_map(|p| p.shapes.iter()).filter(|s| &s.layer == name).map(|s| &s.rect).collect();
        let mut rest: Vec<Rect> = flat.on(*gds).filter(|r| !pinned.contains(r)).copied().collect();
        rest.sort();
        rest.dedup();
        if !rest.is_empty() {
            lef_macro.obs.push(layer(name, &rest));
        }
    }
    let mut library = LefLibrary::new();
    library.version = Some(Decimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.macros.push(lef_macro);
    library.to_string().map_err(|e| Error::Invalid(format!("LEF of {}: {e:?}", cell.name)))
}
