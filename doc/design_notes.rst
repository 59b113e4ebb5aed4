=====================
Horvel design notes
=====================

Each note below records a version of a block that did not work, its cause
and the fix. The runs were made on the schematic with block testbenches at
the corner named in the note.

1. Rectifier core and comparator
================================

1.1 Latch cleared before the pulse
----------------------------------

The one-pulse latch was first cleared directly from D, the NOR output. D
rises slowly while C crosses mid-rail, so the clear won the race against
the NOR latch and blocked the first pulse. The clear now comes from F, two
inverters later, and C is squared up by two inverters before the NOR.

1.2 Trim units outside the model range
--------------------------------------

The first trim DAC used a half-unit device of L = 32 um, beyond the
nfet_01v8 model range (20 um at most). The half unit is now two unit
devices in series, and every unit is its own W = 1 um, L = 16 um instance
so that no bit crosses a model bin.

1.3 Reference-side bit weaker than the input side
-------------------------------------------------

The reference-side trim bit (T4) moved the trip point 10% less per unit
than the input-side bits, so code -1 tripped later than code 0. Moving the
reference-side source also moved the drain of the input device. A cascode
on the shared gate, a narrower second-stage device and a wider T4 switch
cut the gap to about 1.4% at tt. The carry step is still short (2.1 mV at
tt) and negative at ff_70C, so this failure is still open.

1.4 Second-stage size against delay
-----------------------------------

With the second-stage PMOS at W = 1 um, L = 0.35 um the first-stage swing
was small and the turn-off delay 25 ns, but the cascode left saturation and
the carry step went negative. W = 0.42 um, L = 0.5 um is the compromise in
this cut, at 36 to 45 ns of delay at ss_0C. The delay is still open.

1.5 Bias detector at ff_70C
---------------------------

The bias-detect pull-up (lvt, W = 1 um, L = 0.35 um) leaked 190 nA at
ff 70 C against its 25 nA sink, so both switches stayed off and the
rectifier ran passive. It is now W = 0.42 um, L = 0.5 um, which leaks about
1 nA at ff 70 C.

1.6 Time step and the latch
---------------------------

With ngspice's default truncation tolerance the latch flipped inside one
long time step and gate pulses went missing (8 or 9 of 10). Every deck that
holds the comparator sets trtol = 1 and a 1 ns maximum step. At a 2 ns or
5 ns maximum step the production-trim decks still lost the turn-on pulse,
while 1 ns, 0.5 ns and 0.25 ns gave the same result. The race is therefore
narrow in the circuit as well, and the latch timing needs margin in the
next revision.

1.7 Tester arming
-----------------

The first production-trim decks held the other AC pin at ground, so the
latch, which re-arms when the opposite AC node is high, never armed and the
switch never closed. The tester now pulses the opposite pin to 1.2 V before
each decision, as the opposite half-cycle does in operation. The tester
also closes the switch at 150 mV above VRECT before ramping down, because
the comparator turns on with hysteresis.

1.8 Boosted first stage and the hot offset
-----------------------------------------

Tripling the input-branch current while the switch is closed cut the
turn-off delay from about 32 to 38 ns to 21 to 24 ns. At ff_70C it also
moved the trip point to +68 mV (1.6 V) and +75 mV (1.9 V), and code +15
tripped above the 150 mV tester level. The likely cause is the cascode
XCASI leaving saturation as the larger bias drop lifts its source, which
was not isolated. The boost was removed, and the delay is still open.

1.9 Latch state lost inside a long time step
--------------------------------------------

A NAND one-pulse latch with 3 fF state nodes cleared inside one 1 ns step
just as CC fell, without the switch closing, because the charge swing was
below ngspice's charge tolerance and the step was accepted. 130 fF MIM on
each state node and a mask that holds turn-off until the latch has cleared
give one closing per half-cycle at a 1 ns cap. With ngspice's own step
control the latch still lands in the cleared state in about half the
cycles, so the 1 ns cap and trtol = 1 stay.

1.10 Trim current settling after the first AC edge
--------------------------------------------------

ITR took 3 to 5 us to settle after the AC node first rose, because the
gates of all code units hang on one 0.2 uA diode. Slow and fast ramps that
both started at 0.75 us read different trip points, and delays from -3 to
+57 ns came out. The delay testbench now holds the AC node for 7 us before
its first ramp.

1.11 Wider second-stage device
------------------------------

XAMP at W = 1 um or W = 0.42 um with L = 0.35 um saved 2 to 4 ns of
delay, but moved the offset at tt and 1.6 V to +48 to +57 mV as the
cascode left saturation. The narrow L = 0.5 um device stays.

1.12 Trim units in stacks of three
----------------------------------

Code units made of three W = 1 um, L = 20 um devices in series matched to
0.45%, but a trip transient took 43 s instead of 25 s, which would have
pushed the trim sweep past its time-out. Single W = 2 um, L = 20 um units
(1.2%) keep the device count of the first cut.

1.13 Trim switches at the unit sources
--------------------------------------

With the switches at the unit sources, the comparator read steps of 2.9 to
4.1 mV where the DAC alone gave 2.65 mV, and the trip at code 4 was lost.
The units took the whole swing of the AC node on their drains, and
their channel charge moved ITR (about 12 pF of gates, settling over
microseconds). The switches now sit at the unit drains, where each closed
switch is also the cascode of its units, with a blocking device on each
input-side segment and a keeper from VRECT on every segment.

1.14 Keeper size
----------------

Keepers of one fixed size took up to 4% of a one-unit segment and
lengthened the DC carry by 0.2 to 0.6 mV. Stacks of three were too weak
with SIN low, and their slow internal nodes moved code 15 by 0.7 mV.
Single keepers sized by the units of their segment leave under 0.15 mV.
nfet_01v8 at W = 0.42 um, L = 20 um fails the ss model's parameter check
as the PMOS of note 3.1 does, so keepers are at least 0.5 um wide.

1.15 Mid-code carry in the comparator at ff_70C
-----------------------------------------------

The DAC alone gives 2.79 to 2.85 mV at the mid-code carry at every
corner, but in the comparator a shift of SR moves the trip point by only
0.985 (tt), 0.99 (ss_0C) and 0.87 (ff_70C) of the same shift of SI. At
ff_70C the trip at code 0 therefore lies 3.16 mV below code -1. The same
mechanism as the hot offset (the trip level of XAMP against the reference
branch) is suspected. This failure is still open.

1.16 Start-up stall with the NAND latch
---------------------------------------

The comparator with the NAND one-pulse latch of note 1.9 stalled the
start-up from empty storage at ss_0C: VRECT stayed near 0.75 V from 10 to
20 us (the first-cut comparator passes 1.5 V by then), the chain testbench
ended at VRECT = 0.71 V with no turn-on in its last 10 cycles, and a copy
with both comparators unbiased no longer reached the power-good release.
The cause was not isolated in this revision, so the first-cut comparator
is kept and the NAND latch, the clamp on B and the second stage referred
to A (note 1.17) stay out of the product until they pass the start-up.

1.17 Clamp on B and a second stage referred to A
------------------------------------------------

A clamp that holds node B near the reference-branch node A while the
switch conducts, and a second stage that compares B with A through a
matched device, cut the turn-off delay to 22.8 to 30.2 ns (from 31.8 to
39.5 ns) and the hot drift of the zero-shift trip to 5 to 6.4 mV above
tt, and made the mid-code carry positive at every corner (1.6 to 2.6 mV).
A weaker clamp (L = 1.4 um) let B sit 230 mV above A and gave 49 to 53 ns.
A stronger one (L = 0.35 um) lowered the gain at B, so the second stage's
own offset reached the input and the ff_70C trip moved to 28 to 43 mV.
L = 0.35 um second-stage devices gave 17.7 ns at tt but 31 mV at ff_70C
through their drain-voltage mismatch. The comparators then drew 3.9 to
4.5 uA each at tt against the 3.5 uA budget. The delay still misses 20 ns,
and the start-up was not run with it.

1.18 Cross-coupled latch flipped by the solver
---------------------------------------------

A race-free one-pulse latch of two NOR latches (W set by F, BLK set by W
and CC, both cleared by ACB) held one closing per half-cycle at a 1 ns
step, but under ngspice's own step control both latches flipped high in
one 37 ns step at tt while node B rose, with every input idle, and the
switch never closed again. A bistable node has two solutions of the
discretized circuit equations, and with 2 or 30 fF on the node the
truncation check did not reject the jump. W and BLK are now dynamic
nodes with no regeneration, set from the driver and cleared by ACB, so
each has one solution. benches/comp_race.sp then gives one closing per
half-cycle at tt, ss_0C and ff_70C at a 1 ns, 2 ns and 5 ns cap and with
no cap (runs record).

1.19 Dynamic latch nodes charged by lvt leakage
-----------------------------------------------

At ff_70C the minimum lvt PMOS that sets W leaked enough to lift W from
VSS to VRECT within 0.2 us after ACB fell, so BLK set and no switch
closed at ff_70C even at a 1 ns step. The set devices of W and BLK are
regular-Vt PMOS, which leak far less while off.

1.20 Standing current of lvt logic when hot
-------------------------------------------

One comparator drew 5.86 uA at ff_70C and 1.9 V with its switch open
(operating point, AC low, ACB high, IB 1 uA and ITR 0.2 uA included),
against 4.34 uA at tt. Listing the device currents showed the off lvt
PMOS devices of the gate and the squaring inverters leaking 0.2 to 0.7 uA
each when hot (XDR2P 0.67 uA). Those four devices are regular Vt now,
which gives 4.44 uA at ff_70C. Turn-on comes 1 ns (tt) to 2.5 ns (ss_0C)
later and turn-off is unchanged; the 40 us start-up from empty storage at
ss_0C reaches 1.566 V at 20 us against 1.544 V before.

1.21 Second stage as a pair referred to A
-----------------------------------------

