# ---------------------------------------------------------------
# verilog.py : Verilog cell models with Liberty path delays
# ---------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

SLEW = "input_net_transition"
POWER_SLEW = "input_transition_time"
LOAD = "total_output_net_capacitance"

TIME_SCALE = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 1e-1, "1ns": 1.0}
LOAD_SCALE = {"ff": 1e-3, "pf": 1.0}

# behaviour of each cell
# The state sits in one always block so that the hold and the follow can
# never race, as two primitives driving one net would.
MODELS = {
    "ump_c2_1": {
        "description": "two-input Muller C-element",
        "ports":       [("Y", "output"), ("A", "input"), ("B", "input")],
        "body": [
            "// state",
            "reg state;",
            "",
            "always @(A or B)",
            "    if (A == B)",
            "        state = A;",
            "",
            "assign Y = state;",
        ],
    },
}

SUPPLIES = [("supply1", "VPWR"), ("supply0", "VGND"), ("supply1", "VPB"), ("supply0", "VNB")]


class VerilogError(Exception):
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
            raise VerilogError(f"{where}:{line}: cannot read {shown!r}")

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
            raise VerilogError(f"{where}: file ends inside a group")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise VerilogError(f"{where}:{token[2]}: expected {wanted!r}, found {token[1]!r}")
        index += 1
        return token

    def arguments():
        take("mark", "(")
        args = []
        while peek()[1] != ")" or peek()[0] != "mark":
            token = take()
            if token[0] == "mark":
                raise VerilogError(f"{where}:{token[2]}: unexpected {token[1]!r} in arguments")
            args.append(token[1])
            if peek()[0] == "mark" and peek()[1] == ",":
                take()
        take("mark", ")")
        return args

    def body(group):
        while not (peek()[0] == "mark" and peek()[1] == "}"):
            kind, name, line = take()
            if kind != "word":
                raise VerilogError(f"{where}:{line}: expected a name, found {name!r}")

            if peek()[1] == ":" and peek()[0] == "mark":
                take()
                value = take()
                if value[0] == "mark":
                    raise VerilogError(f"{where}:{line}: attribute {name} has no value")
                take("mark", ";")
                group.simple[name] = value[1]
                continue

            if peek()[1] != "(" or peek()[0] != "mark":
                raise VerilogError(f"{where}:{line}: expected ':' or '(' after {name!r}")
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
        raise VerilogError(f"{where}:{line}: file does not open with a library group")
    library = Group(name, arguments(), line)
    take("mark", "{")
    body(library)
    take("mark", "}")
    if index != len(stream):
        raise VerilogError(f"{where}:{stream[index][2]}: text after the library group")
    return library


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"no Liberty file {path}")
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
            raise VerilogError(f"{what}: {part!r} is not a number") from None
        if not math.isfinite(value):
            raise VerilogError(f"{what}: {part} is not a finite number")
        values.append(value)
    if not values:
        raise VerilogError(f"{what}: no numbers")
    return values


def units(library):
    time = library.simple.get("time_unit", "1ns")
    if time not in TIME_SCALE:
        raise VerilogError(f"library time_unit {time!r} is not one of {', '.join(TIME_SCALE)}")

    load = library.complex.get("capacitive_load_unit", [["1", "pf"]])[0]
    if len(load) != 2 or load[1].lower() not in LOAD_SCALE:
        raise VerilogError(f"library capacitive_load_unit {load!r} is not in ff or pf")
    return TIME_SCALE[time], float(load[0]) * LOAD_SCALE[load[1].lower()]


def energy_scale(library):
    # Liberty energy is in load units times volts squared
    volts = {"1V": 1.0, "1mV": 1e-3}.get(library.simple.get("voltage_unit", "1V"))
    if volts is None:
        raise VerilogError(f"library voltage_unit {library.simple.get('voltage_unit')!r} is not 1V or 1mV")
    _, load_scale = units(library)
    return load_scale * volts ** 2


def table(library, group, where):
    templates = {template.name: template
                 for kind in ("lu_table_template", "power_lut_template")
                 for template in library.children(kind)}
    template  = templates.get(group.name)
    if template is None:
        raise VerilogError(f"{where}: no table template {group.name!r}")

    axes = {}
    for number in (1, 2):
        variable = template.simple.get(f"variable_{number}")
        index    = group.complex.get(f"index_{number}") or template.complex.get(f"index_{number}")
        if variable is None:
            continue
        # power tables give the same input slew as input_transition_time
        variable = SLEW if variable == POWER_SLEW else variable
        if variable not in (SLEW, LOAD):
            raise VerilogError(f"{where}: variable_{number} {variable} is not {SLEW} or {LOAD}")
        if not index:
            raise VerilogError(f"{where}: no index_{number}")
        axes[variable] = (number, numbers(" ".join(index[0]), f"{where} index_{number}"))
    if set(axes) != {SLEW, LOAD}:
        raise VerilogError(f"{where}: table is not indexed by {SLEW} and {LOAD}")

    rows = group.complex.get("values")
    if not rows:
        raise VerilogError(f"{where}: no values")
    grid = [numbers(row, f"{where} values") for row in rows[0]]

    first  = axes[SLEW][1] if axes[SLEW][0] == 1 else axes[LOAD][1]
    second = axes[LOAD][1] if axes[SLEW][0] == 1 else axes[SLEW][1]
    if len(grid) != len(first) or any(len(row) != len(second) for row in grid):
        raise VerilogError(f"{where}: values are not {len(first)} x {len(second)}")

    # always slew by load
    if axes[SLEW][0] == 2:
        grid = [list(column) for column in zip(*grid)]
    return axes[SLEW][1], axes[LOAD][1], grid


