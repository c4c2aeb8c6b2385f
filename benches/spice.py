# ---------------------------------------------------------------
# spice.py : one ngspice run in its own folder
# ---------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT  = "sky130A"

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""

FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
TROUBLE = re.compile(r"error|failed|abort|can't find|cannot find|could not|not found|singular|"
                     r"timestep too small|no convergence|\bnan\b|\binf\b", re.I)


class SpiceError(Exception):
    pass


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    pdk      = os.environ.get("PDK", KIT)
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    if pdk != KIT:
        raise SpiceError(f"PDK {pdk} is not {KIT}")
    root = Path(pdk_root) / pdk
    if not (root / "libs.tech/combined/sky130.lib.spice").is_file():
        raise SpiceError(f"no {KIT} models under {root}")
    return root


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{name} = {text} is not finite")
    return value


def run(deck, folder, wanted, text=None):
    """Run a deck in a fresh folder and return the figures named in wanted.

    With text, the deck is written into the folder under deck's name first.
    """
    kit_root()
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    if text is not None:
        deck = folder / Path(deck).name
        deck.write_text(text)
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SpiceError(f"no deck {deck}")

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    shown = folder / "run.log"

    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck.name}, see {shown}")
    for line in log.splitlines():
        if TROUBLE.search(line):
            raise SpiceError(f"{deck.name}: {line.strip()} (see {shown})")

    # last value printed under each name
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = match.group(2)

    missing = [name for name in wanted if name.lower() not in figures]
    if missing:
        raise SpiceError(f"{deck.name} printed no {', '.join(missing)}, see {shown}")
    return {name: number(name, figures[name.lower()]) for name in wanted}
