// Device metrics bench

pub mod cards;
pub mod check;
pub mod deck;
pub mod metrics;
pub mod summary;
pub mod table;

use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::config::Config;
use crate::kit::bins::{self, DeviceModel, Polarity};
use crate::kit::header::Header;
use crate::kit::{models, netlist, Kit};
use crate::ngspice::{Session, Vectors};
use cards::{Card, Loaded};
use crate::samples::{remove_stale, write_atomic};
use crate::workers::{self, Outcome, Share, WorkerCommand};
use deck::Conditions;
use table::DeviceRow;

pub const SESSION_TEMPLATE: &str = "templates/device_bench.sp";
pub const CHECK_TEMPLATE: &str = "templates/device_measure.sp";

/// One device at one size.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Size {
    /// kind, the kit subcircuit without devices.prefix (e.g. nfet_01v8)
    pub device: String,
    /// kit subcircuit
    pub subckt: String,
    pub w_um: f64,
    pub l_um: f64,
    pub polarity: Polarity,
}

impl Size {
    pub fn new(device: &str, subckt: &str, w_um: f64, l_um: f64, polarity: Polarity) -> Size {
        Size { device: device.to_string(), subckt: subckt.to_string(), w_um, l_um, polarity }
    }

    pub fn label(&self) -> String {
        format!("{} W {} um", self.device, self.w_um)
    }

    pub fn target_current(&self) -> f64 {
        metrics::target_current(self.w_um, self.l_um)
    }
}

/// A size that the bench leaves out, and why.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct NotBuilt {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub reason: String,
}

/// The sizes that the cells of one corner ask for, with the model of each kind. Which of them ngspice can build, and
/// with which card, is found when the deck is loaded (`cards::load`).
#[derive(Debug, Clone)]
pub struct Plan {
    pub sizes: Vec<Size>,
    pub models: Vec<DeviceModel>,
}

/// One transistor of a configured cell.
#[derive(Debug, Clone)]
struct CellTransistor {
    cell: String,
    name: String,
    kind: String,
    w_um: f64,
    l_um: f64,
}

impl CellTransistor {
    fn label(&self) -> String {
        format!("cell {} device {}", self.cell, self.name)
    }
}

impl Plan {
    /// Each cell transistor gives its own kind at its own size, and every kind of `devices.kinds` is added at every
    /// size of its polarity in the cells. The sizes are ordered by device, W and L.
    pub fn read(config: &Config, cell_spice: &Path, library: &Path, section: &str) -> Result<Plan> {
        let devices = &config.devices;

        // read the transistors of the configured cells
        let mut transistors = Vec::new();
        for cell in &config.cells.names {
            let subckt = netlist::read_subckt(cell_spice, cell).with_context(|| format!("reading the devices of cell {cell}"))?;
            for device in &subckt.devices {
                let kind = device.model.strip_prefix(&devices.prefix).filter(|kind| !kind.is_empty()).ok_or_else(|| {
                    anyhow!(
                        "cell {cell} device {} in {}: model {} is not a kit device (devices.prefix {})",
                        device.name,
                        cell_spice.display(),
                        device.model,
                        devices.prefix
                    )
                })?;
                transistors.push(CellTransistor {
                    cell: cell.clone(),
                    name: device.name.clone(),
                    kind: kind.to_string(),
                    w_um: device.w_um,
                    l_um: device.l_um,
                });
            }
        }
        if transistors.is_empty() {
            bail!("the configured cells hold no transistor in {}", cell_spice.display());
        }

        // read the model of every kind
        let mut kinds: Vec<&str> = transistors.iter().map(|transistor| transistor.kind.as_str()).chain(devices.kinds.iter().map(String::as_str)).collect();
        kinds.sort();
        kinds.dedup();
        let models = read_models(library, section, &devices.prefix, &kinds, &transistors)?;
        let model = |kind: &str| &models[kinds.iter().position(|known| *known == kind).expect("every kind has a model")];

        // take the cells' own sizes, then each named kind at the sizes of its polarity
        let mut sizes: Vec<(&str, f64, f64)> = transistors.iter().map(|transistor| (transistor.kind.as_str(), transistor.w_um, transistor.l_um)).collect();
        for kind in &devices.kinds {
            let polarity = model(kind).polarity;
            let matching: Vec<&CellTransistor> = transistors.iter().filter(|transistor| model(&transistor.kind).polarity == polarity).collect();
            if matching.is_empty() {
                bail!("devices.kinds {kind} is a {} device, and no configured cell has a {} transistor to size it by", polarity.name(), polarity.name());
            }
            sizes.extend(matching.iter().map(|transistor| (kind.as_str(), transistor.w_um, transistor.l_um)));
        }
        sizes.sort_by(|first, second| first.0.cmp(second.0).then(first.1.total_cmp(&second.1)).then(first.2.total_cmp(&second.2)));
        sizes.dedup_by(|later, earlier| later.0 == earlier.0 && same_um(later.1, earlier.1) && same_um(later.2, earlier.2));

        let sizes: Vec<Size> =
            sizes.into_iter().map(|(kind, w_um, l_um)| Size::new(kind, &model(kind).subckt, w_um, l_um, model(kind).polarity)).collect();
        Ok(Plan { sizes, models })
    }

