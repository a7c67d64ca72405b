//! Simulation plan

use crate::arcs::{self, SideState};
use crate::cache;
use crate::deck::{self, ArcDeckSpec};
use crate::grid::{self, Grids};
use crate::kit::{self, Kit};
use crate::liberty::{self, Direction, KitCell, TimingSense};
use crate::measure::{self, Edge};
use crate::reconstruct;
use crate::sample;
use crate::spec::{self, Coverage, ProcessAnchors, SpecCorner};
use crate::worker::{self, Job, SimPoint};
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

/// Version of the bench driving and window rule (worker::Window, sweep_commands); part of
/// every cache key.
pub const BENCH_VERSION: u32 = 3;
/// Simulator options every run sets, part of every cache key.
pub const OPTIONS: &str = "num_threads=1";
/// The shipped corner whose Liberty header, pins, functions, areas and grids are read.
pub const KIT_HEADER_CORNER: &str = "typ_1p20V_25C";

/// One arc under one side state of one cell.
#[derive(Debug, Clone)]
pub struct ArcPlan {
    pub output: String,
    pub related_pin: String,
    pub state: SideState,
    pub sense: TimingSense,
    /// Whether the pin has one state only (plain arc, no `when`).
    pub plain: bool,
}

impl ArcPlan {
    pub fn label(&self) -> String {
        if self.plain {
            format!("{}->{}", self.related_pin, self.output)
        } else {
            format!("{}->{} when {}", self.related_pin, self.output, self.state.when())
        }
    }
    pub fn out_edge_on_rise(&self) -> Result<Edge> {
        match self.sense {
            TimingSense::PositiveUnate => Ok(Edge::Rise),
            TimingSense::NegativeUnate => Ok(Edge::Fall),
            TimingSense::NonUnate => bail!("arc {} is non_unate under one state", self.label()),
        }
    }
}

pub struct CellPlan {
    pub kit: KitCell,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub arcs: Vec<ArcPlan>,
    /// index_1 (ns) and index_2 (pF) of the cell's grid (spec/grids.toml, or the kit's), and
    /// the name of the template its tables refer to.
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub template: String,
    /// The kit's own grid of the cell.
    pub kit_index_1: Vec<f64>,
    pub kit_index_2: Vec<f64>,
    /// For each input pin, the arc (index into `arcs`) and grid point whose charge gives its
    /// capacitance: the pin's first arc, at the kit's middle index_1 and the smallest load.
    pub cap_source: Vec<(String, usize)>,
    cap_index: (usize, usize),
    /// The three midpoints of largest interpolation error that `vicorner grid` measured
    /// (slew ns, load pF); empty on the kit's grid.
    pub largest: Vec<(f64, f64)>,
}

impl CellPlan {
    pub fn cap_point(&self) -> (usize, usize) {
        self.cap_index
    }
}

