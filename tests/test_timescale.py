"""The timescale search's rule on a recorded log (tests/cases/timescale_0v90.txt) and edits of it; entry lists."""

import re
from pathlib import Path

import pytest

from ugrol import UgrolError, characterise, search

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


def test_the_slower_edge_sets_the_timescale_in_both_orders():
    assert search.check_timescale(LOG, VDD, START, 12)["delay_ps"] == pytest.approx(6850.41)
    swapped = LOG.replace("rise=6679.65 fall=6850.41", "rise=6850.41 fall=6679.65")
    assert swapped.count("rise=6850.41 fall=6679.65") == 2
    found = search.check_timescale(swapped, VDD, START, 12)
    assert found["rise_ps"] == pytest.approx(6850.41) and found["delay_ps"] == pytest.approx(6850.41)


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


# ---- the entry list of a constraint deck

def entry(i, j, **change):
    return (i, j, 10e-12, 10e-12, dict(characterise.PHASES, **change))


def test_hold_data_may_move_as_late_as_the_clock_falls():
    kl = characterise.PHASES["kl"]
    assert characterise.check_entries([entry(0, 0, kd=kl)]) == (1, 1)
    with pytest.raises(UgrolError, match="kd must be at most kl"):
        characterise.check_entries([entry(0, 0, kd=kl + 0.01)])


@pytest.mark.parametrize("entries,match", [
    ([], "no constraint entry"),
    ([entry(0, 0), entry(0, 0)], "do not fill a table once"),
    ([entry(0, 0), entry(1, 1)], "do not fill a table once"),
    ([entry(0, 0, kh=0.0)], "not positive"),
    ([(0, 0, 10e-12, 10e-12, {"ks": 1.0, "kh": 64.0, "kl": 20.0})], "not positive multiples"),
])
def test_broken_entry_lists_fail(entries, match):
    with pytest.raises(UgrolError, match=match):
        characterise.check_entries(entries)


def test_a_table_of_entries_fills_rows_and_columns():
    assert characterise.check_entries([entry(i, j) for i in range(3) for j in range(2)]) == (3, 2)
