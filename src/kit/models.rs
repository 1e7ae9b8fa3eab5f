// Model library sections

use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Result};

use super::netlist::logical_lines;
use super::read_kit_file;

/// One `.lib` section with the `.param` lines written directly inside it.
#[derive(Debug, Clone, PartialEq)]
pub struct Section {
    pub name: String,
    pub line: usize,
    pub params: Vec<(String, String)>,
}

/// Every file in the model library's folder, sorted, so that a run can be tied to the models it read.
pub fn library_files(library: &Path) -> Result<Vec<PathBuf>> {
    let folder = library.parent().ok_or_else(|| anyhow!("model library {} has no folder", library.display()))?;
    let mut files = Vec::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(next) = pending.pop() {
        let entries = std::fs::read_dir(&next).map_err(|error| anyhow!("cannot list {}: {error}", next.display()))?;
        for entry in entries {
            let path = entry?.path();
            if path.is_dir() {
                pending.push(path);
            } else if path.is_file() {
                files.push(path);
            }
        }
    }
    if !files.contains(&library.to_path_buf()) {
        bail!("model library {} is not a file of its folder", library.display());
    }
    files.sort();
    Ok(files)
}

pub fn library_sections(library: &Path) -> Result<Vec<String>> {
    let sections = read_sections(library)?;
    Ok(sections.into_iter().map(|section| section.name).collect())
}

pub fn section_params(library: &Path, section: &str) -> Result<Vec<(String, String)>> {
    let sections = read_sections(library)?;
    Ok(find_section(&sections, section, library)?.params.clone())
}

pub fn mismatch_switch(library: &Path, section: &str) -> Result<String> {
    let sections = read_sections(library)?;
    let mismatch = format!("{section}_mm");
    let plain = find_section(&sections, section, library)?;
    let varied = find_section(&sections, &mismatch, library)?;
    let differing = differing_params(plain, varied);
    match differing.as_slice() {
        [name] => Ok(name.clone()),
        [] => bail!(
            "sections {section} and {mismatch} of {} differ in no parameter, so no mismatch switch is known",
            library.display()
        ),
        names => bail!(
            "sections {section} and {mismatch} of {} differ in {} parameters ({}), so the mismatch switch is ambiguous",
            library.display(),
            names.len(),
            names.join(", ")
        ),
    }
}

/// Names of the parameters whose values differ between two sections,
/// including those that only one of them sets.
pub fn differing_params(first: &Section, second: &Section) -> Vec<String> {
    let mut names: Vec<String> = Vec::new();
    for (name, value) in &first.params {
        let other = second
            .params
            .iter()
            .find(|(key, _)| key == name)
            .map(|(_, value)| value);
        if other.is_none_or(|other| !same_value(value, other)) {
            names.push(name.clone());
        }
    }
    for (name, _) in &second.params {
        if !first.params.iter().any(|(key, _)| key == name) {
            names.push(name.clone());
        }
    }
    names
}

fn same_value(first: &str, second: &str) -> bool {
    match (first.parse::<f64>(), second.parse::<f64>()) {
        (Ok(first), Ok(second)) => first == second,
        _ => first.eq_ignore_ascii_case(second),
    }
}

fn find_section<'a>(sections: &'a [Section], name: &str, library: &Path) -> Result<&'a Section> {
    sections
        .iter()
        .find(|section| section.name.eq_ignore_ascii_case(name))
        .ok_or_else(|| {
            let names: Vec<&str> = sections
                .iter()
                .map(|section| section.name.as_str())
                .collect();
            anyhow!(
                "section {name} is not in {} (sections: {})",
                library.display(),
                names.join(", ")
            )
        })
}

pub fn read_sections(library: &Path) -> Result<Vec<Section>> {
    let text = read_kit_file(library)?;
    parse_sections(&text).map_err(|error| anyhow!("{}: {error}", library.display()))
}

pub fn parse_sections(text: &str) -> Result<Vec<Section>> {
    let mut sections: Vec<Section> = Vec::new();
    let mut open: Option<Section> = None;

    for (line_number, line) in logical_lines(text) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words[0].to_ascii_lowercase();
        match keyword.as_str() {
            // Open a section, but pass over a .lib call that names a file and a section
            ".lib" if words.len() == 2 => {
                if let Some(current) = &open {
                    bail!(
                        "line {line_number}: section {} opens inside section {}",
                        words[1],
                        current.name
                    );
                }
                if sections
                    .iter()
                    .any(|section| section.name.eq_ignore_ascii_case(words[1]))
                {
                    bail!("line {line_number}: section {} is defined twice", words[1]);
                }
                open = Some(Section {
                    name: words[1].to_string(),
                    line: line_number,
                    params: Vec::new(),
                });
            }
            ".lib" if words.len() == 3 => {}
            ".lib" => bail!("line {line_number}: .lib line cannot be parsed: {line:?}"),
            ".endl" => {
                let Some(current) = open.take() else {
                    bail!("line {line_number}: .endl outside a section");
                };
                if let Some(name) = words.get(1) {
                    if !name.eq_ignore_ascii_case(&current.name) {
                        bail!(
                            "line {line_number}: .endl {name} closes section {}",
                            current.name
                        );
                    }
                }
                sections.push(current);
            }
            ".param" => {
                if let Some(current) = open.as_mut() {
                    for (name, value) in parse_param_line(&line)
                        .map_err(|error| anyhow!("line {line_number}: {error}"))?
                    {
                        if current.params.iter().any(|(key, _)| *key == name) {
                            bail!(
                                "line {line_number}: parameter {name} is set twice in section {}",
                                current.name
                            );
                        }
                        current.params.push((name, value));
                    }
                }
            }
            _ => {}
        }
    }

    if let Some(current) = open {
        bail!(
            "section {} opened at line {} has no .endl",
            current.name,
            current.line
        );
    }
    if sections.is_empty() {
        bail!("no .lib sections found");
    }
    Ok(sections)
}

