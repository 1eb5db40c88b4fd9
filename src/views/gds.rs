use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStrans, GdsStructRef, GdsTextElem, GdsUnits};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};

fn point(x: i64, y: i64) -> Result<GdsPoint> {
    let x = i32::try_from(x).map_err(|_| Error::Invalid(format!("x = {x} nm does not fit GDS")))?;
    let y = i32::try_from(y).map_err(|_| Error::Invalid(format!("y = {y} nm does not fit GDS")))?;
    Ok(GdsPoint::new(x, y))
}

fn boundary(layer: i16, datatype: i16, r: &Rect) -> Result<GdsElement> {
    let xy = vec![point(r.x0, r.y0)?, point(r.x1, r.y0)?, point(r.x1, r.y1)?, point(r.x0, r.y1)?, point(r.x0, r.y0)?];
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }))
}

fn text(layer: i16, texttype: i16, string: &str, x: i64, y: i64) -> Result<GdsElement> {
    Ok(GdsElement::GdsTextElem(GdsTextElem { string: string.to_string(), layer, texttype, xy: point(x, y)?, ..Default::default() }))
}

fn elements(drawing: &Drawing) -> Result<Vec<GdsElement>> {
    let mut elems = Vec::new();
    for (layer, r) in &drawing.shapes {
        if r.width() <= 0 || r.height() <= 0 {
            return Err(Error::Invalid(format!("empty rectangle on {}/{}: {r:?}", layer.layer, layer.datatype)));
        }
        elems.push(boundary(layer.layer, layer.datatype, r)?);
    }
    for label in &drawing.labels {
        elems.push(text(label.layer.layer, label.layer.datatype, &label.text, label.x, label.y)?);
    }
    Ok(elems)
}

fn add(cell: &Cell, structs: &mut Vec<GdsStruct>) -> Result<()> {
    for instance in &cell.instances {
        if !structs.iter().any(|s| s.name == instance.cell.name) {
            add(&instance.cell, structs)?;
        }
    }
    let mut strukt = GdsStruct::new(cell.name.clone());
    strukt.elems = elements(&cell.drawing)?;
    for port in &cell.ports {
        let first = port.shapes.first().ok_or_else(|| Error::Invalid(format!("port {} has no shape", port.name)))?;
        for shape in &port.shapes {
            strukt.elems.push(boundary(shape.pin.layer, shape.pin.datatype, &shape.rect)?);
        }
        let (x, y) = first.rect.centre();
        strukt.elems.push(text(first.text.layer, first.text.datatype, &port.name, x, y)?);
    }
    for instance in &cell.instances {
        strukt.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: point(instance.x, instance.y)?,
            strans: instance.flipped.then(|| GdsStrans { reflected: true, ..Default::default() }),
            ..Default::default()
        }));
    }
    structs.push(strukt);
    Ok(())
}

pub fn write(cell: &Cell) -> Result<Vec<u8>> {
    let mut library = GdsLibrary::new("gaugecells");
    library.units = GdsUnits::new(1e-3, 1e-9);
    add(cell, &mut library.structs)?;
    // one fixed date, so that two builds of a cell give the same bytes
    library.set_all_dates(GdsDateTime { year: 70, month: 1, day: 1, hour: 0, minute: 0, second: 0 });
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| Error::Invalid(format!("GDS of {}: {e:?}", cell.name)))?;
    Ok(bytes)
}