/// Reads a cell from the kit and derives its arcs, and its grid from `grids` (the kit's grid
/// without it).
pub fn plan_cell(kitcell: &KitCell, netlist: &str, grids: Option<&Grids>) -> Result<CellPlan> {
    let name = &kitcell.name;
    let ports = kit::subckt_ports(netlist, name)?;
    let inputs: Vec<String> = kitcell.pins.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.clone()).collect();
    let mut arcs_out = Vec::new();
    let mut grid: Option<(Vec<f64>, Vec<f64>, String)> = None;
    for out in kitcell.pins.iter().filter(|p| p.direction == Direction::Output) {
        let f = out.function.as_deref().with_context(|| format!("{name}: output {} has no function", out.name))?;
        let expr = crate::logic::parse_liberty(f).with_context(|| format!("{name}: function of {}", out.name))?;
        for pa in arcs::pin_arcs(&out.name, &expr, &inputs).with_context(|| format!("{name}"))? {
            let plain = pa.is_plain();
            for (st, sense) in &pa.states {
                arcs_out.push(ArcPlan {
                    output: out.name.clone(),
                    related_pin: pa.related_pin.clone(),
                    state: st.clone(),
                    sense: *sense,
                    plain,
                });
            }
        }
        for t in &out.timings {
            if let Some(tab) = &t.cell_rise {
                let g = (tab.index_1.clone(), tab.index_2.clone(), t.template.clone());
                match &grid {
                    None => grid = Some(g),
                    Some(h) if *h != g => bail!("{name}: the kit's timing tables do not share one grid"),
                    _ => {}
                }
            }
        }
    }
    let (kit_index_1, kit_index_2, template) = grid.with_context(|| format!("{name}: the kit gives no cell_rise table to take a grid from"))?;
    let (index_1, index_2) = match grids {
        Some(g) => g.axes(name, &kit_index_1, &kit_index_2)?,
        None => (kit_index_1.clone(), kit_index_2.clone()),
    };
    let largest = grids
        .and_then(|g| g.file.cells.get(name))
        .map(|c| c.largest.iter().map(|l| (l.slew_ns, l.load_pf)).collect())
        .unwrap_or_default();
    let mut cap_source = Vec::new();
    for i in &inputs {
        let k = arcs_out.iter().position(|a| &a.related_pin == i).with_context(|| format!("{name}: input {i} controls no output"))?;
        cap_source.push((i.clone(), k));
    }
    let middle = kit_index_1[kit_index_1.len() / 2];
    let cap_index = (index_1.iter().position(|x| *x == middle).context("kit point in the grid")?, 0);
    Ok(CellPlan { kit: kitcell.clone(), ports, inputs, arcs: arcs_out, index_1, index_2, template, kit_index_1, kit_index_2, cap_source, cap_index, largest })
}

/// Gives every cell whose grid is not its kit template's own a template of its grid, added to
/// the header; cells with equal grids share one.
pub fn assign_templates(header: &mut liberty::Header, cells: &mut [CellPlan]) -> Result<()> {
    for cp in cells.iter_mut() {
        let kit = header
            .templates
            .iter()
            .find(|t| t.name == cp.template)
            .with_context(|| format!("{}: template {} is not in the kit's header", cp.kit.name, cp.template))?
            .clone();
        if kit.index_1 == cp.index_1 && kit.index_2.as_ref() == Some(&cp.index_2) {
            continue;
        }
        let same = header.templates.iter().find(|t| {
            t.name.starts_with("vicorner_delay_") && t.index_1 == cp.index_1 && t.index_2.as_ref() == Some(&cp.index_2)
        });
        cp.template = match same {
            Some(t) => t.name.clone(),
            None => {
                let name = format!("vicorner_delay_{}x{}_{}", cp.index_1.len(), cp.index_2.len(), cp.kit.name);
                header.templates.push(liberty::Template {
                    name: name.clone(),
                    group: kit.group.clone(),
                    variable_1: kit.variable_1.clone(),
                    variable_2: kit.variable_2.clone(),
                    index_1: cp.index_1.clone(),
                    index_2: Some(cp.index_2.clone()),
                });
                name
            }
        };
    }
    Ok(())
}

/// A planned job list: the jobs in their fixed order and where each one's values go.
pub struct Planned {
    pub jobs: Vec<Job>,
    /// (cell index, arc index, corner name, i, j) of each job
    pub place: Vec<(usize, usize, String, usize, usize)>,
}

/// What every command reads before it simulates.
pub struct Setup {
    pub limits: spec::Limits,
    pub left_out: Vec<spec::LeftOut>,
    /// Corners whose whole library is left out (spec/left_out.toml `[[corner]]`).
    pub left_out_corners: Vec<spec::LeftOutCorner>,
    /// The corner matrix of spec/matrix.toml.
    pub matrix: Vec<crate::matrix::ProcessMatrix>,
    pub processes: Vec<ProcessAnchors>,
    pub kit: Kit,
    pub header: liberty::Header,
    pub cells: Vec<CellPlan>,
    pub th: liberty::Thresholds,
    pub digest: String,
    pub template: String,
    /// Held-out corners simulated at every grid point (spec/heldout.toml); the others are
    /// sampled (sample_points).
    pub heldout_full: Vec<String>,
}

