#!/usr/bin/env python3
"""First schematic sizing of ox_buf_8 and ox_dcvsxor2_2 against the nearest kit cells."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent

VDD = 1.8
TEMP = 25
SLEW = 50e-12
WIRE = 0.5e-15
FIRST_EDGE = 200e-12
SPACING = 1500e-12
MAX_STEP = 0.5e-12
SETTLED = 0.1

MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


class BenchError(Exception):
    pass


# Fingers are parallel devices (m), because the kit's binned models refuse some widths given
# with nf. Each cell: its ports, its input pairs (a pair's second pin carries the complement), its
# outputs as functions of the true inputs, the stated load, the nearest kit cell and its pins,
# the order in which the inputs toggle, and its schematic with width parameters.
CELLS = {
    "ox_buf_8": {
        "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
        "inputs": {"A": None},
        "outputs": {"X": lambda v: v["A"]},
        "load": 40e-15,
        "kit": "sky130_fd_sc_hd__buf_8",
        "kit_ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
        "kit_outputs": {"X": lambda v: v["A"]},
        "toggles": ["A", "A"],
        "subckt": f"""\
.subckt ox_buf_8 A VGND VNB VPB VPWR X n1=1 p1=1 f1=2 n2=1 p2=1 f2=4
XN1 N A VGND VNB {NFET} w={{n1}} l=0.15 m={{f1}}
XP1 N A VPWR VPB {PFET} w={{p1}} l=0.15 m={{f1}}
XN2 X N VGND VNB {NFET} w={{n2}} l=0.15 m={{f2}}
XP2 X N VPWR VPB {PFET} w={{p2}} l=0.15 m={{f2}}
CWN N VGND {WIRE * 1e15:g}f
CWX X VGND {WIRE * 1e15:g}f
.ends
""",
    },
    "ox_dcvsxor2_2": {
        "ports": ["A", "AN", "B", "BN", "Q", "QN", "VGND", "VNB", "VPB", "VPWR"],
        "inputs": {"A": "AN", "B": "BN"},
        "outputs": {"Q": lambda v: v["A"] ^ v["B"], "QN": lambda v: 1 - (v["A"] ^ v["B"])},
        "load": 10e-15,
        "kit": "sky130_fd_sc_hd__xor2_2",
        "kit_ports": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"],
        "kit_outputs": {"X": lambda v: v["A"] ^ v["B"]},
        # every pair in both directions with the other pair at 0 and at 1
        "toggles": ["A", "B", "A", "B", "B", "A", "B", "A"],
        "subckt": f"""\
.subckt ox_dcvsxor2_2 A AN B BN Q QN VGND VNB VPB VPWR top=1 bottom=1 load=1 ni=1 pi=1
XN1 R1 A NBN VNB {NFET} w={{top}} l=0.15
XN2 R1 AN NB VNB {NFET} w={{top}} l=0.15
XN3 R2 A NB VNB {NFET} w={{top}} l=0.15
XN4 R2 AN NBN VNB {NFET} w={{top}} l=0.15
XN5 NB B VGND VNB {NFET} w={{bottom}} l=0.15
XN6 NBN BN VGND VNB {NFET} w={{bottom}} l=0.15
XP1 R1 R2 VPWR VPB {PFET} w={{load}} l=0.15
XP2 R2 R1 VPWR VPB {PFET} w={{load}} l=0.15
XN7 Q R1 VGND VNB {NFET} w={{ni}} l=0.15
XP3 Q R1 VPWR VPB {PFET} w={{pi}} l=0.15
XN8 QN R2 VGND VNB {NFET} w={{ni}} l=0.15
XP4 QN R2 VPWR VPB {PFET} w={{pi}} l=0.15
CWR1 R1 VGND {WIRE * 1e15:g}f
CWR2 R2 VGND {WIRE * 1e15:g}f
CWNB NB VGND {WIRE * 1e15:g}f
CWNBN NBN VGND {WIRE * 1e15:g}f
CWQ Q VGND {WIRE * 1e15:g}f
CWQN QN VGND {WIRE * 1e15:g}f
.ends
""",
    },
}

# Widths studied, in um per finger; each cell's list is run in one ngspice process
STUDY = {
    "ox_buf_8": [
        {"n1": 0.65, "p1": 1.0, "f1": 2, "n2": 0.65, "p2": 1.0, "f2": 8},
        {"n1": 0.84, "p1": 1.26, "f1": 2, "n2": 1.0, "p2": 1.5, "f2": 4},
        {"n1": 0.84, "p1": 1.26, "f1": 2, "n2": 1.3, "p2": 2.0, "f2": 4},
        {"n1": 1.0, "p1": 1.5, "f1": 2, "n2": 1.3, "p2": 2.0, "f2": 4},
        {"n1": 1.0, "p1": 1.5, "f1": 2, "n2": 1.5, "p2": 2.2, "f2": 4},
    ],
    "ox_dcvsxor2_2": [
        {"top": 1.0, "bottom": 1.5, "load": 0.5, "ni": 0.84, "pi": 1.26},
        {"top": 2.0, "bottom": 2.0, "load": 1.5, "ni": 0.84, "pi": 1.26},
        {"top": 2.0, "bottom": 2.0, "load": 1.5, "ni": 1.3, "pi": 0.84},
        {"top": 3.0, "bottom": 3.0, "load": 2.0, "ni": 1.6, "pi": 0.84},
    ],
}


def edges(cell):
    """The input events: (pin toggled, start time, values after it), from all inputs low."""
    values = {pin: 0 for pin in cell["inputs"]}
    out = []
    for index, pin in enumerate(cell["toggles"]):
        values = dict(values)
        values[pin] = 1 - values[pin]
        out.append((pin, FIRST_EDGE + index * SPACING, values))
    return out


def ramp():
    """A straight ramp's full swing time for the 20 to 80 percent slew."""
    return SLEW / 0.6


