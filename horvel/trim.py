# ============================================================================
# trim.py           Production trim: tester sequence, search, code mapping
# ============================================================================

import numpy as np

from . import circuit, measure
from .spice import SimulationError

CODES = range(-16, 16)
BITS = 5

# Tester offset: half of the design step, so five decisions land on the
# nearest code rather than the last code on one side.
NOMINAL_STEP_MV = 2.8
TEST_OFFSET_MV = NOMINAL_STEP_MV / 2

# Production test conditions
TRIM_TEMP = 27.0
TRIM_VDD = 1.8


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


# ----------------------------------------------------------------------------
# Tester sequence
# ----------------------------------------------------------------------------

def tester_sources(bench, channel, codes, points, vdd, vref):
    # AC1 comes first whichever pin is tested, so both channels share a session
    ramps = {channel: points, 3 - channel: ARM_PULSE}
    sources = circuit.tester_supply(vdd) + circuit.vref_fixed(vref) + circuit.tester_pull_up()
    sources += circuit.trim_sources(codes)
    for pin in (1, 2):
        sources += circuit.tester_ac(pin, ramps[pin])
    return sources


# The other AC pin rises to 1.2 V and falls before the tested pin moves, as
# in the opposite half-cycle, so that the one-pulse latch is armed.
ARM_PULSE = [(0, 0), (0.03e-6, 0), (0.08e-6, 1.2), (0.16e-6, 1.2), (0.2e-6, 0)]
TURN_ON_MV = 150.0
FAST_MV_PER_US = 300.0
APPROACH_MV = 10.0
APPROACH_MV_PER_US = 30.0
RESIDUAL_MV_PER_US = 4.0
DECISION_APPROACH_MV = 2.5

# The tester reads the test outputs against half its pull-up, and a run ends
# once the output has passed 0.6 of it after the switch has closed. Both
# levels are taken from circuit when used, because circuit imports this
# module for the pin mapping.
PAD_FRACTION = 0.5
STOP_FRACTION = 0.6


def pad_level():
    return PAD_FRACTION * circuit.TESTER_PULL_UP_V


def opened(bench, channel, closed_by):
    """Stop conditions for a tester run: the test output high again after closed_by."""
    level = STOP_FRACTION * circuit.TESTER_PULL_UP_V
    return [f"time > {closed_by:.6g}", f"{bench.circuit.pad(channel)} > {level:g}"]


def ramp_points(vdd, high_mv, low_mv, rate_mv_per_us, hold_us=0.3):
    """AC from ground to 150 mV above VRECT, held, then down to high_mv and slowly on to low_mv.

    The comparator turns on with hysteresis, so the switch is closed well above
    the trip point before the slow ramp starts. The fall from 150 mV slows down
    over its last 10 mV, because a fast fall that stops a few mV above the trip
    point makes the comparator open early.
    """
    start = 0.25e-6
    top = max(TURN_ON_MV, high_mv)
    points = [(0, 0), (start, 0), (start + 0.2e-6, vdd + top * 1e-3)]
    hold_end = start + 0.2e-6 + hold_us * 1e-6
    points.append((hold_end, vdd + top * 1e-3))
    time = hold_end
    knee = min(top, high_mv + APPROACH_MV)
    if knee < top:
        time += (top - knee) / FAST_MV_PER_US * 1e-6
        points.append((time, vdd + knee * 1e-3))
    if high_mv < knee:
        time += (knee - high_mv) / APPROACH_MV_PER_US * 1e-6
        points.append((time, vdd + high_mv * 1e-3))
    slow_start = time
    ramp_end = slow_start + (high_mv - low_mv) / rate_mv_per_us * 1e-6
    points.append((ramp_end, vdd + low_mv * 1e-3))
    return points, hold_end, slow_start, ramp_end


