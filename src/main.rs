use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use thera::cells;
use thera::fit;
use thera::pdk;
use thera::sizing;
use thera::spice::summary::{Bound, Limit, summarize};
use thera::views;

#[derive(Parser)]
#[command(name = "thera", about = "Sizing and cell generation for current-mode PWL function generators on SKY130")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Size every cell and write its netlist and layout
    Build {
        /// Cells to build (all when none is named)
        cells: Vec<String>,
        /// Build folder
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Process kit under PDK_ROOT
        #[arg(long, default_value = "sky130A")]
        kit: String,
    },
    /// Print the gain that the square-law model predicts over the VC range at one corner
    Predict {
        /// Process corner of the model library
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Temperature, C
        #[arg(long, default_value_t = 27.0)]
        temp: f64,
        /// VC points from the bottom to the top of the range
        #[arg(long, default_value_t = 5)]
        points: usize,
        /// Folder for the extraction run
        #[arg(long, default_value = "build/runs/predict")]
        folder: PathBuf,
    },
    /// Check the amplifier's sizing at the nine points and print what failed
    Size {
        /// Folder for the extraction runs
        #[arg(long, default_value = "build/runs/size")]
        folder: PathBuf,
    },
    /// Print the model lines of a corner, with the resistors and capacitors that go with it
    Header {
        /// Process corner (tt, ss, ff, sf, fs)
        corner: String,
        /// Turn device mismatch on
        #[arg(long)]
        mismatch: bool,
    },
    /// Read a bench's run folder and print its figures as `name = value`
    Measure {
        #[command(subcommand)]
        what: Measurement,
    },
    /// Fit a target curve as a sum of LBFs and write each cell's settings
    Fit {
        /// Target file (TOML)
        target: PathBuf,
        /// Segments between the target's first and last input
        #[arg(long)]
        segments: usize,
        /// Least and greatest amplifier gain
        #[arg(long, num_args = 2, value_names = ["LEAST", "GREATEST"], default_values_t = [0.2, 8.0])]
        gain: Vec<f64>,
        /// An LBF under this weight, uA, is dropped and the rest fitted again
        #[arg(long, default_value_t = 0.01)]
        drop_below: f64,
        /// Seed of the annealing
        #[arg(long, default_value_t = 1)]
        seed: u64,
        /// Settings file (default: build/fit/TARGET_nSEGMENTS.toml)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Mean, sigma and worst of figures over the runs of a study, each a folder with figures.txt
    Summary {
        /// Run folders
        #[arg(required = true)]
        runs: Vec<PathBuf>,
        /// A figure held to a maximum
        #[arg(long = "max", value_name = "NAME=LIMIT", value_parser = upper_limit)]
        maxima: Vec<Limit>,
        /// A figure held to a minimum
        #[arg(long = "min", value_name = "NAME=LIMIT", value_parser = lower_limit)]
        minima: Vec<Limit>,
    },
}

