================
Horvel datasheet
================

1. Description
==============

Horvel is a trimmed power-recovery hard macro for a millimetre-scale
implant powered by ultrasound, built on SKY130 with the 1.8 V MOS devices.
A piezoelectric receiver, modelled as a 1 MHz sine behind 2.3 kOhm, drives
AC1 and AC2. An active full-wave rectifier charges a 2 nF storage
capacitor to VRECT (1.6 to 1.9 V, set by the source amplitude), and a
PMOS-pass LDO regulates VOUT to 1.2 V for loads from 0 to 100 uA.

The rectifier is a cross-coupled NMOS pair to VSS and two PMOS switches to
VRECT. Each switch is driven by its own common-gate comparator, which
compares its AC node with VRECT and holds the switch on only while current
flows forward. A latch lets each switch close at most once per half-cycle,
a blank after each closing keeps the kick at turn-on from opening the
switch again, and the driver is held off while the opposite AC node is
high. Each comparator gives an open-drain test output (G1, G2) for the
production trim, and the switch gates stay inside the core. The
comparator's offset sets the efficiency and the reverse charge, so each
comparator carries a 5-bit offset trim whose step is VREF times a poly
resistor ratio. The code is found at production test by a binary search
on the trip point (section 4) and is then held on static pins.

A self-biased reference (bias_ref) biases the comparators and the LDO,
turns VREF into the trim unit current and gives a power-good signal that
holds the LDO off during start-up. A shunt clamp referred to VREF holds
VRECT below its absolute maximum when the load falls faster than the
source amplitude can follow.

The block diagram is shown below.

::

                 +------------- rect_core -----------------------+
      2.3 kOhm   |                                               |
    ~ --/\/-- AC1 ---+---[P1]---+                                |
    1 MHz        |   |   comp A, TRIM1[4:0], test output G1      |
                 | [MN1]        |                                |
                 |   X          +---------------------------- VRECT --+-- 2 nF MIM
                 | [MN2]        |                                |     |
                 |   |   comp B, TRIM2[4:0], test output G2      |     +-- [clamp] shunt to VSS above 1.92 V
    ~ -------- AC2 ---+---[P2]---+                               |     |
                 |                                               |   [ldo] -- VOUT 1.2 V, 100 pF
                 +----------------------^------------------------+     |
                                        | bias, trim unit current,   VREF 0.6 V
                                        | power-good
                  [bias_ref] beta multiplier, start-up, VREF to current

Horvel has no clocked logic. The trim pins are static, so the macro has no
logic testbench and no digital flow. The rectifier core (rect_core, with
both comparators and their trim) is drawn by Magic scripts, and the
storage capacitor, the LDO, the reference and the clamp stay schematic in
this release. Every figure in the table of section 3 comes from the
schematic with estimated wire loads unless it is marked otherwise. On the
drawn core the comparator turns off late, and reverse charge, the trim
step and the comparator delay miss their limits there (README, results).

2. Pins
=======

The pins of the top cell ``horvel`` are listed in the following table.
Logic levels are referred to VSS.

.. list-table::
   :header-rows: 1
   :widths: 18 12 34 36

   * - Pin
     - Direction
     - Operating range
     - Function
   * - AC1, AC2
     - analog in
     - source peak set for the VRECT point behind 2.3 kOhm, 2.41 V at
       1.6 V and 2.76 V at 1.9 V at tt and 100 uA (run G, section 5)
     - piezoelectric receiver terminals
   * - VRECT
     - supply out
     - 1.6 to 1.9 V
     - rectified supply, 2 nF storage capacitor inside the macro
   * - VOUT
     - supply out
     - 1.2 V, 0 to 100 uA
     - regulated output, 100 pF inside the macro
   * - VREF
     - analog in
     - 0.6 V, from a reference powered from VRECT (section 6.1)
     - LDO reference, clamp reference and trim unit current
   * - TRIM1_0 to TRIM1_4, TRIM2_0 to TRIM2_4
     - logic in
     - 0 or VOUT, static
     - trim codes of comparators 1 and 2, two's complement, bit 4 the
       sign (section 4)
   * - G1, G2
     - open-drain out
     - pulled up by the tester, at most VRECT
     - comparator test outputs, low while the switch is on
   * - VSS
     - ground
     -
     - substrate and ground

