use std::collections::BTreeMap;

use crate::cell::{check_name, Cell, Instance, Port};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mos::{Mos, MosCore, MosKind};
use crate::ring::RingDrawing;
use crate::row::{self, Rules};
use crate::stack::row_spacing;
use crate::tech::Tech;
use crate::unit::{BareUnit, UnitMos};
use crate::unitrow::{track_pitch, track_width};

/// One transistor of a block: a unit of the library and its drain, gate and source nets.
/// Its bulk is the block's ground for nmos and its supply for pmos.
#[derive(Debug, Clone, PartialEq)]
pub struct Part {
    pub name: String,
    pub mos: Mos,
    pub dummies: u32,
    pub nets: [String; 3],
}

impl Part {
    pub fn new(name: &str, mos: &Mos, nets: [&str; 3]) -> Part {
        Part { name: name.to_string(), mos: mos.clone(), dummies: 1, nets: nets.map(String::from) }
    }
}

/// A place in the block: an nmos part in the lower row with the pmos part above it. Pins of one
/// net in both parts of a slot join by one straight column.
#[derive(Debug, Clone, PartialEq)]
pub struct Slot {
    pub lower: Option<Part>,
    pub upper: Option<Part>,
}

impl Slot {
    pub fn pair(lower: Part, upper: Part) -> Slot {
        Slot { lower: Some(lower), upper: Some(upper) }
    }

    pub fn lower(part: Part) -> Slot {
        Slot { lower: Some(part), upper: None }
    }

    pub fn upper(part: Part) -> Slot {
        Slot { lower: None, upper: Some(part) }
    }
}

/// What a block's layout must offer: its ports in order, its rails, the nets whose channel
/// tracks run across the whole cell so that blocks placed side by side join them, and the order
/// of the tracks from the bottom for the nets named.
pub struct Plan<'a> {
    pub ports: &'a [&'a str],
    pub supply: &'a str,
    pub ground: &'a str,
    pub through: &'a [&'a str],
    pub order: &'a [&'a str],
}

/// A pin on a part's Metal1 bus, in block coordinates before the upper row is raised.
struct Pin {
    metal: Rect,
    upper: bool,
    net: String,
    slot: usize,
}

/// A Via1 in a horizontal Metal1 bus one contact high, with its endcaps left and right.
fn via_in_bus(rules: &Rules, cx: i64, cy: i64) -> (Rect, Rect) {
    let (via, _) = rules.via(cx, cy);
    (via, Rect::new(via.x0 - rules.via_endcap, via.y0 - rules.via_side, via.x1 + rules.via_endcap, via.y1 + rules.via_side))
}

/// Column centres for the given (x0, x1) ranges, taken earliest-deadline first on the grid. Two
/// columns stand at least `pitch` apart unless their (y0, y1) spans keep `space` between them.
/// None where the ranges leave no room.
fn columns(ranges: &[(i64, i64)], spans: &[(i64, i64)], pitch: i64, space: i64, grid: i64) -> Option<Vec<i64>> {
    let mut order: Vec<usize> = (0..ranges.len()).collect();
    order.sort_by_key(|&k| (ranges[k].1, ranges[k].0, k));
    let mut placed: Vec<usize> = Vec::new();
    let mut centres = vec![0; ranges.len()];
    let up = |v: i64| (v + grid - 1).div_euclid(grid) * grid;
    let apart = |a: (i64, i64), b: (i64, i64)| a.1 + space <= b.0 || b.1 + space <= a.0;
    for k in order {
        let (lo, hi) = ranges[k];
        let mut x = up(lo);
        loop {
            let blocking = placed.iter().filter(|&&j| (centres[j] - x).abs() < pitch && !apart(spans[j], spans[k])).map(|&j| centres[j]).max();
            match blocking {
                Some(b) => x = up(b + pitch),
                None => break,
            }
        }
        if x > hi {
            return None;
        }
        centres[k] = x;
        placed.push(k);
    }
    Some(centres)
}

