# Design review: what shows each finding handled

One row for each finding of the design review of the ugrol architecture (one round, 2026-12-19), and one
for each case of the second review of the plan (its cases 1 to 4, marked R2). A row names the test or run
that shows the finding handled, or the pending row (signoff/pending) that holds it until its part is built.

| id | finding | status | shown by |
|---|---|---|---|
| O1 | The written constraint and Liberty's meaning differ. | handled | Two libraries per corner: goal (main) and pushout (`*_pushout.lib`); each library's header comment says which definition it holds and names the pushout library as the one consistent with the CLK to Q tables (src/ugrol/characterise.py, CONSTRAINT_COMMENT). docs/anchors.md gives both values and the CLK to Q pushout at the goal value for every entry. |
| O2 | Holding arcs have no output edge on a passing trial. | handled for dfxtp_1; open for the other cells | dfxtp_1 has no holding arc: its setup and hold are both judged on a switching Q (R2 case 1). The arcs that hold (removal, DE, SCE, GATE, the latch) stand on signoff/pending with their cells (open:cell:*). |
| O3, L2 | recovery_rising and removal_rising have no fall_constraint. | not built yet | cells.py lists the constrained edges per arc (ConstraintArc.edges) and the writer writes only those; the RESET_B arcs come with sky130_fd_sc_hd__dfrtp_4 (open:cell:sky130_fd_sc_hd__dfrtp_4). |
| O4 | Header values copied from the 25 C, 1.80 V kit file into other corners. | handled | tests/test_liberty.py writes a tt_100C_0v85 library and reads nom_temperature 100, nom_voltage 0.85, voltage_map VPWR 0.85 and default_operating_conditions tt_100C_0v85; signoff liberty judges the committed tt_100C_1v80 sample. |
| O5, L4a | The planted late-settle fault moves no written value. | handled | The fault's catch is an own command: tests/test_search.py::test_late_settle_recorded_trials_are_fails judges two recorded goal trials (tests/cases/late_settle_trials.txt, run dev2) whose Q crosses the threshold 0.6 ps and 52.3 ps after the sample time. signoff/ugrol.toml [[fault]] late_settle_accepted plants tests/faults/late_settle_accepted.patch and runs that test. verify.py has its own judge and does not import search.py's. |
| L1 | A failing trial has no delay to print. | handled | decks/constraint.sp sets a sentinel before every .measure and prints ABSENT or ABORTED; tests/test_search.py: test_absent_crossing_fails_both, test_a_pass_with_no_crossing_fails_the_job, test_aborted_trial_fails_the_job, test_failed_measure_is_not_an_error. |
| L3 | The floor is a grid point with under 10 mV of margin. | not built yet | The supply sweep and floors are not built (open:sweep:supply). Its rule, after R2 case 2: the floor comes from functional capture alone; every failed job, proof or signoff check above it is listed by name. |
| L4b, B5 | The mismatch-dropped fault cannot fail a check. | not built yet | Release 0.2 (open:fault:mismatch_dropped, open:montecarlo:mismatch). |
| L5 | One signoff configuration cannot cover corners whose cells differ. | handled for now | signoff/ugrol.toml holds the two 1.80 V typical corners, where the one built cell works. Further configurations come with the supply sweep (open:sweep:supply). |
| L6 | The worst side state of a negative constraint. | handled | search.worst picks the greatest value, sign included; tests/test_search.py::test_worst_side_state_is_the_greatest_sign_included with -0.52 ns and -0.13 ns in both orders, and with mixed signs in both orders. dfxtp_1 has one side state. |
| B1 | The CI slice does not fit 60 min on 2 cores. | handled | The CI slice rebuilds dfxtp_1 at tt_025C_1v80 only, one deck per 3 x 3 table. .ci/run on a clean clone with an empty HOME under taskset -c 0,1 took 12 min on 2026-12-19 (tests 2 min, the slice and proof 1 about 7 min, both signoff configurations the rest). |
| B2 | The 15 % sigma gate fails by chance. | not built yet | Release 0.2 (open:lvf:sigma, open:ring:oscillator). |
| B3 | Proof 2 on grid points repeats deterministic runs. | not built yet | Proof 2 is to run only between grid points and in the last interval (open:proof:direct-runs). Proof 1 runs one deck per table (src/ugrol/verify.py). |
| B4 | Monte Carlo at every supply in CI breaks the limit. | not built yet | Release 0.2 (open:montecarlo:mismatch). |
| O6 | min_pulse_width was missing. | not built yet | open:arc:min_pulse_width. |
| R2-1 | Flop hold tested with Q standing still leaves the pushout library without hold pushout. | fixed | Hold on dfxtp_1 starts with Q opposite the value at stake (decks/constraint.sp, mode 2), so a pass is a switching Q and both definitions judge its launch. At tt_025C_1v80, 10 ps / 10 ps, hold fall_constraint is -74.3 ps (goal) and -33.2 ps (pushout) in run dev2. |
| R2-2 | Any failed job or proof raises the cell's floor, so a miss becomes "outside the range". | not built yet | The supply sweep is not built; open:sweep:supply carries the rule (floor from functional capture alone, every miss above it listed). |
| R2-3 | The latch setup criterion measures the D to Q delay instead of the setup time. | not built yet | dlxtp_1 is not built; open:cell:sky130_fd_sc_hd__dlxtp_1 carries the rule (latch setup judged as a capturing arc). |
| R2-4 | The ring proof passes a predicted period distribution that has no spread. | not built yet | The ring is not built; open:ring:oscillator carries the rule (the predicted period's sigma gated against transistor-level Monte Carlo). |