Every device is a SKY130 1.8 V device, and their limit of 1.95 V sets the
absolute maximum of VRECT, VOUT, VREF, the trim pins and G1, G2 against
VSS. At each switch turn-on the rising AC pin follows the source above
VRECT until its comparator closes the switch, so at the upper VRECT points
the AC pins, and the devices on them, exceed the 1.95 V device limit for
part of every cycle. This stress has not been characterised. No other
absolute maximum (current into a pin, ESD, temperature beyond 0 to 70 C)
has been characterised.

3. Electrical characteristics
=============================

Operating conditions are VRECT 1.6 to 1.9 V, 0 to 70 C and VREF 0.6 V, at
the three sign-off corners: tt (27 C, 1.8 V), ss_0C (slow process, 0 C,
1.6 V, high resistance and capacitance) and ff_70C (fast process, 70 C,
1.9 V, low resistance and capacitance). Rows that name a supply are run at
VRECT = 1.6 and 1.9 V. Each figure is the worst over the corners, supplies and seeds that
its row names. Its run is named by a letter, and the runs are listed
below the table with their commits and dates. The last column names the
sign-off row that holds the figure, where there is one.

The electrical characteristics are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 13 15 15 11 10 12

   * - Parameter
     - Limit
     - Figure
     - Where
     - Source
     - Run
     - Sign-off row
   * - VOUT at 100 uA from the source
     - 1.164 to 1.236 V
     - 1.1939 V (1.1981 V at tt)
     - ff_70C
     - schematic
     - A
     - function, function_typical
   * - Start-up from empty storage into the 3% band of 1.2 V
     - at most 200 us
     - 60.3 us
     - ss_0C
     - schematic
     - A
     - startup
   * - VRECT peak during start-up, 100 uA
     - at most 1.95 V
     - 1.9226 V
     - ff_70C
     - schematic
     - A
     - vrect_peak_loaded
   * - VRECT peak during start-up, no load at the 100 uA amplitude
     - at most 1.95 V
     - 1.9413 V
     - ff_70C
     - schematic
     - A
     - vrect_peak_unloaded
   * - Rectifier efficiency, 100 uA, trimmed
     - at least 70%
     - 82.7%
     - ff_70C, 1.9 V
     - schematic
     - A
     - efficiency
   * - Rectifier efficiency at tt (stretch)
     - at least 80%
     - 86.3%
     - tt, 1.9 V
     - schematic
     - A
     - efficiency_stretch
   * - Rectifier efficiency, 5 mismatch seeds
     - at least 70%
     - 83.9%
     - tt, 1.9 V
     - schematic
     - A
     - efficiency_mismatch
   * - Reverse charge over forward charge, trimmed
     - at most 3%
     - 1.87%
     - ss_0C, 1.9 V
     - schematic
     - A
     - reverse_charge
   * - Reverse charge, 5 mismatch seeds
     - at most 3%
     - 1.93%
     - tt, 1.9 V
     - schematic
     - A
     - reverse_charge_mismatch
   * - Residual offset after trim, 40 seeds (80 comparators)
     - within 2 mV
     - -1.50 to +1.37 mV
     - tt
     - schematic
     - A
     - offset_residual
   * - Untrimmed offset, same seeds
     - reported
     - -21.3 to +28.8 mV
     - tt
     - schematic
     - A
     - offset_untrimmed
   * - Largest trim step, both comparators
     - at most 3 mV
     - 2.90 mV
     - ff_70C
     - schematic
     - A
     - trim_step
   * - Largest trim step, 40 mismatch seeds
     - at most 3 mV
     - 3.138 mV, above 3 mV on 9 seeds (not met)
     - tt
     - schematic
     - D
     - trim_step_seeds (open)
   * - Trim reach each way
     - at least 40 mV
     - 42.8 mV
     - ss_0C
     - schematic
     - A
     - trim_range
   * - Comparator turn-off delay, 0.4 mV/ns ramp
     - at most 20 ns
     - 19.51 ns
     - ss_0C, 1.6 V
     - schematic
     - B
     - comparator_delay
   * - LDO output, 0 to 100 uA, 20 mismatch seeds
     - 1.164 to 1.236 V
     - 1.1854 to 1.2172 V
     - tt
     - schematic
     - A
     - ldo_vout_low, ldo_vout_high and their mismatch rows
   * - LDO phase margin, 0 to 100 uA
     - at least 45 deg
     - 52.6 deg
     - tt, 1.9 V
     - schematic
     - A
     - ldo_phase_margin
   * - Reference start-up after VRECT reaches 1.5 V
     - at most 30 us
     - 6.97 us
     - tt
     - schematic
     - A
     - bias_startup
   * - VREF-to-current converter phase margin
     - at least 45 deg
     - 53.2 deg
     - ff_70C
     - schematic
     - A
     - converter_phase_margin
   * - Quiescent current from VRECT, no load, stored codes
     - at most 20 uA at tt
     - 15.88 uA (14.67 uA at 1.6 V)
     - tt, 1.9 V
     - schematic
     - A
     - quiescent
   * - Quiescent current at the end codes -16 and 15
     - at most 20 uA at tt
     - 17.69 uA (16.58 uA at 1.6 V)
     - tt, 1.9 V
     - schematic
     - A
     - quiescent_worst_code
   * - Comparator supply current, both together, 100 uA load
     - 7 uA (budget)
     - 6.07 and 7.00 uA (1.6 and 1.9 V)
     - tt
     - schematic
     - A
     - none
   * - VRECT peak when 100 and 150 uA of surplus arrive
     - at most 1.95 V
     - 1.9351 and 1.9391 V
     - ss_0C
     - schematic
     - A
     - clamp_surplus_peak, clamp_surplus_peak_large
   * - Clamp loop phase margin, 1 to 150 uA of surplus
     - at least 45 deg
     - 51.3 deg
     - tt
     - schematic
     - A
     - clamp_phase_margin
   * - Model efficiency against the transistors
     - within 3 points
     - 1.35 points (1.6 V), 1.66 points (1.9 V)
     - tt
     - model and schematic
     - C
     - model_agreement
   * - Reverse charge predicted by the model
     - at most 3%
     - 1.107% (1.6 V), 1.529% (1.9 V)
     - tt
     - model
     - C
     - model_reverse_charge
   * - LDO output noise, 10 Hz to 100 kHz (estimate)
     - none
     - 122 uV rms (109 uV rms at 100 uA)
     - tt, 1.8 V
     - schematic
     - F
     - none
   * - Reverse charge on the extracted core
     - at most 3%
     - 3.565 to 6.672%
     - every corner
     - extracted layout
     - single runs on commit 5e17a0d (runs record)
     - reverse_charge (missed)

