# ============================================================================
# test_model_bench.py   Model testbench figures on made-up records
# ============================================================================

import re
from types import SimpleNamespace

import numpy as np
import pytest

from horvel import bench, circuit, model
from horvel.measure import MeasurementError
from horvel.spice import SimulationError

VDD = 1.6
GATES = ["v(g1)", "v(g2)"]


# ----------------------------------------------------------------------------
# Loop run
# ----------------------------------------------------------------------------

def loop_record(ron_p=(97.0, 99.0), ron_n=(58.0, 61.0), current=200e-6, comparators=4.9e-6,
                reference=5.6e-6, ldo=103.5e-6):
    """P1 and N2 conduct in the first window, P2 and N1 in the second; ron_n is (N1, N2)."""
    t = np.linspace(0, bench.LOOP_POINTS[-1][0], 40001)
    first = (t >= bench.LOOP_WINDOWS[0][0] - 0.5e-6) & (t <= bench.LOOP_WINDOWS[0][1] + 0.1e-6)
    second = t >= bench.LOOP_WINDOWS[1][0] - 0.5e-6
    table = {"time": t, "v(vrect)": np.full_like(t, VDD)}
    table["v(ac1)"] = np.where(first, VDD + ron_p[0] * current, np.where(second, -ron_n[0] * current, 0.1))
    table["v(ac2)"] = np.where(second, VDD + ron_p[1] * current, np.where(first, -ron_n[1] * current, 0.1))
    table["i(vm_sw1)"] = np.where(first, current, 0.0)
    table["i(vm_sw2)"] = np.where(second, current, 0.0)
    table["v(g1)"] = np.where(first, 0.0, VDD)
    table["v(g2)"] = np.where(second, 0.0, VDD)
    table["i(vm_cmp)"] = np.full_like(t, comparators)
    table["i(vm_bias)"] = np.full_like(t, reference)
    table["i(vm_ldo)"] = np.full_like(t, ldo)
    return table


def test_switch_figures_keep_each_channel():
    figures = bench.switch_figures(loop_record(), GATES, VDD, 200e-6)
    assert figures["ron_p"] == pytest.approx([97.0, 99.0], rel=1e-6)
    # N2 conducts with P1, N1 with P2
    assert figures["ron_n"] == pytest.approx([61.0, 58.0], rel=1e-6)
    assert figures["comparators"] == pytest.approx(4.9e-6, rel=1e-9)
    assert figures["reference"] == pytest.approx(5.6e-6, rel=1e-9)
    assert figures["ldo"] == pytest.approx(103.5e-6, rel=1e-9)


def test_switch_figures_in_the_other_order():
    figures = bench.switch_figures(loop_record(ron_p=(99.0, 97.0), ron_n=(61.0, 58.0)), GATES, VDD, 200e-6)
    assert figures["ron_p"] == pytest.approx([99.0, 97.0], rel=1e-6)
    assert figures["ron_n"] == pytest.approx([58.0, 61.0], rel=1e-6)


def test_switch_resistance_uses_the_metered_current():
    # half the loop current through the switch reads twice the resistance
    table = loop_record()
    table["i(vm_sw1)"] = 0.75 * table["i(vm_sw1)"]
    figures = bench.switch_figures(table, GATES, VDD, 200e-6)
    assert figures["ron_p"][0] == pytest.approx(97.0 / 0.75, rel=1e-6)


def test_open_switch_fails():
    table = loop_record()
    table["v(g2)"] = np.full_like(table["time"], VDD)
    with pytest.raises(SimulationError, match="switch 2 is not closed"):
        bench.switch_figures(table, GATES, VDD, 200e-6)


def test_reversed_drop_fails():
    with pytest.raises(SimulationError, match="wrong sign"):
        bench.switch_figures(loop_record(ron_n=(58.0, -61.0)), GATES, VDD, 200e-6)


