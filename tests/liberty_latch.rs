// Liberty writer on the latch case

use std::path::Path;
use std::sync::OnceLock;

use igrav::kit::header::Header;
use igrav::kit::liberty::{read_cell, CellStructure, Timing};
use igrav::kit::Kit;
use igrav::liberty::{cell_text, Views};
use igrav::samples::{self, Row};

const CELL: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const AREA: f64 = 13.7632;
const AXIS: &str = "0.0100000000, 0.5000000000, 1.5000000000";

/// Reads the tt header and the latch structure once, since the kit file is large.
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
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/latch_samples.csv");
    samples::read(&path).expect("latch case samples")
}

fn write(structure: &CellStructure, rows: &[Row]) -> anyhow::Result<String> {
    cell_text(structure, rows, &kit().0, AREA, Views::Sigma)
}

fn error(structure: &CellStructure, rows: &[Row]) -> String {
    match write(structure, rows) {
        Ok(_) => panic!("the writer accepted a broken latch case"),
        Err(error) => {
            let message = format!("{error:#}");
            println!("stopped: {message}");
            message
        }
    }
}

/// The lines from `start` to the brace that closes the group opened there.
fn block<'a>(lines: &[&'a str], start: usize) -> Vec<&'a str> {
    let mut depth = 0;
    for (offset, line) in lines[start..].iter().enumerate() {
        depth += line.matches('{').count();
        depth -= line.matches('}').count();
        if depth == 0 {
            return lines[start..=start + offset].to_vec();
        }
    }
    panic!("group {} is not closed", lines[start]);
}

/// The lines of the group that opens with `opening`, trimmed.
fn group<'a>(text: &'a str, opening: &str) -> Vec<&'a str> {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let start = lines.iter().position(|line| *line == opening).unwrap_or_else(|| panic!("no group {opening}"));
    block(&lines, start)
}

/// The one timing group of `pin` with this related pin and timing type.
fn timing<'a>(text: &'a str, pin: &str, related_pin: &str, timing_type: &str) -> Vec<&'a str> {
    let pin_group = group(text, &format!("pin (\"{pin}\") {{"));
    let related = format!("related_pin : \"{related_pin}\";");
    let kind = format!("timing_type : \"{timing_type}\";");
    let mut found: Vec<Vec<&str>> = (0..pin_group.len())
        .filter(|&index| pin_group[index] == "timing () {")
        .map(|index| block(&pin_group, index))
        .filter(|lines| lines.contains(&related.as_str()) && lines.contains(&kind.as_str()))
        .collect();
    assert_eq!(found.len(), 1, "pin {pin}: {timing_type} from {related_pin}");
    found.remove(0)
}

/// Values of one table of a timing group, with its index lines.
fn table(timing: &[&str], opening: &str, sigma_type: Option<&str>) -> (Vec<String>, Vec<Vec<String>>) {
    let wanted = sigma_type.map(|kind| format!("sigma_type : \"{kind}\";"));
    let start = (0..timing.len())
        .find(|&index| timing[index] == opening && wanted.as_deref().is_none_or(|line| timing[index + 1] == line))
        .unwrap_or_else(|| panic!("no {opening} {sigma_type:?}"));
    let mut indexes = Vec::new();
    let mut values = Vec::new();
    for line in &timing[start + 1..] {
        if *line == "}" {
            break;
        }
        if line.starts_with("index_") {
            indexes.push(line.to_string());
            continue;
        }
        let line = line.trim_start_matches("values (");
        if line.starts_with('"') {
            let row = line.split('"').nth(1).expect("quoted row");
            values.push(row.split(", ").map(str::to_string).collect());
        }
    }
    (indexes, values)
}

fn timing_mut<'a>(structure: &'a mut CellStructure, pin: &str, related_pin: &str) -> &'a mut Timing {
    let pin = structure.pins.iter_mut().find(|other| other.name == pin).expect("pin");
    pin.timings.iter_mut().find(|timing| timing.related_pin == related_pin).expect("timing")
}

