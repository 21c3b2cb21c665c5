//! Dual-rail mapping of a gate-level Yosys module onto the library's cells.

use std::collections::{BTreeMap, HashMap, HashSet};

use crate::yosys::{Bit, Cell, Design, Module, Ordered, Port};

pub const INVERTER: &str = "ox_inv_4";
pub const BUFFER: &str = "ox_buf_8";
pub const XOR: &str = "ox_dcvsxor2_2";
pub const MUX: &str = "ox_dcvsmux2_2";
pub const NAND: &str = "ox_dnand3pc_2";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

/// A port of the mapped module; `range` is the declared (left, right) of a vector.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct PortDecl {
    pub name: String,
    pub direction: Direction,
    pub range: Option<(i64, i64)>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub cell: &'static str,
    pub name: String,
    pub pins: Vec<(&'static str, String)>,
}

impl Instance {
    pub fn pin(&self, pin: &str) -> Option<&str> {
        self.pins.iter().find(|(name, _)| *name == pin).map(|(_, net)| net.as_str())
    }
}

#[derive(Debug, Clone)]
pub struct Netlist {
    pub module: String,
    pub ports: Vec<PortDecl>,
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Netlist {
    pub fn counts(&self) -> BTreeMap<&'static str, usize> {
        let mut counts = BTreeMap::new();
        for instance in &self.instances {
            *counts.entry(instance.cell).or_insert(0) += 1;
        }
        counts
    }

    pub fn instance(&self, name: &str) -> Option<&Instance> {
        self.instances.iter().find(|instance| instance.name == name)
    }
}

#[derive(Debug, Clone, Copy, Default)]
pub struct Options {
    /// add the clocked 3-to-8 decoder with its ports CLK, A[2:0] and WL[7:0]
    pub decoder: bool,
}

/// One rail pair of a dual-rail cell and the Yosys input that feeds it, inverted or not.
struct Operand {
    pin: &'static str,
    complement: &'static str,
    from: &'static str,
    inverted: bool,
}

const fn operand(pin: &'static str, complement: &'static str, from: &'static str, inverted: bool) -> Operand {
    Operand { pin, complement, from, inverted }
}

/// How a Yosys gate becomes a cell; `inverted` means the gate's output is the cell's QN.
struct Plan {
    cell: &'static str,
    label: &'static str,
    operands: &'static [Operand],
    inverted: bool,
}

const XOR2: [Operand; 2] = [operand("A", "AN", "A", false), operand("B", "BN", "B", false)];
const MUX2: [Operand; 3] = [operand("A0", "A0N", "A", false), operand("A1", "A1N", "B", false), operand("S", "SN", "S", false)];

// a & b is a ? b : a, so an and needs no constant
const AND2: [Operand; 3] = [operand("A0", "A0N", "A", false), operand("A1", "A1N", "B", false), operand("S", "SN", "A", false)];
const ANDNOT2: [Operand; 3] = [operand("A0", "A0N", "A", false), operand("A1", "A1N", "B", true), operand("S", "SN", "A", false)];

// a | b is !(!a & !b), the and with both rails swapped at its inputs and its output
const OR2: [Operand; 3] = [operand("A0", "A0N", "A", true), operand("A1", "A1N", "B", true), operand("S", "SN", "A", true)];
const ORNOT2: [Operand; 3] = [operand("A0", "A0N", "A", true), operand("A1", "A1N", "B", false), operand("S", "SN", "A", true)];

