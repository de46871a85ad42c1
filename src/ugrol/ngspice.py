"""Runs one deck in its own folder with one thread, and returns its log. Fails loudly.

ngspice runs in batch mode (ngspice -b) with a .spiceinit beside the deck: ngbehavior=hsa for the kit's
models, ng_nomodcheck, and one thread (OMP_NUM_THREADS=1 and num_threads=1). The decks carry no time-out:
their limits are counts of trials.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

from . import UgrolError

DECKS = Path(__file__).resolve().parents[2] / "decks"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
OPTIONS = "klu method=gear reltol={reltol:g} chgtol=1e-16 trtol={trtol:g}"
TRTOL = 0.15


class DeckTemplate(Template):
    """${name} fields only: ngspice's own $&vector and $variable pass through unchanged."""

    pattern = r"\$\{(?P<braced>[a-z_][a-z0-9_]*)\}|(?P<escaped>\$\$\$)|(?P<named>(?!))|(?P<invalid>(?!))"


def band_options(vdd):
    """{"reltol", "trtol"}: the ngspice tolerances of the band of a supply (cells.BANDS)."""
    from . import cells

    band = cells.BANDS[cells.band_of(vdd)]
    return {"reltol": band["reltol"], "trtol": band.get("trtol", TRTOL)}


def options(vdd):
    """The .option line of every deck at a supply, with its band's tolerances."""
    return OPTIONS.format(**band_options(vdd))


def fill(template_name, **fields):
    """The text of decks/TEMPLATE with every ${field} filled; a missing field is an error."""
    path = DECKS / template_name
    if not path.is_file():
        raise UgrolError(f"deck template {path} is missing")
    try:
        return DeckTemplate(path.read_text()).substitute(**{key: str(value) for key, value in fields.items()})
    except KeyError as error:
        raise UgrolError(f"deck template {template_name}: no value for field {error}") from None


def version():
    """ngspice's version line, for the manifest."""
    if not shutil.which("ngspice"):
        raise UgrolError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    if not found:
        raise UgrolError(f"ngspice -v printed no version: {(done.stdout + done.stderr)[:200]}")
    return found.group(0)


def run(deck_text, folder, name):
    """Write FOLDER/NAME.sp, run it, and return the text of FOLDER/NAME.log. A non-zero exit fails."""
    if not shutil.which("ngspice"):
        raise UgrolError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise UgrolError(f"ngspice exited {done.returncode} on {deck}; log {log} ends:\n{tail}")
    return text


def timed(action):
    """(result, CPU seconds of the child processes it ran)."""
    before = os.times()
    result = action()
    after = os.times()
    return result, (after.children_user - before.children_user) + (after.children_system - before.children_system)