The runs named in the table are the following.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Run
     - Command, commit and date
   * - A
     - ``.ci/run`` from a fresh clone, commit 022c763, 2026-12-22
   * - B
     - ``.ci/run`` from a fresh clone, commit ff53786, 2026-12-22 (the
       delay testbench of run A gave no figure at ff_70C and 1.6 V, and run
       B repeats the other rows of run A)
   * - C
     - ``signoff sim signoff/horvel.toml model --corner tt --at vdd=1.6``
       and ``--at vdd=1.9``, commit 0d08db2, 2026-12-22
   * - D
     - ``make run-trim-seeds`` (tt, 40 seeds), commit f216eaa, 2026-12-21
   * - E
     - ``signoff sim signoff/horvel.toml ldo --corner tt --samples 0``,
       commit a2b7c6d, 2026-12-22
   * - F
     - benches/ldo_noise.sp in ngspice at tt and VRECT = 1.8 V, with the
       model files of run E, outside CI, commit 194338d, 2026-12-22

In run C the model reads 88.08% efficiency and 1.107% reverse charge at
1.6 V against 86.73% and 1.252% on the transistors, and 88.01% and 1.529%
at 1.9 V against 86.35% and 1.711%. Run E reads VOUT 1.1983 to 1.2019 V
over 0 to 100 uA and a phase margin of 52.57 degrees at 1.9 V
(53.31 degrees at 1.6 V) with no mismatch, and its phase margin agrees
with run A.