fn plan(kind: &str) -> Option<Plan> {
    let (cell, label, operands, inverted): (_, _, &'static [Operand], _) = match kind {
        "$_XOR_" => (XOR, "xor", &XOR2, false),
        "$_XNOR_" => (XOR, "xnor", &XOR2, true),
        "$_MUX_" => (MUX, "mux", &MUX2, false),
        "$_NMUX_" => (MUX, "nmux", &MUX2, true),
        "$_AND_" => (MUX, "and", &AND2, false),
        "$_NAND_" => (MUX, "nand", &AND2, true),
        "$_ANDNOT_" => (MUX, "andnot", &ANDNOT2, false),
        "$_OR_" => (MUX, "or", &OR2, true),
        "$_NOR_" => (MUX, "nor", &OR2, false),
        "$_ORNOT_" => (MUX, "ornot", &ORNOT2, true),
        _ => return None,
    };
    Some(Plan { cell, label, operands, inverted })
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
enum Source {
    Input { port: usize, position: usize },
    Gate(usize),
}

#[derive(Debug, Clone, Copy)]
struct Literal {
    source: Source,
    inverted: bool,
}

#[derive(Clone, Copy)]
enum Driver {
    Input { port: usize, position: usize },
    Gate { cell: usize, inverted: bool },
    Alias { cell: usize, from: Bit, inverted: bool },
}

const KEYWORDS: &str = "always and assign begin bit buf case default else end endcase endmodule for function if initial inout \
    input int integer logic module nand nor not or output parameter reg supply0 supply1 type wire xnor xor";

fn keyword(name: &str) -> bool {
    KEYWORDS.split_whitespace().any(|word| word == name)
}

fn plain(name: &str) -> bool {
    let mut characters = name.chars();
    characters.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && characters.all(|c| c.is_ascii_alphanumeric() || c == '_')
        && !keyword(name)
}

/// Wire and instance names share the module's name space, so one set hands out both.
#[derive(Default)]
struct Names {
    used: HashSet<String>,
}

impl Names {
    fn fresh(&mut self, base: &str) -> String {
        let mut base: String = base.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
        if !base.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_') {
            base.insert(0, 'n');
        }
        let mut name = base.clone();
        let mut suffix = 1;
        while self.used.contains(&name) || keyword(&name) {
            name = format!("{base}_{suffix}");
            suffix += 1;
        }
        self.used.insert(name.clone());
        name
    }
}

struct Mapper<'a> {
    module: &'a Module,
    cells: Vec<(&'a str, &'a Cell)>,
    drivers: HashMap<u64, Driver>,
}

impl<'a> Mapper<'a> {
    /// The net's RTL name for messages, such as `sum[2]`, else Yosys' own name.
    fn net_name(&self, net: u64) -> String {
        let named = |public: bool| {
            self.module.netnames.0.iter().find_map(|(name, netname)| {
                if (netname.hide_name == 0) != public {
                    return None;
                }
                let position = netname.bits.iter().position(|bit| *bit == Bit::Net(net))?;
                Some(if netname.bits.len() == 1 && netname.offset == 0 {
                    name.clone()
                } else {
                    format!("{name}[{}]", netname.index(position))
                })
            })
        };
        named(true).or_else(|| named(false)).unwrap_or_else(|| format!("{net}"))
    }

    /// A base for the wire that carries the net: a wire's own name first, then a port's, then its number.
    /// An output port is driven by its buffer, so the gate's wire takes the port's name with `_int`.
    fn label(&self, net: u64) -> String {
        let ports: HashSet<&str> = self.module.ports.0.iter().map(|(name, _)| name.as_str()).collect();
        let mut best: Option<(bool, String)> = None;
        for (name, netname) in &self.module.netnames.0 {
            if netname.hide_name != 0 || !plain(name) {
                continue;
            }
            let Some(position) = netname.bits.iter().position(|bit| *bit == Bit::Net(net)) else { continue };
            let label =
                if netname.bits.len() == 1 && netname.offset == 0 { name.clone() } else { format!("{name}_{}", netname.index(position)) };
            let is_port = ports.contains(name.as_str());
            if best.as_ref().is_none_or(|(best_is_port, _)| *best_is_port && !is_port) {
                best = Some((is_port, label));
            }
        }
        match best {
            Some((false, label)) => label,
            Some((true, label)) => format!("{label}_int"),
            None => format!("n{net}"),
        }
    }

    fn cell_title(&self, cell: usize) -> String {
        let (name, body) = self.cells[cell];
        format!("cell {name} ({})", body.kind)
    }

