# ---------------------------------------------------------------
# lef.py : LEF abstract of a cell by Magic lef write
# ---------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

from umpirecells import rules
from umpirecells.netlist import NetlistError, load_plain

MAGICRC  = "libs.tech/magic/sky130A.magicrc"
BOUNDARY = (236, 0)

# site of each cell height (um)
SITES = {rules.SINGLE_HEIGHT: "unithd", rules.DOUBLE_HEIGHT: "unithddbl"}

CLASSES = {"input": "input", "output": "output", "supply": "bidirectional", "inout": "bidirectional"}
USES    = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


class LefError(Exception):
    pass


def site_of(gds, cell):
    library = gdstk.read_gds(str(gds))
    found = [top for top in library.cells if top.name == cell]
    if not found:
        raise LefError(f"lef: {gds} has no cell {cell}")
    outlines = [polygon for polygon in found[0].polygons if (polygon.layer, polygon.datatype) == BOUNDARY]
    if len(outlines) != 1:
        raise LefError(f"lef: {cell} has {len(outlines)} outlines on {BOUNDARY[0]}/{BOUNDARY[1]}, not one")
    (_, bottom), (_, top) = outlines[0].bounding_box()
    for height, site in SITES.items():
        if abs(top - bottom - height) < 1e-6:
            return site
    raise LefError(f"lef: {cell} is {top - bottom:.3f} um high, neither single nor double height")


def script(cell, gds, out, ports, site):
    lines = [
        f"gds read {gds}",
        f"load {cell}",
        "select top cell",
        f"property LEFclass CORE",
        f"property LEFsite {site}",
        'property LEFsymmetry "X Y"',
    ]

    # kit port order, with class and use
    for index, (name, kind) in enumerate(ports, start=1):
        lines += [
            f"if {{[port {name} index] < 0}} {{ puts stderr \"lef: no port {name}\"; exit 2 }}",
            f"port {name} index {index}",
            f"port {name} class {CLASSES[kind]}",
            f"port {name} use {USES.get(name, 'signal')}",
        ]
    # -toplayer: a pin that climbs to met1 is a met1 pin and the li1
    # under it an obstruction, as the kit draws RESET_B of its dfrtp_1,
    # so that a router never drops its own mcon onto one of ours
    lines += [f"lef write {out} -toplayer", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def write(cell, gds, out, work):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    magicrc = Path(pdk) / os.environ.get("PDK", "sky130A") / MAGICRC
    if not magicrc.is_file():
        raise LefError(f"lef: no Magic setup at {magicrc}")
    if shutil.which("magic") is None:
        raise LefError("lef: magic is not on PATH")
    if not Path(gds).is_file():
        raise LefError(f"lef: no layout {gds}")
    try:
        ports = load_plain(cell)["ports"]
    except NetlistError as error:
        raise LefError(f"lef: {error}") from None

    site = site_of(gds, cell)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    built = work / f"{cell}.lef"
    if built.exists():
        built.unlink()
    tcl = work / f"{cell}.tcl"
    tcl.write_text(script(cell, Path(gds).resolve(), built.resolve(), ports, site))

    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(tcl.resolve())],
                            cwd=work, capture_output=True, text=True, timeout=120)
    (work / f"{cell}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not built.is_file():
        raise LefError(f"lef: magic failed on {cell}, see {work / (cell + '.log')}")

    text = built.read_text()
    for name, kind in ports:
        if not re.search(rf"^\s*PIN {name}$", text, re.M):
            raise LefError(f"lef: {cell} LEF has no PIN {name}")
    if not re.search(rf"^\s*SITE {site} ;", text, re.M) or "CLASS CORE" not in text:
        raise LefError(f"lef: {cell} LEF is not a CORE cell on {site}")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(built, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umpirecells.lef")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default="build/lef-work")
    args = parser.parse_args(argv)
    try:
        write(args.cell, args.gds, args.out, Path(args.work) / args.cell)
    except (LefError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
