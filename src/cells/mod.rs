//! Typed cells. Each cell is a struct of sizes; its schematic and its layout are both built from
//! the same list of devices, so LVS compares like with like.

pub mod bias;
pub mod channel;
pub mod current_amplifier;
pub mod current_switch;
pub mod lbf;

pub use bias::Bias;
pub use current_amplifier::CurrentAmplifier;
pub use current_switch::{CurrentSwitch, SwitchVariant};
pub use lbf::{Lbf, OutputSwitch, Rectifier};

use crate::devices::capacitor::Capacitor;
use crate::devices::resistor::Resistor;
use crate::devices::{Mos, Polarity, Terminal};
use crate::geometry::Shapes;

/// One transistor instance of a cell, with the nets on its terminals.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub polarity: Polarity,
    pub size: Mos,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
}

impl Device {
    pub fn new(name: &str, polarity: Polarity, size: Mos, drain: &str, gate: &str, source: &str) -> Device {
        let bulk = match polarity {
            Polarity::N => "VSS",
            Polarity::P => "VDD",
        };
        Device {
            name: name.to_string(),
            polarity,
            size,
            drain: drain.to_string(),
            gate: gate.to_string(),
            source: source.to_string(),
            bulk: bulk.to_string(),
        }
    }

    /// The same device with its body on another net, such as a well tied to its source.
    pub fn with_bulk(mut self, net: &str) -> Device {
        self.bulk = net.to_string();
        self
    }

    /// The net on one terminal.
    pub fn net(&self, terminal: Terminal) -> &str {
        match terminal {
            Terminal::Drain => &self.drain,
            Terminal::Gate => &self.gate,
            Terminal::Source => &self.source,
        }
    }
}

/// Devices of one size drawn as a single diffusion strip for matching, such as the two halves of
/// a mirror. They share their source and their gate. Their fingers follow `order`, one letter a
/// finger (`A` the first member, `B` the second, and so on), and one dummy finger is added at each
/// end. A dummy has its gate on the source and takes the nets of the columns beside it.
#[derive(Clone, Debug, PartialEq)]
pub struct Strip {
    pub members: Vec<Device>,
    pub order: String,
    /// Name of the dummies, numbered from the left.
    pub dummy: String,
}

/// One finger of a strip, left to right.
#[derive(Clone, Debug, PartialEq)]
pub struct Finger {
    /// The member it belongs to, or none for a dummy.
    pub member: Option<usize>,
    pub left: String,
    pub right: String,
    pub gate: String,
}

impl Strip {
    fn first(&self) -> Result<&Device, String> {
        self.members.first().ok_or_else(|| "a strip without members".to_string())
    }

    /// Checks that the members can share one strip.
    pub fn check(&self) -> Result<(), String> {
        let first = self.first()?;
        if self.order.is_empty() {
            return Err("a strip without fingers".into());
        }
        for member in &self.members {
            if member.polarity != first.polarity
                || member.size.width != first.size.width
                || member.size.length != first.size.length
                || member.source != first.source
                || member.gate != first.gate
                || member.bulk != first.bulk
            {
                return Err(format!(
                    "{} differs from {} in polarity, finger size, source, gate or bulk",
                    member.name, first.name
                ));
            }
        }
        for (index, member) in self.members.iter().enumerate() {
            let letter = (b'A' + index as u8) as char;
            let count = self.order.chars().filter(|c| *c == letter).count();
            if count != member.size.fingers as usize {
                return Err(format!(
                    "{} has {} fingers but the order {} gives it {count}",
                    member.name, member.size.fingers, self.order
                ));
            }
        }
        if let Some(c) = self.order.chars().find(|c| !c.is_ascii_uppercase() || (*c as u8 - b'A') as usize >= self.members.len()) {
            return Err(format!("letter {c} of {} names no member", self.order));
        }
        Ok(())
    }

