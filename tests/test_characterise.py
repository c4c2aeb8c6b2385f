# ---------------------------------------------------------------
# test_characterise.py : cell behaviour, deck and ngspice output
# ---------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"

sys.path.insert(0, str(ROOT))
from umpirecells import characterise
from umpirecells.characterise import CharacteriseError

EXPECTED = {
    "t0_cross50": "A->Y rise from A=0 B=1 IQ=0, slew 0.01 ns, load 0.0005 pF",
    "t0_cross20": "A->Y rise from A=0 B=1 IQ=0, slew 0.01 ns, load 0.0005 pF",
    "t0_cross80": "A->Y rise from A=0 B=1 IQ=0, slew 0.01 ns, load 0.0005 pF",
    "s0_i_vpwr":  "leakage at A=0 B=0 IQ=0",
}


# ---------------------------------------------------------------
# behaviour of ump_c2_1
# ---------------------------------------------------------------

def test_side_states_follow_when():
    behaviour = characterise.load_function("ump_c2_1")
    found = {(arc["related"], arc["edge"]): arc["states"] for arc in behaviour.arcs}

    assert found == {
        ("A", "rise"): [(0, 1, 0)],
        ("A", "fall"): [(1, 0, 1)],
        ("B", "rise"): [(1, 0, 0)],
        ("B", "fall"): [(0, 1, 1)],
    }


def test_paths_start_where_inputs_set_the_state():
    behaviour = characterise.load_function("ump_c2_1")

    assert behaviour.paths[(0, 1, 0)] == ((0, 0), (0, 1))
    assert behaviour.paths[(1, 0, 1)] == ((1, 1), (1, 0))


def test_quiet_edges_leave_the_output():
    behaviour = characterise.load_function("ump_c2_1")
    found = {(pin, edge): states for pin, edge, states in behaviour.quiet_edges()}

    assert found[("A", 1)] == [(0, 0, 0), (0, 1, 1)]
    assert found[("B", 0)] == [(0, 1, 0), (1, 1, 1)]


@pytest.mark.parametrize("cell, message", [
    ("ump_sides_1",  "arc A->Y rise lists side states none, its when 'B' allows 010"),
    ("ump_stable_1", "STABLE lists 000, 010, 011, 100, 111, the statetable reaches 000, 010, 011, 100, 101, 111"),
    ("ump_none_1",   "ump_none_1: no description cells/ump_none_1/function.py"),
])
def test_bad_description_stops(cell, message):
    with pytest.raises(CharacteriseError) as error:
        characterise.load_function(cell, root=CASES)
    assert message in str(error.value)


@pytest.mark.parametrize("text, levels", [
    ("B",       [0, 1, 1, 0, 0, 1]),
    ("!B",      [1, 0, 0, 1, 1, 0]),
    ("A&!IQ",   [0, 0, 0, 1, 0, 0]),
    ("A'+B*IQ", [1, 1, 1, 0, 0, 1]),
    ("!(A^B)",  [1, 0, 0, 0, 0, 1]),
])
def test_when_expressions(text, levels):
    behaviour = characterise.load_function("ump_c2_1")

    assert [characterise.truth(text, behaviour.levels(state)) for state in behaviour.stable] == levels


@pytest.mark.parametrize("text, message", [
    ("B & C", "C is no pin or state of the cell"),
    ("(A & B", "unbalanced parentheses"),
    ("A B",   "cannot read 'B'"),
])
def test_garbled_when_stops(text, message):
    with pytest.raises(CharacteriseError) as error:
        characterise.truth(text, {"A": 0, "B": 1, "IQ": 0})
    assert message in str(error.value)


# ---------------------------------------------------------------
# slowest side state
# ---------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_in_both_orders(order):
    points = [{"delay": 2.10e-10, "slew": 9.0e-11, "side": 0},
              {"delay": 2.11e-10, "slew": 8.0e-11, "side": 1}]

    chosen = characterise.slowest([points[k] for k in order])
    assert chosen["side"] == 1
    assert chosen["slew"] == 8.0e-11


