use crate::error::{Error, Result};
use crate::geom::{Drawing, Rect};

/// The one rule for every cell, port and net name: a letter, then letters, digits and underscores.
/// A name such as 0 would be ground in SPICE, and a space or a comma would split it in the views.
pub fn check_name(what: &str, name: &str) -> Result<()> {
    let mut chars = name.chars();
    let first = chars.next().is_some_and(|c| c.is_ascii_alphabetic());
    if !first || !chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(Error::Invalid(format!("{what} '{name}' is not a name: a letter, then letters, digits and _")));
    }
    Ok(())
}
use crate::tech::GdsLayer;

/// One shape of a port on a routing layer: its LEF name, its pin and text purposes in GDS.
#[derive(Debug, Clone, PartialEq)]
pub struct PinShape {
    pub layer: String,
    pub pin: GdsLayer,
    pub text: GdsLayer,
    pub rect: Rect,
}

/// A port's name is written as a text on its first shape.
#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub shapes: Vec<PinShape>,
}

/// A transistor with four terminals, or a MIM capacitor with two.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum DeviceKind {
    Mos,
    Mim,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub kind: DeviceKind,
    /// drain, gate, source, bulk, or a MIM's top and bottom plate and two empty names
    pub nets: [String; 4],
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
    pub multiplier: u32,
    pub group: String,
    pub gates: Vec<Rect>,
    /// a dummy with every terminal on one net, drawn but left out of the netlist
    pub shorted: bool,
}

impl Device {
    /// A dummy finger with every terminal but the bulk on `net`.
    pub fn dummy(name: &str, model: &str, net: &str, w: i64, l: i64, gate: Rect) -> Device {
        Device {
            name: name.to_string(),
            model: model.to_string(),
            kind: DeviceKind::Mos,
            nets: [net, net, net, "b"].map(String::from),
            w,
            l,
            fingers: 1,
            multiplier: 1,
            group: "dummy".to_string(),
            gates: vec![gate],
            shorted: true,
        }
    }
}

/// A subcircuit called from a cell's netlist, with its nets in the callee's port order.
#[derive(Debug, Clone, PartialEq)]
pub struct Call {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: Cell,
    pub x: i64,
    pub y: i64,
    /// reflected about the x axis before it is moved to (x, y)
    pub flipped: bool,
}

/// The device a core subcell draws, as the kit's PCell takes it: total width, length, fingers.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CoreDevice {
    pub model: &'static str,
    pub kind: &'static str,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub core: Option<CoreDevice>,
    pub drawing: Drawing,
    pub instances: Vec<Instance>,
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
    pub calls: Vec<Call>,
    pub boundary: Rect,
}

impl Cell {
    pub fn new(name: &str, boundary: Rect) -> Cell {
        Cell {
            name: name.to_string(),
            core: None,
            drawing: Drawing::default(),
            instances: Vec::new(),
            ports: Vec::new(),
            devices: Vec::new(),
            calls: Vec::new(),
            boundary,
        }
    }

    /// Every shape of the cell and its subcells, in the cell's coordinates.
    pub fn flat(&self) -> Drawing {
        let mut all = self.drawing.clone();
        for instance in &self.instances {
            let below = instance.cell.flat();
            let below = if instance.flipped { below.flipped() } else { below };
            all.extend(&below.moved(instance.x, instance.y));
        }
        all
    }

    /// Every core subcell below this cell, each once, in the order first placed.
    pub fn cores(&self) -> Vec<(&str, CoreDevice)> {
        let mut found: Vec<(&str, CoreDevice)> = Vec::new();
        for instance in &self.instances {
            if let Some(core) = instance.cell.core {
                if !found.iter().any(|(n, _)| *n == instance.cell.name) {
                    found.push((&instance.cell.name, core));
                }
            }
            for below in instance.cell.cores() {
                if !found.iter().any(|(n, _)| *n == below.0) {
                    found.push(below);
                }
            }
        }
        found
    }

    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|p| p.name == name)
    }
}
