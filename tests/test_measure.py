# ============================================================================
# test_measure.py     Waveform measurements against known answers
# ============================================================================

import csv
from pathlib import Path

import numpy as np
import pytest

from horvel import measure, post
from horvel.measure import MeasurementError
from horvel.spice import SimulationError, printed_values, read_table

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-6


def sine_record(cycles=10, points=2000):
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    return t, np.sin(2 * np.pi * t / PERIOD)


# ----------------------------------------------------------------------------
# Efficiency and reverse charge
# ----------------------------------------------------------------------------

def test_efficiency_of_known_powers():
    t, s = sine_record()
    v_in, i_in = 2.0 * s, 1e-3 * s                 # 1 mW average
    v_out, i_out = np.full_like(t, 1.8), np.full_like(t, 4e-4)   # 0.72 mW
    eff = measure.efficiency_pct(t, v_in, i_in, v_out, i_out, 0, t[-1])
    assert eff == pytest.approx(72.0, rel=1e-4)


def test_efficiency_swapped_ports_differs():
    t, s = sine_record()
    v_in, i_in = 2.0 * s, 1e-3 * s
    v_out, i_out = np.full_like(t, 1.8), np.full_like(t, 4e-4)
    swapped = measure.efficiency_pct(t, v_out, i_out, v_in, i_in, 0, t[-1])
    assert swapped == pytest.approx(100 / 0.72, rel=1e-4)


def test_efficiency_needs_input_energy():
    t, s = sine_record()
    with pytest.raises(MeasurementError):
        measure.efficiency_pct(t, s, -s, s, s, 0, t[-1])


def test_reverse_charge_of_offset_sine():
    # i = sin - 0.5: forward over 30 to 150 degrees, reverse the rest
    t, s = sine_record()
    forward = np.sqrt(3) - np.pi / 3
    reverse = forward + np.pi
    pct = measure.reverse_charge_pct(t, s - 0.5, 0, t[-1])
    assert pct == pytest.approx(100 * reverse / forward, rel=1e-4)


def test_reverse_charge_sign_matters():
    t, s = sine_record()
    forward = np.sqrt(3) - np.pi / 3
    reverse = forward + np.pi
    pct = measure.reverse_charge_pct(t, 0.5 - s, 0, t[-1])
    assert pct == pytest.approx(100 * forward / reverse, rel=1e-4)


def test_reverse_charge_small_tail():
    # forward half sine of 1 mA, then a 30 ns tail of -0.2 mA: 6 pC against 318.3 pC
    t = np.linspace(0, PERIOD, 20001)
    i = np.where(t < 0.5 * PERIOD, 1e-3 * np.sin(2 * np.pi * t / PERIOD), 0.0)
    i[(t > 0.5 * PERIOD) & (t < 0.5 * PERIOD + 30e-9)] = -0.2e-3
    forward = 1e-3 * PERIOD / np.pi
    pct = measure.reverse_charge_pct(t, i, 0, PERIOD)
    assert pct == pytest.approx(100 * 6e-12 / forward, rel=2e-3)


def switch_pair(tail=30e-9, tail_amps=0.1e-3, points=20001):
    """Two switches, each a forward half sine of 1 mA with a reverse tail as the other starts."""
    t = np.linspace(0, PERIOD, points)
    phase = t / PERIOD
    first = np.where(phase < 0.5, 1e-3 * np.sin(2 * np.pi * phase), 0.0)
    second = np.where(phase >= 0.5, -1e-3 * np.sin(2 * np.pi * phase), 0.0)
    first[(t > 0.5 * PERIOD) & (t < 0.5 * PERIOD + tail)] = -tail_amps
    return t, first, second


def test_reverse_charge_per_switch_keeps_overlap():
    # The tail of the first switch overlaps the start of the second. Netted
    # over one meter most of it vanishes; split per switch it is 3 pC.
    t, first, second = switch_pair()
    forward = 2 * 1e-3 * PERIOD / np.pi
    pct = measure.reverse_charge_pct(t, [first, second], 0, PERIOD)
    assert pct == pytest.approx(100 * 3e-12 / forward, rel=3e-3)
    assert measure.reverse_charge_pct(t, first + second, 0, PERIOD) < 0.4 * pct


@pytest.mark.parametrize("order", [0, 1])
def test_reverse_charge_counts_either_switch(order):
    t, first, second = switch_pair()
    currents = [first, second] if order == 0 else [second, first]
    forward = 2 * 1e-3 * PERIOD / np.pi
    assert measure.reverse_charge_pct(t, currents, 0, PERIOD) == pytest.approx(100 * 3e-12 / forward, rel=3e-3)


