//! libngspice through its shared API (`sharedspice.h` of ngspice 45), loaded at run time.
//!
//! One process holds one ngspice: the library keeps global state, so a worker process loads it
//! once (`NgSpice::load`) and sends every circuit and command through it. The output, status,
//! exit, data and background-thread callbacks are registered; the printed output of each
//! command is kept so that a failed run can leave its log.

use anyhow::{Context, Result, anyhow, bail};
use libloading::Library;
use std::ffi::{CStr, CString, c_char, c_int, c_void};
use std::sync::Mutex;

#[repr(C)]
struct NgComplex {
    cx_real: f64,
    cx_imag: f64,
}

#[repr(C)]
struct VectorInfo {
    v_name: *mut c_char,
    v_type: c_int,
    v_flags: i16,
    v_realdata: *mut f64,
    v_compdata: *mut NgComplex,
    v_length: c_int,
}

type SendChar = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type SendStat = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = unsafe extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type SendData = unsafe extern "C" fn(*mut c_void, c_int, c_int, *mut c_void) -> c_int;
type SendInitData = unsafe extern "C" fn(*mut c_void, c_int, *mut c_void) -> c_int;
type BgThreadRunning = unsafe extern "C" fn(bool, c_int, *mut c_void) -> c_int;

type InitFn = unsafe extern "C" fn(
    Option<SendChar>,
    Option<SendStat>,
    Option<ControlledExit>,
    Option<SendData>,
    Option<SendInitData>,
    Option<BgThreadRunning>,
    *mut c_void,
) -> c_int;
type CommandFn = unsafe extern "C" fn(*mut c_char) -> c_int;
type CircFn = unsafe extern "C" fn(*mut *mut c_char) -> c_int;
type VecInfoFn = unsafe extern "C" fn(*mut c_char) -> *mut VectorInfo;
type CurPlotFn = unsafe extern "C" fn() -> *mut c_char;

/// What the callbacks collect: the printed lines since the last `take_log`, and whether
/// ngspice asked to exit.
struct Shared {
    log: Vec<String>,
    errors: Vec<String>,
    exit_requested: Option<i32>,
}

static SHARED: Mutex<Shared> = Mutex::new(Shared { log: Vec::new(), errors: Vec::new(), exit_requested: None });

unsafe extern "C" fn cb_send_char(s: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    if s.is_null() {
        return 0;
    }
    let line = unsafe { CStr::from_ptr(s) }.to_string_lossy().into_owned();
    let mut sh = SHARED.lock().unwrap_or_else(|e| e.into_inner());
    // ngspice prefixes its stream: "stdout ..." or "stderr ...".
    let is_err = line.starts_with("stderr");
    let text = line.strip_prefix("stdout ").or_else(|| line.strip_prefix("stderr ")).unwrap_or(&line);
    if is_err && is_error_line(text) {
        sh.errors.push(text.to_string());
    }
    sh.log.push(line);
    0
}

/// Lines that void a run. ngspice prints warnings on stderr too; only these are failures.
pub fn is_error_line(text: &str) -> bool {
    let t = text.trim_start();
    let l = t.to_ascii_lowercase();
    l.starts_with("error")
        || l.contains("simulation(s) aborted")
        || l.contains("timestep too small")
        || l.contains("singular matrix")
        || l.contains("no convergence")
        || l.contains("could not find")
        || l.contains("unknown subckt")
        || l.contains("fatal")
}

