use serde::{Deserialize, Serialize};

use crate::array::CentroidArray;
use crate::bounds;
use crate::cell::{check_name, Cell, Instance, Port};
use crate::composite::{self, Part, Plan, Slot};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mos::{self, Mos, MosKind};
use crate::row::{self, Rules};
use crate::tech::Tech;
use crate::unitrow::track_width;

/// One output of the array with the cascode that carries it to a port.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CascodedOutput {
    /// the array output, the cascode's source
    pub source: String,
    /// the port at the cascode's drain
    pub drain: String,
}

/// The cascode for one unit of current. An output of k units takes k times its width, in fingers
/// that follow from `finger_width`, so a `fingers` key is read only to be refused.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cascode {
    pub kind: MosKind,
    pub w: f64,
    pub l: f64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub fingers: Option<u32>,
}

/// A centroid array whose outputs each leave through a PMOS cascode. The cascode gates share one
/// line, held by a wide-swing bias and a MOS capacitor to vdd. The bias takes its current from an
/// output of the array into an nmos mirror, whose copy pulls that current out of a pmos diode from
/// vdd, so the line sits one diode voltage below vdd.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CascodedReference {
    /// the array, with its gate line given a port of its own
    pub array: CentroidArray,
    pub outputs: Vec<CascodedOutput>,
    /// the array output that feeds the bias
    pub bias: String,
    pub cascode: Cascode,
    /// the widest finger of a cascode
    pub finger_width: f64,
    pub bias_diode: Mos,
    pub bias_mirror: Mos,
    pub capacitor: Mos,
    #[serde(default = "ground")]
    pub ground: String,
}

fn ground() -> String {
    "vss".to_string()
}

/// The line that joins the cascode gates.
const LINE: &str = "cascode_gate";

/// Fingers and their width for a total width, the fewest fingers no wider than `widest`, each
/// finger on the grid.
fn fingers_for(total: i64, widest: i64, grid: i64) -> (u32, i64) {
    let count = ((total + widest - 1) / widest).max(1);
    let finger = ((total + count - 1) / count + grid - 1) / grid * grid;
    (count as u32, finger)
}

/// A length of the description in nm, on the grid and no less than the kit's `rule`. Callers
/// refuse a huge value before this, since the grid check would take it as off the grid.
fn at_least(tech: &Tech, what: &str, um: f64, rule: &str) -> Result<i64> {
    let nm = tech.length(what, um)?;
    let minimum = tech.rule(rule)?;
    if nm < minimum {
        return Err(Error::BelowMinimum { what: what.to_string(), value_um: um, rule: rule.to_string(), minimum_um: minimum as f64 / 1000.0 });
    }
    Ok(nm)
}

/// Who gave a net of the cell its name.
#[derive(Clone, Copy, PartialEq)]
enum Owner {
    Array,
    Line,
    Ground,
    Drain,
    /// the diode's drain, which is the array's gate
    DiodeDrain,
}

/// A net of the cell, the key that named it as the user finds it, and what it is.
struct Net<'a> {
    name: &'a str,
    owner: Owner,
    key: String,
    role: String,
    note: &'static str,
}

