# ---------------------------------------------------------------
# test_mutex_layout.py : ump_mutex_1 layout, built from its stick
# ---------------------------------------------------------------

import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT  = Path(__file__).resolve().parent.parent
STICK = ROOT / "cells" / "ump_mutex_1" / "ump_mutex_1.stick"

sys.path.insert(0, str(ROOT))
from umpirecells import compile as compiler
from umpirecells import rules
from umpirecells.netlist import load_plain
from test_pin_access import access_points
from test_turn import DRAWING, asymmetry, labels, shapes

WIDTH  = 9 * rules.SITE_WIDTH_UM
HEIGHT = rules.DOUBLE_HEIGHT


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    gds = tmp_path_factory.mktemp("mutex") / "ump_mutex_1.gds"
    compiler.write(str(STICK), str(gds))
    (top,) = gdstk.read_gds(str(gds)).top_level()
    return top


def turned(point):
    x, y = point
    return (WIDTH - x, HEIGHT - y)


def overlaps(polygons, others):
    return [polygon for polygon in polygons if gdstk.boolean([polygon], others, "and")]


def rectangles(polygon):
    # a rectilinear polygon cut into boxes (nm) between its vertex levels
    points = [(round(x * 1000), round(y * 1000)) for x, y in polygon.points]
    sides = list(zip(points, points[1:] + points[:1]))
    assert all(a[0] == b[0] or a[1] == b[1] for a, b in sides)
    edges = [(a[0], min(a[1], b[1]), max(a[1], b[1])) for a, b in sides if a[0] == b[0]]
    levels = sorted({y for _, y in points})
    boxes = []
    for y0, y1 in zip(levels, levels[1:]):
        middle = (y0 + y1) / 2
        xs = sorted(x for x, low, high in edges if low < middle < high)
        boxes += [(xs[i], y0, xs[i + 1], y1) for i in range(0, len(xs), 2)]
    return boxes


def reach(cell, point):
    # li1 and poly joined through licon from the li1 under a point;
    # diffusion is left out, so a drain ends the walk
    li1, poly, licon = shapes(cell, "li1"), shapes(cell, "poly"), shapes(cell, "licon")
    found_li1 = [polygon for polygon in li1 if polygon.contain(point)]
    found_poly = []
    while True:
        cuts = overlaps(licon, found_li1 + found_poly)
        more_poly = [polygon for polygon in overlaps(poly, cuts) if polygon not in found_poly]
        more_li1 = [polygon for polygon in overlaps(li1, cuts) if polygon not in found_li1]
        if not more_poly and not more_li1:
            return found_li1, found_poly
        found_poly += more_poly
        found_li1 += more_li1


# ---------------------------------------------------------------
# outline and symmetry
# ---------------------------------------------------------------

def test_nine_sites_on_two_rows(cell):
    (boundary,) = shapes(cell, "boundary")
    (x0, y0), (x1, y1) = boundary.bounding_box()

    assert (x0, y0, x1, y1) == pytest.approx((0, 0, 4.14, 5.44))


@pytest.mark.parametrize("name", DRAWING)
def test_side_2_is_the_half_turn_of_side_1(cell, name):
    assert shapes(cell, name)
    assert asymmetry(cell, name) < 1e-6


def test_gate_widths_are_the_circuits(cell):
    gates = gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and", precision=1e-4)
    drawn = Counter()
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        drawn[(round(y1 - y0, 3), round(x1 - x0, 3))] += 1
    wanted = Counter((device["w"], device["l"]) for device in load_plain("ump_mutex_1")["devices"])

    assert drawn == wanted


# ---------------------------------------------------------------
# crossing of L1 and L2 over the middle rail
# ---------------------------------------------------------------

@pytest.mark.parametrize("x", [1.57, 2.57])
def test_each_crossing_is_one_line_through_both_rows(cell, x):
    (line,) = [polygon for polygon in shapes(cell, "poly") if polygon.contain((x, 2.72))]
    (_, bottom), (_, top) = line.bounding_box()

    assert bottom < 0.235 and top > HEIGHT - 0.235
    assert x != pytest.approx(WIDTH / 2)


def test_crossings_stay_apart(cell):
    lines = [polygon for polygon in shapes(cell, "poly")
             if polygon.contain((1.57, 2.72)) or polygon.contain((2.57, 2.72))]

    assert len(lines) == 2


# ---------------------------------------------------------------
# pins and labels
# ---------------------------------------------------------------

def test_pins_and_labels_stand_on_li1(cell):
    points = labels(cell, "li1_lbl")
    li1 = shapes(cell, "li1")

    assert sorted(points) == ["F1", "F2", "G1", "G2", "L1", "L2", "R1", "R2"]
    for name in points:
        assert any(polygon.contain(points[name]) for polygon in li1), name
    for side1, side2 in (("R1", "R2"), ("G1", "G2"), ("L1", "L2"), ("F1", "F2")):
        assert points[side2] == pytest.approx(turned(points[side1]))
    squares = shapes(cell, "li1_pin")
    assert len(squares) == 4
    assert not any(square.contain(points[name]) for square in squares for name in ("F1", "F2", "L1", "L2"))


@pytest.mark.parametrize("name", ["R1", "R2", "G1", "G2"])
def test_pin_nets_have_no_mcon(cell, name):
    found_li1, _ = reach(cell, labels(cell, "li1_lbl")[name])

    assert found_li1
    assert not overlaps(shapes(cell, "mcon"), found_li1)


@pytest.mark.parametrize("name", ["L1", "L2"])
def test_walk_sees_the_mcons_of_an_inner_net(cell, name):
    # one poly line carries each latch net through both rows, and its
    # n contact climbs to met1, so the walk above can find an mcon
    found_li1, found_poly = reach(cell, labels(cell, "li1_lbl")[name])

    assert len(found_poly) == 1
    assert len(overlaps(shapes(cell, "mcon"), found_li1)) == 1


# ---------------------------------------------------------------
# router access
# ---------------------------------------------------------------

def test_rectangles_of_an_ell():
    ell = gdstk.Polygon([(0, 0), (0.5, 0), (0.5, 0.2), (0.2, 0.2), (0.2, 0.6), (0, 0.6)])

    assert sorted(rectangles(ell)) == [(0, 0, 500, 200), (0, 200, 200, 600)]


@pytest.mark.parametrize("name", ["R1", "R2", "G1", "G2"])
def test_router_reaches_each_pin_in_both_pad_turns(cell, name):
    # A router drops an mcon and the L1M1 via's met1 pad on the pin's
    # li1; both turns of the pad keep m1.2 from the cell's met1, rails
    # included, and the cut keeps ct.2 from the cell's mcons.
    point = labels(cell, "li1_lbl")[name]
    (pin,) = [polygon for polygon in shapes(cell, "li1") if polygon.contain(point)]
    met1 = [box for polygon in shapes(cell, "met1") for box in rectangles(polygon)]
    cuts = [box for polygon in shapes(cell, "mcon") for box in rectangles(polygon)]
    found = access_points(rectangles(pin), met1, cuts)

    assert len([place for place, turns in found.items() if len(turns) == 2]) >= 2
