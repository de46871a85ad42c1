"""The committed samples: OpenSTA reads every one with no warning, Yosys reads it, and its header is its corner's."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from ugrol.kit import Corner
from ugrol.liberty import read_library, read_library_info

ROOT = Path(__file__).parents[1]
SAMPLES = sorted((ROOT / "samples").glob("*/*.lib"))
CORNERS = ("tt_025C_1v80", "tt_100C_1v80", "tt_025C_0v90")


def test_every_corner_has_both_definitions():
    names = {path.name for path in SAMPLES}
    for corner in CORNERS:
        assert f"ugrol_sky130_fd_sc_hd__{corner}.lib" in names
        assert f"ugrol_sky130_fd_sc_hd__{corner}_pushout.lib" in names


@pytest.mark.parametrize("path", SAMPLES, ids=lambda path: path.name)
def test_opensta_reads_with_no_warning(path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(ROOT / "sta" / "read_liberty.tcl")],
                         env={**os.environ, "UGROL_LIBERTY": str(path)}, capture_output=True, text=True, timeout=120)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert "Warning" not in out and "Error" not in out, out
    assert "Cell sky130_fd_sc_hd__dfxtp_1" in out, out


@pytest.mark.parametrize("path", SAMPLES, ids=lambda path: path.name)
def test_yosys_reads(path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    run = subprocess.run([yosys, "-q", "-p", f"read_liberty -lib {path}; stat"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("path", SAMPLES, ids=lambda path: path.name)
def test_header_is_the_corners_and_names_its_definition(path):
    corner = Corner.parse(path.parent.name)
    info = read_library_info(path)
    pushout = path.stem.endswith("_pushout")
    assert info["library"] == path.stem
    assert info["nom_temperature"] == corner.temp and info["nom_voltage"] == corner.vdd
    assert info["default_operating_conditions"] == corner.name
    text = path.read_text()
    comment = re.match(r"\s*/\*(.*?)\*/", text, re.S).group(1)
    assert ("pushout definition" if pushout else "goal definition") in comment
    assert re.search(r"from run \w+, commit\s+[0-9a-f]{40}", comment), comment
    cells = read_library(path)
    assert set(cells) == expected_cells(corner.name, "ugrol_pushout" if pushout else "ugrol")


def expected_cells(corner_name, configuration):
    """The cells of the configuration's [library], less those that signoff/pending leaves out at the corner."""
    listed = tomllib.loads((ROOT / "signoff" / f"{configuration}.toml").read_text())["library"]["cells"]
    rows = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    return {cell for cell in listed if f"{configuration}:liberty:{cell}/{corner_name}/present" not in rows}