fn fit_target(target_path: &Path, segments: usize, gain: &[f64], drop_below: f64, seed: u64, out: &Option<PathBuf>) -> Result<(), String> {
    let target = fit::Target::load(target_path)?;
    let mut options = fit::Options::new(segments);
    options.seed = seed;
    options.limits.gain = (gain[0], gain[1]);
    options.limits.drop_below = drop_below;

    let bar = indicatif::ProgressBar::new(options.evaluations() as u64);
    bar.set_style(
        indicatif::ProgressStyle::with_template("{msg} [{bar:40}] {pos}/{len}")
            .map_err(|e| e.to_string())?
            .progress_chars("=> "),
    );
    bar.set_message(format!("fitting {} with {segments} segments", target.name));
    let started = std::time::Instant::now();
    let result = fit::fit(&target, &options, &mut |done| bar.set_position(done as u64));
    bar.finish_and_clear();
    let result = result?;
    let seconds = started.elapsed().as_secs_f64();

    println!("# {}: {segments} segments, seed {seed}", target.name);
    println!("{:>4} {:>12} {:>12}", "lbf", "knot_ua", "weight_ua");
    for (i, (d, c)) in result.sum.knots.iter().zip(&result.sum.weights).enumerate() {
        let note = if *c == 0.0 { "  dropped" } else { "" };
        println!("{i:>4} {d:>12.6} {c:>12.6}{note}");
    }
    println!("error_pct = {:.7}", result.error_pct);
    println!("error_ua = {:.6e}", result.error);
    println!("evaluations = {}", result.evaluations);
    println!("seconds = {seconds:.3}");

    let out = out.clone().unwrap_or_else(|| {
        let stem = target_path.file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
        PathBuf::from(format!("build/fit/{stem}_n{segments}.toml"))
    });
    if let Some(folder) = out.parent().filter(|f| !f.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    }
    let text = fit::to_toml(&target_path.display().to_string(), &target, &result, &options.limits)?;
    std::fs::write(&out, text).map_err(|e| format!("cannot write {}: {e}", out.display()))?;
    println!("settings: {}", out.display());
    Ok(())
}

fn upper_limit(text: &str) -> Result<Limit, String> {
    Limit::parse(text, Bound::Max)
}

fn lower_limit(text: &str) -> Result<Limit, String> {
    Limit::parse(text, Bound::Min)
}

fn summary(runs: &[PathBuf], maxima: &[Limit], minima: &[Limit]) -> Result<(), String> {
    let limits: Vec<Limit> = maxima.iter().chain(minima).cloned().collect();
    for s in summarize(runs, &limits)? {
        let (kind, limit) = match s.limit.bound {
            Bound::Max(v) => ("max", v),
            Bound::Min(v) => ("min", v),
        };
        println!(
            "{}: {} runs, mean {:.4}, sigma {:.4}, worst {:.4} in {}, {} past the {kind} of {limit}",
            s.limit.name,
            s.runs,
            s.mean,
            s.sigma,
            s.worst,
            s.worst_run.display(),
            s.past
        );
    }
    Ok(())
}

#[derive(Subcommand)]
enum Measurement {
    /// Sign resolution of a current switch, in nA
    Sign {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
        /// DC sweeps sign_dc_up{SUFFIX}.txt and sign_dc_down{SUFFIX}.txt to print as
        /// NAME_dc_resolution_na; the suffix may be empty (for example r2= or low=_low)
        #[arg(long = "dc", value_name = "NAME=SUFFIX", value_parser = dc_case)]
        cases: Vec<(String, String)>,
        /// Also read sign_knot_up.txt and sign_knot_down.txt and print the step of the output
        /// at the knot and how far it moves the knot
        #[arg(long)]
        knot: bool,
    },
    /// Current routed to OUTP and OUTN from route.txt
    Route {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
        /// Also read route_low.txt and route_high.txt, the sweeps at the other terminal levels,
        /// and print the error of each and how far the routed current moves at the lower one
        #[arg(long)]
        level: bool,
    },
    /// Supply current beyond the signal from supply_coarse.txt and supply_fine.txt, in uA
    Supply {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
    },
    /// Largest current that the LBF draws from VDD over its supply_knot_*.txt sweeps, in uA
    CellSupply {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
    },
    /// Change of the LBF's output over its compliance_ioutp.txt and compliance_ioutn.txt sweeps
    OutputCompliance {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
    },
    /// VS's crossings of mid-rail and the output's mean against IPEAK while IIN is held just off
    /// the knot, from hold.txt
    Hold {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
    },
    /// Output currents after VDD ramps from zero, against their DC values, from power_up_*.txt
    PowerUp {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
    },
    /// Gain, nonlinearity and offset of the current amplifier from its amp_*.txt sweeps
    Amplifier {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
    },
    /// Change of the amplifier's output over its OUT sweeps comp_*.txt, as a share of its span
    Compliance {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
    },
    /// Settling and overshoot of the amplifier's output after each event of its step_*.txt
    Step {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
    },
    /// Offset shift that ITRIM reaches, and the nonlinearity at the trim ends, from trim_*.txt
    Trim {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
    },
    /// Knot, peak, slopes, feet and leakage of the LBF from transfer_*.txt and reference.txt
    Transfer {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
    },
}