def middle(index):
    return (len(index) - 1) // 2


def find_cell(library, cell):
    found = [group for group in library.children("cell") if group.name == cell]
    if not found:
        raise VerilogError(f"{cell}: not in library {library.name}")
    if len(found) > 1:
        raise VerilogError(f"{cell}: listed {len(found)} times in library {library.name}")
    return found[0]


def find_pin(cell, pin):
    found = [group for group in cell.children("pin") if group.name == pin]
    if not found:
        raise VerilogError(f"{cell.name}: no pin {pin}")
    return found[0]


def index_of(index, wanted, scale, what, where):
    for i, entry in enumerate(index):
        if math.isclose(entry * scale, wanted, rel_tol=1e-6):
            return i
    raise VerilogError(f"{where}: {what} {wanted:g} is not in the index")


def lookup(library, cell_name, pin, related, kind, container="timing", when=None, at=None):
    """(value, slew ns, load pF) of each table found, at (slew ns, load pF) or the middle entries."""
    time, load_scale = units(library)
    cell   = find_cell(library, cell_name)
    shown  = f"{related} -> {pin}" + (f" when {when}" if when is not None else "")
    groups = [group for group in find_pin(cell, pin).children(container)
              if group.simple.get("related_pin") == related
              and (when is None or group.simple.get("when") == when)]
    if not groups:
        raise VerilogError(f"{cell_name}: no {container} {shown}")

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
        raise VerilogError(f"{cell_name}: {container} {shown} has no {kind}")
    return found


def arc_tables(library, cell_name, pin, related, kind):
    cell   = find_cell(library, cell_name)
    where  = f"{cell_name} {related} -> {pin} {kind}"
    found  = [table(library, values, where)
              for group in find_pin(cell, pin).children("timing") if group.simple.get("related_pin") == related
              for values in group.children(kind)]
    if not found:
        raise VerilogError(f"{where}: no table")
    return found


def arc_value(library, cell_name, pin, related, kind, when=None, at=None):
    time, _ = units(library)
    found   = lookup(library, cell_name, pin, related, kind, "timing", when, at)
    return [(value * time, slew, load) for value, slew, load in found]


# ---------------------------------------------------------------
# model text
# ---------------------------------------------------------------

def delays(library, cell_name, model):
    cell    = find_cell(library, cell_name)
    outputs = [name for name, direction in model["ports"] if direction == "output"]
    inputs  = [name for name, direction in model["ports"] if direction == "input"]

    # ports against the Liberty pins
    pins = {pin.name: pin.simple.get("direction") for pin in cell.children("pin")}
    for name, direction in model["ports"]:
        if name not in pins:
            raise VerilogError(f"{cell_name}: no Liberty pin {name}")
        if pins[name] != direction:
            raise VerilogError(f"{cell_name}: Liberty pin {name} is {pins[name]}, the model's is {direction}")
    extra = sorted(set(pins) - {name for name, _ in model["ports"]})
    if extra:
        raise VerilogError(f"{cell_name}: Liberty pins {', '.join(extra)} are not in the model")

    # greater arc at the middle point
    paths  = []
    points = set()
    for output in outputs:
        for related in inputs:
            edges = []
            for kind in ("cell_rise", "cell_fall"):
                found = arc_value(library, cell_name, output, related, kind)
                edges.append(max(value for value, _, _ in found))
                points.update((slew, load) for _, slew, load in found)
            paths.append((related, output, *edges))
    if len(points) != 1:
        raise VerilogError(f"{cell_name}: tables differ in their middle point {sorted(points)}")
    slew, load = points.pop()
    return paths, slew, load


def text(cell_name, library, source_name):
    if cell_name not in MODELS:
        raise VerilogError(f"{cell_name}: no behaviour written in umpirecells.verilog")
    model = MODELS[cell_name]
    paths, slew, load = delays(library, cell_name, model)
    guard = f"{cell_name.upper()}_V"

    lines = [
        "// ---------------------------------------------------------------",
        f"// {cell_name}.v : {model['description']}",
        "// ---------------------------------------------------------------",
        f"// Generated by umpirecells.verilog from {source_name}, do not edit.",
        f"// Path delays are the tables' middle entry, {slew:.4f} ns input slew and",
        f"// {load * 1000:.2f} fF load, the greater over the arcs of each pin.",
        "",
        f"`ifndef {guard}",
        f"`define {guard}",
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        f"module {cell_name} ({', '.join(name for name, _ in model['ports'])});",
        "",
        "    // ports",
    ]
    lines += [f"    {direction:<7}{name};" for name, direction in model["ports"]]
    lines += ["", "    // supplies"]
    lines += [f"    {kind} {name};" for kind, name in SUPPLIES]
    lines += [""]
    lines += [f"    {line}".rstrip() for line in model["body"]]
    lines += ["", "    // path delays", "    specify"]
    width = max(len(f"({related} => {output})") for related, output, _, _ in paths)
    for related, output, rise, fall in paths:
        lines.append(f"        {f'({related} => {output})':<{width}} = ({rise:.3f}, {fall:.3f});")
    lines += [
        "    endspecify",
        "",
        "endmodule",
        "`endcelldefine",
        "",
        "`default_nettype wire",
        f"`endif  // {guard}",
    ]
    return "\n".join(lines) + "\n"


def build(cell_name, lib, out):
    library = read_liberty(lib)
    content = text(cell_name, library, Path(lib).name)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(content)


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umpirecells.verilog",
                                     description="Write the Verilog model of a cell.")
    parser.add_argument("cell")
    parser.add_argument("--lib", required=True, type=Path, help="typical Liberty file")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    try:
        build(args.cell, args.lib, args.out)
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    print(f"verilog: {args.cell} -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
