// Scheduled time step against a fixed 0.5 ps step

use std::path::Path;

use igrav::cell::bench::{Bench, Point, Setup};
use igrav::cell::deck::{self, Stimulus};
use igrav::cell::measure::Edge;
use igrav::config::Config;
use igrav::ngspice::{Session, StepWindow};

const PS: f64 = 1e-12;
const FIXED_STEP: f64 = 0.5e-12;
const CELLS: [&str; 1] = ["sky130_fd_sc_hd__lpflow_clkbufkapwr_1"];

/// Allowed difference from the fixed step: 0.1 ps or 0.1%, the larger.
fn allowed(fixed: f64) -> f64 {
    (1e-3 * fixed.abs()).max(0.1 * PS)
}

fn read_setup(cell: &str) -> Setup {
    let path = Path::new("build/runs").join(format!("cell-tt-{cell}")).join("setup.json");
    let text = std::fs::read_to_string(&path)
        .unwrap_or_else(|error| panic!("{}: {error}; run `make lib` first, which writes it", path.display()));
    serde_json::from_str(&text).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// Fastest slew with largest load, slowest slew with smallest load, and the middle of both axes.
fn fixed_points<'a>(setup: &'a Setup, arc: usize) -> Vec<&'a Point> {
    let (slews, loads) = (&setup.slews, &setup.loads);
    let wanted = [
        (slews[0], loads[loads.len() - 1]),
        (slews[slews.len() - 1], loads[0]),
        (slews[slews.len() / 2], loads[loads.len() / 2]),
    ];
    wanted
        .iter()
        .map(|&(slew, load)| {
            setup
                .points
                .iter()
                .find(|point| point.arc == arc && point.slew == slew && point.load == load)
                .unwrap_or_else(|| panic!("{}: no point at slew {slew:e} s, load {load:e} F", setup.cell))
        })
        .collect()
}

/// Worst difference of delay and transition, and whether every figure is within bounds.
fn compare(label: &str, scheduled: &[Edge; 2], fixed: &[Edge; 2]) -> (f64, bool) {
    let mut worst: f64 = 0.0;
    let mut within = true;
    for (edge, (a, b)) in ["rise input", "fall input"].iter().zip(scheduled.iter().zip(fixed.iter())) {
        for (name, x, y) in [("delay", a.delay, b.delay), ("transition", a.transition, b.transition)] {
            let difference = (x - y).abs();
            worst = worst.max(difference);
            if !(difference <= allowed(y)) {
                eprintln!("  MISS {label} {edge} {name}: scheduled {:.4} ps, fixed {:.4} ps", x / PS, y / PS);
                within = false;
            }
        }
    }
    (worst, within)
}

// One session per process: this file holds a single test.
#[test]
fn scheduled_step_matches_a_fixed_half_picosecond() {
    let config = Config::read(Path::new("config/igrav.toml")).unwrap();
    let session = Session::open().unwrap();
    let mut misses = 0;

    for cell in CELLS {
        let setup = read_setup(cell);
        session.source(&setup.deck).unwrap();
        let mut bench = Bench::new(&session, setup.supply, setup.thresholds, &config.bench);

        // nominal sample and samples 1 to 5 at three points of every arc
        let samples: Vec<(String, Option<u64>)> = std::iter::once(("nominal".to_string(), None))
            .chain(setup.seeds.iter().filter(|(sample, _)| *sample <= 5).map(|(sample, seed)| (format!("sample {sample}"), Some(*seed))))
            .collect();
        assert_eq!(samples.len(), 6, "{cell}: the setup lacks samples 1 to 5");
        for (name, seed) in &samples {
            for line in deck::sample_commands(&setup.switch, *seed) {
                session.command(&line).unwrap();
            }
            for (index, arc) in setup.arcs.iter().enumerate() {
                for point in fixed_points(&setup, index) {
                    let before = bench.counters;
                    let scheduled = bench.sample_edges(arc, point).unwrap();
                    let scheduled_points = bench.counters.time_points - before.time_points;
                    let fixed = bench.edges(arc, point.load, &Stimulus { max_step: FIXED_STEP, ..point.stimulus }).unwrap();
                    let fixed_points = bench.counters.time_points - before.time_points - scheduled_points;
                    let label = format!("{cell} {} {name} at slew {:e} s, load {:e} F", arc.name(), point.slew, point.load);
                    let (worst, within) = compare(&label, &scheduled, &fixed);
                    eprintln!("{label}: worst {:.4} ps, {scheduled_points} time points against {fixed_points}", worst / PS);
                    if !within {
                        misses += 1;
                    }
                }
            }
        }
        eprintln!("{cell}: {} reruns in {} scheduled transients", bench.counters.reruns, bench.counters.transients);

        // put the first edge's window ahead of its ramp: the point must run again on the fine step
        let point = fixed_points(&setup, 0)[1].clone();
        let arc = &setup.arcs[0];
        let mut misplaced = point.clone();
        let ramp = misplaced.schedule.ramps[0];
        misplaced.schedule.edges[0].window = StepWindow { start: ramp.start, end: ramp.start + 2.0 * PS, step: ramp.step };
        misplaced.schedule.edges[0].from_ramp = true;
        for line in deck::sample_commands(&setup.switch, None) {
            session.command(&line).unwrap();
        }
        let reruns = bench.counters.reruns;
        let rerun = bench.sample_edges(arc, &misplaced).unwrap();
        assert_eq!(bench.counters.reruns, reruns + 1, "{cell}: an edge outside its window was not run again");
        let fine = bench.edges(arc, point.load, &point.stimulus).unwrap();
        assert_eq!(rerun, fine, "{cell}: the rerun is not the fine-step run");
        eprintln!("{cell}: an edge outside its window ran again on the fine step");
    }
    assert_eq!(misses, 0, "{misses} comparisons differ from the fixed 0.5 ps step by more than 0.1 ps or 0.1%");

    // rerun the written max_capacitance: the slower edge must reach default_max_transition
    let cell = CELLS[0];
    let setup = read_setup(cell);
    session.source(&setup.deck).unwrap();
    for line in deck::sample_commands(&setup.switch, None) {
        session.command(&line).unwrap();
    }
    let facts = igrav::cell::bench::CellFacts::read(&config, "tt", cell).unwrap();
    let mut bench = Bench::new(&session, setup.supply, setup.thresholds, &config.bench);
    let text = std::fs::read_to_string(format!("liberty/tt/{cell}.lib")).unwrap();
    let group = &text[text.find(&format!("cell (\"{cell}\")")).expect("cell in its committed file")..];
    let line = group.lines().find(|line| line.trim_start().starts_with("max_capacitance")).expect("max_capacitance");
    let written: f64 = line.split(':').nth(1).unwrap().trim().trim_end_matches(';').trim().parse().unwrap();
    let load = written * facts.header.capacitance_scale().unwrap();
    let (_, edges) = bench.nominal_point(&setup.arcs[0], 1.5e-9, load).unwrap();
    let slowest = edges[0].transition.max(edges[1].transition);
    let target = facts.header.default_max_transition * facts.header.time_scale().unwrap();
    eprintln!("{cell}: max_capacitance {:.3} fF, slower edge {:.1} ps against {:.1} ps", load / 1e-15, slowest / PS, target / PS);
    assert!((slowest - target).abs() <= 0.01 * target);
}
