// Session open and close cycles

use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};

use igrav::cell::deck::sample_commands;
use igrav::cell::measure::{self, Direction};
use igrav::ngspice::Session;

const CYCLES: u32 = 40;
const CHILDREN: u32 = 4;
const CHILD: &str = "IGRAV_SESSION_CYCLES_CHILD";

// Each kit round parses the model library, about 4 s.
const KIT_ROUNDS: u32 = 3;
const KIT_CHILD_ROUNDS: u32 = 1;
const SWITCH: &str = "mc_mm_switch";

/// Crossing time and point count of one RC step, as exact bits.
fn rc_step(session: &Session) -> (u64, usize) {
    session.source(Path::new("tests/cases/session/rc.sp")).unwrap();
    let vectors = session.analyse("tran 2p 2n 0 2p").unwrap();
    let time = vectors.get("time").unwrap();
    let output = vectors.get("out").unwrap();
    let half = measure::crossing(time, output, 0.9, Direction::Rise, 100e-12).unwrap();
    (half.to_bits(), time.len())
}

// Odd cycles close by drop, even cycles by close(), so both ends are exercised.
fn cycles(label: &str) -> (u64, usize) {
    let mut first = None;
    for cycle in 0..CYCLES {
        let session = Session::open().unwrap_or_else(|error| panic!("{label} cycle {cycle}: {error:#}"));
        if cycle == 0 {
            assert!(Session::open().is_err(), "a second live session must be refused");
        }
        let result = rc_step(&session);

        // the plot is destroyed once its vectors are read
        session.take_log();
        session.command("setplot").unwrap();
        let plots: Vec<String> = session.take_log().into_iter().skip_while(|line| !line.starts_with("List of plots")).skip(1).collect();
        assert!(!plots.is_empty(), "{label} cycle {cycle}: setplot listed no plots");
        assert!(plots.iter().all(|line| line.contains("const")), "{label} cycle {cycle}: plots left {plots:?}");

        if cycle % 2 == 0 {
            session.close().unwrap_or_else(|error| panic!("{label} cycle {cycle}: close: {error:#}"));
        } else {
            drop(session);
        }
        let expected = *first.get_or_insert(result);
        assert_eq!(result, expected, "{label} cycle {cycle} differs from cycle 0");
    }
    eprintln!("{label}: {CYCLES} sessions, 50% crossing {:e} s over {} points each time", f64::from_bits(first.unwrap().0), first.unwrap().1);
    first.unwrap()
}

/// The one-nfet deck on the kit's model library, which must be there.
fn kit_deck() -> PathBuf {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let library = Path::new(&pdk_root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(library.is_file(), "the model library {} is missing", library.display());
    let text = std::fs::read_to_string("tests/cases/session/nfet.sp").unwrap();
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("session-cycles-nfet-{}.sp", std::process::id()));
    std::fs::write(&path, text.replace("$PDK_ROOT", &pdk_root)).unwrap();
    path
}

/// Off currents of the nominal nfet and of seed 3, as exact bits.
fn kit_step(session: &Session, deck: &Path) -> (u64, u64) {
    session.source(deck).unwrap();
    let current = |seed| {
        for line in sample_commands(SWITCH, seed) {
            session.command(&line).unwrap();
        }
        session.analyse("op").unwrap().get("vs#branch").unwrap()[0].to_bits()
    };
    (current(None), current(Some(3)))
}

// Rounds that load the kit's model library, where the teardown crash of the first landing happened. Odd rounds close by
// drop, even rounds by close().
fn kit_rounds(label: &str, rounds: u32) -> (u64, u64) {
    let deck = kit_deck();
    let mut first = None;
    for round in 0..rounds {
        let session = Session::open().unwrap_or_else(|error| panic!("{label} kit round {round}: {error:#}"));
        let result = kit_step(&session, &deck);
        if round % 2 == 0 {
            session.close().unwrap_or_else(|error| panic!("{label} kit round {round}: close: {error:#}"));
        } else {
            drop(session);
        }
        let expected = *first.get_or_insert(result);
        assert_eq!(result, expected, "{label} kit round {round} differs from round 0");
    }
    let (nominal, drawn) = first.unwrap();
    assert_ne!(nominal, drawn, "{label}: seed 3 gives the nominal current, so the mismatch switch did nothing");
    eprintln!(
        "{label}: {rounds} sessions on the model library, Ioff {:e} A nominal and {:e} A at seed 3 each time",
        f64::from_bits(nominal),
        f64::from_bits(drawn)
    );
    (nominal, drawn)
}

/// Starts this test again in a child process that runs `mode` alone.
fn child(mode: &str) -> Child {
    Command::new(std::env::current_exe().unwrap())
        .args(["--exact", "sessions_reopen_in_one_process_and_in_workers", "--nocapture", "--test-threads=1"])
        .env(CHILD, mode)
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .expect("cannot start a worker process")
}

/// Waits for a child and returns the result line it printed after `key`.
fn child_result(name: &str, child: Child, key: &str) -> String {
    let output = child.wait_with_output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    if let Some(signal) = output.status.signal() {
        panic!("{name} died on signal {signal}:\n{stderr}");
    }
    assert!(output.status.success(), "{name} failed ({}):\n{stdout}\n{stderr}", output.status);
    // the harness prints the test name on the same line, ahead of the result
    stdout
        .split(key)
        .nth(1)
        .and_then(|rest| rest.lines().next())
        .unwrap_or_else(|| panic!("{name} reported no result:\n{stdout}"))
        .to_string()
}

// One test only: a second test in this binary would run in parallel and find the session taken.
#[test]
fn sessions_reopen_in_one_process_and_in_workers() {
    match std::env::var(CHILD).as_deref() {
        Ok("kit") => {
            let (nominal, drawn) = kit_rounds(&format!("kit worker {}", std::process::id()), KIT_CHILD_ROUNDS);
            println!("kit result {nominal} {drawn}");
            return;
        }
        Ok(_) => {
            let (bits, points) = cycles(&format!("worker {}", std::process::id()));
            println!("cycles result {bits} {points}");
            return;
        }
        Err(_) => {}
    }

    // cycle in this process, on the RC deck and then on the model library
    let own = cycles("test process");
    let own_kit = kit_rounds("test process", KIT_ROUNDS);

    // cycle in worker processes running at once, one of them on the model library
    eprintln!("starting {CHILDREN} worker processes of {CYCLES} cycles each and one of {KIT_CHILD_ROUNDS} kit round");
    let children: Vec<Child> = (0..CHILDREN).map(|_| child("rc")).collect();
    let kit_child = child("kit");
    for (index, child) in children.into_iter().enumerate() {
        let reported = child_result(&format!("worker {index}"), child, "cycles result ");
        assert_eq!(reported, format!("{} {}", own.0, own.1), "worker {index} differs from the test process");
        eprintln!("worker {index}: {CYCLES} cycles, same result as the test process");
    }
    let reported = child_result("kit worker", kit_child, "kit result ");
    assert_eq!(reported, format!("{} {}", own_kit.0, own_kit.1), "the kit worker differs from the test process");
    eprintln!("kit worker: {KIT_CHILD_ROUNDS} round, same currents as the test process");
}
