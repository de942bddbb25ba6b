use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use thera::cells;
use thera::pdk;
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
    /// Read a bench's run folder and print its figures as `name = value`
    Measure {
        #[command(subcommand)]
        what: Measurement,
    },
}

#[derive(Subcommand)]
enum Measurement {
    /// Sign resolution of a current switch, in nA
    Sign {
        /// Run folder (default: $SIGNOFF_DIR)
        folder: Option<PathBuf>,
        /// Load cases whose DC sweeps are read besides the plain case, by file suffix (for example _r2)
        #[arg(long = "dc-case")]
        cases: Vec<String>,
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

fn measure_sign(folder: &Path, cases: &[String]) -> Result<(), String> {
    let plain = thera::spice::sign::measure(folder, "")?;
    let mut lines = vec![
        format!("dc_up_resolution_na = {:.4}", plain.dc_up * 1e9),
        format!("dc_down_resolution_na = {:.4}", plain.dc_down * 1e9),
        format!("step_resolution_na = {:.4}", plain.step * 1e9),
        format!("resolution_na = {:.4}", plain.worst() * 1e9),
    ];
    for case in cases {
        let name = case.trim_start_matches('_');
        let (up, down) = thera::spice::sign::measure_dc(folder, case)?;
        lines.push(format!("{name}_dc_resolution_na = {:.4}", up.max(down) * 1e9));
    }
    println!("{}", lines.join("\n"));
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
        Command::Measure {
            what: Measurement::Sign { folder, cases },
        } => run_folder(folder).and_then(|f| measure_sign(&f, cases)),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("thera: {message}");
            ExitCode::FAILURE
        }
    }
}
