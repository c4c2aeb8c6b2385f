# ---------------------------------------------------------------
# test_abut.py : double-height cell among kit rows
# ---------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GOOD = ROOT / "tests" / "cases" / "stick" / "double_good.stick"

sys.path.insert(0, str(ROOT))
from umpirecells import abut
from umpirecells.abut import AbutError
from umpirecells.compile import write

needs_magic = pytest.mark.skipif(shutil.which("magic") is None, reason="no magic")


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("double") / "ump_dbuf_1.gds"
    write(str(GOOD), str(path))
    return path


def kit_sizes():
    lef = abut.Path(abut.os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / abut.KIT_LEF
    widths = abut.kit_widths(lef, abut.NEIGHBOURS)
    return [(name, widths[name]) for name in abut.NEIGHBOURS]


# ---------------------------------------------------------------
# placement
# ---------------------------------------------------------------

def test_rows_alternate_from_r0():
    placed = abut.placements("ump_dbuf_1", 2.3, kit_sizes())
    tap = [entry for entry in placed if entry[0] == abut.TAP and entry[1] == 0.0]

    # four rows on the left edge: R0, MX, R0, MX, the flipped ones placed by their top edge
    assert [(entry[2], entry[4]) for entry in tap] == [(0.0, False), (5.44, True), (5.44, False), (10.88, True)]


def test_double_cell_on_even_rows_both_ways():
    placed = [entry for entry in abut.placements("ump_dbuf_1", 2.3, kit_sizes()) if entry[0] == "ump_dbuf_1"]

    assert [(entry[2], entry[3]) for entry in placed] == [(0.0, False), (0.0, True), (5.44, False), (5.44, True)]
    assert placed[1][1] - placed[0][1] == pytest.approx(2.3)


# ---------------------------------------------------------------
# Magic
# ---------------------------------------------------------------

@needs_magic
def test_good_double_cell_abuts(gds, tmp_path):
    assert abut.check(gds, "ump_dbuf_1", tmp_path / "work") == []


@needs_magic
def test_flipped_row_is_caught(gds, tmp_path):
    # a deliberately wrong array: row 2's kit cells flipped as row 1's are
    wrong = []
    for name, x, y, mirrored, flipped in abut.placements("ump_dbuf_1", 2.3, kit_sizes()):
        if name != "ump_dbuf_1" and y == 5.44 and not flipped:
            y, flipped = 8.16, True
        wrong.append((name, x, y, mirrored, flipped))
    marks = abut.check(gds, "ump_dbuf_1", tmp_path / "work", wrong)
    assert marks
    assert any("well" in why.lower() or "diff" in why.lower() for _, why in marks)


@needs_magic
def test_command_fails_on_errors(gds, tmp_path, monkeypatch, capsys):
    placed = abut.placements("ump_dbuf_1", 2.3, kit_sizes())
    shifted = [(name, x + 0.1, y, mirrored, flipped) if name == "ump_dbuf_1" else (name, x, y, mirrored, flipped)
               for name, x, y, mirrored, flipped in placed]
    monkeypatch.setattr(abut, "placements", lambda *args: shifted)
    assert abut.main(["ump_dbuf_1", "--gds", str(gds), "--work", str(tmp_path / "work")]) == 1
    assert "DRC errors among kit rows" in capsys.readouterr().out


# ---------------------------------------------------------------
# inputs that must fail
# ---------------------------------------------------------------

def test_missing_cell_fails(gds, tmp_path):
    with pytest.raises(AbutError, match="has no cell ump_other_1"):
        abut.check(gds, "ump_other_1", tmp_path / "work")


def test_single_height_cell_fails(tmp_path):
    path = tmp_path / "ump_c2_1.gds"
    write(str(ROOT / "cells" / "ump_c2_1" / "ump_c2_1.stick"), str(path))
    with pytest.raises(AbutError, match="2.720 um high, not double height"):
        abut.check(path, "ump_c2_1", tmp_path / "work")


def test_kit_lef_without_the_cell_fails(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO sky130_fd_sc_hd__inv_1\n  SIZE 1.380 BY 2.720 ;\nEND sky130_fd_sc_hd__inv_1\n")
    with pytest.raises(AbutError, match="no SIZE for sky130_fd_sc_hd__tapvpwrvgnd_1"):
        abut.kit_widths(lef, abut.NEIGHBOURS)


@pytest.mark.parametrize("log, message", [
    ("Reading\nError: the array was not read\n", "did not finish the DRC \\(Error: the array was not read\\)"),
    ("MARK 1.0 2.0 3.0 4.0 nwell.1\n", "did not finish the DRC \\(no end line\\)"),
    ("MARK 1.0 2.0 nwell\nDRC FINISHED\n", "cannot read Magic's line"),
])
def test_garbled_magic_log_fails(log, message):
    with pytest.raises(AbutError, match=message):
        abut.parse_marks(log)


def test_marks_are_read():
    marks = abut.parse_marks("MARK 0.100 0.200 0.300 0.400 N-well width < 0.84um (nwell.1)\nDRC FINISHED\n")
    assert marks == [((0.1, 0.2, 0.3, 0.4), "N-well width < 0.84um (nwell.1)")]
