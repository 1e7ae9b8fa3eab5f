// Kit reader tests

use std::path::{Path, PathBuf};
use std::time::Instant;

use igrav::kit::header::Header;
use igrav::kit::lef::cell_size;
use igrav::kit::liberty::read_cell;
use igrav::kit::models::{library_sections, mismatch_switch, section_params};
use igrav::kit::netlist::read_subckt;
use igrav::kit::Kit;

const TT: &str = "sky130_fd_sc_hd__tt_025C_1v80.lib";
const SS: &str = "sky130_fd_sc_hd__ss_100C_1v60.lib";
const FF: &str = "sky130_fd_sc_hd__ff_n40C_1v95.lib";
const CLKBUF: &str = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
const INPUTISO0P: &str = "sky130_fd_sc_hd__lpflow_inputiso0p_1";
const LATCH: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const ABSENT: &str = "sky130_fd_sc_hd__lpflow_nocell_1";

fn kit() -> Kit {
    Kit::open("sky130A").expect("the sky130A kit must be installed under PDK_ROOT")
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/kit")
        .join(name)
}

fn error_text<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("an error was expected"))
}

#[test]
fn tt_header() {
    eprintln!("tt header: units, thresholds, conditions and voltage map");
    let header = Header::read(&kit().liberty(TT)).unwrap();
    assert_eq!(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(header.technology, "cmos");
    assert_eq!(header.delay_model, "table_lookup");
    assert_eq!(header.time_unit, "1ns");
    assert_eq!(header.voltage_unit, "1V");
    assert_eq!(header.current_unit, "1mA");
    assert_eq!(header.leakage_power_unit, "1nW");
    assert_eq!(header.pulling_resistance_unit, "1kohm");
    assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
    assert_eq!(header.default_max_transition, 1.5);
    assert_eq!(header.default_operating_conditions, "tt_025C_1v80");
    assert_eq!(header.operating_conditions.name, "tt_025C_1v80");
    assert_eq!(header.operating_conditions.voltage, 1.8);
    assert_eq!(header.operating_conditions.temperature, 25.0);
    assert_eq!(header.operating_conditions.tree_type, "balanced_tree");
    assert_eq!(header.nom_voltage, 1.8);
    assert_eq!(header.nom_temperature, 25.0);
    assert_eq!(header.nom_process, 1.0);
    assert_eq!(header.slew_derate_from_library, 1.0);
    assert_eq!(header.input_threshold_pct_rise, 50.0);
    assert_eq!(header.output_threshold_pct_fall, 50.0);
    assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);

    eprintln!("tt header: voltage map in file order, KAPWR included");
    let names: Vec<&str> = header
        .voltage_map
        .iter()
        .map(|(name, _)| name.as_str())
        .collect();
    assert_eq!(
        names,
        ["VSS", "KAPWR", "LOWLVPWR", "VGND", "VNB", "VPB", "VPWR", "VPWRIN"]
    );
    assert_eq!(header.voltage("KAPWR").unwrap(), 1.8);
    assert_eq!(header.voltage("VGND").unwrap(), 0.0);
    assert!(error_text(header.voltage("VDDX")).contains("VDDX"));

    eprintln!("tt header: unit scales");
    assert_eq!(header.time_scale().unwrap(), 1e-9);
    assert_eq!(header.capacitance_scale().unwrap(), 1e-12);
    assert_eq!(header.leakage_scale().unwrap(), 1e-9);
}

#[test]
fn ss_and_ff_headers() {
    eprintln!("ss_100C_1v60 header: nom_voltage 1.6, nom_temperature 100");
    let ss = Header::read(&kit().liberty(SS)).unwrap();
    assert_eq!(ss.nom_voltage, 1.6);
    assert_eq!(ss.nom_temperature, 100.0);
    assert_eq!(ss.operating_conditions.temperature, 100.0);
    assert_eq!(ss.voltage("KAPWR").unwrap(), 1.6);

    eprintln!("ff_n40C_1v95 header: nom_voltage 1.95, nom_temperature -40");
    let ff = Header::read(&kit().liberty(FF)).unwrap();
    assert_eq!(ff.nom_voltage, 1.95);
    assert_eq!(ff.nom_temperature, -40.0);
    assert_eq!(ff.operating_conditions.voltage, 1.95);
    assert_eq!(ff.voltage("KAPWR").unwrap(), 1.95);
}

