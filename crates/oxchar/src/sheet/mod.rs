use std::path::{Path, PathBuf};

use oxlayout::lef::{self, CellAbstract};
use oxlayout::source::{self, CellKind, Source};

use crate::liberty::read::{arc_power, lut, Group, Library};
use crate::provenance::{kit_folder, kit_version};
use crate::rst::{femto, literal, ps, significant, um, Page};
use crate::sim::{Corner, SLEWS, STATED_LOAD, STATED_SLEW};
use crate::tap_rails::{self, TAP_ROW};

mod precharged;

const KIT_PREFIX: &str = "sky130_fd_sc_hd__";

// figures of one cell at one corner

#[derive(Clone, Debug)]
pub struct ArcFigures {
    pub related: String,
    pub output: String,
    pub when: Option<String>,
    pub cell_rise: f64,
    pub rise_transition: f64,
    pub cell_fall: f64,
    pub fall_transition: f64,
    /// rise_power plus fall_power
    pub energy: f64,
}

impl ArcFigures {
    fn label(&self) -> String {
        let arc = format!("{} to {}", literal(&self.related), literal(&self.output));
        match &self.when {
            Some(when) => format!("{arc} when {}", literal(when)),
            None => arc,
        }
    }
}

/// One cell's Liberty figures at the stated point, in the Liberty's units.
#[derive(Clone, Debug)]
pub struct Figures {
    pub area: f64,
    pub slew: f64,
    pub load: f64,
    pub inputs: Vec<(String, f64)>,
    pub outputs: Vec<(String, String)>,
    pub supplies: Vec<(String, String)>,
    pub leakage: f64,
    pub states: Vec<(String, f64)>,
    pub arcs: Vec<ArcFigures>,
}

impl Figures {
    /// The slowest delay of any arc, with its arc and edge.
    pub fn worst(&self) -> Option<(f64, String)> {
        let mut worst: Option<(f64, String)> = None;
        for arc in &self.arcs {
            for (delay, edge) in [(arc.cell_rise, "rise"), (arc.cell_fall, "fall")] {
                if worst.as_ref().map(|(w, _)| delay > *w).unwrap_or(true) {
                    worst = Some((delay, format!("{}, {edge}", arc.label())));
                }
            }
        }
        worst
    }
}

fn pg_kind(pg_type: &str) -> &str {
    match pg_type {
        "primary_power" => "power",
        "primary_ground" => "ground",
        "nwell" => "n-well",
        "pwell" => "substrate",
        other => other,
    }
}

/// Reads the stated point of every table of a cell in our own Liberty.
pub fn figures(library: &Library, cell: &str) -> Result<Figures, String> {
    let origin = &library.origin;
    let group = library.cell(cell)?;
    let area = group.number("area").map_err(|e| format!("{origin}: {e}"))?;
    let leakage = group.number("cell_leakage_power").map_err(|e| format!("{origin}: {e}"))?;
    let mut states = Vec::new();
    for state in group.children("leakage_power") {
        let when = state.simple("when").ok_or_else(|| format!("{origin}: {}: no when", state.title()))?;
        states.push((when.to_string(), state.number("value").map_err(|e| format!("{origin}: {e}"))?));
    }
    let supplies = group
        .children("pg_pin")
        .map(|pin| {
            let kind = pin.simple("pg_type").ok_or_else(|| format!("{origin}: {}: no pg_type", pin.title()))?;
            Ok((pin.name().to_string(), pg_kind(kind).to_string()))
        })
        .collect::<Result<Vec<_>, String>>()?;

    let slew = SLEWS[STATED_SLEW] * 1e9;
    let mut load: Option<f64> = None;
    let (mut inputs, mut outputs, mut arcs) = (Vec::new(), Vec::new(), Vec::new());
    for pin in group.children("pin") {
        let name = pin.name().to_string();
        match pin.simple("direction") {
            Some("input") => inputs.push((name, pin.number("capacitance").map_err(|e| format!("{origin}: {e}"))?)),
            Some("output") => {
                let function = pin.simple("function").ok_or_else(|| format!("{origin}: {}: no function", pin.title()))?;
                outputs.push((name.clone(), function.to_string()));
                for timing in pin.children("timing") {
                    let related = timing.simple("related_pin").ok_or_else(|| format!("{origin}: {}: no related_pin", timing.title()))?;
                    let when = timing.simple("when").map(str::to_string);
                    let context =
                        format!("cell {cell}, {related} to {name}{}", when.as_ref().map(|w| format!(" when {w}")).unwrap_or_default());
                    // a dual-rail partner repeats its arc's tables, and the sheet lists each arc once
                    let (power, shared) = arc_power(pin, timing, origin, &context)?;
                    if shared {
                        continue;
                    }
                    let mut stated = |table: &Group, kind: &str| -> Result<f64, String> {
                        let table = lut(table, kind, origin, &context)?;
                        let at = format!("{origin}: {context}: {kind}");
                        if table.index_1.len() != SLEWS.len() || (table.index_1[STATED_SLEW] - slew).abs() > 1e-9 {
                            return Err(format!("{at}: the stated slew, {slew} ns, is not the third of index_1"));
                        }
                        let here = *table.index_2.get(STATED_LOAD).ok_or_else(|| format!("{at}: index_2 has no stated load"))?;
                        match load {
                            Some(first) if (first - here).abs() > 1e-9 => {
                                return Err(format!("{at}: the stated load is {here} pF here and {first} pF in another table"))
                            }
                            _ => load = Some(here),
                        }
                        Ok(table.stated())
                    };
                    arcs.push(ArcFigures {
                        related: related.to_string(),
                        output: name.clone(),
                        when: when.clone(),
                        cell_rise: stated(timing, "cell_rise")?,
                        rise_transition: stated(timing, "rise_transition")?,
                        cell_fall: stated(timing, "cell_fall")?,
                        fall_transition: stated(timing, "fall_transition")?,
                        energy: stated(power, "rise_power")? + stated(power, "fall_power")?,
                    });
                }
            }
            other => return Err(format!("{origin}: {}: direction {other:?}", pin.title())),
        }
    }
    let load = load.ok_or_else(|| format!("{origin}: cell {cell} has no timing arc"))?;
    Ok(Figures { area, slew, load, inputs, outputs, supplies, leakage, states, arcs })
}

