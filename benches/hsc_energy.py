# ---------------------------------------------------------------
# hsc_energy.py : hand estimate of ump_hsc_1 energy per handshake
# ---------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import hand
from benches.hand import HandError
from benches.spice import SpiceError

CELL      = "ump_hsc_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
VALUES    = ROOT / "build" / "signoff" / "umpirecells" / "spec" / "values.csv"
BENCH     = ROOT / "benches" / "hsc_kit_compare.sp"
CORNER    = "tt_025C_1v80"
FIGURE    = "hsc_energy_fj"

# Nodes that rise once and fall once in every handshake (a firing and
# both returns): the firing node and its inverter, and each keeper's
# node, acknowledge and second inverter. The inner nodes of the series
# stacks swing only in part and are left out.
NODES = ("Fb", "F", "Wb", "WACK", "Wbb", "Rb", "R", "RACK")
LOADED = ("WACK", "RACK")

# ---------------------------------------------------------------
# estimate
# ---------------------------------------------------------------

def estimate(load_pf, devices_op, netlist=EXTRACTED, vdd=hand.VDD):
    """Energy (fJ) of one handshake: C V^2 of every node that makes a
    whole swing, the loads on both acknowledges included, since the
    cell's supply charges them."""
    capacitors, devices = hand.read_netlist(netlist, CELL)
    nodes = {node: hand.node_capacitance(node, capacitors, devices, devices_op) for node in NODES}
    total = sum(nodes.values()) + len(LOADED) * load_pf * 1e-12
    return {"nodes_fF": {node: farads * 1e15 for node, farads in nodes.items()},
            "energy_fJ": total * vdd ** 2 * 1e15}


# ---------------------------------------------------------------
# the bench
# ---------------------------------------------------------------

def bench_load(path=BENCH):
    """Load (pF) on each acknowledge of the comparison bench."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no bench {path}")
    found = re.findall(r"^\.param\s+load\s*=\s*(\S+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise HandError(f"{path.name} has {len(found)} lines .param load, not one")
    return hand.value(found[0], path.name) * 1e12


def bench_energy(path=VALUES, corner=CORNER, figure=FIGURE):
    """The bench's energy per handshake (fJ) at one corner."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no {path}, run signoff run signoff/umpirecells.toml")
    found = []
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row.get("row") == figure and row.get("where") == corner:
                try:
                    found.append(float(row["value"]))
                except (KeyError, TypeError, ValueError):
                    raise HandError(f"{path}: {figure} at {corner} is {row.get('value')!r}, not a number") from None
    if len(found) != 1:
        raise HandError(f"{path}: {len(found)} values of {figure} at {corner}, not one")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.hsc_energy",
                                     description="Hand estimate of ump_hsc_1's energy per handshake.")
    parser.add_argument("--values", type=Path, default=VALUES)
    args = parser.parse_args(argv)
    try:
        guess = estimate(bench_load(), hand.operating_point())
        simulated = bench_energy(args.values)
    except (HandError, SpiceError) as error:
        print(f"hsc_energy: {error}", file=sys.stderr)
        return 1
    for node, farads in guess["nodes_fF"].items():
        print(f"C({node}) {farads:.2f} fF")
    print(f"handshake energy: hand {guess['energy_fJ']:.1f} fJ, bench {simulated:.1f} fJ, "
          f"ratio {guess['energy_fJ'] / simulated:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
