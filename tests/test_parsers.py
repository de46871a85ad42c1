"""The delay and capacitance log parsers: complete logs read; absent, aborted, garbled or missing lines fail."""

import pytest

from ugrol import UgrolError
from ugrol.characterise import parse_capacitance, parse_delay


def delay_log(rows=2, columns=2, edit=None):
    lines = []
    for i in range(rows):
        for j in range(columns):
            lines.append(f"DELAY {i} {j} slew={10 * (i + 1)} load={0.5 * (j + 1)} cell_rise={300 + i + j} "
                         f"rise_transition={30 + i} cell_fall={310 + j} fall_transition={20 + i + j} per={2200 * (j + 1)} doublings={j}")
    lines.append("DONE")
    if edit:
        lines = edit(lines)
    return "\n".join(lines)


def test_complete_delay_log_reads_in_seconds():
    tables, periods = parse_delay(delay_log(), 2, 2)
    assert periods[1][1] == pytest.approx(4.4e-9)
    assert tables["cell_rise"][1][0] == pytest.approx(301e-12)
    assert tables["cell_fall"][0][1] == pytest.approx(311e-12)
    assert tables["rise_transition"][1][1] == pytest.approx(31e-12)
    assert tables["fall_transition"][1][1] == pytest.approx(22e-12)


@pytest.mark.parametrize("edit,match", [
    (lambda lines: [lines[0].replace("cell_fall=310", "cell_fall=absent")] + lines[1:], "did not cross"),
    (lambda lines: ["DELAY 0 0 ABORTED"] + lines[1:], "stopped early"),
    (lambda lines: [lines[0].replace("slew=10", "slew=ten")] + lines[1:], "garbled"),
    (lambda lines: lines[1:], "lacks entries"),
    (lambda lines: lines[:-1], "DONE"),
    (lambda lines: [lines[0]] + lines, "twice"),
    (lambda lines: [lines[0].replace("cell_rise=300", "cell_rise=-3")] + lines[1:], "not positive"),
    (lambda lines: ["Error: RHS \"x\" invalid"] + lines, "ngspice reported an error"),
    (lambda lines: ["DELAY 0 0 UNSETTLED per=140800 doublings=6"] + lines[1:], "did not settle"),
    (lambda lines: [lines[0].replace(" doublings=0", "")] + lines[1:], "garbled"),
])
def test_broken_delay_logs_fail(edit, match):
    with pytest.raises(UgrolError, match=match):
        parse_delay(delay_log(edit=edit), 2, 2)


def test_capacitance_log_reads_in_farads():
    found = parse_capacitance("CAP rise_capacitance=1.8284 fall_capacitance=1.8294\nDONE")
    assert found == {"rise_capacitance": pytest.approx(1.8284e-15), "fall_capacitance": pytest.approx(1.8294e-15)}


@pytest.mark.parametrize("text", [
    "CAP ABSENT\nDONE", "CAP ABORTED\nDONE", "CAP rise_capacitance=1.8 fall_capacitance=x\nDONE",
    "CAP rise_capacitance=1.8 fall_capacitance=1.8", "DONE", "CAP rise_capacitance=0 fall_capacitance=1.8\nDONE",
    "CAP rise_capacitance=2000 fall_capacitance=1.8\nDONE",
])
def test_broken_capacitance_logs_fail(text):
    with pytest.raises(UgrolError):
        parse_capacitance(text)