/// Where a delivered library of a corner lies: build/lib/matrix for a matrix corner, build/lib
/// for any other.
pub fn delivered_file(root: &Path, corner: &str) -> PathBuf {
    let dir = if corner.starts_with("matrix_") { root.join(crate::matrix::LIB_DIR) } else { liberty::write::library_dir(root) };
    liberty::write::library_path(&dir, corner)
}

/// Where the library of a corner left out lies: build/left_out.
pub fn left_out_file(root: &Path, corner: &str) -> PathBuf {
    liberty::write::library_path(&root.join(liberty::write::LEFT_OUT_DIR), corner)
}

/// The corners that spec/left_out.toml leaves out, each a corner of the specification or of
/// `matrix`, and a matrix corner left out together with a corner of the specification at its
/// point.
pub fn read_left_out_corners(root: &Path, limits: &spec::Limits, matrix: &[crate::matrix::ProcessMatrix]) -> Result<Vec<spec::LeftOutCorner>> {
    let names: Vec<String> = matrix.iter().flat_map(|m| m.corners.iter().map(|c| c.name.clone())).collect();
    let left_out = spec::read_left_out_corners(&root.join("spec/left_out.toml"), limits, &names)?;
    left_out_points_agree(limits, matrix, &left_out)?;
    Ok(left_out)
}

impl Setup {
    /// The entry of spec/left_out.toml that leaves out the whole library of `corner`, if any.
    pub fn left_out_corner(&self, corner: &str) -> Option<&spec::LeftOutCorner> {
        self.left_out_corners.iter().find(|c| c.name == corner)
    }

    /// The entry that leaves out a library at `corner`'s process, supply and temperature: its
    /// own, or that of a corner of the specification or the matrix at the same point, so that
    /// `vicorner write` of such a point is left out too.
    pub fn left_out_at(&self, corner: &SpecCorner) -> Option<&spec::LeftOutCorner> {
        let same = |k: &SpecCorner| k.process == corner.process && k.vdd == corner.vdd && k.temp == corner.temp;
        self.left_out_corner(&corner.name)
            .or_else(|| self.limits.corners.iter().filter(|k| same(k)).find_map(|k| self.left_out_corner(&k.name)))
            .or_else(|| self.left_out_corner(&crate::matrix::matrix_name(&corner.process, corner.vdd, corner.temp)))
    }

    /// Where `vicorner run` writes the library of a corner of the specification or the matrix:
    /// build/left_out when spec/left_out.toml leaves it out, else where it is delivered.
    pub fn library_file(&self, root: &Path, corner: &str) -> PathBuf {
        match self.left_out_corner(corner) {
            Some(_) => left_out_file(root, corner),
            None => delivered_file(root, corner),
        }
    }
}

/// A matrix corner at the process, supply and temperature of a corner of the specification
/// shares its library, so spec/left_out.toml must leave out both or neither.
fn left_out_points_agree(limits: &spec::Limits, matrix: &[crate::matrix::ProcessMatrix], left_out: &[spec::LeftOutCorner]) -> Result<()> {
    let listed = |name: &str| left_out.iter().any(|l| l.name == name);
    for m in matrix.iter().flat_map(|m| m.corners.iter()) {
        for c in limits.corners.iter().filter(|c| c.process == m.process && c.vdd == m.vdd && c.temp == m.temp) {
            if listed(&m.name) != listed(&c.name) {
                let (out, kept) = if listed(&m.name) { (&m.name, &c.name) } else { (&c.name, &m.name) };
                bail!("spec/left_out.toml leaves out {out} but not {kept}, a corner at the same process, supply and temperature");
            }
        }
    }
    Ok(())
}

/// Every cell of spec/scope.toml on its grid of spec/grids.toml.
pub fn setup(root: &Path) -> Result<Setup> {
    setup_with(root, None, true)
}

