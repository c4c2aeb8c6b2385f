# ---------------------------------------------------------------
# lfsr.py : challenge register and test strip model
# ---------------------------------------------------------------

from collections import namedtuple
from functools import lru_cache
from itertools import product

from umpirecells.protocol import FAST, Circuit, Signal, hsc_signals, pin, settle

WIDTH = 16
MASK  = (1 << WIDTH) - 1
TAPS  = (15, 13, 12, 10)       # x^16 + x^14 + x^13 + x^11 + 1
RESET = 0xACE1                 # lfsr16 after rst_n

STRIP_A = 3                    # challenge bits into u_strip_c2
STRIP_B = 9

HSC_WREQ = 5                   # challenge bits into u_strip_hsc
HSC_RREQ = 12
REQUESTS = ("WREQ", "RREQ")

MUTEX_R1 = 7                   # challenge bits into u_strip_mutex
MUTEX_R2 = 14

Cycle = namedtuple("Cycle", "challenge strip_c2 strip_hsc_wack strip_hsc_rack strip_mutex_g1 strip_mutex_g2")


class LfsrError(ValueError):
    pass


def check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise LfsrError(f"seed {seed!r} is not an integer")
    if not 0 < seed <= MASK:
        raise LfsrError(f"seed {seed:#x} is outside 0x1..{MASK:#x}, the register would lock or overflow")
    return seed


def check_count(count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise LfsrError(f"count {count!r} is not a whole number of cycles")
    return count


def step(state):
    feedback = 0
    for tap in TAPS:
        feedback ^= (state >> tap) & 1
    return ((state << 1) & MASK) | feedback


def bit(state, index):
    return (state >> index) & 1


def c_element(a, b, held):
    return a if a == b else held


def c_element_next(before, after, held):
    """The C-element's state after its inputs move from before to after.

    A swap, (0, 1) to (1, 0) or back, passes through (1, 1) or (0, 0) by
    whichever input moves first, so the state after it is unknown.
    """
    if before is not None and before[0] != after[0] and before[1] != after[1] and after[0] != after[1]:
        return None
    return c_element(*after, held)


# ---------------------------------------------------------------
# strip HSC
# ---------------------------------------------------------------

# The keepers are (F, W, R) of protocol.hsc_signals, settled, with
# WACK = W and RACK = !R.

def hsc_ends(before, keepers, after):
    """Settled keepers over every order of the request edges from before to after."""
    # The requests move as fast signals, so their edges interleave with
    # the HSC's own nodes in every order, a skew of any size included.
    moving  = [Signal(name, FAST, lambda values, level=level: level) for name, level in zip(REQUESTS, after)]
    circuit = Circuit("strip-hsc", moving + hsc_signals("", pin("WREQ"), pin("RREQ")))
    return sorted({end[len(REQUESTS):] for end in settle(circuit, (*before, *keepers))})


def hsc_forced(after):
    """Settled keepers from each power-up code with the requests held at after."""
    circuit = Circuit("strip-hsc", hsc_signals("", pin("WREQ"), pin("RREQ")), constants=dict(zip(REQUESTS, after)))
    return sorted({end for code in product((0, 1), repeat=3) for end in settle(circuit, code)})


@lru_cache(maxsize=None)
def hsc_next(before, keepers, after):
    # Unknown keepers stay unknown until the requests force one state. A
    # swap of the requests at rest fires the HSC only if the rising one
    # leads, so the keepers are unknown after it as well.
    ends = hsc_forced(after) if keepers is None else hsc_ends(before, keepers, after)
    return ends[0] if len(ends) == 1 else None


def hsc_acks(keepers):
    if keepers is None:
        return None, None
    _, w, r = keepers
    return w, 1 - r


# ---------------------------------------------------------------
# strip mutex
# ---------------------------------------------------------------

def mutex_next(before, grants, after):
    """Settled grants (G1, G2) after the requests move from before to after.

    With one request low the other's grant follows its request, whatever
    the order of the edges. Both requests high hold a grant already
    given, and both rising from low together are a tie, which the cell
    resolves in unbounded time, so the grants are unknown until a
    request falls.
    """
    r1, r2 = after
    if not (r1 and r2):
        return r1, r2
    if grants is None or before is None or before == (0, 0):
        return None
    if grants in ((1, 0), (0, 1)):
        return grants
    raise ValueError(f"grants {grants} after requests {before}")


# ---------------------------------------------------------------
# sequences
# ---------------------------------------------------------------

def states(seed, count):
    check_seed(seed)
    check_count(count)

    def run():
        state = seed
        for _ in range(count):
            yield state
            state = step(state)

    return run()


# A strip output at cycle n is its cell's state as it stood over cycle n-1:
# the strip flops sample on the same edge that moves the challenge.
def outputs(seed, count):
    check_seed(seed)
    check_count(count)

    def run():
        held, keepers, inputs, before = None, None, None, None
        grants, requested = None, None
        for challenge in states(seed, count):
            yield Cycle(challenge, held, *hsc_acks(keepers), *(grants or (None, None)))
            moved   = (bit(challenge, STRIP_A), bit(challenge, STRIP_B))
            held    = c_element_next(inputs, moved, held)
            inputs  = moved
            after   = (bit(challenge, HSC_WREQ), bit(challenge, HSC_RREQ))
            keepers = hsc_next(before, keepers, after)
            before  = after
            moved     = (bit(challenge, MUTEX_R1), bit(challenge, MUTEX_R2))
            grants    = mutex_next(requested, grants, moved)
            requested = moved

    return run()
