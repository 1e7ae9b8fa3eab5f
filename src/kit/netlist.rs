// Kit cell netlists

use std::path::Path;

use anyhow::{anyhow, bail, Result};

use super::read_kit_file;

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub w_um: f64,
    pub l_um: f64,
    pub extra: Vec<(String, String)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

pub fn read_subckt(spice: &Path, cell: &str) -> Result<Subckt> {
    let text = read_kit_file(spice)?;
    parse_subckt(&text, cell).map_err(|error| anyhow!("{}: {error}", spice.display()))
}

pub fn parse_subckt(text: &str, cell: &str) -> Result<Subckt> {
    let lines = logical_lines(text);

    // Find the one definition of the cell
    let mut starts = lines.iter().enumerate().filter(|(_, (_, line))| {
        let mut words = line.split_whitespace();
        words
            .next()
            .is_some_and(|word| word.eq_ignore_ascii_case(".subckt"))
            && words
                .next()
                .is_some_and(|word| word.eq_ignore_ascii_case(cell))
    });
    let (start, (start_line, head)) = match (starts.next(), starts.next()) {
        (Some(found), None) => found,
        (None, _) => bail!("subcircuit {cell} is not in the netlist"),
        (Some((_, (first, _))), Some((_, (second, _)))) => {
            bail!("subcircuit {cell} is defined twice (lines {first} and {second})")
        }
    };

    let mut words = head.split_whitespace().skip(1);
    let name = words.next().unwrap_or_default().to_string();
    let ports: Vec<String> = words.map(str::to_string).collect();
    if let Some(parameter) = ports
        .iter()
        .find(|port| port.contains('=') || port.eq_ignore_ascii_case("params:"))
    {
        bail!("line {start_line}: subcircuit {cell} has parameter {parameter}, which is not read");
    }

    // Read devices up to .ends
    let mut devices = Vec::new();
    for (line_number, line) in &lines[start + 1..] {
        let first = line.split_whitespace().next().unwrap_or_default();
        if first.eq_ignore_ascii_case(".ends") {
            return Ok(Subckt {
                name,
                ports,
                devices,
            });
        }
        if first.starts_with('.') {
            bail!("line {line_number}: {first} inside subcircuit {cell} is not read");
        }
        let device = parse_device(line).map_err(|error| anyhow!("line {line_number}: {error}"))?;
        devices.push(device);
    }
    bail!("line {start_line}: subcircuit {cell} has no .ends")
}

impl Subckt {
    pub fn render(&self) -> String {
        let mut text = format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for device in &self.devices {
            text.push_str(&format!(
                "{} {} {} w={} l={}",
                device.name,
                device.nodes.join(" "),
                device.model,
                device.w_um,
                device.l_um
            ));
            for (key, value) in &device.extra {
                text.push_str(&format!(" {key}={value}"));
            }
            text.push('\n');
        }
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }

    pub fn device(&self, name: &str) -> Result<&Device> {
        self.devices
            .iter()
            .find(|device| device.name.eq_ignore_ascii_case(name))
            .ok_or_else(|| anyhow!("subcircuit {} has no device {name}", self.name))
    }
}

/// Joins `+` continuation lines and drops comments and blank lines. Each
/// line keeps the number of its first physical line.
pub fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = strip_comment(raw);
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some((_, previous)) = lines.last_mut() {
                previous.push(' ');
                previous.push_str(rest.trim());
                continue;
            }
        }
        lines.push((index + 1, trimmed.to_string()));
    }
    lines
}

fn strip_comment(line: &str) -> &str {
    // Cut an inline $ comment, which must follow a blank
    match line.find(" $").or_else(|| line.find("\t$")) {
        Some(position) => &line[..position],
        None => line,
    }
}

