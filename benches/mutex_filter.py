# ---------------------------------------------------------------
# mutex_filter.py : ump_mutex_1 filter margin over the latch split
# ---------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import command, spice
from benches.spice import SpiceError

CELL    = "ump_mutex_1"
LATCH   = ("L1", "L2")
FOLDER  = ROOT / "build" / "mutex_filter"

# a grant counts as raised at this share of the supply, the
# specification's glitch limit
RAISED  = 0.10

# the lowest supply that the filter is sized for
LOW_VDD = 0.60

# sweep step of the latch split, share of the supply
STEP    = 0.0005


class BenchError(Exception):
    pass


# ---------------------------------------------------------------
# cell with its latch nodes as ports
# ---------------------------------------------------------------

def exposed(netlist, cell=CELL, nodes=LATCH):
    """The cell's subcircuit from netlist, renamed with the latch nodes added to its ports."""
    lines = Path(netlist).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    body, inside, ports = [], False, None
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
            continue
        if inside and words and words[0].lower() == ".ends":
            break
        if inside:
            body.append(line)
    else:
        raise BenchError(f"{netlist}: no complete subcircuit {cell}")

    # Magic may write an inner net in lower case
    found = {}
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        for word in words[1:]:
            for node in nodes:
                if word.lower() == node.lower():
                    found.setdefault(node, set()).add(word)
    for node in nodes:
        if node not in found:
            raise BenchError(f"{netlist}: {cell} has no net {node}")
        if len(found[node]) > 1:
            raise BenchError(f"{netlist}: {cell} spells net {node} as {', '.join(sorted(found[node]))}")

    names = [found[node].pop() for node in nodes]
    header = f".subckt {cell}_split {' '.join(ports)} {' '.join(names)}"
    return "\n".join([header, *body, ".ends"]) + "\n", ports


# ---------------------------------------------------------------
# decks
# ---------------------------------------------------------------

# pin nets of the split cell, both requests high
WIRING = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "R1": "vpwr", "R2": "vpwr"}


def instance(name, ports, grants, latch):
    missing = [port for port in ports if port not in WIRING and port not in ("G1", "G2")]
    if missing:
        raise BenchError(f"{CELL} has ports {', '.join(missing)} that the bench does not drive")
    nets = [WIRING.get(port) or grants[port] for port in ports]
    return f"X{name} {' '.join(nets)} {' '.join(latch)} {CELL}_split"


def balance_deck(header, cell_text, ports, vdd, corner):
    """The latch nodes tied together, so the cell sits at its balanced point."""
    lines = [
        f"* {CELL}, balanced latch, {corner}",
        f'.include "{header}"',
        "",
        cell_text,
        ".param supply = {vdd}",
        "Vdd vpwr 0 {supply}",
        instance("tie", ports, {"G1": "g1", "G2": "g2"}, ("m", "m")),
        "",
        ".control",
    ]
    wanted = []
    for name, supply in (("high", vdd), ("low", LOW_VDD)):
        lines += [
            f"alterparam supply = {supply:g}",
            "reset",
            "op",
            f"let vm_{name} = v(m)",
            f"let tie_{name} = max(v(g1), v(g2))",
            f"print vm_{name} tie_{name}",
        ]
        wanted += [f"vm_{name}", f"tie_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", wanted


def split_deck(header, cell_text, ports, vdd, corner, middles):
    """From the balanced point, L1 swept down and L2 up by as much."""
    lines = [
        f"* {CELL}, latch split sweep, {corner}",
        f'.include "{header}"',
        "",
        cell_text,
        ".param supply = {vdd}",
        "Vdd vpwr 0 {supply}",
        instance("dut", ports, {"G1": "g1", "G2": "g2"}, ("l1", "l2")),
        "Vmid vmid 0 0",
        "Vl1  l1   0 0",
        "Bl2  l2   0 v = 2 * v(vmid) - v(l1)",
        "",
        ".control",
    ]
    wanted = []
    for name, supply in (("high", vdd), ("low", LOW_VDD)):
        middle = middles[name]
        bottom = middle - supply / 2
        lines += [
            f"alterparam supply = {supply:g}",
            "reset",
            f"alter Vmid dc = {middle:.6g}",
            f"dc Vl1 {middle:.6g} {bottom:.6g} {-STEP * supply:.6g}",
            f"let split_{name} = v(l2) - v(l1)",
            f"meas dc raise_{name} find split_{name} when v(g1)={RAISED * supply:.6g} rise=1",
            f"meas dc other_{name} max v(g2)",
            f"let end_{name} = v(g1)[length(v(g1)) - 1]",
            f"print end_{name}",
        ]
        wanted += [f"raise_{name}", f"other_{name}", f"end_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", wanted


# ---------------------------------------------------------------
# run and judge
# ---------------------------------------------------------------

def judge(figures, vdd):
    result = {}
    for name, supply in (("high", vdd), ("low", LOW_VDD)):
        middle, tie = figures[f"vm_{name}"], figures[f"tie_{name}"]
        if not 0 < middle < supply:
            raise BenchError(f"balanced latch at {middle:g} V, outside the {supply:g} V supply")
        if figures[f"end_{name}"] < (1 - RAISED) * supply:
            raise BenchError(f"G1 reaches only {figures[f'end_{name}']:g} V with the latch split by half "
                             f"the {supply:g} V supply, so the filter never opens")
        result[name] = {
            "supply":    supply,
            "middle":    middle,
            "split_pct": 100 * figures[f"raise_{name}"] / supply,
            "tie_pct":   100 * tie / supply,
            "other_pct": 100 * figures[f"other_{name}"] / supply,
        }
    return result


def run(header, netlist, vdd, folder, corner="by_hand"):
    header, netlist = command.inputs(header, netlist, vdd, BenchError)

    cell_text, ports = exposed(netlist)
    text, wanted = balance_deck(header, cell_text, ports, vdd, corner)
    balanced = spice.run("mutex_balance.sp", Path(folder) / "balance", wanted, text=text)
    middles = {name: balanced[f"vm_{name}"] for name in ("high", "low")}
    text, wanted = split_deck(header, cell_text, ports, vdd, corner, middles)
    split = spice.run("mutex_split.sp", Path(folder) / "split", wanted, text=text)
    return judge({**balanced, **split}, vdd)


def report(result, corner, seconds):
    high, low = result["high"], result["low"]
    lines = [f"mutex_filter at {corner}: latch split at which G1 reaches {RAISED:.0%} of the supply, {seconds:.1f} s"]
    for part in (high, low):
        lines.append(f"{part['supply']:g} V: balanced at {part['middle']:.4f} V, grants {part['tie_pct']:.4f}% "
                     f"there, G1 raised at a split of {part['split_pct']:.2f}% of the supply, G2 at most "
                     f"{part['other_pct']:.4f}% on the way")
    lines += [
        f"split_pct = {high['split_pct']:.3f}",
        f"split_low_pct = {low['split_pct']:.3f}",
        f"tie_pct = {max(high['tie_pct'], low['tie_pct']):.4f}",
        f"other_pct = {max(high['other_pct'], low['other_pct']):.4f}",
    ]
    return "\n".join(lines)


def main(argv=None):
    return command.main("mutex_filter", f"{CELL} filter margin at the corner's supply and at {LOW_VDD:g} V.",
                        CELL, run, report, (BenchError, SpiceError), FOLDER, argv)


if __name__ == "__main__":
    sys.exit(main())
