// libngspice session

use std::collections::HashMap;
use std::ffi::{c_char, c_int, c_void, CStr, CString};
use std::path::Path;
use std::sync::{Arc, Condvar, Mutex};

use anyhow::{anyhow, bail, Context, Result};
use libloading::Library;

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

#[repr(C)]
struct VectorInfo {
    v_name: *const c_char,
    v_type: c_int,
    v_flags: i16,
    v_realdata: *const f64,
    v_compdata: *const c_void,
    v_length: c_int,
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
type VecInfoFn = unsafe extern "C" fn(*const c_char) -> *const VectorInfo;

/// Everything the callbacks write, guarded by one lock.
#[derive(Default)]
struct State {
    log: Vec<String>,
    errors: Vec<String>,
    names: Vec<String>,
    columns: Vec<Vec<f64>>,
    busy: bool,
    exited: Option<i32>,
}

#[derive(Default)]
struct Shared {
    state: Mutex<State>,
    done: Condvar,
}

impl Shared {
    fn lock(&self) -> std::sync::MutexGuard<'_, State> {
        self.state.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
    }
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
        || lower.contains("simulation(s) aborted")
        || lower.contains("fatal")
}

fn text(pointer: *const c_char) -> String {
    if pointer.is_null() {
        return String::new();
    }
    unsafe { CStr::from_ptr(pointer) }.to_string_lossy().into_owned()
}

fn shared<'a>(user: *mut c_void) -> &'a Shared {
    unsafe { &*(user as *const Shared) }
}

extern "C" fn on_char(message: *const c_char, _id: c_int, user: *mut c_void) -> c_int {
    let line = text(message);
    let mut state = shared(user).lock();
    let body = line
        .strip_prefix("stderr ")
        .or_else(|| line.strip_prefix("stdout "))
        .unwrap_or(&line)
        .to_string();
    if is_error_line(&body) {
        state.errors.push(body.clone());
    }
    if state.log.len() < 20000 {
        state.log.push(body);
    }
    0
}

extern "C" fn on_status(_message: *const c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn on_exit(status: c_int, _unload: bool, _quit: bool, _id: c_int, user: *mut c_void) -> c_int {
    let shared = shared(user);
    let mut state = shared.lock();
    state.exited = Some(status);
    state.busy = false;
    shared.done.notify_all();
    0
}

extern "C" fn on_data(values: *const VecValuesAll, _count: c_int, _id: c_int, user: *mut c_void) -> c_int {
    if values.is_null() {
        return 0;
    }
    let mut state = shared(user).lock();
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

extern "C" fn on_init_data(info: *const VecInfoAll, _id: c_int, user: *mut c_void) -> c_int {
    let mut state = shared(user).lock();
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

extern "C" fn on_background(not_running: bool, _id: c_int, user: *mut c_void) -> c_int {
    let shared = shared(user);
    let mut state = shared.lock();
    if not_running {
        state.busy = false;
        shared.done.notify_all();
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

/// One ngspice instance. ngspice keeps global state, so a process holds at most one.
pub struct Session {
    _library: Library,
    command: CommandFn,
    vec_info: VecInfoFn,
    shared: Arc<Shared>,
}

static OPENED: Mutex<bool> = Mutex::new(false);

impl Session {
    /// Opens libngspice by name through the system loader, or from NGSPICE_LIBRARY.
    pub fn open() -> Result<Session> {
        let mut opened = OPENED.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        if *opened {
            bail!("one ngspice session per process: ngspice keeps global state");
        }
        let name = std::env::var("NGSPICE_LIBRARY").unwrap_or_else(|_| "libngspice.so.0".to_string());
        let library = unsafe { Library::new(&name) }
            .or_else(|first| {
                if std::env::var("NGSPICE_LIBRARY").is_err() {
                    unsafe { Library::new("libngspice.so") }
                } else {
                    Err(first)
                }
            })
            .with_context(|| format!("cannot load the ngspice shared library {name} (set NGSPICE_LIBRARY)"))?;
        let init: InitFn = *unsafe { library.get::<InitFn>(b"ngSpice_Init\0") }?;
        let command: CommandFn = *unsafe { library.get::<CommandFn>(b"ngSpice_Command\0") }?;
        let vec_info: VecInfoFn = *unsafe { library.get::<VecInfoFn>(b"ngGet_Vec_Info\0") }?;
        let shared = Arc::new(Shared::default());
        let user = Arc::as_ptr(&shared) as *mut c_void;
        let status = unsafe { init(on_char, on_status, on_exit, on_data, on_init_data, on_background, user) };
        if status != 0 {
            bail!("ngSpice_Init returned {status}");
        }
        *opened = true;
        let session = Session { _library: library, command, vec_info, shared };
        session.command("set num_threads=1")?;
        Ok(session)
    }

    /// Sends one command and fails on any error line it prints.
    pub fn command(&self, line: &str) -> Result<()> {
        self.shared.lock().errors.clear();
        let text = CString::new(line)?;
        let status = unsafe { (self.command)(text.as_ptr()) };
        let state = self.shared.lock();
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

    /// Runs an analysis in the background thread and waits for it to end.
    pub fn analyse(&self, analysis: &str) -> Result<Vectors> {
        {
            let mut state = self.shared.lock();
            state.errors.clear();
            state.names.clear();
            state.columns.clear();
            state.busy = true;
        }
        let text = CString::new(format!("bg_{analysis}"))?;
        let status = unsafe { (self.command)(text.as_ptr()) };
        if status != 0 {
            self.shared.lock().busy = false;
            bail!("ngspice refused `bg_{analysis}` (status {status})");
        }
        let mut state = self.shared.lock();
        while state.busy {
            state = self.shared.done.wait(state).unwrap_or_else(|poisoned| poisoned.into_inner());
        }
        if let Some(code) = state.exited {
            bail!("ngspice exited with status {code} during `{analysis}`");
        }
        if !state.errors.is_empty() {
            bail!("ngspice: `{analysis}`: {}", state.errors.join(" | "));
        }
        let columns: HashMap<String, Vec<f64>> = state
            .names
            .iter()
            .cloned()
            .zip(state.columns.iter().cloned())
            .collect();
        if columns.values().all(|column| column.is_empty()) {
            bail!("ngspice: `{analysis}` delivered no data");
        }
        Ok(Vectors { columns })
    }

    /// Reads a vector of the current plot directly.
    pub fn vector(&self, name: &str) -> Result<Vec<f64>> {
        let text = CString::new(name)?;
        let info = unsafe { (self.vec_info)(text.as_ptr()) };
        if info.is_null() {
            bail!("ngspice has no vector {name}");
        }
        let info = unsafe { &*info };
        if info.v_realdata.is_null() || info.v_length <= 0 {
            bail!("ngspice vector {name} holds no real data");
        }
        Ok(unsafe { std::slice::from_raw_parts(info.v_realdata, info.v_length as usize) }.to_vec())
    }

    /// Output lines so far, for a run log.
    pub fn take_log(&self) -> Vec<String> {
        std::mem::take(&mut self.shared.lock().log)
    }
}
