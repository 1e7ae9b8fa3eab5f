// Simulator options and model parameters of a candidate

use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::kit::models;

/// Simulator options that a candidate may set, with the kind of value each takes
pub const OPTIONS: &[(&str, Value)] = &[
    ("reltol", Value::Tolerance),
    ("abstol", Value::Tolerance),
    ("vntol", Value::Tolerance),
    ("chgtol", Value::Tolerance),
    ("trtol", Value::Tolerance),
    ("method", Value::Method),
    ("maxord", Value::Order),
];

/// Model parameters that a candidate may alter
pub const PARAMS: &[&str] = &["mismatch_factor"];

/// ngspice integrates with gear up to order 6.
pub const MAX_ORDER: u32 = 6;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Value {
    /// a positive finite number
    Tolerance,
    /// trap or gear
    Method,
    /// a whole number from 1 to MAX_ORDER
    Order,
}

/// Reads one `--option KEY=VALUE` of the list and gives it back with the key in lower case.
pub fn check_option(text: &str) -> Result<String> {
    let Some((key, value)) = text.split_once('=') else {
        bail!("--option {text:?} is not KEY=VALUE");
    };
    let key = key.trim().to_ascii_lowercase();
    let value = value.trim();
    let names: Vec<&str> = OPTIONS.iter().map(|(name, _)| *name).collect();
    let Some((_, kind)) = OPTIONS.iter().find(|(name, _)| *name == key) else {
        bail!("--option {text}: {key:?} is not an option a candidate may set ({})", names.join(", "));
    };
    match kind {
        Value::Tolerance => {
            let number: f64 = value.parse().with_context(|| format!("--option {text}: {value:?} is not a number"))?;
            if !(number.is_finite() && number > 0.0) {
                bail!("--option {text}: {key} must be a positive finite number");
            }
        }
        Value::Method => {
            if value != "trap" && value != "gear" {
                bail!("--option {text}: method must be trap or gear");
            }
        }
        Value::Order => {
            let order: u32 = value.parse().with_context(|| format!("--option {text}: {value:?} is not a whole number"))?;
            if !(1..=MAX_ORDER).contains(&order) {
                bail!("--option {text}: maxord must lie from 1 to {MAX_ORDER}");
            }
        }
    }
    Ok(format!("{key}={value}"))
}

/// Checks a list of options, each key at most once.
pub fn check_options(texts: &[String]) -> Result<Vec<String>> {
    let mut options: Vec<String> = Vec::new();
    for text in texts {
        let option = check_option(text)?;
        let key = option.split_once('=').map(|(key, _)| key).unwrap_or_default();
        if options.iter().any(|other| other.split_once('=').map(|(other, _)| other) == Some(key)) {
            bail!("--option {key} is given twice");
        }
        options.push(option);
    }
    Ok(options)
}

/// Reads one `--param NAME=VALUE`. The name must be one of PARAMS and the value a positive finite number.
pub fn parse_param(text: &str) -> Result<(String, f64)> {
    let Some((name, value)) = text.split_once('=') else {
        bail!("--param {text:?} is not NAME=VALUE");
    };
    let name = name.trim().to_ascii_lowercase();
    if name.contains("mc_mm_switch") {
        bail!("--param {text}: the mismatch switch is set by the section alone (the plain section for sample 0, the _mm section for the draws)");
    }
    if !PARAMS.contains(&name.as_str()) {
        bail!("--param {text}: {name:?} is not a parameter a candidate may alter ({})", PARAMS.join(", "));
    }
    let number: f64 = value.trim().parse().with_context(|| format!("--param {text}: {:?} is not a number", value.trim()))?;
    if !(number.is_finite() && number > 0.0) {
        bail!("--param {text}: {name} must be a positive finite number");
    }
    Ok((name, number))
}

/// Checks a list of parameters, each name at most once.
pub fn parse_params(texts: &[String]) -> Result<Vec<(String, f64)>> {
    let mut params: Vec<(String, f64)> = Vec::new();
    for text in texts {
        let param = parse_param(text)?;
        if params.iter().any(|(name, _)| *name == param.0) {
            bail!("--param {} is given twice", param.0);
        }
        params.push(param);
    }
    Ok(params)
}

/// Fails unless both sections of the library define every parameter, because an alterparam of a name that a section
/// does not define changes nothing.
pub fn check_params_in(library: &Path, sections: &[&str], params: &[(String, f64)]) -> Result<()> {
    for section in sections {
        let defined = models::section_params(library, section)?;
        for (name, _) in params {
            if !defined.iter().any(|(other, _)| other.eq_ignore_ascii_case(name)) {
                bail!("--param {name}: section {section} of {} defines no .param {name}", library.display());
            }
        }
    }
    Ok(())
}

