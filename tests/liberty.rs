// Liberty writer on the case samples

use std::path::Path;
use std::sync::OnceLock;

use igrav::kit::header::Header;
use igrav::kit::liberty::{read_cell, CellStructure, Timing};
use igrav::kit::Kit;
use igrav::liberty::{cell_text, header_text, Views};
use igrav::samples::{self, Row};

const CELL: &str = "sky130_fd_sc_hd__lpflow_inputiso0p_1";
const AREA: f64 = 7.5;

/// Reads the tt header and the cell structure once, since the kit file is large.
fn kit() -> &'static (Header, CellStructure) {
    static KIT: OnceLock<(Header, CellStructure)> = OnceLock::new();
    KIT.get_or_init(|| {
        let kit = Kit::open("sky130A").expect("kit sky130A");
        let path = kit.liberty("sky130_fd_sc_hd__tt_025C_1v80.lib");
        let header = Header::read(&path).expect("tt header");
        let structure = read_cell(&path, CELL).expect("cell structure");
        (header, structure)
    })
}

fn case_rows() -> Vec<Row> {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/samples.csv");
    samples::read(&path).expect("case samples")
}

fn write(structure: &CellStructure, rows: &[Row]) -> anyhow::Result<String> {
    cell_text(structure, rows, &kit().0, AREA, Views::Sigma)
}

fn error(structure: &CellStructure, rows: &[Row]) -> String {
    match write(structure, rows) {
        Ok(_) => panic!("the writer accepted a broken case"),
        Err(error) => {
            let message = format!("{error:#}");
            println!("stopped: {message}");
            message
        }
    }
}

/// Values of one table of the timing group related to `related_pin`, as written.
fn table(text: &str, related_pin: &str, name: &str, sigma_type: Option<&str>) -> Vec<Vec<String>> {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let related = format!("related_pin : \"{related_pin}\";");
    let start = lines.iter().position(|line| *line == related).expect("timing group");
    let end =
        lines[start..].iter().position(|line| *line == "timing () {").map_or(lines.len(), |offset| start + offset);

    let opening = format!("{name} (\"igrav_delay\") {{");
    let wanted = sigma_type.map(|kind| format!("sigma_type : \"{kind}\";"));
    let mut index = start;
    while index < end {
        if lines[index] == opening && wanted.as_deref().is_none_or(|line| lines[index + 1] == line) {
            let mut values = Vec::new();
            for line in &lines[index + 1..] {
                if *line == "}" {
                    return values;
                }
                let line = line.trim_start_matches("values (");
                if line.starts_with('"') {
                    let row = line.split('"').nth(1).expect("quoted row");
                    values.push(row.split(", ").map(str::to_string).collect());
                }
            }
        }
        index += 1;
    }
    panic!("no {name} {sigma_type:?} table for {related_pin}");
}

fn timing_mut<'a>(structure: &'a mut CellStructure, related_pin: &str) -> &'a mut Timing {
    let pin = structure.pins.iter_mut().find(|pin| pin.name == "X").expect("pin X");
    pin.timings.iter_mut().find(|timing| timing.related_pin == related_pin).expect("timing")
}

fn is_point(row: &Row, quantity: &str, related_pin: &str, edge: &str, slew: f64, load: f64) -> bool {
    row.quantity == quantity
        && row.related_pin == related_pin
        && row.edge == edge
        && row.slew == Some(slew)
        && row.load == Some(load)
}

#[test]
fn case_cell_is_written() {
    let text = write(&kit().1, &case_rows()).unwrap();
    println!("{CELL}: {} lines", text.lines().count());
    assert!(text.starts_with(&format!("    cell (\"{CELL}\") {{")));
    assert!(text.contains("driver_waveform_rise : \"ramp\";"));

    // Every arc has its four NLDM tables and eight sigma tables
    for name in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
        let nominal = format!("                {name} (\"igrav_delay\") {{");
        let sigma = format!("ocv_sigma_{name} (\"igrav_delay\") {{");
        assert_eq!(text.lines().filter(|line| *line == nominal).count(), 2, "{name}");
        assert_eq!(text.lines().filter(|line| line.trim() == sigma).count(), 4, "ocv_sigma_{name}");
    }
    assert_eq!(text.matches("sigma_type : \"early\";").count(), 8);
    assert_eq!(text.matches("sigma_type : \"late\";").count(), 8);

    // Pin and cell figures in pF and nW
    assert!(text.contains("rise_capacitance : 0.0018000000;"));
    assert!(text.contains("fall_capacitance : 0.0016000000;"));
    assert!(text.contains("capacitance : 0.0017000000;"));
    assert!(text.contains("max_capacitance : 0.1500000000;"));
    assert!(text.contains("cell_leakage_power : 0.0051750000;"));
}

