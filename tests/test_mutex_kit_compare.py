# ---------------------------------------------------------------
# test_mutex_kit_compare.py : mutex against kit latch, deck figures
# ---------------------------------------------------------------

import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
DECK      = ROOT / "benches" / "mutex_kit_compare.sp"
SIGNOFF   = ROOT / "signoff" / "umpirecells.toml"
FOLDER    = ROOT / "build" / "tests" / "mutex_kit_compare"
EXTRACTED = ROOT / "build" / "extracted" / "ump_mutex_1.spice"
LIBERTY   = ROOT / "build" / "lib" / "tt_025C_1v80" / "umpirecells__tt_025C_1v80.lib"
CELL      = "ump_mutex_1"

sys.path.insert(0, str(ROOT))
from benches import spice
from benches.spice import SpiceError
from umpirecells import libread

VDD = 1.8
WHO = ["mx", "kit"]

# Liberty point of mx_grant and the agreement asked of both figures
# quantity   value
SLEW_NS    = 0.1223
LOAD_PF    = 0.005
AGREE      = 0.10
IDLE_STATE = "!R1&!R2&!G1&!G2"

LEAKAGE_UNIT = {"1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6}

FIGURES = [f"{who}_{name}" for who in WHO for name in (
    "grant_ps", "release_ps", "handover_ps", "energy_fj", "leakage_pw", "blocked_pct", "pass_pct", "tie_pct")]


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


# ---------------------------------------------------------------
# deck lines, bounds and tiny decks
# ---------------------------------------------------------------

def measure(name):
    found = re.search(rf"(?m)^\.meas tran {name}\s.*(\n\+.*)*", DECK.read_text())
    if not found:
        raise ValueError(f"the deck has no .meas {name}")
    return found[0]


def formula(name):
    line = measure(name)
    if " param=" not in line:
        raise ValueError(f".meas {name} is not a formula")
    return line


def parameter(name):
    found = re.search(rf"(?m)^\.param {name}\s*=.*", DECK.read_text())
    if not found:
        raise ValueError(f"the deck has no .param {name}")
    return found[0]


def bound(spec):
    rows = [row for row in tomllib.loads(SIGNOFF.read_text()).get("spec", []) if row.get("name") == spec]
    if len(rows) != 1:
        raise ValueError(f"{len(rows)} spec rows named {spec}")
    return rows[0]["figure"], rows[0]["max"]


def tiny(label, body, wanted):
    lines = [f"* {label}", f".param vdd = {VDD}", *body, ".end", ""]
    return spice.run(f"{label}.sp", FOLDER / "cases" / label, wanted, text="\n".join(lines))


def evaluate(label, given, figure):
    """figure as the deck computes it, from measures given as numbers
    or as the text of a measure."""
    # Batch mode runs nothing for a deck whose measures are all params, so one reads a node.
    body = ["V1 a 0 0", "R1 a 0 1k", ".tran 1n 10n", ".meas tran anchor find v(a) at=5n"]
    for name, value in given.items():
        text = f"param='{value!r}'" if isinstance(value, float) else value
        body.append(f".meas tran {name} {text}")
    body.append(formula(figure))
    return tiny(label, body, [figure])[figure]


# ---------------------------------------------------------------
# the deck's own formulas on given measures
# ---------------------------------------------------------------

DELAYS = {"grant": 274.4e-12, "release": 306.6e-12, "handover": 392.7e-12}


@pytest.mark.parametrize("who", WHO)
@pytest.mark.parametrize("delay", list(DELAYS))
def test_delay_in_ps(who, delay):
    value = evaluate(f"delay_{who}_{delay}", {f"{who}_{delay}": DELAYS[delay]}, f"{who}_{delay}_ps")
    assert value == pytest.approx(DELAYS[delay] * 1e12, rel=1e-5)


@pytest.mark.parametrize("who", WHO)
def test_energy_is_both_windows_less_quiet_not_halved(who):
    given = {f"{who}_q_up": 2.3e-14, f"{who}_q_up_quiet": 4e-17, f"{who}_q_down": 1.5e-14, f"{who}_q_down_quiet": 1e-17}
    expected = VDD * (2.3e-14 - 4e-17 + 1.5e-14 - 1e-17) * 1e15
    assert evaluate(f"energy_{who}", given, f"{who}_energy_fj") == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("who", WHO)
def test_leakage_is_vdd_times_idle_current(who):
    value = evaluate(f"leakage_{who}", {f"{who}_idle": 6.1e-12}, f"{who}_leakage_pw")
    assert value == pytest.approx(VDD * 6.1, rel=1e-5)


@pytest.mark.parametrize("who", WHO)
@pytest.mark.parametrize("level", ["blocked", "pass", "tie"])
def test_level_in_percent_of_vdd(who, level):
    value = evaluate(f"level_{who}_{level}", {f"{who}_{level}": 0.27}, f"{who}_{level}_pct")
    assert value == pytest.approx(15.0, rel=1e-5)


@pytest.mark.parametrize("level", ["blocked", "pass", "tie"])
@pytest.mark.parametrize("share, past", [(0.099, False), (0.101, True)])
def test_bounded_rows_just_inside_and_just_past(level, share, past):
    figure, limit = bound(f"mutex_{level}_pct")
    assert figure == f"mutex_kit_compare.mx_{level}_pct"
    value = evaluate(f"bound_{level}_{share}", {f"mx_{level}": share * VDD}, f"mx_{level}_pct")
    assert value == pytest.approx(share * 100, rel=1e-5)
    assert (value > limit) == past


def figure_failed(label, figure):
    log = (FOLDER / "cases" / label / "run.log").read_text()
    return re.search(rf"(?m)^{figure}\s*=\s*failed", log) is not None


def test_energy_fails_on_a_missing_window():
    given = {"mx_q_up": 2e-14, "mx_q_up_quiet": 1e-17, "mx_q_down": 1e-14, "mx_q_down_quiet": "find v(a) at=20n"}
    with pytest.raises(SpiceError, match="failed"):
        evaluate("energy_missing", given, "mx_energy_fj")
    assert figure_failed("energy_missing", "mx_energy_fj")


def test_tie_fails_on_a_garbled_measure():
    with pytest.raises(SpiceError, match="failed"):
        evaluate("tie_garbled", {"mx_tie": "param='sqrt(-1)'"}, "mx_tie_pct")
    assert figure_failed("tie_garbled", "mx_tie_pct")


def test_a_formula_the_deck_lacks_fails():
    with pytest.raises(ValueError, match="no .meas mx_wait_ps"):
        formula("mx_wait_ps")


def test_a_bound_signoff_lacks_fails():
    with pytest.raises(ValueError, match="0 spec rows named mutex_wait_pct"):
        bound("mutex_wait_pct")


# ---------------------------------------------------------------
# the tie measure on given grants
# ---------------------------------------------------------------

def tie_pct(label, g1, g2):
    # grants as (ns, V) points, both at vdd outside the window
    sources = [f"V{name} {name} 0 PWL({' '.join(f'{at}n {volts}' for at, volts in points)})"
               for name, points in (("G1_MX", g1), ("G2_MX", g2))]
    body = [parameter("tie_up"), parameter("tie_down"), *sources, ".tran 10p 81n",
            measure("mx_tie"), formula("mx_tie_pct")]
    return tiny(label, body, ["mx_tie_pct"])["mx_tie_pct"]


def lower_in_turn(first_peak, second_peak):
    # Each grant falls while the other is low or outside the window, so
    # the lower grant never passes through a crossing of the two.
    first  = [(0, VDD), (60.5, VDD), (60.6, 0), (62, 0), (63, first_peak), (64, 0), (65.5, 0), (65.6, VDD)]
    second = [(0, VDD), (65, VDD), (65.1, 0), (67, 0), (68, second_peak), (69, 0), (71.5, 0), (71.6, VDD)]
    return first, second


@pytest.mark.parametrize("lower_first", ["G1", "G2"])
@pytest.mark.parametrize("peaks", [(0.2, 0.3), (0.3, 0.2)])
def test_tie_takes_the_lower_grant_either_way(lower_first, peaks):
    first, second = lower_in_turn(*peaks)
    g1, g2 = (first, second) if lower_first == "G1" else (second, first)
    value = tie_pct(f"tie_{lower_first}_{peaks[0]}", g1, g2)
    assert value == pytest.approx(0.3 / VDD * 100, rel=1e-4)


@pytest.mark.parametrize("high", ["G1", "G2"])
def test_tie_with_one_grant_high_reads_zero(high):
    g1, g2 = [(0, VDD)], [(0, 0)]
    if high == "G2":
        g1, g2 = g2, g1
    assert abs(tie_pct(f"tie_one_high_{high}", g1, g2)) < 1e-3


# ---------------------------------------------------------------
# Liberty reading
# ---------------------------------------------------------------

def bracket(index, value):
    for i in range(len(index) - 1):
        if index[i] <= value <= index[i + 1]:
            return i
    raise ValueError(f"{value:g} lies outside {index[0]:g} to {index[-1]:g}")


def bilinear(slews, loads, grid, slew, load):
    i, j = bracket(slews, slew), bracket(loads, load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * grid[i][j] + x * (1 - y) * grid[i + 1][j]
            + (1 - x) * y * grid[i][j + 1] + x * y * grid[i + 1][j + 1])


def test_bilinear_is_exact_on_a_plane():
    slews, loads = [0.1, 0.2, 0.4], [0.001, 0.003]
    grid = [[1 + 2 * s + 50 * c for c in loads] for s in slews]
    assert bilinear(slews, loads, grid, 0.3, 0.0025) == pytest.approx(1 + 0.6 + 0.125, rel=1e-12)
    with pytest.raises(ValueError, match="lies outside"):
        bilinear(slews, loads, grid, 0.5, 0.002)


def liberty_leakage(library):
    unit = LEAKAGE_UNIT.get(library.simple.get("leakage_power_unit", "").strip('"'))
    if unit is None:
        raise ValueError(f"leakage_power_unit {library.simple.get('leakage_power_unit')!r} is not known")
    states = [entry for entry in libread.find_cell(library, CELL).children("leakage_power")
              if entry.simple.get("when", "").strip('"') == IDLE_STATE]
    if len(states) != 1:
        raise ValueError(f"{len(states)} leakage states {IDLE_STATE}")
    return float(states[0].simple["value"]) * unit


def liberty_grant(library):
    time, load_scale = libread.units(library)
    tables = libread.arc_tables(library, CELL, "G1", "R1", "cell_rise")
    if len(tables) != 1:
        raise ValueError(f"{len(tables)} R1 -> G1 cell_rise tables")
    slews, loads, grid = tables[0]
    found = bilinear([slew * time for slew in slews], [load * load_scale for load in loads], grid, SLEW_NS, LOAD_PF)
    return found * time * 1e-9


# ---------------------------------------------------------------
# the deck on the extracted ump_mutex_1 at tt
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted_run():
    assert EXTRACTED.is_file(), f"no {EXTRACTED}, run make {EXTRACTED.relative_to(ROOT)}"
    with pytest.MonkeyPatch.context() as patch:
        if not os.environ.get("PDK_ROOT"):
            patch.setenv("PDK_ROOT", "/opt/pdk")
        root = spice.kit_root()
        text = "\n".join([
            "* mutex_kit_compare on the extracted ump_mutex_1 at tt",
            f".lib {root}/libs.tech/combined/sky130.lib.spice tt",
            f".include {root}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
            f".include {EXTRACTED}",
            f".param vdd = {VDD}",
            ".temp 25",
            f".include {DECK}",
            ".end", ""])
        return spice.run("mutex_kit_compare.sp", FOLDER / "extracted", FIGURES, text=text)


@pytest.fixture(scope="module")
def library():
    return libread.read_liberty(LIBERTY)


def test_kit_latch_passes_the_tie_the_cell_holds(extracted_run):
    _, limit = bound("mutex_tie_pct")
    assert extracted_run["kit_tie_pct"] > limit
    assert extracted_run["mx_tie_pct"] < limit
    assert extracted_run["mx_blocked_pct"] < bound("mutex_blocked_pct")[1]
    assert extracted_run["mx_pass_pct"] < bound("mutex_pass_pct")[1]


def test_delays_fall_inside_the_edge_window(extracted_run):
    for name, value in extracted_run.items():
        if name.endswith("_ps"):
            assert 0 < value < 4000, name


# A run of extracted_run on the extraction and Liberty at the time of
# writing gave mx_leakage_pw 11.042 against 11.042 pW in the Liberty
# (ratio 1.000) and mx_grant_ps 274.58 against 274.07 ps (ratio 1.002).
def test_leakage_agrees_with_liberty(extracted_run, library):
    ratio = extracted_run["mx_leakage_pw"] * 1e-12 / liberty_leakage(library)
    assert abs(ratio - 1) < AGREE, f"ratio {ratio:.4f}"


def test_grant_agrees_with_liberty(extracted_run, library):
    ratio = extracted_run["mx_grant_ps"] * 1e-12 / liberty_grant(library)
    assert abs(ratio - 1) < AGREE, f"ratio {ratio:.4f}"
