# ---------------------------------------------------------------
# conftest.py : bench runs shared by several test files
# ---------------------------------------------------------------

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "ump_mutex_1.spice"
FOLDER    = ROOT / "build" / "tests" / "mutex_shared"

sys.path.insert(0, str(ROOT))
import bench_steps
from benches import mutex


@pytest.fixture(scope="session")
def mutex_tt():
    """The mutex bench at tt on a copy of the extracted cell, with that copy.

    The copy keeps every test of a session on one netlist, since a rebuild
    may rewrite the extraction meanwhile.
    """
    if not EXTRACTED.is_file():
        pytest.fail(f"no {EXTRACTED.relative_to(ROOT)}, run make lib")
    with pytest.MonkeyPatch.context() as patch:
        if not os.environ.get("PDK_ROOT"):
            patch.setenv("PDK_ROOT", "/opt/pdk")
        FOLDER.mkdir(parents=True, exist_ok=True)
        copy = FOLDER / EXTRACTED.name
        shutil.copyfile(EXTRACTED, copy)
        header = bench_steps.write_header(FOLDER, 1.8)
        return copy, mutex.run(header, copy, 1.8, FOLDER / "bench", "tt_025C_1v80")
