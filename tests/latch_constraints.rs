// Latch constraints at one point

use std::path::{Path, PathBuf};
use std::time::Instant;

use igrav::cell::bench::{self, Bench, CellFacts};
use igrav::cell::bench::LatchPins;
use igrav::cell::constraints::{ConstraintBench, Found};
use igrav::cell::deck;
use igrav::cell::measure::{Direction, Thresholds};
use igrav::config::Config;
use igrav::ngspice::Session;

const CELL: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const PS: f64 = 1e-12;

/// Writes the latch's session deck under the test's own folder.
fn latch_deck(config: &Config) -> (CellFacts, PathBuf) {
    let facts = CellFacts::read(config, "tt", CELL).unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("latch-constraints");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("deck.sp");
    bench::write_deck(&facts, "tt", Path::new("templates/cell_bench.sp"), &path, config.bench.leakage_gmin).unwrap();
    (facts, path)
}

fn report(name: &str, found: &Found, seconds: f64) {
    let failing = found.failing.map_or_else(|| "none".to_string(), |failing| format!("{:.3} ps", failing / PS));
    eprintln!("  {name}: {:.3} ps, failing side {failing}, in {seconds:.1} s", found.value / PS);
}

// One session per process: this file holds a single test. It runs 12-step bisections of setup
// and hold of both D edges and of the pulse width at two slews, about 110 transients, 30 s on one core.
#[test]
fn setup_hold_and_pulse_width_at_half_a_nanosecond() {
    let started = Instant::now();
    let config = Config::read(Path::new("config/igrav.toml")).unwrap();
    let (facts, deck_path) = latch_deck(&config);
    let pins = LatchPins::read(&facts.structure, &facts.inputs(), &facts.outputs()[0]).unwrap().expect("the kit gives the cell a latch group");
    let session = Session::open().unwrap();
    session.source(&deck_path).unwrap();
    for line in deck::sample_commands(&facts.switch, None) {
        session.command(&line).unwrap();
    }
    let mut bench = Bench::new(&session, facts.header.nom_voltage, Thresholds::from_header(&facts.header), &config.bench);
    let load = config.grid.load_first_ff * 1e-15;
    let mut constraints = ConstraintBench::new(&mut bench, CELL, &pins, &config.constraints, load);
    let slew = 0.5e-9;
    eprintln!("{CELL} at tt, related and constrained slew 0.5 ns, load {} fF", config.grid.load_first_ff);

    // setup passes at its value and fails with D one resolution later
    let mut setups = Vec::new();
    for edge in [Direction::Rise, Direction::Fall] {
        let reference = constraints.transparent(slew, edge).unwrap();
        eprintln!("  transparent D {} delay {:.3} ps, transition {:.3} ps", edge.name(), reference.delay / PS, reference.transition / PS);
        let begun = Instant::now();
        let setup = constraints.setup(slew, slew, edge).unwrap();
        report(&format!("setup_falling D {}", edge.name()), &setup, begun.elapsed().as_secs_f64());
        let failing = setup.failing.expect("a bisected setup");
        assert!(failing < setup.value, "the failing setup {failing:e} s is not the shorter one");
        assert!(constraints.setup_check(slew, slew, edge, setup.value).unwrap());
        assert!(!constraints.setup_check(slew, slew, edge, failing).unwrap());
        setups.push(setup.value);
    }

    // hold passes at its value and fails with D one resolution earlier, closer to the enable
    for (edge, setup) in [Direction::Rise, Direction::Fall].into_iter().zip(setups) {
        let begun = Instant::now();
        let hold = constraints.hold(slew, slew, edge).unwrap();
        report(&format!("hold_falling D {}", edge.name()), &hold, begun.elapsed().as_secs_f64());
        let failing = hold.failing.expect("a bisected hold");
        assert!(failing < hold.value, "the failing hold {failing:e} s is not the shorter one");
        assert!(constraints.hold_check(slew, slew, edge, hold.value).unwrap());
        assert!(!constraints.hold_check(slew, slew, edge, failing).unwrap());

        // no D edge passes both, so the window between them is open
        eprintln!("    setup plus hold {:.3} ps", (setup + hold.value) / PS);
        assert!(setup + hold.value > 0.0, "setup {setup:e} s and hold {:e} s overlap", hold.value);
    }

    // the pulse passes at its width for both D edges and fails one resolution narrower
    let floor = constraints.pulse_floor(slew).unwrap();
    for new in [true, false] {
        let begun = Instant::now();
        let pulse = constraints.pulse_width_for(slew, new).unwrap();
        report(&format!("min_pulse_width with D {}", if new { "rising" } else { "falling" }), &pulse, begun.elapsed().as_secs_f64());
        assert!(constraints.pulse_check(slew, new, pulse.value).unwrap());
        match pulse.failing {
            Some(failing) => {
                assert!(failing < pulse.value);
                assert!(!constraints.pulse_check(slew, new, failing).unwrap());
            }
            None => {
                eprintln!("    the full-swing floor of {:.3} ps passes, and no narrower pulse has 0.5 ns edges", floor / PS);
                assert_eq!(pulse.value, floor);
            }
        }
    }

    // at the fastest slew the floor fails, so the pulse is bisected
    let fastest = config.constraints.slews_ns[0] * 1e-9;
    for new in [true, false] {
        let begun = Instant::now();
        let pulse = constraints.pulse_width_for(fastest, new).unwrap();
        report(&format!("min_pulse_width at {:.3} ns with D {}", fastest * 1e9, if new { "rising" } else { "falling" }), &pulse, begun.elapsed().as_secs_f64());
        let failing = pulse.failing.expect("a bisected pulse width at the fastest slew");
        assert!(failing < pulse.value);
        assert!(constraints.pulse_check(fastest, new, pulse.value).unwrap());
        assert!(!constraints.pulse_check(fastest, new, failing).unwrap());
    }

    // a width below the full-swing floor is refused
    let message = format!("{:#}", constraints.pulse_check(slew, true, 0.9 * floor).unwrap_err());
    eprintln!("  {message}");
    assert!(message.contains("below"), "{message}");

    let counters = constraints.bench.counters;
    eprintln!(
        "{} transients, {} time points, {:.1} s simulated, {:.1} s in all",
        counters.transients,
        counters.time_points,
        counters.seconds,
        started.elapsed().as_secs_f64()
    );
}
