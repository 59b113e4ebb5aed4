# ============================================================================
# test_model.py       Rectifier loss model against known answers
# ============================================================================

import json
import math
from dataclasses import replace

import numpy as np
import pytest

from horvel import model
from horvel.model import ModelError, Parameters

OMEGA = 2 * math.pi * 1e6

# numpy 2 renamed trapz
trapezoid = getattr(np, "trapezoid", None) or np.trapz


def typical(**changes):
    values = dict(
        ron_p=83.0,
        ron_n=60.0,
        source_resistance=2300.0,
        frequency=1e6,
        offset=0.0,
        delay=17e-9,
        bias_current=6e-6,
        reference_current=0.0,
        gate_charge=0.48e-12,
        vrect=1.6,
        load_current=100e-6,
    )
    values.update(changes)
    return Parameters(**values)


def ideal_bridge(**changes):
    values = dict(ron_p=0.0, ron_n=0.0, offset=0.0, delay=0.0, bias_current=0.0, gate_charge=0.0)
    values.update(changes)
    return typical(**values)


# Paper operating point: 150 Ohm of switches and 115 uA drawn, nothing else
def paper(vrect):
    return typical(ron_p=90.0, ron_n=60.0, delay=0.0, bias_current=0.0, gate_charge=0.0,
                   vrect=vrect, load_current=115e-6)


def slope(params, amplitude):
    return amplitude * OMEGA * math.sqrt(1 - (params.vrect / amplitude) ** 2) / params.resistance


def brute_force(params, amplitude, points=400001):
    """Diode-bridge half-cycle on a grid, as max(A sin - VRECT, 0) / R."""
    phase = np.linspace(0, math.pi, points)
    i = np.maximum(amplitude * np.sin(phase) - params.vrect, 0.0) / params.resistance
    v_ac = amplitude * np.sin(phase) - params.source_resistance * i
    dt = phase[1] / OMEGA
    charge = 2 * trapezoid(i, dx=dt)
    energy = 2 * trapezoid(v_ac * i, dx=dt)
    return charge, energy


# ----------------------------------------------------------------------------
# Ideal bridge
# ----------------------------------------------------------------------------

def test_ideal_bridge_loses_nothing_at_the_pins():
    params = ideal_bridge()
    point = model.operating_point(params)
    assert point.efficiency_pct == pytest.approx(100.0, abs=1e-6)
    assert point.reverse_charge == 0.0
    assert point.reverse_charge_pct == 0.0

    charge, energy = brute_force(params, point.amplitude)
    assert charge * 1e6 == pytest.approx(100e-6, rel=1e-5)
    assert energy * 1e6 == pytest.approx(1.6 * 100e-6, rel=1e-5)


def test_switch_resistance_against_grid():
    params = ideal_bridge(ron_p=83.0, ron_n=60.0)
    point = model.operating_point(params)
    charge, energy = brute_force(params, point.amplitude)
    assert charge * 1e6 == pytest.approx(100e-6, rel=1e-5)
    expected = 100.0 * 1.6 * 100e-6 / (energy * 1e6)
    assert point.efficiency_pct == pytest.approx(expected, abs=1e-3)
    assert 97.0 < point.efficiency_pct < 99.0


def test_current_waveform_matches_charges():
    params = typical()
    amplitude = 2.4
    t = np.linspace(0, 1e-6, 2000001)
    i = model.current(params, amplitude, t)
    forward, reverse = model.charges(params, amplitude)

    first = t < 0.5e-6
    assert trapezoid(np.where(first, i, 0.0), t) == pytest.approx((forward - reverse) / 2, rel=1e-4)
    assert trapezoid(np.where(first, 0.0, i), t) == pytest.approx(-(forward - reverse) / 2, rel=1e-4)
    assert np.max(i) == pytest.approx(model.peak_current(params, amplitude), rel=1e-6)
    assert trapezoid(i * i, t) == pytest.approx(model.square_charge(params, amplitude), rel=1e-4)


# ----------------------------------------------------------------------------
# Reverse charge and turn-off
# ----------------------------------------------------------------------------

def test_known_delay_gives_ramp_charge():
    params = typical(delay=5e-9)
    amplitude = 2.4
    _, reverse = model.charges(params, amplitude)
    per_edge = slope(params, amplitude) * (5e-9) ** 2 / 2
    # The sine bends the ramp by about (w t tan(on)) / 3, under 1% at 5 ns.
    assert reverse / 2 == pytest.approx(per_edge, rel=0.015)
    assert model.turn_off_slope(params, amplitude) == pytest.approx(slope(params, amplitude), rel=1e-9)
    assert model.turn_off_shift(params, amplitude) == pytest.approx(5e-9, rel=1e-9)


