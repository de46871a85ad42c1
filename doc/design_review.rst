Design review: what shows each finding handled
==============================================

Every finding against ugrol's design stands in the table below. A row gives the case that fails
without the fix, how bad that failure is, what we changed (or why nothing is changed yet) and the test
or run that shows the fix at work. The findings come from the design review of the architecture (O for
ordinary operation, L for limits and errors, B for budgets), the second review of the plan (R2-1 to
R2-4), the review of the changes after the first landing (C1 to C6), the review after the third landing
(T1 to T5), the review of the plan's sweep and budgets (U4) and the faults that our own runs and signoff showed, of the first landing and since (S1 to S14). Where a
part is not built yet, the row names the entry of ``signoff/pending`` that holds it until it is built.

Severity is high when the fault writes a wrong number or lets a check pass silently, medium when it
fails a job or leaves a check unable to run, and low when it costs only time or touches only the
report.

.. list-table::
   :header-rows: 1
   :widths: 6 16 24 8 22 24

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - O1
     - The written constraint and Liberty's meaning differ.
     - On dfxtp_1 at tt 25 C 1.8 V with 10 ps slews the capture boundary is about 40 ps, where CLK to Q
       is far above the 272 ps of the kit's table, and 10 % pushout needs about 72 ps. STA that uses the goal value
       with the CLK to Q table is optimistic.
     - high
     - Fixed. Every corner gets two libraries, goal in the main one and pushout in a sibling.
     - Each library's header comment says which definition it holds and names the pushout library
       (``*_pushout.lib``) as the one consistent with the CLK to Q tables (``CONSTRAINT_COMMENT`` in
       ``src/ugrol/characterise.py``). ``doc/anchors.md`` gives both values and the CLK to Q pushout at
       the goal value for every entry.
   * - O2
     - Holding arcs have no output edge on a passing trial.
     - On dfrtp_4 removal_rising, the DE arcs of edfxtp_1, the GATE arcs of dlclkp_1 and dlxtp_1
       setup_falling a pass leaves the output unchanged, so a CLK to Q measure finds nothing and the
       job fails.
     - medium
     - Fixed for removal_rising on sky130_fd_sc_hd__dfrtp_4. ``cells.ConstraintArc.holding`` marks the
       arc. Its relaxed trials move RESET_B a window before the clock edge, where the flop captures, and
       give the reference delay. Every later trial is judged on Q's extreme over a window from the clock
       edge to two reference delays past the later of the clock crossing and the end of RESET_B's ramp
       (goal: short of the threshold, and no later crossing in the trial; pushout: within 10 % of the
       supply of its rail). On dfxtp_1 setup and hold are both
       judged on a switching Q (R2-1). The DE, SCE and GATE arcs and the latch wait with their cells
       (``open:cell:*``).
     - ``tests/test_removal.py`` judges the window just inside and just past the threshold and the
       glitch bound, in the search's judge and in proof 1's own; ``tests/test_relaxed_dfrtp.py`` doubles
       each priming phase of removal_rising; run s1 writes and proves its tables at both anchors.
   * - O3, L2
     - recovery_rising and removal_rising have no fall_constraint.
     - RESET_B falling clears Q at every offset, so the sweep finds no change. A written
       fall_constraint would make OpenSTA check an edge the cell lacks.
     - medium
     - Fixed. recovery_rising and removal_rising on RESET_B list rise_constraint alone
       (``ConstraintArc.edges``), ``ConstraintArc.levels`` refuses a fall edge, and the writer refuses a
       fall_constraint on either.
     - ``tests/test_removal.py::test_removal_is_a_holding_arc_in_mode_3_with_rise_constraint_only``;
       ``tests/test_liberty_dfrtp.py`` reads the written groups back and finds no fall_constraint.
   * - O4
     - Header values copied from the 25 C, 1.80 V kit file into other corners.
     - tt_100C_0v85 gets nom_temperature 25, voltage_map VPWR 1.8 and default_operating_conditions
       tt_025C_1v80. signoff liberty fails and OpenSTA warns.
     - high
     - Fixed. Units, thresholds, derate and the driver waveform come from the kit. nom_voltage,
       nom_temperature, voltage_map and the operating conditions come from the corner.
     - ``tests/test_liberty.py`` writes a tt_100C_0v85 library and reads back nom_temperature 100,
       nom_voltage 0.85, voltage_map VPWR 0.85 and default_operating_conditions tt_100C_0v85. signoff
       liberty judges the committed tt_100C_1v80 sample.
   * - O5, L4a
     - The planted late-settle fault moves no written value.
     - The band of offsets that settle after the sample time is under 1 ps wide, below every proof's
       resolution. A verify.py that imports the search's judge would run the patched code too.
     - high
     - Fixed. The fault is caught by a command of its own on recorded trial lines, and verify.py
       judges with its own code.
     - ``tests/test_search.py::test_late_settle_recorded_trials_are_fails`` judges two recorded goal
       trials (``tests/cases/late_settle_trials.txt``, run dev2) whose Q crosses the threshold 0.6 ps
       and 52.3 ps after the sample time. The ``[[fault]]`` late_settle_accepted in
       ``signoff/ugrol.toml`` plants ``tests/faults/late_settle_accepted.patch`` and runs that test.
       verify.py has its own judge and does not import the one in search.py.
   * - L1
     - A failing trial has no delay to print.
     - Below about 40 ps of setup on dfxtp_1, Q never crosses 50 %, the delay .measure fails and the
       rule that a missing line fails the job fails every job. A transient aborted at a metastable
       offset leaves a stale value.
     - medium
     - Fixed. Every .measure has a sentinel set before it, and each value prints as a number, ABSENT
       (the trial fails) or ABORTED (the job fails).
     - ``decks/constraint.sp`` sets the sentinels and prints ABSENT or ABORTED. The tests are
       ``test_absent_crossing_fails_both``, ``test_a_pass_with_no_crossing_fails_the_job``,
       ``test_aborted_trial_fails_the_job`` and ``test_failed_measure_is_not_an_error`` in
       ``tests/test_search.py``.
   * - L3
     - The floor is a grid point with under 10 mV of margin.
     - A floor found at one generous offset with slow edges. The 3 x 3 searches, verify.py's trials
       and signoff's ramp differ and drop the cell from its own last corner.
     - medium
     - Fixed. The floor is no grid point: ``ugrol floor`` bisects on VDD to 10 mV with kit inverter
       edges on every input, and the sweep's corners are 1.80 V down in 0.10 V steps to it and the
       floor itself. Every datasheet value there passes proof 1 in its own deck or is left out and
       listed, and a failed job never moves the floor (R2-2).
     - ``tests/test_floor.py`` (the bisection at its 10 mV limit) and ``tests/test_sweep.py`` (a failed
       job above the floor is listed and the floor stays). Run sw2, datasheet/floors.csv.
   * - L4b, B5
     - The mismatch-dropped fault cannot fail a check.
     - The 200-sample reference run and the ring's transistor Monte Carlo share one deck template,
       so 0 against 0 passes. VPS yields of 0 or N give an infinite probit, and a crash is no catch.
     - high
     - Not built yet. It belongs to release 0.2.
     - ``open:fault:mismatch_dropped`` and ``open:montecarlo:mismatch``.
   * - L5
     - One signoff configuration cannot cover corners whose cells differ.
     - At a near-threshold corner where dlclkp_1 works and dfrtp_4 does not, signoff judges every
       listed cell at every corner.
     - medium
     - Handled for now. One configuration for each set of cells below comes with the supply sweep.
     - ``signoff/ugrol.toml`` holds the two 1.80 V typical corners and tt_025C_0v90 with dfxtp_1 and
       dfrtp_4. dfrtp_4 is not characterised at tt_025C_0v90 yet, so that corner's sample leaves it out
       and the rows ``ugrol:liberty:sky130_fd_sc_hd__dfrtp_4/tt_025C_0v90/present`` (and ``ugrol_pushout:``)
       stand on ``signoff/pending``. The further configurations wait in ``open:sweep:supply``.
   * - L6
     - The worst side state of a negative constraint.
     - With holds of -0.52 ns and -0.13 ns, picking the larger magnitude writes the optimistic one.
     - high
     - Fixed. A constraint's worst value is its greatest, sign included.
     - ``search.worst`` picks the greatest value, sign included.
       ``tests/test_search.py::test_worst_side_state_is_the_greatest_sign_included`` tries -0.52 ns
       and -0.13 ns in both orders, and mixed signs in both orders. dfxtp_1 has one side state.
   * - B1
     - The CI slice does not fit 60 min on 2 cores.
     - Rebuilding both anchors for six cells takes about 486 searches x 2 corners x 18 s, or 147 min
       on 2 cores.
     - low
     - Fixed. CI rebuilds dfxtp_1 at tt_025C_1v80 only, with one deck per 3 x 3 table.
     - ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1`` took 12 min on
       2026-12-19. The tests took 2 min, the slice and proof 1 about 7 min and both signoff
       configurations the rest.
   * - B2
     - The 15 % sigma gate fails by chance.
     - With 200 samples against 200 a raw sigma has a relative standard error of 7 %, so each sigma
       misses 15 % with about 3 % probability, and there are thousands of sigmas.
     - medium
     - Not built yet. It belongs to release 0.2.
     - ``open:lvf:sigma`` and ``open:ring:oscillator``.
   * - B3
     - Proof 2 on grid points repeats deterministic runs.
     - A fresh search with the same deck returns the same number, so the proof cannot miss there.
       On 12 points per table it costs 2.8 times the characterisation.
     - high
     - Not built yet, because proof 2 is not built. It is to run only between grid points and in the
       last interval.
     - ``open:proof:direct-runs``. Proof 1 already runs one deck per table (``src/ugrol/verify.py``).
   * - B4
     - Monte Carlo at every supply in CI breaks the limit.
     - 14 supplies x 50 samples x (8 s load + 147 transients) take 46 to 89 min on 2 cores.
     - low
     - Not built yet. It belongs to release 0.2.
     - ``open:montecarlo:mismatch``.
   * - O6
     - min_pulse_width was missing.
     - The kit has it on CLK, GATE and RESET_B, signoff arcs simulates pulse width, and $width had no
       source.
     - medium
     - Fixed on CLK (high and low) of dfxtp_1 and dfrtp_4 and on RESET_B (low) of dfrtp_4, by the same
       sweep and bisection over the width (decks/pulse_width.sp, doc/min_pulse_width.md). A pass is the
       output past output_threshold_pct on the side the pulse must leave, at the pulse's trailing crossing
       plus two reference delays; the header comment of each library says so. GATE comes with
       dlxtp_1 and dlclkp_1's CLK with its cell (``open:cell:*``).
     - ``tests/test_pulse_width.py`` (the judge at each limit, and one value against a plain sweep of the
       width in 1 ps steps); proof 1 and proof 2 of every written table (``ugrol verify``).
   * - R2-1
     - Flop hold tested with Q standing still leaves the pushout library without hold pushout.
     - When a hold trial on dfxtp_1 starts with Q already at the value at stake, a pass leaves Q where
       it was, and there is no launch for the pushout definition to judge.
     - high
     - Fixed. Hold on dfxtp_1 starts with Q opposite the value at stake, so a pass is a switching Q and
       both definitions judge its launch.
     - ``decks/constraint.sp`` (mode 2). At tt_025C_1v80 with 10 ps slews, hold fall_constraint is
       -74.3 ps (goal) and -33.2 ps (pushout) in run dev2.
   * - R2-2
     - Any failed job or proof raises the cell's floor, so a miss becomes "outside the range".
     - A job that fails at a supply where the cell still captures lifts the floor above that supply,
       and the miss is then reported as a corner outside the cell's range.
     - high
     - Fixed. The floor job judges capture alone (``src/ugrol/floor.py``), and no other job feeds it.
       A datasheet job that fails, or a value that misses proof 1, at a supply at or above the floor
       goes to its part's misses file and to ``signoff/pending`` as ``open:datasheet:CELL/CORNER/...``
       with its error.
     - ``tests/test_sweep.py`` (a failed job above the floor is listed and floors.csv is unchanged).
   * - R2-3
     - The latch setup criterion measures the D to Q delay instead of the setup time.
     - A search on dlxtp_1 setup_falling that times D to Q writes that delay in place of the setup
       time.
     - high
     - Not built yet, because dlxtp_1 is not built.
     - ``open:cell:sky130_fd_sc_hd__dlxtp_1`` carries the rule (latch setup is judged as a capturing
       arc).
   * - R2-4
     - The ring proof passes a predicted period distribution that has no spread.
     - The gates on the median and the 5 % and 95 % quantiles are 10 % wide, so a prediction with no
       spread meets them whenever the ring's own spread is smaller than that.
     - high
     - Not built yet, because the ring is not built.
     - ``open:ring:oscillator`` carries the rule (the predicted period's sigma is gated against
       transistor-level Monte Carlo).
   * - C1
     - Proof 2 never tests the fast half of a table.
     - On the grid 10, 500, 1500 ps the last and the widest interval are both 500 to 1500 ps, so
       every proof point lies in the slow half and the miss at (250 ps, 250 ps) is never looked at.
     - high
     - Fixed. Proof 2 searches one point in every grid cell at 0.35 and 0.65 of its two intervals and
       a second in the last cell at 0.65 and 0.35 (``grids.proof_points``), so no point lies on a
       refinement centre. Every constraint job runs it on its own table.
     - ``tests/test_refine.py::test_proof_points_lie_off_the_grid_and_off_the_centres``. Proof 2 of
       run r10 on the 7 x 7 tables at all three sample corners (worst error per table in each sample's
       ``proofs.json`` and in ``doc/anchors.md``).
   * - C2
     - Below 1.80 V no table is refined or checked between points, and a miss at a floor never
       clears.
     - dfxtp_1 at tt_060C_1v20 is neither a sample nor a floor, so its tables go out unchecked. At a
       floor the scaled grid drifts from the bend, the table is left out and its pending row never
       clears.
     - high
     - Fixed for every written corner. Proof 2 runs inside each constraint job at any corner, a miss
       starts refinement there, and a table that still misses is left out of the written library
       and must stand on ``signoff/pending``. The index is kept per band of supply in
       ``cells.INDEX`` (band 1v80 from run r5) and scaled by the slew ratio below 1.80 V. The floor
       search is not built.
     - ``tests/test_refine.py`` (a proof 2 miss starts refinement, a table that still misses is left
       out) and ``tests/test_proofs.py`` (a left-out table must stand on the pending list). Run r10 at
       tt_025C_0v90. The floor waits in ``open:sweep:supply``.
   * - C3
     - The speed target is below the plan's own cost floor, and the sweep is larger than stated.
     - 486 searches x 33 trials x 0.1 s is 27 CPU-min before model loads, against a 20 CPU-min
       target. 1.80 V to 1.00 V alone is 63 corners, and at the real cost the sweep needs over 60
       two-core sessions.
     - low
     - In part. One lever is built: a guided sweep of 5 points around a guess, widened to the full
       24 points when it does not show exactly one change. The guess is the table's bilinear value,
       or in a table's own deck the parallelogram of the found neighbours (left, upper, upper-left),
       else the row's or column's previous entries extrapolated; near guesses (bilinear,
       parallelogram) reach 0.015 of the window beyond them, extrapolated ones 0.1. At both anchors
       run r9 averaged 23.3 trials a grid entry (384 of 392 guided, 4 widened) and 21.6 a proof 2
       point, against 30.9 and 27.7 in run r6 (8 points, the row's previous entries, 0.1 of the
       window) and 41 to 50 in run r2. The benchmark command is not built.
     - ``tests/test_guided.py`` on a recorded deck log. The benchmark waits in
       ``signoff/pending`` as ``open:budget:benchmark``.
   * - C4
     - CI no longer fits 60 min after refinement.
     - dfxtp_1 and dfrtp_4 with refined grids, proofs 1, 2 and 4 and the doubling test need 92 to
       117 CPU-min of simulation, or 46 to 58 min on two cores before signoff and pytest.
     - low
     - Met for dfxtp_1. Two changes brought the time down. Guided sweeps with parallelogram guesses
       take 23 trials a grid entry against 31 (row C3). The plain decks of the second simulations
       now run on one thread: two OpenMP threads a run had made their tests take 249 s and 57 s on
       two cores, against 26 s and 27 s. ``.ci/run`` took 38 min 7 s on two cores on a clean clone of
       0aae1f6: tests 8 min 35 s (run r11 used four other cores for their first 8 min), slice done
       at 37 min 29 s, signoff done at 38 min 7 s. Earlier runs took 60 min (524b50c) and
       64 min 52 s (f736dc7). dfrtp_4's recovery_rising joins the slice as a fixed 3 x 3 block with
       its five proof 2 points (``ugrol block``, 86 CPU-s in run ci_recovery); removal_rising is not in
       the slice.
     - ``taskset -c 0,1 .ci/run`` with an empty HOME, green; the time of each stage is printed.
   * - C5
     - The floor rule puts missed accuracy gates on the pending list.
     - A kit-median goal of 27 % at tt_100C_1v80 listed as a failed signoff check makes signoff OPEN
       and CI pass. A proof 4 miss has no part to leave out.
     - high
     - Fixed. Only parts left out are listed, never a proof or a goal, and a missed locked goal fails
       CI. Proofs 2 and 4 are built and ``open:proof:direct-runs`` is gone. ``ugrol proofs`` (run by
       ``.ci/run``) fails on a pending row that names a proof, a goal or the reference check.
     - ``tests/test_proofs.py::test_gate_rows`` and ``test_a_gate_on_pending_fails``.
   * - C6
     - The floor followed the trial's slow ramp and 1.111 us bound, not the cell.
     - dfxtp_1 captures at 0.50 V, 25 C, under its 0.66 V floor.
     - high
     - Fixed: kit inverter edges, phases doubled until capture holds 128 times longer.
     - ``tests/test_floor_range.py``
   * - S1
     - The stimulus of the first landing was not relaxed.
     - At tt_025C_1v80 the dfxtp_1 hold_rising rise_constraint at (10 ps, 10 ps) was -27.21 ps in the
       committed table of run r1, where an independent deck gives -34.41 ps.
       ``decks/constraint.sp`` let the clock fall about 480 ps (1.5 x (reference + both ramps))
       before the capturing edge.
     - high
     - Fixed by relaxed priming, except two values at 0.90 V that are listed. The lead before the
       priming edge (1 window), the clock's high phase (64 reference delays), its low phase (20
       windows) and the time that hold data holds the value at stake (8 windows) follow from the
       entry's measured reference delay; a window is that delay plus both ramps. Doubling any one of
       them moves no value by more than the search tolerance, but for setup_rising fall_constraint
       and the CLK to Q fall_transition at tt_025C_0v90, which keep drifting by 0.1 to 0.2 % for
       every doubling (a slow settling inside the cell near threshold). Both stand on
       ``signoff/pending`` (``open:relaxed:...``). Run r2 writes -34.17 ps at the failing entry.
     - ``tests/test_relaxed.py::test_doubling_a_phase_moves_nothing`` and
       ``::test_doubling_the_clock_period_moves_no_delay`` at 1.80 V and 0.90 V, on one entry of
       every arc, the (10 ps, 10 ps) hold entry among them; the two drifting values are its listed
       misses. ``tests/test_relaxed_pulse.py`` doubles each phase of every min_pulse_width table of
       dfxtp_1 and dfrtp_4 at 10 ps at tt_025C_1v80; its listed miss is dfrtp_4's RESET_B low pulse in
       the state CLK=1 (+0.469 ps against 0.276 ps), where the state CLK=0 sets the written value.
   * - S2
     - The deck's windows scaled as (1.8 / VDD)^2.
     - At tt_025C_0v90, 3 of 7 jobs of dfxtp_1 failed ("the relaxed trial did not capture", "the
       output did not cross a threshold"). The relaxed CLK to Q there is about 6.8 ns, 25 times its
       1.80 V value, where the rule assumed 4 times.
     - high
     - Fixed by a measured timescale. A timescale job per cell and corner (``decks/timescale.sp``)
       finds the relaxed clock-to-output delay with a window that doubles from the cell's 1.80 V,
       25 C delay until the output settles, at most 34 doublings. Every window, phase and sweep span
       follows from it.
     - ``tests/test_timescale.py::test_never_settling_window_fails_the_job`` and
       ``::test_settling_on_the_last_doubling_passes``, and run r2 at tt_025C_0v90.
   * - S3
     - Corners without a kit Liberty file.
     - ``ugrol characterise --corner tt_040C_1v80`` ended in a Python traceback (FileNotFoundError
       for ``sky130_fd_sc_hd__tt_040C_1v80.lib``).
     - medium
     - Fixed. Header facts come from the kit's tt_025C_1v80 file and corner facts from the corner.
       Below 1.80 V the grid is scaled by the slew of a reference inverter
       (sky130_fd_sc_hd__inv_2). A missing kit file is a one-line error.
     - ``tests/test_corners.py`` and ``tests/test_grids.py::test_scaled_grid_at_0v90``.
   * - S4
     - Crossing times lost their sub-ps part once the priming phases were relaxed.
     - ``meas`` keeps a result to seven significant digits, 0.01 ps at 100 ns but 0.1 ps past it and
       1 ps past 1 us. With the relaxed phases the edge under test lies at 30 ns to some us, and
       proof 1 of a first run r2 found 132 of 216 entries without a verdict (the clock crossing
       0.047 ps from its programmed time, the data offset 0.02 ps from the one asked for).
     - medium
     - Fixed. ``decks/constraint.sp`` and ``decks/verify.sp`` interpolate every crossing and level
       from the saved vectors in double precision; the decks print the same lines as before.
     - Proof 1 of run r2 (``ugrol verify --run r2``).
   * - S5
     - Negative sweep guesses were merged with their neighbours.
     - ngspice's ``compose ... values`` reads ``a -b`` as a - b. A list of guesses such as
       ``9.85e-11 -1.84e-11`` became one value of 8.0e-11, and the guided sweep of a trial run
       landed 18 ps off the guess its Python side expected.
     - medium
     - Fixed. The guesses go to the deck in parentheses, as the verify deck's values already did.
       ``search.check_entry`` checks every GUIDE line against the window that the guesses give.
     - ``tests/test_guided.py::test_a_guide_line_off_its_guess_fails``.
   * - S6
     - Refinement in the order of its misses spends the count at the fast end.
     - Run r4 (every missed cell split at once) and run r5 (the worst cell first, one at a time)
       both reached 7 x 7 with proof 2 misses at both anchors. Examples are setup_rising
       rise_constraint 5.33 ps against 2.32 ps at (95.7 ps, 89.6 ps) in r4, and hold_rising
       rise_constraint 8.07 ps against 4.18 ps at (1325 ps, 850 ps) in r5.
     - high
     - Fixed. ``ugrol index`` scores every index pair that the refinement rule can reach from the
       kit's 3 x 3 (1764 pairs at 7 x 7) with thin-plate fits of all points that run r5 searched at
       both anchors, and stores the pair with the least predicted proof 2 error. The pair is made by
       the rule's own steps (split a cell, both axes gain its midpoint, seven points an axis), but
       the path to it is not checked to split only cells whose centre missed.
     - Runs r6, r9 and r10 on that index: proof 2 passes on all eight tables at both anchors. The predicted worst
       error per table is written beside it in ``cells.INDEX``.
   * - S7
     - Two searches of one proof 2 point can give verdicts either side of the limit.
     - A search's value lies within its tolerance of the boundary, so a measured error carries up to
       that much of the search itself. Before T1 the tolerance at tt_025C_0v90 was 6.9 ps (0.1 % of
       the reference delay). There, hold_rising fall_constraint of the goal library at
       (8273.1 ps, 4109.2 ps) gave 62.21 ps against 66.37 ps, guided by both tables (run r9). The
       same point, guided by the written goal table alone, gave 69.04 ps against 66.03 ps (the
       fresh proof 2 of CI on commit 37769d2). The pushout table was left out, so each point's
       narrow window missed the pushout boundary and widened to the full sweep.
     - high
     - In part. Where one definition's table is left out, the kept one is judged by the search that
       its written library reproduces: guided by its own values alone, as the fresh proof 2 guides
       it (``characterise._Table.proof2_alone``). A miss there leaves it out too. Run r10 leaves the
       table out, so tt_025C_0v90 writes no constraint table. Where both tables are kept, CI's
       rebuild repeats the same decks and the same values. Since T1 the tolerance is at most 0.4 ps,
       so two searches of a point differ by at most that much, but an error within 0.4 ps of the
       limit is still judged by the one search that was made.
     - ``tests/test_refine.py::test_a_kept_table_is_judged_by_the_search_its_own_library_reproduces``
       and ``test_a_kept_table_that_misses_alone_is_left_out``; run r10 at tt_025C_0v90.
   * - S8
     - At ngspice's reltol of 1e-3 a clock-to-output delay of some ns jumps between nearby offsets.
     - At tt_025C_0v90, hold_rising rise_constraint at (242.8 ps, 24279 ps), a scan of the data offset
       in 0.05 ps steps near -12014 ps gave a Q delay that jumped by up to 4 ps and crossed the pushout
       limit three times. A bisection held under 0.4 ps followed the jumps until its trial cap, and the
       whole table failed (the first attempt of run r12).
     - high
     - Fixed. reltol is set per band of supply (``cells.BANDS``): 1e-3 at 1.80 V, where the same jumps
       stay under a tenth of a ps, and 1e-4 below it. At 1e-4 the same scan falls smoothly and crosses
       the limit once, and one search costs 1.56 times the CPU.
     - ``tests/test_search.py::test_trial_cap_at_a_bracket_that_needs_exactly_the_cap_and_one_more``
       for the cap; runs r12 and r15 at tt_025C_0v90, with no entry at its cap.
   * - S9
     - A trial cap with a margin of eight trials fails tables at the anchors.
     - A pass that lands a hair above the boundary (0.4 fs in the first attempt of run r13,
       tt_025C_1v80 setup_rising rise_constraint entry (5, 0)) needs as many halvings again before
       the next pass. With eight trials of margin five of the eight tables at the anchors failed.
     - medium
     - Fixed. The margin is 24 trials, which allows a pass 2^-24 of the tolerance from the boundary.
     - Run r13 at both anchors, every entry within its cap;
       ``tests/test_search.py::test_recorded_entry_at_exactly_its_cap_passes_and_one_trial_over_fails``.
   * - S10
     - Every deck spends about 6 CPU-s loading the kit's model library.
     - ngspice reads the files of all 19 sections of the kit's sky130.lib.spice, although a deck names
       one section. One model load and operating point took 5.47 to 6.91 CPU-s in ``ugrol bench``
       runs b1 and b2. The bench table's two decks spent about 12 of their 48 to 53 CPU-s on it at
       tt_025C_1v80.
     - low
     - Fixed. Each deck loads a copy of its corner's own section, written once outside the repository
       (``netlist.models_path``), with the kit's model files included as they are. A load takes 0.31 to
       0.50 CPU-s (run b3), and every keyword line of the bench's logs is unchanged.
     - ``tests/test_models.py``; ``ugrol bench`` run b3 against run b2.
   * - S11
     - Near threshold, trials restarted from a primed state miss the search from time zero by more than
       the search tolerance.
     - At tt_025C_0v90, two of the bench table's 28 values differed by 0.440 ps (goal) and 0.410 ps
       (pushout) against 0.400 ps (run b1). Run p1 made a smaller change: a 1 % shorter largest time
       step, with no restart. It moved the same values by up to 0.480 ps. The search's own numerical
       noise at reltol 1e-4 is thus as large as its tolerance there.
     - low
     - Not kept there. Band 1v80 restarts (``cells.BANDS`` krestart 3). There every value of runs b1 to
       b3 stays within its tolerance, at most 0.233 ps. Band 0v90 runs every trial from time zero, as
       before, and its decks carry no .ic line. The restart stays open in ``open:budget:restart-0v90``.
     - ``tests/test_restart.py::test_the_restarted_search_agrees_with_the_search_from_time_zero`` at one
       entry at each supply; ``ugrol bench --previous`` runs b1 to b3 (bench/README.md).
   * - S12
     - sky130_fd_sc_hd__dfrtp_4 remembers whether a clock edge came while RESET_B was low.
     - At tt_025C_1v80 (CLK 316 ps, RESET_B 1125 ps) removal_rising was 577.4 ps after a priming
       edge under reset (run s1's first removal job). signoff's arcs check starts from the operating
       point with CLK and RESET_B low, and there Q rose with RESET_B released 606.3 ps after CLK.
     - high
     - Partly fixed. Each RESET_B arc is searched in the state that gave it the greater value at
       10 ps / 10 ps and at that point: removal with RESET_B asserted after the priming edge
       (``ConstraintArc.premove``, 703.9 ps there), recovery after a priming edge under reset. The
       worst of both states entry by entry is not taken (``open:state:sky130_fd_sc_hd__dfrtp_4``).
     - signoff's arcs check on the samples of run s1; doc/constraint_search.md gives the values in
       both states.
   * - S13
     - A table whose entry missed proof 1 had no way out of the written library.
     - At tt_025C_0v90 (run d4) dfrtp_4's pushout recovery_rising rise_constraint at (2473.5 ps,
       242.8 ps) was written as -3940.03 ps, and ``ugrol verify`` found it passing 0.80 ps outside as
       well as inside (Q crossing at 10849.6 ps against a limit of 10849.6 ps). verify failed, and the
       only ways on were to search the entry again or to drop the whole cell.
     - high
     - Fixed. verify records each table with a proof 1 miss in ``runs/RUN/proof1_left_out.json``,
       the run's next write leaves it out and names it in the header comment, and the short report
       lists it, so that ``ugrol proofs`` wants its row on ``signoff/pending``. The boundary noise
       behind the miss is issue 24's.
     - ``tests/test_proof1_left_out.py``; run d4's second verify on the tt_025C_0v90 sample.
   * - S14
     - The search tolerance lay under the simulation's own noise on the boundary near threshold.
     - sky130_fd_sc_hd__dfxtp_1 at tt_080C_0v70 with band 0v90's reltol 1e-4: 49 of 479 written entries
       missed proof 1 (issue 24). The noise measure gives 0.40 to 1.13 ps at two points there against
       the 0.4 ps tolerance (run n070), and 0.83 ps at one point at tt_025C_0v90 (run n090). The search
       deck also ended its transients at the stop time while the verify deck ran one step past it.
     - high
     - Partly fixed. Both decks run one largest step past the stop time and judge up to it. ``ugrol
       noise`` measures the spread, every constraint job measures its middle point first and fails on a
       spread over the tolerance, and corners under 0.90 V take the new band 0v70 at reltol 1e-5 (0.00 to
       0.12 ps at six points at tt_080C_0v70, and proof 1 passed on all 72 entries of four blocks there).
       Band 0v90 keeps 1e-4 until its sample is rebuilt
       (``open:settings:0v90``), and band 0v70 holds at tt_080C_0v70 only, not at 25 C or 0 C at 0.70 V nor at
       tt_025C_0v60 (``open:settings:0v70``).
     - ``tests/test_noise.py``, with a deck patched to move the boundary with the stop time.
   * - U4
     - Parts run at different commits can decide a trend.
     - Parts at 0 to 25 C run before a change to the priming and parts at 40 to 100 C after it. Near the
       supply where the temperature trend turns, the true change per 20 C is a few ps, so the engine
       change decides "held" or "turned".
     - high
     - Fixed. Every job and row carries the engine key: a hash of decks/*.sp, search.py, stimulus.py,
       method.py, cells.py and ngspice.py (whose option line every deck takes), ngspice's version and the
       kit's model file. A rerun skips a finished job only under the same key. The part writer takes only
       the jobs of the tree's key, the floors writer refuses a floors.csv of another key, and the
       datasheet and plots writers refuse mixed keys at one corner or in one trend, naming the parts
       to run again.
     - ``tests/test_sweep.py`` (a job of another key is run again), ``tests/test_datasheet.py`` (mixed
       keys refused in both orders).
   * - T1
     - Holding the search tolerance under 0.4 ps would make the relaxed-priming test fail at every
       near-threshold corner.
     - At tt_025C_0v90 doubling the clock high phase moves a value by +5 to +9 ps whatever the
       simulator settings, against a tolerance of 0.4 ps.
     - medium
     - Fixed. The doubling test keeps its own bound, max(0.2 ps, 0.1 % of the reference delay). One
       priming schedule (``characterise.PHASES``) serves the search and proofs 1, 2 and 4. The
       shift per doubling of each table is measured by ``ugrol history`` and stated per committed
       corner in ``doc/anchors.md``.
     - ``tests/test_relaxed.py`` (``BOUND_ABS_PS``, ``BOUND_REL``); ``tests/test_history.py``; runs r13
       and r15 in ``doc/anchors.md``.
   * - T2
     - The CI slice as a list of whole tables does not fit its own time.
     - Eight 7 x 7 tables at 400 to 570 CPU-s are 27 to 38 min on two cores, on top of pytest and
       signoff.
     - medium
     - Fixed. The slice keeps dfxtp_1's whole library at tt_025C_1v80 and adds, at the near-threshold
       sample, proof 2 afresh on a fixed 3 x 3 block of every written table (the last three points of
       each axis, ``ugrol proof2 --block 3``). Its time is stated in the README at each landing.
     - ``tests/test_block.py``; ``make ci-slice``.
   * - T3
     - Proof 4 cannot run afresh at the near-threshold sample in CI, and the loaded path would sit
       outside the range it proves.
     - A load of the largest load index plus the capture pin puts the slew at D past max_transition.
     - medium
     - Fixed. Proof 4 runs afresh in CI at tt_025C_1v80 only, and CI reads the committed verify report
       of every other sample. Where the written library gives Q a max_capacitance, the loaded path's
       extra load is max_capacitance less the capture pin's capacitance.
     - ``tests/test_paths.py::test_loaded_path_fills_max_capacitance``; ``ugrol proofs`` in CI; run
       r15's proof 4 at tt_025C_0v90.
   * - T4
     - The budget uses trial counts from before the tolerance was held under 0.4 ps, and the cap
       would fail jobs at a floor.
     - With a reference delay of 6.85 ns the tolerance adds about 8 trials an entry, about 23 at a
       floor, and a fixed cap of 40 trials no longer follows the bracket.
     - medium
     - In part. The cap is the count of halvings from the sweep's bracket to the tolerance plus 24
       (S9). ``ugrol bench`` measures the cost of a fixed table at tt_025C_1v80 and tt_025C_0v90 beside
       a previous commit (bench/README.md). Two levers are kept: the restart at band 1v80 (S11) and
       one model section a deck (S10). The README restates the budget from the per-corner runs c18
       and c19, at about 4,100 CPU-hours for the sweep. Most of that is band 0v90's 369 searches a
       table at 13.3 CPU-s each. The gap stands in ``open:budget:sweep``.
     - ``tests/test_search.py::test_trial_cap_at_a_bracket_that_needs_exactly_the_cap_and_one_more``;
       ``tests/test_bench.py``; ``signoff/pending`` row ``open:budget:sweep``.
   * - T5
     - One table that cannot prove drags its cell's whole range down.
     - sdfxtp_1 at 0.90 V: one SCE hold table missing inside would lower the top interval by interval to
       four inverter slews and then be left out anyway.
     - high
     - Fixed. The range job leaves out first the tables that miss at the lowest candidate top, so
       none of them holds the others down. The top is then the highest candidate at which every
       remaining table proves. A miss inside a table that no lower candidate cuts off is a miss at
       the lowest top as well, so it leaves its table out. We do not also leave out a table whose miss
       lies between two candidates above the lowest. In run r12 at tt_025C_0v90 every table missed
       somewhere at the highest top (36.4 ns), so that reading would have left every table out and kept
       a top with no table under it. Such a table lowers the top instead.
     - ``tests/test_range.py`` (both orders, tables missing at the lowest top, the r12 pattern, and the
       range job on made-up jobs).
