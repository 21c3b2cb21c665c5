#!/usr/bin/env python3
"""Worst-arc delay of a logic cell against its target, the nearest kit cell or its sizing netlist."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import liberty
import spice
from spice import BenchError

REPO = Path(__file__).resolve().parent.parent

FIRST_EDGE = 200e-12
SLOT = 2000e-12
MAX_STEP = 0.5e-12
SETTLED = 0.05

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# a precharged cell's evaluate: the clock rises, and an address arc's pin rises after it
CLOCK_AT = 200e-12
GAP = 200e-12


def functions(text, inputs):
    """{output: function} from the outputs' Liberty functions, as in "Q = (A & BN) | (AN & B), QN = ..."."""
    found = {}
    for part in text.split(","):
        output, equals, expression = part.partition("=")
        output = output.strip()
        if not equals or not re.fullmatch(r"\w+", output):
            raise BenchError(f"cannot read the function {part.strip()!r}")
        found[output] = checked(liberty.Function(expression), output, inputs)
    return found


def checked(function, output, inputs):
    unknown = [pin for pin in function.pins() if pin not in inputs]
    if unknown:
        raise BenchError(f"the function of {output} names {' '.join(unknown)}, which are not inputs")
    return function


def kit_outputs(cell, precharged=False):
    """{output: function} of the nearest kit cell, from the kit's own Liberty, on the true pins
    of our cell's input groups (its addresses, for a precharged cell)."""
    path = spice.pdk_file(spice.KIT_LIBERTY)
    found = liberty.output_functions(liberty.cell(path, cell.kit))
    if not found:
        raise BenchError(f"{path}: {cell.kit} has no output with a function")
    inputs = [pin for pin, _ in cell.groups if not precharged or pin != cell.clock]
    return {output: checked(function, output, inputs) for output, function in found.items()}


def walk(count):
    """The groups to switch, in order from all low, so that every group switches both ways
    once from every state of the others (an Euler circuit of the directed hypercube)."""
    unused = {state: list(range(count)) for state in range(2 ** count)}
    stack, order = [(0, None)], []
    while stack:
        state, group = stack[-1]
        if unused[state]:
            flip = unused[state].pop(0)
            stack.append((state ^ (1 << flip), flip))
        else:
            stack.pop()
            if group is not None:
                order.append(group)
    return order[::-1]


class Cell:
    """A logic cell as the bench drives it: its input groups (a pin, or a pin and its
    complement), its outputs' functions and its stated point."""

    def __init__(self, name):
        path = REPO / "cells" / name / f"{name}.toml"
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise BenchError(f"cannot read {path}: {error}") from None
        sizing = data.get("sizing", {})
        missing = [key for key in ("target_ps", "slew_ps") if not isinstance(sizing.get(key), (int, float))]
        if missing:
            raise BenchError(f"{path}: [sizing] has no {' '.join(missing)}")
        drive = data.get("drive")
        if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
            raise BenchError(f"{path}: drive must be a whole number of at least 1")
        self.name = name
        self.target = sizing["target_ps"] * 1e-12
        self.load = drive * spice.load_per_drive()
        self.slew = sizing["slew_ps"] * 1e-12

        pins = data.get("pins", {})
        inputs = [pin for pin, entry in pins.items() if entry.get("direction") == "input"]
        pairs = dict(data.get("pairs", []))
        self.groups = [(pin, pairs.get(pin)) for pin in inputs if pin not in pairs.values()]
        if not self.groups:
            raise BenchError(f"{path}: no input pins")
        self.outputs = functions(data.get("function", ""), inputs)
        self.covers = [covered(text, inputs, list(self.outputs), path) for text in sizing.get("covers", [])]
        self.clock = None
        if "precharge" in data:
            match = re.fullmatch(r"\s*!\s*(\w+)\s*", str(data["precharge"]))
            if not match or match.group(1) not in inputs or len(self.outputs) != 1 or any(pairs.values()):
                raise BenchError(f"{path}: precharge must be \"!PIN\" for an input pin of a cell with one output and no pairs")
            self.clock = match.group(1)
        if "kit" in data:
            self.kit = data["kit"]
            if not isinstance(self.kit, str) or not self.kit.startswith(f"{spice.KIT_LIBRARY}__"):
                raise BenchError(f"{path}: kit must name a cell of {spice.KIT_LIBRARY}")


