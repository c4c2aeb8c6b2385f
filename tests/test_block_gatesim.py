# ---------------------------------------------------------------
# test_block_gatesim.py : routed ident_block against lfsr.py
# ---------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "block" / "6_final.v"
RTL     = ROOT / "block" / "rtl"
C2      = ROOT / "verilog" / "ump_c2_1.v"
HSC     = ROOT / "verilog" / "ump_hsc_1.v"
MUTEX   = ROOT / "verilog" / "ump_mutex_1.v"
BENCH   = ROOT / "tests" / "cases" / "block" / "ident_block_tb.v"

sys.path.insert(0, str(ROOT))
from umpirecells import lfsr

CYCLES       = 1000
KNOWN_BY     = 4    # strip_c2 known from this cycle on
KNOWN_BY_HSC = 4    # strip_hsc_wack and strip_hsc_rack first known by this cycle
KNOWN_BY_MUTEX = 4  # strip_mutex_g1 and strip_mutex_g2 first known by this cycle
HANG         = 600  # seconds; guards a stuck simulator, the run is bounded by CYCLES

STRIP  = ("strip_c2", "strip_hsc_wack", "strip_hsc_rack", "strip_mutex_g1", "strip_mutex_g2")
ACKS   = ("strip_hsc_wack", "strip_hsc_rack")
GRANTS = ("strip_mutex_g1", "strip_mutex_g2")
LIMITS = [(("strip_c2",), KNOWN_BY), (ACKS, KNOWN_BY_HSC), (GRANTS, KNOWN_BY_MUTEX)]

# strip cells, outputs then inputs
PORTS = {
    "ump_c2_1":  (["Y"], ["A", "B"]),
    "ump_hsc_1": (["WACK", "RACK"], ["WREQ", "RREQ"]),
    "ump_mutex_1": (["G1", "G2"], ["R1", "R2"]),
}

ROW       = re.compile(r"cycle (\d+) challenge ([0-9a-f]{4}) strip_c2 ([01x]) "
                       r"strip_hsc_wack ([01x]) strip_hsc_rack ([01x]) "
                       r"strip_mutex_g1 ([01x]) strip_mutex_g2 ([01x])")
