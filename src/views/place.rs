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
