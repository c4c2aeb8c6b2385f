# ---------------------------------------------------------------
# test_verilog_hsc.py : HSC model against the protocol's orders
# ---------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "verilog" / "ump_hsc_1.v"

sys.path.insert(0, str(ROOT))
import verilog_steps as steps
from umpirecells import libread, protocol

# every edge waits this long (ns), longer than any path delay
STEP_NS = 5


def bench(order_list):
    """A testbench that applies the orders and compares after each edge."""
    lines = [
        "`timescale 1ns / 1ps",
        "module tb;",
        "    reg WREQ, RREQ;",
        "    wire WACK, RACK;",
        "    integer misses = 0;",
        "    ump_hsc_1 dut (.WACK(WACK), .RACK(RACK), .WREQ(WREQ), .RREQ(RREQ));",
        "",
        "    task check_acks(input [255:0] where, input wack, input rack);",
        "        if (WACK !== wack || RACK !== rack) begin",
        "            $display(\"tb: miss at %0s, WACK %b RACK %b\", where, WACK, RACK);",
        "            misses = misses + 1;",
        "        end",
        "    endtask",
        "",
        "    // requests driven low from x, as the block's reset does",
        "    initial begin",
        "        WREQ = 1'b0;",
        "        RREQ = 1'b0;",
        f"        #{STEP_NS};",
        "        check_acks(\"reset\", 1'b0, 1'b1);",
    ]
    for order in order_list:
        for number, move in enumerate(order["moves"]):
            lines.append(f"        {move['pin']} = 1'b{move['level']}; #{STEP_NS};")
            lines.append(f"        check_acks(\"{order['name']} move {number}\", 1'b{move['WACK']}, 1'b{move['RACK']});")
    lines += [
        "        if (misses == 0) $display(\"tb: pass\");",
        "        $finish;",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def simulate(tmp_path, model, order_list=None):
    return steps.simulate(tmp_path, bench(order_list or protocol.orders()), model)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return steps.built("ump_hsc_1", tmp_path_factory.mktemp("model"))


# ---------------------------------------------------------------
# the model and the orders
# ---------------------------------------------------------------

def test_model_follows_every_order(tmp_path, model):
    sim = simulate(tmp_path, model)
    assert sim.returncode == 0, sim.stderr
    assert "tb: pass" in sim.stdout, sim.stdout


@pytest.mark.parametrize("old, new", [
    # fires in the keeper-blocked cases
    ("if (WREQ && RREQ && !w && !r) begin", "if (WREQ && RREQ) begin"),
    # the read side waits for the write side's return
    ("        if (!RREQ) r = 1'b0;", "        if (!RREQ && !WREQ) r = 1'b0;"),
    # WACK shows the wrong keeper
    ("assign WACK = w;", "assign WACK = r;"),
])
def test_bench_catches_a_wrong_model(tmp_path, model, old, new):
    sim = simulate(tmp_path, steps.mutated(tmp_path, model, old, new))
    assert "tb: pass" not in sim.stdout
    assert "tb: miss" in sim.stdout


def test_bench_holds_both_blocked_cases():
    text = bench(protocol.orders())
    blocked = {case for order in protocol.orders() for case in order["blocked"]}
    assert blocked == {"read", "write"}
    assert text.count("check_acks(") == 1 + sum(len(order["moves"]) for order in protocol.orders()) + 1


# ---------------------------------------------------------------
# the committed model
# ---------------------------------------------------------------

def test_committed_model_is_rebuilt(model):
    assert COMMITTED.is_file(), "no verilog/ump_hsc_1.v, copy build/verilog/ump_hsc_1.v there"
    assert model.read_text() == COMMITTED.read_text()


def test_single_edge_paths_take_their_edge(model):
    library = libread.read_liberty(steps.typical())
    found = dict(((related, output), (float(rise), float(fall))) for related, output, rise, fall in
                 re.findall(r"\((\w+) => (\w+)\)\s*= \(([\d.]+), ([\d.]+)\);", model.read_text()))
    assert set(found) == {("WREQ", "WACK"), ("RREQ", "WACK"), ("WREQ", "RACK"), ("RREQ", "RACK")}

    rise = max(value for value, _, _ in libread.arc_value(library, "ump_hsc_1", "WACK", "RREQ", "cell_rise"))
    fall = max(value for value, _, _ in libread.arc_value(library, "ump_hsc_1", "RACK", "WREQ", "cell_fall"))
    assert found["RREQ", "WACK"] == pytest.approx((rise, rise), abs=0.0005)
    assert found["WREQ", "RACK"] == pytest.approx((fall, fall), abs=0.0005)
