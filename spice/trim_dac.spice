* ============================================================================
* trim_dac.spice      Five-bit offset trim current DAC
* ============================================================================

.subckt trim_dac ITR T0 T1 T2 T3 T4 AC VRECT SIN SREF VSS

* ----------------------------------------------------------------------------
* Input-stage resistors
* ----------------------------------------------------------------------------
* Both comparator branches see the same resistor so the bias drop cancels.
* Only the trim currents make a difference, which sets a step of VREF times
* a resistor ratio.
XRREF   VRECT SREF VSS sky130_fd_pr__res_high_po w=0.35 l=44                                     $ about 41 kOhm, unit current times this is the step
XRIN    AC    SIN  VSS sky130_fd_pr__res_high_po w=0.35 l=44                                     $ matches XRREF

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
XDIODE  ITR ITR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ same as the ITR load of bias_ref, 0.2 uA

* ----------------------------------------------------------------------------
* Unit sinks
* ----------------------------------------------------------------------------
* Every unit is the same w = 1, l = 16 device (about 63 nA, nominally ITR / 4),
* placed as its own instance so each draws its own mismatch. Scaled widths would cross model
* bins and put a ratio error on the larger bits.

* Bit 0
XU0_0   SIN ITR S0 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 1 unit, long l for matching

* Bit 1
XU1_0   SIN ITR S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 2 units
XU1_1   SIN ITR S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ unit

* Bit 2
XU2_0   SIN ITR S2 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 4 units
XU2_1   SIN ITR S2 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ unit
XU2_2   SIN ITR S2 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ unit
XU2_3   SIN ITR S2 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ unit

* Bit 3
XU3_0   SIN ITR S3 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 8 units
XU3_1   SIN ITR S3 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ unit
XU3_2   SIN ITR S3 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ unit
XU3_3   SIN ITR S3 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ unit
XU3_4   SIN ITR S3 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ unit
XU3_5   SIN ITR S3 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ unit
XU3_6   SIN ITR S3 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ unit
XU3_7   SIN ITR S3 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ unit

* Bit 4
XU4_0   SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 16 units, sinks from SREF
XU4_1   SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_2   SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_3   SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_4   SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_5   SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_6   SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_7   SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_8   SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_9   SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_10  SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_11  SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_12  SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_13  SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_14  SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit
XU4_15  SREF ITR S4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit

* Half unit, always on
XHALFA  SIN ITR H VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ two units in series give half a unit
XHALFB  H ITR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ lower half of the stack

* ----------------------------------------------------------------------------
* Bit switches
* ----------------------------------------------------------------------------
* Switches sit at the source of each bit, so a 1.2 V gate is enough at any
* VRECT. Widths follow the bit weight so every bit sees the same source drop.
XSW0    S0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one unit
XSW1    S1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ two units
XSW2    S2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ four units
XSW3    S3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ eight units
XSW4    S4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ sixteen units, its drop matches XSW0

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
Cw_itr      ITR    VSS 30f
Cw_sin      SIN    VSS 15f
Cw_sref     SREF   VSS 15f

.ends trim_dac