    fn resolve(&self, bit: Bit, user: &dyn Fn() -> String) -> Result<Literal, String> {
        let mut bit = bit;
        let mut inverted = false;
        let mut seen = HashSet::new();
        loop {
            let net = match bit {
                Bit::Net(net) => net,
                Bit::Constant(value @ ('0' | '1')) => {
                    let value = if (value == '1') ^ inverted { 1 } else { 0 };
                    return Err(format!("{} is tied to constant {value}, and the library has no tie cell", user()));
                }
                Bit::Constant(value) => return Err(format!("{} is undriven ('{value}')", user())),
            };
            match self.drivers.get(&net) {
                None => return Err(format!("net {} read by {} has no driver", self.net_name(net), user())),
                Some(Driver::Input { port, position }) => {
                    return Ok(Literal { source: Source::Input { port: *port, position: *position }, inverted });
                }
                Some(Driver::Gate { cell, inverted: flip }) => {
                    return Ok(Literal { source: Source::Gate(*cell), inverted: inverted ^ flip })
                }
                Some(Driver::Alias { cell, from, inverted: flip }) => {
                    if !seen.insert(*cell) {
                        return Err(format!("net {} is in a loop of inverters and buffers", self.net_name(net)));
                    }
                    bit = *from;
                    inverted ^= flip;
                }
            }
        }
    }
}

fn pin_bit(title: &str, connections: &Ordered<Vec<Bit>>, pin: &str) -> Result<Bit, String> {
    match connections.get(pin).map(Vec::as_slice) {
        Some([bit]) => Ok(*bit),
        Some(bits) => Err(format!("{title}: pin {pin} has {} bits, not 1", bits.len())),
        None => Err(format!("{title}: pin {pin} is not connected")),
    }
}

fn check_pins(title: &str, connections: &Ordered<Vec<Bit>>, expected: &[&str]) -> Result<(), String> {
    for (pin, _) in &connections.0 {
        if !expected.contains(&pin.as_str()) {
            return Err(format!("{title}: unexpected pin {pin}"));
        }
    }
    for pin in expected {
        pin_bit(title, connections, pin)?;
    }
    Ok(())
}

fn port_bit(name: &str, port: &Port, position: usize) -> String {
    if port.bits.len() == 1 && port.offset == 0 {
        name.to_string()
    } else {
        format!("{name}[{}]", port.index(position))
    }
}

fn port_label(name: &str, port: &Port, position: usize) -> String {
    if port.bits.len() == 1 && port.offset == 0 {
        name.to_string()
    } else {
        format!("{name}_{}", port.index(position))
    }
}

const DECODER_PORTS: [&str; 3] = ["CLK", "A", "WL"];

/// Maps module `top` of the design. Every error names the module and the port, net or cell at fault.
pub fn map(design: &Design, top: &str, options: &Options) -> Result<Netlist, String> {
    let Some(module) = design.modules.get(top) else {
        let names: Vec<&str> = design.modules.0.iter().map(|(name, _)| name.as_str()).collect();
        return Err(format!("module {top} is not in the netlist, which holds {}", names.join(", ")));
    };
    map_module(module, top, options).map_err(|error| format!("module {top}: {error}"))
}