    /// The model of a planned subcircuit.
    pub fn model(&self, subckt: &str) -> Result<&DeviceModel> {
        self.models.iter().find(|model| model.subckt == subckt).ok_or_else(|| anyhow!("the plan holds no model of {subckt}"))
    }
}

/// Sizes of the netlist are whole nanometres, so a picometre tells them apart.
pub fn same_um(first: f64, second: f64) -> bool {
    (first - second).abs() < 1e-6
}

/// Models of every kind in one pass over the section's files. When that fails, each kind is read alone, so that the
/// error names a cell and device that use the model, or the `devices.kinds` entry.
fn read_models(library: &Path, section: &str, prefix: &str, kinds: &[&str], transistors: &[CellTransistor]) -> Result<Vec<DeviceModel>> {
    let subckts: Vec<String> = kinds.iter().map(|kind| format!("{prefix}{kind}")).collect();
    let names: Vec<&str> = subckts.iter().map(String::as_str).collect();
    let error = match bins::read_devices(library, section, &names) {
        Ok(models) => return Ok(models),
        Err(error) => error,
    };
    for (kind, subckt) in kinds.iter().zip(&subckts) {
        if let Err(failure) = bins::read_device(library, section, subckt) {
            let user = transistors
                .iter()
                .find(|transistor| transistor.kind == *kind)
                .map_or_else(|| format!("devices.kinds {kind}"), CellTransistor::label);
            return Err(failure.context(format!("{user}: the model of {subckt} cannot be read")));
        }
    }
    Err(error.context("reading the model bins of the cells' devices"))
}

pub fn write_not_built(path: &Path, rows: &[NotBuilt]) -> Result<()> {
    let mut writer = csv::Writer::from_writer(Vec::new());
    if rows.is_empty() {
        writer.write_record(["device", "w_um", "l_um", "reason"])?;
    }
    for row in rows {
        writer.serialize(row)?;
    }
    let bytes = writer.into_inner().map_err(|error| anyhow!("cannot format {}: {}", path.display(), error.error()))?;
    write_atomic(path, &bytes)
}

/// Kit facts of one corner.
pub struct CornerFacts {
    pub header: Header,
    /// as given, which the run's provenance keeps
    pub model_library: PathBuf,
    /// absolute, for decks that ngspice reads in other folders
    pub deck_library: PathBuf,
    pub section: String,
    pub switch: String,
    pub plan: Plan,
}

impl CornerFacts {
    pub fn read(config: &Config, corner: &str) -> Result<CornerFacts> {
        CornerFacts::read_on(config, corner, None)
    }

    /// The facts of a corner on another model library than the kit's. The cells and the header are still the kit's.
    pub fn read_on(config: &Config, corner: &str, library: Option<&Path>) -> Result<CornerFacts> {
        let kit = Kit::open(&config.kit)?;
        let entry = config.corner(corner)?;
        let header = Header::read(&kit.liberty(&entry.liberty))?;
        let model_library = library.map_or_else(|| kit.model_library(), Path::to_path_buf);
        if !model_library.is_file() {
            bail!("model library {} is not a file", model_library.display());
        }
        let deck_library = std::path::absolute(&model_library).with_context(|| format!("cannot resolve {}", model_library.display()))?;
        let switch = models::mismatch_switch(&model_library, &entry.section)?;
        let plan = Plan::read(config, &kit.cell_spice(), &model_library, &entry.section)?;
        Ok(CornerFacts { header, model_library, deck_library, section: entry.section.clone(), switch, plan })
    }

