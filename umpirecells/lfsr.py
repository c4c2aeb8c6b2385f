# ---------------------------------------------------------------
# lfsr.py : challenge register and test strip model
# ---------------------------------------------------------------

from collections import namedtuple

WIDTH = 16
MASK  = (1 << WIDTH) - 1
TAPS  = (15, 13, 12, 10)       # x^16 + x^14 + x^13 + x^11 + 1
RESET = 0xACE1                 # lfsr16 after rst_n

STRIP_A = 3                    # challenge bits into u_strip_c2
STRIP_B = 9

Cycle = namedtuple("Cycle", "challenge strip_c2")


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


# strip_c2 at cycle n is the C-element's state as it stood over cycle n-1:
# the strip flop samples strip_c2_y on the same edge that moves the challenge.
def outputs(seed, count):
    check_seed(seed)
    check_count(count)

    def run():
        held = None
        for challenge in states(seed, count):
            yield Cycle(challenge, held)
            held = c_element(bit(challenge, STRIP_A), bit(challenge, STRIP_B), held)

    return run()
