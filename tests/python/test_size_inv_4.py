"""Checks of the ox_inv_4 sizing bench."""

import importlib.util
import math
import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[2] / "benches" / "size_inv_4.py"

spec = importlib.util.spec_from_file_location("size_inv_4", BENCH)
size_inv_4 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(size_inv_4)

PULL_DOWN = 3e3
PULL_UP = 6e3
INPUT_CAP = 4e-15

# Ideal switches toggle exactly when A crosses VDD/2, which is where the delays
# start, so Y is a plain RC step response into the bench's load.
SWITCHED_RC = f"""\
.subckt switched_rc A Y VPWR VGND VPB VNB
CA A VGND {INPUT_CAP * 1e15:g}f
SDOWN Y VGND A VGND down
SUP Y VPWR VPWR A up
.model down sw vt=0.9 vh=0 ron={PULL_DOWN:g} roff=1e12
.model up sw vt=0.9 vh=0 ron={PULL_UP:g} roff=1e12
.ends
"""


def test_input_ramp_slew():
    cell = size_inv_4.Cell("any", "{a} {y} {vdd} {gnd} {vdd} {gnd} any")
    deck = size_inv_4.deck_text("ramp", "", [cell])
    points = re.search(r"PWL\(([^)]*)\)", deck).group(1).split()
    times = [float(value.rstrip("p")) * 1e-12 for value in points[0::2]]
    levels = [float(value) for value in points[1::2]]

    # second point to third is the rising edge, fourth to fifth the falling one
    assert levels == [0, 0, size_inv_4.VDD, size_inv_4.VDD, 0]
    assert 0.6 * (times[2] - times[1]) == pytest.approx(50e-12, rel=1e-4, abs=0)
    assert 0.6 * (times[4] - times[3]) == pytest.approx(50e-12, rel=1e-4, abs=0)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_measurement_matches_rc(tmp_path):
    bench = size_inv_4.Bench(tmp_path, SWITCHED_RC)
    cell = size_inv_4.Cell("rc", "{a} {y} {vdd} {gnd} {vdd} {gnd} switched_rc")
    figures = bench.measure([cell])["rc"]

    # 50 percent after ln 2 time constants, 80 to 20 percent in ln 4
    fall_tau = PULL_DOWN * size_inv_4.LOAD
    rise_tau = PULL_UP * size_inv_4.LOAD
    expected = {
        "tphl": fall_tau * math.log(2),
        "tplh": rise_tau * math.log(2),
        "fall": fall_tau * math.log(4),
        "rise": rise_tau * math.log(4),
        "cin": INPUT_CAP,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.01, abs=0), name


@pytest.mark.parametrize("output", [
    "",
    "Circuit: garbled\n*** segmentation fault\n",
    "tphl_kit = 4.04e-11\ntplh_kit = failed\n",
])
def test_missing_result_fails(tmp_path, output):
    pdk = tmp_path / "pdk"
    for name in (size_inv_4.MODEL_LIB, size_inv_4.KIT_NETLIST):
        (pdk / name).parent.mkdir(parents=True, exist_ok=True)
        (pdk / name).write_text("")

    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat <<'END'\n{output}END\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)

    environment = dict(os.environ, PDK_ROOT=str(pdk))
    done = subprocess.run(
        [sys.executable, str(BENCH), "--wn", "1.0", "--wp", "1.5",
         "--run-dir", str(tmp_path / "run"), "--ngspice", str(fake)],
        capture_output=True, text=True, env=environment, timeout=60,
    )
    assert done.returncode != 0
    assert "no result for" in done.stderr
    assert "Traceback" not in done.stderr
