"""Worst path of each part of a routed ox_qual block at tt, and its cells, from OpenSTA."""

# python3 scripts/block_timing.py kit|ours [--netlist V] [--spef SPEF] [--liberty LIB] [--sdc SDC] [--paths]

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from spice import KIT_LIBERTY  # noqa: E402

SDC = ROOT / "blocks" / "ox_qual" / "constraint.sdc"

# the parts, each by its output ports
PARTS = {
    "pla": ["YS1", "YS2", "YS3", "F1", "F2"],
    "shifter": [f"SO[{bit}]" for bit in range(4)],
    "decoder": [f"WL[{bit}]" for bit in range(8)],
}

# Each block is read from the run folder of its flow. Our block's folder is where it is expected
# to be run on platform/ox130, and moves with it.
BLOCKS = {
    "kit": {"top": "ox_qual_kit", "results": "build/kit_block/results/sky130hd/ox_qual_kit/base"},
    "ours": {"top": "ox_qual_logic", "results": "build/block/results/ox130/ox_qual/base"},
}

TIMEOUT_S = 300
NUMBER = r"-?\d+\.\d+"


class TimingError(Exception):
    pass


@dataclass
class Point:
    pin: str
    cell: str
    edge: str
    cap: float | None
    slew: float
    delay: float
    time: float


@dataclass
class TimedPath:
    startpoint: str
    endpoint: str
    launch: str = ""
    edge_time: float | None = None
    input_delay: float = 0.0
    arrival: float | None = None
    required: float | None = None
    slack: float | None = None
    points: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    @property
    def delay(self):
        """Data arrival less the launching edge and any input delay, in ns."""
        return self.arrival - self.edge_time - self.input_delay


@dataclass
class Report:
    outputs: list
    clocks: list
    cells: dict
    paths: dict

    def worst(self, part):
        found = self.paths[part]
        if not found:
            raise TimingError(f"no timed path ends at the {part}'s outputs")
        return max(found, key=lambda path: path.delay)

    @property
    def area(self):
        return sum(count * area for count, area in self.cells.values())

    @property
    def count(self):
        return sum(count for count, _ in self.cells.values())


def tcl_list(names):
    return "{" + " ".join(names) + "}"


def script(netlist, spef, liberty, sdc, top):
    """The OpenSTA commands. Each section starts with a line beginning @, which the parser follows."""
    lines = [
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {top}",
        f"read_sdc {{{sdc}}}",
        f"read_spef {{{spef}}}",
        "set_propagated_clock [all_clocks]",
        'puts "@annotation"',
        "report_parasitic_annotation -report_unannotated",
        # a DCVSL cell's unused rail drives a net with nothing on it, which has no parasitics
        'puts "@floating"',
        'foreach pin [get_pins -hierarchical -filter "direction == output"] {',
        '  set net [get_nets -quiet -of_objects $pin]',
        '  if {$net eq "" || ([llength [get_pins -quiet -of_objects $net]] == 1 && [llength [get_ports -quiet -of_objects $net]] == 0)} {',
        '    puts "@floating_pin [get_full_name $pin]"',
        "  }",
        "}",
        'foreach clock [all_clocks] { puts "@clock [get_name $clock]" }',
        'foreach port [all_outputs] { puts "@output [get_full_name $port]" }',
        "set counts [dict create]",
        'foreach cell [get_cells -hierarchical -filter "is_hierarchical == 0" *] { dict incr counts [get_property $cell ref_name] }',
        "dict for {ref count} $counts {",
        '  puts "@cell $ref $count [get_property [lindex [get_lib_cells */$ref] 0] area]"',
        "}",
    ]
    # One launching edge per query, so the worst slack at an endpoint is its longest path.
    for part, ports in PARTS.items():
        for launch in ("rise", "fall"):
            lines += [
                f'puts "@paths {part} {launch}"',
                f"report_checks -path_delay max -{launch}_from [all_clocks] -to [get_ports {tcl_list(ports)}]"
                f" -group_path_count {len(ports)} -endpoint_path_count 1"
                " -fields {slew cap input_pins} -digits 4 -format full_clock_expanded",
            ]
    lines.append('puts "@end"')
    return "\n".join(lines) + "\n"


# lines of a path report
STARTPOINT = re.compile(r"Startpoint: (\S+) \((.*)\)")
ENDPOINT = re.compile(r"Endpoint: (\S+) \((.*)\)")
# an ideal clock has a slew column too
CLOCK_EDGE = re.compile(rf"\s*(?:{NUMBER}\s+)?({NUMBER})\s+({NUMBER})\s+clock (\S+) \((rise|fall) edge\)")
CLOCK_LINE = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s+(clock source latency|clock network delay \((propagated|ideal)\)"
                        r"|clock reconvergence pessimism|output external delay)")
