# ---------------------------------------------------------------
# compile.py : stick diagram to GDS polygons
# ---------------------------------------------------------------

import argparse
import os
import sys

import gdstk

from umpirecells import rules
from umpirecells.rules import rule, layer, snap
from umpirecells.stick import StickError, read

LINE_WIDTH = {"poly": "poly.1a", "li1": "li.1", "met1": "m1.1"}

# rails of each cell height, bottom to top
RAILS = {
    rules.SINGLE_HEIGHT: [("VGND", 0.0), ("VPWR", rules.SINGLE_HEIGHT)],
    rules.DOUBLE_HEIGHT: [("VGND", 0.0), ("VPWR", rules.SINGLE_HEIGHT), ("VGND", rules.DOUBLE_HEIGHT)],
}
LINE_LAYER = {"poly": "poly", "li1": "li1", "met1": "met1"}

# diffusion beyond an end contact, so licon.5c holds along the row
END_EXTENSION = rule("licon.1") / 2 + rule("licon.5c")


class CompileError(Exception):
    pass


def _box(cell, name, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer(name)[0], datatype=layer(name)[1]))


def _merge(cell):
    # one polygon per connected shape, layer by layer
    groups = {}
    for polygon in cell.polygons:
        groups.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    cell.remove(*cell.polygons)
    for (number, datatype), polygons in sorted(groups.items()):
        for merged in gdstk.boolean(polygons, [], "or", layer=number, datatype=datatype):
            cell.add(merged)


