use serde::{Deserialize, Serialize};

use crate::array::CentroidArray;
use crate::cell::{check_name, Cell, CoreDevice, Instance, Port};
use crate::composite::{self, Part, Plan, Slot};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mim::{self, Mim, MimDrawing, Taps};
use crate::mos::{self, Mos, MosKind};
use crate::row::{self, Rules};
use crate::tech::Tech;
use crate::unitrow::{track_pitch, track_width};

/// One transistor of the amplifier with its drain, gate and source nets.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AmplifierPart {
    pub name: String,
    pub kind: MosKind,
    pub w: f64,
    pub l: f64,
    #[serde(default = "crate::row::one")]
    pub fingers: u32,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

/// A place in the amplifier: an nmos part below, a pmos part above, either may be left out, in
/// one of the amplifier's blocks.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AmplifierSlot {
    pub lower: Option<AmplifierPart>,
    pub upper: Option<AmplifierPart>,
    /// the block from the bottom of the amplifier's stack, counted from 1
    #[serde(default = "crate::row::one")]
    pub block: u32,
}

/// A MIM capacitor over the cell between two of its nets, its top plate on `plus`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Capacitor {
    pub name: String,
    pub w: f64,
    pub l: f64,
    pub plus: String,
    pub minus: String,
    /// the MIM's lower left corner in um, else the first free place along a row over the cell
    #[serde(default)]
    pub at: Option<[f64; 2]>,
}

/// A centroid array of nmos units whose input unit's drain stays apart from the gate line. An
/// amplifier beside the array senses that drain and drives the gate line, so that the input
/// takes its current at a drain voltage the amplifier sets, and every other output copies it.
/// The amplifier's transistors and nets are the catalogue's, slot by slot, and its slots form
/// composite blocks stacked beside the array.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SignalMirror {
    /// the array, its diode the input and its gate line given a net of its own
    pub array: CentroidArray,
    /// amplifier nets brought out as ports after the array's outputs
    #[serde(default)]
    pub amplifier_ports: Vec<String>,
    pub slots: Vec<AmplifierSlot>,
    #[serde(default)]
    pub capacitors: Vec<Capacitor>,
    #[serde(default = "supply")]
    pub supply: String,
}

fn supply() -> String {
    "vdd".to_string()
}

/// The nets that the array and the amplifier share.
struct Shared {
    input: String,
    gate: String,
    ground: String,
}

impl SignalMirror {
    fn shared(&self) -> Result<Shared> {
        mos::check_kinds(&[(&self.array.unit, MosKind::Nmos, "the array unit")])?;
        let gate = self.array.gate.clone().ok_or_else(|| Error::Invalid("the array needs a gate port of its own".to_string()))?;
        if self.array.bulk != self.array.source {
            return Err(Error::Invalid("the array's source and bulk must both be the ground".to_string()));
        }
        let input = self
            .array
            .outputs
            .iter()
            .find(|o| o.diode)
            .map(|o| o.name.clone())
            .ok_or_else(|| Error::Invalid("the array needs its input as the diode output".to_string()))?;
        Ok(Shared { input, gate, ground: self.array.source.clone() })
    }

    /// The cell's ports in order, the array's outputs first, then the amplifier's own, ground and supply.
    pub fn port_names(&self) -> Vec<String> {
        let mut names: Vec<String> = self.array.outputs.iter().map(|o| o.name.clone()).collect();
        names.extend(self.amplifier_ports.iter().cloned());
        names.push(self.array.source.clone());
        names.push(self.supply.clone());
        names
    }