/// The cells named (each of the specification), or those of spec/scope.toml; on the grids of
/// spec/grids.toml, or on the kit's grids.
pub fn setup_with(root: &Path, named: Option<&[String]>, use_grids: bool) -> Result<Setup> {
    let limits = spec::read_limits(&root.join("signoff/vicorner.limits.toml"))?;
    let processes = spec::read_anchors(&root.join("spec/anchors.toml"), &limits)?;
    let scope = match named {
        Some(cells) => {
            if let Some(c) = cells.iter().find(|c| !limits.cells.contains(c)) {
                bail!("cell {c} is not in the specification");
            }
            cells.to_vec()
        }
        None => spec::read_scope(&root.join("spec/scope.toml"), &limits)?,
    };
    let left_out = spec::read_left_out(&root.join("spec/left_out.toml"), &limits)?;
    let matrix = crate::matrix::read_matrix(&root.join(crate::matrix::MATRIX_FILE), &limits)?;
    let left_out_corners = read_left_out_corners(root, &limits, &matrix)?;
    let heldout_full = spec::read_heldout(&root.join("spec/heldout.toml"), &limits)?;
    let grids = if use_grids { Some(grid::read_grids(&root.join("spec/grids.toml"))?) } else { None };
    let kit = Kit::locate()?;
    let names: Vec<&str> = scope.iter().map(String::as_str).collect();
    let kitlib = liberty::read::read_library(&kit.liberty(KIT_HEADER_CORNER), &names)?;
    let netlist_text = std::fs::read_to_string(kit.netlist()).with_context(|| format!("cannot read {}", kit.netlist().display()))?;
    let template = deck::load_template(&root.join("decks/arc.sp"))?;
    let mut cells: Vec<CellPlan> = kitlib.cells.iter().map(|c| plan_cell(c, &netlist_text, grids.as_ref())).collect::<Result<_>>()?;
    let mut header = kitlib.header;
    assign_templates(&mut header, &mut cells)?;
    let th = header.thresholds.clone();
    let files = kit.simulation_inputs()?;
    let digest = kit::files_digest(&files)?;
    if let Some(g) = grids.as_ref().filter(|g| g.file.kit_digest != digest) {
        eprintln!("note: {} was made on kit inputs {}, these are {} (run vicorner grid)", g.path.display(), g.file.kit_digest, digest);
    }
    Ok(Setup { limits, left_out, left_out_corners, matrix, processes, kit, header, cells, th, digest, template, heldout_full })
}

/// The rendered bench of one arc at one process, and how the worker drives it.
pub fn arc_bench(s: &Setup, process: &str, cp: &CellPlan, a: &ArcPlan) -> Result<(String, worker::ArcBench)> {
    let netlist = s.kit.netlist();
    let dspec = ArcDeckSpec {
        cell: &cp.kit.name,
        ports: &cp.ports,
        related_pin: &a.related_pin,
        output_pin: &a.output,
        side: &a.state.values,
        out_edge_on_rise: a.out_edge_on_rise()?,
        section: &spec::section(process),
        netlist: &netlist,
    };
    deck::arc_deck(&s.template, &dspec)
}

/// One point of a rendered bench as a job under the chosen window rule (worker::WINDOW_RULE);
/// its key covers everything the number depends on.
pub fn point_job(s: &Setup, ngspice_version: &str, deck_text: &str, bench: &worker::ArcBench, label: String, point: SimPoint) -> Job {
    rule_job(s, ngspice_version, deck_text, bench, label, point, &worker::WINDOW_RULE)
}

/// One point of a rendered bench as a job under `rule`. The rule enters the key whole, and
/// through the point's sweep commands.
pub fn rule_job(
    s: &Setup,
    ngspice_version: &str,
    deck_text: &str,
    bench: &worker::ArcBench,
    label: String,
    point: SimPoint,
    rule: &worker::WindowRule,
) -> Job {
    let w = worker::Window::of(&point, &s.th, rule, 0);
    let cmds: Vec<String> = worker::INPUT_EDGES.iter().flat_map(|&e| worker::sweep_commands(bench, &point, &w, rule, e)).collect();
    let key = cache::key(&cache::KeyParts {
        deck: deck_text,
        commands: &cmds,
        rule,
        options: OPTIONS,
        files_digest: &s.digest,
        ngspice_version,
        thresholds: &s.th,
        measure_version: measure::MEASURE_VERSION,
        bench_version: BENCH_VERSION,
    });
    Job { key, label, deck: deck_text.to_string(), bench: bench.clone(), point, thresholds: s.th.clone(), rule: *rule }
}

