# ---------------------------------------------------------------
# abut.py : double-height cell among kit rows, Magic DRC
# ---------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

from umpirecells import rules

MAGICRC  = "libs.tech/magic/sky130A.magicrc"
KIT_GDS  = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_LEF  = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
OUTLINE  = (236, 0)
TAP      = "sky130_fd_sc_hd__tapvpwrvgnd_1"
NEIGHBOURS = (TAP, "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")
TOP      = "abutted"
ROW      = rules.SINGLE_HEIGHT
MARK     = re.compile(r"^MARK (\S+) (\S+) (\S+) (\S+) (.+)$")


class AbutError(Exception):
    pass


# ---------------------------------------------------------------
# placement
# ---------------------------------------------------------------

def placements(cell, width, neighbours):
    """Four single rows, alternately R0 and MX from the bottom, as the kit
    places them. The double-height cell sits on rows 0-1 and again on
    rows 2-3, each time once as drawn and once mirrored in x, with the
    kit's cells on both sides of it in every row.

    Returns (cell name, x, y, mirrored in x, flipped in y) of each placement.
    """
    found = []
    for pair in (0, 2):
        x = 0.0
        for row in (pair, pair + 1):
            flipped = row % 2 == 1
            y = (row + 1) * ROW if flipped else row * ROW
            left = 0.0
            for name, size in neighbours:
                found.append((name, left, y, False, flipped))
                left += size
            x = left
        found.append((cell, x, pair * ROW, False, False))
        found.append((cell, x + width, pair * ROW, True, False))
        right = x + 2 * width
        for row in (pair, pair + 1):
            flipped = row % 2 == 1
            y = (row + 1) * ROW if flipped else row * ROW
            left = right
            for name, size in reversed(neighbours):
                found.append((name, left, y, False, flipped))
                left += size
    return found


def kit_widths(kit_lef, names):
    """Width of each kit cell from the SIZE of its MACRO."""
    text = Path(kit_lef).read_text()
    widths = {}
    for name in names:
        match = re.search(rf"^MACRO {name}\s*$(.*?)^END {name}\s*$", text, re.M | re.S)
        size = match and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
        if not size:
            raise AbutError(f"abut: {kit_lef} has no SIZE for {name}")
        if abs(float(size.group(2)) - ROW) > 1e-6:
            raise AbutError(f"abut: {name} is not single height")
        widths[name] = float(size.group(1))
    return widths


def own_width(cell):
    boxes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == OUTLINE]
    if len(boxes) != 1:
        raise AbutError(f"abut: {cell.name} has {len(boxes)} outlines, not one")
    (left, bottom), (right, top) = boxes[0].bounding_box()
    if abs(top - bottom - rules.DOUBLE_HEIGHT) > 1e-6:
        raise AbutError(f"abut: {cell.name} is {top - bottom:.3f} um high, not double height")
    return round(right - left, 3)


def compose(gds, cell, out, kit_gds, kit_lef, placed=None):
    """Write the array of placements into out under TOP, kit cells as
    read from the kit's GDS."""
    library = gdstk.read_gds(str(gds))
    own = {top.name: top for top in library.cells}
    if cell not in own:
        raise AbutError(f"abut: {gds} has no cell {cell}")
    widths = {cell: own_width(own[cell]), **kit_widths(kit_lef, NEIGHBOURS)}

    kit = gdstk.read_rawcells(str(kit_gds))
    missing = [name for name in NEIGHBOURS if name not in kit]
    if missing:
        raise AbutError(f"abut: {kit_gds} has no {', '.join(missing)}")

    result = gdstk.Library("abut", unit=1e-6, precision=1e-9)
    top_cell = result.new_cell(TOP)
    result.add(own[cell], *own[cell].dependencies(True))
    added = set()
    for name in NEIGHBOURS:
        for raw in [kit[name], *kit[name].dependencies(True)]:
            if raw.name not in added:
                added.add(raw.name)
                result.add(raw)

    neighbours = [(name, widths[name]) for name in NEIGHBOURS]
    for name, x, y, mirrored, flipped in placed or placements(cell, widths[cell], neighbours):
        target = own[cell] if name == cell else kit[name]
        if name not in widths:
            raise AbutError(f"abut: no cell {name} to place")
        # R0, MX (reflect in the x axis), MY and R180 about the origin given
        if mirrored and flipped:
            reference = gdstk.Reference(target, (x + widths[name], y), rotation=math.pi)
        elif mirrored:
            reference = gdstk.Reference(target, (x + widths[name], y), rotation=math.pi, x_reflection=True)
        else:
            reference = gdstk.Reference(target, (x, y), x_reflection=flipped)
        top_cell.add(reference)
    result.write_gds(str(out))


# ---------------------------------------------------------------
# Magic DRC
# ---------------------------------------------------------------

def drc_script(gds):
    return "\n".join([
        "crashbackups stop",
        "if {[catch {",
        "drc off",
        f'gds read "{gds}"',
        f'if {{[cellname list exists "{TOP}"] eq 0}} {{ error {{the array was not read}} }}',
        f'load "{TOP}"',
        "select top cell",
        "expand",
        "drc euclidean on",
        "drc style drc(full)",
        "box grow center 10um",
        "drc check",
        "drc catchup",
        "units microns print",
        "foreach {why boxes} [drc listall why] {",
        "    foreach box $boxes { puts \"MARK [lmap value $box { format %.3f [string trimright $value um] }] $why\" }",
        "}",
        "} problem]} { puts \"Error: $problem\" } else { puts \"DRC FINISHED\" }",
        "quit -noprompt",
    ]) + "\n"


def parse_marks(log):
    """Error marks of a Magic run; a run that did not finish fails."""
    if "DRC FINISHED" not in log:
        problem = next((line for line in log.splitlines() if line.startswith("Error")), "no end line")
        raise AbutError(f"abut: Magic did not finish the DRC ({problem})")
    marks = []
    for line in log.splitlines():
        if line.startswith("MARK"):
            match = MARK.match(line)
            if not match:
                raise AbutError(f"abut: cannot read Magic's line {line!r}")
            marks.append((tuple(float(value) for value in match.groups()[:4]), match.group(5)))
    return marks


def check(gds, cell, work, placed=None):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    magicrc, kit_gds, kit_lef = pdk / MAGICRC, pdk / KIT_GDS, pdk / KIT_LEF
    for path in (magicrc, kit_gds, kit_lef):
        if not path.is_file():
            raise AbutError(f"abut: no {path}")
    if shutil.which("magic") is None:
        raise AbutError("abut: magic is not on PATH")

    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    array = work / "abutted.gds"
    compose(gds, cell, array, kit_gds, kit_lef, placed)
    script = work / "drc.tcl"
    script.write_text(drc_script(array.resolve()))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script.resolve())],
                         cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / "drc.log").write_text(log)
    if run.returncode != 0:
        raise AbutError(f"abut: magic exited with {run.returncode}, see {work / 'drc.log'}")
    return parse_marks(log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umpirecells.abut",
                                     description="Place a double-height cell among kit rows and run Magic's DRC.")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--work", default=None)
    args = parser.parse_args(argv)
    try:
        marks = check(args.gds, args.cell, args.work or f"build/abut/{args.cell}")
    except AbutError as error:
        print(error, file=sys.stderr)
        return 1
    for box, why in marks:
        print(f"abut: {args.cell}: {why} at {box}")
    print(f"abut: {args.cell}: {len(marks)} DRC errors among kit rows")
    return 1 if marks else 0


if __name__ == "__main__":
    sys.exit(main())
