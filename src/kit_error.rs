//! Error against the shipped library

use crate::histogram::{self, Bins};
use crate::report::{self, HeldOutEntry};
use anyhow::{Context, Result, bail};
use serde_json::Value;
use std::cmp::Ordering;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The corners of the kit's shipped libraries.
pub const SHIPPED_CORNERS: [&str; 6] = ["typ_1p20V_25C", "typ_1p50V_25C", "slow_1p08V_125C", "slow_1p35V_125C", "fast_1p32V_m40C", "fast_1p65V_m40C"];

/// The table kinds of signoff's reference entries, in report order.
pub const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

pub const REFERENCE_HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";

/// Bin widths of the histograms, %. Both are powers of two, so every edge is exact.
pub const KIT_BIN_PCT: f64 = 0.5;
pub const HELDOUT_BIN_PCT: f64 = 0.25;

/// The median of a corner's CSV must agree with signoff's figure within this, in percentage
/// points, or the CSV is not read as signoff reads it.
pub const MEDIAN_GUARD_PP: f64 = 0.01;

/// The checks of signoff whose notes name a corner that it did not judge.
const NOTE_CHECKS: [&str; 2] = ["reference", "liberty"];

/// The CSV of signoff's reference entries of a corner.
pub fn reference_csv(signoff: &Path, corner: &str) -> PathBuf {
    signoff.join("models").join(format!("reference.{corner}.csv"))
}

/// signoff's figure of a corner's median error.
pub fn median_figure(corner: &str) -> String {
    format!("kit_median_error_{corner}_plain_pct")
}

/// One entry of signoff's reference CSV: the predicted table's value (own) against the kit's, ps.
#[derive(Debug, Clone, PartialEq)]
pub struct KitEntry {
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub table: String,
    pub index: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

impl KitEntry {
    /// (own - kit) / kit, %.
    pub fn signed_pct(&self) -> f64 {
        100.0 * (self.own_ps - self.kit_ps) / self.kit_ps
    }
    /// |own - kit| / |kit|, %.
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.own_ps - self.kit_ps).abs() / self.kit_ps.abs()
    }
    fn order(&self, other: &Self) -> Ordering {
        (&self.cell, &self.arc, &self.table, &self.index).cmp(&(&other.cell, &other.arc, &other.table, &other.index))
    }
    fn describe(&self) -> String {
        format!("{} {} {} index {}", self.cell, self.arc, self.table, self.index)
    }
}

/// Reads a reference CSV of signoff; an empty, short or garbled line, an unknown table or a kit
/// value of 0 fails naming the file and the line.
pub fn read_reference(path: &Path) -> Result<Vec<KitEntry>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {} (signoff's reference check writes it)", path.display()))?;
    parse_reference(&text).with_context(|| format!("{} is garbled", path.display()))
}

fn parse_reference(text: &str) -> Result<Vec<KitEntry>> {
    let mut lines = text.lines();
    let header = lines.next().unwrap_or("");
    if header != REFERENCE_HEADER {
        bail!("line 1: '{header}' is not the header '{REFERENCE_HEADER}'");
    }
    let mut entries = Vec::new();
    for (k, line) in lines.enumerate() {
        let n = k + 2;
        let fields: Vec<&str> = line.split(',').collect();
        let [cell, arc, timing_type, table, index, own, kit] = fields.as_slice() else {
            bail!("line {n}: {} fields, not 7", fields.len());
        };
        if [cell, arc, timing_type, table, index].iter().any(|f| f.trim().is_empty()) {
            bail!("line {n}: an empty name");
        }
        if !TABLES.contains(table) {
            bail!("line {n}: table '{table}' is not one of {}", TABLES.join(", "));
        }
        let number = |word: &str| word.parse::<f64>().ok().filter(|v| v.is_finite()).with_context(|| format!("line {n}: '{word}' is not a finite number"));
        let (own_ps, kit_ps) = (number(own)?, number(kit)?);
        if kit_ps == 0.0 {
            bail!("line {n}: the kit's value is 0 ps, so its error is undefined");
        }
        entries.push(KitEntry {
            cell: cell.to_string(),
            arc: arc.to_string(),
            timing_type: timing_type.to_string(),
            table: table.to_string(),
            index: index.to_string(),
            own_ps,
            kit_ps,
        });
    }
    if entries.is_empty() {
        bail!("no entry after the header");
    }
    Ok(entries)
}