/// Grid points (i, j) of one arc at a corner of `coverage`: every point, or the subgrid and,
/// for an arc that gives a pin capacitance, the capacitance point.
pub fn coverage_points(cp: &CellPlan, ai: usize, coverage: &Coverage) -> Result<Vec<(usize, usize)>> {
    let (n1, n2) = (cp.index_1.len(), cp.index_2.len());
    match coverage {
        Coverage::Grid => Ok((0..n1).flat_map(|i| (0..n2).map(move |j| (i, j))).collect()),
        Coverage::Subgrid { points, .. } => {
            let rows = reconstruct::subgrid_indices(n1, points[0]).with_context(|| format!("{} index_1", cp.kit.name))?;
            let cols = reconstruct::subgrid_indices(n2, points[1]).with_context(|| format!("{} index_2", cp.kit.name))?;
            let mut v: Vec<(usize, usize)> = rows.iter().flat_map(|&i| cols.iter().map(move |&j| (i, j))).collect();
            if cp.cap_source.iter().any(|(_, k)| *k == ai) && !v.contains(&cp.cap_point()) {
                v.push(cp.cap_point());
            }
            Ok(v)
        }
    }
}

/// Every arc of every cell at `corners` of `process`, at the points of each corner's coverage,
/// in a fixed order: cell, arc, corner, index_1, index_2.
pub fn plan_jobs(s: &Setup, ngspice_version: &str, process: &str, corners: &[(SpecCorner, Coverage)]) -> Result<Planned> {
    let mut planned = Planned { jobs: Vec::new(), place: Vec::new() };
    for (ci, cp) in s.cells.iter().enumerate() {
        for (ai, a) in cp.arcs.iter().enumerate() {
            let (deck_text, bench) = arc_bench(s, process, cp, a)?;
            for (c, coverage) in corners {
                for (i, j) in coverage_points(cp, ai, coverage)? {
                    let point = SimPoint { temp_c: c.temp, vdd: c.vdd, slew_ns: cp.index_1[i], load_pf: cp.index_2[j] };
                    let label = format!("{} {} {} {}", cp.kit.name, a.label(), process, c.name);
                    planned.jobs.push(point_job(s, ngspice_version, &deck_text, &bench, label, point));
                    planned.place.push((ci, ai, c.name.clone(), i, j));
                }
            }
        }
    }
    Ok(planned)
}

/// Sample points of held-out corners, planned: the jobs and, for each, (cell, arc, corner,
/// sample point).
pub struct SamplePlanned {
    pub jobs: Vec<Job>,
    pub place: Vec<(usize, usize, String, sample::SamplePoint)>,
}

/// The sample points of every arc of a cell on its grid (sample::points).
pub fn sample_points(cp: &CellPlan) -> Result<Vec<sample::SamplePoint>> {
    sample::points(&cp.index_1, &cp.index_2, &cp.largest, &cp.kit_index_1, &cp.kit_index_2, (cp.index_1[cp.cap_point().0], cp.index_2[cp.cap_point().1]))
}

/// Every arc of every cell at the sample points of its cell (sample_points) at `corners` of
/// `process`, in the order cell, arc, corner, point.
pub fn plan_samples(s: &Setup, ngspice_version: &str, process: &str, corners: &[SpecCorner]) -> Result<SamplePlanned> {
    plan_points(s, ngspice_version, process, corners, sample_points)
}

