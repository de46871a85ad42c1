"""RESET_B to Q clear of sky130_fd_sc_hd__dfrtp_4: its log, the slowest side state, and second simulations."""

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import plain_deck
from ugrol import UgrolError, cells, characterise, clear, netlist
from ugrol.kit import Corner, Kit

CELL = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"
VDD = 1.8  # V
CASES = Path(__file__).parent / "cases"
# Recorded from decks/clear.sp at tt_025C_1v80: input_net_transition 10 ps, total_output_net_capacitance 0.5 fF
RECORDED = (CASES / "second_clear_recorded_tt_025C_1v80.txt").read_text()
SLEWS, LOADS = [10e-12], [0.5e-15]  # s, F
STATES = [{"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}]


def parse(text, states=STATES):
    return clear.parse_clear(text, SLEWS, LOADS, states, "CLK", "D", VDD)


def edited(line_start, new_line):
    """The recorded log with the CLEAR line that starts with line_start replaced (None drops it)."""
    lines = RECORDED.splitlines()
    at = [n for n, line in enumerate(lines) if line.startswith(line_start)]
    assert len(at) == 1, line_start
    if new_line is None:
        del lines[at[0]]
    else:
        lines[at[0]] = new_line
    return "\n".join(lines) + "\n"


def arc():
    return next(arc for arc in cells.cell(CELL).delays if arc.timing_type == "clear")


# ---- the log

def test_recorded_log_gives_every_state():
    found, periods = parse(RECORDED)
    assert found[0]["cell_fall"][0][0] == pytest.approx(276.1e-12)
    assert found[3]["fall_transition"][0][0] == pytest.approx(56.1e-12)
    assert periods[2][0][0] == pytest.approx(3869.06e-12)


LINE = "CLEAR 0 0 1 clk=0 d=1.8 slew=10 load=0.5 cell_fall=276.1 fall_transition=55.38 per=3869.06 doublings=0"


@pytest.mark.parametrize("bad, message", [
    ("CLEAR 0 0 1 clk=0 d=1.8 slew=10 load=0.5 cell_fall=ABSENT fall_transition=55.38 per=3869.06 doublings=0",
     "did not cross"),
    ("CLEAR 0 0 1 clk=0 d=1.8 slew=10 load=0.5 cell_fall=276.1 fall_transition=absent per=3869.06 doublings=0",
     "did not cross"),
    ("CLEAR 0 0 1 ABORTED", "stopped early"),
    ("CLEAR 0 0 1 UNSETTLED per=247620 doublings=6", "did not settle"),
    ("CLEAR 0 0 1 clk=0 d=1.8 slew=10 load=0.5 cell_fall=276.1x fall_transition=55.38 per=3869.06 doublings=0",
     "garbled"),
    ("CLEAR 0 0 1 clk=0 d=1.8 slew=10 load=0.5 cell_fall=276.1 per=3869.06 doublings=0", "garbled"),
    (None, "lacks entries"),
    (LINE.replace("cell_fall=276.1", "cell_fall=-276.1"), "not positive"),
    (LINE.replace("d=1.8", "d=0"), "not at"),
    (LINE.replace("CLEAR 0 0 1", "CLEAR 0 0 4"), "outside the table"),
    (LINE.replace("slew=10", "slew=10.00011"), "not the table's"),
    (LINE.replace("load=0.5", "load=0.500006"), "not the table's"),
    (LINE.replace("doublings=0", "doublings=7"), "more than 6"),
    (LINE + "\n" + LINE, "printed twice"),
    ("Error: no such vector qf", "ngspice reported an error"),
])
def test_a_bad_line_fails(bad, message):
    text = edited("CLEAR 0 0 1 ", bad)
    with pytest.raises(UgrolError, match=message):
        parse(text)


def test_a_log_without_done_fails():
    with pytest.raises(UgrolError, match="DONE"):
        parse(RECORDED.replace("\nDONE\n", "\n"))


def test_limits_of_a_line():
    # six doublings and a level 1.7 mV off (under 0.1 % of 1.8 V) pass
    parse(edited("CLEAR 0 0 1 ", LINE.replace("doublings=0", "doublings=6").replace("d=1.8", "d=1.7983")))
    with pytest.raises(UgrolError, match="not at"):
        parse(edited("CLEAR 0 0 1 ", LINE.replace("d=1.8", "d=1.7981")))
    with pytest.raises(UgrolError, match="not at"):
        parse(edited("CLEAR 0 0 1 ", LINE.replace("clk=0", "clk=0.0019")))
    parse(edited("CLEAR 0 0 1 ", LINE.replace("slew=10", "slew=10.00009")))


def test_the_failed_measure_of_an_absent_crossing_is_not_an_error_itself():
    with pytest.raises(UgrolError, match="did not cross"):
        parse(edited("CLEAR 0 0 1 ", "Error: measure  qf  when(WHEN) : out of interval\n"
                     + LINE.replace("cell_fall=276.1", "cell_fall=absent")))


# ---- the slowest side state

def test_each_form_takes_the_greatest_over_states_in_both_orders():
    first = {"cell_fall": [[1e-12, 3e-12]], "fall_transition": [[5e-12, 2e-12]]}
    second = {"cell_fall": [[2e-12, 1e-12]], "fall_transition": [[4e-12, 6e-12]]}
    for states in ({"CLK=0 D=0": first, "CLK=1 D=1": second}, {"CLK=1 D=1": second, "CLK=0 D=0": first}):
        tables, labels = clear.greatest(states, 1, 2)
        assert tables == {"cell_fall": [[2e-12, 3e-12]], "fall_transition": [[5e-12, 6e-12]]}
        assert labels == {"cell_fall": [["CLK=1 D=1", "CLK=0 D=0"]], "fall_transition": [["CLK=0 D=0", "CLK=1 D=1"]]}


def test_greatest_of_the_recorded_log():
    found, _ = parse(RECORDED)
    labels = [clear.state_label(state, ("CLK", "D")) for state in STATES]
    tables, slowest = clear.greatest({label: found[k] for k, label in enumerate(labels)}, 1, 1)
    assert tables["cell_fall"][0][0] == pytest.approx(276.46e-12)
    assert tables["fall_transition"][0][0] == pytest.approx(56.1e-12)
    assert slowest == {"cell_fall": [["CLK=1 D=0"]], "fall_transition": [["CLK=1 D=1"]]}


def test_greatest_refuses_a_short_or_empty_table():
    with pytest.raises(UgrolError, match="not 1 x 2"):
        clear.greatest({"CLK=0 D=0": {"cell_fall": [[1e-12]], "fall_transition": [[1e-12, 2e-12]]}}, 1, 2)
    with pytest.raises(UgrolError, match="no side state"):
        clear.greatest({}, 1, 1)


def test_states_must_set_clock_and_data():
    cell = cells.cell(CELL)
    assert [label for label, _ in clear.check_states(cell, arc())[2]] == ["CLK=0 D=0", "CLK=0 D=1", "CLK=1 D=0",
                                                                          "CLK=1 D=1"]
    for states in (({"CLK": 0},), ({"CLK": 0, "D": 2},), ({"CLK": 0, "D": 1, "RESET_B": 1},),
                   ({"CLK": 0, "D": 1}, {"CLK": 0, "D": 1}), ()):
        with pytest.raises(UgrolError):
            clear.check_states(cell, cells.DelayArc("Q", "RESET_B", "clear", "positive_unate", "fall", states))
    with pytest.raises(UgrolError, match="clear arc"):
        clear.check_states(cell, cell.delays[0])


# ---- second simulations at tt_025C_1v80

SLEW = 0.0531329e-9  # s, input_net_transition of the plain deck
LOAD = 0.00516502e-12  # F, total_output_net_capacitance of the plain deck
AGREE = 0.5e-12  # s
STEP = 5e-9  # s, each step of the truth table
EDGE = 50e-12  # s, each edge of the truth table, 0 % to 100 %

# (CLK, D, RESET_B) a step; one copy of the cell a case, and one pin moves at a time
CLEARED = {f"clear at CLK={c} D={d}": [(0, 1, 1), (1, 1, 1), (c, 1, 1), (c, d, 1), (c, d, 0), (0, d, 0), (0, 1, 0),
                                       (1, 1, 0), (1, 1, 1), (0, 1, 1)] for c in (0, 1) for d in (0, 1)}
TRUTH = CLEARED | {"capture and keep": [(0, 0, 1), (1, 0, 1), (0, 0, 1), (0, 1, 1), (1, 1, 1), (1, 0, 1), (0, 0, 1),
                                        (0, 1, 1), (0, 0, 1), (1, 0, 1)]}


def liberty_q(ff, steps):
    """Q after each step as ff (clocked_on, next_state, clear) says; None while Q is not yet known."""
    def level(expression, levels):
        pin = expression.lstrip("!")
        if expression.count("!") > 1 or pin not in levels:
            raise ValueError(f"expression {expression!r} is not a pin or its inverse")
        return 1 - levels[pin] if expression.startswith("!") else levels[pin]

    out, q, before = [], None, None
    for step in steps:
        levels = dict(zip(("CLK", "D", "RESET_B"), step))
        if level(ff["clear"], levels):
            q = 0
        elif before and not level(ff["clocked_on"], before) and level(ff["clocked_on"], levels):
            q = level(ff["next_state"], levels)
        out.append(q)
        before = levels
    return out


def test_liberty_q_on_a_short_sequence():
    ff = cells.cell(CELL).ff
    assert liberty_q(ff, [(0, 1, 1), (1, 1, 1), (1, 0, 1), (1, 0, 0), (1, 0, 1), (0, 0, 1), (1, 0, 1)]) == [
        None, 1, 1, 0, 0, 0, 0]
    assert liberty_q(ff, [(0, 0, 1), (1, 0, 1), (0, 0, 1), (0, 1, 1), (1, 1, 1)]) == [None, 0, 0, 0, 1]


def truth_deck(models, cell_netlist, ports):
    """The truth table's deck: every case a copy with its own sources, Q sampled 0.1 ns before each step ends."""
    lines = ["* second simulation: the function of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80, one copy a case",
             f'.lib "{models}" tt', f'.include "{cell_netlist}"', ".temp 25", ".option method=gear",
             "vpwr vpwr 0 1.8", "vpb vpb 0 1.8", "vgnd vgnd 0 0", "vnb vnb 0 0"]
    sources, measures = [], []
    for n, steps in enumerate(TRUTH.values()):
        nodes = {"CLK": f"clk{n}", "D": f"d{n}", "RESET_B": f"rb{n}", "Q": f"q{n}"}
        lines.append(f"x{n} {' '.join(nodes.get(port, port.lower()) for port in ports)} {CELL}")
        lines.append(f"cq{n} q{n} 0 5f")
        for position, pin in enumerate(("CLK", "D", "RESET_B")):
            points = [f"0 {steps[0][position] * VDD:g}"]
            for s in range(1, len(steps)):
                if steps[s][position] != steps[s - 1][position]:
                    points.append(f"{s * STEP:.6g} {steps[s - 1][position] * VDD:g}")
                    points.append(f"{s * STEP + EDGE:.6g} {steps[s][position] * VDD:g}")
            sources.append(f"v{nodes[pin]} {nodes[pin]} 0 pwl({' '.join(points)})")
        measures += [f".meas tran q{n}_{s} find v(q{n}) at={(s + 1) * STEP - 0.1e-9:.6g}" for s in range(len(steps))]
    steps_total = len(next(iter(TRUTH.values())))
    return "\n".join(lines + sources + [f".tran 5p {steps_total * STEP:.6g} 0 5p"] + measures
                     + [".control", "run", "quit", ".endc", ".end", ""])


def run_text(text, folder, name):
    """{measure: value} of a deck's text run with ngspice -b in folder; a failed or missing measure fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(plain_deck.SPICEINIT)
    (folder / name).write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited {done.returncode} on {folder / name}:\n{log[-800:]}"
    found = {}
    for line in log.split("Measurements for Transient Analysis", 1)[-1].splitlines():
        match = plain_deck._MEASURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    wanted = [line.split()[2].lower() for line in text.splitlines() if line.startswith(".meas tran ")]
    missing = [measure for measure in wanted if measure not in found]
    assert not missing, f"{folder / name}: measures failed or missing: {missing[:10]}"
    return found


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Every deck of the second simulations, two at a time."""
    folder = tmp_path_factory.mktemp("clear")
    kit, cell, corner = Kit(), cells.cell(CELL), Corner.parse(CORNER)
    path, ports = netlist.netlist(CELL)
    grid = {"delay": ([SLEW], [LOAD])}
    with ThreadPoolExecutor(max_workers=2) as pool:
        plain = pool.submit(plain_deck.run_plain, "second_clear_tt_025C_1v80.sp", folder / "plain", path)
        timescale = pool.submit(characterise.timescale_job, kit, cell, corner, folder / "timescale").result()
        truth = pool.submit(run_text, truth_deck(netlist.models_path("tt"), path, ports), folder / "truth", "truth.sp")
        jobs = {kper: pool.submit(clear.clear_job, kit, cell, corner, arc(), folder / f"kper_{kper:g}", grid,
                                  timescale, kper=kper) for kper in (characterise.KPER, 2 * characterise.KPER)}
        return {"plain": plain.result(), "truth": truth.result(), "timescale": timescale,
                "jobs": {kper: job.result() for kper, job in jobs.items()}}


@pytest.mark.ngspice
def test_clear_against_trig_targ(simulated, header):
    plain = simulated["plain"]
    ours = simulated["jobs"][characterise.KPER]
    assert plain["q_before_clear"] > 0.99 * VDD and plain["q_end"] < 0.01 * VDD, plain
    assert plain["clk_at_clear"] == pytest.approx(VDD) and plain["d_at_clear"] == pytest.approx(0.0, abs=1e-9), plain
    second = {"cell_fall": plain["clear_to_q"], "fall_transition": plain["q_fall_80_20"] / header.slew_derate_from_library}
    for form, value in second.items():
        written = ours["states"]["CLK=1 D=0"][form][0][0]
        assert abs(written - value) <= AGREE, (
            f"{CELL} RESET_B to Q {form} at CLK=1 D=0, input_net_transition {SLEW * 1e9:g} ns, "
            f"total_output_net_capacitance {LOAD * 1e12:g} pF: ugrol {written * 1e12:.3f} ps, "
            f"second deck {value * 1e12:.3f} ps")


@pytest.mark.ngspice
def test_job_shape_and_its_greatest(simulated):
    job = simulated["jobs"][characterise.KPER]
    assert {key: job[key] for key in ("kind", "cell", "corner", "pin", "related_pin", "timing_type", "timing_sense")} == {
        "kind": "delay", "cell": CELL, "corner": CORNER, "pin": "Q", "related_pin": "RESET_B", "timing_type": "clear",
        "timing_sense": "positive_unate"}
    assert list(job["states"]) == ["CLK=0 D=0", "CLK=0 D=1", "CLK=1 D=0", "CLK=1 D=1"]
    for form in clear.FORMS:
        values = [found[form][0][0] for found in job["states"].values()]
        assert job["tables"][form][0][0] == max(values)
    assert job["states"][job["slowest"][0][0]]["cell_fall"][0][0] == job["tables"]["cell_fall"][0][0]
    assert job["cpu_s"] > 0 and job["timescale_s"] == simulated["timescale"]["delay_s"]


@pytest.mark.ngspice
def test_doubled_phases_move_no_value_past_the_relaxed_bound(simulated):
    standing, doubled = (simulated["jobs"][kper] for kper in (characterise.KPER, 2 * characterise.KPER))
    for label in standing["states"]:
        for form in clear.FORMS:
            a, b = standing["states"][label][form][0][0], doubled["states"][label][form][0][0]
            bound = max(0.2e-12, 1e-3 * a)  # s
            assert abs(a - b) <= bound, f"{label} {form}: {a * 1e12:.3f} ps, phases doubled {b * 1e12:.3f} ps"


@pytest.mark.ngspice
def test_q_follows_the_liberty_function(simulated):
    ff = cells.cell(CELL).ff
    assert (ff["clocked_on"], ff["next_state"], ff["clear"]) == ("CLK", "D", "!RESET_B")
    misses, judged = [], 0
    for n, (case, steps) in enumerate(TRUTH.items()):
        assert all(sum(a != b for a, b in zip(before, after)) <= 1 for before, after in zip(steps, steps[1:])), case
        for s, expected in enumerate(liberty_q(ff, steps)):
            if expected is None:
                continue
            judged += 1
            value = simulated["truth"][f"q{n}_{s}"]
            if abs(value - expected * VDD) > 0.1 * VDD:
                misses.append(f"{case}, step {s} (CLK, D, RESET_B = {steps[s]}): Q {value:.4f} V, function {expected}")
    assert judged == 45 and not misses, "\n".join(misses)


def test_an_empty_or_negative_index_fails_before_any_run(tmp_path):
    kit, cell, corner = Kit(), cells.cell(CELL), Corner.parse(CORNER)
    for index in (([], [1e-15]), ([10e-12], [-1e-15])):
        with pytest.raises(UgrolError, match="not positive"):
            clear.clear_job(kit, cell, corner, arc(), tmp_path, {"delay": index}, {"delay_s": 480e-12})
    assert not any(tmp_path.iterdir())
