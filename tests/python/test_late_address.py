"""The late-address runner: its A falls from the Liberty's setup and hold, and its failures."""

import shutil
from pathlib import Path

import pytest

import late_address
import liberty
import spice
from spice import BenchError

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"


@pytest.mark.parametrize("hold_ps, late_ps", [(60, 100), (80, 100), (80.5, 100.5), (150, 170)])
def test_a_falls_100_ps_after_clk_or_20_ps_past_the_hold_where_later(hold_ps, late_ps):
    assert late_address.address_late(hold_ps * 1e-12) * 1e12 == pytest.approx(late_ps)


def test_the_second_fall_lies_in_the_middle_of_the_aperture():
    # A may fall up to 45 ps after CLK and leave Y high, and from 111 ps it leaves Y low
    assert late_address.aperture_late(-45e-12, 111e-12) * 1e12 == pytest.approx(78)
    assert late_address.aperture_late(10e-12, 111e-12) * 1e12 == pytest.approx(50.5)
    with pytest.raises(BenchError, match="is empty"):
        late_address.aperture_late(-111e-12, 111e-12)


def test_the_library_of_each_corner_is_the_committed_one():
    for name in ("tt", "ss"):
        path = spice.library_path(spice.corner(name))
        assert path.is_file(), path
        assert liberty.cell(path, late_address.CELL)
    cold = spice.Corner("ff", "ff", 1.95, -40)
    assert spice.library_path(cold).name == "oxcade__ff_n40C_1v95.lib"


def test_the_constraints_come_from_the_tables_at_the_decks_slews():
    path = spice.library_path(spice.corner("tt"))
    hold = late_address.constraint(path, "hold_rising")
    setup = late_address.constraint(path, "setup_rising")
    pin = liberty.group(liberty.cell(path, late_address.CELL), "pin", "A")
    tables = [liberty.table(inner, "fall_constraint") for _, inner in liberty.groups(pin, "timing")]
    hold_table = tables[1]
    # 30 ps lies between the first two slews of each index, so the value lies between their corners
    corners = [hold_table.values[i][j] for i in (0, 1) for j in (0, 1)]
    assert min(corners) <= hold * 1e9 <= max(corners)
    assert setup < hold


def test_a_liberty_without_the_hold_fails(tmp_path):
    path = spice.library_path(spice.corner("tt"))
    text = path.read_text().replace('timing_type : "hold_rising";', 'timing_type : "removal_rising";')
    copy = tmp_path / "copy.lib"
    copy.write_text(text)
    with pytest.raises(BenchError, match="0 hold_rising to CLK, not one"):
        late_address.constraint(copy, "hold_rising")
    with pytest.raises(BenchError):
        late_address.constraint(tmp_path / "missing.lib", "hold_rising")


def test_the_deck_gets_both_falls_once(tmp_path, monkeypatch):
    text = late_address.deck_text(131.5e-12, 78e-12, ".include header")
    assert ".param address_late=131.5000p\n" in text and ".param aperture_late=78.0000p\n" in text
    assert text.startswith("* ox_dnand3pc_2 with an address that falls after CLK rises\n.include header\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(late_address.DECK.read_text().replace(".param address_late=100p\n", ""))
    monkeypatch.setattr(late_address, "DECK", deck)
    with pytest.raises(BenchError, match="sets address_late 0 times"):
        late_address.deck_text(131.5e-12, 78e-12, "")


def test_on_the_extracted_cell_y_stays_low_after_a_and_is_neither_high_nor_low_inside_the_aperture(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not (EXTRACTED / f"{late_address.CELL}.spice").is_file():
        pytest.fail("no extracted netlist; run make first")
    found = late_address.run(EXTRACTED, "tt", tmp_path)
    assert found["address_late_ps"] >= 100
    assert found["y_max_frac_until_clk_falls"] <= 0.1
    assert 0.1 < found["y_aperture_frac"] < 0.9


def test_outside_signoff_without_a_netlist_it_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert late_address.main(["--run-dir", str(tmp_path)]) == 1
    assert late_address.main(["--extracted", str(tmp_path / "none"), "--run-dir", str(tmp_path)]) == 1
