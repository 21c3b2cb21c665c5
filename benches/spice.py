"""Netlists, ngspice runs and logs, corners and kit files, as the benches read them."""

import functools
import math
import os
import re
import subprocess
import tomllib
from collections import namedtuple
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
LIMITS = REPO / "signoff" / "oxcade.limits.toml"
RULES = REPO / "rules" / "sky130_ox16.toml"
OXCADE = REPO / "target" / "release" / "oxcade"

MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_LIBRARY = "sky130_fd_sc_hd"
KIT_NETLIST = f"sky130A/libs.ref/{KIT_LIBRARY}/spice/{KIT_LIBRARY}.spice"
KIT_LIBERTY = f"sky130A/libs.ref/{KIT_LIBRARY}/lib/{KIT_LIBRARY}__tt_025C_1v80.lib"

Corner = namedtuple("Corner", "name process vdd temp")


class BenchError(Exception):
    pass


def stated(key, unit, scale, most, path):
    """A number of the rule file's [stated] table, above 0 and at most `most` in its unit, in SI units."""
    try:
        rules = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    value = rules.get("stated", {}).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= most:
        raise BenchError(f"{path}: stated.{key} must be a number of {unit} above 0 and at most {most}")
    return value * scale


def load_per_drive(path=RULES):
    """The rule file's load on every output for each unit of a cell's drive, in F."""
    return stated("load_per_drive_ff", "fF", 1e-15, 1000, path)


def pair_skew(path=RULES):
    """The rule file's skew between the two pins of a dual-rail pair for which the views hold, in s."""
    return stated("pair_skew_ps", "ps", 1e-12, 500, path)


def corners(path=LIMITS):
    """{name: Corner} from the [[corner]] entries of the locked limits file."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise BenchError(f"{path} has no [[corner]]")

    found = {}
    for number, entry in enumerate(entries, 1):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise BenchError(f"{path}: corner {number} has no name")
        if name in found:
            raise BenchError(f"{path}: corner {name} is given twice")
        if not isinstance(entry.get("process"), str):
            raise BenchError(f"{path}: corner {name} has no process")
        for key in ("vdd", "temp"):
            if not isinstance(entry.get(key), (int, float)) or isinstance(entry.get(key), bool):
                raise BenchError(f"{path}: corner {name} has no number for {key}")
        if entry["vdd"] <= 0:
            raise BenchError(f"{path}: corner {name} has a supply of {entry['vdd']} V")
        found[name] = Corner(name, entry["process"], entry["vdd"], entry["temp"])
    return found


def corner(name, path=LIMITS):
    found = corners(path)
    if name not in found:
        raise BenchError(f"{path} has no corner {name}")
    return found[name]


def library_path(corner):
    """The committed Liberty of a corner of the locked limits file, named as oxcade lib names it."""
    degrees = f"n{-int(corner.temp):02d}" if corner.temp < 0 else f"{int(corner.temp):03d}"
    return REPO / "lib" / (f"oxcade__{corner.name}_{degrees}C_{corner.vdd:.2f}".replace(".", "v") + ".lib")


def pdk_file(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_file():
        raise BenchError(f"missing PDK file {path}")
    return path


def subckt(path, name):
    """(ports, lines of the body) of one subcircuit of a netlist, continuation lines joined.
    SPICE names are not case sensitive, so neither is the subcircuit's name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {path}: {error}") from None
    ports, body = None, []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 2 and words[1].lower() == name.lower():
                ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            return ports, body
        elif keyword == ".subckt":
            break
        else:
            body.append(line)
    if ports is None:
        raise BenchError(f"{path} holds no .subckt {name}")
    raise BenchError(f"{path}: .subckt {name} has no .ends")


def subckt_ports(path, name):
    return subckt(path, name)[0]


def printed(text):
    """{name: [value as printed]} of every `name = value` line, names in lower case."""
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        found.setdefault(match.group(1).lower(), []).append(match.group(2))
    return found


@functools.lru_cache(maxsize=4)
def printed_once(text):
    """printed(text), kept for the last few logs, since a bench reads one log case by case; the
    result is shared and only read."""
    return printed(text)


def measures(text, names, log):
    """{name: value} of the `name = value` lines that ngspice prints, for every name asked for."""
    lines = printed_once(text)
    values = {}
    for name in names:
        found = lines.get(name.lower(), [])
        if not found:
            errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
            raise BenchError(f"no result for {name} in {log}" + (f" ({errors[0]})" if errors else ""))
        if len(found) > 1:
            raise BenchError(f"{name} is printed {len(found)} times in {log}")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"garbled result {name} = {found[0]} in {log}")
        values[name] = value
    return values


def simulate(deck, run_dir, name, ngspice):
    """ngspice's output on the deck, written with its log into run_dir."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    path, log = run_dir / f"{name}.spice", run_dir / f"{name}.log"
    path.write_text(deck)
    try:
        done = subprocess.run([ngspice, "-b", path.name], cwd=run_dir, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {ngspice}: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exit status {done.returncode}, see {log}")
    return text, log


def signoff_setting(names):
    """What signoff hands a command bench: a header that includes its models and netlist, the
    netlist, the ports of each named subcircuit in it, the supply, the corner and the run folder."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner_name = os.environ["SIGNOFF_CORNER"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"outside signoff, give --extracted DIR ({error})") from None
    if not header.is_file():
        raise BenchError(f"missing header {header}")
    ports = {name: subckt_ports(netlist, name) for name in names}
    return f'.include "{header}"\n.include "{netlist}"', netlist, ports, vdd, corner_name, run_dir


def extracted_setting(names, folder, corner_name):
    """The same for DIR/<name>.spice at a corner of the locked limits file, with the kit's models."""
    settings = corner(corner_name)
    models = pdk_file(MODEL_LIB)
    paths = {name: (Path(folder) / f"{name}.spice").resolve() for name in names}
    ports = {name: subckt_ports(path, name) for name, path in paths.items()}
    text = "\n".join([f'.lib "{models}" {settings.process}', f".temp {settings.temp}",
                      *(f'.include "{path}"' for path in paths.values())])
    return text, paths, ports, settings.vdd


def sizing_netlist(cell, run_dir):
    """The cell's sizing netlist at the widths of its CDL, with the generator's junctions, as
    subcircuit <cell>_schematic, written by oxcade into run_dir."""
    path = (Path(run_dir) / f"{cell}_schematic.spice").resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run([str(OXCADE), "size", cell, "--root", str(REPO), "--schematic", str(path)],
                              capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {OXCADE}: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"oxcade size {cell} --schematic failed: {done.stderr.strip()}")
    return path
