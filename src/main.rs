// ---------------------------------------------------------------------------
// main.rs    btikit command line
// ---------------------------------------------------------------------------

use anyhow::Result;
use btikit::cells::{CELL_DIR, described_cells, write_netlists};
use btikit::kit::{Kit, corner};
use btikit::netlist::ShiftFile;
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "btikit", about = "BTI ageing derates and aged Liberty corners for IHP SG13G2")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the cell netlists of a corner into build/<corner>/
    Netlist {
        #[arg(long)]
        corner: String,
        /// Shift file; the corner's own is used when none is given
        #[arg(long)]
        shift: Option<PathBuf>,
        /// Cells; every description in cells/ when none is given
        #[arg(long, num_args = 1..)]
        cells: Vec<String>,
    },
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match cli.command {
        Command::Netlist { corner: name, shift, cells } => {
            let kit = Kit::from_env()?;
            let corner = corner(&name)?;
            let shift_path = shift.or_else(|| corner.shift_file.map(PathBuf::from));
            let shifts = shift_path.as_deref().map(ShiftFile::read).transpose()?;
            let cells = if cells.is_empty() { described_cells(Path::new(CELL_DIR))? } else { cells };
            for path in write_netlists(&kit, &corner, &cells, shifts.as_ref(), &corner.netlist_dir())? {
                println!("{}", path.display());
            }
        }
    }
    Ok(())
}
