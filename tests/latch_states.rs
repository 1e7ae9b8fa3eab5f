// Stored states of the latch over the Monte Carlo seeds

use std::path::Path;

use igrav::cell::bench::{self, Arc, Bench, CellFacts, Drive, LatchPins, STATE_HOLD};
use igrav::cell::deck;
use igrav::cell::measure::{Direction, Thresholds};
use igrav::config::Config;
use igrav::ngspice::Session;

const CELL: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const SLEW: f64 = 0.1e-9;
const LOAD: f64 = 5e-15;
const SAMPLES: u32 = 40;
const PS: f64 = 1e-12;

// One live session per process, so everything runs in a single test.
#[test]
fn latch_starts_every_edge_and_state_from_its_intended_output() {
    let config = Config::read(Path::new("config/igrav.toml")).unwrap();
    let facts = CellFacts::read(&config, "tt", CELL).unwrap();
    let supply = facts.header.nom_voltage;
    let deck_path = std::env::temp_dir().join(format!("igrav-latch-{}.sp", std::process::id()));
    bench::write_deck(&facts, "tt", Path::new("templates/cell_bench.sp"), &deck_path, config.bench.leakage_gmin).unwrap();
    let session = Session::open().unwrap();
    session.source(&deck_path).unwrap();
    for line in deck::sample_commands(&facts.switch, None) {
        session.command(&line).unwrap();
    }
    let mut bench = Bench::new(&session, supply, Thresholds::from_header(&facts.header), &config.bench);
    let inputs = facts.inputs();
    let output = facts.outputs()[0].clone();
    let supplies = facts.supplies().unwrap();
    let latch = LatchPins::read(&facts.structure, &inputs, &output).unwrap().expect("the kit gives the cell a latch group");

    // take the nominal states, arcs and stimuli
    let (table, rows) = bench::latch_states(&mut bench, CELL, &inputs, &latch, &output, &supplies, None).unwrap();
    for row in rows.iter().filter(|row| row.quantity == "leakage") {
        eprintln!("nominal state {}: {:.4} pW", row.when, row.value / PS);
    }
    assert_eq!(rows.len(), 12);
    let mut runs = Vec::new();
    for timing in &facts.structure.pin(&output).unwrap().timings {
        let arc = bench::latch_arc(CELL, &inputs, &table, supply, &latch, timing, &output).unwrap();
        let (stimulus, edges) = bench.nominal_point(&arc, SLEW, LOAD).unwrap();
        eprintln!("nominal {}: delays {:.2} ps and {:.2} ps", arc.name(), edges[0].delay / PS, edges[1].delay / PS);
        runs.push((arc, stimulus));
    }
    let drives: Vec<&Drive> = runs.iter().map(|(arc, _)| &arc.drive).collect();
    assert_eq!(drives, [&Drive::Pulse, &Drive::Enable { data: "D".to_string() }]);

    // check that a hold twice as long moves no closed state's power by more than a thousandth
    for (data, stored) in [(false, false), (false, true), (true, false), (true, true)] {
        let (_, power) = bench.closed_state(&latch, data, stored, &output, &supplies, STATE_HOLD).unwrap();
        let (_, longer) = bench.closed_state(&latch, data, stored, &output, &supplies, 2.0 * STATE_HOLD).unwrap();
        let share = (longer - power).abs() / power;
        eprintln!("D {data}, stored {stored}: {:.5} pW after {STATE_HOLD} s, {:.5} pW after twice that, {:.2e} apart", power / PS, longer / PS, share);
        assert!(share <= 1e-3);
    }

    // refuse an enable arc whose first edge leaves the wrong rail
    let (enable, stimulus) = &runs[1];
    let wrong = Arc { output_on_rise: Direction::Fall, ..enable.clone() };
    let error = format!("{:#}", bench.edges(&wrong, LOAD, stimulus).unwrap_err());
    eprintln!("wrong first edge refused: {error}");
    assert!(error.contains("output Q sits at"), "{error}");

    // write the intended output before every edge and in every state, on every seed
    for sample in 1..=SAMPLES {
        let seed = config.seed(sample);
        for line in deck::sample_commands(&facts.switch, Some(seed)) {
            session.command(&line).unwrap();
        }
        let (_, rows) = bench::latch_states(&mut bench, CELL, &inputs, &latch, &output, &supplies, Some(seed))
            .unwrap_or_else(|error| panic!("{error:#}"));
        assert_eq!(rows.len(), 12);
        let mut delays = Vec::new();
        for (arc, stimulus) in &runs {
            let edges = bench.edges(arc, LOAD, stimulus).unwrap_or_else(|error| panic!("{} seed {seed}: {error:#}", arc.name()));
            delays.extend(edges.map(|edge| format!("{:.2}", edge.delay / PS)));
        }
        eprintln!("seed {seed}: six states at their intended Q, delays {} ps", delays.join(", "));
    }
    eprintln!("{} transients, {} time points", bench.counters.transients, bench.counters.time_points);

    drop(bench);
    session.close().unwrap();
    std::fs::remove_file(deck_path).ok();
}
