// Model cards that ngspice takes

use std::path::Path;
use std::process::{Command, ExitStatus};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::deck::{self, Conditions};
use super::{same_um, NotBuilt, Plan, Size};
use crate::ngspice::Session;
use crate::samples::write_atomic;

/// ngspice's `show` prints a model name in a column of 21 characters and cuts a longer one without a mark
/// (DEV_WIDTH in frontend/device.h), so a name that fills the column is refused.
pub const SHOW_WIDTH: usize = 21;

/// What ngspice 45 prints when no card of a binned model holds an instance's W and L.
pub const NO_CARD: &str = "could not find a valid modelname";

/// The model card that ngspice took for one size.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Card {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    /// e.g. pshort_model.40
    pub model: String,
}

impl Card {
    pub fn is(&self, device: &str, w_um: f64, l_um: f64) -> bool {
        self.device == device && same_um(self.w_um, w_um) && same_um(self.l_um, l_um)
    }
}

/// The planned sizes split by whether ngspice found a card for them, in the deck that it accepted.
#[derive(Debug, Clone)]
pub struct Loaded {
    pub built: Vec<Size>,
    /// one a built size, in the same order
    pub cards: Vec<Card>,
    pub not_built: Vec<NotBuilt>,
    /// loads of the deck in the session, 1, or 2 when a size was refused
    pub loads: usize,
    /// `ngspice -b` runs that looked for further refused sizes
    pub probes: usize,
    /// load time of the deck that the session accepted
    pub parse_seconds: f64,
}

/// Writes the session deck of the planned sizes to `deck_path` and loads it in the session, then asks each instance
/// with `show` for the card that it took. When ngspice refuses a size for want of a card, that size is left out, the
/// other refused sizes are found with `ngspice -b` one at a time, and the session loads the deck of the rest.
pub fn load(session: &Session, deck_path: &Path, template: &Path, conditions: &Conditions, plan: &Plan) -> Result<Loaded> {
    let mut built = plan.sizes.clone();
    let mut not_built = Vec::new();
    let mut loads = 1;
    let mut probes = 0;

    // load every planned size
    write_atomic(deck_path, deck::session_deck(template, conditions, &built)?.as_bytes())?;
    session.take_log();
    let mut started = Instant::now();
    if let Err(error) = session.source(deck_path) {
        let log = session.take_log();
        let Some(index) = refused(&log, plan, &built, deck_path)? else {
            return Err(error.context(format!("loading the deck of {} sizes", built.len())));
        };
        not_built.push(not_built_row(plan, built.remove(index))?);

        // Every further load in one process takes longer than the one before (4.9, 11.1 and 18.5 s for three loads
        // of a small deck on the tt section), so the other refused sizes are looked for in ngspice -b runs.
        let probe = deck_path.with_file_name("probe.sp");
        loop {
            if built.is_empty() {
                bail!("ngspice found a model card for none of the {} planned sizes in section {}", plan.sizes.len(), conditions.section);
            }
            let text = deck::session_deck(template, conditions, &built)?;
            write_atomic(&probe, batch_deck(&text)?.as_bytes())?;
            probes += 1;
            let (status, output) = run_batch(&probe)?;
            match refused(&output, plan, &built, &probe)? {
                Some(index) => not_built.push(not_built_row(plan, built.remove(index))?),
                None if status.success() => break,
                None => bail!("ngspice -b {} failed ({status}); see {}", probe.display(), probe.with_extension("log").display()),
            }
        }

        // load the sizes that are left
        write_atomic(deck_path, deck::session_deck(template, conditions, &built)?.as_bytes())?;
        session.take_log();
        loads += 1;
        started = Instant::now();
        session.source(deck_path).with_context(|| format!("loading the deck of the {} sizes that ngspice -b accepted", built.len()))?;
    }
    let parse_seconds = started.elapsed().as_secs_f64();

    // ask each instance for its card
    let mut cards = Vec::new();
    for (index, size) in built.iter().enumerate() {
        let instance = instance_name(plan, size, index + 1)?;
        let model = card_of(session, &instance, index + 1, conditions).with_context(|| format!("the model card of {}", size.label()))?;
        cards.push(Card { device: size.device.clone(), w_um: size.w_um, l_um: size.l_um, model });
    }
    Ok(Loaded { built, cards, not_built, loads, probes, parse_seconds })
}

