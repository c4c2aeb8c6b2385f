# ---------------------------------------------------------------
# characterise.py : ngspice delay, slew, energy and leakage tables
# ---------------------------------------------------------------

import argparse
import fcntl
import importlib.util
import itertools
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import deque
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "umpirecells.limits.toml"
MODELS = "libs.tech/combined/sky130.lib.spice"

# kit grids of a drive-1 cell
SLEWS_NS = (0.01, 0.023, 0.0531, 0.1223, 0.282, 0.6502, 1.5)
LOADS_PF = (0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586)

# thresholds, shares of the swing
INPUT_MARK  = 0.5
OUTPUT_MARK = 0.5
SLEW_LOW    = 0.2
SLEW_HIGH   = 0.8
RAIL_BAND   = 0.1

# An output still 1% off its rail at the end of the window would leave
# energy out of the tables, so such a trial stops the run.
SETTLED_BAND = 0.01

# edges and waits
QUICK_NS         = 0.05
SETTLE_NS        = 2.0
SETTLE_NS_PER_PF = 100.0

# ngspice
OPTIONS    = "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 trtol=1"
STEP_SHARE = 0.02
HANG_S     = 3600

# The default gmin of 1e-12 S across each junction carries more current than
# the cell leaks, so the leakage operating points run at 1e-15.
LEAK_GMIN  = 1e-15

LEVELS = {"L": 0, "H": 1}


class CharacteriseError(Exception):
    pass


# ---------------------------------------------------------------
# cell description
# ---------------------------------------------------------------

