//! Project roots of the run tests

use std::path::{Path, PathBuf};
use std::process::{Child, Command, Output, Stdio};
use std::time::Instant;

/// The project's own anchors reduced to the four box corners of tt, bilinear in both forms.
pub const BOX_ANCHORS: &str = "# Written by the vicorner run tests: four box anchors of tt.
[tt]
delay_form = \"bilinear\"
transition_form = \"bilinear\"
anchors = [
  { vdd = 1.20, temp = -40 }, { vdd = 1.20, temp = 150 },
  { vdd = 1.50, temp = -40 }, { vdd = 1.50, temp = 150 },
]
";

/// The held-out corner of tt simulated at every grid point: the sample points lie between the
/// kit's coarse grid points, where linear interpolation alone can miss 5 %.
pub const HELDOUT_FULL: &str = "# Written by the vicorner run tests: the held-out corner of tt on its whole grid.
full = [\"heldout_tt_1p35V_60C\"]
";

/// Copies the folder `from` to `to`, leaving out the entries of `from` named in `skip`.
pub fn copy_tree(from: &Path, to: &Path, skip: &[&str]) {
    std::fs::create_dir_all(to).unwrap();
    for e in std::fs::read_dir(from).unwrap_or_else(|e| panic!("cannot read {}: {e}", from.display())) {
        let e = e.unwrap();
        let name = e.file_name().to_string_lossy().into_owned();
        if skip.contains(&name.as_str()) {
            continue;
        }
        if e.file_type().unwrap().is_dir() {
            copy_tree(&e.path(), &to.join(&name), &[]);
        } else {
            std::fs::copy(e.path(), to.join(&name)).unwrap();
        }
    }
}

/// The project's cache, which `vicorner run` fills (`vicorner run --processes tt,ss` in CI).
pub fn project_cache() -> PathBuf {
    let cache = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/cache");
    assert!(cache.is_dir(), "no {}: vicorner run makes it", cache.display());
    cache
}

/// A project root in `root` with copies of the project's spec/, decks/, sta/, synth/, the load
/// and path cases, signoff's configuration and the Makefile (which names the processes of CI),
/// and build/cache linked to the project's own.
pub fn cached_root(root: &Path) {
    let project = Path::new(env!("CARGO_MANIFEST_DIR"));
    for dir in ["spec", "decks", "sta", "synth", "tests/cases/load", "tests/cases/paths"] {
        copy_tree(&project.join(dir), &root.join(dir), &[]);
    }
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    for f in ["signoff/vicorner.limits.toml", "signoff/vicorner.toml", "Makefile"] {
        std::fs::copy(project.join(f), root.join(f)).unwrap();
    }
    std::fs::create_dir_all(root.join("build")).unwrap();
    std::os::unix::fs::symlink(project_cache(), root.join("build/cache")).unwrap();
    eprintln!("root: {} with the project's cache", root.display());
}

/// The library of `corner` that a command writes under `root`: under build/left_out when the
/// root's spec/left_out.toml leaves the corner out, else under build/lib.
pub fn library(root: &Path, corner: &str) -> PathBuf {
    let limits = vicorner::spec::read_limits(&root.join("signoff/vicorner.limits.toml")).unwrap();
    let matrix = vicorner::matrix::read_matrix(&root.join(vicorner::matrix::MATRIX_FILE), &limits).unwrap();
    let left_out = vicorner::plan::read_left_out_corners(root, &limits, &matrix).unwrap();
    match left_out.iter().any(|l| l.name == corner) {
        true => vicorner::plan::left_out_file(root, corner),
        false => vicorner::liberty::write::library_path(&vicorner::liberty::write::library_dir(root), corner),
    }
}

/// The comment of a written library, from its second line.
pub fn comment(path: &Path) -> String {
    let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    let line = text.lines().nth(1).unwrap_or("").to_string();
    assert!(line.trim_start().starts_with("comment : \""), "{}: second line {line}", path.display());
    line
}

/// A project root in `root` with copies of the project's decks/, the load cases, every file
/// under spec/, signoff/vicorner.limits.toml and the Makefile, and a signoff/vicorner.toml with no planted fault;
/// spec/scope.toml holds `cells`, spec/anchors.toml BOX_ANCHORS, spec/heldout.toml HELDOUT_FULL,
/// and spec/grids.toml gives each of `cells` the kit's own grid, which keeps these runs small.
pub fn make_root(root: &Path, cells: &[&str]) {
    let project = Path::new(env!("CARGO_MANIFEST_DIR"));
    copy_tree(&project.join("decks"), &root.join("decks"), &[]);
    copy_tree(&project.join("tests/cases/load"), &root.join("tests/cases/load"), &[]);
    copy_tree(&project.join("spec"), &root.join("spec"), &["scope.toml", "anchors.toml"]);
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    std::fs::copy(project.join("signoff/vicorner.limits.toml"), root.join("signoff/vicorner.limits.toml")).unwrap();
    std::fs::write(root.join("signoff/vicorner.toml"), "# Written by the vicorner run tests: no planted fault.\n").unwrap();
    std::fs::copy(project.join("Makefile"), root.join("Makefile")).unwrap();
    let list: Vec<String> = cells.iter().map(|c| format!("\"{c}\"")).collect();
    let scope = format!("# Written by the vicorner run tests.\ncells = [{}]\n", list.join(", "));
    std::fs::write(root.join("spec/scope.toml"), scope).unwrap();
    std::fs::write(root.join("spec/anchors.toml"), BOX_ANCHORS).unwrap();
    std::fs::write(root.join("spec/heldout.toml"), HELDOUT_FULL).unwrap();
    kit_grids(root);
}

/// Rewrites spec/grids.toml of `root` with the kit's own index_1 and index_2 for every cell of
/// its spec/scope.toml.
fn kit_grids(root: &Path) {
    let path = root.join("spec/grids.toml");
    let mut grids = vicorner::grid::read_grids(&path).unwrap().file;
    let s = vicorner::plan::setup_with(root, None, false).unwrap();
    for cp in &s.cells {
        let g = grids.cells.get_mut(&cp.kit.name).unwrap_or_else(|| panic!("{} has no grid in spec/grids.toml", cp.kit.name));
        g.index_1 = cp.kit_index_1.clone();
        g.index_2 = cp.kit_index_2.clone();
    }
    let text = format!("# Written by the vicorner run tests: the kit's own grids.\n{}", toml::to_string(&grids).unwrap());
    std::fs::write(&path, text).unwrap();
    eprintln!("root: {} on the kit's grids", root.display());
}

fn command(root: &Path, args: &[&str]) -> Command {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder holding the kit");
    let mut c = Command::new(env!("CARGO_BIN_EXE_vicorner"));
    c.args(args).current_dir(root).env("PDK_ROOT", pdk_root).stdout(Stdio::piped()).stderr(Stdio::piped());
    c
}

/// Starts `vicorner args` in `root`.
pub fn start(root: &Path, args: &[&str]) -> Child {
    eprintln!("start: vicorner {} in {}", args.join(" "), root.display());
    command(root, args).spawn().expect("cannot start vicorner")
}

/// A finished vicorner: its exit, stderr, and the seconds it took.
pub struct Done {
    pub ok: bool,
    pub stderr: String,
    pub seconds: f64,
}

impl Done {
    /// The last line of its stderr.
    pub fn last_line(&self) -> &str {
        self.stderr.lines().last().unwrap_or("")
    }
    /// Lines of its stderr other than progress.
    pub fn summary(&self) -> String {
        self.stderr.lines().filter(|l| !vicorner::progress::is_progress_line(l)).collect::<Vec<_>>().join("\n")
    }
}

/// Waits for a started vicorner.
pub fn finish(child: Child, args: &[&str], started: Instant) -> Done {
    let out: Output = child.wait_with_output().unwrap();
    let done = Done {
        ok: out.status.success(),
        stderr: String::from_utf8_lossy(&out.stderr).into_owned(),
        seconds: started.elapsed().as_secs_f64(),
    };
    eprintln!("done: vicorner {} ({}, {:.1} s): {}", args.join(" "), out.status, done.seconds, done.last_line());
    done
}

/// Runs `vicorner args` in `root` to its end.
pub fn vicorner(root: &Path, args: &[&str]) -> Done {
    let t = Instant::now();
    let child = start(root, args);
    finish(child, args, t)
}

/// The files of `dir`, sorted by name.
pub fn files(dir: &Path) -> Vec<PathBuf> {
    let mut v: Vec<PathBuf> = match std::fs::read_dir(dir) {
        Ok(rd) => rd.map(|e| e.unwrap().path()).filter(|p| p.is_file()).collect(),
        Err(_) => Vec::new(),
    };
    v.sort();
    v
}

/// Makes decks/arc.sp of `root` take its model section from a file named after the cell, and
/// sg13g2_buf_8's name a section the kit lacks.
#[allow(dead_code)]
pub fn fail_buf_8(root: &std::path::Path) {
    let decks = root.join("decks");
    let template = std::fs::read_to_string(decks.join("arc.sp")).unwrap();
    let line = ".lib cornerMOSlv.lib {section}";
    assert!(template.contains(line), "decks/arc.sp has no line `{line}`");
    let include = format!("* process section {{section}}\n.include {}/{{cell}}.inc", decks.display());
    std::fs::write(decks.join("arc.sp"), template.replace(line, &include)).unwrap();
    for (cell, section) in [("sg13g2_nand3b_1", "mos_tt"), ("sg13g2_buf_8", "mos_nokit")] {
        std::fs::write(decks.join(format!("{cell}.inc")), format!("* written by the vicorner run tests\n.lib cornerMOSlv.lib {section}\n")).unwrap();
    }
}
