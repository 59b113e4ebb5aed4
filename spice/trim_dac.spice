* ============================================================================
* trim_dac.spice      Five-bit offset trim current DAC
* ============================================================================

.subckt trim_dac ITR T0 T1 T2 T3 T4 AC VRECT SIN SREF VSS

* ----------------------------------------------------------------------------
* Input-stage resistors
* ----------------------------------------------------------------------------
* RIN and RREF carry the same comparator bias, so only the code currents
* shift the trip point. Each is two units of the resistor that also makes
* R_REF in bias_ref (nineteen units), so the step is set by counts.
XRIN1    AC     SIN         VSS  sky130_fd_pr__res_high_po w=0.69 l=167                                      $ 79 kOhm unit, two in parallel, 40 kOhm
XRIN2    AC     SIN         VSS  sky130_fd_pr__res_high_po w=0.69 l=167                                      $ unit
XRREF1   VRECT  SREF        VSS  sky130_fd_pr__res_high_po w=0.69 l=167                                      $ unit, matches RIN
XRREF2   VRECT  SREF        VSS  sky130_fd_pr__res_high_po w=0.69 l=167                                      $ unit

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
* Three code units in parallel, so one unit carries ITR / 3.
XD1      ITR    ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit, three in parallel, ITR / 3 a unit
XD2      ITR    ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XD3      ITR    ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit

* ----------------------------------------------------------------------------
* Code units
* ----------------------------------------------------------------------------
* Every bit is a count of one w = 2, l = 20 unit, each its own instance.
* Units sit with their drains near VRECT and the diode near 0.6 V, which
* adds a steady 5.6 % to ITR / 3.

* Half unit, always on: two units in series
XH1      SIN    ITR  H      VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ two units in series give half a unit
XH2      H      ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ lower unit of the half

* T0
XU0_1    SIN    ITR  S0     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ one unit

* T1
XU1_1    SIN    ITR  S1     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ two units
XU1_2    SIN    ITR  S1     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit

* T2 and T3 drive three segments of four units (T2 or T3, T3, T2 and T3),
* so no more than seven units change place at any carry below mid-code.

* Segment A, on with T2 or T3
XUA_1    SIN    ITR  SA     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ four units
XUA_2    SIN    ITR  SA     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XUA_3    SIN    ITR  SA     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XUA_4    SIN    ITR  SA     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit

* Segment B, on with T3
XUB_1    SIN    ITR  SB     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ four units
XUB_2    SIN    ITR  SB     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XUB_3    SIN    ITR  SB     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XUB_4    SIN    ITR  SB     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit

* Segment C, on with T2 and T3
XUC_1    SIN    ITR  SC     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ four units
XUC_2    SIN    ITR  SC     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XUC_3    SIN    ITR  SC     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XUC_4    SIN    ITR  SC     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit

* T4, sinks from SREF
XU4_1    SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ sixteen units
XU4_2    SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_3    SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_4    SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_5    SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_6    SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_7    SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_8    SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_9    SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_10   SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_11   SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_12   SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_13   SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_14   SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_15   SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_16   SREF   ITR  S4     VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit

* ----------------------------------------------------------------------------
* Segment switches
* ----------------------------------------------------------------------------
* Switches sit at the unit sources, so a 1.2 V gate is enough at any VRECT.
* Width follows the units carried, so every segment sees the same drop of
* about 0.05 mV.
XS0      S0     T0   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ one unit
XS1      S1     T1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ two units
XSA2     SA     T2   VSS    VSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ four units, OR pair
XSA3     SA     T3   VSS    VSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ four units, OR pair
XSB      SB     T3   VSS    VSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ four units
XSC2     SC     T2   SCM    VSS  sky130_fd_pr__nfet_01v8 w=8   l=0.15  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ four units, AND pair at twice the width
XSC3     SCM    T3   VSS    VSS  sky130_fd_pr__nfet_01v8 w=8   l=0.15  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ four units, AND pair at twice the width
XS4      S4     T4   VSS    VSS  sky130_fd_pr__nfet_01v8 w=16  l=0.15  nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ sixteen units

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
Cw_itr     ITR    VSS 40f
Cw_sin     SIN    VSS 15f
Cw_sref    SREF   VSS 15f
Cw_s0      S0     VSS 2f
Cw_s1      S1     VSS 2f
Cw_sa      SA     VSS 3f
Cw_sb      SB     VSS 3f
Cw_sc      SC     VSS 3f
Cw_scm     SCM    VSS 2f
Cw_s4      S4     VSS 5f
Cw_h       H      VSS 2f

.ends trim_dac
