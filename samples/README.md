# Committed Liberty samples

Each Liberty file here is copied from the `lib/` folder of the run named below, and each `proofs.json` is that
run's `proofs/CORNER.json`, the short report that `ugrol verify` wrote for the corner (proof 1 per library, proof 2
per table, min_pulse_width's proofs 1 and 2 per table, proof 4 per path, and the tables left out). The two 1.80 V
samples were changed once since, by `ugrol crosscheck --leave-out` (see "Tables left out by the datasheet
cross-check" below); the others are unchanged.
`runs/RUN/manifest.json` records the commit, the kit files and their sha256, ngspice-45, the kit's grid and the
search settings. Netlists are the kit's layouts extracted by `signoff extract` (parasitics "c").

| file | corner | cells | definition | run |
|---|---|---|---|---|
| tt_025C_1v80/ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib | tt, 25 C, 1.80 V | dfxtp_1, dfrtp_4 | goal | s1 |
| tt_025C_1v80/ugrol_sky130_fd_sc_hd__tt_025C_1v80_pushout.lib | tt, 25 C, 1.80 V | dfxtp_1, dfrtp_4 | pushout | s1 |
| tt_100C_1v80/ugrol_sky130_fd_sc_hd__tt_100C_1v80.lib | tt, 100 C, 1.80 V | dfxtp_1, dfrtp_4 | goal | s1 |
| tt_100C_1v80/ugrol_sky130_fd_sc_hd__tt_100C_1v80_pushout.lib | tt, 100 C, 1.80 V | dfxtp_1, dfrtp_4 | pushout | s1 |
| tt_025C_0v90/ugrol_sky130_fd_sc_hd__tt_025C_0v90.lib | tt, 25 C, 0.90 V | dfxtp_1, dfrtp_4 | goal | d4 |
| tt_025C_0v90/ugrol_sky130_fd_sc_hd__tt_025C_0v90_pushout.lib | tt, 25 C, 0.90 V | dfxtp_1, dfrtp_4 | pushout | d4 |
| ci/dfxtp_1/ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib | tt, 25 C, 1.80 V | dfxtp_1 | goal | ci |
| ci/dfxtp_1/ugrol_sky130_fd_sc_hd__tt_025C_1v80_pushout.lib | tt, 25 C, 1.80 V | dfxtp_1 | pushout | ci |
| ci/dfrtp_4_recovery/ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib | tt, 25 C, 1.80 V | dfrtp_4, recovery_rising block | goal | ci_recovery |

## The anchors (run s1)

    .venv/bin/ugrol characterise --run s1 --cell dfxtp_1 --cell dfrtp_4 --corner tt_025C_1v80 --corner tt_100C_1v80 -j 5
    .venv/bin/ugrol verify --run s1 -j 6

Every constraint table starts from the 7 x 7 index of band 1v80 in `src/ugrol/cells.py`. dfrtp_4's indices were
chosen by `ugrol index` from run d1, which searched its tables from dfxtp_1's indices (the D arcs) and from the kit's
3 x 3 (the RESET_B arcs, refined where proof 2 missed). The jobs of run s1 ran at commit 322fc65, except the two
removal_rising jobs. Those were searched again at commit 0537ee4, which asserts RESET_B after the priming edge
(doc/constraint_search.md, "The state that RESET_B leaves"). Commit 8ca002a wrote the Liberty and ran `ugrol verify`.
It also fails a removal trial whose output crosses the threshold after the window; no passing search trial of
run s1 had such a crossing, so the tables are those of commit 0537ee4's rule as well.
Three dfrtp_4 jobs at tt_100C_1v80 (setup_rising rise and fall, hold_rising rise) were stopped part-way once and run
again whole at commit 322fc65. Every table passes proof 2 and is written, except the pushout table of dfrtp_4's
recovery_rising at both corners. It misses proof 2 by a few ps where its values cross zero, at the band's count of
seven points an axis, and it stands on `signoff/pending` with its error.

## Tables left out by the datasheet cross-check

At each sample corner the datasheet row of a table, searched at the corner's datasheet point (both transitions at
the reference inverter stage's slew, 48.31 ps at tt_025C_1v80 and 48.66 ps at tt_100C_1v80), must agree with the
table's bilinear value there within proof 2's bound. Five hold_rising fall_constraint tables of the 1.80 V samples
do not: the point lies in the first interval of both axes (10 to 132.5 ps and 10 to 255 ps), where the tables
bend more than the band's seven points follow. The rows came from run swx, which searched the three sample corners
at the same engine key as the sweep's run sw1. The same search at three grid points of dfxtp_1's tables gave the
committed entries within 0.25 ps, so the gap is the tables' interpolation, not the search.

    .venv/bin/ugrol crosscheck --committed ROWS --leave-out lo2
    .venv/bin/ugrol rewrite --lib LIB      # each of the four changed libraries, to wrap the added comment

This wrote each changed library again without the tables (`ugrol rewrite`'s leave-out, with the reason in the
header comment), removed their proof 2 records and proof 1 counts from `proofs.json`, added them to its left-out
list, and took proof 4 afresh on the four changed libraries (every path passes). The tables stand on
`signoff/pending` with their errors:

| corner | cell | library | error | proof 2's bound |
|---|---|---|---:|---:|
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | goal | 3.30 ps | 3.13 ps |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | pushout | 2.24 ps | 2.00 ps |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | pushout | 2.57 ps | 2.00 ps |
| tt_100C_1v80 | sky130_fd_sc_hd__dfrtp_4 | goal | 2.81 ps | 2.70 ps |
| tt_100C_1v80 | sky130_fd_sc_hd__dfxtp_1 | pushout | 2.02 ps | 2.00 ps |

samples/ci keeps dfxtp_1's pushout hold_rising fall_constraint, because it is the reference of the CI slice's
rebuild, which writes every table that its own proofs pass.

## The near-threshold sample (run d4)

    .venv/bin/ugrol characterise --run d4 --cell dfrtp_4 --cell dfxtp_1 --corner tt_025C_0v90 -j 8 --split 2
    .venv/bin/ugrol adopt --run d4 --source d4x --cell dfxtp_1 --corner tt_025C_0v90
    .venv/bin/ugrol characterise --run d4 --cell dfxtp_1 --corner tt_025C_0v90 -j 2
    .venv/bin/ugrol characterise --run d4 --cell dfrtp_4 --cell dfxtp_1 --corner tt_025C_0v90 -j 4
    .venv/bin/ugrol verify --run d4 -j 6
    .venv/bin/ugrol history --run d4 --cell dfrtp_4 --corner tt_025C_0v90 -j 3
    .venv/bin/ugrol history --run d4 --cell dfxtp_1 --corner tt_025C_0v90 -j 3

Every job of run d4 ran at commit 445d6b0 in a worktree of its own, on eight cores. To shorten the run's tail,
dfxtp_1's hold_rising fall_constraint job ran alone in run d4x (the same commit, `characterise._one` called for that
job, with d4's grid and timescale jobs), and `ugrol adopt` copied it into d4; the copy of that job that d4 started
itself was stopped, so the first characterise command ended with that one failed job. The second ran dfxtp_1's
range job while dfrtp_4's was still running in the first, and the third found every job finished and wrote the
Liberty. The Liberty's header names the adopted job. Run d4 replaces run d2 here, whose dfxtp_1 jobs came from run
r15 and did not outlive the machine. Its dfxtp_1 entries agree with d2's sample within the search tolerance (90
entries of setup_rising rise_constraint compared, at most 0.30 ps apart), the range and the tables left out are
the same, and `ugrol history` gives the same shifts to the last digit.

