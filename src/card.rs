// =============================================================================
// card.rs    SGP card, parameter ranges, misses and card file
// =============================================================================

use std::fmt::Write as _;

// -----------------------------------------------------------------------------
// Parameters and provenance
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Provenance {
    /// step number in the SGP flow
    pub step: u8,
    /// e.g. "Junction capacitances"
    pub step_name: &'static str,
    /// e.g. "C(V) CBE, 25 C, 1 MHz"
    pub curve: String,
    /// e.g. "VEB -1.000..0.350 V"
    pub range: String,
    pub points: usize,
    /// correlation or residual of the fit
    pub figure: String,
}

/// The name is the model's own, in upper case as the flow writes it. The card writes it in
/// lower case.
#[derive(Debug, Clone, PartialEq)]
pub struct Param {
    pub name: &'static str,
    pub value: f64,
    pub unit: &'static str,
    pub prov: Provenance,
}

// -----------------------------------------------------------------------------
// Physical ranges
// -----------------------------------------------------------------------------

/// lo <= value <= hi, or lo < value when lo_open
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Range {
    pub lo: f64,
    pub lo_open: bool,
    pub hi: f64,
    pub why: &'static str,
}

impl Range {
    pub fn holds(&self, v: f64) -> bool {
        v.is_finite() && (if self.lo_open { v > self.lo } else { v >= self.lo }) && v <= self.hi
    }
    pub fn text(&self) -> String {
        format!("{} {} .. <= {}", if self.lo_open { ">" } else { ">=" }, self.lo, self.hi)
    }
}

/// A value outside its range is a miss, and the card is not written.
/// every parameter that the flow's steps 2 to 10 put on a card, in the card's order
pub const NAMES: [&str; 20] = ["CJE", "VJE", "MJE", "CJC", "VJC", "MJC", "IS", "VAR", "BF", "ISE", "NE", "VAF", "IKF", "NKF", "BR", "RE", "RC", "RB", "RBM", "IRB"];

/// the temperature parameters of steps 12 to 14, which follow NAMES on the card
pub const TEMP_NAMES: [&str; 5] = ["EG", "XTI", "XTB", "TIKF1", "TIKF2"];

/// Step 10's nested form: RBM = RB and no IRB, a constant base resistance. ngspice then takes
/// rbb = RBM + (RB - RBM)/qb, which is RB at every current.
pub fn nested_rbb(params: &[Param]) -> bool {
    let v = |name: &str| params.iter().find(|p| p.name == name).map(|p| p.value);
    v("IRB").is_none() && v("RB").is_some_and(|rb| rb.is_finite() && v("RBM") == Some(rb))
}

/// the NAMES that a card lacks or carries as not a number; IRB is not lacking from the nested form
pub fn missing(params: &[Param]) -> Vec<&'static str> {
    let nested = nested_rbb(params);
    NAMES
        .iter()
        .chain(TEMP_NAMES.iter())
        .copied()
        .filter(|n| !(nested && *n == "IRB"))
        .filter(|n| !params.iter().any(|p| p.name == *n && p.value.is_finite()))
        .collect()
}

