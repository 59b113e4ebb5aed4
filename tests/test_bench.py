# ============================================================================
# test_bench.py       Tester, settling and offset logic on made-up records
# ============================================================================

import re

import numpy as np
import pytest

from horvel import bench, circuit, trim
from horvel.circuit import PERIOD
from horvel.measure import MeasurementError
from horvel.spice import SimulationError

VDD = 1.8
LOW = 0.15


class FakeTester:
    """Stands in for a Bench: test output low from turn-on until AC falls to the trip point."""

    def __init__(self, trips, inverted=False):
        self.trips = trips
        self.inverted = inverted
        self.circuit = circuit.tester_instance()
        self.runs = []

    def transient(self, title, sources, stop, vectors, temp=None, stop_when=(), **_):
        channel = int(title[-1])
        pwl = next(line for line in sources if line.startswith(f"Vtest{channel} "))
        values = [float(value) for value in re.search(r"PWL\((.*)\)", pwl).group(1).split()]
        times, volts = values[0::2], values[1::2]
        t = np.arange(0, stop + 0.5e-9, 1e-9)
        sense = np.interp(t, times, volts) - VDD
        codes = [trim.code_of([int(float(line.split()[3]) > 0.6) for line in sources
                               if line.startswith(f"Vtrim{index}_")]) for index in (1, 2)]
        trip = self.trips(channel, codes) * 1e-3
        on = np.zeros_like(t, dtype=bool)
        closed = np.nonzero(sense > 0.1)[0]
        if closed.size:
            after = t >= t[closed[0]]
            opened = np.nonzero(after & (sense < trip))[0]
            on[closed[0]:opened[0] if opened.size else t.size] = True
        if self.inverted:
            on = ~on
        pad = np.where(on, LOW, circuit.TESTER_PULL_UP_V)
        closed_by = float(stop_when[0].split(">")[1])
        level = float(stop_when[1].split(">")[1])
        ends = np.nonzero((t > closed_by) & (pad > level))[0]
        if ends.size:
            t, pad = t[:ends[0] + 1], pad[:ends[0] + 1]
        self.runs.append(t[-1])
        return {"time": t, vectors[0]: pad}


def linear_trips(offset_mv, step_mv=trim.NOMINAL_STEP_MV):
    return lambda channel, codes: offset_mv[channel - 1] + (codes[channel - 1] + 0.5) * step_mv


# ----------------------------------------------------------------------------
# Tester runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("trip", [-3.3, 0.4, 4.9])
def test_trip_read_at_the_test_output(trip):
    tester = FakeTester(lambda channel, codes: trip)
    value, where = trim.trip_mv(tester, 1, [0, 0], VDD, 0.6, 27, 6.0, -6.0, 4.0)
    assert where == "in"
    assert value == pytest.approx(trip, abs=0.01)


def test_trip_run_ends_at_the_opening():
    tester = FakeTester(lambda channel, codes: 2.0)
    points, _, slow_start, ramp_end = trim.ramp_points(VDD, 6.0, -6.0, 4.0)
    trim.trip_mv(tester, 1, [0, 0], VDD, 0.6, 27, 6.0, -6.0, 4.0)
    # 4 mV of a 12 mV ramp at 4 mV/us
    assert tester.runs[-1] == pytest.approx(slow_start + 1e-6, abs=2e-9)
    assert tester.runs[-1] < ramp_end - 1.9e-6


@pytest.mark.parametrize("trip, where", [(-9.0, "below"), (5.8, "above")])
def test_trip_outside_window(trip, where):
    tester = FakeTester(lambda channel, codes: trip)
    assert trim.trip_mv(tester, 2, [0, 0], VDD, 0.6, 27, 6.0, -6.0, 4.0) == (None, where)


def test_trip_near_moves_its_window():
    tester = FakeTester(lambda channel, codes: -14.0)
    assert trim.trip_near(tester, 1, [0, 0], VDD, 0.6, 27, 0.0) == pytest.approx(-14.0, abs=0.01)


@pytest.mark.parametrize("trip, runs", [(-5.5, 1), (2.5, 1), (3.5, 2)])
def test_trip_window_reaches_less_far_above(trip, runs):
    tester = FakeTester(lambda channel, codes: trip)
    value = trim.trip_near(tester, 1, [0, 0], VDD, 0.6, 27, 0.0, half_mv=6.0, rate_mv_per_us=4.0, above_mv=4.0)
    assert value == pytest.approx(trip, abs=0.01)
    assert len(tester.runs) == runs