    /// The amplifier's slots, each part checked against the array it serves.
    pub fn slots(&self, tech: &Tech) -> Result<Vec<Slot>> {
        let shared = self.shared()?;
        let mut slots = Vec::new();
        let mut names: Vec<&str> = Vec::new();
        for (index, slot) in self.slots.iter().enumerate() {
            let mut parts = [None, None];
            for (k, (part, kind, row)) in [(&slot.lower, MosKind::Nmos, "lower"), (&slot.upper, MosKind::Pmos, "upper")].into_iter().enumerate() {
                let Some(part) = part else { continue };
                check_name("part", &part.name)?;
                let mos = Mos { kind: part.kind, w: part.w, l: part.l, fingers: part.fingers };
                let what = format!("the {row} part {}", part.name);
                mos::check_kinds(&[(&mos, kind, what.as_str())])?;
                mos.resolve(tech).map_err(|e| e.of_part(&what))?;
                // SPICE does not tell the case of a name, and each array device is M before its output's name
                let taken = names.iter().any(|n| n.eq_ignore_ascii_case(&part.name))
                    || self.array.outputs.iter().any(|o| format!("M{}", o.name).eq_ignore_ascii_case(&part.name));
                if taken {
                    return Err(Error::Invalid(format!("the part name {} is taken", part.name)));
                }
                names.push(&part.name);
                for net in [&part.drain, &part.gate, &part.source] {
                    check_name("net", net)?;
                    if *net != shared.input && self.array.outputs.iter().any(|o| o.name.eq_ignore_ascii_case(net)) {
                        return Err(Error::Invalid(format!("the part {} takes {net}, an output of the array", part.name)));
                    }
                }
                parts[k] = Some(Part::new(&part.name, &mos, [&part.drain, &part.gate, &part.source]));
            }
            let [lower, upper] = parts;
            if lower.is_none() && upper.is_none() {
                return Err(Error::Invalid(format!("slot {} holds no part", index + 1)));
            }
            slots.push(Slot { lower, upper });
        }

        // NETS THE AMPLIFIER MUST REACH
        let on_part = |net: &str| {
            slots.iter().any(|s| {
                s.lower.iter().chain(s.upper.iter()).any(|p| p.nets.iter().any(|n| n == net))
                    || (net == shared.ground && s.lower.is_some())
                    || (net == self.supply && s.upper.is_some())
            })
        };
        let mut needed = vec![&shared.input, &shared.gate, &shared.ground, &self.supply];
        needed.extend(self.amplifier_ports.iter());
        for net in needed {
            if !on_part(net) {
                return Err(Error::Invalid(format!("the amplifier leaves {net} unconnected")));
            }
        }
        Ok(slots)
    }

    /// Each capacitor's drawing, once its name, nets and size suit the cell.
    fn capacitors(&self, tech: &Tech, shared: &Shared, slots: &[Slot]) -> Result<Vec<MimDrawing>> {
        let parts: Vec<&Part> = slots.iter().flat_map(|s| s.lower.iter().chain(s.upper.iter())).collect();
        let mut nets: Vec<&str> = self.array.outputs.iter().map(|o| o.name.as_str()).collect();
        nets.extend([shared.gate.as_str(), shared.ground.as_str(), self.supply.as_str()]);
        nets.extend(parts.iter().flat_map(|p| p.nets.iter().map(String::as_str)));
        let mut names: Vec<&str> = parts.iter().map(|p| p.name.as_str()).collect();
        let mut drawings = Vec::new();
        for capacitor in &self.capacitors {
            check_name("capacitor", &capacitor.name)?;
            let taken = names.iter().any(|n| n.eq_ignore_ascii_case(&capacitor.name))
                || self.array.outputs.iter().any(|o| format!("M{}", o.name).eq_ignore_ascii_case(&capacitor.name));
            if taken {
                return Err(Error::Invalid(format!("the capacitor name {} is taken", capacitor.name)));
            }
            names.push(&capacitor.name);
            for net in [&capacitor.plus, &capacitor.minus] {
                check_name("net", net)?;
                if !nets.contains(&net.as_str()) {
                    return Err(Error::Invalid(format!("the capacitor {} takes {net}, which is no net of the cell", capacitor.name)));
                }
            }
            if capacitor.plus.eq_ignore_ascii_case(&capacitor.minus) {
                return Err(Error::Invalid(format!("the capacitor {} has both plates on {}", capacitor.name, capacitor.plus)));
            }
            let mim = Mim { w: capacitor.w, l: capacitor.l };
            drawings.push(mim.draw(tech).map_err(|e| Error::Invalid(format!("the capacitor {}: {e}", capacitor.name)))?);
        }
        Ok(drawings)
    }

