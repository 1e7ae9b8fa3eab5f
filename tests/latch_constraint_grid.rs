// Latch constraints on the whole transition grid

use std::path::Path;
use std::time::Instant;

use igrav::cell::bench::{self, Bench, CellFacts};
use igrav::cell::bench::LatchPins;
use igrav::cell::constraints::constraint_rows;
use igrav::cell::deck;
use igrav::cell::measure::Thresholds;
use igrav::config::Config;
use igrav::ngspice::Session;
use igrav::samples;

const CELL: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

// The whole 3 x 3 grid takes minutes, so it runs only when asked for (cargo test -- --ignored).
// It writes the rows to latch-constraint-grid/samples.csv under the target's test folder.
#[test]
#[ignore]
fn constraints_on_the_whole_grid_at_tt() {
    let started = Instant::now();
    let config = Config::read(Path::new("config/igrav.toml")).unwrap();
    let facts = CellFacts::read(&config, "tt", CELL).unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("latch-constraint-grid");
    std::fs::create_dir_all(&folder).unwrap();
    let deck_path = folder.join("deck.sp");
    bench::write_deck(&facts, "tt", Path::new("templates/cell_bench.sp"), &deck_path, config.bench.leakage_gmin).unwrap();

    let session = Session::open().unwrap();
    session.source(&deck_path).unwrap();
    for line in deck::sample_commands(&facts.switch, None) {
        session.command(&line).unwrap();
    }
    let mut bench = Bench::new(&session, facts.header.nom_voltage, Thresholds::from_header(&facts.header), &config.bench);
    let pins = LatchPins::read(&facts.structure, &facts.inputs(), &facts.outputs()[0]).unwrap().expect("the kit gives the cell a latch group");
    let load = config.grid.load_first_ff * 1e-15;
    let rows = constraint_rows(&mut bench, CELL, &pins, &config.constraints, load).unwrap();

    let slews = config.constraints.slews_ns.len();
    assert_eq!(rows.len(), 2 * 2 * slews * slews + slews);

    // no D edge passes both setup and hold, so setup plus hold is positive at every point
    for setup in rows.iter().filter(|row| row.quantity == "setup_falling") {
        let hold = rows
            .iter()
            .find(|row| {
                row.quantity == "hold_falling" && (row.edge.as_str(), row.slew, row.constrained_slew) == (setup.edge.as_str(), setup.slew, setup.constrained_slew)
            })
            .expect("a hold row for every setup row");
        let window = setup.value + hold.value;
        let nanoseconds = |slew: Option<f64>| slew.map_or(f64::NAN, |slew| slew * 1e9);
        eprintln!(
            "D {} at slews {:.3} ns and {:.3} ns: setup plus hold {:.2} ps",
            setup.edge,
            nanoseconds(setup.slew),
            nanoseconds(setup.constrained_slew),
            window * 1e12
        );
        assert!(window > 0.0, "setup {:e} s and hold {:e} s overlap", setup.value, hold.value);
    }
    let table = folder.join("samples.csv");
    samples::write(&table, &rows).unwrap();
    assert_eq!(samples::read(&table).unwrap(), rows);
    let counters = bench.counters;
    eprintln!(
        "{} rows in {}: {} transients, {} time points, {:.1} s simulated, {:.1} s in all",
        rows.len(),
        table.display(),
        counters.transients,
        counters.time_points,
        counters.seconds,
        started.elapsed().as_secs_f64()
    );
}
