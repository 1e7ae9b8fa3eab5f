// Session open and close cycles

use std::os::unix::process::ExitStatusExt;
use std::path::Path;
use std::process::{Command, Stdio};

use igrav::cell::measure::{self, Direction};
use igrav::ngspice::Session;

const CYCLES: u32 = 40;
const CHILDREN: u32 = 4;
const CHILD: &str = "IGRAV_SESSION_CYCLES_CHILD";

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

// One test only: a second test in this binary would run in parallel and find the session taken.
#[test]
fn sessions_reopen_in_one_process_and_in_workers() {
    if std::env::var_os(CHILD).is_some() {
        let (bits, points) = cycles(&format!("worker {}", std::process::id()));
        println!("cycles result {bits} {points}");
        return;
    }

    // cycle in this process
    let own = cycles("test process");

    // cycle in worker processes running at once
    eprintln!("starting {CHILDREN} worker processes of {CYCLES} cycles each");
    let exe = std::env::current_exe().unwrap();
    let children: Vec<_> = (0..CHILDREN)
        .map(|_| {
            Command::new(&exe)
                .args(["--exact", "sessions_reopen_in_one_process_and_in_workers", "--nocapture", "--test-threads=1"])
                .env(CHILD, "1")
                .stdout(Stdio::piped())
                .stderr(Stdio::piped())
                .spawn()
                .expect("cannot start a worker process")
        })
        .collect();
    for (index, child) in children.into_iter().enumerate() {
        let output = child.wait_with_output().unwrap();
        let stdout = String::from_utf8_lossy(&output.stdout);
        let stderr = String::from_utf8_lossy(&output.stderr);
        if let Some(signal) = output.status.signal() {
            panic!("worker {index} died on signal {signal}:\n{stderr}");
        }
        assert!(output.status.success(), "worker {index} failed ({}):\n{stdout}\n{stderr}", output.status);
        // the harness prints the test name on the same line, ahead of the result
        let reported = stdout
            .split("cycles result ")
            .nth(1)
            .and_then(|rest| rest.lines().next())
            .unwrap_or_else(|| panic!("worker {index} reported no result:\n{stdout}"));
        assert_eq!(reported, format!("{} {}", own.0, own.1), "worker {index} differs from the test process");
        eprintln!("worker {index}: {CYCLES} cycles, same result as the test process");
    }
}
