// Side states of the isolation cells on their own DC truth tables

use std::path::Path;

use igrav::cell::bench::{self, Arc, Bench, CellFacts};
use igrav::cell::deck;
use igrav::cell::measure::{Direction, Thresholds};
use igrav::config::Config;
use igrav::ngspice::Session;

const SLEW: f64 = 0.1e-9;
const LOAD: f64 = 5e-15;

/// Finds the side state of A to X from the cell's own truth table, expecting SLEEP low, measures
/// the arc with it, and checks that the bench refuses the arc with SLEEP high.
fn cell_case(config: &Config, cell: &str) {
    let facts = CellFacts::read(config, "tt", cell).unwrap();
    let supply = facts.header.nom_voltage;
    let deck_path = std::env::temp_dir().join(format!("igrav-side-{}-{cell}.sp", std::process::id()));
    bench::write_deck(&facts, "tt", Path::new("templates/cell_bench.sp"), &deck_path, config.bench.leakage_gmin).unwrap();
    let session = Session::open().unwrap();
    session.source(&deck_path).unwrap();
    for line in deck::sample_commands(&facts.switch, None) {
        session.command(&line).unwrap();
    }
    let mut bench = Bench::new(&session, supply, Thresholds::from_header(&facts.header), &config.bench);

    // search the side state on the simulated truth table
    let inputs = facts.inputs();
    let output = facts.outputs()[0].clone();
    let (table, _) = bench::truth_table(&mut bench, cell, &inputs, &output, &facts.supplies().unwrap()).unwrap();
    let arc = bench::find_arc(cell, &inputs, &table, supply, "A", &output).unwrap();
    eprintln!("{cell}: A to {output} found with side {:?}, output {:?} on a rising A", arc.side, arc.output_on_rise);
    assert_eq!(arc.side, vec![("SLEEP".to_string(), 0.0)]);
    assert_eq!(arc.output_on_rise, Direction::Rise);
    let (_, edges) = bench.nominal_point(&arc, SLEW, LOAD).unwrap();
    eprintln!("{cell}: delays {:.2} ps rising and {:.2} ps falling", edges[0].delay / 1e-12, edges[1].delay / 1e-12);
    assert!(edges.iter().all(|edge| edge.delay > 0.0 && edge.transition > 0.0));

    // refuse the other side state
    let wrong = Arc { side: vec![("SLEEP".to_string(), supply)], ..arc };
    let error = format!("{:#}", bench.nominal_point(&wrong, SLEW, LOAD).expect_err("a blocked arc was measured"));
    eprintln!("{cell}: SLEEP at {supply} V refused: {error}");
    assert!(error.contains("no clean edge"), "{error}");

    session.close().unwrap();
    std::fs::remove_file(deck_path).ok();
}

// One live session per process, so the cells run in turn in a single test.
#[test]
fn isolation_cells_pass_a_with_sleep_low_only() {
    let config = Config::read(Path::new("config/igrav.toml")).unwrap();
    cell_case(&config, "sky130_fd_sc_hd__lpflow_isobufsrc_1");
    cell_case(&config, "sky130_fd_sc_hd__lpflow_inputiso1p_1");
}
