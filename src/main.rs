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
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("thera: {message}");
            ExitCode::FAILURE
        }
    }
}
