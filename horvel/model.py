# ============================================================================
# model.py          Loss model of the active full-wave rectifier
# ============================================================================

"""The source is A sin(wt) behind Rs. In each half-cycle one PMOS switch
(Ron,p) ties the rising AC node to VRECT and one NMOS of the cross-coupled
pair (Ron,n) ties the other node to ground, so the loop current is

    i(phi) = (A sin(phi) - VRECT) / R,    R = Rs + Ron,p + Ron,n,   phi = wt

while the switch is closed. The switch closes where A sin(phi) = VRECT and
opens t_d after the comparator trips on the falling side. The trip point Vos
is the value of AC - VRECT = i Ron,p at which the comparator turns the switch
off, so a positive Vos opens the switch early and a negative one late. Both
half-cycles are alike, and every figure is per source cycle.

Efficiency is taken at the AC pins, as in the transistor testbench, where
v_AC = VRECT + (Ron,p + Ron,n) i during conduction. Charge that flows back
from VRECT through a late switch returns its energy to the source through
those pins, so it costs the pin efficiency only the extra conduction loss.
The energy VRECT Qrev f that it takes from the storage is given apart.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, fields, replace

import numpy as np


class ModelError(ValueError):
    pass


class AmplitudeLow(ModelError):
    """The switch cannot hold at this amplitude, so a larger one may work."""


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Accepted ranges, SI units
RANGES = {
    "ron_p":             (0.0,    10e3),     # PMOS switch on-resistance, Ohm
    "ron_n":             (0.0,    10e3),     # NMOS pair on-resistance, Ohm
    "source_resistance": (1.0,    1e6),      # Rs, Ohm
    "frequency":         (1e3,    1e9),      # f, Hz
    "offset":            (-0.5,   0.5),      # Vos, trip point AC - VRECT, V
    "delay":             (0.0,    1e-6),     # t_d, turn-off delay, s
    "bias_current":      (0.0,    1e-3),     # I_bias per comparator, A
    "reference_current": (0.0,    1e-3),     # I_ref, reference and clamp, A
    "gate_charge":       (0.0,    1e-9),     # Q_g per switch and cycle, C
    "vrect":             (0.01,   5.0),      # VRECT, V
    "load_current":      (0.0,    0.1),      # I_load delivered, A
}


@dataclass(frozen=True)
class Parameters:
    """Rectifier parameters at one corner and supply.

    bias_current is the supply current of one comparator, and gate_charge
    the charge that one switch driver takes from VRECT each cycle (C_g VRECT
    for a gate swung rail to rail). reference_current is what the reference
    and the clamp draw from VRECT. It counts as rectifier loss, because the
    comparators' bias comes through the reference. load_current excludes all
    three.
    """

    ron_p: float = None
    ron_n: float = None
    source_resistance: float = None
    frequency: float = None
    offset: float = None
    delay: float = None
    bias_current: float = None
    reference_current: float = None
    gate_charge: float = None
    vrect: float = None
    load_current: float = None

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if value is None:
                raise ValueError(f"parameter {field.name} is missing")
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ValueError(f"parameter {field.name} is not a number: {value!r}")
            value = float(value)
            if not math.isfinite(value):
                raise ValueError(f"parameter {field.name} is not finite: {value}")
            low, high = RANGES[field.name]
            if not low <= value <= high:
                raise ValueError(f"parameter {field.name} = {value:g} outside {low:g} to {high:g}")
            object.__setattr__(self, field.name, value)

        if self.delay * self.frequency >= 0.25:
            raise ValueError(f"delay {self.delay:g} s is a quarter period or more")
        if self.ron_p == 0.0 and self.offset != 0.0:
            raise ValueError("an offset needs a switch resistance to be sensed across")

    @classmethod
    def from_mapping(cls, values):
        unknown = set(values) - {field.name for field in fields(cls)}
        if unknown:
            raise ValueError(f"unknown parameters: {', '.join(sorted(unknown))}")
        return cls(**values)

    def as_mapping(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}

    @property
    def resistance(self):
        """R = Rs + Ron,p + Ron,n, the loop resistance while a switch conducts."""
        return self.source_resistance + self.ron_p + self.ron_n

    @property
    def omega(self):
        return 2 * math.pi * self.frequency

    @property
    def drawn_current(self):
        """Net switch current that holds VRECT: I_load + 2 I_bias + I_ref + 2 Q_g f."""
        return (self.load_current + 2 * self.bias_current + self.reference_current
                + 2 * self.gate_charge * self.frequency)


# ----------------------------------------------------------------------------
# Conduction window
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    """Phases in one half-cycle, in radians from the source zero crossing."""

    on: float       # A sin(on) = VRECT, switch closes
    zero: float     # pi - on, current crosses zero
    trip: float     # i Ron,p = Vos on the falling side
    off: float      # trip + w t_d, switch opens


def window(params, amplitude):
    """Closing, zero-current, trip and opening phases for amplitude A.

    on   = asin(VRECT / A)
    trip = pi - asin((VRECT + R Vos / Ron,p) / A)
    off  = trip + w t_d
    """
    amplitude = float(amplitude)
    if not math.isfinite(amplitude):
        raise ModelError(f"amplitude {amplitude} is not finite")
    if amplitude <= params.vrect:
        raise AmplitudeLow(f"amplitude {amplitude:g} V does not exceed VRECT {params.vrect:g} V")

    on = math.asin(params.vrect / amplitude)
    zero = math.pi - on

    trip_current = params.offset / params.ron_p if params.ron_p > 0 else 0.0
    trip_level = (params.vrect + params.resistance * trip_current) / amplitude
    if trip_level >= 1.0:
        raise AmplitudeLow(f"trip point {params.offset * 1e3:g} mV lies above the peak sensed voltage")
    if trip_level <= -1.0:
        raise AmplitudeLow(f"trip point {params.offset * 1e3:g} mV is never reached in the half-cycle")
    trip = math.pi - math.asin(trip_level)

    off = trip + params.omega * params.delay
    if off >= math.pi:
        raise ModelError("the switch opens after the half-cycle ends")
    return Window(on, zero, trip, off)


def current(params, amplitude, t):
    """Source current at times t over whole cycles, positive into AC1.

    i = (A sin(phi) - VRECT) / R while a switch is closed, else 0; the
    second half-cycle mirrors the first with the sign reversed.
    """
    edges = window(params, amplitude)
    phase = np.mod(params.omega * np.asarray(t, dtype=float), 2 * math.pi)
    half = np.mod(phase, math.pi)
    sign = np.where(phase < math.pi, 1.0, -1.0)
    closed = (half >= edges.on) & (half <= edges.off)
    return sign * np.where(closed, (amplitude * np.sin(half) - params.vrect) / params.resistance, 0.0)


def peak_current(params, amplitude):
    """i_peak = (A - VRECT) / R."""
    return (amplitude - params.vrect) / params.resistance


def turn_off_slope(params, amplitude):
    """|di/dt| at the current zero = A w cos(on) / R."""
    edges = window(params, amplitude)
    return amplitude * params.omega * math.cos(edges.on) / params.resistance


def turn_off_shift(params, amplitude):
    """Time from the current zero to the switch opening, late if positive.

    About t_d - Vos / (Ron,p |di/dt|) for a small window.
    """
    edges = window(params, amplitude)
    return (edges.off - edges.zero) / params.omega


# ----------------------------------------------------------------------------
# Charges and conduction loss
# ----------------------------------------------------------------------------

def _charge(params, amplitude, start, stop):
    """Integral of i dt over phases start to stop.

    Q = [-A cos(phi) - VRECT phi] / (w R)
    """
    def primitive(phi):
        return -amplitude * math.cos(phi) - params.vrect * phi
    return (primitive(stop) - primitive(start)) / (params.omega * params.resistance)


def _square(params, amplitude, start, stop):
    """Integral of i^2 dt over phases start to stop.

    [A^2 (phi/2 - sin(2 phi)/4) + 2 A VRECT cos(phi) + VRECT^2 phi] / (w R^2)
    """
    a, v = amplitude, params.vrect

    def primitive(phi):
        return a * a * (phi / 2 - math.sin(2 * phi) / 4) + 2 * a * v * math.cos(phi) + v * v * phi
    return (primitive(stop) - primitive(start)) / (params.omega * params.resistance ** 2)


def charges(params, amplitude):
    """Forward and reverse switch charge per cycle, both positive, in C."""
    edges = window(params, amplitude)
    forward = _charge(params, amplitude, edges.on, min(edges.off, edges.zero))
    reverse = -_charge(params, amplitude, edges.zero, edges.off) if edges.off > edges.zero else 0.0
    return 2 * forward, 2 * reverse


def reverse_charge_pct(params, amplitude):
    """Qrev / Qfwd in percent, the charge that a late switch returns."""
    forward, reverse = charges(params, amplitude)
    return 100.0 * reverse / forward


def square_charge(params, amplitude):
    """Integral of i^2 dt over one cycle, forward and reverse, in A^2 s."""
    edges = window(params, amplitude)
    return 2 * _square(params, amplitude, edges.on, edges.off)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Losses:
    """Power terms in W. input = delivered + conduction + bias + reference + gate."""

    delivered: float    # VRECT I_load
    conduction: float   # (Ron,p + Ron,n) I_rms^2
    bias: float         # 2 I_bias VRECT
    reference: float    # I_ref VRECT
    gate: float         # 2 Q_g VRECT f
    reverse: float      # VRECT Qrev f, returned to the source, not in input
    input: float        # f times the integral of v_AC i over a cycle


def input_power(params, amplitude):
    """P_in = f [VRECT (Qfwd - Qrev) + (Ron,p + Ron,n) integral of i^2 dt]."""
    forward, reverse = charges(params, amplitude)
    switches = params.ron_p + params.ron_n
    return params.frequency * (params.vrect * (forward - reverse) + switches * square_charge(params, amplitude))


def losses(params, amplitude):
    _, reverse = charges(params, amplitude)
    f, v = params.frequency, params.vrect
    return Losses(
        delivered=v * params.load_current,
        conduction=f * (params.ron_p + params.ron_n) * square_charge(params, amplitude),
        bias=2 * params.bias_current * v,
        reference=params.reference_current * v,
        gate=2 * params.gate_charge * v * f,
        reverse=v * reverse * f,
        input=input_power(params, amplitude),
    )


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def _surplus(params, amplitude):
    """f (Qfwd - Qrev) - (I_load + 2 I_bias + I_ref + 2 Q_g f)."""
    forward, reverse = charges(params, amplitude)
    return (forward - reverse) * params.frequency - params.drawn_current


def amplitude_for(params, tolerance=1e-9, span=10.0):
    """Source amplitude A that holds VRECT at the drawn current.

    Solves f (Qfwd - Qrev) = I_load + 2 I_bias + I_ref + 2 Q_g f by bisection. Below
    the lowest amplitude whose trip point is reached the switch never holds,
    so that range counts as too low.
    """
    def surplus(amplitude):
        try:
            return _surplus(params, amplitude)
        except AmplitudeLow:
            return -params.drawn_current - 1.0

    low = params.vrect * (1 + 1e-12)
    step = 0.05 * params.vrect
    high = low + step
    while surplus(high) < 0:
        low = high
        high += step
        if high > params.vrect + span:
            raise ModelError(f"no amplitude up to {high:g} V holds VRECT {params.vrect:g} V")

    while high - low > tolerance * high:
        middle = 0.5 * (low + high)
        if surplus(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@dataclass(frozen=True)
class OperatingPoint:
    amplitude: float            # V
    efficiency_pct: float
    reverse_charge_pct: float
    forward_charge: float       # C per cycle
    reverse_charge: float       # C per cycle
    peak_current: float         # A
    conduction_angle_deg: float
    turn_off_slope: float       # A/s at the current zero
    turn_off_shift: float       # s, late if positive
    losses: Losses


def operating_point(params):
    amplitude = amplitude_for(params)
    edges = window(params, amplitude)
    forward, reverse = charges(params, amplitude)
    power = losses(params, amplitude)
    return OperatingPoint(
        amplitude=amplitude,
        efficiency_pct=100.0 * power.delivered / power.input,
        reverse_charge_pct=100.0 * reverse / forward,
        forward_charge=forward,
        reverse_charge=reverse,
        peak_current=peak_current(params, amplitude),
        conduction_angle_deg=math.degrees(edges.off - edges.on),
        turn_off_slope=turn_off_slope(params, amplitude),
        turn_off_shift=turn_off_shift(params, amplitude),
        losses=power,
    )


def efficiency_pct(params):
    """delivered / input in percent at the amplitude that holds VRECT."""
    return operating_point(params).efficiency_pct


def reverse_pct(params):
    """Qrev / Qfwd in percent at the amplitude that holds VRECT."""
    return operating_point(params).reverse_charge_pct


def delay_for_reverse_pct(params, target_pct, tolerance=1e-12):
    """Turn-off delay at which the reverse charge reaches target_pct.

    The amplitude is solved again at each delay, because the returned
    charge must be made up by the source.
    """
    def pct(delay):
        return operating_point(replace(params, delay=delay)).reverse_charge_pct

    low, high = 0.0, 0.01 / params.frequency
    if pct(low) >= target_pct:
        raise ModelError(f"reverse charge is {pct(low):.3g}% at zero delay, above {target_pct:g}%")
    while pct(high) < target_pct:
        low, high = high, 2 * high
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if pct(middle) < target_pct:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)



# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

# Swept parameter, its values and the unit factor of the printed column
SWEEPS = {
    "load": ("load_current", [k * 10e-6 for k in range(1, 11)], 1e6, "uA"),
    "vrect": ("vrect", [1.6 + k * 0.05 for k in range(7)], 1.0, "V"),
    "offset": ("offset", [k * 2.5e-3 for k in range(-4, 5)], 1e3, "mV"),
    "delay": ("delay", [k * 5e-9 for k in range(7)], 1e9, "ns"),
}


def sweep(params, name):
    """(value, operating point) over one swept parameter, the others held."""
    field, values, _, _ = SWEEPS[name]
    return [(value, operating_point(replace(params, **{field: value}))) for value in values]


def read_record(path):
    """Parameters and the whole record from a model.json that the model testbench wrote."""
    with open(path) as handle:
        record = json.load(handle)
    return Parameters.from_mapping(record["parameters"]), record


def against(params, other, name):
    """Operating point of params with the swept parameter taken from another record's parameters."""
    field = SWEEPS[name][0]
    return getattr(other, field), operating_point(replace(params, **{field: getattr(other, field)}))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horvel.model")
    parser.add_argument("record", help="model.json written by the model testbench")
    parser.add_argument("sweeps", nargs="+", choices=sorted(SWEEPS))
    parser.add_argument("--against", action="append", default=[],
                        help="model.json of another run, whose swept value the model takes and whose "
                             "transistor figures it is compared with")
    args = parser.parse_args(argv)
    paths = [args.record] + args.against
    try:
        runs = [read_record(path) for path in paths]
        for _, record in runs:
            for figure in ("efficiency_pct", "reverse_charge_pct"):
                float(record["transistors"][figure])
    except (OSError, KeyError, TypeError, ValueError) as error:
        print(f"model record unreadable: {error}", file=sys.stderr)
        return 1

    params = runs[0][0]
    for name in args.sweeps:
        _, _, scale, unit = SWEEPS[name]
        print(f"{name} ({unit})  amplitude (V)  efficiency (%)  reverse charge (%)")
        for value, point in sweep(params, name):
            print(f"{value * scale:10.3f}  {point.amplitude:13.4f}  {point.efficiency_pct:14.3f}  "
                  f"{point.reverse_charge_pct:18.3f}")
        for (other, record), path in zip(runs, paths):
            value, point = against(params, other, name)
            transistors = record["transistors"]
            print(f"{name} {value * scale:.3f} {unit}: model {point.efficiency_pct:.3f}% and "
                  f"{point.reverse_charge_pct:.3f}%, transistors {transistors['efficiency_pct']:.3f}% and "
                  f"{transistors['reverse_charge_pct']:.3f}% ({path})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