def ringing_record():
    # 1 ns samples, a 1 mA forward half sine, then +-61 uA on alternate samples
    t = np.arange(0, 2001) * 1e-9
    current = np.where(t < 0.5 * PERIOD, 1e-3 * np.sin(2 * np.pi * t / PERIOD), 0.0)
    off = t >= 0.5 * PERIOD
    current[off] = 61e-6 * np.where(np.arange(np.count_nonzero(off)) % 2 == 0, 1.0, -1.0)
    return t, current


def test_reverse_charge_refuses_ringing():
    t, current = ringing_record()
    with pytest.raises(MeasurementError, match="ringing"):
        measure.reverse_charge_pct(t, [current, current], 0, t[-1])


def test_ringing_check_passes_a_clean_record():
    t, first, second = switch_pair()
    for current in (first, second):
        measure.check_not_ringing(t, current, 0, PERIOD)


def test_ringing_check_ignores_noise_near_zero():
    t, current = ringing_record()
    current[t >= 0.5 * PERIOD] *= 1e-4
    measure.check_not_ringing(t, current, 0, t[-1])


def test_ringing_check_needs_samples():
    t, current = ringing_record()
    with pytest.raises(MeasurementError):
        measure.check_not_ringing(t, current, 0, 5e-9)


def test_pair_average_cancels_alternation():
    t, current = ringing_record()
    mid_t, mid = measure.pair_averaged(t, current)
    assert mid_t[0] == pytest.approx(0.5e-9)
    assert np.max(np.abs(mid[mid_t > 0.5 * PERIOD + 1e-9])) == pytest.approx(0.0, abs=1e-12)
    assert mid[100] == pytest.approx(0.5e-3 * (np.sin(2 * np.pi * 0.1) + np.sin(2 * np.pi * 0.101)))


def test_pair_average_split_of_ringing_record():
    # ringing removed, so the split sees the forward half sine alone
    t, current = ringing_record()
    mid_t, mid = measure.pair_averaged(t, current)
    assert measure.reverse_charge_pct(mid_t, [mid], mid_t[0], mid_t[-1]) == pytest.approx(0.0, abs=0.05)


def test_cross_check_agrees_on_clean_record():
    t, first, second = switch_pair()
    direct, smoothed = measure.reverse_charge_cross_checked(t, [first, second], 0, PERIOD, 0.3)
    assert direct == pytest.approx(smoothed, abs=0.05)


def test_cross_check_catches_sparse_ringing():
    # Bursts of six alternating samples every 18 samples stay under the
    # ringing check, but pair averaging moves the split by several points.
    t, current = ringing_record()
    quiet = (np.arange(t.size) % 18) >= 6
    current[(t >= 0.5 * PERIOD) & quiet] = 0.0
    measure.check_not_ringing(t, current, 0, t[-1])
    with pytest.raises(MeasurementError, match="pair-averaged"):
        measure.reverse_charge_cross_checked(t, [current], 0, t[-1], 0.3)


def test_window_must_fit():
    t, _ = sine_record(cycles=5)
    with pytest.raises(MeasurementError):
        measure.window(t, t[-1], PERIOD, 10)
    assert measure.window(t, t[-1], PERIOD, 5) == pytest.approx((0.0, t[-1]))


# ----------------------------------------------------------------------------
# Start-up time
# ----------------------------------------------------------------------------

def test_settling_of_exponential():
    t = np.linspace(0, 200e-6, 200001)
    v = 1.2 * (1 - np.exp(-t / 20e-6))
    assert measure.settling_time(t, v, 1.2, 0.03) == pytest.approx(20e-6 * np.log(1 / 0.03), rel=1e-4)


def test_settling_takes_last_entry():
    t = np.linspace(0, 100e-6, 100001)
    v = np.full_like(t, 1.2)
    v[t < 10e-6] = 0.0
    v[(t > 40e-6) & (t < 50e-6)] = 1.0      # drop-out after the first entry
    assert measure.settling_time(t, v, 1.2, 0.03) == pytest.approx(50e-6, abs=2e-9)


def test_settling_from_above():
    t = np.linspace(0, 100e-6, 100001)
    v = 1.2 + 0.3 * np.exp(-t / 10e-6)
    expected = 10e-6 * np.log(0.3 / 0.036)
    assert measure.settling_time(t, v, 1.2, 0.03) == pytest.approx(expected, rel=1e-3)


