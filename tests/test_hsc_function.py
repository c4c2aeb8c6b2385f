# ---------------------------------------------------------------
# test_hsc_function.py : ump_hsc_1 statetable against the model
# ---------------------------------------------------------------

import importlib.util
import sys
from itertools import product
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
FUNCTION = ROOT / "cells" / "ump_hsc_1" / "function.py"

sys.path.insert(0, str(ROOT))
from umpirecells import protocol
from umpirecells.protocol import Circuit

LEVELS = {"L": 0, "H": 1}


class TableError(Exception):
    pass


def load_function(path=FUNCTION):
    spec   = importlib.util.spec_from_file_location("function_ump_hsc_1", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


FUNCTION_MODULE = load_function()
INPUTS          = FUNCTION_MODULE.INPUTS
STATES          = FUNCTION_MODULE.STATES


# ---------------------------------------------------------------
# statetable, applied once per input change
# ---------------------------------------------------------------

def parse(rows, inputs=INPUTS, states=STATES):
    table = []
    for number, text in enumerate(rows, start=1):
        parts = [part.split() for part in text.split(":")]
        if len(parts) != 3 or [len(part) for part in parts] != [len(inputs), len(states), len(states)]:
            raise TableError(f"row {number} {text!r} does not fit {' '.join(inputs)} : {' '.join(states)}")
        now_inputs, now_states, after = parts
        for word in now_inputs + now_states:
            if word not in ("L", "H", "-"):
                raise TableError(f"row {number} {text!r}: {word!r} is no input or state level")
        for word in after:
            if word not in ("L", "H", "N"):
                raise TableError(f"row {number} {text!r}: {word!r} is no next-state level")
        table.append((number, now_inputs, now_states, after))
    return table


def fits(words, levels):
    return all(word == "-" or LEVELS[word] == level for word, level in zip(words, levels))


def apply_once(table, vector, stored):
    # every matching row must give the same next state
    found = {}
    for number, now_inputs, now_states, after in table:
        if fits(now_inputs, vector) and fits(now_states, stored):
            found[number] = tuple(stored[k] if word == "N" else LEVELS[word] for k, word in enumerate(after))
    shown = " ".join(map(str, vector + stored))
    if not found:
        raise TableError(f"no row for {shown}")
    if len(set(found.values())) > 1:
        raise TableError(f"rows {', '.join(map(str, sorted(found)))} disagree at {shown}")
    return next(iter(found.values()))


# ---------------------------------------------------------------
# model
# ---------------------------------------------------------------

def model_next(vector, stored):
    held = Circuit("held", protocol.hsc_signals("", protocol.pin("WREQ"), protocol.pin("RREQ")),
                   constants=dict(zip(INPUTS, vector)))
    ends = protocol.settle(held, (0,) + tuple(stored))
    assert len(ends) == 1, f"{vector} {stored} settles in {len(ends)} ways"
    assert ends[0][0] == 0, f"{vector} {stored} settles with F set"
    return ends[0][1:]


def reachable_settled():
    found   = protocol.check_cell("three")
    circuit = found["circuit"]
    settled = set()
    for state, moves in found["edges"].items():
        if all(circuit.signals[index].speed == protocol.SLOW for index, _ in moves):
            values = circuit.values(state)
            assert values["F"] == 0, circuit.text(state)
            settled.add(tuple(values[name] for name in INPUTS + STATES))
    return settled


def changes(stable):
    for state in stable:
        for at, pin in enumerate(INPUTS):
            vector = list(state[:len(INPUTS)])
            vector[at] = 1 - vector[at]
            yield state, pin, tuple(vector), tuple(state[len(INPUTS):])


def mismatches(rows, stable):
    table = parse(rows)
    found = []
    for state, pin, vector, stored in changes(stable):
        given, settled = apply_once(table, vector, stored), model_next(vector, stored)
        if given != settled:
            found.append((state, pin, given, settled))
    return found


def change_id(change):
    state, pin, *_ = change
    return "".join(map(str, state)) + "-" + pin


# ---------------------------------------------------------------
# the cell's own table
# ---------------------------------------------------------------

def test_pins_and_states_are_the_models():
    assert INPUTS == ["WREQ", "RREQ"]
    assert STATES == ["W", "R"]
    assert FUNCTION_MODULE.OUTPUTS == {"WACK": "W", "RACK": "!R"}
    for state in FUNCTION_MODULE.STABLE:
        values = dict(zip(INPUTS + STATES, state))
        assert protocol.acks(values) == (values["W"], 1 - values["R"])


def test_stable_is_the_models_settled_set():
    stable = [tuple(state) for state in FUNCTION_MODULE.STABLE]
    assert len(stable) == len(set(stable)) == 8
    assert set(stable) == reachable_settled()


def test_single_changes_number_16():
    assert len(list(changes(FUNCTION_MODULE.STABLE))) == 16


@pytest.mark.parametrize("change", list(changes(FUNCTION_MODULE.STABLE)), ids=change_id)
def test_table_matches_the_model(change):
    state, pin, vector, stored = change
    table = parse(FUNCTION_MODULE.STATETABLE)
    assert apply_once(table, vector, stored) == model_next(vector, stored)


def test_every_change_ends_stable():
    stable = set(map(tuple, FUNCTION_MODULE.STABLE))
    for state, pin, vector, stored in changes(stable):
        assert vector + model_next(vector, stored) in stable, (state, pin)


def test_every_input_and_state_has_one_answer():
    # unique or consistent matches over every code, stable or not
    table = parse(FUNCTION_MODULE.STATETABLE)
    for vector in product((0, 1), repeat=len(INPUTS)):
        for stored in product((0, 1), repeat=len(STATES)):
            apply_once(table, vector, stored)


def test_own_table_has_no_mismatch():
    assert mismatches(FUNCTION_MODULE.STATETABLE, FUNCTION_MODULE.STABLE) == []


# ---------------------------------------------------------------
# tables that must fail
# ---------------------------------------------------------------

def replaced(old, new):
    rows = list(FUNCTION_MODULE.STATETABLE)
    assert rows.count(old) == 1
    rows[rows.index(old)] = new
    return rows


def test_table_that_never_fires_is_caught():
    # the F-less reading of DR-1, where both keepers wait for each other
    rows = replaced("H H : L L : H H", "H H : L L : N N")
    assert mismatches(rows, FUNCTION_MODULE.STABLE) == [
        ((0, 1, 0, 0), "WREQ", (0, 0), (1, 1)),
        ((1, 0, 0, 0), "RREQ", (0, 0), (1, 1)),
    ]


def test_table_that_fires_half_is_caught():
    rows = replaced("H H : L L : H H", "H H : L L : H L")
    assert len(mismatches(rows, FUNCTION_MODULE.STABLE)) == 2


def test_table_that_fires_when_blocked_is_caught():
    rows = replaced("H H : L H : N N", "H H : L H : H H")
    assert mismatches(rows, FUNCTION_MODULE.STABLE) == [
        ((0, 1, 0, 1), "WREQ", (1, 1), (0, 1)),
    ]


@pytest.mark.parametrize("row, message", [
    ("H H : L Q : H H", "'Q' is no input or state level"),
    ("H x : L L : H H", "'x' is no input or state level"),
    ("H H : L L : H -", "'-' is no next-state level"),
    ("H H : L L : H 1", "'1' is no next-state level"),
    ("H H : L : H H",   "does not fit WREQ RREQ : W R"),
    ("H H : L L",       "does not fit WREQ RREQ : W R"),
    ("H H L L H H",     "does not fit WREQ RREQ : W R"),
])
def test_garbled_row_fails(row, message):
    rows = replaced("H H : L L : H H", row)
    with pytest.raises(TableError, match=message):
        mismatches(rows, FUNCTION_MODULE.STABLE)


def test_missing_row_fails():
    rows = [row for row in FUNCTION_MODULE.STATETABLE if row != "L L : - - : L L"]
    with pytest.raises(TableError, match="no row for 0 0 "):
        mismatches(rows, FUNCTION_MODULE.STABLE)


@pytest.mark.parametrize("extra", ["H H : - H : H H", "H H : L - : N N"])
@pytest.mark.parametrize("first", [True, False])
def test_overlapping_rows_that_disagree_fail(extra, first):
    rows = list(FUNCTION_MODULE.STATETABLE)
    rows = [extra] + rows if first else rows + [extra]
    with pytest.raises(TableError, match="disagree at"):
        mismatches(rows, FUNCTION_MODULE.STABLE)


def test_overlapping_rows_that_agree_pass():
    rows = list(FUNCTION_MODULE.STATETABLE) + ["H H : H H : N N"]
    assert mismatches(rows, FUNCTION_MODULE.STABLE) == []