/// The kit cell's slowest arc at a slew (ns) and load (pF), interpolated in its own tables.
pub fn kit_worst(library: &Library, cell: &str, slew: f64, load: f64) -> Result<(f64, String), String> {
    kit_worst_of(library, cell, slew, load, &["cell_rise", "cell_fall"])
}

/// The kit cell's slowest arc among the delay tables named, such as its falling outputs alone.
pub fn kit_worst_of(library: &Library, cell: &str, slew: f64, load: f64, tables: &[&str]) -> Result<(f64, String), String> {
    let origin = &library.origin;
    let group = library.cell(cell)?;
    let mut worst: Option<(f64, String)> = None;
    for pin in group.children("pin").filter(|p| p.simple("direction") == Some("output")) {
        for timing in pin.children("timing") {
            let related = timing.simple("related_pin").ok_or_else(|| format!("{origin}: {}: no related_pin", timing.title()))?;
            let context = format!("cell {cell}, {related} to {}", pin.name());
            for (kind, edge) in [("cell_rise", "rise"), ("cell_fall", "fall")].into_iter().filter(|(kind, _)| tables.contains(kind)) {
                let delay = lut(timing, kind, origin, &context)?
                    .interpolate(slew, load)
                    .map_err(|e| format!("{origin}: {context}: {kind}: {e}"))?;
                if worst.as_ref().map(|(w, _)| delay > *w).unwrap_or(true) {
                    let sense = timing.simple("timing_sense").map(|s| format!(", {}", s.replace('_', " "))).unwrap_or_default();
                    worst = Some((delay, format!("{} to {}{sense}, {edge}", literal(related), literal(pin.name()))));
                }
            }
        }
    }
    worst.ok_or_else(|| format!("{origin}: cell {cell} has no timing arc"))
}

/// One corner's own and kit Liberty.
pub struct CornerLibraries {
    pub corner: Corner,
    pub own: Library,
    pub kit_name: String,
    pub kit: Option<Library>,
}

/// What every sheet of one run shares.
pub struct Context {
    pub corners: Vec<CornerLibraries>,
    /// the rule file's load on every output for each unit of drive, in F
    pub load_per_drive: f64,
    /// the rule file's skew between the pins of a dual-rail pair for which the views hold, in s
    pub pair_skew: f64,
    pub kit_version: String,
    pub commit: String,
}

impl Context {
    /// Our Liberty of every corner from a folder, and the kit's from PDK_ROOT. The kit's tt
    /// Liberty must be there; a missing ss Liberty is stated on the sheet.
    pub fn load(folder: &Path, library_corners: &[Corner], load_per_drive: f64, pair_skew: f64, commit: &str) -> Result<Context, String> {
        let kit_folder = kit_folder()?;
        let mut corners = Vec::new();
        for corner in library_corners.iter().cloned() {
            let own = Library::read(&folder.join(format!("{}.lib", corner.library)))?;
            if own.command.is_none() {
                return Err(format!("{}: the first line does not name the command that made it", own.origin));
            }
            let kit_name = corner.library.replace("oxcade__", KIT_PREFIX);
            let path = kit_folder.join("libs.ref").join("sky130_fd_sc_hd").join("lib").join(format!("{kit_name}.lib"));
            let kit = if path.is_file() {
                Some(Library::read(&path)?)
            } else if corner.name == "tt" {
                return Err(format!("the kit's tt Liberty {} is missing", path.display()));
            } else {
                None
            };
            corners.push(CornerLibraries { corner, own, kit_name, kit });
        }
        Ok(Context { corners, load_per_drive, pair_skew, kit_version: kit_version(&kit_folder)?, commit: commit.to_string() })
    }
}

/// Where a cell's generator source, LEF and the tap's rail figures are.
pub struct CellFiles {
    pub source: PathBuf,
    pub lef: PathBuf,
    pub tap_rails: PathBuf,
}

/// How early OpenSTA on the committed Liberty is, in percent, where a pair's two pins arrive with unlike
/// slews: a port straight on one pin, from ramps of 50 to 250 ps or from the kit's buffer, and an ox_inv_4
/// from it making the other. Row pair_direct, from `signoff sim signoff/oxcade.toml pair_skew` on the
/// commit named in the README's section Pairs that switch apart.
const UNLIKE_SLEWS_EARLY_PCT: [(&str, &str, f64); 4] =
    [("ox_dcvsxor2_2", "tt", 12.0), ("ox_dcvsxor2_2", "ss", 14.0), ("ox_dcvsmux2_2", "tt", 5.5), ("ox_dcvsmux2_2", "ss", 6.1)];