/// Every arc of every cell at the points `points_of` gives its cell (a capacitance point only
/// for an arc that gives a pin capacitance), at `corners` of `process`.
pub fn plan_points(
    s: &Setup,
    ngspice_version: &str,
    process: &str,
    corners: &[SpecCorner],
    points_of: impl Fn(&CellPlan) -> Result<Vec<sample::SamplePoint>>,
) -> Result<SamplePlanned> {
    let mut planned = SamplePlanned { jobs: Vec::new(), place: Vec::new() };
    for (ci, cp) in s.cells.iter().enumerate() {
        let points = points_of(cp)?;
        for (ai, a) in cp.arcs.iter().enumerate() {
            let (deck_text, bench) = arc_bench(s, process, cp, a)?;
            let gives_cap = cp.cap_source.iter().any(|(_, k)| *k == ai);
            for c in corners {
                for sp in points.iter().filter(|sp| gives_cap || sp.why != sample::CAPACITANCE) {
                    let point = SimPoint { temp_c: c.temp, vdd: c.vdd, slew_ns: sp.slew_ns, load_pf: sp.load_pf };
                    let label = format!("{} {} {} {} {}", cp.kit.name, a.label(), process, c.name, sp.why);
                    planned.jobs.push(point_job(s, ngspice_version, &deck_text, &bench, label, point));
                    planned.place.push((ci, ai, c.name.clone(), sp.clone()));
                }
            }
        }
    }
    Ok(planned)
}

/// The corners `vicorner run` simulates on a grid for a process: its anchors by their
/// coverage, then its held-out corners named in spec/heldout.toml at every grid point.
pub fn run_corners(s: &Setup, p: &ProcessAnchors) -> Vec<(SpecCorner, Coverage)> {
    let mut cs: Vec<(SpecCorner, Coverage)> = p.anchors.iter().cloned().zip(p.coverage.iter().cloned()).collect();
    cs.extend(
        s.limits
            .corners
            .iter()
            .filter(|c| c.process == p.process && c.is_held_out() && s.heldout_full.contains(&c.name))
            .map(|c| (c.clone(), Coverage::Grid)),
    );
    cs
}