/// Track heights as near as may be to the wanted ones, in the given order from the bottom, at
/// least `pitch` apart and within [low, high]: the least-squares isotonic fit of the wanted heights
/// less each track's pitch offset, by pooling adjacent violators.
fn track_places(wanted: &[i64], pitch: i64, low: i64, high: i64, grid: i64) -> Vec<i64> {
    let n = wanted.len() as i64;
    let mut blocks: Vec<(f64, usize)> = Vec::new();
    for (t, &w) in wanted.iter().enumerate() {
        blocks.push(((w - t as i64 * pitch) as f64, 1));
        while blocks.len() > 1 && blocks[blocks.len() - 2].0 > blocks[blocks.len() - 1].0 {
            let (b, nb) = blocks.pop().unwrap_or((0.0, 0));
            let (a, na) = blocks.pop().unwrap_or((0.0, 0));
            blocks.push(((a * na as f64 + b * nb as f64) / (na + nb) as f64, na + nb));
        }
    }
    let top = (high - (n - 1).max(0) * pitch).max(low);
    let up = |v: i64| (v + grid - 1).div_euclid(grid) * grid;
    let mut places = Vec::new();
    for (value, count) in blocks {
        let base = up((value.round() as i64).clamp(low, top));
        for _ in 0..count {
            let t = places.len() as i64;
            places.push(base + t * pitch);
        }
    }
    places
}

/// A row of parts of one kind in one guard ring.
struct Row {
    cell: Cell,
    dx: i64,
    dy: i64,
    ring: RingDrawing,
    /// each part's slot, its bare unit, and its place in the row's own coordinates
    parts: Vec<(usize, BareUnit, i64)>,
}

fn draw_row(tech: &Tech, name: &str, units: Vec<(usize, BareUnit, &Part)>, places: &[i64], rail: &str, flipped: bool) -> Result<Option<Row>> {
    if units.is_empty() {
        return Ok(None);
    }
    let kind = units[0].1.core.kind;
    let metal1 = tech.layer("Metal1", "drawing")?;
    let mut top = Drawing::default();
    for (slot, bare, _) in &units {
        top.extend(&bare.top.moved(places[*slot], 0));
    }
    let cores: Vec<(&MosCore, i64, i64)> = units.iter().map(|(slot, bare, _)| (&bare.core, places[*slot], 0)).collect();
    if kind == MosKind::Pmos {
        // one implant over the row, so that no sliver of space is left between the parts' own
        let psd = tech.layer("pSD", "drawing")?;
        let own = cores.iter().flat_map(|(core, x, _)| core.placed_drawing().on(psd).map(move |r| r.moved(*x, 0)).collect::<Vec<_>>());
        let span = own.reduce(|a, b| a.union(&b)).ok_or_else(|| Error::Invalid("a pmos part without pSD".to_string()))?;
        top.rect(psd, span);
    }
    // A source on the row's rail runs straight to the ring beyond it, below an upright part and
    // above a flipped one.
    let straps: Vec<Rect> = units.iter().filter(|(_, _, part)| part.nets[2] == rail).map(|(slot, bare, _)| bare.source.moved(places[*slot], 0)).collect();
    let row::Enclosed { mut cell, dx, dy, ring } = row::enclose_cores(tech, name, &cores, &top, None)?;
    for strap in straps {
        let reach = if flipped { Rect::new(strap.x0, strap.y0, strap.x1, ring.metal[1].y1) } else { Rect::new(strap.x0, ring.metal[0].y0, strap.x1, strap.y1) };
        cell.drawing.rect(metal1, reach.moved(dx, dy));
    }
    let parts = units.into_iter().map(|(slot, bare, _)| { let x = places[slot]; (slot, bare, x) }).collect();
    Ok(Some(Row { cell, dx, dy, ring, parts }))
}

