WIDTH = 13
STATES = (1 << WIDTH) - 1
SEED = 0x1FFF
FULL_SCALE = STATES - 1
TAPS = (12, 3, 2, 0)


def step(state):
    feedback = 0
    for tap in TAPS:
        feedback ^= (state >> tap) & 1
    return ((state << 1) | feedback) & STATES


def _build_table():
    table = {}
    state = SEED
    for count in range(STATES):
        if state in table:
            raise RuntimeError("the feedback taps do not give a maximal sequence")
        table[state] = count
        state = step(state)
    if state != SEED:
        raise RuntimeError("the sequence does not close on the seed")
    return table


COUNT_OF = _build_table()


def state_after(count):
    if not 0 <= count <= FULL_SCALE:
        raise ValueError(f"count {count} is outside 0 to {FULL_SCALE}")
    state = SEED
    for _ in range(count):
        state = step(state)
    return state


def decode(state):
    """Photons counted since the seed, for a 13-bit counter word."""
    if state not in COUNT_OF:
        raise ValueError(f"word {state:#06x} is not a state of the counter")
    return COUNT_OF[state]


def word_from_bits(bits):
    """Counter word from the bits shifted out of dout, first bit out first."""
    if len(bits) != WIDTH or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"expected {WIDTH} bits of 0 or 1, got {bits!r}")
    word = 0
    for position, bit in enumerate(bits):
        word |= bit << (WIDTH - 1 - position)
    return word
