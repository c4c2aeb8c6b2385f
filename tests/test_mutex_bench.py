# ---------------------------------------------------------------
# test_mutex_bench.py : mutex bench, picks, fit and waveforms
# ---------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
FOLDER    = ROOT / "build" / "tests" / "mutex"
GOOD      = ROOT / "tests" / "cases" / "mutex" / "good.data"
SHARED_RUN = ROOT / "build" / "tests" / "mutex_shared" / "bench"
EXTRACTED = ROOT / "build" / "extracted" / "ump_mutex_1.spice"
CELL      = "ump_mutex_1"
VDD       = 1.8

sys.path.insert(0, str(ROOT))
import bench_steps
from benches import mutex as bench
from benches import spice
from benches.mutex import BenchError

# Stands in for ngspice: copies the waveforms of a real run, less one.
REPLAY = """\
#!{python}
import os, shutil, sys
source = os.environ["REPLAY_DIR"]
for name in os.listdir(source):
    if name.endswith(".data") and name != os.environ["REPLAY_DROP"]:
        shutil.copy(os.path.join(source, name), name)
print(open(os.path.join(source, "run.log")).read())
sys.exit(int(os.environ["REPLAY_EXIT"]))
"""

# Tau at tt on the extracted cell as measured (bench mutex, 54.9 ps),
# a quarter either way. The schematic carries no junction or wiring
# capacitance and resolves in about 36 ps, so it would fail the band.
# netlist      tau (ps)
TAU_PS = {
    "extracted":  54.9,
}
TAU_SHARE = 0.25

FIGURES = ("overlap_pct", "glitch_pct", "tau_ps", "fitted", "resolved", "unresolved", "wrong_winners")


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)


def write_header(folder, vdd=VDD):
    return bench_steps.write_header(folder, vdd)


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", text)}


# ---------------------------------------------------------------
# synthetic waveforms
# ---------------------------------------------------------------

TAU = 40e-12
PLAN = bench.plan_of(VDD)
RUNS = {run["name"]: run for run in PLAN["runs"]}


def law(separation):
    return 300e-12 - TAU * math.log(separation / 1e-12)