pub fn range(name: &str) -> Option<Range> {
    // The CJ bound of 10 pF is three decades above the larger device's junctions (about 1e-14 F),
    // so a value past it is a failed fit and not a device.
    const CJ: Range = Range { lo: 0.0,  lo_open: true,  hi: 1e-11, why: "a zero-bias junction capacitance is positive and far below 10 pF on these devices" };
    const VJ: Range = Range { lo: 0.2,  lo_open: false, hi: 1.2,   why: "built-in potential of a silicon junction" };
    const MJ: Range = Range { lo: 0.05, lo_open: false, hi: 0.95,  why: "junction grading coefficient" };

    // Currents are bounded far above these devices' values (IS about 1e-18 A, ISE about 1e-16 A),
    // so a value past a bound is a failed fit. VAR and BF are bounded where the normalised line is
    // flat: beyond them the step has not decided the parameter.
    const IS:  Range = Range { lo: 0.0, lo_open: true,  hi: 1e-12, why: "transport saturation current, positive" };
    const VAR: Range = Range { lo: 0.0, lo_open: true,  hi: 1e3,   why: "reverse Early voltage, positive and finite" };
    const BF:  Range = Range { lo: 0.0, lo_open: true,  hi: 1e4,   why: "ideal forward current gain, positive" };
    const ISE: Range = Range { lo: 0.0, lo_open: true,  hi: 1e-9,  why: "base-emitter leakage saturation current, positive" };
    const NE:  Range = Range { lo: 1.0, lo_open: false, hi: 4.0,   why: "base-emitter leakage emission coefficient" };

    // VAF past 10 kV leaves an Early slope that the 4 V sweep can't tell from zero. IKF is bounded
    // at 1 A, three decades above these devices' knees. BR is asked only to be positive, because on
    // this kit it also carries the collector junction's recombination current (about 1e-3).
    const VAF: Range = Range { lo: 0.0, lo_open: true,  hi: 1e4,           why: "forward Early voltage, positive and finite" };
    const IKF: Range = Range { lo: 0.0, lo_open: true,  hi: 1.0,           why: "forward knee current, positive" };
    const NKF: Range = Range { lo: 0.0, lo_open: true,  hi: 1.0,           why: "high-injection exponent of qb, 0.5 in the classic model" };
    const BR:  Range = Range { lo: 0.0, lo_open: true,  hi: f64::INFINITY, why: "reverse current gain with the collector junction's recombination, positive" };

    // Series resistances are >= 0. The upper ends are those of the steps' fits: 10 kOhm of RE or
    // RC drops 1 V at 100 uA and 100 kOhm of RB 1 V at 10 uA of IB. RBM <= RB is checked across
    // the pair in range_misses.
    const RE:  Range = Range { lo: 0.0,  lo_open: false, hi: 1e4, why: "emitter series resistance" };
    const RC:  Range = Range { lo: 0.0,  lo_open: false, hi: 1e4, why: "collector series resistance" };
    const RB:  Range = Range { lo: 0.0,  lo_open: false, hi: 1e5, why: "zero-bias base resistance" };
    const RBM: Range = Range { lo: 0.0,  lo_open: false, hi: 1e5, why: "high-current base resistance, at most RB" };
    const IRB: Range = Range { lo: 1e-9, lo_open: false, hi: 1.0, why: "current where the base resistance falls halfway to RBM" };

    // Temperature coefficients, TLEV = 0. EG is bounded about silicon's gap (1.12 eV) wide enough
    // for any fitted value seen on bipolar devices. XTI and XTB are empirical and take either sign;
    // the bounds are ten times the usual magnitudes. TIKF1 and TIKF2 are bounded where IKF would
    // move by a factor of 6 over the 125 K from 25 to 150 C.
    const EG:    Range = Range { lo: 0.6,   lo_open: false, hi: 1.6,  why: "energy gap of the IS temperature law" };
    const XTI:   Range = Range { lo: -30.0, lo_open: false, hi: 30.0, why: "temperature exponent of IS" };
    const XTB:   Range = Range { lo: -10.0, lo_open: false, hi: 10.0, why: "temperature exponent of BF" };
    const TIKF1: Range = Range { lo: -0.04, lo_open: false, hi: 0.04, why: "first-order temperature coefficient of IKF" };
    const TIKF2: Range = Range { lo: -3e-4, lo_open: false, hi: 3e-4, why: "second-order temperature coefficient of IKF" };

    match name {
        "EG" => Some(EG),
        "XTI" => Some(XTI),
        "XTB" => Some(XTB),
        "TIKF1" => Some(TIKF1),
        "TIKF2" => Some(TIKF2),
        "IS" => Some(IS),
        "VAR" => Some(VAR),
        "BF" => Some(BF),
        "ISE" => Some(ISE),
        "NE" => Some(NE),
        "VAF" => Some(VAF),
        "IKF" => Some(IKF),
        "NKF" => Some(NKF),
        "BR" => Some(BR),
        "RE" => Some(RE),
        "RC" => Some(RC),
        "RB" => Some(RB),
        "RBM" => Some(RBM),
        "IRB" => Some(IRB),
        "CJE" | "CJC" => Some(CJ),
        "VJE" | "VJC" => Some(VJ),
        "MJE" | "MJC" => Some(MJ),
        _ => None,
    }
}

// -----------------------------------------------------------------------------
// Misses
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub device: String,
    pub section: String,
    /// None for the 25 C card
    pub temp: Option<f64>,
    pub figure: String,
    pub value: f64,
    pub bound: String,
    pub at: String,
}