def test_slowest_of_no_side_state_stops():
    with pytest.raises(CharacteriseError):
        characterise.slowest([])


# ---------------------------------------------------------------
# limits
# ---------------------------------------------------------------

@pytest.mark.parametrize("volts, level", [
    (0.18,        0),
    (0.18 + 1e-9, None),
    (1.62,        1),
    (1.62 - 1e-9, None),
])
def test_rail_band_edges(volts, level):
    assert characterise.level_of(volts, 1.8) == level


@pytest.mark.parametrize("extra", [[0.0], [-0.01], ["0.5"], [True]])
def test_extra_grid_point_must_be_positive(extra):
    with pytest.raises(CharacteriseError) as error:
        characterise.grid(characterise.LOADS_PF, extra, "load", "ump_c2_1")
    assert "is not a positive number" in str(error.value)


def test_extra_grid_point_joins_in_order():
    assert characterise.grid((0.01, 1.5), [0.5], "slew", "ump_c2_1") == [0.01, 0.5, 1.5]


def figures_of(after):
    behaviour = characterise.load_function("ump_c2_1")
    corner    = characterise.load_corner("tt_025C_1v80")
    supplies  = characterise.supply_volts(behaviour, corner)
    trial     = characterise.build_trials(behaviour, corner)[0]
    middle    = trial.start + trial.ramp / 2
    values    = {
        f"{trial.key}_cross50":  middle + 100e-12,
        f"{trial.key}_cross20":  middle + 60e-12,
        f"{trial.key}_cross80":  middle + 150e-12,
        f"{trial.key}_y_before": 0.0,
        f"{trial.key}_y_after":  after,
        f"{trial.key}_q_vpwr":   -10e-15,
        f"{trial.key}_q_vpb":    -1e-15,
        f"{trial.key}_q_in":     -3e-15,
    }
    leak = [{"power": 0.0}] * len(behaviour.stable)
    return characterise.trial_figures(behaviour, trial, values, supplies, leak, "ump_c2_1 tt_025C_1v80")


def test_trial_figures_at_the_settled_band():
    figures = figures_of(1.8 * 0.99)

    assert figures["delay"] == pytest.approx(100e-12)
    assert figures["slew"] == pytest.approx(90e-12)
    assert figures["energy"] == pytest.approx(1.8 * 11e-15 - 0.5e-15 * 1.8 ** 2 / 2)


def test_trial_just_past_the_settled_band_stops():
    with pytest.raises(CharacteriseError) as error:
        figures_of(1.8 * 0.99 - 1e-6)
    assert "Y is at 1.782 V after the edge, not settled at 1" in str(error.value)


def test_unknown_corner_stops():
    with pytest.raises(CharacteriseError) as error:
        characterise.load_corner("nokit_025C_1v80")
    assert "corner nokit_025C_1v80 is not in" in str(error.value)


# ---------------------------------------------------------------
# deck
# ---------------------------------------------------------------

def test_deck_runs_every_point_in_one_process():
    behaviour = characterise.load_function("ump_c2_1")
    corner    = characterise.load_corner("ss_100C_1v60")
    trials    = characterise.build_trials(behaviour, corner)
    ports     = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    lines     = characterise.deck(behaviour, corner, "ump_c2_1.spice", ports, trials, "/opt/pdk", "sky130A").splitlines()

    assert lines[0] == "* ump_c2_1 characterisation at ss_100C_1v60"
    assert lines[1].startswith("* ----")
    assert "set num_threads=1" in lines
    assert sum(line.startswith(".lib ") and line.endswith(" ss") for line in lines) == 1
    assert sum(line.startswith("tran ") for line in lines) == 4 * 49 + 8 * 7
    assert sum(line == "op" for line in lines) == 6


