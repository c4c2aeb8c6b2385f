# ---------------------------------------------------------------
# verilog_steps.py : Icarus runs shared by the model tests
# ---------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "build" / "lib" / "tt_025C_1v80" / "umpirecells__tt_025C_1v80.lib"

sys.path.insert(0, str(ROOT))
from umpirecells import verilog


def simulate(tmp_path, bench, model, specify=True):
    """Build the bench (a file, or its text) with the model in Icarus and run it."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model bench")
    if not isinstance(bench, Path):
        source = tmp_path / "tb.v"
        source.write_text(bench)
        bench = source
    binary  = tmp_path / "bench.vvp"
    options = ["-gspecify"] if specify else []
    build   = subprocess.run(["iverilog", "-g2012", *options, "-o", str(binary), str(bench), str(model)],
                             capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


def typical():
    if not TYPICAL.is_file():
        pytest.fail(f"no {TYPICAL.relative_to(ROOT)}, run make lib")
    return TYPICAL


def built(cell, folder):
    """The cell's model, generated from the typical Liberty into folder."""
    out = Path(folder) / f"{cell}.v"
    verilog.build(cell, typical(), out)
    return out


def mutated(tmp_path, model, old, new):
    """A copy of the model with one piece of its text replaced."""
    text = model.read_text()
    assert old in text
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text.replace(old, new, 1))
    return wrong
