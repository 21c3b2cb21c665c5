use std::collections::{BTreeMap, HashMap, HashSet};

use serde_json::{json, Value};

use crate::map::{map, Direction, Netlist, Options, PortDecl, BUFFER, INVERTER, MUX, NAND, XOR};
use crate::verilog;
use crate::yosys::{parse, Design};

// test netlists

fn port(direction: &str, bits: &[u64]) -> Value {
    json!({ "direction": direction, "bits": bits })
}

fn gate(kind: &str, pins: &[(&str, Value)]) -> Value {
    let connections: serde_json::Map<String, Value> = pins.iter().map(|(pin, bit)| (pin.to_string(), json!([bit]))).collect();
    json!({ "hide_name": 1, "type": kind, "connections": connections })
}

fn module(ports: Value, cells: Value) -> Design {
    design(ports, cells, json!({}))
}

fn design(ports: Value, cells: Value, netnames: Value) -> Design {
    let text = json!({ "modules": { "t": { "ports": ports, "cells": cells, "netnames": netnames } } }).to_string();
    parse(&text).unwrap()
}

fn mapped(design: &Design) -> Netlist {
    map(design, "t", &Options::default()).unwrap()
}

fn counts(netlist: &Netlist) -> BTreeMap<&'static str, usize> {
    netlist.counts()
}

// gate-level evaluation with the library's cell functions, checking that every rail pair is complementary

fn evaluate(netlist: &Netlist, inputs: &[(&str, bool)]) -> HashMap<String, bool> {
    let mut values: HashMap<String, bool> = inputs.iter().map(|(name, value)| (name.to_string(), *value)).collect();
    for _ in 0..=netlist.instances.len() {
        for instance in &netlist.instances {
            let get = |pin: &str| values.get(instance.pin(pin).unwrap()).copied();
            let pair = |pin: &str, complement: &str| {
                let (positive, negative) = (get(pin)?, get(complement)?);
                assert_ne!(positive, negative, "{}: {pin} and {complement} are not complementary", instance.name);
                Some(positive)
            };
            let outputs: Vec<(&str, bool)> = match instance.cell {
                INVERTER => get("A").map(|a| vec![("Y", !a)]).unwrap_or_default(),
                BUFFER => get("A").map(|a| vec![("X", a)]).unwrap_or_default(),
                XOR => match (pair("A", "AN"), pair("B", "BN")) {
                    (Some(_), Some(_)) => {
                        let (a, an, b, bn) = (get("A").unwrap(), get("AN").unwrap(), get("B").unwrap(), get("BN").unwrap());
                        vec![("Q", (a && bn) || (an && b)), ("QN", (a && b) || (an && bn))]
                    }
                    _ => vec![],
                },
                MUX => match (pair("A0", "A0N"), pair("A1", "A1N"), pair("S", "SN")) {
                    (Some(_), Some(_), Some(_)) => {
                        let pick =
                            |zero: &str, one: &str| (get("SN").unwrap() && get(zero).unwrap()) || (get("S").unwrap() && get(one).unwrap());
                        vec![("Q", pick("A0", "A1")), ("QN", pick("A0N", "A1N"))]
                    }
                    _ => vec![],
                },
                NAND => match (get("CLK"), get("A"), get("B"), get("C")) {
                    (Some(clock), Some(a), Some(b), Some(c)) => vec![("Y", !(clock && a && b && c))],
                    _ => vec![],
                },
                other => panic!("no function for {other}"),
            };
            for (pin, value) in outputs {
                values.insert(instance.pin(pin).unwrap().to_string(), value);
            }
        }
    }
    values
}

