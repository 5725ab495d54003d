//! The one error of the project: something could not run (exit status 2). A miss (a figure or a
//! parameter out of its bound) is not an error; it is data, carried by `card::Miss`.

use std::fmt;

/// A missing kit, section, device or ngspice, a simulator error, an unparsed line, a missing plot
/// or a wrong point count: the run can't go on, and `gauge-sgp` exits 2 with this text.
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

/// `Err(CantRun(format!(...)))`.
#[macro_export]
macro_rules! cant {
    ($($arg:tt)*) => { Err($crate::error::CantRun(format!($($arg)*))) };
}
