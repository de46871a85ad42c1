# The constraint search of decks/constraint.sp

One deck searches a list of entries of one constraint table, entry by entry, in its .control block. Each entry is a
(related_pin_transition, constrained_pin_transition) pair. ugrol.search reads every line that the deck prints and
judges every trial again from the printed values.

## Modes and priming phases
- mode 1 is setup. Data moves to the captured value before the clock edge, and the offset is how far data leads
  the clock.
- mode 2 is hold. Data moves to the captured value early and leaves it after the clock edge, and the offset is how
  far data lags the clock.
- mode 3 is removal. The pin makes one edge after the clock edge, and the offset is how far it lags the clock.
- Modes 1 and 2 start with the output opposite to the captured value, so a pass is an output that switches.
  recovery_rising on sky130_fd_sc_hd__dfrtp_4 runs in mode 1 with RESET_B as the data: RESET_B rises from its
  asserted level, D stays at 1, and a pass is Q leaving its cleared 0.
- Inputs that the table does not drive are held by one source each at the arc's side state, else at the cell's
  rest level (RESET_B at 1 for the D arcs of dfrtp_4).
- Every priming phase is a multiple of the entry's measured timescale. There are four:
  - the lead before the priming clock edge (ks windows);
  - the clock's high phase (kh reference delays);
  - its low phase before the capturing edge (kl windows);
  - in hold mode, the time data holds the captured value before that edge (kd windows).
- A window w is the reference delay plus both ramps. Each entry carries its own multiples.

## Reference, sweep and bisection
- Two relaxed trials come first (REF0, then REF). The second one's clock-to-output delay is the entry's reference
  delay, and the search tolerance is 0.1 % of it, held between 0.2 ps and 0.4 ps.
- A coarse sweep of the offset follows, then two bisections: goal, then pushout.
- Every trial runs one largest time step past its stop time and is judged up to the stop time, exactly as
  decks/verify.sp runs and judges the trials of proof 1, so the two decks differ only in what they judge.

## Noise on the boundary
The search tolerance means something only where the simulation's own noise on the boundary is under it. The noise
measure (`ugrol noise`, src/ugrol/noise.py) searches one point four times: with the band's settings, with the
largest time step 1 % shorter and 1 % longer, and with the transient ended one largest step later. Each of these
searches stops at a tenth of the tolerance, so that the spread of the four values is the boundary's own movement
and not where a bisection stopped. A spread over the tolerance would spend proof 1's margin of twice the tolerance
on noise alone. Every constraint job measures its table's middle point first and fails, with the four values
printed and no value written, where a spread exceeds the tolerance.

    .venv/bin/ugrol noise --run n --cell dfxtp_1 --corner tt_080C_0v70 --table D_hold_rising_fall --point 688.0,2795.2

`--reltol`, `--trtol` and `--tmax-share` try other settings than the band's. Each band's reltol and the runs that
chose it are stated in cells.BANDS. At 0.70 V the boundary moves far more than at 0.90 V, so corners under 0.90 V
take band 0v70 at reltol 1e-5. A value of 100 ns or more prints to 1 ps with the deck's six significant digits,
coarser than the tolerance, so such an entry fails its job (search.check_print).

## Holding arcs
On a holding arc (removal_rising) a pass leaves the output where it was, so there is no crossing to time. The two
relaxed trials move the pin a window before the clock edge, where the flop captures, and give the reference delay as
in the other modes. Every later trial is judged over a window that starts at the clock edge and ends two reference
delays after the later of the clock crossing and the end of the pin's ramp. A slow RESET_B ramp releases the cell's
inner latches well after its own 50 % crossing, so the window waits for the whole ramp. The deck prints the
output's extreme towards the captured side over that window (pk) and the window's end (win).
- goal: the extreme stays short of output_threshold_pct, and the output does not cross it later in the trial (half
  a reference delay past the window). Near threshold a release just past the boundary can leave Q to flip after the
  window: at tt_040C_0v90 (170 ps / 170 ps) Q rose 18.66 ns after CLK with RESET_B released 5440.5 ps after it, and
  the late-flip rule moved that entry to 5468.9 ps (single-entry searches at commit fac5830 and after). At 1.80 V no
  passing trial of run s1 had a crossing, so its tables are the same under either rule.
