// =============================================================================
// lib.rs    Crate root, the modules of gauge-sgp
// =============================================================================

pub mod bench;
pub mod cache;
pub mod card;
pub mod deck;
pub mod error;
pub mod fit;
pub mod floor;
pub mod flow;
pub mod kit;
pub mod limits;
pub mod ngspice;
pub mod pending;
pub mod playback;
pub mod records;
pub mod report;
pub mod run;
pub mod sgp;
pub mod temperature;

pub use error::CantRun;