/// Lays out the slots from the left: the nmos parts in a ptap ring below, the pmos parts in an
/// ntap ring above, and between the rows a channel with one Metal3 track for each net that leaves
/// its slot. Pins reach their tracks, or their partner in the slot, by Metal2 columns; a source on
/// its row's rail drops to the ring instead.
pub fn build(tech: &Tech, name: &str, slots: &[Slot], plan: &Plan) -> Result<Cell> {
    for part in slots.iter().flat_map(|s| s.lower.iter().chain(s.upper.iter())) {
        check_name("part", &part.name)?;
        for net in &part.nets {
            check_name("net", net)?;
        }
    }
    for slot in slots {
        let kinds = (slot.lower.as_ref().map(|p| p.mos.kind), slot.upper.as_ref().map(|p| p.mos.kind));
        if kinds.0.is_some_and(|k| k != MosKind::Nmos) || kinds.1.is_some_and(|k| k != MosKind::Pmos) {
            return Err(Error::Invalid(format!("{name}: a slot holds an nmos part below and a pmos part above")));
        }
    }
    for port in plan.ports {
        check_name("port", port)?;
    }
    let rules = Rules::read(tech)?;
    // The rows move apart until the tracks find room between their pins, and then the slots,
    // until every pin finds room for its column.
    let step_x = tech.snap_up(rules.via_size + 2 * rules.via_endcap + rules.metal2_space);
    let step_y = track_pitch(&rules);
    for widen in 0..=20 {
        for raise in 0..=24 {
            if let Some(cell) = attempt(tech, &rules, name, slots, plan, widen * step_x, raise * step_y)? {
                return Ok(cell);
            }
        }
    }
    Err(Error::Invalid(format!("{name}: no room for a column at every pin")))
}

