# ---------------------------------------------------------------
# libread.py : Liberty tables read back for models and reports
# ---------------------------------------------------------------

import math
import re
from pathlib import Path

SLEW       = "input_net_transition"
POWER_SLEW = "input_transition_time"
LOAD       = "total_output_net_capacitance"

TIME_SCALE = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 1e-1, "1ns": 1.0}
LOAD_SCALE = {"ff": 1e-3, "pf": 1.0}


class LibertyReadError(Exception):
    pass


# ---------------------------------------------------------------
# Liberty reading
# ---------------------------------------------------------------

class Group:
    def __init__(self, kind, args, line):
        self.kind    = kind
        self.args    = args
        self.line    = line
        self.simple  = {}
        self.complex = {}
        self.groups  = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r'"(?:[^"\\]|\\[\s\S])*"|[(){}:;,]|[^\s(){}:;,"\\]+')
GAP   = re.compile(r"(?:\s|\\\r?\n)*")


def tokens(text, where):
    # comments blanked, newlines kept for the line numbers
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()), text, flags=re.S)

    found    = []
    position = 0
    while True:
        position = GAP.match(text, position).end()
        if position >= len(text):
            return found
        line  = text.count("\n", 0, position) + 1
        match = TOKEN.match(text, position)
        if match is None:
            shown = text[position:].splitlines()[0].strip()
            raise LibertyReadError(f"{where}:{line}: cannot read {shown!r}")

        word = match.group()
        if word.startswith('"'):
            found.append(("string", re.sub(r"\\\r?\n", " ", word[1:-1]), line))
        elif word in "(){}:;,":
            found.append(("mark", word, line))
        else:
            found.append(("word", word, line))
        position = match.end()


def parse_liberty(text, where="liberty"):
    stream = tokens(text, where)
    index  = 0

    def peek():
        return stream[index] if index < len(stream) else ("end", "", stream[-1][2] if stream else 0)

    def take(kind=None, value=None):
        nonlocal index
        token = peek()
        if token[0] == "end":
            raise LibertyReadError(f"{where}: file ends inside a group")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise LibertyReadError(f"{where}:{token[2]}: expected {wanted!r}, found {token[1]!r}")
        index += 1
        return token

    def arguments():
        take("mark", "(")
        args = []
        while peek()[1] != ")" or peek()[0] != "mark":
            token = take()
            if token[0] == "mark":
                raise LibertyReadError(f"{where}:{token[2]}: unexpected {token[1]!r} in arguments")
            args.append(token[1])
            if peek()[0] == "mark" and peek()[1] == ",":
                take()
        take("mark", ")")
        return args

    def body(group):
        while not (peek()[0] == "mark" and peek()[1] == "}"):
            kind, name, line = take()
            if kind != "word":
                raise LibertyReadError(f"{where}:{line}: expected a name, found {name!r}")

            if peek()[1] == ":" and peek()[0] == "mark":
                take()
                value = take()
                if value[0] == "mark":
                    raise LibertyReadError(f"{where}:{line}: attribute {name} has no value")
                take("mark", ";")
                group.simple[name] = value[1]
                continue

            if peek()[1] != "(" or peek()[0] != "mark":
                raise LibertyReadError(f"{where}:{line}: expected ':' or '(' after {name!r}")
            args = arguments()
            if peek()[0] == "mark" and peek()[1] == "{":
                take()
                child = Group(name, args, line)
                body(child)
                take("mark", "}")
                group.groups.append(child)
            else:
                if peek()[0] == "mark" and peek()[1] == ";":
                    take()
                group.complex.setdefault(name, []).append(args)

    kind, name, line = take("word")
    if name != "library":
        raise LibertyReadError(f"{where}:{line}: file does not open with a library group")
    library = Group(name, arguments(), line)
    take("mark", "{")
    body(library)
    take("mark", "}")
    if index != len(stream):
        raise LibertyReadError(f"{where}:{stream[index][2]}: text after the library group")
    return library


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"no Liberty file {path}")
    return parse_liberty(path.read_text(), str(path))


# ---------------------------------------------------------------
# tables
# ---------------------------------------------------------------

def numbers(text, what):
    values = []
    for part in text.replace(",", " ").split():
        try:
            value = float(part)
        except ValueError:
            raise LibertyReadError(f"{what}: {part!r} is not a number") from None
        if not math.isfinite(value):
            raise LibertyReadError(f"{what}: {part} is not a finite number")
        values.append(value)
    if not values:
        raise LibertyReadError(f"{what}: no numbers")
    return values


def units(library):
    time = library.simple.get("time_unit", "1ns")
    if time not in TIME_SCALE:
        raise LibertyReadError(f"library time_unit {time!r} is not one of {', '.join(TIME_SCALE)}")

    load = library.complex.get("capacitive_load_unit", [["1", "pf"]])[0]
    if len(load) != 2 or load[1].lower() not in LOAD_SCALE:
        raise LibertyReadError(f"library capacitive_load_unit {load!r} is not in ff or pf")
    return TIME_SCALE[time], float(load[0]) * LOAD_SCALE[load[1].lower()]