def test_inverted_test_output_fails():
    tester = FakeTester(lambda channel, codes: 0.4, inverted=True)
    with pytest.raises((SimulationError, MeasurementError)):
        trim.trip_near(tester, 1, [0, 0], VDD, 0.6, 27, 0.0)


def test_decision_of_either_side():
    high = FakeTester(lambda channel, codes: trim.TEST_OFFSET_MV + 0.3)
    low = FakeTester(lambda channel, codes: trim.TEST_OFFSET_MV - 0.3)
    assert trim.decision(high, 1, [0, 0], VDD, 0.6, 27) is True
    assert trim.decision(low, 1, [0, 0], VDD, 0.6, 27) is False
    # a switch that opens above the offset ends its run early
    assert high.runs[-1] < low.runs[-1] - 50e-9


def test_decision_needs_the_switch_on():
    tester = FakeTester(lambda channel, codes: 0.4, inverted=True)
    with pytest.raises(SimulationError, match="did not turn its switch on"):
        trim.decision(tester, 1, [0, 0], VDD, 0.6, 27)


@pytest.mark.parametrize("offsets", [(-20.3, 7.7), (7.7, -20.3)])
def test_production_trim_lands_each_channel(offsets):
    tester = FakeTester(linear_trips(offsets))
    codes = trim.production_trim(tester, 0.6)
    for channel in (1, 2):
        residual = linear_trips(offsets)(channel, codes)
        assert -trim.TEST_OFFSET_MV < residual <= trim.TEST_OFFSET_MV


# ----------------------------------------------------------------------------
# Injected offset
# ----------------------------------------------------------------------------

class Injected(FakeTester):
    """Trip points that follow Vm_cmp: lowering the sense by x moves them by sign * x."""

    def __init__(self, own, sign=-1):
        self.instance = circuit.blocks_instance().lines
        self.conditions = type("Conditions", (), {"vref": 0.6})
        super().__init__(self.trip)
        self.own, self.sign = own, sign

    def trip(self, channel, codes):
        line = next(line for line in self.instance if line.startswith("Vm_cmp"))
        injected = float(line.split()[3]) * 1e3
        return self.own[channel - 1] + self.sign * injected + (codes[channel - 1] + 0.5) * trim.NOMINAL_STEP_MV


@pytest.mark.parametrize("own", [[-9.0, 5.0], [5.0, -9.0]])
@pytest.mark.parametrize("total, outer", [(40.0, 5.0), (-40.0, -9.0)])
def test_injection_brings_the_outer_comparator_to_its_total(own, total, outer, capsys):
    tester = Injected(own)
    bench.injected_offset(tester, total)
    line = next(line for line in tester.instance if line.startswith("Vm_cmp"))
    # the outer comparator's own offset less x is the total
    assert float(line.split()[3]) * 1e3 == pytest.approx(outer - total, abs=0.02)
    read_back = re.search(r"read back (\S+) mV", capsys.readouterr().out)
    assert float(read_back.group(1)) == pytest.approx(total, abs=0.02)


def test_injection_of_the_wrong_sign_fails():
    with pytest.raises(SimulationError, match="total offset"):
        bench.injected_offset(Injected([-9.0, 5.0], sign=+1), 40.0)


# ----------------------------------------------------------------------------
# Settling of the start-ups
# ----------------------------------------------------------------------------

class Chain:
    circuit = circuit.top_instance()


def chain_record(stop, vout_slope=0.0, double_at=None, vdd=1.6):
    t = np.arange(0, stop + 0.5e-9, 2e-9)
    vrect = np.where(t < 20e-6, 1.7 * t / 20e-6, vdd + 0.1 * np.exp(-(t - 20e-6) / 3e-6))
    vout = np.minimum(1.2 * t / 30e-6, 1.2) + vout_slope * t
    phase = (t % PERIOD) / PERIOD
    gates = []
    for half in (0.0, 0.5):
        on = (phase >= half + 0.1) & (phase < half + 0.3)
        if double_at is not None:
            on &= ~((np.abs(t - double_at - (half + 0.2) * PERIOD) < 20e-9))
        gates.append(np.where(on, 0.0, vdd))
    return {"time": t, "v(vrect)": vrect, "v(vout)": vout,
            Chain.circuit.gate(1): gates[0], Chain.circuit.gate(2): gates[1]}


