# min_pulse_width

We find min_pulse_width with the same search as the constraints (a relaxed reference, a coarse sweep and a
bisection), with the pulse width as the one variable. ugrol.pulse fills decks/pulse_width.sp, which searches every
index point and state of one table in its .control block and prints one line per trial. Python parses every line,
judges every trial again from the printed values and rebuilds the sweep and the bisection. A missing, garbled,
aborted or contradicting line fails the job, and no failed search gets a default value.

## The width and the pass rule

The width is the time between the pulse's two crossings of input_threshold_pct (50 %). Each edge of the pulse is a
straight ramp of the pin's transition times rampk, the full ramp that ugrol.stimulus derives from the kit's driver
waveform (1/0.6 for the kit's 20 % and 80 % slew thresholds). When the width is under one ramp, the two ramps meet
and the pulse is a triangle that keeps both 50 % crossings, so a narrow pulse at a slow transition never reaches the
rail. The width is not clamped to the ramp. The kit's own tables hold 0.8333 ns at 0.5 ns and 2.5 ns at 1.5 ns,
exactly one ramp, which reads like such a clamp.

A trial passes when, at the pulse's trailing 50 % crossing plus twice the reference delay, the output lies past
output_threshold_pct (50 %) on the side of the value that the pulse must leave there. The Liberty header comment
quotes the rule as `ugrol.pulse.PULSE_RULE`. A late settle after the sample time fails, as it does for the
constraints. For each point the greatest width over the states searched is written.

| Table | Pulse | Before the pulse | States | A pass leaves Q |
|---|---|---|---|---|
| CLK rise_constraint (dfxtp_1, dfrtp_4) | high | Q stores the opposite value by a relaxed capture, CLK falls and stays low, D moves to the new value | Q=1, Q=0 | at the new value |
| CLK fall_constraint (dfxtp_1, dfrtp_4) | low | Q stores the opposite value by a relaxed capture, CLK stays high, D moves to the new value | Q=1, Q=0 | at the new value |
| RESET_B fall_constraint (dfrtp_4) | low | Q stores 1 by a relaxed capture with RESET_B high and D at 1, then CLK falls (CLK=0) or stays high (CLK=1) | CLK=0, CLK=1 | at 0 |

Inputs that a deck does not drive are held by characterise.side_sources: RESET_B at 1 during the clock pulses of
sky130_fd_sc_hd__dfrtp_4, and D at 1 during its clear pulse. Q carries the kit's lightest delay load
(characterise.light_load).

## Timing of a trial

Every phase is a multiple of the entry's reference delay or of its window, the reference delay plus the pulsed
pin's ramp. The multiples are those of the constraint search (characterise.PHASES): the priming clock edge comes
ks windows after time zero, the clock then stays high kh reference delays, low kl windows, and D moves kd windows
before the pulse. For the low clock pulse the clock stays high after the capture; D moves kh reference delays after
it and the pulse follows kd windows later, so kl is not read. For the clear pulse the clock edges are quick edges
(characterise.QUICK, 50 ps) and only RESET_B takes the point's transition. The clock's high phase lasts kh
reference delays, after which it falls (CLK=0) or stays high (CLK=1), and the pulse comes kl windows later. No data
moves, so kd is not read. The transient stops 2.5 reference delays after the trailing crossing, with the constraint
decks' largest time step (characterise.TMAX_SHARE).

The deck reads the multiples entry by entry, so each point of a deck may carry its own (the phases argument of
pulse.search_points). A table's search gives every point characterise.PHASES.

The pulsed pin is driven by two sources in series, one for the priming edges and one for the pulse, so that each
keeps a fixed count of breakpoints whether the pulse is a trapezoid or a triangle.

## Reference, sweep and bisection

Two relaxed trials come first, each at a width of 4 windows: REF0 with the timescale job's delay as its guess, then
REF with the delay that REF0 measured. REF's delay is the reference delay. For a high clock pulse it is taken from
the leading crossing, for a low clock pulse from the trailing crossing (the capturing edge), and for the clear
pulse from RESET_B's leading crossing.

The sweep then tries 24 widths (characterise.NSWEEP) in equal steps from 1/24 of the span up to the span, which is 2
windows. It must show exactly one change from fail to pass and fail at its narrowest width; otherwise the job fails
and prints the sweep. The bisection halves that bracket until it is under the search tolerance and its last trial
passed, and the written value is that passing width. The tolerance is 0.1 % of the reference delay, held between
0.2 ps and 0.4 ps, and the trial cap is log2(bracket / tolerance) + 1 + characterise.CAP_MARGIN trials.

Python checks each trial's measured pulse against the programmed one (both crossings within 0.02 ps), the sample
time against twice the reference delay, and the deck's verdict against its own. It then rebuilds the sweep, the
bracket, each bisection midpoint, the cap and the stop rule, and compares the printed result with the last passing
width.

## Proof 2 and refinement

pulse_job searches the index (the grid's input_net_transition index at the corner) in one deck and the proof 2
points in a second deck. The two decks are independent and run side by side when split is 2. The points lie at 0.35
of every interval and at 0.65 of the last one. Each point's greatest width over the states is compared with the
table's linear interpolation, and it must agree within the larger of 5 % and 2 ps (grids.PROOF_REL, grids.PROOF_ABS).

Where a point misses, the midpoint of its interval joins the index, worst miss first, while the index has fewer than
14 points. The new index points and the new intervals' proof points are searched in one deck, and proof 2 runs again
on the new intervals. A table that still misses is marked left_out with its worst error. Its searched values stay in
the job's record, but the writer must not use them.

## Proof 1

`pulse.proof1` runs the same deck with each written value given. For every point and state it repeats the two
relaxed trials, then tries value + d and value - d, where d is twice the tolerance of that state's reference delay.
The width inside must pass in every state. The width outside must fail in at least one state, because only the state
that set the greatest value has to fail there. Proof 1 reads the log with its own parser and judge, and a missing,
garbled or aborted line, or a trial that cannot be judged, is a miss.

## Results

Runs s1 (tt_025C_1v80 and tt_100C_1v80) and d2 (tt_025C_0v90) searched every table below; samples/README.md names
their commits. Values are in ps, on each corner's input_net_transition index, and the state named is the one that
set every point of the table. Every table passed proof 2, and only dfxtp_1's CLK fall_constraint at tt_025C_0v90
needed refinement (one point added, eight in all).

| cell | table | corner | values (ps) | state | proof 2 worst (ps) | CPU-s |
|---|---|---|---|---|---|---:|
| dfxtp_1 | CLK rise_constraint | tt_025C_1v80 | 154.3 155.5 159.3 178.6 233.7 303.3 352.1 | Q=1 | 11.0 against 16.6 | 293 |
| dfxtp_1 | CLK fall_constraint | tt_025C_1v80 | 221.1 222.9 230.1 260.7 374.2 579.3 918.1 | Q=0 | 12.8 against 35.5 | 226 |
| dfrtp_4 | CLK rise_constraint | tt_025C_1v80 | 185.9 186.3 187.8 196.7 243.0 312.1 360.5 | Q=1 | 11.0 against 17.0 | 422 |
| dfrtp_4 | CLK fall_constraint | tt_025C_1v80 | 222.6 224.2 232.0 263.7 378.7 585.7 927.7 | Q=0 | 13.0 against 35.9 | 353 |
| dfrtp_4 | RESET_B fall_constraint | tt_025C_1v80 | 344.4 350.9 370.1 423.4 562.1 878.5 1413.1 | CLK=0 | 21.7 against 54.4 | 271 |
| dfxtp_1 | CLK rise_constraint | tt_100C_1v80 | 157.6 158.9 163.0 182.6 234.9 300.4 351.9 | Q=1 | 9.3 against 16.4 | 303 |
| dfxtp_1 | CLK fall_constraint | tt_100C_1v80 | 212.0 213.4 219.3 245.5 338.5 493.5 745.6 | Q=0 | 7.1 against 20.0 | 252 |
| dfrtp_4 | CLK rise_constraint | tt_100C_1v80 | 200.4 200.9 202.3 208.8 248.3 312.3 363.5 | Q=1 | 9.3 against 17.0 | 431 |
| dfrtp_4 | CLK fall_constraint | tt_100C_1v80 | 214.2 215.5 221.8 248.7 343.2 499.8 753.9 | Q=0 | 7.0 against 20.2 | 366 |
| dfrtp_4 | RESET_B fall_constraint | tt_100C_1v80 | 321.5 327.5 345.4 393.9 520.2 787.3 1204.6 | CLK=0 | 18.9 against 47.6 | 301 |
| dfxtp_1 | CLK rise_constraint | tt_025C_0v90 | 3948.6 4029.9 4414.5 5738.4 9458.1 18141.3 35112.0 | Q=1 | 369.0 against 1222.5 | 582 |
| dfxtp_1 | CLK fall_constraint | tt_025C_0v90 | 8995.6 8998.8 9012.0 9012.4 10600.9 13084.2 25182.5 49951.3 | Q=0 | 282.6 against 464.3 | 569 |

For comparison only, the kit's values at 10 ps and tt_025C_1v80 are 168.7 ps and 208.2 ps (dfxtp_1 CLK high and
low), 197.2 ps and 210.4 ps (dfrtp_4 CLK high and low) and 321.4 ps (dfrtp_4 RESET_B low). At tt_025C_0v90 each library keeps the points up to its range's top,
6191 ps, and the first point above it.

tests/test_pulse_width.py compares the value of dfxtp_1 CLK rise_constraint at 10 ps with a plain deck of its own
priming, seven copies of the cell a deck, at widths 1 ps apart. The search gave 154.337 ps and the first passing
width of the sweep was 154 ps.

## Relaxed priming

tests/test_relaxed_pulse.py searches the first index point (10 ps) of every table at tt_025C_1v80 with
characterise.PHASES and with each phase that the pulse reads doubled, one deck a table. Its bound is the constraint
tables' own, the larger of 0.2 ps and 0.1 % of the reference delay. The largest shift of a written value is 0.207 ps
against a bound of 0.287 ps (dfxtp_1 CLK fall_constraint, Q=0, kh doubled from 64 to 128).

One state misses. In the CLK=1 state of dfrtp_4's RESET_B pulse the clock stays high from the priming edge to the
pulse, and the width grows with the length of the high phase: 302.462 ps at kh = 64, then 302.931, 303.380,
303.967, 304.339 and 304.716 ps at 128 up to 2048 reference delays (run h_pulse), against a bound of 0.276 ps. The
CLK=0 state is 42 ps wider and sets the written value, which moves 0.001 ps when kh is doubled. The test keeps the
CLK=1 shift as a listed miss.
