// Reference decks of the latch on a hand-written plan

use std::collections::BTreeMap;
use std::path::Path;
use std::time::Instant;

use igrav::config::Config;
use igrav::sigma::{self, deck, ArcPlan, Drive};

const CELL: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const SAMPLES: u32 = 8;

/// Values of one measurement in an arc log, in the order of the transients.
fn printed(log: &str, name: &str) -> Vec<f64> {
    log.lines()
        .filter_map(|line| line.split_once('='))
        .filter(|(left, _)| left.trim().eq_ignore_ascii_case(name))
        .map(|(_, right)| right.split_whitespace().next().unwrap().parse::<f64>().unwrap())
        .collect()
}

// Q must sit on its rail before every measured edge of every sample, which the reader
// checks, and the log shows how far from it.
#[test]
fn latch_arcs_run_at_two_unseen_points() {
    let config = Config::read(Path::new("config/igrav.toml")).unwrap();
    let text = std::fs::read_to_string("tests/cases/sigma/latch_arcs.json").unwrap();
    let arcs: Vec<ArcPlan> = serde_json::from_str(&text).unwrap();
    assert_eq!(arcs[0].drive, Drive::Pulse);
    assert_eq!(arcs[1].drive, Drive::Enable { data: "D".to_string() });
    let plan = sigma::plan_arcs(&config, "tt", CELL, arcs).unwrap();
    let seeds = plan.seeds(1, SAMPLES);
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("sigma-latch");

    // run both arc decks, one ngspice -b each
    let mut rows = Vec::new();
    for (arc, arc_plan) in plan.arcs.iter().enumerate() {
        let started = Instant::now();
        let arc_rows = sigma::run_arc(&plan, arc, &seeds, &folder, false).unwrap();
        let seconds = started.elapsed().as_secs_f64();
        eprintln!(
            "{} at {} points, {SAMPLES} samples: {} rows in {seconds:.1} s, {:.3} s a sample",
            arc_plan.name(),
            arc_plan.points.len(),
            arc_rows.len(),
            seconds / f64::from(SAMPLES)
        );

        // report the distance of Q from its rail before each measured edge
        let log = std::fs::read_to_string(folder.join(format!("arc{arc}.log"))).unwrap();
        for check in deck::start_checks(arc_plan) {
            let values = printed(&log, &check.name);
            assert_eq!(values.len(), arc_plan.points.len() * SAMPLES as usize, "{} in arc{arc}.log", check.name);
            let rail = check.rail * plan.supply;
            let farthest = values.iter().map(|value| (value - rail).abs()).fold(0.0, f64::max);
            eprintln!("  {}: {} transients within {:.3} mV of the {rail} V rail {}", check.name, values.len(), farthest * 1e3, check.when);
        }
        rows.extend(arc_rows);
    }
    sigma::check_complete(&rows, &plan, SAMPLES).unwrap();

    // both enable rows come from a rising SLEEP_B, the data rows from the edge of D that matches Q
    for row in &rows {
        let expected = if row.related_pin == "SLEEP_B" { "rise" } else { row.edge.as_str() };
        assert_eq!(row.related_edge, expected, "{row:?}");
        assert!(row.value > 0.0, "{row:?}");
    }

    // mean and spread of each figure
    let mut figures: BTreeMap<(String, String, String, u64, u64), Vec<f64>> = BTreeMap::new();
    for row in &rows {
        let key = (row.related_pin.clone(), row.quantity.clone(), row.edge.clone(), row.slew.unwrap().to_bits(), row.load.unwrap().to_bits());
        figures.entry(key).or_default().push(row.value);
    }
    for ((related_pin, quantity, edge, slew, load), values) in &figures {
        let mean = values.iter().sum::<f64>() / values.len() as f64;
        let deviation = (values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt();
        eprintln!(
            "  {related_pin} to Q {quantity} {edge} at {:.5} ns, {:.4} fF: mean {:.3} ps, sample deviation {:.3} ps over {}",
            f64::from_bits(*slew) / 1e-9,
            f64::from_bits(*load) / 1e-15,
            mean / 1e-12,
            deviation / 1e-12,
            values.len()
        );
        assert!(deviation > 0.0, "the samples of {related_pin} to Q {quantity} {edge} do not differ");
    }
}