def pwl(pin_events, start_level):
    level = start_level
    points = [(0.0, level)]
    for start in pin_events:
        points.append((start, level))
        level = VDD - level
        points.append((start + ramp(), level))
    return " ".join(f"{time * 1e12:.4f}p {value:g}" for time, value in points)


def stop_time(cell):
    return FIRST_EDGE + len(cell["toggles"]) * SPACING


def instance_lines(tag, cell, ports, subckt_name, params, outputs, load):
    """Sources, the cell and its loads; every input pin has its own source for its charge."""
    events = edges(cell)
    lines = [f"VS_{tag} vdd_{tag} 0 {VDD:g}"]
    nodes = {"VGND": "0", "VNB": "0", "VPB": f"vdd_{tag}", "VPWR": f"vdd_{tag}"}
    for pin, complement in cell["inputs"].items():
        times = [start for toggled, start, _ in events if toggled == pin]
        for name, start_level in [(pin, 0.0), (complement, VDD)]:
            if name is None or name not in ports:
                continue
            lines.append(f"V{name}_{tag} {name.lower()}_{tag} 0 PWL({pwl(times, start_level)})")
            nodes[name] = f"{name.lower()}_{tag}"
    for output in outputs:
        nodes[output] = f"{output.lower()}_{tag}"
        lines.append(f"CL{output}_{tag} {output.lower()}_{tag} 0 {load * 1e15:g}f")
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise BenchError(f"{subckt_name}: no node for ports {' '.join(missing)}")
    settings = " ".join(f"{key}={value:g}" for key, value in params.items())
    lines.append(f"X{tag} {' '.join(nodes[port] for port in ports)} {subckt_name} {settings}".rstrip())
    return lines


def measures(tag, cell, outputs, ports):
    """Delay of every output edge after every input event, its settled level, and the charge
    each input pin draws while it rises."""
    half = VDD / 2
    events = edges(cell)
    lines = []
    previous = {pin: 0 for pin in cell["inputs"]}
    for number, (pin, start, values) in enumerate(events, 1):
        middle = start + ramp() / 2
        end = start + SPACING - 10e-12
        for output, function in outputs.items():
            before, after = function(previous), function(values)
            if before == after:
                continue
            edge = "rise" if after else "fall"
            lines.append(
                f"meas tran d_{tag}_{output.lower()}_{number} trig at={middle * 1e12:.4f}p "
                f"targ v({output.lower()}_{tag}) val={half:g} {edge}=1 td={start * 1e12:.4f}p")
            lines.append(f"meas tran l_{tag}_{output.lower()}_{number} find v({output.lower()}_{tag}) at={end * 1e12:.4f}p")
        complement = cell["inputs"][pin]
        rising = pin if values[pin] else complement
        if rising in ports:
            lines.append(
                f"meas tran q_{tag}_{rising.lower()}_{number} integ i(V{rising}_{tag}) "
                f"from={start * 1e12:.4f}p to={(start + SPACING / 2) * 1e12:.4f}p")
        previous = values
    return lines


