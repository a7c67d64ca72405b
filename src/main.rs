//! The vicorner command line

use clap::{ArgGroup, Parser, Subcommand};
use std::path::PathBuf;
use vicorner::write_corner;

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
    /// reports under reports/ (under build/reports/ with --processes leaving a process out).
    Run {
        /// Worker processes (default: the cores).
        #[arg(long, value_parser = jobs_arg)]
        jobs: Option<usize>,
        /// Only these cells, comma-separated (default: spec/scope.toml): the libraries hold
        /// them alone and the reports are not written.
        #[arg(long, value_delimiter = ',')]
        cells: Option<Vec<String>>,
        /// Simulate the cells of --cells at this corner of the specification at every grid
        /// point, with no anchor and no fit, and write its library alone.
        #[arg(long, value_name = "CORNER", conflicts_with = "processes")]
        direct: Option<String>,
        /// Only these processes of spec/anchors.toml, comma-separated (default: every one).
        #[arg(long, value_delimiter = ',')]
        processes: Option<Vec<String>>,
    },
    /// The Liberty of one target corner from the anchors in build/cache, with no simulation: a
    /// corner of the specification by name, or any point of a process that has anchors.
    Write {
        /// A corner of signoff/vicorner.limits.toml, by name.
        #[arg(long, value_parser = write_corner::corner_arg)]
        corner: Option<String>,
        /// Process of the point: tt, ss or ff.
        #[arg(long, value_parser = write_corner::process_arg)]
        process: Option<String>,
        /// Supply of the point, V.
        #[arg(long, value_name = "V", allow_negative_numbers = true, value_parser = write_corner::supply_arg)]
        vdd: Option<f64>,
        /// Temperature of the point, degrees Celsius.
        #[arg(long, value_name = "T", allow_negative_numbers = true, value_parser = write_corner::temperature_arg)]
        temp: Option<f64>,
        /// Name of the point's corner (default <process>_<v>V_<t>C, e.g. tt_1p27V_m10C); --corner
        /// writes the corner under its own name.
        #[arg(long, conflicts_with = "corner", value_parser = write_corner::name_arg)]
        name: Option<String>,
        /// Writes a point outside the anchors' span of temperature or supply, flagged
        /// outside_anchors.
        #[arg(long)]
        extrapolate: bool,
    },
    /// Checks the state conditions of written libraries: `when` and `sdf_cond` of every arc
    /// agree over the whole truth table and name one state where the related pin controls the
    /// output, and each pin has its plain arc, or a default arc and an arc for every state.
    /// With --verilog, each cell's model must have the specify path of every arc: an `if`
    /// that agrees with `when` and `sdf_cond`, an `ifnone` or a plain path.
    CheckConditions {
        /// Folder of the Verilog models, one <cell>.v for every cell of every library.
        #[arg(long, value_name = "DIR")]
        verilog: Option<PathBuf>,
        /// Liberty files.
        #[arg(required = true)]
        libs: Vec<PathBuf>,
    },
    /// Part of the simulations of `run` into build/cache, nothing fitted or written: the job
    /// list of `run` cut into N contiguous parts, of which it runs part K. A later `run` takes
    /// every point it finds from the cache.
    Simulate {
        /// The part, K/N (1-based; default 1/1, the whole list).
        #[arg(long, value_name = "K/N")]
        shard: Option<String>,
        /// Worker processes (default: the cores).
        #[arg(long, value_parser = jobs_arg)]
        jobs: Option<usize>,
    },
    /// Refined grids: sweeps each cell at the slowest and fastest box corner of every process
    /// and bisects intervals until interpolation is within 2 % or 0.8 ps; writes
    /// spec/grids.toml.
    Grid {
        #[arg(long, value_parser = jobs_arg)]
        jobs: Option<usize>,
        /// Cells to grid, comma-separated (default: spec/scope.toml); other cells' entries of
        /// spec/grids.toml are kept.
        #[arg(long, value_delimiter = ',')]
        cells: Option<Vec<String>>,
    },
    /// The fit study of spec/study.toml: candidate anchors and forms judged at study corners;
    /// writes reports/fit-study.md.
    Study {
        #[arg(long, value_parser = jobs_arg)]
        jobs: Option<usize>,
    },
    /// Every held-out corner at every grid point and cell centre, and the automotive corners
    /// at the sample points and cell centres, outside CI; writes reports/heldout-study.md.
    StudyHeldout {
        #[arg(long, value_parser = jobs_arg)]
        jobs: Option<usize>,
    },
    /// Prediction against scaling: at every held-out corner, the fit, Liberty's linear
    /// k-factors and interpolation between bracketing anchors against ngspice, every value from
    /// build/cache with no simulation; writes reports/scaling-study.md.
    StudyScaling,
    /// The measurement study of spec/measurement-study.toml: candidate measurement rules against
    /// a single-edge reference at a 0.1 ps step; writes reports/measurement-study.md.
    StudyMeasurement {
        #[arg(long, value_parser = jobs_arg)]
        jobs: Option<usize>,
    },
    /// The pin capacitance study: candidate measures judged by OpenSTA against ngspice on the
    /// load cases at typ_1p20V_25C and an ss study corner; writes reports/pin-capacitance.md.
    StudyPinCapacitance {
        #[arg(long, value_parser = jobs_arg)]
        jobs: Option<usize>,
    },
    /// CPU per point at typ_1p20V_25C through the workers and as one ngspice -b a point (no
    /// cache); writes reports/benchmark.md.
    Bench {
        #[arg(long, default_value_t = 1, value_parser = jobs_arg)]
        jobs: usize,
    },
    /// Load by cell inputs: the fixed cases of tests/cases/load/cases.toml at a corner of the
    /// specification, ngspice with real receivers against OpenSTA on the written library; each
    /// driver delay within 10 %.
    CheckLoad {
        /// A corner of signoff/vicorner.limits.toml, by name.
        #[arg(long)]
        corner: String,
        /// The library to judge (default: build/lib/vicorner_sg13g2_<corner>.lib).
        #[arg(long)]
        lib: Option<PathBuf>,
        /// ngspice processes at a time (default: the cores).
        #[arg(long, value_parser = jobs_arg)]
        jobs: Option<usize>,
    },
    /// SDF of a netlist: at one corner (--corner), OpenSTA's `write_sdf -include_typ` on the
    /// corner's written library, read and written again, every IOPATH checked against OpenSTA's
    /// arc delays and read back by OpenSTA; at three corners (--corners with --typ), each
    /// corner's file under build/sdf/<top>/ merged into one file of (min:typ:max) triples.
    #[command(args_conflicts_with_subcommands = true, subcommand_negates_reqs = true)]
    #[command(group(ArgGroup::new("corner_form").args(["corner", "corners"]).required(true)))]
    Sdf {
        #[command(subcommand)]
        merge: Option<SdfCmd>,
        /// Structural Verilog, e.g. synth/corner_block_mapped.v: buses, escaped names and
        /// several modules as Yosys and OpenROAD write them.
        #[arg(long, required = true)]
        netlist: Option<PathBuf>,
        /// The top module (default: the one module that no other instantiates).
        #[arg(long)]
        top: Option<String>,
        /// The design's SDC, read by OpenSTA for set_input_transition, set_driving_cell and
        /// set_load on ports. A port it leaves unset takes a 0.1 ns input transition or a
        /// 0.005 pF output load, and the SDF header and stderr state each port's condition.
        #[arg(long, value_name = "FILE")]
        sdc: Option<PathBuf>,
        /// A corner whose library is in build/lib or build/lib/matrix.
        #[arg(long, conflicts_with_all = ["corners", "typ"])]
        corner: Option<String>,
        /// Three corners whose libraries are in build/lib or build/lib/matrix, comma-separated,
        /// merged by value.
        #[arg(long, value_delimiter = ',', requires = "typ")]
        corners: Option<Vec<String>>,
        /// The corner of --corners whose values fill the typ field.
        #[arg(long, requires = "corners")]
        typ: Option<String>,
        /// The SDF written.
        #[arg(short = 'o', long = "out", required = true)]
        out: Option<PathBuf>,
        /// With --corners: the report of the merge, e.g. reports/sdf-triples.md.
        #[arg(long, requires = "corners")]
        report: Option<PathBuf>,
    },
    /// Gate-level timing: Yosys maps synth/design.v onto every written library; Icarus runs the
    /// mapped design and the one-instance bench with the cell models and each corner's SDF, and
    /// every output edge must land at OpenSTA's arc delay within 1 ps.
    GateLevel {
        /// Corners, comma-separated (default: typ_1p20V_25C, slow_1p35V_125C, typ_1p50V_25C).
        #[arg(long, value_delimiter = ',')]
        corners: Option<Vec<String>>,
    },
    /// Whole timed paths: the fixed paths of tests/cases/paths/paths.toml, OpenSTA on each
    /// corner's written library against ngspice on the kit's transistor netlists; each path's
    /// delay within 10 % for both input edges. Writes reports/timed-paths.md when it judges
    /// the gate corners of every process, else build/reports/timed-paths.md.
    CheckPaths {
        /// Corners, comma-separated, of the specification or the matrix (default: every corner of
        /// the specification of each process that the last `vicorner run` built, less those that
        /// spec/left_out.toml leaves out).
        #[arg(long, value_delimiter = ',')]
        corners: Option<Vec<String>>,
        /// ngspice processes at a time (default: the cores).
        #[arg(long, value_parser = jobs_arg)]
        jobs: Option<usize>,
    },
    /// The temperature of least delay of every arc, edge and supply of each process, from the
    /// anchors in build/cache and the held-out entries of the last `run`, with no simulation;
    /// writes inversion.md and inversion.svg under reports/ when every process is built, else
    /// under build/reports/.
    Inversion,
    /// Histograms of the error of the predicted tables against the kit's shipped tables, from the
    /// last signoff run, and against direct ngspice at the held-out corners; writes the report
    /// "Error against the shipped library" and its images in a folder named after it.
    Histograms {
        /// signoff's run folder of vicorner.
        #[arg(long, value_name = "DIR", default_value = "build/signoff/vicorner")]
        signoff: PathBuf,
        /// The held-out entries of the last `vicorner run`.
        #[arg(long, value_name = "FILE", default_value = "build/heldout-entries.csv")]
        heldout: PathBuf,
        /// The report written.
        #[arg(long, value_name = "FILE", default_value = "reports/kit-error.md")]
        out: PathBuf,
    },
    /// One simulation worker: jobs on stdin, results on stdout (started by the other commands).
    Worker {
        /// Run folder of this worker, e.g. build/runs/w0.
        #[arg(long)]
        dir: PathBuf,
    },
}