/// Every combination of the named single-bit inputs.
fn combinations(names: &[&'static str]) -> Vec<Vec<(&'static str, bool)>> {
    (0..1u32 << names.len()).map(|vector| names.iter().enumerate().map(|(bit, name)| (*name, vector >> bit & 1 == 1)).collect()).collect()
}

fn output(values: &HashMap<String, bool>, name: &str) -> bool {
    *values.get(name).unwrap_or_else(|| panic!("output {name} is not driven"))
}

type Function = fn(bool, bool) -> bool;

fn two_input(kind: &str) -> Design {
    module(
        json!({ "a": port("input", &[2]), "b": port("input", &[3]), "y": port("output", &[4]) }),
        json!({ "g": gate(kind, &[("A", json!(2)), ("B", json!(3)), ("Y", json!(4))]) }),
    )
}

// inversion and rails

#[test]
fn an_inverter_costs_no_cell_and_swaps_the_rails() {
    let netlist = mapped(&module(
        json!({ "a": port("input", &[2]), "b": port("input", &[3]), "y": port("output", &[5]) }),
        json!({
            "not": gate("$_NOT_", &[("A", json!(2)), ("Y", json!(4))]),
            "x": gate("$_XOR_", &[("A", json!(4)), ("B", json!(3)), ("Y", json!(5))]),
        }),
    ));
    // one buffer for the output, and a buffer and an inverter for each input
    assert_eq!(counts(&netlist), BTreeMap::from([(BUFFER, 3), (INVERTER, 2), (XOR, 1)]));
    let xor = netlist.instances.iter().find(|instance| instance.cell == XOR).unwrap();
    assert_eq!((xor.pin("A"), xor.pin("AN")), (Some("a_n"), Some("a_p")));
    for inputs in combinations(&["a", "b"]) {
        let values = evaluate(&netlist, &inputs);
        assert_eq!(output(&values, "y"), !inputs[0].1 ^ inputs[1].1, "{inputs:?}");
    }
}

#[test]
fn an_inverted_gate_output_is_taken_from_qn() {
    let netlist = mapped(&module(
        json!({ "a": port("input", &[2]), "b": port("input", &[3]), "y": port("output", &[5]) }),
        json!({
            "x": gate("$_XOR_", &[("A", json!(2)), ("B", json!(3)), ("Y", json!(4))]),
            "not": gate("$_NOT_", &[("A", json!(4)), ("Y", json!(5))]),
        }),
    ));
    let xor = netlist.instances.iter().find(|instance| instance.cell == XOR).unwrap();
    let buffer = netlist.instance("buf_y").unwrap();
    assert_eq!(buffer.pin("A"), xor.pin("QN"));
    for inputs in combinations(&["a", "b"]) {
        assert_eq!(output(&evaluate(&netlist, &inputs), "y"), !(inputs[0].1 ^ inputs[1].1), "{inputs:?}");
    }
}

#[test]
fn an_output_driven_by_an_inverted_input_reads_its_inverter() {
    let netlist = mapped(&module(
        json!({ "a": port("input", &[2]), "b": port("input", &[3]), "w": port("output", &[4]), "v": port("output", &[2]) }),
        json!({ "not": gate("$_NOT_", &[("A", json!(3)), ("Y", json!(4))]) }),
    ));
    assert_eq!(netlist.instance("buf_w").unwrap().pin("A"), Some("b_n"));
    assert_eq!(netlist.instance("buf_in_b").unwrap().pins, vec![("A", "b".to_string()), ("X", "b_p".to_string())]);
    assert_eq!(netlist.instance("inv_b").unwrap().pins, vec![("A", "b_p".to_string()), ("Y", "b_n".to_string())]);
    assert_eq!(netlist.instance("buf_v").unwrap().pin("A"), Some("a"));
    // a's complement is read by nothing, so a has neither an input buffer nor an inverter
    assert_eq!(counts(&netlist), BTreeMap::from([(BUFFER, 3), (INVERTER, 1)]));
    for inputs in combinations(&["a", "b"]) {
        let values = evaluate(&netlist, &inputs);
        assert_eq!((output(&values, "w"), output(&values, "v")), (!inputs[1].1, inputs[0].1));
    }
}

#[test]
fn a_gate_with_fanout_drives_every_reader_from_one_rail_pair() {
    let netlist = mapped(&module(
        json!({
            "a": port("input", &[2]), "b": port("input", &[3]), "c": port("input", &[4]),
            "y": port("output", &[6]), "z": port("output", &[7]), "w": port("output", &[5]), "u": port("output", &[8]),
        }),
        json!({
            "t": gate("$_XOR_", &[("A", json!(2)), ("B", json!(3)), ("Y", json!(5))]),
            "y": gate("$_XOR_", &[("A", json!(5)), ("B", json!(4)), ("Y", json!(6))]),
            "z": gate("$_AND_", &[("A", json!(4)), ("B", json!(5)), ("Y", json!(7))]),
            "not": gate("$_NOT_", &[("A", json!(5)), ("Y", json!(8))]),
        }),
    ));
    assert_eq!(counts(&netlist), BTreeMap::from([(BUFFER, 7), (INVERTER, 3), (MUX, 1), (XOR, 2)]));
    let first = &netlist.instances.iter().find(|instance| instance.cell == XOR).unwrap();
    let (q, qn) = (first.pin("Q").unwrap(), first.pin("QN").unwrap());
    let readers: Vec<(&str, &str)> = netlist
        .instances
        .iter()
        .flat_map(|instance| instance.pins.iter().filter(|(_, net)| net == q || net == qn).map(|(pin, _)| (instance.name.as_str(), *pin)))
        .filter(|(name, _)| *name != first.name)
        .collect();
    assert_eq!(readers.len(), 6, "{readers:?}");
    for inputs in combinations(&["a", "b", "c"]) {
        let values = evaluate(&netlist, &inputs);
        let (a, b, c) = (inputs[0].1, inputs[1].1, inputs[2].1);
        let t = a ^ b;
        assert_eq!([output(&values, "y"), output(&values, "z"), output(&values, "w"), output(&values, "u")], [t ^ c, c & t, t, !t]);
    }
}

// the and and or as muxes

#[test]
fn the_and_and_or_identities_hold_by_truth_table() {
    let mux = |select: bool, one: bool, zero: bool| if select { one } else { zero };
    for a in [false, true] {
        for b in [false, true] {
            assert_eq!(mux(a, b, a), a && b, "and at a={a} b={b}");
            assert_eq!(!mux(!a, !b, !a), a || b, "or at a={a} b={b}");
        }
    }
}

#[test]
fn every_gate_type_maps_to_its_yosys_function() {
    let functions: [(&str, Function); 8] = [
        ("$_AND_", |a, b| a & b),
        ("$_OR_", |a, b| a | b),
        ("$_XOR_", |a, b| a ^ b),
        ("$_NAND_", |a, b| !(a & b)),
        ("$_NOR_", |a, b| !(a | b)),
        ("$_XNOR_", |a, b| !(a ^ b)),
        ("$_ANDNOT_", |a, b| a & !b),
        ("$_ORNOT_", |a, b| a | !b),
    ];
    for (kind, function) in functions {
        let netlist = mapped(&two_input(kind));
        for inputs in combinations(&["a", "b"]) {
            assert_eq!(output(&evaluate(&netlist, &inputs), "y"), function(inputs[0].1, inputs[1].1), "{kind} at {inputs:?}");
        }
    }
}

#[test]
fn the_and_passes_b_when_a_is_high_and_the_or_swaps_rails() {
    let and = mapped(&two_input("$_AND_"));
    let cell = and.instance("and_n4").unwrap();
    assert_eq!(cell.cell, MUX);
    let pins: Vec<(&str, &str)> = cell.pins.iter().map(|(pin, net)| (*pin, net.as_str())).collect();
    assert_eq!(
        pins,
        [("A0", "a_p"), ("A0N", "a_n"), ("A1", "b_p"), ("A1N", "b_n"), ("S", "a_p"), ("SN", "a_n"), ("Q", "n4"), ("QN", "n4_n")]
    );
    assert_eq!(and.instance("buf_y").unwrap().pin("A"), Some("n4"));

    let or = mapped(&two_input("$_OR_"));
    let cell = or.instance("or_n4").unwrap();
    let pins: Vec<(&str, &str)> = cell.pins.iter().map(|(pin, net)| (*pin, net.as_str())).collect();
    assert_eq!(
        pins,
        [("A0", "a_n"), ("A0N", "a_p"), ("A1", "b_n"), ("A1N", "b_p"), ("S", "a_n"), ("SN", "a_p"), ("Q", "n4_n"), ("QN", "n4")]
    );
    assert_eq!(or.instance("buf_y").unwrap().pin("A"), Some("n4"));
}

#[test]
fn the_mux_passes_b_when_s_is_high() {
    for (kind, inverted) in [("$_MUX_", false), ("$_NMUX_", true)] {
        let netlist = mapped(&module(
            json!({ "a": port("input", &[2]), "b": port("input", &[3]), "s": port("input", &[4]), "y": port("output", &[5]) }),
            json!({ "m": gate(kind, &[("A", json!(2)), ("B", json!(3)), ("S", json!(4)), ("Y", json!(5))]) }),
        ));
        for inputs in combinations(&["a", "b", "s"]) {
            let (a, b, s) = (inputs[0].1, inputs[1].1, inputs[2].1);
            assert_eq!(output(&evaluate(&netlist, &inputs), "y"), if s { b } else { a } ^ inverted, "{kind} at {inputs:?}");
        }
    }
}

// inputs that must fail

#[test]
fn a_constant_gate_input_fails_naming_the_pin() {
    let design = module(
        json!({ "a": port("input", &[2]), "y": port("output", &[4]) }),
        json!({ "enable": gate("$_AND_", &[("A", json!(2)), ("B", json!("1")), ("Y", json!(4))]) }),
    );
    let error = map(&design, "t", &Options::default()).unwrap_err();
    assert_eq!(error, "module t: cell enable ($_AND_) pin B is tied to constant 1, and the library has no tie cell");

    // through an inverter the pin sees the other value
    let design = module(
        json!({ "a": port("input", &[2]), "y": port("output", &[4]) }),
        json!({
            "low": gate("$_NOT_", &[("A", json!("1")), ("Y", json!(3))]),
            "enable": gate("$_XOR_", &[("A", json!(2)), ("B", json!(3)), ("Y", json!(4))]),
        }),
    );
    let error = map(&design, "t", &Options::default()).unwrap_err();
    assert_eq!(error, "module t: cell enable ($_XOR_) pin B is tied to constant 0, and the library has no tie cell");
}

#[test]
fn a_constant_output_fails_naming_the_net() {
    let text = json!({ "modules": { "t": { "ports": {
        "a": port("input", &[2]), "SO": { "direction": "output", "bits": [2, "0"] },
    } } } })
    .to_string();
    let error = map(&parse(&text).unwrap(), "t", &Options::default()).unwrap_err();
    assert_eq!(error, "module t: output SO[1] is tied to constant 0, and the library has no tie cell");
}

#[test]
fn an_undriven_output_fails() {
    let text = json!({ "modules": { "t": { "ports": { "y": { "direction": "output", "bits": ["x"] } } } } }).to_string();
    let error = map(&parse(&text).unwrap(), "t", &Options::default()).unwrap_err();
    assert_eq!(error, "module t: output y is undriven ('x')");
}

#[test]
fn an_unknown_gate_fails_naming_the_cell_and_its_type() {
    let design = module(
        json!({ "clk": port("input", &[2]), "d": port("input", &[3]), "q": port("output", &[4]) }),
        json!({ "state": { "type": "$_DFF_P_", "connections": { "C": [2], "D": [3], "Q": [4] } } }),
    );
    let error = map(&design, "t", &Options::default()).unwrap_err();
    assert_eq!(error, "module t: cell state ($_DFF_P_): the mapper has no cell for gate type $_DFF_P_");

    let design = module(json!({ "a": port("input", &[2]) }), json!({ "adder": { "type": "add4", "connections": { "A": [2] } } }));
    let error = map(&design, "t", &Options::default()).unwrap_err();
    assert!(error.contains("cell adder (add4): the mapper has no cell for gate type add4"), "{error}");
}

#[test]
fn garbled_json_fails_naming_the_line_and_column() {
    let error = parse("{\n  \"modules\": {\n    \"t\": { \"ports\": { ] }\n").unwrap_err();
    assert!(error.contains("line 3 column"), "{error}");
    let error = parse("{\n  \"modules\": {\n").unwrap_err();
    assert!(error.contains("EOF while parsing") && error.contains("line 3"), "{error}");
    let error = parse("{ \"modules\": { \"t\": { \"ports\": { \"a\": { \"direction\": \"input\", \"bits\": [\"2\"] } } } } }").unwrap_err();
    assert!(error.contains("invalid value: string \"2\"") && error.contains("line 1 column"), "{error}");
    let error = parse("{ \"creator\": \"Yosys\" }").unwrap_err();
    assert!(error.contains("missing field `modules`"), "{error}");
}

#[test]
fn a_key_twice_fails() {
    let error = parse("{ \"modules\": { \"t\": {}, \"t\": {} } }").unwrap_err();
    assert!(error.contains("key t appears twice"), "{error}");
}

#[test]
fn a_missing_file_fails_naming_it() {
    let error = crate::yosys::read(std::path::Path::new("tests/cases/map/missing.json")).unwrap_err();
    assert!(error.starts_with("tests/cases/map/missing.json: "), "{error}");
}

#[test]
fn a_missing_top_module_fails_naming_the_modules() {
    let error = map(&two_input("$_AND_"), "ox_qual", &Options::default()).unwrap_err();
    assert_eq!(error, "module ox_qual is not in the netlist, which holds t");
}

#[test]
fn structural_faults_fail_naming_the_net_or_cell() {
    let cases: [(Value, Value, &str); 6] = [
        (json!({ "a": port("inout", &[2]) }), json!({}), "module t: port a is inout, and only inputs and outputs can be mapped"),
        (
            json!({ "a": port("input", &[2]), "y": port("output", &[4]) }),
            json!({ "g": gate("$_XOR_", &[("A", json!(2)), ("B", json!(3)), ("Y", json!(4))]) }),
            "module t: net 3 read by cell g ($_XOR_) pin B has no driver",
        ),
        (
            json!({ "a": port("input", &[2]), "y": port("output", &[3]) }),
            json!({
                "g": gate("$_NOT_", &[("A", json!(2)), ("Y", json!(3))]),
                "h": gate("$_NOT_", &[("A", json!(2)), ("Y", json!(3))]),
            }),
            "module t: net 3 is driven by cell g ($_NOT_) and by cell h ($_NOT_)",
        ),
        (
            json!({ "y": port("output", &[3]) }),
            json!({
                "g": gate("$_NOT_", &[("A", json!(4)), ("Y", json!(3))]),
                "h": gate("$_BUF_", &[("A", json!(3)), ("Y", json!(4))]),
            }),
            "module t: net 3 is in a loop of inverters and buffers",
        ),
        (
            json!({ "a": port("input", &[2]), "y": port("output", &[3]) }),
            json!({ "g": { "type": "$_AND_", "connections": { "A": [2, 2], "B": [2], "Y": [3] } } }),
            "module t: cell g ($_AND_): pin A has 2 bits, not 1",
        ),
        (
            json!({ "a": port("input", &[2]), "y": port("output", &[3]) }),
            json!({ "g": gate("$_MUX_", &[("A", json!(2)), ("B", json!(2)), ("Y", json!(3))]) }),
            "module t: cell g ($_MUX_): pin S is not connected",
        ),
    ];
    for (ports, cells, expected) in cases {
        assert_eq!(map(&module(ports, cells), "t", &Options::default()).unwrap_err(), expected);
    }
}

// names

#[test]
fn a_wire_name_is_preferred_to_a_port_name_in_either_order() {
    let ports = json!({ "a": port("input", &[2]), "b": port("input", &[3]), "y": port("output", &[4]) });
    let cells = json!({ "g": gate("$_XOR_", &[("A", json!(2)), ("B", json!(3)), ("Y", json!(4))]) });
    let port_first = design(ports.clone(), cells.clone(), json!({ "y": { "bits": [4] }, "sum": { "bits": [4] } }));
    let wire_first = design(ports, cells, json!({ "sum": { "bits": [4] }, "y": { "bits": [4] } }));
    for design in [port_first, wire_first] {
        assert_eq!(mapped(&design).instance("xor_sum").unwrap().pin("Q"), Some("sum"));
    }
    let only_port = design(
        json!({ "a": port("input", &[2]), "b": port("input", &[3]), "y": port("output", &[4]) }),
        json!({ "g": gate("$_XOR_", &[("A", json!(2)), ("B", json!(3)), ("Y", json!(4))]) }),
        json!({ "y": { "bits": [4] }, "$abc$1$new_n4": { "hide_name": 1, "bits": [4] } }),
    );
    let netlist = mapped(&only_port);
    assert_eq!(netlist.instance("xor_y_int").unwrap().pin("Q"), Some("y_int"));
    assert_eq!(netlist.instance("xor_y_int").unwrap().pin("QN"), Some("y_int_n"));
}

#[test]
fn names_that_clash_are_made_unique() {
    let netlist = mapped(&design(
        json!({ "a": port("input", &[2]), "b": port("input", &[3]), "y": port("output", &[5]) }),
        json!({
            "g": gate("$_XOR_", &[("A", json!(2)), ("B", json!(3)), ("Y", json!(4))]),
            "h": gate("$_XOR_", &[("A", json!(4)), ("B", json!(2)), ("Y", json!(5))]),
        }),
        json!({ "a_n": { "bits": [4] }, "inv_a": { "bits": [5] }, "wire": { "bits": [5] } }),
    ));
    let mut seen = HashSet::new();
    for name in netlist.wires.iter().chain(netlist.instances.iter().map(|instance| &instance.name)) {
        assert!(seen.insert(name.clone()), "{name} twice in {netlist:#?}");
    }
    for inputs in combinations(&["a", "b"]) {
        assert_eq!(output(&evaluate(&netlist, &inputs), "y"), inputs[1].1, "{inputs:?}");
    }
}

#[test]
fn the_verilog_keeps_the_port_order_and_ranges() {
    // json! would sort the keys
    let text = r#"{ "modules": { "t": { "ports": {
        "z": { "direction": "output", "bits": [2, 3, 4, 5] },
        "d": { "direction": "input", "bits": [2, 3, 4, 5], "upto": 1 },
        "e": { "direction": "input", "bits": [6, 7], "offset": 4 },
        "f": { "direction": "output", "bits": [7] }
    } } } }"#;
    let netlist = mapped(&parse(text).unwrap());
    let ports: Vec<PortDecl> = netlist.ports.clone();
    let port = |name: &str, direction, range| PortDecl { name: name.to_string(), direction, range };
    assert_eq!(
        ports,
        [
            port("z", Direction::Output, Some((3, 0))),
            port("d", Direction::Input, Some((0, 3))),
            port("e", Direction::Input, Some((5, 4))),
            port("f", Direction::Output, None)
        ]
    );
    // bits[0] of an upto vector is its highest index
    assert_eq!(netlist.instance("buf_z_0").unwrap().pin("A"), Some("d[3]"));
    assert_eq!(netlist.instance("buf_f").unwrap().pin("A"), Some("e[5]"));
    let verilog = verilog::write(&netlist, "generated by a test");
    assert!(verilog.starts_with("// generated by a test\n"), "{verilog}");
    assert!(
        verilog.contains("module t (\n    z,\n    d,\n    e,\n    f\n);\n    output [3:0] z;\n    input [0:3] d;\n    input [5:4] e;\n"),
        "{verilog}"
    );
    assert!(verilog.contains("    ox_buf_8 buf_z_0 (.A(d[3]), .X(z[0]));\n"), "{verilog}");
}