def test_chain_settled_record():
    assert bench.chain_settled(Chain(), 1.6)(chain_record(80e-6), 80e-6)


@pytest.mark.parametrize("record", [
    chain_record(80e-6, vout_slope=50.0),    # 50 uV a cycle
    chain_record(80e-6, double_at=75e-6),    # a second closing
    chain_record(25e-6),                     # VOUT not yet in its band
])
def test_chain_not_settled(record):
    assert not bench.chain_settled(Chain(), 1.6)(record, record["time"][-1])


def test_unloaded_settled_only_after_the_peak():
    t = np.arange(0, 60e-6, 2e-9)
    vrect = np.where(t < 20e-6, 1.99 * t / 20e-6, 1.94 + 0.05 * np.exp(-(t - 20e-6) / 3e-6))
    assert bench.unloaded_settled({"time": t, "v(vrect)": vrect}, 50e-6)
    assert not bench.unloaded_settled({"time": t, "v(vrect)": vrect}, 25e-6)


def test_checks_every_ten_microseconds():
    assert bench.checks(50e-6, 150e-6) == pytest.approx([50e-6 + k * 10e-6 for k in range(10)])
    assert bench.checks(30e-6, 60e-6) == pytest.approx([30e-6, 40e-6, 50e-6])


class Staged:
    """Stands in for a Bench in a staged run; records the pauses."""

    def __init__(self):
        self.pauses = []

    def transient(self, title, sources, stop, vectors, from_zero, pause_at):
        self.pauses.append(pause_at)
        return {"time": np.array([0.0, pause_at])}

    def resume(self, pause_at=None):
        self.pauses.append(pause_at)
        end = pause_at if pause_at is not None else 60e-6
        return {"time": np.array([0.0, end])}


@pytest.mark.parametrize("settled_from, stop", [(40e-6, 40e-6), (1.0, 60e-6)])
def test_staged_run_ends_at_first_settled_pause(settled_from, stop):
    runner = Staged()
    table, end = bench.staged(runner, "unloaded", [], 60e-6, ["v(vrect)"], 30e-6,
                              lambda table, when: when >= settled_from - 1e-12)
    assert end == pytest.approx(stop)
    assert table["time"][-1] == pytest.approx(stop)
    if stop < 60e-6:
        assert runner.pauses == pytest.approx([30e-6, 40e-6])
    else:
        assert runner.pauses[:3] == pytest.approx([30e-6, 40e-6, 50e-6])
        assert runner.pauses[3:] == [None]


# ----------------------------------------------------------------------------
# Quiescent current and decks
# ----------------------------------------------------------------------------

def test_quiescent_current_by_block():
    t = np.linspace(0, 4e-6, 4001)
    table = {"time": t, "i(vm_cmp)": np.full_like(t, 14e-6), "i(vm_bias)": 5e-6 + 1e-6 * np.sin(2e6 * np.pi * t),
             "i(vm_ldo)": np.full_like(t, 4.5e-6)}
    parts = bench.quiescent_ua(table, 0, 4e-6)
    assert parts == pytest.approx({"cmp": 14.0, "bias": 5.0, "ldo": 4.5}, abs=1e-6)


def test_gate_and_pad_names():
    assert circuit.blocks_instance().gate(2) == "v(xmacro.xcore.gs2)"
    assert circuit.top_instance().gate(1) == "v(xmacro.xblocks.xcore.gs1)"
    assert circuit.tester_instance().gate(1) == "v(xcore.gs1)"
    assert circuit.tester_instance().pad(2) == "v(g2)"


@pytest.mark.parametrize("instance", [circuit.blocks_instance(), circuit.top_instance(), circuit.tester_instance()])
def test_every_deck_loads_the_test_outputs(instance):
    assert "Cpad1 g1 0 1p" in instance.lines and "Cpad2 g2 0 1p" in instance.lines
    assert not any(line.startswith("Rpull") for line in instance.lines)


