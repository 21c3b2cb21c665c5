"""Every committed LEF read by OpenROAD on top of the sky130_fd_sc_hd technology LEF."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
SITE_LEF = CELLS / "ox16site.lef"

TIMEOUT_SECONDS = 120

# Lines OpenROAD may print for a clean read. Anything else, warnings
# included, fails the check.
READ_LINE = re.compile(r"\[INFO ODB-0227\] LEF file: (.+?)(, created .*)?$")
SITE_LINE = re.compile(r"oxcade site (\S+) (\S+)$")
MACRO_LINE = re.compile(r"oxcade macro (\S+) (\S+) (\S+) (\S+)$")

# The db is listed after the reads, so a LEF that OpenROAD reads but
# quietly throws away still shows up as a missing site or macro.
LISTING = """\
foreach lib [[ord::get_db] getLibs] {
    foreach site [$lib getSites] {
        puts "oxcade site [$lib getName] [$site getName]"
    }
    foreach master [$lib getMasters] {
        set site [$master getSite]
        if {$site == "NULL"} {
            set site_name -
        } else {
            set site_name [$site getName]
        }
        puts "oxcade macro [$lib getName] [$master getName] [$master getType] $site_name"
    }
}
"""

# A clean site LEF for the checks of the check
SAMPLE_SITE = """\
VERSION 5.8 ;
SITE ox16site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.460 BY 5.440 ;
END ox16site
END LIBRARY
"""


def committed_lefs():
    return [SITE_LEF] + sorted(CELLS.glob("*/*.lef"))


def tech_lef():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    if not path.is_file():
        pytest.fail(f"no technology LEF at {path}")
    return path


def tcl_word(path):
    return "{" + str(path) + "}"


def run_openroad(lefs, workdir):
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH")

    lines = [f"read_lef {tcl_word(tech_lef())}"]
    lines += [f"read_lef {tcl_word(lef)}" for lef in lefs]
    script = workdir / "read_lefs.tcl"
    script.write_text("\n".join(lines) + "\n" + LISTING)

    command = [openroad, "-exit", "-no_init", "-no_splash", str(script)]
    try:
        return subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        pytest.fail(f"openroad took more than {TIMEOUT_SECONDS} s to read {len(lefs)} LEF files")


def problems(site_lef, cell_lefs, workdir):
    """What is wrong with reading the site LEF and then the cell LEFs, as a list of lines.

    OpenROAD names a library after its file, so the site must come from
    the site LEF's library and each macro from its own file's library.
    """
    result = run_openroad([site_lef] + cell_lefs, workdir)
    found = []
    if result.returncode != 0:
        found.append(f"openroad exited with {result.returncode}")

    read = set()
    sites = set()
    macros = {}
    for line in (result.stdout + result.stderr).splitlines():
        line = line.strip()
        if not line:
            continue
        if match := READ_LINE.match(line):
            read.add(match.group(1))
        elif match := SITE_LINE.match(line):
            sites.add((match.group(1), match.group(2)))
        elif match := MACRO_LINE.match(line):
            macros[(match.group(1), match.group(2))] = (match.group(3), match.group(4))
        else:
            found.append(f"openroad printed: {line}")

    for lef in [site_lef] + cell_lefs:
        if str(lef) not in read:
            found.append(f"{lef} was not read")

    site = site_lef.stem
    if (site, site) not in sites:
        found.append(f"site {site} was not read from {site_lef}")

    for lef in cell_lefs:
        name = lef.stem
        if (name, name) not in macros:
            found.append(f"macro {name} was not read from {lef}")
            continue
        kind, macro_site = macros[(name, name)]
        if macro_site != site:
            found.append(f"macro {name} ({kind}) is on site {macro_site}, not {site}")

    return found


def test_committed_lefs_read_cleanly(tmp_path):
    lefs = committed_lefs()
    assert SITE_LEF.is_file(), f"{SITE_LEF} is missing"
    assert len(lefs) > 1, "no cell LEFs under cells/"
    found = problems(lefs[0], lefs[1:], tmp_path)
    assert not found, "\n".join(found)


def test_glued_class_fails(tmp_path):
    site = tmp_path / "ox16site.lef"
    site.write_text(SAMPLE_SITE.replace("CLASS CORE ;", "CLASS CORE;"))
    found = problems(site, [], tmp_path)
    assert any("LEFPARS" in line for line in found), "\n".join(found)
    assert f"site ox16site was not read from {site}" in found


def test_missing_site_fails(tmp_path):
    site = tmp_path / "renamed" / "ox16site.lef"
    site.parent.mkdir()
    site.write_text(SAMPLE_SITE.replace("ox16site", "other"))
    found = problems(site, [], tmp_path)
    assert found == [f"site ox16site was not read from {site}"]


def test_missing_file_fails(tmp_path):
    site = tmp_path / "ox16site.lef"
    found = problems(site, [], tmp_path)
    assert any("does not exist" in line for line in found), "\n".join(found)
    assert f"{site} was not read" in found
