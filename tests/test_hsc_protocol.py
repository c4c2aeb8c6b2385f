# ---------------------------------------------------------------
# test_hsc_protocol.py : hsc_protocol bench, limits and planted cells
# ---------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "tests" / "hsc_protocol"
HAND   = ROOT / "benches" / "hsc_blocked.sp"
CELL   = "ump_hsc_1"
VDD    = 1.8

sys.path.insert(0, str(ROOT))
import bench_steps
from benches import hsc_protocol as bench
from benches import spice
from benches.hsc_protocol import BenchError
from benches.spice import SpiceError
from umpirecells import netlist, protocol

# Stands in for ngspice: prints the log of a real run, edited.
REPLAY = """\
#!{python}
import os, re, sys
text = open(os.environ["REPLAY_LOG"]).read()
mode = os.environ["REPLAY_MODE"]
if mode == "missing":
    text = re.sub(r"(?m)^r_rack_5 .*\\n", "", text)
elif mode == "garbled":
    text = re.sub(r"(?m)^(r_rack_5 += ).*$", r"\\g<1>1.8.0", text)
elif mode == "error":
    text += "Error: no such vector r_rack_5\\n"
print(text)
"""

WORKERS = 3


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)


def write_header(folder, vdd=VDD):
    return bench_steps.write_header(folder, vdd)


# ---------------------------------------------------------------
# planted cells, deliberate variants of the schematic
# ---------------------------------------------------------------

def swapped_requests():
    # every gate on WREQ moves to RREQ and back, as if the pins were swapped
    circuit = netlist.load_plain(CELL)
    swap = {"WREQ": "RREQ", "RREQ": "WREQ"}
    for device in circuit["devices"]:
        device["gate"] = swap.get(device["gate"], device["gate"])
    return circuit


def cut_keeper():
    # Wb no longer sees WACK, so it floats whenever WREQ holds it
    circuit = netlist.load_plain(CELL)
    feedback = [device for device in circuit["devices"]
                if device["gate"] == "WACK" and {device["drain"], device["source"]} & {"Wb", "wa", "wp"}]
    assert sorted("nfet" in device["model"] for device in feedback) == [False, True]
    for device in feedback:
        device["gate"] = "VGND" if "nfet" in device["model"] else "VPWR"
    return circuit


CIRCUITS = {
    "schematic": lambda: netlist.load_plain(CELL),
    "swapped":   swapped_requests,
    "cut":       cut_keeper,
}


@pytest.fixture(scope="module")
def runs():
    with pytest.MonkeyPatch.context() as patch:
        if not os.environ.get("PDK_ROOT"):
            patch.setenv("PDK_ROOT", "/opt/pdk")
        header = write_header(FOLDER)
        found, jobs = {}, {}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for name, make in CIRCUITS.items():
                cdl = FOLDER / name / f"{CELL}.cdl"
                cdl.parent.mkdir(parents=True, exist_ok=True)
                cdl.write_text(netlist.emit(make()))
                jobs[name] = pool.submit(bench.run, header, cdl, VDD, FOLDER / name / "run", "tt_025C_1v80")
            for name, job in jobs.items():
                try:
                    found[name] = job.result()
                except (BenchError, SpiceError) as error:
                    found[name] = error
    return found


def result(runs, name):
    found = runs[name]
    if isinstance(found, Exception):
        pytest.fail(f"{name}: {found}")
    return found


# ---------------------------------------------------------------
# the schematic and the planted cells at tt
# ---------------------------------------------------------------

def test_schematic_follows_the_model(runs):
    found = result(runs, "schematic")
    assert found["misses"] == {}
    assert found["blocked"] == ["read", "write"]
    assert found["restore_misses"] == 0


def test_every_move_is_read_in_both_instances(runs):
    moves = sum(len(order["moves"]) for order in protocol.orders())
    assert len(result(runs, "schematic")["plan"]["checks"]) == 4 * (moves + 1)


def test_swapped_requests_miss(runs):
    assert len(result(runs, "swapped")["misses"]) > 0


def test_cut_keeper_fails_to_restore(runs):
    found = result(runs, "cut")
    missed = {(state, node) for state, node, _, what in found["restores"] if what}
    assert found["restore_misses"] > 0
    assert {node for _, node in missed} == {"Wb"}
    assert missed == {(state, "Wb") for state, nodes in bench.held_states().items()
                      if any(node == "Wb" for node, _ in nodes)}
    # the floating node holds its level, so no acknowledge differs
    assert found["misses"] == {}


