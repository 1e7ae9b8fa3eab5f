// Session against batch timing

use std::path::Path;
use std::process::Command;
use std::time::Instant;

use anyhow::{bail, Context, Result};

use super::bench::{self, Setup};
use super::deck;
use crate::config::Config;

/// One batch deck per sample: the session deck with the sample's commands in a control block.
pub fn batch_deck(setup: &Setup, deck_text: &str, seed: Option<u64>) -> Result<String> {
    let Some(end) = deck_text.rfind(".end") else {
        bail!("deck {} has no .end line", setup.deck.display());
    };
    let mut text = deck_text[..end].to_string();
    text.push_str(".control\n");
    for line in deck::sample_commands(&setup.switch, seed) {
        text.push_str(&line);
        text.push('\n');
    }
    for point in &setup.points {
        let arc = &setup.arcs[point.arc];
        for line in bench::point_commands(arc, point.load, &point.stimulus, setup.supply) {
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

    // run the batch decks, the model library read by each
    let started = Instant::now();
    let seeds: Vec<Option<u64>> =
        std::iter::once(None).chain(setup.seeds.iter().filter(|(sample, _)| *sample <= count).map(|(_, seed)| Some(*seed))).collect();
    for (index, seed) in seeds.iter().enumerate() {
        let path = folder.join(format!("batch{index}.sp"));
        std::fs::write(&path, batch_deck(&setup, &deck_text, *seed)?)?;
        let output = Command::new("ngspice").arg("-b").arg(&path).output().context("cannot run ngspice -b")?;
        let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        std::fs::write(folder.join(format!("batch{index}.log")), &log)?;
        if !output.status.success() || log.lines().any(crate::ngspice::is_error_line) {
            bail!("batch deck {} failed; see its log", path.display());
        }
        eprintln!("batch deck {index} done");
    }
    let batch = started.elapsed().as_secs_f64();

    // run the same samples in one session
    let started = Instant::now();
    bench::run_samples(&setup, 1, count, config, |sample| eprintln!("session sample {sample} done"))?;
    let session = started.elapsed().as_secs_f64();
    Ok((session, batch))
}
