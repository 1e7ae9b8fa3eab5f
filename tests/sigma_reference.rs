// Reference deck against the bench's samples at one grid point

use std::path::Path;

use igrav::cell::bench::Setup;
use igrav::config::Config;
use igrav::samples;
use igrav::sigma;

// The bench draws with `tt` and the switch set by alterparam, the reference with `tt_mm`. Both must
// give the same mismatch for a seed, which two bench seeds at one grid point show.
#[test]
fn reference_deck_repeats_two_bench_samples() {
    let config = Config::read(Path::new("config/igrav.toml")).unwrap();
    let build = Path::new("build");
    let corner = "tt";
    let cell = config.cells.names.first().expect("config/igrav.toml lists no cell");
    let run = build.join("runs").join(format!("cell-{corner}-{cell}"));
    let text = std::fs::read_to_string(run.join("setup.json"))
        .unwrap_or_else(|error| panic!("{}: {error}; run make lib first", run.join("setup.json").display()));
    let setup: Setup = serde_json::from_str(&text).unwrap();
    let bench = samples::read(&build.join("cells").join(corner).join(cell).join("samples.csv")).unwrap();

    // take the first arc at the middle grid point
    let (slew, load) = (setup.slews[setup.slews.len() / 2], setup.loads[setup.loads.len() / 2]);
    let mut plan = sigma::plan(&config, build, corner, cell).unwrap();
    plan.arcs.truncate(1);
    plan.arcs[0].points = vec![(slew, load)];
    plan.arcs[0].edge_times.truncate(1);
    let seeds = [(1, config.seed(1)), (2, config.seed(2))];
    eprintln!("{cell} {} at slew {slew:e} s, load {load:e} F, bench seeds {seeds:?}", plan.arcs[0].name());
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("sigma-second-simulation");
    let rows = sigma::run_arc(&plan, 0, &seeds, &folder, false).unwrap();

    let mut compared = 0;
    for row in &rows {
        let matching: Vec<&samples::Row> = bench
            .iter()
            .filter(|other| {
                other.sample == row.sample
                    && other.quantity == row.quantity
                    && other.pin == row.pin
                    && other.related_pin == row.related_pin
                    && other.edge == row.edge
                    && other.related_edge == row.related_edge
                    && other.slew == Some(slew)
                    && other.load == Some(load)
            })
            .collect();
        assert_eq!(matching.len(), 1, "samples.csv has {} rows for {row:?}", matching.len());
        let error = row.value / matching[0].value - 1.0;
        eprintln!(
            "  sample {} seed {:?} {} {}: reference {:.4} ps, bench {:.4} ps, {:+.3}%",
            row.sample,
            row.seed,
            row.quantity,
            row.edge,
            row.value / 1e-12,
            matching[0].value / 1e-12,
            error * 100.0
        );
        assert!(error.abs() <= 0.005, "{} {} of sample {} differs by {:.3}%", row.quantity, row.edge, row.sample, error * 100.0);
        compared += 1;
    }
    assert_eq!(compared, 8);

    // the two seeds must draw apart, or the agreement shows nothing
    let first: Vec<f64> = rows.iter().filter(|row| row.sample == 1).map(|row| row.value).collect();
    let second: Vec<f64> = rows.iter().filter(|row| row.sample == 2).map(|row| row.value).collect();
    let apart = first.iter().zip(&second).map(|(a, b)| (a / b - 1.0).abs()).fold(0.0, f64::max);
    eprintln!("  seeds 1 and 2 differ by up to {:.3}%", apart * 100.0);
    assert!(apart > 0.005, "seeds 1 and 2 gave the same figures within 0.5%");
}
