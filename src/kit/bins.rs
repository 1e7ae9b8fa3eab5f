// Model bins of a device

use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::netlist::{logical_lines, spice_number};
use super::read_kit_file;

/// Depth of nested .include files followed from a library section.
const INCLUDE_DEPTH: usize = 8;

/// ngspice 45 takes a bin's limits as closed, each with 1 nm of slack (INPgetModBin).
const BIN_SLACK_M: f64 = 1e-9;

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

/// One `.model <name>.<N>` card, limits in metres.
#[derive(Debug, Clone, PartialEq)]
pub struct Bin {
    pub model: String,
    pub line: usize,
    pub lmin: f64,
    pub lmax: f64,
    pub wmin: f64,
    pub wmax: f64,
}

impl Bin {
    /// Whether a drawn size, already in metres, selects this bin.
    pub fn holds(&self, w: f64, l: f64) -> bool {
        in_range(l, self.lmin, self.lmax) && in_range(w, self.wmin, self.wmax)
    }
}

fn in_range(value: f64, min: f64, max: f64) -> bool {
    (value - min).abs() < BIN_SLACK_M || (value - max).abs() < BIN_SLACK_M || (min < value && value < max)
}

/// The binned model of one device subcircuit.
#[derive(Debug, Clone)]
pub struct DeviceModel {
    pub subckt: String,
    /// model name in the subcircuit's transistor line, without the bin number
    pub model: String,
    pub polarity: Polarity,
    pub bins: Vec<Bin>,
    /// file that defines the subcircuit
    pub file: PathBuf,
    /// `.option scale` of the library, applied to instance sizes
    pub scale: f64,
}

impl DeviceModel {
    /// The bin that a W and L in um select, with the library's scale applied.
    pub fn bin(&self, w_um: f64, l_um: f64) -> Option<&Bin> {
        let (w, l) = (w_um * self.scale, l_um * self.scale);
        self.bins.iter().find(|bin| bin.holds(w, l))
    }

    /// Why a size has no bin, for the list of sizes not built.
    pub fn no_bin_reason(&self, w_um: f64, l_um: f64) -> String {
        format!(
            "no model bin of {} ({} cards {}.N in {}) holds W = {w_um} um and L = {l_um} um, so ngspice stops with \"could not find a valid modelname\"",
            self.subckt,
            self.bins.len(),
            self.model,
            self.file.display()
        )
    }
}

/// Reads the model of `subckt` from the files that section `section` of the model library includes.
pub fn read_device(library: &Path, section: &str, subckt: &str) -> Result<DeviceModel> {
    let mut models = read_devices(library, section, &[subckt])?;
    Ok(models.remove(0))
}