#[test]
fn header_in_other_units() {
    eprintln!("written header in 10ps, ff and pW");
    let header = Header::read(&case("good_header.lib")).unwrap();
    assert_eq!(header.time_scale().unwrap(), 1e-11);
    assert_eq!(header.capacitance_scale().unwrap(), 1e-15);
    assert_eq!(header.leakage_scale().unwrap(), 1e-12);
    assert_eq!(header.voltage_map.len(), 3);
}

#[test]
fn clkbufkapwr_structure() {
    eprintln!("lpflow_clkbufkapwr_1: KAPWR backup_power, X on KAPWR, function (A), one positive_unate arc");
    let cell = read_cell(&kit().liberty(TT), CLKBUF).unwrap();
    assert_eq!(cell.name, CLKBUF);
    let kapwr = cell
        .pg_pins
        .iter()
        .find(|pin| pin.name == "KAPWR")
        .expect("pg_pin KAPWR");
    assert_eq!(kapwr.pg_type, "backup_power");
    assert_eq!(kapwr.voltage_name, "KAPWR");
    let pg_names: Vec<&str> = cell.pg_pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(pg_names, ["KAPWR", "VGND", "VNB", "VPB", "VPWR"]);

    let output = cell.pin("X").unwrap();
    assert_eq!(output.direction, "output");
    assert_eq!(output.function.as_deref(), Some("(A)"));
    assert_eq!(output.attribute("related_power_pin"), Some("KAPWR"));
    assert_eq!(
        output.attribute("power_down_function"),
        Some("(!KAPWR+VGND)")
    );
    assert_eq!(output.timings.len(), 1);
    assert_eq!(output.timings[0].related_pin, "A");
    assert_eq!(
        output.timings[0].timing_sense.as_deref(),
        Some("positive_unate")
    );
    assert_eq!(output.timings[0].timing_type, "combinational");
    assert_eq!(cell.attribute("always_on"), Some("true"));
    assert_eq!(cell.leakage_when, ["A", "!A"]);

    eprintln!("lpflow_clkbufkapwr_1: no number from the kit is carried");
    let input = cell.pin("A").unwrap();
    let carried: Vec<&str> = input
        .attributes
        .iter()
        .map(|(name, _)| name.as_str())
        .collect();
    assert_eq!(
        carried,
        ["clock", "related_ground_pin", "related_power_pin"]
    );
    let cell_names: Vec<&str> = cell
        .attributes
        .iter()
        .map(|(name, _)| name.as_str())
        .collect();
    assert_eq!(cell_names, ["always_on", "cell_footprint"]);
    assert_eq!(cell.inputs().len(), 1);
    assert_eq!(cell.outputs().len(), 1);
    assert!(error_text(cell.pin("Y")).contains("Y"));
}

#[test]
fn inputiso0p_structure() {
    eprintln!("lpflow_inputiso0p_1: two arcs, SLEEP negative_unate, four leakage states");
    let cell = read_cell(&kit().liberty(TT), INPUTISO0P).unwrap();
    let output = cell.pin("X").unwrap();
    assert_eq!(output.function.as_deref(), Some("(!SLEEP&A)"));
    assert_eq!(output.timings.len(), 2);
    let sleep = output
        .timings
        .iter()
        .find(|timing| timing.related_pin == "SLEEP")
        .unwrap();
    assert_eq!(sleep.timing_sense.as_deref(), Some("negative_unate"));
    let data = output
        .timings
        .iter()
        .find(|timing| timing.related_pin == "A")
        .unwrap();
    assert_eq!(data.timing_sense.as_deref(), Some("positive_unate"));
    assert_eq!(
        cell.leakage_when,
        ["!SLEEP&A", "!SLEEP&!A", "SLEEP&A", "SLEEP&!A"]
    );
    assert_eq!(cell.attribute("is_isolation_cell"), Some("true"));
    assert_eq!(
        cell.pin("SLEEP")
            .unwrap()
            .attribute("isolation_cell_enable_pin"),
        Some("true")
    );
    assert_eq!(
        cell.pin("A").unwrap().attribute("isolation_cell_data_pin"),
        Some("true")
    );
    let inputs: Vec<&str> = cell.inputs().iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(inputs, ["A", "SLEEP"]);
}