fn run_folder(folder: &Option<PathBuf>) -> Result<PathBuf, String> {
    match folder {
        Some(f) => Ok(f.clone()),
        None => std::env::var_os("SIGNOFF_DIR")
            .filter(|v| !v.is_empty())
            .map(PathBuf::from)
            .ok_or_else(|| "name a run folder or set SIGNOFF_DIR".to_string()),
    }
}

fn dc_case(text: &str) -> Result<(String, String), String> {
    let (name, suffix) = text.split_once('=').ok_or("expected NAME=SUFFIX")?;
    let mut chars = name.chars();
    let named = matches!(chars.next(), Some(c) if c.is_ascii_alphabetic())
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !named {
        return Err(format!("'{name}' is not a figure name"));
    }
    if !suffix.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
        return Err(format!("'{suffix}' is not a file suffix"));
    }
    Ok((name.to_string(), suffix.to_string()))
}

fn measure_sign(folder: &Path, cases: &[(String, String)], knot: bool) -> Result<(), String> {
    let plain = thera::spice::sign::measure(folder, "")?;
    let mut lines = vec![
        format!("dc_up_resolution_na = {:.4}", plain.dc_up * 1e9),
        format!("dc_down_resolution_na = {:.4}", plain.dc_down * 1e9),
        format!("step_resolution_na = {:.4}", plain.step * 1e9),
        format!("resolution_na = {:.4}", plain.worst() * 1e9),
    ];
    for (k, (name, suffix)) in cases.iter().enumerate() {
        if cases[..k].iter().any(|(other, _)| other == name) {
            return Err(format!("--dc names '{name}' twice"));
        }
        let (up, down) = thera::spice::sign::measure_dc(folder, suffix)?;
        lines.push(format!("{name}_dc_resolution_na = {:.4}", up.max(down) * 1e9));
    }
    if knot {
        for (name, value) in thera::spice::knot::measure(folder)?.figures() {
            lines.push(format!("{name} = {value:.6}"));
        }
    }
    println!("{}", lines.join("\n"));
    Ok(())
}

fn measure_route(folder: &Path, level: bool) -> Result<(), String> {
    let mut figures = thera::spice::route::measure(folder)?.figures();
    if level {
        let (change, input) = thera::spice::route::measure_level(folder)?;
        figures.push(("route_level_pct".into(), change));
        figures.push(("route_level_worst_iin_ua".into(), input * 1e6));
        figures.push(("route_low_error_pct".into(), thera::spice::route::measure_low(folder)?.error_pct));
        figures.push(("route_high_error_pct".into(), thera::spice::route::measure_high(folder)?.error_pct));
    }
    for (name, value) in figures {
        println!("{name} = {value:.6}");
    }
    Ok(())
}

fn measure_supply(folder: &Path) -> Result<(), String> {
    for (name, value) in thera::spice::supply::measure(folder)?.figures() {
        println!("{name} = {value:.6}");
    }
    Ok(())
}

fn measure_cell_supply(folder: &Path) -> Result<(), String> {
    for (name, value) in thera::spice::cell_supply::measure(folder)?.figures() {
        println!("{name} = {value:.6}");
    }
    Ok(())
}

fn measure_output_compliance(folder: &Path) -> Result<(), String> {
    let reading = thera::spice::output_compliance::measure(folder)?;
    for (name, value) in reading.figures() {
        println!("{name} = {value:.6}");
    }
    println!("worst pin: {}", reading.worst().pin);
    Ok(())
}