def decision(bench, channel, codes, vdd, vref, temp):
    """True when the switch has opened by the time AC has fallen to the tester offset.

    AC ramps onto the offset at the same rate as the residual measurement, so
    a decision agrees with the trip point that the trim bench then reads. The
    run ends as soon as the test output shows the switch open.
    """
    offset = TEST_OFFSET_MV
    points, hold_end, _, ramp_end = ramp_points(vdd, offset + DECISION_APPROACH_MV, offset, RESIDUAL_MV_PER_US,
                                                hold_us=0.2)
    pad = bench.circuit.pad(channel)
    table = bench.transient(f"decide{channel}", tester_sources(bench, channel, codes, points, vdd, vref),
                            ramp_end, [pad], temp=temp, stop_when=opened(bench, channel, hold_end))
    t, output = table["time"], table[pad]
    if t[-1] < hold_end or np.interp(hold_end, t, output) >= pad_level():
        raise SimulationError(f"comparator {channel} did not turn its switch on at +150 mV")
    return bool(output[-1] > pad_level())


def production_trim(bench, vref):
    """Trim both comparators at 27 C and 1.8 V, one after the other."""
    codes = [0, 0]
    for channel in (1, 2):
        def test(code, channel=channel):
            trial = list(codes)
            trial[channel - 1] = code
            return decision(bench, channel, trial, TRIM_VDD, vref, TRIM_TEMP)
        codes[channel - 1], _ = search(test)
    return codes


def trip_mv(bench, channel, codes, vdd, vref, temp, high_mv, low_mv, rate_mv_per_us, hold_us=0.3):
    """Trip point with AC ramping slowly from high_mv to low_mv, read at the test output.

    Returns (trip, where): where is "in" for a trip inside the slow ramp,
    "above" when the switch opened before 1 mV of slow ramp had passed (the
    comparator still settling from the fast fall), or "below" when it stayed
    closed to the end. The run ends once the switch has opened.
    """
    points, hold_end, slow_start, ramp_end = ramp_points(vdd, high_mv, low_mv, rate_mv_per_us, hold_us)
    pad = bench.circuit.pad(channel)
    after = hold_end - 0.1e-6
    table = bench.transient(f"trip{channel}", tester_sources(bench, channel, codes, points, vdd, vref),
                            ramp_end, [pad], temp=temp, stop_when=opened(bench, channel, after))
    t = table["time"]
    # The tester's setting, not the AC node: the gate edge kicks the AC node
    # through the switch by about 0.6 mV just as the switch opens.
    sense = np.interp(t, [point[0] for point in points], [point[1] for point in points]) - vdd
    output = table[pad]
    try:
        trip = 1e3 * measure.trip_point(t, sense, output, pad_level(), after)
    except measure.MeasurementError as error:
        if "never turned off" in str(error) and t[-1] >= ramp_end * (1 - 1e-9):
            return None, "below"
        raise
    closed = t[(t >= after) & (output < pad_level())][0]
    rises = measure.crossings(t, output, pad_level(), +1)
    if rises[rises > closed][0] < slow_start or trip > high_mv - 1.0:
        return None, "above"
    return trip, "in"


def trip_near(bench, channel, codes, vdd, vref, temp, centre_mv, half_mv=6.0, rate_mv_per_us=6.0, above_mv=None,
              hold_us=0.3):
    """Trip point in a window around an expected value, moved up to three times to find it.

    The window reaches half_mv below the expected value and above_mv (half_mv
    if not given) above it. A run ends at the trip, so only the part above
    costs time.
    """
    above_mv = half_mv if above_mv is None else above_mv
    for _ in range(4):
        trip, where = trip_mv(bench, channel, codes, vdd, vref, temp, centre_mv + above_mv, centre_mv - half_mv,
                              rate_mv_per_us, hold_us)
        if where == "in":
            return trip
        centre_mv += 1.5 * half_mv if where == "above" else -1.5 * half_mv
        if centre_mv + above_mv > TURN_ON_MV - 10:
            break
    raise SimulationError(f"comparator {channel} trip point at codes {codes} not found near "
                          f"{centre_mv:.1f} mV")
