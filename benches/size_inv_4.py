#!/usr/bin/env python3
"""Schematic sizing bench for ox_inv_4 against sky130_fd_sc_hd__inv_4."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent

# operating point and stimulus
VDD = 1.8
TEMP = 25
LOAD = 20e-15
SLEW = 50e-12
RISE_AT = 100e-12
FALL_AT = 1100e-12
STOP = 2100e-12
MAX_STEP = 0.5e-12

# finger widths in um
GRID = 0.01
WN_LIMITS = (0.42, 1.50)
WP_LIMITS = (0.42, 1.70)
MARGIN = 0.05

MAX_PROCESSES = 4
CELLS_PER_DECK = 8
PROBES_PER_ROUND = 15
MAX_PASSES = 6

KIT_CELL = "sky130_fd_sc_hd__inv_4"
MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Every finger is its own device with its outer source and half of the shared
# drain, as the generator draws it.
OX_SUBCKT = """\
.subckt ox_inv_4 A Y VPWR VGND VPB VNB wn=1 wp=1
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.155*wn} pd=0.31 as={0.28*wn} ps={0.56+wn}
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.155*wn} pd=0.31 as={0.28*wn} ps={0.56+wn}
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.155*wp} pd=0.31 as={0.28*wp} ps={0.56+wp}
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.155*wp} pd=0.31 as={0.28*wp} ps={0.56+wp}
CWA A VGND 0.5f
CWY Y VGND 0.5f
.ends
"""

MEASURES = ("tphl", "tplh", "fall", "rise", "charge")


class BenchError(Exception):
    pass


class Cell:
    """A device under test, whose instance text takes the nodes {a} {y} {vdd} {gnd}."""

    def __init__(self, label, instance, wn=None, wp=None):
        self.label = label
        self.instance = instance
        self.wn = wn
        self.wp = wp


def kit_cell():
    return Cell("kit", "{a} {gnd} {gnd} {vdd} {vdd} {y} " + KIT_CELL)


def ox_cell(wn_steps, wp_steps):
    wn, wp = wn_steps * GRID, wp_steps * GRID
    instance = f"{{a}} {{y}} {{vdd}} {{gnd}} {{vdd}} {{gnd}} ox_inv_4 wn={wn:.2f} wp={wp:.2f}"
    return Cell(f"ox_{wn_steps}_{wp_steps}", instance, wn, wp)


def pdk_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    models = Path(root) / MODEL_LIB
    netlist = Path(root) / KIT_NETLIST
    for path in (models, netlist):
        if not path.is_file():
            raise BenchError(f"missing PDK file {path}")
    return f'.lib "{models}" tt\n.include "{netlist}"\n\n{OX_SUBCKT}'


def picoseconds(seconds):
    return f"{seconds * 1e12:.4f}p"


def deck_text(title, header, cells):
    # The input is a straight ramp, so its 0-100 time is the 20-80 slew over 0.6.
    ramp = SLEW / 0.6
    half, low, high = (f"{fraction * VDD:g}" for fraction in (0.5, 0.2, 0.8))
    pwl = " ".join([
        "0 0", f"{picoseconds(RISE_AT)} 0", f"{picoseconds(RISE_AT + ramp)} {VDD}",
        f"{picoseconds(FALL_AT)} {VDD}", f"{picoseconds(FALL_AT + ramp)} 0",
    ])
    lines = [f"* {title}", header.rstrip(), "", f"VDD vdd 0 {VDD}", ""]

    for cell in cells:
        name = cell.label
        a, y, source = f"a_{name}", f"y_{name}", f"va_{name}"
        lines += [
            f"{source} {a} 0 PWL({pwl})",
            f"X{name} " + cell.instance.format(a=a, y=y, vdd="vdd", gnd="0"),
            f"CL_{name} {y} 0 {LOAD * 1e15:g}f",
            f".meas tran tphl_{name} trig v({a}) val={half} rise=1 targ v({y}) val={half} fall=1",
            f".meas tran tplh_{name} trig v({a}) val={half} fall=1 targ v({y}) val={half} rise=1",
            f".meas tran fall_{name} trig v({y}) val={high} fall=1 targ v({y}) val={low} fall=1",
            f".meas tran rise_{name} trig v({y}) val={low} rise=1 targ v({y}) val={high} rise=1",
            # Cin is the charge the source delivers over the whole rising edge, so it
            # includes the Miller charge of the falling output.
            f".meas tran charge_{name} integ i({source}) from=0 to={picoseconds(FALL_AT)}",
            "",
        ]

    lines += [f".temp {TEMP}", f".tran 1p {picoseconds(STOP)} 0 {picoseconds(MAX_STEP)}", ".end", ""]
    return "\n".join(lines)


def parse_log(text, cells, log_path, status):
    values = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass

    results = {}
    for cell in cells:
        raw = {}
        for measure in MEASURES:
            key = f"{measure}_{cell.label}".lower()
            if key not in values or not math.isfinite(values[key]):
                errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
                detail = f" ({errors[0]})" if errors else ""
                if status != 0:
                    detail += f", ngspice exit status {status}"
                raise BenchError(f"no result for {key} in {log_path}{detail}")
            raw[measure] = values[key]

        # The source current is negative while it charges the input.
        results[cell.label] = {
            "tphl": raw["tphl"],
            "tplh": raw["tplh"],
            "fall": raw["fall"],
            "rise": raw["rise"],
            "cin": -raw["charge"] / VDD,
        }
    return results


class Bench:
    def __init__(self, run_dir, header, ngspice="ngspice"):
        self.run_dir = Path(run_dir)
        self.header = header
        self.ngspice = ngspice
        self.results = {}
        self.decks = 0

    def run_deck(self, name, cells):
        deck = self.run_dir / f"{name}.spice"
        log = self.run_dir / f"{name}.log"
        deck.write_text(deck_text(f"ox_inv_4 sizing, {name}", self.header, cells))

        # One model thread per process, because up to four decks run at once.
        command = [self.ngspice, "-b", "-D", "num_threads=1", deck.name]
        try:
            done = subprocess.run(command, cwd=self.run_dir, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"cannot run {self.ngspice}: {error}") from None
        text = done.stdout + done.stderr
        log.write_text(text)
        return parse_log(text, cells, log, done.returncode)

    def measure(self, cells):
        unique = {cell.label: cell for cell in cells}
        pending = [cell for label, cell in unique.items() if label not in self.results]
        chunks = [pending[start:start + CELLS_PER_DECK] for start in range(0, len(pending), CELLS_PER_DECK)]
        names = []
        for _ in chunks:
            self.decks += 1
            names.append(f"deck_{self.decks:03d}")

        self.run_dir.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
            for found in pool.map(self.run_deck, names, chunks):
                self.results.update(found)
        return {label: self.results[label] for label in unique}


class Bracket:
    """Smallest grid step in (lo, hi] that passes, for a check that gets easier with width."""

    def __init__(self, limits):
        self.lo = round(limits[0] / GRID) - 1
        self.hi = round(limits[1] / GRID)
        self.hi_passes = False
        self.reachable = True

    def done(self):
        return not self.reachable or (self.hi_passes and self.hi - self.lo <= 1)

    def probes(self, count):
        if self.done():
            return []
        top = self.hi - 1 if self.hi_passes else self.hi
        span = top - self.lo
        points = min(count, span)
        return sorted({self.lo + math.ceil(span * index / points) for index in range(1, points + 1)})

    def update(self, outcomes):
        passing = [step for step, ok in outcomes.items() if ok]
        if passing:
            self.hi = min(passing)
            self.hi_passes = True
        elif not self.hi_passes:
            self.reachable = False
            return
        failing = [step for step, ok in outcomes.items() if not ok and step < self.hi]
        self.lo = max(failing + [self.lo])


def search(bench, say):
    wn = round(WN_LIMITS[1] / GRID)
    wp = round(WP_LIMITS[1] / GRID)
    kit = bench.measure([kit_cell()])["kit"]
    fall_target = (1 - MARGIN) * kit["tphl"]
    rise_target = (1 - MARGIN) * kit["tplh"]
    say(f"targets: tphl <= {fall_target * 1e12:.2f} ps, tplh <= {rise_target * 1e12:.2f} ps")

    for sweep in range(1, MAX_PASSES + 1):
        n_bracket, p_bracket = Bracket(WN_LIMITS), Bracket(WP_LIMITS)
        while not (n_bracket.done() and p_bracket.done()):
            n_cells = {step: ox_cell(step, wp) for step in n_bracket.probes(PROBES_PER_ROUND)}
            p_cells = {step: ox_cell(wn, step) for step in p_bracket.probes(PROBES_PER_ROUND)}
            results = bench.measure(list(n_cells.values()) + list(p_cells.values()))
            n_bracket.update({step: results[cell.label]["tphl"] <= fall_target for step, cell in n_cells.items()})
            p_bracket.update({step: results[cell.label]["tplh"] <= rise_target for step, cell in p_cells.items()})

        say(f"pass {sweep}: wn {n_bracket.hi * GRID:.2f} um with wp {wp * GRID:.2f}, "
            f"wp {p_bracket.hi * GRID:.2f} um with wn {wn * GRID:.2f}")
        found = (n_bracket.hi, p_bracket.hi)
        if found == (wn, wp):
            break
        wn, wp = found
    else:
        say(f"no fixed point after {MAX_PASSES} passes, keeping the last widths")

    reached = {"n": n_bracket.reachable, "p": p_bracket.reachable}
    return wn, wp, (fall_target, rise_target), reached


def table(rows):
    layout = "{:<24}{:>7}{:>7}{:>9}{:>9}{:>9}{:>9}{:>9}"
    lines = [layout.format("cell", "wn/um", "wp/um", "tphl/ps", "tplh/ps", "fall/ps", "rise/ps", "cin/fF")]
    for name, cell, figures in rows:
        widths = [f"{cell.wn:.2f}" if cell.wn else "-", f"{cell.wp:.2f}" if cell.wp else "-"]
        times = [f"{figures[key] * 1e12:.2f}" for key in ("tphl", "tplh", "fall", "rise")]
        lines.append(layout.format(name, *widths, *times, f"{figures['cin'] * 1e15:.2f}"))
    return "\n".join(lines)


def width_steps(value, limits, option):
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-9:
        raise BenchError(f"{option} {value} is not a multiple of {GRID} um")
    if not limits[0] <= value <= limits[1]:
        raise BenchError(f"{option} {value} is outside {limits[0]} to {limits[1]} um")
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size ox_inv_4 against sky130_fd_sc_hd__inv_4 (tt, 1.8 V, 25 C).")
    parser.add_argument("--wn", type=float, help="n finger width in um")
    parser.add_argument("--wp", type=float, help="p finger width in um")
    parser.add_argument("--search", action="store_true",
                        help="find the narrowest fingers that beat the kit cell's delays by 5 percent")
    parser.add_argument("--run-dir", type=Path, default=REPO / "build" / "size" / "inv_4")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    args = parser.parse_args(argv)
    given = (args.wn is not None) + (args.wp is not None)
    if (args.search and given) or (not args.search and given != 2):
        parser.error("give either --wn and --wp, or --search")

    def say(message):
        print(message, file=sys.stderr, flush=True)

    try:
        bench = Bench(args.run_dir, pdk_header(), args.ngspice)
        if args.search:
            wn, wp, targets, reached = search(bench, say)
        else:
            wn = width_steps(args.wn, WN_LIMITS, "--wn")
            wp = width_steps(args.wp, WP_LIMITS, "--wp")
        kit, ox = kit_cell(), ox_cell(wn, wp)
        results = bench.measure([kit, ox])
    except BenchError as error:
        print(f"size_inv_4: error: {error}", file=sys.stderr)
        return 1

    print(table([(KIT_CELL, kit, results[kit.label]), ("ox_inv_4", ox, results[ox.label])]))
    if args.search:
        fall_target, rise_target = targets
        if not reached["n"]:
            print(f"wn limit {WN_LIMITS[1]:.2f} um misses the tphl target of {fall_target * 1e12:.2f} ps")
        if not reached["p"]:
            print(f"wp limit {WP_LIMITS[1]:.2f} um misses the tplh target of {rise_target * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
