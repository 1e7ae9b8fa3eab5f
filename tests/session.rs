// Shared-library session against hand values

use std::path::{Path, PathBuf};

use igrav::cell::deck;
use igrav::cell::measure::{self, Direction};
use igrav::ngspice::Session;

fn deck_with_kit(name: &str) -> PathBuf {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let text = std::fs::read_to_string(Path::new("tests/cases/session").join(name)).unwrap();
    let path = std::env::temp_dir().join(format!("igrav-session-{}-{name}", std::process::id()));
    std::fs::write(&path, text.replace("$PDK_ROOT", &pdk_root)).unwrap();
    path
}

// ngspice holds global state, so every session check shares one test and one session.
#[test]
fn session_against_hand_values() {
    let session = Session::open().expect("libngspice");

    // time constant of an RC step
    eprintln!("RC step: 50% at RC ln 2, 20-80% in RC ln 4, charge C V");
    session.source(Path::new("tests/cases/session/rc.sp")).unwrap();
    let vectors = session.analyse("tran 1p 10n 0 2p").unwrap();
    let time = vectors.get("time").unwrap();
    let output = vectors.get("out").unwrap();
    let start = 100e-12 + 0.5e-12;
    let half = measure::crossing(time, output, 0.9, Direction::Rise, start).unwrap() - start;
    let hand = 1e-9 * 2f64.ln();
    eprintln!("  50% after {:.2} ps, hand {:.2} ps", half / 1e-12, hand / 1e-12);
    assert!((half - hand).abs() < 0.005 * hand);
    let low = measure::crossing(time, output, 0.36, Direction::Rise, start).unwrap();
    let high = measure::crossing(time, output, 1.44, Direction::Rise, start).unwrap();
    let hand = 1e-9 * 4f64.ln();
    eprintln!("  20-80% {:.2} ps, hand {:.2} ps", (high - low) / 1e-12, hand / 1e-12);
    assert!((high - low - hand).abs() < 0.005 * hand);
    let current = vectors.get("vin#branch").unwrap();
    // the run ends a few units in the last place short of its stop time, so integrate to its last point
    let end = *time.last().unwrap();
    assert!(10e-9 - end < 1e-20, "the run ended at {end:e} s");
    let charge = -measure::integral(time, current, 0.0, end).unwrap();
    let hand = 1e-12 * 1.8 * (1.0 - (-(end - start) / 1e-9f64).exp());
    eprintln!("  charge {:.4} pC, hand {:.4} pC", charge / 1e-12, hand / 1e-12);
    assert!((charge - hand).abs() < 0.005 * hand);

    // an error line fails the command
    eprintln!("ngspice error lines fail the command");
    assert!(session.command("alter rnothere = 5").is_err());

    // mismatch draws repeat by seed and the nominal sample returns
    eprintln!("mismatch switch: a seed repeats its draw, another seed differs, switch off restores nominal");
    let deck = deck_with_kit("nfet.sp");
    session.source(&deck).unwrap();
    let off_current = |session: &Session, seed: Option<u64>| -> f64 {
        for line in deck::sample_commands("mc_mm_switch", seed) {
            session.command(&line).unwrap();
        }
        let vectors = session.analyse("op").unwrap();
        vectors.get("vs#branch").unwrap()[0]
    };
    let nominal = off_current(&session, None);
    let first = off_current(&session, Some(3));
    let again = off_current(&session, Some(3));
    let other = off_current(&session, Some(4));
    let back = off_current(&session, None);
    eprintln!("  Ioff nominal {nominal:e} A, seed 3 {first:e} and {again:e} A, seed 4 {other:e} A, back {back:e} A");
    assert_eq!(first, again);
    assert_ne!(first, other);
    assert_ne!(first, nominal);
    assert_eq!(back, nominal);
    std::fs::remove_file(deck).ok();

    // both decks' circuits are removed at close
    eprintln!("close removes the circuits of both decks");
    session.close().unwrap();
}

// The mode that sessions and ngspice -b runs set is the one of the kit's spinit for libs.tech/combined.
#[test]
fn mode_is_the_kits() {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let path = Path::new(&pdk_root).join("sky130A/libs.tech/combined/spinit");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let lines: Vec<&str> = text.lines().map(str::trim).filter(|line| line.starts_with("set ngbehavior")).collect();
    assert_eq!(lines, vec![igrav::ngspice::MODE], "{} sets another mode", path.display());
}

// A run whose output says it read the deck in no mode, or says nothing of a mode, fails.
#[test]
fn mode_check_needs_the_kits_note() {
    use igrav::ngspice::{check_mode, MODE_NOTE};
    let good = format!("Circuit: * deck\n{MODE_NOTE}\nDoing analysis at TEMP = 25.000000");
    assert!(check_mode(good.lines(), "good").is_ok());
    let none = "Circuit: * deck\nNote: No compatibility mode selected!\n";
    assert!(check_mode(none.lines(), "none").unwrap_err().to_string().contains("no compatibility mode"));
    let other = "Note: Compatibility modes selected: ps\n";
    assert!(check_mode(other.lines(), "other").is_err());
    assert!(check_mode("".lines(), "empty").is_err());
}
