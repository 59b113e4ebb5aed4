# ============================================================================
# measure.py        Figures computed from simulated waveforms
# ============================================================================

import numpy as np


class MeasurementError(ValueError):
    pass


def _check(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("waveform has fewer than two points")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasurementError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError("signal holds non-finite values")
        out.append(signal)
    if not np.all(np.isfinite(t)):
        raise MeasurementError("time holds non-finite values")
    return t, out


def window(t, t_end, period, cycles):
    """Start and end of the last whole cycles before t_end."""
    start = t_end - cycles * period
    if start < t[0] - 1e-15 or t_end > t[-1] + 1e-15:
        raise MeasurementError(f"{cycles} cycles of {period:g} s do not fit the record")
    return start, t_end


def integrate(t, y, start, stop):
    """Trapezoidal integral of y over [start, stop], interpolating at the ends."""
    t, (y,) = _check(t, y)
    if not (t[0] - 1e-15 <= start < stop <= t[-1] + 1e-15):
        raise MeasurementError("integration window outside the record")
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    ys = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)))


def mean(t, y, start, stop):
    return integrate(t, y, start, stop) / (stop - start)


def drift(t, y, start, stop):
    """Mean of y over the second half of [start, stop] less its mean over the first half."""
    middle = start + 0.5 * (stop - start)
    return mean(t, y, middle, stop) - mean(t, y, start, middle)