def test_missing_or_garbled_loop_record_fails():
    table = loop_record()
    del table["i(vm_ldo)"]
    with pytest.raises(KeyError):
        bench.switch_figures(table, GATES, VDD, 200e-6)
    table = loop_record()
    table["v(ac1)"][5000] = np.nan
    with pytest.raises(MeasurementError):
        bench.switch_figures(table, GATES, VDD, 200e-6)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_ramp_crossing_of_a_falling_setting():
    points = [(0, 0), (1e-6, 1.75), (2e-6, 1.75), (2.5e-6, 1.55)]
    # 1.6 V is passed on the rise too, before 'after'
    assert bench.ramp_crossing(points, 1.6, 1.5e-6) == pytest.approx(2.375e-6, rel=1e-9)
    with pytest.raises(MeasurementError, match="never falls"):
        bench.ramp_crossing(points, 1.5, 1.5e-6)


def test_gate_opening_after_closing():
    t = np.linspace(0, 1e-6, 10001)
    gate = np.where((t > 0.2e-6) & (t < 0.7e-6), 0.0, 1.6)
    assert bench.gate_opening(t, gate, 0.8, 0.1e-6) == pytest.approx(0.7e-6, abs=0.2e-9)
    # a rise before the gate has been low after 'after' is not an opening
    assert bench.gate_opening(t, gate, 0.8, 0.0) == pytest.approx(0.7e-6, abs=0.2e-9)
    with pytest.raises(MeasurementError, match="never turned on"):
        bench.gate_opening(t, np.full_like(t, 1.6), 0.8, 0.0)
    with pytest.raises(MeasurementError, match="never turned off"):
        bench.gate_opening(t, np.where(t > 0.2e-6, 0.0, 1.6), 0.8, 0.0)


def test_edge_charge_above_the_level_before():
    t = np.linspace(0, 1e-6, 100001)
    current = 5e-6 + np.where((t >= 0.5e-6) & (t < 0.53e-6), 10e-6, 0.0)
    assert bench.edge_charge(t, current, 0.5e-6) == pytest.approx(0.3e-12, rel=0.01)
    assert bench.edge_charge(t, -current, 0.5e-6) == pytest.approx(-0.3e-12, rel=0.01)


def test_edge_charge_outside_the_record_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        bench.edge_charge(t, np.zeros_like(t), 0.05e-6)


# ----------------------------------------------------------------------------
# Delay run on a made-up comparator
# ----------------------------------------------------------------------------

class FakeComparator:
    """The test output opens as the setting passes the trip, the gate a delay later."""

    def __init__(self, trip_mv, delay):
        self.trip = trip_mv * 1e-3
        self.delay = delay
        self.circuit = circuit.blocks_instance()

    def transient(self, title, sources, stop, vectors, temp=None, stop_when=(), fine=False, **_):
        channel = int(title[-1])
        pwl = next(line for line in sources if line.startswith(f"Vtest{channel} "))
        values = [float(value) for value in re.search(r"PWL\((.*)\)", pwl).group(1).split()]
        t = np.arange(0, stop + 0.25e-9, 0.5e-9)
        sense = np.interp(t, values[0::2], values[1::2]) - VDD
        closing = t[np.nonzero(sense > 0.1)[0][0]]
        passed = np.nonzero((t > closing) & (sense < self.trip))[0]
        opening = t[passed[0]] if passed.size else np.inf
        if title.startswith("delay"):
            opening += self.delay
            closed = (t >= closing) & (t < opening)
            current = 5e-6 + np.where((t >= opening) & (t < opening + 30e-9), 10e-6, 0.0)
            return {"time": t, vectors[0]: np.where(closed, 0.0, VDD), "i(vm_cmp)": current}
        closed = (t >= closing) & (t < opening)
        return {"time": t, vectors[0]: np.where(closed, 0.15, circuit.TESTER_PULL_UP_V)}


