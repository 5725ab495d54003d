// =============================================================================
// mod.rs    Steps of the SGP extraction flow
// =============================================================================

// A step is a pure function of curves and earlier parameters. It must not change a parameter
// that an earlier step extracted.
pub mod s02_junction_caps;