#[test]
fn latch_cell_is_written() {
    let text = write(&kit().1, &case_rows()).unwrap();
    println!("{CELL}: {} lines", text.lines().count());
    assert!(text.starts_with(&format!("    cell (\"{CELL}\") {{")));

    // Carried cell attributes, supplies and the latch
    for line in [
        "cell_footprint : \"sky130_fd_sc_hd__inputisolatch\";",
        "is_isolation_cell : \"true\";",
        "latch (\"IQ\", \"IQ_N\") {",
        "data_in : \"D\";",
        "enable : \"SLEEP_B\";",
    ] {
        assert!(text.lines().any(|written| written.trim() == line), "{line}");
    }
    assert_eq!(text.matches("pg_pin (").count(), 4);

    // Leakage in the kit's order, and their mean of 41.5 pW / 6 in nW
    let states: Vec<&str> = text.lines().filter_map(|line| line.trim().strip_prefix("when : ")).collect();
    assert_eq!(
        states,
        [
            "\"D&SLEEP_B&Q\";",
            "\"!D&!SLEEP_B&!Q\";",
            "\"!D&SLEEP_B&!Q\";",
            "\"D&!SLEEP_B&Q\";",
            "\"D&!SLEEP_B&!Q\";",
            "\"!D&!SLEEP_B&Q\";"
        ]
    );
    assert!(text.contains("cell_leakage_power : 0.0069166667;"));
    assert!(text.contains("            value : 0.0041000000;"));

    // Pins with their figures in pF and the kit's attributes
    let data = group(&text, "pin (\"D\") {");
    for line in ["capacitance : 0.0016500000;", "rise_capacitance : 0.0017000000;", "fall_capacitance : 0.0016000000;", "clock : \"false\";", "isolation_cell_data_pin : \"true\";"] {
        assert!(data.contains(&line), "D {line}");
    }
    let enable = group(&text, "pin (\"SLEEP_B\") {");
    for line in ["capacitance : 0.0016500000;", "rise_capacitance : 0.0017500000;", "fall_capacitance : 0.0015500000;", "clock : \"true\";", "isolation_cell_enable_pin : \"true\";"] {
        assert!(enable.contains(&line), "SLEEP_B {line}");
    }
    let output = group(&text, "pin (\"Q\") {");
    for line in ["function : \"IQ\";", "max_capacitance : 0.1600000000;", "power_down_function : \"(!VPWR+VGND)\";"] {
        assert!(output.contains(&line), "Q {line}");
    }

    // Both delay arcs with the kit's sense and type, and twelve tables each
    for (related_pin, sense, timing_type) in [("D", "positive_unate", "combinational"), ("SLEEP_B", "non_unate", "rising_edge")] {
        let arc = timing(&text, "Q", related_pin, timing_type);
        assert!(arc.contains(&format!("timing_sense : \"{sense}\";").as_str()), "{related_pin}");
        for name in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
            let nominal = format!("{name} (\"igrav_delay\") {{");
            let sigma = format!("ocv_sigma_{name} (\"igrav_delay\") {{");
            assert_eq!(arc.iter().filter(|line| **line == nominal).count(), 1, "{related_pin} {name}");
            assert_eq!(arc.iter().filter(|line| **line == sigma).count(), 2, "{related_pin} ocv_sigma_{name}");
        }
        assert_eq!(arc.iter().filter(|line| **line == "sigma_type : \"early\";").count(), 4);
        assert_eq!(arc.iter().filter(|line| **line == "sigma_type : \"late\";").count(), 4);
    }

    // Setup and hold on D, and the pulse on SLEEP_B that carries the kit's related_output_pin
    for timing_type in ["setup_falling", "hold_falling"] {
        let group = timing(&text, "D", "SLEEP_B", timing_type);
        assert!(group.contains(&"rise_constraint (\"igrav_constraint\") {"), "{timing_type}");
        assert!(group.contains(&"fall_constraint (\"igrav_constraint\") {"), "{timing_type}");
        assert!(!group.iter().any(|line| line.starts_with("timing_sense")), "{timing_type}");
    }
    let pulse = timing(&text, "SLEEP_B", "SLEEP_B", "min_pulse_width");
    assert!(pulse.contains(&"related_output_pin : \"Q\";"));
    assert!(pulse.contains(&"rise_constraint (\"igrav_pulse\") {"));
    assert!(!pulse.iter().any(|line| line.starts_with("fall_constraint")));
}

