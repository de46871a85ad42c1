"""Corners the kit ships no Liberty for: names, the written header, and one-line errors."""

import json
from pathlib import Path

import numpy as np
import pytest

import ugrol.characterise
from ugrol import UgrolError
from ugrol.cli import main
from ugrol.kit import Corner, Kit
from ugrol.liberty import read_header, read_library_info, write_library

CASES = Path(__file__).parent / "cases"
COMMENT = "Constraints: goal definition (test library written from tests/cases/dfxtp_1_result.json)."
GARBLED = ["tt_25C_1v8", "typical", "tt_025C_1v80x", "tt_025C_1v80\n", "tt_040C_1v80 "]


@pytest.fixture
def result():
    return json.loads((CASES / "dfxtp_1_result.json").read_text())


def one_line(error):
    text = str(error.value)
    assert text and "\n" not in text, repr(text)
    return text


@pytest.mark.parametrize("name, temp, vdd", [
    ("tt_040C_1v80", 40, 1.8), ("tt_000C_0v85", 0, 0.85), ("tt_025C_0v90", 25, 0.9),
])
def test_unshipped_corner_parses(name, temp, vdd):
    corner = Corner.parse(name)
    assert (corner.name, corner.process, corner.temp, corner.vdd) == (name, "tt", temp, vdd)


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_corner_is_one_line(name):
    with pytest.raises(UgrolError) as error:
        Corner.parse(name)
    assert one_line(error).startswith(f"corner name {name!r} ")


def test_unknown_kit_is_one_line():
    with pytest.raises(UgrolError) as error:
        Kit("nokit")
    assert one_line(error).startswith("kit 'nokit' not found")


@pytest.mark.parametrize("name", ["tt_040C_1v80", "tt_000C_0v85", "tt_025C_0v90"])
def test_unshipped_corner_reads_as_one_line(kit, name):
    path = kit.liberty_path(name)
    assert path == kit.folder / "lib" / f"sky130_fd_sc_hd__{name}.lib"
    assert not kit.has_corner(name)
    for read in (lambda: kit.header(name), lambda: kit.cell_tables(name, "sky130_fd_sc_hd__dfxtp_1")):
        with pytest.raises(UgrolError) as error:
            read()
        assert one_line(error) == f"{path}: the kit ships no Liberty file for corner {name}"


def test_has_corner_refuses_a_garbled_name(kit):
    with pytest.raises(UgrolError) as error:
        kit.has_corner("tt_25C_1v8")
    one_line(error)


@pytest.mark.parametrize("name, temp, vdd", [("tt_040C_1v80", 40, 1.8), ("tt_000C_0v85", 0, 0.85)])
def test_library_at_unshipped_corner(tmp_path, kit, result, name, temp, vdd):
    header = kit.header()
    path = write_library(tmp_path / f"{name}.lib", header, Corner.parse(name), [result], "goal", kit.area, COMMENT)

    # nominal and operating values follow the corner (voltage_unit 1V, so volts as written)
    info = read_library_info(path)
    assert info["library"] == f"ugrol_sky130_fd_sc_hd__{name}"
    assert info["nom_temperature"] == temp
    assert info["nom_voltage"] == vdd
    assert info["voltage_map"] == {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    assert info["default_operating_conditions"] == name
    assert info["operating_conditions"] == {name: {"process": 1, "temperature": temp, "voltage": vdd}}

    # units, thresholds and the driver waveform follow the kit's tt_025C_1v80 file
    assert header.path == kit.liberty_path("tt_025C_1v80")
    back = read_header(path)
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
                "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library", "driver_waveform_name", "driver_waveform_template",
                "driver_waveform_variables"):
        assert getattr(back, key) == getattr(header, key), key
    assert back.time_unit == (1.0, "ns") and back.slew_derate_from_library == 1.0
    assert back.driver_waveform_name == "ramp"
    for key in ("driver_waveform_index_1", "driver_waveform_index_2", "driver_waveform_values"):
        np.testing.assert_allclose(getattr(back, key), getattr(header, key), rtol=1e-9, atol=0, err_msg=key)


@pytest.mark.parametrize("words", [
    ["--cell", "dfxtp_1", "--corner", "tt_25C_1v8"],
    ["--cell", "dfxtp_1", "--corner", "tt_025C_1v80", "--corner", "typical"],
    ["--kit", "nokit", "--cell", "dfxtp_1", "--corner", "tt_025C_1v80"],
    ["--cell", "nocell_1", "--corner", "tt_025C_1v80"],
])
def test_characterise_refuses_bad_names(tmp_path, monkeypatch, capsys, words):
    runs = tmp_path / "runs"
    monkeypatch.setattr(ugrol.characterise, "RUNS", runs)
    status = main(["characterise", "--run", "t", *words])
    out, err = capsys.readouterr()
    assert status == 1
    assert err.startswith("ugrol: ") and err.endswith("\n") and err.count("\n") == 1, repr(err)
    assert out == ""
    assert not runs.exists()