fn measure_hold(folder: &Path) -> Result<(), String> {
    let reading = thera::spice::hold::measure(folder)?;
    println!("vs_crossings = {}", reading.crossings());
    println!("output_error_pct = {:.6}", reading.error_pct());
    for hold in &reading.holds {
        println!(
            "hold at {:+.3} nA: {} crossings, output {:.4} uA against IPEAK {:.4} uA",
            hold.level * 1e9,
            hold.crossings,
            hold.output * 1e6,
            hold.peak * 1e6
        );
    }
    Ok(())
}

fn measure_power_up(folder: &Path) -> Result<(), String> {
    let ramps = thera::spice::power_up::measure(folder)?;
    let worst = ramps.iter().map(|r| r.error_pct).fold(f64::MIN, f64::max);
    println!("power_up_error_pct = {worst:.6}");
    for (name, ramp) in thera::spice::power_up::RAMPS.iter().zip(&ramps) {
        println!("power_up_{name}_error_pct = {:.6}", ramp.error_pct);
    }
    // A ramp that never settles prints no settling time; its error already fails the row.
    if let Some(settle) = ramps.iter().map(|r| r.settle).collect::<Option<Vec<f64>>>() {
        println!("power_up_settle_us = {:.4}", settle.iter().fold(0.0, |a: f64, &b| a.max(b)) * 1e6);
    }
    Ok(())
}

fn measure_amplifier(folder: &Path) -> Result<(), String> {
    let r = thera::spice::amplifier::measure(folder)?;
    let figures = [
        ("gain_max", r.gain_max),
        ("gain_min", r.gain_min),
        ("nonlinearity_pct", r.nonlinearity_pct),
        ("gain_top_vs_high", r.gain_top_vs_high),
        ("gain_top_vs_low", r.gain_top_vs_low),
        ("gain_bottom_vs_high", r.gain_bottom_vs_high),
        ("gain_bottom_vs_low", r.gain_bottom_vs_low),
        ("nonlinearity_worst_vc", r.nonlinearity_worst_vc),
        ("offset_output_ua", r.offset_output * 1e6),
        ("offset_input_na", r.offset_input * 1e9),
    ];
    for (name, value) in figures {
        println!("{name} = {value:.6}");
    }
    Ok(())
}

fn measure_compliance(folder: &Path) -> Result<(), String> {
    let r = thera::spice::compliance::measure(folder)?;
    println!("compliance_pct = {:.6}", r.compliance_pct);
    println!("compliance_worst_iin_ua = {:.6}", r.worst_input * 1e6);
    println!("compliance_span_ua = {:.6}", r.span * 1e6);
    Ok(())
}

fn measure_step(folder: &Path) -> Result<(), String> {
    let r = thera::spice::step::measure(folder)?;
    println!("settle_us = {:.6}", r.settle * 1e6);
    println!("overshoot_pct = {:.6}", r.overshoot_pct);
    println!("unsettled_events = {}", r.moving().count());
    for event in &r.events {
        println!("settle_{}_us = {:.6}", event.name, event.settle * 1e6);
    }
    println!("slowest event: {}", r.settle_event);
    println!("largest overshoot: {}", r.overshoot_event);
    // An event still moving reports its window as its settling time.
    for event in r.moving() {
        println!("still moving at the end of its {:.0} us window: {}", event.window * 1e6, event.name);
    }
    Ok(())
}

fn measure_trim(folder: &Path) -> Result<(), String> {
    let r = thera::spice::trim::measure(folder)?;
    println!("trim_range_na = {:.6}", r.range * 1e9);
    println!("trim_nonlinearity_pct = {:.6}", r.nonlinearity_pct);
    for shift in &r.shifts {
        let sign = if shift.vs_high { "high" } else { "low" };
        let end = if shift.trim < 0.0 { "minus" } else { "plus" };
        println!("trim_shift_{sign}_{end}_na = {:.6}", shift.shift * 1e9);
    }
    println!("trim_offset_high_na = {:.6}", r.offsets[0] * 1e9);
    println!("trim_offset_low_na = {:.6}", r.offsets[1] * 1e9);
    Ok(())
}

