"""max_transition and max_capacitance: the load limit from the CLK to Q tables, the writer and reader, OpenSTA."""

import copy
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ugrol import UgrolError
from ugrol.kit import Corner
from ugrol.liberty import max_capacitance, read_header, read_library, write_library

ROOT = Path(__file__).parents[1]
# run r10's near-threshold library, whose CLK to Q tables span the whole scaled kit range
SAMPLE = ROOT / "tests" / "cases" / "r10_0v90" / "ugrol_sky130_fd_sc_hd__tt_025C_0v90.lib"
STA_SCRIPT = ROOT / "sta" / "read_liberty.tcl"
NETLIST = ROOT / "tests" / "cases" / "two_flop.v"
DFXTP_1 = "sky130_fd_sc_hd__dfxtp_1"
COMMENT = "Constraints: goal definition (test library: run r10's sample with max_transition and max_capacitance)."
NS = 1e-9
PS = 1e-12
PF = 1e-12
FF = 1e-15


@pytest.fixture(scope="module")
def recorded():
    return read_library(SAMPLE)[DFXTP_1]


def clk_to_q(cell):
    (group,) = [g for g in cell["delays"] if g["timing_type"] == "rising_edge" and g["pin"] == "Q"]
    return group


# ---- the recorded run r10 at tt_025C_0v90


def test_max_capacitance_against_a_hand_calculation(recorded):
    # Top 6191 ps allows the clock slews 0.242789476, 0.5596443096, 1.290010895 and 2.973539829 ns
    # (6.854213977 ns lies above). The worst transition is rise_transition at every load:
    #   0.00900162 pF: max(3.7193, 3.7195, 3.7193, 3.7193) = 3.7195 ns
    #   0.0235923 pF:  max(8.8782, 8.8783, 8.8783, 8.8783) = 8.8783 ns
    share = (6.191 - 3.7195) / (8.8783 - 3.7195)
    want = (0.00900162 + share * (0.0235923 - 0.00900162)) * PF
    assert want == pytest.approx(0.01599178547 * PF, rel=1e-9, abs=0)
    assert max_capacitance(clk_to_q(recorded), 6191 * PS) == pytest.approx(want, rel=1e-9, abs=0)


def test_a_top_between_two_clock_slew_points(recorded):
    # Top 2 ns allows 0.242789476, 0.5596443096 and 1.290010895 ns only.
    #   0.00343455 pF: max(1.7587, 1.7587, 1.758) = 1.7587 ns
    #   0.00900162 pF: max(3.7193, 3.7195, 3.7193) = 3.7195 ns
    # The 2.973539829 ns row, left out, has 1.7588 ns at 0.00343455 pF.
    span = 0.00900162 - 0.00343455
    want = (0.00343455 + (2.0 - 1.7587) / (3.7195 - 1.7587) * span) * PF
    with_next_row = (0.00343455 + (2.0 - 1.7588) / (3.7195 - 1.7588) * span) * PF
    got = max_capacitance(clk_to_q(recorded), 2 * NS)
    assert got == pytest.approx(want, rel=1e-9, abs=0)
    assert got != pytest.approx(with_next_row, rel=1e-6, abs=0)


def test_a_top_past_the_last_load_gives_the_last_load(recorded):
    # Every clock slew is allowed from 36.4184214 ns. At 0.162058 pF the worst is 57.8803 ns (rise_transition,
    # 6.854213977 ns row), at 0.0618331 pF it is 22.416 ns (2.973539829 ns row).
    delay = clk_to_q(recorded)
    assert max_capacitance(delay, 58 * NS) == pytest.approx(0.162058 * PF, rel=1e-12, abs=0)
    assert max_capacitance(delay, 100 * NS) == pytest.approx(0.162058 * PF, rel=1e-12, abs=0)
    want = (0.0618331 + (57.8 - 22.416) / (57.8803 - 22.416) * (0.162058 - 0.0618331)) * PF
    assert max_capacitance(delay, 57.8 * NS) == pytest.approx(want, rel=1e-9, abs=0)


def test_a_top_below_the_first_clock_slew_fails(recorded):
    with pytest.raises(UgrolError, match=r"rising_edge CLK to Q: the first input_net_transition point 2.42789e-10 s"):
        max_capacitance(clk_to_q(recorded), 0.2 * NS)


def test_a_top_below_the_first_load_transition_fails(recorded):
    # 0.6 ns allows 0.242789476 and 0.5596443096 ns; at 0.0005 pF the worst is 0.7391 ns
    with pytest.raises(UgrolError, match=r"no load in range, the output transition is 7.391e-10 s"):
        max_capacitance(clk_to_q(recorded), 0.6 * NS)


