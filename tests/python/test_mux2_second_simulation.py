"""ox_dcvsmux2_2's tt Liberty and swing figure against hand-written decks on its extracted netlist."""

import re
import shutil
from pathlib import Path

import pytest

import liberty
import spice

ROOT = Path(__file__).resolve().parents[2]
CELL = "ox_dcvsmux2_2"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
TT_LIB = ROOT / "lib" / "oxcade__tt_025C_1v80.lib"
SLEW = 50e-12
LOAD = 10e-15
RAMP = SLEW / 0.6
EDGE = 100e-12
STOP = 2.5e-9

# A0 A1 S and their complements, in the port order of the CDL
PORTS = "A0 A0N A1 A1N S SN Q QN VGND VNB VPB VPWR"


def needs(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not NETLIST.is_file():
        pytest.fail(f"no extracted netlist {NETLIST}; run make first")
    if not TT_LIB.is_file():
        pytest.fail(f"missing {TT_LIB}")


def source(pin, start, end, vdd):
    """A pin held at start, or ramped from start to end at EDGE, and its complement the other way."""
    level = lambda value: vdd if value else 0
    if start == end:
        return [f"v{pin.lower()} {pin} 0 {level(start)}", f"v{pin.lower()}n {pin}N 0 {level(not start)}"]
    ramp = f"{EDGE * 1e12:.3f}p {level(start)} {(EDGE + RAMP) * 1e12:.3f}p {level(end)}"
    ramp_n = f"{EDGE * 1e12:.3f}p {level(not start)} {(EDGE + RAMP) * 1e12:.3f}p {level(not end)}"
    return [f"v{pin.lower()} {pin} 0 pwl(0 {level(start)} {ramp})", f"v{pin.lower()}n {pin}N 0 pwl(0 {level(not start)} {ramp_n})"]


def run(tmp_path, name, body, vdd=1.8):
    """One deck at tt on the extracted cell, started from its DC operating point."""
    models = spice.pdk_file(spice.MODEL_LIB)
    deck = "\n".join([
        f"* {CELL} second simulation: {name}",
        f'.lib "{models}" tt',
        ".temp 25",
        f'.include "{NETLIST}"',
        f"vdd VPWR 0 {vdd}",
        f"xdut {PORTS.replace('VNB', '0').replace('VGND', '0').replace('VPB', 'VPWR')} {CELL}",
        f"cq Q 0 {LOAD}",
        f"cqn QN 0 {LOAD}",
        *body,
        ".end",
    ])
    text, _ = spice.simulate(deck, tmp_path, name, "ngspice")
    return text


def delay(tmp_path, moving, start, end, held, output, sense):
    """50 percent of the moving pair's ramp to 50 percent of the output's edge, in ps."""
    body = source(moving, start, end, 1.8)
    for pin, value in held.items():
        body += source(pin, value, value, 1.8)
    body += [".control", "set num_threads=1", f"tran 0.5p {STOP * 1e12:.0f}p",
             f"meas tran d trig at={(EDGE + RAMP / 2) * 1e12:.3f}p targ v({output}) val=0.9 {sense}=1",
             ".endc"]
    name = f"{moving}_{start}{end}_{output}_" + "".join(f"{pin}{int(value)}" for pin, value in held.items())
    text = run(tmp_path, name, body)
    return spice.measures(text, ["d"], name)["d"] * 1e12


def liberty_ps(related, output, table):
    """The stated-point value of one of the cell's tables, by related pin and output, from the
    pin's own arc; the other pin of its pair repeats the tables with the opposite sense."""
    body = liberty.cell(TT_LIB, CELL)
    pin = liberty.group(body, "pin", output)
    found = [inner for _, inner in liberty.groups(pin, "timing")
             if liberty.attribute(liberty.top_level(inner), "related_pin") == related
             and liberty.attribute(liberty.top_level(inner), "timing_sense") == "positive_unate"]
    assert len(found) == 1, f"{len(found)} arcs {related} to {output}"
    return liberty.interpolate(liberty.table(found[0], table), SLEW * 1e9, LOAD * 1e12) * 1e3


def test_a_select_arc_matches_the_liberty(tmp_path):
    needs(tmp_path)
    # S rises with A0 high and A1 low, so Q falls: in the Liberty, SN falling to Q falling
    hand = delay(tmp_path, "S", False, True, {"A0": True, "A1": False}, "Q", "fall")
    table = liberty_ps("SN", "Q", "cell_fall")
    assert hand == pytest.approx(table, rel=0.005)
    # the other edge's table lies farther off than twice the bound, so a swapped edge would show
    assert abs(liberty_ps("SN", "Q", "cell_rise") - hand) > 0.01 * hand


def test_a_data_arc_matches_the_liberty(tmp_path):
    needs(tmp_path)
    # A0 rises with S low: Q rises, and the Liberty keeps the slower state of A1
    hand = max(delay(tmp_path, "A0", False, True, {"A1": a1, "S": False}, "Q", "rise") for a1 in (False, True))
    table = liberty_ps("A0", "Q", "cell_rise")
    assert hand == pytest.approx(table, rel=0.005)
    assert abs(liberty_ps("A0", "Q", "cell_fall") - hand) > 0.01 * hand


def test_the_select_pin_capacitance_matches_the_liberty(tmp_path):
    needs(tmp_path)
    # the largest charge S draws on its rising edge over every state of the data pairs
    charges = []
    for a0 in (False, True):
        for a1 in (False, True):
            body = source("S", False, True, 1.8) + source("A0", a0, a0, 1.8) + source("A1", a1, a1, 1.8)
            body += [".control", "set num_threads=1", f"tran 0.5p {STOP * 1e12:.0f}p",
                     f"meas tran q integ i(vs) from={EDGE * 1e12:.3f}p to={STOP * 1e12:.0f}p", ".endc"]
            name = f"cs_{int(a0)}{int(a1)}"
            charges.append(-spice.measures(run(tmp_path, name, body), ["q"], name)["q"])
    hand = max(charges) / 1.8 * 1e15
    pin = liberty.group(liberty.cell(TT_LIB, CELL), "pin", "S")
    table = float(liberty.attribute(liberty.top_level(pin), "capacitance")) * 1e3
    assert hand == pytest.approx(table, rel=0.05)


def test_the_swing_bench_worst_high_level_matches_the_operating_points(tmp_path):
    needs(tmp_path)
    # every state's operating point, the lowest high level of Q and QN over VDD
    lows, highs = [], []
    for state in range(8):
        a0, a1, s = bool(state & 1), bool(state & 2), bool(state & 4)
        body = source("A0", a0, a0, 1.8) + source("A1", a1, a1, 1.8) + source("S", s, s, 1.8)
        body += [".control", "set num_threads=1", "op", "print v(q) v(qn)", ".endc"]
        text = run(tmp_path, f"op_{state}", body)
        q = float(re.search(r"^v\(q\)\s*=\s*(\S+)", text, re.M).group(1))
        qn = float(re.search(r"^v\(qn\)\s*=\s*(\S+)", text, re.M).group(1))
        expected = a1 if s else a0
        high, low = (q, qn) if expected else (qn, q)
        highs.append(high / 1.8)
        lows.append(low / 1.8)

    deck = (ROOT / "benches" / "swing_mux2.sp").read_text()
    title, rest = deck.split("\n", 1)
    models = spice.pdk_file(spice.MODEL_LIB)
    text, _ = spice.simulate(f'{title}\n.lib "{models}" tt\n.temp 25\n.include "{NETLIST}"\n' + rest.replace("{vdd}", "1.8"),
                             tmp_path, "swing", "ngspice")
    figures = spice.measures(text, ["high_frac", "low_frac"], "swing")
    assert figures["high_frac"] == pytest.approx(min(highs), abs=0.002)
    assert figures["low_frac"] == pytest.approx(max(lows), abs=0.002)
    assert min(highs) > 0.9 and max(lows) < 0.1