/// "12 percent at tt and 14 percent at ss": how early OpenSTA is on a pair of unlike slews, at each corner.
fn unlike_slews_early(cell: &str, corners: &[&str]) -> Result<String, String> {
    let mut early = Vec::new();
    for name in corners {
        let found = UNLIKE_SLEWS_EARLY_PCT.iter().find(|(c, corner, _)| *c == cell && corner == name);
        let (_, _, percent) =
            found.ok_or_else(|| format!("cell {cell}: no figure for OpenSTA on a pair of unlike slews at {name} (row pair_direct)"))?;
        early.push(format!("{percent:.0} percent at {name}"));
    }
    Ok(early.join(" and "))
}

/// The sentences that say at which corners the kit's Liberty is absent, so there is no ratio.
pub(crate) fn missing_kit(context: &Context) -> String {
    context
        .corners
        .iter()
        .filter(|c| c.kit.is_none())
        .map(|c| {
            format!(
                " The kit's Liberty for {} ({}) is absent, so there is no ratio at {}.",
                c.corner.name,
                literal(&c.kit_name),
                c.corner.name
            )
        })
        .collect()
}

/// The kit cell's worst arc at each corner and our worst over it, as two rows of the stated point.
pub(crate) fn kit_rows(
    label: &str,
    corner_names: &[&str],
    worst: &[(f64, String)],
    kit_worst: &[Option<(f64, String)>],
) -> Vec<Vec<String>> {
    let kit_runs: Vec<String> = corner_names.iter().map(|c| format!("kit {c}")).collect();
    let mut kit = vec![format!("{label} (ps), runs {}", kit_runs.join(" and "))];
    kit.extend(kit_worst.iter().map(|k| match k {
        Some((delay, arc)) => format!("{} ({arc})", ps(*delay)),
        None => "absent".to_string(),
    }));
    let mut ratio = vec!["ratio to the kit cell, Liberty against Liberty".to_string()];
    ratio.extend(worst.iter().zip(kit_worst).map(|((ours, _), kit)| match kit {
        Some((theirs, _)) => format!("{:.2}", ours / theirs),
        None => "absent".to_string(),
    }));
    vec![kit, ratio]
}

pub(crate) fn size_table(page: &mut Page, lef: &CellAbstract) {
    let rows = vec![
        vec!["width (um)".into(), um(lef.width), "layout".into()],
        vec!["height (um)".into(), um(lef.height), "layout".into()],
        vec!["area (um^2)".into(), um(lef.width * lef.height), "layout".into()],
    ];
    page.table("Size", &["figure", "value", "run"], &rows);
}

/// Writes the sheet of one cell.
pub fn sheet(cell: &str, files: &CellFiles, context: &Context) -> Result<String, String> {
    let source = source::read(&files.source).map_err(|e| format!("cell {cell}: {e}"))?;
    if source.cell != cell {
        return Err(format!("cell {cell}: the generator source is for {}", source.cell));
    }
    let lef = lef::read(&files.lef, cell)?;
    let area = lef.width * lef.height;
    for libraries in &context.corners {
        let liberty = libraries.own.cell(cell)?.number("area").map_err(|e| format!("{}: {e}", libraries.own.origin))?;
        if (liberty - area).abs() > 1e-3 {
            return Err(format!(
                "cell {cell}: the Liberty at {} gives an area of {liberty} um^2, and the LEF SIZE {} by {} gives {area:.4}",
                libraries.corner.name, lef.width, lef.height
            ));
        }
    }
    let mut page = Page { text: String::new() };
    page.line(&format!(".. generated by oxcade sheet {cell}"));
    page.heading(cell, '=');
    let runs = match source.kind {
        CellKind::Tap => tap_sheet(&mut page, cell, &lef, files, context)?,
        CellKind::Fill => fill_sheet(&mut page, cell, &lef, context)?,
        CellKind::Logic if source.precharge.is_some() => precharged::sheet(&mut page, cell, &source, &lef, context)?,
        CellKind::Logic => logic_sheet(&mut page, cell, &source, &lef, context)?,
    };
    page.heading("Runs", '-');
    page.paragraph(&format!(
        "Every figure above names one of these runs. The commit is that of the tree that built the figures, and this page was \
         written by {} at {}.",
        literal(&format!("oxcade sheet {cell}")),
        context.commit
    ));
    page.table("Runs", &["run", "figures", "command", "commit"], &runs);
    Ok(page.text.trim_end().to_string() + "\n")
}

fn tap_sheet(page: &mut Page, cell: &str, lef: &CellAbstract, files: &CellFiles, context: &Context) -> Result<Vec<Vec<String>>, String> {
    let origin = files.tap_rails.display().to_string();
    let text = std::fs::read_to_string(&files.tap_rails).map_err(|e| format!("cell {cell}: cannot read {origin}: {e}"))?;
    let corners: Vec<Corner> = context.corners.iter().map(|c| c.corner.clone()).collect();
    let rails = tap_rails::read(&text, &origin, &corners)?;
    let mut pins = lef.pins.clone();
    pins.sort();
    let expected = vec![("VGND".to_string(), "GROUND".to_string()), ("VPWR".to_string(), "POWER".to_string())];
    if pins != expected {
        return Err(format!("cell {cell}: a tap has exactly the pins VPWR (POWER) and VGND (GROUND), and its LEF gives {pins:?}"));
    }

    page.paragraph(&format!(
        "{} is the library's well tap. It holds no transistors and ties the n-well to {} and the substrate to {}, \
         which the logic cells, with their separate VPB and VNB pins, do not do themselves. It has no logic and no \
         timing. Its one electrical figure is the DC current from {} to {} through the extracted tap at each corner, which the \
         sign-off bench {} measures and the sign-off row {} bounds.",
        literal(cell),
        literal("VPWR"),
        literal("VGND"),
        literal("VPWR"),
        literal("VGND"),
        literal("tap_rails"),
        literal(TAP_ROW)
    ));
    size_table(page, lef);
    let rows = vec![
        vec![literal("VPWR"), "power, n-well tie".into(), "layout".into()],
        vec![literal("VGND"), "ground, substrate tie".into(), "layout".into()],
    ];
    page.table("Pins", &["pin", "use", "run"], &rows);
    let mut row = vec!["rail current (nA)".to_string()];
    row.extend(rails.current.iter().map(|c| significant(*c)));
    let mut header = vec!["figure"];
    let names: Vec<String> = corners.iter().map(|c| format!("tap {}", c.name)).collect();
    header.extend(names.iter().map(String::as_str));
    page.table("Rail current", &header, &[row]);

    let mut runs = vec![vec!["layout".into(), "size and pins".into(), literal(&lef.command), context.commit.clone()]];
    for corner in &corners {
        runs.push(vec![
            format!("tap {}", corner.name),
            format!("rail current at {}", corner.name),
            literal(&rails.command),
            context.commit.clone(),
        ]);
    }
    Ok(runs)
}

