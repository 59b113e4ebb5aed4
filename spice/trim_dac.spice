* ============================================================================
* trim_dac.spice      Five-bit offset trim current DAC
* ============================================================================

.subckt trim_dac ITR T0 T1 T2 T3 T4 AC VRECT SIN SREF VSS

* ----------------------------------------------------------------------------
* Input-stage resistors
* ----------------------------------------------------------------------------
* RIN and RREF carry the same comparator bias, so only the code currents
* shift the trip point. Each is two units of the resistor that also makes
* R_REF in bias_ref (seventeen units), so the step is set by counts.
XRIN1    AC     SIN         VSS  sky130_fd_pr__res_high_po w=0.69 l=187                                      $ 88 kOhm unit, two in parallel, 44 kOhm
XRIN2    AC     SIN         VSS  sky130_fd_pr__res_high_po w=0.69 l=187                                      $ unit
XRREF1   VRECT  SREF        VSS  sky130_fd_pr__res_high_po w=0.69 l=187                                      $ unit, matches RIN
XRREF2   VRECT  SREF        VSS  sky130_fd_pr__res_high_po w=0.69 l=187                                      $ unit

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

* Half unit, always on: two units in series
XH1      HD     ITR  H      VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ two units in series give half a unit
XH2      H      ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ lower unit of the half

* T0
XU0_1    D0     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ one unit

* T1
XU1_1    D1     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ two units
XU1_2    D1     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit

* T2 and T3 drive three segments of four units (T2 or T3, T3, T2 and T3),
* so no more than seven units change place at any carry below mid-code.

* Segment A, on with T2 or T3
XUA_1    DA     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ four units
XUA_2    DA     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XUA_3    DA     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XUA_4    DA     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit

* Segment B, on with T3
XUB_1    DB     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ four units
XUB_2    DB     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XUB_3    DB     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XUB_4    DB     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit

* Segment C, on with T2 and T3
XUC_1    DC     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ four units
XUC_2    DC     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XUC_3    DC     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XUC_4    DC     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit

* T4
XU4_1    D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ sixteen units
XU4_2    D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_3    D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_4    D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_5    D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_6    D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_7    D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_8    D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_9    D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_10   D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_11   D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_12   D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_13   D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_14   D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_15   D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit
XU4_16   D4     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit

* ----------------------------------------------------------------------------
* Segment switches
* ----------------------------------------------------------------------------
* Each SIN segment hangs from SIN through a diode-connected device and its
* switch, and a closed switch is also the cascode of its units. SIN follows
* AC to ground in every cycle. The diode then blocks and a keeper from VRECT
* holds the unit drains up, so no unit leaves saturation. Units in triode,
* or open units with their drains on SIN, moved ITR by several mV through
* their channel charge, and ITR settles only over microseconds. In normal
* operation every keeper, T4's included, takes about 2.5 % of its units,
* which is a common gain. Widths follow the units carried.
XBH      SIN    SIN   XH    VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ blocks while SIN is low
XHC      XH     VRECT HD    VSS  sky130_fd_pr__nfet_01v8 w=2   l=1     nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ cascode of the half unit, always on
XKH      VRECT  VRECT HD    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ keeper, width by units
XB0      SIN    SIN   X0    VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ blocks while SIN is low
XS0      X0     T0    D0    VSS  sky130_fd_pr__nfet_01v8 w=2   l=1     nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ one unit
XK0      VRECT  T0    D0    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ keeper, width by units
XB1      SIN    SIN   X1    VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ blocks while SIN is low
XS1      X1     T1    D1    VSS  sky130_fd_pr__nfet_01v8 w=4   l=1     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ two units
XK1      VRECT  T1    D1    VSS  sky130_fd_pr__nfet_01v8 w=1   l=20    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ keeper, width by units
XBA      SIN    SIN   XA    VSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ blocks while SIN is low
XSA2     XA     T2    DA    VSS  sky130_fd_pr__nfet_01v8 w=8   l=1     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ four units, OR pair
XSA3     XA     T3    DA    VSS  sky130_fd_pr__nfet_01v8 w=8   l=1     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ four units, OR pair
XKA2     VRECT  T2    DA    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ keeper, OR pair, width by units
XKA3     VRECT  T3    DA    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ keeper, OR pair, width by units
XBB      SIN    SIN   XB    VSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ blocks while SIN is low
XSB      XB     T3    DB    VSS  sky130_fd_pr__nfet_01v8 w=8   l=1     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ four units
XKB      VRECT  T3    DB    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ keeper, width by units
XBC      SIN    SIN   XC    VSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ blocks while SIN is low
XSC2     XC     T2    DCM   VSS  sky130_fd_pr__nfet_01v8 w=16  l=1     nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ four units, AND pair at twice the width
XSC3     DCM    T3    DC    VSS  sky130_fd_pr__nfet_01v8 w=16  l=1     nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ four units, AND pair at twice the width
XKC2     VRECT  T2    KC    VSS  sky130_fd_pr__nfet_01v8 w=4   l=20    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ keeper, AND pair, width by units
XKC3     KC     T3    DC    VSS  sky130_fd_pr__nfet_01v8 w=4   l=20    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ keeper, AND pair
XS4      SREF   T4    D4    VSS  sky130_fd_pr__nfet_01v8 w=32  l=1     nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58       $ sixteen units
XK4      VRECT  T4    D4    VSS  sky130_fd_pr__nfet_01v8 w=8   l=20    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ keeper, matches the SIN keepers

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
Cw_itr     ITR    VSS 40f
Cw_sin     SIN    VSS 15f
Cw_sref    SREF   VSS 15f
Cw_d0      D0     VSS 2f
Cw_d1      D1     VSS 2f
Cw_da      DA     VSS 3f
Cw_db      DB     VSS 3f
Cw_dc      DC     VSS 3f
Cw_dcm     DCM    VSS 2f
Cw_d4      D4     VSS 5f
Cw_hd      HD     VSS 2f
Cw_h       H      VSS 2f
Cw_xh      XH     VSS 2f
Cw_x0      X0     VSS 2f
Cw_x1      X1     VSS 2f
Cw_xa      XA     VSS 3f
Cw_xb      XB     VSS 3f
Cw_xc      XC     VSS 3f

.ends trim_dac