/// The index in `built` of the size that ngspice refused for want of a card, none when the output does not say
/// "could not find a valid modelname". An output that says it without naming an instance of the deck fails.
fn refused(output: &[String], plan: &Plan, built: &[Size], deck: &Path) -> Result<Option<usize>> {
    if !output.iter().any(|line| line.contains(NO_CARD)) {
        return Ok(None);
    }
    let shown = || output.iter().rev().take(8).rev().cloned().collect::<Vec<_>>().join(" | ");
    let number = refused_instance(output).ok_or_else(|| anyhow!("ngspice said \"{NO_CARD}\" for {} and named no instance: {}", deck.display(), shown()))?;
    let index = number
        .checked_sub(1)
        .filter(|index| *index < built.len())
        .ok_or_else(|| anyhow!("ngspice refused instance x{number}, which {} does not hold ({} sizes)", deck.display(), built.len()))?;
    let instance = instance_name(plan, &built[index], number)?;
    if !output.iter().any(|line| line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(&instance))) {
        bail!("ngspice refused instance x{number} of {}, and its output does not name {instance}: {}", deck.display(), shown());
    }
    Ok(Some(index))
}

fn not_built_row(plan: &Plan, size: Size) -> Result<NotBuilt> {
    let model = plan.model(&size.subckt)?;
    let reason = format!(
        "ngspice 45 found no card of {} ({} cards {}.N in {}) for W = {} um and L = {} um, and stops with \"{NO_CARD}\"",
        size.subckt,
        model.cards,
        model.model,
        model.file.display(),
        size.w_um,
        size.l_um
    );
    Ok(NotBuilt { device: size.device, w_um: size.w_um, l_um: size.l_um, reason })
}

/// The session deck with a control block that only quits, so that ngspice -b loads it and runs no analysis.
fn batch_deck(text: &str) -> Result<String> {
    let body = text.trim_end().strip_suffix(".end").ok_or_else(|| anyhow!("the session deck does not end with .end"))?;
    Ok(format!("{body}.control\nquit\n.endc\n.end\n"))
}

/// Runs `ngspice -b` on a deck in its folder, keeps the output beside it and returns the exit status and the lines.
/// ngspice exits with status 1 when it refuses an instance.
fn run_batch(deck: &Path) -> Result<(ExitStatus, Vec<String>)> {
    let folder = deck.parent().filter(|folder| !folder.as_os_str().is_empty()).unwrap_or(Path::new("."));
    let name = deck.file_name().ok_or_else(|| anyhow!("{} names no file", deck.display()))?;
    crate::ngspice::write_spiceinit(folder)?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(name)
        .current_dir(folder)
        .output()
        .with_context(|| format!("cannot run ngspice -b {}", deck.display()))?;
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    write_atomic(&deck.with_extension("log"), text.as_bytes())?;
    crate::ngspice::check_mode(text.lines(), &format!("ngspice -b {}", deck.display()))?;
    Ok((output.status, text.lines().map(str::to_string).collect()))
}

/// ngspice's name of the transistor of instance `x<number>`, e.g. m.x3.msky130_fd_pr__pfet_01v8.
pub fn instance_name(plan: &Plan, size: &Size, number: usize) -> Result<String> {
    let transistor = &plan.model(&size.subckt)?.transistor;
    Ok(format!("m.x{number}.{}", transistor.to_ascii_lowercase()))
}