def _square(x, y, half):
    return (x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------
# lines and pads of one plane
# ---------------------------------------------------------------

def _links(stick, plane, level, column):
    arms = stick.arms(plane, level, column)
    order = stick.order
    row = order.index(level)
    found = set()
    if "r" in arms and column + 1 < len(stick.columns) and "l" in stick.arms(plane, level, column + 1):
        found.add("r")
    if "l" in arms and column > 0 and "r" in stick.arms(plane, level, column - 1):
        found.add("l")
    if "u" in arms and row > 0 and "d" in stick.arms(plane, order[row - 1], column):
        found.add("u")
    if "d" in arms and row + 1 < len(order) and "u" in stick.arms(plane, order[row + 1], column):
        found.add("d")
    return found


def _pad(stick, plane, level, column):
    # contact pads: the cut grown by the plane's enclosure, with the
    # one-direction enclosure along the axis the mark asks for
    x, y = stick.columns[column], stick.levels[level]
    mark = stick.mark(plane, level, column)
    cut = rule("licon.1") / 2
    if plane == "poly" and mark == "o":
        side, extra, axis = rule("licon.8"), rule("licon.8a"), "v"
    elif plane == "li1" and mark in "co":
        side, extra, axis = 0.0, rule("li.5"), "v"
    elif plane == "li1" and mark == "h":
        side, extra, axis = 0.0, rule("li.5"), "h"
    elif plane == "met1" and mark == "m":
        cut = rule("ct.1") / 2
        links = _links(stick, plane, level, column)
        axis = "h" if links & {"l", "r"} else "v"
        side, extra = rule("m1.4"), rule("m1.5")
    else:
        return None
    grow_x = extra if axis == "h" else side
    grow_y = extra if axis == "v" else side
    return (x - cut - grow_x, y - cut - grow_y, x + cut + grow_x, y + cut + grow_y)


def _plane_shapes(stick, plane):
    half = rule(LINE_WIDTH[plane]) / 2
    shapes = []
    for level in stick.order:
        for column, mark in enumerate(stick.planes[plane][level]):
            if mark == ".":
                continue
            x, y = stick.columns[column], stick.levels[level]
            shapes.append(_square(x, y, half))
            pad = _pad(stick, plane, level, column)
            if pad:
                shapes.append(pad)
            links = _links(stick, plane, level, column)
            if "r" in links:
                x1 = stick.columns[column + 1]
                low, high = _span(stick, plane, level, (column, column + 1), 1, y, half)
                shapes.append((x, low, x1, high))
            if "d" in links:
                below = stick.order[stick.order.index(level) + 1]
                y1 = stick.levels[below]
                shapes.append((x - half, y1, x + half, y))
    return shapes


def _span(stick, plane, level, columns, axis, centre, half):
    # a sideways poly link touching a contact pad takes the pad's full
    # height, so no notch is left between the pad and the gate it joins
    low, high = centre - half, centre + half
    if plane != "poly":
        return low, high
    for column in columns:
        pad = _pad(stick, plane, level, column)
        if pad:
            low, high = min(low, pad[axis]), max(high, pad[axis + 2])
    return low, high


# ---------------------------------------------------------------
# diffusion
# ---------------------------------------------------------------

def _diffusion(stick):
    tiles = []
    for kind, row in stick.diff.items():
        columns = stick.columns
        for index, mark in enumerate(row):
            if mark == ".":
                continue
            band = stick.bands[mark]
            first = index == 0 or row[index - 1] == "."
            last = index == len(row) - 1 or row[index + 1] == "."
            left = columns[index] - END_EXTENSION if first else (columns[index - 1] + columns[index]) / 2
            right = columns[index] + END_EXTENSION if last else (columns[index] + columns[index + 1]) / 2
            tiles.append((kind, band, index, (left, band.bottom, right, band.top)))
    return tiles


def _where(stick, plane, level, column):
    number, start = stick.where[plane][level]
    return f"{stick.path}:{number}:{start + column}"


def _run_at(tiles, x, y):
    # the stretch of diffusion through (x, y), tiles of one kind joined
    spans = sorted((x0, x1, kind, band) for kind, band, index, (x0, y0, x1, y1) in tiles if y0 <= y <= y1)
    for x0, x1, kind, band in spans:
        if x0 <= x <= x1:
            left, right = x0, x1
            for other0, other1, other_kind, _ in spans:
                if other_kind == kind and other0 <= right + 1e-9 and other1 > right:
                    right = other1
            for other0, other1, other_kind, _ in reversed(spans):
                if other_kind == kind and other1 >= left - 1e-9 and other0 < left:
                    left = other0
            return kind, band, left, right
    return None


def _check_contacts(stick, tiles, flipped):
    cut = rule("licon.1") / 2
    for level in stick.order:
        y = stick.levels[level]
        for column, mark in enumerate(stick.planes["li1"][level]):
            x = stick.columns[column]
            if mark in "ch":
                found = _run_at(tiles, x, y)
                if found is None:
                    raise CompileError(f"{_where(stick, 'li1', level, column)}: diffusion contact off the diffusion")
                kind, band, left, right = found
                enclosure = min(band.top - (y + cut), (y - cut) - band.bottom, (x - cut) - left, right - (x + cut))
                if enclosure < rule("licon.5a") - 1e-9:
                    raise CompileError(f"{_where(stick, 'li1', level, column)}: contact closer than licon.5a "
                                       f"to the edge of band {band.mark}")
            if mark == "o":
                for kind, band, index, (x0, y0, x1, y1) in tiles:
                    gap = rule("licon.14") + cut - 1e-9
                    if x0 - gap < x < x1 + gap and y0 - gap < y < y1 + gap:
                        raise CompileError(f"{_where(stick, 'li1', level, column)}: poly contact closer than "
                                           f"licon.14 to diffusion")
                # The row's psdm spans the cell, so a poly contact keeps
                # licon.9 from that stripe, not only from p diffusion.
                # Magic checks it as licon.9 plus psdm.5a from p
                # diffusion, and the KLayout deck not at all.
                _, bottom, _, top = _mirror(_psdm(0.0), flipped)
                if bottom - rule("licon.9") < y + cut - 1e-9 and y - cut + 1e-9 < top + rule("licon.9"):
                    raise CompileError(f"{_where(stick, 'li1', level, column)}: poly contact closer than "
                                       f"licon.9 to the row's psdm")


# ---------------------------------------------------------------
# cell
# ---------------------------------------------------------------

def build(stick):
    try:
        rules.check_kit(stick.kit)
    except ValueError as error:
        number, start = stick.where["kit"]
        raise CompileError(f"{stick.path}:{number}:{start}: {error}") from None

    # a double-height cell is two single-height halves, the upper one
    # flipped about the middle rail as the kit's rows alternate, or
    # drawn as the lower one's half-turn
    turned = stick.height == "double" and stick.halves["upper"].turn_of is not None
    if stick.height == "double":
        halves = [(stick.halves["lower"], False), (stick.halves["upper"], True)]
        height = rules.DOUBLE_HEIGHT
    else:
        halves = [(stick, False)]
        height = rules.SINGLE_HEIGHT
    width = snap(halves[0][0].sites * rules.SITE_WIDTH_UM)
    cell = gdstk.Cell(stick.cell)

    for half, flipped in halves:
        if half.turn_of is not None:
            continue
        start = len(cell.polygons)
        tiles = _diffusion(half)
        _check_rows(half, tiles, flipped)
        _check_contacts(half, tiles, flipped)
        _check_inside(half, tiles, width)
        for kind, band, index, box in tiles:
            _box(cell, "diff", *box)
        _template(cell, width, flipped)
        for plane in ("poly", "li1", "met1"):
            for box in _plane_shapes(half, plane):
                _box(cell, LINE_LAYER[plane], *box)
        _cuts(cell, half, width)
        if turned:
            cell.add(*[_turn(polygon, width, height) for polygon in cell.polygons[start:]])

    _box(cell, "areaid_sc", 0, 0, width, height)
    _box(cell, "boundary", 0, 0, width, height)
    _rails(cell, width, height)
    for half, _ in halves:
        _pins(cell, half, width, height)
    _merge(cell)
    return cell


def _turn(polygon, width, height):
    # half-turn about the cell centre; the rails and outline are their own image
    points = [(snap(width - x), snap(height - y)) for x, y in polygon.points]
    return gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype)


