# Committed Liberty samples

Each file here is copied unchanged from `runs/r1/lib/`, written by run r1 of ugrol at commit 7dd99c6
(`runs/r1/manifest.json` records the commit, the kit files and their sha256, ngspice-45 and the grid):

    .venv/bin/ugrol characterise --run r1 --cell dfxtp_1 --corner tt_025C_1v80 --corner tt_100C_1v80 -j 8
    .venv/bin/ugrol verify --run r1 -j 8

| file | corner | definition |
|---|---|---|
| tt_025C_1v80/ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib | tt, 25 C, 1.80 V | goal |
| tt_025C_1v80/ugrol_sky130_fd_sc_hd__tt_025C_1v80_pushout.lib | tt, 25 C, 1.80 V | pushout |
| tt_100C_1v80/ugrol_sky130_fd_sc_hd__tt_100C_1v80.lib | tt, 100 C, 1.80 V | goal |
| tt_100C_1v80/ugrol_sky130_fd_sc_hd__tt_100C_1v80_pushout.lib | tt, 100 C, 1.80 V | pushout |

Cell: sky130_fd_sc_hd__dfxtp_1, extracted netlist (`signoff extract`, parasitics "c"). Proof 1 on run r1
(`verify.json`): 144 entries (4 libraries x 4 tables x 9 entries), 0 misses. doc/anchors.md compares every
constraint entry with the kit. signoff/ugrol.toml signs off these files; CI rebuilds the tt_025C_1v80 pair
(`make ci-slice`, run ci) and `[[rebuilt]]` compares it with the files here.