def test_report_prints_each_figure_once(runs):
    text = bench.report(result(runs, "schematic"), "tt_025C_1v80", 1.0)
    named = re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", text)
    names = [name for name, _ in named]
    assert sorted(names) == sorted(["firing_ps", "restore_ps", "misses", "blocked_cases", "restore_misses"])
    assert dict(named)["misses"] == "0"
    assert dict(named)["blocked_cases"] == "2"
    assert dict(named)["restore_misses"] == "0"


# ---------------------------------------------------------------
# second reading: the blocked order by hand
# ---------------------------------------------------------------

def test_hand_deck_agrees_with_the_bench(runs):
    found = result(runs, "schematic")
    # the run's folder is emptied first, so the deck is pointed at both files
    inputs = FOLDER / "hand_inputs"
    header = write_header(inputs)
    cells = inputs / "cells.spice"
    cells.write_text(netlist.emit(netlist.load_plain(CELL)))
    text = HAND.read_text()
    for name, path in (("header.spice", header), ("cells.spice", cells)):
        assert text.count(f".include {name}\n") == 1
        text = text.replace(f".include {name}\n", f'.include "{path}"\n')
    names = [f"{pin}_{move}" for move in range(1, 9) for pin in ("wack", "rack")]
    hand = spice.run(HAND, FOLDER / "hand", names, text=text)

    order = next(order for order in protocol.orders() if order["name"] == "order05")
    assert order["blocked"] == ["write"]
    bench_reads = {(check["move"], check["pin"]): found["figures"][check["name"]]
                   for check in found["plan"]["checks"] if check["order"] == "order05" and check["instance"] == "xdut_r"}
    for number, move in enumerate(order["moves"]):
        for pin in ("WACK", "RACK"):
            value = hand[f"{pin.lower()}_{number + 1}"]
            assert bench.on_rail(value, move[pin], VDD), f"move {number} {pin}: hand {value:.3f} V"
            assert abs(value - bench_reads[(number, pin)]) <= bench.RAIL * VDD


# ---------------------------------------------------------------
# rail band, settling limit and picks
# ---------------------------------------------------------------

def plan():
    return bench.plan_of(VDD)


def clean_figures(plan, firing=0.3e-9, back=0.1e-9):
    figures = {check["name"]: check["level"] * VDD for check in plan["checks"]}
    for item in plan["firings"]:
        figures[item["name"]] = item["middle"] + firing
    for case in plan["cases"]:
        acks = (case["state"][bench.KEY.index("W")], 1 - case["state"][bench.KEY.index("R")])
        for names in case["measures"].values():
            figures[names["before"]] = case["rail"] * VDD
            figures[names["wack"]] = acks[0] * VDD
            figures[names["rack"]] = acks[1] * VDD
            figures[names["set"]] = case["target"]
            figures[names["back"]] = case["release"] + back
            figures[names["end"]] = case["rail"] * VDD
    return figures


def test_clean_figures_pass():
    found = bench.judge(plan(), clean_figures(plan()), VDD)
    assert found["misses"] == {}
    assert found["blocked"] == ["read", "write"]
    assert found["restore_misses"] == 0


@pytest.mark.parametrize("value, level, result", [
    (0.1799, 0, True),
    (0.1801, 0, False),
    (1.6201, 1, True),
    (1.6199, 1, False),
    (1.9000, 1, True),
    (-0.100, 0, True),
])
def test_rail_band(value, level, result):
    assert bench.on_rail(value, level, VDD) == result


@pytest.mark.parametrize("offset, missed", [(0.1799, False), (0.1801, True)])
def test_acknowledge_just_past_the_band(offset, missed):
    layout = plan()
    figures = clean_figures(layout)
    check = next(check for check in layout["checks"] if check["level"] == 1 and check["move"] >= 0)
    figures[check["name"]] = VDD - offset
    found = bench.acknowledge_misses(layout, figures, VDD)
    assert (check["order"] in found) == missed
    assert len(found) == int(missed)