def _mirror(box, flipped):
    x0, y0, x1, y1 = box
    if not flipped:
        return box
    top = rules.DOUBLE_HEIGHT
    return (x0, top - y1, x1, top - y0)


def _psdm(width):
    return (0, rules.PSDM_BOTTOM, width, rules.SINGLE_HEIGHT + rules.IMPLANT_OVERHANG)


def _template(cell, width, flipped):
    # implants, well and threshold layer of one row
    over = rules.IMPLANT_OVERHANG
    top = rules.SINGLE_HEIGHT
    for name, box in (
        ("nsdm",  (0, -over, width, rules.NSDM_TOP)),
        ("psdm",  _psdm(width)),
        ("nwell", (-rules.NWELL_OVERHANG, rules.NWELL_BOTTOM, width + rules.NWELL_OVERHANG, top + rules.NWELL_OVERHANG)),
        ("hvtp",  (0, rules.HVTP_BOTTOM, width, top)),
    ):
        _box(cell, name, *_mirror(box, flipped))


def _check_rows(half, tiles, flipped):
    # n devices in the row's nsdm, p devices in its nwell
    for kind, band, index, (x0, y0, x1, y1) in tiles:
        if flipped:
            y0, y1 = rules.DOUBLE_HEIGHT - y1, rules.DOUBLE_HEIGHT - y0
        if kind == "n" and y1 > rules.NSDM_TOP - rule("nsd.2") + 1e-9:
            raise CompileError(f"{half.path}:{band.line}: n band {band.mark} reaches past the row's n implant")
        if kind == "p" and y0 < rules.NWELL_BOTTOM + rule("nwell.5") - 1e-9:
            raise CompileError(f"{half.path}:{band.line}: p band {band.mark} reaches out of the row's n-well")


def _cuts(cell, half, width):
    cut = rule("licon.1") / 2
    npc_levels = set()
    for level in half.order:
        y = half.levels[level]
        for column, mark in enumerate(half.planes["li1"][level]):
            x = half.columns[column]
            if mark in "cho":
                _box(cell, "licon", *_square(x, y, cut))
            if mark == "o":
                npc_levels.add(level)
        for column, mark in enumerate(half.planes["met1"][level]):
            if mark == "m":
                _box(cell, "mcon", *_square(half.columns[column], y, rule("ct.1") / 2))
    grow = cut + rule("licon.15")
    for level in npc_levels:
        y = half.levels[level]
        _box(cell, "npc", 0, y - grow, width, y + grow)