The largest trim step over 40 mismatch seeds is not met (run D). Ten of
the nineteen steps above 3 mV lie at the carry from code 11 to 12, every
sweep is monotonic and the reach is at least 41.36 mV, and the trim step
row at the nominal corners is met.

4. Production trim
==================

Each comparator is trimmed once, at 27 C and VRECT = 1.8 V, and the part
then runs with the stored code at any temperature and supply. The trip
point is the value of AC - VRECT at which the comparator turns its switch
off while the AC node falls slowly. The code is two's complement with a
half-step offset, so the 32 codes sit at -15.5 to +15.5 steps around the
zero-shift trip point, which is the midpoint of codes -1 and 0. All pins
low (code 0, the state while VOUT is still low) is half a step early. The
design step is 2.8 mV.

The tester conditions are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Temperature, VRECT
     - 27 C, 1.8 V from a 1 Ohm tester supply
   * - VREF
     - 0.6 V behind 10 kOhm
   * - AC pins
     - driven from 1 Ohm tester sources, with no receiver
   * - G1, G2
     - 10 kOhm pull-up to 1.8 V, read against 0.9 V
   * - Tester offset
     - 1.4 mV above VRECT (half the design step)

Each decision is one sequence on the tested AC pin, as follows.

1. Arming pulse. The other AC pin rises to 1.2 V in 50 ns, holds for
   80 ns and returns to 0 V in 40 ns, as in the opposite half-cycle, so
   that the one-pulse latch of the tested comparator is armed.
2. Turn-on. From 0.25 us the tested pin rises in 0.2 us to 150 mV above
   VRECT and holds there for 0.2 us. The comparator must close its switch
   there (G low), or the part fails.
3. Approach. The pin falls at 300 mV/us to 13.9 mV above VRECT, then at
   30 mV/us to 3.9 mV. The approach slows over its last 10 mV because a
   fast fall that stops a few mV above the trip point makes the
   comparator open early.
4. Decision. The pin falls at 4 mV/us from 3.9 mV to the tester offset of
   1.4 mV. The switch is off when G has risen above 0.9 V by the end of
   this ramp, which means that the trip point at the code under test lies
   above the tester offset. The sequence may end as soon as G passes
   1.08 V.

Trip points rise with the code. The search runs five decisions from the
most significant bit in offset binary. Each decision tries the next bit
set and keeps it when the switch is still on at the tester offset, so the
search ends on the highest code whose trip point lies at or below the
offset. Because the offset is half a step, that is the code whose trip
point lies nearest to 0 mV, and the residual stays within half a step.
The decision ramp runs at the rate at which the trim testbench reads the
residual, so the two agree. Comparator 1 is
searched first with comparator 2 at code 0, and comparator 2 then with
comparator 1 at its found code. The two codes are recorded and are
applied on TRIM1 and TRIM2 in operation.

The mapping of the pins to the trip shift is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Code
     - TRIMx_4 to TRIMx_0
     - Trip shift from zero shift
   * - -16
     - 10000
     - -15.5 steps
   * - -1
     - 11111
     - -0.5 step
   * - 0
     - 00000
     - +0.5 step (all pins low)
   * - 15
     - 01111
     - +15.5 steps

