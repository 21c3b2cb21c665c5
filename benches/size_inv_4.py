#!/usr/bin/env python3
"""Sizing and comparison bench for ox_inv_4 against sky130_fd_sc_hd__inv_4."""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent

# corners and stimulus
Corner = namedtuple("Corner", "name vdd temp")
CORNERS = {
    "tt": Corner("tt", 1.80, 25),
    "ss": Corner("ss", 1.60, 100),
}
LOAD = 20e-15
SLEW = 50e-12
RISE_AT = 100e-12
FALL_AT = 1100e-12
STOP = 2100e-12
MAX_STEP = 0.5e-12
SETTLED = 0.01

# finger widths in um; the upper limits are the n and p rows' heights in the template
GRID = 0.01
WN_LIMITS = (0.42, 2.04)
WP_LIMITS = (0.42, 2.30)
MARGIN = 0.05

MAX_PROCESSES = 4
CELLS_PER_DECK = 8
PROBES_PER_ROUND = 15
MAX_PASSES = 6

KIT_CELL = "sky130_fd_sc_hd__inv_4"
MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
EXTRACTED_CELLS = ("ox_inv_4", KIT_CELL)
EXTRACTED_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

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

MEASURES = ("tphl", "tplh", "fall", "rise", "charge", "supply", "leaklow", "leakhigh", "endlow", "endhigh")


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


def extracted_ox_cell():
    return Cell("ox", "{a} {gnd} {gnd} {vdd} {vdd} {y} ox_inv_4")


def ox_cell(wn_steps, wp_steps):
    wn, wp = wn_steps * GRID, wp_steps * GRID
    instance = f"{{a}} {{y}} {{vdd}} {{gnd}} {{vdd}} {{gnd}} ox_inv_4 wn={wn:.2f} wp={wp:.2f}"
    return Cell(f"ox_{wn_steps}_{wp_steps}", instance, wn, wp)