def test_reverse_charge_against_grid():
    params = typical(delay=17e-9)
    amplitude = 2.4
    edges = model.window(params, amplitude)
    phase = np.linspace(edges.zero, edges.off, 200001)
    i = (amplitude * np.sin(phase) - params.vrect) / params.resistance
    _, reverse = model.charges(params, amplitude)
    assert reverse / 2 == pytest.approx(-trapezoid(i, phase) / OMEGA, rel=1e-6)


def test_doubled_delay_quadruples_reverse_charge():
    amplitude = 2.4
    _, single = model.charges(typical(delay=5e-9), amplitude)
    _, double = model.charges(typical(delay=10e-9), amplitude)
    assert double / single == pytest.approx(4.0, rel=0.02)


def test_zero_delay_and_offset_return_nothing():
    params = typical(delay=0.0)
    assert model.charges(params, 2.4)[1] == 0.0
    assert model.turn_off_shift(params, 2.4) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("offset_mv", [1.5, -1.5, 3.0, -3.0])
def test_offset_shifts_turn_off_by_sensed_ramp(offset_mv):
    amplitude = 2.4
    params = typical(offset=offset_mv * 1e-3)
    sensed = params.ron_p * slope(params, amplitude)
    early = offset_mv * 1e-3 / sensed
    # The straight ramp holds to a few percent of the offset's share.
    assert model.turn_off_shift(params, amplitude) == pytest.approx(17e-9 - early, abs=0.05 * abs(early))


def test_positive_offset_opens_early():
    amplitude = 2.4
    centre = model.reverse_charge_pct(typical(), amplitude)
    early = model.reverse_charge_pct(typical(offset=2e-3), amplitude)
    late = model.reverse_charge_pct(typical(offset=-2e-3), amplitude)
    assert early < centre < late

    point_early = model.operating_point(typical(offset=2e-3))
    point_late = model.operating_point(typical(offset=-2e-3))
    assert point_early.reverse_charge_pct < point_late.reverse_charge_pct
    assert point_early.turn_off_shift < point_late.turn_off_shift


def test_early_turn_off_returns_nothing():
    params = typical(offset=10e-3)
    assert model.turn_off_shift(params, 2.4) < 0
    assert model.charges(params, 2.4)[1] == 0.0


# ----------------------------------------------------------------------------
# Power terms
# ----------------------------------------------------------------------------

def test_losses_add_up_to_input():
    params = typical(offset=-1e-3)
    point = model.operating_point(params)
    power = point.losses
    total = power.delivered + power.conduction + power.bias + power.reference + power.gate
    assert power.input == pytest.approx(total, rel=1e-6)
    assert (point.forward_charge - point.reverse_charge) * 1e6 == pytest.approx(params.drawn_current, rel=1e-6)
    assert point.efficiency_pct == pytest.approx(100 * power.delivered / power.input, rel=1e-12)


def test_bias_and_gate_terms():
    power = model.operating_point(typical()).losses
    assert power.delivered == pytest.approx(160e-6, rel=1e-12)
    assert power.bias == pytest.approx(2 * 6e-6 * 1.6, rel=1e-12)
    assert power.gate == pytest.approx(2 * 0.48e-12 * 1.6 * 1e6, rel=1e-12)
    _, reverse = model.charges(typical(), model.amplitude_for(typical()))
    assert power.reverse == pytest.approx(1.6 * reverse * 1e6, rel=1e-12)


def test_reference_current_is_a_loss_of_its_own():
    alone = model.operating_point(typical())
    point = model.operating_point(typical(reference_current=5.6e-6))
    assert point.losses.reference == pytest.approx(5.6e-6 * 1.6, rel=1e-12)
    assert alone.losses.reference == 0.0
    assert point.losses.bias == pytest.approx(alone.losses.bias, rel=1e-12)
    assert (point.forward_charge - point.reverse_charge) * 1e6 == pytest.approx(105.6e-6 + 2 * 6e-6 + 0.96e-6,
                                                                                rel=1e-6)
    # 9 uW on about 190 uW of input costs about 4.5 points, not half or twice that
    assert alone.efficiency_pct - point.efficiency_pct == pytest.approx(100 * 9e-6 / 190e-6, rel=0.15)


