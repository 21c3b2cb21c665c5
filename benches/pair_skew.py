#!/usr/bin/env python3
"""Dual-rail cells with the two pins of a pair apart in time or unlike in slew, in ngspice against
OpenSTA on the committed Liberty of the corner."""

import argparse
import csv
import itertools
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import spice
from delay import SUPPLIES, Cell, levels, ps, pwl_vector
from spice import BenchError

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))
from block_timing import STARTPOINT, TimedPath, TimingError, finish, parse_path_line  # noqa: E402
from routed_cells import RoutedCellsError, library_cells  # noqa: E402

# the mapper's cells around a primary input: a buffer drives it and an inverter makes its complement
DRIVER = "ox_buf_8"
COMPLEMENT = "ox_inv_4"
# a primary input from outside the library: the kit's buffer from a ramp at the cell's stated slew,
# and straight ramps across the Liberty's slew axis up to the slowest edge that a kit buffer gives
KIT_DRIVER = "sky130_fd_sc_hd__buf_2"
INPUT_SLEWS = (50e-12, 100e-12, 150e-12, 250e-12)
# a DCVSL chain: each stage reads the Q and QN of the one before on the same pair
CHAIN_STAGES = 4
CHAIN_RAILS = ("Q", "QN")
PARTS = ("inverter", "skew", "input", "direct", "chain")
# the node of a port's case where the delay starts
PORT = "@port"

FIRST_EDGE = 100e-12
WINDOW = 1200e-12
# four stages at ss, and the input parts' slowest ramps, settle later
LONG_WINDOW = 1600e-12

MAX_STEP = 2e-12
SETTLED = 0.05


# Under 40 ps, 2 ps is more than 5 percent and the rule's 2 ps clause would bind, which the
# figure, a plain ratio, does not carry.
SHORTEST = 40e-12
STA_TIMEOUT_S = 300


@dataclass
class Case:
    """One transient of one instance of a part: the levels of the static pins (true pins only) and
    the edge of the switching group's true pin. A port's cases give the pin it is on, what drives
    it (a cell from a ramp at `slew`, or with no driver the ramp itself) and whether the mapper's
    input buffer stands between the port and the pin; the skewed and chain cases
    give the ramps' slew and which pin leads by `skew`; a chain case gives its number of stages."""
    tag: str
    part: str
    cell: Cell
    group: int
    rises: bool
    side: dict
    orientation: str = ""
    driver: str = ""
    buffered: bool = False
    slew: float = 0.0
    leader: str = ""
    skew: float = 0.0
    stages: int = 1

    @property
    def pin(self):
        return self.cell.groups[self.group][0]

    @property
    def complement(self):
        return self.cell.groups[self.group][1]

    def levels(self, after):
        return levels(self.cell, self.side | {self.pin: int(self.rises == after)})

    def settled(self, after):
        """{output: level} of the last stage, before or after the edge."""
        values = self.levels(after)
        for _ in range(self.stages - 1):
            rail = self.cell.outputs[CHAIN_RAILS[0]](values)
            values = levels(self.cell, self.side | {self.pin: int(rail)})
        return {output: function(values) for output, function in self.cell.outputs.items()}

    @property
    def window(self):
        return LONG_WINDOW if self.part in ("input", "direct", "chain") else WINDOW

    def switching(self):
        """(output, rises) of every output that the edge moves, and the outputs it holds with their level."""
        moved, held = [], []
        before_all, after_all = self.settled(False), self.settled(True)
        for output in self.cell.outputs:
            before, after = before_all[output], after_all[output]
            if before != after:
                moved.append((output, bool(after)))
            else:
                held.append((output, bool(after)))
        return moved, held

    def describe(self):
        side = ",".join(f"{pin}={value}" for pin, value in sorted(self.side.items()))
        edge = "rising" if self.rises else "falling"
        if self.orientation:
            source = f"{self.driver} from a {self.slew * 1e12:g} ps ramp" if self.driver else f"a {self.slew * 1e12:g} ps ramp"
            through = f" through {DRIVER}" if self.buffered else ""
            return f"{self.cell.name} {self.pin} {edge} ({side}), port on {self.orientation}{through} from {source}"
        if self.stages > 1:
            return f"{self.stages} x {self.cell.name} on {self.pin}, first {self.pin} {edge} ({side}), {self.slew * 1e12:g} ps ramps"
        return f"{self.cell.name} {self.pin} {edge} ({side}), {self.slew * 1e12:g} ps ramps, {self.leader} {self.skew * 1e12:g} ps first"