def pdk_file(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_file():
        raise BenchError(f"missing PDK file {path}")
    return path


def pdk_header(corner):
    models, netlist = pdk_file(MODEL_LIB), pdk_file(KIT_NETLIST)
    return f'.lib "{models}" {corner.name}\n.include "{netlist}"\n\n{OX_SUBCKT}'


def subckt_ports(text, cell):
    # fold continuation lines first, because a long port list can wrap
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    return None


def extracted_header(corner, folder):
    netlists = []
    for cell in EXTRACTED_CELLS:
        path = (Path(folder) / f"{cell}.spice").resolve()
        if not path.is_file():
            raise BenchError(f"missing extracted netlist {path}")
        ports = subckt_ports(path.read_text(), cell)
        if ports is None:
            raise BenchError(f"{path} has no .subckt {cell}")
        if ports != EXTRACTED_PORTS:
            raise BenchError(f"{path}: {cell} ports are {' '.join(ports)}, expected {' '.join(EXTRACTED_PORTS)}")
        netlists.append(path)

    models = pdk_file(MODEL_LIB)
    return "\n".join([f'.lib "{models}" {corner.name}'] + [f'.include "{path}"' for path in netlists])


def picoseconds(seconds):
    return f"{seconds * 1e12:.4f}p"


def deck_text(title, header, cells, corner=CORNERS["tt"]):
    vdd = corner.vdd

    # The input is a straight ramp, so its 0-100 time is the 20-80 slew over 0.6.
    ramp = SLEW / 0.6
    half, low, high = (f"{fraction * vdd:g}" for fraction in (0.5, 0.2, 0.8))
    pwl = " ".join([
        "0 0", f"{picoseconds(RISE_AT)} 0", f"{picoseconds(RISE_AT + ramp)} {vdd:g}",
        f"{picoseconds(FALL_AT)} {vdd:g}", f"{picoseconds(FALL_AT + ramp)} 0",
    ])
    lines = [f"* {title}", header.rstrip(), "", f"VA a_in 0 DC 0 PWL({pwl})", ""]

    # Every cell has its own supply and a zero-volt source in series with its
    # input, so that one shared input can be swept for leakage.
    dc_measures, tran_measures = [], []
    for cell in cells:
        name = cell.label
        a, y, supply = f"a_{name}", f"y_{name}", f"vdd_{name}"
        lines += [
            f"va_{name} {a} a_in 0",
            f"vs_{name} {supply} 0 {vdd:g}",
            f"X{name} " + cell.instance.format(a=a, y=y, vdd=supply, gnd="0"),
            f"CL_{name} {y} 0 {LOAD * 1e15:g}f",
            "",
        ]
        dc_measures += [
            f"meas dc leaklow_{name} find i(vs_{name}) at=0",
            f"meas dc leakhigh_{name} find i(vs_{name}) at={vdd:g}",
        ]
        tran_measures += [
            f"meas tran tphl_{name} trig v({a}) val={half} rise=1 targ v({y}) val={half} fall=1",
            f"meas tran tplh_{name} trig v({a}) val={half} fall=1 targ v({y}) val={half} rise=1",
            f"meas tran fall_{name} trig v({y}) val={high} fall=1 targ v({y}) val={low} fall=1",
            f"meas tran rise_{name} trig v({y}) val={low} rise=1 targ v({y}) val={high} rise=1",
            f"meas tran charge_{name} integ i(va_{name}) from=0 to={picoseconds(FALL_AT)}",
            f"meas tran supply_{name} integ i(vs_{name}) from=0 to={picoseconds(STOP)}",
            f"meas tran endlow_{name} find v({y}) at={picoseconds(FALL_AT)}",
            f"meas tran endhigh_{name} find v({y}) at={picoseconds(STOP)}",
        ]

    # Measures of two analyses in one batch run only print from a control block.
    lines += [
        f".temp {corner.temp}",
        "",
        ".control",
        f"dc VA 0 {vdd:g} {vdd:g}",
        *dc_measures,
        f"tran 1p {picoseconds(STOP)} 0 {picoseconds(MAX_STEP)}",
        *tran_measures,
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse_log(text, cells, log_path, status, corner=CORNERS["tt"]):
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

        # Energy from a cycle that has not settled is wrong but looks plausible.
        vdd = corner.vdd
        if raw["endlow"] > SETTLED * vdd or raw["endhigh"] < (1 - SETTLED) * vdd:
            raise BenchError(
                f"output of {cell.label} has not settled before the next input edge "
                f"({raw['endlow']:.3f} V and {raw['endhigh']:.3f} V) in {log_path}")

        # Source currents are negative while they deliver charge. Cin is the
        # charge over the whole rising input, so it includes the Miller charge of
        # the falling output.
        leak_low, leak_high = -raw["leaklow"], -raw["leakhigh"]

        # The supply integral covers one full cycle from a settled start, so
        # what is left after the load's C*VDD^2 and the static leakage is the
        # cell's internal energy.
        high_time = FALL_AT - RISE_AT
        leakage = vdd * (leak_low * (STOP - high_time) + leak_high * high_time)
        internal = -vdd * raw["supply"] - LOAD * vdd ** 2 - leakage

        results[cell.label] = {
            "tphl": raw["tphl"],
            "tplh": raw["tplh"],
            "fall": raw["fall"],
            "rise": raw["rise"],
            "cin": -raw["charge"] / vdd,
            "energy_fj": internal * 1e15,
            "leak_low_na": leak_low * 1e9,
            "leak_high_na": leak_high * 1e9,
        }
    return results


class Bench:
    def __init__(self, run_dir, header, ngspice="ngspice", corner=CORNERS["tt"]):
        self.run_dir = Path(run_dir)
        self.header = header
        self.ngspice = ngspice
        self.corner = corner
        self.results = {}
        self.decks = 0

    def run_deck(self, name, cells):
        deck = self.run_dir / f"{name}.spice"
        log = self.run_dir / f"{name}.log"
        deck.write_text(deck_text(f"ox_inv_4 bench, {self.corner.name}, {name}", self.header, cells, self.corner))

        # One model thread per process, because up to four decks run at once.
        command = [self.ngspice, "-b", "-D", "num_threads=1", deck.name]
        try:
            done = subprocess.run(command, cwd=self.run_dir, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"cannot run {self.ngspice}: {error}") from None
        text = done.stdout + done.stderr
        log.write_text(text)
        return parse_log(text, cells, log, done.returncode, self.corner)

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
    layout = "{:<24}{:>7}{:>7}{:>9}{:>9}{:>9}{:>9}{:>8}{:>11}{:>12}{:>12}"
    lines = [layout.format("cell", "wn/um", "wp/um", "tphl/ps", "tplh/ps", "fall/ps", "rise/ps", "cin/fF",
                           "energy/fJ", "leak_lo/nA", "leak_hi/nA")]
    for name, cell, figures in rows:
        widths = [f"{cell.wn:.2f}" if cell.wn else "-", f"{cell.wp:.2f}" if cell.wp else "-"]
        times = [f"{figures[key] * 1e12:.2f}" for key in ("tphl", "tplh", "fall", "rise")]
        power = [f"{figures[key]:.3g}" for key in ("energy_fj", "leak_low_na", "leak_high_na")]
        lines.append(layout.format(name, *widths, *times, f"{figures['cin'] * 1e15:.2f}", *power))
    return "\n".join(lines)


def ratios(ox, kit):
    parts = [f"{key} {ox[key] / kit[key]:.3f}" for key in ("tphl", "tplh", "fall", "rise")]
    return "ox_inv_4 / kit: " + ", ".join(parts)


def width_steps(value, limits, option):
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-9:
        raise BenchError(f"{option} {value} is not a multiple of {GRID} um")
    if not limits[0] <= value <= limits[1]:
        raise BenchError(f"{option} {value} is outside {limits[0]} to {limits[1]} um")
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Size ox_inv_4 against sky130_fd_sc_hd__inv_4, or compare the two extracted cells.")
    parser.add_argument("--wn", type=float, help="n finger width in um")
    parser.add_argument("--wp", type=float, help="p finger width in um")
    parser.add_argument("--search", action="store_true",
                        help="find the narrowest fingers that beat the kit cell's delays by 5 percent")
    parser.add_argument("--extracted", type=Path, metavar="DIR",
                        help="simulate DIR/ox_inv_4.spice and DIR/sky130_fd_sc_hd__inv_4.spice instead of schematics")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt",
                        help="tt is 1.80 V and 25 C, ss is 1.60 V and 100 C")
    parser.add_argument("--run-dir", type=Path, default=REPO / "build" / "size" / "inv_4")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    args = parser.parse_args(argv)
    given = (args.wn is not None) + (args.wp is not None)
    if args.extracted is not None:
        if args.search or given:
            parser.error("--extracted takes its widths from the netlists, so give no --wn, --wp or --search")
    elif (args.search and given) or (not args.search and given != 2):
        parser.error("give either --wn and --wp, or --search")
    corner = CORNERS[args.corner]

    def say(message):
        print(message, file=sys.stderr, flush=True)

    try:
        if args.extracted is not None:
            bench = Bench(args.run_dir, extracted_header(corner, args.extracted), args.ngspice, corner)
            kit, ox = kit_cell(), extracted_ox_cell()
        else:
            bench = Bench(args.run_dir, pdk_header(corner), args.ngspice, corner)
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

    mode = "extracted" if args.extracted is not None else "schematic"
    print(f"{mode}, {corner.name} {corner.vdd:.2f} V {corner.temp} C, "
          f"{LOAD * 1e15:g} fF load, {SLEW * 1e12:g} ps input slew")
    print(table([(KIT_CELL, kit, results[kit.label]), ("ox_inv_4", ox, results[ox.label])]))
    print(ratios(results[ox.label], results[kit.label]))
    if args.search:
        fall_target, rise_target = targets
        if not reached["n"]:
            print(f"wn limit {WN_LIMITS[1]:.2f} um misses the tphl target of {fall_target * 1e12:.2f} ps")
        if not reached["p"]:
            print(f"wp limit {WP_LIMITS[1]:.2f} um misses the tplh target of {rise_target * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