@pytest.mark.parametrize("instances", [["xdut_r"], ["xdut_w"], ["xdut_r", "xdut_w"]])
def test_an_order_counts_once(instances):
    layout = plan()
    figures = clean_figures(layout)
    for check in layout["checks"]:
        if check["order"] == "order05" and check["move"] in (2, 3) and check["instance"] in instances:
            figures[check["name"]] = (1 - check["level"]) * VDD
    found = bench.acknowledge_misses(layout, figures, VDD)
    assert list(found) == ["order05"]
    assert len(found["order05"]) == 4 * len(instances)


@pytest.mark.parametrize("share, missed", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("instance", ["xdut_r", "xdut_w"])
def test_restore_just_past_the_limit(share, missed, instance):
    layout = plan()
    figures = clean_figures(layout, firing=0.3e-9)
    case = layout["cases"][3]
    figures[case["measures"][instance]["back"]] = case["release"] + 0.3e-9 * bench.RESTORE_FIRINGS * share
    found = bench.judge(layout, figures, VDD)
    assert found["restore_misses"] == int(missed)
    if missed:
        state, node, _, what = next(item for item in found["restores"] if item[3])
        assert (state, node) == (case["state"], case["node"])
        assert what == [f"{instance} {case['node']} back after {0.3 * 1.01:.3f} ns"]


@pytest.mark.parametrize("offset, missed", [(0.1799, False), (0.1801, True)])
def test_restore_end_just_past_the_band(offset, missed):
    layout = plan()
    figures = clean_figures(layout)
    case = next(case for case in layout["cases"] if case["rail"] == 1)
    figures[case["measures"]["xdut_w"]["end"]] = VDD - offset
    assert bench.judge(layout, figures, VDD)["restore_misses"] == int(missed)


def test_restore_off_rail_before_the_pulse_misses():
    layout = plan()
    figures = clean_figures(layout)
    case = next(case for case in layout["cases"] if case["rail"] == 0)
    figures[case["measures"]["xdut_r"]["before"]] = 0.1801
    assert bench.judge(layout, figures, VDD)["restore_misses"] == 1


def test_restore_in_the_wrong_state_misses():
    # a node driven in the wrong state may also resist the switch
    layout = plan()
    figures = clean_figures(layout)
    case = layout["cases"][0]
    names = case["measures"]["xdut_w"]
    figures[names["rack"]] = VDD - figures[names["rack"]]
    figures[names["set"]] = case["rail"] * VDD
    assert bench.judge(layout, figures, VDD)["restore_misses"] == 1


def test_a_restore_counts_once():
    layout = plan()
    figures = clean_figures(layout, firing=0.3e-9)
    case = layout["cases"][5]
    for names in case["measures"].values():
        figures[names["back"]] = case["release"] + 0.31e-9
        figures[names["end"]] = (1 - case["rail"]) * VDD
    found = bench.judge(layout, figures, VDD)
    assert found["restore_misses"] == 1
    assert len(next(what for *_, what in found["restores"] if what)) == 4


@pytest.mark.parametrize("firings", [(0.2e-9, 0.5e-9), (0.5e-9, 0.2e-9)])
def test_firing_time_takes_the_slower(firings):
    layout = plan()
    figures = clean_figures(layout)
    for item in layout["firings"]:
        figures[item["name"]] = item["middle"] + 0.1e-9
    first, second = layout["firings"][:2]
    figures[first["name"]] = first["middle"] + firings[0]
    figures[second["name"]] = second["middle"] + firings[1]
    assert bench.firing_time(layout, figures) == pytest.approx(0.5e-9)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="no firing time"):
        bench.worst([])


def test_pulse_that_does_not_set_its_node_fails():
    layout = plan()
    figures = clean_figures(layout)
    case = layout["cases"][0]
    figures[case["measures"]["xdut_r"]["set"]] = case["target"] + (1 if case["rail"] else -1) * 0.0361
    with pytest.raises(BenchError, match="the pulse left xdut_r"):
        bench.judge(layout, figures, VDD)


def test_limit_outside_the_window_fails():
    layout = plan()
    with pytest.raises(BenchError, match="not inside"):
        bench.judge(layout, clean_figures(layout, firing=layout["window"] * 1.01), VDD)


def test_missing_figure_fails():
    layout = plan()
    figures = clean_figures(layout)
    del figures[layout["cases"][2]["measures"]["xdut_w"]["back"]]
    with pytest.raises(BenchError, match="no figure w_c2_back"):
        bench.judge(layout, figures, VDD)