@pytest.mark.parametrize("trip_mv, delay", [(-0.4, 15e-9), (1.2, 24e-9)])
def test_delay_run_reads_delay_trip_and_charge(trip_mv, delay):
    conditions = SimpleNamespace(vdd=VDD, vref=0.6, temp=27.0)
    measured, trip, charge = bench.delay_run(FakeComparator(trip_mv, delay), 1, [0, 0], conditions, 430.0)
    assert trip == pytest.approx(trip_mv, abs=0.02)
    assert measured == pytest.approx(delay, abs=1e-9)
    assert charge == pytest.approx(0.3e-12, rel=0.05)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_model_parameters_from_block_figures():
    figures = {"ron_p": [96.0, 100.0], "ron_n": [58.0, 60.0], "comparators": 4.9e-6, "reference": 5.6e-6,
               "ldo": 103.5e-6}
    conditions = SimpleNamespace(vdd=1.9)
    params = bench.model_parameters(figures, [-0.3, 0.5], [15e-9, 17e-9], [0.26e-12, 0.28e-12], conditions)
    assert params.ron_p == pytest.approx(98.0)
    assert params.ron_n == pytest.approx(59.0)
    assert params.offset == pytest.approx(0.1e-3)
    assert params.delay == pytest.approx(16e-9)
    assert params.bias_current == pytest.approx(2.45e-6)
    assert params.reference_current == pytest.approx(5.6e-6)
    assert params.gate_charge == pytest.approx(0.27e-12)
    assert params.load_current == pytest.approx(103.5e-6)
    assert params.vrect == 1.9
    assert params.source_resistance == circuit.SOURCE_OHMS
    assert params.frequency == circuit.FREQUENCY


def test_model_parameters_refuse_a_garbled_figure():
    figures = {"ron_p": [96.0, np.nan], "ron_n": [58.0, 60.0], "comparators": 4.9e-6, "reference": 5.6e-6,
               "ldo": 103.5e-6}
    with pytest.raises(ValueError, match="ron_p"):
        bench.model_parameters(figures, [0.0, 0.0], [15e-9, 15e-9], [0.27e-12] * 2, SimpleNamespace(vdd=1.6))


def test_reverse_pct_follows_the_operating_point():
    params = bench.model_parameters({"ron_p": [98.0, 98.0], "ron_n": [58.6, 58.6], "comparators": 4.9e-6,
                                     "reference": 5.6e-6, "ldo": 103.5e-6},
                                    [-0.3, -0.3], [15.8e-9, 15.8e-9], [0.27e-12] * 2, SimpleNamespace(vdd=1.6))
    point = model.operating_point(params)
    assert model.reverse_pct(params) == pytest.approx(point.reverse_charge_pct, rel=1e-12)
    assert model.efficiency_pct(params) == pytest.approx(point.efficiency_pct, rel=1e-12)
    assert 0.5 < point.reverse_charge_pct < 3.0


def test_negative_delay_or_charge_fails():
    figures = {"ron_p": [96.0, 100.0], "ron_n": [58.0, 60.0], "comparators": 4.9e-6, "reference": 5.6e-6,
               "ldo": 103.5e-6}
    with pytest.raises(ValueError, match="delay"):
        bench.model_parameters(figures, [0.0, 0.0], [-3e-9, -1e-9], [0.27e-12] * 2, SimpleNamespace(vdd=1.6))
    with pytest.raises(ValueError, match="gate_charge"):
        bench.model_parameters(figures, [0.0, 0.0], [15e-9] * 2, [-0.1e-12] * 2, SimpleNamespace(vdd=1.6))


def test_gate_opening_refuses_a_garbled_gate():
    t = np.linspace(0, 1e-6, 1001)
    gate = np.where((t > 0.2e-6) & (t < 0.7e-6), 0.0, 1.6)
    gate[300] = np.nan
    with pytest.raises(MeasurementError):
        bench.gate_opening(t, gate, 0.8, 0.0)