    fn check_ports(&self, shared: &Shared) -> Result<Vec<String>> {
        let ports = self.port_names();
        let mut names: Vec<&str> = ports.iter().map(String::as_str).collect();
        names.push(&shared.gate);
        for (index, name) in names.iter().enumerate() {
            check_name("port", name)?;
            if let Some(other) = names[..index].iter().find(|n| n.eq_ignore_ascii_case(name)) {
                return Err(Error::Invalid(format!("the signal mirror has the nets {other} and {name}, which SPICE takes as one")));
            }
        }
        Ok(ports)
    }

    /// The slots of each block, the blocks in the order of their numbers.
    fn blocks(&self, slots: &[Slot]) -> Result<Vec<Vec<Slot>>> {
        if self.slots.iter().any(|s| s.block == 0) {
            return Err(Error::Invalid("the amplifier's blocks count from 1".to_string()));
        }
        let count = self.slots.iter().map(|s| s.block).max().unwrap_or(0);
        if let Some(empty) = (1..=count).find(|&b| !self.slots.iter().any(|s| s.block == b)) {
            return Err(Error::Invalid(format!("block {empty} of the amplifier holds no slot")));
        }
        let mut blocks = vec![Vec::new(); count as usize];
        for (slot, own) in slots.iter().zip(&self.slots) {
            blocks[own.block as usize - 1].push(slot.clone());
        }
        Ok(blocks)
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        check_name("cell", name)?;
        let shared = self.shared()?;
        let ports = self.check_ports(&shared)?;
        let slots = self.slots(tech)?;
        let groups = self.blocks(&slots)?;
        let mims = self.capacitors(tech, &shared, &slots)?;
        let array = self.array.build(&format!("{name}_array"), tech)?;

        // AMPLIFIER BLOCKS
        let reached: Vec<Vec<&str>> = groups.iter().map(|g| block_nets(g, &shared.ground, &self.supply)).collect();
        let shared_by = |net: &str| reached.iter().filter(|nets| nets.contains(&net)).count();
        let from_array = [shared.ground.as_str(), shared.input.as_str(), shared.gate.as_str()];
        let mut blocks = Vec::new();
        for (index, (group, nets)) in groups.iter().zip(&reached).enumerate() {
            // The nets of the array and of other blocks run through the block, so that they start
            // at its edge facing the array.
            let order: Vec<&str> = from_array.iter().copied().filter(|n| nets.contains(n)).collect();
            let mut through = order.clone();
            through.extend(nets.iter().copied().filter(|n| !from_array.contains(n) && shared_by(n) > 1));
            let mut block_ports: Vec<&str> = vec![&shared.input, &shared.gate];
            block_ports.extend(self.amplifier_ports.iter().map(String::as_str));
            block_ports.push(&shared.ground);
            block_ports.push(&self.supply);
            // A capacitor's net in the block becomes one of its ports, so that we know its track.
            block_ports.extend(self.capacitors.iter().flat_map(|c| [c.plus.as_str(), c.minus.as_str()]));
            block_ports.extend(through.iter().copied());
            let mut own: Vec<&str> = Vec::new();
            for net in block_ports {
                if nets.contains(&net) && !own.contains(&net) {
                    own.push(net);
                }
            }
            let plan = Plan { ports: &own, supply: &self.supply, ground: &shared.ground, through: &through, order: &order };
            blocks.push(composite::build(tech, &format!("{name}_amplifier{}", index + 1), group, &plan)?);
        }

        // PLACES
        // The blocks stand one above the other right of the array, with the NWell space and a
        // ring's width between neighbours, and the stack shares one middle height with the array.
        let rules = Rules::read(tech)?;
        let gap = tech.snap_up(tech.rule("NW_b")?.max(tech.rule("Act_b")?) * 2);
        let array_height = array.boundary.height();
        let stack = blocks.iter().map(|b| b.boundary.height() + gap).sum::<i64>() - gap;
        let array_y = tech.snap_up((stack - array_height).max(0) / 2);
        let block_x = array.boundary.x1 + gap;
        let mut parts: Vec<(&Cell, i64, i64)> = vec![(&array, 0, array_y)];
        let mut y = tech.snap_up((array_height - stack).max(0) / 2);
        for block in &blocks {
            parts.push((block, block_x, y));
            y += block.boundary.height() + gap;
        }
        let placed_blocks = &parts[1..];

        // RUNS TO THE BLOCKS
        // Each shared net leaves its array line on Metal4 at the height of its track in each block.
        // A line that ends below or above that height grows along its own column, where no other
        // Metal3 of the array lies.
        let metal3 = tech.layer("Metal3", "drawing")?;
        let metal4 = tech.layer("Metal4", "drawing")?;
        let via3 = tech.layer("Via3", "drawing")?;
        let wide = track_width(&rules);
        let track = |(block, x, y): &(&Cell, i64, i64), net: &str| -> Option<Rect> {
            block.port(net).and_then(|p| p.shapes.iter().find(|s| s.layer == "Metal3")).map(|s| s.rect.moved(*x, *y))
        };
        let array_line = |net: &str, rightmost: bool| -> Result<Rect> {
            let lines = array
                .port(net)
                .map(|p| p.shapes.iter().filter(|s| s.layer == "Metal3").map(|s| s.rect.moved(0, array_y)).collect::<Vec<_>>())
                .unwrap_or_default();
            let line = if rightmost { lines.into_iter().max_by_key(|r| r.x1) } else { lines.into_iter().next() };
            line.ok_or_else(|| Error::Invalid(format!("the array has no line for {net}")))
        };
        let mut top = Drawing::default();
        for (net, rightmost) in [(&shared.gate, false), (&shared.input, false), (&shared.ground, true)] {
            let line = array_line(net, rightmost)?;
            for track in placed_blocks.iter().filter_map(|placed| track(placed, net)) {
                if track.x0 > block_x {
                    return Err(Error::Invalid(format!("the track of {net} does not start at the amplifier's edge")));
                }
                let cy = (track.y0 + track.y1) / 2;
                let (near_via, near) = rules.via(line.x0 + wide / 2, cy);
                let (far_via, far) = rules.via(block_x + wide / 2, cy);
                if track.y0 < line.y0 {
                    top.rect(metal3, Rect::new(line.x0, track.y0, line.x1, line.y0));
                }
                if track.y1 > line.y1 {
                    top.rect(metal3, Rect::new(line.x0, line.y1, line.x1, track.y1));
                }
                top.rect(via3, near_via);
                top.rect(via3, far_via);
                top.rect(metal3, far);
                top.rect(metal4, Rect::new(near.x0, track.y0, far.x1, track.y1).union(&near).union(&far));
            }
        }

        // JOINS BETWEEN BLOCKS
        // Every other net that several blocks share climbs from track to track on a Metal4 column,
        // the columns side by side right of the runs from the array.
        let space = tech.rule("Mn_e")?;
        let reach = rules.via_size / 2 + rules.via_endcap;
        let pitch = track_pitch(&rules).max(wide + space);
        let mut column = tech.snap_up(block_x + wide / 2 + reach + space);
        let mut joined: Vec<&str> = Vec::new();
        for &net in reached.iter().flatten() {
            if from_array.contains(&net) || joined.contains(&net) || shared_by(net) < 2 {
                continue;
            }
            joined.push(net);
            let cx = column + wide / 2;
            let mut span: Option<Rect> = None;
            for track in placed_blocks.iter().filter_map(|placed| track(placed, net)) {
                let (via, landing) = rules.via(cx, (track.y0 + track.y1) / 2);
                if landing.x0 < track.x0 || landing.x1 > track.x1 {
                    return Err(Error::Invalid(format!("the track of {net} ends before its column between the blocks")));
                }
                top.rect(via3, via);
                top.rect(metal3, landing);
                span = Some(span.map_or(landing, |s| s.union(&landing)));
            }
            let span = span.ok_or_else(|| Error::Invalid(format!("no block has a track for {net}")))?;
            top.rect(metal4, Rect::new(column, span.y0, column + wide, span.y1));
            column += pitch;
        }

        // CAPACITORS
        // Unplaced capacitors stand in a row from the left with their tops at the cell's top, and
        // each tap runs straight down or up to its net.
        let lines = |net: &str| -> Vec<Rect> {
            let mut found = Vec::new();
            for (part, x, y) in &parts {
                if let Some(port) = part.port(net) {
                    found.extend(port.shapes.iter().filter(|s| s.layer == "Metal3").map(|s| s.rect.moved(*x, *y)));
                }
            }
            found
        };
        let mut obstacles: Vec<Rect> = top.on(metal4).copied().collect();
        for (part, x, y) in &parts {
            obstacles.extend(part.flat().on(metal4).map(|r| r.moved(*x, *y)));
        }
        let extent = parts.iter().map(|(part, x, y)| part.boundary.moved(*x, *y)).reduce(|a, b| a.union(&b)).unwrap_or(array.boundary);
        let over = Over { tech, rules: &rules, lines: &lines, top: extent.y1 };
        let placed = over.place(&self.capacitors, &mims, &mut obstacles)?;
        for (at, taps, legs) in &placed {
            top.extend(&taps.drawing.moved(at.0, at.1));
            top.extend(legs);
        }

        // TOP CELL
        let mut boundary = extent;
        for (at, taps, _) in &placed {
            boundary = boundary.union(&taps.extent.moved(at.0, at.1));
        }
        let boundary = Rect::new(0, 0, boundary.x1, boundary.y1);
        let mut cell = Cell::new(name, boundary);
        top.rect(tech.layer("prBoundary", "boundary")?, boundary);
        cell.drawing = top;
        for (part, x, y) in &parts {
            cell.instances.push(Instance { cell: (*part).clone(), x: *x, y: *y, flipped: false });
        }
        for ((capacitor, mim), (at, _, _)) in self.capacitors.iter().zip(&mims).zip(&placed) {
            let (w, l) = (mim.w, mim.l);
            let mut core = Cell::new(&format!("{name}_mim_{}", capacitor.name), mim.bottom);
            core.core = Some(CoreDevice { model: mim::MODEL, kind: "cmim", w, l, fingers: 1 });
            core.drawing = mim.drawing.clone();
            cell.instances.push(Instance { cell: core, x: at.0, y: at.1, flipped: false });
        }

        // PORTS
        for port in &ports {
            let mut shapes = Vec::new();
            for (part, x, y) in &parts {
                if let Some(own) = part.port(port) {
                    for shape in &own.shapes {
                        shapes.push(row::pin(tech, &shape.layer, shape.rect.moved(*x, *y))?);
                    }
                }
            }
            if shapes.is_empty() {
                return Err(Error::Invalid(format!("{name}: port {port} has no shape")));
            }
            cell.ports.push(Port { name: port.clone(), shapes });
        }

        // DEVICES
        for (part, x, y) in &parts {
            for device in &part.devices {
                let mut device = device.clone();
                device.gates = device.gates.iter().map(|g| g.moved(*x, *y)).collect();
                cell.devices.push(device);
            }
        }
        for (capacitor, mim) in self.capacitors.iter().zip(&mims) {
            cell.devices.push(mim.device(&capacitor.name, &capacitor.plus, &capacitor.minus));
        }
        Ok(cell)
    }
}

