# ---------------------------------------------------------------
# test_double.py : double-height stick diagrams and their layout
# ---------------------------------------------------------------

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
GOOD = ROOT / "tests" / "cases" / "stick" / "double_good.stick"

sys.path.insert(0, str(ROOT))
from umpirecells import rules
from umpirecells.compile import CompileError, build
from umpirecells.stick import StickError, read


def variant(tmp_path, old, new, count=1):
    text = GOOD.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "case.stick"
    path.write_text(text.replace(old, new, count))
    return str(path)


def shapes(cell, name):
    number, datatype = rules.layer(name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def labels(cell, name):
    number, texttype = rules.layer(name)
    return sorted(label.text for label in cell.labels if (label.layer, label.texttype) == (number, texttype))


# ---------------------------------------------------------------
# good diagram
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def cell():
    return build(read(str(GOOD)))


def test_double_reads():
    stick = read(str(GOOD))

    assert stick.height == "double"
    assert sorted(stick.halves) == ["lower", "upper"]
    assert [(rail.net, rail.y) for rail in stick.rails] == [("VGND", 0.0), ("VPWR", 2.72), ("VGND", 5.44)]
    assert stick.halves["lower"].sites == stick.halves["upper"].sites == 5
    assert [pin.name for pin in stick.halves["lower"].pins] == ["A"]
    assert [pin.name for pin in stick.halves["upper"].pins] == ["X"]


def test_outline_and_rails(cell):
    (left, bottom), (right, top) = shapes(cell, "boundary")[0].bounding_box()
    assert (left, bottom, right, top) == pytest.approx((0, 0, 2.3, 5.44))
    assert labels(cell, "met1_lbl") == ["VGND", "VGND", "VPWR"]

    rails = sorted(round(polygon.bounding_box()[0][1], 3) for polygon in shapes(cell, "met1_pin"))
    assert rails == [-0.24, 2.48, 5.2]


def test_inner_label_is_no_pin(cell):
    assert labels(cell, "li1_lbl") == ["A", "M", "X"]
    assert len(shapes(cell, "li1_pin")) == 2
    assert not any(square.contain((1.37, 1.15)) for square in shapes(cell, "li1_pin"))


def test_nwell_spans_the_middle(cell):
    wells = shapes(cell, "nwell")
    assert len(wells) == 1
    (_, bottom), (_, top) = wells[0].bounding_box()
    assert (bottom, top) == pytest.approx((rules.NWELL_BOTTOM, rules.DOUBLE_HEIGHT - rules.NWELL_BOTTOM))


def test_upper_implants_are_mirrored(cell):
    tops = sorted(round(polygon.bounding_box()[1][1], 3) for polygon in shapes(cell, "nsdm"))
    bottoms = sorted(round(polygon.bounding_box()[0][1], 3) for polygon in shapes(cell, "nsdm"))
    assert tops == pytest.approx([rules.NSDM_TOP, rules.DOUBLE_HEIGHT + rules.IMPLANT_OVERHANG])
    assert bottoms == pytest.approx([-rules.IMPLANT_OVERHANG, rules.DOUBLE_HEIGHT - rules.NSDM_TOP])


def test_four_gates_and_a_crossing(cell):
    gates = gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")
    assert len(gates) == 4

    # the poly that carries M runs from the lower half over the middle rail
    crossing = [polygon for polygon in shapes(cell, "poly") if polygon.contain((1.37, 2.72))]
    assert len(crossing) == 1
    (_, bottom), (_, top) = crossing[0].bounding_box()
    assert bottom < 1.2 and top > 4.0


# ---------------------------------------------------------------
# garbled double-height diagrams
# ---------------------------------------------------------------

@pytest.mark.parametrize("old, new, line, column, message", [
    ("rail     VPWR    2.72", "rail     VPWR    2.70", 12, 10,
     "rail VPWR at 2.7 um is out of place; a double-height cell has VGND at 0 um, VPWR at 2.72 um, VGND at 5.44 um"),
    ("rail     VGND    5.44", "rail     VPWR    5.44", 13, 10, "rail VPWR at 5.44 um is out of place"),
    ("rail     VGND    0.00", "rail     VGND    0.01", 11, 10, "rail VGND at 0.01 um is out of place"),
    ("rail     VGND    5.44", "rail     VPWR    2.72", 13, 10, "rail VPWR at 2.72 um given twice"),
    ("half     upper\nsites    5", "half     upper\nsites    6", 65, 10,
     "half upper is 6 sites wide and half lower 5; both halves must be the same width"),
    ("band     p   p   3.315   3.955", "band     p   p   2.62    3.955", 80, 1,
     "band p runs from 2.62 to 3.955 um, across the middle rail at 2.72 um; a device cannot span both halves"),
    ("band     p   p   1.485   2.125", "band     p   p   1.485   2.80 ", 30, 1, "across the middle rail at 2.72 um"),
    ("band     p   p   3.315   3.955", "band     p   p   1.485   2.125", 80, 1, "band p lies outside the upper half (2.72 to 5.44 um)"),
    ("level    vpwr    2.72\nlevel    top     2.54", "level    vpwr    2.90\nlevel    top     2.54", 21, 10,
     "level vpwr at 2.9 um lies outside the lower half (0 to 2.72 um)"),
    ("height   double", "height   single", 15, 1, "half is only for a double-height cell"),
    ("pin      X   2   m", "pin      A   2   m", 112, 1, "pin A given in both halves"),
    ("pin      X   2   m", "label    M   2   m", 112, 1, "label M given in both halves"),
    ("half     lower\nsites    5", "sites    5\nhalf     lower", 15, 1, "sites of a double-height cell belongs to a half"),
])
def test_garbled_double_stops(tmp_path, old, new, line, column, message):
    path = variant(tmp_path, old, new)
    with pytest.raises(StickError) as error:
        read(path)
    assert str(error.value).startswith(f"{path}:{line}:{column}: ")
    assert message in str(error.value)


def test_half_in_a_single_height_cell(tmp_path):
    text = GOOD.read_text().replace("height   double", "height   single")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("rail"))
    path = tmp_path / "case.stick"
    path.write_text(text)
    with pytest.raises(StickError, match=r":12:1: half is only for a double-height cell"):
        read(str(path))


