# ---------------------------------------------------------------
# bench_steps.py : the typical-corner header of the bench tests
# ---------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import spice

HEADER = """\
.lib {models} tt
.temp 25
.param vdd={vdd}
"""


def write_header(folder, vdd):
    """The models at tt, 25 C and vdd, as signoff's header gives them, in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(HEADER.format(models=spice.kit_root() / "libs.tech/combined/sky130.lib.spice", vdd=vdd))
    return path
