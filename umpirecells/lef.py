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

from umpirecells.netlist import NetlistError, load_plain

MAGICRC = "libs.tech/magic/sky130A.magicrc"
SITE    = "unithd"

CLASSES = {"input": "input", "output": "output", "supply": "bidirectional", "inout": "bidirectional"}
USES    = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


class LefError(Exception):
    pass


def script(cell, gds, out, ports):
    lines = [
        f"gds read {gds}",
        f"load {cell}",
        "select top cell",
        f"property LEFclass CORE",
        f"property LEFsite {SITE}",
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
    lines += [f"lef write {out}", "quit -noprompt"]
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

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    built = work / f"{cell}.lef"
    if built.exists():
        built.unlink()
    tcl = work / f"{cell}.tcl"
    tcl.write_text(script(cell, Path(gds).resolve(), built.resolve(), ports))

    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(tcl.resolve())],
                            cwd=work, capture_output=True, text=True, timeout=120)
    (work / f"{cell}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not built.is_file():
        raise LefError(f"lef: magic failed on {cell}, see {work / (cell + '.log')}")

    text = built.read_text()
    for name, kind in ports:
        if not re.search(rf"^\s*PIN {name}$", text, re.M):
            raise LefError(f"lef: {cell} LEF has no PIN {name}")
    if f"SITE {SITE}" not in text or "CLASS CORE" not in text:
        raise LefError(f"lef: {cell} LEF is not a CORE cell on {SITE}")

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
