# ugrol

ugrol makes timing models of sky130_fd_sc_hd sequential cells from its own ngspice runs, for supplies and
temperatures that no shipped corner covers. Release 0.1 builds constraint and delay tables by the bisection
setup/hold search of the paper on DFF setup and hold time for synchronizer design (section III). Today it
characterises sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__dfrtp_4 at any corner named in the kit's form
(tt_040C_0v90, tt_000C_1v80). The committed samples hold both cells at tt_025C_1v80, tt_100C_1v80 and tt_025C_0v90;
signoff/pending lists what is not built yet.

| cell | constraints | delays | min_pulse_width |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | setup_rising, hold_rising on D | CLK to Q rising_edge | CLK high and low |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising, hold_rising on D; recovery_rising, removal_rising on RESET_B (rise_constraint only) | CLK to Q rising_edge; RESET_B to Q clear | CLK high and low, RESET_B low |

## Two commands

On a fresh clone (Python 3.11, ngspice, OpenSTA `sta`, Yosys, `signoff` and the sky130A kit under `$PDK_ROOT`
on the machine; each command makes `.venv` and installs the pinned packages on first use):

    make main     # the main job: dfxtp_1 and dfrtp_4 at tt_025C_1v80 into runs/main/, then proofs 1, 2 and 4
    make test     # the tests (.ci/run calls this)

