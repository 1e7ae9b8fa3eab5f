// Session against batch timing

use std::path::Path;
use std::process::Command;
use std::time::Instant;

use anyhow::{bail, Context, Result};

use super::bench::{self, Setup};
use super::deck;
use crate::config::Config;

/// One batch deck per sample: the session deck with the sample's commands in a control block.
/// The control block starts with the session's own settings, so both methods run alike.
pub fn batch_deck(setup: &Setup, deck_text: &str, seed: Option<u64>) -> Result<String> {
    let Some(end) = deck_text.rfind(".end") else {
        bail!("deck {} has no .end line", setup.deck.display());
    };
    let mut text = deck_text[..end].to_string();
    text.push_str(".control\n");
    for line in crate::ngspice::SETTINGS {
        text.push_str(line);
        text.push('\n');
    }
    for line in deck::sample_commands(&setup.switch, seed) {
        text.push_str(&line);
        text.push('\n');
    }
    for point in &setup.points {
        let arc = &setup.arcs[point.arc];
        for line in bench::point_commands(arc, point.load, &point.stimulus, setup.supply)? {
            text.push_str(&line);
            text.push('\n');
        }
        text.push_str(&point.stimulus.tran());
        text.push_str("\ndestroy all\n");
    }
    text.push_str("quit\n.endc\n.end\n");
    Ok(text)
}

/// Times the nominal and the first `count` samples both ways, each on one core.
pub fn compare(config: &Config, setup_path: &Path, count: u32, folder: &Path) -> Result<(f64, f64)> {
    let text = std::fs::read_to_string(setup_path).with_context(|| format!("cannot read {}", setup_path.display()))?;
    let setup: Setup = serde_json::from_str(&text)?;
    let deck_text = std::fs::read_to_string(&setup.deck)?;
    std::fs::create_dir_all(folder)?;
    crate::ngspice::write_spiceinit(folder)?;

    // run the batch decks, the model library read by each, in the kit's mode
    let started = Instant::now();
    let seeds: Vec<Option<u64>> =
        std::iter::once(None).chain(setup.seeds.iter().filter(|(sample, _)| *sample <= count).map(|(_, seed)| Some(*seed))).collect();
    for (index, seed) in seeds.iter().enumerate() {
        let path = folder.join(format!("batch{index}.sp"));
        std::fs::write(&path, batch_deck(&setup, &deck_text, *seed)?)?;
        let output = Command::new("ngspice")
            .arg("-b")
            .arg(format!("batch{index}.sp"))
            .current_dir(folder)
            .output()
            .context("cannot run ngspice -b")?;
        let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        std::fs::write(folder.join(format!("batch{index}.log")), &log)?;
        if !output.status.success() || log.lines().any(crate::ngspice::is_error_line) {
            bail!("batch deck {} failed; see its log", path.display());
        }
        crate::ngspice::check_mode(log.lines(), &format!("batch deck {}", path.display()))?;
        eprintln!("batch deck {index} done");
    }
    let batch = started.elapsed().as_secs_f64();

    // run the same samples in one session, on the stimulus's step throughout as the batch decks are
    let started = Instant::now();
    let session = crate::ngspice::Session::open()?;
    session.source(&setup.deck)?;
    let mut bench = bench::Bench::new(&session, setup.supply, setup.thresholds, &config.bench);
    for seed in &seeds {
        for line in deck::sample_commands(&setup.switch, *seed) {
            session.command(&line)?;
        }
        for point in &setup.points {
            bench.edges(&setup.arcs[point.arc], point.load, &point.stimulus)?;
        }
        eprintln!("session sample with seed {seed:?} done");
    }
    drop(bench);
    session.close()?;
    Ok((started.elapsed().as_secs_f64(), batch))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::bench::{Arc, Point};
    use crate::cell::schedule::{EdgeWindow, Schedule};
    use crate::ngspice::StepWindow;
    use crate::cell::deck::Stimulus;
    use crate::cell::measure::{Direction, Edge};
    use std::path::PathBuf;

    #[test]
    fn samples_without_a_seed_fail_before_a_session_opens() {
        let config = Config::parse(include_str!("../../config/igrav.toml")).unwrap();
        let mut called = false;
        let missing = bench::run_samples(&setup(), &[1, 2], &config, |_, _, _| {
            called = true;
            Ok(())
        });
        assert!(format!("{:#}", missing.unwrap_err()).contains("sample 2 has no seed in the setup"));
        let none = bench::run_samples(&setup(), &[], &config, |_, _, _| Ok(()));
        assert!(format!("{:#}", none.unwrap_err()).contains("no samples to run"));
        assert!(!called);
    }

    fn setup() -> Setup {
        let thresholds = crate::cell::measure::tests::THRESHOLDS;
        let stimulus = Stimulus { start: 20e-12, rise_ramp: 50e-12, fall_ramp: 50e-12, width: 400e-12, stop: 1e-9, max_step: 2e-12, preamble: None };
        let edge = Edge { delay: 30e-12, transition: 40e-12 };
        let window = StepWindow { start: 0.0, end: 1e-9, step: 2e-12 };
        let edge_window = EdgeWindow { window, clearance: 0.0, from_ramp: true };
        let schedule = Schedule { coarse: 20e-12, ramps: [window, window], edges: [edge_window, edge_window] };
        Setup {
            corner: "tt".to_string(),
            cell: "cell".to_string(),
            deck: PathBuf::from("deck.sp"),
            switch: "mc_mm_switch".to_string(),
            supply: 1.8,
            thresholds,
            inputs: vec!["A".to_string()],
            arcs: vec![Arc { related_pin: "A".to_string(), pin: "X".to_string(), side: Vec::new(), output_on_rise: Direction::Rise, drive: Default::default() }],
            slews: vec![30e-12],
            loads: vec![1e-15],
            points: vec![Point { arc: 0, slew: 30e-12, load: 1e-15, stimulus, schedule, nominal: [edge, edge] }],
            seeds: vec![(1, 1)],
        }
    }

    #[test]
    fn batch_deck_sets_one_thread_before_any_analysis() {
        let session_deck = "* bench\n.lib \"models\" tt\nCload x 0 1e-15\n.end\n";
        let text = batch_deck(&setup(), session_deck, Some(7)).unwrap();
        eprintln!("batch deck:\n{text}");
        assert!(text.starts_with("* bench\n.lib \"models\" tt\nCload x 0 1e-15\n.control\n"));
        let control: Vec<&str> = text.lines().skip_while(|line| *line != ".control").skip(1).collect();
        assert_eq!(control[0], "set num_threads=1");
        assert_eq!(control.iter().filter(|line| line.starts_with("set num_threads")).count(), 1);
        assert!(control.contains(&"setseed 7"));
        assert!(control.iter().any(|line| line.starts_with("tran ")));
        assert_eq!(control.last(), Some(&".end"));
    }

    #[test]
    fn batch_deck_refuses_a_deck_without_end() {
        let error = batch_deck(&setup(), "* bench\nCload x 0 1e-15\n", None).unwrap_err();
        assert!(error.to_string().contains("deck.sp"));
    }
}
