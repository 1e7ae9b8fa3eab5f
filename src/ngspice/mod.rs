// libngspice session

use std::collections::HashMap;
use std::ffi::{c_char, c_int, c_void, CStr, CString};
use std::path::Path;
use std::sync::{Condvar, Mutex, MutexGuard};
use std::time::Duration;

use anyhow::{anyhow, bail, Context, Result};
use libloading::os::unix::{Library, RTLD_LAZY, RTLD_LOCAL};

#[repr(C)]
struct VecValues {
    name: *const c_char,
    creal: f64,
    cimag: f64,
    is_scale: bool,
    is_complex: bool,
}

#[repr(C)]
struct VecValuesAll {
    veccount: c_int,
    vecindex: c_int,
    vecsa: *const *const VecValues,
}

#[repr(C)]
struct VecInfo {
    number: c_int,
    vecname: *const c_char,
    is_real: bool,
    pdvec: *mut c_void,
    pdvecscale: *mut c_void,
}

#[repr(C)]
struct VecInfoAll {
    name: *const c_char,
    title: *const c_char,
    date: *const c_char,
    kind: *const c_char,
    veccount: c_int,
    vecs: *const *const VecInfo,
}

type SendChar = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type SendStat = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type SendData = extern "C" fn(*const VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
type SendInitData = extern "C" fn(*const VecInfoAll, c_int, *mut c_void) -> c_int;
type BgThreadRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;

type InitFn = unsafe extern "C" fn(
    SendChar,
    SendStat,
    ControlledExit,
    SendData,
    SendInitData,
    BgThreadRunning,
    *mut c_void,
) -> c_int;
type CommandFn = unsafe extern "C" fn(*const c_char) -> c_int;
type RunningFn = unsafe extern "C" fn() -> bool;

/// Everything the callbacks write, guarded by one lock.
struct State {
    log: Vec<String>,
    recent: Vec<String>,
    errors: Vec<String>,
    names: Vec<String>,
    columns: Vec<Vec<f64>>,
    busy: bool,
    exited: Option<i32>,
}

impl State {
    const fn new() -> State {
        State {
            log: Vec::new(),
            recent: Vec::new(),
            errors: Vec::new(),
            names: Vec::new(),
            columns: Vec::new(),
            busy: false,
            exited: None,
        }
    }
}

struct Shared {
    state: Mutex<State>,
    done: Condvar,
}

// ngspice holds one instance per process, so its callbacks write to one static
static SHARED: Shared = Shared { state: Mutex::new(State::new()), done: Condvar::new() };

fn lock() -> MutexGuard<'static, State> {
    SHARED.state.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Lines that void a run. ngspice reports most failures only as text.
pub fn is_error_line(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    lower.contains("error")
        || lower.contains("timestep too small")
        || lower.contains("singular matrix")
        || lower.contains("could not find")
        || lower.contains("unknown subckt")
        || lower.contains("unknown parameter")
        || lower.contains("no such vector")
        || lower.contains("is not available or has zero length")
        || lower.contains("simulation(s) aborted")
        || lower.contains("fatal")
}

fn text(pointer: *const c_char) -> String {
    if pointer.is_null() {
        return String::new();
    }
    unsafe { CStr::from_ptr(pointer) }.to_string_lossy().into_owned()
}

extern "C" fn on_char(message: *const c_char, _id: c_int, _user: *mut c_void) -> c_int {
    let line = text(message);
    let mut state = lock();
    let body = line
        .strip_prefix("stderr ")
        .or_else(|| line.strip_prefix("stdout "))
        .unwrap_or(&line)
        .to_string();
    if is_error_line(&body) {
        state.errors.push(body.clone());
    }
    if state.recent.len() < 1000 {
        state.recent.push(body.clone());
    }
    if state.log.len() < 20000 {
        state.log.push(body);
    }
    0
}

extern "C" fn on_status(_message: *const c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn on_exit(status: c_int, _unload: bool, _quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    let mut state = lock();
    state.exited = Some(status);
    state.busy = false;
    SHARED.done.notify_all();
    0
}

extern "C" fn on_data(values: *const VecValuesAll, _count: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    if values.is_null() {
        return 0;
    }
    let mut state = lock();
    let all = unsafe { &*values };
    let count = all.veccount.max(0) as usize;
    if state.names.len() != count {
        state.names = (0..count)
            .map(|index| text(unsafe { (**all.vecsa.add(index)).name }).to_ascii_lowercase())
            .collect();
        state.columns = vec![Vec::new(); count];
    }
    for index in 0..count {
        let value = unsafe { (**all.vecsa.add(index)).creal };
        state.columns[index].push(value);
    }
    0
}

extern "C" fn on_init_data(info: *const VecInfoAll, _id: c_int, _user: *mut c_void) -> c_int {
    let mut state = lock();
    state.names.clear();
    state.columns.clear();
    if !info.is_null() {
        let all = unsafe { &*info };
        let count = all.veccount.max(0) as usize;
        state.names = (0..count)
            .map(|index| text(unsafe { (**all.vecs.add(index)).vecname }).to_ascii_lowercase())
            .collect();
        state.columns = vec![Vec::new(); count];
    }
    0
}

extern "C" fn on_background(not_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    let mut state = lock();
    if not_running {
        state.busy = false;
        SHARED.done.notify_all();
    }
    0
}

/// Vectors of one analysis, as delivered through the data callback.
#[derive(Debug, Clone, Default)]
pub struct Vectors {
    pub columns: HashMap<String, Vec<f64>>,
}

impl Vectors {
    pub fn get(&self, name: &str) -> Result<&[f64]> {
        let key = name.to_ascii_lowercase();
        self.columns
            .get(&key)
            .map(|column| column.as_slice())
            .ok_or_else(|| {
                let mut known: Vec<&String> = self.columns.keys().collect();
                known.sort();
                anyhow!("vector {name} missing from the analysis (have {known:?})")
            })
    }
}

/// Entry points of the loaded library.
#[derive(Clone, Copy)]
struct Api {
    command: CommandFn,
    running: RunningFn,
}

/// Library and session bookkeeping of this process.
struct Process {
    api: Option<Api>,
    live: bool,
    fault: Option<String>,
}

static PROCESS: Mutex<Process> = Mutex::new(Process { api: None, live: false, fault: None });

/// Commands every session sends before its deck; batch decks of the same bench repeat them.
pub const SETTINGS: [&str; 1] = ["set num_threads=1"];

/// Polls of ngSpice_running at close, 5 ms apart.
const THREAD_POLLS: u32 = 2000;

/// remcirc commands at close before the circuit list counts as stuck.
const CIRCUIT_LIMIT: u32 = 1000;

// Load and initialise libngspice once for the life of the process. The library is opened
// with RTLD_NODELETE and its handle is never closed, because ngspice's background thread
// still runs a few instructions after reporting its end, and an unload under it faults.
fn load() -> Result<Api> {
    let names = match std::env::var("NGSPICE_LIBRARY") {
        Ok(name) => vec![name],
        Err(_) => vec!["libngspice.so.0".to_string(), "libngspice.so".to_string()],
    };
    let mut failures = Vec::new();
    for name in &names {
        let library = match unsafe { Library::open(Some(name), RTLD_LAZY | RTLD_LOCAL | libc::RTLD_NODELETE) } {
            Ok(library) => library,
            Err(error) => {
                failures.push(format!("{name}: {error}"));
                continue;
            }
        };
        let symbol = |symbol: &str| format!("{name} has no {symbol}");
        let init: InitFn = *unsafe { library.get::<InitFn>(b"ngSpice_Init\0") }.with_context(|| symbol("ngSpice_Init"))?;
        let command: CommandFn = *unsafe { library.get::<CommandFn>(b"ngSpice_Command\0") }.with_context(|| symbol("ngSpice_Command"))?;
        let running: RunningFn = *unsafe { library.get::<RunningFn>(b"ngSpice_running\0") }.with_context(|| symbol("ngSpice_running"))?;
        std::mem::forget(library);
        let status = unsafe { init(on_char, on_status, on_exit, on_data, on_init_data, on_background, std::ptr::null_mut()) };
        if status != 0 {
            bail!("ngSpice_Init of {name} returned {status}");
        }
        return Ok(Api { command, running });
    }
    bail!("cannot load the ngspice shared library ({}); set NGSPICE_LIBRARY", failures.join("; "))
}

/// The one live ngspice handle of the process. Sessions may follow each other, never overlap.
pub struct Session {
    api: Api,
    open: bool,
}

impl Session {
    /// Opens a session, loading libngspice by name through the system loader or from NGSPICE_LIBRARY.
    pub fn open() -> Result<Session> {
        let mut process = PROCESS.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        if process.live {
            bail!("an ngspice session is already open in this process, and ngspice keeps global state");
        }
        if let Some(fault) = &process.fault {
            bail!("ngspice cannot be used again in this process: {fault}");
        }
        if let Some(code) = lock().exited {
            bail!("ngspice exited with status {code} earlier in this process");
        }
        let api = match process.api {
            Some(api) => api,
            None => {
                let api = load()?;
                process.api = Some(api);
                api
            }
        };
        process.live = true;
        drop(process);

        let session = Session { api, open: true };
        for line in SETTINGS {
            session.command(line)?;
        }
        Ok(session)
    }

    /// Ends the session: waits for the background thread, then removes every plot and circuit.
    pub fn close(mut self) -> Result<()> {
        self.open = false;
        self.shutdown()
    }

    fn shutdown(&self) -> Result<()> {
        let result = self.clear();
        let mut process = PROCESS.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        process.live = false;
        if let Err(error) = &result {
            process.fault = Some(format!("the last session did not close: {error:#}"));
        }
        result
    }

    fn clear(&self) -> Result<()> {
        // wait for the background thread
        let mut polls = 0;
        while unsafe { (self.api.running)() } {
            if polls == THREAD_POLLS {
                bail!("the ngspice background thread still runs after {THREAD_POLLS} polls");
            }
            polls += 1;
            std::thread::sleep(Duration::from_millis(5));
        }
        if let Some(code) = lock().exited {
            bail!("ngspice exited with status {code}");
        }

        // Any command after a background run joins that thread inside ngspice, so this
        // destroy also makes sure the thread has returned.
        self.command("destroy all").context("destroying the plots at close")?;

        // remove every circuit
        for _ in 0..CIRCUIT_LIMIT {
            let removed = self.command("remcirc");
            if lock().recent.iter().any(|line| line.contains("no circuit loaded")) {
                let mut state = lock();
                state.log.clear();
                state.recent.clear();
                state.errors.clear();
                state.names.clear();
                state.columns.clear();
                return Ok(());
            }
            removed.context("removing the circuits at close")?;
        }
        bail!("ngspice still holds circuits after {CIRCUIT_LIMIT} remcirc commands")
    }

    /// Sends one command and fails on any error line it prints.
    pub fn command(&self, line: &str) -> Result<()> {
        {
            let mut state = lock();
            state.errors.clear();
            state.recent.clear();
        }
        let text = CString::new(line)?;
        let status = unsafe { (self.api.command)(text.as_ptr()) };
        let state = lock();
        if let Some(code) = state.exited {
            bail!("ngspice exited with status {code} after `{line}`");
        }
        if !state.errors.is_empty() {
            bail!("ngspice: `{line}`: {}", state.errors.join(" | "));
        }
        if status != 0 {
            bail!("ngspice rejected `{line}` (status {status})");
        }
        Ok(())
    }

    /// Loads a deck from a file.
    pub fn source(&self, deck: &Path) -> Result<()> {
        let path = deck.to_str().ok_or_else(|| anyhow!("deck path is not UTF-8"))?;
        self.command(&format!("source {path}"))
            .with_context(|| format!("loading {}", deck.display()))
    }

    /// Runs an analysis in the background thread, waits for it to end and destroys its plot.
    pub fn analyse(&self, analysis: &str) -> Result<Vectors> {
        {
            let mut state = lock();
            state.errors.clear();
            state.names.clear();
            state.columns.clear();
            state.busy = true;
        }
        let text = CString::new(format!("bg_{analysis}"))?;
        let status = unsafe { (self.api.command)(text.as_ptr()) };
        if status != 0 {
            lock().busy = false;
            bail!("ngspice refused `bg_{analysis}` (status {status})");
        }

        // wait for the end of the run and take its vectors
        let (names, columns, errors) = {
            let mut state = lock();
            while state.busy {
                state = SHARED.done.wait(state).unwrap_or_else(|poisoned| poisoned.into_inner());
            }
            if let Some(code) = state.exited {
                bail!("ngspice exited with status {code} during `{analysis}`");
            }
            (
                std::mem::take(&mut state.names),
                std::mem::take(&mut state.columns),
                std::mem::take(&mut state.errors),
            )
        };

        // Destroy the plot at once, because ngspice keeps every plot of a session in memory.
        let destroyed = self.command("destroy all");
        if !errors.is_empty() {
            bail!("ngspice: `{analysis}`: {}", errors.join(" | "));
        }
        destroyed.with_context(|| format!("destroying the plot of `{analysis}`"))?;

        let columns: HashMap<String, Vec<f64>> = names.into_iter().zip(columns).collect();
        if columns.values().all(|column| column.is_empty()) {
            bail!("ngspice: `{analysis}` delivered no data");
        }
        Ok(Vectors { columns })
    }

    /// Output lines so far, for a run log.
    pub fn take_log(&self) -> Vec<String> {
        std::mem::take(&mut lock().log)
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if self.open {
            self.open = false;
            if let Err(error) = self.shutdown() {
                eprintln!("ngspice session close: {error:#}");
            }
        }
    }
}

/// Peak resident memory of this process (VmHWM), in kB.
pub fn peak_memory_kib() -> Result<u64> {
    let path = "/proc/self/status";
    let status = std::fs::read_to_string(path).with_context(|| format!("cannot read {path}"))?;
    peak_memory_from(&status).with_context(|| format!("peak memory from {path}"))
}

fn peak_memory_from(status: &str) -> Result<u64> {
    let line = status
        .lines()
        .find(|line| line.starts_with("VmHWM:"))
        .ok_or_else(|| anyhow!("no VmHWM line"))?;
    let fields: Vec<&str> = line["VmHWM:".len()..].split_whitespace().collect();
    match fields.as_slice() {
        [value, "kB"] => value
            .parse::<u64>()
            .with_context(|| format!("VmHWM value {value} is not a whole number of kB")),
        _ => bail!("VmHWM line `{line}` is not a number followed by kB"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn missing_vector_warning_voids_a_run() {
        assert!(is_error_line("Warning from checkvalid: vector out is not available or has zero length."));
        assert!(is_error_line("Error: no such vector v(y)"));
        assert!(!is_error_line("No. of Data Rows : 1801"));
    }

    #[test]
    fn peak_memory_reads_the_high_water_mark() {
        let status = "Name:\tigrav\nVmPeak:\t  912340 kB\nVmHWM:\t   48212 kB\nVmRSS:\t   40100 kB\n";
        assert_eq!(peak_memory_from(status).unwrap(), 48212);
        let own = peak_memory_kib().unwrap();
        eprintln!("peak memory of this test process {own} kB");
        assert!(own > 0);
    }

    #[test]
    fn peak_memory_refuses_a_missing_or_garbled_line() {
        let missing = peak_memory_from("Name:\tigrav\nVmRSS:\t 40100 kB\n").unwrap_err();
        assert!(format!("{missing:#}").contains("VmHWM"));
        assert!(peak_memory_from("VmHWM:\t 48a12 kB\n").is_err());
        assert!(peak_memory_from("VmHWM:\t -1 kB\n").is_err());
        assert!(peak_memory_from("VmHWM:\t 48212 MB\n").is_err());
        assert!(peak_memory_from("VmHWM:\t 48212\n").is_err());
        assert!(peak_memory_from("VmHWM:\n").is_err());
    }
}