DONE      = re.compile(r"done (\d+)")
INSTANCE  = re.compile(r"^(\s*)(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
POWER_PIN = re.compile(r"\.(VPWR|VGND|VPB|VNB)\s*\(\s*(\\\S+|[^)\s]+)\s*\)")
Q_PIN     = re.compile(r"\.Q\s*\(\s*(\\\S+|[^)\s]+)\s*\)")

POWER    = ".VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR)"
PHYSICAL = [
    "sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0",
    "sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1",
    "sky130_ef_sc_hd__decap_12      FILLER_0",
    "sky130_fd_sc_hd__decap_4       FILLER_1",
    "sky130_fd_sc_hd__fill_1        FILLER_2",
    "sky130_fd_sc_hd__fill_2        FILLER_3",
]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------
# sources
# ---------------------------------------------------------------

def kit():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, the kit's cell models are needed")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files  = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"no kit model {path}")
    return files


def ident(net):
    # an escaped name runs to the next blank, so it keeps one
    return net + " " if net.startswith("\\") else net


def cells(text):
    for match in INSTANCE.finditer(text):
        if match[2] not in ("module", "primitive"):
            yield match


def models():
    return {"ump_c2_1": C2, "ump_hsc_1": HSC, "ump_mutex_1": MUTEX}


def powered(name, work):
    source = models()[name]
    if not source.is_file():
        raise BenchError(f"no {source}")
    core, count = re.subn(rf"\bmodule {name}\b", f"module {name}_core", source.read_text())
    if count != 1:
        raise BenchError(f"{source.name}: no single module {name} to wrap")

    outputs, inputs = PORTS[name]
    wiring  = [f".{pin}({pin}_core)" for pin in outputs] + [f".{pin}({pin})" for pin in inputs]
    wrapper = [
        "`default_nettype none",
        f"module {name} ({', '.join(outputs + inputs)}, VPWR, VGND, VPB, VNB);",
        f"    output {', '.join(outputs)};",
        f"    input  {', '.join(inputs)}, VPWR, VGND, VPB, VNB;",
        f"    wire   {', '.join(pin + '_core' for pin in outputs)};",
        "    wire   on = VPWR === 1'b1 && VGND === 1'b0 && VPB === 1'b1 && VNB === 1'b0;",
        f"    {name}_core core ({', '.join(wiring)});",
    ]
    wrapper += [f"    assign {pin} = on ? {pin}_core : 1'bx;" for pin in outputs]
    wrapper += ["endmodule", "`default_nettype wire", ""]
    path = work / f"{name}_pp.v"
    path.write_text(core + "\n" + "\n".join(wrapper))
    return path


def netlist_build(netlist, work):
    if not netlist.is_file():
        raise BenchError(f"no {netlist}, run make block")
    text    = netlist.read_text()
    defines = ["FUNCTIONAL", "UNIT_DELAY=#1"]
    strip   = models()

    # power pins, when the flow wrote them
    # The kit models take them under USE_POWER_PINS; the library's models
    # have none, so a powered strip cell gets a wrapper that passes x when
    # unpowered.
    if POWER_PIN.search(text):
        defines.append("USE_POWER_PINS")
        if re.search(r"^\s*(input|inout)\s+VPWR\s*;", text, re.M):
            defines.append("BLOCK_POWER_PORTS")
        for name in strip:
            if any(match[2] == name and POWER_PIN.search(match[4]) for match in cells(text)):
                strip[name] = powered(name, work)

    return [netlist, *strip.values(), *kit()], defines


def rtl_build(rtl=RTL):
    sources = sorted(rtl.glob("*.v"))
    if not sources:
        raise BenchError(f"no RTL in {rtl}")
    return [*sources, *models().values()], []


# ---------------------------------------------------------------
# simulation
# ---------------------------------------------------------------

def run(command):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=HANG)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} still running after {HANG} s")


def simulate(sources, defines, work, cycles=CYCLES):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in [BENCH, *sources]:
        if not Path(source).is_file():
            raise BenchError(f"no {source}")

    binary  = work / "ident_block_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "ident_block_tb", "-o", str(binary),
               *[f"-D{define}" for define in defines], str(BENCH), *map(str, sources)]
    build   = run(command)
    if build.returncode != 0 or build.stderr.strip():
        raise BenchError(f"iverilog failed ({build.returncode}):\n{build.stderr}")

    result = run(["vvp", "-n", str(binary), f"+cycles={cycles}"])
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"vvp failed ({result.returncode}):\n{result.stderr}{result.stdout[-2000:]}")
    return result.stdout


# ---------------------------------------------------------------
# transcript and model
# ---------------------------------------------------------------

def parse(text, cycles=CYCLES):
    rows, finished = [], None
    for number, line in enumerate(text.splitlines(), 1):
        row  = ROW.fullmatch(line)
        done = DONE.fullmatch(line)
        if row and finished is None:
            if int(row[1]) != len(rows):
                raise BenchError(f"line {number}: cycle {row[1]} where {len(rows)} was due")
            rows.append((int(row[2], 16), *(None if value == "x" else int(value) for value in row.groups()[2:])))
        elif done and finished is None:
            finished = int(done[1])
        else:
            raise BenchError(f"line {number} unparsed: {line!r}")

    if finished is None:
        raise BenchError(f"no done line after {len(rows)} rows, the bench stopped early")
    if finished != cycles or len(rows) != cycles + 1:
        raise BenchError(f"{len(rows)} rows and done {finished}, {cycles + 1} rows and done {cycles} expected")
    return rows


def shown(value):
    return "x" if value is None else value