def test_measured_ramp_matches_its_slew():
    behaviour = characterise.load_function("ump_c2_1")
    corner    = characterise.load_corner("tt_025C_1v80")
    trial     = characterise.build_trials(behaviour, corner)[3 * 7 + 4]
    (begin, low), (end, high) = trial.waves(behaviour.inputs)["A"][-3:-1]

    assert trial.about == "A->Y rise from A=0 B=1 IQ=0, slew 0.1223 ns, load 0.0233 pF"
    assert (low, high) == (0.0, 1.8)
    assert begin == pytest.approx(trial.start)
    assert (end - begin) * 0.6 == pytest.approx(0.1223e-9)


# ---------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------

def test_good_measures_read():
    values = characterise.parse_measures((CASES / "measures_good.txt").read_text(), EXPECTED, "ump_c2_1 tt_025C_1v80")

    assert values["t0_cross50"] == pytest.approx(1.129444666667e-09)
    assert values["s0_i_vpwr"] == pytest.approx(-1.462411789e-12)


@pytest.mark.parametrize("case, message", [
    ("measures_missing", "ump_c2_1 tt_025C_1v80: measure t0_cross20 (A->Y rise from A=0 B=1 IQ=0, slew 0.01 ns, "
                         "load 0.0005 pF) missing"),
    ("measures_nan",     "ump_c2_1 tt_025C_1v80: measure t0_cross20 (A->Y rise from A=0 B=1 IQ=0, slew 0.01 ns, "
                         "load 0.0005 pF) is nan"),
    ("measures_garbled", "ump_c2_1 tt_025C_1v80: cannot read line 3 of the measures"),
])
def test_bad_measures_stop(case, message):
    with pytest.raises(CharacteriseError) as error:
        characterise.parse_measures((CASES / f"{case}.txt").read_text(), EXPECTED, "ump_c2_1 tt_025C_1v80")
    assert message in str(error.value)


def test_clean_log_passes():
    characterise.check_log((CASES / "log_clean.txt").read_text(), EXPECTED, "ump_c2_1 tt_025C_1v80")


@pytest.mark.parametrize("case, message", [
    ("log_failed",  "ump_c2_1 tt_025C_1v80: ngspice measure t0_cross20 (A->Y rise from A=0 B=1 IQ=0"),
    ("log_aborted", "ump_c2_1 tt_025C_1v80: ngspice error: doAnalyses: TRAN:  Timestep too small"),
])
def test_bad_log_stops(case, message):
    with pytest.raises(CharacteriseError) as error:
        characterise.check_log((CASES / f"{case}.txt").read_text(), EXPECTED, "ump_c2_1 tt_025C_1v80")
    assert message in str(error.value)


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    out = tmp_path / "result.json"
    run = subprocess.run(
        [sys.executable, "-m", "umpirecells.characterise", "ump_c2_1", "--corner", "tt_025C_1v80",
         "--netlist", str(tmp_path / "ump_c2_1.spice"), "--out", str(out), "--work", str(tmp_path / "work")],
        cwd=ROOT, capture_output=True, text=True,
    )

    assert run.returncode == 1
    assert f"ump_c2_1 tt_025C_1v80: no netlist {tmp_path / 'ump_c2_1.spice'}" in run.stderr
    assert not out.exists()


# ---------------------------------------------------------------
# inner nodesets of a cell with two stored nodes
# ---------------------------------------------------------------

def test_hsc_leakage_points_set_inner_nets():
    behaviour = characterise.load_function("ump_hsc_1")
    corner    = characterise.load_corner("tt_025C_1v80")
    ports     = ["WREQ", "RREQ", "VGND", "VNB", "VPB", "VPWR", "WACK", "RACK"]
    lines     = characterise.deck(behaviour, corner, "ump_hsc_1.spice", ports, [], "/opt/pdk", "sky130A").splitlines()

    assert ".nodeset v(xdut.fb)={inner_fb}" in lines
    # the blocked write case, WREQ RREQ W R = 1 1 1 0: Wb low, Rb high, R low
    block = lines[lines.index("* s6: leakage at WREQ=1 RREQ=1 W=1 R=0"):]
    block = block[:block.index("op")]
    assert "alterparam inner_wb=0" in block and "alterparam inner_rb=1.8" in block and "alterparam inner_r=0" in block