#[test]
fn nominal_in_ns() {
    // 12.3e-12 s under "1ns"
    let text = write(&kit().1, &case_rows()).unwrap();
    assert_eq!(table(&text, "A", "cell_rise", None)[0][0], "0.0123000000");
    assert_eq!(table(&text, "A", "cell_rise", None)[1][2], "0.0729000000");
    assert!(text.contains("index_1 (\"0.0100000000, 0.5000000000\");"));
    assert!(text.contains("index_2 (\"0.0005000000, 0.0050000000, 0.0200000000\");"));
}

#[test]
fn hand_sigma_on_four_samples() {
    // A to X rise at 0.01 ns and 0.5 fF: samples 11.3, 12.1, 12.7 and 13.9 ps, mean 12.5 ps.
    // Early: sqrt((1.2^2 + 0.4^2) / 2) = 0.8944272 ps. Late: sqrt((0.2^2 + 1.4^2) / 2) = 1 ps.
    let text = write(&kit().1, &case_rows()).unwrap();
    assert_eq!(table(&text, "A", "ocv_sigma_cell_rise", Some("early"))[0][0], "0.0008944272");
    assert_eq!(table(&text, "A", "ocv_sigma_cell_rise", Some("late"))[0][0], "0.0010000000");
}

#[test]
fn skew_sets_early_and_late() {
    let text = write(&kit().1, &case_rows()).unwrap();

    // SLEEP to X rise leans low, so early is the larger side: 5 ps scale at the last load
    assert_eq!(table(&text, "SLEEP", "ocv_sigma_cell_rise", Some("early"))[0][2], "0.0050000000");
    assert_eq!(table(&text, "SLEEP", "ocv_sigma_cell_rise", Some("late"))[0][2], "0.0044721360");

    // A to X fall leans high: offsets -0.9, -0.3, 0.5 and 1.5 ps
    assert_eq!(table(&text, "A", "ocv_sigma_cell_fall", Some("early"))[0][0], "0.0008544004");
    assert_eq!(table(&text, "A", "ocv_sigma_cell_fall", Some("late"))[0][0], "0.0009433981");

    // Transitions spread three times wider
    assert_eq!(table(&text, "A", "ocv_sigma_rise_transition", Some("late"))[0][0], "0.0030000000");
    assert_eq!(table(&text, "SLEEP", "ocv_sigma_fall_transition", Some("late"))[0][0], "0.0025632011");
}

#[test]
fn wrong_function_stops_the_writer() {
    let mut structure = kit().1.clone();
    let pin = structure.pins.iter_mut().find(|pin| pin.name == "X").unwrap();
    pin.function = Some("(SLEEP&A)".to_string());
    let message = error(&structure, &case_rows());
    assert!(message.contains(CELL) && message.contains("pin X") && message.contains("vector"));

    structure.pins.iter_mut().find(|pin| pin.name == "X").unwrap().function = Some("(A|SLEEP)".to_string());
    error(&structure, &case_rows());
}

#[test]
fn level_thresholds() {
    // 90% and 10% of 1.8 V are 1.62 V and 0.18 V
    for (vector, value, accepted) in
        [("A&!SLEEP", 1.6201, true), ("A&!SLEEP", 1.6199, false), ("A&SLEEP", 0.1799, true), ("A&SLEEP", 0.1801, false)]
    {
        let mut rows = case_rows();
        let row = rows.iter_mut().find(|row| row.quantity == "level" && row.when == vector).unwrap();
        row.value = value;
        assert_eq!(write(&kit().1, &rows).is_ok(), accepted, "{vector} at {value} V");
    }
}