    /// The fingers with the nets of their columns. Inside the strip a column between fingers of two
    /// members must be their common source, and one between two fingers of a member its drain.
    pub fn fingers(&self) -> Result<Vec<Finger>, String> {
        self.check()?;
        let first = self.first()?;
        let source = first.source.clone();
        let members: Vec<usize> = self.order.bytes().map(|c| (c - b'A') as usize).collect();
        let other = |member: usize, net: &str| -> Option<String> {
            let drain = &self.members[member].drain;
            if net == source {
                Some(drain.clone())
            } else if net == drain {
                Some(source.clone())
            } else {
                None
            }
        };
        // the source at the strip's first column if that works, else the first member's drain
        for start in [source.clone(), self.members[members[0]].drain.clone()] {
            let mut columns = vec![start];
            let fits = members.iter().all(|&m| match other(m, columns.last().unwrap()) {
                Some(next) => {
                    columns.push(next);
                    true
                }
                None => false,
            });
            if !fits {
                continue;
            }
            let mut fingers = vec![Finger {
                member: None,
                left: source.clone(),
                right: columns[0].clone(),
                gate: source.clone(),
            }];
            for (k, &m) in members.iter().enumerate() {
                fingers.push(Finger {
                    member: Some(m),
                    left: columns[k].clone(),
                    right: columns[k + 1].clone(),
                    gate: first.gate.clone(),
                });
            }
            fingers.push(Finger {
                member: None,
                left: columns.last().unwrap().clone(),
                right: source.clone(),
                gate: source.clone(),
            });
            return Ok(fingers);
        }
        Err(format!(
            "the order {} puts fingers of two members side by side on a drain",
            self.order
        ))
    }

    /// The members and one single-finger device for each dummy.
    pub fn devices(&self) -> Result<Vec<Device>, String> {
        let first = self.first()?;
        let mut devices = self.members.clone();
        let fingers = self.fingers()?;
        let dummies = fingers.iter().filter(|f| f.member.is_none());
        for (index, finger) in dummies.enumerate() {
            let size = Mos::new(first.size.width, first.size.length, 1);
            devices.push(
                Device::new(
                    &format!("{}{index}", self.dummy),
                    first.polarity,
                    size,
                    &finger.left,
                    &finger.gate,
                    &finger.right,
                )
                .with_bulk(&first.bulk),
            );
        }
        Ok(devices)
    }
}

/// An instance of another cell of the library, with the nets on its ports in the order of that
/// cell's ports. Its subcircuit is not repeated in the netlist of the cell that holds it.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

impl Instance {
    /// An instance of `cell` whose ports, in order, take `nets`; a count of nets that differs from
    /// the cell's ports is refused here.
    pub fn new(name: &str, cell: &dyn Schematic, nets: &[&str]) -> Result<Instance, String> {
        let ports = cell.ports();
        if ports.len() != nets.len() {
            return Err(format!(
                "instance {name} of {} gives {} nets for the {} ports {}",
                cell.name(),
                nets.len(),
                ports.len(),
                ports.join(" ")
            ));
        }
        Ok(Instance { name: name.into(), cell: cell.name(), nets: nets.iter().map(|n| n.to_string()).collect() })
    }
}

/// A cell that writes its own SPICE subcircuit.
pub trait Schematic {
    fn name(&self) -> String;
    /// Ports in subcircuit order.
    fn ports(&self) -> Vec<&'static str>;
    /// Every transistor, including those of its strips and their dummies.
    fn devices(&self) -> Vec<Device>;
    fn resistors(&self) -> Vec<Resistor> {
        Vec::new()
    }
    fn capacitors(&self) -> Vec<Capacitor> {
        Vec::new()
    }
    /// Instances of other cells of the library.
    fn instances(&self) -> Vec<Instance> {
        Vec::new()
    }
}

/// A cell that draws itself.
pub trait Layout {
    fn layout(&self) -> Result<Shapes, String>;

