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
* The array is sign-magnitude behind the two's-complement pins. With T4 low
* the half unit and the units of T0 to T3 pull on SIN. With T4 high the half
* unit and the units of the inverted pins pull on SREF. Code c therefore
* shifts the trip point by c + 0.5 units, and the array never draws more
* than 15.5 units.

* Half unit, always on: two units in series
XH1      HD     ITR  H      VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ two units in series give half a unit
XH2      H      ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ lower unit of the half

* T0
XU0_1    D0     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ one unit

* T1
XU1_1    D1     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ two units
XU1_2    D1     ITR  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit

* T2 and T3 drive three segments of four units (T2 or T3, T3, T2 and T3),
* so no more than seven units change place at any carry.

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

* ----------------------------------------------------------------------------
* Pin inverters
* ----------------------------------------------------------------------------
* The pins swing to 1.2 V only, so the PMOS is regular-Vt and long to keep
* an input at 1.2 V from drawing current from VRECT (0.7 V of gate drive at
* 1.9 V).
XIP0     T0B    T0    VRECT  VRECT sky130_fd_pr__pfet_01v8 w=0.5  l=4     nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ regular-Vt and long, off with its gate at 1.2 V
XIN0     T0B    T0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives gates only
XIP1     T1B    T1    VRECT  VRECT sky130_fd_pr__pfet_01v8 w=0.5  l=4     nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XIP0
XIN1     T1B    T1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XIN0
XIP2     T2B    T2    VRECT  VRECT sky130_fd_pr__pfet_01v8 w=0.5  l=4     nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XIP0
XIN2     T2B    T2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XIN0
XIP3     T3B    T3    VRECT  VRECT sky130_fd_pr__pfet_01v8 w=0.5  l=4     nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XIP0
XIN3     T3B    T3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XIN0
XIP4     T4B    T4    VRECT  VRECT sky130_fd_pr__pfet_01v8 w=0.5  l=4     nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XIP0
XIN4     T4B    T4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XIN0

* ----------------------------------------------------------------------------
* Input-side switches
* ----------------------------------------------------------------------------
* With T4 low the half unit and the segments of T0 to T3 pull on SIN. Each
* hangs from SIN through a diode-connected device, a sign switch on T4B and its
* segment switch, and a closed segment switch is also the cascode of its units.
* SIN follows AC to ground in every cycle. The diode then blocks and a keeper
* holds the unit drains up, so no unit leaves saturation. Units in triode, or
* open units with their drains on SIN, moved ITR by several mV through their
* channel charge, and ITR settles only over microseconds. Every keeper takes
* about 3 % of its units, and the reference side has the same keepers. With T4
* high the keepers of segments whose pins are high would feed their units
* from VRECT, so each keeper has its own supply device on T4B. A supply rail
* shared by the keepers joins the unit drains of those segments. The sign
* switches see the full VRECT gate drive and sit in triode below the diode.
* Their channels follow SIN, and on a fast fall of AC their charge feeds the
* units in place of current through RIN, which delays the turn-off, so they
* are minimum devices. The other widths follow the units carried.
XBH      SIN    SIN   XH     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ blocks while SIN is low
XHS      XH     T4B   HD     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ sign switch of the half unit, minimum as XG0
XKH      VRECT  T4B   HD     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ keeper, width by units
XB0      SIN    SIN   X0     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ blocks while SIN is low
XG0      X0     T4B   P0     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ sign switch, minimum, its channel moves with SIN
XS0      P0     T0    D0     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1     nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ one unit
XKG0     VRECT  T4B   K0     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ keeper supply, off with T4 high
XK0      K0     T0    D0     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ keeper, width by units
XB1      SIN    SIN   X1     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ blocks while SIN is low
XG1      X1     T4B   P1     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ sign switch, minimum, its channel moves with SIN
XS1      P1     T1    D1     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ two units
XKG1     VRECT  T4B   K1     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ keeper supply, off with T4 high
XK1      K1     T1    D1     VSS  sky130_fd_pr__nfet_01v8 w=1    l=20    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ keeper, width by units
XBA      SIN    SIN   XA     VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ blocks while SIN is low
XGA      XA     T4B   PA     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ sign switch, minimum, its channel moves with SIN
XSA2     PA     T2    DA     VSS  sky130_fd_pr__nfet_01v8 w=8    l=1     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ four units, OR pair
XSA3     PA     T3    DA     VSS  sky130_fd_pr__nfet_01v8 w=8    l=1     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ four units, OR pair
XKGA2    VRECT  T4B   KA2    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper supply, off with T4 high
XKA2     KA2    T2    DA     VSS  sky130_fd_pr__nfet_01v8 w=2    l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper, OR pair, width by units
XKGA3    VRECT  T4B   KA3    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper supply, off with T4 high
XKA3     KA3    T3    DA     VSS  sky130_fd_pr__nfet_01v8 w=2    l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper, OR pair, width by units
XBB      SIN    SIN   XB     VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ blocks while SIN is low
XGB      XB     T4B   PB     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ sign switch, minimum, its channel moves with SIN
XSB      PB     T3    DB     VSS  sky130_fd_pr__nfet_01v8 w=8    l=1     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ four units
XKGB     VRECT  T4B   KB     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper supply, off with T4 high
XKB      KB     T3    DB     VSS  sky130_fd_pr__nfet_01v8 w=2    l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper, width by units
XBC      SIN    SIN   XC     VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ blocks while SIN is low
XGC      XC     T4B   PC     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ sign switch, minimum, its channel moves with SIN
XSC2     PC     T2    DCM    VSS  sky130_fd_pr__nfet_01v8 w=16   l=1     nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ four units, AND pair at twice the width
XSC3     DCM    T3    DC     VSS  sky130_fd_pr__nfet_01v8 w=16   l=1     nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ four units, AND pair at twice the width
XKGC     VRECT  T4B   KCS    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper supply, off with T4 high
XKC2     KCS    T2    KC     VSS  sky130_fd_pr__nfet_01v8 w=4    l=20    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ keeper, AND pair, width by units
XKC3     KC     T3    DC     VSS  sky130_fd_pr__nfet_01v8 w=4    l=20    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ keeper, AND pair

