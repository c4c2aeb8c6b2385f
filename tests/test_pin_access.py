# ---------------------------------------------------------------
# test_pin_access.py : router access points on each signal pin
# ---------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lef"

sys.path.insert(0, str(ROOT))
from umpirecells.rules import rule

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH_LEF  = FLOW_HOME / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"
LIBRARY   = ("ump_c2_1", "ump_hsc_1", "ump_mutex_1")

# all lengths in whole nanometres, so a gap at the limit compares exactly
NM = 1000

# met1 pad of the platform's L1M1_PR via, and its L1M1_PR_R turn
PADS      = ((290, 230), (230, 290))
CUT       = round(rule("ct.1") * NM)
MET1_GAP  = round(rule("m1.2") * NM)
CUT_GAP   = round(rule("ct.2") * NM)
STEP      = 5


class LefError(Exception):
    pass


# ---------------------------------------------------------------
# LEF reader: pins and obstructions of one macro
# ---------------------------------------------------------------

def read_macro(path):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no LEF")
    pins, obstructions = {}, {}
    pin, shapes, layer, macro = None, None, None, None

    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key == "MACRO":
            if macro is not None:
                raise LefError(f"{path}:{number}: a second MACRO; one macro a file")
            macro = words[1]
        elif key == "PIN":
            pin = words[1]
            pins[pin] = {"use": None, "shapes": {}}
            shapes, layer = pins[pin]["shapes"], None
        elif key == "OBS":
            shapes, layer = obstructions, None
        elif key == "USE" and pin is not None and shapes is pins[pin]["shapes"]:
            pins[pin]["use"] = words[1].rstrip(";")
        elif key == "LAYER" and shapes is not None:
            layer = words[1]
            shapes.setdefault(layer, [])
        elif key == "RECT":
            if shapes is None or layer is None:
                raise LefError(f"{path}:{number}: RECT outside a pin or obstruction layer")
            shapes[layer].append(_rectangle(path, number, words))
        elif key in ("POLYGON", "VIA"):
            raise LefError(f"{path}:{number}: {key} shapes are not read")
        elif key == "END" and words[1:2] == [pin]:
            pin, shapes, layer = None, None, None
        elif key == "END" and len(words) == 1 and shapes is obstructions:
            shapes, layer = None, None

    if macro is None:
        raise LefError(f"{path}: no MACRO")
    if not pins:
        raise LefError(f"{path}: MACRO {macro} has no PIN")
    return {"name": macro, "pins": pins, "obstructions": obstructions}


def _rectangle(path, number, words):
    if len(words) != 6 or words[5] != ";":
        raise LefError(f"{path}:{number}: RECT takes four numbers and ';'")
    try:
        x0, y0, x1, y1 = (round(float(word) * NM) for word in words[1:5])
    except ValueError:
        raise LefError(f"{path}:{number}: RECT has a value that is not a number") from None
    if x1 <= x0 or y1 <= y0:
        raise LefError(f"{path}:{number}: RECT is empty")
    return (x0, y0, x1, y1)


# ---------------------------------------------------------------
# access search
# ---------------------------------------------------------------

def gap_squared(a, b):
    # Euclidean gap between two boxes, squared; 0 when they touch or overlap
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return dx * dx + dy * dy


def covered(box, rectangles):
    # every cell of the grid cut by the rectangles' edges lies in one of them
    touching = [r for r in rectangles if r[0] < box[2] and box[0] < r[2] and r[1] < box[3] and box[1] < r[3]]
    xs = sorted({box[0], box[2]} | {r[i] for r in touching for i in (0, 2) if box[0] < r[i] < box[2]})
    ys = sorted({box[1], box[3]} | {r[i] for r in touching for i in (1, 3) if box[1] < r[i] < box[3]})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            if not any(r[0] <= x0 and x1 <= r[2] and r[1] <= y0 and y1 <= r[3] for r in touching):
                return False
    return True


