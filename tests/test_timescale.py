"""The timescale search's rule on a recorded log (tests/cases/timescale_0v90.txt) and edits of it."""

import re
from pathlib import Path

import pytest

from ugrol import UgrolError, search

# Recorded from decks/timescale.sp: sky130_fd_sc_hd__dfxtp_1, tt_025C_0v90, the window starting at 271.2 ps.
LOG = (Path(__file__).parent / "cases" / "timescale_0v90.txt").read_text()
VDD = 0.9  # V
START = 271.2  # ps


def lines():
    return LOG.strip().splitlines()


def test_recorded_log_settles_on_the_sixth_doubling():
    found = search.check_timescale(LOG, VDD, START, 12)
    assert found["doublings"] == 6
    assert found["rise_ps"] == pytest.approx(6679.65) and found["fall_ps"] == pytest.approx(6850.41)
    assert found["window_ps"] == pytest.approx(START * 64)


def test_settling_on_the_last_doubling_passes():
    assert search.check_timescale(LOG, VDD, START, 6)["doublings"] == 6


def test_never_settling_window_fails_the_job():
    cut = [line for line in lines() if not line.startswith(("SCALE 6", "TIMESCALE"))]
    cut.insert(-1, "FAILED SCALE the output did not settle within 5 doublings of the window")
    with pytest.raises(UgrolError, match="did not settle within 5 doublings"):
        search.check_timescale("\n".join(cut), VDD, START, 5)


def test_a_trial_past_the_count_fails():
    with pytest.raises(UgrolError, match="past the count of 5 doublings"):
        search.check_timescale(LOG, VDD, START, 5)


def _edit_settled(v3):
    """The settled trial with its level at the third clock edge set to v3 and the deck's verdict to match."""
    settled = v3 > 0.9 * VDD
    out = []
    for line in lines():
        if line.startswith("SCALE 6"):
            line = re.sub(r"v3=\S+", f"v3={v3}", line)
            line = re.sub(r"settled=\d", f"settled={int(settled)}", line)
        if line.startswith("TIMESCALE") and not settled:
            continue
        out.append(line)
    return "\n".join(out)


def test_settle_level_just_past_each_side():
    assert search.check_timescale(_edit_settled(0.8101), VDD, START, 12)["doublings"] == 6
    with pytest.raises(UgrolError, match="did not settle"):
        search.check_timescale(_edit_settled(0.8099), VDD, START, 12)


@pytest.mark.parametrize("edit,match", [
    (lambda text: text.replace("settled=1", "settled=0"), "contradicts"),
    (lambda text: text.replace("SCALE 3 window=2169.6", "SCALE 3 window=2000"), "expected"),
    (lambda text: text.replace("TIMESCALE rise=6679.65", "TIMESCALE rise=6600"), "disagrees"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("TIMESCALE")), "missing"),
    (lambda text: text.replace("DONE", ""), "DONE"),
    (lambda text: text.replace("vend=4.99546E-05", "vend=low"), "garbled"),
    (lambda text: text.replace("SCALE 2 window=1084.8 v2", "SCALE 2 window=1084.8 ABORTED\nSCALE 9 v2"), "stopped early"),
    (lambda text: "", "no trial"),
    (lambda text: text + "\nSCALE 7 window=34713.6 v2=0 v3=0.9 vend=0 rise=1 fall=1 end=1 settled=1", "went on"),
])
def test_broken_timescale_logs_fail(edit, match):
    with pytest.raises(UgrolError, match=match):
        search.check_timescale(edit(LOG), VDD, START, 12)