@pytest.mark.parametrize("nodesets, message", [
    ({"WREQ": "1"},   "nodeset 'WREQ' is no inner net"),
    ({"x.y": "1"},    "nodeset 'x.y' is no inner net"),
    ({"Fb": "!Q"},    "Q is no pin or state of the cell"),
    ({"Fb": "W &"},   "cannot read"),
])
def test_bad_nodeset_stops(monkeypatch, nodesets, message):
    original = characterise.Behaviour.__init__

    def with_nodesets(self, cell, function):
        original(self, cell, {**function, "nodesets": nodesets})

    monkeypatch.setattr(characterise.Behaviour, "__init__", with_nodesets)
    with pytest.raises(CharacteriseError, match=message):
        characterise.load_function("ump_hsc_1")


# ---------------------------------------------------------------
# slowest side state of the HSC's arcs, through reduce
# ---------------------------------------------------------------

def fake_values(behaviour, corner, trials, delay_of):
    """Settled levels, no charge and a chosen delay for every trial and leakage point."""
    vdd, values = corner["vdd"], {}
    supplies = characterise.supply_volts(behaviour, corner)
    for trial in trials:
        key = trial.key
        for output in behaviour.outputs:
            values[f"{key}_{characterise.node(output)}_before"] = behaviour.levels(trial.before)[output] * vdd
            values[f"{key}_{characterise.node(output)}_after"] = behaviour.levels(trial.after)[output] * vdd
        for port, volts in supplies.items():
            if volts:
                values[f"{key}_q_{characterise.node(port)}"] = -1e-15
        values[f"{key}_q_in"] = -1e-15 * (1 if trial.after[behaviour.inputs.index(trial.pin)] else -1)
        if trial.kind == "arc":
            delay = delay_of(trial)
            mid = trial.start + trial.ramp * characterise.INPUT_MARK
            rise = behaviour.arcs[trial.arc]["edge"] == "rise"
            values[f"{key}_cross50"] = mid + delay
            values[f"{key}_cross20"] = mid + delay - (1e-11 if rise else -1e-11)
            values[f"{key}_cross80"] = mid + delay + (1e-11 if rise else -1e-11)
    for index, state in enumerate(behaviour.stable):
        for port, volts in supplies.items():
            if volts:
                values[f"s{index}_i_{characterise.node(port)}"] = -1e-12
        for output in behaviour.outputs:
            values[f"s{index}_{characterise.node(output)}"] = behaviour.levels(state)[output] * vdd
    return values


@pytest.mark.parametrize("slow_side", [0, 2])
def test_hsc_return_takes_its_slowest_side(slow_side):
    behaviour = characterise.load_function("ump_hsc_1")
    corner    = characterise.load_corner("tt_025C_1v80")
    trials    = characterise.build_trials(behaviour, corner)
    index     = next(k for k, arc in enumerate(behaviour.arcs)
                     if (arc["related"], arc["pin"], arc["edge"]) == ("WREQ", "WACK", "fall"))
    assert len(behaviour.arcs[index]["states"]) == 3

    # the chosen side is 10 ps slower than the others, first or last in order
    def delay_of(trial):
        base = 1e-10 * (1 + trial.point[0] + trial.point[1])
        return base + (1e-11 if trial.arc == index and trial.side == slow_side else 0)

    found = characterise.reduce(behaviour, corner, trials, fake_values(behaviour, corner, trials, delay_of), "test")
    arc = found["arcs"][index]
    assert arc["slowest"] == [[slow_side] * len(behaviour.loads) for _ in behaviour.slews]
    assert arc["delay"][0][0] == pytest.approx(0.11)
    assert arc["delay"][1][2] == pytest.approx(0.41)