def test_settling_must_end_inside():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasurementError):
        measure.settling_time(t, np.full_like(t, 1.1), 1.2, 0.03)


def overshoot_record(stop=60e-6):
    # rises to a 1.99 V peak at 20 us, then settles at 1.94 V
    t = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    v = np.where(t < 20e-6, 1.99 * t / 20e-6, 1.94 + 0.05 * np.exp(-(t - 20e-6) / 3e-6))
    return t, v


def test_settled_peak_of_overshoot():
    t, v = overshoot_record()
    peak, when = measure.settled_peak(t, v, 50e-6, 60e-6, 5e-3)
    assert peak == pytest.approx(1.99, abs=1e-6)
    assert when == pytest.approx(20e-6, abs=2e-9)


def test_settled_peak_refuses_a_rising_record():
    t, v = overshoot_record(stop=15e-6)
    with pytest.raises(MeasurementError, match="too early"):
        measure.settled_peak(t, v, 5e-6, 15e-6, 5e-3)


def test_settled_peak_refuses_drift():
    t = np.linspace(0, 60e-6, 6001)
    v = 1.98 - 1e3 * t
    v[t < 1e-6] = 0
    with pytest.raises(MeasurementError, match="not settled"):
        measure.settled_peak(t, v, 50e-6, 60e-6, 5e-3)


def test_settled_peak_refuses_garbled_record():
    t, v = overshoot_record()
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.settled_peak(t, v, 50e-6, 60e-6, 5e-3)


# ----------------------------------------------------------------------------
# Trip point, step and range
# ----------------------------------------------------------------------------

def ramp_case(trip_mv, turn_on_mv=5.0):
    t = np.linspace(0, 20e-6, 20001)
    sense = np.interp(t, [0, 1e-6, 2e-6, 20e-6], [-0.5, 0.02, 0.02, -0.016])
    gate = np.where(sense > turn_on_mv * 1e-3, 0.0, 1.8)
    gate[t > 2e-6] = np.where(sense[t > 2e-6] > trip_mv * 1e-3, 0.0, 1.8)
    return t, sense, gate


@pytest.mark.parametrize("trip", [2.0, -3.5])
def test_trip_point_of_ramp(trip):
    t, sense, gate = ramp_case(trip)
    assert 1e3 * measure.trip_point(t, sense, gate, 0.9, 0.0) == pytest.approx(trip, abs=0.01)


def test_trip_point_ignores_turn_on_edge():
    t, sense, gate = ramp_case(2.0)
    # the falling edge of turn-on must not be read as the trip
    assert 1e3 * measure.trip_point(t, sense, gate, 0.9, 0.0) > 1.0


def test_trip_point_needs_turn_on():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        measure.trip_point(t, np.zeros_like(t), np.full_like(t, 1.8), 0.9, 0.0)


def test_trip_point_needs_turn_off():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        measure.trip_point(t, np.zeros_like(t), np.zeros_like(t), 0.9, 0.0)


def trip_table(step=2.8, zero=1.0, wide_code=None, wide=3.4):
    trips, value = {}, zero - 16.5 * step
    for code in range(-16, 16):
        trips[code] = value
        value += wide if code == wide_code else step
    return trips


def test_step_and_range_uniform():
    step, reach, monotonic = measure.step_and_range(trip_table())
    assert step == pytest.approx(2.8)
    assert reach == pytest.approx(15.5 * 2.8)
    assert monotonic


@pytest.mark.parametrize("wide_code", [-10, 9])
def test_step_finds_wide_step_either_half(wide_code):
    step, _, _ = measure.step_and_range(trip_table(wide_code=wide_code))
    assert step == pytest.approx(3.4)


@pytest.mark.parametrize("wide_code, short_side", [(-10, "down"), (9, "up")])
def test_range_takes_shorter_side(wide_code, short_side):
    trips = trip_table(wide_code=wide_code, wide=2.0)
    zero = 0.5 * (trips[-1] + trips[0])
    up, down = trips[15] - zero, zero - trips[-16]
    _, reach, _ = measure.step_and_range(trips)
    assert reach == pytest.approx(15.5 * 2.8 - 0.8)
    assert (up < down) == (short_side == "up")


def test_reversed_table_is_not_monotonic():
    trips = trip_table()
    reversed_trips = {code: -value for code, value in trips.items()}
    _, _, monotonic = measure.step_and_range(reversed_trips)
    assert not monotonic


