# ---------------------------------------------------------------
# stick.py : text stick diagram reader
# ---------------------------------------------------------------

import re
from dataclasses import dataclass, field

PLANES = ("poly", "li1", "met1")

MARKS = {
    "poly": set(".|-+o"),
    "li1":  set(".|-+cho"),
    "met1": set(".|-+m"),
}

ARMS = {
    "|": "ud",
    "-": "lr",
    "+": "udlr",
    "c": "udlr",
    "h": "udlr",
    "o": "udlr",
    "m": "udlr",
}

HEIGHTS = ("single", "double")

HEADER_KEYS = ("cell", "kit", "height", "sites", "columns", "level", "band", "diff", "pin", "label", "rail", "half",
               "turn")

# keys of the whole cell; the others belong to a half of a double-height cell
CELL_KEYS = ("cell", "kit", "height", "rail", "half")

# A turned upper half is the lower half rotated by 180 degrees about
# the cell centre, so it holds only its own pins and labels, placed on
# the lower half's grid.
TURNED_KEYS = ("pin", "label", "half")

# rail template (um): single height, and double height with the upper
# row flipped, as the kit places a cell over two rows
SINGLE_HEIGHT = 2.72
RAILS = {
    "single": [("VGND", 0.0), ("VPWR", 2.72)],
    "double": [("VGND", 0.0), ("VPWR", 2.72), ("VGND", 5.44)],
}
HALVES = {"lower": (0.0, 2.72), "upper": (2.72, 5.44)}


class StickError(Exception):
    pass


@dataclass
class Band:
    mark: str
    kind: str
    bottom: float
    top: float
    line: int


@dataclass
class Rail:
    net: str
    y: float
    line: int
    column: int


@dataclass
class Pin:
    name: str
    column: int
    level: str
    line: int


@dataclass
class Stick:
    path: str
    cell: str = ""
    kit: str = ""
    height: str = ""
    sites: int = 0
    columns: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)
    order: list = field(default_factory=list)
    bands: dict = field(default_factory=dict)
    diff: dict = field(default_factory=dict)
    planes: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    where: dict = field(default_factory=dict)
    rails: list = field(default_factory=list)
    halves: dict = field(default_factory=dict)
    half: str = ""
    turn_of: object = field(default=None, repr=False, compare=False)

    def mark(self, plane, level, column):
        return self.planes[plane][level][column]

    def arms(self, plane, level, column):
        return ARMS.get(self.mark(plane, level, column), "")


def _fail(path, line, column, text):
    raise StickError(f"{path}:{line}:{column}: {text}")


def _number(path, line, column, word):
    try:
        return float(word)
    except ValueError:
        _fail(path, line, column, f"'{word}' is not a number")


def _fields(text):
    # words with the column each starts at (1-based)
    return [(m.group(0), m.start() + 1) for m in re.finditer(r"\S+", text)]


# ---------------------------------------------------------------
# reader
# ---------------------------------------------------------------

