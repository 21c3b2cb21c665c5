//! Characterisation of extracted cells with ngspice, and their Liberty and Verilog views.

use std::collections::BTreeMap;
use std::path::Path;

pub mod arcs;
pub mod liberty;
pub mod logic;
pub mod precharged;
pub mod provenance;
pub mod rst;
pub mod sheet;
pub mod sim;
pub mod size;
pub mod spec;
pub mod tap_rails;
pub mod verilog;

use arcs::{Arc, Group};
use logic::Expr;
use oxlayout::source::CoveredArc;
use sim::{Bench, Corner, Edges, Job, Supplies, LOAD_FACTORS, SLEWS, STATED_LOAD, STATED_SLEW};

/// A 7 by 7 table over input slew (ns) and load (pF).
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// The value at the stated slew and load, which are grid points.
    pub fn stated(&self) -> f64 {
        self.values[STATED_SLEW][STATED_LOAD]
    }
}

/// One arc's tables, in ns and pJ.
#[derive(Clone, Debug)]
pub struct ArcTables {
    pub arc: Arc,
    pub cell_rise: Table,
    pub rise_transition: Table,
    pub cell_fall: Table,
    pub fall_transition: Table,
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    Logic,
    Tap,
    Fill,
}

/// What a cell is, before simulation.
#[derive(Clone, Debug)]
pub struct CellSpec {
    pub name: String,
    pub kind: Kind,
    pub area: f64,
    pub ports: Vec<String>,
    pub groups: Vec<Group>,
    pub outputs: Vec<(String, Expr)>,
    pub supplies: Supplies,
    pub drive: f64,
    /// the rule file's load on every output for each unit of drive, in F
    pub load_per_drive: f64,
    /// when a precharged cell precharges, such as "!CLK"
    pub precharge: Option<String>,
    /// the arcs that the delay target covers; empty where it covers every arc
    pub covers: Vec<CoveredArc>,
}

impl CellSpec {
    pub fn stated_load(&self) -> f64 {
        self.load_per_drive * self.drive
    }

    pub fn inputs(&self) -> Vec<String> {
        self.groups.iter().flat_map(|g| g.levels(false).into_iter().map(|(pin, _)| pin)).collect()
    }
}

/// A characterised cell.
#[derive(Clone, Debug)]
pub struct CellResult {
    pub spec: CellSpec,
    pub corner: Corner,
    /// input capacitance by pin, in pF
    pub capacitance: BTreeMap<String, f64>,
    /// leakage of each legal state, with its condition, in nW
    pub leakage: Vec<(String, f64)>,
    pub arcs: Vec<ArcTables>,
    /// a precharged cell's latch, whose arcs and constraints take the place of `arcs`
    pub latch: Option<precharged::LatchTables>,
}

/// The slowest candidate: the index of the largest value, the first of equals.
pub fn slowest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, value) in values.iter().enumerate() {
        if best.map(|b| *value > values[b]).unwrap_or(true) {
            best = Some(index);
        }
    }
    best
}

/// Checks that an index only grows.
pub fn increasing(index: &[f64]) -> Result<(), String> {
    if index.is_empty() {
        return Err("an empty index".into());
    }
    for pair in index.windows(2) {
        if !(pair[1] > pair[0]) {
            return Err(format!("index {index:?} is not strictly increasing at {} and {}", pair[0], pair[1]));
        }
    }
    Ok(())
}

fn state_index(groups: &[Group], values: &[bool]) -> usize {
    arcs::vectors(groups).iter().position(|v| v == values).expect("a legal vector")
}

