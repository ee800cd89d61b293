// ---------------------------------------------------------------------------
// fit/mod.rs    ageing laws fitted to inverted ring logs
// ---------------------------------------------------------------------------

pub mod age;
pub mod check;
pub mod command;
pub mod invert;
pub mod law;
pub mod log;
pub mod plot;
pub mod recovery;
pub mod report;
pub mod solve;
pub mod synth;
