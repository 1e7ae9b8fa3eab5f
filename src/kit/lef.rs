// Cell sizes from LEF

use std::path::Path;

use anyhow::{anyhow, bail, Result};

use super::read_kit_file;

pub fn cell_size(lef: &Path, cell: &str) -> Result<(f64, f64)> {
    let text = read_kit_file(lef)?;
    parse_cell_size(&text, cell).map_err(|error| anyhow!("{}: {error}", lef.display()))
}

pub fn parse_cell_size(text: &str, cell: &str) -> Result<(f64, f64)> {
    // Number every word with its line, dropping # comments
    let words: Vec<(usize, &str)> = text
        .lines()
        .enumerate()
        .flat_map(|(index, line)| {
            let line = line.split('#').next().unwrap_or_default();
            line.split_whitespace().map(move |word| (index + 1, word))
        })
        .collect();

    // Find the one MACRO of the cell
    let starts: Vec<usize> = (0..words.len().saturating_sub(1))
        .filter(|&index| words[index].1 == "MACRO" && words[index + 1].1 == cell)
        .collect();
    let start = match starts.as_slice() {
        [start] => *start,
        [] => bail!("MACRO {cell} is not in the LEF"),
        [first, second, ..] => bail!(
            "MACRO {cell} is defined twice (lines {} and {})",
            words[*first].0,
            words[*second].0
        ),
    };
    let macro_line = words[start].0;
    let end = (start + 2..words.len().saturating_sub(1))
        .find(|&index| words[index].1 == "END" && words[index + 1].1 == cell)
        .ok_or_else(|| anyhow!("line {macro_line}: MACRO {cell} has no END {cell}"))?;

    // Read SIZE w BY h ;
    let mut size = None;
    for index in start + 2..end {
        let (line, word) = words[index];
        if word != "SIZE" {
            continue;
        }
        if size.is_some() {
            bail!("line {line}: MACRO {cell} has a second SIZE");
        }
        let parts: Vec<&str> = words[index + 1..(index + 5).min(end)]
            .iter()
            .map(|(_, word)| *word)
            .collect();
        let [width, "BY", height, ";"] = parts.as_slice() else {
            bail!(
                "line {line}: SIZE of MACRO {cell} cannot be parsed: {}",
                parts.join(" ")
            );
        };
        let number = |text: &str| -> Result<f64> {
            match text.parse::<f64>() {
                Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
                _ => bail!("line {line}: SIZE of MACRO {cell} has {text:?}, which is not a positive number"),
            }
        };
        size = Some((number(width)?, number(height)?));
    }
    size.ok_or_else(|| anyhow!("line {macro_line}: MACRO {cell} has no SIZE"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_the_size_of_one_macro() {
        eprintln!("SIZE of the named macro, not of its neighbour");
        let text = "MACRO a\n  SIZE 1.0 BY 2.0 ;\nEND a\nMACRO b # next\n  CLASS CORE ;\n  SIZE 0.46 BY 2.72 ;\n  PIN A\n  END A\nEND b\n";
        assert_eq!(parse_cell_size(text, "b").unwrap(), (0.46, 2.72));
        assert_eq!(parse_cell_size(text, "a").unwrap(), (1.0, 2.0));
    }

    #[test]
    fn refuses_broken_macros() {
        eprintln!("missing, repeated, unterminated and garbled macros");
        let cases = [
            ("MACRO a\n  SIZE 1 BY 2 ;\nEND a\n", "c", "not in the LEF"),
            ("MACRO a\n  CLASS CORE ;\nEND a\n", "a", "no SIZE"),
            (
                "MACRO a\n  SIZE 1 BY 2 ;\n  SIZE 1 BY 2 ;\nEND a\n",
                "a",
                "second SIZE",
            ),
            ("MACRO a\n  SIZE 1 BY 2 ;\n", "a", "no END"),
            ("MACRO a\n  SIZE 1 2 ;\nEND a\n", "a", "cannot be parsed"),
            (
                "MACRO a\n  SIZE x BY 2 ;\nEND a\n",
                "a",
                "not a positive number",
            ),
            (
                "MACRO a\n  SIZE 0 BY 2 ;\nEND a\n",
                "a",
                "not a positive number",
            ),
            ("MACRO a\nEND a\nMACRO a\nEND a\n", "a", "defined twice"),
        ];
        for (text, cell, expected) in cases {
            let error = parse_cell_size(text, cell).unwrap_err().to_string();
            assert!(error.contains(expected), "{text:?} gave {error}");
        }
    }
}
