# ---------------------------------------------------------------
# hand.py : hand estimate of ump_c2_1 delay and energy
# ---------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.spice import SpiceError, run
from umpirecells import libread

DECK      = ROOT / "benches" / "hand_op.sp"
EXTRACTED = ROOT / "build" / "extracted" / "ump_c2_1.spice"
FOLDER    = ROOT / "build" / "hand"
TYPICAL   = ROOT / "build" / "lib" / "tt_025C_1v80" / "umpirecells__tt_025C_1v80.lib"
CELL      = "ump_c2_1"
VDD       = 1.8

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# The table point has the middle slew and the next load up from the
# middle, where the rise and fall tables are 30% apart; at the middle
# load they are within 1% and a swapped edge could not show.
POINT = (0.1223, 0.0233)

# drain areas of the operating-point devices (um2), as in hand_op.sp
OP_AREA = {"n": 0.174, "p": 0.1856}
# widths (um) of the operating-point devices of hand_op.sp
OP_WIDTH = {"n": 0.6, "p": 0.64}

# stages of each output edge for an A edge with B enabling:
# node, polarity that drives it, devices in series
STAGES = {
    "rise": [("yb", "n", 2), ("Y", "p", 1)],
    "fall": [("yb", "p", 2), ("Y", "n", 1)],
}

# gate drives of hand_op.sp, percent of vdd
DRIVES = (100, 75, 50)

# slew is 20 to 80% of a straight input ramp
SLEW_SHARE = 0.6

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class HandError(Exception):
    pass


# ---------------------------------------------------------------
# extracted netlist
# ---------------------------------------------------------------

def value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip(), re.I)
    if not match:
        raise HandError(f"{where}: cannot read value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_netlist(path=EXTRACTED, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no {path}, run make and signoff extract signoff/umpirecells.toml {cell}")

    capacitors, devices, inside, closed = [], [], False, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path.name}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            closed = closed or inside
            inside = False
            continue
        if not inside:
            continue

        if head.startswith("c"):
            if len(words) != 4:
                raise HandError(f"{where}: capacitor line {line.strip()!r} is not C NODE NODE VALUE")
            capacitors.append((words[1], words[2], value(words[3], where)))
        elif head.startswith("x"):
            if len(words) < 6:
                raise HandError(f"{where}: device line {line.strip()!r} is too short")
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            model  = words[5]
            if model not in (NFET, PFET):
                raise HandError(f"{where}: model {model} is not {NFET} or {PFET}")
            missing = [name for name in ("ad", "as", "w") if name not in params]
            if missing:
                raise HandError(f"{where}: device {words[0]} has no {' or '.join(missing)}")
            devices.append({
                "drain":  words[1],
                "gate":   words[2],
                "source": words[3],
                "type":   "n" if model == NFET else "p",
                "ad":     value(params["ad"], where),
                "as":     value(params["as"], where),
                "w":      value(params["w"], where),
            })
        else:
            raise HandError(f"{where}: cannot read {line.strip()!r}")

    if not closed:
        raise HandError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise HandError(f"{path}: {cell} has no devices")
    return capacitors, devices


def wiring(capacitors, node):
    # SPICE ignores case, and Magic writes some inner nets in lower case
    touching = [farads for first, second, farads in capacitors if node.lower() in (first.lower(), second.lower())]
    if not touching:
        raise HandError(f"no wiring capacitance on {node}")
    return sum(touching)


# ---------------------------------------------------------------
# kit devices
# ---------------------------------------------------------------

def power_law(currents, vdd=VDD, what="drive"):
    """Threshold (V) and alpha of I = K (Vgs - Vt)^alpha through the currents at DRIVES."""
    high, middle, low = (percent / 100 * vdd for percent in DRIVES)
    first, second, third = currents
    if not first > second > third > 0:
        raise HandError(f"{what}: currents {', '.join(f'{current:.4g}' for current in currents)} A "
                        f"do not fall with the drive")
    wanted = math.log(first / second) / math.log(second / third)

    def ratio(threshold):
        return (math.log((high - threshold) / (middle - threshold))
                / math.log((middle - threshold) / (low - threshold)))

    # ratio falls from its value at 0 V to 0 as the threshold nears the
    # lowest drive; a threshold outside that range is no enhancement device
    below, above = 0.0, low * (1 - 1e-9)
    if not ratio(above) < wanted < ratio(below):
        raise HandError(f"{what}: currents {', '.join(f'{current:.4g}' for current in currents)} A "
                        f"fit no threshold between 0 and {low:g} V")
    for _ in range(100):
        threshold = (below + above) / 2
        if ratio(threshold) > wanted:
            below = threshold
        else:
            above = threshold
    threshold = (below + above) / 2
    alpha     = math.log(first / second) / math.log((high - threshold) / (middle - threshold))
    return threshold, alpha


def operating_point(folder=FOLDER):
    paths   = {"n1": "id_n", "p1": "id_p", "n2": "id2_n", "p2": "id2_p"}
    names   = [f"{stem}_{percent}" for stem in paths.values() for percent in DRIVES]
    names  += ["qg_n", "qg_p", "vgs_n", "vgs_p", "cj_n", "cj_p"]
    figures = run(DECK, folder, names)
    for name in names:
        if figures[name] <= 0:
            raise HandError(f"operating point: {name} = {figures[name]} is not positive")

    drive = {}
    for path, stem in paths.items():
        currents = [figures[f"{stem}_{percent}"] for percent in DRIVES]
        threshold, alpha = power_law(currents, what=f"operating point {stem}")
        drive[path] = {"current": currents[0], "threshold": threshold, "alpha": alpha}
    return {
        "drive":    drive,
        "gate":     {kind: figures[f"qg_{kind}"] / figures[f"vgs_{kind}"] for kind in "np"},
        "junction": {kind: figures[f"cj_{kind}"] for kind in "np"},
    }


