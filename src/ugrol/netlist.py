"""Which netlist a cell is simulated with: the layout extracted with capacitance (the default), or the kit's SPICE.

The extracted netlist comes from `signoff extract signoff/ugrol.toml CELL --to build/extracted`, the same one
that signoff simulates with parasitics = "c". The kit's plain SPICE stays available for comparison.
"""

import fcntl
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import UgrolError

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
CONFIG = ROOT / "signoff" / "ugrol.toml"


def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UgrolError("PDK_ROOT is not set; it names the folder that holds sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise UgrolError(f"the kit's device models are missing: {path}")
    return path


def extract(cell, folder=EXTRACTED):
    """Run signoff extract for one cell; return the netlist's path."""
    if not shutil.which("signoff"):
        raise UgrolError("signoff is not on PATH; the project needs it to extract the kit's layouts")
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["signoff", "extract", str(CONFIG), cell, "--to", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    path = folder / f"{cell}.spice"
    if done.returncode != 0 or not path.is_file():
        raise UgrolError(f"signoff extract failed for {cell} (exit {done.returncode}): {(done.stdout + done.stderr)[-400:]}")
    return path


def netlist(cell, kind="extracted"):
    """(path, subcircuit ports) of the netlist that a cell is simulated with."""
    if kind == "extracted":
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            # Workers that start together extract once: signoff refuses two extractions into one folder.
            EXTRACTED.mkdir(parents=True, exist_ok=True)
            with open(EXTRACTED / ".lock", "w") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                if not path.is_file():
                    path = extract(cell)
    elif kind == "plain":
        root = os.environ.get("PDK_ROOT", "")
        path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    else:
        raise UgrolError(f"netlist kind {kind!r} is neither extracted nor plain")
    if not path.is_file():
        raise UgrolError(f"netlist {path} is missing")
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", path.read_text(errors="replace"), re.M | re.I)
    if not found:
        raise UgrolError(f"{path} has no .subckt {cell}")
    return path, tuple(found.group(1).split())


def instance(cell, ports):
    """The instance line: every port on the node of its own name, in lower case."""
    return f"xdut {' '.join(port.lower() for port in ports)} {cell}"


def nodes(cell, kind="extracted"):
    """Every node of the circuit that instance() builds, as ngspice names them (lower case): each port on the node
    of its own name, and each inner net of the cell as xdut.NET. Elements are X (subcircuit or device), M, C and R
    lines; a continuation line (+) joins the line above; any other element fails."""
    path, ports = netlist(cell, kind)
    text = path.read_text(errors="replace")
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\.ends\b", text, re.M | re.I | re.S)
    if not found:
        raise UgrolError(f"{path}: the body of .subckt {cell} has no .ends")
    lines = []
    for raw in found.group(1).splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise UgrolError(f"{path}: a continuation line opens .subckt {cell}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inner = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        kind_letter = words[0][0].lower()
        if kind_letter == "x":
            nets = words[1:-1]
        elif kind_letter == "m":
            nets = words[1:5]
        elif kind_letter in "cr":
            nets = words[1:3]
        else:
            raise UgrolError(f"{path}: element {words[0]} of .subckt {cell} is not an X, M, C or R line")
        inner.update(net.lower() for net in nets)
    outer = [port.lower() for port in ports]
    inner -= set(outer) | {"0"}
    return outer + [f"xdut.{net}" for net in sorted(inner)]
