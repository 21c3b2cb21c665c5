use oxlayout::lef::CellAbstract;
use oxlayout::source::Source;

use super::{kit_rows, kit_worst_of, leakage_table, liberty_runs, missing_kit, pg_kind, size_table, Context};
use crate::liberty::read::{lut, scalar, Group, Library};
use crate::rst::{femto, literal, ps, significant, Page};
use crate::sim::{SLEWS, STATED_LOAD, STATED_SLEW};

/// One output edge at the stated point, in the Liberty's units.
#[derive(Clone, Debug)]
pub struct Edge {
    pub related: String,
    pub delay: f64,
    pub transition: f64,
    pub energy: f64,
}

/// A precharged cell's Liberty figures at the stated point.
#[derive(Clone, Debug)]
pub struct Figures {
    pub load: f64,
    pub slew: f64,
    pub inputs: Vec<(String, f64)>,
    pub output: String,
    pub clear: String,
    pub preset: String,
    pub supplies: Vec<(String, String)>,
    pub leakage: f64,
    pub states: Vec<(String, f64)>,
    pub evaluates: Vec<Edge>,
    pub precharge: Edge,
    /// each address's setup and hold of a falling edge to the rising clock, in ns
    pub constraints: Vec<(String, f64, f64)>,
    pub clock: String,
    pub pulse_low: f64,
}

impl Figures {
    /// The slowest evaluate arc, with its related pin.
    pub fn worst(&self) -> (f64, String) {
        let mut worst = (f64::MIN, String::new());
        for edge in &self.evaluates {
            if edge.delay > worst.0 {
                worst = (edge.delay, edge.related.clone());
            }
        }
        worst
    }
}

/// The position of a value in an index, which must hold it.
fn position(index: &[f64], value: f64, at: &str) -> Result<usize, String> {
    index.iter().position(|x| (x - value).abs() < 1e-9).ok_or_else(|| format!("{at}: the index holds no {value} ns"))
}