def covered(text, inputs, outputs, path):
    """(input, rises, output, rises) of an arc that the target covers, as "A rising to Y falling"."""
    words = str(text).split()
    edges = {"rising": True, "falling": False}
    if len(words) != 5 or words[2] != "to" or words[1] not in edges or words[4] not in edges:
        raise BenchError(f"{path}: covers: {text!r} is not of the form \"A rising to Y falling\"")
    if words[0] not in inputs or words[3] not in outputs:
        raise BenchError(f"{path}: covers: {text!r} names a pin that is no input or output")
    return words[0], edges[words[1]], words[3], edges[words[4]]


def events(cell):
    """(group, start, values of the true pins after it) for every input change."""
    values = {pin: 0 for pin, _ in cell.groups}
    found = []
    for number, group in enumerate(walk(len(cell.groups))):
        values = dict(values)
        pin = cell.groups[group][0]
        values[pin] = 1 - values[pin]
        found.append((group, FIRST_EDGE + number * SLOT, values))
    return found


def ps(seconds):
    return f"{seconds * 1e12:.4f}p"


def ramp(cell):
    # a straight ramp, so its full swing is the 20 to 80 percent slew over 0.6
    return cell.slew / 0.6


def pwl(times, start, vdd, cell):
    level, points = start, [(0.0, start)]
    for time in times:
        points += [(time, level), (time + ramp(cell), vdd - level)]
        level = vdd - level
    return " ".join(f"{ps(time)} {value:g}" for time, value in points)


def instance(tag, cell, subckt, ports, outputs, vdd):
    """The cell's own supply and input sources, its loads and the instance."""
    nodes = {port: (f"vdd_{tag}" if node == "vdd" else node) for port, node in SUPPLIES.items()}
    lines = [f"vsupply_{tag} vdd_{tag} 0 {vdd:g}"]
    changes = events(cell)
    for index, (pin, complement) in enumerate(cell.groups):
        times = [start for group, start, _ in changes if group == index]
        for name, start in ((pin, 0.0), (complement, vdd)):
            if name is None or name not in ports:
                continue
            node = f"{name.lower()}_{tag}"
            lines.append(f"v{name.lower()}_{tag} {node} 0 PWL({pwl(times, start, vdd, cell)})")
            nodes[name] = node
    for output in outputs:
        nodes[output] = f"{output.lower()}_{tag}"
        lines.append(f"cl{output.lower()}_{tag} {nodes[output]} 0 {cell.load * 1e15:g}f")
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise BenchError(f"{subckt}: ports {' '.join(missing)} are neither supply, input nor output")
    absent = [pin for pin, _ in cell.groups if pin not in ports]
    if absent:
        raise BenchError(f"{subckt} has no port {' '.join(absent)}")
    lines.append(f"x{tag} {' '.join(nodes[port] for port in ports)} {subckt}")
    return lines


def levels(cell, values):
    """The true pins' values with their complements."""
    return values | {complement: 1 - values[pin] for pin, complement in cell.groups if complement}


def arcs_of(cell, outputs):
    """(measure number, arc name, output, sense) of every output change."""
    found, previous = [], {pin: 0 for pin, _ in cell.groups}
    for number, (group, _, now) in enumerate(events(cell), 1):
        pin = cell.groups[group][0]
        side = ",".join(f"{other}={now[other]}" for other, _ in cell.groups if other != pin)
        for output, function in outputs.items():
            before, after = function(levels(cell, previous)), function(levels(cell, now))
            if before != after:
                name = f"{pin}{'+' if now[pin] else '-'}{'(' + side + ')' if side else ''} {output} {'rise' if after else 'fall'}"
                if covers(cell, pin, bool(now[pin]), output, bool(after)):
                    found.append((number, name, output, after))
        previous = now
    return found


def covers(cell, pin, rises, output, output_rises):
    """Whether the target covers an arc; with no list it covers every arc."""
    return not cell.covers or (pin, rises, output, output_rises) in cell.covers


