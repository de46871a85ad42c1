"""Relaxed priming: doubling any one priming phase moves no value by more than its own bound."""

import os

import pytest
from joblib import Parallel, delayed

from ugrol import cells, characterise, grids
from ugrol.kit import Corner, Kit

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNERS = ("tt_025C_1v80", "tt_025C_0v90")
DEFINITIONS = ("goal", "pushout")
DELAY_FORMS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# Design review T1: the relaxed bound is not the search tolerance, which is now held under 0.4 ps.
BOUND_ABS_PS, BOUND_REL = 0.2, 1e-3
# Listed misses, each a row of signoff/pending. Near threshold a slow settling inside the cell moves these values
# by 0.1 to 0.2 % for every doubling of the phase, and they did not settle within any length tried (up to 1024
# windows of clock high phase, 64 timescales of clock period).
LISTED = {
    ("tt_025C_0v90", "setup_rising", "fall", "kh doubled"),
    ("tt_025C_0v90", "delay", "fall_transition", "kper doubled"),
}


def doubled(key):
    phases = dict(characterise.PHASES)
    phases[key] *= 2
    return phases


def variants(arc):
    """The standing phases first, then each phase that the arc's deck uses, doubled."""
    keys = ("ks", "kh", "kl", "kd") if arc.kind == "hold" else ("ks", "kh", "kl")
    return [("standing", dict(characterise.PHASES))] + [(f"{key} doubled", doubled(key)) for key in keys]


def _prepare(corner_name, folder):
    kit, cell, corner = Kit(), cells.cell(CELL), Corner.parse(corner_name)
    grid = grids.grid_job(kit, cell, corner, folder / "grid")["grid"]
    timescale = characterise.timescale_job(kit, cell, corner, folder / "timescale")
    return corner_name, grid, timescale


def _constraint(corner_name, arc, edge, grid, timescale, folder):
    kit, cell, corner = Kit(), cells.cell(CELL), Corner.parse(corner_name)
    related, constrained = grid["constraint"][0][0], grid["constraint"][1][0]
    entries = [(k, 0, related, constrained, phases) for k, (_, phases) in enumerate(variants(arc))]
    job = characterise.constraint_job(kit, cell, corner, arc, edge, folder, grid, timescale, entries)
    return (corner_name, arc.timing_type, edge), job


def _delay(corner_name, kper, grid, timescale, folder):
    kit, cell, corner = Kit(), cells.cell(CELL), Corner.parse(corner_name)
    one = {"delay": ([grid["delay"][0][0]], [grid["delay"][1][0]])}
    job = characterise.delay_job(kit, cell, corner, cell.delays[0], folder, one, timescale, kper=kper)
    return (corner_name, kper), job


