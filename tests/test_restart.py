"""Trials restarted from a primed state: the initial-condition file, the restart marks in a deck's log, and the
restarted search against the search from time zero at one entry at each supply (a second simulation).

tests/cases/primed_setup_fall_1v80.ic was written by ngspice's wrnodev in run b1 (`ugrol bench --run b1`): the
primed state of entry (255 ps, 316.25 ps) of sky130_fd_sc_hd__dfxtp_1 setup_rising fall_constraint at tt_025C_1v80,
3 windows before the capture edge. tests/cases/setup_rise_entry00.txt is a log of one entry searched from time
zero; the log tests here add the lines that a restarted search prints.
"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ugrol import UgrolError, cells, characterise, netlist, search
from ugrol.kit import Corner, Kit

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_1"
RISE = search.Criteria(vth=0.9, sense=1, pushk=1.1, vdd=1.8, nsweep=24)


def primed_text():
    return (CASES / "primed_setup_fall_1v80.ic").read_text()


def recorded_nodes():
    return [m.group(1) for m in re.finditer(r"^\.ic v\(([^)]+)\)", primed_text(), re.M)]


# ---- the initial-condition file

def test_the_recorded_file_passes():
    time, values = search.read_primed(primed_text(), recorded_nodes(), CELL)
    assert time == pytest.approx(47.521e-9)
    assert len(values) == 18 and values["vpwr"] == 1.8 and values["q"] == 1.8


def test_the_cells_nodes_are_the_nodes_that_ngspice_wrote():
    assert sorted(netlist.nodes(CELL)) == sorted(recorded_nodes())


def test_nodes_of_a_netlist_with_a_continuation_line():
    text = (".subckt cellx A Y VPWR VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65\n+ l=0.15\n"
            "X1 Y A n1 VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nC0 n1 VGND 1e-17\n* a comment\n.ends cellx\n")
    assert netlist.nodes_of(text, "cellx", ("A", "Y", "VPWR", "VGND")) == ["a", "y", "vpwr", "vgnd", "xdut.n1"]


@pytest.mark.parametrize("text,match", [
    (".subckt cellx A Y\nL0 A Y 1n\n.ends cellx\n", "not an X, M, C or R line"),
    (".subckt cellx A Y\n+ A Y\n.ends cellx\n", "continuation line opens"),
    (".subckt cellx A Y\nC0 A Y 1e-17\n", "no .ends"),
])
def test_nodes_of_a_garbled_netlist_fail(text, match):
    with pytest.raises(UgrolError, match=match):
        netlist.nodes_of(text, "cellx", ("A", "Y"))


def test_a_missing_node_fails():
    text = "\n".join(line for line in primed_text().splitlines() if "xdut.a_561_413" not in line)
    with pytest.raises(UgrolError, match="missing nodes.*a_561_413"):
        search.read_primed(text, recorded_nodes(), CELL)


@pytest.mark.parametrize("value", ["0.85x42", "nan", "", "0.8542 0.1"])
def test_a_garbled_value_fails(value):
    text = primed_text().replace(".ic v(xdut.a_561_413) = 0.8542", f".ic v(xdut.a_561_413) = {value}")
    assert text != primed_text()
    with pytest.raises(UgrolError, match="garbled|finite"):
        search.read_primed(text, recorded_nodes(), CELL)


def test_a_file_of_another_cell_fails():
    # the title names another cell, and its inner nets are not this cell's
    text = primed_text().replace(CELL, "sky130_fd_sc_hd__inv_2").replace("xdut.a_1017_47", "xdut.a_27_75")
    with pytest.raises(UgrolError, match="not one of"):
        search.read_primed(text, recorded_nodes(), CELL)
    with pytest.raises(UgrolError, match="not in the cell's circuit"):
        search.read_primed(text.replace("sky130_fd_sc_hd__inv_2", CELL), recorded_nodes(), CELL)


def test_a_repeated_node_and_a_file_without_its_time_fail():
    lines = primed_text().splitlines()
    with pytest.raises(UgrolError, match="twice"):
        search.read_primed("\n".join(lines + [lines[-1]]), recorded_nodes(), CELL)
    with pytest.raises(UgrolError, match="time of record"):
        search.read_primed("\n".join(line for line in lines if "Recorded" not in line), recorded_nodes(), CELL)


# ---- the restart marks of a deck's log

def restarted_log(t0="47521", before="3952.57", marks=None):
    """setup_rise_entry00.txt as a restarted search prints it: a PRIMED line after the reference, rs=0 on the two
    reference trials and rs=1 on every later trial (marks: {trial line number among TRIAL lines: rs} overrides)."""
    out, k = [], 0
    for line in (CASES / "setup_rise_entry00.txt").read_text().splitlines():
        if line.startswith("TRIAL"):
            rs = 0 if line.split()[3] in ("ref0", "ref") else 1
            rs = (marks or {}).get(k, rs)
            line, k = f"{line} rs={rs}", k + 1
        out.append(line)
        if line.startswith("REFERENCE") and t0 is not None:
            out.append(f"PRIMED 0 0 t0={t0} before={before} file=x_ic0")
    return "\n".join(out) + "\n"


def initial(read=None):
    return {"nodes": recorded_nodes(), "cell": CELL, "read": read or (lambda file: primed_text())}


def test_a_restarted_log_passes_and_keeps_its_restart():
    found = search.check_table(restarted_log(), RISE, (1, 1), None, initial())[0, 0]
    assert found["restart"] == {"t0_ps": 47521.0, "before_ps": 3952.57, "file": "x_ic0"}
    # the same search from time zero, as the log recorded it
    plain = search.check_table((CASES / "setup_rise_entry00.txt").read_text(), RISE, (1, 1))[0, 0]
    assert plain["restart"] is None and plain["goal_ps"] == found["goal_ps"]


def test_a_reference_trial_marked_restarted_fails():
    with pytest.raises(UgrolError, match="REF trial restarted"):
        search.check_table(restarted_log(marks={1: 1}), RISE, (1, 1), None, initial())


def test_a_trial_from_time_zero_after_priming_fails():
    with pytest.raises(UgrolError, match="SWEEP trial from time zero with a primed state"):
        search.check_table(restarted_log(marks={5: 0}), RISE, (1, 1), None, initial())


def test_a_restarted_trial_without_a_primed_state_fails():
    with pytest.raises(UgrolError, match="restarted without a primed state"):
        search.check_table(restarted_log(t0=None), RISE, (1, 1), None, initial())


def test_a_primed_state_without_its_check_or_at_another_time_fails():
    with pytest.raises(UgrolError, match="no initial-condition check"):
        search.check_table(restarted_log(), RISE, (1, 1), None, None)
    with pytest.raises(UgrolError, match="recorded at 47521 ps, the priming stopped at 47621 ps"):
        search.check_table(restarted_log(t0="47621"), RISE, (1, 1), None, initial())


def test_the_time_of_record_just_inside_and_just_past_the_print_resolution():
    # six significant digits of 47521 ps allow 1e-5 of it, 0.475 ps
    assert search.check_table(restarted_log(t0="47521.4"), RISE, (1, 1), None, initial())
    with pytest.raises(UgrolError, match="recorded at"):
        search.check_table(restarted_log(t0="47521.6"), RISE, (1, 1), None, initial())


def test_a_missing_file_or_an_aborted_priming_fails():
    def missing(file):
        raise FileNotFoundError(file)

    with pytest.raises(UgrolError, match="x_ic0"):
        search.check_table(restarted_log(), RISE, (1, 1), None, initial(missing))
    text = restarted_log().replace("PRIMED 0 0 t0=47521 before=3952.57 file=x_ic0", "PRIMED 0 0 ABORTED t0=47521")
    with pytest.raises(UgrolError, match="aborted"):
        search.check_table(text, RISE, (1, 1), None, initial())


# ---- the restarted search against the search from time zero (a second simulation), one entry at each supply

ENTRIES = {
    # corner: (timing_type, edge, related_pin_transition, constrained_pin_transition): setup at one supply, hold at the other
    "tt_025C_1v80": ("setup_rising", "fall", 255e-12, 316.25e-12),
    "tt_025C_0v90": ("hold_rising", "rise", 242.8e-12, 336.3e-12),
}


@pytest.mark.ngspice
@pytest.mark.parametrize("corner_name", sorted(ENTRIES))
def test_the_restarted_search_agrees_with_the_search_from_time_zero(tmp_path, corner_name):
    timing_type, edge, related, constrained = ENTRIES[corner_name]
    kit, cell, corner = Kit(), cells.cell(CELL), Corner.parse(corner_name)
    arc = next(a for a in cell.constraints if a.timing_type == timing_type)
    timescale = characterise.timescale_job(kit, cell, corner, tmp_path / "timescale")

    def one(krestart):
        entries = [(0, 0, related, constrained, dict(characterise.PHASES))]
        found, _, _ = characterise._search(kit, cell, corner, arc, edge, tmp_path / f"k{krestart:g}", "entry", entries,
                                           timescale, None, krestart)
        return found[0, 0]

    with ThreadPoolExecutor(max_workers=2) as pool:
        restarted, whole = pool.map(one, (characterise.KRESTART, 0))
    assert restarted["restart"] is not None and whole["restart"] is None
    for definition in ("goal", "pushout"):
        tol = max(restarted["tol_ps"], whole["tol_ps"])
        assert abs(restarted[f"{definition}_ps"] - whole[f"{definition}_ps"]) <= tol, (
            f"{corner_name} {definition}: restarted {restarted[definition + '_ps']} ps, from time zero "
            f"{whole[definition + '_ps']} ps, tolerance {tol} ps")
