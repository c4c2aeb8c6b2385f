# ---------------------------------------------------------------
# netlist.py : CDL writer for the cell schematics
# ---------------------------------------------------------------

import argparse
import fcntl
import importlib.util
import json
import re
import subprocess
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
VENV_PYTHON = Path("build/venv-hdl21/bin/python")
REPORT      = Path("build/report/netlist.txt")

KIT         = "sky130"
SUPPLIES    = ("VGND", "VNB", "VPB", "VPWR")
GRID        = Decimal("0.005")
MIN_WIDTH   = Decimal("0.42")

NFET         = "sky130_fd_pr__nfet_01v8"
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
PFET_HVT     = "sky130_fd_pr__pfet_01v8_hvt"

# model polarity
MODELS = {
    NFET:         "n",
    SPECIAL_NFET: "n",
    PFET_HVT:     "p",
}

PIN_CODES = {
    "input":  "I",
    "supply": "I",
    "output": "O",
    "inout":  "B",
}

TERMINALS = ("drain", "gate", "source", "body")


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------
# numbers
# ---------------------------------------------------------------

def microns(value, what, where):
    if isinstance(value, bool) or not isinstance(value, (int, float, str, Decimal)):
        raise NetlistError(f"{where}: {what} {value!r} is not a number")
    try:
        number = Decimal(str(value).strip())
    except InvalidOperation:
        raise NetlistError(f"{where}: {what} {value!r} is not a number") from None

    if not number.is_finite() or number <= 0:
        raise NetlistError(f"{where}: {what} {value} um is not positive")
    if number % GRID:
        raise NetlistError(f"{where}: {what} {value} um is off the {GRID} um grid")
    return number


def decimal_text(number):
    return format(number.normalize(), "f")


