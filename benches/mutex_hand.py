# ---------------------------------------------------------------
# mutex_hand.py : hand estimate of ump_mutex_1 resolution tau
# ---------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import hand
from benches.hand import HandError
from benches.spice import SpiceError, run

CELL      = "ump_mutex_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
DECK      = ROOT / "benches" / "mutex_op.sp"
FOLDER    = ROOT / "build" / "mutex_hand"
NODE      = "L1"
DRIVER    = "L2"

# widths (um) of the latch devices of mutex_op.sp
OP_WIDTH = {"n": 0.65, "p": 1.0}
WIDTH_SLACK = 0.005


# ---------------------------------------------------------------
# metastable point
# ---------------------------------------------------------------

def metastable(folder=FOLDER / "op", vdd=hand.VDD):
    """Vm (V) and the latch devices' gm (S) from mutex_op.sp."""
    figures = run(DECK, folder, ["vm", "gm_n", "gm_p"])
    if not 0 < figures["vm"] < vdd:
        raise HandError(f"metastable point vm = {figures['vm']:g} V is outside the {vdd:g} V supply")
    for name in ("gm_n", "gm_p"):
        if figures[name] <= 0:
            raise HandError(f"metastable point {name} = {figures[name]:g} S is not positive")
    return figures


# ---------------------------------------------------------------
# estimate
# ---------------------------------------------------------------

def latch_widths(devices, node=NODE, driver=DRIVER):
    """Widths (um) of the latch devices that driver turns on node: the
    nfet above the request device and the pfet from the supply. The
    filter pfet of the other side also has its gate on driver and a
    terminal on node, and is left out."""
    widths = {"n": 0.0, "p": 0.0}
    for device in devices:
        ends = {device["drain"].lower(), device["source"].lower()}
        if device["gate"].lower() != driver.lower() or node.lower() not in ends:
            continue
        if device["type"] == "n" or "vpwr" in ends:
            widths[device["type"]] += device["w"]
    for kind, width in widths.items():
        if abs(width - OP_WIDTH[kind]) > WIDTH_SLACK:
            raise HandError(f"the {kind}fets that {driver} drives on {node} are {width:g} um wide, "
                            f"{DECK.name} has {OP_WIDTH[kind]:g} um")
    return widths


def estimate(devices_op, point, netlist=EXTRACTED):
    """Tau (ps) of the latch, C of the node over the gm that drives it."""
    capacitors, devices = hand.read_netlist(netlist, CELL)
    latch_widths(devices)
    farads = hand.node_capacitance(NODE, capacitors, devices, devices_op)
    siemens = point["gm_n"] + point["gm_p"]
    return {
        "c_fF":   farads * 1e15,
        "gm_uS":  siemens * 1e6,
        "vm":     point["vm"],
        "tau_ps": farads / siemens * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.mutex_hand",
                                     description=f"Hand estimate of {CELL}'s resolution time constant at tt.")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED)
    args = parser.parse_args(argv)

    # the netlist first, before the kit runs
    try:
        hand.read_netlist(args.netlist, CELL)
        guess = estimate(hand.operating_point(FOLDER / "devices"), metastable(), args.netlist)
    except (HandError, SpiceError) as error:
        print(f"mutex_hand: {error}", file=sys.stderr)
        return 1

    print(f"C({NODE}) = {guess['c_fF']:.3f} fF")
    print(f"gm = {guess['gm_uS']:.2f} uS")
    print(f"vm = {guess['vm']:.4f} V")
    print(f"tau_hand = {guess['tau_ps']:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
