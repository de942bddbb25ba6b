//! Typed cells. Each cell is a struct of sizes; its schematic and its layout are both built from
//! the same list of devices, so LVS compares like with like.

pub mod channel;
pub mod current_amplifier;
pub mod current_switch;

pub use current_amplifier::CurrentAmplifier;
pub use current_switch::{CurrentSwitch, SwitchVariant};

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

/// A cell that writes its own SPICE subcircuit.
pub trait Schematic {
    fn name(&self) -> String;
    /// Ports in subcircuit order.
    fn ports(&self) -> Vec<&'static str>;
    fn devices(&self) -> Vec<Device>;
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
    vec!["current_switch_feedback", "current_amplifier"]
}

/// A built cell: its schematic and its drawing.
pub trait Cell: Schematic + Layout {}
impl<T: Schematic + Layout> Cell for T {}

/// The sized cell of a name.
pub fn by_name(name: &str) -> Result<Box<dyn Cell>, String> {
    match name {
        "current_switch_feedback" => Ok(Box::new(CurrentSwitch::new(SwitchVariant::Feedback))),
        "current_amplifier" => Ok(Box::new(CurrentAmplifier::new())),
        _ => Err(format!(
            "unknown cell '{name}'; the cells are: {}",
            cell_names().join(", ")
        )),
    }
}
