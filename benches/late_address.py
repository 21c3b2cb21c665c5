#!/usr/bin/env python3
"""The late-address deck of ox_dnand3pc_2, its A falls timed from the corner's Liberty setup and hold."""

import argparse
import os
import re
import sys
from pathlib import Path

import liberty
import spice
from spice import BenchError

REPO = Path(__file__).resolve().parent.parent
DECK = REPO / "benches" / "dnand_late_address.sp"
CELL = "ox_dnand3pc_2"
EARLIEST = 100e-12
PAST_HOLD = 20e-12
# the deck's CLK and A ramps are 50 ps from rail to rail, so 30 ps from 20 to 80 percent
DECK_SLEW = 50e-12 * 0.6
FIGURES = ("y_max_frac_until_clk_falls", "y_aperture_frac")


def constraint(path, kind, pin="A", related="CLK"):
    """A setup_rising or hold_rising of a falling address at the deck's slews, in seconds."""
    pin_body = liberty.group(liberty.cell(path, CELL), "pin", pin)
    found = [inner for _, inner in liberty.groups(pin_body, "timing")
             if liberty.attribute(liberty.top_level(inner), "timing_type") == kind
             and liberty.attribute(liberty.top_level(inner), "related_pin") == related]
    if len(found) != 1:
        raise BenchError(f"{path}: {CELL} pin {pin} has {len(found)} {kind} to {related}, not one")
    table = liberty.table(found[0], "fall_constraint")
    return liberty.interpolate(table, DECK_SLEW * 1e9, DECK_SLEW * 1e9) * 1e-9


def address_late(hold):
    return max(EARLIEST, hold + PAST_HOLD)


def aperture_late(setup, hold):
    """The middle of the aperture, from the latest fall that leaves Y high to the earliest that
    leaves it low, after the CLK rise; a negative setup lets A fall that long after CLK."""
    if hold + setup <= 0:
        raise BenchError(f"the aperture from {-setup * 1e12:.1f} to {hold * 1e12:.1f} ps after CLK is empty")
    return (hold - setup) / 2


def deck_text(late, aperture, header):
    """The deck with its two A falls set, behind the header that names models and cells."""
    title, rest = DECK.read_text().split("\n", 1)
    for name, value in (("address_late", late), ("aperture_late", aperture)):
        rest, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value * 1e12:.4f}p", rest, flags=re.M)
        if count != 1:
            raise BenchError(f"{DECK} sets {name} {count} times, not once")
    return f"{title}\n{header.rstrip()}\n{rest}"


def run(extracted=None, corner=None, run_dir=None, ngspice="ngspice"):
    """The deck's figures at one corner, with the A fall it used and the hold it came from."""
    if extracted is None:
        try:
            header_path = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            corner = os.environ["SIGNOFF_CORNER"]
            run_dir = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise BenchError(f"outside signoff, give --extracted DIR ({error})") from None
        if not header_path.is_file():
            raise BenchError(f"missing header {header_path}")
        header = f'.include "{header_path}"\n.include "{netlist}"'
    else:
        settings = spice.corner(corner)
        models = spice.pdk_file(spice.MODEL_LIB)
        cells = [(Path(extracted) / f"{name}.spice").resolve() for name in (CELL, "ox_inv_4")]
        for path in cells:
            spice.subckt_ports(path, path.stem)
        header = "\n".join([f'.lib "{models}" {settings.process}', f".temp {settings.temp}", f".param vdd={settings.vdd}",
                            *(f'.include "{path}"' for path in cells)])
    path = spice.library_path(spice.corner(corner))
    setup, hold = constraint(path, "setup_rising"), constraint(path, "hold_rising")
    late, aperture = address_late(hold), aperture_late(setup, hold)
    run_dir = run_dir or REPO / "build" / "late_address" / corner
    text, log = spice.simulate(deck_text(late, aperture, header), run_dir, "dnand_late_address", ngspice)
    figures = spice.measures(text, FIGURES, log)
    return figures | {"address_late_ps": late * 1e12, "aperture_late_ps": aperture * 1e12, "hold_ps": hold * 1e12,
                      "setup_ps": setup * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The late-address bench of ox_dnand3pc_2, its A fall timed from the corner's Liberty hold.")
    parser.add_argument("--extracted", type=Path, metavar="DIR", help="simulate DIR/<cell>.spice instead of the netlist that signoff hands over")
    parser.add_argument("--corner", default="tt", help="a corner of the locked limits file, with --extracted")
    parser.add_argument("--run-dir", type=Path)
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        figures = run(args.extracted, args.corner if args.extracted else None, args.run_dir, args.ngspice)
    except BenchError as error:
        print(f"late_address: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