The clamp of B of note 1.17 was kept, with its own 0.1 uA for AL, and the
second stage became a differential pair, B against A, with a tail of two
resistor units from VRECT and a mirror load. At the comparator testbench
this gave 25.8 to 30.1 ns (from 35.6 to 36.9 ns), a hot drift of the
zero-shift trip of +3.1 to +3.4 mV and a mid-code carry of 2.80 to
2.82 mV at every corner. In the rectifier at tt and 1.9 V, reverse charge
fell to 3.06% but efficiency fell to 83.0%, and each comparator drew
5.4 uA, because the pair's tail carries about 2 uA at all times.

The start-up stall of note 1.16 came from this second stage, not from the
NAND latch. Below about 0.8 V the sinks are starved, A and B float
together a threshold below VRECT, the pair has no tail current and C sits
low, so the switch is held on through the reverse half-cycle. An NMOS
that pulls B low while ACB is high removes the stall.

A bias boost while the switch is closed (2 to 4 uA on A and B) gave 17.6
to 19.7 ns at the comparator testbench, but in the rectifier the boost
itself disturbed B while AC was only about 20 mV above VRECT, so the switch
opened about 27 ns after each closing and efficiency fell to 63.9%. Wider
input devices (33 ns) and a stronger clamp of B (25 ns, the second stage
then sets the lag) did not help. The delay row is still missed after this
fourth attempt.

1.22 Switch leakage at ff_70C
-----------------------------

Reverse charge at ff_70C read 6.3 to 6.9% while the comparator at that
corner opens the switch early rather than late. Splitting the current of
one switch over a cycle of the rectifier run at 1.9 V showed 0.9% of the
forward charge flowing back at turn-off and 5.6% flowing back during the
600 ns that the switch is open, at about 5.6 uA. The lvt switch (W = 48 um,
L = 0.35 um) leaks 4.3 uA at ff_70C with its gate at VRECT and AC 1.4 V
below (operating point of one device). The switches are now regular-Vt
devices at L = 0.18 um, which leak 1 nA there and give 83 Ohm at tt,
108 Ohm at ss_0C and 73 Ohm at ff_70C (50 mV across, gate at VSS), within
7% of the lvt device at half its gate area. The well-bias devices are
regular Vt as well. With this change the rectifier bench gave a reverse
charge of 1.11% and 1.31% at ff_70C (1.9 and 1.6 V), 2.83% at tt and
1.9 V, and 2.29% and 2.37% at ss_0C, and the start-up from empty storage
at ss_0C took 59.3 us (single runs of the rectifier and chain testbenches
on the schematic, with the comparator of note 1.21). The price is paid where
the switches conduct as diodes: with both comparators held passive, VRECT
at ss_0C now stops at 1.440 V, short of the 1.457 V power-good release
(1.552 V with the lvt switches), so that case stands in signoff/pending.

1.23 First stage at the comparator's node B
-------------------------------------------

After note 1.22 the comparator testbench still read 25.5 ns at tt and
1.9 V (code 0) against 20 ns. Loading the nodes one at a time with 10 fF
on a single-code copy of that deck moved the switch-off time by 8.2 ns at
B, 0.4 ns at SI and nothing at A, and ramps of 0.1, 0.2 and 0.4 mV/ns put
a lag of about 15 ns between the input and B crossing A. The lag sits at
B, where about 0.7 MOhm meets the junctions of every device on the node.
Steps taken, each read at tt and 1.9 V, code 0:

- input and reference sinks at 1 uA instead of 0.5 uA: 25.5 to 22.7 ns
- second-stage pair at L = 0.35 um: 22.7 to 20.2 ns
- feedback sink on B removed: 20.2 to 16.0 ns. It moved the slow trip
  point by 3.4 mV, which the production trim takes out, but helped the
  fast ramp less. The turn-on hysteresis it gave is not needed, because
  the one-pulse latch blocks a second closing.
- clamp of B three times wider: 16.0 to 14.6 ns

With these four the quiescent current at tt and 1.9 V read 20.29 uA,
because node A, now 0.1 V lower, lifted the resistor tail of the second
stage from 1.9 to 3.6 uA a comparator. A third tail unit brings the tail to
about 2.4 uA and the quiescent current to 18.4 uA, at the cost of 0.8 ns at
ss_0C. The clamp at W = 4 um, and the sinks, cascodes and clamp drawn as two
fingers with B (and A) between them, which halves their junctions on those
nodes, then gave 15.6 to 18.8 ns over ss_0C, tt and ff_70C (single runs of
the comparator testbench, worst of codes -16, -1, 0 and +15), a quiescent
current of 18.8 uA at tt and 1.9 V, and a reverse charge of 0.53% and
1.33% at tt (1.6 and 1.9 V) at an efficiency of 82.4 and 82.5%. Wider or
narrower second-stage devices, a lower inverter threshold after C, a
weaker clamp and smaller sinks were slower.

1.24 Switch opened again just after closing
-------------------------------------------

In the rectifier at tt and 1.6 V, mismatch seed 5 (codes 4 and -4), the
second comparator closed its switch and opened it again about 17 ns later
in most half-cycles. The one-pulse latch then held the switch open, AC2
rose 0.75 V above VRECT, the amplitude search could not settle and the run
gave no figure (rectifier testbench on commit ab86d4d). Replaying the
operating run with the node voltages saved showed why. With the clamp of B
at W = 4 um (note 1.23), B stayed only 30 to 50 mV above A while the
switch conducted, and this comparator's second-stage pair needs about
15 mV of B above A to hold C low. C sat at 0.4 to 0.5 V, near the
squaring threshold, and the kick at turn-on, when AC falls from about
0.2 V above VRECT to 10 mV within a few ns, carried it over. Replays with
the driver NMOS at W = 0.5 um and L = 1 um (a slower gate at turn-on), a
clamp at W = 2.5 um, and a second-stage pair of twice the width still
reopened the switch. The clamp is back at W = 0.84 um, where B stays 75 to
80 mV above A and C at 0.1 V while the switch conducts, and the seed runs
through. This gives back about 2 ns of delay: the comparator testbench
reads 14.8 to 20.9 ns over the corners (single run), so the delay row
misses by 0.9 ns at ss_0C and 1.6 V while reverse charge keeps a wide
margin.

1.25 Trim code 15 slow through the input-side switches
------------------------------------------------------

With the sign-magnitude trim DAC the comparator testbench read 22.7 ns at
ss_0C and 1.6 V for code 15 against 17.6 ns for code -16 (18.2 and
15.3 ns at tt and 1.9 V). At code 15 every input-side segment conducts,
and the nodes between SIN and the segment cascodes follow SIN. The sign
switches carried most of that capacitance, in triode at W = 2 to 8 um
and L = 0.5 um, about 130 fF of channel in all. As AC fell, their charge
fed the units in place of current through RIN, so SI stood about 1 mV
higher at the slow trip point than in the slow ramp, which reads as about
4 ns of delay. The sign switches and the half unit's switch are now
minimum devices (W = 0.5 um, L = 0.15 um), because only the cascodes set
the unit drain voltage. Code 15 now reads 17.7 ns and code 0 17.1 ns at
ss_0C and 1.6 V (single runs of the comparator testbench).

1.26 Crowbar through the idle second stage
------------------------------------------

With the second-stage tail cut in the opposite half-cycle, the quiescent
current at tt and 1.9 V read 27.8 uA at code 0, of which the comparators
drew 18.2 uA (quiescent-current testbench with the switch gates read
inside the core). A transient with the device currents saved showed
5.7 uA through XCUP alone. XBLK holds B low in that half-cycle, so XAMP is
on, and the minimum-length pull-up on C drove current back through XAMP
and XAMPR into the mirror diode XMD. The pull-up is now a stack of two
regular-Vt devices at W = 0.42 um, L = 15 um, which passes a few tenths
of a uA and still holds C about a threshold above A. The comparators then
drew 8.0 uA together in the same transient.

1.27 Turn-on blank set by the supply
------------------------------------

The first blank charged its 35 fF capacitor through a regular-Vt PMOS
starved by its length, whose current goes with the square of its overdrive.
In the rectifier testbench at 100 uA the blank read 12 ns at tt and 1.9 V,
9.5 ns at ff_70C and 1.9 V, 14 to 18 ns at ss_0C and 1.9 V and 20 ns at tt
and 1.6 V, where about 20 ns was wanted at ff_70C and the kick of note 1.24
came about 17 ns after closing. The capacitor is now discharged through
XBDS, a copy of the IB diode, and is 20 fF (3 x 3 um), so the blank reads
30 ns at tt and 1.9 V, 37 to 44 ns at ss_0C and 1.9 V and 23 ns at ff_70C
and 1.9 V (single transients of the rectifier with the node voltages
saved). The switch closed once in every cycle of these runs.

1.28 Wide clamp of B under mismatch
-----------------------------------

The clamp of B at W = 4 um (two fingers), with the turn-on blank of note
1.27 to ride out the kick at closing, read 17.6 ns at ss_0C and 1.6 V in
the comparator testbench. In the rectifier at ss_0C and 1.9 V, mismatch
seed 2 (codes 0 and -6), the amplitude search ended at VRECT 1.844 V
against 1.9 V, and replays with the node voltages saved showed C at 0.67
to 0.75 V while the switch conducted, with B only 38 mV above A. This is a
standing state, not a kick, so the blank cannot cover it. The wide clamp
also conducts at balance and lowers the gain from SI to B to about 3, so
the second stage's offset reaches the input. The untrimmed trip points of
seed 4 at tt and 1.8 V read -23.3 and +57.9 mV, beyond the 43 mV reach, and
in the rectifier at tt and 1.6 V comparator 2 of that seed stored code -16
and kept 12.2 mV. A wider XCLR, which raises AL and with it the clamp
level, gave 18.9 ns (W = 2 um) and 20.1 ns (W = 3 um) at ss_0C and 1.6 V
and +41.0 and +34.6 mV on comparator 2 of seed 4. The clamp is back at
W = 0.84 um, which reads +35.5 mV there and 15.6 to 19.5 ns over tt,
ss_0C and ff_70C at 1.6 and 1.9 V (single runs of the comparator
testbench, worst of codes -16, -1, 0 and +15). In the rectifier with the
narrow clamp, seeds 1 to 5 at tt and 1.6 V stored codes from -12 to +5 and
kept at most 1.21 mV. The price is reverse charge: at ss_0C and 1.9 V it
reads 1.84% nominal and 1.36 and 2.54% for seeds 1 and 2, against 0.89%,
1.01% and 1.58% with the wide clamp (single rectifier runs).