/// Reads the models of several subcircuits in one pass over the section's files, in the order asked.
pub fn read_devices(library: &Path, section: &str, subckts: &[&str]) -> Result<Vec<DeviceModel>> {
    let files = section_files(library, section)?;
    let mut scale: Option<(f64, PathBuf)> = None;
    let mut found: Vec<Vec<(PathBuf, (String, Polarity, Vec<Bin>))>> = vec![Vec::new(); subckts.len()];
    for file in &files {
        let text = read_kit_file(file)?;
        if let Some(value) = option_scale(&text).with_context(|| format!("{}", file.display()))? {
            match &scale {
                Some((known, first)) if (known - value).abs() > 1e-12 * known.abs() => bail!(
                    "the library sets scale {known} in {} and {value} in {}",
                    first.display(),
                    file.display()
                ),
                Some(_) => {}
                None => scale = Some((value, file.clone())),
            }
        }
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

    let scale = scale.map_or(1.0, |(value, _)| value);
    let mut models = Vec::new();
    for (subckt, definitions) in subckts.iter().zip(found) {
        let mut definitions = definitions.into_iter();
        let (file, (model, polarity, bins)) = definitions.next().ok_or_else(|| {
            anyhow!(
                "subcircuit {subckt} is defined in none of the {} files that section {section} of {} includes",
                files.len(),
                library.display()
            )
        })?;
        if let Some((other, _)) = definitions.next() {
            bail!("subcircuit {subckt} is defined in {} and again in {}", file.display(), other.display());
        }
        models.push(DeviceModel { subckt: subckt.to_string(), model, polarity, bins, file, scale });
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

/// The value of `scale` on an `.option` or `.options` line, if the text sets one.
pub fn option_scale(text: &str) -> Result<Option<f64>> {
    let mut scale = None;
    for (number, line) in logical_lines(text) {
        let keyword = line.split_whitespace().next().unwrap_or_default().to_ascii_lowercase();
        if keyword != ".option" && keyword != ".options" {
            continue;
        }
        for (name, value) in assignments(&line) {
            if name == "scale" {
                let value = spice_number(&value).map_err(|error| anyhow!("line {number}: scale: {error}"))?;
                if !(value.is_finite() && value > 0.0) {
                    bail!("line {number}: scale {value} must be positive");
                }
                if scale.is_some_and(|known: f64| (known - value).abs() > 1e-12 * known) {
                    bail!("line {number}: scale {value} differs from the earlier {}", scale.unwrap_or_default());
                }
                scale = Some(value);
            }
        }
    }
    Ok(scale)
}

/// `name = value` pairs of a line, lower-cased names, blanks around `=` allowed.
fn assignments(line: &str) -> Vec<(String, String)> {
    let joined = line.replace(" =", "=").replace("= ", "=");
    let joined = joined.replace(" =", "=").replace("= ", "=");
    joined
        .split_whitespace()
        .filter_map(|word| word.split_once('='))
        .map(|(name, value)| (name.to_ascii_lowercase(), value.to_string()))
        .collect()
}

/// Finds the subcircuit in one file and reads its transistor's model name, polarity and bins.
pub fn parse_device(text: &str, subckt: &str) -> Result<Option<(String, Polarity, Vec<Bin>)>> {
    parse_device_lines(&logical_lines(text), subckt)
}

fn parse_device_lines(lines: &[(usize, String)], subckt: &str) -> Result<Option<(String, Polarity, Vec<Bin>)>> {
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
    let model = match transistors.as_slice() {
        [(number, line)] => line
            .split_whitespace()
            .nth(5)
            .map(str::to_string)
            .ok_or_else(|| anyhow!("line {number}: transistor line of {subckt} names no model"))?,
        [] => bail!("line {start_line}: subcircuit {subckt} holds no transistor line"),
        _ => bail!("line {start_line}: subcircuit {subckt} holds {} transistor lines, where one is read", transistors.len()),
    };

    // read the .model <model>.<N> cards, inside the subcircuit or else anywhere in the file
    let inside = model_cards(body, &model)?;
    let (polarity, bins) = if inside.1.is_empty() { model_cards(lines, &model)? } else { inside };
    if bins.is_empty() {
        bail!("line {start_line}: subcircuit {subckt} uses model {model}, and no card {model}.N is in the file");
    }
    let polarity = polarity.ok_or_else(|| anyhow!("model {model} has no polarity"))?;
    Ok(Some((model, polarity, bins)))
}

fn model_cards(lines: &[(usize, String)], model: &str) -> Result<(Option<Polarity>, Vec<Bin>)> {
    let mut polarity = None;
    let mut bins = Vec::new();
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

        let values = assignments(line);
        let limit = |name: &str| -> Result<f64> {
            let text = values
                .iter()
                .find(|(key, _)| key == name)
                .map(|(_, value)| value.as_str())
                .ok_or_else(|| anyhow!("line {number}: card {} has no {name}", words[1]))?;
            spice_number(text).map_err(|error| anyhow!("line {number}: card {} {name}: {error}", words[1]))
        };
        let bin = Bin {
            model: words[1].to_string(),
            line: *number,
            lmin: limit("lmin")?,
            lmax: limit("lmax")?,
            wmin: limit("wmin")?,
            wmax: limit("wmax")?,
        };
        if !(bin.lmin < bin.lmax && bin.wmin < bin.wmax) {
            bail!("line {number}: card {} has lmin {} lmax {} wmin {} wmax {}, an empty bin", bin.model, bin.lmin, bin.lmax, bin.wmin, bin.wmax);
        }
        bins.push(bin);
    }
    Ok((polarity, bins))
}

#[cfg(test)]
mod tests {
    use super::*;

    const DEVICE: &str = "\
* two bins at L = 0.15 um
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

    fn model() -> DeviceModel {
        let (model, polarity, bins) = parse_device(DEVICE, "sky130_fd_pr__nfet_test").unwrap().unwrap();
        let scale = option_scale(DEVICE).unwrap().unwrap();
        DeviceModel { subckt: "sky130_fd_pr__nfet_test".into(), model, polarity, bins, file: "models.spice".into(), scale }
    }

    #[test]
    fn reads_cards_polarity_and_scale() {
        let model = model();
        eprintln!("{} {:?} bins {:?}", model.model, model.polarity, model.bins);
        assert_eq!(model.model, "ntest_model");
        assert_eq!(model.polarity, Polarity::N);
        assert_eq!(model.bins.len(), 2);
        assert_eq!(model.bins[0].wmax, 5.5e-7);
        assert_eq!(model.scale, 1e-6);
    }

    #[test]
    fn sizes_in_um_select_bins_in_metres() {
        let model = model();
        eprintln!("W 0.42 and 0.55 (shared limit) have a bin, 0.36 and 0.70 past wmax by 1 nm does not");
        assert_eq!(model.bin(0.42, 0.15).map(|bin| bin.model.as_str()), Some("ntest_model.1"));
        assert!(model.bin(0.55, 0.15).is_some());
        assert!(model.bin(0.60, 0.15).is_some());
        assert!(model.bin(0.36, 0.15).is_none());
        assert!(model.bin(0.4185, 0.15).is_none());
        assert!(model.bin(0.4195, 0.15).is_some());
        assert!(model.bin(0.7015, 0.15).is_none());
        assert!(model.bin(0.42, 0.30).is_none());
        assert!(model.no_bin_reason(0.36, 0.15).contains("W = 0.36 um and L = 0.15 um"));
    }

    #[test]
    fn missing_subckt_is_none() {
        assert!(parse_device(DEVICE, "sky130_fd_pr__pfet_test").unwrap().is_none());
    }

    #[test]
    fn garbled_cards_fail() {
        let cases = [
            (DEVICE.replace("wmax = 5.5E-7", "wmax = big"), "wmax"),
            (DEVICE.replace("+ wmax = 5.5E-7 version = 4.5\n", ""), "has no wmax"),
            (DEVICE.replace("ntest_model.2 nmos", "ntest_model.2 pmos"), "earlier cards"),
            (DEVICE.replace("ntest_model.1 nmos", "ntest_model.1 npn"), "not nmos or pmos"),
            (DEVICE.replace(".ends sky130_fd_pr__nfet_test\n", ""), "has no .ends"),
            (DEVICE.replace("ntest_model l =", "other_model l ="), "no card other_model.N"),
            (DEVICE.replace("lmax = 1.8E-7", "lmax = 1.5E-7"), "empty bin"),
        ];
        for (text, expected) in cases {
            let error = format!("{:#}", parse_device(&text, "sky130_fd_pr__nfet_test").unwrap_err());
            eprintln!("{expected}: {error}");
            assert!(error.contains(expected), "{error}");
        }
        assert!(option_scale(".option scale=1.0u\n.options parser scale=2u\n").is_err());
        assert!(option_scale(".option scale=-1u\n").is_err());
        assert_eq!(option_scale(".option gmin=1e-12\n").unwrap(), None);
    }
}