def measures(tag, cell, outputs, vdd):
    lines, starts = [], [start for _, start, _ in events(cell)]
    for number, _, output, after in arcs_of(cell, outputs):
        start = starts[number - 1]
        node = f"v({output.lower()}_{tag})"
        lines.append(f"meas tran d_{tag}_{output.lower()}_{number} trig at={ps(start + ramp(cell) / 2)} "
                     f"targ {node} val={vdd / 2:g} {'rise' if after else 'fall'}=1 td={ps(start)}")
        lines.append(f"meas tran l_{tag}_{output.lower()}_{number} find {node} at={ps(start + SLOT - 10e-12)}")
    return lines


def deck_text(title, header, parts, cell, vdd):
    """One deck with every (tag, subckt, ports, outputs) in parts on the same stimulus."""
    lines, controls = [f"* {title}", header.rstrip(), ""], []
    for tag, subckt, ports, outputs in parts:
        lines += instance(tag, cell, subckt, ports, outputs, vdd) + [""]
        controls += measures(tag, cell, outputs, vdd)
    stop = FIRST_EDGE + len(events(cell)) * SLOT
    lines += [".control", "set num_threads=1", f"tran 1p {ps(stop)} 0 {ps(MAX_STEP)}", *controls, ".endc", ".end", ""]
    return "\n".join(lines)


def evaluate_arcs(cell, outputs, clock):
    """(pin, side levels, output) of every arc in which a rising input makes an output fall; of
    a precharged cell, those that its target covers, with the clock high."""
    inputs = sorted({pin for function in outputs.values() for pin in function.pins()})
    found = []
    for output, function in outputs.items():
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            for bits in range(2 ** len(others)):
                side = {other: (bits >> index) & 1 for index, other in enumerate(others)}
                if function(side | {pin: 0}) and not function(side | {pin: 1}):
                    if clock and not covers(cell, pin, True, output, False):
                        continue
                    found.append((pin, side, output))
    if not found:
        raise BenchError("no input rising makes an output fall")
    return found


def edge_time(pin, clock, cell):
    """Start of the measured edge: the clock's, or an address's after the clock."""
    return CLOCK_AT if pin == clock else CLOCK_AT + ramp(cell) + GAP


def arc_waves(cell, pins, arc, clock, vdd):
    """Each pin's PWL over one transient of an arc: the side levels and the pin low from t = 0,
    then the clock rising and, for an address arc, the pin after it."""
    pin, side, _ = arc
    start = {other: side.get(other, 0) for other in pins}
    start[pin] = 0
    if clock:
        start[clock] = 0
    waves = {other: [(0.0, start[other] * vdd)] for other in pins}
    if clock:
        waves[clock] += [(CLOCK_AT, 0.0), (CLOCK_AT + ramp(cell), vdd)]
    if pin != clock:
        at = edge_time(pin, clock, cell)
        waves[pin] += [(at, 0.0), (at + ramp(cell), vdd)]
    return waves


def pwl_vector(points):
    return " ".join(f"{time:e} {value:g}" for time, value in points)


def slot_instance(tag, cell, subckt, ports, outputs, arcs, clock, vdd):
    """The instance, its supply and loads, and sources that each transient alters."""
    nodes = {port: (f"vdd_{tag}" if node == "vdd" else node) for port, node in SUPPLIES.items()}
    pins = sorted({pin for pin, side, _ in arcs} | {other for _, side, _ in arcs for other in side})
    absent = [pin for pin in pins if pin not in ports]
    if absent:
        raise BenchError(f"{subckt} has no port {' '.join(absent)}")
    lines = [f"vsupply_{tag} vdd_{tag} 0 {vdd:g}"]
    for pin in pins:
        nodes[pin] = f"{pin.lower()}_{tag}"
        lines.append(f"v{pin.lower()}_{tag} {nodes[pin]} 0 PWL(0 0 1 0)")
    for output in outputs:
        nodes[output] = f"{output.lower()}_{tag}"
        lines.append(f"cl{output.lower()}_{tag} {nodes[output]} 0 {cell.load * 1e15:g}f")
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise BenchError(f"{subckt}: ports {' '.join(missing)} are neither supply, input nor output")
    lines.append(f"x{tag} {' '.join(nodes[port] for port in ports)} {subckt}")
    return lines, pins