impl CascodedReference {
    /// Every refusal that needs no drawing, and the cascode of each output.
    fn check(&self, tech: &Tech) -> Result<Vec<Mos>> {
        // ARRAY
        self.array.check()?;
        if self.array.unit.kind != MosKind::Pmos {
            return Err(Error::Invalid(format!(
                "array unit kind = \"{}\" must be \"pmos\", as the cascodes above the array are pmos",
                self.array.unit.kind.name()
            )));
        }
        if self.array.bulk != self.array.source {
            return Err(Error::Invalid(format!(
                "array bulk = \"{}\" must be the array's source {}, the supply of the cascode block",
                self.array.bulk, self.array.source
            )));
        }
        let gate = self.array.gate.as_deref().ok_or_else(|| Error::Invalid("the array needs a gate port of its own".to_string()))?;
        let diode = self.array.outputs.iter().find(|o| o.diode).map(|o| o.name.as_str()).unwrap_or_default();
        let supply = self.array.source.as_str();

        // PARTS
        let cascode = Mos { kind: self.cascode.kind, w: self.cascode.w, l: self.cascode.l, fingers: 1 };
        let kinds = [
            (&cascode, MosKind::Pmos, "cascode"),
            (&self.bias_diode, MosKind::Pmos, "bias_diode"),
            (&self.bias_mirror, MosKind::Nmos, "bias_mirror"),
            (&self.capacitor, MosKind::Pmos, "capacitor"),
        ];
        mos::check_kinds(&kinds)?;
        if let Some(fingers) = self.cascode.fingers {
            return Err(Error::Invalid(format!(
                "cascode fingers = {fingers} cannot be given, since each cascode takes the fewest fingers no wider than finger_width"
            )));
        }
        for (table, part) in [("array unit", &self.array.unit), ("bias_diode", &self.bias_diode), ("bias_mirror", &self.bias_mirror), ("capacitor", &self.capacitor)] {
            part.resolve(tech).map_err(|e| e.of_part(table))?;
        }

        // OUTPUTS
        let units = |name: &str| self.array.outputs.iter().find(|o| o.name == name).map(|o| o.units);
        if units(&self.bias).is_none() {
            return Err(Error::Invalid(format!("the bias output {} is not an output of the array", self.bias)));
        }
        if self.bias == diode {
            return Err(Error::Invalid(format!("bias = \"{}\" is the array's diode, whose drain must reach the gate {gate} through its cascode", self.bias)));
        }
        let mut counts = Vec::new();
        for (index, output) in self.outputs.iter().enumerate() {
            check_name("port", &output.drain)?;
            let count = units(&output.source).ok_or_else(|| Error::Invalid(format!("{} is not an output of the array", output.source)))?;
            if output.source == self.bias {
                return Err(Error::Invalid(format!("the bias output {} cannot also take a cascode", self.bias)));
            }
            if let Some(first) = self.outputs[..index].iter().find(|o| o.source == output.source) {
                return Err(Error::Invalid(format!("outputs source = \"{}\" has two cascodes, to {} and {}", output.source, first.drain, output.drain)));
            }
            if output.source == diode && output.drain != gate {
                return Err(Error::Invalid(format!("outputs drain = \"{}\" of the diode {diode} must be the array's gate {gate}", output.drain)));
            }
            counts.push(count);
        }
        for output in &self.array.outputs {
            if output.name != self.bias && !self.outputs.iter().any(|o| o.source == output.name) {
                return Err(Error::Invalid(format!("the array output {} has no cascode", output.name)));
            }
        }

        // NETS
        // The cascode gate line comes first, so that a clash names the key the user gave.
        check_name("port", &self.ground)?;
        let inside = "a net inside the cell";
        let mut nets = vec![
            Net { name: LINE, owner: Owner::Line, key: String::new(), role: format!("the cascode gate line {LINE}"), note: inside },
            Net { name: supply, owner: Owner::Array, key: format!("array source = \"{supply}\""), role: format!("the supply {supply}"), note: "" },
            Net { name: gate, owner: Owner::Array, key: format!("array gate = \"{gate}\""), role: format!("the array's gate {gate}"), note: "" },
            Net { name: &self.ground, owner: Owner::Ground, key: format!("ground = \"{}\"", self.ground), role: format!("the ground {}", self.ground), note: "" },
        ];
        for output in &self.array.outputs {
            let key = format!("array outputs name = \"{}\"", output.name);
            nets.push(Net { name: &output.name, owner: Owner::Array, key, role: format!("the array output {}", output.name), note: inside });
        }
        for output in &self.outputs {
            let key = format!("outputs drain = \"{}\" of {}", output.drain, output.source);
            let role = format!("the drain {} of {}", output.drain, output.source);
            let owner = if output.source == diode { Owner::DiodeDrain } else { Owner::Drain };
            nets.push(Net { name: &output.drain, owner, key, role, note: "" });
        }
        for (index, net) in nets.iter().enumerate() {
            for other in &nets[..index] {
                let array_own = net.owner == Owner::Array && other.owner == Owner::Array;
                let diode_to_gate = net.owner == Owner::DiodeDrain && other.name == gate;
                if array_own || diode_to_gate || !net.name.eq_ignore_ascii_case(other.name) {
                    continue;
                }
                if net.name != other.name {
                    return Err(Error::Invalid(format!("{} and {} differ only in case, which SPICE takes as one", net.key, other.role)));
                }
                let note = match (net.owner, other.name == gate) {
                    (Owner::Drain, true) => "which only the diode's cascode takes",
                    _ => other.note,
                };
                let note = if note.is_empty() { String::new() } else { format!(", {note}") };
                return Err(Error::Invalid(format!("{} is {}{note}", net.key, other.role)));
            }
        }

        // SIZES
        let widest = {
            let what = "finger_width";
            bounds::number(what, self.finger_width)?;
            bounds::length(what, self.finger_width)?;
            at_least(tech, what, self.finger_width, "Act_a")?
        };
        bounds::number("cascode w", self.cascode.w)?;
        let unit_nm = (self.cascode.w * 1000.0).round();
        let total: u32 = counts.iter().sum();
        // the first output of the most units, as max_by_key keeps the last of equals
        let widest_output = self.outputs.iter().zip(&counts).rev().max_by_key(|(_, &k)| k);
        if let Some((output, &largest)) = widest_output.filter(|(_, &k)| unit_nm * k as f64 > (bounds::MAX_FINGERS as i64 * widest) as f64) {
            let maximum = tech.snap_down(bounds::MAX_FINGERS as i64 * widest / largest as i64);
            return Err(Error::Invalid(format!(
                "cascode w = {} um is above the largest that gaugecells draws, {} um, for the {largest} units of {} in {} fingers of finger_width = {} um",
                bounds::quote(self.cascode.w),
                maximum as f64 / 1000.0,
                output.source,
                bounds::MAX_FINGERS,
                bounds::quote(self.finger_width)
            )));
        }
        let gate_width = bounds::MAX_GATE_WIDTH_UM * 1000.0;
        if unit_nm * total as f64 > gate_width {
            let maximum = tech.snap_down(gate_width as i64 / total as i64);
            return Err(Error::Invalid(format!(
                "cascode w = {} um is above the largest that gaugecells draws, {} um, for the {total} cascoded units in a gate width of {} um",
                bounds::quote(self.cascode.w),
                maximum as f64 / 1000.0,
                bounds::MAX_GATE_WIDTH_UM
            )));
        }
        let unit_w = at_least(tech, "cascode w", self.cascode.w, "Act_a")?;
        bounds::number("cascode l", self.cascode.l)?;
        bounds::length("cascode l", self.cascode.l)?;
        at_least(tech, "cascode l", self.cascode.l, "Gat_a")?;

        // CASCODES
        let mut cascodes = Vec::new();
        for (output, count) in self.outputs.iter().zip(&counts) {
            let (fingers, finger) = fingers_for(unit_w * *count as i64, widest, tech.grid);
            let mos = Mos { kind: MosKind::Pmos, w: (finger * fingers as i64) as f64 / 1000.0, l: self.cascode.l, fingers };
            mos.resolve(tech).map_err(|e| {
                Error::Invalid(format!(
                    "the cascode of {} from cascode w = {} um and finger_width = {} um: {e}",
                    output.source,
                    bounds::quote(self.cascode.w),
                    bounds::quote(self.finger_width)
                ))
            })?;
            cascodes.push(mos);
        }
        Ok(cascodes)
    }

