// =============================================================================
// error.rs    A run that cannot go on
// =============================================================================

use std::fmt;

/// Only a run that can't go on is a CantRun, and gauge-sgp then exits 2 with its text. A figure or
/// a parameter out of its bound is data in a card::Miss instead.
#[derive(Debug, Clone, PartialEq)]
pub struct CantRun(pub String);

impl fmt::Display for CantRun {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for CantRun {}

impl From<std::io::Error> for CantRun {
    fn from(e: std::io::Error) -> Self {
        CantRun(e.to_string())
    }
}

/// Err(CantRun(format!(...)))
#[macro_export]
macro_rules! cant {
    ($($arg:tt)*) => { Err($crate::error::CantRun(format!($($arg)*))) };
}