#[derive(Subcommand)]
enum SdfCmd {
    /// Merges three single-corner SDF files of one netlist that `vicorner sdf --corner` wrote
    /// into one of (min:typ:max) triples: min and max the least and greatest of the corners'
    /// values, typ the typical corner's. Refuses files that differ in instances, cells,
    /// IOPATHs, design, time scale or timing conditions, two files of one corner, and a corner
    /// with no library.
    Merge {
        /// The corner whose values fill the typ field.
        #[arg(long)]
        typ: String,
        /// The SDF written.
        #[arg(short = 'o', long = "out")]
        out: PathBuf,
        /// The three single-corner files.
        #[arg(num_args = 3, required = true)]
        files: Vec<PathBuf>,
    },
}

/// `--jobs`: 1 or more processes at a time.
fn jobs_arg(text: &str) -> Result<usize, String> {
    let jobs: usize = text.parse().map_err(|e: std::num::ParseIntError| e.to_string())?;
    if jobs == 0 {
        return Err("--jobs 0 runs nothing: give 1 or more processes at a time".into());
    }
    Ok(jobs)
}

/// The options of `vicorner sdf`.
struct SdfArgs {
    merge: Option<SdfCmd>,
    netlist: Option<PathBuf>,
    top: Option<String>,
    sdc: Option<PathBuf>,
    corner: Option<String>,
    corners: Option<Vec<String>>,
    typ: Option<String>,
    out: Option<PathBuf>,
    report: Option<PathBuf>,
}

