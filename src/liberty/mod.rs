// Liberty writer

mod cell;
mod constraint;
mod files;
pub mod function;
mod library;

pub use cell::{cell_text, Views, MIN_SIDE_SAMPLES};
pub use files::{write_cell_file, write_header_file};
pub use library::{header_text, CONSTRAINT_TEMPLATE, DELAY_TEMPLATE, PULSE_TEMPLATE, WAVEFORM_NAME};

/// Decimal places of every written number. Under "1ns" the last place is 1e-7 ps.
pub const DECIMALS: usize = 10;

pub fn number(value: f64) -> String {
    let text = format!("{value:.DECIMALS$}");

    // Print a value that rounds to zero without its sign
    if text.trim_start_matches('-').chars().all(|c| c == '0' || c == '.') {
        return format!("{:.DECIMALS$}", 0.0);
    }
    text
}

pub fn numbers(values: &[f64]) -> String {
    values.iter().map(|&value| number(value)).collect::<Vec<_>>().join(", ")
}

/// Writes a carried attribute value, quoted unless it is a number.
fn attribute_value(value: &str) -> String {
    if value.parse::<f64>().is_ok() {
        value.to_string()
    } else {
        format!("\"{value}\"")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fixed_precision() {
        assert_eq!(number(12.3e-12 / 1e-9), "0.0123000000");
        assert_eq!(number(1.5), "1.5000000000");
        assert_eq!(number(-2.5e-11), "0.0000000000");
        assert_eq!(number(-0.25), "-0.2500000000");
        assert_eq!(numbers(&[0.1, 0.2]), "0.1000000000, 0.2000000000");
    }

    #[test]
    fn quoting() {
        assert_eq!(attribute_value("true"), "\"true\"");
        assert_eq!(attribute_value("(!VPWR+VGND)"), "\"(!VPWR+VGND)\"");
        assert_eq!(attribute_value("10.0"), "10.0");
    }
}
