"""The committed Liberty and Verilog views against each other and against a second simulation."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import delay
import liberty
import pytest
import spice

ROOT = Path(__file__).resolve().parents[2]
TT_LIB = ROOT / "lib" / "oxcade__tt_025C_1v80.lib"
SS_LIB = ROOT / "lib" / "oxcade__ss_100C_1v60.lib"

# the stated point is the third slew and the fourth load of every table
STATED_SLEW, STATED_LOAD = 2, 3


def specify_paths(path):
    found = {}
    for related, polarity, output, rise, fall in re.findall(
            r"\((\w+) ([+-]?)=> (\w+)\) = \(([\d.-]+), ([\d.-]+)\);", path.read_text()):
        found[(related, output)] = (polarity, rise, fall)
    return found


LATCHES = sorted(name for name, body in liberty.cells(TT_LIB).items() if liberty.groups(body, "latch"))


@pytest.mark.parametrize("cell", sorted(set(liberty.cells(TT_LIB)) - set(LATCHES)))
def test_every_specify_delay_is_the_slowest_tt_table_of_its_pin_at_the_stated_point(cell):
    body = liberty.cells(TT_LIB)[cell]
    paths = specify_paths(ROOT / "cells" / cell / f"{cell}.v")
    # a pin of a pair reaches an output through its own arcs and its complement's, so one path
    # stands for every timing group of its pin and output
    grouped = {}
    for output, pin in liberty.groups(body, "pin"):
        for _, timing in liberty.groups(pin, "timing"):
            grouped.setdefault((liberty.attribute(liberty.top_level(timing), "related_pin"), output), []).append(timing)
    assert sorted(paths) == sorted(grouped)
    for key, timings in grouped.items():
        polarity, rise, fall = paths[key]
        senses = {liberty.attribute(liberty.top_level(timing), "timing_sense") for timing in timings}
        expected = {"positive_unate": "+", "negative_unate": "-"}[senses.pop()] if len(senses) == 1 else ""
        assert polarity == expected, key
        stated = []
        for timing in timings:
            rise_table, fall_table = liberty.table(timing, "cell_rise"), liberty.table(timing, "cell_fall")
            assert rise_table.index_1[STATED_SLEW] == pytest.approx(0.05)
            stated.append((rise_table.values[STATED_SLEW][STATED_LOAD], fall_table.values[STATED_SLEW][STATED_LOAD]))
        assert f"{max(r for r, _ in stated):.7f}" == rise, key
        assert f"{max(f for _, f in stated):.7f}" == fall, key


def stated_constraint(timing):
    """A constraint table at the stated slew of both pins, the second point of each index."""
    table = liberty.table(timing, "fall_constraint")
    assert table.index_1[1] == pytest.approx(0.05) and table.index_2[1] == pytest.approx(0.05)
    return table.values[1][1]


@pytest.mark.parametrize("cell", LATCHES)
def test_a_precharged_cells_specify_block_is_its_tt_tables_at_the_stated_point(cell):
    body = liberty.cells(TT_LIB)[cell]
    model = (ROOT / "cells" / cell / f"{cell}.v").read_text()
    clears, presets = {}, {}
    for _, timing in liberty.groups(liberty.group(body, "pin", "Y"), "timing"):
        top = liberty.top_level(timing)
        related, kind = liberty.attribute(top, "related_pin"), liberty.attribute(top, "timing_type")
        assert liberty.attribute(top, "timing_sense") == "negative_unate"
        table = liberty.table(timing, "cell_fall" if kind == "clear" else "cell_rise")
        (clears if kind == "clear" else presets)[related] = table.values[STATED_SLEW][STATED_LOAD]
    assert sorted(clears) == ["A", "B", "C", "CLK"] and list(presets) == ["CLK"]
    for pin in ("A", "B", "C"):
        assert f"        ({pin} -=> Y) = {clears[pin]:.7f};\n" in model
    assert f"        (CLK -=> Y) = ({presets['CLK']:.7f}, {clears['CLK']:.7f});\n" in model

    for pin in ("A", "B", "C"):
        kinds = {liberty.attribute(liberty.top_level(timing), "timing_type"): stated_constraint(timing)
                 for _, timing in liberty.groups(liberty.group(body, "pin", pin), "timing")}
        assert f"$setuphold(posedge CLK, negedge {pin}, {kinds['setup_rising']:.7f}, {kinds['hold_rising']:.7f}, notifier);" in model
    width = liberty.table(liberty.groups(liberty.group(body, "pin", "CLK"), "timing")[0][1], "fall_constraint")
    assert f"$width(negedge CLK, {width.values[0][0]:.7f}, 0, notifier);" in model


@pytest.mark.parametrize("lib", [TT_LIB, SS_LIB])
def test_every_index_grows(lib):
    count = 0
    for _, body in liberty.cells(lib).items():
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            for found in liberty.tables(body, name):
                assert all(b > a for a, b in zip(found.index_1, found.index_1[1:]))
                assert all(b > a for a, b in zip(found.index_2, found.index_2[1:]))
                count += 1
    assert count > 0


@pytest.fixture(scope="module")
def bench_inv_4(tmp_path_factory):
    """The sizing bench on the same extracted netlists, as the second simulation."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    extracted = ROOT / "build" / "extracted"
    for cell in ("ox_inv_4", delay.Cell("ox_inv_4").kit):
        if not (extracted / f"{cell}.spice").is_file():
            pytest.fail(f"no extracted netlist of {cell}; run make first")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "size_inv_4.py"), "--extracted", str(extracted),
                          "--corner", "tt", "--run-dir", str(tmp_path_factory.mktemp("inv_4"))],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    rows = {line.split()[0]: line.split()[1:] for line in run.stdout.splitlines()[1:4]}
    columns = dict(zip(rows["cell"], rows["ox_inv_4"]))
    return {"tphl": float(columns["tphl/ps"]), "tplh": float(columns["tplh/ps"]), "cin": float(columns["cin/fF"]),
            "energy": float(columns["energy/fJ"]), "leak_low": float(columns["leak_lo/nA"]),
            "leak_high": float(columns["leak_hi/nA"])}


