# ---------------------------------------------------------------
# datasheet.py : one-page datasheet of a cell
# ---------------------------------------------------------------

import argparse
import csv
import importlib.util
import sys
from pathlib import Path

from umpirecells.libread import LibertyReadError, arc_value, find_cell, find_pin, read_liberty, units

# The Liberty reader gives times in ns and capacitances in pF.

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
POINT   = (0.1223, 0.0089)     # slew (ns), load (pF) of the switching tables
KIT_AREA_UM2 = 3.68 * 2.72     # sky130_fd_sc_hd__maj3_1


class DatasheetError(Exception):
    pass


def _load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except FileNotFoundError:
        raise DatasheetError(f"datasheet: no {path}") from None
    return module


def _number(group, key, where):
    if key not in group.simple:
        raise DatasheetError(f"datasheet: {where} has no {key}")
    try:
        return float(group.simple[key])
    except ValueError:
        raise DatasheetError(f"datasheet: {where} {key} is not a number") from None


def description(path):
    # the heading and the opening paragraph
    if not Path(path).is_file():
        raise DatasheetError(f"datasheet: no description {path}")
    blocks = [block.strip() for block in Path(path).read_text().split("\n\n") if block.strip()]
    if len(blocks) < 2 or not blocks[0].startswith("# "):
        raise DatasheetError(f"datasheet: {path} needs a heading and an opening paragraph")
    return blocks[0], " ".join(blocks[1].split())


def lef_size(path, cell):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"datasheet: no LEF {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] and len(words) >= 4:
            return float(words[1]), float(words[3])
    raise DatasheetError(f"datasheet: {path} has no SIZE for {cell}")


