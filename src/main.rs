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
    /// Build a standalone row cell of MOS strips with its SPICE, GDS and LEF
    Rows {
        spec: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Size the loop for the least area and write the sized file
    Size {
        design: PathBuf,
        /// Where to write the sized file, in place of NAME.sized.toml beside the design
        #[arg(long)]
        sized: Option<PathBuf>,
    },
    /// Unity-gain frequency and phase margin of a given loop, three ways
    Loop { spec: PathBuf },
    /// Fit the sampled loop's gain and zero to a reference-step response
    Fit {
        edges: PathBuf,
        /// C1 / C2 of the loop, the control node's parasitic in C2
        #[arg(long)]
        ratio: f64,
    },
    /// Lock time from reference and divider edges
    Lock {
        edges: PathBuf,
        /// Time at which VDD reached 90 %, in seconds
        #[arg(long, default_value_t = 0.0)]
        from: f64,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Netlist { design, out } => commands::netlist(design, out),
        Command::Layout { design, out } => commands::layout(design, out),
        Command::Array { spec, out } => commands::array(spec, out),
        Command::Rows { spec, out } => commands::rows(spec, out),
        Command::Size { design, sized } => commands::size(design, sized.as_deref()),
        Command::Loop { spec } => commands::evaluate_loop(spec),
        Command::Fit { edges, ratio } => commands::fit(edges, *ratio),
        Command::Lock { edges, from } => commands::lock(edges, *from),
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