fn attempt(tech: &Tech, rules: &Rules, name: &str, slots: &[Slot], plan: &Plan, extra: i64, rise: i64) -> Result<Option<Cell>> {
    let metal1 = tech.layer("Metal1", "drawing")?;
    let metal2 = tech.layer("Metal2", "drawing")?;
    let metal3 = tech.layer("Metal3", "drawing")?;
    let via1 = tech.layer("Via1", "drawing")?;
    let via2 = tech.layer("Via2", "drawing")?;
    let inside = [tech.layer("Activ", "drawing")?, tech.layer("GatPoly", "drawing")?, tech.layer("Cont", "drawing")?, metal1];
    let gap = tech.snap_up([tech.rule("Act_b")?, rules.metal_space, rules.poly_space].into_iter().max().unwrap_or(0) + extra);

    // PLACES
    // Each slot is as wide as the wider of its parts, and both parts start at its left edge.
    // Dummies take the least gate length, since one tied to a signal net loads it with its gate.
    let dummy_l = Some(tech.rule("Gat_a")? as f64 / 1000.0);
    let unit = |part: &Part| UnitMos { mos: part.mos.clone(), dummies: part.dummies, dummy_l, ring_width: None }.bare(tech);
    let mut lowers = Vec::new();
    let mut uppers = Vec::new();
    let mut places = Vec::new();
    let mut cursor = 0;
    for (k, slot) in slots.iter().enumerate() {
        let mut extent: Option<Rect> = None;
        let mut pending = Vec::new();
        for (part, upper) in [(&slot.lower, false), (&slot.upper, true)] {
            if let Some(part) = part {
                // the pmos parts stand on their heads, so that drains and gates of both rows face
                let bare = if upper { unit(part)?.flipped(rules) } else { unit(part)? };
                let own = bare.drawing().bbox_of(&inside).ok_or_else(|| Error::Invalid(format!("part {} draws nothing", part.name)))?;
                extent = Some(extent.map_or(own, |e| Rect::new(e.x0.min(own.x0), 0, e.x1.max(own.x1), 0)));
                pending.push((bare, part, upper));
            }
        }
        let Some(extent) = extent else { continue };
        let x = tech.snap_up(cursor - extent.x0);
        places.push(x);
        cursor = x + extent.x1 + gap;
        for (bare, part, upper) in pending {
            if upper { uppers.push((k, bare, part)) } else { lowers.push((k, bare, part)) }
        }
    }
    if places.len() != slots.len() {
        return Err(Error::Invalid(format!("{name}: a slot holds no part")));
    }
    let lower = draw_row(tech, &format!("{name}_n"), lowers, &places, plan.ground, false)?;
    let upper = draw_row(tech, &format!("{name}_p"), uppers, &places, plan.supply, true)?;
    // Both rows share the slots' coordinates, so their cells align at their own offsets.
    let offset = match (&lower, &upper) {
        (Some(l), Some(u)) => l.dx - u.dx,
        _ => 0,
    };
    let (lower_x, upper_x) = (-offset.min(0), offset.max(0));

    // PINS
    let mut pins: Vec<Pin> = Vec::new();
    for (row, rail, upper_row, shift) in [(&lower, plan.ground, false, lower_x), (&upper, plan.supply, true, upper_x)] {
        let Some(row) = row else { continue };
        for (slot, bare, x) in &row.parts {
            let part = if upper_row { slots[*slot].upper.as_ref() } else { slots[*slot].lower.as_ref() };
            let Some(part) = part else { continue };
            for (k, bus) in [bare.drain, bare.gate, bare.source].iter().enumerate() {
                if k == 2 && part.nets[2] == rail {
                    continue;
                }
                let metal = bus.moved(x + row.dx + shift, row.dy);
                pins.push(Pin { metal, upper: upper_row, net: part.nets[k].clone(), slot: *slot });
            }
        }
    }
    // Each ring reaches its rail's track from its side facing the channel, clear of its corners.
    for (row, rail, upper_row, shift, side) in [(&lower, plan.ground, false, lower_x, 1usize), (&upper, plan.supply, true, upper_x, 0usize)] {
        if let Some(row) = row {
            let metal = row.ring.metal[side].moved(row.dx + shift, row.dy);
            let width = metal.height();
            let metal = Rect::new(metal.x0 + 2 * width, metal.y0, metal.x1 - 2 * width, metal.y1);
            pins.push(Pin { metal, upper: upper_row, net: rail.to_string(), slot: usize::MAX });
        }
    }

    // CHANNEL NETS
    // A net needs a track where it leaves its slot, is a port, or runs through.
    let mut slots_of: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for pin in &pins {
        let list = slots_of.entry(pin.net.clone()).or_default();
        if !list.contains(&pin.slot) {
            list.push(pin.slot);
        }
    }
    let needs_track = |net: &str| {
        slots_of.get(net).is_some_and(|s| s.len() > 1) || plan.ports.contains(&net) || plan.through.contains(&net)
    };
    let mut nets: Vec<String> = Vec::new();
    let listed = plan.order.iter().map(|n| n.to_string());
    let met = pins.iter().map(|p| p.net.clone());
    for net in listed.chain(met).chain(plan.through.iter().map(|n| n.to_string())) {
        let used = slots_of.contains_key(&net) || plan.through.contains(&net.as_str());
        if used && needs_track(&net) && !nets.contains(&net) {
            nets.push(net);
        }
    }
    for port in plan.ports {
        if !nets.iter().any(|n| n == port) {
            return Err(Error::Invalid(format!("{name}: port {port} is on no part")));
        }
    }

    // COLUMNS
    // Pins of one net in one slot share a column where their ranges meet; a rail's pins and pins
    // whose ranges do not meet take columns of their own.
    let landing = rules.via_size + 2 * rules.via_endcap;
    let pitch = landing + rules.metal2_space;
    let column_range = |pin: &Pin| (pin.metal.x0 + landing / 2, pin.metal.x1 - landing / 2);
    let mut groups: Vec<Vec<usize>> = Vec::new();
    for (k, pin) in pins.iter().enumerate() {
        let range = column_range(pin);
        if range.0 > range.1 {
            return Err(Error::Invalid(format!("{name}: a pin of {} is narrower than a Via1 landing", pin.net)));
        }
        let joined = groups.iter_mut().find(|g| {
            let first = &pins[g[0]];
            first.slot == pin.slot && pin.slot != usize::MAX && first.net == pin.net && {
                let (lo, hi) = g.iter().map(|&j| column_range(&pins[j])).fold(range, |a, b| (a.0.max(b.0), a.1.min(b.1)));
                lo <= hi
            }
        });
        match joined {
            Some(group) => group.push(k),
            None => groups.push(vec![k]),
        }
    }
    let ranges: Vec<(i64, i64)> = groups
        .iter()
        .map(|g| g.iter().map(|&j| column_range(&pins[j])).fold((i64::MIN, i64::MAX), |a, b| (a.0.max(b.0), a.1.min(b.1))))
        .collect();

    // TRACKS
    // The pmos row stands above the nmos row and the tracks run in Metal3 between and over them,
    // each as near as may be to the middle of its pins, and within the band between the rows'
    // facing pins where there is room, for there no column of one slot can cross another.
    let width = track_width(rules);
    let spacing = row_spacing(tech, rules)?.max(tech.snap_up(tech.rule("NW_d")? + tech.rule("NW_f")? + tech.rule("pSD_c1")?));
    let lower_height = lower.as_ref().map_or(0, |r| r.cell.boundary.height());
    let upper_height = upper.as_ref().map_or(0, |r| r.cell.boundary.height());
    let margin = tech.snap_up(rules.metal2_space / 2);
    let pitch_y = track_pitch(rules);
    let needed = 2 * margin + nets.len() as i64 * pitch_y;
    let upper_y = match (&lower, &upper) {
        (Some(_), Some(_)) => tech.snap_up((lower_height + spacing).max(needed - upper_height) + rise),
        _ => 0,
    };
    let height = (upper_y + upper_height).max(lower_height).max(needed);
    let raise = |pin: &Pin| if pin.upper { upper_y } else { 0 };
    let centre_y = |pin: &Pin| {
        let m = pin.metal.moved(0, raise(pin));
        (m.y0 + m.y1) / 2
    };
    let parts_pins = || pins.iter().filter(|p| p.slot != usize::MAX);
    let band_low = parts_pins().filter(|p| !p.upper).map(|p| centre_y(p) + landing / 2 + rules.metal2_space).max().unwrap_or(margin);
    let band_high = parts_pins().filter(|p| p.upper).map(|p| centre_y(p) - landing / 2 - rules.metal2_space - width).min().unwrap_or(height - margin - width);
    let wanted: Vec<i64> = nets
        .iter()
        .map(|net| {
            let ys: Vec<i64> = pins.iter().filter(|p| p.net == *net).map(&centre_y).collect();
            let middle = match (ys.iter().min(), ys.iter().max()) {
                (Some(lo), Some(hi)) => (lo + hi) / 2 - width / 2,
                _ => height / 2,
            };
            middle.clamp(band_low.min(band_high), band_high.max(band_low))
        })
        .collect();
    let places = track_places(&wanted, pitch_y, margin, height - margin - width, tech.grid);
    let track_y = |t: usize| places[t];
    // each column's vertical span, from its Via1 landings to its track's Via2 landing
    let half = rules.via_size / 2 + rules.via_side;
    let column_least = tech.snap_up((tech.area_rule("Mn_d")? + 2 * half - 1) / (2 * half));
    let spans: Vec<(i64, i64)> = groups
        .iter()
        .map(|g| {
            let mut span = (i64::MAX, i64::MIN);
            for &j in g {
                let metal = pins[j].metal.moved(0, raise(&pins[j]));
                let cy = (metal.y0 + metal.y1) / 2;
                span = (span.0.min(cy - landing / 2), span.1.max(cy + landing / 2));
            }
            if let Some(t) = nets.iter().position(|n| *n == pins[g[0]].net) {
                let cy = track_y(t) + width / 2;
                span = (span.0.min(cy - landing / 2), span.1.max(cy + landing / 2));
            }
            // a short column grows at both ends to the least Metal2 area
            let short = column_least - (span.1 - span.0);
            if short > 0 {
                let below = tech.snap_up(short / 2);
                span = (span.0 - below, span.0 - below + column_least);
            }
            span
        })
        .collect();
    let Some(centres) = columns(&ranges, &spans, pitch, rules.metal2_space, tech.grid) else { return Ok(None) };
    let mut top = Drawing::default();
    let mut reach: BTreeMap<usize, (i64, i64)> = BTreeMap::new();
    for ((group, cx), span) in groups.iter().zip(&centres).zip(&spans) {
        let net = &pins[group[0]].net;
        for &j in group {
            let metal = pins[j].metal.moved(0, raise(&pins[j]));
            let (via, pad) = via_in_bus(rules, *cx, (metal.y0 + metal.y1) / 2);
            top.rect(via1, via);
            top.rect(metal1, pad);
        }
        if let Some(t) = nets.iter().position(|n| n == net) {
            let (via_up, landing_up) = rules.via(*cx, track_y(t) + width / 2);
            top.rect(via2, via_up);
            top.rect(metal3, landing_up);
            top.rect(metal2, landing_up);
            let reached = reach.entry(t).or_insert((i64::MAX, i64::MIN));
            *reached = (reached.0.min(landing_up.x0), reached.1.max(landing_up.x1));
        }
        top.rect(metal2, Rect::new(*cx - half, span.0, *cx + half, span.1));
    }
    let rows_width = [(&lower, lower_x), (&upper, upper_x)].iter().filter_map(|(r, x)| r.as_ref().map(|r| x + r.cell.boundary.width())).max().unwrap_or(0);
    let cell_width = rows_width.max(reach.values().map(|s| s.1).max().unwrap_or(0));
    let least = tech.snap_up((tech.area_rule("Mn_d")? + width - 1) / width);
    let mut tracks: BTreeMap<String, Rect> = BTreeMap::new();
    for (t, net) in nets.iter().enumerate() {
        let span = if plan.through.contains(&net.as_str()) {
            (0, cell_width)
        } else {
            let Some(&(x0, x1)) = reach.get(&t) else {
                return Err(Error::Invalid(format!("{name}: net {net} has no pin")));
            };
            (x0.min(x1 - least), x1)
        };
        let track = Rect::new(span.0, track_y(t), span.1, track_y(t) + width);
        top.rect(metal3, track);
        tracks.insert(net.clone(), track);
    }

    // TOP CELL
    let mut extent = top.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
    let mut cell = Cell::new(name, Rect::new(0, 0, 0, 0));
    for (row, x, y) in [(&lower, lower_x, 0), (&upper, upper_x, upper_y)] {
        if let Some(row) = row {
            extent = extent.union(&row.cell.boundary.moved(x, y));
            cell.instances.push(Instance { cell: row.cell.clone(), x, y, flipped: false });
        }
    }
    if extent.x0 < 0 || extent.y0 < 0 {
        return Err(Error::Invalid(format!("{name}: the routing reaches below or left of the rows")));
    }
    let boundary = Rect::new(0, 0, extent.x1.max(cell_width), extent.y1);
    cell.boundary = boundary;
    cell.drawing = top;
    cell.drawing.rect(tech.layer("prBoundary", "boundary")?, boundary);

    // PORTS
    let shape = |layer: &str, r: Rect| row::pin(tech, layer, r);
    for port in plan.ports {
        let mut shapes = Vec::new();
        if let Some(track) = tracks.get(*port) {
            shapes.push(shape("Metal3", *track)?);
        }
        for (row, x, y, rail) in [(&lower, lower_x, 0, plan.ground), (&upper, upper_x, upper_y, plan.supply)] {
            if let (Some(row), true) = (row, *port == rail) {
                for side in &row.ring.metal {
                    shapes.push(shape("Metal1", side.moved(row.dx + x, row.dy + y))?);
                }
            }
        }
        cell.ports.push(Port { name: port.to_string(), shapes });
    }

    // DEVICES
    for (row, x_row, y, upper_row) in [(&lower, lower_x, 0, false), (&upper, upper_x, upper_y, true)] {
        let Some(row) = row else { continue };
        for (slot, bare, x) in &row.parts {
            let part = if upper_row { slots[*slot].upper.as_ref() } else { slots[*slot].lower.as_ref() };
            let Some(part) = part else { continue };
            let bulk = if part.mos.kind == MosKind::Nmos { plan.ground } else { plan.supply };
            let nets = [part.nets[0].as_str(), part.nets[1].as_str(), part.nets[2].as_str(), bulk];
            for mut device in bare.devices(nets, x + row.dx + x_row, row.dy + y) {
                device.name = if device.shorted { format!("{}_{}", part.name, device.name) } else { part.name.clone() };
                cell.devices.push(device);
            }
        }
    }
    Ok(Some(cell))
}

