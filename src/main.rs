// =============================================================================
// main.rs    Command line of gauge-sgp
// =============================================================================

use clap::{Parser, Subcommand};
use gauge_sgp::error::CantRun;
use gauge_sgp::kit::{self, Kit};
use gauge_sgp::ngspice::Runner;
use gauge_sgp::run::{self, Ctx, Outcome};
use gauge_sgp::{pending, playback, temperature};
use rayon::prelude::*;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

// -----------------------------------------------------------------------------
// Arguments
// -----------------------------------------------------------------------------

#[derive(Parser)]
#[command(name = "gauge-sgp", version, about = "SGP cards of the sky130 substrate PNP from ngspice runs of the kit's model, by the reference extraction flow")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(clap::Args)]
struct Common {
    /// The kit's combined library (default: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice)
    #[arg(long)]
    kit: Option<PathBuf>,
    /// Output folder: cards, reports, rejected cards, cache, run folders
    #[arg(long, default_value = "build")]
    out: PathBuf,
    /// Folder of the signoff configurations, whose spec rows give the bounds
    #[arg(long, default_value = "signoff")]
    signoff: PathBuf,
    /// ngspice to run (default: ngspice on PATH)
    #[arg(long)]
    ngspice: Option<PathBuf>,
}

#[derive(Subcommand)]
enum Command {
    /// Extract, play back and write the cards (exit 0: all written; 1: some missed; 2: could not run)
    Fit {
        /// Device, full or short name (default: both pnp_05v5 devices)
        #[arg(long)]
        device: Vec<String>,
        /// Kit section (default: every section with both Monte Carlo switches at 0, in the kit's order: tt sf ff ss fs ll hh hl lh)
        #[arg(long)]
        section: Vec<String>,
        /// (device, section) sessions at once, one ngspice process each (default: the cores)
        #[arg(long)]
        jobs: Option<usize>,
        #[command(flatten)]
        common: Common,
    },
    /// Play a written card back against the kit on the unseen points; prints "name = value" lines
    Playback {
        #[arg(long)]
        device: String,
        #[arg(long)]
        section: String,
        /// Take the kit from this file (signoff's corner header) instead of the section
        #[arg(long)]
        header: Option<PathBuf>,
        #[command(flatten)]
        common: Common,
    },
    /// VEB at IE = 10 uA of a written card against the kit; prints "vbe_err_mv = value" lines
    VbeT {
        #[arg(long)]
        device: String,
        /// Kit section: without --header, one line a temperature of the flow's list
        #[arg(long, conflicts_with = "corner", required_unless_present = "corner")]
        section: Option<String>,
        /// Corner of corners-temp.toml, SECTION_T (tt_m40, tt_150); its T must be the header's .temp
        #[arg(long, requires = "header")]
        corner: Option<String>,
        /// Take the kit from this file (signoff's corner header) instead of the section, at its .temp
        #[arg(long)]
        header: Option<PathBuf>,
        #[command(flatten)]
        common: Common,
    },
    /// Floor of an NF = 1 card from the flow's card of the last fit (architecture section 5b),
    /// to build/floor/; exit 0: decided, 1: the floor or its verdict undecided, 2: could not run
    Floor {
        #[arg(long)]
        device: String,
        #[arg(long)]
        section: String,
        #[command(flatten)]
        common: Common,
    },
    /// Print the first section, in the kit's order, where the last fit's FIGURE held for DEVICE
    FirstHeld {
        #[arg(long)]
        device: String,
        /// Figure name, as the fit's records give it (ic_err_pct, vbe_err_mv)
        #[arg(long)]
        figure: String,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Print the report of a written or rejected card
    Report {
        #[arg(long)]
        device: String,
        #[arg(long)]
        section: String,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Judge the log of one `signoff run`: 0 signed off, 1 not
    Verdict {
        /// Configuration name (signoff/NAME.toml)
        #[arg(long)]
        config: String,
        /// What `signoff run` printed
        #[arg(long)]
        log: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Check signoff/pending against the run's misses and written cards (CI)
    CheckPending {
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
}

// -----------------------------------------------------------------------------
// Commands
// -----------------------------------------------------------------------------

fn load_kit(common: &Common) -> Result<Kit, CantRun> {
    let path = match &common.kit {
        Some(p) => p.clone(),
        None => kit::default_kit_path()?,
    };
    Kit::load(&path)
}

// Every section asked for is checked before anything is written.
fn context(common: &Common, kit: Kit, sections: &[String]) -> Result<Ctx, CantRun> {
    for s in sections {
        kit.section(s)?;
    }
    let runner = Runner::new(common.ngspice.as_deref(), &common.out)?;
    let run_id = run::run_id(&kit)?;
    Ok(Ctx { kit, runner, out: common.out.clone(), signoff: common.signoff.clone(), run_id })
}

fn fit(devices: &[String], sections: &[String], jobs: Option<usize>, common: &Common) -> Result<ExitCode, CantRun> {
    let devices: Vec<&'static str> = if devices.is_empty() { kit::DEVICES.to_vec() } else { devices.iter().map(|d| kit::device(d)).collect::<Result<_, _>>()? };
    let kit = load_kit(common)?;
    let sections: Vec<String> = if sections.is_empty() { kit.deterministic().iter().map(|s| s.to_string()).collect() } else { sections.to_vec() };
    if sections.is_empty() {
        return gauge_sgp::cant!("{}: no section has both Monte Carlo switches at 0, so there is no default section", kit.path.display());
    }
    let ctx = context(common, kit, &sections)?;
    eprintln!("run {} (gauge-sgp {} commit {})", ctx.run_id, run::VERSION, run::COMMIT);

    // one session a (device, section)
    let pairs: Vec<(&str, &str)> = devices.iter().flat_map(|d| sections.iter().map(move |s| (*d, s.as_str()))).collect();
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs.unwrap_or_else(num_cpus)).build().map_err(|e| CantRun(e.to_string()))?;
    let results: Vec<Result<Outcome, CantRun>> = pool.install(|| {
        pairs
            .par_iter()
            .map(|(d, s)| {
                let r = run::fit_one(&ctx, d, s);
                match &r {
                    Ok(o) => eprintln!("done {} {}: {}", kit::short_name(d), s, if o.card.is_some() { "card written".to_string() } else { format!("{} miss(es), card not written", o.misses.len()) }),
                    Err(e) => eprintln!("done {} {}: could not run: {e}", kit::short_name(d), s),
                }
                r
            })
            .collect()
    });

    // misses of every pair, this run's and earlier ones
    let mut outcomes = Vec::new();
    let mut failed = Vec::new();
    for r in results {
        match r {
            Ok(o) => outcomes.push(o),
            Err(e) => failed.push(e),
        }
    }
    for r in run::write_run_files(&ctx, &devices, &outcomes)? {
        println!("{}", r.line());
    }

    if !failed.is_empty() {
        for e in &failed {
            eprintln!("error: {e}");
        }
        return Ok(ExitCode::from(2));
    }
    Ok(ExitCode::from(if outcomes.iter().all(|o| o.card.is_some()) { 0 } else { 1 }))
}

fn num_cpus() -> usize {
    std::thread::available_parallelism().map_or(1, |n| n.get())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Fit { device, section, jobs, common } => fit(device, section, *jobs, common),
        Command::Playback { device, section, header, common } => (|| {
            let device = kit::device(device)?;
            let ctx = context(common, load_kit(common)?, std::slice::from_ref(section))?;
            let figures = run::playback_figures(&ctx, device, section, header.as_deref())?;
            print_figures(&figures);
            Ok(ExitCode::SUCCESS)
        })(),
        Command::Floor { device, section, common } => (|| {
            let device = kit::device(device)?;
            let ctx = context(common, load_kit(common)?, std::slice::from_ref(section))?;
            let o = gauge_sgp::floor::floor(&ctx, device, section)?;
            println!("{}", o.line);
            Ok(ExitCode::from(if o.undecided || matches!(o.verdict, gauge_sgp::floor::Verdict::Undecided(_)) { 1 } else { 0 }))
        })(),
        Command::Report { device, section, out } => (|| {
            let device = kit::device(device)?;
            for p in [run::report_path(out, device, section), run::rejected_path(out, device, section, "md")] {
                if p.exists() {
                    print!("{}", std::fs::read_to_string(&p)?);
                    return Ok(ExitCode::SUCCESS);
                }
            }
            gauge_sgp::cant!("no report for {device} at {section} under {}; run gauge-sgp fit first", out.display())
        })(),
        Command::VbeT { device, section, corner, header, common } => (|| {
            let device = kit::device(device)?;
            let (section, temp) = match (section, corner) {
                (Some(s), None) => (s.clone(), None),
                (None, Some(c)) => {
                    let (s, t) = temperature::parse_corner(c)?;
                    (s, Some(t))
                }
                _ => return gauge_sgp::cant!("give --section or --corner"),
            };
            let ctx = context(common, load_kit(common)?, std::slice::from_ref(&section))?;
            for (t, f) in temperature::vbe_t_command(&ctx, device, &section, header.as_deref(), temp)? {
                eprintln!("{t} C: {}", f.at);
                println!("{} = {:.6}", f.name, f.value);
            }
            Ok(ExitCode::SUCCESS)
        })(),
        Command::FirstHeld { device, figure, out } => (|| {
            let device = kit::device(device)?;
            match gauge_sgp::records::first_held(out, device, figure)? {
                Some(s) => {
                    println!("{s}");
                    Ok(ExitCode::SUCCESS)
                }
                None => gauge_sgp::cant!("no section of {device} judged {figure} and held it in the last fit under {}", out.display()),
            }
        })(),
        Command::CheckPending { pending, out } => check_pending(pending, out),
        Command::Verdict { config, log, pending } => verdict(config, log, pending),
    };
    match result {
        Ok(code) => code,
        Err(e) => {
            eprintln!("error: {e}");
            ExitCode::from(2)
        }
    }
}

/// one line a curve; signoff judges every value printed under a name
fn print_figures(figures: &[playback::Figure]) {
    for f in figures {
        println!("{} = {:.6}", f.name, f.value);
    }
}

fn check_pending(pending_path: &Path, out: &Path) -> Result<ExitCode, CantRun> {
    let text = std::fs::read_to_string(pending_path).map_err(|e| CantRun(format!("{}: {e}", pending_path.display())))?;
    let misses_path = out.join("misses.tsv");
    let misses = std::fs::read_to_string(&misses_path).map_err(|e| CantRun(format!("{}: {e}", misses_path.display())))?;
    let rows = pending::parse(&text)?;
    let outputs = |d: &str, s: &str| pending::Outputs { card: run::card_path(out, d, s).exists(), rejected: run::rejected_path(out, d, s, "md").exists() };
    let faults = pending::check(&rows, &pending::miss_keys(&misses)?, &outputs);
    if faults.is_empty() {
        println!("pending: {} rows, consistent with the run's misses and cards", rows.len());
        Ok(ExitCode::SUCCESS)
    } else {
        for f in &faults {
            println!("pending: {f}");
        }
        Ok(ExitCode::from(1))
    }
}

fn verdict(config: &str, log: &Path, pending_path: &Path) -> Result<ExitCode, CantRun> {
    let read = |p: &Path| std::fs::read_to_string(p).map_err(|e| CantRun(format!("{}: {e}", p.display())));
    let rows = pending::parse(&read(pending_path)?)?;
    match pending::verdict(&read(log)?, config, &rows) {
        Ok(text) => {
            println!("verdict: {text}");
            Ok(ExitCode::SUCCESS)
        }
        Err(text) => {
            println!("verdict: {text}");
            Ok(ExitCode::from(1))
        }
    }
}
