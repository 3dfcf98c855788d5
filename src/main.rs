// =============================================================================
// main.rs    pllgen command line
// =============================================================================

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use pllgen::commands;

#[derive(Parser)]
#[command(name = "pllgen", version, about = "Sizes, netlists and draws the LO PLL")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the SPICE netlist of every cell
    Netlist {
        design: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Write the GDS and LEF of every cell
    Layout {
        design: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Build a standalone common-centroid array with its SPICE, GDS and LEF
    Array {
        spec: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Netlist { design, out } => commands::netlist(design, out),
        Command::Layout { design, out } => commands::layout(design, out),
        Command::Array { spec, out } => commands::array(spec, out),
    };
    match result {
        Ok(report) => {
            for path in report.written {
                println!("wrote {}", path.display());
            }
            for note in report.notes {
                println!("{note}");
            }
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("pllgen: {error}");
            ExitCode::FAILURE
        }
    }
}