`.ci/run` installs what it uses, runs `make test`, rebuilds the CI slice (`make ci-slice`: dfxtp_1 at tt_025C_1v80
with proofs 1, 2 and 4, the fixed 3 x 3 block of dfrtp_4's recovery_rising there with its proof 2 points (`ugrol
block`), then proof 2 afresh on the last 3 x 3 block of every dfxtp_1 table of the tt_025C_0v90 sample), checks the
committed samples' proof reports (`ugrol proofs`) and runs both signoff configurations. signoff's `[[rebuilt]]`
compares the slice's two small libraries with samples/ci/. The slice ends with dfxtp_1's datasheet rows at
tt_025C_1v80 and tt_025C_0v90 searched afresh and cross-checked (`ugrol sweep --corner`, `ugrol crosscheck`, see The
datasheet). On a clean clone of ed44d10, the first with the datasheet in the slice, it took 22 min 29 s on two
cores (`taskset -c 0,1`, empty HOME) with no other run on the machine: the tests were done at 6 min 52 s, the slice
at 21 min 35 s and both signoff runs at 22 min 29 s.

`make main JOBS=4` runs four ngspice decks at once (one thread each). Results go to `runs/main/`:
`lib/ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib` (goal definition), `..._pushout.lib` (pushout definition),
`jobs/*.json` (every search, entry by entry), `work/` (decks and logs), `manifest.json`, `verify.json`.
A rerun skips finished jobs.

## Other corners

Any corner of the form PROCESS_TTTC_VvFF can be asked for, whether or not the kit ships Liberty there:

    .venv/bin/ugrol characterise --run t --cell dfxtp_1 --corner tt_040C_0v90 -j 8
    .venv/bin/ugrol verify --run t -j 8

Below 1.80 V a library keeps each cell's proven range (see Grids and proofs): its max_transition and
max_capacitance tell OpenSTA where the tables end, and the datasheet's anchors report states it per corner.

The header (units, thresholds, slew_derate_from_library, the driver waveform) always comes from the kit's
tt_025C_1v80 file, and nom_voltage, nom_temperature, voltage_map and operating_conditions from the corner.
Two jobs run first for each cell and corner. The grid job keeps the kit's index values at 1.80 V and, below it,
scales every transition index by the slew of a sky130_fd_sc_hd__inv_2 chain there over its slew at 1.80 V
(decks/reference_slew.sp). Its window doubles, at most 34 times, until stage 3 lies within 1 % of the supply of its
static level after each edge (an operating point with the input low and one with it high), because near threshold
leakage holds that level off the rail: at tt_025C_0v26 the high level is 7.3 mV (2.8 %) under it (the plain deck of
tests/test_grids.py). The timescale job finds the relaxed clock-to-output delay with a window that starts at the
cell's 1.80 V delay and doubles until the output settles, at most 34 times (decks/timescale.sp). Every window,
priming phase and sweep span of the other decks follows from that delay, so a cell that does not settle within the
count fails its jobs with the sweep of windows printed.

## The datasheet

The datasheet is one searched point a table at every corner of the sweep: 0, 20, 25, 40, 60, 80 and 100 C, and
1.80 V down in 0.10 V steps to each cell's floor, with the floor itself as a corner. A part is one temperature:

    .venv/bin/ugrol sweep --run R --temperature 25 -j 8      # every built cell; all seven parts without --temperature
    .venv/bin/ugrol floor --run R --cell dfxtp_1 --temperature 25

A part first finds each cell's floor (`src/ugrol/floor.py`, decks/capture.sp): the lowest supply on a 10 mV grid
at which the cell still stores and captures, by bisection on VDD between 0.05 and 0.90 V. Clock, data and the
clear (where the cell has one) are each driven through two sky130_fd_sc_hd__inv_2 on the same supply, and Q
drives one more, so the cell sees the edges and the load of the kit's own logic there. The trial clears the cell
where it can, then captures 1, 0 and 1, and Q must lie within 10 % of the supply of its rail at the end of every
phase. The phases start at the cell's 1.80 V, 25 C delay and double, at most 34 times, until one length settles
and so does every length up to 128 times it, because near the floor some supplies capture with short phases and
lose the value with long ones. No bound is set on CLK to Q, and the timescale search and the reference inverter
chain may double as often, so that every job reaches down to the floor. No other job touches the floor, so a job
that fails above it is a listed miss.

At each corner the point job measures the datasheet point: related_pin_transition and
constrained_pin_transition both equal to the reference inverter stage's slew there (the mean of its rising and
falling output slews from decks/reference_slew.sp, 48.3 ps at tt_025C_1v80), and the light load. Then every
constraint arc and edge is searched there once for both definitions, each value with proof 1 in its own verify
deck, every min_pulse_width edge with its own proof 1, and CLK to Q (cell_rise, cell_fall) by decks/delay.sp. A
value that misses proof 1, or a job that fails, is left out of the rows and goes to the part's misses file and to
signoff/pending (`ugrol sweep --pending` writes those rows). The constraint jobs of Liberty tables measure the
boundary's noise first (see below); the datasheet's rows are guarded by proof 1 alone, because the noise measure
costs four searches a point.

Each part writes datasheet/tt_TTTC.csv (a row a cell, corner, arc, edge and definition, with the point, the
search tolerance, the reference delay, the trials, CLK to Q at the written value, the run and the engine key) and
datasheet/tt_TTTC_misses.csv, and the floors go to datasheet/floors.csv. The engine key is a hash of decks/*.sp,
search.py, stimulus.py, method.py, cells.py and ngspice.py, ngspice's version and the kit's model file. A rerun
skips a finished job only under the same key, and the writers refuse rows of different keys at one corner or in
one trend, naming the parts to run again. A sweep prints one line a finished job, as `ugrol characterise` does.
`ugrol sweep --write` writes a run's rows again from its finished jobs, running nothing.

Run sw2 made the committed datasheet: both cells at all seven temperatures, 241 cell corners, 2567 rows and 560
values left out, in 9.56 CPU-hours (100 min on seven cores). The floors run from 0.36 V (dfxtp_1) and 0.37 V
(dfrtp_4) at 0 C down to 0.13 V and 0.16 V at 80 and 100 C. Near them the cells still work, but the values do not
fit the method: 372 of the 560 are 100 ns or more, which the decks' six significant digits print coarser than the
search tolerance (`open:spec:print`), 131 miss proof 1, and 57 jobs at 0.50 V or lower did not finish (ngspice's
time step too small in 25, a CLK to Q deck whose output does not settle within its doublings of the clock period in
19, a coarse sweep without one change in 10, a relaxed trial that does not capture in 3). All but 94 of the 560 lie
under 0.60 V, and no row lies under 0.30 V.

`ugrol datasheet` writes doc/datasheet.md (floors, every value, the trend findings and the cost) and `ugrol plots`
writes doc/plots/ from the rows. `ugrol crosscheck` holds the committed rows at each sample corner against the
sample tables' bilinear value at the datasheet point, within proof 2's bound, and with `--fresh DIR` holds rows
searched afresh against the committed ones within the search tolerance; the CI slice does both for dfxtp_1 at
tt_025C_1v80 and tt_025C_0v90.

## Grids and proofs

Each constraint table starts from the index stored for its band of supply in `src/ugrol/cells.py` (`INDEX`,
generated), times the corner's slew ratio; a table with no stored index starts from the kit's. There are three
bands (`cells.BANDS`). A corner at 1.80 V takes band 1v80, whose index is made at tt_025C_1v80 and tt_100C_1v80
with seven points an axis. Corners from 0.90 V to under 1.80 V take band 0v90, whose index is made at tt_025C_0v90
with up to 14 points an axis, and corners under 0.90 V take band 0v70, which has no index of its own yet. A band
never borrows another's index. The 1v80 index is made at the two anchor corners
by refinement and then written into cells.py:

    .venv/bin/ugrol characterise --run R --cell dfxtp_1 --corner tt_025C_1v80 --corner tt_100C_1v80 --refine -j 8
    .venv/bin/ugrol index --run R --cell dfxtp_1 --corner tt_025C_1v80 --corner tt_100C_1v80

Refinement searches the centre of every grid cell afresh. Where the table's bilinear value there misses the
direct value by more than 3 % or 1.2 ps (whichever is larger), both axes gain the midpoint of the worst such
cell and the new points are searched, up to seven points an axis. That order gathers points but spends the count
at the fast end, so `ugrol index` does not store the refined index itself. It fits a thin-plate surface to
every point that the run searched at each corner, scores every index pair the same splitting can reach from
the kit's 3 x 3 by the proof 2 error the fits predict, and stores the best pair. Refinement cost 548 to 727
CPU-s a table at the anchors (run r5, beside 77 to 118 CPU-s for the 3 x 3 grid and 219 to 292 CPU-s for
proof 2), and the stored 7 x 7 index then costs 213 to 342 CPU-s a table and 173 to 232 CPU-s for proof 2
(run r9).

Below 1.80 V a table cannot be proven over the whole scaled kit range. At tt_025C_0v90 that range runs to 36.4 ns,
and near the zero contour of a table proof 2's 2 ps floor asks for a spacing of a few hundred ps. So each band-0v90
table holds a range. The candidate tops are the kit's top (1.5 ns at the 1.80 V scale) and the midpoints of the
kit's intervals, 1.0 ns, 500 ps and 255 ps, times the slew ratio. A top under four stage slews of the reference
inverter at the corner is not allowed. Every band-0v90 index holds each candidate as a point on both axes, so a
table cut at a top is a corner of the whole table. Refinement at the anchor works from the lowest top upwards:

    .venv/bin/ugrol characterise --run R --cell dfxtp_1 --corner tt_025C_0v90 --refine -j 4 --split 2
    .venv/bin/ugrol index --run R --cell dfxtp_1 --corner tt_025C_0v90

`--seed EARLIER` makes a refinement run go on from an earlier run's indices and searches. The stored index was
made so: run r12 refined to 11 points an axis, and run r15 went on from it to 14 (samples/README.md). At 11 points
two goal tables still missed at the lowest top, and at 14 one does.

`ugrol index` stores the index that band 0v90's refinement reached, since its count is too large to score every
reachable pair. Each constraint job judges proof 2 of its table cut at every candidate top, and the range job of
the cell then picks the top of each library. A table that misses at the lowest top is left out first, so that
it holds no other table's range down. The top is then the highest candidate at which every remaining table
proves. A miss inside a table that no lower candidate cuts off is a miss at the lowest top too, so it leaves that
table out rather than lowering the top. The corner's Liberty states the top as max_transition on the cell's
inputs and, as max_capacitance on Q, the load at which Q's transition reaches it. The CLK to Q tables are searched
again over that range, so their load index ends at max_capacitance.
`--split N` lets a table's guided searches (refinement centres, proof 2) run in N decks side by side.

Proof 2 runs inside every constraint job. One point in every grid cell at 0.35 and 0.65 of its two intervals,
and a second in the last cell at 0.65 and 0.35, are searched afresh in the job's own deck, and each must agree
with the table's bilinear value within 5 % or 2 ps. Where a table misses, the job refines it and tries proof 2
again at the new points; a table that still misses is left out of the written library and must stand on
signoff/pending as `open:table:CELL/CORNER/TIMING_TYPE/TABLE` (`open:table_pushout:...` for the pushout library).
Where one definition's table is left out, the other's proof 2 of record is a second search of the points guided
by its own values alone, as its written library reproduces it (`ugrol proof2`); a miss there leaves it out too.

Each bisection stops when its bracket is under the search tolerance and its last trial passed. The tolerance is
0.1 % of the entry's relaxed clock-to-output delay, held between 0.2 ps and 0.4 ps, so that a search resolves
what proof 2's 2 ps floor judges at every supply (at tt_025C_0v90 0.1 % would be 6.9 ps). A definition may take
the trials that halve the sweep's bracket under the tolerance and 24 more; past that the job fails. The margin is
large because a pass that lands a hair above the boundary needs many more halvings before the next pass.

Most entries start from a guess of their two values and sweep five points around it before the bisections;
a sweep that does not show exactly one change from fail to pass for each definition is followed by the full
24-point sweep. In a table's own deck each entry is guided by the entries already found beside it: the
parallelogram of its left, upper and upper-left neighbours, else its row's or its column's previous entries
extrapolated. At the other points (centres, proof 2) the guess is the table's bilinear value. A parallelogram
or bilinear guess is swept 0.015 of the entry's window beyond it, an extrapolated one 0.1. At both anchors run
r9 took 23.3 trials a grid entry (4 of 392 widened) and 21.6 a proof 2 point, against 30.9 and 27.7 in run r6
with the earlier rule (eight points, the row's previous entries only, 0.1 of the window for every guess).

`ugrol verify --run R` runs proof 1 (every written entry re-simulated just inside and just outside), judges proof 2
against the written Liberty, runs proof 4 (two-flop paths timed by OpenSTA against ngspice, within 10 %) and writes
`runs/R/verify.json` and a short report per corner, `runs/R/proofs/CORNER.json`, which each sample commits as
`proofs.json`. A table with an entry that misses proof 1 is recorded in `runs/R/proof1_left_out.json`. Running the
same `ugrol characterise` command again finds every job finished and writes the libraries without that table (the
header comment names it), and the next verify then lists it as left out, so it must stand on `signoff/pending`. `ugrol proofs` checks those committed reports, and `ugrol proof2 --lib LIB --run R` repeats proof 2
afresh on a written library. `--block 3` limits it to the proof points of the last 3 x 3 index points of each
table, which CI runs on the near-threshold sample.

Near threshold a written constraint still moves slowly with the length of the priming clock's high phase.
`ugrol history --run R --cell dfxtp_1 --corner C` searches each table's first entry again with that phase doubled
and doubled again, and `ugrol report` states the shift per doubling for every corner with a history. Run r15
measured up to +7.4 ps a doubling at tt_025C_0v90 (setup_rising fall_constraint), and run r13 at most 0.21 ps at
the anchors.

A searched value means something only where the boundary's own numerical noise is under the 0.4 ps search tolerance.
`ugrol noise --run R --cell C --corner K --table T` searches one point again with the largest time step 1 % shorter
and longer and with the transient ended one step later, and prints the spread beside the tolerance
(doc/constraint_search.md). Every constraint job does this at its middle point first and fails on a spread over the
tolerance. At tt_080C_0v70 band 0v90's reltol 1e-4 spread up to 1.13 ps, so corners under 0.90 V take band 0v70 at
reltol 1e-5 (at most 0.12 ps at six points there, runs n070 and n070b), at about 1.8 times the CPU. The band holds
at tt_080C_0v70 only: at 25 C and 0 C, and at 0.60 V, no setting tried does (signoff/pending).

## Cost

`ugrol bench` measures what a constraint table costs: CPU-s and trials an entry of dfxtp_1's setup_rising
fall_constraint on a fixed 3 x 3 block with its proof 2 points, at tt_025C_1v80 and tt_025C_0v90. It prints the
bisections against their floor, log2(sweep bracket / tolerance). `--previous COMMIT` runs that commit's decks
beside this tree's in the same run, and `--record LANDING` adds the figures to bench/figures.csv. bench/README.md
gives each lever's figures.

    .venv/bin/ugrol bench --run b5 --previous a634f32

Two levers are kept:
- **A restart.** At 1.80 V each trial after an entry's reference restarts from a state primed once for the entry
  (doc/constraint_search.md). Below 1.80 V it is not kept: two of its 28 values missed the search from time zero by
  more than the 0.4 ps tolerance (0.440 and 0.410 ps), about the size of the search's own noise there.
- **One model section.** Every deck loads one section of the kit's model library (0.3 to 0.5 CPU-s instead of
  5.5 to 6.9).

Against a634f32 in the same run, CPU an entry fell:
- 1.90 to 2.20 times at tt_025C_1v80 (runs b3 to b5; run b5, recorded in bench/figures.csv, 2.85 against 6.27 CPU-s);
- 1.04 to 1.16 times at tt_025C_0v90 (run b5: 12.29 against 14.30), where only the model loads changed.

The bench's trials an entry are 24.3 at tt_025C_1v80 (23.8 before) and 33.7 at tt_025C_0v90 (unchanged).

Per corner, dfxtp_1 (timescale, grid, delay, capacitance and the four constraint tables with proof 2):
- **tt_025C_1v80.** Run c17 of a634f32 took 45.0 CPU-min, and run c18 of 3a76808 took 24.4 CPU-min, side by side
  on three cores each. That is 7.57 against 4.04 CPU-s a search, over 344 searches, with 22.9 to 24.5 trials a
  grid entry in both.
- **tt_025C_0v90.** Run c19 of 2010a90 took 353.0 CPU-min, with the range job's 23.7. The four constraint tables
  took 19675 CPU-s over 1476 searches, 13.33 CPU-s a search, with 29.0 to 32.7 trials a grid entry. It ran on six
  cores with up to eight decks at once. a634f32 was not run there: band 0v90's decks search as a634f32's did, with
  the same values (runs b2 to b5), so its cost differs by the model loads, about 6 CPU-s for each of some 20 decks.

The sweep at these figures, every job of a corner counted:
- **A table.** 353.0 / 4 = 88.3 CPU-min below 1.80 V (run c19), and 24.4 / 4 = 6.1 CPU-min at 1.80 V (run c18).
- **Under 1.80 V.** 73 of the plan's 80 corners, each with about 38 constraint tables of six cells:
  73 x 38 x 88.3 CPU-min, about 4,080 CPU-hours.
- **At 1.80 V.** 7 corners: 7 x 38 x 6.1 CPU-min, about 27 CPU-hours.
- **Not counted.** Proof 1 (`ugrol verify`) comes on top.

The budget is 7,200 CPU-min (three sessions of 300 min on 8 cores), 120 CPU-hours. The sweep, about 4,100
CPU-hours, is some 34 times over it (`open:budget:sweep`). A band-0v90 table holds 369 searches: its 14 x 14 grid,
170 proof 2 points and 3 range points. Those searches are most of the gap. The 550 CPU-hours of the plan assumed
7 x 7 tables at every supply.

## Tools the project needs

- `signoff`, the project's sign-off command: `signoff run signoff/ugrol.toml` judges the committed samples of
  the main libraries (logic, liberty, arcs, reference, rebuilt, goals, the planted fault), and
  `signoff run signoff/ugrol_pushout.toml` the sibling *_pushout.lib libraries. Only a last line
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands on signoff/pending.
- ngspice 45 (batch mode), OpenSTA (`sta`), Yosys, the sky130A kit (`$PDK_ROOT`, default /opt/pdk).

## Definitions

- goal (main library): at the clock edge plus 2 x the relaxed clock-to-output delay, Q lies past
  output_threshold_pct on the captured side. At these values CLK to Q is pushed out by up to 100 %.
- pushout (`*_pushout.lib`): Q crosses output_threshold_pct no later than 1.10 x the relaxed clock-to-output
  delay after the clock edge (the kit's violation_delay_degrade_pct 10). This library is the one consistent
  with the CLK to Q tables.

Setup and hold are both measured on a switching Q: Q starts opposite the value at stake. recovery_rising is
judged as setup is, on Q taking D = 1 once RESET_B rises. removal_rising is a holding arc: a pass leaves Q cleared,
judged over a window from the clock edge to 2 x the reference delay past the later of the clock crossing and the
end of RESET_B's ramp, and no later crossing in the trial (goal: Q short of output_threshold_pct; pushout: Q within
10 % of the supply of its rail).
doc/constraint_search.md gives both, and the state of the cell that each is searched from.

min_pulse_width is one definition, written to both libraries: the narrowest pulse, between its 50 % crossings,
after which the output lies past output_threshold_pct on the side the pulse must leave, at the trailing crossing plus
2 x the reference delay (doc/min_pulse_width.md). The RESET_B to Q clear arc writes cell_fall and fall_transition,
each the slowest over the four states of CLK and D (decks/clear.sp).

## Layout

The documents are in doc/: anchors.md (every constraint entry against the kit, with its run),
constraint_search.md (how decks/constraint.sp searches, primes and restarts), datasheet.md and plots/ (generated from
the rows in datasheet/) and design_review.rst (each finding of the design review, its failing case and what shows it
handled). bench/ holds the bench's worker, its README and
the committed figures of each landing.
samples/README.md names the run behind the committed Liberty. `ugrol adopt` copies one cell's finished jobs at a
corner from another run, and the Liberty's header names them; `ugrol rewrite` writes a library back through the
writer with no simulation (the build of the planted fault that swaps setup and hold).
