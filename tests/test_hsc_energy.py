# ---------------------------------------------------------------
# test_hsc_energy.py : hand estimate of ump_hsc_1's energy per
# handshake against a simulation of the comparison deck
# ---------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
WIRING    = CASES / "hand" / "hsc_wiring.spice"
EXTRACTED = ROOT / "build" / "extracted" / "ump_hsc_1.spice"
DECK      = ROOT / "benches" / "hsc_kit_compare.sp"
FOLDER    = ROOT / "build" / "tests" / "hsc_energy"

sys.path.insert(0, str(ROOT))
from benches import hand, hsc_energy, spice
from benches.hand import HandError

# C V^2 of the nodes that swing whole is the least a handshake can
# draw; crowbar current and the part swings of the stacks' inner nodes
# add less than as much again. A figure wrong by 2 either way leaves
# 0.5 to 1.0.
ENERGY_BAND = (0.5, 1.0)

FAKE_DEVICES = {
    "gate":     {"n": 0.5e-15, "p": 0.6e-15},
    "junction": {"n": 0.2e-15, "p": 0.25e-15},
}


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


# ---------------------------------------------------------------
# the estimate on a hand-written netlist
# ---------------------------------------------------------------

def test_node_sums():
    found = hsc_energy.estimate(0.01, FAKE_DEVICES, WIRING)["nodes_fF"]

    # Wb: its wire and the gates of the drive-1 inverter, 0.65 and 1.0 um wide
    assert found["Wb"] == pytest.approx(0.3 + 0.5 * 0.65 / 0.6 + 0.6 * 1.0 / 0.64)
    # WACK: its wire, both drains at the operating point's areas, one 0.6 um gate
    assert found["WACK"] == pytest.approx(0.4 + 0.2 + 0.25 + 0.5)
    # Wbb: its wire and half the operating point's drain area
    assert found["Wbb"] == pytest.approx(0.5 + 0.2 / 2)
    for node, wire in (("Fb", 0.1), ("F", 0.2), ("Rb", 0.6), ("R", 0.7), ("RACK", 0.8)):
        assert found[node] == pytest.approx(wire)


def test_estimate_formula():
    found = hsc_energy.estimate(0.01, FAKE_DEVICES, WIRING)

    nodes = 0.1 + 0.2 + (0.3 + 0.5 * 0.65 / 0.6 + 0.6 / 0.64) + 1.35 + 0.6 + 0.6 + 0.7 + 0.8
    # both 10 fF loads swing once each way in a handshake
    assert found["energy_fJ"] == pytest.approx((nodes + 2 * 10.0) * 1.8 ** 2)


def test_node_missing_from_the_netlist_fails(tmp_path):
    case = tmp_path / "case.spice"
    case.write_text(WIRING.read_text().replace("Cw6 R VGND 0.7f\n", ""))
    with pytest.raises(HandError, match="no wiring capacitance on R"):
        hsc_energy.estimate(0.01, FAKE_DEVICES, case)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HandError, match="run make and signoff extract"):
        hsc_energy.estimate(0.01, FAKE_DEVICES, tmp_path / "none.spice")


# ---------------------------------------------------------------
# the bench's load and energy
# ---------------------------------------------------------------

def test_bench_load_is_the_decks():
    assert hsc_energy.bench_load() == pytest.approx(0.01)


@pytest.mark.parametrize("old, new, message", [
    (".param load  = 10f", ".param load  = 10f\n.param load  = 20f", "2 lines .param load"),
    (".param load  = 10f", ".param lode  = 10f",                     "0 lines .param load"),
    (".param load  = 10f", ".param load  = 10x",                     "cannot read value '10x'"),
])
def test_garbled_bench_load_fails(tmp_path, old, new, message):
    text = DECK.read_text()
    assert old in text
    case = tmp_path / "deck.sp"
    case.write_text(text.replace(old, new, 1))
    with pytest.raises(HandError, match=message):
        hsc_energy.bench_load(case)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(HandError, match="no bench"):
        hsc_energy.bench_load(tmp_path / "none.sp")


def values(tmp_path, *rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\n" + "".join(f"{row},{where},{value}\n" for row, where, value in rows))
    return path


def test_bench_energy_takes_its_corner(tmp_path):
    path = values(tmp_path, ("hsc_energy_fj", "ss_100C_1v60", "61.0"), ("hsc_energy_fj", "tt_025C_1v80", "83.5"),
                  ("kit_energy_fj", "tt_025C_1v80", "120.0"))
    assert hsc_energy.bench_energy(path) == 83.5


@pytest.mark.parametrize("rows, message", [
    ([("hsc_energy_fj", "ss_100C_1v60", "61.0")],                                   "0 values"),
    ([("hsc_energy_fj", "tt_025C_1v80", "83.5"), ("hsc_energy_fj", "tt_025C_1v80", "84.0")], "2 values"),
    ([("hsc_energy_fj", "tt_025C_1v80", "eighty")],                                 "not a number"),
])
def test_bad_bench_energy_fails(tmp_path, rows, message):
    with pytest.raises(HandError, match=message):
        hsc_energy.bench_energy(values(tmp_path, *rows))


def test_missing_values_fail(tmp_path):
    with pytest.raises(HandError, match="run signoff run"):
        hsc_energy.bench_energy(tmp_path / "none.csv")


# ---------------------------------------------------------------
# the estimate on the extracted cell against the deck on the same
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated():
    with pytest.MonkeyPatch.context() as patch:
        if not os.environ.get("PDK_ROOT"):
            patch.setenv("PDK_ROOT", "/opt/pdk")
        if not EXTRACTED.is_file():
            pytest.fail(f"no {EXTRACTED.relative_to(ROOT)}, run make")
        root = spice.kit_root()
        text = "\n".join([
            "* hsc_kit_compare on the extracted ump_hsc_1 at tt",
            f".lib {root}/libs.tech/combined/sky130.lib.spice tt",
            f".include {root}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
            f".include {EXTRACTED}",
            ".param vdd = 1.8",
            ".temp 25",
            f".include {DECK}",
            ".end", ""])
        return spice.run("hsc_kit_compare.sp", FOLDER / "extracted", ["hsc_energy_fj"], text=text)["hsc_energy_fj"]


@pytest.fixture(scope="module")
def guess():
    with pytest.MonkeyPatch.context() as patch:
        if not os.environ.get("PDK_ROOT"):
            patch.setenv("PDK_ROOT", "/opt/pdk")
        return hsc_energy.estimate(hsc_energy.bench_load(), hand.operating_point(FOLDER / "op"))


def test_energy_within_band(simulated, guess):
    ratio = guess["energy_fJ"] / simulated
    print(f"hand {guess['energy_fJ']:.1f} fJ, deck {simulated:.1f} fJ, ratio {ratio:.2f}")
    assert hand.in_band(ratio, ENERGY_BAND), f"hand {guess['energy_fJ']:.1f} fJ, deck {simulated:.1f} fJ"


def test_node_names_in_either_case(tmp_path):
    # SPICE ignores case; Magic writes the inner nets of ump_hsc_1 in lower case
    case = tmp_path / "case.spice"
    case.write_text(WIRING.read_text().replace(" Wb ", " wb ").replace("Cw0 Fb ", "Cw0 fb "))
    found, written = (hsc_energy.estimate(0.01, FAKE_DEVICES, path) for path in (case, WIRING))
    assert found["energy_fJ"] == pytest.approx(written["energy_fJ"])
