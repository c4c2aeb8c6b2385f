# ---------------------------------------------------------------
# protocol.py : HSC protocol model, request orders, block wiring
# ---------------------------------------------------------------

import argparse
import json
import sys
from collections import deque
from dataclasses import dataclass
from itertools import product
from pathlib import Path


class ProtocolError(Exception):
    pass


# ---------------------------------------------------------------
# signals and circuits
# ---------------------------------------------------------------

FAST, SLOW = "fast", "slow"


@dataclass(frozen=True)
class Signal:
    name: str
    speed: str
    next: object            # function of the state (a dict) giving 0 or 1


class Circuit:
    """Boolean signals that move one at a time.

    A fast signal is a node inside an HSC. Slow signals (delays, joins,
    the mutex, the producer and the consumer) move only while no fast
    signal is excited, which is the settled-HSC assumption.
    """

    def __init__(self, name, signals, constants=None, watch=()):
        self.name      = name
        self.signals   = list(signals)
        self.names     = [signal.name for signal in self.signals]
        self.constants = dict(constants or {})
        self.watch     = tuple(watch)
        if len(set(self.names)) != len(self.names):
            raise ProtocolError(f"{name}: a signal is given twice")

    def values(self, state):
        return {**self.constants, **dict(zip(self.names, state))}

    def wanting(self, state):
        # every signal whose next value differs, whatever its speed
        values = self.values(state)
        return [index for index, signal in enumerate(self.signals) if signal.next(values) != state[index]]

    def excited(self, state):
        found = self.wanting(state)
        fast = [index for index in found if self.signals[index].speed == FAST]
        return fast or found

    def fire(self, state, index):
        return state[:index] + (1 - state[index],) + state[index + 1:]

    def code(self, state):
        return "".join(str(value) for value in state)

    def text(self, state):
        return " ".join(f"{name}={value}" for name, value in zip(self.names, state))


def explore(circuit, starts, limit=200_000):
    """Every state reachable from starts, with the moves between them."""
    seen, edges, queue = set(starts), {}, deque(starts)
    while queue:
        state = queue.popleft()
        edges[state] = []
        for index in circuit.excited(state):
            after = circuit.fire(state, index)
            edges[state].append((index, after))
            if after not in seen:
                if len(seen) >= limit:
                    raise ProtocolError(f"{circuit.name}: more than {limit} states, the model does not close")
                seen.add(after)
                queue.append(after)
    return edges


def disabled(circuit, edges):
    """Moves that another move takes away before they happen."""
    # A slow signal held back by a fast one is waiting, not disabled.
    found = []
    for state, moves in edges.items():
        wanting = circuit.wanting(state)
        for index, after in moves:
            still = circuit.wanting(after)
            for other in wanting:
                if other != index and other not in still:
                    found.append((state, other, index))
    return found


def dead(edges):
    return [state for state, moves in edges.items() if not moves]


def settle(circuit, state):
    """Stable states that every order of moves from state can end in."""
    edges = explore(circuit, [state])
    if cycles(edges):
        raise ProtocolError(f"{circuit.name}: {circuit.text(state)} does not settle")
    return sorted(dead(edges))


def cycles(edges):
    # a cycle in the move graph, found by depth-first colouring
    colour = {}
    for root in edges:
        if root in colour:
            continue
        stack = [(root, iter(edges[root]))]
        colour[root] = 1
        while stack:
            state, moves = stack[-1]
            for _, after in moves:
                if colour.get(after) == 1:
                    return True
                if after not in colour:
                    colour[after] = 1
                    stack.append((after, iter(edges[after])))
                    break
            else:
                colour[state] = 2
                stack.pop()
    return False


# ---------------------------------------------------------------
# the HSC
# ---------------------------------------------------------------

def hsc_signals(suffix, wreq, rreq):
    """F, W and R of one HSC, with WACK = W and RACK = !R."""
    f, w, r = (name + suffix for name in "FWR")

    def next_f(s):
        fire = wreq(s) & rreq(s) & (1 - s[w]) & (1 - s[r])
        seen = (s[w] | (1 - wreq(s))) & (s[r] | (1 - rreq(s)))
        return fire | (s[f] & (1 - seen))

    return [
        Signal(f, FAST, next_f),
        Signal(w, FAST, lambda s: wreq(s) & (s[w] | s[f])),
        Signal(r, FAST, lambda s: rreq(s) & (s[r] | s[f])),
    ]


