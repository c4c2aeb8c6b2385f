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
    assert list(lfsr.outputs(lfsr.RESET, 5)) == [
        (0xACE1, None),
        (0x59C3, 0),
        (0xB387, 0),
        (0x670F, 0),
        (0xCE1E, 1),
    ]


def test_strip_unknown_until_agreement():
    assert list(lfsr.outputs(0x0008, 3)) == [(0x0008, None), (0x0010, None), (0x0020, 0)]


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