/// The held-out corners of a process that are sampled, not simulated at every grid point.
pub fn sampled_corners(s: &Setup, p: &ProcessAnchors) -> Vec<SpecCorner> {
    s.limits.corners.iter().filter(|c| c.process == p.process && c.is_held_out() && !s.heldout_full.contains(&c.name)).cloned().collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::grid::{CellGrid, GridFile, Worst};

    #[test]
    fn a_matrix_corner_and_a_corner_at_its_point_are_left_out_together() {
        let src = Path::new(env!("CARGO_MANIFEST_DIR"));
        let limits = spec::read_limits(&src.join("signoff/vicorner.limits.toml")).unwrap();
        let matrix = crate::matrix::read_matrix(&src.join(crate::matrix::MATRIX_FILE), &limits).unwrap();
        let out = |names: &[&str]| -> Vec<spec::LeftOutCorner> { names.iter().map(|n| spec::LeftOutCorner { name: n.to_string(), error: "-11 %".into() }).collect() };
        println!("left out: both, neither, and one corner with no matrix corner at its point");
        assert!(left_out_points_agree(&limits, &matrix, &out(&["cold_lowsupply", "matrix_ss_1p08V_m40C"])).is_ok());
        assert!(left_out_points_agree(&limits, &matrix, &out(&[])).is_ok());
        assert!(left_out_points_agree(&limits, &matrix, &out(&["heldout_ss_1p14V_0C", "matrix_ss_1p08V_0C"])).is_ok());
        println!("left out: one of the two, in both orders");
        let e = left_out_points_agree(&limits, &matrix, &out(&["cold_lowsupply"])).unwrap_err().to_string();
        assert_eq!(e, "spec/left_out.toml leaves out cold_lowsupply but not matrix_ss_1p08V_m40C, a corner at the same process, supply and temperature");
        let e = left_out_points_agree(&limits, &matrix, &out(&["matrix_ss_1p08V_150C"])).unwrap_err().to_string();
        assert_eq!(e, "spec/left_out.toml leaves out matrix_ss_1p08V_150C but not hot_lowsupply, a corner at the same process, supply and temperature");
    }

    fn root_without_grids() -> tempfile::TempDir {
        let d = tempfile::tempdir().unwrap();
        let src = Path::new(env!("CARGO_MANIFEST_DIR"));
        for f in ["signoff/vicorner.limits.toml", "spec/anchors.toml", "spec/left_out.toml", "spec/heldout.toml", "spec/matrix.toml", "decks/arc.sp"] {
            std::fs::create_dir_all(d.path().join(f).parent().unwrap()).unwrap();
            std::fs::copy(src.join(f), d.path().join(f)).unwrap();
        }
        std::fs::write(d.path().join("spec/scope.toml"), "cells = [\"sg13g2_nand3b_1\", \"sg13g2_buf_8\"]\n").unwrap();
        d
    }

    fn entry(index_1: Vec<f64>, index_2: Vec<f64>) -> CellGrid {
        CellGrid {
            index_1,
            index_2,
            rounds: 1,
            sweep: vec![],
            worst: Worst { error_pct: 0.0, error_ps: 0.0, at: "test".into() },
            largest: vec![],
        }
    }

    fn error(root: &Path) -> String {
        match setup(root) {
            Ok(_) => panic!("setup accepted spec/grids.toml"),
            Err(e) => format!("{e:#}"),
        }
    }

    #[test]
    fn setup_takes_every_grid_from_the_grid_file() {
        eprintln!("setup: grid file missing, a cell without entry, a kit point missing, then complete");
        let d = root_without_grids();
        let e = error(d.path());
        assert!(e.contains("spec/grids.toml") && e.contains("run vicorner grid"), "{e}");

        let kit = setup_with(d.path(), None, false).unwrap();
        let (nand, buf) = (&kit.cells[0], &kit.cells[1]);
        assert_eq!((nand.kit.name.as_str(), buf.kit.name.as_str()), ("sg13g2_nand3b_1", "sg13g2_buf_8"));
        let mut file = GridFile {
            ngspice: "test".into(),
            kit_digest: kit.digest.clone(),
            bound_pct: 2.0,
            bound_ps: 0.8,
            max_rounds: 6,
            cells: Default::default(),
        };
        let mut refined_2 = buf.kit_index_2.clone();
        refined_2.insert(1, 0.1);
        file.cells.insert(buf.kit.name.clone(), entry(buf.kit_index_1.clone(), refined_2.clone()));
        let path = d.path().join("spec/grids.toml");
        grid::write_grids(&file, &path).unwrap();
        let e = error(d.path());
        assert!(e.contains("spec/grids.toml") && e.contains("no grid for sg13g2_nand3b_1"), "{e}");

        let mut short_1 = nand.kit_index_1.clone();
        short_1.remove(2);
        file.cells.insert(nand.kit.name.clone(), entry(short_1, nand.kit_index_2.clone()));
        grid::write_grids(&file, &path).unwrap();
        let e = error(d.path());
        assert!(e.contains("spec/grids.toml") && e.contains("sg13g2_nand3b_1 index_1 lacks the kit point 0.174"), "{e}");

        file.cells.insert(nand.kit.name.clone(), entry(nand.kit_index_1.clone(), nand.kit_index_2.clone()));
        grid::write_grids(&file, &path).unwrap();
        let s = setup(d.path()).unwrap();
        assert_eq!(s.cells[1].index_2, refined_2);
        assert_eq!(s.cells[0].template, "TIMING_DELAY_7x7ds1");
        assert_eq!(s.cells[1].template, "vicorner_delay_7x8_sg13g2_buf_8");
        assert!(s.header.templates.iter().any(|t| t.name == s.cells[1].template && t.index_2.as_ref() == Some(&refined_2)));
        // the pin capacitance stays at the kit's middle slew
        assert_eq!(s.cells[1].index_1[s.cells[1].cap_point().0], 0.3294);
    }
}