def read(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise StickError(f"{path}: cannot read stick diagram ({error.strerror})")

    stick = Stick(path=path)
    target = stick
    plane = None

    for number, raw in enumerate(lines, start=1):
        text = raw.split("#", 1)[0].rstrip()
        if not text.strip():
            continue
        words = _fields(text)
        key, key_column = words[0]

        if target.turn_of is not None and key not in TURNED_KEYS:
            _fail(path, number, key_column, f"'{key}' has no place in a turned half, "
                  f"which holds only pin and label lines")

        if key == "plane":
            if len(words) != 2 or words[1][0] not in PLANES:
                _fail(path, number, key_column, f"plane must be one of {', '.join(PLANES)}")
            plane = words[1][0]
            if plane in target.planes:
                _fail(path, number, words[1][1], f"plane {plane} given twice")
            target.planes[plane] = {}
            target.where[plane] = {}
            continue

        if key in HEADER_KEYS:
            plane = None

        if plane is not None and key in target.levels:
            _read_row(target, plane, words, number)
            continue

        if plane is not None:
            _fail(path, number, key_column, f"'{key}' is not a level of this diagram")

        if key == "half":
            target = _open_half(stick, words, number)
            continue
        if key == "turn":
            _turn_half(stick, target, words, number)
            continue
        if key in CELL_KEYS:
            _read_header(stick, words, number)
        elif stick.height == "double" and target is stick and key in HEADER_KEYS:
            _fail(path, number, key_column, f"{key} of a double-height cell belongs to a half")
        else:
            _read_header(target, words, number)

    if stick.height == "double":
        for half in stick.halves.values():
            half.cell, half.kit, half.height = stick.cell, stick.kit, "single"
            if half.turn_of is None:
                _check(half)
            else:
                half.sites = half.turn_of.sites
                _check_pins(half, half.turn_of)
        _check_double(stick)
    else:
        _check(stick)
    _check_rails(stick)
    return stick


def _open_half(stick, words, number):
    path = stick.path
    key, column = words[0]
    if stick.height != "double":
        _fail(path, number, column, "half is only for a double-height cell, given after height double")
    if len(words) != 2 or words[1][0] not in HALVES:
        _fail(path, number, column, f"half must be one of {', '.join(HALVES)}")
    name = words[1][0]
    if name in stick.halves:
        _fail(path, number, words[1][1], f"half {name} given twice")
    half = Stick(path=path, half=name)
    half.where["half"] = (number, words[1][1])
    stick.halves[name] = half
    return half


def _turn_half(stick, target, words, number):
    path = stick.path
    key, column = words[0]
    if target is stick or target.half != "upper":
        _fail(path, number, column, "turn belongs to half upper of a double-height cell")
    if len(words) != 1:
        _fail(path, number, words[1][1], "turn takes no value")
    if "lower" not in stick.halves:
        _fail(path, number, column, "turn needs half lower given above it")
    if (target.sites or target.columns or target.levels or target.bands or target.diff
            or target.planes or target.pins or target.labels):
        _fail(path, number, column, "turn must come first in its half")
    target.turn_of = stick.halves["lower"]


def _read_header(stick, words, number):
    path = stick.path
    key, column = words[0]
    values = words[1:]

    def need(count):
        if len(values) != count:
            _fail(path, number, column, f"{key} takes {count} value(s)")

    if key in ("cell", "kit", "height"):
        need(1)
        setattr(stick, key, values[0][0])
        stick.where[key] = (number, values[0][1])
        if key == "height" and values[0][0] not in HEIGHTS:
            _fail(path, number, values[0][1], f"height must be one of {', '.join(HEIGHTS)}")
    elif key == "sites":
        need(1)
        if not values[0][0].isdigit() or int(values[0][0]) < 1:
            _fail(path, number, values[0][1], "sites must be a positive whole number")
        stick.sites = int(values[0][0])
    elif key == "columns":
        if not values:
            _fail(path, number, column, "columns needs at least one x position")
        stick.columns = [_number(path, number, c, w) for w, c in values]
        for left, right in zip(stick.columns, stick.columns[1:]):
            if right <= left:
                _fail(path, number, column, "column positions must rise left to right")
    elif key == "level":
        need(2)
        name = values[0][0]
        if name in stick.levels:
            _fail(path, number, values[0][1], f"level {name} given twice")
        y = _number(path, number, values[1][1], values[1][0])
        if stick.order and y >= stick.levels[stick.order[-1]]:
            _fail(path, number, values[1][1], "levels must be listed top to bottom")
        stick.levels[name] = y
        stick.where.setdefault("levels", {})[name] = (number, values[0][1])
        stick.order.append(name)
    elif key == "band":
        need(4)
        mark = values[0][0]
        if len(mark) != 1 or mark in ".":
            _fail(path, number, values[0][1], "a band mark is one character other than '.'")
        kind = values[1][0]
        if kind not in ("n", "p"):
            _fail(path, number, values[1][1], "band kind must be n or p")
        bottom = _number(path, number, values[2][1], values[2][0])
        top = _number(path, number, values[3][1], values[3][0])
        if top <= bottom:
            _fail(path, number, values[3][1], "band top must lie above its bottom")
        stick.bands[mark] = Band(mark, kind, bottom, top, number)
    elif key == "diff":
        need(2)
        kind = values[0][0]
        if kind not in ("n", "p"):
            _fail(path, number, values[0][1], "diff row must be n or p")
        row, start = values[1]
        if len(row) != len(stick.columns):
            _fail(path, number, start, f"diff row has {len(row)} columns, the diagram has {len(stick.columns)}")
        for index, char in enumerate(row):
            if char == ".":
                continue
            if char not in stick.bands:
                _fail(path, number, start + index, f"'{char}' is not a band")
            if stick.bands[char].kind != kind:
                _fail(path, number, start + index, f"band {char} is not a {kind} band")
        stick.diff[kind] = row
    elif key == "rail":
        need(2)
        net = values[0][0]
        y = _number(path, number, values[1][1], values[1][0])
        stick.rails.append(Rail(net, y, number, values[0][1]))
    elif key in ("pin", "label"):
        # a label names an inner net for probes and is no port
        need(3)
        name, level = values[0][0], values[2][0]
        grid = stick.turn_of or stick
        if not values[1][0].isdigit():
            _fail(path, number, values[1][1], f"{key} column must be a whole number")
        index = int(values[1][0])
        if index >= len(grid.columns):
            _fail(path, number, values[1][1], f"{key} column {index} is past the last column")
        if level not in grid.levels:
            _fail(path, number, values[2][1], f"{key} level {level} is not a level")
        (stick.pins if key == "pin" else stick.labels).append(Pin(name, index, level, number))
    else:
        _fail(path, number, column, f"unknown keyword '{key}'")


def _read_row(stick, plane, words, number):
    path = stick.path
    level, column = words[0]
    if len(words) != 2:
        _fail(path, number, column, "a plane row is a level name and one run of marks")
    if level in stick.planes[plane]:
        _fail(path, number, column, f"level {level} given twice in plane {plane}")
    row, start = words[1]
    if len(row) != len(stick.columns):
        _fail(path, number, start, f"row has {len(row)} columns, the diagram has {len(stick.columns)}")
    for index, char in enumerate(row):
        if char not in MARKS[plane]:
            _fail(path, number, start + index, f"'{char}' is not a {plane} mark")
    stick.planes[plane][level] = row
    stick.where[plane][level] = (number, start)


# ---------------------------------------------------------------
# consistency
# ---------------------------------------------------------------

def _check(stick):
    path = stick.path
    for key in ("cell", "kit", "height"):
        if not getattr(stick, key):
            raise StickError(f"{path}: no {key} given")
    if not stick.sites:
        raise StickError(f"{path}: no sites given")
    if not stick.columns:
        raise StickError(f"{path}: no columns given")
    if not stick.levels:
        raise StickError(f"{path}: no levels given")
    for plane in PLANES:
        if plane not in stick.planes:
            raise StickError(f"{path}: plane {plane} is missing")
        missing = [name for name in stick.order if name not in stick.planes[plane]]
        if missing:
            raise StickError(f"{path}: plane {plane} has no row for level {missing[0]}")
    for kind in ("n", "p"):
        if kind not in stick.diff:
            raise StickError(f"{path}: no {kind} diff row")

    # poly contacts pair up across poly and li1
    for level in stick.order:
        poly_row = stick.planes["poly"][level]
        li_row = stick.planes["li1"][level]
        for index in range(len(stick.columns)):
            in_poly = poly_row[index] == "o"
            in_li = li_row[index] == "o"
            if in_poly != in_li:
                number, start = stick.where["li1" if in_li else "poly"][level]
                _fail(path, number, start + index, "a poly contact 'o' must stand in both poly and li1")

    # every mcon sits on li1
    for level in stick.order:
        met_row = stick.planes["met1"][level]
        li_row = stick.planes["li1"][level]
        for index, char in enumerate(met_row):
            if char == "m" and li_row[index] == ".":
                number, start = stick.where["met1"][level]
                _fail(path, number, start + index, "an mcon 'm' needs li1 under it")

    _check_pins(stick, stick)


def _check_pins(stick, grid):
    # a turned half's marks stand on the lower half's li1
    path = stick.path
    names = [pin.name for pin in stick.pins + stick.labels]
    for word, marks in (("pin", stick.pins), ("label", stick.labels)):
        for pin in marks:
            if grid.planes["li1"][pin.level][pin.column] == ".":
                _fail(path, pin.line, 1, f"{word} {pin.name} is not on li1")
            if names.count(pin.name) > 1:
                _fail(path, pin.line, 1, f"{word} {pin.name} given twice")


# ---------------------------------------------------------------
# rails and halves
# ---------------------------------------------------------------

def _template_text(height):
    return ", ".join(f"{net} at {y:g} um" for net, y in RAILS[height])


def _check_rails(stick):
    # rails are implied on a single-height cell, stated on a double one
    template = RAILS[stick.height]
    if stick.height == "double" and not stick.rails:
        raise StickError(f"{stick.path}: no rails given; a double-height cell has {_template_text('double')}")
    seen = []
    for rail in stick.rails:
        if not any(rail.net == net and abs(rail.y - y) < 1e-9 for net, y in template):
            _fail(stick.path, rail.line, rail.column, f"rail {rail.net} at {rail.y:g} um is out of place; "
                  f"a {stick.height}-height cell has {_template_text(stick.height)}")
        if (rail.net, rail.y) in seen:
            _fail(stick.path, rail.line, rail.column, f"rail {rail.net} at {rail.y:g} um given twice")
        seen.append((rail.net, rail.y))
    if stick.rails and len(seen) != len(template):
        missing = [f"{net} at {y:g} um" for net, y in template
                   if not any(net == found and abs(y - at) < 1e-9 for found, at in seen)]
        raise StickError(f"{stick.path}: no rail {missing[0]}")


def _check_double(stick):
    path = stick.path
    for name in HALVES:
        if name not in stick.halves:
            raise StickError(f"{path}: half {name} is missing")
    lower, upper = stick.halves["lower"], stick.halves["upper"]

    # one width for both rows
    if lower.sites != upper.sites:
        number, column = upper.where["half"]
        _fail(path, number, column, f"half upper is {upper.sites} sites wide and half lower {lower.sites}; "
              f"both halves must be the same width")

    for name, half in stick.halves.items():
        low, high = HALVES[name]
        for level in half.order:
            y = half.levels[level]
            if not low - 1e-9 <= y <= high + 1e-9:
                number, column = half.where["levels"][level]
                _fail(path, number, column, f"level {level} at {y:g} um lies outside the {name} half "
                      f"({low:g} to {high:g} um)")
        for band in half.bands.values():
            if band.bottom < SINGLE_HEIGHT < band.top:
                _fail(path, band.line, 1, f"band {band.mark} runs from {band.bottom:g} to {band.top:g} um, "
                      f"across the middle rail at {SINGLE_HEIGHT:g} um; a device cannot span both halves")
            if band.bottom < low - 1e-9 or band.top > high + 1e-9:
                _fail(path, band.line, 1, f"band {band.mark} lies outside the {name} half ({low:g} to {high:g} um)")

    seen = set()
    for name in HALVES:
        for pin in stick.halves[name].pins + stick.halves[name].labels:
            if pin.name in seen:
                word = "pin" if pin in stick.halves[name].pins else "label"
                _fail(path, pin.line, 1, f"{word} {pin.name} given in both halves")
            seen.add(pin.name)