    pub fn conditions<'a>(&'a self, corner: &'a str, config: &Config, options: &'a [String]) -> Conditions<'a> {
        Conditions {
            corner,
            model_library: &self.deck_library,
            section: &self.section,
            temperature: self.header.nom_temperature,
            supply: self.header.nom_voltage,
            gmin: config.devices.gmin,
            options,
        }
    }
}

/// Everything a worker needs, written by the parent.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Setup {
    pub corner: String,
    pub set: String,
    pub deck: PathBuf,
    pub switch: String,
    pub supply: f64,
    pub step: f64,
    pub sizes: Vec<Size>,
    pub seeds: Vec<(u32, u64)>,
}

impl Setup {
    fn seed(&self, sample: u32) -> Result<u64> {
        self.seeds
            .iter()
            .find(|(known, _)| *known == sample)
            .map(|(_, seed)| *seed)
            .ok_or_else(|| anyhow!("sample {sample} has no seed in the setup"))
    }
}

pub struct Paths {
    pub run: PathBuf,
    pub out: PathBuf,
}

impl Paths {
    pub fn new(build: &Path, corner: &str, set: &str) -> Paths {
        Paths { run: build.join("runs").join(format!("devices-{corner}-{set}")), out: build.join("devices").join(corner).join(set) }
    }
}

/// Metrics of every size from one sweep. An unusable current names the size, sample and seed.
pub fn point_rows(vectors: &Vectors, sizes: &[Size], supply: f64, sample: u32, seed: Option<u64>) -> Result<Vec<DeviceRow>> {
    let seed_text = seed.map_or_else(|| "none (nominal)".to_string(), |seed| seed.to_string());
    let gate = vectors.get(deck::SWEEP_VECTOR).with_context(|| format!("sample {sample} seed {seed_text}"))?;
    let mut rows = Vec::new();
    for (index, size) in sizes.iter().enumerate() {
        let context = || format!("{} sample {sample} seed {seed_text}", size.label());
        let current = vectors.get(&deck::current_vector(index)).with_context(context)?;
        let metrics = metrics::measure(gate, current, supply, size.target_current()).with_context(context)?;
        rows.push(DeviceRow::new(size, sample, seed, metrics));
    }
    Ok(rows)
}

/// Runs the nominal point (sample 0, no seed) or samples, one sweep each, in one open session, and hands each point's
/// rows to `done` as soon as they are measured.
fn run_points(
    session: &Session,
    setup: &Setup,
    points: &[(u32, Option<u64>)],
    mut done: impl FnMut(u32, &[DeviceRow]) -> Result<()>,
) -> Result<Vec<DeviceRow>> {
    let mut rows = Vec::new();
    for &(sample, seed) in points {
        for line in crate::cell::deck::sample_commands(&setup.switch, seed) {
            session.command(&line).with_context(|| format!("sample {sample}"))?;
        }
        let vectors = session.analyse(&deck::sweep(setup.supply, setup.step)).with_context(|| format!("sample {sample}"))?;
        let point = point_rows(&vectors, &setup.sizes, setup.supply, sample, seed)?;
        done(sample, &point)?;
        rows.extend(point);
    }
    Ok(rows)
}

/// Opens a session on the setup's deck and returns it with the load time.
fn open(setup: &Setup) -> Result<(Session, f64)> {
    let session = Session::open()?;
    let started = Instant::now();
    session.source(&setup.deck)?;
    Ok((session, started.elapsed().as_secs_f64()))
}

/// A run of a seed set under its own name, with ngspice options added to the deck or on another model library.
#[derive(Debug, Clone, PartialEq)]
pub struct Variant {
    pub name: String,
    pub options: Vec<String>,
    /// model library in place of the kit's, e.g. a revision's copy
    pub model_library: Option<PathBuf>,
}

