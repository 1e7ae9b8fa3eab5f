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
type GetSyncData = extern "C" fn(f64, *mut f64, f64, c_int, c_int, c_int, *mut c_void) -> c_int;

type InitFn = unsafe extern "C" fn(
    SendChar,
    SendStat,
    ControlledExit,
    SendData,
    SendInitData,
    BgThreadRunning,
    *mut c_void,
) -> c_int;
type InitSyncFn = unsafe extern "C" fn(*const c_void, *const c_void, GetSyncData, *const c_int, *mut c_void) -> c_int;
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

/// A stretch of a transient with its own maximum time step.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct StepWindow {
    pub start: f64,
    pub end: f64,
    pub step: f64,
}

// Step schedule and stop time of the running transient, read by the sync callback at every time point
struct Plan {
    windows: Vec<StepWindow>,
    stop: Option<f64>,
}

static PLAN: Mutex<Plan> = Mutex::new(Plan { windows: Vec::new(), stop: None });

fn plan() -> MutexGuard<'static, Plan> {
    PLAN.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// The next step from `time`: the solver's proposal, cut to the finest window that it would enter.
/// A step that starts before a window ends at the window's start, so the window is entered on its own step.
pub fn limit_step(windows: &[StepWindow], time: f64, proposed: f64) -> f64 {
    let mut step = proposed;
    for window in windows {
        if time + step <= window.start || time >= window.end {
            continue;
        }
        let limit = if time < window.start { (window.start - time).max(window.step) } else { window.step };
        step = step.min(limit);
    }
    step
}

/// Units in the last place by which a landing step stops short of the stop time.
pub const LANDING_ULPS: f64 = 16.0;

/// The step that ends a transient: one that would reach the last billionth of the run lands
/// `LANDING_ULPS` short of the stop time instead.
///
/// With a sync callback, ngspice 45 cuts a step past the stop time to end 1.1 minimum steps short,
/// which is more than the 100 units in the last place that it takes as the end, and the next step
/// then fails as too small. A step that lands within a few units is taken as the end.
pub fn land_step(stop: f64, time: f64, proposed: f64) -> f64 {
    let margin = LANDING_ULPS * stop.abs() * f64::EPSILON;
    let target = stop - margin;
    if time + proposed <= stop - 1e-9 * stop.abs() || target <= time {
        return proposed;
    }
    target - time
}