/// Count, median error, median signed error (the bias) and the worst entry of a group. The
/// worst has the greatest error; of equal errors it is the first in `order`, so the order of
/// the rows does not matter.
#[derive(Debug, Clone, Copy)]
pub struct Summary<'a, T> {
    pub count: usize,
    pub median_pct: f64,
    pub bias_pct: f64,
    pub worst: &'a T,
    pub worst_pct: f64,
}

pub fn summarise<'a, T>(rows: &[&'a T], error: impl Fn(&T) -> f64, signed: impl Fn(&T) -> f64, order: impl Fn(&T, &T) -> Ordering) -> Option<Summary<'a, T>> {
    let mut worst = *rows.first()?;
    for &r in &rows[1..] {
        let (e, w) = (error(r), error(worst));
        if e > w || (e == w && order(r, worst) == Ordering::Less) {
            worst = r;
        }
    }
    Some(Summary {
        count: rows.len(),
        median_pct: histogram::median(&rows.iter().map(|r| error(r)).collect::<Vec<_>>())?,
        bias_pct: histogram::median(&rows.iter().map(|r| signed(r)).collect::<Vec<_>>())?,
        worst,
        worst_pct: error(worst),
    })
}

pub fn kit_summary<'a>(rows: &[&'a KitEntry]) -> Option<Summary<'a, KitEntry>> {
    summarise(rows, KitEntry::error_pct, KitEntry::signed_pct, KitEntry::order)
}

/// The histogram of the signed errors of kit entries, bins of KIT_BIN_PCT.
pub fn kit_bins(rows: &[&KitEntry]) -> Result<Bins> {
    histogram::bins(&rows.iter().map(|r| r.signed_pct()).collect::<Vec<_>>(), KIT_BIN_PCT)
}

/// (predicted - simulated) / simulated, %.
pub fn heldout_signed_pct(e: &HeldOutEntry) -> f64 {
    100.0 * (e.predicted - e.simulated) / e.simulated
}

fn heldout_order(a: &HeldOutEntry, b: &HeldOutEntry) -> Ordering {
    (&a.cell, &a.arc, &a.kind).cmp(&(&b.cell, &b.arc, &b.kind)).then(a.slew_ns.total_cmp(&b.slew_ns)).then(a.load_pf.total_cmp(&b.load_pf))
}

pub fn heldout_summary<'a>(rows: &[&'a HeldOutEntry]) -> Option<Summary<'a, HeldOutEntry>> {
    summarise(rows, |e| 100.0 * (e.predicted - e.simulated).abs() / e.simulated.abs(), heldout_signed_pct, heldout_order)
}

/// An item of signoff's arcs check with a table value and ngspice's range over the side states
/// that the arc's `when` allows, ps.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcItem {
    pub name: String,
    pub corner: String,
    /// delay or slew.
    pub kind: String,
    /// The point between grid points (the name ends in /between).
    pub between: bool,
    pub table_ps: f64,
    pub ngspice_ps: (f64, f64),
}

impl ArcItem {
    /// 0 inside ngspice's range, else the distance to its nearer end in % of that end.
    pub fn distance_pct(&self) -> f64 {
        let (lo, hi) = self.ngspice_ps;
        if self.table_ps < lo {
            100.0 * (lo - self.table_ps) / lo.abs()
        } else if self.table_ps > hi {
            100.0 * (self.table_ps - hi) / hi.abs()
        } else {
            0.0
        }
    }
}

/// What `vicorner histograms` reads of signoff's report.json.
#[derive(Debug, Clone)]
pub struct SignoffRun {
    pub dir: PathBuf,
    pub verdict: String,
    pub version: String,
    pub modified_utc: String,
    pub figures: BTreeMap<String, f64>,
    /// (check, note) of the checks reference and liberty.
    pub notes: Vec<(String, String)>,
    pub arcs: Vec<ArcItem>,
}