/// `vicorner sdf` in its three forms.
fn sdf(a: SdfArgs) -> anyhow::Result<()> {
    use vicorner::sdf_view;
    let SdfArgs { merge, netlist, top, sdc, corner, corners, typ, out, report } = a;
    let root = vicorner::flow::project_root()?;
    if let Some(SdfCmd::Merge { typ, out, files }) = merge {
        let corner_files = sdf_view::read_corner_files(&root, &files)?;
        let t = sdf_view::merge_files(&root, corner_files, &typ, &out, None)?;
        for line in sdf_view::triples_lines(&root, &t) {
            println!("{line}");
        }
        return Ok(());
    }
    // clap requires --netlist and -o, and --corner or --corners with --typ, without merge
    let (Some(netlist), Some(out)) = (netlist, out) else { unreachable!("vicorner sdf without --netlist or -o") };
    let design = vicorner::netlist::read_design(&netlist)?;
    let top_arg = top;
    let top = design.top(top_arg.as_deref()).map_err(|e| anyhow::anyhow!("{}: {e:#}", netlist.display()))?.name.clone();
    match (corner, corners, typ) {
        (Some(corner), None, None) => {
            let s = sdf_view::write_under(&root, &netlist, &top, &corner, sdc.as_deref(), &out)?;
            for line in s.conditions.lines() {
                eprintln!("sdf: {line}");
            }
            println!(
                "sdf: wrote {} ({} IOPATHs; {} values equal OpenSTA's arc delays within {} ps; read back by OpenSTA)",
                s.path.display(),
                s.paths.len(),
                s.values_compared,
                sdf_view::VALUE_TOLERANCE_PS
            );
        }
        (None, Some(corners), Some(typ)) => {
            let t = sdf_view::write_triples_under(&root, &netlist, &top, &corners, &typ, sdc.as_deref(), &out)?;
            for line in sdf_view::triples_lines(&root, &t) {
                println!("{line}");
            }
            if let Some(report) = report {
                let command = format!(
                    "vicorner sdf --netlist {}{}{} --corners {} --typ {typ} -o {} --report {}",
                    netlist.display(),
                    top_arg.as_ref().map_or(String::new(), |t| format!(" --top {t}")),
                    sdc.as_ref().map_or(String::new(), |f| format!(" --sdc {}", f.display())),
                    corners.join(","),
                    out.display(),
                    report.display()
                );
                std::fs::write(&report, sdf_view::triples_markdown(&root, &t, &command)?).map_err(|e| anyhow::anyhow!("cannot write {}: {e}", report.display()))?;
                println!("sdf: report {}", report.display());
            }
        }
        _ => unreachable!("vicorner sdf without --corner, or --corners with --typ"),
    }
    Ok(())
}