fn fill_sheet(page: &mut Page, cell: &str, lef: &CellAbstract, context: &Context) -> Result<Vec<Vec<String>>, String> {
    let mut pins = lef.pins.clone();
    pins.sort();
    let expected = vec![("VGND".to_string(), "GROUND".to_string()), ("VPWR".to_string(), "POWER".to_string())];
    if pins != expected {
        return Err(format!("cell {cell}: a fill cell has exactly the pins VPWR (POWER) and VGND (GROUND), and its LEF gives {pins:?}"));
    }

    page.paragraph(&format!(
        "{} is a fill cell. It closes a gap in a row and holds only the rails, the n-well and p-well and the nsdm and psdm \
         halves of the logic cells with their bands along the rails, so its neighbours keep their well and implant rules \
         whichever cells they are. It has no transistors and no taps, so its wells are tied by the row's {}. It has no logic \
         and no timing. The sign-off bench {} checks that no DC current flows from {} to {} through the extracted cell.",
        literal(cell),
        literal("ox_tap"),
        literal("fill_rails"),
        literal("VPWR"),
        literal("VGND")
    ));
    size_table(page, lef);
    let rows = vec![vec![literal("VPWR"), "power".into(), "layout".into()], vec![literal("VGND"), "ground".into(), "layout".into()]];
    page.table("Pins", &["pin", "use", "run"], &rows);
    Ok(vec![vec!["layout".into(), "size and pins".into(), literal(&lef.command), context.commit.clone()]])
}

