// Device subcircuits and their model cards

use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::netlist::logical_lines;
use super::read_kit_file;

/// Depth of nested .include files followed from a library section.
const INCLUDE_DEPTH: usize = 8;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn name(self) -> &'static str {
        match self {
            Polarity::N => "n",
            Polarity::P => "p",
        }
    }
}

/// The model of one device subcircuit. Which of its cards a size takes is left to ngspice (see
/// `device::cards`), so the cards' W and L limits are not read here.
#[derive(Debug, Clone)]
pub struct DeviceModel {
    pub subckt: String,
    /// name of the subcircuit's transistor line, which names the instance in ngspice
    pub transistor: String,
    /// model name in the transistor line, without the card number
    pub model: String,
    pub polarity: Polarity,
    /// `.model <model>.<N>` cards of the file
    pub cards: usize,
    /// file that defines the subcircuit
    pub file: PathBuf,
}

/// Reads the model of `subckt` from the files that section `section` of the model library includes.
pub fn read_device(library: &Path, section: &str, subckt: &str) -> Result<DeviceModel> {
    let mut models = read_devices(library, section, &[subckt])?;
    Ok(models.remove(0))
}

/// Reads the models of several subcircuits in one pass over the section's files, in the order asked.
pub fn read_devices(library: &Path, section: &str, subckts: &[&str]) -> Result<Vec<DeviceModel>> {
    let files = section_files(library, section)?;
    let mut found: Vec<Vec<(PathBuf, Definition)>> = vec![Vec::new(); subckts.len()];
    for file in &files {
        let text = read_kit_file(file)?;
        if !subckts.iter().any(|subckt| contains_ignoring_case(&text, subckt)) {
            continue;
        }
        let lines = logical_lines(&text);
        for (index, subckt) in subckts.iter().enumerate() {
            if let Some(model) = parse_device_lines(&lines, subckt).with_context(|| format!("{}", file.display()))? {
                found[index].push((file.clone(), model));
            }
        }
    }

    let mut models = Vec::new();
    for (subckt, definitions) in subckts.iter().zip(found) {
        let mut definitions = definitions.into_iter();
        let (file, definition) = definitions.next().ok_or_else(|| {
            anyhow!(
                "subcircuit {subckt} is defined in none of the {} files that section {section} of {} includes",
                files.len(),
                library.display()
            )
        })?;
        if let Some((other, _)) = definitions.next() {
            bail!("subcircuit {subckt} is defined in {} and again in {}", file.display(), other.display());
        }
        let Definition { transistor, model, polarity, cards } = definition;
        models.push(DeviceModel { subckt: subckt.to_string(), transistor, model, polarity, cards, file });
    }
    Ok(models)
}

fn contains_ignoring_case(text: &str, word: &str) -> bool {
    text.contains(word) || text.to_ascii_lowercase().contains(&word.to_ascii_lowercase())
}

/// The library file and every file included from `section`, depth first, each once.
pub fn section_files(library: &Path, section: &str) -> Result<Vec<PathBuf>> {
    let text = read_kit_file(library)?;
    let mut inside = false;
    let mut includes = Vec::new();
    for (_, line) in logical_lines(&text) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[0].to_ascii_lowercase().as_str() {
            ".lib" if words.len() == 2 && words[1].eq_ignore_ascii_case(section) => inside = true,
            ".endl" if inside => break,
            ".include" | ".inc" if inside => includes.push(include_target(&line)?),
            ".lib" if inside && words.len() == 3 => {
                bail!("section {section} of {} calls another section ({line}), which the bin reader does not follow", library.display())
            }
            _ => {}
        }
    }
    if !inside {
        bail!("section {section} is not in {}", library.display());
    }

    let folder = library.parent().ok_or_else(|| anyhow!("{} has no folder", library.display()))?;
    let mut files = vec![library.to_path_buf()];
    let mut pending: Vec<(PathBuf, usize)> = includes.iter().rev().map(|name| (folder.join(name), 1)).collect();
    while let Some((file, depth)) = pending.pop() {
        if depth > INCLUDE_DEPTH {
            bail!("{} is included {depth} levels deep, past the {INCLUDE_DEPTH} that the bin reader follows", file.display());
        }
        if files.contains(&file) {
            continue;
        }
        let text = read_kit_file(&file)?;
        let folder = file.parent().map(Path::to_path_buf).unwrap_or_default();
        let mut nested = Vec::new();
        for (_, line) in logical_lines(&text) {
            let keyword = line.split_whitespace().next().unwrap_or_default().to_ascii_lowercase();
            if keyword == ".include" || keyword == ".inc" {
                nested.push((folder.join(include_target(&line)?), depth + 1));
            }
        }
        files.push(file);
        pending.extend(nested.into_iter().rev());
    }
    Ok(files)
}

fn include_target(line: &str) -> Result<String> {
    let target = line.split_once(char::is_whitespace).map(|(_, rest)| rest.trim()).unwrap_or_default();
    let target = target.trim_matches(|character| character == '"' || character == '\'');
    if target.is_empty() {
        bail!("include line names no file: {line:?}");
    }
    Ok(target.to_string())
}

/// A subcircuit's transistor, its model and what the model's cards say.
#[derive(Debug, Clone, PartialEq)]
pub struct Definition {
    pub transistor: String,
    pub model: String,
    pub polarity: Polarity,
    pub cards: usize,
}

/// Finds the subcircuit in one file and reads its transistor, the model name and the polarity of its cards.
pub fn parse_device(text: &str, subckt: &str) -> Result<Option<Definition>> {
    parse_device_lines(&logical_lines(text), subckt)
}

