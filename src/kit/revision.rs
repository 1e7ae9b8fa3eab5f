// Model library revisions

use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::netlist::spice_number;
use super::{bins, models, provenance};
use crate::samples::write_atomic;

pub const RECORD: &str = "revision.json";

/// One parameter of one model card to change, and by how much.
#[derive(Debug, Clone)]
pub struct Change<'a> {
    pub model: &'a str,
    pub parameter: &'a str,
    pub add: f64,
}

/// What a revision changed, kept as revision.json in its folder.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Revision {
    pub model: String,
    pub parameter: String,
    /// relative to the library folder
    pub file: String,
    pub line: usize,
    pub old_value: f64,
    pub new_value: f64,
    pub added: f64,
    /// the revised library, e.g. build/revisions/NAME/libs.tech/combined/sky130.lib.spice
    pub library: String,
    /// folders beside the copied library folder that link to the source's own, for includes that leave it
    pub links: Vec<String>,
    /// stored form of the library that was copied
    pub source: String,
    pub section: String,
    pub command: String,
}

/// Where the one value of a parameter stands in one file.
#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    pub file: PathBuf,
    /// 1-based line of the value
    pub line: usize,
    /// byte range of the value in the file's text
    pub start: usize,
    pub end: usize,
    pub text: String,
}

/// A parameter value in a line, as a byte range.
fn value_spans(line: &str, parameter: &str) -> Vec<(usize, usize)> {
    let code = match line.find(" $").or_else(|| line.find("\t$")) {
        Some(position) => &line[..position],
        None => line,
    };
    let lower = code.to_ascii_lowercase();
    let name = parameter.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let mut spans = Vec::new();
    let mut from = 0;
    while let Some(offset) = lower[from..].find(&name) {
        let start = from + offset;
        from = start + name.len();
        let before = start.checked_sub(1).map(|index| bytes[index]);
        if before.is_some_and(|byte| !(byte.is_ascii_whitespace() || byte == b'+' || byte == b'(')) {
            continue;
        }

        // skip blanks around the equals sign
        let mut index = from;
        while index < bytes.len() && bytes[index].is_ascii_whitespace() {
            index += 1;
        }
        if index >= bytes.len() || bytes[index] != b'=' {
            continue;
        }
        index += 1;
        while index < bytes.len() && bytes[index].is_ascii_whitespace() {
            index += 1;
        }
        let value_start = index;
        while index < bytes.len() && !bytes[index].is_ascii_whitespace() && bytes[index] != b')' {
            index += 1;
        }
        spans.push((value_start, index));
    }
    spans
}

/// Line ranges (first, last, 0-based) of every `.model <model>` card in a text.
fn cards(lines: &[&str], model: &str) -> Vec<(usize, usize)> {
    let mut found = Vec::new();
    for (index, line) in lines.iter().enumerate() {
        let mut words = line.split_whitespace();
        let is_card = words.next().is_some_and(|word| word.eq_ignore_ascii_case(".model"))
            && words.next().is_some_and(|word| word.eq_ignore_ascii_case(model));
        if !is_card {
            continue;
        }

        // follow continuation lines over comments and blank lines
        let mut last = index;
        for (next, text) in lines.iter().enumerate().skip(index + 1) {
            let trimmed = text.trim_start();
            if trimmed.starts_with('+') {
                last = next;
            } else if !(trimmed.is_empty() || trimmed.starts_with('*')) {
                break;
            }
        }
        found.push((index, last));
    }
    found
}

