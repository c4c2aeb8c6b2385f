# ---------------------------------------------------------------
# test_liberty_power.py : OpenSTA power report on the built Liberty
# ---------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

NETLIST = """module top (a, b, y);
  input a, b;
  output y;
  ump_c2_1 u (.A(a), .B(b), .Y(y));
endmodule
"""

SCRIPT = """read_liberty {lib}
read_verilog {netlist}
link_design top
create_clock -name clk -period 10
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
set_power_activity -input -activity 0.2
report_power
"""


# Signoff's liberty check reads the tables but computes no power, and an
# energy table on the wrong axis stops OpenSTA only when power is asked for.
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reports_power(tmp_path, corner):
    lib = ROOT / f"build/lib/{corner}/umpirecells__{corner}.lib"
    assert lib.is_file(), f"no {lib}, run make lib"
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"

    netlist = tmp_path / "top.v"
    netlist.write_text(NETLIST)
    script = tmp_path / "power.tcl"
    script.write_text(SCRIPT.format(lib=lib, netlist=netlist))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr

    assert result.returncode == 0, output
    assert "CRITICAL" not in output and "Error" not in output, output
    total = [line for line in output.splitlines() if line.startswith("Total")]
    assert total and float(total[0].split()[1]) > 0, output