#[test]
fn inputisolatch_structure() {
    eprintln!("lpflow_inputisolatch_1: latch group, constraint and edge arcs");
    let cell = read_cell(&kit().liberty(TT), LATCH).unwrap();
    let latch = cell.latch.as_ref().expect("latch group");
    assert_eq!(latch.variables, ("IQ".to_string(), "IQ_N".to_string()));
    assert_eq!(
        latch.attributes,
        [
            ("data_in".to_string(), "D".to_string()),
            ("enable".to_string(), "SLEEP_B".to_string())
        ]
    );
    assert_eq!(cell.pin("Q").unwrap().function.as_deref(), Some("IQ"));
    assert_eq!(
        cell.pin("SLEEP_B").unwrap().attribute("clock"),
        Some("true")
    );

    let data_types: Vec<&str> = cell
        .pin("D")
        .unwrap()
        .timings
        .iter()
        .map(|timing| timing.timing_type.as_str())
        .collect();
    assert_eq!(data_types, ["setup_falling", "hold_falling"]);
    let q = cell.pin("Q").unwrap();
    let edge = q
        .timings
        .iter()
        .find(|timing| timing.related_pin == "SLEEP_B")
        .unwrap();
    assert_eq!(edge.timing_type, "rising_edge");
    assert_eq!(edge.timing_sense.as_deref(), Some("non_unate"));
    let pulse = &cell.pin("SLEEP_B").unwrap().timings[0];
    assert_eq!(pulse.timing_type, "min_pulse_width");
    assert_eq!(
        pulse.attributes,
        [("related_output_pin".to_string(), "Q".to_string())]
    );
    assert_eq!(cell.leakage_when.len(), 6);
}

#[test]
fn cell_read_time() {
    eprintln!("one cell from the 12.8 MB tt Liberty within 2 s");
    let start = Instant::now();
    read_cell(&kit().liberty(TT), INPUTISO0P).unwrap();
    let elapsed = start.elapsed();
    eprintln!("read time {elapsed:.2?}");
    if cfg!(not(debug_assertions)) {
        assert!(elapsed.as_secs_f64() < 2.0, "read took {elapsed:.2?}");
    }
}

#[test]
fn cases_of_cell_structure() {
    eprintln!("written cells: default timing_type, whitelist, and refused cells");
    let cells = case("cells.lib");
    let buffer = read_cell(&cells, "plain_buffer").unwrap();
    assert_eq!(
        buffer.pin("X").unwrap().timings[0].timing_type,
        "combinational"
    );
    assert_eq!(buffer.pin("X").unwrap().timings[0].timing_sense, None);
    assert_eq!(
        buffer.attributes,
        [("dont_use".to_string(), "true".to_string())]
    );
    assert!(buffer.pin("A").unwrap().attributes.is_empty());

    let refused = [
        ("flop", "group ff"),
        ("leakage_without_when", "has no when"),
        ("pin_twice", "pin of cell pin_twice A is given twice"),
        ("pin_without_direction", "has no direction"),
        ("pg_pin_without_voltage_name", "has no voltage_name"),
        ("twice", "defined twice"),
    ];
    for (cell, expected) in refused {
        eprintln!("refused cell {cell}");
        let error = error_text(read_cell(&cells, cell));
        assert!(error.contains(expected), "{cell} gave {error}");
    }
}

#[test]
fn netlist_of_the_kit() {
    eprintln!("kit netlists of the lpflow cells read with w and l in um");
    let kit = kit();
    let subckt = read_subckt(&kit.cell_spice(), CLKBUF).unwrap();
    assert_eq!(subckt.devices.len(), 4);
    assert!(subckt.devices.iter().all(|device| device.l_um == 0.15));
    let latch = read_subckt(&kit.cell_spice(), LATCH).unwrap();
    assert_eq!(latch.devices.len(), 16);
    let pass = latch.device("X2").unwrap();
    assert_eq!(pass.model, "sky130_fd_pr__special_nfet_01v8");
    assert_eq!(pass.w_um, 0.36);
}

#[test]
fn mismatch_switch_of_each_corner() {
    eprintln!("mismatch switch for tt, ss and ff");
    let library = kit().model_library();
    for section in ["tt", "ss", "ff"] {
        assert_eq!(
            mismatch_switch(&library, section).unwrap(),
            "mc_mm_switch",
            "{section}"
        );
    }
    let sections = library_sections(&library).unwrap();
    assert!(sections.iter().any(|name| name == "tt_mm"));
    let params = section_params(&library, "tt").unwrap();
    assert!(params.contains(&("mc_mm_switch".to_string(), "0".to_string())));
    assert!(params.iter().all(|(name, _)| *name == name.to_lowercase()));
}

#[test]
fn lef_size_of_clkbufkapwr() {
    eprintln!("LEF size of lpflow_clkbufkapwr_1: width times height is 3.7536 um2");
    let (width, height) = cell_size(&kit().cell_lef(), CLKBUF).unwrap();
    assert!((width * height - 3.7536).abs() < 1e-6, "{width} x {height}");
}

#[test]
fn unknown_kit() {
    eprintln!("kit nokit is refused by name");
    let error = error_text(Kit::open("nokit"));
    assert!(error.contains("nokit"), "{error}");
}

