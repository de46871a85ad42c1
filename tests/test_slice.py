"""The CI slice's block: which points it takes and what it refuses (no ngspice)."""

import pytest

from ugrol import UgrolError, cells, grids, slice

PS = 1e-12


@pytest.mark.parametrize("index, block", [
    ([10, 20, 30], [10, 20, 30]),
    ([10, 20, 30, 40], [10, 20, 30]),
    ([10, 20, 30, 40, 50], [20, 30, 40]),
    ([10, 71.2, 132.5, 255, 500, 1000, 1500], [132.5, 255, 500]),
])
def test_middle_points(index, block):
    assert slice.middle(index) == block


def test_an_index_one_point_short_fails():
    with pytest.raises(UgrolError, match="no block of 3"):
        slice.middle([10 * PS, 20 * PS])


def test_the_table_is_found_by_its_name():
    arc, edge = grids.arc_of(cells.cell("dfrtp_4"), "RESET_B_recovery_rising_rise")
    assert (arc.timing_type, edge) == ("recovery_rising", "rise")
    with pytest.raises(UgrolError, match="no constraint table"):
        grids.arc_of(cells.cell("dfrtp_4"), "RESET_B_recovery_rising_fall")


@pytest.mark.parametrize("definitions", [(), ("goal", "median")])
def test_unknown_or_no_definition_fails_before_any_run(definitions):
    with pytest.raises(UgrolError, match="definitions"):
        slice.block("never", "dfrtp_4", "tt_025C_1v80", "RESET_B_recovery_rising_rise", definitions=definitions)
