# ============================================================================
# bench.py          Command testbenches: trim, rectifier, chain, iq, model
# ============================================================================

import argparse
import json
import os
import sys
import time

import numpy as np

from . import circuit, measure, model, trim
from .circuit import PERIOD, Conditions
from .spice import Session, SimulationError, read_table

STORE_LOAD_OHMS = 12e3
MAX_AMPLITUDE_RUNS = 4
# The amplitude search aims at the mean VRECT over the measured cycles plus
# its slope times 10 us. The first cycles after the initial condition are not
# first-order, so a longer projection overshoots.
SETTLING_TIME = 10e-6
AMPLITUDE_TOLERANCE = 0.003
SETTLE_CYCLES = 5
MEASURE_CYCLES = 10
# The fine run measures its last 4 of 10 cycles. Efficiency and reverse
# charge over cycles 7 to 10 are within 0.03 points and 0.2% of those over
# cycles 6 to 15 at tt and ss_0C.
FINE_SETTLE_CYCLES = 6
FINE_CYCLES = 4
FINE_CORRECTIONS = 2


# Stimulus variants for runs outside CI, chosen by HORVEL_VARIANT; the circuit
# is the same in every variant.
VARIANTS = {
    "": "as specified",
    "trim_low": "chain with every trim pin low and no production trim",
    "vref_late": "chain with VREF held at 0 for the first 50 us",
    "load_drop": "chain whose 100 uA load opens at 200 us, VRECT must stay at or below 1.95 V",
    "offset_plus40": "rectifier whose comparators' untrimmed offset is brought to +40 mV at their VRECT sense",
    "offset_minus40": "rectifier whose comparators' untrimmed offset is brought to -40 mV at their VRECT sense",
    "passive": "chain start-up at the paper amplitude with no trim search, for a copy whose comparators are held passive",
    "model_load10": "model with a 10 uA load (120 kOhm) in place of 100 uA",
    "model_offset_plus10": "model whose comparators' trimmed trip points are brought 10 mV higher at their VRECT sense",
    "model_offset_minus10": "model whose comparators' trimmed trip points are brought 10 mV lower at their VRECT sense",
}
POWER_GOOD_RISE = 14 / 6 * 0.6
PASSIVE_STOP = 150e-6
ABSOLUTE_MAXIMUM = 1.95
PAIR_AVERAGE_POINTS = 0.3


def variant():
    name = os.environ.get("HORVEL_VARIANT", "")
    if name not in VARIANTS:
        raise SimulationError(f"unknown HORVEL_VARIANT {name!r}")
    return name


class Bench:
    """One command-bench run: decks share the circuit, only sources and analyses change.

    Runs whose decks differ only in the values of their DC, PWL and SIN
    voltage sources share one ngspice session, and each run sets every such
    source by alter, those of the instance included. Use as a context
    manager, so the sessions are closed.
    """

    def __init__(self, conditions, instance):
        self.conditions = conditions
        self.instance = list(instance.lines)
        self.circuit = instance
        self.count = 0
        self.sessions = {}
        self.paused = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        for session in self.sessions.values():
            session.close()
        self.sessions = {}

    def session(self, name, sources, temp, ic):
        """The session that holds this netlist; it is opened once another one has been closed.

        A bench keeps one ngspice process at a time, so parallel benches
        each take one core. A deck read again draws the same mismatch.
        """
        netlist = self.instance + sources + list(ic)
        key = (temp, tuple(circuit.session_form(line) for line in netlist))
        session = self.sessions.get(key)
        if session is None or not session.open:
            for other in self.sessions.values():
                other.close()
            lines = circuit.preamble(name, self.conditions, temp) + netlist + [".end"]
            session = Session("\n".join(lines) + "\n", f"{name}_session", self.conditions.workdir)
            self.sessions = {key: session}
        return session

    def transient(self, title, sources, stop, vectors, temp=None, ic=(), fine=False, from_zero=False,
                  stop_when=(), pause_at=None):
        """One transient run; fine=True for runs whose switch currents are integrated.

        The run ends early once every condition in stop_when holds (ngspice
        expressions such as "v(g1) > 0.9"). With pause_at, it halts at that
        time, and resume() carries it on to stop.
        """
        self.count += 1
        name = f"{self.count:02d}_{title}"
        session = self.session(name, sources, temp, ic)

        data = self.conditions.workdir / f"{name}.txt"
        data.unlink(missing_ok=True)
        max_step = circuit.MEASURE_STEP if fine else circuit.STEP
        settings = [f"option trtol={circuit.MEASURE_TRTOL if fine else circuit.TRTOL}"]
        settings += [command for line in self.instance + sources for command in circuit.alter(line)]
        conditions = list(stop_when) + ([f"time > {pause_at:.6g}"] if pause_at is not None else [])
        if conditions:
            settings.append("stop " + " ".join(f"when {condition}" for condition in conditions))
        analysis = f"tran 0.2n {stop:.6g} 0 {max_step}{' uic' if from_zero else ''}"
        # The plots of earlier runs go first. A paused run is dropped with them.
        session.run(["delete all", "destroy all", *circuit.commands(analysis, vectors, data.name, settings)], name)
        self.paused = (session, name, vectors) if pause_at is not None else None
        return read_table(data, vectors)

    def resume(self, pause_at=None):
        """Carry the paused run on, to its stop or to the next pause."""
        if self.paused is None:
            raise SimulationError("no paused run to resume")
        session, name, vectors = self.paused
        self.count += 1
        data = self.conditions.workdir / f"{self.count:02d}_{name[3:]}_resumed.txt"
        data.unlink(missing_ok=True)
        commands = ["delete all"]
        if pause_at is not None:
            commands.append(f"stop when time > {pause_at:.6g}")
        commands += ["resume", f"wrdata {data.name} {' '.join(vectors)}"]
        session.run(commands, data.stem)
        self.paused = (session, name, vectors) if pause_at is not None else None
        return read_table(data, vectors)


# ----------------------------------------------------------------------------
# Rectifier in operation
# ----------------------------------------------------------------------------