def test_reference_current_counts_like_comparator_bias():
    shared = model.operating_point(typical(bias_current=3e-6, reference_current=6e-6))
    comparators = model.operating_point(typical(bias_current=6e-6))
    assert shared.amplitude == pytest.approx(comparators.amplitude, rel=1e-9)
    assert shared.efficiency_pct == pytest.approx(comparators.efficiency_pct, rel=1e-9)


def test_more_bias_needs_more_amplitude_and_loses_efficiency():
    low = model.operating_point(typical(bias_current=3e-6))
    high = model.operating_point(typical(bias_current=6e-6))
    assert low.amplitude < high.amplitude
    assert low.efficiency_pct > high.efficiency_pct


# ----------------------------------------------------------------------------
# Paper operating point and budget
# ----------------------------------------------------------------------------

# Architecture, section 4.1: source peak, peak current, conduction angle and
# current slope at turn-off with 150 Ohm of switches and 115 uA drawn
@pytest.mark.parametrize("vrect, amplitude, peak_ua, angle_deg, slope_ua_per_ns", [
    (1.6, 2.40, 326, 96, 4.6),
    (1.9, 2.74, 341, 92, 5.1),
])
def test_paper_operating_point(vrect, amplitude, peak_ua, angle_deg, slope_ua_per_ns):
    point = model.operating_point(paper(vrect))
    assert point.amplitude == pytest.approx(amplitude, abs=0.01)
    assert point.peak_current * 1e6 == pytest.approx(peak_ua, abs=2)
    assert point.conduction_angle_deg == pytest.approx(angle_deg, abs=1)
    assert point.turn_off_slope * 1e-3 == pytest.approx(slope_ua_per_ns, abs=0.1)
    assert point.forward_charge == pytest.approx(115e-12, rel=1e-6)


def test_paper_conduction_loss():
    point = model.operating_point(paper(1.6))
    assert point.losses.conduction * 1e6 == pytest.approx(4.5, abs=0.1)


# Architecture, section 4.2: 3% of reverse charge at 27.4 ns and 26.1 ns.
# The paper takes 115 pC of forward charge and a straight ramp, so the model
# may sit a little lower.
@pytest.mark.parametrize("vrect, delay_ns", [(1.6, 27.4), (1.9, 26.1)])
def test_paper_delay_limit(vrect, delay_ns):
    delay = model.delay_for_reverse_pct(paper(vrect), 3.0)
    assert delay * 1e9 == pytest.approx(delay_ns, abs=0.5)


def test_paper_budget():
    """Budget of 176 uW delivered at 1.6 V, about 89%.

    The paper's 89% also counts 2.6 uW of reverse charge, which the pins
    return to the source, and a 2.0 uW body-diode and crowbar estimate that
    the model does not hold. With those two added the model must land on
    89% within half a point, and without them within 2.5 points.
    """
    budget = typical(ron_p=90.0, ron_n=60.0, bias_current=3.5e-6, load_current=110e-6, delay=0.0)
    delay = model.delay_for_reverse_pct(budget, 1.5)
    point = model.operating_point(replace(budget, delay=delay))
    power = point.losses

    assert point.reverse_charge_pct == pytest.approx(1.5, abs=1e-3)
    assert point.amplitude == pytest.approx(2.40, abs=0.03)
    assert power.delivered * 1e6 == pytest.approx(176.0, abs=0.1)
    assert power.bias * 1e6 == pytest.approx(11.2, abs=0.01)
    assert power.gate * 1e6 == pytest.approx(1.5, abs=0.05)
    assert power.conduction * 1e6 == pytest.approx(4.5, abs=0.5)
    assert power.reverse * 1e6 == pytest.approx(2.6, abs=0.4)

    paper_terms = power.input + power.reverse + 2.0e-6
    assert 100 * power.delivered / paper_terms == pytest.approx(89.0, abs=0.5)
    assert point.efficiency_pct == pytest.approx(89.0, abs=2.5)


# ----------------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------------

def test_missing_parameter_fails():
    values = {field: getattr(typical(), field) for field in model.RANGES}
    del values["delay"]
    with pytest.raises(ValueError, match="delay is missing"):
        Parameters(**values)
    with pytest.raises(ValueError, match="missing"):
        Parameters.from_mapping(values)


@pytest.mark.parametrize("name, value", [
    ("ron_p", "83 Ohm"),
    ("ron_p", -1.0),
    ("ron_n", float("nan")),
    ("source_resistance", 0.0),
    ("frequency", float("inf")),
    ("offset", 0.6),
    ("delay", -1e-9),
    ("delay", 300e-9),
    ("bias_current", True),
    ("reference_current", -1e-6),
    ("gate_charge", [0.48e-12]),
    ("vrect", None),
    ("load_current", -100e-6),
])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(ValueError, match=name if name != "delay" or value < 0 else "quarter period"):
        typical(**{name: value})