def _capacitance(corner_name, pin, windows, timescale, folder):
    kit, cell, corner = Kit(), cells.cell(CELL), Corner.parse(corner_name)
    job = characterise.capacitance_job(kit, cell, corner, pin, folder, timescale, windows=windows)
    return (corner_name, pin, windows), job


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every deck of the test, run side by side on the processors this process may use."""
    folder = tmp_path_factory.mktemp("relaxed")
    workers = max(1, min(8, len(os.sched_getaffinity(0))))
    prepared = Parallel(n_jobs=workers, prefer="threads")(
        delayed(_prepare)(name, folder / name) for name in CORNERS)
    cell = cells.cell(CELL)
    tasks = []
    for name, grid, timescale in prepared:
        for arc in cell.constraints:
            for edge in arc.edges:
                tasks.append(delayed(_constraint)(name, arc, edge, grid, timescale,
                                                  folder / name / f"{arc.timing_type}_{edge}"))
        for kper in (characterise.KPER, 2 * characterise.KPER):
            tasks.append(delayed(_delay)(name, kper, grid, timescale, folder / name / f"delay_{kper:g}"))
        for pin in cell.inputs:
            for windows in (characterise.CAP_WINDOWS, 2 * characterise.CAP_WINDOWS):
                tasks.append(delayed(_capacitance)(name, pin, windows, timescale,
                                                   folder / name / f"{pin}_capacitance_{windows:g}"))
    return dict(Parallel(n_jobs=workers, prefer="threads")(tasks))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("timing_type,edge", [("setup_rising", "rise"), ("setup_rising", "fall"),
                                              ("hold_rising", "rise"), ("hold_rising", "fall")])
def test_doubling_a_phase_moves_nothing(runs, corner, timing_type, edge):
    job = runs[corner, timing_type, edge]
    arc = next(arc for arc in cells.cell(CELL).constraints if arc.timing_type == timing_type)
    names = [name for name, _ in variants(arc)]
    standing = job["entries"]["0,0"]
    bound = max(BOUND_ABS_PS, BOUND_REL * standing["ref_ps"])
    moved, listed = [], set()
    for k, name in enumerate(names[1:], 1):
        entry = job["entries"][f"{k},0"]
        for definition in DEFINITIONS:
            shift = entry[f"{definition}_ps"] - standing[f"{definition}_ps"]
            if abs(shift) > bound:
                text = (f"{name}: {definition} {standing[f'{definition}_ps']:.3f} ps -> "
                        f"{entry[f'{definition}_ps']:.3f} ps ({shift:+.3f} ps)")
                if (corner, timing_type, edge, name) in LISTED:
                    listed.add(name)
                    print(f"listed miss: {timing_type} {edge}_constraint at {corner}, {text}")
                else:
                    moved.append(text)
    stale = {key[3] for key in LISTED if key[:3] == (corner, timing_type, edge)} - listed
    where = (f"{CELL} {timing_type} {edge}_constraint at {corner}, related_pin_transition "
             f"{standing['related_s'] * 1e12:g} ps, constrained_pin_transition {standing['constrained_s'] * 1e12:g} ps, "
             f"bound {bound:.3f} ps (search tolerance {standing['tol_ps']:.3f} ps)")
    assert not moved, where + ":\n" + "\n".join(moved)
    assert not stale, f"{where}: {', '.join(sorted(stale))} moves nothing now; take it off LISTED and signoff/pending"


@pytest.mark.parametrize("corner", CORNERS)
def test_doubling_the_clock_period_moves_no_delay(runs, corner):
    standing, longer = runs[corner, characterise.KPER], runs[corner, 2 * characterise.KPER]
    assert longer["periods_s"][0][0] > standing["periods_s"][0][0]
    moved, listed = [], set()
    for form in DELAY_FORMS:
        before, after = standing["tables"][form][0][0], longer["tables"][form][0][0]
        tolerance = max(characterise.TOL_ABS_PS * 1e-12, characterise.TOL_REL * before)
        if abs(after - before) > tolerance:
            text = f"kper doubled: {form} {before * 1e12:.3f} ps -> {after * 1e12:.3f} ps (tolerance {tolerance * 1e12:.3f} ps)"
            if (corner, "delay", form, "kper doubled") in LISTED:
                listed.add(form)
                print(f"listed miss: CLK to Q at {corner}, {text}")
            else:
                moved.append(text)
    stale = {key[2] for key in LISTED if key[:2] == (corner, "delay")} - listed
    assert not moved, f"{CELL} CLK to Q at {corner}, first grid point:\n" + "\n".join(moved)
    assert not stale, f"{CELL} CLK to Q at {corner}: {', '.join(sorted(stale))} moves nothing now; take it off LISTED"


def test_the_hold_entry_at_10ps_is_among_them(runs):
    job = runs["tt_025C_1v80", "hold_rising", "rise"]
    assert job["entries"]["0,0"]["related_s"] == pytest.approx(10e-12)
    assert job["entries"]["0,0"]["constrained_s"] == pytest.approx(10e-12)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_doubling_the_charge_window_moves_no_capacitance(runs, corner, pin):
    standing = runs[corner, pin, characterise.CAP_WINDOWS]
    longer = runs[corner, pin, 2 * characterise.CAP_WINDOWS]
    moved = [f"{key} {standing[key] * 1e15:.4f} fF -> {longer[key] * 1e15:.4f} fF"
             for key in ("rise_capacitance", "fall_capacitance")
             if abs(longer[key] - standing[key]) > characterise.TOL_REL * standing[key]]
    assert not moved, f"{CELL} pin {pin} at {corner}, integration window doubled:\n" + "\n".join(moved)