def test_step_and_range_needs_every_code():
    trips = trip_table()
    del trips[7]
    with pytest.raises(MeasurementError):
        measure.step_and_range(trips)


# ----------------------------------------------------------------------------
# Switching count
# ----------------------------------------------------------------------------

def test_turn_on_counts():
    t = np.linspace(0, 4 * PERIOD, 40001)
    phase = (t / PERIOD) % 1
    gate = np.where((phase > 0.2) & (phase < 0.45), 0.0, 1.8)
    # a second pulse in the third cycle
    gate[(t > 2.6 * PERIOD) & (t < 2.7 * PERIOD)] = 0.0
    counts = measure.turn_on_counts(t, gate, 0.9, 0.0, PERIOD, 4)
    assert counts == [1, 1, 2, 1]


def test_turn_on_counts_pulse_across_window_edge():
    # The pulse of the second cycle starts at 0.9 and ends at 1.15 of a period,
    # so falling edges give [2, 0, 1] and rising edges would give [1, 1, 1].
    t = np.linspace(0, 3 * PERIOD, 30001)
    gate = np.full_like(t, 1.8)
    for low, high in ((0.2, 0.45), (0.9, 1.15), (2.2, 2.45)):
        gate[(t > low * PERIOD) & (t < high * PERIOD)] = 0.0
    assert measure.turn_on_counts(t, gate, 0.9, 0.0, PERIOD, 3) == [2, 0, 1]


@pytest.mark.parametrize("level", [0.0, 1.8])
def test_turn_on_counts_stuck_gate(level):
    t = np.linspace(0, 3 * PERIOD, 3001)
    assert measure.turn_on_counts(t, np.full_like(t, level), 0.9, 0.0, PERIOD, 3) == [0, 0, 0]


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def loop_rows():
    with open(CASES / "ldo_loop.csv") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


@pytest.mark.parametrize("row", loop_rows(), ids=lambda row: row["pole2_hz"])
def test_phase_margin_two_poles(row):
    f = np.logspace(0, 8, 801)
    s = 1j * f
    loop = float(row["dc_gain"]) / ((1 + s / float(row["pole1_hz"])) * (1 + s / float(row["pole2_hz"])))
    assert measure.phase_margin(f, loop) == pytest.approx(float(row["expected_pm_deg"]), abs=0.3)


def test_phase_margin_inverted_loop_is_refused():
    # 38.8 degrees with the sign flipped once read 218.8 degrees
    f = np.logspace(0, 8, 801)
    s = 1j * f
    loop = 1000 / ((1 + s / 100) * (1 + s / 50e3))
    assert measure.phase_margin(f, loop) == pytest.approx(38.76, abs=0.3)
    with pytest.raises(MeasurementError, match="positive and real"):
        measure.phase_margin(f, -loop)


def test_phase_margin_refuses_quadrature_start():
    f = np.logspace(0, 8, 801)
    s = 1j * f
    loop = 1000j / ((1 + s / 100) * (1 + s / 50e3))
    with pytest.raises(MeasurementError):
        measure.phase_margin(f, loop)


def test_phase_margin_takes_worst_crossing():
    f = np.logspace(0, 8, 1601)
    s = 1j * f
    # a resonant bump above the first crossing brings the gain back over unity
    bump = 1 + 6 * (s / 2e6) / (1 + (s / 2e6) ** 2 + 0.05 * s / 2e6)
    loop = 1000 / ((1 + s / 100) * (1 + s / 1e6)) * bump
    first = 1000 / ((1 + s / 100) * (1 + s / 1e6))
    assert measure.phase_margin(f, loop) < measure.phase_margin(f, first)


def test_phase_margin_needs_crossing():
    f = np.logspace(0, 3, 31)
    with pytest.raises(MeasurementError):
        measure.phase_margin(f, np.full(f.shape, 10 + 0j))
    with pytest.raises(MeasurementError):
        measure.phase_margin(f, np.full(f.shape, 0.5 + 0j))


def write_loops(path, loops, f):
    lines = ["frequency " + " ".join(f"gain{k}_re gain{k}_im" for k in range(len(loops)))]
    for row in range(f.size):
        values = [f"{f[row]:.9e}"]
        for loop in loops:
            values += [f"{loop[row].real:.9e}", f"{loop[row].imag:.9e}"]
        lines.append(" ".join(values))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("worst_at", ["first", "last"])
