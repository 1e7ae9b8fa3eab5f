// Corner case of the report

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use super::bounds;
use super::{CaseReport, CaseSpec, Class, Comparison, Expect, Input, Unit, Verdict};
use crate::kit::liberty::{parse_library, Group, Value};

/// Tables compared: the NLDM ones as nominal values, the LVF ones as sigma.
pub const NOMINAL_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
pub const SIGMA_TABLES: [&str; 4] = ["ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition"];

/// Relative tolerance of two index values that name the same grid point.
const SAME_INDEX: f64 = 1e-9;

/// A timing group's identity within its cell.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct ArcKey {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: String,
}

impl ArcKey {
    pub fn text(&self) -> String {
        let mut text = format!("{} to {} {}", self.related_pin, self.pin, self.timing_type);
        if !self.timing_sense.is_empty() {
            text += &format!(" {}", self.timing_sense);
        }
        if !self.when.is_empty() {
            text += &format!(" when {}", self.when);
        }
        text
    }
}

/// A table in SI units: slews and values in s, loads in F.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// values[slew][load]
    pub values: Vec<Vec<f64>>,
    pub line: usize,
}

/// (table kind, sigma_type), the latter empty for NLDM.
pub type TableKey = (String, String);

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub tables: BTreeMap<TableKey, Table>,
    /// other tables of the group, such as a constraint's, which the report does not compare
    pub others: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub time_unit: String,
    pub seconds: f64,
    pub farads: f64,
    pub cells: BTreeMap<String, BTreeMap<ArcKey, Arc>>,
}

/// Seconds in a Liberty time_unit such as "1ns".
fn time_scale(text: &str) -> Result<f64> {
    let split = text.find(|c: char| c.is_ascii_alphabetic()).ok_or_else(|| anyhow!("time_unit {text:?} has no unit"))?;
    let (number, unit) = text.split_at(split);
    let number: f64 = number.trim().parse().with_context(|| format!("time_unit {text:?} does not start with a number"))?;
    let scale = match unit {
        "s" => 1.0,
        "ms" => 1e-3,
        "us" => 1e-6,
        "ns" => 1e-9,
        "ps" => 1e-12,
        "fs" => 1e-15,
        other => bail!("time_unit {text:?} has unit {other:?}"),
    };
    Ok(number * scale)
}

/// Farads in a Liberty capacitive_load_unit (1, "pf").
fn load_scale(args: &[Value]) -> Result<f64> {
    let [number, unit] = args else {
        bail!("capacitive_load_unit takes a number and a unit");
    };
    let number: f64 = number.text.trim().parse().with_context(|| format!("capacitive_load_unit number {:?}", number.text))?;
    let scale = match unit.text.to_ascii_lowercase().as_str() {
        "pf" => 1e-12,
        "ff" => 1e-15,
        "nf" => 1e-9,
        other => bail!("capacitive_load_unit has unit {other:?}"),
    };
    Ok(number * scale)
}

/// The numbers of one quoted list, "0.01, 0.02".
fn numbers(text: &str, line: usize) -> Result<Vec<f64>> {
    text.split(',')
        .map(|part| {
            let part = part.trim();
            let value: f64 = part.parse().map_err(|_| anyhow!("line {line}: {part:?} is not a number"))?;
            if !value.is_finite() {
                bail!("line {line}: {part} is not finite");
            }
            Ok(value)
        })
        .collect()
}

fn single<'a>(group: &'a Group, name: &'a str) -> Result<&'a [Value]> {
    let mut found = group.complex(name);
    let Some((args, line)) = found.next() else {
        bail!("line {}: {} has no {name}", group.line, group.kind);
    };
    if found.next().is_some() {
        bail!("line {line}: {} gives {name} twice", group.kind);
    }
    Ok(args)
}