def energy_scale(library):
    # Liberty energy is in load units times volts squared
    volts = {"1V": 1.0, "1mV": 1e-3}.get(library.simple.get("voltage_unit", "1V"))
    if volts is None:
        raise LibertyReadError(f"library voltage_unit {library.simple.get('voltage_unit')!r} is not 1V or 1mV")
    _, load_scale = units(library)
    return load_scale * volts ** 2


def table(library, group, where):
    templates = {template.name: template
                 for kind in ("lu_table_template", "power_lut_template")
                 for template in library.children(kind)}
    template  = templates.get(group.name)
    if template is None:
        raise LibertyReadError(f"{where}: no table template {group.name!r}")

    axes = {}
    for number in (1, 2):
        variable = template.simple.get(f"variable_{number}")
        index    = group.complex.get(f"index_{number}") or template.complex.get(f"index_{number}")
        if variable is None:
            continue
        # power tables give the same input slew as input_transition_time
        variable = SLEW if variable == POWER_SLEW else variable
        if variable not in (SLEW, LOAD):
            raise LibertyReadError(f"{where}: variable_{number} {variable} is not {SLEW} or {LOAD}")
        if not index:
            raise LibertyReadError(f"{where}: no index_{number}")
        axes[variable] = (number, numbers(" ".join(index[0]), f"{where} index_{number}"))
    if set(axes) != {SLEW, LOAD}:
        raise LibertyReadError(f"{where}: table is not indexed by {SLEW} and {LOAD}")

    rows = group.complex.get("values")
    if not rows:
        raise LibertyReadError(f"{where}: no values")
    grid = [numbers(row, f"{where} values") for row in rows[0]]

    first  = axes[SLEW][1] if axes[SLEW][0] == 1 else axes[LOAD][1]
    second = axes[LOAD][1] if axes[SLEW][0] == 1 else axes[SLEW][1]
    if len(grid) != len(first) or any(len(row) != len(second) for row in grid):
        raise LibertyReadError(f"{where}: values are not {len(first)} x {len(second)}")

    # always slew by load
    if axes[SLEW][0] == 2:
        grid = [list(column) for column in zip(*grid)]
    return axes[SLEW][1], axes[LOAD][1], grid


def middle(index):
    return (len(index) - 1) // 2


def find_cell(library, cell):
    found = [group for group in library.children("cell") if group.name == cell]
    if not found:
        raise LibertyReadError(f"{cell}: not in library {library.name}")
    if len(found) > 1:
        raise LibertyReadError(f"{cell}: listed {len(found)} times in library {library.name}")
    return found[0]


def find_pin(cell, pin):
    found = [group for group in cell.children("pin") if group.name == pin]
    if not found:
        raise LibertyReadError(f"{cell.name}: no pin {pin}")
    return found[0]


def index_of(index, wanted, scale, what, where):
    for i, entry in enumerate(index):
        if math.isclose(entry * scale, wanted, rel_tol=1e-6):
            return i
    raise LibertyReadError(f"{where}: {what} {wanted:g} is not in the index")


def lookup(library, cell_name, pin, related, kind, container="timing", when=None, at=None):
    """(value, slew ns, load pF) of each table found, at (slew ns, load pF) or the middle entries."""
    time, load_scale = units(library)
    cell   = find_cell(library, cell_name)
    shown  = f"{related} -> {pin}" + (f" when {when}" if when is not None else "")
    groups = [group for group in find_pin(cell, pin).children(container)
              if group.simple.get("related_pin") == related
              and (when is None or group.simple.get("when") == when)]
    if not groups:
        raise LibertyReadError(f"{cell_name}: no {container} {shown}")

    found = []
    for group in groups:
        for values in group.children(kind):
            where = f"{cell_name} {shown} {kind}"
            slews, loads, grid = table(library, values, where)
            if at is None:
                i, j = middle(slews), middle(loads)
            else:
                i = index_of(slews, at[0], time, "slew (ns)", where)
                j = index_of(loads, at[1], load_scale, "load (pF)", where)
            found.append((grid[i][j], slews[i] * time, loads[j] * load_scale))
    if not found:
        raise LibertyReadError(f"{cell_name}: {container} {shown} has no {kind}")
    return found


def arc_tables(library, cell_name, pin, related, kind):
    cell   = find_cell(library, cell_name)
    where  = f"{cell_name} {related} -> {pin} {kind}"
    found  = [table(library, values, where)
              for group in find_pin(cell, pin).children("timing") if group.simple.get("related_pin") == related
              for values in group.children(kind)]
    if not found:
        raise LibertyReadError(f"{where}: no table")
    return found


def arc_value(library, cell_name, pin, related, kind, when=None, at=None):
    time, _ = units(library)
    found   = lookup(library, cell_name, pin, related, kind, "timing", when, at)
    return [(value * time, slew, load) for value, slew, load in found]