The nominal part stored codes -1 and -1 at every corner in run A.

5. Typical curves
=================

Each plot below is drawn by doc/plots.py (``make plots``) from the run
folder named with it, and every curve comes from the schematic or the
model as its title says.

Start-up of the whole macro from empty storage at tt with 100 uA of load
is plotted below (run J, schematic). The production trim stored codes -1
and -1, VOUT entered the 3% band for the last time at 38.27 us and settled
at 1.19814 V, and VRECT peaked at 1.8711 V. Each comparator closed its
switch once a half-cycle over the last 10 cycles. The testbench ends the
record at the first pause at which VOUT and VRECT have settled, here
90 us.

.. image:: startup_tt.png

The trip point of both comparators over the 32 trim codes at tt is plotted
below (run I, schematic). The largest step is 2.862 mV and the reach
43.27 mV, and both sweeps are monotonic. The two comparators' trip points
agree within 0.01 mV, because the run has no mismatch.

.. image:: trim_sweep_tt.png

The LDO loop gain at tt and VRECT = 1.9 V for loads of 0, 1, 10 and 100 uA
is plotted below (run E, schematic).

.. image:: ldo_loop_tt.png

The rectifier efficiency against VRECT at tt and 100 uA is plotted below.
The line is the model with the block figures of the 1.6 V run held over
the sweep, the square is the model with the block figures of the 1.9 V
run, and the dots are the transistor rectifier in the same runs (run G,
model and schematic).

.. image:: efficiency_vrect_tt.png

The reverse charge against the comparator turn-off delay at tt, 1.6 V and
100 uA is plotted below. The line is the model with the block figures of
the nominal 1.6 V run and the delay swept. The dots are the transistor
rectifier of that run and of a copy whose comparators turn off 11.5 ns
later (2 pF on node E of each driver), and the square is the model with that
copy's own block figures (runs G and H, model and schematic).

.. image:: reverse_delay_tt.png

Runs G and H give the following figures. Run G lies within 0.04 points of
run C, which gives the model rows of section 3.

.. list-table::
   :header-rows: 1
   :widths: 28 12 15 15 15 15

   * - Point
     - Delay
     - Model efficiency
     - Model reverse charge
     - Transistor efficiency
     - Transistor reverse charge
   * - 1.6 V (run G)
     - 15.80 ns
     - 88.05%
     - 1.107%
     - 86.70%
     - 1.252%
   * - 1.9 V (run G)
     - 15.37 ns
     - 87.97%
     - 1.528%
     - 86.31%
     - 1.710%
   * - 1.6 V, slowed driver (run H)
     - 27.34 ns
     - 83.02%
     - 3.121%
     - 81.47%
     - 3.164%

The slowed driver is a test case and not the design, and its model reverse
charge passes the 3% limit. The model with the nominal block figures
crosses 3% at a delay of 26.4 ns.

The drawn rectifier core is plotted below (doc/rect_core_layout.png, made
by doc/layout_plot.py from build/layout/rect_core.gds of commit 5e17a0d).
The power stage sits at the top in its guard ring, and the two comparators,
each with its trim DAC below it, are mirror images.

.. image:: rect_core_layout.png

The runs that made the plots in this section are the following.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Run
     - Command, commit and date
   * - G
     - ``make run-model-vrect`` (model testbench at tt, 1.6 and 1.9 V),
       commit a2b7c6d, 2026-12-22
   * - H
     - ``make run-model-delay`` (the slowed-driver copy at tt, 1.6 V),
       commit a2b7c6d, 2026-12-22
   * - I
     - ``signoff sim signoff/horvel.toml trim_sweep --corner tt --samples
       0``, commit a2b7c6d, 2026-12-22
   * - J
     - ``signoff sim signoff/horvel.toml chain --corner tt --samples 0``,
       commit a2b7c6d, 2026-12-22