/// Finds the one value of `parameter` in the one `.model <model>` card among `files`.
pub fn find(files: &[PathBuf], model: &str, parameter: &str) -> Result<Found> {
    // find the card in every file
    let mut matches = Vec::new();
    for file in files {
        let bytes = std::fs::read(file).with_context(|| format!("cannot read model file {}", file.display()))?;
        let text = String::from_utf8_lossy(&bytes);
        if !text.to_ascii_lowercase().contains(&model.to_ascii_lowercase()) {
            continue;
        }
        let lines: Vec<&str> = text.split_inclusive('\n').collect();
        for (first, last) in cards(&lines, model) {
            matches.push((file.clone(), text.to_string(), first, last));
        }
    }
    let (file, text, first, last) = match matches.len() {
        1 => matches.remove(0),
        0 => bail!("model card {model} is in none of the {} files searched", files.len()),
        count => {
            let places: Vec<String> = matches.iter().map(|(file, _, first, _)| format!("{} line {}", file.display(), first + 1)).collect();
            bail!("model card {model} is defined {count} times: {}", places.join(", "))
        }
    };

    // find the parameter in the card
    let lines: Vec<&str> = text.split_inclusive('\n').collect();
    let offset_of = |line: usize| lines[..line].iter().map(|text| text.len()).sum::<usize>();
    let mut values = Vec::new();
    for (index, line) in lines.iter().enumerate().take(last + 1).skip(first) {
        if line.trim_start().starts_with('*') {
            continue;
        }
        for (start, end) in value_spans(line, parameter) {
            values.push((index, offset_of(index) + start, offset_of(index) + end));
        }
    }
    let place = format!("card {model} ({} line {})", file.display(), first + 1);
    let (line, start, end) = match values.as_slice() {
        [one] => *one,
        [] => bail!("{place} has no parameter {parameter}"),
        several => {
            let numbers: Vec<String> = several.iter().map(|(line, _, _)| (line + 1).to_string()).collect();
            bail!("{place} sets {parameter} {} times (lines {})", several.len(), numbers.join(", "))
        }
    };
    Ok(Found { file, line: line + 1, start, end, text: text[start..end].to_string() })
}

/// Drops `.` and folds `..` into the folder before it, without reading the file system.
fn lexical(path: &Path) -> PathBuf {
    let mut folded = PathBuf::new();
    for part in path.components() {
        match part {
            std::path::Component::CurDir => {}
            std::path::Component::ParentDir => {
                if !folded.pop() {
                    folded.push(part);
                }
            }
            other => folded.push(other),
        }
    }
    folded
}

/// Every file that an include of the folder names outside the folder, with `..` folded.
fn outside_targets(source: &Path) -> Result<Vec<PathBuf>> {
    let mut targets = Vec::new();
    let mut pending = vec![source.to_path_buf()];
    while let Some(folder) = pending.pop() {
        for entry in std::fs::read_dir(&folder).with_context(|| format!("cannot list {}", folder.display()))? {
            let path = entry?.path();
            if path.is_dir() {
                pending.push(path);
                continue;
            }
            let Ok(text) = String::from_utf8(std::fs::read(&path).with_context(|| format!("cannot read {}", path.display()))?) else {
                continue;
            };
            for line in text.lines() {
                let Some(target) = include_target(line) else { continue };
                let resolved = lexical(&folder.join(target));
                if !resolved.starts_with(source) && !targets.contains(&resolved) {
                    targets.push(resolved);
                }
            }
        }
    }
    targets.sort();
    Ok(targets)
}

/// The copy's layout: the library folder under its path from the nearest folder that also holds every outside
/// include, and one link for each top folder of those includes. The kit's corner files reach libs.ref by relative
/// paths (../../../libs.ref/...), so the copy keeps them working without editing a byte of them.
fn layout(source: &Path) -> Result<(PathBuf, PathBuf, Vec<String>)> {
    let targets = outside_targets(source)?;
    let mut ancestor = source.to_path_buf();
    while !targets.iter().all(|target| target.starts_with(&ancestor)) {
        if !ancestor.pop() {
            bail!("the includes of {} share no folder with it", source.display());
        }
    }
    let inner = source.strip_prefix(&ancestor).expect("an ancestor").to_path_buf();
    let first = |path: &Path| path.components().next().map(|part| part.as_os_str().to_string_lossy().to_string());
    let mut links: Vec<String> =
        targets.iter().filter_map(|target| first(target.strip_prefix(&ancestor).expect("an ancestor"))).collect();
    links.sort();
    links.dedup();
    if let Some(shared) = links.iter().find(|link| first(&inner).as_deref() == Some(link.as_str())) {
        bail!("includes of {} reach into {shared}, which also holds the library folder, so the copy cannot link it", source.display());
    }
    Ok((ancestor, inner, links))
}

