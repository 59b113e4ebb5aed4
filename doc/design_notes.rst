=====================
Horvel design notes
=====================

Each note below records a version of a block that did not work, its cause
and the fix. The runs were made on the schematic with block testbenches at
the corner named in the note.

1. LDO and OTA
==============

1.1 Low crossover frequency
---------------------------

The first OTA input pair (W = 12 um, L = 3 um) ran in moderate inversion at
W/L = 4 and gave 7.2 uS instead of the expected 15 uS, so the loop crossed
at 22 to 26 kHz instead of about 50 kHz. The pair was changed to
W = 24 um, L = 1.5 um with the same area, and the Miller capacitor was
reduced from 20 pF to 11 pF.

1.2 No-load phase margin
------------------------

With Cc = 11 pF and a 50 kOhm nulling resistor the no-load margin fell to
53.7 degrees at ss_0C and 1.9 V, because the no-load output pole sat close
to the new crossover. The nulling resistor was raised to 100 kOhm, which
moves the zero onto that pole and gives at least 63 degrees at every
corner.

1.3 Testbench read-out
----------------------

The first loop-gain bench lost its transient vectors when the AC plot
became current, and ngspice's meas prints its results as ``name = value``,
which the sign-off reads as figures. The bench now keeps the transient plot
by name, writes the loop gain to a file, and the phase margin is computed
in horvel.post.

2. Reference
============

2.1 Start-up pull-up too strong
-------------------------------

A single pfet_01v8 (W = 0.42 um, L = 20 um) as start-up pull-up passed
132 nA at tt, so the sense node sat at 0.37 V and the injector stayed
partly on. A stack of four devices passes 14 to 43 nA. At ss the
W = 0.42 um, L = 20 um bin of pfet_01v8 fails the model's parameter check
(Pclm below zero) and aborts the run, so the stack uses L = 15 um.

2.2 Output mirror ratios set by width
-------------------------------------

The first output mirrors set their ratios by device width (1, 2 and 5 um).
The lvt PMOS current per micron changes with width, so IB1 came out at
0.87 uA and ITR1 at 0.225 uA. Identical unit devices (W = 1 um,
L = 4 um) give 0.993 and 0.199 uA.

2.3 IBO mirror error
--------------------

The IBO mirror with L = 4 um regular NMOS read 5% high from DIBL, because
the diode sits at 0.59 V and the output near 1.3 V. With L = 8 um the error
is 2.6%.

2.4 Power-good during the supply ramp
-------------------------------------

On both supply ramps PG followed about half of VRECT while VRECT was below
0.5 V, through the lvt pull-ups of the gate and the coupling to VRECT.
Regular-Vt pull-ups and 50 fF of MIM on PG keep it under 10 mV at every
corner.

2.5 False supply current from trapezoidal ringing
-------------------------------------------------

A supply step in the reference bench showed 1.74 uA of own current where
the operating point gave 1.46 uA. The cause was trapezoidal ringing on the
lightly loaded PG node. The reference benches use Gear integration.

3. Shunt clamp
==============

3.1 Compensation
----------------

The first compensation (1.2 MOhm with 4 pF from the shunt gate) moved
VRECT by 75 to 80 mV on a 150 uA to 50 uA step, overshot by 9 mV and
peaked at 2.01 V. A sweep of both values gave 4.8 MOhm with 2 pF, the
largest resistor with no overshoot at 150 uA and 10 uA.

3.2 Gate drive at ff_70C
------------------------

With the input-pair bulks on the tail node the tail sat at 0.86 V at
ff_70C, the shunt gate could rise only to 0.76 V, and the shunt gave
155 uA at 1.95 V. With the bulks on VRECT the body effect lifts the gate
ceiling to 0.93 V and the shunt gives 438 uA at 1.95 V.

3.3 Slow response from idle
---------------------------

From idle at VRECT = 1.90 V, a 100 uA surplus peaked at 2.07 V at tt,
because the 0.25 uA tail slews the loop slowly while the pair sees only a
few mV.