    /// False for a cell whose layout is not drawn yet; it is built as a schematic only.
    fn drawn(&self) -> bool {
        true
    }
}

/// Every cell the tool can build, by name.
pub fn cell_names() -> Vec<&'static str> {
    vec![
        "current_switch_feedback",
        "current_switch_mirror",
        "current_amplifier",
        "bias",
        "rectifier",
        "output_switch",
        "lbf",
    ]
}

/// A built cell: its schematic and its drawing.
pub trait Cell: Schematic + Layout {}
impl<T: Schematic + Layout> Cell for T {}

/// The sized cell of a name.
pub fn by_name(name: &str) -> Result<Box<dyn Cell>, String> {
    match name {
        "current_switch_feedback" => Ok(Box::new(CurrentSwitch::new(SwitchVariant::Feedback))),
        "current_switch_mirror" => Ok(Box::new(CurrentSwitch::new(SwitchVariant::Mirror))),
        "current_amplifier" => Ok(Box::new(CurrentAmplifier::new())),
        "bias" => Ok(Box::new(Bias::new())),
        "rectifier" => Ok(Box::new(Rectifier::new())),
        "output_switch" => Ok(Box::new(OutputSwitch::new())),
        "lbf" => Ok(Box::new(Lbf::new())),
        _ => Err(format!(
            "unknown cell '{name}'; the cells are: {}",
            cell_names().join(", ")
        )),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn mirror(order: &str, fingers: u32) -> Strip {
        let size = Mos::new(8000, 8000, fingers);
        Strip {
            members: vec![
                Device::new("MA", Polarity::N, size, "DA", "G", "VSS"),
                Device::new("MB", Polarity::N, size, "DB", "G", "VSS"),
            ],
            order: order.into(),
            dummy: "MX".into(),
        }
    }

    fn columns(strip: &Strip) -> Vec<String> {
        let fingers = strip.fingers().unwrap();
        let mut columns = vec![fingers[0].left.clone()];
        columns.extend(fingers.iter().map(|f| f.right.clone()));
        columns
    }

    #[test]
    fn common_centroid_pair_shares_its_sources() {
        let strip = mirror("ABBA", 2);
        assert_eq!(columns(&strip), ["VSS", "DA", "VSS", "DB", "VSS", "DA", "VSS"]);
        let fingers = strip.fingers().unwrap();
        let members: Vec<Option<usize>> = fingers.iter().map(|f| f.member).collect();
        assert_eq!(members, [None, Some(0), Some(1), Some(1), Some(0), None]);
        assert!(fingers.iter().filter(|f| f.member.is_none()).all(|f| f.gate == "VSS"));
    }

    #[test]
    fn dummies_become_devices_of_their_own() {
        let devices = mirror("ABBA", 2).devices().unwrap();
        let names: Vec<&str> = devices.iter().map(|d| d.name.as_str()).collect();
        assert_eq!(names, ["MA", "MB", "MX0", "MX1"]);
        assert_eq!((devices[2].drain.as_str(), devices[2].gate.as_str(), devices[2].source.as_str()), ("VSS", "VSS", "DA"));
        assert_eq!(devices[2].size.fingers, 1);
    }

    #[test]
    fn drains_of_two_members_cannot_meet() {
        // one finger each side by side needs a column that is both drains
        assert!(mirror("AB", 1).fingers().is_ok());
        assert!(mirror("ABAB", 2).fingers().is_err());
    }

    #[test]
    fn finger_counts_must_match_the_order() {
        assert!(mirror("ABB", 2).check().is_err());
        assert!(mirror("ABBA", 3).check().is_err());
        assert!(mirror("ABCA", 2).check().is_err());
        assert!(mirror("", 0).check().is_err());
        let mut odd = mirror("ABBA", 2);
        odd.members[1].size.length = 4000;
        assert!(odd.check().is_err());
    }
}
