# Committed Liberty samples

Each file here is copied unchanged from `runs/r2/lib/`, written by run r2 of ugrol at commit fdee450
(`runs/r2/manifest.json` records the commit, the kit files and their sha256, ngspice-45, the kit's grid and
the search settings):

    .venv/bin/ugrol characterise --run r2 --cell dfxtp_1 --corner tt_025C_1v80 --corner tt_100C_1v80 --corner tt_025C_0v90 -j 8
    .venv/bin/ugrol verify --run r2 -j 8

| file | corner | definition |
|---|---|---|
| tt_025C_1v80/ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib | tt, 25 C, 1.80 V | goal |
| tt_025C_1v80/ugrol_sky130_fd_sc_hd__tt_025C_1v80_pushout.lib | tt, 25 C, 1.80 V | pushout |
| tt_100C_1v80/ugrol_sky130_fd_sc_hd__tt_100C_1v80.lib | tt, 100 C, 1.80 V | goal |
| tt_100C_1v80/ugrol_sky130_fd_sc_hd__tt_100C_1v80_pushout.lib | tt, 100 C, 1.80 V | pushout |
| tt_025C_0v90/ugrol_sky130_fd_sc_hd__tt_025C_0v90.lib | tt, 25 C, 0.90 V | goal |
| tt_025C_0v90/ugrol_sky130_fd_sc_hd__tt_025C_0v90_pushout.lib | tt, 25 C, 0.90 V | pushout |

Cell: sky130_fd_sc_hd__dfxtp_1, extracted netlist (`signoff extract`, parasitics "c"). At tt_025C_0v90 the
transition indices are the kit's times 24.28, the ratio of a sky130_fd_sc_hd__inv_2 chain's slew at 0.90 V to
its slew at 1.80 V in run r2, so the constraint tables run from 243 ps to 36.4 ns. Proof 1 on run r2
(`verify.json`, with decks/verify.sp of commit 5f21add): 216 entries (6 libraries x 4 tables x 9 entries),
0 misses. doc/anchors.md compares every constraint entry at the two 1.80 V corners with the kit, which ships
no Liberty at 0.90 V. signoff/ugrol.toml and signoff/ugrol_pushout.toml sign off these files; CI rebuilds the
tt_025C_1v80 pair (`make ci-slice`, run ci) and `[[rebuilt]]` compares it with the files here.