/// The card of one loaded instance, from `show <instance> : model`. A name that fills show's column is cut, so the
/// card is then named by the limits that ngspice gives for it (`showmod <instance> : lmin lmax wmin wmax`), which
/// exactly one card of the section's model files must carry under that cut name.
pub fn card_of(session: &Session, instance: &str, number: usize, conditions: &Conditions) -> Result<String> {
    session.take_log();
    let command = format!("show {instance} : model");
    session.command(&command)?;
    let lines = session.take_log();
    let shown = shown_name(&lines, instance).with_context(|| format!("`{command}` printed {:?}", lines.join(" | ")))?;
    if shown.chars().count() < SHOW_WIDTH {
        return card_name(&shown, number);
    }

    // name the card by its limits
    let command = format!("showmod {instance} : {}", LIMITS.join(" "));
    session.command(&command)?;
    let lines = session.take_log();
    let limits = parse_limits(&lines).with_context(|| format!("`{command}` printed {:?}", lines.join(" | ")))?;
    let prefix = shown.strip_prefix(&format!("x{number}:")).unwrap_or(&shown);
    let files = crate::kit::bins::section_files(conditions.model_library, conditions.section)?;
    let cards = cards_with_limits(&files, prefix, &limits)?;
    match cards.as_slice() {
        [card] => Ok(card.clone()),
        _ => bail!(
            "the cut name {shown} with limits {limits:?} fits {} cards of section {} ({cards:?}), where one is needed",
            cards.len(),
            conditions.section
        ),
    }
}

/// Bin limits that name a card whose name show cuts, in the order of `showmod`.
const LIMITS: [&str; 4] = ["lmin", "lmax", "wmin", "wmax"];

/// Reads the four limits from the lines of `showmod <instance> : lmin lmax wmin wmax`, each exactly once.
pub fn parse_limits(lines: &[String]) -> Result<[f64; 4]> {
    let mut limits = [f64::NAN; 4];
    for (slot, name) in limits.iter_mut().zip(LIMITS) {
        let found: Vec<&String> = lines.iter().filter(|line| line.split_whitespace().next() == Some(name)).collect();
        let [line] = found.as_slice() else {
            bail!("{} lines give {name}, where one is needed", found.len());
        };
        let words: Vec<&str> = line.split_whitespace().collect();
        let value = match words.as_slice() {
            [_, value] => value.parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0),
            _ => None,
        };
        *slot = value.ok_or_else(|| anyhow!("the line {:?} does not give {name} as one positive number", line.trim()))?;
    }
    Ok(limits)
}

/// Names of the `.model` cards in the files whose name starts with `prefix` and whose lmin, lmax, wmin and wmax equal
/// `limits` within a part in a million.
pub fn cards_with_limits(files: &[std::path::PathBuf], prefix: &str, limits: &[f64; 4]) -> Result<Vec<String>> {
    let mut found = Vec::new();
    for file in files {
        let text = crate::kit::read_kit_file(file)?;
        for (_, line) in crate::kit::netlist::logical_lines(&text) {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() < 2 || !words[0].eq_ignore_ascii_case(".model") || !words[1].starts_with(prefix) {
                continue;
            }
            let values = card_limits(&line).with_context(|| format!("{}: card {}", file.display(), words[1]))?;
            if values.iter().zip(limits).all(|(value, limit)| (value - limit).abs() <= 1e-6 * limit.abs()) {
                found.push(words[1].to_string());
            }
        }
    }
    Ok(found)
}

/// lmin, lmax, wmin and wmax of one `.model` line, joined from its continuation lines.
fn card_limits(line: &str) -> Result<[f64; 4]> {
    let spaced = line.replace('=', " = ");
    let words: Vec<&str> = spaced.split_whitespace().collect();
    let mut limits = [f64::NAN; 4];
    for (slot, name) in limits.iter_mut().zip(LIMITS) {
        let at = words
            .windows(3)
            .position(|window| window[0].eq_ignore_ascii_case(name) && window[1] == "=")
            .ok_or_else(|| anyhow!("no {name}"))?;
        *slot = crate::kit::netlist::spice_number(words[at + 2])?;
    }
    Ok(limits)
}