def two_node_signals(wreq, rreq):
    # WACK and RACK as the only state, set together on a firing
    return [
        Signal("W", FAST, lambda s: wreq(s) & (s["W"] | (rreq(s) & (1 - s["R"])))),
        Signal("R", FAST, lambda s: rreq(s) & (s["R"] | (wreq(s) & (1 - s["W"])))),
    ]


def pin(name):
    return lambda s: s[name]


def cell(kind="three"):
    """One HSC with a four-phase producer and consumer at its pins.

    The producer raises WREQ while WACK is low and lowers it while WACK
    is high; the consumer raises RREQ while RACK is high and lowers it
    while RACK is low. Either may wait, so every legal order is taken.
    """
    core = hsc_signals("", pin("WREQ"), pin("RREQ")) if kind == "three" else two_node_signals(pin("WREQ"), pin("RREQ"))
    environment = [
        Signal("WREQ", SLOW, lambda s: 1 - s["W"]),
        Signal("RREQ", SLOW, lambda s: 1 - s["R"]),
    ]
    return Circuit(f"hsc-{kind}", environment + core)


def acks(values):
    return values["W"], 1 - values["R"]


# ---------------------------------------------------------------
# protocol phases, independent of the circuit
# ---------------------------------------------------------------

def phases(circuit, edges, start):
    """Follow the four-phase protocol beside the circuit.

    The phase is (WREQ, RREQ, WACK, RACK, moves owed). A firing is owed
    once both requests wait for it; a return is owed once its request
    falls. Returns the phases seen at each circuit state and the
    faults: an acknowledge that moves unowed, or a settled state that
    still owes one.
    """
    def owe(before, values):
        wreq, rreq = values["WREQ"], values["RREQ"]
        wack, rack = acks(values)
        owed = set(before)
        writing = wreq and not wack and "WACK+" not in owed
        reading = rreq and rack and "RACK-" not in owed
        if writing and reading:
            owed |= {"WACK+", "RACK-"}
        if not wreq and wack:
            owed.add("WACK-")
        if not rreq and not rack:
            owed.add("RACK+")
        return frozenset(owed)

    first = owe(frozenset(), circuit.values(start))
    seen, faults, queue = {(start, first)}, [], deque([(start, first)])
    while queue:
        state, owed = queue.popleft()
        values = circuit.values(state)
        moves = edges[state]
        if not moves or all(circuit.signals[index].speed == SLOW for index, _ in moves):
            if owed:
                faults.append(f"{circuit.text(state)} settles owing {', '.join(sorted(owed))}")
                continue
        for index, after in moves:
            before = acks(values)
            now = acks(circuit.values(after))
            left = set(owed)
            for word, old, new in (("WACK", before[0], now[0]), ("RACK", before[1], now[1])):
                if old != new:
                    move = f"{word}{'+' if new else '-'}"
                    if move not in left:
                        faults.append(f"{circuit.text(state)}: {move} is not owed")
                    left.discard(move)
            step = (after, owe(frozenset(left), circuit.values(after)))
            if step not in seen:
                seen.add(step)
                queue.append(step)

    found = {}
    for state, owed in seen:
        found.setdefault(state, set()).add(owed)
    return found, faults


# ---------------------------------------------------------------
# the whole check of one HSC model
# ---------------------------------------------------------------

RESET = {"WREQ": 0, "RREQ": 0, "F": 0, "W": 0, "R": 0}


def start_of(circuit, levels):
    return tuple(levels[name] for name in circuit.names)


