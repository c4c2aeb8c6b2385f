# ---------------------------------------------------------------
# test_liberty.py : Liberty writer on good and broken results
# ---------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "result"

sys.path.insert(0, str(ROOT))
from umpirecells import liberty
from umpirecells.liberty import LibertyError


@pytest.fixture
def gds(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("ump_c2_1")
    cell.add(gdstk.rectangle((0, 0), (3.22, 2.72), layer=236, datatype=0))
    cell.add(gdstk.rectangle((0.5, 0.5), (1.0, 1.0), layer=66, datatype=20))
    path = tmp_path / "ump_c2_1.gds"
    library.write_gds(str(path))
    return str(tmp_path / "{cell}.gds")


def written(tmp_path, gds, case="good", corner="tt_025C_1v80"):
    out = tmp_path / "lib" / f"umpirecells__{corner}.lib"
    liberty.write([CASES / f"{case}.json"], corner, out, gds)
    return out.read_text()


# ---------------------------------------------------------------
# good result
# ---------------------------------------------------------------

def test_header_and_cell(tmp_path, gds):
    text = written(tmp_path, gds)
    lines = [line.strip() for line in text.splitlines()]

    assert lines[1] == "library (umpirecells__tt_025C_1v80) {"
    for line in ['time_unit : "1ns";', 'leakage_power_unit : "1nW";', "capacitive_load_unit (1, pf);",
                 "nom_voltage : 1.8000000000;", "nom_temperature : 25.0000000000;",
                 "default_operating_conditions : tt_025C_1v80;", "slew_derate_from_library : 1.0000000000;",
                 "voltage_map (VPB, 1.8000000000);", "voltage_map (VNB, 0.0000000000);",
                 "area : 8.7584000000;", "pg_type : nwell;",
                 'statetable ("A B", "IQ") {',
                 'table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";',
                 'state_function : "IQ";', "max_capacitance : 0.0500000000;",
                 'when : "!A&B&Y";', "cell_leakage_power : 0.0032666667;"]:
        assert line in lines, line


def test_arc_groups_name_their_side_state(tmp_path, gds):
    text = written(tmp_path, gds)
    group = text[text.index('related_pin : "A";\n                timing_sense'):]
    group = group[:group.index("rise_transition")]

    assert 'when : "B";' in group
    assert "sdf_cond : \"B == 1'b1\";" in group
    assert "timing_sense : positive_unate;" in group
    assert "cell_rise (delay_2x3)" in group
    assert '"0.1300000000, 0.4300000000, 0.7300000000", \\' in group
    assert "cell_fall" not in group


def test_rebuild_gives_the_same_text(tmp_path, gds):
    first = written(tmp_path, gds)
    second = written(tmp_path, gds)

    assert first == second


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA not on PATH")
def test_opensta_reads_without_warning(tmp_path, gds):
    written(tmp_path, gds)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {tmp_path / 'lib' / 'umpirecells__tt_025C_1v80.lib'}\n"
                      "puts \"CELLS [llength [get_lib_cells */*]]\"\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)

    assert "CELLS 1" in run.stdout
    assert "Warning" not in run.stdout + run.stderr
    assert "Error" not in run.stdout + run.stderr


# ---------------------------------------------------------------
# broken results
# ---------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("past_loads",       "A->Y rise delay: row 0 has 4 values for 3 loads"),
    ("past_slews",       "A->Y fall slew: 3 rows for 2 slews"),
    ("past_input_power", "pin B fall_power: 3 rows for 2 slews"),
    ("garbled_value",    "B->Y rise energy: row 1 is 'fast', not a number"),
    ("garbled_row",      "B->Y fall delay: row 0 has no values for 3 loads"),
    ("truncated",        "truncated.json: not a result file"),
])
def test_broken_result_stops(tmp_path, gds, case, message):
    with pytest.raises(LibertyError) as error:
        written(tmp_path, gds, case)
    assert message in str(error.value)
    assert not (tmp_path / "lib").exists()


def test_other_corner_stops(tmp_path, gds):
    with pytest.raises(LibertyError) as error:
        written(tmp_path, gds, corner="ss_100C_1v60")
    assert "characterised at tt_025C_1v80, not ss_100C_1v60" in str(error.value)