def secant(function, x0, slope_guess, runs, tolerance):
    """Secant search for a zero, at most 'runs' evaluations; returns every (x, f, result).

    The second point comes from a guessed slope, and the search stops once
    |f| is within tolerance.
    """
    history = []
    value, result = function(x0)
    history.append((x0, value, result))
    if abs(value) <= tolerance:
        return history
    x = x0 - value / slope_guess
    while len(history) < runs:
        value, result = function(x)
        history.append((x, value, result))
        if abs(value) <= tolerance:
            break
        (xa, fa, _), (xb, fb, _) = history[-2], history[-1]
        if fb == fa:
            break
        x = xb - fb * (xb - xa) / (fb - fa)
        x = min(max(x, 0.8 * xb), 1.2 * xb)
    return history


def paper_amplitude(vdd):
    # Paper operating point: 2.40 V peak at 1.6 V and 2.74 V at 1.9 V, 100 uA.
    return 2.40 + (vdd - 1.6) * (0.34 / 0.3)


# The search starts near the amplitudes that it ended on in single rectifier
# and quiescent-current runs at every corner (2.45 V at 1.6 V and 2.79 to
# 2.81 V at 1.9 V with 100 uA, 2.17 V at 1.9 V with no load), with the
# slope seen between its first two points, so it usually stops after its
# first or second run.
def first_amplitude(vdd, loaded):
    if loaded:
        return 2.45 + (vdd - 1.6) * (0.35 / 0.3)
    return vdd + 0.27


def amplitude_slope(loaded):
    return 0.85 if loaded else 0.7


def operating_ic(bench, vdd):
    """Initial state of a run in operation: storage and output charged, both switches open and armed.

    The operating point holds the comparator latches in either state, and a
    switch that starts closed dumps the storage into the AC node at once. A
    latch left set blocks the first closing, and VRECT then starts its
    measured run tens of mV low.
    """
    gates = " ".join(f"{bench.circuit.gate(channel)}={vdd:g}" for channel in (1, 2))
    latches = " ".join(f"{node}=0" for channel in (1, 2) for node in bench.circuit.latches(channel))
    return [f".ic v(vrect)={vdd:g} v(vout)=1.2 {gates} {latches}"]


OPERATING_VECTORS = ["v(ac1)", "v(ac2)", "v(vrect)", "i(vm_in)", "i(vm_sw1)", "i(vm_sw2)", "i(vm_cmp)",
                     "i(vm_bias)", "i(vm_ldo)"]


def operating_sources(amplitude, codes, vref, load):
    sources = circuit.piezo_source(amplitude) + circuit.vref_fixed(vref) + circuit.trim_sources(codes)
    if load:
        sources.append(f"Rload vout 0 {STORE_LOAD_OHMS:g}")
    return sources


def operating_run(bench, amplitude, codes, vdd, vref, load):
    """Operating run at the 5 ns cap; returns the VRECT error that it is heading for."""
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    stop = cycles * PERIOD
    table = bench.transient("operate", operating_sources(amplitude, codes, vref, load), stop, ["v(vrect)"],
                            ic=operating_ic(bench, vdd))
    start, end = measure.window(table["time"], stop, PERIOD, MEASURE_CYCLES)
    projected = measure.projected_level(table["time"], table["v(vrect)"], start, end, SETTLING_TIME)
    return projected - vdd, None


def fine_run(bench, amplitude, codes, vdd, vref, load, held=False, check=True):
    """Run at the 1 ns cap and trtol = 1 whose last FINE_CYCLES cycles are measured.

    With held, the tester's supply holds VRECT at vdd through 1 Ohm. Fails
    when VRECT over the measured cycles is more than 2% off its target,
    unless check is False.
    """
    stop = (FINE_SETTLE_CYCLES + FINE_CYCLES) * PERIOD
    sources = operating_sources(amplitude, codes, vref, load)
    if held:
        sources += circuit.tester_supply(vdd)
    gates = [bench.circuit.gate(channel) for channel in (1, 2)]
    table = bench.transient("held" if held else "measure", sources, stop, OPERATING_VECTORS + gates,
                            ic=operating_ic(bench, vdd), fine=True)
    start, end = measure.window(table["time"], stop, PERIOD, FINE_CYCLES)
    vrect = measure.mean(table["time"], table["v(vrect)"], start, end)
    if check and abs(vrect - vdd) > 0.02 * vdd:
        raise SimulationError(f"VRECT {vrect:.4f} V over the measured cycles, more than 2% off {vdd:g} V")
    return vrect, table, start, end


def fine_run_on_target(bench, amplitude, codes, vdd, vref, load):
    """The fine run, with the amplitude corrected from its own VRECT when that is more than 2% off.

    On some mismatch seeds the operating runs at the 5 ns cap settle a few per
    cent away from the 1 ns run, so the amplitude they found misses in the
    fine run. Each correction takes the fine run's VRECT error over the
    amplitude slope, at most FINE_CORRECTIONS times, and the last run keeps
    the 2% check.
    """
    for correction in range(FINE_CORRECTIONS + 1):
        last = correction == FINE_CORRECTIONS
        vrect, table, start, end = fine_run(bench, amplitude, codes, vdd, vref, load, check=last)
        if abs(vrect - vdd) <= 0.02 * vdd:
            return amplitude, vrect, table, start, end
        amplitude -= (vrect - vdd) / amplitude_slope(load)
        print(f"fine run: VRECT {vrect:.4f} V, amplitude corrected to {amplitude:.4f} V")