def test_only_tester_decks_pull_the_test_outputs_up():
    points, *_ = trim.ramp_points(VDD, 6.0, -6.0, 4.0)
    tester = trim.tester_sources(None, 1, [0, 0], points, VDD, 0.6)
    assert "Rpull1 vpull g1 10000" in tester and "Rpull2 vpull g2 10000" in tester
    assert "Vpull vpull 0 1.8" in tester


class Recorder:
    """Stands in for a Bench in operation: records the sources, VRECT at a set level."""

    def __init__(self, vrect):
        self.vrect = vrect
        self.circuit = circuit.blocks_instance()
        self.sources = []

    def transient(self, title, sources, stop, vectors, ic=(), fine=False):
        self.sources.append(sources)
        t = np.linspace(0, stop, 10001)
        table = {"time": t}
        for vector in vectors:
            table[vector] = np.full_like(t, 1e-6)
        table["v(vrect)"] = self.vrect + 0.01 * np.sin(4e6 * np.pi * t)
        return table


@pytest.mark.parametrize("held", [False, True])
def test_fine_run_holds_vrect_only_when_asked(held):
    recorder = Recorder(1.6)
    vrect, _, start, end = bench.fine_run(recorder, 1.87, [-16, -16], 1.6, 0.6, False, held=held)
    assert vrect == pytest.approx(1.6, abs=1e-6)
    assert end - start == pytest.approx(bench.FINE_CYCLES * PERIOD)
    assert any(line.startswith("Vsupply") for line in recorder.sources[-1]) is held


@pytest.mark.parametrize("vrect", [1.6 * 0.97, 1.6 * 1.03])
def test_fine_run_refuses_vrect_off_target(vrect):
    with pytest.raises(SimulationError, match="more than 2% off"):
        bench.fine_run(Recorder(vrect), 1.87, [0, 0], 1.6, 0.6, False)


def test_latch_nodes_follow_the_instance():
    assert circuit.blocks_instance().latches(1) == ["v(xmacro.xcore.xcmpa.w)", "v(xmacro.xcore.xcmpa.blk)"]
    assert circuit.top_instance().latches(2) == ["v(xmacro.xblocks.xcore.xcmpb.w)",
                                                 "v(xmacro.xblocks.xcore.xcmpb.blk)"]


def fake_fine_runs(monkeypatch, vrect_of):
    """fine_run replaced by VRECT as a function of the amplitude; returns the amplitudes run."""
    amplitudes = []

    def fake(bench_, amplitude, codes, vdd, vref, load, held=False, check=True):
        amplitudes.append(amplitude)
        vrect = vrect_of(amplitude)
        if check and abs(vrect - vdd) > 0.02 * vdd:
            raise SimulationError("more than 2% off")
        return vrect, {}, 0.0, 1.0

    monkeypatch.setattr(bench, "fine_run", fake)
    return amplitudes


@pytest.mark.parametrize("offset", [-0.0544, +0.0544])
def test_fine_run_corrects_the_amplitude_in_the_right_direction(monkeypatch, offset):
    slope = bench.amplitude_slope(True)
    amplitudes = fake_fine_runs(monkeypatch, lambda amplitude: 1.9 + offset + (amplitude - 2.8) * slope)
    amplitude, vrect, *_ = bench.fine_run_on_target(None, 2.8, [0, 0], 1.9, 0.6, True)
    assert len(amplitudes) == 2
    assert amplitude == pytest.approx(2.8 - offset / slope)
    assert vrect == pytest.approx(1.9)


def test_fine_run_on_target_accepts_without_correction(monkeypatch):
    amplitudes = fake_fine_runs(monkeypatch, lambda amplitude: 1.9 * 1.015)
    bench.fine_run_on_target(None, 2.8, [0, 0], 1.9, 0.6, True)
    assert amplitudes == [2.8]


def test_fine_run_on_target_fails_when_the_amplitude_has_no_effect(monkeypatch):
    amplitudes = fake_fine_runs(monkeypatch, lambda amplitude: 1.8)
    with pytest.raises(SimulationError, match="more than 2% off"):
        bench.fine_run_on_target(None, 2.8, [0, 0], 1.9, 0.6, True)
    assert len(amplitudes) == bench.FINE_CORRECTIONS + 1