def first_known(seed, fields=("strip_c2",), count=64):
    cycles = lfsr.outputs(seed, count)
    return next((n for n, cycle in enumerate(cycles) if all(getattr(cycle, field) is not None for field in fields)),
                None)


def compare(rows, seed=lfsr.RESET):
    problems = []
    for fields, limit in LIMITS:
        known = first_known(seed, fields)
        if known is None or known > limit:
            problems.append(f"seed {seed:04x}: {' and '.join(fields)} unknown to the model past cycle {limit}")

    model = list(lfsr.outputs(seed, len(rows)))
    for n, ((challenge, *strip), expected) in enumerate(zip(rows, model)):
        if challenge != expected.challenge:
            problems.append(f"cycle {n}: challenge {challenge:04x}, model {expected.challenge:04x}")
        for name, value, wanted in zip(STRIP, strip, expected[1:]):
            if wanted is not None and value != wanted:
                problems.append(f"cycle {n}: {name} {shown(value)}, model {wanted}")
    return problems


def transcript(seed, cycles):
    lines = [f"cycle {n} challenge {cycle.challenge:04x} "
             + " ".join(f"{name} {shown(value)}" for name, value in zip(STRIP, cycle[1:]))
             for n, cycle in enumerate(lfsr.outputs(seed, cycles + 1))]
    return "\n".join(lines + [f"done {cycles}"]) + "\n"


def summary(problems, limit=10):
    extra = len(problems) - limit
    return "\n".join(problems[:limit] + ([f"... {extra} more"] if extra > 0 else []))


# ---------------------------------------------------------------
# netlist copies
# ---------------------------------------------------------------

def invert_flop(text, part="u_lfsr.state"):
    for match in cells(text):
        name, pins = match[3], match[4]
        if not (match[2].startswith("sky130_fd_sc_hd__df") and part in name):
            continue
        q = Q_PIN.search(pins)
        if q is None:
            raise BenchError(f"{name}: no Q pin to invert")
        wiring   = [".A(broken_q)", f".Y({ident(q[1])})"]
        wiring  += [f".{pin}({ident(net)})" for pin, net in POWER_PIN.findall(pins)]
        flop     = match[0].replace(q[0], ".Q(broken_q)")
        inverter = f"\n sky130_fd_sc_hd__inv_1 broken_inv ({', '.join(wiring)});"
        return text[:match.start()] + "\n wire broken_q;" + flop + inverter + text[match.end():], name
    raise BenchError(f"no flop named {part} in the netlist")


def swap_acks(text):
    strip = [match for match in cells(text) if match[2] == "ump_hsc_1"]
    if len(strip) != 1:
        raise BenchError(f"{len(strip)} ump_hsc_1 instances, one expected")
    swapped, count = re.subn(r"\.(WACK|RACK)(\s*\()", lambda pin: f".{'RACK' if pin[1] == 'WACK' else 'WACK'}{pin[2]}",
                             strip[0][0])
    if count != 2:
        raise BenchError(f"{strip[0][3]}: {count} of WACK and RACK connected, both expected")
    return text[:strip[0].start()] + swapped + text[strip[0].end():]


def before_end(text, extra):
    if "endmodule" not in text:
        raise BenchError("no endmodule in the netlist")
    head, tail = text.rsplit("endmodule", 1)
    return head + extra + "endmodule" + tail


def with_physical_cells(text, powered=True):
    if not powered:
        return before_end(text, "".join(f" {cell} ();\n" for cell in PHYSICAL))

    def add_power(match):
        if match[2] in ("module", "primitive"):
            return match[0]
        pins = match[4].strip()
        return f"{match[1]}{match[2]} {match[3]} ({pins},\n    {POWER});" if pins else match[0]

    text, count = re.subn(r"module ident_block\s*\((.*?)\);",
                          r"module ident_block (VPWR,\n    VGND,\n    \1);\n inout VPWR;\n inout VGND;",
                          INSTANCE.sub(add_power, text), count=1, flags=re.S)
    if count != 1:
        raise BenchError("no module ident_block header")
    return before_end(text, "".join(f" {cell} ({POWER});\n" for cell in PHYSICAL))