/// The nets that a block's parts reach, with its ground under an nmos part and its supply over a
/// pmos part.
fn block_nets<'a>(slots: &'a [Slot], ground: &'a str, supply: &'a str) -> Vec<&'a str> {
    let mut nets: Vec<&str> = Vec::new();
    for slot in slots {
        for part in slot.lower.iter().chain(slot.upper.iter()) {
            nets.extend(part.nets.iter().map(String::as_str));
        }
        if slot.lower.is_some() {
            nets.push(ground);
        }
        if slot.upper.is_some() {
            nets.push(supply);
        }
    }
    let mut unique: Vec<&str> = Vec::new();
    for net in nets {
        if !unique.contains(&net) {
            unique.push(net);
        }
    }
    unique
}

// CAPACITOR PLACES

/// Via centres from x0 to x1 at height y on a net's Metal3.
#[derive(Debug, Clone, Copy)]
struct Reach {
    x0: i64,
    x1: i64,
    y: i64,
}

/// A capacitor's MIM corner, its taps, and its Metal4 legs with their Via3 down to its nets.
type Placed = ((i64, i64), Taps, Drawing);

/// What the capacitors stand over: the Metal3 of each net, and the cell's top, where their first
/// row ends.
struct Over<'a> {
    tech: &'a Tech,
    rules: &'a Rules,
    lines: &'a dyn Fn(&str) -> Vec<Rect>,
    top: i64,
}