fn measure_transfer(folder: &Path) -> Result<(), String> {
    for (name, value) in thera::spice::transfer::measure(folder)?.figures() {
        println!("{name} = {value:.6}");
    }
    Ok(())
}

fn pdk_root() -> Result<PathBuf, String> {
    let folder = kit_folder("sky130A")?;
    Ok(folder.parent().unwrap_or(Path::new(".")).to_path_buf())
}

fn predict(corner: &str, temp: f64, points: usize, folder: &Path) -> Result<(), String> {
    let cell = cells::CurrentAmplifier::new();
    let inputs = sizing::Inputs::standard();
    let run = folder.join(format!("{corner}_{temp}"));
    let extracted = sizing::extract(&run, &pdk_root()?, corner, temp, &cell)?;
    println!("# {corner} {temp} C: predicted gain by equation (5)");
    println!("{:>8} {:>10}", "vc_v", "gain");
    for (vc, gain) in sizing::predict(&cell, &inputs, &extracted, points)? {
        println!("{vc:>8.3} {gain:>10.4}");
    }
    Ok(())
}

/// Nine points, three runs at a time.
fn size(folder: &Path) -> Result<(), String> {
    let cell = cells::CurrentAmplifier::new();
    let inputs = sizing::Inputs::standard();
    let root = pdk_root()?;
    let points: Vec<(&str, f64)> = ["tt", "ss", "ff"]
        .iter()
        .flat_map(|c| [-40.0, 27.0, 125.0].map(|t| (*c, t)))
        .collect();
    let mut reports = Vec::new();
    for chunk in points.chunks(3) {
        let handles: Vec<_> = chunk
            .iter()
            .map(|&(corner, temp)| {
                let (cell, inputs, root) = (cell.clone(), inputs.clone(), root.clone());
                let run = folder.join(format!("{corner}_{temp}"));
                std::thread::spawn(move || {
                    let extracted = sizing::extract(&run, &root, corner, temp, &cell)?;
                    sizing::check(&cell, &inputs, &extracted, corner, temp)
                })
            })
            .collect();
        for handle in handles {
            reports.push(handle.join().map_err(|_| "a sizing run panicked".to_string())??);
        }
    }
    println!(
        "{:<4} {:>5} {:>9} {:>9} {:>8} {:>8} {:>10} {:>8}",
        "", "temp", "r_kohm", "top_gain", "bottom", "pair_ua", "supply_ua", "idle_ua"
    );
    let mut failed = false;
    for r in &reports {
        println!(
            "{:<4} {:>5} {:>9.1} {:>9.2} {:>8.3} {:>8.3} {:>10.2} {:>8.2}",
            r.corner,
            r.temp,
            r.converter_ohm / 1e3,
            r.top_gain,
            r.bottom_gain,
            r.pair * 1e6,
            r.supply * 1e6,
            r.idle * 1e6
        );
        for failure in &r.failures {
            println!("     fail: {failure}");
            failed = true;
        }
    }
    match sizing::check_top_gain(&reports) {
        Ok(weakest) => println!("top gain at the weakest point: {weakest:.2} (aim {})", sizing::TOP_GAIN_AIM),
        Err(e) => {
            println!("fail: {e}");
            failed = true;
        }
    }
    println!("gate area: {:.0} um2", cell.gate_area_um2());
    if failed {
        return Err("the sizing misses a budget or a limit, listed above".into());
    }
    Ok(())
}

fn kit_folder(kit: &str) -> Result<PathBuf, String> {
    let root = std::env::var_os("PDK_ROOT")
        .filter(|v| !v.is_empty())
        .ok_or("PDK_ROOT is not set; it must name the folder that holds the process kits")?;
    if !pdk::KITS.contains(&kit) {
        return Err(format!("kit '{kit}' is not supported; thera draws for {}", pdk::KITS.join(", ")));
    }
    let folder = Path::new(&root).join(kit);
    let models = pdk::model_library(Path::new(&root), kit);
    if !models.is_file() {
        return Err(format!("no model library at {}", models.display()));
    }
    Ok(folder)
}