/// Simulates every arc of a cell on its extracted netlist and builds its tables.
pub fn characterise(
    spec: &CellSpec,
    corner: Corner,
    netlist: &Path,
    models: &Path,
    folder: &Path,
    ngspice: &str,
) -> Result<CellResult, String> {
    let cell = &spec.name;
    let vectors = arcs::vectors(&spec.groups);
    let leakage_conditions: Vec<String> = vectors
        .iter()
        .map(|values| {
            let levels = arcs::pin_levels(&spec.groups, values);
            spec.inputs().iter().map(|pin| if levels[pin] { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join(" & ")
        })
        .collect();
    if spec.kind != Kind::Logic {
        return Ok(CellResult {
            spec: spec.clone(),
            corner,
            capacitance: BTreeMap::new(),
            leakage: Vec::new(),
            arcs: Vec::new(),
            latch: None,
        });
    }
    if let Some(latch) = precharged::Latch::of(spec)? {
        return precharged::characterise(spec, &latch, corner, netlist, models, folder, ngspice);
    }
    let arcs = arcs::arcs(&spec.groups, &spec.outputs).map_err(|e| format!("{cell}: {e}"))?;
    if arcs.is_empty() {
        return Err(format!("{cell}: no input moves any output"));
    }

    // a job for every side state of every arc, shared by the outputs that it moves
    let jobs = sim::jobs(&spec.groups, &spec.outputs).map_err(|e| format!("{cell}: {e}"))?;
    let mut arc_jobs: Vec<Vec<(usize, usize)>> = Vec::new();
    for arc in &arcs {
        let mut list = Vec::new();
        for state in &arc.states {
            let values = sim::job_values(&spec.groups, arc.group, state);
            let job = jobs.iter().position(|j| j.group == arc.group && j.values == values).expect("a job for every state");
            let output = jobs[job]
                .outputs
                .iter()
                .position(|(o, _)| *o == arc.output)
                .ok_or_else(|| format!("{cell}: {} does not switch {}", arc.related, arc.output))?;
            list.push((job, output));
        }
        arc_jobs.push(list);
    }

    let bench = Bench {
        cell,
        netlist,
        ports: &spec.ports,
        groups: &spec.groups,
        outputs: &spec.outputs,
        supplies: &spec.supplies,
        corner: corner.clone(),
        stated_load: spec.stated_load(),
        drive: spec.drive,
        models,
    };
    let describe = |job: &Job, slew: usize, load: usize| -> String {
        let group = &spec.groups[job.group];
        let state = arcs::condition(
            &spec.groups,
            &spec.groups.iter().enumerate().filter(|(i, _)| *i != job.group).map(|(i, g)| (g.pin.clone(), job.values[i])).collect(),
        );
        let outputs: Vec<&str> = job.outputs.iter().map(|(o, _)| o.as_str()).collect();
        format!(
            "cell {cell}, corner {}, {} switching {}{}, point {} ns and {} fF",
            corner.name,
            group.pin,
            outputs.join(" and "),
            if state.is_empty() { String::new() } else { format!(" with {state}") },
            SLEWS[slew] * 1e9,
            LOAD_FACTORS[load] * spec.stated_load() * 1e15
        )
    };
    let mut results: BTreeMap<(usize, usize, usize), Edges> = BTreeMap::new();
    let mut leakage: Option<Vec<f64>> = None;
    let mut pass = 0;
    let mut simulate = |points: Vec<(usize, usize, usize)>, results: &mut BTreeMap<(usize, usize, usize), Edges>| -> Result<(), String> {
        let states: Vec<Vec<bool>> = if leakage.is_none() { vectors.clone() } else { Vec::new() };
        let deck = bench.deck(&jobs, &points, &states)?;
        pass += 1;
        let log =
            sim::run(folder, &format!("{cell}_{pass}"), &deck, ngspice).map_err(|e| format!("cell {cell}, corner {}: {e}", corner.name))?;
        sim::values(&log).map_err(|e| {
            format!("cell {cell}, corner {}: {e} (log {})", corner.name, folder.join(format!("{cell}_{pass}.log")).display())
        })?;
        if leakage.is_none() {
            leakage = Some(sim::leakage(&log, states.len(), cell)?);
        }
        let found = sim::edges(&log, &bench, &jobs, &points, &describe)?;
        for (point, edges) in points.into_iter().zip(found) {
            results.insert(point, edges);
        }
        Ok(())
    };

    // side states at the stated load, per slew, where an arc has more than one
    let mut first: Vec<(usize, usize, usize)> = Vec::new();
    for list in arc_jobs.iter().filter(|list| list.len() > 1) {
        for (job, _) in list {
            for slew in 0..SLEWS.len() {
                if !first.contains(&(*job, slew, STATED_LOAD)) {
                    first.push((*job, slew, STATED_LOAD));
                }
            }
        }
    }
    let measured_leakage = !first.is_empty();
    if measured_leakage {
        simulate(first, &mut results)?;
    }

    // the slowest state of each table and slew, swept over the loads
    let output_edge = |(job, output): (usize, usize), rising: bool| -> usize { usize::from(jobs[job].outputs[output].1 != rising) };
    let mut chosen: Vec<Vec<[(usize, usize); 2]>> = Vec::new();
    let mut second: Vec<(usize, usize, usize)> = Vec::new();
    for list in &arc_jobs {
        let mut per_slew = Vec::new();
        for slew in 0..SLEWS.len() {
            let mut pick = [list[0]; 2];
            if list.len() > 1 {
                for (side, rising) in [(0, true), (1, false)] {
                    let delays: Vec<f64> = list
                        .iter()
                        .map(|(job, output)| {
                            results[&(*job, slew, STATED_LOAD)].outputs[*output].delay[output_edge((*job, *output), rising)]
                        })
                        .collect();
                    pick[side] = list[slowest(&delays).unwrap()];
                }
            }
            for (job, _) in pick {
                for load in 0..LOAD_FACTORS.len() {
                    let point = (job, slew, load);
                    if !results.contains_key(&point) && !second.contains(&point) {
                        second.push(point);
                    }
                }
            }
            per_slew.push(pick);
        }
        chosen.push(per_slew);
    }
    if !second.is_empty() || !measured_leakage {
        simulate(second, &mut results)?;
    }
    let leakage = leakage.expect("leakage simulated");

    // tables
    let vdd = corner.vdd;
    let slews: Vec<f64> = SLEWS.iter().map(|s| s * 1e9).collect();
    let loads: Vec<f64> = LOAD_FACTORS.iter().map(|f| f * spec.stated_load() * 1e12).collect();
    let mut tables = Vec::new();
    for (arc, per_slew) in arcs.iter().zip(&chosen) {
        let grid = |rising: bool, figure: &dyn Fn((usize, usize), &Edges, usize, usize) -> f64| -> Table {
            let values = (0..SLEWS.len())
                .map(|slew| {
                    let pick = per_slew[slew][usize::from(!rising)];
                    let edge = output_edge(pick, rising);
                    (0..LOAD_FACTORS.len()).map(|load| figure(pick, &results[&(pick.0, slew, load)], edge, load)).collect()
                })
                .collect();
            Table { slews: slews.clone(), loads: loads.clone(), values }
        };
        let delay = |(_, output): (usize, usize), edges: &Edges, edge: usize, _: usize| edges.outputs[output].delay[edge] * 1e9;
        let transition = |(_, output): (usize, usize), edges: &Edges, edge: usize, _: usize| edges.outputs[output].transition[edge] * 1e9;
        // the supply's energy over the edge, less the loads it charges and the leakage
        let energy = |(job, _): (usize, usize), edges: &Edges, edge: usize, load: usize| {
            let job = &jobs[job];
            let mut after = job.values.clone();
            after[job.group] = edge == 0;
            let idle = leakage[state_index(&spec.groups, &after)] * vdd * edges.window[edge];
            let rising = job.outputs.iter().filter(|(_, follows)| *follows == (edge == 0)).count() as f64;
            let charged = rising * LOAD_FACTORS[load] * spec.stated_load() * vdd * vdd;
            (edges.supply[edge] * vdd - charged - idle) * 1e12
        };
        tables.push(ArcTables {
            arc: arc.clone(),
            cell_rise: grid(true, &delay),
            rise_transition: grid(true, &transition),
            cell_fall: grid(false, &delay),
            fall_transition: grid(false, &transition),
            rise_power: grid(true, &energy),
            fall_power: grid(false, &energy),
        });
    }

    // input capacitance: the largest charge a pin draws on its rising edge at the stated point
    let mut capacitance: BTreeMap<String, f64> = BTreeMap::new();
    for ((job, slew, load), edges) in &results {
        if *slew != STATED_SLEW || *load != STATED_LOAD {
            continue;
        }
        let group = &spec.groups[jobs[*job].group];
        for (edge, pin) in [(0, Some(&group.pin)), (1, group.complement.as_ref())] {
            if let (Some(pin), Some(charge)) = (pin, edges.input[edge]) {
                let value = charge / vdd * 1e12;
                let entry = capacitance.entry(pin.clone()).or_insert(value);
                *entry = entry.max(value);
            }
        }
    }
    for pin in spec.inputs() {
        if !capacitance.contains_key(&pin) {
            return Err(format!("cell {cell}, corner {}: pin {pin} never rises in a simulated arc", corner.name));
        }
    }

    let leakage = leakage_conditions.into_iter().zip(leakage.iter().map(|current| current * vdd * 1e9)).collect();
    Ok(CellResult { spec: spec.clone(), corner, capacitance, leakage, arcs: tables, latch: None })
}

/// A cell with no logic, only its rails, for the tests of the writers.
#[cfg(test)]
pub(crate) fn physical_spec(name: &str, kind: Kind, area: f64) -> CellSpec {
    let supplies = Supplies { power: "VPWR".into(), ground: "VGND".into(), nwell: "VPB".into(), substrate: "VNB".into() };
    CellSpec {
        name: name.into(),
        kind,
        area,
        ports: vec!["VPWR".into(), "VGND".into()],
        groups: Vec::new(),
        outputs: Vec::new(),
        supplies,
        drive: 1.0,
        load_per_drive: 5e-15,
        precharge: None,
        covers: Vec::new(),
    }
}

/// The xor's arcs with made-up tables, each arc's values set apart by its index, for the tests
/// of the writers.
#[cfg(test)]
pub(crate) fn dual_rail_example() -> CellResult {
    let mut spec = physical_spec("ox_dcvsxor2_2", Kind::Logic, 37.5);
    spec.groups = vec![Group { pin: "A".into(), complement: Some("AN".into()) }, Group { pin: "B".into(), complement: Some("BN".into()) }];
    spec.outputs = logic::functions("Q = (A & BN) | (AN & B), QN = (A & B) | (AN & BN)").unwrap();
    spec.ports = ["A", "AN", "B", "BN", "Q", "QN", "VGND", "VNB", "VPB", "VPWR"].iter().map(|p| p.to_string()).collect();
    spec.drive = 2.0;
    let slews: Vec<f64> = SLEWS.iter().map(|s| s * 1e9).collect();
    let loads: Vec<f64> = LOAD_FACTORS.iter().map(|f| f * spec.stated_load() * 1e12).collect();
    let table = |base: f64| Table {
        slews: slews.clone(),
        loads: loads.clone(),
        values: (0..SLEWS.len()).map(|s| (0..LOAD_FACTORS.len()).map(|l| base + 0.01 * s as f64 + 0.001 * l as f64).collect()).collect(),
    };
    let arcs = arcs::arcs(&spec.groups, &spec.outputs)
        .unwrap()
        .into_iter()
        .enumerate()
        .map(|(index, arc)| {
            let base = 0.1 + 0.01 * index as f64;
            ArcTables {
                arc,
                cell_rise: table(base),
                rise_transition: table(base + 0.2),
                cell_fall: table(base + 0.4),
                fall_transition: table(base + 0.6),
                rise_power: table(0.05),
                fall_power: table(0.06),
            }
        })
        .collect();
    let capacitance = ["A", "AN", "B", "BN"].iter().map(|p| (p.to_string(), 0.004)).collect();
    CellResult {
        spec,
        corner: sim::locked_corners()[0].clone(),
        capacitance,
        leakage: vec![("A & !AN & B & !BN".into(), 1.0)],
        arcs,
        latch: None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_slowest_is_the_largest_in_either_order() {
        assert_eq!(slowest(&[1.0, 3.0, 2.0]), Some(1));
        assert_eq!(slowest(&[3.0, 1.0, 2.0]), Some(0));
        assert_eq!(slowest(&[2.0, 1.0, 3.0]), Some(2));
        assert_eq!(slowest(&[2.0, 2.0]), Some(0));
        assert_eq!(slowest(&[]), None);
    }

    #[test]
    fn an_index_must_grow() {
        assert!(increasing(&[0.01, 0.02, 0.05]).is_ok());
        assert!(increasing(&[0.01, 0.01, 0.05]).is_err());
        assert!(increasing(&[0.05, 0.02]).is_err());
        assert!(increasing(&[0.01, f64::NAN]).is_err());
        assert!(increasing(&[]).is_err());
    }

    #[test]
    fn a_fill_cell_is_characterised_without_a_simulation() {
        let spec = physical_spec("ox_fill_4", Kind::Fill, 10.0096);
        let nowhere = Path::new("/nonexistent/oxcade");
        let result = characterise(&spec, sim::locked_corners()[0].clone(), nowhere, nowhere, nowhere, "/nonexistent/ngspice").unwrap();
        assert!(result.arcs.is_empty() && result.leakage.is_empty() && result.capacitance.is_empty());
        assert_eq!(result.spec.kind, Kind::Fill);
    }
}