# ---------------------------------------------------------------
# runs shared by the tests
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def rtl_rows(tmp_path_factory):
    return parse(simulate(*rtl_build(), tmp_path_factory.mktemp("rtl")))


@pytest.fixture(scope="module")
def netlist_rows(tmp_path_factory):
    work = tmp_path_factory.mktemp("netlist")
    return parse(simulate(*netlist_build(NETLIST, work), work))


# ---------------------------------------------------------------
# RTL and routed netlist
# ---------------------------------------------------------------

def test_rtl_matches_model(rtl_rows):
    problems = compare(rtl_rows)
    assert not problems, "block/rtl differs from lfsr.py:\n" + summary(problems)


def test_netlist_matches_model(netlist_rows, rtl_rows):
    problems = compare(netlist_rows)
    if compare(rtl_rows):
        cause = "the RTL fails as well, see test_rtl_matches_model"
    else:
        cause = "the RTL matches the model, so the flow changed the logic"
    assert not problems, f"{NETLIST.name} differs from lfsr.py, {cause}:\n" + summary(problems)


def test_netlist_matches_rtl(netlist_rows, rtl_rows):
    # Where the model leaves a strip cell unknown, after a swap of the
    # HSC's requests or a tie at the mutex, the result rests on the order
    # in which the simulator applies two edges of one time step, so the
    # two runs need not agree there.
    model  = lfsr.outputs(lfsr.RESET, len(rtl_rows))
    differ = []
    for n, (gate, rtl, expected) in enumerate(zip(netlist_rows, rtl_rows, model)):
        known = [k for k, value in enumerate(expected) if k == 0 or value is not None]
        if [gate[k] for k in known] != [rtl[k] for k in known]:
            differ.append(f"cycle {n}: netlist {gate}, RTL {rtl}")
    assert not differ, summary(differ)


def late_unknowns(rows, seed=lfsr.RESET):
    # A tie at the strip mutex leaves both grants unknown in the model and
    # x in the simulation until a request falls, so those cycles pass.
    limits = {field: limit for fields, limit in LIMITS for field in fields}
    model  = list(lfsr.outputs(seed, len(rows)))
    return [f"cycle {n}: {name} x" for n, (_, *strip) in enumerate(rows)
            for name, value, wanted in zip(STRIP, strip, model[n][1:])
            if value is None and n >= limits[name] and wanted is not None]


def test_late_unknown_found_only_where_the_model_knows():
    rows  = parse(GOOD)
    model = list(lfsr.outputs(lfsr.RESET, len(rows)))
    tie   = next(n for n in range(KNOWN_BY_MUTEX, CYCLES + 1) if model[n].strip_mutex_g1 is None)
    known = next(n for n in range(KNOWN_BY_MUTEX, CYCLES + 1) if model[n].strip_mutex_g1 is not None)
    assert late_unknowns(rows) == []
    rows[known] = replaced(rows[known], "strip_mutex_g1", None)
    assert late_unknowns(rows) == [f"cycle {known}: strip_mutex_g1 x"]
    assert rows[tie][4] is None


def test_strip_known_early(netlist_rows):
    unknown = late_unknowns(netlist_rows)
    assert not unknown, summary(unknown)


def test_rtl_strip_known_early(rtl_rows):
    unknown = late_unknowns(rtl_rows)
    assert not unknown, summary(unknown)


# ---------------------------------------------------------------
# broken and reshaped netlists
# ---------------------------------------------------------------

@pytest.mark.parametrize("powered", [False, True], ids=["as_routed", "power_pins"])
def test_inverted_flop_fails(tmp_path, powered):
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST}, run make block")
    text = NETLIST.read_text()
    if powered:
        text = with_physical_cells(text)
    text, name = invert_flop(text)
    broken     = tmp_path / "6_final.v"
    broken.write_text(text)

    rows     = parse(simulate(*netlist_build(broken, tmp_path), tmp_path))
    problems = compare(rows)
    assert any("challenge" in problem for problem in problems), f"{name} inverted, yet the netlist matched"


