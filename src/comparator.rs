use serde::{Deserialize, Serialize};

use crate::bounds;
use crate::cell::{check_name, Call, Cell, Instance, Port};
use crate::composite::{self, Part, Plan, Slot};
use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};
use crate::mos::{self, Mos, MosKind};
use crate::row;
use crate::tech::Tech;

/// A low-input-impedance current comparator with a latch. Complementary followers take the input
/// current to the rails under an inverting amplifier, and near balance the input node integrates.
/// Two more inverters feed a transparent latch of a Schmitt trigger and an inverter, which holds
/// while en_latch is high. While it holds, a transmission gate from the input to the amplifier's
/// output resets the input towards the trip point. out is high while current is drawn out of iin.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CurrentComparator {
    pub follower_n: Mos,
    pub follower_p: Mos,
    pub amplifier_n: Mos,
    pub amplifier_p: Mos,
    pub reset_n: Mos,
    pub reset_p: Mos,
    pub second_n: Mos,
    pub second_p: Mos,
    pub buffer_n: Mos,
    pub buffer_p: Mos,
    pub switch_n: Mos,
    pub switch_p: Mos,
    pub trigger_n: Mos,
    pub trigger_p: Mos,
    pub trigger_feedback_n: Mos,
    pub trigger_feedback_p: Mos,
    pub logic_n: Mos,
    pub logic_p: Mos,
}

pub const PORTS: [&str; 5] = ["iin", "en_latch", "out", "vdd", "vss"];

impl CurrentComparator {
    /// Every part of the description with the kind its role needs and its key.
    fn parts(&self) -> [(&Mos, MosKind, &'static str); 18] {
        [
            (&self.follower_n, MosKind::Nmos, "follower_n"),
            (&self.follower_p, MosKind::Pmos, "follower_p"),
            (&self.amplifier_n, MosKind::Nmos, "amplifier_n"),
            (&self.amplifier_p, MosKind::Pmos, "amplifier_p"),
            (&self.reset_n, MosKind::Nmos, "reset_n"),
            (&self.reset_p, MosKind::Pmos, "reset_p"),
            (&self.second_n, MosKind::Nmos, "second_n"),
            (&self.second_p, MosKind::Pmos, "second_p"),
            (&self.buffer_n, MosKind::Nmos, "buffer_n"),
            (&self.buffer_p, MosKind::Pmos, "buffer_p"),
            (&self.switch_n, MosKind::Nmos, "switch_n"),
            (&self.switch_p, MosKind::Pmos, "switch_p"),
            (&self.trigger_n, MosKind::Nmos, "trigger_n"),
            (&self.trigger_p, MosKind::Pmos, "trigger_p"),
            (&self.trigger_feedback_n, MosKind::Nmos, "trigger_feedback_n"),
            (&self.trigger_feedback_p, MosKind::Pmos, "trigger_feedback_p"),
            (&self.logic_n, MosKind::Nmos, "logic_n"),
            (&self.logic_p, MosKind::Pmos, "logic_p"),
        ]
    }

    /// Every transistor with its drain, gate and source, each nmos part with the pmos part above it.
    pub fn slots(&self) -> Result<Vec<Slot>> {
        mos::check_kinds(&self.parts())?;
        // Every part keeps one dummy at each end, which also leaves room for its three columns.
        let part = Part::new;
        Ok(vec![
            // INPUT STAGE
            // The reset is a transmission gate, so that it conducts at every corner and the charge
            // that its halves release at turn-off largely cancels on the input.
            Slot::pair(part("MG1", &self.reset_n, ["iin", "en_latch", "amp"]), part("MG2", &self.reset_p, ["iin", "en_b", "amp"])),
            // A follower's outer diffusions and dummies sit on its rail, so that with two fingers the
            // input has one shared diffusion and no dummy gate on it.
            Slot::pair(part("MF1", &self.follower_n, ["iin", "amp", "vdd"]), part("MF2", &self.follower_p, ["iin", "amp", "vss"])),
            Slot::pair(part("MA1", &self.amplifier_n, ["amp", "iin", "vss"]), part("MA2", &self.amplifier_p, ["amp", "iin", "vdd"])),
            Slot::pair(part("MB1", &self.second_n, ["second", "amp", "vss"]), part("MB2", &self.second_p, ["second", "amp", "vdd"])),
            Slot::pair(part("MC1", &self.buffer_n, ["sense", "second", "vss"]), part("MC2", &self.buffer_p, ["sense", "second", "vdd"])),
            // LATCH
            // A switch pairs with a part that shares its gate. Where the two parts' pins of one
            // place differ, the lower part's net takes the lower track: hold, en_b, sense, out.
            Slot::pair(part("MT1", &self.switch_n, ["hold", "en_b", "sense"]), part("MH2", &self.switch_p, ["hold", "en_b", "out"])),
            Slot::pair(part("MH1", &self.switch_n, ["hold", "en_latch", "out"]), part("ME2", &self.logic_p, ["en_b", "en_latch", "vdd"])),
            Slot::pair(part("ME1", &self.logic_n, ["en_b", "en_latch", "vss"]), part("MT2", &self.switch_p, ["sense", "en_latch", "hold"])),
            Slot::pair(part("MS1", &self.trigger_n, ["lower", "hold", "vss"]), part("MS3", &self.trigger_p, ["upper", "hold", "vdd"])),
            Slot::pair(part("MS2", &self.trigger_n, ["decide", "hold", "lower"]), part("MS4", &self.trigger_p, ["decide", "hold", "upper"])),
            Slot::pair(
                part("MS5", &self.trigger_feedback_n, ["vdd", "decide", "lower"]),
                part("MS6", &self.trigger_feedback_p, ["vss", "decide", "upper"]),
            ),
            Slot::pair(part("MQ1", &self.logic_n, ["out", "decide", "vss"]), part("MQ2", &self.logic_p, ["out", "decide", "vdd"])),
        ])
    }

    pub fn build(&self, name: &str, tech: &Tech) -> Result<Cell> {
        let slots = self.slots()?;
        // The rows check these sizes again, but only here does a refusal name the part.
        for (mos, _, part) in self.parts() {
            mos.resolve(tech).map_err(|e| e.of_part(part))?;
        }
        // The input and the amplifier's output lie apart with the ground track between them, so
        // that the amplifier's swing does not couple back into the input.
        let order = ["en_latch", "hold", "en_b", "sense", "out", "decide", "lower", "upper", "vdd", "iin", "vss", "amp", "second"];
        let plan = Plan { ports: &PORTS, supply: "vdd", ground: "vss", through: &["vdd", "vss", "en_latch"], order: &order };
        composite::build(tech, name, &slots, &plan)
    }
}

/// Comparators side by side in a row, joined by their vdd, vss and en_latch tracks. The ports are
/// n1.., en_latch, t1.., vdd and vss, each comparator's input and output numbered from the left.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ComparatorBank {
    /// the catalogue cell that each place holds
    pub comparator: String,
    pub count: u32,
}

