//! ngspice decks, runs and the reading of what they print.

pub mod amplifier;
pub mod cell_supply;
pub mod compliance;
pub mod figures;
pub mod hold;
pub mod knot;
pub mod output_compliance;
pub mod power_up;
pub mod route;
pub mod run;
pub mod sign;
pub mod step;
pub mod summary;
pub mod supply;
pub mod table;
pub mod transfer;
pub mod trim;

pub use figures::Figures;
pub use run::{Ngspice, RunError};
pub use table::Table;