fn read_table(group: &Group, templates: &BTreeMap<String, (String, String)>, seconds: f64, farads: f64) -> Result<Table> {
    let template = group.single_name()?;
    let Some((first, second)) = templates.get(&template) else {
        bail!("line {}: {} uses template {template}, which the library does not define", group.line, group.kind);
    };
    if first != "input_net_transition" || second != "total_output_net_capacitance" {
        bail!(
            "line {}: template {template} spans {first} and {second}, where the report compares input_net_transition by \
             total_output_net_capacitance",
            group.line
        );
    }
    let index = |name: &str| -> Result<Vec<f64>> {
        let args = single(group, name)?;
        let [list] = args else {
            bail!("line {}: {name} of {} must be one quoted list", group.line, group.kind);
        };
        numbers(&list.text, group.line)
    };
    let slews: Vec<f64> = index("index_1")?.iter().map(|value| value * seconds).collect();
    let loads: Vec<f64> = index("index_2")?.iter().map(|value| value * farads).collect();
    let rows = single(group, "values")?;
    if rows.len() != slews.len() {
        bail!("line {}: {} has {} rows of values for {} slews", group.line, group.kind, rows.len(), slews.len());
    }
    let mut values = Vec::new();
    for row in rows {
        let row: Vec<f64> = numbers(&row.text, group.line)?.iter().map(|value| value * seconds).collect();
        if row.len() != loads.len() {
            bail!("line {}: {} has a row of {} values for {} loads", group.line, group.kind, row.len(), loads.len());
        }
        values.push(row);
    }
    Ok(Table { slews, loads, values, line: group.line })
}

fn text_or_empty(group: &Group, name: &str) -> Result<String> {
    Ok(group.simple(name)?.map(|value| value.text.clone()).unwrap_or_default())
}

