# ---------------------------------------------------------------
# hsc_protocol.py : ump_hsc_1 request orders and keeper restores
# ---------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import command, spice
from benches.spice import SpiceError
from umpirecells import protocol
from umpirecells.characterise import LOADS_PF
from umpirecells.protocol import ProtocolError

CELL   = "ump_hsc_1"
PORTS  = ("WREQ", "RREQ", "VGND", "VNB", "VPB", "VPWR", "WACK", "RACK")
FOLDER = ROOT / "build" / "hsc_protocol"
RAIL   = 0.10


class BenchError(Exception):
    pass


# ---------------------------------------------------------------
# step sizing, shared with the schematic test
# ---------------------------------------------------------------

# A firing is the slowest move. Its longest path runs about seven
# stages, from the request through the firing node and the read keeper
# to RACK and back to clear the firing node, and the write side (Wb,
# WACK, Wbb) runs beside it. Each supply's stage budget lies a
# fifth to a half above the cell's slowest stage there, about 0.10 ns
# at tt 1.8 V, 0.17 ns at ss 1.6 V and 0.25 us at tt 0.6 V. At 0.6 V
# the ss corner at 100 C is faster (0.10 us), because the hot
# subthreshold current is larger. A move settles within seven stages
# with 10 fF on each acknowledge, edges come four firings (28 stages)
# apart, and each ramp takes two stages, as from a driving gate.
STAGES  = 7
FIRINGS = 4
RAMP    = 2

# The bench doubles that step. With the largest Liberty load, an
# acknowledge takes up to 20 stage budgets (3.0 ns at tt 1.8 V, 4.3 ns
# at ss 1.6 V, on the schematic) to come within 10% of its rail, and
# one step leaves 25 from the middle of the ramp to the sample.
LOADED_STEPS = 2

# supply   stage budget (s)   step
STAGE = {
    1.80:  0.15e-9,         # 4.2 ns
    1.60:  0.25e-9,         # 7.0 ns
    0.60:  0.30e-6,         # 8.4 us
}


def timing(vdd):
    found = [stage for supply, stage in STAGE.items() if abs(supply - vdd) < 1e-6]
    if not found:
        raise BenchError(f"no stage budget for a {vdd:g} V supply (have {', '.join(f'{v:g}' for v in STAGE)})")
    stage = found[0]
    return {"stage": stage, "step": FIRINGS * STAGES * stage, "slew": RAMP * stage, "budget": STAGES * stage}


# ---------------------------------------------------------------
# loads and the restore pulse
# ---------------------------------------------------------------

# Each instance carries the largest load of the Liberty tables on one
# acknowledge and 2 fF on the other, so that a faster acknowledge
# cannot disable a slower one unseen. The suffix names the loaded one.
LIGHT = 2e-15
HEAVY = LOADS_PF[-1] * 1e-12

# instance    heavy side
INSTANCES = {
    "xdut_r":  "RACK",
    "xdut_w":  "WACK",
}

# A held node is pulled 40% of the supply off its rail through a switch
# of 100 ohm, far below a keeper's tens of kilohm, so the node reaches
# its target. The switch stays closed for one stage budget, about one
# gate delay, as a glitch coupled from a neighbouring edge would last,
# and must leave the node within 2% of the supply of its target.
PULL         = 0.40
ON_OHMS      = 100.0
OFF_OHMS     = 1e15
SET_BAND     = 0.02
PULSE_STAGES = 1
EDGE         = 0.1          # switch edges, share of the stage budget

# A disturbed node must be back within 10% of its rail inside the
# cell's own firing time, measured in the same run on the lightly
# loaded acknowledges (request at mid-ramp to acknowledge at mid-supply,
# the slowest of the first firing on each request). The environment
# acts only on a settled cell, and the cell counts as settled a firing
# time after a request edge, so a node still off its rail by then would
# meet the next request unsettled. After each window the switch sets
# the node back on its rail, so that one state's miss does not carry
# into the next.
RESTORE_FIRINGS = 1


def on_rail(value, level, vdd):
    return abs(value - level * vdd) <= RAIL * vdd