def test_unknown_parameter_fails():
    values = {field: getattr(typical(), field) for field in model.RANGES}
    values["ron"] = 83.0
    with pytest.raises(ValueError, match="unknown parameters: ron"):
        Parameters.from_mapping(values)


def test_offset_without_switch_resistance_fails():
    with pytest.raises(ValueError, match="offset"):
        typical(ron_p=0.0, offset=1e-3)


def test_parameters_are_frozen_floats():
    params = typical(ron_p=83)
    assert isinstance(params.ron_p, float)
    with pytest.raises(AttributeError):
        params.ron_p = 90.0


@pytest.mark.parametrize("amplitude", [1.6, 1.0, float("nan")])
def test_amplitude_at_or_below_vrect_fails(amplitude):
    with pytest.raises(ModelError):
        model.charges(typical(), amplitude)


def test_turn_off_past_half_cycle_fails():
    with pytest.raises(ModelError, match="half-cycle"):
        model.window(typical(delay=200e-9), 2.4)


def test_offset_above_peak_fails():
    with pytest.raises(ModelError, match="above the peak"):
        model.window(typical(offset=0.1), 2.4)


def test_unreachable_vrect_fails():
    with pytest.raises(ModelError, match="no amplitude"):
        model.amplitude_for(typical(load_current=0.05))


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def test_sweep_holds_every_other_parameter():
    params = typical()
    points = model.sweep(params, "load")
    assert [value for value, _ in points] == pytest.approx([k * 10e-6 for k in range(1, 11)])
    value, point = points[4]
    assert point.efficiency_pct == pytest.approx(model.efficiency_pct(replace(params, load_current=50e-6)))
    # less load, same bias: lower efficiency
    assert points[0][1].efficiency_pct < points[-1][1].efficiency_pct


def test_sweeps_of_delay_and_offset_move_reverse_charge_the_right_way():
    delay = [point.reverse_charge_pct for _, point in model.sweep(typical(), "delay")]
    assert delay[0] == 0.0 and all(b > a for a, b in zip(delay[1:], delay[2:]))
    offset = [point.reverse_charge_pct for _, point in model.sweep(typical(), "offset")]
    # the first point is -10 mV, which opens late
    assert offset[0] > offset[4] > offset[-1]


def write_record(path, params, efficiency=86.7, reverse=1.25):
    path.write_text(json.dumps({"parameters": params.as_mapping(),
                                "transistors": {"efficiency_pct": efficiency, "reverse_charge_pct": reverse}}))
    return str(path)


def test_sweep_command_reads_the_record(tmp_path, capsys):
    record = write_record(tmp_path / "model.json", typical())
    assert model.main([record, "vrect", "delay"]) == 0
    printed = capsys.readouterr().out.strip().splitlines()
    assert printed[0].startswith("vrect (V)") and printed[9].startswith("delay (ns)")
    assert len(printed) == 2 * (1 + 7 + 1)


def test_sweep_command_takes_the_other_value(tmp_path, capsys):
    base = write_record(tmp_path / "base.json", typical())
    other = write_record(tmp_path / "other.json", typical(delay=25e-9, ron_p=120.0), reverse=2.9)
    assert model.main([base, "delay", "--against", other]) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    expected = model.operating_point(typical(delay=25e-9))
    assert last.startswith("delay 25.000 ns: model ")
    assert f"{expected.reverse_charge_pct:.3f}%, transistors 86.700% and 2.900%" in last


@pytest.mark.parametrize("text", ["", "{}", '{"parameters": {"ron_p": 83.0}}', "not json"])
def test_sweep_command_refuses_a_garbled_record(tmp_path, text):
    record = tmp_path / "model.json"
    record.write_text(text)
    assert model.main([str(record), "load"]) == 1


def test_sweep_command_refuses_a_record_without_transistors(tmp_path):
    record = tmp_path / "model.json"
    record.write_text(json.dumps({"parameters": typical().as_mapping()}))
    assert model.main([str(record), "load"]) == 1
    good = write_record(tmp_path / "good.json", typical())
    assert model.main([good, "load", "--against", str(record)]) == 1


def test_sweep_command_refuses_a_missing_record(tmp_path):
    assert model.main([str(tmp_path / "none.json"), "load"]) == 1
