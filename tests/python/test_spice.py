"""The benches' shared readers of the corners, subcircuits and ngspice logs, and their runner."""

import stat
import tomllib
from pathlib import Path

import delay
import pytest
import spice

ROOT = Path(__file__).resolve().parents[2]


# corners

def test_the_load_per_drive_comes_from_the_rule_file(tmp_path):
    assert spice.load_per_drive() == pytest.approx(5e-15, rel=1e-12)
    assert delay.Cell("ox_inv_4").load == pytest.approx(4 * 5e-15, rel=1e-12)
    text = spice.RULES.read_text()
    edge = tmp_path / "edge.toml"
    edge.write_text(text.replace("load_per_drive_ff = 5\n", "load_per_drive_ff = 1000\n"))
    assert spice.load_per_drive(edge) == pytest.approx(1e-12)
    for garbled in ["0", "-5", "1000.5", '"5"', "true"]:
        path = tmp_path / "garbled.toml"
        path.write_text(text.replace("load_per_drive_ff = 5\n", f"load_per_drive_ff = {garbled}\n"))
        with pytest.raises(spice.BenchError, match="load_per_drive_ff"):
            spice.load_per_drive(path)
    missing = tmp_path / "missing.toml"
    missing.write_text(text.replace("load_per_drive_ff = 5\n", ""))
    with pytest.raises(spice.BenchError, match="load_per_drive_ff"):
        spice.load_per_drive(missing)
    with pytest.raises(spice.BenchError, match="cannot read"):
        spice.load_per_drive(tmp_path / "absent.toml")


def test_the_corners_are_those_of_the_locked_file():
    locked = tomllib.loads((ROOT / "signoff" / "oxcade.limits.toml").read_text())["corner"]
    corners = spice.corners()
    assert list(corners) == [entry["name"] for entry in locked]
    for entry in locked:
        assert corners[entry["name"]] == spice.Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"])


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


TT = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'


def test_a_supply_just_above_zero_is_read(tmp_path):
    assert spice.corners(limits(tmp_path, TT.replace("1.8", "0.001")))["tt"].vdd == 0.001


@pytest.mark.parametrize("text, message", [
    (TT.replace("1.8", "0"), "a supply of 0 V"),
    (TT.replace("1.8", "-1.8"), "a supply of -1.8 V"),
    (TT.replace("vdd = 1.8\n", ""), "no number for vdd"),
    (TT.replace("1.8", '"1.8"'), "no number for vdd"),
    (TT.replace("temp = 25", "temp = true"), "no number for temp"),
    (TT.replace('process = "tt"\n', ""), "no process"),
    (TT.replace('name = "tt"\n', ""), "corner 1 has no name"),
    (TT + TT, "corner tt is given twice"),
    ('kind = "cells"\n', "has no [[corner]]"),
    (TT.replace("= 25", "= "), "cannot read"),
])
def test_a_garbled_corner_is_refused(tmp_path, text, message):
    path = limits(tmp_path, text)
    with pytest.raises(spice.BenchError) as error:
        spice.corners(path)
    assert message in str(error.value)
    assert str(path) in str(error.value)


def test_a_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(spice.BenchError, match="cannot read"):
        spice.corners(tmp_path / "absent.toml")


def test_a_corner_is_asked_for_by_name():
    assert spice.corner("ss") == spice.corners()["ss"]
    with pytest.raises(spice.BenchError, match="has no corner ff"):
        spice.corner("ff")


def test_the_delay_deck_takes_its_corner_from_the_locked_file(tmp_path):
    (tmp_path / "ox_inv_4.spice").write_text(".subckt ox_inv_4 A VGND VNB VPB VPWR Y\n.ends\n")
    ss = spice.corners()["ss"]
    header, _, _, vdd, _, _ = delay.setting("target", delay.Cell("ox_inv_4"), tmp_path, "ss")
    assert header.splitlines()[0].endswith(f" {ss.process}")
    assert f"\n.temp {ss.temp}\n" in header
    assert vdd == ss.vdd


def test_a_corner_missing_from_the_locked_file_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="has no corner ff"):
        delay.setting("target", delay.Cell("ox_inv_4"), tmp_path, "ff")


# subcircuits

NETLIST = """* two cells
.SUBCKT first A
+ Y VGND w=1
R1 A
+ Y 1k
.ENDS first
.subckt second B Z
.ends
.subckt open C
"""


