"""Relaxed priming of min_pulse_width: doubling any one priming phase moves no state's width by more than its bound, at
the first point of every pulse table's index at tt_025C_1v80."""

import os

import pytest
from joblib import Parallel, delayed

from ugrol import cells, characterise, grids, method, pulse, search
from ugrol.kit import Corner, Kit

from test_relaxed import BOUND_ABS_PS, BOUND_REL

pytestmark = pytest.mark.ngspice

CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4")
CORNER = "tt_025C_1v80"
# phases that each mode of decks/pulse_width.sp reads: the low clock pulse follows the data move kd windows later
# and never waits kl, and the clear pulse moves no data, so kd sets nothing
USED = {1: ("ks", "kh", "kl", "kd"), 2: ("ks", "kh", "kd"), 3: ("ks", "kh", "kl")}
# Listed misses (cell, pin, edge, variant, state), each a row of signoff/pending. With the clock held high through
# the priming and the pulse, the CLK=1 width grows 0.37 to 0.59 ps for every doubling of kh from 64 up to 2048
# reference delays; CLK=0 is the greater state there and sets the written value.
LISTED = {("sky130_fd_sc_hd__dfrtp_4", "RESET_B", "fall", "kh doubled", "CLK=1")}
ARCS = [(name, arc.pin, edge) for name in CELLS for arc in cells.cell(name).pulses for edge in arc.edges]


def variants(mode):
    """The standing phases first, then each phase that the mode reads, doubled."""
    found = [("standing", dict(method.PHASES))]
    for key in USED[mode]:
        phases = dict(method.PHASES)
        phases[key] *= 2
        found.append((f"{key} doubled", phases))
    return found


def _prepare(name, folder):
    kit, cell, corner = Kit(), cells.cell(name), Corner.parse(CORNER)
    grid = grids.grid_job(kit, cell, corner, folder / "grid")["grid"]
    return name, grid, characterise.timescale_job(kit, cell, corner, folder / "timescale")


def _search(name, pin, edge, grid, timescale, folder):
    kit, cell, corner = Kit(), cells.cell(name), Corner.parse(CORNER)
    arc = next(arc for arc in cell.pulses if arc.pin == pin)
    plan = pulse.setting(cell, arc, edge)
    tried = variants(plan.mode)
    slews = [grid["delay"][0][0]] * len(tried)
    found, _, deck = pulse.search_points(kit, cell, corner, arc, edge, folder, "relaxed", slews, timescale,
                                         [phases for _, phases in tried])
    return (name, pin, edge), {"found": found, "deck": method.ROOT / deck, "slew_s": slews[0],
                               "variants": tried, "labels": [state.label for state in plan.states]}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One deck an arc, every variant an entry of it, the decks side by side on the processors this process may use."""
    folder = tmp_path_factory.mktemp("relaxed_pulse")
    workers = max(1, min(len(ARCS), len(os.sched_getaffinity(0))))
    prepared = {name: (grid, timescale) for name, grid, timescale in Parallel(n_jobs=workers, prefer="threads")(
        delayed(_prepare)(name, folder / name) for name in CELLS)}
    return dict(Parallel(n_jobs=workers, prefer="threads")(
        delayed(_search)(name, pin, edge, *prepared[name], folder / name / f"{pin}_{edge}")
        for name, pin, edge in ARCS))


def test_the_arcs_are_the_cells_own():
    assert ARCS == [("sky130_fd_sc_hd__dfxtp_1", "CLK", "rise"), ("sky130_fd_sc_hd__dfxtp_1", "CLK", "fall"),
                    ("sky130_fd_sc_hd__dfrtp_4", "CLK", "rise"), ("sky130_fd_sc_hd__dfrtp_4", "CLK", "fall"),
                    ("sky130_fd_sc_hd__dfrtp_4", "RESET_B", "fall")]


@pytest.mark.parametrize("name,pin,edge", ARCS)
def test_doubling_a_phase_moves_nothing(runs, name, pin, edge):
    run = runs[name, pin, edge]
    deck, labels = run["deck"].read_text(), run["labels"]
    for key in method.PHASES:
        # the deck took each point's own phases, for every state of it
        wanted = " ".join(f"{phases[key]:.10g}" for _, phases in run["variants"] for _ in labels)
        assert f"compose e{key} values {wanted} 0\n" in deck, key

    moved, listed, rows = [], set(), []
    for label in labels:
        standing = run["found"][0, label]
        bound = max(BOUND_ABS_PS, BOUND_REL * standing["ref_ps"])
        for k, (variant, _) in enumerate(run["variants"][1:], 1):
            value = run["found"][k, label]["value_ps"]
            shift = value - standing["value_ps"]
            text = (f"{variant}, {label}: {standing['value_ps']:.3f} ps -> {value:.3f} ps ({shift:+.3f} ps, bound "
                    f"{bound:.3f} ps)")
            rows.append(text)
            if abs(shift) > bound:
                if (name, pin, edge, variant, label) in LISTED:
                    listed.add((variant, label))
                    print(f"listed miss: {name} {pin} min_pulse_width {edge}_constraint at {CORNER}, {text}")
                else:
                    moved.append(text)
    print(f"{name} {pin} {edge}_constraint:\n  " + "\n  ".join(rows))
    stale = {key[3:] for key in LISTED if key[:3] == (name, pin, edge)} - listed
    where = f"{name} {pin} min_pulse_width {edge}_constraint at {CORNER}, {run['slew_s'] * 1e12:g} ps"
    assert not moved, where + ":\n" + "\n".join(moved)
    assert not stale, f"{where}: {sorted(stale)} moves nothing now; take it off LISTED and signoff/pending"


@pytest.mark.parametrize("name,pin,edge", ARCS)
def test_doubling_a_phase_moves_no_written_value(runs, name, pin, edge):
    # the written width is the states' greatest, bounded by the reference delay of the state that sets it
    run = runs[name, pin, edge]

    def written(k):
        return search.worst({label: run["found"][k, label]["value_ps"] for label in run["labels"]})

    label, standing = written(0)
    bound = max(BOUND_ABS_PS, BOUND_REL * run["found"][0, label]["ref_ps"])
    moved = []
    for k, (variant, _) in enumerate(run["variants"][1:], 1):
        other, value = written(k)
        if abs(value - standing) > bound:
            moved.append(f"{variant}: {standing:.3f} ps ({label}) -> {value:.3f} ps ({other}), {value - standing:+.3f} ps")
    assert not moved, (f"{name} {pin} min_pulse_width {edge}_constraint at {CORNER}, {run['slew_s'] * 1e12:g} ps, "
                       f"bound {bound:.3f} ps:\n" + "\n".join(moved))