def compare_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"datasheet: no kit comparison {path}, run make datasheet")
    found = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                found[row["row"], row["where"]] = float(row["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"datasheet: {path} has an unreadable row {row}") from None
    return found


# ---------------------------------------------------------------
# sections
# ---------------------------------------------------------------

def function_table(function):
    inputs = function.INPUTS
    rows = []
    for row in function.STATETABLE:
        levels, _, after = (part.split() for part in row.split(":"))
        shown = {"L": "0", "H": "1", "N": "no change"}[after[0]]
        rows.append("| " + " | ".join(["0" if level == "L" else "1" for level in levels] + [shown]) + " |")
    output = next(iter(function.OUTPUTS))
    head = "| " + " | ".join(inputs + [output]) + " |"
    rule = "|" + "|".join(["---"] * (len(inputs) + 1)) + "|"
    return "\n".join([head, rule, *rows])


def pin_table(circuit, libraries, cell):
    lines = ["| Pin | Direction | Capacitance tt (fF) | Capacitance ss (fF) |",
             "|-----|-----------|---------------------|---------------------|"]
    for name, kind in circuit.PORTS:
        if kind == "supply":
            continue
        farads = []
        for corner in CORNERS:
            library = libraries[corner]
            pin = find_pin(find_cell(library, cell), name)
            if kind == "input":
                _, load_scale = units(library)
                farads.append(f"{_number(pin, 'capacitance', f'{cell} {name}') * load_scale * 1e3:.2f}")
            else:
                farads.append("")
        lines.append(f"| {name} | {kind} | {farads[0]} | {farads[1]} |")
    return "\n".join(lines)


def switching_table(function, libraries, cell):
    lines = ["| Arc | When | Edge | tt delay (ps) | tt slew (ps) | ss delay (ps) | ss slew (ps) |",
             "|-----|------|------|---------------|--------------|---------------|--------------|"]
    for arc in function.ARCS:
        edge = arc["edge"]
        cells = []
        for corner in CORNERS:
            for kind in (f"cell_{edge}", f"{edge}_transition"):
                found = arc_value(libraries[corner], cell, arc["pin"], arc["related"], kind, arc["when"], POINT)
                if len(found) != 1:
                    raise DatasheetError(f"datasheet: {cell} {arc['related']} -> {arc['pin']} has {len(found)} {kind} tables")
                cells.append(f"{found[0][0] * 1e3:.1f}")
        lines.append(f"| {arc['related']} to {arc['pin']} | {arc['when']} | {edge} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def leakage_table(libraries, cell):
    lines = ["| Corner | Least (pW) | Mean (pW) | Greatest (pW) |",
             "|--------|------------|-----------|---------------|"]
    for corner in CORNERS:
        library = libraries[corner]
        group = find_cell(library, cell)
        unit = {"1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6}.get(library.simple.get("leakage_power_unit", "").strip('"'))
        if unit is None:
            raise DatasheetError(f"datasheet: {corner} has an unknown leakage_power_unit")
        states = [_number(entry, "value", f"{cell} leakage") * unit for entry in group.children("leakage_power")]
        if not states:
            raise DatasheetError(f"datasheet: {cell} has no leakage states at {corner}")
        mean = _number(group, "cell_leakage_power", cell) * unit
        lines.append(f"| {corner} | {min(states) * 1e12:.2f} | {mean * 1e12:.2f} | {max(states) * 1e12:.2f} |")
    return "\n".join(lines)


def kit_table(values, area):
    rows = [
        ("Area (um2)", None, None),
        ("A to Y rise (ps)", "c2_rise_ps", "kit_rise_ps"),
        ("A to Y fall (ps)", "c2_fall_ps", "kit_fall_ps"),
        ("Energy per transition (fJ)", "c2_energy_fj", "kit_energy_fj"),
    ]
    lines = ["| Figure | Corner | ump_c2_1 | maj3_1 fed back | Ratio |",
             "|--------|--------|----------|-----------------|-------|"]
    for label, own, kit in rows:
        if own is None:
            lines.append(f"| {label} | all | {area:.3f} | {KIT_AREA_UM2:.3f} | {area / KIT_AREA_UM2:.2f} |")
            continue
        for corner in CORNERS:
            try:
                mine, theirs = values[own, corner], values[kit, corner]
            except KeyError as missing:
                raise DatasheetError(f"datasheet: the kit comparison has no {missing}") from None
            lines.append(f"| {label} | {corner} | {mine:.1f} | {theirs:.1f} | {mine / theirs:.2f} |")
    return "\n".join(lines)


# ---------------------------------------------------------------
# page
# ---------------------------------------------------------------

def page(cell, run, libraries, values, size, picture, root=ROOT):
    function = _load(root / "cells" / cell / "function.py", f"{cell}_function")
    circuit = _load(root / "cells" / cell / "circuit.py", f"{cell}_circuit")
    width, height = size
    area = width * height
    sites = round(width / 0.46)
    heading, opening = description(root / "cells" / cell / "description.md")

    return f"""{heading}

{opening} Every figure on this page was made by run {run} from the Liberty files of the extracted layout and the bench kit_compare (summary in doc/runs/{run}.md).

## 1. Function

The output follows the table below, where "no change" means that Y keeps its last value.

{function_table(function)}

## 2. Pins

The input capacitances below are the charge drawn over the swing, from the Liberty files of both corners.

{pin_table(circuit, libraries, cell)}

## 3. Layout

The cell is single height on the unithd site, {sites} sites wide ({width:.2f} by {height:.2f} um, {area:.3f} um2), with pins on li1 and no taps. It holds twelve transistors: nfet_01v8 of 0.60 um and pfet_01v8_hvt of 0.64 um, all with L = 0.15 um.

![{cell} layout]({picture})

## 4. Switching Characteristics

The delays and output slews below are taken from the Liberty tables at {POINT[0] * 1000:.1f} ps input slew and {POINT[1] * 1000:.1f} fF load. Delays run from 50% of the input to 50% of the output, and slews from 20% to 80% of the swing.

{switching_table(function, libraries, cell)}

## 5. Leakage

The leakage below spans the six stable states of the cell.

{leakage_table(libraries, cell)}

## 6. Comparison with the Kit

A C-element made from kit cells is sky130_fd_sc_hd__maj3_1 with its output fed back to input C. Both cells were simulated as extracted layouts, side by side in one deck (bench kit_compare of signoff/umpirecells.toml), at 122.3 ps input slew and 13 fF load with B as the enabling input. The energy is the supply energy of one rise and one fall, halved.

{kit_table(values, area)}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umpirecells.datasheet")
    parser.add_argument("cell")
    parser.add_argument("--run", required=True)
    parser.add_argument("--libs", nargs=2, required=True, metavar=("TT", "SS"))
    parser.add_argument("--compare", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--picture", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        libraries = {}
        for corner, path in zip(CORNERS, args.libs):
            if not Path(path).is_file():
                raise DatasheetError(f"datasheet: no Liberty {path}")
            libraries[corner] = read_liberty(path)
        text = page(args.cell, args.run, libraries, compare_values(args.compare),
                    lef_size(args.lef, args.cell), args.picture)
    except (DatasheetError, LibertyReadError) as error:
        print(error, file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