    fn parts(&self, tech: &Tech) -> Result<(Vec<Slot>, Vec<String>)> {
        let cascodes = self.check(tech)?;
        let gate = self.array.gate.clone().unwrap_or_default();
        let supply = self.array.source.clone();
        let line = LINE;
        let mut ports = vec![gate.clone()];
        let mut parts = Vec::new();
        for (k, (output, mos)) in self.outputs.iter().zip(&cascodes).enumerate() {
            parts.push(Part::new(&format!("MC{k}"), mos, [&output.drain, line, &output.source]));
            if output.drain != gate {
                ports.push(output.drain.clone());
            }
        }
        ports.push(supply.clone());
        ports.push(self.ground.clone());

        // nmos mirror under the bias diode and the capacitor, then the cascodes
        let part = Part::new;
        let mut slots = vec![
            Slot::pair(part("MN1", &self.bias_mirror, [&self.bias, &self.bias, &self.ground]), part("MB", &self.bias_diode, [line, line, &supply])),
            Slot::pair(part("MN2", &self.bias_mirror, [line, &self.bias, &self.ground]), part("MCAP", &self.capacitor, [&supply, line, &supply])),
        ];
        slots.extend(parts.into_iter().map(Slot::upper));
        Ok((slots, ports))
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        check_name("cell", name)?;
        let (slots, ports) = self.parts(tech)?;
        let gate = self.array.gate.clone().unwrap_or_default();
        let supply = self.array.source.clone();
        let array = self.array.build(&format!("{name}_array"), tech)?;

        // CASCODE BLOCK
        // Every net that an array line brings up crosses the block, so that it meets its line
        // wherever the line stands.
        let mut through: Vec<&str> = vec![&gate, &self.bias, &supply, &self.ground];
        through.extend(self.outputs.iter().map(|o| o.source.as_str()));
        let mut block_ports: Vec<&str> = ports.iter().map(String::as_str).collect();
        block_ports.push(&self.bias);
        block_ports.extend(self.outputs.iter().map(|o| o.source.as_str()));
        let mut order: Vec<&str> = vec![&self.ground, &self.bias, LINE, &gate];
        order.extend(self.outputs.iter().map(|o| o.source.as_str()));
        order.extend(self.outputs.iter().map(|o| o.drain.as_str()).filter(|d| *d != gate));
        order.push(&supply);
        let plan = Plan { ports: &block_ports, supply: &supply, ground: &self.ground, through: &through, order: &order };
        let block = composite::build(tech, &format!("{name}_cascodes"), &slots, &plan)?;

        // PLACES
        // The block stands above the array with the NWell space and a ring's width between them.
        let rules = Rules::read(tech)?;
        let gap = tech.snap_up(tech.rule("NW_b")?.max(tech.rule("Act_b")?) * 2);
        let block_y = array.boundary.y1 + gap;
        let block_x = 0;

        // LINES TO THE BLOCK
        // Each array line climbs on Metal4 from its top to its net's track in the block.
        let metal3 = tech.layer("Metal3", "drawing")?;
        let metal4 = tech.layer("Metal4", "drawing")?;
        let via3 = tech.layer("Via3", "drawing")?;
        let wide = track_width(&rules);
        let track = |net: &str| -> Result<Rect> {
            block
                .port(net)
                .and_then(|p| p.shapes.iter().find(|s| s.layer == "Metal3"))
                .map(|s| s.rect.moved(block_x, block_y))
                .ok_or_else(|| Error::Invalid(format!("the cascode block has no track for {net}")))
        };
        // a block narrower than the array is the usual reason that a track misses its line
        let missed = |what: String| {
            let (block_width, array_width) = (block.boundary.width(), array.boundary.width());
            if block_width >= array_width {
                return Error::Invalid(what);
            }
            let um = |nm: i64| nm as f64 / 1000.0;
            Error::Invalid(format!("the cascode block, {} um wide, is narrower than the array, {} um wide, so {what}", um(block_width), um(array_width)))
        };
        let mut top = Drawing::default();
        let mut lines: Vec<(String, Rect)> = Vec::new();
        for port in &array.ports {
            if port.name == supply {
                continue;
            }
            let line = port.shapes.first().map(|s| s.rect).ok_or_else(|| Error::Invalid(format!("array port {} has no shape", port.name)))?;
            lines.push((port.name.clone(), line));
        }
        for (net, line) in &lines {
            let track = track(net)?;
            if track.x0 > line.x0 || track.x1 < line.x1 {
                return Err(missed(format!("the track of {net} does not reach over its array line")));
            }
            let cx = line.x0 + wide / 2;
            let (low_via, low) = rules.via(cx, line.y1 - wide / 2);
            let (high_via, high) = rules.via(cx, (track.y0 + track.y1) / 2);
            top.rect(via3, low_via);
            top.rect(via3, high_via);
            top.rect(metal3, low.union(&Rect::new(line.x0, line.y1 - wide, line.x1, line.y1)));
            top.rect(metal3, high);
            top.rect(metal4, low.union(&high));
        }
        // vdd of the array joins the block's vdd track from the top of each source line
        let supply_track = track(&supply)?;
        let array_supply = array.port(&supply).ok_or_else(|| Error::Invalid("the array has no supply port".to_string()))?;
        for shape in array_supply.shapes.iter().filter(|s| s.layer == "Metal3") {
            let line = shape.rect;
            if supply_track.x0 > line.x0 || supply_track.x1 < line.x1 {
                return Err(missed("the supply track does not reach over the array's source lines".to_string()));
            }
            let cx = line.x0 + wide / 2;
            let (low_via, low) = rules.via(cx, line.y1 - wide / 2);
            let (high_via, high) = rules.via(cx, (supply_track.y0 + supply_track.y1) / 2);
            top.rect(via3, low_via);
            top.rect(via3, high_via);
            top.rect(metal3, high);
            top.rect(metal4, low.union(&high));
        }

        // TOP CELL
        let boundary = array.boundary.union(&block.boundary.moved(block_x, block_y));
        let boundary = Rect::new(0, 0, boundary.x1, boundary.y1);
        let mut cell = Cell::new(name, boundary);
        top.rect(tech.layer("prBoundary", "boundary")?, boundary);
        cell.drawing = top;
        cell.instances.push(Instance { cell: array.clone(), x: 0, y: 0, flipped: false });
        cell.instances.push(Instance { cell: block.clone(), x: block_x, y: block_y, flipped: false });

        // PORTS
        for port in &ports {
            let mut shapes = Vec::new();
            if let Some(own) = block.port(port) {
                for shape in &own.shapes {
                    shapes.push(row::pin(tech, &shape.layer, shape.rect.moved(block_x, block_y))?);
                }
            }
            if *port == supply {
                for shape in &array_supply.shapes {
                    shapes.push(row::pin(tech, &shape.layer, shape.rect)?);
                }
            }
            if shapes.is_empty() {
                return Err(Error::Invalid(format!("{name}: port {port} has no shape")));
            }
            cell.ports.push(Port { name: port.clone(), shapes });
        }

        // DEVICES
        cell.devices.extend(array.devices.iter().cloned());
        for device in &block.devices {
            let mut device = device.clone();
            device.gates = device.gates.iter().map(|g| g.moved(block_x, block_y)).collect();
            cell.devices.push(device);
        }
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::fingers_for;

    #[test]
    fn fingers_stay_under_the_widest_and_on_the_grid() {
        assert_eq!(fingers_for(30000, 4000, 5), (8, 3750));
        assert_eq!(fingers_for(26000, 4000, 5), (7, 3715));
        assert_eq!(fingers_for(2000, 4000, 5), (1, 2000));
        // just past the widest takes one more finger
        assert_eq!(fingers_for(4005, 4000, 5), (2, 2005));
        assert_eq!(fingers_for(4000, 4000, 5), (1, 4000));
    }
}
