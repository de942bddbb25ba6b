//! Views written from a cell: SPICE subcircuits and GDS.

pub mod gds;
pub mod spice;