# ---------------------------------------------------------------
# states that the keepers hold
# ---------------------------------------------------------------

KEY = ("WREQ", "RREQ", "F", "W", "R")

# the C-element's inner node and both keepers' nodes, labelled in the cell
HELD = ("F", "Wb", "Rb")

# their levels at reset, F, W and R low
RESET = {"F": 0, "Wb": 1, "Rb": 1}


def held_nodes(values):
    """Nodes that a keeper holds by feedback alone in a settled state,
    each with its rail."""
    p = values["WREQ"] & (1 - values["W"])
    q = values["RREQ"] & (1 - values["R"])
    found = []
    if p + q == 1:
        found.append(("F", values["F"]))
    if values["WREQ"]:
        found.append(("Wb", 1 - values["W"]))
    if values["RREQ"]:
        found.append(("Rb", 1 - values["R"]))
    return found


def held_states():
    """Settled states of the cell model that hold a node, as
    {(WREQ RREQ F W R): [(node, rail)]}."""
    circuit = protocol.cell("three")
    edges = protocol.explore(circuit, [protocol.start_of(circuit, {name: 0 for name in circuit.names})])
    found = {}
    for state, moves in edges.items():
        if any(circuit.signals[index].speed == protocol.FAST for index, _ in moves):
            continue
        values = circuit.values(state)
        nodes = held_nodes(values)
        if nodes:
            found[tuple(values[name] for name in KEY)] = nodes
    return dict(sorted(found.items()))


def state_text(state):
    return " ".join(f"{name}{value}" for name, value in zip(KEY, state))


def walk(order_list, states):
    """Orders, in turn, until every held state has been visited. Each
    move carries the settled state after it and, at its first visit,
    the nodes to disturb there."""
    left, moves = dict(states), []
    for order in order_list:
        if not left:
            break
        levels, taken, new = dict(protocol.RESET), [], False
        for move in order["moves"]:
            levels[move["pin"]] = move["level"]
            levels.update(F=0, W=move["WACK"], R=1 - move["RACK"])
            state = tuple(levels[name] for name in KEY)
            nodes = left.pop(state, [])
            new = new or bool(nodes)
            taken.append({**move, "order": order["name"], "state": state, "nodes": nodes})
        if new:
            moves += taken
    if left:
        raise BenchError(f"no order reaches {', '.join(state_text(state) for state in left)}")
    return moves


# ---------------------------------------------------------------
# plan of one run
# ---------------------------------------------------------------

