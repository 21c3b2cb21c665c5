"""The committed Liberty and Verilog views against each other and against a second simulation."""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TT_LIB = ROOT / "lib" / "oxcade__tt_025C_1v80.lib"
SS_LIB = ROOT / "lib" / "oxcade__ss_100C_1v60.lib"

# the stated point is the third slew and the fourth load of every table
STATED_SLEW, STATED_LOAD = 2, 3

spec = importlib.util.spec_from_file_location("size_inv_4", ROOT / "benches" / "size_inv_4.py")
size_inv_4 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(size_inv_4)


def blocks(text, keyword):
    """Each `keyword (...) { ... }` group of text, with its argument."""
    out = []
    for match in re.finditer(rf"\b{keyword}\s*\(([^)]*)\)\s*\{{", text):
        depth, index = 1, match.end()
        while depth:
            if index >= len(text):
                raise ValueError(f"unclosed {keyword} group")
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        out.append((match.group(1).strip().strip('"'), text[match.end():index - 1]))
    return out


def attribute(text, name):
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", text)
    if match is None:
        raise ValueError(f"no {name}")
    return match.group(1)


def table(text, name):
    found = blocks(text, name)
    if len(found) != 1:
        raise ValueError(f"{len(found)} {name} tables")
    body = found[0][1]
    slews = [float(v) for v in re.search(r'index_1\s*\("([^"]*)"\)', body).group(1).split(",")]
    loads = [float(v) for v in re.search(r'index_2\s*\("([^"]*)"\)', body).group(1).split(",")]
    rows = re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\);", body, re.S).group(1))
    values = [[float(v) for v in row.split(",")] for row in rows]
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise ValueError(f"{name} does not fit its indexes")
    return slews, loads, values


def cells(path):
    text = path.read_text()
    return {name: body for name, body in blocks(text, "cell")}


def specify_paths(path):
    found = {}
    for related, polarity, output, rise, fall in re.findall(
            r"\((\w+) ([+-]?)=> (\w+)\) = \(([\d.-]+), ([\d.-]+)\);", path.read_text()):
        found[(related, output)] = (polarity, rise, fall)
    return found


@pytest.mark.parametrize("cell", sorted(cells(TT_LIB)))
def test_every_specify_delay_is_the_tt_table_at_the_stated_point(cell):
    body = cells(TT_LIB)[cell]
    paths = specify_paths(ROOT / "cells" / cell / f"{cell}.v")
    timings = []
    for output, pin in blocks(body, "pin"):
        for _, timing in blocks(pin, "timing"):
            timings.append((attribute(timing, "related_pin"), output, timing))
    assert len(paths) == len(timings)
    for related, output, timing in timings:
        polarity, rise, fall = paths[(related, output)]
        sense = attribute(timing, "timing_sense")
        assert polarity == ("+" if sense == "positive_unate" else "-")
        slews, loads, rise_table = table(timing, "cell_rise")
        _, _, fall_table = table(timing, "cell_fall")
        assert slews[STATED_SLEW] == pytest.approx(0.05)
        assert f"{rise_table[STATED_SLEW][STATED_LOAD]:.7f}" == rise
        assert f"{fall_table[STATED_SLEW][STATED_LOAD]:.7f}" == fall


@pytest.mark.parametrize("lib", [TT_LIB, SS_LIB])
def test_every_index_grows(lib):
    for _, body in cells(lib).items():
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            for _, group in blocks(body, name):
                for key in ("index_1", "index_2"):
                    index = [float(v) for v in re.search(rf'{key}\s*\("([^"]*)"\)', group).group(1).split(",")]
                    assert all(b > a for a, b in zip(index, index[1:])), index


def test_the_table_reader_refuses_garbled_text():
    with pytest.raises(ValueError):
        table('cell_rise ("delay_7x7") { index_1 ("1, 2"); index_2 ("1"); values ("1", "2", "3"); }', "cell_rise")
    with pytest.raises(ValueError):
        blocks("cell (x) { pin (A) {", "cell")
    with pytest.raises(ValueError):
        attribute("area 3;", "area")


@pytest.fixture(scope="module")
def bench_inv_4(tmp_path_factory):
    """The sizing bench on the same extracted netlists, as the second simulation."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    extracted = ROOT / "build" / "extracted"
    for cell in size_inv_4.EXTRACTED_CELLS:
        if not (extracted / f"{cell}.spice").is_file():
            pytest.fail(f"no extracted netlist of {cell}; run make first")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "size_inv_4.py"), "--extracted", str(extracted),
                          "--corner", "tt", "--run-dir", str(tmp_path_factory.mktemp("inv_4"))],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    line = next(line for line in run.stdout.splitlines() if line.startswith("ox_inv_4 "))
    words = line.split()
    return {"tphl": float(words[3]), "tplh": float(words[4]), "cin": float(words[7]), "energy": float(words[8]),
            "leak_low": float(words[9]), "leak_high": float(words[10])}


def inv_4_tt():
    body = cells(TT_LIB)["ox_inv_4"]
    pin_y = dict(blocks(body, "pin"))["Y"]
    timing = blocks(pin_y, "timing")[0][1]
    power = blocks(pin_y, "internal_power")[0][1]
    leakage = {attribute(group, "when"): float(attribute(group, "value")) for _, group in blocks(body, "leakage_power")}
    return {
        "cell_rise": table(timing, "cell_rise")[2][STATED_SLEW][STATED_LOAD],
        "cell_fall": table(timing, "cell_fall")[2][STATED_SLEW][STATED_LOAD],
        "rise_power": table(power, "rise_power")[2][STATED_SLEW][STATED_LOAD],
        "fall_power": table(power, "fall_power")[2][STATED_SLEW][STATED_LOAD],
        "capacitance": float(attribute(dict(blocks(body, "pin"))["A"], "capacitance")),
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
    import tomllib
    with open(ROOT / "signoff" / "oxcade.limits.toml", "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    for name, lib in (("tt", TT_LIB), ("ss", SS_LIB)):
        text = lib.read_text()
        assert float(attribute(text, "nom_voltage")) == pytest.approx(corners[name]["vdd"])
        assert float(attribute(text, "nom_temperature")) == pytest.approx(corners[name]["temp"])
