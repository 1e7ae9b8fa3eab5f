// Committed cell baseline against the tree and the bench

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;
use std::process::Command;

use igrav::candidate::RunRecord;
use igrav::config::Config;
use igrav::samples::{self, Row};

const BASELINE: &str = "baselines/cells_tt";

fn baseline() -> RunRecord {
    RunRecord::read(Path::new(BASELINE)).unwrap()
}

#[test]
fn committed_digests_equal_the_digest_now() {
    let record = baseline();
    let config = Config::read(Path::new("config/igrav.toml")).unwrap();
    let listed: Vec<&str> = record.cells.iter().map(|cell| cell.cell.as_str()).collect();
    assert_eq!(listed, config.cells.names, "the baseline must hold every configured cell in order");
    assert_eq!((record.name.as_str(), record.corner.as_str()), ("baseline", "tt"));
    assert!(record.options.is_empty() && record.params.is_empty());
    assert_eq!((record.samples, record.first_seed), (config.monte_carlo.samples, config.monte_carlo.first_seed));

    for cell in &record.cells {
        let output = Command::new(env!("CARGO_BIN_EXE_igrav"))
            .args(["digest", "--kind", "baseline", "--corner", "tt", "--cell", &cell.cell])
            .output()
            .unwrap();
        assert!(output.status.success(), "igrav digest: {}", String::from_utf8_lossy(&output.stderr));
        let now = String::from_utf8(output.stdout).unwrap().trim().to_string();
        eprintln!("{}: committed {}, now {now}", cell.cell, cell.inputs_sha256);
        assert_eq!(cell.inputs_sha256, now, "{BASELINE} is stale for {}: run make cell-baseline", cell.cell);
    }
}

#[test]
fn tables_hold_every_sample_once_at_every_point() {
    let record = baseline();
    for cell in &record.cells {
        let path = RunRecord::table(Path::new(BASELINE), &cell.cell);
        let rows = samples::read(&path).unwrap();
        let mut found: BTreeMap<(String, String, u64, u64), BTreeSet<u32>> = BTreeMap::new();
        for row in &rows {
            assert_eq!((row.pin.as_str(), row.related_pin.as_str()), (cell.arc.pin.as_str(), cell.arc.related_pin.as_str()));
            let (slew, load) = (row.slew.unwrap(), row.load.unwrap());
            assert!(cell.arc.points.contains(&(slew, load)), "{}: a row at {slew:e} s, {load:e} F", cell.cell);
            let key = (row.quantity.clone(), row.edge.clone(), slew.to_bits(), load.to_bits());
            assert!(found.entry(key).or_default().insert(row.sample), "{}: sample {} twice", cell.cell, row.sample);
        }
        let mut expected = 0;
        for &(slew, load) in &cell.arc.points {
            for quantity in ["delay", "transition"] {
                for edge in ["rise", "fall"] {
                    let samples = &found[&(quantity.to_string(), edge.to_string(), slew.to_bits(), load.to_bits())];
                    assert!(samples.iter().copied().eq(0..=record.samples), "{} {quantity} {edge} at {slew:e} s, {load:e} F", cell.cell);
                    expected += 1;
                }
            }
        }
        assert_eq!(found.len(), expected, "{}: figures besides the four a point", cell.cell);
        eprintln!("{}: {} rows, samples 0 to {} at {} points", cell.cell, rows.len(), record.samples, cell.arc.points.len());
    }
}

/// Nominal rows at one grid point by quantity, output edge and input edge.
fn nominal_at(rows: &[Row], pin: &str, related_pin: &str, (slew, load): (f64, f64)) -> BTreeMap<(String, String, String), f64> {
    let mut found = BTreeMap::new();
    for row in rows.iter().filter(|row| {
        row.sample == 0
            && (row.quantity == "delay" || row.quantity == "transition")
            && row.pin == pin
            && row.related_pin == related_pin
            && row.slew == Some(slew)
            && row.load == Some(load)
    }) {
        let key = (row.quantity.clone(), row.edge.clone(), row.related_edge.clone());
        assert!(found.insert(key, row.value).is_none(), "two nominal rows of {row:?}");
    }
    found
}

// The bench simulates in the shared library with its own stimulus, step windows and crossings, and the baseline
// in ngspice -b with .measure, so agreement at the grid corners is a second simulation of every nominal figure.
#[test]
fn nominal_figures_agree_with_the_bench_at_the_grid_corners() {
    let record = baseline();
    let config = Config::read(Path::new("config/igrav.toml")).unwrap();

    // take the cells whose tt samples this run holds, as the Python checks do
    let scope: Vec<String> = match std::env::var("IGRAV_SCOPE").as_deref() {
        Ok("all") => config.cells.names.clone(),
        Ok("fresh") | Err(std::env::VarError::NotPresent) => config.fresh_cells("tt").to_vec(),
        other => panic!("IGRAV_SCOPE is {other:?}, where all or fresh is needed"),
    };
    let cells: Vec<_> = record.cells.iter().filter(|cell| scope.contains(&cell.cell)).collect();
    assert!(!cells.is_empty(), "no cell of the baseline is in the scope {scope:?}");
    let mut compared = 0;
    for cell in cells.iter().copied() {
        let bench_path = Path::new("build/cells/tt").join(&cell.cell).join("samples.csv");
        let bench = samples::read(&bench_path).unwrap_or_else(|error| panic!("{error:#}; run make lib first"));
        let ours = samples::read(&RunRecord::table(Path::new(BASELINE), &cell.cell)).unwrap();
        for &point in &cell.arc.points {
            let reference = nominal_at(&ours, &cell.arc.pin, &cell.arc.related_pin, point);
            let simulated = nominal_at(&bench, &cell.arc.pin, &cell.arc.related_pin, point);
            assert_eq!(reference.len(), 4);
            for (key, value) in &reference {
                let other = simulated.get(key).unwrap_or_else(|| panic!("{}: the bench has no nominal {key:?} at {point:?}", cell.cell));
                let allowed = (0.01 * other.abs()).max(0.5e-12);
                eprintln!(
                    "{} {} {} at ({:e}, {:e}): baseline {:.3} ps, bench {:.3} ps, allowed {:.3} ps",
                    cell.cell,
                    key.0,
                    key.1,
                    point.0,
                    point.1,
                    value * 1e12,
                    other * 1e12,
                    allowed * 1e12
                );
                assert!((value - other).abs() <= allowed, "{} {key:?} at {point:?}", cell.cell);
                compared += 1;
            }
        }
    }
    assert_eq!(compared, cells.len() * 16);

    // the inverter's two delays at its largest load differ by more than the bound, so swapped edges would fail above
    let inverter = record.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_1").unwrap();
    let ours = samples::read(&RunRecord::table(Path::new(BASELINE), &inverter.cell)).unwrap();
    let point = inverter.arc.points[1];
    let figures = nominal_at(&ours, &inverter.arc.pin, &inverter.arc.related_pin, point);
    let rise = figures[&("delay".to_string(), "rise".to_string(), "fall".to_string())];
    let fall = figures[&("delay".to_string(), "fall".to_string(), "rise".to_string())];
    eprintln!("inverter at {point:?}: rise delay {:.2} ps, fall delay {:.2} ps", rise * 1e12, fall * 1e12);
    assert!((rise - fall).abs() > 2.0 * (0.01 * rise.max(fall)).max(0.5e-12));
}