/// A time in seconds since 1970 as YYYY-MM-DD HH:MM:SS UTC.
pub fn utc(seconds: i64) -> String {
    // civil date of a day count (proleptic Gregorian, eras of 400 years)
    let (days, second) = (seconds.div_euclid(86_400), seconds.rem_euclid(86_400));
    let z = days + 719_468;
    let era = z.div_euclid(146_097);
    let doe = z.rem_euclid(146_097);
    let yoe = (doe - doe / 1460 + doe / 36_524 - doe / 146_096) / 365;
    let doy = doe - (365 * yoe + yoe / 4 - yoe / 100);
    let mp = (5 * doy + 2) / 153;
    let day = doy - (153 * mp + 2) / 5 + 1;
    let month = if mp < 10 { mp + 3 } else { mp - 9 };
    let year = yoe + era * 400 + i64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02} {:02}:{:02}:{:02} UTC", second / 3600, second / 60 % 60, second % 60)
}

/// Reads report.json of a signoff run in `dir`.
pub fn read_signoff(dir: &Path) -> Result<SignoffRun> {
    let path = dir.join("report.json");
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {} (`signoff run signoff/vicorner.toml` writes it)", path.display()))?;
    let modified = std::fs::metadata(&path).and_then(|m| m.modified()).with_context(|| format!("no modification time of {}", path.display()))?;
    let seconds = modified.duration_since(std::time::UNIX_EPOCH).map(|d| d.as_secs() as i64).unwrap_or(0);
    let json: Value = serde_json::from_str(&text).with_context(|| format!("{} is not JSON", path.display()))?;
    parse_signoff(dir, &json, utc(seconds)).with_context(|| format!("{} is not the report of a signoff run", path.display()))
}

fn parse_signoff(dir: &Path, json: &Value, modified_utc: String) -> Result<SignoffRun> {
    let text_field = |key: &str| json.get(key).and_then(Value::as_str).map(str::to_string).with_context(|| format!("no text field {key}"));
    let mut figures = BTreeMap::new();
    for (name, v) in json.get("figures").and_then(Value::as_object).context("no object figures")? {
        figures.insert(name.clone(), v.as_f64().with_context(|| format!("figure {name} is not a number"))?);
    }
    let check = |name: &str| json.get("checks").and_then(|c| c.get(name)).with_context(|| format!("no check {name}"));
    let mut notes = Vec::new();
    for name in NOTE_CHECKS {
        let list = check(name)?.get("notes").and_then(Value::as_array).with_context(|| format!("check {name} has no notes"))?;
        for n in list {
            notes.push((name.to_string(), n.as_str().with_context(|| format!("a note of check {name} is not text"))?.to_string()));
        }
    }
    let mut arcs = Vec::new();
    for item in check("arcs")?.get("items").and_then(Value::as_array).context("check arcs has no items")? {
        let name = item.get("name").and_then(Value::as_str).context("an item of check arcs has no name")?;
        let parts: Vec<&str> = name.split('/').collect();
        let (corner, kind) = match parts.as_slice() {
            [_, corner, kind @ ("delay" | "slew"), ..] => (*corner, *kind),
            _ => continue,
        };
        let table_ps = item.get("table_ps").and_then(Value::as_f64).with_context(|| format!("item {name} of check arcs has no number table_ps"))?;
        let range = item.get("ngspice_ps").and_then(Value::as_array).map(|a| a.iter().filter_map(Value::as_f64).collect::<Vec<_>>());
        let Some(&[lo, hi]) = range.as_deref() else {
            bail!("item {name} of check arcs has no pair of numbers ngspice_ps");
        };
        if !(lo <= hi && lo > 0.0) {
            bail!("item {name} of check arcs: ngspice_ps [{lo}, {hi}] is not a range of times");
        }
        arcs.push(ArcItem { name: name.to_string(), corner: corner.to_string(), kind: kind.to_string(), between: parts.last() == Some(&"between"), table_ps, ngspice_ps: (lo, hi) });
    }
    if arcs.is_empty() {
        bail!("check arcs has no delay or slew item");
    }
    Ok(SignoffRun { dir: dir.to_path_buf(), verdict: text_field("verdict")?, version: text_field("version")?, modified_utc, figures, notes, arcs })
}