impl Miss {
    /// MISS DEVICE SECTION[/TEMP] FIGURE VALUE (bound B) at WHERE
    pub fn line(&self) -> String {
        let corner = match self.temp {
            Some(t) => format!("{}/{}", self.section, t),
            None => self.section.clone(),
        };
        format!("MISS {} {} {} {} (bound {}) at {}", self.device, corner, self.figure, fmt_value(self.value), self.bound, self.at)
    }
    /// row of build/misses.tsv
    pub fn tsv(&self) -> String {
        format!(
            "{}\t{}\t{}\t{}\t{}\t{}\t{}",
            self.device,
            self.section,
            self.temp.map_or(String::new(), |t| t.to_string()),
            self.figure,
            fmt_value(self.value),
            self.bound,
            self.at
        )
    }
}

fn fmt_value(v: f64) -> String {
    if v == 0.0 || (1e-3..1e4).contains(&v.abs()) {
        format!("{:.4}", v)
    } else {
        format!("{:.4e}", v)
    }
}

/// A parameter with no range written is a miss too.
pub fn range_misses(device: &str, section: &str, params: &[Param]) -> Vec<Miss> {
    let mut out = Vec::new();

    // RBM <= RB
    let value = |name: &str| params.iter().find(|p| p.name == name);
    if let (Some(rb), Some(rbm)) = (value("RB"), value("RBM")) {
        if !(rbm.value <= rb.value) {
            out.push(Miss {
                device: device.to_string(),
                section: section.to_string(),
                temp: None,
                figure: "RBM".to_string(),
                value: rbm.value,
                bound: format!("<= RB = {:e}", rb.value),
                at: format!("step {} ({}), {}", rbm.prov.step, rbm.prov.step_name, rbm.prov.range),
            });
        }
    }

    for p in params {
        let r = range(p.name).unwrap_or(Range { lo: f64::NEG_INFINITY, lo_open: false, hi: f64::INFINITY, why: "no range written" });
        if range(p.name).is_none() || !r.holds(p.value) {
            out.push(Miss {
                device: device.to_string(),
                section: section.to_string(),
                temp: None,
                figure: p.name.to_string(),
                value: p.value,
                bound: if range(p.name).is_none() { "no physical range written in card.rs".to_string() } else { r.text() },
                at: format!("step {} ({}), {}", p.prov.step, p.prov.step_name, p.prov.range),
            });
        }
    }
    out
}

// -----------------------------------------------------------------------------
// Card file
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, Default)]
pub struct Header {
    pub device: String,
    pub section: String,
    pub kit_path: String,
    pub kit_sha256: String,
    pub ngspice: String,
    pub version: String,
    pub commit: String,
    pub run_id: String,
    /// temperatures played back
    pub temp_range: String,
    /// one line per bias range
    pub played_back: Vec<String>,
    /// what the card does not model yet
    pub notes: Vec<String>,
    /// Set for a card that no step of the flow made (the floor's): its first lines, in place of
    /// the flow's.
    pub study: Option<Vec<String>>,
}

/// A netlist written for the kit instantiates the kit's name, so it keeps the kit's model until
/// it names this subcircuit.
pub fn subckt_name(device: &str) -> String {
    format!("{device}_sgp")
}

pub fn model_name(device: &str) -> String {
    format!("{device}_sgp_model")
}

