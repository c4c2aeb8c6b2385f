# ---------------------------------------------------------------
# command.py : shared runner of the command benches
# ---------------------------------------------------------------

import argparse
import os
import re
import sys
import time
from pathlib import Path


def header_vdd(header, error=ValueError):
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", Path(header).read_text())
    if len(found) != 1:
        raise error(f"{header} sets vdd {len(found)} times, not once")
    return float(found[0])


def inputs(header, netlist, vdd, error):
    """The header and netlist as absolute paths, both present and the header at vdd."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise error(f"no file {path}")
    found = header_vdd(header, error)
    if abs(found - vdd) > 1e-6:
        raise error(f"{header.name} sets vdd {found:g}, the run asks for {vdd:g}")
    return header, netlist


def main(name, description, cell, run, report, errors, folder, argv=None):
    """Run one bench from signoff's environment or from the command line."""
    parser = argparse.ArgumentParser(prog=f"python3 -m benches.{name}", description=description)
    parser.add_argument("--header",  default=os.environ.get("SIGNOFF_HEADER"),  help="models, temperature, .param vdd")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help=f"netlist holding {cell}")
    parser.add_argument("--vdd",     default=os.environ.get("SIGNOFF_VDD"),     type=float)
    parser.add_argument("--corner",  default=os.environ.get("SIGNOFF_CORNER", "by_hand"))
    parser.add_argument("--dir",     default=os.environ.get("SIGNOFF_DIR"),     type=Path, help="folder of the run")
    args = parser.parse_args(argv)

    missing = [key for key in ("header", "netlist", "vdd") if getattr(args, key) is None]
    if missing:
        print(f"{name}: no {', '.join(missing)} (give --{missing[0]} or run under signoff)", file=sys.stderr)
        return 2
    where = (args.dir or Path(folder) / args.corner) / name

    started = time.monotonic()
    try:
        result = run(args.header, args.netlist, args.vdd, where, args.corner)
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(report(result, args.corner, time.monotonic() - started))
    return 0
