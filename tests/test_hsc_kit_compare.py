# ---------------------------------------------------------------
# test_hsc_kit_compare.py : controller comparison deck figures
# ---------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
DECK   = ROOT / "benches" / "hsc_kit_compare.sp"
FOLDER = ROOT / "build" / "tests" / "hsc_kit_compare"
CELL   = "ump_hsc_1"

sys.path.insert(0, str(ROOT))
from benches import spice
from benches.spice import SpiceError
from umpirecells import netlist

VDD   = 1.8
WHO   = ["hsc", "kit"]
LIMIT = 10.0

# span of each acknowledge between its moves, and its rail there
SPANS = {
    "w0": 0, "w1": 1, "w2": 0, "w3": 1, "w4": 0,
    "r0": 1, "r1": 0, "r2": 1, "r3": 0, "r4": 1,
}

WINDOWS = [f"q{edge}{quiet}" for edge in range(1, 9) for quiet in ("", "q")]

FIGURES = [f"{who}_{name}" for who in WHO for name in (
    "fire_w_ps", "fire_r_ps", "return_w_ps", "return_r_ps", "energy_fj", "settle_pct")]


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


# ---------------------------------------------------------------
# the deck's own formulas on given measures
# ---------------------------------------------------------------

def formula(name):
    found = re.search(rf"(?m)^\.meas tran {name} param=.*(\n\+.*)*", DECK.read_text())
    if not found:
        raise ValueError(f"the deck has no .meas {name}")
    return found[0]


def evaluate(label, given, figure):
    """figure as the deck computes it, from measures given as numbers
    or as the text of a measure."""
    # Batch mode runs nothing for a deck whose measures are all params, so one reads a node.
    lines = [f"* {figure} from given measures", f".param vdd = {VDD}", "V1 a 0 0", "R1 a 0 1k", ".tran 1n 10n",
             ".meas tran anchor find v(a) at=5n"]
    for name, value in given.items():
        text = f"param='{value!r}'" if isinstance(value, float) else value
        lines.append(f".meas tran {name} {text}")
    lines += [formula(figure), ".end", ""]
    return spice.run(f"{label}.sp", FOLDER / "cases" / label, [figure], text="\n".join(lines))[figure]


def on_rails(who, offsets=None):
    # each span at its rail, less the offset given in volts
    offsets = offsets or {}
    return {f"{who}_{span}": rail * VDD + (-1 if rail else 1) * offsets.get(span, 1e-6) for span, rail in SPANS.items()}


@pytest.mark.parametrize("who", WHO)
@pytest.mark.parametrize("span", list(SPANS))
@pytest.mark.parametrize("share, past", [(0.099, False), (0.101, True)])
def test_settle_limit_on_every_span(who, span, share, past):
    value = evaluate(f"settle_{who}_{span}_{share}", on_rails(who, {span: share * VDD}), f"{who}_settle_pct")
    assert value == pytest.approx(share * 100, rel=1e-6)
    assert (value > LIMIT) == past


@pytest.mark.parametrize("first, second", [(0.02, 0.12), (0.12, 0.02)])
def test_settle_takes_the_farthest_either_way(first, second):
    given = on_rails("kit", {"w1": first * VDD, "r3": second * VDD})
    assert evaluate(f"settle_order_{first}", given, "kit_settle_pct") == pytest.approx(12.0, rel=1e-6)


def test_settle_counts_a_level_beyond_its_rail():
    given = on_rails("hsc")
    given["hsc_w3"] = VDD * 1.15
    assert evaluate("settle_beyond", given, "hsc_settle_pct") == pytest.approx(15.0, rel=1e-6)


def test_settle_fails_on_a_missing_measure():
    given = on_rails("hsc")
    given["hsc_r2"] = "find v(a) at=20n"
    with pytest.raises(SpiceError, match="hsc_r2"):
        evaluate("settle_missing", given, "hsc_settle_pct")


def test_settle_fails_on_a_garbled_measure():
    given = on_rails("hsc")
    given["hsc_w0"] = "param='sqrt(-1)'"
    with pytest.raises(SpiceError, match="failed"):
        evaluate("settle_garbled", given, "hsc_settle_pct")


def test_a_formula_the_deck_lacks_fails():
    with pytest.raises(ValueError, match="no .meas hsc_wait_ps"):
        formula("hsc_wait_ps")


@pytest.mark.parametrize("who", WHO)
def test_energy_is_both_handshakes_less_quiet_halved(who):
    given = {f"{who}_{name}": (index + 1) * (1e-17 if name.endswith("q") else 3e-15)
             for index, name in enumerate(WINDOWS)}
    spent = sum(value for name, value in given.items() if not name.endswith("q"))
    quiet = sum(value for name, value in given.items() if name.endswith("q"))
    expected = VDD * (spent - quiet) / 2 * 1e15
    assert evaluate(f"energy_{who}", given, f"{who}_energy_fj") == pytest.approx(expected, rel=1e-6)


def test_energy_fails_on_a_missing_window():
    given = {f"hsc_{name}": 1e-15 for name in WINDOWS}
    given["hsc_q6q"] = "find v(a) at=20n"
    with pytest.raises(SpiceError, match=r"hsc_q6q|hsc_energy_fj\s+=\s+failed"):
        evaluate("energy_missing", given, "hsc_energy_fj")


# ---------------------------------------------------------------
# the deck on the schematic of ump_hsc_1
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic_run():
    with pytest.MonkeyPatch.context() as patch:
        if not os.environ.get("PDK_ROOT"):
            patch.setenv("PDK_ROOT", "/opt/pdk")
        root = spice.kit_root()
        cdl  = FOLDER / f"{CELL}.cdl"
        cdl.parent.mkdir(parents=True, exist_ok=True)
        cdl.write_text(netlist.emit(netlist.load_plain(CELL)))
        text = "\n".join([
            "* hsc_kit_compare on the schematic at tt",
            f".lib {root}/libs.tech/combined/sky130.lib.spice tt",
            f".include {root}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
            f".include {cdl}",
            f".param vdd = {VDD}",
            ".temp 25",
            f".include {DECK}",
            ".end", ""])
        return spice.run("hsc_kit_compare.sp", FOLDER / "schematic", FIGURES, text=text)


def test_both_controllers_settle_on_the_schematic(schematic_run):
    for who in WHO:
        assert schematic_run[f"{who}_settle_pct"] < LIMIT


def test_delays_fall_inside_the_edge_window(schematic_run):
    for name, value in schematic_run.items():
        if name.endswith("_ps"):
            assert 0 < value < 4000, name


def test_energy_is_positive(schematic_run):
    for who in WHO:
        assert schematic_run[f"{who}_energy_fj"] > 0