/// The name in the model line of `show <instance> : model`, as printed.
fn shown_name(lines: &[String], instance: &str) -> Result<String> {
    let device = lines
        .iter()
        .position(|line| line.split_whitespace().next() == Some("device"))
        .ok_or_else(|| anyhow!("no device line for {instance}"))?;
    let shown = lines[device].split_whitespace().nth(1).unwrap_or_default();
    let expected: String = instance.chars().take(SHOW_WIDTH).collect();
    if shown != expected || lines[device].split_whitespace().count() != 2 {
        bail!("the device line names {:?}, not {instance} alone", lines[device].trim());
    }
    let line = lines[device + 1..]
        .iter()
        .find(|line| line.split_whitespace().next() == Some("model"))
        .ok_or_else(|| anyhow!("no model line follows the device line of {instance}"))?;
    let words: Vec<&str> = line.split_whitespace().collect();
    let [_, name] = words.as_slice() else {
        bail!("the model line {:?} does not hold one name", line.trim());
    };
    Ok(name.to_string())
}

/// A card name without the instance's prefix (`x3:pshort_model.40` is `pshort_model.40`).
fn card_name(name: &str, number: usize) -> Result<String> {
    let card = name.strip_prefix(&format!("x{number}:")).unwrap_or(name);
    let valid = !card.is_empty() && card.chars().all(|character| character.is_ascii_alphanumeric() || "_.".contains(character));
    if !valid {
        bail!("model name {name} is not a card of instance x{number}");
    }
    Ok(card.to_string())
}

/// Reads the card from the lines of `show <instance> : model`: a `device` line that names the instance and a `model`
/// line after it. A card inside the subcircuit carries the instance's prefix (`x3:pshort_model.40`), which is taken
/// off. A name that fills show's column may be cut and is refused here.
pub fn parse_show(lines: &[String], instance: &str, number: usize) -> Result<String> {
    let name = shown_name(lines, instance)?;
    if name.chars().count() >= SHOW_WIDTH {
        bail!("model name {name} fills show's column of {SHOW_WIDTH} characters, so it may be cut");
    }
    card_name(&name, number)
}