def pair_cells(config=REPO / "signoff" / "oxcade.toml"):
    """The library's cells whose generator sources give input pairs, in the configuration's order."""
    try:
        names = library_cells(config)
    except RoutedCellsError as error:
        raise BenchError(str(error)) from None
    found = []
    for name in names:
        source = REPO / "cells" / name / f"{name}.toml"
        try:
            data = tomllib.loads(source.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise BenchError(f"cannot read {source}: {error}") from None
        if data.get("pairs"):
            found.append(Cell(name))
    if not found:
        raise BenchError(f"no cell of {config} has input pairs")
    return found


def sides(cell, group):
    others = [pin for index, (pin, _) in enumerate(cell.groups) if index != group]
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def inverter_cases(cells):
    """Per instance: the primary input on one pin of a pair from the library's buffer, its inverter
    on the other."""
    found = {}
    for cell in cells:
        for group, (pin, complement) in enumerate(cell.groups):
            if complement is None:
                continue
            for orientation in (pin, complement):
                tag = f"i_{cell.name}_{orientation}".lower()
                found[tag] = [Case(tag, "inverter", cell, group, rises, side, orientation=orientation,
                                   driver=DRIVER, slew=cell.slew)
                              for rises in (True, False) for side in sides(cell, group)]
    return found


def input_cases(cells, buffered=True):
    """Per instance: a primary input as the mapper builds it, the port through the library's buffer
    on one pin of a pair and the inverter from that pin to the other, or without the buffer, the
    port straight on the pin; the port driven by a ramp of each of the input slews or by the kit's
    buffer."""
    found = {}
    part, first = ("input", "") if buffered else ("direct", "d")
    for cell in cells:
        for group, (pin, complement) in enumerate(cell.groups):
            if complement is None:
                continue
            for orientation in (pin, complement):
                # an instance has one driver: the ramps on one, the kit's buffer on another
                for prefix, driver, slews in (("p", "", INPUT_SLEWS), ("k", KIT_DRIVER, (cell.slew,))):
                    tag = f"{first}{prefix}_{cell.name}_{orientation}".lower()
                    cases = [Case(tag, part, cell, group, rises, side, orientation=orientation,
                                  driver=driver, buffered=buffered, slew=slew)
                             for slew in slews for rises in (True, False) for side in sides(cell, group)]
                    # the states in which no output moves are the inverter part's, for pair_held
                    found[tag] = [case for case in cases if case.switching()[0]]
    return found


def chain_cases(cells, stages=CHAIN_STAGES):
    """Per instance: `stages` of one cell, each reading the Q and QN of the one before on one pair,
    the first pair from two ramps at the stated slew together; the other pairs of every stage held
    alike, in each state that carries the edge to the last stage."""
    found = {}
    for cell in cells:
        missing = [rail for rail in CHAIN_RAILS if rail not in cell.outputs]
        if missing:
            raise BenchError(f"{cell.name} has no output {' '.join(missing)} to chain")
        for group, (pin, complement) in enumerate(cell.groups):
            if complement is None:
                continue
            tag = f"c_{cell.name}_{pin}".lower()
            cases = [Case(tag, "chain", cell, group, rises, side, slew=cell.slew, leader=pin, stages=stages)
                     for rises in (True, False) for side in sides(cell, group)]
            cases = [case for case in cases if case.switching()[0]]
            if cases:
                found[tag] = cases
    return found


def skew_cases(cells, skew):
    """Per instance: straight ramps at the stated slew on both pins of a pair, one of them the
    rule file's pair skew after the other."""
    found = {}
    for cell in cells:
        for group, (pin, complement) in enumerate(cell.groups):
            if complement is None:
                continue
            tag = f"s_{cell.name}_{pin}".lower()
            found[tag] = [Case(tag, "skew", cell, group, rises, side, slew=cell.slew, leader=leader, skew=skew)
                          for leader in (pin, complement)
                          for rises in (True, False) for side in sides(cell, group)]
    return found


def ramp(slew):
    # a straight ramp, so its full swing is the 20 to 80 percent slew over 0.6
    return slew / 0.6


def step_points(start, end, at, slew):
    return [(0.0, start), (at, start), (at + ramp(slew), end)]


def instance_lines(tag, cases, ports, vdd, load):
    """The instance with its own sources and loads. A port's part adds the port's driver, if any,
    and the inverter; a chain adds the stages before the last, which drive only the next."""
    first = cases[0]
    cell = first.cell
    nodes = {port: node for port, node in SUPPLIES.items()}
    lines = []
    inputs = [pin for group in cell.groups for pin in group if pin]
    for pin in inputs:
        nodes[pin] = f"{pin.lower()}_{tag}"
    if first.orientation:
        other = first.complement if first.orientation == first.pin else first.pin
        rail = nodes[first.orientation]
        port = nodes[PORT] = f"port_{tag}" if first.buffered else rail
        if first.driver:
            source = f"src_{tag}"
            lines.append(f"v{source} {source} 0 PWL(0 0 1 0)")
            lines.append(f"xdrv_{tag} {two_pin_nodes(ports[first.driver], first.driver, 'A', 'X', source, port)} {first.driver}")
        else:
            lines.append(f"vsrc_{tag} {port} 0 PWL(0 0 1 0)")
        if first.buffered:
            lines.append(f"xbuf_{tag} {two_pin_nodes(ports[DRIVER], DRIVER, 'A', 'X', port, rail)} {DRIVER}")
        lines.append(f"xinv_{tag} {two_pin_nodes(ports[COMPLEMENT], COMPLEMENT, 'A', 'Y', rail, nodes[other])} {COMPLEMENT}")
        driven = [pin for pin in inputs if pin not in (first.pin, first.complement)]
    else:
        driven = inputs
    for pin in driven:
        lines.append(f"v{pin.lower()}_{tag} {nodes[pin]} 0 PWL(0 0 1 0)")
    for stage in range(first.stages - 1):
        # Q on the true pin of the next stage's pair, QN on its complement
        inner = dict(nodes) | {output: f"{output.lower()}{stage}_{tag}" for output in cell.outputs}
        lines.append(f"x{tag}_{stage} {instance_nodes(ports[cell.name], cell.name, inner)} {cell.name}")
        nodes[first.pin], nodes[first.complement] = (inner[rail] for rail in CHAIN_RAILS)
    for output in cell.outputs:
        nodes[output] = f"{output.lower()}_{tag}"
        lines.append(f"cl{output.lower()}_{tag} {nodes[output]} 0 {load * 1e15:g}f")
    lines.append(f"x{tag} {instance_nodes(ports[cell.name], cell.name, nodes)} {cell.name}")
    if first.stages > 1:
        # the sources and measures of the first pair keep its own nodes
        nodes[first.pin], nodes[first.complement] = f"{first.pin.lower()}_{tag}", f"{first.complement.lower()}_{tag}"
    return lines, nodes


def instance_nodes(ports, name, nodes):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise BenchError(f"{name}: ports {' '.join(missing)} are neither supply, input nor output")
    return " ".join(nodes[port] for port in ports)


def two_pin_nodes(ports, name, input_pin, output_pin, source, output):
    nodes = dict(SUPPLIES) | {input_pin: source, output_pin: output}
    missing = [port for port in ports if port not in nodes]
    if missing or input_pin not in ports or output_pin not in ports:
        raise BenchError(f"{name} has ports {' '.join(ports)}, not {input_pin}, {output_pin} and its supplies")
    return " ".join(nodes[port] for port in ports)


def waves(case, vdd):
    """{source: points} of one transient of a case."""
    start = {True: 0.0, False: vdd}[case.rises]
    end = vdd - start
    found = {}
    for pin, value in case.side.items():
        complement = dict(case.cell.groups)[pin]
        found[f"v{pin.lower()}_{case.tag}"] = [(0.0, value * vdd)]
        if complement:
            found[f"v{complement.lower()}_{case.tag}"] = [(0.0, (1 - value) * vdd)]
    if case.orientation:
        # the port's own edge: it drives the pin it is on, so it falls where that pin is the complement
        up = case.rises == (case.orientation == case.pin)
        found[f"vsrc_{case.tag}"] = step_points(0.0 if up else vdd, vdd if up else 0.0, FIRST_EDGE, case.slew)
        return found
    lag = {case.leader: 0.0, case.complement if case.leader == case.pin else case.pin: case.skew}
    found[f"v{case.pin.lower()}_{case.tag}"] = step_points(start, end, FIRST_EDGE + lag[case.pin], case.slew)
    found[f"v{case.complement.lower()}_{case.tag}"] = step_points(end, start, FIRST_EDGE + lag[case.complement], case.slew)
    return found


def idle_waves(cases, vdd):
    """Sources held at the first case's starting levels, for an instance with fewer cases."""
    return {source: [points[0]] for source, points in waves(cases[0], vdd).items()}


def measures(case, number, nodes, vdd):
    lines = []
    moved, held = case.switching()
    start = ps(FIRST_EDGE)
    if case.orientation:
        port = f"v({nodes[PORT]})"
        edge = "rise" if case.rises == (case.orientation == case.pin) else "fall"
        lines += [f"meas tran p_{case.tag}_{number} when {port}={vdd / 2:g} {edge}=1 td={start}",
                  f"meas tran sp_{case.tag}_{number} trig {port} val={0.2 * vdd if edge == 'rise' else 0.8 * vdd:g} {edge}=1 "
                  f"td={start} targ {port} val={0.8 * vdd if edge == 'rise' else 0.2 * vdd:g} {edge}=1 td={start}"]
    for output, rises in moved:
        node = f"v({nodes[output]})"
        lines += [f"meas tran o_{case.tag}_{number}_{output.lower()} when {node}={vdd / 2:g} {'rise' if rises else 'fall'}=1 td={start}",
                  f"meas tran l_{case.tag}_{number}_{output.lower()} find {node} at={ps(case.window - 10e-12)}"]
    for output, _ in held:
        node = f"v({nodes[output]})"
        lines += [f"meas tran hi_{case.tag}_{number}_{output.lower()} max {node} from={start} to={ps(case.window)}",
                  f"meas tran lo_{case.tag}_{number}_{output.lower()} min {node} from={start} to={ps(case.window)}"]
    return lines


def deck_text(title, header, instances, ports, vdd):
    """One deck holding every instance; transient k runs case k of each instance, from the DC
    operating point of its starting levels."""
    lines, nodes = [f"* {title}", header.rstrip(), f"vsupply vdd 0 {vdd:g}", ""], {}
    for tag, cases in instances.items():
        found, nodes[tag] = instance_lines(tag, cases, ports, vdd, cases[0].cell.load)
        lines += found + [""]
    controls = []
    for number in range(max(len(cases) for cases in instances.values())):
        found = []
        for tag, cases in instances.items():
            if number < len(cases):
                sources = waves(cases[number], vdd)
                found += measures(cases[number], number, nodes[tag], vdd)
            else:
                sources = idle_waves(cases, vdd)
            controls += [f"alter @{source}[pwl] = [ {pwl_vector(points)} ]" for source, points in sources.items()]
        window = max(cases[0].window for cases in instances.values())
        controls += [f"tran 1p {ps(window)} 0 {ps(MAX_STEP)}", *found, "destroy all"]
    lines += [".control", "set num_threads=1", *controls, ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Edge:
    """A measured output edge of a case: its delay from the case's reference and, for the
    inverter part, the slew at the port."""
    case: Case
    output: str
    rises: bool
    delay: float
    port_slew: float = 0.0


def simulated(text, instances, vdd, log):
    """The measured output edges, and the worst move of an output that must hold, as a share of VDD."""
    edges, disturbance = [], 0.0
    for tag, cases in instances.items():
        for number, case in enumerate(cases):
            moved, held = case.switching()
            reference, port_slew = FIRST_EDGE + ramp(case.slew) / 2, 0.0
            if case.orientation:
                found = spice.measures(text, [f"p_{tag}_{number}", f"sp_{tag}_{number}"], log)
                reference, port_slew = found[f"p_{tag}_{number}"], abs(found[f"sp_{tag}_{number}"])
            for output, rises in moved:
                key = f"{tag}_{number}_{output.lower()}"
                found = spice.measures(text, [f"o_{key}", f"l_{key}"], log)
                if abs(found[f"l_{key}"] - rises * vdd) > SETTLED * vdd:
                    raise BenchError(f"{case.describe()}: {output} settles at {found[f'l_{key}']:.3f} V in {log}")
                delay = found[f"o_{key}"] - reference
                if delay <= 0:
                    raise BenchError(f"{case.describe()}: {output} moves {delay * 1e12:.1f} ps after the input in {log}")
                edges.append(Edge(case, output, rises, delay, port_slew))
            for output, level in held:
                key = f"{tag}_{number}_{output.lower()}"
                found = spice.measures(text, [f"hi_{key}", f"lo_{key}"], log)
                away = vdd - found[f"lo_{key}"] if level else found[f"hi_{key}"]
                disturbance = max(disturbance, away / vdd)
    return edges, disturbance


def module_name(tag):
    return f"m_{tag}"


def verilog_text(instances):
    """One module per instance: the cell, the inverter on a port, and a chain's earlier stages."""
    lines = []
    for tag, cases in instances.items():
        first = cases[0]
        cell = first.cell
        inputs = [pin for group in cell.groups for pin in group if pin]
        if first.orientation:
            other = first.complement if first.orientation == first.pin else first.pin
            rail = "rail" if first.buffered else "port"
            nets = {pin: pin for pin in inputs} | {first.orientation: rail, other: "inverted"}
            ports = ["port"] + [pin for pin in inputs if pin not in (first.pin, first.complement)]
        else:
            nets = {pin: pin for pin in inputs}
            ports = list(inputs)
        outputs = list(cell.outputs)
        lines.append(f"module {module_name(tag)} ({', '.join(ports + outputs)});")
        lines.append(f"  input {', '.join(ports)};")
        lines.append(f"  output {', '.join(outputs)};")
        if first.orientation:
            if first.buffered:
                lines.append("  wire rail;")
                lines.append(f"  {DRIVER} input_buffer (.A(port), .X(rail));")
            lines.append("  wire inverted;")
            lines.append(f"  {COMPLEMENT} complement (.A({rail}), .Y(inverted));")
        for stage in range(first.stages - 1):
            inner = {output: f"{output}_{stage}" for output in outputs}
            lines.append(f"  wire {', '.join(inner.values())};")
            pins = [f".{pin}({nets[pin]})" for pin in inputs] + [f".{output}({inner[output]})" for output in outputs]
            lines.append(f"  {cell.name} stage{stage} ({', '.join(pins)});")
            nets[first.pin], nets[first.complement] = (inner[rail] for rail in CHAIN_RAILS)
        pins = [f".{pin}({nets[pin]})" for pin in inputs] + [f".{output}({output})" for output in outputs]
        lines.append(f"  {cell.name} dut ({', '.join(pins)});")
        lines.append("endmodule")
    return "\n".join(lines) + "\n"


def ns(seconds):
    return f"{seconds * 1e9:.6f}"


def queries(edge):
    """(start pin, its edge) of every OpenSTA query of a measured edge; OpenSTA's delay for the
    edge is the latest arrival among them."""
    case = edge.case
    if case.orientation:
        up = case.rises == (case.orientation == case.pin)
        return [("port", "rise" if up else "fall")]
    return [(case.pin, "rise" if case.rises else "fall"), (case.complement, "fall" if case.rises else "rise")]


def script_order(instances, edges):
    """The positions in `edges` of the edges as the script asks for them: instance by instance."""
    order = [number for tag in instances for number, edge in enumerate(edges) if edge.case.tag == tag]
    if len(order) != len(edges):
        raise BenchError("an edge belongs to no instance of the bench")
    return order


def sta_script(liberty_path, verilog_path, instances, edges):
    """Commands for every edge, each query's report behind a line "@query N"."""
    lines = [f"read_liberty {{{liberty_path}}}"]
    number = 0
    for tag, cases in instances.items():
        first = cases[0]
        # OpenSTA drops the Verilog modules once it links one, so each link reads them again
        lines += [f"read_verilog {{{verilog_path}}}",
                  f"link_design {module_name(tag)}",
                  "create_clock -name virtual -period 10",
                  f"set_output_delay 0 -clock virtual [get_ports {{{' '.join(first.cell.outputs)}}}]",
                  f"set_load {first.cell.load * 1e12:.6f} [get_ports {{{' '.join(first.cell.outputs)}}}]"]
        for edge in (edges[number] for number in script_order(instances, edges) if edges[number].case.tag == tag):
            case = edge.case
            for pin, value in case.side.items():
                complement = dict(case.cell.groups)[pin]
                # OpenSTA takes an output's slew as the largest over every arc into it, held pins' too,
                # so they get the stated slew, not the 0 that it would extrapolate the tables to
                lines += [f"set_case_analysis {value} [get_ports {pin}]",
                          f"set_input_transition {ns(case.cell.slew)} [get_ports {pin}]"]
                if complement:
                    lines += [f"set_case_analysis {1 - value} [get_ports {complement}]",
                              f"set_input_transition {ns(case.cell.slew)} [get_ports {complement}]"]
            if case.orientation:
                lines += [f"set_input_transition {ns(edge.port_slew)} [get_ports port]",
                          "set_input_delay 0 -clock virtual [get_ports port]"]
            else:
                late = case.complement if case.leader == case.pin else case.pin
                lines += [f"set_input_transition {ns(case.slew)} [get_ports {{{case.pin} {case.complement}}}]",
                          f"set_input_delay 0 -clock virtual [get_ports {case.leader}]",
                          f"set_input_delay {ns(case.skew)} -clock virtual [get_ports {late}]"]
            for start, start_edge in queries(edge):
                lines += [f'puts "@query {number}"',
                          f"report_checks -path_delay max -{start_edge}_from [get_ports {start}] "
                          f"-{'rise' if edge.rises else 'fall'}_to [get_ports {edge.output}] "
                          "-fields {slew cap input_pins} -digits 4 -format full_clock_expanded"]
                number += 1
    lines.append('puts "@end"')
    return "\n".join(lines) + "\n"


def parse_reports(text, count):
    """The arrival of each query, in seconds: data arrival less the launching edge, or None where
    OpenSTA finds no path. A report cut short and any line that no path report holds fail."""
    reports, current, ended = {}, None, False
    for line in text.splitlines():
        if ended:
            raise BenchError(f"OpenSTA printed after its last query: {line!r}")
        if line.startswith("@query "):
            current = int(line.split()[1])
            reports[current] = []
        elif line == "@end":
            ended = True
        elif current is None:
            if line.strip():
                raise BenchError(f"OpenSTA printed before its first query: {line!r}")
        else:
            reports[current].append(line)
    if not ended:
        raise BenchError("OpenSTA's output stops before its last query")
    if sorted(reports) != list(range(count)):
        raise BenchError(f"OpenSTA answered {len(reports)} queries, not {count}")

    arrivals = []
    for number in range(count):
        path, none = None, False
        for line in reports[number]:
            if (match := STARTPOINT.fullmatch(line)):
                if path is not None:
                    raise BenchError(f"query {number}: more than one path")
                path = TimedPath(match.group(1), "")
            elif line.strip() == "No paths found." and path is None and not none:
                none = True
            elif path is not None:
                try:
                    parse_path_line(path, line)
                except TimingError as error:
                    raise BenchError(f"query {number}: {error}") from None
            elif line.strip():
                raise BenchError(f"query {number}: unparsed line of OpenSTA's report: {line!r}")
        if none:
            arrivals.append(None)
            continue
        if path is None:
            raise BenchError(f"query {number}: OpenSTA reports nothing")
        try:
            finish(path)
        except TimingError as error:
            raise BenchError(f"query {number}: {error}") from None
        arrivals.append((path.arrival - path.edge_time) * 1e-9)
    return arrivals


def timed(liberty_path, instances, edges, run_dir, sta="sta"):
    """OpenSTA's delay for every edge: the latest arrival of its queries that have a path. In a
    Liberty that times an output from one pin of a pair alone, the other pin has none."""
    if not Path(liberty_path).is_file():
        raise BenchError(f"missing Liberty {liberty_path}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    verilog = run_dir / "pair_skew.v"
    verilog.write_text(verilog_text(instances))
    script = run_dir / "pair_skew.tcl"
    script.write_text(sta_script(Path(liberty_path).resolve(), verilog.resolve(), instances, edges))
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                              cwd=run_dir, capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"OpenSTA ({sta}) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"OpenSTA did not finish within {STA_TIMEOUT_S} s") from None
    (run_dir / "pair_skew.sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"OpenSTA exit status {done.returncode}, see {run_dir / 'pair_skew.sta.log'}")
    warnings = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith(("Warning", "Error"))]
    if warnings:
        raise BenchError(f"OpenSTA: {warnings[0]}")
    arrivals = parse_reports(done.stdout, sum(len(queries(edge)) for edge in edges))
    # the script asks in the order of the instances, which need not be that of the edges
    found, at = [None] * len(edges), 0
    for number in script_order(instances, edges):
        edge = edges[number]
        count = len(queries(edge))
        timed_paths = [arrival for arrival in arrivals[at:at + count] if arrival is not None]
        if not timed_paths:
            raise BenchError(f"{edge.case.describe()}: OpenSTA finds no path to {edge.output}")
        found[number] = max(timed_paths)
        at += count
    return found


def worst(rows):
    """The row of the largest ratio of simulated to OpenSTA delay, the first of equals."""
    if not rows:
        raise BenchError("no output edge to compare")
    best = rows[0]
    for row in rows[1:]:
        if row["ratio"] > best["ratio"]:
            best = row
    return best


def compare(edges, delays):
    rows = []
    for edge, sta in zip(edges, delays, strict=True):
        if sta < SHORTEST:
            raise BenchError(f"{edge.case.describe()}: OpenSTA gives {edge.output} {sta * 1e12:.1f} ps, under the "
                             f"{SHORTEST * 1e12:g} ps above which 5 percent is the tighter bound")
        rows.append({"part": edge.case.part, "case": edge.case.describe(),
                     "output": f"{edge.output} {'rise' if edge.rises else 'fall'}", "ngspice_ps": edge.delay * 1e12,
                     "opensta_ps": sta * 1e12, "ratio": edge.delay / sta})
    return rows


def setting(extracted, corner, run_dir):
    """Header, netlist ports, supply, corner and folder: signoff's under signoff, else the
    models and DIR/<cell>.spice at a corner of the locked limits file."""
    names = [cell.name for cell in pair_cells()] + [DRIVER, KIT_DRIVER, COMPLEMENT]
    if extracted is None:
        text, _, ports, vdd, corner, run_dir = spice.signoff_setting(names)
        return text, ports, vdd, corner, run_dir
    text, _, ports, vdd = spice.extracted_setting(names, extracted, corner)
    return text, ports, vdd, corner, run_dir or REPO / "build" / "pair_skew" / corner


def workers():
    """ngspice processes at once, one thread each: the cores that this process may use."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def run(extracted=None, corner="tt", run_dir=None, liberty_path=None, ngspice="ngspice", sta="sta", only=PARTS):
    """The figures of the parts asked for (all of them under signoff), and every compared edge."""
    unknown = [part for part in only if part not in PARTS]
    if unknown or not only:
        raise BenchError(f"parts must be some of {', '.join(PARTS)}, not {', '.join(only) or 'none'}")
    cells = pair_cells()
    header, ports, vdd, corner, run_dir = setting(extracted, corner, run_dir)
    liberty_path = liberty_path or spice.library_path(spice.corner(corner))
    makers = {"inverter": inverter_cases, "skew": lambda found: skew_cases(found, spice.pair_skew()),
              "input": input_cases, "direct": lambda found: input_cases(found, buffered=False), "chain": chain_cases}
    parts = {part: makers[part](cells) for part in PARTS if part in only}
    instances = {tag: cases for found in parts.values() for tag, cases in found.items()}

    # one deck for each part, cell and driver, so that no transient carries idle instances of another
    # cell or of instances with fewer cases
    decks = []
    for part, found in parts.items():
        for cell in cells:
            for driver in dict.fromkeys(cases[0].driver for cases in found.values()):
                group = {tag: cases for tag, cases in found.items() if cases[0].cell is cell and cases[0].driver == driver}
                if group:
                    name = "_".join(word for word in (part, cell.name, driver) if word)
                    title = f"pair skew at {corner}, {part} part, {cell.name}" + (f", ports from {driver}" if driver else "")
                    decks.append((part, group, deck_text(title, header, group, ports, vdd), name))
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        runs = [pool.submit(spice.simulate, text, run_dir, name, ngspice) for _, _, text, name in decks]
        results = [future.result() for future in runs]
    edges, disturbance = [], {part: 0.0 for part in parts}
    for (part, group, _, _), (text, log) in zip(decks, results):
        more, moved = simulated(text, group, vdd, log)
        edges += more
        disturbance[part] = max(disturbance[part], moved)
    rows = compare(edges, timed(liberty_path, instances, edges, run_dir, sta))

    with open(Path(run_dir) / "pair_skew.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    worst_rows = {part: worst([row for row in rows if row["part"] == part]) for part in parts}
    figures = {f"{part}_ratio": row["ratio"] for part, row in worst_rows.items()}
    # an output that the function holds, while an unchosen pair switches within the stated skew
    if "inverter" in parts or "skew" in parts:
        figures["held_frac"] = max(disturbance.get("inverter", 0.0), disturbance.get("skew", 0.0))

    return figures, worst_rows, rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Each input pair of the library's dual-rail cells fed as the mapper feeds a primary input "
                    "(the library's buffer on one pin and an inverter from it to the other: from a ramp at the pin, and "
                    "from the kit's buffer or ramps of 50 to 250 ps at the port before the buffer), the same without the "
                    "buffer, as two ramps the rule file's pair skew apart "
                    "either way, and in chains of one cell on one pair, in "
                    "ngspice and in OpenSTA on the committed Liberty; prints the worst ratio of simulated to OpenSTA "
                    "delay of each part and the worst move of an output that must hold.")
    parser.add_argument("--extracted", type=Path, metavar="DIR",
                        help="simulate DIR/<cell>.spice instead of the netlist that signoff hands over")
    parser.add_argument("--corner", default="tt", help="a corner of the locked limits file, with --extracted")
    parser.add_argument("--liberty", type=Path, help="the Liberty to time (default: the corner's committed library)")
    parser.add_argument("--run-dir", type=Path)
    parser.add_argument("--rows", action="store_true", help="print every compared edge")
    parser.add_argument("--parts", default=",".join(PARTS), help=f"some of {','.join(PARTS)} (default: all)")
    args = parser.parse_args(argv)
    try:
        figures, worst_rows, rows = run(args.extracted, args.corner, args.run_dir, args.liberty,
                                        only=[part for part in args.parts.split(",") if part])
    except BenchError as error:
        print(f"pair_skew: {error}", file=sys.stderr)
        return 1

    for part, row in worst_rows.items():
        print(f"{part}: worst {row['case']}, {row['output']}: {row['ngspice_ps']:.1f} ps in ngspice, "
              f"{row['opensta_ps']:.1f} ps in OpenSTA", file=sys.stderr)
    if args.rows:
        for row in rows:
            print(f"# {row['part']} {row['case']} {row['output']}: {row['ngspice_ps']:.1f} / {row['opensta_ps']:.1f} ps "
                  f"= {row['ratio']:.3f}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
