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
    /// The default job: every cell of spec/scope.toml at every specification corner of each
    /// process with anchors: simulate, fit, write Liberty under build/lib/, held-out gate,
    /// reports under reports/.
    Run {
        /// Worker processes (default: the cores).
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// The fit study of spec/study.toml: candidate anchors and forms judged at study corners;
    /// writes reports/fit-study.md.
    Study {
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// The measurement study of spec/measurement-study.toml: candidate window rules against a
    /// 0.1 ps reference; writes reports/measurement-study.md.
    StudyMeasurement {
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// CPU per point at typ_1p20V_25C through the workers and as one ngspice -b a point (no
    /// cache); writes reports/benchmark.md.
    Bench {
        #[arg(long, default_value_t = 1)]
        jobs: usize,
    },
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
        Cmd::Study { jobs } => vicorner::flow::project_root()
            .and_then(|root| vicorner::study::run(&root, jobs.unwrap_or_else(vicorner::flow::default_jobs))),
        Cmd::StudyMeasurement { jobs } => vicorner::flow::project_root()
            .and_then(|root| vicorner::measurement_study::run(&root, jobs.unwrap_or_else(vicorner::flow::default_jobs))),
        Cmd::Bench { jobs } => vicorner::flow::project_root().and_then(|root| vicorner::bench::run(&root, jobs)),
        Cmd::Run { jobs } => vicorner::flow::project_root().and_then(|root| {
            vicorner::flow::run(&vicorner::flow::RunOptions { jobs: jobs.unwrap_or_else(vicorner::flow::default_jobs), root })
        }),
    };
    if let Err(e) = r {
        eprintln!("vicorner: {e:#}");
        std::process::exit(1);
    }
}
