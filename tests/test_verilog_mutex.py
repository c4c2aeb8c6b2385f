# ---------------------------------------------------------------
# test_verilog_mutex.py : mutex model through grants and ties
# ---------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "verilog" / "ump_mutex_1.v"

sys.path.insert(0, str(ROOT))
import verilog_steps as steps
from umpirecells import libread

# every edge waits this long (ns), longer than any path delay
STEP_NS = 5

# requests R1 R2 set together, then the grants G1 G2 expected
MOVES = [
    ("00", "00"),
    ("10", "10"),     # granted alone
    ("11", "10"),     # the other waits
    ("01", "01"),     # and is handed the grant
    ("11", "01"),
    ("10", "10"),
    ("00", "00"),
    ("01", "01"),
    ("10", "10"),     # a swap ends granted either way
    ("00", "00"),
    ("11", "xx"),     # a tie: unknown until a request falls
    ("10", "10"),
    ("00", "00"),
    ("11", "xx"),
    ("01", "01"),
    ("00", "00"),
]


def bench(moves=MOVES):
    lines = [
        "`timescale 1ns / 1ps",
        "module tb;",
        "    reg R1, R2;",
        "    wire G1, G2;",
        "    integer misses = 0;",
        "    ump_mutex_1 dut (.G1(G1), .G2(G2), .R1(R1), .R2(R2));",
        "",
        "    task check(input integer number, input g1, input g2);",
        "        if (G1 !== g1 || G2 !== g2) begin",
        "            $display(\"tb: miss at move %0d, G1 %b G2 %b\", number, G1, G2);",
        "            misses = misses + 1;",
        "        end",
        "    endtask",
        "",
        "    initial begin",
    ]
    for number, (requests, grants) in enumerate(moves):
        lines.append(f"        R1 = 1'b{requests[0]}; R2 = 1'b{requests[1]}; #{STEP_NS};")
        lines.append(f"        check({number}, 1'b{grants[0]}, 1'b{grants[1]});")
    lines += [
        "        if (misses == 0) $display(\"tb: pass\");",
        "        $finish;",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def simulate(tmp_path, model, moves=MOVES):
    return steps.simulate(tmp_path, bench(moves), model)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return steps.built("ump_mutex_1", tmp_path_factory.mktemp("model"))


# ---------------------------------------------------------------
# the model
# ---------------------------------------------------------------

def test_model_follows_every_move(tmp_path, model):
    sim = simulate(tmp_path, model)
    assert sim.returncode == 0, sim.stderr
    assert "tb: pass" in sim.stdout, sim.stdout


@pytest.mark.parametrize("old, new", [
    # a tie settles on side 1
    ("g1 = 1'bx;\n            g2 = 1'bx;", "g1 = 1'b1;\n            g2 = 1'b0;"),
    # the waiting side takes the grant as well
    ("end else if (g1 !== 1'b1 && g2 !== 1'b1) begin", "end else if (1'b1) begin"),
    # G2 shows side 1
    ("assign G2 = g2;", "assign G2 = g1;"),
])
def test_bench_catches_a_wrong_model(tmp_path, model, old, new):
    sim = simulate(tmp_path, steps.mutated(tmp_path, model, old, new))
    assert "tb: pass" not in sim.stdout
    assert "tb: miss" in sim.stdout


# ---------------------------------------------------------------
# the committed model
# ---------------------------------------------------------------

def test_committed_model_is_rebuilt(model):
    assert COMMITTED.is_file(), "no verilog/ump_mutex_1.v, copy build/verilog/ump_mutex_1.v there"
    assert model.read_text() == COMMITTED.read_text()


def test_hand_over_paths_take_their_rise(model):
    library = libread.read_liberty(steps.typical())
    found = dict(((related, output), (float(rise), float(fall))) for related, output, rise, fall in
                 re.findall(r"\((\w+) => (\w+)\)\s*= \(([\d.]+), ([\d.]+)\);", model.read_text()))
    assert set(found) == {("R1", "G1"), ("R2", "G1"), ("R2", "G2"), ("R1", "G2")}

    for related, output in (("R2", "G1"), ("R1", "G2")):
        rise = max(value for value, _, _ in libread.arc_value(library, "ump_mutex_1", output, related, "cell_rise"))
        assert found[related, output] == pytest.approx((rise, rise), abs=0.0005)
