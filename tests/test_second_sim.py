"""Second simulations: figures that ugrol writes, each against a plain deck of tests/cases/ at one point.

Cell sky130_fd_sc_hd__dfxtp_1, corner tt_025C_1v80, the extracted netlist of netlist.netlist. ugrol's side runs
through its own job functions (timescale_job, then capacitance_job, delay_job, constraint_job on one entry),
so each job fills its deck and parses its log as it does for the full table. The plain decks are run here with
ngspice -b and read back through their .meas lines only. A missing ngspice, PDK_ROOT or netlist fails the test.
"""

from concurrent.futures import ThreadPoolExecutor

import pytest

import plain_deck
from ugrol import characterise, cells, netlist
from ugrol.kit import Corner, Kit

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
VDD = 1.8  # V


def run_plain(deck, folder, **fields):
    return plain_deck.run_plain(deck, folder, netlist.netlist(CELL)[0], **fields)


@pytest.fixture(scope="module")
def timescale(tmp_path_factory):
    kit, cell, corner = setting()
    return characterise.timescale_job(kit, cell, corner, tmp_path_factory.mktemp("timescale"))


def setting():
    return Kit(), cells.cell(CELL), Corner.parse(CORNER)


def alongside(product, deck, folder, **fields):
    """(product(), run_plain(deck, folder, **fields)): the plain deck runs in a thread while the product runs."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        plain = pool.submit(run_plain, deck, folder, **fields)
        ours = product()
        return ours, plain.result()


# ---- 1. rise_capacitance and fall_capacitance of pin D

def test_d_pin_capacitance_against_charge_over_swing(tmp_path, timescale):
    kit, cell, corner = setting()
    ours, plain = alongside(lambda: characterise.capacitance_job(kit, cell, corner, "D", tmp_path / "ugrol", timescale),
                            "second_capacitance.sp", tmp_path / "plain")
    assert plain["v_high"] == pytest.approx(VDD, abs=1e-3) and plain["v_low"] == pytest.approx(0.0, abs=1e-3)
    window = 2.1e-9  # s, each integration window: 0.1 ns before the edge to 2 ns after it
    second = {
        "rise_capacitance": (plain["q_rise"] - plain["i_high"] * window) / VDD,  # F
        "fall_capacitance": -(plain["q_fall"] - plain["i_low"] * window) / VDD,  # F
    }
    for attribute, value in second.items():
        written = ours[attribute]
        ratio = written / value
        where = f"{CELL} pin D {attribute}: ugrol {written * 1e15:.4f} fF, second deck {value * 1e15:.4f} fF"
        assert 0.5e-15 < value < 10e-15, where
        assert written == pytest.approx(value, rel=0.03), where
        # A factor of 2 either way would put the ratio at 2 or 0.5: both lie far outside the 3 % band.
        assert abs(ratio - 2.0) > 0.5 and abs(ratio - 0.5) > 0.25, where


# ---- 2. CLK to Q: cell_rise and cell_fall at one grid point

SLEW = 0.0531329e-9  # s, input_net_transition
LOAD = 0.00343455e-12  # F, total_output_net_capacitance


def _delay_tolerance(value):
    """1 % of the value, or 0.5 ps where that is larger (s)."""
    return max(0.01 * abs(value), 0.5e-12)


def test_clk_to_q_against_trig_targ(tmp_path, timescale):
    kit, cell, corner = setting()
    grid = {"delay": ([SLEW], [LOAD])}
    arc = next(arc for arc in cell.delays if (arc.related_pin, arc.pin, arc.timing_type) == ("CLK", "Q", "rising_edge"))
    ours, plain = alongside(lambda: characterise.delay_job(kit, cell, corner, arc, tmp_path / "ugrol", grid, timescale),
                            "second_clk_to_q.sp", tmp_path / "plain")
    assert ours["index_1"] == [SLEW] and ours["index_2"] == [LOAD]
    # The plain deck's own edges: Q rises at the second CLK edge and falls at the third.
    assert plain["q_before_second"] < 0.1 * VDD and plain["q_after_second"] > 0.9 * VDD, plain
    assert plain["q_before_third"] > 0.9 * VDD and plain["q_after_third"] < 0.1 * VDD, plain
    rising_q, falling_q = plain["clk_to_q_rise"], plain["clk_to_q_fall"]  # s
    assert rising_q > 0 and falling_q > 0, plain

    # The two edges differ by more than the tolerance, so a cell_rise and cell_fall swapped would fail.
    assert abs(rising_q - falling_q) > max(_delay_tolerance(rising_q), _delay_tolerance(falling_q)), (
        f"rising Q {rising_q * 1e12:.3f} ps and falling Q {falling_q * 1e12:.3f} ps lie within the tolerance: "
        "the comparison cannot tell the edges apart")
    for form, second in (("cell_rise", rising_q), ("cell_fall", falling_q)):
        written = ours["tables"][form][0][0]
        assert abs(written - second) <= _delay_tolerance(second), (
            f"{CELL} CLK to Q {form} at input_net_transition {SLEW * 1e9:g} ns, total_output_net_capacitance "
            f"{LOAD * 1e12:g} pF: ugrol {written * 1e12:.3f} ps, second deck {second * 1e12:.3f} ps")


# ---- 3. setup_rising rise_constraint at related_pin_transition 10 ps, constrained_pin_transition 10 ps

SLEWS = (10e-12, 10e-12)  # s, related_pin_transition and constrained_pin_transition


def setup_search(edge, work, timescale):
    """The search's entry dict at the one point, through the job function as a table's deck runs it."""
    kit, cell, corner = setting()
    arc = next(arc for arc in cell.constraints if arc.timing_type == "setup_rising")
    entries = [(0, 0, *SLEWS, dict(characterise.PHASES))]
    job = characterise.constraint_job(kit, cell, corner, arc, edge, work, None, timescale, entries)
    return job["entries"]["0,0"]


@pytest.fixture(scope="module")
def setup_rise(tmp_path_factory, timescale):
    """The setup_rising rise_constraint search at the one point, shared by tests 3 and 4."""
    return setup_search("rise", tmp_path_factory.mktemp("setup_rise"), timescale)


def test_setup_rise_constraint_against_a_1ps_sweep(tmp_path, setup_rise):
    entry = setup_rise
    relaxed = run_plain("second_setup_reference.sp", tmp_path / "reference")
    value_ps = entry["goal_ps"]
    assert (entry["related_s"], entry["constrained_s"]) == SLEWS

    assert relaxed["q_before"] < 0.1 * VDD and relaxed["q_after"] > 0.9 * VDD, relaxed
    ref_ps = relaxed["clk_to_q"] * 1e12
    assert 100 < ref_ps < 1000, relaxed

    # Two runs of the seven-copy deck side by side: offsets value - 6 ps to value, and value + 1 ps to value + 7 ps,
    # of which value + 7 ps lies outside the sweep and is not read.
    runs = (("low", value_ps - 6, 7), ("high", value_ps + 1, 6))
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(run_plain, "second_setup_sweep.sp", tmp_path / f"sweep_{name}",
                               first_ps=f"{first_ps:.4f}", ref_ps=f"{ref_ps:.4f}") for name, first_ps, _ in runs]
        halves = [future.result() for future in futures]
    rows = []
    for (name, first_ps, count), plain in zip(runs, halves):
        for j in range(count):
            offset_ps = (plain["clk_at"] - plain[f"d_at_{j}"]) * 1e12  # D's 0.9 V crossing before CLK's
            assert offset_ps == pytest.approx(first_ps + j, abs=0.05), (name, j, offset_ps)
            assert plain[f"q_before_{j}"] < 0.1 * VDD, f"{name} copy {j}: Q is not 0 V at the second CLK edge"
            rows.append((offset_ps, plain[f"q_sample_{j}"], plain[f"q_sample_{j}"] > VDD / 2))
    assert len(rows) == 13
    table = "\n".join(f"  offset {off:8.3f} ps  Q {vq:.4f} V  {'pass' if ok else 'fail'}" for off, vq, ok in rows)
    passes = [ok for _, _, ok in rows]
    changes = sum(1 for a, b in zip(passes, passes[1:]) if a != b)
    assert changes == 1 and not passes[0] and passes[-1], f"the sweep shows {changes} changes:\n{table}"
    first_pass_ps = next(off for off, _, ok in rows if ok)
    assert abs(first_pass_ps - value_ps) <= 1.0, (
        f"{CELL} setup_rising rise_constraint at 10 ps, 10 ps: search {value_ps:.3f} ps "
        f"(tolerance {entry['tol_ps']:.3f} ps), first passing offset of the 1 ps sweep {first_pass_ps:.3f} ps; "
        f"relaxed CLK to Q {ref_ps:.3f} ps\n{table}")


# ---- 4. CLK to Q at goal: the same setup_rising rise_constraint point

def test_clk_to_q_at_goal_against_a_plain_deck(tmp_path, setup_rise, timescale):
    entry = setup_rise
    goal_ps, figure_ps, ref_ps = entry["goal_ps"], entry["goal_q_ps"], entry["ref_ps"]
    # Q only has to be past 0.9 V at CLK + 2 x ref, and the last passing trial lies within tol_ps of the first
    # failing one, where Q is pushed out close to that limit.
    assert 1.5 * ref_ps <= figure_ps <= 2.0 * ref_ps, entry

    # The plain runs reuse the search's reference delay, window and phase multiples, so the priming matches the
    # goal trial. The swapped-edge figure comes from the fall_constraint search, run beside them.
    priming = {"ref_ps": f"{ref_ps:.4f}", "window_ps": f"{entry['window_ps']:.4f}",
               **{key: f"{entry['phases'][key]:g}" for key in ("ks", "kh", "kl")}}
    step_ps = 0.05
    offsets = {"goal": goal_ps, "early": goal_ps + step_ps, "late": goal_ps - step_ps}
    with ThreadPoolExecutor(max_workers=2) as pool:
        falling = pool.submit(setup_search, "fall", tmp_path / "setup_fall", timescale)
        futures = {name: pool.submit(run_plain, "second_clk_to_q_at_goal.sp", tmp_path / name,
                                     off_ps=f"{offset:.4f}", **priming) for name, offset in offsets.items()}
        plain = {name: future.result() for name, future in futures.items()}
        fall_entry = falling.result()

    delay = {}
    for name, offset in offsets.items():
        run = plain[name]
        assert run["offset"] * 1e12 == pytest.approx(offset, abs=0.005), (name, run)
        assert run["q_before"] < 0.1 * VDD, f"{name}: Q is not 0 V before the capturing CLK edge: {run}"
        assert run["clk_to_q"] == pytest.approx(run["clk_to_q_last"], abs=1e-15), f"{name}: Q crosses 0.9 V more than once"
        delay[name] = run["clk_to_q"] * 1e12
    assert delay["early"] < delay["goal"] < delay["late"], delay
    slope = (delay["late"] - delay["early"]) / (2 * step_ps)  # ps per ps of offset

    # The search steps up to one reference delay and the plain deck 1 ps, which moves the capture a little in
    # offset. We allow 0.05 ps of it, well inside the search's own tol_ps, and turn that into delay through the
    # slope (about 445 ps per ps here, so a tolerance of about 22 ps).
    tolerance = slope * step_ps  # ps
    second = delay["goal"]
    where = (f"{CELL} setup_rising rise_constraint at 10 ps, 10 ps: goal {goal_ps:.4f} ps, CLK to Q at goal "
             f"{figure_ps:.3f} ps, plain deck {second:.3f} ps (at {goal_ps + step_ps:.4f} ps {delay['early']:.3f} ps, "
             f"at {goal_ps - step_ps:.4f} ps {delay['late']:.3f} ps, slope {slope:.1f} ps per ps), tolerance "
             f"{tolerance:.2f} ps; reference {ref_ps:.3f} ps")
    assert abs(figure_ps - second) <= tolerance, where
    for wrong, label in ((2 * figure_ps, "twice"), (figure_ps / 2, "half"), (fall_entry["goal_q_ps"], "Q falling")):
        assert abs(wrong - second) > tolerance, f"{label} ({wrong:.3f} ps) lies within the tolerance: {where}"