impl Variant {
    /// The plain run of a seed set keeps the set's name. A run with options or another model library needs a name of
    /// its own, so that it never stands in the folder of a seed set.
    pub fn new(config: &Config, set: &str, name: Option<&str>, options: &[String], model_library: Option<&Path>) -> Result<Variant> {
        for option in options {
            check_option(option)?;
        }
        let mut changes = Vec::new();
        if !options.is_empty() {
            changes.push(format!("--option {}", options.join(" ")));
        }
        if let Some(library) = model_library {
            changes.push(format!("--model-library {}", library.display()));
        }
        let name = match name {
            Some(name) => name,
            None if changes.is_empty() => set,
            None => bail!("{} needs --name, so that the run does not replace seed set {set}", changes.join(" ")),
        };
        if name.is_empty() || !name.chars().all(|character| character.is_ascii_alphanumeric() || "._-".contains(character)) {
            bail!("--name {name:?}: use letters, digits, '.', '_' and '-', since it names a folder");
        }
        if name != set && config.devices.is_set(name) {
            bail!("--name {name} is seed set {name}'s folder");
        }
        if name == set && !changes.is_empty() {
            bail!("--name {name} with {} would replace the plain run of seed set {set}", changes.join(" "));
        }
        Ok(Variant { name: name.to_string(), options: options.to_vec(), model_library: model_library.map(Path::to_path_buf) })
    }
}

/// An added option is one KEY=VALUE word. gmin comes from the configuration, and a seed option would repeat one draw at
/// every reset.
fn check_option(option: &str) -> Result<()> {
    let Some((key, value)) = option.split_once('=') else {
        bail!("--option {option:?} is not KEY=VALUE");
    };
    let key_ok = key.chars().next().is_some_and(|first| first.is_ascii_alphabetic())
        && key.chars().all(|character| character.is_ascii_alphanumeric() || character == '_');
    if !key_ok || value.is_empty() || value.chars().any(|character| character.is_whitespace() || "{}'\"".contains(character)) {
        bail!("--option {option:?} is not KEY=VALUE with a plain key and value");
    }
    match key.to_ascii_lowercase().as_str() {
        "gmin" => bail!("--option {option}: gmin is set by devices.gmin in the configuration"),
        "seed" => bail!("--option {option}: a seed option would give every sample the same draw"),
        _ => Ok(()),
    }
}

/// Every setting of the deck's `.option` line.
fn deck_options(conditions: &Conditions) -> Vec<String> {
    std::iter::once(format!("gmin={:e}", conditions.gmin)).chain(conditions.options.iter().cloned()).collect()
}

/// Run summary kept beside the samples.
#[derive(Debug, Serialize)]
struct RunReport<'a> {
    corner: &'a str,
    /// section of the model library
    section: &'a str,
    /// devices.prefix, which names the kit subcircuits
    prefix: &'a str,
    set: &'a str,
    name: &'a str,
    first_seed: u64,
    samples: u32,
    provenance: crate::kit::provenance::Provenance,
    jobs: u32,
    wall_seconds: f64,
    sweeps: u32,
    sizes: usize,
    points_per_sweep: usize,
    /// loads of the deck in this process, 2 when ngspice refused a size
    deck_loads: usize,
    /// `ngspice -b` runs that looked for further refused sizes
    probe_runs: usize,
    nominal_parse_seconds: f64,
    worker_parse_seconds: Option<f64>,
    worker_peak_kib: Option<u64>,
    reused: Vec<(u32, u32)>,
    /// the card that ngspice took for each built size
    cards: &'a [Card],
    not_built: &'a [NotBuilt],
}

/// The sizes that a devices run recorded in its `run.json`.
#[derive(Debug, Clone, Deserialize)]
pub struct RunSizes {
    pub cards: Vec<Card>,
    pub not_built: Vec<NotBuilt>,
}