1.29 Second closings under ngspice's own step control
-----------------------------------------------------

benches/comp_race.sp at ss_0C and 1.9 V gives one closing per half-cycle
in its 1 ns run and in a run capped at 5 ns with trtol = 7, but two or
three in most cycles of its uncapped run, where VRECT ends at 1.70 V. The
comparator of commit 475538a gives one closing per half-cycle in all
three, and the comparators of commits 5b62a92 and a3fcfb4, with the turn-on
blank and the latch set from ED, give two in the uncapped run. The cause
is not isolated yet. The command testbenches cap the step at 5 ns or less.
With the ACB input of note 1.31 and both latches armed at the start, the
uncapped run closes twice in 6 of its 10 cycles and VRECT ends at
1.897 V, while the 1 ns run closes once in every cycle. With 1 pF on each
test output it closes twice in 7 of 10 cycles.

The cause is the blank itself. Once F rises, Z falls, the series XNDZN
opens the pull-down of D and XNDZP holds D high, so D, E, F and Z form a
loop with two stable states for as long as ED is high. A replay of the
uncapped run with the comparator's nodes saved shows one step of 7.5 ns
(1.113 to 1.120 us) in which D, F and Z all change state while C and CC
stay high and AC1 is still 0.12 V below VRECT at the start of the step.
Nothing in the circuit set the loop. The step's equations have a second
solution with the switch closed, and Newton's method landed on it. The
same deck with ngspice's own step control and trtol = 1, or with trtol = 7
and reltol = 1e-4, closes once in every half-cycle at the same instant as
the 1 ns run (1.143 us against 1.142 us), and a 20 ns cap at the default
tolerances closes twice in 8 of 10 cycles, so the second closing goes away
as the error control is tightened and is not a property of the circuit.
The pull-down of D while the comparator is on is XND1N and XNDZN in series
(0.84 um each, lvt), so a physical disturbance must lift D past the
threshold of the first driver inverter against that pair to set the loop.
The command testbenches cap the step at 5 ns, where the deck closes once,
and benches/comp_race.sp now carries the two tighter uncapped runs beside
the default one.

1.30 Larger steps on the reference side
---------------------------------------

The trim sweep over 40 seeds at tt (make run-trim-seeds, circuit of commit
ef5daeb) read a largest step above 3 mV on 19 of the 40 seeds, at most
3.21 mV, although every sweep was monotonic and reached at least 41.6 mV.
Of the steps above 3 mV, about four in five lay between negative codes.
The DC testbench of the DAC (tests/cases/trim_dac_codes.sp, tt) showed
why: the reference side stepped by 2.818 mV and the input side by about
2.73 mV, because the input side's keepers take about 3 % of each unit
from VRECT and the reference side had none. Halving the input-side
keepers brought the input side only to 0.983 of the reference side in the
same testbench, and note 1.14 had found weaker keepers too slow with SIN
low. The reference side now has the same keepers, on T4 beside each
cascode and fed only while their segment is selected, and both sides step
by 2.73 mV. Over the same 40 seeds the DAC alone went from 5 of 80 DACs
above 3 mV (at most 3.083 mV) to none (at most 2.991 mV), with the reach
at least 39.6 mV (DC testbench, the DAC alone). The comparator reads a
largest step of 2.874 mV and a reach of 43.27 mV at tt (trim_sweep,
nominal), and the delay is unchanged (19.49 ns at ss_0C and 1.6 V). Over
the 40 seeds of make run-trim-seeds the largest step is above 3 mV on 9
seeds, at most 3.138 mV, and 10 of the 19 steps above 3 mV now lie at the
carry from code 11 to 12, where segment C replaces segments 0 and 1 and
seven units change place.

1.31 Switch closed with AC low during start-up
-----------------------------------------------

The chain at ff_70C with every trim pin low (make run-trim-low) and the
load-drop chain at ff_70C, both on the circuit of commit f216eaa, stalled
with VRECT at 0.87 to 0.90 V, and no switch turned on and off in the last
cycles. A replay of the first 30 us with the comparator's nodes saved
showed comparator 1 holding its switch on with AC1 at 6 mV, in the
opposite half-cycle. The second-stage tail is off there (note 1.26), and
at VRECT below about 0.9 V the long regular-Vt pull-up on C passes less
than the leakage that pulls C down at 70 C, so C fell, D rose and the
switch shorted VRECT to the grounded AC node in every cycle. ACB is now a
fourth input of the NOR that drives D, a series PMOS in its pull-up and an
NMOS to VSS, so D is held low whenever the opposite AC node is high. ACB
is near VSS through the pair whenever the own AC node is above VRECT, so
the turn-on is not delayed. The same replay with the fourth input brings
VRECT to 1.39 V at 10 us and 1.91 V at 20 us.

1.32 Comparator delay against drawn wiring
------------------------------------------

The drawn comparator first read 45.7 ns in the delay testbench at ss_0C and
1.6 V (section 7). To see what the circuit can carry, the schematic was run
with its estimated wire loads raised to what a compact drawing can reach:
B 3 fF, C, SX, DR and AL 4 fF each, A 10 fF, SIN and SREF 20 fF (comp_delay,
ss_0C, 1.6 V, circuit of commit dc93018, one change at a time). The delay
went from 19.5 ns to 24.42 ns. Putting A back to 2 fF left it at 24.42 ns,
and SIN and SREF at 15 fF gave 24.25 ns. B back to 1 fF gave 22.19 ns, and
C, SX, DR and AL back to 1 fF gave 21.83 ns, so the delay rises with the
capacitance on B and on the second stage, roughly as its square root. A
probe of the fast ramp showed why. B starts 36 mV above A when AC crosses
the trip point, and C then climbs from 0.2 V to the squarer's threshold
near 0.7 V over about 14 ns, because B approaches A only as fast as the
ramp drives the input stage. Against the raised loads, a tail of two
resistor units gave 23.15 ns, the clamp of B at 1.5 um 23.03 ns, AL at
twice its current (L = 2 um) 22.64 ns, and the second-stage pair at twice
its width 23.91 ns. The tail, clamp and AL changes together gave 20.23 ns
and moved the trip point at code 0 by 5 mV. A squarer with a lower
threshold (NMOS at 2 um, PMOS at L = 1 um) gave 26.77 ns, because its
larger gate slows C. None of these meets 20 ns with margin for the drawn
wiring, and the faster variants cost up to 1.6 uA of quiescent current
against about 2 uA of room at tt and 1.9 V.

1.33 Comparator delay with the extracted wire loads
---------------------------------------------------

These runs are on copies of the comparator, and none of their changes is in
spice/comp.spice yet, because the drawn comparator would have to follow. The
schematic was run with every estimated wire load replaced by the total
that Magic extracted for the same net from the drawn comparator and its
trim DAC (capacitance only, a coupling capacitor counted on both of its
nets), for example B 6.6 fF, A 15.0 fF, C 8.3 fF, SX 9.9 fF, DR 5.3 fF, AL
7.1 fF, CB 26.3 fF, SI 38.3 fF and SR 37.6 fF. The comparator testbench
then read 34.6 to 36.1 ns at ss_0C and 1.6 V (codes -16, -1, 0 and +15,
circuit of commit 5ebce90). Each node of the fast run was compared with
the slow run at the same AC level. At code 0, B reached its value at the
slow trip point 18.8 ns after AC crossed that point, C followed 10.5 ns
later, CB 4.4 ns after C, and the driver took 1.3 ns. An AC analysis at
the trip point gave 2.05 MOhm and 10.4 fF at B (21 ns) and 0.98 MOhm and
10.9 fF at C (10.6 ns). Each stage lags a ramp by about its own time
constant, so the delay is close to their sum. The time constant of B is
its gain divided by the input transconductance and multiplied by its
capacitance. RIN sets both the input transconductance and the trim step,
so at a given wire load only the gain at B is left to trade.

A second-stage pair that decides at a set offset above A, made by a mirror
diode XMD 1.25, 1.5 and 3 times as wide as XLOAD (with XCLA three times as
wide in the last case), read 35.9, 36.8 and 48.6 ns and moved the trip
point at code 0 by +2.8, +5.9 and +23 mV. Moving the decision level does
not shorten the lag, and higher above A the clamp lowers the gain at B, so
C rises more slowly.

1.34 Second stage and squarer at turn-off
-----------------------------------------

Two changes after B helped, each read at ss_0C and 1.6 V against the
extracted loads. Two more tail units from VRECT, switched in by E while
the switch is closed, gave 31.0 to 32.5 ns over the four codes. Two
minimum inverters between C and the squarer, so that the first stage to
switch on C drives a short wire and not the 26 fF of CB, gave 34.1 ns
alone and 30.0 ns with the boosted tail (first NMOS at W = 0.84 um). A
boost of three units in series in place of two was 0.8 ns slower. Positive
feedback did not pay. A capacitor from the first buffer output to B (0.5
and 1 fF) or from the second to C (2 fF), and a 0.1 uA sink on B switched
in by the buffer while the switch is closed, changed the delay by -0.4 to
+1.2 ns. A pull-up on C with its gate on CB either held C high, so the
switch never closed (L = 2 and 4 um), or loaded CB and was 1.5 to 2.5 ns
slower (L = 8 and 15 um).