def test_written_limits_read_back(tmp_path, kit, recorded):
    cell = copy.deepcopy(recorded)
    top = 6191 * PS
    load = max_capacitance(clk_to_q(cell), top)
    for pin in ("CLK", "D"):
        cell["pins"][pin]["max_transition"] = top
    cell["pins"]["Q"]["max_capacitance"] = load
    path = write_library(tmp_path / "range.lib", read_header(SAMPLE), Corner.parse("tt_025C_0v90"), [cell], "goal",
                         kit.area, COMMENT)
    text = path.read_text()
    assert text.count("max_transition : 6.191;") == 2
    assert "max_capacitance : 0.01599178547;" in text
    pins = read_library(path)[DFXTP_1]["pins"]
    assert pins["CLK"]["max_transition"] == pytest.approx(top, rel=1e-12, abs=0)
    assert pins["D"]["max_transition"] == pytest.approx(top, rel=1e-12, abs=0)
    assert pins["Q"]["max_capacitance"] == pytest.approx(load, rel=1e-9, abs=0)
    assert "max_capacitance" not in pins["D"] and "max_transition" not in pins["Q"]


def test_opensta_reads_both_limits(tmp_path, kit, recorded):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    cell = copy.deepcopy(recorded)
    for pin in ("CLK", "D"):
        cell["pins"][pin]["max_transition"] = 6191 * PS
    cell["pins"]["Q"]["max_capacitance"] = 0.015991785 * PF
    path = write_library(tmp_path / "range.lib", read_header(SAMPLE), Corner.parse("tt_025C_0v90"), [cell], "goal",
                         kit.area, COMMENT)
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                         env={**os.environ, "UGROL_LIBERTY": str(path)}, capture_output=True, text=True, timeout=60)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert "Warning" not in out and "Error" not in out, out
    assert f"Cell {DFXTP_1}" in out, out

    # OpenSTA must take them as limits on the two-flop path
    script = tmp_path / "limits.tcl"
    script.write_text(f"read_liberty {path}\nread_verilog {NETLIST}\nlink_design two_flop\n"
                      "report_check_types -max_slew -max_capacitance -verbose -digits 6\nexit\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=60)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "Warning" not in out and "Error" not in out, out
    assert "max slew    6.191000" in out and "max capacitance    0.015992" in out, out


# ---- the writer's checks


@pytest.mark.parametrize("pin, key, value, message", [
    ("D", "max_transition", math.nan, r"pin D: max_transition nan s is not a positive finite number"),
    ("D", "max_transition", math.inf, r"pin D: max_transition inf s is not"),
    ("CLK", "max_transition", 0.0, r"pin CLK: max_transition 0.0 s is not"),
    ("Q", "max_capacitance", -1e-15, r"pin Q: max_capacitance -1e-15 F is not"),
    ("Q", "max_capacitance", "0.016", r"pin Q: max_capacitance '0.016' F is not"),
    ("Q", "max_capacitance", None, r"pin Q: max_capacitance None F is not"),
    ("D", "max_capacitance", 1e-14, r"pin D: max_capacitance is given on an input"),
])
def test_a_bad_limit_writes_nothing(tmp_path, kit, recorded, pin, key, value, message):
    cell = copy.deepcopy(recorded)
    cell["pins"][pin][key] = value
    with pytest.raises(UgrolError, match=rf"cell {DFXTP_1} {message}"):
        write_library(tmp_path / "bad.lib", read_header(SAMPLE), Corner.parse("tt_025C_0v90"), [cell], "goal",
                      kit.area, COMMENT)
    assert list(tmp_path.iterdir()) == []


def test_the_smallest_positive_limits_are_written(tmp_path, kit, recorded):
    cell = copy.deepcopy(recorded)
    cell["pins"]["D"]["max_transition"] = 1e-21
    cell["pins"]["Q"]["max_capacitance"] = 1e-24
    path = write_library(tmp_path / "small.lib", read_header(SAMPLE), Corner.parse("tt_025C_0v90"), [cell], "goal",
                         kit.area, COMMENT)
    pins = read_library(path)[DFXTP_1]["pins"]
    assert pins["D"]["max_transition"] == pytest.approx(1e-21, rel=1e-9, abs=0)
    assert pins["Q"]["max_capacitance"] == pytest.approx(1e-24, rel=1e-9, abs=0)


# ---- the rule on small tables
#
# Clock slews 10, 200 and 800 ps; loads 1, 2 and 4 fF. The 800 ps row is 900 ps everywhere, so a top below
# 800 ps that took it in would find no load in range.

SLEWS = [10 * PS, 200 * PS, 800 * PS]
LOADS = [1 * FF, 2 * FF, 4 * FF]
RISE = [[100, 200, 400], [120, 250, 380], [900, 900, 900]]
FALL = [[90, 180, 500], [80, 170, 350], [900, 900, 900]]


def group(rise=RISE, fall=FALL, slews=SLEWS, loads=LOADS):
    def table(values):
        return {"index_1": list(slews), "index_2": list(loads), "values": [[v * PS for v in row] for row in values]}
    return {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
            "rise_transition": table(rise), "fall_transition": table(fall)}


def test_the_worst_transition_in_every_order():
    # worst at 2 fF is 250 ps (rise, 200 ps row), at 4 fF 500 ps (fall, 10 ps row): 2 + 50 / 250 x 2 = 2.4 fF
    assert max_capacitance(group(), 300 * PS) == pytest.approx(2.4 * FF, rel=1e-12, abs=0)
    assert max_capacitance(group(rise=FALL, fall=RISE), 300 * PS) == pytest.approx(2.4 * FF, rel=1e-12, abs=0)
    swapped = [1, 0, 2]
    rows = group(rise=[RISE[k] for k in swapped], fall=[FALL[k] for k in swapped])
    assert max_capacitance(rows, 300 * PS) == pytest.approx(2.4 * FF, rel=1e-12, abs=0)


@pytest.mark.parametrize("top_ps, want_ff", [
    (500, 4.0),  # the worst at the last load exactly
    (499.999, 2 + 249.999 / 250 * 2),  # just below it
    (700, 4.0),  # past it, 800 ps row still left out
    (100, 1.0),  # 10 ps row alone, its 100 ps at 1 fF exactly
    (10, None),  # the first clock slew, where 100 ps at 1 fF is already above
    (99.999, None),
    (9.999, None),  # just below the first clock slew
])
def test_just_inside_and_just_past_each_limit(top_ps, want_ff):
    if want_ff is None:
        with pytest.raises(UgrolError, match=r"no load in range|first input_net_transition"):
            max_capacitance(group(), top_ps * PS)
    else:
        assert max_capacitance(group(), top_ps * PS) == pytest.approx(want_ff * FF, rel=1e-12, abs=0)


def test_which_limit_fails_first():
    with pytest.raises(UgrolError, match=r"first input_net_transition point 1e-11 s lies above the top slew 9.999e-12 s"):
        max_capacitance(group(), 9.999 * PS)
    with pytest.raises(UgrolError, match=r"no load in range, the output transition is 1e-10 s at the first load 1e-15 F"):
        max_capacitance(group(), 99.999 * PS)


def test_a_transition_that_falls_with_load_fails():
    rise = [[100, 200, 240], [120, 250, 240], [900, 900, 900]]
    fall = [[90, 180, 240], [80, 170, 240], [900, 900, 900]]
    with pytest.raises(UgrolError, match=r"falls from 2.5e-10 s to 2.4e-10 s as the load grows from 2e-15 F to 4e-15 F"):
        max_capacitance(group(rise=rise, fall=fall), 300 * PS)


def without(form):
    spoilt = group()
    del spoilt[form]
    return spoilt


def with_value(form, row, column, value):
    spoilt = group()
    spoilt[form]["values"][row][column] = value
    return spoilt


def with_index(form, key, values):
    spoilt = group()
    spoilt[form][key] = values
    return spoilt


@pytest.mark.parametrize("delay, top, message", [
    (without("fall_transition"), 300 * PS, r"the fall_transition table is missing"),
    (without("rise_transition"), 300 * PS, r"the rise_transition table is missing"),
    (with_index("fall_transition", "index_2", [1 * FF, 2 * FF, 5 * FF]), 300 * PS, r"different indices"),
    (with_index("rise_transition", "index_1", [10 * PS, 300 * PS, 800 * PS]), 300 * PS, r"different indices"),
    (with_index("rise_transition", "index_2", [1 * FF, 4 * FF, 2 * FF]), 300 * PS, r"not strictly increasing"),
    (with_value("rise_transition", 0, 1, math.nan), 300 * PS, r"rise_transition values: value nan is not finite"),
    (with_value("fall_transition", 2, 2, math.inf), 300 * PS, r"fall_transition values: value inf is not finite"),
    (with_value("fall_transition", 1, 0, "x"), 300 * PS, r"'x' is not a number"),
    ({"rise_transition": {"index_1": SLEWS}, "fall_transition": group()["fall_transition"]}, 300 * PS,
     r"needs index_1, index_2 and values"),
    (group(), 0.0, r"top slew 0.0 s is not a positive finite time"),
    (group(), -300 * PS, r"is not a positive finite time"),
    (group(), math.nan, r"is not a positive finite time"),
    (group(), None, r"is not a positive finite time"),
    ([1, 2], 300 * PS, r"is not a dict of tables"),
])
def test_a_garbled_delay_group_fails(delay, top, message):
    with pytest.raises(UgrolError, match=message):
        max_capacitance(delay, top)