#[test]
fn constraints_in_ns() {
    // setup of D rising at 0.5 ns on SLEEP_B and 1.5 ns on D: 60 + 15 + 2 x 8 = 91 ps
    let text = write(&kit().1, &case_rows()).unwrap();
    let setup = timing(&text, "D", "SLEEP_B", "setup_falling");
    let (indexes, values) = table(&setup, "rise_constraint (\"igrav_constraint\") {", None);
    assert_eq!(indexes, [format!("index_1 (\"{AXIS}\");"), format!("index_2 (\"{AXIS}\");")]);
    assert_eq!(values[1][2], "0.0910000000");
    assert_eq!(table(&setup, "fall_constraint (\"igrav_constraint\") {", None).1[2][0], "0.0740000000");

    // hold may be negative: -40 ps at the first point, -7 ps at the last for D falling
    let hold = timing(&text, "D", "SLEEP_B", "hold_falling");
    assert_eq!(table(&hold, "rise_constraint (\"igrav_constraint\") {", None).1[0][0], "-0.0400000000");
    assert_eq!(table(&hold, "fall_constraint (\"igrav_constraint\") {", None).1[2][2], "-0.0070000000");

    // the pulse table has one axis and one row
    let pulse = timing(&text, "SLEEP_B", "SLEEP_B", "min_pulse_width");
    let (indexes, values) = table(&pulse, "rise_constraint (\"igrav_pulse\") {", None);
    assert_eq!(indexes, [format!("index_1 (\"{AXIS}\");")]);
    assert_eq!(values, [["0.1800000000", "0.2200000000", "0.2600000000"]]);
}

#[test]
fn rising_edge_sigma_on_four_samples() {
    // SLEEP_B to Q rise at 0.01 ns and 0.5 fF: samples 28.4, 29.6, 30.2 and 31.0 ps, mean 29.8 ps.
    // Early: sqrt((1.4^2 + 0.2^2) / 2) = 1 ps. Late: sqrt((0.4^2 + 1.2^2) / 2) = 0.8944272 ps.
    let text = write(&kit().1, &case_rows()).unwrap();
    let arc = timing(&text, "Q", "SLEEP_B", "rising_edge");
    assert_eq!(table(&arc, "cell_rise (\"igrav_delay\") {", None).1[0][0], "0.0300000000");
    assert_eq!(table(&arc, "ocv_sigma_cell_rise (\"igrav_delay\") {", Some("early")).1[0][0], "0.0010000000");
    assert_eq!(table(&arc, "ocv_sigma_cell_rise (\"igrav_delay\") {", Some("late")).1[0][0], "0.0008944272");

    // Q fall from the same rising edge: offsets -1.5, -0.5, 0.3 and 0.9 ps about a mean of -0.2 ps
    assert_eq!(table(&arc, "cell_fall (\"igrav_delay\") {", None).1[0][0], "0.0340000000");
    assert_eq!(table(&arc, "ocv_sigma_cell_fall (\"igrav_delay\") {", Some("early")).1[0][0], "0.0009433981");
    assert_eq!(table(&arc, "ocv_sigma_cell_fall (\"igrav_delay\") {", Some("late")).1[0][0], "0.0008544004");
}

#[test]
fn missing_constraint_rows_fail() {
    // one point of one table
    let rows: Vec<Row> = case_rows()
        .into_iter()
        .filter(|row| {
            !(row.quantity == "hold_falling" && row.edge == "fall" && row.slew == Some(5e-10) && row.constrained_slew == Some(1.5e-9))
        })
        .collect();
    let message = error(&kit().1, &rows);
    assert!(message.contains("hold_falling") && message.contains("no fall constraint row at related slew 5e-10 s, constrained slew 1.5e-9 s"), "{message}");

    // a whole table, and a whole group
    let rows: Vec<Row> = case_rows().into_iter().filter(|row| !(row.quantity == "setup_falling" && row.edge == "rise")).collect();
    assert!(error(&kit().1, &rows).contains("no rise constraint row"));
    for timing_type in ["setup_falling", "hold_falling", "min_pulse_width"] {
        let rows: Vec<Row> = case_rows().into_iter().filter(|row| row.quantity != timing_type).collect();
        assert!(error(&kit().1, &rows).contains(&format!("samples hold no {timing_type} rows")), "{timing_type}");
    }
}

