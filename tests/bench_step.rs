// Time-step rule and maximum load against second runs

use std::path::Path;

use igrav::cell::bench::{self, Bench, CellFacts};
use igrav::cell::deck;
use igrav::cell::measure::Thresholds;
use igrav::config::Config;
use igrav::ngspice::Session;

// One session per process: this file holds a single test.
#[test]
fn step_rule_at_the_slow_small_corner() {
    let cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
    let config = Config::read(Path::new("config/igrav.toml")).unwrap();
    let facts = CellFacts::read(&config, "tt", cell).unwrap();
    let deck_path = std::env::temp_dir().join(format!("igrav-step-{}.sp", std::process::id()));
    bench::write_deck(&facts, "tt", Path::new("templates/cell_bench.sp"), &deck_path, config.bench.leakage_gmin).unwrap();
    let session = Session::open().unwrap();
    session.source(&deck_path).unwrap();
    for line in deck::sample_commands(&facts.switch, None) {
        session.command(&line).unwrap();
    }
    let mut bench = Bench::new(&session, facts.header.nom_voltage, Thresholds::from_header(&facts.header), &config.bench);
    let arc = bench::Arc {
        related_pin: "A".to_string(),
        pin: "X".to_string(),
        side: Vec::new(),
        output_on_rise: igrav::cell::measure::Direction::Rise,
    };

    // compare the rule's step with a fixed 0.5 ps step at 1.5 ns slew and 0.5 fF
    eprintln!("{cell}: A to X at 1.5 ns slew and 0.5 fF, step rule against 0.5 ps");
    let (stimulus, ruled) = bench.nominal_point(&arc, 1.5e-9, 0.5e-15).unwrap();
    let fine = bench.edges(&arc, 0.5e-15, &deck::Stimulus { max_step: 0.5e-12, ..stimulus }).unwrap();
    for (name, a, b) in [
        ("rise delay", ruled[0].delay, fine[0].delay),
        ("rise transition", ruled[0].transition, fine[0].transition),
        ("fall delay", ruled[1].delay, fine[1].delay),
        ("fall transition", ruled[1].transition, fine[1].transition),
    ] {
        eprintln!("  {name}: rule {:.3} ps (step {:.2} ps), fine {:.3} ps", a / 1e-12, stimulus.max_step / 1e-12, b / 1e-12);
        assert!((a - b).abs() <= (0.01 * b.abs()).max(0.2e-12), "{name} moved with the step");
    }

    // rerun the written max_capacitance: the slower edge must reach default_max_transition
    let text = std::fs::read_to_string("liberty/igrav_lpflow_tt.lib").unwrap();
    let group = &text[text.find(&format!("cell (\"{cell}\")")).expect("cell in the Liberty sample")..];
    let line = group.lines().find(|line| line.trim_start().starts_with("max_capacitance")).expect("max_capacitance");
    let written: f64 = line.split(':').nth(1).unwrap().trim().trim_end_matches(';').trim().parse().unwrap();
    let load = written * facts.header.capacitance_scale().unwrap();
    let (_, edges) = bench.nominal_point(&arc, 1.5e-9, load).unwrap();
    let slowest = edges[0].transition.max(edges[1].transition);
    let target = facts.header.default_max_transition * facts.header.time_scale().unwrap();
    eprintln!("  max_capacitance {:.3} fF: slower edge {:.1} ps against {:.1} ps", load / 1e-15, slowest / 1e-12, target / 1e-12);
    assert!((slowest - target).abs() <= 0.01 * target);
    std::fs::remove_file(deck_path).ok();
}