def amplitude_search(bench, codes, vdd, vref, load):
    """Source amplitude for the corner's VRECT, then the fine run there for the measurement."""
    first = first_amplitude(vdd, load)

    def vrect_error(amplitude):
        return operating_run(bench, amplitude, codes, vdd, vref, load)

    history = secant(vrect_error, first, amplitude_slope(load), MAX_AMPLITUDE_RUNS, AMPLITUDE_TOLERANCE * vdd)
    amplitude = min(history, key=lambda entry: abs(entry[1]))[0]
    for x, value, _ in history:
        print(f"amplitude {x:.4f} V: VRECT heading for {vdd + value:.4f} V")
    return fine_run_on_target(bench, amplitude, codes, vdd, vref, load)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def untrimmed_trips(bench, channel, codes, centre_mv):
    """Trip points at codes -1 and 0 of one channel, the others as given, both near centre_mv."""
    trips = []
    for code in (-1, 0):
        trial = list(codes)
        trial[channel - 1] = code
        expected = centre_mv + (code + 0.5) * trim.NOMINAL_STEP_MV
        trips.append(trim.trip_near(bench, channel, trial, trim.TRIM_VDD, bench.conditions.vref, trim.TRIM_TEMP,
                                    expected, half_mv=6.0, rate_mv_per_us=trim.RESIDUAL_MV_PER_US))
    return trips


def bench_trim(conditions):
    # The trim and its readings run on the tester deck alone, so every deck of
    # a seed holds the same devices in the same order.
    with Bench(conditions, circuit.tester_instance()) as bench:
        codes = trim.production_trim(bench, conditions.vref)
        for channel in (1, 2):
            residual = trim.trip_near(bench, channel, codes, trim.TRIM_VDD, conditions.vref, trim.TRIM_TEMP, 0.0,
                                      half_mv=6.0, rate_mv_per_us=trim.RESIDUAL_MV_PER_US, above_mv=4.0)
            centre = residual - (codes[channel - 1] + 0.5) * trim.NOMINAL_STEP_MV
            trips = untrimmed_trips(bench, channel, codes, centre)
            untrimmed = 0.5 * sum(trips)
            print(f"comparator {channel}: code {codes[channel - 1]}, trip at codes -1 and 0 "
                  f"{trips[0]:.3f} and {trips[1]:.3f} mV")
            print(f"residual_mv = {residual:.4f}")
            print(f"untrimmed_mv = {untrimmed:.4f}")


def bench_trim_sweep(conditions):
    with Bench(conditions, circuit.tester_instance()) as bench:
        steps, reaches = [], []
        for channel in (1, 2):
            trips = {}
            expected = None
            for code in trim.CODES:
                codes = [0, 0]
                codes[channel - 1] = code
                if expected is None:
                    # first code: a coarse ramp finds the trip, a fine one reads it at the
                    # same rate as every other code
                    centre = (code + 0.5) * trim.NOMINAL_STEP_MV
                    coarse = trim.trip_near(bench, channel, codes, conditions.vdd, conditions.vref,
                                            conditions.temp, centre, half_mv=50.0, rate_mv_per_us=40.0)
                    trips[code] = trim.trip_near(bench, channel, codes, conditions.vdd, conditions.vref,
                                                 conditions.temp, coarse)
                else:
                    trips[code] = trim.trip_near(bench, channel, codes, conditions.vdd, conditions.vref,
                                                 conditions.temp, expected, above_mv=4.0)
                expected = trips[code] + trim.NOMINAL_STEP_MV
            step, reach, monotonic = measure.step_and_range(trips)
            print(f"comparator {channel}: largest step {step:.3f} mV, reach {reach:.2f} mV, "
                  f"monotonic {'yes' if monotonic else 'no'}")
            print("comparator %d trip points (mV, codes -16 to 15): %s"
                  % (channel, " ".join(f"{trips[code]:.2f}" for code in trim.CODES)))
            steps.append(step)
            reaches.append(reach)
        print(f"step_mv = {max(steps):.4f}")
        print(f"range_mv = {min(reaches):.4f}")


# ----------------------------------------------------------------------------
# Injected offset
# ----------------------------------------------------------------------------

INJECTED_TOTAL_MV = {"offset_plus40": 40.0, "offset_minus40": -40.0}
INJECTION_TOLERANCE_MV = 2.0


def untrimmed_offsets(bench):
    """Untrimmed offset of each comparator at 27 C and 1.8 V, as the trim bench reads it.

    A coarse ramp at code 0 finds the trip before the two readings.
    """
    offsets = []
    for channel in (1, 2):
        coarse = trim.trip_near(bench, channel, [0, 0], trim.TRIM_VDD, bench.conditions.vref, trim.TRIM_TEMP,
                                0.5 * trim.NOMINAL_STEP_MV, half_mv=50.0, rate_mv_per_us=40.0)
        trips = untrimmed_trips(bench, channel, [0, 0], coarse - 0.5 * trim.NOMINAL_STEP_MV)
        offsets.append(0.5 * sum(trips))
    return offsets


def inject(bench, millivolts):
    """Set Vm_cmp, which lowers the comparators' VRECT sense and supply by millivolts."""
    bench.instance = [f"Vm_cmp  vrect vcmp  {millivolts * 1e-3:.6g}" if line.lower().startswith("vm_cmp ")
                      else line for line in bench.instance]


def injected_offset(bench, total_mv):
    """Bring the comparator farther out towards total_mv to exactly that offset, and read it back.

    The comparator trips with AC at VCMP plus its own offset, so lowering
    VCMP by x moves the trip point by -x. Both comparators share Vm_cmp, so
    the other one ends nearer zero by the difference of their own offsets,
    and neither passes the range that the trim must cover.
    """
    own = untrimmed_offsets(bench)
    outer = max(own) if total_mv > 0 else min(own)
    injected = outer - total_mv
    inject(bench, injected)
    totals = untrimmed_offsets(bench)
    for channel in (1, 2):
        print(f"comparator {channel}: own untrimmed offset {own[channel - 1]:.3f} mV, "
              f"with {injected:.3f} mV injected {totals[channel - 1]:.3f} mV")
    outer_total = max(totals) if total_mv > 0 else min(totals)
    print(f"injected {injected:.3f} mV for a total offset of {total_mv:+.1f} mV on the outer comparator, "
          f"read back {outer_total:.3f} mV")
    if abs(outer_total - total_mv) > INJECTION_TOLERANCE_MV:
        raise SimulationError(f"total offset {outer_total:.3f} mV after injection, aimed at {total_mv:+.1f} mV")