impl RunSizes {
    pub fn read(path: &Path) -> Result<RunSizes> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read run record {}", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("run record {} does not hold the cards and sizes not built", path.display()))
    }

    /// The planned sizes that the run built, in its order. Every planned size must be built or not built, and every
    /// recorded size planned, so that the run and the plan cannot drift apart unseen.
    pub fn built(&self, plan: &Plan, path: &Path) -> Result<Vec<Size>> {
        let mut sizes = Vec::new();
        for card in &self.cards {
            let size = plan
                .sizes
                .iter()
                .find(|size| card.is(&size.device, size.w_um, size.l_um))
                .ok_or_else(|| anyhow!("{}: {} W {} um L {} um was built, and the plan does not hold it", path.display(), card.device, card.w_um, card.l_um))?;
            sizes.push(size.clone());
        }
        for size in &plan.sizes {
            let built = self.cards.iter().any(|card| card.is(&size.device, size.w_um, size.l_um));
            let refused = self.not_built.iter().any(|row| row.device == size.device && same_um(row.w_um, size.w_um) && same_um(row.l_um, size.l_um));
            if built == refused {
                let state = if built { "both built and not built" } else { "neither built nor listed as not built" };
                bail!("{}: planned size {} L {} um is {state}, so the run was made for another plan", path.display(), size.label(), size.l_um);
            }
        }
        Ok(sizes)
    }
}

/// The devices stage of one corner and seed set: nominal point in this process, samples in workers.
pub fn characterise(
    config: &Config,
    config_path: &Path,
    build: &Path,
    corner: &str,
    set: &str,
    variant: &Variant,
    jobs: u32,
) -> Result<PathBuf> {
    let started = Instant::now();
    let first_seed = config.devices.first_seed(set)?;
    let paths = Paths::new(build, corner, &variant.name);
    std::fs::create_dir_all(&paths.run).with_context(|| format!("cannot create {}", paths.run.display()))?;
    std::fs::create_dir_all(&paths.out).with_context(|| format!("cannot create {}", paths.out.display()))?;
    let table_path = paths.out.join("samples.csv");
    for name in ["samples.csv", "summary.csv", "not_built.csv", "run.json"] {
        remove_stale(&paths.out.join(name))?;
    }

    // load the deck in this process, leaving out the sizes that ngspice finds no card for
    let facts = CornerFacts::read_on(config, corner, variant.model_library.as_deref())?;
    let deck_path = paths.run.join("deck.sp");
    let conditions = facts.conditions(corner, config, &variant.options);
    let session = Session::open()?;
    let loaded: Loaded =
        cards::load(&session, &deck_path, Path::new(SESSION_TEMPLATE), &conditions, &facts.plan).context("loading the device deck")?;
    write_not_built(&paths.out.join("not_built.csv"), &loaded.not_built)?;
    for size in &loaded.not_built {
        eprintln!("devices {corner} {set}: not built: {} W {} um: {}", size.device, size.w_um, size.reason);
    }

    // write the worker setup
    let mut label = format!("devices {corner} {}", variant.name);
    if variant.name != set {
        let mut notes = vec![format!("set {set}")];
        if !variant.options.is_empty() {
            notes.push(format!("options {}", variant.options.join(" ")));
        }
        if let Some(library) = &variant.model_library {
            notes.push(format!("model library {}", library.display()));
        }
        label.push_str(&format!(" ({})", notes.join(", ")));
    }
    let count = config.devices.set_samples(set)?;
    let setup = Setup {
        corner: corner.to_string(),
        set: set.to_string(),
        deck: deck_path.clone(),
        switch: facts.switch.clone(),
        supply: facts.header.nom_voltage,
        step: config.devices.step_mv / 1e3,
        sizes: loaded.built.clone(),
        seeds: (1..=count).map(|sample| (sample, first_seed + u64::from(sample) - 1)).collect(),
    };
    let setup_path = paths.run.join("setup.json");
    crate::samples::write_json_atomic(&setup_path, &setup)?;
    eprintln!(
        "{label}: {} sizes at {} V and {} C, nominal point and {count} samples from seed {first_seed}, {jobs} jobs",
        setup.sizes.len(),
        setup.supply,
        facts.header.nom_temperature
    );
    for card in &loaded.cards {
        eprintln!("{label}: {} W {} um L {} um takes {}", card.device, card.w_um, card.l_um, card.model);
    }

    // run the samples in workers while this process takes the nominal point
    let arguments = [OsString::from("--config"), config_path.into(), "device-worker".into(), "--setup".into(), setup_path.clone().into()];
    let unmeasured = metrics::Metrics { log10_ioff: 0.0, ion_ua: 0.0, vt_mv: 0.0, ss_mv_per_dec: 0.0 };
    let points: Vec<DeviceRow> = setup.sizes.iter().map(|size| DeviceRow::new(size, 1, None, unmeasured)).collect();
    let command = WorkerCommand {
        program: std::env::current_exe().context("cannot find the igrav executable")?,
        arguments: arguments.into(),
        inputs: [setup_path, deck_path.clone(), config_path.to_path_buf()].into_iter().chain(models::library_files(&facts.model_library)?).collect(),
        deck: deck_path,
        seeds: setup.seeds.iter().copied().collect(),
        points: workers::point_digest(&points),
    };
    let (nominal, outcome) = std::thread::scope(|scope| {
        let samples = scope.spawn(|| workers::run::<DeviceRow>(&command, &paths.run, count, jobs, &label));
        let nominal = run_points(&session, &setup, &[(0, None)], |_, _| Ok(())).context("nominal point");
        let outcome = samples.join().unwrap_or_else(|_| Err(anyhow!("the worker runner panicked")));
        (nominal, outcome)
    });
    let outcome: Outcome<DeviceRow> = outcome?;
    let mut rows = nominal?;
    session.close()?;
    let nominal_parse = loaded.parse_seconds;
    rows.extend(outcome.rows);

    // check the table before writing it
    table::check_plan(&rows, &setup.sizes, count, |sample| first_seed + u64::from(sample) - 1)
        .with_context(|| format!("{label}: the collected samples"))?;
    table::write(&table_path, &rows)?;
    let summaries = summary::summarise(&rows, &setup.sizes)?;
    summary::write(&paths.out.join("summary.csv"), &summaries)?;
    for line in summary::lines(&summaries) {
        eprintln!("{label}: {line}");
    }

    let report = RunReport {
        corner,
        section: &facts.section,
        prefix: &config.devices.prefix,
        set,
        name: &variant.name,
        first_seed,
        samples: count,
        provenance: crate::kit::provenance::provenance(&facts.model_library, &facts.section, deck_options(&conditions))?,
        jobs,
        wall_seconds: started.elapsed().as_secs_f64(),
        sweeps: count + 1,
        sizes: setup.sizes.len(),
        points_per_sweep: sweep_points(&setup),
        deck_loads: loaded.loads,
        probe_runs: loaded.probes,
        nominal_parse_seconds: nominal_parse,
        worker_parse_seconds: outcome.parse_seconds,
        worker_peak_kib: outcome.peak_kib,
        reused: outcome.reused,
        cards: &loaded.cards,
        not_built: &loaded.not_built,
    };
    crate::samples::write_json_atomic(&paths.out.join("run.json"), &report)?;
    eprintln!(
        "{label}: {} rows in {:.1} s, {} sweeps, deck load {:.1} s, worker peak memory {}",
        rows.len(),
        report.wall_seconds,
        report.sweeps,
        report.worker_parse_seconds.unwrap_or(nominal_parse).max(nominal_parse),
        report.worker_peak_kib.map_or_else(|| "unknown".to_string(), |peak| format!("{peak} KiB"))
    );
    Ok(table_path)
}