INPUT_DELAY = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s+([\^v])\s+input external delay")
POINT = re.compile(rf"\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\(([^()]+)\)")
ARRIVAL = re.compile(rf"\s*({NUMBER})\s+data arrival time")
REQUIRED = re.compile(rf"\s*({NUMBER})\s+data required time")
SLACK = re.compile(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)")
HEADER = re.compile(r"\s*Cap\s+Slew\s+Delay\s+Time\s+Description")


def parse_path_line(path, line):
    """Adds one line of a path report to path, or raises on a line it does not know. Points and
    edges after the data arrival belong to the capturing clock and are not kept."""
    stripped = line.strip()
    launching = path.arrival is None
    if (match := ENDPOINT.fullmatch(line)):
        path.endpoint = match.group(1)
    elif stripped.startswith("Path Group: ") or stripped == "Path Type: max" or HEADER.fullmatch(line) \
            or re.fullmatch(r"-+", stripped) or not stripped or CLOCK_LINE.fullmatch(line):
        pass
    elif (match := CLOCK_EDGE.fullmatch(line)):
        if launching:
            path.edge_time, path.launch = float(match.group(2)), match.group(4)
    elif (match := INPUT_DELAY.fullmatch(line)):
        path.input_delay = float(match.group(1))
    elif (match := POINT.fullmatch(line)):
        if launching:
            cap = float(match.group(1)) if match.group(1) is not None else None
            path.points.append(Point(match.group(6), match.group(7), match.group(5), cap, float(match.group(2)),
                                     float(match.group(3)), float(match.group(4))))
    elif (match := ARRIVAL.fullmatch(line)):
        value = float(match.group(1))
        if launching:
            path.arrival = value
        elif not math.isclose(-value, path.arrival, abs_tol=1e-4):
            # the summary repeats the arrival negated
            raise TimingError(f"path to {path.endpoint}: arrival {value} in the summary, {path.arrival} above it")
    elif (match := REQUIRED.fullmatch(line)):
        value = float(match.group(1))
        if path.required is not None and not math.isclose(value, path.required, abs_tol=1e-4):
            raise TimingError(f"path to {path.endpoint}: required time {value} in the summary, {path.required} above it")
        path.required = value
    elif (match := SLACK.fullmatch(line)):
        path.slack = float(match.group(1))
    else:
        raise TimingError(f"unparsed line of OpenSTA's report: {line!r}")
    path.lines.append(line)


def finish(path):
    missing = [name for name in ("edge_time", "arrival", "required", "slack") if getattr(path, name) is None]
    if missing or not path.endpoint or not path.points:
        raise TimingError(f"path from {path.startpoint}: its report lacks {', '.join(missing) or 'its points'}")
    return path


def parse(text):
    """The Report of OpenSTA's output for script(). Every line must be one that it expects."""
    outputs, clocks, cells = [], [], {}
    paths = {part: [] for part in PARTS}
    annotation = {}
    listed = {"unannotated": [], "partially unannotated": []}
    floating, kind = set(), None
    section, part, path, ended = None, None, None, False

    for line in text.splitlines():
        if ended:
            raise TimingError(f"OpenSTA printed after its last section: {line!r}")
        if line.startswith("@"):
            if path is not None:
                paths[part].append(finish(path))
                path = None
            words = line.split()
            if words == ["@annotation"]:
                section = "annotation"
            elif words == ["@floating"]:
                section = "floating"
            elif len(words) == 2 and words[0] == "@floating_pin":
                floating.add(words[1])
            elif len(words) == 2 and words[0] == "@clock":
                clocks.append(words[1])
            elif len(words) == 2 and words[0] == "@output":
                outputs.append(words[1])
            elif len(words) == 4 and words[0] == "@cell":
                try:
                    count, area = int(words[2]), float(words[3])
                except ValueError:
                    raise TimingError(f"garbled cell line: {line!r}") from None
                if count <= 0 or not area > 0:
                    raise TimingError(f"{words[1]}: {count} instances of {area:g} um^2 each")
                cells[words[1]] = (count, area)
            elif len(words) == 3 and words[0] == "@paths" and words[1] in PARTS and words[2] in ("rise", "fall"):
                section, part = "paths", words[1]
            elif words == ["@end"]:
                ended = True
            else:
                raise TimingError(f"unparsed line of OpenSTA's output: {line!r}")
            continue

        if section == "annotation":
            match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line.strip())
            if match:
                kind = match.group(2)
                annotation[kind] = int(match.group(1))
            elif line.startswith(" ") and line.strip() and kind is not None:
                listed[kind].append(line.strip())
            elif line.strip():
                raise TimingError(f"unparsed line of the parasitic annotation: {line!r}")
        elif section == "floating":
            if line.strip():
                raise TimingError(f"unparsed line of the floating outputs: {line!r}")
        elif section == "paths":
            if (match := STARTPOINT.fullmatch(line)):
                if path is not None:
                    paths[part].append(finish(path))
                path = TimedPath(match.group(1), "")
                path.lines.append(line)
            elif line.strip() == "No paths found.":
                if path is not None:
                    raise TimingError("'No paths found.' inside a path report")
            elif path is not None:
                parse_path_line(path, line)
            elif line.strip():
                raise TimingError(f"unparsed line of OpenSTA's report: {line!r}")
        else:
            raise TimingError(f"unparsed line of OpenSTA's output: {line!r}")

    if not ended:
        raise TimingError("OpenSTA's output stops before its last section")
    if set(annotation) != {"unannotated", "partially unannotated"}:
        raise TimingError("OpenSTA's output lacks the parasitic annotation counts")
    if any(len(names) != annotation.get(kind, 0) for kind, names in listed.items()):
        raise TimingError("OpenSTA's list of unannotated drivers does not match its counts")
    missing = [name for name in listed["unannotated"] if name not in floating]
    if missing or listed["partially unannotated"]:
        raise TimingError(f"{len(missing)} drivers without parasitics and "
                          f"{len(listed['partially unannotated'])} only partly annotated: the SPEF does not fit the netlist")
    if len(clocks) != 1:
        raise TimingError(f"{len(clocks)} clocks in the constraints, not one")
    expected = sorted(port for ports in PARTS.values() for port in ports)
    if sorted(outputs) != expected:
        raise TimingError(f"the block's outputs {sorted(outputs)} are not those of the parts {expected}")
    if not cells:
        raise TimingError("the netlist holds no cell")
    return Report(outputs, clocks, cells, paths)