def plan_of(vdd, order_list=None):
    """Stimulus and measures of one run: the orders, then the restore
    walk, with what the model expects of each measure."""
    order_list = protocol.orders() if order_list is None else order_list
    times = timing(vdd)
    times["step"] *= LOADED_STEPS
    step, slew, stage = times["step"], times["slew"], times["stage"]
    points, samples, end = protocol.stimulus(order_list, step, slew, vdd)

    # acknowledges before the first edge and after every move
    blocked = {(order["name"], number): move["blocked"]
               for order in order_list for number, move in enumerate(order["moves"])}
    checks = []
    first = order_list[0]["name"]
    for index, (at, order, number, wack, rack) in enumerate([(step - slew, first, -1, 0, 1)] + samples):
        for instance in INSTANCES:
            for pin, level in (("WACK", wack), ("RACK", rack)):
                checks.append({"name": f"{instance[-1]}_{pin.lower()}_{index}", "at": at, "node": f"{pin}_{instance}",
                               "level": level, "order": order, "move": number, "instance": instance, "pin": pin,
                               "blocked": blocked.get((order, number))})

    # the first firing on each request, on the lightly loaded acknowledges
    moves = [(order, number, move, order["moves"][number - 1] if number else {"WACK": 0, "RACK": 1})
             for order in order_list for number, move in enumerate(order["moves"])]
    firings, seen = [], set()
    for (at, *_), (order, number, move, last) in zip(samples, moves):
        fired = (last["WACK"], last["RACK"]) == (0, 1) and (move["WACK"], move["RACK"]) == (1, 0)
        if fired and move["pin"] not in seen:
            seen.add(move["pin"])
            edge = at - step + slew
            for instance, heavy in INSTANCES.items():
                pin = "RACK" if heavy == "WACK" else "WACK"
                firings.append({"name": f"fire_{move['pin'].lower()}_{instance[-1]}", "node": f"{pin}_{instance}",
                                "direction": "rise" if pin == "WACK" else "fall", "edge": edge,
                                "middle": edge + slew / 2, "where": f"{order['name']} move {number}"})
    if len(seen) != 2:
        raise BenchError(f"the orders fire on {len(seen)} of the two requests")

    # restore walk from reset, one slot for each held node
    pulse, flank = PULSE_STAGES * stage, EDGE * stage
    window = step
    levels = {"WREQ": 0, "RREQ": 0}
    controls = {node: [(0.0, 0.0)] for node in HELD}
    targets = {node: [(0.0, 0.0)] for node in HELD}
    cases, now = [], end
    for move in walk(order_list, held_states()):
        name, level = move["pin"], move["level"]
        points[name] += [(now, levels[name] * vdd), (now + slew, level * vdd)]
        levels[name] = level
        now += step
        for node, rail in move["nodes"]:
            target = rail * vdd + (-1 if rail else 1) * PULL * vdd
            release = now + pulse + flank / 2
            force = now + pulse + flank + window
            controls[node] += [(now, 0.0), (now + flank, 1.0), (now + pulse, 1.0), (now + pulse + flank, 0.0),
                               (force, 0.0), (force + flank, 1.0), (force + pulse, 1.0), (force + pulse + flank, 0.0)]
            targets[node] += [(now - flank, target), (now + pulse + flank, target),
                              (force - flank, rail * vdd), (force + pulse + flank, rail * vdd)]
            number = len(cases)
            case = {"state": move["state"], "node": node, "rail": rail, "target": target, "start": now,
                    "set": now + pulse, "release": release,
                    "end": force - flank, "measures": {}}
            for instance in INSTANCES:
                tag = f"{instance[-1]}_c{number}"
                case["measures"][instance] = {part: f"{tag}_{part}" for part in
                                              ("before", "wack", "rack", "set", "back", "end")}
            cases.append(case)
            now = force + pulse + flank + stage
        now += stage

    return {"points": points, "controls": controls, "targets": targets, "checks": checks, "firings": firings,
            "cases": cases, "end": now + step, "pulse": pulse, "window": window, **times}


# ---------------------------------------------------------------
# deck
# ---------------------------------------------------------------

def pwl(points):
    return "PWL(" + " ".join(f"{at:.6e} {level:.4g}" for at, level in points) + ")"


def node_of(instance, node):
    return f"{instance}.{node}".lower()


