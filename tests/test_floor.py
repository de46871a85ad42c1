"""ugrol floor: the bisection on VDD, and the judge of one supply, on recorded logs and edited copies."""

import dataclasses
import re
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


# ---- the judge of one supply (floor.check_capture) on logs of decks/capture.sp at 25 C

def capture(monkeypatch, tmp_path, name, cell=CELL, millivolts=270, edit=None):
    """floor.capture at millivolts, 25 C, with ngspice.run returning the recorded log of the case name, edited by
    edit(text) when given."""
    log = (CASES / name).read_text()
    decks = {}

    def run(deck_text, folder, deck):
        decks[deck] = deck_text
        return edit(log) if edit else log

    monkeypatch.setattr(ngspice, "run", run)
    return floor.capture(Kit(), cells.cell(cell), 25, millivolts, tmp_path), decks["capture"]


def trial(text, k):
    return next(line for line in text.splitlines() if line.startswith(f"CAPTURE {k} "))


def set_level(text, k, name, value, settled=None):
    """The log with one level of trial k replaced, and its settled flag set when given."""
    line = trial(text, k)
    edited = re.sub(rf"{name}=\S+", f"{name}={value}", line)
    if settled is not None:
        edited = re.sub(r"settled=\d", f"settled={settled}", edited)
    return text.replace(line, edited)


def test_a_run_of_eight_settled_windows_captures(monkeypatch, tmp_path):
    record, deck = capture(monkeypatch, tmp_path, "floor_capture_0v27.txt")
    assert record["captures"] is True and record["reason"] == "" and record["doublings"] == 24
    # the first of trials 24 to 31: 271.2 ps x 2^24, and its delays
    assert record["window_s"] == pytest.approx(271.2e-12 * 2 ** 24, rel=1e-5)
    assert (record["fall_s"], record["rise_s"]) == pytest.approx((1.80285e-3, 2.70281e-3), rel=1e-12)
    assert "let doublings = 34" in deck and "let confirm = 7" in deck and "let window = 2.712e-10" in deck and "let cleared = 0" in deck
    assert "xclk_d1 clk_in vgnd vnb vpb vpwr clk_mid sky130_fd_sc_hd__inv_2" in deck
    assert "xd_d2 d_mid vgnd vnb vpb vpwr d sky130_fd_sc_hd__inv_2" in deck
    assert "xload q vgnd vnb vpb vpwr out_load sky130_fd_sc_hd__inv_2" in deck


def test_a_cleared_cell_captures_after_its_clear(monkeypatch, tmp_path):
    record, deck = capture(monkeypatch, tmp_path, "floor_capture_dfrtp_4_0v29.txt", "sky130_fd_sc_hd__dfrtp_4", 290)
    assert record["captures"] is True and record["doublings"] == 24
    assert (record["fall_s"], record["rise_s"]) == pytest.approx((1.13161e-3, 2.0614e-3), rel=1e-12)
    assert "let cleared = 1" in deck and "let clear_on = 0" in deck
    assert "xreset_b_d2 reset_b_mid vgnd vnb vpb vpwr reset_b sky130_fd_sc_hd__inv_2" in deck


def test_no_settled_window_does_not_capture(monkeypatch, tmp_path):
    record, _ = capture(monkeypatch, tmp_path, "floor_capture_0v26.txt", millivolts=260)
    assert record["captures"] is False and record["window_s"] is None
    assert record["reason"] == ("no window settled with the 7 doublings after it, within 34 doublings of a 271.2 ps "
                                "window")


def test_runs_of_settled_windows_shorter_than_eight_do_not_capture(monkeypatch, tmp_path):
    record, _ = capture(monkeypatch, tmp_path, "floor_capture_dfrtp_4_0v28.txt", "sky130_fd_sc_hd__dfrtp_4", 280)
    assert record["captures"] is False


# levels at 270 mV: high past 243 mV, low under 27 mV
@pytest.mark.parametrize("name, inside, outside", [("q3", 0.24301, 0.24299), ("q7", 0.24301, 0.24299),
                                                   ("q5", 0.02699, 0.02701), ("q6", 0.02699, 0.02701)])
def test_a_level_just_past_its_limit_is_not_settled(monkeypatch, tmp_path, name, inside, outside):
    record, _ = capture(monkeypatch, tmp_path, "floor_capture_0v27.txt",
                        edit=lambda text: set_level(text, 24, name, inside))
    assert record["captures"] is True
    with pytest.raises(UgrolError, match="trial 24: the deck's judgement 1 disagrees"):
        capture(monkeypatch, tmp_path, "floor_capture_0v27.txt", edit=lambda text: set_level(text, 24, name, outside))


