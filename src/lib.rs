//! gauge-sgp: plain SPICE Gummel-Poon (SGP) cards for the sky130 substrate PNP
//! (`sky130_fd_pr__pnp_05v5`), extracted from ngspice runs of the kit's own model by the direct
//! methods of *Extraction flow of a natural vertical substrate PNP with the SGP model*, and played
//! back against the kit on bias points that the fit never saw.

pub mod bench;
pub mod cache;
pub mod card;
pub mod deck;
pub mod error;
pub mod fit;
pub mod flow;
pub mod kit;
pub mod limits;
pub mod ngspice;
pub mod pending;
pub mod playback;
pub mod report;
pub mod run;

pub use error::CantRun;