def deck(plan, vdd, header, netlist, corner):
    half = vdd / 2
    lines = [
        f"* {CELL}, legal request orders and keeper restores, {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* supplies and requests",
        f"Vpwr VPWR 0 {vdd:g}",
        f"Vpb  VPB  0 {vdd:g}",
        "Vgnd VGND 0 0",
        "Vnb  VNB  0 0",
        f"Vw   WREQ 0 {pwl(plan['points']['WREQ'])}",
        f"Vr   RREQ 0 {pwl(plan['points']['RREQ'])}",
        "",
        "* two instances, each with the largest load on one acknowledge",
    ]
    for instance, heavy in INSTANCES.items():
        wack, rack = (HEAVY, LIGHT) if heavy == "WACK" else (LIGHT, HEAVY)
        lines += [
            f"X{instance[1:]} {' '.join(f'{port}_{instance}' if port in ('WACK', 'RACK') else port for port in PORTS)} {CELL}",
            f"Cw_{instance} WACK_{instance} 0 {wack:.4e}",
            f"Cr_{instance} RACK_{instance} 0 {rack:.4e}",
        ]
    lines += ["", "* restore switches, one target and one control for each held node",
              f".model hsc_pull sw vt=0.5 vh=0 ron={ON_OHMS:g} roff={OFF_OHMS:g}"]
    for node in plan["controls"]:
        lines += [f"Vt_{node} T_{node} 0 {pwl(plan['targets'][node])}",
                  f"Vc_{node} C_{node} 0 {pwl(plan['controls'][node])}"]
        for instance in INSTANCES:
            lines.append(f"S_{node}_{instance} {node_of(instance, node)} T_{node} C_{node} 0 hsc_pull")

    nodes = []
    for instance in INSTANCES:
        nodes += [f"v(WACK_{instance})=0", f"v(RACK_{instance})={vdd:g}"]
        nodes += [f"v({node_of(instance, node)})={vdd * level:g}" for node, level in RESET.items()]
    lines += [
        "",
        f".nodeset {' '.join(nodes)}",
        f".tran {plan['slew'] / 5:.4e} {plan['end']:.6e} 0 {plan['slew'] / 5:.4e}",
        "",
        ".control",
        "run",
    ]
    for check in plan["checks"]:
        lines.append(f"meas tran {check['name']} find v({check['node']}) at={check['at']:.6e}")
    for firing in plan["firings"]:
        lines.append(f"meas tran {firing['name']} when v({firing['node']})={half:g} "
                     f"{firing['direction']}=1 td={firing['edge']:.6e}")
    for case in plan["cases"]:
        band = (1 - RAIL) * vdd if case["rail"] else RAIL * vdd
        direction = "rise" if case["rail"] else "fall"
        for instance, names in case["measures"].items():
            node = f"v({node_of(instance, case['node'])})"
            lines += [
                f"meas tran {names['before']} find {node} at={case['start']:.6e}",
                f"meas tran {names['wack']} find v(WACK_{instance}) at={case['start']:.6e}",
                f"meas tran {names['rack']} find v(RACK_{instance}) at={case['start']:.6e}",
                f"meas tran {names['set']} find {node} at={case['set']:.6e}",
                f"meas tran {names['back']} when {node}={band:g} {direction}=1 td={case['set']:.6e}",
                f"meas tran {names['end']} find {node} at={case['end']:.6e}",
            ]
    lines += [".endc", ".end"]

    wanted = [check["name"] for check in plan["checks"]] + [firing["name"] for firing in plan["firings"]]
    wanted += [name for case in plan["cases"] for names in case["measures"].values() for name in names.values()]
    return "\n".join(lines) + "\n", wanted


# ---------------------------------------------------------------
# judging
# ---------------------------------------------------------------

def reading(figures, name):
    if name not in figures:
        raise BenchError(f"no figure {name}")
    return figures[name]


def acknowledge_misses(plan, figures, vdd):
    """{order: [what differs]} for the orders whose acknowledges differ
    from the model in either instance."""
    found = {}
    for check in plan["checks"]:
        value = reading(figures, check["name"])
        if not on_rail(value, check["level"], vdd):
            where = "before its first move" if check["move"] < 0 else f"move {check['move']}"
            found.setdefault(check["order"], []).append(
                f"{where} {check['instance']} {check['pin']} {value:.3f} V, expected {check['level'] * vdd:.2f} V")
    return found


def blocked_cases(plan, figures):
    """Keeper-blocked cases whose moves were read in both instances."""
    cases = set()
    for check in plan["checks"]:
        if check["blocked"]:
            reading(figures, check["name"])
            cases.add(check["blocked"])
    return sorted(cases)


def worst(values):
    if not values:
        raise BenchError("no firing time to judge")
    return max(values)


def firing_time(plan, figures):
    found = worst([(reading(figures, firing["name"]) - firing["middle"], firing["name"]) for firing in plan["firings"]])
    if found[0] <= 0:
        raise BenchError(f"{found[1]} crosses before its request, {found[0]:.3e} s")
    return found[0]