// the decoder

#[test]
fn the_decoder_raises_exactly_the_addressed_word_line_in_evaluate() {
    let design = module(json!({ "x": port("input", &[2]), "y": port("output", &[2]) }), json!({}));
    let netlist = map(&design, "t", &Options { decoder: true }).unwrap();
    assert_eq!(counts(&netlist), BTreeMap::from([(BUFFER, 2), (INVERTER, 11), (NAND, 8)]));
    let clock = netlist.instance("buf_CLK").unwrap().pin("X").unwrap();
    let clocked = netlist.instances.iter().filter(|instance| instance.cell == NAND && instance.pin("CLK") == Some(clock)).count();
    assert_eq!(clocked, 8);
    for address in 0..8 {
        for clock in [false, true] {
            let mut inputs = vec![("x", false), ("CLK", clock)];
            let names = ["A[0]", "A[1]", "A[2]"];
            inputs.extend(names.iter().enumerate().map(|(bit, name)| (*name, address >> bit & 1 == 1)));
            let values = evaluate(&netlist, &inputs);
            let lines: Vec<bool> = (0..8).map(|word| output(&values, &format!("WL[{word}]"))).collect();
            let expected: Vec<bool> = (0..8).map(|word| clock && word == address).collect();
            assert_eq!(lines, expected, "address {address}, CLK {clock}");
        }
    }
}

#[test]
fn a_module_port_named_like_a_decoder_port_fails() {
    let design = module(json!({ "A": port("input", &[2]), "y": port("output", &[2]) }), json!({}));
    let error = map(&design, "t", &Options { decoder: true }).unwrap_err();
    assert_eq!(error, "module t: port A is also a port of the decoder");
    assert!(map(&design, "t", &Options::default()).is_ok());
}