def access_points(li1, met1, cuts):
    # Each point is an mcon centre on the 5 nm grid whose cut lies on
    # the pin's li1 and keeps ct.2 from the cell's cuts, with the pad
    # orientations that keep m1.2 from all the cell's met1.
    half = CUT // 2
    found = {}
    for x0, y0, x1, y1 in li1:
        for x in range(-(-(x0 + half) // STEP) * STEP, x1 - half + 1, STEP):
            for y in range(-(-(y0 + half) // STEP) * STEP, y1 - half + 1, STEP):
                if (x, y) in found:
                    continue
                cut = (x - half, y - half, x + half, y + half)
                if not covered(cut, li1):
                    continue
                if any(gap_squared(cut, other) < CUT_GAP ** 2 for other in cuts):
                    continue
                turns = []
                for width, height in PADS:
                    pad = (x - width // 2, y - height // 2, x + width // 2, y + height // 2)
                    if all(gap_squared(pad, other) >= MET1_GAP ** 2 for other in met1):
                        turns.append((width, height))
                if turns:
                    found[(x, y)] = turns
    return found


def macro_access(macro, name):
    # Magic's abstract lists no mcon. Every cut of the cell sits under
    # its met1 with m1.4 on each side, so a pad clear of that met1 by
    # m1.2 keeps its own cut 0.20 um from them, past ct.2; cuts a LEF
    # does list are checked directly.
    pin = macro["pins"][name]
    li1 = pin["shapes"].get("li1", [])
    if not li1:
        raise LefError(f"{macro['name']} {name}: no li1 shape to reach")
    met1 = list(macro["obstructions"].get("met1", []))
    cuts = list(macro["obstructions"].get("mcon", []))
    for other, shapes in macro["pins"].items():
        if other != name:
            met1 += shapes["shapes"].get("met1", [])
            cuts += shapes["shapes"].get("mcon", [])
    return access_points(li1, met1, cuts)


def signal_pins(macro):
    names = [name for name, pin in macro["pins"].items() if pin["use"] == "SIGNAL"]
    if not names:
        raise LefError(f"{macro['name']}: no signal pin")
    return names


# ---------------------------------------------------------------
# committed LEF views
# ---------------------------------------------------------------

@pytest.mark.parametrize("cell", LIBRARY)
def test_every_signal_pin_has_an_access_point(cell):
    macro = read_macro(ROOT / "lef" / f"{cell}.lef")
    blocked = [name for name in signal_pins(macro) if not macro_access(macro, name)]

    assert blocked == []


def test_old_mutex_r1_has_no_access():
    # L1's met1 ran within 0.03 um of any pad on R1's contact
    macro = read_macro(CASES / "ump_mutex_1_blocked.lef")

    assert macro_access(macro, "R1") == {}
    assert macro_access(macro, "R2") == {}
    assert macro_access(macro, "G1")


def test_pads_match_the_platform_via():
    # The pads above are the platform's L1M1_PR met1, in both turns.
    if not TECH_LEF.is_file():
        pytest.fail(f"no platform technology LEF at {TECH_LEF}")
    text = TECH_LEF.read_text()
    found = set()
    for name in ("L1M1_PR", "L1M1_PR_R"):
        block = re.search(rf"^VIA {name} DEFAULT\n(.*?)^END {name}", text, re.M | re.S)
        assert block, name
        met1 = re.search(r"LAYER met1 ;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", block.group(1))
        x0, y0, x1, y1 = (round(float(value) * NM) for value in met1.groups())
        found.add((x1 - x0, y1 - y0))

    assert found == set(PADS)


# ---------------------------------------------------------------
# limits
# ---------------------------------------------------------------

def one_pin_macro(tmp_path, obstructions, layer="met1"):
    # A 0.17 um li1 square holds one cut at (1.085, 1.085); the L1M1_PR
    # pad reaches x 1.230 and the turned pad y 1.230.
    rows = "\n".join(f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in obstructions)
    text = (
        "VERSION 5.7 ;\n"
        "MACRO ump_x_1\n"
        "  SIZE 2.760 BY 2.720 ;\n"
        "  PIN A\n"
        "    USE SIGNAL ;\n"
        "    PORT\n"
        "      LAYER li1 ;\n"
        "        RECT 1.000 1.000 1.170 1.170 ;\n"
        "    END\n"
        "  END A\n"
        "  OBS\n"
        f"      LAYER {layer} ;\n"
        f"{rows}\n"
        "  END\n"
        "END ump_x_1\n"
        "END LIBRARY\n"
    )
    path = tmp_path / "ump_x_1.lef"
    path.write_text(text)
    return read_macro(path)


def walls(gap_right, gap_top):
    # met1 right of the pad and above the turned pad
    return [(1.230 + gap_right, 0.500, 2.000, 1.600), (0.500, 1.230 + gap_top, 1.600, 2.000)]


@pytest.mark.parametrize("gap_right, gap_top, turns", [
    (0.140, 0.140, [(290, 230), (230, 290)]),
    (0.140, 0.135, [(290, 230)]),
    (0.135, 0.140, [(230, 290)]),
])
def test_pad_at_the_met1_limit_passes(tmp_path, gap_right, gap_top, turns):
    macro = one_pin_macro(tmp_path, walls(gap_right, gap_top))

    assert macro_access(macro, "A") == {(1085, 1085): turns}


@pytest.mark.parametrize("near_first", [True, False])
def test_pad_just_inside_the_met1_limit_fails(tmp_path, near_first):
    # the near walls decide, listed before or after the far ones
    near, far = walls(0.135, 0.135), walls(0.300, 0.300)
    macro = one_pin_macro(tmp_path, near + far if near_first else far + near)

    assert macro_access(macro, "A") == {}


@pytest.mark.parametrize("gap, reached", [(0.190, True), (0.185, False)])
def test_listed_cut_at_the_mcon_limit(tmp_path, gap, reached):
    macro = one_pin_macro(tmp_path, [(1.170 + gap, 1.000, 1.340 + gap, 1.170)], layer="mcon")

    assert bool(macro_access(macro, "A")) == reached


@pytest.mark.parametrize("corner, reached", [((1.330, 1.300), True), ((1.320, 1.300), False)])
def test_pad_corner_gap_is_euclidean(tmp_path, corner, reached):
    # Off the pad's corner, 0.100 um across and 0.100 um up is 0.1414 um
    # and 0.090 by 0.100 is 0.1345 um; the turned pad sees 0.1476 and 0.1389.
    x, y = corner
    macro = one_pin_macro(tmp_path, [(x, y, 1.600, 1.600)])

    assert bool(macro_access(macro, "A")) == reached


def test_cut_straddling_two_li1_rectangles_is_on_the_pin():
    li1 = [(0, 0, 100, 170), (100, 0, 300, 170)]

    assert covered((15, 0, 185, 170), li1)
    assert not covered((15, 0, 185, 175), li1)


# ---------------------------------------------------------------
# unreadable input
# ---------------------------------------------------------------

def test_missing_lef_fails(tmp_path):
    with pytest.raises(LefError, match="no LEF"):
        read_macro(tmp_path / "ump_y_1.lef")


@pytest.mark.parametrize("row", [
    "RECT 0.275 0.985 0.445 ;",
    "RECT 0.275 0.985 0.445 1.3l5 ;",
    "RECT 0.275 0.985 0.445 1.315",
    "RECT 0.445 0.985 0.275 1.315 ;",
])
def test_garbled_rect_fails(tmp_path, row):
    text = (ROOT / "lef" / "ump_c2_1.lef").read_text()
    assert "RECT 0.275 0.985 0.445 1.315 ;" in text
    path = tmp_path / "ump_c2_1.lef"
    path.write_text(text.replace("RECT 0.275 0.985 0.445 1.315 ;", row, 1))

    with pytest.raises(LefError, match="RECT"):
        read_macro(path)


def test_signal_pin_without_li1_fails(tmp_path):
    macro = one_pin_macro(tmp_path, walls(0.300, 0.300))
    macro["pins"]["A"]["shapes"] = {}

    with pytest.raises(LefError, match="no li1"):
        macro_access(macro, "A")
