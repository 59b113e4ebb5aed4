# ============================================================================
# trim.py           Production trim search and trim code mapping
# ============================================================================

CODES = range(-16, 16)
BITS = 5

# Tester offset: half of the design step, so five decisions land on the
# nearest code rather than the last code on one side.
NOMINAL_STEP_MV = 2.8
TEST_OFFSET_MV = NOMINAL_STEP_MV / 2


def pins(code):
    """Trim pin levels (T0 first) of a two's-complement code from -16 to 15."""
    if code not in CODES:
        raise ValueError(f"trim code {code} outside -16 to 15")
    word = code & 0x1F
    return [(word >> bit) & 1 for bit in range(BITS)]


def code_of(pin_levels):
    if len(pin_levels) != BITS or any(level not in (0, 1) for level in pin_levels):
        raise ValueError(f"trim pins {pin_levels} are not five logic levels")
    word = sum(level << bit for bit, level in enumerate(pin_levels))
    return word - 32 if word & 0x10 else word


def search(switch_off_at_test, bits=BITS):
    """Five-step binary search from the MSB.

    switch_off_at_test(code) holds the AC node at the tester offset and returns
    True when the switch is off there, that is when the trip point at that code
    lies above the tester offset. Trip points rise with the code. The search
    returns the highest code whose trip point is still at or below the offset,
    and the decisions it took.
    """
    offset_binary = 0
    decisions = []
    for bit in reversed(range(bits)):
        trial = offset_binary | (1 << bit)
        code = trial - 16
        off = bool(switch_off_at_test(code))
        decisions.append((code, off))
        if not off:
            offset_binary = trial
    return offset_binary - 16, decisions
