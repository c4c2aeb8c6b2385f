# ---------------------------------------------------------------
# test_hsc_schematic.py : ump_hsc_1 CDL through every request order
# ---------------------------------------------------------------

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
FOLDER  = ROOT / "build" / "hsc_schematic"
CDL     = FOLDER / "ump_hsc_1.cdl"
PLANTED = FOLDER / "blind_to_w" / "ump_hsc_1.cdl"
CASES   = ROOT / "tests" / "cases" / "hsc_schematic"
CELL    = "ump_hsc_1"

sys.path.insert(0, str(ROOT))
from benches import spice
from benches.hsc_protocol import on_rail, pwl, timing
from benches.spice import SpiceError
from umpirecells import netlist, protocol

LOAD = 10e-15

# Steps come from the bench's stage budgets. Here the acknowledges are
# sampled half a step after each edge and again just before the next.

# corner          process  temp (C)  supply (V)
CORNERS = {
    "tt_025C_1v80": ("tt",    25,      1.80),
    "ss_100C_1v60": ("ss",    100,     1.60),
    "tt_025C_0v60": ("tt",    25,      0.60),
    "ss_100C_0v60": ("ss",    100,     0.60),
}

# reset state of every stored node, high or low
RESET_NODES = {
    "X1.Fb":  1,
    "X1.F":   0,
    "X1.Wb":  1,
    "WACK":   0,
    "X1.Wbb": 1,
    "X1.Rb":  1,
    "X1.R":   0,
    "RACK":   1,
}

WORKERS = 4


# ---------------------------------------------------------------
# deck
# ---------------------------------------------------------------

def plan_of(orders, vdd):
    """Measures of one corner and what the model expects of each."""
    times  = timing(vdd)
    step, slew = times["step"], times["slew"]
    points, samples, end = protocol.stimulus(orders, step, slew, vdd)

    checks, edges = [], []
    before = (0, 1)
    for move, (time, order, number, wack, rack) in enumerate(samples):
        edge = time - step + slew
        where = f"{order} move {number}"
        for label, at in (("half", edge + step / 2), ("end", time)):
            checks.append((f"w_{label}_{move}", at, "v(WACK)",  wack, f"{where} WACK at {label}"))
            checks.append((f"r_{label}_{move}", at, "v(RACK)",  rack, f"{where} RACK at {label}"))
            checks.append((f"f_{label}_{move}", at, "v(X1.F)",  0,    f"{where} F at {label}"))

        # crossings that end the move, from the start of its ramp
        crossings = []
        if wack != before[0]:
            crossings.append((f"we_{move}", "v(WACK)", "rise" if wack else "fall"))
        if rack != before[1]:
            crossings.append((f"re_{move}", "v(RACK)", "rise" if rack else "fall"))
        if (wack, rack) == (1, 0) and before == (0, 1):
            crossings.append((f"fe_{move}", "v(X1.F)", "fall"))
        if crossings:
            edges.append({"where": where, "edge": edge, "middle": edge + slew / 2, "crossings": crossings})
        before = (wack, rack)

    return {"points": points, "end": end, "checks": checks, "edges": edges, **times}


def deck(corner, models, cdl, orders, crossings=True):
    process, temp, vdd = CORNERS[corner]
    plan = plan_of(orders, vdd)
    half = vdd / 2
    nodes = " ".join(f"v({node})={level * vdd:g}" for node, level in RESET_NODES.items())

    lines = [
        f"* {CELL} through every legal request order at {corner}",
        f".lib {models} {process}",
        f".include {cdl}",
        f".temp {temp}",
        "",
        f"Vpwr VPWR 0 {vdd}",
        f"Vpb  VPB  0 {vdd}",
        "Vgnd VGND 0 0",
        "Vnb  VNB  0 0",
        f"Vw   WREQ 0 {pwl(plan['points']['WREQ'])}",
        f"Vr   RREQ 0 {pwl(plan['points']['RREQ'])}",
        "",
        f"X1 WREQ RREQ VGND VNB VPB VPWR WACK RACK {CELL}",
        f"Cw WACK 0 {LOAD:g}",
        f"Cr RACK 0 {LOAD:g}",
        "",
        # At 0.6 V the operating point can otherwise land on a false state.
        f".nodeset {nodes}",
        f".tran {plan['slew'] / 5:.4e} {plan['end']:.6e}",
        "",
        ".control",
        "run",
    ]
    for name, at, node, _, _ in plan["checks"]:
        lines.append(f"meas tran {name} find {node} at={at:.6e}")
    if not crossings:
        plan["edges"] = []
    for move in plan["edges"]:
        for name, node, edge in move["crossings"]:
            lines.append(f"meas tran {name} when {node}={half:g} {edge}=1 td={move['edge']:.6e}")
    lines += [".endc", ".end"]

    wanted = [name for name, *_ in plan["checks"]] + [name for move in plan["edges"] for name, *_ in move["crossings"]]
    return "\n".join(lines) + "\n", wanted, plan


# ---------------------------------------------------------------
# judging one corner
# ---------------------------------------------------------------

def misses(plan, figures, vdd):
    found = []
    for name, at, node, level, what in plan["checks"]:
        if not on_rail(figures[name], level, vdd):
            found.append(f"{what}: {figures[name]:.3f} V, expected {level * vdd:.2f} V")
    return found


def settles(plan, figures):
    # time from the middle of each ramp to the last crossing it causes
    return [(max(figures[name] for name, *_ in move["crossings"]) - move["middle"], move["where"])
            for move in plan["edges"]]


def slowest(found):
    if not found:
        raise ValueError("no settling time to judge")
    return max(found)


def late(plan, figures):
    time, where = slowest(settles(plan, figures))
    if time > plan["budget"]:
        return f"{where} settles in {time:.3e} s, budget {plan['budget']:.3e} s"
    return None