#[test]
fn monte_carlo_constraint_rows_fail() {
    for timing_type in ["setup_falling", "min_pulse_width"] {
        let mut rows = case_rows();
        let nominal = rows.iter().find(|row| row.quantity == timing_type).unwrap().clone();
        rows.push(Row { sample: 2, seed: Some(2), value: nominal.value * 1.01, ..nominal });
        assert!(error(&kit().1, &rows).contains("constraints are taken on the nominal sample alone"), "{timing_type}");
    }
}

#[test]
fn garbled_constraint_rows_fail() {
    type Edit = fn(&mut Row);
    let edits: [(&str, &str, Edit); 8] = [
        ("setup_falling", "no positive constrained pin transition", |row| row.constrained_slew = None),
        ("hold_falling", "no positive constrained pin transition", |row| row.constrained_slew = Some(-1e-11)),
        ("min_pulse_width", "which a pulse width has not", |row| row.constrained_slew = Some(1e-11)),
        ("setup_falling", "has a load", |row| row.load = Some(5e-16)),
        ("setup_falling", "from a fall edge", |row| row.related_edge = "rise".to_string()),
        ("min_pulse_width", "from a rise edge", |row| row.related_edge = "fall".to_string()),
        ("min_pulse_width", "is not positive", |row| row.value = 0.0),
        ("hold_falling", "no positive related pin transition", |row| row.slew = None),
    ];
    for (timing_type, expected, edit) in edits {
        let mut rows = case_rows();
        edit(rows.iter_mut().find(|row| row.quantity == timing_type).unwrap());
        let message = error(&kit().1, &rows);
        assert!(message.contains(expected), "{timing_type}: {message}");
    }

    // a delay row with a constrained transition, a repeated point and a stray low pulse
    let mut rows = case_rows();
    rows[0].constrained_slew = Some(1e-11);
    assert!(error(&kit().1, &rows).contains("only setup and hold rows have"));
    let mut rows = case_rows();
    rows.push(rows.iter().find(|row| row.quantity == "hold_falling").unwrap().clone());
    assert!(error(&kit().1, &rows).contains("is given twice"));
    let mut rows = case_rows();
    let pulse = rows.iter().find(|row| row.quantity == "min_pulse_width").unwrap().clone();
    rows.push(Row { edge: "fall".to_string(), related_edge: "fall".to_string(), ..pulse });
    assert!(error(&kit().1, &rows).contains("belongs to no timing"));
}

#[test]
fn constraints_belong_on_inputs() {
    let mut rows = case_rows();
    rows.iter_mut().find(|row| row.quantity == "setup_falling").unwrap().pin = "Q".to_string();
    assert!(error(&kit().1, &rows).contains("Q is not an input of the cell"));
    let mut rows = case_rows();
    rows.iter_mut().find(|row| row.quantity == "hold_falling").unwrap().related_pin = "Q".to_string();
    assert!(error(&kit().1, &rows).contains("related pin \"Q\" is not an input of the cell"));

    // a kit group on the output, or one with a when, is not written
    let mut structure = kit().1.clone();
    let setup = structure.pins[0].timings.remove(0);
    structure.pins.iter_mut().find(|pin| pin.name == "Q").unwrap().timings.push(setup);
    assert!(error(&structure, &case_rows()).contains("constraints are written on input pins only"));
    let mut structure = kit().1.clone();
    timing_mut(&mut structure, "D", "SLEEP_B").when = Some("Q".to_string());
    assert!(error(&structure, &case_rows()).contains("the kit's when \"Q\" is not measured"));
}

#[test]
fn leakage_states_missing_or_extra_fail() {
    let rows: Vec<Row> =
        case_rows().into_iter().filter(|row| !(row.quantity == "leakage" && row.when == "!D&!SLEEP_B&Q")).collect();
    assert!(error(&kit().1, &rows).contains("leakage state !D&!SLEEP_B&Q has no leakage row"));

    // the open latch cannot hold Q low with D high, so the kit has no such state
    let mut rows = case_rows();
    let leakage = rows.iter().find(|row| row.quantity == "leakage").unwrap().clone();
    rows.push(Row { when: "D&SLEEP_B&!Q".to_string(), ..leakage });
    assert!(error(&kit().1, &rows).contains("leakage state D&SLEEP_B&!Q is not one of the kit's"));
}