6. Application notes
====================

6.1 Reference
-------------

VREF must come from a reference powered from VRECT. Logic powered from
VOUT has no supply until the LDO regulates, and the LDO regulates to twice
VREF, so a VOUT-powered reference never starts. The testbenches model the
host reference as min(0.6 V, VRECT / 2) behind 10 kOhm. Every bias, the
clamp, the trim step and power-good depend on VREF. The start-up holds
when VREF arrives 50 us late (VOUT 1.19805 V, start-up 80.80 us, VRECT
peak 1.8835 V at tt, ``make run-vref-late``, commit f216eaa, 2026-12-21).

6.2 Trim pins
-------------

The trim pins are driven from VOUT by the host and must be static in
operation. Until VOUT is up every pin is low, which is code 0, half a step
early, and the latch keeps every switch to one closing per half-cycle at
any code. The chain with every trim pin low starts in 60.24 us at ss_0C
(circuit of commit f216eaa, 2026-12-21) and in 27.31 us at ff_70C
(circuit of commit 603bd0a, 2026-12-22), both from ``make run-trim-low``.

6.3 Storage capacitor
---------------------

The storage capacitor is 2.0 nF of kit MIM capacitor (1000 units of
31.5 um square) inside the macro, outside the drawn core. It is the only
capacitance on VRECT that the testbenches count. No capacitor outside the
macro on VRECT has been simulated.

6.4 Start-up and power-good
---------------------------

From empty storage the rectifier first works passively through the PMOS
switches and the cross-coupled pair. The reference and the comparators
take over from about 0.9 V. Power-good holds the LDO pass gate at VRECT,
so that only the quiescent current loads the storage capacitor, until
VRECT passes VREF * 14/6 = 1.400 V. It falls again when VRECT drops below
VREF * 13/6 = 1.300 V, which turns the LDO off. With both comparators
held passive at ss_0C, power-good still asserts, at 97.3 us with VRECT at
1.403 V (``make run-passive`` on the circuit with the power-good divider
of design note 3.10, 2026-12-22).

6.5 Light load
--------------

The source amplitude depends on the load. The amplitude that holds 1.9 V at
100 uA would lift VRECT to about 2.5 V with no load. The clamp sinks the surplus above about 1.92 V, and VRECT
peaks at 1.9423 V when the load opens at 200 us at ff_70C (``make
run-load-drop``, circuit of commit 603bd0a, 2026-12-22). The surplus that
the clamp sinks is lost, so the host can lower the amplitude at light load
to save it.

7. LDO output noise
===================

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the LDO's output noise is an estimate from a small-signal
.noise run at the DC operating point. benches/ldo_noise.sp holds two LDO
copies with their own references at VRECT = 1.8 V, one with no load and
one with 12 kOhm (100 uA), and counts the 10 kOhm behind the host
reference but not the host reference's own noise. It is not a sign-off
testbench.

The noise is set by the OTA. In a run of the same deck from 1 to 10 kHz at
no load with the contribution of each device saved, the OTA's four NMOS
mirror devices (W = 2 um, L = 6 um) gave 87% of the output noise power,
its PMOS input pair 5% and its PMOS output mirror 3%. The two divider
resistors gave 4% between them, as their thermal noise predicts, and the
10 kOhm behind VREF 0.2%.

The estimates are given in the following table (run F, schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Load
     - Density at 1 kHz
     - Density at 10 kHz
     - 10 Hz to 100 kHz
     - 10 Hz to 1 MHz
   * - 0 uA
     - 0.97 uV/rtHz
     - 0.47 uV/rtHz
     - 122 uV rms
     - 123 uV rms
   * - 100 uA
     - 0.97 uV/rtHz
     - 0.45 uV/rtHz
     - 109 uV rms
     - 141 uV rms
