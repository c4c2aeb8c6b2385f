# ---------------------------------------------------------------
# test_mutex_hand.py : hand tau of ump_mutex_1 against the bench
# ---------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
WIRING    = ROOT / "tests" / "cases" / "mutex" / "mutex_wiring.spice"
FOLDER    = ROOT / "build" / "tests" / "mutex_hand"
VDD       = 1.8

sys.path.insert(0, str(ROOT))
from benches import hand
from benches import mutex_hand
from benches.hand import HandError
from benches.spice import SpiceError

# The estimate leaves out the doubling of the L1 to L2 coupling in the
# differential mode, the source degeneration of the stacked nfet and
# both devices' output conductance, all of which make it fast, so it
# should not exceed the bench's tau. On the extracted cell at tt it came
# to 0.63 of the bench (34.5 ps against 54.9 ps), and a factor of 2
# either way (0.31 or 1.26) falls outside the band.
TAU_BAND = (0.4, 1.0)

# gate and junction capacitances as in test_hand.py
FAKE_DEVICES = {
    "gate":     {"n": 0.5e-15, "p": 0.6e-15},
    "junction": {"n": 0.2e-15, "p": 0.25e-15},
}
FAKE_POINT = {"vm": 0.8, "gm_n": 80e-6, "gm_p": 60e-6}

# Stands in for ngspice, printing the text it is given.
ECHO = """\
#!{python}
import os
print(os.environ["ECHO_TEXT"])
"""

GOOD_OP = "vm = 8.035506e-01\ngm_n = 8.357515e-05\ngm_p = 5.954784e-05"


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    if not os.environ.get("PDK"):
        monkeypatch.setenv("PDK", "sky130A")


# ---------------------------------------------------------------
# the estimate on the extracted cell against the bench on the same
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(mutex_tt):
    return mutex_tt[1]["tau"] * 1e12


@pytest.fixture(scope="module")
def guess(mutex_tt):
    extracted = mutex_tt[0]
    with pytest.MonkeyPatch.context() as patch:
        if not os.environ.get("PDK_ROOT"):
            patch.setenv("PDK_ROOT", "/opt/pdk")
        if not os.environ.get("PDK"):
            patch.setenv("PDK", "sky130A")
        devices = hand.operating_point(FOLDER / "devices")
        return mutex_hand.estimate(devices, mutex_hand.metastable(FOLDER / "op"), extracted)


def test_tau_within_band(simulated, guess):
    ratio = guess["tau_ps"] / simulated
    print(f"hand {guess['tau_ps']:.2f} ps, bench {simulated:.2f} ps, ratio {ratio:.3f}")
    assert hand.in_band(ratio, TAU_BAND), f"hand {guess['tau_ps']:.2f} ps, bench {simulated:.2f} ps"


def test_factor_of_two_either_way_fails(simulated, guess):
    ratio = guess["tau_ps"] / simulated
    assert not hand.in_band(2 * ratio, TAU_BAND)
    assert not hand.in_band(ratio / 2, TAU_BAND)


def test_metastable_point_is_inside_the_supply(guess):
    assert 0.3 * VDD < guess["vm"] < 0.7 * VDD


# ---------------------------------------------------------------
# node sum and formula
# ---------------------------------------------------------------

def test_node_sum_and_tau():
    found = mutex_hand.estimate(FAKE_DEVICES, FAKE_POINT, WIRING)
    gates = 0.5e-15 * (0.42 + 0.65) / 0.6 + 0.6e-15 * (0.64 + 1.0) / 0.64
    junctions = 0.2e-15 * 0.1885 / 0.174 + 0.25e-15 * (0.145 + 0.145 + 0.1856) / 0.1856
    farads = 0.5e-15 + gates + junctions
    assert found["c_fF"] == pytest.approx(farads * 1e15)
    assert found["gm_uS"] == pytest.approx(140.0)
    assert found["tau_ps"] == pytest.approx(farads / 140e-6 * 1e12)


def test_node_names_in_either_case(tmp_path):
    # Magic writes the latch nets of ump_mutex_1 in lower case
    case = tmp_path / "case.spice"
    case.write_text(WIRING.read_text().replace(" L1 ", " l1 ").replace(" L2 ", " l2 "))
    found, written = (mutex_hand.estimate(FAKE_DEVICES, FAKE_POINT, path) for path in (case, WIRING))
    assert found["tau_ps"] == pytest.approx(written["tau_ps"])


def test_latch_widths_leave_out_the_filter():
    _, devices = hand.read_netlist(WIRING, mutex_hand.CELL)
    assert mutex_hand.latch_widths(devices) == {"n": 0.65, "p": 1.0}


@pytest.mark.parametrize("old, new, message", [
    ("X0 L1 L2 s1 VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.0943 ps=0.94 w=0.65",
     "X0 L1 L2 s1 VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.0943 ps=0.94 w=0.75", "nfets .* are 0.75 um wide"),
    ("X2 L1 L2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1",
     "X2 L1 L2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=0.9", "pfets .* are 0.9 um wide"),
])
def test_resized_latch_fails(tmp_path, old, new, message):
    text = WIRING.read_text()
    assert old in text
    case = tmp_path / "case.spice"
    case.write_text(text.replace(old, new, 1))
    with pytest.raises(HandError, match=message):
        mutex_hand.estimate(FAKE_DEVICES, FAKE_POINT, case)


# ---------------------------------------------------------------
# inputs that must fail
# ---------------------------------------------------------------

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(HandError, match="run make and signoff extract"):
        mutex_hand.estimate(FAKE_DEVICES, FAKE_POINT, tmp_path / "ump_mutex_1.spice")


def test_node_without_wiring_fails(tmp_path):
    text = WIRING.read_text()
    case = tmp_path / "case.spice"
    case.write_text(text.replace("C0 L1 VGND 0.4f\n", "").replace("C1 L1 L2 0.1f\n", ""))
    with pytest.raises(HandError, match="no wiring capacitance on L1"):
        mutex_hand.estimate(FAKE_DEVICES, FAKE_POINT, case)


def echo(monkeypatch, text, name):
    fake = FOLDER / "echo" / name / "bin" / "ngspice"
    fake.parent.mkdir(parents=True, exist_ok=True)
    fake.write_text(ECHO.format(python=sys.executable))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("ECHO_TEXT", text)
    return mutex_hand.metastable(FOLDER / "echo" / name / "op")


def test_echoed_op_passes(monkeypatch):
    # the stand-in itself is sound, so the edits below are what fail
    assert echo(monkeypatch, GOOD_OP, "good")["gm_n"] == pytest.approx(8.357515e-05, abs=0)


@pytest.mark.parametrize("old, new, error, message", [
    ("gm_n = 8.357515e-05", "gm_n = 8.357515e-05.1", SpiceError, "is not a number"),
    ("gm_p = 5.954784e-05", "gm_p = ",               SpiceError, "printed no gm_p"),
    ("vm = 8.035506e-01\n", "",                      SpiceError, "printed no vm"),
    ("vm = 8.035506e-01",   "vm = 1.9",              HandError,  "outside the 1.8 V supply"),
    ("gm_p = 5.954784e-05", "gm_p = -5.954784e-05",  HandError,  "gm_p = -5.95478e-05 S is not positive"),
])
def test_garbled_op_fails(monkeypatch, old, new, error, message):
    assert old in GOOD_OP
    with pytest.raises(error, match=message):
        echo(monkeypatch, GOOD_OP.replace(old, new), "garbled")