def test_post_takes_worst_load(tmp_path, worst_at):
    f = np.logspace(0, 8, 801)
    s = 1j * f
    healthy = [1000 / ((1 + s / 100) * (1 + s / pole)) for pole in (200e3, 400e3, 800e3)]
    worst = 1000 / ((1 + s / 100) * (1 + s / 50e3))
    loops = [worst] + healthy if worst_at == "first" else healthy + [worst]
    write_loops(tmp_path / "ldo_loop.txt", loops, f)
    margin = post.worst_phase_margin(tmp_path / "ldo_loop.txt", ["a", "b", "c", "d"])
    assert margin == pytest.approx(38.76, abs=0.3)


def test_post_needs_every_load(tmp_path):
    f = np.logspace(0, 8, 801)
    s = 1j * f
    write_loops(tmp_path / "ldo_loop.txt", [1000 / ((1 + s / 100) * (1 + s / 200e3))] * 3, f)
    with pytest.raises(SimulationError):
        post.worst_phase_margin(tmp_path / "ldo_loop.txt", ["a", "b", "c", "d"])


def test_post_fails_without_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ldo"]) == 1
    assert "pm_deg" not in capsys.readouterr().out


def test_post_prints_figure(tmp_path, monkeypatch, capsys):
    f = np.logspace(0, 8, 801)
    s = 1j * f
    write_loops(tmp_path / "clamp_loop.txt", [1000 / ((1 + s / 100) * (1 + s / 200e3))] * 4, f)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["clamp"]) == 0
    assert "pm_clamp_deg = 65.5" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def test_read_table_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt", ["v(vrect)"])


def test_read_table_garbled():
    with pytest.raises(SimulationError):
        read_table(CASES / "garbled_wrdata.txt", ["v(vrect)"])


def test_read_table_width_mismatch():
    with pytest.raises(SimulationError):
        read_table(CASES / "short_wrdata.txt", ["v(vrect)"])


def test_read_table_missing_column(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(vrect)\n0 1.8\n1e-9 1.8\n2e-9 1.8\n")
    assert read_table(path, ["v(vrect)"])["v(vrect)"][1] == pytest.approx(1.8)
    with pytest.raises(SimulationError):
        read_table(path, ["v(vout)"])


def test_printed_values():
    log = "Circuit: x\nvout_v = 1.2015\nother: 3\n"
    assert printed_values(log, ["vout_v"]) == {"vout_v": pytest.approx(1.2015)}
    with pytest.raises(SimulationError):
        printed_values(log, ["pm_deg"])


# ----------------------------------------------------------------------------
# Settling projection
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [2e3, -2e3])
def test_projected_level_of_ramp(slope):
    t = np.linspace(0, 10e-6, 1001)
    y = 1.6 + slope * t
    # mean over the window is the midpoint, 1.6 + slope * 5 us
    expected = 1.6 + slope * 5e-6 + slope * 10e-6
    assert measure.projected_level(t, y, 0, 10e-6, 10e-6) == pytest.approx(expected, abs=1e-9)


def test_projected_level_flat_signal():
    t = np.linspace(0, 10e-6, 101)
    assert measure.projected_level(t, np.full_like(t, 1.8), 0, 10e-6, 33e-6) == pytest.approx(1.8)


def test_projected_level_needs_points():
    t = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasurementError):
        measure.projected_level(t, t, 2.1e-6, 2.9e-6, 10e-6)


# ----------------------------------------------------------------------------
# Drift and the largest figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [2e3, -2e3])
def test_drift_of_ramp(slope):
    t = np.linspace(0, 10e-6, 1001)
    # the half means lie half the window apart
    assert measure.drift(t, 1.2 + slope * t, 0, 10e-6) == pytest.approx(slope * 5e-6, rel=1e-9)


def test_drift_of_whole_cycles_of_ripple_is_zero():
    t, s = sine_record()
    assert measure.drift(t, 1.2 + 0.01 * s, 0, 10 * PERIOD) == pytest.approx(0, abs=1e-9)


def test_drift_refuses_garbled_record():
    t = np.linspace(0, 10e-6, 101)
    y = np.full_like(t, 1.2)
    y[50] = np.inf
    with pytest.raises(MeasurementError):
        measure.drift(t, y, 0, 10e-6)


@pytest.mark.parametrize("values", [[12.5, 14.25], [14.25, 12.5]])
def test_largest_in_either_order(values):
    assert measure.largest(values) == 14.25


@pytest.mark.parametrize("values", [[], [12.5, np.nan], [[1.0, 2.0]]])
def test_largest_refuses_garbled_figures(values):
    with pytest.raises(MeasurementError):
        measure.largest(values)
