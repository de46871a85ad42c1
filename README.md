# ugrol

ugrol makes timing models of sky130_fd_sc_hd sequential cells from its own ngspice runs, for supplies and
temperatures that no shipped corner covers. Release 0.1 builds constraint and delay tables by the bisection
setup/hold search of the paper on DFF setup and hold time for synchronizer design (section III). Today it
characterises sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 and tt_100C_1v80; signoff/pending lists what is not
built yet.

## Two commands

On a fresh clone (Python 3.11, ngspice, OpenSTA `sta`, Yosys, `signoff` and the sky130A kit under `$PDK_ROOT`
on the machine; each command makes `.venv` and installs the pinned packages on first use):

    make main     # the main job: sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 into runs/main/, then proof 1
    make test     # the tests (.ci/run calls this)

`make main JOBS=4` runs four ngspice decks at once (one thread each). Results go to `runs/main/`:
`lib/ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib` (goal definition), `..._pushout.lib` (pushout definition),
`jobs/*.json` (every search, entry by entry), `work/` (decks and logs), `manifest.json`, `verify.json`.
A rerun skips finished jobs.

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

Setup and hold are both measured on a switching Q: Q starts opposite the value at stake.

## Layout

The documents are in doc/: anchors.md (every constraint entry against the kit, with its run) and
design_review.rst (each finding of the design review, its failing case and what shows it handled).
samples/README.md names the run behind the committed Liberty.
