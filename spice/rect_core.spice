* ============================================================================
* rect_core.spice     Active full-wave rectifier core
* ============================================================================

.subckt rect_core AC1 AC2 VSW1 VSW2 VCMP G1 G2 IB1 IB2 ITR1 ITR2
+ T1_0 T1_1 T1_2 T1_3 T1_4 T2_0 T2_1 T2_2 T2_3 T2_4 VSS

* ----------------------------------------------------------------------------
* Cross-coupled NMOS pair
* ----------------------------------------------------------------------------
XMN1    AC1 AC2 VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58        $ 53 Ohm at 1.9 V, 60 Ohm at 1.6 V (tt), below the PMOS
XMN2    AC2 AC1 VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58        $ matches XMN1

* ----------------------------------------------------------------------------
* PMOS switches
* ----------------------------------------------------------------------------
XP1     AC1 GS1 VSW1 W1 sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58      $ 83 Ohm at tt, 108 at ss_0C, 1 nA off at ff_70C
XP2     AC2 GS2 VSW2 W2 sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58      $ matches XP1

* ----------------------------------------------------------------------------
* Dynamic body bias
* ----------------------------------------------------------------------------
XW1A    W1 VSW1 AC1 W1 sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ well to AC1, only charges the well
XW1B    W1 AC1 VSW1 W1 sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ well to the switch output
XW2A    W2 VSW2 AC2 W2 sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ well to AC2
XW2B    W2 AC2 VSW2 W2 sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ well to the switch output

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
* VCMP is both supply and reference input. It is joined to VRECT at the top
* level as a Kelvin connection, never inside this cell. VSW1 and VSW2 are the
* switch outputs, kept apart so that each switch can be metered on its own.
* GS1 and GS2 are the switch gates and stay inside the cell. G1 and G2 are
* the comparators' open-drain test outputs for the production trim.
XCMPA   AC1 AC2 VCMP GS1 G1 IB1 ITR1 T1_0 T1_1 T1_2 T1_3 T1_4 VSS comp
XCMPB   AC2 AC1 VCMP GS2 G2 IB2 ITR2 T2_0 T2_1 T2_2 T2_3 T2_4 VSS comp

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
Cw_gs1      GS1    VSS 20f
Cw_gs2      GS2    VSS 20f
Cw_g1       G1     VSS 10f
Cw_g2       G2     VSS 10f
Cw_w1       W1     VSS 10f
Cw_w2       W2     VSS 10f

.ends rect_core