# ----------------------------------------------------------------------------
# Rectifier and quiescent current
# ----------------------------------------------------------------------------

def rectifier_figures(table, start, end):
    """Efficiency, reverse charge and its pair-averaged check over the measured cycles of a fine run.

    The comparators' bias comes through the reference, which cannot be split
    from it, so the whole reference and clamp current counts as rectifier loss.
    """
    t = table["time"]
    switches = table["i(vm_sw1)"] + table["i(vm_sw2)"]
    delivered = switches - table["i(vm_cmp)"] - table["i(vm_bias)"]
    efficiency = measure.efficiency_pct(t, table["v(ac1)"] - table["v(ac2)"], table["i(vm_in)"],
                                        table["v(vrect)"], delivered, start, end)
    reverse, reverse_averaged = measure.reverse_charge_cross_checked(
        t, [table["i(vm_sw1)"], table["i(vm_sw2)"]], start, end, PAIR_AVERAGE_POINTS)
    return efficiency, reverse, reverse_averaged


def bench_rectifier(conditions):
    total = INJECTED_TOTAL_MV.get(variant())
    with Bench(conditions, circuit.blocks_instance()) as bench:
        if total is not None:
            injected_offset(bench, total)
        codes = trim.production_trim(bench, conditions.vref)
        print(f"stored codes: {codes[0]} and {codes[1]}")

        amplitude, vrect, table, start, end = amplitude_search(bench, codes, conditions.vdd, conditions.vref, True)
        t = table["time"]
        efficiency, reverse, reverse_averaged = rectifier_figures(table, start, end)
        print(f"source amplitude {amplitude:.4f} V, VRECT {vrect:.4f} V over {FINE_CYCLES} measured cycles")
        print(f"reverse charge {reverse:.3f}%, on pair-averaged samples {reverse_averaged:.3f}%")
        print(f"VRECT peak over the operating run: {np.max(table['v(vrect)']):.4f} V")
        comparators = measure.mean(t, table["i(vm_cmp)"], start, end)
        reference = measure.mean(t, table["i(vm_bias)"], start, end)
        print(f"current from VRECT over the measured cycles: comparators {comparators * 1e6:.3f} uA, "
              f"reference {reference * 1e6:.3f} uA")
        closings = {channel: measure.turn_on_counts(t, table[bench.circuit.gate(channel)], 0.5 * conditions.vdd,
                                                     start, PERIOD, FINE_CYCLES) for channel in (1, 2)}
        for channel in (1, 2):
            print(f"comparator {channel}: closings per cycle over the measured cycles: "
                  + " ".join(str(count) for count in closings[channel]))
        if any(count != 1 for channel in (1, 2) for count in closings[channel]):
            raise SimulationError("a switch does not close exactly once a half-cycle over the measured cycles")

        for channel in (1, 2):
            trip = trim.trip_near(bench, channel, codes, conditions.vdd, conditions.vref, conditions.temp, 0.0,
                                  half_mv=10.0, rate_mv_per_us=5.0)
            print(f"comparator {channel}: trip point at stored code {codes[channel - 1]}: {trip:.3f} mV "
                  f"at {conditions.temp:g} C and {conditions.vdd:g} V")
        print(f"eff_pct = {efficiency:.4f}")
        print(f"qrev_pct = {reverse:.4f}")


# The sign-magnitude DAC draws the most at its end codes.
IQ_END_CODES = ([-16, -16], [15, 15])


def quiescent_ua(table, start, end):
    """Mean current from VRECT into the comparators, reference and LDO, by block, in uA."""
    t = table["time"]
    return {name: 1e6 * measure.mean(t, table[f"i(vm_{name})"], start, end) for name in ("cmp", "bias", "ldo")}


def bench_iq(conditions):
    """Quiescent current at the stored codes, and at the end codes with VRECT held.

    At the end codes the trip point moves by up to 45 mV, and with no load
    the switches then pull VRECT far from its level (1.42 V at codes -16 at
    tt and 1.6 V at the stored codes' amplitude). The tester's supply
    therefore holds VRECT there, at the amplitude found for the stored codes.
    """
    vdd = conditions.vdd
    with Bench(conditions, circuit.blocks_instance()) as bench:
        codes = trim.production_trim(bench, conditions.vref)
        print(f"stored codes: {codes[0]} and {codes[1]}")
        amplitude, vrect, table, start, end = amplitude_search(bench, codes, vdd, conditions.vref, False)
        parts = quiescent_ua(table, start, end)
        print(f"source amplitude {amplitude:.4f} V, no load")
        print(f"codes {codes[0]} and {codes[1]}: VRECT {vrect:.4f} V, current from VRECT (uA): comparators "
              f"{parts['cmp']:.3f}, reference {parts['bias']:.3f}, LDO {parts['ldo']:.3f}")
        stored = sum(parts.values())

        totals = []
        for end_codes in IQ_END_CODES:
            vrect, table, start, end = fine_run(bench, amplitude, end_codes, vdd, conditions.vref, False, held=True)
            parts = quiescent_ua(table, start, end)
            totals.append(sum(parts.values()))
            print(f"codes {end_codes[0]} and {end_codes[1]}, VRECT held: VRECT {vrect:.4f} V, current from VRECT "
                  f"(uA): comparators {parts['cmp']:.3f}, reference {parts['bias']:.3f}, LDO {parts['ldo']:.3f}")
        worst = measure.largest(totals)
        print(f"iq_ua = {stored:.4f}")
        print(f"iq_worst_ua = {worst:.4f}")