pub fn write(header: &Header, params: &[Param], fc: f64) -> String {
    let mut s = String::new();

    // header comments
    match &header.study {
        None => {
            let _ = writeln!(s, "* Gummel-Poon (SGP) card of {} at the kit section {}, written by gauge-sgp.", header.device, header.section);
            let _ = writeln!(s, "* Generated file: made by `gauge-sgp fit`; do not edit.");
        }
        Some(lines) => {
            for line in lines {
                let _ = writeln!(s, "* {line}");
            }
        }
    }
    let _ = writeln!(s, "* kit: {} (SHA-256 {})", header.kit_path, header.kit_sha256);
    let _ = writeln!(s, "* ngspice: {}", header.ngspice);
    let _ = writeln!(s, "* gauge-sgp {} commit {}", header.version, header.commit);
    let _ = writeln!(s, "* run id: {}", header.run_id);
    let _ = writeln!(s, "* temperature range played back: {}", header.temp_range);
    for line in &header.played_back {
        let _ = writeln!(s, "* played back: {line}");
    }
    if header.study.is_none() {
        let _ = writeln!(s, "* Every parameter below comes from the flow step named in the report beside this card;");
    }
    let _ = writeln!(s, "* parameters not written keep ngspice's defaults.");
    for line in &header.notes {
        let _ = writeln!(s, "* {line}");
    }
    let _ = writeln!(s, "* A netlist uses this card by naming the subcircuit {} in its instances: including", subckt_name(&header.device));
    let _ = writeln!(s, "* the file alone leaves instances of {} on the kit's model.", header.device);
    let _ = writeln!(s, "* The subcircuit ties the substrate to c, as the kit's does, and takes mult as the kit's does");
    let _ = writeln!(s, "* (the kit uses it for mismatch only, so it does not scale the device here either).");

    // model
    let _ = writeln!(s, ".model {} pnp level=1 nf=1 tlev=0 tlevc=0 tnom=25", model_name(&header.device));
    for p in params {
        let _ = writeln!(s, "+ {}={:.7e}", p.name.to_ascii_lowercase(), p.value);
    }
    let _ = writeln!(s, "+ fc={} cjs=0", fc);

    // subcircuit
    let _ = writeln!(s, ".subckt {} c b e mult=1", subckt_name(&header.device));
    let _ = writeln!(s, "q1 c b e c {}", model_name(&header.device));
    let _ = writeln!(s, ".ends {}", subckt_name(&header.device));
    s
}

// -----------------------------------------------------------------------------
// Card file read back
// -----------------------------------------------------------------------------

// what write() puts on the .model line and after the parameters
const FIXED: [(&str, &str); 7] = [("level", "1"), ("nf", "1"), ("tlev", "0"), ("tlevc", "0"), ("tnom", "25"), ("fc", ""), ("cjs", "0")];

