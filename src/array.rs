use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::bounds;
use crate::cell::{check_name, Cell, Device, Port};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mos::{contact_positions, Mos};
use crate::row::{self, Rules};
use crate::tech::Tech;
use crate::unitrow::{build_row, track_pitch, track_width, RowLayout, RowSpec, Track};

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArrayOutput {
    pub name: String,
    pub units: u32,
    /// the diode, whose drain is also the common gate
    #[serde(default)]
    pub diode: bool,
}

/// Units of one size on a grid of sites, placed so that every output's centroid is the grid's centre,
/// inside a ring of dummy units and a guard ring.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CentroidArray {
    pub unit: Mos,
    pub columns: u32,
    pub rows: u32,
    pub outputs: Vec<ArrayOutput>,
    #[serde(default = "crate::row::one")]
    pub dummy_ring: u32,
    pub rail_width: f64,
    #[serde(default = "source")]
    pub source: String,
    #[serde(default = "bulk")]
    pub bulk: String,
    pub ring_width: Option<f64>,
    /// the gate line's own port, for a diode whose drain reaches the gate through a cascode outside
    /// the array; the diode's drain line then stays apart from the gate line
    #[serde(default)]
    pub gate: Option<String>,
}

fn source() -> String {
    "s".to_string()
}

fn bulk() -> String {
    "b".to_string()
}

type Site = (i64, i64);

fn mirrored(site: Site) -> Site {
    (-site.0, -site.1)
}

/// Sites of a `columns` x `rows` grid, row by row from the bottom, each holding an output or a spare.
/// Every output's sites sum to the centre: the odd output of fewest units takes the centre site,
/// other odd outputs a zero-sum triple (two outputs share a triple and its mirror image), and the
/// rest go in point-symmetric pairs, dealt out in proportion from the centre outwards.
pub fn place(columns: u32, rows: u32, counts: &[u32]) -> Result<Vec<Option<usize>>> {
    let odd: Vec<usize> = (0..counts.len()).filter(|&g| counts[g] % 2 == 1).collect();
    if !odd.is_empty() && (columns % 2 == 0 || rows % 2 == 0) {
        return Err(Error::Invalid(format!(
            "a {columns} x {rows} grid has no centre site, so an output of an odd count cannot be centred"
        )));
    }
    let total: u32 = counts.iter().sum();
    if total > columns * rows {
        return Err(Error::Invalid(format!("{total} units do not fit {columns} x {rows} sites")));
    }
    // Sites count in half pitches from the centre, so that an even grid, whose centre falls
    // between sites, keeps whole coordinates.
    let (span_x, span_y) = (columns as i64 - 1, rows as i64 - 1);
    let axis = |span: i64| (-span..=span).step_by(2);
    let inside = |s: Site| s.0.abs() <= span_x && s.1.abs() <= span_y && (s.0 + span_x) % 2 == 0 && (s.1 + span_y) % 2 == 0;
    let mut owner: BTreeMap<Site, usize> = BTreeMap::new();
    let mut remaining: Vec<u32> = counts.to_vec();

    // CENTRE
    let mut odd_by_count = odd.clone();
    odd_by_count.sort_by_key(|&g| (counts[g], g));
    let mut triples_for: Vec<usize> = Vec::new();
    if let Some((&centre, rest)) = odd_by_count.split_first() {
        owner.insert((0, 0), centre);
        remaining[centre] -= 1;
        triples_for.extend(rest.iter().copied().filter(|&g| counts[g] >= 3));
        if let Some(&single) = rest.iter().find(|&&g| counts[g] < 3) {
            return Err(Error::Invalid(format!("outputs {centre} and {single} both have one unit and cannot both be centred")));
        }
    }

    // ZERO-SUM TRIPLES
    let mut near: Vec<Site> = Vec::new();
    for y in axis(span_y) {
        for x in axis(span_x) {
            if (x, y) != (0, 0) {
                near.push((x, y));
            }
        }
    }
    near.sort_by_key(|s| (s.0 * s.0 + s.1 * s.1, s.1, s.0));
    let mut reserved: Vec<Site> = Vec::new();
    let free = |owner: &BTreeMap<Site, usize>, reserved: &[Site], s: Site| inside(s) && !owner.contains_key(&s) && !reserved.contains(&s);
    let mut index = 0;
    while index < triples_for.len() {
        let mut found = None;
        'search: for (i, &a) in near.iter().enumerate() {
            for &b in &near[i + 1..] {
                let c = (-a.0 - b.0, -a.1 - b.1);
                let triple = [a, b, c];
                let image = triple.map(mirrored);
                let all: Vec<Site> = triple.iter().chain(image.iter()).copied().collect();
                let distinct = all.iter().enumerate().all(|(j, s)| !all[..j].contains(s));
                if distinct && all.iter().all(|&s| s != (0, 0) && free(&owner, &reserved, s)) {
                    found = Some((triple, image));
                    break 'search;
                }
            }
        }
        let Some((triple, image)) = found else {
            return Err(Error::Invalid("no free zero-sum triple is left on the grid".to_string()));
        };
        let group = triples_for[index];
        for s in triple {
            owner.insert(s, group);
        }
        remaining[group] -= 3;
        if let Some(&next) = triples_for.get(index + 1) {
            for s in image {
                owner.insert(s, next);
            }
            remaining[next] -= 3;
            index += 2;
        } else {
            reserved.extend(image);
            index += 1;
        }
    }

    // POINT-SYMMETRIC PAIRS
    let mut pairs: Vec<Site> = near
        .iter()
        .copied()
        .filter(|&s| (s.1, s.0) > (0, 0) && free(&owner, &reserved, s) && free(&owner, &reserved, mirrored(s)))
        .collect();
    pairs.sort_by_key(|s| (s.0 * s.0 + s.1 * s.1, s.1, s.0));
    let needs: Vec<u32> = remaining.iter().map(|r| r / 2).collect();
    let wanted: u32 = needs.iter().sum();
    if wanted as usize > pairs.len() {
        return Err(Error::Invalid(format!("{} pairs are left on the grid, {wanted} are needed", pairs.len())));
    }
    for (site, group) in pairs.iter().zip(crate::mirror::deal(&needs)) {
        owner.insert(*site, group);
        owner.insert(mirrored(*site), group);
    }

    let mut sites = Vec::new();
    for y in axis(span_y) {
        for x in axis(span_x) {
            sites.push(owner.get(&(x, y)).copied());
        }
    }
    Ok(sites)
}