fn logic_sheet(page: &mut Page, cell: &str, source: &Source, lef: &CellAbstract, context: &Context) -> Result<Vec<Vec<String>>, String> {
    let sizing = source.sizing.as_ref().ok_or_else(|| format!("cell {cell}: no [sizing] in the generator source"))?;
    let kit = source.kit.clone().ok_or_else(|| format!("cell {cell}: its generator source names no kit cell"))?;
    let drive = source.drive.ok_or_else(|| format!("cell {cell}: its generator source gives no drive"))? as f64;
    let figures: Vec<Figures> = context.corners.iter().map(|c| figures(&c.own, cell)).collect::<Result<_, String>>()?;
    let first = &figures[0];
    for (libraries, other) in context.corners.iter().zip(&figures) {
        if (other.load - first.load).abs() > 1e-9 {
            return Err(format!("cell {cell}: the stated load differs between the corners"));
        }
        let arcs = |f: &Figures| f.arcs.iter().map(|a| (a.related.clone(), a.output.clone(), a.when.clone())).collect::<Vec<_>>();
        let pins = |f: &Figures| (f.inputs.iter().map(|p| p.0.clone()).collect::<Vec<_>>(), f.outputs.clone(), f.supplies.clone());
        let states = |f: &Figures| f.states.iter().map(|s| s.0.clone()).collect::<Vec<_>>();
        if arcs(other) != arcs(first) || pins(other) != pins(first) || states(other) != states(first) {
            return Err(format!(
                "cell {cell}: the Liberty at {} has other pins, arcs or leakage states than at {}",
                libraries.corner.name, context.corners[0].corner.name
            ));
        }
    }

    // the pins of the source, the Liberty and the LEF must agree
    let mut liberty_pins: Vec<String> = first.inputs.iter().map(|p| p.0.clone()).collect();
    liberty_pins.extend(first.outputs.iter().map(|p| p.0.clone()));
    let mut source_pins: Vec<String> = source.pins.iter().map(|p| p.name.clone()).collect();
    let (mut sorted, mut lef_pins) = (liberty_pins.clone(), lef.pins.iter().map(|p| p.0.clone()).collect::<Vec<_>>());
    sorted.sort();
    source_pins.sort();
    if sorted != source_pins {
        return Err(format!("cell {cell}: the Liberty's pins {sorted:?} are not the generator source's {source_pins:?}"));
    }
    sorted.extend(first.supplies.iter().map(|p| p.0.clone()));
    sorted.sort();
    lef_pins.sort();
    if sorted != lef_pins {
        return Err(format!("cell {cell}: the LEF's pins {lef_pins:?} are not the Liberty's {sorted:?}"));
    }

    let load_ff = first.load * 1e3;
    if (first.load * 1e-12 - drive * context.load_per_drive).abs() > 1e-18 {
        return Err(format!(
            "cell {cell}: the Liberty's stated load, {load_ff} fF, is not that of the generator source's drive of {drive}"
        ));
    }
    let worst: Vec<(f64, String)> = figures.iter().map(|f| f.worst().expect("arcs were checked")).collect();
    let mut kit_worst_arcs: Vec<Option<(f64, String)>> = Vec::new();
    for libraries in &context.corners {
        kit_worst_arcs.push(match &libraries.kit {
            Some(library) => Some(kit_worst(library, &kit, first.slew, first.load)?),
            None => None,
        });
    }
    let corner_names: Vec<&str> = context.corners.iter().map(|c| c.corner.name.as_str()).collect();

    // opening
    let mut opening = format!("{} computes {}.", literal(cell), literal(&source.function));
    if !source.pairs.is_empty() {
        let pairs: Vec<String> =
            source.pairs.iter().map(|(pin, complement)| format!("{} with {}", literal(pin), literal(complement))).collect();
        let names: Vec<&str> = context.corners.iter().map(|c| c.corner.name.as_str()).collect();
        let early = unlike_slews_early(cell, &names)?;
        opening.push_str(&format!(
            " Its inputs come in complementary pairs ({}). The Liberty times each output from whichever pin of a pair \
             crosses VDD/2 later. It holds while the two pins of a pair cross VDD/2 at most {:.0} ps apart, either one \
             first, with like slews, and for the pairs that the library makes: the Q and QN of another DCVSL cell, and \
             an ox_buf_8 with an ox_inv_4 after it, as ``oxcade map`` feeds a primary input. Where the two pins' slews \
             differ, as with a slow edge straight on one pin and an inverter from it making the other, OpenSTA on this \
             Liberty is early, by up to {} (row pair_direct).",
            pairs.join(", "),
            context.pair_skew * 1e12,
            early
        ));
    }
    let corners: Vec<String> =
        context.corners.iter().map(|c| format!("{} ({:.0} C, {:.2} V)", c.corner.name, c.corner.temp, c.corner.vdd)).collect();
    opening.push_str(&format!(
        " The figures come from the library's Liberty, which {} measured with ngspice on the extracted netlist at {}. \
         They are taken at the stated point of a {} ns input slew and a {load_ff:.0} fF load on every output, which is \
         {:.0} fF for each of its {drive:.0} drive units, and the columns headed {} name the runs listed at the end of \
         the page.",
        literal("oxcade char"),
        corners.join(" and "),
        first.slew,
        context.load_per_drive * 1e15,
        corner_names.join(" and ")
    ));
    page.paragraph(&opening);

    let tt = context.corners.iter().position(|c| c.corner.name == "tt").ok_or("the sheet needs the tt corner")?;
    let (target, at_tt) = (sizing.target_ps, worst[tt].0 * 1e3);
    let mut targets = format!(
        "The generator source sets a sizing target of {} ps for the worst arc at tt ({} fF, {} ps input slew), \
         with the reason \"{}\".",
        target, load_ff, sizing.slew_ps, sizing.reason
    );
    if (sizing.slew_ps - first.slew * 1e3).abs() < 1e-6 {
        let verdict = if at_tt <= target { "meets" } else { "misses" };
        targets.push_str(&format!(" The worst arc at tt is {at_tt:.2} ps, so the cell {verdict} its target."));
    } else {
        targets.push_str(" The target is set at another point than the stated one, so this page does not judge it.");
    }
    page.paragraph(&targets);

    page.paragraph(&format!(
        "The kit ratio divides our worst arc by the worst arc of {}, the nearest cell of the kit, at the same slew and \
         load. The ratio is Liberty against Liberty. The kit's figure is interpolated bilinearly in the tables of the \
         kit's own Liberty, and neither cell is simulated again for it.{}",
        literal(&kit),
        missing_kit(context)
    ));

    // summary
    let mut header = vec!["figure"];
    header.extend(&corner_names);
    let mut rows = vec![];
    let mut row = vec!["worst arc (ps)".to_string()];
    row.extend(worst.iter().map(|(delay, arc)| format!("{} ({arc})", ps(*delay))));
    rows.push(row);
    rows.extend(kit_rows(&format!("{} worst arc", literal(&kit)), &corner_names, &worst, &kit_worst_arcs));
    let mut row = vec!["leakage, mean over the states (nW)".to_string()];
    row.extend(figures.iter().map(|f| significant(f.leakage)));
    rows.push(row);
    page.table("Stated point", &header, &rows);

    size_table(page, lef);

    // pins
    let mut rows = Vec::new();
    for (index, (pin, _)) in first.inputs.iter().enumerate() {
        let mut row = vec![literal(pin), "input".to_string(), String::new()];
        row.extend(figures.iter().map(|f| femto(f.inputs[index].1)));
        rows.push(row);
    }
    for (pin, function) in &first.outputs {
        let mut row = vec![literal(pin), "output".to_string(), literal(function)];
        row.extend(figures.iter().map(|_| String::new()));
        rows.push(row);
    }
    for (pin, kind) in &first.supplies {
        let mut row = vec![literal(pin), kind.clone(), String::new()];
        row.extend(figures.iter().map(|_| String::new()));
        rows.push(row);
    }
    let capacitance: Vec<String> = corner_names.iter().map(|c| format!("C at {c} (fF)")).collect();
    let mut header = vec!["pin", "use", "function"];
    header.extend(capacitance.iter().map(String::as_str));
    page.table("Pins", &header, &rows);

    // arcs, each figure at every corner in one cell
    let runs = corner_names.join(" / ");
    let columns: Vec<String> = ["cell_rise (ps)", "rise_transition (ps)", "cell_fall (ps)", "fall_transition (ps)", "energy (fJ)"]
        .iter()
        .map(|figure| figure.replace(" (", &format!(", {runs} (")))
        .collect();
    // a cell with select pins shows their arcs apart, because data and select see other stacks
    let selects: Vec<&String> = source
        .select
        .iter()
        .flat_map(|pin| {
            let complement = source.pairs.iter().find(|(first, _)| first == pin).map(|(_, complement)| complement);
            std::iter::once(pin).chain(complement)
        })
        .collect();
    let (mut data_rows, mut select_rows) = (Vec::new(), Vec::new());
    for (index, arc) in first.arcs.iter().enumerate() {
        let each = |figure: &dyn Fn(&ArcFigures) -> String| -> String {
            figures.iter().map(|f| figure(&f.arcs[index])).collect::<Vec<_>>().join(" / ")
        };
        let row = vec![
            arc.label(),
            each(&|a| ps(a.cell_rise)),
            each(&|a| ps(a.rise_transition)),
            each(&|a| ps(a.cell_fall)),
            each(&|a| ps(a.fall_transition)),
            each(&|a| femto(a.energy)),
        ];
        if selects.contains(&&arc.related) {
            select_rows.push(row);
        } else {
            data_rows.push(row);
        }
    }
    let mut header = vec!["arc"];
    header.extend(columns.iter().map(String::as_str));
    if selects.is_empty() {
        page.table("Arcs at the stated point", &header, &data_rows);
    } else {
        page.table("Data arcs at the stated point", &header, &data_rows);
        page.table("Select arcs at the stated point", &header, &select_rows);
    }
    page.paragraph(
        "Energy is the Liberty's rise_power plus fall_power of the arc, the internal energy of one output rise and one \
         fall, without the energy that charges the load.",
    );

    let states: Vec<&[(String, f64)]> = figures.iter().map(|f| f.states.as_slice()).collect();
    leakage_table(page, cell, &corner_names, &states)?;
    Ok(liberty_runs(cell, lef, context))
}

