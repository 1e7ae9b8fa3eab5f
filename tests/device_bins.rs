// Model bins against ngspice

use std::path::{Path, PathBuf};

use igrav::kit::bins;
use igrav::ngspice::Session;

fn library() -> PathBuf {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Path::new(&pdk_root).join("sky130A/libs.tech/combined/sky130.lib.spice")
}

fn deck(width: &str) -> PathBuf {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let text = std::fs::read_to_string("tests/cases/devices/one_nfet.sp").unwrap();
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("one_nfet_w{width}.sp"));
    std::fs::write(&path, text.replace("$PDK_ROOT", &pdk_root).replace("$WIDTH", width)).unwrap();
    path
}

// ngspice holds global state, so both widths share one test and one session.
#[test]
fn ngspice_and_the_bin_reader_agree_on_nfet_01v8() {
    let model = bins::read_device(&library(), "tt", "sky130_fd_pr__nfet_01v8").unwrap();
    eprintln!("{} cards of {} in {}, scale {}", model.bins.len(), model.model, model.file.display(), model.scale);
    assert!(model.bin(0.36, 0.15).is_none());
    assert!(model.bin(0.42, 0.15).is_some());

    // ngspice refuses W = 0.36 um
    let session = Session::open().expect("libngspice");
    eprintln!("W = 0.36 um");
    let error = format!("{:#}", session.source(&deck("0.36")).expect_err("ngspice accepted W = 0.36 um"));
    eprintln!("  {error}");
    assert!(error.contains("could not find a valid modelname"), "{error}");

    // and accepts W = 0.42 um
    eprintln!("W = 0.42 um");
    session.source(&deck("0.42")).unwrap();
    let vectors = session.analyse("op").unwrap();
    let current = vectors.get("vs#branch").unwrap()[0];
    eprintln!("  Ioff {current:e} A");
    assert!(current > 0.0);
    session.close().unwrap();
}

#[test]
fn every_configured_device_has_its_model_and_polarity() {
    let names = [
        "sky130_fd_pr__nfet_01v8",
        "sky130_fd_pr__nfet_01v8_lvt",
        "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__pfet_01v8_hvt",
        "sky130_fd_pr__special_nfet_01v8",
    ];
    for section in ["tt", "ss", "ff"] {
        let models = bins::read_devices(&library(), section, &names).unwrap();
        for model in &models {
            eprintln!("{section} {}: {} {:?}, {} cards in {}", model.subckt, model.model, model.polarity, model.bins.len(), model.file.display());
        }
        let polarities: Vec<bins::Polarity> = models.iter().map(|model| model.polarity).collect();
        use bins::Polarity::{N, P};
        assert_eq!(polarities, [N, N, P, P, N]);
        assert!(models[4].bin(0.36, 0.15).is_some(), "special_nfet_01v8 W 0.36");
        assert!(models[1].bin(0.36, 0.15).is_none(), "nfet_01v8_lvt W 0.36");
        for width in [0.42, 0.55, 0.64, 0.79, 1.0] {
            assert!(models[3].bin(width, 0.15).is_some(), "pfet_01v8_hvt W {width}");
        }
    }
    let error = format!("{:#}", bins::read_device(&library(), "tt", "sky130_fd_pr__nokit_fet").unwrap_err());
    assert!(error.contains("defined in none of the"), "{error}");
    assert!(bins::read_device(&library(), "nokit", "sky130_fd_pr__nfet_01v8").is_err());
}