/// Splits `.param a=1 b = {x+1}` into lowercased names and their values.
fn parse_param_line(line: &str) -> Result<Vec<(String, String)>> {
    let rest = line
        .split_once(char::is_whitespace)
        .map(|(_, rest)| rest.trim())
        .unwrap_or_default();
    if rest.is_empty() {
        bail!(".param line has no assignment");
    }

    // Split at top-level blanks, keeping braces and quotes whole
    let mut words: Vec<String> = vec![String::new()];
    let mut depth = 0i32;
    let mut quoted = false;
    for character in rest.chars() {
        match character {
            '{' if !quoted => depth += 1,
            '}' if !quoted => depth -= 1,
            '\'' | '"' => quoted = !quoted,
            _ => {}
        }
        if character.is_whitespace() && depth == 0 && !quoted {
            if !words.last().is_some_and(String::is_empty) {
                words.push(String::new());
            }
        } else {
            words.last_mut().expect("one word").push(character);
        }
    }
    if depth != 0 || quoted {
        bail!(".param line has unbalanced braces or quotes: {line:?}");
    }
    words.retain(|word| !word.is_empty());

    // Join "a", "=", "1" and "a=", "1" into one assignment
    let mut assignments: Vec<(String, String)> = Vec::new();
    let mut index = 0;
    while index < words.len() {
        let mut word = words[index].clone();
        index += 1;
        while (word.ends_with('=') || words.get(index).is_some_and(|next| next.starts_with('=')))
            && index < words.len()
        {
            word.push_str(&words[index]);
            index += 1;
        }
        let Some((name, value)) = word.split_once('=') else {
            bail!(".param line has {word:?} without a value");
        };
        if name.is_empty() || value.is_empty() {
            bail!(".param line has a broken assignment {word:?}");
        }
        assignments.push((name.to_ascii_lowercase(), value.to_string()));
    }
    Ok(assignments)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn section(params: &[(&str, &str)]) -> Section {
        Section {
            name: "s".to_string(),
            line: 1,
            params: params
                .iter()
                .map(|(name, value)| (name.to_string(), value.to_string()))
                .collect(),
        }
    }

    #[test]
    fn reads_sections_and_params() {
        eprintln!("sections, calls, includes and params");
        let text = "* library\n.lib tt\n.param MC_MM_SWITCH=0 corner_factor = 1\n.include x.spice\n.lib other.lib tt\n.endl tt\n.LIB tt_mm\n.PARAM mc_mm_switch=1\n+ corner_factor={1}\n.ENDL\n";
        let sections = parse_sections(text).unwrap();
        assert_eq!(sections.len(), 2);
        assert_eq!(
            sections[0].params,
            [
                ("mc_mm_switch".into(), "0".into()),
                ("corner_factor".into(), "1".into())
            ]
        );
        assert_eq!(
            sections[1].params[1],
            ("corner_factor".into(), "{1}".into())
        );
    }

    #[test]
    fn finds_differences_in_either_order() {
        eprintln!("differing params in both orders, values compared as numbers");
        let plain = section(&[("a", "0"), ("b", "1"), ("c", "1.0")]);
        let varied = section(&[("a", "1"), ("b", "1"), ("c", "1")]);
        assert_eq!(differing_params(&plain, &varied), ["a"]);
        assert_eq!(differing_params(&varied, &plain), ["a"]);

        let extra = section(&[("a", "0"), ("b", "1"), ("c", "1"), ("d", "2")]);
        assert_eq!(differing_params(&plain, &extra), ["d"]);
        assert_eq!(differing_params(&extra, &plain), ["d"]);
    }

    #[test]
    fn refuses_broken_libraries() {
        eprintln!("unterminated, nested, mismatched, repeated and broken sections");
        let cases = [
            (".lib tt\n.param a=0\n", "has no .endl"),
            (".lib tt\n.lib ss\n.endl ss\n.endl tt\n", "opens inside"),
            (".lib tt\n.endl ss\n", "closes section tt"),
            (".endl tt\n", "outside a section"),
            (".lib tt\n.param a=0\n.param a=1\n.endl\n", "set twice"),
            (".lib tt\n.param a\n.endl\n", "without a value"),
            (".lib tt\n.param a={1\n.endl\n", "unbalanced"),
            (".lib tt\n.endl\n.lib tt\n.endl\n", "defined twice"),
            ("* nothing\n", "no .lib sections"),
        ];
        for (text, expected) in cases {
            let error = parse_sections(text).unwrap_err().to_string();
            assert!(error.contains(expected), "{text:?} gave {error}");
        }
    }
}
