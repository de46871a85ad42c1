# The bench: what a constraint table costs

`ugrol bench` measures the cost of one fixed table. The table is sky130_fd_sc_hd__dfxtp_1 D setup_rising
fall_constraint, at tt_025C_1v80 and at tt_025C_0v90:
- its index is the 3 x 3 block in the middle of the committed index of the corner's band, scaled to the corner;
- its 9 grid entries are searched in one deck, then its 5 proof 2 points in a second.

bench/run_table.py runs each table in a process of its own, on one ngspice thread. For each corner the bench prints:
- CPU-s an entry (the decks' CPU over the 14 entries);
- trials an entry;
- the bisection trials of each definition beside their floor, log2(sweep bracket / search tolerance);
- every entry's values;
- the CPU-s of one model load and operating point.

With `--previous COMMIT`, that commit's src and decks search the same points beside this tree's, in the same run.
The bench then prints:
- the ratio of CPU an entry, previous over this tree;
- the largest difference of each definition's values, and how many entries differ by more than their search
  tolerance.

`--record LANDING` appends both trees' figures to bench/figures.csv, and refuses while src, decks or bench hold
uncommitted changes. The bench prints the last committed figure beside its own. That figure comes from another run,
so it is not a ratio.

    .venv/bin/ugrol bench --run b5 --previous a634f32 --record "issue 18"

CPU-s figures carry the load of whatever else ran on the machine, so a ratio is read within one run.
- Runs b1 to b3 ran their four bench processes on cores 2 to 5, with CI on cores 0 and 1.
- Runs b4 and b5 ran them on cores 2 to 4, beside a characterisation on cores 5 to 7 and CI on cores 0 and 1.

## The levers of issue 18, lever by lever

Every figure is from `ugrol bench --previous a634f32`. Commit a634f32 runs every trial from time zero and loads the
kit's whole model library.

| run | this tree | tt_025C_1v80: CPU-s an entry, previous / this (ratio) | tt_025C_0v90: same |
|---|---|---|---|
| b1 | e1b0d2c before the band rule: restart at both corners, kit library | 5.90 / 3.43 (1.72) | 12.15 / 7.20 (1.69) |
| b2 | e1b0d2c: restart at band 1v80 only, kit library | 5.47 / 3.77 (1.45) | 11.41 / 11.70 (0.98) |
| b3 | the tree that became 3a76808: e1b0d2c with the section library | 5.78 / 3.03 (1.91) | 11.89 / 11.44 (1.04) |
| b4 | 65ad1d6: as b3 | 6.25 / 3.30 (1.90) | 13.22 / 12.57 (1.05) |
| b5 | 2010a90: as b3, each tree's worker measuring its own model load | 6.27 / 2.85 (2.20) | 14.30 / 12.29 (1.16) |

bench/figures.csv holds run b5, the figures of this landing. In run b5 a model load and operating point took 8.31
and 9.12 CPU-s with a634f32's library, and 0.29 and 0.51 CPU-s with this tree's.

Trials an entry did not change: 24.3 against 23.8 at tt_025C_1v80, and 33.7 at tt_025C_0v90. The bisections took 7.7
and 8.2 trials against a floor of 6.41 at tt_025C_1v80, and 12.7 and 12.6 against 10.92 at tt_025C_0v90. The search
stops only when its bracket is under the tolerance and its last trial passed (the ugrol architecture, constraint
search, step 4), so the trials past the floor are the specification's.

**1. Trials restarted from a primed state** (doc/constraint_search.md). Band 1v80 keeps it; band 0v90 does not.
- **What it saves.** One priming transient an entry replaces the priming part of every later trial.
  - The bench's CPU an entry fell 1.45 to 1.72 times with the kit library (runs b1, b2). Both runs' figures
    include two model loads of about 6 CPU-s.
  - At tt_025C_0v90 it fell 1.69 times (run b1).
- **Agreement at tt_025C_1v80.** Every value is within its search tolerance of the previous commit's in runs b1 to
  b3: at most 0.046 ps (goal) and 0.233 ps (pushout) against 0.365 and 0.384 ps.
- **Agreement at tt_025C_0v90.** Two of the 28 values of run b1 missed: goal 0.440 ps at (11656.7 ps, 4444.0 ps),
  and pushout 0.410 ps at (10652.9 ps, 3217.1 ps), both against 0.400 ps. By the rule of issue 18, band 0v90 runs
  every trial from time zero (`cells.BANDS` krestart 0). Its decks then carry no .ic line, and in runs b2 and b3
  every value there equals the previous commit's.
- **What the misses are.** They are the size of the search's own numerical noise at 0.90 V. Run p1 searched the
  same 14 points with a634f32's src and one change: `characterise.TMAX_SHARE` was 0.99 instead of 1.0, so each
  trial's largest time step was 1 % shorter. Its values moved by up to 0.250 ps (goal) and 0.480 ps (pushout), one
  past 0.400 ps. The sorted differences of run p1 and of the restart in run b1 are much alike: a median near
  0.1 ps, and a largest of 0.25 to 0.48 ps. At the unguided entry (10652.9 ps, 3217.1 ps), the restarted trial's
  clock-to-output delay at the same offset was 1.2 ps shorter than the one from time zero (14776.3 against
  14777.5 ps, 8e-5 of it, under reltol 1e-4). The restart is therefore at the level of the search's own noise
  there, but the rule is not met, and band 0v90 keeps no restart until it is (signoff/pending,
  `open:budget:restart-0v90`).

**2. One section of the kit's model library a deck** (`netlist.models_path`). Kept at both corners.
- **Why the load cost.** ngspice reads the files of every section of the kit's sky130.lib.spice that a deck names
  (19 sections). It keeps only the section asked for.
- **What the deck loads now.** A copy of the corner's own section, `.lib tt` to `.endl tt`, with its includes made
  absolute. The model files themselves are included from the kit as they are. The copy is written once, outside
  the repository (`netlist.models_cache`).
- **What it saves.** One model load and operating point took 5.47 to 6.91 CPU-s in runs b1 and b2, and takes 0.31
  to 0.50 CPU-s in run b3. That is about 5.5 CPU-s for every deck of every job: the bench table's two decks, and
  the 20 to 30 decks of a corner.
- **Values.** Unchanged. Every keyword line (TRIAL, REFERENCE, GUIDE, SWEEP, RESULT, PRIMED) of the bench's four
  logs in run b3 equals the one in run b2, and so does each initial-condition file.

**3. Several tables and proof 1 in one deck.** Not built. It would share model loads among decks, and lever 2
already takes almost all of that cost away: what is left is 0.3 to 0.5 CPU-s a deck.

**4. One transient carrying several trials.** Not built and not measured. A transient's cost here grows with its
time points and its devices, and several trials in one transient carry one copy of the cell each. So what it could
save is the fixed cost of starting a transient, which was not measured on its own.

## What a corner and the sweep cost

The README gives dfxtp_1's cost per corner (runs c17 and c18 at tt_025C_1v80, run c19 at tt_025C_0v90). It
restates the sweep estimate from those runs, and signoff/pending's `open:budget:sweep` states the gap to the
budget.

## The transient's end and band 0v70 (issue 24)

Since issue 24 the search deck runs each trial one largest step past its stop time and judges it up to the stop
time, as the verify deck does. Runs bench24 and bench24r (`ugrol bench --previous 082e53a`, the second recorded in
bench/figures.csv as issue 24) measured what that changed:

| corner | CPU-s an entry, 082e53a / this tree, run bench24 | the same, run bench24r | largest difference of a value | entries past their tolerance |
|---|---|---|---|---|
| tt_025C_1v80 | 2.26 / 2.18 (1.04) | 2.21 / 2.30 (0.96) | 0.060 ps goal, 0.124 ps pushout | 0 |
| tt_025C_0v90 | 11.06 / 10.96 (1.01) | 8.69 / 9.22 (0.94) | 0.000 ps | 0 |

The values were the same in both runs. The ratio moved by 0.08 between two runs of the same trees, so the change
costs nothing that these runs can tell apart.

Corners under 0.90 V now take band 0v70 at reltol 1e-5, from the kit's index. Run bench24b (`ugrol bench --run
bench24b --corner tt_080C_0v70`) took 17.66 CPU-s and 37.6 trials an entry there, on the middle 3 x 3 block of that
index (17.5 to 68.8 ns). No earlier tree searched those points, so this is not a ratio. The noise measure's own
searches at tt_080C_0v70 took 1.8 times the CPU at 1e-5 that they took at 1e-4 (run n070).