fn parse_device(line: &str) -> Result<Device> {
    let bound = bind_equals(line);
    let words: Vec<&str> = bound.split_whitespace().collect();

    let name = words.first().copied().unwrap_or_default().to_string();
    let kind = name
        .chars()
        .next()
        .map(|letter| letter.to_ascii_lowercase());
    if !matches!(kind, Some('x') | Some('m')) {
        bail!("device {name} is not a transistor instance (X or M), so it cannot be read");
    }

    // Split positional words from parameters
    let split = words
        .iter()
        .skip(1)
        .position(|word| word.contains('='))
        .map_or(words.len(), |position| position + 1);
    let positional = &words[1..split];
    if positional.len() < 2 {
        bail!("device {name} has no nodes and model: {line:?}");
    }
    let (model, nodes) = positional.split_last().expect("two positional words");
    if kind == Some('m') && nodes.len() != 4 {
        bail!(
            "device {name} has {} nodes where a MOSFET has 4",
            nodes.len()
        );
    }

    let mut w_um = None;
    let mut l_um = None;
    let mut extra = Vec::new();
    for word in &words[split..] {
        let Some((key, value)) = word.split_once('=') else {
            bail!("device {name} has {word:?} after its parameters");
        };
        if key.is_empty() || value.is_empty() {
            bail!("device {name} has a broken parameter {word:?}");
        }
        match key.to_ascii_lowercase().as_str() {
            "w" => w_um = Some(spice_number(value).map_err(|error| anyhow!("device {name}: w {error}"))?),
            "l" => l_um = Some(spice_number(value).map_err(|error| anyhow!("device {name}: l {error}"))?),
            // Refuse a multiplier, because ngspice can silently drop m= on a subcircuit call
            "m" | "mult" => bail!("device {name} has {key}={value}; a multiplier is not rendered, repeat the device instead"),
            _ => extra.push((key.to_string(), value.to_string())),
        }
    }
    let w_um = w_um.ok_or_else(|| anyhow!("device {name} has no w"))?;
    let l_um = l_um.ok_or_else(|| anyhow!("device {name} has no l"))?;

    Ok(Device {
        name,
        nodes: nodes.iter().map(|node| node.to_string()).collect(),
        model: model.to_string(),
        w_um,
        l_um,
        extra,
    })
}

// Bind "w = 1" into "w=1"
fn bind_equals(line: &str) -> String {
    let mut bound = String::with_capacity(line.len());
    let mut characters = line.chars().peekable();
    while let Some(character) = characters.next() {
        if character == '=' {
            while bound.ends_with(char::is_whitespace) {
                bound.pop();
            }
            bound.push('=');
            while characters.peek().is_some_and(|next| next.is_whitespace()) {
                characters.next();
            }
        } else {
            bound.push(character);
        }
    }
    bound
}

