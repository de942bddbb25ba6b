use crate::cells::Schematic;
use crate::devices::um;

/// The cell's subcircuit. A transistor of several fingers is written as one instance per finger,
/// named with the finger's index, so that no multiplier is needed.
pub fn subcircuit(cell: &dyn Schematic) -> String {
    let mut text = String::new();
    text.push_str(&format!("* {} (written by thera build)\n", cell.name()));
    text.push_str(&format!(".subckt {} {}\n", cell.name(), cell.ports().join(" ")));
    for device in cell.devices() {
        let fingers = device.size.fingers;
        for finger in 0..fingers {
            let name = if fingers == 1 {
                format!("X{}", device.name)
            } else {
                format!("X{}_{finger}", device.name)
            };
            text.push_str(&format!(
                "{name} {} {} {} {} {} W={} L={}\n",
                device.drain,
                device.gate,
                device.source,
                device.bulk,
                device.polarity.model(),
                um(device.size.width),
                um(device.size.length),
            ));
        }
    }
    for resistor in cell.resistors() {
        text.push_str(&resistor.spice());
        text.push('\n');
    }
    for instance in cell.instances() {
        text.push_str(&format!("X{} {} {}\n", instance.name, instance.nets.join(" "), instance.cell));
    }
    for capacitor in cell.capacitors() {
        text.push_str(&capacitor.spice());
        text.push('\n');
    }
    text.push_str(&format!(".ends {}\n", cell.name()));
    text
}