# ---------------------------------------------------------------
# states, walk and timing
# ---------------------------------------------------------------

def test_held_nodes_from_the_model():
    states = bench.held_states()
    assert len(states) == 7
    assert sum(len(nodes) for nodes in states.values()) == 14
    assert states[(1, 0, 0, 0, 0)] == [("F", 0), ("Wb", 1)]
    assert states[(1, 1, 0, 1, 1)] == [("Wb", 0), ("Rb", 0)]
    assert (0, 0, 0, 0, 0) not in states


def test_walk_visits_every_held_state_once():
    states = bench.held_states()
    moves = bench.walk(protocol.orders(), states)
    visited = [(move["state"], node) for move in moves for node, _ in move["nodes"]]
    assert sorted(visited) == sorted((state, node) for state, nodes in states.items() for node, _ in nodes)
    assert moves[-1]["state"] == (0, 0, 0, 0, 0)


def test_walk_without_a_state_fails():
    with pytest.raises(BenchError, match="no order reaches"):
        bench.walk(protocol.orders()[:1], bench.held_states())


def test_unknown_supply_fails():
    with pytest.raises(BenchError, match="no stage budget for a 1.2 V supply"):
        bench.timing(1.2)


# ---------------------------------------------------------------
# runner failures
# ---------------------------------------------------------------

def run_main(header, netlist_path, folder, vdd=VDD):
    return bench.main(["--header", str(header), "--netlist", str(netlist_path), "--vdd", str(vdd),
                       "--dir", str(folder), "--corner", "tt_025C_1v80"])


def test_header_with_another_supply_fails(capsys):
    header = write_header(FOLDER / "other_supply", vdd=1.6)
    assert run_main(header, header, FOLDER / "other_supply") == 1
    assert "sets vdd 1.6, the run asks for 1.8" in capsys.readouterr().err


def test_header_without_a_supply_fails(capsys):
    folder = FOLDER / "no_supply"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(".temp 25\n")
    assert run_main(header, header, folder) == 1
    assert "sets vdd 0 times" in capsys.readouterr().err


def test_missing_netlist_fails(capsys):
    header = write_header(FOLDER / "no_netlist")
    assert run_main(header, FOLDER / "no_netlist" / "absent.cdl", FOLDER / "no_netlist") == 1
    assert "no file" in capsys.readouterr().err


def test_no_header_given_fails(capsys):
    assert bench.main(["--vdd", "1.8"]) == 2
    assert "no header, netlist" in capsys.readouterr().err


def test_unknown_cell_fails(capsys):
    folder = FOLDER / "unknown_cell"
    header = write_header(folder)
    cells = folder / "cells.spice"
    cells.write_text(netlist.emit(netlist.load_plain(CELL)).replace(f".SUBCKT {CELL} ", ".SUBCKT other_cell "))
    assert run_main(header, cells, folder) == 1
    assert "hsc_protocol:" in capsys.readouterr().err


def replay(monkeypatch, mode):
    folder = FOLDER / "replay" / mode
    fake = folder / "bin" / "ngspice"
    fake.parent.mkdir(parents=True, exist_ok=True)
    fake.write_text(REPLAY.format(python=sys.executable))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("REPLAY_LOG", str(FOLDER / "schematic" / "run" / "run.log"))
    monkeypatch.setenv("REPLAY_MODE", mode)
    return run_main(write_header(folder), FOLDER / "schematic" / f"{CELL}.cdl", folder / "out")


@pytest.mark.parametrize("mode, message", [
    ("missing", "printed no r_rack_5"),
    ("garbled", "r_rack_5 = 1.8.0 is not a number"),
    ("error",   "Error: no such vector"),
])
def test_replayed_log_fails(runs, monkeypatch, capsys, mode, message):
    result(runs, "schematic")
    assert replay(monkeypatch, mode) == 1
    assert message in capsys.readouterr().err


def test_replayed_log_unedited_passes(runs, monkeypatch, capsys):
    # the replay itself is sound, so the edits above are what fail
    result(runs, "schematic")
    assert replay(monkeypatch, "none") == 0
    assert "\nmisses = 0\n" in capsys.readouterr().out