/// Reads the stated point of a precharged cell's tables, its constraints and its clock's least
/// low width from our own Liberty.
pub fn figures(library: &Library, cell: &str) -> Result<Figures, String> {
    let origin = &library.origin;
    let group = library.cell(cell)?;
    let number = |g: &Group, key: &str| g.number(key).map_err(|e| format!("{origin}: {e}"));
    let leakage = number(group, "cell_leakage_power")?;
    let mut states = Vec::new();
    for state in group.children("leakage_power") {
        let when = state.simple("when").ok_or_else(|| format!("{origin}: {}: no when", state.title()))?;
        states.push((when.to_string(), number(state, "value")?));
    }
    let supplies = group
        .children("pg_pin")
        .map(|pin| {
            let kind = pin.simple("pg_type").ok_or_else(|| format!("{origin}: {}: no pg_type", pin.title()))?;
            Ok((pin.name().to_string(), pg_kind(kind).to_string()))
        })
        .collect::<Result<Vec<_>, String>>()?;
    let latch = group.children("latch").next().ok_or_else(|| format!("{origin}: cell {cell} has no latch"))?;
    let text = |g: &Group, key: &str| g.simple(key).map(str::to_string).ok_or_else(|| format!("{origin}: {}: no {key}", g.title()));
    let (clear, preset) = (text(latch, "clear")?, text(latch, "preset")?);

    let slew = SLEWS[STATED_SLEW] * 1e9;
    let mut load: Option<f64> = None;
    let mut stated = |table: &Group, kind: &str, context: &str| -> Result<f64, String> {
        let table = lut(table, kind, origin, context)?;
        let at = format!("{origin}: {context}: {kind}");
        if table.index_1.len() != SLEWS.len() || (table.index_1[STATED_SLEW] - slew).abs() > 1e-9 {
            return Err(format!("{at}: the stated slew, {slew} ns, is not the third of index_1"));
        }
        let here = *table.index_2.get(STATED_LOAD).ok_or_else(|| format!("{at}: index_2 has no stated load"))?;
        match load {
            Some(first) if (first - here).abs() > 1e-9 => {
                return Err(format!("{at}: the stated load is {here} pF here and {first} pF elsewhere"))
            }
            _ => load = Some(here),
        }
        Ok(table.stated())
    };

    let (mut inputs, mut constraints, mut output, mut evaluates, mut precharge) = (Vec::new(), Vec::new(), None, Vec::new(), None);
    let mut pulse: Option<(String, f64)> = None;
    for pin in group.children("pin") {
        let name = pin.name().to_string();
        match pin.simple("direction") {
            Some("input") => {
                inputs.push((name.clone(), number(pin, "capacitance")?));
                let (mut setup, mut hold) = (None, None);
                for timing in pin.children("timing") {
                    let kind = timing.simple("timing_type").unwrap_or("combinational");
                    let context = format!("cell {cell}, {kind} of {name}");
                    if kind == "min_pulse_width" {
                        pulse = Some((name.clone(), scalar(timing, "fall_constraint", origin, &context)?));
                        continue;
                    }
                    let table = lut(timing, "fall_constraint", origin, &context)?;
                    let at = format!("{origin}: {context}: fall_constraint");
                    let value = table.values[position(&table.index_1, slew, &at)?][position(&table.index_2, slew, &at)?];
                    match kind {
                        "setup_rising" => setup = Some(value),
                        "hold_rising" => hold = Some(value),
                        other => return Err(format!("{at}: timing_type {other} is not a setup or hold to a rising clock")),
                    }
                }
                match (setup, hold) {
                    (Some(setup), Some(hold)) => constraints.push((name.clone(), setup, hold)),
                    (None, None) => {}
                    _ => return Err(format!("{origin}: cell {cell}: {name} has a setup without a hold, or a hold without a setup")),
                }
            }
            Some("output") => {
                output = Some(name.clone());
                for timing in pin.children("timing") {
                    let related = timing.simple("related_pin").ok_or_else(|| format!("{origin}: {}: no related_pin", timing.title()))?;
                    let kind = timing.simple("timing_type").unwrap_or("combinational");
                    let context = format!("cell {cell}, {kind} arc {related} to {name}");
                    let power = pin
                        .children("internal_power")
                        .find(|p| p.simple("related_pin") == Some(related))
                        .ok_or_else(|| format!("{origin}: {context}: no internal_power"))?;
                    let (delay, transition, energy) = match kind {
                        "clear" => ("cell_fall", "fall_transition", "fall_power"),
                        "preset" => ("cell_rise", "rise_transition", "rise_power"),
                        other => return Err(format!("{origin}: {context}: a precharged output has clear and preset arcs, not {other}")),
                    };
                    let edge = Edge {
                        related: related.to_string(),
                        delay: stated(timing, delay, &context)?,
                        transition: stated(timing, transition, &context)?,
                        energy: stated(power, energy, &context)?,
                    };
                    if kind == "clear" {
                        evaluates.push(edge);
                    } else if precharge.replace(edge).is_some() {
                        return Err(format!("{origin}: cell {cell}: {name} has more than one preset arc"));
                    }
                }
            }
            other => return Err(format!("{origin}: {}: direction {other:?}", pin.title())),
        }
    }
    let output = output.ok_or_else(|| format!("{origin}: cell {cell} has no output"))?;
    let precharge = precharge.ok_or_else(|| format!("{origin}: cell {cell}: {output} has no preset arc"))?;
    if evaluates.is_empty() {
        return Err(format!("{origin}: cell {cell}: {output} has no clear arc"));
    }
    let (clock, pulse_low) = pulse.ok_or_else(|| format!("{origin}: cell {cell}: no pin has a min_pulse_width timing"))?;
    let load = load.expect("arcs were read");
    Ok(Figures {
        load,
        slew,
        inputs,
        output,
        clear,
        preset,
        supplies,
        leakage,
        states,
        evaluates,
        precharge,
        constraints,
        clock,
        pulse_low,
    })
}