def slot_name(pin, side, output):
    levels = ",".join(f"{other}={value}" for other, value in sorted(side.items()))
    return f"{pin}+({levels}) {output} fall"


def slot_deck(title, header, parts, cell, vdd):
    """One deck with every (tag, subckt, ports, outputs, arcs, clock) in parts. Each arc runs in
    a transient of its own from the DC operating point of its starting levels, as in
    characterisation, because the inner nodes of a precharged stack drift for microseconds."""
    lines, instances = [f"* {title}", header.rstrip(), ""], []
    for tag, subckt, ports, outputs, arcs, clock in parts:
        found, pins = slot_instance(tag, cell, subckt, ports, outputs, arcs, clock, vdd)
        lines += found + [""]
        instances.append((tag, pins, outputs, arcs, clock))
    controls = []
    for number in range(max(len(arcs) for *_, arcs, _ in parts)):
        measures = []
        for tag, pins, outputs, arcs, clock in instances:
            if number >= len(arcs):
                waves = {pin: [(0.0, 0.0)] for pin in pins}
            else:
                waves = arc_waves(cell, pins, arcs[number], clock, vdd)
                pin, _, output = arcs[number]
                start = edge_time(pin, clock, cell)
                node = f"v({output.lower()}_{tag})"
                measures += [f"meas tran h_{tag}_{number} find {node} at={ps(start)}",
                             f"meas tran d_{tag}_{number} trig at={ps(start + ramp(cell) / 2)} "
                             f"targ {node} val={vdd / 2:g} fall=1 td={ps(start)}",
                             f"meas tran l_{tag}_{number} find {node} at={ps(SLOT - 10e-12)}"]
            controls += [f"alter @v{pin.lower()}_{tag}[pwl] = [ {pwl_vector(points)} ]" for pin, points in waves.items()]
        controls += [f"tran 1p {ps(SLOT)} 0 {ps(MAX_STEP)}", *measures, "destroy all"]
    lines += [".control", "set num_threads=1", *controls, ".endc", ".end", ""]
    return "\n".join(lines)


def slot_results(text, tag, arcs, vdd, log):
    """{arc: delay} of one instance, after checking that the output stood high before each edge
    and settled low after it."""
    found = {}
    for number, (pin, side, output) in enumerate(arcs):
        name = slot_name(pin, side, output)
        levels = spice.measures(text, [f"h_{tag}_{number}", f"l_{tag}_{number}"], log)
        before, after = levels[f"h_{tag}_{number}"], levels[f"l_{tag}_{number}"]
        if before < (1 - SETTLED) * vdd:
            raise BenchError(f"{tag}: {output} stands at {before:.3f} V, not {vdd:g} V, before {name} in {log}")
        if after > SETTLED * vdd:
            raise BenchError(f"{tag}: {output} settles at {after:.3f} V, not 0 V, after {name} in {log}")
        delay = spice.measures(text, [f"d_{tag}_{number}"], log)[f"d_{tag}_{number}"]
        if delay <= 0:
            raise BenchError(f"{tag}: {name} has a delay of {delay:g} s in {log}")
        found[name] = delay
    return found


def worst(arcs):
    """The slowest arc, as (name, delay)."""
    if not arcs:
        raise BenchError("no arcs to compare")
    name = max(arcs, key=lambda key: (arcs[key], key))
    return name, arcs[name]


def results(text, tag, cell, outputs, vdd, log):
    """{arc: delay} of one instance, after checking that every output settled."""
    found = arcs_of(cell, outputs)
    names = [f"{kind}_{tag}_{output.lower()}_{number}" for number, _, output, _ in found for kind in "ld"]
    values = spice.measures(text, names, log)

    arcs = {}
    for number, name, output, after in found:
        level = values[f"l_{tag}_{output.lower()}_{number}"]
        if abs(level - after * vdd) > SETTLED * vdd:
            raise BenchError(f"{tag}: {output} settles at {level:.3f} V, not {after * vdd:g} V, after {name} in {log}")
        delay = values[f"d_{tag}_{output.lower()}_{number}"]
        if delay <= 0:
            raise BenchError(f"{tag}: {name} has a delay of {delay:g} s in {log}")
        arcs[name] = delay
    return arcs