fn map_module(module: &Module, top: &str, options: &Options) -> Result<Netlist, String> {
    let mut names = Names::default();
    let mut ports = Vec::new();
    for (name, port) in &module.ports.0 {
        if !plain(name) {
            return Err(format!("port {name} is not a plain Verilog identifier"));
        }
        let direction = match port.direction.as_str() {
            "input" => Direction::Input,
            "output" => Direction::Output,
            other => return Err(format!("port {name} is {other}, and only inputs and outputs can be mapped")),
        };
        if port.bits.is_empty() {
            return Err(format!("port {name} has no bits"));
        }
        let range = (port.bits.len() > 1 || port.offset != 0).then(|| (port.index(port.bits.len() - 1), port.index(0)));
        ports.push(PortDecl { name: name.clone(), direction, range });
        names.used.insert(name.clone());
    }
    if options.decoder {
        for name in DECODER_PORTS {
            if names.used.contains(name) {
                return Err(format!("port {name} is also a port of the decoder"));
            }
            names.used.insert(name.to_string());
        }
    }

    let cells: Vec<_> = module.cells.0.iter().map(|(name, cell)| (name.as_str(), cell)).collect();
    let mut mapper = Mapper { module, cells, drivers: HashMap::new() };

    // drivers of every net
    let mut driven_by: HashMap<u64, String> = HashMap::new();
    for (index, (name, port)) in module.ports.0.iter().enumerate() {
        if port.direction != "input" {
            continue;
        }
        for (position, bit) in port.bits.iter().enumerate() {
            let Bit::Net(net) = *bit else {
                return Err(format!("input {} is a constant", port_bit(name, port, position)));
            };
            if let Some(earlier) = driven_by.insert(net, format!("input {}", port_bit(name, port, position))) {
                return Err(format!("net {} is driven by {earlier} and by input {}", mapper.net_name(net), port_bit(name, port, position)));
            }
            mapper.drivers.insert(net, Driver::Input { port: index, position });
        }
    }
    let mut plans = Vec::new();
    for (index, (_, cell)) in mapper.cells.iter().enumerate() {
        let title = mapper.cell_title(index);
        let kind = cell.kind.as_str();
        let gate = plan(kind);
        let expected: Vec<&str> = match &gate {
            _ if kind == "$_NOT_" || kind == "$_BUF_" => vec!["A", "Y"],
            Some(plan) => {
                let mut pins: Vec<&str> = plan.operands.iter().map(|operand| operand.from).collect();
                pins.sort();
                pins.dedup();
                pins.push("Y");
                pins
            }
            None => return Err(format!("{title}: the mapper has no cell for gate type {kind}")),
        };
        check_pins(&title, &cell.connections, &expected)?;
        let net = match pin_bit(&title, &cell.connections, "Y")? {
            Bit::Net(net) => net,
            Bit::Constant(value) => return Err(format!("{title}: output Y is the constant {value}")),
        };
        if let Some(earlier) = driven_by.insert(net, title.clone()) {
            return Err(format!("net {} is driven by {earlier} and by {title}", mapper.net_name(net)));
        }
        let driver = match gate {
            Some(plan) => {
                let inverted = plan.inverted;
                plans.push((index, plan, net));
                Driver::Gate { cell: index, inverted }
            }
            None => Driver::Alias { cell: index, from: pin_bit(&title, &cell.connections, "A")?, inverted: kind == "$_NOT_" },
        };
        mapper.drivers.insert(net, driver);
    }

    // every operand and output as a rail of an input or a gate
    let mut gate_operands = Vec::new();
    for (index, plan, _) in &plans {
        let title = mapper.cell_title(*index);
        let connections = &mapper.cells[*index].1.connections;
        let mut literals = Vec::new();
        for operand in plan.operands {
            let bit = pin_bit(&title, connections, operand.from)?;
            let literal = mapper.resolve(bit, &|| format!("{title} pin {}", operand.from))?;
            literals.push(Literal { source: literal.source, inverted: literal.inverted ^ operand.inverted });
        }
        gate_operands.push(literals);
    }
    let mut outputs = Vec::new();
    for (name, port) in &module.ports.0 {
        if port.direction != "output" {
            continue;
        }
        for (position, bit) in port.bits.iter().enumerate() {
            let expression = port_bit(name, port, position);
            let literal = mapper.resolve(*bit, &|| format!("output {expression}"))?;
            outputs.push((port_label(name, port, position), expression, literal));
        }
    }

    // input complements, then both rails of each gate
    let mut complement_needed: HashSet<Source> = HashSet::new();
    for literals in &gate_operands {
        complement_needed.extend(literals.iter().map(|literal| literal.source));
    }
    for (_, _, literal) in &outputs {
        if literal.inverted {
            complement_needed.insert(literal.source);
        }
    }
    let mut wires = Vec::new();
    let mut instances = Vec::new();
    let mut rails: HashMap<Source, (String, String)> = HashMap::new();
    for (index, (name, port)) in module.ports.0.iter().enumerate() {
        if port.direction != "input" {
            continue;
        }
        for position in 0..port.bits.len() {
            let source = Source::Input { port: index, position };
            let expression = port_bit(name, port, position);
            if !complement_needed.contains(&source) {
                rails.insert(source, (expression, String::new()));
                continue;
            }
            // The buffer makes the true rail and the inverter its complement from it, so that both pins of a pair
            // see the library's own sharp edges, one inverter apart, whatever the port's slew.
            let label = port_label(name, port, position);
            let positive = names.fresh(&format!("{label}_p"));
            let complement = names.fresh(&format!("{label}_n"));
            wires.push(positive.clone());
            wires.push(complement.clone());
            let buffer = names.fresh(&format!("buf_in_{label}"));
            instances.push(Instance { cell: BUFFER, name: buffer, pins: vec![("A", expression.clone()), ("X", positive.clone())] });
            let instance = names.fresh(&format!("inv_{label}"));
            instances.push(Instance { cell: INVERTER, name: instance, pins: vec![("A", positive.clone()), ("Y", complement.clone())] });
            rails.insert(source, (positive, complement));
        }
    }
    let mut gate_names = Vec::new();
    for (index, plan, net) in &plans {
        let label = mapper.label(*net);
        let output = names.fresh(&label);
        let complement = names.fresh(&format!("{output}_n"));
        wires.push(output.clone());
        wires.push(complement.clone());
        let (q, qn) = if plan.inverted { (complement, output) } else { (output, complement) };
        rails.insert(Source::Gate(*index), (q, qn));
        gate_names.push(names.fresh(&format!("{}_{label}", plan.label)));
    }
    let rail = |literal: &Literal| {
        let (positive, negative) = &rails[&literal.source];
        if literal.inverted {
            (negative.clone(), positive.clone())
        } else {
            (positive.clone(), negative.clone())
        }
    };

    // gates, then the output buffers
    for (((index, plan, _), literals), instance) in plans.iter().zip(&gate_operands).zip(gate_names) {
        let mut pins = Vec::new();
        for (operand, literal) in plan.operands.iter().zip(literals) {
            let (positive, negative) = rail(literal);
            pins.push((operand.pin, positive));
            pins.push((operand.complement, negative));
        }
        let (q, qn) = rails[&Source::Gate(*index)].clone();
        pins.push(("Q", q));
        pins.push(("QN", qn));
        instances.push(Instance { cell: plan.cell, name: instance, pins });
    }
    for (label, expression, literal) in &outputs {
        let (positive, _) = rail(literal);
        let instance = names.fresh(&format!("buf_{label}"));
        instances.push(Instance { cell: BUFFER, name: instance, pins: vec![("A", positive), ("X", expression.clone())] });
    }

    if options.decoder {
        decoder(&mut names, &mut ports, &mut wires, &mut instances);
    }
    Ok(Netlist { module: top.to_string(), ports, wires, instances })
}

