# ---------------------------------------------------------------
# test_hand.py : hand estimate of ump_c2_1 against its Liberty
# ---------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
SMALL   = CASES / "liberty" / "c2_small.lib"
WIRING  = CASES / "hand" / "c2_wiring.spice"
TYPICAL = ROOT / "build" / "lib" / "tt_025C_1v80" / "umpirecells__tt_025C_1v80.lib"

sys.path.insert(0, str(ROOT))
from benches import hand
from benches.hand import HandError
from umpirecells.libread import LibertyReadError

# The estimate drives each node with Idsat from a step, the most drive
# the stage can have, so it should not come out slower than the table;
# the input ramp and the current lost below Vdsat cost it less than
# half. A table wrong by 2 either way leaves 0.5 to 1.0.
DELAY_BAND = (0.5, 1.0)

# C * V^2 of the switched nodes is the least a rise and fall can draw;
# crowbar current while yb moves and the part swings of nu, nv, pu
# and pv add less than as much again.
ENERGY_BAND = (0.5, 1.0)

FAKE_DEVICES = {
    "current":  {"n": 2e-4,    "p": 1e-4},
    "gate":     {"n": 0.5e-15, "p": 0.6e-15},
    "junction": {"n": 0.2e-15, "p": 0.25e-15},
}


# ---------------------------------------------------------------
# characterised cell
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def typical():
    if not TYPICAL.is_file():
        pytest.fail(f"no {TYPICAL.relative_to(ROOT)}, run make lib")
    return hand.liberty_point(TYPICAL)


@pytest.fixture(scope="module")
def guess():
    return hand.estimate(hand.POINT[1], hand.operating_point())


def test_rise_delay_within_band(typical, guess):
    ratio = guess["rise_ns"] / typical["cell_rise_ns"]
    assert hand.in_band(ratio, DELAY_BAND), f"hand {guess['rise_ns']:.4f} ns, cell_rise {typical['cell_rise_ns']:.4f} ns"


def test_fall_estimate_is_no_rise(typical, guess):
    # Against cell_fall the rise estimate stays in the band (0.92 here),
    # so the fall estimate is the swapped edge that must show.
    ratio = guess["fall_ns"] / typical["cell_rise_ns"]
    assert not hand.in_band(ratio, DELAY_BAND), f"ratio {ratio:.2f}"


def test_energy_within_band(typical, guess):
    ratio = guess["energy_pJ"] / typical["energy_pJ"]
    assert hand.in_band(ratio, ENERGY_BAND), f"hand {guess['energy_pJ']:.5f} pJ, Liberty {typical['energy_pJ']:.5f} pJ"


# ---------------------------------------------------------------
# band edges
# ---------------------------------------------------------------

@pytest.mark.parametrize("ratio, inside", [
    (0.499, False), (0.501, True), (0.999, True), (1.001, False),
])
def test_band_edges(ratio, inside):
    assert hand.in_band(ratio, DELAY_BAND) == inside


# ---------------------------------------------------------------
# node sums and stages
# ---------------------------------------------------------------

def test_node_sums():
    capacitors, devices = hand.read_netlist(WIRING)

    assert hand.wiring(capacitors, "yb") == pytest.approx(3e-16)
    assert hand.wiring(capacitors, "Y") == pytest.approx(6e-16)
    assert hand.node_capacitance("yb", capacitors, devices, FAKE_DEVICES) == pytest.approx(1.5e-15)
    assert hand.node_capacitance("Y", capacitors, devices, FAKE_DEVICES) == pytest.approx(1.05e-15)


def test_estimate_formula():
    found = hand.estimate(0.001, FAKE_DEVICES, WIRING)

    # rise: 1.5 fF by two nfets, then 2.05 fF by one pfet
    assert found["rise_ns"] == pytest.approx(1.5e-15 * 0.9 / 1e-4 * 1e9 + 2.05e-15 * 0.9 / 1e-4 * 1e9)
    # fall: 1.5 fF by two pfets, then 2.05 fF by one nfet
    assert found["fall_ns"] == pytest.approx(1.5e-15 * 0.9 / 0.5e-4 * 1e9 + 2.05e-15 * 0.9 / 2e-4 * 1e9)
    assert found["energy_pJ"] == pytest.approx((1.5e-15 + 1.05e-15) * 1.8 ** 2 * 1e12)


# ---------------------------------------------------------------
# Liberty point
# ---------------------------------------------------------------

def test_small_liberty_point():
    found = hand.liberty_point(SMALL)

    assert found["cell_rise_ns"] == pytest.approx(0.08 + 0.30 * 0.1223 + 11.0 * 0.0233, abs=1e-4)
    assert found["cell_fall_ns"] == pytest.approx(0.09 + 0.25 * 0.1223 + 6.0 * 0.0233, abs=1e-4)
    assert found["energy_pJ"] == pytest.approx(0.050525 - 0.018035, abs=1e-9)


def test_point_off_the_grid_fails():
    with pytest.raises(LibertyReadError, match=r"load \(pF\) 0.013 is not in the index"):
        hand.liberty_point(SMALL, at=(0.1223, 0.013))


def test_two_power_tables_fail(tmp_path):
    text  = SMALL.read_text()
    start = text.index("            internal_power () {\n                related_pin : \"A\";")
    end   = text.index("            internal_power () {\n                related_pin : \"B\";")
    case  = tmp_path / "twice.lib"
    case.write_text(text[:end] + text[start:end] + text[end:])

    with pytest.raises(HandError, match="2 tables of rise_power"):
        hand.liberty_point(case)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyReadError, match="no Liberty file"):
        hand.liberty_point(tmp_path / "none.lib")


# ---------------------------------------------------------------
# netlists that must fail
# ---------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HandError, match="run make and signoff extract"):
        hand.read_netlist(tmp_path / "none.spice")


@pytest.mark.parametrize("old, new, message", [
    ("Cw2 Y VPWR 0.5f",        "Cw2 Y 0.5f",           "is not C NODE NODE VALUE"),
    ("Cw2 Y VPWR 0.5f",        "Cw2 Y VPWR 0.5x",      "cannot read value '0.5x'"),
    ("Cw2 Y VPWR 0.5f",        "Cw2 Y VPWR nan",       "cannot read value 'nan'"),
    ("sky130_fd_pr__nfet_01v8 ad=0.087", "sky130_fd_pr__nfet_01v8_lvt ad=0.087", "is not sky130_fd_pr__nfet_01v8"),
    (".subckt ump_c2_1",       ".subckt ump_c2_2",     "no subcircuit ump_c2_1"),
    ("Cw2 Y VPWR 0.5f",        "R0 Y VPWR 10",         "cannot read 'R0 Y VPWR 10'"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = WIRING.read_text()
    assert old in text
    case = tmp_path / "case.spice"
    case.write_text(text.replace(old, new, 1))

    with pytest.raises(HandError, match=message.replace("(", r"\(").replace(")", r"\)")):
        hand.read_netlist(case)


def test_node_without_wiring_fails():
    capacitors, _ = hand.read_netlist(WIRING)
    with pytest.raises(HandError, match="no wiring capacitance on nu"):
        hand.wiring(capacitors, "nu")