fn assignment(i: &str) -> nom::IResult<&str, (&str, &str)> {
    use nom::bytes::complete::take_while1;
    use nom::character::complete::{char, space0};
    use nom::sequence::{preceded, separated_pair};
    preceded(space0, separated_pair(take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_'), char('='), take_while1(|c: char| !c.is_whitespace())))(i)
}

/// every name = value of a line, the whole line
fn assignments(line: &str) -> Result<Vec<(&str, &str)>, String> {
    let (rest, list) = nom::multi::many1(assignment)(line).map_err(|e| format!("no name=value in `{line}` ({e})"))?;
    if !rest.trim().is_empty() {
        return Err(format!("`{}` is not name=value", rest.trim()));
    }
    Ok(list)
}

/// The parameters of a card file that write() made for `device`: the flow's names with their
/// values, in the file's order. A second .model, another model name or type, a fixed switch
/// other than write()'s, a name the flow does not extract, a name given twice or a value that is
/// not a number is an error.
pub fn read(text: &str, device: &str) -> Result<Vec<(&'static str, f64)>, String> {
    let model = model_name(device);
    let mut out: Vec<(&'static str, f64)> = Vec::new();
    let mut fixed_seen: Vec<&str> = Vec::new();
    let mut in_model = false;
    let mut models = 0;
    let mut owned;
    for (n, raw) in text.lines().enumerate() {
        let line = raw.trim_end();
        let at = |why: String| format!("card line {}: {why}", n + 1);
        let body = if let Some(rest) = line.strip_prefix(".model ") {
            models += 1;
            let mut words = rest.split_whitespace();
            let (name, kind) = (words.next().unwrap_or(""), words.next().unwrap_or(""));
            if name != model || kind != "pnp" {
                return Err(at(format!("`.model {name} {kind}`, expected `.model {model} pnp`")));
            }
            in_model = true;
            let tail: Vec<&str> = words.collect();
            owned = tail.join(" ");
            owned.as_str()
        } else if let Some(rest) = line.strip_prefix('+') {
            if !in_model {
                return Err(at("a continuation line outside the .model card".into()));
            }
            rest
        } else {
            in_model = false;
            continue;
        };
        if body.trim().is_empty() {
            continue;
        }
        for (name, value) in assignments(body).map_err(at)? {
            if let Some((f, want)) = FIXED.iter().find(|(f, _)| *f == name) {
                if !want.is_empty() && value != *want {
                    return Err(at(format!("{name}={value}, where the card writes {name}={want}")));
                }
                if fixed_seen.contains(f) {
                    return Err(at(format!("{name} given twice")));
                }
                fixed_seen.push(f);
                continue;
            }
            let upper = name.to_ascii_uppercase();
            let Some(known) = NAMES.iter().chain(TEMP_NAMES.iter()).find(|k| **k == upper) else {
                return Err(at(format!("{name} is not a parameter that the flow writes")));
            };
            if out.iter().any(|(k, _)| k == known) {
                return Err(at(format!("{name} given twice")));
            }
            let v: f64 = value.parse().map_err(|_| at(format!("{name}={value} is not a number")))?;
            if !v.is_finite() {
                return Err(at(format!("{name}={value} is not a finite number")));
            }
            out.push((known, v));
        }
    }
    match models {
        1 => {}
        0 => return Err(format!("no `.model {model} pnp` card")),
        k => return Err(format!("{k} .model cards, one expected")),
    }
    if let Some((f, _)) = FIXED.iter().find(|(f, _)| !fixed_seen.contains(f)) {
        return Err(format!("the card does not set {f}, which write() always sets"));
    }
    Ok(out)
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn p(name: &'static str, value: f64) -> Param {
        Param {
            name,
            value,
            unit: "",
            prov: Provenance { step: 2, step_name: "Junction capacitances", curve: "c".into(), range: "r".into(), points: 3, figure: "f".into() },
        }
    }

    #[test]
    fn just_past_each_range_is_a_miss() {
        // inside or on the closed bound, then just past it
        for (name, inside, outside) in [
            ("VJE", 0.2, 0.2 - 1e-9),
            ("VJC", 1.2, 1.2 + 1e-9),
            ("MJE", 0.05, 0.05 - 1e-9),
            ("MJC", 0.95, 0.95 + 1e-9),
            ("CJE", 1e-15, 0.0),
            ("CJC", 1e-11, 1e-11 * (1.0 + 1e-9)),
            ("IS", 1e-12, 1e-12 * (1.0 + 1e-9)),
            ("IS", 1e-30, 0.0),
            ("VAR", 1e3, 1e3 * (1.0 + 1e-9)),
            ("VAR", 1e-3, 0.0),
            ("BF", 1e4, 1e4 * (1.0 + 1e-9)),
            ("BF", 1e-3, 0.0),
            ("ISE", 1e-9, 1e-9 * (1.0 + 1e-9)),
            ("ISE", 1e-30, 0.0),
            ("NE", 1.0, 1.0 - 1e-9),
            ("NE", 4.0, 4.0 + 1e-9),
            ("VAF", 1e4, 1e4 * (1.0 + 1e-9)),
            ("VAF", 1e-3, 0.0),
            ("IKF", 1.0, 1.0 + 1e-9),
            ("IKF", 1e-12, 0.0),
            ("NKF", 1.0, 1.0 + 1e-9),
            ("NKF", 1e-3, 0.0),
            ("BR", 1e-12, 0.0),
            ("BR", 1e-12, -1e-12),
            ("BR", 1e6, f64::INFINITY),
            ("RE", 0.0, -1e-9),
            ("RE", 1e4, 1e4 * (1.0 + 1e-9)),
            ("RC", 0.0, -1e-9),
            ("RC", 1e4, 1e4 * (1.0 + 1e-9)),
            ("RB", 0.0, -1e-9),
            ("RB", 1e5, 1e5 * (1.0 + 1e-9)),
            ("RBM", 0.0, -1e-9),
            ("IRB", 1e-9, 1e-9 * (1.0 - 1e-9)),
            ("IRB", 1.0, 1.0 + 1e-9),
            ("EG", 0.6, 0.6 - 1e-9),
            ("EG", 1.6, 1.6 + 1e-9),
            ("XTI", -30.0, -30.0 - 1e-9),
            ("XTI", 30.0, 30.0 + 1e-9),
            ("XTB", -10.0, -10.0 - 1e-9),
            ("XTB", 10.0, 10.0 + 1e-9),
            ("TIKF1", -0.04, -0.04 - 1e-12),
            ("TIKF1", 0.04, 0.04 + 1e-12),
            ("TIKF2", -3e-4, -3e-4 - 1e-12),
            ("TIKF2", 3e-4, 3e-4 + 1e-12),
        ] {
            assert!(range_misses("d", "tt", &[p(name, inside)]).is_empty(), "{name} {inside}");
            let m = range_misses("d", "tt", &[p(name, outside)]);
            assert_eq!(m.len(), 1, "{name} {outside}");
            assert_eq!(m[0].figure, name);
        }

        // not a number, negative
        assert_eq!(range_misses("d", "tt", &[p("CJE", f64::NAN)]).len(), 1);
        assert_eq!(range_misses("d", "tt", &[p("CJE", -1e-15)]).len(), 1);
    }

    #[test]
    fn rbm_just_above_rb_is_a_miss() {
        assert!(range_misses("d", "tt", &[p("RB", 300.0), p("RBM", 300.0)]).is_empty());
        let m = range_misses("d", "tt", &[p("RB", 300.0), p("RBM", 300.0 * (1.0 + 1e-9))]);
        assert!(m.len() == 1 && m[0].figure == "RBM", "{m:?}");
        // the other order on the card
        let m = range_misses("d", "tt", &[p("RBM", 300.0 * (1.0 + 1e-9)), p("RB", 300.0)]);
        assert!(m.len() == 1 && m[0].figure == "RBM", "{m:?}");
    }

    #[test]
    fn a_parameter_with_no_range_is_a_miss() {
        assert_eq!(range_misses("d", "tt", &[p("XYZ", 1.0)]).len(), 1);
    }

    #[test]
    fn miss_line_has_the_architecture_form() {
        let m = Miss { device: "dev".into(), section: "tt".into(), temp: None, figure: "cbe_err_pct".into(), value: 7.25, bound: "max 5".into(), at: "VEB 0.125 V".into() };
        assert_eq!(m.line(), "MISS dev tt cbe_err_pct 7.2500 (bound max 5) at VEB 0.125 V");

        // with a temperature
        let t = Miss { temp: Some(-40.0), ..m };
        assert!(t.line().starts_with("MISS dev tt/-40 "));
    }

    #[test]
    fn card_names_the_subckt_and_fixed_switches() {
        let header = Header { device: "sky130_fd_pr__pnp_05v5_W0p68L0p68".into(), section: "tt".into(), ..Default::default() };
        let text = write(&header, &[p("CJE", 6.0e-16)], 0.5);
        assert!(text.contains(".model sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp_model pnp level=1 nf=1 tlev=0 tlevc=0 tnom=25"));
        assert!(text.contains("+ cje=6.0000000e-16"));
        assert!(text.contains(".subckt sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp c b e mult=1"));
        assert!(text.contains("q1 c b e c sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp_model"));
    }
    fn written() -> String {
        let h = Header { device: "sky130_fd_pr__pnp_05v5_W0p68L0p68".into(), ..Default::default() };
        write(&h, &[p("IS", 1.25e-18), p("RB", 330.0), p("RBM", 330.0), p("EG", 1.1)], 0.5)
    }

    #[test]
    fn a_written_card_reads_back() {
        let got = read(&written(), "sky130_fd_pr__pnp_05v5_W0p68L0p68").unwrap();
        assert_eq!(got, vec![("IS", 1.25e-18), ("RB", 330.0), ("RBM", 330.0), ("EG", 1.1)]);
    }

    #[test]
    fn a_garbled_card_is_refused() {
        let d = "sky130_fd_pr__pnp_05v5_W0p68L0p68";
        let w = written();
        for (what, text) in [
            ("empty", String::new()),
            ("other device", w.replace("W0p68L0p68_sgp_model", "W3p40L3p40_sgp_model")),
            ("npn", w.replace("_model pnp", "_model npn")),
            ("nf", w.replace("nf=1", "nf=1.02")),
            ("tlev", w.replace("tlev=0 ", "tlev=1 ")),
            ("value", w.replace("is=1.2500000e-18", "is=1.25e-18x")),
            ("nan", w.replace("is=1.2500000e-18", "is=nan")),
            ("unknown name", w.replace("is=1.2500000e-18", "isx=1.25e-18")),
            ("twice", w.replace("+ rb=", "+ is=1e-18 rb=")),
            ("no equals", w.replace("+ rb=3.3000000e2", "+ rb 3.3000000e2")),
            ("two models", format!("{w}{w}")),
            ("no fc", w.replace("+ fc=0.5 cjs=0", "+ cjs=0")),
            ("stray continuation", format!("+ is=1e-18\n{w}")),
        ] {
            assert!(read(&text, d).is_err(), "{what}");
        }
    }
}
