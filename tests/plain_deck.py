"""A plain deck of tests/cases/ run with ngspice -b and read back through its .meas lines only."""

import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

from ugrol import netlist

CASES = Path(__file__).parent / "cases"
# ngbehavior=hsa for the kit's device models; ng_nomodcheck skips ngspice's model parameter check; one thread a run
# (ngspice's own num_threads: without it each run starts two OpenMP threads, and runs side by side on two cores
# wait on each other's threads)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def run_plain(deck, folder, cell_netlist, **fields):
    """Fill tests/cases/DECK (models, netlist and FIELDS), run it in FOLDER, return {measure name: value}.

    A missing ngspice, a non-zero exit, or a .meas line without its value fails the test.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = Template((CASES / deck).read_text()).substitute(models=netlist.models_path("tt"), netlist=cell_netlist, **fields)
    (folder / deck).write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (folder / f"{deck}.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited {done.returncode} on {folder / deck}:\n{log[-800:]}"
    block = log.split("Measurements for Transient Analysis", 1)
    assert len(block) == 2, f"{folder / deck}: the log has no measurement block:\n{log[-800:]}"
    found = {}
    for line in block[1].splitlines():
        match = _MEASURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    wanted = [m.group(1).lower() for m in re.finditer(r"^\.meas tran (\w+)", text, re.M)]
    missing = [name for name in wanted if name not in found]
    assert not missing, f"{folder / deck}: measures failed or missing: {missing}\n{block[1][:2000]}"
    return found