@pytest.mark.parametrize("cut, message", [
    ("half     upper", "half upper is missing"),
    ("rail     VGND    5.44\n", "no rail VGND at 5.44 um"),
])
def test_missing_part_of_a_double_stops(tmp_path, cut, message):
    text = GOOD.read_text()
    if cut.startswith("half"):
        text = text[:text.index(cut)]
    else:
        text = text.replace(cut, "")
    path = tmp_path / "case.stick"
    path.write_text(text)
    with pytest.raises(StickError, match=message):
        read(str(path))


def test_no_rails_stops(tmp_path):
    text = "\n".join(line for line in GOOD.read_text().splitlines() if not line.startswith("rail"))
    path = tmp_path / "case.stick"
    path.write_text(text)
    with pytest.raises(StickError, match="no rails given; a double-height cell has VGND at 0 um"):
        read(str(path))


@pytest.mark.parametrize("old, new, message", [
    # n devices of the upper row in its p implant
    ("band     n   n   4.605   5.205", "band     n   n   3.9     4.5  ", "n band n reaches past the row's n implant"),
    # p devices of the lower row below its n-well
    ("band     p   p   1.485   2.125", "band     p   p   1.3     2.125", "p band p reaches out of the row's n-well"),
])
def test_device_out_of_its_row_stops(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)
    with pytest.raises(CompileError, match=message):
        build(read(path))


def test_single_height_rails_may_be_stated(tmp_path):
    c2 = (ROOT / "cells" / "ump_c2_1" / "ump_c2_1.stick").read_text()
    text = c2.replace("sites    7", "sites    7\nrail     VGND    0.00\nrail     VPWR    2.72")
    path = tmp_path / "c2.stick"
    path.write_text(text)
    assert [(rail.net, rail.y) for rail in read(str(path)).rails] == [("VGND", 0.0), ("VPWR", 2.72)]

    path.write_text(text.replace("rail     VPWR    2.72", "rail     VPWR    2.60"))
    with pytest.raises(StickError, match="rail VPWR at 2.6 um is out of place; a single-height cell"):
        read(str(path))


# ---------------------------------------------------------------
# poly contacts against the upper row's mirrored psdm
# ---------------------------------------------------------------

HSC = ROOT / "cells" / "ump_hsc_1" / "ump_hsc_1.stick"


def hsc_variant(tmp_path, old, new):
    text = HSC.read_text()
    assert text.count(old) == 1
    path = tmp_path / "hsc.stick"
    path.write_text(text.replace(old, new))
    return path


def test_upper_poly_contact_at_licon9_builds():
    # upper contacts at 4.28: licon bottom 4.195, licon.9 above the psdm's edge at 4.085
    assert "level    m       4.28" in HSC.read_text()
    assert build(read(str(HSC))).name == "ump_hsc_1"


def test_upper_poly_contact_inside_licon9_stops(tmp_path):
    # 0.235 from p diffusion, as Magic checks licon.9, but 0.105 from the psdm
    path = hsc_variant(tmp_path, "level    m       4.28", "level    m       4.275")
    with pytest.raises(CompileError, match="poly contact closer than licon.9 to the row's psdm"):
        build(read(str(path)))