@pytest.mark.parametrize("powered", [True, False], ids=["power_pins", "no_power_pins"])
def test_physical_cells(tmp_path, powered):
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST}, run make block")
    changed = tmp_path / "6_final.v"
    changed.write_text(with_physical_cells(NETLIST.read_text(), powered))

    sources, defines = netlist_build(changed, tmp_path)
    assert ("USE_POWER_PINS" in defines) == powered
    assert ("BLOCK_POWER_PORTS" in defines) == powered
    wrapped = ["ump_c2_1_pp.v", "ump_hsc_1_pp.v", "ump_mutex_1_pp.v"] if powered else [C2.name, HSC.name, MUTEX.name]
    assert [source.name for source in sources[1:4]] == wrapped

    problems = compare(parse(simulate(sources, defines, tmp_path)))
    assert not problems, summary(problems)


@pytest.mark.parametrize("name, fields", [("ump_c2_1", ("strip_c2",)), ("ump_hsc_1", ACKS), ("ump_mutex_1", GRANTS)])
def test_unpowered_strip_cell_fails(tmp_path, name, fields):
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST}, run make block")
    text  = with_physical_cells(NETLIST.read_text())
    strip = [match for match in cells(text) if match[2] == name]
    assert len(strip) == 1 and ".VPWR(VPWR)" in strip[0][0]
    cut   = tmp_path / "6_final.v"
    cut.write_text(text[:strip[0].start()] + strip[0][0].replace(".VPWR(VPWR)", ".VPWR(VGND)") + text[strip[0].end():])

    problems = compare(parse(simulate(*netlist_build(cut, tmp_path), tmp_path)))
    for field in fields:
        assert any(f"{field} x" in problem for problem in problems), f"{name} unpowered, yet {field} matched"
    others = [field for field in STRIP if field not in fields]
    assert not [problem for problem in problems if any(field in problem for field in others)]


def test_swapped_acks_fail_netlist(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST}, run make block")
    swapped = tmp_path / "6_final.v"
    swapped.write_text(swap_acks(NETLIST.read_text()))

    problems = compare(parse(simulate(*netlist_build(swapped, tmp_path), tmp_path)))
    for field in ACKS:
        assert any(f"{field} " in problem for problem in problems), f"WACK and RACK swapped, yet {field} matched"