- pushout: it also stays within 10 % of the supply of the rail that the output holds over the window (the kit's
  violation_delay_degrade_pct taken as a share of the swing, as a glitch bound).

## The state that RESET_B leaves
sky130_fd_sc_hd__dfrtp_4 remembers whether a clock edge came while RESET_B was low. signoff's removal trial starts
from the operating point with CLK and RESET_B low, and at tt_025C_1v80 (CLK 316 ps, RESET_B 1125 ps) Q rose with
RESET_B released 606 ps after CLK. Our first search primed with a clock edge under reset and held Q down from 577 ps.
The arc's premove flag (`cells.ConstraintArc.premove`) makes the pin start at its level after the edge under test
and move away from it kd windows before the capturing edge, after the priming edge, so that no clock edge comes
while RESET_B is low. In that state removal is 703.9 ps at that point and 284.2 ps at 10 ps / 10 ps (211.4 ps with
the priming edge), while recovery is -283.5 ps at 10 ps / 10 ps and -525.3 ps at (316 ps, 1125 ps), against -211.0 ps and
-517.8 ps with the priming edge (goal definition, single-entry searches at commit 0537ee4 outside any run folder). Each arc is
searched in the state that gave it the greater value at these points: removal with premove, recovery without. Both
states are not searched at every entry (signoff/pending, open:state:sky130_fd_sc_hd__dfrtp_4).

## Guided entries
A guided entry sweeps fewer points around a guess of its two values. The guess is one of these:
- given with the entry (guide 1);
- taken from the entries of the same deck that neighbour it in the table (guide 2):
  - with the entries to its left, above and above-left found, their parallelogram;
  - else the row's previous entries, extrapolated along constrained_pin_transition;
  - else, for the first entry of a row, the column's previous entries, extrapolated along related_pin_transition.

A given or parallelogram guess is near, and its sweep reaches gnear of the window beyond the guesses. An extrapolated
guess reaches gshare. A guided sweep without exactly one change for each definition is followed by the full sweep
(WIDEN).

## Priming and restart
The trials of one entry after its reference share everything up to the data's move: the priming clock edge, the
high phase, and most of the low phase. The deck simulates that part once per entry and restarts each later trial
from it.
- **Where.** Each band of supply sets krestart (`cells.BANDS`): 3 windows at band 1v80, 0 at band 0v90. At 0 the
  deck has no `.ic` line, runs no `op`, and every trial runs from time zero from the operating point that ngspice
  finds, as before the restart was built (bench/README.md gives the reason).
- **Priming.** Right after the reference, one priming transient runs with the entry's phases and stimulus. It stops
  at t0, krestart windows before the programmed capture edge.
  - t0 moves earlier where the entry's sweep, or the whole window that a widened sweep would take, moves data
    earlier than half a window after t0.
  - Hold data makes its early move inside the priming.
  - When t0 would fall within half a window of the priming's last edge, the entry is not restarted
    (`PRIMED i j NONE`), and every trial runs from time zero as before.
- **The primed state.** At t0, ngspice's wrnodev writes every node's voltage to an initial-condition file (one an
  entry, `NAME_icE` beside the deck), to six significant digits. The same values go to one parameter per node by
  alterparam, to about twelve digits, and `reset` loads them into the deck's `.ic` lines. ugrol.search.read_primed checks each file after the run:
  - every node of the cell's circuit appears once;
  - each value parses;
  - the circuit is the cell's;
  - it was recorded at the PRIMED line's t0.
- **Restarted trials.** Each later trial (`rs=1`) simulates from t0 only, with `uic`. Its stimulus starts at the
  values it had at t0, and its clock holds low up to the edge under test. The measurements add t0 back to the time
  axis, so every printed time keeps its meaning.
- **Trials from time zero.** Where krestart is above 0, the reference trials, and every trial of an entry without a
  primed state, run from time zero. Their initial point is the circuit's operating point at the stimulus's first values. It is found once per
  deck by `op` and held there by the same `.ic` lines. Before the next entry, the deck sets the parameters back to
  that operating point.
- **Agreement.** Every restarted value must agree with the value from time zero within the search tolerance.
  tests/test_restart.py checks this at one entry at each supply, and `ugrol bench --previous` at every entry of the
  bench table. bench/README.md states what was measured: at tt_025C_0v90 two of 28 values missed, which is why band
  0v90 does not restart.
