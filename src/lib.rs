//! Sizing, typed cells and views of current-mode PWL function generators on SKY130.

pub mod cells;
pub mod devices;
pub mod fit;
pub mod geometry;
pub mod pdk;
pub mod pwl;
pub mod sizing;
pub mod spice;
pub mod views;