def check_cell(kind="three", coded=None):
    """Explore one HSC from reset. coded names the signals of the state
    code, all of them unless given."""
    circuit = cell(kind)
    start = start_of(circuit, {name: 0 for name in circuit.names})
    edges = explore(circuit, [start])
    seen, faults = phases(circuit, edges, start)

    # phases that one code stands for
    coded = coded or circuit.names
    by_code = {}
    for state, owed in seen.items():
        values = circuit.values(state)
        by_code.setdefault(tuple(values[name] for name in coded), set()).update(owed)
    shared = {code: owed for code, owed in by_code.items() if len(owed) > 1}
    return {
        "circuit":  circuit,
        "states":   len(edges),
        "edges":    edges,
        "disabled": disabled(circuit, edges),
        "faults":   faults,
        "shared":   shared,
    }


def blocked_case(values):
    # both requests high, nothing owed, one keeper still set
    if values["WREQ"] and values["RREQ"] and not values.get("F", 0):
        if values["W"] and not values["R"]:
            return "write"
        if values["R"] and not values["W"]:
            return "read"
    return None


# ---------------------------------------------------------------
# power-up
# ---------------------------------------------------------------

def power_up():
    """Settle each of the 32 codes of (WREQ RREQ F W R) with its requests
    held, then with both requests low."""
    names = ("WREQ", "RREQ", "F", "W", "R")
    rows = []
    for levels in product((0, 1), repeat=5):
        values = dict(zip(names, levels))
        held = Circuit("power-up", hsc_signals("", pin("WREQ"), pin("RREQ")),
                       constants={"WREQ": values["WREQ"], "RREQ": values["RREQ"]})
        ends = settle(held, (values["F"], values["W"], values["R"]))
        cleared = Circuit("reset", hsc_signals("", pin("WREQ"), pin("RREQ")), constants={"WREQ": 0, "RREQ": 0})
        resets = {end for start in ends for end in settle(cleared, start)}
        rows.append({"start": values, "ends": ends, "after_reset": sorted(resets)})
    return rows


# ---------------------------------------------------------------
# the block's two stages
# ---------------------------------------------------------------

def block(wiring="pipeline", rst_n=1):
    """Stage 1 and stage 2 in the reference wiring, or closed into a ring.

    Stage 2's WREQ is the join of the launch (stage 1's delayed RACK,
    gated by reset) and the mutex's decision, and stage 1's RREQ is
    stage 2's WACK. In the pipeline a producer drives stage 1's write
    side and a consumer stage 2's read side. In the ring stage 1's WREQ
    is stage 2's delayed RACK and stage 2's RREQ is stage 1's WACK.
    Every request and the launch are held low while rst_n is low.
    """
    def gated(name):
        return lambda s: s[name] & s["rst_n"]

    def launch(s):
        return s["D1"] & s["rst_n"]

    def join(s):
        a, b = launch(s), s["DEC"]
        return (a & b) | (s["J"] & (a | b))

    if wiring == "pipeline":
        wreq1, rreq2 = gated("P"), gated("C")
        ports = [Signal("P", SLOW, lambda s: 1 - s["W1"]),
                 Signal("C", SLOW, lambda s: s["D2"])]
    elif wiring == "ring":
        wreq1, rreq2 = gated("D2"), gated("W1")
        ports = []
    else:
        raise ProtocolError(f"wiring {wiring} is neither pipeline nor ring")

    signals = ports + hsc_signals("1", wreq1, gated("W2")) + hsc_signals("2", gated("J"), rreq2) + [
        Signal("D1",  SLOW, lambda s: 1 - s["R1"]),
        Signal("D2",  SLOW, lambda s: 1 - s["R2"]),
        Signal("DEC", SLOW, launch),
        Signal("J",   SLOW, join),
    ]
    return Circuit(f"block-{wiring}", signals, constants={"rst_n": rst_n})


EVENTS = (("DEC", "race"), ("F2", "stage 2"), ("F1", "stage 1"))


def reset_states(wiring):
    """Settled states under reset, from every power-up state."""
    held = block(wiring, rst_n=0)
    found = set()
    for levels in product((0, 1), repeat=len(held.names)):
        found.update(settle(held, levels))
    return sorted(found)


