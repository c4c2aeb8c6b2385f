# ---------------------------------------------------------------
# liberty.py : Liberty library of one corner from results
# ---------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import gdstk

from umpirecells.characterise import Behaviour, CharacteriseError, truth

LIBRARY   = "umpirecells"
BOUNDARY  = (236, 0)
DIGITS    = 10
INDENT    = "    "

THRESHOLDS = [
    ("input_threshold_pct_rise",      50.0),
    ("input_threshold_pct_fall",      50.0),
    ("output_threshold_pct_rise",     50.0),
    ("output_threshold_pct_fall",     50.0),
    ("slew_lower_threshold_pct_rise", 20.0),
    ("slew_lower_threshold_pct_fall", 20.0),
    ("slew_upper_threshold_pct_rise", 80.0),
    ("slew_upper_threshold_pct_fall", 80.0),
    ("slew_derate_from_library",      1.0),
]

UNITS = [
    ("time_unit",               '"1ns"'),
    ("voltage_unit",            '"1V"'),
    ("current_unit",            '"1mA"'),
    ("leakage_power_unit",      '"1nW"'),
    ("pulling_resistance_unit", '"1kohm"'),
]

# the kit's default_max_transition (ns); an output's max_capacitance
# keeps its slowest edge within it
MAX_TRANSITION = 1.5

# cell_leakage_power against the mean of the states, past the result
# file's rounding to 10 digits
LEAKAGE_SHARE = 1e-6

POWER_KINDS = ("primary_power", "nwell")
BIAS_OF     = {"primary_power": "nwell", "primary_ground": "pwell"}


class LibertyError(Exception):
    pass


def fixed(value):
    # no negative zero
    text = f"{value:.{DIGITS}f}"
    return "0." + "0" * DIGITS if text.lstrip("-") == "0." + "0" * DIGITS else text


# ---------------------------------------------------------------
# result files
# ---------------------------------------------------------------

def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where} is {value!r}, not a number")
    return float(value)


def field(entry, key, kind, where):
    if not isinstance(entry, dict) or key not in entry:
        raise LibertyError(f"{where} has no {key}")
    if not isinstance(entry[key], kind):
        name = kind.__name__ if isinstance(kind, type) else "number"
        raise LibertyError(f"{where}: {key} is not a {name}")
    return entry[key]


def index(values, what, where):
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: {what} index is empty or not a list")
    numbers = [finite(value, f"{where}: {what} index") for value in values]
    if any(low >= high for low, high in zip(numbers, numbers[1:])) or numbers[0] <= 0:
        raise LibertyError(f"{where}: {what} index does not rise from above zero")
    return numbers


def table(values, rows, columns, where):
    if not isinstance(values, list) or len(values) != len(rows):
        count = len(values) if isinstance(values, list) else "no"
        raise LibertyError(f"{where}: {count} rows for {len(rows)} slews")
    found = []
    for at, row in enumerate(values):
        if columns is None:
            found.append(finite(row, f"{where}: value {at}"))
            continue
        if not isinstance(row, list) or len(row) != len(columns):
            count = len(row) if isinstance(row, list) else "no"
            raise LibertyError(f"{where}: row {at} has {count} values for {len(columns)} loads")
        found.append([finite(value, f"{where}: row {at}") for value in row])
    return found


