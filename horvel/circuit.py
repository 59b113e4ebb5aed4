# ============================================================================
# circuit.py        Testbench decks around the Horvel macro
# ============================================================================

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import trim
from .spice import SimulationError, project_root

# Levels above the sign-off cells; the decks include them from the project.
PROJECT_LEVELS = ("rect_core", "ldo", "horvel")

FREQUENCY = 1e6
PERIOD = 1 / FREQUENCY
SOURCE_OHMS = 2300
VREF_OHMS = 10e3
TESTER_OHMS = 1.0
LOGIC_HIGH = 1.2

# Time steps. Every deck caps the step at 5 ns under ngspice's own truncation
# control, which resolves the 1 MHz source and the comparator edges. Runs that
# integrate the switch currents into efficiency, reverse charge or supply
# current take 1 ns and trtol = 1, because the reverse-current ramp at each
# turn-off lasts only tens of ns: at ss_0C a 5 ns cap read about a fifth less
# reverse charge than 1 ns. The other runs take ngspice's default trtol of 7,
# which is given again before each run, because a session keeps the last one.
STEP = "5n"
MEASURE_STEP = "1n"
MEASURE_TRTOL = 1
TRTOL = 7

@dataclass
class Conditions:
    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    temp: float
    vref: float
    corner: str
    seed: str = ""

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"environment lacks {', '.join(missing)}")
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path} missing")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
            temp = float(os.environ["SIGNOFF_TEMP"])
            vref = float(os.environ["SIGNOFF_VREF"])
        except ValueError as error:
            raise SimulationError(f"corner value unreadable: {error}") from None
        return cls(header, netlist, Path(os.environ["SIGNOFF_DIR"]), vdd, temp, vref,
                   os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_SEED", ""))


def preamble(title, conditions, temp=None):
    root = project_root()
    lines = [
        f"horvel {title}",
        f".include {conditions.header}",
        f".include {conditions.netlist}",
    ]
    lines += [f".include {root / 'spice' / (level + '.spice')}" for level in PROJECT_LEVELS]
    if temp is not None:
        lines.append(f".temp {temp}")
    return lines


def commands(analysis, vectors, data_file, extra=()):
    # ngspice keeps every node unless told otherwise, so only the written
    # vectors are saved.
    return [
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {' '.join(vectors)}",
        *extra,
        analysis,
        f"wrdata {data_file} {' '.join(vectors)}",
    ]


# ----------------------------------------------------------------------------
# Source values in a session
# ----------------------------------------------------------------------------

SOURCE_FUNCTION = re.compile(r"(pwl|sin)\((.*)\)$", re.IGNORECASE)


def source_value(line):
    """(name, parameter, values) of a voltage source with a DC, PWL or SIN value, else None."""
    fields = line.split()
    if len(fields) < 4 or not fields[0].lower().startswith("v"):
        return None
    value = " ".join(fields[3:])
    function = SOURCE_FUNCTION.match(value)
    if function:
        return fields[0].lower(), function.group(1).lower(), function.group(2).split()
    try:
        float(value)
    except ValueError:
        return None
    return fields[0].lower(), "dc", [value]


def session_form(line):
    """The line as a session holds it: a source's value is left out, because alter sets it."""
    source = source_value(line)
    if source is None:
        return line
    return " ".join(line.split()[:3] + [source[1]])


def alter(line):
    """ngspice commands that give a source in a session the value on its line."""
    source = source_value(line)
    if source is None:
        return []
    name, parameter, values = source
    if parameter == "dc":
        return [f"alter @{name}[dc] = {values[0]}"]
    return [f"alter @{name}[{parameter}] = [ {' '.join(values)} ]"]


def trim_sources(codes):
    """Trim pins from the host, one level per pin, as ideal logic sources."""
    lines = []
    for channel, code in zip((1, 2), codes):
        for bit, level in enumerate(trim.pins(code)):
            lines.append(f"Vtrim{channel}_{bit} trim{channel}_{bit} 0 {LOGIC_HIGH * level:g}")
    return lines


def trim_pins_from_vout(codes):
    """Trim pins tied to VOUT or VSS through the host's 1 kOhm drivers."""
    lines = []
    for channel, code in zip((1, 2), codes):
        for bit, level in enumerate(trim.pins(code)):
            rail = "vout" if level else "0"
            lines.append(f"Rtrim{channel}_{bit} trim{channel}_{bit} {rail} 1k")
    return lines


def trim_nets():
    return [f"trim{channel}_{bit}" for channel in (1, 2) for bit in range(trim.BITS)]


# ----------------------------------------------------------------------------
# Macro instances
# ----------------------------------------------------------------------------

@dataclass
class Instance:
    """Netlist lines of the circuit under test, its switch gate nodes and its test outputs."""

    lines: list
    gates: tuple
    pads: tuple = ("g1", "g2")

    def gate(self, channel):
        return f"v({self.gates[channel - 1]})"

    def pad(self, channel):
        return f"v({self.pads[channel - 1]})"

    def latches(self, channel):
        """The one-pulse latch nodes W and BLK of the channel's comparator."""
        core = self.gates[channel - 1].rsplit(".", 1)[0]
        comparator = f"{core}.xcmp{'ab'[channel - 1]}"
        return [f"v({comparator}.w)", f"v({comparator}.blk)"]


# Switch gates inside rect_core as each instance names them, channel 1 then 2
BLOCKS_GATES = ("xmacro.xcore.gs1", "xmacro.xcore.gs2")
TOP_GATES = ("xmacro.xblocks.xcore.gs1", "xmacro.xblocks.xcore.gs2")
TESTER_GATES = ("xcore.gs1", "xcore.gs2")

# Pad route of each test output with its ESD, on every deck
PAD_FARADS = "1p"
TESTER_PULL_UP_V = 1.8
TESTER_PULL_UP_OHMS = 10e3


def pad_loads():
    return [f"Cpad{channel} g{channel} 0 {PAD_FARADS}" for channel in (1, 2)]


def tester_pull_up():
    """The tester's pull-up on both test outputs; only the tester decks hold it."""
    lines = [f"Vpull vpull 0 {TESTER_PULL_UP_V:g}"]
    lines += [f"Rpull{channel} vpull g{channel} {TESTER_PULL_UP_OHMS:g}" for channel in (1, 2)]
    return lines


def blocks_instance(injected_mv=0.0):
    """The macro with each block's supply metered, so currents can be split.

    injected_mv lifts the comparators' VRECT sense and supply above VRECT,
    which acts as an input offset of the same size on both comparators.
    """
    lines = [
        "Vm_sw1  vsw1  vrect 0",
        "Vm_sw2  vsw2  vrect 0",
        f"Vm_cmp  vrect vcmp  {injected_mv * 1e-3:g}",
        "Vm_bias vrect vbias 0",
        "Vm_ldo  vrect vldo  0",
        "Xmacro ac1 ac2 vrect vsw1 vsw2 vcmp vbias vldo vout vref " + " ".join(trim_nets())
        + " g1 g2 0 horvel_blocks",
    ]
    return Instance(lines + pad_loads(), BLOCKS_GATES)


def top_instance():
    lines = ["Xmacro ac1 ac2 vrect vout vref " + " ".join(trim_nets()) + " g1 g2 0 horvel"]
    return Instance(lines + pad_loads(), TOP_GATES)


def tester_instance():
    """Reference and rectifier core alone, as the macro joins them, for the comparator tests.

    The tester holds VRECT, so the LDO, clamp and storage have no part in a
    trip point and are left out. The reference comes before the core, as in
    the macro, so a seed draws the same mismatch for both blocks.
    """
    lines = [
        "Xref  vrect vref ib1 ib2 itr1 itr2 ibo ibc pg 0 bias_ref",
        "Xcore ac1 ac2 vrect vrect vrect g1 g2 ib1 ib2 itr1 itr2 " + " ".join(trim_nets()) + " 0 rect_core",
    ]
    lines += [f"Cw_{net} {net} 0 {farads}" for net, farads in TESTER_WIRES]
    return Instance(lines + pad_loads(), TESTER_GATES)


# Estimated routing of the reference outputs, as in the macro
TESTER_WIRES = (("ib1", "20f"), ("ib2", "20f"), ("itr1", "20f"), ("itr2", "20f"),
                ("ibo", "30f"), ("pg", "30f"), ("ibc", "20f"))


def piezo_source(amplitude, delay=0.0):
    """1 MHz receiver behind 2.3 kOhm between AC1 and AC2, metered at AC1."""
    return [
        f"Vpiezo sp ac2 SIN(0 {amplitude:.6g} {FREQUENCY:g} {delay:g} 0 0)",
        f"Rpiezo sp sm {SOURCE_OHMS}",
        "Vm_in sm ac1 0",
    ]


def vref_fixed(vref):
    return [f"Vvref vrefs 0 {vref:g}", f"Rvref vrefs vref {VREF_OHMS:g}"]


def vref_following(vref, supply="vrect", delay=0.0):
    """Host reference powered from VRECT, up once VRECT is twice VREF, enabled after delay."""
    follow = f"min({vref:g}, 0.5 * max(v({supply}), 0))"
    if delay > 0:
        follow = f"(time > {delay:g}) ? {follow} : 0"
    return [f"Bvref vrefs 0 V = {follow}", f"Rvref vrefs vref {VREF_OHMS:g}"]


def load_resistor(ohms, drop_at=None):
    """LDO load; with drop_at, a resistive load that opens at that time."""
    if drop_at is None:
        return [f"Rload vout 0 {ohms:g}"]
    return [f"Bload vout 0 I = (time < {drop_at:g}) ? v(vout) / {ohms:g} : 0"]


def tester_supply(vdd):
    return [f"Vsupply vsup 0 {vdd:g}", f"Rsupply vsup vrect {TESTER_OHMS:g}"]


def tester_ac(channel, points):
    """Low-impedance tester source on one AC pin, as PWL (time, volts) pairs."""
    pwl = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    return [f"Vtest{channel} ts{channel} 0 PWL({pwl})",
            f"Rtest{channel} ts{channel} ac{channel} {TESTER_OHMS:g}"]
