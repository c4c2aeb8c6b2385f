# ---------------------------------------------------------------
# test_lfsr.py : challenge register model
# ---------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT))
from umpirecells import lfsr
from umpirecells.lfsr import LfsrError

MAXIMAL = (1 << 16) - 1


def period(model, seed=lfsr.RESET):
    # A tap set without bit 15 loses the seed for good, hence the count limit.
    state = seed
    for count in range(1, MAXIMAL + 2):
        state = model.step(state)
        if state == seed:
            return count
    return None


def copy_with_taps(tmp_path, taps):
    text = (ROOT / "umpirecells" / "lfsr.py").read_text()
    old  = f"TAPS  = {lfsr.TAPS}"
    assert text.count(old) == 1
    path = tmp_path / "lfsr_wrong.py"
    path.write_text(text.replace(old, f"TAPS  = {taps}"))

    spec   = importlib.util.spec_from_file_location("lfsr_wrong", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.TAPS == taps
    return module


# ---------------------------------------------------------------
# sequence
# ---------------------------------------------------------------

def test_first_states():
    assert list(lfsr.states(lfsr.RESET, 5)) == [0xACE1, 0x59C3, 0xB387, 0x670F, 0xCE1E]


def test_first_outputs():
    # bits 3 and 9 agree low, low, differ, agree high
    # bits 5 and 12 go 10, 01, 01, 00, 00, 11: the HSC is forced at rest, then fires
    # bits 7 and 14 go 10, 10, 10, 01, 01, 00: the mutex grants follow
    assert list(lfsr.outputs(lfsr.RESET, 7)) == [
        (0xACE1, None, None, None, None, None),
        (0x59C3, 0,    None, None, 1,    0),
        (0xB387, 0,    None, None, 1,    0),
        (0x670F, 0,    None, None, 1,    0),
        (0xCE1E, 1,    0,    1,    0,    1),
        (0x9C3C, 1,    0,    1,    0,    1),
        (0x3879, 1,    1,    0,    0,    0),
    ]


def test_strip_unknown_until_agreement():
    assert [cycle[:2] for cycle in lfsr.outputs(0x0008, 3)] == [(0x0008, None), (0x0010, None), (0x0020, 0)]


def test_maximal_period():
    assert period(lfsr) == MAXIMAL


def test_every_state_once():
    seen = list(lfsr.states(lfsr.RESET, MAXIMAL))
    assert len(set(seen)) == MAXIMAL
    assert 0 not in seen
    assert lfsr.step(seen[-1]) == lfsr.RESET


@pytest.mark.parametrize("taps", [(15, 13, 12, 9), (15, 14, 12, 10), (14, 13, 12, 10)])
def test_wrong_tap_breaks_period(tmp_path, taps):
    wrong = copy_with_taps(tmp_path, taps)
    assert period(wrong) != MAXIMAL


def test_outputs_follow_states():
    count = 2000
    assert [cycle.challenge for cycle in lfsr.outputs(0x1234, count)] == list(lfsr.states(0x1234, count))


# ---------------------------------------------------------------
# refused seeds and counts
# ---------------------------------------------------------------

@pytest.mark.parametrize("seed", [0, MAXIMAL + 1, -1, True, 1.0, "ace1", None])
def test_seed_refused(seed):
    with pytest.raises(LfsrError):
        lfsr.states(seed, 1)
    with pytest.raises(LfsrError):
        lfsr.outputs(seed, 1)


@pytest.mark.parametrize("seed", [1, MAXIMAL])
def test_seed_at_limits(seed):
    assert next(lfsr.states(seed, 1)) == seed


@pytest.mark.parametrize("count", [-1, 2.0, None])
def test_count_refused(count):
    with pytest.raises(LfsrError):
        lfsr.states(lfsr.RESET, count)
    with pytest.raises(LfsrError):
        lfsr.outputs(lfsr.RESET, count)


def test_zero_count():
    assert list(lfsr.states(lfsr.RESET, 0)) == []
    assert list(lfsr.outputs(lfsr.RESET, 0)) == []


# ---------------------------------------------------------------
# strip HSC
# ---------------------------------------------------------------

VECTORS = [(0, 0), (0, 1), (1, 0), (1, 1)]
REST    = (0, 0, 0)
FIRED   = (0, 1, 1)


def requests(cycle):
    return lfsr.bit(cycle.challenge, lfsr.HSC_WREQ), lfsr.bit(cycle.challenge, lfsr.HSC_RREQ)


def settled_states():
    return sorted({(vector, keepers) for vector in VECTORS for keepers in lfsr.hsc_forced(vector)})


def test_settled_states():
    assert settled_states() == [
        ((0, 0), REST),
        ((0, 1), REST), ((0, 1), (0, 0, 1)),
        ((1, 0), REST), ((1, 0), (0, 1, 0)),
        ((1, 1), (0, 0, 1)), ((1, 1), (0, 1, 0)), ((1, 1), FIRED),
    ]


def test_only_both_low_forces():
    assert lfsr.hsc_forced((0, 0)) == [REST]
    assert [vector for vector in VECTORS if lfsr.hsc_next(None, None, vector) is not None] == [(0, 0)]


def test_both_requests_fire_together():
    assert lfsr.hsc_ends((0, 0), REST, (1, 1)) == [FIRED]
    assert lfsr.hsc_ends((1, 1), FIRED, (0, 0)) == [REST]


def test_request_orders():
    # every order of the two edges agrees except a swap at rest
    split = {(before, keepers, after): lfsr.hsc_ends(before, keepers, after)
             for before, keepers in settled_states() for after in VECTORS
             if len(lfsr.hsc_ends(before, keepers, after)) != 1}
    assert split == {
        ((0, 1), REST, (1, 0)): [REST, (0, 1, 0)],
        ((1, 0), REST, (0, 1)): [REST, (0, 0, 1)],
    }


def test_single_edge_settles_one_way():
    for before, keepers in settled_states():
        for after in VECTORS:
            if sum(a != b for a, b in zip(before, after)) <= 1:
                assert len(lfsr.hsc_ends(before, keepers, after)) == 1, (before, keepers, after)


def test_unknown_after_swap_until_both_low():
    # bits 5 and 12 at rest go 10, 01, 00
    cycles = list(lfsr.outputs(0x0041, 9))
    assert [requests(cycle) for cycle in cycles[5:8]] == [(1, 0), (0, 1), (0, 0)]
    assert [cycle[2:4] for cycle in cycles[5:]] == [(0, 1), (0, 1), (None, None), (0, 1)]


def test_bench_run_covers_every_move():
    # the transcript alone gives the keepers, as W = WACK and R = !RACK
    cycles = list(lfsr.outputs(lfsr.RESET, 1001))
    taken  = set()
    for previous, now, then in zip(cycles, cycles[1:], cycles[2:]):
        if now.strip_hsc_wack is None:
            continue
        before  = requests(previous)
        after   = requests(now)
        keepers = (0, now.strip_hsc_wack, 1 - now.strip_hsc_rack)
        taken.add((before, keepers, after))
        if then.strip_hsc_wack is not None:
            assert lfsr.hsc_ends(before, keepers, after) == [(0, then.strip_hsc_wack, 1 - then.strip_hsc_rack)]
    assert taken == {(before, keepers, after) for before, keepers in settled_states() for after in VECTORS}


def test_strip_outputs_known_together():
    for cycle in lfsr.outputs(0x1234, 2000):
        assert (cycle.strip_hsc_wack is None) == (cycle.strip_hsc_rack is None)


# ---------------------------------------------------------------
# C-element after two inputs move at once
# ---------------------------------------------------------------

@pytest.mark.parametrize("before, after, held, expected", [
    ((0, 1), (1, 0), 0, None),      # swap: the first input to move decides
    ((1, 0), (0, 1), 1, None),
    ((0, 1), (1, 1), 0, 1),         # one input moves: follows or holds
    ((1, 1), (1, 0), 1, 1),
    ((0, 0), (1, 1), 0, 1),         # both move the same way: forced
    ((1, 1), (0, 0), 1, 0),
    (None, (0, 1), 1, 1),           # no earlier inputs: holds
    ((0, 1), (0, 1), None, None),   # unknown stays unknown until forced
    ((0, 1), (0, 0), None, 0),
])
def test_c_element_after_a_move(before, after, held, expected):
    assert lfsr.c_element_next(before, after, held) == expected


# ---------------------------------------------------------------
# mutex after two requests move at once
# ---------------------------------------------------------------

@pytest.mark.parametrize("before, grants, after, expected", [
    ((0, 0), (0, 0), (1, 1), None),      # a tie: unknown until a request falls
    ((1, 0), (1, 0), (1, 1), (1, 0)),    # the other request waits
    ((0, 1), (0, 1), (1, 1), (0, 1)),
    ((0, 1), (0, 1), (1, 0), (1, 0)),    # a swap ends granted either way
    ((1, 0), (1, 0), (0, 1), (0, 1)),
    ((1, 1), (1, 0), (0, 1), (0, 1)),    # the waiting side is handed the grant
    ((1, 1), (0, 1), (1, 0), (1, 0)),
    ((1, 1), None, (1, 1), None),        # unknown stays unknown while both are high
    ((1, 1), None, (1, 0), (1, 0)),
    (None, None, (1, 1), None),          # no earlier requests
    (None, None, (0, 0), (0, 0)),
])
def test_mutex_after_a_move(before, grants, after, expected):
    assert lfsr.mutex_next(before, grants, after) == expected


@pytest.mark.parametrize("grants", [(0, 0), (1, 1)])
def test_mutex_impossible_grants_fail(grants):
    with pytest.raises(ValueError, match="grants"):
        lfsr.mutex_next((1, 1), grants, (1, 1))


def test_mutex_grants_never_both_high():
    for cycle in lfsr.outputs(lfsr.RESET, 2000):
        assert (cycle.strip_mutex_g1, cycle.strip_mutex_g2) != (1, 1)
        assert (cycle.strip_mutex_g1 is None) == (cycle.strip_mutex_g2 is None)