def restore_misses(plan, figures, vdd, limit):
    """Every held node's return, as (state, node, {instance: seconds},
    [what failed]). Fails the run when a pulse did not set its node or
    the window is too short to judge."""
    if limit >= plan["window"]:
        raise BenchError(f"restore limit {limit:.3e} s is not inside the {plan['window']:.3e} s window")
    found = []
    for case in plan["cases"]:
        what, returns = [], {}
        acks = (case["state"][KEY.index("W")], 1 - case["state"][KEY.index("R")])
        for instance, names in case["measures"].items():
            label = f"{instance} {case['node']}"
            before, wack, rack = (reading(figures, names[part]) for part in ("before", "wack", "rack"))
            ready = True
            if not on_rail(before, case["rail"], vdd):
                what.append(f"{label} at {before:.3f} V before the pulse")
                ready = False
            if not (on_rail(wack, acks[0], vdd) and on_rail(rack, acks[1], vdd)):
                what.append(f"{instance} acknowledges {wack:.3f} V {rack:.3f} V before the pulse")
                ready = False

            # A node driven in a wrong state may resist the switch; that case has already missed.
            level = reading(figures, names["set"])
            if ready and abs(level - case["target"]) > SET_BAND * vdd:
                raise BenchError(f"the pulse left {label} at {level:.3f} V, target {case['target']:.3f} V, "
                                 f"in {state_text(case['state'])}")
            returns[instance] = reading(figures, names["back"]) - case["release"]
            if returns[instance] > limit:
                what.append(f"{label} back after {returns[instance] * 1e9:.3f} ns")
            after = reading(figures, names["end"])
            if not on_rail(after, case["rail"], vdd):
                what.append(f"{label} at {after:.3f} V at the end of the window")
        found.append((case["state"], case["node"], returns, what))
    return found


def judge(plan, figures, vdd):
    firing = firing_time(plan, figures)
    limit = RESTORE_FIRINGS * firing
    restores = restore_misses(plan, figures, vdd, limit)
    return {
        "misses":   acknowledge_misses(plan, figures, vdd),
        "blocked":  blocked_cases(plan, figures),
        "firing":   firing,
        "limit":    limit,
        "restores": restores,
        "restore_misses": sum(1 for *_, what in restores if what),
    }


# ---------------------------------------------------------------
# one run
# ---------------------------------------------------------------

def run(header, netlist, vdd, folder, corner="by_hand", order_list=None):
    header, netlist = command.inputs(header, netlist, vdd, BenchError)
    plan = plan_of(vdd, order_list)
    text, wanted = deck(plan, vdd, header, netlist, corner)
    figures = spice.run("hsc_protocol.sp", folder, wanted, text=text)
    return {"plan": plan, "figures": figures, "vdd": vdd, **judge(plan, figures, vdd)}


def report(result, corner, seconds):
    plan, vdd = result["plan"], result["vdd"]
    lines = [
        f"hsc_protocol at {corner}, {vdd:g} V: {len({check['order'] for check in plan['checks']})} orders, "
        f"{len(plan['cases'])} held nodes, {seconds:.1f} s",
        f"step {plan['step'] * 1e9:.2f} ns, firing {result['firing'] * 1e9:.3f} ns, restore limit "
        f"{result['limit'] * 1e9:.3f} ns, pulse {plan['pulse'] * 1e9:.3f} ns to {1 - PULL:.2f} or {PULL:.2f} "
        f"of the supply through {ON_OHMS:g} ohm",
        f"blocked cases run: {', '.join(result['blocked']) or 'none'}",
    ]
    for order, what in result["misses"].items():
        lines += [f"miss {order}: {line}" for line in what]
    for state, node, returns, what in result["restores"]:
        times = " ".join(f"{instance} {seconds * 1e9:.3f} ns" for instance, seconds in returns.items())
        lines.append(f"restore {'miss' if what else 'ok'} {state_text(state)} {node}: back in {times}")
        lines += [f"  {line}" for line in what]
    slowest = max(seconds for *_, returns, _ in result["restores"] for seconds in returns.values())
    lines += [
        f"firing_ps = {result['firing'] * 1e12:.2f}",
        f"restore_ps = {slowest * 1e12:.2f}",
        f"misses = {len(result['misses'])}",
        f"blocked_cases = {len(result['blocked'])}",
        f"restore_misses = {result['restore_misses']}",
    ]
    return "\n".join(lines)


def main(argv=None):
    return command.main("hsc_protocol", f"{CELL} through every legal request order, and each held node restored.",
                        CELL, run, report, (BenchError, SpiceError, ProtocolError), FOLDER, argv)


if __name__ == "__main__":
    sys.exit(main())