def loaded_amplitude(bench, conditions, codes):
    """Source amplitude that holds VRECT at the corner's level with the 100 uA load."""
    vdd = conditions.vdd

    def vrect_error(amplitude):
        cycles = SETTLE_CYCLES + MEASURE_CYCLES
        stop = cycles * PERIOD
        sources = circuit.piezo_source(amplitude) + circuit.vref_fixed(conditions.vref)
        sources += circuit.trim_pins_from_vout(codes) + circuit.load_resistor(STORE_LOAD_OHMS)
        table = bench.transient("amplitude", sources, stop, ["v(vrect)"], ic=operating_ic(bench, vdd))
        start, end = measure.window(table["time"], stop, PERIOD, MEASURE_CYCLES)
        projected = measure.projected_level(table["time"], table["v(vrect)"], start, end, SETTLING_TIME)
        return projected - vdd, None

    history = secant(vrect_error, first_amplitude(vdd, True), amplitude_slope(True), MAX_AMPLITUDE_RUNS - 1,
                     AMPLITUDE_TOLERANCE * vdd)
    amplitude = min(history, key=lambda entry: abs(entry[1]))[0]
    for x, error, _ in history:
        print(f"amplitude {x:.4f} V: VRECT heading for {vdd + error:.4f} V")
    return amplitude


def passive_startup(bench, conditions):
    """Start-up with the comparators held passive: VRECT must still reach the power-good release.

    The amplitude is the paper value for 100 uA, because a search would raise
    it to make up for the passive drop.
    """
    amplitude = paper_amplitude(conditions.vdd)
    sources = circuit.piezo_source(amplitude) + circuit.vref_following(conditions.vref)
    sources += circuit.trim_pins_from_vout([0, 0]) + circuit.load_resistor(STORE_LOAD_OHMS)
    table = bench.transient("passive", sources, PASSIVE_STOP, ["v(vrect)", "v(vout)", "v(xmacro.xblocks.pg)"],
                            from_zero=True)
    t, vrect, pg = table["time"], table["v(vrect)"], table["v(xmacro.xblocks.pg)"]
    print(f"source amplitude {amplitude:.4f} V, VRECT highest {np.max(vrect):.4f} V, "
          f"power-good release expected at {POWER_GOOD_RISE:.3f} V")
    # PG sits within a few mV of VSS until the reference runs, so it counts as
    # asserted only above half of VRECT and above the 0.6 V logic threshold.
    asserted = np.minimum(pg - 0.5 * vrect, pg - 0.6)
    rises = measure.crossings(t, asserted, 0.0, +1)
    if rises.size == 0:
        raise SimulationError("power-good never asserted with the comparators passive")
    print(f"power-good asserted at {rises[0] * 1e6:.2f} us with VRECT {np.interp(rises[0], t, vrect):.4f} V")


# VRECT and VOUT are within 0.1 mV of their 250 us values by 150 us at every
# corner, and the last 10 cycles are measured. The start-up pauses every
# 10 us from 50 us on and ends at the first pause where VOUT and VRECT have
# settled and each switch has closed once a half-cycle over those cycles.
CHAIN_STOP = 150e-6
CHAIN_FIRST_CHECK = 50e-6
CHECK_EVERY = 10e-6
VOUT_SETTLED_MV = 0.1
VRECT_SETTLED_MV = 1.0
LOAD_DROP_AT = 200e-6
LOAD_DROP_STOP = 250e-6


def checks(first, stop):
    """Pause times from first on, every CHECK_EVERY, before stop."""
    count = int(round((stop - first) / CHECK_EVERY))
    return [first + k * CHECK_EVERY for k in range(count) if first + k * CHECK_EVERY < stop - 1e-12]


def staged(bench, title, sources, stop, vectors, first, settled):
    """A start-up from zero that ends at the first pause where settled(table, time) holds, else at stop."""
    pauses = checks(first, stop)
    table = bench.transient(title, sources, stop, vectors, from_zero=True,
                            pause_at=pauses[0] if pauses else None)
    for index, pause in enumerate(pauses):
        if settled(table, pause):
            print(f"{title} settled by {pause * 1e6:.1f} us")
            return table, pause
        following = pauses[index + 1] if index + 1 < len(pauses) else None
        table = bench.resume(following)
    return table, stop


def chain_settled(bench, vdd):
    def settled(table, end):
        t = table["time"]
        start = end - MEASURE_CYCLES * PERIOD
        try:
            measure.settling_time(t, table["v(vout)"], 1.2, 0.03)
            peak_before = t[np.argmax(table["v(vrect)"])] < start
            vout_drift = measure.drift(t, table["v(vout)"], start, end)
            vrect_drift = measure.drift(t, table["v(vrect)"], start, end)
        except measure.MeasurementError:
            return False
        gates = [bench.circuit.gate(channel) for channel in (1, 2)]
        once = all(count == 1 for gate in gates
                   for count in measure.turn_on_counts(t, table[gate], 0.5 * vdd, start, PERIOD, MEASURE_CYCLES))
        return (peak_before and once and abs(vout_drift) <= VOUT_SETTLED_MV * 1e-3
                and abs(vrect_drift) <= VRECT_SETTLED_MV * 1e-3)
    return settled