#[cfg(test)]
mod tests {
    use super::{columns, track_places};

    const TALL: (i64, i64) = (0, 1000);

    #[test]
    fn tracks_stay_where_wanted_when_apart() {
        assert_eq!(track_places(&[0, 500, 2000], 500, 0, 5000, 5), [0, 500, 2000]);
        // a wanted height off the grid goes up to it
        assert_eq!(track_places(&[3, 1000], 500, 0, 5000, 5), [5, 1000]);
    }

    #[test]
    fn crowded_tracks_spread_about_their_mean() {
        // two tracks wanted at one height stand a pitch apart, centred on it
        assert_eq!(track_places(&[1000, 1000], 500, 0, 5000, 5), [750, 1250]);
        // a pair too close is pooled the same way whichever of them is wanted higher
        assert_eq!(track_places(&[1200, 800], 500, 0, 5000, 5), [750, 1250]);
        assert_eq!(track_places(&[800, 1200], 500, 0, 5000, 5), [750, 1250]);
        // one pitch apart is far enough
        assert_eq!(track_places(&[800, 1300], 500, 0, 5000, 5), [800, 1300]);
    }

    #[test]
    fn tracks_keep_within_their_bounds() {
        assert_eq!(track_places(&[-400, 0], 500, 100, 5000, 5), [100, 600]);
        assert_eq!(track_places(&[5000, 6000], 500, 0, 5000, 5), [4500, 5000]);
        // more tracks than the height holds start at the bottom
        assert_eq!(track_places(&[0, 0, 0], 500, 0, 600, 5), [0, 500, 1000]);
    }