/// The clocked 3-to-8 decoder. Word line k rises in evaluate when A equals k, because its NAND then discharges.
fn decoder(names: &mut Names, ports: &mut Vec<PortDecl>, wires: &mut Vec<String>, instances: &mut Vec<Instance>) {
    ports.push(PortDecl { name: "CLK".into(), direction: Direction::Input, range: None });
    ports.push(PortDecl { name: "A".into(), direction: Direction::Input, range: Some((2, 0)) });
    ports.push(PortDecl { name: "WL".into(), direction: Direction::Output, range: Some((7, 0)) });

    let clock = names.fresh("CLK_buffered");
    wires.push(clock.clone());
    let instance = names.fresh("buf_CLK");
    instances.push(Instance { cell: BUFFER, name: instance, pins: vec![("A", "CLK".into()), ("X", clock.clone())] });
    let mut address = Vec::new();
    for bit in 0..3 {
        let complement = names.fresh(&format!("A_{bit}_n"));
        wires.push(complement.clone());
        let instance = names.fresh(&format!("inv_A_{bit}"));
        instances.push(Instance { cell: INVERTER, name: instance, pins: vec![("A", format!("A[{bit}]")), ("Y", complement.clone())] });
        address.push((format!("A[{bit}]"), complement));
    }

    for word in 0..8 {
        let select = |bit: usize| {
            let (positive, negative) = &address[bit];
            if word >> bit & 1 == 1 {
                positive.clone()
            } else {
                negative.clone()
            }
        };
        let low = names.fresh(&format!("WL_{word}_n"));
        wires.push(low.clone());
        let nand = names.fresh(&format!("nand_WL_{word}"));
        let pins = vec![("CLK", clock.clone()), ("A", select(0)), ("B", select(1)), ("C", select(2)), ("Y", low.clone())];
        instances.push(Instance { cell: NAND, name: nand, pins });
        let driver = names.fresh(&format!("drive_WL_{word}"));
        instances.push(Instance { cell: INVERTER, name: driver, pins: vec![("A", low), ("Y", format!("WL[{word}]"))] });
    }
}
