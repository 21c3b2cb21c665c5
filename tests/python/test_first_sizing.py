"""Checks of the first-sizing bench on ideal-switch stand-ins with known answers."""

import importlib.util
import math
import shutil
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[2] / "benches" / "first_sizing.py"

spec = importlib.util.spec_from_file_location("first_sizing", BENCH)
first_sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(first_sizing)

PULL_UP = 4e3
PULL_DOWN = 2e3
INPUT_CAP = 4e-15
LOAD = 20e-15

# Switches toggle exactly when the input crosses VDD/2, where the bench starts its delays, so
# each output edge is a plain RC step into the load.
BUFFER = f"""\
.subckt stand_buf A VGND VNB VPB VPWR X
CA A VGND {INPUT_CAP * 1e15:g}f
SUP X VPWR A VGND up
SDOWN X VGND VPWR A down
.model up sw vt=0.9 vh=0 ron={PULL_UP:g} roff=1e12
.model down sw vt=0.9 vh=0 ron={PULL_DOWN:g} roff=1e12
.ends
"""

# Q follows A and QN follows AN, each pulled up and down by its own pair of switches
PAIR = f"""\
.subckt stand_pair A AN Q QN VGND VNB VPB VPWR
CA A VGND {INPUT_CAP * 1e15:g}f
CAN AN VGND {2 * INPUT_CAP * 1e15:g}f
SQUP Q VPWR A VGND up
SQDOWN Q VGND AN VGND down
SNUP QN VPWR AN VGND up
SNDOWN QN VGND A VGND down
.model up sw vt=0.9 vh=0 ron={PULL_UP:g} roff=1e12
.model down sw vt=0.9 vh=0 ron={PULL_DOWN:g} roff=1e12
.ends
"""


def stand_in(name, ports, inputs, outputs, toggles, subckt):
    return {
        "ports": ports,
        "inputs": inputs,
        "outputs": outputs,
        "load": LOAD,
        "kit": name,
        "kit_ports": ports,
        "kit_outputs": outputs,
        "toggles": toggles,
        "subckt": subckt,
    }


@pytest.fixture
def cells(monkeypatch):
    table = dict(first_sizing.CELLS)
    table["stand_buf"] = stand_in("stand_buf", ["A", "VGND", "VNB", "VPB", "VPWR", "X"], {"A": None},
                                  {"X": lambda v: v["A"]}, ["A", "A"], BUFFER)
    table["stand_pair"] = stand_in("stand_pair", ["A", "AN", "Q", "QN", "VGND", "VNB", "VPB", "VPWR"], {"A": "AN"},
                                   {"Q": lambda v: v["A"], "QN": lambda v: 1 - v["A"]}, ["A", "A"], PAIR)
    monkeypatch.setattr(first_sizing, "CELLS", table)
    return table


@pytest.fixture
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path


def test_buffer_delays_and_input_capacitance_match_a_hand_calculation(cells, ngspice, tmp_path):
    found, _ = first_sizing.run("stand_buf", [{}], tmp_path, "", ngspice, kit=False)
    figures = found[0]

    # 50 percent after ln 2 time constants of the switch into the load
    rise = math.log(2) * PULL_UP * LOAD
    fall = math.log(2) * PULL_DOWN * LOAD
    assert figures["arcs"]["A+ X rise"] == pytest.approx(rise, rel=0.02)
    assert figures["arcs"]["A- X fall"] == pytest.approx(fall, rel=0.02)
    assert figures["worst"] == "A+ X rise"
    assert figures["delay"] == pytest.approx(rise, rel=0.02)
    assert figures["cin"]["A"] == pytest.approx(INPUT_CAP, rel=0.02)


def test_a_pair_switches_together_and_each_pin_has_its_capacitance(cells, ngspice, tmp_path):
    found, _ = first_sizing.run("stand_pair", [{}], tmp_path, "", ngspice, kit=False)
    figures = found[0]
    rise = math.log(2) * PULL_UP * LOAD
    fall = math.log(2) * PULL_DOWN * LOAD
    assert figures["arcs"]["A+ Q rise"] == pytest.approx(rise, rel=0.02)
    assert figures["arcs"]["A+ QN fall"] == pytest.approx(fall, rel=0.02)
    assert figures["arcs"]["A- QN rise"] == pytest.approx(rise, rel=0.02)
    assert figures["arcs"]["A- Q fall"] == pytest.approx(fall, rel=0.02)
    assert figures["cin"]["A"] == pytest.approx(INPUT_CAP, rel=0.02)
    assert figures["cin"]["AN"] == pytest.approx(2 * INPUT_CAP, rel=0.02)


def test_an_output_of_the_wrong_sense_fails(cells, ngspice, tmp_path, monkeypatch):
    inverted = BUFFER.replace("SUP X VPWR A VGND up", "SUP X VPWR VPWR A up").replace(
        "SDOWN X VGND VPWR A down", "SDOWN X VGND A VGND down")
    cells["stand_buf"] = dict(cells["stand_buf"], subckt=inverted)
    with pytest.raises(first_sizing.BenchError):
        first_sizing.run("stand_buf", [{}], tmp_path, "", ngspice, kit=False)


@pytest.mark.parametrize("arcs", [{"a": 2e-12, "b": 3e-12}, {"b": 3e-12, "a": 2e-12}])
def test_the_worst_arc_is_the_slowest_in_either_order(arcs):
    assert first_sizing.worst(arcs) == ("b", 3e-12)


def test_no_arcs_is_an_error():
    with pytest.raises(first_sizing.BenchError):
        first_sizing.worst({})


def log_for(cells, delay="1.0e-11", level="1.8", charge="-7.2e-15"):
    return "\n".join([
        f"d_c0_x_1 = {delay}",
        f"l_c0_x_1 = {level}",
        f"q_c0_a_1 = {charge}",
        f"d_c0_x_2 = {delay}",
        "l_c0_x_2 = 0",
    ])


def test_a_missing_or_garbled_measure_fails(cells):
    outputs = cells["stand_buf"]["outputs"]
    ports = cells["stand_buf"]["ports"]
    good = first_sizing.results(log_for(cells), "stand_buf", "c0", outputs, ports, "log")
    assert good["cin"]["A"] == pytest.approx(4e-15)
    for text in [log_for(cells).replace("d_c0_x_2 = 1.0e-11\n", ""), log_for(cells, delay="nan"),
                 log_for(cells, charge="garbled")]:
        with pytest.raises(first_sizing.BenchError):
            first_sizing.results(text, "stand_buf", "c0", outputs, ports, "log")


def test_an_unsettled_output_fails(cells):
    outputs = cells["stand_buf"]["outputs"]
    ports = cells["stand_buf"]["ports"]
    with pytest.raises(first_sizing.BenchError, match="settles"):
        first_sizing.results(log_for(cells, level="1.5"), "stand_buf", "c0", outputs, ports, "log")


def test_a_missing_simulator_fails(cells, tmp_path):
    with pytest.raises(first_sizing.BenchError, match="cannot run"):
        first_sizing.run("stand_buf", [{}], tmp_path, "", str(tmp_path / "no-ngspice"), kit=False)