/// The leakage of every state at every corner.
pub(crate) fn leakage_table(page: &mut Page, cell: &str, corner_names: &[&str], states: &[&[(String, f64)]]) -> Result<(), String> {
    let mut rows = Vec::new();
    for (index, (when, _)) in states[0].iter().enumerate() {
        let mut row = vec![literal(when)];
        for corner in states {
            let (other, value) = corner.get(index).ok_or_else(|| format!("cell {cell}: the leakage states differ between the corners"))?;
            if other != when {
                return Err(format!("cell {cell}: the leakage states differ between the corners"));
            }
            row.push(significant(*value));
        }
        rows.push(row);
    }
    let mut header = vec!["state"];
    let columns: Vec<String> = corner_names.iter().map(|c| format!("{c} (nW)")).collect();
    header.extend(columns.iter().map(String::as_str));
    page.table("Leakage", &header, &rows);
    Ok(())
}

/// The runs of a logic cell's sheet: its layout, its Liberty at each corner and the kit's.
pub(crate) fn liberty_runs(cell: &str, lef: &CellAbstract, context: &Context) -> Vec<Vec<String>> {
    let mut runs = vec![vec!["layout".into(), "size and pins".into(), literal(&lef.command), context.commit.clone()]];
    for libraries in &context.corners {
        let name = &libraries.corner.name;
        runs.push(vec![
            name.to_string(),
            format!("every column headed {name}"),
            format!(
                "{}, then {}",
                literal(&format!("oxcade char {cell} --corner {name}")),
                literal(libraries.own.command.as_deref().expect("checked on loading"))
            ),
            context.commit.clone(),
        ]);
    }
    for libraries in &context.corners {
        runs.push(vec![
            format!("kit {}", libraries.corner.name),
            format!("the kit cell's worst arc at {}", libraries.corner.name),
            match &libraries.kit {
                Some(_) => format!("the kit's Liberty {}", literal(&libraries.kit_name)),
                None => format!("the kit's Liberty {} is absent", literal(&libraries.kit_name)),
            },
            context.kit_version.clone(),
        ]);
    }
    runs
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::read::tests::SMALL;

    #[test]
    fn figures_need_the_stated_point_and_the_energy() {
        // the small tables have no stated slew, and without its internal_power the arc has no energy
        let library = Library::parse(SMALL, "small.lib").unwrap();
        let error = figures(&library, "inv").unwrap_err();
        assert!(error.ends_with("cell inv, A to Y: cell_rise: the stated slew, 0.05 ns, is not the third of index_1"), "{error}");
        let start = SMALL.find("            internal_power").unwrap();
        let end = SMALL.find("            timing").unwrap();
        let without = Library::parse(&format!("{}{}", &SMALL[..start], &SMALL[end..]), "small.lib").unwrap();
        assert_eq!(figures(&without, "inv").unwrap_err(), "small.lib: cell inv, A to Y: no internal_power");
    }

    fn project() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    /// The stated value of one table of ox_inv_4, found in the Liberty's text without the reader.
    fn stated_in_text(text: &str, table: &str) -> f64 {
        let cell = &text[text.find("cell (\"ox_inv_4\")").unwrap()..];
        let values = &cell[cell.find(&format!("{table} (")).unwrap()..];
        let values = &values[values.find("values (").unwrap()..];
        let rows: Vec<&str> = values.split('"').skip(1).step_by(2).take(SLEWS.len()).collect();
        rows[STATED_SLEW].split(',').nth(STATED_LOAD).unwrap().trim().parse().unwrap()
    }

    /// The rows of a list-table of a sheet, each a list of its cells.
    fn rows<'a>(sheet: &'a str, title: &str) -> Vec<Vec<&'a str>> {
        let start = sheet.find(&format!(".. list-table:: {title}\n")).unwrap_or_else(|| panic!("no table {title}"));
        let mut rows: Vec<Vec<&str>> = Vec::new();
        for line in sheet[start..].lines().skip(3) {
            if let Some(cell) = line.strip_prefix("   * -") {
                rows.push(vec![cell.trim()]);
            } else if let Some(cell) = line.strip_prefix("     -") {
                rows.last_mut().unwrap().push(cell.trim());
            } else {
                break;
            }
        }
        rows
    }

    #[test]
    fn the_inverter_sheet_gives_the_committed_liberty() {
        let root = project();
        let corners = crate::sim::corners(&root.join(crate::sim::LIMITS)).unwrap();
        let rules = oxrules::Rules::load(&root.join("rules/sky130_ox16.toml")).unwrap();
        let context =
            Context::load(&root.join("lib"), &corners, rules.load_per_drive, rules.pair_skew, "abc1234 with local changes").unwrap();
        let folder = root.join("cells").join("ox_inv_4");
        let files = CellFiles {
            source: folder.join("ox_inv_4.toml"),
            lef: folder.join("ox_inv_4.lef"),
            tap_rails: root.join("build").join("sheet").join("tap_rails.csv"),
        };
        let sheet = sheet("ox_inv_4", &files, &context).unwrap();
        assert!(sheet.starts_with(".. generated by oxcade sheet ox_inv_4\n"), "{sheet}");

        let arcs = rows(&sheet, "Arcs at the stated point");
        assert_eq!(
            arcs[0],
            vec![
                "arc",
                "cell_rise, tt / ss (ps)",
                "rise_transition, tt / ss (ps)",
                "cell_fall, tt / ss (ps)",
                "fall_transition, tt / ss (ps)",
                "energy, tt / ss (fJ)"
            ]
        );
        assert_eq!(arcs.len(), 2);
        assert_eq!(arcs[1][0], "``A`` to ``Y``");
        let mut worst = Vec::new();
        for (slot, corner) in corners.iter().enumerate() {
            let text = std::fs::read_to_string(root.join("lib").join(format!("{}.lib", corner.library))).unwrap();
            let printed = |column: usize| -> f64 { arcs[1][column].split(" / ").nth(slot).unwrap().parse().unwrap() };
            for (column, table) in [(1, "cell_rise"), (2, "rise_transition"), (3, "cell_fall"), (4, "fall_transition")] {
                let liberty = stated_in_text(&text, table) * 1e3;
                assert!(
                    (printed(column) - liberty).abs() <= 0.005 + 1e-9,
                    "{table} at {}: {} against {liberty}",
                    corner.name,
                    printed(column)
                );
            }
            let energy = (stated_in_text(&text, "rise_power") + stated_in_text(&text, "fall_power")) * 1e3;
            assert!((printed(5) - energy).abs() <= 0.005 + 1e-9);
            worst.push(stated_in_text(&text, "cell_rise").max(stated_in_text(&text, "cell_fall")) * 1e3);
        }

        let summary = rows(&sheet, "Stated point");
        for (column, delay) in worst.iter().enumerate() {
            assert!(summary[1][column + 1].starts_with(&format!("{delay:.2} (")), "{}", summary[1][column + 1]);
        }
        // the reason in the generator source quotes the kit cell at 73.6 ps at tt
        assert!(summary[2][0].contains("sky130_fd_sc_hd__inv_4"));
        let kit: f64 = summary[2][1].split_whitespace().next().unwrap().parse().unwrap();
        assert!((kit - 73.6).abs() < 0.05, "{kit}");
        assert_eq!(summary[3][1], format!("{:.2}", worst[0] / kit));

        let runs = rows(&sheet, "Runs");
        let config: toml::Table = std::fs::read_to_string(root.join("signoff/oxcade.toml")).unwrap().parse().unwrap();
        let cells: Vec<&str> = config["library"]["cells"].as_array().unwrap().iter().map(|c| c.as_str().unwrap()).collect();
        assert_eq!(runs[2][2], format!("``oxcade char ox_inv_4 --corner tt``, then ``oxcade lib {} --corner tt``", cells.join(" ")));
        assert!(runs.iter().skip(1).take(3).all(|row| row[3] == "abc1234 with local changes"));
        assert!(!sheet.contains("TODO"));
    }

    #[test]
    fn a_pair_cell_names_how_early_opensta_is_on_unlike_slews_and_one_without_a_figure_fails() {
        assert_eq!(unlike_slews_early("ox_dcvsxor2_2", &["tt", "ss"]).unwrap(), "12 percent at tt and 14 percent at ss");
        assert_eq!(unlike_slews_early("ox_dcvsmux2_2", &["ss"]).unwrap(), "6 percent at ss");
        let error = unlike_slews_early("nokit_pair", &["tt"]).unwrap_err();
        assert_eq!(error, "cell nokit_pair: no figure for OpenSTA on a pair of unlike slews at tt (row pair_direct)");
        assert!(unlike_slews_early("ox_dcvsxor2_2", &["ff"]).is_err());
    }

    #[test]
    fn the_mux_sheet_shows_select_arcs_apart_from_data_arcs() {
        let root = project();
        let corners = crate::sim::corners(&root.join(crate::sim::LIMITS)).unwrap();
        let rules = oxrules::Rules::load(&root.join("rules/sky130_ox16.toml")).unwrap();
        let context = Context::load(&root.join("lib"), &corners, rules.load_per_drive, rules.pair_skew, "abc1234").unwrap();
        let folder = root.join("cells").join("ox_dcvsmux2_2");
        let files = CellFiles {
            source: folder.join("ox_dcvsmux2_2.toml"),
            lef: folder.join("ox_dcvsmux2_2.lef"),
            tap_rails: root.join("build").join("sheet").join("tap_rails.csv"),
        };
        let sheet = sheet("ox_dcvsmux2_2", &files, &context).unwrap();
        assert!(!sheet.contains(".. list-table:: Arcs at the stated point"));
        let related = |title: &str| -> Vec<String> {
            rows(&sheet, title).iter().skip(1).map(|row| row[0].split("``").nth(1).unwrap().to_string()).collect()
        };
        let data = related("Data arcs at the stated point");
        let select = related("Select arcs at the stated point");
        assert_eq!(data.len() + select.len(), 8, "{data:?} {select:?}");
        assert!(select.iter().all(|pin| pin == "S" || pin == "SN") && !select.is_empty(), "{select:?}");
        assert!(data.iter().all(|pin| pin.starts_with('A')) && !data.is_empty(), "{data:?}");
    }

    /// The stated point of one fall_constraint or delay table of the decode NAND, found in the
    /// Liberty's text without the reader.
    fn nand_stated(text: &str, pin: &str, marker: &str, row: usize, column: usize) -> f64 {
        let cell = &text[text.find("cell (\"ox_dnand3pc_2\")").unwrap()..];
        let pin = &cell[cell.find(&format!("pin (\"{pin}\")")).unwrap()..];
        let values = &pin[pin.find(marker).unwrap()..];
        let values = &values[values.find("values (").unwrap()..];
        let rows: Vec<&str> = values.split('"').skip(1).step_by(2).take(row + 1).collect();
        rows[row].split(',').nth(column).unwrap().trim().parse().unwrap()
    }

    #[test]
    fn the_nand_sheet_gives_its_evaluate_arcs_precharge_arc_and_constraints_apart() {
        let root = project();
        let corners = crate::sim::corners(&root.join(crate::sim::LIMITS)).unwrap();
        let rules = oxrules::Rules::load(&root.join("rules/sky130_ox16.toml")).unwrap();
        let context = Context::load(&root.join("lib"), &corners, rules.load_per_drive, rules.pair_skew, "abc1234").unwrap();
        let folder = root.join("cells").join("ox_dnand3pc_2");
        let files = CellFiles {
            source: folder.join("ox_dnand3pc_2.toml"),
            lef: folder.join("ox_dnand3pc_2.lef"),
            tap_rails: root.join("build").join("sheet").join("tap_rails.csv"),
        };
        let sheet = sheet("ox_dnand3pc_2", &files, &context).unwrap();
        let evaluates = rows(&sheet, "Evaluate arcs at the stated point");
        let related: Vec<&str> = evaluates.iter().skip(1).map(|row| row[0].split("``").nth(1).unwrap()).collect();
        assert_eq!(related, ["A", "B", "C", "CLK"]);
        let precharge = rows(&sheet, "Precharge arc at the stated point");
        assert_eq!(precharge[1][0], "``CLK`` falling to ``Y`` rising");
        let constraints = rows(&sheet, "Constraints at the stated point");
        assert_eq!(constraints.len(), 1 + 2 * 3 + 1);

        for (slot, corner) in corners.iter().enumerate() {
            let text = std::fs::read_to_string(root.join("lib").join(format!("{}.lib", corner.library))).unwrap();
            let printed = |row: &Vec<&str>, column: usize| -> f64 { row[column].split(" / ").nth(slot).unwrap().parse().unwrap() };
            let clear = |pin: &str| {
                let marker = format!(
                    "related_pin : \"{pin}\";\n                timing_sense : \"negative_unate\";\n                timing_type : \"clear\""
                );
                nand_stated(&text, "Y", &marker, STATED_SLEW, STATED_LOAD) * 1e3
            };
            for (row, pin) in evaluates.iter().skip(1).zip(["A", "B", "C", "CLK"]) {
                assert!((printed(row, 1) - clear(pin)).abs() <= 0.005 + 1e-9, "{pin} at {}", corner.name);
            }
            let preset = nand_stated(&text, "Y", "timing_type : \"preset\"", STATED_SLEW, STATED_LOAD) * 1e3;
            assert!((printed(&precharge[1], 1) - preset).abs() <= 0.005 + 1e-9);
            // the constraint tables' stated point is the second slew of each index
            let setup = nand_stated(&text, "A", "timing_type : \"setup_rising\"", 1, 1) * 1e3;
            let hold = nand_stated(&text, "A", "timing_type : \"hold_rising\"", 1, 1) * 1e3;
            let column = |row: &Vec<&str>| -> f64 { row[slot + 1].parse().unwrap() };
            assert!((column(&constraints[1]) - setup).abs() <= 0.005 + 1e-9, "{} against {setup}", constraints[1][slot + 1]);
            assert!((column(&constraints[2]) - hold).abs() <= 0.005 + 1e-9);
            let width = nand_stated(&text, "CLK", "timing_type : \"min_pulse_width\"", 0, 0) * 1e3;
            assert!((column(&constraints[7]) - width).abs() <= 0.005 + 1e-9);
        }

        // the worst evaluate arc is the slowest cell_fall, and the kit's is its slowest fall
        let summary = rows(&sheet, "Stated point");
        assert!(summary[1][0].starts_with("worst evaluate arc"));
        let worst: f64 = summary[1][1].split_whitespace().next().unwrap().parse().unwrap();
        let slowest = evaluates.iter().skip(1).map(|row| row[1].split(" / ").next().unwrap().parse::<f64>().unwrap()).fold(0.0, f64::max);
        assert_eq!(worst, slowest);
        assert!(summary[2][1].contains("fall)"), "{}", summary[2][1]);
        assert!(!sheet.contains("TODO"));
    }
}
