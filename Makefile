# ugrol: the README's two commands (make main, make test) and the CI slice. Each sets up .venv on first use.
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
JOBS ?= 2

.PHONY: main test ci-slice

$(VENV)/installed: pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info[:2] == (3, 11), "ugrol needs Python 3.11, found " + sys.version'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# The main job: sky130_fd_sc_hd__dfxtp_1 and __dfrtp_4 at tt_025C_1v80 into runs/main/, then proofs 1, 2 and 4 on
# what it wrote.
main: $(VENV)/installed
	$(VENV)/bin/ugrol characterise --run main --cell dfxtp_1 --cell dfrtp_4 --corner tt_025C_1v80 -j $(JOBS)
	$(VENV)/bin/ugrol verify --run main -j $(JOBS)

# The tests (.ci/run calls this).
test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

# The CI slice: the same rebuild into runs/ci/ (proof 2 inside it, then proofs 1, 2 and 4 on what it wrote), and
# sky130_fd_sc_hd__dfrtp_4's recovery_rising as a fixed 3 x 3 block with proof 2 at its five points into
# runs/ci_recovery/ (goal only: the pushout table is left out at this corner). signoff's [[rebuilt]] compares both with
# samples/ci/. Then proof 2 is run afresh, by new searches at the five proof points within the last 3 x 3 index points
# of every sky130_fd_sc_hd__dfxtp_1 constraint table of the committed near-threshold sample and its pushout sibling,
# because whole tables at 0.90 V cost too much for CI. It fails on any miss and when neither library holds a dfxtp_1
# table. The other cells there are judged from the sample's committed proof report (ugrol proofs).
# Last, sky130_fd_sc_hd__dfxtp_1's datasheet rows at tt_025C_1v80 and tt_025C_0v90 are searched afresh, each with proof
# 1, and held against the committed rows within the search tolerance and, with every committed row at a sample corner,
# against the sample tables at the datasheet point within proof 2's bound.
ci-slice: $(VENV)/installed
	$(VENV)/bin/ugrol characterise --run ci --cell dfxtp_1 --corner tt_025C_1v80 -j $(JOBS)
	$(VENV)/bin/ugrol verify --run ci -j $(JOBS)
	$(VENV)/bin/ugrol block --run ci_recovery --cell dfrtp_4 --corner tt_025C_1v80 --table RESET_B_recovery_rising_rise --definition goal -j $(JOBS)
	$(VENV)/bin/ugrol proof2 --lib samples/tt_025C_0v90/ugrol_sky130_fd_sc_hd__tt_025C_0v90.lib --run ci_0v90 --block 3 --cell dfxtp_1 -j $(JOBS)
	$(VENV)/bin/ugrol sweep --run ci_sheet --cell dfxtp_1 --corner tt_025C_1v80 --corner tt_025C_0v90 --rows runs/ci_sheet/rows -j $(JOBS)
	$(VENV)/bin/ugrol crosscheck --fresh runs/ci_sheet/rows
