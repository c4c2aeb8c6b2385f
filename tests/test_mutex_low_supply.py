# ---------------------------------------------------------------
# test_mutex_low_supply.py : extracted mutex grants at 0.6 V, nominal devices
# ---------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "ump_mutex_1.spice"
FOLDER    = ROOT / "build" / "tests" / "mutex_low_supply"
VDD       = 0.6

sys.path.insert(0, str(ROOT))
from benches import spice

# R1 alone, R2 waiting behind it, the hand-over, the release. At 0.6 V a
# stage of the cell takes a fraction of a microsecond, so each step
# waits 4 us before it is sampled.
DECK = """\
* ump_mutex_1 grants at {vdd} V, {corner}
.lib {models} {corner}
.temp {temp}
.include {netlist}
Vdd vpwr 0 {vdd}
Vr1 r1 0 pwl(0 0 1u 0 1.1u {vdd} 10u {vdd} 10.1u 0)
Vr2 r2 0 pwl(0 0 5u 0 5.1u {vdd} 15u {vdd} 15.1u 0)
X1 r1 r2 0 0 vpwr vpwr g1 g2 ump_mutex_1
C1 g1 0 5f
C2 g2 0 5f
.tran 10n 20u
.control
run
meas tran g1_alone find v(g1) at=4.9u
meas tran g2_alone find v(g2) at=4.9u
meas tran g1_held find v(g1) at=9.9u
meas tran g2_held find v(g2) at=9.9u
meas tran g1_over find v(g1) at=14.9u
meas tran g2_over find v(g2) at=14.9u
meas tran g1_rest find v(g1) at=19.9u
meas tran g2_rest find v(g2) at=19.9u
let lower = (v(g1) + v(g2) - abs(v(g1) - v(g2))) / 2
meas tran both max lower
.endc
.end
"""

# step   G1  G2
EXPECTED = {
    "alone": (1, 0),
    "held":  (1, 0),
    "over":  (0, 1),
    "rest":  (0, 0),
}

# a grant is at its rail within a tenth of the supply
BAND = 0.10


@pytest.mark.parametrize("corner, temp", [("tt", 25), ("ss", 100)])
def test_grants_at_the_lowest_supply(corner, temp, monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    if not EXTRACTED.is_file():
        pytest.fail(f"no {EXTRACTED.relative_to(ROOT)}, run make lib")
    text = DECK.format(vdd=VDD, corner=corner, temp=temp, netlist=EXTRACTED,
                       models=spice.kit_root() / "libs.tech/combined/sky130.lib.spice")
    wanted = [f"{grant}_{step}" for step in EXPECTED for grant in ("g1", "g2")] + ["both"]
    found = spice.run("low_supply.sp", FOLDER / corner, wanted, text=text)

    for step, levels in EXPECTED.items():
        for grant, level in zip(("g1", "g2"), levels):
            assert abs(found[f"{grant}_{step}"] - level * VDD) < BAND * VDD, (step, grant, found[f"{grant}_{step}"])
    assert found["both"] < BAND * VDD