def largest(values):
    """Largest of a list of figures; every one must be a finite number."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("no figures to take the largest of")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("figure is not a finite number")
    return float(np.max(values))


def projected_level(t, y, start, stop, time_constant):
    """Mean of y over the window plus its fitted slope times a settling time constant.

    For a first-order settling, this estimates the level y is heading for.
    """
    t, (y,) = _check(t, y)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("too few points in the window")
    slope = np.polyfit(t[inside] - start, y[inside], 1)[0]
    return mean(t, y, start, stop) + slope * time_constant


# ----------------------------------------------------------------------------
# Rectifier
# ----------------------------------------------------------------------------

def efficiency_pct(t, v_in, i_in, v_out, i_out, start, stop):
    """Energy delivered at the output over energy taken at the input, in percent."""
    t, (v_in, i_in, v_out, i_out) = _check(t, v_in, i_in, v_out, i_out)
    energy_in = integrate(t, v_in * i_in, start, stop)
    energy_out = integrate(t, v_out * i_out, start, stop)
    if energy_in <= 0:
        raise MeasurementError("no energy taken at the input")
    return 100.0 * energy_out / energy_in


def reverse_charge_pct(t, switch_currents, start, stop):
    """Reverse charge over forward charge of one or more switches, in percent.

    Each switch is split on its own, so one switch's reverse current is never
    netted against the other's forward current where the two overlap.
    """
    if isinstance(switch_currents, np.ndarray) and switch_currents.ndim == 1:
        switch_currents = [switch_currents]
    if len(switch_currents) == 0:
        raise MeasurementError("no switch current given")
    forward = reverse = 0.0
    for current in switch_currents:
        t, (current,) = _check(t, current)
        check_not_ringing(t, current, start, stop)
        part_forward, part_reverse = _split_charge(t, current, start, stop)
        forward += part_forward
        reverse += part_reverse
    if forward <= 0:
        raise MeasurementError("no forward charge")
    return 100.0 * reverse / forward


def reverse_charge_cross_checked(t, switch_currents, start, stop, points):
    """Reverse charge in percent, and the same on pair-averaged samples.

    Fails when the two differ by more than the given percentage points, which
    means the record does not resolve the switch currents.
    """
    if isinstance(switch_currents, np.ndarray) and switch_currents.ndim == 1:
        switch_currents = [switch_currents]
    direct = reverse_charge_pct(t, switch_currents, start, stop)
    averaged = [pair_averaged(t, current) for current in switch_currents]
    middle = averaged[0][0]
    smoothed = reverse_charge_pct(middle, [current for _, current in averaged],
                                  max(start, middle[0]), min(stop, middle[-1]))
    if abs(direct - smoothed) > points:
        raise MeasurementError(f"reverse charge moves from {direct:.3f}% to {smoothed:.3f}% on "
                               f"pair-averaged samples, the record does not resolve the currents")
    return direct, smoothed


def pair_averaged(t, y):
    """Means of neighbouring samples at the midpoints, which cancel a sample-to-sample ringing."""
    t, (y,) = _check(t, y)
    return 0.5 * (t[1:] + t[:-1]), 0.5 * (y[1:] + y[:-1])


# Numerical ringing flips the sign on nearly every sample. A real current
# changes sign twice a cycle, far fewer than the stretch allows.
RINGING_STRETCH = 16
RINGING_FLOOR = 0.01


def check_not_ringing(t, current, start, stop, stretch=RINGING_STRETCH, floor=RINGING_FLOOR):
    """Refuse a current that changes sign on most consecutive samples over a stretch.

    Samples within floor times the peak magnitude of zero are ignored, so
    leakage noise around zero is not taken for ringing.
    """
    t, (current,) = _check(t, current)
    inside = (t >= start) & (t <= stop)
    values = current[inside]
    if values.size < stretch + 1:
        raise MeasurementError("too few samples to check the current for ringing")
    peak = np.max(np.abs(values))
    if peak == 0:
        return
    level = floor * peak
    flips = (values[:-1] * values[1:] < 0) & (np.abs(values[:-1]) > level) & (np.abs(values[1:]) > level)
    counts = np.convolve(flips.astype(int), np.ones(stretch, dtype=int), mode="valid")
    worst = int(np.max(counts))
    if 2 * worst > stretch:
        where = float(t[inside][int(np.argmax(counts))])
        raise MeasurementError(f"current changes sign on {worst} of {stretch} consecutive samples "
                               f"from {where:.4g} s, a ringing record")


def _split_charge(t, current, start, stop):
    # Resample on a grid that keeps each zero crossing, so the split is exact
    # for a piecewise-linear current.
    crossings = []
    sign_change = np.nonzero(np.signbit(current[:-1]) != np.signbit(current[1:]))[0]
    for k in sign_change:
        if current[k + 1] != current[k]:
            crossings.append(t[k] - current[k] * (t[k + 1] - t[k]) / (current[k + 1] - current[k]))
    grid = np.union1d(t, np.array(crossings))
    values = np.interp(grid, t, current)
    forward = integrate(grid, np.clip(values, 0, None), start, stop)
    reverse = integrate(grid, np.clip(-values, 0, None), start, stop)
    return forward, reverse


def crossings(t, y, level, direction):
    """Times where y crosses level, rising (+1) or falling (-1), by linear interpolation."""
    t, (y,) = _check(t, y)
    above = y > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError("direction must be +1 or -1")
    times = []
    for k in index:
        dy = y[k + 1] - y[k]
        times.append(t[k] + (level - y[k]) * (t[k + 1] - t[k]) / dy if dy else t[k])
    return np.array(times)


def turn_on_counts(t, gate, level, start, length, count):
    """Turn-on edges (gate falling through level) in each of count windows of the given length."""
    falls = crossings(t, gate, level, -1)
    counts = []
    for k in range(count):
        lower = start + k * length
        counts.append(int(np.count_nonzero((falls >= lower) & (falls < lower + length))))
    return counts


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def settling_time(t, y, target, tolerance):
    """Time of the last entry into target +- tolerance (relative); the record must end inside."""
    t, (y,) = _check(t, y)
    low, high = target * (1 - tolerance), target * (1 + tolerance)
    inside = (y >= low) & (y <= high)
    if not inside[-1]:
        raise MeasurementError(f"signal ends at {y[-1]:.4g}, outside {low:.4g} to {high:.4g}")
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return float(t[0])
    k = outside[-1]
    edge = high if y[k] > high else low
    dy = y[k + 1] - y[k]
    return float(t[k] + (edge - y[k]) * (t[k + 1] - t[k]) / dy)


def settled_peak(t, y, start, stop, tolerance):
    """Peak of y over the record, once it has passed and y has settled.

    The peak must lie before the window [start, stop], and the means of the
    window's two halves must agree within tolerance. Returns the peak and
    its time.
    """
    t, (y,) = _check(t, y)
    index = int(np.argmax(y))
    if t[index] >= start:
        raise MeasurementError(f"peak at {t[index]:.4g} s lies in the settling window, the record stops too early")
    change = drift(t, y, start, stop)
    if abs(change) > tolerance:
        raise MeasurementError(f"drift of {change:.4g} between the window halves, not settled")
    return float(y[index]), float(t[index])


# ----------------------------------------------------------------------------
# Comparator trip point and trim
# ----------------------------------------------------------------------------

def trip_point(t, v_sense, gate, level, after):
    """Value of v_sense when the gate first rises through level (switch off) after time 'after'.

    The gate must have been below level at some point after 'after' before it rises,
    so the switch was on when the ramp passed the trip point.
    """
    t, (v_sense, gate) = _check(t, v_sense, gate)
    low = np.nonzero((t >= after) & (gate < level))[0]
    if low.size == 0:
        raise MeasurementError("switch never turned on")
    rises = crossings(t, gate, level, +1)
    rises = rises[rises > t[low[0]]]
    if rises.size == 0:
        raise MeasurementError("switch never turned off")
    return float(np.interp(rises[0], t, v_sense))


def step_and_range(trips):
    """Largest step and the smaller reach each way from zero shift, from trip points by code.

    trips maps every code from -16 to 15 to its trip point.
    """
    codes = list(range(-16, 16))
    missing = [code for code in codes if code not in trips]
    if missing:
        raise MeasurementError(f"trip points missing for codes {missing}")
    values = np.array([trips[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite trip point")
    steps = np.diff(values)
    zero = 0.5 * (trips[-1] + trips[0])
    reach = min(trips[15] - zero, zero - trips[-16])
    return float(np.max(np.abs(steps))), float(reach), bool(np.all(steps > 0))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

# Largest phase of the loop gain at the lowest frequency still taken as real.
DC_PHASE_DEG = 10.0


def phase_margin(frequency, loop_gain):
    """Smallest phase margin in degrees over the falling unity crossings of a complex loop gain.

    The loop gain is T = -(returned / injected), positive at low frequency for
    a stable negative-feedback loop. The phase is taken from that positive real
    value, never from its own value at the lowest frequency, so a loop of the
    wrong sign is refused rather than read 180 degrees off.
    """
    frequency, _ = _check(frequency)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("loop gain unreadable")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain below unity at the lowest frequency")
    start_angle = np.degrees(np.angle(loop_gain[0]))
    if abs(start_angle) > DC_PHASE_DEG:
        raise MeasurementError(f"loop gain at the lowest frequency is not positive and real "
                               f"(phase {start_angle:.1f} deg)")
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise MeasurementError("loop gain never falls below unity")
    phase = np.unwrap(np.angle(loop_gain))
    margins = []
    for k in falling:
        x0, x1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
        fraction = x0 / (x0 - x1)
        phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
        margins.append(180.0 + np.degrees(phase_at))
    return float(min(margins))