1.35 Shunt of B under mismatch
------------------------------

A 1 MOhm resistor from B to A lowers the resistance at B and gave 33.6 ns,
and 23.6 ns with the boosted tail and the buffer. A resistor would draw
about 0.8 uA from A whenever B is low, before every turn-on, so the shunt
is a PMOS (XSH) with its gate on AL, which passes a few tens of nA with B
below A, in series with XSHE, which is on only while E is low. At W = 1.26
um it read 22.4 ns at ss_0C and 1.6 V, 17.8 ns at tt and 1.8 V, 19.8 ns at
ss_0C and 1.9 V and 16.3 and 15.8 ns at ff_70C (1.6 and 1.9 V). The trim
testbench at tt over 10 seeds then read untrimmed trip points from -20.9
to +67.5 mV (sigma 23.4 mV, three of 20 comparators beyond 40 mV), against
-14.4 to +22.3 mV (sigma 9.7 mV) for the circuit of note 1.33. A DC sweep
at tt and 1.8 V shows the cause. 10 mV in series with the gate of XAMP moved
the trip point by 7.8 mV, against 1.4 mV without the shunt, because the
shunt lowers the gain at B and lets the offset of the pair and its mirror
reach the input.

A minimum shunt passes 4.3 mV of the same 10 mV. With it, the pair was
taken to W = 1.68 um and the mirror to W = 2 um, each as two fingers of the
old device. The pair alone gave 23.1 ns and untrimmed trip
points up to +40.0 mV (one of 20 beyond 40 mV), and with the mirror as
well the trim testbench reads -10.8 to +36.3 mV (sigma 13.0 mV) and a
residual within 1.3 mV. The shunt at L = 0.5 and 0.7 um passes 1.9 and 1.7
mV but reads 28.8 and 29.7 ns, and without it the wider pair reads 29.0
ns.

1.36 Quiescent current of the boosted tail
------------------------------------------

With the circuit of note 1.35 and a boost of two units, the quiescent
current testbench at tt and 1.9 V read 18.37 uA at the stored codes and
20.82 uA at codes -16, against 16.48 and 18.27 uA for the circuit of note
1.33 (both with the extracted wire loads). The comparators drew 9.68 uA,
8.47 uA with the boost removed and 9.37 uA with the buffer removed, so the
boost took most of the rise. At no load the switch still stays closed for
long enough in each half-cycle, and longer at code -16, whose trip point
lies 45 mV lower. Four units in series read 17.70 and 20.02 uA and
24.88 ns at ss_0C and 1.6 V, against 23.66 ns with two. A boost of
six units in series, half the tail current, reads 17.56 and 19.60 uA.
With the extracted loads the comparator testbench then read 25.5 ns at
ss_0C and 1.6 V, 24.2 ns at ss_0C and 1.9 V, 20.1 ns at tt and 1.8 V and
17.1 and 17.0 ns at ff_70C (1.6 and 1.9 V), against 36.1 ns at ss_0C and
1.6 V for the circuit of note 1.33. The 20 ns row is missed at ss_0C and
at tt, so the copy is not taken into the product. The fastest version tried, 22.4 ns at ss_0C and 1.6 V (note 1.35),
took the untrimmed offset beyond the trim reach.

The weaker boost is not clean either. In the rectifier at ss_0C and 1.9 V,
mismatch seed 1 (codes 9 and -3) ended at VRECT 1.847 V, more than 2%
short of 1.9 V, and the trim testbench gave no figure for seed 5, whose
decision transient for comparator 2 stopped with too many iterations
without convergence. With two units both ran through (reverse charge 1.70%
on seed 1). The cause of either failure is not isolated yet.

2. LDO and OTA
==============

2.1 Low crossover frequency
---------------------------

The first OTA input pair (W = 12 um, L = 3 um) ran in moderate inversion at
W/L = 4 and gave 7.2 uS instead of the expected 15 uS, so the loop crossed
at 22 to 26 kHz instead of about 50 kHz. The pair was changed to
W = 24 um, L = 1.5 um with the same area, and the Miller capacitor was
reduced from 20 pF to 11 pF.

2.2 No-load phase margin
------------------------

With Cc = 11 pF and a 50 kOhm nulling resistor the no-load margin fell to
53.7 degrees at ss_0C and 1.9 V, because the no-load output pole sat close
to the new crossover. The nulling resistor was raised to 100 kOhm, which
moves the zero onto that pole and gives at least 63 degrees at every
corner.

2.3 Testbench read-out
----------------------

The first loop-gain bench lost its transient vectors when the AC plot
became current, and ngspice's meas prints its results as ``name = value``,
which the sign-off reads as figures. The bench now keeps the transient plot
by name, writes the loop gain to a file, and the phase margin is computed
in horvel.post.

2.4 No-load margin against the divider current
----------------------------------------------

To save quiescent current the feedback divider was raised from 2 x 300 kOhm
to 2 x 600 kOhm. At no load the divider current is all that the pass
device carries, and its output pole moved down toward the crossover, so
the no-load phase margin at tt and 1.9 V fell from 62.7 to 45.5 degrees
(46.2 degrees at 1.6 V). A feed-forward capacitor of 2, 4 or 7 pF across
the top resistor read 45.0, 44.5 and 43.7 degrees, because the testbench
breaks the loop at FB and the capacitor then only loads VOUT. The divider
is 2 x 450 kOhm, 1.33 uA at 1.2 V, which gives 52.6 to 55.5 degrees over
tt, ss_0C and ff_70C at 1.6 and 1.9 V (single runs of the LDO testbench).

3. Reference
============

3.1 Start-up pull-up too strong
-------------------------------

A single pfet_01v8 (W = 0.42 um, L = 20 um) as start-up pull-up passed
132 nA at tt, so the sense node sat at 0.37 V and the injector stayed
partly on. A stack of four devices passes 14 to 43 nA. At ss the
W = 0.42 um, L = 20 um bin of pfet_01v8 fails the model's parameter check
(Pclm below zero) and aborts the run, so the stack uses L = 15 um.

3.2 Output mirror ratios set by width
-------------------------------------

The first output mirrors set their ratios by device width (1, 2 and 5 um).
The lvt PMOS current per micron changes with width, so IB1 came out at
0.87 uA and ITR1 at 0.225 uA. Identical unit devices (W = 1 um,
L = 4 um) give 0.993 and 0.199 uA.

3.3 IBO mirror error
--------------------

The IBO mirror with L = 4 um regular NMOS read 5% high from DIBL, because
the diode sits at 0.59 V and the output near 1.3 V. With L = 8 um the error
is 2.6%.

3.4 Power-good during the supply ramp
-------------------------------------

On both supply ramps PG followed about half of VRECT while VRECT was below
0.5 V, through the lvt pull-ups of the gate and the coupling to VRECT.
Regular-Vt pull-ups and 50 fF of MIM on PG keep it under 10 mV at every
corner.

3.5 False supply current from trapezoidal ringing
-------------------------------------------------

A supply step in the reference bench showed 1.74 uA of own current where
the operating point gave 1.46 uA. The cause was trapezoidal ringing on the
lightly loaded PG node. The reference benches use Gear integration.

3.6 Composite mirror devices
----------------------------

R_REF's mirror devices built as two pairs in series gave 6.6% less current
than a single unit, because a series stack gains less from its drain
voltage, so every output current would have moved. The converter keeps
single devices, every PBR unit is now W = 2 um, L = 8 um, and only the
ITR outputs are composite.

3.7 Step gain set by the shared mirror
--------------------------------------

With W = 1 um, L = 4 um PBR units the trim step gain varied by 4.1 to 4.7%
(one sigma) from seed to seed, mostly through XPP1 and XPP2, which both
comparators share. The larger units and four-device ITR outputs bring it
to 2.4%.

3.8 Start-up injector hidden by the ramps
-----------------------------------------

With the start-up injector XSI removed, the reference still started on the
1 us and 100 us supply ramps at every corner, because leakage and ramp
coupling kick the beta multiplier out of its zero state. The start-up
testbench therefore also releases a copy held in the zero-current state,
which stays off without XSI and starts in 1.6 to 3.2 us with it.

3.9 Converter margin after the larger mirror units
--------------------------------------------------

With the W = 2 um, L = 8 um PBR units the gate capacitance on PBR grew
about four times, and the converter loop fell to 44.9 degrees at tt and
1.9 V. Doubling the Miller capacitor gave only 47.7 degrees. A 500 kOhm
resistor in series with the 0.25 pF Miller capacitor puts its zero in the
left half-plane near the crossover and gives 53.2 to 55.0 degrees at the
three corners (bias testbench).

3.10 Power-good release above the passive supply
------------------------------------------------

With both comparators held passive (make run-passive, ss_0C, the paper
amplitude of 2.40 V), VRECT stopped at 1.440 V with the regular-Vt
switches of note 1.22 and at 1.444 V after the quiescent cuts of notes 1.26
and 2.4, short of the release at VREF * 17/7 = 1.457 V, so power-good never
asserted. The divider is now fourteen units with the tap six units up, and
PG rises at VREF * 14/6 = 1.400 V and falls at VREF * 13/6 = 1.300 V. The
passive start-up then asserts PG at 97.3 us with VRECT at 1.403 V, and
the chain at ss_0C with the comparators active still starts in 57.8 us
with VOUT at 1.1982 V and a VRECT peak of 1.788 V (single runs on the
schematic). The divider current rises by a fifth, from seventeen units to
fourteen.

4. Shunt clamp
==============

4.1 Compensation
----------------

The first compensation (1.2 MOhm with 4 pF from the shunt gate) moved
VRECT by 75 to 80 mV on a 150 uA to 50 uA step, overshot by 9 mV and
peaked at 2.01 V. A sweep of both values gave 4.8 MOhm with 2 pF, the
largest resistor with no overshoot at 150 uA and 10 uA.

4.2 Gate drive at ff_70C
------------------------