#[test]
fn missing_level_vector_fails() {
    let rows: Vec<Row> =
        case_rows().into_iter().filter(|row| !(row.quantity == "level" && row.when == "A&SLEEP")).collect();
    assert!(error(&kit().1, &rows).contains("3 of 4"));
}

#[test]
fn wrong_sense_stops_the_writer() {
    let mut structure = kit().1.clone();
    timing_mut(&mut structure, "A").timing_sense = Some("negative_unate".to_string());
    assert!(error(&structure, &case_rows()).contains("negative_unate"));

    let mut structure = kit().1.clone();
    timing_mut(&mut structure, "SLEEP").timing_sense = Some("positive_unate".to_string());
    assert!(error(&structure, &case_rows()).contains("positive_unate"));

    let mut structure = kit().1.clone();
    timing_mut(&mut structure, "A").timing_type = "rising_edge".to_string();
    assert!(error(&structure, &case_rows()).contains("rising_edge"));
}

#[test]
fn both_input_edges_fail() {
    // A non_unate arc with X rise from both edges of A would need a worst of the two
    let mut structure = kit().1.clone();
    timing_mut(&mut structure, "A").timing_sense = Some("non_unate".to_string());
    let mut rows = case_rows();
    let extra: Vec<Row> = rows
        .iter()
        .filter(|row| row.related_pin == "A" && row.edge == "rise")
        .map(|row| Row { related_edge: "fall".to_string(), ..row.clone() })
        .collect();
    rows.extend(extra);
    assert!(error(&structure, &rows).contains("both edges"));
}

#[test]
fn missing_rows_stop_the_writer() {
    for (quantity, sample) in [("delay", 3), ("transition", 1), ("delay", 0)] {
        let rows: Vec<Row> = case_rows()
            .into_iter()
            .filter(|row| !(is_point(row, quantity, "SLEEP", "fall", 5e-10, 5e-15) && row.sample == sample))
            .collect();
        let message = error(&kit().1, &rows);
        assert!(message.contains(&format!("sample {sample}")) && message.contains(quantity));
    }

    // A whole arc
    let rows: Vec<Row> = case_rows().into_iter().filter(|row| row.related_pin != "SLEEP").collect();
    assert!(error(&kit().1, &rows).contains("timing from SLEEP"));
}

#[test]
fn missing_static_figures_stop_the_writer() {
    type Selection = fn(&Row) -> bool;
    let cases: [(&str, Selection); 4] = [
        ("capacitance", |row| row.quantity == "capacitance" && row.pin == "SLEEP" && row.edge == "fall"),
        ("leakage", |row| row.quantity == "leakage" && row.when == "SLEEP&A"),
        ("max_load", |row| row.quantity == "max_load"),
        ("level", |row| row.quantity == "level"),
    ];
    for (name, drop) in cases {
        let rows: Vec<Row> = case_rows().into_iter().filter(|row| !drop(row)).collect();
        let message = error(&kit().1, &rows);
        assert!(message.contains(CELL), "{name}: {message}");
    }
}

#[test]
fn garbled_rows_stop_the_writer() {
    let edits: [fn(&mut Vec<Row>); 7] = [
        |rows| rows[0].pin = "Y".to_string(),
        |rows| rows[0].edge = "up".to_string(),
        |rows| rows[0].slew = None,
        |rows| rows.push(rows[5].clone()),
        |rows| rows.iter_mut().filter(|row| row.quantity == "capacitance").for_each(|row| row.value = -1e-15),
        |rows| rows.iter_mut().filter(|row| row.quantity == "leakage").for_each(|row| row.when = "A|SLEEP".to_string()),
        |rows| rows.iter_mut().filter(|row| row.quantity == "max_load").for_each(|row| row.sample = 2),
    ];
    for edit in edits {
        let mut rows = case_rows();
        edit(&mut rows);
        error(&kit().1, &rows);
    }
}

