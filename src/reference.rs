use serde::{Deserialize, Serialize};

use crate::array::CentroidArray;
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
    /// the cascode for one unit of current; an output of k units takes k times its width
    pub cascode: Mos,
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

/// Fingers and their width for a total width, the fewest fingers no wider than `widest`, each
/// finger on the grid.
fn fingers_for(total: i64, widest: i64, grid: i64) -> (u32, i64) {
    let count = ((total + widest - 1) / widest).max(1);
    let finger = ((total + count - 1) / count + grid - 1) / grid * grid;
    (count as u32, finger)
}

impl CascodedReference {
    fn parts(&self, tech: &Tech) -> Result<(Vec<Slot>, Vec<String>)> {
        let kinds = [
            (&self.cascode, MosKind::Pmos, "cascode"),
            (&self.bias_diode, MosKind::Pmos, "bias_diode"),
            (&self.bias_mirror, MosKind::Nmos, "bias_mirror"),
            (&self.capacitor, MosKind::Pmos, "capacitor"),
        ];
        mos::check_kinds(&kinds)?;
        let gate = self.array.gate.clone().ok_or_else(|| Error::Invalid("the array needs a gate port of its own".to_string()))?;
        let supply = self.array.source.clone();
        let line = "cascode_gate";
        let units = |name: &str| self.array.outputs.iter().find(|o| o.name == name).map(|o| o.units);
        if units(&self.bias).is_none() {
            return Err(Error::Invalid(format!("the bias output {} is not an output of the array", self.bias)));
        }
        let grid = tech.grid;
        let unit_w = (self.cascode.w * 1000.0).round() as i64;
        let widest = (self.finger_width * 1000.0).round() as i64;
        let mut cascodes = Vec::new();
        let mut ports = vec![gate.clone()];
        for (k, output) in self.outputs.iter().enumerate() {
            check_name("port", &output.drain)?;
            let count = units(&output.source).ok_or_else(|| Error::Invalid(format!("{} is not an output of the array", output.source)))?;
            if output.source == self.bias {
                return Err(Error::Invalid(format!("the bias output {} cannot also take a cascode", self.bias)));
            }
            let (fingers, finger) = fingers_for(unit_w * count as i64, widest, grid);
            let mos = Mos { kind: MosKind::Pmos, w: (finger * fingers as i64) as f64 / 1000.0, l: self.cascode.l, fingers };
            cascodes.push(Part::new(&format!("MC{k}"), &mos, [&output.drain, line, &output.source]));
            if output.drain != gate {
                ports.push(output.drain.clone());
            }
        }
        for output in &self.array.outputs {
            if output.name != self.bias && !self.outputs.iter().any(|o| o.source == output.name) {
                return Err(Error::Invalid(format!("the array output {} has no cascode", output.name)));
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
        slots.extend(cascodes.into_iter().map(Slot::upper));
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
        let mut order: Vec<&str> = vec![&self.ground, &self.bias, "cascode_gate", &gate];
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
                return Err(Error::Invalid(format!("the track of {net} does not reach over its array line")));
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
                return Err(Error::Invalid("the supply track does not reach over the array's source lines".to_string()));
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