def test_swapped_acks_fail_rtl(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    block = rtl / "ident_block.v"
    block.write_text(swap_acks(block.read_text()))

    problems = compare(parse(simulate(*rtl_build(rtl), tmp_path)))
    for field in ACKS:
        assert any(f"{field} " in problem for problem in problems), f"WACK and RACK swapped, yet {field} matched"


def swap_grants(text):
    strip = [match for match in cells(text) if match[2] == "ump_mutex_1"]
    if len(strip) != 1:
        raise BenchError(f"{len(strip)} ump_mutex_1 instances, one expected")
    swapped, count = re.subn(r"\.(G1|G2)(\s*\()", lambda pin: f".{'G2' if pin[1] == 'G1' else 'G1'}{pin[2]}",
                             strip[0][0])
    if count != 2:
        raise BenchError(f"{strip[0][3]}: {count} of G1 and G2 connected, both expected")
    return text[:strip[0].start()] + swapped + text[strip[0].end():]


def test_swapped_grants_fail_rtl(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    block = rtl / "ident_block.v"
    block.write_text(swap_grants(block.read_text()))

    problems = compare(parse(simulate(*rtl_build(rtl), tmp_path)))
    for field in GRANTS:
        assert any(f"{field} " in problem for problem in problems), f"G1 and G2 swapped, yet {field} matched"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no .*6_final.v"):
        netlist_build(tmp_path / "6_final.v", tmp_path)


def test_truncated_netlist_fails(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST}, run make block")
    text = NETLIST.read_text()
    cut  = tmp_path / "6_final.v"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate(*netlist_build(cut, tmp_path), tmp_path)


def test_unknown_cell_fails(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST}, run make block")
    changed = tmp_path / "6_final.v"
    changed.write_text(NETLIST.read_text().replace("ump_c2_1 ", "ump_c2_9 ", 1))
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate(*netlist_build(changed, tmp_path), tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="no kit model"):
        kit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        kit()


def test_missing_hsc_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "HSC", tmp_path / "ump_hsc_1.v")
    with pytest.raises(BenchError, match="no .*ump_hsc_1.v"):
        simulate(*rtl_build(), tmp_path)
    with pytest.raises(BenchError, match="no .*ump_hsc_1.v"):
        powered("ump_hsc_1", tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog is not on PATH"):
        simulate(*rtl_build(), tmp_path)


def test_bench_error_fails(tmp_path):
    with pytest.raises(BenchError, match="vvp failed"):
        simulate(*rtl_build(), tmp_path, cycles=0)


# ---------------------------------------------------------------
# transcript parser
# ---------------------------------------------------------------

GOOD  = transcript(lfsr.RESET, CYCLES)
EXTRA = ("cycle 1001 challenge 0000 strip_c2 0 strip_hsc_wack 0 strip_hsc_rack 1 "
         "strip_mutex_g1 0 strip_mutex_g2 0")


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def test_good_transcript():
    assert compare(parse(GOOD)) == []


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("done 1000\n", ""),
    garble(GOOD, "cycle 1000 ", "cycle 999 "),
    GOOD.replace("\ncycle 1000 challenge", "\ncycle 1001 challenge"),
    GOOD.replace("done 1000", f"{EXTRA}\ndone 1001"),
    GOOD.replace("done 1000", f"{EXTRA}\ndone 1000"),
    GOOD.replace("done 1000", "done 999"),
    GOOD + f"{EXTRA}\n",
    GOOD + "done 1000\n",
    GOOD + "ident_block_tb.v:60: $finish called at 10025000 (1ps)\n",
    garble(GOOD, "challenge ace1", "challenge acx1"),
    garble(GOOD, "challenge ace1", "challenge ACE1"),
    garble(GOOD, "challenge ace1", "challenge ace"),
    garble(GOOD, "strip_c2 0 ", "strip_c2 z "),
    garble(GOOD, "strip_mutex_g2 0\n", "strip_mutex_g2 0 \n"),
    garble(GOOD, "strip_hsc_wack 0 ", "strip_hsc_wack z "),
    garble(GOOD, "strip_hsc_rack 1 ", "strip_hsc_rack 10 "),
    garble(GOOD, "strip_hsc_wack 0 strip_hsc_rack 1", "strip_hsc_rack 1 strip_hsc_wack 0"),
    garble(GOOD, " strip_hsc_rack x strip", " strip"),
    garble(GOOD, " strip_hsc_wack x strip_hsc_rack x strip", " strip"),
    garble(GOOD, "strip_mutex_g1 1 ", "strip_mutex_g1 z "),
    garble(GOOD, "strip_mutex_g1 1 strip_mutex_g2 0", "strip_mutex_g2 0 strip_mutex_g1 1"),
    garble(GOOD, " strip_mutex_g1 x strip_mutex_g2 x\n", "\n"),
    "\n".join(GOOD.splitlines()[:CYCLES // 2]) + "\n",
    "\n".join(line for n, line in enumerate(GOOD.splitlines()) if n != 500) + "\n",
], ids=["empty", "no_done", "repeat", "skip", "row_past_limit", "extra_row", "done_short",
        "row_after_done", "second_done", "finish_message", "x_challenge", "upper_case", "short_challenge",
        "z_strip", "trailing_blank", "z_wack", "two_digit_rack", "acks_reordered", "no_rack", "no_acks",
        "z_grant", "grants_reordered", "no_grants", "truncated", "missing_row"])
def test_garbled_transcript_fails(text):
    with pytest.raises(BenchError):
        parse(text)


# ---------------------------------------------------------------
# comparison limits
# ---------------------------------------------------------------

def known_cycles(field, start, seed=lfsr.RESET):
    return [n for n, cycle in enumerate(lfsr.outputs(seed, CYCLES + 1))
            if n >= start and getattr(cycle, field) is not None]


def replaced(row, field, value):
    index = 1 + STRIP.index(field)
    return row[:index] + (value,) + row[index + 1:]


def test_challenge_mismatch_found():
    rows      = parse(GOOD)
    rows[700] = (rows[700][0] ^ 0x0008, *rows[700][1:])
    assert compare(rows) == [f"cycle 700: challenge {rows[700][0]:04x}, model {rows[700][0] ^ 0x0008:04x}"]


def test_strip_mismatch_found():
    # two cycles where the model knows strip_c2: a wrong level and an x
    rows   = parse(GOOD)
    known  = [n for n, cycle in enumerate(lfsr.outputs(lfsr.RESET, len(rows))) if n >= 300 and cycle.strip_c2 is not None]
    first, second = known[:2]
    rows[first]  = replaced(rows[first], "strip_c2", 1 - rows[first][1])
    rows[second] = replaced(rows[second], "strip_c2", None)
    assert len(compare(rows)) == 2


@pytest.mark.parametrize("field", ACKS + GRANTS)
def test_output_mismatch_found(field):
    rows          = parse(GOOD)
    flip, unknown = known_cycles(field, 300)[:2]
    index         = 1 + STRIP.index(field)
    rows[flip]    = replaced(rows[flip], field, 1 - rows[flip][index])
    rows[unknown] = replaced(rows[unknown], field, None)
    assert compare(rows) == [
        f"cycle {flip}: {field} {rows[flip][index]}, model {1 - rows[flip][index]}",
        f"cycle {unknown}: {field} x, model {parse(GOOD)[unknown][index]}",
    ]


def test_ack_unknown_to_model_not_compared():
    # after a swap of the requests at rest, until both are low again
    rows  = parse(GOOD)
    skips = [n for n in range(KNOWN_BY_HSC, CYCLES + 1) if rows[n][2] is None]
    assert skips
    for n in skips:
        rows[n] = replaced(replaced(rows[n], "strip_hsc_wack", 1), "strip_hsc_rack", 1)
    assert compare(rows) == []


def test_grant_unknown_to_model_not_compared():
    # after both requests rise in one cycle, until one falls
    rows  = parse(GOOD)
    skips = [n for n in range(KNOWN_BY_MUTEX, CYCLES + 1) if rows[n][4] is None]
    assert skips
    for n in skips:
        rows[n] = replaced(replaced(rows[n], "strip_mutex_g1", 1), "strip_mutex_g2", 1)
    assert compare(rows) == []


@pytest.mark.parametrize("fields, limit", LIMITS, ids=["strip_c2", "strip_hsc", "strip_mutex"])
@pytest.mark.parametrize("past", [False, True], ids=["at_limit", "past_limit"])
def test_known_by_limit(fields, limit, past):
    # a seed whose other strip outputs are known in time
    def fits(seed):
        if first_known(seed, fields) != limit + past:
            return False
        others = [(first_known(seed, other), bound) for other, bound in LIMITS if other != fields]
        return all(known is not None and known <= bound for known, bound in others)

    seed = next((seed for seed in range(1, lfsr.MASK + 1) if fits(seed)), None)
    assert seed is not None, f"no seed with {' and '.join(fields)} first known at cycle {limit + past}"
    problems = compare(parse(transcript(seed, 20), 20), seed)
    if past:
        assert problems == [f"seed {seed:04x}: {' and '.join(fields)} unknown to the model past cycle {limit}"]
    else:
        assert problems == []