/// Fails unless the model library is a file that holds both sections.
pub fn check_library(library: &Path, sections: &[&str]) -> Result<()> {
    if !library.is_file() {
        bail!("model library {} is not a file", library.display());
    }
    let found = models::library_sections(library)?;
    for section in sections {
        if !found.iter().any(|name| name.eq_ignore_ascii_case(section)) {
            bail!("model library {} has no section {section} (sections: {})", library.display(), found.join(", "));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn whitelisted_options_pass_with_their_values() {
        for (text, expected) in [
            ("reltol=1e-4", "reltol=1e-4"),
            ("RELTOL=1e-4", "reltol=1e-4"),
            ("abstol=1e-300", "abstol=1e-300"),
            ("vntol=1e-6", "vntol=1e-6"),
            ("chgtol=1e-14", "chgtol=1e-14"),
            ("trtol=7", "trtol=7"),
            ("method=gear", "method=gear"),
            ("method=trap", "method=trap"),
            ("maxord=1", "maxord=1"),
            ("maxord=6", "maxord=6"),
        ] {
            assert_eq!(check_option(text).unwrap(), expected, "{text}");
        }
    }

    #[test]
    fn options_past_their_limits_fail() {
        for (text, message) in [
            ("reltol=0", "positive finite"),
            ("reltol=-1e-4", "positive finite"),
            ("reltol=inf", "positive finite"),
            ("reltol=NaN", "positive finite"),
            ("reltol=tight", "not a number"),
            ("maxord=0", "from 1 to 6"),
            ("maxord=7", "from 1 to 6"),
            ("maxord=2.5", "not a whole number"),
            ("method=euler", "trap or gear"),
            ("gmin=1e-12", "not an option a candidate may set"),
            ("seed=1", "not an option a candidate may set"),
            ("reltol", "not KEY=VALUE"),
        ] {
            let error = format!("{:#}", check_option(text).unwrap_err());
            println!("{text}: {error}");
            assert!(error.contains(message), "{text}: {error}");
        }
        let error = check_options(&["reltol=1e-4".to_string(), "RELTOL=1e-5".to_string()]).unwrap_err().to_string();
        assert!(error.contains("given twice"), "{error}");
    }

    #[test]
    fn params_outside_the_list_fail() {
        assert_eq!(parse_param("mismatch_factor=1.3").unwrap(), ("mismatch_factor".to_string(), 1.3));
        assert_eq!(parse_param("mismatch_factor=1e-9").unwrap().1, 1e-9);
        for (text, message) in [
            ("mc_mm_switch=0", "mismatch switch"),
            ("MC_MM_SWITCH=1", "mismatch switch"),
            ("corner_factor=1.1", "not a parameter a candidate may alter"),
            ("mismatch_factor=0", "positive finite"),
            ("mismatch_factor=-1.3", "positive finite"),
            ("mismatch_factor=big", "not a number"),
            ("mismatch_factor", "not NAME=VALUE"),
        ] {
            let error = format!("{:#}", parse_param(text).unwrap_err());
            println!("{text}: {error}");
            assert!(error.contains(message), "{text}: {error}");
        }
        let twice = ["mismatch_factor=1.3".to_string(), "mismatch_factor=1.2".to_string()];
        assert!(parse_params(&twice).unwrap_err().to_string().contains("given twice"));
    }

    fn library(text: &str, name: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("igrav-changes-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("models.lib.spice");
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn library_must_hold_both_sections_and_the_params() {
        let both = library(
            ".lib tt\n.param mc_mm_switch=0\n.param mismatch_factor=1\n.endl tt\n.lib tt_mm\n.param mc_mm_switch=1\n.param mismatch_factor=1\n.endl tt_mm\n",
            "both",
        );
        check_library(&both, &["tt", "tt_mm"]).unwrap();
        let params = vec![("mismatch_factor".to_string(), 1.3)];
        check_params_in(&both, &["tt", "tt_mm"], &params).unwrap();

        let plain_only = library(".lib tt\n.param mc_mm_switch=0\n.endl tt\n", "plain");
        let error = check_library(&plain_only, &["tt", "tt_mm"]).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("has no section tt_mm"));
        assert!(check_library(&both.with_file_name("none.lib.spice"), &["tt"]).unwrap_err().to_string().contains("is not a file"));

        let no_factor = library(".lib tt\n.param mc_mm_switch=0\n.endl tt\n.lib tt_mm\n.param mc_mm_switch=1\n.endl tt_mm\n", "nofactor");
        let error = check_params_in(&no_factor, &["tt", "tt_mm"], &params).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("section tt of") && error.contains("defines no .param mismatch_factor"));
    }
}