def check_block(wiring="pipeline"):
    """Run the two stages from reset in every order the moves allow.

    The events (the mutex's decision, stage 2's firing, stage 1's
    firing) must come round in the order race, stage 2, stage 1.
    """
    starts = reset_states(wiring)
    circuit = block(wiring)
    edges = explore(circuit, starts)
    watched = [(circuit.names.index(name), word) for name, word in EVENTS]

    # events along every path, as (state, next event expected)
    seen, faults, queue = set(), [], deque()
    for start in starts:
        seen.add((start, 0))
        queue.append((start, 0))
    while queue:
        state, expected = queue.popleft()
        for index, after in edges[state]:
            step = expected
            for watch, word in watched:
                if index == watch and after[index] == 1:
                    if watched[expected][1] != word:
                        faults.append(f"{word} came when {watched[expected][1]} was due, at {circuit.text(state)}")
                    step = (expected + 1) % len(watched)
            if (after, step) not in seen:
                seen.add((after, step))
                queue.append((after, step))

    # every state can still reach a firing of stage 1
    firing = circuit.names.index("F1")
    reach = {state for state, moves in edges.items()
             if any(index == firing and after[index] == 1 for index, after in moves)}
    changed = True
    while changed:
        changed = False
        for state, moves in edges.items():
            if state not in reach and any(after in reach for _, after in moves):
                reach.add(state)
                changed = True

    return {
        "circuit":  circuit,
        "starts":   starts,
        "states":   len(edges),
        "dead":     dead(edges),
        "cyclic":   cycles(edges),
        "stuck":    [state for state in edges if state not in reach],
        "disabled": disabled(circuit, edges),
        "faults":   faults,
    }


# ---------------------------------------------------------------
# legal request orders
# ---------------------------------------------------------------

def orders(firings=2):
    """Every order of request edges from reset back to reset with at most
    the given number of firings, applied to a settled HSC.

    Each move carries the settled WACK and RACK after it. Together the
    orders take every request edge of every settled state.
    """
    circuit = cell("three")
    held = {}

    def settled(levels):
        # the HSC alone, its requests held
        key = tuple(sorted(levels.items()))
        if key not in held:
            core = Circuit("settle", hsc_signals("", pin("WREQ"), pin("RREQ")),
                           constants={"WREQ": levels["WREQ"], "RREQ": levels["RREQ"]})
            ends = settle(core, (levels["F"], levels["W"], levels["R"]))
            if len(ends) != 1:
                raise ProtocolError(f"{levels} settles in {len(ends)} ways")
            held[key] = {**levels, **dict(zip(("F", "W", "R"), ends[0]))}
        return held[key]

    found = []

    def walk(levels, moves, fired):
        wack, rack = acks(levels)
        allowed = []
        if levels["WREQ"] != 1 - wack:
            allowed.append(("WREQ", 1 - wack))
        if levels["RREQ"] != rack:
            allowed.append(("RREQ", rack))
        for name, level in allowed:
            after = settled({**levels, name: level})
            # a keeper set counts as a firing, so a faulty model that sets
            # one keeper alone still runs out of firings
            count = fired + bool((after["W"] and not levels["W"]) or (after["R"] and not levels["R"]))
            if count > firings:
                continue
            wack_after, rack_after = acks(after)
            move = {"pin": name, "level": level, "WACK": wack_after, "RACK": rack_after,
                    "blocked": blocked_case(after)}
            if after == RESET:
                found.append(moves + [move])
            else:
                walk(after, moves + [move], count)

    walk(dict(RESET), [], 0)
    return [{"name": f"order{number:02d}", "moves": moves,
             "blocked": sorted({move["blocked"] for move in moves if move["blocked"]})}
            for number, moves in enumerate(found, start=1)]


def taken_edges(order_list):
    """Request edges taken from each settled state, over all orders."""
    taken = set()
    for order in order_list:
        levels = dict(RESET)
        for move in order["moves"]:
            taken.add((tuple(levels[name] for name in ("WREQ", "RREQ", "F", "W", "R")), move["pin"], move["level"]))
            levels[move["pin"]] = move["level"]
            levels.update(F=0, W=move["WACK"], R=1 - move["RACK"])
    return taken


