// =============================================================================
// mod.rs    Steps of the SGP extraction flow
// =============================================================================

// A step is a pure function of curves and earlier parameters. It must not change a parameter
// that an earlier step extracted, but for step 6's knee, which s06_10_rounds fits again once the
// series resistances are known.
pub mod s02_junction_caps;
pub mod s03_collector_current;
pub mod s04_base_current;
pub mod s05_early;
pub mod s06_knee;
pub mod s07_reverse_base;
pub mod s06_10_rounds;
pub mod s08_10_resistances;
pub mod s12_collector_current_vs_t;
pub mod s13_base_current_vs_t;
pub mod s14_knee_vs_t;

// ngspice 45's CONSTboltz, CHARGE and CONSTCtoK
const BOLTZMANN:    f64 = 1.38064852e-23;
const CHARGE:       f64 = 1.6021766208e-19;
const CELSIUS_TO_K: f64 = 273.15;

/// kT/q in V at a temperature in C. The constants and their order are ngspice's, because the
/// 2019 SI values would move IC by 8 ppm at VEB = 0.6 V against the simulator that plays the card.
pub fn vt(temp_c: f64) -> f64 {
    (temp_c + CELSIUS_TO_K) * (BOLTZMANN / CHARGE)
}

/// A temperature in C, in K
pub fn kelvin(temp_c: f64) -> f64 {
    temp_c + CELSIUS_TO_K
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn vt_by_hand() {
        // Hand calculation: 298.15 K * 1.38064852e-23 / 1.6021766208e-19 = 25.692570 mV; at 27 C
        // the kelvin ratio 300.15/298.15 must follow, so a temperature taken in kelvin or in C
        // without the offset fails.
        assert!((vt(25.0) - 0.025692570400413).abs() < 1e-15, "{}", vt(25.0));
        assert!((vt(27.0) / vt(25.0) - 300.15 / 298.15).abs() < 1e-14);
        assert!((vt(-273.15)).abs() < 1e-18);
    }
}