def run(netlist, spef, liberty, sdc, top):
    """Runs OpenSTA on one routed block and returns its Report."""
    for label, path in (("netlist", netlist), ("SPEF", spef), ("Liberty", liberty), ("constraints", sdc)):
        if not Path(path).is_file():
            raise TimingError(f"the {label} {path} is missing")
    with tempfile.TemporaryDirectory() as folder:
        commands = Path(folder) / "block_timing.tcl"
        commands.write_text(script(*(Path(name).resolve() for name in (netlist, spef, liberty, sdc)), top))
        try:
            done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(commands)],
                                  cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
        except FileNotFoundError:
            raise TimingError("OpenSTA (sta) is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise TimingError(f"OpenSTA did not finish in {TIMEOUT_S} s") from None
    if done.returncode != 0 or done.stderr.strip():
        raise TimingError(f"OpenSTA failed (exit {done.returncode}): {(done.stderr or done.stdout).strip()[-2000:]}")
    return parse(done.stdout)


def block_files(block, root=ROOT):
    """(netlist, SPEF, Liberty, top) of the kit's block or ours, from its run folder."""
    preset = BLOCKS[block]
    results = root / preset["results"]
    if block == "kit":
        if not os.environ.get("PDK_ROOT"):
            raise TimingError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
        liberty = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY
    else:
        liberty = root / "lib" / "oxcade__tt_025C_1v80.lib"
    return results / "6_final.v", results / "6_final.spef", liberty, preset["top"]


def figures(report):
    """(name, value) of every figure, delays in ps and area in um^2."""
    worst = {part: report.worst(part) for part in PARTS}
    found = [(f"{part}_ps", path.delay * 1000) for part, path in worst.items()]
    found.append(("block_ps", max(path.delay for path in worst.values()) * 1000))
    found.append(("cell_area_um2", report.area))
    found.append(("cell_count", report.count))
    found += [(f"count_{ref}", count) for ref, (count, _) in sorted(report.cells.items())]
    return found


def describe(path):
    first, last = path.points[0], path.points[-1]
    return (f"{first.pin} {'rising' if first.edge == '^' else 'falling'} to {last.pin} "
            f"{'rising' if last.edge == '^' else 'falling'}, launched by the clock's {path.launch} edge, "
            f"{path.delay * 1000:.1f} ps through {sum(1 for point in path.points if '/' in point.pin) // 2} cells")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", choices=sorted(BLOCKS))
    parser.add_argument("--netlist")
    parser.add_argument("--spef")
    parser.add_argument("--liberty")
    parser.add_argument("--sdc", default=str(SDC))
    parser.add_argument("--top")
    parser.add_argument("--paths", action="store_true", help="print each part's worst path as comments")
    options = parser.parse_args(argv)

    try:
        netlist, spef, liberty, top = block_files(options.block)
        report = run(options.netlist or netlist, options.spef or spef, options.liberty or liberty,
                     options.sdc, options.top or top)
        found = figures(report)
    except TimingError as error:
        print(f"block_timing: {error}", file=sys.stderr)
        return 1

    for part in PARTS:
        path = report.worst(part)
        print(f"# {part}: {describe(path)}")
        if options.paths:
            for line in path.lines:
                print(f"#   {line}")
    for name, value in found:
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