def test_missing_layout_stops(tmp_path):
    with pytest.raises(LibertyError) as error:
        written(tmp_path, str(tmp_path / "none" / "{cell}.gds"))
    assert "ump_c2_1: no layout" in str(error.value)


def test_command_line_fails_on_a_broken_result(tmp_path, gds):
    out = tmp_path / "umpirecells__tt_025C_1v80.lib"
    run = subprocess.run(
        [sys.executable, "-m", "umpirecells.liberty", "--corner", "tt_025C_1v80", "--out", str(out),
         "--gds", gds, str(CASES / "past_loads.json")],
        cwd=ROOT, capture_output=True, text=True,
    )

    assert run.returncode == 1
    assert "row 0 has 4 values for 3 loads" in run.stderr
    assert not out.exists()


# ---------------------------------------------------------------
# input energy by side state
# ---------------------------------------------------------------

def test_input_energy_by_side_state(tmp_path, gds):
    text = written(tmp_path, gds, "input_sides")
    pin = text[text.index("pin (B) {"):text.index("pin (Y) {")]

    assert pin.count("internal_power ()") == 2
    assert 'when : "!A&!Y";' in pin and 'when : "A&Y";' in pin
    assert pin.index('when : "!A&!Y";') < pin.index('"0.0005000000, 0.0006000000"') < pin.index('when : "A&Y";')


@pytest.mark.parametrize("case, message", [
    ("side_names",      "state names B, IQ"),
    ("past_side_power", "rise_power"),
])
def test_broken_side_stops(tmp_path, gds, case, message):
    with pytest.raises(LibertyError, match=message):
        written(tmp_path, gds, case)


# ---------------------------------------------------------------
# output load limit
# ---------------------------------------------------------------

LOADS = [0.001, 0.01, 0.1]


def arc(edge, *rows):
    return {"related": "A", "edge": edge, "slew": [list(row) for row in rows]}


@pytest.mark.parametrize("arcs, expected", [
    ([arc("rise", (0.1, 0.5, 2.5))],                          0.055),
    ([arc("rise", (0.1, 0.5, 2.5)), arc("fall", (0.1, 1.5, 3.0))], 0.01),
    ([arc("fall", (0.1, 1.5, 3.0)), arc("rise", (0.1, 0.5, 2.5))], 0.01),
    ([arc("rise", (0.1, 0.5, 1.4))],                          0.1),
    ([arc("rise", (0.1, 0.5, 1.4), (0.2, 0.6, 1.6))],         0.1 - 0.09 * 0.1 / 1.0),
    ([arc("rise", (1.5, 2.0, 3.0))],                          0.001),
])
def test_max_load_keeps_the_slowest_edge(arcs, expected):
    assert liberty.max_load(arcs, LOADS, 1.5, "case") == pytest.approx(expected)


def test_max_load_refuses_a_slow_start():
    with pytest.raises(LibertyError, match="past 1.5 ns at the lightest load"):
        liberty.max_load([arc("rise", (1.51, 2.0, 3.0))], LOADS, 1.5, "case")


# ---------------------------------------------------------------
# results that must stop the build, and cases just inside
# ---------------------------------------------------------------

def changed(tmp_path, change):
    result = json.loads((CASES / "good.json").read_text())
    change(result)
    path = tmp_path / "case.json"
    path.write_text(json.dumps(result))
    return path


def first_arc(key, row, column, value):
    def change(result):
        result["arcs"][0][key][row][column] = value
    return change


def stated_leakage(share):
    def change(result):
        powers = [entry["power"] for entry in result["leakage"]]
        result["cell_leakage_power"] = sum(powers) / len(powers) * (1 + share)
    return change


