"""Kit access: corners, the Liberty header, LEF areas, the driver-waveform edge, the kit's own tables."""

from pathlib import Path

import numpy as np
import pytest

from ugrol import UgrolError
from ugrol.kit import HEADER_CORNER, Corner, Kit, read_header

CASES = Path(__file__).parent / "cases"
DFXTP_1 = "sky130_fd_sc_hd__dfxtp_1"



def test_header_tt_025C_1v80(header):
    assert header.time_unit == (1.0, "ns")
    assert header.voltage_unit == (1.0, "V")
    assert header.current_unit == (1.0, "mA")
    assert header.leakage_power_unit == (1.0, "nW")
    assert header.pulling_resistance_unit == (1.0, "kohm")
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.time_scale == 1e-9
    assert header.cap_scale == 1e-12
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"output_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20.0
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.driver_waveform_name == "ramp"
    assert header.driver_waveform_variables == ("input_net_transition", "normalized_voltage")
    assert header.driver_waveform_index_1[0] == pytest.approx(0.01e-9)
    assert header.driver_waveform_index_1[-1] == pytest.approx(1.5e-9)
    assert list(header.driver_waveform_index_2) == [0.0, 0.5, 1.0]
    assert header.driver_waveform_values.shape == (8, 3)
    assert header.driver_waveform_values[0][2] == pytest.approx(0.016666667e-9)


def test_unknown_kit_names_the_folder():
    with pytest.raises(UgrolError, match=r"'nokit' not found: looked for the folder .*libs\.ref/nokit"):
        Kit("nokit")


def test_missing_liberty_file_is_named(kit):
    with pytest.raises(UgrolError, match=r"sky130_fd_sc_hd__tt_100C_0v85\.lib: the kit ships no Liberty file "
                                         r"for corner tt_100C_0v85$"):
        kit.header("tt_100C_0v85")


def test_liberty_path_of_a_missing_file(kit):
    path = kit.liberty_path("tt_100C_0v85")
    assert path.name == "sky130_fd_sc_hd__tt_100C_0v85.lib" and not path.exists()
    assert kit.has_corner("tt_100C_0v85") is False
    assert kit.has_corner("tt_100C_1v80") is True


def test_header_defaults_to_the_header_corner(kit):
    assert HEADER_CORNER == "tt_025C_1v80"
    assert kit.header().path == kit.liberty_path("tt_025C_1v80")


def test_garbled_header_is_named():
    with pytest.raises(UgrolError, match=r"garbled_header\.lib: the Liberty header does not parse"):
        read_header(CASES / "garbled_header.lib")


def test_missing_attribute_is_named():
    with pytest.raises(UgrolError, match=r"header_without_derate\.lib: .*slew_derate_from_library is missing"):
        read_header(CASES / "header_without_derate.lib")


@pytest.mark.parametrize(
    "name, process, temp, vdd",
    [("tt_025C_1v80", "tt", 25, 1.8), ("tt_100C_0v85", "tt", 100, 0.85), ("ss_n40C_1v60", "ss", -40, 1.6)],
)
def test_corner_parse_and_make(name, process, temp, vdd):
    corner = Corner.parse(name)
    assert (corner.process, corner.temp, corner.vdd) == (process, temp, vdd)
    assert Corner.make(process, temp, vdd) == corner
    assert corner.name == name


@pytest.mark.parametrize(
    "name", ["", "tt_25C_1v80", "tt_025C_1v8", "tt_025c_1v80", "tt_025C_1.80", "xx_025C_1v80", "tt_n025C_1v80",
             "tt_025C_1v80_ccsnoise"],
)
def test_corner_parse_rejects(name):
    with pytest.raises(UgrolError, match="corner"):
        Corner.parse(name)


def test_corner_name_must_agree():
    with pytest.raises(UgrolError, match="disagrees"):
        Corner("tt_025C_1v80", "tt", 100.0, 1.8)


def test_area_from_lef(kit):
    assert kit.area(DFXTP_1) == pytest.approx(7.36 * 2.72, abs=1e-9)


def test_area_missing_macro(kit):
    with pytest.raises(UgrolError, match=r"sky130_fd_sc_hd\.lef: MACRO sky130_fd_sc_hd__nocell_1 is missing"):
        kit.area("sky130_fd_sc_hd__nocell_1")


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("slew", [0.01e-9, 0.1e-9, 0.5e-9, 1.5e-9, 3e-9])
def test_edge_thresholds(header, slew, direction):
    times, shares = header.edge(slew, direction)
    assert np.all(np.diff(times) > 0)
    assert shares[0] == 0.0 and shares[-1] == 1.0
    t20, t50, t80 = np.interp([0.2, 0.5, 0.8], shares, times)
    assert t80 - t20 == pytest.approx(slew, rel=1e-12, abs=1e-21)
    assert t50 == pytest.approx(0.0, abs=1e-21)


def test_edge_rejects_bad_slew(header):
    for slew in (0.0, -1e-10, float("nan")):
        with pytest.raises(UgrolError, match="slew"):
            header.edge(slew)


def test_kit_cell_tables(kit):
    cell = kit.cell_tables("tt_025C_1v80", DFXTP_1)
    assert cell["cell"] == DFXTP_1
    assert cell["pins"]["CLK"]["clock"] is True
    assert cell["pins"]["D"]["rise_capacitance"] == pytest.approx(1.674e-15)
    kinds = [(c["pin"], c["related_pin"], c["timing_type"]) for c in cell["constraints"]]
    assert kinds == [("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising")]
    setup = cell["constraints"][0]["rise_constraint"]
    assert setup["index_1"] == pytest.approx([0.01e-9, 0.5e-9, 1.5e-9])
    assert setup["values"][0][0] == pytest.approx(0.0508281e-9)
    delay = cell["delays"][0]
    assert (delay["pin"], delay["related_pin"], delay["timing_type"]) == ("Q", "CLK", "rising_edge")
    assert np.shape(delay["cell_rise"]["values"]) == (7, 7)
