# ---------------------------------------------------------------
# test_mutex_filter.py : mutex filter margin bench
# ---------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "tests" / "mutex_filter"
CDL    = ROOT / "cdl" / "ump_mutex_1.cdl"
VDD    = 1.8

sys.path.insert(0, str(ROOT))
import bench_steps
from benches import mutex_filter as bench
from benches import spice
from benches.mutex_filter import BenchError

CELL = """\
.subckt ump_mutex_1 R1 R2 VGND VNB VPB VPWR G1 G2
X0 {l1} {l2} s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 F1 {l1} VGND VNB sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15
C0 {l2} VGND 0.5f
.ends
"""


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


def write_header(folder, vdd=VDD):
    return bench_steps.write_header(folder, vdd)


def write_cell(tmp_path, l1="L1", l2="L2", text=CELL):
    path = tmp_path / "cell.spice"
    path.write_text(text.format(l1=l1, l2=l2))
    return path


# ---------------------------------------------------------------
# latch nodes as ports
# ---------------------------------------------------------------

def test_latch_nodes_become_ports(tmp_path):
    text, ports = bench.exposed(write_cell(tmp_path))
    assert ports == ["R1", "R2", "VGND", "VNB", "VPB", "VPWR", "G1", "G2"]
    assert text.splitlines()[0] == ".subckt ump_mutex_1_split R1 R2 VGND VNB VPB VPWR G1 G2 L1 L2"
    assert "X1 F1 L1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42  l=0.15" in text


def test_lower_case_nets_are_found(tmp_path):
    text, _ = bench.exposed(write_cell(tmp_path, l1="l1", l2="l2"))
    assert text.splitlines()[0].endswith(" l1 l2")


def test_missing_latch_net_fails(tmp_path):
    with pytest.raises(BenchError, match="no net L2"):
        bench.exposed(write_cell(tmp_path, l2="x2"))


def test_two_spellings_fail(tmp_path):
    text = CELL.replace("C0 {l2}", "C1 l1 VGND 0.1f\nC0 {l2}")
    with pytest.raises(BenchError, match="spells net L1 as L1, l1"):
        bench.exposed(write_cell(tmp_path, text=text))


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(BenchError, match="no complete subcircuit ump_mutex_1"):
        bench.exposed(write_cell(tmp_path, text=CELL.replace(".ends\n", "")))


def test_unknown_port_fails(tmp_path):
    text, ports = bench.exposed(write_cell(tmp_path, text=CELL.replace("G1 G2\n", "G1 G2 EN\n", 1)))
    with pytest.raises(BenchError, match="ports EN"):
        bench.balance_deck(tmp_path / "h.spice", text, ports, VDD, "tt")


# ---------------------------------------------------------------
# judging
# ---------------------------------------------------------------

def figures(**changed):
    found = {"vm_high": 0.8, "tie_high": 1e-6, "raise_high": 0.66, "other_high": 1e-6, "end_high": 1.79,
             "vm_low": 0.27, "tie_low": 1e-6, "raise_low": 0.23, "other_low": 1e-6, "end_low": 0.598}
    found.update(changed)
    return found


def test_split_is_a_share_of_each_supply():
    result = bench.judge(figures(), VDD)
    assert result["high"]["split_pct"] == pytest.approx(100 * 0.66 / 1.8)
    assert result["low"]["split_pct"] == pytest.approx(100 * 0.23 / 0.6)


@pytest.mark.parametrize("name, value, message", [
    ("vm_high", 1.81,  "outside the 1.8 V supply"),
    ("vm_low",  -0.01, "outside the 0.6 V supply"),
    ("end_high", 0.9 * 1.8 - 0.001, "never opens"),
    ("end_low",  0.9 * 0.6 - 0.001, "never opens"),
])
def test_just_past_a_limit_fails(name, value, message):
    with pytest.raises(BenchError, match=message):
        bench.judge(figures(**{name: value}), VDD)


def test_at_the_opening_limit_passes():
    bench.judge(figures(end_high=0.9 * 1.8, end_low=0.9 * 0.6), VDD)


def test_report_takes_the_higher_tie_and_other_levels_in_either_order():
    for high, low in ((2e-3, 1e-3), (1e-3, 2e-3)):
        result = bench.judge(figures(tie_high=high, tie_low=low, other_high=low, other_low=high), VDD)
        text = bench.report(result, "tt", 1.0)
        tie = float(re.search(r"^tie_pct = (\S+)", text, re.M).group(1))
        other = float(re.search(r"^other_pct = (\S+)", text, re.M).group(1))
        assert tie == pytest.approx(max(100 * high / 1.8, 100 * low / 0.6), abs=1e-4)
        assert other == pytest.approx(max(100 * low / 1.8, 100 * high / 0.6), abs=1e-4)


def test_missing_header_fails(tmp_path):
    with pytest.raises(BenchError, match="no file"):
        bench.run(tmp_path / "none.spice", CDL, VDD, tmp_path / "run")


def test_header_at_another_supply_fails(tmp_path):
    header = write_header(tmp_path, vdd=1.6)
    with pytest.raises(BenchError, match="sets vdd 1.6"):
        bench.run(header, CDL, VDD, tmp_path / "run")


# ---------------------------------------------------------------
# against a second simulation
# ---------------------------------------------------------------

SLOW = """\
* ump_mutex_1 latch split by a slow transient ramp
.include "{header}"
{cell}
Vdd vpwr 0 {vdd}
X1 vpwr vpwr 0 0 vpwr vpwr g1 g2 l1 l2 ump_mutex_1_split
Vl1 l1 0 pwl(0 {middle} 1m {bottom})
Vl2 l2 0 pwl(0 {middle} 1m {top})
.tran 1u 1m
.control
run
let split = v(l2) - v(l1)
meas tran raised find split when v(g1)={raised} rise=1
.endc
.end
"""


def test_split_agrees_with_a_slow_transient():
    # Near the filter's opening the grant's first inverter runs on
    # subthreshold current, so the ramp takes a millisecond to stay
    # quasi-static (a 10 us ramp still reads 4% high).
    folder = FOLDER / "second"
    header = write_header(folder)
    result = bench.run(header, CDL, VDD, folder / "bench", "tt")
    middle = result["high"]["middle"]
    cell, _ = bench.exposed(CDL)
    text = SLOW.format(header=header, cell=cell, vdd=VDD, middle=middle, bottom=middle - VDD / 2,
                       top=middle + VDD / 2, raised=bench.RAISED * VDD)
    slow = spice.run("slow.sp", folder / "slow", ["raised"], text=text)
    assert 100 * slow["raised"] / VDD == pytest.approx(result["high"]["split_pct"], rel=0.02)
    assert result["high"]["split_pct"] > 20
    assert result["high"]["tie_pct"] < 1


def test_header_with_two_supplies_fails_cleanly(tmp_path, capsys):
    header = write_header(tmp_path)
    header.write_text(header.read_text() + ".param vdd=1.6\n")
    assert bench.main(["--header", str(header), "--netlist", str(CDL), "--vdd", "1.8", "--dir", str(tmp_path)]) == 1
    assert "sets vdd 2 times" in capsys.readouterr().err