/// The number of the instance `x<number>` that ngspice refused with "could not find a valid modelname". ngspice prints
/// the refused transistor's line before the message.
pub fn refused_instance(log: &[String]) -> Option<usize> {
    let message = log.iter().position(|line| line.contains(NO_CARD))?;
    let line = log[..message].iter().rev().find(|line| line.trim_start().starts_with("m.x"))?;
    let word = line.split_whitespace().next()?;
    let (instance, _) = word.strip_prefix("m.x")?.split_once('.')?;
    if instance.is_empty() || !instance.chars().all(|character| character.is_ascii_digit()) {
        return None;
    }
    instance.parse().ok()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lines(text: &str) -> Vec<String> {
        text.lines().map(str::to_string).collect()
    }

    const PFET: &str = "m.x7.msky130_fd_pr__pfet_01v8";

    // The lines as libngspice passed them for pfet_01v8 at W = 1.0 um in the tt deck, read in no compatibility mode.
    const SHOWN: &str = "BSIM4v5: Berkeley Short Channel IGFET Model-4\ndevice m.x7.msky130_fd_pr__p\nmodel    x7:pshort_model.40\nmodel             ?????????";

    #[test]
    fn the_card_is_read_without_the_instance_prefix() {
        assert_eq!(parse_show(&lines(SHOWN), PFET, 7).unwrap(), "pshort_model.40");
        let global = SHOWN.replace("x7:pshort_model.40", "pshort_model.40");
        assert_eq!(parse_show(&lines(&global), PFET, 7).unwrap(), "pshort_model.40");
        let short = SHOWN.replace("device m.x7.msky130_fd_pr__p", "device m.x7.m1").replace("x7:", "");
        assert_eq!(parse_show(&lines(&short), "m.x7.m1", 7).unwrap(), "pshort_model.40");
    }

    #[test]
    fn a_name_one_short_of_the_column_is_read_and_a_full_one_refused() {
        let twenty = SHOWN.replace("x7:pshort_model.40", "x7:pshort_model.4000");
        assert_eq!(parse_show(&lines(&twenty), PFET, 7).unwrap(), "pshort_model.4000");
        let full = SHOWN.replace("x7:pshort_model.40", "x7:pshort_model.40000");
        let error = format!("{:#}", parse_show(&lines(&full), PFET, 7).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("fills show's column of 21 characters"), "{error}");
    }

    #[test]
    fn garbled_or_missing_show_output_fails() {
        let cases = [
            ("No matching instances or models".to_string(), "no device line"),
            (String::new(), "no device line"),
            (SHOWN.replace("device m.x7.msky130_fd_pr__p", "device m.x8.msky130_fd_pr__p"), "not m.x7.msky130_fd_pr__pfet_01v8 alone"),
            (SHOWN.replace("device m.x7.msky130_fd_pr__p", "device m.x7.msky130_fd_pr__p m.x8.msky130_fd_pr__p"), "alone"),
            (SHOWN.replace("model    x7:pshort_model.40\nmodel             ?????????", ""), "no model line"),
            (SHOWN.replace("model    x7:pshort_model.40\n", ""), "is not a card"),
            (SHOWN.replace("x7:pshort_model.40", "x7:pshort_model.40 x8:pshort_model.40"), "does not hold one name"),
            (SHOWN.replace("x7:pshort_model.40", "x8:pshort_model.40"), "is not a card of instance x7"),
            (SHOWN.replace("x7:pshort_model.40", "x7:"), "is not a card"),
        ];
        for (text, says) in cases {
            let error = format!("{:#}", parse_show(&lines(&text), PFET, 7).unwrap_err());
            eprintln!("{says}: {error}");
            assert!(error.contains(says), "{error}");
        }
    }

    // The log as libngspice passed it for nfet_01v8 at W = 0.36 um.
    const REFUSED: &str = "Note: No compatibility mode selected!\nCircuit: * bins\nError on line 770 or its substitute:\n\
        m.x12.msky130_fd_pr__nfet_01v8 d g s 0 x12:nshort_model l=    1.500000000000000e-01     w=    3.600000000000000e-01\n\
        could not find a valid modelname\nSimulation interrupted due to error!";

    #[test]
    fn limits_are_read_from_showmod_once_each() {
        let text = " BSIM4v5 models (Berkeley Short Channel IGFET Model-4)\n      model x19:sky130_fd_pr__spe\n\n       lmin 1.5e-07\n       lmax 1.8e-07\n       wmin 3.6e-07\n       wmax 3.9e-07\n";
        assert_eq!(parse_limits(&lines(text)).unwrap(), [1.5e-7, 1.8e-7, 3.6e-7, 3.9e-7]);
        for garbled in [
            text.replace("       wmax 3.9e-07\n", ""),
            text.replace("wmin 3.6e-07", "wmin 3.6e-07 x"),
            text.replace("lmax 1.8e-07", "lmax ?????"),
            text.replace("lmin 1.5e-07", "lmin -1.5e-07"),
            format!("{text}       wmax 3.9e-07\n"),
        ] {
            let error = format!("{:#}", parse_limits(&lines(&garbled)).unwrap_err());
            println!("{error}");
        }
    }

    #[test]
    fn a_cut_name_is_matched_by_its_limits_to_exactly_one_card() {
        let folder = std::env::temp_dir().join(format!("igrav-cards-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let file = folder.join("nokit.pm3.spice");
        let card = |index: usize, wmin: &str, wmax: &str| {
            format!(".model nokit_fet__model.{index} nmos\n+ level = 54\n+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = {wmin} wmax = {wmax}\n+ vth0 = 0.5\n")
        };
        std::fs::write(&file, card(0, "3.9e-07", "4.2e-7") + &card(1, "3.6e-07", "3.9e-7")).unwrap();
        let files = vec![file.clone()];
        let found = |limits: [f64; 4]| cards_with_limits(&files, "nokit_fet__mod", &limits).unwrap();
        assert_eq!(found([1.5e-7, 1.8e-7, 3.6e-7, 3.9e-7]), ["nokit_fet__model.1"]);
        assert_eq!(found([1.5e-7, 1.8e-7, 3.9e-7, 4.2e-7]), ["nokit_fet__model.0"]);

        // just inside and past a part in a million, and another prefix
        assert_eq!(found([1.5e-7, 1.8e-7, 3.6e-7 * (1.0 + 0.9e-6), 3.9e-7]).len(), 1);
        assert!(found([1.5e-7, 1.8e-7, 3.6e-7 * (1.0 + 1.1e-6), 3.9e-7]).is_empty());
        assert!(cards_with_limits(&files, "other", &[1.5e-7, 1.8e-7, 3.6e-7, 3.9e-7]).unwrap().is_empty());

        // a card without its limits fails
        std::fs::write(&file, ".model nokit_fet__model.0 nmos\n+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07\n").unwrap();
        assert!(cards_with_limits(&files, "nokit_fet__mod", &[1.5e-7, 1.8e-7, 3.6e-7, 3.9e-7]).is_err());
    }

    #[test]
    fn the_refused_instance_is_read_from_the_log() {
        assert_eq!(refused_instance(&lines(REFUSED)), Some(12));
        for garbled in [
            REFUSED.replace("could not find a valid modelname", "unknown subckt"),
            REFUSED.replace("m.x12.msky130_fd_pr__nfet_01v8 d g s", "d g s"),
            REFUSED.replace("m.x12.", "m.xa."),
            REFUSED.replace("m.x12.", "m.x."),
            REFUSED.replace("m.x12.msky130_fd_pr__nfet_01v8", "m.x12"),
        ] {
            assert_eq!(refused_instance(&lines(&garbled)), None, "{garbled}");
        }
        let after = "could not find a valid modelname\nm.x12.msky130_fd_pr__nfet_01v8 d g s 0";
        assert_eq!(refused_instance(&lines(after)), None);
    }

    fn plan() -> Plan {
        let sizes = [0.36, 0.42].map(|w_um| Size::new("nfet_01v8", "sky130_fd_pr__nfet_01v8", w_um, 0.15, crate::kit::bins::Polarity::N));
        let model = crate::kit::bins::DeviceModel {
            subckt: "sky130_fd_pr__nfet_01v8".into(),
            transistor: "Msky130_fd_pr__nfet_01v8".into(),
            model: "nshort_model".into(),
            polarity: crate::kit::bins::Polarity::N,
            cards: 48,
            file: "models_fet.spice".into(),
        };
        Plan { sizes: sizes.to_vec(), models: vec![model] }
    }

    #[test]
    fn a_refusal_must_name_an_instance_of_the_deck() {
        let plan = plan();
        let deck = Path::new("probe.sp");
        let output = lines(&REFUSED.replace("x12", "x2"));
        assert_eq!(refused(&output, &plan, &plan.sizes, deck).unwrap(), Some(1));
        assert_eq!(refused(&lines("Circuit: * bins"), &plan, &plan.sizes, deck).unwrap(), None);
        let row = not_built_row(&plan, plan.sizes[0].clone()).unwrap();
        assert!(row.reason.contains("(48 cards nshort_model.N in models_fet.spice) for W = 0.36 um and L = 0.15 um"), "{}", row.reason);
        for (text, says) in [
            (REFUSED.to_string(), "x12, which probe.sp does not hold (2 sizes)"),
            (REFUSED.replace("x12", "x0"), "x0, which probe.sp does not hold"),
            (REFUSED.replace("m.x12.msky130_fd_pr__nfet_01v8 d g s", "d g s"), "named no instance"),
            (REFUSED.replace("x12", "x2").replace("msky130_fd_pr__nfet_01v8", "msky130_fd_pr__pfet_01v8"), "does not name m.x2.msky130_fd_pr__nfet_01v8"),
        ] {
            let error = format!("{:#}", refused(&lines(&text), &plan, &plan.sizes, deck).unwrap_err());
            eprintln!("{says}: {error}");
            assert!(error.contains(says), "{error}");
        }
    }

    #[test]
    fn the_batch_deck_quits_before_its_end() {
        assert_eq!(batch_deck("* deck\nvdd supply 0 1.8\n.end\n").unwrap(), "* deck\nvdd supply 0 1.8\n.control\nquit\n.endc\n.end\n");
        assert!(batch_deck("* deck\nvdd supply 0 1.8\n").is_err());
    }
}