def load_result(path, corner):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise LibertyError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not a result file ({error.msg}, line {error.lineno})") from None

    cell = field(result, "cell", str, str(path))
    where = f"{path} ({cell})"
    stated = field(result, "corner", dict, where)
    if field(stated, "name", str, f"{where} corner") != corner:
        raise LibertyError(f"{where}: characterised at {stated['name']}, not {corner}")
    for key in ("vdd", "temp"):
        finite(field(stated, key, (int, float), f"{where} corner"), f"{where} corner {key}")
    field(stated, "process", str, f"{where} corner")

    function = field(result, "function", dict, where)
    for key, kind in (("inputs", list), ("states", list), ("outputs", dict), ("supplies", dict), ("statetable", list)):
        field(function, key, kind, f"{where} function")

    slews = index(field(result, "slews", list, where), "slew", where)
    loads = index(field(result, "loads", list, where), "load", where)

    arcs = field(result, "arcs", list, where)
    for number, arc in enumerate(arcs):
        name = f"{where} arc {number}"
        for key in ("related", "pin", "edge", "when", "sdf_cond", "sense"):
            field(arc, key, str, name)
        if arc["edge"] not in ("rise", "fall") or arc["sense"] not in ("positive_unate", "negative_unate", "non_unate"):
            raise LibertyError(f"{name}: edge {arc['edge']!r} or sense {arc['sense']!r} is not known")
        if arc["pin"] not in function["outputs"]:
            raise LibertyError(f"{name}: pin {arc['pin']} is not an output")
        if arc["related"] not in function["inputs"]:
            raise LibertyError(f"{name}: related pin {arc['related']} is not an input")
        name = f"{where} {arc['related']}->{arc['pin']} {arc['edge']}"
        for key in ("delay", "slew", "energy"):
            arc[key] = table(field(arc, key, list, name), slews, loads, f"{name} {key}")

        # no output ahead of its input, no slew of zero
        least = min(map(min, arc["delay"]))
        if least < 0:
            raise LibertyError(f"{name} delay: {least} ns is below zero")
        least = min(map(min, arc["slew"]))
        if least <= 0:
            raise LibertyError(f"{name} slew: {least} ns is not above zero")

    # every output timed
    for pin in function["outputs"]:
        if not any(arc["pin"] == pin for arc in arcs):
            raise LibertyError(f"{where} arcs: output {pin} has no arc")
    check_arcs(result, arcs, where)

    for pin in function["inputs"]:
        entry = field(field(result, "pins", dict, where), pin, dict, f"{where} pins")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if finite(field(entry, key, (int, float), f"{where} pin {pin}"), f"{where} pin {pin} {key}") <= 0:
                raise LibertyError(f"{where} pin {pin}: {key} is not positive")
        for key in ("rise_power", "fall_power"):
            entry[key] = table(field(entry, key, list, f"{where} pin {pin}"), slews, None, f"{where} pin {pin} {key}")
        for number, side in enumerate(entry.get("sides", [])):
            name = f"{where} pin {pin} side {number}"
            state = field(side, "state", dict, name)
            if sorted(state) != sorted(name for name in function["inputs"] + function["states"] if name != pin):
                raise LibertyError(f"{name}: state names {', '.join(sorted(state))}")
            for key in ("rise_power", "fall_power"):
                side[key] = table(field(side, key, list, name), slews, None, f"{name} {key}")

    states = field(result, "leakage", list, where)
    if not states:
        raise LibertyError(f"{where} leakage: no stable state")
    for number, entry in enumerate(states):
        state = field(entry, "state", dict, f"{where} leakage {number}")
        if sorted(state) != sorted(function["inputs"] + function["states"]):
            raise LibertyError(f"{where} leakage {number}: state names {', '.join(sorted(state))}")
        finite(field(entry, "power", (int, float), f"{where} leakage {number}"), f"{where} leakage {number} power")

    # the cell's figure is the mean over its states
    stated = finite(field(result, "cell_leakage_power", (int, float), where), f"{where} cell_leakage_power")
    mean = sum(entry["power"] for entry in states) / len(states)
    if abs(stated - mean) > LEAKAGE_SHARE * abs(mean):
        raise LibertyError(f"{where} cell_leakage_power: {stated} nW is not the mean {mean:.10g} nW of its "
                           f"{len(states)} states")
    return result


def check_arcs(result, arcs, where):
    """Every output edge that the statetable makes from a stable state
    has its arc, and every arc's when allows a state that makes it."""
    function = result["function"]
    try:
        behaviour = Behaviour(result["cell"], {**function, "arcs": [], "stable": [
            tuple(state[name] for name in function["inputs"] + function["states"]) for state in function["stable"]]})
    except (CharacteriseError, KeyError, TypeError) as error:
        raise LibertyError(f"{where} function: {error}") from None

    for related in behaviour.inputs:
        for pin in behaviour.outputs:
            for edge in ("rise", "fall"):
                making = behaviour.side_states({"related": related, "pin": pin, "edge": edge})
                mine = [arc for arc in arcs if (arc["related"], arc["pin"], arc["edge"]) == (related, pin, edge)]
                if making and not mine:
                    raise LibertyError(f"{where} arcs: no arc {related}->{pin} {edge}, which the statetable makes "
                                       f"from {behaviour.text(making[0])}")
                for arc in mine:
                    try:
                        allowed = [state for state in making if truth(arc["when"], behaviour.levels(state))]
                    except CharacteriseError as error:
                        raise LibertyError(f"{where} {related}->{pin} {edge}: {error}") from None
                    if not allowed:
                        raise LibertyError(f"{where} {related}->{pin} {edge}: when {arc['when']!r} allows no state "
                                           f"from which the statetable makes this edge")