# ---------------------------------------------------------------
# estimate
# ---------------------------------------------------------------

def node_capacitance(node, capacitors, devices, devices_op):
    # Gate charge over Vgs and the junction at full reverse bias stand in
    # for their averages over the swing; gates scale by width, junctions
    # by drain area.
    total = wiring(capacitors, node)
    for device in devices:
        kind = device["type"]
        if device["gate"].lower() == node.lower():
            total += devices_op["gate"][kind] * device["w"] / OP_WIDTH[kind]
        for side, area in (("drain", "ad"), ("source", "as")):
            if device[side].lower() == node.lower():
                total += devices_op["junction"][kind] * device[area] / OP_AREA[kind]
    return total


def estimate(slew_ns, load_pf, devices_op, netlist=EXTRACTED, vdd=VDD):
    """Delay (ns) of both A edges and the energy (pJ) of a Y rise plus fall."""
    capacitors, devices = read_netlist(netlist)
    load    = load_pf * 1e-12
    nodes   = {node: node_capacitance(node, capacitors, devices, devices_op) for node in ("yb", "Y")}
    nodes["Y"] += load

    # Each stage follows Sakurai and Newton's alpha-power law for a ramp
    # input: C V / 2I from a step, plus (1/2 - (1 - vT) / (1 + alpha)) of
    # the full input ramp, with I, vT and alpha fitted to the stage's own
    # pull path, the two-high stack where there is one. The ramp term is
    # the time the input spends short of turning the path on, which is
    # large for the hvt stack on yb. The first stage sees the input ramp,
    # the next sees the node before it swung at that stage's current.
    delays = {}
    for edge, stages in STAGES.items():
        ramp  = slew_ns * 1e-9 / SLEW_SHARE
        total = 0.0
        for node, kind, series in stages:
            path   = devices_op["drive"][f"{kind}{series}"]
            swing  = nodes[node] * vdd / path["current"]
            share  = 0.5 - (1 - path["threshold"] / vdd) / (1 + path["alpha"])
            total += swing / 2 + share * ramp
            ramp   = swing
        delays[edge] = total * 1e9

    # each node inside the cell is charged once and emptied once per
    # rise and fall; the load's C * V^2 is not the cell's own
    energy = (nodes["yb"] + nodes["Y"] - load) * vdd ** 2 * 1e12

    return {
        "c_yb_fF":    nodes["yb"] * 1e15,
        "c_y_fF":     nodes["Y"] * 1e15,
        "rise_ns":    delays["rise"],
        "fall_ns":    delays["fall"],
        "energy_pJ":  energy,
    }


def in_band(ratio, band):
    low, high = band
    return low <= ratio <= high


# ---------------------------------------------------------------
# against the Liberty
# ---------------------------------------------------------------

def liberty_point(lib, at=POINT):
    library = libread.read_liberty(lib)
    energy  = libread.energy_scale(library)

    def single(found, what):
        if len(found) != 1:
            raise HandError(f"{Path(lib).name}: {len(found)} tables of {what} at {at}, not one")
        return found[0][0]

    # A edges with B enabling
    figures = {
        "cell_rise_ns": single(libread.arc_value(library, CELL, "Y", "A", "cell_rise", "B", at), "cell_rise"),
        "cell_fall_ns": single(libread.arc_value(library, CELL, "Y", "A", "cell_fall", "!B", at), "cell_fall"),
    }
    power = [single(libread.lookup(library, CELL, "Y", "A", kind, "internal_power", at=at), kind) * energy
             for kind in ("rise_power", "fall_power")]
    figures["energy_pJ"] = sum(power)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.hand",
                                     description="Hand estimate of ump_c2_1 against its typical Liberty.")
    parser.add_argument("--lib", type=Path, default=TYPICAL)
    args = parser.parse_args(argv)

    try:
        liberty  = liberty_point(args.lib)
        devices  = operating_point()
        guess    = estimate(*POINT, devices)
    except (HandError, SpiceError, libread.LibertyReadError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1

    print(f"point: {POINT[0]} ns, {POINT[1] * 1000:g} fF; C(yb) {guess['c_yb_fF']:.2f} fF, C(Y) {guess['c_y_fF']:.2f} fF")
    for path, figures in devices["drive"].items():
        print(f"{path}: {figures['current'] * 1e6:6.1f} uA, vT {figures['threshold']:.3f} V, alpha {figures['alpha']:.2f}")
    rows = [
        ("A->Y rise (ps)",       guess["rise_ns"] * 1e3,   liberty["cell_rise_ns"] * 1e3),
        ("A->Y fall (ps)",       guess["fall_ns"] * 1e3,   liberty["cell_fall_ns"] * 1e3),
        ("Y rise + fall (fJ)",   guess["energy_pJ"] * 1e3, liberty["energy_pJ"] * 1e3),
    ]
    print(f"{'':<22}{'hand':>10}{'Liberty':>10}{'ratio':>8}")
    for label, hand, table in rows:
        print(f"{label:<22}{hand:>10.1f}{table:>10.1f}{hand / table:>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