def bench_chain(conditions):
    name = variant()
    with Bench(conditions, circuit.top_instance()) as bench:
        if name == "passive":
            passive_startup(bench, conditions)
            return
        codes = [0, 0] if name == "trim_low" else trim.production_trim(bench, conditions.vref)
        print(f"stored codes: {codes[0]} and {codes[1]}")
        vdd = conditions.vdd
        amplitude = loaded_amplitude(bench, conditions, codes)

        drop_at = LOAD_DROP_AT if name == "load_drop" else None
        sources = circuit.piezo_source(amplitude)
        sources += circuit.vref_following(conditions.vref, delay=50e-6 if name == "vref_late" else 0.0)
        sources += circuit.trim_pins_from_vout(codes) + circuit.load_resistor(STORE_LOAD_OHMS, drop_at)
        gates = [bench.circuit.gate(channel) for channel in (1, 2)]
        vectors = ["v(vrect)", "v(vout)", *gates]
        if drop_at is not None:
            table = bench.transient("startup", sources, LOAD_DROP_STOP, vectors, from_zero=True)
            t = table["time"]
            peak = float(np.max(table["v(vrect)"][t >= drop_at]))
            print(f"VRECT peak after the load opens: {peak:.4f} V (absolute maximum {ABSOLUTE_MAXIMUM} V)")
            if peak > ABSOLUTE_MAXIMUM:
                raise SimulationError(f"VRECT reaches {peak:.4f} V after the load opens")
            return

        table, stop = staged(bench, "startup", sources, CHAIN_STOP, vectors, CHAIN_FIRST_CHECK,
                             chain_settled(bench, vdd))
        t = table["time"]
        start, end = measure.window(t, stop, PERIOD, MEASURE_CYCLES)
        vout = measure.mean(t, table["v(vout)"], start, end)
        vrect = measure.mean(t, table["v(vrect)"], start, end)
        print(f"source amplitude {amplitude:.4f} V, VRECT at {stop * 1e6:.0f} us {vrect:.4f} V")
        counts = {channel: measure.turn_on_counts(t, table[gates[channel - 1]], 0.5 * vdd, start, PERIOD,
                                                   MEASURE_CYCLES) for channel in (1, 2)}
        for channel in (1, 2):
            print(f"comparator {channel}: turn-on edges per cycle over the last {MEASURE_CYCLES} cycles: "
                  + " ".join(str(count) for count in counts[channel]))
        inside = t <= end
        tstart = measure.settling_time(t[inside], table["v(vout)"][inside], 1.2, 0.03)
        peak = float(np.max(table["v(vrect)"][inside]))
        print(f"VRECT peak over the start-up: {peak:.4f} V at {t[np.argmax(table['v(vrect)'])] * 1e6:.2f} us")

        failures = []
        if abs(vrect - vdd) > 0.02 * vdd:
            failures.append(f"VRECT ends at {vrect:.4f} V, more than 2% off {vdd:g} V")
        for channel in (1, 2):
            if any(count != 1 for count in counts[channel]):
                failures.append(f"comparator {channel} does not switch once per half-cycle")
        print(f"vout_v = {vout:.5f}")
        print(f"tstart_us = {tstart * 1e6:.3f}")
        print(f"vrect_peak_v = {peak:.4f}")
        if failures:
            raise SimulationError("; ".join(failures))


UNLOADED_STOP = 60e-6
UNLOADED_FIRST_CHECK = 30e-6
SETTLED_MV = 5.0
# A pause before the last one ends the run only on a tighter drift.
EARLY_SETTLED_MV = 1.0


def unloaded_settled(table, end):
    t = table["time"]
    try:
        measure.settled_peak(t, table["v(vrect)"], end - MEASURE_CYCLES * PERIOD, end, EARLY_SETTLED_MV * 1e-3)
    except measure.MeasurementError:
        return False
    return True


def bench_unloaded(conditions):
    """Start-up from empty storage with no load, at the amplitude found for 100 uA."""
    with Bench(conditions, circuit.top_instance()) as bench:
        codes = trim.production_trim(bench, conditions.vref)
        print(f"stored codes: {codes[0]} and {codes[1]}")
        amplitude = loaded_amplitude(bench, conditions, codes)

        sources = circuit.piezo_source(amplitude) + circuit.vref_following(conditions.vref)
        sources += circuit.trim_pins_from_vout(codes)
        table, stop = staged(bench, "unloaded", sources, UNLOADED_STOP, ["v(vrect)"], UNLOADED_FIRST_CHECK,
                             unloaded_settled)
        t, vrect = table["time"], table["v(vrect)"]
        start, end = measure.window(t, stop, PERIOD, MEASURE_CYCLES)
        inside = t <= end
        print(f"source amplitude {amplitude:.4f} V, no load")
        print(f"VRECT highest {np.max(vrect[inside]):.4f} V at {t[np.argmax(vrect)] * 1e6:.2f} us, mean over the "
              f"last {MEASURE_CYCLES} cycles to {stop * 1e6:.0f} us {measure.mean(t, vrect, start, end):.4f} V")
        peak, _ = measure.settled_peak(t[inside], vrect[inside], start, end, SETTLED_MV * 1e-3)
        print(f"vrect_peak_v = {peak:.4f}")


# ----------------------------------------------------------------------------
# Loss model against the transistors
# ----------------------------------------------------------------------------

# The closed switches carry a steady loop current, first through P1 and N2,
# then through P2 and N1, with VRECT held by the tester. 200 uA is about the
# RMS current of a half-cycle at 100 uA of load. The loop starts after 30 us,
# because the LDO starts from VOUT = 1.2 V with its inner nodes off their
# level and its current settles within 0.1% only by then (tt, 1.6 V).
LOOP_CURRENT = 200e-6
LOOP_SETTLE = 30e-6
LOOP_POINTS = [(0, 0), (LOOP_SETTLE, 0), (LOOP_SETTLE + 0.05e-6, 1), (LOOP_SETTLE + 2.05e-6, 1),
               (LOOP_SETTLE + 2.25e-6, -1), (LOOP_SETTLE + 4.25e-6, -1)]
LOOP_WINDOWS = ((LOOP_SETTLE + 1.05e-6, LOOP_SETTLE + 2.05e-6), (LOOP_SETTLE + 3.25e-6, LOOP_SETTLE + 4.25e-6))
LOOP_VECTORS = ["v(ac1)", "v(ac2)", "v(vrect)", "i(vm_sw1)", "i(vm_sw2)", "i(vm_cmp)", "i(vm_bias)", "i(vm_ldo)"]

# The delay run holds AC 150 mV above VRECT for 7 us, as the comparator-delay
# testbench does, because the trim DAC's unit current settles for 3 to 5 us
# after AC first rises. Its slow trip read holds as long.
DELAY_HOLD_US = 7.0
DELAY_LOW_MV = -60.0
DELAY_WINDOW_MV = 6.0
DELAY_SLOW_MV_PER_US = 8.0
# The slow trip is looked for this delay's worth of fast ramp above the opening.
DELAY_GUESS = 15e-9

# Gate charge is the comparator supply charge over the turn-off edge above
# the level just before it.
EDGE_BEFORE = 20e-9
EDGE_AFTER = 80e-9
EDGE_BASELINE = 100e-9