#[test]
fn levels_follow_the_stored_state() {
    // Q stored high with the latch closed must settle high
    let mut rows = case_rows();
    rows.iter_mut().find(|row| row.quantity == "level" && row.when == "!D&!SLEEP_B&Q").unwrap().value = 0.0001;
    assert!(error(&kit().1, &rows).contains("vector !D&!SLEEP_B&Q: function IQ gives 1 but the output settles at 0.0001 V"));

    // a stored state that the open latch overwrites
    let mut rows = case_rows();
    let row = rows.iter_mut().find(|row| row.quantity == "level" && row.when == "D&SLEEP_B&Q").unwrap();
    row.when = "D&SLEEP_B&!Q".to_string();
    row.value = 0.0001;
    assert!(error(&kit().1, &rows).contains("the open latch passes D = 1 but the vector holds IQ = 0"));

    // every state of the kit's leakage needs its level, and only once
    let rows: Vec<Row> =
        case_rows().into_iter().filter(|row| !(row.quantity == "level" && row.when == "D&!SLEEP_B&!Q")).collect();
    assert!(error(&kit().1, &rows).contains("state D&!SLEEP_B&!Q of the kit's leakage has no level row"));
    let mut rows = case_rows();
    rows.push(rows.iter().find(|row| row.quantity == "level").unwrap().clone());
    assert!(error(&kit().1, &rows).contains("the vector has two level rows"));

    // a closed latch with no stored state named cannot be checked
    let mut rows = case_rows();
    rows.push(Row { when: "D&!SLEEP_B".to_string(), ..rows.iter().find(|row| row.quantity == "level").unwrap().clone() });
    assert!(error(&kit().1, &rows).contains("keeps the latch closed and names no output"));
}

#[test]
fn enable_arc_edges_must_agree_with_the_kit() {
    // Q fall from a falling SLEEP_B contradicts rising_edge
    let mut rows = case_rows();
    for row in rows.iter_mut().filter(|row| row.related_pin == "SLEEP_B" && row.edge == "fall" && row.slew.is_some()) {
        if row.quantity == "delay" || row.quantity == "transition" {
            row.related_edge = "fall".to_string();
        }
    }
    assert!(error(&kit().1, &rows).contains("rising_edge arc measured"));

    // with the same rows, a combinational non_unate arc would be unate
    let mut structure = kit().1.clone();
    timing_mut(&mut structure, "Q", "SLEEP_B").timing_type = "combinational".to_string();
    assert!(error(&structure, &rows).contains("the kit says non_unate but Q rise and fall were measured from opposite edges"));

    // Q rise and fall both from a rising SLEEP_B pass as non_unate, but not as positive_unate
    let mut structure = kit().1.clone();
    timing_mut(&mut structure, "Q", "SLEEP_B").timing_sense = Some("positive_unate".to_string());
    assert!(error(&structure, &case_rows()).contains("the kit says positive_unate"));

    // D to Q fall from a rising D contradicts positive_unate
    let mut rows = case_rows();
    rows.iter_mut().filter(|row| row.related_pin == "D" && row.edge == "fall").for_each(|row| row.related_edge = "rise".to_string());
    assert!(error(&kit().1, &rows).contains("positive_unate"));
}

#[test]
fn constraints_need_a_latch_enable_for_the_pulse() {
    // the same enable, written so that it is no longer a plain pin
    let mut structure = kit().1.clone();
    if let Some(latch) = structure.latch.as_mut() {
        latch.attributes.iter_mut().filter(|(name, _)| name == "enable").for_each(|(_, value)| *value = "SLEEP_B&SLEEP_B".to_string());
    }
    assert!(error(&structure, &case_rows()).contains("SLEEP_B is not the latch enable \"SLEEP_B&SLEEP_B\""));
}

#[test]
fn nominal_only_file_keeps_the_constraints() {
    let nominal: Vec<Row> = case_rows().into_iter().filter(|row| row.sample == 0).collect();
    let text = cell_text(&kit().1, &nominal, &kit().0, AREA, Views::NominalOnly).unwrap();
    assert!(!text.contains("ocv_sigma"));
    let full = write(&kit().1, &case_rows()).unwrap();
    for timing_type in ["setup_falling", "hold_falling"] {
        assert_eq!(timing(&text, "D", "SLEEP_B", timing_type), timing(&full, "D", "SLEEP_B", timing_type));
    }
    assert_eq!(timing(&text, "SLEEP_B", "SLEEP_B", "min_pulse_width"), timing(&full, "SLEEP_B", "SLEEP_B", "min_pulse_width"));
}
