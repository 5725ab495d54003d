//! The steps of the reference extraction flow, one file a step, each a pure function of curves and
//! earlier parameters. A step never changes an earlier step's parameter.

pub mod s02_junction_caps;