#[test]
fn stray_rows_stop_the_writer() {
    let mut rows = case_rows();
    let extra: Vec<Row> = rows
        .iter()
        .filter(|row| row.related_pin == "A")
        .map(|row| Row { when: "!SLEEP".to_string(), ..row.clone() })
        .collect();
    rows.extend(extra);
    assert!(error(&kit().1, &rows).contains("belongs to no timing"));
}

#[test]
fn two_samples_a_side() {
    // Samples 11.3, 12.1, 12.0 and 13.9 ps: three below the mean of 12.325 ps and one above
    let mut rows = case_rows();
    for row in rows.iter_mut() {
        if is_point(row, "delay", "A", "rise", 1e-11, 5e-16) && row.sample == 3 {
            row.value = 12.0e-12;
        }
    }
    let message = error(&kit().1, &rows);
    assert!(message.contains("3 samples below and 1 above"));

    // The case itself has exactly two on each side everywhere
    assert!(write(&kit().1, &case_rows()).is_ok());
}

#[test]
fn identical_samples_give_zero_sigma() {
    // every sample at its nominal value, as with no mismatch drawn
    eprintln!("identical samples are written as zero sigma, not refused");
    let mut rows = case_rows();
    let nominal: std::collections::HashMap<_, f64> = rows
        .iter()
        .filter(|row| row.sample == 0 && row.slew.is_some())
        .map(|row| ((row.quantity.clone(), row.related_pin.clone(), row.edge.clone(), row.slew.map(f64::to_bits), row.load.map(f64::to_bits)), row.value))
        .collect();
    for row in rows.iter_mut().filter(|row| row.sample > 0 && row.slew.is_some()) {
        row.value = nominal[&(row.quantity.clone(), row.related_pin.clone(), row.edge.clone(), row.slew.map(f64::to_bits), row.load.map(f64::to_bits))];
    }
    let text = write(&kit().1, &rows).unwrap();
    for kind in ["early", "late"] {
        let values = table(&text, "A", "ocv_sigma_cell_rise", Some(kind));
        assert!(values.iter().flatten().all(|value| value == "0.0000000000"), "{values:?}");
    }
}

#[test]
fn constraint_timings_without_rows_are_refused() {
    let mut structure = kit().1.clone();
    let pin = structure.pins.iter_mut().find(|pin| pin.name == "A").unwrap();
    pin.timings.push(Timing {
        related_pin: "SLEEP".to_string(),
        timing_sense: None,
        timing_type: "setup_falling".to_string(),
        when: None,
        attributes: Vec::new(),
    });
    assert!(error(&structure, &case_rows()).contains("samples hold no setup_falling rows"));

    // a constraint type that no row is measured for
    let pin = structure.pins.iter_mut().find(|pin| pin.name == "A").unwrap();
    pin.timings.last_mut().unwrap().timing_type = "recovery_rising".to_string();
    assert!(error(&structure, &case_rows()).contains("timing_type recovery_rising is not measured"));
}

#[test]
fn inout_pins_are_refused() {
    let mut structure = kit().1.clone();
    structure.pins.iter_mut().find(|pin| pin.name == "X").unwrap().direction = "inout".to_string();
    assert!(error(&structure, &case_rows()).contains("inout"));
}

#[test]
fn bad_area_fails() {
    assert!(cell_text(&kit().1, &case_rows(), &kit().0, 0.0, Views::Sigma).is_err());
    assert!(cell_text(&kit().1, &case_rows(), &kit().0, f64::NAN, Views::Sigma).is_err());
}

#[test]
fn header_carries_the_kit_values() {
    let header = &kit().0;
    let text = header_text(header, "igrav_lpflow_tt").unwrap();
    println!("header: {} lines", text.lines().count());
    for line in [
        "library (\"igrav_lpflow_tt\") {",
        "    time_unit : \"1ns\";",
        "    leakage_power_unit : \"1nW\";",
        "    capacitive_load_unit (1.0000000000, \"pf\");",
        "    default_max_transition : 1.5000000000;",
        "    default_operating_conditions : \"tt_025C_1v80\";",
        "    voltage_map (\"KAPWR\", 1.8000000000);",
        "    slew_lower_threshold_pct_rise : 20.0000000000;",
        "    slew_derate_from_library : 1.0000000000;",
        "        driver_waveform_name : \"ramp\";",
    ] {
        assert!(text.lines().any(|written| written == line), "{line}");
    }

    // A 1.5 ns ramp takes 2.5 ns for the full swing
    assert!(text.contains("\"0.0000000000, 1.2500000000, 2.5000000000\");"));
    assert!(!text.trim_end().ends_with('}') || text.matches('{').count() > text.matches('}').count());
}