dfrtp_4's D tables start from dfxtp_1's 14 x 14 index of band 0v90; its RESET_B tables start from the kit's 3 x 3,
scaled, and are refined (recovery_rising to 14 x 14, removal_rising 5 x 5). Each cell keeps its own range:

| cell | top, max_transition | max_capacitance on Q | goal library | pushout library |
|---|---:|---:|---|---|
| sky130_fd_sc_hd__dfxtp_1 | 6191 ps | 0.01599 pF | setup_rising rise and fall, hold_rising fall | setup_rising rise and fall |
| sky130_fd_sc_hd__dfrtp_4 | 12140 ps | 0.13065 pF | setup_rising fall, hold_rising fall, recovery_rising, removal_rising | setup_rising fall, recovery_rising, removal_rising |

The tables left out miss proof 2 at the lowest candidate top and stand on `signoff/pending` with their errors.
dfrtp_4's hold_rising fall_constraint is written to the goal library alone, so its proof 2 of record is the second
search guided by its own values (worst 4.80 ps against 8.89 ps). Each min_pulse_width table keeps its index points
up to the top and the first point above it.

The first `ugrol verify` of run d4 found one entry that misses proof 1: dfrtp_4's pushout recovery_rising
rise_constraint at (2473.5 ps, 242.8 ps), written -3940.03 ps, passes 0.80 ps outside as well as inside. verify
recorded the table in `runs/d4/proof1_left_out.json` (`verify.record_proof1_misses` was applied to that verify's
report, since the run's verify ran at commit 445d6b0, before the record existed). At commit 215ef09,
`assemble.write_libraries` wrote the two libraries again from the same jobs with that table left out (the goal
library came out byte for byte the same), and `ugrol verify --run d4 -j 8` passed: proof 1 on 609 goal and 244 pushout
entries with no miss, proof 2 on every table, both proofs of every min_pulse_width table, and proof 4 on the four paths
of each library (setup period within 4.0 % and hold skew within 0.8 % of ngspice). The table stands on
`signoff/pending` with its entry.

The noise measure (`ugrol noise`) spreads 0.83 ps at that entry at band 0v90's reltol 1e-4, against the 0.40 ps
search tolerance, and 0.04 ps at 1e-5 (run n090), so the miss is the boundary's numerical noise. The sample keeps
1e-4 until it is searched again at the band's next setting (`open:settings:0v90`).

Proof 1 was run again at commit 86bf904, whose search deck ends its transients as the verify deck does, on every
library of the three sample corners (decks/verify.sp through `verify._run_tables`, runs p1s090, p1s180 and p1s100):
no miss among the 609 goal and 244 pushout entries at tt_025C_0v90 and the 490 goal and 441 pushout entries at each
1.80 V corner.

## The CI slice's libraries (runs ci and ci_recovery)

    make ci-slice JOBS=2

samples/ci/ holds the two small libraries that `make ci-slice` writes, from a clone of commit 322fc65: dfxtp_1's
whole library at tt_025C_1v80 (run ci, with its proofs 1, 2 and 4 passing) and dfrtp_4's recovery_rising on the
middle 3 x 3 points of its index, (255, 377.5, 500 ps) x (255, 500, 750 ps), with proof 2 at its five points
(run ci_recovery, goal definition only, 86 CPU-s). signoff's `[[rebuilt]]` compares what CI builds with these.
The slice does not search removal_rising, so the change of commit 0537ee4 does not touch them.

signoff/ugrol.toml and signoff/ugrol_pushout.toml sign off the files of the three corner folders. doc/anchors.md
lists every searched entry, the range of each library and the shift of every table per doubling of the clock high
phase.