@pytest.mark.parametrize("change, message", [
    (lambda result: result.update(arcs=[]),                            "arcs: output Y has no arc"),
    (lambda result: result["arcs"][0].update(pin="B"),                 "arc 0: pin B is not an output"),
    (lambda result: result["arcs"][2].update(related="Y"),             "arc 2: related pin Y is not an input"),
    (first_arc("delay", 1, 2, -1e-6),                                  "A->Y rise delay: -1e-06 ns is below zero"),
    (first_arc("slew", 0, 0, 0.0),                                     "A->Y rise slew: 0.0 ns is not above zero"),
    (first_arc("slew", 1, 1, -0.2),                                    "A->Y rise slew: -0.2 ns is not above zero"),
    (stated_leakage(2e-6),                                             "cell_leakage_power: 0.00326667"),
    (stated_leakage(-2e-6),                                            "is not the mean 0.003266666667 nW of its 6 states"),
    (lambda result: result.update(leakage=[]),                         "leakage: no stable state"),
])
def test_wrong_result_names_cell_and_field(tmp_path, change, message):
    path = changed(tmp_path, change)
    with pytest.raises(LibertyError) as error:
        liberty.load_result(path, "tt_025C_1v80")
    assert message in str(error.value)
    assert "(ump_c2_1)" in str(error.value)


@pytest.mark.parametrize("change", [
    first_arc("delay", 1, 2, 0.0),
    first_arc("slew", 0, 0, 1e-6),
    stated_leakage(0.5e-6),
    stated_leakage(-0.5e-6),
])
def test_result_just_inside_loads(tmp_path, change):
    liberty.load_result(changed(tmp_path, change), "tt_025C_1v80")


def test_result_without_arcs_writes_no_library(tmp_path, gds):
    path = changed(tmp_path, lambda result: result.update(arcs=[]))
    out = tmp_path / "lib" / "umpirecells__tt_025C_1v80.lib"
    with pytest.raises(LibertyError, match="has no arc"):
        liberty.write([path], "tt_025C_1v80", out, gds)
    assert not out.exists()


# ---------------------------------------------------------------
# arcs of a cell with two stored nodes against its statetable
# ---------------------------------------------------------------

def hsc_changed(tmp_path, change):
    result = json.loads((CASES / "hsc_good.json").read_text())
    change(result)
    path = tmp_path / "hsc.json"
    path.write_text(json.dumps(result))
    return path


def drop_arc(related, pin, edge):
    def change(result):
        result["arcs"] = [arc for arc in result["arcs"] if (arc["related"], arc["pin"], arc["edge"]) != (related, pin, edge)]
    return change


def set_when(related, pin, edge, when):
    def change(result):
        for arc in result["arcs"]:
            if (arc["related"], arc["pin"], arc["edge"]) == (related, pin, edge):
                arc["when"] = when
    return change


def test_hsc_result_loads(tmp_path):
    result = liberty.load_result(CASES / "hsc_good.json", "tt_025C_1v80")
    assert len(result["arcs"]) == 6


@pytest.mark.parametrize("change, message", [
    (drop_arc("RREQ", "WACK", "rise"),        "no arc RREQ->WACK rise, which the statetable makes from WREQ=1 RREQ=0 W=0 R=0"),
    (drop_arc("WREQ", "WACK", "fall"),        "no arc WREQ->WACK fall"),
    # the firing needs both keepers clear; with the write keeper set it is the blocked case
    (set_when("WREQ", "WACK", "rise", "RREQ&WACK&RACK"), "when 'RREQ&WACK&RACK' allows no state"),
    # the read return follows RACK low, never RACK high
    (set_when("RREQ", "RACK", "rise", "RACK"),           "when 'RACK' allows no state"),
    (set_when("RREQ", "RACK", "rise", "!RACK&Q"),        "Q is no pin or state of the cell"),
])
def test_hsc_arcs_against_statetable(tmp_path, change, message):
    with pytest.raises(LibertyError) as error:
        liberty.load_result(hsc_changed(tmp_path, change), "tt_025C_1v80")
    assert message in str(error.value)
    assert "(ump_hsc_1)" in str(error.value)


def test_hsc_when_just_inside(tmp_path):
    # one of the three side states of the write return is enough
    liberty.load_result(hsc_changed(tmp_path, set_when("WREQ", "WACK", "fall", "WACK&!RREQ")), "tt_025C_1v80")


def test_c2_missing_arc_stops(tmp_path):
    path = changed(tmp_path, lambda result: result.update(arcs=result["arcs"][1:]))
    with pytest.raises(LibertyError, match="no arc A->Y rise, which the statetable makes"):
        liberty.load_result(path, "tt_025C_1v80")