#[test]
fn header_errors() {
    let header = &kit().0;
    assert!(header_text(header, "").is_err());
    assert!(header_text(header, "igrav lpflow").is_err());

    let mut uneven = header.clone();
    uneven.slew_upper_threshold_pct_fall = 70.0;
    assert!(header_text(&uneven, "igrav_lpflow_tt").unwrap_err().to_string().contains("one driver waveform"));

    let mut garbled = header.clone();
    garbled.slew_derate_from_library = 0.0;
    assert!(header_text(&garbled, "igrav_lpflow_tt").unwrap_err().to_string().contains("slew_derate_from_library"));
}

#[test]
fn driver_waveform_follows_the_derate_and_thresholds() {
    // 10% to 60% at derate 0.5: a 1.5 ns slew is 0.75 ns over half the swing, so 1.5 ns in all
    let mut header = kit().0.clone();
    header.slew_derate_from_library = 0.5;
    header.slew_lower_threshold_pct_rise = 10.0;
    header.slew_upper_threshold_pct_rise = 60.0;
    header.slew_lower_threshold_pct_fall = 40.0;
    header.slew_upper_threshold_pct_fall = 90.0;
    let text = header_text(&header, "igrav_lpflow_tt").unwrap();
    let start = text.find("normalized_driver_waveform").unwrap();
    let waveform = &text[start..start + text[start..].find('}').unwrap()];
    println!("{waveform}");
    assert!(waveform.contains("values (\"0.0000000000, 0.0075000000, 0.0150000000\""));
    assert!(waveform.contains("\"0.0000000000, 0.7500000000, 1.5000000000\");"));
}

#[test]
fn nominal_only_file_holds_the_nominal_tables_alone() {
    let structure = &kit().1;
    let full = write(structure, &case_rows()).unwrap();
    let nominal: Vec<Row> = case_rows().into_iter().filter(|row| row.sample == 0).collect();
    let text = cell_text(structure, &nominal, &kit().0, AREA, Views::NominalOnly).unwrap();
    println!("nominal-only file of {} lines against {} with sigma", text.lines().count(), full.lines().count());
    assert!(!text.contains("ocv_sigma"), "a nominal-only file holds a sigma table");
    assert!(full.contains("ocv_sigma_cell_rise"));
    for name in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
        for related_pin in ["A", "SLEEP"] {
            assert_eq!(table(&text, related_pin, name, None), table(&full, related_pin, name, None), "{related_pin} {name}");
        }
    }

    // the rest of the file is the same once the sigma tables are left out
    let without_sigma: Vec<&str> = {
        let mut kept = Vec::new();
        let mut skipping = false;
        for line in full.lines() {
            if line.trim_start().starts_with("ocv_sigma_") {
                skipping = true;
            }
            if !skipping {
                kept.push(line);
            }
            if skipping && line.trim() == "}" {
                skipping = false;
            }
        }
        kept
    };
    assert_eq!(text.lines().collect::<Vec<_>>(), without_sigma);
}

#[test]
fn nominal_only_refuses_a_monte_carlo_and_sigma_needs_one() {
    let structure = &kit().1;
    let message = format!("{:#}", cell_text(structure, &case_rows(), &kit().0, AREA, Views::NominalOnly).unwrap_err());
    println!("stopped: {message}");
    assert!(message.contains("would leave its sigma out"), "{message}");
    let nominal: Vec<Row> = case_rows().into_iter().filter(|row| row.sample == 0).collect();
    assert!(error(structure, &nominal).contains("only the nominal sample"));
}