With the input-pair bulks on the tail node the tail sat at 0.86 V at
ff_70C, the shunt gate could rise only to 0.76 V, and the shunt gave
155 uA at 1.95 V. With the bulks on VRECT the body effect lifts the gate
ceiling to 0.93 V and the shunt gives 438 uA at 1.95 V.

4.3 Slow response from idle
---------------------------

From idle at VRECT = 1.90 V, a 100 uA surplus peaked at 2.07 V at tt,
because the 0.25 uA tail slews the loop slowly while the pair sees only a
few mV. The pair output now drives a small NMOS whose current is mirrored
up 190 times into the shunt gate, a follower holds the pair output at a
floor just below the shunt threshold, the tail is 1.0 uA and the
compensation is 6 MOhm with 10 pF. The peak is now 1.939 V at tt and
1.945 V at ff_70C.

4.4 Leakage through the lvt mirror
----------------------------------

With lvt devices in the new PMOS mirror the idle shunt current was 0.14 uA
at tt and 1.8 uA at ff_70C, also with IB open, because the mirror's off
leakage was multiplied by 48 in the shunt. Standard-Vt PMOS cut it to
20 nA.

4.5 Divider bypass against the start-up ramp
--------------------------------------------

A 1.6 pF capacitor across the upper divider gave 0.83 uA of shunt current
on a 10 mV/us start-up ramp at ss_0C, because the ramp current through it
lifts the tap. It was reduced to 0.8 pF (4.9 nA at ss_0C).

4.6 Compensation resistor against corner
----------------------------------------

With 8 MOhm the 150 uA step from idle rang by 10 mV at ss_0C. With 5 MOhm
there was no ringing, but the 100 uA step from idle peaked at 1.949 V at
ff_70C. 6 MOhm is the compromise, and no value meets both corners with
margin.

4.7 Loop phase margin at high surplus
-------------------------------------

With the real reference, storage capacitor and VREF source, the clamp loop
has 15 to 23 degrees of phase margin at 100 to 150 uA of surplus. It
crosses near 1 MHz, where the storage integrator and the pole at X bring
the phase to about -160 degrees, and its gain grows with the shunt
current. Removing XCF made it unstable, and XRZ = 3 MOhm gave 30.5 degrees
but raised the surplus peaks to 1.953 and 1.956 V at tt. Note 4.10 gives
the fix.

4.8 Ringing hidden by the time step
-----------------------------------

The clamp testbench's 0.5 us maximum step could not resolve ringing near
the 1 MHz crossover, and Gear damps it, so its step responses never showed
the low margin. A 15 uA step at 150 uA run with a 5 ns step rings with a
period of about 0.8 us. Stability is now judged on the loop gain.

4.9 Overshoot in a start-up with no load
----------------------------------------

With no load, at the amplitude that gives the corner's VRECT at 100 uA,
VRECT rises at about 50 mV/us and peaks at 1.962 V (tt), 1.968 V (ff_70C)
and 1.953 V (ss_0C) before the clamp takes the surplus. The clamp is too
slow from idle for that slope. The floor held X, so after idle COMP sat
far below the level needed for 100 uA and charged through 6 MOhm into
10 pF while VRECT stayed 15 to 20 mV above the trip. Note 4.10 gives the
fix.

4.10 Segmented compensation resistor and the floor on COMP
----------------------------------------------------------

One 6 MOhm device put half of its poly capacitance (about 110 fF) lumped
on X, a pole near 200 kHz below the 1 MHz crossover, and the 0.8 pF XCF
added loop gain at high frequency. XRZ is now twelve series segments (the
same 6 MOhm, with its capacitance spread along the line as it will be
drawn), XCF is 0.2 pF and the tail 1.5 uA. The floor follower now holds
COMP instead of X, so the integrator starts near the shunt threshold. The
margin is 53.8 degrees at tt and 57.7 at ff_70C at 150 uA (clamp
testbench), the surplus peaks 1.937 to 1.945 V, and the no-load start-up
peak 1.945 V at tt (unloaded testbench). The segmentation carries most of
the gain, so the extracted resistor must confirm it.

4.11 Pair balance below the sweep start
---------------------------------------

With the floor on COMP the pair balanced low and put 1 uA of shunt
current at 1.910 V, below the 1.91 V start of the testbench's sweep, so
its measure found nothing. The offset came from X sitting far below
MIRROR. A wider mirror load and a narrower XM2 and XDA lift 1 uA to 1.912
to 1.914 V.

4.12 Rejected compensation changes
----------------------------------

A source resistor on XM2 raised the margin, but the larger swing of X ran
into the tail voltage and the surplus peaks rose to 1.957 to 1.99 V. A
lower XRZ, alone or with a larger tail, fixed the margin with peaks of
1.95 to 1.99 V.

4.13 No-load overshoot from proportional error
----------------------------------------------

The no-load start-up still peaked at 1.954 V at ff_70C. The shunt reached
its current within about 1 us of the trip, so the response was not slow.
COMP starts at its floor, though, and X has to sit about 0.3 V above COMP
to carry about 100 uA, which takes 15 to 20 mV of VRECT above the trip,
while the integrator charges 10 pF with under 0.1 uA. A slew boost that
charges COMP and the shunt gate only while X leads COMP well brought the
peak to 1.943 V (ff_70C), 1.939 V (tt) and 1.933 V (ss_0C). A first
version tapped from D2 or from X cost 2 to 3 degrees at 150 uA, and
short-channel boost mirrors carried far more than their ratio, so the
boost senses the shunt gate through its own diode with 0.5 um devices.

5. Testbenches
==============

5.1 Amplitude search on storage current
---------------------------------------

The first amplitude search looked for zero net current into the storage
capacitor. Once VRECT has settled, that current is zero at any amplitude, so
the search stopped with VRECT 2.3 to 2.6% off its target in 7 of 16
rectifier runs. The search now aims at the mean VRECT over the measured
cycles plus its slope times 10 us.

5.2 Switch current metered with the storage capacitor
-----------------------------------------------------

The first split top level put the storage capacitor on the switches' side
of the meter, so the metered storage current was zero by construction. The
switches now have their own pin (VSW), joined to VRECT at the top level.

5.3 Trip point read on the AC node
----------------------------------

As the switch opens, the gate edge kicks the AC node through the switch by
about 0.6 mV, and a trip point read on the node at the gate crossing came
out 0.6 mV high. The trip point is now the tester's setting at the gate
crossing.

5.4 Early opening after a fast fall
-----------------------------------

A 300 mV/us fall that stopped a few mV above the trip point made the
comparator open at once, so the trim sweep could not find the trip point at
codes 12 and 13. The tester now slows to 30 mV/us over the last 10 mV before
each slow ramp.

5.5 Decisions against the residual ramp
---------------------------------------

With the decision read after a static hold and the residual read on a
4 mV/us ramp, the two disagreed by up to 0.5 mV near the tester offset and
the residual reached 1.94 mV. The decision now reads the switch as the
4 mV/us ramp reaches the offset, so it agrees with the residual reading.

5.6 Testbench time-outs
-----------------------

The chain runs were stopped by the 30-minute default time-out on a loaded
machine. The chain now has 60 minutes, the trim sweep 45.

5.7 Comparison operators in ngspice control blocks
--------------------------------------------------

In a control block, ``let x = a > b`` redirected output to a file named
b. The decks use ``gt`` and ``lt``.

5.8 Time step and the reverse charge
------------------------------------