fn apart(a: &Rect, b: &Rect, space: i64) -> bool {
    a.x1 + space <= b.x0 || b.x1 + space <= a.x0 || a.y1 + space <= b.y0 || b.y1 + space <= a.y0
}

impl Over<'_> {
    /// A straight Metal4 leg at x from the taps' height to a Via3 at height y, at least the Metal4 area long.
    fn leg(&self, x: i64, from: i64, y: i64) -> Result<Rect> {
        let half = self.rules.via_size / 2 + self.rules.via_endcap;
        let side = track_width(self.rules) / 2;
        let least = self.tech.snap_up((self.tech.area_rule("Mn_d")? + 2 * side - 1) / (2 * side));
        let (y0, y1) = (from.min(y) - half, from.max(y) + half);
        Ok(Rect::new(x - side, y0, x + side, y1.max(y0 + least)))
    }

    /// Where a leg from height `from` can land on the net's Metal3, clear of the Metal4 drawn so far.
    fn reaches(&self, net: &str, from: i64, obstacles: &[Rect]) -> Result<Vec<Reach>> {
        let tech = self.tech;
        let half = self.rules.via_size / 2 + self.rules.via_endcap;
        let side = track_width(self.rules) / 2;
        let space = tech.rule("Mn_e")?;
        let mut found = Vec::new();
        for line in (self.lines)(net) {
            // anywhere along a track, and across a line of the array only at its centre
            let (x0, x1, y) = if line.width() >= line.height() {
                (line.x0 + half, line.x1 - half, (line.y0 + line.y1) / 2)
            } else {
                let x = (line.x0 + line.x1) / 2;
                (x, x, from.min(line.y1 - half).max(line.y0 + half))
            };
            let (x0, x1, y) = (tech.snap_up(x0), tech.snap_down(x1), tech.snap_down(y));
            let leg = self.leg(0, from, y)?;
            let mut open = vec![(x0, x1)];
            for o in obstacles.iter().filter(|o| o.y0 < leg.y1 + space && o.y1 > leg.y0 - space) {
                let (lo, hi) = (tech.snap_down(o.x0 - space - side), tech.snap_up(o.x1 + space + side));
                open = open.into_iter().flat_map(|(a, b)| [(a, b.min(lo)), (a.max(hi), b)]).filter(|(a, b)| a <= b).collect();
            }
            found.extend(open.into_iter().map(|(x0, x1)| Reach { x0, x1, y }));
        }
        Ok(found)
    }

    /// Each capacitor at its own place or, without one, at the first place where both legs land,
    /// clear of every capacitor placed before it: along the row from the left, then along rows
    /// just below the capacitors already placed.
    fn place(&self, capacitors: &[Capacitor], mims: &[MimDrawing], obstacles: &mut Vec<Rect>) -> Result<Vec<Placed>> {
        let tech = self.tech;
        let space = mim::space();
        let metal3 = tech.layer("Metal3", "drawing")?;
        let metal4 = tech.layer("Metal4", "drawing")?;
        let via3 = tech.layer("Via3", "drawing")?;
        let mut placed: Vec<Option<Placed>> = vec![None; capacitors.len()];
        let mut order: Vec<usize> = (0..capacitors.len()).collect();
        order.sort_by_key(|&k| capacitors[k].at.is_none());
        for k in order {
            let (capacitor, mim) = (&capacitors[k], &mims[k]);
            let name = &capacitor.name;
            let places = mim.tap_places(tech)?;
            let clash = |x: i64, y: i64| {
                let extent = places.extent.moved(x, y);
                placed.iter().enumerate().find_map(|(j, p)| {
                    let (at, taps, _) = p.as_ref()?;
                    (!apart(&extent, &taps.extent.moved(at.0, at.1), space)).then_some(j)
                })
            };
            let rows = match capacitor.at {
                Some([x, y]) => {
                    let (x, y) = (tech.length(&format!("the capacitor {name}'s x"), x)?, tech.length(&format!("the capacitor {name}'s y"), y)?);
                    let extent = places.extent.moved(x, y);
                    if extent.x0 < 0 || extent.y0 < 0 {
                        return Err(Error::Invalid(format!("the capacitor {name} reaches left of or below the cell")));
                    }
                    if let Some(j) = clash(x, y) {
                        return Err(Error::Invalid(format!("the capacitors {} and {name} overlap or stand closer than {} um", capacitors[j].name, space as f64 / 1000.0)));
                    }
                    vec![(x, y)]
                }
                None => {
                    let first = self.top - places.extent.y1;
                    let mut ys = vec![first];
                    ys.extend(placed.iter().flatten().map(|(at, taps, _)| at.1 + taps.extent.y0 - space - places.extent.y1));
                    ys.retain(|&y| y <= first && y + places.extent.y0 >= 0);
                    ys.sort_by(|a, b| b.cmp(a));
                    ys.dedup();
                    ys.into_iter().map(|y| (-places.extent.x0, y)).collect()
                }
            };
            let mut found = None;
            for (start, y) in rows {
                let from = y + places.y;
                let plus = self.reaches(&capacitor.plus, from, obstacles)?;
                let minus = self.reaches(&capacitor.minus, from, obstacles)?;
                let fits = |x: i64| {
                    for p in &plus {
                        for m in &minus {
                            let (p0, p1) = (p.x0.max(x + places.plus.0), p.x1.min(x + places.plus.1));
                            let (m0, m1) = (m.x0.max(x + places.minus.0), m.x1.min(x + places.minus.1));
                            if p0 > p1 || m0 > m1 {
                                continue;
                            }
                            if p1 - m0 >= places.apart {
                                return Some(((p0.max(m0 + places.apart), *p), (m0, *m)));
                            }
                            if m1 - p0 >= places.apart {
                                return Some(((p0, *p), (m0.max(p0 + places.apart), *m)));
                            }
                        }
                    }
                    None
                };
                let mut candidates = vec![start];
                if capacitor.at.is_none() {
                    // the lowest places where one more constraint is met
                    for p in &plus {
                        candidates.push(p.x0 - places.plus.1);
                        for m in &minus {
                            candidates.push(m.x0 + places.apart - places.plus.1);
                            candidates.push(p.x0 + places.apart - places.minus.1);
                        }
                    }
                    candidates.extend(minus.iter().map(|m| m.x0 - places.minus.1));
                    for (at, taps, _) in placed.iter().flatten() {
                        candidates.push(at.0 + taps.extent.x1 + space - places.extent.x0);
                    }
                    candidates = candidates.into_iter().filter(|&x| x >= start).map(|x| tech.snap_up(x)).collect();
                    candidates.sort();
                    candidates.dedup();
                }
                found = candidates.into_iter().filter(|&x| clash(x, y).is_none()).find_map(|x| fits(x).map(|f| (x, y, f)));
                if found.is_some() {
                    break;
                }
            }
            let Some((x, y, ((plus_x, plus_reach), (minus_x, minus_reach)))) = found else {
                return Err(Error::Invalid(format!(
                    "the capacitor {name} finds no place where straight Metal4 legs from its plates reach {} and {}",
                    capacitor.plus, capacitor.minus
                )));
            };
            let from = y + places.y;
            let mut legs = Drawing::default();
            for (leg_x, reach) in [(plus_x, plus_reach), (minus_x, minus_reach)] {
                let leg = self.leg(leg_x, from, reach.y)?;
                let (via, landing) = self.rules.via(leg_x, reach.y);
                legs.rect(metal4, leg);
                legs.rect(via3, via);
                legs.rect(metal3, landing);
                obstacles.push(leg);
            }
            let taps = mim.taps(tech, plus_x - x, minus_x - x)?;
            placed[k] = Some(((x, y), taps, legs));
        }
        Ok(placed.into_iter().flatten().collect())
    }
}
