# ---------------------------------------------------------------
# test_stick.py : stick diagram reader, good and bad diagrams
# ---------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stick"
C2    = ROOT / "cells" / "ump_c2_1" / "ump_c2_1.stick"

sys.path.insert(0, str(ROOT))
from umpirecells.stick import StickError, read


def case(name):
    return str(CASES / f"{name}.stick")


# ---------------------------------------------------------------
# good diagrams
# ---------------------------------------------------------------

def test_c2_reads():
    stick = read(str(C2))

    assert (stick.cell, stick.kit, stick.height, stick.sites) == ("ump_c2_1", "sky130", "single", 7)
    assert len(stick.columns) == 15
    assert (stick.order[0], stick.order[-1]) == ("vpwr", "vgnd")
    assert all(len(row) == 15 for plane in stick.planes.values() for row in plane.values())
    assert [(pin.name, pin.column, pin.level) for pin in stick.pins] == [
        ("A", 1,  "m"),
        ("B", 4,  "m"),
        ("Y", 13, "p2"),
    ]


def test_base_reads():
    stick = read(case("good"))

    assert stick.columns == [0.29, 0.65, 1.01]
    assert stick.mark("li1", "m", 1) == "o"
    assert stick.arms("poly", "top", 1) == "ud"
    assert stick.where["li1"]["n1"] == (41, 10)


# ---------------------------------------------------------------
# limits and garbled text
# ---------------------------------------------------------------

@pytest.mark.parametrize("name, line, column, message", [
    # limits
    ("row_short",         29, 10, "row has 2 columns, the diagram has 3"),
    ("row_long",          29, 10, "row has 4 columns, the diagram has 3"),
    ("diff_short",        25, 14, "diff row has 2 columns, the diagram has 3"),
    ("level_order",       17, 18, "levels must be listed top to bottom"),
    ("column_order",      11, 1,  "column positions must rise left to right"),
    ("band_upside",       21, 26, "band top must lie above its bottom"),
    ("poly_contact_bare", 31, 11, "a poly contact 'o' must stand in both poly and li1"),
    ("mcon_bare",         49, 10, "an mcon 'm' needs li1 under it"),
    ("pin_off_li1",       54, 1,  "pin A is not on li1"),
    ("pin_twice",         54, 1,  "pin A given twice"),
    ("pin_past",          55, 14, "pin column 3 is past the last column"),

    # garbled
    ("unknown_keyword",   9,  1,  "unknown keyword 'colour'"),
    ("mark_poly",         31, 11, "'c' is not a poly mark"),
    ("mark_li1",          41, 12, "'m' is not a li1 mark"),
    ("mark_met1",         49, 12, "'c' is not a met1 mark"),
    ("column_word",       11, 23, "'O.65' is not a number"),
    ("double",            8,  1,  "sites of a double-height cell belongs to a half"),
])
def test_bad_diagram_stops(name, line, column, message):
    path = case(name)

    with pytest.raises(StickError) as error:
        read(path)
    assert str(error.value) == f"{path}:{line}:{column}: {message}"


@pytest.mark.parametrize("name, message", [
    ("absent",    "cannot read stick diagram ("),
    ("no_met1",   "plane met1 is missing"),
    ("no_p_diff", "no p diff row"),
])
def test_missing_part_names_file(name, message):
    path = case(name)

    with pytest.raises(StickError) as error:
        read(path)
    assert str(error.value).startswith(f"{path}: {message}")


def test_absent_case_stays_absent():
    assert not Path(case("absent")).exists()
