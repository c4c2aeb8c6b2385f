# ---------------------------------------------------------------
# test_compile.py : stick compiler, ump_c2_1 and limit cases
# ---------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stick"
C2    = ROOT / "cells" / "ump_c2_1" / "ump_c2_1.stick"

sys.path.insert(0, str(ROOT))
from umpirecells import rules
from umpirecells.compile import CompileError, build
from umpirecells.stick import read


def case(name):
    return str(CASES / f"{name}.stick")


def shapes(cell, name):
    number, datatype = rules.layer(name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def labels(cell, name):
    number, texttype = rules.layer(name)
    return {label.text: label.origin for label in cell.labels if (label.layer, label.texttype) == (number, texttype)}


def compile_command(stick, gds):
    return subprocess.run([sys.executable, "-m", "umpirecells.compile", str(stick), str(gds)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def c2():
    return build(read(str(C2)))


# ---------------------------------------------------------------
# ump_c2_1
# ---------------------------------------------------------------

def test_c2_is_seven_sites(c2):
    (boundary,) = shapes(c2, "boundary")
    (x0, y0), (x1, y1) = boundary.bounding_box()

    assert (x0, y0, x1, y1) == pytest.approx((0, 0, 3.22, 2.72))
    assert 7 * rules.SITE_WIDTH_UM == pytest.approx(3.22)


def test_c2_signal_pins_on_li1(c2):
    points  = labels(c2, "li1_lbl")
    squares = shapes(c2, "li1_pin")
    li1     = shapes(c2, "li1")

    assert sorted(points) == ["A", "B", "Y"]
    assert len(squares) == 3
    for point in points.values():
        assert sum(square.contain(point) for square in squares) == 1
        assert any(polygon.contain(point) for polygon in li1)


def test_c2_rail_labels_on_met1(c2):
    assert sorted(labels(c2, "met1_lbl")) == ["VGND", "VPWR"]


def test_c2_has_twelve_gates(c2):
    gates = gdstk.boolean(shapes(c2, "poly"), shapes(c2, "diff"), "and")

    assert len(gates) == 12


def test_compile_command_writes_gds(tmp_path):
    gds = tmp_path / "gds" / "ump_c2_1.gds"
    run = compile_command(C2, gds)

    assert run.returncode == 0, run.stderr
    assert [cell.name for cell in gdstk.read_gds(str(gds)).cells] == ["ump_c2_1"]


# ---------------------------------------------------------------
# limits
# ---------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "good",
    "licon5a_at",
    "licon5a_side_at",
    "licon14_at",
    "licon14_side_at",
    "licon9_at",
    "diff_side_at",
])
def test_at_limit_compiles(name):
    cell = build(read(case(name)))

    assert cell.name == "ump_inv_1"
    assert len(gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")) == 2


@pytest.mark.parametrize("name, where, message", [
    ("licon5a_past",  (41, 10), "contact closer than licon.5a to the edge of band n"),
    ("off_diff",      (41, 10), "diffusion contact off the diffusion"),
    ("licon14_in",    (40, 11), "poly contact closer than licon.14 to diffusion"),
    ("licon9_in",     (40, 11), "poly contact closer than licon.9 to the row's psdm"),
    ("diff_side_in",  None,     "diffusion of column 0 lies within 0.135 um of the cell side"),
    ("licon5a_side_past", (41, 13), "licon.5a"),
    ("licon14_side_in",   (43, 13), "poly contact closer than licon.14 to diffusion"),
    # far enough from p diffusion for Magic's licon.9 plus psdm.5a,
    # but inside the psdm stripe that spans the row
    ("licon9_side_at",    (42, 13), "poly contact closer than licon.9 to the row's psdm"),
    ("licon9_side_in",    (42, 13), "poly contact closer than licon.9 to the row's psdm"),
])
def test_past_limit_stops(name, where, message):
    path   = case(name)
    prefix = f"{path}:{where[0]}:{where[1]}: " if where else f"{path}: "

    with pytest.raises(CompileError) as error:
        build(read(path))
    assert str(error.value).startswith(prefix)
    assert message in str(error.value)


# ---------------------------------------------------------------
# kit, rules and command line failures
# ---------------------------------------------------------------

def test_nokit_refused():
    with pytest.raises(CompileError, match="kit nokit is not supported"):
        build(read(case("nokit")))


def test_nokit_error_names_file():
    path = case("nokit")

    with pytest.raises(CompileError) as error:
        build(read(path))
    assert str(error.value).startswith(f"{path}:6:10: ")


def test_unknown_rule_named():
    with pytest.raises(KeyError) as error:
        rules.rule("poly.99")
    assert "no rule named poly.99" in str(error.value)


@pytest.mark.parametrize("name, message", [
    ("absent",     "cannot read stick diagram"),
    ("licon14_in", "poly contact closer than licon.14"),
    ("nokit",      "kit nokit is not supported"),
])
def test_compile_command_fails(tmp_path, name, message):
    gds = tmp_path / f"{name}.gds"
    run = compile_command(case(name), gds)

    assert run.returncode == 1
    assert run.stderr.startswith("compile: ")
    assert message in run.stderr
    assert not gds.exists()
