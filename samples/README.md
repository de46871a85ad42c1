# Committed Liberty samples

Each Liberty file here is copied unchanged from `runs/r10/lib/`, written by run r10 of ugrol at commit 72685ea
(`runs/r10/manifest.json` records the commit, the kit files and their sha256, ngspice-45, the kit's grid and
the search settings). Each `proofs.json` is `runs/r10/proofs/CORNER.json`, the short report that
`ugrol verify` (same commit) wrote for that corner (proof 1 per library, proof 2 per table, proof 4 per path, and
the tables left out).

    .venv/bin/ugrol characterise --run r10 --cell dfxtp_1 --corner tt_025C_1v80 --corner tt_100C_1v80 --corner tt_025C_0v90 -j 8
    .venv/bin/ugrol verify --run r10 -j 8

| file | corner | definition |
|---|---|---|
| tt_025C_1v80/ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib | tt, 25 C, 1.80 V | goal |
| tt_025C_1v80/ugrol_sky130_fd_sc_hd__tt_025C_1v80_pushout.lib | tt, 25 C, 1.80 V | pushout |
| tt_100C_1v80/ugrol_sky130_fd_sc_hd__tt_100C_1v80.lib | tt, 100 C, 1.80 V | goal |
| tt_100C_1v80/ugrol_sky130_fd_sc_hd__tt_100C_1v80_pushout.lib | tt, 100 C, 1.80 V | pushout |
| tt_025C_0v90/ugrol_sky130_fd_sc_hd__tt_025C_0v90.lib | tt, 25 C, 0.90 V | goal |
| tt_025C_0v90/ugrol_sky130_fd_sc_hd__tt_025C_0v90_pushout.lib | tt, 25 C, 0.90 V | pushout |

Cell: sky130_fd_sc_hd__dfxtp_1, extracted netlist (`signoff extract`, parasitics "c"). Every constraint table
starts from the 7 x 7 index of band 1v80 in `src/ugrol/cells.py`, which `ugrol index` chose from the
refinement run r5 at both anchors. At tt_025C_0v90 that index is multiplied by 24.28, the ratio of a
sky130_fd_sc_hd__inv_2 chain's slew at 0.90 V to its slew at 1.80 V, so the tables there run from 243 ps to
36.4 ns.

At both anchors all four tables of each library are written and pass proofs 1, 2 and 4. At tt_025C_0v90 no
constraint table is written: all eight miss proof 2 and stand on `signoff/pending` with their errors, and the
libraries there hold CLK to Q and the pin capacitances. hold_rising fall_constraint of the main library passed
proof 2 in runs r6 and r9 (62.21 ps against 66.37 ps in r9), guided by both tables; its pushout sibling is left
out, and guided by its own values alone, as its written library reproduces it, the same point gives 69.04 ps
against 66.03 ps (run r10). A refinement from the kit's grid at that corner (run r7) missed as well. Near zero crossings the tables at 0.90 V change by tens of ns over the grid, and the 2 ps floor of
proof 2 does not scale with that.

doc/anchors.md compares every constraint entry at the two 1.80 V corners with the kit, which ships no
Liberty at 0.90 V. signoff/ugrol.toml and signoff/ugrol_pushout.toml sign off these files. CI rebuilds the
tt_025C_1v80 pair (`make ci-slice`, run ci) and `[[rebuilt]]` compares it with the files here.