/// Whether `text` names `corner` as a whole word.
fn names(text: &str, corner: &str) -> bool {
    let word = |c: Option<char>| c.is_some_and(|c| c.is_ascii_alphanumeric() || c == '_');
    text.match_indices(corner).any(|(k, _)| !word(text[..k].chars().next_back()) && !word(text[k + corner.len()..].chars().next()))
}

/// A shipped corner as signoff left it.
#[derive(Debug, Clone)]
pub enum KitCorner {
    Judged { corner: String, csv: PathBuf, entries: Vec<KitEntry>, signoff_median_pct: f64, median_pct: f64 },
    NotJudged { corner: String, check: String, note: String },
}

/// Reads a shipped corner: its CSV, with the median of every entry against signoff's figure, or
/// the note of signoff that says why it was not judged.
pub fn read_corner(run: &SignoffRun, corner: &str) -> Result<KitCorner> {
    let csv = reference_csv(&run.dir, corner);
    let figure = median_figure(corner);
    if !csv.exists() {
        if let Some(value) = run.figures.get(&figure) {
            bail!("cannot read {}, yet signoff's figure {figure} ({value} %) says it judged {corner}", csv.display());
        }
        let Some((check, note)) = run.notes.iter().find(|(_, n)| names(n, corner)) else {
            bail!("{corner}: no {} and no note of the checks {} names the corner", csv.display(), NOTE_CHECKS.join(" or "));
        };
        return Ok(KitCorner::NotJudged { corner: corner.to_string(), check: check.clone(), note: note.clone() });
    }
    let entries = read_reference(&csv)?;
    let signoff_median_pct = *run.figures.get(&figure).with_context(|| format!("{} exists, but signoff's report has no figure {figure}", csv.display()))?;
    let median_pct = histogram::median(&entries.iter().map(KitEntry::error_pct).collect::<Vec<_>>()).context("no entry")?;
    if (median_pct - signoff_median_pct).abs() > MEDIAN_GUARD_PP {
        bail!(
            "{corner}: the median error of the {} entries of {} is {median_pct} %, and signoff's figure {figure} is {signoff_median_pct} %, more than {MEDIAN_GUARD_PP} percentage points apart",
            entries.len(),
            csv.display()
        );
    }
    Ok(KitCorner::Judged { corner: corner.to_string(), csv, entries, signoff_median_pct, median_pct })
}

/// The commit checked out in `root`, "and changes" if tracked files differ from it.
fn checkout(root: &Path) -> String {
    let git = |args: &[&str]| Command::new("git").arg("-C").arg(root).args(args).output().ok().filter(|o| o.status.success()).map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string());
    match (git(&["rev-parse", "--short", "HEAD"]), git(&["status", "--porcelain", "--untracked-files=no"])) {
        (Some(head), Some(status)) if status.is_empty() => head,
        (Some(head), Some(_)) => format!("{head} and changes"),
        _ => "no git checkout".to_string(),
    }
}

/// Options of `vicorner histograms`; relative paths are taken from the project's root.
#[derive(Debug, Clone)]
pub struct Options {
    pub signoff: PathBuf,
    pub heldout: PathBuf,
    pub out: PathBuf,
}

impl Default for Options {
    fn default() -> Self {
        Options { signoff: "build/signoff/vicorner".into(), heldout: report::HELDOUT_ENTRIES_FILE.into(), out: "reports/kit-error.md".into() }
    }
}

fn cell(text: &str) -> String {
    text.replace('|', "\\|")
}

fn heldout_rank(kind: &str) -> (usize, String) {
    let order = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_capacitance", "fall_capacitance"];
    (order.iter().position(|k| *k == kind).unwrap_or(order.len()), kind.to_string())
}

fn heldout_value(e: &HeldOutEntry, value: f64) -> String {
    if e.is_capacitance() { format!("{value:.6} pF") } else { format!("{:.3} ps", value * 1000.0) }
}