def name_order(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# ---------------------------------------------------------------
# checks
# ---------------------------------------------------------------

def check(circuit):
    if not isinstance(circuit, dict):
        raise NetlistError(f"circuit description is a {type(circuit).__name__}, not a dict")
    cell = circuit.get("cell")
    if not isinstance(cell, str) or not cell:
        raise NetlistError("circuit description has no cell name")

    kit = circuit.get("kit")
    if kit != KIT:
        raise NetlistError(f"{cell}: kit {kit!r} is not {KIT}")

    # ports
    ports = []
    for entry in circuit.get("ports") or []:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise NetlistError(f"{cell}: port entry {entry!r} is not (name, direction)")
        name, direction = entry
        if direction not in PIN_CODES:
            raise NetlistError(f"{cell}: port {name} has unknown direction {direction!r}")
        if name in (port for port, _ in ports):
            raise NetlistError(f"{cell}: port {name} is listed twice")
        ports.append((name, direction))
    if not ports:
        raise NetlistError(f"{cell}: no ports")

    # devices
    devices = []
    seen    = set()
    for entry in circuit.get("devices") or []:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise NetlistError(f"{cell}: device entry {entry!r} has no name")
        where = f"{cell} {name}"
        if name in seen:
            raise NetlistError(f"{where}: device name used twice")
        seen.add(name)

        model = entry.get("model")
        if model not in MODELS:
            raise NetlistError(f"{where}: unknown model {model!r}")

        nets = {}
        for terminal in TERMINALS:
            net = entry.get(terminal)
            if not isinstance(net, str) or not net or any(c.isspace() for c in net):
                raise NetlistError(f"{where}: {terminal} net {net!r} is not a net name")
            nets[terminal] = net

        width  = microns(entry.get("w"), "width", where)
        length = microns(entry.get("l"), "length", where)

        # Magic extracts nfets under 0.42 um in areaid.standardc as the
        # special model, and nfet_01v8 has no bin there anyway.
        if width < MIN_WIDTH:
            if MODELS[model] == "p":
                raise NetlistError(f"{where}: pfet width {decimal_text(width)} um is below {MIN_WIDTH} um")
            if model == NFET:
                model = SPECIAL_NFET

        devices.append({"name": name, "model": model, **nets, "w": width, "l": length})
    if not devices:
        raise NetlistError(f"{cell}: no devices")

    # dangling nets
    uses = {}
    for device in devices:
        for terminal in TERMINALS:
            uses[device[terminal]] = uses.get(device[terminal], 0) + 1
    port_names = {name for name, _ in ports}
    for device in devices:
        for terminal in TERMINALS:
            net = device[terminal]
            if net not in port_names and uses[net] < 2:
                raise NetlistError(f"{cell} {device['name']}: {terminal} net {net} is dangling, "
                                   f"neither a port nor used twice")

    return cell, ports, devices


# ---------------------------------------------------------------
# writer
# ---------------------------------------------------------------

def emit(circuit):
    cell, ports, devices = check(circuit)

    lines = [
        f"* {cell} : generated by umpirecells.netlist, do not edit",
        f".SUBCKT {cell} " + " ".join(name for name, _ in ports),
        "*.PININFO " + " ".join(f"{name}:{PIN_CODES[direction]}" for name, direction in ports),
    ]
    for device in sorted(devices, key=lambda device: name_order(device["name"])):
        nets = " ".join(device[terminal] for terminal in TERMINALS)
        lines.append(f"X{device['name']} {nets} {device['model']} "
                     f"w={decimal_text(device['w'])} l={decimal_text(device['l'])}")
    lines.append(".ENDS")

    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------
# plain path
# ---------------------------------------------------------------

def load_file(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no circuit file {path}")

    spec   = importlib.util.spec_from_file_location(f"circuit_{path.parent.name}_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    if not hasattr(module, "CIRCUIT"):
        raise NetlistError(f"{path} has no CIRCUIT")
    return module.CIRCUIT


def load_plain(cell, root=ROOT):
    path = Path(root) / "cells" / cell / "circuit.py"
    if not path.is_file():
        raise NetlistError(f"{cell}: no circuit file cells/{cell}/circuit.py")

    circuit = load_file(path)
    if isinstance(circuit, dict) and circuit.get("cell") != cell:
        raise NetlistError(f"{cell}: cells/{cell}/circuit.py describes {circuit.get('cell')!r}")
    return circuit


# ---------------------------------------------------------------
# hdl21 path
# ---------------------------------------------------------------

def venv_works(root=ROOT):
    python = Path(root) / VENV_PYTHON
    if not python.is_file():
        return False
    probe = subprocess.run([str(python), "-c", "import hdl21, sky130_hdl21"],
                           capture_output=True, cwd=root)
    return probe.returncode == 0


def load_hdl21(cell, root=ROOT):
    root      = Path(root)
    python    = root / VENV_PYTHON
    schematic = root / "cells" / cell / "schematic.py"
    if not python.is_file():
        raise NetlistError(f"{cell}: Hdl21 venv not built, run tools/venv-hdl21.sh")
    if not schematic.is_file():
        raise NetlistError(f"{cell}: no schematic file cells/{cell}/schematic.py")

    run = subprocess.run([str(python), str(schematic), "--dump-json"],
                         capture_output=True, text=True, cwd=root)
    if run.returncode:
        raise NetlistError(f"{cell}: cells/{cell}/schematic.py failed\n{run.stderr.strip()}")
    try:
        circuit = json.loads(run.stdout)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{cell}: cells/{cell}/schematic.py gave no JSON ({error})") from None

    if isinstance(circuit, dict) and circuit.get("cell") != cell:
        raise NetlistError(f"{cell}: cells/{cell}/schematic.py describes {circuit.get('cell')!r}")
    return circuit


def prefixed_microns(value, what, where):
    # sky130-hdl21 parameters are in um, so a prefix only rescales
    if not hasattr(value, "number") or not hasattr(value, "prefix"):
        raise NetlistError(f"{where}: {what} {value!r} is not a number")
    return decimal_text(Decimal(value.number).scaleb(value.prefix.value))


def from_hdl21(module):
    # Runs inside the venv only, so hdl21 is imported here and not above.
    import hdl21 as h

    h.elaborate(module)
    cell = module.name

    ports = []
    for name, signal in module.ports.items():
        if name in SUPPLIES:
            direction = "supply"
        else:
            direction = {
                h.PortDir.INPUT:  "input",
                h.PortDir.OUTPUT: "output",
                h.PortDir.INOUT:  "inout",
            }.get(signal.direction)
        if direction is None or signal.width != 1:
            raise NetlistError(f"{cell}: port {name} needs width 1 and a direction")
        ports.append([name, direction])

    devices = []
    kits    = set()
    for name, instance in module.instances.items():
        where    = f"{cell} {name}"
        external = getattr(instance.of, "module", None)
        if not isinstance(external, h.ExternalModule):
            raise NetlistError(f"{where}: not a kit device")
        params = instance.of.params

        for count in ("nf", "m", "mult"):
            if hasattr(params, count) and prefixed_microns(getattr(params, count), count, where) != "1":
                raise NetlistError(f"{where}: {count} other than 1 is not supported, draw separate devices")

        nets = {}
        for terminal, port in zip(TERMINALS, "dgsb"):
            signal = instance.conns.get(port)
            if not isinstance(signal, h.Signal) or signal.width != 1:
                raise NetlistError(f"{where}: {terminal} is not tied to a single net")
            nets[terminal] = signal.name

        devices.append({
            "name":  name,
            "model": external.name,
            **nets,
            "w":     prefixed_microns(params.w, "width", where),
            "l":     prefixed_microns(params.l, "length", where),
        })
        kits.add(external.domain)

    kit = kits.pop() if len(kits) == 1 else " ".join(sorted(kits)) or None
    return {"cell": cell, "kit": kit, "ports": ports, "devices": devices}


def hdl21_main(module, argv=None):
    parser = argparse.ArgumentParser(description=f"Hdl21 schematic of {module.name}")
    parser.add_argument("--dump-json", action="store_true",
                        help="print the plain description as JSON instead of CDL")
    args = parser.parse_args(argv)

    try:
        circuit = from_hdl21(module)
        sys.stdout.write(json.dumps(circuit) + "\n" if args.dump_json else emit(circuit))
    except NetlistError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    return 0


# ---------------------------------------------------------------
# build and report
# ---------------------------------------------------------------

def choose_path(cell, path, root=ROOT):
    if path != "auto":
        return path
    schematic = Path(root) / "cells" / cell / "schematic.py"
    return "hdl21" if schematic.is_file() and venv_works(root) else "plain"


def record(report, cell, out, path, root=ROOT):
    try:
        shown = Path(out).resolve().relative_to(Path(root).resolve())
    except ValueError:
        shown = Path(out)
    line = f"{cell} {shown} {path}"

    # Cells are netlisted in parallel under make -j, so the report is
    # rewritten under a lock.
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    with open(report, "a+") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        handle.seek(0)
        lines = [old for old in handle.read().splitlines() if old.strip()]

        kept   = []
        placed = False
        for old in lines:
            if old.split()[0] != cell:
                kept.append(old)
            elif not placed:
                kept.append(line)
                placed = True
        if not placed:
            kept.append(line)

        handle.seek(0)
        handle.truncate()
        handle.write("\n".join(kept) + "\n")


def build(cell, out, path="auto", root=ROOT, report=None):
    root   = Path(root)
    report = report or root / REPORT
    used   = choose_path(cell, path, root)

    if used == "plain":
        circuit = load_plain(cell, root)
    elif used == "hdl21":
        circuit = load_hdl21(cell, root)
    else:
        raise NetlistError(f"{cell}: unknown path {path!r}")
    text = emit(circuit)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    record(report, cell, out, used, root)
    return used


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umpirecells.netlist",
                                     description="Write the CDL netlist of a cell.")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--path", choices=("plain", "hdl21", "auto"), default="auto",
                        help="auto takes hdl21 when build/venv-hdl21 works, else plain")
    args = parser.parse_args(argv)

    try:
        used = build(args.cell, args.out, args.path)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    print(f"netlist: {args.cell} -> {args.out} ({used})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