def load_function(cell, root=ROOT):
    path = Path(root) / "cells" / cell / "function.py"
    if not path.is_file():
        raise CharacteriseError(f"{cell}: no description cells/{cell}/function.py")

    spec   = importlib.util.spec_from_file_location(f"function_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise CharacteriseError(f"{cell}: cells/{cell}/function.py does not load ({error})") from None

    keys = ("INPUTS", "STATES", "OUTPUTS", "SUPPLIES", "STATETABLE", "STABLE", "ARCS")
    missing = [key for key in keys if not hasattr(module, key)]
    if missing:
        raise CharacteriseError(f"{cell}: cells/{cell}/function.py has no {', '.join(missing)}")

    function = {key.lower(): getattr(module, key) for key in keys}
    function["extra_slews"] = list(getattr(module, "EXTRA_SLEWS", []))
    function["extra_loads"] = list(getattr(module, "EXTRA_LOADS", []))
    function["nodesets"] = dict(getattr(module, "NODESETS", {}))
    return Behaviour(cell, function)


def grid(kit, extra, what, cell):
    for value in extra:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CharacteriseError(f"{cell}: extra {what} point {value!r} is not a positive number")
    return sorted(set(kit) | {float(value) for value in extra})


# ---------------------------------------------------------------
# expressions of when
# ---------------------------------------------------------------

def truth(text, levels):
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]|\S", text)
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    def both():
        value = apart()
        while peek() in ("&", "*"):
            take()
            value &= apart()
        return value

    def apart():
        value = single()
        while peek() == "^":
            take()
            value ^= single()
        return value

    def single():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - single()
        if token == "(":
            value = either()
            if peek() != ")":
                raise CharacteriseError(f"when {text!r}: unbalanced parentheses")
            take()
        elif token in ("0", "1"):
            value = int(token)
        elif token and re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            if token not in levels:
                raise CharacteriseError(f"when {text!r}: {token} is no pin or state of the cell")
            value = levels[token]
        else:
            raise CharacteriseError(f"when {text!r}: cannot read {token!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    value = either()
    if at != len(tokens):
        raise CharacteriseError(f"when {text!r}: cannot read {tokens[at]!r}")
    return value


# ---------------------------------------------------------------
# behaviour from the statetable
# ---------------------------------------------------------------

class Behaviour:
    def __init__(self, cell, function):
        self.cell     = cell
        self.inputs   = list(function["inputs"])
        self.states   = list(function["states"])
        self.outputs  = dict(function["outputs"])
        self.supplies = dict(function["supplies"])
        self.table    = list(function["statetable"])
        self.arcs     = [dict(arc) for arc in function["arcs"]]
        self.slews    = grid(SLEWS_NS, function.get("extra_slews", []), "slew", cell)
        self.loads    = grid(LOADS_PF, function.get("extra_loads", []), "load", cell)
        self.rows     = [self._row(text) for text in self.table]
        self.names    = self.inputs + self.states
        self.nodesets = dict(function.get("nodesets", {}))

        for output, shown in self.outputs.items():
            if shown.lstrip("!") not in self.states:
                raise CharacteriseError(f"{cell}: output {output} shows {shown!r}, which is no state")
        self.stable = []
        for row in function["stable"]:
            if len(row) != len(self.names) or any(level not in (0, 1) for level in row):
                raise CharacteriseError(f"{cell}: stable state {row!r} is not one 0 or 1 for each of "
                                        f"{' '.join(self.names)}")
            self.stable.append(tuple(row))

        self.paths = self._explore()
        reached = sorted(self.paths)
        if reached != sorted(self.stable):
            raise CharacteriseError(f"{cell}: STABLE lists {self._list(sorted(self.stable))}, "
                                    f"the statetable reaches {self._list(reached)}")
        for arc in self.arcs:
            self._check_arc(arc)
        for net, text in self.nodesets.items():
            if not re.fullmatch(r"[A-Za-z_]\w*", net) or net in self.inputs or net in self.outputs:
                raise CharacteriseError(f"{cell}: nodeset {net!r} is no inner net of the cell")
            for state in self.stable:
                truth(text, self.levels(state))

    def inner_levels(self, state):
        """Level of each inner net with a nodeset, in a stable state."""
        return {net: truth(text, self.levels(state)) for net, text in self.nodesets.items()}

    def _list(self, states):
        return ", ".join("".join(map(str, state)) for state in states) or "none"

    def _row(self, text):
        parts = [part.split() for part in text.split(":")]
        if len(parts) != 3 or [len(part) for part in parts] != [len(self.inputs), len(self.states), len(self.states)]:
            raise CharacteriseError(f"{self.cell}: statetable row {text!r} does not fit "
                                    f"{' '.join(self.inputs)} : {' '.join(self.states)}")
        inputs, now, after = parts
        if any(word not in ("L", "H", "-") for word in inputs + now) or any(word not in ("L", "H", "N") for word in after):
            raise CharacteriseError(f"{self.cell}: statetable row {text!r} holds a level this tool does not read")
        return inputs, now, after

    # one pass of the table, then settled
    def step(self, vector, stored):
        for inputs, now, after in self.rows:
            fits = all(word == "-" or LEVELS[word] == level for word, level in zip(inputs, vector))
            fits = fits and all(word == "-" or LEVELS[word] == level for word, level in zip(now, stored))
            if fits:
                return tuple(stored[k] if word == "N" else LEVELS[word] for k, word in enumerate(after))
        return None

    def settle(self, vector, stored):
        for _ in range(2 * len(self.states) + 2):
            after = self.step(vector, stored)
            if after is None:
                raise CharacteriseError(f"{self.cell}: no statetable row for "
                                        f"{self.text(vector + tuple(stored))}")
            if after == tuple(stored):
                return after
            stored = after
        raise CharacteriseError(f"{self.cell}: the statetable does not settle at {self.text(vector + tuple(stored))}")

    def text(self, state):
        return " ".join(f"{name}={'x' if level is None else level}" for name, level in zip(self.names, state))

    def levels(self, state):
        found = dict(zip(self.names, state))
        for output, shown in self.outputs.items():
            level = found[shown.lstrip("!")]
            found[output] = 1 - level if shown.startswith("!") else level
        return found

    def flip(self, state, pin):
        vector = list(state[:len(self.inputs)])
        at = self.inputs.index(pin)
        vector[at] = 1 - vector[at]
        vector = tuple(vector)
        return vector + self.settle(vector, state[len(self.inputs):])

    # shortest ways from power-up, where a vector alone sets every state
    def _explore(self):
        paths, queue = {}, deque()
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            stored = self._forced(vector)
            if stored is not None:
                state = vector + stored
                paths.setdefault(state, (vector,))
                queue.append(state)
        if not paths:
            raise CharacteriseError(f"{self.cell}: no input vector sets the state from power-up")

        while queue:
            state = queue.popleft()
            for pin in self.inputs:
                after = self.flip(state, pin)
                if after not in paths:
                    paths[after] = paths[state] + (after[:len(self.inputs)],)
                    queue.append(after)
        return paths

    def _forced(self, vector):
        outcomes = {self.settle(vector, stored) for stored in itertools.product((0, 1), repeat=len(self.states))}
        return outcomes.pop() if len(outcomes) == 1 else None

    # side states of an arc, by its when and by its list
    def side_states(self, arc):
        pin, related = arc["pin"], arc["related"]
        if pin not in self.outputs or related not in self.inputs or arc["edge"] not in ("rise", "fall"):
            raise CharacteriseError(f"{self.cell}: arc {related}->{pin} {arc['edge']} names no input, output or edge")
        edge = int(arc["edge"] == "rise")
        found = []
        for state in self.stable:
            before = self.levels(state)
            after = self.levels(self.flip(state, related))
            if before[pin] == 1 - edge and after[pin] == edge:
                found.append(state)
        return found

    def _check_arc(self, arc):
        missing = [key for key in ("related", "pin", "edge", "when", "sdf_cond", "sides") if key not in arc]
        if missing:
            raise CharacteriseError(f"{self.cell}: an arc has no {', '.join(missing)}")
        name = f"{arc['related']}->{arc['pin']} {arc['edge']}"
        making = self.side_states(arc)
        allowed = [state for state in making if truth(arc["when"], self.levels(state))]
        listed = []
        for side in arc["sides"]:
            unknown = [key for key in side if key not in self.names and key not in self.outputs]
            if unknown:
                raise CharacteriseError(f"{self.cell}: arc {name} side state names {', '.join(unknown)}")
            matches = [state for state in making if all(self.levels(state)[key] == level for key, level in side.items())]
            if not matches:
                raise CharacteriseError(f"{self.cell}: arc {name} side state {side} makes no {arc['edge']} of {arc['pin']}")
            listed += [state for state in matches if state not in listed]
        if sorted(listed) != sorted(allowed):
            raise CharacteriseError(f"{self.cell}: arc {name} lists side states {self._list(sorted(listed))}, "
                                    f"its when {arc['when']!r} allows {self._list(sorted(allowed))}")
        arc["states"] = sorted(listed)

    # input edges that leave every output as it was
    def quiet_edges(self):
        found = []
        for pin in self.inputs:
            for edge in (1, 0):
                states = [state for state in self.stable
                          if self.levels(state)[pin] == 1 - edge
                          and all(self.levels(state)[output] == self.levels(self.flip(state, pin))[output]
                                  for output in self.outputs)]
                if states:
                    found.append((pin, edge, states))
        return found


# ---------------------------------------------------------------
# the slowest side state
# ---------------------------------------------------------------

def slowest(points):
    if not points:
        raise CharacteriseError("no side state was measured")
    return max(points, key=lambda point: point["delay"])


# ---------------------------------------------------------------
# corners and netlist
# ---------------------------------------------------------------

def load_corner(name, limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the corners in {limits} ({error})") from None
    for entry in entries:
        if entry.get("name") == name:
            return {key: entry[key] for key in ("name", "process", "vdd", "temp")}
    raise CharacteriseError(f"corner {name} is not in {limits}")


def subckt_ports(netlist, cell, where):
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"{where}: no netlist {netlist} (run signoff extract first)")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{where}: {netlist} has no .subckt {cell}")


def node(port):
    return re.sub(r"\W", "_", port.lower())


def number(value):
    return f"{value:.12g}"


# ---------------------------------------------------------------
# trials
# ---------------------------------------------------------------

class Trial:
    def __init__(self, key, kind, behaviour, corner, state, pin, slew, loads):
        self.key    = key
        self.kind   = kind
        self.before = state
        self.after  = behaviour.flip(state, pin)
        self.path   = behaviour.paths[state]
        self.pin    = pin
        self.slew   = slew * 1e-9
        self.loads  = loads
        self.vdd    = corner["vdd"]
        self.settle = (SETTLE_NS + SETTLE_NS_PER_PF * max(loads.values())) * 1e-9
        self.ramp   = self.slew / (SLEW_HIGH - SLEW_LOW)
        self.quick  = QUICK_NS * 1e-9 / (SLEW_HIGH - SLEW_LOW)
        self.start  = len(self.path) * self.settle
        self.end    = self.start + self.ramp + self.settle

        # A find at the very stop time of a transient fails, so the run
        # goes on for one quick edge past the end of the window.
        self.stop   = self.end + self.quick

    def waves(self, inputs):
        # corners of each input's straight ramps, (time, volts)
        vectors = list(self.path) + [self.after[:len(inputs)]]
        found = {}
        for at, pin in enumerate(inputs):
            level = vectors[0][at]
            points = [(0.0, level * self.vdd)]
            for k in range(1, len(vectors)):
                if vectors[k][at] == level:
                    continue
                begin = k * self.settle
                ramp = self.ramp if k == len(vectors) - 1 else self.quick
                points += [(begin, level * self.vdd), (begin + ramp, vectors[k][at] * self.vdd)]
                level = vectors[k][at]
            points.append((self.end + self.settle, level * self.vdd))
            found[pin] = points
        return found


def build_trials(behaviour, corner):
    trials = []
    light = behaviour.loads[0]

    def loads_with(pin, load):
        return {output: (load if output == pin else light) for output in behaviour.outputs}

    # timing arcs, every side state at every point
    for index, arc in enumerate(behaviour.arcs):
        for side, state in enumerate(arc["states"]):
            for i, slew in enumerate(behaviour.slews):
                for j, load in enumerate(behaviour.loads):
                    trial = Trial(f"t{len(trials)}", "arc", behaviour, corner, state, arc["related"], slew,
                                  loads_with(arc["pin"], load))
                    trial.arc, trial.side, trial.point = index, side, (i, j)
                    trial.about = (f"{arc['related']}->{arc['pin']} {arc['edge']} from {behaviour.text(state)}, "
                                   f"slew {slew:g} ns, load {load:g} pF")
                    trials.append(trial)

    # quiet input edges, at the lightest load
    for pin, edge, states in behaviour.quiet_edges():
        for side, state in enumerate(states):
            for i, slew in enumerate(behaviour.slews):
                trial = Trial(f"t{len(trials)}", "quiet", behaviour, corner, state, pin, slew, loads_with(None, light))
                trial.edge, trial.side, trial.point = edge, side, (i,)
                trial.about = f"{pin} {('fall', 'rise')[edge]} from {behaviour.text(state)}, quiet, slew {slew:g} ns"
                trials.append(trial)
    return trials


# ---------------------------------------------------------------
# deck
# ---------------------------------------------------------------

def supply_volts(behaviour, corner):
    # Energy and leakage count every supply at vdd, VPB too, since the
    # junction leakage of the p diffusions and the well capacitance flow there.
    volts = {}
    for port, kind in behaviour.supplies.items():
        if kind in ("primary_power", "nwell"):
            volts[port] = corner["vdd"]
        elif kind in ("primary_ground", "pwell"):
            volts[port] = 0.0
        else:
            raise CharacteriseError(f"{behaviour.cell}: supply {port} is of unknown kind {kind!r}")
    return volts


def step_limit(trial):
    return STEP_SHARE * trial.settle


def measures(behaviour, trial, supplies):
    # (name, ngspice measure) of one trial
    lines = []
    marks = {"cross50": OUTPUT_MARK, "cross20": SLEW_LOW, "cross80": SLEW_HIGH}
    if trial.kind == "arc":
        arc = behaviour.arcs[trial.arc]
        way = arc["edge"]
        out = node(arc["pin"])
        for name, mark in marks.items():
            lines.append((f"{trial.key}_{name}",
                          f"when v({out})={number(mark * trial.vdd)} {way}=1 td={number(trial.start)}"))
    for output in behaviour.outputs:
        lines.append((f"{trial.key}_{node(output)}_before", f"find v({node(output)}) at={number(trial.start)}"))
        lines.append((f"{trial.key}_{node(output)}_after", f"find v({node(output)}) at={number(trial.end)}"))
    for port, volts in supplies.items():
        if volts:
            lines.append((f"{trial.key}_q_{node(port)}",
                          f"integ i(v_{node(port)}) from={number(trial.start)} to={number(trial.end)}"))
    lines.append((f"{trial.key}_q_in",
                  f"integ i(v_{node(trial.pin)}) from={number(trial.start)} to={number(trial.end)}"))
    return lines


def deck(behaviour, corner, netlist, ports, trials, pdk_root, pdk):
    supplies = supply_volts(behaviour, corner)
    models = Path(pdk_root) / pdk / MODELS
    if not models.is_file():
        raise CharacteriseError(f"{behaviour.cell} {corner['name']}: no device models at {models}")

    cell, name = behaviour.cell, corner["name"]
    lines = [
        f"* {cell} characterisation at {name}",
        "* ---------------------------------------------------------------",
        f"* deck.sp : {cell} tables, energy and leakage at {name}",
        "* ---------------------------------------------------------------",
        "",
        f".lib {models} {corner['process']}",
        f".include {Path(netlist).resolve()}",
        f".temp {number(corner['temp'])}",
        "",
        "* levels of the leakage states",
        ".param " + " ".join(f"level_{node(pin)}=0" for pin in behaviour.inputs),
        ".param " + " ".join(f"start_{node(output)}=0" for output in behaviour.outputs),
        "",
        f"xdut {' '.join(node(port) for port in ports)} {cell}",
    ]
    for port, volts in supplies.items():
        lines.append(f"v_{node(port)} {node(port)} 0 {number(volts)}")
    for pin in behaviour.inputs:
        lines.append(f"v_{node(pin)} {node(pin)} 0 pwl(0 {{level_{node(pin)}}} 1 {{level_{node(pin)}}})")
    for output in behaviour.outputs:
        lines.append(f"c_{node(output)} {node(output)} 0 {number(behaviour.loads[0] * 1e-12)}")

    # A held state keeps its output by feedback alone, so each leakage
    # operating point starts from a nodeset at the output's stored level,
    # and at the level of each inner net the description names, where the
    # outputs alone leave two solutions.
    for output in behaviour.outputs:
        lines.append(f".nodeset v({node(output)})={{start_{node(output)}}}")
    if behaviour.nodesets:
        first = behaviour.inner_levels(behaviour.stable[0])
        lines.append(".param " + " ".join(f"inner_{node(net)}={number(first[net] * corner['vdd'])}"
                                          for net in behaviour.nodesets))
        for net in behaviour.nodesets:
            lines.append(f".nodeset v(xdut.{node(net)})={{inner_{node(net)}}}")
    lines += [
        "",
        f".option {OPTIONS}",
        "",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set numdgt=12",
        "",
    ]

    # tables, one transient a point
    for trial in trials:
        lines.append(f"* {trial.key}: {trial.about}")
        for pin, points in trial.waves(behaviour.inputs).items():
            pairs = " ".join(f"{number(time)} {number(volts)}" for time, volts in points)
            lines.append(f"alter @v_{node(pin)}[pwl] = [ {pairs} ]")
        for output, load in trial.loads.items():
            lines.append(f"alter c_{node(output)} = {number(load * 1e-12)}")
        tmax = step_limit(trial)
        lines.append(f"tran {number(tmax / 10)} {number(trial.stop)} 0 {number(tmax)}")
        for key, text in measures(behaviour, trial, supplies):
            lines.append(f"meas tran {key} {text}")
            lines.append(f"print {key} >> measures.txt")
        lines += ["destroy all", ""]

    # leakage, one operating point a stable state
    for index, state in enumerate(behaviour.stable):
        levels = behaviour.levels(state)
        lines.append(f"* s{index}: leakage at {behaviour.text(state)}")
        for pin in behaviour.inputs:
            lines.append(f"alterparam level_{node(pin)}={number(levels[pin] * corner['vdd'])}")
        for output in behaviour.outputs:
            lines.append(f"alterparam start_{node(output)}={number(levels[output] * corner['vdd'])}")
        for net, level in behaviour.inner_levels(state).items():
            lines.append(f"alterparam inner_{node(net)}={number(level * corner['vdd'])}")
        lines += ["reset", f"option gmin={LEAK_GMIN:g}", "op"]
        for port, volts in supplies.items():
            if volts:
                lines.append(f"let s{index}_i_{node(port)} = v_{node(port)}#branch")
                lines.append(f"print s{index}_i_{node(port)} >> measures.txt")
        for output in behaviour.outputs:
            lines.append(f"let s{index}_{node(output)} = v({node(output)})")
            lines.append(f"print s{index}_{node(output)} >> measures.txt")
        lines += ["destroy all", ""]

    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_names(behaviour, corner):
    supplies = supply_volts(behaviour, corner)
    names = {}
    for index, state in enumerate(behaviour.stable):
        about = f"leakage at {behaviour.text(state)}"
        for port, volts in supplies.items():
            if volts:
                names[f"s{index}_i_{node(port)}"] = about
        for output in behaviour.outputs:
            names[f"s{index}_{node(output)}"] = about
    return names


# ---------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------

MEASURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
FAILED  = re.compile(r"meas(?:ure)?\s+tran\s+(\w+)\b.*failed", re.I)
ERRORS  = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such vector|unable to open|could not find|singular matrix|"
                     r"undefined parameter|is not a valid", re.I)


