# Committed Liberty samples

Each Liberty file here is copied unchanged from the `lib/` folder of the run named below, and each `proofs.json`
is that run's `proofs/CORNER.json`, the short report that `ugrol verify` wrote for the corner (proof 1 per
library, proof 2 per table, min_pulse_width's proofs 1 and 2 per table, proof 4 per path, and the tables left out).
`runs/RUN/manifest.json` records the commit, the kit files and their sha256, ngspice-45, the kit's grid and the
search settings. Netlists are the kit's layouts extracted by `signoff extract` (parasitics "c").

| file | corner | cells | definition | run |
|---|---|---|---|---|
| tt_025C_1v80/ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib | tt, 25 C, 1.80 V | dfxtp_1, dfrtp_4 | goal | s1 |
| tt_025C_1v80/ugrol_sky130_fd_sc_hd__tt_025C_1v80_pushout.lib | tt, 25 C, 1.80 V | dfxtp_1, dfrtp_4 | pushout | s1 |
| tt_100C_1v80/ugrol_sky130_fd_sc_hd__tt_100C_1v80.lib | tt, 100 C, 1.80 V | dfxtp_1, dfrtp_4 | goal | s1 |
| tt_100C_1v80/ugrol_sky130_fd_sc_hd__tt_100C_1v80_pushout.lib | tt, 100 C, 1.80 V | dfxtp_1, dfrtp_4 | pushout | s1 |
| tt_025C_0v90/ugrol_sky130_fd_sc_hd__tt_025C_0v90.lib | tt, 25 C, 0.90 V | dfxtp_1 | goal | d2 |
| tt_025C_0v90/ugrol_sky130_fd_sc_hd__tt_025C_0v90_pushout.lib | tt, 25 C, 0.90 V | dfxtp_1 | pushout | d2 |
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

## The near-threshold sample (run d2)

    .venv/bin/ugrol characterise --run d2 --cell dfxtp_1 --corner tt_025C_0v90 --only delay --only capacitance --only pulse
    .venv/bin/ugrol adopt --run d2 --source r15 --cell dfxtp_1 --corner tt_025C_0v90
    .venv/bin/ugrol characterise --run d2 --cell dfxtp_1 --corner tt_025C_0v90
    .venv/bin/ugrol verify --run d2 -j 3

dfxtp_1's grid, timescale, CLK to Q, capacitance and min_pulse_width jobs ran in run d2 at commit 322fc65. Its four
constraint jobs and its range job come unchanged from run r15 (commit fa7eb8f), as `runs/d2/adopted.json` lists
them and the Liberty's header says. Run r15 refined every table of band 0v90 up to 14 points an axis, going on
from run r12 (11 points), and `ugrol index` stored its indices as band 0v90 of `cells.INDEX`. d2's own timescale,
CLK to Q and capacitance jobs gave the same numbers as r15's, digit for digit, and its grid job the same slew ratio
(its starting tables are the stored band-0v90 indices, where r15, a refinement run, started from the kit's). The
same characterise command also started dfrtp_4's jobs at this corner; they were stopped. Commit 0537ee4 wrote the
Liberty and ran `ugrol verify`.

Both libraries keep the range up to 6191 ps: max_transition 6.191 ns on CLK and D, and max_capacitance 0.01599 pF
on Q, where Q's transition reaches 6.191 ns. The main library writes setup_rising rise_constraint and
fall_constraint and hold_rising fall_constraint. The pushout library writes both setup_rising tables. The three
tables left out miss proof 2 at the lowest candidate top and stand on `signoff/pending` with their errors. Each
min_pulse_width table keeps its index points up to the top and the first point above it.

dfrtp_4 is not characterised at tt_025C_0v90 (`open:corner:sky130_fd_sc_hd__dfrtp_4/tt_025C_0v90`). Run d2 also
holds its grid, timescale, CLK to Q and capacitance jobs there, which no library uses.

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