def wire_capacitance(path, name):
    """{net: farads} of the capacitors in one subcircuit of an extracted netlist, each counted
    on both nets that it joins. Magic names the pieces of a net NET__..., so they add up."""
    totals = {}
    for line in spice.subckt(path, name)[1]:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        try:
            if len(words) < 4:
                raise ValueError
            value = float(words[3].lower().replace("f", "e-15"))
        except ValueError:
            raise BenchError(f"{path}: cannot read the capacitor line {line.strip()!r}") from None
        nets = {node.split("__")[0].upper() for node in words[1:3]}
        if len(nets) == 1:
            continue
        for net in nets:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def setting(kind, cell, extracted, corner):
    """Header, netlists, supply and folder: signoff's under `signoff`, else the models and
    DIR/<cell>.spice for a corner of the locked limits file."""
    names = [cell.name] + ([cell.kit] if kind == "kit" else [])
    if extracted is None:
        text, netlist, ports, vdd, corner, run_dir = spice.signoff_setting(names)
        return text, {name: netlist for name in names}, ports, vdd, corner, run_dir
    text, paths, ports, vdd = spice.extracted_setting(names, extracted, corner)
    return text, paths, ports, vdd, corner, None


def internal_wire(wires, ports):
    """The most wire on any net that is no port, as (net, farads), or None for a cell whose
    nets are all ports."""
    outside = {port.upper() for port in ports}
    inside = [(farads, net) for net, farads in wires.items() if net.upper() not in outside]
    if not inside:
        return None
    farads, net = max(inside)
    return net, farads


def run(kind, name, extracted=None, corner="tt", run_dir=None, ngspice="ngspice"):
    """The figures of one bench as {name: value}, the worst arc of each cell, every arc, and
    the wire capacitance of each extracted cell's nets."""
    cell = Cell(name)
    if kind == "kit" and not hasattr(cell, "kit"):
        raise BenchError(f"{name} has no nearest kit cell")
    header, netlists, ports, vdd, corner, signoff_dir = setting(kind, cell, extracted, corner)
    run_dir = signoff_dir or run_dir or REPO / "build" / "delay" / kind / corner / name

    if cell.clock:
        return run_precharged(kind, cell, header, netlists, ports, vdd, corner, run_dir, ngspice)

    parts = [("ox", name, ports[name], cell.outputs)]
    if kind == "kit":
        parts.append(("kit", cell.kit, ports[cell.kit], kit_outputs(cell)))
    if kind == "drawing":
        schematic = spice.sizing_netlist(name, run_dir)
        header += f'\n.include "{schematic}"'
        parts.append(("schematic", f"{name}_schematic", spice.subckt_ports(schematic, f"{name}_schematic"), cell.outputs))
    title = f"{kind} delay of {name}, {corner}, {cell.load * 1e15:g} fF, {cell.slew * 1e12:g} ps"
    text, log = spice.simulate(deck_text(title, header, parts, cell, vdd), run_dir, f"{kind}_{name}", ngspice)
    arcs = {tag: results(text, tag, cell, outputs, vdd, log) for tag, _, _, outputs in parts}

    wires = {subckt: wire_capacitance(path, subckt) for subckt, path in netlists.items()}
    ox_arc, ox = worst(arcs["ox"])
    if kind == "target":
        figures = {"worst_ps": ox * 1e12, "target_ps": cell.target * 1e12, "ratio": ox / cell.target}
        return figures, {name: ox_arc}, arcs, wires
    if kind == "drawing":
        schematic_arc, schematic = worst(arcs["schematic"])
        figures = {"extracted_ps": ox * 1e12, "schematic_ps": schematic * 1e12, "ratio": ox / schematic}
        most = internal_wire(wires[name], ports[name])
        if most is not None:
            figures["internal_wire_ff"] = most[1] * 1e15
        return figures, {name: ox_arc, f"{name}_schematic": schematic_arc}, arcs, wires
    kit_arc, kit = worst(arcs["kit"])
    figures = {"ox_ps": ox * 1e12, "kit_ps": kit * 1e12, "ratio": ox / kit}
    return figures, {name: ox_arc, cell.kit: kit_arc}, arcs, wires


