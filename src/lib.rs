// ---------------------------------------------------------------------------
// lib.rs    btikit crate root
// ---------------------------------------------------------------------------

pub mod audit;
pub mod cells;
pub mod fit;
pub mod char;
pub mod derate;
pub mod flow;
pub mod header;
pub mod kit;
pub mod lef;
pub mod liberty;
pub mod liberty_reader;
pub mod mapping;
pub mod model;
pub mod netlist;
pub mod paths;
pub mod pending;
pub mod root;
pub mod ring;
pub mod runner;
pub mod storage;
pub mod vth;
