# Committed Liberty samples

Each Liberty file here is copied unchanged from the `lib/` folder of the run named below, and each `proofs.json`
is that run's `proofs/CORNER.json`, the short report that `ugrol verify` wrote for the corner (proof 1 per
library, proof 2 per table, proof 4 per path, and the tables left out). `runs/RUN/manifest.json` records the
commit, the kit files and their sha256, ngspice-45, the kit's grid and the search settings. Cell:
sky130_fd_sc_hd__dfxtp_1, extracted netlist (`signoff extract`, parasitics "c").

| file | corner | definition | run |
|---|---|---|---|
| tt_025C_1v80/ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib | tt, 25 C, 1.80 V | goal | r13 |
| tt_025C_1v80/ugrol_sky130_fd_sc_hd__tt_025C_1v80_pushout.lib | tt, 25 C, 1.80 V | pushout | r13 |
| tt_100C_1v80/ugrol_sky130_fd_sc_hd__tt_100C_1v80.lib | tt, 100 C, 1.80 V | goal | r13 |
| tt_100C_1v80/ugrol_sky130_fd_sc_hd__tt_100C_1v80_pushout.lib | tt, 100 C, 1.80 V | pushout | r13 |
| tt_025C_0v90/ugrol_sky130_fd_sc_hd__tt_025C_0v90.lib | tt, 25 C, 0.90 V | goal | r15 |
| tt_025C_0v90/ugrol_sky130_fd_sc_hd__tt_025C_0v90_pushout.lib | tt, 25 C, 0.90 V | pushout | r15 |

## The anchors (run r13)

    .venv/bin/ugrol characterise --run r13 --cell dfxtp_1 --corner tt_025C_1v80 --corner tt_100C_1v80 -j 4
    .venv/bin/ugrol verify --run r13 -j 4

Every constraint table starts from the 7 x 7 index of band 1v80 in `src/ugrol/cells.py`, chosen by `ugrol index`
from the refinement run r5. The constraint jobs of hold_rising fall_constraint at tt_025C_1v80 and of
hold_rising rise_constraint and setup_rising rise_constraint at tt_100C_1v80 ran at commit ba8b19d; the rest of
the run, after the trial cap's margin went from 8 to 24 trials, at commit de20f6f, which also wrote the Liberty
and ran `ugrol verify`. The two commits search alike and differ only in how many trials a bisection may take. All
four tables of each library are written and pass proofs 1, 2 and 4.

## The near-threshold sample (run r15)

    .venv/bin/ugrol characterise --run r12 --cell dfxtp_1 --corner tt_025C_0v90 --refine -j 4 --split 2
    .venv/bin/ugrol characterise --run r15 --cell dfxtp_1 --corner tt_025C_0v90 --refine --seed r12 -j 4 --split 2
    .venv/bin/ugrol index --run r15 --cell dfxtp_1 --corner tt_025C_0v90
    .venv/bin/ugrol verify --run r15 -j 3

Run r12 (commit de20f6f) refined every table of band 0v90 at this corner from the kit's 3 x 3 with the candidate
tops added, up to 11 points an axis. Run r15 (commit fa7eb8f) went on from r12's indices and searches up to 14
points an axis, and `ugrol index` stored its indices as band 0v90 of `cells.INDEX`. The files here are r15's own
libraries, whose tables are those indices times 24.28, the ratio of a sky130_fd_sc_hd__inv_2 chain's slew at
0.90 V to its slew at 1.80 V.

Both libraries keep the range up to 6191 ps: max_transition 6.191 ns on CLK and D, and max_capacitance 0.01599 pF
on Q, where Q's transition reaches 6.191 ns. The main library writes setup_rising rise_constraint and
fall_constraint and hold_rising fall_constraint. The pushout library writes both setup_rising tables. The three
tables left out miss proof 2 at the lowest candidate top and stand on `signoff/pending` with their errors.
doc/anchors.md lists every searched entry, the range of each library and the shift of every table per doubling of
the clock high phase.

signoff/ugrol.toml and signoff/ugrol_pushout.toml sign off these files. CI rebuilds the tt_025C_1v80 pair (`make
ci-slice`, run ci), which `[[rebuilt]]` compares with the files here, and runs proof 2 afresh on the last 3 x 3
block of every table at tt_025C_0v90 (run ci_0v90).