With the latch race gone, the command testbenches first ran every deck at a
5 ns cap. In benches/comp_race.sp at ss_0C that read 2.55 uA of reverse
current against 3.16 uA at 1 ns, and ngspice's own step control read
1.55 uA, because the reverse-current ramp at each turn-off lasts only tens
of ns. The runs that integrate switch currents (the rectifier's and the iq
testbench's measurement run) therefore keep a 1 ns cap and trtol = 1, and
only the searches, decisions and start-ups run at 5 ns.

5.9 Amplitude search ended before VRECT settled
-----------------------------------------------

In the injected-offset run at ss_0C on commit 2bf7c54, seed 1 failed at
both signs: the search projected VRECT to 1.90 V, but the mean over the
measured cycles was 1.846 V because VRECT was still rising. The 5 ns and
1 ns runs at that amplitude agreed within 4 mV, so the step was not the
cause. The same seed passed on commit 69da68f. The 2% check on the mean is
kept, so such a run fails rather than reporting a figure at the wrong
VRECT.

5.10 Step pacing in the clamp and delay testbenches
---------------------------------------------------

The clamp and comparator-delay testbenches took about 13 and 6 minutes a
corner in CI, because ngspice has one maximum step for a whole transient.
The clamp testbench ran 4 ms at 0.5 us with its eight loop-gain copies in
the transient, and each of its three operating points went through gmin
stepping with all eighteen copies. The delay testbench ran each 7 us hold at
the 1 ns that its ramp needs.

Both testbenches now run under ngspice's own step control and take a fine
step only where a figure needs it. Two capacitors on their own nodes, whose
sources swing in quadrature from a set time (a step pacer), bound the step
through the truncation check on their charge, to 0.94 times the nominal
step at most in these runs. The delay testbench paces its fast ramp at 1 ns and
its slow ramp at 3 ns. The clamp testbench is capped at 5 us and paced at
0.5 us over its first 200 us, which hold the start-up ramp and the sweep's
first crossing, and each forced level is read at a PWL point. The loop-gain
copies are a testbench of their own (benches/clamp_loop.sp). Both decks
check the largest step over each paced window and give no figure when it
is too long. The runs record gives the run times and figures before and
after.

Two other ways did not work. Under ngspice's own step control over the whole
delay run (20 ns cap, a direct ngspice run at ss_0C and 1.6 V), the delay
read 0.3 to 1.0 ns short and one trip point 0.15 mV high. A single clamp
deck that switched between its transient and loop-gain circuits by
``.if`` and alterparam could not be read, because any ``.if`` in a deck
with the kit's model files left kit parameters undefined.

5.11 One ngspice session per netlist
------------------------------------

Each command-testbench run was once a deck of its own, so ngspice read the
netlist and the SKY130 models again for every run. In a trim decision at tt
that took about 1.3 s of 6.5 s, against 4.6 s in the transient (ngspice
rusage). Runs that share a netlist and a temperature now share one ngspice
process in pipe mode. Before each ``tran``, the run sets
trtol and every DC, PWL and SIN source again by ``alter``, so it does not
inherit a value from the run before it, and every ``tran`` solves its own
operating point. An operating run at tt played after another one in the
same session gave the same waveform file, byte for byte, as in a fresh
session, and the 16 tester runs of one trim seed gave the same files in
forward and in reverse order.

The session results are not bitwise those of separate decks. The netlist
reader takes the 1.2 V trim pin level as 1.2000000000000002, while
``alter`` reads it exactly, and that last-place difference moves the time
steps. A session run without the alters matched its deck exactly. With
them, the production codes of seeds 1 to 3 at tt and of the rectifier at tt
and 1.6 V were unchanged, trip points moved by at most 0.015 mV,
efficiency by 0.015 points and reverse charge by 0.002 points.

5.12 Run time of the command testbenches
----------------------------------------

After the sessions of note 5.11 the transients themselves set the run
time, because each is held by ngspice's truncation control at the switch
and comparator edges rather than by the step cap. Three more ways were
measured. The amplitude search now starts near the amplitudes it found at
every corner, with the slope seen between its first two points, and
usually stops after one or two operating runs instead of three or four. A
10 ns cap on the chain's 150 us start-up gave the same VOUT within 0.05 mV
and the same peak within 0.5 mV at ss_0C but saved only 4% of the run, so
the start-up stays at 5 ns. A step pacer over the ten measured cycles of
the fine run, with the five settling cycles at 5 ns, gave the same
efficiency and reverse charge within 0.004 points at tt and ss_0C but
saved only 4 to 17% of that run (161 to 163 s against 167 to 193 s on a
loaded machine), because the settling cycles took more Newton iterations
and rejected steps at the larger step, and it was not kept.

5.13 Measured cycles carried on from the operating run
------------------------------------------------------

The measured cycles were first carried on from the last 5 ns operating run
of the amplitude search in the same transient, paused at 15 us and resumed
under a step pacer. ngspice applies trtol from the start of a transient
only, and an ``option trtol`` given at the pause is ignored on resume. At
trtol = 7 under a 0.9 ns pacer the rectifier at ss_0C and 1.9 V read
0.841% reverse charge against 0.885% from a separate 1 ns run at trtol = 1
(0.885% over cycles 6 to 15 of that run), and 1.525% against 1.562% at tt.
With trtol = 1 through the whole operating run, each 5 ns run took 47 s
instead of 19 s at tt, and the carried-on cycles still read 1.548% against
1.566%, because the state that the 5 ns run leaves settles again at 1 ns
over about ten cycles.

The measurement is therefore a separate run at 1 ns and trtol = 1 again,
now 10 cycles long and measured over its last 4. Over cycles 7 to 10,
efficiency and reverse charge are within 0.03 points and 0.2% of their
values over cycles 6 to 15 at tt and at ss_0C (1.9 V), and the run takes
two thirds of the time.

5.14 Quiescent current at the end codes
---------------------------------------

The quiescent-current testbench first measured the end codes at the
amplitude found for the stored codes, because with no load the current
hardly depends on the amplitude. At codes -16 and -16 (tt, 1.6 V) VRECT
fell to 1.421 V, because the trip point sits 45 mV below the stored one and
the switches conduct in reverse with no load to hold VRECT up. An amplitude
search at each end code, started from the stored codes' amplitude, took two
runs at codes -16 and four at codes 15 (1.46 V heading for 1.63 V between
1.87 and 2.55 V), and the testbench took 350 s against 115 s before. The
end codes now run at the stored codes' amplitude with VRECT held at the
corner's level by the tester's supply through 1 Ohm, which leaves the
current from VRECT into the comparators, reference and LDO as the figure.

5.15 Operating runs that follow the last digits
-----------------------------------------------

The rectifier at ss_0C and 1.9 V, run twice from the same decks and
commands, once under the sign-off tool and once with the testbench's own
environment variables set by hand, gave node voltages that differed in the ninth digit
two picoseconds into the first operating run. The amplitude search then
parted: 2.7889 V gave VRECT heading for 1.8994 V in one, 2.7896 V gave
1.8501 V in the other, and reverse charge came out at 0.858% and 0.887%.
In the chain at ss_0C, adding the 1 pF pad loads on the test outputs moved
the second amplitude run from VRECT heading for 1.6001 V at 2.4373 V to
1.5795 V at 2.4384 V. The same runs repeated within one environment
give the same files, and a measured run gives the same figures fresh, after
another measured run and after an operating run in one session, so the
testbenches keep their sessions. A difference of a few parts in 10^9 thus
grows to 3% of reverse charge, which points at the switching at ss_0C
rather than at the testbench, and it sets how many amplitude runs a
testbench takes. In the 150 us chain start-up at
ss_0C the comparators closed twice in one half-cycle at 111 us (comparator
1) and 119 us (comparator 2), outside the measured cycles.

5.16 Testbench time against the CI budget
-----------------------------------------

The CI run of commit 475538a summed 391 bench-minutes against a budget of
180. The command testbenches were changed as follows, without a change of
corner, supply, seed, step cap or measured window length of any row:

- Tester runs read the test output through the tester's pull-up and end
  once it shows the switch open, decisions approach the tester offset over
  2.5 mV instead of 5 mV, and trip windows reach 4 mV above the expected
  trip point instead of 6 mV where the trip point is known.
- The trim and the trim sweep run on the reference and rectifier core
  alone.
- The measured run is 10 cycles long at 1 ns and trtol = 1, measured over
  its last 4 cycles (note 5.13).
- The chain start-up pauses every 10 us from 50 us on and ends once VOUT
  and VRECT drift by less than 0.1 mV and 1 mV between the halves of the
  last 10 cycles, the VRECT peak lies before them and each switch closes
  once a half-cycle in them. The unloaded start-up ends in the same way
  from 30 us on, once its peak has passed and VRECT drifts by less than
  1 mV.
- A testbench keeps one ngspice process at a time.

The table gives the run times before and after, each from ``time signoff
sim`` with ``--samples 0`` on one machine, with other simulations running
beside them. "Before" is commit 5b62a92 with only the switch gate
names set to the internal nodes.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Before (s)
     - After (s)
   * - rectifier
     - ss_0C, 1.9 V
     - 127
     - 100
   * - rectifier
     - tt, 1.9 V
     - not run
     - 115
   * - rectifier
     - tt, 1.6 V
     - not run
     - 87
   * - trim
     - tt
     - 44
     - 23
   * - trim_sweep
     - ss_0C
     - 226
     - 94
   * - trim_sweep
     - tt
     - not run
     - 100
   * - chain
     - ss_0C
     - 262
     - 232
   * - chain
     - tt
     - not run
     - 188
   * - unloaded
     - ss_0C
     - 122
     - 136
   * - unloaded
     - tt
     - not run
     - 110
   * - iq
     - tt, 1.6 V
     - 115
     - 180
   * - iq
     - tt, 1.9 V
     - not run
     - 188

Scaled by these ratios, the minutes of the CI run of commit 475538a gave
an estimate of about 300 bench-minutes. That estimate carried the queue
time of the old sums (below). The CI run of commit 022c763 measured 119.2
bench-minutes with the fault reruns and took 16.9 minutes on 8 cores. The
rectifier (42.6 minutes over 16 runs) and the trim over 40 seeds (23.2
minutes) still take most of it. A rectifier run spends about 40% of its
time in the 5 ns operating runs of the amplitude search, whose run count
follows the spread of note 5.15 at ss_0C, and the iq testbench grew,
because it now trims and measures the end codes.

The CI script summed each run's minutes from the first to the last file of
its folder. In a run of three trim seeds one after the other, the first
seed's folder spanned 44 s for a run of 22 s, because its files are written
before its turn. The script now takes a command testbench's own printed run
time and keeps the file span for the plain decks, and it prints the sum
over all testbenches, fault reruns included.

5.17 Operating runs with a latch left set
-----------------------------------------

In the rectifier at ss_0C and 1.9 V, mismatch seed 5 (codes 3 and -1), the
amplitude search settled with VRECT heading for 1.903 V, but the measured
run at 1 ns read 1.859 V and the testbench gave no figure (make
run-rectifier-seeds, circuit of commit 603bd0a). The same seed failed the
+40 and -40 mV offset runs in the same way. In the measured run the first
comparator did not close in the first cycle, VRECT lost 45 mV there, and it
recovered by only 3.5 mV a cycle over the next nine. The operating point
had left that comparator's one-pulse latch set. Every operating run now
starts with W and BLK of both comparators at VSS, as it starts with the
switch gates high, and seeds 1 to 5 at ss_0C and 1.9 V then read
efficiency 82.2 to 88.7% and reverse charge 1.09 to 1.68%, with VRECT
1.870 to 1.921 V over the measured cycles (signoff sim of the rectifier,
commit 022c763).

5.18 Slow-ramp step at ff_70C
-----------------------------

The comparator-delay testbench checks that no step of its slow ramp is
longer than 3 ns, and paced that ramp at 3 ns. In the CI run of commit
022c763 one step at ff_70C and 1.6 V (code 0) reached 3.03 ns, and the
testbench gave no figure. The slow ramp is paced at 2.8 ns now, with the
check unchanged. The same corner then read 15.58 ns, and ss_0C at 1.6 V
read 19.51 ns and tt at 1.9 V 16.94 ns (single runs of the testbench).

5.19 Injected offset shared by both comparators
-----------------------------------------------

The injected-offset runs first brought the mean untrimmed offset of the two
comparators to +40 or -40 mV. Both comparators share the injection, so at
-40 mV seeds 3 and 4 at ss_0C and 1.9 V put their first comparator at
-51.0 and -49.8 mV, beyond the trim's reach, left -7.5 and -6.2 mV at code
15 and read 4.17% and 3.24% of reverse charge (make run-offset, commit
022c763). The runs now bring the comparator farther out in the run's
direction to exactly the total, so neither passes the range that the trim
must cover, and they read at most 1.83% (commit ae11030).

5.20 Fine run off its VRECT on two seeds
----------------------------------------

The CI run of commit 4f6542d gave no rectifier figure for seeds 1 and 5 at
tt and 1.9 V. The amplitude search, whose operating runs cap the step at
5 ns, settled on VRECT heading for 1.900 V, and the 1 ns fine run at the
same amplitude then read 1.8456 V and 1.8615 V over its measured cycles,
more than its 2% check allows. On these seeds the coarse and the fine
step disagree by 2 to 3% of VRECT. The fine run now corrects the amplitude
from its own VRECT error over the amplitude slope, at most twice, and
keeps the 2% check on its last run. Both seeds then took one correction
(2.8640 and 2.8270 V) and read 88.32% and 87.32% efficiency and 1.69% and
0.92% reverse charge (rectifier, tt, 1.9 V, seeds 1 to 5, commit 4f6542d
with the correction).

5.21 Trim decision without an initial solution on the extracted core
--------------------------------------------------------------------

In the CI run of commit d855abb, with the extracted core in the macro's
configuration, the trim testbench gave no figure for seed 11 at tt. The
first decision of comparator 2 ended with "too many iterations without
convergence" before its first time step, so the waveform file held only
the time-zero row and the testbench failed, as it must. A rerun of the
same seed on the same commit failed the same way, so it is not a load or
timing effect. The decisions before it in the same session ran through.
The cause is not isolated, and the seed stands in signoff/pending with the
other extracted rows. The schematic runs the same seed without the error.

6. Model
========

6.1 Reference current left out of the model
-------------------------------------------

The first model testbench run at tt and 1.6 V read a model efficiency of
92.56% against 86.73% on the transistors, 5.83 points apart against the
3-point limit. The transistor figure counts the whole current of the
reference and the clamp (5.6 uA) as rectifier loss, because the
comparators' bias comes through the reference, but the model drew only the
load, the comparator bias and the gate charge from VRECT. The model now
holds the reference current as a loss of its own, taken from the same
block run as the comparator current. The model amplitude then rose from
2.354 V to 2.405 V against 2.412 V on the transistors, and the error fell
to 1.35 points at 1.6 V and 1.66 points at 1.9 V (commit 1ff2d66).

6.2 LDO current read before the LDO had settled
-----------------------------------------------

The loop run that gives the switch resistances and the block currents
first lasted 4.35 us. The LDO starts it from VOUT = 1.2 V with its inner
nodes off their level, and its current was still rising by about 1 uA/us,
so the model's load read 99.4 uA against 102.4 uA in operation. A run of
the same deck with no loop current showed the LDO current within 0.1% of
its final 103.55 uA only after 20 to 30 us, and the loop now starts after
30 us.

6.3 Bias-mirror fault not caught at tt
--------------------------------------

The planted fault that halves the comparator bias mirror was meant to push
the model's predicted reverse charge past 3%. With both input-stage sinks
at half width, the model testbench at tt and 1.6 V read a turn-off delay of
16.91 ns against 15.81 ns and a predicted reverse charge of 1.23% against
1.11%. A copy whose mirror diode is twice as wide, so that every mirror
output carries half, read 19.77 ns and 1.88% at 1.6 V and 19.25 ns and
2.37% at 1.9 V. The delay is set mostly by the second stage and by how far
B moves from its clamp, not by the sink current, and the comparators then
draw less, so the efficiency rises by about one point. No figure of the
model testbench passes its limit at tt, and the fault has no entry in the
sign-off configuration yet.

7. Layout
=========

7.1 Guard rings of unequal height in one row
--------------------------------------------

The trim DAC rows first placed every device so that its guard ring shared a
side with its neighbour's. Where the two devices had different widths, the
shorter ring covered only part of the taller ring's side, and Magic's full
DRC reported 37 errors of the kind "This layer can't abut or partially
overlap between subcells". A device whose ring differs in height from the
one before it now starts a ring group of its own, 0.4 um away, with its own
tie to the row's ground or supply. The layout script then reported no DRC
error.

7.2 Gate and drain legs meeting in a channel
--------------------------------------------

Gates leave a row upwards and sources and drains downwards, so a channel
takes legs from both sides. The gate legs of the 20 um keepers sat at the
same x as drain legs of the dummy units above, and would have joined T4 to
VSS. The script checks the legs of every channel for such meetings and
stops on any. Long gates (l of 4 um and more) now take their leg 1.5 um off
centre. When tracks were later shared between nets, T4B and VRECT met in
the same way and were kept apart by an empty lane. The lanes are now given
in tables in the script, and the present floorplan needs no such empty
lane.

7.3 Trim resistors extracted as generic poly
--------------------------------------------

The first LVS run of trim_dac found the four high-resistance resistors as
res_generic_po. The GDS had been written after the full DRC run in the same
Magic session, and it held no resistor implant (RPM) in the resistor cells.
The same cells written from a fresh session, or before the DRC run, held
it. The script now writes the GDS before it runs DRC, and the resistors
extract as res_high_po_0p69 with l = 187.01. A script that places trim_dac
must also write its GDS before its own DRC run.

7.4 Comparator input load of the drawn trim DAC
-----------------------------------------------

The first complete trim_dac layout had its switch row at the bottom edge and
the resistors at the top, so SIN and SREF ran on trunks along the whole
block. The extracted netlist (Magic, capacitance only) held 79 fF on SIN
and 76 fF on SREF, against the 15 fF that the schematic estimates for each.
With the switch row and the resistors next to the top edge, the extraction
gave 68 fF on SIN and 59 fF on SREF, 14 fF of it between the two on
adjacent tracks. SIN and SREF now keep an empty lane on either side in
every channel, and the extraction gives 54 fF on SIN and 46 fF on SREF,
with 0.4 fF between them. Both are still above the estimate, because the
SIN ends of RIN1 and RIN2 lie 41 um apart in the interleaved row. The unit
drains also carry more than estimated (DA 138 fF, DB 113 fF, DC 116 fF,
D1 86 fF, D0 66 fF), because the units of a segment are spread over the
array.

7.5 Long shared lanes on SIN and SREF
-------------------------------------

The layout of note 7.4 still loaded SIN with 54 fF and SREF with 46 fF. Both
nets came down the left margin on metal1 trunks between other trunks, and
their lanes crossed most of the switch row, because the input diodes and the
reference selects were spread along it, each beside its own segment switches.
Most of the load was coupling to the neighbouring trunks and lanes.

The reference selects and the input diodes now form two groups at the left
of the switch row, under the resistor ends and near the pins. The cascodes of
the reference side sit to their left, and the sign switches and segment
switches to their right. Each diode has its drain strip joined to its gate
pad inside the device, and the six gates meet on a metal1 bar with one leg to
the SIN lane. The two SREF resistor ends share one leg in the same way. SIN
and SREF have no trunks. Each has one lane in the channel under the resistor
row with four or six empty lanes beside it, SREF has a short lane under its
selects, and short risers join these lanes to each other and to the pins. The
resistor row was moved 5.2 um into the margin, where only the pin trunks
pass, and the channel clearance was cut from 0.4 um to 0.19 um to give the
height for the empty lanes. The outline and every pin are unchanged.

Each load is the sum of the capacitors on the net in the netlist that
``signoff extract`` writes (Magic, capacitance only), with a coupling
capacitor counted on both of its nets. The loads after each step are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Step
     - SIN (fF)
     - SREF (fF)
   * - Layout of note 7.4
     - 53.7
     - 45.9
   * - Groups under the resistor ends, local lanes and risers
     - 23.2
     - 19.1
   * - Diode drains joined to their gates
     - 20.2
     - 19.1
   * - Resistor row moved into the margin
     - 19.7
     - 19.7
   * - Clearance of 0.19 um and empty lanes beside SIN and SREF
     - 18.9
     - 19.5
   * - One leg for both SREF resistor ends
     - 18.9
     - 18.1

SIN and SREF now share 0.2 fF. The other nets that the comparator depends on
changed as given in the following table.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - After (fF)
   * - ITR
     - 283.1
     - 283.5
   * - D0
     - 65.9
     - 54.1
   * - D1
     - 85.8
     - 69.2
   * - DA
     - 137.7
     - 121.0
   * - DB
     - 112.9
     - 94.0
   * - DC
     - 116.3
     - 98.5
   * - HD
     - 69.2
     - 58.4

The nodes between the groups grew, because they now run on lanes of 8 um to
24 um. The diode sources (XH to XC) rose from 2.8 to 3.7 fF to 4.0 to 7.4 fF,
the nodes between sign and segment switches (P0 to PC) from 1.6 to 6.0 fF to
6.6 to 11.9 fF, and the select nodes of the reference side (Q0 to QC) from 2.6
to 6.4 fF to 6.2 to 11.9 fF. The charge on the P and X nodes feeds the units
while a diode turns off, so the comparator delay testbench was run with each
extracted netlist in place of the trim_dac schematic (``signoff sim`` at
ss_0C, no mismatch). The worst delay over the four codes fell from 20.47 ns
to 19.57 ns at 1.6 V and from 19.63 ns to 18.73 ns at 1.9 V. Every trip point
at 1.6 V moved by less than 0.01 mV.

7.20 Comparator supply tracks against their neighbours
------------------------------------------------------

The first comparator channel gave the VRECT and VSS tracks 0.5 um of metal2
on the common 0.46 um track pitch, and Magic's full DRC reported metal2
spacing (met2.2) along both. Each supply track is now 0.72 um wide and takes
one and a half pitches, so the driver's source current has a low-resistance
path and the next track keeps 0.2 um.

7.21 Blanking capacitor island
------------------------------

The metal3 island that takes the top plate of XBDC down to the EN track
first stood 0.32 um from the bottom plate. Magic's full DRC reported the
spacing to a wide metal3 plate (met3.3d, 0.4 um) and the MIM spacing to
unrelated metal3 (capm.11, 1.34 um), and the via2 on the 0.26 um EN track
lacked its metal2 overlap (via2.4a). The island now stands 1.37 um from the
capacitor and the via2 has its own metal2 pad.

7.22 Same-net stubs from both sides of the channel
--------------------------------------------------

A PMOS stub and an NMOS stub of node B came to the B track 0.3 um apart,
and each carried its own via1, which gave via1 and metal1 spacing errors.
A stub that lands within 0.45 um of a via of its own net now shares that
via over a metal1 bridge.

7.23 Resistors extracted as generic poly
----------------------------------------

The tail resistors XRS1 to XRS3 were extracted as res_generic_po, two
terminals each, so LVS found no res_high_po. The GDS was written after the
full DRC had run. Read back from that GDS, the resistor body was n-type poly
resistor, while the same cell written before the DRC read back as p-type
high-resistance poly. The script now writes the GDS first and runs the DRC
after it.

7.24 Two-finger devices twice as wide
-------------------------------------

The generators take w per finger, while the schematic gives the total width
of a multi-finger device. XBIAS, XSINKR, XSINKI, XBDS, XCASR and XCASI were
drawn at w = 2 with two fingers and LVS reported W = 4. They are drawn with
w = 1 per finger now.

7.25 Second-stage pair in the supply well
-----------------------------------------

XAMP and XAMPR were first drawn in the VRECT well. Their bodies are on SX in
the schematic, and LVS found two PMOS bodies too many on VRECT and two too
few on SX. The pair now has an n-well of its own, tied to SX through the
left-hand ring side.

7.26 Feeds off their tracks
---------------------------

The columns that take GT, AC, SI and SR out through the rows were drawn
after the tracks had been sized to the device stubs alone, so those tracks
stopped short of the feed vias. LVS found AC without the gates of XCUP1 and
XCUP2 and GT without the drain of XGT. Every feed now widens its track. In
the same run the VSS column from the channel to the NMOS rail stood inside
the last feed slot of the row and shorted ITR to VSS. It stands past the end
of the row now.

7.27 trim_dac pins 0.07 um off
------------------------------

trim_dac is placed mirrored below the comparator. Magic mirrors an instance
about the middle of its drawn box, which starts 0.07 um left of the cell
origin, and the pin positions were first mirrored about the origin. Every
link to a top pin of trim_dac then met its pin 0.07 um to one side, and
Magic's full DRC reported ten metal2 notches (met2.2). The pins are
mirrored about the drawn box now.

7.28 Comparator delay on the drawn wiring
-----------------------------------------

The comparator-delay testbench at ss_0C and 1.6 V read 19.50 ns on the
schematic and 52.65 ns with comp replaced by the netlist extracted from the
first full layout (capacitance only, limit 20 ns). Kept alone, the wiring
capacitance of trim_dac and of SI and SR gave 21.32 ns, and the wiring of the
comparator itself gave 47.91 ns. The squarer sat 70 um from the second
stage, so C carried 20.8 fF against the 1 fF estimated, and SX carried
28.2 fF on a 75 um track and a 46 um column down the resistors. The
analog core now stands at the right-hand end of the rows beside the
resistors and the trim_dac feeds, the squarer stands next to the second
stage, and SX enters at the head of XRS3. C, SX, DR and AL fell to 11.5,
16.7, 9.5 and 9.5 fF and the delay to 45.68 ns (41.21 ns with the
comparator wiring alone). The row is still missed. Node B carries 9.0 fF,
and B alone gave 28.43 ns, while A alone (23.8 fF) gave 17.65 ns. Every
other comparator node together gave 28.38 ns. In this channel every B
terminal crosses about 8 um of channel, so B cannot come near its 1 fF
estimate without a local connection of its six devices outside the channel.

7.29 Comparator fast path in a cluster
--------------------------------------

The devices on B, A, AL, SX, DR and C were moved out of the rows into a
cluster of two rows above the main channel. The lower cluster row faces up
and the upper one faces down into a cluster channel of its own, so these
nets no longer reach the main channel. Only IB, ACB and AC (gates of the
lower row) and the risers of SI, SR, VSS, SX, CB and C cross into it. The
pull-up stack XCUP1 and XCUP2 stands in the NMOS row, in a well of its own,
with the C riser beside its drain.

The following table gives the wiring capacitance of each attempt, extracted
by signoff extract (capacitance only, sum of the C elements on the net,
coupling included), and the comparator-delay testbench at ss_0C and 1.6 V
with the whole extracted comparator. The first row is the row-and-channel
layout with the current trim_dac.

.. list-table::
   :header-rows: 1

   * - Layout
     - B (fF)
     - A (fF)
     - C (fF)
     - SX (fF)
     - DR (fF)
     - AL (fF)
     - Delay (ns)
   * - Rows and channel
     - 9.04
     - 23.81
     - 11.52
     - 16.71
     - 9.51
     - 9.54
     - 43.38
   * - Cluster rows placed by their outer ring edges
     - 6.76
     - 16.31
     - 11.75
     - 10.96
     - 6.46
     - 6.49
     - not run
   * - Rows on the edges of the cluster channel, C riser beside XCUP2
     - 6.43
     - 16.60
     - 8.42
     - 9.98
     - 5.34
     - 6.94
     - 36.88
   * - Quiet tracks on both sides of A, squarer gates turned toward C
     - 6.58
     - 15.03
     - 8.26
     - 9.93
     - 5.28
     - 7.05
     - 37.01
   * - Gate column of XCL turned away from its B strip
     - 6.37
     - 15.03
     - 8.20
     - 9.93
     - 5.28
     - 6.63
     - 37.54

The layout in the fourth row of the table is kept. The one in the fifth
row lowered B and AL but raised the delay, so it was not kept. The delay does not follow small
changes of these nets in one direction. With the wiring capacitance of B
removed from the kept netlist the testbench gave 24.42 ns, and with that of
B, A, C, SX, DR and AL removed it gave 29.66 ns, so the capacitance on A
shortens the delay, and B remains the node that sets it. The second squarer
stage and XBSET2 still stand in the logic rows, so CB runs about 140 um and
carries 26.3 fF. With the wiring of CB removed the testbench gave 34.64 ns,
and with that of CC removed 36.33 ns.

The targets (B at most 3 fF, C, SX, DR and AL at most 4 fF, A at most
10 fF) are missed, and so is the 20 ns row. Every cluster terminal still
drops about half of the 5.3 um cluster channel, and the gates of the upper
row leave from the far side of their devices, so the XAMP gate column alone
is about 5 um long. The sink pair with its dummies spreads the B terminals
over 12 um. SX carries the n-well of XAMP and XAMPR and about 13 um of track
to its riser beside XRS3. Going further needs devices that share diffusion
on B, which the kit generators with one guard ring each do not draw.

7.30 Gate column on the resistor head
-------------------------------------

The first cluster with XALS near the right-hand end of the lower row failed
LVS with SX and IB merged. The gate column of XALS ran down to the IB track
centred 0.17 um from the column that takes the head of XRS3 up to the SX
track, and the two overlapped. The gate of XALS now leaves on its left-hand ring side
behind a 0.5 um space, clear of the resistor head and of the SR and SI
feeds.

7.31 Ring contacts meeting at a corner
--------------------------------------

XSQ1P takes a strap from the top side of its ring to the rail and a column
from the side of the ring down to its source track. With contacts on the
full length of both sides, Magic's full DRC reported mcon spacing and width
and metal1 width at the corner where the two rows of contacts met. The
side column now carries contacts on half its length.

7.40 Second instance refused on top of the first
------------------------------------------------

The core places the second half of the power stage, and the second
comparator, as mirror images of the first. A second `getcell` of the same
cell at the same origin left only one instance in the core, so LVS found one
NMOS and three PMOS devices in place of two and six. The script now places
the second instance 100 um aside, flips it with `sideways` about its own
bounding box and moves it back by the bounding box's extent
(place_mirrored in layout/rect_core.tcl).

7.41 Vias on the generators' gate pads
--------------------------------------

The first power stage put a via1 on each gate pad that the kit's generator
draws (0.31 um by 0.23 um on the well-bias devices and 0.30 um by 0.30 um
at the ends of the switch's gate bars), and Magic reported 54 errors, most of
them via.5a (metal1 less than 0.03 um past the via on two opposite sides)
and met1.2 where a grown pad came within 0.14 um of a drain strip. The
devices are now drawn with full_metal 0, so their rings carry metal1 on one
side only, each gate leaves its device on a metal1 stub past the ring, and
the via sits on a 0.30 um by 0.40 um pad there. Magic reported no error
after that, and KLayout agreed.

7.42 Trim step at the segment C carry on the drawn core
-------------------------------------------------------

On the extracted core the trim sweep reads a largest step of 3.024 mV at tt,
3.069 mV at ff_70C and 2.996 mV at ss_0C, against 2.874 mV at tt on the
schematic. Every step is 2.83 to 2.87 mV except the carry from code 11 to
12, where segment C replaces segments 0 and 1 (trim_sweep, nominal,
single runs on commit 5e17a0d). The extracted netlist holds only
capacitance, so the difference comes from the wiring on the segment nodes
(DC 98 fF, DCM 10 fF, D0 54 fF and D1 69 fF against 2 to 3 fF estimated)
or from the drawn diffusion of the segment switches, and the sweep's slow
ramp reads the trip point while those nodes follow SIN. Which one sets the
0.15 mV is not isolated yet, and the row stands in signoff/pending.