def run_precharged(kind, cell, header, netlists, ports, vdd, corner, run_dir, ngspice):
    """The figures of a precharged cell over the evaluate arcs that its target covers, each in a
    slot of its own that precharges first. The kit cell has no clock, so its side takes every arc
    in which an input rising makes its output fall, at the same point."""
    name = cell.name
    ours = evaluate_arcs(cell, cell.outputs, cell.clock)
    parts = [("ox", name, ports[name], cell.outputs, ours, cell.clock)]
    if kind == "kit":
        kit = kit_outputs(cell, precharged=True)
        parts.append(("kit", cell.kit, ports[cell.kit], kit, evaluate_arcs(cell, kit, None), None))
    if kind == "drawing":
        schematic = spice.sizing_netlist(name, run_dir)
        header += f'\n.include "{schematic}"'
        parts.append(("schematic", f"{name}_schematic", spice.subckt_ports(schematic, f"{name}_schematic"), cell.outputs, ours,
                      cell.clock))
    title = f"{kind} delay of {name}, {corner}, {cell.load * 1e15:g} fF, {cell.slew * 1e12:g} ps, evaluate arcs"
    text, log = spice.simulate(slot_deck(title, header, parts, cell, vdd), run_dir, f"{kind}_{name}", ngspice)
    arcs = {tag: slot_results(text, tag, found, vdd, log) for tag, _, _, _, found, _ in parts}

    wires = {subckt: wire_capacitance(path, subckt) for subckt, path in netlists.items()}
    ox_arc, ox = worst(arcs["ox"])
    if kind == "target":
        return {"worst_ps": ox * 1e12, "target_ps": cell.target * 1e12, "ratio": ox / cell.target}, {name: ox_arc}, arcs, wires
    if kind == "drawing":
        schematic_arc, schematic = worst(arcs["schematic"])
        figures = {"extracted_ps": ox * 1e12, "schematic_ps": schematic * 1e12, "ratio": ox / schematic}
        most = internal_wire(wires[name], ports[name])
        if most is not None:
            figures["internal_wire_ff"] = most[1] * 1e15
        return figures, {name: ox_arc, f"{name}_schematic": schematic_arc}, arcs, wires
    kit_arc, kit = worst(arcs["kit"])
    figures = {"ox_ps": ox * 1e12, "kit_ps": kit * 1e12, "ratio": ox / kit}
    return figures, {name: ox_arc, cell.kit: kit_arc}, arcs, wires


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Worst-arc delay at the stated load and slew, over the target in the generator "
                    "source (target), over the nearest kit cell's in the same deck (kit) or over the sizing "
                    "netlist's (drawing). A precharged cell is timed on the evaluate arcs that its target "
                    "covers, and the kit cell, which has no clock, on its input-rising-to-output-falling arcs.")
    parser.add_argument("kind", choices=["target", "kit", "drawing"])
    parser.add_argument("cell")
    parser.add_argument("--extracted", type=Path, metavar="DIR",
                        help="simulate DIR/<cell>.spice (and the kit cell's) instead of the netlist that signoff hands over")
    parser.add_argument("--corner", default="tt", help="a corner of the locked limits file, with --extracted")
    parser.add_argument("--run-dir", type=Path)
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--arcs", action="store_true", help="print every arc")
    args = parser.parse_args(argv)
    try:
        figures, worst_arcs, arcs, wires = run(args.kind, args.cell, args.extracted, args.corner, args.run_dir, args.ngspice)
    except BenchError as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1

    for subckt, arc in worst_arcs.items():
        print(f"{subckt}: worst arc {arc}", file=sys.stderr)
    for subckt, nets in wires.items():
        for net, farads in sorted(nets.items(), key=lambda item: (-item[1], item[0])):
            print(f"{subckt}: wire {net} {farads * 1e15:.3f} fF", file=sys.stderr)
    if args.arcs:
        for tag, found in arcs.items():
            for arc, delay in sorted(found.items()):
                print(f"# {tag} {arc}: {delay * 1e12:.2f} ps")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
