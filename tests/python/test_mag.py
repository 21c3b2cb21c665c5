"""Magic's GDS of every .mag view against the generator's GDS."""

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
MAG2GDS = ROOT / "scripts" / "mag2gds.tcl"
XOR_LAYERS = ROOT / "scripts" / "xor_layers.py"
CASES = ROOT / "tests" / "cases" / "mag"
BUILD = ROOT / "build"

# the library's cells from the sign-off configuration, the layers from the rule file
with open(ROOT / "signoff" / "oxcade.toml", "rb") as handle:
    LIBRARY = tomllib.load(handle)["library"]["cells"]
with open(ROOT / "rules" / "sky130_ox16.toml", "rb") as handle:
    RULE_LAYERS = tomllib.load(handle)["layers"]

CELLS = os.environ.get("OXCADE_CELLS", " ".join(LIBRARY)).split()

# Implants, lvtn, npc and the areaid marker are left out because Magic
# derives them from the devices instead of taking them from the file.
LAYERS = {name: tuple(RULE_LAYERS[name]) for name in ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "nwell")}

# xor_pair.mag as whole rectangles in nm, drawn the way the generator draws them
PAIR_SHAPES = {
    "diff": [(200, 200, 1000, 700)],
    "tap": [(1650, 100, 2000, 500)],
    "poly": [(1200, 100, 1350, 570), (1120, 570, 1350, 800)],
    "licon": [(300, 365, 470, 535), (1150, 600, 1320, 770), (1740, 215, 1910, 385)],
    "li1": [(250, 315, 520, 1250), (1110, 580, 1360, 850), (1740, 215, 1910, 385)],
    "mcon": [(300, 1000, 470, 1170)],
    "met1": [(200, 950, 1500, 1220)],
    "nwell": [(0, 1500, 2300, 2720)],
}

# One Magic grid step, the smallest offset a .mag can express
GRID_NM = 5


def magic_rcfile():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        pytest.fail(f"no Magic rcfile at {rcfile}")
    return rcfile


def run_magic(mag, gds, workdir):
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH")
    env = dict(os.environ, MAG_FILE=str(mag), GDS_FILE=str(gds))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), str(MAG2GDS)]
    return subprocess.run(command, env=env, cwd=workdir, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)


def mag_to_gds(mag, gds):
    result = run_magic(mag, gds, gds.parent)
    if result.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
        pytest.fail(f"Magic could not convert {mag} (exit {result.returncode})\n"
                    f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}")


def layer_arguments(layers):
    return [f"{layer}/{datatype}" for layer, datatype in layers]


def run_xor(gds_a, gds_b, cell, layers=LAYERS.values()):
    command = [sys.executable, str(XOR_LAYERS), str(gds_a), str(gds_b), cell,
               *layer_arguments(layers)]
    return subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=300)


def xor_counts(output):
    counts = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[-1].isdigit():
            counts[words[1]] = int(words[-1])
    return counts


def write_gds(path, cell_name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
    layout.write(str(path))


def shifted(shapes, name, dx):
    moved = {layer: list(boxes) for layer, boxes in shapes.items()}
    left, bottom, right, top = moved[name][0]
    moved[name][0] = (left + dx, bottom, right + dx, top)
    return moved


@pytest.fixture(scope="module")
def pair_magic_gds(tmp_path_factory):
    gds = tmp_path_factory.mktemp("magic") / "xor_pair.gds"
    mag_to_gds(CASES / "xor_pair.mag", gds)
    return gds


# Generated cells

def test_cell_list_is_not_empty():
    assert CELLS, "OXCADE_CELLS names no cell"


@pytest.mark.parametrize("cell", CELLS)
def test_cell_matches_magic(cell, tmp_path):
    mag = BUILD / "mag" / f"{cell}.mag"
    gds = BUILD / "gds" / f"{cell}.gds"
    missing = [str(path) for path in (mag, gds) if not path.is_file()]
    assert not missing, f"missing views of {cell}: {', '.join(missing)}"

    magic_gds = tmp_path / f"{cell}.gds"
    mag_to_gds(mag, magic_gds)
    result = run_xor(magic_gds, gds, cell)
    assert result.returncode == 0, f"{cell} differs\n{result.stdout}{result.stderr}"


# Checker on small cases

def test_pair_matches(pair_magic_gds, tmp_path):
    expected = tmp_path / "expected.gds"
    write_gds(expected, "xor_pair", PAIR_SHAPES)
    result = run_xor(pair_magic_gds, expected, "xor_pair")
    assert result.returncode == 0, result.stdout + result.stderr
    assert xor_counts(result.stdout) == {name: 0 for name in LAYERS}


@pytest.mark.parametrize("moved", list(LAYERS))
def test_pair_shift_is_caught(pair_magic_gds, tmp_path, moved):
    expected = tmp_path / "expected.gds"
    write_gds(expected, "xor_pair", shifted(PAIR_SHAPES, moved, GRID_NM))
    result = run_xor(pair_magic_gds, expected, "xor_pair")
    assert result.returncode == 1, result.stdout + result.stderr
    counts = xor_counts(result.stdout)
    assert counts[moved] > 0
    assert all(count == 0 for name, count in counts.items() if name != moved)


@pytest.mark.parametrize("mag", sorted(CASES.glob("garbled_*.mag")), ids=lambda path: path.stem)
def test_garbled_mag_is_rejected(mag, tmp_path):
    gds = tmp_path / f"{mag.stem}.gds"
    result = run_magic(mag, gds, tmp_path)
    assert result.returncode != 0, result.stdout + result.stderr
    assert "mag2gds:" in result.stderr
    assert not gds.exists()


def test_missing_mag_is_rejected(tmp_path):
    result = run_magic(tmp_path / "absent.mag", tmp_path / "absent.gds", tmp_path)
    assert result.returncode != 0


def test_missing_layer_is_caught(pair_magic_gds, tmp_path):
    expected = tmp_path / "expected.gds"
    shapes = {name: boxes for name, boxes in PAIR_SHAPES.items() if name != "nwell"}
    write_gds(expected, "xor_pair", shapes)
    result = run_xor(pair_magic_gds, expected, "xor_pair")
    assert result.returncode == 1
    assert "missing from" in result.stdout


def test_missing_cell_or_file_is_caught(pair_magic_gds, tmp_path):
    assert run_xor(pair_magic_gds, pair_magic_gds, "xor_pair").returncode == 0
    assert run_xor(pair_magic_gds, pair_magic_gds, "absent").returncode == 2
    assert run_xor(pair_magic_gds, tmp_path / "absent.gds", "xor_pair").returncode == 2


def test_klayout_batch_mode(pair_magic_gds, tmp_path):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH")
    expected = tmp_path / "expected.gds"
    layers = " ".join(layer_arguments(LAYERS.values()))

    for shapes, returncode in ((PAIR_SHAPES, 0), (shifted(PAIR_SHAPES, "met1", GRID_NM), 1)):
        write_gds(expected, "xor_pair", shapes)
        command = [klayout, "-b", "-r", str(XOR_LAYERS),
                   "-rd", f"gds_a={pair_magic_gds}", "-rd", f"gds_b={expected}",
                   "-rd", "cell=xor_pair", "-rd", f"layers={layers}"]
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=300)
        assert result.returncode == returncode, result.stdout + result.stderr