def loop_sources(codes, vdd, vref, load):
    pwl = " ".join(f"{time:.6g} {LOOP_CURRENT * level:.6g}" for time, level in LOOP_POINTS)
    sources = circuit.tester_supply(vdd) + circuit.vref_fixed(vref) + circuit.trim_sources(codes)
    if load:
        sources += circuit.load_resistor(STORE_LOAD_OHMS)
    return sources + [f"Iloop ac2 ac1 PWL({pwl})"]


def switch_figures(table, gates, vdd, loop_current, windows=LOOP_WINDOWS):
    """Switch and pair resistances and block supply currents from the loop run.

    In the first window the loop current enters AC1 through the source and
    leaves AC2, so P1 and N2 conduct. Ron,p is the drop from AC to VRECT over
    the switch's own metered current, and Ron,n the drop from VSS to the other
    AC node over the loop current. Currents are means over both windows.
    """
    t = table["time"]
    ron_p, ron_n = [], []
    for channel, (start, end) in zip((1, 2), windows):
        node, other = f"v(ac{channel})", f"v(ac{3 - channel})"
        gate = table[gates[channel - 1]][(t >= start) & (t <= end)]
        if gate.size == 0 or np.max(gate) > 0.5 * vdd:
            raise SimulationError(f"switch {channel} is not closed throughout its loop window")
        switch = measure.mean(t, table[f"i(vm_sw{channel})"], start, end)
        if switch <= 0.5 * loop_current:
            raise SimulationError(f"switch {channel} carries {switch * 1e6:.1f} uA of the "
                                  f"{loop_current * 1e6:.0f} uA loop current")
        ron_p.append(measure.mean(t, table[node] - table["v(vrect)"], start, end) / switch)
        ron_n.append(-measure.mean(t, table[other], start, end) / loop_current)
    if min(ron_p + ron_n) <= 0:
        raise SimulationError("a switch drop has the wrong sign")

    def both(vector):
        return 0.5 * sum(measure.mean(t, table[vector], start, end) for start, end in windows)
    return {"ron_p": ron_p, "ron_n": ron_n, "comparators": both("i(vm_cmp)"),
            "reference": both("i(vm_bias)"), "ldo": both("i(vm_ldo)")}


def ramp_crossing(points, level, after):
    """First time after 'after' at which a PWL setting falls through level."""
    times = np.array([point[0] for point in points])
    volts = np.array([point[1] for point in points])
    falls = measure.crossings(times, volts, level, -1)
    falls = falls[falls > after]
    if falls.size == 0:
        raise measure.MeasurementError(f"the setting never falls through {level:.4f} V")
    return float(falls[0])


def gate_opening(t, gate, level, after):
    """First rise of the gate through level after 'after', once it has been below level after 'after'."""
    rises = measure.crossings(t, gate, level, +1)
    t, gate = np.asarray(t, dtype=float), np.asarray(gate, dtype=float)
    low = np.nonzero((t >= after) & (gate < level))[0]
    if low.size == 0:
        raise measure.MeasurementError("switch never turned on")
    rises = rises[rises > t[low[0]]]
    if rises.size == 0:
        raise measure.MeasurementError("switch never turned off")
    return float(rises[0])


def edge_charge(t, current, edge, before=EDGE_BEFORE, after=EDGE_AFTER, baseline=EDGE_BASELINE):
    """Charge of current over [edge - before, edge + after] above its mean over the baseline before that."""
    start = edge - before
    level = measure.mean(t, current, start - baseline, start)
    return measure.integrate(t, current, start, edge + after) - level * (before + after)


def delay_run(bench, channel, codes, conditions, rate_mv_per_us):
    """Turn-off delay and gate charge of one comparator under a straight fall at rate_mv_per_us.

    The delay runs from the time the setting passes the slow trip point to
    the gate's rise through half of VRECT. The slow trip is read from a
    window placed by the opening of the fast run, with the same hold.
    """
    vdd, vref, temp = conditions.vdd, conditions.vref, conditions.temp
    points, hold_end, _, ramp_end = trim.ramp_points(vdd, trim.TURN_ON_MV, DELAY_LOW_MV, rate_mv_per_us,
                                                     DELAY_HOLD_US)
    gate = bench.circuit.gate(channel)
    table = bench.transient(f"delay{channel}", trim.tester_sources(bench, channel, codes, points, vdd, vref),
                            ramp_end, [gate, "i(vm_cmp)"], temp=temp, fine=True)
    t = table["time"]
    opening = gate_opening(t, table[gate], 0.5 * vdd, hold_end - 0.1e-6)
    fast_mv = 1e3 * (np.interp(opening, [point[0] for point in points], [point[1] for point in points]) - vdd)
    expected = fast_mv + rate_mv_per_us * DELAY_GUESS * 1e6
    trip = trim.trip_near(bench, channel, codes, vdd, vref, temp, expected, half_mv=DELAY_WINDOW_MV,
                          rate_mv_per_us=DELAY_SLOW_MV_PER_US, hold_us=DELAY_HOLD_US)
    crossing = ramp_crossing(points, vdd + trip * 1e-3, hold_end)
    charge = edge_charge(t, table["i(vm_cmp)"], opening)
    return opening - crossing, trip, charge


def model_parameters(figures, trips_mv, delays, charges, conditions):
    return model.Parameters(
        ron_p=float(np.mean(figures["ron_p"])),
        ron_n=float(np.mean(figures["ron_n"])),
        source_resistance=circuit.SOURCE_OHMS,
        frequency=circuit.FREQUENCY,
        offset=1e-3 * float(np.mean(trips_mv)),
        delay=float(np.mean(delays)),
        bias_current=0.5 * figures["comparators"],
        reference_current=figures["reference"],
        gate_charge=float(np.mean(charges)),
        vrect=conditions.vdd,
        load_current=figures["ldo"],
    )


