// ============================================================================
// primitives/mod.rs      Matched-device primitives
// ============================================================================

pub mod mirror;
pub mod pattern;

pub use mirror::Mirror;