/// Reads a SPICE number with an optional scale suffix (520000u is 0.52).
pub fn spice_number(text: &str) -> Result<f64> {
    let lower = text.to_ascii_lowercase();
    let bytes = lower.as_bytes();

    // Measure the numeric part
    let mut end = 0;
    if end < bytes.len() && (bytes[end] == b'+' || bytes[end] == b'-') {
        end += 1;
    }
    while end < bytes.len() && (bytes[end].is_ascii_digit() || bytes[end] == b'.') {
        end += 1;
    }
    if end < bytes.len() && bytes[end] == b'e' {
        let mut exponent = end + 1;
        if exponent < bytes.len() && (bytes[exponent] == b'+' || bytes[exponent] == b'-') {
            exponent += 1;
        }
        if exponent < bytes.len() && bytes[exponent].is_ascii_digit() {
            end = exponent;
            while end < bytes.len() && bytes[end].is_ascii_digit() {
                end += 1;
            }
        }
    }
    let mantissa: f64 = lower[..end]
        .parse()
        .map_err(|_| anyhow!("value {text:?} is not a SPICE number"))?;

    // Divide for small scales so that 150000u gives exactly the double nearest 0.15
    let value = match &lower[end..] {
        "" => mantissa,
        "t" => mantissa * 1e12,
        "g" => mantissa * 1e9,
        "meg" => mantissa * 1e6,
        "k" => mantissa * 1e3,
        "m" => mantissa / 1e3,
        "u" => mantissa / 1e6,
        "n" => mantissa / 1e9,
        "p" => mantissa / 1e12,
        "f" => mantissa / 1e15,
        suffix => bail!("value {text:?} has unknown scale suffix {suffix:?}"),
    };
    if !value.is_finite() {
        bail!("value {text:?} is not a finite number");
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;

    #[test]
    fn renders_clkbufkapwr_1() {
        eprintln!("render lpflow_clkbufkapwr_1 from the kit netlist");
        let kit = Kit::open("sky130A").unwrap();
        let subckt =
            read_subckt(&kit.cell_spice(), "sky130_fd_sc_hd__lpflow_clkbufkapwr_1").unwrap();
        assert_eq!(
            subckt.ports,
            ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"]
        );
        let expected =
            ".subckt sky130_fd_sc_hd__lpflow_clkbufkapwr_1 A KAPWR VGND VNB VPB VPWR X\n\
X0 VGND A a_75_212# VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n\
X1 X a_75_212# KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15\n\
X2 X a_75_212# VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n\
X3 KAPWR A a_75_212# VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15\n\
.ends sky130_fd_sc_hd__lpflow_clkbufkapwr_1\n";
        assert_eq!(subckt.render(), expected);
        assert_eq!(subckt.devices.len(), 4);
        assert!(!subckt.render().contains("m="));
    }

    #[test]
    fn reads_spice_numbers() {
        eprintln!("SPICE numbers and suffixes");
        let cases = [
            ("520000u", 0.52),
            ("150000u", 0.15),
            ("1e+06u", 1.0),
            ("0.42", 0.42),
            ("420n", 4.2e-7),
            ("3p", 3e-12),
            ("5f", 5e-15),
            ("2m", 2e-3),
            ("2MEG", 2e6),
            ("1k", 1e3),
            ("1g", 1e9),
            ("-1.5U", -1.5e-6),
        ];
        for (text, expected) in cases {
            assert_eq!(spice_number(text).unwrap(), expected, "{text}");
        }
        for text in ["", "u", "1x", "1uu", "abc", "1e"] {
            assert!(spice_number(text).is_err(), "{text} was accepted");
        }
    }

    #[test]
    fn joins_continuations_and_keywords_in_any_case() {
        eprintln!("continuation lines, spaced =, upper-case keywords");
        let text = "* cell\n.SUBCKT cell A Y VDD VSS\nX0 Y A VDD VDD\n+ pmos W = 420000u\n+ L=150000u ad=1p $ area\nXN Y A VSS VSS nmos w=0.42 l=0.15\n.ENDS\n";
        let subckt = parse_subckt(text, "CELL").unwrap();
        assert_eq!(subckt.devices.len(), 2);
        assert_eq!(subckt.devices[0].model, "pmos");
        assert_eq!(subckt.devices[0].w_um, 0.42);
        assert_eq!(
            subckt.devices[0].extra,
            [("ad".to_string(), "1p".to_string())]
        );
        assert_eq!(subckt.devices[1].nodes, ["Y", "A", "VSS", "VSS"]);
    }

    #[test]
    fn refuses_bad_netlists() {
        eprintln!("missing cell, m=, missing w or l, bad device, no .ends");
        let cases = [
            (
                ".subckt other A\nX0 A A A A n w=1 l=1\n.ends\n",
                "cell",
                "not in the netlist",
            ),
            (
                ".subckt cell A\nX0 A A A A n w=1 l=1 m=2\n.ends\n",
                "cell",
                "m=2",
            ),
            (
                ".subckt cell A\nX0 A A A A n l=1\n.ends\n",
                "cell",
                "has no w",
            ),
            (
                ".subckt cell A\nX0 A A A A n w=1\n.ends\n",
                "cell",
                "has no l",
            ),
            (".subckt cell A\nR0 A B 1k\n.ends\n", "cell", "R0"),
            (
                ".subckt cell A\nX0 A A A A n w=1q l=1\n.ends\n",
                "cell",
                "suffix",
            ),
            (
                ".subckt cell A\nM0 A A A n w=1 l=1\n.ends\n",
                "cell",
                "3 nodes",
            ),
            (".subckt cell A\nX0 A A A A n w=1 l=1\n", "cell", "no .ends"),
            (
                ".subckt cell A\n.ends\n.subckt cell A\n.ends\n",
                "cell",
                "defined twice",
            ),
            (".subckt cell A\n.param x=1\n.ends\n", "cell", ".param"),
        ];
        for (text, cell, expected) in cases {
            let error = parse_subckt(text, cell).unwrap_err().to_string();
            assert!(error.contains(expected), "{text:?} gave {error}");
        }
    }
}
