# ---------------------------------------------------------------
# test_netlist.py : CDL emitter on the plain and Hdl21 paths
# ---------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = sorted(path.parent.name for path in (ROOT / "cells").glob("*/circuit.py"))

sys.path.insert(0, str(ROOT))
from umpirecells import netlist
from umpirecells.netlist import NetlistError


# ---------------------------------------------------------------
# committed view
# ---------------------------------------------------------------

def test_every_circuit_has_a_view():
    assert CELLS == sorted(path.stem for path in (ROOT / "cdl").glob("*.cdl"))


@pytest.mark.parametrize("cell", CELLS)
def test_plain_matches_committed(tmp_path, cell):
    out  = tmp_path / f"{cell}.cdl"
    used = netlist.build(cell, out, "plain", report=tmp_path / "netlist.txt")

    assert used == "plain"
    assert out.read_text().split() == (ROOT / "cdl" / f"{cell}.cdl").read_text().split()


@pytest.mark.skipif(not (ROOT / netlist.VENV_PYTHON).exists(), reason="Hdl21 venv not built")
@pytest.mark.parametrize("cell", CELLS)
def test_hdl21_matches_committed(tmp_path, cell):
    out  = tmp_path / f"{cell}.cdl"
    used = netlist.build(cell, out, "hdl21", report=tmp_path / "netlist.txt")

    assert used == "hdl21"
    assert out.read_text().split() == (ROOT / "cdl" / f"{cell}.cdl").read_text().split()


def test_report_keeps_one_line_per_cell(tmp_path):
    report = tmp_path / "report" / "netlist.txt"
    report.parent.mkdir()
    report.write_text("ump_other_1 cdl/ump_other_1.cdl hdl21\nump_c2_1 old.cdl hdl21\n")

    out = tmp_path / "ump_c2_1.cdl"
    for _ in range(2):
        netlist.build("ump_c2_1", out, "plain", report=report)

    assert report.read_text().splitlines() == [
        "ump_other_1 cdl/ump_other_1.cdl hdl21",
        f"ump_c2_1 {out} plain",
    ]


# ---------------------------------------------------------------
# device rules
# ---------------------------------------------------------------

def test_narrow_nfet_is_special():
    text = netlist.emit(netlist.load_file(CASES / "narrow_nfet.py"))

    assert "XMN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15" in text.splitlines()


@pytest.mark.parametrize("case, message", [
    ("narrow_pfet",   "narrow_pfet MP0: pfet width 0.36 um is below 0.42 um"),
    ("dangling",      "dangling MN0: source net ns is dangling"),
    ("duplicate",     "duplicate MN0: device name used twice"),
    ("off_grid",      "off_grid MP0: width 0.642 um is off the 0.005 um grid"),
    ("nokit",         "nokit: kit 'nokit' is not sky130"),
    ("unknown_model", "unknown_model MP0: unknown model 'sky130_fd_pr__pfet_01v8_hvx'"),
])
def test_bad_circuit_stops(case, message):
    circuit = netlist.load_file(CASES / f"{case}.py")

    with pytest.raises(NetlistError) as error:
        netlist.emit(circuit)
    assert message in str(error.value)


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def test_missing_circuit_file_fails(tmp_path):
    out = tmp_path / "ump_none_1.cdl"
    run = subprocess.run(
        [sys.executable, "-m", "umpirecells.netlist", "ump_none_1", "--out", str(out), "--path", "plain"],
        cwd=ROOT, capture_output=True, text=True,
    )

    assert run.returncode == 1
    assert "ump_none_1: no circuit file cells/ump_none_1/circuit.py" in run.stderr
    assert not out.exists()