def request_edges():
    """Request edges that the producer and consumer may take from each
    settled state of the cell model."""
    circuit = cell("three")
    edges = explore(circuit, [start_of(circuit, {name: 0 for name in circuit.names})])
    found = set()
    for state, moves in edges.items():
        if all(circuit.signals[index].speed == SLOW for index, _ in moves):
            values = circuit.values(state)
            for index, after in moves:
                found.add((tuple(values[name] for name in ("WREQ", "RREQ", "F", "W", "R")),
                           circuit.names[index], after[index]))
    return found


# ---------------------------------------------------------------
# stimulus of the orders
# ---------------------------------------------------------------

def stimulus(order_list, step, slew, vdd, start=None):
    """Piecewise-linear WREQ and RREQ for the orders run back to back.

    Each request edge is a ramp of length slew, one every step, from
    reset. Every move is sampled just before the next one, when the HSC
    has had a whole step to settle. Returns the PWL points of each pin
    and the samples (time, order, move index, WACK, RACK).
    """
    if step <= slew:
        raise ProtocolError(f"step {step} is not longer than the ramp {slew}")
    time = start if start is not None else step
    points = {"WREQ": [(0.0, 0.0)], "RREQ": [(0.0, 0.0)]}
    levels = {"WREQ": 0, "RREQ": 0}
    samples = []
    for order in order_list:
        for number, move in enumerate(order["moves"]):
            name, level = move["pin"], move["level"]
            if levels[name] == level:
                raise ProtocolError(f"{order['name']} move {number}: {name} is already {level}")
            points[name] += [(time, levels[name] * vdd), (time + slew, level * vdd)]
            levels[name] = level
            samples.append((time + step - slew, order["name"], number, move["WACK"], move["RACK"]))
            time += step
    return points, samples, time


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def report():
    lines = []
    three = check_cell("three")
    lines.append(f"three-node HSC: {three['states']} states, {len(three['disabled'])} disabled moves, "
                 f"{len(three['faults'])} protocol faults, {len(three['shared'])} shared codes")
    two = check_cell("two")
    lines.append(f"two-node HSC: {two['states']} states, {len(two['disabled'])} disabled moves, "
                 f"{len(two['faults'])} protocol faults")
    for state, other, index in two["disabled"]:
        circuit = two["circuit"]
        lines.append(f"  at {circuit.text(state)}: {circuit.names[index]} takes away {circuit.names[other]}")

    rows = power_up()
    bad = [row for row in rows if row["after_reset"] != [(0, 0, 0)]]
    lines.append(f"power-up: {len(rows)} codes, {len(bad)} not cleared by holding both requests low")
    for wreq, rreq in ((0, 1), (1, 0), (1, 1)):
        ends = [row for row in rows if (row["start"]["WREQ"], row["start"]["RREQ"]) == (wreq, rreq)]
        set_ = sum(1 for row in ends if any(end != (0, 0, 0) for end in row["ends"]))
        lines.append(f"  WREQ={wreq} RREQ={rreq}: {set_} of {len(ends)} codes end with a keeper set")

    for wiring in ("pipeline", "ring"):
        found = check_block(wiring)
        verdict = "deadlocks" if found["dead"] and not found["cyclic"] else "live" if not found["dead"] else "mixed"
        lines.append(f"block {wiring}: {found['states']} states, {verdict}, {len(found['dead'])} dead states, "
                     f"{len(found['disabled'])} disabled moves, {len(found['faults'])} order faults")

    found = orders()
    cases = sorted({case for order in found for case in order["blocked"]})
    lines.append(f"orders: {len(found)}, blocked cases {', '.join(cases)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umpirecells.protocol",
                                     description="Check the HSC protocol model and write its request orders.")
    parser.add_argument("--orders", type=Path, help="write the legal request orders here (JSON)")
    args = parser.parse_args(argv)
    try:
        print(report())
        if args.orders:
            args.orders.parent.mkdir(parents=True, exist_ok=True)
            args.orders.write_text(json.dumps({"generator": "umpirecells.protocol", "orders": orders()}, indent=1) + "\n")
            print(f"protocol: orders -> {args.orders}")
    except ProtocolError as error:
        print(f"protocol: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
