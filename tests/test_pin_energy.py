# ---------------------------------------------------------------
# test_pin_energy.py : A pin energy deck against the Liberty
# ---------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "benches" / "c2_pin_energy.sp"
TYPICAL = ROOT / "build" / "lib" / "tt_025C_1v80" / "umpirecells__tt_025C_1v80.lib"
FOLDER  = ROOT / "build" / "pin_energy"
RUNS    = ROOT / "build" / "tests" / "pin_energy"
CELL    = "ump_c2_1"
PIN     = "A"
SIDE    = "B&Y"

sys.path.insert(0, str(ROOT))
from benches import spice
from benches.spice import SpiceError
from umpirecells import libread
from umpirecells.libread import LibertyReadError

SCALE   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}
FIGURES = ["e_fall", "e_rise", "y_least", "slew_in"]

# The deck integrates the same netlist over the same window as the
# characteriser, so the two agree to well under 1%. 5% or 0.02 fJ
# still fails a table wrong by 2 or taken from the other edge.
SHARE    = 0.05
FLOOR_PJ = 2e-5


def agrees(measured, table):
    return abs(measured - table) <= max(SHARE * abs(table), FLOOR_PJ)


def deck_params(path=DECK):
    found = {}
    for name, number, unit in re.findall(r"^\.param\s+(\w+)\s*=\s*([\d.]+)([fpn]?)\s*$", path.read_text(), re.M):
        found[name] = float(number) * SCALE[unit]
    return found


def pin_energy(library, kind, slew_ns, pin=PIN, when=SIDE):
    """Energy (pJ) of an input pin's rise_power or fall_power table at one slew."""
    where  = f"{CELL} pin {pin} when {when} {kind}"
    time, _ = libread.units(library)
    groups = [group for group in libread.find_pin(libread.find_cell(library, CELL), pin).children("internal_power")
              if group.simple.get("when") == when]
    found  = [values for group in groups for values in group.children(kind)]
    if len(found) != 1:
        raise LibertyReadError(f"{where}: {len(found)} tables, not one")
    values = found[0]

    templates = {template.name: template for template in library.children("power_lut_template")}
    template  = templates.get(values.name)
    if template is None:
        raise LibertyReadError(f"{where}: no table template {values.name!r}")
    if template.simple.get("variable_1") != libread.POWER_SLEW or "variable_2" in template.simple:
        raise LibertyReadError(f"{where}: template {values.name} is not indexed by {libread.POWER_SLEW} alone")

    index = values.complex.get("index_1") or template.complex.get("index_1")
    rows  = values.complex.get("values")
    if not index or not rows or len(rows[0]) != 1:
        raise LibertyReadError(f"{where}: no index_1 or not one row of values")
    slews  = libread.numbers(" ".join(index[0]), f"{where} index_1")
    energy = libread.numbers(rows[0][0], f"{where} values")
    if len(energy) != len(slews):
        raise LibertyReadError(f"{where}: {len(energy)} values for {len(slews)} slews")
    return energy[libread.index_of(slews, slew_ns, time, "slew (ns)", where)] * libread.energy_scale(library)


# ---------------------------------------------------------------
# deck against the Liberty
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    if not TYPICAL.is_file():
        pytest.fail(f"no {TYPICAL.relative_to(ROOT)}, run make lib")
    return libread.read_liberty(TYPICAL)


@pytest.fixture(scope="module")
def table(library):
    slew = deck_params()["slew"] * 1e9
    return {edge: pin_energy(library, f"{edge}_power", slew) for edge in ("rise", "fall")}


@pytest.fixture(scope="module")
def measured():
    figures = spice.run(DECK, FOLDER, FIGURES)
    return {**figures, "rise": figures["e_rise"] * 1e12, "fall": figures["e_fall"] * 1e12}