def deck_text(name, header, candidates, kit=True):
    cell = CELLS[name]
    lines = [f"* first sizing of {name}, tt, {cell['load'] * 1e15:g} fF, {SLEW * 1e12:g} ps", header.rstrip(), cell["subckt"]]
    controls = []
    for index, params in enumerate(candidates):
        tag = f"c{index}"
        lines += instance_lines(tag, cell, cell["ports"], name, params, cell["outputs"], cell["load"])
        controls += measures(tag, cell, cell["outputs"], cell["ports"])
    if kit:
        lines += instance_lines("kit", cell, cell["kit_ports"], cell["kit"], {}, cell["kit_outputs"], cell["load"])
        controls += measures("kit", cell, cell["kit_outputs"], cell["kit_ports"])
    lines += [
        f".temp {TEMP}",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop_time(cell) * 1e12:.4f}p 0 {MAX_STEP * 1e12:g}p",
        *controls,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse_values(text):
    values = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return values


def worst(arcs):
    """The slowest arc, as (name, delay)."""
    if not arcs:
        raise BenchError("no arcs to compare")
    name = max(arcs, key=lambda key: (arcs[key], key))
    return name, arcs[name]


def results(text, name, tag, outputs, ports, log):
    """Arcs, the worst of them and each input pin's capacitance for one instance."""
    cell = CELLS[name]
    values = parse_values(text)

    def value(key):
        key = key.lower()
        if key not in values or not math.isfinite(values[key]):
            raise BenchError(f"no result for {key} in {log}")
        return values[key]

    arcs, charges = {}, {}
    previous = {pin: 0 for pin in cell["inputs"]}
    for number, (pin, _, now) in enumerate(edges(cell), 1):
        for output, function in outputs.items():
            before, after = function(previous), function(now)
            if before == after:
                continue
            level = value(f"l_{tag}_{output}_{number}")
            if abs(level - after * VDD) > SETTLED * VDD:
                raise BenchError(f"{tag}: {output} after event {number} settles at {level:.3f} V, not {after * VDD:g} V, in {log}")
            sense = "rise" if after else "fall"
            side = ",".join(f"{other}={now[other]}" for other in cell["inputs"] if other != pin)
            arc = f"{pin}{'+' if now[pin] else '-'}{'(' + side + ')' if side else ''} {output} {sense}"
            arcs[arc] = value(f"d_{tag}_{output}_{number}")
        complement = cell["inputs"][pin]
        rising = pin if now[pin] else complement
        if rising in ports:
            charge = -value(f"q_{tag}_{rising}_{number}")
            charges.setdefault(rising, []).append(charge)
        previous = now
    name_of_worst, delay = worst(arcs)
    capacitance = {pin: max(found) / VDD for pin, found in charges.items()}
    return {"arcs": arcs, "worst": name_of_worst, "delay": delay, "cin": capacitance}


def pdk_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    paths = [Path(root) / MODEL_LIB, Path(root) / KIT_NETLIST]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"missing PDK file {path}")
    return f'.lib "{paths[0]}" tt\n.include "{paths[1]}"\n'


def run(name, candidates, run_dir, header, ngspice="ngspice", kit=True):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.spice"
    log = run_dir / f"{name}.log"
    deck.write_text(deck_text(name, header, candidates, kit))
    try:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {ngspice}: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exit status {done.returncode}, see {log}")
    cell = CELLS[name]
    found = [results(text, name, f"c{index}", cell["outputs"], cell["ports"], log) for index in range(len(candidates))]
    kit_result = results(text, name, "kit", cell["kit_outputs"], cell["kit_ports"], log) if kit else None
    return found, kit_result


def main(argv=None):
    parser = argparse.ArgumentParser(description="First schematic sizing at tt against the nearest kit cell.")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--run-dir", type=Path, default=None)
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--arcs", action="store_true", help="print every arc")
    args = parser.parse_args(argv)
    run_dir = args.run_dir or REPO / "build" / "size" / "first" / args.cell
    try:
        found, kit = run(args.cell, STUDY[args.cell], run_dir, pdk_header(), args.ngspice)
    except BenchError as error:
        print(f"first_sizing: {error}", file=sys.stderr)
        return 1

    print(f"{CELLS[args.cell]['kit']}: worst arc {kit['delay'] * 1e12:.1f} ps ({kit['worst']}), "
          + ", ".join(f"C({pin}) {value * 1e15:.2f} fF" for pin, value in sorted(kit["cin"].items())))
    for params, figures in zip(STUDY[args.cell], found):
        widths = " ".join(f"{key}={value:g}" for key, value in params.items())
        caps = ", ".join(f"C({pin}) {value * 1e15:.2f} fF" for pin, value in sorted(figures["cin"].items()))
        print(f"{widths}: worst arc {figures['delay'] * 1e12:.1f} ps ({figures['worst']}), {caps}")
        if args.arcs:
            for arc, delay in sorted(figures["arcs"].items()):
                print(f"    {arc}: {delay * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