impl ComparatorBank {
    pub fn port_names(&self) -> Vec<String> {
        let mut names: Vec<String> = (1..=self.count).map(|k| format!("n{k}")).collect();
        names.push("en_latch".to_string());
        names.extend((1..=self.count).map(|k| format!("t{k}")));
        names.push("vdd".to_string());
        names.push("vss".to_string());
        names
    }

    pub fn build(&self, name: &str, tech: &Tech, comparator: &Cell) -> Result<Cell> {
        check_name("comparator", &self.comparator)?;
        if self.count == 0 {
            return Err(Error::Invalid("count = 0: a bank needs at least one comparator".to_string()));
        }
        bounds::count("count", self.count, 64)?;
        let names: Vec<&str> = comparator.ports.iter().map(|p| p.name.as_str()).collect();
        if names != PORTS {
            return Err(Error::Invalid(format!("{} has the ports {}, not those of a current comparator", comparator.name, names.join(" "))));
        }
        let track = |port: &str| -> Result<Rect> {
            comparator
                .port(port)
                .and_then(|p| p.shapes.iter().find(|s| s.layer == "Metal3"))
                .map(|s| s.rect)
                .ok_or_else(|| Error::Invalid(format!("{} has no Metal3 track for {port}", comparator.name)))
        };

        // PLACES
        // Neighbours keep the NWell space between their wells and their ptap rings apart.
        let gap = tech.snap_up(tech.rule("NW_b")?.max(tech.rule("Act_b")?));
        let pitch = comparator.boundary.width() + gap;
        let width = pitch * self.count as i64 - gap;
        let mut cell = Cell::new(name, Rect::new(0, 0, width, comparator.boundary.height()));
        let metal3 = tech.layer("Metal3", "drawing")?;
        let mut drawing = Drawing::default();
        for k in 0..self.count as i64 {
            cell.instances.push(Instance { cell: comparator.clone(), x: k * pitch, y: 0, flipped: false });
        }

        // SHARED TRACKS
        let mut shared = Vec::new();
        for port in ["en_latch", "vdd", "vss"] {
            let own = track(port)?;
            if own.x0 != 0 || own.x1 != comparator.boundary.width() {
                return Err(Error::Invalid(format!("the {port} track of {} does not cross the cell", comparator.name)));
            }
            let line = Rect::new(0, own.y0, width, own.y1);
            drawing.rect(metal3, line);
            shared.push((port, line));
        }
        drawing.rect(tech.layer("prBoundary", "boundary")?, cell.boundary);

        // PORTS AND CALLS
        let shape = |r: Rect| row::pin(tech, "Metal3", r);
        let own_pin = |port: &str, k: i64| -> Result<Rect> { Ok(track(port)?.moved(k * pitch, 0)) };
        let mut ports = Vec::new();
        for k in 0..self.count as i64 {
            let pin = own_pin("iin", k)?;
            drawing.rect(metal3, pin);
            ports.push(Port { name: format!("n{}", k + 1), shapes: vec![shape(pin)?] });
        }
        let line = |port: &str| shared.iter().find(|(p, _)| *p == port).map(|(_, r)| *r).unwrap_or(Rect::new(0, 0, 0, 0));
        ports.push(Port { name: "en_latch".to_string(), shapes: vec![shape(line("en_latch"))?] });
        for k in 0..self.count as i64 {
            let pin = own_pin("out", k)?;
            drawing.rect(metal3, pin);
            ports.push(Port { name: format!("t{}", k + 1), shapes: vec![shape(pin)?] });
        }
        ports.push(Port { name: "vdd".to_string(), shapes: vec![shape(line("vdd"))?] });
        ports.push(Port { name: "vss".to_string(), shapes: vec![shape(line("vss"))?] });
        cell.ports = ports;
        cell.drawing = drawing;
        for k in 1..=self.count {
            let nets = [format!("n{k}"), "en_latch".to_string(), format!("t{k}"), "vdd".to_string(), "vss".to_string()];
            cell.calls.push(Call { name: format!("C{k}"), cell: comparator.name.clone(), nets: nets.to_vec() });
        }
        Ok(cell)
    }
}