/// The file named by an `.include` or `.inc` line, without its quotes.
fn include_target(line: &str) -> Option<&str> {
    let trimmed = line.trim();
    let (keyword, rest) = trimmed.split_once(char::is_whitespace)?;
    if !(keyword.eq_ignore_ascii_case(".include") || keyword.eq_ignore_ascii_case(".inc")) {
        return None;
    }
    let target = rest.trim().trim_matches(|character| character == '"' || character == '\'');
    (!target.is_empty()).then_some(target)
}

/// Copies a folder's files and subfolders.
fn copy_folder(from: &Path, to: &Path) -> Result<()> {
    std::fs::create_dir_all(to).with_context(|| format!("cannot create {}", to.display()))?;
    let entries = std::fs::read_dir(from).with_context(|| format!("cannot list {}", from.display()))?;
    for entry in entries {
        let path = entry?.path();
        let target = to.join(path.file_name().ok_or_else(|| anyhow!("{} has no name", path.display()))?);
        if path.is_dir() {
            copy_folder(&path, &target)?;
        } else {
            std::fs::copy(&path, &target).with_context(|| format!("cannot copy {} to {}", path.display(), target.display()))?;
        }
    }
    Ok(())
}

/// Removes the folder being built unless it was renamed into place.
struct Partial(Option<PathBuf>);

impl Drop for Partial {
    fn drop(&mut self) {
        if let Some(folder) = self.0.take() {
            let _ = std::fs::remove_dir_all(folder);
        }
    }
}

