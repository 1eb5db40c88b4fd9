use crate::cell::Cell;
use crate::views::um;

pub fn write(cell: &Cell) -> String {
    let mut text = String::from("device,group,x_um,y_um,w_um,l_um\n");
    for device in &cell.devices {
        let finger_w = device.w / device.fingers.max(1) as i64;
        // gates holds every finger of every one of the multiplier's copies
        for gate in &device.gates {
            let x = (gate.x0 + gate.x1) as f64 / 2000.0;
            let y = (gate.y0 + gate.y1) as f64 / 2000.0;
            text.push_str(&format!("{},{},{x},{y},{},{}\n", device.name, device.group, um(finger_w), um(device.l)));
        }
    }
    text
}

/// The core subcells and the devices they draw, for the comparison with the kit's PCell.
pub fn cores(cell: &Cell) -> String {
    let mut text = String::from("core,kind,w_um,l_um,fingers\n");
    for (name, core) in cell.cores() {
        text.push_str(&format!("{name},{},{},{},{}\n", core.kind, um(core.w), um(core.l), core.fingers));
    }
    text
}
