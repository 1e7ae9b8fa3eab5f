// Device sizes from the cell netlists

use std::path::{Path, PathBuf};

use igrav::config::Config;
use igrav::device::Plan;
use igrav::kit::Kit;

fn config() -> Config {
    Config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("config/igrav.toml")).unwrap()
}

fn kit() -> Kit {
    Kit::open("sky130A").unwrap()
}

fn case_netlist() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/devices/plan_cells.spice")
}

fn plan(config: &Config, netlist: &Path) -> anyhow::Result<Plan> {
    Plan::read(config, netlist, &kit().model_library(), "tt")
}

/// Planned sizes as (device, W, L).
fn listed(plan: &Plan) -> Vec<(String, f64, f64)> {
    plan.sizes.iter().map(|size| (size.device.clone(), size.w_um, size.l_um)).collect()
}

fn sizes(rows: &[(&str, f64, f64)]) -> Vec<(String, f64, f64)> {
    rows.iter().map(|(device, w_um, l_um)| (device.to_string(), *w_um, *l_um)).collect()
}

fn refused(config: &Config, netlist: &Path) -> String {
    let message = format!("{:#}", plan(config, netlist).expect_err("the plan was accepted"));
    println!("refused: {message}");
    message
}

#[test]
fn configured_cells_give_the_tt_sizes() {
    let config = config();
    let plan = plan(&config, &kit().cell_spice()).unwrap();
    let built = listed(&plan);
    for (device, w_um, l_um) in &built {
        println!("planned: {device} W {w_um} um L {l_um} um");
    }
    let mut expected = Vec::new();
    for device in ["nfet_01v8", "nfet_01v8_lvt"] {
        expected.extend([0.36, 0.42, 0.52, 0.65].map(|w_um| (device, w_um, 0.15)));
    }
    for device in ["pfet_01v8", "pfet_01v8_hvt"] {
        expected.extend([0.42, 0.55, 0.64, 0.79, 0.84, 1.0].map(|w_um| (device, w_um, 0.15)));
    }
    expected.push(("special_nfet_01v8", 0.36, 0.15));
    assert_eq!(built, sizes(&expected));
    assert!(plan.sizes.iter().all(|size| size.subckt == format!("sky130_fd_pr__{}", size.device)));
}

// ngspice refuses nfet_01v8 and nfet_01v8_lvt at W = 0.36 um when the deck is loaded (tests/device_bins.rs).
#[test]
fn the_latch_brings_its_special_nfet_and_sizes_without_a_card() {
    let mut without = config();
    without.cells.names.retain(|cell| cell != "sky130_fd_sc_hd__lpflow_inputisolatch_1");
    let before = listed(&plan(&without, &kit().cell_spice()).unwrap());
    let after = listed(&plan(&config(), &kit().cell_spice()).unwrap());
    let brought: Vec<&(String, f64, f64)> = after.iter().filter(|size| !before.contains(size)).collect();
    println!("the latch brings {brought:?}");
    for (device, w_um) in [("special_nfet_01v8", 0.36), ("pfet_01v8", 0.55), ("pfet_01v8_hvt", 0.64), ("nfet_01v8", 0.36), ("nfet_01v8_lvt", 0.36)] {
        assert!(brought.contains(&&(device.to_string(), w_um, 0.15)), "{device} W {w_um} um");
    }
    assert_eq!((before.len(), after.len()), (14, 21));
}

#[test]
fn sizes_are_shared_by_polarity_deduplicated_and_ordered() {
    let mut config = config();
    config.cells.names = vec!["case_nand".to_string()];
    let built = listed(&plan(&config, &case_netlist()).unwrap());
    println!("planned {built:?}");
    let expected = sizes(&[
        ("nfet_01v8", 0.42, 0.15),
        ("nfet_01v8", 0.55, 0.18),
        ("nfet_01v8_lvt", 0.42, 0.15),
        ("nfet_01v8_lvt", 0.55, 0.18),
        ("pfet_01v8", 0.64, 0.15),
        ("pfet_01v8_hvt", 0.64, 0.15),
    ]);
    assert_eq!(built, expected);

    // without named kinds each cell device keeps its own kind only
    config.devices.kinds.clear();
    let built = listed(&plan(&config, &case_netlist()).unwrap());
    assert_eq!(built, sizes(&[("nfet_01v8", 0.42, 0.15), ("nfet_01v8", 0.55, 0.18), ("pfet_01v8_hvt", 0.64, 0.15)]));
}

#[test]
fn devices_that_cannot_be_read_name_the_cell_and_device() {
    let mut config = config();
    config.cells.names = vec!["case_foreign".to_string()];
    let message = refused(&config, &case_netlist());
    assert!(message.contains("cell case_foreign device X1") && message.contains("nfet_plain is not a kit device"), "{message}");

    config.cells.names = vec!["case_unknown".to_string()];
    let message = refused(&config, &case_netlist());
    assert!(message.contains("cell case_unknown device X1: the model of sky130_fd_pr__nokit_fet cannot be read"), "{message}");

    config.cells.names = vec!["case_nand".to_string()];
    config.devices.kinds.push("nokit_fet".to_string());
    assert!(refused(&config, &case_netlist()).contains("devices.kinds nokit_fet: the model of sky130_fd_pr__nokit_fet cannot be read"));
}

#[test]
fn a_named_kind_needs_a_cell_of_its_polarity() {
    let mut config = config();
    config.cells.names = vec!["case_pulldown".to_string()];
    assert!(refused(&config, &case_netlist()).contains("devices.kinds pfet_01v8 is a p device, and no configured cell has a p transistor"));
    config.devices.kinds = vec!["nfet_01v8_lvt".to_string()];
    let built = listed(&plan(&config, &case_netlist()).unwrap());
    assert_eq!(built, sizes(&[("nfet_01v8", 0.42, 0.15), ("nfet_01v8_lvt", 0.42, 0.15)]));
}

#[test]
fn a_missing_cell_or_netlist_fails() {
    let mut config = config();
    config.cells.names = vec!["case_nokit".to_string()];
    let message = refused(&config, &case_netlist());
    assert!(message.contains("cell case_nokit") && message.contains("not in the netlist"), "{message}");

    config.cells.names = vec!["case_nand".to_string()];
    let missing = Path::new(env!("CARGO_TARGET_TMPDIR")).join("nokit_cells.spice");
    let message = refused(&config, &missing);
    assert!(message.contains("nokit_cells.spice"), "{message}");
}