#[test]
fn missing_kit_files() {
    eprintln!("missing Liberty, netlist, model library and LEF name their path");
    let missing = case("no_such_file.lib");
    let shown = missing.display().to_string();
    assert!(error_text(Header::read(&missing)).contains(&shown));
    assert!(error_text(read_cell(&missing, CLKBUF)).contains(&shown));
    assert!(error_text(read_subckt(&missing, CLKBUF)).contains(&shown));
    assert!(error_text(mismatch_switch(&missing, "tt")).contains(&shown));
    assert!(error_text(cell_size(&missing, CLKBUF)).contains(&shown));
}

#[test]
fn garbled_headers() {
    eprintln!("nom_voltage : abc is refused naming nom_voltage");
    let error = error_text(Header::read(&case("garbled_header.lib")));
    assert!(
        error.contains("nom_voltage") && error.contains("abc"),
        "{error}"
    );

    eprintln!("a header without time_unit is refused naming time_unit");
    let error = error_text(Header::read(&case("missing_time_unit.lib")));
    assert!(
        error.contains("time_unit") && error.contains("missing"),
        "{error}"
    );

    eprintln!("an unknown time unit is refused");
    let error = error_text(Header::read(&case("unknown_time_unit.lib")));
    assert!(
        error.contains("time_unit") && error.contains("1fortnight"),
        "{error}"
    );
}

#[test]
fn absent_cell() {
    eprintln!("a cell absent from the Liberty, the netlist and the LEF is named");
    let kit = kit();
    assert!(error_text(read_cell(&kit.liberty(TT), ABSENT)).contains(ABSENT));
    assert!(error_text(read_subckt(&kit.cell_spice(), ABSENT)).contains(ABSENT));
    assert!(error_text(cell_size(&kit.cell_lef(), ABSENT)).contains(ABSENT));
}

#[test]
fn ambiguous_or_missing_switch() {
    eprintln!("two differing params between tt and tt_mm are refused");
    let error = error_text(mismatch_switch(&case("two_switches.lib.spice"), "tt"));
    assert!(
        error.contains("mc_mm_switch") && error.contains("mc_pr_switch"),
        "{error}"
    );

    eprintln!("no differing param is refused");
    let error = error_text(mismatch_switch(&case("no_switch.lib.spice"), "tt"));
    assert!(error.contains("differ in no parameter"), "{error}");

    eprintln!("a missing section is refused naming it");
    let error = error_text(mismatch_switch(&kit().model_library(), "nokit"));
    assert!(
        error.contains("nokit_mm") || error.contains("section nokit"),
        "{error}"
    );
}

#[test]
fn project_cells_at_every_corner() {
    eprintln!("the six project cells read alike at tt, ss and ff");
    let kit = kit();
    let cells = [
        "sky130_fd_sc_hd__lpflow_inputiso0p_1",
        "sky130_fd_sc_hd__lpflow_inputiso1p_1",
        "sky130_fd_sc_hd__lpflow_isobufsrc_1",
        CLKBUF,
        "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
        LATCH,
    ];
    for cell in cells {
        eprintln!("{cell}");
        let typical = read_cell(&kit.liberty(TT), cell).unwrap();
        assert_eq!(read_cell(&kit.liberty(SS), cell).unwrap(), typical, "{cell} at {SS}");

        // The ff file gives no related_output_pin anywhere, so the latch's pulse group lacks it there
        let mut without = typical.clone();
        let carried: usize = without
            .pins
            .iter_mut()
            .flat_map(|pin| pin.timings.iter_mut())
            .map(|timing| std::mem::take(&mut timing.attributes).len())
            .sum();
        assert_eq!(carried, usize::from(cell == LATCH), "{cell}: timing attributes at {TT}");
        assert_eq!(read_cell(&kit.liberty(FF), cell).unwrap(), without, "{cell} at {FF}");
    }
}

#[test]
fn model_library_files_cover_its_folder() {
    let kit = igrav::kit::Kit::open("sky130A").unwrap();
    let library = kit.model_library();
    let files = igrav::kit::models::library_files(&library).unwrap();
    eprintln!("{} files under {}", files.len(), library.parent().unwrap().display());
    assert!(files.contains(&library));
    assert!(files.iter().any(|file| file.ends_with("continuous/models_fet.spice")));
    assert!(files.windows(2).all(|pair| pair[0] < pair[1]));
    assert!(igrav::kit::models::library_files(std::path::Path::new("/nonexistent/nokit/sky130.lib.spice")).is_err());
}
