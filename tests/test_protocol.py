# ---------------------------------------------------------------
# test_protocol.py : HSC protocol model, orders and block wiring
# ---------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT))
from umpirecells import protocol
from umpirecells.protocol import FAST, SLOW, Circuit, ProtocolError, Signal

CODED_WITHOUT_F = ("WREQ", "RREQ", "W", "R")
KEYS            = ("WREQ", "RREQ", "F", "W", "R")


def held_hsc(wreq, rreq):
    return Circuit("held", protocol.hsc_signals("", protocol.pin("WREQ"), protocol.pin("RREQ")),
                   constants={"WREQ": wreq, "RREQ": rreq})


def settled_acks(levels):
    ends = protocol.settle(held_hsc(levels["WREQ"], levels["RREQ"]), (levels["F"], levels["W"], levels["R"]))
    assert len(ends) == 1, f"{levels} settles in {len(ends)} ways"
    return dict(zip(("F", "W", "R"), ends[0]))


# ---------------------------------------------------------------
# planted variants
# ---------------------------------------------------------------

ORIGINAL_HSC   = protocol.hsc_signals
ORIGINAL_BLOCK = protocol.block


def blind_to_w(suffix, wreq, rreq):
    # F fires and clears as if W were always 0
    f, r = "F" + suffix, "R" + suffix

    def next_f(s):
        fire = wreq(s) & rreq(s) & (1 - s[r])
        seen = (1 - wreq(s)) & (s[r] | (1 - rreq(s)))
        return fire | (s[f] & (1 - seen))

    return [Signal(f, FAST, next_f)] + ORIGINAL_HSC(suffix, wreq, rreq)[1:]


def w_ignores_f(suffix, wreq, rreq):
    # the write keeper never takes the firing
    w       = "W" + suffix
    signals = ORIGINAL_HSC(suffix, wreq, rreq)
    return [signals[0], Signal(w, FAST, lambda s: wreq(s) & s[w]), signals[2]]


def join_as_wire(wiring="pipeline", rst_n=1):
    # stage 2's WREQ taken straight from the launch, not waiting for the decision
    circuit = ORIGINAL_BLOCK(wiring, rst_n)
    signals = [Signal("J", SLOW, lambda s: s["D1"] & s["rst_n"]) if signal.name == "J" else signal
               for signal in circuit.signals]
    return Circuit(circuit.name, signals, constants=circuit.constants)


# ---------------------------------------------------------------
# one HSC, three stored nodes
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def three():
    return protocol.check_cell("three")


def test_three_node_hsc_reaches_19_states(three):
    assert three["states"] == 19


def test_three_node_hsc_has_no_disabled_move(three):
    assert three["disabled"] == []


def test_three_node_hsc_has_no_protocol_fault(three):
    assert three["faults"] == []


def test_three_node_hsc_shares_no_code(three):
    assert three["shared"] == {}


def test_firing_runs_through_its_own_codes(three):
    circuit = three["circuit"]
    firing  = {tuple(circuit.values(state)[name] for name in ("F", "W", "R"))
               for state in three["edges"] if circuit.values(state)["F"]}
    assert firing == {(1, 0, 0), (1, 1, 0), (1, 0, 1), (1, 1, 1)}


# ---------------------------------------------------------------
# one HSC, two stored nodes (DR-1)
# ---------------------------------------------------------------

def test_two_node_hsc_disables_the_firing():
    two     = protocol.check_cell("two")
    circuit = two["circuit"]
    found   = sorted((circuit.text(state), circuit.names[index], circuit.names[other])
                     for state, other, index in two["disabled"])
    assert found == [
        ("WREQ=1 RREQ=1 W=0 R=0", "R", "W"),
        ("WREQ=1 RREQ=1 W=0 R=0", "W", "R"),
    ]


def test_two_node_hsc_reports_protocol_faults():
    two = protocol.check_cell("two")
    assert sorted(two["faults"]) == [
        "WREQ=1 RREQ=1 W=0 R=1 settles owing WACK+",
        "WREQ=1 RREQ=1 W=1 R=0 settles owing RACK-",
    ]


def test_code_without_f_joins_half_fired_and_blocked():
    found = protocol.check_cell("three", coded=CODED_WITHOUT_F)
    assert found["shared"] == {
        (1, 1, 1, 0): {frozenset(), frozenset({"RACK-"})},
        (1, 1, 0, 1): {frozenset(), frozenset({"WACK+"})},
    }


# ---------------------------------------------------------------
# planted HSC faults
# ---------------------------------------------------------------

def test_f_blind_to_w_is_caught(monkeypatch):
    monkeypatch.setattr(protocol, "hsc_signals", blind_to_w)
    found = protocol.check_cell("three")
    assert "WREQ=1 RREQ=1 F=1 W=1 R=0: RACK- is not owed" in found["faults"]
    assert found["shared"]