# ---------------------------------------------------------------
# area from the layout boundary
# ---------------------------------------------------------------

def boundary_area(gds, cell):
    path = Path(gds)
    if not path.is_file():
        raise LibertyError(f"{cell}: no layout {gds} for its area")
    library = gdstk.read_gds(str(path))
    found = [top for top in library.cells if top.name == cell]
    if not found:
        raise LibertyError(f"{cell}: {gds} has no cell {cell}")
    shapes = [polygon for polygon in found[0].polygons if (polygon.layer, polygon.datatype) == BOUNDARY]
    if len(shapes) != 1:
        raise LibertyError(f"{cell}: {gds} has {len(shapes)} boundary shapes on {BOUNDARY[0]}/{BOUNDARY[1]}, not one")
    (left, bottom), (right, top) = shapes[0].bounding_box()
    return round((right - left) * (top - bottom), 6)


# ---------------------------------------------------------------
# Liberty text
# ---------------------------------------------------------------

class Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append(INDENT * self.depth + text if text else "")

    def attribute(self, key, value):
        self.line(f"{key} : {value};")

    def open(self, head):
        self.line(f"{head} {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def values(self, key, rows):
        if rows and isinstance(rows[0], list):
            texts = [", ".join(fixed(value) for value in row) for row in rows]
        else:
            texts = [", ".join(fixed(value) for value in rows)]
        if len(texts) == 1:
            self.line(f'{key} ("{texts[0]}");')
            return
        self.line(f'{key} ("{texts[0]}", \\')
        for text in texts[1:-1]:
            self.line(f'{INDENT}"{text}", \\')
        self.line(f'{INDENT}"{texts[-1]}");')

    def lookup(self, kind, template, rows, slews, loads=None):
        self.open(f"{kind} ({template})")
        self.values("index_1", slews)
        if loads is not None:
            self.values("index_2", loads)
        self.values("values", rows)
        self.close()


def template_names(grids):
    # (delay, energy, input energy) templates of each grid, sized in their names
    names, taken = {}, {}

    def unique(name, index):
        while taken.setdefault(name, index) != index:
            name += "_"
        return name

    for slews, loads in grids:
        size = f"{len(slews)}x{len(loads)}"
        names[slews, loads] = (unique(f"delay_{size}", (slews, loads)), unique(f"energy_{size}", (slews, loads)),
                               unique(f"energy_{len(slews)}", slews))
    return names


# ---------------------------------------------------------------
# library header
# ---------------------------------------------------------------

def header(text, corner, supplies, templates):
    name = f"{LIBRARY}__{corner['name']}"
    text.open(f"library ({name})")
    text.line("technology (cmos);")
    text.attribute("delay_model", "table_lookup")
    text.attribute("bus_naming_style", '"%s[%d]"')
    text.line()

    # units
    for key, value in UNITS:
        text.attribute(key, value)
    text.line("capacitive_load_unit (1, pf);")
    text.line()

    # conditions
    text.attribute("nom_process", fixed(1.0))
    text.attribute("nom_voltage", fixed(corner["vdd"]))
    text.attribute("nom_temperature", fixed(corner["temp"]))
    text.open(f"operating_conditions ({corner['name']})")
    text.attribute("process", fixed(1.0))
    text.attribute("voltage", fixed(corner["vdd"]))
    text.attribute("temperature", fixed(corner["temp"]))
    text.close()
    text.attribute("default_operating_conditions", corner["name"])
    text.line()

    # thresholds
    for key, value in THRESHOLDS:
        text.attribute(key, fixed(value))
    text.attribute("default_max_transition", fixed(MAX_TRANSITION))
    text.line()

    # supplies
    for port, kind in supplies.items():
        volts = corner["vdd"] if kind in POWER_KINDS else 0.0
        text.line(f"voltage_map ({port}, {fixed(volts)});")
    text.line()

    # templates
    written = set()
    for (slews, loads), (delay, energy, inputs) in templates.items():
        # power tables index the input slew as input_transition_time, which
        # OpenSTA needs to read them at all
        for kind, name, slew in (("lu_table_template", delay, "input_net_transition"),
                                 ("power_lut_template", energy, "input_transition_time")):
            text.open(f"{kind} ({name})")
            text.attribute("variable_1", slew)
            text.attribute("variable_2", "total_output_net_capacitance")
            text.values("index_1", slews)
            text.values("index_2", loads)
            text.close()
        if inputs not in written:
            written.add(inputs)
            text.open(f"power_lut_template ({inputs})")
            text.attribute("variable_1", "input_transition_time")
            text.values("index_1", slews)
            text.close()
    text.line()


# ---------------------------------------------------------------
# cell
# ---------------------------------------------------------------

def state_words(function):
    # OpenSTA 3.1 warns that a state named in a when is an unknown port, so
    # a state is named by the output that shows it where one does.
    words = {}
    for output, shown in function["outputs"].items():
        words.setdefault(shown.lstrip("!"), (output, shown.startswith("!")))
    return words


def leakage_when(state, function):
    # a whole state, or a side state that leaves out the switching pin
    words, terms = state_words(function), []
    for name in [name for name in function["inputs"] + function["states"] if name in state]:
        shown, inverted = words.get(name, (name, False))
        level = state[name] ^ inverted
        terms.append(shown if level else f"!{shown}")
    return "&".join(terms)


def max_load(arcs, loads, limit, where):
    # least load at which any transition table reaches the limit, between
    # grid points by straight lines, or the last load if none does
    found = loads[-1]
    for arc in arcs:
        for row in arc["slew"]:
            if row[0] > limit:
                raise LibertyError(f"{where}: {arc['related']} {arc['edge']} transition is past "
                                   f"{limit} ns at the lightest load")
            if row[0] == limit:
                found = min(found, loads[0])
            for (left, right), (low, high) in zip(zip(loads, loads[1:]), zip(row, row[1:])):
                if high >= limit > low:
                    found = min(found, left + (right - left) * (limit - low) / (high - low))
                    break
    return found


def cell_group(text, result, area, templates):
    function = result["function"]
    slews, loads = result["slews"], result["loads"]
    delay, energy, inputs = templates[tuple(slews), tuple(loads)]
    text.open(f"cell ({result['cell']})")
    text.attribute("area", fixed(area))
    text.attribute("cell_leakage_power", fixed(result["cell_leakage_power"]))
    text.line()

    # supply pins
    for port, kind in function["supplies"].items():
        text.open(f"pg_pin ({port})")
        text.attribute("pg_type", kind)
        text.attribute("voltage_name", port)
        bias = [other for other, other_kind in function["supplies"].items() if other_kind == BIAS_OF.get(kind)]
        if bias:
            text.attribute("related_bias_pin", bias[0])
        if kind not in BIAS_OF:
            text.attribute("physical_connection", "device_layer")
        text.close()
    text.line()

    # leakage
    for entry in result["leakage"]:
        text.open("leakage_power ()")
        text.attribute("when", f'"{leakage_when(entry["state"], function)}"')
        text.attribute("value", fixed(entry["power"]))
        text.close()
    text.line()

    # state
    rows = ", ".join(function["statetable"])
    text.open(f'statetable ("{" ".join(function["inputs"])}", "{" ".join(function["states"])}")')
    text.attribute("table", f'"{rows}"')
    text.close()

    rails = {kind: port for port, kind in function["supplies"].items()}
    if "primary_power" not in rails or "primary_ground" not in rails:
        raise LibertyError(f"{result['cell']}: no primary_power or primary_ground supply")
    power, ground = rails["primary_power"], rails["primary_ground"]

    # inputs
    for pin in function["inputs"]:
        entry = result["pins"][pin]
        text.line()
        text.open(f"pin ({pin})")
        text.attribute("direction", "input")
        text.attribute("related_power_pin", power)
        text.attribute("related_ground_pin", ground)
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            text.attribute(key, fixed(entry[key]))
        for side in entry.get("sides") or [None]:
            text.open("internal_power ()")
            if side:
                text.attribute("when", f'"{leakage_when(side["state"], function)}"')
            text.lookup("rise_power", inputs, (side or entry)["rise_power"], slews)
            text.lookup("fall_power", inputs, (side or entry)["fall_power"], slews)
            text.close()
        text.close()

    # outputs
    for pin, shown in function["outputs"].items():
        arcs = [arc for arc in result["arcs"] if arc["pin"] == pin]
        text.line()
        text.open(f"pin ({pin})")
        text.attribute("direction", "output")
        text.attribute("state_function", f'"{shown}"')
        text.attribute("related_power_pin", power)
        text.attribute("related_ground_pin", ground)
        text.attribute("max_capacitance", fixed(max_load(arcs, loads, MAX_TRANSITION, f"{result['cell']} {pin}")))

        for related in dict.fromkeys(arc["related"] for arc in arcs):
            mine = [arc for arc in arcs if arc["related"] == related]
            single = len({arc["edge"] for arc in mine}) == len(mine)
            for group in ([mine] if single else [[arc] for arc in mine]):
                text.open("internal_power ()")
                text.attribute("related_pin", f'"{related}"')
                if not single:
                    text.attribute("when", f'"{group[0]["when"]}"')
                for arc in sorted(group, key=lambda arc: arc["edge"] != "rise"):
                    text.lookup(f"{arc['edge']}_power", energy, arc["energy"], slews, loads)
                text.close()

        for arc in arcs:
            text.open("timing ()")
            text.attribute("related_pin", f'"{arc["related"]}"')
            text.attribute("timing_sense", arc["sense"])
            text.attribute("timing_type", "combinational")
            text.attribute("when", f'"{arc["when"]}"')
            text.attribute("sdf_cond", f'"{arc["sdf_cond"]}"')
            text.lookup(f"cell_{arc['edge']}", delay, arc["delay"], slews, loads)
            text.lookup(f"{arc['edge']}_transition", delay, arc["slew"], slews, loads)
            text.close()
        text.close()
    text.close()


# ---------------------------------------------------------------
# library
# ---------------------------------------------------------------

def write(results, corner, out, gds="build/gds/{cell}.gds"):
    loaded = [load_result(path, corner) for path in results]
    if not loaded:
        raise LibertyError(f"no result files for corner {corner}")
    names = [result["cell"] for result in loaded]
    if len(set(names)) != len(names):
        raise LibertyError(f"corner {corner}: a cell is given twice among {', '.join(names)}")

    first = loaded[0]
    for result in loaded[1:]:
        if result["corner"] != first["corner"]:
            raise LibertyError(f"corner {corner}: {result['cell']} was characterised under other conditions "
                               f"than {first['cell']}")
        if result["function"]["supplies"] != first["function"]["supplies"]:
            raise LibertyError(f"corner {corner}: {result['cell']} has other supplies than {first['cell']}")

    templates = template_names(dict.fromkeys((tuple(result["slews"]), tuple(result["loads"])) for result in loaded))
    areas = {result["cell"]: boundary_area(gds.format(cell=result["cell"]), result["cell"]) for result in loaded}

    text = Text()
    text.line(f"/* {LIBRARY}__{corner}.lib : generated by umpirecells.liberty, do not edit */")
    header(text, first["corner"], first["function"]["supplies"], templates)
    for result in sorted(loaded, key=lambda result: result["cell"]):
        cell_group(text, result, areas[result["cell"]], templates)
        text.line()
    text.close()

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text.lines) + "\n")


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umpirecells.liberty",
                                     description="Write the Liberty library of one corner.")
    parser.add_argument("results", nargs="+", help="result.json of each cell at this corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--gds", default="build/gds/{cell}.gds", help="layout of each cell, for its area")
    args = parser.parse_args(argv)

    try:
        write(args.results, args.corner, args.out, args.gds)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    print(f"liberty: {args.corner} -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
