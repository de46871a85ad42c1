"""Liberty writing, reading, interpolation, and reading of the written library by OpenSTA and Yosys."""

import copy
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ugrol import UgrolError
from ugrol.kit import Corner
from ugrol.liberty import bilinear, read_library, read_library_info, write_library

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
STA_SCRIPT = ROOT / "sta" / "read_liberty.tcl"
DFXTP_1 = "sky130_fd_sc_hd__dfxtp_1"
COMMENT = "Constraints: goal definition (test library written from tests/cases/dfxtp_1_result.json)."



@pytest.fixture
def result():
    return json.loads((CASES / "dfxtp_1_result.json").read_text())


def write(path, header, kit, cells, corner="tt_025C_1v80", definition="goal"):
    return write_library(path, header, Corner.parse(corner), cells, definition, kit.area, COMMENT)


def assert_close(got, want, where="cell"):
    """Equal structure; numbers equal to 1e-9 relative (Liberty text keeps 10 significant digits)."""
    if isinstance(want, dict):
        assert isinstance(got, dict) and set(got) == set(want), f"{where}: keys {sorted(got)} != {sorted(want)}"
        for k in want:
            assert_close(got[k], want[k], f"{where}.{k}")
    elif isinstance(want, list):
        assert isinstance(got, list) and len(got) == len(want), f"{where}: length"
        for i, (g, w) in enumerate(zip(got, want)):
            assert_close(g, w, f"{where}[{i}]")
    elif isinstance(want, bool) or isinstance(want, str):
        assert got == want, f"{where}: {got!r} != {want!r}"
    else:
        assert got == pytest.approx(want, rel=1e-9, abs=1e-24), f"{where}: {got!r} != {want!r}"


def test_round_trip(tmp_path, header, kit, result):
    path = write(tmp_path / "goal.lib", header, kit, [result])
    back = read_library(path)
    assert list(back) == [DFXTP_1]
    assert_close(back[DFXTP_1], {**result, "pulses": []})
    # 0.01 ps detail survives: 1.23456 ns is written in full
    assert back[DFXTP_1]["delays"][0]["cell_rise"]["values"][3][2] == pytest.approx(1.23456e-9, abs=1e-17)
    text = path.read_text()
    assert text.startswith("/*") and COMMENT in text
    info = read_library_info(path)
    assert info["library"] == "ugrol_sky130_fd_sc_hd__tt_025C_1v80"
    assert info["areas"][DFXTP_1] == pytest.approx(20.0192)


def test_round_trip_with_range_limits(tmp_path, header, kit, result):
    limited = copy.deepcopy(result)
    limited["pins"]["CLK"]["max_transition"] = 1.5e-9
    limited["pins"]["D"]["max_transition"] = 1.25e-9
    limited["pins"]["Q"]["max_capacitance"] = 0.0123456789e-12
    path = write(tmp_path / "goal.lib", header, kit, [limited])
    text = path.read_text()
    assert "max_transition : 1.5;" in text and "max_transition : 1.25;" in text
    assert "max_capacitance : 0.0123456789;" in text
    assert_close(read_library(path)[DFXTP_1], {**limited, "pulses": []})


def test_header_values_come_from_the_corner(tmp_path, header, kit, result):
    # Finding: the kit file is 25 C 1.80 V; nom_* and the voltage_map must follow the corner, never the kit file.
    path = write(tmp_path / "hot.lib", header, kit, [result], corner="tt_100C_0v85", definition="pushout")
    info = read_library_info(path)
    assert info["library"] == "ugrol_sky130_fd_sc_hd__tt_100C_0v85_pushout"
    assert info["nom_process"] == 1
    assert info["nom_temperature"] == 100
    assert info["nom_voltage"] == 0.85
    assert info["voltage_map"] == {"VPWR": 0.85, "VPB": 0.85, "VGND": 0.0, "VNB": 0.0}
    assert info["default_operating_conditions"] == "tt_100C_0v85"
    assert info["operating_conditions"] == {"tt_100C_0v85": {"process": 1, "temperature": 100, "voltage": 0.85}}


def bad_nan(r):
    r["constraints"][0]["fall_constraint"]["values"][1][2] = float("nan")


def bad_shape(r):
    r["delays"][0]["cell_fall"]["values"][2].pop()


def bad_pin(r):
    r["constraints"][1]["related_pin"] = "CK"


@pytest.mark.parametrize("spoil, message", [
    (bad_nan, r"setup_rising D to CLK fall_constraint values: value nan is not finite"),
    (bad_shape, r"rising_edge Q to CLK cell_fall: values do not have the shape of the indices \(4 x 3\)"),
    (bad_pin, r"related_pin CK is missing from the pins"),
])
def test_bad_result_writes_nothing(tmp_path, header, kit, result, spoil, message):
    bad = copy.deepcopy(result)
    spoil(bad)
    with pytest.raises(UgrolError, match=message):
        write(tmp_path / "bad.lib", header, kit, [bad])
    assert list(tmp_path.iterdir()) == []


def test_garbled_library(tmp_path):
    with pytest.raises(UgrolError, match=r"garbled_library\.lib: the Liberty file does not parse"):
        read_library(CASES / "garbled_library.lib")
    with pytest.raises(UgrolError, match=r"missing\.lib: cannot read"):
        read_library(tmp_path / "missing.lib")


# index_1 (1, 2, 4) x index_2 (10, 20, 40, 80); every entry differs and the surface is not bilinear.
TABLE = {
    "index_1": [1.0, 2.0, 4.0],
    "index_2": [10.0, 20.0, 40.0, 80.0],
    "values": [[1.0, 2.5, 4.5, 7.0],
               [3.0, 5.0, 8.5, 13.0],
               [6.0, 9.5, 15.0, 22.0]],
}


@pytest.mark.parametrize("x, y, want", [
    # x = 1.5: halfway 1..2; y = 15: halfway 10..20 -> (1 + 2.5 + 3 + 5) / 4
    (1.5, 15.0, 2.875),
    # last interval in both axes: x = 3 halfway 2..4, y = 60 halfway 40..80 -> (8.5 + 13 + 15 + 22) / 4
    (3.0, 60.0, 14.625),
    # x = 3.5: 0.75 of 2..4; y = 30: halfway 20..40 -> 0.125*5 + 0.125*8.5 + 0.375*9.5 + 0.375*15
    (3.5, 30.0, 10.875),
    # above both axes: tx = ty = 1.5 on the last intervals -> 0.25*8.5 - 0.75*13 - 0.75*15 + 2.25*22
    (5.0, 100.0, 30.625),
    # below both axes: tx = ty = -1 on the first intervals -> 4*1 - 2*2.5 - 2*3 + 1*5
    (0.0, 0.0, -2.0),
])
def test_bilinear_off_grid(x, y, want):
    assert bilinear(TABLE, x, y) == pytest.approx(want, rel=1e-12)


def test_bilinear_exact_on_grid():
    for i, x in enumerate(TABLE["index_1"]):
        for j, y in enumerate(TABLE["index_2"]):
            assert bilinear(TABLE, x, y) == TABLE["values"][i][j]


def test_opensta_reads_the_library(tmp_path, header, kit, result):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    path = write(tmp_path / "goal.lib", header, kit, [result])
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                         env={**os.environ, "UGROL_LIBERTY": str(path)},
                         capture_output=True, text=True, timeout=60)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert "Warning" not in out and "Error" not in out, out
    assert f"Cell {DFXTP_1}" in out and "setup" in out and "hold" in out, out


def test_yosys_reads_the_library(tmp_path, header, kit, result):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    path = write(tmp_path / "goal.lib", header, kit, [result])
    run = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