fn parse_device_lines(lines: &[(usize, String)], subckt: &str) -> Result<Option<Definition>> {
    let Some(start) = lines.iter().position(|(_, line)| {
        let mut words = line.split_whitespace();
        words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && words.next().is_some_and(|word| word.eq_ignore_ascii_case(subckt))
    }) else {
        return Ok(None);
    };
    let start_line = lines[start].0;
    let end = lines[start..]
        .iter()
        .position(|(_, line)| line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".ends")))
        .map(|offset| start + offset)
        .ok_or_else(|| anyhow!("line {start_line}: subcircuit {subckt} has no .ends"))?;
    let body = &lines[start + 1..end];

    // take the model of the one transistor line
    let transistors: Vec<&(usize, String)> =
        body.iter().filter(|(_, line)| line.starts_with(['m', 'M'])).collect();
    let (transistor, model) = match transistors.as_slice() {
        [(number, line)] => {
            let words: Vec<&str> = line.split_whitespace().collect();
            let model = words.get(5).ok_or_else(|| anyhow!("line {number}: transistor line of {subckt} names no model"))?;
            (words[0].to_string(), model.to_string())
        }
        [] => bail!("line {start_line}: subcircuit {subckt} holds no transistor line"),
        _ => bail!("line {start_line}: subcircuit {subckt} holds {} transistor lines, where one is read", transistors.len()),
    };

    // read the .model <model>.<N> cards, inside the subcircuit or else anywhere in the file
    let inside = model_cards(body, &model)?;
    let (polarity, cards) = if inside.1 == 0 { model_cards(lines, &model)? } else { inside };
    if cards == 0 {
        bail!("line {start_line}: subcircuit {subckt} uses model {model}, and no card {model}.N is in the file");
    }
    let polarity = polarity.ok_or_else(|| anyhow!("model {model} has no polarity"))?;
    Ok(Some(Definition { transistor, model, polarity, cards }))
}

/// The polarity and the number of the `.model <model>.<N>` cards.
fn model_cards(lines: &[(usize, String)], model: &str) -> Result<(Option<Polarity>, usize)> {
    let mut polarity = None;
    let mut cards = 0;
    for (number, line) in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words[0].eq_ignore_ascii_case(".model") || words.len() < 3 {
            continue;
        }
        let Some((base, index)) = words[1].rsplit_once('.') else { continue };
        if !base.eq_ignore_ascii_case(model) || index.parse::<u32>().is_err() {
            continue;
        }
        let kind = match words[2].to_ascii_lowercase().as_str() {
            "nmos" => Polarity::N,
            "pmos" => Polarity::P,
            other => bail!("line {number}: card {} has type {other}, not nmos or pmos", words[1]),
        };
        if polarity.is_some_and(|known| known != kind) {
            bail!("line {number}: card {} is {}, where the earlier cards of {model} are not", words[1], words[2]);
        }
        polarity = Some(kind);
        cards += 1;
    }
    Ok((polarity, cards))
}

#[cfg(test)]
mod tests {
    use super::*;

    const DEVICE: &str = "\
* two cards at L = 0.15 um
.subckt sky130_fd_pr__nfet_test d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_test d g s b ntest_model l = {l} w = {w}
.model ntest_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
.model ntest_model.2 nmos
+ level = 54 lmin = 1.5e-07 lmax = 1.8e-07 wmin = 5.5e-07 wmax = 7e-07
.ends sky130_fd_pr__nfet_test
.option scale=1.0u
";

    #[test]
    fn reads_transistor_model_polarity_and_cards() {
        let definition = parse_device(DEVICE, "sky130_fd_pr__nfet_test").unwrap().unwrap();
        eprintln!("{definition:?}");
        assert_eq!(definition.transistor, "Msky130_fd_pr__nfet_test");
        assert_eq!(definition.model, "ntest_model");
        assert_eq!(definition.polarity, Polarity::N);
        assert_eq!(definition.cards, 2);
    }

    #[test]
    fn cards_outside_the_subcircuit_are_read_from_the_file() {
        let text = DEVICE.replace(".ends sky130_fd_pr__nfet_test\n", "").replace(".model ntest_model.1", ".ends sky130_fd_pr__nfet_test\n.model ntest_model.1");
        let definition = parse_device(&text, "sky130_fd_pr__nfet_test").unwrap().unwrap();
        assert_eq!((definition.polarity, definition.cards), (Polarity::N, 2));
    }

    #[test]
    fn missing_subckt_is_none() {
        assert!(parse_device(DEVICE, "sky130_fd_pr__pfet_test").unwrap().is_none());
    }

    #[test]
    fn garbled_cards_fail() {
        let cases = [
            (DEVICE.replace("ntest_model.2 nmos", "ntest_model.2 pmos"), "earlier cards"),
            (DEVICE.replace("ntest_model.1 nmos", "ntest_model.1 npn"), "not nmos or pmos"),
            (DEVICE.replace(".ends sky130_fd_pr__nfet_test\n", ""), "has no .ends"),
            (DEVICE.replace("ntest_model l =", "other_model l ="), "no card other_model.N"),
            (DEVICE.replace("d g s b ntest_model l = {l} w = {w}", "d g s b"), "names no model"),
            (DEVICE.replace("Msky130_fd_pr__nfet_test", "Rsky130_fd_pr__nfet_test"), "holds no transistor line"),
            (DEVICE.replace(".param l = 1 w = 1", "M2 d g s b ntest_model"), "holds 2 transistor lines"),
        ];
        for (text, expected) in cases {
            let error = format!("{:#}", parse_device(&text, "sky130_fd_pr__nfet_test").unwrap_err());
            eprintln!("{expected}: {error}");
            assert!(error.contains(expected), "{error}");
        }
    }
}