* ----------------------------------------------------------------------------
* Reference-side switches
* ----------------------------------------------------------------------------
* With T4 high the half unit and the segments of the inverted pins pull on
* SREF, so the same units give the same steps on both sides and the mid-code
* carry moves only the half unit. The cascodes on T4 take the 1.2 V pin as
* the input side's switches do. Every segment has its own cascode, because a
* select node shared by two segments joins their unit drains while T4 is low.
XHR      SREF   T4    HD     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1     nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ cascode of the half unit, on with T4 high
XR0      SREF   T0B   Q0     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ select
XT0      Q0     T4    D0     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1     nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ cascode, as XS0
XR1      SREF   T1B   Q1     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ select
XT1      Q1     T4    D1     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1     nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ cascode, as XS1
XRA2     SREF   T2B   QA     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ select, OR pair
XRA3     SREF   T3B   QA     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ select, OR pair
XTA      QA     T4    DA     VSS  sky130_fd_pr__nfet_01v8 w=8    l=1     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode, as XSA2
XRB      SREF   T3B   QB     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ select
XTB      QB     T4    DB     VSS  sky130_fd_pr__nfet_01v8 w=8    l=1     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode, as XSB
XRC2     SREF   T2B   RC     VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.5   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ select, AND pair at twice the width
XRC3     RC     T3B   QC     VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.5   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ select, AND pair at twice the width
XTC      QC     T4    DC     VSS  sky130_fd_pr__nfet_01v8 w=8    l=1     nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode, as XSB

* SREF stays near VRECT and needs no keepers to hold the unit drains, but
* the input side's keepers take about 3 % of each unit. The same keepers on
* this side, on T4 beside each cascode and fed only while their segment is
* selected, give both sides the same step.
XKRH     VRECT  T4    HD     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XKH
XKGR0    VRECT  T0B   KR0    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ keeper supply, on with the segment selected
XKR0     KR0    T4    D0     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XK0
XKGR1    VRECT  T1B   KR1    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ keeper supply
XKR1     KR1    T4    D1     VSS  sky130_fd_pr__nfet_01v8 w=1    l=20    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ as XK1
XKGRA2   VRECT  T2B   KRA    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper supply, OR pair
XKGRA3   VRECT  T3B   KRA    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper supply, OR pair
XKRA     KRA    T4    DA     VSS  sky130_fd_pr__nfet_01v8 w=2    l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ as one of XKA2 and XKA3, against one cascode here
XKGRB    VRECT  T3B   KRB    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper supply
XKRB     KRB    T4    DB     VSS  sky130_fd_pr__nfet_01v8 w=2    l=20    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ as XKB
XKGRC2   VRECT  T2B   KRC1   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper supply, AND pair
XKGRC3   KRC1   T3B   KRCS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper supply, AND pair
XKRC2    KRCS   T4    KRC    VSS  sky130_fd_pr__nfet_01v8 w=4    l=20    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as XKC2
XKRC3    KRC    T4    DC     VSS  sky130_fd_pr__nfet_01v8 w=4    l=20    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as XKC3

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
Cw_hd      HD     VSS 2f
Cw_h       H      VSS 2f
Cw_xh      XH     VSS 2f
Cw_x0      X0     VSS 2f
Cw_x1      X1     VSS 2f
Cw_xa      XA     VSS 3f
Cw_xb      XB     VSS 3f
Cw_xc      XC     VSS 3f
Cw_p0      P0     VSS 2f
Cw_p1      P1     VSS 2f
Cw_pa      PA     VSS 3f
Cw_pb      PB     VSS 3f
Cw_pc      PC     VSS 3f
Cw_qa      QA     VSS 3f
Cw_qb      QB     VSS 3f
Cw_qc      QC     VSS 3f
Cw_inv     T4B    VSS 5f

.ends trim_dac