impl Library {
    pub fn read(path: &Path) -> Result<Library> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read library {}", path.display()))?;
        Library::parse(&text).with_context(|| format!("library {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Library> {
        let keep = |kind: &str, _: &[&str]| kind == "cell" || kind == "lu_table_template";
        let library = parse_library(text, &keep, false)?;
        let name = library.single_name()?;
        let time_unit = library.required_text("time_unit")?;
        let seconds = time_scale(&time_unit)?;
        let farads = load_scale(single(&library, "capacitive_load_unit")?)?;

        // Templates by name
        let mut templates = BTreeMap::new();
        for template in library.groups("lu_table_template") {
            let variables = (text_or_empty(template, "variable_1")?, text_or_empty(template, "variable_2")?);
            if templates.insert(template.single_name()?, variables).is_some() {
                bail!("line {}: template {} is defined twice", template.line, template.single_name()?);
            }
        }

        // Cells, their timing groups and tables
        let mut cells = BTreeMap::new();
        for cell in library.groups("cell") {
            let cell_name = cell.single_name()?;
            let mut arcs: BTreeMap<ArcKey, Arc> = BTreeMap::new();
            for pin in cell.groups("pin") {
                let pin_name = pin.single_name()?;
                for timing in pin.groups("timing") {
                    let key = ArcKey {
                        pin: pin_name.clone(),
                        related_pin: timing.required_text("related_pin")?,
                        timing_type: match text_or_empty(timing, "timing_type")? {
                            kind if kind.is_empty() => "combinational".to_string(),
                            kind => kind,
                        },
                        timing_sense: text_or_empty(timing, "timing_sense")?,
                        when: text_or_empty(timing, "when")?,
                    };
                    let mut arc = Arc { tables: BTreeMap::new(), others: Vec::new() };
                    for group in timing.child_groups() {
                        let kind = group.kind.as_str();
                        let sigma_type = if SIGMA_TABLES.contains(&kind) {
                            group.required_text("sigma_type")?
                        } else if NOMINAL_TABLES.contains(&kind) {
                            String::new()
                        } else {
                            arc.others.push(kind.to_string());
                            continue;
                        };
                        let table = read_table(group, &templates, seconds, farads).with_context(|| format!("{cell_name} {}", key.text()))?;
                        if arc.tables.insert((kind.to_string(), sigma_type.clone()), table).is_some() {
                            bail!("line {}: {cell_name} {} gives {kind} {sigma_type} twice", group.line, key.text());
                        }
                    }
                    if arcs.contains_key(&key) {
                        bail!("line {}: {cell_name} has two timing groups for {}", timing.line, key.text());
                    }
                    arcs.insert(key, arc);
                }
            }
            if cells.insert(cell_name.clone(), arcs).is_some() {
                bail!("line {}: cell {cell_name} is given twice", cell.line);
            }
        }
        if cells.is_empty() {
            bail!("the library holds no cell");
        }
        Ok(Library { name, time_unit, seconds, farads, cells })
    }
}

/// Pairs of indices that name the same value on both axes.
fn common(first: &[f64], second: &[f64]) -> Vec<(usize, usize)> {
    first
        .iter()
        .enumerate()
        .filter_map(|(index, value)| {
            second
                .iter()
                .position(|other| (value - other).abs() <= SAME_INDEX * value.abs().max(other.abs()))
                .map(|other| (index, other))
        })
        .collect()
}

/// One table of both libraries, compared at the common points.
pub struct TableComparison {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub baseline_points: usize,
    pub candidate_points: usize,
    pub comparisons: Vec<Comparison>,
}

fn table_name((kind, sigma_type): &TableKey) -> String {
    if sigma_type.is_empty() {
        kind.clone()
    } else {
        format!("{kind} {sigma_type}")
    }
}

fn compare_table(cell: &str, arc: &ArcKey, key: &TableKey, ours: &Table, theirs: &Table, samples_per_side: usize) -> Result<TableComparison> {
    let label = format!("{cell} {} {}", arc.text(), table_name(key));
    let sigma = !key.1.is_empty();
    let mut comparisons = Vec::new();
    for (slew, other_slew) in common(&ours.slews, &theirs.slews) {
        for (load, other_load) in common(&ours.loads, &theirs.loads) {
            let (baseline, candidate) = (ours.values[slew][load], theirs.values[other_slew][other_load]);
            let bound = if sigma {
                bounds::sigma_by_counts(baseline, candidate, samples_per_side, samples_per_side)
            } else {
                bounds::nominal(baseline, candidate)
            }
            .with_context(|| format!("{label} at table lines {} and {}", ours.line, theirs.line))?;
            comparisons.push(Comparison {
                subject: cell.to_string(),
                item: format!("{} {}", arc.text(), table_name(key)),
                point: format!(
                    "{} ns, {} fF",
                    super::significant(ours.slews[slew] * 1e9),
                    super::significant(ours.loads[load] * 1e15)
                ),
                class: if sigma { Class::Sigma } else { Class::Nominal },
                baseline,
                candidate,
                unit: Unit::Seconds,
                bound,
                note: String::new(),
            });
        }
    }
    Ok(TableComparison {
        cell: cell.to_string(),
        arc: arc.text(),
        table: table_name(key),
        baseline_points: ours.slews.len() * ours.loads.len(),
        candidate_points: theirs.slews.len() * theirs.loads.len(),
        comparisons,
    })
}

/// What one library holds and the other does not, as (library, what).
pub type Unmatched = Vec<(String, String)>;

/// Every table of every cell and arc that both libraries hold. A table that one side of a shared arc lacks is an error.
pub fn compare_libraries(baseline: &Library, candidate: &Library, samples_per_side: usize) -> Result<(Vec<TableComparison>, Unmatched)> {
    let mut tables = Vec::new();
    let mut unmatched = Vec::new();
    for (cell, arcs) in &baseline.cells {
        let Some(other_arcs) = candidate.cells.get(cell) else {
            unmatched.push(("baseline".to_string(), format!("cell {cell}")));
            continue;
        };
        for (key, arc) in arcs {
            let Some(other) = other_arcs.get(key) else {
                unmatched.push(("baseline".to_string(), format!("{cell} arc {}", key.text())));
                continue;
            };
            for table in arc.tables.keys().chain(other.tables.keys()) {
                if !(arc.tables.contains_key(table) && other.tables.contains_key(table)) {
                    let side = if arc.tables.contains_key(table) { &candidate.name } else { &baseline.name };
                    bail!("{cell} {}: library {side} has no {} table", key.text(), table_name(table));
                }
            }
            for (table, values) in &arc.tables {
                tables.push(compare_table(cell, key, table, values, &other.tables[table], samples_per_side)?);
            }
        }
        for key in other_arcs.keys().filter(|key| !arcs.contains_key(key)) {
            unmatched.push(("candidate".to_string(), format!("{cell} arc {}", key.text())));
        }
    }
    for cell in candidate.cells.keys().filter(|cell| !baseline.cells.contains_key(*cell)) {
        unmatched.push(("candidate".to_string(), format!("cell {cell}")));
    }
    Ok((tables, unmatched))
}

/// Cells that the sigma and grid rows of a pending list leave out of a corner's library.
pub fn left_out(pending: &str, corner: &str) -> Vec<String> {
    let mut cells = Vec::new();
    for line in pending.lines() {
        let key = line.split_whitespace().next().unwrap_or("");
        for prefix in ["project:sigma_check:", "project:grid:"] {
            if let Some((row_corner, cell)) = key.strip_prefix(prefix).and_then(|rest| rest.split_once('/')) {
                if row_corner == corner && !cell.is_empty() && !cells.iter().any(|found| found == cell) {
                    cells.push(cell.to_string());
                }
            }
        }
    }
    cells
}

/// The corner of a merged library, from the last part of its name (igrav_lpflow_tt).
fn library_corner(library: &Library) -> Result<&str> {
    library
        .name
        .rsplit_once('_')
        .map(|(_, corner)| corner)
        .filter(|corner| !corner.is_empty())
        .ok_or_else(|| anyhow!("library {} names no corner after its last underscore", library.name))
}

/// Splits the cells held by one library only into those that the pending list leaves out of the other library's corner
/// and the rest. Arcs held by one side are never excused.
pub fn excuse(unmatched: Unmatched, left_out_of: &[(String, Vec<String>)]) -> (Unmatched, Unmatched) {
    let (mut excused, mut rest) = (Unmatched::new(), Unmatched::new());
    for (side, what) in unmatched {
        // the cell is missing from the library on the other side
        let missing_from = if side == "baseline" { 1 } else { 0 };
        let listed = what
            .strip_prefix("cell ")
            .is_some_and(|cell| left_out_of.get(missing_from).is_some_and(|(_, cells)| cells.iter().any(|name| name == cell)));
        if listed {
            excused.push((side, what));
        } else {
            rest.push((side, what));
        }
    }
    (excused, rest)
}

pub fn compare(spec: &CaseSpec, samples_per_side: usize) -> Result<CaseReport> {
    let baseline = Library::read(&spec.files[0])?;
    let candidate = Library::read(&spec.files[1])?;
    let (tables, unmatched) = compare_libraries(&baseline, &candidate, samples_per_side)?;

    // Set apart the cells that a pending row leaves out of one library
    let (excused, unmatched) = match &spec.pending {
        Some(path) => {
            let text = crate::samples::read_written(path, "pending list")?;
            let sides = [&baseline, &candidate]
                .iter()
                .map(|library| Ok((library.name.clone(), left_out(&text, library_corner(library)?))))
                .collect::<Result<Vec<_>>>()?;
            excuse(unmatched, &sides)
        }
        None => (Unmatched::new(), unmatched),
    };
    let comparisons: Vec<Comparison> = tables.iter().flat_map(|table| table.comparisons.iter().cloned()).collect();

    // Judge the cells that both libraries hold
    let cells: Vec<&String> = baseline.cells.keys().filter(|cell| candidate.cells.contains_key(*cell)).collect();
    let flagged: Vec<&String> =
        cells.iter().copied().filter(|cell| comparisons.iter().any(|comparison| &&comparison.subject == cell && comparison.bound.moved)).collect();
    let moved = comparisons.iter().filter(|comparison| comparison.bound.moved).count();
    let left = if unmatched.is_empty() { String::new() } else { format!("; {} cells or arcs are held by one library only", unmatched.len()) };
    let verdict = match &spec.expect {
        Expect::Steady => Verdict::new(&spec.expect, moved == 0 && unmatched.is_empty(), format!("{moved} comparisons past their bound{left}")),
        Expect::Flagged => Verdict::new(
            &spec.expect,
            flagged.len() == cells.len() && unmatched.is_empty(),
            format!("{} of {} cells past a bound{left}", flagged.len(), cells.len()),
        ),
        Expect::Reported => Verdict::new(&spec.expect, true, format!("{} of {} cells past a bound{left}", flagged.len(), cells.len())),
        Expect::SigmaFlagged | Expect::Bin(_) => bail!("{} is no expectation of a corner case", spec.expect.text()),
    };

    let describe = |library: &Library| {
        let arcs: usize = library.cells.values().map(BTreeMap::len).sum();
        format!("library {}, time_unit {}, {} cells, {arcs} timing groups", library.name, library.time_unit, library.cells.len())
    };
    let inputs = vec![
        Input { path: spec.files[0].display().to_string(), contents: describe(&baseline) },
        Input { path: spec.files[1].display().to_string(), contents: describe(&candidate) },
    ];
    let counts = vec![("cells".to_string(), flagged.len(), cells.len())];
    let mut body = body(&baseline, &candidate, &tables, &unmatched, samples_per_side);
    if !excused.is_empty() {
        let pending = spec.pending.as_ref().map(|path| path.display().to_string()).unwrap_or_default();
        let mut listed = format!("These cells are held by one library only because `{pending}` leaves them out of the other, and the verdict does not count them:\n\n| held only by | cell |\n|---|---|\n");
        for (side, what) in &excused {
            let name = if side == "baseline" { &baseline.name } else { &candidate.name };
            listed += &format!("| {name} | {what} |\n");
        }
        body = format!("{listed}\n{body}");
    }
    Ok(CaseReport { spec: spec.clone(), inputs, comparisons, counts, verdict, body })
}

fn body(baseline: &Library, candidate: &Library, tables: &[TableComparison], unmatched: &Unmatched, samples_per_side: usize) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "Every cell_rise, cell_fall, rise_transition and fall_transition value is held to 1% of the baseline's or 0.5 ps, the \
         larger. Every ocv_sigma value, early and late, is held to the 99% F interval for two semi-deviations of {samples_per_side} \
         samples each, with 0.5 ps as the least width. Values are compared at the grid points that both tables hold, after \
         each library's time_unit ({} and {}) and load unit.\n",
        baseline.time_unit, candidate.time_unit
    );

    // One library only
    if !unmatched.is_empty() {
        let _ = writeln!(text, "| held only by | cell or arc |\n|---|---|");
        for (side, what) in unmatched {
            let name = if side == "baseline" { &baseline.name } else { &candidate.name };
            let _ = writeln!(text, "| {name} | {what} |");
        }
        let _ = writeln!(text);
    }

    // Arcs without a compared table
    let mut constraint_arcs = Vec::new();
    for (cell, arcs) in &baseline.cells {
        for (key, arc) in arcs {
            if arc.tables.is_empty() && candidate.cells.get(cell).is_some_and(|other| other.contains_key(key)) {
                constraint_arcs.push(format!("{cell} {} ({})", key.text(), arc.others.join(", ")));
            }
        }
    }
    if !constraint_arcs.is_empty() {
        let _ = writeln!(text, "These timing groups of both libraries hold no delay, transition or sigma table, so none of their values is compared:\n");
        let _ = writeln!(text, "| timing group (tables) |\n|---|");
        for arc in &constraint_arcs {
            let _ = writeln!(text, "| {arc} |");
        }
        let _ = writeln!(text);
    }

    // Tables with no common point
    let empty: Vec<&TableComparison> = tables.iter().filter(|table| table.comparisons.is_empty()).collect();
    if !empty.is_empty() {
        let _ = writeln!(text, "| table without a common grid point | baseline points | candidate points |\n|---|---|---|");
        for table in empty {
            let _ = writeln!(text, "| {} {} {} | {} | {} |", table.cell, table.arc, table.table, table.baseline_points, table.candidate_points);
        }
        let _ = writeln!(text);
    }

    // Every table with its largest change
    let _ = writeln!(
        text,
        "| cell | arc | table | points (baseline, candidate, common) | past the bound | largest at (slew, load) | baseline (ps) | candidate (ps) | change (ps) | bound (ps) | units |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|");
    for table in tables.iter().filter(|table| !table.comparisons.is_empty()) {
        let worst = super::largest(&table.comparisons).expect("tables with points");
        let moved = table.comparisons.iter().filter(|comparison| comparison.bound.moved).count();
        let _ = writeln!(
            text,
            "| {} | {} | {} | {}, {}, {} | {moved} | {} | {:.3} | {:.3} | {:+.3} | {:.3} | {:+.2} |",
            table.cell,
            table.arc,
            table.table,
            table.baseline_points,
            table.candidate_points,
            table.comparisons.len(),
            worst.point,
            worst.baseline * 1e12,
            worst.candidate * 1e12,
            worst.bound.change * 1e12,
            worst.bound.allowed * 1e12,
            worst.bound.units
        );
    }
    let _ = writeln!(text);
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn time_units() {
        assert_eq!(time_scale("1ns").unwrap(), 1e-9);
        assert_eq!(time_scale("1ps").unwrap(), 1e-12);
        assert_eq!(time_scale("10ps").unwrap(), 1e-11);
        assert!(time_scale("ns").is_err());
        assert!(time_scale("1 parsec").is_err());
    }

    #[test]
    fn common_points_within_the_tolerance() {
        let first = [0.01, 0.035, 1.5];
        let second = [0.01 * (1.0 + 1e-12), 0.5, 1.5 * (1.0 + 1e-6)];
        assert_eq!(common(&first, &second), vec![(0, 0)]);
    }

    #[test]
    fn pending_rows_leave_cells_out_of_their_corner_only() {
        let pending = "# Cells\nproject:sigma_check:tt/nokit_inv_1  1 sigma misses\nproject:grid:ss/nokit_buf_1  a grid miss\n\
                       project:sigma_check:tt/nokit_inv_1  again\nproject:latch:constraint_sigma  not measured\nproject:grid:ff/  no cell\n";
        assert_eq!(left_out(pending, "tt"), vec!["nokit_inv_1".to_string()]);
        assert_eq!(left_out(pending, "ss"), vec!["nokit_buf_1".to_string()]);
        assert!(left_out(pending, "ff").is_empty());
        assert!(left_out("", "tt").is_empty());
    }

    #[test]
    fn only_cells_left_out_of_the_other_library_are_excused() {
        let unmatched: Unmatched = vec![
            ("candidate".to_string(), "cell nokit_inv_1".to_string()),
            ("baseline".to_string(), "cell nokit_buf_1".to_string()),
            ("candidate".to_string(), "nokit_inv_1 arc A to Y".to_string()),
        ];
        // the inverter is left out of the baseline (tt), the buffer of nothing
        let sides = vec![("igrav_lpflow_tt".to_string(), vec!["nokit_inv_1".to_string()]), ("igrav_lpflow_ss".to_string(), Vec::new())];
        let (excused, rest) = excuse(unmatched.clone(), &sides);
        assert_eq!(excused, vec![unmatched[0].clone()]);
        assert_eq!(rest, vec![unmatched[1].clone(), unmatched[2].clone()]);

        // listed at the wrong side's corner, nothing is excused
        let swapped = vec![sides[1].clone(), sides[0].clone()];
        let (excused, rest) = excuse(unmatched.clone(), &swapped);
        assert!(excused.is_empty());
        assert_eq!(rest.len(), 3);
    }
}
