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

# The estimate gives each stage its full saturated drive, with no fight
# from the device that is turning off and no charge for the stack's
# inner node, so it should not come out slower than the table, and
# those cost it less than half. A table wrong by 2 either way leaves
# 0.5 to 1.0.
DELAY_BAND = (0.5, 1.0)

# C * V^2 of the switched nodes is the least a rise and fall can draw;
# crowbar current while yb moves and the part swings of nu, nv, pu
# and pv add less than as much again.
ENERGY_BAND = (0.5, 1.0)

# ramp shares 1/2 - (1 - vT) / (1 + alpha): n1 0.25, p1 0.3, n2 0.1, p2 0.2
FAKE_DEVICES = {
    "drive": {
        "n1": {"current": 2e-4,   "threshold": 0.45, "alpha": 2.0},
        "p1": {"current": 1e-4,   "threshold": 0.9,  "alpha": 1.5},
        "n2": {"current": 1.2e-4, "threshold": 0.36, "alpha": 1.0},
        "p2": {"current": 0.5e-4, "threshold": 0.72, "alpha": 1.0},
    },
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
    return hand.estimate(*hand.POINT, hand.operating_point())


def delays_in_band(guess, liberty):
    return {edge: hand.in_band(guess[f"{edge}_ns"] / liberty[f"cell_{edge}_ns"], DELAY_BAND)
            for edge in ("rise", "fall")}


def test_rise_delay_within_band(typical, guess):
    ratio = guess["rise_ns"] / typical["cell_rise_ns"]
    assert hand.in_band(ratio, DELAY_BAND), f"hand {guess['rise_ns']:.4f} ns, cell_rise {typical['cell_rise_ns']:.4f} ns"


def test_fall_delay_within_band(typical, guess):
    ratio = guess["fall_ns"] / typical["cell_fall_ns"]
    assert hand.in_band(ratio, DELAY_BAND), f"hand {guess['fall_ns']:.4f} ns, cell_fall {typical['cell_fall_ns']:.4f} ns"


@pytest.mark.xfail(strict=True, reason="with the ramp and stack terms the fall estimate is 0.53 of cell_rise, "
                                       "inside the band; a swap shows on the rise edge instead")
def test_fall_estimate_is_no_rise(typical, guess):
    ratio = guess["fall_ns"] / typical["cell_rise_ns"]
    assert not hand.in_band(ratio, DELAY_BAND), f"ratio {ratio:.2f}"


def test_swapped_liberty_fails(tmp_path, guess):
    # A->Y cell_rise and cell_fall tables traded in a copy of the typical Liberty
    text   = TYPICAL.read_text()
    rise   = text.index("cell_rise (delay_7x7)", text.index('related_pin : "A";\n                timing_sense'))
    fall   = text.index("cell_fall (delay_7x7)", rise)
    tables = [text[start:text.index("}", start) + 1] for start in (rise, fall)]
    moved  = [tables[1].replace("cell_fall", "cell_rise", 1), tables[0].replace("cell_rise", "cell_fall", 1)]
    case   = tmp_path / "swapped.lib"
    case.write_text(text[:rise] + moved[0] + text[rise + len(tables[0]):fall] + moved[1] + text[fall + len(tables[1]):])

    swapped = hand.liberty_point(case)
    assert swapped["cell_rise_ns"] == pytest.approx(hand.liberty_point(TYPICAL)["cell_fall_ns"])
    assert not all(delays_in_band(guess, swapped).values()), delays_in_band(guess, swapped)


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
    # 0.06 ns slew, a 0.1 ns ramp
    found = hand.estimate(0.06, 0.001, FAKE_DEVICES, WIRING)

    # rise: 1.5 fF by the nfet stack from the input ramp, then 2.05 fF by
    # one pfet from the ramp of yb
    yb_fall = 1.5e-15 * 1.8 / 1.2e-4
    assert found["rise_ns"] * 1e-9 == pytest.approx(yb_fall / 2 + 0.1 * 1e-10 + 2.05e-15 * 1.8 / 1e-4 / 2 + 0.3 * yb_fall)
    # fall: 1.5 fF by the pfet stack, then 2.05 fF by one nfet
    yb_rise = 1.5e-15 * 1.8 / 0.5e-4
    assert found["fall_ns"] * 1e-9 == pytest.approx(yb_rise / 2 + 0.2 * 1e-10 + 2.05e-15 * 1.8 / 2e-4 / 2 + 0.25 * yb_rise)
    assert found["energy_pJ"] == pytest.approx((1.5e-15 + 1.05e-15) * 1.8 ** 2 * 1e12)


# ---------------------------------------------------------------
# power-law fit
# ---------------------------------------------------------------

def law(threshold, alpha):
    return [1e-4 * (percent / 100 * 1.8 - threshold) ** alpha for percent in hand.DRIVES]


@pytest.mark.parametrize("threshold, alpha", [(0.5, 1.3), (0.8, 1.6), (0.01, 1.0), (0.89, 2.0)])
def test_power_law_fit(threshold, alpha):
    found = hand.power_law(law(threshold, alpha))
    assert found == pytest.approx((threshold, alpha), rel=1e-6)


@pytest.mark.parametrize("currents, message", [
    (law(-0.01, 1.3),        "fit no threshold between 0 and 0.9 V"),
    ([1e-4, 1e-4, 5e-5],     "do not fall with the drive"),
    ([1e-4, 5e-5, 6e-5],     "do not fall with the drive"),
    ([1e-4, 5e-5, 0.0],      "do not fall with the drive"),
    ([1e-4, 0.99e-4, 1e-10], "fit no threshold"),
])
def test_power_law_fit_fails(currents, message):
    with pytest.raises(HandError, match=message):
        hand.power_law(currents)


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
    ("VNB sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.087",
     "VNB sky130_fd_pr__nfet_01v8 pd=0.89 as=0.087",   "case.spice:9: device X2 has no ad"),
    ("sky130_fd_pr__pfet_01v8_hvt ad=0.1856 pd=1.86 as=0.0928",
     "sky130_fd_pr__pfet_01v8_hvt ad=0.1856 pd=1.86",  "case.spice:7: device X0 has no as"),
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
