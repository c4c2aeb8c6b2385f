# ---------------------------------------------------------------
# test_turn.py : upper half drawn as the lower half's half-turn
# ---------------------------------------------------------------

import math
import sys
from pathlib import Path

import gdstk
import pytest

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "stick"
TURNED  = CASES / "double_turn.stick"
FLIPPED = CASES / "double_good.stick"

sys.path.insert(0, str(ROOT))
from umpirecells import rules
from umpirecells.compile import CompileError, build
from umpirecells.stick import StickError, read

# every drawn layer; pin squares and labels are left out
DRAWING = ("nwell", "diff", "poly", "licon", "npc", "nsdm", "psdm", "hvtp",
           "li1", "mcon", "met1", "areaid_sc", "boundary")


def shapes(cell, name):
    number, datatype = rules.layer(name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def labels(cell, name):
    number, texttype = rules.layer(name)
    return {label.text: tuple(label.origin) for label in cell.labels
            if (label.layer, label.texttype) == (number, texttype)}


def asymmetry(cell, name):
    # area (um2) where a layer and its half-turn about the outline's centre differ
    (x0, y0), (x1, y1) = shapes(cell, "boundary")[0].bounding_box()
    centre = ((x0 + x1) / 2, (y0 + y1) / 2)
    polygons = shapes(cell, name)
    turned = [polygon.copy().rotate(math.pi, centre) for polygon in polygons]
    return sum(piece.area() for piece in gdstk.boolean(polygons, turned, "xor", precision=1e-4))


def variant(tmp_path, old, new):
    text = TURNED.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "case.stick"
    path.write_text(text.replace(old, new))
    return str(path)


@pytest.fixture(scope="module")
def cell():
    return build(read(str(TURNED)))


# ---------------------------------------------------------------
# good turned diagram
# ---------------------------------------------------------------

def test_turned_half_reads():
    stick = read(str(TURNED))
    lower, upper = stick.halves["lower"], stick.halves["upper"]

    assert upper.turn_of is lower
    assert lower.turn_of is None
    assert upper.sites == lower.sites == 5
    assert (upper.columns, upper.levels, upper.planes) == ([], {}, {})
    assert [(pin.name, pin.column, pin.level) for pin in upper.pins] == [("QB", 3, "m")]


@pytest.mark.parametrize("name", DRAWING)
def test_turned_case_is_its_own_half_turn(cell, name):
    assert shapes(cell, name)
    assert asymmetry(cell, name) < 1e-6


def test_flipped_case_is_no_half_turn():
    # the same comparison tells a flipped upper half from a turned one
    flipped = build(read(str(FLIPPED)))

    assert asymmetry(flipped, "poly") > 0.05
    assert asymmetry(flipped, "li1") > 0.05


def test_turned_pins_stand_at_the_image(cell):
    points = labels(cell, "li1_lbl")

    assert points["Q"] == pytest.approx((1.65, 1.15))
    assert points["QB"] == pytest.approx((2.3 - 1.65, 5.44 - 1.15))
    for name in ("Q", "QB"):
        assert sum(square.contain(points[name]) for square in shapes(cell, "li1_pin")) == 1


def test_crossing_meets_its_image(cell):
    # each line over the middle rail is one poly shape from row to row
    for x in (0.65, 1.65):
        (line,) = [polygon for polygon in shapes(cell, "poly") if polygon.contain((x, 2.72))]
        (_, bottom), (_, top) = line.bounding_box()
        assert bottom < 1.2 and top > 4.2


def test_rows_take_the_flipped_template(cell):
    flipped = build(read(str(FLIPPED)))
    for name in ("nwell", "nsdm", "psdm", "hvtp"):
        assert sorted(polygon.bounding_box()[0][1] for polygon in shapes(cell, name)) == \
            pytest.approx(sorted(polygon.bounding_box()[0][1] for polygon in shapes(flipped, name)))


# ---------------------------------------------------------------
# garbled turned halves
# ---------------------------------------------------------------

@pytest.mark.parametrize("old, new, line, column, message", [
    ("turn\n", "turn\nsites    5\n", 67, 1,
     "'sites' has no place in a turned half, which holds only pin and label lines"),
    ("turn\n", "turn\nplane poly\n", 67, 1, "'plane' has no place in a turned half"),
    ("turn\n", "turn\ndiff     n   nnn.\n", 67, 1, "'diff' has no place in a turned half"),
    ("turn\n", "turn\nrail     VGND    5.44\n", 67, 1, "'rail' has no place in a turned half"),
    ("turn\n", "turn\nturn\n", 67, 1, "'turn' has no place in a turned half"),
    ("turn\n", "turn now\n", 66, 6, "turn takes no value"),
    ("half     upper\nturn", "half     upper\nsites    5\nturn", 67, 1, "turn must come first in its half"),
    ("half     lower\nsites    5", "half     lower\nturn\nsites    5", 17, 1,
     "turn belongs to half upper of a double-height cell"),
    ("height   double\n", "height   double\nturn\n", 11, 1, "turn belongs to half upper of a double-height cell"),
    ("pin      QB  3   m", "pin      QB  4   m", 68, 14, "pin column 4 is past the last column"),
    ("pin      QB  3   m", "pin      QB  3   t5", 68, 18, "pin level t5 is not a level"),
    ("pin      QB  3   m", "pin      Q   3   m", 68, 1, "pin Q given in both halves"),
    ("pin      QB  3   m", "pin      QB  1   m", 68, 1, "pin QB is not on li1"),
    ("pin      QB  3   m", "label    QL  1   m", 68, 1, "label QL is not on li1"),
    ("pin      QB  3   m", "pin      QB  3   m\npin      QB  2   p2", 68, 1, "pin QB given twice"),
])
def test_garbled_turn_stops(tmp_path, old, new, line, column, message):
    path = variant(tmp_path, old, new)

    with pytest.raises(StickError) as error:
        read(path)
    assert str(error.value).startswith(f"{path}:{line}:{column}: ")
    assert message in str(error.value)


def test_turn_before_the_lower_half_stops(tmp_path):
    text = TURNED.read_text()
    text = text.replace("half     upper\nturn\n\npin      QB  3   m\n", "")
    text = text.replace("half     lower\n", "half     upper\nturn\n\nhalf     lower\n")
    path = tmp_path / "case.stick"
    path.write_text(text)

    with pytest.raises(StickError, match=rf"^{path}:17:1: turn needs half lower given above it"):
        read(str(path))


def test_turn_in_a_single_height_cell_stops(tmp_path):
    c2 = (ROOT / "cells" / "ump_c2_1" / "ump_c2_1.stick").read_text()
    path = tmp_path / "c2.stick"
    path.write_text(c2.replace("sites    7", "sites    7\nturn"))

    with pytest.raises(StickError, match="turn belongs to half upper of a double-height cell"):
        read(str(path))


@pytest.mark.parametrize("word", ["pins", "labels"])
def test_compiler_finds_a_turned_mark_off_li1(word):
    # past the reader, the compiler looks for li1 under the turned point itself
    stick = read(str(TURNED))
    upper = stick.halves["upper"]
    mark = upper.pins[0]
    mark.column = 1
    if word == "labels":
        upper.pins, upper.labels = [], [mark]
    kind = word[:-1]

    with pytest.raises(CompileError, match=rf"^{TURNED}:68: {kind} QB has no li1 under it"):
        build(stick)