def test_a_subcircuit_is_found_whatever_its_case_with_continuations_joined(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert spice.subckt(path, "FIRST") == (["A", "Y", "VGND"], ["R1 A  Y 1k"])
    assert spice.subckt_ports(path, "second") == ["B", "Z"]


@pytest.mark.parametrize("name, message", [("third", "holds no .subckt third"), ("open", ".subckt open has no .ends")])
def test_a_subcircuit_missing_or_open_is_refused(tmp_path, name, message):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(spice.BenchError, match=message):
        spice.subckt(path, name)


def test_a_netlist_missing_is_refused(tmp_path):
    with pytest.raises(spice.BenchError, match="cannot read the netlist"):
        spice.subckt_ports(tmp_path / "absent.spice", "first")


# ngspice logs

LOG = "Circuit: * a deck\nd_ox_y_1            =  3.70000e-11 targ=  2.3e-10 trig=  2.0e-10\nl_ox_y_1 = 0.001\n"


def test_a_clean_log_gives_every_measure_asked_for():
    assert spice.measures(LOG, ["d_ox_y_1", "L_OX_Y_1"], "deck.log") == {"d_ox_y_1": 3.7e-11, "L_OX_Y_1": 0.001}
    assert spice.measures(LOG, [], "deck.log") == {}


@pytest.mark.parametrize("text, message", [
    (LOG + "d_ox_y_0 = garbage\n", "garbled result d_ox_y_0 = garbage in deck.log"),
    (LOG + "d_ox_y_0 = nan\n", "garbled result d_ox_y_0 = nan in deck.log"),
    (LOG + "d_ox_y_0 = inf\n", "garbled result d_ox_y_0 = inf in deck.log"),
    (LOG + "d_ox_y_0 = 1e999\n", "garbled result d_ox_y_0 = 1e999 in deck.log"),
    (LOG, "no result for d_ox_y_0 in deck.log"),
    (LOG + "Error: measure d_ox_y_0 (TRIG) : out of interval\n",
     "no result for d_ox_y_0 in deck.log (Error: measure d_ox_y_0 (TRIG) : out of interval)"),
    (LOG + "d_ox_y_0 = 1e-11\nD_OX_Y_0 = 1e-11\n", "d_ox_y_0 is printed 2 times in deck.log"),
])
def test_a_missing_garbled_or_repeated_measure_fails(text, message):
    with pytest.raises(spice.BenchError) as error:
        spice.measures(text, ["d_ox_y_1", "d_ox_y_0"], "deck.log")
    assert str(error.value) == message


def test_a_measure_just_inside_the_float_range_is_read():
    assert spice.measures("d_ox_y_0 = 1e308\n", ["d_ox_y_0"], "deck.log") == {"d_ox_y_0": 1e308}


def test_every_printed_line_is_listed():
    assert spice.printed(LOG + "D_OX_Y_1 = 4\n") == {"d_ox_y_1": ["3.70000e-11", "4"], "l_ox_y_1": ["0.001"]}


def test_a_log_read_again_gives_its_own_values_and_not_another_logs():
    first, second = "d_ox_y_0 = 1e-11\n", "d_ox_y_0 = 2e-11\n"
    for text, value in ((first, 1e-11), (second, 2e-11), (first, 1e-11)):
        assert spice.measures(text, ["d_ox_y_0"], "deck.log") == {"d_ox_y_0": value}
    # a later log with a name missing fails, though an earlier one held it
    with pytest.raises(spice.BenchError, match="no result for d_ox_y_1"):
        spice.measures(first, ["d_ox_y_1"], "deck.log")


# ngspice runs and the sizing netlist

def fake(tmp_path, script):
    path = tmp_path / "ngspice"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_a_run_writes_its_deck_and_log(tmp_path):
    text, log = spice.simulate("* deck\n.end\n", tmp_path / "run", "deck", fake(tmp_path, "echo x = 1; cat $2"))
    assert text == "x = 1\n* deck\n.end\n"
    assert log == tmp_path / "run" / "deck.log" and log.read_text() == text
    assert (tmp_path / "run" / "deck.spice").read_text() == "* deck\n.end\n"


def test_a_failed_or_missing_simulator_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="ngspice exit status 2, see"):
        spice.simulate("* deck\n", tmp_path, "deck", fake(tmp_path, "exit 2"))
    with pytest.raises(spice.BenchError, match="cannot run"):
        spice.simulate("* deck\n", tmp_path, "deck", str(tmp_path / "no-ngspice"))


def test_the_sizing_netlist_holds_the_generator_junctions(tmp_path):
    path = spice.sizing_netlist("ox_inv_4", tmp_path)
    assert path.is_absolute()
    ports, body = spice.subckt(path, "ox_inv_4_schematic")
    assert sorted(ports) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    devices = [line for line in body if line.startswith("X")]
    assert len(devices) == 4
    assert all(" ad=" in line and " as=" in line and " pd=" in line and " ps=" in line for line in devices)


def test_the_sizing_netlist_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="oxcade size ox_absent --schematic failed"):
        spice.sizing_netlist("ox_absent", tmp_path)
    assert not (tmp_path / "ox_absent_schematic.spice").exists()


def test_a_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.BenchError, match="missing PDK file"):
        spice.pdk_file(spice.KIT_LIBERTY)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.BenchError, match="PDK_ROOT is not set"):
        spice.pdk_file(spice.KIT_LIBERTY)
