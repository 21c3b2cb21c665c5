"""Layer-by-layer XOR of one cell in two GDS files."""

# python3 scripts/xor_layers.py A.gds B.gds CELL 65/20 66/20 ...
# klayout -b -r scripts/xor_layers.py -rd gds_a=A.gds -rd gds_b=B.gds -rd cell=CELL -rd layers="65/20 66/20"

import argparse
import math
import os
import sys
import tomllib

try:
    import klayout.db as db
except ImportError:
    import pya as db

USAGE_ERROR = 2


def fail(message):
    print(f"xor_layers: {message}", file=sys.stderr)
    sys.exit(USAGE_ERROR)


def layer_names():
    """Names of the GDS layers, from the rule file's [layers] table."""
    rules = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rules", "sky130_ox16.toml")
    try:
        with open(rules, "rb") as handle:
            table = tomllib.load(handle)["layers"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read the layers of {rules}: {error}")
    return {tuple(pair): name for name, pair in table.items()}


def parse_layer(text):
    try:
        layer, datatype = (int(part) for part in text.split("/"))
    except ValueError:
        fail(f"bad layer \"{text}\", expected LAYER/DATATYPE")
    return layer, datatype


def read_cell(path, cell_name):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"cell {cell_name} not found in {path}")
    return layout, cell


def layer_region(layout, cell, layer, datatype, dbu):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    if layout.dbu != dbu:
        region = region.transformed(db.ICplxTrans(layout.dbu / dbu))
    return region


def compare(path_a, path_b, cell_name, layers):
    layout_a, cell_a = read_cell(path_a, cell_name)
    layout_b, cell_b = read_cell(path_b, cell_name)

    # Compare on the finer of the two grids, which must divide the coarser.
    dbu = min(layout_a.dbu, layout_b.dbu)
    ratio = max(layout_a.dbu, layout_b.dbu) / dbu
    if not math.isclose(ratio, round(ratio)):
        fail(f"database units {layout_a.dbu} and {layout_b.dbu} do not share a grid")

    names = layer_names()
    failed = False
    for layer, datatype in layers:
        label = f"{layer}/{datatype}"
        name = names.get((layer, datatype), "")
        region_a = layer_region(layout_a, cell_a, layer, datatype, dbu)
        region_b = layer_region(layout_b, cell_b, layer, datatype, dbu)

        if region_a.is_empty() and region_b.is_empty():
            print(f"{label:<7} {name:<6} absent from both")
            continue
        if region_a.is_empty() or region_b.is_empty():
            missing = path_a if region_a.is_empty() else path_b
            print(f"{label:<7} {name:<6} missing from {missing}")
            failed = True
            continue

        differences = (region_a ^ region_b).merged().count()
        print(f"{label:<7} {name:<6} {differences}")
        if differences:
            failed = True

    return 1 if failed else 0


def arguments():
    # KLayout's -rd options arrive as globals, so batch mode is recognised by them.
    if "gds_a" in globals():
        names = ("gds_a", "gds_b", "cell", "layers")
        missing = [name for name in names if name not in globals()]
        if missing:
            fail("missing -rd " + ", ".join(missing))
        return gds_a, gds_b, cell, layers.replace(",", " ").split()

    parser = argparse.ArgumentParser(description="XOR one cell of two GDS files per layer.")
    parser.add_argument("gds_a")
    parser.add_argument("gds_b")
    parser.add_argument("cell")
    parser.add_argument("layers", nargs="+", help="LAYER/DATATYPE")
    options = parser.parse_args()
    return options.gds_a, options.gds_b, options.cell, options.layers


def main():
    path_a, path_b, cell_name, layer_texts = arguments()
    if not layer_texts:
        fail("no layers given")
    layers = [parse_layer(text) for text in layer_texts]
    return compare(path_a, path_b, cell_name, layers)


if __name__ == "__main__" or "gds_a" in globals():
    sys.exit(main())