def level(points, at):
    if at <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if at <= t1:
            return v0 + (at - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def rise(middle, width=20e-12):
    return [(middle - width / 2, 0.0), (middle + width / 2, VDD)]


def bump(peak_at, share, width=20e-12):
    return [(peak_at - width, 0.0), (peak_at, share * VDD), (peak_at + width, 0.0)]


FLAT = [(0.0, 0.0)]


def columns(run, g1, g2):
    requests = {pin: [(0.0, 0.0), (PLAN["start"] + delay, 0.0), (PLAN["start"] + delay + PLAN["ramp"], VDD)]
                for pin, delay in run["delays"].items()}
    signals = {"v(g1)": g1, "v(g2)": g2, "v(r1)": requests["R1"], "v(r2)": requests["R2"]}
    times = sorted({at for points in signals.values() for at, _ in points} | {0.0, run["stop"]})
    return {"time": times, **{name: [level(points, at) for at in times] for name, points in signals.items()}}


def grants(run, winner=None):
    """Grant shapes of a clean decision on the earlier request; the tie stays balanced."""
    if run["first"] is None and winner is None:
        return FLAT, FLAT
    winner = winner or bench.GRANTS[run["first"]]
    shape = rise(run["later"] + law(run["separation"] or 1e-15))
    return (shape, FLAT) if winner == "G1" else (FLAT, shape)


def synthetic(changes=None):
    changes = changes or {}
    return {name: columns(run, *changes.get(name, grants(run))) for name, run in RUNS.items()}


def after_win(name, delay=50e-12):
    run = RUNS[name]
    return run["later"] + law(run["separation"]) + delay


# ---------------------------------------------------------------
# judging clean and changed runs
# ---------------------------------------------------------------

def test_clean_runs():
    found = bench.judge(PLAN, synthetic(), VDD)
    assert found["tau"] == pytest.approx(TAU, rel=1e-9, abs=0)
    assert found["fitted"] == 6
    assert len(found["resolved"]) == 8
    assert found["unresolved"] == ["tie"]
    assert found["wrong"] == []
    assert found["overlap"][0] == 0.0
    assert found["glitch"][0] == 0.0
    for run, result in found["results"]:
        if run["first"]:
            assert result["decision"] == pytest.approx(law(run["separation"]), abs=1e-18)


@pytest.mark.parametrize("levels", [(0.03, 0.05), (0.05, 0.03)])
def test_overlap_takes_the_larger_on_either_side(levels):
    # G2 loses r1_1ps, G1 loses r2_1ps
    g1_win, _ = grants(RUNS["r1_1ps"])
    _, g2_win = grants(RUNS["r2_1ps"])
    changes = {
        "r1_1ps": (g1_win, bump(after_win("r1_1ps"), levels[0])),
        "r2_1ps": (bump(after_win("r2_1ps"), levels[1]), g2_win),
    }
    found = bench.judge(PLAN, synthetic(changes), VDD)
    assert found["overlap"] == (pytest.approx(0.05 * VDD), "r2_1ps" if levels[1] > levels[0] else "r1_1ps")


@pytest.mark.parametrize("levels", [(0.04, 0.07), (0.07, 0.04)])
def test_glitch_takes_the_larger_on_either_side(levels):
    # bumps before the decision, outside the overlap window
    g1_win, _ = grants(RUNS["r1_0p1ps"])
    _, g2_win = grants(RUNS["r2_0p1ps"])
    changes = {
        "r1_0p1ps": (g1_win, bump(RUNS["r1_0p1ps"]["later"], levels[0])),
        "r2_0p1ps": (bump(RUNS["r2_0p1ps"]["later"], levels[1]), g2_win),
    }
    found = bench.judge(PLAN, synthetic(changes), VDD)
    assert found["glitch"][0] == pytest.approx(0.07 * VDD)
    assert found["glitch"][1:] == (("r2_0p1ps", "G1") if levels[1] > levels[0] else ("r1_0p1ps", "G2"))
    assert found["overlap"][0] == 0.0


@pytest.mark.parametrize("end, counted", [(0.899, True), (0.901, False)])
def test_grant_ending_short_of_high_is_a_glitch(end, counted):
    run = RUNS["r1_10ps"]
    middle = run["later"] + law(run["separation"])
    g1 = [(middle - 10e-12, 0.0), (middle + 10e-12, end * VDD)]
    found = bench.judge_run(run, columns(run, g1, FLAT), VDD)
    assert ("G1" in found["glitches"]) == counted
    assert found["winner"] == "G1"


@pytest.mark.parametrize("peak, window", [(0.499, False), (0.501, True)])
def test_overlap_window_opens_above_half(peak, window):
    run = RUNS["r1_1ps"]
    g1 = bump(after_win("r1_1ps"), peak)
    g2 = [(0.0, 0.05 * VDD)]
    found = bench.judge_run(run, columns(run, g1, g2), VDD)
    if window:
        assert found["overlap"] == pytest.approx(0.05 * VDD)
        assert found["winner"] == "G1"
    else:
        assert found["overlap"] is None
        assert found["winner"] is None


def test_overlap_window_edge_is_interpolated():
    times = [0.0, 1.0, 2.0]
    other = [0.0, 0.8 * VDD, 0.8 * VDD]
    values = [0.2 * VDD, 0.0, 0.0]
    # other crosses half at 0.625, where values stand at 0.075 vdd
    assert bench.level_while_above(times, values, other, VDD / 2) == pytest.approx(0.075 * VDD)


@pytest.mark.parametrize("which, figure", [("glitch", "glitch_pct"), ("overlap", "overlap_pct")])
def test_level_just_past_the_limit_is_reported(which, figure):
    if which == "glitch":
        changes = {"tie": (bump(RUNS["tie"]["later"] + 1e-9, 0.101), FLAT)}
    else:
        g1_win, _ = grants(RUNS["r1_10ps"])
        changes = {"r1_10ps": (g1_win, bump(after_win("r1_10ps"), 0.101))}
    found = bench.judge(PLAN, synthetic(changes), VDD)
    text = bench.report({"plan": PLAN, "vdd": VDD, **found}, "tt_025C_1v80", 1.0)
    assert figures_of(text)[figure] == pytest.approx(10.1, abs=1e-4)


def test_unresolved_run_is_listed_and_not_counted():
    found = bench.judge(PLAN, synthetic({"r1_0p01ps": (FLAT, FLAT)}), VDD)
    assert found["unresolved"] == ["r1_0p01ps", "tie"]
    assert len(found["resolved"]) == 7
    assert found["fitted"] == 5
    assert found["tau"] == pytest.approx(TAU, rel=1e-9, abs=0)
    text = bench.report({"plan": PLAN, "vdd": VDD, **found}, "tt_025C_1v80", 1.0)
    assert re.search(r"(?m)^\s+r1_0p01ps\s+unresolved within 6.00 ns", text)
    assert figures_of(text)["unresolved"] == 2
    assert figures_of(text)["resolved"] == 7


def test_wrong_winner_is_counted():
    found = bench.judge(PLAN, synthetic({"r2_10ps": grants(RUNS["r2_10ps"], winner="G1")}), VDD)
    assert found["wrong"] == ["r2_10ps"]
    text = bench.report({"plan": PLAN, "vdd": VDD, **found}, "tt_025C_1v80", 1.0)
    assert figures_of(text)["wrong_winners"] == 1


def test_resolved_tie_is_never_wrong():
    found = bench.judge(PLAN, synthetic({"tie": grants(RUNS["tie"], winner="G2")}), VDD)
    assert found["wrong"] == []
    assert found["unresolved"] == []


def test_missing_run_fails():
    waves = synthetic()
    del waves["r2_0p1ps"]
    with pytest.raises(BenchError, match="no waveform of run r2_0p1ps"):
        bench.judge(PLAN, waves, VDD)


def test_run_on_the_wrong_separation_fails():
    waves = synthetic()
    waves["r2_0p1ps"] = waves["r2_1ps"]
    with pytest.raises(BenchError, match="r2_0p1ps: R1 crosses half the supply at"):
        bench.judge(PLAN, waves, VDD)


def test_run_ending_early_fails():
    waves = synthetic()
    for column in waves["tie"].values():
        del column[-1]
    with pytest.raises(BenchError, match="tie ends at"):
        bench.judge(PLAN, waves, VDD)


def test_no_window_at_all_fails():
    waves = {name: columns(run, FLAT, FLAT) for name, run in RUNS.items()}
    with pytest.raises(BenchError, match="overlap has no window"):
        bench.judge(PLAN, waves, VDD)


# ---------------------------------------------------------------
# fit
# ---------------------------------------------------------------

def points(separations, tau=TAU):
    return [(separation, 300e-12 - tau * math.log(separation / 1e-12)) for separation in separations for _ in "12"]


def test_fit_recovers_tau():
    assert bench.fit(points([1e-12, 0.1e-12, 0.01e-12])) == (pytest.approx(TAU, rel=1e-9, abs=0), 6)


def test_fit_leaves_out_points_past_its_range():
    # a point just past 1 ps with another slope changes nothing
    found = bench.fit(points([1e-12, 0.1e-12, 0.01e-12]) + [(1.01e-12, 0.0), (10e-12, 0.0)])
    assert found == (pytest.approx(TAU, rel=1e-9, abs=0), 6)


def test_fit_takes_its_largest_separation():
    found = bench.fit(points([0.1e-12, 0.01e-12]) + [(1e-12, 305e-12)])
    assert found[1] == 5
    assert found[0] != pytest.approx(TAU, rel=1e-3, abs=0)


@pytest.mark.parametrize("separations", [[1e-12, 0.1e-12], [0.1e-12], [], [1e-12, 0.1e-12, 10e-12, 2e-12]])
def test_fit_with_fewer_than_three_separations_fails(separations):
    with pytest.raises(BenchError, match="the fit needs 3"):
        bench.fit(points(separations))


# ---------------------------------------------------------------
# waveform files
# ---------------------------------------------------------------

def test_good_file_reads():
    found = bench.read_wave(GOOD)
    assert list(found) == list(bench.COLUMNS)
    assert len(found["time"]) == 5
    assert found["v(g2)"][-1] == pytest.approx(2.1e-3, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("2.10000000e-03", "2.1000000e-03x",  "v\\(g2\\) '2.1000000e-03x' is not a number"),
    ("2.10000000e-03", "nan",             "v\\(g2\\) nan is not finite"),
    ("2.10000000e-03", "inf",             "v\\(g2\\) inf is not finite"),
    ("2.10000000e-03  1.80000000e+00  1.80000000e+00 \n", "2.10000000e-03  1.80000000e+00\n", "4 values, expected 5"),
    (" 2.00000000e-10", " 2.00000000e-14", ":4: time 2.00000000e-14 does not increase"),
    (" 2.00000000e-10", " 1.00000000e-14", ":4: time 1.00000000e-14 does not increase"),
    ("v(r2)",           "v(q2)",          "columns time v\\(g1\\) v\\(g2\\) v\\(r1\\) v\\(q2\\)"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    text = GOOD.read_text()
    assert old in text
    case = tmp_path / "case.data"
    case.write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError, match=message):
        bench.read_wave(case)


@pytest.mark.parametrize("text, message", [("", "is empty"), (GOOD.read_text().splitlines()[0] + "\n", "0 rows")])
def test_short_file_fails(tmp_path, text, message):
    case = tmp_path / "case.data"
    case.write_text(text)
    with pytest.raises(BenchError, match=message):
        bench.read_wave(case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no waveform file"):
        bench.read_wave(tmp_path / "tie.data")


# ---------------------------------------------------------------
# plan and deck
# ---------------------------------------------------------------

def test_plan_has_both_orders_and_the_tie():
    assert len(PLAN["runs"]) == 9
    assert RUNS["r2_0p01ps"]["delays"] == {"R2": 0.0, "R1": 0.01e-12}
    assert RUNS["r2_0p01ps"]["later"] == pytest.approx(PLAN["start"] + 0.01e-12 + PLAN["ramp"] / 2, abs=1e-22)
    assert RUNS["tie"]["stop"] - RUNS["tie"]["later"] == pytest.approx(bench.RUN_STAGES * 0.15e-9, abs=0)
    assert PLAN["ramp"] * (bench.UPPER - bench.LOWER) == pytest.approx(0.1223e-9, abs=0)


def test_deck_steps_through_every_run(tmp_path):
    text = bench.deck(PLAN, VDD, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "k.spice", "tt_025C_1v80")
    assert text.count("\nreset\n") == 9
    assert len(re.findall(r"(?m)^wrdata (\w+)\.data v\(g1\) v\(g2\) v\(r1\) v\(r2\)$", text)) == 9
    assert "alterparam delay_r1 = 1.000000000000e-14" in text
    assert "Xdecide G1 G2 VGND VNB VPB VPWR DECIDE sky130_fd_sc_hd__or2_1" in text


def test_unknown_supply_fails():
    with pytest.raises(BenchError, match="no stage budget for a 1.2 V supply"):
        bench.timing(1.2)


# ---------------------------------------------------------------
# the whole bench at tt
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(mutex_tt):
    return {**mutex_tt[1], "netlist": "extracted", "copy": mutex_tt[0]}


def test_earlier_request_wins(simulated):
    for run, result in simulated["results"]:
        if run["first"]:
            assert result["winner"] == bench.GRANTS[run["first"]], run["name"]
    assert simulated["wrong"] == []


def test_grants_stay_apart(simulated):
    assert simulated["overlap"][0] / VDD * 100 < 10
    assert simulated["glitch"][0] / VDD * 100 < 10


def test_tau_in_band(simulated):
    expected = TAU_PS[simulated["netlist"]]
    assert abs(simulated["tau"] * 1e12 / expected - 1) < TAU_SHARE, f"{simulated['netlist']}: {simulated['tau']:.4e} s"
    assert simulated["fitted"] == 6


def test_report_prints_each_figure_once(simulated):
    text = bench.report(simulated, "tt_025C_1v80", 1.0)
    names = re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=", text)
    assert sorted(names) == sorted(FIGURES)


# ---------------------------------------------------------------
# runner failures
# ---------------------------------------------------------------

def run_main(header, netlist_file, folder, vdd=VDD):
    return bench.main(["--header", str(header), "--netlist", str(netlist_file), "--vdd", str(vdd),
                       "--dir", str(folder), "--corner", "tt_025C_1v80"])


def replay(simulated, monkeypatch, drop, code=0):
    folder = FOLDER / "replay" / (drop or "none")
    fake = folder / "bin" / "ngspice"
    fake.parent.mkdir(parents=True, exist_ok=True)
    fake.write_text(REPLAY.format(python=sys.executable))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("REPLAY_DIR", str(SHARED_RUN))
    monkeypatch.setenv("REPLAY_DROP", drop)
    monkeypatch.setenv("REPLAY_EXIT", str(code))
    return run_main(write_header(folder), simulated["copy"], folder / "out")


def test_replayed_run_passes(simulated, monkeypatch, capsys):
    # the replay itself is sound, so what the tests below take out is what fails
    assert replay(simulated, monkeypatch, "") == 0
    assert figures_of(capsys.readouterr().out)["wrong_winners"] == 0


def test_replay_without_a_run_fails(simulated, monkeypatch, capsys):
    assert replay(simulated, monkeypatch, "r2_0p1ps.data") == 1
    assert "no waveform file" in capsys.readouterr().err


def test_failed_simulation_fails(simulated, monkeypatch, capsys):
    assert replay(simulated, monkeypatch, "", code=1) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_header_with_another_supply_fails(capsys):
    header = write_header(FOLDER / "other_supply", vdd=1.6)
    assert run_main(header, header, FOLDER / "other_supply") == 1
    assert "sets vdd 1.6, the run asks for 1.8" in capsys.readouterr().err


def test_missing_netlist_fails(capsys):
    header = write_header(FOLDER / "no_netlist")
    assert run_main(header, FOLDER / "no_netlist" / "absent.cdl", FOLDER / "no_netlist") == 1
    assert "no file" in capsys.readouterr().err


def test_missing_kit_cells_fail(monkeypatch, capsys):
    monkeypatch.setattr(bench, "KIT_CELLS", "libs.ref/sky130_fd_sc_hd/spice/none.spice")
    header = write_header(FOLDER / "no_kit_cells")
    assert run_main(header, header, FOLDER / "no_kit_cells") == 1
    assert "no kit cells" in capsys.readouterr().err


def test_no_header_given_fails(capsys):
    assert bench.main(["--vdd", "1.8"]) == 2
    assert "no header, netlist" in capsys.readouterr().err


# ---------------------------------------------------------------
# r1_1ps again, in a plain deck
# ---------------------------------------------------------------

# The bench's loads and request edges, at the default tolerances and a
# 1 ps step rather than the bench's own.
SECOND = """\
* ump_mutex_1, R1 first by 1 ps, plain deck at tt
.lib {models} tt
.temp 25
.include {netlist}
.include {kit_cells}

.param vdd   = {vdd}
.param ramp  = {{0.1223n / (0.8 - 0.2)}}
.param start = 0.3n
.param apart = 1p

* supplies and requests
Vpwr VPWR 0 {{vdd}}
Vpb  VPB  0 {{vdd}}
Vgnd VGND 0 0
Vnb  VNB  0 0
Vr1  R1   0 PWL(0 0 {{start}} 0 {{start + ramp}} {{vdd}})
Vr2  R2   0 PWL(0 0 {{start + apart}} 0 {{start + apart + ramp}} {{vdd}})

* cell, decision gate and response flops, their clock held low
Xdut R1 R2 VGND VNB VPB VPWR G1 G2 ump_mutex_1
Xdecide G1 G2 VGND VNB VPB VPWR DECIDE sky130_fd_sc_hd__or2_1
Xflop1 CLK G1 VGND VNB VPB VPWR Q1 sky130_fd_sc_hd__dfxtp_1
Xflop2 CLK G2 VGND VNB VPB VPWR Q2 sky130_fd_sc_hd__dfxtp_1
Vclk CLK 0 0

.tran 1p 6.5n
.meas tran later    when v(R2)={{vdd / 2}} rise=1
.meas tran decision trig v(R2) val={{vdd / 2}} rise=1 targ v(G1) val={{vdd / 2}} rise=1
.meas tran g2_peak  max v(G2)
.end
"""


# A run of this test on the extraction at the time of writing gave
# 452.83 ps and G2 at 2.470 mV from the plain deck, 452.82 ps and
# 2.454 mV from the bench.
def test_second_simulation_of_r1_1ps_agrees(mutex_tt):
    # the plain deck on the netlist copy that the shared bench run read
    copy, found = mutex_tt
    text = SECOND.format(models=spice.kit_root() / "libs.tech/combined/sky130.lib.spice", netlist=copy,
                         kit_cells=bench.kit_cells(), vdd=VDD)
    measured = spice.run("r1_1ps.sp", FOLDER / "second" / "plain", ["later", "decision", "g2_peak"], text)

    run, result = next((run, result) for run, result in found["results"] if run["name"] == "r1_1ps")
    assert measured["later"] == pytest.approx(run["later"], abs=1e-15)
    assert result["winner"] == "G1"
    assert abs(measured["decision"] - result["decision"]) < 1e-12
    assert "G2" in result["glitches"]
    assert abs(measured["g2_peak"] - result["glitches"]["G2"]) < 0.0005 * VDD