/// Gate points of one sweep.
fn sweep_points(setup: &Setup) -> usize {
    (setup.supply / setup.step).round() as usize + 1
}

/// Worker process body: one session, its share of the samples, each kept as it finishes.
pub fn worker(setup_path: &Path, share: &Share) -> Result<()> {
    let started = Instant::now();
    let text = std::fs::read_to_string(setup_path).with_context(|| format!("cannot read {}", setup_path.display()))?;
    let setup: Setup = serde_json::from_str(&text).with_context(|| format!("{} cannot be parsed", setup_path.display()))?;
    eprintln!("devices {} {}: {}", setup.corner, setup.set, crate::samples::spans(&share.samples));
    let points: Vec<(u32, Option<u64>)> = share.samples.iter().map(|&sample| Ok((sample, Some(setup.seed(sample)?)))).collect::<Result<_>>()?;

    let (session, parse) = open(&setup)?;
    eprintln!("deck loaded in {parse:.1} s");

    // keep each sample, then report it to the parent on stdout and to the log
    let mut out = std::io::stdout().lock();
    run_points(&session, &setup, &points, |sample, rows| {
        share.finish(sample, rows, Some(parse), None, &mut out)?;
        eprintln!("sample {sample} done at {:.1} s", started.elapsed().as_secs_f64());
        Ok(())
    })?;
    session.close()?;
    let peak_kib = workers::peak_resident_kib()?;
    eprintln!("{} samples kept at {:.1} s, peak resident memory {peak_kib} KiB", points.len(), started.elapsed().as_secs_f64());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn vectors(current: Vec<f64>) -> Vectors {
        let gate: Vec<f64> = (0..=1800).map(|step| f64::from(step) * 1e-3).collect();
        let mut columns = std::collections::HashMap::new();
        columns.insert(deck::SWEEP_VECTOR.to_string(), gate);
        columns.insert(deck::current_vector(0), current);
        Vectors { columns }
    }

    fn exponential() -> Vec<f64> {
        (0..=1800).map(|step| 1e-12 * 10f64.powf(f64::from(step) / 80.0).min(1e9)).collect()
    }

    #[test]
    fn failed_metrics_name_device_sample_and_seed() {
        let sizes = [Size::new("pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", 0.79, 0.15, Polarity::P)];
        let rows = point_rows(&vectors(exponential()), &sizes, 1.8, 7, Some(1007)).unwrap();
        assert_eq!((rows[0].sample, rows[0].seed), (7, Some(1007)));

        let mut negative = exponential();
        negative[0] = -2e-15;
        let error = format!("{:#}", point_rows(&vectors(negative), &sizes, 1.8, 7, Some(1007)).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("pfet_01v8_hvt W 0.79 um sample 7 seed 1007") && error.contains("not positive"), "{error}");

        let mut missing = vectors(exponential());
        missing.columns.remove(&deck::current_vector(0));
        let error = format!("{:#}", point_rows(&missing, &sizes, 1.8, 0, None).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("pfet_01v8_hvt W 0.79 um sample 0 seed none (nominal)") && error.contains("vs1#branch"), "{error}");
    }

    #[test]
    fn not_built_table_names_the_reason() {
        let folder = std::env::temp_dir().join(format!("igrav-not-built-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("not_built.csv");
        let row = NotBuilt { device: "nfet_01v8".into(), w_um: 0.36, l_um: 0.15, reason: "no model bin, \"could not find a valid modelname\"".into() };
        write_not_built(&path, std::slice::from_ref(&row)).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        eprintln!("{text}");
        assert!(text.starts_with("device,w_um,l_um,reason\nnfet_01v8,0.36,0.15,"));
        write_not_built(&path, &[]).unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "device,w_um,l_um,reason\n");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn recorded_plan() -> Plan {
        let model = |subckt: &str, polarity| DeviceModel {
            subckt: subckt.into(),
            transistor: format!("M{subckt}"),
            model: "case_model".into(),
            polarity,
            cards: 2,
            file: "case.spice".into(),
        };
        let sizes = vec![
            Size::new("nfet_01v8", "sky130_fd_pr__nfet_01v8", 0.36, 0.15, Polarity::N),
            Size::new("nfet_01v8", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, Polarity::N),
            Size::new("pfet_01v8", "sky130_fd_pr__pfet_01v8", 1.0, 0.15, Polarity::P),
        ];
        Plan { sizes, models: vec![model("sky130_fd_pr__nfet_01v8", Polarity::N), model("sky130_fd_pr__pfet_01v8", Polarity::P)] }
    }

    fn record() -> RunSizes {
        let card = |device: &str, w_um, model: &str| Card { device: device.into(), w_um, l_um: 0.15, model: model.into() };
        RunSizes {
            cards: vec![card("pfet_01v8", 1.0, "pshort_model.40"), card("nfet_01v8", 0.42, "nshort_model.48")],
            not_built: vec![NotBuilt { device: "nfet_01v8".into(), w_um: 0.36, l_um: 0.15, reason: "no card".into() }],
        }
    }

    #[test]
    fn recorded_sizes_follow_the_run_and_must_match_the_plan() {
        let plan = recorded_plan();
        let path = Path::new("run.json");
        let built = record().built(&plan, path).unwrap();
        let labels: Vec<String> = built.iter().map(Size::label).collect();
        assert_eq!(labels, ["pfet_01v8 W 1 um", "nfet_01v8 W 0.42 um"]);

        let error = |record: RunSizes| format!("{:#}", record.built(&plan, path).unwrap_err());
        let mut unplanned = record();
        unplanned.cards[0].w_um = 1.01;
        assert!(error(unplanned).contains("pfet_01v8 W 1.01 um L 0.15 um was built, and the plan does not hold it"));
        let mut dropped = record();
        dropped.not_built.clear();
        assert!(error(dropped).contains("nfet_01v8 W 0.36 um L 0.15 um is neither built nor listed as not built"));
        let mut twice = record();
        twice.not_built.push(NotBuilt { device: "nfet_01v8".into(), w_um: 0.42, l_um: 0.15, reason: "no card".into() });
        assert!(error(twice).contains("nfet_01v8 W 0.42 um L 0.15 um is both built and not built"));
    }

    #[test]
    fn a_run_record_without_cards_fails() {
        let folder = std::env::temp_dir().join(format!("igrav-run-sizes-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("run.json");
        std::fs::write(&path, r#"{"corner": "tt", "not_built": []}"#).unwrap();
        let error = format!("{:#}", RunSizes::read(&path).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("does not hold the cards and sizes not built") && error.contains("missing field `cards`"), "{error}");
        let error = format!("{:#}", RunSizes::read(&folder.join("nokit.json")).unwrap_err());
        assert!(error.contains("cannot read run record"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn variant_names_and_options() {
        let config = Config::parse(include_str!("../../config/igrav.toml")).unwrap();
        let options = |list: &[&str]| list.iter().map(|option| option.to_string()).collect::<Vec<String>>();
        let error = |result: Result<Variant>| format!("{:#}", result.unwrap_err());

        // plain runs keep the set's folder, option runs need their own
        assert_eq!(Variant::new(&config, "B", None, &[], None).unwrap().name, "B");
        let reltol = Variant::new(&config, "A", Some("reltol_1e-4"), &options(&["reltol=1e-4"]), None).unwrap();
        assert_eq!((reltol.name.as_str(), reltol.options.as_slice()), ("reltol_1e-4", &options(&["reltol=1e-4"])[..]));
        assert!(error(Variant::new(&config, "A", None, &options(&["reltol=1e-4"]), None)).contains("needs --name"));
        assert!(error(Variant::new(&config, "A", Some("A"), &options(&["reltol=1e-4"]), None)).contains("would replace the plain run"));
        assert!(error(Variant::new(&config, "A", Some("B"), &[], None)).contains("seed set B's folder"));
        assert!(error(Variant::new(&config, "A", Some("fresh"), &[], None)).contains("seed set fresh's folder"));
        assert_eq!(Variant::new(&config, "fresh", None, &[], None).unwrap().name, "fresh");
        assert!(error(Variant::new(&config, "A", Some("../x"), &[], None)).contains("names a folder"));

        // each option is one plain KEY=VALUE word
        for bad in ["reltol", "reltol=", "=1e-4", "rel tol=1", "reltol=1e-4 abstol=1e-15", "reltol={x}"] {
            assert!(error(Variant::new(&config, "A", Some("x"), &options(&[bad]), None)).contains("KEY=VALUE"), "{bad}");
        }
        assert!(error(Variant::new(&config, "A", Some("x"), &options(&["GMIN=1e-12"]), None)).contains("devices.gmin"));
        assert!(error(Variant::new(&config, "A", Some("x"), &options(&["seed=3"]), None)).contains("same draw"));

        // another model library needs a name of its own too
        let library = Path::new("build/revisions/nshort48_vth0_plus3mV/libs.tech/combined/sky130.lib.spice");
        let revision = Variant::new(&config, "A", Some("nshort48_vth0_plus3mV"), &[], Some(library)).unwrap();
        assert_eq!((revision.name.as_str(), revision.model_library.as_deref()), ("nshort48_vth0_plus3mV", Some(library)));
        assert!(error(Variant::new(&config, "A", None, &[], Some(library))).contains("--model-library build/revisions"));
        assert!(error(Variant::new(&config, "A", None, &[], Some(library))).contains("needs --name"));
        assert!(error(Variant::new(&config, "A", Some("A"), &[], Some(library))).contains("would replace the plain run"));
        assert!(error(Variant::new(&config, "A", Some("B"), &[], Some(library))).contains("seed set B's folder"));
    }
}