fn check_conditions(libs: &[PathBuf], verilog: Option<&std::path::Path>) -> anyhow::Result<()> {
    let mut failed = 0;
    for lib in libs {
        match vicorner::conditions::check_library(lib) {
            Ok(c) => println!(
                "conditions: {}: {} cells, {} plain arcs, {} state arcs and {} default arcs agree with the function",
                lib.display(),
                c.cells,
                c.plain_arcs,
                c.state_arcs,
                c.default_arcs
            ),
            Err(e) => {
                println!("conditions: FAIL {e:#}");
                failed += 1;
                continue;
            }
        }
        let Some(dir) = verilog else { continue };
        match vicorner::conditions::check_models(lib, dir) {
            Ok(c) => println!(
                "conditions: {}: {} models under {}: {} if paths agree with when and sdf_cond, {} ifnone and {} plain paths match their arcs",
                lib.display(),
                c.models,
                dir.display(),
                c.if_paths,
                c.ifnone_paths,
                c.plain_paths
            ),
            Err(e) => {
                println!("conditions: FAIL {e:#}");
                failed += 1;
            }
        }
    }
    if failed > 0 {
        anyhow::bail!("{failed} of {} libraries fail the condition check", libs.len());
    }
    Ok(())
}

fn main() {
    let cli = Cli::parse();
    let r = match cli.cmd {
        Cmd::Worker { dir } => vicorner::worker::serve(&dir),
        Cmd::Study { jobs } => vicorner::flow::project_root()
            .and_then(|root| vicorner::study::run(&root, jobs.unwrap_or_else(vicorner::flow::default_jobs))),
        Cmd::Simulate { shard, jobs } => shard
            .as_deref()
            .map_or(Ok(vicorner::shard::Shard::WHOLE), str::parse)
            .and_then(|shard| {
                let root = vicorner::flow::project_root()?;
                let jobs = jobs.unwrap_or_else(vicorner::flow::default_jobs);
                vicorner::flow::simulate_part(&vicorner::flow::SimulateOptions { jobs, root, shard })
            }),
        Cmd::Grid { jobs, cells } => vicorner::flow::project_root().and_then(|root| {
            vicorner::grid_sweep::run(&vicorner::grid_sweep::GridOptions { jobs: jobs.unwrap_or_else(vicorner::flow::default_jobs), root, cells })
        }),
        Cmd::StudyHeldout { jobs } => vicorner::flow::project_root()
            .and_then(|root| vicorner::heldout_study::run(&root, jobs.unwrap_or_else(vicorner::flow::default_jobs))),
        Cmd::StudyScaling => vicorner::flow::project_root().and_then(|root| vicorner::scaling_study::run(&root)),
        Cmd::StudyMeasurement { jobs } => vicorner::flow::project_root()
            .and_then(|root| vicorner::measurement_study::run(&root, jobs.unwrap_or_else(vicorner::flow::default_jobs))),
        Cmd::StudyPinCapacitance { jobs } => vicorner::flow::project_root()
            .and_then(|root| vicorner::pin_capacitance_study::run(&root, jobs.unwrap_or_else(vicorner::flow::default_jobs))),
        Cmd::Bench { jobs } => vicorner::flow::project_root().and_then(|root| vicorner::bench::run(&root, jobs)),
        Cmd::Run { jobs, cells, direct: Some(corner), .. } => vicorner::flow::project_root().and_then(|root| {
            vicorner::direct::run(&vicorner::direct::DirectOptions { jobs: jobs.unwrap_or_else(vicorner::flow::default_jobs), root, cells, corner })
        }),
        Cmd::Run { jobs, cells, direct: None, processes } => vicorner::flow::project_root().and_then(|root| {
            vicorner::flow::run(&vicorner::flow::RunOptions { jobs: jobs.unwrap_or_else(vicorner::flow::default_jobs), root, cells, processes })
        }),
        Cmd::Sdf { merge, netlist, top, sdc, corner, corners, typ, out, report } => sdf(SdfArgs { merge, netlist, top, sdc, corner, corners, typ, out, report }),
        Cmd::GateLevel { corners } => vicorner::flow::project_root().and_then(|root| {
            let corners = corners.unwrap_or_else(|| vicorner::gate_level::CORNERS.iter().map(|c| c.to_string()).collect());
            vicorner::gate_level::run(&root, &corners)
        }),
        Cmd::Inversion => vicorner::flow::project_root().and_then(|root| {
            let exe = std::env::current_exe().map_err(|e| anyhow::anyhow!("cannot find vicorner's own executable: {e}"))?;
            vicorner::inversion::run(&root, &exe)
        }),
        Cmd::Histograms { signoff, heldout, out } => vicorner::flow::project_root()
            .and_then(|root| vicorner::kit_error::run(&root, &vicorner::kit_error::Options { signoff, heldout, out })),
        Cmd::CheckConditions { libs, verilog } => check_conditions(&libs, verilog.as_deref()),
        Cmd::CheckLoad { corner, lib, jobs } => vicorner::flow::project_root()
            .and_then(|root| vicorner::load::check(&root, &corner, lib.as_deref(), jobs.unwrap_or_else(vicorner::flow::default_jobs))),
        Cmd::CheckPaths { corners, jobs } => vicorner::flow::project_root()
            .and_then(|root| vicorner::timed_paths::check(&root, corners.as_deref(), jobs.unwrap_or_else(vicorner::flow::default_jobs))),
        Cmd::Write { corner, process, vdd, temp, name, extrapolate } => {
            write_corner::Target::from_args(corner, process, vdd, temp, name).and_then(|target| {
                let root = vicorner::flow::project_root()?;
                write_corner::write(&root, &target, extrapolate)
            })
        }
    };
    if let Err(e) = r {
        eprintln!("vicorner: {e:#}");
        std::process::exit(1);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn refusal(args: &[&str]) -> String {
        let line = std::iter::once("vicorner").chain(args.iter().copied());
        Cli::try_parse_from(line).err().map(|e| e.to_string()).unwrap_or_else(|| panic!("accepted: {args:?}"))
    }

    #[test]
    fn jobs_takes_one_or_more() {
        println!("--jobs: 0 just below the limit, 1 at it, garbled and negative values");
        assert_eq!(jobs_arg("0").unwrap_err(), "--jobs 0 runs nothing: give 1 or more processes at a time");
        assert_eq!(jobs_arg("1").unwrap(), 1);
        assert_eq!(jobs_arg("16").unwrap(), 16);
        assert!(jobs_arg("-1").is_err() && jobs_arg("two").is_err() && jobs_arg("").is_err());
        assert!(refusal(&["bench", "--jobs", "0"]).contains("--jobs 0 runs nothing"));
        assert!(matches!(Cli::try_parse_from(["vicorner", "bench"]).unwrap().cmd, Cmd::Bench { jobs: 1 }));
    }

    #[test]
    fn clap_refuses_conflicting_options_and_bad_values() {
        println!("options: --direct with --processes, --name with --corner");
        assert!(refusal(&["run", "--processes", "tt", "--direct", "typ_1p20V_25C"]).contains("cannot be used with"));
        assert!(refusal(&["write", "--corner", "typ_1p20V_25C", "--name", "x"]).contains("'--name <NAME>'"));

        println!("options: values of write, each with its own message");
        let cases: [(&[&str], &str); 6] = [
            (&["write", "--process", "nokit", "--vdd", "1.2", "--temp", "25"], "--process nokit is not a process (tt, ss or ff)"),
            (&["write", "--process", "tt", "--vdd", "1.2V", "--temp", "25"], "invalid value '1.2V' for '--vdd <V>'"),
            (&["write", "--process", "tt", "--vdd", "nan", "--temp", "25"], "--vdd NaN is not a supply"),
            (&["write", "--process", "tt", "--vdd", "1.2", "--temp", "-273.2"], "--temp -273.2 is not a temperature"),
            (&["write", "--process", "tt", "--vdd", "1.2", "--temp", "25", "--name", "a/b"], "--name 'a/b' is not a corner name"),
            (&["write", "--corner", " "], "--corner needs the name of a corner"),
        ];
        for (args, says) in cases {
            let e = refusal(args);
            assert!(e.contains(says), "{args:?}: {e}");
        }

        println!("options: sdf needs --netlist, -o and a corner form, but merge needs none of them");
        assert!(refusal(&["sdf", "--corner", "hot_lowsupply"]).contains("--netlist <NETLIST>"));
        assert!(refusal(&["sdf", "--netlist", "n.v", "-o", "x.sdf"]).contains("<--corner <CORNER>|--corners <CORNERS>>"));
        assert!(refusal(&["sdf", "--netlist", "n.v", "-o", "x.sdf", "--corner", "a", "--typ", "b"]).contains("cannot be used with"));
        assert!(Cli::try_parse_from(["vicorner", "sdf", "merge", "--typ", "b", "-o", "x.sdf", "a.sdf", "b.sdf", "c.sdf"]).is_ok());
        assert!(Cli::try_parse_from(["vicorner", "sdf", "--netlist", "n.v", "-o", "x.sdf", "--corners", "a,b,c", "--typ", "b"]).is_ok());
    }
}