def inv_4_tt():
    body = liberty.cell(TT_LIB, "ox_inv_4")
    pin_y = liberty.group(body, "pin", "Y")
    timing = liberty.group(pin_y, "timing")
    power = liberty.group(pin_y, "internal_power")
    leakage = {liberty.attribute(group, "when"): float(liberty.attribute(group, "value"))
               for _, group in liberty.groups(body, "leakage_power")}
    return {
        "cell_rise": liberty.table(timing, "cell_rise").values[STATED_SLEW][STATED_LOAD],
        "cell_fall": liberty.table(timing, "cell_fall").values[STATED_SLEW][STATED_LOAD],
        "rise_power": liberty.table(power, "rise_power").values[STATED_SLEW][STATED_LOAD],
        "fall_power": liberty.table(power, "fall_power").values[STATED_SLEW][STATED_LOAD],
        "capacitance": float(liberty.attribute(liberty.group(body, "pin", "A"), "capacitance")),
        "leakage": leakage,
    }


def test_inv_4_delays_match_the_sizing_bench_within_1_ps(bench_inv_4):
    liberty = inv_4_tt()
    assert liberty["cell_fall"] * 1e3 == pytest.approx(bench_inv_4["tphl"], abs=1.0)
    assert liberty["cell_rise"] * 1e3 == pytest.approx(bench_inv_4["tplh"], abs=1.0)


def test_inv_4_energy_leakage_and_capacitance_match_the_sizing_bench(bench_inv_4):
    liberty = inv_4_tt()
    # the bench takes the supply's energy over a whole rise and fall less the load's C VDD^2
    assert (liberty["rise_power"] + liberty["fall_power"]) * 1e3 == pytest.approx(bench_inv_4["energy"], rel=0.05)
    assert liberty["leakage"]["A"] == pytest.approx(bench_inv_4["leak_high"] * 1.8, rel=0.02)
    assert liberty["leakage"]["!A"] == pytest.approx(bench_inv_4["leak_low"] * 1.8, rel=0.02)
    assert liberty["capacitance"] * 1e3 == pytest.approx(bench_inv_4["cin"], rel=0.02)


def test_inv_4_energy_sits_on_the_edge_that_charges_the_load():
    # The supply charges the 20 fF load only while Y rises, so that edge's table must hold the
    # larger share, and the falling edge must draw far less than the load's C VDD^2 (64.8 fJ).
    liberty = inv_4_tt()
    load_energy = 20e-15 * 1.8 ** 2 * 1e12
    assert liberty["rise_power"] > 0
    assert abs(liberty["fall_power"]) < 0.25 * load_energy
    assert liberty["rise_power"] > liberty["fall_power"]


def test_each_library_sits_at_its_locked_corner():
    # the characteriser keeps its own table of the corners, so it is held to the locked file
    corners = spice.corners()
    for name, lib in (("tt", TT_LIB), ("ss", SS_LIB)):
        text = liberty.read(lib)
        assert float(liberty.attribute(text, "nom_voltage")) == pytest.approx(corners[name].vdd)
        assert float(liberty.attribute(text, "nom_temperature")) == pytest.approx(corners[name].temp)