/// The sheet of a precharged cell.
pub fn sheet(page: &mut Page, cell: &str, source: &Source, lef: &CellAbstract, context: &Context) -> Result<Vec<Vec<String>>, String> {
    let sizing = source.sizing.as_ref().ok_or_else(|| format!("cell {cell}: no [sizing] in the generator source"))?;
    let kit = source.kit.clone().ok_or_else(|| format!("cell {cell}: its generator source names no kit cell"))?;
    let drive = source.drive.ok_or_else(|| format!("cell {cell}: its generator source gives no drive"))? as f64;
    let precharge = source.precharge.clone().expect("a precharged cell");
    let figures: Vec<Figures> = context.corners.iter().map(|c| figures(&c.own, cell)).collect::<Result<_, String>>()?;
    let first = &figures[0];
    for (libraries, other) in context.corners.iter().zip(&figures) {
        let arcs = |f: &Figures| f.evaluates.iter().map(|e| e.related.clone()).collect::<Vec<_>>();
        let pins = |f: &Figures| {
            (
                f.inputs.iter().map(|p| p.0.clone()).collect::<Vec<_>>(),
                f.output.clone(),
                f.supplies.clone(),
                f.constraints.iter().map(|c| c.0.clone()).collect::<Vec<_>>(),
                f.clock.clone(),
            )
        };
        if (other.load - first.load).abs() > 1e-9 || arcs(other) != arcs(first) || pins(other) != pins(first) {
            return Err(format!(
                "cell {cell}: the Liberty at {} has another load, other pins, arcs or constraints than at {}",
                libraries.corner.name, context.corners[0].corner.name
            ));
        }
    }
    let load_ff = first.load * 1e3;
    if (first.load * 1e-12 - drive * context.load_per_drive).abs() > 1e-18 {
        return Err(format!(
            "cell {cell}: the Liberty's stated load, {load_ff} fF, is not that of the generator source's drive of {drive}"
        ));
    }
    let mut pins: Vec<String> = first.inputs.iter().map(|p| p.0.clone()).collect();
    pins.push(first.output.clone());
    let mut source_pins: Vec<String> = source.pins.iter().map(|p| p.name.clone()).collect();
    pins.sort();
    source_pins.sort();
    if pins != source_pins {
        return Err(format!("cell {cell}: the Liberty's pins {pins:?} are not the generator source's {source_pins:?}"));
    }
    pins.extend(first.supplies.iter().map(|p| p.0.clone()));
    pins.sort();
    let mut lef_pins: Vec<String> = lef.pins.iter().map(|p| p.0.clone()).collect();
    lef_pins.sort();
    if pins != lef_pins {
        return Err(format!("cell {cell}: the LEF's pins {lef_pins:?} are not the Liberty's {pins:?}"));
    }

    let worst: Vec<(f64, String)> = figures.iter().map(Figures::worst).collect();
    let mut kit_worst: Vec<Option<(f64, String)>> = Vec::new();
    for libraries in &context.corners {
        kit_worst.push(match &libraries.kit {
            Some(library) => Some(kit_worst_of(library, &kit, first.slew, first.load, &["cell_fall"])?),
            None => None,
        });
    }
    let corner_names: Vec<&str> = context.corners.iter().map(|c| c.corner.name.as_str()).collect();
    let (clock, output) = (&first.clock, &first.output);
    let corners: Vec<String> =
        context.corners.iter().map(|c| format!("{} ({:.0} C, {:.2} V)", c.corner.name, c.corner.temp, c.corner.vdd)).collect();

    page.paragraph(&format!(
        "{} is a precharged gate. Its output {} is precharged high while {} is low (its precharge, {}), falls once {} \
         holds, and then stays low until {} falls again. Its Liberty gives it as the latch that it is, cleared by the stack \
         ({}) and preset by the precharge ({}), so that {} is the latch's state. The addresses must change only while {} \
         is low. An address that falls after {} rises leaves {} low until {} falls, and one that falls inside its setup \
         and hold around the rise of {} leaves {} neither high nor low.",
        literal(cell),
        literal(output),
        literal(clock),
        literal(&precharge),
        literal(&first.clear),
        literal(clock),
        literal(&format!("clear : \"{}\"", first.clear)),
        literal(&format!("preset : \"{}\"", first.preset)),
        literal(output),
        literal(clock),
        literal(clock),
        literal(output),
        literal(clock),
        literal(clock),
        literal(output),
    ));
    page.paragraph(&format!(
        "The figures come from the library's Liberty, which {} measured with ngspice on the extracted netlist at {}, \
         each edge in a transient of its own from the DC operating point of its starting state. They are taken at the \
         stated point of a {} ns input slew and a {load_ff:.0} fF load on {}, which is {:.0} fF for each of its \
         {drive:.0} drive units, and the columns headed {} name the runs listed at the end of the page.",
        literal("oxcade char"),
        corners.join(" and "),
        first.slew,
        literal(output),
        context.load_per_drive * 1e15,
        corner_names.join(" and ")
    ));

    let tt = context.corners.iter().position(|c| c.corner.name == "tt").ok_or("the sheet needs the tt corner")?;
    let covered: Vec<String> = sizing.covers.iter().map(|c| literal(&c.to_string())).collect();
    let at_tt = worst[tt].0 * 1e3;
    let mut target = format!(
        "The generator source sets a sizing target of {} ps for the worst evaluate arc at tt ({} fF, {} ps input slew), \
         with the reason \"{}\". The target covers {}.",
        sizing.target_ps,
        load_ff,
        sizing.slew_ps,
        sizing.reason,
        if covered.is_empty() { "every evaluate arc".to_string() } else { covered.join(", ") }
    );
    if (sizing.slew_ps - first.slew * 1e3).abs() < 1e-6 {
        let verdict = if at_tt <= sizing.target_ps { "meets" } else { "misses" };
        target.push_str(&format!(" The worst evaluate arc at tt is {at_tt:.2} ps, so the cell {verdict} its target."));
    } else {
        target.push_str(" The target is set at another point than the stated one, so this page does not judge it.");
    }
    target.push_str(&format!(
        " The precharge arc ({} falling to {} rising) and the least time {} must stay low are figures of their own, and \
         the target does not bound them.",
        literal(clock),
        literal(output),
        literal(clock)
    ));
    page.paragraph(&target);
    page.paragraph(&format!(
        "The kit ratio divides our worst evaluate arc by the worst falling arc of {}, the nearest cell of the kit, at the \
         same slew and load. The kit cell has no clock, so its arcs are those of an input rising and its output falling. \
         The ratio is Liberty against Liberty, and the kit's figure is interpolated bilinearly in the tables of the kit's \
         own Liberty.{}",
        literal(&kit),
        missing_kit(context)
    ));

    // stated point
    let mut header = vec!["figure"];
    header.extend(&corner_names);
    let mut rows = Vec::new();
    let mut row = vec!["worst evaluate arc (ps)".to_string()];
    row.extend(worst.iter().map(|(delay, related)| format!("{} ({} rising to {} falling)", ps(*delay), literal(related), literal(output))));
    rows.push(row);
    rows.extend(kit_rows(&format!("{} worst falling arc", literal(&kit)), &corner_names, &worst, &kit_worst));
    let mut row = vec![format!("precharge arc, {} falling to {} rising (ps)", literal(clock), literal(output))];
    row.extend(figures.iter().map(|f| ps(f.precharge.delay)));
    rows.push(row);
    let mut row = vec![format!("least time {} stays low (ps)", literal(clock))];
    row.extend(figures.iter().map(|f| ps(f.pulse_low)));
    rows.push(row);
    let mut row = vec!["leakage, mean over the states (nW)".to_string()];
    row.extend(figures.iter().map(|f| significant(f.leakage)));
    rows.push(row);
    page.table("Stated point", &header, &rows);

    size_table(page, lef);

    // pins
    let mut rows = Vec::new();
    for (index, (pin, _)) in first.inputs.iter().enumerate() {
        let use_ = if pin == clock { "clock" } else { "address" };
        let mut row = vec![literal(pin), use_.to_string(), String::new()];
        row.extend(figures.iter().map(|f| femto(f.inputs[index].1)));
        rows.push(row);
    }
    let mut row =
        vec![literal(output), "output".to_string(), literal(&format!("IQ, cleared by {}, preset by {}", first.clear, first.preset))];
    row.extend(figures.iter().map(|_| String::new()));
    rows.push(row);
    for (pin, kind) in &first.supplies {
        let mut row = vec![literal(pin), kind.clone(), String::new()];
        row.extend(figures.iter().map(|_| String::new()));
        rows.push(row);
    }
    let capacitance: Vec<String> = corner_names.iter().map(|c| format!("C at {c} (fF)")).collect();
    let mut header = vec!["pin", "use", "function"];
    header.extend(capacitance.iter().map(String::as_str));
    page.table("Pins", &header, &rows);

    // arcs
    let runs = corner_names.join(" / ");
    let each = |figure: &dyn Fn(&Figures) -> String| -> String { figures.iter().map(figure).collect::<Vec<_>>().join(" / ") };
    let mut rows = Vec::new();
    for (index, edge) in first.evaluates.iter().enumerate() {
        rows.push(vec![
            format!("{} rising to {} falling", literal(&edge.related), literal(output)),
            each(&|f| ps(f.evaluates[index].delay)),
            each(&|f| ps(f.evaluates[index].transition)),
            each(&|f| femto(f.evaluates[index].energy)),
        ]);
    }
    let columns: Vec<String> = ["cell_fall", "fall_transition"].iter().map(|c| format!("{c}, {runs} (ps)")).collect();
    let energy = format!("energy, {runs} (fJ)");
    let header = vec!["arc", columns[0].as_str(), columns[1].as_str(), energy.as_str()];
    page.table("Evaluate arcs at the stated point", &header, &rows);
    page.paragraph(&format!(
        "In the arc of {clock_literal} every address is high before {clock_literal} rises. In the arc of an address, \
         {clock_literal} has risen and the other addresses are high. Energy is the Liberty's fall_power of the arc, the \
         internal energy of one fall of {}.",
        literal(output),
        clock_literal = literal(clock)
    ));
    let rows = vec![vec![
        format!("{} falling to {} rising", literal(clock), literal(output)),
        each(&|f| ps(f.precharge.delay)),
        each(&|f| ps(f.precharge.transition)),
        each(&|f| femto(f.precharge.energy)),
    ]];
    let columns: Vec<String> = ["cell_rise", "rise_transition"].iter().map(|c| format!("{c}, {runs} (ps)")).collect();
    let header = vec!["arc", columns[0].as_str(), columns[1].as_str(), energy.as_str()];
    page.table("Precharge arc at the stated point", &header, &rows);
    page.paragraph(&format!(
        "The precharge arc is taken at every point in the slowest state it can start from: {} discharged by an \
         evaluate, and either nothing more or one address falling late, then {} falling. An address that is still high \
         lets the precharge device of the stack's inner node help charge {}, so at the larger loads a late fall is the \
         slowest start. Its energy is the rise_power, without the energy that charges the load.",
        literal(output),
        literal(clock),
        literal(output)
    ));

    // constraints
    let mut rows = Vec::new();
    for (index, (pin, _, _)) in first.constraints.iter().enumerate() {
        let mut row = vec![format!("setup of {} falling to {} rising", literal(pin), literal(clock))];
        row.extend(figures.iter().map(|f| ps(f.constraints[index].1)));
        rows.push(row);
        let mut row = vec![format!("hold of {} falling to {} rising", literal(pin), literal(clock))];
        row.extend(figures.iter().map(|f| ps(f.constraints[index].2)));
        rows.push(row);
    }
    let mut row = vec![format!("least time {} stays low", literal(clock))];
    row.extend(figures.iter().map(|f| ps(f.pulse_low)));
    rows.push(row);
    let columns: Vec<String> = corner_names.iter().map(|c| format!("{c} (ps)")).collect();
    let mut header = vec!["constraint"];
    header.extend(columns.iter().map(String::as_str));
    page.table("Constraints at the stated point", &header, &rows);
    page.paragraph(&format!(
        "Each constraint is taken between the 50 percent points of edges of 50 ps slew of the address and of {clock_literal}, \
         with the other addresses high. The setup is the latest that an address may fall before {clock_literal} rises and \
         leave {output_literal} at 0.9 VDD or above through an evaluate of 1 us, the longest that the hold row \
         allows at tt and ss. At 100 C with fast devices (ff, and the skewed fs and sf corners) the cell fails a 1 us \
         evaluate, because a blocked {output_literal} falls below 0.9 VDD, or a discharged {output_literal} rises above \
         0.1 VDD, before it ends. A negative setup lets the address fall that long after \
         the rise. The hold is the earliest that it may fall after {clock_literal} rises and leave {output_literal} at \
         0.1 VDD or below through the same evaluate. Between the two lies the aperture in which a falling address \
         leaves {output_literal} neither high nor low. The least low time is the shortest low pulse of {clock_literal} \
         that precharges {output_literal} to 0.9 VDD from the slowest discharged state. The Liberty gives setup and hold \
         over 0.01, 0.05, 0.25 and 1.5 ns of each slew, and the least low time at 50 ps.",
        clock_literal = literal(clock),
        output_literal = literal(output)
    ));

    let states: Vec<&[(String, f64)]> = figures.iter().map(|f| f.states.as_slice()).collect();
    leakage_table(page, cell, &corner_names, &states)?;
    Ok(liberty_runs(cell, lef, context))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn edge(related: &str, delay: f64) -> Edge {
        Edge { related: related.into(), delay, transition: 0.05, energy: 0.001 }
    }

    #[test]
    fn the_worst_evaluate_arc_is_the_slowest_in_either_order() {
        let mut figures = Figures {
            load: 0.01,
            slew: 0.05,
            inputs: Vec::new(),
            output: "Y".into(),
            clear: "CLK & A".into(),
            preset: "!CLK".into(),
            supplies: Vec::new(),
            leakage: 0.0,
            states: Vec::new(),
            evaluates: vec![edge("A", 0.047), edge("CLK", 0.073)],
            precharge: edge("CLK", 0.129),
            constraints: Vec::new(),
            clock: "CLK".into(),
            pulse_low: 0.257,
        };
        assert_eq!(figures.worst(), (0.073, "CLK".to_string()));
        figures.evaluates.reverse();
        assert_eq!(figures.worst(), (0.073, "CLK".to_string()));
        // the precharge arc, slower still, is a figure of its own
        figures.evaluates.push(edge("B", 0.073));
        assert_eq!(figures.worst().1, "CLK");
    }
}