/// Copies the folder of `library` to `out` with one parameter of one model card changed, and writes revision.json
/// in `out`. The copy is built under a temporary name and renamed into place, and an earlier revision at `out` is
/// removed first, so a failed run leaves no folder at `out`.
pub fn build(library: &Path, section: &str, change: &Change, out: &Path, command: &str) -> Result<Revision> {
    if !change.add.is_finite() {
        bail!("--add {}: the amount must be a finite number", change.add);
    }
    let folder = library.parent().ok_or_else(|| anyhow!("model library {} has no folder", library.display()))?;
    let source = std::path::absolute(folder).with_context(|| format!("cannot resolve {}", folder.display()))?;
    let target = std::path::absolute(out).with_context(|| format!("cannot resolve {}", out.display()))?;
    if target.starts_with(&source) || source.starts_with(&target) {
        bail!("--out {} and the model library folder {} must not hold one another", out.display(), folder.display());
    }

    // remove an earlier revision, and nothing else
    if out.exists() {
        if !out.join(RECORD).is_file() {
            bail!("--out {} exists and holds no {RECORD}, so it is not a model revision to replace", out.display());
        }
        std::fs::remove_dir_all(out).with_context(|| format!("cannot remove the earlier revision {}", out.display()))?;
    }

    // find the value, in a file that the corner's section reads
    let files = models::library_files(library)?;
    let found = find(&files, change.model, change.parameter)?;
    let canonical = |path: &Path| path.canonicalize().with_context(|| format!("cannot resolve {}", path.display()));
    let held = canonical(&found.file)?;
    let read = bins::section_files(library, section)?.iter().map(|file| canonical(file)).collect::<Result<Vec<_>>>()?;
    if !read.contains(&held) {
        bail!("card {} is in {}, which section {section} of {} does not include", change.model, found.file.display(), library.display());
    }
    let old_value = spice_number(&found.text).map_err(|error| {
        anyhow!("{} = {} in card {} ({} line {}) is not a number: {error}", change.parameter, found.text, change.model, found.file.display(), found.line)
    })?;
    let new_value = old_value + change.add;
    let relative = found.file.strip_prefix(folder).with_context(|| format!("{} is outside {}", found.file.display(), folder.display()))?;

    // build the copy under a temporary name, in the source's layout
    let (ancestor, inner, links) = layout(&lexical(&source))?;
    let name = out.file_name().ok_or_else(|| anyhow!("--out {} names no folder", out.display()))?.to_string_lossy().to_string();
    let parent = out.parent().filter(|parent| !parent.as_os_str().is_empty()).unwrap_or(Path::new("."));
    std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    let partial_path = parent.join(format!(".{name}.partial-{}", std::process::id()));
    if partial_path.exists() {
        std::fs::remove_dir_all(&partial_path).with_context(|| format!("cannot remove {}", partial_path.display()))?;
    }
    let mut partial = Partial(Some(partial_path.clone()));
    copy_folder(folder, &partial_path.join(&inner))?;
    for link in &links {
        std::os::unix::fs::symlink(ancestor.join(link), partial_path.join(link))
            .with_context(|| format!("cannot link {} in {}", link, partial_path.display()))?;
    }

    // change the value in the copy
    let copied = partial_path.join(&inner).join(relative);
    let text = std::fs::read_to_string(&copied).with_context(|| format!("cannot read {} as text", copied.display()))?;
    let revised = format!("{}{new_value}{}", &text[..found.start], &text[found.end..]);
    write_atomic(&copied, revised.as_bytes())?;

    // read the value back from the copy
    let library_name = library.file_name().unwrap_or_default();
    let check = find(&models::library_files(&partial_path.join(&inner).join(library_name))?, change.model, change.parameter)?;
    if spice_number(&check.text)? != new_value || check.line != found.line {
        bail!("the copy holds {} = {} on line {}, not {new_value} on line {}", change.parameter, check.text, check.line, found.line);
    }

    // record the change, then move the copy into place
    let revision = Revision {
        model: change.model.to_string(),
        parameter: change.parameter.to_string(),
        file: relative.display().to_string(),
        line: found.line,
        old_value,
        new_value,
        added: change.add,
        library: out.join(&inner).join(library_name).display().to_string(),
        links,
        source: provenance::stored_library(library, &provenance::pdk_root()),
        section: section.to_string(),
        command: command.to_string(),
    };
    crate::samples::write_json_atomic(&partial_path.join(RECORD), &revision)?;
    std::fs::rename(&partial_path, out).with_context(|| format!("cannot rename {} to {}", partial_path.display(), out.display()))?;
    partial.0 = None;
    Ok(revision)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_of_whole_parameter_names() {
        let line = "+ ngcon = 1 vth0 = 0.6243 lvth0 = -9.4E-9\n";
        let spans = value_spans(line, "vth0");
        assert_eq!(spans.len(), 1);
        assert_eq!(&line[spans[0].0..spans[0].1], "0.6243");
        assert_eq!(value_spans("+ VTH0=0.5 k1 = 2\n", "vth0").len(), 1);
        let card = ".model n.1 nmos (vth0=0.5)\n";
        let spans = value_spans(card, "vth0");
        assert_eq!(spans.len(), 1);
        assert_eq!(&card[spans[0].0..spans[0].1], "0.5");
        assert!(value_spans("+ vth0x = 1 lvth0 = 2 vth0\n", "vth0").is_empty());
        assert!(value_spans("+ k1 = 1 $ vth0 = 2\n", "vth0").is_empty());
    }

    #[test]
    fn include_targets_and_folded_paths() {
        assert_eq!(include_target(".include \"../../../libs.ref/a.spice\"\n"), Some("../../../libs.ref/a.spice"));
        assert_eq!(include_target(".INC continuous/models_fet.spice"), Some("continuous/models_fet.spice"));
        assert_eq!(include_target(".lib tt\n"), None);
        assert_eq!(include_target("* .include x\n"), None);
        assert_eq!(lexical(Path::new("/pdk/libs.tech/combined/corners/../../../libs.ref/a.spice")), Path::new("/pdk/libs.ref/a.spice"));
        assert_eq!(lexical(Path::new("/pdk/combined/corners/sf/./../all.spice")), Path::new("/pdk/combined/corners/all.spice"));
    }

    #[test]
    fn cards_run_over_continuations_and_comments() {
        let text = ".model a.1 nmos\n+ k1 = 1\n* note\n\n+ vth0 = 2\n.model a.2 nmos\n+ vth0 = 3\nr1 a b 1\n";
        let lines: Vec<&str> = text.split_inclusive('\n').collect();
        assert_eq!(cards(&lines, "a.1"), [(0, 4)]);
        assert_eq!(cards(&lines, "A.2"), [(5, 6)]);
        assert!(cards(&lines, "a.3").is_empty());
    }
}