def test_orders_of_f_blind_to_w_end(monkeypatch):
    # R fires again with no write; each such firing still counts
    monkeypatch.setattr(protocol, "hsc_signals", blind_to_w)
    assert all(order["moves"] for order in protocol.orders())


def test_f_blind_to_w_breaks_the_block_order(monkeypatch):
    monkeypatch.setattr(protocol, "hsc_signals", blind_to_w)
    found = protocol.check_block("pipeline")
    assert any(fault.startswith("race came when stage 1 was due") for fault in found["faults"])


def test_write_keeper_deaf_to_f_is_caught(monkeypatch):
    monkeypatch.setattr(protocol, "hsc_signals", w_ignores_f)
    found = protocol.check_cell("three")
    assert any("settles owing WACK+" in fault for fault in found["faults"])


def test_disabled_move_in_a_small_circuit_is_caught():
    # A and B race, and whichever moves first takes the other away
    circuit = Circuit("race", [
        Signal("A", FAST, lambda s: 1 - s["B"]),
        Signal("B", FAST, lambda s: 1 - s["A"]),
    ])
    edges = protocol.explore(circuit, [(0, 0)])
    assert sorted(protocol.disabled(circuit, edges)) == [((0, 0), 0, 1), ((0, 0), 1, 0)]


# ---------------------------------------------------------------
# model limits
# ---------------------------------------------------------------

def test_oscillation_does_not_settle():
    ring = Circuit("loop", [Signal("A", FAST, lambda s: 1 - s["A"])])
    with pytest.raises(ProtocolError, match="does not settle"):
        protocol.settle(ring, (0,))


def test_state_limit_stops_the_search():
    counter = Circuit("count", [Signal(f"B{k}", SLOW, lambda s, k=k: 1 - s[f"B{k}"]) for k in range(4)])
    with pytest.raises(ProtocolError, match="more than 8 states"):
        protocol.explore(counter, [(0, 0, 0, 0)], limit=8)


def test_signal_named_twice_is_refused():
    with pytest.raises(ProtocolError, match="given twice"):
        Circuit("twice", [Signal("A", FAST, lambda s: 0), Signal("A", SLOW, lambda s: 0)])


def test_unknown_wiring_is_refused():
    with pytest.raises(ProtocolError, match="neither pipeline nor ring"):
        protocol.block("star")


# ---------------------------------------------------------------
# legal request orders
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def orders():
    return protocol.orders()


def replay(order):
    # levels after each move, settled by the model afresh
    levels = dict(protocol.RESET)
    for move in order["moves"]:
        levels[move["pin"]] = move["level"]
        levels.update(settled_acks(levels))
        yield move, dict(levels)


def test_orders_exist(orders):
    assert len(orders) == 12
    assert len({order["name"] for order in orders}) == len(orders)


def test_every_order_returns_to_reset(orders):
    for order in orders:
        levels = protocol.RESET
        for _, levels in replay(order):
            pass
        assert levels == protocol.RESET, order["name"]


def test_each_move_carries_the_settled_acknowledges(orders):
    for order in orders:
        for move, levels in replay(order):
            assert (move["WACK"], move["RACK"]) == protocol.acks(levels), order["name"]


def test_each_move_is_a_four_phase_edge(orders):
    for order in orders:
        levels = dict(protocol.RESET)
        for move, after in replay(order):
            wack, rack = protocol.acks(levels)
            wanted = {"WREQ": 1 - wack, "RREQ": rack}
            assert levels[move["pin"]] != move["level"] == wanted[move["pin"]], order["name"]
            levels = after


def test_both_blocked_cases_occur(orders):
    codes = {}
    for order in orders:
        for move, levels in replay(order):
            case = protocol.blocked_case(levels)
            if case:
                codes.setdefault(case, set()).add(tuple(levels[name] for name in KEYS))
            assert move["blocked"] == case
    assert codes == {"write": {(1, 1, 0, 1, 0)}, "read": {(1, 1, 0, 0, 1)}}
    assert {case for order in orders for case in order["blocked"]} == {"write", "read"}


def test_orders_take_every_request_edge(orders):
    edges = protocol.request_edges()
    assert len(edges) == 12
    assert protocol.taken_edges(orders) == edges


def test_orders_missing_a_case_leave_edges_untaken(orders):
    kept = [order for order in orders if "write" not in order["blocked"]]
    assert protocol.request_edges() - protocol.taken_edges(kept) == {
        ((1, 0, 0, 1, 0), "RREQ", 1),
        ((1, 1, 0, 1, 0), "WREQ", 0),
    }


@pytest.mark.parametrize("values, case", [
    ({"WREQ": 1, "RREQ": 1, "F": 0, "W": 1, "R": 0}, "write"),
    ({"WREQ": 1, "RREQ": 1, "F": 0, "W": 0, "R": 1}, "read"),
    ({"WREQ": 1, "RREQ": 1, "F": 1, "W": 1, "R": 0}, None),
    ({"WREQ": 1, "RREQ": 1, "F": 0, "W": 1, "R": 1}, None),
    ({"WREQ": 0, "RREQ": 1, "F": 0, "W": 0, "R": 1}, None),
    ({"WREQ": 1, "RREQ": 0, "F": 0, "W": 1, "R": 0}, None),
])
def test_blocked_case_names(values, case):
    assert protocol.blocked_case(values) == case


