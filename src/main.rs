use clap::{Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "vicorner", about = "Corner-scaled Liberty models of IHP sg13g2 standard cells from few ngspice runs")]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// One simulation worker: jobs on stdin, results on stdout (started by the other commands).
    Worker {
        /// Run folder of this worker, e.g. build/runs/w0.
        #[arg(long)]
        dir: PathBuf,
    },
}

fn main() {
    let cli = Cli::parse();
    let r = match cli.cmd {
        Cmd::Worker { dir } => vicorner::worker::serve(&dir),
    };
    if let Err(e) = r {
        eprintln!("vicorner: {e:#}");
        std::process::exit(1);
    }
}