def test_the_clear_phases_count_only_where_the_cell_has_a_clear(monkeypatch, tmp_path):
    record, _ = capture(monkeypatch, tmp_path, "floor_capture_0v27.txt", edit=lambda text: set_level(text, 24, "q1", 0.2))
    assert record["captures"] is True
    with pytest.raises(UgrolError, match="trial 25: the deck's judgement 1 disagrees"):
        capture(monkeypatch, tmp_path, "floor_capture_dfrtp_4_0v29.txt", "sky130_fd_sc_hd__dfrtp_4", 290,
                edit=lambda text: set_level(text, 25, "q2", 0.0291))


def test_a_missing_delay_is_not_settled(monkeypatch, tmp_path):
    with pytest.raises(UgrolError, match="trial 24: the deck's judgement 1 disagrees"):
        capture(monkeypatch, tmp_path, "floor_capture_0v27.txt", edit=lambda text: set_level(text, 24, "rise", "absent"))


def drop(text, k):
    return text.replace(trial(text, k) + "\n", "")


GARBLED = {
    "no DONE line": (lambda text: text.replace("\nDONE", ""), "no DONE line"),
    "garbled trial": (lambda text: text.replace("q4=0.264249 q5=0.000780473", "q4=0.264249 q5=x"), "garbled"),
    "a trial skipped": (lambda text: drop(text, 10), "is not trial 10"),
    "a window that does not double": (lambda text: text.replace("window=4.54998E+09 q1", "window=4.6E+09 q1"), "is not trial 24"),
    "seven settled windows": (lambda text: drop(text, 31), "does not follow 8 settled trials"),
    "a result off its trial": (lambda text: text.replace("fall=1802850000 rise", "fall=1802860000 rise"), "differs from the first"),
    "an aborted transient": (lambda text: text.replace(trial(text, 12), "CAPTURE 12 window=1.11104E+06 ABORTED"), "stopped early"),
    "a trial after the capture stood": (lambda text: text.replace("\nCAPTURED window", "\n" + trial(text, 31).replace("CAPTURE 31", "CAPTURE 32") + "\nCAPTURED window"), "stray"),
    "no result": (lambda text: text.replace(next(l for l in text.splitlines() if l.startswith("CAPTURED")), ""), "neither a result"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_a_garbled_or_cut_log_fails(monkeypatch, tmp_path, name):
    edit, message = GARBLED[name]
    with pytest.raises(UgrolError, match=f"{CELL} tt_025C_0v27 capture: .*{message}"):
        capture(monkeypatch, tmp_path, "floor_capture_0v27.txt", edit=edit)


def test_a_failure_before_the_last_window_fails(monkeypatch, tmp_path):
    def cut(text):
        lines = [line for line in text.splitlines() if not line.startswith(tuple(f"CAPTURE {k} " for k in range(21, 35)))]
        return "\n".join(lines)
    with pytest.raises(UgrolError, match="capture failure before the last allowed window"):
        capture(monkeypatch, tmp_path, "floor_capture_0v26.txt", millivolts=260, edit=cut)


# ---- the clear pin

def test_clear_pins():
    assert floor.clear_pin(cells.cell("sky130_fd_sc_hd__dfrtp_4")) == ("RESET_B", 0)
    assert floor.clear_pin(cells.cell(CELL)) == (None, None)
    flop = cells.cell("sky130_fd_sc_hd__dfrtp_4")
    for clear in ("RESET_B & D", "!SET_B"):
        with pytest.raises(UgrolError, match="is not one input pin"):
            floor.clear_pin(dataclasses.replace(flop, ff=dict(flop.ff, clear=clear)))


# ---- the printout

@pytest.mark.parametrize("value, shown", [(999.9e-12, "999.9 ps"), (1000e-12, "1 ns"), (999.9e-9, "999.9 ns"),
                                          (1e-6, "1 us"), (1.4214e-3, "1.421 ms"), (1.0, "1 s")])
def test_times_print_in_the_unit_that_keeps_them_under_1000(value, shown):
    assert floor.seconds(value) == shown


def test_the_printout_names_each_trial_and_the_floor():
    result = {"cell": CELL, "temperature_C": 25, "bracket_mV": [50, 900], "floor_V": 0.27, "corner": "tt_025C_0v27",
              "cpu_s": 12.0, "trials": [
                  {"millivolts": 270, "captures": True, "window_s": 4.54998e-3, "fall_s": 1.80285e-3, "rise_s": 2.70281e-3},
                  {"millivolts": 260, "captures": False, "reason": "no window settled"}]}
    assert floor.text(result).splitlines() == [
        f"{CELL} at 25 C, bracket 50 to 900 mV:",
        "  270 mV: captures in 4.55 ms phases, clock to output 1.803 ms falling and 2.703 ms rising",
        "  260 mV: does not capture (no window settled)",
        "floor 0.27 V (tt_025C_0v27), 12.0 CPU-s"]