impl CentroidArray {
    /// The refusals that need no drawing, which a cell holding the array makes before its own.
    pub fn check(&self) -> Result<()> {
        let diodes = self.outputs.iter().filter(|o| o.diode).count();
        if diodes != 1 {
            return Err(Error::Invalid(format!("an array needs exactly one diode output, not {diodes}")));
        }
        let mut names_seen: Vec<&str> = self.outputs.iter().map(|o| o.name.as_str()).collect();
        if let Some(gate) = &self.gate {
            names_seen.push(gate);
        }
        names_seen.push(&self.source);
        if self.bulk != self.source {
            names_seen.push(&self.bulk);
        }
        for (index, name) in names_seen.iter().enumerate() {
            check_name("port", name)?;
            // SPICE does not tell the case of a name
            if let Some(other) = names_seen[..index].iter().find(|n| n.eq_ignore_ascii_case(name)) {
                return Err(Error::Invalid(format!("the array has the port names {other} and {name}, which SPICE takes as one")));
            }
        }
        let counts: Vec<u32> = self.outputs.iter().map(|o| o.units).collect();
        if counts.contains(&0) {
            return Err(Error::Invalid("every output needs at least one unit".to_string()));
        }
        bounds::count("columns", self.columns, bounds::MAX_SITES)?;
        bounds::count("rows", self.rows, bounds::MAX_SITES)?;
        bounds::count("dummy_ring", self.dummy_ring, bounds::MAX_DUMMIES)?;
        bounds::units(&counts, self.unit.w)?;
        let (across, up) = (self.columns + 2 * self.dummy_ring, self.rows + 2 * self.dummy_ring);
        bounds::units(&[across * up], self.unit.w)
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        self.check()?;
        let diodes: Vec<usize> = (0..self.outputs.len()).filter(|&g| self.outputs[g].diode).collect();
        let diode = self.outputs[diodes[0]].name.clone();
        let gate = self.gate.clone().unwrap_or_else(|| diode.clone());
        let counts: Vec<u32> = self.outputs.iter().map(|o| o.units).collect();
        let sites = place(self.columns, self.rows, &counts)?;
        let core = self.unit.core(tech)?;
        let rules = Rules::read(tech)?;
        let rail_width = row::rail_width(tech, self.rail_width)?;
        let names: Vec<String> = self.outputs.iter().map(|o| o.name.clone()).collect();
        let gate_nets = vec![gate.clone(); names.len()];
        let ring = self.dummy_ring as usize;
        let width = self.columns as usize + 2 * ring;

        // ROWS
        let mut grid_rows: Vec<Vec<Option<usize>>> = vec![vec![None; width]; ring];
        for row in sites.chunks(self.columns as usize) {
            let mut slots = vec![None; ring];
            slots.extend(row.iter().copied());
            slots.extend(vec![None; ring]);
            grid_rows.push(slots);
        }
        grid_rows.extend(vec![vec![None; width]; ring]);
        let mut layouts: Vec<RowLayout> = Vec::new();
        for slots in &grid_rows {
            let spec = RowSpec {
                rail_width,
                tap: (self.source == self.bulk).then_some(match core.kind {
                    crate::mos::MosKind::Nmos => crate::ring::TapKind::Ptap,
                    crate::mos::MosKind::Pmos => crate::ring::TapKind::Ntap,
                }),
                ..RowSpec::new(slots, &gate_nets, &names, core.l)
            };
            layouts.push(build_row(tech, &rules, &core, &spec)?);
        }
        // rails are wide lines, so the wide-line spaces hold between rows
        let spacing = [rules.metal_space, rules.metal2_space, tech.rule("Act_b")?, tech.rule("M1_e")?, tech.rule("Mn_e")?]
            .into_iter()
            .max()
            .unwrap_or(0);
        // One pitch for every row, so that point-symmetric sites stay point-symmetric in the layout.
        let core_extent = core.drawing.bbox().unwrap_or(core.diffusion);
        let extents: Vec<Rect> = layouts.iter().map(|l| l.top.bbox().unwrap_or(core_extent).union(&core_extent)).collect();
        let low = extents.iter().map(|e| e.y0).min().unwrap_or(0);
        let high = extents.iter().map(|e| e.y1).max().unwrap_or(0);
        let row_pitch = tech.snap_up(high - low + spacing);
        let rises: Vec<i64> = (0..layouts.len() as i64).map(|r| r * row_pitch).collect();

        // TRACKS TO THE VERTICAL LINES
        let metal2 = tech.layer("Metal2", "drawing")?;
        let metal3 = tech.layer("Metal3", "drawing")?;
        let via2 = tech.layer("Via2", "drawing")?;
        let mut keys: Vec<Track> = vec![Track::Gate(gate.clone())];
        keys.extend(names.iter().map(|n| Track::Drain(n.clone())));
        let pitch = track_pitch(&rules);
        let wide = track_width(&rules);
        let first_x = layouts[0].offsets[ring.min(layouts[0].offsets.len() - 1)];
        let line_x: Vec<i64> = (0..keys.len() as i64).map(|k| first_x + k * pitch).collect();
        let mut top = Drawing::default();
        let mut offsets_xy: Vec<(i64, i64)> = Vec::new();
        let mut span: Vec<(i64, i64)> = vec![(i64::MAX, i64::MIN); keys.len()];
        let mut devices_gates: Vec<Vec<Rect>> = vec![Vec::new(); names.len()];
        let mut dummy_gates: Vec<Rect> = Vec::new();
        let mut rails = Vec::new();
        let mut taps = Vec::new();
        for (layout, &rise) in layouts.iter().zip(&rises) {
            top.extend(&layout.top.moved(0, rise));
            offsets_xy.extend(layout.offsets.iter().map(|x| (*x, rise)));
            for (group, gates) in layout.gates.iter().enumerate() {
                devices_gates[group].extend(gates.iter().map(|g| g.moved(0, rise)));
            }
            dummy_gates.extend(layout.dummy_gates.iter().map(|g| g.moved(0, rise)));
            rails.push(layout.rail.ok_or_else(|| Error::Invalid("an array row without its rail".to_string()))?.moved(0, rise));
            taps.extend(layout.tap.map(|(kind, tap)| (kind, tap.moved(0, rise))));
            for (key, track) in &layout.tracks {
                let k = keys.iter().position(|x| x == key).ok_or_else(|| Error::Invalid(format!("unknown track {key:?}")))?;
                let track = track.moved(0, rise);
                let cx = line_x[k] + wide / 2;
                let cy = (track.y0 + track.y1) / 2;
                let (via, landing) = rules.via(cx, cy);
                top.rect(metal2, track.union(&landing));
                top.rect(via2, via);
                top.rect(metal3, landing);
                span[k] = (span[k].0.min(landing.y0), span[k].1.max(landing.y1));
            }
        }

        // VERTICAL LINES
        // The gate line carries no current and meets the diode's drain line only at the top.
        let top_y = span.iter().map(|s| s.1).max().unwrap_or(0);
        let mut lines = Vec::new();
        for (k, (lo, hi)) in span.iter().enumerate() {
            if *lo > *hi {
                return Err(Error::Invalid(format!("no row holds {:?}", keys[k])));
            }
            let hi = if k <= 1 { top_y + wide } else { *hi };
            // a line with a single via still meets the minimum area
            let hi = hi.max(lo + tech.snap_up((tech.area_rule("Mn_d")? + wide - 1) / wide));
            let line = Rect::new(line_x[k], *lo, line_x[k] + wide, hi);
            top.rect(metal3, line);
            lines.push(line);
        }
        let diode_line = 1 + diodes[0];
        if diode_line != 1 {
            return Err(Error::Invalid("the diode must be the first output, next to the gate line".to_string()));
        }
        let join = Rect::new(line_x[0], top_y, line_x[1] + wide, top_y + wide);
        if self.gate.is_none() {
            top.rect(metal3, join);
        }

        // SOURCE LINES
        let rail_x0 = rails.iter().map(|r| r.x0).min().unwrap_or(0);
        let rail_x1 = rails.iter().map(|r| r.x1).max().unwrap_or(0);
        let mut source_lines = Vec::new();
        for x in [rail_x0, rail_x1 - wide] {
            let line = Rect::new(x, rails.iter().map(|r| r.y0).min().unwrap_or(0), x + wide, rails.iter().map(|r| r.y1).max().unwrap_or(0));
            top.rect(metal3, line);
            source_lines.push(line);
            for rail in &rails {
                let along = contact_positions(tech, rail.height(), rules.via_endcap, rules.via_size, rules.via_space);
                let cx = x + wide / 2;
                for y in &along {
                    let half = rules.via_size / 2;
                    top.rect(via2, Rect::new(cx - half, rail.y0 + y, cx - half + rules.via_size, rail.y0 + y + rules.via_size));
                }
            }
        }

        // RING, PORTS AND DEVICES
        let row::Enclosed { mut cell, dx, dy, ring: guard } = row::enclose_at(tech, name, &core, &offsets_xy, &top, self.ring_width)?;
        let shape = |layer: &str, r: &Rect| row::pin(tech, layer, r.moved(dx, dy));
        let mut ports = match &self.gate {
            None => vec![Port { name: diode.clone(), shapes: vec![shape("Metal3", &lines[1])?, shape("Metal3", &lines[0])?, shape("Metal3", &join)?] }],
            Some(gate) => vec![Port { name: gate.clone(), shapes: vec![shape("Metal3", &lines[0])?] }],
        };
        for (k, name) in names.iter().enumerate() {
            if k != diodes[0] || self.gate.is_some() {
                ports.push(Port { name: name.clone(), shapes: vec![shape("Metal3", &lines[k + 1])?] });
            }
        }
        let mut source_shapes: Vec<_> = source_lines.iter().map(|l| shape("Metal3", l)).collect::<Result<Vec<_>>>()?;
        let bulk_shapes: Vec<_> = guard.metal.iter().map(|r| shape("Metal1", r)).collect::<Result<Vec<_>>>()?;
        if self.source == self.bulk {
            // tie the rails to the ring, so that source and bulk are one port
            row::tie_rails(tech, &mut cell, &rails, &taps, &guard, dx, dy)?;
            source_shapes.extend(bulk_shapes);
            ports.push(Port { name: self.source.clone(), shapes: source_shapes });
        } else {
            ports.push(Port { name: self.source.clone(), shapes: source_shapes });
            ports.push(Port { name: self.bulk.clone(), shapes: bulk_shapes });
        }
        cell.ports = ports;
        for (group, output) in self.outputs.iter().enumerate() {
            let nets = [output.name.as_str(), gate.as_str(), self.source.as_str(), self.bulk.as_str()];
            let gates = devices_gates[group].iter().map(|g| g.moved(dx, dy)).collect();
            cell.devices.push(core.device(&format!("M{}", output.name), nets, output.units, &output.name, gates));
        }
        for (index, gate) in dummy_gates.iter().enumerate() {
            let mut dummy = Device::dummy(&format!("MD{}", index + 1), core.kind.model(), &self.source, core.finger_w, gate.width(), gate.moved(dx, dy));
            dummy.nets[3] = self.bulk.clone();
            cell.devices.push(dummy);
        }
        Ok(cell)
    }
}

