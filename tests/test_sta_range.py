"""OpenSTA flags a slew past max_transition and a load past max_capacitance on the two-flop path (ugrol.paths)."""

from pathlib import Path

import pytest

from ugrol import UgrolError, paths
from ugrol.liberty import bilinear, read_library

SAMPLE = Path(__file__).parents[1] / "samples" / "tt_025C_1v80" / "ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib"
NS = 1e-9
PF = 1e-12
# The path's slew at ff2/D from the sample's rise_transition table at a 0.01 ns clock is about 0.038 ns with no
# extra load, 0.498 ns with 0.0442 pF on n1, 0.502 ns with 0.0445 pF and 0.874 ns with 0.08 pF.
MAX_TRANSITION = 0.5  # ns, on CLK and D
MAX_CAPACITANCE = 0.0618331  # pF on Q, a load index point of the CLK to Q tables
CLOCK_SLEW = 0.01 * NS
LIMITS = {"CLK": f"max_transition : {MAX_TRANSITION};", "D": f"max_transition : {MAX_TRANSITION};",
          "Q": f"max_capacitance : {MAX_CAPACITANCE};"}


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """The committed sample with the limits set in the pin groups of sky130_fd_sc_hd__dfxtp_1."""
    text = SAMPLE.read_text()
    cell = text.index(f'cell ("{paths.CELL}")')
    for pin, line in LIMITS.items():
        start = text.index("\n", text.index(f'pin ("{pin}") {{', cell)) + 1
        text = text[:start] + f"      {line}\n" + text[start:]
    path = tmp_path_factory.mktemp("limits") / SAMPLE.name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def cell(library):
    found = read_library(library)[paths.CELL]
    assert found["pins"]["D"]["max_transition"] == pytest.approx(MAX_TRANSITION * NS, rel=1e-9)
    assert found["pins"]["CLK"]["max_transition"] == pytest.approx(MAX_TRANSITION * NS, rel=1e-9)
    assert found["pins"]["Q"]["max_capacitance"] == pytest.approx(MAX_CAPACITANCE * PF, rel=1e-9)
    return found


def d_slew(cell, load):
    """The slew at ff2/D from the CLK to Q transition tables: ff1/Q drives the load and ff2's D pin."""
    slews = []
    for edge in ("rise", "fall"):
        table = next(group[f"{edge}_transition"] for group in cell["delays"] if group.get(f"{edge}_transition"))
        slews.append(bilinear(table, CLOCK_SLEW, load + cell["pins"]["D"][f"{edge}_capacitance"]))
    return max(slews)


def flagged(found, kind):
    return {entry["pin"]: entry for entry in found if entry["kind"] == kind}


# ---- OpenSTA on the limited library


def test_no_extra_load_stays_inside(library, cell, tmp_path):
    assert d_slew(cell, 0.0) < MAX_TRANSITION * NS
    assert paths.range_violations(library, CLOCK_SLEW, 0.0, tmp_path) == []


def test_large_load_passes_both_limits(library, cell, tmp_path):
    load = 0.08 * PF
    found = paths.range_violations(library, CLOCK_SLEW, load, tmp_path)
    slew, capacitance = flagged(found, "slew"), flagged(found, "capacitance")
    assert set(slew) == {"ff2/D"} and set(capacitance) == {"ff1/Q"} and len(found) == 2
    assert slew["ff2/D"]["value"] == pytest.approx(d_slew(cell, load), abs=1e-14)
    assert slew["ff2/D"]["limit"] == pytest.approx(MAX_TRANSITION * NS, abs=1e-15)
    d_load = max(cell["pins"]["D"]["rise_capacitance"], cell["pins"]["D"]["fall_capacitance"])
    assert capacitance["ff1/Q"]["value"] == pytest.approx(load + d_load, abs=1e-20)
    assert capacitance["ff1/Q"]["limit"] == pytest.approx(MAX_CAPACITANCE * PF, abs=1e-20)


