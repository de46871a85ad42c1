"""ugrol floor: the bisection on VDD, and the judge of one capture trial, on recorded and hand-edited logs."""

from pathlib import Path

import pytest

from ugrol import UgrolError, cells, floor, ngspice
from ugrol.kit import Kit

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_1"


# ---- bisection

def stub(floor_mv, trials=None):
    """A trial that captures from floor_mv up, noting each supply it is asked for."""
    def trial(millivolts):
        if trials is not None:
            trials.append(millivolts)
        return {"captures": millivolts >= floor_mv, "cpu_s": 1.0}
    return trial


@pytest.mark.parametrize("floor_mv", [410, 450, 620, 660, 670, 890, 900])
def test_floors(floor_mv):
    asked = []
    found, trials = floor.bisect(stub(floor_mv, asked), 400, 900)
    assert found == floor_mv
    assert asked[:2] == [900, 400] and len(set(asked)) == len(asked) <= 8
    assert all((millivolts - 400) % 10 == 0 for millivolts in asked)
    assert [record["millivolts"] for record in trials] == asked


def test_the_bracket_just_past_its_limit():
    asked = []
    assert floor.bisect(stub(410, asked), 400, 420)[0] == 410
    assert asked == [420, 400, 410]
    asked.clear()
    assert floor.bisect(stub(420, asked), 400, 420)[0] == 420
    assert asked == [420, 400, 410]
    asked.clear()
    assert floor.bisect(stub(410, asked), 400, 410)[0] == 410
    assert asked == [410, 400]


def test_top_of_the_bracket_not_capturing_fails():
    with pytest.raises(UgrolError, match="no capture at 900 mV"):
        floor.bisect(stub(910), 400, 900)


def test_bottom_of_the_bracket_capturing_fails():
    with pytest.raises(UgrolError, match="capture at 400 mV, the bottom"):
        floor.bisect(stub(400), 400, 900)


@pytest.mark.parametrize("captures", [None, 1, 0, "yes", "False"])
def test_an_undecided_trial_fails(captures):
    with pytest.raises(UgrolError, match="undecided"):
        floor.bisect(lambda millivolts: {"captures": captures}, 400, 900)
    with pytest.raises(UgrolError, match="undecided"):
        floor.bisect(lambda millivolts: {"captures": millivolts >= 660 if millivolts != 650 else captures}, 400, 900)


def test_a_trial_without_a_verdict_fails():
    with pytest.raises(UgrolError, match="undecided"):
        floor.bisect(lambda millivolts: {"cpu_s": 1.0}, 400, 900)


@pytest.mark.parametrize("low, high, step", [(400, 905, 10), (400, 900, 30), (400, 900, 0), (400, 900, -10),
                                             (400, 410, 20), (900, 400, 10), (400, 400, 10), (400.0, 900, 10),
                                             (400, 900, 10.0)])
def test_a_bracket_not_a_whole_number_of_steps_fails(low, high, step):
    with pytest.raises(UgrolError, match="bracket"):
        floor.bisect(stub(660), low, high, step)


# ---- the judge of one trial (floor.capture) on logs of decks/timescale.sp at 900 mV, 25 C

def capture(monkeypatch, tmp_path, name):
    """floor.capture at 900 mV, 25 C, with ngspice.run returning the recorded reference slew log and the capture log
    of the case name."""
    logs = {"reference_slew": (CASES / "floor_reference_slew_0v90.txt").read_text(),
            "capture": (CASES / name).read_text()}
    decks = {}

    def run(deck_text, folder, deck):
        decks[deck] = deck_text
        return logs[deck]

    monkeypatch.setattr(ngspice, "run", run)
    return floor.capture(Kit(), cells.cell(CELL), 25, 900, tmp_path), decks


def test_a_settled_trial_under_the_bound_captures(monkeypatch, tmp_path):
    record, decks = capture(monkeypatch, tmp_path, "floor_capture_0v90.txt")
    assert record["captures"] is True and record["reason"] == ""
    assert (record["rise_s"], record["fall_s"]) == pytest.approx((26391e-12, 26343e-12), rel=1e-12)
    # 4096 x 271.2 ps; the stage slew ratio (1826.08 + 519.97) / (62.7421 + 33.8822) at 0.90 V over 1.80 V
    assert record["bound_s"] == pytest.approx(1110835.2e-12, rel=1e-12)
    assert record["ratio"] == pytest.approx(2346.05 / 96.6243, rel=1e-12)
    assert "let doublings = 0" in decks["capture"]
    assert f"let window = {record['bound_s'] + record['ramp_s']}" in decks["capture"]


def test_just_under_the_bound_captures(monkeypatch, tmp_path):
    record, _ = capture(monkeypatch, tmp_path, "floor_capture_0v90_under.txt")
    assert record["captures"] is True and record["rise_s"] == pytest.approx(1110830e-12, rel=1e-12)


@pytest.mark.parametrize("name", ["floor_capture_0v90_over_rise.txt", "floor_capture_0v90_over_fall.txt"])
def test_just_over_the_bound_does_not_capture(monkeypatch, tmp_path, name):
    record, _ = capture(monkeypatch, tmp_path, name)
    assert record["captures"] is False
    assert record["reason"] == "clock to output 1111 ns, over the bound"


def test_a_trial_that_did_not_settle_does_not_capture(monkeypatch, tmp_path):
    record, _ = capture(monkeypatch, tmp_path, "floor_capture_0v90_unsettled.txt")
    assert record["captures"] is False
    assert record["reason"] == "the output did not settle before the next clock ramp"
    assert "rise_s" not in record


@pytest.mark.parametrize("name", ["floor_capture_0v90_no_done.txt", "floor_capture_0v90_garbled_done.txt"])
def test_a_log_without_its_done_line_fails(monkeypatch, tmp_path, name):
    with pytest.raises(UgrolError, match=f"{CELL} tt_025C_0v90 capture"):
        capture(monkeypatch, tmp_path, name)
