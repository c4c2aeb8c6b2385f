# ---------------------------------------------------------------
# test_second_deck.py : plain PULSE deck against the Liberty
# ---------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "benches" / "c2_second.sp"
SPICE   = ROOT / "tests" / "cases" / "spice"
TYPICAL = ROOT / "build" / "lib" / "tt_025C_1v80" / "umpirecells__tt_025C_1v80.lib"
FOLDER  = ROOT / "build" / "second"
RUNS    = ROOT / "build" / "tests" / "spice"

sys.path.insert(0, str(ROOT))
from benches import spice
from benches.spice import SpiceError
from umpirecells import libread

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}

# arcs allows 5% or 2 ps; edges closer than 10% cannot be told apart
SHARE    = 0.05
FLOOR_NS = 0.002
APART    = 0.10


def agrees(measured, table):
    return abs(measured - table) <= max(SHARE * table, FLOOR_NS)


def apart(one, other):
    return abs(one - other) > APART * min(one, other)


def deck_params(path=DECK):
    found = {}
    for name, number, unit in re.findall(r"^\.param\s+(\w+)\s*=\s*([\d.]+)([fpn]?)\s*$", path.read_text(), re.M):
        found[name] = float(number) * SCALE[unit]
    return found


# ---------------------------------------------------------------
# deck against the Liberty
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    if not TYPICAL.is_file():
        pytest.fail(f"no {TYPICAL.relative_to(ROOT)}, run make lib")
    return libread.read_liberty(TYPICAL)


@pytest.fixture(scope="module")
def point(library):
    params = deck_params()
    at     = (params["slew"] * 1e9, params["load"] * 1e12)

    rise = libread.arc_value(library, "ump_c2_1", "Y", "A", "cell_rise", "B", at)
    fall = libread.arc_value(library, "ump_c2_1", "Y", "A", "cell_fall", "!B", at)
    assert len(rise) == 1 and len(fall) == 1
    return {"params": params, "rise": rise[0][0], "fall": fall[0][0]}


@pytest.fixture(scope="module")
def measured():
    return spice.run(DECK, FOLDER, ["delay_rise", "slew_rise", "slew_in", "y_held", "y_final"])


def test_deck_thresholds_are_the_librarys(library, point):
    params = point["params"]
    for edge in ("rise", "fall"):
        assert float(library.simple[f"slew_lower_threshold_pct_{edge}"]) == pytest.approx(params["lower"] * 100)
        assert float(library.simple[f"slew_upper_threshold_pct_{edge}"]) == pytest.approx(params["upper"] * 100)
        assert float(library.simple[f"input_threshold_pct_{edge}"]) == 50
        assert float(library.simple[f"output_threshold_pct_{edge}"]) == 50
    assert float(library.simple["slew_derate_from_library"]) == pytest.approx(params["derate"])
    assert float(library.simple["nom_voltage"]) == pytest.approx(params["vdd"])


def test_deck_ran_as_meant(point, measured):
    vdd = point["params"]["vdd"]

    assert measured["slew_in"] == pytest.approx(point["params"]["slew"], rel=0.01)
    assert measured["y_held"] < 0.1 * vdd
    assert measured["y_final"] > 0.9 * vdd


def test_rise_delay_matches_cell_rise(point, measured):
    delay = measured["delay_rise"] * 1e9
    assert agrees(delay, point["rise"]), f"deck {delay:.4f} ns, cell_rise {point['rise']:.4f} ns"


def test_rise_delay_is_no_cell_fall(point, measured):
    delay = measured["delay_rise"] * 1e9
    assert apart(point["rise"], point["fall"]), \
        f"cell_rise {point['rise']:.4f} and cell_fall {point['fall']:.4f} ns are too close here, move the deck's point"
    assert not agrees(delay, point["fall"]), f"deck {delay:.4f} ns, cell_fall {point['fall']:.4f} ns"


# ---------------------------------------------------------------
# limits
# ---------------------------------------------------------------

@pytest.mark.parametrize("measured, table, result", [
    (0.2099, 0.2000, True),
    (0.2101, 0.2000, False),
    (0.1901, 0.2000, True),
    (0.1899, 0.2000, False),
    (0.0319, 0.0300, True),
    (0.0321, 0.0300, False),
    (0.0281, 0.0300, True),
    (0.0279, 0.0300, False),
])
def test_agreement_limits(measured, table, result):
    assert agrees(measured, table) == result


@pytest.mark.parametrize("one, other, result", [
    (0.2199, 0.2000, False),
    (0.2201, 0.2000, True),
    (0.2000, 0.2199, False),
    (0.2000, 0.2201, True),
])
def test_apart_limits(one, other, result):
    assert apart(one, other) == result


def test_point_off_the_grid_fails(library):
    with pytest.raises(libread.LibertyReadError, match="is not in the index"):
        libread.arc_value(library, "ump_c2_1", "Y", "A", "cell_rise", "B", (0.1223, 0.013))


# ---------------------------------------------------------------
# runner
# ---------------------------------------------------------------

def test_runner_reads_a_figure():
    found = spice.run(SPICE / "rc_good.sp", RUNS / "good", ["t_half"])
    assert 0.6e-9 < found["t_half"] < 0.8e-9


@pytest.mark.parametrize("case, message", [
    ("rc_failed_meas",    "failed"),
    ("rc_nan",            "t_half = nan"),
    ("rc_unknown_subckt", "exited with 1"),
])
def test_runner_fails(case, message):
    with pytest.raises(SpiceError, match=message):
        spice.run(SPICE / f"{case}.sp", RUNS / case, ["t_half"])


def test_runner_fails_on_a_missing_figure():
    with pytest.raises(SpiceError, match="printed no t_full"):
        spice.run(SPICE / "rc_good.sp", RUNS / "missing_figure", ["t_half", "t_full"])


def test_runner_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(SpiceError, match="no deck"):
        spice.run(tmp_path / "none.sp", RUNS / "missing_deck", ["t_half"])


def test_runner_refuses_another_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SpiceError, match="PDK nokit is not sky130A"):
        spice.run(SPICE / "rc_good.sp", RUNS / "nokit", ["t_half"])