def test_deck_ran_as_meant(library, measured):
    params = deck_params()
    assert measured["slew_in"] == pytest.approx(params["slew"], rel=0.01)
    assert measured["y_least"] > 0.9 * params["vdd"]
    assert float(library.simple["nom_voltage"]) == pytest.approx(params["vdd"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_matches_table(table, measured, edge):
    assert agrees(measured[edge], table[edge]), \
        f"deck {measured[edge] * 1e3:.4f} fJ, {edge}_power {table[edge] * 1e3:.4f} fJ"


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_energy_is_no_other_edge(table, measured, edge, other):
    assert not agrees(table[edge], table[other]) and not agrees(table[other], table[edge])
    assert not agrees(measured[edge], table[other]), \
        f"deck {edge} {measured[edge] * 1e3:.4f} fJ, {other}_power {table[other] * 1e3:.4f} fJ"


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_table_wrong_by_two_fails(table, measured, edge, factor):
    assert not agrees(measured[edge], factor * table[edge])


# ---------------------------------------------------------------
# limits
# ---------------------------------------------------------------

@pytest.mark.parametrize("measured, table, result", [
    ( 0.002099,  0.002000, True),
    ( 0.002101,  0.002000, False),
    ( 0.001901,  0.002000, True),
    ( 0.001899,  0.002000, False),
    (-0.001049, -0.001000, True),
    (-0.001051, -0.001000, False),
    (-0.000951, -0.001000, True),
    (-0.000949, -0.001000, False),
    ( 0.0000299, 0.0000100, True),
    ( 0.0000301, 0.0000100, False),
    (-0.0000099, 0.0000100, True),
    (-0.0000101, 0.0000100, False),
])
def test_agreement_limits(measured, table, result):
    assert agrees(measured, table) == result


# ---------------------------------------------------------------
# Liberty tables
# ---------------------------------------------------------------

def test_pin_table_values(library):
    assert pin_energy(library, "fall_power", 0.01) == pytest.approx(0.0029267616)
    assert pin_energy(library, "rise_power", 1.5, when="!B&!Y") == pytest.approx(-0.0004314834)


@pytest.mark.parametrize("kind, slew, when, message", [
    ("rise_power", 0.1223, "B&!Y",  "0 tables, not one"),
    ("rise_power", 0.013,  SIDE,    r"slew \(ns\) 0.013 is not in the index"),
])
def test_table_not_found_fails(library, kind, slew, when, message):
    with pytest.raises(LibertyReadError, match=message):
        pin_energy(library, kind, slew, when=when)


@pytest.mark.parametrize("old, new, message", [
    ("values (\"-0.0011118410, ", "values (\"-0.0011118410, x, ", "'x' is not a number"),
    ("values (\"-0.0011118410, ", "values (\"",                    "6 values for 7 slews"),
    ("rise_power (energy_7) {\n                    index_1 (\"0.0100000000, 0.0230000000, 0.0531000000, "
     "0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000\");\n                    values (\"-0.0011118410",
     "rise_power (energy_7x7) {\n                    index_1 (\"0.0100000000, 0.0230000000, 0.0531000000, "
     "0.1223000000, 0.2820000000, 0.6502000000, 1.5000000000\");\n                    values (\"-0.0011118410",
     "is not indexed by input_transition_time alone"),
])
def test_garbled_pin_table_fails(tmp_path, old, new, message):
    text = TYPICAL.read_text()
    assert text.count(old) == 1
    case = tmp_path / "case.lib"
    case.write_text(text.replace(old, new))

    with pytest.raises(LibertyReadError, match=message):
        pin_energy(libread.read_liberty(case), "rise_power", 0.1223)


# ---------------------------------------------------------------
# ngspice output that must fail
# ---------------------------------------------------------------

def garbled(old, new):
    text = DECK.read_text().replace("../build/extracted/", f"{ROOT}/build/extracted/")
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("case, old, new, message", [
    ("no_energy",   ".meas tran e_rise",         "* .meas tran e_rise",     "printed no e_rise"),
    ("failed_meas", "val={vdd * lower} fall=1",  "val={vdd * 2} fall=1",    "slew_in .*out of interval"),
    ("no_node",     "min v(Y)",                  "min v(Z)",                "no such vector as 'v\\(z\\)'"),
    ("no_number",   "param='-vdd * (q_pwr_rise + q_pb_rise)'",
                    "param='-vdd * (q_pwr_rise + q_pb_rise) / 0'",          "e_rise += +failed"),
])
def test_garbled_run_fails(case, old, new, message):
    with pytest.raises(SpiceError, match=message):
        spice.run(DECK, RUNS / case, FIGURES, text=garbled(old, new))
