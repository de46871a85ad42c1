"""Relaxed priming on sky130_fd_sc_hd__dfrtp_4's RESET_B arcs: doubling any one priming phase moves no value by more
than its bound, at the table's first entry at tt_025C_1v80."""

import os

import pytest
from joblib import Parallel, delayed

from ugrol import cells, characterise, grids
from ugrol.kit import Corner, Kit

from test_relaxed import BOUND_ABS_PS, BOUND_REL, DEFINITIONS, variants

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"


def _constraint(arc, grid, timescale, folder):
    kit, cell, corner = Kit(), cells.cell(CELL), Corner.parse(CORNER)
    related, constrained = grid["constraint"][0][0], grid["constraint"][1][0]
    entries = [(k, 0, related, constrained, phases) for k, (_, phases) in enumerate(variants(arc))]
    return arc.timing_type, characterise.constraint_job(kit, cell, corner, arc, "rise", folder, grid, timescale, entries)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("relaxed_dfrtp")
    kit, cell, corner = Kit(), cells.cell(CELL), Corner.parse(CORNER)
    grid = grids.grid_job(kit, cell, corner, folder / "grid")["grid"]
    timescale = characterise.timescale_job(kit, cell, corner, folder / "timescale")
    arcs = [arc for arc in cell.constraints if arc.pin == "RESET_B"]
    workers = max(1, min(len(arcs), len(os.sched_getaffinity(0))))
    return dict(Parallel(n_jobs=workers, prefer="threads")(
        delayed(_constraint)(arc, grid, timescale, folder / arc.timing_type) for arc in arcs))


@pytest.mark.parametrize("timing_type", ["recovery_rising", "removal_rising"])
def test_doubling_a_phase_moves_nothing(runs, timing_type):
    job = runs[timing_type]
    arc = next(arc for arc in cells.cell(CELL).constraints if arc.timing_type == timing_type)
    standing = job["entries"]["0,0"]
    bound = max(BOUND_ABS_PS, BOUND_REL * standing["ref_ps"])
    moved = []
    for k, (name, _) in enumerate(variants(arc)[1:], 1):
        entry = job["entries"][f"{k},0"]
        for definition in DEFINITIONS:
            shift = entry[f"{definition}_ps"] - standing[f"{definition}_ps"]
            if abs(shift) > bound:
                moved.append(f"{name}: {definition} {standing[f'{definition}_ps']:.3f} ps -> "
                             f"{entry[f'{definition}_ps']:.3f} ps ({shift:+.3f} ps)")
    assert not moved, f"{CELL} {timing_type} at {CORNER}, bound {bound:.3f} ps:\n" + "\n".join(moved)