def _check_inside(stick, tiles, width):
    margin = rule("difftap.3") / 2
    for kind, band, index, (x0, y0, x1, y1) in tiles:
        if x0 < margin - 1e-9 or x1 > width - margin + 1e-9:
            raise CompileError(f"{stick.path}: diffusion of column {index} lies within "
                               f"{margin} um of the cell side")
    for plane, spacing in (("poly", "poly.2"), ("li1", "li.3"), ("met1", "m1.2")):
        margin = rule(spacing) / 2
        for x0, y0, x1, y1 in _plane_shapes(stick, plane):
            if x0 < margin - 1e-9 or x1 > width - margin + 1e-9:
                raise CompileError(f"{stick.path}: {plane} lies within {margin} um of the cell side")


def _rails(cell, width, height):
    rails = RAILS[height]
    for net, y in rails:
        _box(cell, "li1", 0, y - rules.RAIL_LI1_HALF, width, y + rules.RAIL_LI1_HALF)
        _box(cell, "met1", 0, y - rules.RAIL_MET1_HALF, width, y + rules.RAIL_MET1_HALF)
        _box(cell, "met1_pin", 0, y - rules.RAIL_MET1_HALF, width, y + rules.RAIL_MET1_HALF)
        x = rules.RAIL_MCON_X0
        while x < width:
            _box(cell, "mcon", *_square(x, y, rule("ct.1") / 2))
            x += rules.RAIL_MCON_PITCH
        label = layer("met1_lbl")
        cell.add(gdstk.Label(net, (rules.RAIL_MCON_X0, y), layer=label[0], texttype=label[1]))
    # body ports, as small pin squares under their labels
    half = rule("li.1") / 2
    for net, y, pin, text in (("VPB", rules.SINGLE_HEIGHT, "nwell_pin", "nwell_lbl"),
                              ("VNB", 0.0, "pwell_pin", "pwell_lbl")):
        _box(cell, pin, *_square(rules.RAIL_MCON_X0, y, half))
        label = layer(text)
        cell.add(gdstk.Label(net, (rules.RAIL_MCON_X0, y), layer=label[0], texttype=label[1]))


def _pins(cell, stick, width, height):
    # a turned half's marks stand at the half-turn of their point on
    # the lower half's grid, over the turned li1
    grid = stick.turn_of or stick
    rectangles = [gdstk.rectangle((snap(a), snap(b)), (snap(c), snap(d)))
                  for a, b, c, d in _plane_shapes(grid, "li1")]
    if stick.turn_of is not None:
        rectangles = [_turn(rectangle, width, height) for rectangle in rectangles]
    merged = gdstk.boolean(rectangles, [], "or")

    def place(mark):
        x, y = grid.columns[mark.column], grid.levels[mark.level]
        if stick.turn_of is not None:
            x, y = snap(width - x), snap(height - y)
        return (x, y)

    label_layer, label_type = layer("li1_lbl")
    # Magic takes a port from the pin rectangle under its label and
    # follows the li1 from there, so one square at the label is enough
    half = rule("li.1") / 2
    for pin in stick.pins:
        point = place(pin)
        if not any(polygon.contain(point) for polygon in merged):
            raise CompileError(f"{stick.path}:{pin.line}: pin {pin.name} has no li1 under it")
        _box(cell, "li1_pin", *_square(*point, half))
        cell.add(gdstk.Label(pin.name, point, layer=label_layer, texttype=label_type))
    for mark in stick.labels:
        point = place(mark)
        if not any(polygon.contain(point) for polygon in merged):
            raise CompileError(f"{stick.path}:{mark.line}: label {mark.name} has no li1 under it")
        cell.add(gdstk.Label(mark.name, point, layer=label_layer, texttype=label_type))


def write(stick_path, gds_path):
    stick = read(stick_path)
    cell = build(stick)
    # 1 nm database unit, as the kit's GDS, so the flow merges both at one scale
    library = gdstk.Library("umpirecells", unit=1e-6, precision=1e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    library.write_gds(gds_path)
    return stick


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umpirecells.compile")
    parser.add_argument("stick")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        write(args.stick, args.gds)
    except (StickError, CompileError, KeyError, ValueError) as error:
        print(f"compile: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