# ---------------------------------------------------------------
# power-up (DR-15)
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def power():
    return protocol.power_up()


def test_power_up_covers_32_codes(power):
    starts = {tuple(row["start"][name] for name in KEYS) for row in power}
    assert len(power) == len(starts) == 32


def test_both_requests_low_clear_every_code(power):
    for row in power:
        assert row["after_reset"] == [(0, 0, 0)], row["start"]
        if not row["start"]["WREQ"] and not row["start"]["RREQ"]:
            assert row["ends"] == [(0, 0, 0)], row["start"]


@pytest.mark.parametrize("wreq, rreq, cleared", [
    (0, 1, {(0, 0, 0), (0, 1, 0)}),
    (1, 0, {(0, 0, 0), (0, 0, 1)}),
])
def test_one_request_high_leaves_six_codes_set(power, wreq, rreq, cleared):
    rows = [row for row in power if (row["start"]["WREQ"], row["start"]["RREQ"]) == (wreq, rreq)]
    clear = {tuple(row["start"][name] for name in ("F", "W", "R"))
             for row in rows if row["ends"] == [(0, 0, 0)]}
    assert len(rows) == 8
    assert clear == cleared
    assert len(rows) - len(clear) == 6


# ---------------------------------------------------------------
# the block's two stages (RR-6)
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def pipeline():
    return protocol.check_block("pipeline")


def test_pipeline_starts_from_one_reset_state(pipeline):
    circuit = pipeline["circuit"]
    assert [circuit.text(state) for state in pipeline["starts"]] == [
        "P=1 C=1 F1=0 W1=0 R1=0 F2=0 W2=0 R2=0 D1=1 D2=1 DEC=0 J=0"]


def test_pipeline_has_no_dead_state(pipeline):
    assert pipeline["dead"] == []
    assert pipeline["cyclic"]


def test_pipeline_has_no_disabled_move(pipeline):
    assert pipeline["disabled"] == []


def test_pipeline_fires_race_stage_2_stage_1(pipeline):
    assert pipeline["faults"] == []


def test_pipeline_can_always_fire_stage_1_again(pipeline):
    assert pipeline["stuck"] == []


def test_ring_deadlocks():
    ring = protocol.check_block("ring")
    assert ring["dead"]
    assert not ring["cyclic"]
    assert len(ring["stuck"]) == ring["states"]


def test_join_as_a_wire_is_caught(monkeypatch):
    monkeypatch.setattr(protocol, "block", join_as_wire)
    found = protocol.check_block("pipeline")
    assert any(fault.startswith("stage 2 came when race was due") for fault in found["faults"])


# ---------------------------------------------------------------
# stimulus
# ---------------------------------------------------------------

def test_stimulus_places_edges_and_samples(orders):
    first = orders[:1]
    points, samples, end = protocol.stimulus(first, step=10.0, slew=1.0, vdd=1.8)
    moves = first[0]["moves"]

    assert end == pytest.approx(10.0 * (len(moves) + 1))
    assert [time for time, *_ in samples] == pytest.approx([10.0 * k + 9.0 for k in range(1, len(moves) + 1)])
    assert [(wack, rack) for *_, wack, rack in samples] == [(move["WACK"], move["RACK"]) for move in moves]
    for name, wave in points.items():
        times = [time for time, _ in wave]
        assert times == sorted(times), name
        assert wave[-1][1] == 0.0, name


def test_stimulus_step_just_past_slew_is_taken(orders):
    protocol.stimulus(orders[:1], step=1.001, slew=1.0, vdd=1.8)


@pytest.mark.parametrize("step", [1.0, 0.5])
def test_stimulus_step_not_past_slew_fails(orders, step):
    with pytest.raises(ProtocolError, match="is not longer than the ramp"):
        protocol.stimulus(orders[:1], step=step, slew=1.0, vdd=1.8)


def test_order_repeating_a_level_fails(orders):
    moves    = list(orders[0]["moves"])
    repeated = [{"name": "repeat", "moves": moves[:1] + moves[:1] + moves[1:]}]
    with pytest.raises(ProtocolError, match="repeat move 1: WREQ is already 1"):
        protocol.stimulus(repeated, step=10.0, slew=1.0, vdd=1.8)


def test_orders_run_back_to_back_from_reset(orders):
    # an order that ends short of reset leaves the next one repeating a level
    short = [{"name": "short", "moves": orders[0]["moves"][:-1]}, orders[0]]
    with pytest.raises(ProtocolError, match="is already"):
        protocol.stimulus(short, step=10.0, slew=1.0, vdd=1.8)