fn kit_rows(s: &mut String, first: &str, groups: &[(String, Vec<&KitEntry>)]) {
    let _ = writeln!(s, "| {first} | entries | median error % | worst error % | worst entry | own ps | kit ps | median signed error % |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|");
    for (name, rows) in groups {
        let Some(m) = kit_summary(rows) else { continue };
        let _ = writeln!(
            s,
            "| {name} | {} | {:.3} | {:.2} | {} | {} | {} | {:+.3} |",
            m.count,
            m.median_pct,
            m.worst_pct,
            cell(&m.worst.describe()),
            m.worst.own_ps,
            m.worst.kit_ps,
            m.bias_pct
        );
    }
}

/// Writes the histograms of every shipped corner and held-out corner and the report.
pub fn run(root: &Path, o: &Options) -> Result<()> {
    let limits = crate::spec::read_limits(&root.join("signoff/vicorner.limits.toml"))?;
    for c in SHIPPED_CORNERS {
        if !limits.corners.iter().any(|k| k.name == c) {
            bail!("shipped corner {c} is not a corner of signoff/vicorner.limits.toml");
        }
    }
    let signoff = read_signoff(&root.join(&o.signoff))?;
    let commit = checkout(root);

    // the shipped corners
    let mut corners = Vec::new();
    for c in SHIPPED_CORNERS {
        let k = read_corner(&signoff, c)?;
        match &k {
            KitCorner::Judged { csv, entries, signoff_median_pct, median_pct, .. } => eprintln!(
                "histograms: {c}: {} entries of {}, median error {median_pct:.4} % (signoff's {signoff_median_pct:.4} %)",
                entries.len(),
                report::shown(root, csv)
            ),
            KitCorner::NotJudged { check, note, .. } => eprintln!("histograms: {c}: not judged by signoff (check {check}: {note})"),
        }
        corners.push(k);
    }

    // the held-out entries
    let heldout = report::read_heldout_entries(&root.join(&o.heldout))?;
    if let Some(e) = heldout.entries.iter().find(|e| e.simulated == 0.0) {
        bail!("{}: {} has a simulated value of 0, so its error is undefined", o.heldout.display(), e.describe());
    }
    let mut heldout_corners: BTreeMap<&str, Vec<&HeldOutEntry>> = BTreeMap::new();
    for e in &heldout.entries {
        heldout_corners.entry(e.corner.as_str()).or_default().push(e);
    }
    for (c, rows) in &heldout_corners {
        eprintln!("histograms: {c}: {} held-out entries of {}", rows.len(), report::shown(root, &root.join(&o.heldout)));
    }

    // the images, in a folder named after the report
    let out = root.join(&o.out);
    let folder = out.with_extension("");
    let folder_name = folder.file_name().context("--out has no file name")?.to_string_lossy().into_owned();
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;

    // Remove the images of an earlier run, so that a corner that has dropped out leaves no image.
    for f in std::fs::read_dir(&folder).with_context(|| format!("cannot list {}", folder.display()))? {
        let f = f.with_context(|| format!("cannot list {}", folder.display()))?.path();
        if f.extension().is_some_and(|x| x == "svg") {
            std::fs::remove_file(&f).with_context(|| format!("cannot remove {}", f.display()))?;
        }
    }
    let mut images = 0;
    let mut image = |name: String, title: String, x_desc: &str, b: &Bins| -> Result<String> {
        histogram::write_svg(&folder.join(&name), &title, x_desc, b)?;
        images += 1;
        Ok(format!("![{title}]({folder_name}/{name})"))
    };

    let mut s = String::new();
    let _ = writeln!(s, "# Error against the shipped library\n");
    let _ = writeln!(
        s,
        "Generated by `vicorner histograms` (src/kit_error.rs) at checkout {commit}, from the signoff run in {} (report.json of signoff {}, verdict {}, modified {}) and the held-out entries in {}.\n",
        o.signoff.display(),
        signoff.version,
        signoff.verdict,
        signoff.modified_utc,
        o.heldout.display()
    );
    let _ = writeln!(
        s,
        "The reference check of signoff compares every delay and slew entry of the predicted libraries with the kit's shipped tables at each corner of the shipped library, and gates the median error of each corner. It writes the entries it compared to models/reference.CORNER.csv in its run folder, in ps. This report shows the spread of those errors. It passes no verdict of its own, because the reference check of signoff is the gate. The error of an entry is |own - kit| / |kit| and its signed error is (own - kit) / kit, both in %, where own is the value of the predicted table. A positive signed error means that the predicted value is greater than the kit's. The histograms count signed errors in bins of {KIT_BIN_PCT} %, and a value on a bin edge counts in the bin above it.\n"
    );
    let _ = writeln!(
        s,
        "The predicted tables come from ngspice on the kit's transistor netlists, while the kit's tables come from the kit's own characterisation, so the two differ by more than the fit's error. The held-out section gives that error against direct ngspice beside them.\n"
    );
    let _ = writeln!(s, "| corner | signoff | entries | signoff's median error % | median signed error % |");
    let _ = writeln!(s, "|---|---|---|---|---|");
    for k in &corners {
        match k {
            KitCorner::Judged { corner, entries, signoff_median_pct, .. } => {
                let bias = histogram::median(&entries.iter().map(KitEntry::signed_pct).collect::<Vec<_>>()).unwrap_or(f64::NAN);
                let _ = writeln!(s, "| {corner} | judged | {} | {signoff_median_pct:.3} | {bias:+.3} |", entries.len());
            }
            KitCorner::NotJudged { corner, .. } => {
                let _ = writeln!(s, "| {corner} | not judged | - | - | - |");
            }
        }
    }
    s.push('\n');

    // one section a shipped corner
    for k in &corners {
        match k {
            KitCorner::NotJudged { corner, check, note } => {
                let _ = writeln!(s, "## {corner}\n");
                let _ = writeln!(s, "This corner was not judged by signoff, so it has no histogram. The check {check} of the run notes: \"{note}\".\n");
            }
            KitCorner::Judged { corner, csv, entries, signoff_median_pct, median_pct } => {
                let _ = writeln!(s, "## {corner}\n");
                let _ = writeln!(
                    s,
                    "At this corner, signoff's median error is {signoff_median_pct:.3} % (figure {}). The median of the {} entries of {} is {median_pct:.4} %, which agrees with it within {MEDIAN_GUARD_PP} percentage points.\n",
                    median_figure(corner),
                    entries.len(),
                    csv.strip_prefix(root.join(&o.signoff)).map(|p| p.display().to_string()).unwrap_or_else(|_| csv.display().to_string())
                );
                let mut by_table = Vec::new();
                for t in TABLES {
                    let rows: Vec<&KitEntry> = entries.iter().filter(|e| e.table == t).collect();
                    if !rows.is_empty() {
                        by_table.push((t.to_string(), rows));
                    }
                }
                let mut by_cell: BTreeMap<String, Vec<&KitEntry>> = BTreeMap::new();
                for e in entries {
                    by_cell.entry(e.cell.clone()).or_default().push(e);
                }
                let _ = writeln!(s, "### {corner} by table kind\n");
                kit_rows(&mut s, "table", &by_table);
                let _ = writeln!(s, "\n### {corner} by cell\n");
                kit_rows(&mut s, "cell", &by_cell.into_iter().collect::<Vec<_>>());
                s.push('\n');
                for (t, rows) in &by_table {
                    let link = image(
                        format!("{corner}.{t}.svg"),
                        format!("{corner} {t}: {} entries", rows.len()),
                        &format!("signed error (own - kit) / kit (%), bins of {KIT_BIN_PCT} %"),
                        &kit_bins(rows)?,
                    )?;
                    let _ = writeln!(s, "{link}");
                }
                s.push('\n');
            }
        }
    }

    // the held-out corners
    let _ = writeln!(s, "## Held-out corners against direct ngspice\n");
    let _ = writeln!(
        s,
        "These are the entries of the held-out gate of {}, read from {}. Each compares the predicted table at a held-out corner with direct ngspice at the same point. The error is |predicted - simulated| / |simulated| and the signed error (predicted - simulated) / simulated, both in %. The histograms use bins of {HELDOUT_BIN_PCT} %, because these errors are far smaller than those against the kit. Pin capacitances are counted in the tables but not drawn.\n",
        heldout.run_id,
        o.heldout.display()
    );
    for (corner, rows) in &heldout_corners {
        let mut kinds: BTreeMap<(usize, String), Vec<&HeldOutEntry>> = BTreeMap::new();
        for e in rows {
            kinds.entry(heldout_rank(&e.kind)).or_default().push(e);
        }
        let _ = writeln!(s, "### {corner}\n");
        let _ = writeln!(s, "| table | entries | median error % | worst error % | worst entry | predicted | simulated | median signed error % |");
        let _ = writeln!(s, "|---|---|---|---|---|---|---|---|");
        for ((_, kind), g) in &kinds {
            let Some(m) = heldout_summary(g) else { continue };
            let w = m.worst;
            let _ = writeln!(
                s,
                "| {kind} | {} | {:.3} | {:.2} | {} {} at {} ns, {} pF | {} | {} | {:+.3} |",
                m.count,
                m.median_pct,
                m.worst_pct,
                w.cell,
                cell(&w.arc),
                w.slew_ns,
                w.load_pf,
                heldout_value(w, w.predicted),
                heldout_value(w, w.simulated),
                m.bias_pct
            );
        }
        s.push('\n');
        for ((_, kind), g) in &kinds {
            if g[0].is_capacitance() {
                continue;
            }
            let b = histogram::bins(&g.iter().map(|e| heldout_signed_pct(e)).collect::<Vec<_>>(), HELDOUT_BIN_PCT)?;
            let link = image(
                format!("{corner}.{kind}.svg"),
                format!("{corner} {kind}: {} entries", g.len()),
                &format!("signed error (predicted - simulated) / simulated (%), bins of {HELDOUT_BIN_PCT} %"),
                &b,
            )?;
            let _ = writeln!(s, "{link}");
        }
        s.push('\n');
    }

    // signoff's own simulation of the tables
    let _ = writeln!(s, "## Tables simulated again by signoff\n");
    let _ = writeln!(
        s,
        "The arcs check of signoff simulates each delay and slew table again with ngspice, at one grid point, at one point between grid points (items named .../between) and at any sharp bend. Where an arc's `when` allows several side states, ngspice gives a range over them. The distance of an item is 0 when the table's value lies in that range, and otherwise the distance from the table's value to the nearer end of the range in % of that end. The check's own bound is 5 % or 2 ps, and this table judges nothing.\n"
    );
    let rank = |c: &str| limits.corners.iter().position(|k| k.name == c).unwrap_or(limits.corners.len());
    let mut groups: BTreeMap<(usize, String, String), Vec<&ArcItem>> = BTreeMap::new();
    for a in &signoff.arcs {
        groups.entry((rank(&a.corner), a.corner.clone(), a.kind.clone())).or_default().push(a);
    }
    let _ = writeln!(s, "| corner | kind | items | between grid points | inside the range | median distance % | worst distance % | worst item | table ps | ngspice ps |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|---|---|");
    for ((_, corner, kind), g) in &groups {
        let Some(m) = summarise(g, ArcItem::distance_pct, ArcItem::distance_pct, |a, b| a.name.cmp(&b.name)) else { continue };
        let w = m.worst;
        let range = if w.ngspice_ps.0 == w.ngspice_ps.1 { format!("{:.1}", w.ngspice_ps.0) } else { format!("{:.1} to {:.1}", w.ngspice_ps.0, w.ngspice_ps.1) };
        let _ = writeln!(
            s,
            "| {corner} | {kind} | {} | {} | {} | {:.3} | {:.3} | {} | {:.1} | {range} |",
            m.count,
            g.iter().filter(|a| a.between).count(),
            g.iter().filter(|a| a.distance_pct() == 0.0).count(),
            m.median_pct,
            m.worst_pct,
            cell(&w.name),
            w.table_ps
        );
    }

    std::fs::write(&out, s).with_context(|| format!("cannot write {}", out.display()))?;
    eprintln!("histograms: wrote {} and {images} images under {}", report::shown(root, &out), report::shown(root, &folder));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";

    #[test]
    fn kit_error_reference_lines_fail_by_line() {
        println!("kit error: each garbled line of a reference CSV names its line");
        let good = format!("{HEADER}sg13g2_buf_8,A-X,combinational,cell_rise,0 0,101,100\n");
        assert_eq!(parse_reference(&good).unwrap()[0].signed_pct(), 1.0);
        let cases = [
            (String::new(), "line 1: '' is not the header"),
            (HEADER.to_string(), "no entry after the header"),
            (good.replace("cell,arc", "cell,arcs"), "line 1"),
            (format!("{good}sg13g2_buf_8,A-X,combinational,cell_rise,0 1,101\n"), "line 3: 6 fields, not 7"),
            (format!("{good}sg13g2_buf_8,A-X,combinational,cell_rise,0 1,1o1,100\n"), "line 3: '1o1' is not a finite number"),
            (format!("{good}sg13g2_buf_8,A-X,combinational,cell_rise,0 1,101,inf\n"), "line 3: 'inf' is not a finite number"),
            (format!("{good}sg13g2_buf_8,A-X,combinational,cell_rise,0 1,101,0\n"), "line 3: the kit's value is 0 ps"),
            (format!("{good}sg13g2_buf_8,A-X,combinational,hold_rising,0 1,101,100\n"), "line 3: table 'hold_rising'"),
            (format!("{good}\n"), "line 3: 1 fields"),
            (format!("{good},A-X,combinational,cell_rise,0 1,101,100\n"), "line 3: an empty name"),
        ];
        for (text, says) in cases {
            let e = format!("{:#}", parse_reference(&text).unwrap_err());
            println!("refused: {e}");
            assert!(e.contains(says), "{says}: {e}");
        }
    }

    fn item(name: &str, table_ps: f64, lo: f64, hi: f64) -> ArcItem {
        ArcItem { name: name.into(), corner: "typ_1p20V_25C".into(), kind: "delay".into(), between: false, table_ps, ngspice_ps: (lo, hi) }
    }

    #[test]
    fn kit_error_distance_to_the_range_and_the_worst_in_both_orders() {
        println!("kit error: distance below, inside and above ngspice's range");
        assert_eq!(item("a", 95.0, 100.0, 110.0).distance_pct(), 5.0);
        assert_eq!(item("b", 100.0, 100.0, 110.0).distance_pct(), 0.0);
        assert_eq!(item("c", 110.0, 100.0, 110.0).distance_pct(), 0.0);
        assert!((item("d", 121.0, 100.0, 110.0).distance_pct() - 10.0).abs() < 1e-12);

        println!("kit error: the worst of unequal and of equal distances, rows in both orders");
        let (a, b, c) = (item("b", 94.0, 100.0, 100.0), item("a", 93.0, 100.0, 100.0), item("c", 107.0, 100.0, 100.0));
        for rows in [vec![&a, &b, &c], vec![&c, &b, &a]] {
            let m = summarise(&rows, ArcItem::distance_pct, ArcItem::distance_pct, |x, y| x.name.cmp(&y.name)).unwrap();
            assert_eq!((m.worst.name.as_str(), m.count), ("a", 3));
            assert!((m.median_pct - 7.0).abs() < 1e-9, "{}", m.median_pct);
        }
        assert!(summarise::<ArcItem>(&[], ArcItem::distance_pct, ArcItem::distance_pct, |x, y| x.name.cmp(&y.name)).is_none());
    }

    #[test]
    fn kit_error_note_names_a_corner_as_a_whole_word() {
        println!("kit error: a corner in a note, not as part of a longer name");
        assert!(names("corners with no lib: fast_1p32V_m40C, fast_1p65V_m40C", "fast_1p65V_m40C"));
        assert!(names("fast_1p32V_m40C", "fast_1p32V_m40C"));
        assert!(!names("corners with no lib: fast_1p32V_m40C2", "fast_1p32V_m40C"));
        assert!(!names("xfast_1p32V_m40C", "fast_1p32V_m40C"));
    }

    #[test]
    fn kit_error_utc_dates() {
        println!("kit error: seconds since 1970 as UTC dates, before and after a leap day");
        assert_eq!(utc(0), "1970-01-01 00:00:00 UTC");
        assert_eq!(utc(951_782_399), "2000-02-28 23:59:59 UTC");
        assert_eq!(utc(951_868_800), "2000-03-01 00:00:00 UTC");
        assert_eq!(utc(1_709_164_800), "2024-02-29 00:00:00 UTC");
        assert_eq!(utc(-1), "1969-12-31 23:59:59 UTC");
    }
}