def parse_measures(text, expected, where):
    # every line one measure, and every expected measure once
    found = {}
    for count, line in enumerate(text.splitlines(), start=1):
        match = MEASURE.match(line.strip())
        if not match:
            raise CharacteriseError(f"{where}: cannot read line {count} of the measures: {line.strip()[:80]!r}")
        name, word = match.groups()
        if name not in expected:
            raise CharacteriseError(f"{where}: measure {name} was not asked for")
        if name in found:
            raise CharacteriseError(f"{where}: measure {name} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise CharacteriseError(f"{where}: measure {name} ({expected[name]}) is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{where}: measure {name} ({expected[name]}) is {word}")
        found[name] = value

    missing = [name for name in expected if name not in found]
    if missing:
        shown = "; ".join(f"{name} ({expected[name]})" for name in missing[:4])
        more = f" and {len(missing) - 4} more" if len(missing) > 4 else ""
        raise CharacteriseError(f"{where}: measure {shown}{more} missing")
    return found


def check_log(text, expected, where):
    failed = [match.group(1).lower() for match in map(FAILED.search, text.splitlines()) if match]
    if failed:
        shown = "; ".join(f"{name} ({expected.get(name, 'not asked for')})" for name in failed[:4])
        raise CharacteriseError(f"{where}: ngspice measure {shown} failed")
    errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if errors:
        raise CharacteriseError(f"{where}: ngspice error: {errors[0][:160]}")


def run_ngspice(work, deck_text, where):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    # Two builds in one tree would append to one measures file, so a second
    # run of the same cell and corner waits for the first.
    with open(work / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run_locked(work, deck_text, where)


def _run_locked(work, deck_text, where):
    for stale in ("measures.txt", "ngspice.log"):
        (work / stale).unlink(missing_ok=True)
    (work / "deck.sp").write_text(deck_text)

    # The kit's models need the hsa mode, which only a .spiceinit sets
    # before the deck is read.
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    env = dict(os.environ, SPICE_USERINIT_DIR=str(work.resolve()))
    try:
        with open(work / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=HANG_S)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{where}: ngspice hung, stopped after {HANG_S} s; see {work / 'ngspice.log'}") from None
    except FileNotFoundError:
        raise CharacteriseError(f"{where}: ngspice is not on PATH") from None

    log_text = (work / "ngspice.log").read_text(errors="replace")
    if done.returncode:
        raise CharacteriseError(f"{where}: ngspice exit code {done.returncode}; see {work / 'ngspice.log'}")
    measured = work / "measures.txt"
    return log_text, measured.read_text() if measured.is_file() else ""


# ---------------------------------------------------------------
# figures
# ---------------------------------------------------------------

def mean(values):
    return sum(values) / len(values)


def level_of(volts, vdd, band=RAIL_BAND):
    if volts <= band * vdd:
        return 0
    if volts >= (1 - band) * vdd:
        return 1
    return None


def leakage(behaviour, corner, values, supplies, where):
    found = []
    for index, state in enumerate(behaviour.stable):
        levels = behaviour.levels(state)
        for output in behaviour.outputs:
            volts = values[f"s{index}_{node(output)}"]
            if level_of(volts, corner["vdd"]) != levels[output]:
                raise CharacteriseError(f"{where}: leakage at {behaviour.text(state)} lost its state, "
                                        f"{output} at {volts:.4g} V")
        watts = -sum(volts * values[f"s{index}_i_{node(port)}"] for port, volts in supplies.items() if volts)
        found.append({"state": dict(zip(behaviour.names, state)), "power": watts})
    return found


def trial_figures(behaviour, trial, values, supplies, leak, where):
    vdd, key = trial.vdd, trial.key
    for output in behaviour.outputs:
        for moment, state in (("before", trial.before), ("after", trial.after)):
            volts = values[f"{key}_{node(output)}_{moment}"]
            if level_of(volts, vdd, SETTLED_BAND) != behaviour.levels(state)[output]:
                raise CharacteriseError(f"{where}: {trial.about}: {output} is at {volts:.4g} V {moment} the edge, "
                                        f"not settled at {behaviour.levels(state)[output]}")

    window = trial.end - trial.start
    drawn = -sum(volts * values[f"{key}_q_{node(port)}"] for port, volts in supplies.items() if volts)
    standing = leak[behaviour.stable.index(trial.after)]["power"] * window
    # A rising output draws its load's whole CV2 from the supply, half of it
    # stored and given back to ground on the fall, so each edge keeps only
    # the cell's own energy.
    raised = [output for output in behaviour.outputs
              if (behaviour.levels(trial.before)[output], behaviour.levels(trial.after)[output]) == (0, 1)]
    loads = sum(trial.loads[output] * 1e-12 * vdd ** 2 for output in raised)
    figures = {"energy": drawn - standing - loads, "charge": -values[f"{key}_q_in"]}

    if trial.kind == "arc":
        rise = behaviour.arcs[trial.arc]["edge"] == "rise"
        low, high = values[f"{key}_cross20"], values[f"{key}_cross80"]
        figures["delay"] = values[f"{key}_cross50"] - (trial.start + trial.ramp * INPUT_MARK)
        figures["slew"] = (high - low) if rise else (low - high)
        if figures["slew"] <= 0:
            raise CharacteriseError(f"{where}: {trial.about}: output slew {figures['slew']:.4g} s is not positive")
    return figures


def reduce(behaviour, corner, trials, values, where):
    supplies = supply_volts(behaviour, corner)
    leak = leakage(behaviour, corner, values, supplies, where)
    figures = {trial.key: trial_figures(behaviour, trial, values, supplies, leak, where) for trial in trials}
    rows, columns = len(behaviour.slews), len(behaviour.loads)

    # timing arcs
    arcs = []
    for index, arc in enumerate(behaviour.arcs):
        tables = {kind: [[None] * columns for _ in range(rows)] for kind in ("delay", "slew", "energy")}
        sides = [[None] * columns for _ in range(rows)]
        for i, j in itertools.product(range(rows), range(columns)):
            points = [dict(figures[trial.key], side=trial.side) for trial in trials
                      if trial.kind == "arc" and trial.arc == index and trial.point == (i, j)]
            chosen = slowest(points)
            tables["delay"][i][j] = chosen["delay"] * 1e9
            tables["slew"][i][j] = chosen["slew"] * 1e9
            tables["energy"][i][j] = chosen["energy"] * 1e12
            sides[i][j] = chosen["side"]
        rising = {behaviour.levels(state)[arc["related"]] == 0 for state in arc["states"]}
        sense = "positive_unate" if rising == {arc["edge"] == "rise"} else "negative_unate"
        sense = "non_unate" if len(rising) > 1 else sense
        arcs.append({
            "related":  arc["related"],
            "pin":      arc["pin"],
            "edge":     arc["edge"],
            "sense":    sense,
            "when":     arc["when"],
            "sdf_cond": arc["sdf_cond"],
            "sides":    [dict(zip(behaviour.names, state)) for state in arc["states"]],
            "slowest":  sides,
            **tables,
        })

    # input pins
    pins = {}
    for pin in behaviour.inputs:
        entry = {}
        for edge, word in ((1, "rise"), (0, "fall")):
            quiet = [trial for trial in trials if trial.kind == "quiet" and trial.pin == pin and trial.edge == edge]
            if not quiet:
                raise CharacteriseError(f"{where}: no {word} of {pin} leaves the outputs still, so it has no energy")
            entry[f"{word}_power"] = [mean([figures[trial.key]["energy"] for trial in quiet if trial.point == (i,)]) * 1e12
                                      for i in range(rows)]

            # charge over the swing at the fastest slew and lightest load, every edge of the pin
            edges = [trial for trial in quiet if trial.point == (0,)]
            edges += [trial for trial in trials if trial.kind == "arc" and trial.point == (0, 0)
                      and trial.pin == pin and trial.after[behaviour.inputs.index(pin)] == edge]
            farads = [figures[trial.key]["charge"] / corner["vdd"] * (1 if edge else -1) for trial in edges]
            if min(farads) <= 0:
                raise CharacteriseError(f"{where}: {pin} {word} draws no charge from its source")
            entry[f"{word}_capacitance"] = mean(farads) * 1e12
        entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2

        # The same energies again for each side state in which the pin both
        # rises and falls quietly, so that a rise is paired with its own fall.
        quiet = [trial for trial in trials if trial.kind == "quiet" and trial.pin == pin]
        sides = {}
        for trial in quiet:
            side = tuple((name, level) for name, level in zip(behaviour.names, trial.before) if name != pin)
            sides.setdefault(side, {}).setdefault(trial.edge, []).append(trial)
        entry["sides"] = []
        for side, edges in sorted(sides.items()):
            if set(edges) != {0, 1}:
                continue
            entry["sides"].append({"state": dict(side), **{
                f"{word}_power": [mean([figures[trial.key]["energy"] for trial in edges[edge] if trial.point == (i,)]) * 1e12
                                  for i in range(rows)]
                for edge, word in ((1, "rise"), (0, "fall"))}})
        pins[pin] = entry

    states = [{"state": entry["state"], "power": entry["power"] * 1e9} for entry in leak]
    return {
        "arcs":               arcs,
        "pins":               pins,
        "leakage":            states,
        "cell_leakage_power": mean([entry["power"] for entry in states]),
    }


# ---------------------------------------------------------------
# run
# ---------------------------------------------------------------

def characterise(cell, corner_name, netlist, out, work=None, root=ROOT, limits=LIMITS):
    corner = load_corner(corner_name, limits)
    where = f"{cell} {corner_name}"
    behaviour = load_function(cell, root)
    ports = subckt_ports(netlist, cell, where)
    wanted = set(behaviour.inputs) | set(behaviour.outputs) | set(behaviour.supplies)
    if set(ports) != wanted or len(ports) != len(wanted):
        raise CharacteriseError(f"{where}: netlist ports {' '.join(ports)} differ from the description's "
                                f"{' '.join(sorted(wanted))}")

    trials = build_trials(behaviour, corner)
    supplies = supply_volts(behaviour, corner)
    expected = {}
    for trial in trials:
        for key, _ in measures(behaviour, trial, supplies):
            expected[key] = trial.about
    expected |= leakage_names(behaviour, corner)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    text = deck(behaviour, corner, netlist, ports, trials, pdk_root, pdk)
    work = Path(work or Path(root) / "build" / "char" / cell / corner_name)
    log, measured = run_ngspice(work, text, where)
    check_log(log, expected, where)
    values = parse_measures(measured, expected, where)

    result = {
        "cell":     cell,
        "corner":   corner,
        "netlist":  str(netlist),
        "units":    {"time": "ns", "capacitance": "pF", "energy": "pJ", "leakage": "nW"},
        "function": {
            "inputs":     behaviour.inputs,
            "states":     behaviour.states,
            "outputs":    behaviour.outputs,
            "supplies":   behaviour.supplies,
            "statetable": behaviour.table,
            "stable":     [dict(zip(behaviour.names, state)) for state in behaviour.stable],
        },
        "slews":    behaviour.slews,
        "loads":    behaviour.loads,
        **reduce(behaviour, corner, trials, values, where),
    }
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umpirecells.characterise",
                                     description="Characterise one cell at one corner in ngspice.")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", help="run folder, build/char/CELL/CORNER by default")
    args = parser.parse_args(argv)

    try:
        characterise(args.cell, args.corner, args.netlist, args.out, args.work)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {args.cell} {args.corner} -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
