"""Grids below 1.80 V: the reference slew log, the ratio and the scaled indices; one deck against a plain deck."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from plain_deck import run_plain
from ugrol import UgrolError, cells, grids, netlist, stimulus
from ugrol.kit import Corner

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_1"

LOG = """SLEW vdd=1.8 rise=100 fall=80 window=400 doublings=2
SLEW vdd=0.9 rise=560 fall=430 window=3200 doublings=5
DONE"""


def edited(old, new):
    return LOG.replace(old, new)


# ---- scaling against a hand calculation

def test_scaled_grid_at_0v90(kit):
    slews = grids.parse_reference_slew(LOG)
    assert slews == {1.8: pytest.approx((100e-12, 80e-12)), 0.9: pytest.approx((560e-12, 430e-12))}
    factor = grids.ratio(slews, 0.9)
    assert factor == pytest.approx(5.5)

    base = grids.kit_grid(kit, cells.cell(CELL))
    assert base["constraint"] == (pytest.approx([10e-12, 500e-12, 1500e-12]),) * 2
    grid = grids.scaled(base, factor)
    assert grid["constraint"][0] == pytest.approx([55e-12, 2750e-12, 8250e-12])
    assert grid["constraint"][1] == pytest.approx([55e-12, 2750e-12, 8250e-12])
    assert grid["delay"][0] == pytest.approx([55e-12, 126.7783e-12, 292.23095e-12, 673.607e-12, 1552.7105e-12,
                                              3579.0865e-12, 8250e-12])
    assert grid["delay"][1] == base["delay"][1]
    assert grid["delay"][1] == pytest.approx([0.5e-15, 1.31045e-15, 3.43455e-15, 9.00162e-15, 23.5923e-15,
                                              61.8331e-15, 162.058e-15])


@pytest.mark.parametrize("factor", [0.0, -5.5, float("nan"), float("inf"), "5.5"])
def test_scaled_refuses_a_bad_ratio(kit, factor):
    with pytest.raises(UgrolError, match="not a finite positive"):
        grids.scaled(grids.kit_grid(kit, cells.cell(CELL)), factor)


def test_scaled_takes_a_small_positive_ratio(kit):
    grid = grids.scaled(grids.kit_grid(kit, cells.cell(CELL)), 1e-3)
    assert grid["constraint"][0][0] == pytest.approx(10e-15)


def test_kit_grid_needs_a_setup_group(kit):
    with pytest.raises(UgrolError, match="no setup group"):
        grids.kit_grid(kit, SimpleNamespace(name="sky130_fd_sc_hd__inv_2"))


def test_chain_needs_the_inverter_ports():
    with pytest.raises(UgrolError, match="not A VGND VNB VPB VPWR Y"):
        grids.stages(("A", "VGND", "VNB", "VPB", "VPWR", "Z"))


# ---- the log

@pytest.mark.parametrize("text,match", [
    (edited("SLEW vdd=0.9 rise=560 fall=430 window=3200 doublings=5\n", ""), "one other"),
    (edited("SLEW vdd=1.8 rise=100 fall=80 window=400 doublings=2\n", ""), "one other"),
    (edited("rise=560", "rise=5 60"), "garbled"),
    (edited("fall=430", "fall=ABSENT"), "did not cross"),
    (edited("rise=560", "rise=absent"), "did not cross"),
    (edited("DONE", "FAILED vdd=0.9 stage 3 did not settle within 12 doublings of the window\nDONE"), "did not settle"),
    (edited("\nDONE", ""), "no DONE"),
    (edited("SLEW vdd=0.9 rise=560 fall=430 window=3200 doublings=5", "SLEW vdd=0.9 ABORTED"), "stopped early"),
    (LOG.replace("DONE", "SLEW vdd=0.9 rise=560 fall=430 window=6400 doublings=6\nDONE"), "twice"),
    (edited("rise=100", "rise=0"), "not positive"),
    (edited("fall=430", "fall=-430"), "not positive"),
    ("Error: no such vector v(n3)\n" + LOG, "ngspice reported an error"),
])
def test_broken_logs_fail(text, match):
    with pytest.raises(UgrolError, match=match):
        grids.parse_reference_slew(text)


def test_smallest_positive_slew_reads():
    assert grids.parse_reference_slew(edited("rise=100", "rise=0.001"))[1.8][0] == pytest.approx(1e-15)


def test_recorded_log_reads():
    slews = grids.parse_reference_slew((CASES / "reference_slew_0v90.txt").read_text())
    assert slews[0.9][0] > slews[0.9][1] > slews[1.8][0] > slews[1.8][1] > 0
    assert grids.ratio(slews, 0.9) == pytest.approx((1826.08 + 519.968) / (62.7461 + 33.8828))


# ---- the ratio

@pytest.mark.parametrize("slews,vdd,match", [
    ({1.8: (100e-12, 80e-12), 0.9: (560e-12, 430e-12)}, 0.8, "no reference slew at 0.8"),
    ({0.9: (560e-12, 430e-12)}, 0.9, "no reference slew at 1.8"),
    ({1.8: (100e-12, 80e-12), 0.9: (0.0, 430e-12)}, 0.9, "not positive"),
    ({1.8: (100e-12, -80e-12), 0.9: (560e-12, 430e-12)}, 0.9, "not positive"),
])
def test_ratio_refuses(slews, vdd, match):
    with pytest.raises(UgrolError, match=match):
        grids.ratio(slews, vdd)


def test_ratio_is_low_supply_over_1v80():
    assert grids.ratio({"1.8": (560e-12, 430e-12), "0.9": (100e-12, 80e-12)}, 0.9) == pytest.approx(1 / 5.5)


def test_grid_at_1v80_runs_nothing(kit, tmp_path):
    found = grids.grid_job(kit, cells.cell(CELL), Corner.parse("tt_000C_1v80"), tmp_path / "work")
    base = grids.kit_grid(kit, cells.cell(CELL))
    assert found["ratio"] == 1.0 and found["slews"] is None and found["cpu_s"] == 0
    tables = found["grid"].pop("tables")
    assert found["grid"].pop("band") == {"band": "1v80", "points": 7, "tops_s": [], "lowest_top_s": None}
    assert found["grid"] == {table: [list(index_1), list(index_2)] for table, (index_1, index_2) in base.items()}
    assert set(tables) == {"D_setup_rising_rise", "D_setup_rising_fall", "D_hold_rising_rise", "D_hold_rising_fall"}
    assert not (tmp_path / "work").exists()


# ---- the deck

def run_inverter_deck(deck, folder):
    path, ports = netlist.netlist(grids.REFERENCE)
    assert ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), f"{path}: the plain deck's instance lines need these ports"
    return run_plain(deck, folder, path)


@pytest.mark.ngspice
def test_grid_at_0v90_against_trig_targ(kit, tmp_path):
    edges = stimulus.edges(kit.header())
    assert (edges.lower_share, edges.upper_share, edges.derate) == (0.2, 0.8, 1.0), "the plain deck's thresholds"
    with ThreadPoolExecutor(max_workers=1) as pool:
        plain = pool.submit(run_inverter_deck, "reference_slew_second.sp", tmp_path / "plain")
        found = grids.grid_job(kit, cells.cell(CELL), Corner.parse("tt_025C_0v90"), tmp_path / "ugrol")
        second = plain.result()

    assert found["ratio"] > 1
    assert found["ratio"] == pytest.approx(grids.ratio({float(v): s for v, s in found["slews"].items()}, 0.9))
    assert found["grid"]["constraint"][0] == pytest.approx([x * found["ratio"] for x in (10e-12, 500e-12, 1500e-12)])
    assert found["cpu_s"] > 0

    assert abs(second["v_low"]) < 0.009 and abs(second["v_high"] - 0.9) < 0.009, second
    slews_agree(found["slews"]["0.9"], second, "0.90 V")


def slews_agree(slews, second, supply):
    """ugrol's stage 3 slews within 1 % of the plain deck's, whose rise and fall lie far enough apart that swapped
    edges fall outside that band."""
    rise, fall = slews
    where = (f"stage 3 at {supply}: ugrol rise {rise * 1e12:.6g} ps fall {fall * 1e12:.6g} ps, plain deck "
             f"rise {second['rise_transition'] * 1e12:.6g} ps fall {second['fall_transition'] * 1e12:.6g} ps")
    assert rise == pytest.approx(second["rise_transition"], rel=0.01), where
    assert fall == pytest.approx(second["fall_transition"], rel=0.01), where
    assert abs(second["rise_transition"] / second["fall_transition"] - 1) > 0.02, where


@pytest.mark.ngspice
def test_window_one_doubling_short_fails(kit, tmp_path, monkeypatch):
    recorded = (CASES / "reference_slew_0v90.txt").read_text()
    needed = int(re.search(r"^SLEW vdd=0\.9 .* doublings=(\d+)$", recorded, re.M).group(1))
    monkeypatch.setattr(grids, "DOUBLINGS", needed - 1)
    with pytest.raises(UgrolError, match="did not settle"):
        grids.grid_job(kit, cells.cell(CELL), Corner.parse("tt_025C_0v90"), tmp_path / "ugrol")


@pytest.mark.ngspice
def test_stage_slew_near_threshold_against_trig_targ(kit, tmp_path):
    # at 0.26 V leakage holds stage 3's high level more than 1 % under the rail, so the chain settles to its static
    # levels, not to the rails
    with ThreadPoolExecutor(max_workers=1) as pool:
        plain = pool.submit(run_inverter_deck, "reference_slew_second_0v26.sp", tmp_path / "plain")
        found = grids.stage_slew(kit, Corner.parse("tt_025C_0v26"), tmp_path / "ugrol")
        second = plain.result()

    assert second["v_high"] < 0.99 * 0.26 and abs(second["v_low"]) < 0.0026, second
    slews_agree(found["slews"]["0.26"], second, "0.26 V")
