// ============================================================================
// lib.rs                 Typed SKY130 layout primitives
// ============================================================================

pub mod bench;
pub mod calibrate;
pub mod cell;
pub mod check;
pub mod equations;
pub mod error;
pub mod geometry;
pub mod mos;
pub mod preamp;
pub mod primitives;
pub mod route;
pub mod sky130;
pub mod write;

pub use cell::Cell;
pub use error::{Error, Result};