fn build(names: &[String], out: &Path, kit: &str) -> Result<(), String> {
    kit_folder(kit)?;
    let names: Vec<String> = if names.is_empty() {
        cells::cell_names().iter().map(|s| s.to_string()).collect()
    } else {
        names.to_vec()
    };
    let built: Vec<Box<dyn cells::Cell>> =
        names.iter().map(|n| cells::by_name(n)).collect::<Result<_, _>>()?;
    let spice_dir = out.join("spice");
    let gds_dir = out.join("gds");
    for dir in [&spice_dir, &gds_dir] {
        std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    }
    for cell in &built {
        let name = cell.name();
        let netlist = spice_dir.join(format!("{name}.spice"));
        std::fs::write(&netlist, views::spice::subcircuit(cell.as_ref()))
            .map_err(|e| format!("cannot write {}: {e}", netlist.display()))?;
        if !cell.drawn() {
            println!("{name}: {} (no layout yet)", netlist.display());
            continue;
        }
        let shapes = cell.layout().map_err(|e| format!("{name}: {e}"))?;
        let gds = gds_dir.join(format!("{name}.gds"));
        views::gds::write(&gds, &name, &shapes)?;
        println!("{name}: {} and {}", netlist.display(), gds.display());
    }
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Build { cells, out, kit } => build(cells, out, kit),
        Command::Predict { corner, temp, points, folder } => predict(corner, *temp, *points, folder),
        Command::Size { folder } => size(folder),
        Command::Header { corner, mismatch } => pdk_root()
            .and_then(|root| pdk::corner_header(&root, "sky130A", corner, *mismatch))
            .map(|text| print!("{text}")),
        Command::Measure {
            what: Measurement::Sign { folder, cases, knot },
        } => run_folder(folder).and_then(|f| measure_sign(&f, cases, *knot)),
        Command::Measure {
            what: Measurement::Amplifier { folder },
        } => run_folder(folder).and_then(|f| measure_amplifier(&f)),
        Command::Measure {
            what: Measurement::Compliance { folder },
        } => run_folder(folder).and_then(|f| measure_compliance(&f)),
        Command::Measure {
            what: Measurement::Step { folder },
        } => run_folder(folder).and_then(|f| measure_step(&f)),
        Command::Measure {
            what: Measurement::Trim { folder },
        } => run_folder(folder).and_then(|f| measure_trim(&f)),
        Command::Measure {
            what: Measurement::Transfer { folder },
        } => run_folder(folder).and_then(|f| measure_transfer(&f)),
        Command::Measure {
            what: Measurement::Route { folder, level },
        } => run_folder(folder).and_then(|f| measure_route(&f, *level)),
        Command::Measure {
            what: Measurement::Supply { folder },
        } => run_folder(folder).and_then(|f| measure_supply(&f)),
        Command::Measure {
            what: Measurement::CellSupply { folder },
        } => run_folder(folder).and_then(|f| measure_cell_supply(&f)),
        Command::Measure {
            what: Measurement::OutputCompliance { folder },
        } => run_folder(folder).and_then(|f| measure_output_compliance(&f)),
        Command::Measure {
            what: Measurement::PowerUp { folder },
        } => run_folder(folder).and_then(|f| measure_power_up(&f)),
        Command::Measure {
            what: Measurement::Hold { folder },
        } => run_folder(folder).and_then(|f| measure_hold(&f)),
        Command::Summary { runs, maxima, minima } => summary(runs, maxima, minima),
        Command::Fit { target, segments, gain, drop_below, seed, out } => {
            fit_target(target, *segments, gain, *drop_below, *seed, out)
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("thera: {message}");
            ExitCode::FAILURE
        }
    }
}
