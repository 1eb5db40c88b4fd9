use crate::cell::{Cell, DeviceKind};
use crate::views::um;

pub fn write(cell: &Cell) -> String {
    let ports: Vec<&str> = cell.ports.iter().map(|p| p.name.as_str()).collect();
    let mut text = format!(".subckt {} {}\n", cell.name, ports.join(" "));
    for device in cell.devices.iter().filter(|d| !d.shorted) {
        let line = match device.kind {
            DeviceKind::Mos => format!(
                "X{} {} {} w={}u l={}u ng={} m={}\n",
                device.name,
                device.nets.join(" "),
                device.model,
                um(device.w),
                um(device.l),
                device.fingers,
                device.multiplier
            ),
            DeviceKind::Mim => format!(
                "X{} {} {} {} w={}u l={}u m={}\n",
                device.name,
                device.nets[0],
                device.nets[1],
                device.model,
                um(device.w),
                um(device.l),
                device.multiplier
            ),
        };
        text.push_str(&line);
    }
    for call in &cell.calls {
        text.push_str(&format!("X{} {} {}\n", call.name, call.nets.join(" "), call.cell));
    }
    text.push_str(".ends\n");
    text
}