    #[test]
    fn columns_keep_their_pitch_and_their_ranges() {
        let spans = [TALL; 3];
        assert_eq!(columns(&[(0, 300), (0, 100), (150, 160)], &spans, 100, 20, 5).unwrap(), [250, 0, 150]);
        // the order of the input does not matter
        assert_eq!(columns(&[(150, 160), (0, 300), (0, 100)], &spans, 100, 20, 5).unwrap(), [150, 250, 0]);
        // a range one grid step too short after its neighbours leaves no room
        assert_eq!(columns(&[(0, 10), (0, 95)], &spans[..2], 100, 20, 5), None);
        assert_eq!(columns(&[(0, 10), (0, 100)], &spans[..2], 100, 20, 5).unwrap(), [0, 100]);
        // ranges start on the grid
        assert_eq!(columns(&[(3, 50)], &spans[..1], 100, 20, 5).unwrap(), [5]);
    }

    #[test]
    fn columns_of_spans_apart_may_share_a_place() {
        // one below and one above, the space between them just enough, and one grid step short
        assert_eq!(columns(&[(0, 50), (0, 50)], &[(0, 100), (120, 200)], 100, 20, 5).unwrap(), [0, 0]);
        assert_eq!(columns(&[(0, 50), (0, 50)], &[(0, 100), (115, 200)], 100, 20, 5), None);
        assert_eq!(columns(&[(0, 50), (0, 50)], &[(120, 200), (0, 100)], 100, 20, 5).unwrap(), [0, 0]);
    }
}
