// Model cards from ngspice

use std::path::{Path, PathBuf};

use igrav::config::Config;
use igrav::device::{cards, CornerFacts, Plan, Size, SESSION_TEMPLATE};
use igrav::kit::bins::{self, Polarity};
use igrav::ngspice::Session;

fn library() -> PathBuf {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Path::new(&pdk_root).join("sky130A/libs.tech/combined/sky130.lib.spice")
}

fn size(device: &str, w_um: f64, polarity: Polarity) -> Size {
    Size::new(device, &format!("sky130_fd_pr__{device}"), w_um, 0.15, polarity)
}

// ngspice holds global state, so every load shares one test and one session.
#[test]
fn ngspice_gives_the_card_of_every_size() {
    let config = Config::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("config/igrav.toml")).unwrap();
    let facts = CornerFacts::read(&config, "tt").unwrap();
    let conditions = facts.conditions("tt", &config, &[]);

    // Sizes on the edge of two cards (W = 0.55 um and 1.0 um), 10 nm to each side of 1.0 um, inside a card, and
    // without a card (W = 0.36 um). The special_nfet_01v8 cards have names that show cuts, so they are named by their
    // limits, and W = 0.39 um lies on the edge of its two cards.
    use Polarity::{N, P};
    let sizes = vec![
        size("nfet_01v8", 0.36, N),
        size("nfet_01v8", 0.52, N),
        size("nfet_01v8", 0.55, N),
        size("nfet_01v8_lvt", 0.36, N),
        size("pfet_01v8", 0.55, P),
        size("pfet_01v8", 0.84, P),
        size("pfet_01v8", 0.99, P),
        size("pfet_01v8", 1.0, P),
        size("pfet_01v8", 1.01, P),
        size("special_nfet_01v8", 0.36, N),
        size("special_nfet_01v8", 0.39, N),
    ];
    let plan = Plan { sizes, models: facts.plan.models.clone() };
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("device_bins");
    std::fs::create_dir_all(&folder).unwrap();
    let deck = folder.join("deck.sp");
    let session = Session::open().expect("libngspice");
    let loaded = cards::load(&session, &deck, Path::new(SESSION_TEMPLATE), &conditions, &plan).unwrap();
    for card in &loaded.cards {
        eprintln!("{} W {} um L {} um takes {}", card.device, card.w_um, card.l_um, card.model);
    }
    for size in &loaded.not_built {
        eprintln!("not built: {} W {} um: {}", size.device, size.w_um, size.reason);
    }
    eprintln!("{} loads in the session, the last in {:.1} s, and {} ngspice -b runs", loaded.loads, loaded.parse_seconds, loaded.probes);

    let taken: Vec<(&str, f64, &str)> = loaded.cards.iter().map(|card| (card.device.as_str(), card.w_um, card.model.as_str())).collect();
    assert_eq!(
        taken,
        [
            ("nfet_01v8", 0.52, "nshort_model.48"),
            ("nfet_01v8", 0.55, "nshort_model.40"),
            ("pfet_01v8", 0.55, "pshort_model.40"),
            ("pfet_01v8", 0.84, "pshort_model.40"),
            ("pfet_01v8", 0.99, "pshort_model.40"),
            ("pfet_01v8", 1.0, "pshort_model.32"),
            ("pfet_01v8", 1.01, "pshort_model.32"),
            ("special_nfet_01v8", 0.36, "sky130_fd_pr__special_nfet_01v8__model.1"),
            ("special_nfet_01v8", 0.39, "sky130_fd_pr__special_nfet_01v8__model.0"),
        ]
    );
    let built: Vec<(&str, f64)> = loaded.built.iter().map(|size| (size.device.as_str(), size.w_um)).collect();
    let carded: Vec<(&str, f64)> = loaded.cards.iter().map(|card| (card.device.as_str(), card.w_um)).collect();
    assert_eq!(built, carded);

    // ngspice refuses W = 0.36 um for nfet_01v8 in the session and for nfet_01v8_lvt in the first ngspice -b run
    let refused: Vec<(&str, f64)> = loaded.not_built.iter().map(|size| (size.device.as_str(), size.w_um)).collect();
    assert_eq!(refused, [("nfet_01v8", 0.36), ("nfet_01v8_lvt", 0.36)]);
    assert!(loaded.not_built.iter().all(|size| size.reason.contains("could not find a valid modelname")));
    assert!(loaded.not_built[0].reason.contains("cards nshort_model.N in"), "{}", loaded.not_built[0].reason);
    assert_eq!((loaded.loads, loaded.probes), (2, 2));
    let text = std::fs::read_to_string(&deck).unwrap();
    assert!(text.lines().filter(|line| line.contains("w=0.36")).all(|line| line.contains("special_nfet_01v8")), "{text}");
    assert!(std::fs::read_to_string(folder.join("probe.log")).unwrap().contains("ngspice-45 done"));
    assert_eq!(text.matches(" sky130_fd_pr__").count(), 9);

    // an instance that the deck does not hold fails
    let error = format!("{:#}", cards::card_of(&session, "m.x99.msky130_fd_pr__pfet_01v8", 99, &conditions).unwrap_err());
    eprintln!("{error}");
    assert!(error.contains("no device line") && error.contains("No matching instances or models"), "{error}");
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
            eprintln!(
                "{section} {}: transistor {}, {} {:?}, {} cards in {}",
                model.subckt,
                model.transistor,
                model.model,
                model.polarity,
                model.cards,
                model.file.display()
            );
        }
        let polarities: Vec<Polarity> = models.iter().map(|model| model.polarity).collect();
        use Polarity::{N, P};
        assert_eq!(polarities, [N, N, P, P, N]);
        for (model, name) in models.iter().zip(names) {
            assert_eq!(model.transistor.to_ascii_lowercase(), format!("m{name}"));
        }
    }
    let error = format!("{:#}", bins::read_device(&library(), "tt", "sky130_fd_pr__nokit_fet").unwrap_err());
    assert!(error.contains("defined in none of the"), "{error}");
    assert!(bins::read_device(&library(), "nokit", "sky130_fd_pr__nfet_01v8").is_err());
}
