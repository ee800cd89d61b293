// ---------------------------------------------------------------------------
// lib.rs    btikit crate root
// ---------------------------------------------------------------------------

pub mod cells;
pub mod kit;
pub mod model;
pub mod netlist;
pub mod runner;