@pytest.mark.parametrize("load_pf, past", [(0.0442, False), (0.0445, True)])
def test_slew_just_inside_and_just_past(library, cell, tmp_path, load_pf, past):
    assert (d_slew(cell, load_pf * PF) > MAX_TRANSITION * NS) is past
    found = paths.range_violations(library, CLOCK_SLEW, load_pf * PF, tmp_path)
    assert set(flagged(found, "slew")) == ({"ff2/D"} if past else set())
    assert flagged(found, "capacitance") == {}


# 0.0601 pF lies 0.1 fF past the limit, inside the 1 fF band that OpenSTA's own violation count passes.
@pytest.mark.parametrize("load_pf, past", [(0.0599, False), (0.0601, True)])
def test_capacitance_just_inside_and_just_past(library, tmp_path, load_pf, past):
    found = paths.range_violations(library, CLOCK_SLEW, load_pf * PF, tmp_path)
    assert set(flagged(found, "capacitance")) == ({"ff1/Q"} if past else set())
    assert set(flagged(found, "slew")) == {"ff2/D"}


@pytest.mark.parametrize("clock_slew_ns, past", [(0.49, False), (0.51, True)])
def test_clock_slew_just_inside_and_just_past(library, tmp_path, clock_slew_ns, past):
    found = paths.range_violations(library, clock_slew_ns * NS, 0.0, tmp_path)
    slew = flagged(found, "slew")
    assert set(slew) == ({"ff1/CLK", "ff2/CLK"} if past else set()) and len(found) == len(slew)
    for entry in slew.values():
        assert entry["value"] == pytest.approx(clock_slew_ns * NS, abs=1e-15)


def test_a_library_without_limits_fails(tmp_path):
    with pytest.raises(UgrolError, match="checks no max_transition at ff1/CLK"):
        paths.range_violations(SAMPLE, CLOCK_SLEW, 0.0, tmp_path)
    assert "Error: OpenSTA checks no max_transition" in (tmp_path / "range_check.log").read_text()


# ---- the printed lines

RANGE_TEXT = """RANGE slew pin=ff2/D value_ns=0.873807132 limit_ns=0.500000000
RANGE capacitance pin=ff1/Q value_pf=0.081829697 limit_pf=0.061833102
RANGE DONE violations=2
"""


def test_range_lines_parse():
    slew, capacitance = paths.parse_range(RANGE_TEXT)
    assert slew == {"kind": "slew", "pin": "ff2/D", "value": pytest.approx(0.873807132 * NS, abs=1e-21),
                    "limit": pytest.approx(0.5 * NS, abs=1e-21)}
    assert capacitance == {"kind": "capacitance", "pin": "ff1/Q", "value": pytest.approx(0.081829697 * PF, abs=1e-24),
                           "limit": pytest.approx(0.061833102 * PF, abs=1e-24)}
    assert paths.parse_range("RANGE DONE violations=0") == []


@pytest.mark.parametrize("text, message", [
    (RANGE_TEXT.replace("value_ns=0.873807132", "value_ns=0.87x"), "garbled"),
    (RANGE_TEXT.replace("value_pf=", "value_ns="), "garbled"),
    (RANGE_TEXT.replace("RANGE DONE violations=2\n", ""), "no RANGE DONE"),
    (RANGE_TEXT.replace("violations=2", "violations=3"), "counts 3 range violations but printed 2"),
    (RANGE_TEXT + "RANGE slew pin=ff1/CLK value_ns=0.6 limit_ns=0.5\n", "after RANGE DONE"),
    ("RANGE slew pin=ff2/D value_ns=0.6 limit_ns=0.5\n" + RANGE_TEXT, "twice"),
    (RANGE_TEXT.replace("value_ns=0.873807132", "value_ns=0.4"), "inside its limit"),
    ("Error: cannot read file nokit.lib.\n", "cannot read file"),
    (RANGE_TEXT.replace("RANGE DONE", "Error: OpenSTA checks no max_capacitance at ff1/Q\nRANGE DONE"), "Error"),
])
def test_faulty_range_lines_fail(text, message):
    with pytest.raises(UgrolError, match=message):
        paths.parse_range(text)