# ---------------------------------------------------------------
# runs
# ---------------------------------------------------------------

def run_corner(corner, models, orders, cdl=CDL, folder=FOLDER, crossings=True):
    text, wanted, plan = deck(corner, models, cdl, orders, crossings)
    figures = spice.run(f"hsc_{corner}.sp", folder / corner, wanted, text=text)
    return {"plan": plan, "figures": figures, "vdd": CORNERS[corner][2]}


def blind_to_w():
    # F's gate no longer sees the write side, so it fires in the write-blocked case
    circuit = netlist.load_plain(CELL)
    for device in circuit["devices"]:
        if device["name"] in ("MN0", "MP0"):
            assert device["gate"] == "Wbb"
            device["gate"] = "VPWR"
    return circuit


@pytest.fixture(scope="module")
def runs():
    with pytest.MonkeyPatch.context() as patch:
        if not os.environ.get("PDK_ROOT"):
            patch.setenv("PDK_ROOT", "/opt/pdk")
        models = spice.kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"

        FOLDER.mkdir(parents=True, exist_ok=True)
        CDL.write_text(netlist.emit(netlist.load_plain(CELL)))
        PLANTED.parent.mkdir(parents=True, exist_ok=True)
        PLANTED.write_text(netlist.emit(blind_to_w()))
        orders = protocol.orders()

        found = {}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {corner: pool.submit(run_corner, corner, models, orders) for corner in CORNERS}
            jobs["planted"] = pool.submit(run_corner, "tt_025C_1v80", models, orders,
                                          PLANTED, PLANTED.parent, False)
            for corner, job in jobs.items():
                try:
                    found[corner] = job.result()
                except SpiceError as error:
                    found[corner] = error
    return found


@pytest.fixture
def planted(runs):
    found = runs["planted"]
    if isinstance(found, Exception):
        pytest.fail(f"planted: {found}")
    return found


@pytest.fixture(params=list(CORNERS))
def run(request, runs):
    found = runs[request.param]
    if isinstance(found, Exception):
        pytest.fail(f"{request.param}: {found}")
    return found


# ---------------------------------------------------------------
# the cell against the model
# ---------------------------------------------------------------

def test_every_order_is_sampled(run):
    moves = sum(len(order["moves"]) for order in protocol.orders())
    assert len(run["plan"]["checks"]) == 6 * moves


def test_acknowledges_follow_the_model(run):
    found = misses(run["plan"], run["figures"], run["vdd"])
    assert found == [], "\n".join(found)


def test_every_move_settles_within_seven_stages(run):
    assert late(run["plan"], run["figures"]) is None


# ---------------------------------------------------------------
# limits and planted readings
# ---------------------------------------------------------------

@pytest.mark.parametrize("found", [
    [(2e-9, "a"), (1e-9, "b")],
    [(1e-9, "b"), (2e-9, "a")],
])
def test_slowest_takes_the_longest_either_way(found):
    assert slowest(found) == (2e-9, "a")


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError, match="no settling time"):
        slowest([])


def test_cell_blind_to_w_is_caught(planted):
    # F is left set after the firing, and the write-blocked case (order05 move 3) fires again
    found = misses(planted["plan"], planted["figures"], planted["vdd"])
    assert found[0].startswith("order01 move 1 F at half:")
    assert any(line.startswith("order05 move 3 RACK at end:") for line in found)


def test_wrong_acknowledge_is_caught():
    orders  = protocol.orders()[:1]
    plan    = plan_of(orders, 1.8)
    figures = {name: level * 1.8 for name, _, _, level, _ in plan["checks"]}
    figures["r_end_1"] = 1.8
    assert misses(plan, figures, 1.8) == ["order01 move 1 RACK at end: 1.800 V, expected 0.00 V"]


@pytest.mark.parametrize("share, caught", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("name", ["we_1", "fe_1"])
def test_settle_limit(name, share, caught):
    # the firing's first and last crossing, each the late one in turn
    plan    = plan_of(protocol.orders()[:1], 1.8)
    figures = {crossing: move["middle"] + 1e-10 for move in plan["edges"] for crossing, *_ in move["crossings"]}
    figures[name] = plan["edges"][0]["middle"] + plan["budget"] * share
    found = late(plan, figures)
    assert (found is not None) == caught
    if caught:
        assert found.startswith("order01 move 1 settles in")


def test_deck_asks_for_every_figure():
    text, wanted, plan = deck("tt_025C_1v80", Path("/models.lib"), CDL, protocol.orders())
    for name in wanted:
        assert f"meas tran {name} " in text
    assert len(wanted) == len(set(wanted))


# ---------------------------------------------------------------
# runner failures
# ---------------------------------------------------------------

def test_runner_fails_on_a_missing_measure():
    with pytest.raises(SpiceError, match="printed no r_end_0"):
        spice.run(CASES / "two_figures.sp", FOLDER / "cases" / "missing", ["w_end_0", "r_end_0"])


def test_runner_fails_on_a_garbled_line():
    with pytest.raises(SpiceError, match="is not a number"):
        spice.run(CASES / "garbled.sp", FOLDER / "cases" / "garbled", ["w_end_0"])


def test_runner_fails_on_a_measure_past_the_run():
    with pytest.raises(SpiceError, match="failed"):
        spice.run(CASES / "past_end.sp", FOLDER / "cases" / "past_end", ["w_end_0"])


def test_runner_fails_on_an_unknown_cell():
    with pytest.raises(SpiceError, match="ngspice exited with 1 on unknown_cell.sp"):
        spice.run(CASES / "unknown_cell.sp", FOLDER / "cases" / "unknown_cell", ["w_end_0"])