unsafe extern "C" fn cb_send_stat(_s: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn cb_exit(status: c_int, _unload: bool, _quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    let mut sh = SHARED.lock().unwrap_or_else(|e| e.into_inner());
    sh.exit_requested = Some(status);
    sh.errors.push(format!("ngspice asked to exit with status {status}"));
    0
}

unsafe extern "C" fn cb_send_data(_v: *mut c_void, _n: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn cb_send_init_data(_v: *mut c_void, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn cb_bg_running(_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

/// dlopen with RTLD_NOW | RTLD_GLOBAL.
unsafe fn open_global(name: &str) -> std::result::Result<Library, libloading::Error> {
    use libloading::os::unix::{Library as UnixLibrary, RTLD_GLOBAL, RTLD_NOW};
    unsafe { UnixLibrary::open(Some(name), RTLD_NOW | RTLD_GLOBAL) }.map(Library::from)
}

/// A loaded libngspice. Only one may exist in a process.
pub struct NgSpice {
    _lib: Library,
    command: CommandFn,
    circ: CircFn,
    vec_info: VecInfoFn,
    cur_plot: CurPlotFn,
}

/// Names tried, in order, when no path is given: the system's loader finds them.
pub const LIBRARY_NAMES: [&str; 2] = ["libngspice.so.0", "libngspice.so"];

impl NgSpice {
    /// Loads libngspice (from `path`, else by the loader's search) and initialises it. ngspice
    /// reads `.spiceinit` from the current folder during initialisation, so the caller changes
    /// into its run folder first.
    pub fn load(path: Option<&str>) -> Result<NgSpice> {
        // The kit's OSDI models (loaded by ngspice with dlopen) need libm's symbols in the
        // global namespace; so does ngspice itself for the code models it loads.
        let libm = unsafe { open_global("libm.so.6") }.context("cannot load libm.so.6 for the OSDI models")?;
        std::mem::forget(libm);
        let lib = match path {
            Some(p) => unsafe { open_global(p) }.with_context(|| format!("cannot load libngspice from {p}"))?,
            None => {
                let mut last = None;
                let mut found = None;
                for name in LIBRARY_NAMES {
                    match unsafe { open_global(name) } {
                        Ok(l) => {
                            found = Some(l);
                            break;
                        }
                        Err(e) => last = Some(e),
                    }
                }
                found.ok_or_else(|| {
                    anyhow!(
                        "cannot load libngspice (tried {}): {}; install ngspice's shared library or set VICORNER_LIBNGSPICE",
                        LIBRARY_NAMES.join(", "),
                        last.map(|e| e.to_string()).unwrap_or_default()
                    )
                })?
            }
        };
        unsafe {
            let init: InitFn = *lib.get::<InitFn>(b"ngSpice_Init\0").context("libngspice lacks ngSpice_Init")?;
            let command: CommandFn = *lib.get::<CommandFn>(b"ngSpice_Command\0").context("libngspice lacks ngSpice_Command")?;
            let circ: CircFn = *lib.get::<CircFn>(b"ngSpice_Circ\0").context("libngspice lacks ngSpice_Circ")?;
            let vec_info: VecInfoFn = *lib.get::<VecInfoFn>(b"ngGet_Vec_Info\0").context("libngspice lacks ngGet_Vec_Info")?;
            let cur_plot: CurPlotFn = *lib.get::<CurPlotFn>(b"ngSpice_CurPlot\0").context("libngspice lacks ngSpice_CurPlot")?;
            let rc = init(
                Some(cb_send_char),
                Some(cb_send_stat),
                Some(cb_exit),
                Some(cb_send_data),
                Some(cb_send_init_data),
                Some(cb_bg_running),
                std::ptr::null_mut(),
            );
            if rc != 0 {
                bail!("ngSpice_Init returned {rc}");
            }
            let ng = NgSpice { _lib: lib, command, circ, vec_info, cur_plot };
            ng.check_exit()?;
            Ok(ng)
        }
    }

    fn check_exit(&self) -> Result<()> {
        let sh = SHARED.lock().unwrap_or_else(|e| e.into_inner());
        if let Some(s) = sh.exit_requested {
            bail!("ngspice asked to exit (status {s}); the process must end");
        }
        Ok(())
    }

    /// Whether ngspice has asked to exit: after that the process must end.
    pub fn exit_requested(&self) -> bool {
        SHARED.lock().unwrap_or_else(|e| e.into_inner()).exit_requested.is_some()
    }

    /// Takes and clears the lines printed since the last call.
    pub fn take_log(&self) -> Vec<String> {
        let mut sh = SHARED.lock().unwrap_or_else(|e| e.into_inner());
        sh.errors.clear();
        std::mem::take(&mut sh.log)
    }

    fn take_errors(&self) -> Vec<String> {
        let mut sh = SHARED.lock().unwrap_or_else(|e| e.into_inner());
        std::mem::take(&mut sh.errors)
    }

    /// Runs one command synchronously. A non-zero return, or an error line printed while it
    /// ran, is an error carrying those lines.
    pub fn command(&self, cmd: &str) -> Result<()> {
        let c = CString::new(cmd).context("command holds a NUL byte")?;
        let rc = unsafe { (self.command)(c.as_ptr() as *mut c_char) };
        let errs = self.take_errors();
        self.check_exit()?;
        if rc != 0 || !errs.is_empty() {
            bail!("ngspice command `{cmd}` failed (return {rc}): {}", errs.join(" | "));
        }
        Ok(())
    }

    /// Loads a circuit from its lines (the title first, `.end` last).
    pub fn circuit(&self, text: &str) -> Result<()> {
        let lines: Vec<CString> = text
            .lines()
            .map(|l| CString::new(l).context("deck holds a NUL byte"))
            .collect::<Result<_>>()?;
        let mut ptrs: Vec<*mut c_char> = lines.iter().map(|c| c.as_ptr() as *mut c_char).collect();
        ptrs.push(std::ptr::null_mut());
        let rc = unsafe { (self.circ)(ptrs.as_mut_ptr()) };
        let errs = self.take_errors();
        self.check_exit()?;
        if rc != 0 || !errs.is_empty() {
            bail!("ngspice could not load the circuit (return {rc}): {}", errs.join(" | "));
        }
        Ok(())
    }

    /// The version line of `version -s`, e.g. "ngspice-45", as a worker reports it in its hello
    /// and the cache keys hold it.
    pub fn version(&self) -> Result<String> {
        self.take_log();
        self.command("version -s")?;
        let log = self.take_log();
        let line = log
            .iter()
            .map(|l| l.trim_start_matches("stdout ").trim().to_string())
            .find(|l| l.contains("ngspice"))
            .context("ngspice printed no version")?;
        Ok(line)
    }

    /// Name of the current plot (e.g. tran3).
    pub fn current_plot(&self) -> String {
        let p = unsafe { (self.cur_plot)() };
        if p.is_null() { String::new() } else { unsafe { CStr::from_ptr(p) }.to_string_lossy().into_owned() }
    }

    /// A real vector of the current plot, copied. A missing, complex or empty vector is an error.
    pub fn vector(&self, name: &str) -> Result<Vec<f64>> {
        let c = CString::new(name)?;
        let vi = unsafe { (self.vec_info)(c.as_ptr() as *mut c_char) };
        if vi.is_null() {
            bail!("ngspice has no vector {name} in plot {}", self.current_plot());
        }
        let vi = unsafe { &*vi };
        if vi.v_realdata.is_null() {
            bail!("vector {name} is not real");
        }
        if vi.v_length <= 0 {
            bail!("vector {name} is empty");
        }
        let data = unsafe { std::slice::from_raw_parts(vi.v_realdata, vi.v_length as usize) };
        Ok(data.to_vec())
    }
}