/// Stop time of a `tran` analysis, as its second argument.
pub fn tran_stop(analysis: &str) -> Result<Option<f64>> {
    let mut words = analysis.split_whitespace();
    if !words.next().is_some_and(|word| word.eq_ignore_ascii_case("tran")) {
        return Ok(None);
    }
    let stop = words.nth(1).ok_or_else(|| anyhow!("`{analysis}` has no stop time"))?;
    let value = crate::kit::netlist::spice_number(stop).with_context(|| format!("stop time of `{analysis}`"))?;
    if !(value.is_finite() && value > 0.0) {
        bail!("stop time of `{analysis}` is {value}, not a positive time");
    }
    Ok(Some(value))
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

// ngspice offers the next time step here before it takes it, and at the end of each step;
// the schedule may only shorten it
extern "C" fn on_sync(
    time: f64,
    delta: *mut f64,
    _old_delta: f64,
    _redo: c_int,
    _id: c_int,
    _location: c_int,
    _user: *mut c_void,
) -> c_int {
    if delta.is_null() {
        return 0;
    }
    let plan = plan();
    let mut step = unsafe { *delta };
    if !plan.windows.is_empty() {
        step = limit_step(&plan.windows, time, step);
    }
    if let Some(stop) = plan.stop {
        step = land_step(stop, time, step);
    }
    unsafe { *delta = step };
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

/// The compatibility mode that the kit's spinit for libs.tech/combined sets, and that the kit asks to be used as
/// .spiceinit. ngspice takes the mode when it reads a deck, so a session sets it before its first `source`, and an
/// `ngspice -b` run reads it from the `.spiceinit` that `write_spiceinit` puts in its folder. tests/session.rs
/// holds it to the kit's file.
pub const MODE: &str = "set ngbehavior=hsa";

/// What ngspice prints when it reads a deck in the kit's mode, and when in none.
pub const MODE_NOTE: &str = "Compatibility modes selected: hs a";
const NO_MODE_NOTE: &str = "No compatibility mode selected";

/// Writes the kit's mode into `.spiceinit` in the folder where `ngspice -b` runs, which ngspice reads before the deck.
pub fn write_spiceinit(folder: &Path) -> Result<()> {
    let path = folder.join(".spiceinit");
    crate::samples::write_atomic(&path, format!("{MODE}\n").as_bytes())
}

/// Fails unless ngspice's output says that it read its deck in the kit's mode.
pub fn check_mode<'a>(lines: impl IntoIterator<Item = &'a str>, place: &str) -> Result<()> {
    let mut found = false;
    for line in lines {
        if line.contains(NO_MODE_NOTE) {
            bail!("{place}: ngspice read the deck in no compatibility mode, not the kit's (`{MODE}`)");
        }
        found |= line.contains(MODE_NOTE);
    }
    if !found {
        bail!("{place}: ngspice did not say \"{MODE_NOTE}\", so the deck was not read in the kit's mode (`{MODE}`)");
    }
    Ok(())
}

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
        let init_sync: InitSyncFn =
            *unsafe { library.get::<InitSyncFn>(b"ngSpice_Init_Sync\0") }.with_context(|| symbol("ngSpice_Init_Sync"))?;
        std::mem::forget(library);
        let status = unsafe { init(on_char, on_status, on_exit, on_data, on_init_data, on_background, std::ptr::null_mut()) };
        if status != 0 {
            bail!("ngSpice_Init of {name} returned {status}");
        }

        // No external sources are used, so only the step callback is registered
        let status = unsafe { init_sync(std::ptr::null(), std::ptr::null(), on_sync, std::ptr::null(), std::ptr::null_mut()) };
        if status != 0 {
            bail!("ngSpice_Init_Sync of {name} returned {status}");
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
        for line in SETTINGS.iter().chain([&MODE]) {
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
            .with_context(|| format!("loading {}", deck.display()))?;
        let recent = lock().recent.clone();
        check_mode(recent.iter().map(String::as_str), &format!("loading {}", deck.display()))
    }

    /// Runs a transient whose step is cut to each window's step inside it.
    pub fn analyse_windowed(&self, analysis: &str, windows: &[StepWindow]) -> Result<Vectors> {
        plan().windows = windows.to_vec();
        let result = self.analyse(analysis);
        plan().windows.clear();
        result
    }

    /// Runs an analysis in the background thread, waits for it to end and destroys its plot.
    pub fn analyse(&self, analysis: &str) -> Result<Vectors> {
        plan().stop = tran_stop(analysis)?;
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

    fn window(start: f64, end: f64, step: f64) -> StepWindow {
        StepWindow { start, end, step }
    }

    #[test]
    fn step_outside_every_window_is_kept() {
        let windows = [window(100.0, 200.0, 1.0)];
        assert_eq!(limit_step(&windows, 0.0, 20.0), 20.0);
        assert_eq!(limit_step(&windows, 80.0, 20.0), 20.0);
        assert_eq!(limit_step(&windows, 200.0, 20.0), 20.0);
        assert_eq!(limit_step(&[], 150.0, 20.0), 20.0);
    }

    #[test]
    fn step_into_a_window_stops_at_its_start() {
        let windows = [window(100.0, 200.0, 1.0)];
        assert_eq!(limit_step(&windows, 85.0, 20.0), 15.0);
        assert_eq!(limit_step(&windows, 80.0 + 1e-9, 20.0), 100.0 - (80.0 + 1e-9));

        // a start closer than the window's step is passed with the window's step
        assert_eq!(limit_step(&windows, 99.5, 20.0), 1.0);
    }

    #[test]
    fn step_inside_a_window_is_its_step_or_less() {
        let windows = [window(100.0, 200.0, 1.0)];
        assert_eq!(limit_step(&windows, 100.0, 20.0), 1.0);
        assert_eq!(limit_step(&windows, 199.9, 20.0), 1.0);
        assert_eq!(limit_step(&windows, 150.0, 0.25), 0.25);
    }

    #[test]
    fn overlapping_windows_take_the_finer_step_in_either_order() {
        let (coarse, fine) = (window(100.0, 300.0, 2.0), window(150.0, 200.0, 0.5));
        for windows in [[coarse, fine], [fine, coarse]] {
            assert_eq!(limit_step(&windows, 120.0, 20.0), 2.0);
            assert_eq!(limit_step(&windows, 149.0, 20.0), 1.0);
            assert_eq!(limit_step(&windows, 160.0, 20.0), 0.5);
            assert_eq!(limit_step(&windows, 250.0, 20.0), 2.0);
        }
    }

    #[test]
    fn step_far_from_the_stop_is_kept() {
        let stop = 4.5962044962737214e-10;
        assert_eq!(land_step(stop, 1e-10, 2e-11), 2e-11);
        assert_eq!(land_step(stop, stop - 3e-11, 2e-11), 2e-11);
    }

    #[test]
    fn step_onto_or_past_the_stop_lands_a_few_units_short() {
        let stop = 4.5962044962737214e-10;
        let unit = stop * f64::EPSILON;
        for (time, proposed) in [(stop - 1e-11, 1e-11), (stop - 1e-11, 3e-11), (stop - 1e-11, 1e-11 - 1e-24)] {
            let landed = time + land_step(stop, time, proposed);
            assert!(landed < stop, "from {time:e} with {proposed:e}: {landed:e}");
            assert!(stop - landed <= 20.0 * unit, "from {time:e} with {proposed:e}: {:e} short", stop - landed);
        }
    }

    #[test]
    fn step_just_short_of_the_landing_zone_is_kept() {
        let stop = 1e-9;
        let time = 5e-10;
        let outside = stop - 2e-9 * stop - time;
        assert_eq!(land_step(stop, time, outside), outside);
        let inside = stop - 0.5e-9 * stop - time;
        assert!(land_step(stop, time, inside) > inside);
    }

    #[test]
    fn time_already_at_the_stop_keeps_the_proposal() {
        let stop = 1e-9;
        assert_eq!(land_step(stop, stop, 1e-12), 1e-12);
    }

    #[test]
    fn stop_time_is_read_from_a_tran_line() {
        assert_eq!(tran_stop("tran 5e-13 4.5962044962737214e-10 0 5e-13").unwrap(), Some(4.5962044962737214e-10));
        assert_eq!(tran_stop("TRAN 1p 2n").unwrap(), Some(2e-9));
        assert_eq!(tran_stop("op").unwrap(), None);
        assert_eq!(tran_stop("dc v1 0 1.8 0.01").unwrap(), None);
        assert!(tran_stop("tran 1p").is_err());
        assert!(tran_stop("tran 1p 2x").is_err());
        assert!(tran_stop("tran 1p -2n").is_err());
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