def transistor_figures(bench, codes, vdd, vref, loaded):
    """Efficiency and reverse charge of the rectifier in operation, as the rectifier testbench takes them."""
    amplitude, vrect, table, start, end = amplitude_search(bench, codes, vdd, vref, loaded)
    t = table["time"]
    efficiency, reverse, _ = rectifier_figures(table, start, end)
    currents = {name: measure.mean(t, table[f"i(vm_{name})"], start, end) for name in ("cmp", "bias", "ldo")}
    print(f"transistors: source amplitude {amplitude:.4f} V, VRECT {vrect:.4f} V, efficiency {efficiency:.3f}%, "
          f"reverse charge {reverse:.3f}%")
    print(f"transistors: current from VRECT over the measured cycles: comparators {currents['cmp'] * 1e6:.3f} uA, "
          f"reference {currents['bias'] * 1e6:.3f} uA, LDO {currents['ldo'] * 1e6:.3f} uA")
    return {"amplitude": amplitude, "vrect": vrect, "efficiency_pct": efficiency, "reverse_charge_pct": reverse}


# Variants of the model testbench for the sweeps: load in place of 12 kOhm,
# and offset added to both comparators' trimmed trip points
MODEL_LOADS = {"model_load10": 120e3}
MODEL_OFFSETS_MV = {"model_offset_plus10": 10.0, "model_offset_minus10": -10.0}


def bench_model(conditions):
    """Model parameters from block runs, the model, then the transistor rectifier at the same point.

    The parameters and both results go to model.json in the run folder, for
    the model sweeps.
    """
    name = variant()
    vdd, vref = conditions.vdd, conditions.vref
    with Bench(conditions, circuit.blocks_instance()) as bench:
        codes = trim.production_trim(bench, vref)
        print(f"stored codes: {codes[0]} and {codes[1]}")
        shift = MODEL_OFFSETS_MV.get(name, 0.0)
        if shift:
            inject(bench, -shift)
        # A lighter load sits in the instance, so the operating runs take no load of their own.
        loaded = name not in MODEL_LOADS
        if not loaded:
            bench.instance.append(f"Rlight vout 0 {MODEL_LOADS[name]:g}")
        trips = [trim.trip_near(bench, channel, codes, vdd, vref, conditions.temp, shift, half_mv=10.0,
                                rate_mv_per_us=5.0) for channel in (1, 2)]

        gates = [bench.circuit.gate(channel) for channel in (1, 2)]
        table = bench.transient("loop", loop_sources(codes, vdd, vref, loaded), LOOP_POINTS[-1][0],
                                LOOP_VECTORS + gates, ic=operating_ic(bench, vdd))
        figures = switch_figures(table, gates, vdd, LOOP_CURRENT)

        # The sensed ramp at turn-off comes from the model at zero delay.
        draft = model_parameters(figures, trips, [0.0, 0.0], [0.0, 0.0], conditions)
        point = model.operating_point(draft)
        rate = draft.ron_p * point.turn_off_slope * 1e-3
        runs = [delay_run(bench, channel, codes, conditions, rate) for channel in (1, 2)]
        delays = [run[0] for run in runs]
        charges = [run[2] for run in runs]

        params = model_parameters(figures, trips, delays, charges, conditions)
        point = model.operating_point(params)
        print(f"sensed ramp at turn-off {rate * 1e-3:.4f} mV/ns")
        for channel in (1, 2):
            delay, slow_trip, charge = runs[channel - 1]
            print(f"comparator {channel}: trip point {trips[channel - 1]:.3f} mV, Ron,p "
                  f"{figures['ron_p'][channel - 1]:.2f} Ohm, Ron,n {figures['ron_n'][channel - 1]:.2f} Ohm, "
                  f"delay {delay * 1e9:.2f} ns from a slow trip of {slow_trip:.3f} mV, gate charge "
                  f"{charge * 1e12:.4f} pC")
        print(f"current from VRECT with the switches closed: comparators {figures['comparators'] * 1e6:.3f} uA, "
              f"reference {figures['reference'] * 1e6:.3f} uA, LDO {figures['ldo'] * 1e6:.3f} uA")
        print(f"model: source amplitude {point.amplitude:.4f} V, efficiency {point.efficiency_pct:.3f}%, "
              f"reverse charge {point.reverse_charge_pct:.3f}%, conduction angle {point.conduction_angle_deg:.1f} deg")

        transistors = transistor_figures(bench, codes, vdd, vref, loaded)
        record = {"corner": conditions.corner, "variant": name, "codes": codes,
                  "parameters": params.as_mapping(),
                  "model": {"amplitude": point.amplitude, "efficiency_pct": point.efficiency_pct,
                            "reverse_charge_pct": point.reverse_charge_pct},
                  "transistors": transistors}
        (conditions.workdir / "model.json").write_text(json.dumps(record, indent=2) + "\n")

        print(f"model_eff_pct = {point.efficiency_pct:.4f}")
        print(f"model_qrev_pct = {point.reverse_charge_pct:.4f}")
        print(f"delay_ns = {max(delays) * 1e9:.4f}")
        print(f"comparators_ua = {figures['comparators'] * 1e6:.4f}")
        print(f"eff_pct = {transistors['efficiency_pct']:.4f}")
        print(f"qrev_pct = {transistors['reverse_charge_pct']:.4f}")
        print(f"error_pts = {abs(point.efficiency_pct - transistors['efficiency_pct']):.4f}")


BENCHES = {
    "trim": bench_trim,
    "trim_sweep": bench_trim_sweep,
    "rectifier": bench_rectifier,
    "iq": bench_iq,
    "chain": bench_chain,
    "unloaded": bench_unloaded,
    "model": bench_model,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horvel.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        conditions = Conditions.from_environment()
        print(f"bench {args.bench} at {conditions.corner}, VRECT {conditions.vdd:g} V, "
              f"{conditions.temp:g} C, seed {conditions.seed or 'none'}, variant: {VARIANTS[variant()]}")
        BENCHES[args.bench](conditions)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        print(f"run time: {time.monotonic() - started:.1f} s")
        return 1
    print(f"run time: {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
